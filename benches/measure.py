#!/usr/bin/env python3
"""damlock's measurements: waveforms written by ngspice's wrdata -> figures.

The benches (Tcl) write waveforms with `set wr_singlescale` and
`set wr_vecnames`, so a file has one header line of vector names and one
time column. Every function raises MeasureError on a missing, empty or
garbled input, or when the figure cannot be made; nothing returns a silent
zero. The command line prints one number (or a list) and exits 1 on error.
"""
import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    """A figure could not be made from the input."""


# --------------------------------------------------------------- reading
def read_wrdata(path):
    """Columns of a wrdata file (singlescale, with names) as a dict of arrays.

    The first column is time and is returned under 'time' as well as its own
    name. Raises MeasureError on a missing file, a missing header, a row of
    the wrong length, a non-number or fewer than two rows.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    try:
        float(names[0])
        raise MeasureError(f"{path} has no header of vector names")
    except ValueError:
        pass
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{i}: {len(parts)} fields, header has {len(names)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise MeasureError(f"{path}:{i}: not a number: {ln!r}") from e
    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    cols = {name: data[:, k] for k, name in enumerate(names)}
    cols["time"] = data[:, 0]
    return cols


def column(cols, name):
    """One column by its name, case-insensitive; MeasureError if absent."""
    for key, val in cols.items():
        if key.lower() == name.lower():
            return val
    raise MeasureError(f"no column {name!r} (have {', '.join(cols)})")


# --------------------------------------------------------------- edges
def crossings(t, v, level, edge="rise"):
    """Times where v crosses level going up ('rise') or down ('fall'),
    linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("time and value arrays differ in length or are too short")
    if edge == "rise":
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def frequency(edges, skip=0.0):
    """Mean frequency (Hz) from same-direction edge times after `skip`."""
    e = np.asarray(edges, dtype=float)
    e = e[e >= skip]
    if len(e) < 3:
        raise MeasureError(f"only {len(e)} edges after {skip:g} s: no frequency")
    return (len(e) - 1) / (e[-1] - e[0])


def _window(k, w):
    """Window k's (from, to) as floats; MeasureError when it is not a pair,
    not finite, empty or reversed."""
    if len(w) != 2:
        raise MeasureError(f"window {k} is not a (from, to) pair: {w!r}")
    a, b = float(w[0]), float(w[1])
    if not (math.isfinite(a) and math.isfinite(b)) or not b > a:
        raise MeasureError(f"window {k}: empty or reversed ({a:g}..{b:g} s)")
    return a, b


def window_frequencies(edges, windows):
    """Frequency (Hz) in each window: a list of (t_from, t_to) pairs, each
    from the same-direction edges inside it (at least three). The DCO bench
    steps its codes in one transient and measures each step's window.
    MeasureError on an empty or reversed window, or too few edges in one."""
    e = np.asarray(edges, dtype=float)
    out = []
    for k, w in enumerate(windows):
        a, b = _window(k, w)
        inside = e[(e >= a) & (e <= b)]
        if len(inside) < 3:
            raise MeasureError(f"window {k} ({a:g}..{b:g} s) holds {len(inside)} edges: need 3")
        out.append(float((len(inside) - 1) / (inside[-1] - inside[0])))
    return out


def follow_errors(ring_edges, out_edges, windows, div=1):
    """How far an output follows a ring, window by window.

    ring_edges: the ring's same-direction edge times (a tap pair's
    differential crossings); out_edges: the output's rising edges; div: the
    output's division ratio (1 for a receiver, 2 for a divide-by-two after
    it). In each (from, to) window the ring's frequency needs at least
    three edges (MeasureError without them: the ring itself must run). The
    output's frequency is from its edges inside the window, and 0 when it
    has fewer than three (it does not follow there). Returns a list of
    (f_ring, f_out, err_pct), err_pct = 100 |div f_out / f_ring - 1|.
    """
    if div not in (1, 2):
        raise MeasureError(f"division ratio {div!r} is not 1 or 2")
    f_ring = window_frequencies(ring_edges, windows)
    o = np.asarray(out_edges, dtype=float)
    out = []
    for k, (w, fr) in enumerate(zip(windows, f_ring)):
        a, b = _window(k, w)
        inside = o[(o >= a) & (o <= b)]
        fo = float((len(inside) - 1) / (inside[-1] - inside[0])) if len(inside) >= 3 else 0.0
        out.append((fr, fo, 100.0 * abs(div * fo / fr - 1.0)))
    return out


def read_windows(path):
    """(t_from, t_to) pairs from a text file, two numbers a line."""
    t_from, t_to = read_pairs(path)
    return [(float(x), float(y)) for x, y in zip(t_from, t_to)]


def duty_pct(rise, fall, skip=0.0):
    """Mean duty cycle (%) of a clock: high time over period, from complete
    periods that start on a rising edge after `skip`."""
    r = np.asarray(rise, dtype=float)
    f = np.asarray(fall, dtype=float)
    r = r[r >= skip]
    if len(r) < 3:
        raise MeasureError("fewer than three rising edges: no duty cycle")
    highs = []
    for a, b in zip(r[:-1], r[1:]):
        inside = f[(f > a) & (f < b)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in one period at {a:g} s")
        highs.append(inside[0] - a)
    periods = np.diff(r)
    return 100.0 * float(np.sum(highs) / np.sum(periods))


def count_edges(edges, t_from, t_to):
    """Edges with t_from <= t < t_to."""
    if not t_to > t_from:
        raise MeasureError("empty counting window")
    e = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((e >= t_from) & (e < t_to)))


