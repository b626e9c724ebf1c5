"""Crossing, corner and mismatch sweeps of the SNEL benches."""

import argparse
import csv
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import tomllib

# Plan budgets for figures of the block benches, which no row judges
BUDGETS = {
    "bias.ibias_ua": (1.0, None, "uA"),
    "bias.settle_us": (None, 50.0, "us"),
    "ota.gain_db": (50.0, None, "dB"),
    "ota.tail_vsd_v": (0.55, None, "V"),
    "buffer.gate_pole_hz": (20e6, None, "Hz"),
    "buffer.ea_heavy_v": (0.2, None, "V"),
}

BENCH_LINE = re.compile(r"^(\w+) (\S+)((?: [\w.]+=[-+\w.]+)*): (.+)$")
FIGURE = re.compile(r"([\w.]+)=(\S+?)(?:,|$)")

# Conditions that a run folder's name carries after its corner
CONDITIONS = "code|iload|pin|temp|vdd"


class SweepError(Exception):
    """A sweep that could not run or gave output that cannot be read."""


def load_config(path, seen=None):
    """Read a signoff configuration with its includes, as (corners, rows)."""
    seen = seen or set()
    if path in seen:
        raise SweepError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    corners, rows = [], {}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load_config(name, seen)
        corners += more_corners
        rows.update(more_rows)
    corners += config.get("corner", [])
    for row in config.get("spec", []):
        rows[row["name"]] = row
    return corners, rows


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


ROW_LINE = re.compile(r"^row ([\w.-]+), ([^:]+): (.*)$")
ROW_FIGURE = re.compile(r"^(\S+) [^(]*\(([^)]*)\) at ([^;]+?)(?:; (\d+) values from \S+ to \S+(?:, \d+ outside)?)?$")


def parse_verdict(status, text):
    """A row's status with the worst figure and place that signoff's text for it gives.

    The text is 'WORST UNIT (LIMIT) at WHERE[; N values from A to B[, M outside]]', or a reason
    alone for a row that was not measured. signoff judges the row; the caller only copies its verdict.
    """
    figure = ROW_FIGURE.match(text)
    if not figure:
        if status in ("met", "missed"):
            raise SweepError(f"unparsed verdict: {status}: {text[:80]}")
        return {"status": status, "worst": None, "where": ""}
    try:
        worst = float(figure.group(1))
    except ValueError:
        raise SweepError(f"unparsed figure in verdict: {status}: {text[:80]}") from None
    return {"status": status, "worst": worst, "where": figure.group(3)}


def row_lines(lines):
    """Read signoff's row lines ('row NAME, STATUS: TEXT') into the verdict of each row."""
    found = {}
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if not match:
            raise SweepError(f"unparsed row line: {line}")
        name, status, text = match.groups()
        found[name] = parse_verdict(status, text)
    return found


def row_verdict(statuses, name):
    """The verdict that signoff printed for one row; a row without one cannot be recorded."""
    if name not in statuses:
        raise SweepError(f"signoff printed no row line for {name}")
    return statuses[name]


def worst_text(entry):
    return f"{entry['worst']:.4g}" if entry["worst"] is not None else "none"


