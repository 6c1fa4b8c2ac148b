# cmldiv: the CML divide-by-two (ip/cml_div2.spice) on transistors at the
# signoff corner: swept fmax, supply current, the self-oscillation counted
# through the divider chain, and the error of the fmax it predicts.
#
# The decks share one circuit (the drive, hold and the chain's extent
# differ):
#   tap pair: two PWL sources, 0 to 1.2 V, edges of 120 ps (0-100 %, as the
#     DCO taps have) or 0.4 of the period when that is shorter, each behind
#     500 Ohm (the tap's output resistance: a DCO stage inverter, nfet 8 um,
#     pfet 16 um, at about 1.3 V), into cml_div2's AC coupling;
#   bias: the bias cell (en = 1), vbn and vbp with the core's 30 fF of wire;
#   cml_div2 on its own supply source (its current), hold and cml_pd from
#     PWL behind 1 kOhm (the logic's drivers);
#   its real next stage, cml2cmos (vb = vbn), into clkmux's input a: in the
#   fmax, current and counting runs as its 3 fF, in the chain run the chain
#   itself: clkmux input a (sel = 0;
#     input b high, as the stopped TSPC fallback leaves it; rst_n low for the
#     first 2 ns) -> tspc_div2 (en = 1) -> clk_q -> div456 (M = 6: msel1 = 1,
#     msel0 = 0, stall = 0) -> fb, with the core's wire estimates
#     (converter in 2 fF a side, converter out 3 fF, mux out 3 fF,
#     clk_q 20 fF, fb 25 fF); the TSPC cells' dynamic nodes start from
#     a stated state held through the operating point (cmldiv::chain_state).
#
# fmax_ghz: bisection, 8 steps, between 0.6 GHz (must divide) and 8 GHz (must
#   not). A frequency passes when the converter's output (crossing VDD/2)
#   has exactly 4 rising edges in each of 4 windows of 8 input periods,
#   after max(15 ns, 16 periods) of settling (5 time constants of the AC
#   coupling): exactly one rising edge per two input periods.
# current_ma: mean current of cml_div2's supply while dividing 1.2 GHz (the
#   loop's working point), over the 32 checked periods.
# count, f_osc_ghz: the DCO runs 4 ns at 1.2 GHz and stops (taps static),
#   hold rises. A run with the whole chain checks, fb period by fb period,
#   that the chain divides the self-oscillation by exactly 12; the count C
#   is made over W_s = 64 reference periods (1.28 us) from 100 ns (see
#   cmldiv::selfosc for how, and CMLDIV_COUNT=chain for counting fb itself
#   over the window); f_osc = 12 * C * 50 MHz / 64.
# predict_err_pct: |k * 2 * f_osc - fmax| / fmax * 100, k = K_RESET / 64
#   from rtl/damlock_k.svh (written by benches/fit_k.tcl at tt).
#
# benches/fit_k.tcl sources this file for its decks and measurements
# (it sets ::cmldiv_no_main first), so k is fitted on the same circuit.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

namespace eval cmldiv {
    variable vtap 1.2        ;# tap swing, V
    variable rtap 500        ;# tap output resistance, Ohm
    variable edge 120e-12    ;# tap edge, 0-100 %
    variable flo 0.6e9       ;# bisection bounds, Hz
    variable fhi 8.0e9
    variable nbis 8          ;# bisection steps
    variable fref 50e6       ;# reference
    variable ws 64           ;# counting window, reference periods
    variable mdiv 6          ;# div456 in SELFOSC
    variable ts_osc 100e-9   ;# start of the counting window
    variable osc_step 14e-12 ;# largest step of the self-oscillation runs: 50 a period to 1.43 GHz
}

