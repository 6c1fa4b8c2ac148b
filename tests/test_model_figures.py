"""The model's figures file: a good file reads; a missing or garbled one
raises FigureError, and the command line exits 1 on it."""
import os
import re
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.__main__ import main  # noqa: E402
from model.figures import FigureError, check, read_figures  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_figures.toml")
TT = os.path.join(os.path.dirname(__file__), "..", "model", "corners", "tt.toml")


def text():
    with open(CASE) as f:
        return f.read()


def write(tmp_path, body, name="f.toml"):
    p = tmp_path / name
    p.write_text(body)
    return str(p)


def test_case_file_reads():
    fig = read_figures(CASE)
    assert fig.f_ref == 50e6
    assert len(fig.f_fine0) == 64
    assert fig.f_fine0[0] == pytest.approx(0.6e9 * 0.95, rel=1e-6)
    assert fig.f_fine1023[63] == pytest.approx(1.75e9 * 1.05, rel=1e-6)
    assert list(fig.prop_step) == [1.25e-4, 1.25e-3, 1.25e-2, 2.5e-2]
    assert fig.k_q26 == 106


def test_corner_file_reads():
    fig = read_figures(TT)
    assert fig.corner == "tt"
    # the dco bench's ends at tt (docs/notes/dco-range.md)
    assert fig.f_fine0[0] == pytest.approx(0.562e9, rel=1e-5)
    assert fig.f_fine1023[63] == pytest.approx(1.667e9, rel=1e-5)


@pytest.mark.parametrize("corner,lo,hi", [("ss", 0.479e9, 1.552e9), ("ff", 0.686e9, 1.812e9)])
def test_other_corner_files_read(corner, lo, hi):
    fig = read_figures(os.path.join(os.path.dirname(TT), f"{corner}.toml"))
    assert fig.corner == corner
    assert fig.f_fine0[0] == pytest.approx(lo, rel=1e-5)
    assert fig.f_fine1023[63] == pytest.approx(hi, rel=1e-5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError):
        read_figures(str(tmp_path / "none.toml"))
    assert main([str(tmp_path / "none.toml")]) == 1


GARBLED = {
    "not toml": lambda s: s.replace("[reference]", "[reference"),
    "missing section": lambda s: s.replace("[selfosc]\nf_osc_hz = 1.2e9\n", ""),
    "missing key": lambda s: s.replace("decision_delay_s = 0.5e-9\n", ""),
    "unknown key": lambda s: s.replace("offset_s = 0.0", "offset_s = 0.0\noffest_s = 1.0"),
    "unknown section": lambda s: s + "\n[extra]\nx = 1\n",
    "text for a number": lambda s: s.replace("f_ref_hz = 50.0e6", 'f_ref_hz = "50 MHz"'),
    "nan": lambda s: s.replace("delay_s = 0.0", "delay_s = nan", 1),
    "negative delay": lambda s: s.replace("[dividers]\ndelay_s = 0.0", "[dividers]\ndelay_s = -1e-9"),
    "short table": lambda s: re.sub(r"f_fine0_hz = \[\n    [^\n]*\n", "f_fine0_hz = [\n", s),
    "three gears": lambda s: s.replace("prop_step = [1.25e-4, 1.25e-3, 1.25e-2, 2.5e-2]",
                                       "prop_step = [1.25e-4, 1.25e-3, 1.25e-2]"),
    "gears out of order": lambda s: s.replace("prop_step = [1.25e-4, 1.25e-3, 1.25e-2, 2.5e-2]",
                                              "prop_step = [1.25e-3, 1.25e-4, 1.25e-2, 2.5e-2]"),
    "k not a byte": lambda s: s.replace("k_q26 = 106", "k_q26 = 300"),
    "zero reference": lambda s: s.replace("f_ref_hz = 50.0e6", "f_ref_hz = 0.0"),
    "decision a period late": lambda s: s.replace("decision_delay_s = 0.5e-9", "decision_delay_s = 25e-9"),
}


@pytest.mark.parametrize("what", sorted(GARBLED))
def test_garbled_file_fails(tmp_path, what):
    body = GARBLED[what](text())
    assert body != text()
    p = write(tmp_path, body)
    with pytest.raises(FigureError):
        read_figures(p)
    assert main([p]) == 1


def raw():
    with open(CASE, "rb") as f:
        return tomllib.load(f)


def test_table_whose_bands_do_not_rise_fails():
    r = raw()
    for key in ("f_fine0_hz", "f_fine1023_hz"):
        t = r["dco"][key]
        t[10], t[11] = t[11], t[10]
    with pytest.raises(FigureError):
        check(r)
    check(raw())            # the same table unswapped passes


def test_fine_max_below_fine_min_fails():
    r = raw()
    r["dco"]["f_fine1023_hz"][5] = r["dco"]["f_fine0_hz"][5] * 0.99
    with pytest.raises(FigureError):
        check(r)


def test_bool_is_not_a_number():
    r = raw()
    r["dividers"]["delay_s"] = True
    with pytest.raises(FigureError):
        check(r)
