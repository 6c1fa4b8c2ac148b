# model: the loop model's input figures measured on transistors at the
# signoff corner, written as the model's figures file, and the model run on
# it (bench `model`, one corner a run).
#
# Every figure comes from this bench's own short ngspice runs (one thread
# each, at most two at once: benches/lib/model.tcl); nothing is read from
# another bench or from a cache. Runs, with their simulated time at tt:
#
#  ends       the DCO loaded by its real next stages (benches/lib/dco.tcl:
#             damlock_core's own tap loads, bias cell, controls through
#             the logic's output driver): band 0 and 63 at fine 512, the
#             period estimate of each band for the sweeps' windows (20 ns)
#  sweep_f0, sweep_f1023  the same deck, one transient a fine code (0 or
#             1023): after the start, every band 0..63 in turn (0.4 ns to
#             settle, then read over 3.1 estimated periods), with a
#             reference segment (band 32 at the same fine code) first,
#             after every 16 bands and last. The DCO drifts after its
#             start (docs/notes/dco-settling.md); each band's reading is
#             divided by the drift the reference segments show (linear
#             between them, benches/model_measure.py drift_correct), so
#             the table reads as at the run's end (about 300 ns each)
#  prop_gG_up, prop_gG_dn (G = 0..3)  the DCO at band b12 (the band whose
#             fine range centre is nearest 1.2 GHz), fine 512, gear G, at
#             rest to 10 ns; then up (or dn) rises (the driver's input
#             crosses VDD/2 25 ps after 10 ns) and holds for 21 ns, a
#             reference period and 1 ns. Each pair's (f_up - f_dn) /
#             (f_up + f_dn) over 8..21 ns after the step is the gear's
#             proportional step; gear 11's phase difference over 8..20 ns
#             gives the control delay (model_measure.py step_delay) (31 ns
#             each)
#  dividers   damlock_core whole (benches/lib/model.tcl mb::core_deck)
#             at b12, fine 512, N = 24: the DCO's tap t1 -> CML /2 ->
#             cml2cmos -> clkmux -> TSPC /2 -> div456 -> fb at the
#             detector, traced edge by edge (model_measure.py
#             chain_delay) for the fb edges after 15 ns (52 ns)
#  selfosc    damlock_core in SELFOSC: DCO stopped, hold rising at 2 ns,
#             M = 6; the CML's output frequency over 15..45 ns (45 ns)
#  det_cal, det_1..det_5  the detector fed by its real fb driver (TSPC /2
#             and div456 with the core's loads, mb::det_deck) against a
#             PWL reference (100 ps edges, 50 Ohm): det_cal finds fb's
#             edges; each search run places the reference at chosen
#             offsets (fb - ref_in at the pins) after a warm-up cycle, and
#             the bracket of the flip point narrows from [-300, +100] ps
#             to under 0.5 ps (5 runs of 3 to 5 test cycles, in an order
#             that makes most decisions change); the last run adds the
#             bracket's centre +-2 ps (50 + 2 x 119 + 3 x 79 ns)
#
# Sum about 1500 simulated ns (615 to 694 s of one thread at tt, ss and
# ff, with other runs beside them); the costs measured on this machine are in
# docs/notes/ci-budget.md and docs/notes/model-bench.md.
#
# Figures file ($SIGNOFF_DIR/figures.toml, model/figures.py's format): the
# band table as measured (64 bands, no interpolation), the proportional
# steps, the detector's flip point and decision delay, the dividers'
# delay, the control delay, the CML's self-oscillation, k (K_RESET in
# rtl/damlock_k.svh), f_ref = 50 MHz; the detector's random jitter is the
# assumed 2 ps (its noise is not simulated). Then `python3 -m model
# figures.toml`; its figures are printed under their own names
# (coldstart_us, relock_us, ...), after the measured ones:
#   f_low_ghz, f_high_ghz   lowest and highest of the band table
#   drift_pct               the largest drift a sweep's reference showed
#   band_1g2                b12
#   prop_g00_ppm .. prop_g11_ppm   proportional steps
#   ctrl_delay_ns           driver input to the new frequency (gear 11 up/dn)
#   ctrl_settle_pct         how far the step is from settled in its fit
#                           window: the slopes of its two halves, their
#                           difference as a share
#   div_delay_ns            t1 edge to fb at the detector
#   det_offset_ps, det_delay_ns    flip point, worst decision delay
#   f_osc_ghz               CML self-oscillation
#   cost_cpu_s, cost_sim_ns  the runs' summed wall time (one thread each)
#                           and simulated time
# Exits 1 if a run fails, a measurement is missing or garbled, or the model
# exits non-zero.

