"""Word row of keamatch: sixteen cam_cell instances and the row's ml_sense, written to build/gds/cam_row.gds.

Run with $PYTHON_EXE (the klayout module).
"""
import os
import sys

import klayout.db as db

# row frame, um: bit 0 at x = 0, the sense amplifier left of a well gap
ROW_HEIGHT = 5.0
CELL_WIDTH = 4.17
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

# storage nmos and the read port along the VSS rail, WL and RWL above them, the lvt compare devices in the
# middle with the match device under the SML and ML tracks, the pull-ups in the n-well at the top left;
# rows stack mirrored, so the rail contacts keep 0.095 from the top and bottom edges
WL_TRACK = (1.10, 1.38)
RWL_TRACK = (1.52, 1.80)
COLUMNS = {"BL": 0.285, "SLB": 0.75, "SL": 1.20, "BLB": 2.095, "RBL": 3.09}

# storage chain contacts and gates
BL_X, Q_X, VSS_X, QB_X, BLB_X = 0.285, 0.715, 1.19, 1.62, 2.095
GATE_AXQ, GATE_PDQ, GATE_PDQB, GATE_AXQB = (0.425, 0.575), (0.90, 1.05), (1.33, 1.48), (1.805, 1.955)

# compare diffusion, match device contacts with the ML and SML via stacks, read port diffusion
COMPARE_X = 2.36
STACK_X = COMPARE_X + 1.38
READ_X = 2.51


def centred_box(cell, name, x, y, width, height):
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def licon(cell, x, y):
    centred_box(cell, "licon", x, y, 0.17, 0.17)


def mcon(cell, x, y):
    centred_box(cell, "mcon", x, y, 0.17, 0.17)


def via1(cell, x, y):
    centred_box(cell, "via", x, y, 0.15, 0.15)
    centred_box(cell, "met1", x, y, 0.26, 0.32)
    centred_box(cell, "met2", x, y, 0.26, 0.32)


def via2(cell, x, y):
    centred_box(cell, "via2", x, y, 0.20, 0.20)
    centred_box(cell, "met2", x, y, 0.28, 0.37)
    centred_box(cell, "met3", x, y, 0.33, 0.33)


def poly_contact(cell, x, y):
    licon(cell, x, y)
    centred_box(cell, "poly", x, y, 0.27, 0.33)
    centred_box(cell, "li", x, y, 0.17, 0.33)


def diff_contact(cell, x, y):
    licon(cell, x, y)
    centred_box(cell, "li", x, y, 0.17, 0.33)


