# profile.tcl: what the closed-loop transistor deck costs, and which block
# costs it. The deck is the loop bench's T1 deck (benches/loop.tcl): the
# whole damlock_core with the logic through d_cosim, START register 3 (the
# DCO starts at the preset codes at reference edge 2, 50 ns), the 50 MHz
# reference behind 50 Ohm, `set xtrtol=7`, trap, the 40 ps step limit,
# from its DC operating point, run for TSTOP_NS simulated ns (100 unless
# given) with `rusage all`. The netlists come from the folder IPDIR (the
# project's ip/, or that of an older commit checked out elsewhere, for a
# side-by-side cost at the same step limit); the logic from IPDIR/../rtl.
#
# Usage: tclsh benches/dev/profile.tcl CORNER IPDIR VARIANT [TSTOP_NS [BAND FINE]]
#   VARIANT base runs the deck as the loop bench writes it. Every other
#   variant leaves one block out, for this measurement only, and needs the
#   base run of the same IPDIR and corner first (its operating point, levels
#   and edge times set the stand-ins). What replaces each block:
#     bias    the bias cell: vbn and vbp held by DC sources at the base
#             run's operating-point values; bias_en loaded by the cell's
#             input gate capacitance
#     ring    the DCO's three stages and three band banks: each tap pair
#             driven by complementary stand-in clocks (bclock below: the
#             base run's tap levels and frequency) through 1 kOhm, the pairs
#             a third of a period apart; the ring's supply current taken by
#             a resistor from vring to VSS (the base run's mean vring over
#             its mean current in the enable switch XMSW); the band bits
#             loaded by the banks' gate capacitance
#     dac     dco_dac: its current into vtop from two kit pfets on vbpl (the
#             fine code's count of W=0.42 L=10 units and the 400 L=15
#             proportional units that rest in iout), the rest of its gate
#             load on vbpl by gate-only kit pfets (drains and sources on
#             VDD), each logic input loaded by its gate capacitance
#     rx      the three dco_rx receivers: taps loaded by the receivers'
#             input gate capacitance; each output (rx1_nc, rx2, rx3) driven
#             by a stand-in (a clock at the base run's DCO frequency and
#             first edge, through a kit inverter pair of logic_drv's sizes);
#             each copy output (rx1d, rx2d, rx3d, with its wire estimate)
#             held at VSS by 10 kOhm
#     cml     cml_div2: tap_dummy (the copy of its input's load the core
#             already puts on t2 and t3) on t1; cp and cn driven by
#             complementary stand-in clocks at the base run's cp frequency
#             and levels, through 1 kOhm; vbn, hold and cml_pd loaded
#             by its gate capacitance
#     c2c     cml2cmos: cp, cn, vbn loaded by its gate capacitance; cmos_a
#             from a stand-in at the base run's cmos_a frequency
#     mux     clkmux: its inputs loaded by its gate capacitance; ymux from
#             a stand-in at the base run's ymux frequency
#     tspc    both tspc_div2 (the fallback xtsf and xtsq after the mux):
#             inputs loaded by their gate capacitance; cmos_b from a static
#             stand-in at VDD (the fallback is disabled in CML mode, q high);
#             clk_q from a stand-in at the base run's clk_q frequency
#     div     div456: inputs loaded by its gate capacitance; fb from a
#             stand-in at the base run's fb frequency, first edge as in base
#     bbpd    bbpd: ref_in and fb loaded by its gate capacitance; ref_clk
#             from a stand-in at 50 MHz delayed as in base, early from a
#             static stand-in at 0
#     outbuf  outbuf: rx3 loaded by its gate capacitance; clk_out (with the
#             bench's 500 fF) held at 0 by a static stand-in
#     logic   d_cosim and its bridges: the logic's drivers (logic_drv) kept,
#             their inputs replaying the base run's bridge outputs as PWL
#             sources (50 ps edges); no XSPICE device is left
#   Gate capacitance of a left-out block's input: for each kit MOSFET whose
#   gate is on that port, m * (W * L * 8.4 fF/um2 + W * 0.6 fF/um) (oxide
#   and both overlaps), summed, as one capacitor to VSS.
#   Stand-in clocks are behavioural sources (bclock), which set no
#   breakpoints: a PULSE source's corners would add time points.
#   Leaving a block out changes the waveforms of the rest: the stand-ins keep
#   the DCO running (or its taps driven) and the chain clocking at the base
#   run's mean frequencies from the base run's first edges (the chain after
#   the CML divider runs from the start: the divider free-runs while the DCO
#   is stopped, and the stand-ins run at the mean over the run), so every
#   block still switches about as often as in base; the printed f_dco and fb
#   edges show how far each variant's waveforms moved.
#
# Figures (printed, and written to results.txt in the run's folder): the
# cost counts of `rusage all` (accepted and rejected time points, transient
# and total Newton iterations, operating-point iterations as their
# difference, iterations a point, device load time, analysis time, netlist
# load time, elapsed time), wall seconds of the ngspice process, and s a
# simulated ns. Preset codes: the loop bench's code search at the corner
# (dco::find_codes on the core's tap loads at 40 ps) unless BAND FINE given.
# PROFILE_EXTRA (environment) adds SPICE lines to the deck, ";" between
# lines (a what-if: ".options klu", an ".ic" of a node); PROFILE_DECKONLY=1
# writes the deck and stops (a deck that the checks below would refuse, a
# TSTOP_NS under 55 for instance, is then run by hand: ngspice -b deck.sp
# in its folder). Runs under build/dev/profile/ (DEV_DIR overrides), one ngspice process of
# one thread. Figures: docs/notes/loop-runtime.md.

