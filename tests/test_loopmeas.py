"""benches/lib/loopmeas.tcl: the loop bench's in-deck read of the DCO's
free frequency and fb's phase, on PULSE signals with known answers, run
through ngspice and bench::check_log as the loop bench runs them."""
import os
import re
import shutil
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"

# the loop bench's settings: edge 0 at 10 ns, ks 2, m_stop 11 (the read at
# edge 13, 270 ns), k_free 6, N 24, level 0.9 V, a 20 ns reference
T0, KS, MSTOP, KFREE, N, LVL, TR = 10e-9, 2, 11, 6, 24, 0.9, 20e-9
TK = T0 + (KS + MSTOP) * TR


def run(tmp_path, fb_line, ref_line):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    script = f"""
    source {{{LIB / 'bench.tcl'}}}
    source {{{LIB / 'loopmeas.tcl'}}}
    set f [open deck.sp w]
    puts $f "* loopmeas known-answer deck"
    puts $f {{{fb_line}}}
    puts $f {{{ref_line}}}
    puts $f "Rfb fb 0 1meg"
    puts $f "Rref ref_in 0 1meg"
    puts $f ".tran 10p 290n 0 10p"
    puts $f ".control"
    puts $f "run"
    puts $f [lm::control {T0} {KS} {MSTOP} {KFREE} {N} {LVL} {TR}]
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
    set log [bench::ngspice deck.sp deck.log]
    regexp -line {{^ffree = (\\S+)}} $log -> ff
    regexp -line {{^e1 = (\\S+)}} $log -> e1
    puts "$ff $e1"
    """
    env = dict(os.environ)
    env["DAMLOCK_SPICE_JOBS"] = "1"
    return subprocess.run(["tclsh"], input=textwrap.dedent(script), capture_output=True,
                          text=True, cwd=tmp_path, env=env, timeout=120)


def pulse(name, node, delay, rise, period):
    return f"{name} {node} 0 PULSE(0 1.8 {delay} {rise} {rise} {period / 2 - rise} {period})"


def crossing(delay, rise, k, period):
    # a PULSE from 0 to 1.8 V crosses 0.9 V half its rise after edge k
    return delay + rise / 2 + k * period


@pytest.mark.parametrize("pfb,delay", [(20.004e-9, 0.5e-9), (19.996e-9, 3.0e-9)])
def test_six_periods_and_the_phase(tmp_path, pfb, delay):
    # fb 200 ppm slow and 200 ppm fast: ffree = 24 / pfb; fb's edge 13 comes
    # about 9.3 or 6.9 ns before ref_in's edge 13, so e1 is negative
    r = run(tmp_path, pulse("Vfb", "fb", delay, 300e-12, pfb), pulse("Vref", "ref_in", T0, 100e-12, TR))
    assert r.returncode == 0, r.stdout + r.stderr
    ff, e1 = map(float, r.stdout.split())
    assert ff == pytest.approx(N / pfb, rel=2e-6)
    tfb1 = crossing(delay, 300e-12, 13, pfb)
    tref1 = crossing(T0, 100e-12, 13, TR)
    assert e1 == pytest.approx(tfb1 - tref1, abs=0.5e-12)
    assert e1 < 0


def test_fb_after_ref_is_positive(tmp_path):
    # fb's edge 13 1.2 ns after ref_in's: the sign of e1 follows the order
    delay = T0 + 1.2e-9
    r = run(tmp_path, pulse("Vfb", "fb", delay, 300e-12, TR), pulse("Vref", "ref_in", T0, 100e-12, TR))
    assert r.returncode == 0, r.stdout + r.stderr
    ff, e1 = map(float, r.stdout.split())
    assert ff == pytest.approx(N / TR, rel=2e-6)
    assert e1 == pytest.approx(1.2e-9 + 0.15e-9 - 0.05e-9, abs=0.5e-12)


def test_seven_periods_when_fb_runs_four_percent_fast(tmp_path):
    # fb at 19.2 ns: the first edges after 140 and 260 ns are 7 periods
    # apart (140.2 and 274.6 ns), and kf must count 7, not 6
    pfb = 19.2e-9
    delay = 140.2e-9 - 7 * pfb - 0.15e-9
    r = run(tmp_path, pulse("Vfb", "fb", delay, 300e-12, pfb), pulse("Vref", "ref_in", T0, 100e-12, TR))
    assert r.returncode == 0, r.stdout + r.stderr
    ff, e1 = map(float, r.stdout.split())
    assert ff == pytest.approx(N / pfb, rel=2e-6)


def test_no_fb_edge_fails(tmp_path):
    # fb held low: the measure finds no crossing and the run must fail
    r = run(tmp_path, "Vfb fb 0 0", pulse("Vref", "ref_in", T0, 100e-12, TR))
    assert r.returncode != 0
    assert not re.search(r"^\S+ \S+$", r.stdout.strip())


@pytest.mark.parametrize("args", ["10e-9 2 11 6 24 0.9 0", "10e-9 2 11 0 24 0.9 20e-9",
                                  "10e-9 2 11 6 24 x 20e-9"])
def test_garbled_settings_fail(tmp_path, args):
    # a script file: tclsh reading from stdin exits 0 after an error
    t = tmp_path / "t.tcl"
    t.write_text(f"source {{{LIB / 'loopmeas.tcl'}}}\nputs [lm::control {args}]\n")
    r = subprocess.run(["tclsh", str(t)], capture_output=True, text=True, timeout=30)
    assert r.returncode != 0
    assert "lm::control" in r.stderr


# ------------------------------------------------------------- the fine code's correction
def correct(tmp_path, args):
    t = tmp_path / "c.tcl"
    t.write_text(f"source {{{LIB / 'loopmeas.tcl'}}}\nputs [lm::correct_fine {args}]\n")
    return subprocess.run(["tclsh", str(t)], capture_output=True, text=True, timeout=30)


@pytest.mark.parametrize("args,want", [
    # 1.3128 MHz fast at 106 kHz a code: 12.38 codes down, rounded to 12
    ("407 1.2013128e9 1.2e9 106e3 0.001", 395),
    # 2.9952 MHz slow at 67 kHz a code: 44.7 codes up, 45
    ("400 1.1970048e9 1.2e9 67e3 0.001", 445),
    # 0.9 MHz (750 ppm) fast: within 0.1 %, the code stays
    ("500 1.2009e9 1.2e9 100e3 0.001", 500),
    # the same read with a 0.05 % tolerance: 9 codes down
    ("500 1.2009e9 1.2e9 100e3 0.0005", 491),
])
def test_correct_fine_known(tmp_path, args, want):
    r = correct(tmp_path, args)
    assert r.returncode == 0, r.stderr
    assert int(r.stdout.strip()) == want


@pytest.mark.parametrize("args", [
    "1000 1.19e9 1.2e9 100e3 0.001",     # needs 1100: above 1023
    "20 1.21e9 1.2e9 100e3 0.001",       # needs -80: below 0
    "500 1.19e9 1.2e9 0 0.001",          # no gain
    "500 1.19e9 1.2e9 -100e3 0.001",     # a negative gain would move the wrong way
    "500 x 1.2e9 100e3 0.001",           # garbled read
    "500.5 1.19e9 1.2e9 100e3 0.001",    # not a code
    "500 1.19e9 1.2e9 100e3",            # a setting missing
])
def test_correct_fine_fails(tmp_path, args):
    r = correct(tmp_path, args)
    assert r.returncode != 0
    assert "correct_fine" in r.stderr
