# dco_newton.tcl: Newton's cost of the DCO on its taps' loads, alone. The
# deck of benches/lib/dco.tcl (bias, the dco, dco_taps up to the mux inputs
# and the 500 fF pin; the DCO enabled at 0.25 ns) at fixed codes, from its
# operating point for TSTOP_NS simulated ns at a 40 ps step limit, trap,
# rusage all. Every node is saved; the steps that Newton's failures cut by
# 8 are listed by the saved node that moved fastest over the step after.
# SHUNT (environment, for a diagnosis only, no product change): "CELL" or
# "CELL:NODE,NODE", 1 GOhm to VSS on CELL's internal nodes (or those named).
# DROP (environment, diagnosis only): dco_taps instances left out (below).
# Usage: tclsh benches/dev/dco_newton.tcl CORNER TEMP BAND FINE [TSTOP_NS [TAG]]
# Figures: docs/notes/loop-runtime.md.
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join [file dirname [file normalize [info script]]] proflib.tcl]
source [file join $dev::root benches lib dco.tcl]
lassign $argv c temp band fine tstop_ns tag
if {$tstop_ns eq ""} { set tstop_ns 20 }
if {$tag eq ""} { set tag plain }
set dir [dev::dir dco_newton_${c}_$temp]
set hdr [dev::header [file join $dir hdr.spice] $c $temp]
set net [dev::cells [file join $dir cells_$tag.spice] {bias dco_stage dco_bank dco_dac dco_rx cml_latch cml2cmos tspc_div2 outbuf}]
if {[info exists ::env(SHUNT)] && $::env(SHUNT) ne ""} {
    lassign [split $::env(SHUNT) :] scell snodes
    set f [open $net]; set t [read $f]; close $f
    set f [open $net w]; puts $f [shunt_cell $t $scell [split $snodes ,]]; close $f
}
# DROP (environment, for a diagnosis only): instances of dco_taps to leave
# out, e.g. "xob" or "xrx1 xrx2 xrx3"; each output it drove is held at VSS
# by 10 kOhm (xob: clk_out; xrx1/2/3: rx1_nc, rx2, rx3 and the copy
# outputs rx1d, rx2d, rx3d; xcml: cp, cn; xc2c: cmos_a; xtsf: cmos_b) and
# its inputs keep only their wires
set root $dev::root
if {[info exists ::env(DROP)] && $::env(DROP) ne ""} {
    set root [file join $dir root_$tag]
    file mkdir [file join $root ip]
    foreach p {dco cml_div2} { file copy -force [file join $dev::root ip $p.spice] [file join $root ip] }
    set f [open [file join $dev::root ip damlock_core.spice]]; set t [read $f]; close $f
    array set outs {xob clk_out xrx1 {rx1_nc rx1d} xrx2 {rx2 rx2d} xrx3 {rx3 rx3d} xcml {cp cn} xc2c cmos_a xtsf cmos_b}
    set held {}
    foreach inst $::env(DROP) {
        set t [drop $t dco_taps $inst]
        foreach n $outs($inst) { lappend held "Rprof_$n $n VSS 10k" }
    }
    set t [add $t dco_taps $held]
    set f [open [file join $root ip damlock_core.spice] w]; puts $f $t; close $f
}
set vdd [dict get [dict get $dev::corners $c] vdd]
set tstop [expr {$tstop_ns * 1e-9}]
set deck [dco::deck $hdr $net $root [list [list $band $fine 0 0 0]] {0} $tstop 40e-12 XX $vdd]
set ctl "tran 10p $tstop 0 40p\nset wr_singlescale\nset wr_vecnames\nwrdata $tag.txt all\nrusage all\nquit\n"
if {[regsub {tran [^\n]*\nwrdata [^\n]*\n} $deck $ctl deck] != 1} { dev::fail "deck has no tran line" }
# a diagnosis deck may sit in build/; the cells file is its own per tag
set d [file join $dir $tag.spice]
set f [open $d w]; puts $f $deck; close $f
cd $dir
set log [dev::ngspice $d]
if {[catch {rusage_figures $log} R]} { dev::fail $R }
puts [format "%s %s C band %s fine %s %s: %d accepted, %d rejected, %d transient iterations, %.2f a point, op %d" \
    $c $temp $band $fine $tag [dict get $R accepted] [dict get $R rejected] [dict get $R tran_iter] \
    [expr {double([dict get $R tran_iter]) / [dict get $R accepted]}] [dict get $R op_iter]]
# steps cut by 8 (Newton's failures) and the node that moved fastest after each
set cols [dev::read_cols [file join $dir $tag.txt]]
set ts [dict get $cols time]
set names [lsearch -all -inline -not -exact [dict keys $cols] time]
set cnt [dict create]
set ncut 0
for {set i 2} {$i < [llength $ts] - 1} {incr i} {
    set d0 [expr {[lindex $ts $i] - [lindex $ts $i-1]}]
    set d1 [expr {[lindex $ts $i+1] - [lindex $ts $i]}]
    if {abs($d1 / $d0 - 0.125) > 1e-3} continue
    incr ncut
    set best ""; set bv -1
    foreach n $names {
        if {[string match *#* $n]} continue
        set v [expr {abs([lindex [dict get $cols $n] $i+1] - [lindex [dict get $cols $n] $i])}]
        if {$v > $bv} { set bv $v; set best $n }
    }
    dict incr cnt $best
}
puts "  $ncut steps cut by 8; fastest node after each:"
foreach {n k} [lsort -stride 2 -index 1 -integer -decreasing $cnt] { puts "    $n $k" }
