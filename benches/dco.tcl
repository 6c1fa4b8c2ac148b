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
# fine range, ppm of f) and prop_track_ppm (gear-00 proportional step at
# that band, fine mid-scale: half of f(up) - f(dn), ppm of f).
# DAC dynamics at that band (docs/notes/dco-dac-dump.md): carry_kick_lsb
# (the worst by magnitude of carry_kick_256_lsb, _512 and _768, signed:
# the mean frequency with the fine code toggled once a reference period
# across the carry into that code, against the two codes held, in fine
# LSB), prop_settle_pct (the lower of prop_settle_00_pct and
# prop_settle_11_pct: the step 8 to 20 ns after it, share of the same step
# held 200 ns) and prop_step_11_ppm (the gear-11 step held, ppm of f).

source [file join [file dirname [file normalize [info script]]] lib dco.tcl]

set cenv [bench::corner]
set hdr [dict get $cenv hdr]
set net [dict get $cenv net]
set dir [dict get $cenv dir]
set vdd [dict get $cenv vdd]
set root $bench::root
file mkdir $dir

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

# DAC dynamics (docs/notes/dco-dac-dump.md), at the same band: six runs of
# 207 or 227 ns, two at a time.
# Carries: the fine code toggles once a reference period (20 ns) across
# 255 <-> 256, then 511 <-> 512, then 767 <-> 768 (60 ns each: c, c - 1, c),
# against two runs that hold c - 1 and c on the same timeline; each carry
# is read over [20, 60] ns of its part (codes c - 1 and c, 20 ns each), the
# same window in all three runs, so the start drift cancels. The kick is
# the toggled run's mean frequency against the mean of the two held, in
# fine LSB of this band (kfine); the row takes the worst by magnitude.
set t0 [expr {$dco::t_start + 20e-9}]
# Time step: T/50 for the carries (a kick of 1 LSB is about 4 ps of phase
# in a 40 ns window); T/100 for the steps, read in 12 ns windows, where a
# gear-00 step is 75 to 150 ppm: at T/50 the difference of the two runs
# wandered by 5 to 10 ppm from window to window at tt and ff (the ring's
# phase carries the integration error once the step size varies; at
# T/100 the step stays at its limit and the difference holds within 0.5
# ppm; docs/notes/dco-dac-dump.md)
set tmx_carry [expr {$p / 50.0}]
set tmx_step [expr {$p / 100.0}]
set carries {256 512 768}
proc carry_run {kind} {
    global best t0 carries
    set c0 [lindex $carries 0]
    set first [expr {($kind eq "high") ? $c0 : $c0 - 1}]
    set segs [list [list $best $first 0 0 0]]
    set dwell [list $t0]
    foreach c $carries {
        foreach code [list $c [expr {$c - 1}] $c] {
            switch -- $kind {
                toggled { set x $code }
                low     { set x [expr {$c - 1}] }
                high    { set x $c }
            }
            lappend segs [list $best $x 0 0 0]
            lappend dwell 20e-9
        }
    }
    return [list $segs $dwell]
}
set cwin {}
for {set k 0} {$k < [llength $carries]} {incr k} {
    set a [expr {$t0 + 60e-9 * $k + 20e-9}]
    lappend cwin [list $a [expr {$a + 40e-9}]]
}
# Proportional steps at fine 512: a run without a step (gear 00: at rest
# the DAC's current does not depend on the gear), and up from t0 with
# gear 00 and with gear 11, held 200 ns; each read 8 to 20 ns after the
# step and 188 to 200 ns after it.
set pwin [list [list [expr {$t0 + 8e-9}] [expr {$t0 + 20e-9}]] \
              [list [expr {$t0 + 188e-9}] [expr {$t0 + 200e-9}]]]
proc prop_run {up gear} {
    global best t0
    return [list [list [list $best 512 0 0 $gear] [list $best 512 $up 0 $gear]] [list $t0 200e-9]]
}
set jobs {}
set dacf {}
foreach {name spec win tmx} [list \
        dac_carry_tog [carry_run toggled] $cwin $tmx_carry  dac_carry_low [carry_run low] $cwin $tmx_carry \
        dac_carry_high [carry_run high] $cwin $tmx_carry    dac_step_ref [prop_run 0 0] $pwin $tmx_step \
        dac_step_00 [prop_run 1 0] $pwin $tmx_step          dac_step_11 [prop_run 1 3] $pwin $tmx_step] {
    lassign $spec segs dwell
    lappend jobs [dco::start_windows $hdr $net $root $dir $name $segs $dwell $win $tmx $vdd]
    if {[llength $jobs] == 2} {
        foreach j $jobs { lappend dacf {*}[dco::finish_segments $j] }
        set jobs {}
    }
}
lassign $dacf tg0 tg1 tg2 lo0 lo1 lo2 hi0 hi1 hi2 re ref s0e s0h s1e s1h
set out [bench::measure carry --lsb $kfine --values $tg0 $tg1 $tg2 $lo0 $lo1 $lo2 $hi0 $hi1 $hi2]
lassign $out kick k256 k512 k768
set out [bench::measure settle --values $s0e $re $s0h $ref $s1e $re $s1h $ref]
lassign $out settle set00 set11

bench::figure f_low_ghz [expr {$f_low / 1e9}]
bench::figure f_high_ghz [expr {$f_high / 1e9}]
bench::figure overlap_pct $overlap
bench::figure max_step_pct $step
bench::figure kdco_fine_ppm [expr {$kfine / $bc * 1e6}]
bench::figure prop_track_ppm $prop
bench::figure carry_kick_lsb [expr {abs($kick)}]
bench::figure carry_kick_256_lsb $k256
bench::figure carry_kick_512_lsb $k512
bench::figure carry_kick_768_lsb $k768
bench::figure prop_settle_pct $settle
bench::figure prop_settle_00_pct $set00
bench::figure prop_settle_11_pct $set11
bench::figure prop_step_11_ppm [expr {($s1h - $ref) / $ref * 1e6}]
