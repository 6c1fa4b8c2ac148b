#!/usr/bin/env tclsh
# chain_op.tcl: the cmldiv bench's chain deck (benches/cmldiv.tcl,
# cmldiv::deck in selfosc mode: bias, cml_div2, cml2cmos, clkmux,
# tspc_div2, div456 with their wire estimates) reduced to its transient's
# operating point (tran 10p 20p: .ic applies there, not in op), in
# variants, to find which nodes its operating point needs held
# (docs/notes/cmldiv-chain-op.md).
#
#   tclsh benches/dev/chain_op.tcl CORNER TEMP [VARIANT ...]
#
# Variants, each one ngspice process (one thread) with a 90 s limit (all
# unless named):
#   bench     the deck as the bench writes it: the chain's dynamic nodes
#             stated by .ic (cmldiv::chain_state), no shunt
#   free      the .ic left out: the circuit's own operating point
#   shunt     free with `.options rshunt=1e9` (1 GOhm from every node to
#             ground: the bench's deck before cmldiv::chain_state)
#   nodeset   the same levels as .nodeset (released before the point)
#   r_x3      free, 1 GOhm to ground on tspc_div2's x3 alone
#   r_fs2b    free, 1 GOhm on div456's FS2_b alone (stall's second flop)
#   r_q0b     free, 1 GOhm on div456's FQ0_b alone (state bit 0)
#   r_qb      free, 1 GOhm on FQ0_b, FQ1_b and FQ2_b (the state bits)
#   r_divb    free, 1 GOhm on the b node of each of div456's 10 flops
#   no_div    free, div456 (with its 25 fF wire on fb) left out
#   no_tspc   and the tspc_div2 after the mux (20 fF) left out too
#   no_mux    and the clkmux (3 fF) too
# The 1 GOhm resistors name a cell's internal node from the top level
# (xdiv.fs2_b); they are diagnoses, never product changes.
# Prints, for each, how the operating point was found: "newton" (directly),
# "gmin" or "source" (by stepping), "tran" (ngspice's transient operating
# point, after every stepping failed), "none" (not within the limit) or
# "error" (ngspice did not run the analysis), the iterations, the seconds,
# the current of the supply Vdd at t = 0 (everything but cml_div2, which
# has its own) and the levels at t = 0 of ymux (the chain's clock), tspc_div2's x3 and
# b, and div456's st (retimed stall) and s0 (state bit 0).
# Development only: not run by CI.

set here [file dirname [file normalize [info script]]]
source [file join $here devlib.tcl]
source [file join $here .. lib bench.tcl]
set ::cmldiv_no_main 1
source [file join $here .. cmldiv.tcl]

if {[llength $argv] < 2} { dev::fail "usage: tclsh benches/dev/chain_op.tcl CORNER TEMP [VARIANT ...]" }
set argv [lassign $argv c temp]
if {![string is double -strict $temp]} { dev::fail "TEMP '$temp' is not a number" }
set dir [dev::dir chain_op_${c}_$temp]
set hdr [dev::header [file join $dir header.spice] $c $temp]
set net [dev::cells [file join $dir cells.spice] {bias cml_latch cml2cmos clkmux tspc_div2 div456}]
set vdd [dict get [dict get $dev::corners $c] vdd]
set cfg [dict create hdr $hdr net $net dir $dir corner $c vdd $vdd]
set full [cmldiv::deck $cfg selfosc 0 160e-9 14e-12 [file join $dir unused.txt] {v(fb)} 1]

# the deck up to its control block, with lines removed by pattern, lines
# rewritten (a list of regsub pattern and replacement pairs) and lines added
proc variant {text drop subst add vecs} {
    set out {}
    foreach l [split $text "\n"] {
        if {[string match ".control*" $l]} break
        if {[string match ".save*" $l]} continue
        set keep 1
        foreach p $drop { if {[regexp -- $p $l]} { set keep 0 } }
        foreach {p r} $subst { regsub -- $p $l $r l }
        if {$keep} { lappend out $l }
    }
    lappend out {*}$add
    lappend out ".control" "set num_threads=1" "tran 10p 20p" "rusage totiter"
    foreach n $vecs { lappend out "print v($n)\[0\]" }
    lappend out "print i(vdd)\[0\]"
    lappend out ".endc" ".end"
    return [join $out "\n"]
}

