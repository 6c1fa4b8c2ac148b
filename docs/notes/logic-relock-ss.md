# logic: at ss REALIGN's first fb edge fell past the count's sample (relock 16.3 us)

**What failed.** With the figures the model bench measured on transistors
(benches/model.tcl at 1a77ff7; copies in tests/cases/model_bench_X.toml)
the model's relock after a 2 us loss of reference was 16.30 us at ss
(row: at most 10 us), worst at N = 20, position 0.375, return phase
0.1875; 16.12 us with `--phases 32`. tt 5.48 us, ff 5.20 us. Every run
locked.

**Runs** (model figures, not transistors):

    python3 -m model tests/cases/model_bench_X.toml [--phases 32]      (X = tt, ss, ff)
    python3 -m model model/corners/X.toml [--phases 32]
    python3 -m model tests/cases/model_bench_ss.toml --trace-relock 20,0.375,0.1875

`--trace-relock N,POSITION,PHASE` (added with this fix,
model.scenarios.relock_record) prints one relock of those runs a cycle a
line: state, gear, ponly, the integral against its value before the loss,
fine, up - dn, e_q, the lock detector's count and run length, lock, fb
minus ref at the edge and fb_step. The "before" breakdowns below are the
same record taken on the model at 1a77ff7 by a development script (not
committed), as are the counts over all runs by N.

**Where the 16.3 us went** (worst run, 815 cycles): 3 cycles of HOLD, 8
of QUALIFY, 4 of REALIGN. fb's first edge after REALIGN came 12.2 ns
after a reference edge (7.8 ns before the next), past that cycle's
falling edge, where the fb count is sampled. So the first cycle of
ACQUIRE saw fb_step = 0: a slip. The slip aid added 32 LSB, put the
ladder back to gear 11 and cleared `quick`, `trk` and `ponly`: the relock
became a cold start's ladder, with the cold-start shift counts and the
integral running, 176 cycles in gear 11, 188 in gear 10 and 236 in gear
01, the integral swinging from 96 LSB below to 320 LSB above its held
value, then 199 cycles in TRACK (the integral 1.9 LSB off at its entry,
the lock count restarted three times by runs of 8 equal decisions). Of
the 64 relocks at N = 20 at ss, 40 slipped so; none at N = 16 or 24.
Without a slip the worst ss relock was 7.12 us.

**Cause.** Where REALIGN puts fb. div456 retimes stall through two clk_q
flops and registers fb, so fb rises at the fourth clk_q edge after stall
falls, 3 to 4 clk_q periods (Tq = T/M) later, and reaches the detector d
after stall leaves the logic, d being stall's delay to div456 plus the
dividers' delay. At N = 20 (M = 5) stall was the falling-edge flop, so fb
landed T/10 + d to 3T/10 + d after a reference edge: 2 + d to 6 + d ns.
The count's sample is at T/2 = 10 ns, so a d over 4 ns puts some landings
past it. The clk_q period in lock is the same at every corner (the DCO
runs at N f_ref); only d differs. The model gives stall the same delay as
the codes, the control delay, so its d is the control delay plus the
dividers' delay: 2.20 + 1.01 = 3.2 ns at tt (landings 5.22 to 9.20 ns,
0.8 ns short of the sample), 5.16 + 1.26 = 6.4 ns at ss (8.4 to 12.4 ns:
past it for 40 of the 64 relocks at N = 20), 1.39 + 0.80 = 2.2 ns at ff (4.23
to 8.19 ns). The landings at N = 16 (rising edge) and 24 (falling edge)
stayed inside.

