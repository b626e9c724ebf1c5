"""Picture of a drawn cell."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
SHOWN = [(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0)]


def main(argv):
    if len(argv) != 3:
        print("usage: picture.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1:]
    if not os.path.isfile(gds):
        print(f"picture: no layout at {gds}", file=sys.stderr)
        return 1

    # Load the layout with the kit's colours, showing only the main layers
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    layout = view.cellview(0).layout()
    wanted = {layout.find_layer(*spec) for spec in SHOWN}
    for node in view.each_layer():
        node.visible = node.layer_index() in wanted
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    box = view.cellview(0).cell.dbbox()
    width = 900
    height = int(width * box.height() / box.width()) + 1
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print(f"wrote {png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
