"""Merged-finger netlist of an extracted cell."""

import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SIZE_KEYS = ("w", "l", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FingerError(Exception):
    """A netlist that cannot be merged."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise FingerError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Return the nodes, model and sizes of one extracted MOS line, or None for another element."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    values = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        values[key] = value
    missing = [key for key in SIZE_KEYS if key not in values]
    if missing:
        raise FingerError(f"{fields[0]} has no {', '.join(missing)}")
    sizes = {key: number(values[key]) for key in SIZE_KEYS}
    extra = {key: value for key, value in values.items() if key not in SIZE_KEYS}
    drain, gate, source, body = fields[1:5]
    return {"drain": drain, "gate": gate, "source": source, "body": body, "model": fields[5], "sizes": sizes,
            "extra": extra}


def merge(text, cell, pre_layout=None):
    """Merge the parallel single fingers of every MOS in one subcircuit and keep every other line.

    pre_layout, when given, replaces the model switch that Magic writes on every device.
    """
    body = re.search(rf"^(\.subckt {re.escape(cell)}\b.*?)$(.*?)^(\.ends.*?)$", text, re.M | re.S | re.I)
    if not body:
        raise FingerError(f"the netlist holds no subcircuit {cell}")
    groups, kept = {}, []
    for line in body.group(2).splitlines():
        if not line.strip():
            continue
        device = parse_mos(line)
        if device is None:
            kept.append(line)
            continue
        if pre_layout is not None:
            if "pre_layout" not in device["extra"]:
                raise FingerError(f"{line.split()[0]} has no pre_layout switch to replace")
            device["extra"]["pre_layout"] = str(pre_layout)
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["body"], ends, device["sizes"]["w"], device["sizes"]["l"],
               tuple(sorted(device["extra"].items())))
        groups.setdefault(key, []).append(device)

    # Sum widths and each end's junction, with the first finger's drain as the drain
    merged = []
    for index, (key, fingers) in enumerate(groups.items()):
        model, gate, bulk, _, _, length, extra = key
        drain, source = fingers[0]["drain"], fingers[0]["source"]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for finger in fingers:
            for end, side in ((finger["drain"], "d"), (finger["source"], "s")):
                area[end] += finger["sizes"][f"a{side}"]
                perimeter[end] += finger["sizes"][f"p{side}"]
        width = sum(finger["sizes"]["w"] for finger in fingers)
        options = " ".join(f"{name}={value}" for name, value in extra)
        merged.append(f"Xm{index} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length * 1e6:.6g}u "
                      f"ng={len(fingers)} ad={area[drain] * 1e12:.6g}p as={area[source] * 1e12:.6g}p "
                      f"pd={perimeter[drain] * 1e6:.6g}u ps={perimeter[source] * 1e6:.6g}u {options}".rstrip())
    if not merged:
        raise FingerError(f"the subcircuit {cell} holds no MOS")
    count = sum(len(fingers) for fingers in groups.values())
    lines = [body.group(1), f"* {count} single fingers merged into {len(merged)} by snel.fingers",
             *merged, *kept, body.group(3)]
    return text[:body.start()] + "\n".join(lines) + text[body.end():], count, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist extracted by Magic")
    parser.add_argument("out", help="merged netlist to write")
    parser.add_argument("--cell", required=True, help="subcircuit whose fingers are merged")
    parser.add_argument("--pre-layout", type=int, choices=(0, 1),
                        help="model switch for the merged devices (1 keeps the model's own gate fringe)")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            text = handle.read()
        merged, count, devices = merge(text, args.cell, args.pre_layout)
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(merged)
    print(f"fingers: {args.cell}: {count} fingers merged into {devices} MOS, wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
