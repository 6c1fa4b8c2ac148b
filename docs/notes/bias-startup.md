# bias: false operating point of the first start-up circuit

What failed: the first start-up device (an NMOS from vbp to vbn, gated by
the start-up sense node) left the beta multiplier in a second stable state:
vbp and vbn shorted together near 0.69 V, 1.3 uA in the test mirror, the
start-up never released (its sense node at 1.1 V).

Cause: in operation vbp (about 0.55 V) sits *below* vbn (about 0.80 V), so
a switch between them conducts in both directions and ties the two gates
together; the weak start-up pull-up (W 0.42 / L 8, 1.4 uA) and the sense
NMOS (W 1 / L 1 at vbn = 0.68 V, 1.3 uA) balanced at that point.

Fix: the start-up device pulls vbp towards VSS only (drain vbp, source VSS,
W 0.42 / L 1), the sense NMOS is doubled (m = 2) and the pull-up made weaker
(L 16), so the sense trips far below the operating point.

Run: development op deck (not in the repository: bias plus a W 1 / L 1
nfet and a W 2 / L 1 pfet at mid-rail), tt. After the fix the same deck
gave 5.0 uA at tt, 5.4 uA at ss, 4.8 uA at ff (R = 8.8 um res_xhigh_po).

Later: the cell was resized for matching (docs/notes/bias-matching.md).
The same start-up devices remain, but MS2 now senses the core's node n1
rather than vbn (vbn, driven by the reference's larger pfet, rose first
and released the kick too early), MS3 is W 0.42 / L 0.6, and MD3 clamps
n1 in power-down; the start-up times are in bias-bench-results.md.

Later still: the cell gained the DCO line vbp, two loops with a start-up
kick each; vbn's start-up is unchanged (docs/notes/dco-header-tc.md).
