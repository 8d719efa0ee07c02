`timescale 1ns / 1ps

// d_cosim gives the first pin of an instance list to the vector's top bit, so the bits are
// reversed here to let a deck list them LSB first: [fb reset_n nint0..3 frac0..16] and
// [p0..p3 s code0..7]. One vector each way keeps Verilator's port reordering harmless.
module accumulator_cosim (
    input  logic [22:0] pins_in,
    output logic [12:0] pins_out
);

    logic [22:0] inputs;
    logic [12:0] outputs;

    always_comb begin
        for (int i = 0; i < 23; i++) inputs[i] = pins_in[22 - i];
        for (int i = 0; i < 13; i++) pins_out[12 - i] = outputs[i];
    end

    accumulator core (
        .fb      (inputs[0]),
        .reset_n (inputs[1]),
        .nint    (inputs[5:2]),
        .frac    (inputs[22:6]),
        .p       (outputs[3:0]),
        .s       (outputs[4]),
        .code    (outputs[12:5])
    );

endmodule
