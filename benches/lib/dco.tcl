# dco.tcl: the DCO loaded by its real next stages, as a deck the dco bench
# and the loop bench share, and dco::find_codes, which finds the band and
# fine codes for a target frequency at the corner.
#
# A deck runs one transient in which the codes step through a list of
# segments; every control (band, fine, up, dn, gear, dco_en, hold, cml_pd,
# tspc enable, bias enable) comes from a PWL source (50 ps edges) through a
# kit inverter pair sized as the logic's output driver (logic_drv,
# benches/lib/logic.tcl). Loads: the taps carry damlock_core's own tap
# loads, its subcircuit dco_taps (ip/damlock_core.spice: cml_div2 ->
# cml2cmos and a dummy dco_rx on t1; dco_rx -> tspc_div2 (off) and a
# tap_dummy on t2; dco_rx -> outbuf and a tap_dummy on t3; the wire
# estimates of each), and 500 fF on clk_out as the loop bench has it; vbn
# and vbp come from the bias cell with the core's bias wires.
# Not here: the clock mux on cmos_a and cmos_b and the chain after it. They
# reach the taps only back through cml2cmos and the stopped TSPC: at a
# 10 ps step they moved f by under 1 ppm (tt, band 48, 25 ns), while they
# cost a third or more of run time, and the dco bench's netlist holds no
# clkmux.
# Frequencies come from the crossings of t1p and t1n, one figure per
# segment window (benches/measure.py freqs).

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval dco {
    # the DCO's code inputs: the fine code's six binary LSBs and the 15
    # thermometer selects of its top four bits, which the logic decodes
    # (rtl/damlock_dlf.sv); a bench that drives a fine code decodes it here
    # (dco::bit), as its stimulus
    variable ctl_names {band0 band1 band2 band3 band4 band5
        fine0 fine1 fine2 fine3 fine4 fine5
        seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
        up dn gear0 gear1}
    # settle after dco_en rises: vtop charges its 2 pF and the ring starts
    # near 3 ns. With the core's tap loads f then creeps up (+0.4 % from
    # 10 to 25 ns) to a peak near 40 ns and falls slowly after (-0.9 % from
    # the peak by 200 ns; tt, 40 ps step, docs/notes/dco-settling.md), so
    # runs that are compared read at the same time after the start
    variable t_start 7.0e-9
    # settle after a band change (capacitors only; vtop does not move)
    variable t_band 0.4e-9
}

# The corner signoff gives, as the DCO's benches use it: the model header,
# the cells' netlist, the run folder (created), the supply, the project's
# root and the whole corner dict (bench::corner), in that order.
proc dco::bench_corner {} {
    set cenv [bench::corner]
    file mkdir [dict get $cenv dir]
    return [list [dict get $cenv hdr] [dict get $cenv net] [dict get $cenv dir] \
        [dict get $cenv vdd] $bench::root $cenv]
}

# The bit value (0/1) of control `name` for a segment {band fine up dn gear}:
# fine0..fine5 are the fine code's bits 0 to 5, segK is 1 when the code's
# top four bits (fine >> 6) are at least K, as the logic decodes them.
proc dco::bit {name seg} {
    lassign $seg band fine up dn gear
    if {![string is integer -strict $fine] || $fine < 0 || $fine > 1023} {
        error "dco::bit: fine code '$fine' is not an integer from 0 to 1023"
    }
    switch -regexp -matchvar m -- $name {
        {^band([0-5])$} { return [expr {($band >> [lindex $m 1]) & 1}] }
        {^fine([0-5])$} { return [expr {($fine >> [lindex $m 1]) & 1}] }
        {^seg([1-9]|1[0-5])$} { return [expr {($fine >> 6) >= [lindex $m 1] ? 1 : 0}] }
        {^up$}          { return [expr {$up & 1}] }
        {^dn$}          { return [expr {$dn & 1}] }
        {^gear([01])$}  { return [expr {($gear >> [lindex $m 1]) & 1}] }
    }
    error "dco::bit: unknown control $name"
}

# PWL text for one control over the segments; starts[k] is segment k's
# start time, segs[k] its codes. Edges 50 ps, at each segment start.
proc dco::pwl {name starts segs vdd} {
    set v [expr {[dco::bit $name [lindex $segs 0]] * $vdd}]
    set pts [list 0 $v]
    foreach t0 [lrange $starts 1 end] seg [lrange $segs 1 end] {
        set nv [expr {[dco::bit $name $seg] * $vdd}]
        if {$nv != $v} {
            lappend pts $t0 $v [expr {$t0 + 50e-12}] $nv
            set v $nv
        }
    }
    set out ""
    foreach {t x} $pts { append out [format " %.6e %.4g" $t $x] }
    return "PWL($out)"
}

