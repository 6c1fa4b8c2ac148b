"""benches/lib/logic.tcl's d_cosim order (logic::in_bits, logic::out_bits)
against rtl/damlock_logic.sv's port list: inputs, then outputs, each
vector MSB first, bit names as the benches name the nets (seg[15:1] is
seg15 .. seg1)."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def rtl_bits(direction):
    text = (ROOT / "rtl" / "damlock_logic.sv").read_text()
    head = text[text.index(") (") + 3:text.index(");", text.index(") ("))]
    out = []
    for m in re.finditer(r"\b(input|output)\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", head):
        if m.group(1) != direction:
            continue
        name = m.group(5)
        if m.group(2):
            hi, lo = int(m.group(3)), int(m.group(4))
            out += [f"{name}{i}" for i in range(hi, lo - 1, -1)]
        else:
            out.append(name)
    return out


def tcl_bits(proc, tmp_path):
    f = tmp_path / "t.tcl"
    f.write_text(f"source {{{ROOT / 'benches' / 'lib' / 'logic.tcl'}}}\nputs [logic::{proc}]\n")
    r = subprocess.run(["tclsh", str(f)], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    return r.stdout.split()


def test_outputs_in_rtl_order(tmp_path):
    rtl = rtl_bits("output")
    assert len(rtl) == 63
    assert rtl[:27] == [f"band{i}" for i in range(5, -1, -1)] + [f"fine{i}" for i in range(5, -1, -1)] \
        + [f"seg{i}" for i in range(15, 0, -1)]
    assert tcl_bits("out_bits", tmp_path) == rtl


def test_inputs_in_rtl_order(tmp_path):
    # the RTL names fb_clk as the port; the bench's list does too
    assert tcl_bits("in_bits", tmp_path) == rtl_bits("input")


def test_drive_bits_are_the_cores_control_ports(tmp_path):
    drive = tcl_bits("drive_bits", tmp_path)
    core = (ROOT / "ip" / "damlock_core.spice").read_text().replace("\n+", " ")
    ports = re.search(r"^\.subckt damlock_core (.*)$", core, re.M).group(1).split()
    assert sorted(drive) == sorted(ports[8:])
