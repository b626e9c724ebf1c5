"""SNEL datasheet."""

import argparse
import csv
import glob
import hashlib
import json
import math
import os
import re
import sys
import tomllib

from snel import codes
from snel.netlist import NetlistError, input_ramp, reference_source, spice_number, subcircuit_ports
from snel.sweep import SweepError, folder_where, limit_text, load_config, parse_verdict

PORTS = {
    "vin": ("supply", "input supply, which also feeds the pass device"),
    "vref": ("input", "reference voltage, through its source resistance"),
    "vout": ("output", "regulated output, with the output capacitor inside the macro"),
    "vsense": ("input", "top of the feedback divider, which you tie to vout at the load"),
    "vsel0": ("input", "output code, least significant bit, 1.2 V logic, reads low when open"),
    "vsel1": ("input", "output code, middle bit, 1.2 V logic, reads low when open"),
    "vsel2": ("input", "output code, most significant bit, 1.2 V logic, reads low when open"),
    "gnd": ("supply", "ground and substrate"),
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["corner", "code", "iload_a", "figure", "value", "unit", "netlist"]

# signoff calls a netlist that the configuration names "configured", and the regulator's
# configuration names the extraction of the drawn core
NETLISTS = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}
MODEL_NETLISTS = {"model", "extracted", "schematic"}
MODEL_BENCHES = {"model"}

# Benches of a lone kit device, which simulate no cell of the project
DEVICE_BENCHES = {"rhigh": "kit device"}

PASSIVES = {None: "typical", "wcs": "slow (wcs)", "bcs": "fast (bcs)"}

# Words for the locked rows that carry no about of their own
DESCRIPTIONS = {
    "step_undershoot": "dip of vout on the 0.1 to 5 mA load step with 1 us edges",
    "step_overshoot": "rise of vout on the 5 to 0.1 mA load step with 1 us edges",
    "psrr_10k": "supply rejection at 10 kHz",
    "psrr_1m": "supply rejection at 1 MHz",
    "startup_time": "time from the start of a 10 us input ramp until vout stays within 2 % of 1.2 V",
    "noise": "output noise from 10 Hz to 100 kHz",
}

MODEL_GROUPS = [
    ("Loop", ["pm_deg", "pm_transistor_deg", "pm_error_deg", "ugf_hz", "ugf_transistor_hz", "gain_db"]),
    ("Poles and zero", ["p1_hz", "p2_hz", "p3_hz", "z_hz", "pm_four_deg"]),
    ("Supply rejection", ["filter_hz", "psrr_10k_db", "psrr_10k_transistor_db", "psrr_1m_db", "psrr_1m_transistor_db",
                          "psrr_1m_error_db"]),
    ("Error and noise", ["vout_v", "vout_err_pct", "vout_transistor_err_pct", "noise_uvrms"]),
]

MODEL_NAMES = {
    "pm_deg": "phase margin",
    "pm_transistor_deg": "phase margin",
    "pm_error_deg": "phase margin difference",
    "ugf_hz": "unity-gain frequency",
    "ugf_transistor_hz": "unity-gain frequency",
    "gain_db": "dc loop gain",
    "p1_hz": "dominant pole",
    "p2_hz": "output pole",
    "p3_hz": "gate pole",
    "z_hz": "right-half-plane zero",
    "pm_four_deg": "phase margin of these four alone",
    "filter_hz": "gate filter corner",
    "psrr_10k_db": "PSRR at 10 kHz",
    "psrr_10k_transistor_db": "PSRR at 10 kHz",
    "psrr_1m_db": "PSRR at 1 MHz",
    "psrr_1m_transistor_db": "PSRR at 1 MHz",
    "psrr_1m_error_db": "PSRR at 1 MHz difference",
    "vout_v": "static output",
    "vout_err_pct": "static error",
    "vout_transistor_err_pct": "static error",
    "noise_uvrms": "output noise",
}

# checks that a drawn cell's verdict names when they did not run
DRAWN_CHECKS = ("drc", "lvs", "pex", "lef", "spec")

# band of the least supply rejection
BAND_HZ = (10e3, 1e6)

# largest distance of a printed output from its code's level
OUTPUT_SPREAD = 0.1

class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from None


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {what} is not JSON: {error}") from None


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def read_csv(path, header, what):
    """Read a table whose header must be exactly the one given, as (line number, record) pairs."""
    text = read_text(path, what)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: {what} must begin with the header {','.join(header)}")
    records = []
    for number, cells in enumerate(lines[1:], 2):
        if not cells:
            continue
        if len(cells) != len(header):
            raise DatasheetError(f"{path} line {number}: expected {len(header)} fields, found {len(cells)}")
        records.append((number, dict(zip(header, cells))))
    if not records:
        raise DatasheetError(f"{path}: {what} holds no figures")
    return records


