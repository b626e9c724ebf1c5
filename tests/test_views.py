"""Tests of the symbol and black box of snel."""

import json
import os
import pathlib
import shutil
import subprocess

import pytest

from snel import netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
NETLIST = CELLS / "snel.sp"
SYMBOL = CELLS / "snel.sym"
BLACK_BOX = CELLS / "snel.sv"
CASE = ROOT / "tests" / "cases" / "snel_symbol"
SCHEMATIC = CASE / "snel_symbol.sch"
RCFILE = CASE / "xschemrc"

NODEMAPS = 'for {set i 0} {$i < [xschem get instances]} {incr i} {puts "nodemap [xschem instance_nodemap $i]"}'


class ViewError(Exception):
    """A view of snel that cannot be read or disagrees with the subcircuit."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ViewError(f"{name} is not on PATH")
    return path


def run(command, folder):
    """Run a tool in folder with folder as its home, so no user setup is read or written."""
    home = folder / "home"
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)


def subcircuit_ports():
    """Ports of .subckt snel in cells/snel.sp, in order."""
    try:
        return netlist.subcircuit_ports(NETLIST, "snel")
    except netlist.NetlistError as error:
        raise ViewError(str(error)) from None


def netlist_symbol(schematic, symbols, folder):
    """Netlist schematic with xschem, taking snel.sym from symbols, and return the nets of the
    snel instance in netlist order with the net on each of its pins."""
    xschem = tool("xschem")
    for path in (schematic, symbols / "snel.sym"):
        if not path.is_file():
            raise ViewError(f"{path} is missing")

    # netlist, then print each instance's pin to net map
    command = [xschem, "-n", "-q", "-x", "-r", "-s", "--rcfile", str(RCFILE),
               "--tcl", f'set XSCHEM_LIBRARY_PATH "{symbols}:$XSCHEM_LIBRARY_PATH"',
               "-o", str(folder), "--command", NODEMAPS, str(schematic)]
    print(" ".join(command))
    result = run(command, folder)
    if result.returncode != 0:
        raise ViewError(f"xschem ended with {result.returncode}: {result.stderr.strip()}")
    if "Symbol not found" in result.stderr:
        raise ViewError(f"xschem did not find a symbol: {result.stderr.strip()}")

    # find the one snel instance
    spice = folder / (schematic.stem + ".spice")
    if not spice.is_file():
        raise ViewError(f"xschem wrote no {spice.name}")
    text = spice.read_text()
    print(text)
    if "IS MISSING" in text:
        raise ViewError(f"xschem left a symbol out of {spice.name}")
    instances = [line.split() for line in text.splitlines()
                 if line[:1] in ("x", "X") and line.split()[-1].lower() == "snel"]
    if len(instances) != 1:
        raise ViewError(f"{len(instances)} snel instances in {spice.name}, expected one")
    name, *nets, _ = instances[0]

    # Take the pins from xschem's own connectivity, not from the label names. Two pins whose
    # names are exchanged in the symbol leave the instance line as it was.
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "nodemap" and words[1] == name:
            pairs = words[2:]
            return [net.lower() for net in nets], {pin.lower(): net.lower() for pin, net in zip(pairs[::2], pairs[1::2])}
    raise ViewError(f"xschem printed no pin map of {name}")


def instance_pin_order(nets, pins):
    """Names of the pins in the order their nets appear on the instance line."""
    by_net = {}
    for pin, net in pins.items():
        if net in by_net:
            raise ViewError(f"pins {by_net[net]} and {pin} share net {net}, so the order cannot be read")
        by_net[net] = pin
    if sorted(nets) != sorted(by_net):
        raise ViewError(f"instance nets {nets} do not match the pin nets {pins}")
    return [by_net[net] for net in nets]


def check_symbol(schematic, symbols, folder):
    """Pin order of the netlisted symbol, which must equal the port order of .subckt snel."""
    return same_order("symbol pin", instance_pin_order(*netlist_symbol(schematic, symbols, folder)))


def black_box_ports(path, folder):
    """Ports of module snel in a SystemVerilog file as yosys reads them with read_slang."""
    yosys = tool("yosys")
    if not path.is_file():
        raise ViewError(f"{path} is missing")

    # elaborate and dump the module
    dump = folder / "snel.json"
    command = [yosys, "-q", "-m", "slang", "-p", f"read_slang {path}; write_json {dump}"]
    print(" ".join(command))
    result = run(command, folder)
    if result.returncode != 0 or not dump.is_file():
        raise ViewError(f"yosys could not read {path}: {(result.stdout + result.stderr).strip()}")

    # judge the module
    modules = json.loads(dump.read_text())["modules"]
    if "snel" not in modules:
        raise ViewError(f"no module snel in {path}")
    module = modules["snel"]
    if int(module["attributes"].get("blackbox", "0"), 2) != 1:
        raise ViewError(f"module snel in {path} is not marked as a black box")
    if module.get("cells"):
        raise ViewError(f"module snel in {path} has a body")
    for name, port in module["ports"].items():
        if port["direction"] != "inout" or len(port["bits"]) != 1:
            raise ViewError(f"port {name} of snel is not a single inout wire")
    return [name.lower() for name in module["ports"]]


def check_black_box(path, folder):
    """Port order of the black box, which must equal the port order of .subckt snel."""
    return same_order("black box port", black_box_ports(path, folder))


def same_order(view, order):
    """The order of a view's pins, which must equal the port order of .subckt snel."""
    ports = subcircuit_ports()
    print(f"{view}: {' '.join(order)}")
    print(f"subckt: {' '.join(ports)}")
    if order != ports:
        raise ViewError(f"{view} order {order} differs from .subckt snel {ports}")
    return order


