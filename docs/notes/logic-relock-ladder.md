# logic: the relock took the cold-start ladder's time

**What failed.** With the relock entering gear 10 but shifting after the
cold-start counts (16 sign changes in gears 10 and 01), the time from the
reference's return to lock after a 2 us loss in TRACK reached 10.13 us
over 8 return phases (limit 10 us, the relock row; the architecture's
budget is 4.5 us).

**Run.** `make rtl-test` case O13 of `tests/rtl/tb_damlock_logic.sv`
(behavioural loop_model; no corner), the relock's shift count set by a
defparam of `SC_RELOCK` in a throw-away top compiled beside the bench.

**Cause.** The counts of 16 give a cold start's integral time to settle
(docs/notes/logic-gear-ladder.md). After a holdover the integral already
holds the loop's frequency; only the phase is lost, and REALIGN puts it
within a clk_q period.

**Fix.** A relock shifts after `SC_RELOCK` sign changes in every gear
until a slip, band hop or load. Worst over the 8 returns: 10.48 us with
2, 7.16 with 4, 6.52 with 6, 7.31 with 8, 10.13 with 16; 6 is the
default. Case O10 (another return) took 7.18 us. The 4.5 us budget is
not met: the ladder from gear 10 and the 64 lock cycles take most of it.

**Later.** A relock from a loop that had reached gear 00 now holds the
integral in gears 10 and 01 and shifts each at the second sign change
(docs/notes/logic-relock-phase-only.md): O13 3.48 to 4.77 us, O10
4.68 us. `SC_RELOCK` (6) still serves a relock from a loop that had not.
