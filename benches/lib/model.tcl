# model.tcl: the decks and the run pool of the model bench (benches/model.tcl).
#
#   mb::core_deck  damlock_core whole (ip/damlock_core.spice: bias, DCO, the
#                  taps' loads, CML /2, converter, mux, TSPC /2, div456,
#                  detector, with the core's wire estimates), every control
#                  from a PWL source (50 ps edges) through a kit inverter pair
#                  sized as the logic's output driver (logic_drv,
#                  benches/lib/logic.tcl), on a supply of its own; ref_in
#                  from a PWL source behind 50 Ohm; 500 fF on clk_out.
#   mb::det_deck   the detector with fb from its real driver: a 600 MHz
#                  clock (a sine squared by two kit inverters, as clkmux's
#                  output) -> tspc_div2 -> clk_q (the core's 20 fF)
#                  -> div456 (M = 6) -> fb (the core's 25 fF) -> bbpd, whose
#                  outputs carry the core's wire loads; ref_in from a PWL
#                  source (100 ps edges) behind 50 Ohm, as in the loop bench.
#   mb::run        one ngspice run (one thread) inside a task; at most
#                  mb::slots runs at once; the task yields while it waits.
#   mb::go         runs tasks (Tcl coroutines) until all have ended.
#
# A failed run, or any error in a task, ends every ngspice this bench
# started (by process id) and fails the bench (exit 1).

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] dco.tcl]

namespace eval mb {
    variable slots [bench::spice_jobs]
    variable jobs {}          ;# running: {deck log rc pidfile shpid}
    variable core_ctl {band0 band1 band2 band3 band4 band5
        fine0 fine1 fine2 fine3 fine4 fine5
        seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
        up dn gear0 gear1 dco_en hold tspc_en sel_tspc cml_pd mux_rst_n
        msel0 msel1 stall bias_en}
    variable edge 50e-12      ;# control edges at the driver's input
    variable cost {}          ;# {name sim_ns wall_s} of each finished run
}

# On any failure: end the runs still going, then fail as bench::fail does.
if {[info commands mb::_fail0] eq ""} {
    rename bench::fail mb::_fail0
    proc bench::fail {msg} {
        mb::kill_all
        mb::_fail0 $msg
    }
}

proc mb::kill_all {} {
    variable jobs
    foreach j $jobs {
        lassign $j deck log rc pidf shpid
        if {[file exists $pidf]} {
            set f [open $pidf]; set p [string trim [read $f]]; close $f
            if {[string is integer -strict $p]} { catch {exec kill $p} }
        }
        catch {exec kill $shpid}
    }
    set jobs {}
}

