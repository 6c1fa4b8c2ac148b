* cml2cmos: CML to rail-to-rail CMOS converter after the CML divide-by-two.
* Ports: VDD VSS inp inn vb out
*   inp/inn CML pair (VDD-0.2 V common mode; 0.4 V swing a side when
*           dividing, about 0.2 V when self-oscillating)
*   vb      NMOS bias gate (the bias cell's vbn: each nfet_01v8 W=1 L=1 on
*           it sinks about 5 uA); the tail is 12 units, about 60 uA
*   out     CMOS clock, in phase with inp
* Stage 1: lvt NMOS pair into a self-biased PMOS mirror (the diode sets its
* own operating point, no second bias line). Stage 2: a push-pull stage fed
* from both of stage 1's nodes, whose currents match at balance, so its
* switching point tracks stage 1 over corners, where a plain inverter's
* threshold would not. Two inverters square the result.
* Every MOSFET is one finger: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt cml2cmos VDD VSS inp inn vb out
* Input pair: lvt W=2 steers the 60 uA tail fully with a 0.2 V swing and
* loads the divider's output with a few fF.
XM1 x inn s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 y inp s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror load, self-biased: W=3 pfet at 30 uA, so its source-gate drop
* (about 0.8 V at ss, 125 C) leaves the input pair out of triode at every
* corner (W=1 put x 1.1 V below VDD at ff, -40 C and stage 1 lost its gain).
XM3 x x VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 y x VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Tail: bias unit (nfet_01v8 W=1 L=1) times 12, about 60 uA. Matching:
* 12 um2 (mult = m), gm/I 9.2/V, sigma(VT) 3.356 mV*um * 1.348 / sqrt(12) =
* 1.31 mV (kit: sw_mm_vth0_sky130_fd_pr__nfet_01v8, delvto geometry
* factor): 1.2 % of the tail; with the bias cell's reference and core 1.9 %
* (docs/notes/bias-matching.md). The tail node sits near 0.65 to 0.9 V.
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
