# cml2cmos: at slow and cold the input pair had no headroom

All figures are from the schematic (no layout is drawn yet).

## What failed

`signoff sim signoff/damlock.toml cmldiv --samples 0 --corner ss --at temp=-40`
at b06f6b0 (ss, 1.71 V, -40 C): the swept fmax through the converter
reached only 2.739 GHz, and the chain run failed with "only 0 fb edges
after 4e-08 s": the CML self-oscillated at 1.067 GHz with cp 1.520 to
1.653 V and cn 1.519 to 1.654 V (about 0.13 V a side, read from
cmldiv_selfosc_chain.txt in the run folder), and cml2cmos's output stayed
at 0 V. No count, no prediction. (The same divider divides to 3.43 GHz
there once the converter follows it, below.)

## Cause

The lvt input pair took its gates straight from the CML (common mode 0.12
to 0.32 V below VDD), so its sources sat 0.6 to 0.9 V above ground, while
the self-biased PMOS diode above it (pfet W=3 L=0.15 at 30 uA) drops 1.03 V
at ss, -40 C. `tclsh benches/cml2cmos_char.tcl ss -40 old.spice`, with
old.spice from `git show b06f6b0:ip/cml2cmos.spice`, inputs at VDD - 0.2 V:
tail node s 0.616 V, diode node x 0.676 V, so the pair had 0.06 V of
drain-source and no gain. In hold the common mode is higher still
(1.587 V), so it was worse. At tt, -40 C the same figure is 0.07 V
(`tclsh benches/cml2cmos_char.tcl tt -40 old.spice`).

No DC-coupled version of this stage fits at 1.71 V: the PMOS diode alone
takes over 1 V cold, and the pair's source cannot sit below the CML's
common mode less one lvt gate-source drop. A wider or lvt PMOS diode
leaves too little margin. Source followers in front of the pair take a
second gate-source drop, and then the tail leaves saturation at ss,
-40 C. These were tried in decks that are not kept, so they have no
figures here.

## Fix

The pair's gates are AC-coupled: a 4x4 um MIM (about 34 fF) from each CML
output, and res_high_po w=0.35 l=60 (about 61 kOhm) to vg = 0.65 VDD, made
by a res_xhigh_po divider (420 kOhm, 4.3 uA). The pair's bias no longer
depends on the CML's level. The tail and the PMOS diode both keep room at
every corner. Stage 2 and the inverters are unchanged. The coupling's time
constant is 1.7 to 3.1 ns, which puts its corner 4x below the lowest CML
output in use (0.4 GHz). The differential level left by the stopped divider
at the start of hold fades within about 10 ns. The bench's chain check
starts at 40 ns and finds 12 CML periods in every fb period at every
corner.

Bias points and input capacitance (each side, 1.5 GHz, inputs driven in
antiphase), `tclsh benches/cml2cmos_char.tcl CORNER TEMP [old.spice]`:

| corner | pair vds before | after | tail node after | tail uA | C inp / inn before, fF | after, fF |
|---|---|---|---|---|---|---|
| tt 25 | 0.125 | 0.489 | 0.412 | 56 | 4.71 / 2.94 | 4.34 / 3.68 |
| tt -40 | 0.071 | 0.427 | 0.390 | 43 | 4.41 / 2.82 | 4.31 / 3.69 |
| tt 125 | 0.215 | 0.585 | 0.433 | 79 | 4.48 / 2.94 | 4.35 / 3.67 |
| ss -40 | 0.060 | 0.384 | 0.297 | 34 | 3.89 / 2.91 | 3.89 / 3.94 |
| ss 125 | 0.213 | 0.557 | 0.340 | 61 | 3.62 / 3.10 | 3.92 / 3.92 |
| ff -40 | 0.085 | 0.466 | 0.494 | 57 | 4.90 / 2.68 | 4.99 / 3.27 |
| ff 125 | 0.210 | 0.596 | 0.534 | 107 | 5.10 / 2.65 | 4.98 / 3.25 |

The load on the CML stays about the same. At tt the two sides sum to
8.0 fF against 7.7 fF before, and the two sides are now more alike. The
converter's current at balance is unchanged: 79 to 308 uA after, against
79 to 311 uA before, from ss -40 C to ff 125 C. The tail follows the bias
cell's unit, which spans 2.8 to 9 uA over this range.

