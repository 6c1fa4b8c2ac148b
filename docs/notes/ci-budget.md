# CI budget: CPU-minutes by bench, corner and sample

`.ci/run` calls `make test`, whose `signoff run -j 8` runs every bench at
every corner on the 8 cores. Each row is one bench run (one corner or one
mismatch sample): its ngspice processes at once, and the wall minutes of
the run as measured under `signoff sim` on this machine with six to eight
other ngspice processes running (schematic, the cells of this commit's
parents). CPU-minutes = processes x wall. CI's own limit is 120 minutes;
the aim is 75.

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
