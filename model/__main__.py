"""Command line: python3 -m model FIGURES.toml [--positions P] [--phases Q]

Reads a figures file (model/corners/tt.toml is the typical corner), runs
cold start over N = 16, 20, 24 and P target positions across a band step,
and relock after a 2 us loss of reference at Q return phases, with fixed
seeds, and prints `name = value` lines. --bandwidth adds each gear's -3 dB
of the jitter transfer (model.bandwidth). Every figure is the behavioural
model's, not a transistor figure. Exits 1 with a message on a missing or
garbled figures file.
"""
import argparse
import sys

from .figures import FigureError, read_figures
from .bandwidth import figures as bw_figures
from .scenarios import figures


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    p.add_argument("figures", help="figures file (TOML)")
    p.add_argument("--positions", type=int, default=8, help="target positions a band step (>= 8)")
    p.add_argument("--phases", type=int, default=8, help="return phases of the reference after a loss")
    p.add_argument("--gap-us", type=float, default=2.0, help="loss of reference, us")
    p.add_argument("--seed", type=int, default=1)
    p.add_argument("--bandwidth", action="store_true",
                   help="also each gear's -3 dB jitter transfer at N = 24 (about 25 s)")
    a = p.parse_args(argv)
    try:
        if a.positions < 8:
            raise FigureError("--positions must be at least 8")
        if a.phases < 1 or not a.gap_us > 0:
            raise FigureError("--phases must be at least 1 and --gap-us positive")
        fig = read_figures(a.figures)
    except FigureError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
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
