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
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "lvtn": (125, 44), "boundary": (235, 4),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
    "met4.label": (71, 5),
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

# Drawn from the left edge with x growing towards the array and moved left of the well gap at the end.
# From the left: the VMISS copy resistor under its capacitor, the charger, the trigger and enable, the latch,
# the output inverters and the match line pull-downs next to the gap.
SENSE_GRID = 0.005
SENSE_ML_TRACK = ML_TRACK
SENSE_SML_TRACK = SML_TRACK

# device sizes
SWITCH_W = 1.0
CHARGER_FINGERS, TIMER_FINGERS, CHARGE_FINGER_W, CHARGE_L = 5, 1, 3.0, 0.35
TRIP_L = 0.5
INPUT_W, INPUT_L = 1.0, 0.5
TAIL_W = 1.68
CROSS_P_W, PRECHARGE_W = 0.84, 0.42
FOOT_W = 0.84
ENABLE_P_W = 0.84
RAIL_P_W = 0.84
N_W = 0.42
P_W = 0.42
COPY_RES_L = 14.0
COPY_CAP = 3.8

# rows: n-channel diffusion from NDIFF, p-channel diffusion from PDIFF, gate contacts in the band between
NDIFF, PDIFF, WELL = 0.66, 2.29, 1.95
# met1 tracks: n contacts, n gates, p gates, p contacts and spare tracks above them
TRACK_N, TRACK_NG, TRACK_PG = 0.87, 1.395, 1.97
TRACK_P1, TRACK_P2, TRACK_P3, TRACK_P4, TRACK_P5 = 2.55, 3.0, 3.45, 3.9, 4.35
BUS_Y = (SML_TRACK[0] + SML_TRACK[1]) / 2
ML_Y = (ML_TRACK[0] + ML_TRACK[1]) / 2
SHIELD_Y = (SHIELD_TRACK[0] + SHIELD_TRACK[1]) / 2
# met3 buses below SML, enb on met4 above ML
TRG_BUS, SEARCH_BUS, ENB_BUS = 0.8, 1.45, 4.5
# db's run on past its drop, for da's capacitance
DB_STUB = 1.8


def sense_snap(value):
    return round(value / SENSE_GRID) * SENSE_GRID


def sense_box(cell, name, x1, y1, x2, y2):
    box(cell, name, sense_snap(min(x1, x2)), sense_snap(min(y1, y2)), sense_snap(max(x1, x2)), sense_snap(max(y1, y2)))


def sense_square(cell, name, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    sense_box(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)


def sense_strip(cell, x, y, gates, lvt=(), wide=(), open_columns=(), gaps=None):
    # gates are (length, width); a wide column keeps 0.25 to the wider gate, or to both, for a width step or
    # an lvt edge, and gaps gives a column's space between its two gates, whole or as (before, after)
    gaps = gaps or {}

    def half(index, side):
        # side 0 faces the gate before the column, side 1 the gate after it
        if index in gaps:
            return gaps[index][side] if isinstance(gaps[index], tuple) else gaps[index] / 2
        if index not in wide:
            return 0.165
        near = gates[index - 1 + side][1]
        far = gates[index - side][1] if 0 <= index - side < len(gates) else near
        return 0.25 if near >= far else 0.165

    columns, centres = [x + 0.125], []
    for index, (length, width) in enumerate(gates):
        left = columns[-1] + half(index, 1)
        centres.append(left + length / 2)
        columns.append(left + length + half(index + 1, 0))
    for index, (length, width) in enumerate(gates):
        x1 = columns[index] - (0.125 if index == 0 else 0)
        x2 = columns[index + 1] + (0.125 if index == len(gates) - 1 else 0)
        sense_box(cell, "diff", x1, y, x2, y + width)
        sense_box(cell, "poly", centres[index] - length / 2, y - 0.13, centres[index] + length / 2, y + width + 0.13)
        if index in lvt:
            sense_box(cell, "lvtn", centres[index] - length / 2 - 0.18, y - 0.18, centres[index] + length / 2 + 0.18,
                      y + width + 0.18)
    spans = []
    for index, column in enumerate(columns):
        widths = [gates[i][1] for i in (index - 1, index) if 0 <= i < len(gates)]
        height = min(widths)
        count = max(1, int((height - 0.2 + 0.17 + 1e-6) / 0.34))
        span = count * 0.34 - 0.17
        first = sense_snap(y + (height - span) / 2)
        spans.append((first - 0.08, first + span + 0.08))
        if index in open_columns:
            continue
        for row in range(count):
            sense_square(cell, "licon", column, first + 0.085 + row * 0.34, 0.085)
        sense_box(cell, "li", column - 0.085, first - 0.08, column + 0.085, first + span + 0.08)
    return {"columns": columns, "gates": centres, "spans": spans, "y": y, "lengths": [g[0] for g in gates],
            "widths": [g[1] for g in gates]}


def sense_pad(cell, x, y, length=0.15):
    sense_square(cell, "licon", x, y, 0.085)
    sense_square(cell, "poly", x, y, max(length / 2, 0.135), 0.165)
    sense_square(cell, "li", x, y, 0.085, 0.165)
    sense_square(cell, "npc", x, y, 0.185)


def sense_gate(cell, strip, index, pin=True):
    # n gates are contacted on the n gate track above their row, p gates on the p gate track below theirs
    x, length = strip["gates"][index], strip["lengths"][index]
    if strip["y"] < WELL:
        y = TRACK_NG
        sense_box(cell, "poly", x - length / 2, strip["y"] + strip["widths"][index], x + length / 2, y)
    else:
        y = TRACK_PG
        sense_box(cell, "poly", x - length / 2, y, x + length / 2, strip["y"])
    sense_pad(cell, x, y, length)
    if pin:
        sense_pin(cell, x, y)
    return x


def sense_pin(cell, x, y):
    sense_square(cell, "mcon", x, y, 0.085)
    sense_square(cell, "met1", x, y, 0.13, 0.16)


def sense_contact(cell, strip, index, y):
    # a diffusion contact onto a track, its li stretched to the track
    x = strip["columns"][index]
    low, high = strip["spans"][index]
    sense_box(cell, "li", x - 0.085, min(low, y - 0.085), x + 0.085, max(high, y + 0.085))
    sense_pin(cell, x, y)
    return x


def sense_rail(cell, strip, index):
    # a supply column to its rail on li
    x = strip["columns"][index]
    low, high = strip["spans"][index]
    if strip["y"] < WELL:
        sense_box(cell, "li", x - 0.085, 0.13, x + 0.085, high)
    else:
        sense_box(cell, "li", x - 0.085, low, x + 0.085, 4.6)


def sense_run(cell, y, x1, x2):
    sense_box(cell, "met1", min(x1, x2) - 0.13, y - 0.1, max(x1, x2) + 0.13, y + 0.1)


def sense_via(cell, x, y):
    sense_square(cell, "via", x, y, 0.075)
    sense_square(cell, "met1", x, y, 0.13, 0.16)
    sense_square(cell, "met2", x, y, 0.13, 0.16)


def sense_jump(cell, x, y1, y2):
    sense_via(cell, x, y1)
    sense_via(cell, x, y2)
    sense_box(cell, "met2", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))
    if abs(y2 - y1) < 0.5:
        sense_box(cell, "met1", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))


