`timescale 1ns / 1ps

module venfracsynth_logic #(
    parameter int MON_SETTLE_CYCLES = 3,
    parameter int MON_INTEGRATE_CYCLES = 1
) (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic        fb,
    input  logic        sign,
    input  logic        mon_cmp,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [16:0] reg_write_data,
    output logic [16:0] reg_read_data,

    output logic        en,
    output logic        hold,
    output logic        preset,
    output logic [3:0]  band,
    output logic [2:0]  icp,
    output logic [3:0]  p,
    output logic        s,
    output logic [7:0]  code,
    output logic [8:0]  gain,
    output logic [7:0]  trim,
    output logic        mon_en,
    output logic        mon_swap,
    output logic [5:0]  mon_dac,
    output logic        mon_start
);

    localparam logic [3:0]  NINT_RESET = 4'd15;
    localparam logic [16:0] FRAC_RESET = 17'd64225;
    localparam logic [8:0]  GAIN_RESET = 9'd96;
    localparam logic [7:0]  TRIM_RESET = 8'd128;

    logic        reset_ref_n;
    logic        reset_fb_n;

    logic        enable;
    logic        lms_en;
    logic        allow_monitor;
    logic        manual;
    logic        mon_go;
    logic        restart;
    logic [3:0]  nint;
    logic [16:0] frac;
    logic [3:0]  manual_band;
    logic [6:0]  window_low;
    logic [6:0]  window_high;
    logic        preset_send;
    logic [18:0] preset_word;
    logic        preset_busy;

    logic [7:0]  fb_count;
    logic        channel_send;
    logic        channel_busy;
    logic [3:0]  nint_shadow;
    logic [16:0] frac_shadow;
    logic        locked;
    logic        lost;
    logic        acq_fail;
    logic        calibrate;

    logic [3:0]  nint_fb;
    logic [16:0] frac_fb;
    logic        channel_arrived;
    logic [18:0] preset_word_fb;
    logic        preset_arrived;
    logic [8:0]  gain_preset_fb;
    logic [7:0]  trim_preset_fb;
    logic        load_fb;
    logic        cal_fail_fb;
    logic        cal_fail;
    logic [8:0]  gain_seen;
    logic [7:0]  trim_seen;

    logic        mon_busy;
    logic        mon_done;
    logic        mon_flag;
    logic [6:0]  mon_code;

    reset_synchronizer ref_reset_sync (.clk(clk_ref), .reset_n(reset_n), .synced_n(reset_ref_n));
    reset_synchronizer fb_reset_sync (.clk(fb), .reset_n(reset_n), .synced_n(reset_fb_n));

    // reference domain
    registers #(
        .NINT_RESET(NINT_RESET), .FRAC_RESET(FRAC_RESET), .GAIN_RESET(GAIN_RESET), .TRIM_RESET(TRIM_RESET)
    ) register_block (
        .clk(clk_ref), .reset_n(reset_ref_n),
        .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
        .enable(enable), .lms_en(lms_en), .mon_en(allow_monitor), .manual(manual), .mon_go(mon_go),
        .restart(restart), .nint(nint), .frac(frac), .manual_band(manual_band), .icp(icp),
        .window_low(window_low), .window_high(window_high),
        .preset_send(preset_send), .preset_word(preset_word), .preset_busy(preset_busy),
        .band(band), .gain(gain_seen), .trim(trim_seen), .locked(locked), .lost(lost),
        .cal_fail(cal_fail), .acq_fail(acq_fail), .mon_busy(mon_busy), .mon_done(mon_done),
        .mon_flag(mon_flag), .mon_code(mon_code)
    );

    sequencer control (
        .clk(clk_ref), .reset_n(reset_ref_n), .enable(enable), .manual(manual),
        .manual_band(manual_band), .restart(restart), .nint(nint), .frac(frac), .fb_count(fb_count),
        .channel_busy(channel_busy), .channel_send(channel_send), .nint_shadow(nint_shadow),
        .frac_shadow(frac_shadow), .en(en), .hold(hold), .preset(preset), .band(band),
        .locked(locked), .lost(lost), .acq_fail(acq_fail)
    );

    monitor_search #(.SETTLE_CYCLES(MON_SETTLE_CYCLES), .INTEGRATE_CYCLES(MON_INTEGRATE_CYCLES)) monitor (
        .clk(clk_ref), .reset_n(reset_ref_n), .allow(allow_monitor), .go(mon_go),
        .window_low(window_low), .window_high(window_high), .mon_cmp(mon_cmp), .busy(mon_busy),
        .done(mon_done), .flag(mon_flag), .mon_code(mon_code), .mon_en(mon_en), .mon_swap(mon_swap),
        .mon_dac(mon_dac), .mon_start(mon_start)
    );

    // registered, so the enable never glitches on its way into the fb domain
    always_ff @(posedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) calibrate <= 1'b0;
        else              calibrate <= lms_en && locked;
    end

    // crossings
    edge_counter divided_count (
        .fb(fb), .reset_fb_n(reset_fb_n), .clk_ref(clk_ref), .reset_ref_n(reset_ref_n), .count(fb_count)
    );

    handshake #(.WIDTH(21), .RESET_VALUE({NINT_RESET, FRAC_RESET})) channel_crossing (
        .source_clk(clk_ref), .source_reset_n(reset_ref_n), .send(channel_send),
        .source_data({nint_shadow, frac_shadow}), .busy(channel_busy),
        .destination_clk(fb), .destination_reset_n(reset_fb_n),
        .destination_data({nint_fb, frac_fb}), .destination_valid(channel_arrived)
    );

    handshake #(.WIDTH(19), .RESET_VALUE({2'b00, GAIN_RESET, TRIM_RESET})) preset_crossing (
        .source_clk(clk_ref), .source_reset_n(reset_ref_n), .send(preset_send),
        .source_data(preset_word), .busy(preset_busy),
        .destination_clk(fb), .destination_reset_n(reset_fb_n),
        .destination_data(preset_word_fb), .destination_valid(preset_arrived)
    );

    handshake #(.WIDTH(17), .RESET_VALUE({GAIN_RESET, TRIM_RESET})) readback_crossing (
        .source_clk(fb), .source_reset_n(reset_fb_n), .send(1'b1),
        .source_data({gain, trim}), .busy(),
        .destination_clk(clk_ref), .destination_reset_n(reset_ref_n),
        .destination_data({gain_seen, trim_seen}), .destination_valid()
    );

    synchronizer cal_fail_sync (.clk(clk_ref), .reset_n(reset_ref_n), .d(cal_fail_fb), .q(cal_fail));

    // a preset word loads only the fields whose select bit is set, and the other field is
    // reloaded with its present code, which drops at most the LMS fraction below one gain code
    always_ff @(posedge fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            gain_preset_fb <= GAIN_RESET;
            trim_preset_fb <= TRIM_RESET;
            load_fb        <= 1'b0;
        end else begin
            load_fb <= preset_arrived;
            if (preset_arrived) begin
                gain_preset_fb <= preset_word_fb[18] ? preset_word_fb[16:8] : gain;
                trim_preset_fb <= preset_word_fb[17] ? preset_word_fb[7:0] : trim;
            end
        end
    end

    // fb domain
    fb_domain loop_logic (
        .fb(fb), .clk_ref(clk_ref), .reset_n(reset_n && enable), .nint(nint_fb), .frac(frac_fb),
        .sign(sign), .lms_en(calibrate), .offset_en(calibrate), .gain_preset(gain_preset_fb),
        .trim_preset(trim_preset_fb), .load(load_fb), .arrived(channel_arrived), .p(p), .s(s), .code(code),
        .gain(gain), .trim(trim), .cal_fail(cal_fail_fb)
    );

endmodule
