* dco: damlock's digitally controlled ring oscillator (parent cell).
* Ports: VDD VSS vbp vbn dco_en band0..band5 fine0..fine5 seg1..seg15 up dn
*        gear0 gear1
*        t1p t1n t2p t2n t3p t3n
*   vbp     the bias cell's DCO line (an nfet gate, the users' unit W=1 L=1
*           at about 4.9 uA, temperature-compensated: ip/bias.spice):
*           mirrored into the local bias line vbpl (below)
*   vbn     the bias cell's nfet gate for the CML tails; not used here
*           since the local line moved to vbp (its current rose about
*           85 % from -40 to 125 C and the ring's frequency with it,
*           docs/notes/dco-header-tc.md)
*   dco_en  1 runs the ring; 0 opens the ring's supply (vring) from the
*           current-fed node (vtop), pulls vring to VSS and holds t1p
*           low: every tap is static at VSS; the header and DAC current
*           goes into a replica load meanwhile
*   band    6-bit bank, 63 fastest; fine0..fine5 and seg1..seg15 the
*           integral DAC's binary LSBs and thermometer selects (the logic
*           decodes the 10-bit code); up/dn/gear proportional step (see
*           dco_dac)
*   tKp/tKn stage K's outputs: t1 = stage 1 (input t3), t2, t3; each pair
*           swings 0 to vring (about 1.3 V at tt) and crosses near vring/2
* The three dco_stage and their dco_bank run from vring, which a 15 ohm
* switch joins to vtop. vtop is fed by a current: the header (on the
* local bias line vbpl, below) and the DAC's output. At a fixed current the supply
* voltage is set by the stages alone, so the band (capacitance) moves f as
* 1/C and the DAC moves f with the current, nearly the same share of f in
* every band. Leaves come from the deck's netlist; no .include here.
* Every MOSFET is one finger, m parallel: ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt dco VDD VSS vbp vbn dco_en band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ up dn gear0 gear1 t1p t1n t2p t2n t3p t3n
* ring: each side is a three-inverter ring; the stages' cross-coupled pairs
* lock the sides in antiphase
XS1 VDD VSS vring t3p t3n t1p t1n dco_stage
XW1 VSS t1p t1n dco_stage_wires
XS2 VDD VSS vring t1p t1n t2p t2n dco_stage
XW2 VSS t2p t2n dco_stage_wires
XS3 VDD VSS vring t2p t2n t3p t3n dco_stage
XW3 VSS t3p t3n dco_stage_wires
* band banks, one on each stage's pair
XB1 VDD VSS t1p t1n band0 band1 band2 band3 band4 band5 dco_bank
XBW1 VSS band0 band5 dco_bank_wires
XB2 VDD VSS t2p t2n band0 band1 band2 band3 band4 band5 dco_bank
XBW2 VSS band0 band5 dco_bank_wires
XB3 VDD VSS t3p t3n band0 band1 band2 band3 band4 band5 dco_bank
XBW3 VSS band0 band5 dco_bank_wires
* DAC: fine, proportional and gear, into vtop
XDAC VDD VSS vbpl fine0 fine1 fine2 fine3 fine4 fine5
+ seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15
+ up dn gear0 gear1 vtop dco_dac
XDW VSS vtop vbpl dco_dac_wires
* header: the local line's unit (XMLP: W=2 L=1, about 5 uA) m=244, about 1.1 mA;
* with the DAC's about 0.15 mA it sets 1.2 GHz at band 51, fine 512 at tt;
* L = 1 um for its output resistance and low flicker, and a saturation
* voltage near 0.15 V, so it stays a current source with vtop up to about
* VDD - 0.25 V
* Matching: 488 um2 (mult = m, which the kit's mismatch reads as area),
* sigma(VT) 5.856 mV*um / sqrt(488) = 0.27 mV (kit:
* sw_mm_vth0_sky130_fd_pr__pfet_01v8), gm/I 7.3/V: 0.19 % against vbpl.
* The header's current: 2.3 % in all (the bias cell's DCO line 2.1 %,
* XMLN 0.74 %, XMLP 0.53 %, this 0.19 %; docs/notes/dco-header-tc.md).
XMH vtop vbpl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=244 m=244
* local bias line vbpl: the header and the DAC hang about 50 pF of gate
* on it (the kit's cgg at tt: header 2.7 pF, the DAC's unit sources about
* 47 pF), which the bias cell's 5 uA could charge only over microseconds
* at power-up, and which a plain diode of 32 header units at 160 uA
* (1/gm about 0.9 kOhm) held only with 50 pF x 0.9 kOhm, about 45 ns: a
* kick on the line (a DAC segment's drain moving, through its gate-drain
* capacitance) then held the header's current off for tens of ns (RV-8).
* Now the line is regulated: XMLN (an nfet mirror of the bias cell's DCO
* line vbp, its unit W=1 L=1, m=32: about 150 uA, moving under 3 % from
* -40 to 125 C; docs/notes/dco-header-tc.md) sinks from vlx, XMLP (32 header units,
* gate on vbpl) sources into vlx, and the native follower XMLF drives
* vbpl from vlx, so the loop puts vbpl where 32 header units carry XMLN's
* current: 5 uA a unit, what the header and the DAC were sized on. XMLF's
* gate-source voltage is near zero (native device), so vlx sits within
* about 5 mV of vbpl (tt), where the diode had its drain: XMLP and XMLN
* keep the drain voltages they had, and the header's current is unchanged
* (vbpl 0.5631 V against 0.5630 V with the diode, tt, 1.35 V on vtop).
* Time constant, from the sizes (tt): a kick on vbpl is taken out by
* XMLF's gm (0.80 mS at about 90 uA, set by XMLR) times the loop's gain
* at high frequency, 1 + gm(XMLP) x R (gm 1.1 mS; R = XMLZ, about 26
* kOhm, in parallel with vlx's own 45 kOhm: 16 kOhm): about 0.8 mS x 19 =
* 15 mS against 50 pF, tau = 3.3 ns. Simulated (10 fC into vbpl, the
* line, the header and the DAC into 1.35 V): 84 % gone after 5 ns at tt,
* 74 % at ss, 98 % at ff, 96 % at ss -40 C, 74 % at ff 125 C; the rest,
* a 2 to 4 % undershoot, settles with XMLZ x XMLC, about 40 ns. XMLC
* takes vlx's impedance down to XMLZ's above about 4 MHz, so the loop
* crosses over (near 50 MHz) with margin; at DC vlx keeps its full gain.
* Power: XMLF's 90 uA.
* XMLF, XMLR, XMLZ and XMLC do not set the line's voltage (no DC current
* at vlx but XMLP's and XMLN's), so they add no mismatch.
* Matching (mult = m): XMLN 32 um2, sigma(VT) 3.356 mV*um * 1.348 /
* sqrt(32) = 0.80 mV (kit: sw_mm_vth0_sky130_fd_pr__nfet_01v8 and the
* delvto geometry factor), gm/I 9.2/V: 0.74 %; XMLP 64 um2, sigma(VT)
* 5.856 mV*um / sqrt(64) = 0.73 mV, gm/I 7.3/V: 0.53 % on the header and
* the DAC.
XMLN vlx vbp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32
XMLP vlx vbpl VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32
XMLF VDD vlx vbpl VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 ; native follower: about 90 uA at a gate-source voltage near 0 V
XMLR vbpl VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=2 mult=1 ; about 6 kOhm: XMLF's 90 uA at 0.56 V (tt)
XMLZ vlx vlz VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.5 mult=1 ; about 26 kOhm: the loop's gain above 4 MHz
XMLC vlz VDD sky130_fd_pr__cap_mim_m3_1 w=28 l=28 m=1 ; about 1.6 pF to VDD (vbpl's reference): with XMLZ, 41 ns
* enable: en_b = not dco_en (drives the two switch gates, about 0.3 pF)
XMEN enb dco_en VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; switches the 160 um pfet within 0.2 ns
XMEP enb dco_en VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 ; 2x the nfet
* The header and the DAC feed vtop in both states, so their drains (and
* the large gate area they hang on vbpl, about 70 pF) never move far: in
* the first cut, which pulled vtop to VSS, enabling moved vbp by 2 mV and
* the frequency crept by about 2 % over microseconds (dev deck, tt).
* Running: vtop -> pfet switch -> vring, the ring's supply; 160 um, about
* 15 ohm, about 20 mV at 1.4 mA.
XMSW vring enb vtop VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
* Stopped: the current goes into a replica load instead, an nfet diode
* sized to sit near the running vtop (about 1.3 V at 1.4 mA, tt), through
* a pfet switch; the ring's supply is pulled to VSS, so every tap is
* static at VSS.
XMEB enbb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; enbb = dco_en, buffered: drives the replica switch
XMEC enbb enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; 2x the nfet
XMRS vrep enbb vtop VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; replica switch (on while stopped), about 30 mV at 1.4 mA
XMRD vrep vrep VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=11 ; replica load: 22 um at L=0.5 takes the 1.4 mA near the running vtop (tt); L=0.5 for a steadier threshold than minimum
XMPD vring enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 ; ring supply to VSS when stopped (no current to sink)
* start: a slow copy of en_b holds t1p low for about 1 ns after dco_en
* rises, while vring comes up, so the ring always starts in its
* differential mode (the two sides are otherwise identical). The same
* device, gate at VSS, sits on t1n to keep the pair's loads equal.
XMKN enk dco_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 ; weak, long: slow fall of enk
XMKP enk dco_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1 ; normal rise (enk high while stopped)
XCK enk VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 ; about 20 fF: with the weak nfet, enk falls in about 1 ns
XMK t1p enk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; start kick on t1p
XMKD t1n VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 ; matching load on t1n, always off
* vtop decoupling: the ring draws its current in pulses at 6 f; about
* 2 pF keeps vtop's ripple near 0.1 V, and with the ring's about 1 kOhm it
* puts a pole near 80 MHz in the current-to-frequency path, well above the
* 50 MHz update rate's loop bandwidth (under 5 MHz)
XCT vtop VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4
.ends dco

* ---------------------------------------------------------------- wires
* Estimated from a compact floorplan, about 0.2 fF/um of minimum metal 1/2
* plus vias. A drawn leaf drops its wires instance.
.subckt dco_stage_wires VSS outp outn
* each tap runs to the next stage, its bank and out of the ring: about 25 um
Cp outp VSS 5f
Cn outn VSS 5f
.ends dco_stage_wires

.subckt dco_bank_wires VSS band0 band5
* the band lines run past the three banks: about 60 um each; the MSB and
* LSB stand for the six (static lines, so their load only slows a change)
C0 band0 VSS 12f
C5 band5 VSS 12f
.ends dco_bank_wires

.subckt dco_dac_wires VSS iout vbp
* DAC output to the switch, about 30 um of wide metal; vbp across the DAC
Ci iout VSS 8f
Cb vbp VSS 20f
.ends dco_dac_wires
