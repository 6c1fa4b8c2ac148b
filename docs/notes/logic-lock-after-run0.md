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

**Fixes considered.** Either enable the detector from the next state as
well (`st_nxt == S_TRACK`), so the flag falls at the same edge as the
state, or gate the output with the state (`lock = lock_ref & ~lor &
~cal_fail & (state == TRACK)`). The first is taken: the detector's own
flag (and its count) clears at the edge that leaves TRACK, so `lock_ref`,
`lock` and the STATUS bit agree, and the output stays an AND of the same
three flops; the second would leave `lock_ref` high in IDLE behind a gate.

**Fix (made).** rtl/damlock_seq.sv: `lock_en = (state == S_TRACK) &&
(st_nxt == S_TRACK) && (dlf_gear == 2'b00) && !lost`. In TRACK the next
state differs only for run = 0 (IDLE), a loss (HOLD; `lost` was already
in the enable) and a gear off 00 (ACQUIRE; also already in it), so the
change acts only on a write of RUN = 0. model/loop.py mirrors it bit-true.

**Checks after the fix.** tests/test_model_rtl.py gained the case
`run0_locked` (tests/model_rtl/tb_logic_vectors.sv takes `+run0=K` and
`+run1=K`, a register write of RUN in vector cycle K): TRACK at preset
codes, locked, RUN written 0 and then 1; the model and the RTL agree cycle
by cycle and lock is 0 at the first IDLE cycle (with the enable as it was,
the case fails: "lock still 1 in IDLE"). `python3 -m pytest -q
tests/test_model_rtl.py`: 16 passed. `make rtl-test`: 380 passed,
0 failed, 2 listed misses. The cocotb case `regs_run1` passes both checks
(`python3 tests/cocotb/run.py regs_run1`), and they are off
tests/cases/logic_listed_misses.txt.
