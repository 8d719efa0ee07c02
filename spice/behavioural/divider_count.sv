`timescale 1ns / 1ps

// behavioural dividers for the loop's settling run, co-simulated with the accumulator: the deck
// integrates the oscillator's phase in cycles, div rises where that phase reaches the count held
// here, and the count then moves on by the modulus 2P + S that p and s hold at that edge
module divider_count (
    input  logic        crossed,
    input  logic [3:0]  p,
    input  logic        s,
    output logic [12:0] count
);

    initial count = '0;

    always_ff @(posedge crossed)
        count <= count + {8'b0, p, s};

endmodule

// pins arrive top bit first from d_cosim, so both vectors are reversed to let the deck list them
// LSB first: [fb reset_n nint0..3 frac0..16 crossed] and [code0..7 count0..12]
module settle_cosim (
    input  logic [23:0] pins_in,
    output logic [20:0] pins_out
);

    logic [23:0] inputs;
    logic [20:0] outputs;
    logic [3:0]  p;
    logic        s;

    always_comb begin
        for (int i = 0; i < 24; i++) inputs[i] = pins_in[23 - i];
        for (int i = 0; i < 21; i++) pins_out[20 - i] = outputs[i];
    end

    accumulator core (
        .fb      (inputs[0]),
        .reset_n (inputs[1]),
        .nint    (inputs[5:2]),
        .frac    (inputs[22:6]),
        .p       (p),
        .s       (s),
        .code    (outputs[7:0])
    );

    divider_count dividers (
        .crossed (inputs[23]),
        .p       (p),
        .s       (s),
        .count   (outputs[20:8])
    );

endmodule
