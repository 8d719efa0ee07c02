`timescale 1ns / 1ps

module handshake #(
    parameter int               WIDTH       = 1,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_reset_n,
    input  logic             send,
    input  logic [WIDTH-1:0] source_data,
    output logic             busy,

    input  logic             destination_clk,
    input  logic             destination_reset_n,
    output logic [WIDTH-1:0] destination_data,
    output logic             destination_valid
);

    logic             request;
    logic             acknowledge;
    logic             request_seen;
    logic             acknowledge_seen;
    logic [WIDTH-1:0] held;

    // source side, which holds the word until its acknowledge returns, so the destination
    // copies a stable word however the two clocks are related
    always_ff @(posedge source_clk or negedge source_reset_n) begin
        if (!source_reset_n) begin
            request <= 1'b0;
            held    <= RESET_VALUE;
        end else if (send && !busy) begin
            request <= ~request;
            held    <= source_data;
        end
    end

    synchronizer acknowledge_sync (
        .clk(source_clk), .reset_n(source_reset_n), .d(acknowledge), .q(acknowledge_seen)
    );

    assign busy = request != acknowledge_seen;

    // destination side
    synchronizer request_sync (
        .clk(destination_clk), .reset_n(destination_reset_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge destination_clk or negedge destination_reset_n) begin
        if (!destination_reset_n) begin
            acknowledge       <= 1'b0;
            destination_data  <= RESET_VALUE;
            destination_valid <= 1'b0;
        end else begin
            destination_valid <= request_seen != acknowledge;
            if (request_seen != acknowledge) begin
                destination_data <= held;
                acknowledge      <= request_seen;
            end
        end
    end

endmodule
