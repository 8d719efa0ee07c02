`timescale 1ns / 1ps

module registers #(
    parameter logic [3:0]  NINT_RESET = 4'd15,
    parameter logic [16:0] FRAC_RESET = 17'd64225,
    parameter logic [2:0]  ICP_RESET  = 3'd2,
    parameter logic [8:0]  GAIN_RESET = 9'd96,
    parameter logic [7:0]  TRIM_RESET = 8'd128,
    parameter logic [6:0]  LOW_RESET  = 7'd48,
    parameter logic [6:0]  HIGH_RESET = 7'd80
) (
    input  logic        clk,
    input  logic        reset_n,

    input  logic        write,
    input  logic [3:0]  address,
    input  logic [16:0] write_data,
    output logic [16:0] read_data,

    output logic        enable,
    output logic        lms_en,
    output logic        mon_en,
    output logic        manual,
    output logic        mon_go,
    output logic        restart,
    output logic [3:0]  nint,
    output logic [16:0] frac,
    output logic [3:0]  manual_band,
    output logic [2:0]  icp,
    output logic [6:0]  window_low,
    output logic [6:0]  window_high,

    output logic        preset_send,
    output logic [18:0] preset_word,
    input  logic        preset_busy,

    input  logic [3:0]  band,
    input  logic [8:0]  gain,
    input  logic [7:0]  trim,
    input  logic        locked,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic        acq_fail,
    input  logic        mon_busy,
    input  logic        mon_done,
    input  logic        mon_flag,
    input  logic [6:0]  mon_code
);

    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] NINT       = 4'd1;
    localparam logic [3:0] FRAC       = 4'd2;
    localparam logic [3:0] BAND       = 4'd3;
    localparam logic [3:0] ICP        = 4'd4;
    localparam logic [3:0] GAIN       = 4'd5;
    localparam logic [3:0] TRIM       = 4'd6;
    localparam logic [3:0] MON_WINDOW = 4'd7;
    localparam logic [3:0] STATUS     = 4'd8;

    logic       nint_ok;
    logic       frac_ok;
    logic       bad_setting;
    logic [8:0] gain_preset;
    logic [7:0] trim_preset;
    logic       gain_pending;
    logic       trim_pending;
    logic       launch;

    // the whole word is checked, so 16 is refused rather than read as 0
    assign nint_ok = write_data >= 17'd8 && write_data <= 17'd15;
    assign frac_ok = write_data <= 17'd65536;

    // gain and trim presets cross to the fb domain together, each with its own select bit
    assign launch = (gain_pending || trim_pending) && !preset_busy && !preset_send;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable       <= 1'b0;
            lms_en       <= 1'b0;
            mon_en       <= 1'b0;
            manual       <= 1'b0;
            mon_go       <= 1'b0;
            restart      <= 1'b0;
            nint         <= NINT_RESET;
            frac         <= FRAC_RESET;
            manual_band  <= '0;
            icp          <= ICP_RESET;
            gain_preset  <= GAIN_RESET;
            trim_preset  <= TRIM_RESET;
            gain_pending <= 1'b0;
            trim_pending <= 1'b0;
            window_low   <= LOW_RESET;
            window_high  <= HIGH_RESET;
            bad_setting  <= 1'b0;
            preset_send  <= 1'b0;
            preset_word  <= {2'b00, GAIN_RESET, TRIM_RESET};
        end else begin
            mon_go  <= 1'b0;
            restart <= 1'b0;

            preset_send <= launch;
            if (launch) begin
                preset_word  <= {gain_pending, trim_pending, gain_preset, trim_preset};
                gain_pending <= 1'b0;
                trim_pending <= 1'b0;
            end

            if (write) begin
                case (address)
                    CTRL: begin
                        enable <= write_data[0];
                        lms_en <= write_data[1];
                        mon_en <= write_data[2];
                        mon_go <= write_data[2] && write_data[3];
                        manual <= write_data[4];
                    end
                    NINT: begin
                        if (nint_ok) begin
                            nint        <= write_data[3:0];
                            restart     <= enable;
                            bad_setting <= 1'b0;
                        end else begin
                            bad_setting <= 1'b1;
                        end
                    end
                    FRAC: begin
                        if (frac_ok) begin
                            frac        <= write_data;
                            restart     <= enable;
                            bad_setting <= 1'b0;
                        end else begin
                            bad_setting <= 1'b1;
                        end
                    end
                    BAND:       manual_band <= write_data[3:0];
                    ICP:        icp <= write_data[2:0];
                    GAIN: begin
                        gain_preset  <= write_data[8:0];
                        gain_pending <= 1'b1;
                    end
                    TRIM: begin
                        trim_preset  <= write_data[7:0];
                        trim_pending <= 1'b1;
                    end
                    MON_WINDOW: begin
                        window_low  <= write_data[6:0];
                        window_high <= write_data[13:7];
                    end
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (address)
            CTRL:       read_data = {12'd0, manual, mon_busy, mon_en, lms_en, enable};
            NINT:       read_data = {13'd0, nint};
            FRAC:       read_data = frac;
            BAND:       read_data = {13'd0, band};
            ICP:        read_data = {14'd0, icp};
            GAIN:       read_data = {8'd0, gain};
            TRIM:       read_data = {9'd0, trim};
            MON_WINDOW: read_data = {3'd0, window_high, window_low};
            STATUS:     read_data = {3'd0, mon_code, mon_flag, mon_done, bad_setting, acq_fail,
                                      cal_fail, lost, locked};
            default:    read_data = '0;
        endcase
    end

endmodule
