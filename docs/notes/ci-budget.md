# CI budget: CPU-minutes by bench, corner and sample

`.ci/run` calls `make test`, whose `signoff run -j 8` runs every bench at
every corner on the 8 cores. Each row is one bench run (one corner or one
mismatch sample): its ngspice processes at once, and the wall minutes of
the run as measured under `signoff sim` on this machine with six to eight
other ngspice processes running (schematic, the cells of this commit's
parents). CPU-minutes = processes x wall. CI's own limit is 120 minutes;
the aim is 75.

The table and the paragraphs after it up to the last section were
measured before the DAC's second attempt, at two processes a bench; the
last section ("The whole run at c49c39c") gives the current costs and
processes.

| bench | corner / sample | processes at once | wall, min | CPU-min | measured by |
|---|---|---|---|---|---|
| dco | tt | 2 | 7.0 | 14 | `signoff sim signoff/damlock.toml dco --corner tt` |
| dco | ss | 2 | 6.0 | 12 | the same, `--corner ss` |
| dco | ff | 2 | 10.2 | 20 | the same, `--corner ff` |
| dac | tt, ss, ff (no temperature ends: its rows carry no `at`) | 2 | 13.3 for the three at once | 60 for the three (user time) | `signoff sim signoff/damlock.toml dac --corner tt,ss,ff -j 3`, with two to four other ngspice processes on the machine |
| dco | tt, ss and ff, each at -40 and 125 C (the range rows' `at`) | 2 | 2.2 to 2.7 each, with two to four other runs on the machine (7 to 10 with six to eight, as the corners' own runs above) | about 5 each here, up to 20 on a full machine; up to 100 for the six | `signoff sim signoff/damlock.toml dco --corner tt,ss,ff -j 1` (the rows' `at` adds the six) |
| dco, drift_pct's runs, inside each of the nine dco runs above | every corner and temperature | 2 | 0.2 to 0.4 (two or three runs of about 30 simulated ns) | under 1 each, under 9 in all | the same |
| cmldiv | tt, ss, ff, each at its own temperature and at -40 and 125 C (selfosc_predict's `at`): 9 runs | 1 to 2 (the fmax bisection two runs at once) | 31 for the nine, two at a time, with two to six other ngspice processes on the machine | 22 for the nine (user time; the ninth, ff at 125 C, hung in the transient operating point until signoff's 20-minute limit with the 1 TOhm shunt) | `signoff sim signoff/damlock.toml cmldiv --corner tt,ss,ff -j 2 --samples 0`; ff at 125 C with 1 GOhm alone: `signoff sim signoff/damlock.toml cmldiv --corner ff --at temp=125 --samples 0`, 6 minutes wall |
| cmldiv | 20 samples at tt (selfosc_predict_mismatch), with the tt runs at -40, 25 and 125 C | 1 to 2 | about 5 each | 67 for the 23 runs (user time) | `signoff sim signoff/damlock.toml cmldiv --corner tt --samples 20 -j 4`: 19 minutes wall |
| div | tt, ss, ff | 1 | about 2 each | 6 | `signoff sim signoff/damlock.toml div --corner tt` |
| bbpd | tt, ss, ff | 1 | about 2 each | 6 | `signoff sim signoff/damlock.toml bbpd --corner ss,ff` |
| loop | tt | 1 (code search), then 3 (T1a, T1b, C), then 2 (T1c, C), then 2 (T2, C) | about 32 | about 50 | `signoff sim signoff/damlock.toml loop --corner tt,ss -j 2` |
| loop | ss | 1, then 2, then 1, then 1 | about 27 | about 30 | the same |
| loop | ff | 1 (code search; the bench then stops, see below) | about 6 | about 6 | `signoff sim signoff/damlock.toml loop --corner ff` |
| logic | one run, no corner | 2 (vvp) | about 1 | about 2 | `signoff sim signoff/damlock.toml logic --corner tt` (42 cases, 56 s wall) |
| logic, its fault (tests/faults/logic_lor_timer_on_ref.patch) | one run | 2 | about 1 | about 2 | estimated as the bench's own run; signoff reruns the bench on the patched copy |
| model | tt | 2 | 5.7 | 11 | `signoff sim signoff/damlock.toml model --corner tt` (648 s of one thread, 1545 simulated ns) |
| model | ss | 2 | 5.7 | 10 | the same, `--corner ss` (615 s, 1553 ns) |
| model | ff | 2 | 6.1 | 12 | the same, `--corner ff` (694 s, 1453 ns) |

The loop bench at tt, in detail (`signoff sim signoff/damlock.toml loop
--corner tt,ss -j 2`, its cost_* figures, with the ss corner and one ff
run beside it): code search about 5 minutes; runs T1a and T1b at once,
403 simulated ns, 268 s; run T1c, 403 ns, 202 s; run T2, 2182 ns (84
tracking cycles), 1195 s (0.55 s a ns); run C beside them, 1560 ns, 829
s. At ss: T1 248 s, T1c 192 s, T2 907 s. No run is over 40 minutes of one
thread at tt or ss. At ff the deck costs more: T1 there took 761 s for
403 ns (1.89 s a ns, with dco_rx's copy driver loaded; 2.67 before), so
T1c and T2 would take about 81 minutes of one thread, over the 40-minute
limit; in this cut the bench stops at ff after its code search and
fails, and the rows it feeds at ff are on signoff/pending
(docs/notes/loop-runtime.md).

Sum: about 225 CPU-minutes, about 28 minutes of the 8 cores if they were
packed perfectly, before the model bench, which adds about 33
(docs/notes/model-bench.md); the loop bench at tt is the longest single chain (about
38 minutes with other runs beside it) and sets the wall time. The whole
`.ci/run` on a clean clone at commit 54a7d31 took 34 minutes 19 s wall,
and at a6e0e0f (84 tracking cycles) 35 minutes 16 s (124 CPU-minutes of
user time as `time` counted it), each with other work on the machine
beside it. With the logic and model benches and the logic fault, the
whole run at 249372f took 58 minutes 15 s (206 CPU-minutes of user
time), with two model-bench runs and for its last 28 minutes a second
whole run beside it; that second run, at e913e3b, took 41 minutes 30 s,
alone on the machine for its last 14. The run at 5eae7d9 (docs changed since e913e3b), alone on the machine, took 38 minutes 33 s (178 CPU-minutes of user time) and printed the same table. The wall time of each
landing is recorded in README.md.

With the dco bench at every corner and temperature end (nine runs), the
cmldiv bench at nine and 20 mismatch samples, the whole `.ci/run` at
cb68ded took 59 minutes 18 s wall, alone on the machine (the loop at tt
and ss, each about 45 minutes of chained runs, set it). The margin to
the 75-minute aim is about 16 minutes: a new bench that runs beside the
loop fits, one that runs after it does not.

DAC dynamics, bench dac (rows carry_kick_lsb and prop_settle_pct,
docs/notes/dco-dac-dump.md): the band search for 1.2 GHz and the fine
gain, then three transients for the carries (toggled, held low, held
high; the three carries one after another in each) and three for the
proportional steps (a run without a step, the gear-00 step, the gear-11
step held 200 ns), 207 or 227 ns each, two at a time, once at each of
tt, ss and ff.

The dac bench came back with the DAC's second attempt (commits cffadfa,
c1c9b86). In a development run with the loop at tt and ss and the dac
bench at tt, ss and ff all on the machine at once (16 to 18 ngspice
processes on 8 cores), the model bench at tt, ss and ff (`-j 3`) did not
finish within its 20 minutes; its time-out is now 30. The loop at tt in
the same crowd took 66 minutes wall (its tracking run 50 of them), against
about 32 with six to eight other processes: the loop sets CI's wall time,
and every bench beside it lengthens it.

The whole `.ci/run` at 8714a3e (clean clone, alone on the machine but for
its own runs): signoff started the benches in the order damlock.toml
listed them, as far as the run's folders show; the loop, listed fourth
behind dco (nine runs), dac (three) and cmldiv (nine and 20 samples),
began its runs 26 minutes after the run began, and with 12 to 15 ngspice
processes on the 8 cores its first passes took 15 to 20 minutes and T1c
about 15. The loop and the model are now listed first (commit b6ad44e).

That run (`.ci/run` at 8714a3e, clean clone) took 107 minutes wall (512
CPU-minutes of user time) and ended SIGNOFF FAIL on time-outs alone: the
loop at tt had not finished after 80 minutes, the model at ff after 30,
the dac bench at tt, ss and ff after 30. The time-outs are now loop 100,
model 60, dac 60 minutes, and the loop and model start first; the
75-minute aim is missed by that run, and the next whole run, at the
commit after these changes, has not been made.

## The whole run at c49c39c: processes a bench, and what each run cost

The DAC's second attempt (RV-7, RV-8) doubled the cost of every deck that
holds the DCO. The dco bench's drift deck at tt (`dco_drift_t25.spice`,
23.8 simulated ns at T/50, from `signoff sim signoff/damlock.toml dco
--corner tt`), rerun by `ngspice -b` alone on the machine: 18.5 s with
the DAC of 2006dfc (417 devices), 10.0 s with the DAC and ip/dco.spice of
dcb5140 (the binary DAC before RV-7, 130 devices); ngspice's `rusage`
gives 11.4 s of its 16.9 s of analysis to loading the matrix (device
evaluation), so the cost follows the device count. The table above was
measured before that DAC: the dco, dac, model and loop benches now cost
about twice what it says. ngspice's `bypass=1` made the same deck 28 %
faster but moved its frequency by 0.16 % (1.19375 against 1.19182 GHz),
so it is not used.

