"""Known-answer tests of benches/model_measure.py (the model bench's
measurements): each answer is tight enough to catch a factor of 2, a
swapped edge or a swapped sign; missing or garbled inputs must fail."""
import math
import os
import sys
import tomllib

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, ".."))
import model_measure as mm  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.figures import check  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------ chain
def chain_edges(n=40, T=0.8e-9, d1=90e-12, d2=270e-12, d3=350e-12):
    """A source with period T; stage 1 toggles on its falling edges (d1
    later), so its rising edges come every 2 T; stage 2 follows stage 1's
    rising edges d2 later; the output follows stage 2's rising edges, every
    second one, d3 later. Total d1 + d2 + d3."""
    rise = np.arange(n) * T + 1e-9
    fall = rise + T / 2
    s1r = fall[::2] + d1
    s1f = fall[1::2] + d1
    s2r = s1r + d2
    s2f = s1f + d2
    out = s2r[::2] + d3
    return rise, fall, s1r, s1f, s2r, s2f, out


def test_chain_known_delay():
    rise, fall, s1r, s1f, s2r, s2f, out = chain_edges()
    r = mm.chain_delay(out, [("s2", s2r), ("s1", s1r), ("src", fall)], t_from=3e-9)
    assert np.allclose(r["total"], 710e-12, atol=1e-15)
    assert np.allclose(r["steps"].mean(axis=0), [350e-12, 270e-12, 90e-12], atol=1e-15)


def test_chain_wrong_polarity_fails():
    rise, fall, s1r, s1f, s2r, s2f, out = chain_edges()
    # the source's rising edges do not trigger stage 1: half a period more
    with pytest.raises(MeasureError, match="polarity"):
        mm.chain_delay(out, [("s2", s2r), ("s1", s1r), ("src", rise)], t_from=3e-9)
    # stage 1's falling edges do not trigger stage 2
    with pytest.raises(MeasureError):
        mm.chain_delay(out, [("s2", s2r), ("s1", s1f), ("src", fall)], t_from=3e-9)


def test_chain_garbled_fails():
    rise, fall, s1r, s1f, s2r, s2f, out = chain_edges()
    with pytest.raises(MeasureError):
        mm.chain_delay(out, [], 0.0)
    with pytest.raises(MeasureError):
        mm.chain_delay(out, [("s1", s1r[:2])], 0.0)
    with pytest.raises(MeasureError):
        mm.chain_delay(out, [("s1", s1r[::-1])], 0.0)
    with pytest.raises(MeasureError):
        mm.chain_delay(out, [("s1", s1r)], t_from=1.0)
    with pytest.raises(MeasureError):
        mm.chain_delay([np.nan], [("s1", s1r)], 0.0)


# ------------------------------------------------------------------ step
def stepped_edges(f0, share, t_eff, tau, t_end=40e-9, dt=1e-12, sign=1):
    """Edges of a clock at f0 whose frequency steps by sign * share at
    t_eff, settling with time constant tau (0: at once)."""
    t = np.arange(0.0, t_end, dt)
    x = np.clip(t - t_eff, 0.0, None)
    rel = np.where(t < t_eff, 0.0, 1.0 - (np.exp(-x / tau) if tau > 0 else 0.0))
    f = f0 * (1.0 + sign * share * rel)
    ph = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * dt)))
    k = np.arange(1, int(ph[-1]))
    return np.interp(k, ph, t)


def test_step_delay_pure():
    f0, p, ts, d = 1.2e9, 0.0248, 10e-9, 1.5e-9
    up = stepped_edges(f0, p, ts + d, 0.0)
    dn = stepped_edges(f0, p, ts + d, 0.0, sign=-1)
    dl, df, rms, sd = mm.step_delay(up, dn, ts, ts + 4e-9, ts + 20e-9)
    assert dl == pytest.approx(1.5e-9, abs=5e-12)
    assert sd < 1e-3
    assert df == pytest.approx(2 * p * f0, rel=1e-3)


