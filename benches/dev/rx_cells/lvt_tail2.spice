* A development candidate for dco_rx (benches/dev/rx_follow.tcl CELL), not the
* product's cell: ip/dco_rx.spice as at 917b323 with the pfet tails low-Vt, w 2 um l 0.35 um.
* docs/notes/dco-rx-cold-supply.md gives its figures.
* dco_rx: self-biased differential-to-rail receiver for a DCO tap pair.
* Ports: VDD VSS inp inn out outd
*   inp/inn  a tap pair, 0 to vtop (1.2 to 1.5 V), common mode near vtop/2
*   out      rail to rail, in phase with inp (high while inp > inn)
*   outd     the copy driver's output (no signal, nothing to connect): a
*            port only so that the parent puts on it the same wire
*            estimate as on out (dco_rx_wires in ip/damlock_core.spice)
* Two complementary self-biased amplifiers, the second with its inputs
* swapped. In each, an nfet pair and a pfet pair share the inputs and one
* side (x) biases both tails, so the cell sets its own operating point at
* any input common mode and switches where inp crosses inn (a plain
* inverter would slice each tap at its own threshold, not at the crossing).
* One amplifier alone rises about 75 ps later than it falls (its output
* side y is not symmetric; dev deck at tt, 1.2 GHz: duty 41 %). The two
* halves' outputs, each squared by an inverter, are tied by a cross-coupled
* pair, so every output edge is made by one rising and one falling y
* together: duty 49.2 % at 1.2 GHz (same deck). Identical copies are the
* dummies that load every tap pair alike.
* Every MOSFET is one finger, m parallel: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt dco_rx VDD VSS inp inn out outd
* half A: ya in phase with inp
XNA1 xa inp tna VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; nfet pair: small, about 1 fF of gate on each tap
XNA2 ya inn tna VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; nfet pair
XPA1 xa inp tpa VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; pfet pair, 2x the nfet for equal strength
XPA2 ya inn tpa VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; pfet pair
XNAT tna xa VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; nfet tail on x, 2x the pair: the pair sets the gain
XPAT tpa xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; pfet tail on x
* half B: yb in phase with inn
XNB1 xb inn tnb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; nfet pair: small, about 1 fF of gate on each tap
XNB2 yb inp tnb VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; nfet pair
XPB1 xb inn tpb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; pfet pair, 2x the nfet for equal strength
XPB2 yb inp tpb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; pfet pair
XNBT tnb xb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; nfet tail on x, 2x the pair: the pair sets the gain
XPBT tpb xb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; pfet tail on x
* squaring inverters, one a half, and the cross-coupled pair that ties them
XIAN za ya VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; light load on ya
XIAP za ya VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1 ; 2x the nfet
XIBN zb yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; the same on yb
XIBP zb yb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1 ; 2x the nfet
XLAN za zb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; cross-coupled: half the squaring inverter; weaker (m=1) leaves duty 46.6 %
XLAP za zb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 ; 2x the nfet
XLBN zb za VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; the other side
XLBP zb za VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 ; 2x the nfet
* output driver on za, and its copy on zb so the two sides carry equal loads
XOAN out za VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1 ; drives the next cell (a TSPC gate or the output buffer's first stage)
XOAP out za VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m=1 ; 2x the nfet
XOBN outd zb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1 ; copy: balances za and zb
XOBP outd zb VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m=1 ; copy
* the copy's load: a copy of the next cell's input (the output buffer's
* first stage), so that it switches as XOA does. With no load but its own
* junctions its edges overshot the rails at ff, -40 C, and the step after
* each edge failed to converge (docs/notes/loop-runtime.md). out also
* carries its wire (3 fF); outd gets the same estimate beside each
* instance (dco_rx_wires), as out's: with gates and junctions alone
* (about 3 fF) outd's edges were the faster and, at ff, -40 C, the ones
* Newton needed its iterations for (the same note, "The ff Newton trap").
* A drawn cell drops the estimate and routes outd as long as out.
XODN VSS outd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; outbuf's XM1N gate, about 1 fF
XODP VDD outd VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m=1 ; outbuf's XM1P gate, about 2 fF
.ends dco_rx
