`timescale 1ns/1fs
// tb_damlock_dacsel: self-checking Icarus bench of the DAC's selects from
// the loop filter (rtl/damlock_dlf.sv): at every code 0..1023, loaded
// through pfine in rising order, in falling order and in a fixed-seed
// random order (so every carry is crossed both ways and in jumps), the 15
// thermometer selects seg[k] equal (fine[9:6] >= k), the code the DAC adds
// up (64 units a select plus fine[5:0]) equals the code, and fine and seg
// change only at a rising clock edge, in its time step, never between
// edges. Prints "N passed, N failed"; exits non-zero on a failure.
module tb_damlock_dacsel;
    localparam real T = 20.0;
    logic clk = 1'b0, rst_n = 1'b1;
    logic load = 1'b0;
    logic [9:0] pfine = 10'd0;
    logic [5:0] band;
    logic [9:0] fine;
    logic [15:1] seg;
    logic up, dn, rail, cal_fail;
    logic [1:0] gear;

    damlock_dlf u (.clk(clk), .rst_n(rst_n), .load(load), .load_gear(2'b00), .regear(1'b0),
                   .rg_gear(2'b00), .active(1'b0), .e_q(1'b0), .fb_step(3'd1),
                   .pband(6'd32), .pfine(pfine),
                   .gstep0(8'h44), .gstep1(8'h74), .gstep2(8'h94), .gstep3(8'hB4),
                   .band(band), .fine(fine), .seg(seg), .up(up), .dn(dn), .gear(gear),
                   .rail(rail), .cal_fail(cal_fail));

    always #(T / 2.0) clk = ~clk;

    integer n_pass = 0, n_fail = 0;
    task automatic check(input bit cond, input string what);
        if (cond) n_pass = n_pass + 1;
        else begin
            n_fail = n_fail + 1;
            $display("FAIL %s (t %0.3f ns)", what, $realtime);
        end
    endtask

    // the decode written out segment by segment, apart from the RTL's
    function automatic logic [15:1] therm_ref(input integer c);
        logic [15:1] v;
        for (int k = 1; k <= 15; k++) v[k] = ((c / 64) >= k) ? 1'b1 : 1'b0;
        return v;
    endfunction

    // every change of fine or seg must fall in the time step of a rising edge
    realtime t_edge = -1.0;
    integer n_off_edge = 0, n_changes = 0;
    always @(posedge clk) t_edge = $realtime;
    always @(fine or seg) begin
        n_changes = n_changes + 1;
        if (rst_n && $realtime != t_edge) begin
            n_off_edge = n_off_edge + 1;
            $display("FAIL fine or seg changed at %0.3f ns, not at a rising edge (last %0.3f)",
                     $realtime, t_edge);
        end
    end

    integer n_bad = 0;
    task automatic load_code(input integer c);
        @(negedge clk);
        pfine = c[9:0];
        load = 1'b1;
        @(posedge clk);
        #1;
        if (fine !== c[9:0] || seg !== therm_ref(c) ||
            64 * $countones(seg) + fine[5:0] != c) begin
            n_bad = n_bad + 1;
            if (n_bad <= 5)
                $display("FAIL code %0d: fine %0d seg %b (expected %b)", c, fine, seg, therm_ref(c));
        end
    endtask

    integer c, i, j, tmp;
    integer perm[0:1023];
    integer seed = 7;
    initial begin
        #1 rst_n = 1'b0;
        #4;
        check(fine == 10'd512 && seg == therm_ref(512), "reset: fine 512, selects 1 to 8 on");
        @(negedge clk) rst_n = 1'b1;
        for (c = 0; c < 1024; c++) load_code(c);
        check(n_bad == 0, "rising order: selects and code at every code 0..1023");
        n_bad = 0;
        for (c = 1023; c >= 0; c--) load_code(c);
        check(n_bad == 0, "falling order: selects and code at every code 1023..0");
        for (i = 0; i < 1024; i++) perm[i] = i;
        for (i = 1023; i > 0; i--) begin
            j = $unsigned($random(seed)) % (i + 1);
            tmp = perm[i]; perm[i] = perm[j]; perm[j] = tmp;
        end
        n_bad = 0;
        for (i = 0; i < 1024; i++) load_code(perm[i]);
        check(n_bad == 0, "random order: selects and code at every code");
        check(n_changes > 3000, "fine and seg changed as often as the codes did");
        check(n_off_edge == 0, "fine and seg change only at rising edges");
        $display("%0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0) $fatal(1, "tb_damlock_dacsel: failures");
        $finish;
    end
endmodule
