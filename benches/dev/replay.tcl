# replay.tcl: the whole damlock_core on transistors with the logic's control
# outputs replayed cycle by cycle from a code sequence, at a given time step
# limit: the convergence run of a deck of the loop's kind
# (docs/notes/loop-step-limit.md). Not a bench of signoff; CI does not run it.
#
# The deck is the loop bench's (benches/loop.tcl deck_text) less the logic:
# damlock_core with its output's load (bench::core_lines), the reference a
# PULSE clock of 100 ps edges behind 50 Ohm, and every control net of the
# core driven, as the logic drives it, through logic_drv (the kit-inverter
# driver that benches/lib/logic.tcl puts after each dac_bridge), here from a
# PWL source of 50 ps edges (the dac_bridge's). The logic's adc_bridges
# are not there; they load nothing in the loop deck either. With no XSPICE
# 'A' device in the deck ngspice keeps trtol at 7, as the loop deck gets
# with `set xtrtol=7`. Static controls as in TRACK in CML mode, N = 24:
# bias_en 1, msel 10 (M = 6), hold, tspc_en, sel_tspc, cml_pd and stall 0;
# dco_en and mux_rst_n are 0 at the DC operating point (the ring does not
# start from it; the clock mux sits in reset there, as in the loop deck)
# and rise at t_on; reference edge 0 is placed so that fb's edges come
# near ref_in's (t_on, fb_first below). band is held; fine, up, dn and gear
# follow the sequence, one row a reference cycle.
#
# A sequence file (written by `synth` or `extract` below) holds lines
#   period P     the reference period (s)
#   start T      (optional) dco_en and mux_rst_n rise at T (s); t_on
#                without it
#   t0 T         (optional) reference edge 0 at T (s); without it 5 ns
#                with a start line, else where fb_first puts fb's edges
#                near ref_in's
#   lag D        the sources' edges start D after each reference edge (s)
#   band B       the band code, held
#   window W     the last W rows are the measured window
#   row FINE UP DN GEAR   one a reference cycle, in order
# Row k holds from reference edge k (plus lag) to edge k + 1 (plus lag);
# row 0 holds at the DC operating point too. Reference edge 0 is at t0.
# The rows before the window are the lead-in: the DCO starts 9 ns before
# edge 1, and its frequency settles within 0.03 % some 80 ns after its
# start (docs/notes/loop-runtime.md), so a lead-in of 6 rows (the window's
# first edge, 7, some 130 ns after the start) is the default of `synth`
# and `extract`.
# The window: fb - ref_in at the W reference edges that end its W cycles
# (the loop bench's last-20 figures read the same edges), their spread
# and rms as measured and less their least-squares line (the replay is
# open-loop: the DCO's frequency at a step limit sets a ramp of phase that
# the loop would take up with its integral), and the DCO's mean frequency
# (t3p - t3n) over the W periods (benches/measure.py window).
#
# Usage, from the project's root:
#   tclsh benches/dev/replay.tcl synth SEQ [BAND FINE FRAC PERIOD LEAD WIN LAG [START]]
#       a synthetic sequence: the tracking gear's integral (1/16 LSB a
#       decision) and first-order sigma-delta on fine, from FINE + FRAC, with
#       the decisions of a fixed ten-cycle pattern (+-+-++-+--), up/dn from
#       each decision, gear 00. Defaults: 52 407 0.40 19.97819e-9 6 20 0.35e-9
#   tclsh benches/dev/replay.tcl extract WAVE SEQ BAND CORNER [LEAD WIN]
#       the last WIN cycles of a recorded tracking run and LEAD before them:
#       WAVE is a wrdata file with v(ref_in), v(up), v(dn), v(fine0) ..
#       v(fine5), v(seg1) .. v(seg15), v(gear0), v(gear1) (the core's
#       control nets; the code is 64 x the selects on plus the LSBs), read half a
#       period after each reference edge; lag from the up and dn nets'
#       crossings after the reference edges, less the drivers' delay
#       (drv_delay below). Defaults LEAD 6, WIN 20.
#   tclsh benches/dev/replay.tcl hold SEQ_IN SEQ_OUT
#       the same sequence with every row its first (the codes held)
#   tclsh benches/dev/replay.tcl run CORNER TMAX_PS SEQ NAME
#       one run at the step limit (more .options from REPLAY_OPTIONS, for
#       example "reltol=1e-4 klu"); writes under build/dev/replay/ (DEV_DIR
#       overrides) NAME.sp, NAME.log, NAME.txt (waveforms), NAME.err (the
#       window's errors) and NAME.res (its figures), and prints them.
#   tclsh benches/dev/replay.tcl window NAME
#       the figures of run NAME again, from its files (as `run` ends)
#   tclsh benches/dev/replay.tcl table NAME ...
#       the table of runs (of one sequence), each against the run of the
#       smallest step limit, and the limit that the rule picks
#       (architecture.md: halving the limit moves phase_pp and phase_rms
#       by less than 0.1 ps).

