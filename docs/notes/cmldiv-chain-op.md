# cmldiv: the chain deck's count and its operating point

## The count of CML periods in each fb period (RV-17)

Failure. On a draw of 20 mismatch samples at tt that CI does not use, the
cmldiv bench stopped on one sample with "the chain after the CML does not
divide f_osc by 12 (CML periods per fb period: 13 11 12 13 11 ...)",
where every fb period was 12 CML periods (10.620 ns, 12 x 885.0 ps) and
each fb crossing fell within 0.2 ps of a CML crossing
(docs/design-review.md, RV-17).

Cause. The chain run counted the CML output's rising crossings in
[fb_k, fb_k+1). A CML edge that coincides with an fb edge falls into one
period or the next by a fraction of a picosecond, so an exact divide
read 13 and 11 in turn.

Fix. The chain run reads the CML periods in each fb period from the
periods themselves: the CML cycle index at each fb edge, interpolated
between the two CML edges around it, and the difference of those at
consecutive fb edges (benches/measure.py `periods_within`); the chain
passes where every fb period holds 12 CML periods, and 12 of
cml2cmos's, within half a period. fb edges after the last CML edge of the
run are left out (they have no CML edge after them). Known-answer tests
(tests/test_measure.py): fb edges within 0.2 ps of the CML's, alternately
before and after (the edge count reads 13 and 11 there, the new read 12
to 1e-3); a divide by 6 and by 24; one period that swallowed a cycle
(13 there alone); one fb edge, CML edges that stop before fb's, and
edges out of order fail.

Run: `signoff sim signoff/damlock.toml cmldiv --corner tt --samples 0`
(schematic): the chain run read 12.00 in each of 10 fb periods at tt,
-40 C, and the figures did not move (tt: fmax 3.2305 GHz, current 0.300
mA, f_osc 1.1156 GHz, C 119, prediction error 0.37 %; -40 C: 3.3172,
0.239, 1.1625, 124, 1.85 %; 125 C: 2.9414, 0.385, 1.0125, 108, 0.04 %).
The sample that failed is of a draw that CI does not use and was not
rerun.

## The operating point and the 1 GOhm shunt (RV-11, open)

The chain deck carries `.options rshunt=1e9` (1 GOhm from every node to
ground): without it, at tt and -40 C, Newton, gmin and source stepping
failed and ngspice's transient operating point ran past signoff's limit
(docs/notes/cml-selfosc-mismatch.md).

Found with `tclsh benches/dev/chain_op.tcl CORNER TEMP` (the bench's
chain deck reduced to its operating point, variants with blocks left
out, 90 s limit each; schematic; `found`: how ngspice reached the
operating point):

| corner, temp | as the bench writes it (shunt) | no shunt | no shunt, no div456 | no shunt, no div456 and no tspc_div2 | and no clkmux |
|---|---|---|---|---|---|
| tt, -40 C | gmin, 595 iterations | none in 90 s | Newton, 63 | Newton, 42 | Newton, 24 |
| tt, 25 C | Newton, 54 | Newton, 71 | Newton, 47 | Newton, 29 | Newton, 26 |
| ff, 125 C | gmin, 1284 | gmin, 4100 | gmin, 207 | Newton, 36 | Newton, 23 |

So the operating point is hard only with the TSPC cells in the deck:
div456 sets it at tt -40 C, and div456 and tspc_div2 together at ff
125 C. The runs do not name the node Newton fails on; the cells' own
circuits point at their dynamic nodes. At the operating point the
chain's clock is static (the mux sits in reset, so clk_q and div456's
clock stand still), and a TSPC flop with its clock static leaves nodes
that no conducting device holds (with the clock low, each n-latch
stage's output, under its precharged node's pfet and its clocked nfet,
both off; with the clock high, the first stage's output where its data
is low). Only junction leakage and ngspice's gmin set those nodes, and
the leakage falls steeply with temperature. The shunt gives every node
1 GOhm. Which of the flops' nodes sets it was not separated.

Not fixed in this cut. A real DC path means keepers on the TSPC flops'
dynamic nodes (weak feedback, as a pseudo-static TSPC has), which load
the nodes that set the chain's speed (the chain must pass 1.3 f_osc,
about 2 GHz at ff, and the fallback 1.5 GHz at ss); or starting the
deck from a state whose dynamic nodes are driven. Neither was tried, so
the shunt stays in the chain deck, and RV-11's part on it stays open
(signoff/pending, cmldiv_chain_shunt).
