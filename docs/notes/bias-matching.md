# bias: the user mirrors did not match

All figures are from the schematic with estimated wire loads.

## What failed

`signoff sim signoff/damlock.toml cmldiv --corner tt --samples 10`, run on
the netlist of commit cde2719 (the bench and every cell it simulates as
they were there): the CML divider's supply current over the 10 mismatch
samples spread from 0.258 to 0.373 mA (-18.7 % to +17.6 % about the
nominal 0.317 mA; sigma/mean 12.6 %), and the prediction error reached
11.6 % against its 15 % row. Each sample, before (k = 107/64) and after
the fix (k = 106/64; the "after" command is the same one on the present
netlist):

| sample | before: current, mA | fmax, GHz | f_osc, GHz | error, % | after: current, mA | fmax, GHz | f_osc, GHz | error, % |
|---|---|---|---|---|---|---|---|---|
| nominal | 0.3169 | 4.069 | 1.2188 | 0.16 | 0.3075 | 4.040 | 1.2188 | 0.07 |
| 1 | 0.3551 | 4.242 | 1.2000 | 5.41 | 0.3074 | 4.040 | 1.3406 | 9.93 |
| 2 | 0.3341 | 4.127 | 1.2937 | 4.83 | 0.3075 | 4.069 | 1.2844 | 4.57 |
| 3 | 0.3523 | 4.155 | 1.1906 | 4.19 | 0.3054 | 3.982 | 1.2563 | 4.50 |
| 4 | 0.2605 | 3.722 | 0.9844 | 11.56 | 0.3089 | 4.040 | 1.1625 | 4.68 |
| 5 | 0.2578 | 3.722 | 1.1438 | 2.76 | 0.3064 | 4.011 | 1.2469 | 2.98 |
| 6 | 0.3347 | 4.213 | 1.3781 | 9.37 | 0.3176 | 4.098 | 1.1531 | 6.78 |
| 7 | 0.3453 | 4.213 | 1.1812 | 6.25 | 0.3128 | 4.011 | 1.1344 | 6.32 |
| 8 | 0.2945 | 3.924 | 1.2656 | 7.84 | 0.3088 | 4.069 | 1.1812 | 3.83 |
| 9 | 0.2985 | 3.953 | 1.2188 | 3.09 | 0.3160 | 4.069 | 1.1906 | 3.07 |
| 10 | 0.3726 | 4.300 | 1.1906 | 7.42 | 0.3029 | 3.924 | 1.2375 | 4.46 |

After: current 0.303 to 0.318 mA (-1.5 % to +3.3 % about the nominal),
sigma/mean 1.52 %; worst prediction error 9.93 % (sample 1), mean 5.1 %
(before 6.3 %).

## Cause

Two faults, both in the mismatch the copies saw.

1. The bias cell's reference and core were single small devices: the vbn
   diode MN1 nfet W=1 L=1 (1 um2), MN2 four such units, the pfet mirror
   MP3/MP4 W=2 L=1 (2 um2), RB res_xhigh_po w=1 l=8.8, all near 5 uA.
   In a beta multiplier a device's threshold error moves the current by
   more than a plain mirror's gm/I, because it also moves the voltage on
   RB. Sensitivities of the CML tail's copy, from a development deck
   (the bias cell, the users' mirrors as loads at their drain voltages, a
   1 mV source in series with each gate in turn, operating point at tt):

   | device | area | sigma(VT) (kit) | sensitivity | share of sigma(I)/I |
   |---|---|---|---|---|
   | MN1 (vbn diode) | 1 um2 | 4.52 mV | 2.20 %/mV | 9.9 % |
   | MN2 | 4 um2 | 2.26 mV (4.52 as simulated, see 2) | 1.32 %/mV | 3.0 % (6.0 %) |
   | MP3 | 2 um2 | 4.14 mV | 1.70 %/mV | 7.0 % |
   | MP4 | 2 um2 | 4.14 mV | 1.71 %/mV | 7.1 % |
   | RB | 8.8 um2 | 1.56 % | 1.48 % per % | 2.3 % |
   | CML tail | 30 um2 | 0.83 mV (4.52 as simulated) | 0.92 %/mV | 0.8 % (4.2 %) |
   | sum in squares | | | | 14.6 % (16.0 %) |

2. Every user mirror was written as m parallel units without `mult`. The
   kit's mismatch term divides by sqrt(W*L*mult), not by m, so a 30-unit
   tail was simulated with one unit's sigma(VT) (4.52 mV instead of
   0.83 mV): pessimistic, but it hid nothing the first fault did not
   dwarf. The kit's own schematic symbols write `mult=@mult m=@mult`.

