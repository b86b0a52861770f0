# Command line
import argparse
import sys

from . import design, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bucketvernier")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("netlist", help="write the cell schematics from a design file")
    write.add_argument("--design", default="design/coarse_tdc.toml")
    write.add_argument("--out", default="build/cells")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            for path in netlist.write_all(args.design, args.out):
                print(f"wrote {path}")
    except design.DesignError as error:
        print(f"bucketvernier: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
