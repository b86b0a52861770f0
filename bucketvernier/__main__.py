# Command line
import argparse
import resource
import sys
from pathlib import Path

from . import design, mergecheck, netlist, size, sizing, stagesim


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bucketvernier")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write the cell schematics from a design file")
    write.add_argument("--design", default="design/coarse_tdc.toml")
    write.add_argument("--out", default="build/cells")
    solve = commands.add_parser("size", help="size START's inverters and the trim for a target step")
    solve.add_argument("--step", type=float, required=True, help="target step, ps")
    solve.add_argument("--stages", type=int, required=True)
    solve.add_argument("--load", type=float, required=True, help="extra load on every line node, fF")
    solve.add_argument("--wire", type=float, default=0.0, help="wire capacitance of every line node, fF")
    solve.add_argument("--start-wire", type=float, default=0.0, help="extra wire capacitance of every START node, fF")
    solve.add_argument("--base", default="design/coarse_tdc.toml", help="design file the tool starts from")
    solve.add_argument("--out", default="build/sizing/design.toml", help="design file to write")
    solve.add_argument("--runs", default="build/sizing/runs", help="folder of the simulations")
    solve.add_argument("--jobs", type=int, default=8)
    solve.add_argument("--samples", type=int, default=20, help="fixed-seed mismatch samples for the step's sigma")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            for path in netlist.write_all(args.design, args.out):
                print(f"wrote {path}")
        elif args.command == "size":
            return run_size(args)
    except design.DesignError as error:
        print(f"bucketvernier: {error}", file=sys.stderr)
        return 2
    return 0


def run_size(args):
    """Size, then write the design file and its tables only when every step has succeeded."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        base = design.load(args.base)
        sizes, tables, seconds, mismatch = size.size(base, args.step, args.stages, args.load, args.wire, args.runs,
                                                     args.jobs, start_wire_ff=args.start_wire, samples=args.samples)
    except (design.DesignError, mergecheck.CheckError, stagesim.SimError, sizing.SizingError) as error:
        print(f"bucketvernier size: {error}; nothing written", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = (f"bucketvernier size --step {args.step:g} --stages {args.stages} --load {args.load:g} "
               f"--wire {args.wire:g} --start-wire {args.start_wire:g} --base {args.base}")
    out.write_text(design.dump(sizes, f"Written by {command}"))
    code, samples, sigma = mismatch
    spread = (f"\nStep sigma at tt and code {code}, over {samples} fixed-seed mismatch samples with every finger its own "
              f"instance: {sigma['fall'][1]:.3f} ps falling (mean {sigma['fall'][0]:.3f} ps), {sigma['rise'][1]:.3f} ps "
              f"rising (mean {sigma['rise'][0]:.3f} ps).\n")
    out.with_suffix(".md").write_text(f"# Steps predicted by {command}\n\n" + sizing.markdown(tables, args.step) + spread)
    out.with_suffix(".csv").write_text(sizing.csv(tables))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"bucketvernier size: wrote {out} and its tables in {seconds:.0f} s, {cpu:.0f} CPU-seconds of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
