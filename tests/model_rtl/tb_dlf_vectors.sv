`timescale 1ns/1ps
// tb_dlf_vectors: drives rtl/damlock_dlf.sv and rtl/damlock_lockdet.sv from
// a vector file, one line a ref_clk cycle, and prints their registers after
// each rising edge, for tests/test_model_rtl.py to compare with model/dlf.py.
// Input line: load load_gear active e_q fb_step pband pfine g0 g1 g2 g3 en rail
//             regear rg_gear
// Output line: integ sd fine band gear up dn rcnt acc last_sgn last_vld scnt
//              railcnt cal_fail quick trk ponly seg | last runlen cnt lock
//              (seg: the DAC's thermometer selects, segment k as bit k-1)
module tb_dlf_vectors;
    logic clk = 1'b0, rst_n = 1'b1;
    logic load, active, e_q, en, rail_in, regear;
    logic [1:0] load_gear, rg_gear;
    logic [2:0] fb_step;
    logic [5:0] pband;
    logic [9:0] pfine;
    logic [7:0] g0, g1, g2, g3;
    logic [5:0] band;
    logic [9:0] fine;
    logic [15:1] seg;
    logic up, dn, rail, cal_fail, lock;
    logic [1:0] gear;
    integer fd, rc, a[0:14];
    string vec;

    damlock_dlf u (.clk(clk), .rst_n(rst_n), .load(load), .load_gear(load_gear), .regear(regear),
                   .rg_gear(rg_gear), .active(active),
                   .e_q(e_q), .fb_step(fb_step), .pband(pband), .pfine(pfine),
                   .gstep0(g0), .gstep1(g1), .gstep2(g2), .gstep3(g3),
                   .band(band), .fine(fine), .seg(seg), .up(up), .dn(dn), .gear(gear), .rail(rail),
                   .cal_fail(cal_fail));
    damlock_lockdet l (.clk(clk), .rst_n(rst_n), .en(en), .rail(rail_in), .e_q(e_q), .lock(lock));

    initial begin
        if (!$value$plusargs("vec=%s", vec)) $fatal(1, "no +vec=FILE");
        fd = $fopen(vec, "r");
        if (fd == 0) $fatal(1, "cannot open %s", vec);
        {load, load_gear, active, e_q, fb_step, pband, pfine, g0, g1, g2, g3, en, rail_in, regear,
         rg_gear} = '0;
        #1 rst_n = 1'b0;     // a real edge: the flops reset asynchronously
        #4 rst_n = 1'b1;
        while (!$feof(fd)) begin
            rc = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n", a[0], a[1], a[2], a[3],
                         a[4], a[5], a[6], a[7], a[8], a[9], a[10], a[11], a[12], a[13], a[14]);
            if (rc != 15) $fatal(1, "bad vector line (%0d fields)", rc);
            load = a[0]; load_gear = a[1]; active = a[2]; e_q = a[3]; fb_step = a[4];
            pband = a[5]; pfine = a[6]; g0 = a[7]; g1 = a[8]; g2 = a[9]; g3 = a[10];
            en = a[11]; rail_in = a[12]; regear = a[13]; rg_gear = a[14];
            #5 clk = 1'b1;
            #1 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d | %0d %0d %0d %0d",
                        u.integ, u.sd, fine, band, gear, up, dn, u.rcnt, u.acc, u.last_sgn, u.last_vld,
                        u.scnt, u.railcnt, cal_fail, u.quick, u.trk, u.ponly, seg, l.last, l.runlen, l.cnt, lock);
            #4 clk = 1'b0;
        end
        $finish;
    end
endmodule