source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join $dev::root benches lib bench.tcl]
source [file join $dev::root benches lib logic.tcl]

namespace eval replay {
    variable t0 5e-9          ;# reference edge 0
    variable edge 100e-12     ;# reference edges, 0-100 %, as in the loop bench
    variable rsrc 50          ;# reference source impedance (Ohm)
    variable t_src 50e-12     ;# the sources' edges (a dac_bridge's)
    # a sequence's lag is its sources' edge start after the reference's
    # source edge; a recorded run gives its nets' crossings after ref_in's
    # crossing. The replay's up net crossed 409 ps after ref_in's crossing
    # with a lag of 350 ps (tt, 40 ps step limit, the synthetic sequence):
    # 109 ps from the source's edge start (half its 50 ps edge, logic_drv
    # and the core's load) less ref_in's 50 ps. A recorded lag less this
    # difference is the lag that reproduces it
    variable drv_delay 59e-12
    variable rule_ps 0.1      ;# architecture.md's rule, at tt
    # open-loop, fb's phase is set by when the DCO starts. Before it starts
    # the divider chain's output moves by itself after the operating point
    # (fb crossed VDD/2 rising at 8.9 and 19.7 ns with the DCO stopped),
    # so fb's first regular edge does not follow dco_en by a fixed delay:
    # 19.9 ns after dco_en's source edge at 19.2 ns, 9.1 ns after it at
    # 25.0 ns (tt, 40 ps step limit). Without start and t0 lines, dco_en
    # and mux_rst_n rise at t_on (25.042 ns), fb's first regular edge then
    # crossed at fb_first (34.131 ns), and reference edge 1 is placed to
    # cross 45 ps after it, near the loop's lock point at tt
    # (lock_point_ps about -45 to -50, docs/notes/loop-runtime.md), so
    # that the code changes fall after fb's edges as they do in lock.
    # ref_in crosses ref_cross after each source edge begins. The DCO's
    # own frequency at each step limit then moves fb over the run (the
    # slope in the results)
    variable t_on 25.042e-9
    variable fb_first 34.131e-9
    variable ref_cross 50e-12
    variable lock_point -45e-12
    variable static {bias_en 1 msel1 1 msel0 0 hold 0 tspc_en 0 sel_tspc 0 cml_pd 0 stall 0}
}

proc replay::measure {args} {
    if {[catch {exec python3 [file join $dev::root benches measure.py] {*}$args 2>@1} out]} {
        dev::fail "measure $args: $out"
    }
    return [string trim $out]
}

# ---- sequence files
proc replay::write_seq {path period lag band win rows comment {start {}} {t0 {}}} {
    set f [open $path w]
    foreach c $comment { puts $f "# $c" }
    puts $f [format "period %.9e" $period]
    if {$start ne ""} { puts $f [format "start %.9e" $start] }
    if {$t0 ne ""} { puts $f [format "t0 %.9e" $t0] }
    puts $f [format "lag %.6e" $lag]
    puts $f "band $band"
    puts $f "window $win"
    foreach r $rows { puts $f "row [join $r]" }
    close $f
}