The same deck in copies at once (one thread each): 18.5 s alone; 18.8 to
23.6 s with 4 at once; 21.1 to 26.0 s with 8; 32.1 to 40.7 s with 12. Up
to 8 processes on the 8 cores a run costs up to 1.3x its time alone;
beyond 8, time-sharing adds in proportion. In the whole run at 8714a3e,
each bench ran two ngspice processes at once and signoff ran 8 benches:
12 to 20 processes, and the loop's first passes at tt took 1189 s
against 268 s alone (4.4x).

Since c49c39c every bench but the loop runs one ngspice process at a time
(DAMLOCK_SPICE_JOBS=1 in its command in signoff/damlock.toml, held by
benches/lib/bench.tcl), and the loop three. signoff starts the runs in
this order, as the run's folders show: the dco bench at the six
temperature ends, the cmldiv runs (ss, the six temperature ends, then the
20 samples), the model at tt, ss and ff, the loop at tt, ss and ff, the
logic, div and bbpd benches, the dac bench and the dco bench at its three
corners; the order of benches in signoff/damlock.toml does not set it.

`.ci/run` at c49c39c on a clean clone, with an empty HOME, alone on the
machine: **70 minutes 47 s wall** (447 CPU-minutes of user time), verdict
SIGNOFF OPEN (every failed item on signoff/pending). Wall minutes of each
run, from its folder's times (at most 8 to 11 ngspice processes at once):

