`timescale 1ns / 1ps

module fb_domain (
    input  logic        fb,
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic [3:0]  nint,
    input  logic [16:0] frac,
    input  logic        sign,
    input  logic        lms_en,
    input  logic        offset_en,
    input  logic [8:0]  gain_preset,
    input  logic [7:0]  trim_preset,
    input  logic        load,
    input  logic        arrived,
    output logic [3:0]  p,
    output logic        s,
    output logic [7:0]  code,
    output logic [8:0]  gain,
    output logic [7:0]  trim,
    output logic        cal_fail
);

    localparam logic [22:0] GAIN_MAX  = '1;
    localparam logic [22:0] GAIN_STEP = 23'd512;
    localparam int          RAIL_UPDATES = 1 << 14;
    localparam logic signed [9:0] OFFSET_THRESHOLD = 10'sd16;
    localparam logic signed [11:0] LMS_THRESHOLD = 12'sd24;

    logic        reset_fb_n;
    logic        lms_on;
    logic        offset_on;
    logic        sign_captured;

    reset_synchronizer reset_sync (.clk(fb), .reset_n(reset_n), .synced_n(reset_fb_n));

    synchronizer #(.WIDTH(2)) enable_sync (
        .clk(fb), .reset_n(reset_fb_n), .d({lms_en, offset_en}), .q({lms_on, offset_on})
    );

    accumulator core (
        .fb(fb), .reset_n(reset_fb_n), .nint(nint), .frac(frac), .p(p), .s(s), .code(code)
    );

    // sign settles about a nanosecond after the reference edge, and in lock the fb edge lies
    // within tens of picoseconds of that same edge. it is captured on the falling reference
    // edge instead, so the fb domain reads it half a period later (a half-period path).
    always_ff @(negedge clk_ref or negedge reset_n) begin
        if (!reset_n) sign_captured <= 1'b0;
        else          sign_captured <= sign;
    end

    // high-pass of the residue, h = (r - r_prev) + h_prev - h_prev / 4
    logic signed [7:0]  residue;
    logic signed [7:0]  residue_previous;
    logic signed [11:0] highpass;
    logic signed [11:0] highpass_next;

    assign residue       = {~code[7], code[6:0]};
    assign highpass_next = (12'(residue) - 12'(residue_previous)) + highpass - (highpass >>> 2);

    always_ff @(posedge fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            residue_previous <= -8'sd128;
            highpass         <= '0;
        end else begin
            residue_previous <= residue;
            highpass         <= highpass_next;
        end
    end

    // sign-LMS on the gain; highpass still holds h of the edge whose sign was captured.
    // only |h| above LMS_THRESHOLD updates it. a residue ramp of up to 6 codes an edge settles h
    // at 24 or less and the loop follows it, so its edges carry the offset loop's dither and not
    // the gain error, which shows only on the edges just after each wrap.
    logic        fractional;
    logic        update;
    logic        raise;
    logic [22:0] weight;
    logic [22:0] weight_next;
    logic        at_rail;
    logic [14:0] rail_count;
    logic        take_presets;

    assign fractional = frac != 17'd0 && frac != 17'd65536;
    assign update     = lms_on && fractional && (highpass > LMS_THRESHOLD || highpass < -LMS_THRESHOLD);
    assign raise      = sign_captured == (highpass > 12'sd0);

    always_comb begin
        if (raise) weight_next = weight > GAIN_MAX - GAIN_STEP ? GAIN_MAX : weight + GAIN_STEP;
        else       weight_next = weight < GAIN_STEP ? '0 : weight - GAIN_STEP;
    end

    assign at_rail = weight_next[22:14] == 9'd0 || weight_next[22:14] == 9'd511;
    assign gain    = weight[22:14];

    // the DTC's full scale must follow the period, and on the drawn DTC it rises by about 1/212 a
    // gain code, so a new channel moves the code by 212 ln(N_before / N). ln N is held in 1/16 of a
    // code, round(3392 ln n) at n = 8 to 16, and interpolated over the top eight bits of frac.
    function automatic logic [13:0] integer_log(input logic [4:0] ratio);
        case (ratio)
            5'd9:    return 14'd7453;
            5'd10:   return 14'd7810;
            5'd11:   return 14'd8134;
            5'd12:   return 14'd8429;
            5'd13:   return 14'd8700;
            5'd14:   return 14'd8952;
            5'd15:   return 14'd9186;
            5'd16:   return 14'd9405;
            default: return 14'd7053;
        endcase
    endfunction

    function automatic logic [8:0] log_step(input logic [4:0] ratio);
        case (ratio)
            5'd9:    return 9'd357;
            5'd10:   return 9'd324;
            5'd11:   return 9'd295;
            5'd12:   return 9'd271;
            5'd13:   return 9'd252;
            5'd14:   return 9'd234;
            5'd15:   return 9'd219;
            5'd16:   return 9'd0;
            default: return 9'd400;
        endcase
    endfunction

    logic [4:0]         ratio_floor;
    logic [16:0]        log_share;
    logic [13:0]        log_channel;
    logic [13:0]        log_previous;
    logic signed [14:0] log_change;
    logic signed [24:0] retuned_sum;
    logic [22:0]        weight_retuned;
    logic               channel_held;
    logic               retune;

    assign ratio_floor = {1'b0, nint} + {4'd0, frac[16]};
    assign log_share   = frac[15:8] * log_step(ratio_floor);

    // the log is registered, and the gain moves on the edge after the channel's arrival, because
    // the table, the product and the move do not fit one fb period at the slow corner
    always_ff @(posedge fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            log_channel  <= '0;
            log_previous <= '0;
            channel_held <= 1'b0;
            retune       <= 1'b0;
        end else begin
            log_channel  <= integer_log(ratio_floor) + 14'(log_share[16:8]);
            log_previous <= log_channel;
            channel_held <= channel_held || arrived;

            // the first channel after reset is the one that the presets belong to
            retune <= arrived && channel_held;
        end
    end

    assign log_change  = $signed({1'b0, log_previous}) - $signed({1'b0, log_channel});
    assign retuned_sum = $signed({2'b00, weight}) + $signed({log_change, 10'd0});
    assign weight_retuned = retuned_sum < 0 ? '0
                          : retuned_sum > $signed({2'b00, GAIN_MAX}) ? GAIN_MAX : retuned_sum[22:0];

    // the presets are taken on the first edge after reset, since a reset value must be a constant
    always_ff @(posedge fb or negedge reset_fb_n) begin
        if (!reset_fb_n) take_presets <= 1'b1;
        else             take_presets <= 1'b0;
    end

    always_ff @(posedge fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            weight     <= '0;
            rail_count <= '0;
            cal_fail   <= 1'b0;
        end else if (load || take_presets) begin
            weight     <= {gain_preset, 14'd0};
            rail_count <= '0;
            cal_fail   <= 1'b0;
        end else if (retune) begin
            weight     <= weight_retuned;
            rail_count <= '0;
        end else if (update) begin
            weight <= weight_next;
            if (!at_rail)
                rail_count <= '0;
            else if (rail_count != RAIL_UPDATES[14:0])
                rail_count <= rail_count + 15'd1;
            if (at_rail && rail_count == RAIL_UPDATES[14:0] - 15'd1)
                cal_fail <= 1'b1;
        end
    end

    // offset loop, one trim step per 256-edge window
    logic [7:0]        window;
    logic signed [9:0] tally;
    logic signed [9:0] tally_next;

    assign tally_next = tally + (sign_captured ? 10'sd1 : -10'sd1);

    always_ff @(posedge fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            trim   <= '0;
            window <= '0;
            tally  <= '0;
        end else if (load || take_presets) begin
            trim   <= trim_preset;
            window <= '0;
            tally  <= '0;
        end else if (!offset_on) begin
            window <= '0;
            tally  <= '0;
        end else begin
            window <= window + 8'd1;
            if (window == 8'd255) begin
                tally <= '0;
                if (tally_next >= OFFSET_THRESHOLD && trim != 8'd0)
                    trim <= trim - 8'd1;
                else if (tally_next <= -OFFSET_THRESHOLD && trim != 8'd255)
                    trim <= trim + 8'd1;
            end else begin
                tally <= tally_next;
            end
        end
    end

endmodule
