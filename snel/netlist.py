"""Values read from SPICE netlists of the project."""

import re

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    """A netlist line or value that cannot be read."""


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def subcircuit_ports(path, name):
    """Ports of .subckt name in a SPICE file, in order, with continuation lines joined and comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    # join continuation lines and drop comments
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)

    for line in lines:
        words = line.lower().split()
        if len(words) > 1 and words[0] == ".subckt" and words[1] == name.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            return ports
    raise NetlistError(f"{path}: no .subckt {name}")


def read_deck(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error}") from None


def reference_source(path):
    """The bench reference and its source resistance, from the fixture deck."""
    text = read_deck(path, "the bench fixture")
    voltage = re.search(r"^vreference\s+(\S+)\s+0\s+(\S+)", text, re.M | re.I)
    if not voltage:
        raise NetlistError(f"{path}: no reference source vreference")
    resistor = re.search(rf"^rreference\s+{re.escape(voltage.group(1))}\s+vref\s+(\S+)", text, re.M | re.I)
    if not resistor:
        raise NetlistError(f"{path}: no source resistor rreference from {voltage.group(1)} to vref")
    return spice_number(voltage.group(2)), spice_number(resistor.group(1))


def input_ramp(path):
    """The time in which the start-up deck ramps the supply from 0 V to vdd."""
    text = read_deck(path, "the start-up deck")
    ramp = re.search(r"^vsupply\s+supply\s+0\s+pwl\(\s*0\s+0\s+(\S+)\s+\{vdd\}\s*\)", text, re.M | re.I)
    if not ramp:
        raise NetlistError(f"{path}: no supply ramp vsupply supply 0 pwl(0 0 time {{vdd}})")
    return spice_number(ramp.group(1))
