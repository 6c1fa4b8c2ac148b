# loop: T1 at 8 ps with the default tolerance stops at ff

All runs are of the schematic (ip/*.spice with the kit's models, the
core's wire estimates).

## The failure

With T1 moved to run P's 8 ps step limit (the convergence rule's limit,
docs/notes/loop-step-limit.md) at ngspice's default reltol (1e-3), T1
stopped at ff (-40 C, 1.89 V) at 30 ns, the reference's first edge after
the operating point: "Timestep too small; time = 3e-08, timestep = 1e-23",
the trouble node vref's branch in the bench's run and the bias cell's
devices (xms2, xnc sources) in the reruns below. tt and ss were not
affected. `signoff sim signoff/damlock.toml loop --corner ff` at the
working state before 1088108.

## What was tried

runt1.sp of that run, cut to 40 ns, one ngspice process each (development
decks, not kept):

| step limit | option | past 30 ns |
|---|---|---|
| 8 ps | (default) | no |
| 8 ps | tstep 1 ps | no |
| 10 ps | (default) | no |
| 8 ps | reltol 5e-4 | no |
| 8 ps | itl4 = 40 | no |
| 8 ps | reltol 1e-4 | yes |
| 8 ps | reltol 1e-5 | yes |
| 8 ps | method = gear | yes |
| 20 ps | (default) | yes |

## Cause and fix

Not traced to a device: the step control fails on the step after the
reference's breakpoint at 30 ns, where the logic's reset ends and its
bridges switch, and a tighter truncation-error tolerance, which takes
smaller steps into the breakpoint, gets past it. Fix (1088108): T1, and
run P up to its pause, run at reltol 1e-4; run P from its pause at 1e-5,
the convergence rule's setting. The whole run at 49076fd ran T1 at tt,
ss and ff with it.
