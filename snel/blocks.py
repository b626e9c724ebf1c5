"""Block simulations for the SNEL loop model."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from snel import codes, model
from snel.netlist import NetlistError, reference_source

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST_CELLS = ("snel_core", "snel_pass", "snel_cout")
LOW_HZ, MID_HZ = 10.0, 1e6
MIRROR_FIT_HZ = (1e3, 50e6)
MIRROR_FIT_TOLERANCE = 0.03
FILTER_FIT_HZ = (10.0, 50e6)
PSRR_HZ = {"psrr_10k": 10e3, "psrr_1m": 1e6}

# Hold the gate filter fit to 0.1 %, since the pass gate's supply cancellation
# leaves a residual under a percent of its terms and magnifies any miss
FILTER_FIT_TOLERANCE = 1e-3

# Regulator nodes read at the operating point
OPERATING_POINT = {
    "vin": "vin", "vref": "vref", "vout": "vout", "vsense": "vsense", "sinkgate": "sinkgate",
    "gate": "xdut.gate", "ea": "xdut.xcore.ea", "fb": "xdut.xcore.fb",
    "vbp": "xdut.xcore.vbp", "ready": "xdut.xcore.ready", "replica": "xdut.replica",
}


class BlockError(Exception):
    """A block simulation that failed or gave no usable answer."""


def ngspice(directory, name, text):
    """Run one deck in batch mode and return what it printed."""
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"running {name}.sp", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise BlockError(f"{name}.sp failed ({result.returncode}): {' '.join(errors)[:300]}; see {name}.log")
    return output


def printed(output, prefix):
    """Read 'prefix.name = number' lines."""
    values = {}
    for match in re.finditer(rf"^({re.escape(prefix)}\.\w+) = (\S+)$", output, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def read_ac(path, vectors):
    """Read a wrdata table of complex vectors: frequency, then real and imaginary of each."""
    try:
        table = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 1 + 2 * len(vectors) or not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: expected {1 + 2 * len(vectors)} finite columns")
    frequency = table[:, 0]
    return frequency, {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(vectors)}


def run_code():
    """Output code of the run, which a row's condition sets, else the default code."""
    text = os.environ.get("SIGNOFF_CODE", "0")
    try:
        code = float(text)
    except ValueError:
        raise BlockError(f"the run's code {text} is no number") from None
    if code not in range(8):
        raise BlockError(f"the run's code {text} is no code from 0 to 7")
    return int(code)


def fixture_lines():
    """The benches' fixture at the run's code, with the cells that the netlist brings left out."""
    lines = []
    with open(os.path.join(ROOT, "benches", "fixture.sp")) as handle:
        for line in handle.read().splitlines()[1:]:
            if re.match(r"\.param code=", line):
                line = f".param code={run_code()}"
            match = re.match(r"\.include\s+\.\./cells/(\w+)\.sp", line)
            if match and match.group(1) in NETLIST_CELLS:
                continue
            if match:
                line = f".include {ROOT}/cells/{match.group(1)}.sp"
            lines.append(line)
    return lines


def regulator(run, iload):
    """Operating point, loop gain as the loop bench breaks it, and vout per volt of supply with the loop closed."""
    saves = "\n".join(f"let op_{name} = v({node})\necho \"op.{name} = $&op_{name}\"" for name, node in OPERATING_POINT.items())
    text = f"""* SNEL loop at its operating point
.include {run['header']}
.include {run['netlist']}
{chr(10).join(fixture_lines())}
vsupply supply 0 {{vdd}}
ibench 0 sinkgate {iload:.6g}
vbreak vsense sense_tap 0 ac 1
.control
op
{saves}
ac dec 40 1 1g
let loop_gain = -v(sense_tap)/v(vsense)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_gain

* close the loop and drive the supply, as the psrr bench does
alter vbreak acmag = 0
alter vsupply acmag = 1
ac dec 40 1 1g
let supply_gain = v(vout)
wrdata supply.txt supply_gain
.endc
.end
"""
    output = ngspice(run["dir"], "regulator", text)
    point = printed(output, "op")
    if len(point) != len(OPERATING_POINT):
        raise BlockError("the regulator deck printed no full operating point; see regulator.log")
    frequency, vectors = read_ac(os.path.join(run["dir"], "loop.txt"), ["loop_gain"])
    supply_frequency, supply = read_ac(os.path.join(run["dir"], "supply.txt"), ["supply_gain"])
    if supply_frequency.shape != frequency.shape or not np.allclose(supply_frequency, frequency, rtol=1e-6):
        raise BlockError("the regulator's supply sweep does not match its loop sweep; see regulator.log")
    return point, frequency, vectors["loop_gain"], supply["supply_gain"]


