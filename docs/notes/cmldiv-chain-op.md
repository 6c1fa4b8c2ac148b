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

## The operating point and the 1 GOhm shunt (RV-11)

Failure. The chain deck carried `.options rshunt=1e9` (1 GOhm from every
node to ground): without it, at tt and -40 C, Newton, gmin and source
stepping failed and ngspice's transient operating point ran past
signoff's limit (docs/notes/cml-selfosc-mismatch.md).

Cause. At t = 0 the chain's clock stands still. The taps have not
started; cml_div2's clock inputs are AC-coupled, so at DC both rest at
V_b and the divider sits at its balance point (cp = cn at every corner);
cml2cmos's output is then static at a level its own balance sets (low at
tt, 25 and -40 C, and at ss; high at tt, 125 C, and at ff; either way
over mismatch samples at tt), and clkmux, in reset, passes it to ymux.
A TSPC flop whose clock stands still leaves nodes that no conducting
device holds: with its clock low the n-latch output x3 (the flop's
state), with it high the precharged node b, and the first stage's
output a where the data is low. What such a node holds is the charge the
last clock edge left, which no DC solution defines. In the operating
point ngspice finds a value for it anyway:

- at -40 C ngspice's gmin, not the leakage, sets each floating node: the
  levels are the ratios of the junctions' gmin to the rails.
  tspc_div2's x3 (clock low at tt) sits at 0.63 V, one pfet and two
  nfet junctions (VDD/3); clk_q = not x3 is
  then still high, so div456's clock is high and each of its 10 flops'
  b nodes (and a where the data is low) sits near VDD/2 (0.91 V), where
  it half-drives the n-latch and, through the retimed stall (st, into
  hold) and the state bits, the whole next-state logic. That is where
  Newton and the stepping fail;
- at 125 C the leakage balances each flop's loop at mid-rail: at ff
  (clock high) tspc_div2's b at 1.01 V, x3 at 0.48 V, and div456's
  state bit s0 at 0.95 V. The point is found there, but only by gmin
  stepping, in 4216 iterations.

Which nodes matter, from `tclsh benches/dev/chain_op.tcl tt -40` and
`ff 125` (schematic; the transient's operating point, `tran 10p 20p`, as
the bench runs it; 90 s limit a variant; 1 GOhm to ground on the named
node(s) alone, a diagnosis only; Idd: the supply Vdd at t = 0, every
block but cml_div2):

| variant | tt, -40 C | ff, 125 C |
|---|---|---|
| free: no shunt, no stated state | none in 90 s | gmin, 4216; Idd 0.925 mA |
| rshunt 1 GOhm on every node (the bench before) | gmin, 711 | gmin, 1400; Idd 0.930 mA |
| the stated state as .nodeset (released) | none in 90 s | gmin, 4857 |
| 1 GOhm on tspc_div2's x3 | none in 90 s | gmin, 3724 |
| 1 GOhm on div456's FS2_b (stall's second flop) | gmin, 772 | gmin, 2000 |
| 1 GOhm on div456's FQ0_b (state bit 0) | none in 90 s | none in 90 s |
| 1 GOhm on FQ0_b, FQ1_b, FQ2_b | gmin, 772 | gmin, 1517 |
| 1 GOhm on the b node of each of div456's 10 flops | gmin, 727 | gmin, 1433 |
| div456 left out | Newton, 179 | gmin, 323 |
| div456 and tspc_div2 left out | Newton, 158 | Newton, 152 |
| and clkmux too | Newton, 140 | Newton, 139 |
| **the bench now: the stated state by .ic** | **gmin, 499** | **Newton, 152; Idd 0.579 mA** |

(Iterations include the two transient steps.) At tt and -40 C div456's
floating nodes set it: the b node of FS2 alone (it holds st, which
reaches every next-state gate through hold) or the three state bits' b
nodes together let gmin stepping finish; x3 of tspc_div2 alone, or one
state bit, does not. At ff and 125 C tspc_div2's loop (b, x3, a with its
clock high) needs gmin stepping by itself, and div456's s0 adds to it.
1 GOhm moves none of the 125 C levels (the leakage is stronger); it only
helped the stepping. A .nodeset is released before the point is taken,
so it falls back into the same trap.

Fix (benches/cmldiv.tcl, cmldiv::chain_state). The deck states the
dynamic nodes' charge as the chain holds it just after its clock
stopped, by `.ic` (held through the operating point, released when the
transient starts); no resistor or source is added and the circuit is
unchanged:
- tspc_div2 (xtsq): x3 = VDD (q, clk_q low) and b = 0. With its clock
  high (tt at 125 C, ff) that is the state it holds after the rising edge
  that set x3, with a driven low by x3. With its clock low (tt at 25
  and -40 C, ss) it is the instant after the falling edge: b's
  precharge pfet conducts at t = 0 and b rises in the first
  picoseconds while x3 holds. The operating point's Idd at ss, 125 C,
  is 0.560 mA against 0.328 mA with the nodes left free (`chain_op.tcl
  ss 125 bench free`); a development deck with b alone left out of the
  state drew 0.328 mA too, so the difference is b's precharge current
  at that instant. Left out, b floats with the clock high and leaks up
  against the x3 that the state holds high (a development deck with x3
  alone stated: b at 1.89 V at ff, 125 C, and 1.15 V, gmin's, at ff,
  -40 C).
- div456 (xdiv), whose clock is clk_q and so low: each n-latch output at
  the level its last rising edge left. The count s2 s1 s0 = 0 after
  s = 5 (M = 6), so fbx = 1 (fb low); the retiming pairs at the bench's
  inputs: st_x = 1, st = 0 (stall 0), m0_x = 1, m0 = 0 (msel0 0),
  m1_x = 0, m1 = 1 (msel1 1). Their a and b nodes are driven with the
  clock low.
