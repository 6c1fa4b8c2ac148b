#!/usr/bin/env tclsh
# loop: the closed loop on transistors at one corner, CML mode, N = 24.
#
# Every analog block is transistors (damlock_core and its leaves); the logic
# (rtl/) runs in Icarus through d_cosim; the logic's outputs reach the
# blocks through kit-inverter drivers (benches/lib/logic.tcl). Every run
# starts from the DC operating point of the state it begins in: the bias
# cell, the DCO's local bias line and the CML's coupling are settled by the
# operating point, so no run waits for the bias. The logic's outputs are 0
# at the operating point (d_cosim runs no Icarus step there), so the bits
# that are 1 in the starting state are preloaded until the logic's own
# outputs hold them (logic::deck -preload). One ngspice thread a run:
#
#  T1  tracking, first pass: START register 3 (from IDLE straight to
#      START: DCO on at the preset codes, no SELFOSC; the MODE register
#      forces CML), the DLF holding the preset. The preset band and fine
#      codes for 1.2 GHz come from a code search at the corner on the core's
#      own tap loads at a 40 ps step limit (dco::find_codes). ngspice
#      stops m_stop reference cycles after the DCO starts and measures the
#      DCO's free frequency f1 in this deck over k_free fb periods, and fb's
#      phase against ref_in at that edge. In the two-run form T1 runs at
#      run P's step limit (8 ps) with reltol 1e-4, and stops m_t1 cycles
#      after the DCO starts, its read over k_t1 fb periods.
#  T1' where T1's f1 is more than 0.1 % (f_fix_tol) from 1.2 GHz, the fine
#      code is corrected from f1 at the code search's fine gain
#      (lm::correct_fine; the bench fails if the code leaves 0..1023) and
#      T1 runs once more at it: in the two-run form that run is run P,
#      which reads the free frequency in its own START; in the whole form
#      runt1r.sp, whose f1 and phase replace T1's. Printed: both reads,
#      both codes (fine_correction_codes) and the fine gain in the core
#      from the two reads (fine_gain_core_hz).
#  T2  tracking run (a development run, DAMLOCK_LOOP_WHOLE=1; below): the same deck at the last T1's codes, with the reference's
#      period set to N / f1, so that the loop starts TRACK with no frequency
#      error (the lock is at 24 x that reference, within 0.5 % of 1.2 GHz;
#      printed as f_lock_ghz). Nothing in START depends on the reference but
#      the edge at which the logic starts the DCO (edge ks), so fb's phase
#      at edge ks + m_stop is T1's less m_stop times the period's change.
#      From that phase the reference (a PWL clock, 100 ps edges, behind 50
#      Ohm) has its edges from ks + m_stop + 1 on moved so that fb - ref_in
#      is e0_ps at TRACK's first decision. The loop then moves the phase to
#      its lock point: that is the phase step whose response is measured.
#      It tracks until the error has held (benches/lib/loopmeas.tcl
#      lm::track_stop: the run pauses a quarter period into each tracking cycle and
#      reads that cycle's error; it has held when each of hold_cycles
#      errors lies within hold_frac of the step about their mean), then
#      for after_cycles more, and stops; the bench fails where no window
#      holds by TRACK's cycle cap_cycles. No other run pauses.
#  S   the two-run form's settling run, the sign-off's at every corner in
#      place of T2 (below): the detector and the logic as in the product,
#      the oscillator and dividers behavioural, fitted at the corner
#      (benches/lib/settle.tcl), at the step limit its own halving run set.
#  P   the two-run form's ten reference cycles of TRACK on transistors,
#      at the corrected code: it pauses in START after edge ks + m_stop,
#      reads the DCO's free frequency and fb's phase there, and moves the
#      reference's later edges to that frequency and to p_off_ps late of
#      run S's lock point at TRACK's first decision (lm::place); from the
#      pause on it runs at reltol 1e-5, the convergence rule's setting
#      with its 8 ps limit. The count, the sign of the correction, the power.
#  C   calibration, tt only, beside the T runs: START register 0 with the
#      bias wait at one cycle (the operating point has settled the bias),
#      SELFOSC with the product's timers (8 settling cycles, a 64-cycle
#      window: hold = 1, DCO stopped, the CML's self-oscillation counted by
#      the logic through cml2cmos, clkmux, tspc_div2 and div456), DECIDE by
#      the committed k; it stops when the DCO starts. At ss and ff the count
#      and the prediction are the cmldiv bench's.
#
# Figures of run T2, over its last 20 reference cycles:
#   phase_pp_ps  spread of (fb edge - ref edge) at the detector's inputs
#   phase_rms_ps rms of the same 20 errors about their mean
#   ratio        DCO cycles between the first and last of the last 21 ref edges, / 20
#   power_mw     mean supply power of damlock_core (the analog blocks; the
#                logic's drivers have a supply of their own)
# and of its step response (benches/measure.py step_response, from TRACK's
# first decision): phase_step_ps (fb - ref at that decision, less the lock
# point), track_step_ps (the phase the loop takes back a cycle while it
# slews), phase_step_steps, settle_cycles (cycles until |error - lock point|
# first falls to 10 % of the step) and settled_cycles (cycles from there to
# the end), hold_cycle (TRACK's cycle at which the error had held, where
# the run's stop was set) and track_cycles (TRACK's cycles run: hold_cycle
# + after_cycles). Run C prints selfosc_count (C) and mode_cml (1: DECIDE chose
# CML). phase_predict_err_ps is T2's measured phase at edge ks + m_stop less
# the phase predicted from T1 (0 when the two decks agree to that edge);
# f_lock_ghz is N over T2's (run P's) reference period, ref_offset_ppm
# that reference frequency's offset from 50 MHz (positive: faster);
# t1_offset_ppm and t1r_offset_ppm are T1's and T1''s reads' offsets from
# 1.2 GHz (in the two-run form T1''s read is run P's, p_read_offset_ppm).
# Each run's cost is printed (cost_*: wall seconds of its one
# ngspice process, simulated ns, and their ratio). runt2.txt keeps, beside
# ref_in, fb, the DCO's tap t3 and i(vdd), the DAC code's drive nets at
# damlock_core's pins (fine0..fine5, seg1..seg15, up, dn, gear0, gear1), so that T2's
# codes can be replayed cycle by cycle.
#
# The sign-off runs the two-run form at every corner (code search, T1,
# S, P; the figures above then come from run S, and ratio, power_mw and
# correction_ppm from run P): the whole transistor run T2 at the step limit
# its convergence run asks for would take some 60 minutes of one thread at
# tt (docs/notes/loop-step-limit.md). DAMLOCK_LOOP_WHOLE=1 runs T2 in place
# of S and P, at any corner, for a development run outside CI; the run
# prints that it was set. DAMLOCK_LOOP_TMAX_PS and DAMLOCK_LOOP_RELTOL set
# the step limit (ps) of the transistor loop's decks (T1, T1', T2, P) and
# ngspice's reltol (of T2's whole deck, or of run P from its pause) for a
# development run; the code search and run C stay at 40 ps and the default
# tolerance, and the run prints that they were set.