def finite(place, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{place}: value '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{place}: value '{text}' is not finite")
    return value


def read_values(path):
    """Read a values table of signoff, with every value a finite number and a known netlist."""
    records = []
    for number, record in read_csv(path, VALUES_HEADER, "the values table"):
        record["value"] = finite(f"{path} line {number}", record["value"])
        if record["netlist"] not in NETLISTS:
            raise DatasheetError(f"{path} line {number}: unknown netlist '{record['netlist']}'")
        records.append(record)
    return records


def read_model(path):
    """Read the model's figures, which make model writes."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: run make model first, which writes the model's figures")
    records = []
    for number, record in read_csv(path, MODEL_HEADER, "the model's figures"):
        record["iload_a"] = finite(f"{path} line {number}", record["iload_a"])
        if record["code"] not in [str(code) for code in range(8)]:
            raise DatasheetError(f"{path} line {number}: code '{record['code']}' is no code from 0 to 7")
        record["code"] = int(record["code"])
        record["value"] = finite(f"{path} line {number}", record["value"])
        if record["netlist"] not in MODEL_NETLISTS:
            raise DatasheetError(f"{path} line {number}: netlist '{record['netlist']}' is none of "
                                 f"{', '.join(sorted(MODEL_NETLISTS))}")
        if not re.fullmatch(r"\w+", record["corner"]) or not re.fullmatch(r"\w+", record["figure"]):
            raise DatasheetError(f"{path} line {number}: corner and figure must be plain names")
        records.append(record)
    return records


def read_pending(path):
    """Read signoff/pending as (key, reason) pairs."""
    entries = []
    for line in read_text(path, "the list of open items").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, name, row):
    """The reasons that signoff/pending gives for a row, under its signoff key or the row's own name."""
    reasons = []
    for key, reason in entries:
        parts = key.split(":")
        if key == row:
            reasons.append(reason)
        elif len(parts) == 3 and parts[1] == "spec" and glob_match(parts[0], name) and (
                glob_match(parts[2], row) or parts[2].startswith(f"{row}/")):
            reasons.append(reason)
    return "; ".join(reasons)


def glob_match(pattern, text):
    return re.fullmatch(re.escape(pattern).replace(r"\*", ".*"), text) is not None


def netlist_label(record, figure):
    bench = figure.split(".", 1)[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in DEVICE_BENCHES:
        return DEVICE_BENCHES[bench]
    return NETLISTS[record["netlist"]]


# signoff's item statuses, as the datasheet words them
STATUSES = {"pass": "met", "fail": "missed", "error": "not measured"}
STRETCH_NOTE = re.compile(r"^stretch row ([\w.-]+), ([^:]+): (.*)$")


def row_verdicts(report, what, names=None):
    """Each row as signoff judged it: items of the spec check, and the notes on stretch rows.

    names, when given, keeps only those items, because an analog run's spec check also lists its corners.
    """
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"the report of {what} has no spec check with items")
    verdicts = {}
    for item in spec["items"]:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise DatasheetError(f"the report of {what} has a spec item without name, status or text") from None
        if names is None or name in names:
            verdicts[name] = (STATUSES.get(status, status), text)
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            verdicts[match.group(1)] = match.group(2), match.group(3)
    try:
        return {name: parse_verdict(status, text) for name, (status, text) in verdicts.items()}
    except SweepError as error:
        raise DatasheetError(f"the report of {what}: {error}") from None


def row_summary(name, row, records, reason, judged=None):
    """One row as signoff judged it, with the netlists that its records came from."""
    low, high = row.get("min"), row.get("max")
    summary = {"name": name, "about": row.get("about", DESCRIPTIONS.get(name, row["figure"])), "stretch": bool(row.get("stretch")),
               "limit": f"{limit_text(low, high)} {row.get('unit', '')}", "reason": reason}
    if judged is None:
        if records:
            raise DatasheetError(f"row {name} has values but no verdict of signoff in the report")
        if not reason:
            raise DatasheetError(f"row {name} has no value in the values table and no entry in signoff/pending")
        return summary | {"worst": None, "where": "", "netlist": "", "status": "pending"}
    labels = sorted({netlist_label(record, row["figure"]) for record in records})
    status = judged["status"] + ", stretch" * summary["stretch"]
    return summary | {"worst": judged["worst"], "unit": row.get("unit", ""), "where": judged["where"],
                      "netlist": " and ".join(labels), "status": status}


def parse_where(where):
    """Split a place of the values table (tt iload=0.0001 temp=-40.0 vdd=2.2 sample 3) into its corner,
    its conditions and its sample."""
    words = where.split()
    if not words:
        raise DatasheetError("a value has no corner in its where column")
    conditions, sample = {}, None
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        sample, rest = rest[-1], rest[:-2]
    for word in rest:
        key, equals, text = word.partition("=")
        if not equals:
            raise DatasheetError(f"cannot read the condition '{word}' in '{where}'")
        conditions[key] = spice_number(text)
    return words[0], conditions, sample


def describe_where(where):
    corner, conditions, sample = parse_where(where)
    units = {"vdd": (1, "V"), "temp": (1, "C"), "iload": (1e3, "mA")}
    parts = [corner]
    for key, value in sorted(conditions.items(), key=lambda item: (list(units).index(item[0])
                                                                   if item[0] in units else len(units), item[0])):
        scale, unit = units.get(key, (1, ""))
        parts.append(f"{value * scale:g} {unit}" if unit else f"{key} {value:g}")
    if sample:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def format_value(value, unit=""):
    if unit == "Hz":
        for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
            if abs(value) >= scale:
                return f"{value / scale:.3g} {prefix}Hz"
        return f"{value:.3g} Hz"
    return f"{value:.4g} {unit}".strip()


def operating_conditions(corners, rows):
    """Ranges of supply, temperature and load that the rows reach, from the corners and each row's at."""
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    loads = []
    for row in rows.values():
        at = row.get("at", {})
        for key, found in (("vdd", supplies), ("temp", temperatures), ("iload", loads)):
            value = at.get(key, [])
            found += value if isinstance(value, list) else [value]
    if not supplies or not temperatures or not loads:
        raise DatasheetError("the configuration gives no supply, temperature or load")
    return (min(supplies), max(supplies)), (min(temperatures), max(temperatures)), (min(loads), max(loads))


def macro_ports(path, name):
    """Ports of the top cell, which must be the datasheet's ports."""
    try:
        ports = subcircuit_ports(path, name)
    except NetlistError as error:
        raise DatasheetError(str(error)) from None
    if set(ports) != set(PORTS):
        raise DatasheetError(f"{path}: ports {' '.join(ports)} differ from the datasheet's {' '.join(PORTS)}")
    return ports


def instance_parameters(line):
    return {key.lower(): spice_number(value) for key, value in re.findall(r"(\w+)=(\S+)", line.split(";")[0])}


def lef_pins(path, name):
    """The metal layers of each PIN of one macro in a LEF, and the macro's size in um."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: run make macro first, which writes the macro's LEF")
    pins, size, inside, pin, found = {}, None, False, None, False
    for number, line in enumerate(read_text(path, "the macro's LEF").splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = words[1:2] == [name]
            found |= inside
        elif not inside:
            continue
        elif pin is None and words[0] == "PIN" and len(words) > 1:
            pin = words[1]
            if pin in pins:
                raise DatasheetError(f"{path} line {number}: a second PIN {pin} in MACRO {name}")
            pins[pin] = []
        elif pin is not None and words[:2] == ["END", pin]:
            pin = None
        elif pin is not None and words[0] == "LAYER" and len(words) > 1:
            if words[1] not in pins[pin]:
                pins[pin].append(words[1])
        elif pin is None and words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise DatasheetError(f"{path} line {number}: cannot read the SIZE of {name}")
            size = finite(f"{path} line {number}", words[1]), finite(f"{path} line {number}", words[3])
        elif pin is None and words[:2] == ["END", name]:
            inside = False
    if not found:
        raise DatasheetError(f"{path}: no MACRO {name}")
    if pin is not None:
        raise DatasheetError(f"{path}: PIN {pin} of {name} has no END")
    bare = [pin for pin, layers in pins.items() if not layers]
    if bare:
        raise DatasheetError(f"{path}: the PIN {', '.join(bare)} of {name} names no LAYER")
    if size is None:
        raise DatasheetError(f"{path}: MACRO {name} has no SIZE")
    return pins, size


def port_layers(path, name, ports):
    """The LEF's layers of each port, which must be the macro's pins one for one."""
    pins, size = lef_pins(path, name)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise DatasheetError(f"{path}: the port {', '.join(missing)} of {name} has no PIN")
    extra = [pin for pin in pins if pin not in ports]
    if extra:
        raise DatasheetError(f"{path}: the PIN {', '.join(extra)} of {name} is no port of the macro")
    return {port: " and ".join(pins[port]) for port in ports}, size


def check_lef(path, report, command):
    """Fail unless the LEF is the one that the macro's run checked."""
    try:
        with open(path, "rb") as handle:
            digest = hashlib.sha256(handle.read()).hexdigest()
    except OSError as error:
        raise DatasheetError(f"cannot read the macro's LEF {path}: {error}") from None
    checked = {os.path.abspath(key): value for key, value in report.get("inputs", {}).items()}
    if os.path.abspath(path) not in checked:
        raise DatasheetError(f"`{command}` checked no LEF at {path}")
    if checked[os.path.abspath(path)] != digest:
        raise DatasheetError(f"{path} differs from the LEF that `{command}` checked: rerun it")


def report_of(folder, what):
    path = os.path.join(folder, "report.json")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: run `{what}` first (make signoff)")
    report = read_json(path, f"the report of {what}")
    if "verdict" not in report or "figures" not in report:
        raise DatasheetError(f"{folder}/report.json: the report of {what} has no verdict or figures")
    return report


def config_name(config, path):
    return config.get("name", os.path.splitext(os.path.basename(path))[0])


def run_verdict(report):
    """A run's verdict, with the checks of a drawn cell that it left out."""
    left = [check for check in report.get("not_run", []) if check in DRAWN_CHECKS]
    return report["verdict"] + (f", with {join_words(left)} not run" if left else "")


def join_words(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def drawn_cells(config):
    """The [[cell]] entries that the regulator's configuration draws."""
    cells = [cell for cell in config.get("cell", []) if cell.get("layout")]
    if not cells:
        raise DatasheetError("the regulator's configuration draws no cell")
    return cells


def drawn_area(cell, report, run, command):
    key = f"{cell}.area_um2"
    if key not in report["figures"]:
        raise DatasheetError(f"{run}/report.json has no figure {key}, so `{command}` did not check {cell}")
    return finite(f"{run}/report.json {key}", report["figures"][key])


def block_runs(paths, runs):
    """The configuration and run folder of each cell that one of the block configurations draws."""
    found = {}
    for path in paths:
        config = read_toml(path)
        cells = config.get("library", {}).get("cells", [])
        if not cells:
            raise DatasheetError(f"{path} lists no cells in its library")
        for cell in cells:
            if cell in found:
                raise DatasheetError(f"both {found[cell][0]} and {path} draw {cell}")
            found[cell] = (path, os.path.join(runs, config_name(config, path)))
    return found


def check_same_layouts(reports):
    """Fail when two runs read different drawings of one cell."""
    seen = {}
    for command, report in reports:
        for path, digest in report.get("inputs", {}).items():
            if not path.endswith(".gds"):
                continue
            first, known = seen.setdefault(path, (command, digest))
            if known != digest:
                raise DatasheetError(f"`{first}` and `{command}` read different versions of {path}: rerun both")


def merged_fingers(path):
    """The MOS devices of a netlist and the fingers that they hold between them."""
    devices, fingers = 0, 0
    for line in read_text(path, "the merged netlist").splitlines():
        if re.match(r"^x\S*\s.*\bsg13_\w+mos\b", line, re.I):
            devices += 1
            fingers += int(instance_parameters(line).get("ng", 1))
    return devices, fingers


def drawn_sentence(cells):
    """How the extracted netlist stands in for each drawn cell, from its [[cell]] entry."""
    names = join_words(cell["name"] for cell in cells)
    kinds = {cell.get("parasitics", "c") for cell in cells}
    kept = "capacitance" if kinds == {"c"} else "resistance and capacitance" if kinds == {"rc"} else "parasitics"
    text = f"An extracted figure simulates {names} from the extractions of their drawn layouts, with their wiring {kept}."
    for cell in cells:
        if not cell.get("extracted"):
            continue
        devices, fingers = merged_fingers(cell["extracted"])
        if devices and fingers > devices:
            text += (f" The netlist of {cell['name']} is {cell['extracted']}, in which its {fingers} extracted fingers "
                     f"are merged into {devices} device{'s' * (devices > 1)} and every extracted capacitance is kept.")
        else:
            text += f" The netlist of {cell['name']} is {cell['extracted']}, which stands in for its extraction."
    return text


def noload_margins(folder, values, rows):
    """Phase margin with the load sink off, per loop run, as (where, value) pairs.

    A row that judges pm_noload_deg puts it in the values table. Otherwise the loop bench only
    prints it, and it is read from each run's log.
    """
    judged = [name for name, row in rows.items() if row["figure"] == "loop.pm_noload_deg"]
    if judged:
        return [(record["where"], record["value"]) for record in values if record["row"] in judged]
    logs = sorted(glob.glob(os.path.join(folder, "spec", "loop", "*", "run.log")))
    if not logs:
        raise DatasheetError(f"no loop runs under {folder}/spec/loop, so no phase margin without load")
    found = []
    for log in logs:
        hits = re.findall(r"^pm_noload_deg\s*=\s*(\S+)\s*$", read_text(log, "the loop log"), re.M)
        if not hits:
            raise DatasheetError(f"{log}: the loop bench printed no pm_noload_deg")
        name = os.path.basename(os.path.dirname(log))
        where = folder_where(name)
        found.append((where, finite(log, hits[-1])))
    return found


def table(lines, header):
    text = "| " + " | ".join(header) + " |\n" + "|---" * len(header) + "|\n"
    return text + "".join("| " + " | ".join(str(cell).replace("|", r"\|") for cell in line) + " |\n"
                          for line in lines)


def model_range(records, figure, scale, unit):
    """The span of one model figure over its corners and loads, in words that name the run."""
    values = [record["value"] * scale for record in records if record["figure"] == figure]
    if not values:
        raise DatasheetError(f"the model's figures give no {figure}: run make model")
    return f"{min(values):.3g} to {max(values):.3g} {unit} over the corners in make model"


def model_tables(records, order):
    figures = {}
    for record in records:
        figures.setdefault(record["figure"], {})[(record["corner"], record["code"], record["iload_a"])] = record
    points = sorted({(r["corner"], r["code"], r["iload_a"]) for r in records},
                    key=lambda point: (point[1] != 0, point[1], order(point[0]), point[2]))
    grouped = [name for _, names in MODEL_GROUPS for name in names]
    groups = MODEL_GROUPS + [("Other figures", [name for name in figures if name not in grouped])]
    text = ""
    for title, names in groups:
        names = [name for name in names if name in figures]
        if not names:
            continue
        header = ["Corner", "Code", "Load"]
        for name in names:
            labels = sorted({record["netlist"] for record in figures[name].values()})
            header.append(f"{MODEL_NAMES.get(name, name)}, {' and '.join(labels)}")
        lines = []
        for corner, code, load in points:
            cells = [corner, f"{code:03b}", f"{load * 1e3:g} mA"]
            for name in names:
                record = figures[name].get((corner, code, load))
                cells.append(format_value(record["value"], record["unit"]) if record else "not given")
            lines.append(cells)
        text += f"\n{title}:\n\n" + table(lines, header)
    return text


def corner_order(corners):
    names = [corner["name"] for corner in corners]
    return lambda corner: (names.index(corner) if corner in names else len(names), corner)


def results_section(summaries, command, verdict, drawn):
    text = "\n## Results\n\n"
    text += (f"Every figure in this table is from `{command}`, which ended SIGNOFF {verdict}. "
             f"The netlist column says which netlist gave the figure. {drawn} The worst value, its place and the "
             "status are signoff's own, and the where column gives the corner and condition.\n\n")
    lines = []
    for summary in summaries:
        shown = format_value(summary["worst"], summary["unit"]) if summary["worst"] is not None else \
            "pending" if summary["status"] == "pending" else "none"
        where = describe_where(summary["where"]) if summary["where"] else ""
        lines.append([summary["name"], summary["about"], summary["limit"], shown, where, summary["netlist"],
                      summary["status"]])
    text += table(lines, ["Row", "Description", "Limit", "Worst", "Where", "Netlist", "Status"])
    listed = [summary for summary in summaries if summary["reason"]]
    if listed:
        text += "\nThese rows stand in signoff/pending, with the reasons given there:\n\n"
        text += "".join(f"- {summary['name']} ({summary['status']}): {summary['reason']}\n" for summary in listed)
    return text


def area_section(blocks, macro, size, layout, lef):
    """The drawn area of each block and of the whole macro, each as (cell, area, command, verdict)."""
    cell, area, _, _ = macro
    total = sum(block[1] for block in blocks)
    text = "\n## Area\n\n"
    text += (f"Every area is that of a drawn cell, as the LVS check of the run beside it gives it (CELL.area_um2). "
             f"The last row is the whole macro, {cell}, whose LEF ({lef}) gives its size as {size[0]:g} by "
             f"{size[1]:g} um. "
             f"The blocks' own areas add up to {total:,.0f} um2, {100 * total / area:.1f} % of the macro's.\n\n")
    lines = [[name, f"{value:,.0f}", f"`{command}`", verdict] for name, value, command, verdict in blocks + [macro]]
    text += table(lines, ["Cell", "Area (um2)", "Run", "Verdict"])
    text += (f"\nThe picture is of the macro's layout, {layout}, which layout/picture.py draws in make plots.\n\n"
             "![Drawn SNEL macro](plots/macro_layout.png)\n")
    return text


def drawn_rows_section(runs, pending):
    """The rows of the block and macro configurations, each from its own run, as signoff judged them."""
    text = "\n## Drawn blocks\n\n"
    text += ("Each drawn block and the whole macro have a configuration of their own, which checks DRC, LVS and "
             "extraction (and for the macro its LEF) and holds the rows below on the extracted cell. Every figure "
             "is from the run named beside it.\n\n")
    lines = []
    for command, folder, path in runs:
        name = config_name(read_toml(path), path)
        _, rows = load_config(path)
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        verdicts = row_verdicts(report_of(folder, command), command, set(rows))
        for row_name, row in rows.items():
            summary = row_summary(row_name, row, [r for r in values if r["row"] == row_name],
                                  pending_reason(pending, name, row_name), verdicts.get(row_name))
            shown = format_value(summary["worst"], summary["unit"]) if summary["worst"] is not None else "pending"
            where = describe_where(summary["where"]) if summary["where"] else ""
            lines.append([row_name, summary["about"], summary["limit"], shown, where, f"`{command}`",
                          summary["status"]])
    return text + table(lines, ["Row", "Description", "Limit", "Worst", "Where", "Run", "Status"])


def light_load_section(margins, values, rows, load, command, order):
    no_load, light = {}, {}
    for where, value in margins:
        corner = parse_where(where)[0]
        no_load[corner] = min(value, no_load.get(corner, value))

    # pair each with the phase margin at the lightest rated load
    loop_rows = [name for name, row in rows.items() if row["figure"] == "loop.pm_deg"]
    loop_records = [record for record in values if record["row"] in loop_rows]
    if not loop_records:
        raise DatasheetError("the values table holds no phase margin (loop.pm_deg)")
    for record in loop_records:
        corner, conditions, _ = parse_where(record["where"])
        if math.isclose(conditions.get("iload", math.nan), load):
            light[corner] = min(record["value"], light.get(corner, record["value"]))
    label = " and ".join(sorted({netlist_label(record, "loop.pm_deg") for record in loop_records}))

    lowest = min(no_load, key=no_load.get)
    text = "\n## Outside the rated range\n\n"
    text += (f"The loop bench also measures the phase margin with its load sink off, which no row judges. "
             f"It falls to {no_load[lowest]:.3g} deg at {lowest}, so you must keep at least {load * 1e3:g} mA "
             f"of load on vout. Both columns are from the loop runs of `{command}`, {label}.\n\n")
    lines = [[corner, f"{no_load[corner]:.3g} deg", f"{light[corner]:.3g} deg" if corner in light else "not run"]
             for corner in sorted(no_load, key=order)]
    return text + table(lines, ["Corner", "No load", f"At {load * 1e3:g} mA"])


def ramp_paragraph(ramp, rows):
    """What the start-up rows do not cover, from their input ramp and the peak row's limit."""
    if "max" not in rows.get("startup_peak", {}):
        raise DatasheetError("the configuration holds no startup_peak row with a max")
    limit = rows["startup_peak"]["max"]
    return (f"\nThe start-up rows ramp vin from 0 V in {ramp * 1e6:g} us, and during such a ramp the holds on ea "
            f"and the pass gate keep vout under {limit:g} V (startup_peak). A faster input ramp can outrun the holds "
            f"at 125 C and 3.3 V or more and let vout overshoot far above {limit:g} V before the loop runs, which no "
            "row covers.\n")


def code_prints(folder, bench, figure):
    """What a bench printed in each run of a code, as lists of values by code."""
    found = {}
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, "*code_*", "run.log"))):
        conditions = parse_where(folder_where(os.path.basename(os.path.dirname(log))))[1]
        hits = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", read_text(log, f"the {bench} log"), re.M)
        if not hits:
            raise DatasheetError(f"{log}: the {bench} bench printed no {figure}")
        found.setdefault(int(conditions["code"]), []).append(finite(log, hits[-1]))
    return found