The first clock edges drive every node again; the chain run reads from
40 ns and the count from 100 ns. An `.ic` on a node the netlist lacks
(a cell renamed, or drawn and extracted with other names) is only a
warning in ngspice; bench::check_log now fails the bench on it
(tests/test_bench_tcl.py).

`tclsh benches/dev/chain_op.tcl CORNER TEMP bench` (schematic) found the
operating point at all nine corner and temperature pairs: by Newton at
tt 25 and 125 C, ss -40, 25 and 125 C and ff 25 and 125 C (151 to 225
iterations), by gmin stepping at tt -40 C (499) and ff -40 C (663). A
development deck with `.options rshunt=1e9` and the stated state
together still needed gmin stepping at tt, -40 C (507), and .nodeset
guesses for every a and b node did not change it (502), so what is left
there is Newton's start, not a floating node. Six mismatch draws at tt, 25 C (the bench's
operating point only, kit mismatch on, seeds 1 to 6 of a development
header, not CI's draw): Newton at each, with ymux low at four and high
at two. The 20 samples of CI's draw were not run.

Why not a keeper. The circuit has no node that a product state needs
held: the TSPC fallback stops with en = 0, which holds its x3 low and
leaves every node driven, and the chain after the mux stops only while
its input stands still (in IDLE, with the bias off, and until the CML
runs), where its state is of no use: the next edges set every node
within a clock cycle, div456 wraps from any state, 6 and 7 included,
with no short period, and the sequencer counts nothing before
SELFOSC's settling cycles.
A keeper on each flop's dynamic nodes would load the nodes that set the
chain's speed (1.3 f_osc, about 2 GHz at ff, and the fallback's 1.5 GHz
at ss) to fix a simulator's start. One thing the runs show for a
design review, not fixed here: with the clock stopped long enough for
the leakage to settle (how long was not measured), the flops sit at
mid-rail and the main supply draws 0.925 mA at t = 0 against 0.579 mA
with the stated state at ff and 125 C, with ymux and cml2cmos at the
same levels in both: about 0.35 mA through the mid-rail nodes of
tspc_div2 and div456 while the chain's clock stands still (IDLE). No
row of the specification bounds the current in IDLE.

Runs before and after (schematic): `signoff sim signoff/damlock.toml
cmldiv --corner C -j 1 --samples 0` for C = tt, ss and ff, each at its
own temperature and at -40 and 125 C, at 449b114 (the shunt) and at
a18d3c2 (the stated state). fmax, the current, the count and the
prediction come from decks without the chain, which the change leaves
as they were, and they came out equal at every pair; every row stayed
met. The chain run's self-oscillation (its CML output from 40 to 160 ns)
and the count run's (100 ns to 1.38 us, no chain and never a shunt) are
read from the bench's log lines:

| corner, temp | fmax GHz | current mA | f_osc GHz | C | error % | chain run GHz, before / after | count run GHz | chain's point, before / after |
|---|---|---|---|---|---|---|---|---|
| tt, 25 C | 3.2305 | 0.300 | 1.1156 | 119 | 0.37 | 1.1160 / 1.1160 | 1.1160 | Newton / Newton |
| tt, -40 C | 3.3172 | 0.239 | 1.1625 | 124 | 1.85 | 1.1638 / 1.1641 | 1.1641 | gmin / gmin |
| tt, 125 C | 2.9414 | 0.385 | 1.0125 | 108 | 0.04 | 1.0210 / 1.0209 | 1.0209 | gmin / Newton |
| ss, 125 C | 2.5078 | 0.303 | 0.8906 | 95 | 3.21 | 0.8951 / 0.8951 | 0.8951 | gmin / Newton |
| ss, -40 C | 2.7969 | 0.200 | 1.0031 | 107 | 4.24 | 1.0004 / 1.0080 | 1.0082 | gmin / Newton |
| ff, -40 C | 4.0398 | 0.310 | 1.3594 | 145 | 2.21 | 1.3632 / 1.3632 | 1.3632 | gmin / gmin |
| ff, 125 C | 3.3750 | 0.504 | 1.1625 | 124 | 0.10 | 1.1710 / 1.1708 | 1.1709 | gmin / Newton |

(ss is run at 125 C and ff at -40 C for their own rows too; those runs
gave the same figures.) The chain run divided by 12 in every fb period
at every pair, before and after. The shunt was not harmless: at ss and
-40 C it ran the chain run's CML 0.77 % slow (1.0004 GHz, against
1.0082 GHz in the count run of the same bench, which never had it);
with the stated state the chain run reads 1.0080 GHz, and at every pair
the two runs now agree within 0.02 %. Which node the shunt loaded there
was not looked for. The chain's operating point now takes Newton at five
of the seven pairs and gmin stepping at the two at -40 C (tt and ff).

Mismatch: `signoff sim signoff/damlock.toml cmldiv --corner tt -j 1
--samples 3` at eb2b4be (the first 3 of signoff's samples, of the 20 CI
runs): the chain run divided by 12 in each of 10 fb periods in each,
its operating point by Newton, at 1.1139, 1.1156 and 1.1168 GHz; C 119,
118, 118; prediction error 0.52, 0.48 and 0.48 %. The chain run's and the count
run's CML differ there by up to 0.3 % (at the nominal pairs, within
0.02 %); the two decks hold different device lists, and whether they
draw the CML's mismatch alike was not checked. Samples 4 to 20 were not run with the stated state.
The crowbar current of a long stop at ff and 125 C is for the design
review to weigh.

