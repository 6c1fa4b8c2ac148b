# loop: what the whole transistor deck costs, and why it cost three times more

## First form (too slow)

The first loop bench ran the whole sequence in one deck (reset, a bias
wait, SELFOSC, DECIDE, START, 80 to 150 cycles of TRACK) and made it twice
to place the phase step. At 0.6 to 2 s of one thread a simulated ns a
corner took over an hour of two ngspice threads, and its first tracking
pass alone took about 25 minutes in the clean-clone run of `.ci/run` at
commit 131524d.

## Cause found: XSPICE sets trtol to 1

ngspice cuts the truncation-error tolerance `trtol` from 7 to 1 in any
deck that holds an XSPICE 'A' device (its log says "Reducing trtol to 1
for xspice 'A' devices"); `.options trtol` is overridden, and only the
control variable `xtrtol` sets it. The loop deck holds the logic's bridges
and d_cosim, so it ran at trtol = 1 while the dco bench and the code
search, which have no 'A' device, run at 7.

Development decks (tt, schematic, the tracking run's deck from the
operating point to 80 ns, 40 ps step limit, `rusage all`; wall seconds
with six to eight other ngspice runs on the 8 cores):

| deck | accepted points | rejected | iterations | s |
|---|---|---|---|---|
| the loop deck (logic through d_cosim) | 5650 | 2391 | 32174 | 310 |
| the same with the logic's outputs from PWL sources, no 'A' device | 2251 | 194 | 13337 | 58 |
| that one plus a single adc_bridge on a constant, connected to nothing (60 ns) | 3790 | 1561 | - | 160 |
| the loop deck with `.options trtol=20` (140 ns) | identical to trtol 7 | | | |
| the loop deck with `set xtrtol=7` (140 ns) | 4127 | 473 | 25273 | 166 |

Neither a smaller step limit (20 and 25 ps), nor `itl4=30`, nor KLU
(17 % faster) changed the count of points; one idle adc_bridge did.
`set xtrtol=7` gives the loop deck the same tolerance as every other bench
and cut its cost from 3.3 to 1.2 s of one thread a simulated ns. It also
moved the DCO's frequency in the deck by 0.35 % (1.185227 against
1.181134 GHz at band 50, fine 490, about 90 ns after the start): the code
search and the loop now agree at the same tolerance and the same step.

## A second trap: time reversal in d_cosim

With the longer steps that trtol = 7 allows, the logic's output delay of
10 ps was shorter than an analog step. d_cosim then cut an accepted step
back to an output Icarus had already made, ngspice backed up a little
further, and Icarus reported "time reversal ... in Icarus Shim VPI"
(ngspice log of the tracking run, tt, at the reference edge that entered
START). The fix is a clock-to-output of 100 ps in the logic's d_cosim
instance (a kit flop's is about 0.3 ns): longer than the 40 ps step limit,
so d_cosim always posts its output directly (benches/lib/logic.tcl). The
bench treats any such line as an error.

## A third trap: ngspice lower-cases the logic's path

d_cosim's `sim_args` path is lower-cased with the rest of the netlist, so
a compiled logic under a folder with a capital letter (a `mktemp -d`
folder, say) is not found, and the co-simulator comes up with no ports
("mismatched XSPICE/co-simulator input counts: 1/0") and hangs the run.
`logic::deck` now names the logic by its path relative to the folder
ngspice runs in and refuses a path with a capital letter.

## A fourth trap: Newton's iteration at ff, -40 C (open)

At ff the deck needs about 14 Newton iterations an accepted time point
against 5 at ss, and its operating point 37,748 iterations against 161
at ss. Development decks (ff, the tracking run's deck to 40 ns, the same
machine load, `rusage all`): 13694 transient iterations, 1235 points,
437 s as it is; 13148 iterations with `gmin=1e-10`; 5684 iterations,
1060 points, 111 s (operating point 5541 iterations) with `rshunt=1e9`.
rshunt was tried in the loop deck and taken out again: with it the
tracking run at tt never locked (two runs; the DCO slowed by some 600 ppm
over 500 ns of TRACK while the detector asked for up every cycle), where
the same run without it locked at ss (the bench's run, below). The cause
was not found; the ff tracking run stays slow (over 40 minutes of one
thread), and lock and count at ff are open on signoff/pending. The
profile (below, "Where the time goes") finds a third of it at dco_rx's
copy output outd (fixed: outd now carries out's wire estimate, 35 % fewer
iterations at ff), and most of the rest at the mux output ymux.

## A fifth trap: pausing a run while the logic's events are processed

The first tracking runs paused ("stop when time > t") to measure fb's
phase and move the reference. Four of the paused runs (two at tt, two at
ff; about twenty were made) ended the pause with "doAnalyses: Too many
iterations without convergence" in place of "pause requested", and their
vectors could not be measured ("out of interval"): the pause fell while
ngspice was iterating a time point. The bench now never pauses: the tracking run's reference is a PWL
clock with the phase step written in, and fb's phase at the step is
interpolated from the two first-pass runs, which differ only in the fine
code (the bench prints the interpolation's error, phase_predict_err_ps).
The calibration run ends at a fixed time, two cycles after DECIDE.

## A sixth trap: the clock mux preloaded out of reset

The first operating-point runs preloaded mux_rst_n = 1. The clock mux's
retiming flops then started from the operating point's undecided state,
and at ss the mux passed no clock at all (ymux stuck at VDD, clk_q at 0,
fb at 1.38 V; development run of the tracking deck, ss, 150 ns). The mux
now sits in reset at the operating point and the logic releases it when
it leaves IDLE, as in the product.

## The lock point at the pins is not zero

In lock, fb crosses VDD/2 at the detector's pins 44 ps (tt) and 69 ps
(ss) before ref_in does: lock_point_ps, fb - ref_in, -44.2 and -68.6 ps
in `signoff sim signoff/damlock.toml loop --corner tt,ss -j 2`. (An
earlier version of this note gave 48 and 67 ps "after": the magnitudes
agree, the sign was written the wrong way round.) fb's edge from
div456 is slow (298 ps from 10 to 90 %, tt, tracking run) where ref_in's
is 80 ps, and the detector balances where its own input stages switch.
The bbpd bench, with fast edges on both inputs, finds an offset under
1 ps. The static phase between ref and the forwarded clock is not a row;
the slow fb edge is noted for the jitter work (it turns supply and
threshold noise into phase).

## The DCO drifts for some 300 ns after it starts

Starting from the operating point, the DCO in the core runs about 1.1 %
fast at first and settles with a time constant near 100 ns. Development
deck `diag.sp` (tt, the core with the logic's outputs from PWL sources,
band 50, fine 490, dco_en at 50 ns, 500 ns): 1.18124 GHz at 103 ns,
1.17362 at 205 ns, 1.16949 at 328 ns, 1.16861 at 451 and 472 ns. In the
same run the DCO's local bias line vbpl rose 2.2 mV (0.56022 to
0.56240 V) and the bias cell's vbn fell 1.4 mV after a fast 4 mV step at
the start, as the switching tails' kick-back settles on vbn (about 1.3 pF
on the bias cell's 5 uA diode) and vbpl follows (about 70 pF of gate on
its 32-unit diode). The loop bench's first tracking run with a 6-cycle
START (trtol 1) measured the free frequency about 60 ns after the start,
set the fine code from it, and then watched the DCO fall 1.1 % below it
in TRACK, where the integral path (1/16 LSB a cycle) cannot follow:
the phase ran away at 220 ps a cycle and never locked.

Fix in the bench: START lasts 22 cycles, and the free frequency and the
phase are read at its end, where the drift is under 50 ppm at tt. In the
product this settling is over long before band search ends (several
microseconds). Two runs at once, 96 fine codes apart, give the fine gain
at START's end as well: the code search's gain, read in its first
nanoseconds, was 20 % high at ss (83 against 68 kHz a code), and a
single-point correction left the DCO 26 codes short of 1.2 GHz at ss,
which the tracking gear cannot pull in.

The bias-matching change (docs/notes/bias-matching.md) replaced the bias
cell's 5 uA diode with an 80 uA reference that holds vbn still. With it
the drift at tt is smaller: the code search read 1.199721 GHz at band 51,
fine 575 in its first nanoseconds, and the tracking run's first pass
1.197216 GHz at START's end (-0.21 %, against -0.56 % before).

## Cost now

Each run's cost is printed by the bench (cost_*_wall_s, cost_*_sim_ns,
cost_*_s_per_ns: wall seconds of its one ngspice process). The figures of
the whole sign-off run are in docs/notes/ci-budget.md.

## Fixed: the phase step missed its target with the no-pause T2

Run: `signoff sim signoff/damlock.toml loop --corner tt,ss -j 2`, with T2's
reference moved by a shift predicted from T1a and T1b (no pauses). Both
corners ran to the end without a solver failure, at 0.57 to 0.76 s a
simulated ns (T1 about 5 minutes, T2 about 15, C about 15 at tt). The
phase step did not land:

| corner | fb - ref_in predicted at edge 19 | measured | phase_predict_err_ps | phase_pp_ps | ratio |
|---|---|---|---|---|---|
| tt | -6232.1 ps | -5009.5 ps | 1222.7 | 105.75 | 24.007 |
| ss | -9703.7 ps (edges moved +10296.3 ps after the wrap) | +9486.4 ps | 19190 | 114.7 | 23.993 |

At tt the error after the step was about 1.2 ns, 60 steps of the tracking
gear (1.75 ps a cycle), so the loop was still slewing at 2 to 5 ps a
cycle when the run ended. T2's free frequency (1.200042 GHz at fine 601)
was what T1's two runs predicted; the phase was not.

Cause. The next run printed fb - ref_in at edge 19 for each run
(`signoff sim signoff/damlock.toml loop --corner tt`, runs T1a, T1b and
T1c):

