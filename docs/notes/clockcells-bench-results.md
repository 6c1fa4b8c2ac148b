# Clock cells: results of the development decks (schematic)

The signoff bench `div` (benches/div.tcl) covers div456; the rest below is
from development decks that were not kept in the repository, so these
figures cannot be rerun from the project's files; the duty bench, when
built, covers outbuf and the TSPC divider's duty at every corner.
Every clock comes from a PULSE source (50 ps edges) through two kit
inverters; static controls from a PWL behind 1 kOhm.

## tspc_div2 (decks tspc/run.py, fmax.py)
q loaded by a second tspc_div2 and 20 fF; clock net 20 fF. Pass: every q
period after 8 input cycles within 10 % of two input periods, q swing
above 80 % of VDD. Upward scan in 0.25 GHz steps, then bisection to 25 MHz.

| corner | fmax (input) | cell power at 1.2 GHz in | q duty |
|---|---|---|---|
| tt | 5.22 GHz | 0.16 mW | 50.5 % at 1.2 GHz, 50.7 % at 2.0 GHz |
| ss | 4.50 GHz | 0.15 mW | 51.3 % at 1.5 GHz, 51.9 % at 2.5 GHz |
| ff | 5.98 GHz | 0.18 mW | 50.1 % at 2.0 GHz |

Near these fmax figures the bench's own driver (50 ps edges at a 220 ps
period) limits as much as the cell. With a minimum inverter (0.42 / 0.84)
driving the clock and 30 fF of wire, it divides 1.5 GHz at ss, 1.75 GHz at
tt and 2.0 GHz at ff; at ss 2.0 GHz that weak driver itself no longer
swings. en = 0 (tt, 1.5 GHz): q static at VDD (1.79998 to 1.80002 V over
38 ns), and division resumes when en returns.

## clkmux (decks mux/t1.py, t2.py)
a at 1.5 GHz (1.6 GHz at ff), b at 0.6 GHz (0.75 GHz at ss), 20 fF on
each net, y loaded by tspc_div2 and 20 fF; sel toggled 12 times at phases
stepped by 137 ps, then rst_n = 0 with sel = 1 for 5 ns.
- Shortest y pulse outside reset: 320 ps tt, 318 ps ss, 301 ps ff (96 %
  of the faster clock's half period: no glitch). y follows the selected
  clock before every toggle, at every corner; also with a = 1.0 and
  b = 0.9 GHz at tt.
- rst_n = 0 selects a at once (y follows a in reset) and sel = 1 takes
  over again after release. Reset is asynchronous: at ff it cut one b
  pulse to 226 ps when rst_n fell. Assert it only while y is not used.
- Power 0.23 mW (tt), 0.23 mW (ss), 0.26 mW (ff) with these clocks.

## div456
Signoff bench `div`, tt, ss, ff: errors = 0, periods_checked = 188 at
each (5 to 7 minutes a corner). In those waveforms fb while low stays
below 12 mV, and while high stays above 1.50 V (ss; the TSPC stage-3 dip,
filtered by fb's skewed driver). Power at tt, M = 6: 0.16 mW at 300 MHz,
0.52 mW at 1.0 GHz (deck pwr/p_*.sp, fb on 30 fF).
Check of the bench itself: with the stall gate wired as a freeze at any
count state (a copy in the run folder, tt), it printed errors = 4 (fb
periods shorter than M).

## outbuf (deck outbuf/run.py)
Input from two kit inverters (0.84 / 1.68) and 10 fF; output into 500 fF.

| corner | f | 20-80 % rise / fall | duty in -> out | power |
|---|---|---|---|---|
| tt | 1.2 GHz | 78 / 67 ps | 49.74 -> 49.34 % | 2.82 mW |
| ss | 1.2 GHz | 92 / 90 ps | 50.37 -> 49.74 % | 2.58 mW |
| ff | 1.2 GHz | 66 / 53 ps | 49.36 -> 49.52 % | 3.08 mW |
| tt | 0.8 GHz | 78 / 67 ps | 49.82 -> 49.56 % | 1.88 mW |
| ss | 0.8 GHz | 92 / 90 ps | 50.24 -> 49.85 % | 1.72 mW |
| ff | 0.8 GHz | 66 / 53 ps | 49.58 -> 49.68 % | 2.06 mW |

Not run: any of these cells with mismatch; outbuf and tspc_div2 driven by
the real dco_rx; clkmux with a or b stopped during a switch (not allowed by
its contract).
