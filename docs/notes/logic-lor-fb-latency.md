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

**Then.** A loss in SELFOSC with a slow CML (0.45 GHz, fb 37.5 MHz, case
O3b) took 6.28 periods with the fixed limit of 4. The limit now follows
the rate measured in 16-cycle blocks of SELFOSC's and the band search's
counting windows (damlock_lorlim, with margins of 1.15 and 1.6 for a rate
that may rise before the next block), crossing into the fb domain through
damlock_limsync. O3b then flagged at 2.28 periods, and every other case
still passed with no false lor.

**Left.** With fb below about 0.75 of the reference even a limit of 1
takes 2 to 3 fb periods, over 4 reference periods: the first binary step
with the target near band 63 (29.5 MHz, case O7b) flags at 4.54 periods,
a listed miss.
