"""SNEL loop model."""

import math
import re

import control
import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
NOISE_BAND = (10.0, 100e3)
TARGET = 1.2

# Model nodes; vsense is the divider's end of the loop break
NODES = ["fb", "ea", "gate", "vout", "vsense"]

# Block terminals and the model node that each one meets
BLOCKS = {
    "ota": {"inp": "fb", "out": "ea"},
    "buffer": {"in": "ea", "out": "gate"},
    "pass": {"gate": "gate", "vout": "vout"},
    "divider": {"vsense": "vsense", "fb": "fb"},
    "sink": {"vout": "vout"},
    "loads": {"vout": "vout", "gate": "gate"},
    "limit": {"ea": "ea", "gate": "gate"},
}
SUPPLIED = ["ota", "buffer", "pass", "limit"]

# Buffer entries, row and drive, that reach the twin's gate through the gate filter
FILTERED = [("out", "out"), ("out", "supply")]


class ModelError(Exception):
    """Parameters that the model cannot use."""


def read_params(path):
    """Read 'name = number' lines, as written by snel.blocks."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read operating-point file {path}: {error.strerror}") from None
    params = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*([\w.]+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise ModelError(f"{path}, line {number}: expected 'name = number', found {line.strip()[:60]!r}")
        params[match.group(1)] = value
    if not params:
        raise ModelError(f"operating-point file {path} is empty")
    missing = [name for name in required_names() if name not in params]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return params


def required_names():
    """Every parameter that the model reads."""
    names = ["cc", "ota.i0", "ota.noise_vrms", "op.vref", "op.vout", "reference.r", "temp"]
    names += [f"ota.mirror_{name}_hz" for name in ("sink", "feed", "source")]
    names += ["buffer.filter_hz"] + [f"buffer.feed.{row}.{drive}" for row, drive in FILTERED]
    for block, terminals in BLOCKS.items():
        drives = list(terminals) + (["supply"] if block in SUPPLIED else [])
        names += [f"{block}.{kind}.{row}.{drive}" for kind in "gc" for row in terminals for drive in drives]
    return names


def mirror(params, s):
    """OTA mirror term: half the current through the sink mirror, half through the feed and source mirrors."""
    sink, feed, source = (2 * math.pi * params[f"ota.mirror_{name}_hz"] for name in ("sink", "feed", "source"))
    return 0.5 / (1 + s / sink) + 0.5 / ((1 + s / feed) * (1 + s / source))


def gate_filter(params, s):
    """Share of a drive that the buffer's twin sees on its gate: (s/w_f) / (1 + s/w_f)."""
    corner = 2 * math.pi * params["buffer.filter_hz"]
    return (s / corner) / (1 + s / corner)


def admittance(params, block, row, drive, s):
    """One entry y = g + sC of a block, with the mirror term on the OTA's transconductance
    and y = g + g_feed (s/w_f) / (1 + s/w_f) + sC on the buffer's filtered entries."""
    conductance = params[f"{block}.g.{row}.{drive}"]
    if (block, row, drive) == ("ota", "out", "inp"):
        conductance = conductance * mirror(params, s)
    if block == "buffer" and (row, drive) in FILTERED:
        conductance = conductance + params[f"buffer.feed.{row}.{drive}"] * gate_filter(params, s)
    return conductance + s * params[f"{block}.c.{row}.{drive}"]


def wire_matrix(params, s, nodes, rename):
    """Extracted wire capacitance among the model nodes, others counted as ground."""
    size = len(nodes)
    matrix = np.zeros((size, size), dtype=complex)
    for name, value in params.items():
        parts = name.split(".")
        if parts[0] != "wire" or len(parts) != 3:
            continue
        ends = [rename.get(part, part) for part in parts[1:]]
        inside = [nodes.index(end) for end in ends if end in nodes]
        for i in inside:
            matrix[i, i] += s * value
        if len(inside) == 2:
            i, j = inside
            matrix[i, j] -= s * value
            matrix[j, i] -= s * value
    return matrix


def nodal_matrix(params, s, merge_sense=False):
    """Admittance matrix of the loop at one complex frequency, with the supply column beside it."""
    rename = {"vsense": "vout"} if merge_sense else {}
    nodes = [node for node in NODES if node not in rename]
    size = len(nodes)
    matrix = wire_matrix(params, s, nodes, rename)
    supply = np.zeros(size, dtype=complex)

    # Stamp the blocks
    for block, terminals in BLOCKS.items():
        for row, row_node in terminals.items():
            i = nodes.index(rename.get(row_node, row_node))
            for drive, drive_node in terminals.items():
                j = nodes.index(rename.get(drive_node, drive_node))
                matrix[i, j] += admittance(params, block, row, drive, s)
            if block in SUPPLIED:
                supply[i] += admittance(params, block, row, "supply", s)

    # Stamp the Miller capacitor
    ea, vout = nodes.index("ea"), nodes.index("vout")
    for i, j, sign in ((ea, ea, 1), (vout, vout, 1), (ea, vout, -1), (vout, ea, -1)):
        matrix[i, j] += sign * s * params["cc"]
    return nodes, matrix, supply


