# Stage bench figures
import os
import re
import sys
from pathlib import Path

from . import calibration
from .benchpost import FigureError, run

FIELD = re.compile(r"(\w+)=(\S+)")
CODE_PARAM = re.compile(r"^\.param\s+code\s*=\s*(\d+)\b", re.M)
MC_DECKS = ("benches/stage_mc.sp", "benches/arbiter_mc.sp")
CODE_KEYS = ("code", "fall", "rise", "delay", "lead3", "lead4")
LEAD1_KEYS = ("node", "fall", "rise", "lead")


def _numbers(line, keys, number):
    fields = dict(FIELD.findall(line))
    if set(fields) != set(keys):
        raise FigureError(f"line {number}: expected {', '.join(keys)}, read {line.strip()!r}")
    try:
        return {key: float(fields[key]) for key in keys}
    except ValueError:
        raise FigureError(f"line {number}: not a number in {line.strip()!r}") from None


def parse(text):
    """Read the bench's steps.dat: one line a code, the deck's calibrated code, two one-step-lead runs."""
    codes, lead1, calibrated = {}, {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("code="):
            row = _numbers(line, CODE_KEYS, number)
            if int(row["code"]) in codes:
                raise FigureError(f"line {number}: code {int(row['code'])} appears twice")
            codes[int(row["code"])] = row
        elif line.startswith("lead1 "):
            row = _numbers(line[6:], LEAD1_KEYS, number)
            if int(row["node"]) in lead1:
                raise FigureError(f"line {number}: node {int(row['node'])} appears twice")
            lead1[int(row["node"])] = row
        elif line.startswith("calibrated="):
            if calibrated is not None:
                raise FigureError(f"line {number}: a second calibrated code")
            calibrated = int(_numbers(line, ("calibrated",), number)["calibrated"])
        else:
            raise FigureError(f"line {number}: unknown record {line.strip()!r}")
    if sorted(codes) != list(range(calibration.CODES)):
        raise FigureError(f"steps for codes {sorted(codes)} instead of 0 to {calibration.CODES - 1}")
    if calibrated is None:
        raise FigureError("the deck's calibrated code is missing")
    if sorted(lead1) != [3, 4]:
        raise FigureError("the one-step-lead runs of nodes 3 and 4 are missing")
    return [codes[code] for code in range(calibration.CODES)], calibrated, lead1


def figures(rows, calibrated, lead1):
    means = [(row["fall"] + row["rise"]) / 2 for row in rows]
    code, ok = calibration.search(means)
    if not ok:
        raise FigureError(f"calibration ends at code {code} with the reading on the wrong side")
    if code != calibrated:
        raise FigureError(f"the deck calibrated to code {calibrated}, the search gives {code}")
    changes = calibration.code_changes(means)
    row = rows[code]
    step = means[code]

    # START must lead by three steps or more at both measured nodes, at every code
    lead_steps = min(min(r["lead3"], r["lead4"]) / m for r, m in zip(rows, means))

    # One-step lead: the falling step read where node 3 leads by a step, the rising where node 4 does
    step_lead1 = (lead1[3]["fall"] + lead1[4]["rise"]) / 2
    return {
        "trim_code_cal": code,
        "step_cal_ps": step,
        "step_fall_ps": row["fall"],
        "step_rise_ps": row["rise"],
        "rise_fall_pct": 100 * abs(row["rise"] - row["fall"]) / step,
        "stage_delay_ps": row["delay"],
        "step_code0_ps": means[0],
        "step_code31_ps": means[-1],
        "code_step_max_ps": max(changes),
        "code_step_min_ps": min(changes),
        "lead_min_steps": lead_steps,
        "lead1_node3_steps": lead1[3]["lead"] / step,
        "lead1_node4_steps": lead1[4]["lead"] / step,
        "step_lead1_ps": step_lead1,
        "lead_shift_lsb": abs(step_lead1 - step) / step,
    }


def mc_codes(root):
    """The fixed trim code of each Monte Carlo deck."""
    found = {}
    for name in MC_DECKS:
        path = Path(root) / name
        if not path.is_file():
            raise FigureError(f"{path} is missing")
        codes = CODE_PARAM.findall(path.read_text())
        if len(codes) != 1:
            raise FigureError(f"{path} must set .param code exactly once")
        found[name] = int(codes[0])
    return found


def corner_figures(text):
    try:
        found = figures(*parse(text))
    except calibration.CalibrationError as error:
        raise FigureError(str(error)) from None

    # The Monte Carlo samples run at the code calibrated at nominal tt
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        codes = mc_codes(Path.cwd())
        for name, code in codes.items():
            print(f"stage figures: {name} runs at code {code}, tt calibrates to {found['trim_code_cal']}")
        found["mc_code_matches"] = int(all(code == found["trim_code_cal"] for code in codes.values()))
    return found


def main(argv=None):
    return run(argv, "steps.dat", corner_figures, "stage figures")


if __name__ == "__main__":
    sys.exit(main())
