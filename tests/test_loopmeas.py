"""benches/lib/loopmeas.tcl: the loop bench's in-deck read of the DCO's
free frequency and fb's phase, on PULSE signals with known answers, run
through ngspice and bench::check_log as the loop bench runs them."""
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# the loop bench's settings: edge 0 at 10 ns, ks 2, m_stop 11 (the read at
# edge 13, 270 ns), k_free 6, N 24, level 0.9 V, a 20 ns reference
T0, KS, MSTOP, KFREE, N, LVL, TR = 10e-9, 2, 11, 6, 24, 0.9, 20e-9
TK = T0 + (KS + MSTOP) * TR


def run_deck(tmp_path, lines, after):
    # one known-answer deck through ngspice and bench::check_log, as the
    # loop bench runs its decks: `lines` are Tcl words, each written as one
    # line of deck.sp (the control lines among them); `after` is Tcl run on
    # the log ($log) that prints what the test reads
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    body = "\n".join(f"puts $f {w}" for w in lines)
    script = (f"source {{{LIB / 'bench.tcl'}}}\nsource {{{LIB / 'loopmeas.tcl'}}}\n"
              f"set f [open deck.sp w]\n{body}\nclose $f\n"
              f"set log [bench::ngspice deck.sp deck.log]\n{after}\n")
    env = dict(os.environ)
    env["DAMLOCK_SPICE_JOBS"] = "1"
    return subprocess.run(["tclsh"], input=script, capture_output=True,
                          text=True, cwd=tmp_path, env=env, timeout=120)


def show(prefix):
    return f'foreach l [split $log "\\n"] {{ if {{[string match "{prefix}*" $l]}} {{ puts $l }} }}'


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


def call_lm(tmp_path, proc, args):
    # lm::PROC ARGS from a script file (tclsh reading from stdin exits 0
    # after an error)
    t = tmp_path / f"{proc}.tcl"
    t.write_text(f"source {{{LIB / 'loopmeas.tcl'}}}\nputs [lm::{proc} {args}]\n")
    return subprocess.run(["tclsh", str(t)], capture_output=True, text=True, timeout=30)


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
    r = call_lm(tmp_path, "control", args)
    assert r.returncode != 0
    assert "lm::control" in r.stderr


# ------------------------------------------------------------- the fine code's correction
def correct(tmp_path, args):
    return call_lm(tmp_path, "correct_fine", args)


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


# ------------------------------------------------------------- the tracking run's stop
# A tracking run of known errors: ref_in a 20 ns PULSE (100 ps edges, first
# edge at 10 ns), fb a PWL clock (300 ps edges) whose crossing is ref_in's
# plus e[j] in cycle j from TRACK's first decision, the reference edge at
# T_FIRST (cycle 0), and e[0] before it.
T_FIRST = 110e-9


def fb_pwl(errors, n_cycles):
    pts = ["0 0"]
    rise = 300e-12
    for k in range(int((T_FIRST + (n_cycles + 2) * TR) / TR)):
        r = T0 + k * TR
        j = round((r - T_FIRST) / TR)
        e = errors[0] if j < 0 else errors[min(j, len(errors) - 1)]
        t = r + 50e-12 + e - rise / 2
        pts += [f"{t:.15e} 0", f"{t + rise:.15e} 1.8", f"{t + TR / 2:.15e} 1.8", f"{t + TR / 2 + rise:.15e} 0"]
    return " ".join(pts)