| bench | runs | wall, min each | started, min after the run began |
|---|---|---|---|
| dco | six temperature ends | 11 to 12 | 0.7 |
| cmldiv | ss, six temperature ends, 20 samples | about 3 | 0.7 to 18.6 |
| model | tt, ss, ff | 23 to 26 | 18.8 to 20.1 |
| loop | tt, ss | 16 and 19 to T2's start, then T2 | 20.5 |
| loop | ff (code search, then it stops) | 4 | 21.9 |
| logic | one | 1 | 22.3 |
| div | tt, ss, ff | 3 | 22.4 to 26.1 |
| bbpd | tt, ss, ff | 1 | 26.2 to 27.8 |
| dac | tt, ss, ff | 24 to 27 | 28.3 to 29.4 |
| dco | tt, ss, ff | 9 to 10 | 42.6 to 45.7 |

The loop sets the wall time: at tt its code search, first passes (660 s
for 403 ns, 1.64 s a ns), T1c (450 s) and tracking run (1795 s for 1702
ns, 60 cycles) ran from 20.5 to about 69 minutes; at ss T2 took 1531 s.
The logic fault's rerun took 56 s after it. The loop then had 60
tracking cycles (84 before): the step settled in 11 cycles at tt and 24 at
ss at cffadfa, and 32 and 36 in this run (docs/notes/loop-runtime.md).

From 38c6b9f the loop's START lasts 16 cycles instead of 22 and its first
passes stop at edge 13 instead of 19: 283 simulated ns for T1a, T1b and
T1c instead of 403, and 120 ns less in T2 (docs/notes/loop-runtime.md).

The whole run at 74b3996 (38c6b9f's loop, 60 tracking cycles, clean
clone) was stopped at 51 minutes: the loop began 21.3 minutes in, as
before, but its first passes ran at 2.07 s a ns at tt (584 s for 283 ns)
and T1c at 2.0 (565 s), beside the model's three band sweeps at fine
1023 and the dac bench, so that T2 at tt began 44 minutes in and would
have ended near 80. The machine is close to its throughput there (about
450 CPU-minutes of user time on 8 cores), and the loop's chain sets the
end. From 73d4854 every bench but the loop runs at nice 19 (so the
loop's three or fewer processes are not time-shared with the others'),
and the tracking run lasts 48 cycles (the step settled in 14 cycles at
tt and 16 at ss at 38c6b9f): T2 at 1342 simulated ns.