def block_deck(run, title, subckt, ports, bias, drives, extra=()):
    """Copies of one block, each with its ports held at the operating point and one drive carrying ac."""
    lines = [f"* {title}", f".include {run['header']}", f".include {run['netlist']}", *extra]
    currents = []
    for drive, driven in drives.items():
        nodes = []
        for port in ports:
            if port == "gnd":
                nodes.append("0")
                continue
            node = f"{port}_{drive}"
            source = f"v{port}_{drive}"
            lines.append(f"{source} {node} 0 dc {bias[port]:.9g}" + (" ac 1" if port in driven else ""))
            currents.append((port, drive, source))
            nodes.append(node)
        lines.append(f"x{drive} {' '.join(nodes)} {subckt}")
    return lines, currents


def admittances(run, name, lines, currents, terminals, control=""):
    """Run a block deck and fit y = g + sC to each current into the block per volt of each drive."""
    vectors = [f"i({source})" for _, _, source in currents]
    text = "\n".join(lines) + f"""
.control
{control}
ac dec 10 1 1g
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(vectors)}
.endc
.end
"""
    output = ngspice(run["dir"], name, text)
    frequency, data = read_ac(os.path.join(run["dir"], f"{name}.txt"), vectors)
    low = int(np.argmin(np.abs(np.log(frequency / LOW_HZ))))
    mid = int(np.argmin(np.abs(np.log(frequency / MID_HZ))))
    params, curves = {}, {}
    for (port, drive, source) in currents:
        if port not in terminals:
            continue
        current = -data[f"i({source})"]
        curves[(port, drive)] = current
        params[f"{name}.g.{port}.{drive}"] = float(current[low].real)
        params[f"{name}.c.{port}.{drive}"] = float(current[mid].imag / (2 * math.pi * frequency[mid]))
    return params, frequency, curves, output


def fit_mirror(frequency, transconductance, feedthrough):
    """Fit the OTA's mirror poles to its short-circuit transconductance."""
    band = (frequency >= MIRROR_FIT_HZ[0]) & (frequency <= MIRROR_FIT_HZ[1])
    f, measured = frequency[band], transconductance[band]
    conductance = transconductance[0].real
    scale = abs(conductance)

    def predicted(x):
        poles = {"ota.mirror_sink_hz": 10 ** x[0], "ota.mirror_feed_hz": 10 ** x[1], "ota.mirror_source_hz": 10 ** x[2]}
        s = 2j * math.pi * f
        return conductance * model.mirror(poles, s) + s * x[3] * 1e-15, poles

    def residual(x):
        error = (predicted(x)[0] - measured) / scale
        return np.concatenate([error.real, error.imag])

    start = [7.3, 7.3, 7.6, feedthrough * 1e15]
    result = least_squares(residual, start, bounds=([5, 5, 5, -1e4], [10, 10, 10, 1e4]))
    rms = math.sqrt(np.mean(residual(result.x) ** 2))
    if not result.success or rms > MIRROR_FIT_TOLERANCE:
        raise BlockError(f"the mirror fit missed the OTA's transconductance by {100 * rms:.1f} % rms")
    _, poles = predicted(result.x)
    poles["ota.c.out.inp"] = result.x[3] * 1e-15
    poles["ota.fit_rms"] = rms
    return poles


