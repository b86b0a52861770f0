# Brute-force width sweep
import argparse
import resource
import sys
import time
from pathlib import Path

from . import design as designfile
from . import mergecheck, size, sizing, stagesim

# Grid of START width factors around the base, then a refinement at 0.25 %
COARSE = (0.94, 0.97, 1.0, 1.03, 1.06)
FINE = 0.0025
WIDTH_AGREEMENT = 0.01
STEP_AGREEMENT = 0.03


class SweepError(ValueError):
    pass


def crossing(points):
    """The factor at which a value crosses zero, interpolated between the two grid points around it.

    points: (factor, value) pairs. A grid whose values never change sign has no crossing and fails.
    """
    points = sorted(points)
    for (left, low), (right, high) in zip(points, points[1:]):
        if low == 0:
            return left
        if (low < 0) != (high < 0) or high == 0:
            return left + (right - left) * (0 - low) / (high - low)
    raise SweepError(f"no sign change over the factors {points[0][0]:g} to {points[-1][0]:g}")


def widths(sizes):
    return sizes["start"]["nmos"].w, sizes["start"]["pmos"].w


def with_start(sizes, nmos_w, pmos_w):
    """The design with START's widths set (not snapped: the sweep interpolates between grid points)."""
    new = {section: dict(devices) if isinstance(devices, dict) else devices for section, devices in sizes.items()}
    for name, width in (("nmos", nmos_w), ("pmos", pmos_w)):
        device = sizes["start"][name]
        new["start"][name] = designfile.Device(width, device.l, device.ng, device.count)
    return new


class Sweep:
    def __init__(self, base, step_ps, out, corners, load_ff, wire_ff, start_wire_ff, jobs):
        self.base, self.step_ps, self.out, self.jobs = base, step_ps, Path(out), jobs
        self.corners = {corner.name: corner for corner in corners}
        self.load_ff, self.wire_ff, self.start_wire_ff = load_ff, wire_ff, start_wire_ff
        self.runs = 0

    def simulate(self, label, nmos_w, pmos_w, corners, codes):
        self.runs += len(corners)
        return stagesim.simulate_corners(with_start(self.base, nmos_w, pmos_w), [self.corners[name] for name in corners],
                                         codes, self.out / label, self.load_ff, self.wire_ff, self.jobs,
                                         tag=f"sweep {label}", start_wire_ff=self.start_wire_ff)

    def balance(self, label, nmos_w, pmos_w):
        """Falling minus rising step at tt and code 16."""
        step = self.simulate(label, nmos_w, pmos_w, ["tt"], [size.BALANCE_CODE])["tt"][size.BALANCE_CODE]
        return step.fall - step.rise

    def centring(self, label, nmos_w, pmos_w):
        """Codes to spare at ss minus codes to spare at ff."""
        found = self.simulate(label, nmos_w, pmos_w, ["ss", "ff"], list(sizing.BIT_CODES))
        low, high = sizing.margins({name: sizing.table(steps) for name, steps in found.items()}, self.step_ps)
        return low - high

    def walk(self, measure, label, make, slope):
        """Step by 0.25 % from the present point towards zero until the value changes sign, at most 12 steps."""
        points = [(1.0, measure(f"{label}0", *make(1.0)))]
        direction = -1 if (points[0][1] > 0) == (slope > 0) else 1
        for index in range(1, 13):
            factor = 1 + direction * FINE * index
            points.append((factor, measure(f"{label}{index}", *make(factor))))
            if (points[-1][1] < 0) != (points[-2][1] < 0) or points[-1][1] == 0:
                return crossing(points[-2:])
        raise SweepError(f"{label}: no sign change within 3% of the coarse answer")

    def run(self):
        """Balance the edges with the NMOS width, centre the band with both widths: on a grid, then in 0.25 % steps."""
        nmos_w, pmos_w = widths(self.base)
        slopes = {}
        for stage in ("coarse", "fine"):
            for name in ("balance", "centre"):
                if name == "balance":
                    measure, make = self.balance, (lambda factor, n=nmos_w, p=pmos_w: (n * factor, p))
                else:
                    measure, make = self.centring, (lambda factor, n=nmos_w, p=pmos_w: (n * factor, p * factor))
                if stage == "coarse":
                    points = [(factor, measure(f"coarse_{name}{index}", *make(factor)))
                              for index, factor in enumerate(COARSE)]
                    slopes[name] = points[-1][1] - points[0][1]
                    factor = crossing(points)
                else:
                    factor = self.walk(measure, f"fine_{name}", make, slopes[name])
                nmos_w, pmos_w = make(factor)
                print(f"sweep: {stage} {name} at START {nmos_w:.4f} um and {pmos_w:.4f} um", flush=True)
        return nmos_w, pmos_w


