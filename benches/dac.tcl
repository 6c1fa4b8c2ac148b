# dac.tcl: the DCO's DAC dynamics (run by signoff as bench `dac`, one corner
# a run): the carry kick and the proportional step's settling, on the DCO
# loaded by its real next stages (benches/lib/dco.tcl: the core's own tap
# loads and wires, bias from the bias cell, every control from a kit
# inverter pair sized as the logic's output driver, 50 ps edges).
#
# The band: dco::find_codes for 1.2 GHz at the corner (the band whose fine
# mid-scale is nearest 1.2 GHz; five short transients); its fine gain
# kfine, Hz a code, from codes 384 and 640 of that band (find_codes'
# hz_per_lsb), which straddle the carries read here.
#
# Figures (benches/measure.py carry_kicks, step_settle_pct, least):
#   carry_kick_lsb      the worst by magnitude of carry_kick_256_lsb, _512
#                       and _768 (printed signed): the mean frequency with
#                       the fine code toggled once a reference period across
#                       the carry into that code, against the two codes
#                       held, in fine LSB
#   prop_settle_pct     the lower of prop_settle_00_pct and
#                       prop_settle_11_pct: the gear's up step 8 to 20 ns
#                       after it, share of the same step held 200 ns, each
#                       against a run without the step
#   prop_step_11_ppm    the gear-11 step held 200 ns, ppm of f
#   kdac_fine_ppm       kfine, ppm of f; band_1g2 the band
#   carry_alt_pct       the worse by magnitude of carry_alt_31_pct and
#                       carry_alt_63_pct (those printed signed): the fine code
#                       toggled 31 <-> 32, then 63 <-> 64, once a reference
#                       period, against a run that holds 31, then 63, on
#                       the same timeline; each 20 ns window's phase gained
#                       against the held code (carry_phase_C_wK_ps, window
#                       K of toggle C, the first at the upper code), and
#                       how far each window's alternation (the phase it
#                       gains on the window before it, signed by its code)
#                       departs from one LSB's phase (kfine x 20 ns over
#                       the held run's f): the worst window, in % (0 when
#                       every change hands over as one LSB; RV-16,
#                       docs/notes/dco-dac-carry-timing.md)
# The rows hold at every corner; the range rows' temperature ends are the
# dco bench's (docs/notes/dco-dac-dump.md gives this bench's figures at
# ss and ff at -40 and 125 C from `signoff sim ... dac --at temp=...`).

source [file join [file dirname [file normalize [info script]]] lib dco.tcl]

lassign [dco::bench_corner] hdr net dir vdd root cenv

set ends [dco::ends $hdr $net $root $dir $vdd]
set codes [dco::find_codes $hdr $net $root $dir 1.2e9 $ends]
set best [dict get $codes band]
set kfine [dict get $codes hz_per_lsb]
set p [dco::period $ends $best]

# DAC dynamics (docs/notes/dco-dac-dump.md), at the same band: six runs of
# 207 or 227 ns and the two carry-alternation runs of 209 ns (those first),
# two at a time (as DAMLOCK_SPICE_JOBS allows).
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
set tmx_alt [expr {$p / 100.0}]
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
# Carry alternation (RV-16): two runs of 209 ns, the toggled and the held.
# Toggled: t0 at 31, then 32 31 32 31 (four 20 ns windows, read), 63
# (20 ns, not read: both runs change 31 -> 63 at the same time), 64 63 64
# 63 (read), then 2 ns so that the edges span the last window; held: 31,
# then 63, on that timeline. Step limit T/100: the halving test on this
# toggle window (tt, band 51, benches/dev/carry_toggle.tcl;
# docs/notes/dco-dac-carry-timing.md) moved single windows by up to
# 0.26 ps (0.14 LSB) from T/50 to T/100, and by at most 0.016 ps (under
# 0.01 LSB, 0.8 points of departure) from T/100 to T/200.
set alts {32 64}
set nalt 4
proc alt_run {kind} {
    global best t0 alts nalt
    set segs [list [list $best [expr {[lindex $alts 0] - 1}] 0 0 0]]
    set dwell [list $t0]
    set win {}
    set t $t0
    foreach c $alts {
        if {$c != [lindex $alts 0]} {
            lappend segs [list $best [expr {$c - 1}] 0 0 0]; lappend dwell 20e-9
            set t [expr {$t + 20e-9}]
        }
        for {set k 0} {$k < $nalt} {incr k} {
            set x [expr {($kind eq "toggled" && $k % 2 == 0) ? $c : $c - 1}]
            lappend segs [list $best $x 0 0 0]; lappend dwell 20e-9
            lappend win [list $t [expr {$t + 20e-9}]]
            set t [expr {$t + 20e-9}]
        }
    }
    lappend segs [lindex $segs end]; lappend dwell 2e-9
    return [list $segs $dwell $win]
}
set altjobs {}
foreach kind {toggled held} {
    lassign [alt_run $kind] segs dwell awin
    lappend altjobs [dco::start_windows $hdr $net $root $dir dac_alt_$kind $segs $dwell $awin $tmx_alt $vdd]
}
set altwr {}
foreach j $altjobs {
    bench::ngspice_wait [lindex $j 1]
    set wr [lindex $j 0 2]
    if {![file exists $wr]} { bench::fail "[lindex $j 0 0] wrote no waveform" }
    lappend altwr $wr
}
set altfig {}
for {set i 0} {$i < [llength $alts]} {incr i} {
    set c [lindex $alts $i]
    set wf [file join $dir dac_alt_$c.win]
    set f [open $wf w]
    foreach w [lrange $awin [expr {$i * $nalt}] [expr {($i + 1) * $nalt - 1}]] { puts $f [format "%.9e %.9e" {*}$w] }
    close $f
    set hl {}
    for {set k 0} {$k < $nalt} {incr k} { lappend hl [expr {$k % 2 == 0 ? 1 : 0}] }
    set out [split [bench::measure alternation {*}$altwr --col v(t1p) --col2 v(t1n) \
        --windows $wf --high [join $hl ,] --lsb $kfine] "\n"]
    if {[llength $out] != 3 || [llength [lindex $out 2]] != $nalt} {
        bench::fail "alternation of [expr {$c - 1}] <-> $c: unexpected output '$out'"
    }
    lassign $out worst deps phs
    lappend altfig [expr {$c - 1}] $worst $phs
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

bench::figure band_1g2 $best
bench::figure kdac_fine_ppm [expr {$kfine / [dict get $codes f_meas] * 1e6}]
bench::figure carry_kick_lsb [expr {abs($kick)}]
bench::figure carry_kick_256_lsb $k256
bench::figure carry_kick_512_lsb $k512
bench::figure carry_kick_768_lsb $k768
bench::figure prop_settle_pct $settle
bench::figure prop_settle_00_pct $set00
bench::figure prop_settle_11_pct $set11
bench::figure prop_step_11_ppm [expr {($s1h - $ref) / $ref * 1e6}]
set alt_worst 0.0
foreach {c worst phs} $altfig {
    if {abs($worst) > abs($alt_worst)} { set alt_worst $worst }
}
bench::figure carry_alt_pct [expr {abs($alt_worst)}]
foreach {c worst phs} $altfig {
    bench::figure carry_alt_${c}_pct $worst
    set k 0
    foreach x $phs { bench::figure carry_phase_${c}_w${k}_ps [expr {$x * 1e12}]; incr k }
}
