# loop_behav.tcl: the damlock logic (rtl/, through d_cosim, benches/lib/logic.tcl)
# closed around a behavioural DCO, dividers and detector (XSPICE digital
# models: a development deck for the logic, not a sign-off bench).
#
#   tclsh benches/decks/loop_behav.tcl ?rundir? ?include_dir ...?
#
# Behavioural blocks (contract gains, docs/logic.md):
#   DCO      d_osc, f = f_band * (1 + 6e-5 * (fine - 512)) * (1 + p(gear) * (up - dn)),
#            fine = fine[5:0] + 64 x the thermometer selects at 1
#            with f_band = 0.6 GHz * (1.75 / 0.6) ^ (band / 63), p = 1.25e-4,
#            1.25e-3, 1.25e-2, 2.5e-2 for gear 00..11; about 1 kHz when dco_en = 0.
#   CML /2   d_fdiv of the DCO, off when hold or cml_pd; while hold = 1 a
#            d_osc at F_OSC (1.5 GHz) stands in for the self-oscillating CML.
#   TSPC /2  d_fdiv of the DCO, gated by tspc_en; mux on sel_tspc (mux_rst_n).
#   /2, /M   d_fdiv (clk_q), then a d_state counter: M = 4, 5, 6 by msel,
#            stall holds it (fb low) and restarts a full period on release.
#   detector d_dff: early = fb level at the ref rising edge (fb high half the
#            period at M = 6).
#   ref      d_source of exact edges, so that a phase step can be placed.
# Cases:
#   track    run = 1, start state TRACK, preset band 41 fine 456; pass 1 finds
#            fb against ref at TRACK; pass 2 moves the reference edges from
#            DCO start on so that TRACK starts with fb 60 ps after ref
#            (24 tracking steps); 200 reference cycles of TRACK.
#   acquire  run = 1, start state calibrate, preset band 41 fine 656 (+1.2 %
#            from 1.2 GHz): REALIGN, gears 11 -> 10 -> 01 -> 00, TRACK, lock.
# Figures (computed by ngspice in each deck's .control): phase_pp_ps, the
# spread of (fb edge - ref edge) over the last 20 reference cycles; ratio,
# DCO rising edges between the first and last of the last 21 reference
# edges over 20; and the logic's own log (C, mode, state times).
# Exits 1 when a simulation fails or a figure cannot be made.

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib logic.tcl]

set rundir [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/loop-behav"}]]
set logic::include_dirs [lrange $argv 1 end]
file mkdir $rundir

set T_REF   20.0e-9
set T0      5.0e-9
set F_OSC   1.5e9
set PHASE0  60.0e-12
# supply for the .control thresholds (brace expressions are not substituted there)
set VDD [expr {[info exists env(SIGNOFF_VDD)] && $env(SIGNOFF_VDD) ne "" ? $env(SIGNOFF_VDD) : 1.8}]
set VTH [expr {$VDD / 2.0}]

proc fail {msg} {
    puts stderr "loop_behav: $msg"
    exit 1
}

proc header {} {
    global env
    if {[info exists env(SIGNOFF_HEADER)] && $env(SIGNOFF_HEADER) ne ""} {
        return ".include $env(SIGNOFF_HEADER)"
    }
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} {
        fail "no kit models at $lib (set PDK_ROOT or SIGNOFF_HEADER)"
    }
    return ".lib $lib tt\n.param vdd=1.8\n.temp 27"
}

# reference edge file for d_source; edges k >= kshift move by shift (s)
proc write_ref {path tstop kshift shift} {
    global T_REF T0
    set f [open $path w]
    puts $f "* reference edges: time state"
    puts $f "0 0s"
    set k 0
    set edges {}
    while 1 {
        set t [expr {$T0 + $k * $T_REF + ($k >= $kshift ? $shift : 0.0)}]
        if {$t + $T_REF / 2 > $tstop} break
        puts $f [format "%.6e 1s" $t]
        puts $f [format "%.6e 0s" [expr {$t + $T_REF / 2}]]
        lappend edges $t
        incr k
    }
    close $f
    return $edges
}

