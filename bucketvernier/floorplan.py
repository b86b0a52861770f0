# Block floorplan arithmetic
import math
from dataclasses import dataclass

# 31 stages and one load stage, each in its own row
ROWS = 32
ARBITER_COLUMNS = 2
COLUMN_GAP = 0.5
BUDGET = 16000.0


class FloorplanError(ValueError):
    pass


@dataclass
class Outline:
    width: float
    height: float

    @property
    def area(self):
        return self.width * self.height


def plan(stage, arbiter, slices):
    """Area of the block: a column of stage rows and two columns of arbiter slots beside it.

    slices maps each part of a stage cell to its width; the parts must fill the cell.
    """
    for name, outline in (("stage", stage), ("arbiter", arbiter)):
        if outline.width <= 0 or outline.height <= 0:
            raise FloorplanError(f"{name} outline {outline.width} x {outline.height} um is empty")
    if abs(sum(slices.values()) - stage.width) > 1e-6:
        raise FloorplanError(f"the stage parts add up to {sum(slices.values()):.3f} um, not {stage.width:.3f} um")

    # Two stage rows hold one arbiter slot in each arbiter column
    slot = 2 * stage.height
    if arbiter.height > slot + 1e-9:
        raise FloorplanError(f"arbiter is {arbiter.height:.2f} um tall, over its {slot:.2f} um slot")
    slots = ARBITER_COLUMNS * ROWS // 2
    if slots < ROWS:
        raise FloorplanError(f"{slots} slots hold fewer than 31 arbiters and the input gate")

    height = ROWS * stage.height
    width = stage.width + COLUMN_GAP + ARBITER_COLUMNS * arbiter.width
    row = {name: part * stage.height for name, part in slices.items()}
    row["arbiter columns (31 arbiters, input gate)"] = ARBITER_COLUMNS * arbiter.width * stage.height
    row["gap to the arbiters"] = COLUMN_GAP * stage.height
    return {"width": width, "height": height, "total": width * height, "row": row,
            "slot": (arbiter.width, slot), "within_budget": width * height <= BUDGET}


def table(found):
    """The breakdown as Markdown rows: one row of the block, then the block."""
    lines = ["| part | um2 a row | um2 in 32 rows |", "|---|---|---|"]
    for name, area in found["row"].items():
        lines.append(f"| {name} | {area:.1f} | {ROWS * area:.0f} |")
    total = sum(found["row"].values())
    lines.append(f"| row | {total:.1f} | {ROWS * total:.0f} |")
    if not math.isclose(ROWS * total, found["total"], rel_tol=1e-9):
        raise FloorplanError("the rows do not add up to the block")
    lines.append(f"| block, {found['width']:.2f} x {found['height']:.2f} um | | {found['total']:.0f} |")
    return "\n".join(lines)