def fit_filter(frequency, curves):
    """Fit the buffer's filtered entries to y = g + g_feed (s/w_f) / (1 + s/w_f) + sC, with one filter corner."""
    band = (frequency >= FILTER_FIT_HZ[0]) & (frequency <= FILTER_FIT_HZ[1])
    s = 2j * math.pi * frequency[band]
    measured = {entry: curves[entry][band] for entry in model.FILTERED}

    def predicted(x):
        terms = {"buffer.filter_hz": 10 ** x[0]}
        for k, (row, drive) in enumerate(model.FILTERED):
            conductance, feed, capacitance = x[1 + 3 * k:4 + 3 * k]
            terms[f"buffer.g.{row}.{drive}"] = conductance * 1e-3
            terms[f"buffer.feed.{row}.{drive}"] = feed * 1e-3
            terms[f"buffer.c.{row}.{drive}"] = capacitance * 1e-15
        return {entry: model.admittance(terms, "buffer", *entry, s) for entry in model.FILTERED}, terms

    # Weigh each point by its own size, since the supply entry spans two decades across the corner
    def residual(x):
        fitted = predicted(x)[0]
        error = np.concatenate([(fitted[entry] - measured[entry]) / np.abs(measured[entry]) for entry in model.FILTERED])
        return np.concatenate([error.real, error.imag])

    start = [4.6]
    for entry in model.FILTERED:
        low, high = measured[entry][0].real, measured[entry][-1].real
        start += [1e3 * low, 1e3 * (high - low), 0.0]
    lower = [0] + [-1e3, -1e3, -1e4] * len(model.FILTERED)
    upper = [9] + [1e3, 1e3, 1e4] * len(model.FILTERED)
    result = least_squares(residual, start, bounds=(lower, upper))
    rms = math.sqrt(np.mean(residual(result.x) ** 2))
    if not result.success or rms > FILTER_FIT_TOLERANCE:
        raise BlockError(f"the gate filter fit missed the buffer's out row by {100 * rms:.2f} % rms")
    _, terms = predicted(result.x)
    terms["buffer.fit_rms"] = rms
    return terms


def ota(run, point):
    """OTA at the regulator's operating point: admittances, mirror poles, offset and noise."""
    ports = ["vin", "inp", "inn", "out", "vbp", "ready", "gnd"]
    bias = {name: point[f"op.{source}"] for name, source in
            (("vin", "vin"), ("inp", "fb"), ("inn", "vref"), ("out", "ea"), ("vbp", "vbp"), ("ready", "ready"))}
    drives = {"inp": ["inp"], "out": ["out"], "supply": ["vin", "vbp", "ready"]}
    lines, currents = block_deck(run, "SNEL OTA at the loop's operating point", "snel_ota", ports, bias, drives)

    # Add a copy with its inputs equal for the systematic offset
    balanced = dict(bias, inp=bias["inn"])
    more, _ = block_deck(run, "", "snel_ota", ports, balanced, {"balanced": []})
    lines += more[3:]
    control = "op\nlet i0 = -i(vout_balanced)\necho \"ota.i0 = $&i0\""
    params, frequency, curves, output = admittances(run, "ota", lines, currents, ["inp", "out"], control)
    params.update(printed(output, "ota"))
    if "ota.i0" not in params:
        raise BlockError("the OTA deck printed no balanced output current; see ota.log")
    params.update(fit_mirror(frequency, curves[("out", "inp")], params["ota.c.out.inp"]))

    # Refer the OTA's noise to its input, with a noiseless load on its output
    noise = f"""* SNEL OTA noise at the loop's operating point
.include {run['header']}
.include {run['netlist']}
vvin vin 0 dc {bias['vin']:.9g}
vinp inp 0 dc {bias['inp']:.9g} ac 1
vinn inn 0 dc {bias['inn']:.9g}
vvbp vbp 0 dc {bias['vbp']:.9g}
vready ready 0 dc {bias['ready']:.9g}
xota vin inp inn out vbp ready 0 snel_ota
rload out hold 1k noisy=0
vhold hold 0 dc {bias['out']:.9g}
.control
noise v(out) vinp dec 20 {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g}
setplot noise2
echo "ota.noise_vrms = $&inoise_total"
.endc
.end
"""
    params.update(printed(ngspice(run["dir"], "ota_noise", noise), "ota"))
    if "ota.noise_vrms" not in params:
        raise BlockError("the OTA noise deck printed no input noise; see ota_noise.log")
    return params


def buffer(run, point):
    """Gate buffer at the regulator's operating point."""
    ports = ["vin", "in", "out", "vbp", "ready", "gnd"]
    bias = {"vin": point["op.vin"], "in": point["op.ea"], "out": point["op.gate"],
            "vbp": point["op.vbp"], "ready": point["op.ready"]}
    drives = {"in": ["in"], "out": ["out"], "supply": ["vin", "vbp", "ready"]}
    lines, currents = block_deck(run, "SNEL buffer at the loop's operating point", "snel_buffer", ports, bias, drives)
    params, frequency, curves, _ = admittances(run, "buffer", lines, currents, ["in", "out"])
    params.update(fit_filter(frequency, curves))
    return params


