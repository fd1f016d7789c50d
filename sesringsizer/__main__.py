import argparse
import sys

from sesringsizer import netlist
from sesringsizer.design import DesignError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sesringsizer")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="write the block's SPICE netlist from its design file")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--out", default="cells/ring3.spice")
    step.add_argument("--span-out", default="benches/ring3_span.inc")
    args = parser.parse_args(argv)

    try:
        if args.step == "netlist":
            for path in netlist.write(args.design, args.out, args.span_out):
                print(f"wrote {path}")
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
