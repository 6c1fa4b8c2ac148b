# chain_newton.tcl: Newton's cost of the clock chain after the mux, alone.
# clkmux (sel 0; in reset until 1 ns, as the logic holds it, so that its
# flops start decided), tspc_div2 (xtsq) and div456 (msel 2: /6)
# with damlock_core's wires (clkmux_wires, tspc_div2_wires cw=20f,
# div456_wires), fed on its input a by a kit inverter pair of logic_drv's
# sizes from a behavioural clock at FREQ (no breakpoints), b held at VDD; fb
# loaded by bbpd's fb gate capacitance (about 9 fF, not modelled beyond the
# wire). trap, a 40 ps step limit, TSTOP_NS simulated ns after a 2 ns start,
# rusage all. EXTRA is a list of SPICE lines added to the deck (a load to
# try, for example "Cx ymux 0 17f"). Every node is saved, and the nodes
# that leave the rails by more than 30 mV are listed with their extremes.
# KEEP lists the blocks kept (mux tsq div, all unless given): without mux the
# stand-in drives ymux directly; without tsq a second stand-in drives clk_q
# at FREQ / 2; without div fb is left with its loads only.
# Usage: tclsh benches/dev/chain_newton.tcl CORNER TEMP [TSTOP_NS [FREQ [EXTRA [TAG [KEEP]]]]]
# Figures: docs/notes/loop-runtime.md.
source [file join [file dirname [file normalize [info script]]] devlib.tcl]
source [file join [file dirname [file normalize [info script]]] proflib.tcl]
lassign $argv c temp tstop_ns freq extra tag keep
if {$keep eq ""} { set keep {mux tsq div} }
if {$tstop_ns eq ""} { set tstop_ns 30 }
if {$freq eq ""} { set freq 600e6 }
if {$tag eq ""} { set tag plain }
set dir [dev::dir chain_newton_${c}_$temp]
set hdr [dev::header [file join $dir hdr.spice] $c $temp]
set net [dev::cells [file join $dir cells_$tag.spice] {clkmux tspc_div2 div456}]
# SHUNT (environment, for diagnosis only): "CELL" or "CELL:NODE,NODE": a
# 1 GOhm resistor to VSS on every internal node of CELL (or on the nodes
# named), the diagnosis of rshunt applied to one cell; no product change
if {[info exists ::env(SHUNT)] && $::env(SHUNT) ne ""} {
    lassign [split $::env(SHUNT) :] scell snodes
    set f [open $net]; set t [read $f]; close $f
    set f [open $net w]; puts $f [shunt_cell $t $scell [split $snodes ,]]; close $f
}
set vdd [dict get [dict get $dev::corners $c] vdd]
set per [expr {1.0 / $freq}]
set tstop [expr {$tstop_ns * 1e-9 + 2e-9}]
set L [list "* the clock chain after the mux, written by benches/dev/chain_newton.tcl" \
    ".include $hdr" ".include $net" ".include [file join $dev::root ip damlock_core.spice]" \
    "Vdd VDD 0 {vdd}" \
    "* the input: a behavioural clock (no breakpoints), vdd/2 (1 - tanh(8 cos(2 pi f t)))" \
    "Bin in0 0 V = [expr {$vdd / 2.0}] * (1 - tanh(8 * cos(6.283185307 * time * $freq)))" \
    "Xn1 mid in0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
    "Xp1 mid in0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
    "Xn2 a mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88" \
    "Xp2 a mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
    "Vb b 0 {vdd}" "Vsel sel 0 0" "Vrst rst_n 0 PWL(0 0 1n 0 1.1n {vdd})" "Vm0 msel0 0 0" "Vm1 msel1 0 {vdd}" "Vst stall 0 0" \
    "Cfbpd fb 0 9f"]
if {"mux" in $keep} {
    lappend L "xmux VDD 0 a b sel rst_n ymux clkmux" "xmux_w 0 ymux clkmux_wires"
} else {
    lappend L "Rmuxby a ymux 1" "xmux_w 0 ymux clkmux_wires"
}
if {"tsq" in $keep} {
    lappend L "xtsq VDD 0 ymux VDD clk_q tspc_div2" "xtsq_w 0 clk_q tspc_div2_wires cw=20f"
} else {
    lappend L "Cymux_tsq ymux 0 3f" "Bin2 in2 0 V = [expr {$vdd / 2.0}] * (1 - tanh(8 * cos(3.141592654 * time * $freq)))" \
        "Xn3 mid2 in2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
        "Xp3 mid2 in2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "Xn4 clk_q mid2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88" \
        "Xp4 clk_q mid2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "xtsq_w 0 clk_q tspc_div2_wires cw=20f"
}
if {"div" in $keep} {
    lappend L "xdiv VDD 0 clk_q msel0 msel1 stall fb div456" "xdiv_w 0 fb div456_wires"
} else {
    lappend L "Cclkq_div clk_q 0 5f" "Rfb fb 0 1meg"
}
foreach e $extra { lappend L $e }
lappend L ".options method=trap" ".tran 10p $tstop 0 40e-12" ".control" "set num_threads=1" "save all" "run" \
    "set wr_singlescale" "set wr_vecnames" "wrdata $tag.txt all" "rusage all" "quit" ".endc" ".end"
set deck [file join $dir $tag.sp]
set f [open $deck w]; puts $f [join $L "\n"]; close $f
cd $dir
set log [dev::ngspice $deck]
foreach {name pat} {acc {Accepted timepoints} rej {Rejected timepoints} it {Transient iterations} tot {Total iterations}} {
    if {![regexp -line "^$pat = (\\S+)" $log -> v]} { dev::fail "no $pat in the log" }
    set R($name) $v
}
puts [format "%s %s C %s: %d accepted, %d rejected, %d transient iterations, %.2f a point, op %d" \
    $c $temp $tag $R(acc) $R(rej) $R(it) [expr {double($R(it)) / $R(acc)}] [expr {$R(tot) - $R(it)}]]
set cols [dev::read_cols [file join $dir $tag.txt]]
# the chain must run: rising edges of ymux, clk_q and fb
set tt [dict get $cols time]
set cnt {}
foreach n {ymux clk_q fb} {
    set k 0; set pv {}
    foreach v [dict get $cols $n] { if {$pv ne "" && $pv < $vdd / 2.0 && $v >= $vdd / 2.0} { incr k }; set pv $v }
    lappend cnt "$n $k"
}
puts "  rising edges: [join $cnt {, }]"
# nodes off the rails
set out {}
dict for {n vs} $cols {
    if {$n eq "time" || ![string match v(* $n] && [string match *#* $n]} continue
    if {[string match *#branch* $n]} continue
    set mx [tcl::mathfunc::max {*}$vs]; set mn [tcl::mathfunc::min {*}$vs]
    set over [expr {max($mx - $vdd, -$mn)}]
    if {$over > 0.03} { lappend out [list $n $mn $mx $over] }
}
foreach o [lsort -real -decreasing -index 3 $out] {
    puts [format "  %-40s min %+.3f max %.3f V" {*}[lrange $o 0 2]]
}
