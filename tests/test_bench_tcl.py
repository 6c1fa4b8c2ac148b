"""benches/lib/bench.tcl: the per-bench cap on ngspice processes
(DAMLOCK_SPICE_JOBS) and the slot wait that holds it."""
import os
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "lib" / "bench.tcl"


def tcl(script, jobs=None, cwd=None, path=None):
    env = dict(os.environ)
    env.pop("DAMLOCK_SPICE_JOBS", None)
    if path is not None:
        env["PATH"] = path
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


# ------------------------------------------------------------- a pausing run's log
PAUSE_STALE = ("Note: Starting dynamic gmin stepping\n"
               "Note: Dynamic gmin stepping completed\n"
               "32: condition met: stop  when time > 3.81085e-07\n"
               "doAnalyses: Too many iterations without convergence\n"
               "\n"
               "run simulation interrupted\n"
               "lm_tref             =  3.727984e-07\n")
PAUSE_PLAIN = ("33: condition met: stop  when time > 4.02751e-07\n"
               "doAnalyses: pause requested\n"
               "\n"
               "simulation interrupted\n")


# a stop numbered under 10 ("%-2d: "), behind ngspice's progress print
PAUSE_SHORT = (" Reference value :  3.72860e-07\r Reference value :  3.75435e-07\r"
               "7 : condition met: stop  when time > 3.77147e-07\n"
               "doAnalyses: Too many iterations without convergence\n"
               "\n"
               "run simulation interrupted\n")


def check(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return tcl(f"bench::check_log deck.sp {{{log}}}\nputs passed")


def test_check_log_passes_the_message_of_a_pause(tmp_path):
    # the message ngspice prints at a pause, stale or plain, is not a failure
    r = check(tmp_path, PAUSE_STALE + PAUSE_PLAIN + "Note: Simulation executed from .control section\n")
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "passed"


def test_check_log_passes_a_pause_numbered_under_10(tmp_path):
    r = check(tmp_path, PAUSE_SHORT + PAUSE_PLAIN + "Note: Simulation executed from .control section\n")
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "passed"


@pytest.mark.parametrize("text", [
    # a run that aborts on it, with no pause around it
    "doAnalyses: Too many iterations without convergence\n\nrun simulation(s) aborted\n",
    # the same words after a pause's block, outside it
    PAUSE_PLAIN + "doAnalyses: Too many iterations without convergence\n\nrun simulation(s) aborted\n",
    # a stop line and the message, but the run aborted rather than paused
    "32: condition met: stop  when time > 3.8e-07\ndoAnalyses: Too many iterations without convergence\n\n"
    "run simulation(s) aborted\n",
    # a pause, and a timestep failure after it
    PAUSE_STALE + "doAnalyses: Timestep too small; time = 4e-07\n",
    # the short stop line, but the run aborted rather than paused
    "7 : condition met: stop  when time > 3.8e-07\ndoAnalyses: Too many iterations without convergence\n\n"
    "run simulation(s) aborted\n",
    # the message behind a progress print with no stop line
    " Reference value :  3.7e-07\rdoAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n",
    # a message on the stop's line before it, behind the progress print
    " Reference value :  3.7e-07\rTimestep too small\r7 : condition met: stop  when time > 3.8e-07\n"
    "doAnalyses: pause requested\n\nsimulation interrupted\n",
])
def test_check_log_fails_outside_a_pause(tmp_path, text):
    r = check(tmp_path, text)
    assert r.returncode == 1
    assert "passed" not in r.stdout
    assert "ngspice reported" in r.stderr


def test_slot_frees_a_job_started_in_another_folder(tmp_path):
    # a job started in folder a (its rc relative there), then a cd to b:
    # bench::slot with a cap of 1 must see the job end; ngspice is a stub
    # on PATH that writes its log and exits 0
    stub = tmp_path / "bin"
    stub.mkdir()
    (stub / "ngspice").write_text("#!/bin/sh\nsleep 1\necho stub\n")
    (stub / "ngspice").chmod(0o755)
    a = tmp_path / "a"
    b = tmp_path / "b"
    a.mkdir()
    b.mkdir()
    (a / "x.sp").write_text("* stub deck\n")
    script = f"""
    cd {{{a}}}
    set job [bench::ngspice_start x.sp x.log]
    cd {{{b}}}
    set t0 [clock milliseconds]
    bench::slot
    puts [expr {{[clock milliseconds] - $t0}}]
    puts [lindex $job 2]
    """
    env_path = f"{stub}:{os.environ['PATH']}"
    r = tcl(script, jobs="1", path=env_path)
    assert r.returncode == 0, r.stderr
    ms, rc = r.stdout.split()
    assert int(ms) < 10000
    assert rc == str(a / "x.log.rc")
    assert (a / "x.log.rc").read_text().strip() == "0"
