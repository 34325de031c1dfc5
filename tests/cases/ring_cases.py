# Guard ring test cases

import os
import random
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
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

WIDTH = 0.6
CONTACT = 0.16
PITCH = 0.36
PSD_MARGIN = 0.03


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def text(self, layer, string, x, y, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DText(string, x, y))

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(path, options)
        print(f"ring_cases.py: wrote {path}")
        return path


# Draw an nmos: active, a gate across it and one contact each side
def mos(case, x, y):
    case.box(ACTIV, x, y, x + 0.8, y + 1.0)
    case.box(GATPOLY, x + 0.335, y - 0.18, x + 0.465, y + 1.18)
    for left in (x + 0.07, x + 0.57):
        case.box(CONT, left, y + 0.42, left + CONTACT, y + 0.58)


def mim(case, x1, y1, x2, y2):
    case.box(MIM, x1, y1, x2, y2)


def rppd(case, x, y):
    case.box(GATPOLY, x, y, x + 0.5, y + 2.0)
    case.box(POLYRES, x - 0.1, y + 0.4, x + 0.6, y + 1.6)
    case.box(EXTBLOCK, x - 0.1, y + 0.4, x + 0.6, y + 1.6)


# Draw an rppd as Magic writes it: GatPoly on the two heads only, the body on PolyRes
def rppd_magic(case, x, y):
    case.box(GATPOLY, x, y, x + 0.5, y + 0.4)
    case.box(GATPOLY, x, y + 1.6, x + 0.5, y + 2.0)
    case.box(POLYRES, x, y + 0.4, x + 0.5, y + 1.6)
    case.box(EXTBLOCK, x - 0.18, y + 0.22, x + 0.68, y + 1.78)


# Draw a stand-in for the npn13G2 PCell: its marker, emitter and own uncontacted p+ ring
def hbt(case, x, y):
    case.box(TRANS, x - 2.45, y - 2.43, x + 2.45, y + 2.88)
    case.box(EMWIND, x - 0.035, y - 0.45, x + 0.035, y + 0.45)
    ring_boxes(case, x - 2.65, y - 2.63, x + 2.65, y + 3.08, 0.5, layers=(ACTIV,))
    ring_boxes(case, x - 2.45, y - 2.43, x + 2.45, y + 2.88, 0.9, layers=(PSD,))


# Paint four abutting strips around an inner box
def ring_boxes(case, x1, y1, x2, y2, width, layers, gap=None, cell=None):
    strips = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for layer in layers:
        grow = PSD_MARGIN if layer == PSD else 0.0
        for sx1, sy1, sx2, sy2 in strips:
            pieces = [(sx1, sx2)]
            if gap is not None and sy1 == y2:
                pieces = [(sx1, gap[0]), (gap[1], sx2)]
            for px1, px2 in pieces:
                case.box(layer, px1 - grow, sy1 - grow, px2 + grow, sy2 + grow, cell)


# Draw a guard ring as the library does, with options to break it
def ring(case, x1, y1, x2, y2, net="VSS", gap=None, contacts=True, metal=True,
         label="top", label_offset=None, contact_shift=0.0):
    ring_boxes(case, x1, y1, x2, y2, WIDTH, (ACTIV, PSD), gap)
    if metal:
        ring_boxes(case, x1, y1, x2, y2, WIDTH, (METAL1,), gap)

    # Contacts along the middle of each strip
    if contacts:
        middle = WIDTH / 2
        count = int((x2 - x1 + WIDTH) / PITCH)
        for step in range(count):
            cx = x1 - middle + step * PITCH
            for cy, shift in ((y1 - middle, -contact_shift), (y2 + middle, contact_shift)):
                if gap and cy > y2 and cx + CONTACT / 2 > gap[0] and cx - CONTACT / 2 < gap[1]:
                    continue
                case.box(CONT, cx - CONTACT / 2, cy - CONTACT / 2 + shift,
                         cx + CONTACT / 2, cy + CONTACT / 2 + shift)
        count = int((y2 - y1) / PITCH)
        for step in range(count):
            cy = y1 + PITCH / 2 + step * PITCH
            for cx, shift in ((x1 - middle, -contact_shift), (x2 + middle, contact_shift)):
                case.box(CONT, cx - CONTACT / 2 + shift, cy - CONTACT / 2,
                         cx + CONTACT / 2 + shift, cy + CONTACT / 2)

    # Port label on the bottom strip
    if label is None:
        return
    lx = (x1 + x2) / 2
    ly = y1 - WIDTH / 2
    if label_offset is not None:
        ly = y1 - WIDTH - label_offset
    if label == "top":
        case.text(METAL1_TEXT, net, lx, ly)
        case.box(METAL1_PIN, x1 - WIDTH, y1 - WIDTH, x2 + WIDTH, y1)
    elif label == "pin":
        case.text(METAL1_PIN, net, lx, ly)
    elif label == "subcell":
        holder = case.layout.create_cell(case.name + "_label")
        case.text(METAL1_TEXT, net, 0, 0, holder)
        case.top.insert(db.DCellInstArray(holder.cell_index(), db.DTrans(lx, ly)))


