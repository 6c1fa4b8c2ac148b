# rx_follow.tcl: does dco_rx follow the ring? The txclk bench's deck
# (benches/lib/dco.tcl with the clock mux: the DCO on the core's tap loads,
# 500 fF on clk_out) at any process corner, temperature and supply, with
# the codes given, in CML or TSPC mode, and optionally with another dco_rx
# (a candidate cell with the ports VDD VSS inp inn out outd) in every
# instance. Each segment runs 10 ns (the first 7 ns more, the start) and is
# read over its last 8 ns: the ring's frequency (t3p/t3n), clk_out's and
# cmos_b's (VDD/2 rising crossings; 0 with fewer than three), clk_out's
# duty, rx3's amplifier outputs ya and yb (min and max), and the mean
# current from the main supply (all but the DCO's own, which has its own
# source) over the window. A development script of
# docs/notes/dco-rx-cold-supply.md; CI does not run it.
# Usage: tclsh benches/dev/rx_follow.tcl CORNER TEMP VDD "BAND:FINE ..." [TAG [CELL [MODE]]]
#   MODE cml (default) or tspc
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join $dev::root benches lib dco.tcl]
lassign $argv c temp vdd codes tag cell mode
if {$tag eq ""} { set tag base }
if {$mode eq ""} { set mode cml }
if {$mode ni {cml tspc}} { dev::fail "mode '$mode' is not cml or tspc" }
set dir [dev::dir rx_follow_${c}_${temp}_$vdd]
set hdr [dev::header [file join $dir hdr.spice] $c $temp $vdd]
set leaves {dco_stage dco_bank dco_dac bias cml_latch cml2cmos tspc_div2 clkmux outbuf}
set net [dev::cells [file join $dir cells_$tag.spice] $leaves]
set rxfile [expr {$cell eq "" ? [file join $dev::root ip dco_rx.spice] : [file normalize $cell]}]
set f [open $rxfile]; set rx [read $f]; close $f
set f [open $net a]; puts $f $rx; close $f
set segs {}; set starts {}; set wins {}; set t 0.0
foreach cf $codes {
    lassign [split $cf :] b fine
    lappend segs [list $b $fine 0 0 0]
    lappend starts $t
    set t [expr {$t + (($t == 0.0) ? 17e-9 : 10e-9)}]
    lappend wins [list [expr {$t - 8e-9}] $t]
}
set wr [file join $dir $tag.txt]
set vecs {v(t3p) v(t3n) v(clk_out) v(cmos_b) v(xtaps.xrx3.ya) v(xtaps.xrx3.yb) i(vdd)}
set deck [file join $dir $tag.spice]
set f [open $deck w]
puts $f [dco::deck $hdr $net $dev::root $segs $starts $t 10e-12 $wr $vdd \
    [dict create tspc [expr {$mode eq "tspc"}] mux 1 vecs $vecs]]
close $f
dev::ngspice $deck
set script {
import sys
import numpy as np
sys.path.insert(0, sys.argv[1])
import measure as m
cols = m.read_wrdata(sys.argv[2])
vdd = float(sys.argv[3])
wins = [(float(a), float(b)) for a, b in zip(sys.argv[4::2], sys.argv[5::2])]
t = cols["time"]
ring = m.crossings(t, m.column(cols, "v(t3p)") - m.column(cols, "v(t3n)"), 0.0)
co = m.column(cols, "v(clk_out)")
rows = m.follow_errors(ring, m.crossings(t, co, vdd / 2), wins, 1)
rb = m.follow_errors(ring, m.crossings(t, m.column(cols, "v(cmos_b)"), vdd / 2), wins, 2)
print("f_ring_GHz f_clk_GHz err_pct f_cmosb_GHz errb_pct duty_pct ya_min ya_max yb_min yb_max i_mA")
for (a, b), r, q in zip(wins, rows, rb):
    sel = (t >= a) & (t <= b)
    try:
        rs = m.crossings(t[sel], co[sel], vdd / 2, "rise")
        fs = m.crossings(t[sel], co[sel], vdd / 2, "fall")
        d = m.duty_pct(rs, fs)
    except m.MeasureError:
        d = float("nan")
    ya = m.column(cols, "v(xtaps.xrx3.ya)")[sel]
    yb = m.column(cols, "v(xtaps.xrx3.yb)")[sel]
    tt = t[sel]
    i = -np.trapezoid(m.column(cols, "i(vdd)")[sel], tt) / (tt[-1] - tt[0]) * 1e3
    print(f"{r[0]/1e9:.4f} {r[1]/1e9:.4f} {r[2]:.2f} {q[1]/1e9:.4f} {q[2]:.2f} {d:.2f} "
          f"{ya.min():.3f} {ya.max():.3f} {yb.min():.3f} {yb.max():.3f} {i:.3f}")
}
set wl {}
foreach w $wins { lappend wl {*}$w }
if {[catch {exec python3 -c $script [file join $dev::root benches] $wr $vdd {*}$wl 2>@1} out]} { dev::fail $out }
puts "$c $temp C $vdd V $mode $tag: $codes"
puts $out
