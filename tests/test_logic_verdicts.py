"""The logic bench's verdicts: a listed miss is printed and not counted as a failure; any other failure is."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

LISTED = {"case_b": "a known reason"}


def test_unlisted_failure_counts_and_listed_one_does_not():
    results = {"case_a": {"passed": True}, "case_b": {"passed": False}, "case_c": {"passed": False}}
    verdict, failed, misses = logic_bench.verdicts(results, LISTED)
    assert failed == ["case_c"]
    assert misses == ["case_b"]
    assert verdict == {"case_a": "pass", "case_b": "listed miss", "case_c": "FAIL"}


def test_listed_case_that_passes_is_marked():
    verdict, failed, misses = logic_bench.verdicts({"case_b": {"passed": True}}, LISTED)
    assert (failed, misses) == ([], [])
    assert verdict["case_b"] == "pass, listed as a miss"


def test_every_failure_counts_without_a_list():
    results = {"case_b": {"passed": False}, "case_c": {"passed": False}}
    assert logic_bench.verdicts(results, {})[1] == ["case_b", "case_c"]


def test_garbled_result_fails():
    with pytest.raises(KeyError):
        logic_bench.verdicts({"case_a": {"ok": True}}, LISTED)


def test_the_bench_lists_only_cases_that_exist():
    text = (ROOT / "benches" / "logic" / "logic_cases.py").read_text()
    for name in logic_bench.LISTED_MISSES:
        assert f'"{name}"' in text, name
