* cml2cmos: CML to rail-to-rail CMOS converter after the CML divide-by-two.
* Ports: VDD VSS inp inn vb out
*   inp/inn CML pair: common mode 0.12 to 0.32 V below VDD; 0.4 V swing a
*           side when dividing, 0.13 to 0.37 V when self-oscillating
*           (0.13 V at ss, 1.71 V, -40 C)
*   vb      NMOS bias gate (the bias cell's vbn: each nfet_01v8 W=1 L=1 on
*           it sinks about 5 uA at tt, 2.8 uA at ss -40 C); the tail is 12
*           units, about 60 uA at tt
*   out     CMOS clock, in phase with inp
* Stage 1: lvt NMOS pair into a self-biased PMOS mirror. The pair's gates
* are AC-coupled and biased at 0.65 VDD (docs/notes/cml-converter-cold.md):
* driven straight from the CML, their sources sat 0.6 to 0.9 V, and the
* PMOS diode's drop (1.03 V at ss, -40 C) left the drains 0.06 V above
* them there: the pair ran in triode with no gain. Stage 2: a push-pull stage fed from both of
* stage 1's nodes, whose currents match at balance, so its switching point
* tracks stage 1 over corners, where a plain inverter's threshold would
* not. Two inverters square the result.
* Every MOSFET is one finger: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt cml2cmos VDD VSS inp inn vb out
* Coupling capacitors: 4x4 um MIM, about 34 fF (29 to 40 fF); top plate
* (c0, the less parasitic) on the CML side, so its load stays the pair's
* gate and the bias resistor seen through 34 fF (about 4 fF a side at
* 1.5 GHz, as the direct gate was); the gate keeps 0.84 to 0.91 of the
* swing at 1.5 GHz.
XCP inp g2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN inn g1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* Gate bias resistors to vg: res_high_po w=0.35 l=60, about 61 kOhm at tt
* (52 to 71 kOhm over corners and temperature), so the coupling's time
* constant (with the gate and the resistor's own 1 fF) is 1.7 to 3.1 ns:
* its corner (50 to 95 MHz) sits four times below the lowest CML output
* in use (0.4 GHz), and a differential level held by a stopped divider
* (cp high, cn low before hold starts it oscillating) fades within about
* 10 ns. They carry no DC current, so their mismatch adds no offset. Not
* res_xhigh_po: with no current through it, its voltage-dependent body
* left the cmldiv chain deck's operating point unfinished after 20 minutes
* at tt, -40 C (docs/notes/cml-converter-cold.md); res_high_po is linear.
XRP g2 vg VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRN g1 vg VSS sky130_fd_pr__res_high_po w=0.35 l=60
* vg = 0.65 VDD (1.11 V at 1.71 V) from res_xhigh_po 20 um over 37 um
* (about 420 kOhm, 4.3 uA at tt): the tail node sits 0.30 to 0.53 V and
* the pair keeps 0.38 to 0.60 V of drain-source at balance, at every
* corner and temperature (ss -40 C is the tightest on both).
XRT VDD vg VSS sky130_fd_pr__res_xhigh_po w=0.35 l=20
XRB vg VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=37
* Input pair: lvt W=2 steers the tail fully with 0.1 V a side.
XM1 x g1 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y g2 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror load, self-biased: W=3 pfet at 30 uA (the diode drops 0.66 V at
* ff, 125 C to 1.03 V at ss, -40 C; the gate bias above leaves room for
* it). W=1 dropped 1.1 V at ff, -40 C.
XM3 x x VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 y x VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Tail: bias unit (nfet_01v8 W=1 L=1) times 12, about 60 uA. Matching:
* 12 um2 (mult = m), gm/I 9.2/V, sigma(VT) 3.356 mV*um * 1.348 / sqrt(12) =
* 1.31 mV (kit: sw_mm_vth0_sky130_fd_pr__nfet_01v8, delvto geometry
* factor): 1.2 % of the tail; with the bias cell's reference and core 1.9 %
* (docs/notes/bias-matching.md).
XMT s vb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12
* Stage 2, push-pull: pfet M5 (2x the mirror, W=6) on y pulls z up; nfet M6
* pulls it down, driven from the diode node x through M8 (a copy of the
* mirror, 30 uA) and the nfet mirror M9:M6 = 1:2. At balance both carry
* 60 uA, so z's switching point sits at stage 1's balance at every
* corner; when inp rises, y falls and x rises, and both pull z up.
* Short channels keep z near 5 fF, so it slews 1 V in under 100 ps.
XM8 n x VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM9 n n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 z y VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6 z n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* First inverter, small, so z slews fast: pfet twice the nfet.
XI1N zb z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P zb z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Output inverter, about 3x the first: drives clkmux's input and its wire.
XI2N out zb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI2P out zb VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends cml2cmos
