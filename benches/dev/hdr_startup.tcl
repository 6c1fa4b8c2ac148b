# hdr_startup.tcl: the bias cell's start-up with the DCO as its load. The
# bias cell and the dco of ip/ (dco_en low: the header and DAC feed the
# replica load, the ring stopped), 0.5 pF on vbn for its users' gates and
# wire, the core's 30 fF on vbp; en, from a source behind 1 kOhm, rises at
# 20 ns (100 ps edge), falls at 1.5 us and rises again at 2 us. One
# transient a temperature, 3 us.
# Printed: the time from each rising en until the DCO's supply current (the
# header, the DAC, the local line) stays within 5 % of its value at the end
# of that enable (1.5 us, 3 us), and until vbn stays within 5 mV.
# Usage: tclsh benches/dev/hdr_startup.tcl CORNER "T_C ..."
# Figures: docs/notes/dco-header-tc.md ("Start-up").
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
lassign $argv c temps
set dir [dev::dir hdr_startup]
set vdd [dict get [dict get $dev::corners $c] vdd]
set hdr [dev::header [file join $dir hdr_$c.spice] $c 25]
set net [dev::cells [file join $dir cells.spice] {bias dco_stage dco_bank dco_dac}]
set L [list "* bias start-up into the DCO" ".include $hdr" ".include $net" ".include [file join $dev::root ip dco.spice]"]
lappend L "VDD VDD 0 $vdd" "Vdco VDD vdco 0" \
    "Ven en_a 0 PWL(0 0 20n 0 20.1n $vdd 1.5u $vdd 1.5001u 0 2u 0 2.0001u $vdd)" "Ren en_a en 1k" \
    "Xb VDD 0 en vbn vbp bias" "Cvbn vbn 0 0.5p" "Cvbp vbp 0 30f" \
    "* dco_en 0, band 0, fine 512: fine0..5 low, seg1..8 high, seg9..15 low" \
    "Xdco vdco 0 vbp vbn 0 0 0 0 0 0 0 0 0 0 0 0 0 [lrepeat 8 vdd] [lrepeat 7 0] 0 0 0 0 t1p t1n t2p t2n t3p t3n dco" \
    ".options method=trap" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
set runs {}
foreach T $temps {
    set w [file join $dir st_${c}_T$T.txt]
    file delete -force $w
    lappend L "option temp=$T" "tran 1e-9 3e-6" "wrdata $w i(vdco) v(vbn) v(vbp)" "destroy all"
    lappend runs $T $w
}
lappend L ".endc" ".end"
set deck [file join $dir st_$c.spice]
set f [open $deck w]; puts $f [join $L "\n"]; close $f
dev::ngspice $deck
# the last time in [t0, t1] at which |x - x(t1)| exceeds tol (relative when
# rel), as a delay after t0; fails if x never settles before t1
proc settle {t x t0 t1 tol rel} {
    set k1 -1
    foreach tt $t { if {$tt <= $t1} { incr k1 } }
    set fin [lindex $x $k1]
    set lim [expr {$rel ? $tol * abs($fin) : $tol}]
    set last $t0
    foreach tt $t xx $x {
        if {$tt < $t0 || $tt > $t1} continue
        if {abs($xx - $fin) > $lim} { set last $tt }
    }
    if {$last >= $t1 - 10e-9} { dev::fail "not settled by [expr {$t1 * 1e9}] ns" }
    return [expr {($last - $t0) * 1e9}]
}
puts "corner $c: ns from en rising until settled (DCO supply within 5 %, vbn within 5 mV); values at the end"
foreach {T w} $runs {
    set d [dev::read_cols $w]
    set t [dict get $d time]; set i [dict get $d i(vdco)]; set n [dict get $d v(vbn)]
    set a [settle $t $i 20e-9 1.5e-6 0.05 1]
    set b [settle $t $n 20e-9 1.5e-6 0.005 0]
    set a2 [settle $t $i 2e-6 3e-6 0.05 1]
    set b2 [settle $t $n 2e-6 3e-6 0.005 0]
    puts [format "  T %5s C  first enable: DCO %4.0f ns, vbn %4.0f ns; second: DCO %4.0f ns, vbn %4.0f ns; DCO supply %.3f mA, vbn %.4f V, vbp %.4f V" \
        $T $a $b $a2 $b2 [expr {[lindex $i end] * 1e3}] [lindex $n end] [lindex [dict get $d v(vbp)] end]]
}
