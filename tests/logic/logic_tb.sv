`timescale 1ns / 1ps

module logic_tb;

    logic        clk_ref = 1'b1;
    logic        reset_n = 1'b1;
    logic        fb = 1'b0;
    logic        sign = 1'b0;
    logic        mon_cmp = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [16:0] reg_write_data = '0;
    logic [16:0] reg_read_data;
    logic        en, hold, preset, s, mon_en, mon_swap, mon_start;
    logic [3:0]  band, p;
    logic [2:0]  icp;
    logic [7:0]  code, trim;
    logic [8:0]  gain;
    logic [5:0]  mon_dac;

    // one vector for the loop's controls, so the bench reads them in one access per edge
    logic [39:0] controls;

    assign controls = {en, hold, preset, band, icp, gain, trim, p, s, code};

    // reference edges rise at k x 20 ns
    always #10 clk_ref = ~clk_ref;

    venfracsynth_logic dut (.*);

endmodule
