`timescale 1ns/1ps
// damlock_lortimer: loss-of-reference timer in the domain of clk (a clock
// that runs while the reference may stop: clk_q gated, or fb_clk).
// g is a 2-bit Gray count that steps on every rising edge of ref_clk (one
// bit changes at a time, so a sample is the old or the new value). It is
// taken through NSYNC flops (1 or 2) and compared with one more; any
// change restarts the count. A count, not a toggle: a toggle sampled by a
// clock slower than twice its rate can look unchanged for many cycles
// (fb_clk runs at 0.5 to 1 reference periods in the low bands); the count
// repeats only every 4 reference edges.
// lim cycles of clk with no change set lost, which stays set until the
// next change. lost is a flop, so it can drive an asynchronous set
// elsewhere.
// rst_n: asynchronous assert, released through a synchroniser on clk
// (damlock_rstsync).
module damlock_lortimer #(
    parameter int CW    = 4,
    parameter int NSYNC = 2
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [1:0]    g,
    input  logic [CW-1:0] lim,
    output logic          lost
);
    logic [1:0]    t1, t2, t3, ts;
    logic [CW-1:0] cnt;
    logic [CW:0]   cnt_inc;

    assign cnt_inc = {1'b0, cnt} + 1'b1;
    assign ts      = (NSYNC >= 2) ? t2 : t1;    // synchronised value

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t1   <= 2'b00;
            t2   <= 2'b00;
            t3   <= 2'b00;
            cnt  <= '0;
            lost <= 1'b0;
        end else begin
            t1 <= g;
            t2 <= t1;
            t3 <= ts;
            if (ts != t3) begin
                cnt  <= '0;
                lost <= 1'b0;
            end else begin
                if (!cnt_inc[CW]) cnt <= cnt_inc[CW-1:0];
                if (cnt_inc >= {1'b0, lim}) lost <= 1'b1;
            end
        end
    end
endmodule
