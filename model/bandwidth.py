"""Loop bandwidth: the -3 dB point of the jitter transfer, noise on.

The reference's edges are moved by a sine, r_k = A sin(2 pi fm k T); fb's
edge at the detector is r_k + e_k (e_k: fb minus the moved reference edge).
Over a whole number of modulation periods,

    H(fm) = sum_k (r_k + e_k) exp(-j w k T) / sum_k r_k exp(-j w k T)

and the bandwidth is where |H| first falls below 1/sqrt(2) on a grid of
fm, interpolated in log frequency between the two grid points around it.
Every point starts from the same settled loop (a copy), with its own
jitter samples.

For a gear, the product's loop is cold-started to lock (N, target
position given) and then held in that gear (Logic.force_gear, a
measurement aid that the RTL does not have) for `settle` cycles before the
sweep. A is a fraction of the gear's proportional phase step a reference
cycle, p[gear] T: small against the loop's own dither in that gear, and
for the tracking gear about the detector's rms jitter (A = 0.5 p[0] T is
1.24 ps at tt). The jitter input is on, as in the figures file.
"""
import copy
import math

import numpy as np

from .scenarios import coldstart


def transfer(L, fm, amp, cycles, settle=200):
    """|H| and its angle at fm for a copy of loop L, modulated from now on."""
    R = copy.deepcopy(L)
    R.jrng = np.random.default_rng(int(fm) % (2 ** 31) + 17)
    k0 = R.k
    w = 2 * math.pi * fm * R.T
    R.ref_pm = lambda k: amp * math.sin(w * (k - k0))
    R.run(settle)
    num = 0j
    den = 0j
    for _ in range(cycles):
        k = R.k
        tb = R.t_next
        r = R.ref_pm(k)
        R.run(1)
        e = R.an.phase_error(tb + r)
        c = complex(math.cos(w * (k - k0)), -math.sin(w * (k - k0)))
        num += (r + e) * c
        den += r * c
    h = num / den
    return abs(h), math.degrees(math.atan2(h.imag, h.real))


def grid(cycles, t_ref, f_lo=0.2e6, f_hi=20e6, points=16):
    """Modulation frequencies with a whole number of periods in `cycles`."""
    df = 1.0 / (cycles * t_ref)
    ms = sorted({max(1, round(f / df)) for f in np.geomspace(f_lo, f_hi, points)})
    return [m * df for m in ms]


def f3db(freqs, mags):
    """First frequency where |H| falls below 1/sqrt(2), interpolated in log
    frequency; math.inf if it never does on the grid."""
    lim = 1 / math.sqrt(2)
    for i in range(1, len(freqs)):
        if mags[i] < lim <= mags[i - 1]:
            a, b = math.log(freqs[i - 1]), math.log(freqs[i])
            x = (mags[i - 1] - lim) / (mags[i - 1] - mags[i])
            return math.exp(a + x * (b - a))
    if mags and mags[0] < lim:
        return freqs[0]
    return math.inf


def sweep(L, amp, cycles=8192, settle=200, points=16):
    fs = grid(cycles, L.T, points=points)
    res = [transfer(L, f, amp, cycles, settle) for f in fs]
    mags = [m for m, _ in res]
    return f3db(fs, mags), fs, res


def gear_bandwidth(fig, gear, n=24, position=0.5, seed=1, amp_frac=0.5, cycles=8192,
                   settle=1000, points=16):
    """-3 dB of the jitter transfer (Hz) with the loop held in `gear`."""
    L, t = coldstart(fig, n, position, seed)
    if t is None:
        return math.nan, [], []
    L.logic.force_gear = gear
    L.run(settle)
    amp = amp_frac * fig.prop_step[gear] / fig.f_ref
    return sweep(L, amp, cycles, 200, points)


def figures(fig, n=24, seed=1, cycles=8192):
    """bw_track_mhz (gear 00) and bw_acq_mhz (the widest of gears 01, 10
    and 11), with each gear's figure."""
    out = {}
    bw = {}
    for g in (0, 1, 2, 3):
        f, _, _ = gear_bandwidth(fig, g, n=n, seed=seed, cycles=cycles)
        bw[g] = f
        out[f"bw_gear{g:02b}_mhz"] = f / 1e6
    out["bw_track_mhz"] = bw[0] / 1e6
    out["bw_acq_mhz"] = max(bw[1], bw[2], bw[3]) / 1e6
    return out
