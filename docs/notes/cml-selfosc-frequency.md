# cml_div2: the first cut self-oscillated too fast for the chain to count

What failed: with the latching pair smaller than the tracking pair (lvt
W 3 against 4 um, tail 0.2 mA, 2 kOhm loads) the divider, clock inputs
equalised, oscillated at 4.9 GHz at its output at tt with only 0.14 V of
swing, while its swept fmax was about 5 to 8 GHz (k about 0.5 to 0.8).
No CMOS converter, mux and TSPC stage on this kit counts 5 GHz, and the
chain after the CML is budgeted for about 2 GHz at ff (1.3 x f_osc).

Cause: with both clocks at V_b each latch runs its tracking and latching
pairs on half the tail. A weak latching pair leaves no hysteresis, so the
two latches form a linear two-stage ring that oscillates where each stage
gives 90 degrees, near 1/(2 pi R C): far above a third of fmax.

Fix: a latching pair four times the tracking pair (16 against 4 um): on
half the tail it outweighs the tracking pair, each latch has hysteresis,
and the self-oscillation slows to about a third of fmax. Sweeps of the
latching width at tt (3, 6, 10, 16 um) gave f_osc 4.9, 3.3, 2.3, 1.6 GHz
at a little-changed fmax. With the tail cut to 0.15 mA (2.7 kOhm loads,
same 0.4 V swing) the cmldiv bench now gives f_osc 1.03 / 1.22 / 1.41 GHz
and fmax 3.43 / 4.04 / 4.82 GHz at ss / tt / ff (`signoff sim
signoff/damlock.toml cmldiv --corner ss,tt,ff --samples 0`, with the bias
cell of docs/notes/bias-matching.md; the first bias cell gave 3.46 / 4.07
/ 4.85 GHz), so k = fmax / (2 f_osc) is 1.66 / 1.66 / 1.71: one k serves
every corner.

Run: dev decks in the run folder (mk2.py, ev.py parameter sweeps) at tt,
ss and ff, provisional bias; then benches/cmldiv.tcl at ss, tt and ff with
the bias cell.