def loop_gain(params, frequency):
    """Loop gain broken at vsense, as the loop bench measures it: -v(vout)/v(vsense)."""
    gain = []
    for f in np.atleast_1d(frequency):
        nodes, matrix, _ = nodal_matrix(params, 2j * math.pi * f)
        sense = nodes.index("vsense")
        inner = [k for k in range(len(nodes)) if k != sense]
        voltages = np.linalg.solve(matrix[np.ix_(inner, inner)], -matrix[inner, sense])
        gain.append(-voltages[inner.index(nodes.index("vout"))])
    return np.array(gain)


def supply_gain(params, frequency):
    """Closed-loop vout per volt on the supply, with vsense at vout."""
    gain = []
    for f in np.atleast_1d(frequency):
        nodes, matrix, supply = nodal_matrix(params, 2j * math.pi * f, merge_sense=True)
        voltages = np.linalg.solve(matrix, -supply)
        gain.append(voltages[nodes.index("vout")])
    return np.array(gain)


def crossing(frequency, gain):
    """Unity-gain frequency and phase margin at the first falling 0 dB crossing."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(below) == 0:
        raise ModelError("the loop gain never falls through 0 dB")
    k = below[0]
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    log_f = math.log10(frequency[k]) + fraction * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
    return 10 ** log_f, margin


def stages(params):
    """Low-frequency gains and resistances of the loop's stages."""
    return {
        "gm_a": -params["ota.g.out.inp"],
        "ro_a": 1 / (params["ota.g.out.out"] + params["buffer.g.in.in"]),
        "follower": -params["buffer.g.out.in"] / params["buffer.g.out.out"],
        "gm_buf": params["buffer.g.out.out"],
        "gm_p": params["pass.g.vout.gate"],
        "ro_p": 1 / (params["pass.g.vout.vout"] + params["sink.g.vout.vout"]),
    }


def singularities(params):
    """The four named singularities in hertz: p1, p2, p3 and the right-half-plane zero."""
    stage = stages(params)
    c_out = params["loads.c.vout.vout"] + params["pass.c.vout.vout"]
    c_gate = params["loads.c.gate.gate"] + params["pass.c.gate.gate"] + params["buffer.c.out.out"]
    cc = params["cc"]
    hertz = 1 / (2 * math.pi)
    return {
        "p1_hz": hertz / (stage["gm_p"] * stage["ro_p"] * stage["ro_a"] * cc),
        "p2_hz": hertz * stage["gm_p"] / c_out,
        "p3_hz": hertz * stage["gm_buf"] / c_gate,
        "z_hz": hertz * stage["gm_p"] / cc,
    }


def four_term_loop(params):
    """Loop from the four singularities alone, as a transfer function."""
    stage = stages(params)
    dc_gain = divider_ratio(params) * stage["gm_a"] * stage["ro_a"] * stage["follower"] * stage["gm_p"] * stage["ro_p"]
    w = {name: 2 * math.pi * value for name, value in singularities(params).items()}
    s = control.tf("s")
    return dc_gain * (1 - s / w["z_hz"]) / ((1 + s / w["p1_hz"]) * (1 + s / w["p2_hz"]) * (1 + s / w["p3_hz"]))


def divider_ratio(params):
    """fb per volt of vsense at dc."""
    return -params["divider.g.fb.vsense"] / params["divider.g.fb.fb"]


def static_output(params):
    """Output at dc, with the OTA's systematic offset at this operating point."""
    offset = -params["ota.i0"] / params["ota.g.out.inp"]
    return (params["op.vref"] + offset) / divider_ratio(params)


def output_noise(params):
    """Output noise over the band: OTA, reference source and divider, referred through 1/beta."""
    temperature = params["temp"] + KELVIN
    beta = divider_ratio(params)
    r_top = 1 / -params["divider.g.fb.vsense"]
    r_bottom = 1 / (params["divider.g.fb.fb"] + params["divider.g.fb.vsense"])
    density = 4 * BOLTZMANN * temperature * (params["reference.r"] + r_top * r_bottom / (r_top + r_bottom))
    band = NOISE_BAND[1] - NOISE_BAND[0]
    return math.sqrt(params["ota.noise_vrms"] ** 2 + density * band) / beta


def predict(params, frequency=None):
    """Every figure of the model at one corner and load."""
    frequency = np.logspace(0, 9, 361) if frequency is None else frequency
    gain = loop_gain(params, frequency)
    ugf, margin = crossing(frequency, gain)
    vout = static_output(params)
    target = params.get("level", TARGET)
    figures = {
        "gain_db": float(20 * np.log10(abs(gain[0]))),
        "ugf_hz": ugf,
        "pm_deg": margin,
        "psrr_10k_db": float(-20 * np.log10(abs(supply_gain(params, [10e3])[0]))),
        "psrr_1m_db": float(-20 * np.log10(abs(supply_gain(params, [1e6])[0]))),
        "vout_v": vout,
        "vout_err_pct": 100 * abs(vout - target) / target,
        "noise_uvrms": 1e6 * output_noise(params),
    }
    figures.update(singularities(params))
    four = four_term_loop(params)
    _, four_margin, _, _ = control.margin(four)
    figures["pm_four_deg"] = float(four_margin)
    return figures, gain

