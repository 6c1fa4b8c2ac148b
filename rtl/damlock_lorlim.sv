`timescale 1ns/1ps
// damlock_lorlim: the fb_clk loss timer's limit, ref_clk domain.
// A limit of L fb cycles never trips while fb makes at most L edges a
// reference period, and flags (1 to 2 + L) fb periods after the last
// reference edge. A fixed limit is slow when fb runs below the reference
// (a slow CML in SELFOSC, low bands in the band search), so the limit
// follows the measured rate where that rate is steady:
//   meas_en (SELFOSC's counting window, or a band-search window after its
//   settling cycles) sums fb_step over blocks of 16 cycles; restart (a new
//   code) drops the block under way. At a block's end, with S the sum
//   (16 r <= S + 1), the limit becomes the least L with
//   (S + 1) * m <= 16 * L: m = 1.15 while hold = 1 (the self-oscillation
//   keeps its rate), m = 1.6 in the band search (the next binary step may
//   run up to 1.6 times faster before its first block ends: 16 band steps
//   of 3 %).
//   Until a block has ended in the current state, the limit is the fixed
//   one: LIM_HOLD while hold = 1, LIM_RUN once the DCO runs. In the last
//   8 cycles of SELFOSC's window (late) it is at least LIM_RUN, so that
//   it is in the fb domain before START runs the DCO at up to LIM_RUN
//   edges a period.
module damlock_lorlim #(
    parameter int LIM_HOLD = 4,
    parameter int LIM_RUN  = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold_st,    // SELFOSC or DECIDE
    input  logic       new_st,     // the state changes at this edge
    input  logic       meas_en,
    input  logic       restart,
    input  logic       late,
    input  logic [2:0] fb_step,
    output logic [2:0] lim
);
    logic [3:0] blk;
    logic [6:0] sum;
    logic [7:0] s1;               // S + 1
    logic       va;
    logic [2:0] la, lcalc, lst;
    logic [12:0] num;

    assign s1 = {1'b0, sum} + {5'd0, fb_step} + 8'd1;   // at the block's last cycle
    // (S + 1) * m in units of 1/20: m = 1.15 -> 23, m = 1.6 -> 32
    assign num = 13'(s1) * (hold_st ? 13'd23 : 13'd32);
    always_comb begin
        // least L with num <= 16 * 20 * L = 320 L
        if      (num <= 13'd320)  lcalc = 3'd1;
        else if (num <= 13'd640)  lcalc = 3'd2;
        else if (num <= 13'd960)  lcalc = 3'd3;
        else if (num <= 13'd1280) lcalc = 3'd4;
        else if (num <= 13'd1600) lcalc = 3'd5;
        else if (num <= 13'd1920) lcalc = 3'd6;
        else                      lcalc = 3'd7;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            blk <= '0;
            sum <= '0;
            va  <= 1'b0;
            la  <= 3'(LIM_HOLD);
        end else begin
            if (new_st) va <= 1'b0;
            if (!meas_en || restart || new_st) begin
                blk <= '0;
                sum <= '0;
            end else if (blk == 4'd15) begin
                blk <= '0;
                sum <= '0;
                va  <= 1'b1;
                la  <= lcalc;
            end else begin
                blk <= blk + 4'd1;
                sum <= sum + {4'd0, fb_step};
            end
        end
    end

    assign lst = hold_st ? 3'(LIM_HOLD) : 3'(LIM_RUN);
    always_comb begin
        lim = va ? la : lst;
        if (late && lim < 3'(LIM_RUN)) lim = 3'(LIM_RUN);
    end
endmodule
