# cml2cmos_char: the CML-to-CMOS converter (ip/cml2cmos.spice) alone at one
# process corner and temperature, on the schematic: its bias points, its
# input capacitance, and, if asked, whether the chain after it divides a
# given sine. A design aid run by hand, not a signoff bench: CI does not run
# it and no row reads it. The cmldiv bench judges the converter in place.
#
# Usage, from the project root:
#   tclsh benches/cml2cmos_char.tcl CORNER TEMP [NETLIST [F_GHZ APP_V OFS_V]]
#   CORNER tt, ss or ff (VDD 1.8, 1.71, 1.89 V); TEMP in C; NETLIST the
#   converter's file (default ip/cml2cmos.spice; an older one from git show
#   for a comparison); F_GHZ, APP_V, OFS_V: a sine pair at F_GHZ, APP_V peak
#   to peak a side, common mode OFS_V below VDD.
# Runs in $CML2CMOS_CHAR_DIR if set, else build/cml2cmos_char/CORNER_TEMP.
# Each deck is plain ngspice; the figures are ngspice's own prints and
# measures, printed as "name = value". Exits 1 if a run fails.
#
# Deck 1 (op, ac): the bias cell (en = 1, vbn with the core's 30 fF) and the
#   converter, vb = vbn; both inputs at VDD - 0.2 V (the CML's dividing
#   common mode) from sources behind 2.7 kOhm (the latch's load resistor,
#   the CML output's impedance). Prints the tail node s, the PMOS diode node
#   x, the pair's drain-source x - s, the tail current and the converter's
#   supply current at balance; then, from the sources straight (no series
#   resistor), the input capacitance of each side at 1.5 GHz with the two
#   inputs driven in antiphase (the divider's drive): c_inp_ff, c_inn_ff.
# Deck 2 (sine, with F_GHZ): the sine pair behind 2.7 kOhm with the core's
#   2 fF a side, the converter into the chain as the cmldiv bench has it
#   (clkmux input a, sel = 0, input b high; tspc_div2; div456 at M = 6;
#   3, 3, 20 and 25 fF of wire). After 40 ns of start, three fb periods are
#   measured against 12 input periods (fb_ratio_1..3, each 1 when the chain
#   divides by 12), the converter's first period against the input's
#   (conv_period_ratio) and its first high time after a rising edge over
#   that period (duty_pct); i_conv_ma is the converter's mean supply
#   current.

proc fail {msg} { puts stderr "cml2cmos_char: $msg"; exit 1 }

set root [file normalize [pwd]]
if {[llength $argv] ni {2 3 6}} { fail "usage: tclsh benches/cml2cmos_char.tcl CORNER TEMP \[NETLIST \[F_GHZ APP_V OFS_V\]\]" }
lassign $argv corner temp net fghz app ofs
if {![dict exists {tt 1 ss 1 ff 1} $corner]} { fail "corner must be tt, ss or ff, not '$corner'" }
if {![string is double -strict $temp]} { fail "temperature '$temp' is not a number" }
set vdd [dict get {tt 1.8 ss 1.71 ff 1.89} $corner]
if {$net eq ""} { set net [file join $root ip cml2cmos.spice] }
set net [file normalize $net]
if {![file readable $net]} { fail "no netlist $net" }
foreach v [list $fghz $app $ofs] {
    if {$v ne "" && ![string is double -strict $v]} { fail "'$v' is not a number" }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "PDK_ROOT is not set" }
