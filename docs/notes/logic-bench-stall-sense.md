# logic bench: REALIGN's falling-edge stall reached the analog side half a period late

**What failed.** After the logic's stall at N = 20 and 24 moved to a flop
on ref_clk's falling edge (docs/notes/logic-realign-stall-edge.md), the
cocotb logic bench and the loop model disagreed on the relock after a
2 us loss at N = 24 by about 6 us: `lor_track` 11.81 us in the bench
(a failure against the 10 us row), `lor_return_phases` 12.40 us at worst,
while the model (`python3 -m model model/corners/tt.toml`) gave 5.6 to
6.8 us at N = 24 and 8.58 us at its worst over N. Both claim to follow
ip/div456.spice and the same figures file (model/corners/tt.toml).

**Run.** `python3 tests/cocotb/run.py
lor_track lor_return_phases` (the bench's two relock cases) on b9eafc8;
the model's relock at N = 24 from `model.scenarios` (coldstart, then
`relock_from` at 8 return phases; a development script, not committed).

**What was compared.** Side by side, tests/cocotb/analog.py and
harness.py against model/loop.py: div456 (stall and msel through two clk_q
flops, the hold at the wrap, fb registered: fb rises at the fourth clk_q
edge after stall falls, in both, as the netlist has it), clk_q's grid
(every fourth DCO edge, the CML /2 and the /2 after clkmux), the
dividers' delay on clk_q and fb alike, the detector (fb's level at the
reference edge plus the offset, jitter of the figure), the decision delay,
the lock detector (the RTL itself in the bench, its bit-true copy in the
model), and how each measures the relock (from the returning reference
edge, or a few ns before it in `lor_track`, to the edge at which lock is
read 1). None of these differs by more than a reference period.

**Cause.** The bench's harness read the logic's outputs (the ctl bus) and
handed them to the analog side only `ctrl_delay` after each rising edge of
ref_clk (and after clk_q and fb edges while the reference is overdue).
stall at N = 20 and 24 changes at the falling edge, so the bench's divider
saw stall fall half a reference period late. fb's first edge after
REALIGN then landed 0.5 to 0.8 of a period late: past the half period the
fb count's falling-edge sample sees the edge in the wrong cycle, the
detector reads fb's level on the wrong side, and gear 10 pushes fb further
away until the slip aid restarts the ladder from gear 11. The model
applies the falling-edge flop's change at the falling edge plus
`ctrl_delay`, as the RTL drives it; the model is right, the bench was
wrong. Before the RTL change (stall from the rising edge) the bench's late
read did not matter, which is why its relock figures got worse with a
change that mended the model's.

**Fix.** tests/cocotb/harness.py reads the ctl bus `ctrl_delay` after each
falling edge of ref_clk as well (the analog side takes any change then),
and its scheduler stops the analog side's event loop at that time. New
cases `relock_model_n16`, `relock_model_n20` and `relock_model_n24` run
one relock scenario in the bench and in the model on the same start
(START register 6: straight to START, then REALIGN and ACQUIRE at preset
codes 0.3 % fast in the band nearest the target; the DCO's start phase and
the divider's state lined up; jitter 0; 40 cycles in lock, then 2 us
without reference, returning 7 ns off its grid) and check that the cycles
from START to lock and the relock times agree within 2 reference cycles.

**Result.** The same bench cases after the fix: `lor_track` 6.09 us,
`lor_return_phases` 5.56 to 6.88 us over its four returns (the listed
miss `lor_return_phases:relock_within_10us` passes and is off the list).
The three agreement cases agree exactly (0 cycles): N = 16 564 cycles from
START to lock and relock 5.860 us; N = 20 542 cycles, 7.600 us; N = 24
550 cycles, 6.300 us, in the bench and in the model. With the harness as
it was, the N = 20 and 24 cases fail (12.78 against 7.60 us, 12.16
against 6.30 us). `make logic-bench`: failures = 0, 3 listed misses
(lor_bias, and the two of docs/notes/logic-lock-after-run0.md).
