"""The logic bench's tally of case records into logic.failures."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("logic_run", Path(__file__).resolve().parents[1] / "benches/logic/run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)


def record(case, *oks):
    return {"case": case, "checks": [{"check": f"c{i}", "ok": ok, "detail": ""} for i, ok in enumerate(oks)],
            "figures": {}}


def test_failed_checks_add_up():
    records = {"a": record("a", True, False, False), "b": record("b", True)}
    failures, missing, _ = run.tally(["a", "b"], {"a": False, "b": True}, records)
    assert (failures, missing) == (2, [])


def test_order_of_cases_does_not_matter():
    records = {"a": record("a", True), "b": record("b", False)}
    verdicts = {"a": True, "b": False}
    assert run.tally(["a", "b"], verdicts, records)[0] == run.tally(["b", "a"], verdicts, records)[0] == 1


def test_a_case_without_record_fails_and_is_named():
    failures, missing, lines = run.tally(["a", "b"], {"a": True}, {"a": record("a", True)})
    assert (failures, missing) == (1, ["b"])
    assert any("no result" in line for line in lines)


def test_a_case_that_raised_after_passing_checks_fails():
    failures, _, _ = run.tally(["a"], {"a": False}, {"a": record("a", True, True)})
    assert failures == 1


def test_a_garbled_record_raises():
    with pytest.raises(run.BenchError):
        run.tally(["a"], {"a": True}, {"a": {"case": "a", "checks": [{"check": "x", "ok": "yes"}], "figures": {}}})
    with pytest.raises(run.BenchError):
        run.tally(["a"], {"a": True}, {"a": {"case": "a", "checks": [], "figures": {}}})


def test_worst_chord_is_furthest_from_one_in_either_order():
    low = {"case": "low", "checks": [], "figures": {"chord_over_slope": 0.91}}
    high = {"case": "high", "checks": [], "figures": {"chord_over_slope": 1.06}}
    plain = {"case": "plain", "checks": [], "figures": {}}
    assert run.worst_chord({"low": low, "high": high, "plain": plain}) == (0.91, "low")
    assert run.worst_chord({"plain": plain, "high": high, "low": low}) == (0.91, "low")
    high["figures"]["chord_over_slope"] = 1.12
    assert run.worst_chord({"high": high, "low": low}) == (1.12, "high")
    assert run.worst_chord({"plain": plain}) is None