proc replay::read_seq {path} {
    if {![file readable $path]} { dev::fail "no sequence file $path" }
    set f [open $path]; set lines [split [read $f] "\n"]; close $f
    set d [dict create rows {}]
    set n 0
    foreach l $lines {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        set k [lindex $l 0]
        switch -- $k {
            period - lag - start - t0 {
                if {[llength $l] != 2 || ![string is double -strict [lindex $l 1]]} { dev::fail "$path:$n: '$l'" }
                dict set d $k [lindex $l 1]
            }
            band - window {
                if {[llength $l] != 2 || ![string is integer -strict [lindex $l 1]]} { dev::fail "$path:$n: '$l'" }
                dict set d $k [lindex $l 1]
            }
            row {
                if {[llength $l] != 5} { dev::fail "$path:$n: a row is FINE UP DN GEAR: '$l'" }
                lassign [lrange $l 1 end] fi u dn g
                foreach {v lo hi} [list $fi 0 1023 $u 0 1 $dn 0 1 $g 0 3] {
                    if {![string is integer -strict $v] || $v < $lo || $v > $hi} { dev::fail "$path:$n: '$l'" }
                }
                dict lappend d rows [list $fi $u $dn $g]
            }
            default { dev::fail "$path:$n: unknown line '$l'" }
        }
    }
    foreach k {period lag band window} {
        if {![dict exists $d $k]} { dev::fail "$path: no '$k' line" }
    }
    set nr [llength [dict get $d rows]]
    set w [dict get $d window]
    if {$w < 3 || $nr < $w + 1} { dev::fail "$path: $nr rows for a window of $w: need a lead-in" }
    if {[dict get $d band] < 0 || [dict get $d band] > 63} { dev::fail "$path: band out of range" }
    if {!([dict get $d period] > 0) || [dict get $d lag] < 0 || [dict get $d lag] > [dict get $d period] / 2} {
        dev::fail "$path: period or lag out of range"
    }
    return $d
}

# reference edge 0: the sequence's t0 line; else 5 ns with a start line,
# or where edge 1 crosses 45 ps after fb's first regular edge without one
proc replay::t0_of {seq} {
    variable t0
    variable fb_first
    variable ref_cross
    variable lock_point
    if {[dict exists $seq t0]} { return [dict get $seq t0] }
    if {[dict exists $seq start]} { return $t0 }
    return [expr {$fb_first - $lock_point - $ref_cross - [dict get $seq period]}]
}

# dco_en's and mux_rst_n's source edge: the sequence's start line, or t_on
proc replay::t_on_of {seq} {
    variable t_on
    if {[dict exists $seq start]} { return [dict get $seq start] }
    return $t_on
}

# ---- synthetic sequence: gear 00's integral and sigma-delta (rtl/damlock_dlf.sv)
proc replay::synth {path band fine frac period lead win lag {start {}}} {
    set F 10
    set one [expr {1 << $F}]
    set step [expr {4 << 4}]          ;# P_GSTEP0 'h44: 1/16 LSB
    set integ [expr {$fine * $one + int(round($frac * $one))}]
    set sd 0
    set pat {1 -1 1 -1 1 1 -1 1 -1 -1}
    # row 0: the codes at the operating point (up, as after a first decision)
    set rows [list [list $fine 1 0 0]]
    for {set k 1} {$k < $lead + $win} {incr k} {
        set d [lindex $pat [expr {($k - 1) % [llength $pat]}]]
        set integ [expr {$integ + $d * $step}]
        set sum [expr {$sd + ($integ & ($one - 1))}]
        set sd [expr {$sum & ($one - 1)}]
        set fi [expr {($integ >> $F) + ($sum >> $F)}]
        lappend rows [list $fi [expr {$d > 0}] [expr {$d < 0}] 0]
    }
    replay::write_seq $path $period $lag $band $win $rows [list \
        "synthetic sequence, benches/dev/replay.tcl synth $band $fine $frac $period $lead $win $lag" \
        "gear 00: integral from $fine + $frac, 1/16 LSB a decision, decisions +-+-++-+-- repeated"] $start
}

