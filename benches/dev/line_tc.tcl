# line_tc.tcl: the bias cell's DCO line over temperature at one corner: the
# line's current as the DCO takes it (XMLN, 32 units, into an XMLP diode),
# its two parts (XPC, the PTAT copy, and XPO, the CTAT copy), the current
# of vbn's mirror of the same size (as the DCO's line was fed before) and
# the bias cell's own supply current and power. An operating point at each
# temperature.
# Usage: tclsh benches/dev/line_tc.tcl CORNER ["T_C ..."] [VDD]
# Figures: docs/notes/dco-header-tc.md ("The DCO line").
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
lassign $argv c temps vdd
if {$temps eq ""} { set temps {-40 0 25 75 125} }
set dir [dev::dir line_tc]
if {$vdd eq ""} { set vdd [dict get [dict get $dev::corners $c] vdd] }
set hdr [dev::header [file join $dir hdr_${c}_$vdd.spice] $c 25 $vdd]
set net [dev::cells [file join $dir cells.spice] {bias}]
set L [list "* the DCO line over temperature" ".include $hdr" ".include $net" \
    "VDD VDD 0 $vdd" "Ven en 0 $vdd" "Vb VDD vb 0" "Xb vb 0 en vbn vbp bias"]
foreach {n g} {new vbp old vbn} {
    lappend L "XMLN_$n l_$n $g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32"
    lappend L "XMLP_$n l_$n l_$n s_$n VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32"
    lappend L "V_$n VDD s_$n 0"
}
lappend L ".control" "set num_threads=1"
foreach T $temps {
    lappend L "option temp=$T" "op" \
        "echo LINE $T \$&i(V_new) \$&i(V_old) \$&@m.xb.xpc.msky130_fd_pr__pfet_01v8\[id\] \$&@m.xb.xpo.msky130_fd_pr__pfet_01v8\[id\] \$&i(Vb) \$&v(vbp) \$&v(xb.y) \$&v(xb.qx) \$&v(xb.qy)"
}
lappend L ".endc" ".end"
set deck [file join $dir line_${c}_$vdd.spice]
set f [open $deck w]; puts $f [join $L "\n"]; close $f
set log [dev::ngspice $deck]
puts "corner $c, $vdd V: DCO line (uA), its PTAT and CTAT parts at the bias cell (uA), vbn's same mirror (uA), bias supply (uA, mW), vbp (V); y, qx, qy (V)"
set n 0
foreach line [split $log "\n"] {
    if {![regexp {^LINE (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> T inew iold ipc ipo ib vb y qx qy]} continue
    incr n
    puts [format "  T %5s C  line %6.1f  PTAT %5.2f  CTAT %5.2f  vbn-fed %6.1f  bias %6.1f uA %.3f mW  vbp %.4f  y %.3f qx %.3f qy %.3f" \
        $T [expr {$inew * 1e6}] [expr {abs($ipc) * 1e6}] [expr {abs($ipo) * 1e6}] [expr {$iold * 1e6}] \
        [expr {$ib * 1e6}] [expr {$ib * $vdd * 1e3}] $vb $y $qx $qy]
}
if {$n != [llength $temps]} { dev::fail "$n operating points for [llength $temps] temperatures (see [file rootname $deck].log)" }
