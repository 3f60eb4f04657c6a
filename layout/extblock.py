"""Add EXTBlock (111/0) over every rppd in a GDS that Magic wrote.

Magic's IHP output style leaves EXTBlock out, and the kit's rules (Rppd.c, Rppd.d)
expect it to cover the resistor's poly by 0.18 um, as the kit's own PCell draws it.
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    resistors = (poly + body).merged().interacting(body)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    # gaps under the EXTBlock space (EXTB.b) between neighbouring segments are filled
    close = int(round(SPACE_UM / 2 / layout.dbu))
    block = resistors.sized(grow).merged().sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return resistors.count()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    print(f"{sys.argv[1]}: EXTBlock over {add_extblock(sys.argv[1])} rppd")
