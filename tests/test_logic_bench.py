import pytest

from benches.logic import BenchError, tally


def result(*oks):
    return {"finished": True, "figures": {"band": 3}, "checks": [
        {"name": f"check {index}", "ok": ok, "value": index, "limit": None} for index, ok in enumerate(oks)
    ]}


def test_failed_checks_count_as_failures():
    lines, counts = tally([("cold", result(True, False, False)), ("warm", result(True))], {})
    assert counts == {"failures": 2, "cases": 2, "misses": 0}
    assert "miss cold: check 1: 1 (limit None)" in lines
    assert "case warm: passed of 1 checks (band 3)" in lines


def test_a_listed_case_that_fails_is_a_miss_not_a_failure():
    lines, counts = tally([("cold", result(False, False)), ("warm", result(False))], {"cold": "the ring is slow"})
    assert counts == {"failures": 1, "cases": 2, "misses": 1}
    assert "listed miss cold: the ring is slow" in lines


def test_a_listed_case_that_passes_is_reported():
    lines, counts = tally([("cold", result(True))], {"cold": "the ring is slow"})
    assert counts == {"failures": 0, "cases": 1, "misses": 0}
    assert "listed miss cold passed: it can leave the list" in lines


def test_a_case_that_did_not_finish_fails_unless_listed():
    broken = {"finished": False, "error": "crash"}
    assert tally([("cold", broken)], {})[1] == {"failures": 1, "cases": 0, "misses": 0}
    assert tally([("cold", broken)], {"cold": "crashes"})[1] == {"failures": 0, "cases": 0, "misses": 1}


def test_a_listed_name_that_is_no_case_fails():
    with pytest.raises(BenchError):
        tally([("cold", result(True))], {"colt": "typo"})