set pdk [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set dir [expr {[info exists ::env(CML2CMOS_CHAR_DIR)] && $::env(CML2CMOS_CHAR_DIR) ne "" ?
               $::env(CML2CMOS_CHAR_DIR) : [file join $root build cml2cmos_char ${corner}_$temp]}]
set dir [file normalize $dir]
file mkdir $dir

# the corner's header, as signoff writes it
set rc [dict get {tt {nom typical} ss {high high} ff {low low}} $corner]
lassign $rc rp rr
set hdr [file join $dir header.spice]
set fh [open $hdr w]
puts $fh "* $corner $temp C, written by benches/cml2cmos_char.tcl"
foreach p {MC_MM_SWITCH MC_PR_SWITCH} { puts $fh ".param $p=0" }
foreach p {corner_factor process_mc_factor mismatch_factor} { puts $fh ".param $p=1" }
foreach f [list continuous/parameters_fet_$corner.spice continuous/parameters_res_$rp.spice \
           continuous/parameters_cap_$rp.spice continuous/models_global.spice \
           continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
           continuous/models_resistors.spice continuous/models_capacitors.spice \
           corners/$corner.spice corners/$corner/specialized_cells.spice \
           rescap/res_${rr}__cap_${rr}.spice rescap/res_${rr}__cap_${rr}__lin.spice] {
    set p [file join $pdk $f]
    if {![file readable $p]} { fail "kit file missing: $p" }
    puts $fh ".include $p"
}
puts $fh ".option seed=1 method=trap\n.temp $temp\n.param vdd=$vdd"
close $fh

# Run one deck; fail on any error in its log. special: pattern-message
# pairs checked first, for failures that have a plainer reading.
proc run {dir name text {special {}}} {
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $sp w]; puts $fh $text; close $fh
    if {[catch {exec ngspice -b $sp >& $log}]} { fail "ngspice failed on $sp (see $log)" }
    set fh [open $log]; set out [read $fh]; close $fh
    foreach {pat msg} $special {
        if {[regexp -line -- $pat $out]} { fail "$msg (see $log)" }
    }
    foreach pat {{(?i)\merror\M} {Timestep too small} {(?i)measure.*failed} {(?i)no such vector}} {
        if {[regexp -line -- $pat $out line]} { fail "ngspice: '$line' in $log" }
    }
    return $out
}

# print the "name = value" lines a deck echoed, in order; fail if one is missing
proc figures {out names} {
    foreach n $names {
        if {![regexp -line "^$n = (\\S+)" $out -> v] || ![string is double -strict $v]} {
            fail "no figure $n"
        }
        puts [format "%s = %.5g" $n $v]
    }
}

set cells ".include [file join $root ip bias.spice]
.include $net"
set vcm [expr {$vdd - 0.2}]