def pass_device(run, point):
    """Pass device with the limit's replica at the regulator's operating point."""
    bias = {"vin": point["op.vin"], "gate": point["op.gate"], "vout": point["op.vout"], "replica": point["op.replica"]}
    drives = {"gate": ["gate"], "vout": ["vout"], "supply": ["vin"]}
    lines, currents = block_deck(run, "SNEL pass device at the loop's operating point", "snel_pass",
                                 ["vin", "gate", "vout", "replica"], bias, drives)
    return admittances(run, "pass", lines, currents, ["gate", "vout"])[0]


def limit(run, point):
    """Current limit and gate pull-up at the regulator's operating point, with the replica's drain held there."""
    ports = ["vin", "replica", "ea", "gate", "vbp", "gnd"]
    bias = {"vin": point["op.vin"], "replica": point["op.replica"], "ea": point["op.ea"], "gate": point["op.gate"],
            "vbp": point["op.vbp"]}
    drives = {"ea": ["ea"], "gate": ["gate"], "supply": ["vin", "vbp"]}
    lines, currents = block_deck(run, "SNEL current limit at the loop's operating point", "snel_limit", ports, bias,
                                 drives)
    return admittances(run, "limit", lines, currents, ["ea", "gate"])[0]


def cell_lines(cell):
    """Element lines of a hand-written cell in cells/, without their comments."""
    with open(os.path.join(ROOT, "cells", f"{cell}.sp")) as handle:
        text = handle.read()
    body = re.search(rf"^\.subckt {cell} .*?$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise BlockError(f"cells/{cell}.sp holds no subcircuit {cell}")
    return [line.split(";")[0].strip() for line in body.group(1).splitlines() if re.match(r"[a-zA-Z]", line)]


def divider(run, point):
    """Feedback divider with Cff and the closed tap switch at the regulator's operating point.

    The divider and the output select are taken from the core as they are wired there, with
    the vsel pins held at the run's code.
    """
    kept = [line for line in cell_lines("snel_core") if line.split()[-1] in ("snel_divider", "snel_select")]
    if len(kept) != 2:
        raise BlockError("cells/snel_core.sp gave no divider and output select")
    code = run_code()
    for bit in range(3):
        level = "logic_high" if code >> bit & 1 else "gnd"
        kept = [re.sub(rf"\bvsel{bit}\b", level, line) for line in kept]
    kept.append("vlogic_high logic_high gnd 1.2")
    ports = ["vsense", "fb", "vin", "vbp", "gnd"]
    extra = [f".subckt snel_feedback {' '.join(ports)}", *kept, ".ends snel_feedback"]
    bias = {"vsense": point["op.vsense"], "fb": point["op.fb"], "vin": point["op.vin"], "vbp": point["op.vbp"]}
    lines, currents = block_deck(run, "SNEL divider at the loop's operating point", "snel_feedback", ports, bias,
                                 {"vsense": ["vsense"], "fb": ["fb"]}, extra)
    return admittances(run, "divider", lines, currents, ["vsense", "fb"])[0]


def wrapped(run, name, title, elements, ports, bias, drives):
    """Admittances of element lines taken from a netlist, wrapped in a subcircuit of their own."""
    extra = [f".subckt {name} {' '.join(ports)}", *elements, f".ends {name}"]
    lines, currents = block_deck(run, title, name, ports, bias, {drive: [drive] for drive in drives}, extra)
    return admittances(run, name.split("_", 1)[1], lines, currents, drives)[0]


def loads(run, point):
    """Output capacitor of the macro, as cells/snel.sp places it on vout."""
    kept = [line for line in cell_lines("snel") if set(line.split()[1:3]) <= {"vout", "gate", "gnd"}]
    if not any(line.split()[-1] == "snel_cout" for line in kept):
        raise BlockError("cells/snel.sp gave no output capacitor")
    bias = {"vout": point["op.vout"], "gate": point["op.gate"]}
    return wrapped(run, "snel_loads", "SNEL output loads", kept, ["vout", "gate", "gnd"], bias, ["vout", "gate"])


def sink(run, point):
    """The bench's load sink, at the operating point's gate and output."""
    line = next((line for line in fixture_lines() if line.startswith("xsink ")), None)
    if line is None:
        raise BlockError("benches/fixture.sp has no xsink")
    bias = {"vout": point["op.vout"], "sinkgate": point["op.sinkgate"]}
    return wrapped(run, "bench_sink", "SNEL bench sink", [line], ["vout", "sinkgate"], bias, ["vout"])


def core_lines(run):
    """Lines of snel_core in the netlist, extracted or schematic."""
    with open(run["netlist"]) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt snel_core .*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BlockError(f"{run['netlist']} holds no subcircuit snel_core")
    return [line.strip() for line in body.group(1).splitlines() if line.strip() and not line.startswith("*")]


def miller(run, point):
    """Miller capacitor, simulated from its own line in snel_core."""
    line = next((line for line in core_lines(run)
                 if "cap_cmim" in line.split() and set(line.split()[1:3]) == {"ea", "vout"}), None)
    if line is None:
        raise BlockError("snel_core has no cap_cmim between ea and vout")
    bias = {"ea": point["op.ea"], "vout": point["op.vout"]}
    return {"cc": wrapped(run, "snel_miller", "SNEL Miller capacitor", [line], ["ea", "vout"], bias, ["ea"])
            ["miller.c.ea.ea"]}


def wires(run):
    """Extracted wire capacitors of snel_core that touch a model node, by their two ends."""
    params = {}
    for line in core_lines(run):
        fields = line.split()
        if not re.match(r"C", fields[0]) or len(fields) != 4:
            continue
        ends = sorted(fields[1:3], key=lambda node: node not in model.NODES)
        if ends[0] not in model.NODES:
            continue
        name = f"wire.{ends[0]}.{ends[1] if ends[1] in model.NODES else 'gnd'}"
        params[name] = params.get(name, 0.0) + float(fields[3])
    return params


def write_params(path, params):
    with open(path, "w") as handle:
        handle.write("# SNEL loop model parameters, written by snel.blocks\n")
        for name in sorted(params):
            handle.write(f"{name} = {params[name]:.9g}\n")


def bench():
    """Command bench: simulate the blocks, fit the model and compare it with the transistors."""
    try:
        run = {"dir": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"]}
        iload, temperature = float(os.environ["SIGNOFF_ILOAD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as error:
        raise BlockError(f"the run sets no {error.args[0]}") from None
    point, frequency, transistors, transistor_supply = regulator(run, iload)
    _, source = reference_source(os.path.join(ROOT, "benches", "fixture.sp"))
    params = dict(point, temp=temperature, iload=iload, level=codes.level(run_code()))
    params["reference.r"] = source
    for simulate in (ota, buffer, limit, pass_device, divider, loads, sink, miller):
        params.update(simulate(run, point))
    params.update(wires(run))
    path = os.path.join(run["dir"], "params.txt")
    write_params(path, params)

    # Predict from the file, as make model does
    params = model.read_params(path)
    figures, gain = model.predict(params, frequency)
    transistor_ugf, transistor_pm = model.crossing(frequency, transistors)
    np.savetxt(os.path.join(run["dir"], "bode.txt"),
               np.column_stack([frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain))),
                                20 * np.log10(np.abs(transistors)), np.degrees(np.unwrap(np.angle(transistors)))]),
               header="frequency model_db model_deg transistor_db transistor_deg")
    figures["pm_transistor_deg"] = transistor_pm
    figures["ugf_transistor_hz"] = transistor_ugf
    figures["pm_error_deg"] = abs(figures["pm_deg"] - transistor_pm)
    figures["vout_transistor_err_pct"] = 100 * abs(point["op.vout"] - params["level"]) / params["level"]

    # Compare the supply rejection
    model_rejection = -20 * np.log10(np.abs(model.supply_gain(params, frequency)))
    transistor_rejection = -20 * np.log10(np.abs(transistor_supply))
    np.savetxt(os.path.join(run["dir"], "psrr.txt"), np.column_stack([frequency, model_rejection, transistor_rejection]),
               header="frequency model_db transistor_db")
    for name, hz in PSRR_HZ.items():
        figures[f"{name}_transistor_db"] = float(np.interp(math.log10(hz), np.log10(frequency), transistor_rejection))
    figures["psrr_1m_error_db"] = abs(figures["psrr_1m_db"] - figures["psrr_1m_transistor_db"])
    figures["filter_hz"] = params["buffer.filter_hz"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        return bench()
    except (BlockError, NetlistError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
