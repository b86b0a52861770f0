# Floorplan breakdown from the drawn cells
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bucketvernier import design as designfile  # noqa: E402
from bucketvernier.floorplan import Outline, plan, table  # noqa: E402
from bucketvernier.layout import stage, trim  # noqa: E402
from bucketvernier.layout.gates import line_row  # noqa: E402


def fail(message):
    """Stop with status 1; KLayout ends a script that raises SystemExit with a message with status 0."""
    print(message, file=sys.stderr)
    sys.exit(1)


def outline(gds_dir, name):
    layout = db.Layout()
    layout.read(f"{gds_dir}/{name}.gds")
    box = layout.cell(name).dbbox()
    return Outline(box.width(), box.height())


def slices(sizes, width):
    """Widths of the parts of stage_rise, the wider flavour, from the placement that draws it."""
    bank, row = trim.plan(sizes), line_row(sizes)
    placed, _ = stage.placement(sizes, "rise", stage.row_start(bank, row))
    by_name = {slot.name: slot for slot in placed}
    dummies = by_name["TAPS1"].x - by_name["DUMS"].x
    taps = by_name["START"].x - by_name["TAPS1"].x
    return {"trim bank": by_name["DUMS"].x, "dummies (DUMS, DUMT)": dummies,
            "taps (tap and relay on each line)": taps, "START and STOP inverters": width - by_name["START"].x}


sizes = designfile.load(globals().get("design", "design/coarse_tdc.toml"))
gds = globals().get("gds", "build/gds")
stage_outline = outline(gds, "stage_rise")
if outline(gds, "stage_fall") != stage_outline:
    fail("floorplan: stage_fall and stage_rise differ in outline")
found = plan(stage_outline, outline(gds, "arb_nand"), slices(sizes, stage_outline.width))
print(table(found))
print(f"floorplan: {found['total']:.0f} um2, {'within' if found['within_budget'] else 'over'} the 16,000 um2 budget")
if not found["within_budget"]:
    sys.exit(1)
