import math
import os

import pytest

from measure import settle, startup
from measure.records import read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
SETTLE_COLUMNS = ["time", "ph2", "v1p", "v1n", "vdd"]


def settle_case(name):
    table = read_table(os.path.join(CASES, name), SETTLE_COLUMNS)
    return settle.settling_error(table, 1.8)


def test_settling_error_of_known_exponential():
    error, step = settle_case("settle_rise.dat")
    assert step == pytest.approx(0.5, rel=0.01)
    assert error == pytest.approx(100 * math.exp(-60 / 7), rel=0.05)


def test_settling_error_of_falling_step():
    error, step = settle_case("settle_fall.dat")
    assert step == pytest.approx(-0.5, rel=0.01)
    assert error == pytest.approx(100 * math.exp(-60 / 7), rel=0.05)


def test_short_pulse_fails():
    with pytest.raises(settle.SettleError, match="too short"):
        settle_case("settle_short.dat")


def test_settle_of_second_integrator_reads_v2(capsys):
    assert settle.main(["settle", os.path.join(CASES, "settle_rise.dat"), "--output", "v2"]) == 1
    assert "lacks v2p, v2n" in capsys.readouterr().err


def test_settle_main_prints_figures(capsys):
    assert settle.main(["settle", os.path.join(CASES, "settle_rise.dat")]) == 0
    out = capsys.readouterr().out
    assert "error_pct = 0.0192" in out


def test_settle_main_reports_missing_record(capsys):
    assert settle.main(["settle", os.path.join(CASES, "no_such_record.dat")]) == 1
    assert "cannot read" in capsys.readouterr().err


def settle_step(name):
    return settle.Step(read_table(os.path.join(CASES, name), SETTLE_COLUMNS), 1.8)


def test_time_constant_of_known_exponentials():
    assert settle.time_constant(settle_step("settle_rise.dat")) == pytest.approx(7e-9, rel=0.01)
    assert settle.time_constant(settle_step("settle_fall.dat")) == pytest.approx(7e-9, rel=0.01)
    assert settle.time_constant(settle_step("settle_slow_rate_first.dat")) == pytest.approx(4e-9, rel=0.01)


def test_slew_of_exponential_is_its_first_nanosecond():
    expected = 0.5 * (1 - math.exp(-1 / 7)) / 1e-9
    assert settle.slew_rate(settle_step("settle_rise.dat")) == pytest.approx(expected, rel=0.03)
    assert settle.slew_rate(settle_step("settle_fall.dat")) == pytest.approx(expected, rel=0.03)


def test_slew_takes_the_faster_rate_in_both_orders():
    assert settle.slew_rate(settle_step("settle_slow_rate_first.dat")) == pytest.approx(100e6, rel=0.01)
    assert settle.slew_rate(settle_step("settle_fast_rate_first.dat")) == pytest.approx(100e6, rel=0.01)


def test_slew_ignores_the_kick_away_from_the_final_value():
    step = settle_step("settle_kick.dat")
    assert settle.slew_rate(step) == pytest.approx(60e6, rel=0.01)
    assert settle.time_constant(step) == pytest.approx(4e-9, rel=0.01)


def test_time_constant_fails_when_the_error_never_falls():
    with pytest.raises(settle.SettleError, match="does not fall to 1%"):
        settle.time_constant(settle_step("settle_drift.dat"))


def test_settle_main_prints_model_figures(capsys):
    assert settle.main(["settle", os.path.join(CASES, "settle_fast_rate_first.dat")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["step_v"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["tau_ns"]) == pytest.approx(4.0, rel=0.01)
    assert float(figures["slew_v_per_us"]) == pytest.approx(100.0, rel=0.01)
    assert float(figures["start_v"]) == pytest.approx(0.0, abs=1e-3)
    assert set(figures) == {"start_v", "step_v", "error_pct", "tau_ns", "slew_v_per_us"}


def test_settle_main_fails_on_drift(capsys):
    assert settle.main(["settle", os.path.join(CASES, "settle_drift.dat")]) == 1
    captured = capsys.readouterr()
    assert "does not fall" in captured.err
    assert captured.out == ""


def test_settle_main_reports_garbled_record(capsys):
    assert settle.main(["settle", os.path.join(CASES, "settle_garbled.dat")]) == 1
    assert "not a number" in capsys.readouterr().err
