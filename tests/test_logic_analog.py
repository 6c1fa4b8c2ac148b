"""Known-answer tests of the cocotb logic bench's analog side
(tests/cocotb/analog.py): the divider ratios and stall, fb and clk_q rates
of the running DCO and of the self-oscillation, a glitch-free mux switch,
and the detector's sign."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, os.path.join(HERE, "cocotb"))
from analog import Analog, Div456, is_therm, unpack_ctl  # noqa: E402
from model.figures import read_figures  # noqa: E402

FIG = read_figures(os.path.join(HERE, "..", "model", "corners", "tt.toml"))


def fb_rises(div, msel, n, stall=0):
    out, prev = [], div.fb
    for i in range(n):
        fb = div.clock(msel, stall)
        if fb and not prev:
            out.append(i)
        prev = fb
    return out


@pytest.mark.parametrize("msel, m", [(0, 4), (1, 5), (2, 6), (3, 6)])
def test_div456_ratio(msel, m):
    r = fb_rises(Div456(3), msel, 80)[2:]
    assert set(np.diff(r)) == {m}


def test_div456_high_two_clocks():
    d = Div456(0)
    lv = [d.clock(1, 0) for _ in range(40)][10:]
    # M = 5: high 2 clocks, low 3
    assert sum(lv) == 2 * len(lv) // 5


def test_div456_stall_holds_fb_low():
    d = Div456(0)
    for _ in range(20):
        d.clock(2, 0)
    lv = [d.clock(2, 1) for _ in range(30)]
    rises = [i for i in range(1, 30) if lv[i] and not lv[i - 1]]
    assert all(i < 3 for i in rises)           # the last rise by the third edge
    assert not any(lv[8:])


def run(an, t_end):
    """Advance to t_end; the outputs' rising edges by kind."""
    ev = {"q": [], "f": []}
    while True:
        an.advance(t_end)
        if not an.out:
            return ev
        t, k, v = an.out.popleft()
        if v:
            ev[k].append(t)


def start(f_osc=None, **ctl):
    fig = FIG if f_osc is None else FIG.with_(f_osc=f_osc)
    an = Analog(fig, np.random.default_rng(3), jitter_rms=0.0)
    c = {"bias_en": 1, "mux_rst_n": 1}
    c.update(ctl)
    an.set_controls(0.0, c)
    return an


@pytest.mark.parametrize("msel, n", [(0, 16), (1, 20), (2, 24)])
def test_running_rates(msel, n):
    an = start(dco_en=1, band=51, fine=479, msel=msel)
    f = an.dco.freq(51, 479)
    ev = run(an, 2e-6)
    fq = (len(ev["q"]) - 1) / (ev["q"][-1] - ev["q"][0])
    ff = (len(ev["f"]) - 1) / (ev["f"][-1] - ev["f"][0])
    assert fq == pytest.approx(f / 4, rel=1e-3)
    assert ff == pytest.approx(f / n, rel=2e-3)


def test_selfosc_rate():
    an = start(hold=1, f_osc=1.2e9)
    ev = run(an, 2e-6)
    ff = (len(ev["f"]) - 1) / (ev["f"][-1] - ev["f"][0])
    assert ff == pytest.approx(1.2e9 / 12, rel=2e-3)


def test_up_changes_frequency_by_prop_step():
    an = start(dco_en=1, band=51, fine=479, gear=3)
    f0 = an.dco_freq_now(0.0)
    an.set_controls(1e-9, {"up": 1})
    assert an.dco_freq_now(2e-9) / f0 - 1 == pytest.approx(FIG.prop_step[3], rel=1e-9)
    an.set_controls(3e-9, {"up": 0, "dn": 1})
    assert an.dco_freq_now(4e-9) / f0 - 1 == pytest.approx(-FIG.prop_step[3], rel=1e-9)


def test_mux_switch_is_glitch_free():
    an = start(dco_en=1, band=51, fine=479, msel=2)
    run(an, 100e-9)
    an.set_controls(an.t, {"tspc_en": 1})
    run(an, 200e-9)
    an.set_controls(an.t, {"sel_tspc": 1})
    edges = []
    while an.t < 400e-9:
        an.advance(400e-9)
        if not an.out:
            break
        t, k, v = an.out.popleft()
        if k == "q":
            edges.append(t)
    assert an.en_b == 1 and an.en_a == 0        # switched
    half = 2.0 / an.dco.freq(51, 479)           # clk_q half period: 2 DCO cycles
    assert min(np.diff(edges)) >= 0.99 * half


def test_detector_sign():
    an = start()
    an.fb_hist.append((10e-9, 1))
    # fb rose 0.2 ns before the sampling point: early; 0.2 ns after: late
    assert an.decide(10e-9 - FIG.det_offset + 0.2e-9) == 1
    assert an.decide(10e-9 - FIG.det_offset - 0.2e-9) == 0


def test_unpack_ctl():
    # fine 456 = 7 x 64 + 8: selects 1 to 7 on, binary LSBs 8
    word = (41 << 35) | (0x7F << 20) | (8 << 14) | (1 << 13) | (3 << 10) | (1 << 9) | (2 << 2) | 1
    c = unpack_ctl(word)
    assert (c["band"], c["fine"], c["up"], c["dn"], c["gear"], c["dco_en"]) == (41, 456, 1, 0, 3, 1)
    assert (c["seg"], c["fine_lo"]) == (0x7F, 8)
    assert (c["msel"], c["bias_en"], c["stall"], c["hold"]) == (2, 1, 0, 0)


def test_unpack_ctl_selects_add_up():
    # the analog side adds 64 a select, as the DAC does, thermometer or not
    assert unpack_ctl((0x4001 << 20) | (63 << 14))["fine"] == 2 * 64 + 63
    assert unpack_ctl(0x7FFF << 20)["fine"] == 960
    assert unpack_ctl(0)["fine"] == 0


def test_is_therm():
    assert all(is_therm((1 << n) - 1) for n in range(16))
    assert not is_therm(0b10)
    assert not is_therm(0b101)
    assert not is_therm(0x7FFE)
