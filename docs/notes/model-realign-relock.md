# model: relock takes 19 us at tt, against 10 us

**What failed.** The behavioural model's relock after a 2 us loss of
reference, worst over N = 16, 20, 24, 8 target positions and 8 return
phases, is 19.2 us at the typical figures (row relock: at most 10 us).
Cold start is 30.7 us (row: 40 us).

**Run.** `python3 -m model model/corners/tt.toml` (model figures, not
transistors; the tt figures and their sources are in that file). The
breakdowns below come from the same model with its record on (development
scripts over `model.scenarios`, not committed), 64 relocks for each N:

| N | relock, min / median / max (us) | relocks sent back to gear 11 by a slip | fb - ref at ACQUIRE's start (ns) |
|---|---|---|---|
| 16 | 8.98 / 9.70 / 10.36 | 0 | -4.0 .. 1.0 |
| 20 | 9.02 / 9.87 / 11.00 | 0 | -7.0 .. -3.0 |
| 24 | 9.28 / 13.06 / 19.16 | 44 | -9.0 .. -5.7 |

**Causes.** Two, both in the logic's relock path as the plan describes it
(the RTL holds no loss-of-reference logic yet; the model follows
architecture.md: QUALIFY 8 cycles, REALIGN, ACQUIRE from gear 10, TRACK).

1. *REALIGN leaves fb about half a period from the reference at N = 24.*
   The sequencer drops stall at a reference edge (rtl/damlock_seq.sv).
   div456 retimes stall through two flops on its clock clk_q, wraps its
   count and registers fb (ip/div456.spice), so fb rises at the fourth
   clk_q edge after stall falls: 3 to 4 clk_q periods, 10 to 13.3 ns at
   1.2 GHz, plus the logic's and dividers' delays. fb then sits 6 to 9 ns
   before the next reference edge. The detector reads fb's level, and fb
   is high for only 2 clk_q periods (6.7 ns at 1.2 GHz), so from there it
   answers "late" although fb is early: gear 10 (1.24 % of f a step) pushes
   fb the wrong way until it slips a cycle, the slip aid sends the ladder
   back to gear 11, and the relock takes the whole ladder again. The
   Icarus benches do not see this: tests/rtl/loop_model.sv's divider
   raises fb at the second clk_q edge after stall falls, not the fourth.
2. *The ladder from gear 10 is slow even from a good phase.* Gears 10 and
   01 each wait for 16 sign changes of the 4-cycle sum
   (docs/notes/logic-gear-ladder.md): about 130 and 200 reference cycles
   here, then some 40 cycles of tracking slew and the lock count of 64.
   The plan's budget allowed about 150 cycles for the whole ladder from
   gear 2.

**What the model says about fixes** (options of `model.scenarios.figures`,
which change the logic from the RTL as built; worst over the same runs):

| change | relock_us | coldstart_us |
|---|---|---|
| none (as built and planned) | 19.16 | 30.66 |
| relock enters at gear 01 | 15.24 | 30.66 |
| stall released from ref_clk's falling edge (fb lands 1 to 9 ns late) | 11.12 | 29.06 |
| both | 14.28 | 29.06 |
| fb's first edge placed at the reference edge (an ideal REALIGN, stall's fall moved by each N's own amount), gear 10 | 10.48 | not taken |
| the same, gear 01 | 8.10 | not taken |

**How much rests on assumed figures.** Where fb lands after REALIGN moves
with the dividers' delay and the logic's control delay, which no bench has
measured (0.5 ns each assumed in model/corners/tt.toml). The same command
with both changed (`Figures.with_`, a development script):

| dividers' delay, control delay | relock_us | coldstart_us |
|---|---|---|
| 0.2 ns, 0.2 ns | 21.94 | 29.56 |
| 0.5 ns, 0.5 ns | 19.16 | 30.66 |
| 1.0 ns, 1.0 ns | 13.76 | 28.98 |
| 2.0 ns, 1.0 ns | 13.38 | 29.66 |

The row is missed over that whole span; the dividers' delay wants a bench
figure before the model's relock is taken as more than a direction.

**Fix, proposed (the logic is not this block's; nothing is changed in
rtl/ here).** Place fb's first edge after REALIGN within a few ns of a
reference edge for every N (release stall a number of clk_q cycles before
the edge, set by M, or start div456's count from the reference), and
enter the relock at gear 01. At tt that gives 8.1 us in the model, with
little margin against 10 us. As built, the ss and ff figures files (typed
in from those corners' notes, the same assumed delays) give 16.36 and
19.9 us; the fixes were tried at tt only. A shorter sign-change count for the relock's gears is the
other lever; the model takes `SeqParams` and `DlfParams` to try one.

**Later: the model against the logic as built, and the fix made.** The
logic has since gained the loss timers, HOLD and QUALIFY, and the
relock's shift count of 6 (docs/notes/logic-relock-ladder.md), and the
model is bit-true with it (tests/test_model_rtl.py). Cause 2 is met by
that shift count. Cause 1 stayed: 21.94 us at tt, all at N = 24. It is
mended in the logic: stall falls at a rising edge for N = 16 and at a
falling edge for N = 20 and 24, where fb's first edge lands on the side
the detector reads right (docs/notes/logic-realign-stall-edge.md). The
same command then gives relock 8.58 us (tt), 9.54 us (ss) and 7.72 us
(ff); docs/model.md has the figures and their runs. The dividers' and
control delays are still assumed: at tt, 0.2 and 0.2 ns give 8.34 us,
1 and 1 ns 9.30 us, 2 and 1 ns 9.18 us.
