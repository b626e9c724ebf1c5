"""Tests of the merged-finger netlist."""

import os

import pytest

from snel import fingers

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def merged_lines():
    with open(CASE) as handle:
        text, count, devices = fingers.merge(handle.read(), "block")
    return text.splitlines(), count, devices


def test_parallel_fingers_become_one_device():
    lines, count, devices = merged_lines()
    assert (count, devices) == (4, 2)
    pass_line = next(line for line in lines if " gate " in line and "sg13_hv_pmos" in line)
    assert pass_line.split()[1:6] == ["vout", "gate", "vin", "vin", "sg13_hv_pmos"]
    assert "w=30u" in pass_line and "ng=3" in pass_line and "l=0.5u" in pass_line


def test_junctions_follow_their_nodes():
    lines, _, _ = merged_lines()
    pass_line = next(line for line in lines if " gate " in line and "sg13_hv_pmos" in line)
    values = dict(field.split("=") for field in pass_line.split()[6:])
    assert values["ad"] == "5.7p" and values["as"] == "4.5p"
    assert values["pd"] == "31.14u" and values["ps"] == "30.9u"


def test_capacitors_are_kept():
    lines, _, _ = merged_lines()
    assert "C0 gate vin 12.5f" in lines and "C1 vout gnd 3e-13" in lines


def test_missing_cell_and_size_fail():
    with open(CASE) as handle:
        text = handle.read()
    with pytest.raises(fingers.FingerError):
        fingers.merge(text, "missing_block")
    with pytest.raises(fingers.FingerError):
        fingers.merge(text.replace(" pd=2u", ""), "block")


def test_model_switch_is_replaced_on_request():
    with open(CASE) as handle:
        text = handle.read()
    merged, _, _ = fingers.merge(text, "block", pre_layout=1)
    assert merged.count("pre_layout=1") == 2 and "pre_layout=0" not in merged
    with pytest.raises(fingers.FingerError):
        fingers.merge(text.replace(" pre_layout=0", ""), "block", pre_layout=1)


def test_fingers_of_other_widths_stay_apart():
    with open(CASE) as handle:
        text = handle.read().replace("X2 vout gate vin vin sg13_hv_pmos ad=1.9p pd=10.38u as=1.5p ps=10.3u w=10u",
                                     "X2 vout gate vin vin sg13_hv_pmos ad=1.9p pd=10.38u as=1.5p ps=10.3u w=5u")
    merged, count, devices = fingers.merge(text, "block")
    assert (count, devices) == (4, 3)
    assert "w=20u" in merged and "w=5u" in merged


def test_replica_finger_stays_apart():
    replica = "X4 replica gate vin vin sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0"
    with open(CASE) as handle:
        text = handle.read().replace("C0 gate vin", f"{replica}\nC0 gate vin")
    merged, count, devices = fingers.merge(text, "block")
    assert (count, devices) == (5, 3)
    line = next(line for line in merged.splitlines() if " replica " in line)
    assert line.split()[1:6] == ["replica", "gate", "vin", "vin", "sg13_hv_pmos"]
    assert "w=10u" in line and "ng=1" in line and "ad=3.4p" in line and "as=1.9p" in line
    assert "w=30u" in merged and "ng=3" in merged
