"""The loop bench's tracking run, in the model: TRACK at preset codes with
a phase step, and the cycles it takes to settle.

As the loop bench starts it (docs/logic.md, "Parameters a bench
overrides"): START register 3 (straight to START, then TRACK at the preset
band and fine, no realignment), START lasting `start_wait` cycles, fb's
phase at TRACK's first edge set to e0 (fb minus the reference edge at the
detector). The error e_k is taken at each reference edge from TRACK's
first; the lock point is the mean of the last n_last, the step e_0 minus
it, and settle the first k with |e_k - lock point| <= frac |step|, as
benches/measure.py's step_response defines them.
"""
import math

import numpy as np

from .dco import Dco
from .loop import TRACK, Loop, SeqParams


def track_run(fig, n, band, fine, e0, cycles, seed=1, jitter_rms=None, start_wait=6):
    """Per-cycle phase errors (s) from TRACK's first edge."""
    sp = SeqParams(START_WAIT=start_wait)

    def one(origin):
        L = Loop(fig, n, seed=seed, jitter_rms=jitter_rms, record=True, start_dco=1, start_trk=1,
                 mode_ovr=1, pband=band, pfine=fine, seqp=sp)
        L.an.dco_origin = origin
        L.run(start_wait + 4, until=lambda L: L.logic.state == TRACK)
        errs = []
        for _ in range(cycles):
            t = L.t_next
            L.run(1)
            errs.append(L.an.phase_error(t))
        return L, np.array(errs)

    f = Dco.from_figures(fig).freq(band, fine)
    _, e = one(0.0)
    origin = ((e0 - e[0]) * f) % n
    L, e = one(origin)
    if abs(e[0] - e0) > 1e-12:
        raise RuntimeError(f"phase at TRACK's start {e[0]:g} s, not {e0:g} s")
    return L, e


def settle(errs, n_last=20, frac=0.1):
    """(settle cycle, step, lock point) of a per-cycle error record."""
    e = np.asarray(errs)
    lock = float(np.mean(e[-n_last:]))
    step = float(e[0] - lock)
    inside = np.nonzero(np.abs(e - lock) <= frac * abs(step))[0]
    return (int(inside[0]) if len(inside) else math.inf), step, lock


def fine_for_target(fig, n):
    """The band whose fine range is most central on N f_ref, and the
    nearest fine code."""
    d = Dco.from_figures(fig)
    ft = n * fig.f_ref
    best = min(range(len(d.f0)), key=lambda b: abs(d.fine_for(b, ft) - 511.5))
    return best, int(round(d.fine_for(best, ft)))
