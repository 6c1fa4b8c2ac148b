"""benches/lib/settle.tcl: the settling run's pure parts with known answers:
the behavioural DCO's control expression (evaluated by ngspice at an
operating point, as the deck evaluates it), the reference's shift that
places the phase step, the wire subcircuits copied from the core, and the
behavioural divider's state table."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"

F_FREE, K_FINE, FINE, P00, P01 = 1.2e9, 1.1e5, 395, 1.1e-4, 1.1e-3


def tcl(tmp_path, body):
    # a script file (tclsh reading from stdin exits 0 after an error)
    t = tmp_path / "t.tcl"
    t.write_text(f"source {{{LIB / 'settle.tcl'}}}\n{body}\n")
    return subprocess.run(["tclsh", str(t)], capture_output=True, text=True, cwd=tmp_path, timeout=60)


def params(**kw):
    p = {"f_free": F_FREE, "k_fine": K_FINE, "fine": FINE, "p00": P00}
    p.update(kw)
    return " ".join(f"{k} {v}" for k, v in p.items())


def bits(code, up=0, dn=0, gear=0, dco_en=1):
    """The drive nets' levels (0 or 1) the logic puts out at a fine code."""
    b = {f"fine{i}": (code >> i) & 1 for i in range(6)}
    b.update({f"seg{k}": int((code >> 6) >= k) for k in range(1, 16)})
    b.update({"up": up, "dn": dn, "gear0": gear & 1, "gear1": (gear >> 1) & 1, "dco_en": dco_en})
    return b


