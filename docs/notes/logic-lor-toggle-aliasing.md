# logic: a reference toggle sampled by a slow fb_clk looked still

**What failed.** Band search with the target near band 63 (model range
0.41 to 1.2 GHz, N = 24) raised lor in START and in every band-search
window with the reference present; each flag voided the window, eight
voids set cal_fail, and the search stopped at band 32.

**Run.** `make rtl-test`, cases M13, M14 and M16 of
`tests/rtl/tb_damlock_logic.sv` (Icarus, behavioural loop_model), with the
first timer: a flop toggled on each ref_clk edge, taken into the fb_clk
domain through two flops, a change restarting the count.

**Cause.** At band 32 fb ran at 29.5 MHz, 0.58 of the reference. The
toggle changes every 20 ns, a 25 MHz square wave; sampled at 29.5 MHz it
aliases, and many samples in a row showed no change, so the timer
tripped.

**Fix.** The timers sample a 2-bit Gray count of reference edges
(`ref_g`): one bit changes at a time, and the value repeats only every 4
edges, so a sample at 0.3 of the reference rate or faster always sees a
change while the reference runs. The same case then found band 63 and
locked with no lor.