# div456 stand-in: states 0..5 count, 6 stalled; inputs msel1 msel0 stall
proc write_div {path} {
    set f [open $path w]
    puts $f "* behavioural div456: fb high in states 0..2; state 6 = stalled"
    for {set s 0} {$s <= 6} {incr s} {
        set out [expr {$s <= 2 ? "1s" : "0s"}]
        foreach m1 {0 1} {
            foreach m0 {0 1} {
                foreach st {0 1} {
                    set m [expr {$m1 ? 6 : ($m0 ? 5 : 4)}]
                    if {$st} {
                        set n 6
                    } elseif {$s == 6} {
                        set n 1
                    } elseif {$s + 1 >= $m} {
                        set n 0
                    } else {
                        set n [expr {$s + 1}]
                    }
                    puts $f "$s $out $m1 $m0 $st -> $n"
                }
            }
        }
    }
    close $f
}

proc behav_text {refpath divpath f_osc} {
    set b {}
    foreach i {0 1 2 3 4 5} { lappend b "2**$i*u(v(band$i)-{vdd/2})" }
    set bandx [join $b +]
    set fl {}
    # the fine code as the DAC adds it up: six binary LSBs and 64 codes for
    # each thermometer select the logic drives
    foreach i {0 1 2 3 4 5} { lappend fl "2**$i*u(v(fine$i)-{vdd/2})" }
    for {set k 1} {$k <= 15} {incr k} { lappend fl "64*u(v(seg$k)-{vdd/2})" }
    set finex [join $fl +]
    set t {}
    lappend t "* ---- behavioural DCO, dividers and detector (this deck only) ----"
    lappend t "a_ref \[bh_ref\] bh_src"
    lappend t ".model bh_src d_source(input_file=\"$refpath\")"
    lappend t "* DCO control in GHz"
    lappend t "Bctl bh_cntl 0 V = u(v(dco_en)-{vdd/2}) * 0.6 * exp(ln(1.75/0.6) * ($bandx) / 63)"
    lappend t "+ * (1 + 6e-5 * (($finex) - 512))"
    lappend t "+ * (1 + (1.25e-4 + (1.25e-3 - 1.25e-4) * u(v(gear0)-{vdd/2}) * (1 - u(v(gear1)-{vdd/2}))"
    lappend t "+ + (1.25e-2 - 1.25e-4) * u(v(gear1)-{vdd/2}) * (1 - u(v(gear0)-{vdd/2}))"
    lappend t "+ + (2.5e-2 - 1.25e-4) * u(v(gear1)-{vdd/2}) * u(v(gear0)-{vdd/2}))"
    lappend t "+ * (u(v(up)-{vdd/2}) - u(v(dn)-{vdd/2}))) + 1e-6"
    lappend t "a_dco bh_cntl bh_dco bh_osc"
    lappend t ".model bh_osc d_osc(cntl_array=\[0 10\] freq_array=\[0 1e10\] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"
    lappend t "* stand-in CML self-oscillation, running only while hold = 1"
    lappend t "Bso bh_cso 0 V = [expr {$f_osc / 1e9}] * u(v(hold)-{vdd/2}) + 1e-6"
    lappend t "a_so bh_cso bh_so bh_osc"
    lappend t "* controls from the logic's driven nets"
    lappend t "a_ctl \[hold cml_pd tspc_en sel_tspc mux_rst_n msel1 msel0 stall\] \[bh_hold bh_cmlpd bh_tspc bh_sel bh_muxr bh_m1 bh_m0 bh_stall\] bh_adc"
    lappend t ".model bh_adc adc_bridge(in_low=\{vdd/2\} in_high=\{vdd/2\} rise_delay=1e-12 fall_delay=1e-12)"
    lappend t "a_cdiv bh_dco bh_cdiv bh_div2"
    lappend t "a_tdiv bh_dco bh_tdiv bh_div2"
    lappend t ".model bh_div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)"
    lappend t "a_cmlen \[bh_hold bh_cmlpd\] bh_cmlen bh_nor"
    lappend t "a_cmlrun \[bh_cmlen bh_cdiv\] bh_cmlrun bh_and"
    lappend t "a_sog \[bh_hold bh_so\] bh_sog bh_and"
    lappend t "a_cml \[bh_cmlrun bh_sog\] bh_cml bh_or"
    lappend t "a_tsp \[bh_tspc bh_tdiv\] bh_tsp bh_and"
    lappend t "a_selm \[bh_sel bh_muxr\] bh_selm bh_and"
    lappend t "a_nselm bh_selm bh_nselm bh_inv"
    lappend t "a_ya \[bh_selm bh_tsp\] bh_ya bh_and"
    lappend t "a_yb \[bh_nselm bh_cml\] bh_yb bh_and"
    lappend t "a_y \[bh_ya bh_yb\] bh_y bh_or"
    lappend t ".model bh_and d_and(rise_delay=1e-12 fall_delay=1e-12)"
    lappend t ".model bh_or d_or(rise_delay=1e-12 fall_delay=1e-12)"
    lappend t ".model bh_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)"
    lappend t ".model bh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)"
    lappend t "a_q bh_y bh_q bh_div2"
    lappend t "a_zero bh_zero bh_pd"
    lappend t ".model bh_pd d_pulldown(load=1e-15)"
    lappend t "a_div \[bh_m1 bh_m0 bh_stall\] bh_q bh_zero \[bh_fb\] bh_div"
    lappend t ".model bh_div d_state(clk_delay=1e-12 reset_delay=1e-12 state_file=\"$divpath\" reset_state=2)"
    lappend t "a_pd bh_fb bh_ref NULL NULL bh_early bh_nearly bh_dff"
    lappend t ".model bh_dff d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-12 fall_delay=1e-12)"
    lappend t "* to analog nets: the logic's inputs, and the DCO for counting"
    lappend t "a_out \[bh_ref bh_fb bh_q bh_early bh_dco\] \[ref_clk fb clk_q early dco\] bh_dac"
    lappend t ".model bh_dac dac_bridge(out_low=0 out_high=\{vdd\} out_undef=\{vdd/2\} input_load=1e-15 t_rise=5e-11 t_fall=5e-11)"
    return [join $t \n]
}