def judge(value, low, high):
    """Hold a block bench figure to its plan budget, which no row of signoff covers."""
    if not math.isfinite(value):
        return "failed"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def run_signoff(config, benches, out, corner=None, at=(), samples=0, jobs=8):
    """Run signoff sim once and return its command and output lines."""
    command = ["signoff", "sim", config, *benches, "--samples", str(samples), "--out", out, "-j", str(jobs)]
    if corner:
        command += ["--corner", corner]
    for setting in at:
        command += ["--at", setting]
    print("running", shlex.join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    finished = any(line.startswith("Not a sign-off.") for line in lines)

    # A missed row exits 1 too, and is recorded in the table like any other figure
    if result.returncode not in (0, 1) or not finished:
        raise SweepError(f"{shlex.join(command)} exited {result.returncode}: {result.stderr.strip()[-2000:]}")
    return shlex.join(command), lines


def unmeasured(lines):
    """Row lines of a run that say some of its simulations gave no value."""
    return [line for line in lines if line.startswith("row ") and ", not measured" in line]


def write_unmeasured(doc, lines, heading):
    """List the simulations that gave no value, or say that there were none."""
    doc.write(heading)
    if not lines:
        doc.write("Every simulation gave its figures.\n")
        return
    doc.write("These rows lost runs, which count as failures:\n\n")
    for line in lines:
        doc.write(f"- {line[4:].split('; see ')[0]}\n")


def folder_where(name):
    """The place of a run, as values.csv gives it, from its folder (tt_iload_0.0001_sample_3)."""
    return re.sub(rf"_({CONDITIONS})_", r" \1=", name).replace("_sample_", " sample ")


def printed_samples(out, row, samples, netlist):
    """Read a row's figure from the log of every sample run, for a row that lost some runs.

    signoff leaves such a row out of values.csv, but each run's log keeps what the bench printed.
    A run whose log lacks the figure is missing from the result. netlist is the label that the
    run's values table gives its other rows.
    """
    bench, figure = row["figure"].split(".", 1)
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$")
    folder = os.path.join(out, "spec", bench)
    records = []
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        match = re.search(r"_sample_(\d+)$", name)
        if not match or int(match.group(1)) > samples:
            continue
        try:
            with open(os.path.join(folder, name, "run.log")) as handle:
                found = [pattern.match(line) for line in handle]
        except OSError:
            continue
        values = [float(hit.group(1)) for hit in found if hit]
        if values:
            records.append({"row": row["name"], "where": folder_where(name),
                            "value": values[-1], "netlist": netlist})
    return records


def bench_figures(lines):
    """Parse 'BENCH CORNER cond=value: name=number, ...' lines into records."""
    records = []
    for line in lines:
        match = BENCH_LINE.match(line)
        if not match or match.group(1) == "row":
            continue
        bench, corner, conditions, figures = match.groups()
        for name, text in FIGURE.findall(figures):
            try:
                value = float(text)
            except ValueError:
                raise SweepError(f"unparsed figure {name}={text} in: {line}") from None
            records.append({"bench": bench, "corner": corner, "where": conditions.strip(),
                            "figure": f"{bench}.{name}", "value": value})
    if not records:
        raise SweepError("the run printed no bench figures")
    return records


def read_values(out):
    """Read spec/values.csv of a run: one record per row, condition and sample."""
    path = os.path.join(out, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise SweepError(f"{path}: not a values table")
    for record in records:
        try:
            record["value"] = float(record["value"])
        except ValueError:
            record["value"] = math.nan
    return records


def netlist_label(values):
    """Say extracted or schematic, and both where the records mix them."""
    labels = {"extracted" if record["netlist"] in ("configured", "layout") else "schematic" for record in values}
    return " and ".join(sorted(labels))


def run_netlist(records, out):
    """The one netlist label of a run's values table."""
    labels = {record["netlist"] for record in records}
    if len(labels) != 1:
        raise SweepError(f"{out}/spec/values.csv names {len(labels)} netlists ({', '.join(sorted(labels))}), expected one")
    return labels.pop()


def crossings(args):
    corners, rows = load_config(args.config)
    cases = [corner for corner in corners if corner["name"] in args.cases]
    if len(cases) != len(args.cases):
        raise SweepError(f"cases not in {args.config}: {set(args.cases) - {c['name'] for c in cases}}")

    table, commands, lost = [], [], []
    for case in cases:
        out = os.path.join(args.out, case["name"])
        at = [f"vdd={case['vdd']}", f"temp={case['temp']}"]
        command, lines = run_signoff(args.config, args.benches, out, case["name"], at, 0, args.jobs)
        commands.append(command)
        lost += unmeasured(lines)
        values = read_values(out)
        label = netlist_label(values)

        # Copy each row's verdict from signoff
        statuses = row_lines(lines)
        for name in dict.fromkeys(record["row"] for record in values):
            row, entry = rows[name], row_verdict(statuses, name)
            if row.get("stretch"):
                continue
            table.append([case["name"], entry["where"], row["figure"], f"{worst_text(entry)} {row.get('unit', '')}",
                          f"{limit_text(row.get('min'), row.get('max'))} (row {name})", label, entry["status"]])

        # Hold the block benches to the plan budgets
        for record in bench_figures(lines):
            if record["figure"] not in BUDGETS:
                continue
            low, high, unit = BUDGETS[record["figure"]]
            table.append([case["name"], record["where"], record["figure"], f"{record['value']:.4g} {unit}",
                          f"{limit_text(low, high)} (plan budget)", "schematic", judge(record["value"], low, high)])

    with open(args.doc, "w") as doc:
        doc.write("Crossings\n=========\n\n")
        doc.write("Generated by ``python3 -m snel.sweep crossings`` (make crossings); do not edit by hand.\n")
        doc.write("Each case is one supply, temperature and mix of process and passives that the sign-off corners "
                  "leave out. A row's worst figure and status are signoff's own. Block figures, which no row "
                  "covers, are held to the plan's budgets.\n\n")
        doc.write("The cases are defined in sweeps/crossings.toml. These commands made the table:\n\n")
        for command in commands:
            doc.write(f"- ``{command}``\n")
        doc.write("\n")
        write_rst_table(doc, ["Case", "Where", "Figure", "Worst", "Limit", "Netlist", "Status"], table)
        misses = [line for line in table if line[-1] != "met"]
        doc.write(f"\n{len(table) - len(misses)} of {len(table)} entries met.")
        doc.write(" Every entry met its limit.\n" if not misses else
                  " Not met: " + "; ".join(f"{m[0]} {m[2]} {m[3]} ({m[-1]})" for m in misses) + ".\n")
        write_unmeasured(doc, lost, "\nRuns that gave no value\n-----------------------\n\n")
    print(f"wrote {args.doc}: {len(table)} entries, {sum(line[-1] != 'met' for line in table)} not met, "
          f"{len(lost)} rows with lost runs")
    return len(lost)


def write_rst_table(doc, header, table):
    doc.write(".. list-table::\n   :header-rows: 1\n\n")
    for line in [header] + table:
        doc.write("   * - " + "\n     - ".join(cell if cell else " " for cell in line) + "\n")


def corners(args):
    _, rows = load_config(args.config)
    at = [f"vdd={args.vdd}", f"temp={args.temp}"]
    command, lines = run_signoff(args.config, args.benches, args.out, args.corners, at, 0, args.jobs)
    values = read_values(args.out)
    statuses = row_lines(lines)
    lost = unmeasured(lines)

    with open(args.doc, "w") as doc:
        doc.write("# Corners\n\nGenerated by `python3 -m snel.sweep corners` (make corners); do not edit by hand. "
                  f"It ran every row's bench over process {args.corners.replace(',', ', ')}, "
                  f"supply {args.vdd.replace(',', ', ')} V and temperature {args.temp.replace(',', ', ')} C, "
                  "with each row's loads and no mismatch, by this command:\n\n")
        doc.write(f"```\n{command}\n```\n\n")
        doc.write("The ss corner uses slow passives and the ff corner fast ones. "
                  f"Every figure is from the {netlist_label(values)} netlist of snel_core. "
                  "Each row's worst figure, its place and its status are as signoff printed them.\n\n")
        doc.write("| Row | Limit | Worst | Where | Figures | Status | Netlist |\n|---|---|---|---|---|---|---|\n")
        missed = []
        for name, row in rows.items():
            mine = [record for record in values if record["row"] == name]
            if not mine:
                continue
            entry = row_verdict(statuses, name)
            if entry["status"] != "met":
                missed.append((name, entry))
            kind = " (stretch)" if row.get("stretch") else ""
            place = f" (row states {', '.join(row['corners'])})" if "corners" in row else ""
            doc.write(f"| {name}{kind} | {limit_text(row.get('min'), row.get('max'))} {row.get('unit', '')} | "
                      f"{worst_text(entry)} | {entry['where']} | {len(mine)}{place} | {entry['status']} | "
                      f"{netlist_label(mine)} |\n")
        doc.write("\n## Not met\n\n")
        if not missed:
            doc.write("signoff found every row met.\n")
        else:
            doc.write("| Row | Status | Worst | Where |\n|---|---|---|---|\n")
            for name, entry in missed:
                doc.write(f"| {name} | {entry['status']} | {worst_text(entry)} | {entry['where']} |\n")
        stated = [name for name, row in rows.items() if "corners" in row]
        if stated:
            doc.write(f"\nThe specification states {', '.join(stated)} at fewer corners than this sweep runs, and "
                      "signoff judged them at every corner of the sweep, so their status covers more than the "
                      "specification asks.\n")
        write_unmeasured(doc, lost, "\n## Runs that gave no value\n\n")
        doc.write("\n## Every figure\n\n| Row | Where | Value |\n|---|---|---|\n")
        for record in values:
            doc.write(f"| {record['row']} | {record['where']} | {record['value']:.4g} |\n")
    print(f"wrote {args.doc}: {len(values)} figures, {len(missed)} rows not met, {len(lost)} rows with lost runs")
    return len(lost)


def mismatch(args):
    _, rows = load_config(args.config)
    groups, verdicts, commands, lost = {}, {}, [], []
    for index, (vdd, temp) in enumerate(args.conditions):
        out = os.path.join(args.out, f"run{index}")
        command, lines = run_signoff(args.config, args.benches, out, "tt", [f"vdd={vdd}", f"temp={temp}"],
                                     args.samples, args.jobs)
        commands.append(command)
        statuses = row_lines(lines)
        lost_here = unmeasured(lines)
        lost += lost_here
        records = read_values(out)
        for line in lost_here:
            name = line[4:].split(",", 1)[0]
            if rows[name].get("samples"):
                records += printed_samples(out, rows[name], args.samples, run_netlist(records, out))
        for record in records:
            if "sample" not in record["where"]:
                continue
            condition = record["where"].rsplit(" sample", 1)[0]
            groups.setdefault((record["row"], condition), []).append(record)
            verdicts[(record["row"], condition)] = row_verdict(statuses, record["row"])

    with open(args.doc, "w") as doc:
        doc.write("# Mismatch\n\nGenerated by `python3 -m snel.sweep mismatch` (make mc); do not edit by hand. "
                  f"Each condition ran {args.samples} mismatch samples with signoff's fixed seeds at the tt corner "
                  "by these commands:\n\n```\n" + "\n".join(commands) + "\n```\n\n")
        doc.write("Each row's worst sample and status are as signoff printed them.\n\n")
        doc.write("| Row | Condition | Samples | Mean | Sigma | Worst | Limit | Status | Netlist |\n"
                  "|---|---|---|---|---|---|---|---|---|\n")
        for (name, condition), records in sorted(groups.items()):
            row, entry = rows[name], verdicts[(name, condition)]
            numbers = [record["value"] for record in records]
            counted = f"{len(numbers)} of {args.samples}" if len(numbers) < args.samples else f"{len(numbers)}"
            doc.write(f"| {name} | {condition} | {counted} | {statistics.fmean(numbers):.4g} | "
                      f"{statistics.stdev(numbers):.3g} | {worst_text(entry)} | "
                      f"{limit_text(row.get('min'), row.get('max'))} {row.get('unit', '')} | {entry['status']} | "
                      f"{netlist_label(records)} |\n")
        doc.write("\nThe output error is the worst over 0.1 to 5 mA, so its mean and sigma are of a magnitude. "
                  "vout_shift_mismatch gives the signed error at 2.5 mA, whose sigma is the output's own.\n")
        write_unmeasured(doc, lost, "\n## Runs that gave no value\n\n")
    print(f"wrote {args.doc}: {len(groups)} groups, {len(lost)} rows with lost runs")
    return len(lost)


def condition_pair(text):
    vdd, temp = text.split("@")
    return float(vdd), float(temp)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    crossing = commands.add_parser("crossings")
    crossing.add_argument("--config", default="sweeps/crossings.toml")
    crossing.add_argument("--cases", nargs="+", required=True)
    crossing.add_argument("--benches", nargs="+", default=["bias", "ota", "buffer", "loop", "psrr", "step", "startup"])
    crossing.set_defaults(run=crossings)

    corner = commands.add_parser("corners")
    corner.add_argument("--config", default="sweeps/corners.toml")
    corner.add_argument("--corners", default="ss,tt,ff")
    corner.add_argument("--vdd", default="2.2,3.3,3.6")
    corner.add_argument("--temp", default="-40,27,125")
    corner.add_argument("--benches", nargs="+", default=["dc", "loop", "step", "psrr", "startup", "iq", "noise"])
    corner.set_defaults(run=corners)

    sample = commands.add_parser("mismatch")
    sample.add_argument("--config", default="sweeps/mc.toml")
    sample.add_argument("--samples", type=int, default=200)
    sample.add_argument("--conditions", nargs="+", type=condition_pair,
                        default=[(3.3, 27), (2.2, -40), (2.2, 125), (3.6, -40), (3.6, 125)])
    sample.add_argument("--benches", nargs="+", default=["dc", "loop", "psrr"])
    sample.set_defaults(run=mismatch)

    for sub in (crossing, corner, sample):
        sub.add_argument("--out", required=True)
        sub.add_argument("--doc", required=True)
        sub.add_argument("--jobs", type=int, default=os.cpu_count() or 2)

    args = parser.parse_args(argv)
    try:
        lost = args.run(args)
    except SweepError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1
    if lost:
        print(f"sweep incomplete: {lost} rows lost runs, listed in {args.doc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