The model's d is too large at ss. The bench's control delay is the DAC's
step through vtop's pole to the ring's frequency (benches/model.tcl,
`ctrl_delay_s`); stall goes from its flop through one driver to div456's
first retiming flop (ip/damlock_core.spice) and sees no DAC. Its own
delay is the logic's clock-to-output and the driver, which no bench
measures (the logic has no transistor netlist). The figures file has no
figure for it and this fix adds none: the model still gives stall the
control delay. What-if runs with stall's delay d_s in place of it (stall's
fall moved earlier by `stall_lead` = ctrl_delay - d_s):

    python3 -c "from model.figures import read_figures as r; from model.scenarios import figures as f; g = r('tests/cases/model_bench_ss.toml'); print(f(g, stall_lead=g.ctrl_delay - 1.0e-9)['relock_us'])"

| d_s (ns), ss bench figures, 8 phases | 0.2 | 0.5 | 1.0 | 2.0 | 3.0 | 4.0 | 5.16 (the model as built) | 7.0 |
|---|---|---|---|---|---|---|---|---|
| relock_us, 1a77ff7 | 6.46 | 6.46 | 7.54 | 8.26 | 15.46 | 15.82 | 16.30 | 16.04 |
| relock_us, this fix | 6.26 | 6.20 | 6.70 | 7.50 | 7.50 | 7.50 | 7.02 | 16.04 |

Beyond 5.4 ns (d over T/3 = 6.7 ns) N = 24's landing passes the sample
too, with either logic.