def test_step_delay_with_settling_adds_tau():
    f0, p, ts, d, tau = 1.2e9, 0.0248, 10e-9, 0.3e-9, 1.0e-9
    up = stepped_edges(f0, p, ts + d, tau)
    dn = stepped_edges(f0, p, ts + d, tau, sign=-1)
    dl, df, rms, sd = mm.step_delay(up, dn, ts, ts + 9e-9, ts + 25e-9)
    assert dl == pytest.approx(1.3e-9, abs=20e-12)


def test_step_delay_swapped_runs_fail():
    f0, p, ts, d = 1.2e9, 0.0248, 10e-9, 1.5e-9
    up = stepped_edges(f0, p, ts + d, 0.0)
    dn = stepped_edges(f0, p, ts + d, 0.0, sign=-1)
    with pytest.raises(MeasureError, match="not faster"):
        mm.step_delay(dn, up, ts, ts + 4e-9, ts + 20e-9)


def test_step_delay_unsettled_or_mismatched_fails():
    f0, p, ts = 1.2e9, 0.0248, 10e-9
    up = stepped_edges(f0, p, ts + 0.2e-9, 4e-9)
    dn = stepped_edges(f0, p, ts + 0.2e-9, 4e-9, sign=-1)
    with pytest.raises(MeasureError, match="not settled"):
        mm.step_delay(up, dn, ts, ts + 1e-9, ts + 12e-9)
    # a looser tolerance takes it, and says how far from settled it is
    sd = mm.step_delay(up, dn, ts, ts + 1e-9, ts + 12e-9, settle_tol=2.0)[3]
    assert 0.3 < sd < 2.0
    other = stepped_edges(f0 * 1.001, p, ts + 0.2e-9, 0.0, sign=-1)
    with pytest.raises(MeasureError, match="differ before"):
        mm.step_delay(up, other, ts, ts + 4e-9, ts + 20e-9)
    with pytest.raises(MeasureError):
        mm.step_delay(up, dn, ts, ts - 1e-9, ts + 20e-9)


# ------------------------------------------------------------------ drift
def test_drift_correct_known():
    true = np.array([1.0e9, 1.1e9, 1.2e9, 1.3e9])
    # segments: ref, b0, b1, ref, b2, b3, ref; the drift falls 1 % a
    # segment from 1.03 at the first to 0.97 at the last
    drift = 1.03 - 0.01 * np.arange(7)
    ref = 1.25e9
    f = np.array([ref, true[0], true[1], ref, true[2], true[3], ref]) * drift
    out, dev = mm.drift_correct(f, [0, 3, 6])
    assert np.allclose(out, true * drift[-1], rtol=1e-12)
    assert dev == pytest.approx(0.06 / 0.97, rel=1e-9)


def test_drift_correct_garbled_fails():
    f = [1e9, 1.1e9, 1.2e9, 1.0e9]
    with pytest.raises(MeasureError):
        mm.drift_correct(f, [0])
    with pytest.raises(MeasureError):
        mm.drift_correct(f, [1, 3])
    with pytest.raises(MeasureError):
        mm.drift_correct(f, [0, 2])
    with pytest.raises(MeasureError):
        mm.drift_correct([1e9, float("nan"), 1e9], [0, 2])
    with pytest.raises(MeasureError):
        mm.drift_correct([1e9, -1.0, 1e9], [0, 2])


# ------------------------------------------------------------------ detector
def test_flip_bracket_and_delay():
    # flip point at -44 ps: early below, late above
    cyc = [(-60e-12, 1, 0.5e-9), (-30e-12, 0, 0.6e-9), (-46e-12, 1, 0.7e-9),
           (-42e-12, 0, 0.9e-9), (-44.4e-12, 1, 1.5e-9), (-43.8e-12, 0, None)]
    lo, hi = mm.flip_bracket([c[0] for c in cyc], [c[1] for c in cyc])
    assert lo == pytest.approx(-44.4e-12) and hi == pytest.approx(-43.8e-12)
    # the 1.5 ns cycle lies within 1.5 ps of the flip point: left out
    assert mm.decision_delay(cyc, (lo + hi) / 2) == pytest.approx(0.9e-9)
    # unequal values in both orders: the worst is found either way
    assert mm.decision_delay(cyc[::-1], (lo + hi) / 2) == pytest.approx(0.9e-9)


