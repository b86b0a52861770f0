# Sizing arithmetic
import math
from dataclasses import dataclass

from . import calibration
from .netlist import TRIM_BITS

CODES = calibration.CODES
BIT_CODES = (0,) + tuple(2**bit for bit in range(TRIM_BITS))

# Band and limits of the 10 ps design, scaled with the target step
T_CAL_STEPS = 34.6
CODE_STEP_STEPS = 0.055
BAND_MARGIN = 2
EDGES = ("fall", "rise")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """Predicted steps of one corner: one list of 32 values an edge."""

    fall: tuple
    rise: tuple

    def mean(self):
        return [(fall + rise) / 2 for fall, rise in zip(self.fall, self.rise)]


def superpose(bit_steps):
    """The step at every code from the steps at code 0 and at each single bit.

    A code's step is the code-0 step plus the increment of each of its bits, because each bit switches its
    own capacitor pair on the node.
    """
    missing = [code for code in BIT_CODES if code not in bit_steps]
    if missing:
        raise SizingError(f"no step for code {missing[0]}")
    base = bit_steps[0]
    increments = [bit_steps[2**bit] - base for bit in range(TRIM_BITS)]
    return [base + sum(increment for bit, increment in enumerate(increments) if code >> bit & 1) for code in range(CODES)]


def table(steps_by_code):
    """A corner's Table from simulated steps at code 0 and each single bit (stagesim.Step values)."""
    return Table(tuple(superpose({code: step.fall for code, step in steps_by_code.items()})),
                 tuple(superpose({code: step.rise for code, step in steps_by_code.items()})))


def calibrate(corner_table, target_ps):
    """The calibrated code of a corner, the search's own verdict, and the largest rise from one code to the next."""
    steps = corner_table.mean()
    code, ok = calibration.search(steps, t_cal_ps=T_CAL_STEPS * target_ps)
    return code, ok, max(calibration.code_changes(steps))


def band_code(corner_table, target_ps):
    """The calibration threshold as a continuous code: where 32 mean steps cross T_cal, interpolated."""
    steps = corner_table.mean()
    limit = T_CAL_STEPS * target_ps / calibration.PATH_STEPS
    if steps[0] > limit:
        return (limit - steps[0]) / max(steps[1] - steps[0], 1e-12)
    if steps[-1] <= limit:
        return CODES - 1 + (limit - steps[-1]) / max(steps[-1] - steps[-2], 1e-12)
    for code in range(CODES - 1):
        if steps[code] <= limit < steps[code + 1]:
            return code + (limit - steps[code]) / (steps[code + 1] - steps[code])
    raise SizingError("the steps fall with the code, so no threshold can be placed")


def margins(tables, target_ps):
    """Codes to spare at the slow end (ss) and at the fast end (ff) of the trim band.

    The slow corner must calibrate at code 2 or above and the fast one at 29 or below.
    """
    low = band_code(tables["ss"], target_ps) - BAND_MARGIN
    high = (CODES - 1 - BAND_MARGIN) - band_code(tables["ff"], target_ps)
    return low, high


def worst_edge(values):
    """The edge whose value lies furthest from zero, as (edge, value); a tie goes to the falling edge."""
    if set(values) != set(EDGES):
        raise SizingError(f"expected the edges {', '.join(EDGES)}")
    edge = max(EDGES, key=lambda name: abs(values[name]))
    return edge, values[edge]


def solve_linear(jacobian, residual):
    """Solve J x = -r for a square system by Gaussian elimination with partial pivoting."""
    size = len(residual)
    if len(jacobian) != size or any(len(row) != size for row in jacobian):
        raise SizingError("the model's Jacobian is not square")
    rows = [list(map(float, row)) + [-float(value)] for row, value in zip(jacobian, residual)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise SizingError("the widths do not move the steps, so the model cannot be solved")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            factor = rows[index][column] / rows[column][column]
            rows[index] = [value - factor * other for value, other in zip(rows[index], rows[column])]
    solution = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows[column][index] * solution[index] for index in range(column + 1, size))
        solution[column] = (rows[column][size] - known) / rows[column][column]
    if not all(math.isfinite(value) for value in solution):
        raise SizingError("the model's solution is not finite")
    return solution


def step_rows(tables):
    """(corner, code, falling step, rising step) for every corner and code, corners in the order given."""
    return [(corner, code, found.fall[code], found.rise[code]) for corner, found in tables.items() for code in range(CODES)]


def summary(tables, target_ps):
    """corner -> (calibrated code, search verdict, largest code step, falling and rising steps at that code)."""
    found = {}
    for corner, corner_table in tables.items():
        code, ok, largest = calibrate(corner_table, target_ps)
        found[corner] = (code, ok, largest, corner_table.fall[code], corner_table.rise[code])
    return found


def markdown(tables, target_ps):
    lines = ["| corner | calibrated code | falling step | rising step | apart | largest code step |", "|---|---|---|---|---|---|"]
    for corner, (code, ok, largest, fall, rise) in summary(tables, target_ps).items():
        apart = 200 * abs(fall - rise) / (fall + rise)
        lines.append(f"| {corner} | {code}{'' if ok else ' (search failed)'} | {fall:.3f} ps | {rise:.3f} ps | "
                     f"{apart:.2f}% | {largest:.3f} ps |")
    lines += ["", "| corner | code | falling step (ps) | rising step (ps) |", "|---|---|---|---|"]
    lines += [f"| {corner} | {code} | {fall:.3f} | {rise:.3f} |" for corner, code, fall, rise in step_rows(tables)]
    return "\n".join(lines) + "\n"


def csv(tables):
    lines = ["corner,code,fall_ps,rise_ps"]
    lines += [f"{corner},{code},{fall:.4f},{rise:.4f}" for corner, code, fall, rise in step_rows(tables)]
    return "\n".join(lines) + "\n"
