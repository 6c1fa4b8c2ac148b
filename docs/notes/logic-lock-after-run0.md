# logic: lock held for one reference cycle after run is written 0

**What failed.** After a write of RUN = 0 in TRACK, locked, the sequencer
is in IDLE and dco_en is 0 at the next reference edge, but `lock` stays 1
for one more reference cycle (20 ns).

**Run.** `make logic-bench` (benches/logic.tcl, signoff's bench `logic`),
case `regs_run1` of tests/cocotb/cases.py: checks
`regs_run1:lock_low_on_entering_idle` (lock 1 with dco_en 0 in the first
IDLE cycle) and `regs_run1:invariant:lock_outside_track` (one cycle). Both
are listed misses in tests/cases/logic_listed_misses.txt. tests/rtl does
not check lock against the state and does not see it.

**Cause.** The lock detector's enable, `lock_en` in rtl/damlock_seq.sv, is
decoded from the state register (`state == S_TRACK`), and the detector's
flag `lock_ref` is a flop. At the edge that takes the state from TRACK to
IDLE the enable is still 1, so the flag holds; it falls one edge later.
`lor` does not mask it (cleared in IDLE), nor does cal_fail. A slip or a
band hop does not show it: the loop filter's gear leaves 00 one edge
before the state leaves TRACK, and the enable falls with it.

**Fix (not made; the RTL is unchanged).** Either enable the detector from
the next state as well (`st_nxt == S_TRACK`), so the flag falls at the same
edge as the state, or gate the output with the state
(`lock = lock_ref & ~lor & ~cal_fail & (state == TRACK)`, all flops).
Either one must then pass `make rtl-test` and the cocotb bench with the two
listed misses taken off the list.
