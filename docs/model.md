# damlock loop model (model/)

A behavioural model of the whole loop in Python with NumPy (pinned in
requirements.txt), one step a reference cycle, written to read like its
equations. Its figures are model figures, never transistor ones. Random
jitter enters only as an input (a per-cycle phase noise in seconds at the
detector, normal, fixed seed): an estimate, not a simulation of device
noise.

## Files

| file | what it holds |
|---|---|
| model/figures.py | the figures file (TOML) and its checks; FigureError on anything missing or garbled |
| model/corners/tt.toml | the typical corner's figures, each with its source (ss.toml, ff.toml: the same for those corners) |
| model/dco.py | f(band, fine, gear, up, dn) from the band table and proportional steps; the DCO's phase, integrated exactly between code changes |
| model/dlf.py | the loop filter (rtl/damlock_dlf.sv: gears, slip aid, band hop, the relock's regear and shift count, the phase-only relock) and lock detector (rtl/damlock_lockdet.sv), bit-true |
| model/bandsearch.py | the band search, rtl/damlock_bsearch.sv, bit-true |
| model/lor.py | the loss-of-reference timers on fb_clk and gated clk_q (rtl/damlock_lortimer.sv, damlock_lorlim.sv, damlock_limsync.sv, the reset synchronisers and clk_q's gate), bit-true |
| model/loop.py | the logic (rtl/damlock_logic.sv: sequencer, band search, loop filter, lock detector, fb count synchroniser, loss flags lost_s, lost_y and lor, holdover), the analog side (DCO, CML self-oscillation, dividers with stall, clk_q, detector) and the reference |
| model/scenarios.py | cold start and relock over N, target positions and return phases; one relock's cycle-by-cycle record |
| model/linear.py | a linearised loop on the same phase engine, for its closed-form tests |
| model/bandwidth.py | each gear's -3 dB of the jitter transfer, noise on |
| model/phasestep.py | the loop bench's tracking run in the model: TRACK at preset codes with a phase step, and its settling |
| model/__main__.py | the command line |

## Command

    python3 -m model model/corners/tt.toml [--positions 8] [--phases 8] [--gap-us 2] [--seed 1] [--bandwidth]
    python3 -m model model/corners/tt.toml --trace-relock N,POSITION,PHASE

It prints one line without ` = ` naming the run as the model's, then
`name = value` lines: `coldstart_us` (worst over N = 16, 20, 24 and the
target positions), where that worst was, `relock_us` (worst over N,
positions and return phases), where that was, and the count of runs and of
runs that never locked (an unlocked run makes its figure `inf`). It exits
1 with a message on a missing or garbled figures file. About 5 s of one
thread (8 phases), 14 s with `--phases 32`.
`--bandwidth` adds `bw_gearXX_mhz` for each gear, `bw_track_mhz` (gear 00)
and `bw_acq_mhz` (the widest of 01, 10, 11), at N = 24 (about 38 s): the
loop cold-started to lock, held in the gear (a measurement aid the RTL
does not have), the reference's edges moved by a sine of 0.5 p[gear] T,
and |H| by lock-in over 8192 cycles at 16 points from 0.2 to 20 MHz
(the whole run with it: 43 s).
`--trace-relock 20,0.375,0.1875` prints instead one relock of those runs
(N, target position i/P, return phase), a reference cycle a line from
the first returning edge to lock: time, state, gear, ponly, the integral
against its value before the loss (fine LSB), fine, up - dn, e_q, the
lock detector's count and run length, lock, fb minus ref at the edge (ps)
and fb_step (model.scenarios.relock_record); a position or N that is not
one of the runs exits 1.

## The loop, a reference cycle

Before the rising edge t_k the loss timers take the clock edges since
t_(k-1): fb's edges at the logic and clk_q's (the DCO over 4, on fb's
grid, delayed as fb is; none while the DCO is off), counted between the
two reference edges, since the ref domain's values hold in between. If
the clk_q timer's flag rises there (a loss of reference: 3 + 6, 7 or 9
clk_q edges with no reference edge for M = 4, 5, 6), up and dn fall at that clk_q edge plus
`ctrl_delay`, and the DCO runs on at band and fine (holdover).
At the rising edge t_k the logic steps on what its flops hold (the
decision e_q taken at the last falling edge, the fb count taken through the
falling-edge then rising-edge flops); its new codes reach the DCO
`ctrl_delay` later. The detector reads fb's level at t_k + `offset` (fb is
high for 2 clk_q periods after its rising edge, ip/div456.spice), fb at the
detector being the DCO's N-th cycle delayed by the dividers' `delay`; the
jitter input moves that edge. The decision is ready `decision_delay` after
t_k, and e_q takes the latest ready decision at the falling edge (DR-7).