def test_flip_bracket_inverted_and_wrong_sign_fail():
    # early at -40 above late at -50: no clean threshold
    with pytest.raises(MeasureError, match="above late"):
        mm.flip_bracket([-40e-12, -50e-12, -60e-12, -30e-12], [1, 0, 1, 0])
    # within tol: swapped into a bracket
    lo, hi = mm.flip_bracket([-44.2e-12, -44.5e-12], [1, 0], tol=1e-12)
    assert lo < hi
    with pytest.raises(MeasureError):
        mm.flip_bracket([-60e-12, -30e-12], [1, 1])
    with pytest.raises(MeasureError, match="undecided"):
        mm.flip_bracket([-60e-12, -30e-12], [1, "U"])
    # a wrong sign 10 ps below the flip point
    with pytest.raises(MeasureError):
        mm.decision_delay([(-54e-12, 0, 0.5e-9), (-30e-12, 0, 0.6e-9)], -44e-12)
    with pytest.raises(MeasureError, match="no cycle"):
        mm.decision_delay([(-44.5e-12, 1, 0.5e-9)], -44e-12)


def detector_wave(offsets, early_bits, vdd=1.8, T=20e-9, t0=5e-9, dt=5e-12):
    """ref_in rising at t0 + k T, fb rising at ref + offset, ref_clk
    falling 10 ns after ref, early settling to bits[k] 0.6 ns after ref."""
    t = np.arange(0.0, t0 + len(offsets) * T, dt)

    def clock(rises, hi_time):
        v = np.zeros_like(t)
        for r in rises:
            v += np.clip((t - r) / 100e-12 + 0.5, 0, 1) - np.clip((t - r - hi_time) / 100e-12 + 0.5, 0, 1)
        return vdd * v

    ref = t0 + T * np.arange(len(offsets))
    fb = ref + np.array(offsets)
    early = np.zeros_like(t)
    prev = 0
    for k, r in enumerate(ref):
        b = early_bits[k]
        seg = (t >= r) & (t < r + T)
        ramp = np.clip((t[seg] - r - 0.55e-9) / 100e-12, 0, 1)
        early[seg] = vdd * (prev + (b - prev) * ramp)
        prev = b
    early[t < ref[0]] = 0.0
    return {"time": t, "v(ref_in)": clock(ref, T / 2), "v(fb)": clock(fb, 6.6e-9),
            "v(ref_clk)": clock(ref + 0.2e-9, T / 2), "v(early)": early}


def test_detector_cycles_known():
    offs = [0.0, -50e-12, 30e-12, -10e-12]
    bits = [0, 1, 0, 0]
    cyc = mm.detector_cycles(detector_wave(offs, bits), 1.8, 4)
    assert math.isnan(cyc[0][0])
    for (o, b, d), want, wb in zip(cyc[1:], offs[1:], bits[1:]):
        assert o == pytest.approx(want, abs=0.01e-12)
        assert b == wb
    # early rose in cycle 1 and fell in cycle 2, reaching its final band
    # (0.9 or 0.1 of the rail) 0.64 ns after ref_in; held in cycle 3
    assert cyc[1][2] == pytest.approx(0.64e-9, abs=5e-12)
    assert cyc[2][2] == pytest.approx(0.64e-9, abs=5e-12)
    assert cyc[3][2] is None
    with pytest.raises(MeasureError):
        mm.detector_cycles(detector_wave(offs, bits), 1.8, 5)


