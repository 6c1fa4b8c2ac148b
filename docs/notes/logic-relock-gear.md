# logic: relock entered gear 11 after a start at preset codes

**What failed.** After a 2 us loss in TRACK the relock entered ACQUIRE in
gear 11, not 10, and took 12.0 us from the reference's return to lock
(limit 10 us).

**Run.** `make rtl-test`, case O10 of `tests/rtl/tb_damlock_logic.sv`
(START register 1: TRACK at preset codes, no ACQUIRE before the loss).

**Cause.** The relock's entry gear was 10 only if ACQUIRE had been
visited; a loop that reached TRACK straight from START had never been in
ACQUIRE.

**Fix.** Reaching TRACK counts as well. The relock then entered at gear
10 and locked 9.08 us after the reference's return in the behavioural
loop (before the relock's shorter shift count,
docs/notes/logic-relock-ladder.md).
