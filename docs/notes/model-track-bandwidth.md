# model: the tracking gear's bandwidth is 10 MHz at tt, against 5 MHz

**What failed.** With the typical figures and the assumed 2 ps rms jitter
input, the model's jitter transfer in gear 00 peaks at 1.7 (4.7 dB) near
6 MHz and falls to -3 dB at 10.2 MHz (row bw_track: at most 5 MHz).

**Run.** `python3 -m model model/corners/tt.toml --bandwidth` (model
figures; model/bandwidth.py: cold start to lock at N = 24, the gear held,
reference phase modulation of 0.5 p[gear] T, 1.24 ps in gear 00, 8192
cycles a point, 16 points from 0.2 to 20 MHz). Other jitter inputs and
seeds (development script over `model.bandwidth.gear_bandwidth`):

| jitter input, rms | bw_track, seed 1 / 2 (MHz) | peak of |H| |
|---|---|---|
| 1 ps | 11.02 / 11.35 | 2.08 / 2.02 |
| 2 ps | 10.18 / 10.34 | 1.72 / 1.56 |
| 4 ps | 7.49 / 7.89 | 1.24 / 1.27 |
| 6 ps | 4.85 / 5.14 | 1.20 / 1.21 |

**Cause.** Two, both against DR-9's budget.

1. *The tracking step is about 1.2 sigma, not 0.5 sigma.* Gear 00's
   proportional step, 124 ppm of f at tt (dco bench), moves fb by
   124e-6 x 20 ns = 2.48 ps a reference cycle; the plan wanted about 1 ps,
   half the detector's rms. With a bang-bang gain of sqrt(2/pi)/sigma, the
   loop gain g is about 0.8 x 2.48 / 2 = 1.0, not 0.4.
2. *The loop's latency is two reference cycles in DR-9's formula.* The
   decision at reference edge k is captured at the falling edge, the DAC
   moves at edge k+1, and the first fb edge it moves is edge k+2: H(z) =
   g z^-2 / (1 - z^-1 + g z^-2) (model/linear.py, checked against its
   closed form in tests/test_model_loop.py). For that form g = 0.4 gives
   8.0 MHz with 0.7 dB of peaking, g = 0.3 gives 5.2 MHz, g = 0.25 3.7 MHz;
   DR-9's 5.75 MHz at g = 0.5 is the one-cycle form.

**Fix, proposed (not made here: the DAC and the plan are other blocks').**
A tracking step near g = 0.25 for the two-cycle latency: about 0.3 sigma,
some 0.6 ps a cycle at 2 ps rms, a quarter of the present proportional
unit (I_p of ip/dco_dac.spice), with the integral step scaled to match.
The jitter input itself is an assumption until the ISF and .noise
estimate exists; the figure moves from 11 to 5 MHz between 1 and 6 ps.

**Not settled.** The acquisition gears' figures (bw_gear01 3.9, bw_gear10
4.1, bw_gear11 0.9 MHz at tt) come from the same method, but their own
limit cycles dominate the transfer (|H| from 0.6 to 6.7 between 0.2 and
3 MHz, not monotonic), so they are not yet a measurement of the row
bw_acquire; longer runs or a modulation sized to each gear's limit cycle
are needed.