def sense_via2(cell, x, y):
    sense_square(cell, "via2", x, y, 0.1)
    sense_square(cell, "met2", x, y, 0.14, 0.185)
    sense_square(cell, "met3", x, y, 0.165)


def sense_via3(cell, x, y, shape="flat"):
    # the met3 pad needs 0.24 um2: tall keeps it narrow beside the capacitor, flat and thin keep it clear of
    # the buses above and below
    sense_square(cell, "via3", x, y, 0.1)
    if shape == "tall":
        sense_box(cell, "met3", x - 0.16, y - 0.4, x + 0.19, y + 0.4)
    elif shape == "thin":
        sense_square(cell, "met3", x, y, 0.36, 0.17)
    else:
        sense_square(cell, "met3", x, y, 0.3, 0.2)
    sense_square(cell, "met4", x, y, 0.2)


def sense_drop(cell, x, y, bus_y, layer=3, shape="flat"):
    # from a met1 pin up to a met3 bus, or through it to met4
    sense_via(cell, x, y)
    sense_box(cell, "met2", x - 0.13, min(y, bus_y) - 0.16, x + 0.13, max(y, bus_y) + 0.16)
    sense_via2(cell, x, bus_y)
    sense_box(cell, "met2", x - 0.14, min(y, bus_y), x + 0.14, max(y, bus_y))
    if layer == 4:
        sense_via3(cell, x, bus_y, shape)


def sense_strap(cell, pins, name, x, half=0.15):
    sense_box(cell, "met2", x - half, 0.0, x + half, ROW_HEIGHT)
    pins[name] = ("met2", db.DBox(sense_snap(x - half), 0.0, sense_snap(x + half), ROW_HEIGHT))


def sense_taps(cell, x1, x2, top):
    # substrate or well ties under the VSS or the VDD rail
    if top:
        sense_box(cell, "tap", x1, 4.56, x2, 4.82)
        sense_box(cell, "li", x1, 4.56, x2, 4.90)
    else:
        sense_box(cell, "tap", x1, 0.135, x2, 0.39)
        sense_box(cell, "li", x1, 0.13, x2, 0.39)
    x = x1 + 0.25
    while x < x2 - 0.2:
        sense_square(cell, "licon", x, 4.69 if top else 0.26, 0.085)
        sense_square(cell, "mcon", x, 4.785 if top else 0.215, 0.085)
        x += 0.5


def sense_merge(cell, name, gap):
    # close the gaps between the per-device shapes of one layer
    index = layer(cell.layout(), name)
    grow = int(round(gap / 2 / cell.layout().dbu))
    region = db.Region(cell.shapes(index)).merged().sized(grow).sized(-grow)
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