# The chain's state at t = 0, as .ic lines (held through the operating
# point, released when the transient starts).
#
# At t = 0 the chain's clock stands still: the taps have not started,
# cml_div2 rests at its balance point (cp = cn: its clock inputs are
# AC-coupled, so both sit at V_b), cml2cmos's output is static at a level
# the corner sets (low at tt, 25 and -40 C, and at ss; high at tt, 125 C,
# and at ff), and clkmux, in reset, passes it on. A TSPC flop whose clock
# stands still leaves nodes that no conducting device holds: with the
# clock low each n-latch output x3 (the flop's state), with it high the
# precharged node b (and the first stage's output a where the data is
# low). What such a node holds is the charge the last clock edge left on
# it, not a DC solution of the circuit: at -40 C ngspice's gmin alone
# sets it, at VDD/2, and at 125 C the leakage balances each flop's loop
# at mid-rail levels; left to the operating point, Newton, gmin and
# source stepping all failed at tt, -40 C (docs/notes/cmldiv-chain-op.md).
# So the deck states that charge, as the chain holds it just after its
# clock stopped:
#   tspc_div2 (xtsq): x3 = VDD (q, clk_q low), b = 0. Its clock high,
#     that is the state it holds after the rising edge that set x3 (a is
#     then driven low by x3); its clock low, it is the moment after the
#     falling edge (b precharges from 0 at t = 0 while x3 holds).
#   div456 (xdiv; its clock is clk_q, so low): each n-latch output at
#     the level its last rising edge left: the count s2 s1 s0 = 0 after
#     s = 5 (M = 6), so fbx = s2 | s1 of 5 = 1 (fb low); the retiming
#     pairs at the bench's inputs: st_x = 1, st = 0 (stall 0), m0_x = 1,
#     m0 = 0 (msel0 0), m1_x = 0, m1 = 1 (msel1 1). Their a and b nodes
#     are driven with the clock low (b precharged, a = not D).
# The first clock edges after t = 0 drive every node again; the chain run
# reads from 40 ns, the count from 100 ns. No resistor or source is
# added to the circuit. A node named here that the netlist lacks (a cell
# renamed or drawn) makes ngspice print "IC on non-existent node", which
# fails the bench (bench::check_log).
proc cmldiv::chain_state {vdd} {
    set hi [format %.4g $vdd]
    set ic {}
    foreach {node level} [list xtsq.x3 $hi xtsq.b 0 \
            xdiv.s0 0 xdiv.s1 0 xdiv.s2 0 xdiv.fbx $hi \
            xdiv.st_x $hi xdiv.st 0 xdiv.m0_x $hi xdiv.m0 0 xdiv.m1_x 0 xdiv.m1 $hi] {
        lappend ic "v($node)=$level"
    }
    return "* the chain's dynamic nodes at t = 0: see cmldiv::chain_state\n.ic [join $ic]"
}

