"""Build and run the cocotb logic bench on Icarus; print its figures.

    python3 tests/cocotb/run.py [--out DIR] [--jobs 1|2] [--listed FILE]
                                [--figures FILE] [CASE ...]

Builds tb_logic (tests/cocotb/tb_logic.sv around rtl/) with iverilog -g2012,
and a second build with SELFOSC's window at 512 cycles for the case that
needs it; runs every case (or those named) in its own vvp process with
cocotb, at most --jobs at once (default 2); reads each case's results
file (benches/logic_results.py) and the listed misses
(tests/cases/logic_listed_misses.txt). Prints FAIL, MISS and INFO lines,
then `name = value` figures: cases, checks, failures, listed_misses,
reset_unknown. Exits 1, printing no figure, when cocotb, iverilog or vvp
is missing, a build fails, a case's process fails or leaves no complete
results file (a crash or a time-out past its budget of reference periods),
or a results or listed-misses file is garbled.
"""
import argparse
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_results as lr  # noqa: E402

BUILDS = {"main": [], "sowin512": ["-Ptb_logic.SO_WIN=512"]}
SEED = 1


def fail(msg):
    print(f"logic bench failed: {msg}", file=sys.stderr)
    sys.exit(1)


def case_table():
    """{case: {budget, seed, build}} from cases.py (imported outside a
    simulator: only its table is read)."""
    sys.path[:0] = [HERE, ROOT]
    try:
        import cases
    except ImportError as e:
        fail(f"cannot import the cases ({e}); is cocotb installed (requirements.txt)?")
    return cases.CASES


def build(out, name, flags):
    srcs = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                  if f.endswith(".sv"))
    vvp = os.path.join(out, f"{name}.vvp")
    cmd = ["iverilog", "-g2012", "-s", "tb_logic", "-I", os.path.join(ROOT, "rtl"), *flags,
           "-o", vvp, *srcs, os.path.join(HERE, "tb_logic.sv")]
    p = subprocess.run(cmd, capture_output=True, text=True)
    if p.returncode != 0:
        fail(f"iverilog failed on build {name}:\n{p.stdout}{p.stderr}")
    return vvp


def run_case(out, libdir, vvp, case, figures):
    env = dict(os.environ)
    env.update({
        "MODULE": "cases", "TESTCASE": f"case_{case}", "TOPLEVEL": "tb_logic",
        "TOPLEVEL_LANG": "verilog", "COCOTB_RANDOM_SEED": str(SEED),
        "COCOTB_RESULTS_FILE": os.path.join(out, f"{case}.xml"),
        "LOGIC_RESULT": os.path.join(out, f"{case}.json"),
        "PYTHONPATH": os.pathsep.join([HERE, ROOT, env.get("PYTHONPATH", "")]),
        "PYTHONDONTWRITEBYTECODE": "1",
    })
    if figures:
        env["LOGIC_FIGURES"] = figures
    for ext in ("json", "xml"):
        p = os.path.join(out, f"{case}.{ext}")
        if os.path.exists(p):
            os.remove(p)
    t0 = time.time()
    with open(os.path.join(out, f"{case}.log"), "w") as log:
        p = subprocess.run(["vvp", "-M", libdir, "-m", "libcocotbvpi_icarus", vvp], env=env,
                           stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=out)
    return case, p.returncode, time.time() - t0


def cocotb_passed(xml_path):
    """True when cocotb's results file shows the test ran without an error."""
    if not os.path.isfile(xml_path):
        return False
    try:
        root = ET.parse(xml_path).getroot()
    except ET.ParseError:
        return False
    tcs = root.findall(".//testcase")
    return len(tcs) == 1 and not any(tc.find("failure") is not None or tc.find("error") is not None
                                     or tc.find("skipped") is not None for tc in tcs)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "logic-bench"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--listed", default=os.path.join(ROOT, "tests", "cases", "logic_listed_misses.txt"))
    ap.add_argument("--figures", default=None)
    ap.add_argument("cases", nargs="*")
    a = ap.parse_args()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"missing tool: {tool}")
    table = case_table()
    names = a.cases or list(table)
    for n in names:
        if n not in table:
            fail(f"no case {n}")
    out = os.path.abspath(a.out)
    os.makedirs(out, exist_ok=True)
    cfg = {}
    for opt in ("--lib-dir", "--libpython", "--python-bin"):
        p = subprocess.run([sys.executable, "-m", "cocotb.config", opt], capture_output=True, text=True)
        cfg[opt] = p.stdout.strip()
        if p.returncode != 0 or not cfg[opt]:
            fail(f"cocotb.config {opt} failed: {p.stderr.strip()}")
    libdir = cfg["--lib-dir"]
    if not os.path.isfile(os.path.join(libdir, "libcocotbvpi_icarus.vpl")):
        fail(f"cocotb's Icarus library is missing from {libdir}")
    os.environ["LIBPYTHON_LOC"] = cfg["--libpython"]
    os.environ["PYGPI_PYTHON_BIN"] = cfg["--python-bin"]
    vvps = {b: build(out, b, BUILDS[b]) for b in sorted({table[n]["build"] for n in names})}
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=max(1, min(2, a.jobs))) as ex:
        done = list(ex.map(lambda n: run_case(out, libdir, vvps[table[n]["build"]], n, a.figures), names))
    bad = []
    for case, rc, wall in done:
        print(f"CASE {case} exit {rc} {wall:.1f} s")
        if rc != 0:
            bad.append(f"{case}: vvp exited {rc} (log {os.path.join(out, case + '.log')})")
        elif not cocotb_passed(os.path.join(out, f"{case}.xml")):
            bad.append(f"{case}: cocotb reports an error, a crash or a time-out (log {os.path.join(out, case + '.log')})")
    try:
        s = lr.collect(out, names, a.listed, known=list(table))
    except lr.ResultError as e:
        bad.append(str(e))
        s = None
    if bad:
        fail("; ".join(bad))
    for line in s["lines"]:
        print(line)
    print(f"INFO run time {time.time() - t0:.1f} s wall with {min(2, a.jobs)} processes")
    for k in ("cases", "checks", "failures", "listed_misses", "listed_now_pass", "reset_unknown"):
        print(f"{k} = {s[k]}")


if __name__ == "__main__":
    main()