# ---- a recorded run's codes
proc replay::extract_seq {wave path band corner lead win} {
    variable drv_delay
    if {![file readable $wave]} { dev::fail "no waveform file $wave" }
    if {![dict exists $dev::corners $corner]} { dev::fail "unknown corner $corner" }
    set vdd [dict get [dict get $dev::corners $corner] vdd]
    set lvl [expr {$vdd / 2.0}]
    set refs [replay::measure edges $wave --col v(ref_in) --level $lvl]
    set nr [expr {$lead + $win}]
    if {[llength $refs] < $nr + 2} { dev::fail "$wave: [llength $refs] reference edges, need [expr {$nr + 2}]" }
    # rows: the cycles from edge end-(nr+1) (0-based end: the last edge)
    set tfirst [lindex $refs end-$nr]
    # the period over the rows' span (the tracking run moves its edges once,
    # before TRACK, for the phase step)
    set period [expr {([lindex $refs end] - $tfirst) / double($nr)}]
    # the code as the logic drives it: six binary LSBs (fine0..fine5) and
    # the 15 thermometer selects of its top four bits (seg1..seg15)
    set lo_cols {}
    for {set i 0} {$i < 6} {incr i} { lappend lo_cols v(fine$i) }
    set seg_words {}
    for {set k 1} {$k <= 15} {incr k} { lappend seg_words --word seg$k=v(seg$k) }
    set out [replay::measure codes $wave --ref v(ref_in) --ref-level $lvl --from [expr {$tfirst - 1e-9}] \
        --n $nr --at 0.5 --vdd $vdd --word lo=[join $lo_cols ,] --word up=v(up) --word dn=v(dn) \
        --word gear=v(gear0),v(gear1) {*}$seg_words]
    set lines [lrange [split $out "\n"] 1 end]
    if {[llength $lines] != $nr} { dev::fail "$wave: [llength $lines] rows of codes for $nr cycles" }
    set rows {}
    foreach l $lines {
        lassign $l lo up dn gear
        set segs [lrange $l 4 end]
        # the selects must be a thermometer code: k on implies k-1 on
        set top 0
        foreach s $segs { if {$s} { incr top } }
        for {set k 0} {$k < 15} {incr k} {
            if {[lindex $segs $k] != ($k < $top)} { dev::fail "$wave: selects $segs are not a thermometer code" }
        }
        lappend rows [list [expr {64 * $top + $lo}] $up $dn $gear]
    }
    # the lag: up's and dn's crossings after the reference edges in the rows' span
    set lags {}
    foreach c {v(up) v(dn)} {
        foreach x [replay::measure lags $wave --ref v(ref_in) --ref-level $lvl --col $c --level $lvl] {
            lappend lags $x
        }
    }
    set lags [lsort -real $lags]
    if {[llength $lags] < 3} { dev::fail "$wave: too few up/dn edges for the lag" }
    set med [lindex $lags [expr {[llength $lags] / 2}]]
    replay::write_seq $path $period [expr {$med - $drv_delay}] $band $win $rows [list \
        "recorded sequence: the last $win cycles of $wave and $lead before them" \
        [format "up/dn cross %.1f ps (median of %d) after ref_in's edges; sources start %.0f ps earlier" \
            [expr {$med * 1e12}] [llength $lags] [expr {$drv_delay * 1e12}]]]
}