set here [file dirname [file normalize [info script]]]
source [file join $here devlib.tcl]
source [file join $here proflib.tcl]
source [file join $dev::root benches lib bench.tcl]
source [file join $dev::root benches lib logic.tcl]

lassign $argv c ipdir variant tstop_ns band fine
if {$c eq "" || $ipdir eq "" || $variant eq ""} {
    dev::fail "usage: tclsh benches/dev/profile.tcl CORNER IPDIR VARIANT \[TSTOP_NS \[BAND FINE\]\]"
}
set variants {base bias ring dac rx cml c2c mux tspc div bbpd outbuf logic}
if {[lsearch -exact $variants $variant] < 0} { dev::fail "variant '$variant' is not one of: $variants" }
if {![dict exists $dev::corners $c]} { dev::fail "unknown corner $c" }
set ipdir [file normalize $ipdir]
foreach p {dco cml_div2 damlock_core} {
    if {![file readable [file join $ipdir $p.spice]]} { dev::fail "no $p.spice in $ipdir" }
}
set srcroot [file dirname $ipdir]
if {![file isdirectory [file join $srcroot rtl]]} { dev::fail "no rtl/ beside $ipdir" }
# the logic's bridge goes with its rtl: the tree's own benches/lib/logic.tcl
# where it has one (an older commit's logic has other outputs)
set own_logic [file join $srcroot benches lib logic.tcl]
if {[file readable $own_logic]} { source $own_logic }
set logic::root $srcroot
if {$tstop_ns eq ""} { set tstop_ns 100 }
if {![string is double -strict $tstop_ns] || $tstop_ns <= 0} { dev::fail "TSTOP_NS '$tstop_ns' is not a positive number" }
# preset codes for 1.2 GHz: dco::find_codes at 40 ps (benches/dev/find_codes.tcl
# CORNER TEMP 1.2e9 at the corner's temperature; tt from the loop bench's own
# search in `signoff sim signoff/damlock.toml loop --corner tt` at 1ca28a3)
set preset {tt {52 407} ss {59 338} ff {41 524}}
if {$band eq ""} { lassign [dict get $preset $c] band fine }
foreach v [list $band $fine] {
    if {![string is integer -strict $v]} { dev::fail "codes '$band $fine' are not integers" }
}

set cd [dict get $dev::corners $c]
set vdd [dict get $cd vdd]
set temp [dict get $cd temp]
set lvl [expr {$vdd / 2.0}]
set key [string tolower [regsub -all {[^A-Za-z0-9]+} [file tail $srcroot] _]]
set top [dev::dir profile/${key}_$c]
set dir [file join $top $variant]
file mkdir $dir
set basedir [file join $top base]

# ---- the loop bench's constants (benches/loop.tcl)
set N 24
set Tref 20e-9
set edge 100e-12
set rsrc 50
set t0 10e-9
set t_rst 5e-9
set ks 2
set start_wait 16
set tmax 40e-12
set tstop [expr {$tstop_ns * 1e-9}]

