# cml_div2: f_osc hardly follows the tail current; k's residuals reach 10 %

What the fit showed: benches/fit_k.tcl at tt (tail m = 21, 26, 30, 35, 39
of 30) gives fmax 3.46 to 4.44 GHz (+-12 %) but f_osc only 1.153 to
1.247 GHz (+-4 %). The fit through the origin, k = 1.659 (stored 106/64 =
1.656), leaves residuals from +10.5 % (tail 0.7) to -6.9 % (tail 1.3).
(With the first bias cell: fmax 3.52 to 4.47 GHz, k = 1.675, stored
107/64; see docs/notes/bias-matching.md for why fmax moved.)

Cause: the loads are fixed resistors, so the swing scales with the tail
current while every RC stays the same. The self-oscillation, a hysteresis
ring, is paced by RC and barely moves; fmax with a hard-driven clock also
depends on how fast the pairs steer the current, which grows with it.

Consequence: over the corners the bias cell holds the current (4.95 to
5.45 uA a unit), so k = fmax / (2 f_osc) is 1.66 / 1.66 / 1.71 at
ss / tt / ff and the prediction stays within 3.4 % (cmldiv bench:
`signoff sim signoff/damlock.toml cmldiv --corner tt,ss,ff --samples 0`;
errors 0.07 / 0.49 / 3.36 % at tt / ss / ff). A tail
current 30 % low with the same RC would be over-predicted by about 10 %,
inside the 15 % row but with little margin left.

Not fixed in this cut. A replica-biased load (constant swing), which would
make f_osc follow the current, is the candidate for the drawn version.

Run: `make fit-k` (benches/fit_k.tcl), tt.

The mismatch row showed the same effect with the first bias cell: in
`signoff sim signoff/damlock.toml cmldiv --corner tt --samples 10` the
CML current spread 0.258 to 0.373 mA and the prediction error reached
11.6 % (limit 15 %). With the bias cell resized for matching
(docs/notes/bias-matching.md) the current spreads 0.303 to 0.318 mA
(sigma/mean 1.5 %) and the worst error is 9.9 %, now set by the spread
of f_osc itself (5.4 %), not by the current.
