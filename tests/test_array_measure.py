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


def figures(capsys, *arguments):
    assert array.main(["array", *arguments]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_spread_of_units():
    capacitances = array.effective_capacitances(array.read_units(os.path.join(CASES, "array_high_first.dat")))
    assert array.sigma_pct(capacitances) == pytest.approx(0.15 / 99.9875 * 100, rel=1e-4)


def test_every_unit_printed_on_its_own_side(capsys):
    high_first = figures(capsys, os.path.join(CASES, "array_high_first.dat"))
    assert len([name for name in high_first if name.startswith("unit_")]) == 16
    assert high_first["unit_p1_ff"] == pytest.approx(100.3, abs=1e-4)
    assert high_first["unit_n6_ff"] == pytest.approx(99.5, abs=1e-4)
    assert high_first["unit_p6_ff"] == pytest.approx(100.0, abs=1e-4)
    assert high_first["sigma_pct"] == pytest.approx(0.150019, rel=1e-4)
    low_first = figures(capsys, os.path.join(CASES, "array_low_first.dat"))
    assert low_first["unit_p1_ff"] == pytest.approx(99.5, abs=1e-4)
    assert low_first["unit_n6_ff"] == pytest.approx(100.3, abs=1e-4)
    assert low_first["max_dev_pct"] == pytest.approx(high_first["max_dev_pct"], rel=1e-6)
    assert low_first["sigma_pct"] == pytest.approx(high_first["sigma_pct"], rel=1e-6)


def test_second_array_with_sampling_capacitors(capsys):
    printed = figures(capsys, "--sampling", os.path.join(CASES, "array_second.dat"))
    assert printed["unit_p2_ff"] == pytest.approx(25.05, abs=1e-4)
    assert printed["unit_n5_ff"] == pytest.approx(24.97, abs=1e-4)
    assert printed["mean_unit_ff"] == pytest.approx(25.00125, abs=1e-5)
    assert printed["sigma_pct"] == pytest.approx(0.015 / 25.00125 * 100, rel=1e-4)
    assert printed["sampling_p_ff"] == pytest.approx(400.8, abs=1e-3)
    assert printed["sampling_n_ff"] == pytest.approx(399.6, abs=1e-3)
    assert printed["sampling_mismatch_pct"] == pytest.approx(1.2 / 400.2 * 100, rel=1e-4)


def test_sampling_capacitors_missing_fail(capsys):
    assert array.main(["array", "--sampling", os.path.join(CASES, "array_second_no_sampling.dat")]) == 1
    assert "missing" in capsys.readouterr().err


def test_unexpected_sampling_capacitors_fail(capsys):
    assert array.main(["array", os.path.join(CASES, "array_second.dat")]) == 1
    assert "extra" in capsys.readouterr().err


def test_garbled_current_fails(capsys):
    assert array.main(["array", os.path.join(CASES, "array_garbled.dat")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_unit_written_twice_fails():
    with pytest.raises(ArrayError, match="twice"):
        array.read_units(os.path.join(CASES, "array_twice.dat"))


def test_missing_record_fails_in_main(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert array.main(["array", "--record", "no_such_record.dat"]) == 1
    assert "cannot read" in capsys.readouterr().err
