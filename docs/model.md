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
| model/dlf.py | the loop filter (rtl/damlock_dlf.sv) and lock detector (rtl/damlock_lockdet.sv), bit-true |
| model/bandsearch.py | the band search of the plan (DR-1), cycle by cycle, apart from the rest so it can be matched to the RTL |
| model/loop.py | the sequencer (rtl/damlock_seq.sv plus BAND and QUALIFY), the fb count synchroniser, the analog side (DCO, CML self-oscillation, dividers with stall, detector) and the reference |
| model/scenarios.py | cold start and relock over N, target positions and return phases |
| model/linear.py | a linearised loop on the same phase engine, for its closed-form tests |
| model/bandwidth.py | each gear's -3 dB of the jitter transfer, noise on |
| model/phasestep.py | the loop bench's tracking run in the model: TRACK at preset codes with a phase step, and its settling |
| model/__main__.py | the command line |

## Command

    python3 -m model model/corners/tt.toml [--positions 8] [--phases 8] [--gap-us 2] [--seed 1] [--bandwidth]

It prints one line without ` = ` naming the run as the model's, then
`name = value` lines: `coldstart_us` (worst over N = 16, 20, 24 and the
target positions), where that worst was, `relock_us` (worst over N,
positions and return phases), where that was, and the count of runs and of
runs that never locked (an unlocked run makes its figure `inf`). It exits
1 with a message on a missing or garbled figures file. About 3 s.
`--bandwidth` adds `bw_gearXX_mhz` for each gear, `bw_track_mhz` (gear 00)
and `bw_acq_mhz` (the widest of 01, 10, 11), at N = 24 (about 25 s): the
loop cold-started to lock, held in the gear (a measurement aid the RTL
does not have), the reference's edges moved by a sine of 0.5 p[gear] T,
and |H| by lock-in over 8192 cycles at 16 points from 0.2 to 20 MHz.

## The loop, a reference cycle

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
fourth clk_q edge after stall falls (ip/div456.spice).

## Against the RTL

Bit-true with the RTL as it stands, and compared with it cycle by cycle in
Icarus (tests/test_model_rtl.py): the loop filter (gears, step registers,
integral with 10 fractional bits, sigma-delta, rails, slip aid, band hop),
the lock detector, and the sequencer's states and timers from IDLE to
TRACK, with the mode rule and the SELFOSC count and voids. Written from the
plan, not yet in the RTL, and to be matched to it:

- BAND, between START (or TSPC_PD) and REALIGN: model/bandsearch.py. Six
  binary steps at fine 512 (8 settling cycles and a 64-cycle window
  each; a count below 64 keeps the bit), then band b + 1 counted over 256
  cycles and the nearer of b (its 64-cycle count times 4) and b + 1 kept;
  b = 63 counted at fine 1023 and b = 0 at fine 0, cal_fail only if the
  target lies beyond; a cycle whose count step exceeds 3 voids the window,
  four voids set cal_fail. 696 cycles without voids. The loop filter is
  loaded with the band found, fine 512, gear 11. Where the band step is
  under about two counts of the 64-cycle window (3 %), the scaled count can
  keep the farther of the two bands; at tt the fine range (9.5 % of f)
  covers either.
- Loss of reference (from ACQUIRE or TRACK; the model loses it nowhere
  else): lor set in the gap; the ref domain sees it after two
  returning reference edges (two flops) and the loop filter acts on those
  two; then QUALIFY (8 cycles, loop filter held), REALIGN, ACQUIRE at gear
  10 with the integral, its sigma-delta and the band kept; lor clears on
  reaching TRACK. During the gap every ref-domain flop holds, up/dn too.

## Figures at typical (model)

Command: `python3 -m model model/corners/tt.toml --bandwidth`, run on
commits 9b95dd4 and fbf0a4c with the same figures; ss and ff below without
--bandwidth on fbf0a4c.
Inputs: model/corners/tt.toml. The band table is built from the dco
bench's tt summary (ends, fine range), not measured band by band; gear
00's proportional step is the dco bench's, the other gears' are the DAC's
unit ratios; the detector's decision delay is the bbpd bench's and its
offset the loop bench's lock point; k and f_osc are fit_k's; the jitter
input (2 ps), the dividers' delay (0.5 ns) and the control delay (0.5 ns)
are assumed.

| figure | value | worst case | row |
|---|---|---|---|
| coldstart_us | 30.66 | N = 24, target at 0.5 of a band step | at most 40 |
| relock_us | 19.16 | N = 24 | at most 10: missed (docs/notes/model-realign-relock.md) |
| bw_track_mhz | 10.18 | N = 24 | at most 5: missed (docs/notes/model-track-bandwidth.md) |
| bw_acq_mhz | 4.13 (gear 10) | N = 24 | at most 5; not settled: the gears' limit cycles dominate the transfer (same note) |

The same command on model/corners/ss.toml and model/corners/ff.toml (built
the same way from those corners' bench figures, with the same assumed
jitter, delays and k): ss coldstart_us 29.64 (N = 16), relock_us 16.36
(N = 24); ff coldstart_us 29.46 (N = 24), relock_us 19.9 (N = 24).

Cold start is 840 cycles (16.8 us) to ACQUIRE (1 + 50 + 72 + 1 + 16 +
696 + 4), then the ladder (about 9.5 us) and the lock count (about 2.5 us).
With the jitter input at 0 and 4 ps: coldstart_us 30.54 and 29.80,
relock_us 21.14 and 20.78.

## A first look against the transistor loop (not the row)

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

`python3 -m pytest -q tests` (tests/test_model_figures.py,
tests/test_model_dlf.py, tests/test_model_loop.py, tests/test_model_rtl.py):
the DCO's phase and a fb count of known answers, the SELFOSC count and
mode, the sequence's cycle count, the band search on known counts (result,
neighbour, end bands, voids, cal_fail), the loop filter and lock detector
against cycles worked by hand, a linearised loop against its closed form
(one and two cycles of capture latency, a control delay) and its
bandwidth against H(z), cold start and relock, missing or garbled figures
(FigureError, exit 1). tests/test_model_rtl.py compiles the RTL with
Icarus and compares it cycle by cycle with the model on fixed-seed
vectors: the loop filter and lock detector (3 x 6000 cycles), and the
whole logic, rtl/damlock_logic.sv, against the model's Logic without the
band search (5 cases of 5000 cycles: CML and TSPC calibration, TRACK at
preset codes, straight to START at N = 16, SELFOSC voids to cal_fail). It
fails where iverilog is missing.

## Not built

Phase noise by source and integrated jitter (ISF, .noise), a settled
measurement of the acquisition gears' bandwidth, figures files made by the benches at CI's
corner (the three here are typed in from the notes), the comparison with
the transistor loop's phase step (model_agreement), and the Tcl bench that
measures the figures on transistors and runs the model.

## Status (work in progress)

What works and is tested: everything above. Open: the band search and
the relock path are the model's reading of the plan and wait for the RTL
to be compared with; the figures files are typed in from the notes, with
the jitter input, the dividers' delay and the control delay assumed; the
rows relock and bw_track are missed at every figure set run (two notes in
docs/notes/, model-realign-relock.md and model-track-bandwidth.md).
