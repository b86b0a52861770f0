# Stage column for the abutment check
import sys

import klayout.db as db


def fail(message):
    """Stop with status 1; KLayout ends a script that raises SystemExit with a message with status 0."""
    print(message, file=sys.stderr)
    sys.exit(1)

ROWS = 4


def build(gds_dir, out):
    """Four rows of the stage cells as the block stacks them: every other row turned by 180 degrees,
    so that neighbouring rows share their rails and the lines run on in a serpentine."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("stage_rise", "stage_fall"):
        layout.read(f"{gds_dir}/{name}.gds")
    top = layout.create_cell("column")
    rise, fall = layout.cell("stage_rise"), layout.cell("stage_fall")
    if rise is None or fall is None:
        fail("column: stage_rise or stage_fall is missing")
    if rise.bbox() != fall.bbox():
        fail("column: the two stage cells differ in outline")
    width, height = rise.bbox().width(), rise.bbox().height()

    # Place the rows, turning every other one about its centre
    for row in range(ROWS):
        if row % 2 == 0:
            trans = db.Trans(db.Trans.R0, 0, row * height)
        else:
            trans = db.Trans(db.Trans.R180, width, (row + 1) * height)
        cell = rise if row % 2 == 0 else fall
        top.insert(db.CellInstArray(cell.cell_index(), trans))
    layout.write(out)
    print(f"column: {ROWS} rows, {width / 1000:.2f} x {ROWS * height / 1000:.2f} um, written to {out}")


gds_arg = globals().get("gds", "build/gds")
out_arg = globals().get("out", "build/column/column.gds")
build(gds_arg, out_arg)
