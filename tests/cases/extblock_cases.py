# Resistor bodies for the EXTBlock step
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
GATPOLY = (5, 0)


def box(cell, layout, pair, x1, y1, x2, y2):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x1, y1, x2, y2))


def write(path, kind):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")

    # An rppd body in a subcell, as Magic writes the generator's cell, placed or left as a second top
    if kind in ("rppd", "two_tops"):
        child = layout.create_cell("body")
        for pair in (GATPOLY, POLYRES, SALBLOCK, PSD):
            box(child, layout, pair, 0, 0.43, 1.0, 4.43)
        if kind == "rppd":
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(2.0, 1.0)))

    # A body without SalBlock, which is an rsil and takes no EXTBlock
    elif kind == "rsil":
        box(top, layout, GATPOLY, 0, 0, 1.0, 4.0)
        box(top, layout, POLYRES, 0, 0.4, 1.0, 3.6)
        box(top, layout, PSD, -0.2, 0, 1.2, 4.0)
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2])