set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib dco.tcl]
source [file join $here lib logic.tcl]
source [file join $here lib loopmeas.tcl]
source [file join $here lib settle.tcl]

set E [bench::corner]
dict with E {}
set root $bench::root
cd $dir

set N 24
set fref 50e6
set Tref [expr {1.0 / $fref}]
set f_target [expr {$N * $fref}]
set edge 100e-12          ;# reference edges, 0-100 %
set rsrc 50               ;# reference source impedance, Ohm
set t0 10e-9              ;# first reference edge (edge 0)
set t_rst 5e-9            ;# the bench releases rst_n; the logic's reset ends at edge 1
# After the DCO starts from the operating point (edge 2, 50 ns) its
# frequency settles while the bias lines take up the switching blocks'
# kick-back (vbn, then the DCO's local line vbpl). With the DAC's
# regulated local line, fb's periods in the tracking runs of
# `signoff sim signoff/damlock.toml loop --corner tt,ss` at cffadfa put the
# DCO within 0.03 % of its free frequency from about 130 ns at tt and 110
# ns at ss, and it stayed there until TRACK (docs/notes/loop-runtime.md);
# before the regulated line it fell about 1 % over some 300 ns, and START
# lasted 22 cycles. START now lasts 16 cycles (the logic's own
# START_WAIT): the free frequency and the phase are read at edge 13 (270
# ns), the frequency over the k_free fb periods before it (from about 150
# ns). Single fb periods wander by 100 to 300 ppm in these decks (the
# edges' timing error at the 40 ps step); read over two periods, as
# before, the free frequency set a fine code that ran 300 ppm slow at tt
# in the whole run at c49c39c, and the loop spent its first 35 tracking
# cycles on it.
# The reference is moved five cycles before TRACK: the cycle
# it lengthens or shortens can hold two fb edges or none, which the logic's
# fb count (two flops of synchroniser, then a cycle's difference) would take
# for a slip if TRACK had begun.
set start_wait 16         ;# START cycles: TRACK's first decision is at edge ks + start_wait
set m_stop 11             ;# T1, T2: the stop, m_stop cycles after the DCO starts
set k_free 6              ;# fb periods over which T1 and T2 read the free frequency
# In the two-run form T1 reads earlier and over fewer periods: its read
# only corrects the fine code (to 0.1 %) and fits run S, and run P reads
# its own before TRACK. T1 stops m_t1 cycles after the DCO starts (edge 9,
# 190 ns) and reads over k_t1 fb periods (from about 150 ns, after the
# start's settling within 0.03 % by 110 to 130 ns); at 8 ps single fb
# periods wander by some 10 ppm, not the 100 to 300 of the 40 ps decks.
# 80 simulated ns less, about 3 minutes of one thread at 8 ps
set m_t1 7
set k_t1 2
# The tracking run's length: it ends after_cycles reference cycles after
# its error has held, each of hold_cycles errors within hold_frac of the
# step about their mean (lm::track_stop; measure.py hold_cycle makes the
# same decision from a waveform), so that the last-20 window of the lock
# row holds lock and not the settling tail, at every corner.
# settle_cycles still counts to the first 10 % crossing. On the errors of
# the whole run at 1191b46 (60 fixed cycles; phase_error.txt) the rule
# holds at cycle 19 at tt (the run would end at 39) and 31 at ss (51),
# where ss's last 20 of a fixed 48 still moved 8.4 ps at aee18ed
# (docs/notes/crossings.md). cap_cycles: the hold must come by TRACK's
# cycle 50 (the run is then at most 70 cycles), or the bench fails.
set hold_cycles 10
set hold_frac 0.1
set after_cycles 20
set cap_cycles 50
set f_lock_tol 0.005      ;# T2's reference: within 0.5 % of 50 MHz, or the bench fails
set f_fix_tol 0.001       ;# T1's read more than 0.1 % from 1.2 GHz: the fine code is corrected and T1 rerun
set so_settle 8           ;# run C: the product's SELFOSC timers
set so_win 64
set tmax 40e-12           ;# the code search's and run C's step limit: 21 steps a 1.2 GHz cycle (docs/notes/loop-runtime.md)
# The transistor loop's decks. The architecture's rule (a deck of the
# loop's kind takes the limit at which halving it moves its phase figures
# under 0.1 ps) is met at 8 ps with reltol 1e-5 and at no limit with
# ngspice's default tolerance (docs/notes/loop-step-limit.md). In the
# two-run form T1 runs at 8 ps with reltol 1e-4 (it reads a mean
# frequency at fixed codes, for the fine code's correction), and run P at
# 8 ps, at 1e-4 to its own pause five START cycles before TRACK and at
# 1e-5 from there to its end (lm::place: a tolerance set in a paused run
# acts on resume): every figure of run P comes from that part. At 8 ps
# with ngspice's default tolerance T1 stopped at ff at the reference's
# first edge after the operating point (30 ns, 'Timestep too small'; 10 ps
# the same; 1e-4 and 20 ps went on: docs/notes/loop-two-run.md). The
# development run T2 (DAMLOCK_LOOP_WHOLE=1) keeps 40 ps and the default
# tolerance.
# DAMLOCK_LOOP_TMAX_PS sets the limit of T1, T1', T2 and P, and
# DAMLOCK_LOOP_RELTOL the tolerance of T2's whole deck or of run P from its
# pause (1e-3 is ngspice's default), for development runs; the run prints
# that they were set.
set whole [expr {[info exists ::env(DAMLOCK_LOOP_WHOLE)] ? $::env(DAMLOCK_LOOP_WHOLE) : ""}]
if {$whole ni {"" 0 1}} { bench::fail "DAMLOCK_LOOP_WHOLE is '$whole': 1 runs the whole transistor chain, 0 or unset the two-run form" }
set two_run [expr {$whole eq "1" ? 0 : 1}]
if {$two_run} {
    set tmax_t 8e-12
    set reltol_t 1e-4
    set reltol_p 1e-5
} else {
    set tmax_t $tmax
    set reltol_t ""
    set reltol_p ""
}
if {[info exists ::env(DAMLOCK_LOOP_TMAX_PS)] && $::env(DAMLOCK_LOOP_TMAX_PS) ne ""} {
    set v $::env(DAMLOCK_LOOP_TMAX_PS)
    if {![string is double -strict $v] || !($v > 0 && $v <= 100)} { bench::fail "DAMLOCK_LOOP_TMAX_PS is '$v': a step limit in ps, over 0 and at most 100" }
    set tmax_t [expr {$v * 1e-12}]
    puts "DAMLOCK_LOOP_TMAX_PS=$v: the transistor loop's decks at a $v ps step limit, a development run, not the sign-off's"
}
if {[info exists ::env(DAMLOCK_LOOP_RELTOL)] && $::env(DAMLOCK_LOOP_RELTOL) ne ""} {
    set v $::env(DAMLOCK_LOOP_RELTOL)
    if {![string is double -strict $v] || !($v > 0 && $v <= 1e-3)} { bench::fail "DAMLOCK_LOOP_RELTOL is '$v': a relative tolerance over 0 and at most 1e-3" }
    if {$two_run} {
        set reltol_p $v
        puts "DAMLOCK_LOOP_RELTOL=$v: run P at reltol $v from its pause, a development run, not the sign-off's"
    } else {
        set reltol_t $v
        puts "DAMLOCK_LOOP_RELTOL=$v: the transistor loop's decks at reltol $v, a development run, not the sign-off's"
    }
}
set lvl [expr {$vdd / 2.0}]
# the phase step: fb - ref_in at the pins at TRACK's first decision. The
# loop's lock point is not at 0 there: it sits where the detector balances
# for fb's own edge (about 300 ps, 10-90 %, from div456); the
# step is measured from the lock point (phase_step_ps, lock_point_ps) and in
# tracking steps (phase_step_steps). The hold rule (within 10 % of the
# step) and step_response's slew test (the last 20 cycles' line moves
# under 10 % of the step) are both relative to the step, and T2's lock
# point at tt wanders some 14 ps over 20 cycles at the 40 ps step limit
# (RV-15): from +7 ps (a step near 50 ps at tt) T2 at tt held at cycle 20
# in one run and not by 37 in another; from +40 ps (90 ps) it held at 23
# and step_response then failed on a 13.9 ps drift of the last 20 cycles;
# from +55 ps it held at 25 at tt (step 113 ps, last 20 cycles' line
# moves 0.0 ps) and 38 at ss (125 ps, 8.6 ps), under the cap of 50
# (docs/notes/loop-hold-step.md)
set e0_ps 55.0
# the two-run form: run P's ten tracking cycles, started p_off_ps late of
# run S's lock point. Started 8 of S's tracking steps late (12 to 22 ps),
# run P split its decisions 4 up to 5 dn at tt and ss in development runs
# (docs/notes/loop-two-run.md): S's lock point and the transistors' differ
# by some 15 ps, the DCO in run P drifts 2 to 5 ps a cycle from T1's read
# over START, and fb's numerical wander at 40 ps is 5 to 14 ps a cycle, so
# a start that near the lock point is a loop in lock, with no direction to
# judge its correction by. 80 ps late is 30 to 50 tracking steps and less
# than T2's step (113 to 125 ps at tt and ss): the tracking gear holds it,
# and its decisions go up until the phase reaches lock, some 15 cycles on
set p_cycles 10
set p_off_ps 80.0
# run P's START cycles before TRACK over which the DCO's frequency is
# read: those after the reference's move (edges k_sh = ks + m_stop + 1 to
# ks + start_wait), 4; a window holding the move's edge reads the move
set p_before 4
# run S's phase step: fb 40 ps after ref_in at TRACK's first decision, a
# step of about 75 ps from ff's lock point near -34 ps. The hold rule asks
# each of 10 errors to lie within a tenth of the step of their mean; the
# bang-bang dither at ff spans about 12 ps, so from +7 ps (T2's start
# then, a 41 ps step, a band of 4.1 ps) three of five development runs
# held and two reached the cap (docs/notes/loop-two-run.md); from +40 ps
# run S held at cycle 28, its 10 errors within 3.56 ps of their mean
# against a band of 7.54 ps
set s_e0_ps 40.0
# edge indices (from edge 0 at t0): the reset synchroniser releases after
# edge 1; T runs leave IDLE for START at edge 2 (dco_en rises); run C
# leaves IDLE for BIAS at edge 2 and BIAS for SELFOSC at edge 3
set ks 2

