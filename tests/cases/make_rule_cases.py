#!/usr/bin/env python3
"""Writes the GDS cases of tests/test_rules.py into a folder. The tests call it into a
temporary folder, so no GDS is kept in the repository.

    python3 tests/cases/make_rule_cases.py FOLDER
"""
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

# name: N+ strip length from x = 0, left edges of the butted ties
LATCHUP = {
    "lu_far": (30.0, [-1.0]),
    "lu_near": (30.0, [-1.0, 30.0]),
    "lu_bound": (20.0, [-1.0]),
}

# name: layer, wide line width, neighbour width, run, space
LINE_PAIRS = {
    "m1e_fail": (METAL1, 0.5, 0.2, 5.0, 0.21),
    "m1e_bound": (METAL1, 0.5, 0.2, 5.0, 0.22),
    "m1e_narrow": (METAL1, 0.3, 0.3, 5.0, 0.21),
    "m1e_short": (METAL1, 0.5, 0.2, 1.0, 0.21),
    "m2e_fail": (METAL2, 0.4, 0.2, 5.0, 0.23),
    "m2e_bound": (METAL2, 0.4, 0.2, 5.0, 0.24),
    "m2e_narrow": (METAL2, 0.39, 0.39, 5.0, 0.23),
    "m2e_short": (METAL2, 0.4, 0.2, 1.0, 0.23),
    "m4f_fail": (METAL4, 12.0, 12.0, 20.0, 0.55),
    "m4f_bound": (METAL4, 12.0, 12.0, 20.0, 0.6),
    "m4f_narrow": (METAL4, 10.0, 10.0, 20.0, 0.55),
    "m4f_short": (METAL4, 12.0, 12.0, 10.0, 0.55),
    "tm2_fail": (TOPMETAL2, 6.0, 6.0, 60.0, 4.5),
    "tm2_bound": (TOPMETAL2, 6.0, 6.0, 60.0, 5.0),
    "tm2_narrow": (TOPMETAL2, 5.0, 5.0, 60.0, 4.5),
    "tm2_short": (TOPMETAL2, 6.0, 6.0, 50.0, 4.5),
}

# name: line pair as above, and the line whose facing edge steps by STEP every STEP_PITCH
JOGGED_PAIRS = {
    "m2e_jog": ((METAL2, 0.4, 0.2, 5.0, 0.22), "neighbour"),
    "m2e_jog_bound": ((METAL2, 0.4, 0.2, 5.0, 0.24), "neighbour"),
    "m2e_wide_jog": ((METAL2, 0.4, 0.2, 5.0, 0.22), "wide"),
}
STEP = 0.01
STEP_PITCH = 0.9


