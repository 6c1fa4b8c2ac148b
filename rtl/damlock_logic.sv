`timescale 1ns/1ps
// damlock_logic: the PLL's logic (top). Clock domains:
//   ref_clk: sequencer, loop filter (gears, sigma-delta), self-oscillation
//            decision, lock detector, register block;
//   fb_clk:  Gray edge counter, read in the ref domain every cycle through
//            two flops.
// early is captured once, on ref_clk's falling edge, into one flop (e_q)
// that feeds every loop-filter path.
// rst_n: asynchronous assert, synchronous release in each domain.
// clk_q is a port only: the loss-of-reference timer on it is not built.
//
// d_cosim maps the ports in this order: inputs, then outputs, each vector
// MSB first. Keep the list as it is (docs/logic.md has it).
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
    // loop filter
    parameter int DLF_F    = 10,
    parameter int DLF_R    = 4,
    parameter int SC_SHIFT1 = 16,
    parameter int SC_SHIFT2 = 16,
    parameter int SC_SHIFT3 = 8,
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
    output logic [9:0] fine,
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
    output logic [7:0] rd_data
);
    localparam int CW = 8;

    logic rrst_n, frst_n;
    logic e_q;
    logic [CW-1:0] fb_gray, fb_gray_s;

    logic       run, start_trk, start_dco;
    logic [1:0] nsel, mode_ovr;
    logic [7:0] k, gstep0, gstep1, gstep2, gstep3;
    logic [5:0] pband;
    logic [9:0] pfine;

    logic [3:0] state;
    logic       dlf_load, dlf_active, lock_en;
    logic [1:0] dlf_load_gear;
    logic       rail, dlf_cal_fail, so_fail;
    logic [2:0] fb_step;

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
        .st_state(state), .st_band(band), .st_c(selfosc_count),
        .run(run), .nsel(nsel), .mode_ovr(mode_ovr), .k(k), .start_trk(start_trk),
        .start_dco(start_dco), .gstep0(gstep0), .gstep1(gstep1), .gstep2(gstep2), .gstep3(gstep3),
        .pband(pband), .pfine(pfine)
    );

    damlock_seq #(
        .BIAS_WAIT(BIAS_WAIT), .SO_SETTLE(SO_SETTLE), .SO_WIN(SO_WIN),
        .SO_STEP_MAX(SO_STEP_MAX), .SO_VOID_MAX(SO_VOID_MAX),
        .START_WAIT(START_WAIT), .TSPC_WAIT(TSPC_WAIT), .CW(CW)
    ) u_seq (
        .clk(ref_clk), .rst_n(rrst_n),
        .run(run), .nsel(nsel), .mode_ovr(mode_ovr), .k(k), .start_trk(start_trk),
        .start_dco(start_dco), .fb_gray(fb_gray_s), .dlf_gear(gear),
        .state(state), .bias_en(bias_en), .dco_en(dco_en), .hold(hold),
        .tspc_en(tspc_en), .sel_tspc(sel_tspc), .cml_pd(cml_pd), .mux_rst_n(mux_rst_n),
        .stall(stall), .msel(msel),
        .dlf_load(dlf_load), .dlf_load_gear(dlf_load_gear), .dlf_active(dlf_active),
        .lock_en(lock_en), .fb_step(fb_step), .c_count(selfosc_count), .mode_tspc(mode_tspc), .so_fail(so_fail)
    );

    damlock_dlf #(.RST_BAND(P_PBAND), .RST_FINE(P_PFINE),
                  .F(DLF_F), .R(DLF_R), .SC_SHIFT1(SC_SHIFT1), .SC_SHIFT2(SC_SHIFT2),
                  .SC_SHIFT3(SC_SHIFT3), .RAIL_CYC(RAIL_CYC), .RAIL_ZONE(RAIL_ZONE)) u_dlf (
        .clk(ref_clk), .rst_n(rrst_n),
        .load(dlf_load), .load_gear(dlf_load_gear), .active(dlf_active), .e_q(e_q),
        .fb_step(fb_step),
        .pband(pband), .pfine(pfine),
        .gstep0(gstep0), .gstep1(gstep1), .gstep2(gstep2), .gstep3(gstep3),
        .band(band), .fine(fine), .up(up), .dn(dn), .gear(gear),
        .rail(rail), .cal_fail(dlf_cal_fail)
    );

    damlock_lockdet #(.RUN_MAX(RUN_MAX), .LOCK_CYC(LOCK_CYC)) u_lock (
        .clk(ref_clk), .rst_n(rrst_n), .en(lock_en), .rail(rail), .e_q(e_q), .lock(lock)
    );

    assign cal_fail = so_fail | dlf_cal_fail;
endmodule
