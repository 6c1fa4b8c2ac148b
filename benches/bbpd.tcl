# bbpd: the bang-bang phase detector on transistors at the signoff corner.
#
# Stimulus. ref_in: a 50 MHz PWL clock with 150 ps edges (0-100 %) behind
# 50 Ohm. fb: a PWL source (100 ps edges) through 10 kOhm and 100 fF (a
# 1 ns RC, so the source's corners never fall within a few ps of ref's,
# which stalls ngspice's time step) and a pair of kit inverters, which
# give fb a real rail-to-rail edge; fb is low 12 ns before each rising edge
# and high 8 ns after it, as from div456. Loads: ref_clk 40 fF (the logic's
# clock tree), early 20 fF (the capture flop and its wire). The detector has
# its own supply source, for its power.
#
# Offsets. offset = t(fb rising through VDD/2) - t(ref_in rising through
# VDD/2), both at the detector's pins, measured from the waveforms. A short
# calibration run finds the fb driver's delay at this corner, so each cycle
# lands within 0.5 ps of its target (checked; else the bench fails).
#
# Runs:
#  - sweep: one warm-up cycle (+200 ps), then -200 +200 -50 +50 -10 +10 -2 +2
#    (each after the opposite sign, so early must flip every cycle), then
#    -200 -2 +200 +2 -200 -10 +200 +10 (each small offset after the same
#    sign). A cycle's decision is early's level at ref_clk's falling edge
#    (the logic's capture edge, DR-7); it must be 1 for a negative offset
#    and 0 for a positive one wherever |offset| >= 10 ps (else a sign
#    error; an undecided early counts as an error too). The delay of a cycle
#    whose early flips is ref_in's rising crossing to early's last entry
#    into its final band (within 10 % of the rail), so a glitch counts
#    until it ends.
#  - bisection: 8 runs of four cycles (+200 ps, x, -200 ps, x), so that
#    each x is decided after a late and after an early decision; the bracket
#    is the smallest of +-10, +-50, +-200 ps that the sweep answered right.
#    Each previous state keeps its own bracket; offset_ps is the mean of
#    the two flip points, hysteresis_ps their distance.
#
# Figures:
#  sign_errors            wrong or undecided decisions at |offset| >= 10 ps
#  delay_ns               worst decision delay in the sweep (smallest
#                         offsets are the slowest)
#  delay_flip_ns          worst decision delay in the bisection (within a
#                         fraction of a ps of the flip point; information)
#  offset_ps              offset where the decision flips (signed)
#  hysteresis_ps          distance between the flip points after an early
#                         and after a late decision
#  refclk_rise_ns         ref_in to ref_clk, rising (worst cycle)
#  refclk_fall_ns         ref_in to ref_clk, falling (worst cycle)
#  half_period_margin_ns  10 - delay_ns. The capture edge comes 10 ns +
#                         refclk_fall_ns after ref_in rises; that credit is
#                         not taken and stands for the capture flop's setup
#                         time. A 50 % reference duty cycle is assumed.
#  power_mw               the detector's supply power over the sweep,
#                         ref_clk's 40 fF included
# The time step is at most 5 ps (4000 a reference cycle): the detector
# resolves offsets of a few ps. Exits 1 if a run or a figure fails.

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
set cfg [bench::corner]
set dir [dict get $cfg dir]
set vdd [dict get $cfg vdd]
file mkdir $dir

set T 20e-9          ;# reference period
set t0 5e-9          ;# first ref_in rising crossing (source)
set tr 150e-12       ;# ref_in source edge, 0-100 %
set tf 100e-12       ;# fb source edge, 0-100 %
set fbhigh 8e-9      ;# fb high time
set tstep 5e-12      ;# maximum time step
set nbis 8           ;# bisection steps

# Write and run a deck whose cycle k has fb's target offset lindex $offs k
# (seconds); D is the fb driver's delay (source mid-edge to fb pin).
# Returns the waveform file.
proc run_deck {name offs D} {
    global dir cfg vdd T t0 tr tf fbhigh tstep
    set rpts [list 0 0]
    set fpts [list 0 0]
    set k 0
    foreach o $offs {
        set tm [expr {$t0 + $k * $T}]
        lappend rpts [expr {$tm - $tr / 2}] 0 [expr {$tm + $tr / 2}] $vdd \
            [expr {$tm + $T / 2 - $tr / 2}] $vdd [expr {$tm + $T / 2 + $tr / 2}] 0
        set ts [expr {$tm + $o - $D}]
        lappend fpts [expr {$ts - $tf / 2}] 0 [expr {$ts + $tf / 2}] $vdd \
            [expr {$ts + $fbhigh - $tf / 2}] $vdd [expr {$ts + $fbhigh + $tf / 2}] 0
        incr k
    }
    set tstop [expr {$t0 + $k * $T}]
    set deck [file join $dir bbpd_$name.sp]
    set wr [file join $dir bbpd_$name.txt]
    set fh [open $deck w]
    puts $fh "* bbpd bench, run $name, corner [dict get $cfg corner]
.include [dict get $cfg hdr]
.include [dict get $cfg net]
Vdd VDD 0 {vdd}
Vpd vpd 0 {vdd}
* reference: PWL, 150 ps edges, behind 50 Ohm
Vref refs 0 PWL([bench::pwl_text $rpts fine])
Rref refs ref_in 50
* fb: PWL behind a 1 ns RC, then two kit inverters (rail-to-rail edges)
Vfb fbs 0 PWL([bench::pwl_text $fpts fine])
Rfb fbs fbr 10k
Cfb fbr 0 100f
XI1N fbi fbr 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1P fbi fbr VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI2N fb fbi 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI2P fb fbi VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Cwfb fb 0 10f
Xdut vpd 0 ref_in fb ref_clk early bbpd
* loads: the logic's clock tree on ref_clk, the capture flop and wire on early
Cck ref_clk 0 40f
Cea early 0 20f
.options method=trap
.tran $tstep $tstop
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $wr v(ref_in) v(fb) v(ref_clk) v(early) i(Vpd)
.endc
.end"
    close $fh
    file delete -force $wr
    bench::ngspice $deck [file join $dir bbpd_$name.log]
    if {![file readable $wr]} { bench::fail "no waveform from $deck" }
    return $wr
}

