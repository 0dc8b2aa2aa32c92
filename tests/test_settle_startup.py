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


def startup_states(name):
    columns = ["time", "ph2", "vcm", "vdd"] + [f"d{unit}" for unit in range(8)] + list(startup.OUTPUTS)
    table = read_table(os.path.join(CASES, name), columns)
    return startup.cycle_states(table, 1.8, startup.PERIOD)


def test_startup_takes_the_later_of_code_and_common_mode():
    assert startup.settled_cycle(startup_states("startup_settles.dat"), 48) == 14


def test_startup_never_settles():
    assert startup.settled_cycle(startup_states("startup_never.dat"), 48) == 49


def test_startup_last_violation_wins_in_both_orders():
    code_late = [(c, 8 if c == 20 else 4, 0.03 if c == 10 else 0.0, 0.0) for c in range(48)]
    cm_late = [(c, 8 if c == 10 else 4, 0.0, 0.03 if c == 20 else 0.0) for c in range(48)]
    assert startup.settled_cycle(code_late, 48) == 21
    assert startup.settled_cycle(cm_late, 48) == 21


def test_startup_short_record_fails():
    states = [(c, 4, 0.0, 0.0) for c in range(20)]
    with pytest.raises(startup.StartupError, match="ends at cycle"):
        startup.settled_cycle(states, 48)
