# damlock

damlock is a forwarded-clock phase-locked loop for the transmit side of a
die-to-die link in a chiplet-based accelerator, designed at transistor level
on SKY130 at 1.8 V. From a 50 MHz reference it makes the link's forwarded
clock at 0.8, 1.0 or 1.2 GHz (N = 16, 20 or 24) from -40 to 125 °C. It is a
bang-bang digital PLL: a StrongARM phase detector, a three-stage
pseudo-differential ring DCO with a switched MIM band bank and a current-DAC
fine path (its thermometer selects decoded and registered in the logic), and a digital loop filter with a ladder of gears and a
first-order sigma-delta. Its first divide-by-two is a static CML
master-slave pair; at start-up its clock inputs are held equal, its
self-oscillation is counted against the reference through the rest of the
divider chain, and a ratio fitted on the project's own benches turns that
count into a predicted maximum input frequency. Where the prediction falls
below 1.5 times the output, the sequencer switches to a TSPC divide-by-two
through a glitch-free mux before the loop closes.

## Block diagram

```
 ref_in ─►[bbpd: ref buffer ─► StrongARM ─► SR latch]── early ──►┌──────────── logic (rtl/, SystemVerilog) ───────────┐
              │ ref_clk ─────────────────────────────────────────►│ ref_clk: sequencer, DLF gears + ΣΔ, self-osc count │
              ▲ fb                                      fb_clk ──►│          and mode decision, registers (run bit)   │
              │                                                   │ fb_clk:  Gray edge counter                         │
 [div456 ÷4/5/6, stall] ◄─ clk_q ◄─ [tspc_div2] ◄─ [clkmux] ◄─┐   └─┬──────────────────────────────────────────────────┘
                                                      ▲ b     │ a   │ band[5:0] fine[5:0] seg[15:1] up dn gear[1:0] dco_en hold
        ┌─ t1 ─ MIM ─ [cml_div2: 2× cml_latch] ─► [cml2cmos] ─┘     │ tspc_en sel_tspc cml_pd mux_rst_n msel[1:0] stall
 [dco] ─┤        R to V_b, equaliser on hold                        │
 3 stages├─ t2 ─ [dco_rx] ─► [tspc_div2, the TSPC fallback] ─► clkmux b
 MIM bank└─ t3 ─ [dco_rx] ─► [outbuf] ─► clk_out (500 fF)   (a dummy receiver or coupling on every tap)
 fine DAC ◄─────────────────────────────────────────────────────────┘
 [bias: beta multiplier + start-up] ─► vbn vbp to every block
```

## Results

The table is `spec/table.md` of the last whole sign-off run: `.ci/run` in
a clean clone at commit d0a8c10 (118 minutes 55 s wall on this machine's
8 cores, with an empty HOME, alone on the machine but for two dco runs
for 10 of its last 17 minutes: **over the 75-minute aim**, within CI's
120 minutes; the machine ran the project's unchanged
decks about twice as slowly as in the run at 49076fd, 69 minutes 52 s,
docs/notes/ci-budget.md), `signoff run signoff/damlock.toml` at the
corners tt (1.8 V, 25 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C), the
range and prediction rows and the txclk rows also at -40 and 125 C at
every corner, plus 20 mismatch samples at tt for the prediction row.
Its verdict was `SIGNOFF OPEN`: every item that failed is on
`signoff/pending`. Every transistor figure comes from the schematic with
estimated wire loads (nothing is drawn or extracted yet); the cold-start
and relock rows are the loop model's, run by the `model` bench on figures
it measured on that schematic at the same corner.

In that run the loop bench met lock and count at every corner by the
specification's two-run form (docs/notes/loop-two-run.md): run S settles
a phase step with the oscillator and dividers behavioural, fitted at the
corner, around the detector and the logic as in the product, at the 10
ps step limit its halving run set; run P tracks ten reference cycles on
transistors (every analog block, the logic in Icarus through d_cosim) at
the step limit and tolerance the convergence run asks for (8 ps, reltol
1e-5 from its pause in START; docs/notes/loop-step-limit.md), from its
own read of the DCO's free frequency in START and 80 ps late of run S's
lock point. The lock row's figures are run S's, the count, the
correction's sign and the power run P's:

