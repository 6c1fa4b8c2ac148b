# settle.tcl: the loop's settling run of the specification's two-run form:
# the logic (rtl/, through d_cosim) and the detector (bbpd, transistors)
# closed around a behavioural DCO and behavioural dividers fitted at the
# corner. benches/loop.tcl sources it after bench.tcl, logic.tcl and
# loopmeas.tcl; benches/dev/settle.tcl runs it standalone.
#
# What the deck holds (settle::deck_text):
#   reference  as benches/loop.tcl writes it: a PWL clock (bench::pwl_clock,
#              100 ps edges, times to 0.001 ps) behind Rref 50 Ohm onto
#              ref_in, its edges from k_sh on moved by the phase step's shift;
#              rst_n a PWL as there
#   logic      logic::deck (-vdd VDDL -vss 0 -preload -release -clk_q 0):
#              d_cosim, its bridges and kit-inverter drivers (logic_drv) on
#              their own supply VDDL, onto the nets named as damlock_core's
#              ports
#   detector   transistors: `xpd VDD VSS ref_in fb ref_clk early bbpd` from
#              the corner's leaf netlist, with the wire estimates of
#              ip/damlock_core.spice on its nets (bbpd_wires on ref_clk and
#              early, div456_wires on fb; their .subckt text copied from that
#              file at deck time)
#   DCO        behavioural, XSPICE d_osc: f = (f_free + k_fine (code - fine))
#              * (1 + p(gear) (up - dn)), code = fine0..fine5 binary + 64 x
#              each of seg1..seg15 at 1 (the nets the logic's drivers
#              drive, read at vdd/2), p(gear) the gear's proportional gain
#              (p00 for the tracking gear; p01, p10, p11 where given, else
#              p00: a run that leaves gear 00 fails anyway); 1 kHz while
#              dco_en is 0 (d_osc maps 0 V to 1 kHz, 1 GHz a volt). Its
#              output reaches the analog net `dco` through a dac_bridge
#              (20 ps edges), for the ratio only.
#   dividers   behavioural: /2 (cml_div2), /2 (tspc_div2 after the mux),
#              d_fdiv each; /M (div456) a d_state counter clocked by the
#              second /2, M = 4, 5, 6 from msel1 msel0 (msel1 = 1: 6), fb
#              high in its states 0..2 (half the period at M = 6), stall
#              holding it low; fb onto the analog net `fb` through a
#              dac_bridge whose linear ramp (0-100 %) is 1.25 x the fitted
#              10-90 % edge (rise and fall apart), loaded by div456_wires
#              and the bbpd.
#
# settle::run dir params
#   Writes, in folder dir (created), and runs (bench::ngspice_start, one
#   process, one thread) the settling run, and returns its figures as a
#   dict. params (a dict; every key without a default is required):
#     hdr net      the corner's model header and leaf-cell netlist
#     root         the project's root (ip/damlock_core.spice, benches/measure.py)
#     vdd          the supply (V)
#     vvp          the compiled logic (logic::build with P_RUN 1 P_NSEL 2
#                  P_MODE 1 P_START 3 P_PBAND band START_WAIT 16 P_PFINE fine)
#     preload release  the preload bits and their release time (logic::deck)
#     Tr           the reference's period (s)
#     fine         the preset fine code (0..1023; P_PFINE)
#     f_free       the DCO's free frequency at the preset codes (Hz)
#     k_fine       the fine gain (Hz a code, > 0)
#     p00          the tracking gear's proportional gain, a fraction of f a
#                  unit of (up - dn) (> 0); p01 p10 p11 optional
#     fb_rise      fb's 10-90 % rising edge (s); fb_fall its 90-10 % falling
#                  edge (default fb_rise)
#     e0           fb - ref_in at TRACK's first decision (s)
#     hold_cycles hold_frac after_cycles cap_cycles  lm::track_stop's rule
#     N 24, t0 10e-9, ks 2, start_wait 16, m_stop 11, edge 100e-12, rsrc 50,
#     t_rst 5e-9, tmax 10e-12 (the step limit), k_sh and shift (the phase
#     step's placement: where both are given, pass 1 is not run)
#   Placement (where k_sh and shift are not given): pass 1 (settle_p1.sp)
#   runs the same deck with the reference unshifted to half a cycle past
#   edge ks + m_stop and reads fb - ref_in there and the DCO's frequency
#   (lm::control); the shift is settle::shift's, the edges from
#   ks + m_stop + 1 on move by it, so that fb - ref_in is e0 at TRACK's
#   first decision (edge ks + start_wait). Pass 1's read of the frequency
#   must agree with f_free (the DCO at its preset codes) within 20 ppm.
#   Pass 2 (settle.sp) tracks to lm::track_stop's stop and writes
#   settle.txt (v(ref_in) v(fb) v(dco) v(early) v(up) v(dn)) and
#   settle_errors.txt (measure.py step: each cycle's ref edge and error).
#   Returned figures (benches/measure.py through bench::measure, as the
#   loop bench's T2): phase_pp_ps phase_rms_ps ratio settle_cycles
#   settled_cycles phase_step_ps track_step_ps phase_step_steps
#   lock_point_ps hold_cycle track_cycles, and e_first_ps (fb - ref_in at
#   TRACK's first decision, measured), f_read_hz (pass 1's read), shift_ps,
#   k_sh, sim_ns and wall_s (pass 2's), p1_sim_ns and p1_wall_s (pass 1's,
#   0 where it was not run).
#   Fails (bench::fail) on an ngspice error (bench::check_log), a CAP or
#   NOEDGE stop, no hold, no TRACK or TRACK at another edge, a GEAR,
#   BANDHOP or CALFAIL line of the logic, and a bad parameter.
#
# settle::deck_text params tstop control ksh sh   the deck's text (settle::run
#   writes it twice): params as settle::run's (its defaults apply), the .tran's
#   end tstop, the .control lines after `set xtrtol=7`, the reference's
#   edges from ksh on moved by sh (s); ksh < 0 leaves them unmoved.
# settle::freq_expr params   the B-source expression of the DCO's control
#   (GHz less 1 kHz: d_osc adds 1 kHz), 0 while dco_en is 0, from f_free
#   k_fine fine p00 (p01 p10 p11): errors on a
#   value that is not a number, a non-positive frequency or gain.
# settle::shift e1 e0 Tr f_free N n  the reference's shift (s) that puts
#   fb - ref_in at e0 n cycles after a read e1 (a DCO free at f_free keeps
#   the phase against a reference of period Tr but for n (N / f_free - Tr)),
#   wrapped into [-Tr/2 + 3.5 ns, Tr/2 + 3.5 ns) as benches/loop.tcl wraps
#   it. Errors on a value that is not a number.
# Known-answer tests: tests/test_settle.py.

