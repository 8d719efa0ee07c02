`timescale 1ns / 1ps

module accumulator_tb;

    localparam real PERIOD = 20.0;

    logic        fb = 1'b0;
    logic        reset_n;
    logic [3:0]  nint;
    logic [16:0] frac;
    logic [3:0]  p;
    logic        s;
    logic [7:0]  code;
    logic [12:0] outputs;

    int checks = 0;
    int failures = 0;

    accumulator dut (.fb(fb), .reset_n(reset_n), .nint(nint), .frac(frac), .p(p), .s(s), .code(code));

    assign outputs = {code, s, p};

    function automatic void fail(input string message);
        failures++;
        if (failures <= 20) $display("FAIL at %0t: %s", $realtime, message);
    endfunction

    // an x or z on any bit turns the xor reduction to x
    function automatic bit unknown_outputs();
        return (^outputs) === 1'bx;
    endfunction

    function automatic void expect_reset_state(input string where);
        checks++;
        if (unknown_outputs())
            fail($sformatf("%s: unknown output p=%b s=%b code=%b", where, p, s, code));
        else if (code !== 8'd0 || 2 * p + s !== nint)
            fail($sformatf("%s: code %0d, modulus %0d, expected 0 and %0d", where, code, 2 * p + s, nint));
    endfunction

    task automatic rise_fb;
        #(PERIOD / 2) fb = 1'b1;
        #(PERIOD / 4);
    endtask

    task automatic fall_fb;
        #(PERIOD / 4) fb = 1'b0;
    endtask

    // two references: a model of the register, and the residue rebuilt from the carries seen at
    // the outputs, whose top byte must come back as the code exactly one edge later
    task automatic run_case(input logic [3:0] channel, input logic [16:0] fraction, input int cycles);
        longint model_acc;
        longint model_sum;
        int model_carry;
        int expected_code;
        int modulus;
        int seen_carry;
        longint carried;
        longint residue;
        longint previous_residue;

        nint = channel;
        frac = fraction;
        reset_n = 1'b0;
        #1;
        expect_reset_state($sformatf("nint %0d frac %0d, reset", channel, fraction));
        rise_fb;
        fall_fb;
        rise_fb;
        expect_reset_state($sformatf("nint %0d frac %0d, clocked in reset", channel, fraction));
        fall_fb;
        reset_n = 1'b1;

        model_acc = 0;
        carried = 0;
        previous_residue = 0;
        for (int k = 1; k <= cycles; k++) begin
            rise_fb;

            expected_code = int'(model_acc >> 8);
            model_sum = model_acc + fraction;
            model_carry = int'(model_sum >> 16);
            model_acc = model_sum & 64'hffff;

            checks++;
            if (unknown_outputs()) begin
                fail($sformatf("nint %0d frac %0d edge %0d: unknown output p=%b s=%b code=%b",
                               channel, fraction, k, p, s, code));
                break;
            end

            modulus = 2 * p + s;
            checks++;
            if (modulus != channel + model_carry || code != expected_code)
                fail($sformatf("nint %0d frac %0d edge %0d: modulus %0d code %0d, expected %0d and %0d",
                               channel, fraction, k, modulus, code, channel + model_carry, expected_code));

            seen_carry = modulus - channel;
            checks++;
            if (seen_carry < 0 || seen_carry > 1)
                fail($sformatf("nint %0d frac %0d edge %0d: modulus %0d out of range",
                               channel, fraction, k, modulus));
            carried += seen_carry;
            residue = longint'(k) * fraction - 65536 * carried;
            checks++;
            if (code != previous_residue >> 8)
                fail($sformatf("nint %0d frac %0d edge %0d: code %0d, residue behind the last carry %0d",
                               channel, fraction, k, code, previous_residue));
            previous_residue = residue;

            fall_fb;
        end

        checks++;
        if (carried != (longint'(cycles) * fraction) >> 16)
            fail($sformatf("nint %0d frac %0d: %0d carries in %0d cycles", channel, fraction, carried, cycles));

        // asynchronous reset in the middle of a cycle
        #(PERIOD / 8) reset_n = 1'b0;
        #1;
        expect_reset_state($sformatf("nint %0d frac %0d, reset after the run", channel, fraction));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        reset_n = 1'b0;
        nint = 4'd15;
        frac = 17'd64225;
        #1;
        expect_reset_state("reset before any fb edge");

        run_case(4'd15, 17'd64225, 3000);
        run_case(4'd8, 17'd0, 500);
        run_case(4'd8, 17'd1, 65540);
        run_case(4'd12, 17'd32768, 500);
        run_case(4'd10, 17'd65535, 3000);
        run_case(4'd15, 17'd65536, 500);
        run_case(4'd8, 17'd65536, 500);
        run_case(4'd11, 17'd12345, 3000);
        run_case(4'd9, 17'd20000, 500);

        if (failures == 0)
            $display("accumulator_tb: PASS, %0d checks", checks);
        else
            $display("accumulator_tb: FAIL, %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule
