# logic: the fb_clk loss timer flagged late while the DCO ran

**What failed.** A reference stopped in START (fb 50 MHz), TSPC_SW and
BAND (band 40) was flagged 4.98, 4.20 and 4.25 reference periods after the
first missing edge, against 4.

**Run.** `make rtl-test`, cases O5, O6 and O7 of
`tests/rtl/tb_damlock_logic.sv`, with the fb_clk timer taking the
reference through two flops and a limit of 3 fb cycles once the DCO runs
(5 in self-oscillation).

**Cause.** The flag comes (synchroniser + limit) fb periods after the last
reference edge; at fb near the reference rate that is 5 to 6 periods.

**Fix.** One synchronising flop on fb_clk (at most 175 MHz: a whole
period of 5.7 ns or more to resolve) and limits of 2 fb cycles with the
DCO running (fb at most 2 a reference period) and 4 in self-oscillation
(at most 3.5). A limit of L never trips while fb makes at most L edges a
period. The same cases then flagged at 2.89, 2.12 and 2.20 periods.

**Left.** With fb below about 0.7 of the reference (the first binary step
with the target near band 63: 29.5 MHz) the flag still takes 4.51
periods; case O7b lists it as a miss. A limit that follows the measured
fb rate is not built.