# The deck text. segs: list of {band fine up dn gear}; starts: their start
# times (the first is 0); tstop, tmax in s; wr: the waveform file.
# opts (a dict, empty for the DCO's own benches): tspc 1 runs TSPC mode
# (tspc_en 1, and the clock mux's select sel_tspc 1 and cml_pd 1, as the
# logic leaves them in TSPC_PD) in place of CML mode; mux 1 adds the clock
# mux on cmos_a and cmos_b (its next stage, with its wire estimate and
# mux_rst_n 1), for a bench that reads cmos_b; vecs, vectors written after
# v(t1p) v(t1n) i(vdco).
proc dco::deck {hdr netlist root segs starts tstop tmax wr vdd {opts {}}} {
    variable ctl_names
    foreach k [dict keys $opts] {
        if {$k ni {tspc mux vecs}} { error "dco::deck: unknown option $k" }
    }
    set tspc [expr {[dict exists $opts tspc] ? [dict get $opts tspc] : 0}]
    set mux [expr {[dict exists $opts mux] ? [dict get $opts mux] : 0}]
    set vecs [expr {[dict exists $opts vecs] ? [dict get $opts vecs] : {}}]
    if {$tspc ni {0 1} || $mux ni {0 1}} { error "dco::deck: tspc and mux are 0 or 1" }
    set L {}
    lappend L "* dco loaded by its next stages: generated by benches/lib/dco.tcl"
    lappend L ".include $hdr"
    lappend L ".include $netlist"
    foreach p {dco cml_div2 damlock_core} { lappend L ".include [file join $root ip $p.spice]" }
    lappend L {
* A logic output as the blocks see it: a kit inverter pair sized as the
* logic's output driver logic_drv (benches/lib/logic.tcl), about 1 kOhm out
* (bench-side; not part of the IP).
.subckt dcodrv VDD VSS a y
XN1 m a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 m a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XP2 y m VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dcodrv
}
    lappend L "VDD VDD 0 $vdd"
    lappend L "* the DCO's own supply, through a 0 V source to read its current"
    lappend L "Vdco VDD vdco 0"
    # static controls as in the loop's START and TRACK: bias enable 1;
    # hold 0, cml_pd 0, tspc enable 0 (CML mode), or in TSPC mode tspc
    # enable, cml_pd and the mux's select 1
    lappend L "Vbias_en bias_en_a 0 $vdd"
    lappend L "Xbias_en VDD 0 bias_en_a bias_en dcodrv"
    set statics [list hold 0 cml_pd $tspc tspc_en $tspc]
    if {$mux} { lappend statics sel_tspc $tspc mux_rst_n 1 }
    foreach {n b} $statics {
        lappend L "V$n ${n}_a 0 [expr {$b ? $vdd : 0}]"
        lappend L "X$n VDD 0 ${n}_a $n dcodrv"
    }
    lappend L "Vdco_en dco_en_a 0 PWL(0 0 0.2n 0 0.25n $vdd)"
    lappend L "Xdco_en VDD 0 dco_en_a dco_en dcodrv"
    foreach n $ctl_names {
        lappend L "V$n ${n}_a 0 [dco::pwl $n $starts $segs $vdd]"
        lappend L "X$n VDD 0 ${n}_a $n dcodrv"
    }
    lappend L {
* bias and the DCO as in damlock_core
Xbias VDD 0 bias_en vbn vbp bias
Xbias_w 0 vbn vbp bias_wires
Xdco vdco 0 vbp vbn dco_en band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ up dn gear0 gear1 t1p t1n t2p t2n t3p t3n dco
* the code wires from the logic, as in damlock_core
Xdco_cw 0 fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 dco_code_wires
* the core's tap loads (ip/damlock_core.spice), ending at the mux inputs
* cmos_a, cmos_b (with their wires) and the pin clk_out
Xtaps VDD 0 vbn t1p t1n t2p t2n t3p t3n hold cml_pd tspc_en
+ cmos_a cmos_b clk_out dco_taps
* the output pin's load, as in the loop bench: the link's clock receiver
Cout clk_out 0 500f}
    if {$mux} {
        lappend L "* the clock mux on cmos_a and cmos_b, as in damlock_core, with its"
        lappend L "* output's wire estimate (the divider after it is not here)"
        lappend L "Xmux VDD 0 cmos_a cmos_b sel_tspc mux_rst_n ymux clkmux"
        lappend L "Xmux_w 0 ymux clkmux_wires"
    }
    lappend L {* KLU in place of ngspice's default SPARSE 1.3: the same Newton steps, a
* faster factorisation (docs/notes/loop-runtime.md, "The solver")
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames}
    lappend L [format "tran %.4e %.6e" $tmax $tstop]
    lappend L [string trimright "wrdata $wr v(t1p) v(t1n) i(vdco) [join $vecs { }]"]
    lappend L ".endc"
    lappend L ".end"
    return [join $L "\n"]
}