A development Monte Carlo of the same deck (operating point, tt,
MC_MM_SWITCH=1, seeds 1 to 100) gave sigma/mean of the CML tail copy
15.6 % as the copies were written (14.8 % with mult on the copies),
cml2cmos 15.1 %, DCO header 15.5 %, DAC 12.0 %, against the 3 % budget.

## Kit figures used

From $PDK_ROOT/sky130A/libs.tech/combined: continuous/models_global.spice
gives sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-3 and
sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-3 (V*um), used in
continuous/models_fet.spice as one device's sigma(VT) = sw_mm_vth0 /
sqrt(l*w*mult) (so Pelgrom's pair figure A_VT is sqrt 2 times that:
4.75 mV*um nfet, 8.28 mV*um pfet); nfet_01v8 multiplies it by the delvto
geometry factor (0.064/L+0.992)(0.245/W+0.965)(0.056/(W*L)+0.999), 1.348
at W=1 L=1 and 0.98 at W=20 L=5. The kit carries no beta mismatch (its
deltox mismatch term is commented out), so A_beta = 0 in every figure
here. res_xhigh_po body: sigma(R)/R = sw_mm_sky130_fd_pr__res_xhigh_po
(4.64e-2) / sqrt(w*l*mult) (continuous/models_resistors.spice).

## Fix

The core runs at 20 uA a branch on large devices; a separate reference
diode MNR of 16 copies of the users' unit (nfet W=1 L=1, 80 uA, fed by
MP5 = 4 x MP3) makes vbn, so the sensitive core devices need not be the
users' unit. The users' unit and every user mirror's count stay as they
were (the CML tail's node sits near 0.29 V at ss, so a longer unit would
leave saturation; a wider one would load the tail node), and every
parallel array now carries mult = m. Sensitivities and shares of the CML
tail's current at tt (same development deck):

| device | size | area | current | gm/I | sigma(VT) | sensitivity | share |
|---|---|---|---|---|---|---|---|
| MN1 | nfet W=20 L=5 | 100 um2 | 20 uA | 9.9/V | 0.33 mV | 1.52 %/mV | 0.50 % |
| MN2 | nfet W=20 L=5, m=4 | 400 um2 | 20 uA | 16.7/V | 0.16 mV | 1.52 %/mV | 0.25 % |
| RB | res_xhigh_po w=14 l=30 | 420 um2 | 20 uA | | 0.23 % | 1.57 % per % | 0.36 % |
| MP3 | pfet W=30 L=5 | 150 um2 | 20 uA | 6.2/V | 0.48 mV | 1.57 %/mV | 0.75 % |
| MP4 | pfet W=30 L=5 | 150 um2 | 20 uA | 6.2/V | 0.48 mV | 0.96 %/mV | 0.46 % |
| MP5 | pfet W=30 L=5, m=4 | 600 um2 | 80 uA | 6.2/V | 0.24 mV | 0.62 %/mV | 0.15 % |
| MNR | nfet W=1 L=1, m=16 | 16 um2 | 80 uA | 9.2/V | 1.13 mV | 0.91 %/mV | 1.02 % |
| bias cell | | | | | | | 1.51 % |
| CML tail XMT | nfet W=1 L=1, m=30 | 30 um2 | 0.14 mA | 9.2/V | 0.83 mV | 0.92 %/mV | 0.76 % |
| cml2cmos XMT | nfet W=1 L=1, m=12 | 12 um2 | 59 uA | 9.2/V | 1.31 mV | 0.92 %/mV | 1.20 % |
| dco XMLN | nfet W=1 L=1, m=32 | 32 um2 | 0.16 mA | 9.2/V | 0.80 mV | 0.92 %/mV | 0.74 % |
| dco XMLP | pfet W=2 L=1, m=32 | 64 um2 | 0.16 mA | 7.3/V | 0.73 mV | 0.73 %/mV | 0.53 % |
| dco XMH | pfet W=2 L=1, m=244 | 488 um2 | 1.14 mA | 7.3/V | 0.27 mV | 0.73 %/mV | 0.19 % |

Sum in squares: CML tail 1.69 %, cml2cmos tail 1.93 %, DCO header
1.75 %, DAC output 1.47 %. The development Monte Carlo (100 seeds, as
above) gave 1.60 %, 2.09 %, 1.60 % and 1.26 %; the cmldiv bench's 10
samples gave 1.52 % on the divider's supply (two tails and the V_b
divider). The DAC's unit sources carry mult = m as well (unit pfet
W=0.42 L=10, 2.9 mV, 16 % of one unit); its segments' DNL under mismatch
was not assessed.