# ---- the deck
proc replay::pwl {times vals vdd} {
    variable t_src
    set v [lindex $vals 0]
    set pts [list 0 [expr {$v * $vdd}]]
    foreach t [lrange $times 1 end] nv [lrange $vals 1 end] {
        if {$nv != $v} {
            lappend pts [format %.6e $t] [expr {$v * $vdd}] [format %.6e [expr {$t + $t_src}]] [expr {$nv * $vdd}]
            set v $nv
        }
    }
    return "PWL([join $pts])"
}

proc replay::deck {seq hdr net vdd tmax wave} {
    set t0 [replay::t0_of $seq]
    variable edge
    variable rsrc
    variable static
    set Tr [dict get $seq period]
    set lag [dict get $seq lag]
    set band [dict get $seq band]
    set rows [dict get $seq rows]
    set nr [llength $rows]
    # row k from edge k + lag; row 0 at the operating point and until edge 1
    set t_on [replay::t_on_of $seq]
    set times {}
    for {set k 0} {$k < $nr} {incr k} { lappend times [expr {$t0 + $k * $Tr + $lag}] }
    set tstop [expr {$t0 + $nr * $Tr + 2e-9}]
    set L {}
    lappend L "* damlock_core, logic's outputs replayed: benches/dev/replay.tcl"
    lappend L ".include $hdr"
    lappend L ".include $net"
    foreach p {dco cml_div2 damlock_core} { lappend L ".include [file join $dev::root ip $p.spice]" }
    lappend L "Vdd VDD 0 {vdd}"
    lappend L "* the control drivers' own supply, as in the loop deck"
    lappend L "Vddl VDDL 0 {vdd}"
    lappend L "* the reference: period [format %.6f [expr {$Tr * 1e9}]] ns, 100 ps edges, through its source impedance"
    lappend L "Vref refsrc 0 PULSE(0 {vdd} $t0 $edge $edge [expr {$Tr / 2.0 - $edge}] $Tr)"
    lappend L "Rref refsrc ref_in $rsrc"
    lappend L {*}[bench::core_lines]
    lappend L "* control nets: a source of 50 ps edges (the dac_bridge's) -> logic_drv"
    foreach b [logic::drive_bits] {
        if {[regexp {^band([0-9])$} $b -> i]} {
            set vals [list [expr {($band >> $i) & 1}]]
            set src "[expr {(($band >> $i) & 1) * $vdd}]"
        } elseif {[regexp {^fine([0-5])$} $b -> i]} {
            set vals {}
            foreach r $rows { lappend vals [expr {([lindex $r 0] >> $i) & 1}] }
            set src [replay::pwl $times $vals $vdd]
        } elseif {[regexp {^seg([0-9]+)$} $b -> k]} {
            # thermometer select k: on when the code's top four bits are at least k
            set vals {}
            foreach r $rows { lappend vals [expr {([lindex $r 0] >> 6) >= $k}] }
            set src [replay::pwl $times $vals $vdd]
        } elseif {$b eq "up" || $b eq "dn"} {
            set j [expr {$b eq "up" ? 1 : 2}]
            set vals {}
            foreach r $rows { lappend vals [lindex $r $j] }
            set src [replay::pwl $times $vals $vdd]
        } elseif {[regexp {^gear([01])$} $b -> i]} {
            set vals {}
            foreach r $rows { lappend vals [expr {([lindex $r 3] >> $i) & 1}] }
            set src [replay::pwl $times $vals $vdd]
        } elseif {$b eq "dco_en" || $b eq "mux_rst_n"} {
            set src [replay::pwl [list 0 $t_on] {0 1} $vdd]
        } elseif {[dict exists $static $b]} {
            set src "[expr {[dict get $static $b] * $vdd}]"
        } else {
            dev::fail "no value for control $b"
        }
        lappend L "Vs_$b lg_p_$b 0 $src"
        lappend L "xlg_drv_$b VDDL 0 lg_p_$b $b logic_drv"
    }
    lappend L {*}[logic::drv_lines]
    lappend L ".options method=trap"
    # REPLAY_OPTIONS: more .options for a tolerance run (for example
    # "reltol=1e-4 klu"); none without it
    if {[info exists ::env(REPLAY_OPTIONS)] && [string trim $::env(REPLAY_OPTIONS)] ne ""} {
        if {![regexp {^[A-Za-z0-9_.=+ -]+$} $::env(REPLAY_OPTIONS)]} {
            dev::fail "REPLAY_OPTIONS '$::env(REPLAY_OPTIONS)' is not a list of NAME or NAME=VALUE"
        }
        lappend L ".options $::env(REPLAY_OPTIONS)"
    }
    lappend L ".tran 10p $tstop 0 $tmax"
    lappend L ".control"
    lappend L "set num_threads=1"
    lappend L "save v(ref_in) v(fb) v(xcore.t3p) v(xcore.t3n) v(up) v(dn) v(fine0)"
    lappend L "run"
    lappend L "set wr_singlescale"
    lappend L "set wr_vecnames"
    lappend L "wrdata $wave v(ref_in) v(fb) v(xcore.t3p) v(xcore.t3n) v(up) v(dn) v(fine0)"
    lappend L "rusage all"
    lappend L "quit"
    lappend L ".endc"
    lappend L ".end"
    return [list [join $L "\n"] $tstop $t_on]
}

