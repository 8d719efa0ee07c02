`timescale 1ns / 1ps

module accumulator (
    input  logic        fb,
    input  logic        reset_n,
    input  logic [3:0]  nint,
    input  logic [16:0] frac,
    output logic [3:0]  p,
    output logic        s,
    output logic [7:0]  code
);

    logic [15:0] acc;
    logic        carry;
    logic [16:0] sum;
    logic [4:0]  modulus;

    assign sum = {1'b0, acc} + frac;

    // the code takes the residue from before this update, one stage behind the carry,
    // because the divider loads the modulus a whole cycle before the DTC needs its code
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            acc   <= '0;
            carry <= 1'b0;
            code  <= '0;
        end else begin
            acc   <= sum[15:0];
            carry <= sum[16];
            code  <= acc[15:8];
        end
    end

    // modulus split for the counters, N = 2P + S
    assign modulus = {1'b0, nint} + {4'b0, carry};
    assign p = modulus[4:1];
    assign s = modulus[0];

endmodule