# copy resistor and capacitor

RES_LEG_X = 0.2
RES_LEGS = 5
RES_PITCH = 0.56
RES_BOTTOM, RES_TOP, RES_HEAD = 0.24, 4.76, 2.16
# Magic extracts each turn about 0.42 um shorter than its centre line
RES_TURN_LOSS = 0.42


def sense_resistor(cell):
    # five legs, the copy's head on top of the first and the VMISS head below the last; the turns' height sets
    # the length, which Magic reads 0.16 um longer than the body
    dbu = cell.layout().dbu
    legs = [RES_LEG_X + index * RES_PITCH for index in range(RES_LEGS)]
    turns = RES_LEGS - 1
    straight = COPY_RES_L - 0.16 - turns * (RES_PITCH - RES_TURN_LOSS)
    span = (straight - (RES_TOP - RES_HEAD) + (RES_BOTTOM + RES_HEAD)) / turns
    low = (ROW_HEIGHT - span) / 2 - 0.175
    high = low + span + 0.35
    body = db.Region()
    for index, x in enumerate(legs):
        bottom = RES_BOTTOM if index == turns else low
        top = RES_TOP if index == 0 else high
        body.insert(db.DBox(x, bottom, x + 0.35, top).to_itype(dbu))
    for index in range(turns):
        y = low if index % 2 == 0 else high - 0.35
        body.insert(db.DBox(legs[index], y, legs[index + 1] + 0.35, y + 0.35).to_itype(dbu))
    cell.shapes(layer(cell.layout(), "poly")).insert(body)
    heads = db.Region()
    for x, y1, y2 in ((legs[0], RES_TOP - RES_HEAD, RES_TOP), (legs[-1], RES_BOTTOM, RES_BOTTOM + RES_HEAD)):
        heads.insert(db.DBox(x, y1, x + 0.35, y2).to_itype(dbu))
        centre = x + 0.175
        sense_box(cell, "licon", centre - 0.095, y1 + 0.08, centre + 0.095, y2 - 0.08)
        sense_box(cell, "li", x, y1, x + 0.35, y2)
    cell.shapes(layer(cell.layout(), "polyres")).insert(body - heads)
    right = legs[-1] + 0.35
    sense_box(cell, "npc", RES_LEG_X - 0.095, RES_BOTTOM - 0.095, right + 0.095, RES_TOP + 0.095)
    sense_box(cell, "rpm", RES_LEG_X - 0.2, 0.0, right + 0.2, ROW_HEIGHT)
    sense_box(cell, "psdm", RES_LEG_X - 0.2, 0.0, right + 0.2, ROW_HEIGHT)
    return legs[0] + 0.175, legs[-1] + 0.175, right


def sense_capacitor(cell, x, ties):
    # MIM copy capacitor, its met3 plate on VSS below it and its top on met4
    low = (ROW_HEIGHT - COPY_CAP) / 2
    sense_box(cell, "capm", x, low, x + COPY_CAP, low + COPY_CAP)
    sense_box(cell, "met3", x - 0.14, 0.1, x + COPY_CAP + 0.14, low + COPY_CAP + 0.14)
    sense_box(cell, "met4", x, low, x + COPY_CAP, low + COPY_CAP)
    count = int((COPY_CAP - 0.28 - 0.2) / 0.6) + 1
    start = x + (COPY_CAP - (count - 1) * 0.6) / 2
    for column in range(count):
        for row in range(count):
            sense_square(cell, "via3", start + column * 0.6, low + (COPY_CAP - (count - 1) * 0.6) / 2 + row * 0.6, 0.1)
    for tie in ties:
        sense_square(cell, "via2", tie, 0.3, 0.1)
        sense_box(cell, "met2", tie - 0.14, 0.01, tie + 0.14, 0.485)
        sense_square(cell, "via", tie, 0.17, 0.075)


# charger

def sense_charger(cell, x):
    # one full-height strip: ML cs ML cs ML cs tmr, the timer finger next to the trigger
    bottom = 1.12
    fingers = CHARGER_FINGERS + TIMER_FINGERS
    strip = sense_strip(cell, x, bottom, [(CHARGE_L, CHARGE_FINGER_W)] * fingers, lvt=range(fingers))
    gates, columns = strip["gates"], strip["columns"]
    bias, bias_y = gates[3], 0.76
    sense_box(cell, "poly", gates[0] - CHARGE_L / 2, bias_y - 0.165, gates[-1] + CHARGE_L / 2, bottom - 0.13)
    sense_square(cell, "licon", bias, bias_y, 0.085)
    sense_square(cell, "li", bias, bias_y, 0.085, 0.165)
    sense_square(cell, "npc", bias, bias_y, 0.185)
    sense_pin(cell, bias, bias_y)
    sense_via(cell, bias, bias_y)
    for index in range(0, fingers, 2):
        sense_contact(cell, strip, index, ML_Y)
    for index in range(1, fingers, 2):
        sense_contact(cell, strip, index, TRACK_P2)
    sense_contact(cell, strip, fingers, TRACK_NG)
    right = columns[-1] + 0.125
    sense_box(cell, "nwell", x - 0.18, 0.52, right + 0.18, ROW_HEIGHT)
    sense_box(cell, "psdm", x - 0.28, 0.0, right + 0.18, 4.435)
    sense_box(cell, "nsdm", x - 0.28, 4.435, right + 0.18, ROW_HEIGHT)
    sense_taps(cell, x + 0.2, right, True)
    sense_taps(cell, x, right, False)
    return {"ml": columns[0], "cs": columns[1], "tmr": columns[-1], "bias": bias, "supply": gates[1],
            "right": right}