def read_curve(path):
    """A curve that wrdata wrote with its vector names, as (frequency, rejection) pairs."""
    lines = read_text(path, "the psrr curve").splitlines()
    if not lines or lines[0].split() != ["frequency", "rejection"]:
        raise DatasheetError(f"{path}: the psrr curve must begin with the header frequency rejection")
    points = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise DatasheetError(f"{path} line {number}: expected a frequency and a rejection, found {len(words)} fields")
        points.append((finite(f"{path} line {number}", words[0]), finite(f"{path} line {number}", words[1])))
    return points


def in_band(frequency, low, high):
    """Whether a frequency lies in a band, widened by a part in a million so that a decade point
    that the sweep reaches with rounding still counts."""
    return low * (1 - 1e-6) <= frequency <= high * (1 + 1e-6)


def least_rejection(folder, low, high):
    """The least rejection between low and high over the psrr runs at the default code, as (dB, Hz, where)."""
    curves = []
    for path in sorted(glob.glob(os.path.join(folder, "spec", "psrr", "*", "psrr.txt"))):
        where = folder_where(os.path.basename(os.path.dirname(path)))
        if "code" not in parse_where(where)[1]:
            curves.append((path, where))
    if not curves:
        raise DatasheetError(f"no psrr curve (psrr.txt) of a run at the default code under {folder}/spec/psrr")
    least = None
    for path, where in curves:
        band = [(rejection, frequency) for frequency, rejection in read_curve(path) if in_band(frequency, low, high)]
        if not band:
            raise DatasheetError(f"{path}: the psrr curve has no point from {format_value(low, 'Hz')} "
                                 f"to {format_value(high, 'Hz')}")
        rejection, frequency = min(band)
        if least is None or rejection < least[0]:
            least = rejection, frequency, where
    return least