def draw_cell(layout):
    cell = layout.create_cell("cam_cell")
    width, height = CELL_WIDTH, ROW_HEIGHT

    # rails, lines and columns
    for y in (VSS_RAIL, VDD_RAIL, WL_TRACK, RWL_TRACK):
        box(cell, "met1", 0, y[0], width, y[1])
    for y in (ML_TRACK, SML_TRACK):
        box(cell, "met3", 0, y[0], width, y[1])
    for x in COLUMNS.values():
        box(cell, "met2", x - 0.07, 0, x + 0.07, height)

    # storage chain BL, axq, q, pdq, VSS, pdqb, qb, axqb, BLB
    # The diffusion is 0.6 wide at the access devices and 0.64 at the pull-downs. The q and qb regions are
    # 0.325 long, not 0.28, because the width step must lie 0.25 from the pull-down gate (poly.7) and
    # 0.075 from the access gate's end cap (poly.4).
    box(cell, "diff", 0.14, 0.36, 2.24, 0.96)
    box(cell, "diff", GATE_PDQ[0] - 0.25, 0.36, GATE_PDQB[1] + 0.25, 1.00)
    for x in (BL_X, Q_X, QB_X, BLB_X):
        diff_contact(cell, x, 0.64)
    licon(cell, VSS_X, 0.485)
    box(cell, "li", VSS_X - 0.085, 0.095, VSS_X + 0.085, 0.65)
    mcon(cell, VSS_X, 0.18)

    # access gates turn outwards above the diffusion, clear of the q and qb li
    box(cell, "poly", GATE_AXQ[0], 0.23, GATE_AXQ[1], 1.40)
    box(cell, "poly", BL_X - 0.135, 1.07, GATE_AXQ[1], 1.40)
    box(cell, "poly", GATE_AXQB[0], 0.23, GATE_AXQB[1], 1.40)
    box(cell, "poly", GATE_AXQB[0], 1.07, BLB_X + 0.135, 1.40)
    for x in (BL_X, BLB_X):
        poly_contact(cell, x, 1.235)
        mcon(cell, x, 1.235)
        mcon(cell, x, 0.64)
        via1(cell, x, 0.64)

    # pull-down gates run up through the pull-ups
    box(cell, "poly", GATE_PDQ[0], 0.23, GATE_PDQ[1], 4.41)
    box(cell, "poly", GATE_PDQB[0], 0.23, GATE_PDQB[1], 4.41)

    # pull-ups and n-tap
    box(cell, "diff", Q_X - 0.145, 3.86, QB_X + 0.145, 4.28)
    for x in (Q_X, VSS_X, QB_X):
        diff_contact(cell, x, 4.07)
    box(cell, "tap", VSS_X - 0.24, 4.55, VSS_X + 0.24, 4.82)
    licon(cell, VSS_X, 4.685)
    box(cell, "li", VSS_X - 0.085, 3.905, VSS_X + 0.085, 4.905)
    mcon(cell, VSS_X, 4.82)
    box(cell, "nwell", Q_X - 0.325, 3.68, QB_X + 0.325, height)

    # cross-coupling
    # Each trunk steps aside at the other node's gate contact; the steps are 0.17 high so that no neck of
    # the li is narrower than 0.17.
    pdq_x = (GATE_PDQ[0] + GATE_PDQ[1]) / 2
    pdqb_x = (GATE_PDQB[0] + GATE_PDQB[1]) / 2
    poly_contact(cell, pdq_x, 2.75)
    poly_contact(cell, pdqb_x, 3.35)
    for b in ((0.63, 0.475, 0.80, 2.415), (0.55, 2.245, 0.80, 2.415), (0.55, 2.245, 0.72, 3.255),
              (0.55, 3.085, 0.80, 3.255), (0.63, 3.085, 0.80, 4.235), (0.63, 3.265, pdqb_x + 0.085, 3.435)):
        box(cell, "li", *b)
    for b in ((1.535, 0.475, 1.705, 3.015), (pdq_x - 0.085, 2.665, 1.705, 2.835), (1.535, 2.845, 1.83, 3.015),
              (1.66, 2.845, 1.83, 3.855), (1.535, 3.685, 1.83, 3.855), (1.535, 3.685, 1.705, 4.235),
              (1.535, 3.815, COMPARE_X + 0.375, 3.985)):
        box(cell, "li", *b)

    # pass devices q, SLB gate, g, SL gate, qb
    # All three lvt devices have horizontal gates and their contacts 0.09 from the gate, for matching.
    compare_x = COMPARE_X + 0.21
    box(cell, "diff", COMPARE_X, 1.955, COMPARE_X + 0.42, 4.045)
    for y in (2.10, 3.00, 3.90):
        licon(cell, compare_x, y)
    for y in (2.275, 3.175):
        box(cell, "poly", COMPARE_X - 0.41, y, COMPARE_X + 0.55, y + 0.55)
    search_x = COMPARE_X - 0.275
    for y in (2.55, 3.45):
        licon(cell, search_x, y)
        centred_box(cell, "li", search_x, y, 0.17, 0.33)
        mcon(cell, search_x, y)

    # match device SML, gate g, ML
    # Its gate contact keeps 0.21 from the pass gates' end caps.
    match_gate_x = COMPARE_X + 0.895
    box(cell, "diff", STACK_X - 0.21, 2.405, STACK_X + 0.21, 3.595)
    box(cell, "poly", match_gate_x - 0.135, 2.725, STACK_X + 0.34, 3.275)
    licon(cell, match_gate_x, 3.00)
    box(cell, "li", COMPARE_X + 0.045, 2.915, match_gate_x + 0.165, 3.085)
    for y in (SML_TRACK, ML_TRACK):
        middle = (y[0] + y[1]) / 2
        licon(cell, STACK_X, middle)
        centred_box(cell, "li", STACK_X, middle, 0.17, 0.33)
        mcon(cell, STACK_X, middle)
        via1(cell, STACK_X, middle)
        via2(cell, STACK_X, middle)
    box(cell, "lvtn", COMPARE_X - 0.18, 2.095, STACK_X + 0.39, 3.905)

    # search lines and q on met1
    box(cell, "met1", COLUMNS["SLB"] - 0.16, 2.41, search_x + 0.145, 2.69)
    via1(cell, COLUMNS["SLB"], 2.55)
    box(cell, "met1", COLUMNS["SL"] - 0.16, 3.31, search_x + 0.145, 3.59)
    via1(cell, COLUMNS["SL"], 3.45)
    mcon(cell, Q_X, 2.10)
    mcon(cell, compare_x, 2.10)
    box(cell, "met1", Q_X - 0.145, 1.96, compare_x + 0.145, 2.24)

    # read port VSS, rdq, rd, rdw, RBL
    box(cell, "diff", READ_X, 0.36, READ_X + 1.14, 0.78)
    licon(cell, READ_X + 0.145, 0.485)
    box(cell, "li", READ_X + 0.06, 0.095, READ_X + 0.23, 0.65)
    mcon(cell, READ_X + 0.145, 0.18)
    box(cell, "poly", READ_X + 0.285, 0.23, READ_X + 0.435, 1.22)
    poly_contact(cell, READ_X + 0.36, 1.055)
    box(cell, "li", READ_X + 0.275, 0.89, READ_X + 0.445, 2.185)
    box(cell, "li", COMPARE_X + 0.045, 2.015, READ_X + 0.445, 2.185)
    box(cell, "poly", READ_X + 0.705, 0.23, READ_X + 0.855, 1.825)
    poly_contact(cell, READ_X + 0.78, 1.66)
    mcon(cell, READ_X + 0.78, 1.66)
    diff_contact(cell, READ_X + 0.995, 0.64)
    mcon(cell, READ_X + 0.995, 0.64)
    box(cell, "met1", COLUMNS["RBL"] - 0.13, 0.48, READ_X + 1.14, 0.80)
    via1(cell, COLUMNS["RBL"], 0.64)

    # p-tap
    # It sits above the read port's end rather than beside it, which sets the cell width to 4.17.
    box(cell, "tap", 3.76, 1.05, 4.03, 1.47)
    licon(cell, 3.895, 1.26)
    box(cell, "li", 3.81, 0.095, 3.98, 1.425)
    mcon(cell, 3.895, 0.18)

    # implants
    psdm = db.Region()
    for b in ((Q_X - 0.27, 3.735, QB_X + 0.27, 4.415), (3.635, 0.905, width, 1.595)):
        psdm.insert(db.DBox(*b).to_itype(layout.dbu))
    nsdm = db.Region(db.DBox(0, 0, width, height).to_itype(layout.dbu)) - psdm
    cell.shapes(layer(layout, "psdm")).insert(psdm)
    cell.shapes(layer(layout, "nsdm")).insert(nsdm)

    # nitride poly cut
    for b in ((BL_X - 0.185, 1.05, BL_X + 0.185, 1.42), (BLB_X - 0.185, 1.05, BLB_X + 0.185, 1.42),
              (pdq_x - 0.185, 2.565, pdqb_x + 0.185, 3.535), (READ_X + 0.175, 0.87, READ_X + 0.965, 1.845),
              (search_x - 0.185, 2.365, search_x + 0.185, 2.735), (search_x - 0.185, 3.265, search_x + 0.185, 3.635),
              (match_gate_x - 0.185, 2.815, match_gate_x + 0.185, 3.185)):
        box(cell, "npc", *b)

    box(cell, "boundary", 0, 0, width, height)
    return cell


