"""Known answers for the model's DCO, phase engine, sequencer, band search
and loop. The figures are tests/cases/model_figures.toml (not a corner)."""
import copy
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.__main__ import main  # noqa: E402
from model.bandsearch import P_END, P_FB, P_FN, P_SAR, BandSearch  # noqa: E402
from model.dco import Dco, PhaseTrack  # noqa: E402
from model.figures import read_figures  # noqa: E402
from model.linear import ProportionalLogic, step_response  # noqa: E402
from model.loop import ACQUIRE, BAND, DECIDE, HOLD, QUALIFY, REALIGN, TRACK, Logic, Loop  # noqa: E402
from model.scenarios import coldstart, position_scale, relock_from, relock_record  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_figures.toml")


@pytest.fixture(scope="module")
def fig():
    return read_figures(CASE)


# ------------------------------------------------------------ DCO
def test_phase_integrates_to_a_known_count():
    p = PhaseTrack(0.0, 0.0, 1.2e9)
    p.set_freq(10e-9, 0.8e9)
    # 1.2 GHz for 10 ns, then 0.8 GHz for 5 ns: 12 + 4 cycles
    assert p.theta(15e-9) == pytest.approx(16.0, abs=1e-9)
    assert p.theta(10e-9) == pytest.approx(12.0, abs=1e-9)
    assert p.time_at(14.0) == pytest.approx(12.5e-9, abs=1e-18)
    assert p.time_at(6.0) == pytest.approx(5e-9, abs=1e-18)


