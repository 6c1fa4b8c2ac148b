# carry_toggle.tcl: the dac bench's toggle runs on their own, for the step
# limit's halving test and for designing the DAC's switching
# (docs/notes/dco-dac-carry-timing.md). The DCO as benches/lib/dco.tcl
# loads it (the dac bench's deck), at a band given: a run whose fine code
# toggles c - 1 <-> c once every 20 ns for NWIN windows (first window at
# c), for each c given, and a run that holds c - 1 on the same timeline
# (each c starts with one 20 ns window at c - 1 in both runs, not read;
# the runs end 2 ns after the last window).
# Prints each window's phase against the held run and the departure of
# each window's alternation from one LSB's phase (benches/measure.py
# alternation). Two ngspice processes at once (DAMLOCK_SPICE_JOBS=1: one).
# Usage: tclsh benches/dev/carry_toggle.tcl CORNER BAND KFINE_HZ TMAX_S NAME "C ..." NWIN
# (DAC_NETLIST=FILE runs that DAC netlist in place of ip/dco_dac.spice)
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join $dev::root benches lib dco.tcl]
lassign $argv c band kfine tmax name toggles nwin
if {$nwin eq ""} { dev::fail "usage: CORNER BAND KFINE_HZ TMAX_S NAME \"C ...\" NWIN" }
set dir [dev::dir carry_toggle]
set vdd [dict get [dict get $dev::corners $c] vdd]
set temp [dict get [dict get $dev::corners $c] temp]
set hdr [dev::header [file join $dir hdr_$c.spice] $c $temp]
set net [dev::cells [file join $dir cells_$name.spice] {bias dco_stage dco_bank dco_rx cml_latch cml2cmos tspc_div2 outbuf}]
# DAC_NETLIST: a variant of the DAC's netlist (an older commit's) in place of ip/'s
set dacnet [expr {[info exists ::env(DAC_NETLIST)] ? [file normalize $::env(DAC_NETLIST)] : [file join $dev::root ip dco_dac.spice]}]
set f [open $net a]; set g [open $dacnet]; puts $f [read $g]; close $g; close $f
set tw 20e-9
set t0 [expr {$dco::t_start + 20e-9}]
foreach kind {tog held} {
    set c0 [lindex $toggles 0]
    set segs [list [list $band [expr {$c0 - 1}] 0 0 0]]
    set dwell [list $t0]
    set t $t0
    set win($kind) {}
    array unset high
    foreach cc $toggles {
        if {$cc != $c0} {
            lappend segs [list $band [expr {$cc - 1}] 0 0 0]; lappend dwell $tw
            set t [expr {$t + $tw}]
        }
        for {set k 0} {$k < $nwin} {incr k} {
            set code [expr {($kind eq "tog" && $k % 2 == 0) ? $cc : $cc - 1}]
            lappend segs [list $band $code 0 0 0]; lappend dwell $tw
            lappend win($kind) [list $t [expr {$t + $tw}]]
            lappend high($cc) [expr {$k % 2 == 0 ? 1 : 0}]
            set t [expr {$t + $tw}]
        }
    }
    # a tail of 2 ns, so that the clock's edges span the last window
    lappend segs [lindex $segs end]; lappend dwell 2e-9
    set run($kind) [dco::write_segments $hdr $net $dev::root $dir ${name}_$kind $segs $dwell $dwell $tmax $vdd]
}
set t_begin [clock seconds]
set jobs {}
foreach kind {tog held} {
    lappend jobs [bench::ngspice_start [lindex $run($kind) 0] [lindex $run($kind) 1]]
}
foreach j $jobs { bench::ngspice_wait $j }
set t_end [clock seconds]
puts "DAC netlist $dacnet"
puts "corner $c, band $band, kfine $kfine Hz, step limit $tmax s, $name ([expr {$t_end - $t_begin}] s wall, [bench::spice_jobs] run(s) at once)"
set i 0
foreach cc $toggles {
    set wf [file join $dir ${name}_$cc.win]
    set f [open $wf w]
    foreach w [lrange $win(tog) $i [expr {$i + $nwin - 1}]] { puts $f [format "%.9e %.9e" {*}$w] }
    close $f
    incr i $nwin
    set hl [lrange $high($cc) 0 [expr {$nwin - 1}]]
    set out [exec python3 [file join $dev::root benches measure.py] alternation \
        [lindex $run(tog) 2] [lindex $run(held) 2] --col v(t1p) --col2 v(t1n) \
        --windows $wf --high [join $hl ,] --lsb $kfine]
    lassign [split $out "\n"] worst deps phs
    set p {}; foreach x $phs { lappend p [format %+.3f [expr {$x * 1e12}]] }
    set d {}; foreach x $deps { lappend d [format %+.1f $x] }
    puts "  [expr {$cc - 1}] <-> $cc: phase against [expr {$cc - 1}] held (ps): $p"
    puts "      departure from one LSB (%): $d   worst [format %+.1f $worst]"
}