# Measure a run: for each cycle k, "C k offset bit delay" (offset and delay
# in seconds; bit U when early is undecided at the capture edge; delay H
# when early held its level; cycle 0's offset is nan), then "D rise fall"
# (worst ref_in to ref_clk delays), "E fb ref" (10-90 % rise times at the
# pins, second edge) and "P power".
set py {
import sys, math
sys.path.insert(0, sys.argv[1])
import measure as m
c = m.read_wrdata(sys.argv[2]); vdd = float(sys.argv[3]); n = int(sys.argv[4])
t = c["time"]; h = vdd / 2
ref = m.crossings(t, m.column(c, "v(ref_in)"), h, "rise")
reff = m.crossings(t, m.column(c, "v(ref_in)"), h, "fall")
fb = m.crossings(t, m.column(c, "v(fb)"), h, "rise")
ckr = m.crossings(t, m.column(c, "v(ref_clk)"), h, "rise")
ckf = m.crossings(t, m.column(c, "v(ref_clk)"), h, "fall")
if len(ref) != n or len(reff) != n or len(ckr) != n or len(ckf) != n:
    raise SystemExit(f"expected {n} edges: ref_in {len(ref)}/{len(reff)}, ref_clk {len(ckr)}/{len(ckf)}")
offs = [math.nan] + list(m.phase_errors(ref, fb, n - 1))
early = m.column(c, "v(early)")
for k in range(n):
    try:
        bit, ts = m.settle_time(t, early, ref[k], ckf[k], 0.1 * vdd, 0.9 * vdd)
    except m.MeasureError as e:
        if "undecided" not in str(e):
            raise
        print("C", k, repr(float(offs[k])), "U", "H")
        continue
    print("C", k, repr(float(offs[k])), bit, "H" if ts is None else repr(float(ts - ref[k])))
print("D", repr(float(max(ckr - ref))), repr(float(max(ckf - reff))))
edges = []
for col in ("v(fb)", "v(ref_in)"):
    v = m.column(c, col)
    lo = m.crossings(t, v, 0.1 * vdd, "rise"); hi = m.crossings(t, v, 0.9 * vdd, "rise")
    if len(lo) < 2 or len(hi) < 2:
        raise SystemExit(f"no 10-90 % edge on {col}")
    edges.append(repr(float(hi[1] - lo[1])))
print("E", *edges)
ip = m.column(c, "i(vpd)")
print("P", repr(-vdd * m.mean_between(t, ip, ref[0], ref[-1])))
}

proc measure_run {wr n} {
    global py vdd
    if {[catch {exec python3 -c $py [file join $bench::root benches] $wr $vdd $n 2>@1} out]} {
        bench::fail "measurement of $wr: $out"
    }
    set cyc {}
    set res [dict create]
    foreach line [split [string trim $out] \n] {
        switch -- [lindex $line 0] {
            C { lappend cyc [lrange $line 2 4] }
            D { dict set res rise [lindex $line 1]; dict set res fall [lindex $line 2] }
            P { dict set res power [lindex $line 1] }
            E { dict set res edges [lrange $line 1 2] }
            default { bench::fail "measurement of $wr: unexpected line '$line'" }
        }
    }
    if {[llength $cyc] != $n || ![dict exists $res rise] || ![dict exists $res power]} {
        bench::fail "measurement of $wr: incomplete output"
    }
    dict set res cyc $cyc
    return $res
}

# Calibration: the fb driver's delay at this corner.
set D 0.9e-9
set cal {200e-12 -200e-12 200e-12}
set r [measure_run [run_deck cal $cal $D] 3]
set err 0.0
foreach c [lrange [dict get $r cyc] 1 end] o [lrange $cal 1 end] {
    set err [expr {$err + ([lindex $c 0] - $o) / 2.0}]
}
set D [expr {$D + $err}]
puts stderr "bbpd: fb driver delay [format %.2f [expr {$D * 1e12}]] ps"

