`timescale 1ns / 1ps

// d_cosim passes at most 32 bits a port through ivlng, so the inputs come as two vectors. It
// gives the first pin of an instance list to the top bit, so the bits are reversed here to let a
// deck list them LSB first: [fb clk_ref reset_n sign load lms_en offset_en nint0..3 frac0..16],
// [gain_preset0..8 trim_preset0..7] and [p0..3 s code0..7 gain0..8 trim0..7 cal_fail].
module fb_domain_cosim (
    input  logic [27:0] control_pins,
    input  logic [16:0] preset_pins,
    output logic [30:0] pins_out
);

    logic [27:0] control;
    logic [16:0] presets;
    logic [30:0] outputs;

    always_comb begin
        for (int i = 0; i < 28; i++) control[i] = control_pins[27 - i];
        for (int i = 0; i < 17; i++) presets[i] = preset_pins[16 - i];
        for (int i = 0; i < 31; i++) pins_out[30 - i] = outputs[i];
    end

    // When reset_n first rises, the logic is reset and clocked three times within 8 ps, so that a
    // run starts with the presets loaded, as after the start-up sequence. Reset would otherwise
    // hold the gain code at 0 for the first 50 ns, and the DTC's gain DAC takes about 400 ns to
    // recover from that. d_cosim delivers no input before its first change, so the deck raises
    // reset_n at 1 ps. The shim takes its tick from the time precision and reports a time
    // reversal when ngspice steps back by more than one tick, so the precision stays at 1 ps.
    logic preroll = 1'b1;
    logic preroll_fb = 1'b0;
    logic preroll_reset_n = 1'b1;

    initial begin
        @(posedge control_pins[25]);
        #0.001 preroll_reset_n = 1'b0;
        #0.001 preroll_reset_n = 1'b1;
        repeat (3) begin
            #0.001 preroll_fb = 1'b1;
            #0.001 preroll_fb = 1'b0;
        end
        preroll = 1'b0;
    end

    fb_domain core (
        .fb          (preroll ? preroll_fb : control[0]),
        .clk_ref     (control[1]),
        .reset_n     (preroll ? preroll_reset_n : control[2]),
        .sign        (control[3]),
        .load        (control[4]),
        .arrived     (1'b0),
        .lms_en      (control[5]),
        .offset_en   (control[6]),
        .nint        (control[10:7]),
        .frac        (control[27:11]),
        .gain_preset (presets[8:0]),
        .trim_preset (presets[16:9]),
        .p           (outputs[3:0]),
        .s           (outputs[4]),
        .code        (outputs[12:5]),
        .gain        (outputs[21:13]),
        .trim        (outputs[29:22]),
        .cal_fail    (outputs[30])
    );

endmodule