set out [run $dir op_ac "* cml2cmos_char: bias points and input capacitance, $corner $temp C
.include $hdr
$cells
Vdd VDD 0 {vdd}
Vck VDDK 0 {vdd}
Vss VSS 0 0
Ven ens 0 {vdd}
Ren ens en 1k
Xbias VDD VSS en vbn vbp bias
Cwvbn vbn VSS 30f
Vip sp 0 DC $vcm AC 0.5
Vin sn 0 DC $vcm AC 0.5 180
Rp sp inp 2.7k
Rn sn inn 2.7k
X1 VDDK VSS inp inn vbn out cml2cmos
.control
set num_threads=1
op
echo \"vbn_v = \$&v(vbn)\"
echo \"s_v = \$&v(x1.s)\"
echo \"x_v = \$&v(x1.x)\"
let vds = v(x1.x) - v(x1.s)
echo \"pair_vds_v = \$&vds\"
let it = @m.x1.xmt.msky130_fd_pr__nfet_01v8\[id\] * 1e6
echo \"tail_ua = \$&it\"
let ic = -i(vck) * 1e6
echo \"i_conv_balance_ua = \$&ic\"
alter Rp 1m
alter Rn 1m
ac lin 1 1.5G 1.5G
let cinp = imag(-i(vip)) / (2 * pi * 1.5e9) / 0.5 * 1e15
let cinn = imag(i(vin)) / (2 * pi * 1.5e9) / 0.5 * 1e15
echo \"c_inp_ff = \$&cinp\"
echo \"c_inn_ff = \$&cinn\"
.endc
.end"]
figures $out {vbn_v s_v x_v pair_vds_v tail_ua i_conv_balance_ua c_inp_ff c_inn_ff}

if {$fghz eq ""} { exit 0 }
set f [expr {$fghz * 1e9}]
set T [expr {1.0 / $f}]
set a [expr {$app / 2.0}]
set vc [expr {$vdd - $ofs}]
set tstop [expr {40e-9 + 48 * $T}]
set out [run $dir sine "* cml2cmos_char: sine pair into the converter and the chain, $corner $temp C
.include $hdr
$cells
.include [file join $root ip clkmux.spice]
.include [file join $root ip tspc_div2.spice]
.include [file join $root ip div456.spice]
Vdd VDD 0 {vdd}
Vck VDDK 0 {vdd}
Vss VSS 0 0
Ven ens 0 {vdd}
Ren ens en 1k
Xbias VDD VSS en vbn vbp bias
Cwvbn vbn VSS 30f
Vp sp 0 SIN($vc $a $f 0 0 0)
Vn sn 0 SIN($vc $a $f 0 0 180)
Rp sp cp 2.7k
Rn sn cn 2.7k
Cwcp cp VSS 2f
Cwcn cn VSS 2f
Xc2c VDDK VSS cp cn vbn cmos_a cml2cmos
Cwa cmos_a VSS 3f
Vrst rsts 0 PWL(0 0 2n 0 2.1n {vdd})
Rrst rsts rst_n 1k
Vm1 m1s 0 {vdd}
Rm1 m1s msel1 1k
Vm0 m0s 0 0
Rm0 m0s msel0 1k
Vst sts 0 0
Rst sts stall 1k
Xmux VDD VSS cmos_a VDD VSS rst_n ymux clkmux
Cwy ymux VSS 3f
Xtsq VDD VSS ymux VDD clk_q tspc_div2
Cwq clk_q VSS 20f
Xdiv VDD VSS clk_q msel0 msel1 stall fb div456
Cwfb fb VSS 25f
.control
set num_threads=1
tran [expr {$T / 50}] $tstop
meas tran p1 trig v(fb) val=[expr {$vdd / 2}] rise=1 td=40n targ v(fb) val=[expr {$vdd / 2}] rise=2 td=40n
meas tran p2 trig v(fb) val=[expr {$vdd / 2}] rise=2 td=40n targ v(fb) val=[expr {$vdd / 2}] rise=3 td=40n
meas tran p3 trig v(fb) val=[expr {$vdd / 2}] rise=3 td=40n targ v(fb) val=[expr {$vdd / 2}] rise=4 td=40n
meas tran tr when v(cmos_a)=[expr {$vdd / 2}] rise=1 td=40n
meas tran tf1 when v(cmos_a)=[expr {$vdd / 2}] fall=1 td=40n
meas tran tf2 when v(cmos_a)=[expr {$vdd / 2}] fall=2 td=40n
meas tran tp trig v(cmos_a) val=[expr {$vdd / 2}] rise=1 td=40n targ v(cmos_a) val=[expr {$vdd / 2}] rise=2 td=40n
meas tran iq avg i(vck) from=40n to=$tstop
let r1 = p1 / (12 * $T)
let r2 = p2 / (12 * $T)
let r3 = p3 / (12 * $T)
let th = tf1 - tr
if th < 0
  let th = tf2 - tr
end
let d = th / tp * 100
let tpr = tp / $T
let ic = -iq * 1e3
echo \"fb_ratio_1 = \$&r1\"
echo \"fb_ratio_2 = \$&r2\"
echo \"fb_ratio_3 = \$&r3\"
echo \"conv_period_ratio = \$&tpr\"
echo \"duty_pct = \$&d\"
echo \"i_conv_ma = \$&ic\"
.endc
.end" [list {measure\s+p[123]\M.*out of interval} "fewer than 4 fb edges after 40 ns: the chain does not divide the sine" \
            {measure\s+t(r|f1|f2|p)\M.*out of interval} "fewer than 2 converter edges after 40 ns"]]
figures $out {fb_ratio_1 fb_ratio_2 fb_ratio_3 conv_period_ratio duty_pct i_conv_ma}
