# txclk.tcl: the forwarded clock's bench (run by signoff as bench `txclk`,
# one corner and temperature a run): does the pin clk_out, and the TSPC
# fallback's clock cmos_b, follow the ring at the frequencies the loop runs?
#
# The DCO with the core's tap loads as the dco bench has them
# (benches/lib/dco.tcl: cml_div2 -> cml2cmos, the three dco_rx, tap_dummy,
# the TSPC fallback, outbuf -> 500 fF on clk_out, with the core's wire
# estimates), here with the clock mux on cmos_a and cmos_b as well; bias
# from the bias cell; every code and control from a kit inverter pair
# (about 1 kOhm, 50 ps edges). Two transients:
#   CML mode   tspc_en 0, cml_pd 0: clk_out against the ring
#   TSPC mode  tspc_en 1, sel_tspc 1, cml_pd 1 (as the logic leaves them in
#              TSPC_PD): clk_out against the ring, and cmos_b against
#              half the ring
# In each, the codes step through four segments: the bands whose fine
# mid-scale is nearest 0.8, 1.0 and 1.2 GHz at fine 512 (from the corner's
# band 0 and band 63 ends, dco::ends, 1/f linear in the band code), then
# the highest code a 1.2 GHz lock can reach: the next band up (the band
# search may pick either), fine 1023, up with gear 11 (the largest
# proportional step). Each segment's window is its last 8 estimated ring
# periods; the ring's frequency is read from t3p/t3n's crossings, the
# outputs' from their rising crossings of VDD/2 (benches/measure.py
# follow; fewer than three output edges in a window is an output that
# does not follow: 100 %).
#
# Figures: clkout_err_pct (the worst window of both runs: 100 |f_clk_out /
# f_ring - 1|) and tspc_err_pct (TSPC run: 100 |2 f_cmos_b / f_ring - 1|).
# Table: txclk.txt in the run's folder, a line a window.
# Cost: one ends run (16 simulated ns) and two runs of about 50 simulated
# ns, at T/50 of the fastest segment, at most 10 ps.

source [file join [file dirname [file normalize [info script]]] lib dco.tcl]

lassign [dco::bench_corner] hdr net dir vdd root cenv

set ends [dco::ends $hdr $net $root $dir $vdd]
lassign $ends p0 p63

# The band whose fine mid-scale period is nearest 1/f (the ends' line).
proc band_for {f} {
    global p0 p63
    set b [expr {int(round(63.0 * (1.0 / $f - $p0) / ($p63 - $p0)))}]
    return [expr {max(0, min(63, $b))}]
}
set b08 [band_for 0.8e9]
set b10 [band_for 1.0e9]
set b12 [band_for 1.2e9]
set btop [expr {min(63, $b12 + 1)}]
# {band fine up dn gear} and the expected period (fine 1023 runs about
# 4.5 % above mid-scale, the proportional step adds well under 1 %)
set segs [list [list $b08 512 0 0 0] [list $b10 512 0 0 0] [list $b12 512 0 0 0] \
    [list $btop 1023 1 0 3]]
set pers [list [dco::period $ends $b08] [dco::period $ends $b10] [dco::period $ends $b12] \
    [expr {[dco::period $ends $btop] / 1.05}]]

# dwell: the start (or 1 ns after a code change, for the ring, receivers
# and dividers to settle) then the window of 8 periods
set starts {}; set windows {}; set t 0.0
foreach p $pers {
    lappend starts $t
    set t [expr {$t + (($t == 0.0) ? $dco::t_start : 1.0e-9) + 8.0 * $p}]
    lappend windows [list [expr {$t - 8.0 * $p}] $t]
}
set tstop $t
set tmax [expr {min(10e-12, [tcl::mathfunc::min {*}$pers] / 50.0)}]
set wf [file join $dir txclk.win]
set f [open $wf w]
foreach w $windows { puts $f [format "%.9e %.9e" {*}$w] }
close $f

set jobs {}
foreach mode {cml tspc} tspc {0 1} {
    set wr [file join $dir txclk_$mode.txt]
    file delete -force $wr
    set deck [file join $dir txclk_$mode.spice]
    set f [open $deck w]
    puts $f [dco::deck $hdr $net $root $segs $starts $tstop $tmax $wr $vdd \
        [dict create tspc $tspc mux 1 vecs {v(t3p) v(t3n) v(clk_out) v(cmos_b)}]]
    close $f
    lappend jobs $mode $wr [bench::ngspice_start $deck [file join $dir txclk_$mode.log]]
}

# each mode's rows {f_ring f_out err}: clk_out in both, cmos_b in TSPC
proc follow {wr col div} {
    global wf vdd
    if {![file exists $wr]} { bench::fail "$wr was not written" }
    set out [bench::measure follow $wr --col v(t3p) --col2 v(t3n) --out-col $col \
        --out-level [expr {$vdd / 2.0}] --windows $wf --div $div]
    set lines [split $out "\n"]
    if {[llength $lines] != 5} { bench::fail "follow on $wr ($col): [llength $lines] lines, not 5" }
    return [lrange $lines 1 end]
}
set clk_worst {}
set tab [open [file join $dir txclk.txt] w]
puts $tab "# mode output band fine up gear f_ring_hz f_out_hz err_pct (output against the ring; cmos_b against half of it)"
foreach {mode wr job} $jobs {
    bench::ngspice_wait $job
    set cols [list clk_out 1]
    if {$mode eq "tspc"} { lappend cols cmos_b 2 }
    foreach {col div} $cols {
        foreach seg $segs row [follow $wr v($col) $div] {
            lassign $seg band fine up dn gear
            lassign $row fr fo err
            puts $tab [format "%s %s %d %d %d %d %.6e %.6e %.4f" $mode $col $band $fine $up $gear $fr $fo $err]
            if {$col eq "clk_out"} { lappend clk_worst $err } else { lappend tspc_worst $err }
        }
    }
}
close $tab

bench::figure clkout_err_pct [tcl::mathfunc::max {*}$clk_worst]
bench::figure tspc_err_pct [tcl::mathfunc::max {*}$tspc_worst]
