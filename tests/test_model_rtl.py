"""model/dlf.py against rtl/damlock_dlf.sv and rtl/damlock_lockdet.sv in
Icarus, cycle by cycle, on fixed-seed random vectors that reach the gears,
the slip aid, both rails, the band hops, cal_fail and the lock count.
Needs iverilog and vvp (the project's CI installs them); the test fails
when they are missing."""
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
        for k in range(run):
            load = int(k == 0 and rng.random() < 0.5) or int(rng.random() < 0.002)
            fb = 1
            if rng.random() < p_slip:
                fb = int(rng.choice([0, 2, 3, 7]))
            out.append((load, int(rng.integers(0, 4)), int(rng.random() < active_p),
                        int(k % 2 if alt else rng.random() < p_early), fb, pb,
                        int(rng.choice([int(rng.integers(0, 1024)), 0, 1023, 40, 990])),
                        *g, int(rng.random() < 0.995), int(rng.random() < rail_p)))
    return out[:n]


def model_lines(vec):
    s, lk = dlf_reset(), LockState()
    lines = []
    for v in vec:
        load, lg, act, e, fb, pb, pf, g0, g1, g2, g3, en, rail = v
        s = dlf_next(s, load, lg, act, e, fb, pb, pf, (g0, g1, g2, g3))
        lk = lock_next(lk, en, rail, e)
        lines.append(f"{s.integ} {s.sd} {s.fine} {s.band} {s.gear} {s.up} {s.dn} {s.rcnt} {s.acc} "
                     f"{s.last_sgn} {s.last_vld} {s.scnt} {s.railcnt} {s.cal_fail} | "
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


# ------------------------------------------------------------ whole logic
sys.path.insert(0, ROOT)
from model.loop import Logic  # noqa: E402

TB_LOGIC = os.path.join(ROOT, "tests", "model_rtl", "tb_logic_vectors.sv")
RTL_ALL = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                 if f.endswith(".sv"))


def logic_vectors(seed, n, so_total, p_burst=0.003):
    """(early, pa, pb) a cycle: fb pulses before and after the falling
    edge. During the first 140 cycles (bias wait and SELFOSC) about
    so_total pulses a cycle, with rare bursts that void the window; then
    mostly one a cycle, with slips, in runs of biased decisions."""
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
            out.append((e, pa, tot - pa))
    return out[:n]


def logic_model_lines(vec, n, **kw):
    lg = Logic(n, kw.pop("k", 106), band_search=False, **kw)
    e_q, count, lines = 0, 0, []
    for e, pa, pb in vec:
        lg.rise(e_q)
        d = lg.dlf
        lines.append(" ".join(str(int(x)) for x in (
            lg.state, d.band, d.fine, d.up, d.dn, d.gear, lg.dco_en, lg.hold, lg.tspc_en,
            lg.sel_tspc, lg.cml_pd, lg.mux_rst_n, lg.msel, lg.stall, lg.bias_en, lg.lock,
            lg.so_fail or d.cal_fail, lg.mode_tspc, lg.c_count)))
        e_q = e
        count += pa
        lg.sample(count)
        count += pb
    return lines


CASES = {
    # name: (seed, SELFOSC pulses a cycle, tb parameters, model keywords)
    "cml_acquire": (11, 2.0, {}, {}),
    "tspc_acquire": (12, 0.4, {}, {}),
    "track_preset": (13, 2.0, {"P_START": 1, "P_PBAND": 40, "P_PFINE": 900},
                     {"start_trk": 1, "pband": 40, "pfine": 900}),
    "start_dco_n16": (14, 2.0, {"P_START": 2, "P_NSEL": 0, "P_MODE": 2},
                      {"start_dco": 1, "mode_ovr": 2}),
    "voids": (15, 2.0, {}, {}),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_logic_matches_rtl(tmp_path, case):
    """The model's Logic (sequencer without the band search, as the RTL
    stands; loop filter; lock detector; fb count synchroniser) against
    rtl/damlock_logic.sv, cycle by cycle."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed for this check"
    seed, so_total, params, kw = CASES[case]
    n = {0: 16, 1: 20}.get(params.get("P_NSEL", 2), 24)
    vec = logic_vectors(seed, 5000, so_total, 0.05 if case == "voids" else 0.003)
    vf = tmp_path / "vec.txt"
    vf.write_text("\n".join(" ".join(str(x) for x in v) for v in vec) + "\n")
    exe = tmp_path / "tb.vvp"
    cmd = [iverilog, "-g2012", "-s", "tb_logic_vectors", "-I", os.path.join(ROOT, "rtl"), "-o", str(exe)]
    cmd += [f"-Ptb_logic_vectors.{k}={v}" for k, v in params.items()]
    subprocess.run(cmd + [TB_LOGIC, *RTL_ALL], check=True, capture_output=True, text=True)
    r = subprocess.run([vvp, "-n", str(exe), f"+vec={vf}"], check=True, capture_output=True, text=True)
    rtl = [ln.strip() for ln in r.stdout.splitlines() if ln.strip() and ln.strip()[0].isdigit()]
    assert len(rtl) == len(vec)
    mod = logic_model_lines(vec, n, **kw)
    for k, (a, b) in enumerate(zip(rtl, mod)):
        assert a == b, f"cycle {k}: rtl {a!r} model {b!r}"
    cols = np.array([[int(x) for x in ln.split()] for ln in rtl])
    reach = {"cml_acquire": (15, 1), "tspc_acquire": (0, 7), "track_preset": (0, 10),
             "start_dco_n16": (0, 10), "voids": (16, 1)}[case]
    assert reach[1] in set(cols[:, reach[0]]), f"column {reach[0]} never reached {reach[1]}"
    assert 2 in set(cols[:, 5]), "gear 10 never reached"