set here [file dirname [file normalize [info script]]]
source [file join $here lib model.tcl]

set E [bench::corner]
set dir [dict get $E dir]
set vdd [dict get $E vdd]
set corner [dict get $E corner]
set process [expr {[info exists ::env(SIGNOFF_PROCESS)] ? $::env(SIGNOFF_PROCESS) : $corner}]
set hdr [dict get $E hdr]
set net [dict get $E net]
set root $bench::root
file mkdir $dir
cd $dir
set cfg [dict create hdr $hdr net $net dir $dir vdd $vdd corner $corner]
set T1 {v(t1p)-v(t1n)}
set fref 50e6
set f12 1.2e9

# results of the tasks
array set R {}

# ---------------------------------------------------------------- k
proc read_k {} {
    set path [file join $bench::root rtl damlock_k.svh]
    if {![file readable $path]} { bench::fail "$path is missing" }
    set fh [open $path]; set text [read $fh]; close $fh
    if {![regexp {localparam\s+logic\s*\[7:0\]\s*K_RESET\s*=\s*8'd([0-9]+)\s*;} $text -> q]} {
        bench::fail "$path holds no K_RESET = 8'dNN"
    }
    scan $q %d q
    if {$q < 1 || $q > 255} { bench::fail "K_RESET $q is out of range" }
    return $q
}

# Write a DCO deck (benches/lib/dco.tcl) of segments and run it in the pool.
# Returns the run {deck log wave windows name count}.
proc dco_run {name segs dwell win tmax} {
    global hdr net root dir vdd
    set run [dco::write_segments $hdr $net $root $dir $name $segs $dwell $win $tmax $vdd]
    set t 0.0
    foreach d $dwell { set t [expr {$t + $d}] }
    mb::run [lindex $run 0] [lindex $run 1] $t
    if {![file exists [lindex $run 2]]} { bench::fail "$name wrote no waveform" }
    return $run
}

# ---------------------------------------------------------------- DCO tasks
set task_ends {
    global R
    set run [dco_run ends {{0 512 0 0 0} {63 512 0 0 0}} \
        [list [expr {$dco::t_start + 9.0e-9}] 3.4e-9] {9.0e-9 3.0e-9} 12e-12]
    set f [dco::read_segments $run]
    set R(ends) [list [expr {1.0 / [lindex $f 0]}] [expr {1.0 / [lindex $f 1]}]]
}

# One sweep at fine code F: reference (band 32), bands 0..15, reference,
# ..., bands 48..63, reference. slow: the estimated period's scale at F.
proc sweep {F slow} {
    global R T1 vdd
    while {![info exists R(ends)]} { yield }
    set segs {}; set dwell {}; set win {}; set refs {}
    set pmin 1.0
    # the order: reference, bands 0..15, reference, ..., bands 48..63, reference
    set order {}
    foreach g {0 16 32 48} {
        lappend order ref
        for {set b $g} {$b < $g + 16} {incr b} { lappend order $b }
    }
    lappend order ref
    foreach o $order {
        set b [expr {$o eq "ref" ? 32 : $o}]
        set p [expr {$slow * [dco::period $R(ends) $b]}]
        set pmin [expr {min($pmin, $p)}]
        if {$o eq "ref"} { lappend refs [llength $segs] }
        lappend segs [list $b $F 0 0 0]
        lappend dwell [expr {([llength $dwell] == 0 ? $dco::t_start : $dco::t_band) + 3.2 * $p}]
        lappend win [expr {3.1 * $p}]
    }
    set run [dco_run sweep_f$F $segs $dwell $win [expr {0.95 * $pmin / 50.0}]]
    set out [mb::measure sweep [lindex $run 2] --signal $T1 --vdd $vdd \
        --windows [lindex $run 3] --refs [join $refs ,]]
    set lines [split $out \n]
    if {[llength $lines] != 2 || [llength [lindex $lines 0]] != 64} {
        bench::fail "sweep at fine $F: garbled measurement '$out'"
    }
    set R(sweep$F) [lindex $lines 0]
    set R(drift$F) [lindex $lines 1]
}
set task_sweep0 { sweep 0 1.06 }
set task_sweep1023 { sweep 1023 0.97 }

# b12: the band whose fine range centre is nearest 1.2 GHz
proc band12 {} {
    global R f12
    while {![info exists R(sweep0)] || ![info exists R(sweep1023)]} { yield }
    set best -1
    for {set b 0} {$b < 64} {incr b} {
        set c [expr {([lindex $R(sweep0) $b] + [lindex $R(sweep1023) $b]) / 2.0}]
        if {$best < 0 || abs($c - $f12) < abs($bc - $f12)} { set best $b; set bc $c }
    }
    return $best
}

# The proportional pairs, one a gear: the DCO at rest (up = dn = 0) at
# that gear to 10 ns, then up (or dn) rises and holds for 20 ns, one
# reference period. The step is read over its last 12 ns, 8 to 20 ns after
# the control's edge: the step as it stands within the reference period in
# which the logic holds it. (At ss the step keeps growing for tens of ns
# after that, docs/notes/model-bench.md; a settled reading would overstate
# what one period of up or dn does.) Gear 11's pair also gives the control
# delay.
set t_step 10e-9
proc prop_pair {g} {
    global R T1 vdd t_step
    set b [band12]
    set p [expr {1.0 / $::f12}]
    set runs {}
    foreach {u d} {1 0 0 1} {
        set segs [list [list $b 512 0 0 $g] [list $b 512 $u $d $g]]
        lappend runs [dco_run prop_g${g}_[expr {$u ? "up" : "dn"}] $segs [list $t_step 21e-9] \
            {5e-9 13e-9} [expr {$p / 50.0}]]
    }
    lassign $runs ru rd
    set steps [mb::measure prop [lindex $ru 2] [lindex $rd 2] --signal $T1 --vdd $vdd --windows [lindex $ru 3]]
    if {[llength $steps] != 2} { bench::fail "prop gear $g: garbled '$steps'" }
    # the first window is before the step: both runs alike
    if {abs([lindex $steps 0]) > 1e-6} { bench::fail "prop gear $g: the runs differ before the step" }
    set R(prop$g) [lindex $steps 1]
    if {$g == 3} {
        # the control delay: driver input crossing VDD/2 (25 ps into its
        # 50 ps edge) to the new frequency, the line fitted over the same
        # 8 to 20 ns after the step: the delay that gives the measured
        # phase at the next reference edge. At ss the DCO is still
        # creeping there (its slope grows about 10 % over the span); the
        # bench fails past 20 %
        set ts [expr {$t_step + 25e-12}]
        set out [mb::measure step [lindex $ru 2] [lindex $rd 2] --signal $T1 --vdd $vdd \
            --t-step $ts --from [expr {$t_step + 8e-9}] --to [expr {$t_step + 20e-9}] --settle-tol 0.2]
        if {[llength $out] != 4} { bench::fail "control delay: garbled '$out'" }
        set R(ctrl) [lindex $out 0]
        set R(ctrl_settle) [lindex $out 3]
    }
}
set task_prop3 { prop_pair 3 }
set task_prop2 { prop_pair 2 }
set task_prop1 { prop_pair 1 }
set task_prop0 { prop_pair 0 }

# ---------------------------------------------------------------- core tasks
# Static controls of the core as the logic drives them in START/TRACK (or
# SELFOSC), and the DCO codes.
proc core_ctl {band fine dco_en hold} {
    set ctl [mb::code_sched [list [list $band $fine 0 0 0]] {0}]
    dict set ctl dco_en $dco_en
    dict set ctl hold $hold
    foreach n {tspc_en sel_tspc cml_pd msel0 stall} { dict set ctl $n {{0 0}} }
    dict set ctl msel1 {{0 1}}
    dict set ctl bias_en {{0 1}}
    # the clock mux leaves reset as the logic leaves IDLE
    dict set ctl mux_rst_n {{0 0} {1e-9 1}}
    return $ctl
}

set task_dividers {
    global R cfg dir vdd
    set b [band12]
    set tstop 52e-9
    set saves {v(xcore.t1p) v(xcore.t1n) v(xcore.xtaps.cp) v(xcore.xtaps.cn) v(xcore.cmos_a) v(xcore.ymux) v(clk_q) v(fb)}
    set wr [file join $dir dividers.txt]
    file delete -force $wr
    mb::write dividers.sp [mb::core_deck $cfg "dividers' delay, band $b fine 512, N = 24" \
        [core_ctl $b 512 {{0 0} {0.2e-9 1}} {{0 0}}] {} $tstop [expr {1.0 / $::f12 / 50.0}] $saves $wr]
    mb::run dividers.sp dividers.log $tstop
    # polarities: t1 falling -> CML out rising -> cmos_a, ymux, clk_q, fb
    # rising (development run at tt); a wrong polarity fails the trace
    set out [mb::measure chain $wr --vdd $vdd --out v(fb) rise --from 15e-9 \
        --stage v(clk_q) rise --stage v(xcore.ymux) rise --stage v(xcore.cmos_a) rise \
        --stage {v(xcore.xtaps.cp)-v(xcore.xtaps.cn)} rise --stage {v(xcore.t1p)-v(xcore.t1n)} fall]
    if {[llength $out] != 8} { bench::fail "dividers: garbled '$out'" }
    lassign $out mean lo hi
    if {$hi - $lo > 5e-12} { bench::fail "dividers: the delay moves by [expr {($hi - $lo) * 1e12}] ps between fb edges" }
    set R(div) $mean
    set R(div_steps) [lrange $out 3 end]
}

set task_selfosc {
    global R cfg dir vdd
    set tstop 45e-9
    set wr [file join $dir selfosc.txt]
    file delete -force $wr
    mb::write selfosc.sp [mb::core_deck $cfg "CML self-oscillation (SELFOSC: DCO stopped, hold = 1, M = 6)" \
        [core_ctl 32 512 {{0 0}} {{0 0} {2e-9 1}}] {} $tstop 10e-12 \
        {v(xcore.xtaps.cp) v(xcore.xtaps.cn)} $wr]
    mb::run selfosc.sp selfosc.log $tstop
    mb::write selfosc.win "15e-9 30e-9\n30e-9 45e-9\n15e-9 45e-9"
    set fs [mb::measure freqs $wr --signal {v(xcore.xtaps.cp)-v(xcore.xtaps.cn)} --vdd $vdd --windows selfosc.win]
    if {[llength $fs] != 3} { bench::fail "selfosc: garbled '$fs'" }
    lassign $fs fa fb f
    if {abs($fa - $fb) > 1e-3 * $f} { bench::fail "selfosc: not settled ($fa Hz, then $fb Hz)" }
    set R(fosc) $f
}

# ---------------------------------------------------------------- detector
set tper 20e-9        ;# fb's period: 12 periods of the 600 MHz clock
proc det_run {name offs} {
    # offs: the warm-up offset first, then the test offsets; cycle k's
    # reference edge is placed at fb edge k less offs[k]
    global R cfg dir vdd tper
    set rises {}
    set k 0
    foreach o $offs {
        lappend rises [expr {$R(fb0) + $k * $tper - $o - $R(refdly)}]
        incr k
    }
    set tstop [expr {[lindex $rises end] + 10.6e-9}]
    set ref [bench::pwl_clock $rises $tper 100e-12 $vdd]
    set wr [file join $dir $name.txt]
    file delete -force $wr
    mb::write $name.sp [mb::det_deck $cfg "detector, run $name" $ref $tstop 5e-12 \
        {v(ref_in) v(fb) v(ref_clk) v(early)} $wr]
    mb::run $name.sp $name.log $tstop
    set out [mb::measure detector $wr --vdd $vdd --n [llength $offs]]
    set cyc {}
    foreach line [split $out \n] {
        if {[lindex $line 0] ne "C" || [llength $line] != 5} { bench::fail "$name: garbled line '$line'" }
        lappend cyc [lrange $line 2 4]
    }
    if {[llength $cyc] != [llength $offs]} { bench::fail "$name: [llength $cyc] cycles for [llength $offs]" }
    # test cycles: at their targets within 1 ps
    set f [open det_cycles.txt a]
    foreach c [lrange $cyc 1 end] o [lrange $offs 1 end] {
        lassign $c off bit dl
        if {abs($off - $o) > 1e-12} { close $f; bench::fail "$name: offset $off s, target $o s" }
        puts $f "$off $bit $dl"
        puts stderr [format "model: %s offset %.3f ps early %s delay %s" $name [expr {$off * 1e12}] $bit \
            [expr {$dl eq "H" ? "held" : [format "%.3f ns" [expr {$dl * 1e9}]]}]]
    }
    close $f
}

set task_detector {
    global R cfg dir vdd tper
    file delete -force det_cycles.txt
    # calibration (50 ns: fb rises first 8 to 21 ns after the start, by
    # corner and clock): fb's edges and the reference pin's lag behind the start
    # of its source's edge
    set tstop 50e-9
    set wr [file join $dir det_cal.txt]
    file delete -force $wr
    mb::write det_cal.sp [mb::det_deck $cfg "detector, calibration" \
        [bench::pwl_clock {5e-9 25e-9} $tper 100e-12 $vdd] $tstop 5e-12 {v(ref_in) v(fb)} $wr]
    mb::run det_cal.sp det_cal.log $tstop
    set fb [bench::measure edges $wr --col v(fb) --level [expr {$vdd / 2.0}]]
    set rf [bench::measure edges $wr --col v(ref_in) --level [expr {$vdd / 2.0}]]
    if {[llength $rf] != 2} { bench::fail "detector calibration: [llength $rf] reference edges, not 2" }
    set R(refdly) [expr {[lindex $rf 0] - 5e-9}]
    set R(fb0) ""
    foreach a [lrange $fb 0 end-1] b [lrange $fb 1 end] {
        if {abs($b - $a - $tper) < 1e-12} { set R(fb0) $a; break }
    }
    if {$R(fb0) eq ""} { bench::fail "detector calibration: no two fb edges $tper s apart in '$fb'" }

    # the search
    det_run det_1 {-400e-12 100e-12 -300e-12 0 -200e-12 -100e-12}
    for {set r 2} {$r <= 5} {incr r} {
        lassign [mb::measure flip det_cycles.txt --no-delay] lo hi
        set w [expr {$hi - $lo}]
        set offs [list 300e-12 [expr {$lo + $w / 4}] [expr {$lo + 3 * $w / 4}] [expr {$lo + $w / 2}]]
        if {$r == 5} { lappend offs [expr {$lo + $w / 2 - 2e-12}] [expr {$lo + $w / 2 + 2e-12}] }
        det_run det_$r $offs
    }
    set out [mb::measure flip det_cycles.txt --min-dist 1e-12]
    if {[llength $out] != 3} { bench::fail "detector: garbled '$out'" }
    lassign $out lo hi dl
    if {$hi - $lo > 1e-12} { bench::fail "detector: the flip point's bracket is still [expr {($hi - $lo) * 1e12}] ps wide" }
    set R(offset) [expr {($lo + $hi) / 2.0}]
    set R(det_delay) $dl
}

# ---------------------------------------------------------------- run
set t_bench [clock milliseconds]
mb::go [list detector $task_detector ends $task_ends sweep0 $task_sweep0 sweep1023 $task_sweep1023 \
    selfosc $task_selfosc prop3 $task_prop3 prop2 $task_prop2 prop1 $task_prop1 prop0 $task_prop0 \
    dividers $task_dividers]

# ---------------------------------------------------------------- figures file
set k [read_k]
set lows $R(sweep0)
set highs $R(sweep1023)
set b12 [band12]
set drift [expr {max($R(drift0), $R(drift1023))}]
set prop [list $R(prop0) $R(prop1) $R(prop2) $R(prop3)]
set cmd "signoff sim signoff/damlock.toml model --corner $corner"
set V {}
lappend V "corner $corner"
lappend V "head damlock loop model: input figures at corner $corner (process $process, $vdd V,\
 [dict get $E temp] C), schematic with the core's estimated wire loads, measured on transistors by\
 benches/model.tcl (`$cmd`); generated, do not edit. Units: Hz and s."
lappend V "f_ref_hz $fref"
lappend V "note f_ref_hz The reference the specification sets (50 MHz)."
lappend V "f_fine0_hz $lows"
lappend V "note f_fine0_hz Frequency of each band (0 first) at fine 0 and at fine 1023, every band\
 measured (no interpolation): runs sweep_f0 and sweep_f1023, the DCO loaded by the core's own taps\
 (dco_taps, 500 fF on clk_out), bias from the bias cell, controls through the logic's output driver;\
 each band read over 3.1 periods 0.4 ns after its band change, and divided by the start drift that\
 the reference segments (band 32 at the same fine code, first, after every 16 bands and last)\
 showed, so the table reads as at the run's end, about 0.3 us after the DCO's start. Largest drift\
 of a reference reading from its last: [format %.3f [expr {$drift * 100}]] %."
lappend V "f_fine1023_hz $highs"
lappend V "note f_fine1023_hz Run sweep_f1023, as above."
lappend V "prop_step $prop"
lappend V "note prop_step Proportional step of up (dn the same, negative) as a share of f, gears\
 00, 01, 10, 11: (f_up - f_dn) / (f_up + f_dn) at band $b12 (its fine range centre nearest 1.2 GHz),\
 fine 512, read 8 to 21 ns after up (or dn) rose from rest, the step within the reference period\
 that holds it: run pairs prop_gG_up and prop_gG_dn (G = 0 to 3), one timeline a pair."
lappend V "offset_s $R(offset)"
lappend V "note offset_s fb minus ref_in at the detector's pins (VDD/2) where the decision flips,\
 fb from its real driver (div456 after the TSPC /2, the core's 25 fF; its own slow edge) and\
 ref_in with 100 ps edges behind 50 Ohm: runs det_cal, det_1 to det_5 (the bracket under 1 ps,\
 the flip point its centre)."
lappend V "decision_delay_s $R(det_delay)"
lappend V "note decision_delay_s Reference edge to early settled (within 10 % of the rail), worst\
 over the cycles of runs det_1 to det_5 whose decision changed and whose offset lies 1 ps or\
 more from the flip point (det_5 places two 2 ps either side of its bracket's centre)."
lappend V "jitter_rms_s 2.0e-12"
lappend V "note jitter_rms_s rms of fb - ref at the detector, a cycle, white: assumed, an input\
 estimate and not a simulation. The plan sets the tracking step (about 1 ps) to half the detector's\
 rms, so 2 ps; the detector's noise (ISF, .noise) is not simulated yet."
lappend V "delay_s $R(div)"
lappend V "note delay_s DCO edge (t1, falling) to fb rising at the detector through the CML /2,\
 cml2cmos, clkmux, TSPC /2 and div456: run dividers, damlock_core whole at band $b12, fine 512, N =\
 24, each fb edge after 15 ns traced back stage by stage (div456, TSPC /2, clkmux, cml2cmos,\
 CML /2: [join [lmap x $R(div_steps) {format %.1f [expr {$x * 1e12}]}] {, }] ps)."
lappend V "ctrl_delay_s $R(ctrl)"
lappend V "note ctrl_delay_s The logic's output (its driver's input crossing VDD/2) to the DCO's new\
 frequency: the pure delay that leaves the same phase as the measured step (up or dn at gear 11,\
 through the driver, the DAC and vtop's pole), fitted from 8 ns after the step to the next\
 reference edge, 20 ns after it (slopes of the fit's two halves [format %.1f [expr {$R(ctrl_settle) * 100}]] % apart),\
 runs prop_g3_up and prop_g3_dn. The logic's own\
 clock-to-output (ref_clk edge to its output flop) is not in it: the logic has no transistor\
 netlist yet."
lappend V "k_q26 $k"
lappend V "note k_q26 k, Q2.6: the register's reset value K_RESET in rtl/damlock_k.svh (fitted at tt\
 by benches/fit_k.tcl)."
lappend V "f_osc_hz $R(fosc)"
lappend V "note f_osc_hz CML self-oscillation, its output (cp - cn), 15 to 45 ns after hold rises:\
 run selfosc, damlock_core whole in SELFOSC (DCO stopped, hold = 1, M = 6)."
mb::write measured.txt [join $V \n]
mb::measure toml measured.txt figures.toml

# ---------------------------------------------------------------- the model
cd $root
if {[catch {exec python3 -m model [file join $dir figures.toml] 2>@1} mout]} {
    bench::fail "the model failed on figures.toml: $mout"
}
set mfig {}
foreach line [split [string trim $mout] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> n v]} {
        if {![string is double -strict $v]} { bench::fail "the model printed '$line'" }
        lappend mfig $n $v
    } elseif {![string match "damlock behavioural loop model*" $line]} {
        bench::fail "the model printed an unknown line '$line'"
    }
}
foreach n {coldstart_us relock_us} {
    if {![dict exists $mfig $n]} { bench::fail "the model printed no $n" }
}

