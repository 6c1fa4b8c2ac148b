"""Cold start and relock, over N and target positions (fixed seeds).

Cold start: run = 1 at reset release (the first reference edge), the whole
sequence (bias wait, SELFOSC and DECIDE, START, band search, REALIGN,
ACQUIRE, TRACK) until lock rises. Target positions: for each N the band
table is scaled so that the target N * f_ref lies at a fraction p of the
way (in log frequency) from one band's centre to the next's, p = 0, 1/P,
..., (P-1)/P: the reference and the target stay put, the DCO's band grid
moves under them by up to one band step.

Relock: after cold start and `hold` cycles in lock (and on until the lock
flag is up, when a run of equal decisions has dropped it), the reference
stops for `gap` seconds and comes back at phase fractions of a period; the
clk_q timer flags the loss in the gap. The time is from the first
returning reference edge until lock rises again (HOLD, QUALIFY, REALIGN,
ACQUIRE from gear 10 with the relock's shift count, TRACK, the lock
count).
"""
import copy
import math

import numpy as np

from .dco import Dco
from .loop import NAMES, Loop

NS = (16, 20, 24)


def position_scale(fig, n, p):
    """Scale of the band table that puts the target N * f_ref at fraction p
    (log frequency) from band b's centre to band b+1's, b the band whose
    centre lies at or just below the target in the unscaled table."""
    dco = Dco.from_figures(fig)
    ft = n * fig.f_ref
    centres = np.array([dco.centre(b) for b in range(len(dco.f0))])
    below = np.nonzero(centres <= ft)[0]
    if len(below) == 0 or below[-1] >= len(centres) - 1:
        raise ValueError(f"target {ft:g} Hz lies outside the band table's centres")
    b = int(below[-1])
    return ft / (centres[b] * (centres[b + 1] / centres[b]) ** p), b


def _locked_or_failed(L):
    return L.logic.lock or L.logic.cal_fail


def coldstart(fig, n, p, seed, max_cycles=6000, record=False, seqp=None, stall_lead=0.0):
    """One cold start. Returns (loop, t_lock or None). seqp and stall_lead
    change the logic from the RTL as built, for trying a change out
    (SeqParams; stall's fall moved earlier by stall_lead s)."""
    s, _ = position_scale(fig, n, p)
    L = Loop(fig.scaled(s), n, seed=seed, record=record, start_trk=0, start_dco=0, seqp=seqp)
    L.stall_lead = stall_lead
    t = L.run(max_cycles, until=_locked_or_failed)
    if t is None or L.logic.cal_fail:
        return L, None
    return L, t


def relock_from(L, gap, phase_frac, max_cycles=4000):
    """A copy of a locked loop loses the reference for `gap` s and comes
    back at phase_frac of a period. Returns (loop, relock time or None)."""
    R = copy.deepcopy(L)
    R.lose_reference(gap, phase_frac)
    t_back = R.t_next
    t = R.run(max_cycles, until=_locked_or_failed)
    if t is None or R.logic.cal_fail:
        return R, None
    return R, t - t_back


def worst(rows):
    """The row with the largest time (its first item; inf for a run that
    never locked), the first such row on a tie."""
    if not rows:
        raise ValueError("no runs")
    return max(rows, key=lambda x: x[0])


def figures(fig, positions=8, phases=8, gap=2e-6, hold=200, seed=1, seqp=None, stall_lead=0.0):
    """coldstart_us and relock_us, worst over N and positions (and return
    phases for relock), with where each worst case was. Every run that does
    not lock makes its figure inf."""
    cold = []
    relock = []
    for n in NS:
        for i in range(positions):
            p = i / positions
            sd = seed + 1000 * n + i
            L, t = coldstart(fig, n, p, sd, seqp=seqp, stall_lead=stall_lead)
            cold.append((math.inf if t is None else t, n, p))
            if t is None:
                relock.append((math.inf, n, p, math.nan))
                continue
            L.run(hold)
            if not L.logic.lock:
                # the lock flag may drop on a run of equal decisions: the
                # loss is made from lock
                L.run(1000, until=lambda L: L.logic.lock)
            if not L.logic.lock:
                relock.append((math.inf, n, p, math.nan))
                continue
            for j in range(phases):
                ph = (j + 0.5) / phases
                _, tr = relock_from(L, gap, ph)
                relock.append((math.inf if tr is None else tr, n, p, ph))
    wc = worst(cold)
    wr = worst(relock)
    return {
        "coldstart_us": wc[0] * 1e6,
        "coldstart_worst_n": wc[1],
        "coldstart_worst_position": wc[2],
        "coldstart_best_us": min(c[0] for c in cold) * 1e6,
        "coldstart_runs": len(cold),
        "coldstart_unlocked": sum(1 for c in cold if not math.isfinite(c[0])),
        "relock_us": wr[0] * 1e6,
        "relock_worst_n": wr[1],
        "relock_worst_position": wr[2],
        "relock_worst_phase": wr[3],
        "relock_runs": len(relock),
        "relock_unlocked": sum(1 for r in relock if not math.isfinite(r[0])),
    }


def relock_record(fig, n, p, phase, positions=8, gap=2e-6, hold=200, seed=1, max_cycles=4000):
    """One relock of figures(), cycle by cycle: the run at N = n, target
    position p (one of i / positions) and return phase `phase`, with the
    seeds figures() gives it. Returns a list of rows, one a reference
    cycle from the first returning edge until lock rises (or max_cycles):
    (t_us from the return, state, gear, ponly, integral minus its value
    before the loss in fine LSB, fine, up - dn, e_q, the lock detector's
    count and run length, lock, fb minus ref at the edge in ps, fb_step)."""
    i = round(p * positions)
    if n not in NS or not 0 <= i < positions or abs(i / positions - p) > 1e-9:
        raise ValueError(f"N = {n}, position {p}: not a run of figures() with {positions} positions")
    L, t = coldstart(fig, n, p, seed + 1000 * n + i)
    if t is None:
        raise ValueError(f"N = {n}, position {p}: the cold start does not lock")
    L.run(hold)
    if not L.logic.lock:
        L.run(1000, until=lambda L: L.logic.lock)
    integ0 = L.logic.dlf.integ
    R = copy.deepcopy(L)
    R.lose_reference(gap, phase)
    t_back = R.t_next
    rows = []
    for _ in range(max_cycles):
        R.run(1)
        lg, d = R.logic, R.logic.dlf
        rows.append(((R.t_last - t_back) * 1e6, NAMES[lg.state], d.gear, d.ponly,
                     (d.integ - integ0) / (1 << lg.dp.F), d.fine, lg.up - lg.dn, R.e_q,
                     lg.lk.cnt, lg.lk.runlen, lg.lock, R.an.phase_error(R.t_last) * 1e12,
                     lg.fb_step))
        if lg.lock or lg.cal_fail:
            break
    return rows