proc replay::rusage {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> v] || ![string is double -strict $v]} {
        dev::fail "no '$name' in the run's rusage"
    }
    return $v
}

proc replay::run {corner tmax_ps seqfile name} {
    variable t0
    if {![string is double -strict $tmax_ps] || !($tmax_ps > 0)} { dev::fail "step limit '$tmax_ps' ps" }
    set seq [replay::read_seq $seqfile]
    set dir [dev::dir replay]
    set vdd [dict get [dict get $dev::corners $corner] vdd]
    set temp [dict get [dict get $dev::corners $corner] temp]
    set hdr [dev::header [file join $dir hdr_$corner.spice] $corner $temp]
    set net [dev::cells [file join $dir cells.spice] \
        {bias dco_stage dco_bank dco_dac dco_rx cml_latch cml2cmos tspc_div2 clkmux div456 bbpd outbuf}]
    set wave [file join $dir $name.txt]
    file delete -force $wave
    lassign [replay::deck $seq $hdr $net $vdd [expr {$tmax_ps * 1e-12}] $wave] text tstop t_on
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts $f $text; close $f
    set ms [clock milliseconds]
    dev::ngspice $deck
    set wall [expr {([clock milliseconds] - $ms) / 1000.0}]
    set f [open [file join $dir $name.meta] w]
    puts $f [list corner $corner tmax_ps $tmax_ps seq [file normalize $seqfile] tstop $tstop wall $wall \
        t_on $t_on]
    close $f
    replay::window $name
}

