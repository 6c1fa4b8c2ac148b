#!/usr/bin/env python3
"""The model bench's measurements: ngspice waveforms -> the loop model's
input figures, and the figures file (TOML) that carries them.

benches/model.tcl calls the command line; each function below raises
MeasureError (benches/measure.py) on a missing, empty or garbled input or
when its figure cannot be made, and nothing returns a silent default.

  chain_delay   a divider chain's delay, traced edge by edge from its
                output back to its source
  step_delay    when a frequency step takes effect: two runs on the same
                timeline, one stepped up and one down, their phase
                difference extrapolated back to zero
  drift_correct band frequencies read at different times, divided by the
                start drift that a reference code read between them shows
  detector_cycles, flip_bracket, decision_delay   the detector's flip point
                and decision delay from cycles at chosen offsets
  figures_toml  the model's figures file from the measured values, each
                with the comment that names the run that made it
"""
import argparse
import math
import os
import sys
import textwrap

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, clock_index, column, crossings, read_windows,  # noqa: E402
                     read_wrdata, settle_time, window_frequencies)


def _edges(a, name):
    e = np.asarray(a, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise MeasureError(f"{name}: edge times are not a finite list")
    if len(e) > 1 and np.any(np.diff(e) <= 0):
        raise MeasureError(f"{name}: edge times do not rise")
    return e


# ------------------------------------------------------------------ chain
def chain_delay(out_edges, stages, t_from=0.0):
    """Delay through a chain of stages, traced back edge by edge.

    out_edges: the output's edge times (the polarity the chain makes).
    stages: [(name, edges), ...] from the stage that drives the output back
    to the source, each with the edge times of the polarity that triggers
    the next stage. For each output edge at or after t_from, the trace
    steps to the latest edge of each stage before the current one; each
    step must be shorter than half that stage's median edge spacing (so
    the triggering edge is unambiguous: an edge of the wrong polarity
    would sit half a period further back and fails). Returns a dict:
    total (array, s, one a traced output edge), steps (array, edges x
    stages) and names.
    """
    out = _edges(out_edges, "output")
    if not stages:
        raise MeasureError("no stages to trace")
    st = [(str(n), _edges(e, n)) for n, e in stages]
    for n, e in st:
        if len(e) < 3:
            raise MeasureError(f"stage {n}: {len(e)} edges, need 3 or more")
    sel = out[out >= t_from]
    if len(sel) == 0:
        raise MeasureError(f"no output edge at or after {t_from:g} s")
    totals, steps = [], []
    for x in sel:
        cur, row = x, []
        for n, e in st:
            k = np.searchsorted(e, cur, side="left") - 1
            if k < 0:
                raise MeasureError(f"stage {n}: no edge before {cur:g} s")
            d = cur - e[k]
            half = 0.5 * float(np.median(np.diff(e)))
            if not d < half:
                raise MeasureError(f"stage {n}: {d:g} s to the edge before {cur:g} s is not under"
                                   f" half its edge spacing ({half:g} s): wrong edge or polarity")
            row.append(d)
            cur = e[k]
        totals.append(x - cur)
        steps.append(row)
    return {"total": np.array(totals), "steps": np.array(steps), "names": [n for n, _ in st]}


# ------------------------------------------------------------------ step
def step_delay(edges_up, edges_dn, t_step, t_from, t_to, settle_tol=0.05):
    """The effective delay of a frequency step.

    Two runs share one timeline up to t_step (a control's edge): then one
    steps its frequency up (edges_up), the other down (edges_dn). Their
    phase difference (cycles, each run's edges counted from the last edge
    both share before t_step) is 0 before the step and rises after it as
    (f_up - f_dn) (t - t_x) once the frequencies have settled. A line
    fitted over [t_from, t_to] gives t_x; the delay is t_x - t_step: the
    pure delay after which an instant step would leave the same phase (a
    settling tail with time constant tau adds tau). Returns (delay s,
    f_up - f_dn in Hz, rms residual of the fit in cycles). MeasureError
    when the runs differ before t_step (by more than 1 ps an edge), when
    up is not faster than dn, or when the slopes over the two halves of
    the window differ by more than settle_tol (not settled).
    """
    a = _edges(edges_up, "up run")
    b = _edges(edges_dn, "down run")
    if not (t_from > t_step and t_to > t_from):
        raise MeasureError(f"fit window {t_from:g}..{t_to:g} s is not after the step at {t_step:g} s")
    pa, pb = a[a < t_step], b[b < t_step]
    if len(pa) < 2 or len(pb) < 2:
        raise MeasureError("fewer than two edges before the step")
    m = min(len(pa), len(pb), 8)
    if len(pa) != len(pb) or np.max(np.abs(pa[-m:] - pb[-m:])) > 1e-12:
        raise MeasureError("the two runs differ before the step")
    t0 = pa[-1]
    a, b = a[a >= t0], b[b >= t0]
    ts = a[(a >= t_from) & (a <= t_to)]
    if len(ts) < 8:
        raise MeasureError(f"{len(ts)} edges in the fit window: need 8")
    if b[-1] < t_to:
        raise MeasureError("the down run ends before the fit window")
    d = clock_index(a, ts) - clock_index(b, ts)
    s, c = np.polyfit(ts, d, 1)
    if not s > 0:
        raise MeasureError(f"the up run is not faster than the down run (slope {s:g} Hz)")
    half = len(ts) // 2
    s1 = np.polyfit(ts[:half], d[:half], 1)[0]
    s2 = np.polyfit(ts[half:], d[half:], 1)[0]
    if abs(s1 - s2) > settle_tol * s:
        raise MeasureError(f"not settled in the fit window: slopes {s1:g} and {s2:g} Hz")
    res = d - (s * ts + c)
    return float(-c / s - t_step), float(s), float(np.sqrt(np.mean(res ** 2))), float(abs(s2 - s1) / s)


# ------------------------------------------------------------------ drift
def drift_correct(freqs, ref_index):
    """Band readings corrected for the DCO's start drift.

    freqs: one frequency a segment, in time order; ref_index: the segments
    (at least two, the first and the last among them) that read one fixed
    reference code. Between two reference readings the drift is taken
    linear in the segment's position; every other reading is multiplied by
    (last reference reading) / (reference interpolated at its position),
    so the table reads as at the end of the run. Returns (corrected
    frequencies of the non-reference segments, in order; largest
    deviation of a reference reading from the last one, as a share).
    """
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or len(f) < 3 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("frequencies: need three or more positive numbers")
    ri = sorted(int(i) for i in ref_index)
    if len(ri) < 2 or len(set(ri)) != len(ri):
        raise MeasureError("need two or more distinct reference segments")
    if ri[0] != 0 or ri[-1] != len(f) - 1:
        raise MeasureError("the first and the last segment must be reference readings")
    x = np.arange(len(f), dtype=float)
    ref = np.interp(x, np.array(ri, dtype=float), f[ri])
    keep = np.array([i not in ri for i in range(len(f))])
    out = f[keep] * f[ri[-1]] / ref[keep]
    dev = float(np.max(np.abs(f[ri] / f[ri[-1]] - 1.0)))
    return out, dev


# ------------------------------------------------------------------ detector
def detector_cycles(cols, vdd, n):
    """Per reference cycle at the detector's pins: (offset s, bit, delay s).

    offset: fb's rising crossing of vdd/2 less ref_in's, with the fb edge
    nearest each ref_in edge (nan for the first cycle, the warm-up); bit:
    early at ref_clk's falling edge (the logic's capture edge), 1 at or
    above 0.9 vdd, 0 at or below 0.1 vdd, 'U' between; delay: ref_in's
    crossing to early's last entry into its final band (None when early
    held its level through the cycle). MeasureError unless there are
    exactly n ref_in and ref_clk edges each way."""
    t = cols["time"]
    h = vdd / 2
    ref = crossings(t, column(cols, "v(ref_in)"), h, "rise")
    reff = crossings(t, column(cols, "v(ref_in)"), h, "fall")
    fb = crossings(t, column(cols, "v(fb)"), h, "rise")
    ckf = crossings(t, column(cols, "v(ref_clk)"), h, "fall")
    if len(ref) != n or len(reff) != n or len(ckf) != n:
        raise MeasureError(f"expected {n} edges: ref_in {len(ref)}/{len(reff)}, ref_clk falling {len(ckf)}")
    if len(fb) == 0:
        raise MeasureError("no fb edge")
    early = column(cols, "v(early)")
    out = []
    for k in range(n):
        if k == 0:
            off = math.nan
        else:
            j = int(np.argmin(np.abs(fb - ref[k])))
            off = float(fb[j] - ref[k])
            if abs(off) > 2e-9:
                raise MeasureError(f"no fb edge within 2 ns of the ref edge at {ref[k]:g} s")
        try:
            bit, ts = settle_time(t, early, ref[k], ckf[k], 0.1 * vdd, 0.9 * vdd)
        except MeasureError as e:
            if "undecided" not in str(e):
                raise
            out.append((off, "U", None))
            continue
        out.append((off, bit, None if ts is None else float(ts - ref[k])))
    return out


def flip_bracket(offsets, bits, tol=1e-12):
    """The flip point's bracket from decided cycles: early (1) where fb
    leads, late (0) where it lags. Returns (lo, hi): the largest offset
    answered early and the smallest answered late. An early answer above
    a late one by more than tol (s) is a detector that is no clean
    threshold: MeasureError; within tol the two are swapped into a
    bracket. MeasureError too on an undecided cycle or on no answer of one
    kind."""
    ea, la = [], []
    for o, b in zip(offsets, bits):
        if b == "U" or b is None:
            raise MeasureError(f"undecided at offset {o:g} s")
        if int(b) not in (0, 1) or not math.isfinite(float(o)):
            raise MeasureError(f"garbled cycle: offset {o!r}, bit {b!r}")
        (ea if int(b) == 1 else la).append(float(o))
    if not ea or not la:
        raise MeasureError("no early answer or no late answer: the bracket does not hold the flip point")
    lo, hi = max(ea), min(la)
    if lo > hi:
        if lo - hi > tol:
            raise MeasureError(f"early at {lo:g} s above late at {hi:g} s")
        lo, hi = hi, lo
    return lo, hi


def decision_delay(cycles, flip, min_dist=1.5e-12):
    """Worst decision delay (s) over the cycles whose early changed
    (delay not None) and whose offset lies min_dist or more from the flip
    point; MeasureError if none, or if any such cycle decided with the
    wrong sign (early must be 1 below the flip point, 0 above)."""
    worst = None
    for off, bit, dl in cycles:
        if not math.isfinite(off) or abs(off - flip) < min_dist:
            continue
        want = 1 if off < flip else 0
        if bit == "U" or int(bit) != want:
            raise MeasureError(f"offset {off:g} s, {off - flip:g} s from the flip point: early = {bit}")
        if dl is not None and (worst is None or dl > worst):
            worst = dl
    if worst is None:
        raise MeasureError(f"no cycle {min_dist:g} s or more from the flip point changed its decision")
    return worst


# ------------------------------------------------------------------ figures file
# key of the measured-values file -> (section, figures-file key, kind)
FIGS = {
    "f_ref_hz": ("reference", "f_ref_hz", "num"),
    "f_fine0_hz": ("dco", "f_fine0_hz", "bands"),
    "f_fine1023_hz": ("dco", "f_fine1023_hz", "bands"),
    "prop_step": ("dco", "prop_step", "gears"),
    "offset_s": ("detector", "offset_s", "num"),
    "decision_delay_s": ("detector", "decision_delay_s", "num"),
    "jitter_rms_s": ("detector", "jitter_rms_s", "num"),
    "delay_s": ("dividers", "delay_s", "num"),
    "ctrl_delay_s": ("logic", "ctrl_delay_s", "num"),
    "k_q26": ("logic", "k_q26", "int"),
    "f_osc_hz": ("selfosc", "f_osc_hz", "num"),
}
SECTIONS = ["reference", "dco", "detector", "dividers", "logic", "selfosc"]


def read_values(path):
    """The measured-values file: 'corner NAME', 'head TEXT' lines, and for
    each key of FIGS one 'KEY v1 v2 ...' line and one or more 'note KEY
    TEXT' lines. MeasureError on a missing file, a line it cannot read, a
    key given twice, a missing key or note, or a value of the wrong
    count or kind."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e}") from e
    vals, notes, head, corner = {}, {}, [], None
    for i, ln in enumerate(lines, start=1):
        if not ln.strip():
            continue
        parts = ln.split(None, 1)
        key, rest = parts[0], (parts[1] if len(parts) > 1 else "")
        if key == "corner":
            if corner is not None or not rest.strip().isidentifier():
                raise MeasureError(f"{path}:{i}: a corner line, once, with one name")
            corner = rest.strip()
        elif key == "head":
            head.append(rest)
        elif key == "note":
            p = rest.split(None, 1)
            if len(p) != 2 or p[0] not in FIGS:
                raise MeasureError(f"{path}:{i}: note for an unknown figure: {ln!r}")
            notes.setdefault(p[0], []).append(p[1])
        elif key in FIGS:
            if key in vals:
                raise MeasureError(f"{path}:{i}: {key} given twice")
            try:
                xs = [float(x) for x in rest.split()]
            except ValueError as e:
                raise MeasureError(f"{path}:{i}: not a number in {ln!r}") from e
            kind = FIGS[key][2]
            want = {"bands": 64, "gears": 4}.get(kind, 1)
            if len(xs) != want:
                raise MeasureError(f"{path}:{i}: {key} has {len(xs)} values, not {want}")
            if not all(math.isfinite(x) for x in xs):
                raise MeasureError(f"{path}:{i}: {key} holds a value that is not finite")
            if kind == "int" and xs[0] != int(xs[0]):
                raise MeasureError(f"{path}:{i}: {key} is not an integer")
            vals[key] = xs
        else:
            raise MeasureError(f"{path}:{i}: unknown line {ln!r}")
    if corner is None:
        raise MeasureError(f"{path}: no corner line")
    for key in FIGS:
        if key not in vals:
            raise MeasureError(f"{path}: {key} is missing")
        if key not in notes:
            raise MeasureError(f"{path}: {key} has no note naming its run")
    return corner, head, vals, notes


def _comment(text):
    return "\n".join("# " + ln for ln in textwrap.wrap(text, 74))


def figures_toml(corner, head, vals, notes):
    """The figures file's text (model/figures.py's format)."""
    out = []
    for h in head:
        out.append(_comment(h))
    out.append(f'corner = "{corner}"')
    for sec in SECTIONS:
        out.append("")
        out.append(f"[{sec}]")
        for key, (s, name, kind) in FIGS.items():
            if s != sec:
                continue
            for n in notes[key]:
                out.append(_comment(n))
            xs = vals[key]
            if kind == "int":
                out.append(f"{name} = {int(xs[0])}")
            elif kind == "num":
                out.append(f"{name} = {xs[0]:.6e}")
            else:
                out.append(f"{name} = [")
                for i in range(0, len(xs), 4):
                    out.append("    " + " ".join(f"{x:.6e}," for x in xs[i:i + 4]))
                out.append("]")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ command line
def _signal(cols, spec, vdd):
    """A column, or the difference 'v(a)-v(b)', and its crossing level."""
    if ")-" in spec:
        a, b = spec.split(")-", 1)
        return column(cols, a + ")") - column(cols, b), 0.0
    return column(cols, spec), vdd / 2


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="what", required=True)
    c = sub.add_parser("chain", help="divider chain delay: prints mean, min, max (s) and each stage's mean")
    c.add_argument("file")
    c.add_argument("--vdd", type=float, required=True)
    c.add_argument("--out", nargs=2, metavar=("SIGNAL", "EDGE"), required=True)
    c.add_argument("--stage", nargs=2, action="append", metavar=("SIGNAL", "EDGE"), required=True)
    c.add_argument("--from", dest="t_from", type=float, default=0.0)
    s = sub.add_parser("step", help="frequency step delay: prints delay (s), f_up - f_dn (Hz), rms (cycles), slope change (share)")
    s.add_argument("up")
    s.add_argument("dn")
    s.add_argument("--signal", required=True)
    s.add_argument("--vdd", type=float, required=True)
    s.add_argument("--t-step", type=float, required=True)
    s.add_argument("--from", dest="t_from", type=float, required=True)
    s.add_argument("--to", dest="t_to", type=float, required=True)
    s.add_argument("--settle-tol", type=float, default=0.05)
    w = sub.add_parser("sweep", help="band sweep: prints the corrected frequencies, then the drift share")
    w.add_argument("file")
    w.add_argument("--signal", required=True)
    w.add_argument("--vdd", type=float, required=True)
    w.add_argument("--windows", required=True)
    w.add_argument("--refs", required=True, help="comma-separated reference segment indices")
    g = sub.add_parser("prop", help="proportional steps: (f_up - f_dn) / (f_up + f_dn) a window")
    g.add_argument("up")
    g.add_argument("dn")
    g.add_argument("--signal", required=True)
    g.add_argument("--vdd", type=float, required=True)
    g.add_argument("--windows", required=True)
    q = sub.add_parser("freqs", help="frequency in each window")
    q.add_argument("file")
    q.add_argument("--signal", required=True)
    q.add_argument("--vdd", type=float, required=True)
    q.add_argument("--windows", required=True)
    d = sub.add_parser("detector", help="per cycle: C k offset bit delay")
    d.add_argument("file")
    d.add_argument("--vdd", type=float, required=True)
    d.add_argument("--n", type=int, required=True)
    b = sub.add_parser("flip", help="flip bracket and decision delay from cycle lines (offset bit delay|H)")
    b.add_argument("cycles", help="file of cycle lines")
    b.add_argument("--tol", type=float, default=1e-12)
    b.add_argument("--min-dist", type=float, default=1.5e-12)
    b.add_argument("--no-delay", action="store_true")
    t = sub.add_parser("toml", help="write the figures file")
    t.add_argument("values")
    t.add_argument("out")
    a = p.parse_args(argv)
    try:
        if a.what == "chain":
            cols = read_wrdata(a.file)
            tt = cols["time"]
            v, lv = _signal(cols, a.out[0], a.vdd)
            out = crossings(tt, v, lv, a.out[1])
            stages = []
            for sig, edge in a.stage:
                v, lv = _signal(cols, sig, a.vdd)
                stages.append((sig, crossings(tt, v, lv, edge)))
            r = chain_delay(out, stages, a.t_from)
            tot = r["total"]
            print(repr(float(tot.mean())), repr(float(tot.min())), repr(float(tot.max())),
                  " ".join(repr(float(x)) for x in r["steps"].mean(axis=0)))
        elif a.what == "step":
            ea, eb = [], []
            for fn, acc in ((a.up, ea), (a.dn, eb)):
                cols = read_wrdata(fn)
                v, lv = _signal(cols, a.signal, a.vdd)
                acc.extend(crossings(cols["time"], v, lv, "rise"))
            dl, df, rms, sd = step_delay(ea, eb, a.t_step, a.t_from, a.t_to, a.settle_tol)
            print(repr(dl), repr(df), repr(rms), repr(sd))
        elif a.what in ("sweep", "freqs"):
            cols = read_wrdata(a.file)
            v, lv = _signal(cols, a.signal, a.vdd)
            fs = window_frequencies(crossings(cols["time"], v, lv, "rise"), read_windows(a.windows))
            if a.what == "freqs":
                print(" ".join(repr(float(x)) for x in fs))
            else:
                try:
                    refs = [int(x) for x in a.refs.split(",")]
                except ValueError as e:
                    raise MeasureError(f"--refs {a.refs!r} is not a list of integers") from e
                out, dev = drift_correct(fs, refs)
                print(" ".join(repr(float(x)) for x in out))
                print(repr(dev))
        elif a.what == "prop":
            wins = read_windows(a.windows)
            fs = []
            for fn in (a.up, a.dn):
                cols = read_wrdata(fn)
                v, lv = _signal(cols, a.signal, a.vdd)
                fs.append(np.array(window_frequencies(crossings(cols["time"], v, lv, "rise"), wins)))
            fu, fd = fs
            print(" ".join(repr(float(x)) for x in (fu - fd) / (fu + fd)))
        elif a.what == "detector":
            for k, (off, bit, dl) in enumerate(detector_cycles(read_wrdata(a.file), a.vdd, a.n)):
                print("C", k, repr(off), bit, "H" if dl is None else repr(dl))
        elif a.what == "flip":
            try:
                with open(a.cycles) as f:
                    rows = [ln.split() for ln in f.read().splitlines() if ln.strip()]
            except OSError as e:
                raise MeasureError(f"cannot read {a.cycles}: {e}") from e
            cyc = []
            for i, r in enumerate(rows, start=1):
                if len(r) != 3 or r[1] not in ("0", "1", "U"):
                    raise MeasureError(f"{a.cycles}:{i}: not 'offset bit delay|H': {r!r}")
                try:
                    off = float(r[0])
                    dl = None if r[2] == "H" else float(r[2])
                except ValueError as e:
                    raise MeasureError(f"{a.cycles}:{i}: not a number: {r!r}") from e
                cyc.append((off, r[1] if r[1] == "U" else int(r[1]), dl))
            lo, hi = flip_bracket([c[0] for c in cyc], [c[1] for c in cyc], a.tol)
            if a.no_delay:
                print(repr(lo), repr(hi))
            else:
                print(repr(lo), repr(hi), repr(decision_delay(cyc, (lo + hi) / 2, a.min_dist)))
        elif a.what == "toml":
            corner, head, vals, notes = read_values(a.values)
            text = figures_toml(corner, head, vals, notes)
            with open(a.out, "w") as f:
                f.write(text)
    except MeasureError as e:
        print(f"model_measure: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