def compare(tool, swept):
    """Relative differences of the sweep's widths from the tool's, and whether they agree within 1 %."""
    differences = [abs(found - chosen) / chosen for chosen, found in zip(tool, swept)]
    return differences, all(round(value, 9) <= WIDTH_AGREEMENT for value in differences)


def step_agreement(tool_steps, swept_steps):
    """Largest relative difference of the steps at the calibrated codes, and whether it is within 3 %."""
    if set(tool_steps) != set(swept_steps):
        raise SweepError("the two choices were not simulated at the same corners")
    worst = max(abs(swept_steps[key] - tool_steps[key]) / tool_steps[key] for key in tool_steps)
    return worst, round(worst, 9) <= STEP_AGREEMENT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bucketvernier.sweep",
                                     description="find START's widths by brute force and compare them with the tool's")
    parser.add_argument("--step", type=float, required=True, help="target step, ps")
    parser.add_argument("--tool", required=True, help="design file that bucketvernier size wrote")
    parser.add_argument("--base", default="design/coarse_tdc.toml", help="design whose START widths the grid starts from")
    parser.add_argument("--load", type=float, default=0.0)
    parser.add_argument("--wire", type=float, default=0.0)
    parser.add_argument("--start-wire", type=float, default=0.0)
    parser.add_argument("--limits", default="signoff/coarse_tdc.limits.toml")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)

    started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        tool = designfile.load(args.tool)
        start = with_start(tool, *widths(designfile.load(args.base)))
        corners = mergecheck.read_corners(args.limits, size.CORNERS)
        sweep = Sweep(start, args.step, args.out, corners, args.load, args.wire, args.start_wire, args.jobs)
        swept = sweep.run()

        # Simulate both choices at every corner and compare their calibrated steps
        # The steps are compared at the tool's calibrated code of each corner, so that a code boundary between
        # two nearly equal choices does not count as a step difference
        steps, codes = {}, None
        for label, chosen in (("tool", widths(tool)), ("swept", swept)):
            found = sweep.simulate(f"check_{label}", *chosen, size.CORNERS, list(sizing.BIT_CODES))
            tables = {name: sizing.table(found[name]) for name in size.CORNERS}
            if codes is None:
                codes = {name: entry[0] for name, entry in sizing.summary(tables, args.step).items()}
            steps[label] = {(name, edge): getattr(tables[name], edge)[codes[name]]
                            for name in size.CORNERS for edge in ("fall", "rise")}
        differences, widths_agree = compare(widths(tool), swept)
        worst, steps_agree = step_agreement(steps["tool"], steps["swept"])
    except (designfile.DesignError, mergecheck.CheckError, stagesim.SimError, sizing.SizingError, SweepError) as error:
        print(f"sweep: FAIL ({error})", flush=True)
        return 1

    # Report both choices and the cost
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime - cpu.ru_utime - cpu.ru_stime
    print(f"sweep: tool START {widths(tool)[0]:.4f} um and {widths(tool)[1]:.4f} um, "
          f"sweep {swept[0]:.4f} um and {swept[1]:.4f} um", flush=True)
    print(f"sweep: widths apart by {differences[0] * 100:.2f}% and {differences[1] * 100:.2f}% (1% allowed), "
          f"steps at the tool's calibrated codes by at most {worst * 100:.2f}% (3% allowed)", flush=True)
    print(f"sweep: {sweep.runs} runs, {seconds:.0f} CPU-seconds, {time.monotonic() - started:.0f} s", flush=True)
    if not (widths_agree and steps_agree):
        print("sweep: FAIL (the sweep disagrees with the tool)", flush=True)
        return 1
    print("sweep: PASS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