DCO: f = (f0[band] + (f1[band] - f0[band]) fine / 1023) (1 + p[gear] (up -
dn)); the fine gain is constant within a band. While hold = 1 the CML
self-oscillates at `f_osc` and fb is f_osc / 12. REALIGN: fb's last rise
can come at the third clk_q edge after stall rises; fb rises again at the
fourth clk_q edge after stall falls (ip/div456.spice). stall is the
logic's rising-edge flop for N = 16 and 20 and its falling-edge flop for
N = 24 (rtl/damlock_seq.sv); the model applies a falling-edge change at
t_k + T/2 + `ctrl_delay`. The model gives stall, like every output of the
logic, the control delay, which the model bench measures as the DAC's
step to the ring's frequency; stall's own path (the logic's
clock-to-output and one driver to div456) has no figure. With the bench's
ss figures that puts fb's first edge after REALIGN some 4 ns later than
stall's own path would (docs/notes/logic-relock-ss.md).

## Against the RTL

Bit-true with rtl/ as it stands at ce443ac with stall from the rising
edge at N = 20 (docs/notes/logic-relock-ss.md; the stall change of
docs/notes/logic-realign-stall-edge.md, the lock detector's enable of
docs/notes/logic-lock-after-run0.md and the phase-only relock of
docs/notes/logic-relock-phase-only.md), and compared with it cycle by
cycle in Icarus (tests/test_model_rtl.py, fixed seeds):

- the loop filter and lock detector (rtl/damlock_dlf.sv,
  damlock_lockdet.sv), 3 x 6000 cycles: gears, step registers, integral
  with 10 fractional bits, sigma-delta, rails, slip aid, band hop,
  cal_fail, the relock's regear (gear 10 or 11, counts cleared, the
  shift count of 6 until a slip, hop or load), and the phase-only relock
  (trk and ponly: the integral held in gears 10 and 01, the second sign
  change shifting; runs of tracking then a regear in the vectors);
- the whole logic (rtl/damlock_logic.sv) against the model's Logic, every
  output, the state, lor and lor2, in 13 cases (2000 to 5000 cycles): RUN
  written 0 in TRACK while locked and 1 again (lock falls at the edge
  that takes the state to IDLE), CML
  and TSPC calibration, TRACK at preset codes, straight to START at
  N = 16, SELFOSC voids to cal_fail; the band search on a drifting fb
  rate (binary steps, B and its neighbour at W2), beyond band 63 and
  below band 0 (the end band counted again at the facing fine end, with
  and without cal_fail), losses of the reference in SELFOSC and BAND (the
  fb_clk timer, its measured limit, void windows); relocks after losses in
  TRACK, ACQUIRE, HOLD, QUALIFY and REALIGN at N = 24, 20 and 16 (the
  clk_q timer, at N = 20 on both sides of its limit: 9 clk_q edges after
  a reference edge do not flag, 10 do; HOLD, QUALIFY, REALIGN, ACQUIRE
  from gear 10, lor cleared on TRACK, lor2). The bench drives fb pulses before and after the
  falling edge, clk_q pulses every cycle and reference gaps with fb and
  clk_q running on.

The model's own choices where the RTL meets the analog side: the timers
count clock edges between reference edges (their order within a cycle
does not matter to them); the loss flag's rise time is the clk_q edge at
which it rises, and only the clk_q timer's rise moves the DCO (up and dn
are already 0 where the fb_clk timer is armed). A loss of reference is
made only from lock (model.scenarios); the Logic handles it in any state.

## Figures (model)

Commands (each prints the figures with where their worst case was), run
with stall from the rising edge at N = 20 (docs/notes/logic-relock-ss.md):

    python3 -m model model/corners/X.toml [--phases 32]               (X = tt, ss, ff)
    python3 -m model tests/cases/model_bench_X.toml [--phases 32]

model/corners/X.toml are the typed-in corner files;
tests/cases/model_bench_X.toml are copies of the figures files the model
bench wrote on transistors at 1a77ff7 (docs/notes/model-bench.md). Cold
start over N = 16, 20, 24 and 8 target positions across a band step (24
runs); relock after a 2 us loss of reference over the same runs and 8
return phases (192 runs), or 32 (768). Every run locked.

