`timescale 1ns/1fs
// tb_damlock_logic: self-checking Icarus bench of damlock_logic closed
// around loop_model (behavioural DCO, dividers, detector). Product reset
// values (run=0); each case configures through the register port.
// Prints "N passed, N failed, N listed misses"; exits non-zero on a
// failure. A listed miss (check_miss) is a requirement that the logic does
// not meet yet: it prints "MISS ..." and does not stop the run; if it ever
// passes it prints "INFO listed miss now passes".
module tb_damlock_logic;
`include "damlock_k.svh"

    localparam real T_REF = 20.0;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;    // falls at 1 ns: a real edge, as in the d_cosim decks
    logic       wr_en = 1'b0;
    logic [3:0] wr_addr = 4'd0;
    logic [7:0] wr_data = 8'd0;
    logic       fb, clk_q, early;

    logic [5:0] band;
    // the DAC's inputs: fine[5:0] and the thermometer selects; fine is the
    // code they add up (64 units a select), as the DAC sums it
    logic [5:0] fine_lo;
    logic [15:1] seg;
    logic [9:0] fine;
    assign fine = 10'(64 * $countones(seg)) + 10'(fine_lo);
    logic       up, dn;
    logic [1:0] gear;
    logic       dco_en, hold, tspc_en, sel_tspc, cml_pd, mux_rst_n, stall, bias_en;
    logic [1:0] msel;
    logic       lock, cal_fail, mode_tspc;
    logic [9:0] selfosc_count;
    logic [7:0] rd_data;
    logic       lor;

    damlock_logic dut (
        .ref_clk(ref_clk), .early(early), .fb_clk(fb), .clk_q(clk_q), .rst_n(rst_n),
        .wr_en(wr_en), .wr_addr(wr_addr), .wr_data(wr_data),
        .band(band), .fine(fine_lo), .seg(seg), .up(up), .dn(dn), .gear(gear), .dco_en(dco_en),
        .hold(hold), .tspc_en(tspc_en), .sel_tspc(sel_tspc), .cml_pd(cml_pd),
        .mux_rst_n(mux_rst_n), .msel(msel), .stall(stall), .bias_en(bias_en),
        .lock(lock), .cal_fail(cal_fail), .mode_tspc(mode_tspc),
        .selfosc_count(selfosc_count), .rd_data(rd_data), .lor(lor)
    );

    loop_model #(.T_REF(T_REF)) mdl (
        .ref_clk(ref_clk), .band(band), .fine(fine), .up(up), .dn(dn), .gear(gear),
        .dco_en(dco_en), .hold(hold), .tspc_en(tspc_en), .sel_tspc(sel_tspc),
        .cml_pd(cml_pd), .mux_rst_n(mux_rst_n), .msel(msel), .stall(stall),
        .bias_en(bias_en), .fb(fb), .clk_q(clk_q), .early(early)
    );

    // the DAC's selects at the top: seg is the thermometer decode of the
    // loop filter's code (dut.code), fine_lo its six LSBs, and both change
    // only in the time step of a ref_clk rising edge
    realtime t_redge = -1.0;
    integer n_sel_bad = 0, n_sel_off = 0, n_sel_chg = 0;
    always @(posedge ref_clk) t_redge = $realtime;
    always @(fine_lo or seg) begin
        n_sel_chg = n_sel_chg + 1;
        if (rst_n && $realtime != t_redge) n_sel_off = n_sel_off + 1;
    end
    always @(negedge ref_clk) begin
        if (rst_n && !(fine_lo === dut.code[5:0] && seg === ((15'd1 << dut.code[9:6]) - 15'd1)))
            n_sel_bad = n_sel_bad + 1;
    end

    // ---------------- bookkeeping ----------------
    integer n_pass = 0, n_fail = 0, n_miss = 0;
    task automatic check(input bit cond, input string what);
        if (cond) n_pass = n_pass + 1;
        else begin
            n_fail = n_fail + 1;
            $display("FAIL %s (t %0.3f ns)", what, $realtime);
        end
    endtask
    task automatic check_miss(input bit cond, input string what);
        if (cond) begin
            n_pass = n_pass + 1;
            $display("INFO listed miss now passes: %s", what);
        end else begin
            n_miss = n_miss + 1;
            $display("MISS %s (listed; t %0.3f ns)", what, $realtime);
        end
    endtask

    // ---------------- reference with phase control ----------------
    real    ref_base = 5.0;
    integer ref_k = 0;
    bit     ref_stop = 1'b0;
    initial begin
        forever begin
            realtime tr;
            tr = ref_base + ref_k * T_REF;
            if (tr > $realtime) #(tr - $realtime);
            if (!ref_stop) ref_clk = 1'b1;
            #(T_REF / 2.0);
            ref_clk = 1'b0;
            ref_k = ref_k + 1;
        end
    end

    // per-reference-cycle records: phase (ps) and DCO edge count
    real    ph_rec [0:8191];
    integer de_rec [0:8191];
    integer nrec = 0;
    always @(posedge ref_clk) begin
        #(T_REF / 2.0 - 0.5);          // fb edge of this cycle has happened
        ph_rec[nrec % 8192] = mdl.phase_ps;
        de_rec[nrec % 8192] = mdl.dco_edges;
        nrec = nrec + 1;
    end

    // optional per-cycle trace: +trace=<file>
    integer tf = 0;
    string  tfn;
    initial if ($value$plusargs("trace=%s", tfn)) tf = $fopen(tfn, "w");
    always @(posedge ref_clk) if (tf != 0) begin
        #(T_REF / 2.0 - 0.4);
        $fwrite(tf, "%0.3f %0d %0d %0d %0d %0d %0d %0.2f %0d\n", $realtime, dut.state, gear,
                band, fine, up, dn, mdl.phase_ps, lock);
    end

    // up and dn never both; polarity and latency in the tracking gear
    integer both = 0, pol_bad = 0, pol_n = 0;
    logic   e_s, act_s;
    always @(posedge ref_clk) begin
        e_s   = dut.e_q;
        act_s = dut.dlf_active && !dut.dlf_load && (dut.gear == 2'b00);
        #1.0;
        if (up === 1'b1 && dn === 1'b1) both = both + 1;
        if (act_s && dut.gear == 2'b00) begin
            pol_n = pol_n + 1;
            if (up !== !e_s || dn !== e_s) pol_bad = pol_bad + 1;
        end
    end

    // gear history and sign-change rule
    integer gear_hist [0:15];
    integer ngh = 0;
    integer shift_bad = 0;
    logic [1:0] gear_prev = 2'b00;
    logic       up_prev = 1'b0, dn_prev = 1'b0, last_dir_up = 1'b0;
    always @(posedge ref_clk) begin
        #0.5;
        if (gear !== gear_prev && dut.dlf_active) begin
            if (ngh < 16) gear_hist[ngh] = gear;
            ngh = ngh + 1;
            // taken at a sign change: the new proportional direction is
            // opposite to the last nonzero one of the old gear
            if (gear < gear_prev && !((up && !last_dir_up) || (dn && last_dir_up)))
                shift_bad = shift_bad + 1;
        end
        if (up) last_dir_up = 1'b1;
        if (dn) last_dir_up = 1'b0;
        gear_prev = gear;
    end

    // ---------------- register port ----------------
    task automatic wr(input [3:0] a, input [7:0] d);
        @(negedge ref_clk);
        wr_en = 1'b1; wr_addr = a; wr_data = d;
        @(negedge ref_clk);
        wr_en = 1'b0;
    endtask
    task automatic rd(input [3:0] a, output [7:0] d);
        @(negedge ref_clk);
        wr_addr = a;
        #1.0;
        d = rd_data;
    endtask
    task automatic cycles(input integer n);
        repeat (n) @(posedge ref_clk);
    endtask

    function automatic bit outputs_known();
        // XOR reduction is x when any bit is x or z ($isunknown of a
        // concatenation is wrong in this Icarus)
        return (^{band, fine_lo, seg, up, dn, gear, dco_en, hold, tspc_en, sel_tspc,
                  cml_pd, mux_rst_n, msel, stall, bias_en, lock, cal_fail,
                  mode_tspc, selfosc_count, rd_data, lor}) !== 1'bx;
    endfunction

    task automatic do_reset();
        rst_n = 1'b0;
        cycles(3);
        check(outputs_known(), "no unknown output during reset");
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);
        check(outputs_known(), "no unknown output after reset");
    endtask

    task automatic wait_state(input [3:0] s, input integer max_cyc, output bit ok);
        integer i;
        ok = 1'b0;
        for (i = 0; i < max_cyc; i++) begin
            @(posedge ref_clk);
            #0.5;
            if (dut.state == s) begin ok = 1'b1; break; end
        end
    endtask

    // phase spread (ps) and ratio over the last 20 reference cycles
    task automatic last20(output real spread, output real ratio);
        real mn, mx;
        integer i, j;
        mn = 1.0e9; mx = -1.0e9;
        for (i = nrec - 20; i < nrec; i++) begin
            j = i % 8192;
            if (ph_rec[j] < mn) mn = ph_rec[j];
            if (ph_rec[j] > mx) mx = ph_rec[j];
        end
        spread = mx - mn;
        ratio = (de_rec[(nrec - 1) % 8192] - de_rec[(nrec - 21) % 8192]) / 20.0;
    endtask

    // place the next reference edges dphi_ps before the fb edge that follows
    task automatic set_phase(input real dphi_ps);
        realtime tfb;
        @(posedge fb);
        tfb = $realtime;
        // next reference edge: one fb period after this fb edge, minus dphi
        ref_base = tfb + T_REF - dphi_ps / 1000.0 - (ref_k + 1) * T_REF;
    endtask

    localparam logic [3:0] S_IDLE = 0, S_BIAS = 1, S_SELFOSC = 2, S_DECIDE = 3,
        S_START = 4, S_TSPC_EN = 5, S_TSPC_SW = 6, S_TSPC_PD = 7, S_REALIGN = 8,
        S_ACQUIRE = 9, S_TRACK = 10, S_BAND = 11, S_HOLD = 12, S_QUALIFY = 13;


    // ---------------- loss-of-reference bookkeeping ----------------
    integer  lor_rises = 0, lost_rises = 0;
    realtime t_lor = 0.0, t_lost = 0.0, t_miss = 0.0;
    always @(posedge lor) begin lor_rises = lor_rises + 1; t_lor = $realtime; end
    always @(posedge dut.lost_a) begin lost_rises = lost_rises + 1; t_lost = $realtime; end
    // lock is never claimed on a rail of the integral
    integer lock_at_rail = 0;
    always @(posedge ref_clk) begin
        #0.5;
        if (lock === 1'b1 && dut.rail === 1'b1) lock_at_rail = lock_at_rail + 1;
    end
    // lor is sticky: it falls only on entering TRACK, in IDLE, or in reset
    integer lor_bad_fall = 0;
    always @(negedge lor) begin
        #0.1;
        if (rst_n === 1'b1 && dut.state != S_TRACK && dut.state != S_IDLE) begin
            lor_bad_fall = lor_bad_fall + 1;
            $display("INFO lor fell in state %0d at %0.3f ns", dut.state, $realtime);
        end
    end

    // stop the reference: the next edge and those after it are missing
    task automatic ref_off();
        realtime tn;
        tn = ref_base + ref_k * T_REF;
        // an edge at this very time (to within rounding) has happened
        if (tn <= $realtime + 0.001) tn = tn + T_REF;
        t_miss = tn;
        ref_stop = 1'b1;
    endtask

    // RV-5: no edge of the gated clk_q before REALIGN
    integer qg_early = 0;
    always @(posedge dut.clk_qg)
        if (dut.state < S_REALIGN || dut.state == S_BAND) qg_early = qg_early + 1;

    // band search: the end-band count was made
    bit bs_end_seen = 1'b0;
    always @(posedge ref_clk) if (dut.u_bs.ph == 3'd3) bs_end_seen = 1'b1;
    // band search: void windows
    integer bs_voids = 0;
    always @(posedge ref_clk) if (dut.bs_en && dut.u_bs.vd && !dut.u_bs.vd_prev) bs_voids = bs_voids + 1;

    // the model's band frequency at mid-scale fine
    function automatic real fband(input integer b);
        return mdl.f_lo_ghz * $pow(mdl.f_hi_ghz / mdl.f_lo_ghz, b / 63.0);
    endfunction
    function automatic real rabs(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // band search from reset with the target at band position p (bands keep
    // the model's ratio 1.75/0.6 over 63 steps), then ACQUIRE to lock
    task automatic bs_case(input real p, input [1:0] ns, input bit exp_fail, input bit exp_end,
                           input string tag);
        real ft, rr, e_best, e_k;
        realtime t_run, t_lk;
        integer b, k_best, i, lr0, tl, k_sel;
        bit ok2, lk;
        ft = ((ns == 2'd0) ? 16.0 : (ns == 2'd1) ? 20.0 : 24.0) * 0.05;
        rr = 1.75 / 0.6;
        do_reset();
        mdl.f_lo_ghz = ft / $pow(rr, p / 63.0);
        mdl.f_hi_ghz = mdl.f_lo_ghz * rr;
        mdl.f_osc_ghz = 1.5;
        lr0 = lor_rises;
        wr(4'h1, {6'd0, ns});
        t_run = $realtime;
        wr(4'h0, 8'h01);
        wait_state(S_BAND, 300, ok2);
        bs_end_seen = 1'b0;
        wait_state(S_REALIGN, 2500, ok2);
        check(ok2, {tag, ": band search ends in REALIGN"});
        k_sel = band;
        e_best = 1.0e9; k_best = 0;
        for (b = 0; b < 64; b++) begin
            if (rabs(fband(b) / ft - 1.0) < e_best) begin
                e_best = rabs(fband(b) / ft - 1.0);
                k_best = b;
            end
        end
        e_k = rabs(fband(k_sel) / ft - 1.0);
        $display("INFO %s: target at band position %0.2f, N %0.0f: band %0d (nearest %0d), error %0.3f %% (nearest %0.3f %%), end count %0d, cal_fail %0d",
                 tag, p, ft / 0.05, k_sel, k_best, e_k * 100.0, e_best * 100.0, bs_end_seen, cal_fail);
        check(e_k <= e_best + 0.004, {tag, ": the nearest band, within one count of W = 256"});
        check(bs_end_seen == exp_end, {tag, exp_end ? ": end band counted again at the facing fine end"
                                                     : ": no end-band count"});
        check(fine == 10'd512, {tag, ": ACQUIRE starts at fine mid-scale"});
        tl = -1; lk = 1'b0;
        for (i = 0; i < 3000; i++) begin
            @(posedge ref_clk);
            if (lock) lk = 1'b1;
            if (tl < 0 && lock) begin tl = i; t_lk = $realtime; end
            if (!exp_fail && tl >= 0 && i > tl + 100) break;
        end
        if (exp_fail) begin
            check(cal_fail == 1'b1, {tag, ": cal_fail set, the target lies beyond the range"});
            check(!lk, {tag, ": lock never claimed"});
        end else begin
            $display("INFO %s: lock %0d cycles after REALIGN, band %0d fine %0d; cold start %0.2f us from run = 1",
                     tag, tl, band, fine, tl >= 0 ? (t_lk - t_run) / 1000.0 : -1.0);
            check(cal_fail == 1'b0, {tag, ": no cal_fail"});
            check(tl >= 0 && lock && band == k_sel, {tag, ": lock in the band found"});
        end
        check(lor_rises == lr0, {tag, ": no lor"});
        mdl.f_lo_ghz = 0.6;
        mdl.f_hi_ghz = 1.75;
    endtask

    // flag time in reference periods from the first missing edge
    function automatic real flag_periods(input realtime t_flag);
        return (t_flag - t_miss) / T_REF;
    endfunction

    // ---------------- the cases ----------------
    logic [7:0] r, rb;
    bit ok;
    real spread, ratio;
    integer i, t0, t_lock, t_settle;
    real sum_fine, sum_int;
    integer c_exp;
    realtime t_dco, t_ten, t_sel, t_pd;

    initial begin
        // ===== A: reset and register map =====
        #1.0;
        do_reset();
        check(dut.state == S_IDLE && bias_en == 0 && mux_rst_n == 0 && dco_en == 0,
              "A: run=0 after reset holds the sequencer and the mux in reset");
        rd(4'h0, r); check(r == 8'h00, "A: RUN resets to 0");
        rd(4'h1, r); check(r == 8'h02, "A: NSEL resets to 2 (N=24)");
        rd(4'h2, r); check(r == 8'h00, "A: MODE resets to auto");
        rd(4'h3, r); check(r == K_RESET, "A: K resets to K_RESET");
        rd(4'h4, r); check(r == 8'h00, "A: START resets to calibrate");
        rd(4'h5, r); check(r == 8'h44, "A: GSTEP0 reset");
        rd(4'h6, r); check(r == 8'h74, "A: GSTEP1 reset");
        rd(4'h7, r); check(r == 8'h94, "A: GSTEP2 reset");
        rd(4'h8, r); check(r == 8'hB4, "A: GSTEP3 reset");
        rd(4'h9, r); check(r == 8'd32, "A: PBAND reset");
        rd(4'hA, r); check(r == 8'h00, "A: PFINE_LO reset");
        rd(4'hB, r); check(r == 8'h02, "A: PFINE_HI reset");
        rd(4'hC, r); check(r == 8'h00, "A: STATUS after reset");
        check(band == 6'd32 && fine == 10'd512, "A: band/fine show the presets in IDLE");
        wr(4'h5, 8'h5A); rd(4'h5, r); check(r == 8'h5A, "A: GSTEP0 write/read");
        wr(4'h9, 8'hFF); rd(4'h9, r); check(r == 8'h3F, "A: PBAND keeps 6 bits");
        wr(4'hB, 8'hFF); rd(4'hB, r); check(r == 8'h03, "A: PFINE_HI keeps 2 bits");
        wr(4'hE, 8'h77); rd(4'hE, r); check(r == 8'h00, "A: C_LO is read-only");
        // ===== B: run interlock =====
        wr(4'h1, 8'h00); rd(4'h1, r); check(r == 8'h00, "B: NSEL writable at run=0");
        wr(4'h2, 8'h01); rd(4'h2, r); check(r == 8'h01, "B: MODE writable at run=0");
        wr(4'h3, 8'h55); rd(4'h3, r); check(r == 8'h55, "B: K writable at run=0");
        wr(4'h1, 8'h02); wr(4'h2, 8'h00); wr(4'h3, K_RESET);
        wr(4'h0, 8'h01);
        cycles(3);
        check(dut.state != S_IDLE && mux_rst_n == 1 && bias_en == 1, "B: run=1 starts the sequencer");
        wr(4'h1, 8'h01); rd(4'h1, r); check(r == 8'h02, "B: NSEL write ignored at run=1");
        wr(4'h2, 8'h02); rd(4'h2, r); check(r == 8'h00, "B: MODE write ignored at run=1");
        wr(4'h3, 8'h11); rd(4'h3, r); check(r == K_RESET, "B: K write ignored at run=1");
        rd(4'h9, rb); wr(4'h9, rb ^ 8'h15); rd(4'h9, r); check(r == rb, "B: PBAND write ignored at run=1");
        wr(4'h0, 8'h00);
        cycles(2);
        check(dut.state == S_IDLE && mux_rst_n == 0 && bias_en == 0 && dco_en == 0 && hold == 0,
              "B: run=0 returns to IDLE with the mux in reset");
        wr(4'h3, 8'h60); rd(4'h3, r); check(r == 8'h60, "B: K writable again at run=0");

        // ===== C: SELFOSC, DECIDE (CML), TRACK at preset codes with a phase step =====
        do_reset();
        mdl.f_osc_ghz = 1.5;        // fb 125 MHz in SELFOSC: C = 160
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);   // fine 456
        wr(4'h0, 8'h01);
        wait_state(S_SELFOSC, 60, ok); check(ok, "C: SELFOSC reached after the bias wait");
        cycles(2);
        check(hold == 1 && dco_en == 0 && msel == 2'b10 && bias_en == 1, "C: SELFOSC outputs");
        wait_state(S_DECIDE, 200, ok); check(ok, "C: DECIDE reached");
        c_exp = 160;
        check(selfosc_count >= c_exp - 1 && selfosc_count <= c_exp + 1, "C: C within one count of 160");
        wait_state(S_START, 3, ok);
        cycles(2);
        check(mode_tspc == 0 && tspc_en == 0 && sel_tspc == 0 && cml_pd == 0, "C: CML chosen");
        check((K_RESET * selfosc_count >= 256 * 24) == !mode_tspc, "C: mode follows k*C >= 4*N*64");
        check(dco_en == 1 && hold == 0 && msel == 2'b10 && band == 41 && fine == 456,
              "C: DCO start at the preset codes, msel for N=24");
        cycles(4);
        set_phase(-60.0);            // fb 60 ps after ref: a phase step of 24 tracking steps
        wait_state(S_TRACK, 40, ok); check(ok, "C: TRACK entered from the start-state register");
        check(stall == 0, "C: no realignment in TRACK at preset codes");
        t0 = nrec; t_lock = -1; t_settle = -1;
        for (i = 0; i < 150; i++) begin
            @(posedge ref_clk); #(T_REF / 2.0);
            if (t_settle < 0 && mdl.phase_ps > -6.0 && mdl.phase_ps < 6.0) t_settle = i;
            if (t_lock < 0 && lock) t_lock = i;
        end
        last20(spread, ratio);
        $display("INFO C: settle to 10%% in %0d cycles, lock after %0d cycles, spread %0.2f ps, ratio %0.4f",
                 t_settle, t_lock, spread, ratio);
        check(t_lock >= 0, "C: lock within 150 reference cycles");
        check(spread <= 15.0, "C: phase spread over the last 20 cycles <= 15 ps");
        check(ratio > 23.95 && ratio < 24.05, "C: ratio 24");
        check(gear == 2'b00, "C: tracking gear held");
        check(pol_n > 100 && pol_bad == 0, "C: up/dn follow the falling-edge decision the next rising edge");
        // sigma-delta mean equals the integral
        sum_fine = 0.0; sum_int = 0.0;
        for (i = 0; i < 1024; i++) begin
            @(posedge ref_clk); #0.5;
            sum_fine = sum_fine + fine;
            sum_int  = sum_int + dut.u_dlf.integ / 1024.0;
        end
        $display("INFO C: mean fine %0.5f, mean integral %0.5f", sum_fine / 1024.0, sum_int / 1024.0);
        check((sum_fine - sum_int) / 1024.0 < 0.002 && (sum_int - sum_fine) / 1024.0 < 0.002,
              "C: sigma-delta mean matches the integral within 0.002 LSB");
        check(lock == 1, "C: lock held");
        // ===== K: reset in TRACK =====
        rst_n = 1'b0;
        #3.0;
        check(outputs_known(), "K: no unknown output at once after a reset in TRACK");
        check(dco_en == 0 && lock == 0 && up == 0 && dn == 0, "K: reset clears the controls");
        cycles(2);
        @(negedge ref_clk); rst_n = 1'b1;
        cycles(3);
        check(outputs_known() && dut.state == S_IDLE, "K: IDLE after reset (run back to 0)");

        // ===== D: ACQUIRE from a frequency offset, gear ladder =====
        do_reset();
        mdl.f_osc_ghz = 1.5;
        ngh = 0; shift_bad = 0;
        wr(4'h4, 8'h04);                                       // no band search
        wr(4'h9, 8'd41); wr(4'hA, 8'h90); wr(4'hB, 8'h02);      // fine 656: +1.2 %
        wr(4'h0, 8'h01);
        wait_state(S_REALIGN, 300, ok); check(ok, "D: REALIGN reached");
        check(gear == 2'b11, "D: acquisition starts in gear 11");
        cycles(1); #0.5; check(stall == 1, "D: stall held in REALIGN");
        wait_state(S_ACQUIRE, 6, ok); check(ok && stall == 0, "D: stall released, ACQUIRE");
        t0 = nrec;
        wait_state(S_TRACK, 2000, ok); check(ok, "D: TRACK reached through the gear ladder");
        $display("INFO D: ACQUIRE to TRACK in %0d cycles, gear shifts %0d", nrec - t0, ngh);
        check(ngh == 3 && gear_hist[0] == 2 && gear_hist[1] == 1 && gear_hist[2] == 0,
              "D: ladder 11 -> 10 -> 01 -> 00");
        check(shift_bad == 0, "D: each shift taken at a sign change");
        t_lock = -1;
        for (i = 0; i < 400; i++) begin
            @(posedge ref_clk);
            if (t_lock < 0 && lock) t_lock = i;
        end
        last20(spread, ratio);
        $display("INFO D: lock %0d cycles after TRACK, spread %0.2f ps, ratio %0.4f, fine %0d",
                 t_lock, spread, ratio, fine);
        check(t_lock >= 0 && lock, "D: lock after acquisition");
        check(spread <= 15.0, "D: phase spread <= 15 ps");
        check(ratio > 23.95 && ratio < 24.05, "D: ratio 24");
        check(both == 0, "up and dn never both (cases C, D)");

        // ===== E: TSPC by the mode rule, switch order =====
        do_reset();
        mdl.f_osc_ghz = 0.45;        // C = 48: k*48 < 256*24 for any k below 2.0 (Q2.6 128)
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_START, 300, ok);
        check((dut.k * selfosc_count >= 256 * 24) == !dut.mode_tspc, "E: mode follows k*C >= 4*N*64");
        check(dut.mode_tspc == (K_RESET * selfosc_count < 256 * 24), "E: C decides as the rule says");
        check(dut.mode_tspc, "E: a slow CML (C = 48) is replaced by the TSPC divider");
        t_dco = -1; t_ten = -1; t_sel = -1; t_pd = -1;
        for (i = 0; i < 60; i++) begin
            @(posedge ref_clk); #0.5;
            if (t_dco < 0 && dco_en) t_dco = $realtime;
            if (t_ten < 0 && tspc_en) t_ten = $realtime;
            if (t_sel < 0 && sel_tspc) t_sel = $realtime;
            if (t_pd < 0 && cml_pd) t_pd = $realtime;
        end
        check(t_dco > 0 && t_ten > t_dco && t_sel > t_ten && t_pd > t_sel,
              "E: dco_en, then tspc_en, then sel_tspc, then cml_pd");
        cycles(5);
        set_phase(60.0);
        wait_state(S_TRACK, 40, ok); check(ok, "E: TRACK in TSPC mode");
        for (i = 0; i < 150; i++) @(posedge ref_clk);
        last20(spread, ratio);
        $display("INFO E: TSPC mode spread %0.2f ps, ratio %0.4f", spread, ratio);
        check(lock && spread <= 15.0 && ratio > 23.95 && ratio < 24.05, "E: lock in TSPC mode");

        // ===== F: mode override, N select =====
        do_reset();
        mdl.f_osc_ghz = 0.6;
        wr(4'h2, 8'h01); wr(4'h4, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_START, 300, ok); cycles(1);
        check(ok && mode_tspc == 0, "F: override CML with a slow count");
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h2, 8'h02); wr(4'h4, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_START, 300, ok); cycles(1);
        check(ok && mode_tspc == 1, "F: override TSPC with a fast count");
        do_reset();
        wr(4'h1, 8'h00); wr(4'h4, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_START, 300, ok); cycles(2);
        check(ok && msel == 2'b00, "F: N=16 gives msel 00");
        do_reset();
        wr(4'h1, 8'h01); wr(4'h4, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_SELFOSC, 300, ok); cycles(2);
        check(msel == 2'b10, "F: msel 10 (M=6) in SELFOSC whatever N");
        wait_state(S_START, 300, ok); cycles(2);
        check(ok && msel == 2'b01, "F: N=20 gives msel 01");

        // ===== H: a void SELFOSC window restarts =====
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_SELFOSC, 60, ok);
        cycles(30);
        ref_stop = 1'b1;            // ten reference edges missing
        #(10 * T_REF);
        ref_stop = 1'b0;
        wait_state(S_DECIDE, 300, ok);
        check(ok && dut.u_seq.voids >= 1, "H: the window with the missing reference was void");
        check(selfosc_count >= 159 && selfosc_count <= 161 && cal_fail == 0,
              "H: the restarted window counts C = 160");

        // ===== J: integral on a rail hops the band =====
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h04);                                       // no band search
        wr(4'h9, 8'd38); wr(4'hA, 8'h00); wr(4'hB, 8'h02);     // bands 38, 39 cannot reach 1.2 GHz
        wr(4'h0, 8'h01);
        wait_state(S_ACQUIRE, 300, ok);
        for (i = 0; i < 3000 && !lock; i++) @(posedge ref_clk);
        $display("INFO J: band %0d fine %0d lock %0d after %0d cycles", band, fine, lock, i);
        check(lock && band == 6'd40 && cal_fail == 0, "J: band hops 38 -> 40 and locks");

        // ===== I: target beyond the range: cal_fail, never lock =====
        do_reset();
        mdl.f_osc_ghz = 1.5;
        mdl.f_hi_ghz = 1.1;          // 1.2 GHz is out of reach even in band 63
        wr(4'h4, 8'h01); wr(4'h9, 8'd63); wr(4'hA, 8'h00); wr(4'hB, 8'h03);
        wr(4'h0, 8'h01);
        wait_state(S_TRACK, 300, ok);
        t_lock = 0;
        for (i = 0; i < 1500; i++) begin
            @(posedge ref_clk);
            if (lock) t_lock = 1;
        end
        check(cal_fail == 1 && t_lock == 0, "I: cal_fail set at the end band, lock never claimed");
        rd(4'hC, r); check(r[1] == 1'b1 && r[0] == 1'b0, "I: STATUS shows cal_fail");
        mdl.f_hi_ghz = 1.75;

        // ===== L: START = 3: from IDLE straight to START (no bias wait, no
        // SELFOSC), CML by the MODE register's auto, TRACK at preset codes =====
        do_reset();
        mdl.f_osc_ghz = 0.45;       // a slow count would pick TSPC, but none is made
        wr(4'h4, 8'h03); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);   // fine 456
        rd(4'h4, r); check(r == 8'h03, "L: START reads back 3");
        wr(4'h0, 8'h01);
        cycles(1); #0.5;
        check(dut.state == S_START, "L: START one edge after run");
        check(dco_en == 1 && hold == 0 && bias_en == 1 && mux_rst_n == 1 && msel == 2'b10,
              "L: DCO on, hold off, bias on, msel for N=24 at once");
        check(band == 41 && fine == 456 && mode_tspc == 0 && tspc_en == 0,
              "L: preset codes, CML (auto = CML with no count)");
        check(selfosc_count == 0, "L: no self-oscillation count made");
        cycles(4);
        set_phase(-60.0);
        wait_state(S_TRACK, 20, ok); check(ok, "L: TRACK after START_WAIT");
        for (i = 0; i < 150; i++) @(posedge ref_clk);
        last20(spread, ratio);
        $display("INFO L: spread %0.2f ps, ratio %0.4f", spread, ratio);
        check(lock && spread <= 15.0 && ratio > 23.95 && ratio < 24.05, "L: lock from the direct start");
        do_reset();
        wr(4'h2, 8'h02); wr(4'h4, 8'h03);
        wr(4'h0, 8'h01);
        cycles(1); #0.5;
        check(dut.state == S_START && mode_tspc == 1, "L: MODE = TSPC is taken at the direct start");
        wait_state(S_TSPC_EN, 20, ok); check(ok, "L: the TSPC switch follows START");

        check(lor_rises == 1, "lor in cases A to L only in H (a reference stopped in SELFOSC)");
        check(qg_early == 0, "clk_q gated before REALIGN in cases A to L");

        // ===== M: band search over the range, end bands, beyond the range (DR-1) =====
        bs_case( 2.5,  2'd2, 1'b0, 1'b0, "M1");
        bs_case( 9.3,  2'd2, 1'b0, 1'b0, "M2");
        bs_case(20.5,  2'd2, 1'b0, 1'b0, "M3");
        bs_case(31.0,  2'd2, 1'b0, 1'b0, "M4");
        bs_case(41.7,  2'd2, 1'b0, 1'b0, "M5");
        bs_case(47.5,  2'd2, 1'b0, 1'b0, "M6");
        bs_case(55.2,  2'd2, 1'b0, 1'b0, "M7");
        bs_case(61.6,  2'd2, 1'b0, 1'b0, "M8");
        bs_case(16.9,  2'd0, 1'b0, 1'b0, "M9 (N = 16)");
        bs_case(30.0,  2'd1, 1'b0, 1'b0, "M10 (N = 20)");
        bs_case( 0.3,  2'd2, 1'b0, 1'b0, "M11 (band 0, above its mid)");
        bs_case(-1.2,  2'd2, 1'b0, 1'b1, "M12 (band 0, 2 % below its mid)");
        bs_case(63.0,  2'd2, 1'b0, 1'b0, "M13 (band 63 at its mid)");
        bs_case(64.2,  2'd2, 1'b0, 1'b1, "M14 (band 63, 2 % above its mid)");
        bs_case(-3.0,  2'd2, 1'b1, 1'b1, "M15 (5 % below band 0: beyond)");
        bs_case(66.0,  2'd2, 1'b1, 1'b1, "M16 (5 % above band 63: beyond)");
        check(qg_early == 0, "M: clk_q gated through the band search");

        // ===== P: registers written while run = 1 are ignored (DR-12) =====
        do_reset();
        wr(4'h0, 8'h01);
        cycles(2);
        for (i = 1; i < 12; i++) begin
            rd(i[3:0], rb);
            wr(i[3:0], ~rb);
            rd(i[3:0], r);
            check(r == rb, $sformatf("P: register 0x%0h write ignored at run=1", i));
        end
        rd(4'h0, r); check(r == 8'h01, "P: RUN reads 1");
        wr(4'h0, 8'h00); rd(4'h0, r); check(r == 8'h00, "P: RUN is written at run=1");
        wr(4'h4, 8'h07); rd(4'h4, r); check(r == 8'h07, "P: START written at run=0 (three bits)");
        wr(4'hC, 8'hFF); rd(4'hC, r); check(r[7:4] == S_IDLE && r[3] == 1'b0, "P: STATUS read-only");

        // ===== O: loss of reference in every state (DR-6, DR-11, DR-14, RV-5) =====
        // O1 IDLE: nothing runs; no flag, and run starts normally afterwards
        do_reset();
        mdl.f_osc_ghz = 1.5;
        i = lor_rises;
        cycles(2); ref_off(); #(10 * T_REF); ref_stop = 1'b0;
        cycles(3);
        check(lor_rises == i && dut.state == S_IDLE && outputs_known(), "O1 IDLE: no flag, still IDLE");

        // O2 BIAS: no clock but the reference runs in BIAS (DCO off, hold = 0)
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        i = lor_rises;
        wr(4'h0, 8'h01);
        wait_state(S_BIAS, 5, ok); cycles(10);
        ref_off(); #(10 * T_REF); ref_stop = 1'b0;
        check_miss(lor_rises > i, "O2 BIAS: a loss in BIAS is flagged (no clock of the logic runs there)");
        wait_state(S_DECIDE, 300, ok);
        check(ok && selfosc_count >= 159 && selfosc_count <= 161, "O2 BIAS: the sequence resumes, C = 160");

        // O3 SELFOSC: flagged by the fb_clk timer; the window is void and restarts
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        i = lor_rises;
        wr(4'h0, 8'h01);
        wait_state(S_SELFOSC, 60, ok); cycles(30);
        ref_off(); #(10 * T_REF);
        check(lor_rises == i + 1 && lor == 1'b1, "O3 SELFOSC: lor set while the reference is away");
        $display("INFO O3 SELFOSC: lor %0.2f reference periods after the first missing edge", flag_periods(t_lor));
        check(flag_periods(t_lor) > 0.0 && flag_periods(t_lor) <= 4.0, "O3 SELFOSC: lor within 4 reference periods");
        check(lock == 1'b0, "O3 SELFOSC: no lock with lor");
        ref_stop = 1'b0;
        wait_state(S_DECIDE, 300, ok);
        check(ok && selfosc_count >= 159 && selfosc_count <= 161 && cal_fail == 0,
              "O3 SELFOSC: the restarted window counts C = 160");
        check(lor == 1'b1, "O3 SELFOSC: lor sticky until TRACK");
        wait_state(S_TRACK, 100, ok); cycles(1); #0.5;
        check(ok && lor == 1'b0, "O3 SELFOSC: lor cleared on entering TRACK");
        for (i = 0; i < 3000 && !lock; i++) @(posedge ref_clk);
        check(lock, "O3 SELFOSC: lock after the loss");

        // O3b SELFOSC with a slow CML (0.45 GHz: fb 37.5 MHz, 0.75 of the
        // reference, the TSPC-mode case)
        do_reset();
        mdl.f_osc_ghz = 0.45;
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        i = lor_rises;
        wr(4'h0, 8'h01);
        wait_state(S_SELFOSC, 60, ok); cycles(30);
        ref_off(); #(12 * T_REF);
        check(lor_rises == i + 1, "O3b SELFOSC slow CML: lor set");
        $display("INFO O3b SELFOSC slow CML: lor %0.2f reference periods after the first missing edge", flag_periods(t_lor));
        check(flag_periods(t_lor) <= 4.0, "O3b SELFOSC slow CML: lor within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_DECIDE, 300, ok);
        check(ok && selfosc_count >= 47 && selfosc_count <= 49, "O3b SELFOSC slow CML: C = 48 after the void window");

        // O4 DECIDE (one cycle): the ref domain stops in DECIDE
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        i = lor_rises;
        wr(4'h0, 8'h01);
        wait_state(S_DECIDE, 300, ok);
        ref_off(); #(10 * T_REF);
        check(ok && lor_rises == i + 1 && dut.state == S_DECIDE, "O4 DECIDE: lor set, state held");
        $display("INFO O4 DECIDE: lor %0.2f reference periods after the first missing edge", flag_periods(t_lor));
        check(flag_periods(t_lor) <= 4.0, "O4 DECIDE: lor within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_TRACK, 100, ok);
        check(ok && mode_tspc == 0, "O4 DECIDE: CML decided, TRACK reached");

        // O5 START: the DCO runs at the preset band; timer on fb_clk
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        i = lor_rises;
        wr(4'h0, 8'h01);
        wait_state(S_START, 300, ok); cycles(4);
        ref_off(); #(12 * T_REF);
        check(lor_rises == i + 1, "O5 START: lor set");
        $display("INFO O5 START: lor %0.2f reference periods after the first missing edge (fb %0.1f MHz)",
                 flag_periods(t_lor), fband(41) * 1000.0 / 24.0);
        check(flag_periods(t_lor) <= 4.0, "O5 START: lor within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_TRACK, 100, ok); cycles(1); #0.5;
        check(ok && lor == 1'b0, "O5 START: TRACK, lor cleared");

        // O6 TSPC_SW: TSPC mode, the mux switching
        do_reset();
        mdl.f_osc_ghz = 0.45;
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_TSPC_SW, 400, ok);
        i = lor_rises;
        ref_off(); #(12 * T_REF);
        check(ok && lor_rises == i + 1, "O6 TSPC_SW: lor set");
        $display("INFO O6 TSPC_SW: lor %0.2f reference periods after the first missing edge", flag_periods(t_lor));
        check(flag_periods(t_lor) <= 4.0, "O6 TSPC_SW: lor within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_TRACK, 100, ok);
        for (i = 0; i < 3000 && !lock; i++) @(posedge ref_clk);
        check(ok && lock && sel_tspc && cml_pd, "O6 TSPC_SW: switch completed, lock in TSPC mode");

        // O6b TSPC_EN and TSPC_PD
        for (i = 0; i < 2; i++) begin
            integer lr;
            do_reset();
            mdl.f_osc_ghz = 0.45;
            wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
            wr(4'h0, 8'h01);
            wait_state(i == 0 ? S_TSPC_EN : S_TSPC_PD, 400, ok);
            cycles(3);
            lr = lor_rises;
            ref_off(); #(12 * T_REF);
            $display("INFO O6b %s: lor %0.2f reference periods after the first missing edge",
                     i == 0 ? "TSPC_EN" : "TSPC_PD", flag_periods(t_lor));
            check(ok && lor_rises == lr + 1 && flag_periods(t_lor) <= 4.0,
                  i == 0 ? "O6b TSPC_EN: lor within 4 reference periods" : "O6b TSPC_PD: lor within 4 reference periods");
            ref_stop = 1'b0;
            wait_state(S_TRACK, 100, ok); cycles(1); #0.5;
            check(ok && lor == 0 && sel_tspc && cml_pd,
                  i == 0 ? "O6b TSPC_EN: switch completed, TRACK, lor cleared" : "O6b TSPC_PD: TRACK, lor cleared");
        end

        // O7 BAND: a loss inside a window voids it; the search still lands on band 41
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h0, 8'h01);
        wait_state(S_BAND, 300, ok);
        cycles(200);                          // in the third binary step
        i = lor_rises; bs_voids = 0;
        ref_off(); #(12 * T_REF);
        check(lor_rises == i + 1, "O7 BAND: lor set");
        $display("INFO O7 BAND: lor %0.2f reference periods after the first missing edge (band %0d)",
                 flag_periods(t_lor), band);
        check(flag_periods(t_lor) <= 4.0, "O7 BAND: lor within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_REALIGN, 2000, ok);
        check(ok && bs_voids >= 1, "O7 BAND: the window with the loss was void");
        check(band == 6'd41 && cal_fail == 0, "O7 BAND: band 41 found after the loss");
        for (i = 0; i < 3000 && !lock; i++) @(posedge ref_clk);
        check(lock && lor == 0, "O7 BAND: lock, lor cleared");

        // O7b BAND, slow fb: the target near band 63, so the first binary step
        // (band 32) runs fb at 0.58 of the reference
        do_reset();
        mdl.f_osc_ghz = 1.5;
        mdl.f_lo_ghz = 1.2 / (1.75 / 0.6);
        mdl.f_hi_ghz = 1.2;
        wr(4'h0, 8'h01);
        wait_state(S_BAND, 300, ok);
        cycles(30);
        i = lor_rises;
        ref_off(); #(12 * T_REF);
        check(lor_rises == i + 1, "O7b BAND slow fb: lor set");
        $display("INFO O7b BAND slow fb: lor %0.2f reference periods after the first missing edge (band %0d, fb %0.1f MHz)",
                 flag_periods(t_lor), band, fband(band) * 1000.0 / 24.0);
        check_miss(flag_periods(t_lor) <= 4.0,
                   "O7b BAND slow fb: lor within 4 reference periods (fb period 34 ns; the fb timer takes 2 to 3 fb periods at least)");
        ref_stop = 1'b0;
        wait_state(S_REALIGN, 2000, ok);
        check(ok && band == 6'd63 && cal_fail == 0, "O7b BAND slow fb: band 63 found after the loss");
        mdl.f_lo_ghz = 0.6;
        mdl.f_hi_ghz = 1.75;

        // O7c BAND: a single missing reference edge inside a window
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h0, 8'h01);
        wait_state(S_BAND, 300, ok);
        cycles(100);
        i = lor_rises; bs_voids = 0;
        ref_off(); #(1.5 * T_REF); ref_stop = 1'b0;
        wait_state(S_REALIGN, 2000, ok);
        $display("INFO O7c BAND one missing edge: lor rises %0d, void windows %0d, band %0d",
                 lor_rises - i, bs_voids, band);
        check(ok && band == 6'd41 && cal_fail == 0, "O7c BAND one missing edge: band 41 found");

        // O8 REALIGN: the loss falls in the stall; the clk_q timer flags it
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h04); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_REALIGN, 300, ok);
        i = lor_rises;
        ref_off(); #(10 * T_REF);
        check(ok && stall == 1 && lor_rises == i + 1, "O8 REALIGN: lor set during the stall");
        $display("INFO O8 REALIGN: lor %0.2f reference periods after the first missing edge", flag_periods(t_lor));
        check(flag_periods(t_lor) <= 4.0, "O8 REALIGN: lor within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_HOLD, 3, ok); check(ok, "O8 REALIGN: HOLD on the reference's return");
        wait_state(S_QUALIFY, 5, ok); check(ok, "O8 REALIGN: QUALIFY");
        wait_state(S_ACQUIRE, 20, ok); check(ok && gear == 2'b11, "O8 REALIGN: ACQUIRE from gear 11 (ACQUIRE never reached before)");
        for (i = 0; i < 3000 && !lock; i++) @(posedge ref_clk);
        check(lock && lor == 0, "O8 REALIGN: lock, lor cleared");

        // O9 ACQUIRE: holdover holds band and fine, relock from gear 10
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h04); wr(4'h9, 8'd41); wr(4'hA, 8'h90); wr(4'hB, 8'h02);   // +1.2 %
        wr(4'h0, 8'h01);
        wait_state(S_ACQUIRE, 300, ok);
        for (i = 0; i < 2000 && gear != 2'b10; i++) @(posedge ref_clk);
        cycles(20);
        begin
            logic [5:0] b0; logic [9:0] f0; integer bad;
            i = lor_rises; bad = 0;
            ref_off();
            #(T_REF * 4.5);
            b0 = band; f0 = fine;
            repeat (40) begin
                #(T_REF / 2.0);
                if (band != b0 || fine != f0 || up || dn) bad = bad + 1;
            end
            check(lor_rises == i + 1, "O9 ACQUIRE: lor set");
            $display("INFO O9 ACQUIRE: lor %0.2f reference periods after the first missing edge", flag_periods(t_lor));
            check(flag_periods(t_lor) <= 4.0, "O9 ACQUIRE: lor within 4 reference periods");
            check(bad == 0, "O9 ACQUIRE: holdover holds band and fine, up = dn = 0");
        end
        ref_stop = 1'b0;
        wait_state(S_HOLD, 3, ok); check(ok, "O9 ACQUIRE: HOLD on the reference's return");
        wait_state(S_ACQUIRE, 30, ok); check(ok && gear == 2'b10, "O9 ACQUIRE: relock enters ACQUIRE at gear 10");
        wait_state(S_TRACK, 3000, ok); cycles(1); #0.5;
        check(ok && lor == 0, "O9 ACQUIRE: TRACK, lor cleared");
        for (i = 0; i < 300 && !lock; i++) @(posedge ref_clk);
        check(lock, "O9 ACQUIRE: lock after the relock");

        // O10 TRACK, locked: a 2 us loss (100 periods); lock drops with lor
        do_reset();
        mdl.f_osc_ghz = 1.5;
        wr(4'h4, 8'h01); wr(4'h9, 8'd41); wr(4'hA, 8'hC8); wr(4'hB, 8'h01);
        wr(4'h0, 8'h01);
        wait_state(S_TRACK, 300, ok);
        cycles(4);
        set_phase(-60.0);
        for (i = 0; i < 3000 && !lock; i++) @(posedge ref_clk);
        cycles(20);
        check(lock, "O10 TRACK: locked before the loss");
        begin
            logic [5:0] b0; logic [9:0] f0; integer bad, e0, e1;
            realtime tl0, tl1, t_back, t_relock;
            i = lor_rises; bad = 0;
            ref_off();
            #(T_REF * 5.0);
            check(lor_rises == i + 1 && lock == 0, "O10 TRACK: lor set and lock cleared");
            $display("INFO O10 TRACK: lor %0.2f reference periods after the first missing edge", flag_periods(t_lor));
            check(flag_periods(t_lor) <= 4.0, "O10 TRACK: lor within 4 reference periods");
            b0 = band; f0 = fine;
            e0 = mdl.dco_edges; tl0 = $realtime;
            repeat (180) begin
                #(T_REF / 2.0);
                if (band != b0 || fine != f0 || up || dn || lock) bad = bad + 1;
            end
            e1 = mdl.dco_edges; tl1 = $realtime;
            $display("INFO O10 TRACK: holdover DCO %0.6f GHz (target 1.2)", (e1 - e0) / (tl1 - tl0));
            check(bad == 0, "O10 TRACK: holdover holds band and fine, up = dn = 0, lock = 0");
            check(rabs((e1 - e0) / (tl1 - tl0) / 1.2 - 1.0) < 1.0e-3, "O10 TRACK: holdover frequency within 0.1 % of the lock");
            ref_stop = 1'b0;
            t_back = $realtime;
            wait_state(S_HOLD, 3, ok); check(ok, "O10 TRACK: HOLD on the reference's return");
            wait_state(S_QUALIFY, 5, ok); check(ok && lor, "O10 TRACK: QUALIFY, lor still set");
            wait_state(S_REALIGN, 12, ok); check(ok, "O10 TRACK: REALIGN after qualifying");
            wait_state(S_ACQUIRE, 6, ok); check(ok && gear == 2'b10, "O10 TRACK: ACQUIRE at gear 10");
            wait_state(S_TRACK, 2000, ok); cycles(1); #0.5;
            check(ok && lor == 0, "O10 TRACK: TRACK, lor cleared");
            for (i = 0; i < 500 && !lock; i++) @(posedge ref_clk);
            t_relock = $realtime;
            $display("INFO O10 TRACK: relock %0.2f us after the reference returned (behavioural model)",
                     (t_relock - t_back) / 1000.0);
            check(lock && dut.lor2 == 0, "O10 TRACK: lock again, no second loss flagged");
            check((t_relock - t_back) <= 10000.0, "O10 TRACK: relock within 10 us (model loop)");
        end

        // O11 HOLD and QUALIFY: a second loss during relock is flagged, relock restarts
        cycles(50);
        i = lost_rises;
        ref_off(); #(10 * T_REF); ref_stop = 1'b0;
        wait_state(S_HOLD, 3, ok);
        ref_off();                       // at once in HOLD
        #(10 * T_REF);
        check(lost_rises == i + 2, "O11 HOLD: the second loss is seen by the timer");
        $display("INFO O11 HOLD: second loss flagged %0.2f reference periods after its first missing edge",
                 flag_periods(t_lost));
        check(flag_periods(t_lost) <= 4.0, "O11 HOLD: second loss within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_QUALIFY, 6, ok);
        cycles(3);
        i = lost_rises;
        ref_off(); #(10 * T_REF); ref_stop = 1'b0;
        check(lost_rises == i + 1, "O11 QUALIFY: a loss in QUALIFY is seen");
        wait_state(S_HOLD, 3, ok); check(ok, "O11 QUALIFY: back to HOLD");
        rd(4'hD, r);
        check(r[7] == 1'b1 && dut.lor2, "O11: lor2 (a loss while relocking) set, BAND register bit 7");
        wait_state(S_TRACK, 3000, ok); cycles(1); #0.5;
        for (i = 0; i < 500 && !lock; i++) @(posedge ref_clk);
        check(ok && lock && lor == 0, "O11: relock completes after the second loss");

        // O12 second loss in the last acquisition gear (DR-14)
        cycles(20);
        ref_off(); #(100 * T_REF); ref_stop = 1'b0;
        wait_state(S_ACQUIRE, 30, ok);
        for (i = 0; i < 2000 && gear != 2'b01; i++) @(posedge ref_clk);
        check(gear == 2'b01 && dut.state == S_ACQUIRE, "O12: relock reached gear 01");
        i = lost_rises;
        ref_off(); #(50 * T_REF);
        check(lost_rises == i + 1 && lor, "O12: the loss in gear 01 is seen, lor set");
        $display("INFO O12: loss in gear 01 flagged %0.2f reference periods after its first missing edge",
                 flag_periods(t_lost));
        check(flag_periods(t_lost) <= 4.0, "O12: within 4 reference periods");
        ref_stop = 1'b0;
        wait_state(S_HOLD, 3, ok); check(ok, "O12: HOLD, the relock restarts");
        wait_state(S_ACQUIRE, 30, ok); check(ok && gear == 2'b10, "O12: ACQUIRE again from gear 10, not 01");
        wait_state(S_TRACK, 3000, ok); cycles(1); #0.5;
        for (i = 0; i < 500 && !lock; i++) @(posedge ref_clk);
        check(ok && lock && lor == 0, "O12: lock after the restarted relock");
        check(both == 0, "up and dn never both (all cases)");
        check(qg_early == 0, "clk_q gated before REALIGN (all cases)");
        check(lor_bad_fall == 0, "lor falls only on entering TRACK or in IDLE (all cases)");
        check(lock_at_rail == 0, "lock never claimed with the integral on a rail (all cases)");

        // O13 relock after a 2 us loss in TRACK, the reference returning at 8
        // phases (0 to 17.5 ns of shift): the worst time from return to lock
        begin
            realtime t_back, t_worst;
            integer ph, n_ok;
            t_worst = 0.0; n_ok = 0;
            for (ph = 0; ph < 8; ph++) begin
                for (i = 0; i < 3000 && !(lock && dut.state == S_TRACK); i++) @(posedge ref_clk);
                cycles(30);
                ref_off(); #(100 * T_REF);
                ref_base = ref_base + 2.5 * ph;
                ref_stop = 1'b0;
                t_back = $realtime;
                @(posedge ref_clk);
                for (i = 0; i < 1000 && !lock; i++) @(posedge ref_clk);
                if (lock) begin
                    n_ok = n_ok + 1;
                    if ($realtime - t_back > t_worst) t_worst = $realtime - t_back;
                end
                $display("INFO O13: return shifted %0.1f ns: lock %0.2f us after the return", 2.5 * ph,
                         lock ? ($realtime - t_back) / 1000.0 : -1.0);
            end
            $display("INFO O13: worst relock %0.2f us over %0d returns (behavioural model)",
                     t_worst / 1000.0, n_ok);
            check(n_ok == 8, "O13: lock after each of 8 returns");
            check(t_worst <= 10000.0, "O13: relock within 10 us at every return phase (model loop)");
        end

        // O14 no false lor in TRACK at N = 16 (M = 4: the timer trips at 6 clk_q cycles)
        // and in TSPC mode: covered by M9 (N = 16, lock, no lor) and O6.

        check(n_sel_bad == 0 && n_sel_chg > 100,
              "DAC selects: thermometer decode of the code's top four bits, fine = its LSBs, at every falling edge");
        check(n_sel_off == 0, "DAC selects and fine change only at ref_clk rising edges");
        $display("%0d passed, %0d failed, %0d listed misses", n_pass, n_fail, n_miss);
        if (n_fail != 0) $fatal(1, "tb_damlock_logic: failures");
        $finish;
    end

    initial begin
        #2.0e7;
        $display("%0d passed, %0d failed, %0d listed misses", n_pass, n_fail + 1, n_miss);
        $fatal(1, "tb_damlock_logic: time limit");
    end
endmodule