def new_case(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def add(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def add_label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def add_contact(cell, x, y, via=False):
    add(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    add(cell, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if via:
        add(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def add_tie(cell, left, bottom, wired=True):
    add(cell, ACTIV, left, bottom, left + 1, bottom + 1)
    add(cell, PSD, left, bottom, left + 1, bottom + 1)
    if wired:
        add_contact(cell, left + 0.5, bottom + 0.5)
        add_label(cell, METAL1_TEXT, "vss", left + 0.5, bottom + 0.5)


def write(layout, folder):
    layout.write(str(folder / f"{layout.top_cell().name}.gds"))


def strip_case(name, length, ties):
    layout, cell = new_case(name)
    add(cell, ACTIV, 0, 0, length, 1)
    for left in ties:
        add_tie(cell, left, 0)
    add(cell, METAL1, 0, 2, 1, 3)
    return layout, cell


def latchup_cases(folder):
    for name, (length, ties) in LATCHUP.items():
        write(strip_case(name, length, ties)[0], folder)

    # the strip is a well tie here, so it is wired to vdd
    layout, cell = strip_case("lu_nwell", 30, [])
    add(cell, NWELL, -1, -1, 31, 2)
    add_contact(cell, 0.5, 0.5)
    add_label(cell, METAL1_TEXT, "vdd", 0.5, 0.5)
    write(layout, folder)

    # p+ in NWell by the far end is a pmos source, not a substrate tie
    layout, cell = strip_case("lu_well_pplus", 30, [-1])
    add(cell, NWELL, 28, 2, 33, 8)
    add(cell, ACTIV, 30, 3, 31, 4)
    add(cell, PSD, 30, 3, 31, 4)
    write(layout, folder)

    layout, cell = strip_case("lu_blocked", 30, [-1])
    add(cell, NSD_BLOCK, 0, -0.5, 30, 1.5)
    write(layout, folder)


# tie wiring

def add_well_tie(cell, left, bottom, via=True):
    add(cell, ACTIV, left, bottom, left + 1, bottom + 1)
    add_contact(cell, left + 0.5, bottom + 0.5, via)


def add_well(cell, left, right):
    add(cell, NWELL, left - 1, -1, right + 1, 2)


def add_rail(cell, left, right, name):
    """Metal2 rail along y = 0.5 with its port label at the right end."""
    add(cell, METAL2, left - 0.2, 0.35, right + 0.2, 0.65)
    add_label(cell, METAL2_TEXT, name, right, 0.5)


def tie_cases(folder):
    layout, cell = new_case("tie_wired")
    add_tie(cell, 0, 0, wired=False)
    add_contact(cell, 0.5, 0.5, via=True)
    add_rail(cell, 0.5, 10, "vss")
    write(layout, folder)

    layout, cell = new_case("tie_unwired")
    add_tie(cell, 0, 0, wired=False)
    add_contact(cell, 0.5, 0.5)
    add_rail(cell, 0.5, 10, "vss")
    write(layout, folder)

    layout, cell = new_case("tie_on_vdd")
    add_tie(cell, 0, 0, wired=False)
    add_contact(cell, 0.5, 0.5, via=True)
    add_rail(cell, 0.5, 10, "vdd")
    write(layout, folder)

    layout, cell = new_case("well_tie_wired")
    add_well(cell, 0, 14)
    add_well_tie(cell, 0, 0)
    add_well_tie(cell, 13, 0)
    add_rail(cell, 0.5, 13.5, "vdd")
    write(layout, folder)

    # the second tie reaches the first only through 12 um of well
    layout, cell = new_case("well_tie_unwired")
    add_well(cell, 0, 14)
    add_well_tie(cell, 0, 0)
    add_well_tie(cell, 13, 0, via=False)
    add_rail(cell, 0.5, 1, "vdd")
    write(layout, folder)

    # a well held at its own pmos source
    layout, cell = new_case("well_tie_source")
    add_well(cell, 0, 4)
    add_well_tie(cell, 0, 0, via=False)
    add(cell, ACTIV, 3, 0, 4, 1)
    add(cell, PSD, 3, 0, 4, 1)
    add_contact(cell, 3.5, 0.5)
    add(cell, METAL1, 0.5, 0.35, 3.5, 0.65)
    write(layout, folder)

    layout, cell = new_case("well_tie_other_well")
    add_well(cell, 0, 1)
    add_well(cell, 5, 6)
    add_well_tie(cell, 0, 0, via=False)
    add(cell, ACTIV, 5, 0, 6, 1)
    add(cell, PSD, 5, 0, 6, 1)
    add_contact(cell, 5.5, 0.5)
    add(cell, METAL1, 0.5, 0.35, 5.5, 0.65)
    write(layout, folder)


# wide-line spacing

def add_pair(cell, layer, wide, neighbour, run, space):
    # the wide line runs past the neighbour at both ends
    add(cell, layer, 0, -run / 2, wide, 1.5 * run)
    add(cell, layer, wide + space, 0, wide + space + neighbour, run)


def add_jogged_pair(cell, pair, jogged):
    """Every other STEP_PITCH of the facing edge moves by STEP, away from the wide line on
    a jogged neighbour and towards the neighbour on a jogged wide line."""
    layer, wide, neighbour, run, space = pair
    add(cell, layer, 0, -run / 2, wide, 1.5 * run)
    gap = space + STEP if jogged == "wide" else space
    for k in range(math.ceil(run / STEP_PITCH)):
        bottom = k * STEP_PITCH
        top = min(bottom + STEP_PITCH, run)
        if k % 2 and jogged == "wide":
            add(cell, layer, wide, bottom, wide + STEP, top)
        shift = STEP if k % 2 and jogged == "neighbour" else 0
        add(cell, layer, wide + gap + shift, bottom, wide + gap + neighbour, top)


def line_cases(folder):
    for name, pair in LINE_PAIRS.items():
        layout, cell = new_case(name)
        add_pair(cell, *pair)
        add_tie(cell, -5, 0)
        if pair[0] != METAL1:
            add(cell, METAL1, -5, 2, -4, 3)
        write(layout, folder)

    for name, (pair, jogged) in JOGGED_PAIRS.items():
        layout, cell = new_case(name)
        add_jogged_pair(cell, pair, jogged)
        add_tie(cell, -5, 0)
        write(layout, folder)

    layout, cell = new_case("m1e_nested")
    child = layout.create_cell("m1e_pair")
    add_pair(child, *LINE_PAIRS["m1e_fail"])
    add_tie(child, -5, 0, wired=False)
    add_contact(child, -4.5, 0.5)
    add_label(cell, METAL1_TEXT, "vss", 95.5, 50.5)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(100, 50))))
    write(layout, folder)


def broken_cases(folder):
    (folder / "not_gds.gds").write_text("this is not a GDS stream\n")

    layout, cell = new_case("no_metal1")
    add_tie(cell, 0, 0, wired=False)
    add(cell, METAL2, 0, 0, 1, 1)
    write(layout, folder)

    layout, cell = new_case("no_activ")
    add(cell, METAL1, 0, 0, 1, 1)
    write(layout, folder)


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    latchup_cases(folder)
    tie_cases(folder)
    line_cases(folder)
    broken_cases(folder)
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    write_cases(sys.argv[1])