# The figures of a run that has ended (its deck, log, waveforms and .meta
# under the run folder): the window and the cost, into NAME.res.
proc replay::window {name} {
    set dir [dev::dir replay]
    set mf [file join $dir $name.meta]
    if {![file readable $mf]} { dev::fail "no run $name ($mf)" }
    set f [open $mf]; set meta [read $f]; close $f
    dict with meta {}
    set seqfile $seq
    set seq [replay::read_seq $seqfile]
    set vdd [dict get [dict get $dev::corners $corner] vdd]
    set wave [file join $dir $name.txt]
    set f [open [file join $dir $name.log]]; set log [read $f]; close $f
    if {[regexp -line {Too many iterations[^\n]*} $log line]} { dev::fail "'$line' in $name.log" }
    # the window: the last W cycles, ending at edge nr
    set t0 [replay::t0_of $seq]
    set Tr [dict get $seq period]
    set nr [llength [dict get $seq rows]]
    set w [dict get $seq window]
    set lvl [expr {$vdd / 2.0}]
    set tfrom [expr {$t0 + ($nr - $w + 1) * $Tr - $Tr / 2.0}]
    set errf [file join $dir $name.err]
    lassign [replay::measure window $wave --ref v(ref_in) --ref-level $lvl --col v(fb) --level $lvl \
        --from $tfrom --n $w --dco v(xcore.t3p) --dco2 v(xcore.t3n) --out $errf] pp rms ppd rmsd slope fmean
    # up's crossings after ref_in's (a sequence that never changes up has none)
    if {[catch {exec python3 [file join $dev::root benches measure.py] lags $wave --ref v(ref_in) \
            --ref-level $lvl --col v(up) --level $lvl 2>@1} out]} {
        if {![string match "*no edge after the first reference edge*" $out]} { dev::fail "measure lags: $out" }
        set up_lag_ps none
    } else {
        set lags [lsort -real [string trim $out]]
        set up_lag_ps [expr {[lindex $lags [expr {[llength $lags] / 2}]] * 1e12}]
    }
    set res [dict create name $name corner $corner tmax_ps $tmax_ps seq [file normalize $seqfile] \
        phase_pp_ps [expr {$pp * 1e12}] phase_rms_ps [expr {$rms * 1e12}] \
        phase_pp_detr_ps [expr {$ppd * 1e12}] phase_rms_detr_ps [expr {$rmsd * 1e12}] \
        slope_ps_cycle [expr {$slope * 1e12}] f_mean_hz $fmean \
        up_lag_ps $up_lag_ps \
        sim_ns [expr {$tstop * 1e9}] wall_s $wall \
        cpu_s [replay::rusage $log {Transient analysis time}] \
        points [replay::rusage $log {Accepted timepoints}] \
        rejected [replay::rusage $log {Rejected timepoints}] \
        iterations [replay::rusage $log {Transient iterations}]]
    dict set res s_per_ns [expr {[dict get $res cpu_s] / [dict get $res sim_ns]}]
    set f [open [file join $dir $name.res] w]; puts $f $res; close $f
    dict for {k v} $res { puts [format "%-18s %s" $k $v] }
}

proc replay::load {name} {
    set dir [dev::dir replay]
    set p [file join $dir $name.res]
    if {![file readable $p]} { dev::fail "no results for run $name ($p)" }
    set f [open $p]; set d [read $f]; close $f
    if {[catch {dict size $d}]} { dev::fail "$p is not a result" }
    return $d
}

