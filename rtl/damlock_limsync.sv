`timescale 1ns/1ps
// damlock_limsync: a slowly changing value into another clock domain. Each
// bit goes through two flops; since each bit of a change resolves to its
// old or new value once, a mix of old and new bits lasts at most one cycle
// at the second flop, and the output takes a value only when two
// successive samples agree. Resets to RST.
module damlock_limsync #(
    parameter int W   = 3,
    parameter int RST = 4
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [W-1:0] d,
    output logic [W-1:0] q
);
    logic [W-1:0] s1, s2, s3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            s1 <= W'(RST);
            s2 <= W'(RST);
            s3 <= W'(RST);
            q  <= W'(RST);
        end else begin
            s1 <= d;
            s2 <= s1;
            s3 <= s2;
            if (s2 == s3) q <= s2;
        end
    end
endmodule
