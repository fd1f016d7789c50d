import argparse
import sys

from sesringsizer import devices, netlist
from sesringsizer.design import DesignError


def characterise(args):
    corners = devices.lock_corners(args.limits)
    if args.corner:
        named = {corner.name: corner for corner in corners}
        unknown = [name for name in args.corner if name not in named]
        if unknown:
            raise devices.DeviceError(f"corner {', '.join(unknown)} is not in {args.limits}")
        corners = [named[name] for name in args.corner]
    rows, tables = devices.characterise(args.design, corners, args.work, jobs=args.jobs)
    source = f"{devices.shown(args.design)} and {devices.shown(args.limits)}"
    for path in devices.write(rows, tables, args.out, source):
        print(f"wrote {path}")
    for row in rows:
        print(f"{row['corner']:3} {row['device']:28} K' = {row['kprime_ua_per_v2']:7.2f} uA/V2  "
              f"Vth = {row['vth_v']:.4f} V  lambda = {row['lambda_per_v']:.4f} /V  "
              f"worst fit error {row['fit_error_pct']:.1f} %")
    for device in dict.fromkeys(row["device"] for row in rows):
        row = devices.weakest(rows, device)
        print(f"least K' of {device}: {row['corner']} ({row['kprime_ua_per_v2']:.2f} uA/V2)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sesringsizer")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="write the block's SPICE netlist from its design file")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--out", default="cells/ring3.spice")
    step.add_argument("--span-out", default="benches/ring3_span.inc")
    step = steps.add_parser("characterise", help="fit K', Vth and lambda and write gm/ID tables at every corner")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--limits", default="signoff/ring3.limits.toml")
    step.add_argument("--corner", action="append", help="a corner of the limits file, repeated (all when left out)")
    step.add_argument("--out", default="runs")
    step.add_argument("--work", default="build/characterise")
    step.add_argument("--jobs", type=int, help="parallel ngspice runs (the core count when left out)")
    args = parser.parse_args(argv)

    try:
        if args.step == "netlist":
            for path in netlist.write(args.design, args.out, args.span_out):
                print(f"wrote {path}")
        elif args.step == "characterise":
            characterise(args)
    except (DesignError, devices.DeviceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