The whole run at 73d4854 (nice 19, 48 cycles; clean clone): the loop
began 24.5 minutes in; its first passes at tt took 570 s for 283 ns (2.0
s a ns) and T1c 494 s, no faster than at 74b3996 beside benches at the
same priority, so memory traffic, not time-sharing, slows the loop's
decks when eight or more ngspice processes run. The niced benches were
starved instead: the model's runs were still going 40 minutes after they
began, and the dco bench's three corners began 77 minutes into the run,
after the loop had ended at ss (T2 2052 s for 1342 ns; step 68.7 ps
settled in 17 cycles, phase_pp_ps 7.69, ratio 23.9995). The loop at tt
settled a 54.3 ps step in 14 cycles (phase_pp_ps 13.6, ratio 23.9998;
T2 2594 s for 1342 ns, 1.93 s a ns). The run ended SIGNOFF OPEN after
98 minutes 13 s, over the 75-minute aim. nice is taken out again (the commit after 887567c),
back to the scheduling of the run at c49c39c (70 minutes 47 s) with the
shorter loop of 38c6b9f and 73d4854; that configuration has not been run
whole.

What would bring the whole run reliably under 75 minutes, not made yet:
end the tracking run 20 cycles after its error first falls to 10 % of
the step (planned for the loop at every corner), start the calibration
run C (1550 simulated ns at tt) with T2 rather than with the first
passes, so that the chain's first passes run beside one process fewer,
and find why the dco bench's fine-1023 sweeps cost twice its fine-0
sweeps.

## The loop with one first pass (the commit after a60ce50)

The whole run at a60ce50 landed green in 86 minutes (5182 s, CI's own
record), over the 75-minute aim; the loop's chain at tt (code search,
T1a and T1b, T1c, T2: 1908 simulated ns after the search) set it. From
the commit after a60ce50 the tracking run's reference follows the DCO's
free frequency at the preset codes (docs/notes/loop-runtime.md), and T1b
and T1c are gone: the chain is the code search (about 1 minute), T1 (283
simulated ns) and T2 (1342 ns), 1625 ns, and each of tt and ss runs 566
simulated ns less (about 10 to 20 CPU-minutes a corner at 1 to 2 s a
ns). The loop now runs at most two ngspice processes (T1 or T2, and run
C beside them at tt). Alone on the machine but for its own three
processes (`signoff sim signoff/damlock.toml loop --corner tt,ss -j 2`):
tt T1 280 s, T2 1081 s, C 1102 s; ss T1 208 s, T2 941 s; about 23
minutes wall for the two corners.

The whole `.ci/run` at c3635dd on a clean clone, with an empty HOME,
alone on the machine: **60 minutes 47 s wall** (442 CPU-minutes of user
time), verdict SIGNOFF OPEN (every failed item on signoff/pending).
Minutes after the run began, from each run's folder (its cells file
written, its command log's last write):

| bench | runs | started | ended |
|---|---|---|---|
| dco | six temperature ends | 0.6 | 9.6 to 11.4 |
| cmldiv | ss, six temperature ends, 20 samples (about 3 to 4 minutes each) | 0.6 to 16.7 | 3.7 to 20.1 |
| model | tt, ss, ff | 17.1 to 18.1 | 41.8 to 45.4 |
| loop | tt, ss | 19.8 | 59.2 and 54.6 |
| loop | ff (code search, then it stops) | 19.9 | 23.3 |
| logic | one | 20.0 | 21.1 |
| div | tt, ss, ff | 20.1 to 22.9 | 22.9 to 26.0 |
| bbpd | tt, ss, ff | 23.3 to 24.6 | 24.6 to 26.0 |
| dac | tt, ss, ff | 24.9 to 26.0 | 56.0 to 59.8 |
| dco | tt, ss, ff | 41.8 to 45.4 | 54.8 to 58.7 |

The loop at tt: T1 364 s (1.29 s a ns), T2 1936 s for 1343 ns (1.44 s a
ns); at ss T1 328 s, T2 1699 s. The loop at tt and the dac bench end
together near 60 minutes; the logic fault's rerun (56 s) follows. The
margin to the 75-minute aim is about 14 minutes.

A second whole run, at ed82f3f (a comment and docs changed since
c3635dd), on a fresh clone with an empty HOME and CI=true: **71 minutes
7 s wall**, 518 CPU-minutes of user time, SIGNOFF OPEN, with the loop's
figures to the digit as at c3635dd (T2 2188 s at tt, 1964 s at ss,
against 1936 and 1699). The same code ran 10 minutes longer and used 76
more CPU-minutes of user time; why was not found. The margin to the 75-minute aim
was 4 minutes in that run: the loop at ff and the new benches still to
come will not fit beside it without more cuts.

## The runs the later work adds: a budget from the profile (estimates)

