"""The DAC's code inputs as the model and the benches make them: the
thermometer decode of a fine code's top four bits (model.dlf.therm,
benches/lib/dco.tcl dco::bit) and the code the DAC adds up from the
selects and the binary LSBs (model.dco.dac_code)."""
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.dco import dac_code  # noqa: E402
from model.dlf import therm  # noqa: E402


def test_therm_known_codes():
    assert therm(0) == 0
    assert therm(63) == 0
    assert therm(64) == 0b1
    assert therm(511) == 0b1111111
    assert therm(512) == 0xFF
    assert therm(1023) == 0x7FFF


def test_every_code_round_trips():
    for c in range(1024):
        s = therm(c)
        # segment k on exactly when the top four bits are at least k
        assert all(((s >> (k - 1)) & 1) == int((c >> 6) >= k) for k in range(1, 16))
        assert dac_code(c & 63, s) == c


@pytest.mark.parametrize("args", [(64, 0), (-1, 0), (0, 1 << 15), (0, -1)])
def test_dac_code_out_of_range_fails(args):
    with pytest.raises(ValueError):
        dac_code(*args)


def tcl(script, tmp_path):
    # from a file: tclsh reading stdin goes on after an error and exits 0
    src = f"source {{{ROOT / 'benches' / 'lib' / 'dco.tcl'}}}\n" + textwrap.dedent(script)
    f = tmp_path / "t.tcl"
    f.write_text(src)
    return subprocess.run(["tclsh", str(f)], capture_output=True, text=True, cwd=ROOT, timeout=60)


def test_bench_bits_match_the_model(tmp_path):
    # every code: the bits dco::bit drives for fine0..5 and seg1..15
    r = tcl("""
        for {set c 0} {$c < 1024} {incr c} {
            set l {}
            foreach n $dco::ctl_names {
                if {[regexp {^(fine|seg)} $n]} { lappend l [dco::bit $n [list 3 $c 0 0 0]] }
            }
            puts "$c [join $l {}]"
        }
    """, tmp_path)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.split("\n")[:1024]
    assert len(lines) == 1024
    for ln in lines:
        c, bits = ln.split()
        c = int(c)
        fine = [int(b) for b in bits[:6]]
        seg = [int(b) for b in bits[6:]]
        assert len(seg) == 15
        assert fine == [(c >> i) & 1 for i in range(6)]
        assert sum(b << k for k, b in enumerate(seg)) == therm(c)


def test_bench_names_no_old_msbs(tmp_path):
    r = tcl("puts $dco::ctl_names", tmp_path)
    assert r.returncode == 0, r.stderr
    names = r.stdout.split()
    assert "fine6" not in names and "fine9" not in names
    assert [n for n in names if n.startswith("seg")] == [f"seg{k}" for k in range(1, 16)]


@pytest.mark.parametrize("code", ["1024", "-1", "abc", "5.5"])
def test_bench_bad_code_fails(code, tmp_path):
    r = tcl(f"puts [dco::bit seg1 [list 3 {code} 0 0 0]]", tmp_path)
    assert r.returncode != 0
    assert "fine code" in r.stderr


def dac_gate_loads():
    """Gate connections of each net in ip/dco_dac.spice: net -> list of
    (kind, W, L) of the MOSFETs whose gate it is."""
    text = (ROOT / "ip" / "dco_dac.spice").read_text().replace("\n+", " ")
    ports, loads = None, {}
    for ln in text.splitlines():
        ln = ln.split(";")[0].strip()
        t = ln.split()
        if not t:
            continue
        if t[0] == ".subckt":
            ports = t[2:]
        elif t[0].startswith("X") and "fet" in ln:
            kv = dict(x.split("=") for x in t if "=" in x)
            model = [x for x in t if "sky130_fd_pr__" in x][0]
            loads.setdefault(t[2], []).append((model.split("__")[1], float(kv["w"]), float(kv["l"])))
    return ports, loads


def test_dac_ports_are_the_new_selects():
    ports, _ = dac_gate_loads()
    assert ports == (["VDD", "VSS", "vbp"] + [f"fine{k}" for k in range(6)]
                     + [f"seg{k}" for k in range(1, 16)] + ["up", "dn", "gear0", "gear1", "iout"])


def test_every_select_sees_one_minimum_inverter():
    _, loads = dac_gate_loads()
    inv = sorted([("nfet_01v8", 0.42, 0.15), ("pfet_01v8", 0.84, 0.15)])
    for n in [f"fine{k}" for k in range(6)] + [f"seg{k}" for k in range(1, 16)]:
        assert sorted(loads.get(n, [])) == inv, n


def test_dac_has_no_decode_gates():
    # every gate net of the code path is an input, a buffer output, a
    # restored select or a driver output: no AOI or NAND node of a decode
    _, loads = dac_gate_loads()
    code_nets = [n for n in loads if n.startswith(("nf", "ns", "sel", "go", "gd"))]
    assert len([n for n in code_nets if n.startswith(("nf", "ns"))]) == 21
    assert not any(n.startswith(("tb", "A1", "A2", "A3", "B1", "B2", "B3")) for n in loads)