# 1 GOhm from each named node to ground
proc shunts {nodes} {
    set L {}
    foreach n $nodes { lappend L "Rdiag_[string map {. _} $n] $n 0 1e9" }
    return $L
}

set noic {{^\.ic }}
set divb {}
foreach f {fs1 fs2 fa1 fa2 fb1 fb2 fq0 fq1 fq2 ff} { lappend divb xdiv.${f}_b }
set table [list \
    bench   {} {} {} \
    free    $noic {} {} \
    shunt   $noic {} [list ".options rshunt=1e9"] \
    nodeset {} {{^\.ic } {.nodeset }} {} \
    r_x3    $noic {} [shunts xtsq.x3] \
    r_fs2b  $noic {} [shunts xdiv.fs2_b] \
    r_q0b   $noic {} [shunts xdiv.fq0_b] \
    r_qb    $noic {} [shunts {xdiv.fq0_b xdiv.fq1_b xdiv.fq2_b}] \
    r_divb  $noic {} [shunts $divb] \
    no_div  [concat $noic {{^Xdiv } {^Cwfb }}] {} {} \
    no_tspc [concat $noic {{^Xdiv } {^Cwfb } {^Xtsq } {^Cwq }}] {} {} \
    no_mux  [concat $noic {{^Xdiv } {^Cwfb } {^Xtsq } {^Cwq } {^Xmux } {^Cwy }}] {} {}]
set names {}
foreach {name drop sub add} $table { lappend names $name }
foreach v $argv { if {$v ni $names} { dev::fail "unknown variant '$v' (one of: $names)" } }

puts [format "%-8s %-7s %10s %8s %7s  %s" variant found iterations seconds "Idd mA" "levels at t = 0 (V)"]
foreach {name drop sub add} $table {
    if {[llength $argv] && $name ni $argv} continue
    set sp [file join $dir $name.sp]
    # the nodes to print: those of the blocks this variant keeps
    set vecs {ymux xtsq.x3 xtsq.b xdiv.st xdiv.s0}
    if {$name in {no_div no_tspc no_mux}} { set vecs [lrange $vecs 0 2] }
    if {$name in {no_tspc no_mux}} { set vecs [lrange $vecs 0 0] }
    if {$name eq "no_mux"} { set vecs {} }
    set f [open $sp w]; puts $f [variant $full $drop $sub $add $vecs]; close $f
    set log [file join $dir $name.log]
    set t0 [clock milliseconds]
    catch {exec timeout 90 ngspice -b $sp >& $log}
    set s [expr {([clock milliseconds] - $t0) / 1000.0}]
    set f [open $log]; set t [read $f]; close $f
    set found none
    if {[regexp {(?i)analysis not run|aborted|\merror\M|non-existent node} $t]} {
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
    set lv {}
    foreach n $vecs {
        set e [string map {. \\.} $n]
        if {[regexp -line "^v\\($e\\)\\\[0\\\] = (\\S+)" $t -> x]} {
            lappend lv "$n [format %.3f $x]"
        } else {
            lappend lv "$n -"
        }
    }
    # the main supply's current at t = 0 (bias, cml2cmos, clkmux and the
    # TSPC cells; cml_div2 is on its own source)
    set idd -
    if {[regexp -line {^i\(vdd\)\[0\] = (\S+)} $t -> x]} { set idd [format %.3f [expr {-$x * 1e3}]] }
    puts [format "%-8s %-7s %10s %8.1f %7s  %s" $name $found $it $s $idd [join $lv ", "]]
}
