import os

import pytest

from measure import path
from measure.records import RecordError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def figures(name):
    table = read_table(os.path.join(CASES, name), path.COLUMNS)
    return path.summarise(path.cycle_timing(table))


def test_known_path_and_gap():
    delay, gap, late = figures("path_known.dat")
    assert delay == pytest.approx(3.0, abs=0.01)
    assert gap == pytest.approx(6.5, abs=0.01)
    assert late == 0


def test_worst_cycle_wins_in_both_orders():
    for name in ("path_worst_first.dat", "path_worst_last.dat"):
        delay, gap, late = figures(name)
        assert delay == pytest.approx(4.0, abs=0.01)
        assert gap == pytest.approx(5.5, abs=0.01)


def test_edge_after_the_latch_counts_as_late():
    delay, gap, late = figures("path_late.dat")
    assert delay == pytest.approx(6.0, abs=0.01)
    assert late == 8


def test_short_record_fails():
    with pytest.raises(path.PathError, match="complete cycles"):
        figures("path_short.dat")


def test_cut_row_fails():
    with pytest.raises(RecordError, match="fields"):
        figures("path_cut_row.dat")


def test_garbled_row_fails():
    with pytest.raises(RecordError, match="not a number"):
        figures("path_garbled.dat")


def run_folder(folder, log="path_clean.log", records=path.RECORDS):
    text = open(os.path.join(CASES, "path_known.dat")).read()
    for _, name in records:
        (folder / name).write_text(text)
    if log:
        (folder / path.LOG).write_text(open(os.path.join(CASES, log)).read())


def test_main_reports_missing_record(tmp_path, capsys):
    run_folder(tmp_path, records=path.RECORDS[:1])
    assert path.main(["path", str(tmp_path)]) == 1
    assert "cannot read the record" in capsys.readouterr().err


def test_main_reports_missing_log(tmp_path, capsys):
    run_folder(tmp_path, log=None)
    assert path.main(["path", str(tmp_path)]) == 1
    assert "cannot read the ngspice log" in capsys.readouterr().err


def test_main_prints_both_overdrives(tmp_path, capsys):
    run_folder(tmp_path)
    assert path.main(["path", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "cosim_lag_ps = 0.000" in out
    assert "path_ns = 3.0000" in out
    assert "gap_ns = 6.5000" in out
    assert "path_1uv_ns = 3.0000" in out
    assert "driver_edge_ns = 0.1600" in out


def test_main_adds_the_lag_to_both_paths(tmp_path, capsys):
    run_folder(tmp_path, log="path_lag_last.log")
    assert path.main(["path", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "cosim_lag_ps = 300.000" in out
    assert "path_ns = 3.3000" in out
    assert "path_1uv_ns = 3.3000" in out
    assert "gap_ns = 6.5000" in out


def log_text(name):
    return open(os.path.join(CASES, name)).read()


def test_largest_lag_wins_in_both_orders():
    for name in ("path_lag_first.log", "path_lag_last.log"):
        assert path.cosim_lag(log_text(name)) == pytest.approx(0.3, abs=1e-6)


def test_log_without_warning_has_no_lag():
    assert path.cosim_lag(log_text("path_clean.log")) == 0.0


def test_lag_past_the_latch_counts_as_late():
    table = read_table(os.path.join(CASES, "path_known.dat"), path.COLUMNS)
    delay, gap, late = path.summarise(path.cycle_timing(table), 4e-9)
    assert delay == pytest.approx(7.0, abs=0.01)
    assert gap == pytest.approx(6.5, abs=0.01)
    assert late == 16


def test_log_of_one_run_fails():
    with pytest.raises(path.PathError, match="1 finished transient runs"):
        path.cosim_lag(log_text("path_lag_one_run.log"))


def test_log_without_the_search_run_fails():
    with pytest.raises(path.PathError, match="2 finished transient runs, 3 expected"):
        path.cosim_lag(log_text("path_lag_two_runs.log"))


def test_cut_lag_warning_fails():
    with pytest.raises(path.PathError, match="lacks its XSPICE and Cosim"):
        path.cosim_lag(log_text("path_lag_cut.log"))


def test_garbled_lag_warning_fails(tmp_path, capsys):
    with pytest.raises(path.PathError, match="lacks its XSPICE and Cosim"):
        path.cosim_lag(log_text("path_lag_garbled.log"))
    run_folder(tmp_path, log="path_lag_garbled.log")
    assert path.main(["path", str(tmp_path)]) == 1
    assert "lacks its XSPICE and Cosim" in capsys.readouterr().err


def test_driver_edge_of_known_ramp():
    table = read_table(os.path.join(CASES, "path_known.dat"), ["time", "vdd"] + path.DRIVER_LINES)
    assert path.slowest_edge(table, path.DRIVER_LINES, 0.0) == pytest.approx(0.16, abs=0.002)


def test_driver_edge_needs_an_edge():
    table = read_table(os.path.join(CASES, "path_known.dat"), ["time", "vdd", "neg_en0"])
    with pytest.raises(path.PathError, match="no full edge"):
        path.slowest_edge(table, ["neg_en0"], 0.0)