- tt: run S 9.87 ps over the last 20 cycles (2.73 ps rms), an 89 ps step
  held at cycle 33; run P 24.0075, 9 up and 0 down decisions, the DCO
  +137.9 ppm with them, 8.43 mW; fine 428 corrected to 368 by T1's read;
  calibration C 119, CML mode.
- ss: run S 8.40 ps (2.42 ps rms), a 109 ps step held at cycle 38; run
  P 24.0050, 9 up and 0 down, +92.0 ppm, 7.60 mW; fine 352 to 307.
- ff: run S 13.41 ps (3.73 ps rms), a 73 ps step held at cycle 27; run
  P 24.0061, 9 up and 0 down, +164.4 ppm, 9.33 mW; fine 520 to 481.

The loop's chains took 75, 66 and 92 minutes at tt, ss and ff (the ff
chain ends the run). clk_out follows the ring within 0.36 % and the
TSPC fallback's clock cmos_b half of it within 0.39 % at tt, ss and ff
at -40 and 125 C (the txclk bench; at tt, -40 C, 1.71 V, outside CI,
0.28 and 0.29 %: `signoff sim signoff/damlock.toml txclk --corner tt
--at vdd=1.71 --at temp=-40` at 44c69c4, schematic). The whole transistor tracking run (T2)
is a development run (`DAMLOCK_LOOP_WHOLE=1 signoff sim
signoff/damlock.toml loop --corner tt` at a813c5e: 8.60 ps, 23.9998 at
40 ps). The DAC's 31/32 and 63/64 toggles (carry_alt_pct, RV-16)
alternate within 14.9 % at tt and 13.9 % at ff but 23.9 % at ss, over
the row's 20 (signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, all bands and fine codes (transistors) | at most 0.8 | 0.73346 | GHz | ff temp=125 | 0.40606 | 0.73346 | met on the schematic |
| DCO highest frequency, all bands and fine codes (transistors) | at least 1.2 | 1.4036 | GHz | ss temp=125 | 1.4036 | 1.8523 | met on the schematic |
| Smallest overlap of adjacent bands, share of the band step (transistors) | at least 25 | 103.86 | % | ss temp=125 | 103.86 | 431.79 | met on the schematic |
| CML divide-by-two maximum input frequency at 1.71 V, 125 C, slow (transistors) | at least 1.8 | 2.5078 | GHz | ss | 2.5078 | 2.5078 | met on the schematic |
| CML divide-by-two supply current at 1.71 V, 125 C, slow (transistors) | at most 0.6 | 0.30254 | mA | ss | 0.30254 | 0.30254 | met on the schematic |
| Maximum frequency predicted from self-oscillation against the swept value, no trim (transistors) | at most 15 | 4.2353 | % | ss temp=-40 | 0.039841 | 4.2353 | met on the schematic |
| The same prediction error over mismatch samples at typical (transistors) | at most 15 | 2.1644 | % | tt sample 17 | 0.3116 | 2.1644 | met on the schematic |
| Integrated jitter 10 kHz to 25 MHz at 1.2 GHz, CML mode (model estimate) | at most 12 |  | ps |  |  |  | not measured |
| Integrated jitter, stretch (model estimate) | at most 9 |  | ps |  |  |  | not measured (stretch) |
| Cold start to lock, worst of N = 16, 20, 24 (model) | at most 40 | 34.64 | us | ss | 34.2 | 34.64 | met on the schematic |
| Relock after a 2 us loss of reference (model) | at most 10 | 5.56 | us | ss | 5.08 | 5.56 | met on the schematic |
| Loop bandwidth, widest acquisition gear, noise on (model) | at most 5 |  | MHz |  |  |  | not measured |
| Loop bandwidth in the tracking gear, noise on (model) | at most 5 |  | MHz |  |  |  | not measured |
| Loss of reference flagged, reference periods after the first missing edge (transistors) | at most 4 |  | periods |  |  |  | not measured |
| Shortest output or divided-clock period in holdover, share of nominal (transistors) | at least 80 |  | % |  |  |  | not measured |
| Output duty cycle into 500 fF, worst of 0.8, 1.0 and 1.2 GHz, CML mode, no trim (transistors) | at least 46, at most 54 |  | % |  |  |  | not measured |
| Output duty cycle over mismatch samples at typical, worst of the three frequencies, CML mode (transistors) | at least 46, at most 54 |  | % |  |  |  | not measured |
| Output duty cycle into 500 fF, worst of 0.8, 1.0 and 1.2 GHz, TSPC mode, no trim (transistors) | at least 46, at most 54 |  | % |  |  |  | not measured |
| Lock at typical: phase spread over the last 20 reference cycles, CML, N = 24 (transistors) | at most 50 | 9.8722 | ps | tt | 9.8722 | 9.8722 | met on the schematic |
| Lock at typical: DCO cycles a reference cycle, CML, N = 24 (transistors) | at least 23.9, at most 24.1 | 24.008 |  | tt | 24.008 | 24.008 | met on the schematic |
| Lock: phase spread over the last 20 reference cycles, CML, N = 24 (transistors) | at most 50 | 13.411 | ps | ff | 8.4002 | 13.411 | met on the schematic |
| Lock: DCO cycles a reference cycle, CML, N = 24 (transistors) | at least 23.9, at most 24.1 | 24.008 |  | tt | 24.005 | 24.008 | met on the schematic |
| Lock in TSPC mode: phase spread over the last 20 reference cycles, N = 24 (transistors) | at most 50 |  | ps |  |  |  | not measured |
| Lock in TSPC mode: DCO cycles a reference cycle, N = 24 (transistors) | at least 23.9, at most 24.1 |  |  |  |  |  | not measured |
| Power of the analog blocks in lock at 1.2 GHz, CML mode (transistors) | at most 20 | 8.427 | mW | tt | 8.427 | 8.427 | met on the schematic |
| Model against transistors on the loop's phase-step settling time | at most 20 |  | % |  |  |  | not measured |
| Failed checks of the logic's self-checking bench, loops closed around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Antenna violations after routing | at most 0 |  |  |  |  |  | not measured |
| Slew, capacitance and fanout violations after routing | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Power of the logic at 50 MHz, from the flow's own estimate | no limit |  | mW |  |  |  | not measured (stretch) |
| div456 divides by 4, 5 and 6 as msel says, and a stall at any phase only lengthens an fb period (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bang-bang detector decisions of the wrong sign at offsets of 10 ps and more (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Detector decision delay, reference edge to early settled, against the half period the logic allows (DR-7) (transistors) | at most 5 | 0.84349 | ns | ss | 0.46507 | 0.84349 | met on the schematic |
| DCO mean frequency with the fine code toggled once a reference period across 255/256, 511/512 and 767/768, against the two codes held: the worst shift, in fine LSB of the band nearest 1.2 GHz (RV-7) (transistors) | at most 1 | 0.057235 | LSB | ss | 0.027279 | 0.057235 | met on the schematic |
| DCO phase with the fine code toggled once a reference period 31/32 and 63/64, against the lower code held: how far each 20 ns window's alternation departs from one fine LSB's phase, the worst window (RV-16) (transistors) | at most 20 | 23.929 | % | ss | 13.944 | 23.929 | missed on the schematic |
| DCO gear-00 and gear-11 proportional steps 8 to 20 ns after each, share of the same step held 200 ns, each against a run without the step: the worse (RV-8) (transistors) | at least 90 | 94.754 | % | ss | 94.754 | 99.596 | met on the schematic |
| DCO frequency change at fixed codes (the band nearest 1.2 GHz, fine 512) from -40 to 125 C, as a share of f at the corner's own temperature (RV-10) (transistors) | at most 5 | 1.127 | % | ff | 0.1223 | 1.127 | met on the schematic |
| clk_out (500 fF) against the ring at the bands for 0.8, 1.0 and 1.2 GHz and the highest code a 1.2 GHz lock reaches, CML and TSPC mode: the worst window's frequency error (transistors) | at most 1 | 0.36083 | % | ss temp=125 | 0.2525 | 0.36083 | met on the schematic |
| The TSPC fallback's clock cmos_b against half the ring at the same codes, TSPC mode: the worst window's frequency error (transistors) | at most 1 | 0.38796 | % | ff temp=125 | 0.067474 | 0.38796 | met on the schematic |

## Commands

    make loop     # the typical closed loop by the two-run form (run S settles
                  # on behavioural DCO and dividers, run P tracks ten cycles on
                  # transistors): prints its figures and writes
                  # docs/plots/lock_transient.png (run S's settling)
    make test     # unit tests, then `signoff run signoff/damlock.toml`, then
                  # prints signoff/pending

Other targets: `make build` (compiles the logic for ngspice's d_cosim),
`make rtl-test` (the logic's self-checking Icarus benches), `make
logic-bench` (the logic's cocotb bench around the model's analog side,
as sign-off's `logic` bench runs it), `make loop-behav` (the loop closed
on behavioural DCO and dividers around the same logic), `make fit-k`
(refits the self-oscillation ratio k at tt and rewrites
rtl/damlock_k.svh). The loop model runs alone as `python3 -m model
model/corners/tt.toml` (docs/model.md); sign-off's `model` bench
measures its figures on transistors at each corner and runs it.

## What the project needs

- `signoff`, the project's sign-off command, on PATH. `make test` runs it
  whole on `signoff/damlock.toml`; its last line is the verdict, and only
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item is
  on `signoff/pending`, which lists every row, cell, bench and fault not met
  or not built yet, with its reason.
- ngspice 45 with XSPICE's d_cosim and its Icarus bridge (ivlng), Icarus
  Verilog 13, tclsh 8.6, Python 3.11 with NumPy, SciPy and cocotb; the
  SKY130 kit under `$PDK_ROOT/sky130A`. `.ci/run` installs the pinned
  Python packages of `requirements.txt`.

## Layout of the repository

- `ip/`: one hand-written SPICE subcircuit a file for each leaf (bias,
  dco_stage, dco_bank, dco_dac, dco_rx, cml_latch, cml2cmos, tspc_div2,
  clkmux, div456, bbpd, outbuf) and the parents (dco, cml_div2,
  damlock_core), which carry the estimated wire loads.
- `rtl/`: the logic, one module a file; `rtl/damlock_k.svh` is generated by
  `benches/fit_k.tcl`.
- `benches/`: Tcl command benches run by signoff (dco, dac, txclk,
  cmldiv, div, bbpd, loop, logic, model), their Tcl libraries in `benches/lib/`, the
  measurement modules (`benches/measure.py`, `benches/model_measure.py`,
  `benches/logic_results.py`), and `benches/decks/` (the behavioural
  loop).
- `signoff/`: `damlock.toml` (the configuration), `damlock.limits.toml` (the
  specification's locked rows, an unchanged copy), `pending`.
- `model/`: the loop model in NumPy, one step a reference cycle, bit-true
  with the logic (docs/model.md); `model/corners/` holds figures files
  typed in from the benches' notes.
- `tests/`: unit tests of the measurement code and the model (pytest), the
  logic's Icarus benches (`tests/rtl/`), its cocotb bench
  (`tests/cocotb/`), the planted faults (`tests/faults/`); own inputs in
  `tests/cases/`.
- `docs/`: `design-review.md` (each review finding and what covers it),
  `logic.md`, `notes/` (each design failure, its cause and fix), `plots/`.
