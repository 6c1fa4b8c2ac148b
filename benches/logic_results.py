"""Results of the cocotb logic bench (tests/cocotb): reading and counting.

Each case writes one JSON file when it completes (harness.Harness.finish):
    {"case": NAME, "status": "complete", "checks": [{"id", "ok", "info"}],
     "reset_unknown": N, "reset_bits_checked": N, "cycles": N, ...}
The listed misses file holds one check a line, `CHECK_ID  reason`, and
`#` comments; a listed check that fails is a miss, not a failure; a
listed check that passes is reported; a listed id that no case ran is an
error (the list has gone stale).

Anything missing or garbled raises ResultError: a case's file that is
absent (the case crashed or timed out), not JSON, of another case, not
complete, without checks, with a check that is not {id: str, ok: bool},
with a repeated id, or with a reset count that is not a whole number >= 0;
no figure is made from such a run.
"""
import json
import os
import re


class ResultError(Exception):
    """A result or the listed misses file is missing or garbled."""


_ID = re.compile(r"^[A-Za-z0-9_]+:[A-Za-z0-9_:.\-]+$")


def read_case(path, case):
    if not os.path.isfile(path):
        raise ResultError(f"{case}: no results file {path} (the case crashed or timed out)")
    try:
        with open(path) as f:
            d = json.load(f)
    except (OSError, ValueError) as e:
        raise ResultError(f"{case}: results file {path} is not JSON: {e}") from e
    if not isinstance(d, dict):
        raise ResultError(f"{case}: results file is not an object")
    if d.get("case") != case:
        raise ResultError(f"{case}: results file names case {d.get('case')!r}")
    if d.get("status") != "complete":
        raise ResultError(f"{case}: status {d.get('status')!r}, not complete")
    checks = d.get("checks")
    if not isinstance(checks, list) or not checks:
        raise ResultError(f"{case}: no checks")
    seen = set()
    for c in checks:
        if (not isinstance(c, dict) or not isinstance(c.get("id"), str) or not _ID.match(c["id"])
                or not isinstance(c.get("ok"), bool)):
            raise ResultError(f"{case}: garbled check {c!r}")
        if c["id"] in seen:
            raise ResultError(f"{case}: check {c['id']} twice")
        seen.add(c["id"])
    for key in ("reset_unknown", "reset_bits_checked", "cycles"):
        v = d.get(key)
        if isinstance(v, bool) or not isinstance(v, int) or v < 0:
            raise ResultError(f"{case}: {key} is {v!r}, not a whole number >= 0")
    if d["reset_bits_checked"] == 0:
        raise ResultError(f"{case}: no output bit was read at reset")
    return d


def read_listed(path):
    """The listed misses: {case-qualified check id: reason}."""
    if not os.path.isfile(path):
        raise ResultError(f"no listed misses file {path}")
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            parts = s.split(None, 1)
            if len(parts) != 2 or not _ID.match(parts[0]):
                raise ResultError(f"{path}:{n}: not 'CASE:CHECK reason': {s!r}")
            if parts[0] in out:
                raise ResultError(f"{path}:{n}: {parts[0]} listed twice")
            out[parts[0]] = parts[1]
    return out


def qualify(case, cid):
    """A check's id in the listed misses: CASE:ID (ids that already start
    with the case's name are kept)."""
    return cid if cid.startswith(case + ":") else f"{case}:{cid}"


def summarize(results, listed):
    """results: {case: dict from read_case}. Returns a dict of counts and
    the lines to print."""
    fails, misses, now_pass, lines = [], [], [], []
    ran = set()
    n_checks = 0
    reset_unknown = 0
    for case in sorted(results):
        d = results[case]
        reset_unknown += d["reset_unknown"]
        for c in d["checks"]:
            q = qualify(case, c["id"])
            ran.add(q)
            n_checks += 1
            if q in listed:
                if c["ok"]:
                    now_pass.append(q)
                    lines.append(f"INFO listed miss now passes: {q}")
                else:
                    misses.append(q)
                    lines.append(f"MISS {q} ({c.get('info', '')}; listed: {listed[q]})")
            elif not c["ok"]:
                fails.append(q)
                lines.append(f"FAIL {q} ({c.get('info', '')})")
    stale = sorted(set(listed) - ran)
    if stale:
        raise ResultError("listed misses that no case ran: " + ", ".join(stale))
    return {"cases": len(results), "checks": n_checks, "failures": len(fails),
            "listed_misses": len(misses), "listed_now_pass": len(now_pass),
            "reset_unknown": reset_unknown, "lines": lines}


def collect(out_dir, cases, listed_path, known=None):
    """Read the results of `cases` and judge them against the listed
    misses. known: every case of the bench (default: cases); a listed id
    whose case is not known is an error, and the ids of known cases that
    did not run this time are left out."""
    known = set(cases if known is None else known)
    listed = read_listed(listed_path)
    for q in listed:
        if q.split(":", 1)[0] not in known:
            raise ResultError(f"listed miss {q} names no case of the bench")
    listed = {q: r for q, r in listed.items() if q.split(":", 1)[0] in cases}
    results = {c: read_case(os.path.join(out_dir, f"{c}.json"), c) for c in cases}
    return summarize(results, listed)