def freq(tmp_path, nets, **kw):
    """The DCO's frequency (Hz) the deck's d_osc makes from the expression
    at these net levels: d_osc maps 0 V to 1 kHz at 1 GHz a volt."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    r = tcl(tmp_path, f"puts [settle::freq_expr [dict create {params(**kw)}]]")
    assert r.returncode == 0, r.stderr
    expr = r.stdout.strip()
    lines = ["* settle::freq_expr at fixed levels", ".param vdd=1.8"]
    for n, v in nets.items():
        lines.append(f"V{n} {n} 0 {1.8 * v}")
    lines += [f"Bx x 0 V = {expr}", "Rx x 0 1meg", ".control", "op", "print v(x)", "quit", ".endc", ".end"]
    (tmp_path / "f.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "f.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    m = re.search(r"^v\(x\) = (\S+)", out.stdout, re.M)
    assert m, out.stdout + out.stderr
    return 1e3 + float(m.group(1)) * 1e9


def test_preset_code_gives_the_free_frequency(tmp_path):
    assert freq(tmp_path, bits(FINE)) == pytest.approx(F_FREE, rel=1e-9)


@pytest.mark.parametrize("code", [FINE + 1, FINE - 1, FINE + 64, 128, 1023, 0])
def test_fine_code_moves_by_k_fine(tmp_path, code):
    # binary LSBs and thermometer selects (64 codes each) add up to the code
    assert freq(tmp_path, bits(code)) == pytest.approx(F_FREE + K_FINE * (code - FINE), rel=1e-9)


def test_up_raises_and_dn_lowers_by_p(tmp_path):
    f_up = freq(tmp_path, bits(FINE, up=1))
    f_dn = freq(tmp_path, bits(FINE, dn=1))
    assert f_up == pytest.approx(F_FREE * (1 + P00), rel=1e-9)
    assert f_dn == pytest.approx(F_FREE * (1 - P00), rel=1e-9)
    # both at once: no net step
    assert freq(tmp_path, bits(FINE, up=1, dn=1)) == pytest.approx(F_FREE, rel=1e-9)


def test_gear_01_takes_its_own_gain_and_the_others_p00(tmp_path):
    assert freq(tmp_path, bits(FINE, up=1, gear=1), p01=P01) == pytest.approx(F_FREE * (1 + P01), rel=1e-9)
    assert freq(tmp_path, bits(FINE, up=1, gear=2), p01=P01) == pytest.approx(F_FREE * (1 + P00), rel=1e-9)
    assert freq(tmp_path, bits(FINE, dn=1, gear=3), p11=2e-2) == pytest.approx(F_FREE * (1 - 2e-2), rel=1e-9)


def test_off_while_dco_en_is_0(tmp_path):
    assert freq(tmp_path, bits(FINE, up=1, dco_en=0)) == pytest.approx(1e3, rel=1e-6)


@pytest.mark.parametrize("kw", [{"f_free": "1.2e9x"}, {"k_fine": -1.1e5}, {"k_fine": 0}, {"fine": 1024},
                                {"fine": 395.5}, {"p00": 0}, {"p01": "abc"}, {"p00": "{}"}])
def test_garbled_parameters_fail(tmp_path, kw):
    r = tcl(tmp_path, f"puts [settle::freq_expr [dict create {params(**kw)}]]")
    assert r.returncode != 0
    assert "settle::freq_expr" in r.stderr


def test_missing_parameter_fails(tmp_path):
    r = tcl(tmp_path, "puts [settle::freq_expr [dict create f_free 1.2e9 k_fine 1e5 fine 395]]")
    assert r.returncode != 0
    assert "no p00" in r.stderr


# ------------------------------------------------------------- the phase step's placement
def shift(tmp_path, args):
    r = tcl(tmp_path, f"puts [settle::shift {args}]")
    return r


@pytest.mark.parametrize("args,want", [
    # fb 3 ns before ref_in at the read, DCO on frequency: move the reference
    # 3.007 ns earlier to leave fb 7 ps after it
    ("-3e-9 7e-12 20e-9 1.2e9 24 5", -3.007e-9),
    # fb 12 ns after: inside the window, move it 11.993 ns later
    ("12e-9 7e-12 20e-9 1.2e9 24 5", 11.993e-9),
    # 14 ns after: past the window's top (13.5 ns), a period less
    ("14e-9 7e-12 20e-9 1.2e9 24 5", -6.007e-9),
    # the DCO 100 ppm fast: fb gains 2 ps a cycle on the reference, 10 ps in
    # the five cycles to TRACK
    ("-3e-9 7e-12 20e-9 1.2012e9 24 5", -3.007e-9 + 5 * (24 / 1.2012e9 - 20e-9)),
])
def test_shift_known(tmp_path, args, want):
    r = shift(tmp_path, args)
    assert r.returncode == 0, r.stderr
    assert float(r.stdout) == pytest.approx(want, abs=1e-16)


def test_shift_sign_follows_the_target(tmp_path):
    # a later target (e0 larger) needs the reference earlier: a smaller shift
    a = float(shift(tmp_path, "-3e-9 7e-12 20e-9 1.2e9 24 5").stdout)
    b = float(shift(tmp_path, "-3e-9 57e-12 20e-9 1.2e9 24 5").stdout)
    assert a - b == pytest.approx(50e-12, abs=1e-16)


@pytest.mark.parametrize("args", ["x 7e-12 20e-9 1.2e9 24 5", "-3e-9 7e-12 0 1.2e9 24 5",
                                  "-3e-9 7e-12 20e-9 -1.2e9 24 5", "-3e-9 7e-12 20e-9 1.2e9 24"])
def test_shift_garbled_fails(tmp_path, args):
    r = shift(tmp_path, args)
    assert r.returncode != 0
    assert "settle::shift" in r.stderr or "wrong # args" in r.stderr


# ------------------------------------------------------------- wires and divider
def test_wires_copied_from_the_core(tmp_path):
    r = tcl(tmp_path, f"puts [settle::subckt_text {{{ROOT}}} div456_wires]")
    assert r.returncode == 0, r.stderr
    text = r.stdout.strip().splitlines()
    assert text[0].split()[:2] == [".subckt", "div456_wires"]
    assert text[-1].split() == [".ends", "div456_wires"]
    assert any(re.match(r"Cfb fb VSS 25f", x) for x in text)


def test_unknown_wires_fail(tmp_path):
    r = tcl(tmp_path, f"puts [settle::subckt_text {{{ROOT}}} no_such_wires]")
    assert r.returncode != 0
    assert "no .subckt no_such_wires" in r.stderr


def table(tmp_path):
    r = tcl(tmp_path, "settle::div_table div.txt")
    assert r.returncode == 0, r.stderr
    t = {}
    for line in (tmp_path / "div.txt").read_text().splitlines():
        if line.startswith("*"):
            continue
        s, out, m1, m0, st, _, n = line.split()
        t[(int(s), int(m1), int(m0), int(st))] = (out, int(n))
    return t


@pytest.mark.parametrize("m1,m0,m", [(1, 0, 6), (1, 1, 6), (0, 1, 5), (0, 0, 4)])
def test_divider_counts_m(tmp_path, m1, m0, m):
    t = table(tmp_path)
    s, seen, highs = 0, [], 0
    for _ in range(m):
        seen.append(s)
        out, s = t[(s, m1, m0, 0)]
        highs += out == "1s"
    assert s == 0 and seen == list(range(m))
    if m == 6:
        assert highs == 3


def test_divider_stall_holds_low(tmp_path):
    t = table(tmp_path)
    for s in range(7):
        assert t[(s, 1, 0, 1)][1] == 6
    assert t[(6, 1, 0, 1)][0] == "0s"
