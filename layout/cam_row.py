"""Word row of keamatch: sixteen cam_cell instances and the row's ml_sense, written to build/gds/cam_row.gds.

Run with $PYTHON_EXE (the klayout module).
"""
import os
import sys

import klayout.db as db

# row frame, um: bit 0 at x = 0, the sense amplifier left of a well gap
ROW_HEIGHT = 5.0
CELL_WIDTH = 5.4
WELL_GAP = 1.4
VSS_RAIL = (0.0, 0.34)
VDD_RAIL = (4.66, 5.0)
ML_TRACK = (3.30, 3.60)
SML_TRACK = (2.40, 2.70)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(x1, y1, x2, y2))


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name + ".label")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# cam cell


def draw_cell(layout):
    raise NotImplementedError


# row assembly


def draw_row(layout):
    raise NotImplementedError


# sense amplifier


def draw_sense(layout):
    raise NotImplementedError


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cam_row.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw_row(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
