import os
import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
URPM = (79, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, name, x, y):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DText(name, x, y))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


# MOS PAIRS
# Every gate is 2 um wide and 0.5 um long with its own diffusion. Its poly runs up (or down)
# to a contact stack under the met1 strap of its net, 2 um from the row.

WIDTH = 2.0
LENGTH = 0.5


def gate(cell, x, y, strap):
    box(cell, DIFF, x - LENGTH / 2 - 0.5, y - WIDTH / 2, x + LENGTH / 2 + 0.5, y + WIDTH / 2)
    if strap > y:
        box(cell, POLY, x - LENGTH / 2, y - WIDTH / 2 - 0.2, x + LENGTH / 2, strap)
    else:
        box(cell, POLY, x - LENGTH / 2, strap, x + LENGTH / 2, y + WIDTH / 2 + 0.2)
    square(cell, POLY, x, strap, 0.5)
    square(cell, LICON, x, strap, 0.17)
    square(cell, LI, x, strap, 0.4)
    square(cell, MCON, x, strap, 0.17)


def strap(cell, name, xs, y):
    box(cell, MET1, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
    label(cell, MET1_LABEL, name, min(xs) - 0.2, y)


# Row ABBA at pitch 2 um; shift moves the last A gate, so the A centroid moves by half of it.
def pair_row(cell, first, second, row, shift_x=0.0, shift_y=0.0):
    gates_a = [(0.0, row), (6.0 + shift_x, row + shift_y)]
    gates_b = [(2.0, row), (4.0, row)]
    for x, y in gates_a:
        gate(cell, x, y, row + 2.0)
    for x, y in gates_b:
        gate(cell, x, y, row - 2.0)
    strap(cell, first, [x for x, _ in gates_a], row + 2.0)
    strap(cell, second, [x for x, _ in gates_b], row - 2.0)


def pair_clean(cell):
    pair_row(cell, "ina", "inb", 0.0)


def pair_x_one(cell):
    pair_row(cell, "ina", "inb", 0.0, shift_x=0.010)


def pair_x_just_past(cell):
    pair_row(cell, "ina", "inb", 0.0, shift_x=0.012)


def pair_x_two(cell):
    pair_row(cell, "ina", "inb", 0.0, shift_x=0.020)


def pair_y_one(cell):
    pair_row(cell, "ina", "inb", 0.0, shift_y=0.010)


def pair_y_two(cell):
    pair_row(cell, "ina", "inb", 0.0, shift_y=0.020)


# Pair one is 2 steps off, pair two 3 steps; the command line names them in both orders.
def pair_two(cell):
    pair_row(cell, "ona", "onb", 0.0, shift_x=0.020)
    pair_row(cell, "twa", "twb", 10.0, shift_y=0.030)


# Gates drawn once in a unit cell and placed, one unit turned, so that nets cross the hierarchy.
def pair_placed(cell):
    layout = cell.layout()
    unit = layout.create_cell("unit")
    gate(unit, 0.0, 0.0, 2.0)
    box(unit, MET1, -0.3, 1.8, 0.3, 2.2)
    turned = db.DCplxTrans(1.0, 180.0, False, 0.0, 0.0)
    for x, y, turn in ((0.0, 0.0, False), (6.0, 0.0, False), (2.0, 0.0, True), (4.0, 0.0, True)):
        transform = db.DCplxTrans(1.0, 0.0, False, x, y) * (turned if turn else db.DCplxTrans())
        cell.insert(db.DCellInstArray(unit.cell_index(), transform))
    strap(cell, "ina", [0.0, 6.0], 2.0)
    strap(cell, "inb", [2.0, 4.0], -2.0)


# MIM CAPACITOR PAIRS
# Plates of 2 um on a pitch of 3 um, ABBA, all on one met3 bottom plate, so a via3 on capm that
# reached met3 would short the two nets.

SIDE = 2.0


def plate(cell, x, y, strap):
    half = SIDE / 2
    box(cell, CAPM, x - half, y - half, x + half, y + half)
    box(cell, MET4, x - half + 0.1, y - half + 0.1, x + half - 0.1, y + half - 0.1)
    for dx in (-0.5, 0.5):
        for dy in (-0.5, 0.5):
            square(cell, VIA3, x + dx, y + dy, 0.2)
    box(cell, MET4, x - 0.2, y, x + 0.2, strap)


def plate_strap(cell, name, xs, y):
    box(cell, MET4, min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
    label(cell, MET4_LABEL, name, min(xs) - 0.2, y)


def capacitor_row(cell, first, second, row, shift_x=0.0, shift_y=0.0):
    plates_a = [(0.0, row), (9.0 + shift_x, row + shift_y)]
    plates_b = [(3.0, row), (6.0, row)]
    box(cell, MET3, -1.5, row - 1.5, 10.5, row + 1.5)
    label(cell, MET3_LABEL, "bottom", -1.4, row)
    for x, y in plates_a:
        plate(cell, x, y, row + 3.0)
    for x, y in plates_b:
        plate(cell, x, y, row - 3.0)
    plate_strap(cell, first, [x for x, _ in plates_a], row + 3.0)
    plate_strap(cell, second, [x for x, _ in plates_b], row - 3.0)


def capacitor_clean(cell):
    capacitor_row(cell, "ca", "cb", 0.0)


def capacitor_x_one(cell):
    capacitor_row(cell, "ca", "cb", 0.0, shift_x=0.010)


def capacitor_x_two(cell):
    capacitor_row(cell, "ca", "cb", 0.0, shift_x=0.020)


def capacitor_y_one(cell):
    capacitor_row(cell, "ca", "cb", 0.0, shift_y=0.010)


def capacitor_y_two(cell):
    capacitor_row(cell, "ca", "cb", 0.0, shift_y=0.020)


def capacitor_two(cell):
    capacitor_row(cell, "ona", "onb", 0.0, shift_x=0.020)
    capacitor_row(cell, "twa", "twb", 12.0, shift_y=0.030)


# GUARD RINGS
# The ring's outer edge is 0 to 20 um square and 0.6 um wide, with contacts along every side.
# A resistor body is 1.41 um by 8 um, poly under the body marker, with 0.5 um heads.

def ring(cell, gap=0.0, contacts=True, implant=PSDM):
    sides = [(0, 19.4, 20, 20), (0, 0.6, 0.6, 19.4), (19.4, 0.6, 20, 19.4)]
    if gap:
        sides += [(0, 0, 10 - gap / 2, 0.6), (10 + gap / 2, 0, 20, 0.6)]
    else:
        sides.append((0, 0, 20, 0.6))
    for x1, y1, x2, y2 in sides:
        box(cell, TAP, x1, y1, x2, y2)
        box(cell, LI, x1, y1, x2, y2)
    for x1, y1, x2, y2 in ((-0.125, -0.125, 20.125, 0.725), (-0.125, 19.275, 20.125, 20.125),
                           (-0.125, -0.125, 0.725, 20.125), (19.275, -0.125, 20.125, 20.125)):
        box(cell, implant, x1, y1, x2, y2)
    if contacts:
        for step in range(1, 20, 2):
            for x, y in ((step, 0.3), (step, 19.7), (0.3, step), (19.7, step)):
                square(cell, LICON, x, y, 0.17)


def resistor(cell, x, y):
    box(cell, POLY, x - 0.705, y - 4.5, x + 0.705, y + 4.5)
    box(cell, POLY_RESISTOR, x - 0.705, y - 4.0, x + 0.705, y + 4.0)
    box(cell, URPM, x - 0.9, y - 4.7, x + 0.9, y + 4.7)
    box(cell, PSDM, x - 0.81, y - 4.6, x + 0.81, y + 4.6)
    for end in (-1, 1):
        square(cell, LICON, x, y + end * 4.25, 0.19)


def ring_closed(cell):
    ring(cell)
    resistor(cell, 8.0, 10.0)
    resistor(cell, 12.0, 10.0)


def ring_gap(cell):
    ring(cell, gap=0.005)
    resistor(cell, 8.0, 10.0)
    resistor(cell, 12.0, 10.0)


def ring_no_contacts(cell):
    ring(cell, contacts=False)
    resistor(cell, 8.0, 10.0)


def ring_ntap(cell):
    ring(cell, implant=NSDM)
    box(cell, NWELL, -1, -1, 21, 21)
    resistor(cell, 8.0, 10.0)


def resistor_outside(cell):
    ring(cell)
    resistor(cell, 8.0, 10.0)
    resistor(cell, 25.0, 10.0)


# Half the straddling body (5.64 um2) lies over the ring or beyond it, and a body wholly
# outside has 11.28 um2 there.
def resistor_straddling(cell):
    ring(cell)
    resistor(cell, 8.0, 10.0)
    resistor(cell, 19.4, 10.0)


def resistor_worst_first(cell):
    ring(cell)
    resistor(cell, -5.0, 10.0)
    resistor(cell, 19.4, 10.0)


def resistor_worst_last(cell):
    ring(cell)
    resistor(cell, 0.6, 10.0)
    resistor(cell, 25.0, 10.0)


def ring_no_resistor(cell):
    ring(cell)


def resistor_no_ring(cell):
    resistor(cell, 8.0, 10.0)


def two_tops(cell):
    pair_row(cell, "ina", "inb", 0.0)
    other = cell.layout().create_cell("other")
    pair_row(other, "ina", "inb", 0.0)


DRAWINGS = (pair_clean, pair_x_one, pair_x_just_past, pair_x_two, pair_y_one, pair_y_two, pair_two,
            pair_placed, capacitor_clean, capacitor_x_one, capacitor_x_two, capacitor_y_one,
            capacitor_y_two, capacitor_two, ring_closed, ring_gap, ring_no_contacts, ring_ntap,
            resistor_outside, resistor_straddling, resistor_worst_first, resistor_worst_last,
            ring_no_resistor, resistor_no_ring, two_tops)


if __name__ == "__main__":
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for draw in DRAWINGS:
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout.create_cell(draw.__name__))
        layout.write(os.path.join(folder, draw.__name__ + ".gds"))
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("not a layout\n")