# ------------------------------------------------------------------ pool
# Inside a task (a coroutine): wait for a free slot, run ngspice on deck,
# yield until it ends; fail the bench on a non-zero exit or an error in its
# log (bench::check_log). sim_s: simulated seconds, for the cost record.
proc mb::run {deck log sim_s} {
    variable jobs
    variable slots
    variable cost
    if {[info coroutine] eq ""} { error "mb::run outside a task" }
    while {[llength $jobs] >= $slots} { yield }
    set rc $log.rc
    set pidf $log.pid
    file delete -force $rc $pidf
    set t0 [clock milliseconds]
    set shpid [exec sh -c {ngspice -b "$1" > "$2" 2>&1 & echo $! > "$4"; wait $!; echo $? > "$3"} \
        sh $deck $log $rc $pidf &]
    set me [list $deck $log $rc $pidf $shpid]
    lappend jobs $me
    while {![file exists $rc] || [file size $rc] == 0} { yield }
    set i [lsearch -exact $jobs $me]
    set jobs [lreplace $jobs $i $i]
    set f [open $rc]; set code [string trim [read $f]]; close $f
    if {$code ne "0"} { bench::fail "ngspice exited $code on $deck (see $log)" }
    lappend cost [list [file rootname [file tail $deck]] [expr {$sim_s * 1e9}] \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [bench::check_log $deck $log]
}

# Run tasks: a list of name script pairs; each script runs as a coroutine
# (it may call mb::run, and yield to wait for another task's result).
proc mb::go {tasks} {
    set names {}
    foreach {name script} $tasks {
        set c ::mb::task_$name
        if {[catch {coroutine $c apply [list {} $script]} err]} {
            bench::fail "task $name: $err"
        }
        lappend names $c
    }
    while 1 {
        set alive 0
        foreach c $names {
            if {[info commands $c] eq ""} continue
            set alive 1
            if {[catch {$c} err]} { bench::fail "task [namespace tail $c]: $err" }
        }
        if {!$alive} break
        after 500
    }
}

# ------------------------------------------------------------------ decks
# PWL text of one control: sched is a list of {time value} pairs (value 0
# or 1), the first at time 0; each change has a 50 ps edge from its time.
proc mb::pwl {sched vdd} {
    variable edge
    set v [lindex $sched 0 1]
    if {[lindex $sched 0 0] != 0 || $v ni {0 1}} { error "mb::pwl: schedule must start at 0 with 0 or 1: $sched" }
    set out [format " 0 %.4g" [expr {$v * $vdd}]]
    foreach p [lrange $sched 1 end] {
        lassign $p t nv
        if {$nv ni {0 1}} { error "mb::pwl: value $nv is not 0 or 1" }
        if {$nv == $v} continue
        append out [format " %.6e %.4g %.6e %.4g" $t [expr {$v * $vdd}] [expr {$t + $edge}] [expr {$nv * $vdd}]]
        set v $nv
    }
    return "PWL($out)"
}

# Schedules of the DCO's code bits (band, fine, up, dn, gear) for segments
# {band fine up dn gear} starting at `starts`: a dict bit -> schedule.
proc mb::code_sched {segs starts} {
    set d [dict create]
    foreach name $dco::ctl_names {
        set s {}
        foreach t $starts seg $segs { lappend s [list $t [dco::bit $name $seg]] }
        lset s 0 0 0
        dict set d $name $s
    }
    return $d
}

proc mb::drv_text {} {
    return {
* mb_drv: a logic output as the blocks see it, a kit inverter pair sized as
* the logic's output driver logic_drv (benches/lib/logic.tcl), about 1 kOhm
* out (bench-side; not part of the IP).
.subckt mb_drv VDD VSS a y
XN1 m a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 m a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP2 y m VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mb_drv
}
}

# The end of a deck: one thread, the transient, the waveform file.
proc mb::control {tmax tstop saves wr} {
    set L {}
    lappend L ".save [join $saves]"
    # KLU: the same Newton steps as ngspice's default SPARSE 1.3, a faster
    # factorisation (docs/notes/loop-runtime.md, "The solver")
    lappend L ".options method=trap klu"
    lappend L ".control"
    lappend L "set num_threads=1"
    lappend L [format "tran %.4e %.6e" $tmax $tstop]
    lappend L "set wr_singlescale"
    lappend L "set wr_vecnames"
    lappend L "wrdata $wr [join $saves]"
    lappend L ".endc"
    lappend L ".end"
    return $L
}

# damlock_core with every control from `ctl` (a dict control -> schedule;
# every core control must be there) and ref_in from `ref` (a PWL point
# list, or {} for a reference held low), behind 50 Ohm.
proc mb::core_deck {cfg title ctl ref tstop tmax saves wr} {
    variable core_ctl
    set vdd [dict get $cfg vdd]
    set L {}
    lappend L "* $title (benches/model.tcl, corner [dict get $cfg corner])"
    lappend L ".include [dict get $cfg hdr]"
    lappend L ".include [dict get $cfg net]"
    foreach p {dco cml_div2 damlock_core} { lappend L ".include [file join $bench::root ip $p.spice]" }
    lappend L [mb::drv_text]
    lappend L "Vdd VDD 0 {vdd}"
    lappend L "* the drivers have a supply of their own"
    lappend L "Vddl VDDL 0 {vdd}"
    foreach n $core_ctl {
        if {![dict exists $ctl $n]} { error "mb::core_deck: no schedule for control $n" }
        lappend L "V$n ${n}_a 0 [mb::pwl [dict get $ctl $n] $vdd]"
        lappend L "X$n VDDL 0 ${n}_a $n mb_drv"
    }
    foreach n [dict keys $ctl] {
        if {$n ni $core_ctl} { error "mb::core_deck: $n is not a core control" }
    }
    if {[llength $ref] == 0} {
        lappend L "Vref refsrc 0 0"
    } else {
        lappend L "Vref refsrc 0 PWL([bench::pwl_text $ref fine])"
    }
    lappend L "Rref refsrc ref_in 50"
    lappend L {*}[bench::core_lines]
    lappend L {*}[mb::control $tmax $tstop $saves $wr]
    return [join $L \n]
}

# The detector fed by div456 (see the head of this file). ref: PWL point
# list of ref_in's source (behind 50 Ohm).
proc mb::det_deck {cfg title ref tstop tmax saves wr} {
    set vdd [dict get $cfg vdd]
    set T [expr {1.0 / 600e6}]
    set L {}
    lappend L "* $title (benches/model.tcl, corner [dict get $cfg corner])"
    lappend L ".include [dict get $cfg hdr]"
    lappend L ".include [dict get $cfg net]"
    lappend L ".include [file join $bench::root ip damlock_core.spice]"
    lappend L [mb::drv_text]
    lappend L "Vdd VDD 0 {vdd}"
    lappend L "Vddl VDDL 0 {vdd}"
    lappend L "* the TSPC's clock: a 600 MHz sine, squared by two kit inverters as"
    lappend L "* clkmux's output gate would drive it (the mux output's 3 fF of wire). A"
    lappend L "* sine has no corners: a reference corner that fell within a ps or so of"
    lappend L "* a clock source's corner stopped ngspice (docs/notes/bbpd-bench-timestep.md)"
    lappend L [format "Vck cks 0 SIN({vdd/2} {vdd/2} %.6e)" [expr {1.0 / $T}]]
    lappend L "XI1N cki cks 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
    lappend L "XI1P cki cks VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
    lappend L "XI2N ymux cki 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
    lappend L "XI2P ymux cki VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3"
    lappend L "xmux_w 0 ymux clkmux_wires"
    lappend L "* static controls from the logic's drivers: M = 6 (msel1 = 1), no stall"
    lappend L "Vm1 m1a 0 {vdd}"
    lappend L "Xm1 VDDL 0 m1a msel1 mb_drv"
    lappend L "Vm0 m0a 0 0"
    lappend L "Xm0 VDDL 0 m0a msel0 mb_drv"
    lappend L "Vst sta 0 0"
    lappend L "Xst VDDL 0 sta stall mb_drv"
    lappend L "* as in damlock_core: TSPC /2 -> clk_q -> div456 -> fb -> detector"
    lappend L "xtsq VDD 0 ymux VDD clk_q tspc_div2"
    lappend L "xtsq_w 0 clk_q tspc_div2_wires cw=20f"
    lappend L "xdiv VDD 0 clk_q msel0 msel1 stall fb div456"
    lappend L "xdiv_w 0 fb div456_wires"
    lappend L "* the reference, 100 ps edges, through its source impedance"
    lappend L "Vref refsrc 0 PWL([bench::pwl_text $ref fine])"
    lappend L "Rref refsrc ref_in 50"
    lappend L "* the detector on a supply of its own"
    lappend L "Vpd vpd 0 {vdd}"
    lappend L "xpd vpd 0 ref_in fb ref_clk early bbpd"
    lappend L "xpd_w 0 ref_clk early bbpd_wires"
    lappend L {*}[mb::control $tmax $tstop $saves $wr]
    return [join $L \n]
}


proc mb::write {path text} {
    set f [open $path w]; puts $f $text; close $f
}

# Run benches/model_measure.py; its errors fail the bench.
proc mb::measure {args} {
    if {[catch {exec python3 [file join $bench::root benches model_measure.py] {*}$args 2>@1} out]} {
        bench::fail "model_measure $args: $out"
    }
    return [string trim $out]
}
