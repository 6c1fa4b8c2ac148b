# rx_newton.tcl: Newton's cost of one dco_rx alone. Its inputs from two
# behavioural clocks (no breakpoints) with the DCO taps' levels (0 to 1.3 V,
# k 3 tanh edges, complementary) at FREQ through 1 kOhm; its output loaded
# as rx3's in damlock_core (dco_rx_wires, 3 fF on out and on the copy
# output outd, and outbuf's first-stage gates as rx_load); trap, a 40 ps
# step limit, TSTOP_NS simulated ns, rusage all. EXTRA: SPICE lines added
# (a load to try); CELL: a file that replaces ip/dco_rx.spice (a variant
# for a diagnosis, with the ports VDD VSS inp inn out outd).
# Usage: tclsh benches/dev/rx_newton.tcl CORNER TEMP [TSTOP_NS [FREQ [EXTRA [TAG [CELL]]]]]
# Figures: docs/notes/loop-runtime.md.
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join [file dirname [file normalize [info script]]] proflib.tcl]
lassign $argv c temp tstop_ns freq extra tag cell
if {$tstop_ns eq ""} { set tstop_ns 20 }
if {$freq eq ""} { set freq 1.2e9 }
if {$tag eq ""} { set tag plain }
set dir [dev::dir rx_newton_${c}_$temp]
set hdr [dev::header [file join $dir hdr.spice] $c $temp]
set vdd [dict get [dict get $dev::corners $c] vdd]
set rxfile [expr {$cell eq "" ? [file join $dev::root ip dco_rx.spice] : [file normalize $cell]}]
set f [open $rxfile]; set rxtext [read $f]; close $f
if {[catch {ports_of $rxtext dco_rx} rxports]} { dev::fail "$rxfile: $rxports" }
if {$rxports ne {VDD VSS inp inn out outd}} { dev::fail "$rxfile: dco_rx ports are {$rxports}, not {VDD VSS inp inn out outd}" }
set tstop [expr {$tstop_ns * 1e-9}]
set L [list "* one dco_rx, written by benches/dev/rx_newton.tcl" ".include $hdr" ".include $rxfile" \
    ".include [file join $dev::root ip damlock_core.spice]" "Vdd VDD 0 {vdd}" \
    "Bp ap 0 V = 0.65 * (1 - tanh(3 * cos(6.283185307 * time * $freq)))" "Rp ap inp 1k" \
    "Bn an 0 V = 0.65 * (1 + tanh(3 * cos(6.283185307 * time * $freq)))" "Rn an inn 1k" \
    "Cinp inp 0 20f" "Cinn inn 0 20f" \
    "xrx VDD 0 inp inn out outd dco_rx" "xw 0 out outd dco_rx_wires" "xl VDD 0 out rx_load"]
foreach e $extra { lappend L $e }
lappend L ".options method=trap" ".tran 10p $tstop 0 40e-12" ".control" "set num_threads=1" "save all" "run" \
    "set wr_singlescale" "set wr_vecnames" "wrdata $tag.txt all" "rusage all" "quit" ".endc" ".end"
set deck [file join $dir $tag.sp]
set f [open $deck w]; puts $f [join $L "\n"]; close $f
cd $dir
set log [dev::ngspice $deck]
if {[catch {rusage_figures $log} R]} { dev::fail $R }
set cols [dev::read_cols [file join $dir $tag.txt]]
set k [llength [rises [dict get $cols time] [dict get $cols out] [expr {$vdd / 2.0}]]]
puts [format "%s %s C %s: %d accepted, %d rejected, %d transient iterations, %.2f a point, op %d; out rose %d times" \
    $c $temp $tag [dict get $R accepted] [dict get $R rejected] [dict get $R tran_iter] \
    [expr {double([dict get $R tran_iter]) / [dict get $R accepted]}] [dict get $R op_iter] $k]