# trigger and enable

def sense_trigger(cell, x, charger, pins):
    # n: tmr trst VSS trip trg trip VSS ths th thold trg | enb enn1 en1 enn2 VSS
    # p over it: cs sw VDD ltail tail, sw on trst's gate | VDD tpre trg on ths | VDD enp1 enb enp2 VDD on enn1, enn2
    n, p = NDIFF, PDIFF
    fet, trip = (0.15, N_W), (TRIP_L, N_W)
    first = sense_strip(cell, x, n, [fet, trip, trip, fet, fet], lvt=(1, 2), wide=(1, 3), open_columns=(4,))
    t0, ths, thold = first["gates"][0], first["gates"][3], first["gates"][4]
    second = sense_strip(cell, first["columns"][-1] + 0.395, n, [fet, fet], open_columns=(1,), gaps={1: (0.25, 0.25)})
    t5, t6 = second["gates"]
    switch = sense_strip(cell, t0 - 0.365, p, [(0.15, SWITCH_W), (0.15, TAIL_W)], wide=(1,))
    precharge = sense_strip(cell, ths - 0.365, p, [(0.15, P_W)])
    enable = sense_strip(cell, t5 - 0.365, p, [(0.15, P_W), (0.15, ENABLE_P_W)], gaps={1: (0.25, 0.25)})

    # gates: one line through both rows where the net is shared, the pad below the p row
    for gate in (t0, ths, t5, t6):
        sense_box(cell, "poly", gate - 0.075, n + N_W, gate + 0.075, p)
        sense_pad(cell, gate, TRACK_PG)
        sense_pin(cell, gate, TRACK_PG)
    for index in (1, 2, 4):
        sense_gate(cell, first, index)
    sense_gate(cell, switch, 1)

    # supplies
    for strip, index in ((first, 1), (first, 3), (second, 2), (switch, 1), (precharge, 0), (enable, 0), (enable, 2)):
        sense_rail(cell, strip, index)

    # tmr from the timer finger to the trip gates, past trst's gate
    sense_contact(cell, first, 0, TRACK_NG)
    sense_run(cell, TRACK_NG, charger["tmr"], first["gates"][2])

    # cs from the switch to the charger's source columns
    sense_contact(cell, switch, 0, TRACK_P2)
    sense_run(cell, TRACK_P2, charger["cs"], switch["columns"][0])

    # trg: trip and thold drains, tpre, enp2, enn2 and ltail, then on a met3 bus to the latch and the pull-downs
    for index in (2, 5):
        sense_contact(cell, first, index, TRACK_N)
    sense_run(cell, TRACK_N, first["columns"][2], first["columns"][5])
    trg = sense_contact(cell, precharge, 1, TRACK_P1)
    sense_jump(cell, trg, TRACK_N, TRACK_P2)
    sense_via(cell, trg, TRACK_P1)
    sense_run(cell, TRACK_P1, trg, trg)
    sense_box(cell, "met1", trg - 0.13, TRACK_P1, trg + 0.13, TRACK_P2)
    trunk = enable["columns"][2]
    sense_run(cell, TRACK_PG, t6, trunk)
    sense_jump(cell, trunk, TRACK_PG, TRACK_P2)
    switch_gate = switch["gates"][1]
    tail_gate = (t0 + switch["columns"][2]) / 2
    sense_run(cell, TRACK_PG, tail_gate, switch_gate)
    sense_jump(cell, tail_gate, TRACK_PG, TRACK_P2)
    sense_run(cell, TRACK_P2, tail_gate, trunk)
    sense_box(cell, "met2", trunk - 0.13, TRG_BUS, trunk + 0.13, TRACK_PG)
    sense_via2(cell, trunk, TRG_BUS)

    # SEARCH on its strap between the n strips, and on a met3 bus to the latch's foot
    search = first["columns"][-1] + 0.26
    sense_run(cell, TRACK_PG, ths, t5)
    sense_via(cell, search, TRACK_PG)
    sense_strap(cell, pins, "SEARCH", search, 0.13)
    sense_via2(cell, search, SEARCH_BUS)

    # enb: the enable's drains, the switch and trst, then on a met3 bus to the pull-downs
    enb_n = sense_contact(cell, second, 0, TRACK_N)
    enb = sense_contact(cell, enable, 1, TRACK_P1)
    sense_run(cell, TRACK_N, enb_n, enb)
    sense_jump(cell, enb, TRACK_N, TRACK_P5)
    sense_via(cell, enb, TRACK_P1)
    sense_jump(cell, t0, TRACK_PG, TRACK_P5)
    sense_run(cell, TRACK_P5, t0, enb)
    sense_box(cell, "met2", enb - 0.14, TRACK_P5, enb + 0.14, ENB_BUS)
    sense_via2(cell, enb, ENB_BUS)
    sense_via3(cell, enb, ENB_BUS, "thin")

    # tail: ltail's drain and thold's gate, on TRACK_P3 to the latch
    # tail: ltail's drain and thold's gate, on TRACK_P4 clear of the trg trunk, to the latch
    tail = sense_contact(cell, switch, 2, TRACK_P1)
    sense_jump(cell, tail, TRACK_P1, TRACK_P4)
    tail_down = thold - 0.73
    sense_run(cell, TRACK_NG, tail_down, thold)
    sense_jump(cell, tail_down, TRACK_NG, TRACK_P4)
    tail_end = second["columns"][-1] + 0.4
    sense_run(cell, TRACK_P4, tail, tail_end)
    sense_jump(cell, tail_end, TRACK_P4, TRACK_P3)
    return {"trg": trunk, "enb": enb, "search": search, "tail": tail_end,
            "right_p": enable["columns"][-1] + 0.125, "right_n": second["columns"][-1] + 0.125}