# ---- netlists: header as signoff writes it, leaf cells, parents
set hdr [dev::header [file join $top hdr.spice] $c $temp]
set cells {bias dco_stage dco_bank dco_dac dco_rx cml_latch cml2cmos tspc_div2 clkmux div456 bbpd outbuf}
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
set celltext "* the cells of the loop bench, from $ipdir\n"
foreach cell $cells {
    set p [file join $ipdir $cell.spice]
    if {![file readable $p]} { dev::fail "no $cell.spice in $ipdir" }
    append celltext "* $cell\n[slurp $p]\n"
}
set parent [dict create]
foreach p {dco cml_div2 damlock_core} { dict set parent $p [slurp [file join $ipdir $p.spice]] }

proc capline {name node c} { return [format "C%s %s VSS %.4g" $name $node $c] }

# ---- the base run's figures the stand-ins need
proc probe {} {
    global basedir
    set p [file join $basedir probe.txt]
    if {![file readable $p]} { dev::fail "no base run at $basedir: run variant base first" }
    set d [dict create]
    foreach l [split [string trim [slurp $p]] "\n"] { dict set d [lindex $l 0] [lindex $l 1] }
    return $d
}
# A stand-in clock: a behavioural source, vdd/2 (1 - tanh(k cos(2 pi (t - td) / per))),
# held at 0 before td, so that it rises a quarter period after td with
# edges of about per / (2 k) (0 to 100 %). A PULSE or PWL source would set a
# breakpoint at each of its corners, which adds time points that no
# circuit node makes; the B source sets none.
proc bclock {name node per td k lo hi {inv 0}} {
    set sgn [expr {$inv ? "+" : "-"}]
    return [format "B%s %s VSS V = (time > %.6e) ? (%.5f + %.5f * (1 %s tanh(%g * cos(6.283185307 * (time - %.6e) / %.6e)))) : %.5f" \
        $name $node $td $lo [expr {($hi - $lo) / 2.0}] $sgn $k $td $per [expr {$inv ? $hi : $lo}]]
}
# a stand-in driver: a B-source clock (bclock, k 8, 0 to vdd, first rise at
# td) through a kit inverter pair of logic_drv's sizes onto node; per 0 makes
# it static at level lv (0 or 1)
proc standin {tag node per td {lv 0}} {
    global vdd
    if {$per == 0} {
        return [list "Vsd_$tag sdi_$tag VSS [expr {$lv ? {{vdd}} : 0}]" "Xsd_$tag VDD VSS sdi_$tag $node prof_sd"]
    }
    # the pair delays about 30 ps: start 30 ps early; first rise per/4 after the start
    set ts [expr {max(1e-12, $td - 30e-12 - $per / 4.0)}]
    return [list [bclock sd_$tag sdi_$tag $per $ts 8 0 $vdd] "Xsd_$tag VDD VSS sdi_$tag $node prof_sd"]
}
# a differential stand-in: two B-source clocks (k 3: the ring's and the
# CML's rounded edges) between lo and hi, through 1 kOhm each
proc diffpulse {tag np nn lo hi per td} {
    set ts [expr {max(1e-12, $td - $per / 4.0)}]
    return [list \
        [bclock dp_${tag}p dpp_$tag $per $ts 3 $lo $hi 0] "Rdp_${tag}p dpp_$tag $np 1k" \
        [bclock dp_${tag}n dpn_$tag $per $ts 3 $lo $hi 1] "Rdp_${tag}n dpn_$tag $nn 1k"]
}