def test_dco_frequency_from_the_table(fig):
    d = Dco.from_figures(fig)
    c = 0.6e9 * (1.75 / 0.6) ** (40 / 63)
    assert d.freq(40, 0) == pytest.approx(0.95 * c, rel=1e-6)
    assert d.freq(40, 1023) == pytest.approx(1.05 * c, rel=1e-6)
    assert d.freq(40, 1023 * 3 // 4) == pytest.approx(c * (0.95 + 0.1 * (767 / 1023)), rel=1e-6)
    # up in gear 10 adds 1.25 % of f, dn removes it; gear 00 1.25e-4
    assert d.freq(40, 512, gear=2, up=1) / d.freq(40, 512) == pytest.approx(1.0125, abs=1e-12)
    assert d.freq(40, 512, gear=2, dn=1) / d.freq(40, 512) == pytest.approx(0.9875, abs=1e-12)
    assert d.freq(40, 512, gear=0, up=1) / d.freq(40, 512) == pytest.approx(1.000125, abs=1e-12)
    with pytest.raises(ValueError):
        d.freq(40, 512, up=1, dn=1)
    with pytest.raises(ValueError):
        d.freq(64, 0)


def test_fb_edges_counted_over_64_reference_cycles(fig):
    # the DCO at 1.5 N f_ref: fb at 75 MHz, 96 edges in 64 reference periods
    for n in (16, 20, 24):
        lg = ProportionalLogic(1.5 * n * fig.f_ref, 0.0, 1 / fig.f_ref)
        L = Loop(fig, n, seed=3, logic=lg, detector="linear")
        L.run(80)
        T = 1 / fig.f_ref
        assert L.an.count(70.5 * T) - L.an.count(6.5 * T) == 96


def test_selfosc_count_and_mode(fig):
    # f_osc 1.2 GHz: fb = 1.2e9 / 12 = 100 MHz, C = 128 in 64 cycles;
    # CML since 106 * 128 >= 256 * 24
    L = Loop(fig, 24, seed=5)
    L.run(200, until=lambda L: L.logic.state == DECIDE)
    L.run(1)
    assert L.logic.c_count == 128 and L.logic.mode_tspc == 0
    # f_osc 0.5 GHz: C = 53 or 54 (53.3), 106 * C < 6144: TSPC
    L = Loop(fig.with_(f_osc=0.5e9), 24, seed=5)
    L.run(200, until=lambda L: L.logic.state == DECIDE)
    L.run(1)
    assert L.logic.c_count in (53, 54) and L.logic.mode_tspc == 1


def test_sequence_timing_to_acquire(fig):
    # 1 IDLE + 50 BIAS + 72 SELFOSC + 1 DECIDE + 16 START, BAND from edge
    # 139; the search takes 960 cycles (6 x (8 + 64) + 2 x (8 + 256)) and
    # its done flag one more edge; 4 REALIGN: ACQUIRE after edge 1103
    L = Loop(fig.scaled(position_scale(fig, 24, 0.5)[0]), 24, seed=2)
    states = []
    for k in range(1110):
        L.run(1)
        states.append(L.logic.state)
    assert states.index(BAND) == 139
    assert states.index(REALIGN) == 1100
    assert states.index(ACQUIRE) == 1104


# ------------------------------------------------------------ band search
def feed(bs, ratio_of, cycles=3000, lost_at=()):
    """Drive a band search with per-cycle counts from a fake DCO whose fb
    runs at ratio_of(band, fine) times the reference; the codes reach the
    DCO one cycle after the search sets them (the loop filter's flops).
    Returns (cycles, windows logged)."""
    acc, n, log = 0.37, 0, []
    codes = (bs.band, bs.fine)
    while not bs.done and n < cycles:
        acc += ratio_of(*codes)
        step = int(math.floor(acc))
        acc -= step
        codes = (bs.band, bs.fine)
        bs.step(1, 0, min(step, 7), int(n in lost_at), log)
        n += 1
    return n, log


def test_band_search_known_answer():
    # fb / f_ref = 0.9 + 0.01 b at mid-scale: the target (1.0) is band 10
    bs = BandSearch()
    n, log = feed(bs, lambda b, f: 0.9 + 0.01 * b + 0.0001 * (f - 512))
    assert bs.done and not bs.cal_fail and bs.band == 10 and bs.fine == 512
    assert [x[1] for x in log if x[0] == P_SAR] == [32, 16, 8, 12, 10, 11]
    # B = 10 counted at W2 reads 256 (exactly the target): no neighbour
    # window, B kept; six binary windows and one of W2
    assert [(x[0], x[1], x[3]) for x in log if x[0] != P_SAR] == [(P_FB, 10, 256)]
    assert n == 6 * (8 + 64) + (8 + 256)


def test_band_search_keeps_a_bit_at_the_target_count():
    # a count of exactly W1 keeps the bit (only a count above W1 clears it)
    bs = BandSearch()
    n, log = feed(bs, lambda b, f: 1.0)
    assert [x[1] for x in log if x[0] == P_SAR] == [32, 48, 56, 60, 62, 63]
    assert bs.band == 63 and not bs.cal_fail


def test_band_search_picks_the_nearer_neighbour():
    # bands 3 % apart: band 19 at 0.975 and 20 at 1.005. Binary steps end
    # at B = 19; B at W2 reads 249 (below 256), its neighbour 20 reads 257:
    # 20 is nearer
    bs = BandSearch()
    n, log = feed(bs, lambda b, f: 0.405 + 0.03 * b)
    assert [x[1] for x in log if x[0] == P_SAR][-1] in (19, 20)
    assert [(x[0], x[1]) for x in log if x[0] != P_SAR] == [(P_FB, 19), (P_FN, 20)]
    assert bs.band == 20
    # bands 6 % apart: band 19 at 0.99 (W2 253) and 20 at 1.05 (269): keep 19
    bs = BandSearch()
    n, log = feed(bs, lambda b, f: 0.99 + 0.06 * (b - 19))
    assert [(x[0], x[1]) for x in log if x[0] != P_SAR] == [(P_FB, 19), (P_FN, 20)]
    assert bs.band == 19
    # the neighbour below when B counts fast at W2: band 20 at 1.003 keeps
    # its bit (W1 count 64), reads 257 at W2; band 19 at 0.97 reads 249:
    # 20 is kept
    bs = BandSearch()
    n, log = feed(bs, lambda b, f: (1.03 + 0.03 * (b - 21)) if b > 20 else
                  (1.003 if b == 20 else 0.97 - 0.03 * (19 - b)))
    assert [(x[0], x[1], x[3]) for x in log if x[0] != P_SAR] == [(P_FB, 20, 257), (P_FN, 19, 249)]
    assert bs.band == 20


def test_band_search_end_bands():
    # above band 63 at mid, reached at fine 1023: keep 63, no cal_fail
    bs = BandSearch()
    n, log = feed(bs, lambda b, f: 0.5 + 0.0075 * b + 0.0002 * (f - 512))
    assert bs.band == 63 and not bs.cal_fail and bs.fine == 512
    assert [(x[0], x[2]) for x in log if x[0] == P_END] == [(P_END, 1023)]
    # beyond band 63 even at fine 1023: cal_fail
    bs = BandSearch()
    feed(bs, lambda b, f: 0.5 + 0.007 * b + 0.00001 * (f - 512))
    assert bs.cal_fail and bs.band == 63
    # below band 0 at fine 0: cal_fail; within reach at fine 0: band 0
    bs = BandSearch()
    feed(bs, lambda b, f: 1.05 + 0.01 * b + 0.00001 * (f - 512))
    assert bs.cal_fail and bs.band == 0
    bs = BandSearch()
    n, log = feed(bs, lambda b, f: 1.005 + 0.01 * b + 0.0001 * (f - 512))
    assert bs.band == 0 and not bs.cal_fail
    assert [(x[0], x[2]) for x in log if x[0] == P_END] == [(P_END, 0)]


def test_band_search_void_window_restarts():
    bs = BandSearch()
    for _ in range(8 + 30):
        bs.step(1, 0, 1, 0)
    assert bs.win == 30
    bs.step(1, 0, 4, 0)         # a step above 3: void, back to settling
    assert (bs.win, bs.tmr, bs.voids) == (0, 0, 1)
    bs.step(1, 0, 5, 0)         # the same void run: counted once
    assert bs.voids == 1
    for _ in range(8 + 63):
        bs.step(1, 0, 1, 0)
    assert bs.band == 32        # the window has one cycle left
    bs.step(1, 0, 2, 0)         # count 65 (fast) at band 32: bit 5 cleared
    assert bs.band == 16 and bs.voids == 0
    # the loss flag voids too; eight void events in one window set fail
    for i in range(7):
        bs.step(1, 0, 1, 1)
        bs.step(1, 0, 1, 0)
        assert bs.voids == i + 1 and not bs.done
    bs.step(1, 0, 1, 1)
    assert bs.done and bs.cal_fail and bs.fine == 512
    # fail holds until clr (IDLE), while en is low
    bs.step(0, 0, 1, 0)
    assert bs.cal_fail and bs.band == 32
    bs.step(0, 1, 1, 0)
    assert not bs.cal_fail


def test_loop_band_search_finds_the_target_band(fig):
    # 1.2 GHz in the test table: between band 40 (1.1869 GHz) and 41
    # (1.2075 GHz) at mid-scale; 41 is nearer
    L = Loop(fig, 24, seed=4)
    L.run(1300, until=lambda L: L.logic.state == REALIGN)
    assert L.logic.state == REALIGN and L.logic.dlf.band == 41 and L.logic.dlf.fine == 512


@pytest.mark.parametrize("scale", [0.5, 3.0])
def test_loop_cal_fail_beyond_the_range(fig, scale):
    # the search ends at the end band with cal_fail; ACQUIRE still runs,
    # lock is never claimed
    L = Loop(fig.scaled(scale), 24, seed=4)
    L.run(1600)
    assert L.logic.bs.cal_fail and L.logic.cal_fail and L.logic.state in (ACQUIRE, TRACK)
    assert L.logic.dlf.band == (63 if scale < 1 else 0)
    assert not L.logic.lock


# ------------------------------------------------------------ linear loop
def closed_form(coeffs, init, k):
    """e[k] = sum c_i r_i^k for the recursion with characteristic
    polynomial coeffs, fitted to its first values init."""
    r = np.roots(coeffs)
    V = np.array([[ri ** j for ri in r] for j in range(len(init))])
    c = np.linalg.solve(V, np.array(init, dtype=complex))
    return np.real(np.array([np.sum(c * r ** j) for j in range(k)]))


def test_linear_step_response_one_cycle_latency(fig):
    # e[k+1] = e[k] - g e[k-1]; roots (1 +- sqrt(1 - 4 g)) / 2
    g, e0 = 0.2, 100e-12
    e = np.array(step_response(fig, 24, g, e0, 40))
    r1, r2 = (1 + math.sqrt(1 - 4 * g)) / 2, (1 - math.sqrt(1 - 4 * g)) / 2
    A, B = e0 * (1 - r2) / (r1 - r2), e0 * (r1 - 1) / (r1 - r2)
    k = np.arange(40)
    want = A * r1 ** k + B * r2 ** k
    assert np.max(np.abs(e - want)) < 0.2e-12
    assert e[0] == pytest.approx(e0, abs=1e-15) and e[1] == pytest.approx(e0, abs=0.2e-12)
    assert e[2] == pytest.approx(0.8 * e0, abs=0.2e-12)
    # a loop gain off by a factor of 2 misses the closed form by far more
    e2 = np.array(step_response(fig, 24, 2 * g, e0, 40))
    assert np.max(np.abs(e2 - want)) > 10e-12


def test_linear_step_response_two_cycle_latency(fig):
    # a decision delay past T/2 is captured a cycle later: e[k+1] = e[k] - g e[k-2]
    g, e0 = 0.1, 100e-12
    f2 = fig.with_(det_delay=12e-9)
    e = np.array(step_response(f2, 20, g, e0, 60))
    want = closed_form([1, -1, 0, g], [e0, e0, e0], 60)
    assert np.max(np.abs(e - want)) < 0.2e-12
    # with one cycle of latency instead the answer differs by far more
    e1 = np.array(step_response(fig, 20, g, e0, 60))
    assert np.max(np.abs(e1 - want)) > 5e-12


def test_linear_step_response_with_control_delay(fig):
    # the DCO changes a T after the edge: e[k+1] = e[k] - g (1 - a) e[k-1] - g a e[k-2]
    g, e0, a = 0.25, 100e-12, 0.5
    f2 = fig.with_(ctrl_delay=a * 20e-9 * 0.999)
    e = np.array(step_response(f2, 16, g, e0, 50))
    a = 0.999 * a
    want = closed_form([1, -1, g * (1 - a), g * a], [e0, e0, e0 * (1 - g * (1 - a))], 50)
    assert np.max(np.abs(e - want)) < 0.2e-12


def test_linear_sign_matters(fig):
    # a negative gain (a swapped sign) does not settle
    e = np.array(step_response(fig, 24, -0.2, 100e-12, 20))
    assert abs(e[-1]) > 1e-9 or not np.all(np.isfinite(e))


# ------------------------------------------------------------ whole loop
@pytest.mark.parametrize("n", [16, 20, 24])
def test_cold_start_locks(fig, n):
    L, t = coldstart(fig, n, 0.5, seed=11, record=True)
    assert t is not None
    assert 16.78e-6 < t < 60e-6
    # in lock: fb within 50 ps of the reference over the last 20 cycles
    # (offset 0 here), and the DCO at N f_ref within the tracking step
    L.run(100)
    ph = np.array([r[6] for r in L.rec[-20:]])
    fe = np.array([r[7] for r in L.rec[-100:]])
    assert np.max(np.abs(ph)) < 50e-12
    assert abs(np.mean(fe)) < 20e-6
    assert L.logic.lock == 1 and L.logic.state == TRACK


def test_relock_goes_through_qualify_realign_and_gear_10(fig):
    L, t = coldstart(fig, 24, 0.25, seed=12, record=True)
    L.run(200)
    fine = L.logic.dlf.fine
    R, tr = relock_from(L, 2e-6, 0.5)
    assert tr is not None and tr > 0
    rec = R.rec[len(L.rec):]
    states = [r[1] for r in rec]
    # the clk_q timer flags the loss in the gap: HOLD at the first
    # returning edge, for three edges (the flag, then two ref flops)
    assert states[:3] == [HOLD] * 3
    q = states.index(QUALIFY)
    assert q == 3
    assert states[q:q + 8] == [QUALIFY] * 8 and states[q + 8:q + 12] == [REALIGN] * 4
    assert states[q + 12] == ACQUIRE and rec[q + 12][2] == 2
    # holdover held the code: the first returning cycle's fine is the old one, +-1 (sigma-delta)
    assert abs(rec[0][4] - fine) <= 1


@pytest.mark.parametrize("msel, r, f, want", [
    (0, 1, 0, 1), (0, 0, 1, 0),     # N = 16: the rising-edge flop
    (1, 1, 0, 1), (1, 0, 1, 0),     # N = 20: the rising-edge flop
    (2, 1, 0, 0), (2, 0, 1, 1),     # N = 24: the falling-edge flop
])
def test_stall_flop_by_msel(msel, r, f, want):
    lg = Logic(24, 106)
    lg.msel, lg.stall_r, lg.stall_f = msel, r, f
    assert lg.stall == want


def test_relock_record_is_the_figures_run(fig):
    # the same run as figures() makes for N = 16, position 0.25, phase 0.5
    rows = relock_record(fig, 16, 0.25, 0.5)
    L, t = coldstart(fig, 16, 0.25, 1 + 1000 * 16 + 2)
    L.run(200)
    if not L.logic.lock:
        L.run(1000, until=lambda L: L.logic.lock)
    _, tr = relock_from(L, 2e-6, 0.5)
    assert rows[-1][10] == 1 and abs(rows[-1][0] - tr * 1e6) < 1e-9
    states = [r[1] for r in rows]
    assert states[:3] == ["HOLD"] * 3 and states[3:11] == ["QUALIFY"] * 8
    assert states[11:15] == ["REALIGN"] * 4 and states[15] == "ACQUIRE" and states[-1] == "TRACK"
    assert rows[15][2] == 2 and rows[15][3] == 1      # gear 10, phase-only
    assert all(r[10] == 0 for r in rows[:-1])


@pytest.mark.parametrize("arg", ["20,0.3,0.5", "18,0.25,0.5", "20,0.25", "20,0.25,1.5", "x"])
def test_command_line_trace_relock_refuses_a_garbled_run(arg, capsys):
    assert main([CASE, "--trace-relock", arg]) == 1
    assert "--trace-relock" in capsys.readouterr().err


def test_command_line_trace_relock(capsys):
    assert main([CASE, "--trace-relock", "16,0.25,0.5"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[2].split()[1] == "HOLD" and out[-2].split()[10] == "1"
    assert math.isfinite(float(out[-1].split(" = ")[1]))


def test_command_line_prints_figures(capsys):
    assert main([CASE, "--positions", "8", "--phases", "1"]) == 0
    out = capsys.readouterr().out
    vals = dict(ln.split(" = ") for ln in out.splitlines() if " = " in ln)
    assert float(vals["coldstart_us"]) > 16.78
    assert int(vals["coldstart_runs"]) == 24
    assert math.isfinite(float(vals["relock_us"]))


# ------------------------------------------------------------ bandwidth
@pytest.mark.parametrize("g", [0.2, 0.3])
def test_bandwidth_of_the_linear_loop(fig, g):
    # decision at edge k, DCO change at edge k+1, fb edge k+2 moved:
    # H(z) = g z^-2 / (1 - z^-1 + g z^-2); -3 dB at 2.47 MHz (g = 0.2) and
    # 5.16 MHz (g = 0.3) at 50 MHz
    from model.bandwidth import sweep
    lg = ProportionalLogic(24 * fig.f_ref, g, 1 / fig.f_ref)
    L = Loop(fig, 24, seed=1, jitter_rms=0.0, logic=lg, detector="linear")
    L.an.dco_origin = 0.24
    L.an.dco_lo = -math.inf
    L.run(50)
    f3, fs, res = sweep(L, 10e-12, cycles=2048, points=16)
    z = np.exp(2j * np.pi * np.array(fs) / fig.f_ref)
    H = g * z ** -2 / (1 - z ** -1 + g * z ** -2)
    assert np.max(np.abs(np.array([m for m, _ in res]) - np.abs(H))) < 0.002
    assert f3 == pytest.approx({0.2: 2.47e6, 0.3: 5.16e6}[g], rel=0.03)


def test_f3db_interpolation():
    from model.bandwidth import f3db
    assert f3db([1e6, 4e6], [1.0, 0.5]) == pytest.approx(math.exp(math.log(1e6) + (1 - 0.7071068) / 0.5 * math.log(4)), rel=1e-6)
    assert f3db([1e6, 2e6, 4e6], [1.2, 1.5, 0.9]) == math.inf
    assert f3db([1e6, 2e6, 4e6], [1.2, 1.5, 0.2]) < 4e6


# ------------------------------------------------------------ phase step
def test_settle_of_a_known_record():
    from model.phasestep import settle
    e = np.concatenate([np.linspace(60e-12, 0.0, 13), np.zeros(30)])
    k, step, lock = settle(e)
    # 10 % of 60 ps is 6 ps: the ramp reaches 5 ps at k = 12 * 55 / 60 = 11
    assert (k, step, lock) == (11, pytest.approx(60e-12), 0.0)
    k2, step2, _ = settle(-e)
    assert k2 == 11 and step2 == pytest.approx(-60e-12)


def test_track_run_starts_at_the_step_and_locks(fig):
    from model.phasestep import fine_for_target, settle, track_run
    band, fine = fine_for_target(fig, 24)
    assert band == 41
    L, e = track_run(fig, 24, band, fine, 60e-12, 80, jitter_rms=0.0)
    assert e[0] == pytest.approx(60e-12, abs=0.01e-12)
    k, step, lock = settle(e)
    # the tracking gear slews at most 1.25e-4 * 20 ns = 2.5 ps a cycle
    assert 60e-12 / 2.5e-12 * 0.5 < k < 60
    assert abs(lock) < 10e-12


# ------------------------------------------------------------ loss timers
def test_clk_q_timer_flags_at_1p5_m():
    # M = 6: limit 9. Six clk_q edges a reference period never flag; with
    # the reference gone the flag rises at the twelfth edge after the last
    # reference edge (two synchronising flops, the compare flop, then 9
    # edges without a change), and falls at the third edge after it returns
    from model.lor import Domain
    d = Domain(2)
    g = 0
    for _ in range(20):
        g = (g + 1) & 3
        assert d.edges(6, g, 9) == 0 and not d.lost
    g = (g + 1) & 3
    assert d.edges(200, g, 9) == 12 and d.lost
    g = (g + 1) & 3
    d.edges(2, g, 9)
    assert d.lost
    d.edges(1, g, 9)
    assert not d.lost
    # M = 4: limit 6, flag at the ninth edge
    d = Domain(2)
    for _ in range(5):
        g = (g + 1) & 3
        d.edges(4, g, 6)
    assert d.edges(50, (g + 1) & 3, 6) == 9


def test_fb_timer_limit_two_trips_on_three_edges_a_period():
    # one synchronising flop: L edges a period never trip a limit of L;
    # L + 1 do, at the first edge of the next period
    from model.lor import Domain
    d = Domain(1, lim_sync=True, lim_rst=2)
    g = 0
    for _ in range(10):
        g = (g + 1) & 3
        assert d.edges(2, g, 2) == 0
    g = (g + 1) & 3
    assert d.edges(3, g, 2) == 0
    g = (g + 1) & 3
    assert d.edges(1, g, 2) == 1 and d.lost


def test_holdover_forces_up_and_dn_low(fig):
    # in TRACK the loss flag rises inside the gap: from then on the DCO
    # runs at band and fine with no proportional step
    L, t = coldstart(fig, 24, 0.5, seed=13)
    L.run(50)
    R = copy.deepcopy(L)
    R.lose_reference(2e-6, 0.5)
    t_back = R.t_next
    band, fine, up, dn = R.logic.dlf.band, R.logic.dlf.fine, R.logic.up, R.logic.dn
    R.run(1)
    assert R.logic.lost_a and R.logic.up == 0 and R.logic.dn == 0
    f_hold = R.an.dco.freq(band, fine)
    assert R.an.track.freq_at(t_back - 10e-9) == pytest.approx(f_hold, rel=1e-12)
    # before the flag (the first 2 periods of the gap) the last up/dn held
    f_prop = R.an.dco.freq(band, fine, R.logic.dlf.gear, up, dn)
    assert R.an.track.freq_at(L.t_next + 5e-9) == pytest.approx(f_prop, rel=1e-12)
    assert up or dn


def test_worst_of_runs_in_both_orders():
    from model.scenarios import worst
    a, b = (9.5e-6, 16, 0.0), (10.2e-6, 24, 0.5)
    assert worst([a, b]) == b and worst([b, a]) == b
    c = (math.inf, 20, 0.25)
    assert worst([a, c, b]) == c and worst([c, b, a]) == c
    with pytest.raises(ValueError):
        worst([])