proc run_spice {deck log} {
    set rc [catch {exec ngspice -b $deck > $log 2>@1}]
    set f [open $log r]
    set text [string map {\r \n} [read $f]]
    close $f
    # d_osc reads its control before the operating point once: not a failure
    set scan [regsub -all {Message: Error: frequency 0 is not positive, value replaced by 1e-16\.} $text {}]
    if {$rc} {
        fail "$deck: ngspice failed (log $log)"
    }
    foreach bad {"Timestep too small" "aborted" "no such vector" "could not find" "failed" "rror"} {
        if {[string first $bad $scan] >= 0} {
            fail "$deck: '$bad' in $log"
        }
    }
    return $text
}

# logic log lines: DAMLOCK STATE NAME t T, DAMLOCK DECIDE C n K n N n MODE m, ...
proc log_states {text} {
    set l {}
    foreach {- name t} [regexp -all -inline {DAMLOCK STATE (\w+) t ([-0-9.eE+]+)} $text] {
        lappend l $name $t
    }
    return $l
}

proc first_state {states name} {
    foreach {n t} $states {
        if {$n eq $name} { return $t }
    }
    return ""
}

# a figure printed by ngspice's print command: fig_NAME = value
proc figure {text name} {
    if {![regexp -line "^fig_$name\\s+=\\s+(\\S+)\\s*\$" $text - v] || ![string is double -strict $v]} {
        fail "figure $name not made"
    }
    return $v
}

proc deck_text {title vvp refpath divpath tstop control} {
    global F_OSC
    set t {}
    lappend t "* $title"
    lappend t [header]
    lappend t ".options method=trap"
    lappend t "VDD VDD 0 {vdd}"
    lappend t "VSS VSS 0 0"
    lappend t "Vrst rst_n 0 PWL(0 0 40n 0 40.05n {vdd})"
    lappend t [logic::deck $vvp]
    lappend t [behav_text $refpath $divpath $F_OSC]
    lappend t ".control"
    lappend t "set num_threads=1"
    lappend t "save v(ref_clk) v(fb) v(dco) v(dco_en) v(logic_lock)"
    lappend t [format "tran 10p %.6e 0 100p" $tstop]
    lappend t $control
    lappend t ".endc"
    lappend t ".end"
    return "[join $t \n]\n"
}