namespace eval settle {}

proc settle::num {where name v} {
    if {![string is double -strict $v]} { error "$where: $name '$v' is not a number" }
    return $v
}

proc settle::freq_expr {p} {
    foreach k {f_free k_fine fine p00} {
        if {![dict exists $p $k]} { error "settle::freq_expr: no $k" }
        settle::num settle::freq_expr $k [dict get $p $k]
    }
    set ff [dict get $p f_free]
    set kf [dict get $p k_fine]
    set fine [dict get $p fine]
    set p00 [dict get $p p00]
    if {![string is integer -strict $fine] || $fine < 0 || $fine > 1023} {
        error "settle::freq_expr: fine code '$fine' is not an integer from 0 to 1023"
    }
    if {!($ff > 0) || !($kf > 0) || !($p00 > 0)} {
        error "settle::freq_expr: f_free $ff Hz, k_fine $kf Hz a code, p00 $p00: each must be positive"
    }
    foreach g {p01 p10 p11} {
        set $g $p00
        if {[dict exists $p $g]} {
            set $g [settle::num settle::freq_expr $g [dict get $p $g]]
            if {!([set $g] > 0)} { error "settle::freq_expr: $g [set $g] is not positive" }
        }
    }
    set h "{vdd/2}"
    set code {}
    foreach i {0 1 2 3 4 5} { lappend code "[expr {1 << $i}]*u(v(fine$i)-$h)" }
    for {set k 1} {$k <= 15} {incr k} { lappend code "64*u(v(seg$k)-$h)" }
    set g0 "u(v(gear0)-$h)"
    set g1 "u(v(gear1)-$h)"
    # p(gear): p00 + (p01 - p00) [gear 01] + (p10 - p00) [gear 10] + (p11 - p00) [gear 11]
    set pg [format "(%.9g + %.9g*%s*(1-%s) + %.9g*%s*(1-%s) + %.9g*%s*%s)" $p00 \
        [expr {$p01 - $p00}] $g0 $g1 [expr {$p10 - $p00}] $g1 $g0 [expr {$p11 - $p00}] $g1 $g0]
    return [format "u(v(dco_en)-%s) * ((%.12g + %.9g*((%s) - %d)) * (1 + %s*(u(v(up)-%s) - u(v(dn)-%s))) - 1e-6)" \
        $h [expr {$ff / 1e9}] [expr {$kf / 1e9}] [join $code +] $fine $pg $h $h]
}

