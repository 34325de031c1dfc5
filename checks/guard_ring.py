# Guard ring check

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
MIM = (36, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

KINDS = ("MOS gate", "HBT", "resistor", "MIM capacitor")
PROGRAM = "guard_ring.py"

# A GDS file opens with a HEADER record: length 6, record type 0x00, data type 0x02
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def position(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


# Read the file and take its only top cell
def read_layout(path):
    if not os.path.isfile(path):
        raise InputError("no such file")
    try:
        with open(path, "rb") as handle:
            header = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise InputError(f"cannot open: {error.strerror}")
    if not header:
        raise InputError("the file is empty, not a GDS file")
    if header != GDS_HEADER:
        raise InputError("not a GDS file (it does not open with a GDS HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        lines = str(error).splitlines()
        raise InputError(f"cannot read as GDS: {lines[0] if lines else type(error).__name__}")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"expected exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def top_texts(layout, top, layer):
    texts = db.Texts()
    index = layout.find_layer(*layer)
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.insert(shape.text)
    return texts


def all_texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


# Collect devices as (kind, polygon), numbered left to right
def find_devices(layout, top):
    def layer(spec):
        return flat_region(layout, top, spec)

    gatpoly = layer(GATPOLY)
    hbt = (layer(TRANS) + layer(EMWIND)).merged()
    groups = [
        ("MOS gate", (gatpoly & layer(ACTIV)) - hbt),
        ("HBT", hbt),
        # Magic writes an rppd body on PolyRes alone, with GatPoly only on its heads
        ("resistor", (gatpoly + layer(POLYRES)) & (layer(POLYRES) + layer(EXTBLOCK))),
        ("MIM capacitor", layer(MIM)),
    ]
    devices = []
    for kind, region in groups:
        for polygon in region.merged().each():
            devices.append((kind, polygon))
    devices.sort(key=lambda item: (item[1].bbox().left, item[1].bbox().bottom, KINDS.index(item[0])))
    return devices


def count_kinds(devices):
    counts = [(kind, sum(1 for item in devices if item[0] == kind)) for kind in KINDS]
    return ", ".join(plural(count, kind) for kind, count in counts if count)


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


# A ring is one merged polygon of substrate p+ active, and a device is
# enclosed when it lies wholly inside one of that polygon's holes. The
# npn13G2 PCell's own ring holds only its own device, so it can only stand
# for the cell's ring when the cell has that one device. Rings that abut
# merge into one polygon, and then every hole of it counts.
def enclosed(ring, devices):
    holes = db.Region()
    for index in range(ring.holes()):
        holes.insert(db.Polygon(list(ring.each_point_hole(index))))
    inside = []
    for number, (kind, polygon) in enumerate(devices, start=1):
        if not db.Region(polygon).inside(holes).is_empty():
            inside.append(number)
    return inside


# Find a p+ shape around all devices that fails to close, and where its gap reaches out
def find_open_ring(polygons, devices, dbu):
    extent = db.Box()
    device_area = db.Region()
    for kind, polygon in devices:
        extent += polygon.bbox()
        device_area.insert(polygon)

    for polygon in polygons:
        frame = polygon.bbox()
        if not (frame.contains(extent.p1) and frame.contains(extent.p2)):
            continue
        if device_area.not_inside(db.Region(hull(polygon))).is_empty():
            continue
        outline = db.Region(frame)
        channel = (outline - db.Region(polygon)).interacting(device_area)
        mouth = channel & (outline - outline.sized(-1))
        if mouth.is_empty():
            return "ring open: the p+ active around the devices does not close"
        return f"ring open: the p+ active around the devices has a gap at {position(mouth.bbox(), dbu)}"
    return None


# Check contacts, Metal1 and port label of one ring. The label must be a text
# on 8/25 in the top cell, because Magic writes port names there and the kit's
# LVS reads labels only from 8/25. The pin boxes on 8/2 carry no name.
def ring_problem(layout, top, ring, contacts, metal1, texts, dbu):
    where = f"the ring with bounding box {box_text(ring.bbox(), dbu)}"
    ring_contacts = contacts.inside(db.Region(ring))
    if ring_contacts.is_empty():
        return f"ring without contacts: no Cont 6/0 lies on the p+ active of {where}", None
    ring_metal = metal1.interacting(ring_contacts)
    if ring_metal.is_empty():
        return f"ring without Metal1: no Metal1 8/0 covers a contact of {where}", None

    labels = texts.interacting(ring_metal)
    if labels.is_empty():
        line = f"ring without a port label: no Metal1 text (8/25) in the top cell lies on the Metal1 of {where}"
        nested = all_texts(layout, top, METAL1_TEXT).interacting(ring_metal)
        pins = all_texts(layout, top, METAL1_PIN).interacting(ring_metal)
        if not nested.is_empty():
            names = sorted({text.string for text in nested.each()})
            line += f" (texts {', '.join(names)} sit only in subcells)"
        elif not pins.is_empty():
            names = sorted({text.string for text in pins.each()})
            line += f" (texts {', '.join(names)} are on 8/2, which the kit's LVS does not read as labels)"
        return line, None

    names = sorted({text.string for text in labels.each()})
    return None, {"net": ",".join(names), "contacts": ring_contacts.count()}


def check(layout, top):
    dbu = layout.dbu
    shapes = sum(top.shapes(index).size() for index in layout.layer_indexes())
    if shapes == 0 and top.child_cells() == 0:
        return [f"FAIL: top cell {top.name} has no shapes"]

    devices = find_devices(layout, top)
    if not devices:
        return [f"FAIL: no devices in cell {top.name} (looked for MOS gates, npn13G2 HBTs, rppd resistors and MIM capacitors)"]
    total = len(devices)

    # Take substrate p+ active, leaving out p+ in NWell, which is no substrate tap
    psub = flat_region(layout, top, ACTIV) & flat_region(layout, top, PSD)
    psub = (psub - flat_region(layout, top, NSD) - flat_region(layout, top, NWELL)).merged()
    polygons = sorted(psub.each(), key=lambda polygon: -hull(polygon).area())
    rings = [(polygon, enclosed(polygon, devices)) for polygon in polygons if polygon.holes() > 0]

    # Pass on the first ring, largest first, that encloses every device and is complete
    contacts = flat_region(layout, top, CONT)
    metal1 = flat_region(layout, top, METAL1)
    texts = top_texts(layout, top, METAL1_TEXT)
    first_problem = None
    for ring, inside in rings:
        if len(inside) != total:
            continue
        problem, found = ring_problem(layout, top, ring, contacts, metal1, texts, dbu)
        if found:
            return [f"pass: ring on net {found['net']} with {plural(found['contacts'], 'contact')} "
                    f"encloses {plural(total, 'device')} ({count_kinds(devices)}) in cell {top.name}"]
        first_problem = first_problem or problem

    # Report an open ring ahead of a smaller closed one
    gap = find_open_ring(polygons, devices, dbu)
    if gap:
        return [f"FAIL: {gap}"]
    if first_problem:
        return [f"FAIL: {first_problem}"]

    # Name the devices outside the ring that holds the most
    if rings:
        ring, inside = max(rings, key=lambda item: (len(item[1]), hull(item[0]).area()))
        lines = [f"FAIL: no ring encloses every device; the ring with bounding box "
                 f"{box_text(ring.bbox(), dbu)} encloses {len(inside)} of {total}"]
        for number, (kind, polygon) in enumerate(devices, start=1):
            if number not in inside:
                lines.append(f"FAIL: device {number} ({kind}) at {position(polygon.bbox(), dbu)} is outside the ring")
        return lines

    return [f"FAIL: no ring: no closed ring of substrate p+ active (Activ 1/0 in pSD 14/0, outside NWell 31/0) in cell {top.name}"]


def main(arguments):
    if len(arguments) != 1:
        print(f"usage: {PROGRAM} CELL.gds", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        layout, top = read_layout(path)
    except InputError as error:
        print(f"{PROGRAM}: {path}: ERROR: {error}")
        return 2

    lines = check(layout, top)
    for line in lines:
        print(f"{PROGRAM}: {path}: {line}")
    return 0 if lines[0].startswith("pass:") else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