# The deck. cfg: dict with hdr net dir vdd corner (and div2, a copy of
# cml_div2 in place of ip/cml_div2.spice, for benches/cml_sens.tcl's
# perturbed copies). mode: clock (f Hz) or selfosc. Returns the deck's text.
proc cmldiv::deck {cfg mode f tstop tstep wr vecs chain} {
    variable vtap; variable rtap; variable edge
    set vdd [dict get $cfg vdd]
    set root $bench::root
    set div2 [expr {[dict exists $cfg div2] ? [dict get $cfg div2] : [file join $root ip cml_div2.spice]}]
    if {$mode eq "clock"} {
        set T [expr {1.0 / $f}]
        set tr [expr {min($edge, 0.4 * $T)}]
        set pw [expr {$T / 2.0 - $tr}]
        set taps "VSP tsp 0 PULSE(0 $vtap 0.2n $tr $tr $pw $T)
VSN tsn 0 PULSE($vtap 0 0.2n $tr $tr $pw $T)"
        set hold "0 0"
    } else {
        # 4 ns of a 1.2 GHz tap, then stopped with tsp high and tsn low;
        # hold rises 0.1 ns after the stop
        set T [expr {1.0 / 1.2e9}]
        set rises {}
        for {set i 0} {$i < 5} {incr i} { lappend rises [expr {0.2e-9 + $i * $T}] }
        set pts [bench::pwl_clock [lrange $rises 0 end-1] $T $edge $vtap]
        set tstopdco [lindex $rises end]
        lappend pts $tstopdco 0 [expr {$tstopdco + $edge}] $vtap
        set npts {}
        foreach {t v} $pts { lappend npts $t [expr {$vtap - $v}] }
        set taps "VSP tsp 0 PWL([bench::pwl_text $pts])
VSN tsn 0 PWL([bench::pwl_text $npts])"
        set th [expr {$tstopdco + $edge + 0.1e-9}]
        set hold "0 0 $th 0 [expr {$th + 100e-12}] $vdd"
    }
    set chain_text "Xmux VDD VSS cmos_a VDD sel rst_n ymux clkmux
Cwy ymux VSS 3f
Xtsq VDD VSS ymux VDD clk_q tspc_div2
Cwq clk_q VSS 20f
Xdiv VDD VSS clk_q msel0 msel1 stall fb div456
Cwfb fb VSS 25f"
    set mux_in "* clkmux's input a: its NAND gate and inverter, about 3 fF
Cmuxa cmos_a VSS 3f"
    set chain_opt [cmldiv::chain_state $vdd]
    return "* cmldiv bench: $mode [format %.4g $f] Hz, corner [dict get $cfg corner]
.include [dict get $cfg hdr]
.include [dict get $cfg net]
.include $div2
Vdd VDD 0 {vdd}
Vcml VDDC 0 {vdd}
Vss VSS 0 0
* bias cell, enabled; vbn and vbp with the core's wire estimate
Ven ens 0 {vdd}
Ren ens en 1k
Xbias VDD VSS en vbn vbp bias
Cwvbn vbn VSS 30f
Cwvbp vbp VSS 30f
* tap pair: PWL behind the tap's output resistance
$taps
RSP tsp inp $rtap
RSN tsn inn $rtap
* controls from the logic: PWL behind 1 kOhm
Vhold holds 0 PWL($hold)
Rhold holds hold 1k
Vpd pds 0 0
Rpd pds cml_pd 1k
Vsel sels 0 0
Rsel sels sel 1k
Vrst rsts 0 PWL(0 0 2n 0 2.1n {vdd})
Rrst rsts rst_n 1k
Vm1 m1s 0 {vdd}
Rm1 m1s msel1 1k
Vm0 m0s 0 0
Rm0 m0s msel0 1k
Vst sts 0 0
Rst sts stall 1k
* the device and its next stages
Xdut VDDC VSS inp inn hold cml_pd vbn cp cn cml_div2
Cwcp cp VSS 2f
Cwcn cn VSS 2f
Xc2c VDD VSS cp cn vbn cmos_a cml2cmos
Cwa cmos_a VSS 3f
[expr {$chain ? "$chain_text\n$chain_opt" : $mux_in}]
.save [join $vecs]
.options method=trap
.control
set num_threads=1
tran $tstep $tstop
set wr_singlescale
set wr_vecnames
wrdata $wr [join $vecs]
.endc
.end
"
}

# Run one deck; returns the wrdata file.
proc cmldiv::run {cfg tag mode f tstop tstep vecs {chain 0}} {
    set dir [dict get $cfg dir]
    set sp [file join $dir cmldiv_$tag.sp]
    set wr [file join $dir cmldiv_$tag.txt]
    set fh [open $sp w]
    puts $fh [cmldiv::deck $cfg $mode $f $tstop $tstep $wr $vecs $chain]
    close $fh
    file delete -force $wr
    bench::ngspice $sp [file join $dir cmldiv_$tag.log]
    if {![file readable $wr]} { bench::fail "$sp wrote no waveform" }
    return $wr
}

proc cmldiv::py {script args} {
    if {[catch {exec python3 -c $script [file join $bench::root benches] {*}$args 2>@1} out]} {
        bench::fail "measurement: $out"
    }
    return [string trim $out]
}

# Divide at f? Returns {pass mean_current_A}.
proc cmldiv::try_f {cfg tag f} {
    set job [cmldiv::try_f_start $cfg $tag $f]
    return [cmldiv::try_f_end $job]
}