| figures | coldstart_us (worst at) | relock_us (worst at) | relock_us, `--phases 32` (worst at) |
|---|---|---|---|
| corner file tt | 34.00 (N = 16, 0.25 of a band step) | 5.08 (N = 20, 0.875, phase 0.31) | 5.12 (N = 20) |
| corner file ss | 33.86 (N = 20, 0.375) | 5.48 (N = 20, 0.625, phase 0.94) | 5.54 (N = 16) |
| corner file ff | 33.98 (N = 24, 0.75) | 5.10 (N = 20, 0.75, phase 0.94) | 5.22 (N = 20) |
| bench tt | 35.48 (N = 20, 0.625) | 5.46 (N = 24, 0.375, phase 0.19) | 5.40 (N = 20) |
| bench ss | 37.06 (N = 24, 0.25) | 7.02 (N = 24, 0, phase 0.19) | 7.44 (N = 24, 0.375, phase 0.42) |
| bench ff | 34.00 (N = 16, 0.375) | 5.00 (N = 20, 0, phase 0.94) | 5.32 (N = 24) |

Rows (specification): cold start at most 40 us, relock at most 10 us.
Both are met with every file, with 8 and with 32 return phases. With
stall from the falling edge at N = 20 (1a77ff7) the bench's ss figures
gave relock 16.30 us (16.12 with `--phases 32`): fb's first edge after
REALIGN fell past the fb count's sample and a false slip restarted the
ladder from gear 11 (the model gives stall the bench's 5.16 ns control
delay; docs/notes/logic-relock-ss.md). The corner files gave 5.16 / 5.28
(tt), 5.42 / 5.54 (ss) and 4.94 / 5.16 us (ff), cold start 34.00, 33.64
and 33.98 us. Before the phase-only
relock (717ed61) the relock was 8.58 / 9.12 us (tt), 9.54 / 10.14 us
(ss, over with 32 phases) and 7.72 / 9.56 us (ff); cold start is
unchanged by it (docs/notes/logic-relock-phase-only.md). Cold start is 1100
cycles (22 us) to REALIGN (1 + 50 + 72 + 1 + 16 + 960 for the band
search, its done flag one edge more), 4 in REALIGN, then the ladder from
gear 11 and the lock count. The relock is 3 cycles of HOLD, 8 of
QUALIFY, 4 of REALIGN, gear 10 and gear 01 with the integral held (at the
worst relocks at tt, 32 to 48 and 53 to 73 cycles, at ce443ac) and TRACK
to lock (107 to 135 cycles: the 64-cycle count and gear 00's slew of the
phase left by gear 01). The worst with the bench's ss figures (`python3 -m
model tests/cases/model_bench_ss.toml --trace-relock 24,0.375,0.421875`):
15 cycles to ACQUIRE, fb landing 8.14 ns late, 112 cycles in gear 10, 56
in gear 01, 189 in TRACK (three restarts of the lock count): ss's
proportional steps are 0.40 to 0.45 of tt's.

The same command at tt with assumed figures changed (`Figures.with_`, a
development script over `model.scenarios.figures`, on ce443ac, 8 return
phases): jitter input 0 and 4 ps give coldstart_us 33.88 and 34.00,
relock_us 5.06 and 5.46; the dividers' and control delays at 0.2/0.2,
1/1 and 2/1 ns give relock_us 5.20, 5.28 and 5.32, coldstart_us 33.60,
33.74 and 34.62. A frequency change of the DCO during the holdover is
taken out by gear 00 alone: up to 6.9 us at ±300 ppm, up to 25 us at
±1000 ppm (docs/notes/logic-relock-phase-only.md).

The logic bench (tests/cocotb) closes the same logic around its own
event-driven copy of the analog side; its cases `relock_model_n16`,
`relock_model_n20` and `relock_model_n24` run one relock scenario there
and in this model on the same start (jitter 0) and agree to the cycle
(docs/notes/logic-bench-stall-sense.md).

`python3 -m model model/corners/tt.toml --bandwidth` on the same commit:
bw_track_mhz 9.944 (row: at most 5 MHz, missed;
docs/notes/model-track-bandwidth.md), bw_acq_mhz 3.924 (gear 01; gear 10
0.29 and gear 11 0.91 MHz: not settled, the gears' limit cycles dominate
the transfer, same note).

Inputs: model/corners/X.toml. The band tables are built from the dco
bench's summaries at each corner (ends, fine range), not measured band
by band; gear 00's proportional step is the dco bench's, the other
gears' are the DAC's unit ratios; the detector's decision delay is the
bbpd bench's and its offset the loop bench's lock point; k and f_osc are
fit_k's. Assumed, measured by no bench: the jitter input (2 ps rms), the
dividers' delay (0.5 ns) and the control delay (0.5 ns).

## A first look against the transistor loop (not the row)

(Run before the band search and the loss timers were in the model.
`track_run` with the tt figures, N = 24, band 51, fine 479, a 16.8 ps
start and 60 to 120 cycles gives the same record on that model, commit
03fab9c, and on this one: TRACK at preset codes passes through neither.)
The loop bench's tracking run at tt (schematic, docs/notes/loop-runtime.md)
took a 61.0 ps step to within 10 % in 19 reference cycles, phase_pp 13.9 ps,
lock point -47.0 ps. `model.phasestep.track_run` at the tt figures, N =
24, band 51, fine 479, jitter input 0 (the transistor run is noiseless),
development script; fb starts 16.8 ps (the offset plus 61 ps) after the
reference in the first row and 14 ps (as in the transistor run) in the
second:

| DCO free frequency at the codes | settle (cycles) | step (ps) | phase_pp, last 20 (ps) | lock point (ps) |
|---|---|---|---|---|
| 1.2 GHz + 0.5 ppm (the table as it is) | 17 | 62.4 | 10.3 | -45.6 |
| + 35 ppm (the transistor run's 1.200042 GHz, table scaled) | 14 | 58.9 | 11.0 | -44.9 |

So -10 % to -26 % against 19 cycles: the settling moves with the free
frequency's offset by more than the row's 20 %, and the model's lock point
is no independent check (its offset is that run's lock point). The row
model_agreement needs the figures that the bench measures at the corner.

## Tests

`python3 -m pytest -q tests/test_model_*.py` (119 tests, about 12 s):
tests/test_model_figures.py (a good file reads; a missing file, bad TOML,
a missing or unknown key, a wrong type, length or sign, bands that do
not rise: FigureError, exit 1), tests/test_model_dlf.py (the loop filter
and lock detector against cycles worked by hand, the relock's regear and
shift count, the phase-only relock), tests/test_model_loop.py (the DCO's phase integrated to a
known count, the fb count of a known frequency, the SELFOSC count and
mode, the sequence's cycle count to ACQUIRE, the band search on known
counts: a bit kept at exactly W1, the neighbour above and below, both end
bands with and without cal_fail, void windows by step and by the loss
flag and the eighth void; the loss timers' known edges (flag at the
twelfth clk_q edge for M = 6, the ninth for M = 4, fb limit 2 against 3
edges a period), holdover's frequency, a linearised loop against its
closed form with one and two cycles of capture latency and a control
delay, a factor of 2 in its gain and a swapped sign both caught, its
bandwidth against H(z), cold start and relock through HOLD, QUALIFY,
REALIGN and gear 10, the worst of unequal runs picked in both orders,
stall's flop by msel with the two flops unequal both ways, the relock
record against figures()' own run of it and `--trace-relock` refusing a
run that is not one of figures()'),
tests/test_model_rtl.py (Icarus, above; it fails
where iverilog is missing).

## Not built

Phase noise by source and integrated jitter (ISF, .noise), a settled
measurement of the acquisition gears' bandwidth, the comparison with the
transistor loop's phase step (model_agreement), a loss of reference
before REALIGN in the scenarios (the Logic handles it; the figures make
losses from lock only). The sign-off bench `model` (benches/model.tcl,
docs/notes/model-bench.md) measures a figures file on transistors at
each corner and runs the model on it; the three files in model/corners/
stay as typed in from the benches' notes, and tests/cases/model_bench_*.toml
are copies of the files that bench wrote at 1a77ff7.

## Status

Open: a holdover long enough for the DCO to drift by hundreds of ppm
relocks slowly (the phase-only relock leaves that to gear 00); the
bandwidth row (docs/notes/model-track-bandwidth.md); the detector's
jitter input is assumed (2 ps); the model bench's control delay is the
DAC's step through vtop's pole, and the model gives the same delay to
REALIGN's stall, whose own path (the logic's flop and one driver) no
bench measures yet (docs/notes/logic-relock-ss.md).