**Which release, as a loop designer reads it.** d is at least the
dividers' delay (0.80 to 1.26 ns over the bench's corners) and has no firm
upper bound (clock-to-output, driver, wire, all unmeasured). fb must land
between 2 Tq early (the detector reads fb's level, high for 2 Tq after
its rise) and T/2 late (the count's sample). Released at a rising edge,
fb lands 3 Tq - T + d to 4 Tq - T + d; at a falling edge T/2 later:

| M (N) | rising release | right for | falling release | right for |
|---|---|---|---|---|
| 4 (16) | -T/4 + d to d | d < T/2 (10 ns) | T/4 + d to T/2 + d | never whole |
| 5 (20) | -2 Tq + d to -Tq + d | 0 < d < 0.7 T (14 ns) | T/10 + d to 3T/10 + d | d < T/5 (4 ns) |
| 6 (24) | -T/2 + d to -T/3 + d | d > T/6 (3.3 ns) | d to T/6 + d | d < T/3 (6.7 ns) |

At N = 20 the falling release loses margin with every unknown delay in
stall's path and fails at 4 ns; the rising release gains margin with it
and fails only for d under 0 (its early margin is d itself, at least the
dividers' delay). At N = 16 only the rising release serves; at N = 24
only the falling one serves for the d the dividers give, and it tolerates
up to 6.7 ns.

**Fix (made).** rtl/damlock_seq.sv: stall is the rising-edge flop for
msel 00 and 01 (N = 16, 20) and the falling-edge flop for msel 10
(N = 24): `assign stall = msel[1] ? stall_f : stall_r` (msel 11 is never
set). The same in model/loop.py (`Logic.stall`); the cocotb harness's
comment follows. No flop added; Yosys (`yosys -p "read_slang -I rtl
rtl/*.sv --top damlock_logic; synth -top damlock_logic"`) gives 4563
generic cells, 4606 at 1a77ff7 (ten falling-edge flops and the clock
gate's latch in both; the difference is the optimiser's).

**Tries** (relock_us worst over N = 16, 20, 24, 8 positions and the return
phases; cold start unchanged unless given; bench = tests/cases/
model_bench_X.toml, files = model/corners/X.toml; - = not run; the
tries other than the fix were made by a development script that swaps
the model's functions, not committed, on 8 phases):

| change | bench tt / ss / ff, 8 phases | bench, `--phases 32` | files tt / ss / ff, 8 phases | files, `--phases 32` | coldstart_us, bench / files |
|---|---|---|---|---|---|
| none (1a77ff7) | 5.48 / 16.30 / 5.20 | 5.84 / 16.12 / 5.34 | 5.16 / 5.42 / 4.94 | 5.28 / 5.54 / 5.16 | 34.82 / 37.72 / 34.00; 34.00 / 33.64 / 33.98 |
| relock from gear 11 (phase-only) | 5.70 / 16.30 / - | - | - | - | - |
| **stall from the rising edge at N = 20 (made)** | 5.46 / 7.02 / 5.00 | 5.40 / 7.44 / 5.32 | 5.08 / 5.48 / 5.10 | 5.12 / 5.54 / 5.22 | 35.48 / 37.06 / 34.00; 34.00 / 33.86 / 33.98 |
| the fix and relock from gear 11 | 5.70 / 7.02 / - | - | - | - | - |
| the fix and `SC_PHASE` 3 | 5.66 / 7.78 / - | - | - | - | - |
| the fix and `SC_PHASE` 1 | 4.88 / 7.04 / - | - | - | - | - |

Entering the relock at gear 11 (twice gear 10's step for the slew) does
nothing against the slip, which comes before any gear acts, and adds
gear 11's overshoot at tt. A shift count of 3 lengthens gears 10 and 01;
1 shifts at the first zero crossing, which helps tt and not ss, where
the time is in gear 10's slew and TRACK. Neither is made. Every run of
every try locked.

**Result (made).** Worst relock over 768 runs a file (`--phases 32`):
5.40 (tt, N = 20), 7.44 (ss, N = 24, position 0.375, phase 0.42) and
5.32 us (ff, N = 24) with the bench's figures; 5.12, 5.54 and 5.22 us with
the corner files. Cold start at most 37.06 us (bench ss, N = 24). With
other seeds (`python3 -m model tests/cases/model_bench_ss.toml --phases 32
--seed 2`): relock 7.80 us (N = 24), cold start 37.18 us, every run
locked. The
landings at N = 20 (8 phases): -4.77 to -0.80 ns at tt, -1.40 to 2.24 ns
at ss, -5.75 to -1.82 ns at ff (bench); -6.85 to -3.21 ns with the tt
corner file (its d is 1.0 ns, assumed: 1.15 ns from the early edge of the
window, -8 ns). No relock slipped at any N, with any of the six files
(8 phases).

**What is left at ss.** The worst ss relock (7.44 us, 373 cycles) is at
N = 24: 15 cycles to ACQUIRE, fb landing 8.14 ns late (N = 24's falling
release with the model's 6.4 ns of d: 0.25 ns from the count's sample;
4 ns or more with a d near the dividers' delay), 112 cycles of gear 10
slewing it at 4252 ppm (85 ps a cycle), 56 in gear 01, 189 in TRACK
(three restarts of the lock count; the integral 0.06 LSB off at its
entry). The ss proportional steps, read within one reference period, are
0.40 to 0.45 of tt's (the DAC's slow part, docs/notes/model-bench.md), so
the slews take 2.2 to 2.5 times as long as at tt. A figure for stall's own
delay in the figures file (the logic's clock-to-output and its driver)
would let the model place REALIGN's edge as the product does; with
d_s = 1 ns the ss relock is 6.70 us (table above).

**Checks.** `make rtl-test`: tb_damlock_logic 380 passed, 0 failed, 2
listed misses (O2, O7b); tb_damlock_selfosc 12 passed (the Icarus
benches run O13 at N = 24: 3.48 to 4.77 us, unchanged; M10 at N = 20
locks 542 cycles after REALIGN). `python3 -m pytest -q tests`: all pass,
with the Icarus comparisons of the model's Logic against the RTL (case
relock_n20 fails with the model's stall left as it was): 188 passed (175
before; the new ones: stall's flop by msel, the relock record,
`--trace-relock`). The cocotb bench (`make logic-bench`, 45 cases, 760
checks): failures = 0, reset_unknown = 0, one listed miss
(`lor_bias:lor_set`); `relock_model_n20` 4.240 us (4.620 before), the
model the same; `relock_model_n16` and `_n24` 4.380 and 4.200 us,
unchanged. The transistor loop bench's tracking runs do not relock and
its calibration run stops at DECIDE: not rerun.