# try_f in two halves, so that a caller can run two at once: start writes
# the deck and starts ngspice; end waits for it and judges the run.
proc cmldiv::try_f_start {cfg tag f} {
    set T [expr {1.0 / $f}]
    set tset [expr {0.2e-9 + max(15e-9, 16 * $T)}]
    set tstop [expr {$tset + 33 * $T}]
    set dir [dict get $cfg dir]
    set sp [file join $dir cmldiv_$tag.sp]
    set wr [file join $dir cmldiv_$tag.txt]
    set fh [open $sp w]
    puts $fh [cmldiv::deck $cfg clock $f $tstop [expr {$T / 50}] $wr "v(cmos_a) i(Vcml)" 0]
    close $fh
    file delete -force $wr
    set job [bench::ngspice_start $sp [file join $dir cmldiv_$tag.log]]
    return [list $job $sp $wr [dict get $cfg vdd] $tset $T $f]
}

proc cmldiv::try_f_end {fjob} {
    lassign $fjob job sp wr vdd tset T f
    bench::ngspice_wait $job
    if {![file readable $wr]} { bench::fail "$sp wrote no waveform" }
    set py {
import sys
sys.path.insert(0, sys.argv[1])
import measure as m
c = m.read_wrdata(sys.argv[2])
vdd, tset, T = float(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5])
t = c["time"]
e = m.crossings(t, m.column(c, "v(cmos_a)"), vdd / 2, "rise")
n = [m.count_edges(e, tset + 8 * k * T, tset + 8 * (k + 1) * T) for k in range(4)]
ok = all(x == 4 for x in n)
i = -m.mean_between(t, m.column(c, "i(vcml)"), tset, tset + 32 * T)
print(int(ok), repr(i), " ".join(str(x) for x in n))
}
    set out [cmldiv::py $py $wr $vdd $tset $T]
    lassign $out ok i
    puts stderr [format "cmldiv: %.4f GHz: %s (rising edges per 8 input periods: %s)" \
        [expr {$f / 1e9}] [expr {$ok ? "divides" : "fails"}] [lrange $out 2 end]]
    return [list $ok $i]
}

# Swept fmax (Hz) by bisection; fails if the bounds do not bracket it.
proc cmldiv::fmax {cfg {tag fmax}} {
    variable flo; variable fhi; variable nbis
    if {![lindex [cmldiv::try_f $cfg ${tag}_lo $flo] 0]} {
        bench::fail "the divider does not divide at the lower bound [expr {$flo / 1e9}] GHz"
    }
    if {[lindex [cmldiv::try_f $cfg ${tag}_hi $fhi] 0]} {
        bench::fail "the divider still divides at the upper bound [expr {$fhi / 1e9}] GHz"
    }
    set lo $flo; set hi $fhi
    for {set s 0} {$s < $nbis} {incr s} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[lindex [cmldiv::try_f $cfg ${tag}_$s $mid] 0]} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# Self-oscillation and its count. Returns {C f_osc_Hz}.