# .control lines: phase of the last 20 reference edges and the DCO edge ratio
proc lock_control {edges} {
    global VTH
    set n [llength $edges]
    if {$n < 25} { fail "too few reference edges" }
    set last [lrange $edges end-20 end]
    set c {}
    lappend c "let ph = vector(20)"
    for {set i 0} {$i <= 20} {incr i} {
        set te [lindex $last $i]
        lappend c [format "meas tran tr%d when v(ref_clk)=%g rise=1 td=%.6e" $i $VTH [expr {$te - 1e-9}]]
    }
    for {set i 1} {$i <= 20} {incr i} {
        set te [lindex $last $i]
        lappend c [format "meas tran tf%d when v(fb)=%g rise=1 td=%.6e" $i $VTH [expr {$te - 10e-9}]]
        lappend c "let ph\[[expr {$i - 1}]\] = tf$i - tr$i"
    }
    lappend c "let pp = (vecmax(ph) - vecmin(ph)) * 1e12"
    lappend c "let ab = v(dco) gt $VTH"
    lappend c "let nn = length(ab)"
    lappend c "let n1 = nn - 1"
    lappend c "let n2 = nn - 2"
    lappend c "let a1 = ab\[1,\$&n1\]"
    lappend c "let a0 = ab\[0,\$&n2\]"
    lappend c "let tm = time\[1,\$&n1\]"
    lappend c "let rs = (a1 - a0) gt 0.5"
    lappend c "let win = (tm gt tr0) and (tm le tr20)"
    lappend c "let ratio = mean(rs * win) * length(rs) / 20"
    lappend c "let fig_phase_pp_ps = pp"
    lappend c "let fig_ratio = ratio"
    lappend c "print fig_phase_pp_ps fig_ratio"
    return [join $c \n]
}

write_div [file join $rundir div456.txt]
set divpath [file join $rundir div456.txt]

# ================= case track: TRACK at preset codes, phase step =================
set ov {P_RUN 1 P_START 1 P_PBAND 41 P_PFINE 456}
if {[catch {logic::build [file join $rundir track] $ov} vvp]} { fail $vvp }

# pass 1: up to a few cycles into TRACK
set tstop1 3.6e-6
set ref1 [file join $rundir track ref1.txt]
write_ref $ref1 $tstop1 1000000 0.0
set ctl1 "write [file join $rundir track pass1.raw] v(ref_clk) v(fb)"
set deck [file join $rundir track pass1.sp]
set f [open $deck w]
puts $f [deck_text "damlock loop_behav track pass 1" $vvp $ref1 $divpath $tstop1 $ctl1]
close $f
set text [run_spice $deck [file join $rundir track pass1.log]]
set st1 [log_states $text]
set t_start [first_state $st1 START]
set t_track [first_state $st1 TRACK]
if {$t_start eq "" || $t_track eq ""} { fail "track pass 1: START or TRACK not reached" }
if {![regexp {DAMLOCK DECIDE C (\d+) K (\d+) N (\d+) MODE (\w+)} $text - cnt kk nn mode]} {
    fail "track pass 1: no DECIDE line"
}

# fb against ref at the TRACK edge (ngspice on the saved waveforms)
set mdeck [file join $rundir track pass1m.sp]
set f [open $mdeck w]
puts $f "* measure pass 1 (batch mode needs a netlist and an analysis)\nVd bh_d 0 0\nRd bh_d 0 1k\n.control\nop\nload [file join $rundir track pass1.raw]"
puts $f [format "meas tran tr when v(ref_clk)=%g rise=1 td=%.6e" $VTH [expr {$t_track - 1e-9}]]
puts $f [format "meas tran tf when v(fb)=%g rise=1 td=%.6e" $VTH [expr {$t_track - 10e-9}]]
puts $f "let fig_phase1 = tf - tr\nprint fig_phase1\n.endc\n.end"
close $f
set mtext [run_spice $mdeck [file join $rundir track pass1m.log]]
set ph1 [figure $mtext phase1]

