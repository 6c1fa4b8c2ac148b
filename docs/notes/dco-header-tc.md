# dco: the header's current rose with temperature (RV-10)

Every figure here is from the schematic with the estimated wire loads of
the *_wires subcircuits; nothing is drawn or extracted. The development
scripts named beside each figure are in benches/dev/ (README.md there);
they build their model headers from $PDK_ROOT as signoff does, at the
locked corners' process, supply and resistor corner (tt 1.8 V, ss 1.71 V
with res high, ff 1.89 V with res low), at the temperatures named.

## What failed

The ring is current-fed (the header XMH and the DAC into vtop, both
mirrors of the DCO's local line vbpl), and that line was a mirror of the
bias cell's vbn. At fixed codes the frequency followed the temperature:

| corner, codes | -40 C | 25 C | 125 C | first to last, share of 25 C |
|---|---|---|---|---|
| tt, band 51, fine 512 | 0.9670 GHz | 1.1976 | 1.5154 | +45.8 % |
| ss, band 58, fine 512 | 0.8299 | 1.0334 | 1.3074 | +46.2 % |
| ff, band 41, fine 512 | 1.1805 | 1.4530 | 1.8213 | +44.1 % |

(`tclsh benches/dev/fixed_codes.tcl CORNER BAND 512 "-40 25 125"` run on
the cells of commit b06f6b0, ip/ as it was there.) The dco bench at the
ends of the range (design review RV-10, the cells of b06f6b0): ss at
-40 C 0.277 to 1.043 GHz (dco_high missed 1.2), ff at 125 C 1.126 to
2.640 GHz (dco_low missed 0.8).

## Cause

The ring's frequency at a fixed feed current hardly moves with
temperature (next section); the feed current did. vbn comes from a beta
multiplier whose resistor is res_xhigh_po, and I ~ 1/(mu R^2): the kit's
model of that resistor's body is flat over temperature as simulated
(its model's tc1 of -0.25 %/K does not act on the behavioural body
resistor; table below), so the current follows 1/mobility. The DCO's
line, 32 units on vbn, carried 117 / 153 / 216 uA at -40 / 25 / 125 C
(tt), +85 %. It also moved the wrong way over process: at 25 C it was
121 uA at ss and 203 uA at ff against 153 at tt (0.79 and 1.33 of tt,
the resistor's +-15 % corners squared), less current where the ring is
slow and more where it is fast, which widened the process spread.

## The kit over temperature

`tclsh benches/dev/kit_tc.tcl CORNER` (a DC sweep of temperature; each
device a diode at the current named; resistors w = 1 um, l = 20 um, 1 V
across):

| quantity | tt -40 / 25 / 125 C | ss -40 / 25 / 125 C | ff -40 / 25 / 125 C |
|---|---|---|---|
| nfet_01v8 W10 L2, 2 uA: VGS (V) | 0.631 / 0.583 / 0.514 | 0.646 / 0.598 / 0.530 | 0.615 / 0.567 / 0.499 |
| nfet_01v8 W1 L1, 5 uA | 0.820 / 0.796 / 0.761 | 0.845 / 0.822 / 0.789 | 0.796 / 0.770 / 0.734 |
| nfet_01v8_lvt W10 L2, 2 uA | 0.513 / 0.471 / 0.413 | 0.533 / 0.491 / 0.434 | 0.493 / 0.450 / 0.393 |
| pfet_01v8 W10 L2, 2 uA: VSG (V) | 1.215 / 1.117 / 0.961 | 1.227 / 1.128 / 0.973 | 1.204 / 1.105 / 0.949 |
| pfet_01v8 W2 L1, 5 uA | 1.321 / 1.243 / 1.117 | 1.337 / 1.260 / 1.134 | 1.305 / 1.227 / 1.099 |
| pfet_01v8_lvt W10 L2, 2 uA | 0.695 / 0.583 / 0.415 | 0.776 / 0.664 / 0.497 | 0.614 / 0.502 / 0.335 |
| pfet_01v8_lvt W10 L2, 10 uA | 0.840 / 0.753 / 0.614 | 0.916 / 0.829 / 0.690 | 0.766 / 0.679 / 0.540 |
| res_xhigh_po (kOhm) | 42.39 / 42.40 / 42.37 | 48.75 / 48.75 / 48.72 | 36.04 / 36.04 / 36.02 |
| res_high_po (kOhm) | 6.689 / 6.870 / 7.281 | 7.528 / 7.732 / 8.195 | 5.771 / 5.927 / 6.281 |
| res_generic_nd (kOhm) | 2.142 / 2.353 / 2.704 | 2.256 / 2.479 / 2.848 | 2.017 / 2.216 / 2.546 |
| res_generic_pd (kOhm) | 3.641 / 3.913 / 4.481 | 4.033 / 4.333 / 4.993 | 3.197 / 3.449 / 3.972 |
| vbn's mirror as the DCO took it (uA) | 117.2 / 153.0 / 216.4 | 93.1 / 120.8 / 169.1 | 153.5 / 203.1 / 291.4 |
| the new line vbp, the same mirror (uA) | 154.4 / 153.5 / 150.4 | 150.6 / 150.0 / 147.8 | 158.7 / 157.5 / 152.1 |

What this gives a designer: every threshold falls with temperature
(-0.4 to -1.7 mV/K at these currents); the thresholds of nfet_01v8,
nfet_01v8_lvt and pfet_01v8 move only +-12 to +-20 mV between ss and
ff, but pfet_01v8_lvt's moves about +-80 mV; res_xhigh_po is flat with
temperature but +-15 % at the res corners; res_high_po +8.8 % over the
range, +-13 %; res_generic_nd +26 % over the range and only +-6 % at the
corners (+-11 % for res_generic_pd). In the locked and the at-temperature
corners the res corner goes with the transistors (ss with res high, ff
with res low), so any current of the form V/R is pushed up at ff and down
at ss by its resistor, the wrong way for this ring, unless V moves more.

## The ring at a fixed current

`tclsh benches/dev/ring_tc.tcl CORNER BAND FINE "I_uA ..." "-40 25 125"`:
the DCO with the core's tap loads at fixed codes, its local line fed by
an ideal sink of I in place of XMLN (a characterisation only; the header
and the DAC mirror vbpl as in the product), 14 ns, f after 9 ns. f in
GHz:

| corner, codes | I (uA) | -40 C | 25 C | 125 C |
|---|---|---|---|---|
| tt, band 51, fine 512 | 80 / 110 / 150 / 200 / 270 | 0.711 / 0.919 / 1.165 / 1.425 / 1.679 | 0.740 / 0.942 / 1.180 / 1.440 / 1.694 | 0.760 / 0.955 / 1.183 / 1.439 / 1.693 |
| ss, band 51, fine 512 | the same | 0.606 / 0.778 / 0.967 / 1.131 / 1.248 | 0.629 / 0.801 / 0.998 / 1.170 / 1.288 | 0.645 / 0.813 / 1.011 / 1.199 / 1.319 |
| ff, band 51, fine 512 | the same | 0.832 / 1.072 / 1.357 / 1.669 / 2.039 | 0.868 / 1.100 / 1.373 / 1.672 / 2.036 | 0.887 / 1.111 / 1.372 / 1.657 / 2.013 |
| ss, band 63, fine 1023 | 90 / 110 / 130 / 160 / 200 | 1.021 / 1.177 / 1.313 / 1.480 / 1.636 | - | 1.016 / 1.171 / 1.315 / 1.513 / 1.688 |
| ff, band 0, fine 0 | 130 / 160 / 190 / 220 / 260 | 0.611 / 0.718 / 0.817 / 0.909 / 1.022 | - | 0.662 / 0.763 / 0.855 / 0.941 / 1.048 |

At a fixed current near 150 uA the ring moves +1.5 % (tt), +4.4 % (ss)
and +1.1 % (ff) from -40 to 125 C, rising at the low currents and a
little falling at the high ones: so the feed current should be flat, or
fall a little (-2 to -4 %), over the range. The last two rows bound the
current: f_high >= 1.2 GHz at ss needs at least about 115 uA on the
line, f_low <= 0.8 GHz at ff at most about 170 uA (at 125 C; 185 at
-40 C). vbn's mirror spanned 93 to 291 uA over those corners.

## Design

The line vbp is a new output of the bias cell (ip/bias.spice): the sum,
into a diode of 6 of the users' nfet units (W=1 L=1, the unit XMLN is
made of), of two currents of opposite temperature coefficient, each set
by a res_generic_nd (the kit's smallest resistor corner spread):

- PTAT loop: an nfet pair in weak inversion (NP1, NP2 = 8 x NP1, W/L 40
  a unit at 2.8 uA) with RP (25 kOhm) in NP2's source and a pfet mirror
  above: n*kT/q*ln 8, about 70 mV, across RP. Copied 7x (XPC): 19.6 uA
  at tt, 0.89 / 1 / 1.15 of it at -40 / 25 / 125 C; at 25 C 0.94 (ss) and
  1.08 (ff) of tt, from RP's corners.
- CTAT loop: RV (200 kOhm) from VDD carries the source-gate voltage of
  MA, a pfet_01v8_lvt (0.63 V at tt): MB (lvt, in its own well) follows
  MA's drain node y onto RV's lower end x, NZ takes RV's current and NY
  returns it to MA. 3.3 uA at tt, copied 3x through NC, PD and PO: 9.9 uA,
  1.28 / 1 / 0.59 of it at -40 / 25 / 125 C; and the lvt threshold's
  +-80 mV makes it 1.11 of tt at ss and 0.89 at ff, where the ring is
  slow and fast.
- Shares of about two thirds and one third give the line the table above:
  -2.6 % (tt), -1.8 % (ss), -4.2 % (ff) from -40 to 125 C, and at 25 C
  0.977 (ss) and 1.026 (ff) of tt (vbn's mirror: 0.79 and 1.33). The
  line sits near 150 uA, as vbn's did at tt, so the header XMH (244
  units) and the DAC keep their sizes and the tt codes move little.
- The dco's XMLN (32 units, unchanged) now mirrors vbp instead of vbn;
  vbp was the bias cell's core pfet gate, used by nothing since the
  local line came in, and damlock_core already wires it to the dco's vbp
  port, so no port list changed. The core's pfet gate is now the cell's
  internal net vpg. vbn, its core and its start-up are unchanged.

Failures met on the way, each fixed in the cell:

- A first CTAT copy took the current from x (the copy's gate beside
  MA's): the large gate on x made a second pole near the first, and the
  loop oscillated (a relaxation of about 1 us a cycle in a development
  deck, not kept). Fix: the copy goes NZ -> NC -> PD -> PO, so x carries
  only MA's small gate, and CY (0.45 pF MIM) on y is the loop's dominant
  pole.
- MB with its body at VDD (1 V of source-body bias) needed so much VSG
  that NY left saturation at ss -40 C (y at 0.02 V) and the CTAT current
  fell 25 %. Fix: MB in its own well on x, W/L 80; y is 0.25 V at ss
  -40 C.
- Start-up by a weak bleed from the core took about 0.7 us at tt and the
  PTAT loop, with 3 pF on p1, over 2 us (development decks, not kept). Fix: each loop has its own kick,
  as the core has (a weak pull-up, a sense device of the loop's own size,
  a small pull-down on the loop's high node). The PTAT kick's sense was at
  first one unit of NP1: at ff -40 C the pull-up then won and left the
  kick half on (qx at 0.63 V, +8 % on the line; development deck, not
  kept); four units hold qx under 12 mV at every corner and temperature
  (line_tc.tcl prints qx and qy).
- Power-down: MD6 lifted x while MB was still on, feeding MB and MD7 from
  VDD; MD10 now lifts y so that MB turns off. And a fast pull-down of p1
  at disable pushed sp below VSS through NP2's gate, and the forward
  junction of RP stalled the transient at ff -40 C (timestep too small,
  with or without MD6 and MD10; not with MD5 removed or at L = 1); MD5 is
  now L = 2, about 1 uA.

## Results (after)

At fixed codes (`tclsh benches/dev/fixed_codes.tcl CORNER BAND 512 "-40
25 125"`, the bands the dco bench chose nearest 1.2 GHz):

| corner, codes | -40 C | 25 C | 125 C | first to last, share of 25 C | before |
|---|---|---|---|---|---|
| tt, band 51, fine 512 | 1.1902 GHz | 1.1992 | 1.1854 | -0.40 % | +45.8 % |
| ss, band 58, fine 512 | 1.1711 | 1.2001 | 1.1954 | +2.03 % | +46.2 % |
| ff, band 41, fine 512 | 1.2087 | 1.2197 | 1.1969 | -0.97 % | +44.1 % |

The largest swing over the whole range (the 25 C point against either
end) is 2.4 % at ss. drift_pct, the dco bench's row (benches/dco.tcl: the
band nearest 1.2 GHz at fine 512, runs at -40 and 125 C read in the same
window after the start, over f at the run's own temperature), and the
range rows at every corner and temperature are in
docs/notes/dco-range.md: drift_pct 0.42 % (tt), 1.90 % (ss), 0.91 %
(ff), against 5.

The DCO line against supply (`tclsh benches/dev/line_tc.tcl tt "-40 25
125" 1.71` and `1.89`): 150.1 / 153.5 / 156.6 uA at 25 C for 1.71 /
1.80 / 1.89 V, and -1.7 / -2.6 / -3.4 % from -40 to 125 C.

Codes for 1.2 GHz at tt, 25 C (`tclsh benches/dev/find_codes.tcl tt 25
1.2e9`, the loop bench's code search at its 40 ps step): band 51, fine
562, 109.9 kHz (92 ppm) a fine LSB, measured 1.20024 GHz at those codes
(the 40 ps step runs the ring about 0.4 % slower than the 16 ps of
fixed_codes.tcl, hence fine 562 rather than 512). DCO
supply at band 51, fine 512, tt: 1.545 mA (header, local line, DAC,
ring; the receivers not included; fixed_codes.tcl), 1.543 mA before.

Start-up (`tclsh benches/dev/hdr_startup.tcl CORNER "-40 25 125"`: the
bias cell and the dco with dco_en low, 0.5 pF on vbn, en behind 1 kOhm
rising at 20 ns, falling at 1.5 us and rising again at 2 us; the time
after each rising en from which the DCO's supply current stays within
5 % of its value at the end of that enable, and vbn within 5 mV):

| corner | T (C) | DCO, first / second enable (ns) | before | vbn (ns) | before |
|---|---|---|---|---|---|
| tt | -40 / 25 / 125 | 524 / 522, 561 / 559, 604 / 599 | 458, 271, 380 | 387, 375, 319 | 389, 377, 319 |
| ss | -40 / 25 / 125 | 587 / 582, 630 / 624, 665 / 655 | 489, 364, 467 | 431, 408, 364 | 432, 409, 365 |
| ff | -40 / 25 / 125 | 483 / 473, 506 / 505, 551 / 546 | 404, 311, 327 | 348, 331, 357 | 349, 333, 358 |

("before": the same command on the cells of b06f6b0, first enable.)
Every start is within 0.67 us, against 1 us; the DCO's line comes up
60 to 300 ns later than before (the two loops start after the core, and
vbp overshoots while the PTAT kick lets go), and vbn starts and settles
as before (the same final values to 0.1 mV).

Matching (`tclsh benches/dev/hdr_mc.tcl CORNER N`: the kit's mismatch
on, an operating point for each seed, the header's current into 1.3 V):
sigma/mean 2.39 % at tt (200 seeds), 2.44 % at ss and 2.56 % at ff (100
each), against 3 %; 1.64 % at tt before (the same command with XMLN on
vbn, cells of b06f6b0). By Pelgrom sums at tt (ip/bias.spice): MO
1.7 %, the PTAT loop and its copy 1.0 %, the CTAT loop and its copies
0.7 %, the dco's XMLN, XMLP and XMH 0.93 %: 2.3 %. res_generic_nd has no
mismatch term in the kit, so RP and RV add nothing in these figures; a
1 % error of RP moves the line by 0.66 %, of RV by 0.34 %.

Bias power (line_tc.tcl, the cell's supply current times VDD): 0.297 mW
at tt, 0.295 mW at ss (1.71 V, 125 C), 0.318 mW at ff (1.89 V, -40 C),
against the cell's 0.3 mW budget (0.211 / 0.222 / 0.226 mW before):
0.018 mW over at ff. The new loops and MO take about 47 uA (MO 29.5,
the CTAT loop and PD 10.0, the PTAT loop 5.6, the two kick pull-ups 1.4).
At 125 C and 1.89 V the cell takes 0.50 mW, most of it vbn's core, whose
current rises with temperature as before.

## Not done, and open

- Not run with the new cell: the loop, model, cmldiv and duty benches
  (the CML's vbn is unchanged; the model bench's DCO figures will move a
  little with the line's level and its temperature), extraction,
  mismatch samples of the range rows.
- The dco bench's fine gain and proportional step still move with
  temperature at fixed line current (kdco_fine_ppm 113 / 94 / 75 ppm at
  tt -40 / 25 / 125 C, prop_track_ppm 156 / 120 / 96): the DAC's unit
  (L = 10) and the header (L = 1) share vbpl but track differently; the
  DAC is another cell's.
- The process spread of the ring at one current is left as it is: with
  the line held within 3 % over process and temperature, the range rows
  hold everywhere (docs/notes/dco-range.md), so no coarse current range
  is needed.
- res_xhigh_po's temperature coefficient, flat as simulated, decides
  vbn's drift; the DCO's line no longer depends on it.