set core [dict get $parent damlock_core]
set dco [dict get $parent dco]
set cml [dict get $parent cml_div2]
set standin_note ""
if {$variant ne "base"} {
    set pr [probe]
    dict with pr {}
    set Tdco [expr {1.0 / $f_dco}]
}
switch -- $variant {
    base {}
    bias {
        set core [drop $core damlock_core xbias]
        set core [add $core damlock_core [list \
            [format "Vprof_vbn vbn VSS %.6f" $vbn0] [format "Vprof_vbp vbp VSS %.6f" $vbp0] \
            [capline prof_en bias_en [gate_cap $celltext bias en]]]]
    }
    ring {
        foreach i {1 2 3} { set dco [drop $dco dco XS$i]; set dco [drop $dco dco XB$i] }
        set L {}
        foreach i {1 2 3} {
            lappend L {*}[diffpulse t$i t${i}p t${i}n $tap_lo $tap_hi $Tdco [expr {$t_start + ($i - 1) * $Tdco / 3.0}]]
        }
        lappend L [format "Rprof_ring vring VSS %.2f" [expr {$vring_mean / $iring_mean}]]
        foreach b {0 1 2 3 4 5} { lappend L [capline prof_b$b band$b [expr {3 * [gate_cap $celltext dco_bank band$b]}]] }
        set dco [add $dco dco $L]
    }
    dac {
        set dco [drop $dco dco XDAC]
        set on [expr {$fine}]
        set L [list \
            "XprofDI VDD vbpl vtop VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=$on m=$on" \
            "XprofDP VDD vbpl vtop VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=400 m=400"]
        # the rest of the DAC's gate on vbpl (its port vbp), as gate-only pfets of the same units
        set cg_all [gate_cap $celltext dco_dac vbp]
        set cg_kept [expr {($on * (0.42 * 10 * 8.4 + 0.42 * 0.6) + 400 * (0.42 * 15 * 8.4 + 0.42 * 0.6)) * 1e-15}]
        lappend L [capline prof_vbpl vbpl [expr {$cg_all - $cg_kept}]]
        # every code input the DAC of this ip/ folder has (fine0..fine9 before
        # the decode moved into the logic; fine0..fine5 and seg1..seg15 after)
        # (the .subckt line with its + continuation lines)
        if {![regexp -nocase {\n\.subckt\s+dco_dac\s+([^\n]*(?:\n\+[^\n]*)*)} "\n$celltext" -> ports]} {
            dev::fail "no .subckt dco_dac in the cells"
        }
        set ports [string map {"\n+" " "} $ports]
        foreach p $ports {
            if {$p in {VDD VSS vbp iout}} continue
            lappend L [capline prof_$p $p [gate_cap $celltext dco_dac $p]]
        }
        set dco [add $dco dco $L]
    }
    rx {
        foreach i {1 2 3} { set core [drop $core dco_taps xrx$i] }
        set cin [gate_cap $celltext dco_rx inp]
        set cinn [gate_cap $celltext dco_rx inn]
        set L {}
        # the copy outputs rx1d..rx3d (ports since outd carries a wire
        # estimate) keep only that capacitor: held at VSS by 10 kOhm
        foreach i {1 2 3} {
            if {[regexp "\\mrx${i}d\\M" $core]} { lappend L "Rprof_rx${i}d rx${i}d VSS 10k" }
        }
        foreach i {1 2 3} { lappend L [capline prof_rx${i}p t${i}p $cin] [capline prof_rx${i}n t${i}n $cinn] }
        lappend L {*}[standin rx1 rx1_nc $Tdco $t_rx1] {*}[standin rx2 rx2 $Tdco $t_rx2] {*}[standin rx3 rx3 $Tdco $t_rx3]
        set core [add $core dco_taps $L]
    }
    cml {
        set core [drop $core dco_taps xcml]
        set L [list "Xprof_td VDD VSS t1p t1n tap_dummy"]
        lappend L {*}[diffpulse cp cp cn $cp_lo $cp_hi $per_cp $t_cp]
        # cml_div2's gates on vbn (the latches' tails, through its switch), hold and cml_pd
        lappend L [capline prof_vbn vbn [expr {2 * [gate_cap $celltext cml_latch vbn]}]]
        lappend L [capline prof_hold hold 2e-15] [capline prof_pd cml_pd 4e-15]
        set core [add $core dco_taps $L]
    }
    c2c {
        set core [drop $core dco_taps xc2c]
        set p [ports_of $celltext cml2cmos]
        # its inputs are AC-coupled (XCP inp g2, XCN inn g1, 4 x 4 um MIM,
        # about 32 fF): each input loaded by that MIM in series with the gate
        # capacitance on g2 or g1, as one capacitor
        set cm 32e-15
        set c2 [gate_cap $celltext cml2cmos g2]
        set c1 [gate_cap $celltext cml2cmos g1]
        set L [list [capline prof_cp cp [expr {$cm * $c2 / ($cm + $c2)}]] \
            [capline prof_cn cn [expr {$cm * $c1 / ($cm + $c1)}]] \
            [capline prof_vbn vbn [gate_cap $celltext cml2cmos [lindex $p 4]]]]
        lappend L {*}[standin c2c cmos_a $per_cmos_a $t_cmos_a]
        set core [add $core dco_taps $L]
    }
    mux {
        set core [drop $core damlock_core xmux]
        set L {}
        foreach {pn net} {a cmos_a b cmos_b sel sel_tspc rst_n mux_rst_n} {
            lappend L [capline prof_$pn $net [gate_cap $celltext clkmux $pn]]
        }
        lappend L {*}[standin mux ymux $per_ymux $t_ymux]
        set core [add $core damlock_core $L]
    }
    tspc {
        set core [drop $core damlock_core xtsq]
        set core [drop $core dco_taps xtsf]
        set ck [gate_cap $celltext tspc_div2 clk]
        set en [gate_cap $celltext tspc_div2 en]
        set core [add $core dco_taps [list [capline prof_tsf rx2 $ck] [capline prof_tsfen tspc_en $en] {*}[standin tsf cmos_b 0 0 1]]]
        set core [add $core damlock_core [list [capline prof_tsq ymux $ck] {*}[standin tsq clk_q $per_clk_q $t_clk_q]]]
    }
    div {
        set core [drop $core damlock_core xdiv]
        set L {}
        foreach {pn net} {clk clk_q msel0 msel0 msel1 msel1 stall stall} {
            lappend L [capline prof_$pn $net [gate_cap $celltext div456 $pn]]
        }
        lappend L {*}[standin div fb $per_fb $t_fb]
        set core [add $core damlock_core $L]
    }
    bbpd {
        set core [drop $core damlock_core xpd]
        set L [list [capline prof_ref ref_in [gate_cap $celltext bbpd ref_in]] [capline prof_fb fb [gate_cap $celltext bbpd fb]]]
        lappend L {*}[standin ref ref_clk $Tref $t_ref_clk] {*}[standin early early 0 0 0]
        set core [add $core damlock_core $L]
    }
    outbuf {
        set core [drop $core dco_taps xob]
        set p [ports_of $celltext outbuf]
        set core [add $core dco_taps [list [capline prof_ob rx3 [gate_cap $celltext outbuf [lindex $p 2]]] {*}[standin ob clk_out 0 0 0]]]
    }
    logic {}
}

