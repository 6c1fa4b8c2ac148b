# logic: REALIGN left fb half a period early at N = 24 (relock 22 us)

**What failed.** With the loop model bit-true with the logic (band search,
loss timers, HOLD, QUALIFY, the relock's shift count of 6), the relock
after a 2 us loss of reference took up to 21.94 us at tt (row: at most
10 us). By N, over 8 target positions and 8 return phases: N = 16 at
most 6.96 us, N = 20 9.24 us, N = 24 21.94 us with 48 of 64 relocks over
10 us. The Icarus bench (case O13) said 6.52 us.

**Run.** `python3 -m model model/corners/tt.toml` at the commit before
this fix (model figures, not transistors); the breakdown by N from the
same model with its record on (a development script over
`model.scenarios`, not committed).

**Cause.** The sequencer dropped stall at a rising edge of ref_clk.
div456 (ip/div456.spice) retimes stall through two flops on clk_q, wraps
its count and registers fb, so fb rises at the fourth clk_q edge after
stall falls: 3 to 4 clk_q periods, 3/M to 4/M of a reference period. The
detector reads fb's level, which is high for 2 of the M clk_q periods, so
it reads fb right only from 2/M of a period early to about half a period
late (later than that, the fb count's sample at the falling edge sees the
edge in the wrong cycle). Released at a rising edge, fb landed 0 to 0.25
of a period early for M = 4 (right), 0.2 to 0.4 early for M = 5 (at the
edge of the range) and 0.33 to 0.5 early for M = 6: there the detector
answers late, gear 10 pushes fb further the wrong way until it slips a
cycle, and the slip aid restarts the ladder from gear 11 with the
cold-start counts. The Icarus bench did not show it: its divider raised
fb at the second clk_q edge after stall fell, and its detector reads
±T/2, not fb's level.

A falling-edge release alone (tried in the model) lands fb 0.1 to 0.3 of
a period late for M = 5 and 0 to 0.17 late for M = 6, but 0.25 to 0.5
late for M = 4: at ss with 32 return phases, 64 of 256 relocks at N = 16
saw fb's first edge after the falling-edge sample, counted a slip in the
first cycle of ACQUIRE and took up to 14.34 us.

**Fix.** rtl/damlock_seq.sv: stall is the rising-edge flop as before for
msel 00 (N = 16) and a flop on ref_clk's falling edge for msel 01 and 10
(N = 20, 24), both high for REALIGN's first two cycles. tests/rtl/
loop_model.sv's divider now retimes stall and msel through two flops and
registers fb, as div456 does. `make rtl-test`: 380 passed, 0 failed, 2
listed misses (O13: 6.52 us, unchanged).

**Result (model).** `python3 -m model model/corners/X.toml`, worst over
N = 16, 20, 24, 8 positions and 8 return phases: relock 8.58 us (tt),
9.54 us (ss), 7.72 us (ff). With 32 return phases (`--phases 32`): 9.12,
10.14 and 9.56 us; at ss one relock of 256 at N = 20 is over 10 us. What
is left is the ladder from gear 10 (100 to 270 cycles) and the lock count
in TRACK (140 to 230 cycles: 64 counted cycles after the integral's
last few LSB settle in gear 00). In the model with 32 phases, a relock
shift count of 8 gave 9.98, 9.42 and 9.28 us (tt, ss, ff) and 4 gave
11.72 us at ss (the bench chose 6 on its ±T/2 detector): no count clears
every corner with margin, and it is not changed here.

**Later.** The cocotb logic bench's harness read this falling-edge flop
half a period late and so disagreed with the model by about 6 us at
N = 20 and 24 (docs/notes/logic-bench-stall-sense.md). The relock's
margin came from the phase-only relock (docs/notes/logic-relock-phase-only.md):
5.28, 5.54 and 5.16 us with 32 return phases at tt, ss and ff.

**Later.** With the model bench's ss figures (a control delay of 5.16 ns,
which the model also gives stall) fb's first edge at N = 20 fell past the
count's sample in 40 of 64 relocks (16.3 us). N = 20 now releases stall
from the rising edge, where the landing is right for any delay from 0 to
0.7 T (docs/notes/logic-relock-ss.md).
