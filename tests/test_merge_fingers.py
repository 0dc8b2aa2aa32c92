import os

import pytest

from layout import merge_fingers

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def merged(name):
    return merge_fingers.rewrite(read(name), read("merge_schematic.spice"), "pair")


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_copies_become_one_device_of_total_width():
    text, count = merged("merge_magic.spice")
    assert count == 1
    first = devices(text)["X0"].split()
    assert "w=16" in first and "nf=4" in first and "l=1" in first
    assert "ad=4.64" in first and "pd=34.32" in first
    assert not any(word.lower().startswith("m=") for word in first)


def test_single_device_and_continuation_kept():
    second = devices(merged("merge_magic.spice")[0])["X1"].split()
    assert second[1:5] == ["out", "inn", "tail", "vss"]
    assert "w=4" in second and "ps=8.58" in second and "nf=4" not in second


def test_ports_in_schematic_order_and_zero_cap_dropped():
    text = merged("merge_magic.spice")[0]
    assert ".subckt pair inp inn out vdd vss" in text
    assert "C1 inp tail 0.37f" in text
    assert "C2 " not in text
    assert "#" not in text.replace("* pair", "")


def test_garbled_capacitance_fails():
    with pytest.raises(merge_fingers.NetlistError, match="capacitor needs two nets"):
        merged("merge_magic_garbled.spice")


def test_lost_port_fails():
    with pytest.raises(merge_fingers.NetlistError, match=r"missing \['inn'\]"):
        merged("merge_magic_port_lost.spice")


def test_copied_capacitor_fails():
    with pytest.raises(merge_fingers.NetlistError, match="cannot carry a total width"):
        merged("merge_magic_mim_copies.spice")


def test_missing_file_fails(tmp_path, capsys):
    out = tmp_path / "pair.merged.spice"
    code = merge_fingers.main(["merge_fingers", str(tmp_path / "none.spice"),
                               os.path.join(CASES, "merge_schematic.spice"), str(out)])
    assert code == 1 and not out.exists()
    assert "merge_fingers:" in capsys.readouterr().err