# Run 1 (chain): the whole chain to fb, 40 ns of start then 120 ns in
#   which every fb period must span 2 * M = 12 periods of the CML output
#   (within half a period), and of cml2cmos's output: the chain divides
#   f_osc correctly, period by period. The periods are counted from the
#   periods themselves, interpolated at fb's edges, so that an fb edge
#   that coincides with a CML edge counts as 12 and not as 13 then 11
#   (measure.py periods_within).
# Run 2 (count): the counting window, W_s = 64 reference periods from
#   ts_osc, on the CML and cml2cmos with its real input (clkmux's a input
#   as its 3 fF): C = floor(CML output periods in the window / 12), the
#   fewest fb edges the window can hold whatever the chain's phase. With
#   CMLDIV_COUNT=chain in the environment, run 2 carries the whole chain
#   and C is fb's rising edges in the window, counted (about 5x the time).
proc cmldiv::selfosc {cfg {tag selfosc}} {
    variable fref; variable ws; variable mdiv; variable ts_osc; variable osc_step
    set vdd [dict get $cfg vdd]
    set py_chain {
import sys
sys.path.insert(0, sys.argv[1])
import measure as m
import numpy as np
c = m.read_wrdata(sys.argv[2])
vdd, t0, M = float(sys.argv[3]), float(sys.argv[4]), int(sys.argv[5])
t = c["time"]
fb = m.crossings(t, m.column(c, "v(fb)"), vdd / 2, "rise")
d = m.crossings(t, m.column(c, "v(cp)") - m.column(c, "v(cn)"), 0.0, "rise")
a = m.crossings(t, m.column(c, "v(cmos_a)"), vdd / 2, "rise")
if len(d) < 2 or len(a) < 2:
    raise SystemExit(f"{len(d)} CML and {len(a)} cml2cmos edges")
# fb edges after t0 that the CML and cml2cmos edges span (an fb edge in
# the run's last CML period has no CML edge after it)
fb = fb[(fb >= t0) & (fb <= min(d[-1], a[-1]))]
if len(fb) < 6:
    raise SystemExit(f"only {len(fb)} fb edges after {t0:g} s")
# CML periods in each fb period, from the periods themselves (measure.py
# periods_within): a count of edges inside each fb period takes an edge
# that coincides with fb's into one period or the next (RV-17)
n = m.periods_within(d, fb)
na = m.periods_within(a, fb)
print(int(bool(np.all(np.abs(n - 2 * M) < 0.5) and np.all(np.abs(na - 2 * M) < 0.5))), len(n),
      repr(float(m.frequency(d, t0))), repr(float(m.frequency(a, t0))), " ".join(f"{k:.2f}" for k in n))
}
    set wr [cmldiv::run $cfg ${tag}_chain selfosc 0 160e-9 $osc_step {v(cp) v(cn) v(cmos_a) v(fb)} 1]
    set out [cmldiv::py $py_chain $wr $vdd 40e-9 $mdiv]
    lassign $out ok nper fd fa
    puts stderr [format "cmldiv: self-oscillation (chain run) %.4f GHz at the CML output, %.4f GHz after cml2cmos; CML periods in each of %d fb periods: %s" \
        [expr {$fd / 1e9}] [expr {$fa / 1e9}] $nper [lrange $out 4 end]]
    if {!$ok} {
        bench::fail "the chain after the CML does not divide f_osc by [expr {2 * $mdiv}] (CML periods per fb period: [lrange $out 4 end])"
    }

    set win [expr {$ws / $fref}]
    set tstop [expr {$ts_osc + $win + 5e-9}]
    set full [expr {[info exists ::env(CMLDIV_COUNT)] && $::env(CMLDIV_COUNT) eq "chain"}]
    set vecs [expr {$full ? {v(cp) v(cn) v(fb)} : {v(cp) v(cn)}}]
    set wr [cmldiv::run $cfg ${tag}_count selfosc 0 $tstop $osc_step $vecs $full]
    set py_count {
import sys
sys.path.insert(0, sys.argv[1])
import measure as m
c = m.read_wrdata(sys.argv[2])
vdd, t0, w, M, full = float(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5]), int(sys.argv[6]), int(sys.argv[7])
t = c["time"]
d = m.crossings(t, m.column(c, "v(cp)") - m.column(c, "v(cn)"), 0.0, "rise")
n = m.count_edges(d, t0, t0 + w)
if full:
    C = m.count_edges(m.crossings(t, m.column(c, "v(fb)"), vdd / 2, "rise"), t0, t0 + w)
else:
    C = n // (2 * M)
dw = d[(d >= t0) & (d < t0 + w)]
print(C, n, repr(float(m.frequency(dw))))
}
    lassign [cmldiv::py $py_count $wr $vdd $ts_osc $win $mdiv $full] C n fd2
    set fosc [expr {2.0 * $mdiv * $C * $fref / $ws}]
    puts stderr [format "cmldiv: counting window (%s): %d CML output periods, %.4f GHz; C %d" \
        [expr {$full ? "fb counted through the chain" : "CML periods / 12"}] $n [expr {$fd2 / 1e9}] $C]
    if {$C < 1} { bench::fail "no count in the window" }
    if {abs($C - $n / (2.0 * $mdiv)) > 1.0} {
        bench::fail "fb count $C does not match [expr {$n / (2.0 * $mdiv)}] from the CML output"
    }
    return [list $C $fosc]
}