def periods_within(clk_edges, fb_edges):
    """The count of clk periods inside each period of fb, from the periods
    themselves: for each pair of consecutive fb edges, the clk cycle index
    at the second less that at the first, each interpolated between the two
    clk edges around it. A clock divided exactly by M reads M in every fb
    period, also where fb's edges fall within a picosecond of clk's (where a
    count of clk edges in [fb_k, fb_k+1) takes the coincident edge into one
    period or the next and reads M+1 and M-1). Fails where clk's edges do
    not span fb's or there are fewer than two fb edges."""
    clk = np.asarray(clk_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(fb) < 2:
        raise MeasureError(f"{len(fb)} fb edges: need 2")
    if len(clk) < 2 or clk[0] > fb[0] or clk[-1] < fb[-1]:
        raise MeasureError("clk edges do not span the fb edges")
    if np.any(np.diff(clk) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edges not in rising order")

    def cycles_at(t):
        k = int(np.searchsorted(clk, t, side="right")) - 1
        k = min(k, len(clk) - 2)
        return k + (t - clk[k]) / (clk[k + 1] - clk[k])

    c = np.array([cycles_at(t) for t in fb])
    return np.diff(c)


# --------------------------------------------------------------- loop
def phase_errors(ref_edges, fb_edges, n=20):
    """fb edge minus the nearest ref edge (s), for each of the last n ref
    edges that has an fb edge within half a reference period."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(ref) < n + 1 or len(fb) < n:
        raise MeasureError(f"{len(ref)} ref and {len(fb)} fb edges: need {n + 1} and {n}")
    tref = np.median(np.diff(ref))
    errs = []
    for r in ref[-n:]:
        k = int(np.argmin(np.abs(fb - r)))
        d = fb[k] - r
        if abs(d) > tref / 2:
            raise MeasureError(f"no fb edge within half a period of the ref edge at {r:g} s")
        errs.append(d)
    return np.array(errs)


def phase_pp(ref_edges, fb_edges, n=20):
    """Spread (max - min) of fb - ref over the last n reference cycles (s)."""
    e = phase_errors(ref_edges, fb_edges, n)
    return float(e.max() - e.min())


def phase_rms(ref_edges, fb_edges, n=20):
    """Rms of fb - ref about its mean over the last n reference cycles (s):
    the same errors as phase_pp, sqrt(mean((e - mean(e))^2))."""
    e = phase_errors(ref_edges, fb_edges, n)
    return float(np.sqrt(np.mean((e - e.mean()) ** 2)))


def ratio(ref_edges, dco_edges, n=20):
    """DCO edges between the first and the last of the last n+1 reference
    edges, over n: the division ratio in lock. Counts rising DCO edges in
    [first, last) of that window, and interpolates the fractional cycle at
    each end, so a ratio of 24 reads 24.000 whatever the phase."""
    ref = np.asarray(ref_edges, dtype=float)
    dco = np.asarray(dco_edges, dtype=float)
    if len(ref) < n + 1:
        raise MeasureError(f"{len(ref)} ref edges: need {n + 1}")
    a, b = ref[-(n + 1)], ref[-1]
    if len(dco) < 2 or dco[0] > a or dco[-1] < b:
        raise MeasureError("DCO edges do not span the reference window")

    def cycles_at(t):
        k = np.searchsorted(dco, t, side="right") - 1
        return k + (t - dco[k]) / (dco[k + 1] - dco[k])

    return float((cycles_at(b) - cycles_at(a)) / n)


def step_response(ref_edges, fb_edges, t_start, n_last=20, frac=0.1, n_slew=8):
    """The loop's response to a phase step, from the reference edge at or
    after t_start (the first decision of the tracking gear) to the last.

    Each cycle's error is fb minus the reference edge it is nearest (s);
    every reference edge from t_start on must have an fb edge within half a
    period. The lock point e_lock is the mean error over the last n_last
    cycles; the step is e[0] - e_lock. Returns a dict:
      errors   the per-cycle errors (array, from t_start)
      times    their reference edges
      e_lock   the lock point (s)
      step     e[0] - e_lock (s), signed
      settle   the first cycle k with |e[k] - e_lock| <= frac * |step|
      after    cycles from settle to the last
      slew     |e[0] - e[n_slew]| / n_slew (s a cycle): the phase the
               loop takes back each cycle while it slews from the step
    Raises MeasureError when there are fewer than n_last + n_slew + 1
    cycles, the step is under 0.1 ps, or the error never settles. It
    raises too when the last n_last cycles still have a slope: their
    least-squares line moves by more than frac * |step| and by more than
    the spread of the errors about that line (a loop still slewing has no
    lock point to measure the step from).
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(ref) < 2 or len(fb) < 2:
        raise MeasureError("too few ref or fb edges")
    tref = float(np.median(np.diff(ref)))
    sel = ref[ref >= t_start]
    if len(sel) < n_last + n_slew + 1:
        raise MeasureError(f"{len(sel)} reference cycles from {t_start:g} s: need {n_last + n_slew + 1}")
    errs = []
    for r in sel:
        k = int(np.argmin(np.abs(fb - r)))
        d = fb[k] - r
        if abs(d) > tref / 2:
            raise MeasureError(f"no fb edge within half a period of the ref edge at {r:g} s")
        errs.append(d)
    e = np.array(errs)
    e_lock = float(np.mean(e[-n_last:]))
    step = float(e[0] - e_lock)
    if abs(step) < 0.1e-12:
        raise MeasureError(f"no phase step: {step:g} s from the lock point")
    tail = e[-n_last:]
    k = np.arange(n_last, dtype=float)
    slope, icpt = np.polyfit(k, tail, 1)
    drift = abs(slope) * (n_last - 1)
    spread = float(np.ptp(tail - (slope * k + icpt)))
    if drift > frac * abs(step) and drift > spread:
        raise MeasureError(f"the last {n_last} cycles still slew: their error moves {drift:g} s"
                           f" (step {step:g} s, spread about the line {spread:g} s)")
    inside = np.nonzero(np.abs(e - e_lock) <= frac * abs(step))[0]
    if len(inside) == 0:
        raise MeasureError(f"the error never falls to {frac:g} of the step")
    settle = int(inside[0])
    return {"errors": e, "times": sel, "e_lock": e_lock, "step": step, "settle": settle,
            "after": len(e) - 1 - settle, "slew": float(abs(e[0] - e[n_slew]) / n_slew)}


def hold_cycle(errors, n_hold=10, frac=0.1):
    """The cycle at which a phase step's error has held, the rule by which
    the loop bench's tracking run stops (benches/lib/loopmeas.tcl,
    lm::track_stop, makes the same decision inside the deck).

    errors: the per-cycle errors from the first decision of the tracking
    gear (errors[0] holds the step). The error has held at cycle j (j >=
    n_hold - 1) when each of the n_hold errors j - n_hold + 1 .. j lies
    within frac * |errors[0] - m| of their mean m: the window's mean stands
    for the lock point, and the step is taken from it. Returns the first
    such j, or -1 when no window holds. MeasureError on fewer than n_hold
    errors, n_hold under 2, or frac outside (0, 1)."""
    e = np.asarray(errors, dtype=float)
    if n_hold < 2:
        raise MeasureError(f"a hold of {n_hold} cycles: need 2 or more")
    if not 0.0 < frac < 1.0:
        raise MeasureError(f"the hold's fraction {frac:g} is not between 0 and 1")
    if e.ndim != 1 or len(e) < n_hold:
        raise MeasureError(f"{e.size} errors: need at least {n_hold}")
    if not np.all(np.isfinite(e)):
        raise MeasureError("an error is not a finite number")
    for j in range(n_hold - 1, len(e)):
        w = e[j - n_hold + 1:j + 1]
        m = float(np.mean(w))
        if float(np.max(np.abs(w - m))) <= frac * abs(e[0] - m):
            return j
    return -1


def correction(ref_edges, dco_edges, t_track, n_before, n_after, n_div):
    """The loop's correction in a short run started near lock (the two-run
    form's run on transistors), read from the DCO itself: its phase
    against the reference, phi[j] = DCO cycles from reference edge 0 to
    edge j less n_div * j (the cycles it gains on n_div a reference cycle;
    edge 0 the first reference edge at or after t_track, where the
    tracking decisions begin), over n_before cycles before edge 0 and
    n_after after it. The slope of the least-squares line of phi on each
    side is the DCO's frequency offset there, in cycles a reference cycle;
    change = (after - before) / n_div, the step in the DCO's frequency
    that the decisions made, as a fraction (positive: faster). The DCO's
    taps carry less of a coarse step limit's timing noise than fb, which
    adds the divider chain's. Returns a dict of before, after (cycles a
    reference cycle, less n_div) and change. MeasureError when a window
    has fewer than 3 edges, the DCO's edges do not span the windows, or
    n_div is not positive."""
    if n_before < 2 or n_after < 2:
        raise MeasureError(f"windows of {n_before} and {n_after} cycles: need 2 or more each")
    if not n_div > 0:
        raise MeasureError(f"a division ratio of {n_div!r}")
    ref = np.asarray(ref_edges, dtype=float)
    dco = np.asarray(dco_edges, dtype=float)
    k0 = int(np.searchsorted(ref, t_track, side="left"))
    if k0 - n_before < 0 or k0 + n_after >= len(ref):
        raise MeasureError(f"{k0} reference edges before {t_track:g} s and {len(ref) - k0 - 1} after:"
                           f" need {n_before} and {n_after}")
    r = ref[k0 - n_before:k0 + n_after + 1]
    if len(dco) < 2 or dco[0] > r[0] or dco[-1] < r[-1]:
        raise MeasureError("DCO edges do not span the reference windows")

    def cycles_at(t):
        k = np.searchsorted(dco, t, side="right") - 1
        return k + (t - dco[k]) / (dco[k + 1] - dco[k])

    j = np.arange(-n_before, n_after + 1, dtype=float)
    phi = np.array([cycles_at(t) for t in r]) - cycles_at(r[n_before]) - n_div * j
    before = float(np.polyfit(j[:n_before + 1], phi[:n_before + 1], 1)[0])
    after = float(np.polyfit(j[n_before:], phi[n_before:], 1)[0])
    return {"before": before, "after": after, "change": (after - before) / n_div}


# --------------------------------------------------------------- replay
def window_errors(ref_edges, fb_edges, t_from, n):
    """fb minus the nearest reference edge (s) for the n reference edges
    from the first at or after t_from. Every one must have an fb edge
    within half a reference period; MeasureError otherwise, or when fewer
    than n reference edges follow t_from. Returns (times, errors)."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if n < 2:
        raise MeasureError(f"a window of {n} cycles: need 2 or more")
    if len(ref) < 2 or len(fb) < 1:
        raise MeasureError("too few ref or fb edges")
    tref = float(np.median(np.diff(ref)))
    sel = ref[ref >= t_from][:n]
    if len(sel) < n:
        raise MeasureError(f"{len(sel)} reference edges from {t_from:g} s: need {n}")
    errs = []
    for r in sel:
        k = int(np.argmin(np.abs(fb - r)))
        d = fb[k] - r
        if abs(d) > tref / 2:
            raise MeasureError(f"no fb edge within half a period of the ref edge at {r:g} s")
        errs.append(d)
    return sel, np.array(errs)


def detrend(errors):
    """The errors less their least-squares line over the cycle index: what
    is left when a constant frequency offset (a straight ramp of phase)
    and a constant phase are taken out."""
    e = np.asarray(errors, dtype=float)
    if len(e) < 3 or not np.all(np.isfinite(e)):
        raise MeasureError(f"{len(e)} errors, or one not finite: need 3 or more finite values")
    k = np.arange(len(e), dtype=float)
    slope, icpt = np.polyfit(k, e, 1)
    return e - (slope * k + icpt)


def phase_figures(errors):
    """Spread and rms of a window's per-cycle phase errors (s): pp (max -
    min), rms (about their mean), and the same of the detrended errors
    (pp_detr, rms_detr: about the least-squares line, so that a constant
    frequency offset between fb and the reference does not count), and
    the line's slope (s a cycle)."""
    e = np.asarray(errors, dtype=float)
    r = detrend(e)
    k = np.arange(len(e), dtype=float)
    slope = float(np.polyfit(k, e, 1)[0])
    return {"pp": float(np.ptp(e)), "rms": float(np.std(e)),
            "pp_detr": float(np.ptp(r)), "rms_detr": float(np.sqrt(np.mean(r ** 2))),
            "slope": slope}


def mean_frequency(edges, t_from, t_to):
    """Mean frequency (Hz) of a clock between two times: its cycles between
    them, counted from its same-direction edges with the fractional cycle
    at each end interpolated, over t_to - t_from. The edges must span the
    window."""
    e = np.asarray(edges, dtype=float)
    if not t_to > t_from:
        raise MeasureError(f"empty or reversed window {t_from:g}..{t_to:g} s")
    if len(e) < 2 or e[0] > t_from or e[-1] < t_to:
        raise MeasureError("the clock's edges do not span the window")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("clock edges do not rise in time")

    def cycles_at(t):
        k = min(int(np.searchsorted(e, t, side="right") - 1), len(e) - 2)
        return k + (t - e[k]) / (e[k + 1] - e[k])

    return float((cycles_at(t_to) - cycles_at(t_from)) / (t_to - t_from))


def largest_difference(a, b):
    """The largest |a[k] - b[k]| of two equal-length series (s)."""
    x = np.asarray(a, dtype=float)
    y = np.asarray(b, dtype=float)
    if len(x) != len(y) or len(x) == 0:
        raise MeasureError(f"series of {len(x)} and {len(y)} values: need the same, non-zero")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a value that is not finite")
    return float(np.max(np.abs(x - y)))


def read_pairs(path):
    """(time, value) rows, two numbers a line, as two arrays."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    if not lines:
        raise MeasureError(f"{path} is empty")
    rows = []
    for i, parts in enumerate(lines, start=1):
        if len(parts) != 2:
            raise MeasureError(f"{path}:{i}: need two numbers")
        try:
            rows.append((float(parts[0]), float(parts[1])))
        except ValueError as e:
            raise MeasureError(f"{path}:{i}: not a number") from e
    a = np.array(rows)
    return a[:, 0], a[:, 1]


def sample_bits(t, v, times, vdd):
    """A logic net's bit at each of `times`: 1 at or above 0.8 vdd, 0 at
    or below 0.2 vdd; MeasureError where it lies between (an edge at the
    sampling time) or a time is outside the data."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    x = np.asarray(times, dtype=float)
    if len(x) and (x.min() < t[0] or x.max() > t[-1]):
        raise MeasureError(f"a sampling time outside the data {t[0]:g}..{t[-1]:g} s")
    vs = np.interp(x, t, v)
    bits = []
    for tk, vk in zip(x, vs):
        if vk >= 0.8 * vdd:
            bits.append(1)
        elif vk <= 0.2 * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"undecided bit at {tk:g} s: {vk:g} V")
    return bits


