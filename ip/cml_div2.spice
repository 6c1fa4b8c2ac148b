* cml_div2: static CML divide-by-two (two cml_latch back to back) with its
* AC-coupled clock input, hold equaliser and power-down. Parent cell: the
* leaves (cml_latch) come from the deck's netlist; no .include here.
* Ports: VDD VSS inp inn hold cml_pd vbn outp outn
*   inp/inn  DCO tap pair (0 to about 1.2 V, 100-150 ps edges)
*   hold     1 = equalise the two clock inputs (the DCO is stopped): the
*            divider self-oscillates at its own bias, for the f_osc count
*   cml_pd   1 = power down (TSPC fallback): tails and V_b off
*   vbn      bias cell's NMOS gate (nfet_01v8 W=1 L=1 sinks about 5 uA)
*   outp/outn  slave latch output, f_in/2, CML levels (to cml2cmos)
* The clock pair is AC-coupled through cap_mim_m3_1 and returned through
* kit resistors to one V_b made here, so running and self-oscillation share
* one clock bias, as R1 and R2 do in the divider schematic of "Performance
* Variations of a 66GHz Static CML Divider in 90nm CMOS".
* Every MOSFET is one finger: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt cml_div2 VDD VSS inp inn hold cml_pd vbn outp outn
* Master latch: transparent while ckp is high, data from the slave's
* inverted output (the cross connection that divides by two).
XLM VDD VSS outn outp ckp ckn vbl mq mqn cml_latch
XWM VSS mq mqn ckp ckn cml_latch_wires
* Slave latch: transparent while ckn is high.
XLS VDD VSS mq mqn ckn ckp vbl outp outn cml_latch
XWS VSS outp outn ckn ckp cml_latch_wires
* Coupling capacitors: 5x5 um MIM, about 50 fF, top plate (c0, less
* parasitic) on the clock gate side; with about 11 fF on each clock net the
* tap's 1.2 V swing arrives as about 1.0 V peak to peak on V_b, and the tap
* sees about 12 fF (cmldiv deck at 1.2 GHz, tt; 0.94 V and 10 % more tap
* current with the long clock pair).
XCCP ckp inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN ckn inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Clock bias resistors to V_b: res_xhigh_po w=0.35 l=8, about 50 kOhm;
* with about 62 fF the high-pass corner is near 50 MHz, a decade below the
* lowest input (0.6 GHz), and both clock nets rest at V_b in hold.
XRBP ckp vb VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRBN ckn vb VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
* V_b = about 0.8 VDD (1.45 V at tt) from res_xhigh_po w=0.7, 5.27 um over
* 27.83 um (about 16 + 86 kOhm, 18 uA): the long clock pair (lvt L=0.5,
* body effect) needs about 1.1 V of gate-source on its share of the tail
* at ss, 125 C, and this keeps the tail node near 0.24 V there in hold, the
* mirror at the edge of saturation. Driven, the clock gates peak about
* 0.48 V above V_b (near 2.0 V at ff, 1.89 V), within the devices' gate
* ratings as they are biased (gate to channel at most about 1.5 V). Width
* 0.7 for matching: sigma(R)/R 2.4 % and 1.05 % (body 4.64 %um /
* sqrt(w l), heads 6.3 % / sqrt(w)); at w=0.35 they were 5.2 % and 2.3 %,
* and a sigma of the short one moved f_osc 0.3 %
* (docs/notes/cml-selfosc-mismatch.md).
XRV1 vbt vb VSS sky130_fd_pr__res_xhigh_po w=0.7 l=5.27
XRV2 vb VSS VSS sky130_fd_pr__res_xhigh_po w=0.7 l=27.83
* V_b switch: off in power-down (pfet W=1 drops under 10 mV at 20 uA).
XMVS vbt cml_pd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* V_b decoupling: 8x8 um MIM, about 130 fF, holds V_b against what the
* clock nets couple back through the bias resistors.
XCVB vb VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Equaliser: pfet W=1 across the clock pair, gate holdb (hold inverted by
* a minimum inverter), about 5 kOhm on at V_b, so the two clock gates stay
* within millivolts in hold; about 1 fF off. An nfet there (gate at VDD)
* is off at this V_b: 6 GOhm with its source at 1.43 V (and 2 MOhm at the
* first cut's 1.12 V).
XMEQ ckp holdb ckn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN holdb hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP holdb hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Power-down: pdb = not cml_pd (minimum inverter, it only drives gates).
XMPDN pdb cml_pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDP pdb cml_pd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Tail gate line vbl: passes vbn through a transmission gate when running,
* pulled to VSS in power-down; it carries no DC current, so it adds no
* mirror error. Minimum devices: it charges the tails' gates once.
XMTGN vbl pdb vbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTGP vbl cml_pd vbn VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPDL vbl cml_pd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cml_div2

* cml_latch_wires: estimated wire loads beside one cml_latch (schematic
* only; a drawn latch drops this instance). Outputs run to the other latch
* (back to back, short) and, on the slave, to cml2cmos: about 25 um of
* metal at 0.15 fF/um. Clock lines run from the coupling capacitors to both
* latches: about 20 um each side.
.subckt cml_latch_wires VSS q qn ck ckn
CWQ q VSS 4f
CWQN qn VSS 4f
CWCK ck VSS 3f
CWCKN ckn VSS 3f
.ends cml_latch_wires
