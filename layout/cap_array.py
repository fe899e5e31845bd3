import os

import pya

PITCH = 4.0
WIDTH = 3.5
GAP = 0.24
# a vss strip of metal5 on every slot boundary, at the wide-metal space from the plates on both sides
SHIELD = 0.2
PLATE = PITCH - SHIELD - 2 * GAP
UNIT = 1.8
OFFSET_UNIT = 1.19
# the offset slot's plate sets the strip's share of its charge, 2.39 um is the mim's metal5 enclosure
OFFSET_PLATE = 2.39
STRIP_END = 0.5
SLOTS = 52

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# cell-local columns: nmos, pmos, read pmos; rails on metal3
NMOS_X, PMOS_X, READ_X = 1.0, 1.92, 2.45
RAIL_A, RAIL_B, RAIL_VSS, RAIL_VDD, RAIL_VREF = 0.25, 0.66, 1.15, 2.07, 2.48
PLATE_X = 1.6
NWELL = (1.61, 3.10)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cap_array")
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def pcell(name, x, y, rotation=0, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def mos(kind, width, x, y):
    """A device turned so that its diffusion runs along the column, from x and y up."""
    pcell(kind, x + max(width, 0.3), y, 1, w=f"{width}u", l="0.13u")


def via(name, cx, cy):
    box(name, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def stack(cx, cy, first, last, pads=()):
    """Vias from metal `first` up to metal `last` at one point; the pads given are boxes around it."""
    for number in range(first, last):
        via(f"Via{number}", cx, cy)
    for metal, (x1, y1, x2, y2) in pads:
        box(metal, x1, y1, x2, y2)


def plate_stack(cx, cy):
    """From the plate's metal1 up to its metal5, with pads of the minimum area."""
    stack(cx, cy, 1, 4, [(f"Metal{metal}", (cx - 0.11, cy - 0.24, cx + 0.11, cy + 0.42)) for metal in (2, 3, 4)])

    # via4 goes to the upper end of the pad, since the bitcell's stack is below its shortened plate
    via("Via4", cx, cy + 0.22)


def contact(cx, cy):
    box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def gate_contact(cx, cy, poly_y):
    """A poly pad with a contact at (cx, cy) that reaches the gate line at poly_y."""
    low, high = min(cy - 0.15, poly_y[0]), max(cy + 0.15, poly_y[1])
    box("GatPoly", cx - 0.15, low, cx + 0.15, high)
    contact(cx, cy)


def ntap(x, y):
    box("Activ", x, y, x + 0.3, y + 0.6)
    contact(x + 0.15, y + 0.3)
    box("Metal1", x + 0.07, y + 0.17, x + 0.23, y + 0.43)


def ptap(x, y):
    box("Activ", x, y, x + 0.3, y + 0.45)
    box("pSD", x - 0.1, y - 0.1, x + 0.4, y + 0.55)
    contact(x + 0.15, y + 0.225)


def read_port(x, y, row, rrst, gate_to_vss=False, tap=True):
    """Reset nmos and read pmos onto the plate, with the row lines, the plate's via stack and an ntap."""
    mos("nmos", 0.15, NMOS_X + x, y + 0.22)
    mos("pmos", 0.3, READ_X + x, y + 0.79)

    # rrst line
    box("GatPoly", x + 0.75, y + 0.59, x + 0.9, y + 0.72)
    gate_contact(x + 0.6, y + 0.655, (y + 0.59, y + 0.72))
    box("Metal1", x + 0.45, y + 0.505, x + 0.75, y + 0.805)
    via("Via1", x + 0.6, y + 0.655)
    box("Metal2", x, y + 0.555, x + 0.745, y + 0.755)
    label("Metal2", rrst, x + 0.05, y + 0.655)

    # row line onto the read pmos
    box("Metal1", x + READ_X, y + 1.30, x + READ_X + 0.3, y + 1.60)
    via("Via1", x + READ_X + 0.15, y + 1.47)
    box("Metal2", x, y + 1.37, x + READ_X + 0.295, y + 1.57)
    label("Metal2", row, x + 0.05, y + 1.47)

    # vss of the reset nmos
    stack(x + RAIL_VSS, y + 0.94, 1, 3, [("Metal1", (x + 1.0, y + 0.785, x + 1.3, y + 1.095)),
                                          ("Metal2", (x + 1.045, y + 0.46, x + 1.255, y + 1.16))])

    # plate: both drains to the via stack up to metal5
    box("Metal1", x + NMOS_X + 0.02, y + 0.265, x + READ_X + 0.3, y + 0.475)
    box("Metal1", x + READ_X, y + 0.265, x + READ_X + 0.3, y + 1.02)
    plate_stack(x + PLATE_X, y + 0.37)

    # ntap on vdd
    if tap:
        ntap(x + 2.48, y + 2.2)
        stack(x + RAIL_VDD, y + 2.5, 1, 3, [("Metal1", (x + 1.92, y + 2.395, x + 2.71, y + 2.605)),
                                             ("Metal2", (x + 1.965, y + 2.15, x + 2.175, y + 2.85))])

    if gate_to_vss:
        box("GatPoly", x + 1.62, y + 1.13, x + READ_X, y + 1.26)
        gate_contact(x + 1.77, y + 1.195, (y + 1.13, y + 1.26))
        box("Metal1", x + 1.045, y + 0.925, x + 1.90, y + 1.275)


def bitcell(x, y, row):
    read_port(x, y, f"ROW{row}", f"RRST{row}")
    lower_half = 0.22
    mos("nmos", 0.3, NMOS_X + x, y + lower_half + 0.57)
    mos("nmos", 0.2, NMOS_X + x, y + lower_half + 1.08)
    upper_half = lower_half + 2.16
    mos("nmos", 0.3, NMOS_X + x, y + upper_half)
    mos("nmos", 0.2, NMOS_X + x, y + upper_half + 0.51)
    mos("pmos", 0.15, PMOS_X + x, y + lower_half + 0.54)
    mos("pmos", 0.15, PMOS_X + x, y + upper_half - 0.03)

    # qb gate line from the pull-down through the pull-up to the read pmos, contact beyond it
    box("GatPoly", x + 1.48, y + 1.13, x + 1.815, y + 1.26)
    box("GatPoly", x + 2.9, y + 1.13, x + 3.16, y + 1.26)
    gate_contact(x + 3.01, y + 1.195, (y + 1.13, y + 1.26))
    box("Metal1", x + 2.93, y + 1.065, x + 3.09, y + 3.16)
    box("Metal1", x + 1.0, y + 2.95, x + 3.09, y + 3.16)

    # q gate line with its contact between the columns
    box("GatPoly", x + 1.48, y + 2.72, x + 1.815, y + 2.85)
    gate_contact(x + 1.6, y + 2.62, (y + 2.72, y + 2.85))
    box("Metal1", x + 1.0, y + 1.37, x + 2.2, y + 1.56)
    box("Metal1", x + 1.52, y + 1.37, x + 1.68, y + 2.75)

    # wordline: both access gates joined in poly on the left
    box("GatPoly", x + 0.40, y + 1.67, x + 0.87, y + 1.80)
    box("GatPoly", x + 0.40, y + 3.26, x + 0.87, y + 3.39)
    box("GatPoly", x + 0.40, y + 1.67, x + 0.53, y + 3.39)
    box("GatPoly", x + 0.32, y + 2.30, x + 0.62, y + 2.60)
    contact(x + 0.47, y + 2.45)
    box("Metal1", x + 0.32, y + 2.305, x + 0.62, y + 2.605)
    via("Via1", x + 0.47, y + 2.45)
    box("Metal2", x, y + 2.35, x + 0.75, y + 2.55)
    label("Metal2", f"WWL{row}", x + 0.05, y + 2.45)

    # bitlines
    box("Metal1", x + 0.105, y + 1.915, x + 1.3, y + 2.125)
    stack(x + RAIL_A, y + 2.02, 1, 3, [("Metal2", (x + 0.03, y + 1.78, x + 0.47, y + 2.14))])
    box("Metal1", x + 0.515, y + 3.505, x + 1.3, y + 3.715)
    stack(x + RAIL_B, y + 3.61, 1, 3, [("Metal2", (x + 0.44, y + 3.40, x + 0.88, y + 3.76))])

    # supplies of the latch
    stack(x + RAIL_VSS, y + upper_half + 0.15, 1, 3, [("Metal1", (x + 1.0, y + 2.375, x + 1.3, y + 2.685)),
                                                       ("Metal2", (x + 1.045, y + 2.2, x + 1.255, y + 2.9))])
    stack(x + RAIL_VDD, y + 0.91, 1, 3, [("Metal1", (x + 1.92, y + 0.76, x + 2.22, y + 1.06)),
                                          ("Metal2", (x + 1.965, y + 0.46, x + 2.175, y + 1.16))])


def offset_cell(x, y):
    # moved up under the shorter plate, and without an ntap since the well is shared with its neighbours
    read_port(x, y + 0.7, "OFFSET_ROW", "OFFSET_RRST", gate_to_vss=True, tap=False)


def dac_cell(x, y, select, port):
    inverter = 0.3
    mos("nmos", 0.15, NMOS_X + x, y + inverter)
    mos("pmos", 0.3, PMOS_X + x, y + inverter + 0.03)
    mos("nmos", 0.3, NMOS_X + x, y + 1.38)
    mos("pmos", 0.6, PMOS_X + x, y + 1.38)

    # sel gate line, contact on the left, up to the sel rail
    box("GatPoly", x + 1.405, y + 0.67, x + 1.74, y + 0.80)
    box("GatPoly", x + 0.75, y + 0.67, x + 0.895, y + 0.80)
    gate_contact(x + 0.6, y + 0.735, (y + 0.67, y + 0.80))
    box("Metal1", x + 0.45, y + 0.585, x + 0.75, y + 0.885)
    via("Via1", x + 0.6, y + 0.735)
    box("Metal2", x + (0 if port else RAIL_A - 0.145), y + 0.61, x + 0.745, y + 0.86)
    via("Via2", x + RAIL_A, y + 0.735)
    if port:
        label("Metal2", select, x + 0.05, y + 0.735)

    # selb: inverter output to the driver's gate line
    box("Metal1", x + 1.02, y + 0.37, x + 2.22, y + 0.56)
    box("Metal1", x + 1.52, y + 0.37, x + 1.68, y + 1.75)
    box("GatPoly", x + 1.48, y + 1.72, x + 1.74, y + 1.85)
    gate_contact(x + 1.6, y + 1.62, (y + 1.72, y + 1.85))

    # plate
    box("Metal1", x + 1.0, y + 1.96, x + 2.52, y + 2.12)
    box("Metal1", x + 1.49, y + 1.96, x + 1.71, y + 2.45)
    plate_stack(x + PLATE_X, y + 2.3)

    # supplies
    stack(x + RAIL_VSS, y + 1.02, 1, 3, [("Metal1", (x + 1.0, y + 0.875, x + 1.3, y + 1.675)),
                                          ("Metal2", (x + 1.045, y + 0.875, x + 1.255, y + 1.675))])
    via("Via1", x + RAIL_VSS, y + 1.53)
    via("Via2", x + RAIL_VSS, y + 1.53)
    stack(x + RAIL_VDD, y + 0.99, 1, 3, [("Metal1", (x + 1.92, y + 0.84, x + 2.22, y + 1.14)),
                                          ("Metal2", (x + 1.965, y + 0.45, x + 2.175, y + 1.15))])
    stack(x + RAIL_VREF, y + 1.53, 1, 3, [("Metal1", (x + 2.375, y + 1.385, x + 2.585, y + 1.675)),
                                           ("Metal2", (x + 2.375, y + 1.36, x + 2.585, y + 2.06))])
    ntap(x + 2.48, y + 2.75)
    stack(x + RAIL_VDD, y + 3.05, 1, 3, [("Metal1", (x + 1.92, y + 2.945, x + 2.71, y + 3.155)),
                                          ("Metal2", (x + 1.965, y + 2.70, x + 2.175, y + 3.40))])


def replica_cell(x, y):
    ptap(x + 1.0, y + 0.3)
    mos("nmos", 0.15, x + NMOS_X, y + 1.1)
    box("Metal1", x + 1.0, y + 0.375, x + 1.3, y + 1.40)
    stack(x + RAIL_VSS, y + 0.9, 1, 3, [("Metal2", (x + 1.045, y + 0.55, x + 1.255, y + 1.25))])

    # gate held on from vdd
    box("GatPoly", x + 1.405, y + 1.47, x + 1.6, y + 1.60)
    gate_contact(x + 1.75, y + 1.535, (y + 1.47, y + 1.60))
    stack(x + RAIL_VDD, y + 1.535, 1, 3, [("Metal1", (x + 1.62, y + 1.43, x + 2.215, y + 1.64)),
                                           ("Metal2", (x + 1.965, y + 1.20, x + 2.175, y + 1.90))])

    # plate
    box("Metal1", x + 1.02, y + 1.74, x + 1.28, y + 2.45)
    box("Metal1", x + 1.02, y + 2.24, x + 1.745, y + 2.45)
    plate_stack(x + PLATE_X, y + 2.345)


def unit(x, y, size, plate_length, mirrored):
    """The cap_cmim centred in its slot on its metal5 plate, stretched along the column."""
    left = x + (WIDTH - size) / 2
    left = round(left * 200) / 200
    bottom = round((y + (PITCH - size) / 2) * 200) / 200
    pcell("cmim", left, bottom, w=f"{size}u", l=f"{size}u")
    low = y + (PITCH - plate_length) / 2
    # the offset plate is square and centred, so less of the strip's fringe reaches it
    if plate_length < PLATE:
        box("Metal5", x + (WIDTH - plate_length) / 2, low, x + (WIDTH + plate_length) / 2, low + plate_length)
    elif mirrored:
        box("Metal5", x + GAP / 2, low, x + WIDTH, low + plate_length)
    else:
        box("Metal5", x, low, x + WIDTH - GAP / 2, low + plate_length)


def dummies(x, y, mirrored):
    """Two dummy units on one plate, both plates on vss through a topvia1 between them."""
    for slot in range(2):
        pcell("cmim", x + (WIDTH - UNIT) / 2, y + slot * PITCH + (PITCH - UNIT) / 2, w=f"{UNIT}u", l=f"{UNIT}u")
    inner = (x + GAP / 2, x + WIDTH) if mirrored else (x, x + WIDTH - GAP / 2)
    box("Metal5", inner[0], y + (PITCH - PLATE) / 2, inner[1], y + 2 * PITCH - (PITCH - PLATE) / 2)
    left, right = x + (WIDTH - UNIT) / 2, x + (WIDTH + UNIT) / 2
    box("TopMetal1", left, y + (PITCH - UNIT) / 2, right, y + PITCH + (PITCH + UNIT) / 2)
    box("TopVia1", x + WIDTH / 2 - 0.21, y + PITCH - 0.21, x + WIDTH / 2 + 0.21, y + PITCH + 0.21)
    stack(x + RAIL_VSS, y + PITCH, 3, 5, [("Metal4", (x + RAIL_VSS - 0.11, y + PITCH - 0.33, x + RAIL_VSS + 0.11, y + PITCH + 0.33))])


def shield(y):
    """A vss strip across both columns on a slot boundary, with a via stack down to each vss rail."""
    box("Metal5", 0, y - SHIELD / 2, 2 * WIDTH, y + SHIELD / 2)
    for x in (0, WIDTH):
        stack(x + RAIL_VSS, y, 3, 5, [("Metal4", (x + RAIL_VSS - 0.11, y - 0.33, x + RAIL_VSS + 0.11, y + 0.33))])


def main():
    replica_x = WIDTH
    top_y = SLOTS * PITCH
    bits = 16
    offset_slot = 2 + bits
    groups = [(group, 1 << group) for group in range(5)]

    # dummies and both lines' rails
    for x, mirrored in ((0, False), (replica_x, True)):
        dummies(x, 0, mirrored)
        dummies(x, top_y - 2 * PITCH, mirrored)
        box("Metal3", x + RAIL_VSS - 0.1, 0, x + RAIL_VSS + 0.1, top_y)
        box("Metal3", x + RAIL_VDD - 0.1, 0, x + RAIL_VDD + 0.1, top_y)
    for y in (1.0, top_y - 1.0):
        via("Via2", RAIL_VSS, y)
        via("Via2", replica_x + RAIL_VSS, y)
        box("Metal2", RAIL_VSS - 0.15, y - 0.1, replica_x + RAIL_VSS + 0.15, y + 0.1)
    for y in (2.6, top_y - 2.6):
        via("Via2", RAIL_VDD, y)
        via("Via2", replica_x + RAIL_VDD, y)
        box("Metal2", RAIL_VDD - 0.15, y - 0.1, replica_x + RAIL_VDD + 0.15, y + 0.1)
    label("Metal3", "VSS", RAIL_VSS, 0.1)
    label("Metal3", "VDD", RAIL_VDD, 0.1)

    # bitcells, offset cell and dac on the line, replicas beside them
    for slot in range(2, SLOTS - 2):
        y = slot * PITCH
        size = OFFSET_UNIT if slot == offset_slot else UNIT
        length = OFFSET_PLATE if slot == offset_slot else PLATE
        unit(0, y, size, length, False)
        unit(replica_x, y, size, length, True)
        box("NWell", NWELL[0], y, NWELL[1], y + PITCH)
        if slot < offset_slot:
            bitcell(0, y, slot - 2)
        elif slot == offset_slot:
            offset_cell(0, y)
        # the replica offset cell moves up under its shorter plate too
        replica_cell(replica_x, y + (0.5 if slot == offset_slot else 0))

    slot = offset_slot + 1
    for group, count in groups:
        first = slot
        for _ in range(count):
            dac_cell(0, slot * PITCH, f"SEL{group}", slot == first)
            slot += 1
        box("Metal3", RAIL_A - 0.1, first * PITCH + 0.3, RAIL_A + 0.1, slot * PITCH - 0.3)

    # bitlines to the lower edge, vref to the upper one
    bit_top = offset_slot * PITCH - 0.2
    box("Metal3", RAIL_A - 0.1, 0, RAIL_A + 0.1, bit_top)
    box("Metal3", RAIL_B - 0.1, 0, RAIL_B + 0.1, bit_top)
    label("Metal3", "WBL", RAIL_A, 0.1)
    label("Metal3", "WBLB", RAIL_B, 0.1)
    box("Metal3", RAIL_VREF - 0.1, (offset_slot + 1) * PITCH + 0.3, RAIL_VREF + 0.1, top_y)
    label("Metal3", "VREF", RAIL_VREF, top_y - 0.1)

    # shields between neighbouring plates, the dummies' inner ends included
    for boundary in range(2, SLOTS - 1):
        shield(boundary * PITCH)

    # strips of equal width and length over both columns
    low = 2 * PITCH + (PITCH - UNIT) / 2 - STRIP_END
    high = (SLOTS - 2) * PITCH - (PITCH - UNIT) / 2 + STRIP_END
    for x, name in ((0, "CL"), (replica_x, "RL")):
        box("TopMetal1", x + (WIDTH - UNIT) / 2, low, x + (WIDTH + UNIT) / 2, high)
        label("TopMetal1", name, x + WIDTH / 2, low + 1.0)

    folder = os.path.join("build", "layout")
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, "cap_array.gds"))


main()
