# hdr_mc.tcl: mismatch of the DCO header's current (the kit's mismatch
# model, MC_MM_SWITCH=1). The bias cell of ip/, the DCO's line as the DCO
# makes it (XMLN 32 units into the XMLP diode, 32 units) and the header
# (XMH, 244 units) into 1.3 V; an operating point for each of N seeds.
# Usage: tclsh benches/dev/hdr_mc.tcl CORNER N
# Figures: docs/notes/dco-header-tc.md ("Matching").
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
lassign $argv c n
set dir [dev::dir hdr_mc]
set hdr [dev::header [file join $dir hdr_${c}_mc.spice] $c 25 {} 1]
set net [dev::cells [file join $dir cells.spice] {bias}]
set L [list "* header current over mismatch" ".include $hdr" ".include $net" "VDD VDD 0 {vdd}" "Ven en 0 {vdd}" \
    "Xb VDD 0 en vbn vbp bias" \
    "XMLN vbpl vbp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32" \
    "XMLP vbpl vbpl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32" \
    "XMH vtop vbpl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=244 m=244" \
    "Vtop vtop 0 1.3" ".control" "set num_threads=1" "let k = 1" "while k <= $n" \
    "  setseed \$&k" "  mc_source" "  op" "  echo MC \$&k \$&i(vtop) \$&v(vbp)" "  remcirc" "  let k = k + 1" "end" ".endc" ".end"]
set deck [file join $dir mc_$c.spice]
set f [open $deck w]; puts $f [join $L "\n"]; close $f
set log [dev::ngspice $deck]
set is {}
foreach line [split $log "\n"] {
    if {[regexp {^MC (\d+) (\S+) (\S+)} $line -> k i v]} { lappend is [expr {abs($i)}] }
}
if {[llength $is] != $n} { dev::fail "[llength $is] samples for $n" }
set m [expr {[tcl::mathop::+ {*}$is] / double($n)}]
set s 0.0
foreach i $is { set s [expr {$s + ($i - $m) ** 2}] }
set s [expr {sqrt($s / ($n - 1))}]
puts [format "corner %s, %d seeds: header current mean %.4f mA, sigma/mean %.2f %%, from %.4f to %.4f mA" \
    $c $n [expr {$m * 1e3}] [expr {$s / $m * 100}] [expr {[lindex [lsort -real $is] 0] * 1e3}] [expr {[lindex [lsort -real $is] end] * 1e3}]]