| fine | DCO free, GHz | fb - ref_in at edge 19 |
|---|---|---|
| 576 | 1.197354 | -5927.8 ps |
| 601 | 1.200042 | -5009.5 ps |
| 672 | 1.207535 | -7096.5 ps |

The frequency rises with the code, but the phase is not monotonic in it.
Over the 17 cycles from the DCO's start, the frequency alone moves fb's
edge 0.76 ns earlier from 576 to 601 and 2.87 ns earlier from 576 to
672; the measured phase moved 0.92 ns later and 1.17 ns earlier. What is
left after the frequency's part is +1.68 ns and +1.70 ns: two DCO cycles
at 1.2 GHz (1.667 ns), one cycle of the CML divide-by-two's output. So
the divider chain's first fb edge after the DCO starts from the operating
point falls one divide-by-two cycle apart at different codes; which
cell's starting state differs was not looked at. A phase that jumps by
whole cycles with the code cannot be interpolated between two codes. (The
bench's wrap of the prediction into [-T/2 + 3.5 ns, T/2 + 3.5 ns) also
made the ss error print as 19190 ps: modulo a reference period it was
810 ps, about one DCO cycle.)

Fix. Run T1c is T2's own deck at the fine code for the target, stopped
where T1 stops; it measures fb's phase at edge 19 and the free frequency
there, and the shift is taken from those. T2 is the same deck to that
edge, so it reaches the same phase (phase_predict_err_ps); at tt T1c
read -5009.5 ps, the figure the failed T2 had measured. T1c costs one
more T1 run (403 simulated ns, about 5 minutes) before T2. The step
response's measurement now fails when the last 20 cycles still slew
(benches/measure.py step_response), so a run that ends before lock gives
no settle_cycles or lock_point_ps.

Result (`signoff sim signoff/damlock.toml loop --corner tt,ss -j 2`,
schematic, e0_ps +7, 56 tracking cycles):

| corner | phase_predict_err_ps | phase_step_ps | settle_cycles | lock_point_ps | phase_pp_ps | ratio | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 0 | 61.0 | 19 | -47.0 | 13.9 | 23.9996 | 7.947 |
| ss | 0 | 35.8 | 33 | -19.7 | 26.0 | 24.0007 | 7.476 |

At tt the error falls from +14 ps to the lock point in 19 cycles and
stays within about 10 ps of it for the last 37 (docs/plots/lock_transient.png as committed then; the plot now shows the last run of this note).
At ss it does not settle to one point: after the step it wanders between
-7 and -33 ps over spans of 20 cycles, where the previous run (e0_ps -4)
ended at -68.6 ps with 8.2 ps of spread. The tracking gear's slew at ss
is small (track_step_ps 0.20 against 2.6 at tt; T1's fine gain there is
67 kHz a code against 106 kHz), which points at a slow wander led by the
integral path rather than a lock point; the model, not built yet, is
where that is to be checked.
Both runs meet the lock and count rows at ss; the wander is a figure for
the model's bandwidth and jitter work, and is not a row here.

