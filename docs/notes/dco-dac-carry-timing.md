# dco_dac: a low carry's phase (RV-16), and charge per unit of current

All figures are from the schematic (ip/*.spice with the kit's models, no
layout extracted; the DAC's code wires carry their 20 fF estimates).

## What RV-16 saw, and what the DAC does now

RV-16 toggled the fine code 31 <-> 32 every 20 ns (tt, band 52, 12 ps
step) on the DAC that still decoded its thermometer selects, and read
each window's phase alternating +-0.2 ps where one LSB gives +-0.9: from
that it inferred a timing skew of about 0.2 ns between fine5 and the five
bits below it (not probed). The decode has since moved into the logic
(docs/notes/dco-dac-decode-in-logic.md), and every select and binary bit
now passes through one and the same circuit (the logic's driver, 20 fF
of wire, input buffer, inverter, I1, I2).

On that DAC (commit 9275f8b, which is c1c9b86's DAC with the decode in
the logic) the same toggle runs the other way: each window gains more
than one LSB on its neighbour, not less. Development run
`DAC_NETLIST=build/dev/before.spice tclsh benches/dev/carry_toggle.tcl tt
51 1.0918e5 12e-12 base12 "32 64 384" 4` (the netlist from `git show
9275f8b:ip/dco_dac.spice`; the DCO as the dac bench loads it, band 51,
fine gain 1.0918e5 Hz a code from the tt dac bench, 12 ps step; the
toggled run against a run holding the lower code; phase each 20 ns
window gains against the held run):

| toggle | phase of windows 0..3 against the held code (ps) | departure of each alternation from one LSB (%) |
|---|---|---|
| 31 <-> 32 | +2.138 -0.151 +2.189 -0.220 | +19.6 +22.2 +25.8 |
| 63 <-> 64 | +2.043 -0.076 +2.120 -0.110 | +11.0 +15.1 +16.9 |

(one LSB over 20 ns is about 1.90 ps at these codes, where f is about
1.15 GHz; the 384 toggle of that run was not read: its last window ended
on the run's end, since fixed by a 2 ns tail.)

## Where it comes from: the charge each switching couples

The DAC alone gives each code change's effective instant: when an ideal
step of the same size would deliver the same charge, after the stimulus
edge (I_u = 164 nA, the unit current). Development deck
benches/dev/dac_switch.tcl (iout held at 1.35 V by a source whose
current is read; vbp from an ideally fed diode held by 100 nF; each
select through the bench's driver and 20 fF), 10 ps step, 10 ns a code:
9275f8b's DAC by `DAC_NETLIST=build/dev/before.spice tclsh
benches/dev/dac_switch.tcl tt 1.35 10e-12 base "0 1 0 2 0 4 0 8 0 16 0
32 0 7 8 7 15 16 15 31 32 31 63 64 63 0" 10e-9`, fc86a36's by `tclsh
benches/dev/dac_switch.tcl tt 1.35 10e-12 v012 "0 1 0 2 0 4 0 8 0 16 0
7 8 7 15 16 15 31 32 31 63 64 63 0" 10e-9` (run on a netlist with the
same devices as fc86a36's; 0 <-> 32 not in that list):

| change | 0->1 | 1->0 | 0->2 | 2->0 | 0->4 | 4->0 | 0->8 | 8->0 | 0->16 | 16->0 | 0->32 | 32->0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| t_eff (ps), 9275f8b | 1238 | 1617 | 758 | 899 | 507 | 552 | 373 | 384 | 298 | 301 | 303 | 303 |
| t_eff (ps), fc86a36 | 94 | 482 | 188 | 331 | 224 | 269 | 373 | 384 | 298 | 301 | | |

and the charge each one-LSB carry delivers into iout against an ideal
step at the big segments' 0.30 ns (I_u x 1 ns, positive: more charge).
The up change's less the down change's is what each window's
alternation gains on one LSB (positive: more phase the way the code
moves); one LSB over 20 ns is 20 I_u ns, so the last columns give it in
% of one LSB, the DAC's share of the bench's departure:

| carry | 9275f8b up / down | up - down | % | fc86a36 up / down | up - down | % |
|---|---|---|---|---|---|---|
| 7 <-> 8 | +2.94 / -2.01 | +4.95 | +25 | -0.48 / +1.41 | -1.89 | -9.5 |
| 15 <-> 16 | +4.28 / -3.24 | +7.52 | +38 | +0.87 / +0.18 | +0.69 | +3.5 |
| 31 <-> 32 | +4.31 / -3.13 | +7.44 | +37 | +0.88 / +0.30 | +0.58 | +2.9 |
| 63 <-> 64 | +4.09 / -3.00 | +7.09 | +35 | +0.62 / +0.44 | +0.18 | +0.9 |

The segments of 16 units and more (one W=0.42 switch finger a 16 units)
switch at one effective instant, about 0.30 ns after the edge, on and
off alike: their timing was already matched. The small bits are late by
about 1 ns / (units): each of their changes couples a fixed charge into
iout, about 0.8 to 1.3 I_u x 1 ns (0.15 to 0.2 fC) for fine0..fine2 and
0.6 for fine3, against the change
(turning on takes it from iout, turning off gives it back), through the
out switch's gate-drain overlap. With one finger a 16 units every
segment couples the same charge per unit of current; fine0..fine3 have
one finger for 1 to 8 units, so they couple 16 to 2 times too much a
unit. At 31 -> 32 the five bits turning off give about 4 I_u ns more
than an ideal step (and 32 -> 31 takes about 3 back), so each change
adds phase the way the code moves: +37 % of one LSB an alternation in
the DAC alone, +20 to +26 % in the DCO above. So the timing is matched;
the charge per unit of current was not. (The DCO's windows read some 11
to 24 points below the DAC alone's share, before and after; that part
is not the DAC's charge and is not separated here: the ring's supply
node follows its current over about a nanosecond, and the line vbpl,
held ideally in the DAC-alone deck, takes kicks from the switching. See
the single-bit toggle under Figures.)

## What changed (commit fc86a36)

ip/gen/dco_dac.py (DUMMY = (0, 1, 2); ip/dco_dac.spice regenerated):
fine0, fine1 and fine2 each carry a charge dummy on iout, a minimum nfet
(W=0.42 L=0.15) with its drain on iout, its source on vdump and its gate
on the bit's g_dump, which moves against g_out: its overlap gives back
the charge the out switch's gate couples. Its gate rises at most VDD -
V(iout) above its drain and source, a few tenths of a volt, under its
threshold with the body about 1.3 V below them, so it does not conduct
(the fine gain below is what it was at every corner); it adds three
drain junctions (about 1 fF) to vtop's 2 pF. The sources, the switches, the drivers and the current
are unchanged (325 to 328 devices). fine3's excess is about half a
dummy's, so it has none: with one (DUMMY = (0, 1, 2, 3), DAC alone) the
carries into fine4 and up came out the other way (up less down -1.58,
-1.68 and -2.10 I_u ns at 15 <-> 16, 31 <-> 32 and 63 <-> 64, -8 to
-10 %), where without it they are +0.69, +0.58 and +0.18 and the carry
into fine3 (7 <-> 8) takes -1.89, -9.5 % (DAC alone).

Tried and left (DAC alone, the same command with DAC_NETLIST): a pfet
dummy with source and drain on iout coupled 2.4 times the out switch's
charge (channel and both overlaps), overturning every small bit; an nfet
with a floating source cancelled only the turn-off. The choice that
matches the switch per unit of current outright, one finger a unit for
every segment, would switch 1023 fingers at 511 <-> 512 where 39 switch
now, and the mean carry kick grows with the fingers that switch (the
header's 4-units-a-finger trial: 0.26 against 0.10 LSB); it was not
taken.

## The step limit: halving on the toggle window

`tclsh benches/dev/carry_toggle.tcl tt 51 1.0918e5 STEP NAME "32 64" 4`
at fc86a36 (the dac bench's toggle runs, tt, band 51; T/200 with the
31 <-> 32 toggle alone, `"32"`, whose runs hold the same first 109 ns,
and `DAMLOCK_SPICE_JOBS=1`):

| step | 31 <-> 32, phase of windows 0..3 (ps) | departures (%) | 63 <-> 64, phase of windows 0..3 (ps) | departures (%) |
|---|---|---|---|---|
| 16.67 ps (T/50, fix_t50) | +1.843 +0.134 +1.953 +0.263 | -10.8 -5.0 -11.7 | +1.509 +0.148 +1.827 -0.079 | -28.7 -12.1 -0.2 |
| 8.333 ps (T/100, fix_t100) | +1.857 +0.150 +1.874 +0.129 | -10.8 -9.9 -8.8 | +1.767 +0.155 +1.795 +0.157 | -15.5 -14.0 -14.1 |
| 4.167 ps (T/200, fix_t200) | +1.858 +0.147 +1.875 +0.145 | -10.6 -9.7 -9.6 | not run | |

From T/50 to T/100 single windows moved by up to 0.26 ps (0.14 LSB) and
the departures by up to 28 points: T/50, the carries' step, does not
resolve a window's phase. From T/100 to T/200 no window moved by more
than 0.016 ps (under 0.01 LSB) and no departure by more than 0.8
points. The bench runs the toggles at T/100 (the steps' limit); the
carries keep T/50, whose mean over 40 ns is what their row reads.
The halving was run at tt only.

## Figures

Bench dac, `signoff sim signoff/damlock.toml dac --corner tt,ff -j 2`
and `signoff sim signoff/damlock.toml dac --corner ss` at fc86a36 (each
bench one ngspice process; the ip/ and benches/ files of later commits
up to this note's differ from fc86a36's in comments only). Before: the
same bench without the toggles at 9275f8b's DAC
(docs/notes/dco-dac-decode-in-logic.md).

| corner | band | fine gain (ppm a code) | carry_kick_lsb before / after (256, 512, 768 after) | prop_settle_pct before / after | carry_alt_31_pct | carry_alt_63_pct | carry_alt_pct |
|---|---|---|---|---|---|---|---|
| tt | 51 | 90.98 | 0.082 / 0.080 (+0.028, -0.006, -0.080) | 95.73 / 95.75 | -10.34 | -15.14 | 15.14 |
| ss | 58 | 61.12 | 0.099 / 0.072 (+0.031, +0.072, +0.011) | 94.51 / 94.28 | -20.52 | -24.19 | 24.19 |
| ff | 41 | 109.5 | 0.046 / 0.034 (-0.034, -0.021, -0.034) | 99.93 / 99.92 | -10.88 | -16.28 | 16.28 |

Each window's phase against the held code (carry_phase_C_wK_ps, ps;
one LSB over 20 ns is about 1.90 ps at tt and 2.3 ps at ff at these
codes):

| corner | 31 <-> 32, windows 0..3 | 63 <-> 64, windows 0..3 |
|---|---|---|
| tt | +1.864 +0.148 +1.879 +0.129 | +1.773 +0.153 +1.800 +0.156 |
| ss | +1.342 +0.203 +1.220 +0.186 | +1.217 +0.202 +1.169 +0.192 |
| ff | +2.216 +0.160 +2.223 +0.172 | +2.094 +0.150 +2.070 +0.123 |

The band, the fine gain and the proportional step are unchanged (no
source, size or bias moved; prop_settle_pct moved by 0.23 points at ss,
not separated), the carry kicks are as small as before or smaller
(within 0.03 LSB), and both rows are met at every corner. Every window of both toggles
alternates within 20 % of one LSB at tt and ff; at ss two windows of
31 <-> 32 (-20.5 and -19.1 %, the first -11.0 %) and all three of
63 <-> 64 (-20.4 -24.2 -23.4 %) read 19 to 24 % short: **RV-16's 20 %
is not met at ss.**

Before, at the bench's own T/100 step (tt): `DAC_NETLIST=build/dev/before.spice
DAMLOCK_SPICE_JOBS=1 tclsh benches/dev/carry_toggle.tcl tt 51 1.0918e5
8.333e-12 before_t100 "32 64" 4` (9275f8b's DAC, from `git show
9275f8b:ip/dco_dac.spice`): 31 <-> 32 windows +2.128 -0.147 +2.203
-0.210 ps, departures +18.9 +22.8 +26.1 %; 63 <-> 64 +2.052 -0.109
+2.064 -0.148 ps, +13.3 +13.9 +16.0 %. Before and after at tt:
carry_alt_31_pct +26.1 to -10.3 %, carry_alt_63_pct +16.0 to -15.1 %.
Not run before at ss and ff.

A toggle without a carry, for the DCO's own share:
`DAMLOCK_SPICE_JOBS=1 tclsh benches/dev/carry_toggle.tcl tt 51 1.0918e5
8.333e-12 ref33_t100 "33" 4` at fc86a36 (32 <-> 33, fine0 alone, whose
charge the DAC alone puts within 0.2 I_u ns of an ideal step's): windows
+1.858 +0.154 +1.867 +0.141 ps, departures -11.0 -10.5 -9.8 %. So the
31 <-> 32 toggle (-10.3 -9.6 -8.6 % at tt) now alternates as a toggle of
one bit does; the -10 % that both read is the DCO's, not the carry's
(the ring's supply node and the line follow a code change over about a
nanosecond, and a window's phase reads against the held codes' static
difference). 63 <-> 64 reads 5 points below 31 <-> 32 at tt and ff (and
4 to 5 below the plain toggle at tt): the hand-over from the six binary
bits to select 1, not separated further here.

The same at ss: `DAMLOCK_SPICE_JOBS=1 tclsh benches/dev/carry_toggle.tcl
ss 58 73342.93 8.6409e-12 ref33_ss "33" 4` (band 58, the ss bench's
fine gain and T/100): windows +1.227 +0.162 +1.215 +0.172 ps,
departures -16.8 -17.7 -18.4 %. At ss the DCO's own response to a code
change takes 17 to 18 points of the 20; 31 <-> 32 reads within 3 points
of it after its first window, and 63 <-> 64 3 to 6 points below it. The
miss at ss is thus mostly the DCO's response (the ring and the line at
the slow corner, hot), which no change of the DAC's switching moves; the
63 <-> 64 hand-over's few points decide it. Not done: separating that
response (vtop, vbpl and vdump saved on the toggle runs) and deciding
whether the criterion should read against a toggle without a carry.

## Proposed row

The figures are not rows of the specification's table. If the project
holds them as a row of its own, signoff/damlock.toml would take the
lines below; at fc86a36 the row is met at tt (15.1 %) and ff (16.3 %)
and missed at ss (24.2 %), so it would also need a line on
signoff/pending until the ss miss is closed:

    [[spec]]
    name = "carry_alt_pct"
    about = "DCO phase with the fine code toggled once a reference period 31/32 and 63/64, against the lower code held: how far each 20 ns window's alternation departs from one fine LSB's phase, the worst window (RV-16) (transistors)"
    figure = "dac.carry_alt_pct"
    max = 20
    unit = "%"

## Not run

- The dco bench: the change adds three nfet drain junctions and gate
  overlaps (about 1 fF) to vtop, which carries 2 pF and is fed by
  currents, and moves no static current; the dac bench's band and fine
  gain at tt, ss and ff came out as before.
- The loop and model benches (the loop's wander with the sigma-delta
  dithering across a carry, RV-15) and the dac bench at the temperature
  ends.
- The toggles at ss and ff outside the bench, the halving at ss and ff,
  and the DAC-alone deck at ss and ff (the dummy's charge against the
  pfet switch's across the corners is read only through the bench's
  figures).
- Mismatch: the dummies' charge against the switches' under the kit's
  mismatch was not run.
