* damlock_core: every analog block of damlock, wired as in architecture.md.
*
* Ports: VDD VSS ref_in clk_out | to the logic: ref_clk early fb clk_q |
*        from the logic: band0..5 fine0..5 seg1..15 up dn gear0 gear1 dco_en hold
*        tspc_en sel_tspc cml_pd mux_rst_n msel0 msel1 stall bias_en
*
* fine0..5 are the DCO's integral code's binary LSBs and seg1..15 its
* thermometer selects (segK = 1 when the code's top four bits are at least
* K), decoded and registered in the logic (rtl/damlock_dlf.sv).
*
* Path: bias -> vbn vbp (mirrors in each user). dco -> three tap pairs:
*   t1 -> cml_div2 (AC-coupled, hold equaliser) -> cml2cmos -> clkmux a
*   t2 -> dco_rx -> tspc_div2 (en = tspc_en, the TSPC fallback) -> clkmux b
*   t3 -> dco_rx -> outbuf -> clk_out (500 fF in the benches)
*   t1 also drives a dummy dco_rx, and t2 and t3 drive dummy coupling
*   capacitors like cml_div2's, so every tap pair sees the same load (DR-5).
* clkmux -> tspc_div2 (en = mux_rst_n) -> clk_q (f/4) -> div456 -> fb.
* bbpd: ref_in and fb -> ref_clk (the logic's clock) and early.
*
* Everything that hangs on the DCO's taps (cml_div2, cml2cmos, the
* receivers, tap_dummy, the TSPC fallback, outbuf, with their wires) is one
* subcircuit, dco_taps (below), so that the DCO benches (benches/lib/dco.tcl)
* load the taps with the very circuit the core has.
*
* This file holds the parents only. Decks .include the leaf cells first
* (signoff supplies them), then ip/dco.spice, ip/cml_div2.spice and this
* file. Estimated wire loads sit in one *_wires subcircuit beside each
* leaf instance; a drawn leaf drops its wires instance.

.subckt damlock_core VDD VSS ref_in clk_out ref_clk early fb clk_q
+ band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ up dn gear0 gear1 dco_en hold tspc_en sel_tspc cml_pd mux_rst_n
+ msel0 msel1 stall bias_en

xbias VDD VSS bias_en vbn vbp bias
xbias_w VSS vbn vbp bias_wires

xdco VDD VSS vbp vbn dco_en band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ up dn gear0 gear1 t1p t1n t2p t2n t3p t3n dco
xdco_cw VSS fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 dco_code_wires

* The taps' loads, up to the mux inputs cmos_a, cmos_b and the pin clk_out
xtaps VDD VSS vbn t1p t1n t2p t2n t3p t3n hold cml_pd tspc_en
+ cmos_a cmos_b clk_out dco_taps

* Divider chain after the mux
xmux VDD VSS cmos_a cmos_b sel_tspc mux_rst_n ymux clkmux
xmux_w VSS ymux clkmux_wires
* tspc_div2's enable on mux_rst_n: while the mux is in reset (IDLE: bias
* off, no clock) the divider is held (internal clock low, x3 low, q =
* clk_q high, every node driven), where with en on VDD its dynamic nodes
* had no state (DR-15). The logic raises mux_rst_n with bias_en, before the
* CML divider runs, so the first clock comes whole. With it the whole
* core's operating point at ff, -40 C converges by gmin stepping where it
* needed ngspice's transient op (docs/notes/loop-runtime.md, "The ff cost,
* third attempt")
xtsq VDD VSS ymux mux_rst_n clk_q tspc_div2
xtsq_w VSS clk_q tspc_div2_wires cw=20f
xdiv VDD VSS clk_q msel0 msel1 stall fb div456
xdiv_w VSS fb div456_wires

* Detector
xpd VDD VSS ref_in fb ref_clk early bbpd
xpd_w VSS ref_clk early bbpd_wires
.ends damlock_core

* ---------------------------------------------------------------- taps
* dco_taps: every load on the DCO's three tap pairs, as the core has them,
* up to the clock mux inputs (cmos_a, cmos_b) and the output pin (clk_out).
* The core instances it once; the DCO benches (benches/lib/dco.tcl)
* instance it too, with the pin's 500 fF, so that the code search and the
* dco bench see the core's taps.
.subckt dco_taps VDD VSS vbn t1p t1n t2p t2n t3p t3n hold cml_pd tspc_en
+ cmos_a cmos_b clk_out
* CML path: t1 -> cml_div2 -> cml2cmos -> clkmux input a
xcml VDD VSS t1p t1n hold cml_pd vbn cp cn cml_div2
xc2c VDD VSS cp cn vbn cmos_a cml2cmos
xc2c_w VSS cp cn cmos_a cml2cmos_wires

* Dummy loads: one receiver on t1 (t2, t3 carry real ones), and the CML's
* input coupling copied onto t2 and t3 (tap_dummy, below).
xrx1 VDD VSS t1p t1n rx1_nc rx1d dco_rx
xrx1_w VSS rx1_nc rx1d dco_rx_wires
* the dummy receiver drives what rx3 drives, a copy of outbuf's first stage
xrx1_l VDD VSS rx1_nc rx_load
xcd2 VDD VSS t2p t2n tap_dummy
xcd3 VDD VSS t3p t3n tap_dummy

