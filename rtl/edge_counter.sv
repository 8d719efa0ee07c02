`timescale 1ns / 1ps

module edge_counter (
    input  logic       fb,
    input  logic       reset_fb_n,
    input  logic       clk_ref,
    input  logic       reset_ref_n,
    output logic [7:0] count
);

    logic [7:0] binary;
    logic [7:0] gray;
    logic [7:0] gray_captured;
    logic [7:0] gray_synced;

    // gray count of fb edges
    always_ff @(posedge fb or negedge reset_fb_n) begin
        if (!reset_fb_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 8'd1;
            gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
        end
    end

    // sampled on the falling reference edge, because in lock the fb edges sit on the rising
    // edge and a count taken there would read one edge more or less from cycle to cycle
    always_ff @(negedge clk_ref or negedge reset_ref_n) begin
        if (!reset_ref_n) gray_captured <= '0;
        else              gray_captured <= gray;
    end

    synchronizer #(.WIDTH(8)) gray_sync (
        .clk(clk_ref), .reset_n(reset_ref_n), .d(gray_captured), .q(gray_synced)
    );

    always_comb begin
        for (int i = 0; i < 8; i++) count[i] = ^(gray_synced >> i);
    end

endmodule
