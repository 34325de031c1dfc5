# Test helper: for each box of a list, whether a layer of a GDS covers it, and how many shapes lie inside it
#
#   $PYTHON_EXE tests/gds_boxes.py CELL.gds BOXES.txt
#
# BOXES.txt holds lines "LAYER/DATATYPE X1 Y1 X2 Y2" in um. Each output line is
# "covered COUNT": covered is 1 where the merged layer covers the whole box, and
# COUNT is the number of the layer's shapes (flattened) wholly inside the box.

import sys

import klayout.db as db


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: gds_boxes.py CELL.gds BOXES.txt")
    layout = db.Layout()
    try:
        layout.read(sys.argv[1])
    except Exception as error:
        sys.exit(f"gds_boxes.py: cannot read {sys.argv[1]}: {error}")
    if len(layout.top_cells()) != 1:
        sys.exit(f"gds_boxes.py: {sys.argv[1]} has {len(layout.top_cells())} top cells")
    top = layout.top_cell()
    regions = {}
    with open(sys.argv[2]) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                layer, datatype = (int(part) for part in fields[0].split("/"))
                x1, y1, x2, y2 = (float(value) for value in fields[1:5])
            except ValueError:
                sys.exit(f"gds_boxes.py: line {number} is not 'LAYER/DATATYPE X1 Y1 X2 Y2': {line.strip()}")
            if (layer, datatype) not in regions:
                index = layout.find_layer(layer, datatype)
                region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
                regions[(layer, datatype)] = (region.merged(), region)
            merged, shapes = regions[(layer, datatype)]
            box = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
            covered = 1 if (box - merged).is_empty() else 0
            inside = shapes.inside(box).count()
            print(covered, inside)


main()
