"""Renders the drawn word row from its GDS into a small PNG for the documentation.

Run with $PYTHON_EXE (the klayout module): row_layout.py GDS PNG [WIDTH_PIXELS]
"""
import os
import sys

import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 44), (69, 44)}


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: row_layout.py GDS PNG [WIDTH_PIXELS]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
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

    view.zoom_fit()
    box = view.box()
    height = max(int(width * box.height() / box.width()) + 40, 120)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
