"""Known-answer tests of benches/measure.py: each signal has an answer
tight enough to catch a factor of 2, a swapped edge or a swapped sign."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def square(f, duty, t_end, dt=1e-12, delay=0.0, lo=0.0, hi=1.8, edge=20e-12):
    """A trapezoidal clock sampled every dt: frequency f, duty in 0..1."""
    t = np.arange(0.0, t_end, dt)
    ph = ((t - delay) * f) % 1.0
    T = 1.0 / f
    x = ph * T
    v = np.where(x < edge, x / edge, np.where(x < duty * T, 1.0,
                 np.where(x < duty * T + edge, 1.0 - (x - duty * T) / edge, 0.0)))
    return t, lo + (hi - lo) * v


def write(tmp_path, name, header, rows):
    p = tmp_path / name
    with open(p, "w") as f:
        f.write(" ".join(header) + "\n")
        for r in rows:
            f.write(" ".join(repr(float(x)) for x in r) + "\n")
    return str(p)


# ------------------------------------------------------------- reading
def test_read_case_file():
    cols = m.read_wrdata(os.path.join(CASES, "wrdata_small.txt"))
    assert list(cols["time"]) == [0.0, 1e-9, 2e-9]
    assert list(m.column(cols, "V(A)")) == [0.0, 0.9, 1.8]


@pytest.mark.parametrize("name", ["missing.txt"])
def test_missing_file_fails(tmp_path, name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / name))


def test_garbled_files_fail(tmp_path):
    bad = {
        "empty.txt": "",
        "noheader.txt": "0 1\n1e-9 2\n",
        "short.txt": "time v(a)\n0 1\n1e-9\n",
        "text.txt": "time v(a)\n0 1\n1e-9 oops\n",
        "one.txt": "time v(a)\n0 1\n",
        "nan.txt": "time v(a)\n0 1\n1e-9 nan\n",
        "back.txt": "time v(a)\n1e-9 1\n0 1\n",
    }
    for name, text in bad.items():
        p = tmp_path / name
        p.write_text(text)
        with pytest.raises(m.MeasureError):
            m.read_wrdata(str(p))


def test_missing_column_fails():
    cols = m.read_wrdata(os.path.join(CASES, "wrdata_small.txt"))
    with pytest.raises(m.MeasureError):
        m.column(cols, "v(nothere)")


# ------------------------------------------------------------- edges
def test_frequency_known():
    t, v = square(1.2e9, 0.5, 20e-9)
    f = m.frequency(m.crossings(t, v, 0.9, "rise"))
    assert f == pytest.approx(1.2e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    t, v = square(1e9, 0.3, 5e-9, delay=0.1e-9)
    r = m.crossings(t, v, 0.9, "rise")
    f = m.crossings(t, v, 0.9, "fall")
    # rising edge mid-ramp at 0.1 ns + 10 ps; the fall 0.3 ns later
    assert r[0] == pytest.approx(0.11e-9, abs=1e-12)
    assert f[0] == pytest.approx(0.41e-9, abs=1e-12)


def test_duty_known_and_not_inverted():
    t, v = square(1e9, 0.3, 20e-9)
    d = m.duty_pct(m.crossings(t, v, 0.9, "rise"), m.crossings(t, v, 0.9, "fall"))
    assert d == pytest.approx(30.0, abs=0.1)


def test_differential_frequency_via_cli(tmp_path):
    t, vp = square(0.8e9, 0.5, 10e-9)
    vn = 1.8 - vp
    p = write(tmp_path, "w.txt", ["time", "v(p)", "v(n)"], zip(t[::5], vp[::5], vn[::5]))
    cols = m.read_wrdata(p)
    e = m.crossings(cols["time"], m.column(cols, "v(p)") - m.column(cols, "v(n)"), 0.0)
    assert m.frequency(e) == pytest.approx(0.8e9, rel=1e-3)
    assert m.main(["freq", p, "--col", "v(p)", "--col2", "v(n)"]) == 0


def test_cli_fails_on_garbled(tmp_path):
    p = tmp_path / "g.txt"
    p.write_text("time v(p)\n0 x\n")
    assert m.main(["freq", str(p), "--col", "v(p)", "--level", "0.9"]) == 1
    assert m.main(["freq", str(tmp_path / "none.txt"), "--col", "v(p)", "--level", "0.9"]) == 1


def test_too_few_edges_fail():
    t, v = square(1e8, 0.5, 15e-9)
    with pytest.raises(m.MeasureError):
        m.frequency(m.crossings(t, v, 0.9))


def test_periods_within_coincident_edges():
    """A clock of 885.0 ps divided exactly by 12, with every fb edge within
    0.2 ps of a clk edge, alternately before and after it: the edge count in
    [fb_k, fb_k+1) reads 13 and 11, the periods read 12."""
    T = 885.0e-12
    clk = 1e-9 + np.arange(0, 12 * 10 + 2) * T
    fb = np.array([clk[12 * k] + (0.2e-12 if k % 2 else -0.2e-12) for k in range(1, 11)])
    counted = [m.count_edges(clk, a, b) for a, b in zip(fb[:-1], fb[1:])]
    assert 13 in counted and 11 in counted  # the count the bench used to take
    n = m.periods_within(clk, fb)
    assert len(n) == 9
    assert np.all(np.abs(n - 12.0) < 1e-3)


def test_periods_within_catches_a_wrong_ratio():
    """fb from a chain that divides by 6 or by 24 reads 6 or 24, not 12;
    one period that swallowed a clk cycle reads 13 there alone."""
    T = 885.0e-12
    clk = np.arange(0, 400) * T
    assert np.allclose(m.periods_within(clk, clk[5:300:6]), 6.0)
    assert np.allclose(m.periods_within(clk, clk[5:300:24]), 24.0)
    fb = np.concatenate([clk[0:49:12], clk[61:200:12]])
    n = m.periods_within(clk, fb)
    assert np.allclose(n, [12, 12, 12, 12, 13] + [12] * (len(n) - 5))


def test_periods_within_fails_on_bad_input():
    clk = np.arange(0, 100) * 1e-9
    with pytest.raises(m.MeasureError):
        m.periods_within(clk, [5e-9])            # one fb edge
    with pytest.raises(m.MeasureError):
        m.periods_within(clk, [5e-9, 150e-9])    # clk stops before fb
    with pytest.raises(m.MeasureError):
        m.periods_within(clk[::-1], [5e-9, 50e-9])  # garbled order


def test_count_edges_window():
    edges = np.arange(0, 100) * 1e-9
    assert m.count_edges(edges, 10e-9, 20e-9) == 10
    with pytest.raises(m.MeasureError):
        m.count_edges(edges, 20e-9, 10e-9)


# ------------------------------------------------------------- loop figures
def test_phase_pp_known_and_signed():
    ref = np.arange(30) * 20e-9
    # fb lags by 10 ps, except one cycle at -30 ps: spread 40 ps
    fb = ref + 10e-12
    fb[-5] = ref[-5] - 30e-12
    errs = m.phase_errors(ref, fb, 20)
    assert errs[-5] == pytest.approx(-30e-12)
    assert errs[0] == pytest.approx(10e-12)
    assert m.phase_pp(ref, fb, 20) == pytest.approx(40e-12)


def test_phase_pp_fails_without_fb_near_ref():
    ref = np.arange(30) * 20e-9
    fb = ref[:-1] + 10e-12  # the last ref edge has no fb edge
    with pytest.raises(m.MeasureError):
        m.phase_pp(ref, fb, 20)


def test_phase_rms_known():
    ref = np.arange(30) * 20e-9
    # the last 20 errors alternate +15 and -5 ps: mean +5, rms about it 10 ps
    # (the rms about zero would be 11.2, the spread 20)
    fb = ref + np.where(np.arange(30) % 2 == 0, 15e-12, -5e-12)
    assert m.phase_rms(ref, fb, 20) == pytest.approx(10e-12, rel=1e-6)
    # 10 ps with one cycle at -30 ps: mean 8, rms sqrt((19 * 2^2 + 38^2) / 20) = sqrt(76)
    fb = ref + 10e-12
    fb[-5] = ref[-5] - 30e-12
    assert m.phase_rms(ref, fb, 20) == pytest.approx(np.sqrt(76.0) * 1e-12, rel=1e-6)
    # only the last 20 cycles count: an error before them changes nothing
    fb[2] = ref[2] + 500e-12
    assert m.phase_rms(ref, fb, 20) == pytest.approx(np.sqrt(76.0) * 1e-12, rel=1e-6)
    # a constant error has no rms, whatever its sign
    assert m.phase_rms(ref, ref - 40e-12, 20) == pytest.approx(0.0, abs=1e-18)


def test_phase_rms_fails_on_missing_edges():
    ref = np.arange(30) * 20e-9
    with pytest.raises(m.MeasureError):          # the last ref edge has no fb edge
        m.phase_rms(ref, ref[:-1] + 10e-12, 20)
    with pytest.raises(m.MeasureError):          # fewer than 21 ref edges
        m.phase_rms(ref[:15], ref[:15] + 10e-12, 20)


def test_phase_rms_cli(tmp_path, capsys):
    tref = 20e-9
    ref = 2e-9 + np.arange(26) * tref
    fbe = ref + np.where(np.arange(26) % 2 == 0, 15e-12, -5e-12)
    t = np.arange(0.0, ref[-1] + 12e-9, 5e-12)

    def clk(edges):
        v = np.zeros_like(t)
        for e in edges:
            v += np.clip((t - e) / 20e-12 + 0.5, 0, 1) - np.clip((t - e - 10e-9) / 20e-12 + 0.5, 0, 1)
        return 1.8 * v
    p = write(tmp_path, "r.txt", ["time", "v(ref_in)", "v(fb)"], zip(t, clk(ref), clk(fbe)))
    args = ["--ref", "v(ref_in)", "--ref-level", "0.9", "--col", "v(fb)", "--level", "0.9"]
    assert m.main(["phase_rms", p] + args) == 0
    assert float(capsys.readouterr().out.strip()) == pytest.approx(10e-12, abs=0.05e-12)
    # a missing column, a missing reference and a garbled file fail
    assert m.main(["phase_rms", p, "--ref", "v(ref_in)", "--ref-level", "0.9", "--col", "v(nope)",
                   "--level", "0.9"]) == 1
    assert m.main(["phase_rms", p, "--col", "v(fb)", "--level", "0.9"]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(ref_in) v(fb)\n0 0 0\n1e-9 0.5\n")
    assert m.main(["phase_rms", str(bad)] + args) == 1


def test_ratio_known():
    ref = np.arange(30) * 20e-9 + 1e-9
    dco = np.arange(0, 30 * 24 + 10) * (20e-9 / 24)
    assert m.ratio(ref, dco, 20) == pytest.approx(24.0, abs=1e-6)
    dco12 = np.arange(0, 30 * 12 + 10) * (20e-9 / 12)
    assert m.ratio(ref, dco12, 20) == pytest.approx(12.0, abs=1e-6)


def test_ratio_fails_when_dco_does_not_span():
    ref = np.arange(30) * 20e-9
    dco = np.arange(0, 200) * (20e-9 / 24)  # stops at 8.3 ns x 20
    with pytest.raises(m.MeasureError):
        m.ratio(ref, dco, 20)


def test_mean_between_known():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, 2e-3, 4e-3)
    assert m.mean_between(t, v, 0, 10e-9) == pytest.approx(3e-3, rel=1e-2)
    assert m.mean_between(t, v, 6e-9, 9e-9) == pytest.approx(4e-3)
    with pytest.raises(m.MeasureError):
        m.mean_between(t, v, 5e-9, 20e-9)


def test_worst_picks_farthest_in_both_orders():
    assert m.worst_from([49.0, 53.0], 50) == 53.0
    assert m.worst_from([53.0, 49.0], 50) == 53.0
    assert m.worst_from([47.0, 51.0], 50) == 47.0
    assert m.worst_from([51.0, 47.0], 50) == 47.0
    with pytest.raises(m.MeasureError):
        m.worst_from([], 50)
    with pytest.raises(m.MeasureError):
        m.worst_from([float("nan")], 50)


def test_overlap_and_step_known():
    # two bands, centres 1.00 and 1.03 GHz, each 6 % wide
    lows = [0.97, 1.00]
    highs = [1.03, 1.06]
    # overlap highs[0]-lows[1] = 0.03 over a centre step of 0.03: 100 %
    assert m.overlap_pct(lows, highs) == pytest.approx(100.0)
    assert m.max_step_pct(lows, highs) == pytest.approx(3.0)
    # the smaller of two overlaps, in both orders of the bands' gaps
    assert m.overlap_pct([1.0, 1.1, 1.2], [1.15, 1.22, 1.3]) == pytest.approx(
        min(0.05 / 0.085, 0.02 / 0.09) * 100)
    assert m.overlap_pct([1.0, 1.1, 1.2], [1.12, 1.25, 1.3]) == pytest.approx(
        min(0.02 / 0.115, 0.05 / 0.075) * 100)
    # a gap between bands is a negative overlap, not zero
    assert m.overlap_pct([1.0, 1.2], [1.1, 1.3]) < 0
    with pytest.raises(m.MeasureError):
        m.overlap_pct([1.0], [1.1])
    with pytest.raises(m.MeasureError):
        m.overlap_pct([1.2, 1.0], [1.3, 1.1])


def test_drift_pct_known_and_either_order():
    # 1.17 GHz cold, 1.23 GHz hot, 1.20 GHz at the run's temperature: 5 %
    assert m.drift_pct(1.17e9, 1.23e9, 1.2e9) == pytest.approx(5.0)
    assert m.drift_pct(1.23e9, 1.17e9, 1.2e9) == pytest.approx(5.0)
    # the share is of the reference, not of either end: a factor of 2 in
    # the reference halves the figure
    assert m.drift_pct(1.17e9, 1.23e9, 2.4e9) == pytest.approx(2.5)
    # the RV-10 figures at tt (0.966 and 1.492 GHz, 1.196 at 25 C): 44 %
    assert m.drift_pct(0.966e9, 1.492e9, 1.196e9) == pytest.approx(43.98, abs=0.01)
    assert m.drift_pct(1.2e9, 1.2e9, 1.2e9) == 0.0


@pytest.mark.parametrize("vals", [
    (0.0, 1.2e9, 1.2e9), (1.2e9, -1.0, 1.2e9), (1.2e9, 1.2e9, 0.0),
    (float("nan"), 1.2e9, 1.2e9), (1.2e9, float("inf"), 1.2e9),
    ("x", 1.2e9, 1.2e9), (None, 1.2e9, 1.2e9)])
def test_drift_pct_fails_on_bad_input(vals):
    with pytest.raises(m.MeasureError):
        m.drift_pct(*vals)


def test_drift_cli(capsys):
    assert m.main(["drift", "--values", "1.17e9", "1.23e9", "1.2e9"]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(5.0)
    # two values, four values, or a garbled one: exit 1, nothing printed
    for bad in (["1.17e9", "1.23e9"], ["1", "2", "3", "4"], ["1.17e9", "abc", "1.2e9"]):
        assert m.main(["drift", "--values", *bad]) == 1
        assert capsys.readouterr().out == ""
    assert m.main(["drift"]) == 1


# ------------------------------------------------------------- dividers
def test_clock_index_known():
    clk = np.arange(40) * 1e-9 + 0.2e-9          # 1 GHz, first edge 0.2 ns
    fb = clk[3::5] + 0.15e-9                     # a divide-by-5, 150 ps late
    idx = m.clock_index(clk, fb)
    assert idx[0] == pytest.approx(3.15)
    assert np.diff(idx) == pytest.approx(np.full(len(idx) - 1, 5.0))
    # the same fb against a clock twice as fast reads 10, not 5
    clk2 = np.arange(80) * 0.5e-9 + 0.2e-9
    assert np.diff(m.clock_index(clk2, fb)) == pytest.approx(np.full(len(idx) - 1, 10.0))
    # an earlier time has the smaller index (no swapped sign)
    a, b = m.clock_index(clk, [10.6e-9, 5.2e-9])
    assert a == pytest.approx(10.4) and b == pytest.approx(5.0)


def test_clock_index_follows_a_stretched_period():
    clk = np.array([0.0, 1.0, 2.0, 4.0, 5.0]) * 1e-9   # one period twice as long
    assert m.clock_index(clk, [3.0e-9])[0] == pytest.approx(2.5)
    assert m.clock_index(clk, [5.0e-9])[0] == pytest.approx(4.0)


def test_clock_index_fails_on_bad_input():
    clk = np.arange(10) * 1e-9
    with pytest.raises(m.MeasureError):
        m.clock_index(clk, [12e-9])                   # after the last edge
    with pytest.raises(m.MeasureError):
        m.clock_index(clk, [-1e-9])                   # before the first edge
    with pytest.raises(m.MeasureError):
        m.clock_index([1e-9], [1e-9])                 # one edge
    with pytest.raises(m.MeasureError):
        m.clock_index([0, 2e-9, 1e-9, 3e-9], [1.5e-9])  # edges out of order


# ------------------------------------------------------------- DCO windows
def test_window_frequencies_known_in_each_window():
    # 1.0 GHz until 20 ns, then 0.5 GHz: each window reads its own
    e = np.concatenate((np.arange(0, 20) * 1e-9, 20e-9 + np.arange(1, 12) * 2e-9))
    f = m.window_frequencies(e, [(2e-9, 15.5e-9), (25e-9, 41e-9)])
    assert f[0] == pytest.approx(1.0e9, rel=1e-9)
    assert f[1] == pytest.approx(0.5e9, rel=1e-9)
    # order of windows is kept (not sorted by value)
    g = m.window_frequencies(e, [(25e-9, 41e-9), (2e-9, 15.5e-9)])
    assert g[0] == pytest.approx(0.5e9) and g[1] == pytest.approx(1.0e9)


def test_window_frequencies_fail_on_bad_windows():
    e = np.arange(0, 20) * 1e-9
    with pytest.raises(m.MeasureError):
        m.window_frequencies(e, [(5e-9, 6.5e-9)])  # two edges only
    with pytest.raises(m.MeasureError):
        m.window_frequencies(e, [(8e-9, 2e-9)])  # reversed
    with pytest.raises(m.MeasureError):
        m.window_frequencies(e, [(1e-9,)])  # not a pair


def test_freqs_cli_differential(tmp_path, capsys):
    t, vp = square(1.2e9, 0.5, 12e-9)
    vn = 1.8 - vp
    p = write(tmp_path, "w.txt", ["time", "v(p)", "v(n)"], zip(t[::5], vp[::5], vn[::5]))
    w = tmp_path / "win.txt"
    w.write_text("1e-9 6e-9\n6e-9 11.5e-9\n")
    assert m.main(["freqs", p, "--col", "v(p)", "--col2", "v(n)", "--windows", str(w)]) == 0
    out = capsys.readouterr().out.split()
    assert len(out) == 2 and float(out[0]) == pytest.approx(1.2e9, rel=1e-3)
    cols = m.read_wrdata(p)
    e = m.crossings(cols["time"], m.column(cols, "v(p)") - m.column(cols, "v(n)"), 0.0)
    for f in m.window_frequencies(e, m.read_windows(str(w))):
        assert f == pytest.approx(1.2e9, rel=1e-3)
    bad = tmp_path / "bad.txt"
    bad.write_text("1e-9 x\n")
    assert m.main(["freqs", p, "--col", "v(p)", "--col2", "v(n)", "--windows", str(bad)]) == 1
    assert m.main(["freqs", p, "--col", "v(p)", "--col2", "v(n)", "--windows", str(tmp_path / "none.txt")]) == 1


# ------------------------------------------------------------- detector
def _step(t, t0, dur, v0, v1):
    """v0 until t0, a ramp of `dur` to v1, then v1."""
    return np.where(t < t0, v0, np.where(t < t0 + dur, v0 + (v1 - v0) * (t - t0) / dur, v1))


def test_settle_time_rise_and_fall_known():
    t = np.arange(0.0, 5e-9, 1e-12)
    # 0 -> 1.8 V from 1.0 to 1.2 ns: enters the 1.62 V band at 1.18 ns
    bit, ts = m.settle_time(t, _step(t, 1e-9, 0.2e-9, 0.0, 1.8), 0.0, 4e-9, 0.18, 1.62)
    assert bit == 1 and ts == pytest.approx(1.18e-9, abs=1e-13)
    # 1.8 -> 0 V from 2.0 to 2.4 ns: enters the 0.18 V band at 2.36 ns
    bit, ts = m.settle_time(t, _step(t, 2e-9, 0.4e-9, 1.8, 0.0), 0.5e-9, 4e-9, 0.18, 1.62)
    assert bit == 0 and ts == pytest.approx(2.36e-9, abs=1e-13)


def test_settle_time_glitch_counts_until_it_ends():
    t = np.arange(0.0, 5e-9, 1e-12)
    v = _step(t, 1e-9, 0.1e-9, 1.8, 0.0) + _step(t, 2e-9, 0.1e-9, 0.0, 1.8)  # dip 1.0-2.1 ns
    bit, ts = m.settle_time(t, v, 0.5e-9, 4e-9, 0.18, 1.62)
    assert bit == 1 and ts == pytest.approx(2.09e-9, abs=1e-13)
    # a held output has no settling time; the same dip outside the window neither
    bit, ts = m.settle_time(t, v, 2.5e-9, 4e-9, 0.18, 1.62)
    assert bit == 1 and ts is None


def test_settle_time_fails_on_bad_input():
    t = np.arange(0.0, 5e-9, 1e-12)
    v = _step(t, 1e-9, 0.2e-9, 0.0, 1.8)
    with pytest.raises(m.MeasureError):          # undecided at stop (mid-ramp)
        m.settle_time(t, v, 0.0, 1.1e-9, 0.18, 1.62)
    with pytest.raises(m.MeasureError):          # reversed window
        m.settle_time(t, v, 3e-9, 1e-9, 0.18, 1.62)
    with pytest.raises(m.MeasureError):          # outside the data
        m.settle_time(t, v, 1e-9, 6e-9, 0.18, 1.62)
    with pytest.raises(m.MeasureError):          # levels swapped
        m.settle_time(t, v, 0.0, 4e-9, 1.62, 0.18)
    with pytest.raises(m.MeasureError):          # lengths differ
        m.settle_time(t[:-1], v, 0.0, 4e-9, 0.18, 1.62)
    with pytest.raises(m.MeasureError):          # empty
        m.settle_time([], [], 0.0, 4e-9, 0.18, 1.62)


def test_cli_prints_plain_numbers(tmp_path, capsys):
    t, v = square(1e9, 0.5, 10e-9)
    p = write(tmp_path, "c.txt", ["time", "v(c)"], zip(t[::5], v[::5]))
    assert m.main(["freq", p, "--col", "v(c)", "--level", "0.9"]) == 0
    out = capsys.readouterr().out.strip()
    assert float(out) == pytest.approx(1e9, rel=1e-3)
    assert m.main(["duty", p, "--col", "v(c)", "--level", "0.9"]) == 0
    assert float(capsys.readouterr().out.strip()) == pytest.approx(50.0, abs=0.5)


# ------------------------------------------------------------- step response
def _step_edges(e0, slew, e_lock, n=40, tref=20e-9, sign=1.0):
    """Ref edges every tref; fb edges lagging (sign=+1) by an error that
    falls linearly from e0 by slew a cycle to e_lock, then holds."""
    ref = np.arange(n) * tref + 5e-9
    err = np.maximum(e0 - slew * np.arange(n), e_lock) if sign > 0 else \
        np.minimum(e0 + slew * np.arange(n), e_lock)
    return ref, ref + err


def test_step_response_known():
    # fb lags 60 ps, the loop takes 4 ps a cycle back, lock point 4 ps:
    # |e - 4 ps| <= 5.6 ps first at cycle 13 (e = 8 ps)
    ref, fb = _step_edges(60e-12, 4e-12, 4e-12)
    r = m.step_response(ref, fb, ref[0])
    assert r["e_lock"] == pytest.approx(4e-12, abs=1e-15)
    assert r["step"] == pytest.approx(56e-12, abs=1e-15)
    assert r["settle"] == 13
    assert r["after"] == 40 - 1 - 13
    assert r["slew"] == pytest.approx(4e-12, abs=1e-15)


def test_step_response_signs_and_start():
    # fb leads: the step is negative, the settling the same
    ref, fb = _step_edges(-60e-12, 4e-12, -4e-12, sign=-1.0)
    r = m.step_response(ref, fb, ref[0])
    assert r["step"] == pytest.approx(-56e-12, abs=1e-15)
    assert r["settle"] == 13
    # starting two cycles later halves nothing but moves the index by two
    r2 = m.step_response(ref, fb, ref[2] - 1e-12)
    assert r2["settle"] == 11
    assert r2["step"] == pytest.approx(-48e-12, abs=1e-15)


def test_step_response_fails():
    ref, fb = _step_edges(60e-12, 4e-12, 4e-12)
    with pytest.raises(m.MeasureError):
        m.step_response(ref, fb, ref[-10])            # too few cycles
    with pytest.raises(m.MeasureError):
        m.step_response(ref, ref + 4e-12, ref[0])      # no step at all
    with pytest.raises(m.MeasureError):
        m.step_response(ref, fb + 10.5e-9, ref[0])     # fb half a period away
    # 60 ps held, then +-30 ps about zero: no cycle within 10 % of the step
    e = np.where(np.arange(40) < 20, 60e-12, np.where(np.arange(40) % 2 == 0, 30e-12, -30e-12))
    with pytest.raises(m.MeasureError):
        m.step_response(ref, ref + e, ref[0])


def test_step_response_slewing_tail_fails():
    # 60 ps, taken back 2.5 ps a cycle for all 40 cycles: the error has not
    # settled, so the tail's mean is no lock point (both signs)
    for sign in (1.0, -1.0):
        ref = np.arange(40) * 20e-9 + 5e-9
        e = sign * (60e-12 - 2.5e-12 * np.arange(40))
        with pytest.raises(m.MeasureError, match="still slew"):
            m.step_response(ref, ref + e, ref[0])
    # a settled tail that dithers +-3 ps in a pattern with no trend passes
    ref, fb = _step_edges(60e-12, 4e-12, 4e-12)
    d = np.where(np.arange(40) % 4 < 2, 3e-12, -3e-12)
    d[:15] = 0.0
    r = m.step_response(ref, fb + d, ref[0])
    assert r["e_lock"] == pytest.approx(4e-12, abs=0.5e-12)
    assert r["settle"] == 13


def test_step_cli(tmp_path):
    ref, fb = _step_edges(60e-12, 4e-12, 4e-12)
    t = np.arange(0.0, ref[-1] + 10e-9, 10e-12)
    def clk(edges):
        v = np.zeros_like(t)
        for e in edges:
            v += np.clip((t - e) / 20e-12 + 0.5, 0, 1) - np.clip((t - e - 10e-9) / 20e-12 + 0.5, 0, 1)
        return 1.8 * v
    p = write(tmp_path, "s.txt", ["time", "v(ref)", "v(fb)"], zip(t, clk(ref), clk(fb)))
    out = tmp_path / "e.txt"
    import io, contextlib
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = m.main(["step", p, "--ref", "v(ref)", "--ref-level", "0.9", "--col", "v(fb)",
                     "--level", "0.9", "--from", repr(float(ref[0] - 1e-9)), "--out", str(out)])
    assert rc == 0
    settle, after, step, slew, elock = buf.getvalue().split()
    assert int(settle) == 13 and int(after) == 26
    assert float(step) == pytest.approx(56e-12, abs=0.2e-12)
    rows = [[float(x) for x in ln.split()] for ln in out.read_text().splitlines()]
    assert len(rows) == 40 and all(len(r) == 2 for r in rows)
    assert rows[0][1] == pytest.approx(60e-12, abs=0.2e-12)
    assert m.main(["step", p, "--ref", "v(ref)", "--ref-level", "0.9", "--col", "v(fb)",
                   "--level", "0.9"]) == 1


# ------------------------------------------------------------- DAC dynamics
def chirp(freq_of_t, t_end, dt=2e-12):
    """A sine whose frequency follows freq_of_t (a function of time, Hz),
    phase-continuous, sampled every dt; returns t, v (0..1.8)."""
    t = np.arange(0.0, t_end, dt)
    f = freq_of_t(t)
    ph = np.concatenate(([0.0], np.cumsum((f[1:] + f[:-1]) / 2.0 * dt)))
    return t, 0.9 + 0.9 * np.sin(2 * np.pi * ph)


def test_carry_kick_known_and_signed():
    # held codes at 1.000 and 1.0001 GHz (mean 1.00005), LSB 100 kHz
    assert m.carry_kick_lsb(1.00025e9, 1.0e9, 1.0001e9, 100e3) == pytest.approx(2.0, abs=1e-9)
    assert m.carry_kick_lsb(0.99985e9, 1.0e9, 1.0001e9, 100e3) == pytest.approx(-2.0, abs=1e-9)
    # the held pair's order does not matter; the toggled run's side does
    assert m.carry_kick_lsb(1.00025e9, 1.0001e9, 1.0e9, 100e3) == pytest.approx(2.0, abs=1e-9)
    assert m.held_mean(1.0e9, 1.0001e9) == pytest.approx(1.00005e9, rel=1e-12)


def test_carry_kick_from_waveforms_known():
    # Toggled run: the code alternates every 20 ns between codes at f0 and
    # f0 + lsb, and every toggle also costs 5 ps of phase (a slow kick):
    # over a whole 40 ns period the mean frequency is f0 + lsb/2 - 2 x 5 ps
    # / 40 ns x f0, i.e. -2.5e-4 of f0 = -2.5 LSB at lsb = 1e-4 f0.
    f0, lsb, kick_s = 1.0e9, 100e3, 5e-12
    t_end, per = 200e-9, 20e-9

    def toggled(t):
        f = np.where((t // per) % 2 == 0, f0, f0 + lsb)
        # the phase lost at each toggle, spread over 1 ns after it
        after = (t % per) < 1e-9
        return f - np.where(after & (t > per / 2), f0 * kick_s / 1e-9, 0.0)

    win = (40e-9, 200e-9 - 1e-12)
    fs = []
    for fn in (toggled, lambda t: np.full_like(t, f0), lambda t: np.full_like(t, f0 + lsb)):
        t, v = chirp(fn, t_end)
        fs.append(m.window_frequencies(m.crossings(t, v, 0.9, "rise"), [win])[0])
    k = m.carry_kick_lsb(fs[0], fs[1], fs[2], lsb)
    assert k == pytest.approx(-2.5, abs=0.1)


def test_carry_kicks_worst_in_both_orders():
    lo = [1.0e9, 1.0e9, 1.0e9]
    hi = [1.0001e9, 1.0001e9, 1.0001e9]
    tog = [1.00005e9 + 30e3, 1.00005e9 - 80e3, 1.00005e9 + 50e3]   # +0.3, -0.8, +0.5 LSB
    worst, ks = m.carry_kicks(tog, lo, hi, 100e3)
    assert ks == pytest.approx([0.3, -0.8, 0.5], abs=1e-6)
    assert worst == pytest.approx(-0.8, abs=1e-6)
    worst, _ = m.carry_kicks(tog[::-1], lo, hi, 100e3)
    assert worst == pytest.approx(-0.8, abs=1e-6)
    worst, _ = m.carry_kicks([1.00005e9 + 90e3, 1.00005e9 + 20e3], lo[:2], hi[:2], 100e3)
    assert worst == pytest.approx(0.9, abs=1e-6)
    worst, _ = m.carry_kicks([1.00005e9 + 20e3, 1.00005e9 + 90e3], lo[:2], hi[:2], 100e3)
    assert worst == pytest.approx(0.9, abs=1e-6)


def test_carry_kick_fails_on_bad_input():
    bad = [
        lambda: m.carry_kick_lsb(float("nan"), 1e9, 1e9, 1e5),
        lambda: m.carry_kick_lsb(1e9, -1e9, 1e9, 1e5),
        lambda: m.carry_kick_lsb(1e9, 1e9, 1e9, 0.0),
        lambda: m.carry_kick_lsb(1e9, 1e9, 1e9, -1e5),
        lambda: m.carry_kick_lsb("x", 1e9, 1e9, 1e5),
        lambda: m.carry_kicks([1e9, 1e9], [1e9], [1e9, 1e9], 1e5),
        lambda: m.carry_kicks([], [], [], 1e5),
    ]
    for f in bad:
        with pytest.raises(m.MeasureError):
            f()


def test_step_settle_known_and_signed():
    # reference drifts by -1 MHz between the windows; the step is 100 kHz
    # held and 90 kHz early: 90 %
    assert m.step_settle_pct(1.00009e9, 1.0e9, 0.9991e9, 0.999e9) == pytest.approx(90.0, abs=1e-6)
    # early below the reference: a negative share, not a positive one
    assert m.step_settle_pct(0.99995e9, 1.0e9, 0.9991e9, 0.999e9) == pytest.approx(-50.0, abs=1e-6)
    # overshoot reads above 100
    assert m.step_settle_pct(1.00012e9, 1.0e9, 0.9991e9, 0.999e9) == pytest.approx(120.0, abs=1e-6)


def test_step_settle_fails_on_bad_input():
    for args in [(1e9, 1e9, 1e9, 1e9),              # no held step
                 (1e9, 1e9, 0.999e9, 1e9),          # held step down
                 (float("inf"), 1e9, 1.1e9, 1e9),
                 (1e9, 0.0, 1.1e9, 1e9)]:
        with pytest.raises(m.MeasureError):
            m.step_settle_pct(*args)


def test_least_in_both_orders():
    assert m.least([95.0, 88.0]) == 88.0
    assert m.least([88.0, 95.0]) == 88.0
    with pytest.raises(m.MeasureError):
        m.least([])
    with pytest.raises(m.MeasureError):
        m.least([90.0, float("nan")])


def test_carry_and_settle_cli(capsys):
    assert m.main(["carry", "--lsb", "100e3", "--values",
                   "1.00008e9", "1.00025e9", "1e9", "1e9", "1e9", "1.0001e9", "1.0001e9"]) == 1
    assert m.main(["carry", "--lsb", "100e3", "--values",
                   "1.00008e9", "1.00025e9", "1e9", "1e9", "1.0001e9", "1.0001e9"]) == 0
    out = capsys.readouterr().out.split()
    assert [float(x) for x in out] == pytest.approx([2.0, 0.3, 2.0], abs=1e-6)
    assert m.main(["settle", "--values", "1.00009e9", "1e9", "0.9991e9", "0.999e9",
                   "1.00097e9", "1e9", "1.000999e9", "0.999999e9"]) == 0
    out = capsys.readouterr().out.split()
    assert [float(x) for x in out] == pytest.approx([90.0, 90.0, 97.0], abs=1e-6)
    assert m.main(["settle", "--values", "1e9", "1e9", "1e9"]) == 1
    assert m.main(["settle", "--values", "1e9", "1e9", "oops", "1e9"]) == 1
    assert m.main(["carry", "--values", "1e9", "1e9", "1e9"]) == 1


# ------------------------------------------------------------- replay window
def test_window_errors_known_and_signed():
    ref = np.arange(40) * 20e-9 + 5e-9
    fb = ref + 3e-12
    fb[12] = ref[12] - 7e-12          # fb first: negative
    times, e = m.window_errors(ref, fb, ref[10] - 1e-9, 5)
    assert times[0] == pytest.approx(ref[10])
    assert len(e) == 5
    assert e[2] == pytest.approx(-7e-12)
    assert e[0] == pytest.approx(3e-12)


def test_window_errors_fail():
    ref = np.arange(40) * 20e-9
    fb = ref + 3e-12
    with pytest.raises(m.MeasureError):
        m.window_errors(ref, fb, ref[30], 20)       # too few edges left
    with pytest.raises(m.MeasureError):
        m.window_errors(ref, fb[:25], ref[10], 20)  # an edge without fb
    with pytest.raises(m.MeasureError):
        m.window_errors(ref, fb, ref[0], 1)


def test_detrend_and_figures_known():
    r = m.detrend([0.0, 1.0, 0.0])
    assert list(r) == pytest.approx([-1 / 3, 2 / 3, -1 / 3])
    f = m.phase_figures([0.0, 1.0, 0.0])
    assert f["pp"] == pytest.approx(1.0) and f["pp_detr"] == pytest.approx(1.0)
    assert f["rms_detr"] == pytest.approx(np.sqrt(6 / 27))
    # alternating +-1 ps: rms 1 ps about the mean, spread 2 ps
    alt = np.array([1e-12, -1e-12] * 10)
    f = m.phase_figures(alt)
    assert f["rms"] == pytest.approx(1e-12) and f["pp"] == pytest.approx(2e-12)
    # a ramp of 5 ps a cycle (fb falling behind: positive slope) on top of
    # it: the measured spread grows by 19 x 5 ps, the detrended figures
    # are those of the alternation about its own line
    k = np.arange(20)
    g = m.phase_figures(alt + 5e-12 * k)
    assert g["slope"] == pytest.approx(5e-12 + m.phase_figures(alt)["slope"])
    assert g["slope"] > 0
    assert g["pp"] > 90e-12
    assert g["pp_detr"] == pytest.approx(f["pp_detr"])
    assert g["rms_detr"] == pytest.approx(f["rms_detr"])
    assert f["pp_detr"] == pytest.approx(2e-12, rel=0.1)
    assert m.phase_figures(-5e-12 * k)["slope"] == pytest.approx(-5e-12)
    assert m.phase_figures(-5e-12 * k)["pp_detr"] == pytest.approx(0.0, abs=1e-20)


def test_detrend_fails_on_bad_input():
    with pytest.raises(m.MeasureError):
        m.detrend([1.0, 2.0])
    with pytest.raises(m.MeasureError):
        m.detrend([1.0, float("nan"), 2.0])


def test_mean_frequency_known():
    dco = np.arange(0, 2000) / 1.2e9 + 0.3e-9
    assert m.mean_frequency(dco, 10.1e-9, 410.37e-9) == pytest.approx(1.2e9, rel=1e-9)
    dco2 = np.arange(0, 1000) / 0.6e9 + 0.3e-9
    assert m.mean_frequency(dco2, 10.1e-9, 410.37e-9) == pytest.approx(0.6e9, rel=1e-9)


def test_mean_frequency_fails():
    dco = np.arange(0, 100) / 1.2e9
    with pytest.raises(m.MeasureError):
        m.mean_frequency(dco, 10e-9, 200e-9)    # edges end before the window
    with pytest.raises(m.MeasureError):
        m.mean_frequency(dco, 50e-9, 10e-9)     # reversed


def test_largest_difference_either_order():
    a = [1e-12, 2e-12, -3e-12]
    b = [1.5e-12, 2e-12, -1e-12]
    assert m.largest_difference(a, b) == pytest.approx(2e-12)
    assert m.largest_difference(b, a) == pytest.approx(2e-12)
    with pytest.raises(m.MeasureError):
        m.largest_difference(a, b[:2])
    with pytest.raises(m.MeasureError):
        m.largest_difference([], [])


def test_sample_bits_and_words_known():
    t = np.linspace(0, 100e-9, 10001)
    # bit 0 high from 30 ns, bit 1 high until 60 ns
    b0 = np.clip((t - 30e-9) / 50e-12, 0, 1) * 1.8
    b1 = 1.8 - np.clip((t - 60e-9) / 50e-12, 0, 1) * 1.8
    cols = {"time": t, "v(b0)": b0, "v(b1)": b1}
    rows = m.code_words(cols, [("w", ["v(b0)", "v(b1)"]), ("hi", ["v(b1)"])],
                        [10e-9, 40e-9, 70e-9], 1.8)
    assert rows == [[2, 1], [3, 1], [1, 0]]
    with pytest.raises(m.MeasureError):
        m.sample_bits(t, b0, [30.025e-9], 1.8)      # mid-edge: undecided
    with pytest.raises(m.MeasureError):
        m.sample_bits(t, b0, [200e-9], 1.8)
    with pytest.raises(m.MeasureError):
        m.code_words(cols, [], [10e-9], 1.8)


def test_edge_lags_known():
    ref = np.array([0.0, 20e-9, 40e-9])
    lags = m.edge_lags(ref, [-1e-9, 0.35e-9, 20.4e-9, 45e-9])
    assert list(lags) == pytest.approx([0.35e-9, 0.4e-9, 5e-9])
    with pytest.raises(m.MeasureError):
        m.edge_lags(ref, [-1e-9])


def _clk(t, edges, high=10e-9, edge=20e-12):
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / edge + 0.5, 0, 1) - np.clip((t - e - high) / edge + 0.5, 0, 1)
    return 1.8 * v


def test_window_and_wdiff_cli(tmp_path):
    import io, contextlib
    ref = np.arange(30) * 20e-9 + 5e-9
    # fb: +2 ps and -2 ps alternately, plus 0.5 ps a cycle of drift
    fb = ref + np.array([2e-12 if k % 2 == 0 else -2e-12 for k in range(30)]) + 0.5e-12 * np.arange(30)
    dco = np.arange(0, 30 * 24 + 30) * (20e-9 / 24) + 1e-9    # 1.2 GHz
    t = np.arange(0.0, ref[-1] + 12e-9, 5e-12)
    dv = _clk(t, dco, high=(20e-9 / 48))
    p = write(tmp_path, "w.txt", ["time", "v(ref)", "v(fb)", "v(d)"], zip(t, _clk(t, ref), _clk(t, fb), dv))
    out = tmp_path / "e.err"
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = m.main(["window", p, "--ref", "v(ref)", "--ref-level", "0.9", "--col", "v(fb)", "--level", "0.9",
                     "--from", repr(float(ref[10] - 1e-9)), "--n", "10", "--dco", "v(d)", "--out", str(out)])
    assert rc == 0
    pp, rms, ppd, rmsd, slope, f = (float(x) for x in buf.getvalue().split())
    # cycles 10..19: +2 + 0.5 k at even k, -2 + 0.5 k at odd: 11 ps at 18, 3.5 ps at 11
    assert pp == pytest.approx(7.5e-12, abs=0.2e-12)
    assert slope == pytest.approx(0.5e-12 - 4e-12 / 33, abs=0.02e-12)   # the alternation leans the line
    # the alternation about its own least-squares line (an even count of
    # +-2 ps leans the line by -4/33 ps a cycle): 4.85 ps, not 4
    k = np.arange(10)
    alt = np.array([2e-12, -2e-12] * 5)
    res = alt - np.polyval(np.polyfit(k, alt, 1), k)
    assert ppd == pytest.approx(np.ptp(res), abs=0.2e-12)
    assert ppd == pytest.approx(4.85e-12, abs=0.05e-12)
    assert f == pytest.approx(1.2e9, rel=1e-5)
    rows = [[float(x) for x in ln.split()] for ln in out.read_text().splitlines()]
    assert len(rows) == 10 and rows[0][0] == pytest.approx(ref[10], abs=1e-12)
    # a second run 1 ps later on one cycle only
    q = tmp_path / "f.err"
    q.write_text("".join(f"{r[0]!r} {r[1] + (1e-12 if k == 4 else 0.0)!r}\n" for k, r in enumerate(rows)))
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        assert m.main(["wdiff", str(out), str(q)]) == 0
    raw, det = (float(x) for x in buf.getvalue().split())
    assert raw == pytest.approx(1e-12, rel=1e-6)
    assert 0.5e-12 < det <= 1e-12
    bad = tmp_path / "bad.err"
    bad.write_text("1.0 2.0\n3.0\n")
    assert m.main(["wdiff", str(out), str(bad)]) == 1
    assert m.main(["wdiff", str(out)]) == 1
    # a window past the data's end fails
    assert m.main(["window", p, "--ref", "v(ref)", "--ref-level", "0.9", "--col", "v(fb)", "--level", "0.9",
                   "--from", repr(float(ref[25])), "--n", "10", "--dco", "v(d)"]) == 1


def test_codes_cli(tmp_path):
    import io, contextlib
    ref = np.arange(6) * 20e-9 + 5e-9
    t = np.arange(0.0, 130e-9, 10e-12)
    # code changes 0.4 ns after each ref edge: fine bit 0 toggles, up = not bit 0
    b0 = np.zeros_like(t)
    for k, r in enumerate(ref):
        b0 = np.where(t >= r + 0.4e-9, float(k % 2), b0)
    up = 1.0 - b0
    p = write(tmp_path, "c.txt", ["time", "v(ref)", "v(f0)", "v(up)"], zip(t, _clk(t, ref), 1.8 * b0, 1.8 * up))
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = m.main(["codes", p, "--ref", "v(ref)", "--ref-level", "0.9", "--from", "0", "--n", "5",
                     "--at", "0.5", "--vdd", "1.8", "--word", "fine=v(f0)", "--word", "up=v(up)"])
    assert rc == 0
    lines = buf.getvalue().splitlines()
    assert lines[0] == "fine up"
    assert [ln.split() for ln in lines[1:]] == [["0", "1"], ["1", "0"], ["0", "1"], ["1", "0"], ["0", "1"]]
    assert m.main(["codes", p, "--ref", "v(ref)", "--ref-level", "0.9", "--from", "0", "--n", "5",
                   "--at", "0.5", "--vdd", "1.8", "--word", "fine"]) == 1
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        assert m.main(["lags", p, "--ref", "v(ref)", "--ref-level", "0.9", "--col", "v(up)", "--level", "0.9"]) == 0
    lags = [float(x) for x in buf.getvalue().split()]
    assert len(lags) == 5 and all(x == pytest.approx(0.4e-9, abs=15e-12) for x in lags)


# ------------------------------------------------------------- hold_cycle
def test_hold_cycle_known():
    # a 50 ps step to 0 in 5 cycles, then +-1 ps: the window 5..14 holds
    # (spread 1 ps about its mean, within 10 % of the 50 ps step)
    e = np.array([50, 40, 30, 20, 10] + [1, -1] * 10, dtype=float) * 1e-12
    assert m.hold_cycle(e) == 14
    # the sign of the step does not matter
    assert m.hold_cycle(-e) == 14
    # a shorter hold window holds sooner
    assert m.hold_cycle(e, n_hold=4) == 8


def test_hold_cycle_fraction_catches_a_factor_of_two():
    # +-3.5 ps about the lock point after a 50 ps step: holds at 10 %
    # (5 ps), not at 5 % (2.5 ps)
    e = np.array([50, 25] + [3.5, -3.5] * 10, dtype=float) * 1e-12
    assert m.hold_cycle(e, frac=0.1) == 11
    assert m.hold_cycle(e, frac=0.05) == -1


def test_hold_cycle_the_step_is_from_the_first_error():
    # the same tail after a step of 50 ps and of 20 ps: +-2.5 ps holds
    # within 10 % of 50 (5 ps) but not of 20 (2 ps)
    tail = [2.5, -2.5] * 10
    assert m.hold_cycle(np.array([50] + tail) * 1e-12) == 10
    assert m.hold_cycle(np.array([20] + tail) * 1e-12) == -1


@pytest.mark.parametrize("errors,kw", [
    ([1e-12] * 5, {}),                       # fewer errors than the window
    ([1e-12] * 20, {"n_hold": 1}),
    ([1e-12] * 20, {"frac": 0.0}),
    ([1e-12] * 20, {"frac": 1.5}),
    ([1e-12] * 12 + [float("nan")] * 8, {}),
])
def test_hold_cycle_bad_input_fails(errors, kw):
    with pytest.raises(m.MeasureError):
        m.hold_cycle(np.array(errors), **kw)


# ------------------------------------------------------------- carry alternation
def piecewise_edges(starts, freqs, t_end, phase0=0.0):
    """Rising-edge times of a clock whose frequency is freqs[k] from
    starts[k] on (starts[0] = 0), up to t_end; its phase at 0 is phase0
    cycles."""
    bounds = list(starts) + [t_end]
    edges = []
    cyc = phase0
    for a, b, f in zip(bounds[:-1], bounds[1:], freqs):
        n1 = cyc + f * (b - a)
        edges += [a + (n - cyc) / f for n in range(math.floor(cyc) + 1, math.floor(n1) + 1)]
        cyc = n1
    return np.array(edges)


F0 = 1.2e9
KF = 1.1e5            # Hz a code: one LSB is KF x 20 ns / F0 = 1.8333 ps in 20 ns
TW = 20e-9


def toggle_case(gain_lsb=1.0, sign=1.0, nwin=4, t_lead=10e-9, extra=None):
    """Held clock at F0; toggled clock at F0 + sign * gain_lsb * KF in the
    windows at the upper code (the even ones) and F0 in the others; extra:
    a per-window phase added (s), spread over the window. The windows'
    bounds fall on the held clock's edges (t_lead and TW are 12 and 24 of
    its periods), and the toggled clock's edges stay within a hundredth of
    a cycle of them: a change of frequency inside a cycle, where the cycle
    index is interpolated between two edges, would read up to about 1 % of
    the change's phase a bound (0.02 ps for one LSB at a third of a cycle
    from the edge)."""
    starts = [0.0] + [t_lead + k * TW for k in range(nwin)]
    fr = [F0]
    for k in range(nwin):
        f = F0 + (sign * gain_lsb * KF if k % 2 == 0 else 0.0)
        if extra is not None:
            f += extra[k] * F0 / TW        # a phase x over a window: x F0 / TW Hz there
        fr.append(f)
    t_end = t_lead + nwin * TW + 2e-9
    tog = piecewise_edges(starts + [t_lead + nwin * TW], fr + [F0], t_end)
    held = piecewise_edges([0.0], [F0], t_end)
    win = [(t_lead + k * TW, t_lead + (k + 1) * TW) for k in range(nwin)]
    return tog, held, win


def alt_from_edges(tog, held, win, high):
    nt = m.window_cycles(tog, win)
    nh = m.window_cycles(held, win)
    ph = m.toggle_phases(nt, nh, TW)
    return ph, m.alternation_pct(ph, high, m.lsb_phase(nh, TW, KF))


def test_window_cycles_known():
    e = piecewise_edges([0.0], [1e9], 30e-9, phase0=0.3)
    assert m.window_cycles(e, [(1e-9, 21e-9), (2.25e-9, 2.75e-9)]) == pytest.approx([20.0, 0.5], abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.window_cycles(e, [(5e-9, 4e-9)])           # reversed
    with pytest.raises(m.MeasureError):
        m.window_cycles(e, [(1e-9, 40e-9)])          # past the last edge
    with pytest.raises(m.MeasureError):
        m.window_cycles(e, [(1e-9,)])                # not a pair


def test_alternation_known_one_lsb():
    tog, held, win = toggle_case()
    ph, dep = alt_from_edges(tog, held, win, [1, 0, 1, 0])
    lsb = KF * TW / F0
    assert lsb == pytest.approx(1.8333e-12, rel=1e-4)
    assert ph == pytest.approx([lsb, 0.0, lsb, 0.0], abs=0.01e-12)
    assert dep == pytest.approx([0.0, 0.0, 0.0], abs=0.5)


def test_alternation_catches_a_factor_of_two():
    tog, held, win = toggle_case(gain_lsb=2.0)
    assert alt_from_edges(tog, held, win, [1, 0, 1, 0])[1] == pytest.approx([100.0] * 3, abs=0.5)
    tog, held, win = toggle_case(gain_lsb=0.5)
    assert alt_from_edges(tog, held, win, [1, 0, 1, 0])[1] == pytest.approx([-50.0] * 3, abs=0.5)


def test_alternation_catches_a_swapped_sign():
    # the toggled run slower at the windows flagged as the upper code
    tog, held, win = toggle_case(sign=-1.0)
    assert alt_from_edges(tog, held, win, [1, 0, 1, 0])[1] == pytest.approx([-200.0] * 3, abs=0.5)
    # or the flags swapped against a right run
    tog, held, win = toggle_case()
    assert alt_from_edges(tog, held, win, [0, 1, 0, 1])[1] == pytest.approx([-200.0] * 3, abs=0.5)


def test_alternation_a_kick_at_each_change():
    # each change kicks the phase 0.2 LSB the way the code moves: every
    # window's alternation gains 0.4 LSB (+40 %), and a mean offset alone
    # (the same phase added to every window) moves none
    lsb = KF * TW / F0
    k = 0.2 * lsb
    tog, held, win = toggle_case(extra=[k, -k, k, -k])
    assert alt_from_edges(tog, held, win, [1, 0, 1, 0])[1] == pytest.approx([40.0] * 3, abs=0.5)
    tog, held, win = toggle_case(extra=[0.3 * lsb] * 4)
    assert alt_from_edges(tog, held, win, [1, 0, 1, 0])[1] == pytest.approx([0.0] * 3, abs=0.5)


def test_alternation_fails_on_bad_input():
    for call in (
        lambda: m.alternation_pct([1e-12, 0.0, 1e-12], [1, 1, 0], [1e-12] * 3),   # does not alternate
        lambda: m.alternation_pct([1e-12, 0.0], [1, 0, 1], [1e-12] * 3),          # lengths differ
        lambda: m.alternation_pct([1e-12], [1], [1e-12]),                          # one window
        lambda: m.alternation_pct([float("nan"), 0.0], [1, 0], [1e-12] * 2),
        lambda: m.alternation_pct([1e-12, 0.0], [1, 0], [1e-12, 0.0]),             # LSB phase not positive
        lambda: m.alternation_pct(["x", 0.0], [1, 0], [1e-12] * 2),
        lambda: m.toggle_phases([24.0, 24.0], [24.0], TW),
        lambda: m.toggle_phases([24.0, 24.0], [24.0, -1.0], TW),
        lambda: m.toggle_phases([24.0], [24.0], 0.0),
        lambda: m.lsb_phase([24.0], TW, -KF),
    ):
        with pytest.raises(m.MeasureError):
            call()


def write_clock(tmp_path, name, edges, t_end, dt=2e-12):
    """A differential clock (p, n) with the given rising edges, as wrdata."""
    t = np.arange(0.0, t_end, dt)
    idx = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(edges) - 2)
    ph = (t - edges[idx]) / (edges[idx + 1] - edges[idx])
    ph = np.where(t < edges[0], 0.5, ph)
    v = np.sin(2 * np.pi * ph)
    return write(tmp_path, name, ["time", "v(t1p)", "v(t1n)"], zip(t, 0.65 + 0.6 * v, 0.65 - 0.6 * v))


def alt_cli(tmp_path, capsys, tog, held, win, high):
    t_end = win[-1][1] + 2e-9
    a = write_clock(tmp_path, "tog.txt", tog, t_end)
    b = write_clock(tmp_path, "held.txt", held, t_end)
    wf = tmp_path / "alt.win"
    wf.write_text("".join(f"{x!r} {y!r}\n" for x, y in win))
    rc = m.main(["alternation", a, b, "--col", "v(t1p)", "--col2", "v(t1n)", "--windows", str(wf),
                 "--high", high, "--lsb", repr(KF)])
    return rc, capsys.readouterr()


def test_alternation_command_line_known(tmp_path, capsys):
    tog, held, win = toggle_case(gain_lsb=1.5)
    rc, out = alt_cli(tmp_path, capsys, tog, held, win, "1,0,1,0")
    assert rc == 0
    worst, deps, phs = out.out.strip().split("\n")
    assert float(worst) == pytest.approx(50.0, abs=0.5)
    assert [float(x) for x in deps.split()] == pytest.approx([50.0] * 3, abs=0.5)
    assert [float(x) for x in phs.split()] == pytest.approx([1.5 * 1.8333e-12, 0, 1.5 * 1.8333e-12, 0], abs=0.01e-12)


def test_alternation_worst_in_both_orders(tmp_path, capsys):
    lsb = KF * TW / F0
    # departures +10, +10, -30 % in one run and -30, +10, +10 % in the
    # other: the worst is -30 % in either order
    tog, held, win = toggle_case(extra=[0.0, -0.1 * lsb, 0.0, 0.3 * lsb])
    rc, out = alt_cli(tmp_path, capsys, tog, held, win, "1,0,1,0")
    assert rc == 0
    assert float(out.out.split("\n")[0]) == pytest.approx(-30.0, abs=0.5)
    tog, held, win = toggle_case(extra=[0.0, 0.3 * lsb, 0.4 * lsb, 0.3 * lsb])
    rc, out = alt_cli(tmp_path, capsys, tog, held, win, "1,0,1,0")
    assert rc == 0
    assert float(out.out.split("\n")[0]) == pytest.approx(-30.0, abs=0.5)


def test_alternation_command_line_fails(tmp_path, capsys):
    tog, held, win = toggle_case()
    for high in ("1,0,1", "1,0,1,x", "1,1,0,0"):
        rc, out = alt_cli(tmp_path, capsys, tog, held, win, high)
        assert rc == 1 and "measure:" in out.err
    t_end = win[-1][1] + 2e-9
    a = write_clock(tmp_path, "tog.txt", tog, t_end)
    wf = tmp_path / "alt.win"
    wf.write_text("".join(f"{x!r} {y!r}\n" for x, y in win))
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(t1p) v(t1n)\n0 0.1 0.2\n1e-9 zz 0.3\n")
    for args in ([a, str(tmp_path / "missing.txt")], [a, str(bad)], [a]):
        rc = m.main(["alternation", *args, "--col", "v(t1p)", "--col2", "v(t1n)", "--windows", str(wf),
                     "--high", "1,0,1,0", "--lsb", repr(KF)])
        assert rc == 1
    uneq = tmp_path / "uneq.win"
    uneq.write_text(f"{win[0][0]!r} {win[0][1]!r}\n{win[1][0]!r} {win[1][1] - 1e-9!r}\n")
    rc = m.main(["alternation", a, a, "--col", "v(t1p)", "--col2", "v(t1n)", "--windows", str(uneq),
                 "--high", "1,0", "--lsb", repr(KF)])
    assert rc == 1


# ---- correction: the two-run form's short run on transistors
def _dco_edges(f_before, f_after, t_track, t_end, t_start=0.0):
    """Rising edges of a DCO at f_before until t_track and f_after after."""
    e = list(np.arange(t_start, t_track, 1.0 / f_before))
    t = e[-1] + 1.0 / f_before
    while t < t_track:
        e.append(t)
        t += 1.0 / f_before
    # the phase carries over: the first edge after t_track continues it
    ph = (t_track - e[-1]) * f_before
    t = t_track + (1.0 - ph) / f_after
    while t < t_end:
        e.append(t)
        t += 1.0 / f_after
    return np.array(e)


def test_correction_known_step_up():
    T = 20e-9
    ref = 10e-9 + T * np.arange(30)
    t_track = ref[15]
    f0 = 24 / T * (1 - 100e-6)           # 100 ppm slow before
    f1 = 24 / T * (1 + 40e-6)            # 40 ppm fast after
    dco = _dco_edges(f0, f1, t_track, ref[-1] + 5e-9)
    r = m.correction(ref, dco, t_track - 1e-9, 5, 10, 24)
    assert r["change"] == pytest.approx(140e-6, abs=2e-6)
    assert r["before"] == pytest.approx(-100e-6 * 24, abs=0.05e-3)
    assert r["after"] == pytest.approx(40e-6 * 24, abs=0.05e-3)


def test_correction_step_down_is_negative():
    T = 20e-9
    ref = 10e-9 + T * np.arange(30)
    t_track = ref[15]
    dco = _dco_edges(24 / T * (1 + 60e-6), 24 / T * (1 - 90e-6), t_track, ref[-1] + 5e-9)
    r = m.correction(ref, dco, t_track - 1e-9, 5, 10, 24)
    assert r["change"] == pytest.approx(-150e-6, abs=2e-6)
    # a ratio taken as half: the offsets read 12 cycles a period out
    r2 = m.correction(ref, dco, t_track - 1e-9, 5, 10, 12)
    assert abs(r2["before"]) > 10


def test_correction_fails_on_bad_input():
    T = 20e-9
    ref = 10e-9 + T * np.arange(30)
    dco = _dco_edges(1.2e9, 1.2e9, ref[15], ref[-1] + 5e-9)
    with pytest.raises(m.MeasureError):
        m.correction(ref, dco, ref[15] - 1e-9, 20, 10, 24)     # too few before
    with pytest.raises(m.MeasureError):
        m.correction(ref, dco, ref[15] - 1e-9, 5, 20, 24)      # too few after
    with pytest.raises(m.MeasureError):
        m.correction(ref, dco[dco < ref[20]], ref[15] - 1e-9, 5, 10, 24)  # DCO stops
    with pytest.raises(m.MeasureError):
        m.correction(ref, dco, ref[15] - 1e-9, 5, 10, 0)


def test_correction_cli(tmp_path):
    T = 20e-9
    ref = 10e-9 + T * np.arange(22)
    t_track = ref[8]
    dco = _dco_edges(24 / T * (1 - 100e-6), 24 / T * (1 + 40e-6), t_track, ref[-1] + 3e-9)
    t = np.arange(0.0, ref[-1] + 2e-9, 5e-12)
    def clk(edges, width):
        v = np.zeros_like(t)
        for x in edges:
            v += np.clip((t - x) / 10e-12 + 0.5, 0, 1) - np.clip((t - x - width) / 10e-12 + 0.5, 0, 1)
        return 1.8 * np.clip(v, 0, 1)
    p = write(tmp_path, "c.txt", ["time", "v(ref)", "v(dco)"], zip(t, clk(ref, 10e-9), clk(dco, 0.4e-9)))
    import io, contextlib
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = m.main(["correction", p, "--ref", "v(ref)", "--ref-level", "0.9", "--col", "v(dco)",
                     "--level", "0.9", "--from", repr(float(t_track - 1e-9)), "--before", "5",
                     "--n", "10", "--ratio", "24"])
    assert rc == 0
    change = float(buf.getvalue().split()[0])
    assert change == pytest.approx(140e-6, abs=5e-6)
    assert m.main(["correction", p, "--ref", "v(ref)", "--ref-level", "0.9", "--col", "v(dco)",
                   "--level", "0.9", "--from", repr(float(t_track - 1e-9)), "--n", "10"]) == 1


# ------------------------------------------------------------- edge time
def trapezoid(t_rise, t_fall, f=100e6, n=4, dt=1e-12, vdd=1.8):
    """A clock of linear ramps: 0-100 % rise t_rise, fall t_fall (s)."""
    t = np.arange(0.0, n / f, dt)
    x = (t % (1 / f))
    hi = 0.5 / f
    v = np.where(x < t_rise, x / t_rise, np.where(x < hi, 1.0,
                 np.where(x < hi + t_fall, 1.0 - (x - hi) / t_fall, 0.0)))
    return t, vdd * v


@pytest.mark.parametrize("tr,tf", [(375e-12, 90e-12), (90e-12, 375e-12)])
def test_edge_time_known_rise_and_fall(tr, tf):
    # linear ramps: 10-90 % is 0.8 of the 0-100 % ramp, each edge its own
    t, v = trapezoid(tr, tf)
    assert m.edge_time(t, v, 0.18, 1.62, "rise") == pytest.approx(0.8 * tr, abs=0.01e-12)
    assert m.edge_time(t, v, 0.18, 1.62, "fall") == pytest.approx(0.8 * tf, abs=0.01e-12)


def test_edge_time_median_and_skip():
    # the first edge slower, then three of 300 ps: the median and a skip
    # past the first both give 0.8 x 300 ps
    t, v = trapezoid(300e-12, 100e-12)
    v = np.where(t < 2e-9, np.clip(t / 1.5e-9, 0, 1) * 1.8, v)
    assert m.edge_time(t, v, 0.18, 1.62, "rise") == pytest.approx(240e-12, abs=0.01e-12)
    assert m.edge_time(t, v, 0.18, 1.62, "rise", skip=5e-9) == pytest.approx(240e-12, abs=0.01e-12)


def test_edge_time_glitch_is_no_edge():
    # up through 10 %, back down, then a full 300 ps edge: the glitch's
    # start is not paired with the later 90 % crossing
    t = np.arange(0.0, 3e-9, 1e-12)
    v = np.interp(t, [0, 0.2e-9, 0.3e-9, 0.5e-9, 1.0e-9, 1.375e-9, 3e-9], [0, 0.5, 0.5, 0, 0, 1.8, 1.8])
    assert m.edge_time(t, v, 0.18, 1.62, "rise") == pytest.approx(300e-12, abs=0.01e-12)


def test_edge_time_fails_on_bad_input():
    t, v = trapezoid(300e-12, 100e-12)
    with pytest.raises(m.MeasureError):
        m.edge_time(t, v, 1.62, 0.18)           # levels swapped
    with pytest.raises(m.MeasureError):
        m.edge_time(t, np.zeros_like(t), 0.18, 1.62)   # no edge
    with pytest.raises(m.MeasureError):
        m.edge_time(t, v, 0.18, 1.62, "up")


def test_edge_time_command_line(tmp_path, capsys):
    t, v = trapezoid(375e-12, 90e-12, n=3, dt=5e-12)
    p = write(tmp_path, "w.txt", ["time", "v(fb)"], zip(t, v))
    assert m.main(["edgetime", p, "--col", "v(fb)", "--vdd", "1.8"]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(300e-12, abs=0.05e-12)
    assert m.main(["edgetime", p, "--col", "v(fb)", "--vdd", "1.8", "--edge", "fall"]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(72e-12, abs=0.05e-12)
    assert m.main(["edgetime", p, "--col", "v(fb)"]) == 1


# --------------------------------------------------------------- follow
def _follow_file(tmp_path, f_ring, f_out, t_end=12e-9, dt=2e-12, name="fol.txt"):
    """A tap pair at f_ring (p and its complement) and an output at f_out
    (0: a static output)."""
    t, p = square(f_ring, 0.5, t_end, dt=dt, hi=1.3)
    n = 1.3 - p
    if f_out > 0:
        _, o = square(f_out, 0.5, t_end, dt=dt, delay=0.13e-9)
    else:
        o = np.zeros_like(t)
    path = tmp_path / name
    np.savetxt(path, np.column_stack([t, p, n, o]), header="time v(t3p) v(t3n) v(clk_out)", comments="")
    return path


def _windows(tmp_path, pairs):
    w = tmp_path / "fol.win"
    w.write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in pairs))
    return str(w)


def _follow(path, win, div=1):
    import io
    from contextlib import redirect_stdout
    buf = io.StringIO()
    with redirect_stdout(buf):
        rc = m.main(["follow", str(path), "--col", "v(t3p)", "--col2", "v(t3n)",
                     "--out-col", "v(clk_out)", "--out-level", "0.9", "--windows", win,
                     "--div", str(div)])
    return rc, buf.getvalue().split("\n")


def test_follow_known(tmp_path):
    # an output at the ring's frequency follows (0 %); one at half of it is
    # 50 % off as a receiver and 0 % as a divide-by-two; none is 100 %
    win = _windows(tmp_path, [(2e-9, 10e-9)])
    rc, out = _follow(_follow_file(tmp_path, 1.0e9, 1.0e9), win)
    assert rc == 0 and float(out[0]) < 0.05
    rc, out = _follow(_follow_file(tmp_path, 1.0e9, 0.5e9), win)
    assert rc == 0 and abs(float(out[0]) - 50.0) < 0.5
    rc, out = _follow(_follow_file(tmp_path, 1.0e9, 0.5e9), win, div=2)
    assert rc == 0 and float(out[0]) < 0.05
    rc, out = _follow(_follow_file(tmp_path, 1.0e9, 0.0), win)
    f_ring, f_out, err = (float(x) for x in out[1].split())
    assert rc == 0 and abs(f_ring - 1.0e9) < 1e6 and f_out == 0.0 and err == 100.0


def test_follow_worst_either_order(tmp_path):
    # two windows, the output following in one and not in the other: the
    # worst is the failing one whichever comes first
    t = np.arange(0.0, 20e-9, 2e-12)
    _, p = square(1.0e9, 0.5, 20e-9, dt=2e-12, hi=1.3)
    _, o = square(1.0e9, 0.5, 20e-9, dt=2e-12, delay=0.13e-9)
    for dead_first in (True, False):
        oo = o.copy()
        if dead_first:
            oo[t < 10e-9] = 0.0
        else:
            oo[t >= 10e-9] = 0.0
        path = tmp_path / f"w{int(dead_first)}.txt"
        np.savetxt(path, np.column_stack([t, p, 1.3 - p, oo]),
                   header="time v(t3p) v(t3n) v(clk_out)", comments="")
        rc, out = _follow(path, _windows(tmp_path, [(1e-9, 9.5e-9), (11e-9, 19.5e-9)]))
        rows = [[float(x) for x in ln.split()] for ln in out[1:3]]
        assert rc == 0 and float(out[0]) == 100.0
        assert [r[2] == 100.0 for r in rows] == ([True, False] if dead_first else [False, True])


def test_follow_swapped_edge_and_direction(tmp_path):
    # the ring read from its complement as the first column still gives its
    # frequency; a ring that does not run in a window fails
    win = _windows(tmp_path, [(2e-9, 10e-9)])
    path = _follow_file(tmp_path, 1.2e9, 1.2e9)
    rc, out = _follow(path, win)
    assert rc == 0 and abs(float(out[1].split()[0]) - 1.2e9) < 2e6
    dead = tmp_path / "dead.txt"
    t = np.arange(0.0, 12e-9, 2e-12)
    np.savetxt(dead, np.column_stack([t, 0 * t + 1.3, 0 * t, 0 * t]),
               header="time v(t3p) v(t3n) v(clk_out)", comments="")
    rc, _ = _follow(dead, win)
    assert rc == 1


def test_follow_bad_inputs_fail(tmp_path):
    win = _windows(tmp_path, [(2e-9, 10e-9)])
    path = _follow_file(tmp_path, 1.0e9, 1.0e9)
    # no such output column, a missing window file, a garbled file, a bad ratio
    assert m.main(["follow", str(path), "--col", "v(t3p)", "--col2", "v(t3n)",
                   "--out-col", "v(cmos_b)", "--out-level", "0.9", "--windows", win]) == 1
    assert m.main(["follow", str(path), "--col", "v(t3p)", "--col2", "v(t3n)",
                   "--out-col", "v(clk_out)", "--out-level", "0.9",
                   "--windows", str(tmp_path / "none.win")]) == 1
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(t3p) v(t3n) v(clk_out)\n0 1 0 0\n1e-12 x 0 0\n")
    assert m.main(["follow", str(bad), "--col", "v(t3p)", "--col2", "v(t3n)",
                   "--out-col", "v(clk_out)", "--out-level", "0.9", "--windows", win]) == 1
    assert m.main(["follow", str(path), "--col", "v(t3p)", "--col2", "v(t3n)",
                   "--out-col", "v(clk_out)", "--out-level", "0.9", "--windows", win,
                   "--div", "3"]) == 1
    assert m.main(["follow", str(path), "--col", "v(t3p)", "--col2", "v(t3n)",
                   "--windows", win]) == 1