# The clock mux is not preloaded: it sits in reset at the operating point
# (mux_rst_n = 0) and the logic releases it, as in the product, when it
# leaves IDLE. Preloaded out of reset, its retiming flops started from the
# operating point's undecided state and at ss it passed no clock at all.

# ---- preset codes at this corner: the code search on the core's tap loads
file mkdir [file join $dir dco_find]
set codes [dco::find_codes $hdr $net $root [file join $dir dco_find] $f_target {} $tmax]
set band [dict get $codes band]
set fine [dict get $codes fine]
set k_lsb [dict get $codes hz_per_lsb]
puts "preset codes: band $band fine $fine at [format %.7g [dict get $codes f_meas]] Hz, fine LSB [format %.4g $k_lsb] Hz"

# The two-run form at every corner. The architecture's rule sets the step
# limit of a deck of the loop's kind by a convergence run, and on the
# core's own window that rule is met at 8 ps with reltol 1e-5, and at no
# limit at ngspice's default tolerance (docs/notes/loop-step-limit.md):
# there the whole core costs about 3.5 times the 40 ps deck, so T2 (1300 to
# 1550 simulated ns) would take some 60 minutes of one thread at tt and
# more at ss and ff, over the 30 minutes a corner past which the
# specification's two-run form serves (docs/notes/loop-two-run.md): the
# code search and T1 as before; run S, the settling run with a
# behavioural oscillator and dividers fitted at this corner (the free
# frequency from T1's read in the core, the fine gain from the code search,
# the proportional step from two short runs of the DCO alone at the preset
# codes, fb's edges from T1's waveform) around the logic and the detector
# on transistors (benches/lib/settle.tcl), at the 10 ps limit its own
# halving run set; and run P, ten reference cycles of TRACK on
# transistors, started in lock (frequency from its own read in START,
# phase p_off_ps late of run S's lock point: lm::place), which must show
# a correction of the right
# sign and give the count and the power. Each figure names its run in the
# log. DAMLOCK_LOOP_WHOLE=1 in the environment runs the whole transistor
# chain (T2) instead, for a development run outside CI: signoff's command
# for the bench does not set it; the run prints that it was set.
if {!$two_run} {
    puts "DAMLOCK_LOOP_WHOLE=1: the whole transistor chain (T2) at $corner, a development run, not the sign-off's"
} else {
    puts "$corner: the specification's two-run form (run S behavioural settling, run P ten cycles on transistors)"
}

# ---- the two-run form: the tracking gear's proportional step at the
# preset codes, as the dco bench measures it (benches/dco.tcl): up and dn
# in two transients of the DCO alone on the core's tap loads, the same
# timeline, read over 8 periods after 20 ns of running, at T/50; started
# here, beside T1, and read after it. p00 = (f_up - f_dn) / (f_up + f_dn),
# the fraction of f that up adds and dn removes (run S's p00)
if {$two_run} {
    set pp [expr {1.0 / [dict get $codes f_meas]}]
    set prop_runs {}
    foreach {u d} {1 0 0 1} {
        lappend prop_runs [dco::start_segments $hdr $net $root [file join $dir dco_find] dco_prop_u$u \
            [list [list $band $fine $u $d 0]] [list [expr {$dco::t_start + 20e-9 + 8 * $pp}]] \
            [list [expr {8 * $pp}]] [expr {$pp / 50.0}] $vdd]
    }
}

