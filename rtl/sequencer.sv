`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES    = 256,
    parameter int PRESET_CYCLES  = 192,
    parameter int LOAD_LIMIT     = 1024,
    parameter int SETTLE_CYCLES  = 8,
    parameter int SEARCH_CYCLES  = 128,
    parameter int LOCK_CYCLES    = 64,
    parameter int LOCK_WINDOWS   = 3,
    parameter int ACQUIRE_CYCLES = 4096,
    parameter int ATTEMPTS       = 3,
    parameter int LOST_LIMIT     = 2
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        manual,
    input  logic [3:0]  manual_band,
    input  logic        restart,
    input  logic [3:0]  nint,
    input  logic [16:0] frac,
    input  logic [7:0]  fb_count,
    input  logic        channel_busy,
    output logic        channel_send,
    output logic [3:0]  nint_shadow,
    output logic [16:0] frac_shadow,
    output logic        en,
    output logic        hold,
    output logic        preset,
    output logic [3:0]  band,
    output logic        locked,
    output logic        lost,
    output logic        acq_fail
);

    typedef enum logic [2:0] {OFF, LOAD, SETTLE, COUNT, ACQUIRE, LOCKED, FAILED} state_t;

    localparam logic signed [9:0] LOST = 10'(LOST_LIMIT);
    localparam logic [2:0]        RELEASE = 3'd5;

    state_t            state;
    logic [12:0]       timer;
    logic [12:0]       attempt_timer;
    logic [1:0]        attempts;
    logic              pending;
    logic              first_load;
    logic [7:0]        fb_previous;
    logic [7:0]        fb_delta;
    logic [9:0]        tally;
    logic [9:0]        tally_next;
    logic [10:0]       tally_sum;
    logic [2:0]        trial;
    logic [3:0]        trial_bit;
    logic              slow;
    logic [3:0]        kept;
    logic [3:0]        last_band;
    logic [9:0]        last_count;
    logic [9:0]        distance_now;
    logic [9:0]        distance_last;
    logic [3:0]        nearer;
    logic [1:0]        good_windows;
    logic signed [7:0] drift;
    logic signed [9:0] drift_next;
    logic              in_flight;
    logic              load_done;

    // fb edges seen in the last reference cycle
    assign fb_delta   = fb_count - fb_previous;
    assign tally_sum  = {1'b0, tally} + {3'b0, fb_delta};
    assign tally_next = tally_sum[10] ? 10'd1023 : tally_sum[9:0];

    // band trials
    assign trial_bit = 4'b1000 >> trial;
    assign slow      = tally_next < 10'(SEARCH_CYCLES);
    assign kept      = slow ? band : band & ~trial_bit;

    function automatic logic [9:0] distance(input logic [9:0] count);
        return count >= 10'(SEARCH_CYCLES) ? count - 10'(SEARCH_CYCLES) : 10'(SEARCH_CYCLES) - count;
    endfunction

    assign distance_now  = distance(tally_next);
    assign distance_last = distance(last_count);
    always_comb begin
        if (distance_now < distance_last)      nearer = band;
        else if (distance_now > distance_last) nearer = last_band;
        else                                   nearer = band < last_band ? band : last_band;
    end

    assign drift_next = 10'(drift) + $signed({2'b0, fb_delta}) - 10'sd1;

    // channel transfer to the fb domain
    assign in_flight = channel_busy || channel_send || pending;
    assign load_done = !in_flight && timer >= 13'(first_load ? BIAS_CYCLES : PRESET_CYCLES);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= OFF;
            timer         <= '0;
            attempt_timer <= '0;
            attempts      <= '0;
            pending       <= 1'b0;
            first_load    <= 1'b1;
            fb_previous   <= '0;
            tally         <= '0;
            trial         <= '0;
            last_band     <= '0;
            last_count    <= '0;
            good_windows  <= '0;
            drift         <= '0;
            channel_send  <= 1'b0;
            nint_shadow   <= '0;
            frac_shadow   <= '0;
            en            <= 1'b0;
            hold          <= 1'b1;
            preset        <= 1'b1;
            band          <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
            acq_fail      <= 1'b0;
        end else begin
            fb_previous  <= fb_count;
            channel_send <= 1'b0;
            en           <= enable;

            if (!enable) begin
                state    <= OFF;
                hold     <= 1'b1;
                preset   <= 1'b1;
                locked   <= 1'b0;
                lost     <= 1'b0;
                acq_fail <= 1'b0;
            end else if (state == OFF || restart) begin
                state      <= LOAD;
                timer      <= '0;
                pending    <= 1'b1;
                first_load <= state == OFF;
                attempts   <= '0;
                hold       <= 1'b1;
                preset     <= 1'b1;
                locked     <= 1'b0;
                lost       <= 1'b0;
                acq_fail   <= 1'b0;
            end else begin
                case (state)
                    LOAD: begin
                        if (timer != 13'(LOAD_LIMIT - 1)) timer <= timer + 13'd1;
                        if (pending && !channel_busy && !channel_send) begin
                            nint_shadow  <= nint;
                            frac_shadow  <= frac;
                            channel_send <= 1'b1;
                            pending      <= 1'b0;
                        end else if (load_done || timer == 13'(LOAD_LIMIT - 1)) begin
                            timer <= '0;
                            tally <= '0;
                            state <= SETTLE;
                            if (manual) begin
                                band  <= manual_band;
                                trial <= RELEASE;
                            end else begin
                                band  <= 4'b1000;
                                trial <= '0;
                            end
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 13'd1;
                        tally <= '0;
                        if (timer == 13'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            if (trial == RELEASE) begin
                                state         <= ACQUIRE;
                                hold          <= 1'b0;
                                preset        <= 1'b0;
                                attempt_timer <= '0;
                                good_windows  <= '0;
                            end else begin
                                state <= COUNT;
                            end
                        end
                    end

                    COUNT: begin
                        timer <= timer + 13'd1;
                        tally <= tally_next;
                        if (timer == 13'(SEARCH_CYCLES - 1)) begin
                            timer <= '0;
                            tally <= '0;
                            state <= SETTLE;
                            if (trial != 3'd4) begin
                                last_band  <= band;
                                last_count <= tally_next;
                            end
                            if (trial < 3'd3) begin
                                band  <= kept | (trial_bit >> 1);
                                trial <= trial + 3'd1;
                            end else if (trial == 3'd3 && !(slow && band == 4'd15)) begin
                                band  <= slow ? band + 4'd1 : band - 4'd1;
                                trial <= 3'd4;
                            end else begin
                                // neighbour counted, or no band above the top one
                                if (trial == 3'd4) band <= nearer;
                                trial <= RELEASE;
                            end
                        end
                    end

                    ACQUIRE: begin
                        timer         <= timer + 13'd1;
                        tally         <= tally_next;
                        attempt_timer <= attempt_timer + 13'd1;
                        if (timer == 13'(LOCK_CYCLES - 1)) begin
                            timer <= '0;
                            tally <= '0;
                            if (tally_next == 10'(LOCK_CYCLES))
                                good_windows <= good_windows + 2'd1;
                            else
                                good_windows <= '0;
                        end
                        if (timer == 13'(LOCK_CYCLES - 1) && tally_next == 10'(LOCK_CYCLES)
                                && good_windows == 2'(LOCK_WINDOWS - 1)) begin
                            state    <= LOCKED;
                            locked   <= 1'b1;
                            attempts <= '0;
                            drift    <= '0;
                        end else if (attempt_timer == 13'(ACQUIRE_CYCLES - 1)) begin
                            hold   <= 1'b1;
                            preset <= 1'b1;
                            if (attempts == 2'(ATTEMPTS - 1)) begin
                                state    <= FAILED;
                                acq_fail <= 1'b1;
                            end else begin
                                attempts   <= attempts + 2'd1;
                                state      <= LOAD;
                                timer      <= '0;
                                pending    <= 1'b1;
                                first_load <= 1'b0;
                            end
                        end
                    end

                    LOCKED: begin
                        drift <= drift_next[7:0];
                        if (drift_next > LOST || drift_next < -LOST) begin
                            state      <= LOAD;
                            timer      <= '0;
                            pending    <= 1'b1;
                            first_load <= 1'b0;
                            hold       <= 1'b1;
                            preset     <= 1'b1;
                            locked     <= 1'b0;
                            lost       <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
