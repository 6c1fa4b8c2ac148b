# logic: the relock wound the integral up while it pulled the phase in

**What failed.** The relock after a 2 us loss of reference had little
margin against the row (relock at most 10 us, model, worst corner): in
the model, worst over N = 16, 20, 24, 8 target positions and 32 return
phases, 9.12 us (tt), 10.14 us (ss, over) and 9.56 us (ff).

**Run.** `python3 -m model model/corners/X.toml --phases 32` at 717ed61
(model figures, not transistors). The breakdowns and the tries below come
from the same model through development scripts over `model.scenarios`
(not committed): a switch in a copy of model/dlf.py for each try, the
same runs and seeds.

**Cause.** After a 2 us holdover the integral still holds the loop's
frequency (the ref domain stops and the codes hold); what the relock has
to acquire is the phase, up to a third of a period after REALIGN at
N = 20. The relock ran gears 10 and 01 with their integral steps (2 and
1/2 LSB a decision). While gear 10 slews the phase in, its decisions all
have one sign, and the integral takes them: 8 LSB an update, tens of LSB
over the slew, which gears 10 and 01 then had to work back out
(the shift count of 6 sign changes was there to let them) and which
entered gear 00 as up to 4 LSB of frequency error, where the integral
moves 1/16 LSB a cycle and the lock count restarts on every run of 8
equal decisions. Breakdown of the worst relocks at tt (32 phases, N = 20):
16 cycles of HOLD, QUALIFY and REALIGN, 76 to 100 in gear 10, 125 to 185
in gear 01, 146 to 217 in TRACK to lock; the integral at TRACK's entry
was up to 3.94 LSB from its value before the loss.

**Tries** (tt, 8 return phases unless said; relock_us, worst):

| change | relock_us |
|---|---|
| none (717ed61) | 8.58 |
| integral held in gear 10 of a relock, shift count 6 | 7.44 |
| the same, shift count 4 / 8 / 2 | 6.82 / 8.06 / 8.62 |
| integral held in gears 10 and 01, shift count 6 / 4 / 3 / 2 | 7.00 / 5.88 / 5.50 / 5.16 |
| integral running, shift count 2 | 48.48 (the windup is never worked out) |
| held in 10 and 01, count 2, 32 phases: tt / ss / ff | 5.28 / 5.54 / 5.16 |
| held in 10 and 01, count 3, 32 phases: tt / ss / ff | 5.64 / 5.98 / 5.46 |

These tries keyed the hold on the relock's entry gear being 10. The
change made keys it on the loop having settled (below); over these
scenarios, which all lose the reference from lock, the two are the same
and the figures are identical.

**Fix (made).** A phase-only relock, rtl/damlock_dlf.sv, mirrored
bit-true in model/dlf.py:
- a flag `trk`, set by an active cycle in gear 00 (the ladder has settled
  the integral on the loop's frequency), cleared by a load, a slip or a
  band hop;
- a regear (HOLD, QUALIFY) with `trk` set sets `ponly`;
- with `ponly` in gears 10 and 01 the integral holds (proportional action
  only) and the gear shifts at the second sign change of the 4-cycle sum
  (`SC_PHASE`, 2): one full swing of the phase about zero, which is all
  the capture needs once no integral has to settle; in gear 00 the
  integral runs again and tracks what changed;
- a slip, a band hop or a load clears `ponly`; a relock from a loop that
  never reached gear 00 (a loss in REALIGN or in the first ACQUIRE) keeps
  the integral steps and the shift count of 6 (`SC_RELOCK`) as before.
Two flops and their next-state logic; Yosys 4606 cells against 4569.

**Result.** `python3 -m model model/corners/X.toml` (8 phases) and the
same with `--phases 32`, at ce443ac: relock 5.16 / 5.28 us (tt), 5.42 /
5.54 us (ss), 4.94 / 5.16 us (ff); cold start unchanged (34.00, 33.64,
33.98 us). Every run locked. At the worst relock (tt, N = 20): 16 cycles
before ACQUIRE, 32 to 48 in gear 10, 53 to 73 in gear 01, 107 to 135 in
TRACK to lock (the 64-cycle count and gear 00's slew of the residual
left by gear 01). `make rtl-test`: O13 3.48 to 4.77 us over 8 returns
(6.52 before), O10 4.68 us (7.18). The cocotb bench: `lor_track`
4.29 us, `lor_return_phases` 3.68 to 4.19 us; losses in REALIGN and in
the first ACQUIRE (no `ponly`) relock in 8.08 and 6.13 us.

**What it gives up.** A frequency change during the holdover is no
longer taken out by gears 10 and 01, only by gear 00. Development script:
the band table scaled by 1 + x at the loss, tt, one position (0.375) at
each N, worst over 8 return phases, N = 16 / 20 / 24:

| x | relock_us, phase-only | relock_us, as before |
|---|---|---|
| 0 | 4.34 / 5.16 / 4.38 | 6.50 / 7.26 / 6.24 |
| ±100 ppm | up to 4.74 / 4.84 / 5.26 | up to 6.78 / 7.40 / 6.54 |
| ±300 ppm | up to 6.10 / 6.92 / 6.20 | up to 6.86 / 7.78 / 7.72 |
| ±1000 ppm | up to 25.00 / 25.06 / 25.24 | up to 7.24 / 7.96 / 7.34 |
| ±3000 ppm | up to 18.94 / 19.30 / 18.54 | up to 7.16 / 8.80 / 7.64 |

At 1000 ppm gear 01 (1250 ppm of reach) still holds the phase, and gear
00 takes the whole error on its 1/16 LSB integral step (about 800
cycles); at 3000 ppm the loop slips and the slip aid restarts the ladder
from gear 11. Every run relocks. A 2 us holdover moves the DCO by far
less than 100 ppm (no corner bench has measured it); a holdover long
enough for a temperature step of the DCO would want the integral back,
for instance by a length-of-loss count on clk_q choosing the relock.
That is not built.
