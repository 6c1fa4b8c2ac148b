# dco: measured range at each corner (DR-2)

## Over the temperature range, with the compensated header current (RV-10)

`signoff sim signoff/damlock.toml dco --corner tt,ss,ff -j 1` (each
corner at its own temperature and, by the rows' `at`, at -40 and 125 C;
the same as `--corner X --at temp=-40` and `--at temp=125`), schematic
with the wire estimates, the core's tap loads as below; the DCO's local
line fed from the bias cell's temperature-compensated line vbp
(docs/notes/dco-header-tc.md). drift_pct: the band nearest 1.2 GHz at
fine 512, run at -40 and at 125 C, |f(125) - f(-40)| over f at the run's
own temperature.

| corner | T (C) | f_low (GHz) | f_high (GHz) | min overlap (% of step) | max step (%) | fine LSB near 1.2 GHz (ppm) | gear-00 step (ppm) | drift_pct (%), band |
|---|---|---|---|---|---|---|---|---|
| tt 1.80 V | -40 | 0.541 | 1.665 | 323 | 2.72 | 113 | 154 | 0.43, 51 |
| tt 1.80 V | 25 | 0.560 | 1.649 | 259 | 2.63 | 94 | 120 | 0.43, 51 |
| tt 1.80 V | 125 | 0.571 | 1.594 | 201 | 2.49 | 75 | 96 | 0.57, 52 |
| ss 1.71 V | -40 | 0.406 | 1.432 | 169 | 3.43 | 89 | 139 | 1.73, 59 |
| ss 1.71 V | 125 | 0.438 | 1.423 | 120 | 3.14 | 69 | 92 | 1.90, 58 |
| ff 1.89 V | -40 | 0.713 | 1.868 | 429 | 2.12 | 109 | 148 | 0.93, 41 |
| ff 1.89 V | 125 | 0.736 | 1.767 | 315 | 1.91 | 78 | 103 | 0.95, 41 |

