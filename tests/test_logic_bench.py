import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
NOMINAL = logic_bench.read_parameters((ROOT / "model" / "nominal.parameters").read_text())


def parsed(name):
    return logic_bench.parse_log((CASES / name).read_text())


def test_parse_log_reads_steps_result_and_checks():
    result = parsed("logic_bench_centre.log")
    assert result["steps"] == [(64, 2048), (96, 2083), (80, 2066), (72, 2057), (68, 2053), (66, 2051), (65, 2050)]
    assert result["done"] == (29165, 64)
    assert result["unknown_outputs"] == 0
    assert set(result["checks"]) == set(logic_bench.SEARCH_CHECKS)
    assert all(result["checks"].values())


def test_parse_log_keeps_only_the_search_that_finished():
    result = parsed("logic_bench_reset.log")
    assert [code for code, _ in result["steps"]] == [64, 32, 48, 56, 52, 54, 55]
    assert set(result["checks"]) == set(logic_bench.SEARCH_CHECKS + logic_bench.RESET_CHECKS)


@pytest.mark.parametrize("name", ["logic_bench_truncated.log", "logic_bench_garbled.log"])
def test_parse_log_fails_on_a_broken_log(name):
    with pytest.raises(logic_bench.BenchError):
        parsed(name)


def test_judge_fails_on_a_missing_check():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge(parsed("logic_bench_no_check.log"), NOMINAL, logic_bench.SEARCH_CHECKS, True)


def test_judge_passes_a_clean_search():
    assert logic_bench.judge(parsed("logic_bench_centre.log"), NOMINAL, logic_bench.SEARCH_CHECKS, True) == []


def test_judge_catches_a_reversed_decision():
    result = parsed("logic_bench_centre.log")
    result["steps"] = [(64, 2048), (32, 2014), (16, 1996), (8, 1987), (4, 1984), (2, 1981), (1, 1980)]
    assert "search_step2" in logic_bench.judge(result, NOMINAL, logic_bench.SEARCH_CHECKS, True)


def test_judge_catches_a_code_that_is_not_nearest():
    result = parsed("logic_bench_centre.log")
    result["done"] = (29165, 65)
    failed = logic_bench.judge(result, NOMINAL, logic_bench.SEARCH_CHECKS, True)
    assert "best_code" in failed


def test_judge_catches_a_large_offset():
    result = parsed("logic_bench_centre.log")
    result["done"] = (29165, 66)
    result["steps"][-2] = (66, 2048)
    result["steps"][0] = (64, 2049)
    failed = logic_bench.judge(result, NOMINAL, logic_bench.SEARCH_CHECKS, True)
    assert "offset" in failed


def test_judge_catches_a_late_done_and_a_failed_check():
    result = parsed("logic_bench_centre.log")
    result["done"] = (30001, 64)
    result["checks"]["search_clock_stopped"] = False
    failed = logic_bench.judge(result, NOMINAL, logic_bench.SEARCH_CHECKS, True)
    assert "done_clocks" in failed and "search_clock_stopped" in failed


def test_next_code_lowers_a_code_that_counts_high():
    assert logic_bench.next_code(64, 64, 2049) == 32
    assert logic_bench.next_code(64, 64, 2048) == 96
    assert logic_bench.next_code(97, 1, 2100) == 96


def test_trip_point_interpolates_each_half():
    assert logic_bench.trip_point(NOMINAL, 0) == pytest.approx(12.7e-3)
    assert logic_bench.trip_point(NOMINAL, 63) == pytest.approx(0.1e-3)
    assert logic_bench.trip_point(NOMINAL, 64) == pytest.approx(-0.1e-3)
    assert logic_bench.trip_point(NOMINAL, 127) == pytest.approx(-12.7e-3)
    assert logic_bench.trip_point(NOMINAL, 66) == pytest.approx(-0.5e-3)
    shifted = logic_bench.shifted(NOMINAL, 1e-3)
    assert logic_bench.trip_point(shifted, 66) == pytest.approx(0.5e-3)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.trip_point(NOMINAL, 128)


def test_read_parameters_fails_on_a_missing_or_garbled_line():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_parameters("trip_code0 12.7e-3\ntrip_code63 0.1e-3\ntrip_code64 -0.1e-3\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_parameters("trip_code0 12.7e-3 extra\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_parameters("trip_code0 twelve\n")
