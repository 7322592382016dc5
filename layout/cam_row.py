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
ML_TRACK = (3.685, 4.015)
SML_TRACK = (1.985, 2.315)
SHIELD_TRACK = (2.615, 3.385)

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
    for y in (ML_TRACK, SHIELD_TRACK, SML_TRACK):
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
    # The stacks step on met2 from the device's contacts out to the tracks, which lie apart with the
    # shield between them.
    for contact_y, track in ((2.55, SML_TRACK), (3.45, ML_TRACK)):
        middle = (track[0] + track[1]) / 2
        licon(cell, STACK_X, contact_y)
        centred_box(cell, "li", STACK_X, contact_y, 0.17, 0.33)
        mcon(cell, STACK_X, contact_y)
        via1(cell, STACK_X, contact_y)
        via2(cell, STACK_X, middle)
        box(cell, "met2", STACK_X - 0.14, min(contact_y - 0.16, middle - 0.185),
            STACK_X + 0.14, max(contact_y + 0.16, middle + 0.185))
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
    box(top, "met1", -WELL_GAP, VSS_RAIL[0], 0, VSS_RAIL[1])

    # match lines step in the gap from the sense amplifier's tracks out to the array's, around the shield
    step = (-WELL_GAP + 0.3, -WELL_GAP + 0.6)
    for sense_track, track in ((SENSE_ML_TRACK, ML_TRACK), (SENSE_SML_TRACK, SML_TRACK)):
        box(top, "met3", -WELL_GAP, sense_track[0], step[1], sense_track[1])
        box(top, "met3", step[0], min(sense_track[0], track[0]), step[1], max(sense_track[1], track[1]))
        box(top, "met3", step[0], track[0], 0, track[1])

    # shield tied to VSS in the gap
    tie_x = -0.25
    box(top, "met3", step[1] + 0.3, SHIELD_TRACK[0], 0, SHIELD_TRACK[1])
    via1(top, tie_x, 0.17)
    box(top, "met2", tie_x - 0.15, 0.01, tie_x + 0.15, 3.185)
    via2(top, tie_x, (SHIELD_TRACK[0] + SHIELD_TRACK[1]) / 2)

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

SENSE_GRID = 0.005
SENSE_NDIFF = 0.66
SENSE_PDIFF = 2.29
SENSE_WELL = 1.95
SENSE_PGATE = 1.97
SENSE_NGATE = 1.395
SENSE_TAIL_BUS = 2.54
SENSE_ENB_VIA = 1.92
SENSE_ML_TRACK = (3.30, 3.60)
SENSE_SML_TRACK = (2.40, 2.70)
SENSE_XB, SENSE_XM, SENSE_F = 2.405, 1.36, 0.315
SENSE_TRACKS = {"enb": (1.755, 2.085), "SML": SENSE_SML_TRACK, "ML": SENSE_ML_TRACK,
                "ML over": (3.915, 4.245), "enb over": (3.915, 4.245),
                "ht1": (4.55, 4.85), "ht1 bias": (0.955, 1.285),
                "SML low": (0.15, 0.48)}


def sense_snap(value):
    return round(value / SENSE_GRID) * SENSE_GRID


def sense_box(cell, name, x1, y1, x2, y2):
    box(cell, name, sense_snap(min(x1, x2)), sense_snap(min(y1, y2)), sense_snap(max(x1, x2)), sense_snap(max(y1, y2)))