set net [file join $dir net.spice]
set f [open $net w]
puts $f $celltext
puts $f [dict get $parent cml_div2]
puts $f $dco
puts $f $core
puts $f "* profile: stand-in driver, a kit inverter pair of logic_drv's sizes (benches/lib/logic.tcl)"
puts $f ".subckt prof_sd VDD VSS in out"
puts $f "Xn1 mid in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
puts $f "Xp1 mid in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
puts $f "Xn2 out mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
puts $f "Xp2 out mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58"
puts $f ".ends prof_sd"
close $f

# ---- the deck (benches/loop.tcl deck_text, run T1's form: PULSE reference)
# the code bits the logic of this tree drives high for BAND FINE: a logic
# with seg1..seg15 drives fine[5:0] binary and the segments as a thermometer
# of fine[9:6] (benches/lib/dco.tcl, dco::bit); an older logic without them
# drives fine[9:0] binary
proc code_bits {band fine} {
    set drive [logic::drive_bits]
    set l {}
    for {set i 0} {$i < 6} {incr i} { if {($band >> $i) & 1} { lappend l band$i } }
    if {"seg1" in $drive} {
        for {set i 0} {$i < 6} {incr i} { if {($fine >> $i) & 1} { lappend l fine$i } }
        for {set k 1} {$k <= 15} {incr k} { if {($fine >> 6) >= $k} { lappend l seg$k } }
    } else {
        for {set i 0} {$i < 10} {incr i} { if {($fine >> $i) & 1} { lappend l fine$i } }
    }
    foreach b $l { if {$b ni $drive} { dev::fail "code bit $b is not driven by the logic in [file join $::srcroot rtl]" } }
    return $l
}
# damlock_core's instance on the nets its ports in IPDIR are named for (the
# core's port list changed when the decode moved into the logic), with the
# output's load of bench::core_lines
proc core_lines_of {celltext_core} {
    if {![regexp -nocase {\n\.subckt\s+damlock_core\s+([^\n]*(?:\n\+[^\n]*)*)} "\n$celltext_core" -> ports]} {
        dev::fail "no .subckt damlock_core in the core's netlist"
    }
    set ports [string map {"\n+" " "} $ports]
    # the bench's ground is node 0
    set ports [lmap p $ports { expr {$p eq "VSS" ? "0" : $p} }]
    set L [list "xcore [join $ports] damlock_core"]
    foreach l [bench::core_lines] { if {[string match "Cload *" $l] || [string match "\\* *" $l]} { lappend L $l } }
    return $L
}
set preT [concat {bias_en msel1} [code_bits $band $fine]]
set overT [list P_RUN 1 P_NSEL 2 P_MODE 1 P_START 3 P_PBAND $band START_WAIT $start_wait P_PFINE $fine]
set trel [expr {$t0 + ($ks + 0.5) * $Tref}]
cd $dir
set L {}
lappend L "* damlock closed loop, profile variant $variant at $c, written by benches/dev/profile.tcl"
lappend L ".include $hdr"
lappend L ".include $net"
lappend L "Vdd VDD 0 {vdd}"
lappend L "Vddl VDDL 0 {vdd}"
lappend L "Vref refsrc 0 PULSE(0 {vdd} $t0 $edge $edge [expr {$Tref / 2.0 - $edge}] $Tref)"
lappend L "Rref refsrc ref_in $rsrc"
lappend L "Vrst rst_n 0 PWL(0 0 $t_rst 0 [expr {$t_rst + 1e-9}] {vdd})"
lappend L {*}[core_lines_of [dict get $parent damlock_core]]
set vvp [logic::build [file join $top logic] $overT]
set ltext [logic::deck $vvp -vdd VDDL -vss 0 -preload $preT -release $trel -clk_q 0]
if {$variant ne "logic"} {
    lappend L $ltext
} else {
    # the logic's drivers only, fed by the base run's bridge outputs
    if {![regexp {(?s)(\.subckt logic_drv.*?\.ends logic_drv)} $ltext -> drvsub]} { dev::fail "no logic_drv in logic::deck's text" }
    set pw [file join $basedir lgp.txt]
    if {![file readable $pw]} { dev::fail "no $pw: run variant base first" }
    foreach l [split [string trim [slurp $pw]] "\n"] {
        set b [lindex $l 0]
        set pts [lrange $l 1 end]
        # a bit that never moves: hold its level to the end
        lappend pts 1e-3 [lindex $pts end]
        lappend L "Vlgp_$b lg_p_$b 0 PWL[bench::pwl_text $pts fine]"
        lappend L "xlg_drv_$b VDDL 0 lg_p_$b $b logic_drv"
    }
    lappend L $drvsub
}
lappend L ".options method=trap"
# PROFILE_EXTRA: SPICE lines added to the deck after the options, for a
# what-if of this run only (";" separates lines), for example
# ".options klu" (the KLU solver) or ".ic v(xcore.xtsq.x3)=1.89"
if {[info exists ::env(PROFILE_EXTRA)] && [string trim $::env(PROFILE_EXTRA)] ne ""} {
    foreach e [split $::env(PROFILE_EXTRA) ";"] {
        set e [string trim $e]
        if {$e eq ""} continue
        if {![regexp {^[.*]} $e] && ![regexp {^[A-Za-z]\S*\s} $e]} { dev::fail "PROFILE_EXTRA: '$e' is not a SPICE line" }
        lappend L $e
    }
}
lappend L ".tran 10p $tstop 0 $tmax"
set sv {v(ref_in) v(fb) v(ref_clk) v(clk_q) v(xcore.t1p) v(xcore.t1n) v(xcore.t3p) v(xcore.t3n) v(xcore.ymux)
    v(xcore.cmos_a) v(xcore.xtaps.cp) v(xcore.xtaps.cn) v(xcore.xtaps.rx1_nc) v(xcore.xtaps.rx2) v(xcore.xtaps.rx3)
    v(xcore.vbn) v(xcore.vbp) v(xcore.xdco.vring) v(xcore.xdco.vtop)}
