`timescale 1ns/1ps
// damlock_dlf: digital loop filter with gears and a first-order sigma-delta,
// ref_clk domain.
//
// e_q is the detector decision (1: fb first, slow down), captured on the
// falling edge of ref_clk before this block sees it. A decision d is -1 for
// e_q=1 and +1 for e_q=0.
// Gear 00 (tracking): one update a cycle: up/dn = sign(d) for that cycle,
//   integral += step0 * d.
// Gears 11, 10, 01 (acquisition): one update every R cycles on the sum S of
//   R decisions: up/dn = sign(S) held for the R cycles, integral += step * S
//   (no proportional action when S = 0). After SC_SHIFT3 (gear 11),
//   SC_SHIFT2 (10) or SC_SHIFT1 (01) sign changes of S within the gear, the
//   gear steps down one (11 -> 10 -> 01 -> 00) at the update where the sign
//   changed. The counts give the integral time to settle within the next
//   gear's proportional reach before it shifts.
// Integral: 10 integer bits (the fine code) and F fractional bits, saturating
// at both ends. fine = integer part + carry of a first-order sigma-delta
// (error feedback) on the fractional bits, at f_ref. The code of the
// decision captured at the falling edge is at the output after the next
// rising edge (half a reference period).
// DAC selects: seg[k] = (fine[9:6] >= k), k = 1..15, the thermometer decode
// of the code's top four bits, taken from fine_nxt and registered beside
// fine, so the DAC's 15 selects and fine[5:0] all change on the same edge
// from flops (the DAC adds 64 units a select and the binary LSBs).
// Steps from registers: {exp[7:4], mant[3:0]}: step = mant << exp, in units
// of 2^-F fine LSB.
// Rail: integer part at 0 or 1023 (rail: lock is never claimed there).
// Hop zone: integer part within RAIL_ZONE codes of an end (acquisition
// steps keep knocking the integral a few codes off the rail). After
// RAIL_CYC consecutive active cycles in a hop zone the band hops one step
// toward that end, the integral goes to mid-scale and the
// ladder restarts at gear 11 (mid-scale in the next band can be further from
// the target than the gear-10 reach); on the end band cal_fail is set
// instead.
// Cycle-slip aid: while active, fb_step (fb edges counted in the last
// reference cycle, sampled half a period from the fb edges in lock) must be
// 1. A cycle with none (the DCO fell a cycle behind) adds SLIP = 4 * R *
// gear-11 step to the integral and drives up for that cycle; one with k >= 2
// subtracts (k-1) * SLIP and drives dn. Either puts the ladder back to gear
// 11: a bang-bang decision carries no frequency sign once the phase slips.
// load: integral = {pfine, 0}, band = pband, gear = load_gear, all else
// cleared (pband and pfine are the codes to load: the preset registers, or
// the band search's codes while it runs).
// regear (relock after a loss of reference): gear = rg_gear, the update
// sums, sign-change and rail counts cleared; integral, band and cal_fail
// held, up = dn = 0. It also sets quick: the integral held through the
// holdover is the frequency the loop had, so the relock's ladder shifts
// after SC_RELOCK sign changes in every gear. A slip, a band hop or a
// load clears quick (the counts above apply again).
// Phase-only relock: trk is set by an active cycle in gear 00 (the ladder
// has settled the integral on the loop's frequency) and cleared by a load,
// a slip or a band hop. A regear with trk set also sets ponly: in gears 10
// and 01 the integral then holds (proportional action only, the frequency
// held through the holdover is kept) and each gear shifts after SC_PHASE
// sign changes of S, the second zero crossing of the phase: without the
// integral there is nothing to settle but the phase. In gear 00 the
// integral runs again. A slip, a band hop or a load clears ponly.
// Neither load, regear nor active: integral and gear held, up = dn = 0.
module damlock_dlf #(
    parameter int RST_BAND = 32,     // codes at reset: the preset registers' reset values
    parameter int RST_FINE = 512,
    parameter int F        = 10,
    parameter int R        = 4,
    parameter int SC_SHIFT1 = 16,    // sign changes to leave gear 01
    parameter int SC_SHIFT2 = 16,    // ... gear 10
    parameter int SC_SHIFT3 = 8,     // ... gear 11
    parameter int SC_RELOCK = 6,     // ... any gear while quick (relock)
    parameter int SC_PHASE  = 2,     // ... gears 10 and 01 while ponly (phase-only relock)
    parameter int RAIL_CYC = 64,
    parameter int RAIL_ZONE = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [1:0] load_gear,
    input  logic       regear,
    input  logic [1:0] rg_gear,
    input  logic       active,
    input  logic       e_q,
    input  logic [2:0] fb_step,
    input  logic [5:0] pband,
    input  logic [9:0] pfine,
    input  logic [7:0] gstep0,
    input  logic [7:0] gstep1,
    input  logic [7:0] gstep2,
    input  logic [7:0] gstep3,
    output logic [5:0] band,
    output logic [9:0] fine,
    output logic [15:1] seg,
    output logic       up,
    output logic       dn,
    output logic [1:0] gear,
    output logic       rail,
    output logic       cal_fail
);
    localparam int IW = 10 + F;
    localparam logic [IW-1:0] I_MAX = {IW{1'b1}};
    localparam logic [IW-1:0] I_MID = {1'b1, {(IW-1){1'b0}}};

    logic [IW-1:0] integ, integ_nxt;
    logic [F-1:0]  sd, sd_nxt;
    logic [9:0]    fine_nxt;
    logic [15:1]   seg_nxt;
    logic [5:0]    band_nxt;
    logic [1:0]    gear_nxt;
    logic          up_nxt, dn_nxt;
    logic [3:0]    rcnt, rcnt_nxt;
    logic signed [4:0] acc, acc_nxt;
    logic          last_sgn, last_sgn_nxt, last_vld, last_vld_nxt;
    logic [4:0]    scnt, scnt_nxt;
    logic [4:0]    sc_lim;
    logic          quick, quick_nxt;
    logic          trk, trk_nxt, ponly, ponly_nxt;
    logic          i_hold;           // ponly in gear 10 or 01: the integral holds
    logic [7:0]    railcnt, railcnt_nxt;
    logic          cal_fail_nxt;

    // current gear's integral step
    logic [7:0]  gsel;
    logic [18:0] step;
    always_comb begin
        case (gear)
            2'b00:   gsel = gstep0;
            2'b01:   gsel = gstep1;
            2'b10:   gsel = gstep2;
            default: gsel = gstep3;
        endcase
    end
    assign step = 19'(gsel[3:0]) << gsel[7:4];
    // slip step: R * gear-11 step, per slipped cycle
    logic [21:0] slip_step;
    logic [21:0] slip_mag;
    assign slip_step = (22'(gstep3[3:0]) << gstep3[7:4]) * 22'(R);
    assign slip_mag  = (fb_step == 3'd0) ? slip_step : slip_step * 22'(fb_step - 3'd1);
    assign i_hold = ponly && (gear != 2'b00);
    always_comb begin
        if (i_hold) sc_lim = 5'(SC_PHASE - 1);
        else if (quick) sc_lim = 5'(SC_RELOCK - 1);
        else begin
            case (gear)
                2'b11:   sc_lim = 5'(SC_SHIFT3 - 1);
                2'b10:   sc_lim = 5'(SC_SHIFT2 - 1);
                default: sc_lim = 5'(SC_SHIFT1 - 1);
            endcase
        end
    end

    // saturating integral arithmetic
    function automatic logic [IW-1:0] sat_add(input logic [IW-1:0] a, input logic [21:0] m);
        logic [IW+2:0] t;
        t = {3'b0, a} + (IW+3)'(m);
        return (t > {3'b0, I_MAX}) ? I_MAX : IW'(t);
    endfunction
    function automatic logic [IW-1:0] sat_sub(input logic [IW-1:0] a, input logic [21:0] m);
        return ((IW+3)'(a) < (IW+3)'(m)) ? '0 : a - IW'(m);
    endfunction

    // decision and update sum
    logic signed [4:0] d;
    logic signed [4:0] s;         // sum used at an update
    logic              upd;
    logic [3:0]        s_mag;
    logic [21:0]       mag;
    logic [IW-1:0]     i_add;
    logic              rail_hi, rail_lo, zone_hi, zone_lo;
    logic [9:0]        i_int;
    logic [F:0]        sd_sum;
    logic [10:0]       fine_sum;

    assign d       = e_q ? -5'sd1 : 5'sd1;
    assign i_int   = integ[IW-1:F];
    assign rail_hi = (i_int == 10'h3FF);
    assign rail_lo = (i_int == 10'h000);
    assign rail    = rail_hi || rail_lo;
    assign zone_hi = (i_int >= 10'(1023 - RAIL_ZONE));
    assign zone_lo = (i_int <= 10'(RAIL_ZONE));

    always_comb begin
        integ_nxt    = integ;
        band_nxt     = band;
        gear_nxt     = gear;
        up_nxt       = 1'b0;
        dn_nxt       = 1'b0;
        rcnt_nxt     = rcnt;
        acc_nxt      = acc;
        last_sgn_nxt = last_sgn;
        last_vld_nxt = last_vld;
        scnt_nxt     = scnt;
        railcnt_nxt  = railcnt;
        cal_fail_nxt = cal_fail;
        quick_nxt    = quick;
        trk_nxt      = trk;
        ponly_nxt    = ponly;
        upd          = 1'b0;
        s            = 5'sd0;
        s_mag        = 4'd0;
        mag          = 22'd0;
        i_add        = integ;

        if (load) begin
            integ_nxt    = {pfine, {F{1'b0}}};
            band_nxt     = pband;
            gear_nxt     = load_gear;
            rcnt_nxt     = 4'd0;
            acc_nxt      = 5'sd0;
            last_vld_nxt = 1'b0;
            last_sgn_nxt = 1'b0;
            scnt_nxt     = 5'd0;
            railcnt_nxt  = 8'd0;
            cal_fail_nxt = 1'b0;
            quick_nxt    = 1'b0;
            trk_nxt      = 1'b0;
            ponly_nxt    = 1'b0;
        end else if (regear) begin
            quick_nxt    = 1'b1;
            ponly_nxt    = trk;
            gear_nxt     = rg_gear;
            rcnt_nxt     = 4'd0;
            acc_nxt      = 5'sd0;
            last_vld_nxt = 1'b0;
            last_sgn_nxt = 1'b0;
            scnt_nxt     = 5'd0;
            railcnt_nxt  = 8'd0;
        end else if (active && fb_step != 3'd1) begin
            // ---- cycle slip: frequency aid, back to gear 11 ----
            if (fb_step == 3'd0) begin
                i_add = sat_add(integ, slip_mag);
                up_nxt = 1'b1;
            end else begin
                i_add = sat_sub(integ, slip_mag);
                dn_nxt = 1'b1;
            end
            integ_nxt    = i_add;
            gear_nxt     = 2'b11;
            quick_nxt    = 1'b0;
            trk_nxt      = 1'b0;
            ponly_nxt    = 1'b0;
            rcnt_nxt     = 4'd0;
            acc_nxt      = 5'sd0;
            last_vld_nxt = 1'b0;
            scnt_nxt     = 5'd0;
        end else if (active) begin
            // ---- decision accumulation ----
            if (gear == 2'b00) begin
                upd = 1'b1;
                s   = d;
                trk_nxt = 1'b1;
            end else begin
                up_nxt = up;      // hold the proportional output
                dn_nxt = dn;
                if (rcnt >= 4'(R - 1)) begin
                    upd      = 1'b1;
                    s        = acc + d;
                    acc_nxt  = 5'sd0;
                    rcnt_nxt = 4'd0;
                end else begin
                    acc_nxt  = acc + d;
                    rcnt_nxt = rcnt + 4'd1;
                end
            end

            // ---- update: integral, proportional, gear ----
            if (upd) begin
                s_mag = (s < 0) ? 4'(-s) : 4'(s);
                mag   = 22'(step) * 22'(s_mag);
                if (s > 0) begin
                    i_add = sat_add(integ, mag);
                end else if (s < 0) begin
                    i_add = sat_sub(integ, mag);
                end
                if (!i_hold) integ_nxt = i_add;
                up_nxt    = (s > 0);
                dn_nxt    = (s < 0);
                if (gear != 2'b00 && s != 0) begin
                    last_sgn_nxt = (s > 0);
                    last_vld_nxt = 1'b1;
                    if (last_vld && ((s > 0) != last_sgn)) begin
                        if (scnt >= sc_lim) begin
                            gear_nxt = gear - 2'b01;
                            scnt_nxt = 5'd0;
                            acc_nxt  = 5'sd0;
                            rcnt_nxt = 4'd0;
                        end else begin
                            scnt_nxt = scnt + 5'd1;
                        end
                    end
                end
            end

            // ---- rail: band hop or cal_fail ----
            if (zone_hi || zone_lo) begin
                if (railcnt >= 8'(RAIL_CYC - 1)) begin
                    railcnt_nxt = 8'd0;
                    if (zone_hi && band != 6'd63) begin
                        band_nxt  = band + 6'd1;
                        integ_nxt = I_MID;
                        gear_nxt  = 2'b11;
                        quick_nxt = 1'b0;
                        trk_nxt   = 1'b0;
                        ponly_nxt = 1'b0;
                        acc_nxt   = 5'sd0;
                        rcnt_nxt  = 4'd0;
                        scnt_nxt  = 5'd0;
                        last_vld_nxt = 1'b0;
                    end else if (zone_lo && band != 6'd0) begin
                        band_nxt  = band - 6'd1;
                        integ_nxt = I_MID;
                        gear_nxt  = 2'b11;
                        quick_nxt = 1'b0;
                        trk_nxt   = 1'b0;
                        ponly_nxt = 1'b0;
                        acc_nxt   = 5'sd0;
                        rcnt_nxt  = 4'd0;
                        scnt_nxt  = 5'd0;
                        last_vld_nxt = 1'b0;
                    end else begin
                        cal_fail_nxt = 1'b1;
                    end
                end else begin
                    railcnt_nxt = railcnt + 8'd1;
                end
            end else begin
                railcnt_nxt = 8'd0;
            end
        end
    end

    // ---- first-order sigma-delta on the fractional bits ----
    assign sd_sum   = {1'b0, sd} + {1'b0, integ_nxt[F-1:0]};
    assign sd_nxt   = load ? '0 : sd_sum[F-1:0];
    assign fine_sum = {1'b0, integ_nxt[IW-1:F]} + 11'(load ? 1'b0 : sd_sum[F]);
    assign fine_nxt = fine_sum[10] ? 10'h3FF : fine_sum[9:0];

    // ---- thermometer decode of fine's top four bits for the DAC ----
    function automatic logic [15:1] therm(input logic [3:0] t);
        logic [15:1] v;
        for (int k = 1; k <= 15; k++) v[k] = (t >= 4'(k));
        return v;
    endfunction
    assign seg_nxt = therm(fine_nxt[9:6]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ    <= {10'(RST_FINE), {F{1'b0}}};
            sd       <= '0;
            fine     <= 10'(RST_FINE);
            seg      <= therm(4'(RST_FINE >> 6));
            band     <= 6'(RST_BAND);
            gear     <= 2'b00;
            up       <= 1'b0;
            dn       <= 1'b0;
            rcnt     <= 4'd0;
            acc      <= 5'sd0;
            last_sgn <= 1'b0;
            last_vld <= 1'b0;
            scnt     <= 5'd0;
            railcnt  <= 8'd0;
            cal_fail <= 1'b0;
            quick    <= 1'b0;
            trk      <= 1'b0;
            ponly    <= 1'b0;
        end else begin
            integ    <= integ_nxt;
            sd       <= sd_nxt;
            fine     <= fine_nxt;
            seg      <= seg_nxt;
            band     <= band_nxt;
            gear     <= gear_nxt;
            up       <= up_nxt;
            dn       <= dn_nxt;
            rcnt     <= rcnt_nxt;
            acc      <= acc_nxt;
            last_sgn <= last_sgn_nxt;
            last_vld <= last_vld_nxt;
            scnt     <= scnt_nxt;
            railcnt  <= railcnt_nxt;
            cal_fail <= cal_fail_nxt;
            quick    <= quick_nxt;
            trk      <= trk_nxt;
            ponly    <= ponly_nxt;
        end
    end

`ifndef SYNTHESIS
    always @(posedge clk) begin
        if (rst_n && !load && active) begin
            if (gear_nxt != gear)
                $display("DAMLOCK GEAR %0d band %0d fine %0d t %0.6e", gear_nxt, band_nxt,
                         integ_nxt[IW-1:F], $realtime * 1.0e-9);
            if (band_nxt != band)
                $display("DAMLOCK BANDHOP band %0d t %0.6e", band_nxt, $realtime * 1.0e-9);
            if (cal_fail_nxt && !cal_fail)
                $display("DAMLOCK CALFAIL band %0d t %0.6e", band, $realtime * 1.0e-9);
        end
    end
`endif
endmodule
