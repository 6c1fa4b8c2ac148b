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
a clean clone at commit 1191b46 (89 minutes 33 s wall on this machine's 8
cores, alone on the machine, with an empty HOME: over the 75-minute aim,
within CI's 120), `signoff run signoff/damlock.toml` at the corners tt
(1.8 V, 25 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C), the range and
prediction rows also at -40 and 125 C at every corner, plus 20 mismatch
samples at tt for the prediction row. Its verdict was `SIGNOFF OPEN`:
every item that failed is on `signoff/pending`. Every transistor figure
comes from the schematic with estimated wire loads (nothing is drawn or
extracted yet); the cold-start and relock rows are the loop model's, run
by the `model` bench on figures it measured on that schematic at the same
corner. In that run the closed loop (every analog block as transistors,
the logic in Icarus through d_cosim, the DAC's thermometer selects from
the logic, 60 tracking cycles at the 40 ps step limit) met lock and count
at tt (14.8 ps, 4.06 ps rms, 24.0002, 8.43 mW; the fine code corrected
from 407 to 395 by T1') and ss (7.11 ps, 2.25 ps rms, 23.9999; 335 to
375). The step limit is not converged (docs/notes/loop-step-limit.md:
with its codes held the core's fb wanders 12 ps at 40 ps), so these lock
figures are partly numerical; at ff the loop makes no tracking run
(signoff/pending). The earlier run at c3635dd is described in
docs/notes/ci-budget.md.

The next whole run, `.ci/run` in a clean clone at 160444e (80 minutes 58
s wall, alone on the machine, empty HOME), ended `SIGNOFF FAIL`: the loop
bench at tt stopped after its tracking run on a message ngspice printed
at the run's first pause (the tracking run now stops on its own error:
20 cycles after it has held within 10 % of the step for 10 cycles), the
stale text of a Newton failure the operating point had recovered from;
bench::check_log passes that one line of a pause since f3e3d42
(docs/notes/loop-runtime.md, "An eighth trap"). Every other failed item
of that run was on signoff/pending, and every row met in the table below
was met there too, with new rows and figures: carry_alt_pct (the DAC's
31/32 and 63/64 toggles, RV-16) 15.2 % at tt, 16.2 % at ff and 24.2 %
at ss (over its 20, on signoff/pending); the loop at ss 9.10 ps, 2.52 ps rms,
23.9994, 7.57 mW (T2 held at cycle 30, 50 tracking cycles); at tt its
runt2.txt gives 19.25 ps, 4.60 ps rms and 23.9993 by benches/measure.py
(T2 held at cycle 25, 45 cycles). A rerun of the loop bench at tt after the fix (`signoff sim signoff/damlock.toml loop --corner tt` at f3e3d42) had not ended when this was written.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, all bands and fine codes (transistors) | at most 0.8 | 0.73371 | GHz | ff temp=125 | 0.40693 | 0.73371 | met on the schematic |
| DCO highest frequency, all bands and fine codes (transistors) | at least 1.2 | 1.4055 | GHz | ss temp=125 | 1.4055 | 1.8606 | met on the schematic |
| Smallest overlap of adjacent bands, share of the band step (transistors) | at least 25 | 103.58 | % | ss temp=125 | 103.58 | 429.23 | met on the schematic |
| CML divide-by-two maximum input frequency at 1.71 V, 125 C, slow (transistors) | at least 1.8 | 2.5078 | GHz | ss | 2.5078 | 2.5078 | met on the schematic |
| CML divide-by-two supply current at 1.71 V, 125 C, slow (transistors) | at most 0.6 | 0.30254 | mA | ss | 0.30254 | 0.30254 | met on the schematic |
| Maximum frequency predicted from self-oscillation against the swept value, no trim (transistors) | at most 15 | 4.2353 | % | ss temp=-40 | 0.039841 | 4.2353 | met on the schematic |
| The same prediction error over mismatch samples at typical (transistors) | at most 15 | 2.1644 | % | tt sample 17 | 0.3116 | 2.1644 | met on the schematic |
| Integrated jitter 10 kHz to 25 MHz at 1.2 GHz, CML mode (model estimate) | at most 12 |  | ps |  |  |  | not measured |
| Integrated jitter, stretch (model estimate) | at most 9 |  | ps |  |  |  | not measured (stretch) |
| Cold start to lock, worst of N = 16, 20, 24 (model) | at most 40 | 34.7 | us | ss | 34.18 | 34.7 | met on the schematic |
| Relock after a 2 us loss of reference (model) | at most 10 | 5.44 | us | ss | 5.06 | 5.44 | met on the schematic |
| Loop bandwidth, widest acquisition gear, noise on (model) | at most 5 |  | MHz |  |  |  | not measured |
| Loop bandwidth in the tracking gear, noise on (model) | at most 5 |  | MHz |  |  |  | not measured |
| Loss of reference flagged, reference periods after the first missing edge (transistors) | at most 4 |  | periods |  |  |  | not measured |
| Shortest output or divided-clock period in holdover, share of nominal (transistors) | at least 80 |  | % |  |  |  | not measured |
| Output duty cycle into 500 fF, worst of 0.8, 1.0 and 1.2 GHz, CML mode, no trim (transistors) | at least 46, at most 54 |  | % |  |  |  | not measured |
| Output duty cycle over mismatch samples at typical, worst of the three frequencies, CML mode (transistors) | at least 46, at most 54 |  | % |  |  |  | not measured |
| Output duty cycle into 500 fF, worst of 0.8, 1.0 and 1.2 GHz, TSPC mode, no trim (transistors) | at least 46, at most 54 |  | % |  |  |  | not measured |
| Lock at typical: phase spread over the last 20 reference cycles, CML, N = 24 (transistors) | at most 50 | 14.782 | ps | tt | 14.782 | 14.782 | met on the schematic |
| Lock at typical: DCO cycles a reference cycle, CML, N = 24 (transistors) | at least 23.9, at most 24.1 | 24 |  | tt | 24 | 24 | met on the schematic |
| Lock: phase spread over the last 20 reference cycles, CML, N = 24 (transistors) | at most 50 |  | ps |  |  |  | not measured |
| Lock: DCO cycles a reference cycle, CML, N = 24 (transistors) | at least 23.9, at most 24.1 |  |  |  |  |  | not measured |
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
| DCO mean frequency with the fine code toggled once a reference period across 255/256, 511/512 and 767/768, against the two codes held: the worst shift, in fine LSB of the band nearest 1.2 GHz (RV-7) (transistors) | at most 1 | 0.099219 | LSB | ss | 0.045822 | 0.099219 | met on the schematic |
| DCO gear-00 and gear-11 proportional steps 8 to 20 ns after each, share of the same step held 200 ns, each against a run without the step: the worse (RV-8) (transistors) | at least 90 | 94.513 | % | ss | 94.513 | 99.933 | met on the schematic |
| DCO frequency change at fixed codes (the band nearest 1.2 GHz, fine 512) from -40 to 125 C, as a share of f at the corner's own temperature (RV-10) (transistors) | at most 5 | 1.2898 | % | ff | 0.15176 | 1.2898 | met on the schematic |

## Commands

    make loop     # the typical closed loop on transistors: prints its figures
                  # and writes docs/plots/lock_transient.png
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
- `benches/`: Tcl command benches run by signoff (dco, cmldiv, div, bbpd,
  loop, logic, model), their Tcl libraries in `benches/lib/`, the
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