With dco_rx's copy driver loaded (below), the same step at ss slewed
steadily and was still 12 ps from the lock point after 56 cycles, so
step_response failed on its slewing tail ("the last 20 cycles still
slew"). The tracking run now lasts 84 cycles. Result
(`signoff sim signoff/damlock.toml loop --corner tt,ss -j 2`, schematic,
with the loaded copy driver):

| corner | phase_step_ps | settle_cycles | settled_cycles | lock_point_ps | phase_pp_ps | ratio | power_mw | T2, s of one thread |
|---|---|---|---|---|---|---|---|---|
| tt | 49.2 | 19 | 65 | -44.2 | 23.9 | 24.0005 | 7.976 | 1195 |
| ss | 79.1 | 58 | 26 | -67.3 | 5.7 | 23.9999 | 7.502 | 907 |

At ss a 79 ps step takes 58 cycles to settle (track_step_ps 0.35 over its
first 8 cycles); at tt 19.
At tt the error in lock is not flat: about every 10 reference cycles it
jumps 10 to 20 ps toward zero and falls back over a few cycles
(docs/plots/lock_transient.png as committed then), which sets most of the 23.9 ps spread
(13.9 ps in the run before the copy driver was loaded, where no such
pattern stood out). Its cause was not looked at; the sigma-delta's
pattern and the integral's steps are the first candidates.

## Rerun with the logic in full (lor port)

The logic gained its band search, loss-of-reference timers, holdover and
relock, and a `lor` output port at the end of its d_cosim outputs, so every
loop deck changed; the bench was run again at tt and ss, one corner a copy
of the tree (`signoff sim signoff/damlock.toml loop --corner tt`, then
`--corner ss`; rtl/ and ip/ as at 3dc1aa7, schematic, 84 tracking cycles):

| corner | phase_step_ps | track_step_ps | settle_cycles | settled_cycles | lock_point_ps | phase_pp_ps | ratio | power_mw | T2, s of one thread (s a ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 70.7 | 8.0 | 8 | 76 | -40.2 | 19.2 | 24.0004 | 7.975 | 1169 (0.54) |
| ss | 71.9 | 0.52 | 35 | 49 | -66.9 | 7.4 | 24.0002 | 7.501 | 963 (0.44) |

Run C at tt: C = 129, CML chosen (771 s for 1560 ns). phase_predict_err_ps
0 at both corners.

At tt the error reaches the lock point's 10 % band at cycle 8 (from +30
ps), but it does not stay there: it keeps falling to -78 ps by cycle 33
and comes back to about -40 ps over the next 40 cycles
(docs/plots/lock_transient.png as committed then, from this run). Its slope between
cycles 14 and 33, about -1 ps a cycle, is a frequency error of about 50
ppm, half a fine code at tt; the shape is that of the integral taking
out a preset code's frequency error, but the integral's codes in T2 were
not read, so that cause is a reading of the shape, not a measurement.
settle_cycles counts to the first entry into the 10 % band as the
measurement defines it, so the 8 cycles here say nothing of the swing
after it; the model's step response, against this run, is where that
will be judged (step_err_pct, not built yet).
At ss the error slews at 0.5 to 3 ps a cycle for 40 cycles and holds
within 10 ps of -67 ps from there.

## At ff the deck costs three to four times as much (open, in part fixed)

Run: `signoff sim signoff/damlock.toml loop --corner ff`, with
benches/loop.tcl less its stop at ff (and with e0_ps -4 and 52 tracking
cycles, which do not touch T1). T1a, 403 simulated ns, took 1046 s (2.67 s
of one thread a ns) against 251 s at tt: 20409 time points against
13892, but 249873 transient Newton iterations against 76585, about 12 a
point against 5.5, and 4249 rejected points against 1695. Its operating
point failed gmin and source stepping (a singular matrix at a node
returned through res_xhigh_po, which moved between runs: a tap dummy's
coupling node, the CML's V_b) and came from ngspice's transient
operating point; at tt and ss the operating point converges directly.

Cause, found on short decks (T1a's deck from the operating point to 100
ns, and the code search's deck without the logic, 15 ns; each with a
block left out or a load added, one change at a time):
- The trigger is the temperature, not the process: the code search's
  deck at ff, -40 C took 12.1 iterations a point, at ff, 25 C 5.3, at tt,
  -40 C 8.6, at tt, 25 C 5.3.
- Most of it was dco_rx. Its copy output driver on zb (1.68/3.36 um,
  there to balance za and zb) drove a node of its own, outd, with no load
  but its junctions. After each edge outd overshot to 1.969 V or -0.052 V
  at ff, -40 C, and the next time step failed Newton's limit (about 107
  iterations) and was retried with the step cut by 8; at tt the same
  step took 5 to 6 iterations. One dco_rx alone took 9.1 iterations a
  point at ff against 4.2 at tt, 4.3 with the copy driver left out and
  4.5 with 6 fF on outd. The dummy receiver on t1 had the same kind of
  output, with 3 fF of wire alone.
- What is left is in the clock chain after the mux: with the DCO stopped,
  the core without the logic still took 9.6 iterations a point at ff
  against 5.4 at tt, and 4.5 with the mux chain left out; there the
  failing steps follow overshoots on the mux output and on TSPC and
  div456 internal nodes. clkmux's output NAND is commented as driving
  about 20 fF of wire, where clkmux_wires holds 3 fF; which of the two
  estimates the floorplan gives is open, and neither was changed.

Fix. dco_rx's copy driver now drives a copy of the next cell's input (the
output buffer's first-stage gates), so that it switches as the real
driver does, and the dummy receiver on t1 drives the same (rx_load in
ip/damlock_core.spice). A first version that made the copy gate load
only (drains on their rails, no outd) took the short T1a deck at ff from
11.3 to 8.4 iterations a point, and at tt from 5.45 to 5.35; the version
kept, with the copy driving its load, was not run on the short decks.
With it the whole T1 at ff took 761 s for 403 ns, 1.89 s a ns against 2.67
(`signoff sim signoff/damlock.toml loop --corner ff`, the bench less its
stop at ff). T1c and T2 (2585 simulated ns) would still take about 81
minutes of one thread, over the 40 a run may take, so the bench still
stops at ff after its code search, and rows lock and count stay on
signoff/pending for ff.

The tracking run at ff was made once, with the loaded copy driver, on
the bench less its stop at ff and before the tracking run grew to 84
cycles (e0_ps +7, 56 cycles; `signoff sim signoff/damlock.toml loop
--corner ff` with the bench's `minutes` raised to 150 for it): T1c took
817 s (2.03 s a ns) and T2, 1622 ns, 3113 s (52 minutes, 1.92 s a ns).
The loop held: phase_pp_ps 33.7, ratio 24.0005, power_mw 8.75, lock point
-27.8 ps. Its error wandered between -68 and -13 ps over the run, a
larger wander than at tt or ss, so the step (13.5 ps from TRACK's first
decision to the lock point) was not a clean step response. These are
figures of one run outside the sign-off; the sign-off's bench still
stops at ff, because T2 alone is over the 40 minutes a run may take.


## A fine code 300 ppm slow at tt, and a shorter START (c49c39c, 38c6b9f)

In the whole `.ci/run` at c49c39c (schematic, the DAC of c1c9b86, 60
tracking cycles) the loop at tt met its rows (phase_pp_ps 26.1, ratio
24.0008, power_mw 8.43) but did not show a clean step response: from
+9 ps at TRACK's first decision fb - ref_in walked away from the
detector's balance (about -45 ps at cffadfa) to +110 ps over some 35
cycles, stayed near +105 ps for about 20 and fell to +88 ps at the end,
so the bench's lock point (+103 ps, the mean of the last 20 cycles) and
its step (-94.4 ps, settled after 32 cycles) describe a loop still
pulling in, not one at its lock point. At ss the same run stepped 68.9
ps and settled in 36 cycles to -65.3 ps (phase_pp_ps 8.96).

Cause: T2 started with the DCO about 300 ppm slow. fb's periods in its
START (runt2.txt) averaged -304 ppm from 130 to 400 ns at fine 391, the
code that T1a (fine 407) and T1b (fine 503) gave for 1.2 GHz; T1c read
1.199658 GHz there. Single fb periods in these decks wander by 100 to
300 ppm (the edges' timing error at the 40 ps step), and T1 read the free
frequency over two fb periods, so the fine code could be off by a few
codes; 300 ppm is about 5.7 ps of phase a reference cycle, more than the
tracking gear's 4.25 ps proportional step, and the integral took the
first 35 cycles to take it up.

Fix (38c6b9f): T1 and T2 read the free frequency over six fb periods
(k_free; the count of periods between the two edges is rounded from
their spacing). The DCO needs the time: with the regulated local line,
fb's periods at cffadfa were within 0.03 % of the free frequency from
about 130 ns at tt and 110 ns at ss, so START now lasts 16 cycles (the
logic's own START_WAIT) and T1 stops at edge 13 (270 ns); the six
periods run from about 150 to 270 ns. T1a, T1b and T1c are 283 simulated
ns instead of 403, and T2 120 ns shorter.

Result (`signoff sim signoff/damlock.toml loop --corner tt,ss -j 2` at
38c6b9f, schematic, alone on the machine but for its own five processes):

| corner | T1c free frequency | phase_step_ps | settle_cycles | settled_cycles | lock_point_ps | phase_pp_ps | ratio | power_mw | T1, T1c, T2: s of one thread |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.199977 GHz (-19 ppm) | 53.7 | 14 | 46 | -46.9 | 13.6 | 23.9998 | 8.43 | 324, 282, 1609 (283, 283, 1582 ns) |
| ss | 1.200049 GHz (+41 ppm) | 66.6 | 16 | 44 | -64.1 | 7.6 | 23.9999 | 7.54 | 260, 232, 1303 |

At tt the fine code is now 395 where two periods gave 391; the step
falls to the detector's balance and stays there (fb - ref_in over the
last 20 cycles from -54 to -40 ps). Run C at tt: C = 119, CML.

From 73d4854 the tracking run lasts 48 cycles instead of 60 (CI's wall
time, docs/notes/ci-budget.md): the last-20 window then follows a
settling of up to 28 cycles, against 14 and 16 in the run above.

## T2's reference follows the DCO: one first pass instead of three

The chain of runs at tt (code search, T1a and T1b, T1c, T2) set the whole
`.ci/run`'s wall time: 86 minutes for the run at a60ce50, over the
75-minute aim. T1c was there only because fb's phase at edge 13 could
not be carried from T1a and T1b to the fine code for the target (the
divider chain's first edge falls a CML cycle apart at different codes,
above), and T1a and T1b only to find that code.

Change: T2 runs at the preset codes themselves, as T1 does, and its
reference period is N over the free frequency that T1 read (the
reference is the bench's stimulus; the loop then locks at 24 times it,
within 0.5 % of 1.2 GHz or the bench fails, printed as f_lock_ghz and
ref_offset_ppm). Nothing in START depends on the reference but the edge
at which the logic starts the DCO (edge ks = 2), so every fb edge of T1
comes ks period changes later in T2 and ref_in's edge 13 comes 13 later:
fb - ref_in at edge 13 is T1's less m_stop (11) times the change
(benches/loop.tcl; phase_predict_err_ps checks it in T2's own
waveforms). The reference's PWL times are written to 0.001 ps. T1b and
T1c are gone: the chain is the code search, T1 (283 simulated ns) and T2
(1342 ns), against 283 + 283 + 1342 ns before, and each corner runs 566
simulated ns less. The in-deck read of the free frequency and the phase
moved to benches/lib/loopmeas.tcl, with known-answer tests on PULSE
signals (tests/test_loopmeas.py: the six-period read 200 ppm slow and
fast, seven periods counted when fb runs 4 % fast, the sign of fb -
ref_in both ways, a missing fb edge and garbled settings fail).

First run (`signoff sim signoff/damlock.toml loop --corner tt,ss -j 2`,
schematic, 40 tracking cycles, beside the model, dac and dco benches at
tt):

| corner | T1 free frequency | ref_offset_ppm | phase_predict_err_ps | T2's own read | phase_step_ps | settle_cycles | lock_point_ps | phase_pp_ps | ratio | power_mw | T1, T2: s of one thread |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.201312 GHz | +1094 | 7.4 | 1.201215 GHz (-81 ppm) | 58.8 | 18 | -49.5 | 20.9 | 23.9996 | 8.43 | 282, 1143 (283, 1182 ns) |
| ss | 1.197004 GHz | -2496 | -4.7 | 1.197041 GHz (+31 ppm) | 56.3 | (failed) | | | | | 230, 888 |

At ss the step reached the detector's balance (about -70 ps) after some
18 cycles, but over the last 20 of the 40 cycles the error still moved
8.5 ps (the measurement's limit: 10 % of the step, 5.6 ps), the integral
taking up the DCO's offset from the reference, so step_response failed
and the bench with it. The offset is the free-frequency read's own
spread: T1 and T2 read the same window of nominally the same deck 31
ppm (ss) and -81 ppm (tt) apart, and single fb periods wander by 100 to
400 ppm in these decks (from T2's START: tt -410 to +457 ppm, ss -261
to +106 ppm after 150 ns). The fine code chosen by the three-run chain
carried the same read plus up to half a fine LSB (46 ppm at tt), and
settled in 14 to 17 cycles with 48 tracking cycles. The tracking run
keeps 48 cycles (1342 simulated ns).

Second run, 48 tracking cycles (`signoff sim signoff/damlock.toml loop
--corner tt,ss -j 2`, schematic, alone on the machine but for its own
three processes; T1 as in the first run, to the digit):

| corner | phase_predict_err_ps | phase_step_ps | track_step_ps | settle_cycles | settled_cycles | lock_point_ps | phase_pp_ps | ratio | power_mw | f_lock_ghz | T1, T2: s of one thread (s a ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.4 | 58.9 | 2.64 | 18 | 30 | -49.6 | 20.3 | 24.0003 | 8.43 | 1.20131 | 280 (0.99), 1081 (0.80) |
| ss | -4.7 | 54.0 | 3.44 | 14 | 34 | -65.9 | 7.85 | 23.9999 | 7.53 | 1.19700 | 208 (0.74), 941 (0.70) |

Run C at tt: C = 119, CML (1102 s for 1560 ns). At ss the error reaches
-70 ps at cycle 17 and rises to about -65 ps by cycle 35, where it stays
(-63 to -68 ps over the last 20 cycles). At tt it reaches -50 ps at
cycle 18 and then wanders between -61 and -40 ps with a period of some
10 to 15 cycles (docs/plots/lock_transient.png as committed then, from this run; the whole `.ci/run` at c3635dd gave the same
errors to the picosecond), where
the run at 38c6b9f (fine 395, 1.2000 GHz) held -54 to -40 ps: phase_pp_ps
20.3 against 13.6. The preset code here is 407 and the lock 1094 ppm
above 1.2 GHz; which of the two (or the integral's path through a
different set of DAC segments) makes the larger wander was not
separated.

## T1': the fine code corrected from the read in the core (RV-18)

The code search reads the DCO alone, on the core's tap loads, in its
first nanoseconds; T1 reads it in the core after 16 cycles of START. The
two disagree: at ss, -40 C the search's code left the DCO 0.64 % fast in
T1, over the bench's 0.5 % guard, and the bench stopped before tracking.
Change: where T1's read is more than 0.1 % (f_fix_tol) from 1.2 GHz, the
fine code is corrected from that read at the code search's fine gain
(benches/lib/loopmeas.tcl lm::correct_fine, with tests in
tests/test_loopmeas.py: known corrections both ways, a read inside the
tolerance left alone, codes outside 0..1023 and garbled settings fail)
and T1 runs once more at the corrected code (T1', runt1r.sp). T2 runs at
that code from T1''s read; the 0.5 % guard applies to T1''s read. The
bench prints both reads, both codes, fine_correction_codes and the fine
gain in the core from the two reads (fine_gain_core_hz). T1' adds one
first pass (283 simulated ns) to the chain wherever it runs; at tt and ss
it runs at their own temperatures too (T1 reads +0.11 % and -0.25 %).

T2 also prints phase_rms_ps (the rms of the same 20 errors as
phase_pp_ps about their mean; benches/measure.py phase_rms), and
runt2.txt keeps the DAC code's drive nets at damlock_core's pins
(fine0..fine9, up, dn, gear0, gear1) for a replay of T2's codes.

A seventh trap: the preload's release on the reference's edge. The first
tt run of this bench (commit aee18ed) stopped in T2 at 60.002 ns with
"Timestep too small ... trouble with node vref#branch": the corrected
code gave a reference period of 20.000900 ns, and the preload's release,
then at mid-cycle after edge 2 (t0 + 2.5 periods) and written to six
digits, fell within 1e-20 s of the reference's falling edge, two PWL
breakpoints ngspice could not step between. The release is now a
quarter cycle after edge 2 (commit cd04381), where the reference is high
and no breakpoint is near. At mid-cycle T1 had read 1.201312 GHz at tt,
at the quarter cycle 1.201330 GHz (15 ppm apart: the two decks' time
steps differ, as the reads' spread below).

Runs (schematic, 48 tracking cycles; the machine held eight to ten other
ngspice processes throughout, so the costs are two to three times those
of a quiet machine):
- tt: `signoff sim signoff/damlock.toml loop --corner tt` at cd04381
  (80.5 minutes wall, code search to the end);
- ss: `signoff sim signoff/damlock.toml loop --corner tt,ss -j 2` at
  aee18ed (the mid-cycle release, which at ss's period fell 0.5 ps off the
  reference's edge and ran; 74 minutes wall). Its tt corner stopped as
  above.

| corner | search: fine, gain | T1 read | corrected fine | T1' read | gain in the core | T2's own read | phase_predict_err_ps |
|---|---|---|---|---|---|---|---|
| tt | 407, 108.4 kHz | 1.201330 GHz (+1109 ppm) | 395 (-12) | 1.199894 GHz (-88 ppm) | 119.7 kHz | 1.199948 GHz | -6.8 |
| ss | 335, 74.2 kHz | 1.197004 GHz (-2496 ppm) | 375 (+40) | 1.200052 GHz (+43 ppm) | 76.2 kHz | 1.200034 GHz | 0.77 |

The search's gain was 9 % (tt) and 3 % (ss) under the gain in the core,
within what two reads of 30 to 90 ppm spread give over 12 and 40 codes;
one correction brought both corners within 0.01 % of 1.2 GHz.

| corner | phase_step_ps | track_step_ps | settle_cycles | settled_cycles | lock_point_ps | phase_pp_ps | phase_rms_ps | ratio | power_mw | f_lock_ghz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 40.3 | 4.20 | 15 | 33 | -46.3 | 13.94 | 3.70 | 23.9994 | 8.43 | 1.19989 |
| ss | (failed, below) | | | | | 10.79 * | 3.12 * | 23.9995 * | 7.54 * | 1.20005 |

\* not printed by the bench, which stopped at the step measurement before
its figures: computed from that run's runt2.txt with benches/measure.py's
phase_pp, phase_rms, ratio and mean_between on the same columns and
window as the bench.

At tt the error falls from -6 ps to the detector's balance in 15 cycles
and holds -54 to -40 ps over the last 20: 13.9 ps, against 20.3 at fine
407 and +1094 ppm (the run at c3635dd) and 13.6 at 38c6b9f (fine 395, as
here). Code and offset changed together, so which of the two made the
larger spread at fine 407 is still not separated.
At ss the step from +5 ps to the balance (about -66 ps) slewed at about
3 ps a cycle for 25 cycles, overshot to -73 ps at cycle 29 and came back
to -65 ps by the end; over the last 20 of the 48 cycles the error still
moved 8.4 ps, over 10 % of the 72 ps step and over the 5.9 ps spread about
its line, so step_response failed and the bench with it. Its step was
larger than at c3635dd (54 ps) and its slew slower than at tt (the fine
gain is 0.64 of tt's); the tracking run's length, not the correction,
decides this, and at ss 48 cycles are too few for a 72 ps step.

Costs (cost_* figures, one thread each, s and s a simulated ns):

| corner | T1 | T1' | T2 | C |
|---|---|---|---|---|
| tt | 665 (2.35) | 793 (2.80) | 3287 (2.44) | 3684 (2.36) |
| ss | 729 (2.58) | 589 (2.08) | 3047 (2.25) | - |

## T2 stops on its own error (the tracking run's length, RV-1)

T2 ran a fixed count of tracking cycles (48, then 60), chosen for the
slowest corner's settling, so at tt it ran some 20 cycles of lock more
than the lock row's window needs, and a corner that settled later than
the count allowed failed. Now T2 stops itself: ngspice pauses the run at
the middle of each tracking cycle (`stop when time > T` and `resume` in
the control block; benches/lib/loopmeas.tcl lm::track_stop), reads that
cycle's error (fb's crossing less ref_in's, at VDD/2), and goes on until
the error has held: each of 10 errors within 10 % of the step about
their mean (the window's mean stands for the lock point, the step is the
first cycle's error from it; benches/measure.py hold_cycle is the same
rule). From that cycle the run goes 20 cycles more and stops, so the
lock row's last-20 window begins after the hold. Where no window holds by
TRACK's cycle 50 the deck prints `DAMLOCK_T2 CAP` and the bench fails;
where a cycle has no fb or ref_in edge it prints `DAMLOCK_T2 NOEDGE` and
stops (a failed measure keeps its old value, which the deck tests for),
and the bench fails. settle_cycles still counts to the first 10 %
crossing, as before. Known-answer tests (tests/test_loopmeas.py, runs of
PWL edges with known errors through ngspice): the hold cycle equals
hold_cycle's for three settlings, the run ends 20.6 periods after it, a
settling twice as slow holds later, a dither that never holds stops at
the cap, fb stopping fails at that cycle; hold_cycle's own tests in
tests/test_measure.py (a known answer, the sign of the step, 10 % against
5 %, a step taken from the first error, garbled input).

A pause restarts the time step as a breakpoint does. On a five-stage
kit-inverter ring (20 ns, a pause every ns, a development deck), the
pauses added 57 points to 1017 at a 20 ps limit and moved the fifth
rising edge by 0.9 ps, the size of that limit's own integration error (at
20 ps the last edge sat 85 ps off the 1 ps run's); at a 1 ps limit they
moved it by 3 fs: the pause keeps the circuit's state. In T2 a pause a
reference cycle is one more breakpoint beside the logic's own edges.

An eighth trap: a stale message at the first pause. In the whole
`.ci/run` at 160444e the loop at tt failed with "ngspice reported 'Too
many iterations' on runt2.sp", although T2 had run to its end (held at
cycle 25, ended at 1283 ns). At the first pause ngspice printed
"doAnalyses: Too many iterations without convergence" where it prints
"doAnalyses: pause requested": with outd a port (a2d7cf2) the tt
operating point is no longer found by Newton directly but by dynamic
gmin stepping, and ngspice keeps the text of that first, recovered
Newton failure and prints it with the next analysis message, the
pause's. T1 and T1' had the same gmin stepping and no pause, so nothing
showed. Fix: bench::check_log passes the one "doAnalyses:" line that sits
between a pause's "condition met: stop" line and its "simulation
interrupted" line, and fails on the same words anywhere else (tests in
tests/test_bench_tcl.py: both messages at a pause pass; an abort, the
words after a pause, a stop followed by an abort, and a timestep failure
after a pause fail). The CI run's own logs pass it (27 pauses at tt, 32
at ss).

On the errors of the whole run at 1191b46 (60 fixed cycles) the rule
holds at cycle 19 at tt and 31 at ss (the runs would end at 39 and 51).
The run at tt, `signoff sim signoff/damlock.toml loop --corner tt` at
42b5acc (schematic, 40 ps limit, the machine
shared with 6 to 8 other ngspice runs): held at cycle 19 (10 errors
within 3.21 ps of their mean, step 47.8 ps), ended at cycle 39, 1164.8
simulated ns in 1913 s (1.64 s a ns); phase_pp_ps 14.35, phase_rms_ps
3.89, ratio 23.9999 (printed 24), power 8.43 mW, settle_cycles 9,
settled_cycles 30, phase_step_ps 45.2, lock_point_ps -49.6; T1 and T1'
1.51 and 1.61 s a ns, fine 407 -> 395. Against the run at 1191b46 (60
cycles, 1585 ns): 420 simulated ns less, 14.78 ps and 4.06 ps rms then.
At ss, `signoff sim signoff/damlock.toml loop --corner ss` at 3492522
(the same bench; 6 to 8 other runs): held at cycle 32 (within 4.74 ps,
step 76.7 ps), ended at cycle 52, 1423.3 simulated ns in 1687 s (1.19 s
a ns); phase_pp_ps 5.45, phase_rms_ps 1.67, count 23.9998, power 7.54 mW,
settle_cycles 22, settled_cycles 30, phase_step_ps 72.5, lock_point_ps
-64.6; fine 335 -> 375 (T1 -2478 ppm, T1' +51 ppm). Against 1191b46's 60
cycles: 7.11 ps and 2.25 ps rms then.
The first tracking cycles' errors at tt match that run's to 0.1 ps at cycle 0
(-4.4 ps) and part from cycle 1 on (-3.1 against -6.9 ps): the pauses'
breakpoints, at a limit the convergence run shows is not converged
(docs/notes/loop-step-limit.md), move the bang-bang's decisions.

## Where the time goes: the profile

Deck: `tclsh benches/dev/profile.tcl CORNER ip VARIANT` (at d19bc65;
schematic): the loop bench's T1 deck (the whole damlock_core, the logic
through d_cosim, START register 3, the 50 MHz reference behind 50 Ohm,
`set xtrtol=7`, trap, the 40 ps step limit) from its DC operating point to
100 ns, with `rusage all`. The DCO starts at 50.3 ns; before that the
chain after the CML divider runs on the divider's free-running output.
Preset codes from the code search at the corner (dco::find_codes at 40
ps): tt band 52, fine 407 (the loop bench's own search,
`signoff sim signoff/damlock.toml loop --corner tt` at 1ca28a3); ss (125
C) band 59, fine 338 and ff (-40 C) band 41, fine 524
(`tclsh benches/dev/find_codes.tcl ss 125 1.2e9 40e-12`, `... ff -40 ...`).
The script takes the netlists' folder as its argument (the logic from the
rtl/ beside it), so an older commit's cost at the same step limit is
`git worktree add ../old COMMIT; tclsh benches/dev/profile.tcl tt ../old/ip base`.
Tables: `tclsh benches/dev/profile_table.tcl CORNER ip`. Every run shared
the 8 cores with six to eight other ngspice runs (load average 7 to 12):
the counts are exact, the seconds are not (two runs of the same tt deck
took 154.6 and 115.9 s of analysis).

### The base deck at each corner

| corner | accepted points | rejected | transient iterations | a point | operating point | load s (device evaluation) | analysis s | netlist load s | elapsed s | s a simulated ns (analysis / elapsed) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2838 | 247 | 16919 | 5.96 | 168, direct | 116.0 / 87.8 | 154.6 / 115.9 | 56.2 / 56.5 | 199.0 / 161.2 | 1.16 to 1.55 / 1.61 to 1.99 |
| ss | 2723 | 144 | 13788 | 5.06 | 324, direct | 108.4 | 148.4 | 69.7 | 204.3 | 1.48 / 2.04 |
| ff | 3624 | 858 | 48540 | 13.39 | 12494 (direct, gmin and source stepping failed; transient op) | 323.3 / 268.6 | 514.9 / 417.9 | 66.8 / 51.0 | 568.0 / 459.1 | 4.18 to 5.15 / 4.59 to 5.68 |

(tt and ff: two runs of the same deck each, identical counts.) The 40 ps limit alone makes 25 points a
ns: tt takes 26.8 a ns before the DCO starts and 29.9 after, ss 26.4 and
28.0, ff 30.9 and 41.7 (points counted in each run's waveform file). At tt
and ss the step limit sets the points, and the cost is the device
evaluations: load time is three quarters of the analysis. The netlist's
expansion (`Subckt and Param expansion time`, the kit's parameter
expressions for each MOSFET instance) takes 45 to 70 s of every run before
the first point, one run's fixed cost: about a sixth of T1 (283 ns), and
most of a short kick run.

Budget from these figures (one thread, beside other runs): tt about 1.2
to 1.6 s a simulated ns and ss about 1.5, each plus about 1 minute to load;
ff about 4.2 to 5.2 s a simulated ns plus load. ff costs 2.7 to 4.4
times tt here, more than the 2 to 2.5 measured on the tracking runs: the 100 ns window holds the
operating point (about 65 s of ff's analysis at its load time an
iteration) and ff's trouble grows once the DCO runs (steps under 8 ps:
96 before the start, 277 after).

### By block (one block left out at a time, measurement only)

What replaces each block is in the header of benches/dev/profile.tcl:
stand-in clocks are behavioural sources (a B source, which sets no
breakpoints; a first ring variant with PULSE sources took 5772 points
against 2838, all of them the sources' corners) through a kit inverter
pair of logic_drv's sizes, at the base run's frequency and first edge;
each left-out input is loaded by its gate capacitance; bias is two DC
sources at the operating point; the logic's drivers replay the base run's
bridge outputs from PWL sources. The DCO keeps running (or its taps are
driven) and the chain keeps clocking in every variant, so every block
switches about as often as in base; the waveforms still move (f_dco:
leaving the receivers out runs the DCO 2 % slow at tt and 1.5 % at ff,
the CML divider's tap_dummy 0.5 % fast and 0.8 %). Columns: base less
variant.

| block left out | MOSFETs | tt: fewer points | tt: fewer iterations | tt: iterations a point | tt: analysis s | ff: fewer points | ff: fewer iterations | ff: iterations a point | ff: analysis s | ff: operating point iterations |
|---|---|---|---|---|---|---|---|---|---|---|
| none (base) | about 1200 with the logic's drivers | (2838) | (16919) | 5.96 | 116, 155 | (3624) | (48540) | 13.39 | 418, 515 | 12494 |
| bias | 43 | -6 | -102 | 5.98 | 105 | 14 | 816 | 13.22 | 399 | 5282 |
| DCO ring (3 stages, 3 band banks) | 96 | -20 | -168 | 5.98 | 123 | -35 | -444 | 13.39 | 389 | 8584 |
| dco_dac | 416 | -2 | -59 | 5.98 | 96 | 3 | 686 | 13.22 | 215 | 9364 |
| the three dco_rx | 78 | 9 | 539 | 5.79 | 116 | 409 | 17393 | 9.69 | 311 | 8378 |
| cml_div2 (latches) | 23 | -19 | -242 | 6.01 | 140 | 45 | 3533 | 12.58 | 430 | 9537 |
| cml2cmos | 13 | -9 | 220 | 5.87 | 124 | 25 | 3120 | 12.62 | 600 | 18853 |
| clkmux | 116 | -59 | -137 | 5.89 | 100 | no figure (below) | | | | |
| both tspc_div2 | 40 | -2 | 903 | 5.64 | 124 | 164 | 7460 | 11.87 | 299 | 6157 |
| div456 | 180 | 12 | 673 | 5.75 | 104 | 11 | 860 | 13.20 | 345 | 3567 |
| bbpd | 54 | 13 | 172 | 5.93 | 127 | 29 | 154 | 13.46 | 345 | 8699 |
| outbuf | 8 | 179 | 1287 | 5.88 | 112 | 233 | 709 | 14.11 | 346 | 9817 |
| logic (d_cosim and its bridges) | 0 | 9 | 47 | 5.96 | 116 | 9 | -134 | 13.46 | 272 | 2363 |

clkmux at ff has no figure: with ymux from the stand-in the operating
point did not converge (gmin stepping, source stepping and a transient
op, 34 times over, in 25 minutes); the run was stopped. At ss (`tclsh
benches/dev/profile_table.tcl ss ip`, one base run) every variant takes
2702 to 2716 points and 4.92 to 5.13 iterations a point, but outbuf's
(2606 points, 34 rejected against 144, 946 fewer iterations); its analysis
seconds run from 64 (the DAC left out) to 116 against the base run's 148,
which ran under a heavier load than any variant. The operating point's iterations at ff move between 2363
and 18853 from one variant to the next with no block to blame: at ff, -40
C direct Newton, dynamic and true gmin stepping and source stepping fail
in every variant (source stepping reports a singular matrix at
xcore.xtaps.xcd2.dp, tap_dummy's coupling node) and ngspice's transient
op finds the point.

Read:
- At tt no block sets the points (2659 to 2897 in every variant; the 40
  ps limit does) nor the iterations a point (5.6 to 6.0). The cost is the
  device count: the seconds move within the two base runs' spread but
  for the DAC (416 of the core's MOSFETs; 96 s of analysis and 28.5 s
  of netlist load against 116 to 155 and 56) and the mux and div456 (116
  and 180 MOSFETs, 100 and 104 s). The largest count is outbuf's: its 500
  fF drive costs 148 rejected points and 1287 iterations (8 %).
- At ff the receivers carry the trap: without the three dco_rx the deck
  takes 9.69 iterations a point and 17393 fewer iterations (36 %); both
  TSPC dividers 7460 (15 %), cml_div2 and cml2cmos about 3500 each; the
  DAC, the ring, div456, bbpd, bias and the logic under 2 % each. In seconds
  the DAC is again the largest single block (215 s against 418 to 515).

### The ff Newton trap: dco_rx's copy output outd (fixed)

Short decks (schematic; commands at d19bc65):
- The DCO on its taps' loads (the code search's deck, 20 ns, 40 ps;
  `tclsh benches/dev/dco_newton.tcl ff -40 41 524 20`): 15.09 iterations a
  point, 190 rejected, against 5.82 and 69 at tt 25 C (band 52, fine 407)
  and 6.65 and 91 at tt -40 C. So the trap is in the DCO's half, with no
  mux chain and no logic.
- No floating node: 1 GOhm to VSS on every internal node of one cell at
  a time (`SHUNT=CELL tclsh benches/dev/dco_newton.tcl ff -40 41 524 20 TAG`,
  a diagnosis only) left it at 14.95 to 15.25 for dco_bank, dco_dac,
  dco_rx, outbuf, cml_latch, cml2cmos, dco_stage, tspc_div2 and bias.
- Leaving out what hangs on the taps (`DROP="..." tclsh
  benches/dev/dco_newton.tcl ...`, outputs held by 10 kOhm): outbuf 17.27,
  cml_div2 and cml2cmos 15.62, the TSPC fallback 15.17, the dummy
  receiver xrx1 alone 12.71, the three receivers 4.55 (9 rejected), all of
  them 4.06.
- One dco_rx alone (`tclsh benches/dev/rx_newton.tcl ff -40 20 1.2e9`;
  inputs at the taps' levels through 1 kOhm, output loaded as rx3's):
  9.42 iterations a point, 38 rejected, against 4.84 and 0 at tt 25 C.
  With its copy driver and the copy's load (XOB*, XOD*) left out, 5.48;
  without the cross-coupled pair, 9.40; 10 fF more on out, 9.37; 3 fF on
  outd (the CELL argument: a copy of ip/dco_rx.spice with
  `Cprof_outd outd VSS 3f` added), 5.55 at ff and 4.77 at tt.
- The whole profile deck with that line in each receiver (a copy of ip/
  with it, `tclsh benches/dev/profile.tcl ff COPY/ip base`): ff 9.86
  iterations a point, 32084 transient iterations against 48540 (-34 %),
  3253 points against 3624, 757 rejected against 858, 266 s of analysis;
  tt 5.92 and 16803 (unchanged).

The node is outd, the copy driver's output in each dco_rx. Its load is
the copy of outbuf's first-stage gates (XODN, XODP) and the drivers'
junctions, about 3 fF; the real output out carries the same gates and 3
fF of wire (dco_rx_wires), so the copy's edge is the faster of the two,
and at ff, -40 C it is where Newton needs its iterations. (No 1 GOhm
shunt moved these decks, unlike rshunt in the whole deck above; that
was not rerun.) The copy is there to load zb as out loads za; it does that only with
out's whole load.

Fix (commit a2d7cf2): outd carries out's wire estimate. It is a port of
dco_rx now (VDD VSS inp inn out outd, nothing to connect), and
dco_rx_wires in ip/damlock_core.spice puts the same 3 fF on it as on out
(`Coutd outd VSS 3f` beside `Cout out VSS 3f`), on each of the three
receivers in dco_taps (outd nets rx1d, rx2d, rx3d). This keeps the
project's rule for wires: every estimate sits in one `*_wires`
subcircuit beside the leaf instance in its parent, the leaves hold only
devices, and a drawn dco_rx drops the instance with both estimates (its
layout must then route outd as long as out, or the copy no longer
matches). A MIM of about 3 fF inside the cell was the other way; it
would be a device standing for a wire, kept in the drawn cell whatever
out's route turns out to be. Junction areas are unchanged on every
device. The development decks follow the port: rx_newton.tcl instances
`dco_rx ... out outd` with `dco_rx_wires ... out outd` (and refuses a
CELL file with other ports), dco_newton.tcl's DROP holds a dropped
receiver's outd by 10 kOhm as it holds its out, and profile.tcl's rx
variant holds rx1d to rx3d the same way (both run at a2d7cf2:
`DROP="xrx1 xrx2 xrx3" tclsh benches/dev/dco_newton.tcl ff -40 41 524 20
dr_rx` 4.55 iterations a point and 9 rejected, as before the change;
`tclsh benches/dev/profile.tcl tt ip rx` 2836 points, 16474 iterations). profile.tcl also failed at
449b114 before it built a deck (its preload named fine6 to fine9, which
the logic no longer drives since the DAC's decode moved into the logic):
its code_bits now decodes the fine code as the loop bench does (fine0
to fine5 and seg1 to seg15).

Figures, schematic, before (449b114, the same scripts on `git archive
449b114` unpacked beside the worktree, IPDIR its ip/) and after
(a2d7cf2). Every run one ngspice thread, with other runs on the 8 cores
(load average in brackets):

| deck, command | accepted | rejected | transient iterations | a point | operating point | s a simulated ns (wall) |
|---|---|---|---|---|---|---|
| one dco_rx, `tclsh benches/dev/rx_newton.tcl ff -40 20 1.2e9`, before | 569 | 38 | 5361 | 9.42 | 171 | |
| the same, after | 523 | 33 | 2904 | 5.55 | 171 | |
| the DCO on its taps, `tclsh benches/dev/dco_newton.tcl ff -40 41 524 20`, before | 788 | 183 | 11894 | 15.09 | 884 | |
| the same, after | 635 | 147 | 4578 | 7.21 | 884 | |
| the whole core, `tclsh benches/dev/profile.tcl tt ip base` (before: `.../base/ip`), before (load 6 to 8) | 2847 | 271 | 17049 | 5.99 | 177, direct | 1.288 (analysis 98.2 s, netlist 38.5 s) |
| the same, after (load 4 to 6) | 2844 | 268 | 16862 | 5.93 | 177, direct | 1.144 (analysis 83.4 s, netlist 38.9 s) |
| the whole core, `tclsh benches/dev/profile.tcl ff ip base`, before (load 7 to 9) | 3629 | 874 | 48428 | 13.34 | 8628 (gmin stepping failed; transient op) | 4.056 (analysis 375.8 s, netlist 37.1 s) |
| the same, after (load 7 to 8) | 3248 | 759 | 31650 | 9.74 | 9574 (gmin stepping failed; transient op) | 2.626 (analysis 228.3 s, netlist 42.5 s) |

At ff the whole core takes 35 % fewer transient iterations (as the
what-if's 34 %) and 10 % fewer points; tt moves 1 %. ff over tt: 2.84
times tt's iterations before, 1.88 after; in wall seconds a simulated ns
3.15 before and 2.30 after (the seconds shared the machine with other
runs, the counts are exact). The DCO at the profile's preset codes: ff
1.2022 GHz before, 1.2030 after (+0.07 %: zb's load grew); tt 1.2011 and
1.2012. The target of RV-14 (ff at most 1.5 times tt) is not reached:
what is left at ff (9.74 against 5.93 iterations a point) is in the
chain after the mux (below), and the operating point at ff still needs
ngspice's transient op.

The sign-off benches that hold the receivers (dco and dac, through
dco_taps; cmldiv drives its divider from pulse sources and holds no
receiver), after, against before. Before: the dac bench at every corner
and the dco bench at tt from the runs of
docs/notes/dco-dac-decode-in-logic.md (at 21e7652, whose ip/,
benches/dco.tcl and benches/dac.tcl equal 449b114's); the dco bench at
ss and ff from README's table of the whole run at 1191b46 (worst and
least over the corners, so only the figures that were a row's extreme
there). After: `signoff sim signoff/damlock.toml dco
--corner CORNER -j 1` and `signoff sim signoff/damlock.toml dac --corner
CORNER -j 1` at a2d7cf2, one corner a run, with up to two other runs of
these beside it.

| bench, corner, temperature | f_low GHz | f_high GHz | overlap % | max step % | fine LSB ppm | gear-00 step ppm | drift_pct |
|---|---|---|---|---|---|---|---|
| dco tt -40 C, before / after | 0.54094 / 0.54093 | 1.6628 / 1.6628 | 325.77 / 325.67 | 2.7123 / 2.7128 | 112.36 / 112.36 | 154.35 / 148.09 | 1.232 / 1.232 |
| dco tt 25 C | 0.55828 / 0.55828 | 1.6381 / 1.6381 | 256.6 / 256.61 | 2.6226 / 2.6227 | 91.083 / 91.083 | 119.93 / 119.85 | 1.1004 / 1.1005 |
| dco tt 125 C | 0.5691 / 0.5691 | 1.5800 / 1.5800 | 191.28 / 191.28 | 2.4955 / 2.4955 | 70.978 / 70.978 | 89.522 / 89.57 | 1.2495 / 1.2496 |
| dco ss -40 C | 0.40693 / 0.40692 | 1.4453 | 196.63 | 3.3938 | 97.305 | 133.01 | 0.15131 |
| dco ss 125 C (its own) | 0.4372 | 1.4055 / 1.4055 | 103.58 / 103.59 | 3.1441 | 62.443 | 80.658 | 0.15176 / 0.15172 |
| dco ff -40 C (its own) | 0.71178 | 1.8606 / 1.8606 | 429.23 / 429.28 | 2.1070 | 109.30 | 151.38 | 1.2898 / 1.29 |
| dco ff 125 C | 0.73371 / 0.73371 | 1.7554 | 308.39 | 1.9211 | 76.570 | 100.80 | 1.3978 |

(one figure: after only, not an extreme of the whole run's table.) The
rows dco_low, dco_high, dco_overlap and drift_pct stay met at every
corner and temperature. Only the gear-00 proportional step at tt, -40 C
moved by more than 0.1 % (154.35 to 148.09 ppm, -4 %; 25 and 125 C moved
under 0.1 %): it is the difference of two short runs' mean frequencies
read 27 to 34 ns after the start, where f still creeps
(docs/notes/dco-settling.md), at the temperature where outd's edges
were the trouble; no row reads it.

| dac corner | band | fine gain ppm a code | kick 256 / 512 / 768 LSB | carry_kick_lsb | settle gear 00 / 11 % | gear-11 step ppm |
|---|---|---|---|---|---|---|
| tt before | 51 | 90.98 | 0.055 / -0.023 / -0.082 | 0.082 | 95.73 / 98.67 | 24289 |
| tt after | 51 | 90.98 | 0.054 / -0.022 / -0.068 | 0.068 | 95.76 / 98.67 | 24289 |
| ss before | 58 | 61.12 | 0.065 / 0.099 / 0.017 | 0.099 | 94.51 / 95.04 | 15825 |
| ss after | 58 | 61.12 | 0.058 / 0.100 / 0.017 | 0.100 | 94.36 / 95.04 | 15825 |
| ff before | 41 | 109.5 | -0.027 / -0.046 / -0.039 | 0.046 | 99.93 / 100.16 | 29530 |
| ff after | 41 | 109.5 | -0.078 / -0.049 / -0.068 | 0.078 | 99.89 / 100.16 | 29530 |

The rows carry_kick_lsb and prop_settle_pct stay met at every
corner (worst 0.100 LSB at ss against at most 1, and 94.36 % at ss
against at least 90). The band, the fine gain and the gear-11 step are
unchanged; the kicks moved by up to 0.05 LSB (256 at ff, -0.027 to
-0.078), the row's worst up at ff (0.046 to 0.078) and down at tt (0.082
to 0.068); settle gear 00 moved under 0.2 point. The model and loop benches also hold the receivers and were not
rerun here (their figures move with the DCO's frequency, +0.07 % at ff
at the profile's codes).

Part of what remains at ff (9.86 against 5.92 at tt in the what-if; 9.74
against 5.93 with the fix) is in the chain after
the mux (both TSPC dividers left out: 15 % of the iterations). The chain alone (clkmux, tspc_div2 xtsq and div456 with the core's
wires, 600 MHz in, 30 ns; `tclsh benches/dev/chain_newton.tcl ff -40 30
600e6 {} TAG KEEP`): 7.49 iterations a point at ff -40 C against 5.02 at tt
25 C; `.option rshunt=1e9` 7.69 (no floating node); kept alone, the mux
4.90, xtsq 5.16, div456 4.79; the mux with xtsq 7.16, xtsq with div456
6.46: the mux and xtsq together are the trouble, at the node between
them, ymux: the mux's output NAND (2.52 um fingers,
commented as driving about 20 fF) into xtsq's clock gate with 3 fF of
wire (clkmux_wires). With ymux at 20 fF (`{Cx ymux 0 17f}`) the chain takes
6.65 (tt 5.11) and the mux with xtsq 5.47. The whole profile deck with both what-ifs
(3 fF on outd and clkmux_wires at 20 fF, a copy of ip/): ff 8.65 iterations
a point, 28418 transient iterations (against 32084 with outd's alone and
48540 as it is), 3287 points, 301 s of analysis; at tt 17614 iterations
(6.00 a point), 2934 points and 424 rejected, against 16919, 2838 and
247 as it is. Neither estimate of the ymux
wire comes from a floorplan (the clkmux bench of
docs/notes/clockcells-bench-results.md loaded y with 20 fF; the core has 3
fF since the first cut), so neither clkmux_wires nor clkmux.spice was
changed: the wire's length is for the floorplan to give, and a smaller
NAND would be a weaker block.

### The cost against 1ca28a3's deck, side by side (the cut's target)

Two runs started together, alone on the machine but for each other (load
average 0.3 before, 1.6 during): `tclsh benches/dev/profile.tcl tt ip base`
at this commit (1128 devices in the core, the thermometer decode in the
logic) and `git worktree add ../old 1ca28a3; tclsh benches/dev/profile.tcl
tt ../old/ip base` (1199 devices: the DAC's 417 with its decode). The
script builds each deck from its own tree: the core's instance from that
tree's damlock_core ports, the logic and its bridge from that tree's rtl/
and benches/lib/logic.tcl, the preset codes (band 52, fine 407) as the
same current in both (fine[9:0] binary into the old DAC; fine[5:0] and
seg1..seg15 into the new). Schematic, 100 simulated ns, 40 ps limit:

| deck | accepted | rejected | transient iterations | a point | load s | analysis s | netlist s | wall s | s a simulated ns |
|---|---|---|---|---|---|---|---|---|---|
| 1ca28a3 | 2838 | 247 | 16919 | 5.96 | 74.6 | 97.9 | 44.4 | 133.8 | 1.338 |
| now | 2847 | 271 | 17049 | 5.99 | 71.4 | 93.5 | 40.8 | 124.9 | 1.249 |
| ratio | | | 1.008 | | 0.957 | 0.955 | | 0.933 | 0.933 |

The cost ratio is 0.93 (0.955 of analysis), against the target of at most
0.6: the decode's 92 devices were 8 % of the core's, and the device
evaluations follow the count (load time is three quarters of the
analysis; the iterations did not change). A ratio of 0.6 needs some 450
fewer devices at the same iterations, or fewer points. The largest blocks
now: dco_dac 325 (21 paths of input buffer, inverter, two steering
drivers and the steering pair, beside the sources), div456 180, clkmux
116, dco_bank 3 x 36, dco_rx 3 x 26, bbpd 54, bias 49. None of them was
cut further here: a smaller circuit for the same function was not
designed. The target is not met (pending loop_cost_target).

### The solver: KLU in place of SPARSE 1.3 (the cut's second attempt)

ngspice 45 here is built with KLU but uses SPARSE 1.3 unless a deck asks
(`Using SPARSE 1.3 as Direct Linear Solver` in every log). The profile
deck, written by `PROFILE_DECKONLY=1 tclsh benches/dev/profile.tcl CORNER
ip base` at 69e45ef, was run by `ngspice -b deck.sp` twice at each of tt
and ff, its `.options` line once as written (`method=trap`, SPARSE) and
once with `klu` added; the four runs together on the machine (with two
convergence runs of benches/dev/replay.tcl beside them, load average 4
to 6), so each pair shares its load. Schematic, 100 simulated ns, 40 ps
limit; `rusage all`:

| corner, solver | accepted | rejected | transient iterations | all iterations (with the operating point) | device load s | analysis s | wall s |
|---|---|---|---|---|---|---|---|
| tt, SPARSE | 2854 | 298 | 17013 | 17173 | 50.2 | 70.3 | 95.9 |
| tt, KLU | 2842 | 258 | 16772 | 16938 | 40.1 | 52.1 | 69.4 |
| ff, SPARSE | 3259 | 745 | 32427 | 40798 | 109.5 | 147.5 | 169.8 |
| ff, KLU | 3242 | 744 | 31512 | 43049 | 99.4 | 125.3 | 146.9 |

KLU takes 26 % off the analysis at tt and 15 % at ff, with the same
points and iterations to within 2 % (the factorisation's rounding moves
the DCO's start from its operating point: fb's first edge after the start
came 1.75 ns later with KLU at tt, and every later edge by the same; the
period did not move). The loop bench's decks (T1, T1', T2, run P, run C)
now ask for KLU (benches/loop.tcl, deck_text), and so do the decks of
benches/lib/dco.tcl (the dco and dac benches and the loop's code search)
and benches/lib/model.tcl (the model bench); the cmldiv, div and bbpd
benches, whose decks are small, keep SPARSE. With KLU, `signoff sim
signoff/damlock.toml dac --corner tt` gave carry_kick_lsb 0.068,
prop_settle_pct 95.73 and carry_alt_pct 15.22 (with SPARSE at fc86a36:
0.080, 95.75, 15.14; docs/notes/dco-dac-carry-timing.md), and `...
model --corner tt` cold start 34.3 us and relock 5.02 us (34.18 and 5.28
with SPARSE at c1c9b86, docs/notes/dco-dac-step-overshoot.md), and `...
dco --corner tt` f_low, f_high, overlap, the largest band step, the fine
gain and drift_pct at 25, -40 and 125 C as with SPARSE to four or five
digits (0.55828 / 1.6381 GHz, 256.6 %, 1.1005 % at 25 C; the table of
outd's change above), prop_track_ppm 119.85 / 156.37 / 88.70 ppm within
the spread of its earlier runs (the same table: 148 to 154 ppm at -40 C).
Against
1ca28a3's deck the cost is then about
0.93 x 0.74 = 0.69 a simulated ns at tt (an estimate from the two ratios,
not a side-by-side run): the target of 0.6 is still not met. At ff the
ratio to tt gets worse (125.3 / 52.1 = 2.4 of analysis), since KLU cuts
the factorisation and ff's extra cost is in its Newton iterations (7.9 a
point against 5.4 at tt, 19 % of its points rejected against 8 %) and in
its operating point (11537 iterations with KLU, 8371 with SPARSE, a
quarter of the 100 ns run's).

## The ff cost, third attempt: the operating point, the chain before the DCO starts, and the divider after the mux held in reset

RV-14's target is ff at most 1.5 times tt a simulated ns on the profile
deck. After the outd fix (above), and with the KLU solver, which does
not close the ratio, this attempt looked for
where ff's extra iterations arise and made one change in the circuit.
Every figure is schematic, from the profile deck (`tclsh
benches/dev/profile.tcl CORNER IPDIR base`: T1's deck from its operating
point to 100 ns, 40 ps limit) or from the chain deck of
benches/dev/chain_newton.tcl, one thread a run, two runs at a time, with
other runs on the 8 cores (load average 5 to 10): the counts are exact,
the seconds move by some 15 % from run to run. "Before" is 69e45ef's ip/
(`git archive 69e45ef ip rtl benches` unpacked to build/dev/base69, IPDIR
build/dev/base69/ip); "after" is this commit's ip/. What-ifs ran with
KLU (`PROFILE_EXTRA='.options klu'`, a switch of profile.tcl added here:
SPICE lines for one run, ";" between them; chain_newton.tcl's EXTRA
`'{.options klu}'`).

### Where ff's iterations are (before)

The operating point. With KLU, ff's point took 11537 of the run's 43049
iterations (27 %) and 57 s of its 202 s of analysis: direct Newton, gmin
stepping and source stepping failed and ngspice's transient op found it;
tt's took 166, direct. At t = 0 the chain after the mux stands still (the
CML divider at its balance, the mux in reset passing cmos_a), and the
nodes that DR-15 found without a state have none here either: the point
ngspice finds leaves div456's state bit s0 at 0.88 V, its flops' b nodes
near 1.13 V and the detector's output latch (q, qb) at 0.86 V. Stated by
`.ic` (measurement only; the profile deck to 20 ps,
`PROFILE_DECKONLY=1 PROFILE_EXTRA='.options klu;.ic ...' tclsh
benches/dev/profile.tcl ff build/dev/base69/ip base 0.02`, then `ngspice
-b deck.sp` in the run's folder), the point took (iterations: the
run's total less its 30 transient ones):

| stated at t = 0 | how | iterations |
|---|---|---|
| nothing (as the deck is) | transient op | 11537 |
| cmldiv::chain_state's nodes (xtsq x3 = VDD, b = 0; div456 s0..s2, fbx and the retiming pairs) | dynamic gmin stepping | 4185 |
| the same and the detector's q = 0, qb = VDD | dynamic gmin stepping | 4181 |
| xtsq's x3 and b alone | true gmin stepping | 8203 |

The transient, in two windows (KLU; the deck to 50 ns,
`PROFILE_DECKONLY=1 PROFILE_EXTRA='.options klu' tclsh
benches/dev/profile.tcl CORNER build/dev/base69/ip base 50` run by hand,
against the 100 ns run):

| window | ff points | rejected | iterations | a point | tt points | rejected | iterations | a point |
|---|---|---|---|---|---|---|---|---|
| 0 to 50 ns | 1517 | 228 | 16211 | 10.69 | 1333 | 49 | 7447 | 5.59 |
| 50 to 100 ns | 1725 | 516 | 15301 | 8.87 | 1509 | 209 | 9325 | 6.18 |
| after the change below (IPDIR ip): 0 to 50 ns | 1413 | 82 | 12126 | 8.58 | 1314 | 15 | 6183 | 4.71 |
| after: 50 to 100 ns | 1727 | 534 | 15257 | 8.83 | 1515 | 222 | 9376 | 6.19 |

Until the DCO starts (50.4 ns) the chain after the CML divider runs on the
divider's free-running output, and that runs faster at ff, -40 C: ymux
at 1.358 GHz against 1.113 at tt (clk_q 0.678 and 0.556 GHz; 0.60 GHz
at both once the DCO runs). The first half of the deck holds ff's worst
iterations a point.

The chain alone at that rate (`tclsh benches/dev/chain_newton.tcl ff -40
30 1.358e9 '{.options klu}' TAG KEEP`; clkmux, xtsq and div456 with the
core's wires, 30 ns):

| deck | accepted | rejected | iterations | a point |
|---|---|---|---|---|
| ff, -40 C, the whole chain | 917 | 124 | 9234 | 10.07 |
| tt, 25 C, at tt's rate (1.113e9) | 828 | 27 | 4962 | 5.99 |
| ff, 25 C (1.358e9 from here on) | 848 | 44 | 5707 | 6.73 |
| tt, -40 C | 841 | 47 | 5958 | 7.08 |
| tt, 25 C | 831 | 31 | 5138 | 6.18 |
| ff, -40 C, xtsq alone (KEEP tsq) / tt, 25 C, 1.113e9 | 861 / 821 | 50 / 11 | 6612 / 4203 | 7.68 / 5.12 |
| ff, -40 C, div456 alone (KEEP div) / tt, 25 C, 1.113e9 | 859 / 825 | 67 / 25 | 5598 / 4078 | 6.52 / 4.94 |
| ff, -40 C, xtsq and div456 / the mux and xtsq | 862 / 867 | 59 / 109 | 6996 / 7134 | 8.12 / 8.23 |
| ff, -40 C, xtsq alone, 5 fF on b / s1 / s2 / x3 / a | | | | 6.78 / 6.73 / 6.65 / 7.16 / 7.79 |
| ff, -40 C, xtsq alone, 5 fF on ck / ckb | | | | 8.72 / 8.44 |
| ff, -40 C, xtsq alone, `.options rshunt=1e9` | 862 | 49 | 6741 | 7.82 |
| ff, -40 C, the whole chain, 5 fF on xtsq's b, s1 and s2 | 920 | 102 | 9353 | 10.17 |
| ff, -40 C, the whole chain, ymux at 20 fF (`Cx ymux 0 17f`) | 951 | 159 | 8570 | 9.01 |

So the cold end and the fast process together make it (ff at 25 C and
tt at -40 C take 6.7 and 7.1); every TSPC cell of the chain carries some
of it, xtsq the most. Its stack nodes are the ones that coupling drives
past the rails within one 40 ps step: at ff, -40 C b falls to -0.566 V and
s2 to -0.373 V when a falls after the clock edge, and s1 rises to 2.224 V
(VDD 1.89 V) when x3 rises with the clocked pfet off; at tt b reaches
-0.325 V and s1 2.092 V (VDD 1.8 V). Each node keeps the level until the
next clock phase. 5 fF on b, s1 or s2 takes xtsq alone from 7.68 to
about 6.7, but the whole chain with all three does not move (10.17):
no single node or load takes it out, and the 1 GOhm shunt does nothing
(not a floating node). Those loads are what-ifs only: added capacitance
on a TSPC stage's nodes slows the divider.

### The change: xtsq's enable on mux_rst_n

xtsq (the tspc_div2 after the mux) had its enable on VDD. It is now on
mux_rst_n (ip/damlock_core.spice). With en = 0 a tspc_div2 holds its
internal clock low, x3 low and q high, with every node driven (its
header; the TSPC fallback already uses this state), so in IDLE the
divider has a state where it had none. No device, size or load changes;
the enable NAND was there already. In the product mux_rst_n rises with
bias_en (rtl/damlock_seq.sv), before the bias has started the CML
divider, so the divider's first clock edge comes whole; clk_q is
high while mux_rst_n = 0, where before it followed whatever the leakage
left. For DR-15 (the chain's flops at mid-rail in IDLE) this holds
tspc_div2 and not div456, whose clock (clk_q) now stands high in IDLE;
the IDLE current was not measured.

In the loop bench's T decks (and the profile deck) the logic is preloaded
into START with the bias on and the mux in reset until START (50.4 ns),
so there the divider now stands still for the first 50 ns where it
divided the CML's free-running output, and div456 with it. At the
release the ff deck's ymux was high, so xtsq's first clock high phase
was cut to about 0.1 ns; it toggled (clk_q fell at 50.600 ns), and from
there clk_q's edges fall within 25 ps of the deck before (52.088 against
52.071 ns, 53.772 against 53.761, 55.453 against 55.429); fb's first
edge after the start moved from 64.06 to 67.39 ns (div456 starts from
another state), which T1 reads in its own run. The DCO at the profile's
codes: 1.2033 GHz at ff (1.2030 before, SPARSE) and 1.2012 at tt (the
same).

The operating point at ff then converges by gmin stepping, without the
transient op (3647 iterations with KLU, 3643 with SPARSE). At tt it got
worse: 1929 to 1964 iterations by dynamic gmin stepping where Newton was
direct (160 to 166). clk_q now stands high at t = 0, so div456's clock
is high and its flops' a and b nodes where the data is low have no state
(tt after: s0 at 0.88 V, fq0_b at 0.87 V); before, at tt, div456's
point converged directly. (profile.tcl prints "direct" for any point
without a failed step; the log says "Dynamic gmin stepping completed".)

### Figures before and after

`tclsh benches/dev/profile.tcl CORNER IPDIR base` (SPARSE, ngspice's
default here) and the same with `PROFILE_EXTRA='.options klu'` (and
DEV_DIR=build/dev/klu, then build/dev/klu2). Wall seconds of the one
ngspice process; SPARSE run 1: ff before and after together, then tt
before and after together; every other run: ff and tt of one tree
together.

| solver, corner | accepted, before / after | rejected | transient iterations | a point | operating point iterations | s a simulated ns, run 1 | run 2 |
|---|---|---|---|---|---|---|---|
| SPARSE, ff | 3259 / 3143 | 745 / 606 | 32427 / 27937 | 9.95 / 8.89 | 8371 / 3643 | 3.235 / 2.052 | 2.739 / 2.422 |
| SPARSE, tt | 2854 / 2829 | 298 / 233 | 17013 / 15601 | 5.96 / 5.51 | 160 / 1964 | 1.351 / 1.405 | 1.359 / 1.434 |
| KLU, ff | 3242 / 3140 | 744 / 616 | 31512 / 27383 | 9.72 / 8.72 | 11537 / 3647 | 2.366 / 1.756 | 2.555 / 1.925 |
| KLU, tt | 2842 / 2829 | 258 / 237 | 16772 / 15559 | 5.90 / 5.50 | 166 / 1929 | 1.156 / 1.135 | 1.315 / 1.117 |

ff over tt, before and after: in all iterations (operating point and
transient) 2.38 and 1.80 with SPARSE, 2.54 and 1.77 with KLU; in
seconds a simulated ns 2.39 and 1.46 (SPARSE, run 1), 2.02 and 1.69
(SPARSE, run 2), 2.05 and 1.55 (KLU, run 1), 1.94 and 1.72 (KLU, run
2). In run 2 (SPARSE) the analysis cost 5.9 to 6.5 ms an iteration,
alike at both corners within a pair, and the netlist about 41 s a run;
at 6 ms an iteration the counts give ff over tt 1.98 before and 1.57
after in seconds a simulated ns. The ratio is now 1.46 to 1.72 in
the four pairs (about 1.6), against 1.94 to 2.39 before: not reliably
under the target of 1.5.
Where the saving comes from: the ff operating point (4700 to 7900
fewer iterations, no transient op) and the first 50 ns (the divider
still; the transient's points from 1 to 50 ns at ff, 1495 before and
1366 after, with 76 and 58 steps under 8 ps; from 50 to 100 ns 1720 and
1733; run 1's waveforms). tt saves 1200 to 1400 transient iterations
the same way and loses about 1800 in its operating point.

What is left at ff, after the change: the first window at 8.58
iterations a point against 4.71 at tt (the CML divider, its converter
and the mux still run there, at 1.358 GHz against 1.113), the second at
8.83 against 6.19 (the change does not touch it; the DCO, the receivers
and the chain at 600 MHz, not broken down by block here), and the
operating point's gmin stepping (div456 without a state; stating the
detector's latch as well changed nothing above; what else keeps it from
direct Newton was not found).

### Not made, and why

- ymux at 20 fF (clkmux's output NAND is commented as driving about 20
  fF; clkmux_wires holds 3 fF): 10.07 to 9.01 on the chain deck, more
  rejected points (159 against 124). The floorplan's estimate for the
  mux-to-divider hop (adjacent cells, as cmos_a's and cmos_b's 3 fF) is
  3 fF, so the NAND's comment, not the wire, is the one out of line; it
  was left as it is.
- Loads on xtsq's stack nodes: no effect on the whole chain (above), and
  they slow the divider.
- A reset for div456, which would give the operating point more of its
  states: new devices in TSPC stages that set the chain's speed (DR-15's
  reason against keepers), and a second change.
- The chain's state by `.ic` in the loop bench (as the cmldiv bench does,
  4185 against 11537 iterations at ff above): a bench change, not the
  circuit's; open for the bench.

### Benches to run again

The change alters the core's behaviour in reset only: the loop bench
(its T and C decks hold damlock_core; the T decks' first 50 ns and fb's
first edge move) and the model bench (its core decks hold the mux in
reset until 1 ns) hold the core and were not rerun here. dco and dac
(dco_taps only, no xtsq), cmldiv and cml2cmos_char (their own chain,
with tspc_div2's enable on VDD, equal to the core's after reset) do not
hold it; the model bench's detector deck (benches/lib/model.tcl
mb::det_deck) has its own chain with the enable on VDD too. No sign-off
bench was run for this change.