def rejection_section(folder, values, rows, command, crossover_range):
    rejection, frequency, where = least_rejection(folder, *BAND_HZ)
    labels = sorted({netlist_label(record, rows[record["row"]]["figure"]) for record in values
                     if rows[record["row"]]["figure"].startswith("psrr.")
                     and "code" not in parse_where(record["where"])[1]})
    if not labels:
        raise DatasheetError(f"the values table of `{command}` holds no psrr figure at the default code")
    text = "\n## Supply rejection\n\n"
    text += ("The curve is the rejection of ripple on vin at 5 mA, from the psrr bench at tt and ss_cold with the "
             "extracted netlist (`make plots`). Below the filter's corner the loop gain sets the rejection, and above "
             f"it the twin's feed-forward holds it through the crossover ({crossover_range}).\n\n"
             "![PSRR at 5 mA](plots/psrr_5ma.png)\n\n")
    text += (f"Between {format_value(BAND_HZ[0], 'Hz')} and {format_value(BAND_HZ[1], 'Hz')} the rejection is least "
             f"at {format_value(frequency, 'Hz')} in the run at {describe_where(where)}, where it is {rejection:.3g} dB. "
             f"This is read from the curves (psrr.txt) of every psrr run of `{command}` at the default code, "
             f"with the {' and '.join(labels)} netlist, and no row judges it.\n")
    return text