# the drive bits that are 1 at given codes (band, fine): the fine code as
# the logic drives it, six binary LSBs and the thermometer selects of its
# top four bits (dco::bit)
proc code_bits {band fine} {
    set l {}
    foreach b $dco::ctl_names {
        if {[regexp {^(band|fine|seg)[0-9]+$} $b] && [dco::bit $b [list $band $fine 0 0 0]]} {
            lappend l $b
        }
    }
    return $l
}

# ---- the deck, common to every run. Tr: the reference's period; with
# k_sh >= 0 the reference is a PWL clock whose edges from k_sh on are moved
# by sh (the phase step, written into the source, so that no run pauses:
# docs/notes/loop-runtime.md), its times to 0.001 ps
proc deck_text {vvp tstop preload release control Tr {k_sh -1} {sh 0.0} {loopdeck 1}} {
    global hdr net root edge rsrc t_rst t0 tmax tmax_t reltol_t
    # loopdeck 1: a deck of the transistor loop (T1, T1', T2, P), at tmax_t
    # and reltol_t; 0 (run C): the bench's 40 ps and default tolerance
    set lim [expr {$loopdeck ? $tmax_t : $tmax}]
    set L {}
    lappend L "* damlock closed loop, transistors, written by benches/loop.tcl"
    lappend L ".include $hdr"
    lappend L ".include $net"
    foreach p {dco cml_div2 damlock_core} { lappend L ".include [file join $root ip $p.spice]" }
    lappend L "Vdd VDD 0 {vdd}"
    lappend L "* the logic's output drivers have their own supply, so that Vdd reads"
    lappend L "* the analog blocks alone"
    lappend L "Vddl VDDL 0 {vdd}"
    lappend L "* the reference: period [format %.6f [expr {$Tr * 1e9}]] ns, 100 ps edges, through its source impedance"
    if {$k_sh < 0} {
        lappend L "Vref refsrc 0 PULSE(0 {vdd} $t0 $edge $edge [expr {$Tr / 2.0 - $edge}] $Tr)"
    } else {
        set rises {}
        for {set k 0} {$t0 + $k * $Tr < $tstop + $Tr} {incr k} {
            lappend rises [expr {$t0 + $k * $Tr + ($k >= $k_sh ? $sh : 0.0)}]
        }
        lappend L "Vref refsrc 0 PWL[bench::pwl_text [bench::pwl_clock $rises $Tr $edge $::vdd] fine]"
    }
    lappend L "Rref refsrc ref_in $rsrc"
    lappend L "Vrst rst_n 0 PWL(0 0 $t_rst 0 [expr {$t_rst + 1e-9}] {vdd})"
    lappend L {*}[bench::core_lines]
    # clk_q feeds only the logic's loss-of-reference timer, which this bench
    # does not measure (the lor bench's work): it is tied, so the timer stays
    # in reset, and d_cosim is spared an input event every 1.7 ns
    lappend L [logic::deck $vvp -vdd VDDL -vss 0 -preload $preload -release $release -clk_q 0]
    # KLU in place of ngspice's default SPARSE 1.3: the same Newton steps
    # with a faster factorisation, 26 % off the profile deck's analysis at
    # tt and 15 % at ff (docs/notes/loop-runtime.md, "The solver")
    lappend L ".options method=trap klu"
    if {$loopdeck && $reltol_t ne ""} { lappend L ".options reltol=$reltol_t" }
    lappend L ".tran 10p $tstop 0 $lim"
    lappend L ".control"
    lappend L "set num_threads=1"
    lappend L "* ngspice cuts trtol to 1 in any deck with XSPICE 'A' devices (here the"
    lappend L "* logic's bridges); xtrtol restores its default, 7, which every other"
    lappend L "* bench and the code search run at (docs/notes/loop-runtime.md)"
    lappend L "set xtrtol=7"
    lappend L $control
    lappend L ".endc"
    lappend L ".end"
    return [join $L "\n"]
}

proc write_file {name text} {
    set f [open $name w]; puts $f $text; close $f
}

proc printed {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> v] || ![string is double -strict $v]} {
        bench::fail "no '$name' printed in the run's log"
    }
    return $v
}

# a run's cost: wall seconds of its one ngspice process (one thread) from
# start to end, and the simulated ns
proc cost {run t_ms simulated {t_end_ms {}}} {
    if {$t_end_ms eq ""} { set t_end_ms [clock milliseconds] }
    set wall [expr {($t_end_ms - $t_ms) / 1000.0}]
    bench::figure cost_${run}_wall_s $wall
    bench::figure cost_${run}_sim_ns [expr {$simulated * 1e9}]
    bench::figure cost_${run}_s_per_ns [expr {$wall / ($simulated * 1e9)}]
}

# ---- the tracking runs' measurement (benches/lib/loopmeas.tcl), m_stop
# cycles after START's first edge (ks), for a reference of period Tr: fb's
# phase against ref_in's crossing at edge ks + m_stop (about 50 ps after
# the source's nominal edge: half its 100 ps ramp, and the 50 Ohm) and
# the DCO's free frequency from the k_free fb periods before it. T1 ends
# 3 ns after that cycle's falling edge; T2 measures the same from its own
# waveforms after its run.
proc t_meas {Tr} {
    global t0 ks m_stop
    return [lm::t_meas $t0 $ks $m_stop $Tr]
}
proc ctl_measure {Tr} {
    global t0 ks m_stop k_free lvl N
    return [lm::control $t0 $ks $m_stop $k_free $N $lvl $Tr]
}
# the preload's release: a quarter cycle after edge ks, where the logic's
# own outputs hold the preset and the reference is high. At mid-cycle, as
# before, the release fell on the reference's falling edge: with a period of
# 20.000900 ns (tt, fine 395) the two PWL breakpoints came within 1e-20 s
# (the release's time is written to six digits) and T2 stopped at 60 ns
# with "Timestep too small" on vref's branch
proc t_release {Tr} {
    global t0 ks
    return [expr {$t0 + ($ks + 0.25) * $Tr}]
}

