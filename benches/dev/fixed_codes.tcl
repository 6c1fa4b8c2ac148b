# fixed_codes.tcl: the DCO as the dco bench runs it (benches/lib/dco.tcl:
# the core's tap loads, the bias cell and the dco of ip/), at fixed codes,
# one transient of 14 ns for each temperature; f from t1p - t1n's rising
# crossings after 9 ns (benches/measure.py freq), DCO supply averaged there.
# Usage: tclsh benches/dev/fixed_codes.tcl CORNER BAND FINE "T_C ..."
# Figures: docs/notes/dco-header-tc.md.
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join $dev::root benches lib dco.tcl]
lassign $argv c band fine temps
set dir [dev::dir fixed_codes]
set vdd [dict get [dict get $dev::corners $c] vdd]
set hdr [dev::header [file join $dir hdr_$c.spice] $c 25]
set net [dev::cells [file join $dir cells.spice] {bias dco_stage dco_bank dco_dac dco_rx cml_latch cml2cmos tspc_div2 outbuf}]
set tstop 14e-9
set deck [dco::deck $hdr $net $dev::root [list [list $band $fine 0 0 0]] {0} $tstop 16e-12 XX $vdd]
set ctl ""
set runs {}
foreach T $temps {
    set w [file join $dir fc_${c}_b${band}_f${fine}_T$T.txt]
    file delete -force $w
    append ctl "option temp=$T\ntran 16e-12 $tstop\nwrdata $w v(t1p) v(t1n) i(vdco)\ndestroy all\n"
    lappend runs $T $w
}
if {[regsub {tran [^\n]*\nwrdata [^\n]*\n} $deck $ctl deck] != 1} { dev::fail "deck has no tran line" }
set d [file join $dir fc_${c}_b${band}_f$fine.spice]
set f [open $d w]; puts $f $deck; close $f
dev::ngspice $d
puts "corner $c, band $band, fine $fine"
set fs {}
foreach {T w} $runs {
    set fr [exec python3 [file join $dev::root benches measure.py] freq $w --col v(t1p) --col2 v(t1n) --skip 9e-9]
    set is [exec python3 [file join $dev::root benches measure.py] mean $w --col i(vdco) --from 9e-9 --to $tstop]
    lappend fs $fr
    puts [format "  T %5s C  f %.4f GHz  DCO supply %.3f mA" $T [expr {$fr / 1e9}] [expr {$is * 1e3}]]
}
if {[llength $fs] >= 2} {
    puts [format "  first to last: %+.2f %% of the middle one" [expr {([lindex $fs end] - [lindex $fs 0]) / [lindex $fs [expr {[llength $fs] / 2}]] * 100}]]
}