def code_section(folder, values, rows, command):
    """One line per output code: its output over the runs, and its worst error, phase margin and PSRR."""
    def worst(figure, pick):
        found = {}
        names = [name for name, row in rows.items() if row["figure"] == figure and "code" in row.get("at", {})]
        for record in values:
            if record["row"] in names:
                conditions = parse_where(record["where"])[1]
                code = int(conditions["code"])
                found[code] = pick(record["value"], found.get(code, record["value"]))
        return found

    # read the output at 2.5 mA and the rejection at 1 MHz, which no code row judges, from the logs
    outputs = code_prints(folder, "dc", "vout_mid_v")
    rejections_1m = code_prints(folder, "psrr", "psrr_1m_db")
    errors, margins = worst("dc.vout_err_pct", max), worst("loop.pm_deg", min)
    rejections = worst("psrr.psrr_10k_db", min)
    settles = [record for record in values if rows[record["row"]]["figure"] == "change.settle_down_us"]
    missing = [code for code in range(8) if code not in outputs or code not in errors or code not in margins
               or code not in rejections or code not in rejections_1m]
    if missing or not settles:
        raise DatasheetError(f"the runs of {command} lack code figures (codes {missing or 'all'}, or the code change)")

    # Refuse an output far from its code's level. A dc bench that prints vout_mid_v as the offset
    # from the level passes every other check.
    stray = [f"{code:03b}" for code, found in outputs.items()
             if any(abs(output / codes.level(code) - 1) > OUTPUT_SPREAD for output in found)]
    if stray:
        raise DatasheetError(f"the dc runs of `{command}` print a vout_mid_v more than {OUTPUT_SPREAD:.0%} from the "
                             f"level of code {', '.join(stray)}: rerun them with benches/dc.sp as it is")

    shown = {"dc.vout_err_pct", "loop.pm_deg", "psrr.psrr_10k_db", "change.settle_down_us"}
    labels = sorted({netlist_label(record, rows[record["row"]]["figure"]) for record in values
                     if "code" in rows[record["row"]].get("at", {}) and rows[record["row"]]["figure"] in shown})
    text = "\n## Output codes\n\n"
    text += (f"Every figure of this table is from `{command}`, with the {' and '.join(labels)} netlist. "
             "The output is read at "
             "2.5 mA in every dc run of the code, over the corners, 2.2 and 3.6 V, and -40 and 125 C. The error "
             "is the worst over 0.1 to 5 mA from the same runs (code_vout), the phase margin the least at 0.1, 1 "
             "and 5 mA at every corner (code_phase_margin), and the rejection at 10 kHz the least at 5 mA at every "
             "corner (code_psrr_10k). The rejection at 1 MHz is the least that the same psrr runs print "
             "(psrr_1m_db), which no code row judges.\n\n")
    lines = []
    for code in sorted(range(8), key=codes.level):
        lines.append([f"{code:03b}", str(codes.tap(code)), f"{codes.level(code):.3f}",
                      f"{min(outputs[code]):.4f} to {max(outputs[code]):.4f}", f"{errors[code]:.3g} %", f"{margins[code]:.3g} deg", f"{rejections[code]:.3g} dB",
                      f"{min(rejections_1m[code]):.3g} dB"])
    text += table(lines, ["vsel2 vsel1 vsel0", "Tap", "Code (V)", "Output (V)", "Worst error", "Phase margin",
                          "PSRR at 10 kHz", "PSRR at 1 MHz"])
    light = [record for record in settles if math.isclose(parse_where(record["where"])[1].get("iload", 0), 1e-4)
             and int(parse_where(record["where"])[1]["code"]) == 3]
    if not light:
        raise DatasheetError(f"the runs of {command} lack the 1.5 to 0.9 V step at 0.1 mA")
    slowest = max(light, key=lambda record: record["value"])
    text += (f"\nA code change breaks the old tap's switch at once and makes the new one over a few "
             f"microseconds, so the output walks to the new code. A step down from 1.5 to 0.9 V at 0.1 mA, "
             f"where only the load discharges Cout, settles within 1 % in at most {slowest['value']:.3g} us "
             f"({describe_where(slowest['where'])}, code_change_settle_down).\n")
    return text