def label_cell(cell):
    for name, y in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL), ("WL", WL_TRACK), ("RWL", RWL_TRACK)):
        label(cell, "met1", name, CELL_WIDTH / 2, (y[0] + y[1]) / 2)
    for name, y in (("ML", ML_TRACK), ("SML", SML_TRACK)):
        label(cell, "met3", name, CELL_WIDTH / 2, (y[0] + y[1]) / 2)
    for name, x in COLUMNS.items():
        label(cell, "met2", name, x, ROW_HEIGHT / 2)


# row assembly

BITS = 16


def place_bits(top, cell):
    # Cells are not mirrored, so that every cell's compare devices see the same surroundings.
    step = int(round(CELL_WIDTH / top.layout().dbu))
    for bit in range(BITS):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(bit * step, 0))))


def label_bits(top):
    middle = BITS * CELL_WIDTH / 2
    for name, y in (("WL", WL_TRACK), ("RWL", RWL_TRACK), ("VDD", VDD_RAIL), ("VSS", VSS_RAIL)):
        label(top, "met1", name, middle, (y[0] + y[1]) / 2)
    for name, y in (("ML", ML_TRACK), ("SML", SML_TRACK)):
        label(top, "met3", name, middle, (y[0] + y[1]) / 2)
    for bit in range(BITS):
        for name, x in COLUMNS.items():
            label(top, "met2", "%s%d" % (name, bit), bit * CELL_WIDTH + x, ROW_HEIGHT / 2)


def draw_row(layout):
    cell = draw_cell(layout)
    top = layout.create_cell("cam_row")
    place_bits(top, cell)
    label_bits(top)

    # sense amplifier left of the well gap
    sense, pins = draw_sense(layout)
    placement = db.DTrans(db.DVector(-WELL_GAP, 0))
    top.insert(db.DCellInstArray(sense.cell_index(), placement))
    for name, y in (("met3", ML_TRACK), ("met3", SML_TRACK), ("met1", VSS_RAIL)):
        box(top, name, -WELL_GAP, y[0], 0, y[1])

    # the sense amplifier's VDD is a rail of its own
    for port, (layer_name, pin_box) in pins.items():
        if port in ("ML", "SML", "VSS"):
            continue
        centre = placement * pin_box.center()
        label(top, layer_name, "VDDSA" if port == "VDD" else port, centre.x, centre.y)

    left = min(sense.dbbox().left - WELL_GAP, 0)
    box(top, "boundary", left, 0, BITS * CELL_WIDTH, ROW_HEIGHT)
    return top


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
