"""benches/dev/replay.tcl: the synthetic code sequence (the tracking gear's
integral and sigma-delta), the sequence file's checks, and the table's
choice of step limit by the rule, on made-up run results. No ngspice."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPLAY = ROOT / "benches" / "dev" / "replay.tcl"


def replay(tmp_path, *args):
    env = dict(os.environ)
    env["DEV_DIR"] = str(tmp_path)
    return subprocess.run(["tclsh", str(REPLAY), *map(str, args)], capture_output=True,
                          text=True, env=env, cwd=ROOT, timeout=60)


def rows_of(path):
    rows = []
    head = {}
    for ln in Path(path).read_text().splitlines():
        p = ln.split()
        if not p or p[0] == "#":
            continue
        if p[0] == "row":
            rows.append([int(x) for x in p[1:]])
        else:
            head[p[0]] = float(p[1])
    return head, rows


def test_synth_known_pattern(tmp_path):
    seq = tmp_path / "s.seq"
    r = replay(tmp_path, "synth", seq, 52, 407, 0.40, 20e-9, 6, 20, 0.35e-9)
    assert r.returncode == 0, r.stderr
    head, rows = rows_of(seq)
    assert head["band"] == 52 and head["window"] == 20
    assert head["period"] == pytest.approx(20e-9) and head["lag"] == pytest.approx(0.35e-9)
    assert len(rows) == 26
    # decisions +-+-++-+-- from row 1: up for +, dn for -, never both
    pat = [1, -1, 1, -1, 1, 1, -1, 1, -1, -1]
    for k, (fine, up, dn, gear) in enumerate(rows[1:], start=1):
        d = pat[(k - 1) % 10]
        assert (up, dn) == ((1, 0) if d > 0 else (0, 1))
        assert gear == 0
    # the integral stays within 407.40 +- 2/16: the sigma-delta gives 407
    # or 408, 408 about 40 % of the time (0.35 to 0.45 over 25 rows)
    fines = [row[0] for row in rows[1:]]
    assert set(fines) == {407, 408}
    share = sum(f == 408 for f in fines) / len(fines)
    assert 0.3 <= share <= 0.5
    # a higher fraction gives more 408s (not swapped)
    seq2 = tmp_path / "s2.seq"
    assert replay(tmp_path, "synth", seq2, 52, 407, 0.80, 20e-9, 6, 20, 0.35e-9).returncode == 0
    _, rows2 = rows_of(seq2)
    share2 = sum(row[0] == 408 for row in rows2[1:]) / len(rows2[1:])
    assert share2 > 0.7


@pytest.mark.parametrize("text", [
    "period 20e-9\nlag 0.35e-9\nband 52\nwindow 3\nrow 407 1 0 0\nrow 407 0 1 0\n",           # no lead-in
    "period 20e-9\nlag 0.35e-9\nband 52\nrow 407 1 0 0\n" * 1,                                # no window line
    "period 20e-9\nlag 0.35e-9\nband 52\nwindow 3\n" + "row 407 1 0\n" * 5,                   # short row
    "period 20e-9\nlag 0.35e-9\nband 52\nwindow 3\n" + "row 1024 1 0 0\n" * 5,                # fine out of range
    "period 20e-9\nlag 0.35e-9\nband 52\nwindow 3\nfoo 1\n" + "row 407 1 0 0\n" * 5,          # unknown line
    "period x\nlag 0.35e-9\nband 52\nwindow 3\n" + "row 407 1 0 0\n" * 5,                     # garbled number
])
def test_garbled_sequence_fails_before_a_run(tmp_path, text):
    seq = tmp_path / "bad.seq"
    seq.write_text(text)
    r = replay(tmp_path, "run", "tt", 40, seq, "bad")
    assert r.returncode == 1
    assert "dev:" in r.stderr
    assert not (tmp_path / "replay" / "bad.sp").exists()


def test_missing_inputs_fail(tmp_path):
    assert replay(tmp_path, "run", "tt", 40, tmp_path / "none.seq", "x").returncode == 1
    assert replay(tmp_path, "extract", tmp_path / "none.txt", tmp_path / "o.seq", 52, "tt").returncode == 1
    assert replay(tmp_path, "table", "a").returncode == 1
    assert replay(tmp_path, "table", "a", "b").returncode == 1     # no such results
    assert replay(tmp_path, "run", "tt", "-8", tmp_path / "none.seq", "x").returncode == 1


def fake_run(tmp_path, name, tmax, pp, rms, errs, f=1.2e9, seq="/x/s.seq"):
    d = tmp_path / "replay"
    d.mkdir(exist_ok=True)
    (d / f"{name}.res").write_text(
        f"name {name} corner tt tmax_ps {tmax} seq {seq} phase_pp_ps {pp + 50} phase_rms_ps {rms + 9} "
        f"phase_pp_detr_ps {pp} phase_rms_detr_ps {rms} slope_ps_cycle 1.0 f_mean_hz {f} up_lag_ps 410 "
        f"sim_ns 527 wall_s 100 cpu_s 99 points 1000 rejected 10 iterations 5000 s_per_ns 0.19\n")
    (d / f"{name}.err").write_text("".join(f"{20e-9 * k!r} {e * 1e-12!r}\n" for k, e in enumerate(errs)))


BASE = [1.0, -1.0, 0.5, -0.5, 1.0, 0.0, -1.0, 0.3, 0.2, -0.2]


def test_table_picks_the_limit_by_the_rule_in_any_order(tmp_path):
    # 40 -> 16 moves pp by 0.5 ps; 16 -> 8 by 0.05 ps and rms by 0.02: 16 ps
    fake_run(tmp_path, "a40", 40, 4.0, 1.50, [x + 0.4 * (k == 3) for k, x in enumerate(BASE)])
    fake_run(tmp_path, "a16", 16, 3.5, 1.30, [x + 0.03 * (k == 5) for k, x in enumerate(BASE)])
    fake_run(tmp_path, "a8", 8, 3.45, 1.28, BASE)
    for order in (["a40", "a16", "a8"], ["a8", "a40", "a16"]):
        r = replay(tmp_path, "table", *order)
        assert r.returncode == 0, r.stderr
        lines = r.stdout.splitlines()
        body = [ln for ln in lines if ln.startswith("| ") and ln[2].isdigit()]
        assert [ln.split("|")[1].strip() for ln in body] == ["40", "16", "8"]
        # the largest per-cycle difference from the 8 ps run: 0.40 ps at 40
        # ps as measured, less about its line's share once detrended
        assert "(0.40)" in body[0]
        assert "| 0.00 (0.00) |" in body[2]
        assert lines[-1] == "rule (0.1 ps): 16 ps"


def test_table_rule_not_reached_and_rms_counts(tmp_path):
    # pp within 0.1 ps between 16 and 8, rms moves 0.15: not reached
    fake_run(tmp_path, "b40", 40, 4.0, 1.50, BASE)
    fake_run(tmp_path, "b16", 16, 3.5, 1.45, BASE)
    fake_run(tmp_path, "b8", 8, 3.45, 1.30, BASE)
    r = replay(tmp_path, "table", "b16", "b8", "b40")
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines()[-1] == "rule (0.1 ps): not yet reached; the finest limit tried is 8 ps"


def test_table_refuses_runs_of_different_sequences(tmp_path):
    fake_run(tmp_path, "c40", 40, 4.0, 1.5, BASE, seq="/x/one.seq")
    fake_run(tmp_path, "c16", 16, 3.9, 1.5, BASE, seq="/x/two.seq")
    r = replay(tmp_path, "table", "c40", "c16")
    assert r.returncode == 1
    assert "different sequences" in r.stderr


def test_extract_known_codes(tmp_path):
    # a recorded run: 30 reference cycles of 20 ns (edges of 100 ps), the
    # codes changing 0.41 ns after each edge: fine = 447 + k % 3 (across the
    # carry at 448 = 7 x 64), driven as the logic drives it (six binary
    # LSBs and the thermometer selects of the top four bits), up on even
    # cycles, dn on odd, gear 00
    import numpy as np
    T, n = 20e-9, 30
    t = np.arange(0.0, n * T + 5e-9, 25e-12)
    ref_e = 1e-9 + T * np.arange(n + 1)
    ref = np.zeros_like(t)
    for e in ref_e:
        ref += np.clip((t - e) / 100e-12, 0, 1) - np.clip((t - e - T / 2) / 100e-12, 0, 1)
    cyc = np.floor((t - 1e-9 - 0.41e-9) / T).astype(int)      # the cycle whose codes hold at t
    cyc = np.clip(cyc, 0, n)
    fine = 447 + cyc % 3
    cols = {"v(ref_in)": 1.8 * ref}
    for i in range(6):
        cols[f"v(fine{i})"] = 1.8 * ((fine >> i) & 1)
    for k in range(1, 16):
        cols[f"v(seg{k})"] = 1.8 * ((fine >> 6) >= k)
    cols["v(up)"] = 1.8 * (cyc % 2 == 0)
    cols["v(dn)"] = 1.8 * (cyc % 2 == 1)
    cols["v(gear0)"] = 0.0 * t
    cols["v(gear1)"] = 0.0 * t
    wave = tmp_path / "runt2.txt"
    with open(wave, "w") as f:
        f.write("time " + " ".join(cols) + "\n")
        data = np.column_stack([t] + list(cols.values()))
        np.savetxt(f, data, fmt="%.6e")
    seq = tmp_path / "rec.seq"
    r = replay(tmp_path, "extract", wave, seq, 52, "tt", 6, 20)
    assert r.returncode == 0, r.stderr
    head, rows = rows_of(seq)
    assert len(rows) == 26 and head["window"] == 20 and head["band"] == 52
    assert head["period"] == pytest.approx(T, rel=1e-6)
    # the rows are the cycles from edge n - 26 (= 4) on
    for j, (fi, up, dn, g) in enumerate(rows):
        k = n - 26 + j
        assert fi == 447 + k % 3
        assert (up, dn) == ((1, 0) if k % 2 == 0 else (0, 1))
        assert g == 0
    # the lag: the codes' crossings 0.36 ns after ref_in's (at half its 100 ps
    # ramp), less the 59 ps by which the replay's own nets cross later
    assert head["lag"] == pytest.approx(0.41e-9 - 0.05e-9 - 59e-12, abs=15e-12)
    # a waveform without the code nets fails
    bad = tmp_path / "bad.txt"
    with open(bad, "w") as f:
        f.write("time v(ref_in)\n")
        np.savetxt(f, np.column_stack([t, 1.8 * ref]), fmt="%.6e")
    assert replay(tmp_path, "extract", bad, tmp_path / "b.seq", 52, "tt", 6, 20).returncode == 1
    # too short a run for the rows asked
    assert replay(tmp_path, "extract", wave, tmp_path / "c.seq", 52, "tt", 20, 20).returncode == 1


def test_hold_keeps_the_first_row_and_the_timing(tmp_path):
    seq = tmp_path / "s.seq"
    assert replay(tmp_path, "synth", seq, 52, 407, 0.40, 20e-9, 6, 20, 0.35e-9, 19.2e-9).returncode == 0
    out = tmp_path / "h.seq"
    r = replay(tmp_path, "hold", seq, out)
    assert r.returncode == 0, r.stderr
    h0, r0 = rows_of(seq)
    h1, r1 = rows_of(out)
    assert h1 == h0 and h1["start"] == pytest.approx(19.2e-9)
    assert len(r1) == len(r0) and all(row == r0[0] for row in r1)
    assert len({tuple(x) for x in r0}) > 1
    assert replay(tmp_path, "hold", tmp_path / "none.seq", out).returncode == 1
