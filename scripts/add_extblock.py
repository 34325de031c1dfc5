# Add the EXTBlock layer (111/0) over every rppd body of a GDS written by Magic.
# Magic's GDS output leaves the layer out, so without it neither the kit's
# extraction nor signoff's finds the resistor (see README, "Resistors").
#
# Usage: $PYTHON_EXE scripts/add_extblock.py IN.gds OUT.gds
# The body is PolyRes (128/0) where it lies under SalBlock (28/0) and pSD (14/0),
# the layers that Magic reads back as an rppd; EXTBlock covers it grown by
# 0.18 um, the grow that Magic's own cifout rule for EXTBLOCK gives.
import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(arguments):
    if len(arguments) != 2:
        print("add_extblock: usage: add_extblock.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = arguments
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        print(f"add_extblock: cannot read {source}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"add_extblock: {source} has {len(tops)} top cells, one is needed", file=sys.stderr)
        return 1
    top = tops[0]

    def region(pair):
        return db.Region(top.begin_shapes_rec(layout.layer(*pair)))

    bodies = region(POLYRES) & region(SALBLOCK) & region(PSD)
    grow = int(round(GROW_UM / layout.dbu))
    block = (bodies.sized(grow) + region(EXTBLOCK)).merged()
    target_layer = layout.layer(*EXTBLOCK)
    top.shapes(target_layer).clear()
    top.shapes(target_layer).insert(block)
    layout.write(target)
    print(f"add_extblock: {len(bodies)} rppd bodies in {top.name}, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
