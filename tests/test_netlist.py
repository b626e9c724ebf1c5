"""Tests of the netlist readers."""

import pytest

from snel import netlist


def test_ports_in_order_across_continuations(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text("* .subckt snel a b\n.SUBCKT Snel vin vref ; input side\n+ vout gnd params: gain=2\n"
                    "r1 vin vout 1k\n.ends\n")
    assert netlist.subcircuit_ports(path, "snel") == ["vin", "vref", "vout", "gnd"]


def test_missing_cell_and_file_fail(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no .subckt snel"):
        netlist.subcircuit_ports(path, "snel")
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.subcircuit_ports(tmp_path / "absent.sp", "snel")


@pytest.mark.parametrize("text, value", [("10k", 1e4), ("2.5meg", 2.5e6), ("3.6p", 3.6e-12), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert netlist.spice_number(text) == pytest.approx(value)


def test_input_ramp_of_the_startup_deck(tmp_path):
    path = tmp_path / "startup.sp"
    path.write_text("SNEL start-up\n\nvsupply supply 0 pwl(0 0 10u {vdd})\n")
    assert netlist.input_ramp(path) == pytest.approx(10e-6)
    path.write_text("SNEL start-up\n\nvsupply supply 0 {vdd}\n")
    with pytest.raises(netlist.NetlistError, match="no supply ramp"):
        netlist.input_ramp(path)