def run_stop(tmp_path, errors, n_hold=10, frac=0.1, n_after=20, n_cap=50, fb_cycles=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if fb_cycles is None:
        fb_cycles = n_cap + n_after + 1
    (tmp_path / "pwl.txt").write_text(fb_pwl(errors, fb_cycles))
    script = f"""
    source {{{LIB / 'bench.tcl'}}}
    source {{{LIB / 'loopmeas.tcl'}}}
    set f [open pwl.txt]; set pwl [read $f]; close $f
    set f [open deck.sp w]
    puts $f "* track_stop known-answer deck"
    puts $f "Vref ref_in 0 PULSE(0 1.8 {T0} 100p 100p 9.9n {TR})"
    puts $f "Vfb fb 0 PWL($pwl)"
    puts $f "Rfb fb 0 1meg"
    puts $f "Rref ref_in 0 1meg"
    puts $f ".tran 10p [lm::track_tstop {T_FIRST} {TR} {n_cap} {n_after}] 0 20p"
    puts $f ".control"
    puts $f [lm::track_stop {T_FIRST} {TR} {LVL} {n_hold} {frac} {n_after} {n_cap}]
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
    set log [bench::ngspice deck.sp deck.log]
    foreach l [split $log "\\n"] {{ if {{[string match "DAMLOCK_T2*" $l]}} {{ puts $l }} }}
    """
    env = dict(os.environ)
    env["DAMLOCK_SPICE_JOBS"] = "1"
    return subprocess.run(["tclsh"], input=textwrap.dedent(script), capture_output=True,
                          text=True, cwd=tmp_path, env=env, timeout=120)


def settling(n, tau, dither, lock=-50e-12, step=57e-12):
    j = np.arange(n)
    return lock + step * np.exp(-j / tau) + dither * (-1.0) ** j


@pytest.mark.parametrize("tau,dither", [(6.0, 0.8e-12), (3.0, 2.0e-12), (10.0, 0.3e-12)])
def test_stops_at_the_hold_and_twenty_after(tmp_path, tau, dither):
    e = settling(71, tau, dither)
    want = measure.hold_cycle(e)
    assert 9 < want < 50
    r = run_stop(tmp_path, e)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"DAMLOCK_T2 HOLD cycle (\S+) step (\S+) spread (\S+)", r.stdout)
    assert m, r.stdout
    assert int(float(m.group(1))) == want
    w = e[want - 9:want + 1]
    assert float(m.group(2)) == pytest.approx(abs(e[0] - w.mean()), abs=0.05e-12)
    t_end = float(re.search(r"DAMLOCK_T2 END t (\S+)", r.stdout).group(1))
    assert t_end == pytest.approx(T_FIRST + (want + 20.6) * TR, abs=0.1e-9)
    assert "CAP" not in r.stdout


def test_a_slower_settling_stops_later(tmp_path):
    # the same step with twice the time constant holds later, in the deck as
    # in hold_cycle (a swapped or ignored window would not move)
    fast = run_stop(tmp_path, settling(71, 4.0, 0.5e-12))
    assert fast.returncode == 0, fast.stdout + fast.stderr
    (tmp_path / "b").mkdir()
    slow = run_stop(tmp_path / "b", settling(71, 8.0, 0.5e-12))
    assert slow.returncode == 0, slow.stdout + slow.stderr
    jf = int(float(re.search(r"HOLD cycle (\S+)", fast.stdout).group(1)))
    js = int(float(re.search(r"HOLD cycle (\S+)", slow.stdout).group(1)))
    assert jf == measure.hold_cycle(settling(71, 4.0, 0.5e-12))
    assert js == measure.hold_cycle(settling(71, 8.0, 0.5e-12))
    assert js > jf + 5


def test_no_hold_reaches_the_cap(tmp_path):
    # a dither of 8 ps about the lock point never holds within 10 % of a
    # 57 ps step: the run stops at the cap and says so
    e = settling(71, 3.0, 8e-12)
    assert measure.hold_cycle(e[:16]) == -1
    r = run_stop(tmp_path, e, n_cap=15)
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"DAMLOCK_T2 CAP cycle 15\b", r.stdout), r.stdout
    assert "HOLD" not in r.stdout
    t_end = float(re.search(r"DAMLOCK_T2 END t (\S+)", r.stdout).group(1))
    assert t_end == pytest.approx(T_FIRST + 15.25 * TR, abs=0.1e-9)


def test_no_fb_edge_in_tracking_fails(tmp_path):
    # fb stops after 8 tracking cycles, before any hold: that cycle's
    # measure fails, and so must the run
    r = run_stop(tmp_path, settling(71, 6.0, 0.8e-12), fb_cycles=8)
    assert r.returncode != 0
    assert "HOLD" not in r.stdout
    log = (tmp_path / "deck.log").read_text()
    assert re.search(r"DAMLOCK_T2 NOEDGE cycle (9|10)\b", log), log[-2000:]
    # it stops at that cycle instead of running on to the cap
    assert "CAP" not in log


@pytest.mark.parametrize("args", ["110e-9 20e-9 0.9 1 0.1 20 50", "110e-9 20e-9 0.9 10 0 20 50",
                                  "110e-9 20e-9 0.9 10 1.5 20 50", "110e-9 0 0.9 10 0.1 20 50",
                                  "110e-9 20e-9 x 10 0.1 20 50", "110e-9 20e-9 0.9 10 0.1 20 5",
                                  "110e-9 20e-9 0.9 10 0.1 2.5 50"])
def test_track_stop_garbled_settings_fail(tmp_path, args):
    r = call_lm(tmp_path, "track_stop", args)
    assert r.returncode != 0
    assert "lm::track_stop" in r.stderr