def code_words(cols, words, times, vdd):
    """Codes of buses at each of `times`: words is a list of (name, [bit
    columns, LSB first]); returns a list of rows, one a time, each a list
    of the words' integer values in the order given."""
    if not words:
        raise MeasureError("no words to read")
    vals = []
    for name, bitcols in words:
        if not bitcols:
            raise MeasureError(f"word {name} has no bits")
        w = np.zeros(len(times), dtype=int)
        for i, c in enumerate(bitcols):
            w += np.array(sample_bits(cols["time"], column(cols, c), times, vdd), dtype=int) << i
        vals.append(w)
    return [[int(v[k]) for v in vals] for k in range(len(times))]


def edge_lags(ref_edges, edges):
    """For each edge, its time after the latest reference edge before it
    (s); edges before the first reference edge are left out."""
    ref = np.asarray(ref_edges, dtype=float)
    e = np.asarray(edges, dtype=float)
    if len(ref) == 0:
        raise MeasureError("no reference edges")
    e = e[e > ref[0]]
    if len(e) == 0:
        raise MeasureError("no edge after the first reference edge")
    k = np.searchsorted(ref, e, side="left") - 1
    return e - ref[k]


def mean_between(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to] (trapezoidal)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t_to > t_from or t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window {t_from:g}..{t_to:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    tt = np.concatenate(([t_from], t[(t > t_from) & (t < t_to)], [t_to]))
    vv = np.interp(tt, t, v)
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def worst_from(values, target):
    """The value farthest from target (either side); ties keep the first."""
    vals = [float(x) for x in values]
    if not vals or not all(math.isfinite(x) for x in vals):
        raise MeasureError("no values, or a value that is not finite")
    return max(vals, key=lambda x: abs(x - target))


def overlap_pct(lows, highs):
    """Smallest overlap of adjacent bands, as a share (%) of the band step.

    lows[b], highs[b]: band b's frequency at fine min and fine max, with the
    band's frequency rising with b. Overlap of b and b+1 is highs[b] -
    lows[b+1]; the step is the distance between their fine-range centres.
    """
    lo = np.asarray(lows, dtype=float)
    hi = np.asarray(highs, dtype=float)
    if len(lo) != len(hi) or len(lo) < 2:
        raise MeasureError("need the same number (>= 2) of lows and highs")
    if np.any(hi <= lo):
        raise MeasureError("a band whose fine max is not above its fine min")
    mid = (lo + hi) / 2
    step = np.diff(mid)
    if np.any(step <= 0):
        raise MeasureError("band centres do not rise with the band code")
    ov = hi[:-1] - lo[1:]
    return float(np.min(100.0 * ov / step))


def max_step_pct(lows, highs):
    """Largest step between adjacent band centres, as % of the centre."""
    lo = np.asarray(lows, dtype=float)
    hi = np.asarray(highs, dtype=float)
    if len(lo) != len(hi) or len(lo) < 2:
        raise MeasureError("need the same number (>= 2) of lows and highs")
    mid = (lo + hi) / 2
    return float(np.max(100.0 * np.diff(mid) / mid[:-1]))


# --------------------------------------------------------------- DAC dynamics
def _freqs(values, what):
    """Finite, positive frequencies (Hz) as floats; MeasureError otherwise."""
    try:
        fs = [float(x) for x in values]
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{what}: not a number in {values!r}") from e
    if not fs:
        raise MeasureError(f"{what}: no frequencies")
    for x in fs:
        if not (math.isfinite(x) and x > 0):
            raise MeasureError(f"{what}: {x!r} is not a positive finite frequency")
    return fs


def held_mean(f_low, f_high):
    """Mean frequency (Hz) of the two neighbouring codes, each held: the
    frequency a toggle between them should give if it cost nothing."""
    a, b = _freqs([f_low, f_high], "held pair")
    return (a + b) / 2.0


def _positive(x, what):
    """x as a float; MeasureError unless it is a finite positive number."""
    try:
        v = float(x)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{what} {x!r} is not a number") from e
    if not (math.isfinite(v) and v > 0):
        raise MeasureError(f"{what} {x!r} is not a finite positive number")
    return v


def carry_kick_lsb(f_toggled, f_low, f_high, lsb_hz):
    """Shift of the mean frequency when the code toggles between two
    neighbours (once a reference period), against the mean of the two
    codes held, read in the same window: (f_toggled - held_mean) / lsb_hz,
    in fine LSB (lsb_hz: the band's fine gain, Hz a code). Signed: a toggle
    that runs slow is negative."""
    (ft,) = _freqs([f_toggled], "toggled")
    k = _positive(lsb_hz, "fine gain (Hz a code)")
    return (ft - held_mean(f_low, f_high)) / k


def carry_kicks(toggled, lows, highs, lsb_hz):
    """Each carry's kick (carry_kick_lsb) and the worst by magnitude, sign
    kept: returns (worst, [kicks]). toggled[k], lows[k], highs[k]: carry
    k's toggled run and its two held codes, read in one window."""
    t = _freqs(toggled, "toggled")
    lo = _freqs(lows, "held low codes")
    hi = _freqs(highs, "held high codes")
    if not len(t) == len(lo) == len(hi):
        raise MeasureError(f"{len(t)} toggled, {len(lo)} low and {len(hi)} high frequencies: "
                           "need one of each a carry")
    ks = [carry_kick_lsb(a, b, c, lsb_hz) for a, b, c in zip(t, lo, hi)]
    return worst_from(ks, 0.0), ks


def window_cycles(edges, windows):
    """A clock's cycles in each window (a list of (from, to) pairs, s),
    each end's fractional cycle interpolated between the two edges around
    it (clock_index): a clock of f reads f * (to - from) whatever its
    phase. MeasureError on an empty or reversed window, or one the edges
    do not span."""
    e = np.asarray(edges, dtype=float)
    out = []
    for k, w in enumerate(windows):
        a, b = _window(k, w)
        ia, ib = clock_index(e, [a, b])
        out.append(float(ib - ia))
    return out


def toggle_phases(n_toggled, n_held, t_win):
    """The phase (s) a toggled run gains in each window against a run that
    holds one code on the same timeline: (n_toggled - n_held) cycles over
    the held run's frequency in that window, n_held / t_win. n_toggled,
    n_held: the two runs' cycles in each window (window_cycles); t_win:
    the window's length (s)."""
    tw = _positive(t_win, "window length (s)")
    nt = _freqs(n_toggled, "toggled cycles")
    nh = _freqs(n_held, "held cycles")
    if len(nt) != len(nh):
        raise MeasureError(f"{len(nt)} toggled and {len(nh)} held windows: need the same")
    return [(a - b) / (b / tw) for a, b in zip(nt, nh)]


def lsb_phase(n_held, t_win, lsb_hz):
    """One fine LSB's phase (s) over each window: lsb_hz x t_win cycles,
    over the held run's frequency there (n_held / t_win)."""
    tw = _positive(t_win, "window length (s)")
    k = _positive(lsb_hz, "fine gain (Hz a code)")
    return [k * tw / (b / tw) for b in _freqs(n_held, "held cycles")]


def alternation_pct(phases, high, lsb_s):
    """How far each window's alternation departs from one LSB's phase (%).

    phases[k]: window k's phase against the held code (toggle_phases);
    high[k]: whether the toggled code is the upper one in window k, which
    must alternate from window to window; lsb_s[k]: one LSB's phase over
    window k (lsb_phase). For each window after the first, the
    alternation is the phase it gains on the window before it, signed so
    that a window at the upper code counts up: a_k = +-(phases[k] -
    phases[k-1]), which one LSB makes lsb_s[k]. Returns the departures
    100 (a_k / lsb_s[k] - 1), one a window from the second: 0 when every
    code change hands its current over as one LSB, -100 when a window
    gains nothing on its neighbour, positive when it gains more than one
    LSB, and -200 for a swapped sign. MeasureError on lists of unequal or
    too short length, a pattern that does not alternate, or a value that
    is not finite."""
    try:
        ph = [float(x) for x in phases]
        ls = [float(x) for x in lsb_s]
    except (TypeError, ValueError) as e:
        raise MeasureError(f"not a number in the phases or LSB phases: {e}") from e
    hi = [bool(x) for x in high]
    if not len(ph) == len(hi) == len(ls):
        raise MeasureError(f"{len(ph)} phases, {len(hi)} code flags and {len(ls)} LSB phases: need the same")
    if len(ph) < 2:
        raise MeasureError(f"{len(ph)} windows: need 2 or more")
    if not all(math.isfinite(x) for x in ph + ls) or not all(x > 0 for x in ls):
        raise MeasureError("a phase that is not finite, or an LSB phase that is not positive")
    out = []
    for k in range(1, len(ph)):
        if hi[k] == hi[k - 1]:
            raise MeasureError(f"windows {k - 1} and {k} hold the same code: the toggle must alternate")
        a = (ph[k] - ph[k - 1]) * (1.0 if hi[k] else -1.0)
        out.append(100.0 * (a / ls[k] - 1.0))
    return out


def step_settle_pct(step_early, ref_early, step_held, ref_held):
    """Share (%) of a frequency step that is there early: the run with the
    step against the run without it, early window, over the same difference
    once the step has been held (late window). The two runs share their
    start, so its drift cancels in each difference. The held step must be
    positive (the bench steps up); MeasureError otherwise."""
    se, re_, sh, rh = _freqs([step_early, ref_early, step_held, ref_held], "step runs")
    held = sh - rh
    if not held > 0:
        raise MeasureError(f"the held step {held:g} Hz is not positive: the step did not raise f")
    return 100.0 * (se - re_) / held


def least(values):
    """The smallest of the values (the worst of shares that must be at least
    a limit); MeasureError on none or a non-finite one."""
    try:
        vals = [float(x) for x in values]
    except (TypeError, ValueError) as e:
        raise MeasureError(f"not a number in {values!r}") from e
    if not vals or not all(math.isfinite(x) for x in vals):
        raise MeasureError("no values, or a value that is not finite")
    return min(vals)
def drift_pct(f_cold, f_hot, f_ref):
    """Frequency change at fixed codes across the temperature range, as a
    share (%) of f_ref: |f_hot - f_cold| / f_ref * 100. f_cold and f_hot
    are the frequencies at the two ends of the range (either order gives
    the same figure), f_ref the frequency at the run's own temperature.
    MeasureError on a value that is not a finite positive number."""
    fc, fh, fr = (_positive(x, f"{name} frequency") for name, x in
                  (("cold", f_cold), ("hot", f_hot), ("reference", f_ref)))
    return abs(fh - fc) / fr * 100.0


# --------------------------------------------------------------- dividers
def clock_index(clk_edges, times):
    """Fractional clock-cycle index of each of `times`: k + (t - e[k]) /
    (e[k+1] - e[k]), where e are the clock's same-direction edge times and
    e[0] has index 0. A difference of two indices is an interval in clock
    periods (a divide-by-5 gives 5.000 between its output's rising edges),
    whatever the clock's own jitter. MeasureError on fewer than two clock
    edges, clock edges that do not rise in time, or a time outside them."""
    e = np.asarray(clk_edges, dtype=float)
    x = np.atleast_1d(np.asarray(times, dtype=float))
    if len(e) < 2:
        raise MeasureError(f"{len(e)} clock edges: need two or more")
    if np.any(np.diff(e) <= 0):
        raise MeasureError("clock edges do not rise in time")
    if len(x) and (x.min() < e[0] or x.max() > e[-1]):
        raise MeasureError(f"a time outside the clock edges {e[0]:g}..{e[-1]:g} s")
    k = np.clip(np.searchsorted(e, x, side="right") - 1, 0, len(e) - 2)
    return k + (x - e[k]) / (e[k + 1] - e[k])


# --------------------------------------------------------------- detector
def settle_time(t, v, start, stop, low, high):
    """A logic output's value at `stop` and when it settled in [start, stop].

    Returns (bit, t_settle): bit is 1 if v(stop) >= high, 0 if v(stop) <=
    low; t_settle is the last time in [start, stop] at which v entered that
    final band (rising through `high` for a 1, falling through `low` for a
    0), so a glitch that comes back counts until it ends; None if v stayed
    in the final band over the whole window (the output held). MeasureError
    when v(stop) lies between low and high (undecided), on an empty or
    reversed window, a window outside the data, or low >= high."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("time and value arrays differ in length or are too short")
    if not (math.isfinite(start) and math.isfinite(stop)) or not stop > start:
        raise MeasureError(f"empty or reversed window {start:g}..{stop:g} s")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s is outside the data {t[0]:g}..{t[-1]:g} s")
    if not low < high:
        raise MeasureError(f"low {low:g} is not below high {high:g}")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.interp(tt, t, v)
    if vv[-1] >= high:
        bit, level, edge = 1, high, "rise"
    elif vv[-1] <= low:
        bit, level, edge = 0, low, "fall"
    else:
        raise MeasureError(f"undecided at {stop:g} s: {vv[-1]:g} between {low:g} and {high:g}")
    if (bit == 1 and np.all(vv >= high)) or (bit == 0 and np.all(vv <= low)):
        return bit, None
    ent = crossings(tt, vv, level, edge)
    if len(ent) == 0:
        raise MeasureError("no entry into the final band found")
    return bit, float(ent[-1])


# --------------------------------------------------------------- edge time
def edge_time(t, v, low, high, edge="rise", skip=0.0):
    """The median 10-90 % time (s) of a signal's rising (or 90-10 % of its
    falling) edges after `skip`: for each crossing of `low` going up, the
    time to the next crossing of `high` going up (falling: `high` down,
    then `low` down), each edge counted only where no other start lies
    between (a glitch back through the start level is not an edge).
    MeasureError on low >= high, or no complete edge after skip."""
    if not low < high:
        raise MeasureError(f"low {low:g} is not below high {high:g}")
    if edge == "rise":
        start, end = crossings(t, v, low, "rise"), crossings(t, v, high, "rise")
    elif edge == "fall":
        start, end = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    start = start[start >= skip]
    d = []
    for i, s0 in enumerate(start):
        k = np.searchsorted(end, s0, side="left")
        if k == len(end):
            break
        if i + 1 < len(start) and start[i + 1] < end[k]:
            continue
        d.append(end[k] - s0)
    if not d:
        raise MeasureError(f"no complete {edge} edge after {skip:g} s")
    return float(np.median(d))


# --------------------------------------------------------------- command line
def _edges_of(cols, args, edge="rise"):
    t = cols["time"]
    v = column(cols, args.col)
    if args.col2:
        v = v - column(cols, args.col2)
        level = 0.0 if args.level is None else args.level
    else:
        if args.level is None:
            raise MeasureError("--level is needed for a single-ended column")
        level = args.level
    return crossings(t, v, level, edge)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("what", choices=["freq", "freqs", "edges", "edgetime", "duty", "count", "mean", "phase_pp", "phase_rms", "ratio", "step", "correction", "worst", "carry", "settle", "drift",
                                    "window", "wdiff", "codes", "lags", "alternation", "follow"])
    p.add_argument("file", nargs="?")
    p.add_argument("file2", nargs="?", help="wdiff: the second errors file")
    p.add_argument("--col")
    p.add_argument("--col2", help="second column: the first minus it (a differential pair)")
    p.add_argument("--level", type=float)
    p.add_argument("--edge", default="rise", choices=["rise", "fall"])
    p.add_argument("--skip", type=float, default=0.0)
    p.add_argument("--from", dest="t_from", type=float)
    p.add_argument("--to", dest="t_to", type=float)
    p.add_argument("--ref", help="reference column (phase_pp, phase_rms, ratio, step)")
    p.add_argument("--ref-level", type=float)
    p.add_argument("--n", type=int, default=20)
    p.add_argument("--before", type=int, help="correction: reference cycles before --from")
    p.add_argument("--ratio", type=float, help="correction: the division ratio N")
    p.add_argument("--target", type=float)
    p.add_argument("--values", nargs="*")
    p.add_argument("--windows", help="file of (from, to) windows, one a line (freqs)")
    p.add_argument("--out", help="step: file for the per-cycle errors (ref edge, error)")
    p.add_argument("--lsb", type=float, help="carry: the fine gain, Hz a code")
    p.add_argument("--dco", help="window: the DCO's column (with --dco2 for its complement)")
    p.add_argument("--dco2")
    p.add_argument("--word", action="append", default=[],
                   help="codes: NAME=COL0,COL1,... (bit columns, LSB first); repeat for each word")
    p.add_argument("--high", help="alternation: the toggled code in each window, 1 upper, 0 lower, e.g. 1,0,1,0")
    p.add_argument("--at", type=float, help="codes: sampling point after each reference edge, in periods")
    p.add_argument("--out-col", help="follow: the output's column (its rising crossings of --out-level)")
    p.add_argument("--out-level", type=float, help="follow: the output's threshold (V)")
    p.add_argument("--div", type=int, default=1, help="follow: the output's division ratio, 1 or 2")
    p.add_argument("--vdd", type=float, help="codes: the logic's supply (V); edgetime: the supply, whose tenth and nine tenths are the levels")
    a = p.parse_args(argv)
    try:
        if a.what == "wdiff":
            # two errors files (ref edge, error) of one window: the largest
            # per-cycle difference, as measured and detrended
            if not a.file or not a.file2:
                raise MeasureError("wdiff needs two errors files")
            _, ea = read_pairs(a.file)
            _, eb = read_pairs(a.file2)
            print(repr(largest_difference(ea, eb)), repr(largest_difference(detrend(ea), detrend(eb))))
            return 0
        if a.what == "alternation":
            # FILE: the toggled run's waveform, FILE2 the held run's (same
            # timeline); --windows the toggle's windows, --high which hold
            # the upper code, --lsb the fine gain (Hz a code). Prints the
            # worst departure by magnitude (%, signed), then each window's
            # departure (%), then each window's phase against the held code (s)
            if not a.file or not a.file2 or not a.col or not a.windows or a.lsb is None or not a.high:
                raise MeasureError("alternation needs two waveforms, --col, --windows, --high and --lsb")
            win = read_windows(a.windows)
            flags = a.high.split(",")
            if any(x not in ("0", "1") for x in flags):
                raise MeasureError(f"--high {a.high!r} is not a list of 0 and 1")
            tws = [w[1] - w[0] for w in win]
            if max(tws) - min(tws) > 1e-6 * max(tws):
                raise MeasureError("alternation windows of unequal length")
            nt = window_cycles(_edges_of(read_wrdata(a.file), a), win)
            nh = window_cycles(_edges_of(read_wrdata(a.file2), a), win)
            ph = toggle_phases(nt, nh, tws[0])
            dep = alternation_pct(ph, [x == "1" for x in flags], lsb_phase(nh, tws[0], a.lsb))
            print(repr(float(worst_from(dep, 0.0))))
            print(" ".join(repr(float(x)) for x in dep))
            print(" ".join(repr(float(x)) for x in ph))
            return 0
        if a.what == "carry":
            # --values: the toggled runs' frequencies, then the held low codes',
            # then the held high codes', one a carry in each group
            v = a.values or []
            if a.lsb is None or len(v) == 0 or len(v) % 3:
                raise MeasureError("carry needs --lsb and 3 x N --values (toggled, low, high)")
            n = len(v) // 3
            worst, ks = carry_kicks(v[:n], v[n:2 * n], v[2 * n:], a.lsb)
            print(" ".join(repr(float(x)) for x in [worst] + ks))
            return 0
        if a.what == "settle":
            # --values: for each step, four frequencies: with the step and
            # without it in the early window, then the same in the late one
            v = a.values or []
            if len(v) == 0 or len(v) % 4:
                raise MeasureError("settle needs 4 x N --values (step early, ref early, step held, ref held)")
            ps = [step_settle_pct(*v[4 * k:4 * k + 4]) for k in range(len(v) // 4)]
            print(" ".join(repr(float(x)) for x in [least(ps)] + ps))
            return 0
        if a.what == "drift":
            if not a.values or len(a.values) != 3:
                raise MeasureError("drift needs --values F_COLD F_HOT F_REF (three frequencies)")
            print(repr(float(drift_pct(*a.values))))
            return 0
        if a.what == "worst":
            if a.target is None or not a.values:
                raise MeasureError("worst needs --target and --values")
            print(repr(float(worst_from(a.values, a.target))))
            return 0
        if not a.file or (not a.col and a.what != "codes"):
            raise MeasureError("a file and --col are needed")
        cols = read_wrdata(a.file)
        if a.what == "freq":
            print(repr(float(frequency(_edges_of(cols, a), a.skip))))
        elif a.what == "freqs":
            if not a.windows:
                raise MeasureError("freqs needs --windows")
            for f in window_frequencies(_edges_of(cols, a), read_windows(a.windows)):
                print(repr(float(f)))
        elif a.what == "follow":
            # --col/--col2 the ring's tap pair, --out-col the output, --windows;
            # prints the worst error (%), then one line a window: f_ring f_out err_pct
            if not a.windows or not a.out_col or a.out_level is None:
                raise MeasureError("follow needs --windows, --out-col and --out-level")
            win = read_windows(a.windows)
            ring = _edges_of(cols, a)
            out = crossings(cols["time"], column(cols, a.out_col), a.out_level, "rise")
            rows = follow_errors(ring, out, win, a.div)
            print(repr(max(r[2] for r in rows)))
            for r in rows:
                print(" ".join(repr(float(x)) for x in r))
        elif a.what == "edges":
            print(" ".join(repr(float(x)) for x in _edges_of(cols, a, a.edge)))
        elif a.what == "edgetime":
            # the median 10-90 % time of --col's --edge edges after --skip
            if a.vdd is None or not a.vdd > 0:
                raise MeasureError("edgetime needs --vdd (the 10 and 90 % levels)")
            print(repr(edge_time(cols["time"], column(cols, a.col), 0.1 * a.vdd, 0.9 * a.vdd, a.edge, a.skip)))
        elif a.what == "duty":
            print(repr(float(duty_pct(_edges_of(cols, a, "rise"), _edges_of(cols, a, "fall"), a.skip))))
        elif a.what == "count":
            if a.t_from is None or a.t_to is None:
                raise MeasureError("count needs --from and --to")
            print(count_edges(_edges_of(cols, a), a.t_from, a.t_to))
        elif a.what == "mean":
            if a.t_from is None or a.t_to is None:
                raise MeasureError("mean needs --from and --to")
            print(repr(float(mean_between(cols["time"], column(cols, a.col), a.t_from, a.t_to))))
        elif a.what == "correction":
            # --col (with --col2: the difference) the DCO's taps; --from the
            # first tracking edge; --before and --n the windows; --ratio N.
            # Prints change (a fraction of f), before, after (DCO cycles a
            # reference cycle, less N)
            if not a.ref or a.ref_level is None or a.t_from is None or a.before is None or a.ratio is None:
                raise MeasureError("correction needs --ref, --ref-level, --from, --before and --ratio")
            ref = crossings(cols["time"], column(cols, a.ref), a.ref_level, "rise")
            if a.col2:
                dco = crossings(cols["time"], column(cols, a.col) - column(cols, a.col2), 0.0, "rise")
            else:
                dco = _edges_of(cols, a)
            r = correction(ref, dco, a.t_from, a.before, a.n, a.ratio)
            print(repr(r["change"]), repr(r["before"]), repr(r["after"]))
        elif a.what == "step":
            if not a.ref or a.ref_level is None or a.t_from is None:
                raise MeasureError("step needs --ref, --ref-level and --from (the first tracking edge)")
            ref = crossings(cols["time"], column(cols, a.ref), a.ref_level, "rise")
            r = step_response(ref, _edges_of(cols, a), a.t_from, a.n)
            if a.out:
                with open(a.out, "w") as f:
                    for t, e in zip(r["times"], r["errors"]):
                        f.write(f"{float(t)!r} {float(e)!r}\n")
            # settle cycles, cycles after it, step (s), slew (s a cycle), lock point (s)
            print(r["settle"], r["after"], repr(r["step"]), repr(r["slew"]), repr(r["e_lock"]))
        elif a.what == "window":
            # the replay window: phase errors at the n reference edges from
            # --from, and the DCO's mean frequency over the n periods that
            # end at the last of them (the cycles whose ends they are).
            # Prints pp rms pp_detr rms_detr (s), the line's slope (s a
            # cycle) and the frequency (Hz)
            if not a.ref or a.ref_level is None or a.t_from is None or not a.dco:
                raise MeasureError("window needs --ref, --ref-level, --from and --dco")
            ref = crossings(cols["time"], column(cols, a.ref), a.ref_level, "rise")
            times, errs = window_errors(ref, _edges_of(cols, a), a.t_from, a.n)
            before = ref[ref < times[0]]
            if len(before) < 1:
                raise MeasureError("no reference edge before the window's first")
            dv = column(cols, a.dco)
            if a.dco2:
                dv = dv - column(cols, a.dco2)
                dlvl = 0.0
            else:
                dlvl = a.level
            f = mean_frequency(crossings(cols["time"], dv, dlvl, "rise"), before[-1], times[-1])
            fig = phase_figures(errs)
            if a.out:
                with open(a.out, "w") as fo:
                    for t, e in zip(times, errs):
                        fo.write(f"{float(t)!r} {float(e)!r}\n")
            print(" ".join(repr(float(x)) for x in
                           (fig["pp"], fig["rms"], fig["pp_detr"], fig["rms_detr"], fig["slope"], f)))
        elif a.what == "codes":
            # the codes in each of n reference cycles from --from, read at
            # --at periods after each reference edge: one line a cycle
            if not a.ref or a.ref_level is None or a.t_from is None or a.at is None or a.vdd is None:
                raise MeasureError("codes needs --ref, --ref-level, --from, --at and --vdd")
            if not a.word:
                raise MeasureError("codes needs at least one --word NAME=COL,...")
            words = []
            for w in a.word:
                name, sep, cs = w.partition("=")
                if not sep or not name or not cs:
                    raise MeasureError(f"--word {w!r} is not NAME=COL0,COL1,...")
                words.append((name, cs.split(",")))
            ref = crossings(cols["time"], column(cols, a.ref), a.ref_level, "rise")
            sel = ref[ref >= a.t_from][:a.n]
            if len(sel) < a.n:
                raise MeasureError(f"{len(sel)} reference edges from {a.t_from:g} s: need {a.n}")
            tref = float(np.median(np.diff(ref)))
            print(" ".join(n for n, _ in words))
            for row in code_words(cols, words, sel + a.at * tref, a.vdd):
                print(" ".join(str(x) for x in row))
        elif a.what == "lags":
            # each edge of --col (both directions) after the latest ref edge
            if not a.ref or a.ref_level is None:
                raise MeasureError("lags needs --ref and --ref-level")
            ref = crossings(cols["time"], column(cols, a.ref), a.ref_level, "rise")
            e = np.sort(np.concatenate((_edges_of(cols, a, "rise"), _edges_of(cols, a, "fall"))))
            print(" ".join(repr(float(x)) for x in edge_lags(ref, e)))
        elif a.what in ("phase_pp", "phase_rms", "ratio"):
            if not a.ref or a.ref_level is None:
                raise MeasureError(f"{a.what} needs --ref and --ref-level")
            ref = crossings(cols["time"], column(cols, a.ref), a.ref_level, "rise")
            other = _edges_of(cols, a)
            f = {"phase_pp": phase_pp, "phase_rms": phase_rms, "ratio": ratio}[a.what]
            print(repr(float(f(ref, other, a.n))))
    except MeasureError as e:
        print(f"measure: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
