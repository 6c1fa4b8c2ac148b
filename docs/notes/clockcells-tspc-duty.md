# tspc_div2: output duty skewed by the stage-3 path

What failed: the first sizing of tspc_div2 (stage-2 evaluate nfets 1.5 um,
stage-3 nfets 1.68 um, stage-3 pfet 2.0 um) gave q a duty of 52.3 % at
1.0 GHz input (tt), 55.3 % at 1.5 GHz (ss) and 60 % at 3 GHz (ss).

Cause: both q edges follow a rising clock edge, but by different paths.
x3 falls (q rises) through the clocked stage-3 nfet stack as soon as the
clock rises; x3 rises (q falls) only after b has been discharged by stage 2
and then through the stage-3 pfet: one gate more. The difference, about
45 ps at tt and 70 ps at ss, is a fixed time, so the duty error grows with
frequency.

Fix: stage-2 evaluate nfets 1.8 um (b falls sooner), stage-3 pfet 2.5 um,
stage-3 nfets 1.3 um, output inverter 1.2 / 2.0 um. Duty of q after the fix:
50.5 % (tt, 1.0 GHz), 50.7 % (tt, 2.0 GHz), 51.3 % (ss, 1.5 GHz), 51.9 %
(ss, 2.5 GHz), 50.1 % (ff, 2.0 GHz).

Run: development decks not kept in the repository (PULSE with 50 ps
edges through two kit inverters, q loaded by a second tspc_div2 and 20 fF),
corners tt, ss, ff.
