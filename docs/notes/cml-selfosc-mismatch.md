# cml_latch: the self-oscillation spread five times more than fmax

All figures here are from the schematic (the kit's models and its
mismatch, no layout extracted).

## What failed

The mode choice predicts the CML divider's fmax from its counted
self-oscillation, fmax_pred = k x 2 x f_osc, with k fitted at tt
(benches/fit_k.tcl, rtl/damlock_k.svh). Over 20 mismatch samples at tt
(`signoff sim signoff/damlock.toml cmldiv --corner tt --samples 20`, the
latch of commit b99754d) f_osc ran from 0.975 to 1.341 GHz (sigma 0.10
GHz, 8 %) while fmax ran from 3.90 to 4.13 GHz (sigma 1.4 %): the
prediction error reached 19.48 % at sample 12, and 2 of the 20 samples
were over the 15 % limit of selfosc_predict_mismatch. The run CI made
on an earlier commit of the same latch gave 21.9 % at sample 10.

## Cause

In hold both clock gates of a latch sit at V_b, so the latch runs as one
stage of a two-stage ring, and its frequency follows how the tail splits
between the tracking pair (XMD) and the latching pair (XMX). Only the
clock pair (XMC1, XMC2) sets that split, and at W=4 L=0.15 a millivolt of
threshold mismatch between them moved it a lot. Driven, the same pair
acts as a switch and its mismatch hardly moves fmax. So f_osc and fmax
answer to different devices, and k cannot follow a sample.

The sensitivities, one device at a time at +-1 sigma of the kit's
mismatch, summed in squares over the counted instances
(`CML_SENS_FMAX=1 tclsh benches/cml_sens.tcl`, tt; a linear estimate,
not a Monte Carlo):

| device | f_osc, % a sigma, before | share | after | share |
|---|---|---|---|---|
| clock pair XMC1 (tracking side) | -4.25 | 99.4 % | -0.34 | 27 % |
| clock pair XMC2 (latching side) | (in XMC1's figure: one pair) | | +0.51 | 61 % |
| loads XRL | -0.31 | 0.5 % | -0.09 | 3.5 % |
| tracking pair XMD | -0.12 | 0.1 % | -0.06 | 1.8 % |
| tail XMT | -0.04 | 0.0 % | -0.11 | 2.6 % |
| V_b divider XRV1 | +0.01 | 0.0 % | +0.15 | 2.5 % |
| sigma(f_osc), estimate | 8.54 % | | 0.92 % | |
| sigma(fmax), estimate | 0.72 % | | 0.46 % | |

(Before, the script varied XMC1 alone against its equal partner, so its
figure is the whole pair's.)

## Fix (ip/cml_latch.spice, ip/cml_div2.spice)

- Clock pair long and unequal: lvt L=0.5, tracking side W=1.8, latching
  side W=1.2. At L=0.5 the overdrive is about three times larger, so a
  millivolt moves the split about a third as much; with the tracking
  pair taking about 0.6 of the tail in hold the ring runs nearly linear
  and the frequency moves about a third as much again for the same split
  error. Both gates together load each clock net as the old pair did
  within 1 fF.
- Tracking pair weak (lvt W=2, L=0.3) and loads higher (res_high_po
  l=5.6, about 3.2 kOhm) to bring the frequency back down after the
  change, while a driven clock still divides above 2.4 GHz at ss.
- V_b at about 0.8 VDD from a res_xhigh_po divider (w=0.7, l=5.27 and
  27.83) in cml_div2, so the tail node stays near 0.24 V at ss and 125 C;
  a pfet equaliser with its own hold inverter.
- The chain deck in benches/cmldiv.tcl carries `.options rshunt=1e9`
  (1 GOhm from every node to ground). With the new latch the chain's
  operating point at tt and -40 C failed Newton, gmin and source
  stepping with no shunt, and the transient operating point that
  ngspice falls back to ran until signoff's 20-minute limit (`signoff
  sim signoff/damlock.toml cmldiv --corner tt --at temp=-40`). With 1
  TOhm the same happened at ff and 125 C (`signoff sim
  signoff/damlock.toml cmldiv --corner tt,ss,ff -j 2 --samples 0`). With
  1 GOhm the operating point was found at all nine corner and
  temperature pairs and the 20 samples at tt (the chain decks of those
  runs, operating point only, under signoff's ngspice settings). The
  shunt draws at most 1.9 nA a node. It is a simulator aid, not a
  circuit fix: the node without a DC path was not found (RV-11 in
  docs/design-review.md). The shunt has since been replaced by a stated
  state of the TSPC cells' dynamic nodes (docs/notes/cmldiv-chain-op.md).

## After

k refit on this latch and the AC-coupled converter (`make fit-k`, tt, tail
swept +-30 %): k = 1.4576, stored 93/64 = 1.4531; residuals +0.65 to
-1.38 % (they were +10.2 to -7.1 % before).

At the corners and temperature ends (`signoff sim signoff/damlock.toml
cmldiv --corner tt,ss,ff -j 2 --samples 0`, made with the chain deck's
earlier 1 TOhm shunt; ff at 125 C, where that run timed out, from `signoff
sim signoff/damlock.toml cmldiv --corner ff --at temp=125 --samples 0`
with 1 GOhm). The corners' own temperatures are the locked ones (ss at
125 C, ff at -40 C):

| corner, temperature | fmax, GHz | tail, mA | f_osc, GHz | C | predict_err, % |
|---|---|---|---|---|---|
| tt, 25 C | 3.231 | 0.300 | 1.116 | 119 | 0.37 |
| tt, -40 C | 3.317 | 0.239 | 1.163 | 124 | 1.85 |
| tt, 125 C | 2.941 | 0.385 | 1.013 | 108 | 0.04 |
| ss, -40 C | 2.797 | 0.200 | 1.003 | 107 | 4.24 |
| ss, 125 C | 2.508 | 0.303 | 0.891 | 95 | 3.21 |
| ff, -40 C | 4.040 | 0.310 | 1.359 | 145 | 2.21 |
| ff, 125 C | 3.375 | 0.504 | 1.163 | 124 | 0.10 |

selfosc_predict is at most 4.24 % (limit 15; 11.16 % before, at ff 125
C); cml_fmax at ss 2.51 GHz (at least 1.8), cml_current at most 0.31 mA
at the three corners (at most 0.6).

Over 20 mismatch samples at tt (`signoff sim signoff/damlock.toml
cmldiv --corner tt --samples 20 -j 4`, with the 1 TOhm shunt): f_osc
1.0875 to 1.125 GHz (sigma 10.5 MHz, 0.94 %, against the 0.92 % the
sensitivities estimate), fmax 3.202 to 3.259 GHz (sigma 0.7 %), the
count 116 to 120, and the prediction error 0.31 to 2.16 % (worst at
sample 17): selfosc_predict_mismatch met with a margin of about 13
points (19.48 % before).

## Cost

fmax fell: at ss 1.71 V 125 C from 3.43 to 2.51 GHz, still above the 2.4
GHz that DR-4 asks of the divider. The tail current is unchanged
(30 units).