set drive [logic::drive_bits]
foreach b $drive { lappend sv v(lg_p_$b) }
set wcols $sv
if {$variant eq "base"} {
    lappend sv @m.xcore.xdco.xmsw.msky130_fd_pr__pfet_01v8\[id\]
    lappend wcols @m.xcore.xdco.xmsw.msky130_fd_pr__pfet_01v8\[id\]
}
lappend L ".control"
lappend L "set num_threads=1"
lappend L "set xtrtol=7"
lappend L "save [join $sv]"
lappend L "run"
lappend L "set wr_singlescale"
lappend L "set wr_vecnames"
lappend L "wrdata wave.txt [join $wcols]"
lappend L "rusage all"
lappend L "quit"
lappend L ".endc"
lappend L ".end"
set f [open deck.sp w]; puts $f [join $L "\n"]; close $f
# PROFILE_DECKONLY=1 writes the deck and stops
if {[info exists ::env(PROFILE_DECKONLY)] && $::env(PROFILE_DECKONLY) eq "1"} { puts "deck written: $dir/deck.sp"; exit 0 }

# PROFILE_REREAD=1 reads the run already made in the folder (its wall time
# from wall.txt) and makes no new run
if {[info exists ::env(PROFILE_REREAD)] && $::env(PROFILE_REREAD) eq "1"} {
    set wall [string trim [slurp wall.txt]]
} else {
    set ms [clock milliseconds]
    set f [open loadavg.txt w]; puts $f [lindex [slurp /proc/loadavg] 0]; close $f
    # the shell's `times` gives the ngspice process's CPU seconds (user, system)
    if {[catch {exec sh -c {ngspice -b deck.sp > deck.log 2>&1 || exit 1; times > cpu.txt}}]} { dev::fail "ngspice failed on $dir/deck.sp (see deck.log)" }
    set wall [expr {([clock milliseconds] - $ms) / 1000.0}]
    set f [open wall.txt w]; puts $f $wall; close $f
}
set log [slurp deck.log]
foreach pat {{(?i)\merror\M} {Timestep too small} {(?i)no such vector} {Too many iterations}} {
    if {[regexp -line -- $pat $log line]} { dev::fail "'$line' in $dir/deck.log" }
}