# ------------------------------------------------------------- the run that places its own reference
# fb a PULSE of a known period; the reference the PULSE source Vref (100 ps
# edges, first edge at 10 ns) that lm::place moves at its pause after edge
# 13: from edge 14 on its period must be fb's, and fb - ref_in must be e0 at
# edge 18 (n_first 5), the run ending n_end periods later.
def run_place(tmp_path, pfb, delay, e0, guard=0.005, reltol="1e-5", n_end=10.6, wait_s=3600):
    return run_deck(tmp_path, [
        '"* place known-answer deck"',
        "{" + pulse("Vfb", "fb", delay, 300e-12, pfb) + "}",
        "{" + pulse("Vref", "ref_in", T0, 100e-12, TR) + "}",
        '"Rfb fb 0 1meg"', '"Rref ref_in 0 1meg"',
        f'".tran 10p [lm::place_tstop {T0} {KS} {MSTOP} {TR} {guard} 5 {n_end}] 0 10p"',
        '".control"',
        f"[lm::place {T0} {KS} {MSTOP} {KFREE} {N} {LVL} {TR} vref 1.8 100e-12 {e0} {guard} 5 {n_end} {{{reltol}}} {wait_s}]",
        '"set wr_singlescale"', '"set wr_vecnames"', '"wrdata w.txt v(ref_in) v(fb)"',
        '"quit"', '".endc"', '".end"'], show("DAMLOCK_PLACE"))


def rises(path, col):
    d = np.genfromtxt(path, names=True)
    t, v = d["time"], d[col]
    i = np.nonzero((v[:-1] < LVL) & (v[1:] >= LVL))[0]
    return t[i] + (LVL - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


@pytest.mark.parametrize("pfb,delay,e0", [(20.004e-9, 0.5e-9, 40e-12), (19.996e-9, 3.0e-9, -30e-12),
                                          (20.05e-9, 9.0e-9, 55e-12)])
def test_place_moves_the_reference(tmp_path, pfb, delay, e0):
    r = run_place(tmp_path, pfb, delay, e0)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"DAMLOCK_PLACE per (\S+) first (\S+) shift (\S+)", r.stdout)
    assert m, r.stdout
    per, first = float(m.group(1)), float(m.group(2))
    assert per == pytest.approx(pfb, rel=2e-6)
    ref = rises(tmp_path / "w.txt", "vref_in")
    fb = rises(tmp_path / "w.txt", "vfb")
    # edges 0..13 at 20 ns, then at fb's period; none lost or added
    assert np.allclose(np.diff(ref[:14]), TR, atol=0.05e-12)
    assert np.allclose(np.diff(ref[14:]), pfb, atol=0.05e-12)
    assert 13.5e-9 <= ref[14] - ref[13] < 13.5e-9 + pfb + 1e-12
    # TRACK's first decision: the source's edge 18 at `first`, ref_in half its
    # 100 ps rise later; fb's edge there is e0 after it
    assert ref[18] == pytest.approx(first + 50e-12, abs=0.1e-12)
    k = np.argmin(abs(fb - ref[18]))
    assert fb[k] - ref[18] == pytest.approx(e0, abs=0.2e-12)
    # the run ends 10.6 periods after `first`
    t = np.genfromtxt(tmp_path / "w.txt", names=True)["time"]
    assert t[-1] == pytest.approx(first + 10.6 * pfb, abs=0.05e-9)


def test_place_guard_stops_at_the_pause(tmp_path):
    # fb 1 % fast against a 0.5 % guard: no move, the run ends at its pause
    r = run_place(tmp_path, 19.8e-9, 0.5e-9, 40e-12)
    assert re.search(r"DAMLOCK_PLACE GUARD ffree", r.stdout), r.stdout + r.stderr
    assert "DAMLOCK_PLACE per" not in r.stdout
    t = np.genfromtxt(tmp_path / "w.txt", names=True)["time"]
    assert t[-1] < TK + TR


def test_place_no_fb_edge_fails(tmp_path):
    # fb held low: the read finds no crossing, nothing moves, the run fails
    r = run_deck(tmp_path, [
        '"* place, no fb"', '"Vfb fb 0 0"',
        "{" + pulse("Vref", "ref_in", T0, 100e-12, TR) + "}",
        '"Rfb fb 0 1meg"',
        f'".tran 10p [lm::place_tstop {T0} {KS} {MSTOP} {TR} 0.005 5 10.6] 0 10p"',
        '".control"',
        f"[lm::place {T0} {KS} {MSTOP} {KFREE} {N} {LVL} {TR} vref 1.8 100e-12 40e-12 0.005 5 10.6 {{}}]",
        '"quit"', '".endc"', '".end"'], "puts $log")
    assert r.returncode != 0
    assert "DAMLOCK_PLACE per" not in r.stdout


