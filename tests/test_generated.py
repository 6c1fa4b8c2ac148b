"""Generated netlists equal their generator's output (a stale copy fails)."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_dco_dac_is_its_generators_output(tmp_path):
    out = tmp_path / "dco_dac.spice"
    subprocess.run([sys.executable, str(ROOT / "ip" / "gen" / "dco_dac.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "ip" / "dco_dac.spice").read_text()


def test_dco_dac_generator_needs_its_output_path():
    r = subprocess.run([sys.executable, str(ROOT / "ip" / "gen" / "dco_dac.py")], capture_output=True)
    assert r.returncode != 0
