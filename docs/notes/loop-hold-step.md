# T2's phase step against its own hold rule

## Failure

The loop bench's tracking run T2 stops on its own error (benches/lib/loopmeas.tcl,
lm::track_stop): it has held when each of 10 errors lies within 10 % of
the step about their mean, and it ends 20 cycles later; a cap of 50
tracking cycles fails the bench. After the run, step_response
(benches/measure.py) fails where the last 20 cycles' least-squares line
moves more than 10 % of the step and more than the spread about it.

From fb - ref_in = +7 ps at TRACK's first decision (e0_ps), a step near
50 ps at tt and 76 ps at ss, the rule was a coin toss at tt:

- in the whole run at 160444e T2 at tt held at cycle 25, with 19.25 ps
  over the last 20 cycles (README.md);
- with the pauses moved to a quarter period into each cycle (3c45005),
  direct reruns of the T2 decks at tt and ss printed no hold by cycles 37
  and 46 (ss would have reached the cap).

## Cause

Both tests are relative to the step, and T2's lock point at tt wanders
by as much as the band. At the 40 ps step limit the core's fb phase
wanders some 12 ps with its codes held (docs/notes/loop-step-limit.md,
RV-15), and T2's lock point at tt has sat at -44 ps in one run and -66
ps in another. A 50 ps step gives a band of +-5 ps against a dither and
wander of 14 to 19 ps peak to peak. At ss the last 20 cycles span 8 to
12 ps, and the rule decides near the end of the slew.

The model (`model.phasestep.track_run` on model/corners/*.toml, with
`start_wait` 16 and 2 or 3 ps rms of input jitter, eight seeds each; the
model has no numerical wander) gives the cycle of the hold against the
start, and so the cost of a larger step:

| e0_ps | tt: step, hold cycle | ss: step, hold cycle |
|---|---|---|
| 7 | 52 ps, 24 to 25 | 78 ps, 32 to 34 |
| 40 | 85 to 87 ps, 30 to 32 | 116 to 118 ps, 40 to 41 |
| 55 | 101 ps, 34 | 146 ps, 43 to 44 |
| 70 | 117 ps, 36 to 37 | 160 ps, 46 to 47 |

## Runs

`signoff sim signoff/damlock.toml loop --corner tt` and `--corner ss`,
each alone in its own checkout, four at once on the 8 cores, at eaa30f8
with `set e0_ps` changed to 40.0 and to 55.0 (the commit that sets 55
changes nothing else in the deck). Figures printed by the bench unless
marked; "drift" is the last 20 cycles' line, from benches/measure.py's
crossings on runt2.txt (not printed by the bench).

| corner, e0_ps | hold cycle | step | 10 errors within (band) | drift of the last 20 | result |
|---|---|---|---|---|---|
| tt, 40 | 23 | 90.4 ps | 6.31 ps (9.04) | 13.9 ps, spread 10.6 | step_response failed: the lock point rose from -57 to -45 ps after the hold |
| ss, 40 | 33 | 107.2 ps | 10.20 ps (10.72) | 2.9 ps | lock 7.98 ps, 2.06 ps rms, 23.9997, 7.57 mW |
| tt, 55 | 25 | 103.8 ps | 8.95 ps (10.38) | 0.0 ps | lock 8.60 ps, 2.45 ps rms, 23.9998, 8.46 mW; lock point -65.9 ps |
| ss, 55 | 38 | 124.8 ps | 10.88 ps (12.48) | 8.6 ps | lock 12.02 ps, 3.33 ps rms, 23.9994, 7.57 mW; lock point -66.7 ps |

T2 cost 0.83 s of one thread a simulated ns at tt and 0.71 at ss in
these runs (cost_t2_s_per_ns), with four loop benches on the machine.

## Fix

e0_ps = +55 ps (benches/loop.tcl): a step of 103 to 125 ps, bands of
+-10 to +-12 ps, the hold at cycle 25 at tt and 38 at ss, under the cap
of 50; tracking runs of 45 and 58 cycles. At ff run S keeps its own
+40 ps (s_e0_ps): it held at cycle 28, 3.56 ps within a band of 7.54 ps
(docs/notes/loop-two-run.md).

## What this does not settle

The wander itself is not explained: it is RV-15's numerical part (the
40 ps limit) and whatever the loop adds. A deck change that moves T2's
trajectory can again put a 14 ps drift into the last 20 cycles at tt;
against a 113 ps step the slew test's bound is 11.3 ps. The hold at ss
comes at cycle 38 of 50: 12 cycles of room for a slower slew.

## In the whole run

The whole `.ci/run` at a69e09b (e0_ps +55) repeated both development
runs to the printed digit: T2 held at cycle 25 at tt (8.60 ps, 23.9998)
and 38 at ss (12.02 ps, 23.9994) (docs/notes/ci-budget.md).