proc settle::shift {e1 e0 Tr f_free N n} {
    foreach {name v} [list e1 $e1 e0 $e0 Tr $Tr f_free $f_free N $N n $n] {
        settle::num settle::shift $name $v
    }
    if {!($Tr > 0) || !($f_free > 0) || !($N > 0)} {
        error "settle::shift: period $Tr s, f_free $f_free Hz, N $N"
    }
    set e [expr {$e1 + $n * ($N / double($f_free) - $Tr) - $e0}]
    set lo [expr {-$Tr / 2.0 + 3.5e-9}]
    return [expr {$e - $Tr * floor(($e - $lo) / $Tr)}]
}

# The .subckt text of one subcircuit of ip/damlock_core.spice (the wire
# estimates the detector's nets carry in the core).
proc settle::subckt_text {root name} {
    set path [file join $root ip damlock_core.spice]
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -nocase -- "\n(\\.subckt\\s+$name\\s\[^\n\]*\n.*?\\.ends\\s+$name)\\s*\n" $text -> body]} {
        error "settle: no .subckt $name in $path"
    }
    return $body
}

# the behavioural divider /M's state table (d_state): states 0..5 count,
# 6 is stalled; inputs msel1 msel0 stall
proc settle::div_table {path} {
    set f [open $path w]
    puts $f "* behavioural div456 (benches/lib/settle.tcl): M = 4, 5, 6 by msel1 msel0;"
    puts $f "* fb high in states 0..2 (half the period at M = 6); stall holds state 6, fb low"
    for {set s 0} {$s <= 6} {incr s} {
        foreach m1 {0 1} {
            foreach m0 {0 1} {
                foreach st {0 1} {
                    set m [expr {$m1 ? 6 : ($m0 ? 5 : 4)}]
                    # a d_state output belongs to the state, whatever the
                    # inputs: high in 0..2, half the period at M = 6 (N = 24);
                    # at M = 4 and 5, which the loop does not use, 3 of M
                    set out [expr {$s <= 2 ? "1s" : "0s"}]
                    if {$st} {
                        set n 6
                    } elseif {$s == 6} {
                        set n 0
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

# The deck's text (header: settle::deck_text).
proc settle::deck_text {p tstop control ksh sh} {
    set p [settle::defaults $p]
    foreach k {hdr net root vdd vvp preload release Tr t0 edge rsrc t_rst fine f_free k_fine p00 fb_rise fb_fall tmax} {
        set $k [dict get $p $k]
    }
    set lvl [expr {$vdd / 2.0}]
    set L {}
    lappend L "* damlock settling run: behavioural DCO and dividers, transistor bbpd,"
    lappend L "* the logic through d_cosim (benches/lib/settle.tcl)"
    lappend L ".include $hdr"
    lappend L ".include $net"
    lappend L "Vdd VDD 0 {vdd}"
    lappend L "* the logic's output drivers have their own supply"
    lappend L "Vddl VDDL 0 {vdd}"
    lappend L "* the reference: period [format %.6f [expr {$Tr * 1e9}]] ns, 100 ps edges, through its source impedance"
    set rises {}
    for {set k 0} {$t0 + $k * $Tr < $tstop + $Tr} {incr k} {
        lappend rises [expr {$t0 + $k * $Tr + ($ksh >= 0 && $k >= $ksh ? $sh : 0.0)}]
    }
    lappend L "Vref refsrc 0 PWL[bench::pwl_text [bench::pwl_clock $rises $Tr $edge $vdd] fine]"
    lappend L "Rref refsrc ref_in $rsrc"
    lappend L "Vrst rst_n 0 PWL(0 0 $t_rst 0 [expr {$t_rst + 1e-9}] {vdd})"
    lappend L "* ---- the detector, transistors, with the core's wire estimates"
    lappend L "xpd VDD 0 ref_in fb ref_clk early bbpd"
    lappend L "xpd_w 0 ref_clk early bbpd_wires"
    lappend L "xdiv_w 0 fb div456_wires"
    lappend L "* (copied from ip/damlock_core.spice)"
    lappend L [settle::subckt_text $root bbpd_wires]
    lappend L [settle::subckt_text $root div456_wires]
    lappend L "* ---- the logic"
    lappend L [logic::deck $vvp -vdd VDDL -vss 0 -preload $preload -release $release -clk_q 0]
    lappend L "* ---- behavioural DCO (fitted: f_free [format %.7g $f_free] Hz at fine $fine,"
    lappend L "* k_fine [format %.4g $k_fine] Hz a code, p00 [format %.4g $p00]); control in GHz, 1 V a GHz"
    set ex [settle::freq_expr $p]
    # B-source lines of at most about 200 characters (continuation lines)
    set words [split $ex " "]
    set line "Bst_ctl st_ctl 0 V ="
    foreach w $words {
        if {[string length $line] + [string length $w] > 200} { lappend L $line; set line "+" }
        append line " $w"
    }
    lappend L $line
    lappend L "ast_dco st_ctl st_dco st_osc"
    lappend L "* 1 GHz a volt from 1 kHz at 0 V: d_osc reads its control once before the"
    lappend L "* operating point, as 0 V, where a frequency of 0 would be an error; the"
    lappend L "* control takes the 1 kHz off again while dco_en is 1"
    lappend L ".model st_osc d_osc(cntl_array=\[0 10\] freq_array=\[1e3 10000001000\] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"
    lappend L "* ---- behavioural dividers: /2 (cml_div2), /2 (tspc_div2 after the mux), /M (div456)"
    lappend L "ast_ctl \[msel1 msel0 stall\] \[st_m1 st_m0 st_stall\] st_adc"
    lappend L ".model st_adc adc_bridge(in_low=\{vdd/2\} in_high=\{vdd/2\} rise_delay=1e-12 fall_delay=1e-12)"
    lappend L "ast_cml st_dco st_cml st_div2"
    lappend L "ast_tsq st_cml st_q st_div2"
    lappend L ".model st_div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)"
    lappend L "ast_zero st_zero st_pd"
    lappend L ".model st_pd d_pulldown(load=1e-15)"
    lappend L "ast_div \[st_m1 st_m0 st_stall\] st_q st_zero \[st_fb\] st_div"
    lappend L ".model st_div d_state(clk_delay=1e-12 reset_delay=1e-12 state_file=\"div456.txt\" reset_state=0)"
    set fr [expr {$fb_rise / 0.8}]
    set ffa [expr {$fb_fall / 0.8}]
    lappend L "* fb onto its net: a linear ramp of 1.25 x the fitted 10-90 % edge"
    lappend L "* (rise [format %.1f [expr {$fb_rise * 1e12}]] ps, fall [format %.1f [expr {$fb_fall * 1e12}]] ps)"
    lappend L "ast_fb \[st_fb\] \[fb\] st_fbdac"
    lappend L ".model st_fbdac dac_bridge(out_low=0 out_high=\{vdd\} out_undef=\{vdd/2\} input_load=1e-15 t_rise=[format %.6g $fr] t_fall=[format %.6g $ffa])"
    lappend L "* the DCO as an analog net, for the ratio only"
    lappend L "ast_dcoa \[st_dco\] \[dco\] st_dcodac"
    lappend L ".model st_dcodac dac_bridge(out_low=0 out_high=\{vdd\} out_undef=\{vdd/2\} input_load=1e-15 t_rise=2e-11 t_fall=2e-11)"
    lappend L "Rdco dco 0 1meg"
    lappend L ".options method=trap"
    lappend L "* The step limit. The deck's analog parts are the reference (PWL, its"
    lappend L "* corners breakpoints), the bbpd's transistors, the logic's drivers and"
    lappend L "* the bridges, whose ramps are breakpoints too: the DCO and the dividers"
    lappend L "* are events at exact times and take no step. What the limit must"
    lappend L "* resolve is the detector's decision, fb's ramp against ref_in's at the"
    lappend L "* StrongARM's sampling instant, to well under the tracking step"
    lappend L "* (0.1 ps of a 1.4 to 1.8 ps step): [format %.0f [expr {$tmax * 1e12}]] ps puts 10 points on ref_in's"
    lappend L "* 100 ps edge and 30 on fb's; docs/notes/loop-two-run.md has its halving."
    lappend L ".tran 10p $tstop 0 $tmax"
    lappend L ".control"
    lappend L "set num_threads=1"
    lappend L "* ngspice cuts trtol to 1 in any deck with XSPICE 'A' devices; xtrtol"
    lappend L "* restores its default, 7, as in benches/loop.tcl"
    lappend L "set xtrtol=7"
    lappend L $control
    lappend L ".endc"
    lappend L ".end"
    return [join $L "\n"]
}

proc settle::write {name text} {
    set f [open $name w]; puts $f $text; close $f
}

proc settle::printed {log name what} {
    if {![regexp -line "^$name = (\\S+)" $log -> v] || ![string is double -strict $v]} {
        bench::fail "settling run: no '$name' printed in $what's log"
    }
    return $v
}

# the parameters with their defaults filled in (settle::run's list)
proc settle::defaults {p} {
    foreach {k v} {N 24 t0 10e-9 ks 2 start_wait 16 m_stop 11 edge 100e-12 rsrc 50 t_rst 5e-9 tmax 10e-12} {
        if {![dict exists $p $k]} { dict set p $k $v }
    }
    if {![dict exists $p fb_fall] && [dict exists $p fb_rise]} { dict set p fb_fall [dict get $p fb_rise] }
    return $p
}

proc settle::run {dir p} {
    set p [settle::defaults $p]
    foreach k {hdr net root vdd vvp preload release Tr fine f_free k_fine p00 fb_rise fb_fall e0
        hold_cycles hold_frac after_cycles cap_cycles} {
        if {![dict exists $p $k]} { bench::fail "settling run: no parameter $k" }
    }
    foreach k {vdd release Tr f_free k_fine p00 fb_rise fb_fall e0 hold_frac N t0 edge rsrc t_rst tmax} {
        if {![string is double -strict [dict get $p $k]]} {
            bench::fail "settling run: $k '[dict get $p $k]' is not a number"
        }
    }
    foreach k {Tr fb_rise fb_fall tmax} {
        if {!([dict get $p $k] > 0)} { bench::fail "settling run: $k [dict get $p $k] is not positive" }
    }
    if {[catch {settle::freq_expr $p} msg]} { bench::fail "settling run: $msg" }
    foreach k {hdr net vvp} {
        dict set p $k [file normalize [dict get $p $k]]
        if {![file readable [dict get $p $k]]} { bench::fail "settling run: $k names an unreadable file: [dict get $p $k]" }
    }
    dict with p {}
    set lvl [expr {$vdd / 2.0}]
    set here [pwd]
    file mkdir $dir
    cd $dir
    settle::div_table div456.txt

    # ---- pass 1: the placement
    set t_k [lm::t_meas $t0 $ks $m_stop $Tr]
    if {[dict exists $p k_sh] && [dict exists $p shift]} {
        set e1 {}
        set f_read {}
        set p1_sim 0.0
        set p1_wall 0.0
    } else {
        set ts1 [expr {$t_k + $Tr / 2.0 + 3e-9}]
        set ctl1 [join [list "save v(ref_in) v(fb) v(dco)" "run" \
            [lm::control $t0 $ks $m_stop 6 $N $lvl $Tr] "rusage all" "quit"] "\n"]
        settle::write settle_p1.sp [settle::deck_text $p $ts1 $ctl1 -1 0.0]
        set ms [clock milliseconds]
        set log1 [bench::ngspice_wait [bench::ngspice_start settle_p1.sp settle_p1.log]]
        set p1_wall [expr {([clock milliseconds] - $ms) / 1000.0}]
        set p1_sim [expr {$ts1 * 1e9}]
        set e1 [settle::printed $log1 e1 "pass 1"]
        set f_read [settle::printed $log1 ffree "pass 1"]
        if {abs($f_read / $f_free - 1.0) > 20e-6} {
            bench::fail "settling run, pass 1: the behavioural DCO read [format %.7g $f_read] Hz at its preset codes,\
 not f_free [format %.7g $f_free] Hz (within 20 ppm): the code the logic drives is not fine $fine"
        }
        dict set p k_sh [expr {$ks + $m_stop + 1}]
        if {[catch {settle::shift $e1 $e0 $Tr $f_free $N [expr {$start_wait - $m_stop}]} sh]} {
            bench::fail "settling run: $sh"
        }
        dict set p shift $sh
    }
    set k_sh [dict get $p k_sh]
    set shift [dict get $p shift]

    # ---- pass 2: the settling run
    set t_track [expr {$t0 + ($ks + $start_wait) * $Tr + $shift}]
    set tstop [lm::track_tstop $t_track $Tr $cap_cycles $after_cycles]
    set ctl [join [list \
        "save v(ref_in) v(fb) v(dco) v(early) v(up) v(dn)" \
        [lm::track_stop $t_track $Tr $lvl $hold_cycles $hold_frac $after_cycles $cap_cycles] \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata settle.txt v(ref_in) v(fb) v(dco) v(early) v(up) v(dn)" \
        "rusage all" \
        "quit"] "\n"]
    settle::write settle.sp [settle::deck_text $p $tstop $ctl $k_sh $shift]
    set ms [clock milliseconds]
    set log [bench::ngspice_wait [bench::ngspice_start settle.sp settle.log]]
    set wall [expr {([clock milliseconds] - $ms) / 1000.0}]
    if {[regexp -line {DAMLOCK_T2 (CAP|NOEDGE) cycle (\S+)} $log -> why jc]} {
        cd $here
        if {$why eq "CAP"} {
            bench::fail "settling run: the error did not hold ($hold_cycles cycles within [expr {$hold_frac * 100}] % of the step) by TRACK's cycle $cap_cycles"
        }
        bench::fail "settling run: no fb or ref_in edge in TRACK's cycle $jc"
    }
    if {![regexp -line {DAMLOCK_T2 HOLD cycle (\S+) step (\S+) spread (\S+)} $log -> jhold hstep hspread]} {
        cd $here
        bench::fail "settling run printed no hold (see [file join $dir settle.log])"
    }
    if {![regexp -line {DAMLOCK_T2 END t (\S+)} $log -> t_end] || ![string is double -strict $t_end]} {
        cd $here
        bench::fail "settling run printed no end time (see [file join $dir settle.log])"
    }
    set jhold [expr {int(round($jhold))}]
    set t_want [expr {$t_track + ($jhold + $after_cycles + 0.6) * $Tr}]
    if {abs($t_end - $t_want) > 1e-9} {
        cd $here
        bench::fail "settling run ended at $t_end s, not 0.6 periods after TRACK's cycle [expr {$jhold + $after_cycles}] ($t_want s)"
    }
    if {![regexp -line {DAMLOCK STATE TRACK t (\S+)} $log -> t_tr_log]} {
        cd $here
        bench::fail "settling run never reached TRACK"
    }
    if {abs($t_tr_log - $t_track) > $Tr / 4.0} {
        cd $here
        bench::fail "settling run entered TRACK at $t_tr_log s, not at edge [expr {$ks + $start_wait}] ($t_track s)"
    }
    if {[regexp -line {DAMLOCK (GEAR|BANDHOP|CALFAIL)[^\n]*} $log line]} {
        cd $here
        bench::fail "settling run left the tracking gear: $line"
    }

    set R [dict create]
    set pp [bench::measure phase_pp settle.txt --ref v(ref_in) --ref-level $lvl --col v(fb) --level $lvl --n 20]
    set prms [bench::measure phase_rms settle.txt --ref v(ref_in) --ref-level $lvl --col v(fb) --level $lvl --n 20]
    set ra [bench::measure ratio settle.txt --ref v(ref_in) --ref-level $lvl --col v(dco) --level $lvl --n 20]
    lassign [bench::measure step settle.txt --ref v(ref_in) --ref-level $lvl --col v(fb) --level $lvl \
        --from [expr {$t_track - $Tr / 2.0}] --n 20 --out settle_errors.txt] settle after step slew elock
    set fe [open settle_errors.txt]; set first [lindex [split [string trim [read $fe]] "\n"] 0]; close $fe
    cd $here
    set e_first [lindex $first 1]
    if {![string is double -strict $e_first]} { bench::fail "settling run: no first error in settle_errors.txt" }
    dict set R phase_pp_ps [expr {$pp * 1e12}]
    dict set R phase_rms_ps [expr {$prms * 1e12}]
    dict set R ratio $ra
    dict set R settle_cycles $settle
    dict set R settled_cycles $after
    dict set R phase_step_ps [expr {$step * 1e12}]
    dict set R track_step_ps [expr {$slew * 1e12}]
    dict set R phase_step_steps [expr {abs($step) / $slew}]
    dict set R lock_point_ps [expr {$elock * 1e12}]
    dict set R hold_cycle $jhold
    dict set R track_cycles [expr {$jhold + $after_cycles}]
    dict set R e_first_ps [expr {$e_first * 1e12}]
    dict set R f_read_hz [expr {$f_read eq "" ? 0.0 : $f_read}]
    dict set R shift_ps [expr {$shift * 1e12}]
    dict set R k_sh $k_sh
    dict set R sim_ns [expr {$t_end * 1e9}]
    dict set R wall_s $wall
    dict set R p1_sim_ns $p1_sim
    dict set R p1_wall_s $p1_wall
    return $R
}
