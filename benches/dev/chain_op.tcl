#!/usr/bin/env tclsh
# chain_op.tcl: the cmldiv bench's chain deck (benches/cmldiv.tcl,
# cmldiv::deck in selfosc mode: bias, cml_div2, cml2cmos, clkmux,
# tspc_div2, div456 with their wire estimates) reduced to its DC operating
# point, in variants, to find what its operating point needs the
# `.options rshunt=1e9` of the bench for (docs/notes/cmldiv-chain-op.md).
#
#   tclsh benches/dev/chain_op.tcl CORNER TEMP
#
# Variants, each one ngspice process (one thread) with a 90 s limit, all
# without the shunt unless named:
#   shunt     the deck as the bench writes it (rshunt 1 GOhm)
#   none      the shunt taken out
#   no_div    and div456 (with its 25 fF wire on fb) left out
#   no_tspc   and the tspc_div2 after the mux (20 fF) left out too
#   no_mux    and the clkmux (3 fF) too
# Prints, for each, how the operating point was found: "newton" (directly),
# "gmin" or "source" (by stepping), "tran" (ngspice's transient operating
# point, after every stepping failed), "none" (not within the limit) or
# "error" (ngspice did not run the analysis),
# the iterations and the seconds. Development only: not run by CI.

set here [file dirname [file normalize [info script]]]
source [file join $here devlib.tcl]
source [file join $here .. lib bench.tcl]
set ::cmldiv_no_main 1
source [file join $here .. cmldiv.tcl]

if {[llength $argv] != 2} { dev::fail "usage: tclsh benches/dev/chain_op.tcl CORNER TEMP" }
lassign $argv c temp
if {![string is double -strict $temp]} { dev::fail "TEMP '$temp' is not a number" }
set dir [dev::dir chain_op_${c}_$temp]
set hdr [dev::header [file join $dir header.spice] $c $temp]
set net [dev::cells [file join $dir cells.spice] {bias cml_latch cml2cmos clkmux tspc_div2 div456}]
set vdd [dict get [dict get $dev::corners $c] vdd]
set cfg [dict create hdr $hdr net $net dir $dir corner $c vdd $vdd]
set full [cmldiv::deck $cfg selfosc 0 160e-9 14e-12 [file join $dir unused.txt] {v(fb)} 1]

# the deck up to its control block, with lines removed by pattern
proc variant {text drop} {
    set out {}
    foreach l [split $text "\n"] {
        if {[string match ".control*" $l]} break
        if {[string match ".save*" $l]} continue
        set keep 1
        foreach p $drop { if {[regexp -- $p $l]} { set keep 0 } }
        if {$keep} { lappend out $l }
    }
    lappend out ".control" "set num_threads=1" "op" "rusage totiter" ".endc" ".end"
    return [join $out "\n"]
}

set variants [list \
    shunt {} \
    none {{^\.options rshunt}} \
    no_div {{^\.options rshunt} {^Xdiv } {^Cwfb }} \
    no_tspc {{^\.options rshunt} {^Xdiv } {^Cwfb } {^Xtsq } {^Cwq }} \
    no_mux {{^\.options rshunt} {^Xdiv } {^Cwfb } {^Xtsq } {^Cwq } {^Xmux } {^Cwy }}]

puts [format "%-8s %-7s %10s %8s" variant found iterations seconds]
foreach {name drop} $variants {
    set sp [file join $dir $name.sp]
    set f [open $sp w]; puts $f [variant $full $drop]; close $f
    set log [file join $dir $name.log]
    set t0 [clock milliseconds]
    catch {exec timeout 90 ngspice -b $sp >& $log}
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open $log]; set t [read $f]; close $f
    set found none
    if {[regexp {(?i)analysis not run|aborted|\merror\M} $t]} {
        set found error
    } elseif {[regexp {Transient op finished successfully} $t]} {
        set found tran
    } elseif {[regexp {source stepping completed|Source stepping completed} $t]} {
        set found source
    } elseif {[regexp {(?i)gmin stepping completed} $t]} {
        set found gmin
    } elseif {![regexp {(?i)stepping|transient op} $t] && [regexp {Total iterations} $t]} {
        set found newton
    }
    set it [expr {[regexp -line {Total iterations = (\d+)} $t -> n] ? $n : "-"}]
    puts [format "%-8s %-7s %10s %8.1f" $name $found $it $s]
}
