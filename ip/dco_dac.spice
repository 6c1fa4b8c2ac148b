* dco_dac: the DCO's current DAC into the ring supply.
* Ports: VDD VSS vbp fine0 .. fine9 up dn gear0 gear1 iout
*   vbp        pfet bias gate: the DCO's local line vbpl (its diode is
*              pfet_01v8 W=2 L=1 units, each sources about 5 uA)
*   fine[9:0]  integral code, binary, bit 0 the LSB: adds code x I_u
*   up, dn     proportional step: up adds I_p(gear), dn removes I_p(gear)
*              (never both); neither leaves the DAC at its rest current
*   gear1 gear0  proportional size: 00 = 2 I_p, 01 = 20 I_p, 10 = 200 I_p,
*              11 = 400 I_p (10x a gear, 200x from 00 to 11), with I_p the
*              proportional unit, about 2/3 of the fine unit I_u: 00 is
*              about 1.25e-4 of f near 1.2 GHz at tt, 11 about 2.5e-2
*   iout       current out, into the ring supply (vtop, 1.2 to 1.5 V)
* Unit source: pfet W=0.42 L=10 on vbp, I_u about 0.16 uA (tt); the long
* length makes the unit small against the line's W=2 L=1 unit (5 uA) and
* keeps it saturated with a few hundred mV across it. Every segment is
* 2^k (or the proportional count) of the same unit, so the code is monotonic
* by construction in the schematic. Each segment's current always flows:
* a pfet pair steers it to iout or to VSS, so a code change moves no charge
* in the source.
* Proportional unit I_p: the same pfet at L=15, about 2/3 of I_u (one
* I_u is about 94 ppm of f near 1.2 GHz at tt, so two I_u would make the
* tracking step 1.5x too large).
* Proportional segment: U0..U3 (2, 18, 180, 200 units) rest at VSS and are
* steered into iout by up; D0..D3 (the same sizes) rest in iout and are
* steered out by dn. Segment k acts when the gear is at least k (k = 3: gear
* 11 only), so a gear change at rest moves no current; the DAC then rests at
* 400 units above its fine code.
* Every MOSFET is one finger, m parallel: ad=as=W*0.29, pd=ps=2*(W+0.29).
* The unit sources carry mult = m, which the kit's mismatch reads as their
* area (sigma(VT) = 5.856 mV*um / sqrt(W*L*mult), kit:
* sw_mm_vth0_sky130_fd_pr__pfet_01v8): one unit (4.2 um2, gm/I 5.6/V) is
* 2.9 mV, 16 % of I_u; the DAC's output (400 proportional units and the
* fine code, about 700 to 1400 I_u) 0.4 to 0.6 %, and about 1.3 % with the
* bias cell and the DCO's local line (docs/notes/bias-matching.md). The
* segments' DNL under mismatch is not assessed here.
.subckt dco_dac VDD VSS vbp fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 up dn gear0 gear1 iout
* ---- integral (fine) segments: fbK = not fineK
* fine0: 1 unit(s)
XINF0 fb0 fine0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF0 fb0 fine0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF0 sF0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1 ; 1 unit sources: bit 0 weight
XOF0 iout fb0 sF0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDF0 VSS fine0 sF0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
* fine1: 2 unit(s)
XINF1 fb1 fine1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF1 fb1 fine1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF1 sF1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; 2 unit sources: bit 1 weight
XOF1 iout fb1 sF1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDF1 VSS fine1 sF1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
* fine2: 4 unit(s)
XINF2 fb2 fine2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF2 fb2 fine2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF2 sF2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; 4 unit sources: bit 2 weight
XOF2 iout fb2 sF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDF2 VSS fine2 sF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
* fine3: 8 unit(s)
XINF3 fb3 fine3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF3 fb3 fine3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF3 sF3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 ; 8 unit sources: bit 3 weight
XOF3 iout fb3 sF3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDF3 VSS fine3 sF3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
* fine4: 16 unit(s)
XINF4 fb4 fine4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF4 fb4 fine4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF4 sF4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 ; 16 unit sources: bit 4 weight
XOF4 iout fb4 sF4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDF4 VSS fine4 sF4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
* fine5: 32 unit(s)
XINF5 fb5 fine5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF5 fb5 fine5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF5 sF5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 ; 32 unit sources: bit 5 weight
XOF5 iout fb5 sF5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDF5 VSS fine5 sF5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
* fine6: 64 unit(s)
XINF6 fb6 fine6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF6 fb6 fine6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF6 sF6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64 ; 64 unit sources: bit 6 weight
XOF6 iout fb6 sF6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; steers to iout; sized for a few mV of drop
XDF6 VSS fine6 sF6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; steers to VSS when off, so the source never stops
* fine7: 128 unit(s)
XINF7 fb7 fine7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF7 fb7 fine7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF7 sF7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128 ; 128 unit sources: bit 7 weight
XOF7 iout fb7 sF7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; steers to iout; sized for a few mV of drop
XDF7 VSS fine7 sF7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; steers to VSS when off, so the source never stops
* fine8: 256 unit(s)
XINF8 fb8 fine8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF8 fb8 fine8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF8 sF8 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=256 m=256 ; 256 unit sources: bit 8 weight
XOF8 iout fb8 sF8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; steers to iout; sized for a few mV of drop
XDF8 VSS fine8 sF8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; steers to VSS when off, so the source never stops
* fine9: 512 unit(s)
XINF9 fb9 fine9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPF9 fb9 fine9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XSF9 sF9 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=512 m=512 ; 512 unit sources: bit 9 weight
XOF9 iout fb9 sF9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; steers to iout; sized for a few mV of drop
XDF9 VSS fine9 sF9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; steers to VSS when off, so the source never stops
* ---- gear decode: G1 = gear0 | gear1, G2 = gear1, G3 = gear0 & gear1
XOAG1 g1b gear0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; NOR pull-down
XOBG1 g1b gear1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; NOR pull-down
XQAG1 noG1 gear0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1 ; NOR pull-up, 4x for the series pair
XQBG1 g1b gear1 noG1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1 ; NOR pull-up
XING1 g1 g1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPG1 g1 g1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XNAG3 g3b gear0 naG3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down, 2x for the series pair
XNBG3 naG3 gear1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down
XPAG3 g3b gear0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XPBG3 g3b gear1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XING3 g3 g3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPG3 g3 g3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
* ---- up/dn select: uKb = not(up & GK), uK = its complement; the same for dn
XINU0 u0b up VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPU0 u0b up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XINU0b u0 u0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPU0b u0 u0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XIND0 d0b dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPD0 d0b dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XIND0b d0 d0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPD0b d0 d0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XNAU1 u1b up naU1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down, 2x for the series pair
XNBU1 naU1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down
XPAU1 u1b up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XPBU1 u1b g1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XINU1 u1 u1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPU1 u1 u1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XNAD1 d1b dn naD1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down, 2x for the series pair
XNBD1 naD1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down
XPAD1 d1b dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XPBD1 d1b g1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XIND1 d1 d1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPD1 d1 d1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XNAU2 u2b up naU2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down, 2x for the series pair
XNBU2 naU2 gear1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down
XPAU2 u2b up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XPBU2 u2b gear1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XINU2 u2 u2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPU2 u2 u2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XNAD2 d2b dn naD2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down, 2x for the series pair
XNBD2 naD2 gear1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down
XPAD2 d2b dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XPBD2 d2b gear1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XIND2 d2 d2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPD2 d2 d2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XNAU3 u3b up naU3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down, 2x for the series pair
XNBU3 naU3 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down
XPAU3 u3b up VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XPBU3 u3b g3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XINU3 u3 u3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPU3 u3 u3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XNAD3 d3b dn naD3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down, 2x for the series pair
XNBD3 naD3 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-down
XPAD3 d3b dn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XPBD3 d3b g3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; NAND pull-up
XIND3 d3 d3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; static control inverter, minimum
XIPD3 d3 d3b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
* ---- proportional segments
XSU0 sU0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; 2 unit sources: up step part 0: rests at VSS
XOU0 iout u0b sU0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDU0 VSS u0 sU0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
XSD0 sD0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; 2 unit sources: down step part 0: rests in iout
XOD0 iout d0 sD0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDD0 VSS d0b sD0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
XSU1 sU1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=18 m=18 ; 18 unit sources: up step part 1: rests at VSS
XOU1 iout u1b sU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDU1 VSS u1 sU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
XSD1 sD1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=18 m=18 ; 18 unit sources: down step part 1: rests in iout
XOD1 iout d1 sD1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to iout; sized for a few mV of drop
XDD1 VSS d1b sD1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; steers to VSS when off, so the source never stops
XSU2 sU2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=180 m=180 ; 180 unit sources: up step part 2: rests at VSS
XOU2 iout u2b sU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to iout; sized for a few mV of drop
XDU2 VSS u2 sU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to VSS when off, so the source never stops
XSD2 sD2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=180 m=180 ; 180 unit sources: down step part 2: rests in iout
XOD2 iout d2 sD2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to iout; sized for a few mV of drop
XDD2 VSS d2b sD2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to VSS when off, so the source never stops
XSU3 sU3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=200 m=200 ; 200 unit sources: up step part 3: rests at VSS
XOU3 iout u3b sU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to iout; sized for a few mV of drop
XDU3 VSS u3 sU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to VSS when off, so the source never stops
XSD3 sD3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=200 m=200 ; 200 unit sources: down step part 3: rests in iout
XOD3 iout d3 sD3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to iout; sized for a few mV of drop
XDD3 VSS d3b sD3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; steers to VSS when off, so the source never stops
.ends dco_dac