# ---- cost figures from rusage
if {[catch {rusage_figures $log} R]} { dev::fail "$R in $dir/deck.log" }
dict set R iter_per_point [expr {double([dict get $R tran_iter]) / [dict get $R accepted]}]
dict set R wall_s $wall
dict set R s_per_ns [expr {$wall / $tstop_ns}]
# CPU seconds of the ngspice process (user + system), -1 where not recorded
dict set R cpu_s -1
if {[file readable cpu.txt]} {
    set cl [lindex [split [string trim [slurp cpu.txt]] "\n"] end]
    set cs 0.0
    foreach tok $cl { if {[regexp {^(\d+)m([\d.]+)s$} $tok -> mm ss]} { set cs [expr {$cs + 60 * $mm + $ss}] } }
    dict set R cpu_s $cs
}
dict set R loadavg_start [expr {[file readable loadavg.txt] ? [string trim [slurp loadavg.txt]] : -1}]
dict set R loadavg_end [lindex [slurp /proc/loadavg] 0]
dict set R load_ms_per_iter [expr {1000.0 * [dict get $R load_s] / [dict get $R tran_iter]}]
dict set R load_in_s [expr {[dict get $R netlist_s] + [dict get $R expand_s] + [dict get $R parse_s]}]
set opnote [expr {[regexp -line {(?i)gmin stepping failed|source stepping failed|transient op} $log line] ? $line : "direct"}]

# ---- waveforms: the DCO's frequency (t3p - t3n over the last 30 ns), fb's edges
set cols [dev::read_cols wave.txt]
set tt [dict get $cols time]
set d3 {}
foreach a [dict get $cols v(xcore.t3p)] b [dict get $cols v(xcore.t3n)] { lappend d3 [expr {$a - $b}] }
set r3 [rises $tt $d3 0.0 [expr {$tstop - 30e-9}]]
if {[llength $r3] < 3} { dev::fail "the DCO's taps did not run in the last 30 ns" }
set fdco [expr {([llength $r3] - 1) / ([lindex $r3 end] - [lindex $r3 0])}]
set fbe [rises $tt [dict get $cols v(fb)] $lvl]
dict set R f_dco_ghz [expr {$fdco / 1e9}]
dict set R fb_edges [llength $fbe]

