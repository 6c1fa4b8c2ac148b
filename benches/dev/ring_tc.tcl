# ring_tc.tcl: the ring alone over temperature. The DCO with the core's tap
# loads (the dco bench's deck, benches/lib/dco.tcl) at fixed codes, its
# local line fed by an ideal sink of I from vbpl in place of XMLN (a
# characterisation of the ring's frequency against its feed current: the
# header and DAC mirror vbpl as in the product). One transient of 14 ns for
# each temperature and current; f from t1p - t1n's rising crossings after
# 9 ns (benches/measure.py freq), DCO supply current averaged there.
# Usage: tclsh benches/dev/ring_tc.tcl CORNER BAND FINE "I_uA ..." "T_C ..."
# Figures: docs/notes/dco-header-tc.md ("The ring at a fixed current").
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join $dev::root benches lib dco.tcl]
lassign $argv c band fine currents temps
set dir [dev::dir ring_tc]
set vdd [dict get [dict get $dev::corners $c] vdd]
set hdr [dev::header [file join $dir hdr_$c.spice] $c 25]
set net [dev::cells [file join $dir cells.spice] {bias dco_stage dco_bank dco_dac dco_rx cml_latch cml2cmos tspc_div2 outbuf}]
set f [open [file join $dev::root ip dco.spice]]; set t [read $f]; close $f
if {[regsub -line {^XMLN vbpl \S+ VSS VSS .*$} $t {IMLN vbpl VSS {iref}} t] != 1} { dev::fail "no XMLN line in ip/dco.spice" }
set dcof [file join $dir dco_ideal_line.spice]
set f [open $dcof w]; puts $f $t; close $f
set tstop 14e-9
set deck [dco::deck $hdr $net $dev::root [list [list $band $fine 0 0 0]] {0} $tstop 16e-12 XX $vdd]
if {[regsub {\.include \S+/ip/dco\.spice} $deck ".include $dcof\n.param iref=150u" deck] != 1} { dev::fail "deck has no dco include" }
set ctl ""
set runs {}
foreach T $temps {
    foreach I $currents {
        set w [file join $dir ring_${c}_b${band}_f${fine}_T${T}_I$I.txt]
        file delete -force $w
        append ctl "alterparam iref=${I}u\nreset\noption temp=$T\ntran 16e-12 $tstop\nwrdata $w v(t1p) v(t1n) i(vdco)\ndestroy all\n"
        lappend runs $T $I $w
    }
}
if {[regsub {tran [^\n]*\nwrdata [^\n]*\n} $deck $ctl deck] != 1} { dev::fail "deck has no tran line" }
set d [file join $dir ring_${c}_b${band}_f$fine.spice]
set f [open $d w]; puts $f $deck; close $f
dev::ngspice $d
puts "corner $c, band $band, fine $fine: f (GHz) and DCO supply (mA) against the line current (uA)"
foreach {T I w} $runs {
    set fr [exec python3 [file join $dev::root benches measure.py] freq $w --col v(t1p) --col2 v(t1n) --skip 9e-9]
    set is [exec python3 [file join $dev::root benches measure.py] mean $w --col i(vdco) --from 9e-9 --to $tstop]
    puts [format "  T %5s C  I %5s uA  f %.4f GHz  supply %.3f mA" $T $I [expr {$fr / 1e9}] [expr {$is * 1e3}]]
}
