"""The model against the RTL in Icarus, cycle by cycle, on fixed-seed
vectors. model/dlf.py against rtl/damlock_dlf.sv and damlock_lockdet.sv:
the gears, the relock's regear and shift count, the phase-only relock, the
slip aid, both rails, the band hops, cal_fail and the lock count.
model/loop.py's Logic against rtl/damlock_logic.sv: the sequencer (and
RUN written 0 and 1 in TRACK), the band search (its binary steps,
neighbour, both end bands, voids), the loss-of-reference timers and flags,
holdover and relocks (losses in TRACK, ACQUIRE, HOLD, QUALIFY, REALIGN).
Needs iverilog and vvp (the project's CI installs them); the test fails
when they are missing."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model.dlf import LockState, dlf_next, dlf_reset, lock_next  # noqa: E402

TB = os.path.join(ROOT, "tests", "model_rtl", "tb_dlf_vectors.sv")
RTL = [os.path.join(ROOT, "rtl", f) for f in ("damlock_dlf.sv", "damlock_lockdet.sv")]


def vectors(seed, n):
    """Stimuli in runs of a few hundred cycles, each with its own bias of
    e_q, rate of slips, steps and loads."""
    rng = np.random.default_rng(seed)
    out = []
    g = [0x44, 0x74, 0x94, 0xB4]
    while len(out) < n:
        run = int(rng.integers(20, 400))
        p_early = float(rng.choice([0.5, 0.5, 0.1, 0.9, 0.0, 1.0]))
        p_slip = float(rng.choice([0.0, 0.0, 0.01, 0.1]))
        if rng.random() < 0.3:
            g = [int(x) for x in rng.integers(0, 256, 4)]
        if rng.random() < 0.2:
            g = [0x44, 0x74, 0x94, 0xFF]          # slip step 15 << 15, times R, times 6: wraps 22 bits
        active_p = float(rng.choice([1.0, 1.0, 0.9]))
        pb = int(rng.choice([int(rng.integers(0, 64)), 0, 63, 1, 62]))
        rail_p = float(rng.choice([0.0, 0.0, 0.05]))
        alt = rng.random() < 0.2          # alternating decisions: the lock count completes
        p_rg = float(rng.choice([0.0, 0.0, 0.0, 0.02]))    # relock regear, now and then
        rg = int(rng.integers(2, 4))
        # a relock after tracking: loaded in gear 00, active with no slip,
        # then a regear halfway (the phase-only relock's gears 10 and 01)
        trk_run = rng.random() < 0.15
        for k in range(run):
            load = int(k == 0 and rng.random() < 0.5) or int(rng.random() < 0.002)
            fb = 1
            if rng.random() < p_slip and not trk_run:
                fb = int(rng.choice([0, 2, 3, 7]))
            v = (load, int(rng.integers(0, 4)), int(rng.random() < active_p),
                 int(k % 2 if alt else rng.random() < p_early), fb, pb,
                 int(rng.choice([int(rng.integers(0, 1024)), 0, 1023, 40, 990])),
                 *g, int(rng.random() < 0.995), int(rng.random() < rail_p),
                 int(k == 0 and rng.random() < 0.3) or int(rng.random() < p_rg), rg)
            if trk_run:
                v = (int(k == 0), 0, 1, *v[3:6], 512, *v[7:13], int(k == run // 2), 2)
            out.append(v)
    return out[:n]


def model_lines(vec):
    s, lk = dlf_reset(), LockState()
    lines = []
    for v in vec:
        load, lg, act, e, fb, pb, pf, g0, g1, g2, g3, en, rail, rgr, rgg = v
        s = dlf_next(s, load, lg, act, e, fb, pb, pf, (g0, g1, g2, g3), regear=rgr, rg_gear=rgg)
        lk = lock_next(lk, en, rail, e)
        lines.append(f"{s.integ} {s.sd} {s.fine} {s.band} {s.gear} {s.up} {s.dn} {s.rcnt} {s.acc} "
                     f"{s.last_sgn} {s.last_vld} {s.scnt} {s.railcnt} {s.cal_fail} {s.quick} {s.trk} {s.ponly} {s.seg} | "
                     f"{lk.last} {lk.runlen} {lk.cnt} {lk.lock}")
    return lines


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_dlf_matches_rtl(tmp_path, seed):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed for this check"
    vec = vectors(seed, 6000)
    vf = tmp_path / "vec.txt"
    vf.write_text("\n".join(" ".join(str(x) for x in v) for v in vec) + "\n")
    exe = tmp_path / "tb.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "tb_dlf_vectors", "-o", str(exe), TB, *RTL],
                   check=True, capture_output=True, text=True)
    r = subprocess.run([vvp, "-n", str(exe), f"+vec={vf}"], check=True, capture_output=True, text=True)
    rtl = [ln.strip() for ln in r.stdout.splitlines() if "|" in ln]
    assert len(rtl) == len(vec)
    mod = model_lines(vec)
    for k, (a, b) in enumerate(zip(rtl, mod)):
        assert a == b, f"cycle {k}: rtl {a!r} model {b!r} (vector {vec[k]})"
    # the vectors reached what they are meant to
    bands = {int(ln.split()[3]) for ln in rtl}
    assert any(int(ln.split()[13]) for ln in rtl), "no cal_fail reached"
    assert any(int(ln.split()[0]) == (1 << 20) - 1 for ln in rtl), "upper rail not reached"
    assert any(int(ln.split()[0]) == 0 for ln in rtl), "lower rail not reached"
    assert any(int(ln.split()[-1]) for ln in rtl), "lock not reached"
    assert len(bands) > 5
    assert any(int(ln.split()[14]) for ln in rtl), "quick (relock counts) never set"
    assert any(int(ln.split()[16]) and int(ln.split()[4]) in (1, 2) for ln in rtl), \
        "ponly (phase-only relock) never set in gear 10 or 01"


# ------------------------------------------------------------ whole logic
sys.path.insert(0, ROOT)
from model.loop import Logic  # noqa: E402

TB_LOGIC = os.path.join(ROOT, "tests", "model_rtl", "tb_logic_vectors.sv")
RTL_ALL = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                 if f.endswith(".sv"))


def logic_vectors(seed, n, so_total, p_burst=0.003):
    """(early, pa, pb, nq, gap, gfb, gq) a cycle: fb pulses before and
    after the falling edge, no clk_q, no gap. During the first 140 cycles
    (bias wait and SELFOSC) about so_total pulses a cycle, with rare bursts
    that void the window; then mostly one a cycle, with slips, in runs of
    biased decisions."""
    rng = np.random.default_rng(seed)
    out = []
    while len(out) < n:
        run = int(rng.integers(10, 300))
        p_early = float(rng.choice([0.5, 0.5, 0.2, 0.8, 0.0, 1.0]))
        alt = rng.random() < 0.7
        blk = int(rng.choice([1, 1, 2, 4, 4, 8]))     # decisions alternate in blocks of blk
        side = rng.random() < 0.5                     # fb's edge after (1) or before the ref edge
        if not alt:
            run = min(run, 60)
        p_slip = float(rng.choice([0.0, 0.0, 0.0, 0.002, 0.03]))
        for k in range(run):
            if len(out) < 140:
                tot = int(rng.poisson(so_total)) if rng.random() >= p_burst else int(rng.integers(6, 9))
            else:
                tot = 1 if rng.random() >= p_slip else int(rng.choice([0, 2, 3, 8]))
            tot = min(tot, 8)
            pa = int(rng.integers(0, tot + 1)) if len(out) < 140 else (tot if side else 0)
            e = (k // blk) % 2 if alt else int(rng.random() < p_early)
            out.append((e, pa, tot - pa, 0, 0, 0, 0))
    return out[:n]


def loop_vectors(seed, n, rate, gaps=None, nq=6, so_total=2.0):
    """Vectors for the band search and the loss of reference: fb at a
    rate of `rate(k, rng)` pulses a cycle after SELFOSC (a fractional
    accumulator; rare slips), nq clk_q pulses every cycle (the logic gates
    them until REALIGN), and at each cycle k of `gaps` (a dict) a loss of
    reference of (gap ns, fb pulses, clk_q pulses) after it."""
    rng = np.random.default_rng(seed)
    out = []
    acc = 0.37
    while len(out) < n:
        run = int(rng.integers(10, 300))
        alt = rng.random() < 0.8
        blk = int(rng.choice([1, 1, 2, 4, 4, 8]))
        p_early = float(rng.choice([0.5, 0.2, 0.8]))
        side = rng.random() < 0.5
        p_slip = float(rng.choice([0.0, 0.0, 0.0, 0.002, 0.02]))
        for j in range(run):
            k = len(out)
            if k < 140:
                acc += so_total
                tot = int(acc)
                acc -= tot
                pa = tot // 2
            else:
                acc += rate(k, rng)
                tot = int(acc)
                acc -= tot
                if rng.random() < p_slip:
                    tot = int(rng.choice([0, 2, 3, 8]))
                tot = min(tot, 8)
                pa = tot if side else 0
            e = (j // blk) % 2 if alt else int(rng.random() < p_early)
            g = (gaps or {}).get(k, (0, 0, 0))
            out.append((e, pa, tot - pa, nq, *g))
            if len(out) >= n:
                break
    return out


def logic_model_lines(vec, n, runs=None, **kw):
    """The model's output lines; runs {"run0": K, "run1": K}: RUN written
    in vector cycle K, taken by the register at the next rising edge."""
    lg = Logic(n, kw.pop("k", 106), **kw)
    e_q, count, lines = 0, 0, []
    at = {k + 1: int(name == "run1") for name, k in (runs or {}).items()}
    for i, (e, pa, pb, nq, gap, gfb, gq) in enumerate(vec):
        lg.rise(e_q)
        if i in at:
            lg.run = at[i]
        d = lg.dlf
        lines.append(" ".join(str(int(x)) for x in (
            lg.state, d.band, lg.dco_codes()[1], lg.up, lg.dn, d.gear, lg.dco_en, lg.hold, lg.tspc_en,
            lg.sel_tspc, lg.cml_pd, lg.mux_rst_n, lg.msel, lg.stall, lg.bias_en, lg.lock,
            lg.cal_fail, lg.mode_tspc, lg.c_count, lg.lor, lg.lor2)))
        e_q = e
        count += pa
        lg.sample(count)
        count += pb + gfb
        lg.interval(pa + pb + gfb, nq + gq)
    return lines


def _rate_steps(levels):
    """fb's rate a cycle: levels[i] for the i-th stretch of 100 cycles
    after SELFOSC, the last level from then on."""
    def rate(k, rng):
        i = (k - 140) // 100
        return levels[min(i, len(levels) - 1)]
    return rate


RUN0_AT = 2000                  # a cycle in lock for run0_locked's vectors (lock 1978 to 2069)
GAP = (2000, 100, 600)          # 2 us: fb at 50 MHz, clk_q at 300 MHz go on
CASES = {
    # name: (vectors, tb parameters, model keywords, what must be reached)
    "cml_acquire": (lambda: logic_vectors(11, 5000, 2.0), {}, {}, {"state": 10}),
    "tspc_acquire": (lambda: logic_vectors(12, 5000, 0.4), {}, {}, {"state": 7}),
    "track_preset": (lambda: logic_vectors(13, 5000, 2.0), {"P_START": 1, "P_PBAND": 40, "P_PFINE": 900},
                     {"start_trk": 1, "pband": 40, "pfine": 900}, {"state": 10}),
    "start_dco_n16": (lambda: logic_vectors(14, 5000, 2.0), {"P_START": 2, "P_NSEL": 0, "P_MODE": 2},
                      {"start_dco": 1, "mode_ovr": 2}, {"state": 10}),
    "voids": (lambda: logic_vectors(15, 5000, 2.0, 0.05), {}, {}, {"cal_fail": 1}),
    # band search: rates that keep and clear bits, the neighbour step, voids
    "band_search": (lambda: loop_vectors(21, 5000, lambda k, rng: 1.0 + 0.04 * math.sin(k / 37.0)
                                         + 0.01 * rng.standard_normal(), {2400: GAP, 3300: GAP}),
                    {}, {}, {"state": 12}),
    "band_end_hi": (lambda: loop_vectors(22, 2000, _rate_steps([0.97])), {}, {},
                    {"band": 63, "cal_fail": 1}),
    "band_end_lo": (lambda: loop_vectors(23, 2000, _rate_steps([1.05] * 7 + [0.99])), {}, {},
                    {"band": 0}),
    "band_gaps": (lambda: loop_vectors(24, 2500, _rate_steps([0.99, 1.01]),
                                       {30: (300, 40, 0), 100: (300, 30, 0), 200: (100, 9, 0),
                                        500: (60, 4, 0), 700: (2000, 100, 0)}),
                  {}, {}, {"state": 9}),
    # relock: REALIGN and ACQUIRE at the presets, losses in TRACK, ACQUIRE,
    # HOLD and QUALIFY (a second loss sets lor2)
    "relock": (lambda: loop_vectors(25, 5000, lambda k, rng: 1.0,
                                    {900: GAP, 1700: GAP, 1705: GAP, 1720: GAP, 2600: GAP,
                                     3400: (60, 3, 18), 4200: GAP}),
               {"P_START": 4}, {"start_acq": 1}, {"state": 12, "lor2": 1}),
    "relock_n16": (lambda: loop_vectors(26, 4000, lambda k, rng: 1.0, {1500: GAP, 2800: GAP}, nq=4),
                   {"P_START": 4, "P_NSEL": 0}, {"start_acq": 1}, {"state": 13}),
    "relock_n20": (lambda: loop_vectors(27, 3000, lambda k, rng: 1.0, {1200: GAP, 2000: (40, 2, 9), 2600: (20, 1, 4), 2700: (20, 1, 5)},
                                        nq=5),
                   {"P_START": 4, "P_NSEL": 1}, {"start_acq": 1}, {"state": 13}),
    # RUN written 0 in TRACK while locked, then 1 again (lock falls with
    # the state's leaving TRACK; the sequence starts over)
    "run0_locked": (lambda: logic_vectors(19, 3000, 2.0), {"P_START": 1, "P_PBAND": 40, "P_PFINE": 900},
                    {"start_trk": 1, "pband": 40, "pfine": 900}, {"state": 1, "lock": 1},
                    {"run0": RUN0_AT, "run1": RUN0_AT + 40}),
}
COLS = ["state", "band", "fine", "up", "dn", "gear", "dco_en", "hold", "tspc_en", "sel_tspc",
        "cml_pd", "mux_rst_n", "msel", "stall", "bias_en", "lock", "cal_fail", "mode_tspc", "C",
        "lor", "lor2"]


@pytest.mark.parametrize("case", list(CASES))
def test_logic_matches_rtl(tmp_path, case):
    """The model's Logic (sequencer, band search, loop filter, lock
    detector, fb count synchroniser, loss-of-reference timers and flags)
    against rtl/damlock_logic.sv, cycle by cycle."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed for this check"
    make, params, kw, reach, *rest = CASES[case]
    runs = rest[0] if rest else {}
    n = {0: 16, 1: 20}.get(params.get("P_NSEL", 2), 24)
    vec = make()
    vf = tmp_path / "vec.txt"
    vf.write_text("\n".join(" ".join(str(x) for x in v) for v in vec) + "\n")
    exe = tmp_path / "tb.vvp"
    cmd = [iverilog, "-g2012", "-s", "tb_logic_vectors", "-I", os.path.join(ROOT, "rtl"), "-o", str(exe)]
    cmd += [f"-Ptb_logic_vectors.{k}={v}" for k, v in params.items()]
    subprocess.run(cmd + [TB_LOGIC, *RTL_ALL], check=True, capture_output=True, text=True)
    r = subprocess.run([vvp, "-n", str(exe), f"+vec={vf}", *(f"+{k}={v}" for k, v in runs.items())],
                       check=True, capture_output=True, text=True)
    rtl = [ln.strip() for ln in r.stdout.splitlines() if ln.strip() and ln.strip()[0].isdigit()]
    assert len(rtl) == len(vec)
    mod = logic_model_lines(vec, n, runs, **kw)
    for k, (a, b) in enumerate(zip(rtl, mod)):
        assert a == b, f"cycle {k}: rtl {a!r} model {b!r}"
    cols = np.array([[int(x) for x in ln.split()] for ln in rtl])
    for name, v in reach.items():
        assert v in set(cols[:, COLS.index(name)]), f"{name} never reached {v}"
    if "run0" in runs:
        # the edge that takes the state from TRACK to IDLE takes lock down too
        st, lk = cols[:, COLS.index("state")], cols[:, COLS.index("lock")]
        k = next(i for i in range(runs["run0"], len(st)) if st[i] == 0)
        assert st[k - 1] == 10 and lk[k - 1] == 1, "not locked in TRACK when RUN was written 0"
        assert lk[k] == 0, "lock still 1 in IDLE"
    if case in ("cml_acquire", "track_preset", "start_dco_n16", "band_search", "relock",
                "relock_n16", "relock_n20"):
        assert 2 in set(cols[:, 5]), "gear 10 never reached"