def run_prints(folder, bench, figure, log_name="run.log"):
    """What a bench printed under a name in each of its runs, as (where, value) pairs.

    A figure that the bench's post script prints stands in post.log.
    """
    found = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", log_name))):
        hits = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", read_text(log, f"the {bench} log"), re.M)
        if not hits:
            raise DatasheetError(f"{log}: the {bench} bench printed no {figure}")
        found.append((folder_where(os.path.basename(os.path.dirname(log))), finite(log, hits[-1])))
    if not found:
        raise DatasheetError(f"no {bench} run under {folder}/spec/{bench}")
    return found


def limit_section(folder, values, rows, command):
    """The current limit, the short-circuit current and the release of a short, from the rows' records."""
    def records(figure):
        found = [record for record in values if rows[record["row"]]["figure"] == figure]
        if not found:
            raise DatasheetError(f"the values table of `{command}` holds no {figure}")
        return found

    limits, shorts = records("limit.current_ma"), records("short.current_ma")
    settles, overshoots = records("short.settle_us"), records("release.overshoot_mv")
    releases = records("release.settle_us")
    fast_overshoots = run_prints(folder, "release", "fast_overshoot_mv", "post.log")
    fast_settles = run_prints(folder, "release", "fast_settle_us", "post.log")
    low, high = min(limits, key=lambda r: r["value"]), max(limits, key=lambda r: r["value"])
    least, most = min(shorts, key=lambda r: r["value"]), max(shorts, key=lambda r: r["value"])
    labels = sorted({netlist_label(record, rows[record["row"]]["figure"])
                     for record in limits + shorts + settles + overshoots + releases})

    text = "\n## Current limit\n\n"
    text += ("A replica of one pass finger carries 1/250 of the pass current. Once its copy exceeds a threshold "
             "that is flat over process and temperature, the excess is injected into ea, which lifts the pass "
             "gate and holds the output current. A short to gnd then draws a little more than the limit, because "
             "the excess must also outweigh the OTA's tail. When the short opens, a pull-up of the pass gate "
             "turns on if the buffer's follower cuts off. "
             f"Every figure below is from `{command}`, with the {' and '.join(labels)} netlist.\n\n"
             "![Short and release at tt](plots/short_release_tt.png)\n\n")
    lines = [
        ["current limit (vout 2 % under its code)", f"{low['value']:.3g} to {high['value']:.3g} mA",
         f"least at {describe_where(low['where'])}"],
        ["current into a short of vout", f"{least['value']:.3g} to {most['value']:.3g} mA",
         f"most at {describe_where(most['where'])}"],
        ["settling of the short's current to 5 %", f"at most {max(r['value'] for r in settles):.3g} us", ""],
        ["rise above the code after a release with 1 us edges",
         f"at most {max(r['value'] for r in overshoots):.3g} mV", "0.1 and 5 mA left"],
        ["settling to 2 % of the code after that release", f"at most {max(r['value'] for r in releases):.3g} us",
         "0.1 and 5 mA left"],
        ["rise above the code after a release in 1 ns", f"at most {max(v for _, v in fast_overshoots):.3g} mV",
         "printed, no row"],
        ["settling to 2 % of the code after that release", f"at most {max(v for _, v in fast_settles):.3g} us",
         "printed, no row"],
    ]
    text += table(lines, ["Figure", "Value", "Note"])
    text += ("\nThe limit is measured as the load sink sweeps from 5 to 25 mA, and the short through an hv NMOS switch of "
             "about 3.5 Ohm closed and opened with 1 us edges. The figures of the 1 ns opening are what the "
             "release bench prints in every run, and no row judges them.\n")
    return text