# latch

def sense_latch(cell, x, trigger):
    # p: VDD dummy VDD | db linb tail lina da | VDD dummy VDD | VDD mbp MATCHB | VDD lqb missb lpb VDD lpa hitb lqa VDD
    # n: VSS lts lts ltl ltl | db lrb VSS ... VSS lra da | ML line resets SML | VSS mbn MATCHB | ltl lnb missb lnb ltl
    #    lna hitb lna ltl
    n, p = NDIFF, PDIFF
    fet = (0.15, N_W)
    foot = sense_strip(cell, x, n, [(0.15, FOOT_W), (0.15, FOOT_W)], lvt=(1,), open_columns=(1,), gaps={1: 0.6})
    lts, ltl = foot["gates"]
    dummies = [sense_strip(cell, foot["columns"][-1] + 0.52 - 1.475, p, [(INPUT_L, INPUT_W)], lvt=(0,))]
    pair = sense_strip(cell, dummies[0]["columns"][-1] + 0.395, p, [(INPUT_L, INPUT_W)] * 2, lvt=range(2))
    dummies.append(sense_strip(cell, pair["columns"][-1] + 0.395, p, [(INPUT_L, INPUT_W)], lvt=(0,)))
    span = pair["columns"][-1] - pair["columns"][0]
    reset = sense_strip(cell, pair["columns"][0] - 0.125, n, [fet, fet], gaps={1: span - 0.48 - 0.15})
    lines = sense_strip(cell, reset["columns"][-1] + 0.395 + 0.45, n, [fet] * 4, open_columns=(1, 3))
    # the MATCHB inverter left of the second stage mirrors the MATCH one on its right, so that hitb and missb
    # carry the same wire
    inverter_x = max(dummies[1]["columns"][-1] + 0.27, lines["columns"][-1] + 0.45 + 0.275)
    inverter = [sense_strip(cell, inverter_x, n, [(0.15, N_W)]), sense_strip(cell, inverter_x, p, [(0.15, RAIL_P_W)])]
    matchb = inverter[0]["columns"][1]
    c0 = matchb + 0.85
    second_p = sense_strip(cell, c0 - 0.125, p, [(0.15, PRECHARGE_W), (0.15, CROSS_P_W), (0.15, CROSS_P_W),
                                                 (0.15, PRECHARGE_W)], wide=(1, 3), gaps={2: 0.36})
    second_n = sense_strip(cell, c0 - 0.125, n, [fet] * 4, lvt=range(4),
                           gaps={1: (0.165, 0.25), 2: 0.36, 3: (0.25, 0.165)})
    c, g = second_n["columns"], second_n["gates"]
    lqb, lqa = second_p["gates"][0], second_p["gates"][3]

    # dummies tied to VDD above their diffusion, so that they are shorted devices
    top = PDIFF + INPUT_W + 0.32
    for dummy in dummies:
        gate = dummy["gates"][0]
        sense_rail(cell, dummy, 0)
        sense_rail(cell, dummy, 1)
        sense_box(cell, "poly", gate - INPUT_L / 2, PDIFF + INPUT_W, gate + INPUT_L / 2, top)
        sense_pad(cell, gate, top, INPUT_L)
        sense_box(cell, "li", gate - 0.085, top, gate + 0.085, 4.6)

    # supplies
    for index in (0, 2, 4):
        sense_rail(cell, second_p, index)
    sense_rail(cell, foot, 0)
    sense_rail(cell, reset, 1)

    # trg: the resets, from the bus below
    for index in (0, 1):
        sense_gate(cell, reset, index)
    sense_run(cell, TRACK_NG, reset["gates"][0], reset["gates"][1])
    middle = pair["columns"][1]
    sense_box(cell, "met2", middle - 0.13, TRG_BUS, middle + 0.13, TRACK_NG)
    sense_via(cell, middle, TRACK_NG)
    sense_via2(cell, middle, TRG_BUS)

    # ML and SML held low while enb and trg are both high: ML rmlr rml rmlrs VSS rsmlrs rsml rsmlr SML
    lc, lg = lines["columns"], lines["gates"]
    sense_rail(cell, lines, 2)
    for index in range(4):
        sense_gate(cell, lines, index)
    sense_run(cell, TRACK_NG, lg[1], lg[2])
    sense_box(cell, "met2", lc[2] - 0.13, TRG_BUS, lc[2] + 0.13, TRACK_NG)
    sense_via(cell, lc[2], TRACK_NG)
    sense_via2(cell, lc[2], TRG_BUS)
    sense_box(cell, "met3", trigger["trg"] - 0.165, TRG_BUS - 0.165, lc[2] + 0.165, TRG_BUS + 0.165)
    enb_up = (lc[0] - 0.45, lc[4] + 0.45)
    for gate, up in zip((lg[0], lg[3]), enb_up):
        sense_run(cell, TRACK_NG, gate, up)
        sense_box(cell, "met2", up - 0.14, TRACK_NG, up + 0.14, ENB_BUS)
        sense_via(cell, up, TRACK_NG)
        sense_via2(cell, up, ENB_BUS)
        sense_via3(cell, up, ENB_BUS, "thin")
    sense_box(cell, "met4", trigger["enb"] - 0.2, ENB_BUS - 0.2, enb_up[1] + 0.2, ENB_BUS + 0.2)
    sense_contact(cell, lines, 0, TRACK_N)
    sense_drop(cell, lc[0], TRACK_N, ML_Y)
    sense_contact(cell, lines, 4, TRACK_N)
    sense_drop(cell, lc[4], TRACK_N, BUS_Y)

    # tail: pair source and the foot's ltl gate, on TRACK_P3 from the trigger; the foot's pads sit low, clear
    # of the dummy gate above them
    pad = NDIFF + FOOT_W + 0.275
    sense_contact(cell, pair, 1, TRACK_P3)
    for gate in (lts, ltl):
        sense_box(cell, "poly", gate - 0.075, n + FOOT_W, gate + 0.075, pad)
        sense_pad(cell, gate, pad)
        sense_pin(cell, gate, pad)
    tail_down = (lts + foot["columns"][2]) / 2
    sense_run(cell, pad, ltl, tail_down)
    sense_jump(cell, tail_down, pad, TRACK_P3)
    sense_run(cell, TRACK_P3, trigger["tail"], middle)

    # SEARCH: the foot's lts from the bus below
    sense_via(cell, lts, pad)
    sense_box(cell, "met2", lts - 0.13, SEARCH_BUS, lts + 0.13, pad)
    sense_via2(cell, lts, SEARCH_BUS)
    sense_box(cell, "met3", trigger["search"] - 0.165, SEARCH_BUS - 0.165, lts + 0.165, SEARCH_BUS + 0.165)

    # ltl: the second stage's sources and the foot's drain on TRACK_P4
    for strip, index in ((second_n, 0), (second_n, 2), (second_n, 4), (foot, 2)):
        column = sense_contact(cell, strip, index, TRACK_N)
        sense_jump(cell, column, TRACK_N, TRACK_P4)
    sense_run(cell, TRACK_P4, foot["columns"][2], c[4])

    # inputs up to their buses
    for index, layer_top in ((0, 4), (1, 3)):
        gate = pair["gates"][index]
        sense_gate(cell, pair, index)
        sense_drop(cell, gate, TRACK_PG, BUS_Y, layer_top)

    # db and da: input drains and resets to the precharge gates at the stage's two ends. da crosses the stage
    # on TRACK_P3, high enough to couple to missb and hitb alike; db stays clear of the stage, and its run goes
    # on to the left for da's capacitance
    db_x = sense_contact(cell, pair, 0, TRACK_P1)
    sense_contact(cell, reset, 0, TRACK_N)
    sense_jump(cell, db_x, TRACK_N, TRACK_P2)
    sense_via(cell, db_x, TRACK_P1)
    sense_box(cell, "met1", db_x - 0.13, TRACK_P1, db_x + 0.13, TRACK_P2)
    da_x = sense_contact(cell, pair, 2, TRACK_P1)
    sense_contact(cell, reset, 2, TRACK_N)
    sense_jump(cell, da_x, TRACK_N, TRACK_P3)
    sense_via(cell, da_x, TRACK_P1)
    for gate, pad, track in ((lqb, c[0] - 0.45, TRACK_P2), (lqa, c[4] + 0.45, TRACK_P3)):
        sense_box(cell, "poly", gate - 0.075, TRACK_PG, gate + 0.075, p)
        sense_box(cell, "poly", min(gate, pad) - 0.075, TRACK_PG - 0.075, max(gate, pad) + 0.075, TRACK_PG + 0.075)
        sense_pad(cell, pad, TRACK_PG)
        sense_pin(cell, pad, TRACK_PG)
        sense_jump(cell, pad, TRACK_PG, track)
    sense_run(cell, TRACK_P2, db_x - DB_STUB, c[0] - 0.45)
    sense_run(cell, TRACK_P3, da_x, c[4] + 0.45)

    # cross-coupled pairs: lpb on lnb's second finger, lpa on lna's first, the other fingers on poly bars
    for index in (1, 2):
        sense_box(cell, "poly", g[index] - 0.075, n + N_W, g[index] + 0.075, p)
    for index in (0, 3):
        sense_box(cell, "poly", g[index] - 0.075, n + N_W, g[index] + 0.075, TRACK_NG)
    for a, b in ((g[0], g[1]), (g[2], g[3])):
        sense_box(cell, "poly", a - 0.075, TRACK_NG - 0.165, b + 0.075, TRACK_NG + 0.165)
    hitb_pad = g[1] + 0.08
    sense_pad(cell, hitb_pad, TRACK_NG)
    sense_pin(cell, hitb_pad, TRACK_NG)
    sense_pad(cell, g[2], TRACK_PG)
    sense_pin(cell, g[2], TRACK_PG)

    # MATCHB inverter: VSS and VDD on the left, MATCHB on TRACK_P5 to the pull-downs
    gate = inverter[0]["gates"][0]
    sense_box(cell, "poly", gate - 0.075, n + N_W, gate + 0.075, p)
    sense_pad(cell, gate, TRACK_NG)
    sense_pin(cell, gate, TRACK_NG)
    for row in inverter:
        sense_rail(cell, row, 0)
    sense_contact(cell, inverter[0], 1, TRACK_N)
    sense_contact(cell, inverter[1], 1, TRACK_P1)
    sense_jump(cell, matchb, TRACK_N, TRACK_P5)
    sense_via(cell, matchb, TRACK_P1)

    # missb: drains, lna and lpa on the p gate track, the MATCHB inverter on the n gate track
    sense_contact(cell, second_n, 1, TRACK_N)
    sense_contact(cell, second_p, 1, TRACK_P1)
    sense_jump(cell, c[1], TRACK_N, TRACK_P1)
    sense_via(cell, c[1], TRACK_PG)
    sense_via(cell, c[1], TRACK_NG)
    sense_run(cell, TRACK_PG, c[1], g[2])
    sense_run(cell, TRACK_NG, gate, c[1])

    # hitb: drains, lnb and lpb, and the MATCH inverter, all on the n gate track
    sense_contact(cell, second_n, 3, TRACK_N)
    sense_contact(cell, second_p, 3, TRACK_P1)
    sense_jump(cell, c[3], TRACK_N, TRACK_P1)
    sense_via(cell, c[3], TRACK_NG)
    sense_run(cell, TRACK_NG, hitb_pad, c[3])
    foot_box = (foot["columns"][0] - 0.3, 0.0, foot["columns"][-1] + 0.3, pad - 0.185)
    return {"hitb": c[3], "matchb": matchb, "right": c[4] + 0.58, "sml": pair["gates"][1], "foot": foot_box,
            "copy": pair["gates"][0]}