* TSPC fallback: t2 -> dco_rx -> tspc_div2 -> clkmux input b
xrx2 VDD VSS t2p t2n rx2 rx2d dco_rx
xrx2_w VSS rx2 rx2d dco_rx_wires
xtsf VDD VSS rx2 tspc_en cmos_b tspc_div2
xtsf_w VSS cmos_b tspc_div2_wires cw=3f

* Output: t3 -> dco_rx -> outbuf -> clk_out
xrx3 VDD VSS t3p t3n rx3 rx3d dco_rx
xrx3_w VSS rx3 rx3d dco_rx_wires
xob VDD VSS rx3 clk_out outbuf
xob_w VSS clk_out outbuf_wires
.ends dco_taps

* ---------------------------------------------------------------- wires
* Estimated from a compact floorplan: about 0.2 fF/um of minimum metal 1/2
* plus the via stacks. Nets that cross to the logic (ref_clk, early, fb,
* clk_q) run about 100 um to its edge.
.subckt dco_code_wires VSS fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
* the DAC's 21 code wires (6 binary bits, 15 thermometer selects), each
* from the logic's edge to the DAC's input buffer, about 100 um: 20 fF
* each, the same on every wire, so the logic's drivers see equal loads
Cfine0 fine0 VSS 20f
Cfine1 fine1 VSS 20f
Cfine2 fine2 VSS 20f
Cfine3 fine3 VSS 20f
Cfine4 fine4 VSS 20f
Cfine5 fine5 VSS 20f
Cseg1 seg1 VSS 20f
Cseg2 seg2 VSS 20f
Cseg3 seg3 VSS 20f
Cseg4 seg4 VSS 20f
Cseg5 seg5 VSS 20f
Cseg6 seg6 VSS 20f
Cseg7 seg7 VSS 20f
Cseg8 seg8 VSS 20f
Cseg9 seg9 VSS 20f
Cseg10 seg10 VSS 20f
Cseg11 seg11 VSS 20f
Cseg12 seg12 VSS 20f
Cseg13 seg13 VSS 20f
Cseg14 seg14 VSS 20f
Cseg15 seg15 VSS 20f
.ends dco_code_wires

.subckt bias_wires VSS vbn vbp
* vbn and vbp run to every block, about 150 um each
Cvbn vbn VSS 30f
Cvbp vbp VSS 30f
.ends bias_wires

.subckt cml2cmos_wires VSS cp cn out
* CML outputs to the converter, back to back, 10 um
Ccp cp VSS 2f
Ccn cn VSS 2f
* converter to the mux, 15 um
Cout out VSS 3f
.ends cml2cmos_wires

.subckt dco_rx_wires VSS out outd
* receiver to its next stage, 15 um
Cout out VSS 3f
* the copy driver's output outd (inside the cell, loaded there by a copy
* of outbuf's first-stage gates): the same estimate as out's, so that zb
* drives what za drives. Without it outd's edges were the faster of the
* two and, at ff, -40 C, where Newton spent its iterations: with it the
* whole core's deck takes 35 % fewer there (docs/notes/loop-runtime.md)
Coutd outd VSS 3f
.ends dco_rx_wires

.subckt tspc_div2_wires VSS q cw=3f
* to the mux (15 um, 3 fF), or to div456 and the logic's LOR timer
* (clk_q, 100 um, 20 fF)
Cq q VSS {cw}
.ends tspc_div2_wires

.subckt outbuf_wires VSS out
* output pin route, 50 um of wide metal
Cout out VSS 10f
.ends outbuf_wires

.subckt clkmux_wires VSS y
Cy y VSS 3f
.ends clkmux_wires

.subckt div456_wires VSS fb
* fb to the detector (20 um) and to the logic's edge counter (100 um)
Cfb fb VSS 25f
.ends div456_wires

.subckt bbpd_wires VSS ref_clk early
* ref_clk is the logic's clock root: 100 um to the tree's first buffer
Cref ref_clk VSS 20f
Cearly early VSS 20f
.ends bbpd_wires

* ---------------------------------------------------------------- dummy
* rx_load: the input of outbuf's first stage as gate load only (drains and
* sources on their rails), the load of the dummy receiver on t1
.subckt rx_load VDD VSS in
XLN VSS in VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 ; outbuf's XM1N gate, about 1 fF
XLP VDD in VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m=1 ; outbuf's XM1P gate, about 2 fF
.ends rx_load

* tap_dummy: the load cml_div2's input puts on a tap pair, copied so that t2
* and t3 load the ring like t1: a 5x5 um MIM (about 50 fF) in series with
* about 12 fF (the latch clock gates and wires, here a 2.5x2.5 um MIM), the
* node returned to VSS through the same 50 kOhm res_xhigh_po (its DC level
* does not matter for a load). The tap sees about 10 fF, as cml_div2 states.
.subckt tap_dummy VDD VSS tp tn
XCCP dp tp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCCN dn tn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCGP dp VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCGN dn VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XRBP dp VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
XRBN dn VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=8
.ends tap_dummy