Other changes in the cell: MS2, the start-up's sense, now watches n1
instead of vbn (vbn, driven by the larger MP5, rose first and released
the kick while the core's 4 pF on n1 was still low, and the core then
crawled up: 1.5 us at tt), and MS3 is W=0.42 L=0.6 (L=1 kicked the
core's 5 pF too slowly at ss); MD3 clamps n1 in power-down.

## Effects, and what was kept

- Currents (development deck, operating point, copies at their drain
  voltages; old -> new): CML tail copy 139.2 -> 138.6 uA at tt,
  151.1 -> 152.2 at ss, 135.1 -> 138.7 at ff; DCO header 1142 -> 1137,
  1236 -> 1245, 1116 -> 1145 uA; cml2cmos 59.1 -> 58.8 uA at tt; DAC
  81.9 -> 81.6 uA at tt.
- In the cmldiv bench the divider's current at tt fell 3.0 % (0.3169 ->
  0.3075 mA) and fmax 0.7 % (4.069 -> 4.040 GHz): the old reference's
  5 uA diode let the tails' kick-back pump vbn up by 2.8 mV while dividing
  (mean 0.7967 V against 0.7939 V at the operating point, in a copy of
  the bench's 1.2 GHz deck that also wrote vbn); the 80 uA diode holds it
  (0.7934 V in both).
- `signoff sim signoff/damlock.toml cmldiv --corner ss,ff --samples 0`:
  ss fmax 3.433 GHz (row 1.8, budget 2.4), current 0.334 mA (row 0.6,
  budget 0.55), f_osc 1.031 GHz, prediction error 0.49 %; ff fmax
  4.820 GHz, 0.314 mA, f_osc 1.406 GHz, error 3.36 %. Nominal tt: error
  0.07 %. The tails are unchanged, so the tail node's load is too.
- `make fit-k`: k = 1.6586 (K_RESET 106, 1.6562 as stored; was 1.6752,
  107); residuals +10.50 % at tail 0.7 to -6.94 % at 1.3. Every "after"
  figure above was run with this k.
- DCO at the codes dco::find_codes found for 1.2 GHz with the old cell
  (development run of benches/lib/dco.tcl's deck as the working tree had
  it, damlock_core's dco_taps on the taps; tt band 51 fine 453, ss 55/502,
  ff 43/486; one segment, step T/55): tt 1.1995 -> 1.1912 GHz (-0.69 %),
  ss 1.2032 -> 1.2071 (+0.32 %), ff 1.1988 -> 1.2125 GHz (+1.15 %).
- `signoff sim signoff/damlock.toml dco --corner tt,ss,ff` (the bench as
  the working tree had it, with the core's tap loads): f_low / f_high
  0.559 / 1.646 GHz at tt, 0.480 / 1.546 at ss, 0.695 / 1.824 at ff;
  overlap 263 / 111 / 438 %.
- Start-up: see bias-bench-results.md (at most 0.45 us with 0.5 pF, and
  0.48 us for the DCO header with the users' mirrors as loads).
- Bias power 0.21 / 0.22 / 0.23 mW at tt / ss / ff (was 0.02 mW), within
  the bias cell's 0.3 mW budget.

## Not fixed, not run

- The prediction error's spread is now the self-oscillation's own:
  f_osc sigma/mean 5.4 % over the 10 samples while the current's is
  1.5 %. Candidates, not separated yet: the latch's lvt pairs at minimum
  length (clock and tracking pairs W=4 L=0.15, sigma(VT) 7.0 mV each from
  sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt 5.456e-3; latching pair W=16,
  3.5 mV) and the loads (res_high_po w=0.69 l=4.56, sigma(R)/R 1.2 %).
- Not run after the change: the loop bench, cml2cmos's and the chain's
  own benches beyond cmldiv, duty_mismatch (its bench is not built), the
  DCO at mismatch samples.
- Development decks (start-up, Monte Carlo, sensitivities, DCO at fixed
  codes) are not in the repository; each is described where its figure
  stands.

Later: the DCO's local line moved from vbn to the bias cell's new
temperature-compensated line vbp; its header's sigma(I)/I is now 2.3 to
2.6 % (docs/notes/dco-header-tc.md). vbn and its users are unchanged.
