`timescale 1ns/1fs
// loop_model: behavioural stand-in for damlock_core around the logic in the
// Icarus benches (not product code). DCO f = f_band(band) * (1 + KFINE *
// (fine - 512)) * (1 + p(gear) * (up - dn)), with f_band exponential over
// the 64 bands (0.6 .. 1.75 GHz); the contract's gains (fine LSB 6e-5 of f,
// proportional 1.25e-4 / 1.25e-3 / 1.25e-2 / 2.5e-2 of f). The CML
// self-oscillates at f_osc_ghz while hold=1. Chain: CML or TSPC /2 -> mux
// (sel_tspc) -> /2 (clk_q) -> /M (msel; stall holds the count, fb low;
// both retimed by two flops on clk_q and fb registered, as ip/div456.spice)
// -> fb. Detector: early = 1 when the last fb rising edge
// lies less than half a reference period before the ref rising edge,
// output DET_DELAY after the edge. Phase and ratio are recorded per
// reference cycle for the benches' checks.
module loop_model #(
    parameter real T_REF     = 20.0,     // ns
    parameter real DET_DELAY = 0.3       // ns
) (
    input  logic       ref_clk,
    input  logic [5:0] band,
    input  logic [9:0] fine,
    input  logic       up,
    input  logic       dn,
    input  logic [1:0] gear,
    input  logic       dco_en,
    input  logic       hold,
    input  logic       tspc_en,
    input  logic       sel_tspc,
    input  logic       cml_pd,
    input  logic       mux_rst_n,
    input  logic [1:0] msel,
    input  logic       stall,
    input  logic       bias_en,
    output logic       fb,
    output logic       clk_q,
    output logic       early
);
    real f_osc_ghz  = 1.5;      // CML self-oscillation (its output frequency)
    real f_lo_ghz   = 0.6;
    real f_hi_ghz   = 1.75;
    real kfine      = 6.0e-5;
    real jit_fs     = 0.0;      // rms jitter added to each DCO half period, fs
    integer seed    = 7;
    real prop [0:3];
    initial begin
        prop[0] = 1.25e-4; prop[1] = 1.25e-3; prop[2] = 1.25e-2; prop[3] = 2.5e-2;
    end

    function automatic real f_dco();
        real fb0, f;
        fb0 = f_lo_ghz * $pow(f_hi_ghz / f_lo_ghz, band / 63.0);
        f = fb0 * (1.0 + kfine * ($itor(fine) - 512.0));
        f = f * (1.0 + prop[gear] * ($itor(up) - $itor(dn)));
        return f;
    endfunction

    // DCO
    logic dco = 1'b0;
    integer dco_edges = 0;
    always begin
        wait (dco_en === 1'b1 && bias_en === 1'b1);
        #(0.5 / f_dco() + ((jit_fs > 0.0) ? $dist_normal(seed, 0, 1000) * jit_fs * 1.0e-9 : 0.0));
        if (dco_en === 1'b1) begin
            dco = ~dco;
            if (dco) dco_edges = dco_edges + 1;
        end
    end

    // CML self-oscillation
    logic so = 1'b0;
    always begin
        wait (hold === 1'b1 && bias_en === 1'b1);
        #(0.5 / f_osc_ghz);
        so = ~so;
    end

    // first /2: CML (off when cml_pd or hold) and TSPC fallback (tspc_en)
    logic cdiv = 1'b0, tdiv = 1'b0;
    always @(posedge dco) begin
        if (!cml_pd && !hold) cdiv <= ~cdiv;
        if (tspc_en) tdiv <= ~tdiv;
    end
    logic cml_out, y;
    assign cml_out = hold ? so : cdiv;
    assign y = (mux_rst_n && sel_tspc) ? tdiv : cml_out;

    // /2 -> clk_q
    initial clk_q = 1'b0;
    always @(posedge y) clk_q <= ~clk_q;

    // /M with stall, as ip/div456.spice: msel and stall retimed by two
    // flops on clk_q; the count s runs 0 .. M-1 and wraps, and holds at
    // M-1 while the retimed stall is 1; fb is registered, high for s in
    // {0, 1}. So fb rises at the fourth clk_q edge after stall falls.
    logic [2:0] cnt = 3'd2;
    logic       stall_r1 = 1'b0, stall_r2 = 1'b0;
    logic [1:0] msel_r1 = 2'b10, msel_r2 = 2'b10;
    logic       fb_r = 1'b0;
    integer     m;
    always @(posedge clk_q) begin
        stall_r1 <= stall;
        stall_r2 <= stall_r1;
        msel_r1  <= msel;
        msel_r2  <= msel_r1;
        m = (msel_r2 == 2'b00) ? 4 : (msel_r2 == 2'b01) ? 5 : 6;
        fb_r <= (cnt == 3'd0) || (cnt == 3'd1);
        if (cnt + 1 >= m)          cnt <= stall_r2 ? cnt : 3'd0;
        else                       cnt <= cnt + 3'd1;
    end
    assign fb = fb_r;

    // detector and phase record
    realtime t_fb_last = -1.0e6, t_ref_last = -1.0e6;
    real     phase_ps = 0.0;         // fb edge minus nearest ref edge, ps
    integer  n_fb = 0;
    always @(posedge fb) begin
        t_fb_last = $realtime;
        n_fb = n_fb + 1;
        if ($realtime - t_ref_last <= T_REF / 2.0)
            phase_ps = ($realtime - t_ref_last) * 1000.0;
        else
            phase_ps = ($realtime - (t_ref_last + T_REF)) * 1000.0;
    end
    initial early = 1'b0;
    always @(posedge ref_clk) begin
        t_ref_last = $realtime;
        early <= #(DET_DELAY) (($realtime - t_fb_last) < T_REF / 2.0);
    end
endmodule