# ---- run S (the two-run form, ff): the settling run with the oscillator
# and dividers behavioural (benches/lib/settle.tcl), fitted here: the free
# frequency at the preset codes from the last T1's read in the core, the
# fine gain from the code search, the tracking gear's proportional step
# p00 from the up and dn runs above (the dco bench's prop_track_ppm),
# fb's edges from the last T1's waveform. The reference
# period is T2's, N / f_free; the phase step s_e0_ps (above). Returns
# settle::run's figures.
proc run_s {} {
    global dir hdr net root vdd vvpT preT T2r fine f1 k_lsb s_e0_ps N t0 ks start_wait m_stop edge rsrc t_rst
    global hold_cycles hold_frac after_cycles cap_cycles fb_rise fb_fall p00
    set p [dict create hdr $hdr net $net root $root vdd $vdd vvp $vvpT preload $preT \
        release [t_release $T2r] Tr $T2r fine $fine f_free $f1 k_fine $k_lsb \
        p00 $p00 fb_rise $fb_rise fb_fall $fb_fall \
        e0 [expr {$s_e0_ps * 1e-12}] hold_cycles $hold_cycles hold_frac $hold_frac \
        after_cycles $after_cycles cap_cycles $cap_cycles N $N t0 $t0 ks $ks start_wait $start_wait \
        m_stop $m_stop edge $edge rsrc $rsrc t_rst $t_rst]
    set ms [clock milliseconds]
    set r [settle::run [file join $dir settle] $p]
    cost s $ms [expr {[dict get $r sim_ns] * 1e-9}]
    puts "run S: [format %.2f [dict get $r phase_pp_ps]] ps ([format %.2f [dict get $r phase_rms_ps]] ps rms)\
 over its last 20 cycles, [format %.5f [dict get $r ratio]] DCO cycles a reference cycle, lock point\
 [format %.1f [dict get $r lock_point_ps]] ps; a [format %.1f [dict get $r phase_step_ps]] ps step settled in\
 [dict get $r settle_cycles] cycles at [format %.2f [dict get $r track_step_ps]] ps a cycle; held at cycle\
 [dict get $r hold_cycle] (behavioural oscillator and dividers, p00 [format %.3g [dict get $p p00]])"
    dict set r ratio_s [dict get $r ratio]
    return $r
}

# ---- run C: SELFOSC and DECIDE with the product's timers (tt only), on
# the 50 MHz reference
set run_c [expr {$corner eq "tt"}]
if {$run_c} {
    set vvpC [logic::build [file join $dir logic_c] [list P_RUN 1 P_NSEL 2 P_MODE 0 P_START 0 \
        P_PBAND $band P_PFINE $fine BIAS_WAIT 1 SO_SETTLE $so_settle SO_WIN $so_win]]
    set preC [concat {bias_en msel1 hold} [code_bits $band $fine]]
    set relC [expr {$t0 + 3.5 * $Tref}]
    # to two cycles after DECIDE (edge 3 + so_settle + so_win), with no pause
    set tstopC [expr {$t0 + (3 + $so_settle + $so_win + 2.5) * $Tref}]
    write_file runc.sp [deck_text $vvpC $tstopC $preC $relC [join [list \
        "save v(ref_in) v(fb) v(dco_en) v(hold) i(vdd)" \
        "run" \
        "rusage all" \
        "quit"] "\n"] $Tref -1 0.0 0]
    set msC [clock milliseconds]
    set jobC [bench::ngspice_start runc.sp runc.log]
}

# run C's figures: it ran beside the T runs; waited for here, at the end of
# either form
proc finish_c {} {
    global run_c jobC msC tstopC
    if {!$run_c} { return }
    set logC [bench::ngspice_wait $jobC]
    if {![regexp -line {DAMLOCK DECIDE C (\d+) K (\d+) N (\d+) MODE (\w+)} $logC -> C K Nd mode]} {
        bench::fail "run C: the logic printed no DECIDE line"
    }
    if {[regexp -line {DAMLOCK (SELFOSC VOID|CALFAIL)[^\n]*} $logC line]} {
        puts "run C: $line"
    }
    puts "run C: DECIDE C $C, k $K (Q2.6), N $Nd, mode $mode"
    # run C may have ended before T2: its end is its exit-code file's time
    cost c $msC $tstopC [expr {[file mtime [file join $::dir runc.log.rc]] * 1000}]
    bench::figure selfosc_count $C
    bench::figure mode_cml [expr {$mode eq "CML" ? 1 : 0}]
}

# ---- run T1: the DCO's free frequency and fb's phase at the preset codes,
# at edge ks + m_stop, on the 50 MHz reference. A run at fine code `fn`
# (its logic in folder logic_NAME, its deck runNAME.sp, LABEL in the log) returns the
# free frequency, fb - ref_in at edge ks + m_stop and the compiled logic.
proc t_logic {name fn} {
    global dir band start_wait
    return [logic::build [file join $dir logic_$name] [list P_RUN 1 P_NSEL 2 P_MODE 1 P_START 3 \
        P_PBAND $band START_WAIT $start_wait P_PFINE $fn]]
}
proc run_t1 {name label fn} {
    global dir band start_wait Tref t0 ks N lvl two_run m_stop k_free m_t1 k_t1
    # the read's edge and periods: m_t1 and k_t1 in the two-run form, T2's
    # m_stop and k_free in the whole form (T2's placement needs its phase
    # at edge ks + m_stop)
    lassign [expr {$two_run ? [list $m_t1 $k_t1] : [list $m_stop $k_free]}] m k
    set tk [lm::t_meas $t0 $ks $m $Tref]
    set vvp [t_logic $name $fn]
    set pre [concat {bias_en msel1} [code_bits $band $fn]]
    set ts [expr {$tk + $Tref / 2.0 + 3e-9}]
    write_file run$name.sp [deck_text $vvp $ts $pre [t_release $Tref] \
        [join [list "save v(ref_in) v(fb) v(dco_en)" "run" [lm::control $t0 $ks $m $k $N $lvl $Tref] "set wr_singlescale" "set wr_vecnames" "wrdata run${name}_fb.txt v(fb)" "rusage all" "quit"] "\n"] $Tref]
    set ms [clock milliseconds]
    set log [bench::ngspice_wait [bench::ngspice_start run$name.sp run$name.log]]
    cost $name $ms $ts
    set f [printed $log ffree]
    set e [printed $log e1]
    # fb's edges at the detector's pins once the DCO runs (the k_free
    # periods read), for run S's behavioural fb: the median 10-90 % time
    set skip [expr {$tk - ($k + 0.5) * $Tref}]
    foreach edge_dir {rise fall} {
        set ::fb_$edge_dir [bench::measure edgetime run${name}_fb.txt --col v(fb) --edge $edge_dir --vdd $::vdd --skip $skip]
    }
    puts "run $label: DCO free at [format %.7g $f] Hz ([format %+.0f [expr {($f / $::f_target - 1.0) * 1e6}]] ppm)\
 over $k fb periods at band $band, fine $fn; fb - ref_in [format %.1f [expr {$e * 1e12}]] ps at edge [expr {$ks + $m}]"
    return [list $f $e $vvp]
}
lassign [run_t1 t1 T1 $fine] f1 e1a vvpT
bench::figure t1_offset_ppm [expr {($f1 / $f_target - 1.0) * 1e6}]

