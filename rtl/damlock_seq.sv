`timescale 1ns/1ps
// damlock_seq: start-up sequencer, ref_clk domain.
//
// IDLE (run=0) -> [START register bit 1 (start_dco): straight to START,
// with the mode from the MODE register (auto counts as CML: no count is
// made); for benches that start from a settled bias] -> BIAS (BIAS_WAIT
// cycles, bias_en=1) -> SELFOSC (dco_en=0, hold=1, msel=10: M=6;
// SO_SETTLE cycles, then C = fb edges counted over SO_WIN cycles; a cycle
// whose count step exceeds SO_STEP_MAX voids the window, which restarts;
// SO_VOID_MAX voids in one visit set cal_fail and take C at full scale)
// -> DECIDE (CML iff k*C >= 256*N, k in Q2.6, unless the mode register
// overrides) -> START (hold=0, dco_en=1, msel for N, band/fine presets,
// START_WAIT cycles) -> [TSPC: TSPC_EN (tspc_en=1), TSPC_SW (sel_tspc=1,
// both clocks running), TSPC_PD (cml_pd=1), TSPC_WAIT cycles each] -> by
// the START register: TRACK at the preset codes (bit 0, no realignment),
// or REALIGN at the preset codes (bit 2, no band search), or BAND (band
// search, damlock_bsearch, until it is done) -> REALIGN (4 cycles; stall=1
// for two cycles, released at the second rising edge for N = 16 and 20 and
// at the third falling edge for N = 24) -> ACQUIRE
// (gear ladder from 11) -> TRACK once the loop filter reaches gear 00. A
// band hop or slip in the loop filter (gear back to 11) returns TRACK to
// ACQUIRE.
// Loss of reference (lost: a loss timer's flag, at once, and for two
// cycles after it falls; built in damlock_logic): in REALIGN, ACQUIRE, TRACK and QUALIFY it goes
// to HOLD (the loop filter holds band and fine, up = dn = 0) until lost
// clears, then QUALIFY (QUAL_CYC cycles with the reference present), then
// REALIGN and ACQUIRE from gear 10 (gear 11 if neither ACQUIRE nor TRACK
// was reached before), then TRACK. A loss in QUALIFY or in the relock's REALIGN or ACQUIRE
// returns to HOLD and sets lor2. lor_clr clears the sticky lor on entering
// TRACK, and in IDLE. Before REALIGN a loss does not change the state: the
// SELFOSC and band-search windows are voided by their own rules.
// Loss timers: f_arm arms the one on fb_clk in SELFOSC to BAND; q_arm
// opens clk_q's gate and arms the one on clk_q from REALIGN on.
// Every control output but stall is a flop loaded from the next state.
// stall: div456 retimes it through two flops on clk_q, wraps and registers
// fb, so fb rises at the fourth clk_q edge after stall falls, 3 to 4 clk_q
// periods Tq = T/M later, plus d: stall's own delay to div456 and the
// dividers' delay to the detector. The detector reads fb's level, high for 2
// Tq after its rise, so it reads right only while fb's first edge lands
// between 2 Tq early and half a period late (later, the fb count's sample at
// the falling edge takes the edge in the next cycle: a false slip). d is at
// least the dividers' delay (0.8 to 1.3 ns over the corners) and has no firm
// upper bound (the logic's clock-to-output, its driver, the wire), so each M
// takes the release that stays right from the least d up to the largest.
// Released at a rising edge, fb lands 3 Tq - T + d to 4 Tq - T + d: for M = 4
// from -T/4 + d to d (right for d under T/2), for M = 5 from -2 Tq + d to
// -Tq + d (right for any d above 0 and under 0.7 T), for M = 6 from -T/2 + d
// (wrong unless d is above T/6). Released at a falling edge, it lands T/2
// later: for M = 6 from d to T/6 + d (right for d under T/3), for M = 5 from
// T/10 + d to 3T/10 + d (right only for d under T/5, 4 ns), for M = 4 from
// T/4 + d to T/2 + d (past the count's sample for any d). So stall is the mux
// of a rising-edge flop (msel 00, 01) and a falling-edge flop (msel 10), both
// loaded from REALIGN's first two cycles (msel changes only at START and on
// the way to IDLE) (docs/notes/logic-realign-stall-edge.md,
// docs/notes/logic-relock-ss.md).
module damlock_seq #(
    parameter int BIAS_WAIT   = 50,
    parameter int SO_SETTLE   = 8,
    parameter int SO_WIN      = 64,
    parameter int SO_STEP_MAX = 5,
    parameter int SO_VOID_MAX = 4,
    parameter int START_WAIT  = 16,
    parameter int TSPC_WAIT   = 8,
    parameter int QUAL_CYC    = 8,
    parameter int CW          = 8
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          run,
    input  logic [1:0]    nsel,
    input  logic [1:0]    mode_ovr,
    input  logic [7:0]    k,
    input  logic          start_trk,
    input  logic          start_dco,
    input  logic          start_acq,
    input  logic          lost,          // loss of reference, at once (armed states)
    input  logic          lost_y,        // the same through two ref flops
    input  logic          bs_done,
    input  logic [CW-1:0] fb_gray,       // fb count, Gray, already in this domain
    input  logic [1:0]    dlf_gear,
    output logic [3:0]    state,
    output logic          bias_en,
    output logic          dco_en,
    output logic          hold,
    output logic          tspc_en,
    output logic          sel_tspc,
    output logic          cml_pd,
    output logic          mux_rst_n,
    output logic          stall,
    output logic [1:0]    msel,
    output logic          dlf_load,
    output logic [1:0]    dlf_load_gear,
    output logic          dlf_active,
    output logic          dlf_regear,
    output logic [1:0]    dlf_rg_gear,
    output logic          bs_en,
    output logic          f_arm,
    output logic          q_arm,
    output logic          lor_clr,
    output logic          lor2,
    output logic          st_chg,        // the state changes at this edge
    output logic          so_meas,       // SELFOSC's counting window, no void
    output logic          so_late,       // last 8 cycles of the window, or DECIDE
    output logic          lock_en,
    output logic [2:0]    fb_step,       // fb edges in the last cycle, saturated at 7
    output logic [9:0]    c_count,
    output logic          mode_tspc,
    output logic          so_fail
);
    localparam logic [3:0] S_IDLE    = 4'd0;
    localparam logic [3:0] S_BIAS    = 4'd1;
    localparam logic [3:0] S_SELFOSC = 4'd2;
    localparam logic [3:0] S_DECIDE  = 4'd3;
    localparam logic [3:0] S_START   = 4'd4;
    localparam logic [3:0] S_TSPC_EN = 4'd5;
    localparam logic [3:0] S_TSPC_SW = 4'd6;
    localparam logic [3:0] S_TSPC_PD = 4'd7;
    localparam logic [3:0] S_REALIGN = 4'd8;
    localparam logic [3:0] S_ACQUIRE = 4'd9;
    localparam logic [3:0] S_TRACK   = 4'd10;
    localparam logic [3:0] S_BAND    = 4'd11;
    localparam logic [3:0] S_HOLD    = 4'd12;
    localparam logic [3:0] S_QUALIFY = 4'd13;

    // ---- fb edge count: Gray to binary, per-cycle step ----
    logic [CW-1:0] cnt_bin, cnt_prev, delta;

    function automatic logic [CW-1:0] gray2bin(input logic [CW-1:0] g);
        logic [CW-1:0] b;
        b[CW-1] = g[CW-1];
        for (int i = CW - 2; i >= 0; i--)
            b[i] = b[i+1] ^ g[i];
        return b;
    endfunction
    assign cnt_bin = gray2bin(fb_gray);
    assign delta = cnt_bin - cnt_prev;
    assign fb_step = (delta > CW'(7)) ? 3'd7 : delta[2:0];

    // ---- N decode ----
    logic [4:0] n_val;
    logic [1:0] msel_n;
    always_comb begin
        case (nsel)
            2'd0:    begin n_val = 5'd16; msel_n = 2'b00; end
            2'd1:    begin n_val = 5'd20; msel_n = 2'b01; end
            default: begin n_val = 5'd24; msel_n = 2'b10; end
        endcase
    end

    // ---- mode rule: CML iff k*C >= 4*N*64 (k in Q2.6) ----
    logic [17:0] kc;
    logic [17:0] kc_thr;
    logic        tspc_auto, mode_dec;
    assign kc        = k * c_count;
    assign kc_thr    = {5'd0, n_val, 8'd0};
    assign tspc_auto = (kc < kc_thr);
    always_comb begin
        case (mode_ovr)
            2'd1:    mode_dec = 1'b0;        // forced CML
            2'd2:    mode_dec = 1'b1;        // forced TSPC
            default: mode_dec = tspc_auto;
        endcase
    end

    // ---- state machine ----
    logic [3:0] st_nxt;
    logic [7:0] tmr, tmr_nxt;
    logic [8:0] win, win_nxt;
    logic [9:0] cacc, cacc_nxt, c_nxt;
    logic [10:0] cacc_sum;
    logic [2:0] voids, voids_nxt;
    logic       mode_nxt, fail_nxt;
    logic [3:0] st_after;
    logic       acq_seen, acq_seen_nxt, rlk, rlk_nxt, lor2_nxt;
    logic       armed;
    logic       stall_r, stall_f;

    logic [9:0] cacc_sat;
    assign cacc_sum = {1'b0, cacc} + {3'd0, delta};
    assign cacc_sat = cacc_sum[10] ? 10'h3FF : cacc_sum[9:0];
    assign st_after = start_trk ? S_TRACK : (start_acq ? S_REALIGN : S_BAND);
    // states where a loss goes to HOLD
    assign armed    = (state == S_REALIGN) || (state == S_ACQUIRE) || (state == S_TRACK) ||
                      (state == S_HOLD) || (state == S_QUALIFY);

    always_comb begin
        st_nxt    = state;
        tmr_nxt   = (tmr == 8'hFF) ? tmr : tmr + 8'd1;
        win_nxt   = win;
        cacc_nxt  = cacc;
        c_nxt     = c_count;
        voids_nxt = voids;
        mode_nxt  = mode_tspc;
        fail_nxt  = so_fail;
        acq_seen_nxt = acq_seen;
        rlk_nxt   = rlk;
        lor2_nxt  = lor2;
        if (!run) begin
            st_nxt  = S_IDLE;
            tmr_nxt = 8'd0;
        end else if (lost && armed) begin
            // loss of reference: holdover, then relock
            st_nxt  = S_HOLD;
            tmr_nxt = 8'd0;
            if (state != S_HOLD) begin
                rlk_nxt = 1'b1;
                if (rlk) lor2_nxt = 1'b1;
            end
        end else begin
            case (state)
                S_IDLE: begin
                    st_nxt   = start_dco ? S_START : S_BIAS;
                    tmr_nxt  = 8'd0;
                    fail_nxt = 1'b0;
                    acq_seen_nxt = 1'b0;
                    rlk_nxt  = 1'b0;
                    lor2_nxt = 1'b0;
                    if (start_dco) mode_nxt = (mode_ovr == 2'd2);
                end
                S_BIAS: if (tmr >= 8'(BIAS_WAIT - 1)) begin
                    st_nxt    = S_SELFOSC;
                    tmr_nxt   = 8'd0;
                    win_nxt   = 9'd0;
                    cacc_nxt  = 10'd0;
                    voids_nxt = 3'd0;
                end
                S_SELFOSC: begin
                    if (tmr < 8'(SO_SETTLE)) begin
                        win_nxt  = 9'd0;
                        cacc_nxt = 10'd0;
                    end else begin
                        tmr_nxt = tmr;
                        if (delta > CW'(SO_STEP_MAX)) begin
                            // void window: restart, or give up after SO_VOID_MAX
                            win_nxt  = 9'd0;
                            cacc_nxt = 10'd0;
                            if (voids >= 3'(SO_VOID_MAX - 1)) begin
                                fail_nxt = 1'b1;
                                c_nxt    = 10'h3FF;
                                st_nxt   = S_DECIDE;
                                tmr_nxt  = 8'd0;
                            end else begin
                                voids_nxt = voids + 3'd1;
                            end
                        end else begin
                            cacc_nxt = cacc_sat;
                            win_nxt  = win + 9'd1;
                            if (win >= 9'(SO_WIN - 1)) begin
                                c_nxt   = cacc_nxt;
                                st_nxt  = S_DECIDE;
                                tmr_nxt = 8'd0;
                            end
                        end
                    end
                end
                S_DECIDE: begin
                    mode_nxt = mode_dec;
                    st_nxt   = S_START;
                    tmr_nxt  = 8'd0;
                end
                S_START: if (tmr >= 8'(START_WAIT - 1)) begin
                    st_nxt  = mode_tspc ? S_TSPC_EN : st_after;
                    tmr_nxt = 8'd0;
                end
                S_TSPC_EN: if (tmr >= 8'(TSPC_WAIT - 1)) begin
                    st_nxt  = S_TSPC_SW;
                    tmr_nxt = 8'd0;
                end
                S_TSPC_SW: if (tmr >= 8'(TSPC_WAIT - 1)) begin
                    st_nxt  = S_TSPC_PD;
                    tmr_nxt = 8'd0;
                end
                S_TSPC_PD: if (tmr >= 8'(TSPC_WAIT - 1)) begin
                    st_nxt  = st_after;
                    tmr_nxt = 8'd0;
                end
                S_REALIGN: if (tmr >= 8'd3) begin
                    st_nxt  = S_ACQUIRE;
                    tmr_nxt = 8'd0;
                end
                S_BAND: if (bs_done) begin
                    st_nxt  = S_REALIGN;
                    tmr_nxt = 8'd0;
                end
                S_ACQUIRE: begin
                    acq_seen_nxt = 1'b1;
                    if (dlf_gear == 2'b00) begin
                        st_nxt  = S_TRACK;
                        tmr_nxt = 8'd0;
                        rlk_nxt = 1'b0;
                    end
                end
                S_TRACK: begin
                    acq_seen_nxt = 1'b1;
                    if (dlf_gear != 2'b00) begin
                        st_nxt  = S_ACQUIRE;
                        tmr_nxt = 8'd0;
                    end
                end
                S_HOLD: begin
                    st_nxt  = S_QUALIFY;
                    tmr_nxt = 8'd0;
                end
                S_QUALIFY: if (tmr >= 8'(QUAL_CYC - 1)) begin
                    st_nxt  = S_REALIGN;
                    tmr_nxt = 8'd0;
                end
                default: begin
                    st_nxt  = S_IDLE;
                    tmr_nxt = 8'd0;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= S_IDLE;
            tmr       <= 8'd0;
            win       <= 9'd0;
            cacc      <= 10'd0;
            c_count   <= 10'd0;
            voids     <= 3'd0;
            mode_tspc <= 1'b0;
            so_fail   <= 1'b0;
            cnt_prev  <= '0;
            acq_seen  <= 1'b0;
            rlk       <= 1'b0;
            lor2      <= 1'b0;
        end else begin
            state     <= st_nxt;
            tmr       <= tmr_nxt;
            win       <= win_nxt;
            cacc      <= cacc_nxt;
            c_count   <= c_nxt;
            voids     <= voids_nxt;
            mode_tspc <= mode_nxt;
            so_fail   <= fail_nxt;
            cnt_prev  <= cnt_bin;
            acq_seen  <= acq_seen_nxt;
            rlk       <= rlk_nxt;
            lor2      <= lor2_nxt;
        end
    end

    // ---- registered control outputs, decoded from the next state ----
    logic after_dec;     // START and later
    assign after_dec = (st_nxt >= S_START);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en   <= 1'b0;
            mux_rst_n <= 1'b0;
            hold      <= 1'b0;
            dco_en    <= 1'b0;
            msel      <= 2'b10;
            tspc_en   <= 1'b0;
            sel_tspc  <= 1'b0;
            cml_pd    <= 1'b0;
            stall_r   <= 1'b0;
            f_arm     <= 1'b0;
            q_arm     <= 1'b0;
        end else begin
            bias_en   <= (st_nxt != S_IDLE);
            mux_rst_n <= (st_nxt != S_IDLE);
            hold      <= (st_nxt == S_SELFOSC) || (st_nxt == S_DECIDE);
            dco_en    <= after_dec;
            msel      <= after_dec ? msel_n : 2'b10;
            tspc_en   <= after_dec && mode_nxt && (st_nxt >= S_TSPC_EN);
            sel_tspc  <= after_dec && mode_nxt && (st_nxt >= S_TSPC_SW);
            cml_pd    <= after_dec && mode_nxt && (st_nxt >= S_TSPC_PD);
            stall_r   <= (st_nxt == S_REALIGN) && (tmr_nxt < 8'd2);
            f_arm     <= ((st_nxt >= S_SELFOSC) && (st_nxt <= S_TSPC_PD)) || (st_nxt == S_BAND);
            q_arm     <= (st_nxt >= S_REALIGN) && (st_nxt != S_BAND);
        end
    end

    // ---- stall: REALIGN's first two cycles, from the rising edge for
    // M = 4 and 5, from the falling edge for M = 6 ----
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) stall_f <= 1'b0;
        else        stall_f <= (state == S_REALIGN) && (tmr < 8'd2);
    end
    assign stall = msel[1] ? stall_f : stall_r;   // msel 10 (11 is never set)

    // ---- loop filter control (internal, decoded from the state) ----
    assign dlf_load      = (state < S_START) || ((state == S_START) && (tmr == 8'd0)) ||
                           (state == S_BAND);
    assign dlf_load_gear = (state < S_START) ? 2'b00 : (start_trk ? 2'b00 : 2'b11);
    assign dlf_active    = ((state == S_ACQUIRE) || (state == S_TRACK)) && !lost;
    assign dlf_regear    = (state == S_HOLD) || (state == S_QUALIFY);
    assign dlf_rg_gear   = acq_seen ? 2'b10 : 2'b11;
    assign bs_en         = (state == S_BAND);
    assign st_chg        = (st_nxt != state);
    assign so_meas       = (state == S_SELFOSC) && (tmr >= 8'(SO_SETTLE)) &&
                           (delta <= CW'(SO_STEP_MAX)) && !lost_y;
    assign so_late       = ((state == S_SELFOSC) && (win >= 9'(SO_WIN - 8))) || (state == S_DECIDE);
    assign lor_clr       = (state == S_IDLE) || ((st_nxt == S_TRACK) && (state != S_TRACK));
    // lock_en: the next state as well, so that the detector's flag falls at
    // the edge that leaves TRACK (run written 0), not one edge later
    // (docs/notes/logic-lock-after-run0.md)
    assign lock_en       = (state == S_TRACK) && (st_nxt == S_TRACK) && (dlf_gear == 2'b00) && !lost;

`ifndef SYNTHESIS
    function automatic string st_name(input logic [3:0] s);
        case (s)
            S_IDLE:    return "IDLE";
            S_BIAS:    return "BIAS";
            S_SELFOSC: return "SELFOSC";
            S_DECIDE:  return "DECIDE";
            S_START:   return "START";
            S_TSPC_EN: return "TSPC_EN";
            S_TSPC_SW: return "TSPC_SW";
            S_TSPC_PD: return "TSPC_PD";
            S_REALIGN: return "REALIGN";
            S_ACQUIRE: return "ACQUIRE";
            S_TRACK:   return "TRACK";
            S_BAND:    return "BAND";
            S_HOLD:    return "HOLD";
            S_QUALIFY: return "QUALIFY";
            default:   return "UNKNOWN";
        endcase
    endfunction

    always @(posedge clk) begin
        if (rst_n) begin
            if (st_nxt != state)
                $display("DAMLOCK STATE %s t %0.6e", st_name(st_nxt), $realtime * 1.0e-9);
            if (state == S_SELFOSC && tmr >= 8'(SO_SETTLE) && delta > CW'(SO_STEP_MAX))
                $display("DAMLOCK SELFOSC VOID step %0d t %0.6e", delta, $realtime * 1.0e-9);
            if (state == S_DECIDE && mode_dec)
                $display("DAMLOCK DECIDE C %0d K %0d N %0d MODE TSPC", c_count, k, n_val);
            if (state == S_DECIDE && !mode_dec)
                $display("DAMLOCK DECIDE C %0d K %0d N %0d MODE CML", c_count, k, n_val);
            if (state == S_DECIDE && so_fail)
                $display("DAMLOCK CALFAIL selfosc t %0.6e", $realtime * 1.0e-9);
        end
    end
`endif
endmodule