(ss's own temperature is 125 C and ff's -40 C: those runs gave the same
figures as the at-temperature rows.) Every locked row holds at every
corner and temperature: nearest, f_low at ff 125 C, 0.736 GHz against
0.8 (8 %), and f_high at ss 125 C, 1.423 GHz against 1.2 (19 %). Before
(design review RV-10, cells of b06f6b0): ss -40 C 0.277 to 1.043 GHz,
ff 125 C 1.126 to 2.640 GHz, both failing. Budgets not met: the top
step at ss, 3.43 % at -40 C and 3.14 % at 125 C against 3 % (no row);
f_high at tt, 1.649 GHz against 1.75. The fine LSB and the gear-00 step
still fall about a third from -40 to 125 C at each corner (the DAC's
L = 10 unit against the header's L = 1 on the same line). Codes for
1.2 GHz at tt, 25 C, at the loop's 40 ps step: band 51, fine 562,
1.20024 GHz (`tclsh benches/dev/find_codes.tcl tt 25 1.2e9`).

The tables below are from before this change (the line on vbn).

Bench `dco` (benches/dco.tcl), run with `signoff sim signoff/damlock.toml
dco --corner X`, one corner a run: every band at fine 0 and fine 1023,
each band read after the band code steps (benches/lib/dco.tcl). Schematic
with the estimated wire loads of the *_wires subcircuits; no extraction.

Loads: the taps carry damlock_core's own tap loads, its subcircuit
`dco_taps` (ip/damlock_core.spice): cml_div2 -> cml2cmos and a dummy
dco_rx on t1; dco_rx -> tspc_div2 (off) and a tap_dummy on t2; dco_rx ->
outbuf and a tap_dummy on t3; the wires of each. 500 fF on clk_out, as
the loop bench has it. Bias from the bias cell with the core's bias
wires; every control from a kit inverter pair sized as the logic's
output driver. Not loaded: the clock mux on cmos_a and cmos_b and the
chain after it (under 1 ppm of f at a 10 ps step, tt; see
benches/lib/dco.tcl).

Design as run: ring L = 0.15 um (nfet 8 um, pfet 16 um a side,
cross-coupled pair a quarter), header m = 244 x (W=2 L=1) on the local
bias line vbpl (a W=2 L=1 m=32 diode fed by an m=32 mirror of vbn,
about 160 uA), DAC unit W=0.42 L=10 (about 0.16 uA), proportional unit
L = 15 (gear 00 about 1.25e-4 of f), bank unit 1.05 x 1.05 um MIM on each
of the three stages.

| corner | loads | f_low (GHz) | f_high (GHz) | max step (%) | min overlap (% of step) | fine LSB near 1.2 GHz (ppm) | gear-00 step (ppm) |
|---|---|---|---|---|---|---|---|
| tt (1.8 V, 25 C) | core's taps | 0.562 | 1.667 | 2.63 | 261 | 93 | 124 |
| ss (1.71 V, 125 C) | core's taps | 0.479 | 1.552 | 3.09 | 104 | 64 | 89 |
| ff (1.89 V, -40 C) | core's taps | 0.686 | 1.812 | 2.10 | 444 | 112 | 153 |
| tt | no tap_dummy | 0.580 | 1.809 | 2.84 | 230 | 93 | 123 |
| ss | no tap_dummy | 0.494 | 1.697 | 3.35 | 88 | 67 | 86 |
| ff | no tap_dummy | 0.708 | 1.951 | 2.28 | 399 | 111 | 125 |

Rows "core's taps": this bench with the loads above (leaf cells as at
commit cde2719). Rows "no tap_dummy": the same bench before the
change (t2 and t3 without the tap_dummy copies of the CML's input
coupling; 3 fF beside each receiver, no bias wires, a larger control
driver); earlier figures are in this note's history. With the bias cell
resized for matching (larger mirrors, same currents; cells after commit
cde2719), the same command at tt read 0.559 / 1.646 GHz, step 2.62 %,
overlap 263 %, fine LSB 94 ppm, gear-00 124 ppm, and dco::find_codes
(40 ps) band 51, fine 576 for 1.2 GHz: 0.6 to 1.3 % slower; ss and ff not
rerun with it.

Budget (architecture.md, DR-2): at tt at most 0.60 and at least 1.75 GHz,
top step at most 3 %; locked rows at every corner: f_low <= 0.8 GHz,
f_high >= 1.2 GHz, overlap >= 25 %.

What holds: every locked row at every corner (nearest: f_low at ff,
0.686 GHz against 0.8; f_high at ss, 1.552 GHz against 1.2). What fails:
the tt budget's top end, 1.667 GHz against 1.75: the core's taps carry
two more input couplings (about 10 fF on each of t2 and t3), and the
range fell about 3 % at its bottom and 7 to 9 % at its top; and the top
step at ss, 3.09 % (band 62 -> 63) against 3 % (3.35 % before, as the
fixed tap load shrank the bank's range ratio). Not changed here: a wider
range needs less fixed load on the taps or more header current
(ip/dco.spice). The bank's range ratio (band 63 over band 0, fine-range
centres): 2.70:1 at tt, 3.03:1 at ss, 2.36:1 at ff. At every corner the
largest step is the top one.

Fine range (fine 0 to 1023, share of its centre): tt 9.6 % (band 0) to
9.3 % (band 63), ss 7.2 % to 6.2 %, ff 11.4 % to 11.3 %. The fine
LSB near 1.2 GHz is 93 ppm at tt, 64 at ss, 112 at ff; the gear-00 step
124, 89 and 153 ppm (the band nearest 1.2 GHz, fine 512, up and dn in
two transients on one timeline).

Start drift: after dco_en rises f creeps up about 0.5 % over 40 ns and
then falls slowly (docs/notes/dco-settling.md). Each group of 16 bands
starts the DCO afresh, so the steps next to bands 16, 32 and 48 read up
to about 0.45 points off (tt: 0.92 % and 1.57 % either side of band 16,
against about 1.1 % around it); the top step, read late in its group, is
not among them.

Codes for 1.2 GHz at tt (dco::find_codes in benches/lib/dco.tcl with a
40 ps step limit, as benches/loop.tcl calls it; development run with the
project's cells, schematic): band 51, fine 504, 108.9 kHz (91 ppm) per
LSB, measured 1.20026 GHz 10 to 15 ns after dco_en. DCO supply there:
1.56 mA (header, local bias line, DAC, ring; receivers not included).

Bench time, on a shared machine (load 5 to 7 of 8 cores): with one
ngspice process at a time tt took 13.6 min, ss 13.9, and ff did not
finish in the bench's 20 minutes; the two sweeps' runs now go two at a
time (same figures, same decks): tt 7.0 min, ss 6.0, ff 10.2.
