"""benches/dev/proflib.tcl: the netlist edits, gate capacitance, rusage
figures and crossings that benches/dev/profile.tcl's cost tables rest on."""
import os
import subprocess
import tempfile
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "benches" / "dev" / "proflib.tcl"

CELL = textwrap.dedent("""\
    * a test cell
    .subckt tcell VDD VSS in
    + out
    XN1 out in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; two fingers
    XP1 out in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
    XN2 mid out VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
    XC1 in VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
    .ends tcell
    .subckt top VDD VSS a
    xa VDD VSS a b tcell
    xb VDD VSS b
    + c tcell
    .ends top
    """)


def tcl(script):
    # from a file: tclsh reading stdin exits 0 after an error
    src = f"source {{{LIB}}}\n" + textwrap.dedent(script)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as f:
        f.write(src)
    try:
        return subprocess.run(["tclsh", f.name], capture_output=True, text=True, timeout=60)
    finally:
        os.unlink(f.name)


def with_cell(body):
    return "set text {" + CELL + "}\n" + body


def test_gate_cap_known_answer():
    # in: XN1 2 x (1 x 0.15 x 8.4 + 1 x 0.6) = 3.72 fF, XP1 3 x (2 x 0.5 x 8.4
    # + 2 x 0.6) = 28.8 fF; XN2's gate is out; the MIM is no MOSFET
    r = tcl(with_cell("puts [gate_cap $text tcell in]\nputs [gate_cap $text tcell out]"))
    assert r.returncode == 0, r.stderr
    cin, cout = (float(x) for x in r.stdout.split())
    assert cin == pytest.approx(32.52e-15, rel=1e-9)
    assert cout == pytest.approx(4 * 1 * 8.4e-15 + 4 * 0.6e-15, rel=1e-9)


def test_gate_cap_no_gate_is_zero_and_unknown_cell_fails():
    r = tcl(with_cell("puts [gate_cap $text tcell VDD]"))
    assert r.returncode == 0, r.stderr
    assert float(r.stdout) == 0.0
    r = tcl(with_cell("puts [gate_cap $text nocell in]"))
    assert r.returncode != 0
    assert "no subckt nocell" in r.stderr


def test_ports_with_continuation():
    r = tcl(with_cell("puts [ports_of $text tcell]"))
    assert r.returncode == 0, r.stderr
    assert r.stdout.split() == ["VDD", "VSS", "in", "out"]


def test_drop_takes_continuation_lines_and_only_that_instance():
    r = tcl(with_cell("puts [drop $text top xb]"))
    assert r.returncode == 0, r.stderr
    out = r.stdout
    assert "xa VDD VSS a b tcell" in out
    assert "xb VDD VSS b" not in out and "+ c tcell" not in out
    assert "* profile: xb left out" in out
    # the cell's own continuation (its port line) is untouched
    assert "+ out" in out


def test_drop_missing_instance_fails():
    r = tcl(with_cell("puts [drop $text top xz]"))
    assert r.returncode != 0
    assert "no instance xz in top" in r.stderr


def test_add_goes_before_ends_of_that_subckt():
    r = tcl(with_cell("puts [add $text tcell {{Cx out VSS 1f}}]"))
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    i = lines.index("Cx out VSS 1f")
    assert lines[i + 1].strip() == ".ends tcell"


def test_rises_interpolates_and_ignores_falls():
    # a rise through 0.5 at t = 1.25 and t = 5.5; a fall at 3.x in between
    r = tcl("puts [rises {0 1 2 3 4 5 6} {0 0.4 0.8 0.2 0.1 0.3 0.7} 0.5]\n"
            "puts [rises {0 1 2 3 4 5 6} {0 0.4 0.8 0.2 0.1 0.3 0.7} 0.5 2]")
    assert r.returncode == 0, r.stderr
    a, b = r.stdout.splitlines()
    assert [float(x) for x in a.split()] == pytest.approx([1.25, 5.5])
    assert [float(x) for x in b.split()] == pytest.approx([5.5])


RUSAGE = textwrap.dedent("""\
    Netlist loading time = 0.5
    Subckt and Param expansion time = 40.25
    Netlist parsing time = 11
    Total iterations = 17087
    Transient iterations = 16919
    Transient timepoints = 3085
    Accepted timepoints = 2838
    Rejected timepoints = 247
    Total analysis time (seconds) = 154.637
    Transient load time = 116.045
    Total elapsed time (seconds) = 198.966
    """)


def test_rusage_figures_known_log():
    r = tcl("set R [rusage_figures {" + RUSAGE + "}]\n"
            "foreach k {accepted rejected tran_iter op_iter load_s analysis_s expand_s} { puts [dict get $R $k] }")
    assert r.returncode == 0, r.stderr
    v = r.stdout.split()
    assert [float(x) for x in v] == pytest.approx([2838, 247, 16919, 168, 116.045, 154.637, 40.25])


@pytest.mark.parametrize("drop_line, garble", [
    ("Rejected timepoints", None), ("Transient iterations", None),
    ("Accepted timepoints", "Accepted timepoints = lots"),
])
def test_rusage_figures_missing_or_garbled_fails(drop_line, garble):
    lines = [l for l in RUSAGE.splitlines() if not l.startswith(drop_line)]
    if garble:
        lines.append(garble)
    r = tcl("rusage_figures {" + "\n".join(lines) + "}")
    assert r.returncode != 0
    assert drop_line in r.stderr