# ------------------------------------------------------------------ figures file
def test_values_to_toml_known():
    corner, head, vals, notes = mm.read_values(os.path.join(CASES, "model_values.txt"))
    text = mm.figures_toml(corner, head, vals, notes)
    raw = tomllib.loads(text)
    fig = check(raw, "case")
    assert fig.corner == "tt"
    assert fig.f_ref == 50e6
    assert fig.f_fine0[0] == pytest.approx(5.62e8) and fig.f_fine1023[63] == pytest.approx(1.667e9)
    assert list(fig.prop_step) == pytest.approx([124e-6, 1.24e-3, 1.24e-2, 2.48e-2])
    assert fig.det_offset == pytest.approx(-44.2e-12)
    assert fig.det_delay == pytest.approx(0.63e-9)
    assert fig.div_delay == pytest.approx(1.005e-9)
    assert fig.ctrl_delay == pytest.approx(2.1e-9)
    assert fig.k_q26 == 106
    assert fig.f_osc == pytest.approx(1.2176e9)
    # every figure carries its note
    assert "# run sweep_f0" in text and "# run selfosc" in text


def _values_lines():
    with open(os.path.join(CASES, "model_values.txt")) as f:
        return f.read().splitlines()


@pytest.mark.parametrize("edit", ["drop_key", "drop_note", "garble", "short", "twice", "unknown", "nan", "k"])
def test_values_garbled_fail(tmp_path, edit):
    lines = _values_lines()
    if edit == "drop_key":
        lines = [ln for ln in lines if not ln.startswith("delay_s ")]
    elif edit == "drop_note":
        lines = [ln for ln in lines if not ln.startswith("note f_osc_hz")]
    elif edit == "garble":
        lines = [ln.replace("5.0e7", "5.0e7x") if ln.startswith("f_ref_hz") else ln for ln in lines]
    elif edit == "short":
        lines = [" ".join(ln.split()[:-1]) if ln.startswith("prop_step") else ln for ln in lines]
    elif edit == "twice":
        lines = lines + [ln for ln in lines if ln.startswith("offset_s ")]
    elif edit == "unknown":
        lines = lines + ["gain 3"]
    elif edit == "nan":
        lines = [("f_osc_hz nan" if ln.startswith("f_osc_hz") else ln) for ln in lines]
    elif edit == "k":
        lines = [("k_q26 106.5" if ln.startswith("k_q26") else ln) for ln in lines]
    p = tmp_path / "v.txt"
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        mm.read_values(str(p))
    assert mm.main(["toml", str(p), str(tmp_path / "f.toml")]) == 1
    assert not (tmp_path / "f.toml").exists()


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        mm.read_values(str(tmp_path / "none.txt"))


# ------------------------------------------------------------------ command line
def test_cli_chain_on_a_wave(tmp_path):
    # a 1 GHz source (v(s)), a buffer 100 ps later (v(b)), the output
    # a divide-by-two of the buffer's rising edges 200 ps later (v(o))
    dt = 1e-12
    t = np.arange(0.0, 20e-9, dt)
    ph = (t * 1e9) % 1.0
    s = np.where(ph < 0.5, 1.8, 0.0)
    b = np.interp(t - 100e-12, t, s, left=0.0)
    ob = ((t - 300e-12) * 0.5e9) % 1.0
    o = np.where((t >= 300e-12) & (ob < 0.5), 1.8, 0.0)
    p = tmp_path / "w.txt"
    with open(p, "w") as f:
        f.write("time v(s) v(b) v(o)\n")
        for row in zip(t[::5], s[::5], b[::5], o[::5]):
            f.write(" ".join(repr(float(x)) for x in row) + "\n")
    out = []
    import contextlib
    import io
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = mm.main(["chain", str(p), "--vdd", "1.8", "--out", "v(o)", "rise", "--from", "3e-9",
                      "--stage", "v(b)", "rise", "--stage", "v(s)", "rise"])
    assert rc == 0
    out = [float(x) for x in buf.getvalue().split()]
    assert out[0] == pytest.approx(300e-12, abs=6e-12)
    assert mm.main(["chain", str(tmp_path / "none.txt"), "--vdd", "1.8", "--out", "v(o)", "rise",
                    "--stage", "v(b)", "rise"]) == 1
