`timescale 1ns / 1ps

module reset_synchronizer (
    input  logic clk,
    input  logic reset_n,
    output logic synced_n
);

    logic meta;

    // asserts at once, releases on the second clock edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            meta     <= 1'b0;
            synced_n <= 1'b0;
        end else begin
            meta     <= 1'b1;
            synced_n <= meta;
        end
    end

endmodule