# ---------------------------------------------------------------- print
set csim 0.0; set ccpu 0.0
foreach c $mb::cost {
    lassign $c name ns s
    puts stderr [format "model: run %-14s %7.1f ns %7.1f s of one thread" $name $ns $s]
    set csim [expr {$csim + $ns}]; set ccpu [expr {$ccpu + $s}]
}
puts stderr [format "model: bench wall %.1f s" [expr {([clock milliseconds] - $t_bench) / 1000.0}]]
puts stderr "model: figures file [file join $dir figures.toml]"
bench::figure f_low_ghz [expr {[tcl::mathfunc::min {*}$lows] / 1e9}]
bench::figure f_high_ghz [expr {[tcl::mathfunc::max {*}$highs] / 1e9}]
bench::figure drift_pct [expr {$drift * 100}]
bench::figure band_1g2 $b12
foreach g {00 01 10 11} x $prop { bench::figure prop_g${g}_ppm [expr {$x * 1e6}] }
bench::figure ctrl_delay_ns [expr {$R(ctrl) * 1e9}]
bench::figure ctrl_settle_pct [expr {$R(ctrl_settle) * 100}]
bench::figure div_delay_ns [expr {$R(div) * 1e9}]
bench::figure det_offset_ps [expr {$R(offset) * 1e12}]
bench::figure det_delay_ns [expr {$R(det_delay) * 1e9}]
bench::figure f_osc_ghz [expr {$R(fosc) / 1e9}]
bench::figure cost_sim_ns $csim
bench::figure cost_cpu_s $ccpu
foreach {n v} $mfig { puts "$n = $v" }
