# outbuf: duty lost in the first stage

What failed: with one pfet/nfet ratio in all four stages (2.2, then 2.6 and
2.9), the output duty into 500 fF at 1.2 GHz was 48.3 % for a 49.8 % input
(tt) and 48.5 % for 50.4 % (ss): the chain's rising delay was 11 to 15 ps
longer than its falling delay, whatever the common ratio.

Cause: the asymmetry came from the first stage, whose input edges (from a
kit-inverter driver, the receiver's kind of output) are not symmetric; a
common ratio moves the rise/fall balance of every stage together and the
stage-by-stage differences cancel, leaving stage 1's.

Fix: stage 1 at pfet/nfet 2.3 (0.5 / 1.15 um), stages 2-4 at 2.6. Duty in
-> out after the fix: 49.7 -> 49.3 % (tt), 50.4 -> 49.7 % (ss), 49.4 ->
49.5 % (ff) at 1.2 GHz; similar at 0.8 GHz. 20-80 % edges 92 / 90 ps at
ss (limit 120 ps).

Run: development decks not kept in the repository (PULSE, 50 ps edges, two
kit inverters, 10 fF, outbuf, 500 fF), tt, ss, ff. Not yet run: the real
dco_rx as driver; the first-stage ratio may need a retune on it.