Written before the cost cut's target is set, from the profile of the
loop's T1 deck (docs/notes/loop-runtime.md, "Where the time goes":
`tclsh benches/dev/profile.tcl CORNER ip base` at d19bc65, schematic,
40 ps limit, on a machine loaded with seven to eleven other runs) and
the convergence run's cost ratios (docs/notes/loop-step-limit.md: 1,
1.3, 2.3 and 4.3 times the 40 ps cost at 40, 16, 8 and 4 ps). Cost of
the whole core, one thread, loaded machine: tt 1.4 s a simulated ns
(0.8 alone), ss 1.5, ff 4.7 (2.7 to 4.4 times tt), each plus about 1
minute to load the netlist. These are estimates, not runs; every figure
below is simulated ns times those costs.

| run | simulated ns | at 40 ps: tt / ss / ff, CPU-min | at 8 ps: tt / ss / ff, CPU-min |
|---|---|---|---|
| loop: code search, T1, T1' (283 ns each), T2 (60 cycles, 1582 ns) | 2150 | 51 / 55 / 170 | 116 / 124 / 390 |
| loop, the two-run form's transistor part: ten reference cycles from the operating point with a 130 ns lead-in, started in lock | 340 | 9 / 10 / 28 | 19 / 21 / 62 |
| loop_tspc: as the loop (or its two-run form) | 2150 (340) | 51 / 55 / 170 (9 / 10 / 28) | 116 / 124 / 390 (19 / 21 / 62) |
| lor: TRACK from the operating point at preset codes, 5 cycles in lock, 20 periods lost, 5 restored | 700 | 17 / 18 / 55 | 38 / 41 / 127 |
| noise: the kick deck (the DCO alone on its taps, 20 to 50 kicks, at 4 ps or less), about 200 ns | 200 | - | about 10 to 20 a corner at 4 ps (the DCO alone is some 40 % of the core's devices) |
| noise: `.noise` at 8 bias points, DCO, receivers, dividers, detector | - | a few minutes a corner (each `.noise` one operating point) | |
| duty: three frequencies into 500 fF, CML and TSPC, about 60 ns each, at every corner and temperature end (9) and 20 samples at tt | 360 a run | about 9 a run; 29 runs, about 260 | |
| faults: each reruns its row at every corner the row holds (signoff runs them last) | | the logic fault 2; a block fault aimed at a bench of about 5 CPU-min a corner, 15 | |

What follows:
- At 40 ps the loop at ff alone (about 170 CPU-minutes, T2 some 125
  minutes of one thread) is over the 40 minutes a run may take; so is
  T2 at tt and ss at 8 ps (about 85 minutes). The whole transistor
  tracking run cannot stay at every corner at a converged step limit:
  the specification's two-run form (a behavioural settling run fitted
  at the corner, and ten reference cycles on transistors started in
  lock) serves there, about 19 / 21 / 62 CPU-minutes at 8 ps, and ff
  still needs its Newton trap mended (dco_rx's outd and the ymux wire
  cut ff's iterations by 41 % in the profile's what-if) to come under
  40 minutes a run.
- Summed at 8 ps with the two-run form for loop and loop_tspc, lor at
  three corners, the noise runs and duty: about 100 + 100 + 205 + 60 +
  260, some 730 CPU-minutes on top of today's run (about 450), some 150
  minutes of the 8 cores if packed perfectly: over CI's 120-minute
  limit. The cuts that the profile points at (the DAC's decode, done;
  the ff trap; the netlist's load time, a minute a run) and fewer duty
  runs (its temperature ends and samples are the largest single item)
  are what must bring it under 75.
- signoff starts the runs of the rows' temperature ends and samples
  first (dco, cmldiv), then the model's and the loop's corners, then
  the project's own rows' benches, and the faults last (the whole run at
  c3635dd, table above). A new bench's corners start with the loop's,
  so the loop's chain at tt (search, T1, T1', T2: about 55 minutes in a
  whole run) still sets the wall time.

## The whole run at 1191b46

`.ci/run` on a clean clone with an empty HOME and CI=true, alone on the
machine: **89 minutes 33 s wall** (5373 s), exit 0, SIGNOFF OPEN (every
failed item on signoff/pending), over the 75-minute aim and within CI's
120. The loop's chain at tt set it: the code search, T1 (283 ns), T1'
(the fine code corrected, 283 ns) and T2 (60 tracking cycles, 1585
simulated ns, 1.59 s a ns; ss 1.36 s a ns), and the loop began some 25
minutes into the run. T1' and the 12 more tracking cycles added about
20 minutes of the chain against c3635dd; the DAC's decode in the logic
did not take back as much (T1 at tt 1.82 s a ns in this run against 1.29
at c3635dd, on a machine as loaded). Cutting the chain (the two-run form,
the T2 length rule) is owed (signoff/pending, loop_cost_target,
loop_t2_length).

