`timescale 1ns/1fs
// tb_damlock_selfosc: self-checking Icarus bench of the self-oscillation
// count with fb_clk driven directly: C saturates at 1023 (no wrap), a count
// step over its bound voids the window and SO_VOID_MAX voids set cal_fail,
// and register reset values taken from parameters (P_RUN=1: the sequence
// starts at reset release, as in the d_cosim benches).
// Prints "N passed, N failed"; exits non-zero on a failure.
module tb_damlock_selfosc;
    localparam real T_REF = 20.0;

    logic       ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b0;
    logic [5:0] band;
    // the DAC's inputs: fine[5:0] and the thermometer selects; fine is the
    // code they add up (64 units a select), as the DAC sums it
    logic [5:0] fine_lo;
    logic [15:1] seg;
    logic [9:0] fine;
    assign fine = 10'(64 * $countones(seg)) + 10'(fine_lo);
    logic       up, dn, dco_en, hold, tspc_en, sel_tspc, cml_pd, mux_rst_n, stall, bias_en;
    logic [1:0] gear, msel;
    logic       lock, cal_fail, mode_tspc;
    logic [9:0] selfosc_count;
    logic [7:0] rd_data;

    // bound raised to 31 so that a fast fb can reach the 10-bit ceiling
    damlock_logic #(
        .P_RUN(1), .P_START(1), .P_PBAND(17), .P_PFINE(700), .P_K(64),
        .BIAS_WAIT(10), .SO_STEP_MAX(31)
    ) dut (
        .ref_clk(ref_clk), .early(1'b0), .fb_clk(fb_clk), .clk_q(1'b0), .rst_n(rst_n),
        .wr_en(1'b0), .wr_addr(4'hE), .wr_data(8'h00),
        .band(band), .fine(fine_lo), .seg(seg), .up(up), .dn(dn), .gear(gear), .dco_en(dco_en),
        .hold(hold), .tspc_en(tspc_en), .sel_tspc(sel_tspc), .cml_pd(cml_pd),
        .mux_rst_n(mux_rst_n), .msel(msel), .stall(stall), .bias_en(bias_en),
        .lock(lock), .cal_fail(cal_fail), .mode_tspc(mode_tspc),
        .selfosc_count(selfosc_count), .rd_data(rd_data), .lor()
    );

    always #(T_REF / 2.0) ref_clk = ~ref_clk;
    real fb_half = 5.0;
    always #(fb_half) fb_clk = ~fb_clk;

    integer n_pass = 0, n_fail = 0;
    task automatic check(input bit cond, input string what);
        if (cond) n_pass = n_pass + 1;
        else begin
            n_fail = n_fail + 1;
            $display("FAIL %s (t %0.3f ns)", what, $realtime);
        end
    endtask

    task automatic run_to_start(input real fb_ghz, output bit ok);
        integer i;
        fb_half = 0.5 / fb_ghz;
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        check((^{band, fine_lo, seg, up, dn, gear, dco_en, hold, tspc_en, sel_tspc, cml_pd,
                 mux_rst_n, msel, stall, bias_en, lock, cal_fail, mode_tspc,
                 selfosc_count, rd_data}) !== 1'bx, "no unknown output in reset");
        @(negedge ref_clk) rst_n = 1'b1;
        ok = 1'b0;
        for (i = 0; i < 2000; i++) begin
            @(posedge ref_clk); #0.5;
            if (dut.state == 4'd4) begin ok = 1'b1; break; end
        end
    endtask

    bit ok;
    initial begin
        // 100 MHz: two edges a cycle, C = 128
        run_to_start(0.1, ok);
        check(ok, "100 MHz: DECIDE and START reached with run preloaded to 1");
        check(selfosc_count >= 127 && selfosc_count <= 129 && cal_fail == 0, "100 MHz: C = 128");
        check(mode_tspc == (64 * selfosc_count < 256 * 24), "100 MHz: mode by the rule");
        check(rd_data == selfosc_count[7:0], "100 MHz: C_LO register reads C");
        repeat (2) @(posedge ref_clk); #0.5;
        check(band == 6'd17 && fine == 10'd700, "preset band and fine from parameters");
        // 900 MHz: 18 a cycle, 1152 in the window: saturates at 1023
        run_to_start(0.9, ok);
        check(ok && selfosc_count == 10'd1023 && cal_fail == 0, "900 MHz: C saturates at 1023, no wrap");
        check(mode_tspc == 1'b0, "900 MHz: saturated C selects CML");
        // 2 GHz: 40 a cycle, over the bound: four void windows, cal_fail
        run_to_start(2.0, ok);
        check(ok && dut.u_seq.voids == 3'd3, "2 GHz: windows void");
        check(cal_fail == 1'b1 && selfosc_count == 10'd1023, "2 GHz: cal_fail after SO_VOID_MAX voids, C at full scale");
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_damlock_selfosc: failures");
        $finish;
    end

    initial begin
        #1.0e6;
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $fatal(1, "tb_damlock_selfosc: time limit");
    end
endmodule
