"""benches/lib/bench.tcl: the per-bench cap on ngspice processes
(DAMLOCK_SPICE_JOBS) and the slot wait that holds it."""
import os
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib" / "bench.tcl"


def tcl(script, jobs=None, cwd=None):
    env = dict(os.environ)
    env.pop("DAMLOCK_SPICE_JOBS", None)
    if jobs is not None:
        env["DAMLOCK_SPICE_JOBS"] = jobs
    src = f"source {{{LIB}}}\n" + textwrap.dedent(script)
    return subprocess.run(["tclsh"], input=src, capture_output=True, text=True,
                          env=env, cwd=cwd or ROOT, timeout=60)


def test_jobs_default_is_two():
    r = tcl("puts [bench::spice_jobs]")
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "2"


def test_jobs_from_environment():
    r = tcl("puts [bench::spice_jobs]", jobs="3")
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "3"


@pytest.mark.parametrize("bad", ["0", "-1", "two", "1.5"])
def test_jobs_garbled_fails(bad):
    r = tcl("puts [bench::spice_jobs]", jobs=bad)
    assert r.returncode == 1
    assert "DAMLOCK_SPICE_JOBS" in r.stderr


def test_slot_waits_for_a_running_job(tmp_path):
    # one job running (its rc file empty) and a cap of 1: bench::slot must
    # wait until the job's rc file is written (here 2.5 s later), and
    # return at once when the cap is 2
    rc = tmp_path / "a.log.rc"
    rc.write_text("")
    script = f"""
    set bench::running [list {{{rc}}}]
    exec sh -c {{sleep 2.5; echo 0 > "$1"}} sh {{{rc}}} &
    set t0 [clock milliseconds]
    bench::slot
    puts [expr {{[clock milliseconds] - $t0}}]
    """
    r = tcl(script, jobs="1")
    assert r.returncode == 0, r.stderr
    assert int(r.stdout.strip()) >= 2000
    rc.write_text("")
    r = tcl(script, jobs="2")
    assert r.returncode == 0, r.stderr
    assert int(r.stdout.strip()) < 500


def test_check_log_fails_on_ic_of_missing_node(tmp_path):
    # ngspice ignores an .ic on a node the netlist lacks with a warning;
    # the bench must fail on it, and pass the same log without it
    bad = tmp_path / "bad.log"
    bad.write_text("Warning : IC on non-existent node - xtsq.x3, ignored\n"
                   "   Please check line .ic v(xtsq.x3)=1.8\n"
                   "Note: Simulation executed from .control section\n")
    good = tmp_path / "good.log"
    good.write_text("Initial Transient Solution\n"
                    "Note: Simulation executed from .control section\n")
    r = tcl(f"bench::check_log deck.sp {{{bad}}}\nputs passed")
    assert r.returncode == 1
    assert "non-existent node" in r.stderr
    assert "passed" not in r.stdout
    r = tcl(f"bench::check_log deck.sp {{{good}}}\nputs passed")
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "passed"