@pytest.mark.parametrize("args", [
    "10e-9 2 11 6 24 0.9 20e-9 vref 1.8 100e-12 40e-12 0.005 1 10.6 {}",
    "10e-9 2 11 6 24 0.9 20e-9 vref 1.8 100e-12 40e-12 0 5 10.6 {}",
    "10e-9 2 11 6 24 0.9 20e-9 vref 1.8 100e-12 40e-12 0.005 5 10.6 x",
    "10e-9 2 11 6 24 0.9 20e-9 @vref 1.8 100e-12 40e-12 0.005 5 10.6 {}",
    "10e-9 2 11 6 24 0.9 20e-9 vref 1.8 100e-12 e0 0.005 5 10.6 {}",
])
def test_place_garbled_settings_fail(tmp_path, args):
    r = call_lm(tmp_path, "place", args)
    assert r.returncode != 0


def test_place_takes_e0_from_a_file_written_later(tmp_path):
    # the value comes 3 s after the run starts (the run waits at its pause):
    # the same placement as with the number itself, for e0 both ways
    import threading
    for e0, sub in ((40e-12, "a"), (-30e-12, "b")):
        d = tmp_path / sub
        d.mkdir()
        path = d / "e0.raw"

        def write(path=path, e0=e0):
            t = d / "w.tcl"
            t.write_text(f"source {{{LIB / 'loopmeas.tcl'}}}\nlm::place_file {{{path}}} {e0}\n")
            subprocess.run(["tclsh", str(t)], check=True, timeout=30)

        timer = threading.Timer(3.0, write)
        timer.start()
        r = run_place(d, 20.004e-9, 0.5e-9, f"@{path}")
        timer.join()
        assert r.returncode == 0, r.stdout + r.stderr
        m = re.search(r"DAMLOCK_PLACE per (\S+) first (\S+) shift (\S+)", r.stdout)
        assert m, r.stdout
        ref = rises(d / "w.txt", "vref_in")
        fb = rises(d / "w.txt", "vfb")
        k = np.argmin(abs(fb - ref[18]))
        assert fb[k] - ref[18] == pytest.approx(e0, abs=0.2e-12)


def test_place_file_fail_ends_at_the_pause(tmp_path):
    # the maker of the value failed (lm::place_fail): no move, the run ends at its pause
    path = tmp_path / "e0.raw"
    t = tmp_path / "f.tcl"
    t.write_text(f"source {{{LIB / 'loopmeas.tcl'}}}\nlm::place_fail {{{path}}}\n")
    subprocess.run(["tclsh", str(t)], check=True, timeout=30)
    r = run_place(tmp_path, 20.004e-9, 0.5e-9, f"@{path}")
    assert "DAMLOCK_PLACE NOE0" in r.stdout, r.stdout + r.stderr
    assert "DAMLOCK_PLACE per" not in r.stdout
    t = np.genfromtxt(tmp_path / "w.txt", names=True)["time"]
    assert t[-1] < TK + TR


def test_place_file_wait_runs_out(tmp_path):
    # no file within wait_s: no move, the run ends at its pause
    r = run_place(tmp_path, 20.004e-9, 0.5e-9, f"@{tmp_path / 'never.raw'}", wait_s=2)
    assert "DAMLOCK_PLACE NOE0" in r.stdout, r.stdout + r.stderr
    t = np.genfromtxt(tmp_path / "w.txt", names=True)["time"]
    assert t[-1] < TK + TR
    assert "DAMLOCK_PLACE per" not in r.stdout


@pytest.mark.parametrize("args", ["{} 1e-12", "e0.raw x"])
def test_place_file_garbled_fails(tmp_path, args):
    r = call_lm(tmp_path, "place_file", args)
    assert r.returncode != 0


def test_place_garbled_file_moves_nothing(tmp_path):
    # a file that is not a rawfile: no move, and the run's log holds the error
    path = tmp_path / "e0.raw"
    path.write_text("e0p = 40e-12\n")
    r = run_place(tmp_path, 20.004e-9, 0.5e-9, f"@{path}")
    assert r.returncode != 0
    assert "DAMLOCK_PLACE per" not in r.stdout
    log = (tmp_path / "deck.log").read_text()
    assert "DAMLOCK_PLACE NOE0" in log