# Sweep.
set sweep {200e-12
    -200e-12 200e-12 -50e-12 50e-12 -10e-12 10e-12 -2e-12 2e-12
    -200e-12 -2e-12 200e-12 2e-12 -200e-12 -10e-12 200e-12 10e-12}
set n [llength $sweep]
set r [measure_run [run_deck sweep $sweep $D] $n]
set sign_errors 0
set delay 0.0
set right [dict create]   ;# |offset| ps -> list of right/wrong
set k 0
foreach c [dict get $r cyc] o $sweep {
    lassign $c off bit dl
    if {$k > 0} {
        if {abs($off - $o) > 0.5e-12} {
            bench::fail "cycle $k: offset [expr {$off * 1e12}] ps, target [expr {$o * 1e12}] ps"
        }
        set want [expr {$o < 0 ? 1 : 0}]
        set ok [expr {$bit eq $want}]
        set a [expr {round(abs($o) * 1e12)}]
        dict lappend right $a $ok
        if {abs($o) >= 10e-12 && !$ok} {
            incr sign_errors
            puts stderr "bbpd: cycle $k, offset [format %.2f [expr {$off * 1e12}]] ps: early = $bit"
        }
        if {$dl ne "H" && $dl > $delay} { set delay $dl }
    }
    set os warm-up
    if {$k > 0} { set os [format %.2f [expr {$off * 1e12}]] }
    set ds held
    if {$dl ne "H"} { set ds [format %.3f [expr {$dl * 1e9}]] }
    puts stderr "bbpd: sweep cycle $k offset $os ps early $bit delay $ds ns"
    incr k
}
if {$delay <= 0} { bench::fail "no decision delay measured in the sweep" }
lassign [dict get $r edges] efb eref
puts stderr [format "bbpd: 10-90 %% rise at the pins: fb %.1f ps, ref_in %.1f ps" [expr {$efb * 1e12}] [expr {$eref * 1e12}]]
set rise [dict get $r rise]
set fall [dict get $r fall]
set power [dict get $r power]

# Bisection bracket: the smallest |offset| the sweep answered right at
# every cycle.
set half ""
foreach a {10 50 200} {
    if {[dict exists $right $a] && [lsearch [dict get $right $a] 0] < 0} { set half $a; break }
}
if {$half eq ""} { bench::fail "the sweep gives no bracket for the flip point" }
# bracket per previous state: {lo hi}, lo answered 1 (early), hi 0
set br0 [list [expr {-$half * 1e-12}] [expr {$half * 1e-12}]]
set br1 $br0
set dflip 0.0
for {set i 0} {$i < $nbis} {incr i} {
    set lo [expr {min([lindex $br0 0], [lindex $br1 0])}]
    set hi [expr {max([lindex $br0 1], [lindex $br1 1])}]
    set x [expr {($lo + $hi) / 2.0}]
    set offs [list 200e-12 $x -200e-12 $x]
    set r [measure_run [run_deck bis$i $offs $D] 4]
    lassign [dict get $r cyc] c0 c1 c2 c3
    if {[lindex $c0 1] ne "0" || [lindex $c2 1] ne "1"} {
        bench::fail "bisection run $i: the set-up cycles did not decide late, early"
    }
    foreach c [list $c1 $c3] bv {br0 br1} {
        lassign $c off bit dl
        if {abs($off - $x) > 0.5e-12} { bench::fail "bisection run $i: offset off target" }
        if {$bit eq "U"} { bench::fail "bisection run $i: early undecided at the capture edge (offset [expr {$off * 1e12}] ps)" }
        if {$dl ne "H" && $dl > $dflip} { set dflip $dl }
        lassign [set $bv] blo bhi
        if {$x > $blo && $x < $bhi} {
            if {$bit} { set $bv [list $x $bhi] } else { set $bv [list $blo $x] }
        }
    }
    puts stderr [format "bbpd: bisection %d x %.3f ps: after late %s, after early %s" $i \
        [expr {$x * 1e12}] [lindex $c1 1] [lindex $c3 1]]
}
set f0 [expr {([lindex $br0 0] + [lindex $br0 1]) / 2.0}]
set f1 [expr {([lindex $br1 0] + [lindex $br1 1]) / 2.0}]

bench::figure sign_errors $sign_errors
bench::figure delay_ns [expr {$delay * 1e9}]
bench::figure delay_flip_ns [expr {$dflip * 1e9}]
bench::figure offset_ps [expr {($f0 + $f1) / 2.0 * 1e12}]
bench::figure hysteresis_ps [expr {abs($f1 - $f0) * 1e12}]
bench::figure refclk_rise_ns [expr {$rise * 1e9}]
bench::figure refclk_fall_ns [expr {$fall * 1e9}]
bench::figure half_period_margin_ns [expr {10.0 - $delay * 1e9}]
bench::figure power_mw [expr {$power * 1e3}]
