# logic: the loss timers stayed unknown in Icarus after a reset with no edge

**What failed.** After the loss flags became ORs of flops, the bench's
reset test found unknown outputs (lor) during and after reset, and false
"DAMLOCK LOR" lines appeared on entering SELFOSC and TRACK.

**Run.** `make rtl-test`, case A of `tests/rtl/tb_damlock_logic.sv`,
whose rst_n was 0 from time 0.

**Cause.** The timers' resets are rst_n & arm, released through
synchronisers on fb_clk and the gated clk_q. With rst_n low from time 0
there was no falling edge, so the asynchronous resets never ran, and
neither clock runs during reset to clear the flops through their reset
branch. The d_cosim decks already give rst_n a real falling edge at 1 ns
(docs/notes/logic-dcosim.md).

**Fix.** The bench now starts rst_n high and drops it at 1 ns, as the
decks do, and the flags are ANDed with their arm bits (a disarmed timer
never flags). Reset test and the rest then passed.
