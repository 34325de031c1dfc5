# npn13G2 device cell from the kit PCell

import sys

import klayout.db as db

NX_LOW = 1
NX_HIGH = 10
EMITTER_WINDOW = (33, 0)
METAL2 = (10, 0)


def fail(message):
    print(f"npn13g2.py: {message}", file=sys.stderr)
    sys.exit(1)


# Read the size and output path given with -rd
def read_arguments():
    names = globals()
    if "output" not in names or not str(names["output"]).strip():
        fail("no output path, give one with -rd output=FILE.gds")
    if "nx" not in names:
        fail(f"no nx, give one with -rd nx=N (N from {NX_LOW} to {NX_HIGH})")
    text = str(names["nx"]).strip()
    if not text.isdigit() or not NX_LOW <= int(text) <= NX_HIGH:
        fail(f"nx is '{text}', allowed integers are {NX_LOW} to {NX_HIGH}")
    return int(text), str(names["output"]).strip()


def main():
    count, path = read_arguments()

    # Instantiate the PCell
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if db.Library.library_by_name("SG13_dev") is None:
        fail("library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    if device is None:
        fail("SG13_dev has no PCell npn13G2")

    # Flatten into a plain cell named after the size, so that sizes can share one Magic session
    top = layout.create_cell(f"npn13g2_nx{count}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    if len(layout.top_cells()) != 1:
        fail(f"expected one top cell, found {[cell.name for cell in layout.top_cells()]}")

    # Check that the PCell drew every emitter
    window = layout.find_layer(*EMITTER_WINDOW)
    emitters = 0 if window is None else top.shapes(window).size()
    if emitters != count:
        fail(f"PCell drew {emitters} emitter windows for Nx = {count}")

    # Check the frame that lib/hbt_pair.tcl places and routes by
    stretch = 1.85 * (count - 1)
    expected = db.DBox(-3.35, -3.33, stretch + 3.35, 3.78).to_itype(layout.dbu)
    if top.bbox() != expected:
        fail(f"cell frame {top.dbbox()} differs from {expected.to_dtype(layout.dbu)} that lib/hbt_pair.tcl expects")

    # Check the Metal2 plate over the emitters, which lib/hbt_pair.tcl takes the emitters up from
    metal2 = layout.find_layer(*METAL2)
    plate = db.DBox(-0.925, -0.785, stretch + 0.925, 0.77).to_itype(layout.dbu)
    plates = [] if metal2 is None else [shape.bbox() for shape in top.shapes(metal2).each()]
    if plates != [plate]:
        fail(f"Metal2 of the emitters is {plates}, where lib/hbt_pair.tcl expects the one plate {plate}")

    # Write without PCell context, so readers see plain geometry
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    try:
        layout.write(path, options)
    except Exception as error:
        fail(f"cannot write {path}: {error}")
    print(f"npn13g2.py: wrote {path} (cell {top.name}, {emitters} emitters)")


main()
