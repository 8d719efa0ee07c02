`timescale 1ns / 1ps

// Drives monitor_search with a latch that compares a duty against the DAC's point
// (34 % + 0.5 % a code, plus an offset), as tests/test_monitor_search.py gives them,
// and prints the DAC code and swap of every comparison and the reading.
module monitor_search_tb;
    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       go = 1'b0;
    logic       mon_cmp;
    logic       busy, done, flag, mon_en, mon_swap, mon_start;
    logic [6:0] mon_code;
    logic [5:0] mon_dac;
    real        duty, offset;

    monitor_search search (
        .clk(clk), .reset_n(reset_n), .allow(1'b1), .go(go), .window_low(7'd48), .window_high(7'd80),
        .mon_cmp(mon_cmp), .busy(busy), .done(done), .flag(flag), .mon_code(mon_code), .mon_en(mon_en),
        .mon_swap(mon_swap), .mon_dac(mon_dac), .mon_start(mon_start)
    );

    always #10 clk = ~clk;

    // the latch fires on the rising edge of mon_start and holds until the logic samples it
    always @(posedge mon_start) begin
        if (reset_n === 1'b1 && busy === 1'b1) begin
            mon_cmp <= ((mon_swap ? 100.0 - duty : duty) + offset) > (34.0 + 0.5 * mon_dac);
            $display("comparison %0d %0d", mon_dac, mon_swap);
        end
    end

    initial begin
        if (!$value$plusargs("duty=%f", duty)) $fatal(1, "no duty");
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        mon_cmp = 1'b0;
        #25 reset_n = 1'b1;
        @(negedge clk) go = 1'b1;
        @(negedge clk) go = 1'b0;
        wait (done);
        $display("reading %0d %0d", mon_code, flag);
        $finish;
    end

    initial begin
        #5000 $fatal(1, "no reading within 5 us");
    end
endmodule
