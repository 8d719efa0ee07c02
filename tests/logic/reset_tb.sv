`timescale 1ns / 1ps

module reset_tb;

    logic        clk_ref = 1'b0;
    logic        fb = 1'b0;
    logic        reset_n = 1'b1;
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

    int unknowns = 0;
    int checked = 0;

    venfracsynth_logic dut (.*);

    // the two clocks are unrelated, as in the loop before lock
    always #10 clk_ref = ~clk_ref;
    always #8.7 fb = ~fb;
    always #23.1 sign = ~sign;

    task automatic count_unknowns(input string stage);
        logic [48:0] pins;
        pins = {en, hold, preset, band, icp, p, s, code, gain, trim, mon_en, mon_swap, mon_dac, mon_start};
        for (int i = 0; i < $bits(pins); i++) begin
            checked++;
            if (pins[i] !== 1'b0 && pins[i] !== 1'b1) begin
                unknowns++;
                $display("unknown: %s, pin vector bit %0d", stage, i);
            end
        end
        for (int address = 0; address < 16; address++) begin
            reg_address = address[3:0];
            #1;
            for (int i = 0; i < 17; i++) begin
                checked++;
                if (reg_read_data[i] !== 1'b0 && reg_read_data[i] !== 1'b1) begin
                    unknowns++;
                    $display("unknown: %s, reg_read_data[%0d] at address %0d", stage, i, address);
                end
            end
        end
    endtask

    initial begin
        #1 reset_n = 1'b0;
        #200;
        count_unknowns("reset held");
        @(negedge clk_ref) reset_n = 1'b1;
        repeat (20) @(posedge clk_ref);
        #3;
        count_unknowns("20 cycles after release");
        $display("reset_checked = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