# output inverters and match line pull-downs

def sense_outputs(cell, x, latch, pins):
    # MATCH VSS on both rows, gate hitb
    n, p = NDIFF, PDIFF
    rows = [sense_strip(cell, x, n, [(0.15, N_W)]), sense_strip(cell, x, p, [(0.15, RAIL_P_W)])]
    gate = rows[0]["gates"][0]
    sense_box(cell, "poly", gate - 0.075, n + N_W, gate + 0.075, p)
    sense_pad(cell, gate, TRACK_NG)
    sense_pin(cell, gate, TRACK_NG)
    sense_run(cell, TRACK_NG, latch["hitb"], gate)
    for row in rows:
        sense_rail(cell, row, 1)
    column = rows[0]["columns"][0]
    sense_contact(cell, rows[0], 0, TRACK_N)
    sense_contact(cell, rows[1], 0, TRACK_P1)
    sense_jump(cell, column, TRACK_N, TRACK_P3)
    sense_via(cell, column, TRACK_P1)
    outputs = {"MATCH": (column, TRACK_P3), "MATCHB": (latch["matchb"], TRACK_P5)}
    return outputs, rows[0]["columns"][-1] + 0.125


def sense_pulldowns(cell, x, outputs, pins):
    # ML rmlm VSS rsmlm SML rsmlb VSS rmlb ML, gates MATCH MATCH MATCHB MATCHB
    strip = sense_strip(cell, x, NDIFF, [(0.15, N_W)] * 4)
    c, g = strip["columns"], strip["gates"]
    for index in (1, 3):
        sense_rail(cell, strip, index)
    for index in range(4):
        sense_gate(cell, strip, index)
    for net, pair, column in (("MATCH", (0, 1), 1), ("MATCHB", (2, 3), 3)):
        source, track = outputs[net]
        sense_run(cell, TRACK_NG, g[pair[0]], g[pair[1]])
        sense_jump(cell, c[column], TRACK_NG, track)
        sense_run(cell, track, source, c[column])
        pins[net] = ("met1", db.DBox(sense_snap(source - 0.13), track - 0.16, sense_snap(source + 0.13), track + 0.16))
    for index, y in ((0, ML_Y), (2, BUS_Y), (4, ML_Y)):
        sense_contact(cell, strip, index, TRACK_N)
        sense_drop(cell, c[index], TRACK_N, y)
    return c[4] + 0.45

