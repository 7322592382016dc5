"""Renders the drawn word row from its GDS into a small PNG for the documentation.

Run with $PYTHON_EXE (the klayout module): row_layout.py GDS PNG [WIDTH_PIXELS [X1 X2]], where X1 and X2 (um)
pick a window of the row instead of the whole.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 44), (69, 44)}


def main():
    if len(sys.argv) not in (3, 4, 6):
        sys.exit("usage: row_layout.py GDS PNG [WIDTH_PIXELS [X1 X2]]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
    window = (float(sys.argv[4]), float(sys.argv[5])) if len(sys.argv) == 6 else None
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # the drawing layers only: implants and markers hide the devices at this scale
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    top = view.cellview(0).cell.dbbox()
    left, right = window if window else (top.left, top.right)
    box = db.DBox(left, top.bottom, right, top.top).enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = max(int(width * box.height() / box.width()), 60)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