README_MARKERS = {
    "results": ("<!-- results: written by make datasheet from doc/datasheet.md -->", "<!-- end of results -->"),
    "codes": ("<!-- codes: written by make datasheet from doc/datasheet.md -->", "<!-- end of codes -->"),
}


def copy_results(path, part, section, source):
    """Put one section of the datasheet into the README between its two markers."""
    start_marker, end_marker = README_MARKERS[part]
    text = read_text(path, "the README")
    start, end = text.find(start_marker), text.find(end_marker)
    if start < 0 or end < start:
        raise DatasheetError(f"{path} lacks the markers {start_marker} and {end_marker}")
    body = section.split("\n", 3)[3].strip()
    text = text[:start + len(start_marker)] + "\n" + body + "\n" + text[end:]
    with open(path, "w") as handle:
        handle.write(text)
    print(f"copied the {part} of {source} into {path}", flush=True)


def write(options):
    corners, rows = load_config(options.config)
    config = read_toml(options.config)
    name = config_name(config, options.config)
    run = os.path.join(options.runs, name)
    command = f"signoff run {options.config}"
    macro_config = read_toml(options.macro_config)
    macro_run = os.path.join(options.runs, config_name(macro_config, options.macro_config))
    macro_command = f"signoff run {options.macro_config}"
    library = macro_config.get("library", {})
    if name not in library.get("cells", []) or not library.get("layout"):
        raise DatasheetError(f"{options.macro_config} draws no {name}")

    # read what the runs left
    print(f"reading {run}", flush=True)
    report = report_of(run, command)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    unknown = sorted({record["row"] for record in values} - set(rows))
    if unknown:
        raise DatasheetError(f"{run}/spec/values.csv holds rows that {options.config} lacks: {', '.join(unknown)}")
    margins = noload_margins(run, values, rows)
    drawn = drawn_cells(config)
    unread = [cell["layout"] for cell in drawn if cell["layout"] not in report.get("inputs", {})]
    if unread:
        raise DatasheetError(f"`{command}` read no {join_words(unread)}, which {options.config} draws: rerun it")

    # take each drawn block's area from its own run, and the macro's from the macro's run
    runs = block_runs(options.blocks, options.runs)
    reports, blocks, drawn_runs = [(command, report)], [], []
    for cell in drawn:
        if cell["name"] not in runs:
            raise DatasheetError(f"no configuration of {' '.join(options.blocks)} draws {cell['name']}")
        block_config, block_run = runs[cell["name"]]
        block_command = f"signoff run {block_config}"
        print(f"reading {block_run}", flush=True)
        block_report = report_of(block_run, block_command)
        reports.append((block_command, block_report))
        blocks.append((cell["name"], drawn_area(cell["name"], block_report, block_run, block_command), block_command,
                       run_verdict(block_report)))
        drawn_runs.append((block_command, block_run, block_config))
    print(f"reading {macro_run}", flush=True)
    macro_report = report_of(macro_run, macro_command)
    reports.append((macro_command, macro_report))
    check_same_layouts(reports)
    macro = (name, drawn_area(name, macro_report, macro_run, macro_command), macro_command,
             run_verdict(macro_report))
    drawn_runs.append((macro_command, macro_run, options.macro_config))

    # read the pins from the LEF that the macro's run checked
    print(f"reading {options.lef}", flush=True)
    ports = macro_ports(options.top, name)
    layers, size = port_layers(options.lef, name, ports)
    check_lef(options.lef, macro_report, macro_command)
    print(f"reading {options.model}", flush=True)
    model = read_model(options.model)
    pending = read_pending(options.pending)

    # take every row's verdict from signoff
    verdicts = row_verdicts(report, command)
    summaries = [row_summary(row_name, row, [r for r in values if r["row"] == row_name],
                             pending_reason(pending, name, row_name), verdicts.get(row_name))
                 for row_name, row in rows.items()]

    # quote the filter corner and the crossover from the model's runs
    corner_range = model_range(model, "filter_hz", 1e-3, "kHz")
    crossover_range = model_range(model, "ugf_transistor_hz", 1e-6, "MHz")

    # describe the macro
    supply, temperature, load = operating_conditions(corners, rows)
    reference, source = reference_source(options.fixture)
    ramp = input_ramp(options.startup)
    text = f"# {name.upper()} datasheet\n\n"
    text += ("This file is generated by snel/datasheet.py (make datasheet) from the records that the runs leave. "
             "Do not edit it by hand.\n\n")
    text += ("SNEL is a low-dropout regulator hard macro on IHP SG13G2 that supplies 1.2 V to the analog front end "
             "of a sensor or imaging chip. It needs no capacitor outside the macro, because a PMOS source follower "
             "drives the gate of the PMOS pass device and a Miller capacitor from the output to the error-amplifier "
             "output keeps the loop stable with only the cap_cmim array inside the macro at the output. The "
             "follower's pull-up is a twin of the follower whose gate is filtered to a quiet copy of its bias, so "
             f"above the filter's corner ({corner_range}) the twin feeds the supply ripple forward into the pass "
             "gate, which then follows vin. You supply the reference and tie vsense to vout at the load.\n\n")
    text += "## Ports\n\n"
    text += (f"The layer of each port is that of its PIN in the macro's LEF, {options.lef}, which "
             f"`{macro_command}` checked.\n\n")
    text += table([[port, PORTS[port][0], layers[port], PORTS[port][1]] for port in ports],
                  ["Port", "Direction", "Layer", "Description"])
    text += "\n## Operating conditions\n\n"
    text += (f"The rows below are judged over these conditions, which are the ranges of the corners and loads in "
             f"{options.config}. The reference is applied as the testbench applies it "
             f"({os.path.basename(options.fixture)}), and vin is ramped as the start-up testbench ramps it "
             f"({os.path.basename(options.startup)}).\n\n")
    text += table([
        ["input supply, vin", f"{supply[0]:g} to {supply[1]:g} V"],
        ["load current", f"{load[0] * 1e3:g} to {load[1] * 1e3:g} mA"],
        ["temperature", f"{temperature[0]:g} to {temperature[1]:g} C"],
        ["reference, vref", f"{reference:g} V through {source / 1e3:g} kOhm"],
        ["input ramp, vin from 0 V", f"{ramp * 1e6:g} us or slower"],
    ], ["Condition", "Range"])
    text += "\nThe corners of the rows are these:\n\n"
    text += table([[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                    PASSIVES.get(corner.get("res"), corner.get("res"))] for corner in corners],
                  ["Corner", "Process", "Supply", "Temperature", "Passives"])

    # add the figures
    results = results_section(summaries, command, report["verdict"], drawn_sentence(drawn))
    text += results
    code_text = code_section(run, values, rows, command)
    text += code_text
    text += area_section(blocks, macro, size, library["layout"].format(cell=name), options.lef)
    text += drawn_rows_section(drawn_runs, pending)
    text += light_load_section(margins, values, rows, load[0], command, corner_order(corners))
    text += ramp_paragraph(ramp, rows)
    text += rejection_section(run, values, rows, command, crossover_range)
    text += limit_section(run, values, rows, command)
    text += "\n## Loop model\n\n"
    text += (f"These figures are from {options.model}, which `make model` writes. The model figures are "
             "predictions of the loop model from operating points at each corner and load, and the extracted "
             "figures are the transistor figures that the model was compared with.\n")
    text += model_tables(model, corner_order(corners))

    with open(options.out, "w") as handle:
        handle.write(text)
    if options.readme:
        copy_results(options.readme, "results", results, options.out)
        copy_results(options.readme, "codes", code_text, options.out)
    open_rows = sum(summary["status"] == "pending" for summary in summaries)
    print(f"wrote {options.out}: {len(summaries)} rows, {open_rows} pending, {len(model)} model figures", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/snel.toml")
    parser.add_argument("--blocks", nargs="+", default=["signoff/core.toml", "signoff/pass.toml", "signoff/cout.toml"],
                        help="the configurations that draw the blocks, one run each")
    parser.add_argument("--macro-config", default="signoff/macro.toml")
    parser.add_argument("--runs", default=os.path.join("build", "signoff"),
                        help="the folder that holds each configuration's run folder, named after it")
    parser.add_argument("--lef", default="build/lef/snel.lef")
    parser.add_argument("--model", default="doc/model.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--top", default="cells/snel.sp")
    parser.add_argument("--fixture", default="benches/fixture.sp")
    parser.add_argument("--startup", default="benches/startup.sp")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--readme", help="also copy the results table into this README, between its markers")
    options = parser.parse_args(arguments)
    try:
        write(options)
    except (DatasheetError, NetlistError, SweepError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
