"""Known-answer tests of benches/logic_results.py (the cocotb logic
bench's results and listed misses): a known file, garbled and missing
files, which must fail."""
import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_results as lr  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SMALL = os.path.join(CASES, "logic_result_small.json")
LISTED = os.path.join(CASES, "logic_listed_small.txt")


def test_known_file():
    d = lr.read_case(SMALL, "small")
    s = lr.summarize({"small": d}, lr.read_listed(LISTED))
    assert s["cases"] == 1 and s["checks"] == 5
    # ratio_N fails and is not listed; band fails and is listed; lor_set
    # is listed and passes
    assert s["failures"] == 1
    assert s["listed_misses"] == 1
    assert s["listed_now_pass"] == 1
    assert s["reset_unknown"] == 2
    assert "FAIL small:ratio_N (23.9)" in s["lines"]
    assert any(x.startswith("MISS small:band") for x in s["lines"])
    assert "INFO listed miss now passes: small:lor_set" in s["lines"]


def test_invariant_ids_are_qualified():
    assert lr.qualify("small", "invariant:up_dn_both") == "small:invariant:up_dn_both"
    assert lr.qualify("small", "small:lock") == "small:lock"


def test_collect_counts_over_cases(tmp_path):
    d = json.load(open(SMALL))
    for name in ("one", "two"):
        e = dict(d, case=name)
        e["checks"] = [dict(c, id=c["id"].replace("small", name)) for c in d["checks"]]
        (tmp_path / f"{name}.json").write_text(json.dumps(e))
    lst = tmp_path / "listed.txt"
    lst.write_text("two:band reason\n")
    s = lr.collect(str(tmp_path), ["one", "two"], str(lst))
    # one: ratio_N and band fail; two: ratio_N fails, band listed
    assert (s["failures"], s["listed_misses"], s["reset_unknown"]) == (3, 1, 4)


def test_missing_results_file(tmp_path):
    with pytest.raises(lr.ResultError, match="crashed or timed out"):
        lr.read_case(str(tmp_path / "small.json"), "small")


@pytest.mark.parametrize("text", [
    "",                                   # empty
    "{\"case\": \"small\", ",            # cut short
    "[1, 2]",                             # not an object
])
def test_garbled_json(tmp_path, text):
    p = tmp_path / "small.json"
    p.write_text(text)
    with pytest.raises(lr.ResultError):
        lr.read_case(str(p), "small")


@pytest.mark.parametrize("change", [
    {"case": "other"},
    {"status": "crash"},
    {"checks": []},
    {"checks": [{"id": "small:x", "ok": 1}]},
    {"checks": [{"id": "no colon", "ok": True}]},
    {"checks": [{"id": "small:x", "ok": True}, {"id": "small:x", "ok": False}]},
    {"reset_unknown": -1},
    {"reset_unknown": "0"},
    {"reset_bits_checked": 0},
    {"cycles": None},
])
def test_garbled_fields(tmp_path, change):
    d = json.load(open(SMALL))
    d.update(change)
    p = tmp_path / "small.json"
    p.write_text(json.dumps(d))
    with pytest.raises(lr.ResultError):
        lr.read_case(str(p), "small")


def test_listed_missing_and_garbled(tmp_path):
    with pytest.raises(lr.ResultError):
        lr.read_listed(str(tmp_path / "none.txt"))
    p = tmp_path / "l.txt"
    p.write_text("small:band\n")                  # no reason
    with pytest.raises(lr.ResultError):
        lr.read_listed(str(p))
    p.write_text("small:band a\nsmall:band b\n")  # twice
    with pytest.raises(lr.ResultError):
        lr.read_listed(str(p))


def test_stale_listed_entry_fails():
    d = lr.read_case(SMALL, "small")
    with pytest.raises(lr.ResultError, match="no case ran"):
        lr.summarize({"small": d}, {"small:gone": "reason"})


def test_missing_case_in_collect(tmp_path):
    shutil.copy(SMALL, tmp_path / "small.json")
    with pytest.raises(lr.ResultError):
        lr.collect(str(tmp_path), ["small", "absent"], LISTED)


def test_listed_entry_of_unknown_case_fails(tmp_path):
    shutil.copy(SMALL, tmp_path / "small.json")
    lst = tmp_path / "l.txt"
    lst.write_text("smal:band typo in the case\n")
    with pytest.raises(lr.ResultError, match="names no case"):
        lr.collect(str(tmp_path), ["small"], str(lst), known=["small", "other"])


def test_listed_entries_of_cases_not_run_are_left_out(tmp_path):
    shutil.copy(SMALL, tmp_path / "small.json")
    lst = tmp_path / "l.txt"
    lst.write_text("other:x not run this time\nsmall:band reason\n")
    s = lr.collect(str(tmp_path), ["small"], str(lst), known=["small", "other"])
    assert (s["failures"], s["listed_misses"]) == (1, 1)
