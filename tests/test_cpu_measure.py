import os

import pytest

from measure import cpu

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_reads_analysis_seconds():
    assert cpu.analysis_seconds(case("cpu_run.log")) == pytest.approx(312.5)


def test_budget_verdict_in_both_directions(capsys):
    assert cpu.main(["cpu", case("cpu_run.log"), case("cpu_over.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("5.21 CPU minutes, within the 10-minute budget")
    assert lines[1].endswith("11.67 CPU minutes, over the 10-minute budget")


def test_log_without_time_fails():
    with pytest.raises(cpu.CpuError, match="0 analysis time lines"):
        cpu.analysis_seconds(case("cpu_no_time.log"))


def test_log_with_two_runs_fails():
    with pytest.raises(cpu.CpuError, match="2 analysis time lines"):
        cpu.analysis_seconds(case("cpu_two_runs.log"))


def test_garbled_time_fails():
    with pytest.raises(cpu.CpuError, match="0 analysis time lines"):
        cpu.analysis_seconds(case("cpu_garbled.log"))


def test_missing_log_fails(capsys):
    assert cpu.main(["cpu", case("no_such.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_model_budget_in_both_directions(tmp_path, capsys):
    fast, slow = tmp_path / "fast.log", tmp_path / "slow.log"
    fast.write_text("sndr_db = 75.1\ncpu_s = 95.5\n")
    slow.write_text("cpu_s = 150\nsndr_db = 75.1\n")
    assert cpu.main(["cpu", "--model", str(fast)]) == 0
    assert capsys.readouterr().out.strip().endswith("1.59 CPU minutes, within the 2-minute budget")
    assert cpu.main(["cpu", "--model", str(slow)]) == 0
    assert capsys.readouterr().out.strip().endswith("2.50 CPU minutes, over the 2-minute budget")


def test_model_log_without_time_fails(tmp_path):
    log = tmp_path / "model.log"
    log.write_text("sndr_db = 75.1\n")
    assert cpu.main(["cpu", "--model", str(log)]) == 1
