* cml_latch: static CML D latch, the leaf of damlock's CML divide-by-two.
* Ports: VDD VSS d dn ck ckn vbn q qn
*   d/dn   differential data in (CML levels, about VDD-0.2 V common mode)
*   ck/ckn clock pair; ck high = transparent (q follows d), ckn high = hold
*   vbn    NMOS bias gate from the bias cell (its reference is 16 units
*          of nfet_01v8 W=1 L=1 at about 5 uA each); the tail is 30 units,
*          about 0.15 mA
*   q/qn   differential out, res_high_po loads to VDD, about 0.47 V swing
* In hold (both clocks at V_b) the latch runs as one stage of a two-stage
* ring: its frequency follows the split of the tail between the tracking
* and latching pairs, which only the clock pair sets. The clock pair is
* therefore long (L = 0.5, so its share moves little with its threshold
* mismatch) and unequal (tracking side 1.8 um, latching side 1.2 um: the
* tracking pair gets about 0.6 of the tail in hold, so the ring runs nearly
* linear and its frequency hardly depends on the split); the tracking pair
* is weak (W = 2, L = 0.3) and the loads high (about 3.2 kOhm) to bring the
* frequency back down (output 0.89 / 1.12 / 1.36 GHz at ss 125 C / tt 25 C / ff -40 C)
* while a driven clock still divides to 2.5 GHz at ss.
* Mismatch: docs/notes/cml-selfosc-mismatch.md (benches/cml_sens.tcl).
* Every MOSFET is one finger: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt cml_latch VDD VSS d dn ck ckn vbn q qn
* Loads: res_high_po w=0.69 l=5.6, about 3.2 kOhm at tt (head and body);
* 0.15 mA x 3.2 kOhm = 0.47 V single-ended swing when dividing, and the
* hold swing (0.43 V differential peak to peak at tt) as high as the first
* cut's, for cml2cmos. Mismatch: body 2.06 %um / sqrt(w l), head 6.3 % /
* sqrt(w) of its 0.41 kOhm: 1.34 % of R, which moves f_osc 0.08 % a sigma
* (it was 0.3 % with the equal split).
XRL1 VDD q VSS sky130_fd_pr__res_high_po w=0.69 l=5.6
XRL2 VDD qn VSS sky130_fd_pr__res_high_po w=0.69 l=5.6
* Tracking pair (d high pulls qn low): lvt W=2 L=0.3, weak on purpose: in
* hold the ring's frequency goes with this pair's transconductance over the
* output capacitance, so a weak pair sets the self-oscillation low, while
* the 0.47 V swing of a driven clock still switches the whole tail through
* it (fmax 2.5 GHz at ss). sigma(VT) 5.456 mV um / sqrt(0.6 um2) = 7.0 mV
* (sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt): 0.05 % of f_osc a sigma.
XMD1 qn d ta VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 q dn ta VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Latching (cross-coupled) pair: lvt W=16, its gain on its share of the
* tail well over 1/R, so each latch regenerates quickly when clocked and in
* hold limits the ring's swing. sigma(VT) 3.5 mV: 0.01 % of f_osc a sigma.
XMX1 qn q tb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMX2 q qn tb VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Clock pair, lvt L=0.5: in hold both gates sit at V_b and their threshold
* mismatch sets how the tail splits between the two pairs, which moved
* f_osc 4.3 % a sigma at W=4 L=0.15 (10 % over samples). At L=0.5 the
* overdrive is about three times larger, so a millivolt moves the split
* about a third as much. Tracking side W=1.8, latching side W=1.2: the
* tracking pair gets about 0.6 of the tail in hold, the ring runs nearly
* linear, and f_osc then moves about a third as much again for the same
* split error; both gates together load each clock net as the first cut's
* W=4 L=0.15 pair did within 1 fF. V_b (about 0.8 VDD, cml_div2) keeps
* the tail node near 0.24 V at ss, 125 C. sigma(VT) 5.456 / sqrt(W L):
* 5.8 mV (W=1.8) and 7.0 mV (W=1.2); 0.35 % and 0.49 % of f_osc a sigma.
* Driven, each side switches the whole tail as a switch.
XMC1 ta ck tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMC2 tb ckn tail VSS sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
* Tail: the bias cell's unit (nfet_01v8 W=1 L=1, about 5 uA) times 30,
* about 0.15 mA; the same unit as the reference MNR so the ratio holds over
* corners. Matching: 30 um2 (mult = m: the kit's mismatch reads W*L*mult),
* gm/I 9.2/V at 0.19 V Vdsat (the tail node rests near 0.24 V at ss in
* hold, so a longer unit would leave saturation); sigma(VT) 3.356 mV*um * 1.348 /
* sqrt(30) = 0.83 mV (kit: sw_mm_vth0_sky130_fd_pr__nfet_01v8 and the
* delvto geometry factor), so 0.76 % of the tail; with the bias cell's
* reference and core 1.7 % (ip/bias.spice, docs/notes/bias-matching.md).
* The line must end in m=N: benches/fit_k.tcl scales N.
XMT tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=30 m=30
.ends cml_latch
