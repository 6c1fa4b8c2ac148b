`timescale 1ns/1ps
// damlock_bsearch: band search (DR-1), ref_clk domain, active while en
// (the sequencer's BAND state). The count is of fb edges, fb_step each
// reference cycle; at the target f = N * f_ref a window of W cycles counts
// W. Every window starts with SETTLE cycles whose steps are not counted
// (the new code reaches the DCO one cycle after it leaves here).
//   1. Six binary steps at fine mid-scale (512), window W1: trial band =
//      bits kept so far | the bit under test; a count above W1 (too fast)
//      clears the bit. The result B is the last trial kept (f(B) <= target
//      at W1's resolution), or 0.
//   2. B counted again at W2 (cB). The neighbour across the target (B+1
//      when cB < W2, B-1 when cB > W2; none at an end band or when
//      cB = W2) is counted at W2 (cN). The band whose count lies nearer
//      W2 is kept (B on a tie).
//   3. End band: if the kept band is 63 and its count is below W2, or 0
//      and above W2, it is counted again at W2 with fine at the end that
//      faces the target (1023 or 0). fail is set only if the target still
//      lies beyond that count.
//   The search ends (done) with the kept band at fine 512.
// Void window: a cycle with lost (the loss-of-reference flag, already in
// this domain) or a step above STEP_MAX restarts the window from its
// settling cycles. VOID_MAX void events in one window set fail and end
// the search.
// fail is sticky until clr (IDLE).
module damlock_bsearch #(
    parameter int SETTLE   = 8,
    parameter int W1       = 64,
    parameter int W2       = 256,
    parameter int STEP_MAX = 3,
    parameter int VOID_MAX = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       clr,
    input  logic [2:0] fb_step,
    input  logic       lost,
    output logic [5:0] band,
    output logic [9:0] fine,
    output logic       done,
    output logic       fail,
    output logic       meas,       // a counting cycle (after settling, not void)
    output logic       chg         // the codes change at this edge
);
    localparam logic [2:0] P_SAR = 3'd0;   // binary steps, W1
    localparam logic [2:0] P_FB  = 3'd1;   // B at W2
    localparam logic [2:0] P_FN  = 3'd2;   // neighbour at W2
    localparam logic [2:0] P_END = 3'd3;   // end band, fine at the facing end
    localparam logic [2:0] P_DONE = 3'd4;

    logic [2:0] ph, ph_nxt;
    logic [2:0] bi, bi_nxt;            // bit under test
    logic [5:0] band_nxt, kb, kb_nxt;  // kb: B while its neighbour is counted
    logic [9:0] fine_nxt;
    logic [4:0] tmr, tmr_nxt;
    logic [8:0] win, win_nxt;
    logic [9:0] acc, acc_nxt, cb, cb_nxt;
    logic [3:0] voids, voids_nxt;
    logic       vd_prev, vd_prev_nxt;
    logic       fail_nxt;

    logic       vd;
    logic [10:0] acc_sum;
    logic [9:0]  c;                    // the count at the window's last cycle
    logic [8:0]  wlen;
    logic [9:0]  tgt;
    logic        wend;
    logic [9:0]  d_b, d_n;
    logic [5:0]  k;
    logic [9:0]  ck;

    assign vd      = lost || (fb_step > 3'(STEP_MAX));
    assign acc_sum = {1'b0, acc} + {8'd0, fb_step};
    assign c       = acc_sum[10] ? 10'h3FF : acc_sum[9:0];
    assign wlen    = (ph == P_SAR) ? 9'(W1) : 9'(W2);
    assign tgt     = {1'b0, wlen};
    assign wend    = (tmr >= 5'(SETTLE)) && !vd && (win >= wlen - 9'd1);

    function automatic logic [9:0] absdiff(input logic [9:0] a, input logic [9:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    always_comb begin
        ph_nxt      = ph;
        bi_nxt      = bi;
        band_nxt    = band;
        kb_nxt      = kb;
        fine_nxt    = fine;
        tmr_nxt     = tmr;
        win_nxt     = win;
        acc_nxt     = acc;
        cb_nxt      = cb;
        voids_nxt   = voids;
        vd_prev_nxt = 1'b0;
        fail_nxt    = clr ? 1'b0 : fail;
        d_b         = '0;
        d_n         = '0;
        k           = band;
        ck          = c;

        if (!en) begin
            ph_nxt    = P_SAR;
            bi_nxt    = 3'd5;
            band_nxt  = 6'd32;
            kb_nxt    = 6'd0;
            fine_nxt  = 10'd512;
            tmr_nxt   = '0;
            win_nxt   = '0;
            acc_nxt   = '0;
            cb_nxt    = '0;
            voids_nxt = '0;
        end else if (ph != P_DONE) begin
            vd_prev_nxt = vd;
            if (vd) begin
                // void: restart the window from its settling cycles
                tmr_nxt = '0;
                win_nxt = '0;
                acc_nxt = '0;
                if (!vd_prev) begin
                    if (voids >= 4'(VOID_MAX - 1)) begin
                        fail_nxt = 1'b1;
                        ph_nxt   = P_DONE;
                        fine_nxt = 10'd512;
                    end else begin
                        voids_nxt = voids + 4'd1;
                    end
                end
            end else if (tmr < 5'(SETTLE)) begin
                tmr_nxt = tmr + 5'd1;
                win_nxt = '0;
                acc_nxt = '0;
            end else if (!wend) begin
                acc_nxt = c;
                win_nxt = win + 9'd1;
            end else begin
                // ---- a window has ended with count c ----
                tmr_nxt   = '0;
                win_nxt   = '0;
                acc_nxt   = '0;
                voids_nxt = '0;
                case (ph)
                    P_SAR: begin
                        // keep the bit unless the trial ran fast
                        if (bi == 3'd0) begin
                            band_nxt = (c > tgt) ? (band & ~6'd1) : band;
                            ph_nxt   = P_FB;
                        end else begin
                            band_nxt = ((c > tgt) ? (band & ~(6'd1 << bi)) : band)
                                       | (6'd1 << (bi - 3'd1));
                            bi_nxt   = bi - 3'd1;
                        end
                    end
                    P_FB: begin
                        cb_nxt = c;
                        kb_nxt = band;
                        if (c < tgt && band != 6'd63) begin
                            band_nxt = band + 6'd1;
                            ph_nxt   = P_FN;
                        end else if (c > tgt && band != 6'd0) begin
                            band_nxt = band - 6'd1;
                            ph_nxt   = P_FN;
                        end else begin
                            k  = band;
                            ck = c;
                            ph_nxt = P_DONE;
                        end
                    end
                    P_FN: begin
                        d_b = absdiff(cb, tgt);
                        d_n = absdiff(c, tgt);
                        if (d_n < d_b) begin
                            k  = band;
                            ck = c;
                        end else begin
                            k  = kb;
                            ck = cb;
                        end
                        band_nxt = k;
                        ph_nxt   = P_DONE;
                    end
                    P_END: begin
                        fail_nxt = (band == 6'd63) ? (c < tgt) : (c > tgt);
                        fine_nxt = 10'd512;
                        ph_nxt   = P_DONE;
                    end
                    default: ph_nxt = P_DONE;
                endcase
                // the kept band: at an end, count once more at the facing end
                if ((ph == P_FB || ph == P_FN) && ph_nxt == P_DONE) begin
                    if (k == 6'd63 && ck < tgt) begin
                        ph_nxt   = P_END;
                        fine_nxt = 10'd1023;
                    end else if (k == 6'd0 && ck > tgt) begin
                        ph_nxt   = P_END;
                        fine_nxt = 10'd0;
                    end
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph      <= P_SAR;
            bi      <= 3'd5;
            band    <= 6'd32;
            kb      <= 6'd0;
            fine    <= 10'd512;
            tmr     <= '0;
            win     <= '0;
            acc     <= '0;
            cb      <= '0;
            voids   <= '0;
            vd_prev <= 1'b0;
            fail    <= 1'b0;
        end else begin
            ph      <= ph_nxt;
            bi      <= bi_nxt;
            band    <= band_nxt;
            kb      <= kb_nxt;
            fine    <= fine_nxt;
            tmr     <= tmr_nxt;
            win     <= win_nxt;
            acc     <= acc_nxt;
            cb      <= cb_nxt;
            voids   <= voids_nxt;
            vd_prev <= vd_prev_nxt;
            fail    <= fail_nxt;
        end
    end

    assign done = (ph == P_DONE);
    assign meas = en && (ph != P_DONE) && !vd && (tmr >= 5'(SETTLE));
    assign chg  = (band_nxt != band) || (fine_nxt != fine);

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n && en && ph != P_DONE) begin
            if (vd && !vd_prev)
                $display("DAMLOCK BAND VOID step %0d lost %0d t %0.6e", fb_step, lost,
                         $realtime * 1.0e-9);
            if (wend)
                $display("DAMLOCK BAND band %0d fine %0d count %0d w %0d t %0.6e", band, fine,
                         c, wlen, $realtime * 1.0e-9);
            if (ph_nxt == P_DONE)
                $display("DAMLOCK BANDSEL band %0d t %0.6e", band_nxt, $realtime * 1.0e-9);
            if (fail_nxt && !fail)
                $display("DAMLOCK CALFAIL bandsearch band %0d t %0.6e", band, $realtime * 1.0e-9);
        end
    end
`endif
endmodule
