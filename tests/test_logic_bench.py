# Logic bench output reading

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Known answers

def test_passed_bench():
    assert bench.read_checks(case("logic_bench_passed.log")) == (66, 0)


def test_two_failed_checks():
    assert bench.read_checks(case("logic_bench_two_failed.log")) == (64, 2)


def test_clean_reset():
    assert bench.read_unknown(case("logic_reset_clean.log")) == (1680, 0)


def test_two_unknown_outputs():
    assert bench.read_unknown(case("logic_reset_two_unknown.log")) == (1680, 2)


def test_failures_add_checks_and_unknown_outputs():
    results = bench.figures([(64, 2), (66, 0)], [(1680, 2)])
    assert results == {"failures": 4, "checks": 132, "reset_samples": 1680, "unknown_outputs": 2}


@pytest.mark.parametrize("runs", [[(60, 6), (65, 1)], [(65, 1), (60, 6)]])
def test_failures_sum_in_either_order(runs):
    results = bench.figures(runs, [(1680, 3)])
    assert results["failures"] == 10
    assert results["checks"] == 132


# Whole bench with the simulations replaced by stored outputs

def stored_runs(monkeypatch, outputs):
    monkeypatch.setattr(bench, "ensure_netlist", lambda: None)
    monkeypatch.setattr(bench, "simulate", lambda name, *rest: outputs[name])


def test_run_with_failures(monkeypatch, tmp_path):
    stored_runs(monkeypatch, {
        "rtl": (0, case("logic_bench_passed.log")),
        "netlist": (1, case("logic_bench_two_failed.log")),
        "reset": (1, case("logic_reset_two_unknown.log")),
    })
    assert bench.run(tmp_path)["failures"] == 4


def test_exit_status_must_agree(monkeypatch, tmp_path):
    stored_runs(monkeypatch, {
        "rtl": (0, case("logic_bench_two_failed.log")),
        "netlist": (0, case("logic_bench_passed.log")),
        "reset": (0, case("logic_reset_clean.log")),
    })
    with pytest.raises(bench.BenchError, match="does not agree"):
        bench.run(tmp_path)


# Missing and garbled output

def without_last_line(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


def test_missing_summary():
    with pytest.raises(bench.BenchError, match="passed, M failed"):
        bench.read_checks(without_last_line(case("logic_bench_passed.log")))


def test_missing_reset_summary():
    with pytest.raises(bench.BenchError, match="samples, M unknown"):
        bench.read_unknown(without_last_line(case("logic_reset_clean.log")))


def test_empty_output():
    with pytest.raises(bench.BenchError):
        bench.read_checks("")
    with pytest.raises(bench.BenchError):
        bench.read_unknown("")


def test_unparsed_line():
    text = case("logic_bench_passed.log").replace("  pass  flip: no fire in consecutive cycles\n",
                                                  "  pass  flip: no fire in consecutive cycles\nSegmentation fault\n")
    with pytest.raises(bench.BenchError, match="unparsed line"):
        bench.read_checks(text)


def test_summary_against_check_lines():
    text = case("logic_bench_two_failed.log").replace("64 passed, 2 failed", "66 passed, 0 failed")
    with pytest.raises(bench.BenchError, match="the check lines 64 and 2"):
        bench.read_checks(text)


def test_reset_summary_against_scenarios():
    text = case("logic_reset_two_unknown.log").replace("1680 samples, 2 unknown", "1680 samples, 0 unknown")
    with pytest.raises(bench.BenchError, match="the scenario lines"):
        bench.read_unknown(text)


def test_line_after_summary():
    with pytest.raises(bench.BenchError, match="follows the summary"):
        bench.read_checks(case("logic_bench_passed.log") + "66 passed, 0 failed\n")


def test_no_checks():
    with pytest.raises(bench.BenchError, match="no check ran"):
        bench.read_checks("reset\n0 passed, 0 failed\n")


def test_truncated_count():
    with pytest.raises(bench.BenchError):
        bench.read_checks(case("logic_bench_passed.log").replace("66 passed, 0 failed", "66 passed, 0 fa"))
