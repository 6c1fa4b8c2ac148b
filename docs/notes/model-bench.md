# model bench: the model's figures measured at each corner

The bench `model` (benches/model.tcl, its decks and run pool in
benches/lib/model.tcl, its measurements in benches/model_measure.py with
tests in tests/test_model_measure.py) measures on transistors, at the
corner signoff gives it, every figure the loop model's figures file holds,
writes `$SIGNOFF_DIR/figures.toml` with the run that made each figure
beside it, runs `python3 -m model figures.toml` and prints the model's
figures (coldstart_us, relock_us, ...) after its own. Schematic with the
core's estimated wire loads; the model's figures are model figures.

Runs: `signoff sim signoff/damlock.toml model --corner tt`, then `--corner
ss` and `--corner ff`, one at a time, each with other ngspice runs
on the machine beside it. Model: model/ as of commit fbf0a4c (the branch's
base, 03fab9c).

## Measured figures against model/corners/*.toml

The corner files in model/corners/ are typed in from other benches' notes,
with the dividers' delay and the control delay assumed (0.5 ns each); the
bench's values replace them at its own runs.

| figure | tt file | tt bench | ss file | ss bench | ff file | ff bench |
|---|---|---|---|---|---|---|
| band 0, fine 0 (GHz) | 0.562 | 0.554 | 0.479 | 0.468 | 0.686 | 0.688 |
| band 63, fine 1023 (GHz) | 1.667 | 1.623 | 1.552 | 1.513 | 1.812 | 1.804 |
| largest band step (% of f) | 2.70 | 2.62 | 3.22 | 3.09 | 2.16 | 2.11 |
| smallest overlap (% of a step) | 250 | 259 | 96 | 85 | 430 | 435 |
| band nearest 1.2 GHz | 51 | 52 | 55 | 56 | 43 | 43 |
| start drift of the sweep's reference (%) | - | 1.13 | - | 2.83 | - | 0.76 |
| prop. step, gears 00/01/10/11 (ppm) | 124/1240/12400/24800 | 110/1076/10611/21136 | 89/890/8900/17800 | 49/467/4252/8370 | 153/1530/15300/30600 | 141/1425/14176/28312 |
| control delay (ns) | 0.5 assumed | 2.20 | 0.5 assumed | 5.16 | 0.5 assumed | 1.39 |
| dividers' delay (ns) | 0.5 assumed | 1.006 | 0.5 assumed | 1.256 | 0.5 assumed | 0.798 |
| detector offset (ps) | -44.2 | -44.0 | -68.6 | -63.4 | -1.6 | -29.8 |
| decision delay (ns) | 0.63 | 0.631 | 0.84 | 0.844 | 0.47 | 0.469 |
| f_osc (GHz) | 1.2188 | 1.2173 | 1.030 | 1.0304 | 1.397 | 1.4054 |
| coldstart_us (model) | 30.66 | 29.72 | 29.64 | 31.74 | 29.46 | 29.54 |
| relock_us (model) | 19.16 | 12.3 | 16.36 | inf (3 runs unlocked) | 19.9 | 14.24 |

The files' model figures are docs/model.md's (`python3 -m model
model/corners/CORNER.toml`); the bench's are its own printed lines.

## What the bench found

- **The dividers' delay is 0.8 to 1.26 ns, not 0.5** (tt 1.006, ss
  1.256, ff 0.798). t1 to fb at the detector at tt: CML /2 94 ps,
  cml2cmos 270 ps, clkmux 77 ps, TSPC /2 211 ps, div456 354 ps. It enters REALIGN's phase
  (docs/notes/model-realign-relock.md), and relock_us moved with it.
- **The control delay is 2 to 5 ns, not 0.5.** The proportional step goes
  through the DAC into vtop, whose 2 pF and the ring's resistance make a
  pole (ip/dco.spice: near 80 MHz at tt); the delay is the one that gives
  the measured phase at the next reference edge (fitted 8 to 20 ns after
  the step): 2.20 ns at tt, 5.16 at ss, 1.39 at ff. At ss the DCO is
  still creeping there (the slope grows by ctrl_settle_pct, 9.5 %, across
  the fit; 1.9 % at tt, 0.8 % at ff).
- **At ss the proportional step is slow.** Read 8 to 21 ns after up rises
  from rest, gear 00 gives 49 ppm where the dco bench, reading f(up) and
  f(dn) held for 27 ns and more, gave 89 ppm. A development deck (the
  bench's gear-11 pair at band 56 with up or dn held 70 ns after rest,
  ss; not committed) showed the step's
  slope rising all the while: 7700 ppm 8 ns after the step, 9100 at 20 ns,
  12100 at 64 ns, still rising. A slow part of the DAC's or the header's
  response, not run down yet. The bench gives the model the step as it
  stands within the reference period that holds it, which is what one
  cycle of up or dn does; steps held for many cycles (the acquisition
  gears) go further than the model has them.
- **Within a period the gears keep about the DAC's ratios** (its unit
  counts: 1 : 10 : 100 : 200): tt 1 : 9.8 : 97 : 193, ss 1 : 9.4 : 86 :
  169, ff 1 : 10.1 : 100 : 200. Gear 00 reads 110 ppm at tt against the
  dco bench's 124 (held 27 ns and more): the slow part is there at tt too,
  smaller.
- **The start drift is 0.8 to 3 %.** The sweeps' reference segment
  (band 32) differed from its last reading by up to 1.13 % (tt), 2.83 %
  (ss) and 0.76 % (ff); each band's reading is corrected by it, taken linear between
  the reference readings and the same share in every band (an assumption:
  docs/notes/dco-settling.md saw the drift differ between bands). The
  table reads as at about 0.3 us after the start; the dco bench reads
  its bands early and sits about 1 % higher.
- **At ss three cold starts lose lock in the 200 cycles after lock**
  (relock_unlocked = 3), so relock_us is inf and signoff reads the row
  relock as not measured. With the files' figures (ss.toml: 0.5 ns
  control delay, the dco bench's settled steps) the same model locked
  every run.

## Not measured, or assumed

- The detector's random jitter: the assumed 2 ps (its noise, ISF and
  .noise, is later work).
- The logic's own clock-to-output (ref_clk to its output flop) is not in
  the control delay: the logic has no transistor netlist yet.
- k is K_RESET from rtl/damlock_k.svh (fitted at tt by benches/fit_k.tcl),
  f_ref is the specification's 50 MHz.
- The bench does not run the model with --bandwidth, so bw_acq_mhz and
  bw_track_mhz (rows bw_acquire, bw_track) are not printed; nor jitter_ps.

## Cost

Sum of the runs (one thread each, at most two at once), wall of the whole
bench under `signoff sim`, other runs on the machine beside it:

| corner | simulated ns | s of one thread | bench wall |
|---|---|---|---|
| tt | 1545 | 648 | 344 s (5.7 min) |
| ss | 1553 | 615 | 344 s (5.7 min) |
| ff | 1453 | 694 | 367 s (6.1 min) |

The whole core costs about 0.7 to 1.0 s of one thread a simulated ns at
16 ps steps (runs dividers, selfosc); the DCO with its tap loads about
0.35 to 0.45 (sweeps, prop runs); the detector with its fb driver, at
5 ps steps, about 0.35.
