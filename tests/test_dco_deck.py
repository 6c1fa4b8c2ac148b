"""benches/lib/dco.tcl dco::deck: the options the txclk bench uses (TSPC
mode, the clock mux on cmos_a and cmos_b, the vectors written) and the
deck the DCO's own benches get without them."""
import subprocess
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def deck(tmp_path, opts):
    src = f"source {{{ROOT / 'benches' / 'lib' / 'dco.tcl'}}}\n" + textwrap.dedent(f"""
        puts [dco::deck hdr.sp net.sp {{{ROOT}}} {{{{10 512 0 0 0}} {{20 1023 1 0 3}}}} \\
            {{0 5e-9}} 10e-9 1e-11 w.txt 1.8 {{{opts}}}]
    """)
    f = tmp_path / "t.tcl"
    f.write_text(src)
    return subprocess.run(["tclsh", str(f)], capture_output=True, text=True, cwd=ROOT, timeout=60)


def lines(text, start):
    return [ln for ln in text.splitlines() if ln.startswith(start)]


def test_default_is_cml_without_mux(tmp_path):
    r = deck(tmp_path, "")
    assert r.returncode == 0, r.stderr
    assert lines(r.stdout, "Vtspc_en ") == ["Vtspc_en tspc_en_a 0 0"]
    assert lines(r.stdout, "Vcml_pd ") == ["Vcml_pd cml_pd_a 0 0"]
    assert not lines(r.stdout, "Xmux ") and not lines(r.stdout, "Vsel_tspc")
    assert lines(r.stdout, "wrdata ") == ["wrdata w.txt v(t1p) v(t1n) i(vdco)"]


def test_tspc_mode_with_mux(tmp_path):
    r = deck(tmp_path, "tspc 1 mux 1 vecs {v(clk_out) v(cmos_b)}")
    assert r.returncode == 0, r.stderr
    # TSPC mode: tspc_en, cml_pd and the mux's select high, the mux out of reset
    for n in ("tspc_en", "cml_pd", "sel_tspc", "mux_rst_n"):
        assert lines(r.stdout, f"V{n} ") == [f"V{n} {n}_a 0 1.8"], n
    assert lines(r.stdout, "Xmux ") == ["Xmux VDD 0 cmos_a cmos_b sel_tspc mux_rst_n ymux clkmux"]
    assert lines(r.stdout, "wrdata ") == ["wrdata w.txt v(t1p) v(t1n) i(vdco) v(clk_out) v(cmos_b)"]


def test_cml_mode_with_mux(tmp_path):
    r = deck(tmp_path, "tspc 0 mux 1")
    assert r.returncode == 0, r.stderr
    assert lines(r.stdout, "Vsel_tspc ") == ["Vsel_tspc sel_tspc_a 0 0"]
    assert lines(r.stdout, "Vmux_rst_n ") == ["Vmux_rst_n mux_rst_n_a 0 1.8"]
    assert lines(r.stdout, "Vtspc_en ") == ["Vtspc_en tspc_en_a 0 0"]


def test_bad_options_fail(tmp_path):
    for opts in ("tspc 2", "mux yes", "tspc_en 1", "tspc"):
        r = deck(tmp_path, opts)
        assert r.returncode != 0, opts


def corner_script(tmp_path, env):
    import os
    src = f"source {{{ROOT / 'benches' / 'lib' / 'dco.tcl'}}}\n" + \
        "puts [dco::bench_corner]\n"
    f = tmp_path / "c.tcl"
    f.write_text(src)
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env)
    return subprocess.run(["tclsh", str(f)], capture_output=True, text=True, cwd=ROOT,
                          env=e, timeout=60)


def test_bench_corner(tmp_path):
    hdr = tmp_path / "h.spice"
    net = tmp_path / "n.spice"
    hdr.write_text("* h\n")
    net.write_text("* n\n")
    run = tmp_path / "run" / "tt"
    env = {"SIGNOFF_HEADER": str(hdr), "SIGNOFF_NETLIST": str(net), "SIGNOFF_DIR": str(run),
           "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25"}
    r = corner_script(tmp_path, env)
    assert r.returncode == 0, r.stderr
    # header, netlist, folder (made), supply, root, then the corner dict
    assert r.stdout.split()[:5] == [str(hdr), str(net), str(run), "1.8", str(ROOT)]
    assert run.is_dir()
    # a corner without its supply fails
    del env["SIGNOFF_VDD"]
    r = corner_script(tmp_path, env)
    assert r.returncode == 1 and "SIGNOFF_VDD" in r.stderr
