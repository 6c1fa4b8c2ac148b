`timescale 1ns/1ps
// damlock_regs: register block, 16 x 8 bits, ref_clk domain.
//
// addr  name      bits                         reset (parameter)
// 0x0   RUN       [0] run                      P_RUN    (product 0)
// 0x1   NSEL      [1:0] 0:N=16 1:N=20 2,3:N=24 P_NSEL   (2)
// 0x2   MODE      [1:0] 0,3:auto 1:CML 2:TSPC  P_MODE   (0)
// 0x3   K         [7:0] k, Q2.6                P_K      (K_RESET)
// 0x4   START     [0] after START: 0 calibrate (band search, REALIGN,
//                 ACQUIRE), 1 TRACK at preset codes;
//                 [1] 1: from IDLE straight to START (no bias wait, no
//                 SELFOSC or DECIDE; mode from MODE, auto = CML);
//                 [2] 1 (with [0] = 0): no band search, REALIGN and
//                 ACQUIRE at the preset codes               P_START (0)
// 0x5   GSTEP0    integral step, gear 00  {exp[7:4],mant[3:0]}  P_GSTEP0
// 0x6   GSTEP1    integral step, gear 01                         P_GSTEP1
// 0x7   GSTEP2    integral step, gear 10                         P_GSTEP2
// 0x8   GSTEP3    integral step, gear 11                         P_GSTEP3
// 0x9   PBAND     [5:0] preset band            P_PBAND  (32)
// 0xA   PFINE_LO  [7:0] preset fine[7:0]       P_PFINE  (512)
// 0xB   PFINE_HI  [1:0] preset fine[9:8]
// 0xC   STATUS    [0] lock [1] cal_fail [2] mode_tspc [3] lor [7:4] state (RO)
// 0xD   BAND      [5:0] band in use [6] rail [7] lor2: a loss while
//                 relocking (RO)
// 0xE   C_LO      [7:0] self-oscillation count C[7:0] (RO)
// 0xF   C_HI      [1:0] C[9:8] (RO)
// Integral step in units of 2^-10 fine LSB: mant << exp.
// Every register but RUN is written only while run=0 (DR-12): a write
// while run=1 is ignored. Unused bits read 0.
module damlock_regs #(
    parameter int P_RUN    = 0,
    parameter int P_NSEL   = 2,
    parameter int P_MODE   = 0,
    parameter int P_K      = -1,     // -1: K_RESET from damlock_k.svh
    parameter int P_START  = 0,
    parameter int P_GSTEP0 = 'h44,
    parameter int P_GSTEP1 = 'h74,
    parameter int P_GSTEP2 = 'h94,
    parameter int P_GSTEP3 = 'hB4,
    parameter int P_PBAND  = 32,
    parameter int P_PFINE  = 512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wr_en,
    input  logic [3:0] wr_addr,
    input  logic [7:0] wr_data,
    output logic [7:0] rd_data,      // register at wr_addr
    // status in
    input  logic       st_lock,
    input  logic       st_cal_fail,
    input  logic       st_mode_tspc,
    input  logic       st_rail,
    input  logic       st_lor,
    input  logic       st_lor2,
    input  logic [3:0] st_state,
    input  logic [5:0] st_band,
    input  logic [9:0] st_c,
    // control out
    output logic       run,
    output logic [1:0] nsel,
    output logic [1:0] mode_ovr,
    output logic [7:0] k,
    output logic       start_trk,
    output logic       start_dco,
    output logic       start_acq,
    output logic [7:0] gstep0,
    output logic [7:0] gstep1,
    output logic [7:0] gstep2,
    output logic [7:0] gstep3,
    output logic [5:0] pband,
    output logic [9:0] pfine
);
`include "damlock_k.svh"

    localparam logic [7:0] K_RST = (P_K < 0) ? K_RESET : 8'(P_K);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run       <= 1'(P_RUN);
            nsel      <= 2'(P_NSEL);
            mode_ovr  <= 2'(P_MODE);
            k         <= K_RST;
            start_trk <= 1'(P_START & 1);
            start_dco <= 1'((P_START >> 1) & 1);
            start_acq <= 1'((P_START >> 2) & 1);
            gstep0    <= 8'(P_GSTEP0);
            gstep1    <= 8'(P_GSTEP1);
            gstep2    <= 8'(P_GSTEP2);
            gstep3    <= 8'(P_GSTEP3);
            pband     <= 6'(P_PBAND);
            pfine     <= 10'(P_PFINE);
        end else if (wr_en && wr_addr == 4'h0) begin
            run <= wr_data[0];
        end else if (wr_en && !run) begin
            case (wr_addr)
                4'h1: nsel <= wr_data[1:0];
                4'h2: mode_ovr <= wr_data[1:0];
                4'h3: k <= wr_data;
                4'h4: begin
                    start_trk <= wr_data[0];
                    start_dco <= wr_data[1];
                    start_acq <= wr_data[2];
                end
                4'h5: gstep0 <= wr_data;
                4'h6: gstep1 <= wr_data;
                4'h7: gstep2 <= wr_data;
                4'h8: gstep3 <= wr_data;
                4'h9: pband <= wr_data[5:0];
                4'hA: pfine[7:0] <= wr_data;
                4'hB: pfine[9:8] <= wr_data[1:0];
                default: ;   // status registers are read-only
            endcase
        end
    end

    logic [7:0] pfine_lo, c_lo;
    logic [1:0] pfine_hi, c_hi;
    assign pfine_lo = pfine[7:0];
    assign pfine_hi = pfine[9:8];
    assign c_lo     = st_c[7:0];
    assign c_hi     = st_c[9:8];

    always_comb begin
        case (wr_addr)
            4'h0: rd_data = {7'd0, run};
            4'h1: rd_data = {6'd0, nsel};
            4'h2: rd_data = {6'd0, mode_ovr};
            4'h3: rd_data = k;
            4'h4: rd_data = {5'd0, start_acq, start_dco, start_trk};
            4'h5: rd_data = gstep0;
            4'h6: rd_data = gstep1;
            4'h7: rd_data = gstep2;
            4'h8: rd_data = gstep3;
            4'h9: rd_data = {2'd0, pband};
            4'hA: rd_data = pfine_lo;
            4'hB: rd_data = {6'd0, pfine_hi};
            4'hC: rd_data = {st_state, st_lor, st_mode_tspc, st_cal_fail, st_lock};
            4'hD: rd_data = {st_lor2, st_rail, st_band};
            4'hE: rd_data = c_lo;
            default: rd_data = {6'd0, c_hi};
        endcase
    end
endmodule