# ---- run T1' (t1r): where T1's read of the free frequency in the core is
# more than f_fix_tol from the target, the fine code is corrected from that
# read at the code search's fine gain (benches/lib/loopmeas.tcl
# lm::correct_fine) and T1 is run once more at the corrected code; T2 then
# runs at that code, from T1''s read. The code search reads the DCO alone
# on the core's tap loads in its first nanoseconds; in the core, after 16
# cycles of START, the DCO ran +0.11 % from 1.2 GHz at tt and -0.25 % at
# ss (docs/notes/loop-runtime.md), and at ss, -40 C +0.64 %
# (docs/notes/crossings.md). The fine gain in the core is printed from the
# two reads (fine_gain_core_hz), beside the search's; each read spreads by
# some 30 to 80 ppm, so over a correction of ten codes the gain in the
# core is known to about 10 %.
set fine0 $fine
if {[catch {lm::correct_fine $fine $f1 $f_target $k_lsb $f_fix_tol} fine]} {
    bench::fail "run T1: $fine"
}
bench::figure fine_correction_codes [expr {$fine - $fine0}]
if {$fine != $fine0} {
    puts "run T1: the read is more than [expr {$f_fix_tol * 100}] % from [format %.4g $f_target] Hz:\
 fine $fine0 -> $fine at [format %.4g $k_lsb] Hz a code (the code search's gain)"
}
set f1_first $f1
if {$two_run} {
    # the two-run form: run P, at the corrected code, is T1's run once
    # more: it reads the free frequency in its own START (lm::place) and
    # takes its reference from that read. Run S, which runs before it,
    # takes the free frequency at the corrected code from T1's read and
    # the code search's fine gain: its oscillator and reference are set
    # from the same figure, so it is a loop in lock in frequency either way
    set f1 [expr {$f1_first + $k_lsb * ($fine - $fine0)}]
    if {$fine != $fine0} {
        set vvpT [t_logic t1r $fine]
        puts "run S: the DCO's free frequency at fine $fine taken as [format %.7g $f1] Hz (T1's read and the code search's gain)"
    }
} elseif {$fine != $fine0} {
    lassign [run_t1 t1r T1' $fine] f1 e1a vvpT
    bench::figure t1r_offset_ppm [expr {($f1 / $f_target - 1.0) * 1e6}]
    bench::figure fine_gain_core_hz [expr {($f1 - $f1_first) / ($fine - $fine0)}]
    puts "correction: band $band, fine $fine0 -> $fine; free frequency [format %.7g $f1_first] Hz (T1)\
 -> [format %.7g $f1] Hz (T1'); fine gain in the core [format %.4g [expr {($f1 - $f1_first) / ($fine - $fine0)}]] Hz a code,\
 the code search's [format %.4g $k_lsb]"
}
puts "preset for the tracking runs ([expr {$two_run ? {S, P} : {T2}}]): band $band, fine $fine"
if {$two_run} {
    set fud {}
    foreach r $prop_runs { lappend fud [lindex [dco::finish_segments $r] 0] }
    lassign $fud fup fdn
    set p00 [expr {($fup - $fdn) / ($fup + $fdn)}]
    if {!($p00 > 0)} { bench::fail "the proportional step: up (f = $fup Hz) does not raise f above dn (f = $fdn Hz)" }
    bench::figure prop_track_ppm [expr {$p00 * 1e6}]
}
if {abs($f1 / $f_target - 1.0) > $f_lock_tol} {
    bench::fail "run T1[expr {$fine != $fine0 ? {'} : {}}]: the preset codes (band $band, fine $fine) leave the DCO at\
 [format %.7g $f1] Hz, more than [expr {$f_lock_tol * 100}] % from [format %.4g $f_target] Hz"
}
set preT [concat {bias_en msel1} [code_bits $band $fine]]

# ---- run T2: the reference's period N / f1. The DCO starts at edge ks, so
# every fb edge of T1 comes ks periods' change later, and ref_in's edge
# ks + m_stop comes (ks + m_stop) changes later: fb - ref_in there is T1's
# less m_stop times the change. The edges from ks + m_stop + 1 on move so
# that fb - ref_in is e0_ps at TRACK's first decision, start_wait - m_stop
# cycles on, where the DCO, free at the reference's N-th multiple, keeps
# the phase. The move is in START, long enough before TRACK for the
# logic's fb count to have passed it.
proc wrap {x lo Tr} {
    return [expr {$x - $Tr * floor(($x - $lo) / $Tr)}]
}
set T2r [expr {$N / $f1}]
set dT [expr {$T2r - $Tref}]
set e2 [expr {$e1a - $m_stop * $dT}]
set k_sh [expr {$ks + $m_stop + 1}]
set shift [wrap [expr {$e2 - $e0_ps * 1e-12}] [expr {-$T2r / 2.0 + 3.5e-9}] $T2r]
if {$two_run} {
    puts "run S: reference period [format %.6f [expr {$T2r * 1e9}]] ns (N over the free frequency above)"
} else {
    bench::figure f_lock_ghz [expr {$N / $T2r / 1e9}]
    bench::figure ref_offset_ppm [expr {($Tref / $T2r - 1.0) * 1e6}]
    puts "tracking run: reference period [format %.6f [expr {$T2r * 1e9}]] ns; fb - ref_in at edge [expr {$ks + $m_stop}]\
 expected [format %.1f [expr {$e2 * 1e12}]] ps; reference edges from $k_sh on moved [format %.1f [expr {$shift * 1e12}]] ps"
}
set t_track2 [expr {$t0 + ($ks + $start_wait) * $T2r + $shift}]
# the deck's end: the cap's hold and its after_cycles (the run stops itself
# before, at its hold)
set tstopT [lm::track_tstop $t_track2 $T2r $cap_cycles $after_cycles]
# runt2.txt holds, beside the reference, fb, the DCO's tap and the supply
# current, the logic's drive nets of the DAC's code as they reach
# damlock_core (the outputs of its logic_drv drivers, benches/lib/logic.tcl):
# fine0..fine5, seg1..seg15, up, dn, gear0 and gear1, so that T2's codes can be read
# back cycle by cycle (the band stays at the preset: a band hop fails the
# bench)
set codenets {}
foreach b $dco::ctl_names {
    if {[regexp {^(fine|seg)[0-9]+$|^up$|^dn$|^gear[01]$} $b]} { lappend codenets v($b) }
}

# the control lines of a tracking run (T2, P): the saved nets (beside the
# reference, fb, the DCO's tap and the supply current, the logic's drive
# nets of the DAC's code, codenets), the run's own lines (`run`, or
# lm::track_stop's), the free frequency's read, and the waveform file
proc track_control {runlines wr {read 1}} {
    global codenets T2r
    return [join [list \
        "save v(ref_in) v(fb) v(dco_en) v(xcore.t3p) v(xcore.t3n) i(vdd) [join $codenets]" \
        $runlines \
        [expr {$read ? [ctl_measure $T2r] : "* the free frequency was read at the run's own pause"}] \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata $wr v(ref_in) v(fb) v(xcore.t3p) v(xcore.t3n) i(vdd) [join $codenets]" \
        "rusage all" \
        "quit"] "\n"]
}

# a tracking run's log: TRACK entered at its edge (t_track, within a
# quarter period), and no line of the logic that leaves the tracking gear
proc check_track {log run t_track} {
    global T2r ks start_wait
    if {![regexp -line {DAMLOCK STATE TRACK t (\S+)} $log -> t_tr_log]} { bench::fail "run $run never reached TRACK" }
    if {abs($t_tr_log - $t_track) > $T2r / 4.0} {
        bench::fail "run $run entered TRACK at $t_tr_log s, not at edge [expr {$ks + $start_wait}] ($t_track s)"
    }
    if {[regexp -line {DAMLOCK (GEAR|BANDHOP|CALFAIL)[^\n]*} $log line]} {
        bench::fail "run $run left the tracking gear: $line"
    }
}

# ---- the two-run form at ff: run S (settling, behavioural oscillator and
# dividers) and run P (ten cycles on transistors, started in lock)
if {$two_run} {
    # run P places its own reference (benches/lib/loopmeas.tcl lm::place):
    # it starts on the 50 MHz reference as T1 does, at the corrected code,
    # pauses after edge ks + m_stop, reads the DCO's free frequency over
    # the k_free fb periods before it and fb's phase there, and from edge
    # ks + m_stop + 1 on gives the reference the period N / (that read) and
    # the shift that puts fb - ref_in at e0p at TRACK's first decision
    # (start_wait - m_stop cycles on). There it sets reltol_p, the
    # tolerance the convergence rule asks for, and runs to 0.6 periods
    # after its p_cycles-th tracking cycle. A read more than f_lock_tol
    # from 1.2 GHz ends the run at its pause, and the bench fails. Placed
    # from T1's read, as before, run P at ff began 245 ppm slow of its
    # reference: the DCO still drifts after its start
    # (docs/notes/loop-two-run.md). e0p is p_off_ps late of run S's lock
    # point, which run S gives while run P runs its lead-in: run P starts
    # first and waits at its pause for the file placement.raw that the
    # bench writes when run S has ended (lm::place_file); where the bench
    # fails first, it writes the value that moves nothing
    # (lm::place_fail), and run P ends at its pause.
    set n_first [expr {$start_wait - $m_stop}]
    set n_endP [expr {$p_cycles + 0.6}]
    set tstopP [lm::place_tstop $t0 $ks $m_stop $Tref $f_lock_tol $n_first $n_endP]
    set place_file [file join $dir placement.raw]
    file delete -force $place_file
    set placeP [lm::place $t0 $ks $m_stop $k_free $N $lvl $Tref vref $vdd $edge @$place_file $f_lock_tol $n_first $n_endP $reltol_p]
    write_file runp.sp [deck_text $vvpT $tstopP $preT [t_release $Tref] [track_control $placeP runp.txt 0] $Tref]
    set ms [clock milliseconds]
    set jobP [bench::ngspice_start runp.sp runp.log]
    rename bench::fail bench::fail_before_p
    proc bench::fail {msg} {
        if {![file exists $::place_file]} { catch {lm::place_fail $::place_file} }
        bench::fail_before_p $msg
    }
    set sfig [run_s]
    set lp_s [expr {[dict get $sfig lock_point_ps] * 1e-12}]
    set slew_s [expr {[dict get $sfig track_step_ps] * 1e-12}]
    # run P starts p_off_ps late of S's lock point: in lock (its frequency
    # from its own read, its phase within the tracking gear's hold), and off
    # the lock point by enough that its ten decisions should go up, which
    # gives the correction a direction to be judged by (p_off_ps, above)
    set e0p [expr {$lp_s + $p_off_ps * 1e-12}]
    lm::place_file $place_file $e0p
    puts "run P: fb - ref_in to be placed at [format %.1f [expr {$e0p * 1e12}]] ps at TRACK's first decision\
 (run S's lock point [format %.1f [expr {$lp_s * 1e12}]] ps + $p_off_ps ps, [format %.0f [expr {$p_off_ps * 1e-12 / $slew_s}]]\
 of its tracking steps); $p_cycles tracking cycles; step limit [format %.3g [expr {$tmax_t * 1e12}]] ps,\
 reltol [expr {$reltol_p eq {} ? {ngspice's default} : $reltol_p}] from its pause"
    set logP [bench::ngspice_wait $jobP]
    if {[regexp -line {DAMLOCK_PLACE GUARD ffree (\S+)} $logP -> fP]} {
        bench::fail "run P: its read of the free frequency at fine $fine, $fP Hz, is more than [expr {$f_lock_tol * 100}] % from\
 [format %.4g $f_target] Hz"
    }
    if {![regexp -line {DAMLOCK_PLACE per (\S+) first (\S+) shift (\S+)} $logP -> T2r t_trackP shiftP]} {
        bench::fail "run P placed no reference (see runp.log)"
    }
    set fP [printed $logP ffree]
    set e1P [printed $logP e1]
    set t_endP [expr {$t_trackP + $n_endP * $T2r}]
    cost p $ms $t_endP
    check_track $logP P $t_trackP
    bench::figure p_read_offset_ppm [expr {($fP / $f_target - 1.0) * 1e6}]
    if {$fine != $fine0} {
        bench::figure t1r_offset_ppm [expr {($fP / $f_target - 1.0) * 1e6}]
        bench::figure fine_gain_core_hz [expr {($fP - $f1_first) / ($fine - $fine0)}]
    }
    bench::figure f_lock_ghz [expr {$N / $T2r / 1e9}]
    bench::figure ref_offset_ppm [expr {($Tref / $T2r - 1.0) * 1e6}]
    puts "run P: its read at edge [expr {$ks + $m_stop}], fine $fine: DCO free at [format %.7g $fP] Hz\
 ([format %+.0f [expr {($fP / $f_target - 1.0) * 1e6}]] ppm), fb - ref_in [format %.1f [expr {$e1P * 1e12}]] ps;\
 reference from edge [expr {$ks + $m_stop + 1}] on at [format %.6f [expr {$T2r * 1e9}]] ns, its edges shifted\
 [format %.1f [expr {$shiftP * 1e12}]] ps; TRACK's first decision at [format %.3f [expr {$t_trackP * 1e9}]] ns"
    # the count over P's ten tracking cycles (its last eleven reference
    # edges: TRACK's first decision and the ten after it)
    set ra [bench::measure ratio runp.txt --ref v(ref_in) --ref-level $lvl --col v(xcore.t3p) --col2 v(xcore.t3n) --n $p_cycles]
    # the correction: the DCO's frequency against the reference (from its
    # tap t3, which carries less of the 40 ps limit's timing noise than fb,
    # docs/notes/loop-two-run.md) over the p_before START cycles before
    # TRACK's first decision and the p_cycles after it; its step must have
    # the sign of the decisions the logic drove in those cycles (up and dn
    # read half a period after each reference edge): up faster, dn slower
    if {$p_before > $ks + $start_wait - $k_sh} {
        bench::fail "run P: p_before $p_before reaches back past the reference's move at edge $k_sh"
    }
    set t_p0 [expr {$t_trackP - $T2r / 2.0}]
    lassign [bench::measure correction runp.txt --ref v(ref_in) --ref-level $lvl --col v(xcore.t3p) --col2 v(xcore.t3n) \
        --from $t_p0 --before $p_before --n $p_cycles --ratio $N] change f_before f_after
    set dec [split [bench::measure codes runp.txt --ref v(ref_in) --ref-level $lvl --from $t_p0 --n $p_cycles --at 0.5 \
        --vdd $vdd --word up=v(up) --word dn=v(dn)] "\n"]
    if {[lindex $dec 0] ne "up dn" || [llength $dec] != $p_cycles + 1} {
        bench::fail "run P: the decisions were not read (measure.py codes printed: $dec)"
    }
    set n_up 0; set n_dn 0
    foreach row [lrange $dec 1 end] {
        lassign $row u d
        if {$u == 1 && $d == 1} { bench::fail "run P: up and dn both high in one cycle" }
        incr n_up $u; incr n_dn $d
    }
    set refs [bench::measure edges runp.txt --col v(ref_in) --level $lvl]
    set idd [bench::measure mean runp.txt --col i(vdd) --from [lindex $refs end-$p_cycles] --to [lindex $refs end]]
    puts "run P: $n_up up and $n_dn dn decisions in its $p_cycles tracking cycles; the DCO against the reference\
 [format %+.1f [expr {$f_before / $N * 1e6}]] ppm in the $p_before START cycles before them and\
 [format %+.1f [expr {$f_after / $N * 1e6}]] ppm in them: a step of [format %+.1f [expr {$change * 1e6}]] ppm;\
 [format %.5f $ra] DCO cycles a reference cycle"
    if {$n_up == $n_dn} {
        bench::fail "run P: as many up as dn decisions ($n_up) in its $p_cycles cycles: no direction to judge the correction by"
    }
    set want [expr {$n_up > $n_dn ? 1 : -1}]
    if {!($change * $want > 0)} {
        bench::fail "run P: the correction has the wrong sign: [expr {$n_up > $n_dn ? {mostly up} : {mostly dn}}]\
 decisions moved the DCO [format %+.1f [expr {$change * 1e6}]] ppm"
    }
    bench::figure correction_ppm [expr {$change * 1e6}]
    bench::figure p_up_decisions $n_up
    bench::figure p_dn_decisions $n_dn
    bench::figure ratio $ra
    bench::figure power_mw [expr {-$idd * $vdd * 1e3}]
    puts "figures at $corner: phase_pp_ps, phase_rms_ps, the step and settling figures from run S (behavioural\
 oscillator and dividers, detector and logic as in the product); ratio, correction_ppm and power_mw from run P\
 (transistors, $p_cycles cycles)"
    foreach k {phase_pp_ps phase_rms_ps ratio_s phase_step_ps track_step_ps phase_step_steps settle_cycles\
        settled_cycles lock_point_ps hold_cycle track_cycles} {
        bench::figure $k [dict get $sfig $k]
    }
    finish_c
    exit 0
}

set ctlT [track_control [lm::track_stop $t_track2 $T2r $lvl $hold_cycles $hold_frac $after_cycles $cap_cycles] runt2.txt]
write_file runt2.sp [deck_text $vvpT $tstopT $preT [t_release $T2r] $ctlT $T2r $k_sh $shift]
set ms [clock milliseconds]
set logT [bench::ngspice_wait [bench::ngspice_start runt2.sp runt2.log]]
if {[regexp -line {DAMLOCK_T2 (CAP|NOEDGE) cycle (\S+)} $logT -> why jc]} {
    if {$why eq "CAP"} {
        bench::fail "run T2: the error did not hold ($hold_cycles cycles within [expr {$hold_frac * 100}] % of the step) by TRACK's cycle $cap_cycles"
    }
    bench::fail "run T2: no fb or ref_in edge in TRACK's cycle $jc"
}
if {![regexp -line {DAMLOCK_T2 HOLD cycle (\S+) step (\S+) spread (\S+)} $logT -> jhold hstep hspread]} {
    bench::fail "run T2 printed no hold (see runt2.log)"
}
if {![regexp -line {DAMLOCK_T2 END t (\S+)} $logT -> t_endT] || ![string is double -strict $t_endT]} {
    bench::fail "run T2 printed no end time (see runt2.log)"
}
set jhold [expr {int(round($jhold))}]
set t_want [expr {$t_track2 + ($jhold + $after_cycles + 0.6) * $T2r}]
if {abs($t_endT - $t_want) > 1e-9} {
    bench::fail "run T2 ended at $t_endT s, not 0.6 periods after TRACK's cycle [expr {$jhold + $after_cycles}] ($t_want s)"
}
puts "run T2: the error held at TRACK's cycle $jhold ($hold_cycles cycles within\
 [format %.2f [expr {$hspread * 1e12}]] ps of their mean, step [format %.1f [expr {$hstep * 1e12}]] ps);\
 the run ended $after_cycles cycles later, at [format %.1f [expr {$t_endT * 1e9}]] ns"
bench::figure hold_cycle $jhold
bench::figure track_cycles [expr {$jhold + $after_cycles}]
cost t2 $ms $t_endT

# ---- run T2's figures
set e1 [printed $logT e1]
set ffree [printed $logT ffree]
puts "run T2: fb - ref_in [format %.1f [expr {$e1 * 1e12}]] ps at edge [expr {$ks + $m_stop}],\
 DCO free at [format %.7g $ffree] Hz"
bench::figure phase_predict_err_ps [expr {($e1 - $e2) * 1e12}]
# every reference edge from k_sh on moved by the shift (t_track2)
check_track $logT T2 $t_track2

set pp [bench::measure phase_pp runt2.txt --ref v(ref_in) --ref-level $lvl --col v(fb) --level $lvl --n 20]
set prms [bench::measure phase_rms runt2.txt --ref v(ref_in) --ref-level $lvl --col v(fb) --level $lvl --n 20]
set ra [bench::measure ratio runt2.txt --ref v(ref_in) --ref-level $lvl --col v(xcore.t3p) --col2 v(xcore.t3n) --n 20]
set refs [bench::measure edges runt2.txt --col v(ref_in) --level $lvl]
set ta [lindex $refs end-20]
set tb [lindex $refs end]
set idd [bench::measure mean runt2.txt --col i(vdd) --from $ta --to $tb]
set pwr [expr {-$idd * $vdd * 1e3}]
# the step response from TRACK's first decision (the reference edge at
# t_track, which ref_in crosses a little before the logic's clock)
lassign [bench::measure step runt2.txt --ref v(ref_in) --ref-level $lvl --col v(fb) --level $lvl \
    --from [expr {$t_track2 - $T2r / 2.0}] --n 20 --out phase_error.txt] settle after step slew elock

bench::figure phase_step_ps [expr {$step * 1e12}]
bench::figure track_step_ps [expr {$slew * 1e12}]
bench::figure phase_step_steps [expr {abs($step) / $slew}]
bench::figure settle_cycles $settle
bench::figure settled_cycles $after
bench::figure lock_point_ps [expr {$elock * 1e12}]
bench::figure phase_pp_ps [expr {$pp * 1e12}]
bench::figure phase_rms_ps [expr {$prms * 1e12}]
bench::figure ratio $ra
bench::figure power_mw $pwr

# ---- run C's figures (tt)
finish_c
