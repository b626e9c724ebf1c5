"""Drawing primitives for the SNEL core on the IHP SG13G2 kit."""

import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402

# Load the kit's PCells with a temp folder of this process's own. The library writes
# and deletes fixed file names in the temp folder, so two drawings at once would race.
_shared_temp = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="snel_pcells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_temp

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
    "SalBlock": (28, 0),
}
LABELS = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# Contact and gate geometry of the kit's thick-oxide MOS PCells
CONT = 0.16
CONT_SPACE = 0.18
POLY_CONT_ENCLOSURE = 0.07
M1_CONT_ENCLOSURE = 0.05
DIFF_STRIP = 0.34


CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")


def schematic_sizes(cell):
    """Read w, l (um) and ng of every MOS in a cell's hand-written netlist."""
    sizes = {}
    with open(os.path.join(CELLS, f"{cell}.sp")) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if not words or not words[0].startswith("x") or not any(w.startswith("sg13_hv_") for w in words):
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            sizes[words[0]] = {"w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u")),
                               "ng": int(values.get("ng", "1"))}
    return sizes


class Sheet:
    """One layout with a top cell and the kit's device library."""

    def __init__(self, top_name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, layer, x1, y1, x2, y2):
        """Draw one rectangle in um."""
        cell.shapes(self.layer(layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        """Put a port label on a metal's label layer in the top cell."""
        index = self.layout.layer(*LABELS[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device(self, name, params):
        """Make one kit PCell variant; parameters are strings such as '2u'."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def place(self, parent, cell, x, y, rotation=0, mirror=False):
        """Place a cell with its origin at (x, y); rotation in multiples of 90 degrees."""
        trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
        parent.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def via(self, parent, bottom, top, x, y, columns=1, rows=1):
        """Stack vias from one metal to another, centred at (x, y)."""
        cell = self.device("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                                         "vt1_columns": columns, "vt1_rows": rows,
                                         "vt2_columns": columns, "vt2_rows": rows})
        return self.place(parent, cell, x, y)

    def save(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

    def save_labelled(self, pins, path, nets=None):
        """Label every pad with its net in the top cell and write the layout.

        nets names the net of a pad whose key is not its net, as for a second pad of one net.
        """
        for key, (layer, (x1, y1, x2, y2)) in pins.items():
            self.label(layer, (nets or {}).get(key, key), (x1 + x2) / 2, (y1 + y2) / 2)
        self.save(path)


def write_block(name, draw, argv):
    """Draw a block with its pads labelled into argv[1] (or build/gds/NAME.gds); give its size."""
    path = argv[1] if len(argv) > 1 else os.path.join("build", "gds", f"{name}.gds")
    sheet = Sheet(name)
    cell, pins = draw(sheet)
    sheet.save_labelled(pins, path)
    size = cell.dbbox()
    return f"{name}: {size.width():.2f} x {size.height():.2f} um", pins, path


class Mos:
    """A placed sg13_hv MOS with its finger coordinates in the parent's um.

    The PCell's origin is the lower left corner of Activ. Finger k's gate runs from
    gates[k][0] to gates[k][1] along x, and strips[j] is the centre of source or
    drain strip j (even j on the side of the first strip). Only unrotated placement
    is supported.
    """

    def __init__(self, sheet, parent, kind, width, length, fingers, x, y):
        self.sheet = sheet
        self.parent = parent
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.finger_width = width / fingers
        model = {"nmos": "nmosHV", "pmos": "pmosHV"}[kind]
        cell = sheet.device(model, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)})
        sheet.place(parent, cell, x, y)
        self.x, self.y = x, y
        self.pitch = length + DIFF_STRIP + 0.04
        self.strips = [x + 0.15 + j * self.pitch for j in range(fingers + 1)]
        self.gates = [(x + DIFF_STRIP + k * self.pitch, x + DIFF_STRIP + k * self.pitch + length)
                      for k in range(fingers)]
        self.bottom = y
        self.top = y + self.finger_width
        self.right = self.strips[-1] + 0.15

    def gate_strap(self, side="top", height=0.5):
        """Join every gate finger with a contacted poly bar above or below Activ.

        Returns the Metal1 bar's box as (x1, y1, x2, y2).
        """
        sheet, cell = self.sheet, self.parent
        gap = 0.18 + 0.1
        if side == "top":
            y1 = self.top + gap
        else:
            y1 = self.bottom - gap - height
        y2 = y1 + height
        x1, x2 = self.gates[0][0], self.gates[-1][1]
        sheet.box(cell, "GatPoly", x1, y1, x2, y2)
        for start, stop in self.gates:
            if side == "top":
                sheet.box(cell, "GatPoly", start, self.top, stop, y1)
            else:
                sheet.box(cell, "GatPoly", start, y2, stop, self.bottom)
        self._contact_row(x1, x2, (y1 + y2) / 2)
        sheet.box(cell, "Metal1", x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    def _contact_row(self, x1, x2, yc):
        sheet, cell = self.sheet, self.parent
        span = x2 - x1 - 2 * POLY_CONT_ENCLOSURE
        count = max(1, int((span + CONT_SPACE) // (CONT + CONT_SPACE)))
        used = count * CONT + (count - 1) * CONT_SPACE
        start = x1 + (x2 - x1 - used) / 2
        for index in range(count):
            cx = start + index * (CONT + CONT_SPACE)
            sheet.box(cell, "Cont", cx, yc - CONT / 2, cx + CONT, yc + CONT / 2)