proc replay::table {names} {
    variable rule_ps
    if {[llength $names] < 2} { dev::fail "table needs two runs or more" }
    set runs {}
    foreach n $names { lappend runs [replay::load $n] }
    set runs [lsort -real -decreasing -command {apply {{a b} {
        expr {[dict get $a tmax_ps] < [dict get $b tmax_ps] ? -1 : ([dict get $a tmax_ps] > [dict get $b tmax_ps] ? 1 : 0)}}}} $runs]
    set seqs {}
    foreach r $runs { lappend seqs [dict get $r seq] }
    if {[llength [lsort -unique $seqs]] != 1} { dev::fail "the runs replay different sequences" }
    set dir [dev::dir replay]
    set fine [lindex $runs end]
    set ef [file join $dir [dict get $fine name].err]
    puts "| step limit, ps | phase_pp_ps | phase_rms_ps | phase_pp_ps detrended | phase_rms_ps detrended | mean frequency, GHz | largest per-cycle difference from [dict get $fine tmax_ps] ps, detrended (as measured), ps | points | rejected | iterations | s a simulated ns |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r $runs {
        lassign [replay::measure wdiff [file join $dir [dict get $r name].err] $ef] dr dd
        puts [format "| %g | %.2f | %.2f | %.2f | %.2f | %.6f | %.2f (%.2f) | %d | %d | %d | %.2f |" \
            [dict get $r tmax_ps] [dict get $r phase_pp_ps] [dict get $r phase_rms_ps] \
            [dict get $r phase_pp_detr_ps] [dict get $r phase_rms_detr_ps] [expr {[dict get $r f_mean_hz] / 1e9}] \
            [expr {$dd * 1e12}] [expr {$dr * 1e12}] [dict get $r points] [dict get $r rejected] \
            [dict get $r iterations] [dict get $r s_per_ns]]
    }
    # the rule: from the coarsest, the first limit whose next finer run
    # moves the detrended phase figures by less than rule_ps
    set pick ""
    for {set i 0} {$i < [llength $runs] - 1} {incr i} {
        set a [lindex $runs $i]; set b [lindex $runs [expr {$i + 1}]]
        set d1 [expr {abs([dict get $a phase_pp_detr_ps] - [dict get $b phase_pp_detr_ps])}]
        set d2 [expr {abs([dict get $a phase_rms_detr_ps] - [dict get $b phase_rms_detr_ps])}]
        lassign [replay::measure wdiff [file join $dir [dict get $a name].err] [file join $dir [dict get $b name].err]] -dr dd
        puts [format "%g -> %g ps: phase_pp moves %.3f ps, phase_rms %.3f ps (detrended), largest per-cycle difference %.3f ps (detrended); mean frequency %+.0f ppm" \
            [dict get $a tmax_ps] [dict get $b tmax_ps] $d1 $d2 [expr {$dd * 1e12}] \
            [expr {([dict get $a f_mean_hz] / [dict get $b f_mean_hz] - 1.0) * 1e6}]]
        if {$pick eq "" && $d1 < $rule_ps && $d2 < $rule_ps} { set pick [dict get $a tmax_ps] }
    }
    if {$pick eq ""} {
        puts "rule ($rule_ps ps): not yet reached; the finest limit tried is [dict get $fine tmax_ps] ps"
    } else {
        puts "rule ($rule_ps ps): $pick ps"
    }
}

# ---- command line
set cmd [lindex $argv 0]
switch -- $cmd {
    synth {
        set a [lrange $argv 1 end]
        if {[llength $a] != 1 && [llength $a] != 8 && [llength $a] != 9} { dev::fail "synth SEQ \[BAND FINE FRAC PERIOD LEAD WIN LAG \[START\]\]" }
        if {[llength $a] == 1} { lappend a 52 407 0.40 19.97819e-9 6 20 0.35e-9 }
        replay::synth {*}$a
    }
    extract {
        set a [lrange $argv 1 end]
        if {[llength $a] == 4} { lappend a 6 20 }
        if {[llength $a] != 6} { dev::fail "extract WAVE SEQ BAND CORNER \[LEAD WIN\]" }
        replay::extract_seq {*}$a
    }
    hold {
        # the same sequence with every row its first: the codes held (a check
        # of the deck's phase at fixed codes)
        if {[llength $argv] != 3} { dev::fail "hold SEQ_IN SEQ_OUT" }
        lassign [lrange $argv 1 end] in out
        set d [replay::read_seq $in]
        set rows [lrepeat [llength [dict get $d rows]] [lindex [dict get $d rows] 0]]
        set start [expr {[dict exists $d start] ? [dict get $d start] : ""}]
        set t0 [expr {[dict exists $d t0] ? [dict get $d t0] : ""}]
        replay::write_seq $out [dict get $d period] [dict get $d lag] [dict get $d band] [dict get $d window] \
            $rows [list "$in with every row its first (codes held): benches/dev/replay.tcl hold"] $start $t0
    }
    run {
        if {[llength $argv] != 5} { dev::fail "run CORNER TMAX_PS SEQ NAME" }
        replay::run {*}[lrange $argv 1 end]
    }
    window {
        if {[llength $argv] != 2} { dev::fail "window NAME" }
        replay::window [lindex $argv 1]
    }
    table {
        replay::table [lrange $argv 1 end]
    }
    default { dev::fail "usage: replay.tcl synth|extract|run|table ..." }
}
