"""LEF abstract of a drawn macro, written by Magic."""

import os
import subprocess
import sys
import tempfile

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")

# Direction and use of each pin of the macro
PINS = {
    "vin": ("inout", "power"),
    "gnd": ("inout", "ground"),
    "vout": ("output", "power"),
    "vsense": ("input", "analog"),
    "vref": ("input", "analog"),
    "vsel0": ("input", "signal"),
    "vsel1": ("input", "signal"),
    "vsel2": ("input", "signal"),
}

# Read the GDS as it is, make a port of every top-cell label, and hide the inside
SCRIPT = """gds readonly true
gds read {gds}
load {cell}
select top cell
port makeall
{ports}
lef write {out} -hide
quit -noprompt
"""


def write_lef(gds, cell, out):
    """Run Magic on the GDS and return the LEF's path and its pins."""
    if not os.path.isfile(gds):
        raise FileNotFoundError(f"no layout at {gds}")
    if not os.path.isfile(MAGICRC):
        raise FileNotFoundError(f"no Magic setup for the kit at {MAGICRC}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    stem = os.path.splitext(os.path.abspath(out))[0]
    with tempfile.TemporaryDirectory(prefix="snel_lef_") as work:
        script = os.path.join(work, "lef.tcl")
        with open(script, "w") as handle:
            ports = "\n".join(f"port {pin} class {direction}\nport {pin} use {use}"
                              for pin, (direction, use) in PINS.items())
            handle.write(SCRIPT.format(gds=os.path.abspath(gds), cell=cell, out=stem, ports=ports))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=work,
                                capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not os.path.isfile(stem + ".lef"):
        raise RuntimeError(f"Magic wrote no LEF for {cell} (exit {result.returncode}): {result.stderr[-500:]}")

    # Require the macro's ports as the only pins
    with open(stem + ".lef") as handle:
        pins = [line.split()[1] for line in handle if line.strip().startswith("PIN ")]
    if sorted(pins) != sorted(PINS):
        raise RuntimeError(f"the LEF of {cell} has the pins {' '.join(pins)}, not {' '.join(PINS)}")
    return stem + ".lef", pins


def main(argv):
    if len(argv) != 4:
        print("usage: lef.py GDS CELL OUT.lef", file=sys.stderr)
        return 2
    gds, cell, out = argv[1:]
    try:
        path, pins = write_lef(gds, cell, out)
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: {cell}, pins {' '.join(pins)}, wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
