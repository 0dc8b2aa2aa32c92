import os

import pytest

from measure import array
from measure.array import ArrayError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def deviation(name):
    capacitances = array.effective_capacitances(array.read_units(os.path.join(CASES, name)))
    return array.max_deviation_pct(capacitances)


def test_coupling_to_opposite_node_counts():
    worst, mean = deviation("array_coupled.dat")
    assert mean == pytest.approx(99.975e-15, rel=1e-6)
    assert worst == pytest.approx(0.375 / 99.975 * 100, rel=1e-4)
    assert worst > 0.25


def test_worst_picked_in_both_orders():
    high_first, _ = deviation("array_high_first.dat")
    low_first, _ = deviation("array_low_first.dat")
    mean = (1600 - 0.2) / 16
    assert high_first == pytest.approx((100 - 0.5 - mean) / mean * -100, rel=1e-4)
    assert low_first == pytest.approx(high_first, rel=1e-9)


def test_missing_unit_fails():
    with pytest.raises(ArrayError, match="missing"):
        array.read_units(os.path.join(CASES, "array_missing_unit.dat"))


def test_missing_file_fails():
    with pytest.raises(ArrayError, match="cannot read"):
        array.read_units(os.path.join(CASES, "no_such_record.dat"))


def test_garbled_header_fails():
    with pytest.raises(ArrayError, match="header"):
        array.read_units(os.path.join(CASES, "array_bad_header.dat"))