def sense_frame(cell, x1, x2):
    # wells, implants and ties of the logic rows
    sense_box(cell, "nwell", x1, WELL, x2, ROW_HEIGHT)
    sense_box(cell, "psdm", x1, 0.0, x2, 0.525)
    sense_box(cell, "nsdm", x1, 0.525, x2, WELL)
    sense_box(cell, "psdm", x1, WELL, x2, 4.435)
    sense_box(cell, "nsdm", x1, 4.435, x2, ROW_HEIGHT)
    sense_taps(cell, x1 + 0.1, x2 - 0.1, False)
    sense_taps(cell, x1 + 0.1, x2 - 0.25, True)


def draw_sense(layout):
    cell = layout.create_cell("ml_sense_layout")
    pins = {}

    # copy resistor, its capacitor over it and the charger, which keeps met3 clear of the capacitor
    copy_x, vmiss_x, res_right = sense_resistor(cell)
    charger = sense_charger(cell, res_right + 0.48)
    cap_x = copy_x + 0.19 + 1.36
    sense_capacitor(cell, cap_x, ((vmiss_x + charger["supply"]) / 2, (charger["supply"] + charger["bias"]) / 2))
    sense_pin(cell, vmiss_x, 1.3)
    sense_via(cell, vmiss_x, 1.3)
    sense_strap(cell, pins, "VMISS", vmiss_x)
    sense_pin(cell, copy_x, 3.0)
    sense_drop(cell, copy_x, 3.0, 3.0, 4, "tall")
    sense_box(cell, "met4", copy_x - 0.2, 2.8, cap_x + 0.5, 3.2)
    sense_strap(cell, pins, "BIAS", charger["bias"])
    sense_strap(cell, pins, "VDD", charger["supply"])
    sense_via(cell, charger["supply"], 4.83)

    # logic
    trigger = sense_trigger(cell, charger["right"] + 0.57, charger, pins)
    latch = sense_latch(cell, trigger["right_n"] + 0.27, trigger)
    outputs, right = sense_outputs(cell, latch["right"] + 0.27, latch, pins)
    tie = sense_pulldowns(cell, right + 0.65, outputs, pins)
    width = sense_snap(tie + 0.3)

    # ML from the charger's drains, SML and the copy to the latch's inputs, a VSS shield between the lines
    ml_x = cap_x + COPY_CAP + 1.52
    sense_run(cell, ML_Y, charger["ml"], ml_x)
    sense_drop(cell, ml_x, ML_Y, ML_Y)
    sense_box(cell, "met3", ml_x - 0.165, ML_TRACK[0], width, ML_TRACK[1])
    sense_box(cell, "met3", latch["sml"] - 0.165, SML_TRACK[0], width, SML_TRACK[1])
    sense_box(cell, "met4", cap_x, BUS_Y - 0.2, latch["copy"] + 0.2, BUS_Y + 0.2)
    sense_box(cell, "met3", latch["sml"] - 0.165, SHIELD_TRACK[0], width, SHIELD_TRACK[1])
    sense_via2(cell, tie, SHIELD_Y)
    sense_box(cell, "met2", tie - 0.13, 0.17, tie + 0.13, SHIELD_Y)
    sense_via(cell, tie, 0.17)

    # rails, wells and implants
    sense_frame(cell, charger["right"] + 0.18, width - 0.3)
    sense_box(cell, "met1", 0.0, VSS_RAIL[0], width, VSS_RAIL[1])
    sense_box(cell, "met1", 0.0, VDD_RAIL[0], width - 0.3, VDD_RAIL[1])
    sense_box(cell, "boundary", 0.0, 0.0, width, ROW_HEIGHT)
    sense_merge(cell, "lvtn", 0.4)

    # one nitride cut band over the gate contacts, cut back where the foot's taller diffusion reaches into it
    band = db.Region(db.DBox(charger["right"] + 0.18, 1.21, width - 0.3, 2.155).to_itype(layout.dbu))
    band -= db.Region(db.DBox(*latch["foot"]).to_itype(layout.dbu))
    cell.shapes(layer(layout, "npc")).insert(band)
    sense_merge(cell, "npc", 0.3)

    shift = db.DTrans(db.DVector(-width, 0))
    for index in layout.layer_indexes():
        cell.shapes(index).transform(shift.to_itype(layout.dbu))
    pins = {name: (name_layer, shift * pin_box) for name, (name_layer, pin_box) in pins.items()}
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
