# kit_tc.tcl: the kit's resistors and devices over temperature at one corner,
# and the bias cell's two nfet lines (vbn, and the DCO line vbp) each
# mirrored as the DCO mirrors its line (XMLN, 32 units, into an XMLP diode,
# 32 units). One DC sweep of temperature, -40 to 125 C.
# Usage (from the project's root): tclsh benches/dev/kit_tc.tcl CORNER
# Figures: docs/notes/dco-header-tc.md ("The kit over temperature").
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
set c [lindex $argv 0]
set dir [dev::dir kit_tc]
set hdr [dev::header [file join $dir hdr_$c.spice] $c 25]
set net [dev::cells [file join $dir cells.spice] {bias}]
# name, device, W, L, bias current; the diode's VGS (VSG for pfets)
set diodes {
    n_W10L2_2u   nfet_01v8     10 2 2u
    n_W1L1_5u    nfet_01v8     1  1 5u
    nlvt_W10L2_2u nfet_01v8_lvt 10 2 2u
    p_W10L2_2u   pfet_01v8     10 2 2u
    p_W2L1_5u    pfet_01v8     2  1 5u
    plvt_W10L2_2u pfet_01v8_lvt 10 2 2u
    plvt_W10L2_10u pfet_01v8_lvt 10 2 10u
}
set L [list "* kit over temperature, corner $c" ".include $hdr" ".include $net" "VDD VDD 0 {vdd}" "Ven en 0 {vdd}"]
lappend L "Xb VDD 0 en vbn vbp bias"
foreach {n g} {old vbn new vbp} {
    lappend L "XMLN_$n l_$n $g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32"
    lappend L "XMLP_$n l_$n l_$n s_$n VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32"
    lappend L "V_$n VDD s_$n 0"
}
set lets {}
set cols {}
foreach {n dev w l i} $diodes {
    set a [format %.4g [expr {$w * 0.29}]]; set p [format %.4g [expr {2 * ($w + 0.29)}]]
    if {[string match n* $dev]} {
        lappend L "I_$n VDD d_$n $i" "X_$n d_$n d_$n 0 0 sky130_fd_pr__$dev w=$w l=$l ad=$a as=$a pd=$p ps=$p"
        lappend lets "let $n = v(d_$n)"
    } else {
        lappend L "I_$n d_$n 0 $i" "X_$n d_$n d_$n VDD VDD sky130_fd_pr__$dev w=$w l=$l ad=$a as=$a pd=$p ps=$p"
        lappend lets "let $n = v(VDD) - v(d_$n)"
    }
    lappend cols $n
}
# resistors, w = 1 um, l = 20 um, 1 V across each: their resistance
foreach {n dev b} {R_xhigh_po res_xhigh_po 0 R_high_po res_high_po 0 R_generic_nd res_generic_nd 0 R_generic_pd res_generic_pd VDD} {
    lappend L "V_$n r_$n 0 1" "X_$n r_$n 0 $b sky130_fd_pr__$dev w=1 l=20 mult=1"
    lappend lets "let $n = -1 / i(V_$n)"
    lappend cols $n
}
lappend lets "let line_old = i(V_old)" "let line_new = i(V_new)"
lappend cols line_old line_new
set out [file join $dir kit_$c.txt]
lappend L ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "dc temp -40 125 5" {*}$lets \
    "wrdata $out [join $cols { }]" ".endc" ".end"
set deck [file join $dir kit_$c.spice]
set f [open $deck w]; puts $f [join $L "\n"]; close $f
file delete -force $out
dev::ngspice $deck
set d [dev::read_cols $out]
set T [lindex [dict keys $d] 0]
set temps [dict get $d $T]
set idx {}
foreach want {-40 25 125} {
    set k [lsearch -exact -real $temps $want]
    if {$k < 0} { dev::fail "no point at $want C in $out" }
    lappend idx $k
}
puts [format "corner %s (%s V)   %12s %12s %12s   %s" $c [dict get [dict get $dev::corners $c] vdd] "-40 C" "25 C" "125 C" "125 over -40"]
foreach n $cols {
    set v [dict get $d $n]
    set x [lmap k $idx {lindex $v $k}]
    set unit [expr {[string match R_* $n] ? "Ohm" : ([string match line_* $n] ? "A" : "V")}]
    puts [format "%-16s %-3s %12.5g %12.5g %12.5g   %+.1f %%" $n $unit {*}$x [expr {([lindex $x 2] / [lindex $x 0] - 1) * 100}]]
}
