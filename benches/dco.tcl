# dco.tcl: the DCO bench (run by signoff as bench `dco`, one corner a run).
#
# The DCO, loaded by its real next stages (benches/lib/dco.tcl: the taps
# carry damlock_core's own tap loads, its subcircuit dco_taps: cml_div2 and
# cml2cmos plus a dummy dco_rx on t1, dco_rx -> tspc_div2 and a tap_dummy
# on t2, dco_rx -> outbuf -> 500 fF and a tap_dummy on t3, with the core's
# wire estimates; bias from the bias cell, every control from a kit
# inverter pair), runs every band at fine code 0 and at 1023.
# Each sweep is four transients (16 bands each), one ngspice process each,
# the two sweeps' runs two at a time; the band code steps through the
# bands (the bank settles in under 0.4 ns) and each step's frequency is
# read from t1p/t1n's crossings over at least two periods at its end.
# Bands read soon after a group's start carry the DCO's start drift
# (docs/notes/dco-settling.md): the steps next to bands 16, 32 and 48 read
# up to about 0.45 points off at tt.
#
# Figures: f_low_ghz, f_high_ghz (all bands, all fine codes),
# overlap_pct (smallest overlap of adjacent bands' fine ranges, share of
# the band step), max_step_pct (largest band step, % of f),
# kdco_fine_ppm (fine LSB gain of the band nearest 1.2 GHz, over its full
# fine range, ppm of f), prop_track_ppm (gear-00 proportional step at
# that band, fine mid-scale: half of f(up) - f(dn), ppm of f) and
# drift_pct (that band at fine 512, run at -40 and at 125 C: the change
# |f(125) - f(-40)| as a share of f at this run's own temperature, %;
# benches/measure.py drift_pct). The DAC's dynamics are bench dac's
# (benches/dac.tcl), which runs at the corners alone, not at the range
# rows' temperature ends.

source [file join [file dirname [file normalize [info script]]] lib dco.tcl]

lassign [dco::bench_corner] hdr net dir vdd root cenv

# The corner's ends at fine mid-scale give each band's expected period.
set ends [dco::ends $hdr $net $root $dir $vdd]

# One group of a sweep: fine code `fine`, bands b0..b1 in one transient
# with its own time step (T/50 of its fastest band). `slow` scales the
# expected period for fine code 0 (below mid-scale). Starts the run and
# returns it (dco::finish_segments gives its frequencies).
proc start_group {fine slow b0 b1} {
    global hdr net root dir vdd ends
    set segs {}; set dwell {}; set win {}
    for {set b $b0} {$b <= $b1} {incr b} {
        set p [expr {$slow * [dco::period $ends $b]}]
        lappend segs [list $b $fine 0 0 0]
        set settle [expr {($b == $b0) ? $dco::t_start : $dco::t_band}]
        lappend dwell [expr {$settle + 3.2 * $p}]
        lappend win [expr {3.1 * $p}]
    }
    # T/50 of the group's fastest band at this fine code (fine 1023 runs
    # about 4.5 % above mid-scale, fine 0 about 4.5 % below)
    set tmax [expr {0.95 * $slow * [dco::period $ends $b1] / 50.0}]
    return [dco::start_segments $hdr $net $root $dir dco_f${fine}_b$b0 \
        $segs $dwell $win $tmax $vdd]
}

# The two sweeps (fine 0 and fine 1023), bands in groups of 16; the two
# sweeps' runs of a group go at once, two ngspice processes (one thread
# each), so that the bench keeps within its time at ff.
set lows {}; set highs {}
foreach {b0 b1} {0 15 16 31 32 47 48 63} {
    set r0 [start_group 0 1.10 $b0 $b1]
    set r1 [start_group 1023 1.0 $b0 $b1]
    lappend lows {*}[dco::finish_segments $r0]
    lappend highs {*}[dco::finish_segments $r1]
}

# Figures from the 128 frequencies (benches/measure.py's band functions).
set script {
import sys
sys.path.insert(0, sys.argv[1])
import measure as m
n = len(sys.argv[2:]) // 2
lo = [float(x) for x in sys.argv[2:2 + n]]
hi = [float(x) for x in sys.argv[2 + n:]]
if n != 64 or len(hi) != 64:
    raise m.MeasureError("need 64 lows and 64 highs")
print(min(lo + hi), max(lo + hi), m.overlap_pct(lo, hi), m.max_step_pct(lo, hi))
}
if {[catch {exec python3 -c $script [file join $root benches] {*}$lows {*}$highs 2>@1} out]} {
    bench::fail "band figures: $out"
}
lassign $out f_low f_high overlap step
set f [open [file join $dir dco_bands.txt] w]
puts $f "# band f_fine0_hz f_fine1023_hz"
for {set b 0} {$b < 64} {incr b} { puts $f "$b [lindex $lows $b] [lindex $highs $b]" }
close $f

