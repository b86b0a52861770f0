# Arbiter bench figures
import math
import re
import sys

from .benchpost import FigureError, run

FIELD = re.compile(r"(\w+)=(\S+)")
# Node 3 falls and node 4 rises in the bench's line
NODES = {"3": "fall", "4": "rise"}

# An arbiter left undecided at capture in fewer than one conversion in 10^9
FAILURE_RATE = 1e-9


def parse(text):
    """Read arbiter.dat: decision times at skews either side of each offset, and the calibrated step."""
    decisions, step = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kind, _, rest = line.partition(" ")
        fields = dict(FIELD.findall(rest))
        try:
            if kind == "decision" and set(fields) == {"node", "skew", "time"}:
                key = (fields["node"], float(fields["skew"]))
                if fields["node"] not in NODES or key in decisions:
                    raise FigureError(f"line {number}: unexpected decision {line.strip()!r}")
                decisions[key] = float(fields["time"])
            elif kind == "step" and set(fields) == {"step"} and step is None:
                step = float(fields["step"])
            else:
                raise FigureError(f"line {number}: unknown record {line.strip()!r}")
        except ValueError as error:
            if isinstance(error, FigureError):
                raise
            raise FigureError(f"line {number}: not a number in {line.strip()!r}") from None
    if step is None or step <= 0:
        raise FigureError("the calibrated step is missing")
    return decisions, step


def figures(decisions, step):
    found = {}
    for node in NODES:
        taus, quick = [], []
        for sign in (1, -1):
            near = [(s, t) for (n, s), t in decisions.items() if n == node and s * sign > 0]
            if len(near) != 2:
                raise FigureError(f"the {node} arbiter needs two decisions on the {'+' if sign > 0 else '-'} side")
            (small, t_small), (large, t_large) = sorted(near, key=lambda item: abs(item[0]))
            if abs(large) <= abs(small):
                raise FigureError(f"the {node} arbiter's skews {small} and {large} ps are not apart")

            # Regeneration: each e-fold of the skew costs one time constant
            tau = (t_small - t_large) / math.log(abs(large) / abs(small))
            if tau <= 0:
                raise FigureError(f"the {node} arbiter decides no later at {small} ps than at {large} ps")
            taus.append(tau)
            quick.append((abs(small), t_small, tau))
        tau = sum(taus) / len(taus)

        # Capture: the skew that resolves just in time is met by a uniform input in 2 x skew / LSB of conversions
        skew_fail = FAILURE_RATE * step / 2
        capture = max(t + tau * math.log(s / skew_fail) for s, t, _ in quick)
        found[f"tau_{NODES[node]}_ps"] = tau
        found[f"capture_{NODES[node]}_ps"] = capture
    found["tau_ps"] = max(found[f"tau_{name}_ps"] for name in NODES.values())
    found["capture_ps"] = max(found[f"capture_{name}_ps"] for name in NODES.values())
    return found


def main(argv=None):
    return run(argv, "arbiter.dat", lambda text: figures(*parse(text)), "arbiter figures")


if __name__ == "__main__":
    sys.exit(main())
