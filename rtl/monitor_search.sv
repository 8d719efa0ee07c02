`timescale 1ns / 1ps

module monitor_search #(
    parameter int SETTLE_CYCLES = 1,
    parameter int INTEGRATE_CYCLES = 2
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       allow,
    input  logic       go,
    input  logic [6:0] window_low,
    input  logic [6:0] window_high,
    input  logic       mon_cmp,
    output logic       busy,
    output logic       done,
    output logic       flag,
    output logic [6:0] mon_code,
    output logic       mon_en,
    output logic       mon_swap,
    output logic [5:0] mon_dac,
    output logic       mon_start
);

    typedef enum logic [1:0] {IDLE, RESET, INTEGRATE, DECIDE} state_t;

    state_t     state;
    logic [2:0] timer;
    logic [5:0] mask;
    logic [5:0] first;
    logic [5:0] decided;
    logic [6:0] code_next;

    assign busy = state != IDLE;

    // mon_cmp high: the duty seen by the integrators is above the offset DAC's point
    assign decided   = mon_cmp ? mon_dac : mon_dac & ~mask;
    assign code_next = {1'b0, first} + 7'd64 - {1'b0, decided};

    // mon_start high resets the integrators, and its rising edge fires the latch
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            timer     <= '0;
            mask      <= '0;
            first     <= '0;
            done      <= 1'b0;
            flag      <= 1'b0;
            mon_code  <= '0;
            mon_en    <= 1'b0;
            mon_swap  <= 1'b0;
            mon_dac   <= '0;
            mon_start <= 1'b1;
        end else if (!allow) begin
            state     <= IDLE;
            mon_en    <= 1'b0;
            mon_swap  <= 1'b0;
            mon_start <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (go) begin
                        state    <= RESET;
                        timer    <= '0;
                        done     <= 1'b0;
                        mon_en   <= 1'b1;
                        mon_swap <= 1'b0;
                        mask     <= 6'b100000;
                        mon_dac  <= 6'b100000;
                    end
                end

                // the monitor's bias settles while mon_start holds the integrators in reset
                RESET: begin
                    timer <= timer + 3'd1;
                    if (timer == 3'(SETTLE_CYCLES - 1)) begin
                        state     <= INTEGRATE;
                        timer     <= '0;
                        mon_start <= 1'b0;
                    end
                end

                INTEGRATE: begin
                    timer <= timer + 3'd1;
                    if (timer == 3'(INTEGRATE_CYCLES - 1)) begin
                        state     <= DECIDE;
                        mon_start <= 1'b1;
                    end
                end

                DECIDE: begin
                    timer <= '0;
                    if (mask != 6'b000001) begin
                        state     <= INTEGRATE;
                        mon_start <= 1'b0;
                        mask      <= mask >> 1;
                        mon_dac   <= decided | (mask >> 1);
                    end else if (!mon_swap) begin
                        state     <= INTEGRATE;
                        mon_start <= 1'b0;
                        first     <= decided;
                        mon_swap  <= 1'b1;
                        mask      <= 6'b100000;
                        mon_dac   <= 6'b100000;
                    end else begin
                        state    <= IDLE;
                        mon_code <= code_next;
                        flag     <= code_next < window_low || code_next > window_high;
                        done     <= 1'b1;
                        mon_en   <= 1'b0;
                        mon_swap <= 1'b0;
                    end
                end

            endcase
        end
    end

endmodule
