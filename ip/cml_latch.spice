* cml_latch: static CML D latch, the leaf of damlock's CML divide-by-two.
* Ports: VDD VSS d dn ck ckn vbn q qn
*   d/dn   differential data in (CML levels, about VDD-0.2 V common mode)
*   ck/ckn clock pair; ck high = transparent (q follows d), ckn high = hold
*   vbn    NMOS bias gate from the bias cell (its reference is 16 units
*          of nfet_01v8 W=1 L=1 at about 5 uA each); the tail is 30 units,
*          about 0.15 mA
*   q/qn   differential out, res_high_po loads to VDD, about 0.4 V swing
* The latching pair is four times the tracking pair: with the clocks held
* equal (each pair on half the tail) the latch then has hysteresis, so the
* self-oscillation is slow (output 1.03 GHz at ss, 1.40 GHz at ff in the
* cmldiv bench), within what the CMOS chain after it can count, while a
* driven clock still divides to 3.4 GHz at ss.
* Every MOSFET is one finger: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt cml_latch VDD VSS d dn ck ckn vbn q qn
* Loads: res_high_po w=0.69 l=4.56 is about 2.7 kOhm at tt (head and
* body); 0.15 mA x 2.7 kOhm = 0.4 V single-ended swing. w=0.69 rather than
* 0.35 for matching and a smaller head share.
XRL1 VDD q VSS sky130_fd_pr__res_high_po w=0.69 l=4.56
XRL2 VDD qn VSS sky130_fd_pr__res_high_po w=0.69 l=4.56
* Tracking pair (d high pulls qn low): lvt W=4. With its source near 0.8 V
* the body effect leaves an lvt W=1 only about 20 uA at Vgs = 0.8 V, so W=4
* is needed to steer 0.15 mA with a 0.4 V input.
XMD1 qn d ta VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 q dn ta VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Latching (cross-coupled) pair: lvt W=16, four times the tracking pair, so
* on half the tail (clocks equal) it still outweighs the tracking pair;
* that sets the self-oscillation near a third of the divider's fmax.
* When clocked it only regenerates, which its size does quickly.
XMX1 qn q tb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMX2 q qn tb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Clock pair: lvt W=4, driven by about 0.9 V peak to peak on V_b, so it
* switches the tail fully.
XMC1 ta ck tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 tb ckn tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail: the bias cell's unit (nfet_01v8 W=1 L=1, about 5 uA) times 30,
* about 0.15 mA; the same unit as the reference MNR so the ratio holds over
* corners. Matching: 30 um2 (mult = m: the kit's mismatch reads W*L*mult),
* gm/I 9.2/V at 0.19 V Vdsat (the tail node rests near 0.29 V at ss, so a
* longer unit would leave saturation); sigma(VT) 3.356 mV*um * 1.348 /
* sqrt(30) = 0.83 mV (kit: sw_mm_vth0_sky130_fd_pr__nfet_01v8 and the
* delvto geometry factor), so 0.76 % of the tail; with the bias cell's
* reference and core 1.7 % (ip/bias.spice, docs/notes/bias-matching.md).
* The line must end in m=N: benches/fit_k.tcl scales N.
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=30 m=30
.ends cml_latch