# Run segments; each segment k is {band fine up dn gear}, lasting dwell[k]
# and measured over its last win[k] seconds. Returns the list of measured
# frequencies (Hz). name: file stem in dir.
proc dco::run_segments {hdr netlist root dir name segs dwell win tmax vdd} {
    set run [dco::write_segments $hdr $netlist $root $dir $name $segs $dwell $win $tmax $vdd]
    bench::ngspice [lindex $run 0] [lindex $run 1]
    return [dco::read_segments $run]
}

# The same in two halves, so that a bench can run two transients at once:
# start_segments writes the deck and starts ngspice in the background;
# finish_segments waits for it and returns the frequencies.
proc dco::start_segments {hdr netlist root dir name segs dwell win tmax vdd} {
    set run [dco::write_segments $hdr $netlist $root $dir $name $segs $dwell $win $tmax $vdd]
    return [list $run [bench::ngspice_start [lindex $run 0] [lindex $run 1]]]
}

proc dco::finish_segments {started} {
    lassign $started run job
    bench::ngspice_wait $job
    return [dco::read_segments $run]
}

# The same as start_segments, with the frequency windows given outright
# (a list of {from to} pairs, s) in place of one a segment: finish_segments
# then returns one frequency a window.
proc dco::start_windows {hdr netlist root dir name segs dwell windows tmax vdd} {
    set run [dco::write_segments $hdr $netlist $root $dir $name $segs $dwell $dwell $tmax $vdd]
    lassign $run deck log wr wf nm nseg
    set f [open $wf w]
    foreach w $windows { puts $f [format "%.9e %.9e" {*}$w] }
    close $f
    set run [list $deck $log $wr $wf $nm [llength $windows]]
    return [list $run [bench::ngspice_start $deck $log]]
}

# Write a run's deck and its window file; returns {deck log wave windows
# name count}.
proc dco::write_segments {hdr netlist root dir name segs dwell win tmax vdd} {
    set starts {}
    set windows {}
    set t 0.0
    foreach d $dwell w $win {
        lappend starts $t
        set t [expr {$t + $d}]
        lappend windows [list [expr {$t - $w}] $t]
    }
    set wr [file join $dir $name.txt]
    file delete -force $wr
    set deck [file join $dir $name.spice]
    set f [open $deck w]
    puts $f [dco::deck $hdr $netlist $root $segs $starts $t $tmax $wr $vdd]
    close $f
    set wf [file join $dir $name.win]
    set f [open $wf w]
    foreach w $windows { puts $f [format "%.9e %.9e" {*}$w] }
    close $f
    return [list $deck [file join $dir $name.log] $wr $wf $name [llength $segs]]
}

# The frequencies of a finished run, one a segment.
proc dco::read_segments {run} {
    lassign $run deck log wr wf name nseg
    if {![file exists $wr]} { bench::fail "$deck wrote no waveform" }
    set out [bench::measure freqs $wr --col v(t1p) --col2 v(t1n) --windows $wf]
    set fs [split $out "\n"]
    if {[llength $fs] != $nseg} {
        bench::fail "$name: [llength $fs] frequencies for $nseg segments"
    }
    return $fs
}

# Periods (s) of band 0 and band 63 at fine mid-scale: the corner's ends,
# from which the period of any band is interpolated (1/f is linear in the
# bank's capacitance, so in the band code). tmax: the step limit (12 ps,
# T/50 of band 63 at ff, unless given).
proc dco::ends {hdr netlist root dir vdd {tmax 12e-12}} {
    variable t_start
    set segs {{0 512 0 0 0} {63 512 0 0 0}}
    # band 0: the start, then 9 ns (3 edges down to 0.34 GHz); band 63:
    # 3 ns (3 edges down to 1.0 GHz)
    set f [dco::run_segments $hdr $netlist $root $dir dco_ends $segs \
        [list [expr {$t_start + 9.0e-9}] 3.4e-9] {9.0e-9 3.0e-9} $tmax $vdd]
    return [list [expr {1.0 / [lindex $f 0]}] [expr {1.0 / [lindex $f 1]}]]
}