# pass 2: move the reference from 4 cycles after DCO start by the difference
set kshift [expr {int(round(($t_start - $T0) / $T_REF)) + 4}]
set ktrack [expr {int(round(($t_track - $T0) / $T_REF))}]
set shift [expr {$ph1 - $PHASE0}]
set tstop2 [expr {$t_track + $shift + 200 * $T_REF}]
set ref2 [file join $rundir track ref2.txt]
set edges [write_ref $ref2 $tstop2 $kshift $shift]
set ttr2 [lindex $edges $ktrack]
set ctl2 [lock_control $edges]
append ctl2 "\n" [format "meas tran ts_r when v(ref_clk)=%g rise=1 td=%.6e" $VTH [expr {$ttr2 - 1e-9}]]
append ctl2 "\n" [format "meas tran ts_f when v(fb)=%g rise=1 td=%.6e" $VTH [expr {$ttr2 - 10e-9}]]
append ctl2 "\nlet fig_phase_start_ps = (ts_f - ts_r) * 1e12\nprint fig_phase_start_ps"
set deck [file join $rundir track pass2.sp]
set f [open $deck w]
puts $f [deck_text "damlock loop_behav track pass 2" $vvp $ref2 $divpath $tstop2 $ctl2]
close $f
set text2 [run_spice $deck [file join $rundir track pass2.log]]
set st2 [log_states $text2]
set lock_line [regexp -inline {DAMLOCK LOCK 1 t ([-0-9.eE+]+)} $text2]
set t_track2 [first_state $st2 TRACK]
if {$t_track2 eq ""} { fail "track pass 2: TRACK not reached" }

puts "track_selfosc_count = $cnt"
puts "track_k = $kk"
puts "track_mode_tspc = [expr {$mode eq "TSPC" ? 1 : 0}]"
puts "track_phase_start_ps = [format %.2f [figure $text2 phase_start_ps]]"
puts "track_phase_pp_ps = [format %.2f [figure $text2 phase_pp_ps]]"
puts "track_ratio = [format %.4f [figure $text2 ratio]]"
puts "track_t_track_us = [format %.4f [expr {$t_track2 * 1e6}]]"
if {[llength $lock_line] == 2} {
    puts "track_t_lock_us = [format %.4f [expr {[lindex $lock_line 1] * 1e6}]]"
} else {
    puts "track_t_lock_us = -1"
}

# ================= case acquire: ACQUIRE from a frequency offset =================
set ov {P_RUN 1 P_START 4 P_PBAND 41 P_PFINE 656}
if {[catch {logic::build [file join $rundir acquire] $ov} vvp]} { fail $vvp }
set tstop 26.0e-6
set ref [file join $rundir acquire ref.txt]
set edges [write_ref $ref $tstop 1000000 0.0]
set deck [file join $rundir acquire acquire.sp]
set f [open $deck w]
puts $f [deck_text "damlock loop_behav acquire" $vvp $ref $divpath $tstop [lock_control $edges]]
close $f
set text [run_spice $deck [file join $rundir acquire acquire.log]]
set st [log_states $text]
foreach s {REALIGN ACQUIRE TRACK} {
    if {[first_state $st $s] eq ""} { fail "acquire: $s not reached" }
}
set gears [regexp -all -inline {DAMLOCK GEAR (\d)} $text]
set gl {}
foreach {- g} $gears { lappend gl $g }
set lock_line [regexp -inline {DAMLOCK LOCK 1 t ([-0-9.eE+]+)} $text]
puts "acq_t_acquire_us = [format %.4f [expr {[first_state $st ACQUIRE] * 1e6}]]"
puts "acq_t_track_us = [format %.4f [expr {[first_state $st TRACK] * 1e6}]]"
puts "acq_gear_shifts = [llength $gl]"
puts "acq_phase_pp_ps = [format %.2f [figure $text phase_pp_ps]]"
puts "acq_ratio = [format %.4f [figure $text ratio]]"
if {[llength $lock_line] == 2} {
    puts "acq_t_lock_us = [format %.4f [expr {[lindex $lock_line 1] * 1e6}]]"
} else {
    puts "acq_t_lock_us = -1"
}
puts "# gears taken in ACQUIRE: $gl (3 = 11 ... 0 = 00)"