def build(folder):
    cases = []

    def new(name):
        case = Case(name)
        cases.append(case)
        return case

    # Intact rings
    case = new("one_mos")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5)

    case = new("two_mos")
    mos(case, 0, 0)
    mos(case, 1.5, 0)
    ring(case, -0.5, -0.5, 2.8, 1.5)

    case = new("resistor")
    rppd(case, 0, 0)
    ring(case, -0.5, -0.5, 1.0, 2.5)

    case = new("resistor_magic")
    rppd_magic(case, 0, 0)
    ring(case, -0.5, -0.5, 1.0, 2.5)

    case = new("mim_at_edge")
    mim(case, 0, 0, 2, 2)
    ring(case, 0, 0, 2, 2)

    case = new("label_just_inside")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, label_offset=-0.001)

    # Rings broken or missing
    case = new("no_ring")
    mos(case, 0, 0)

    case = new("ring_gap")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, gap=(0.3, 0.5))

    case = new("ring_gap_one_dbu")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, gap=(0.4, 0.401))

    case = new("ring_in_nwell")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5)
    case.box(NWELL, -1.5, -1.5, 2.3, 2.5)

    case = new("no_label")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, label=None)

    case = new("label_pin_only")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, label="pin")

    case = new("label_in_subcell")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, label="subcell")

    case = new("label_just_outside")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, label_offset=0.001)

    case = new("no_contacts")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, contacts=False)

    # Push every contact outward until it crosses the ring's outer edge by 1 nm
    case = new("contacts_off_ring")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, contact_shift=WIDTH / 2 - CONTACT / 2 + 0.001)

    # Contacts whose outer edges meet the ring's outer edge still lie on it
    case = new("contacts_at_edge")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, contact_shift=WIDTH / 2 - CONTACT / 2)

    case = new("no_metal")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, metal=False)

    # Devices outside or across the ring
    case = new("device_outside")
    mos(case, 0, 0)
    mos(case, 3.0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5)

    # Put the ring's inner edge 5 nm inside the gate's left edge
    case = new("mos_past_edge")
    mos(case, 0, 0)
    ring(case, 0.34, -0.5, 1.3, 1.5)

    case = new("mim_past_edge")
    mim(case, 0, 0, 2.001, 2)
    ring(case, 0, 0, 2, 2)

    # HBTs with their own rings
    case = new("hbt_pair")
    hbt(case, 0, 0)
    hbt(case, 8, 0)
    ring(case, -4, -4, 12, 4.5)

    case = new("hbt_pair_no_ring")
    hbt(case, 0, 0)
    hbt(case, 8, 0)

    case = new("hbt_pair_shared")
    hbt(case, 0, 0)
    hbt(case, 5.8, 0)
    ring(case, -3.15, -3.13, 8.95, 3.58, label="top")

    case = new("hbt_one_gap")
    hbt(case, 0, 0)
    ring(case, -4, -4, 4, 4.5, gap=(-0.2, 0.2))

    case = new("hbt_one_no_ring")
    hbt(case, 0, 0)

    # Nested rings, the label on one of them, in both orders
    case = new("nested_outer_label")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5, label=None)
    ring(case, -2.0, -2.0, 2.8, 3.0)

    case = new("nested_inner_label")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5)
    ring(case, -2.0, -2.0, 2.8, 3.0, label=None)

    # Two rings holding unequal counts, in both orders
    case = new("rings_left_holds_more")
    mos(case, 0, 0)
    mos(case, 1.5, 0)
    mos(case, 5.0, 0)
    ring(case, -0.5, -0.5, 2.8, 1.5)
    ring(case, 4.5, -0.5, 5.8, 1.5)

    case = new("rings_right_holds_more")
    mos(case, 0, 0)
    mos(case, 3.5, 0)
    mos(case, 5.0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5)
    ring(case, 3.0, -0.5, 6.3, 1.5)

    # Inputs without devices or with two top cells
    new("empty")

    case = new("ring_only")
    ring(case, -0.5, -0.5, 1.3, 1.5)

    case = new("two_tops")
    mos(case, 0, 0)
    ring(case, -0.5, -0.5, 1.3, 1.5)
    spare = case.layout.create_cell("spare")
    case.box(MIM, 10, 0, 12, 2, spare)

    paths = [case.write(folder) for case in cases]

    # Files that are no GDS or a cut one
    generator = random.Random(20240)
    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "wb") as handle:
        handle.write(bytes(generator.randrange(256) for _ in range(4096)))
    print(f"ring_cases.py: wrote {garbled}")

    with open(paths[0], "rb") as handle:
        data = handle.read()
    truncated = os.path.join(folder, "truncated.gds")
    with open(truncated, "wb") as handle:
        handle.write(data[: len(data) // 2])
    print(f"ring_cases.py: wrote {truncated}")

    blank = os.path.join(folder, "zero_bytes.gds")
    open(blank, "wb").close()
    print(f"ring_cases.py: wrote {blank}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: ring_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    build(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