# A kit header for the tools that run outside signoff (benches/fit_k.tcl at
# tt, benches/cml_sens.tcl): the models, .temp and .param vdd, as signoff
# writes them for the project's corners (tt 1.8 V 25 C; ss 1.71 V 125 C,
# res and cap high; ff 1.89 V -40 C, res and cap low), from $PDK_ROOT;
# temp, if given, in place of the corner's; seed, if given, draws that
# mismatch sample (MC_MM_SWITCH=1, .option seed), as signoff's samples do.
# Writes path and returns it.
proc cmldiv::kit_header {path {corner tt} {temp ""} {seed ""}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { bench::fail "PDK_ROOT is not set" }
    set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $pdk]} { bench::fail "no kit models under $pdk" }
    switch -- $corner {
        tt { lassign {nom nom typical typical 1.8 25} r c rr cc vdd t0 }
        ss { lassign {high high high high 1.71 125} r c rr cc vdd t0 }
        ff { lassign {low low low low 1.89 -40} r c rr cc vdd t0 }
        default { bench::fail "no header for corner $corner" }
    }
    if {$temp eq ""} { set temp $t0 }
    set fh [open $path w]
    puts $fh "* $corner temp=$temp seed=$seed, written by cmldiv::kit_header
.param MC_MM_SWITCH=[expr {$seed eq "" ? 0 : 1}]
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1"
    foreach f [list continuous/parameters_fet_$corner.spice continuous/parameters_res_$r.spice \
               continuous/parameters_cap_$c.spice continuous/models_global.spice \
               continuous/models_fet.spice continuous/models_bjt.spice \
               continuous/models_diodes.spice continuous/models_resistors.spice \
               continuous/models_capacitors.spice corners/$corner.spice \
               corners/$corner/specialized_cells.spice rescap/res_${rr}__cap_$cc.spice \
               rescap/res_${rr}__cap_${cc}__lin.spice] {
        set p [file join $pdk $f]
        if {![file readable $p]} { bench::fail "kit file missing: $p" }
        puts $fh ".include $p"
    }
    puts $fh ".option seed=[expr {$seed eq "" ? 1 : $seed}]\n.temp $temp\n.param vdd=$vdd"
    close $fh
    return $path
}

# k from rtl/damlock_k.svh (K_RESET in unsigned Q2.6).
proc cmldiv::read_k {} {
    set path [file join $bench::root rtl damlock_k.svh]
    if {![file readable $path]} { bench::fail "$path is missing: run tclsh benches/fit_k.tcl" }
    set fh [open $path]; set text [read $fh]; close $fh
    if {![regexp {localparam\s+logic\s*\[7:0\]\s*K_RESET\s*=\s*8'd([0-9]+)\s*;} $text -> q]} {
        bench::fail "$path holds no K_RESET = 8'dNN"
    }
    scan $q %d q
    if {$q < 1 || $q > 255} { bench::fail "K_RESET $q is out of range" }
    return [expr {$q / 64.0}]
}

proc cmldiv::main {} {
    set cfg [bench::corner]
    file mkdir [dict get $cfg dir]
    lassign [cmldiv::try_f $cfg i1g2 1.2e9] ok1 icml
    if {!$ok1} { puts stderr "cmldiv: the divider does not divide 1.2 GHz" }
    set fmax [cmldiv::fmax $cfg]
    lassign [cmldiv::selfosc $cfg] C fosc
    bench::figure fmax_ghz [expr {$fmax / 1e9}]
    bench::figure current_ma [expr {$icml * 1e3}]
    bench::figure f_osc_ghz [expr {$fosc / 1e9}]
    bench::figure count $C
    set k [cmldiv::read_k]
    set err [expr {abs($k * 2.0 * $fosc - $fmax) / $fmax * 100.0}]
    puts stderr [format "cmldiv: k %.4f, predicted fmax %.4f GHz" $k [expr {$k * 2.0 * $fosc / 1e9}]]
    bench::figure predict_err_pct $err
}

if {![info exists ::cmldiv_no_main]} { cmldiv::main }
