# bias: results of the development decks (schematic)

Development decks (not in the repository), each one ngspice transient of
5 us from the kit's corner models, method trap:
- note deck: the bias cell, en from a PWL behind 1 kOhm (100 ps edges)
  rising at 100 ns, falling at 2.1 us, rising again at 3.1 us; 0.5 pF on
  each of vbn and vbp (user gates and wire, assumed; a second run with
  2 pF); a test nfet of the users' unit (W 1 / L 1, source VSS) on vbn
  and a test pfet of vbp's unit (source VDD) on vbp, drains at 0.9 V.
- users deck: the same enable; on vbn the users' own mirrors as the cells
  write them (two CML tails, 30 units each, drains at 0.35 V; cml2cmos's
  tail, 12 units, at 0.8 V; the DCO's local line, XMLN 32 units into the
  XMLP diode, 32 pfet units, which carries the header, 244 units, and the
  DAC's 1023 + 800 unit sources, all at 1.3 V), 30 fF of wire on vbn and
  vbp.
"Within 5 %" is the time from the enable after which the current stays
within 5 % of its value at 2.1 us (at 5 us for the second enable).

Present cell (core 20 uA a branch, reference MNR 16 units; test pfet
W 30 / L 5, vbp's unit; docs/notes/bias-matching.md):

| corner | test nfet | test pfet | bias power | within 5 % (0.5 pF) | (2 pF) | users deck: CML tail | DCO header |
|---|---|---|---|---|---|---|---|
| tt 1.80 V 25 C | 4.95 uA | 19.6 uA | 0.211 mW | 430 ns | 508 ns | 366 ns | 270 ns (416 ns second enable) |
| ss 1.71 V 125 C | 5.45 uA | 21.6 uA | 0.222 mW | 389 ns | 513 ns | 313 ns | 477 ns |
| ff 1.89 V -40 C | 4.95 uA | 19.7 uA | 0.226 mW | 447 ns | 515 ns | 363 ns | 411 ns |

First cut (core 5 uA a branch, vbn made by the W 1 / L 1 diode; test
pfet W 2 / L 1), the same note deck and users deck:

| corner | test nfet | test pfet | bias power | within 5 % (0.5 pF) | (2 pF) | users deck: CML tail | DCO header |
|---|---|---|---|---|---|---|---|
| tt | 4.97 uA | 4.90 uA | 19.0 uW | 293 ns | 804 ns | 116 ns | 338 ns |
| ss | 5.41 uA | 5.35 uA | 19.2 uW | 311 ns | 699 ns | 244 ns | 424 ns |
| ff | 4.83 uA | 4.77 uA | 20.0 uW | 249 ns | not run | 134 ns | 274 ns |

Bias power is the supply current less the test pfet's current (the first
cut's rows as first measured; a rerun of the note deck gave 20.7, 17.6
and 20.3 uW and the same start-up times within 2 ns). With en = 0 the
test devices carry about 1 pA (tt, ff) and 20 pA (ss) in an operating
point; in trap transients the users deck shows a few uA of spurious
drain current on the off tails (gear gives 10 pA), a numerical artefact
of the integration, not a leak. The second enable starts as the first
one does.

Not run: mismatch samples of the start-up, a slow supply ramp with en
high, loads above 2 pF.
