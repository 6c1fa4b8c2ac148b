# loop: at the preset codes the DCO in the core ran 5.7 % slow

What failed: the loop bench's whole run at tt (the clean-clone run of
.ci/run at commit 131524d, bench `loop`, run B1) found the DCO at band 48,
fine 455 running at 1.1317 GHz in the core deck, where the code search
(`dco::find_codes`, benches/lib/dco.tcl) had measured 1.19971 GHz at the
same codes. The fine code for 1.2 GHz came out at 1043, outside the
10-bit DAC, and the bench stopped before its tracking run.

Cause: the code search's deck (and the dco bench, which shares it) loads
the taps with cml_div2 on t1 and a receiver on each tap, but not with the
tap_dummy copies of the CML's input coupling that damlock_core puts on t2
and t3. Development decks `base.sp` and `dummy.sp` (tt, 15 ps step, the
dco deck of benches/lib/dco.tcl at band 48, fine 455, with and without two
tap_dummy instances): 1.2055 GHz against 1.1369 GHz, a 5.7 % drop. The
rest of the difference (0.4 %) is the loop's 40 ps time step
(docs/notes/loop-runtime.md).

Fix, made: the taps' loads are one subcircuit, `dco_taps` in
ip/damlock_core.spice (cml_div2, cml2cmos, the receivers, tap_dummy on t2
and t3, the TSPC fallback, outbuf, with their wires), which damlock_core
and `dco::deck` both instance, so the code search and the dco bench load
every tap as the core does; the deck's control drivers are sized as the
logic's. `dco::find_codes` takes a step limit (`tmax`), which
benches/loop.tcl passes as 40 ps, and reads its two fine codes in two
transients on the same timeline as its check, since the DCO's start drift
had put +6 % into the fine gain. The dco bench was rerun at tt, ss and ff
(docs/notes/dco-range.md).

Check (development decks, tt, schematic, the project's cells):
find_codes with a 40 ps limit gives band 51, fine 504, 108.9 kHz per LSB,
f_meas 1.200262 GHz (read 10 to 15.08 ns after dco_en). The whole
damlock_core at those codes (controls from PWL sources through
logic_drv-sized inverter pairs, bias on from the start, dco_en at 0.2 ns,
reference still low, 40 ps step limit, 30 ns, 58 s of one thread) reads
1.199918 GHz in the same window: -287 ppm, -3.2 fine LSB. At a 10 ps step
the two decks agree to +0.9 ppm (1.2058273 against 1.2058263 GHz), so the
loads are the same; what is left is the 40 ps step's own error (-0.46 %
to -0.49 % against 10 ps here), which moves by a few hundred ppm with the
deck's content: in later 5 ns windows the two decks differ by +416, +71
and +19 ppm, and the clock mux alone, which moves f by under 1 ppm at
10 ps, moved it by -220 to -370 ppm at 40 ps (band 48, fine 455). An
earlier pass at band 51, fine 497 read -147 ppm (-1.5 LSB). No deck short
of the loop's own removes this scatter; the loop bench's first tracking
pass (B1) measures the DCO in its own deck at its own step and corrects
the fine code by the residual, a few LSB. The core at old and new
damlock_core.spice (10 ps, 15 ns) gave the same frequency to every digit.

Still open: after dco_en rises, f creeps up by about 0.55 % to a peak
near 40 ns and then falls (-0.9 % from the peak by 200 ns, still
falling): the search deck at 40 ps to 200 ns, and the same shape at 10 ps
to 60 ns; the core deck follows it to 30 ns (docs/notes/dco-settling.md).
The search reads 10 to 15 ns after the start, the loop's B1 pass about 50
to 130 ns after START: up to about 0.5 % (50 LSB) apart, inside the DAC's
range, and corrected by B1. The loop bench was not rerun here.
