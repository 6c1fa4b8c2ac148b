`timescale 1ns/1ps
// damlock_logic: the PLL's logic (top). Clock domains:
//   ref_clk: sequencer, band search, loop filter (gears, sigma-delta),
//            self-oscillation decision, lock detector, register block;
//   fb_clk:  Gray edge counter, read in the ref domain every cycle through
//            two flops; the loss-of-reference timer before REALIGN
//            (SELFOSC to BAND), whose limit follows the fb rate measured
//            in the ref domain (damlock_lorlim, damlock_limsync);
//   clk_q:   gated (damlock_clkgate) until REALIGN; from then on the
//            loss-of-reference timer, which trips at 1.5*M cycles.
// Each timer takes a 2-bit Gray count of reference edges (ref_g) through
// flops (two on clk_q, one on fb_clk).
// A timer's lost flag reaches lor and lost_s at once (an OR with ref
// flops), since the ref domain stops with the reference; the ref flops
// hold lost_s for two cycles after the flag falls and hold lor (sticky)
// until the ref side clears it on entering TRACK, and in IDLE. lost_s
// steers HOLD and the loop filter (armed states, clk_q timer only); the
// band search and the SELFOSC rate measurement take lost_y, the flag
// through two ref flops.
// lock = lock_ref & ~lor & ~cal_fail; up and dn are forced low while
// lost_s is set, so the DCO holds band and fine in holdover.
// early is captured once, on ref_clk's falling edge, into one flop (e_q)
// that feeds every loop-filter path.
// rst_n: asynchronous assert, synchronous release in each domain.
//
// The DCO's integral code (10 bits, code below) reaches the DAC as fine[5:0],
// its binary LSBs, and seg[15:1], the thermometer selects of its top four
// bits (seg[k] = 1 when code[9:6] >= k), both straight from the loop
// filter's flops (damlock_dlf), so they change on the same ref_clk edge.
//
// d_cosim maps the ports in this order: inputs, then outputs, each vector
// MSB first. Keep the list as it is (docs/logic.md has it); lor was added
// at the end, and benches/lib/logic.tcl lists it there; seg follows fine.
module damlock_logic #(
    // register reset values (a preload standing in for register writes)
    parameter int P_RUN    = 0,
    parameter int P_NSEL   = 2,
    parameter int P_MODE   = 0,
    parameter int P_K      = -1,      // -1: K_RESET from damlock_k.svh
    parameter int P_START  = 0,
    parameter int P_GSTEP0 = 'h44,    // 4 << 4  = 1/16 LSB
    parameter int P_GSTEP1 = 'h74,    // 4 << 7  = 1/2 LSB
    parameter int P_GSTEP2 = 'h94,    // 4 << 9  = 2 LSB
    parameter int P_GSTEP3 = 'hB4,    // 4 << 11 = 8 LSB
    parameter int P_PBAND  = 32,
    parameter int P_PFINE  = 512,
    // sequencer timing
    parameter int BIAS_WAIT   = 50,
    parameter int SO_SETTLE   = 8,
    parameter int SO_WIN      = 64,
    parameter int SO_STEP_MAX = 5,
    parameter int SO_VOID_MAX = 4,
    parameter int START_WAIT  = 16,
    parameter int TSPC_WAIT   = 8,
    // band search
    parameter int BS_SETTLE   = 8,
    parameter int BS_W1       = 64,
    parameter int BS_W2       = 256,
    parameter int BS_STEP_MAX = 3,
    parameter int BS_VOID_MAX = 8,
    // loss of reference and relock
    parameter int LOR_FB_LIM  = 4,     // fb timer limit while hold = 1 (SELFOSC, DECIDE)
    parameter int LOR_FB_LIM_RUN = 2,  // ... while the DCO runs (START to BAND)
    parameter int QUAL_CYC    = 8,
    // loop filter
    parameter int DLF_F    = 10,
    parameter int DLF_R    = 4,
    parameter int SC_SHIFT1 = 16,
    parameter int SC_SHIFT2 = 16,
    parameter int SC_SHIFT3 = 8,
    parameter int SC_RELOCK = 6,
    parameter int SC_PHASE  = 2,
    parameter int RAIL_CYC = 64,
    parameter int RAIL_ZONE = 64,
    // lock detector
    parameter int RUN_MAX  = 8,
    parameter int LOCK_CYC = 64
) (
    // inputs (d_cosim input order)
    input  logic       ref_clk,
    input  logic       early,
    input  logic       fb_clk,
    input  logic       clk_q,
    input  logic       rst_n,
    input  logic       wr_en,
    input  logic [3:0] wr_addr,
    input  logic [7:0] wr_data,
    // outputs (d_cosim output order)
    output logic [5:0] band,
    output logic [5:0] fine,
    output logic [15:1] seg,
    output logic       up,
    output logic       dn,
    output logic [1:0] gear,
    output logic       dco_en,
    output logic       hold,
    output logic       tspc_en,
    output logic       sel_tspc,
    output logic       cml_pd,
    output logic       mux_rst_n,
    output logic [1:0] msel,
    output logic       stall,
    output logic       bias_en,
    output logic       lock,
    output logic       cal_fail,
    output logic       mode_tspc,
    output logic [9:0] selfosc_count,
    output logic [7:0] rd_data,
    output logic       lor
);
    localparam int CW = 8;

    logic rrst_n, frst_n;
    logic e_q;
    logic [CW-1:0] fb_gray, fb_gray_s;

    logic       run, start_trk, start_dco, start_acq;
    logic [1:0] nsel, mode_ovr;
    logic [7:0] k, gstep0, gstep1, gstep2, gstep3;
    logic [5:0] pband;
    logic [9:0] pfine;

    logic [3:0] state;
    logic       dlf_load, dlf_active, lock_en;
    logic [1:0] dlf_load_gear;
    logic       rail, dlf_cal_fail, so_fail;
    logic [2:0] fb_step;
    logic       dlf_regear;
    logic [1:0] dlf_rg_gear;
    logic       bs_en, bs_done, bs_fail;
    logic [5:0] bs_band, ld_band;
    logic [9:0] bs_fine, ld_fine;
    logic       f_arm, q_arm, lor_clr, lor2;
    logic [1:0] ref_g;
    logic       clk_qg, qrst_n, flrst_n, lost_q, lost_f, lost_a;
    logic       ls1, ls2, lost_s, lost_y, lor_r;
    logic       lock_ref, up_r, dn_r;
    logic [9:0] code;              // the DCO's integral code (loop filter)
    logic [3:0] q_lim;
    logic       st_chg, so_meas, so_late, bs_meas, bs_chg;
    logic [2:0] f_lim_r, f_lim;

    damlock_rstsync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rrst_n));
    damlock_rstsync u_rst_fb  (.clk(fb_clk),  .rst_n(rst_n), .rst_n_sync(frst_n));

    // detector decision: one flop on the falling edge of ref_clk (DR-7)
    always_ff @(negedge ref_clk or negedge rrst_n) begin
        if (!rrst_n) e_q <= 1'b0;
        else         e_q <= early;
    end

    damlock_fbcount #(.W(CW)) u_fbcnt (.fb_clk(fb_clk), .rst_n(frst_n), .gray(fb_gray));
    damlock_sync2   #(.W(CW)) u_fbsync (.clk(ref_clk), .rst_n(rrst_n), .d(fb_gray), .q(fb_gray_s));

    damlock_regs #(
        .P_RUN(P_RUN), .P_NSEL(P_NSEL), .P_MODE(P_MODE), .P_K(P_K), .P_START(P_START),
        .P_GSTEP0(P_GSTEP0), .P_GSTEP1(P_GSTEP1), .P_GSTEP2(P_GSTEP2), .P_GSTEP3(P_GSTEP3),
        .P_PBAND(P_PBAND), .P_PFINE(P_PFINE)
    ) u_regs (
        .clk(ref_clk), .rst_n(rrst_n),
        .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data), .rd_data(rd_data),
        .st_lock(lock), .st_cal_fail(cal_fail), .st_mode_tspc(mode_tspc), .st_rail(rail),
        .st_lor(lor), .st_lor2(lor2),
        .st_state(state), .st_band(band), .st_c(selfosc_count),
        .run(run), .nsel(nsel), .mode_ovr(mode_ovr), .k(k), .start_trk(start_trk),
        .start_dco(start_dco), .start_acq(start_acq), .gstep0(gstep0), .gstep1(gstep1), .gstep2(gstep2), .gstep3(gstep3),
        .pband(pband), .pfine(pfine)
    );

    damlock_seq #(
        .BIAS_WAIT(BIAS_WAIT), .SO_SETTLE(SO_SETTLE), .SO_WIN(SO_WIN),
        .SO_STEP_MAX(SO_STEP_MAX), .SO_VOID_MAX(SO_VOID_MAX),
        .START_WAIT(START_WAIT), .TSPC_WAIT(TSPC_WAIT), .QUAL_CYC(QUAL_CYC), .CW(CW)
    ) u_seq (
        .clk(ref_clk), .rst_n(rrst_n),
        .run(run), .nsel(nsel), .mode_ovr(mode_ovr), .k(k), .start_trk(start_trk),
        .start_dco(start_dco), .start_acq(start_acq), .lost(lost_s), .lost_y(lost_y), .bs_done(bs_done),
        .fb_gray(fb_gray_s), .dlf_gear(gear),
        .state(state), .bias_en(bias_en), .dco_en(dco_en), .hold(hold),
        .tspc_en(tspc_en), .sel_tspc(sel_tspc), .cml_pd(cml_pd), .mux_rst_n(mux_rst_n),
        .stall(stall), .msel(msel),
        .dlf_load(dlf_load), .dlf_load_gear(dlf_load_gear), .dlf_active(dlf_active),
        .dlf_regear(dlf_regear), .dlf_rg_gear(dlf_rg_gear), .bs_en(bs_en),
        .f_arm(f_arm), .q_arm(q_arm), .lor_clr(lor_clr), .lor2(lor2),
        .st_chg(st_chg), .so_meas(so_meas), .so_late(so_late),
        .lock_en(lock_en), .fb_step(fb_step), .c_count(selfosc_count), .mode_tspc(mode_tspc), .so_fail(so_fail)
    );

    damlock_dlf #(.RST_BAND(P_PBAND), .RST_FINE(P_PFINE),
                  .F(DLF_F), .R(DLF_R), .SC_SHIFT1(SC_SHIFT1), .SC_SHIFT2(SC_SHIFT2),
                  .SC_SHIFT3(SC_SHIFT3), .SC_RELOCK(SC_RELOCK), .SC_PHASE(SC_PHASE), .RAIL_CYC(RAIL_CYC), .RAIL_ZONE(RAIL_ZONE)) u_dlf (
        .clk(ref_clk), .rst_n(rrst_n),
        .load(dlf_load), .load_gear(dlf_load_gear), .regear(dlf_regear),
        .rg_gear(dlf_rg_gear), .active(dlf_active), .e_q(e_q),
        .fb_step(fb_step),
        .pband(ld_band), .pfine(ld_fine),
        .gstep0(gstep0), .gstep1(gstep1), .gstep2(gstep2), .gstep3(gstep3),
        .band(band), .fine(code), .seg(seg), .up(up_r), .dn(dn_r), .gear(gear),
        .rail(rail), .cal_fail(dlf_cal_fail)
    );

    // ---- band search (DR-1): its codes are loaded into the loop filter ----
    damlock_bsearch #(.SETTLE(BS_SETTLE), .W1(BS_W1), .W2(BS_W2), .STEP_MAX(BS_STEP_MAX),
                      .VOID_MAX(BS_VOID_MAX)) u_bs (
        .clk(ref_clk), .rst_n(rrst_n), .en(bs_en), .clr(state == 4'd0),
        .fb_step(fb_step), .lost(lost_y),
        .band(bs_band), .fine(bs_fine), .done(bs_done), .fail(bs_fail),
        .meas(bs_meas), .chg(bs_chg)
    );
    assign ld_band = bs_en ? bs_band : pband;
    assign ld_fine = bs_en ? bs_fine : pfine;

    damlock_lockdet #(.RUN_MAX(RUN_MAX), .LOCK_CYC(LOCK_CYC)) u_lock (
        .clk(ref_clk), .rst_n(rrst_n), .en(lock_en), .rail(rail), .e_q(e_q), .lock(lock_ref)
    );

    // ---- loss of reference (DR-6, DR-11, DR-14, RV-5) ----
    // reference edges as a 2-bit Gray count, seen by both timers
    always_ff @(posedge ref_clk or negedge rrst_n) begin
        if (!rrst_n) ref_g <= 2'b00;
        else         ref_g <= {ref_g[0], ~ref_g[1]};     // 00 01 11 10
    end

    // before REALIGN: timer on fb_clk, one synchronising flop (fb_clk is at
    // most 175 MHz: a whole period of at least 5.7 ns to resolve). Its
    // limit (damlock_lorlim) is LOR_FB_LIM fb cycles while hold = 1 (fb up
    // to 3.5 a reference period in self-oscillation) and LOR_FB_LIM_RUN
    // once the DCO runs (fb at most 2 a period), or follows the rate
    // measured in SELFOSC's and the band search's counting windows. It
    // reaches the fb domain through damlock_limsync (reset to LOR_FB_LIM).
    damlock_lorlim #(.LIM_HOLD(LOR_FB_LIM), .LIM_RUN(LOR_FB_LIM_RUN)) u_lorlim (
        .clk(ref_clk), .rst_n(rrst_n),
        .hold_st(state == 4'd2 || state == 4'd3), .new_st(st_chg),
        .meas_en(so_meas || bs_meas), .restart(bs_chg), .late(so_late),
        .fb_step(fb_step), .lim(f_lim_r)
    );
    damlock_rstsync u_rst_fl (.clk(fb_clk), .rst_n(rst_n & f_arm), .rst_n_sync(flrst_n));
    damlock_limsync #(.W(3), .RST(LOR_FB_LIM)) u_limsync (
        .clk(fb_clk), .rst_n(flrst_n), .d(f_lim_r), .q(f_lim)
    );
    damlock_lortimer #(.CW(4), .NSYNC(1)) u_lor_fb (
        .clk(fb_clk), .rst_n(flrst_n), .g(ref_g), .lim({1'b0, f_lim}), .lost(lost_f)
    );

    // from REALIGN on: clk_q gated by q_arm, timer trips at 1.5*M
    damlock_clkgate u_cg (.clk(clk_q), .en(q_arm), .gclk(clk_qg));
    damlock_rstsync u_rst_q (.clk(clk_qg), .rst_n(rst_n & q_arm), .rst_n_sync(qrst_n));
    always_comb begin
        case (msel)
            2'b00:   q_lim = 4'd6;     // M = 4
            2'b01:   q_lim = 4'd7;     // M = 5 (7.5 rounded down)
            default: q_lim = 4'd9;     // M = 6
        endcase
    end
    damlock_lortimer #(.CW(4), .NSYNC(2)) u_lor_q (
        .clk(clk_qg), .rst_n(qrst_n), .g(ref_g), .lim(q_lim), .lost(lost_q)
    );

    // a disarmed timer never flags (its flops are held in reset then; the
    // AND also keeps lost_a known before a timer's clock has run)
    assign lost_a = (lost_f & f_arm) | (lost_q & q_arm);

    // lost_s: a timer's flag at once (the ref domain may be stopped), then
    // two ref flops that hold it for two cycles after the flag falls. The
    // flag falls only after one or more edges of the timer's clock that
    // follow the reference's return, so the first ref edge after a loss
    // sees it steady at 1. On clk_q (at least 4 cycles a reference period)
    // it falls well before the second ref edge; on fb_clk (down to 0.6 of
    // the reference) it may fall near a later ref edge, so the consumers
    // before REALIGN take lost_y (ls2: two flops) instead. lost_a rises
    // near a ref edge only if a reference period stretches to the timer's
    // limit (an asynchronous path for the flow).
    always_ff @(posedge ref_clk or negedge rrst_n) begin
        if (!rrst_n) begin
            ls1 <= 1'b0;
            ls2 <= 1'b0;
        end else begin
            ls1 <= lost_a;
            ls2 <= ls1;
        end
    end
    assign lost_s = lost_a | ls1 | ls2;
    assign lost_y = ls2;

    // lor: the flag at once, then ls1 and ls2, then lor_r from the third
    // ref edge after the return until the ref side clears it (TRACK, IDLE)
    always_ff @(posedge ref_clk or negedge rrst_n) begin
        if (!rrst_n)      lor_r <= 1'b0;
        else if (ls2)     lor_r <= 1'b1;
        else if (lor_clr) lor_r <= 1'b0;
    end
    assign lor = lor_r | lost_s;

    assign fine     = code[5:0];
    assign up       = up_r & ~lost_s;
    assign dn       = dn_r & ~lost_s;
    assign cal_fail = so_fail | dlf_cal_fail | bs_fail;
    assign lock     = lock_ref & ~lor & ~cal_fail;

`ifndef SYNTHESIS
    always @(posedge lost_a)
        if (rst_n) $display("DAMLOCK LOR lost state %0d t %0.6e", state, $realtime * 1.0e-9);
`endif
endmodule