# Estimated period of band b at fine mid-scale from the ends.
proc dco::period {ends b} {
    lassign $ends p0 p63
    return [expr {$p0 + ($p63 - $p0) * $b / 63.0}]
}

# Band and fine codes for f_target at this corner: the band whose fine
# mid-scale is nearest the target, and the fine code interpolated from the
# fine gain measured there. Returns {band B fine F hz_per_lsb K f_meas F0}
# (F0 measured at those codes). Five short transients. tmax: when given,
# every transient (the ends too, unless given) runs at that step limit, so
# that a caller finds the codes at its own time step (the loop's 40 ps moves
# f by about 0.4 % against T/55: docs/notes/loop-runtime.md); when empty,
# each run takes its own (12 ps for the ends, T/50 and T/55 after).
proc dco::find_codes {hdr netlist root dir f_target {ends {}} {tmax {}}} {
    variable t_start
    variable t_band
    set vdd [dco::vdd_of $hdr]
    if {$tmax ne "" && !([string is double -strict $tmax] && $tmax > 0)} {
        bench::fail "find_codes: time step limit '$tmax' is not a positive number"
    }
    if {$ends eq ""} {
        if {$tmax eq ""} {
            set ends [dco::ends $hdr $netlist $root $dir $vdd]
        } else {
            set ends [dco::ends $hdr $netlist $root $dir $vdd $tmax]
        }
    }
    lassign $ends p0 p63
    set pt [expr {1.0 / $f_target}]
    set b [expr {int(round(63.0 * ($pt - $p0) / ($p63 - $p0)))}]
    set b [expr {max(1, min(62, $b))}]
    # the band nearest the estimate and its neighbours, at fine mid-scale
    set segs {}; set dwell {}; set win {}
    foreach bb [list [expr {$b - 1}] $b [expr {$b + 1}]] {
        set p [dco::period $ends $bb]
        lappend segs [list $bb 512 0 0 0]
        lappend dwell [expr {(([llength $dwell] == 0) ? $t_start : $t_band) + 4.5 * $p}]
        lappend win [expr {4.2 * $p}]
    }
    set step [expr {($tmax eq "") ? [dco::period $ends [expr {$b + 1}]] / 50.0 : $tmax}]
    set fs [dco::run_segments $hdr $netlist $root $dir dco_fc_band $segs $dwell $win $step $vdd]
    set best -1; set fmid 0
    foreach seg $segs f $fs {
        if {$best < 0 || abs($f - $f_target) < abs($fmid - $f_target)} {
            set best [lindex $seg 0]; set fmid $f
        }
    }
    # fine gain at that band: codes 384 and 640, each in its own transient
    # on the same timeline as the check below (read over 6 periods ending
    # 3 ns + 6 periods after t_start). After the start f drifts by about
    # 0.4 % in 10 ns (docs/notes/dco-settling.md); reading 640 after 384 in
    # one transient put that drift into the gain (+6 % at tt, 40 ps).
    set p [dco::period $ends $best]
    set dwell [list [expr {$t_start + 3e-9 + 6 * $p}]]
    set win [list [expr {6 * $p}]]
    set step [expr {($tmax eq "") ? $p / 55.0 : $tmax}]
    set fs {}
    foreach code {384 640} {
        lappend fs [lindex [dco::run_segments $hdr $netlist $root $dir dco_fc_fine$code \
            [list [list $best $code 0 0 0]] $dwell $win $step $vdd] 0]
    }
    lassign $fs fa fb
    set k [expr {($fb - $fa) / 256.0}]
    if {!($k > 0)} { bench::fail "find_codes: fine gain $k Hz/LSB is not positive at band $best" }
    set fc [expr {($fa + $fb) / 2.0}]
    set fine [expr {int(round(512 + ($f_target - $fc) / $k))}]
    set fine [expr {max(0, min(1023, $fine))}]
    # the frequency at the chosen codes
    set segs [list [list $best $fine 0 0 0]]
    set fs [dco::run_segments $hdr $netlist $root $dir dco_fc_check $segs $dwell $win $step $vdd]
    return [dict create band $best fine $fine hz_per_lsb $k f_meas [lindex $fs 0]]
}

# The supply voltage the corner header sets (.param vdd=...).
proc dco::vdd_of {hdr} {
    set f [open $hdr]; set text [read $f]; close $f
    if {![regexp -line {^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $text -> v]} {
        if {[info exists ::env(SIGNOFF_VDD)] && [string is double -strict $::env(SIGNOFF_VDD)]} {
            return $::env(SIGNOFF_VDD)
        }
        bench::fail "no .param vdd in $hdr and no SIGNOFF_VDD"
    }
    return $v
}