## Changes after 1191b46 that move the budget

- The loop's T2 stops 20 cycles after its error has held (at most 70
  tracking cycles): at tt 39 cycles and 1165 simulated ns against 60 and
  1585, at ss 52 and 1423 (`signoff sim signoff/damlock.toml loop
  --corner tt` at 42b5acc, `--corner ss` at 3492522); about 11 minutes
  less of the tt chain at 1191b46's 1.59 s a ns.
- The dac bench adds two runs of 209 ns at T/100 (the carry toggles,
  RV-16), about 14 minutes a corner one at a time, and now runs two at a
  time (it started 35 minutes into the 1191b46 run and ran 34 to 44
  minutes a corner one at a time, beside the loop).
- The cmldiv chain deck states its TSPC nodes by .ic in place of the 1
  GOhm shunt; its operating point is found by Newton at seven of nine
  corner and temperature pairs (cost not measured).
- dco_rx's outd carries its wire: at ff the core costs 2.63 s a
  simulated ns in the profile deck against 4.06 (the loop at ff is still
  not in CI).

## The whole run at 160444e

`.ci/run` on a clean clone with an empty HOME and CI=true, alone on the
machine: **80 minutes 58 s wall** (4858 s), exit 2, **SIGNOFF FAIL**: the
loop bench at tt failed after its tracking run had ended, on a message
ngspice printed at T2's first pause (the stale text of the operating
point's recovered Newton failure; docs/notes/loop-runtime.md, "An eighth
trap"); fixed in f3e3d42 (bench::check_log). Every other failed item was
on signoff/pending. Start and end of each run, minutes from the start of
`.ci/run` (the folders' times; signoff began at 0.9):

| runs | start | end |
|---|---|---|
| dco at the six temperature ends | 0.9 | 14.1 to 16.8 |
| cmldiv at the temperature ends and ss, 20 samples | 0.9 | about 22 |
| model tt, ss, ff | 22.0 to 23.0 | 53.6 to 58.2 |
| loop tt (code search, T1, T1', C, T2 held at cycle 25, 45 cycles, 1283 ns) | 23.9 | 79.7 |
| loop ss (T2 held at cycle 30, 50 cycles, 1383 ns, 1.62 s a ns) | 24.6 | 74.6 |
| logic, div, bbpd | 25.4 to 29.6 | 26.6 to 30.9 |
| dac tt, ss, ff (two runs at a time, eight runs) | 29.9 to 30.9 | 66.1 to 70.9 |
| dco tt, ss, ff | 53.7 to 58.4 | 72.7 to 78.2 |
| the logic fault | 79.7 | 81.0 |

The loop's tt chain set the wall time again: it began 24 minutes in and
took 56 minutes (T1 1.28, T1' 1.73 s a simulated ns), with 12 to 20
ngspice processes on the 8 cores until the dac and dco runs ended. Against
1191b46 (89 minutes 33 s) the shorter T2 took back about 8 minutes; the
dac bench's two added runs, two at a time, ended before the loop. Over
the 75-minute aim by about 6 minutes: the tt chain would need to start
some 6 minutes earlier or run that much faster (the two-run form, or a
cheaper core).

## The whole run at a69e09b

`.ci/run` on a clean clone with an empty HOME and CI=true, alone on the
machine: **57 minutes 59 s wall** (3479 s), exit 0, **SIGNOFF OPEN**:
every failed item on signoff/pending, lock and count met at tt, ss and
ff (at ff by the two-run form: run S's lock figures, run P's count).
Start and end of each run, minutes from the start of `.ci/run` (the
first and last file times of each run's folder; signoff began at 0.8):

| runs | start | end |
|---|---|---|
| dco at the six temperature ends | 0.8 | 8.2 to 9.3 |
| cmldiv at the temperature ends and ss, 20 samples | 0.8 | 19.2 |
| model tt, ss, ff | 16.6 to 18.3 | 39.1 to 41.5 |
| loop tt (code search, T1, T1', C, T2 held at cycle 25, 45 cycles, 1282 ns, 1.07 s a ns) | 18.6 | 50.7 |
| loop ss (T2 held at cycle 38, 58 cycles, 1542 ns, 0.87 s a ns) | 18.7 | 48.3 |
| loop ff (code search, proportional pair, T1 1.49, T1' 1.92 s a ns, run S 1339 ns at 0.21, run P 581 ns at 1.43) | 18.8 | 54.7 |
| logic, div, bbpd | 18.8 to 24.7 | 19.8 to 26.2 |
| dac tt, ss, ff | 24.7 to 39.1 | 48.0 to 57.1 |
| dco tt, ss, ff | 40.1 to 48.0 | 50.8 to 55.8 |
| the logic fault | 57.1 | 58.0 |

Within the 75-minute aim with the loop at ff in it, by 17 minutes.
Against 160444e (80 minutes 58 s) the loop's chains began 5 minutes
earlier (18.6 against 23.9: the dco temperature ends took 8 to 9
minutes against 14 to 17; the dco decks run KLU since then), and the tt chain took 32 minutes
against 56 (T1 0.79 and T1' 0.98 s a simulated ns against 1.28 and
1.73; T2 1.07 over 1282 ns, held at cycle 25 in both). The ff chain's 36 minutes now end the
loop; the dac bench's ff run (started 39.1) ends the run. The costs
are this run's cost_* figures, on a machine shared with the other
benches.

## The whole run at 4e62c91: the two-run form at every corner

`.ci/run` on a clean clone with an empty HOME and CI=true: **53 minutes
10 s wall** (3190 s), exit 0, **SIGNOFF OPEN**: every failed item on
signoff/pending, lock and count met at tt, ss and ff by the two-run form
(run S's lock figures, run P's count). The machine held the run and one
development ngspice process beside it (the loop bench's run P at ff at 8
ps with reltol 1e-5, docs/notes/loop-step-limit.md) for its first 48
minutes. Start and end of each run, minutes from the start of `.ci/run`
(the first and last file times of each run's folder):

| runs | start | end |
|---|---|---|
| dco at the six temperature ends | 0.9 | 8.2 to 9.2 |
| cmldiv at the temperature ends and ss, 20 samples | 0.9 | 18.6 |
| model tt, ss, ff | 15.4 to 17.4 | 36.4 to 40.5 |
| loop tt (code search, T1 0.79, T1' 0.66 s a simulated ns, C beside them; run S 1439 ns at 0.23, run P 581 ns at 1.15) | 17.6 | 42.5 |
| loop ss (T1 0.71, T1' 0.57; S 0.20; P 1.04) | 17.6 | 40.2 |
| loop ff (T1 1.23, T1' 1.72; S 0.27; P 1.20) | 17.8 | 50.5 |
| logic, div, bbpd | 17.8 to 24.2 | 19.0 to 25.7 |
| dac tt, ss, ff | 24.2 to 36.4 | 45.6 to 52.4 |
| dco tt, ss, ff | 37.5 to 40.5 | 46.8 to 48.4 |
| the logic fault | 52.4 | 53.2 |

Against a69e09b (57 minutes 59 s) the tt chain took 25 minutes against
32 (runs S and P, 5.5 and 11.2 minutes, in place of T2's 23) and ss 23
against 30; the ff chain, the same runs as before, took 33 minutes
against 36 and now ends the loop, 2 minutes before the dac bench's ff run
ends the run. Within the 75-minute aim by 22 minutes. The costs are
this run's cost_* figures, on a machine shared with the other benches.

## The whole run at 49076fd: run P at the convergence rule's setting

`.ci/run` on a clean clone with an empty HOME and CI=true, alone on the
machine: **69 minutes 52 s wall** (4192 s), exit 0, **SIGNOFF OPEN**
(every failed item on signoff/pending); 396 unit tests, the logic's 382
+ 12 + 6 checks (2 listed misses) and the logic fault passed. Lock and
count met at tt, ss and ff by the two-run form, run P now at 8 ps with
reltol 1e-5 from its pause (docs/notes/loop-step-limit.md). Start and
end of each run, minutes from the start of `.ci/run` (each run's header
file written, its command log's last write):

| runs | start | end |
|---|---|---|
| dco at the six temperature ends | 0.9 | 6.1 to 6.9 |
| cmldiv at the temperature ends and ss, 20 samples | 0.9 | 9.3 (the ends and ss), 15.8 (the samples) |
| model tt, ss, ff | 12.8 to 15.3 | 33.9 to 38.4 |
| loop tt (code search; T1 203 ns at 2.25 s a simulated ns; run S 0.22 beside run P's lead-in; run P 580 ns at 3.92; run C at 0.84 beside them) | 15.4 | 61.8 |
| loop ss (T1 2.11; S 0.21; P 3.55) | 15.4 | 57.8 |
| loop ff (T1 2.77; S 0.24; P 4.40) | 15.5 | 68.9 |
| logic, div, bbpd | 15.6 to 21.3 | 16.8 to 22.5 |
| dac tt, ss, ff | 21.5 to 33.9 | 44.3 to 52.3 |
| dco tt, ss, ff | 36.0 to 44.3 | 46.3 to 51.8 |
| the logic fault | 68.9 | 69.6 |

The loop's chains took 46.4, 42.4 and 53.4 minutes at tt, ss and ff
(4e62c91, run P at 40 ps with T1 and T1': 25, 23 and 33); run P alone
2271, 2067 and 2551 s, at 12 to 13 ngspice processes on the 8 cores for
most of its run (load average 10 to 12.6 in the middle of the run). The
ff chain ends the run, 5 minutes inside the 75-minute aim. Each figure
of the loop is the development runs' of docs/notes/loop-two-run.md to
the printed digit at ff and tt, and at ss the fine code is 290 (the
development run at edge 13 chose 289): run P 24.0053, +89.8 ppm.
Nothing of the later work's runs (TSPC mode, loss of reference, duty,
the noise runs) is in this run: at this chain's cost each of them will
have to be budgeted against the 5 minutes left.

## The whole run at d0a8c10: over the 75-minute aim on a slower machine

`.ci/run` on a clean clone with an empty HOME and CI=true, alone on the
machine for its first 102 minutes (then, for 10 minutes, beside the two
dco runs of the side-by-side below, while only the ff chain's run P was
left): **118 minutes 55 s wall** (7135 s), exit 0, **SIGNOFF OPEN**
(every failed item on signoff/pending). That is over the 75-minute aim
and within CI's 120 by 1 minute; the ff chain's 92 minutes were within
the loop bench's 100. 405 unit tests, the logic's 382 + 12 + 6 checks
(2 listed misses) and the logic fault passed. New in this run: the
txclk bench (rows clkout_follow and tspc_follow, six runs) and dco_rx's
low-Vt pfet tails in every deck. Start and end of each run, minutes from
the start of `.ci/run` (each run's header file written, its command
log's last write):

| runs | start | end |
|---|---|---|
| dco at the six temperature ends | 1.6 | 14.0 to 15.1 |
| cmldiv at the temperature ends and ss, 20 samples | 1.6 to 21.8 | 6.1 to 25.7 |
| model tt, ss, ff | 21.8 to 22.3 | 51.5 to 52.7 |
| loop tt (T1 203 ns at 3.92 s a simulated ns; run S 0.23; run P 581 ns at 6.22; run C at 1.26 beside them) | 24.4 | 99.0 |
| loop ss (T1 3.63; S 0.22; P 5.40) | 25.2 | 91.1 |
| loop ff (T1 4.71; S 0.26; P 7.65, 4442 s) | 25.2 | 117.6 |
| logic, div, bbpd | 25.5 to 32.0 | 27.1 to 33.5 |
| dac tt, ss, ff | 32.5 to 51.5 | 63.5 to 80.7 |
| dco tt, ss, ff | 51.8 to 63.5 | 67.6 to 77.1 |
| txclk at the six temperature ends | 65.4 to 71.6 | 69.3 to 74.5 |
| the logic fault | 117.6 | 118.9 |

The loop's chains took 74.6, 65.9 and 92.4 minutes at tt, ss and ff;
the ff chain ends the run, as at 49076fd. Every run cost 1.5 to
2.6 times what it cost in the run at 49076fd, including those that did
not change: the dco bench's temperature ends took 12.4 to 13.5 minutes
against 5.2 to 6.0, T1 3.92 / 3.63 / 4.71 s a simulated ns against 2.25
/ 2.11 / 2.77, run P 6.22 / 5.40 / 7.65 against 3.92 / 3.55 / 4.40.
What the receiver change costs was measured side by side, each pair
started together on this machine: the dco pair while the run's last
loop run was still going (load 3), the profile pair after the run:

- `signoff sim signoff/damlock.toml dco --corner ss --at temp=-40` in a
  clone at 917b323 and one at d0a8c10: 605 s and 618 s wall (the dco
  bench's decks are the same text at both). Alone, at d0a8c10, the same
  command took 597 s; in the run at 49076fd the same bench at
  the six ends took 5.2 to 6.0 minutes eight at a time.
- `tclsh benches/dev/profile.tcl tt ip base` at d0a8c10 beside the same
  with a clone at 917b323's ip/ as IPDIR: 1.269 and 1.291 s a simulated ns (15597 and 15601
  transient iterations).

So the cell costs the same within 2 %, and the machine ran the project's
unchanged decks about twice as slowly as on the day of the 49076fd run;
the txclk bench's six runs (3.3 to 3.9 minutes each, beside the dac and
dco runs) are not on the ff chain. At 49076fd's costs this run's chains
would end near 70 minutes; that is an estimate from the two runs'
ratios, not a run. On a machine as slow as this one was, the whole run
sits at CI's limit, and the loop's ff chain at its bench's 100 minutes.