if {$variant eq "base"} {
    # what the stand-ins of the other variants take from this run
    # the DCO starts when dco_en's bridge output rises; the chain after the
    # CML divider runs from the start (the divider free-runs while the DCO
    # is stopped), so its stand-ins take each node's mean period over the
    # run and its first edge
    set ten [rises $tt [dict get $cols v(lg_p_dco_en)] $lvl]
    if {[llength $ten] != 1} { dev::fail "base: dco_en rose [llength $ten] times" }
    set from [lindex $ten 0]
    set P [dict create f_dco $fdco t_dco_en $from]
    set r3all [rises $tt $d3 0.0 $from]
    dict set P t_start [lindex $r3all 0]
    dict set P vbn0 [lindex [dict get $cols v(xcore.vbn)] 0]
    dict set P vbp0 [lindex [dict get $cols v(xcore.vbp)] 0]
    foreach {k node} {rx1 v(xcore.xtaps.rx1_nc) rx2 v(xcore.xtaps.rx2) rx3 v(xcore.xtaps.rx3) cp v(xcore.xtaps.cp)
        cmos_a v(xcore.cmos_a) ymux v(xcore.ymux) clk_q v(clk_q) fb v(fb) ref_clk v(ref_clk)} {
        set vs [dict get $cols $node]
        if {$k eq "cp"} {
            set dv {}
            foreach a $vs b [dict get $cols v(xcore.xtaps.cn)] { lappend dv [expr {$a - $b}] }
            set r [rises $tt $dv 0.0 1e-9]
        } elseif {[string match rx* $k]} {
            set r [rises $tt $vs $lvl $from]
        } else {
            set r [rises $tt $vs $lvl 1e-9]
        }
        if {[llength $r] < 2} { dev::fail "base: fewer than two edges on $node" }
        dict set P t_$k [lindex $r 0]
        dict set P per_$k [expr {([lindex $r end] - [lindex $r 0]) / ([llength $r] - 1)}]
    }
    # levels and the ring's supply over the last 30 ns
    set lo {}; foreach k {tap cp} { dict set P ${k}_lo 1e9; dict set P ${k}_hi -1e9 }
    set vsum 0.0; set isum 0.0; set n 0
    foreach t $tt a [dict get $cols v(xcore.t1p)] cpv [dict get $cols v(xcore.xtaps.cp)] \
        vr [dict get $cols v(xcore.xdco.vring)] id [dict get $cols @m.xcore.xdco.xmsw.msky130_fd_pr__pfet_01v8\[id\]] {
        if {$t < $tstop - 30e-9} continue
        dict set P tap_lo [expr {min([dict get $P tap_lo], $a)}]
        dict set P tap_hi [expr {max([dict get $P tap_hi], $a)}]
        dict set P cp_lo [expr {min([dict get $P cp_lo], $cpv)}]
        dict set P cp_hi [expr {max([dict get $P cp_hi], $cpv)}]
        set vsum [expr {$vsum + $vr}]; set isum [expr {$isum + abs($id)}]; incr n
    }
    dict set P vring_mean [expr {$vsum / $n}]
    dict set P iring_mean [expr {$isum / $n}]
    set f [open probe.txt w]
    dict for {k v} $P { puts $f "$k $v" }
    close $f
    # the logic's bridge outputs as PWL points (50 ps edges at each crossing)
    set f [open lgp.txt w]
    foreach b $drive {
        set vs [dict get $cols v(lg_p_$b)]
        set v0 [expr {[lindex $vs 0] > $lvl ? $vdd : 0}]
        set pts [list 0 $v0]
        set pv {}; set ptt {}
        foreach t $tt v $vs {
            if {$pv ne "" && (($pv < $lvl) != ($v < $lvl))} {
                set tc [expr {$ptt + ($lvl - $pv) * ($t - $ptt) / ($v - $pv)}]
                set hi [expr {$v >= $lvl}]
                lappend pts [expr {$tc - 25e-12}] [expr {$hi ? 0 : $vdd}] [expr {$tc + 25e-12}] [expr {$hi ? $vdd : 0}]
            }
            set pv $v; set ptt $t
        }
        puts $f "$b $pts"
    }
    close $f
}

set f [open results.txt w]
dict for {k v} $R { puts $f "$k $v" }
puts $f "op_method {$opnote}"
close $f
puts [format "%s %s %s: %d accepted, %d rejected, %d transient iterations (%.2f a point), op %d iterations (%s), load %.1f s, analysis %.1f s, netlist %.1f s, wall %.1f s (%.3f s a simulated ns); f_dco %.4f GHz, %d fb edges" \
    $c $key $variant [dict get $R accepted] [dict get $R rejected] [dict get $R tran_iter] [dict get $R iter_per_point] \
    [dict get $R op_iter] $opnote [dict get $R load_s] [dict get $R analysis_s] [dict get $R load_in_s] $wall [dict get $R s_per_ns] \
    [dict get $R f_dco_ghz] [dict get $R fb_edges]]
