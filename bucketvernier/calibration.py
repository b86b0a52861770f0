# Trim calibration arithmetic
from .netlist import TRIM_BITS

CODES = 2**TRIM_BITS

# T_cal is 32 steps of 10.8 ps, because the input stage adds one step ahead of node 1
PATH_STEPS = 32
T_CAL_PS = 346.0


class CalibrationError(ValueError):
    pass


def search(steps, t_cal_ps=T_CAL_PS, path_steps=PATH_STEPS):
    """MSB-first search on a table of mean steps; returns (code, ok).

    Each bit is kept while the full-scale threshold (path_steps times the step) stays at or below
    T_cal, as the chip does from its output code alone. The search has failed when it ends at a
    rail with the reading still on the wrong side.
    """
    if len(steps) != CODES:
        raise CalibrationError(f"expected {CODES} steps, got {len(steps)}")
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | 1 << bit
        if path_steps * steps[trial] <= t_cal_ps:
            code = trial
    full_scale = path_steps * steps[code]
    failed = (code == 0 and full_scale > t_cal_ps) or (code == CODES - 1 and full_scale <= t_cal_ps)
    return code, not failed


def code_changes(steps):
    """Changes of the step from each code to the next, code 1 first."""
    return [after - before for before, after in zip(steps, steps[1:])]
