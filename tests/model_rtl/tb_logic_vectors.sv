`timescale 1ns/1ps
// tb_logic_vectors: drives rtl/damlock_logic.sv (the whole logic) from a
// vector file, one line a reference cycle, and prints its outputs and
// sequencer state 1 ns after each rising edge, for tests/test_model_rtl.py
// to compare with model/loop.py's Logic.
// Input line: early pa pb nq gap gfb gq. A cycle lasts 20 ns plus gap ns
// (a loss of reference: ref_clk stays low). pa fb pulses come between the
// rising and the falling edge, pb between the falling edge and 20 ns;
// early is set 1 ns before the falling edge, where the logic captures it.
// nq clk_q pulses (at most 9) come between 1.1 and 19 ns, and in a gap
// gfb fb pulses and gq clk_q pulses spread over it.
// +run0=K (optional): RUN is written 0 in vector cycle K (wr_en high from
// its falling edge to the next one, so the register takes it at the
// rising edge of cycle K+1); +run1=K writes it 1 again the same way.
// Output line (fine: the code the DAC adds up from fine[5:0] and the
// thermometer selects): state band fine up dn gear dco_en hold tspc_en sel_tspc
//              cml_pd mux_rst_n msel stall bias_en lock cal_fail mode_tspc C
//              lor lor2
module tb_logic_vectors #(
    parameter int P_START = 0,
    parameter int P_MODE  = 0,
    parameter int P_NSEL  = 2,
    parameter int P_PBAND = 32,
    parameter int P_PFINE = 512,
    parameter int P_K     = 106
);
    logic ref_clk = 1'b0, early = 1'b0, fb_clk = 1'b0, clk_q = 1'b0, rst_n = 1'b1;
    logic wr_en = 1'b0;
    logic [7:0] wr_data = 8'd0;
    integer k_run0 = -1, k_run1 = -1, kc = 0;
    logic [5:0] band;
    logic [9:0] selfosc_count;
    // the DAC's inputs: fine[5:0] and the thermometer selects; fine is the
    // code they add up (64 units a select), as the DAC sums it
    logic [5:0] fine_lo;
    logic [15:1] seg;
    logic [9:0] fine;
    assign fine = 10'(64 * $countones(seg)) + 10'(fine_lo);
    logic [7:0] rd_data;
    logic [1:0] gear, msel;
    logic up, dn, dco_en, hold, tspc_en, sel_tspc, cml_pd, mux_rst_n, stall, bias_en;
    logic lock, cal_fail, mode_tspc, lor;
    integer fd, rc, e, pa, pb, nq, gap, gfb, gq;
    realtime tg;
    string vec;

    damlock_logic #(.P_RUN(1), .P_START(P_START), .P_MODE(P_MODE), .P_NSEL(P_NSEL),
                    .P_PBAND(P_PBAND), .P_PFINE(P_PFINE), .P_K(P_K)) u (
        .ref_clk(ref_clk), .early(early), .fb_clk(fb_clk), .clk_q(clk_q), .rst_n(rst_n),
        .wr_en(wr_en), .wr_addr(4'd0), .wr_data(wr_data),
        .band(band), .fine(fine_lo), .seg(seg), .up(up), .dn(dn), .gear(gear), .dco_en(dco_en), .hold(hold),
        .tspc_en(tspc_en), .sel_tspc(sel_tspc), .cml_pd(cml_pd), .mux_rst_n(mux_rst_n),
        .msel(msel), .stall(stall), .bias_en(bias_en), .lock(lock), .cal_fail(cal_fail),
        .mode_tspc(mode_tspc), .selfosc_count(selfosc_count), .rd_data(rd_data), .lor(lor));

    task automatic pulses(input integer n);
        for (int i = 0; i < n; i++) begin
            #0.5 fb_clk = 1'b1;
            #0.5 fb_clk = 1'b0;
        end
    endtask

    // n pulses of 0.9 ns high, one every p ns, starting now
    task automatic qpulses(input integer n, input real p);
        for (int i = 0; i < n; i++) begin
            clk_q = 1'b1;
            #0.9 clk_q = 1'b0;
            #(p - 0.9);
        end
    endtask

    task automatic fpulses(input integer n, input real p);
        for (int i = 0; i < n; i++) begin
            fb_clk = 1'b1;
            #0.5 fb_clk = 1'b0;
            #(p - 0.5);
        end
    endtask

    initial begin
        if (!$value$plusargs("vec=%s", vec)) $fatal(1, "no +vec=FILE");
        fd = $fopen(vec, "r");
        if (fd == 0) $fatal(1, "cannot open %s", vec);
        if (!$value$plusargs("run0=%d", k_run0)) k_run0 = -1;
        if (!$value$plusargs("run1=%d", k_run1)) k_run1 = -1;
        // reset with real edges; two reference edges and two fb pulses
        // release the synchronisers, with nothing counted
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        #5 pulses(2);
        repeat (2) begin
            #8 ref_clk = 1'b1;
            #10 ref_clk = 1'b0;
            #2;
        end
        // now at a rising edge's time: vector cycles
        while (!$feof(fd)) begin
            rc = $fscanf(fd, "%d %d %d %d %d %d %d\n", e, pa, pb, nq, gap, gfb, gq);
            if (rc != 7) $fatal(1, "bad vector line (%0d fields)", rc);
            if (nq > 9) $fatal(1, "more than 9 clk_q pulses in a cycle");
            ref_clk = 1'b1;
            #1 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                        u.state, band, fine, up, dn, gear, dco_en, hold, tspc_en, sel_tspc, cml_pd,
                        mux_rst_n, msel, stall, bias_en, lock, cal_fail, mode_tspc, selfosc_count,
                        lor, u.lor2);
            fork
                begin
                    pulses(pa);
                    #(8 - pa) early = e[0];
                    #1 ref_clk = 1'b0;
                    wr_en = (kc == k_run0) || (kc == k_run1);
                    wr_data = {7'd0, kc == k_run1};
                    #0.5 pulses(pb);
                    #(9.5 - pb);
                end
                begin
                    #0.1;
                    if (nq > 0) qpulses(nq, 17.9 / nq);
                end
            join
            if (gap > 0) begin
                tg = $realtime;
                fork
                    begin
                        #0.25;
                        if (gfb > 0) fpulses(gfb, (gap - 0.5) / gfb);
                    end
                    begin
                        #0.1;
                        if (gq > 0) qpulses(gq, (gap - 0.2) / gq);
                    end
                join
                #(tg + gap - $realtime);
            end
            kc = kc + 1;
        end
        $finish;
    end
endmodule