## A second failure on the way: res_xhigh_po with no current

The first form of the fix used res_xhigh_po w=0.35 l=14 as the gate
resistors (at 2587fbc). `signoff sim signoff/damlock.toml cmldiv --samples 0
--corner tt --at temp=-40` then "had not finished after 20 minutes". The
chain deck's operating point (gmin and source stepping fail, as they do for
every chain deck, then the transient operating point) never ended. Deck by
deck, the same deck finishes in 10 to 14 s with res_high_po gate resistors,
with an ideal resistor in their place, or with the old converter, and the
other six corner-temperature pairs finished either way. res_xhigh_po's body
is a voltage-dependent expression, and with no current through it, it
stalls the solver here. res_high_po is a plain resistor model. The
divider's res_xhigh_po resistors carry current and are kept.

## After: the cmldiv bench

`signoff sim signoff/damlock.toml cmldiv --samples 0 --corner tt,ss,ff`
runs every pair below in one command (with k refit, below):

| corner | f_osc GHz | fmax GHz | C | predict_err % | CML mA | chain |
|---|---|---|---|---|---|---|
| tt 25 | 1.2281 | 4.0687 | 131 | 0.01 | 0.307 | divides by 12 |
| tt -40 | 1.2281 | 3.9531 | 131 | 2.91 | 0.242 | divides by 12 |
| tt 125 | 1.1812 | 4.1555 | 126 | 5.84 | 0.422 | divides by 12 |
| ss 125 (locked) | 1.0406 | 3.4328 | 111 | 0.42 | 0.334 | divides by 12 |
| ss -40 | 1.0688 | 3.4328 | 114 | 3.13 | 0.224 | divides by 12 |
| ff -40 (locked) | 1.4250 | 4.8781 | 152 | 3.24 | 0.314 | divides by 12 |
| ff 125 | 1.3781 | 5.1383 | 147 | 11.16 | 0.567 | divides by 12 |

f_osc is the count's figure (12 C 50 MHz / 64). "Divides by 12" means the
chain run found exactly 12 CML periods in every fb period after 40 ns, and
one converter edge per CML period. selfosc_predict, cml_fmax and
cml_current are met. The error at ff, 125 C (11.2 %) comes from the
divider's own fmax / f_osc ratio there, not from the converter.

The chain's margin: a sine pair at 1.3 x f_osc, 0.7 x the self-oscillation's
swing a side (from the chain run's waveform), common mode as in hold,
behind 2.7 kOhm:
`tclsh benches/cml2cmos_char.tcl CORNER TEMP [NETLIST] F_GHZ APP_V OFS_V`.

| corner | F GHz | app V | after: divides, duty % | before |
|---|---|---|---|---|
| tt 25 | 1.606 | 0.141 | yes, 53.3 | yes, 44.4 |
| tt -40 | 1.601 | 0.104 | yes, 54.7 | no fb edge |
| tt 125 | 1.546 | 0.212 | yes, 52.0 | yes, 46.0 |
| ss -40 | 1.400 | 0.0875 | yes, 55.6 | no fb edge |
| ss 125 | 1.353 | 0.176 | yes, 50.4 | yes, 42.2 |
| ff -40 | 1.856 | 0.123 | yes, 54.0 | yes, 51.2 |
| ff 125 | 1.800 | 0.255 | yes, 53.2 | yes, 49.3 |

At 2.0 GHz with the same swings the new converter still divides at ff
-40 C (duty 54.4 %) and at ss -40 C (duty 64.6 %).

## k

`make fit-k` on this converter gives k = 1.6550 (before 1.6586). The
stored K_RESET is unchanged at 106 (1.6562). The tail sweep's residuals
are +10.24 to -7.05 %.

## Not run

The mismatch row (selfosc_predict_mismatch, 20 samples) was not run, nor
were the loop, model and dco benches with the new converter. The old
converter was run in the cmldiv bench only at ss, -40 C. The converter is
not drawn; the MIM's bottom plate and the wiring to the gates will add
load on its internal nodes once it is.
