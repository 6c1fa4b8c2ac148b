"""Command line: python3 -m model FIGURES.toml [--positions P] [--phases Q]
[--trace-relock N,POSITION,PHASE]

Reads a figures file (model/corners/tt.toml is the typical corner), runs
cold start over N = 16, 20, 24 and P target positions across a band step,
and relock after a 2 us loss of reference at Q return phases, with fixed
seeds, and prints `name = value` lines. --bandwidth adds each gear's -3 dB
of the jitter transfer (model.bandwidth). Every figure is the behavioural
model's, not a transistor figure. Exits 1 with a message on a missing or
garbled figures file. --trace-relock prints one relock of those runs
cycle by cycle instead (model.scenarios.relock_record), one line a
reference cycle.
"""
import argparse
import sys

from .figures import FigureError, read_figures
from .bandwidth import figures as bw_figures
from .scenarios import figures, relock_record


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    p.add_argument("figures", help="figures file (TOML)")
    p.add_argument("--positions", type=int, default=8, help="target positions a band step (>= 8)")
    p.add_argument("--phases", type=int, default=8, help="return phases of the reference after a loss")
    p.add_argument("--gap-us", type=float, default=2.0, help="loss of reference, us")
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--bandwidth", action="store_true",
                   help="also each gear's -3 dB jitter transfer at N = 24 (about 25 s)")
    p.add_argument("--trace-relock", metavar="N,POSITION,PHASE",
                   help="print one relock cycle by cycle (e.g. 20,0.375,0.1875) instead of the figures")
    a = p.parse_args(argv)
    try:
        if a.positions < 8:
            raise FigureError("--positions must be at least 8")
        if a.phases < 1 or not a.gap_us > 0:
            raise FigureError("--phases must be at least 1 and --gap-us positive")
        fig = read_figures(a.figures)
        if a.trace_relock is not None:
            try:
                tn, tp, tph = a.trace_relock.split(",")
                tn, tp, tph = int(tn), float(tp), float(tph)
            except ValueError:
                raise FigureError(f"--trace-relock {a.trace_relock!r}: N,POSITION,PHASE") from None
            if not 0 <= tph < 1:
                raise FigureError("--trace-relock: the phase is a fraction of a period, 0 to 1")
            try:
                rows = relock_record(fig, tn, tp, tph, positions=a.positions,
                                     gap=a.gap_us * 1e-6, seed=a.seed)
            except ValueError as e:
                raise FigureError(f"--trace-relock: {e}") from None
    except FigureError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    if a.trace_relock is not None:
        print(f"damlock behavioural loop model, corner {fig.corner or 'unnamed'}: one relock,"
              " model figures, not transistors")
        print("t_us state gear ponly dinteg_lsb fine up-dn e_q lockcnt runlen lock fb-ref_ps fb_step")
        for r in rows:
            print("%.3f %s %d %d %+.3f %d %+d %d %d %d %d %.1f %d" % r)
        last = rows[-1]
        print(f"relock_us = {last[0]:.4g}" if last[10] else "relock_us = inf")
        return 0
    res = figures(fig, positions=a.positions, phases=a.phases, gap=a.gap_us * 1e-6, seed=a.seed)
    if a.bandwidth:
        res.update(bw_figures(fig, seed=a.seed))
    print(f"damlock behavioural loop model, corner {fig.corner or 'unnamed'}: model figures,"
          " not transistors; jitter is an input estimate")
    for k, v in res.items():
        if isinstance(v, float):
            print(f"{k} = {v:.4g}")
        else:
            print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