# The band whose fine range centre is nearest 1.2 GHz: its fine LSB gain,
# and the gear-00 proportional step at its fine mid-scale.
set best -1
for {set b 0} {$b < 64} {incr b} {
    set c [expr {([lindex $lows $b] + [lindex $highs $b]) / 2.0}]
    if {$best < 0 || abs($c - 1.2e9) < abs($bc - 1.2e9)} { set best $b; set bc $c }
}
set kfine [expr {([lindex $highs $best] - [lindex $lows $best]) / 1023.0}]
set p [dco::period $ends $best]
# up and dn in two transients with the same timeline, read in the same
# window after 27 ns of running (the two at once): the slow drift after
# the start (docs/notes/dco-settling.md, larger than this step) is the
# same in both and cancels; an up-dn-up sequence in one transient did not
# cancel it at ss
set runs {}
foreach {u d} {1 0 0 1} {
    lappend runs [dco::start_segments $hdr $net $root $dir dco_prop_u$u \
        [list [list $best 512 $u $d 0]] [list [expr {$dco::t_start + 20e-9 + 8 * $p}]] \
        [list [expr {8 * $p}]] [expr {$p / 50.0}] $vdd]
}
set fud {}
foreach r $runs { lappend fud [lindex [dco::finish_segments $r] 0] }
lassign $fud fup fdn
set prop [expr {($fup - $fdn) / ($fup + $fdn) * 1e6}]
if {!($prop > 0)} { bench::fail "up (f = $fup Hz) does not raise f above dn (f = $fdn Hz)" }

# drift_pct: the same band at fine 512, each temperature in its own short
# run from a copy of the corner's header with its .temp line changed (the
# models, supply and netlist are the corner's); all read in the same
# window after the start, so the start drift (docs/notes/dco-settling.md)
# is alike in each and cancels. At -40 and 125 C, and at this run's own
# temperature unless it is one of those; two runs at once.
proc header_at {hdr dir temp} {
    set f [open $hdr]; set text [read $f]; close $f
    set n [regsub -all -line {^\s*\.temp\s+\S+\s*$} $text ".temp $temp" text]
    if {$n != 1} { bench::fail "$hdr has $n .temp lines, not one: cannot set the temperature" }
    set path [file join $dir header_t$temp.spice]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}
set t_run [dict get $cenv temp]
if {![string is double -strict $t_run]} { bench::fail "run temperature '$t_run' is not a number" }
set dtemps {-40 125}
if {abs($t_run + 40) > 0.01 && abs($t_run - 125) > 0.01} { lappend dtemps $t_run }
set dwell [list [expr {$dco::t_start + 10e-9 + 8 * $p}]]
set win [list [expr {8 * $p}]]
set fdrift [dict create]
set pending {}
foreach t $dtemps {
    set h [expr {$t == $t_run ? $hdr : [header_at $hdr $dir $t]}]
    set tag [string map {- m . p} $t]
    lappend pending $t [dco::start_segments $h $net $root $dir dco_drift_t$tag \
        [list [list $best 512 0 0 0]] $dwell $win [expr {$p / 50.0}] $vdd]
    if {[llength $pending] == 4} {
        foreach {tt r} $pending { dict set fdrift $tt [lindex [dco::finish_segments $r] 0] }
        set pending {}
    }
}
foreach {tt r} $pending { dict set fdrift $tt [lindex [dco::finish_segments $r] 0] }
set f_ref [expr {abs($t_run + 40) <= 0.01 ? [dict get $fdrift -40] :
    (abs($t_run - 125) <= 0.01 ? [dict get $fdrift 125] : [dict get $fdrift $t_run])}]
set drift [bench::measure drift --values [dict get $fdrift -40] [dict get $fdrift 125] $f_ref]
set f [open [file join $dir dco_drift.txt] w]
puts $f "# band $best fine 512: temperature (C) and f (Hz); run temperature $t_run C"
foreach t $dtemps { puts $f "$t [dict get $fdrift $t]" }
close $f

bench::figure f_low_ghz [expr {$f_low / 1e9}]
bench::figure f_high_ghz [expr {$f_high / 1e9}]
bench::figure overlap_pct $overlap
bench::figure max_step_pct $step
bench::figure kdco_fine_ppm [expr {$kfine / $bc * 1e6}]
bench::figure prop_track_ppm $prop
bench::figure drift_pct $drift
