`timescale 1ns/1fs
// tb_logic: top of the cocotb logic bench (tests/cocotb). damlock_logic
// with its ports brought out to the Python harness, and two read-only
// buses packed for one read a reference cycle:
//   ctl: what the analog side takes (analog.py, CTL_FIELDS, MSB first);
//   mon: the sequencer state and the status the checks read.
// The 1 fs precision lets the harness place edges finer than the
// logic's 1 ps. SO_WIN is passed down so that a second build can count a
// longer self-oscillation window (iverilog -Ptb_logic.SO_WIN=...).
module tb_logic #(
    parameter int SO_WIN = 64
) (
    input  logic       ref_clk,
    input  logic       early,
    input  logic       fb_clk,
    input  logic       clk_q,
    input  logic       rst_n,
    input  logic       wr_en,
    input  logic [3:0] wr_addr,
    input  logic [7:0] wr_data,
    output logic [40:0] ctl,
    output logic [15:0] mon
);
    logic [5:0] band;
    // the DAC's inputs: fine[5:0] and the thermometer selects (the analog
    // side adds them up, analog.py unpack_ctl)
    logic [5:0] fine_lo;
    logic [15:1] seg;
    logic       up, dn;
    logic [1:0] gear;
    logic       dco_en, hold, tspc_en, sel_tspc, cml_pd, mux_rst_n, stall, bias_en;
    logic [1:0] msel;
    logic       lock, cal_fail, mode_tspc, lor;
    logic [9:0] selfosc_count;
    logic [7:0] rd_data;

    damlock_logic #(.SO_WIN(SO_WIN)) u_logic (
        .ref_clk(ref_clk), .early(early), .fb_clk(fb_clk), .clk_q(clk_q), .rst_n(rst_n),
        .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data),
        .band(band), .fine(fine_lo), .seg(seg), .up(up), .dn(dn), .gear(gear), .dco_en(dco_en),
        .hold(hold), .tspc_en(tspc_en), .sel_tspc(sel_tspc), .cml_pd(cml_pd),
        .mux_rst_n(mux_rst_n), .msel(msel), .stall(stall), .bias_en(bias_en),
        .lock(lock), .cal_fail(cal_fail), .mode_tspc(mode_tspc),
        .selfosc_count(selfosc_count), .rd_data(rd_data), .lor(lor)
    );

    assign ctl = {band, seg, fine_lo, up, dn, gear, dco_en, hold, tspc_en, sel_tspc, cml_pd,
                  mux_rst_n, msel, stall, bias_en};
    // mon: [15:12] state, [11] lor, [10] mode_tspc, [9] cal_fail, [8] lock,
    // [7] rail, [6] q_arm, [5] f_arm, [4] lost_a, [3] lor2, [2] the band
    // search counts an end band again at its facing fine end, [1:0] 0
    assign mon = {u_logic.state, lor, mode_tspc, cal_fail, lock, u_logic.rail,
                  u_logic.q_arm, u_logic.f_arm, u_logic.lost_a, u_logic.lor2,
                  u_logic.u_bs.ph == 3'd3, 2'b00};
endmodule
