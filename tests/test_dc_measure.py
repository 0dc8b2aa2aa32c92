import os

import pytest

from measure import dc, inloop
from measure.codes import CodeError, mean_fs
from measure.power import PowerError, mean_power
from measure.records import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_codes_read_in_ph2_not_ph1():
    codes, mean, _, _ = dc.measure(case("dc_full.dat"))
    assert codes[:4] == [6, 5, 5, 5]
    assert mean == pytest.approx(0.3125, abs=1e-12)


def test_power_over_whole_cycles():
    _, _, power, _ = dc.measure(case("dc_full.dat"))
    assert power == pytest.approx(2e-3, rel=1e-6)


def test_mean_fs_scale():
    assert mean_fs([6] * 10, 2, 8) == pytest.approx(0.5)
    assert mean_fs([2] * 10, 2, 8) == pytest.approx(-0.5)
    assert mean_fs([4, 4, 8, 0], 2, 2) == pytest.approx(0.0)


def test_short_record_fails():
    with pytest.raises(CodeError, match="cycles in the record"):
        dc.measure(case("dc_short.dat"))


def test_missing_record_fails():
    with pytest.raises(RecordError, match="cannot read"):
        dc.measure(case("no_such_record.dat"))


def test_garbled_record_fails():
    with pytest.raises(RecordError, match="line 501: not a number"):
        dc.measure(case("dc_garbled.dat"))


def test_cut_row_fails():
    with pytest.raises(RecordError, match="5 fields where the header has 15"):
        dc.measure(case("dc_cut_row.dat"))


def test_power_window_outside_record_fails():
    with pytest.raises(PowerError):
        mean_power([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_power_trapezoid_on_ramp():
    assert mean_power([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], 0.5, 1.5) == pytest.approx(2.0)


def test_main_reports_failure(capsys):
    assert dc.main(["dc", case("dc_garbled.dat")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_prints_figures(capsys):
    assert dc.main(["dc", case("dc_full.dat")]) == 0
    out = capsys.readouterr().out
    assert "mean_fs = 0.312500" in out
    assert "power_mw = 2.000000" in out
    assert "threshold_excess_lsb = 0.0000" in out


def test_v2_inside_every_bin():
    *_, excess = dc.measure(case("dc_full.dat"))
    assert excess == 0


def test_v2_outside_its_bin_in_both_orders():
    *_, low_first = dc.measure(case("dc_outside_low_first.dat"))
    *_, high_first = dc.measure(case("dc_outside_high_first.dat"))
    assert low_first == pytest.approx(0.5, abs=1e-4)
    assert high_first == pytest.approx(0.5, abs=1e-4)


def test_excess_at_the_bin_edges():
    assert inloop.excess_lsb(0.0625, 5) == 0
    assert inloop.excess_lsb(0.0625 - 0.03125, 5) == pytest.approx(0.25)
    assert inloop.excess_lsb(-0.0625 - 0.125, 4) == pytest.approx(1.0)
    assert inloop.excess_lsb(-5.0, 0) == 0
    assert inloop.excess_lsb(5.0, 8) == 0
    assert inloop.excess_lsb(0.0, 8) == pytest.approx(3.5)


def test_swapped_v2_is_seen():
    swapped = [(-v2, code) for v2, code in [(0.125, 5), (0.25, 6)]]
    assert inloop.worst_excess(swapped, 0, 2) == pytest.approx(3.5)


def test_code_out_of_range_fails():
    with pytest.raises(inloop.InloopError, match="outside 0 to 8"):
        inloop.excess_lsb(0.0, 9)