def path_without(name):
    """PATH with every folder that holds name taken out."""
    folders = os.environ.get("PATH", "").split(os.pathsep)
    return os.pathsep.join(folder for folder in folders if folder and not os.path.exists(os.path.join(folder, name)))


def swap(text, first, second):
    """Exchange two whole lines of a file."""
    lines = text.splitlines()
    one, two = lines.index(first), lines.index(second)
    lines[one], lines[two] = lines[two], lines[one]
    return "\n".join(lines) + "\n"


def pin_line(name):
    """The pin line of name in the symbol."""
    for line in SYMBOL.read_text().splitlines():
        if line.startswith("B 5 ") and f"name={name} " in line:
            return line
    raise ViewError(f"no pin {name} in {SYMBOL}")


def test_subcircuit_ports_are_read():
    ports = subcircuit_ports()
    print(f"subckt snel: {' '.join(ports)}")
    assert sorted(ports) == sorted(["vin", "vref", "vout", "vsense", "vsel0", "vsel1", "vsel2", "gnd"])


def test_symbol_follows_the_subcircuit(tmp_path):
    assert check_symbol(SCHEMATIC, CELLS, tmp_path) == subcircuit_ports()


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without("xschem"))
    with pytest.raises(ViewError, match="xschem is not on PATH"):
        check_symbol(SCHEMATIC, CELLS, tmp_path)


def test_missing_symbol_fails(tmp_path):
    symbols = tmp_path / "symbols"
    symbols.mkdir()
    with pytest.raises(ViewError, match="snel.sym is missing"):
        check_symbol(SCHEMATIC, symbols, tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(ViewError, match="snel_symbol.sch is missing"):
        check_symbol(tmp_path / "snel_symbol.sch", CELLS, tmp_path)


def test_symbol_xschem_cannot_find_fails(tmp_path):
    symbols = tmp_path / "symbols"
    symbols.mkdir()
    (symbols / "snel.sym").write_text(SYMBOL.read_text())
    schematic = tmp_path / "snel_symbol.sch"
    schematic.write_text(SCHEMATIC.read_text().replace("C {snel.sym}", "C {snel_lost.sym}"))
    with pytest.raises(ViewError, match="did not find a symbol"):
        check_symbol(schematic, symbols, tmp_path)


@pytest.mark.parametrize("swapped", ["names", "lines"])
def test_swapped_pins_fail(tmp_path, swapped):
    text = SYMBOL.read_text()

    # exchange the names of vout and vsense, or the order of the vref and vsel0 pins
    if swapped == "names":
        text = text.replace("name=vout ", "name=swap ").replace("name=vsense ", "name=vout ").replace("name=swap ", "name=vsense ")
    else:
        text = swap(text, pin_line("vref"), pin_line("vsel0"))
    assert text != SYMBOL.read_text()

    symbols = tmp_path / "symbols"
    symbols.mkdir()
    (symbols / "snel.sym").write_text(text)
    with pytest.raises(ViewError, match="differs from .subckt snel"):
        check_symbol(SCHEMATIC, symbols, tmp_path)


def test_black_box_follows_the_subcircuit(tmp_path):
    assert check_black_box(BLACK_BOX, tmp_path) == subcircuit_ports()


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without("yosys"))
    with pytest.raises(ViewError, match="yosys is not on PATH"):
        check_black_box(BLACK_BOX, tmp_path)


def test_swapped_black_box_ports_fail(tmp_path):
    copy = tmp_path / "snel.sv"
    copy.write_text(swap(BLACK_BOX.read_text(), "    inout wire vout,", "    inout wire vsense,"))
    with pytest.raises(ViewError, match="differs from .subckt snel"):
        check_black_box(copy, tmp_path)
