# CPU budget summary

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_budget  # noqa: E402


def write_log(root, bench, corner, text):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_and_names_the_longest(tmp_path, capsys):
    print("checking the sum and the longest run, in both orders")
    write_log(tmp_path, "q1", "tt", "point q1: 600 CPU-s\nerror_mv = 1\ncpu_s = 600.0\n")
    write_log(tmp_path, "tracking", "ss", "cpu_s = 120\n")
    write_log(tmp_path, "tracking", "tt_sample_1", "cpu_s = 180.0\n")
    runs = cpu_budget.budget(tmp_path)
    assert runs == {"q1/tt": 600.0, "tracking/ss": 120.0, "tracking/tt_sample_1": 180.0}
    assert cpu_budget.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "3, 15.0 CPU-minutes in all" in out and "longest q1/tt at 10.0" in out


def test_no_runs_fail(tmp_path):
    write_log(tmp_path, "q1", "tt", "error_mv = 1\n")
    assert cpu_budget.main([str(tmp_path)]) == 1


def test_names_the_longest_single_run(tmp_path, capsys):
    print("checking the longest single ngspice run, in both orders")
    write_log(tmp_path, "ripple", "ff", "point half: 300 CPU-s, 310 s\npoint one: 500 CPU-s, 520 s\ncpu_s = 800.0\n")
    write_log(tmp_path, "q1", "tt", "point q1: 450 CPU-s, 460 s\ncpu_s = 450.0\n")
    assert cpu_budget.point_runs(tmp_path) == {"q1/tt/q1": 450.0, "ripple/ff/half": 300.0, "ripple/ff/one": 500.0}
    assert cpu_budget.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ngspice runs: 3, longest ripple/ff/one at 8.3 CPU-minutes" in out
    assert "  ripple/ff: 13.3 CPU-minutes" in out