def sense_square(cell, name, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    sense_box(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)


def sense_strip(cell, x, y, width, length, gates, lvt=False, spacing=0.055):
    columns, centres = [], []
    column = x + 0.125
    for index in range(gates):
        columns.append(column)
        centres.append(column + 0.085 + spacing + length / 2)
        column += 0.17 + 2 * spacing + length
    columns.append(column)
    right = column + 0.125
    sense_box(cell, "diff", x, y, right, y + width)
    for centre in centres:
        sense_box(cell, "poly", centre - length / 2, y - 0.13, centre + length / 2, y + width + 0.13)
    count = max(1, int((width - 0.2 + 0.17 + 1e-6) / 0.34))
    span = count * 0.34 - 0.17
    first = sense_snap(y + (width - span) / 2)
    for column in columns:
        for index in range(count):
            sense_square(cell, "licon", column, first + 0.085 + index * 0.34, 0.085)
        sense_box(cell, "li", column - 0.085, first - 0.08, column + 0.085, first + span + 0.08)
    if lvt:
        sense_box(cell, "lvtn", x - 0.18, y - 0.18, right + 0.18, y + width + 0.18)
    return {"columns": columns, "gates": centres, "right": right, "low": first - 0.08, "high": first + span + 0.08}


def sense_contact(cell, x, y, pad_x=0.135, pad_y=0.135, li_x=0.085, li_y=0.165):
    sense_square(cell, "licon", x, y, 0.085)
    sense_square(cell, "poly", x, y, pad_x, pad_y)
    sense_square(cell, "li", x, y, li_x, li_y)


def sense_up(cell, x, y, level=1):
    sense_square(cell, "mcon", x, y, 0.085)
    sense_square(cell, "li", x, y, 0.085)
    sense_square(cell, "met1", x, y, 0.13, 0.16)
    if level >= 2:
        sense_square(cell, "via", x, y, 0.075)
        sense_square(cell, "met2", x, y, 0.13, 0.16)
    if level >= 3:
        sense_via2(cell, x, y)


def sense_via(cell, x, y):
    sense_square(cell, "via", x, y, 0.075)
    sense_square(cell, "met1", x, y, 0.13, 0.16)
    sense_square(cell, "met2", x, y, 0.13, 0.16)


def sense_via2(cell, x, y):
    sense_square(cell, "via2", x, y, 0.1)
    sense_square(cell, "met2", x, y, 0.14, 0.185)
    sense_square(cell, "met3", x, y, 0.165)


def sense_column(cell, strip, index, y1, y2):
    x = strip["columns"][index]
    sense_box(cell, "li", x - 0.085, y1, x + 0.085, y2)


def sense_track(cell, net, x1, x2):
    low, high = SENSE_TRACKS[net]
    sense_box(cell, "met3", x1, low, x2, high)


def sense_reset(cell):
    # ML and SML pull-downs under the ML charge switch, all three gated by enb
    pull = sense_strip(cell, -1.56, SENSE_NDIFF, 0.42, 0.15, 2)
    charge = sense_strip(cell, -1.56, SENSE_PDIFF, 0.84, 0.15, 1)
    gate = pull["gates"][0]
    sense_box(cell, "poly", gate - 0.075, SENSE_NDIFF + 0.42, gate + 0.075, SENSE_PDIFF)
    sense_box(cell, "poly", pull["gates"][0] - 0.075, 1.155, pull["gates"][1] + 0.075, 1.56)
    middle = pull["columns"][1]
    sense_contact(cell, middle, SENSE_NGATE, pad_x=0.165, pad_y=0.135)
    sense_up(cell, middle, SENSE_NGATE, 2)
    sense_box(cell, "met2", middle - 0.13, SENSE_NGATE, middle + 0.13, SENSE_ENB_VIA)
    sense_via2(cell, middle, SENSE_ENB_VIA)
    sense_column(cell, pull, 1, 0.13, 1.0)

    ml = pull["columns"][0]
    sense_up(cell, ml, 0.87, 2)
    sense_up(cell, ml, 2.71, 2)
    sense_box(cell, "met2", ml - 0.13, 0.71, ml + 0.13, 3.45)
    sense_via2(cell, ml, 3.45)
    sml = pull["columns"][2]
    sense_up(cell, sml, 0.87, 2)
    low = sum(SENSE_TRACKS["SML low"]) / 2
    sense_box(cell, "met2", sml - 0.13, low, sml + 0.13, 2.55)
    sense_via2(cell, sml, 2.55)
    sense_via2(cell, sml, low)

    source = charge["columns"][1]
    sense_column(cell, charge, 1, charge["high"] - 0.1, 4.135)
    sense_box(cell, "li", source - 0.085, 4.0, source + 0.085, 4.165)
    sense_up(cell, source, 4.08)
    return middle, source


def sense_comparator(cell, centre, side, lvt, width, input_track):
    # input pair A B B A, the inverting input B in the middle; the end drains are not on a rail,
    # so the dummies sit on diffusion islands of their own
    pair = sense_strip(cell, centre - 1.685, SENSE_PDIFF, width, 0.5, 4, lvt)
    for x in (centre - 2.985, centre + 1.955):
        dummy = sense_strip(cell, x, SENSE_PDIFF, width, 0.5, 1, lvt)
        outer = dummy["columns"][0] if x < centre else dummy["columns"][1]
        gate = dummy["gates"][0]
        for column in dummy["columns"]:
            sense_box(cell, "li", column - 0.085, dummy["high"] - 0.1, column + 0.085, 4.6)
        sense_box(cell, "poly", gate - 0.25, 1.835, gate + 0.25, SENSE_PDIFF)
        sense_contact(cell, gate, SENSE_PGATE, li_x=0.165, li_y=0.085)
        sense_box(cell, "li", outer - 0.085, SENSE_PGATE - 0.085, gate, SENSE_PGATE + 0.085)
        sense_box(cell, "li", outer - 0.085, SENSE_PGATE - 0.085, outer + 0.085, dummy["low"] + 0.1)

    # A gates on met1, up to the input track
    outer_gates = (pair["gates"][0], pair["gates"][3])
    for gate in outer_gates:
        sense_box(cell, "poly", gate - 0.25, 1.835, gate + 0.25, SENSE_PDIFF)
        sense_contact(cell, gate, SENSE_PGATE)
        sense_up(cell, gate, SENSE_PGATE)
    sense_box(cell, "met1", outer_gates[0] - 0.13, SENSE_PGATE - 0.16, outer_gates[1] + 0.13, SENSE_PGATE + 0.16)
    tap = outer_gates[1]
    sense_via(cell, tap, SENSE_PGATE)
    level = sum(input_track) / 2
    sense_box(cell, "met2", tap - 0.13, SENSE_PGATE - 0.16, tap + 0.13, level)
    sense_via2(cell, tap, level)

    # B gates on a poly bar, met1 to the reference strap
    sense_box(cell, "poly", centre - 0.64, 1.835, centre + 0.64, SENSE_PDIFF - 0.13)
    reference = centre + side * 0.39
    sense_contact(cell, reference, SENSE_PGATE)
    sense_box(cell, "li", reference - 0.085, 1.415, reference + 0.085, SENSE_PGATE)
    sense_up(cell, reference, 1.50)
    strap = centre + side * 3.4
    sense_box(cell, "met1", min(reference, strap) - 0.13, 1.34, max(reference, strap) + 0.13, 1.66)
    sense_via(cell, strap, 1.50)

    # loads A B B A under the pair, in 0.5 um fingers so they can be common-centroid as well
    load = sense_strip(cell, centre - 2.685, SENSE_NDIFF, 0.5, 1.0, 4, True)
    sense_box(cell, "poly", centre - 2.42, 1.28, centre + 2.42, 1.61)
    for index in (1, 3):
        sense_column(cell, load, index, 0.13, load["high"])
    for index, sign in ((0, -1), (4, 1)):
        sense_column(cell, load, index, load["high"] - 0.1, 1.64)
        sense_contact(cell, centre + sign * 1.92, 1.475)
        sense_box(cell, "li", centre + sign * 2.645, 1.31, centre + sign * 1.475, 1.64)
        sense_box(cell, "li", centre + sign * 1.645, 1.31, centre + sign * 1.475, pair["low"] + 0.1)
    sense_box(cell, "li", centre - 0.085, load["high"] - 0.1, centre + 0.085, pair["low"] + 0.1)
    for x in (centre - 4.485, centre + 2.955):
        dummy = sense_strip(cell, x, SENSE_NDIFF, 0.5, 1.0, 1, True)
        outer = dummy["columns"][0] if x < centre else dummy["columns"][1]
        gate = dummy["gates"][0]
        for index in (0, 1):
            sense_column(cell, dummy, index, 0.13, dummy["high"])
        sense_box(cell, "poly", gate - 0.5, SENSE_NDIFF + 0.5, gate + 0.5, 1.61)
        sense_contact(cell, gate, 1.475, pad_x=0.165, pad_y=0.135, li_x=0.165, li_y=0.085)
        sense_box(cell, "li", min(outer, gate) - 0.085, 1.39, max(outer, gate) + 0.085, 1.56)
        sense_column(cell, dummy, 0 if x < centre else 1, dummy["low"], 1.56)

    # output to its track
    sense_up(cell, centre, 0.91)

    # tail switch
    switch_x = centre - 4.3 if side > 0 else centre + 3.62
    switch = sense_strip(cell, switch_x, SENSE_PDIFF, 0.42, 0.15, 1)
    gate = switch["gates"][0]
    sense_box(cell, "poly", gate - 0.075, 1.835, gate + 0.075, SENSE_PDIFF)
    sense_contact(cell, gate, SENSE_PGATE, pad_x=0.165, pad_y=0.135)
    sense_up(cell, gate, SENSE_PGATE, 2)
    sense_via2(cell, gate, SENSE_ENB_VIA)
    tail, feed = (switch["columns"][1], switch["columns"][0]) if side > 0 else (switch["columns"][0], switch["columns"][1])
    for x in (tail, centre - 0.78, centre + 0.78):
        sense_up(cell, x, SENSE_TAIL_BUS)
    sense_box(cell, "met1", min(tail, centre - 0.78) - 0.13, SENSE_TAIL_BUS - 0.13,
              max(tail, centre + 0.78) + 0.13, SENSE_TAIL_BUS + 0.13)
    sense_up(cell, feed, SENSE_TAIL_BUS)
    return {"strap": strap, "feed": feed, "input": tap, "switch": gate}


def sense_bias(cell, x):
    # BIAS mirror strip: units of two fingers around a drain, charger C, hit tail H, miss tail M,
    # placed H C M H C H M C H so that each device has its centroid in the middle, one dummy at each end
    order = "HCMHCHMCH"
    strip = sense_strip(cell, x, SENSE_PDIFF, 2.0, 0.35, 2 * len(order) + 2, True)
    columns, gates = strip["columns"], strip["gates"]
    levels = {"M": 2.54, "H": 3.2, "C": 3.9}
    drains = {"M": [], "H": [], "C": []}
    for index, unit in enumerate(order):
        drains[unit].append(columns[2 + 2 * index])
    for index, column in enumerate(columns):
        if index in (0, 1, len(columns) - 2, len(columns) - 1) or index % 2 == 1:
            sense_box(cell, "li", column - 0.085, strip["high"] - 0.1, column + 0.085, 4.6)
    for unit, xs in drains.items():
        for column in xs:
            sense_up(cell, column, levels[unit])
    for index, gate in enumerate(gates):
        sense_box(cell, "poly", gate - 0.175, 1.835, gate + 0.175, SENSE_PDIFF)
        if index in (0, len(gates) - 1):
            sense_contact(cell, gate, SENSE_PGATE, li_x=0.165, li_y=0.085)
        else:
            sense_contact(cell, gate, SENSE_PGATE)
    sense_box(cell, "li", gates[1] - 0.165, SENSE_PGATE - 0.085, gates[-2] + 0.165, SENSE_PGATE + 0.085)
    for gate, column in ((gates[0], columns[0]), (gates[-1], columns[-1])):
        sense_box(cell, "li", min(gate, column) - 0.085, SENSE_PGATE - 0.085, max(gate, column) + 0.085,
                  SENSE_PGATE + 0.085)
        sense_box(cell, "li", column - 0.085, SENSE_PGATE - 0.085, column + 0.085, strip["low"] + 0.1)
    bias = gates[9]
    sense_up(cell, bias, SENSE_PGATE, 2)
    supply = gates[11]
    return strip, drains, levels, bias, supply


def sense_strap(cell, pins, name, x, half=0.15):
    sense_box(cell, "met2", x - half, 0.0, x + half, ROW_HEIGHT)
    pins[name] = ("met2", db.DBox(sense_snap(x - half), 0.0, sense_snap(x + half), ROW_HEIGHT))


def sense_rails(cell, left):
    sense_box(cell, "met1", left, VSS_RAIL[0], 0.0, VSS_RAIL[1])
    sense_box(cell, "tap", left + 0.3, 0.135, -0.45, 0.39)
    sense_box(cell, "li", left + 0.3, 0.13, -0.45, 0.39)
    sense_box(cell, "met1", left, VDD_RAIL[0], -0.3, VDD_RAIL[1])
    sense_box(cell, "tap", left + 0.3, 4.56, -0.5, 4.82)
    sense_box(cell, "li", left + 0.3, 4.56, -0.5, 4.90)
    x = left + 0.55
    while x < -0.65:
        sense_square(cell, "licon", x, 0.26, 0.085)
        sense_square(cell, "licon", x, 4.69, 0.085)
        sense_square(cell, "mcon", x + 0.25, 0.215, 0.085)
        sense_square(cell, "mcon", x + 0.25, 4.785, 0.085)
        x += 0.5
    sense_box(cell, "nwell", left, SENSE_WELL, -0.3, ROW_HEIGHT)
    sense_box(cell, "psdm", left, 0.0, 0.0, 0.525)
    sense_box(cell, "nsdm", left, 0.525, 0.0, SENSE_WELL)
    sense_box(cell, "psdm", left, SENSE_WELL, 0.0, 4.435)
    sense_box(cell, "nsdm", left, 4.435, 0.0, ROW_HEIGHT)
    sense_box(cell, "boundary", left, 0.0, 0.0, ROW_HEIGHT)


def sense_merge(cell, name, gap):
    # close the gaps between the per-contact shapes of one layer
    index = layer(cell.layout(), name)
    grow = int(round(gap / 2 / cell.layout().dbu))
    region = db.Region(cell.shapes(index)).merged().sized(grow).sized(-grow)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def sense_line(cell, x, y1, y2, half=0.075):
    sense_box(cell, "poly", x - half, y1, x + half, y2)


def sense_stack(cell, x, y, level, contact=True):
    if contact:
        sense_up(cell, x, y)
    sense_via(cell, x, y)
    sense_box(cell, "met2", x - 0.13, min(y, level) - 0.16, x + 0.13, max(y, level) + 0.16)
    sense_via2(cell, x, level)


def sense_via_wide(cell, x, y):
    sense_square(cell, "via", x, y, 0.075)
    sense_square(cell, "met1", x, y, 0.16, 0.13)
    sense_square(cell, "met2", x, y, 0.16, 0.13)


def sense_set(cell, centre, direction, drain_level, lock_level):
    # clear, set and lockout in the n-channel row beside the comparator output, which reaches them on met1;
    # the rows of met1 are 0.645 for the risers, 1.03 for bs and 1.42 for the gate contacts
    near = centre + direction * 4.885
    x = near if direction > 0 else near - 0.86
    clear = sense_strip(cell, x, SENSE_NDIFF, 0.42, 0.15, 1)
    gate = clear["gates"][0]
    drain, source = (clear["columns"][1], clear["columns"][0]) if direction > 0 else clear["columns"]
    sense_box(cell, "li", source - 0.085, 0.13, source + 0.085, clear["high"])
    sense_line(cell, gate, SENSE_NDIFF + 0.42, 1.56)
    sense_contact(cell, gate, SENSE_NGATE, pad_x=0.165, pad_y=0.135)
    stack = gate - direction * 0.5
    sense_box(cell, "li", gate, SENSE_NGATE - 0.085, gate - direction * 0.6, SENSE_NGATE + 0.085)
    sense_up(cell, stack, SENSE_NGATE, 2)
    # enb steps here from its own track up over the decision logic
    over = sum(SENSE_TRACKS["enb over"]) / 2
    sense_box(cell, "met2", stack - 0.13, SENSE_NGATE, stack + 0.13, over)
    sense_via2(cell, stack, SENSE_ENB_VIA)
    sense_via2(cell, stack, over)

    # output to the clear drain and on to the set gates
    sense_up(cell, drain, 0.91)
    sense_box(cell, "met1", centre, 0.84, drain, 0.98)
    sense_box(cell, "met1", drain - 0.07, 0.84, drain + 0.07, 1.4)

    def pair(x, lvt):
        strip = sense_strip(cell, x, SENSE_NDIFF, 0.42, 0.15, 2, lvt)
        outer, middle, last = strip["columns"]
        first_gate, second_gate = strip["gates"]
        sense_box(cell, "poly", first_gate - 0.075, 1.2, second_gate + 0.075, 1.57)
        sense_contact(cell, middle, 1.42, li_x=0.165, li_y=0.085)
        sense_column(cell, strip, 1, strip["low"], 1.145)
        sense_square(cell, "mcon", middle, 1.03, 0.085)
        sense_square(cell, "mcon", middle, 1.42, 0.085)
        for column in (outer, last):
            sense_column(cell, strip, 0 if column == outer else 2, 0.56, strip["high"])
            sense_square(cell, "mcon", column, 0.645, 0.085)
            sense_via_wide(cell, column, 0.645)
        return outer, middle, last

    # set device, two fingers around bs
    a = x + 1.13 if direction > 0 else x - 1.38
    outer, set_middle, last = pair(a, True)
    drains = (outer, last)
    for column in (outer, last):
        sense_box(cell, "met2", column - 0.13, 0.645, column + 0.13, drain_level)
        sense_via2(cell, column, drain_level)
    sense_box(cell, "met1", min(drain, set_middle) - 0.145, 1.305, max(drain, set_middle) + 0.145, 1.535)

    # lockout, two fingers around bs, its outer columns on the foot
    b = a + direction * 1.38
    outer, lock_middle, last = pair(b, False)
    for column in (outer, last):
        sense_box(cell, "met2", column - 0.16, SENSE_F, column + 0.16, 0.645)
        sense_via2(cell, column, SENSE_F)
    sense_via_wide(cell, lock_middle, 1.42)
    sense_box(cell, "met2", lock_middle - 0.13, 1.42, lock_middle + 0.13, lock_level)
    sense_via2(cell, lock_middle, lock_level)
    sense_box(cell, "met1", min(set_middle, lock_middle) - 0.145, 0.915, max(set_middle, lock_middle) + 0.145, 1.145)
    return {SENSE_F: (outer, last), drain_level: drains, lock_level: (lock_middle,), "clear": stack}


def sense_enable(cell, x, search, xm, xb):
    # p-channel devices as pairs of 0.42 um fingers, the n-channel stack as two mirrored halves of
    # 0.63 um fingers, on six gate lines SEARCH xm xb xb xm SEARCH
    stack = sense_strip(cell, x, SENSE_NDIFF, 0.63, 0.15, 6)
    sense_strip(cell, x, SENSE_PDIFF, 0.42, 0.15, 6)
    columns, gates = stack["columns"], stack["gates"]
    for gate in gates:
        sense_line(cell, gate, SENSE_NDIFF + 0.63, SENSE_PDIFF)

    # outer lines joined over the p-channel row, inner xm lines inside them, xb lines on a bar
    for index, top in ((0, 3.56), (5, 3.56), (1, 3.2), (4, 3.2)):
        sense_line(cell, gates[index], SENSE_PDIFF + 0.42, top)
    sense_box(cell, "poly", gates[0] - 0.075, 3.41, gates[5] + 0.075, 3.56)
    sense_box(cell, "poly", gates[1] - 0.075, 3.05, gates[4] + 0.075, 3.2)
    sense_box(cell, "poly", gates[2] - 0.075, 1.465, gates[3] + 0.075, 1.735)

    # gate contacts: SEARCH and xb above the n-channel row, xm below the p-channel row
    sense_contact(cell, gates[0], 1.6, pad_y=0.165, li_x=0.165, li_y=0.085)
    sense_up(cell, gates[0], 1.6)
    sense_box(cell, "met1", search, SENSE_NGATE - 0.115, gates[0] + 0.13, SENSE_NGATE + 0.115)
    sense_box(cell, "met1", gates[0] - 0.13, SENSE_NGATE - 0.115, gates[0] + 0.13, 1.76)
    sense_contact(cell, columns[3], 1.6, li_x=0.165, li_y=0.085)
    sense_stack(cell, columns[3], 1.6, xb)
    sense_contact(cell, gates[4], SENSE_PGATE, pad_y=0.165, li_x=0.165, li_y=0.085)
    sense_stack(cell, gates[4], SENSE_PGATE, xm)

    # stack nodes en1 and en2 on met1 across the VSS column
    for index in (1, 2, 4, 5):
        sense_column(cell, stack, index, 0.715, 1.255)
    sense_column(cell, stack, 3, 0.13, stack["high"])
    for level, pair in ((0.8, (1, 5)), (1.17, (2, 4))):
        for index in pair:
            sense_square(cell, "mcon", columns[index], level, 0.085)
        sense_box(cell, "met1", columns[pair[0]] - 0.145, level - 0.115, columns[pair[1]] + 0.145, level + 0.115)

    # enb on both rows, VDD columns to the rail
    for index in (0, 6):
        sense_up(cell, columns[index], 0.8, 2)
        sense_up(cell, columns[index], 2.5, 2)
        sense_box(cell, "met2", columns[index] - 0.13, 0.8, columns[index] + 0.13, 2.5)
    for index in (2, 4):
        sense_up(cell, columns[index], 2.5)
    sense_box(cell, "met1", columns[0], 2.37, columns[6], 2.63)
    over = sum(SENSE_TRACKS["enb over"]) / 2
    sense_box(cell, "met2", columns[0] - 0.13, 2.5, columns[0] + 0.13, over)
    sense_via2(cell, columns[0], over)
    for index in (1, 3, 5):
        sense_box(cell, "li", columns[index] - 0.085, 2.6, columns[index] + 0.085, 4.6)
    return {"enb": columns[0], "xm": gates[4], "xb": columns[3], "right": stack["right"]}


def sense_keeper(cell, x, drain_side, level, gate):
    keep = sense_strip(cell, x, SENSE_PDIFF, 0.42, 4.0, 1)
    drain, supply = keep["columns"] if drain_side < 0 else keep["columns"][::-1]
    if level > SENSE_PDIFF:
        sense_box(cell, "li", drain - 0.085, 2.6, drain + 0.085, level + 0.085)
        sense_up(cell, drain, level, 3)
    else:
        sense_stack(cell, drain, 2.55, level)
    sense_box(cell, "li", supply - 0.085, 2.6, supply + 0.085, 4.6)
    gate_x = x + gate
    sense_box(cell, "poly", gate_x - 0.165, 1.805, gate_x + 0.165, SENSE_PDIFF)
    sense_contact(cell, gate_x, SENSE_PGATE, pad_x=0.165, pad_y=0.135)
    sense_up(cell, gate_x, SENSE_PGATE, 2)
    sense_box(cell, "met2", gate_x - 0.13, SENSE_PGATE, gate_x + 0.13, 3.0)
    sense_via(cell, gate_x, 3.0)
    return gate_x


def sense_logic(cell, left, pins):
    xm, xb, f = SENSE_XM, SENSE_XB, SENSE_F
    nmos_top = SENSE_NDIFF + 0.42
    x2 = left + 0.46
    x5 = x2 + 1.45
    x4 = x5 + 1.65
    x3 = x4 + 1.5
    x1 = x3 + 1.1
    right = x1 + 2.83

    # MATCHB inverter, its input contact moved off the gate line so the output can pass on li
    for y, width in ((SENSE_NDIFF, 0.42), (SENSE_PDIFF, 0.84)):
        sense_strip(cell, x2, y, width, 0.15, 1)
    sense_line(cell, x2 + 0.34, nmos_top, SENSE_PDIFF)
    sense_box(cell, "poly", x2 + 0.265, 1.685, x2 + 0.6, 1.955)
    sense_contact(cell, x2 + 0.6, 1.82, pad_x=0.165, pad_y=0.135)
    sense_stack(cell, x2 + 0.6, 1.82, xb)
    sense_box(cell, "li", x2 + 0.04, 0.705, x2 + 0.21, 3.085)
    sense_box(cell, "li", x2 + 0.47, 0.13, x2 + 0.64, 1.0)
    sense_box(cell, "li", x2 + 0.47, 2.8, x2 + 0.64, 4.6)
    sense_up(cell, x2 + 0.125, 3.0)
    pins["MATCHB"] = ("met1", db.DBox(sense_snap(x2 - 0.005), 2.87, sense_snap(x2 + 0.255), 3.13))

    # keepers over the set stacks, long so that the decision rail overpowers them; each gate contact sits
    # between the clear and set risers of the stack below
    xb_gate = sense_keeper(cell, x2 - 4.88, 1, xb, 1.305)
    xm_gate = sense_keeper(cell, right + 0.35, -1, xm, 3.13)

    # holds, their gates contacted over the p-channel row on the MATCHB and MATCH lines
    hold = sense_strip(cell, x5, SENSE_NDIFF, 0.42, 0.15, 2)
    gate_b, gate_m = hold["gates"]
    sense_line(cell, gate_b, nmos_top, 3.165)
    sense_line(cell, gate_m, nmos_top, 2.665)
    sense_contact(cell, gate_b, 3.0, pad_y=0.165)
    sense_up(cell, gate_b, 3.0)
    sense_contact(cell, gate_m, 2.5, pad_y=0.165)
    sense_up(cell, gate_m, 2.5)
    sense_box(cell, "npc", gate_b - 0.185, 2.0, gate_m + 0.185, 3.185)
    sense_box(cell, "met1", xb_gate - 0.13, 2.87, gate_b + 0.13, 3.13)
    sense_box(cell, "met1", gate_m - 0.13, 2.34, gate_m + 0.13, 3.13)
    sense_box(cell, "met1", gate_m - 0.13, 2.87, xm_gate + 0.13, 3.13)
    held_b, shared, held_m = hold["columns"]
    sense_up(cell, held_b, 0.87)
    sense_box(cell, "met1", x5 - 0.35 - 0.13, 0.71, held_b + 0.13, 1.03)
    sense_stack(cell, x5 - 0.35, 0.87, xb, False)
    sense_up(cell, shared, 0.87, 2)
    sense_stack(cell, shared, 0.87, f)
    sense_up(cell, held_m, 0.87)
    sense_box(cell, "met1", held_m - 0.13, 0.71, x5 + 1.3 + 0.13, 1.03)
    sense_stack(cell, x5 + 1.3, 0.87, xm, False)

    # precharge devices over the two fingers of the f pull-down, all four on SEARCH
    for y in (SENSE_NDIFF, SENSE_PDIFF):
        sense_strip(cell, x4, y, 0.42, 0.15, 2)
    for gate in (x4 + 0.34, x4 + 0.77):
        sense_line(cell, gate, nmos_top, SENSE_PDIFF)
    sense_box(cell, "poly", x4 + 0.265, 1.26, x4 + 0.845, 1.53)
    search = x4 + 0.555
    sense_contact(cell, search, SENSE_NGATE)
    sense_up(cell, search, SENSE_NGATE, 2)
    sense_box(cell, "li", x4 + 0.04, 2.6, x4 + 0.21, xb + 0.085)
    sense_up(cell, x4 + 0.125, xb, 3)
    sense_box(cell, "li", x4 + 0.47, 2.6, x4 + 0.64, 4.6)
    sense_up(cell, x4 + 0.985, 2.55)
    sense_box(cell, "li", x4 + 0.47, 0.13, x4 + 0.64, 1.0)
    sense_up(cell, x4 + 0.125, 0.87, 2)
    sense_up(cell, x4 + 0.985, 0.87)
    sense_box(cell, "met1", x4 + 0.125, 0.71, x4 + 0.985, 1.03)
    sense_stack(cell, x4 + 0.125, 0.87, f)

    # MATCH inverter, mirror of the MATCHB one
    for y, width in ((SENSE_NDIFF, 0.42), (SENSE_PDIFF, 0.84)):
        sense_strip(cell, x3, y, width, 0.15, 1)
    sense_line(cell, x3 + 0.34, nmos_top, SENSE_PDIFF)
    sense_box(cell, "poly", x3 + 0.08, 1.685, x3 + 0.415, 1.955)
    sense_contact(cell, x3 + 0.08, 1.82, pad_x=0.165, pad_y=0.135)
    sense_stack(cell, x3 + 0.08, 1.82, xm)
    # the precharge drain joins this riser on met1, clear of the SEARCH strap
    sense_box(cell, "met1", x4 + 0.985 - 0.13, 2.39, x3 + 0.08 + 0.13, 2.71)
    sense_box(cell, "met1", x3 + 0.08 - 0.13, 1.82, x3 + 0.08 + 0.13, 2.71)
    sense_box(cell, "li", x3 + 0.47, 0.705, x3 + 0.64, 3.085)
    sense_box(cell, "li", x3 + 0.04, 0.13, x3 + 0.21, 1.0)
    sense_box(cell, "li", x3 + 0.04, 2.8, x3 + 0.21, 4.6)
    sense_up(cell, x3 + 0.555, 3.0)
    pins["MATCH"] = ("met1", db.DBox(sense_snap(x3 + 0.425), 2.87, sense_snap(x3 + 0.685), 3.13))

    enable = sense_enable(cell, x1, search, xm, xb)

    sense_box(cell, "met3", x5 + 0.405 - 0.165, f - 0.165, x4 + 0.985 + 0.165, f + 0.165)
    sense_box(cell, "met3", x5 + 1.3 - 0.165, xm - 0.165, enable["xm"] + 0.165, xm + 0.165)
    sense_box(cell, "met3", x2 + 0.6 - 0.165, xb - 0.165, enable["xb"] + 0.165, xb + 0.165)
    sense_strap(cell, pins, "SEARCH", search, 0.13)


def draw_sense(layout):
    # from the right edge: reset and charge switch, BIAS strip, miss comparator, decision logic, hit comparator;
    # the decision nodes and the foot then stay between the two set stacks
    cell = layout.create_cell("ml_sense_layout")
    pins = {}
    bias_x = -14.85
    miss_centre = bias_x - 4.65
    logic_left = miss_centre - 8.505 - 0.5 - 8.99
    hit_centre = logic_left + 0.46 - 0.5 - 8.505
    left = sense_snap(hit_centre - 5.05)

    enb_gate, charge_source = sense_reset(cell)
    _, drains, levels, bias, supply = sense_bias(cell, bias_x)
    miss = sense_comparator(cell, miss_centre, -1, False, 1.0, SENSE_TRACKS["SML low"])
    miss_set = sense_set(cell, miss_centre, -1, SENSE_XB, SENSE_XM)
    sense_logic(cell, logic_left, pins)
    hit = sense_comparator(cell, hit_centre, 1, True, 2.0, SENSE_ML_TRACK)
    hit_set = sense_set(cell, hit_centre, 1, SENSE_XM, SENSE_XB)

    # BIAS mirror drains: charger on met1 to the charge switch, miss tail to its switch on the left
    for unit, xs in drains.items():
        sense_box(cell, "met1", min(xs) - 0.13, levels[unit] - 0.13, max(xs) + 0.13, levels[unit] + 0.13)
    sense_box(cell, "met1", max(drains["C"]), levels["C"] - 0.13, charge_source + 0.13, levels["C"] + 0.13)
    sense_box(cell, "met1", miss["feed"] - 0.13, levels["M"] - 0.13, min(drains["M"]) + 0.13, levels["M"] + 0.13)

    # hit tail on the top track over the decision logic, on a low track over the BIAS strip
    hit_tail = min(drains["H"])
    upper = sum(SENSE_TRACKS["ht1"]) / 2
    lower = sum(SENSE_TRACKS["ht1 bias"]) / 2
    sense_via(cell, hit_tail, levels["H"])
    sense_stack(cell, hit_tail, levels["H"], lower, False)
    turn = hit_centre - 4.7
    sense_box(cell, "met1", turn - 0.13, SENSE_TAIL_BUS - 0.13, hit["feed"] + 0.13, SENSE_TAIL_BUS + 0.13)
    sense_stack(cell, turn, SENSE_TAIL_BUS, upper, False)
    step = miss_centre - 2.0
    sense_via2(cell, step, upper)
    sense_box(cell, "met2", step - 0.13, lower, step + 0.13, upper)
    sense_via2(cell, step, lower)
    sense_track(cell, "ht1", turn - 0.165, step + 0.165)
    sense_track(cell, "ht1 bias", step - 0.165, hit_tail + 0.165)

    # ML rises over the BIAS strip and the miss comparator, SML drops to the bottom track there
    rise, fall, pull_sml = -1.435, miss_centre, -0.575
    low, high = SENSE_ML_TRACK[0], SENSE_TRACKS["ML over"][1]
    sense_track(cell, "ML", hit["input"] - 0.165, fall + 0.165)
    sense_box(cell, "met3", fall - 0.165, low, fall + 0.165, high)
    sense_track(cell, "ML over", fall - 0.165, rise + 0.165)
    sense_box(cell, "met3", rise - 0.165, low, rise + 0.165, high)
    sense_track(cell, "ML", rise - 0.165, 0.0)
    sense_track(cell, "SML low", miss["input"] - 0.165, pull_sml + 0.165)
    sense_track(cell, "SML", pull_sml - 0.375, 0.0)
    sense_track(cell, "enb", hit["switch"] - 0.165, hit_set["clear"] + 0.165)
    sense_track(cell, "enb over", hit_set["clear"] - 0.165, miss_set["clear"] + 0.165)
    sense_track(cell, "enb", miss_set["clear"] - 0.165, enb_gate + 0.165)

    # decision nodes and the foot between the two set stacks
    for level, ends in ((SENSE_F, (hit_set[SENSE_F], miss_set[SENSE_F])),
                        (SENSE_XM, (hit_set[SENSE_XM], miss_set[SENSE_XM])),
                        (SENSE_XB, (hit_set[SENSE_XB], miss_set[SENSE_XB]))):
        sense_box(cell, "met3", min(ends[0]) - 0.165, level - 0.165, max(ends[1]) + 0.165, level + 0.165)

    sense_rails(cell, left)
    sense_strap(cell, pins, "VHIT", hit["strap"])
    sense_strap(cell, pins, "VMISS", miss["strap"])
    sense_strap(cell, pins, "BIAS", bias)
    sense_strap(cell, pins, "VDD", supply)
    sense_via(cell, supply, 4.83)
    # one nitride cut over all gate contacts, which sit in the band between the two rows
    sense_box(cell, "npc", left + 0.3, 1.21, -0.45, 2.155)
    sense_merge(cell, "lvtn", 0.4)
    pins["ML"] = ("met3", db.DBox(-0.4, SENSE_ML_TRACK[0], 0.0, SENSE_ML_TRACK[1]))
    pins["SML"] = ("met3", db.DBox(-0.4, SENSE_SML_TRACK[0], 0.0, SENSE_SML_TRACK[1]))
    pins["VSS"] = ("met1", db.DBox(-0.4, VSS_RAIL[0], 0.0, VSS_RAIL[1]))
    return cell, pins


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cam_row.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw_row(layout)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main()
