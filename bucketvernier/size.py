# Sizing tool
import math
import time
from pathlib import Path

from . import design as designfile
from . import mergecheck, sizing, stagesim

CORNERS = ("tt", "ss", "ff")

# The tool moves START's NMOS and PMOS widths and the trim capacitors' length, as logarithms
VARIABLES = ("start NMOS width", "start PMOS width", "trim capacitor length")
PERTURBATION = (0.05, 0.05, 0.08)

# Aim below the 0.55 ps code step, so that the grid of the drawn sizes keeps it
CODE_STEP_AIM = 0.053
SIGMA_LIMIT_PS = 1.0
BALANCE_CODE = 16
LIMIT_LOG = 0.5


def snap(value, grid=designfile.GRID_UM):
    return round(round(value / grid) * grid, 6)


def scaled(sizes, x):
    """The design with START's widths and the trim capacitors' length scaled by exp(x), on the 10 nm grid."""
    new = {section: dict(devices) if isinstance(devices, dict) else devices for section, devices in sizes.items()}
    for name, factor in (("nmos", x[0]), ("pmos", x[1])):
        device = sizes["start"][name]
        finger = snap(device.finger * math.exp(factor))
        new["start"][name] = designfile.Device(round(finger * device.ng, 6), device.l, device.ng, device.count)
    for name in ("ncap", "pcap"):
        device = sizes["trim"][name]
        new["trim"][name] = designfile.Device(device.w, snap(device.l * math.exp(x[2])), device.ng, device.count)
    return new


def residuals(tables, target_ps):
    """Balance of the edges at tt, the slow corner's largest code step against its aim, and the band's centring."""
    tt, ss = tables["tt"], tables["ss"]
    balance = tt.fall[BALANCE_CODE] - tt.rise[BALANCE_CODE]
    steps = ss.mean()
    code_step = max(after - before for before, after in zip(steps, steps[1:]))
    low, high = sizing.margins(tables, target_ps)
    return [balance, code_step - CODE_STEP_AIM * target_ps, low - high]


def evaluate(sizes, corners, out, label, load_ff, wire_ff, jobs, start_wire_ff=0.0):
    found = stagesim.simulate_corners(sizes, corners, list(sizing.BIT_CODES), Path(out) / label, load_ff, wire_ff,
                                      jobs, tag=f"size {label}", start_wire_ff=start_wire_ff)
    return {corner: sizing.table(steps) for corner, steps in found.items()}


def check_sigma(sigma):
    """Fail a step sigma over the limit on either edge, because the tool cannot yet lengthen or repeat devices."""
    edge, worst = sizing.worst_edge({edge: sigma[edge][1] for edge in sizing.EDGES})
    if round(worst, 9) > SIGMA_LIMIT_PS:
        raise sizing.SizingError(f"the {edge} step's sigma is {worst:.3f} ps, over {SIGMA_LIMIT_PS} ps, and the tool "
                                 "does not yet choose gate length or instance count")
    return edge, worst


def check_request(step_ps, stages, load_ff, wire_ff):
    if not (math.isfinite(step_ps) and step_ps > 0):
        raise sizing.SizingError(f"a step of {step_ps} ps cannot be sized")
    if stages < 1:
        raise sizing.SizingError(f"{stages} stages make no line")
    for name, value in (("load", load_ff), ("wire", wire_ff)):
        if not (math.isfinite(value) and value >= 0):
            raise sizing.SizingError(f"a {name} of {value} fF is not a capacitance")


def size(base, step_ps, stages, load_ff, wire_ff, out, jobs=8, limits="signoff/coarse_tdc.limits.toml",
         start_wire_ff=0.0, samples=20):
    """Solve START's widths and the trim's length for the step, and return the sizes with their tables."""
    check_request(step_ps, stages, load_ff, wire_ff)
    check_request(step_ps, stages, load_ff, start_wire_ff)
    corners = mergecheck.read_corners(limits, CORNERS)

    # Simulate the base and one perturbation of each variable at every corner
    started = time.monotonic()
    x = [0.0, 0.0, 0.0]
    tables = evaluate(scaled(base, x), corners, out, "base", load_ff, wire_ff, jobs, start_wire_ff)
    now = residuals(tables, step_ps)
    print(f"size: base residuals {', '.join(f'{value:.4g}' for value in now)}", flush=True)
    jacobian = [[0.0] * len(VARIABLES) for _ in VARIABLES]
    for index, (name, delta) in enumerate(zip(VARIABLES, PERTURBATION)):
        trial = list(x)
        trial[index] += delta
        moved = residuals(evaluate(scaled(base, trial), corners, out, f"moved{index}", load_ff, wire_ff, jobs, start_wire_ff), step_ps)
        for row in range(len(VARIABLES)):
            jacobian[row][index] = (moved[row] - now[row]) / delta
        print(f"size: {name} moved by {delta:g} in log", flush=True)

    # Solve the linear model, then refine once against a direct simulation of the solution
    for label in ("solved", "refined"):
        change = sizing.solve_linear(jacobian, now)
        x = [value + step for value, step in zip(x, change)]
        if any(abs(value) > LIMIT_LOG for value in x):
            raise sizing.SizingError("the solution lies outside the range the model was fitted over; "
                                     "the step cannot be reached from this base design")
        tables = evaluate(scaled(base, x), corners, out, label, load_ff, wire_ff, jobs, start_wire_ff)
        now = residuals(tables, step_ps)
        print(f"size: {label} at {', '.join(f'{math.exp(value):.4f}' for value in x)}, residuals "
              f"{', '.join(f'{value:.4g}' for value in now)}", flush=True)

    # Hold the band and the code step on the final sizes
    low, high = sizing.margins(tables, step_ps)
    if low < 0 or high < 0:
        raise sizing.SizingError(f"the trim band cannot cover the corners: {low:.2f} codes to spare at ss, "
                                 f"{high:.2f} at ff")
    # Take the step's sigma from fixed-seed mismatch samples at tt and its calibrated code
    sizes = scaled(base, x)
    code = sizing.calibrate(tables["tt"], step_ps)[0]
    tt = next(corner for corner in corners if corner.name == "tt")
    sigma = stagesim.step_sigma(sizes, tt, code, samples, Path(out) / "mismatch", load_ff, wire_ff, start_wire_ff, jobs)
    print(f"size: step sigma at tt and code {code}: {sigma['fall'][1]:.3f} ps falling, {sigma['rise'][1]:.3f} ps rising, "
          f"over {samples} samples", flush=True)
    check_sigma(sigma)
    return sizes, tables, time.monotonic() - started, (code, samples, sigma)
