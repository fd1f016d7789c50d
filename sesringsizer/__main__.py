import argparse
import sys

from sesringsizer import adc, devices, linearity, netlist, record_files, rival, startup, study, supply
from sesringsizer.design import DesignError, load
from sesringsizer.sizes import SizingError
from sesringsizer.sizing import amplifier as amplifier_sizing
from sesringsizer.sizing import outputs, rounds
from sesringsizer.views import datasheet, modelcheck, record, veriloga, xschem


def characterise(args):
    if devices.amplifier(args.design):
        characterise_vga(args)
        return
    rows, gmid = devices.characterise(args.design, selected_corners(args), args.work, jobs=args.jobs)
    source = f"{devices.shown(args.design)} and {devices.shown(args.limits)}"
    for path in devices.write(rows, gmid, args.out, source):
        print(f"wrote {path}")
    for row in rows:
        print(f"{row['corner']:3} {row['device']:28} K' = {row['kprime_ua_per_v2']:7.2f} uA/V2  "
              f"Vth = {row['vth_v']:.4f} V  lambda = {row['lambda_per_v']:.4f} /V  "
              f"worst fit error {row['fit_error_pct']:.1f} %")
    for device in dict.fromkeys(row["device"] for row in rows):
        row = devices.weakest(rows, device)
        print(f"least K' of {device}: {row['corner']} ({row['kprime_ua_per_v2']:.2f} uA/V2)")


def characterise_vga(args):
    rows, gmid, outputs, bias = devices.characterise_vga(args.design, selected_corners(args), args.work,
                                                         jobs=args.jobs)
    source = f"{devices.shown(args.design)} and {devices.shown(args.limits)}"
    for path in devices.write_vga(rows, gmid, outputs, bias, args.out, source):
        print(f"wrote {path}")
    for row in bias:
        print(f"{row['corner']:3} bias unit {row['unit_ua']:.3f} uA at {row['gate_v']:.4f} V, sense resistor "
              f"{row['rsense_kohm']:.2f} kohm")
    for row in rows:
        print(f"{row['corner']:3} {row['section']:6} {row['device']:28} VGS = {row['vgs_v']:.3f} V  "
              f"VDS = {row['vds_v']:.3f} V  K' = {row['kprime_ua_per_v2']:7.2f} uA/V2  Vth = {row['vth_v']:.4f} V  "
              f"lambda = {row['lambda_per_v']:.4f} /V  gm/ID = {row['gm_id_per_v']:.2f} /V  "
              f"worst fit error {row['fit_error_pct']:.1f} %")


def selected_corners(args):
    corners = devices.lock_corners(args.limits)
    if not args.corner:
        return corners
    named = {corner.name: corner for corner in corners}
    unknown = [name for name in args.corner if name not in named]
    if unknown:
        raise devices.DeviceError(f"corner {', '.join(unknown)} is not in {args.limits}")
    return [named[name] for name in args.corner]


def predict(args):
    rows = startup.predict(args.devices, args.design, selected_corners(args))
    path = startup.write(rows, args.out, f"{devices.shown(args.devices)}, {devices.shown(args.design)} and "
                                         f"{devices.shown(args.limits)}")
    print(f"wrote {path}")
    for row in rows:
        print(f"{row['corner']:3} predicted {row['predicted_ratio']:.4f}  paper (4) {row['paper_eq4_ratio']:.4f}  "
              f"latch band {row['latch_band_low']:.4f} to {row['latch_band_high']:.4f}  "
              f"gain estimate {row['gain_estimate_ratio']:.4f}")


def boundary_study(args):
    results = study.study(args.design, selected_corners(args), args.work, jobs=args.jobs)
    for corner, (boundary, outcomes, ramp) in results.items():
        for number, outcome in enumerate(outcomes, start=1):
            print(f"{corner:3} step {number:2}  ratio {outcome.ratio:.4f}  WP {outcome.wp_um:.4f} um  "
                  f"swing {outcome.swing_v:.3f} V  {'started' if outcome.started else 'at rest'}")
        print(f"{corner:3} boundary {boundary:.4f}; supply ramp at {ramp.ratio:.4f}: swing {ramp.swing_v:.3f} V, "
              f"{'started' if ramp.started else 'did not start'}")
    path = study.write(results, args.out, f"{devices.shown(args.design)} and {devices.shown(args.limits)}")
    print(f"wrote {path}")
    if args.against:
        problems = study.drift(study.read(args.out), study.read(args.against))
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        if problems:
            raise study.StudyError(f"the fresh study differs from {args.against} by more than 2 %")
        print(f"within 2 % of {args.against}")


def size(args):
    if devices.amplifier(args.design):
        size_vga(args)
        return
    found, targets, converged = rounds.size(args.design, args.limits, args.work, extracted=args.extracted,
                                            jobs=args.jobs, crossings_file=args.crossings)
    total = devices.runs.value
    if not converged:
        unsettled(found, targets, args, total)
    for path in outputs.write_outputs(found, targets, args.design, args.limits, args.out, args.runs, args.boundary,
                                      total):
        print(f"wrote {path}")
    print(f"sized in {len(found)} rounds with {total} ngspice runs: {found[-1].best.describe()}")
    for figure, corner, vin, model, measured, error, first, first_error, unit in outputs.comparison(
            found[-1], targets, load(args.design)):
        line = f"{figure:26} {corner:14} {vin:>7} model {model or '-':>10} ngspice {measured or '-':>10} {unit}"
        print(line + (f"  {error} %" if error else "") + (f"  first-order {first} ({first_error} %)" if first_error
                                                            else ""))
        for miss in outputs.model_misses(figure, corner, vin, model, measured, error):
            print(f"miss: {miss}")
        if figure == "swing_frac_extracted" and measured and float(measured) < targets.row_swing_frac:
            print(f"miss: the extracted swing at {corner} is {float(measured):.3f} VDD, under the swing row's "
                  f"{targets.row_swing_frac:g} VDD")


def size_vga(args):
    found, chosen, held = amplifier_sizing.size(args.design, args.limits, args.work, jobs=args.jobs)
    settled = chosen is found[-1] and amplifier_sizing.settled(found[-1], held)
    total = sum(item.runs for item in found)
    for path in amplifier_sizing.write_outputs(found, chosen, held, args.design, args.limits, args.out, args.runs,
                                               total, settled):
        print(f"wrote {path}")
    lines = amplifier_sizing.comparison(chosen)
    for corner, figure, model, after, measured, error, unit in lines:
        print(f"{figure:14} {corner:3} model {model:10.4g} ngspice {measured if measured is not None else '-':>10} "
              f"{unit}" + (f"  {error:+.2f}" if error is not None else ""))
    for miss in amplifier_sizing.misses(lines):
        print(f"miss: {miss}")
    found_margins = amplifier_sizing.margins(chosen.measured, held)
    for row, margin in found_margins.items():
        if margin < 0:
            print(f"unmet: {row} margin {margin:+.2f} (in units of {amplifier_sizing.SCALES.get(row, 0.01):g} "
                  f"of the row) in the schematic runs of round {chosen.number}")
    print(f"{'sized' if settled else 'not settled'} in {len(found)} rounds with {total} ngspice runs: "
          f"{chosen.candidate.describe()}")
    if not settled:
        raise SizingError(f"the VGA's sizing did not settle in {len(found)} rounds; round {chosen.number}'s "
                          "candidate was written as a candidate")


def unsettled(found, targets, args, total):
    chosen = rounds.best_round(found)
    misses = outputs.unmet(chosen, targets)
    for path in outputs.write_outputs(found, targets, args.design, args.limits, args.out, args.runs, args.boundary,
                                      total, chosen):
        print(f"wrote {path}")
    print(f"best extracted candidate, of round {chosen.number}: {chosen.best.describe()}")
    for miss in misses:
        print(f"unmet: {miss}")
    raise SizingError(f"the sizing did not settle after {len(found)} rounds ({total} ngspice runs); the best "
                      f"candidate of round {chosen.number} was written as a candidate")


def xschem_check(args):
    xschem_mhz, bench_mhz, error = xschem.check(args.design, args.limits, args.config, args.views, args.rcfile,
                                                args.out, jobs=args.jobs)
    print(f"xschem testbench f0 {xschem_mhz:.6g} MHz, tune bench f0 {bench_mhz:.6g} MHz at {xschem.CORNER} and mid "
          f"input: {round(error, 3) + 0.0:+.3f} % (at most {xschem.TOLERANCE_PCT:g} %)")


def record_run(args):
    if args.model_check and args.block != "ring3":
        raise record_files.RecordError(f"{args.block} has no Verilog-A model, so only ring3's model check is recorded")
    run = args.run or f"build/signoff/{args.block}"
    paths, notes = record.record_block(args.block, run, args.out, args.crossings)
    for path in paths:
        print(f"wrote {path}")
    for note in notes:
        print(f"note: {note}")
    if args.model_check:
        stamp = record_files.stamp_line(*record_files.read_stamp(f"{args.out}/signoff_ring3.csv"))
        made = f"written by python -m sesringsizer model-check from {record.shown(run)}, copied by record"
        path = record.write_csv(f"{args.out}/model_ring3.csv", [made, stamp], modelcheck.CHECK_COLUMNS,
                                modelcheck.read(args.model_check))
        print(f"wrote {path}")


def record_check(args):
    args.run = args.run or f"build/signoff/{args.block}"
    args.record = args.record or f"runs/signoff_{args.block}.csv"
    problems = record.drift(record_files.read_values(args.record), record.run_values(args.run, name=args.block))
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        raise record_files.RecordError(f"the sign-off run in {args.run} differs from {args.record} by more than "
                                 f"{100 * record.DRIFT_TOLERANCE:g} %; record it again and rebuild the views")
    print(f"every row figure of {args.run} except the jitter, and the wiring, is within "
          f"{100 * record.DRIFT_TOLERANCE:g} % of {args.record}")


def model_check(args):
    rows, problems = modelcheck.check(args.run, args.osdi, args.work, jobs=args.jobs)
    print(f"wrote {modelcheck.write(rows, args.out, f'{record.shown(args.run)} and {record.shown(args.osdi)}')}")
    for row in rows:
        if row["figure"] != "f_mhz":
            print(f"{row['corner']:3} {row['figure']:22} {row['vin_v']:>4}  model {row['model']:8.4g}  push bench "
                  f"{row['transistor']:8.4g} MHz/V  {row['error_pct']:+7.2f} %")
    for corner, row in modelcheck.greatest(rows).items():
        print(f"{corner:3} greatest frequency error {row['error_pct']:+.3f} % at {row['vin_v']:.4f} V "
              f"({row['source']}: model {row['model']:.6g} MHz, extracted {row['transistor']:.6g} MHz)")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        raise modelcheck.CheckError(f"the model misses the extracted ring in {len(problems)} places")


def rival_study(args):
    files = {"ring3": args.ring3, "csring3": args.csring3}
    supplies = tuple(dict.fromkeys(args.supply or supply.SUPPLIES))
    points = supply.study_supplies(files, args.limits, args.extracted, args.work, supplies, jobs=args.jobs)
    for point in points:
        frequency = "stopped" if point.f_mhz is None else f"{point.f_mhz:8.2f} MHz"
        boundary = "" if point.boundary_ratio is None else \
            f"  boundary {point.boundary_ratio:.4f} against {point.own_ratio:.4f}"
        print(f"{point.ring:7} {point.vdd:.2f} V {point.input:8} {point.vin_v:.4f} V  {frequency:>12}  swing "
              f"{point.swing_frac:.3f} VDD  {point.idd_ma * 1e3:7.2f} uA  {point.free_start}{boundary}")
    source = supply.source_line(files, args.limits, args.extracted, supplies)
    print(f"wrote {supply.write(points, args.out, source, supply.run_line(args.work))}")
    for line in supply.summary(points):
        print(line)


def inputs(step):
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--limits", default="signoff/ring3.limits.toml")
    step.add_argument("--corner", action="append", help="a corner of the limits file, repeated (all when left out)")
    return step


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sesringsizer")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="write the block's SPICE netlist from its design file")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--out", default="cells/ring3.spice")
    step.add_argument("--span-out", default="benches/ring3_span.inc")
    step = inputs(steps.add_parser("characterise", help="fit K', Vth and lambda and write gm/ID tables at every corner"))
    step.add_argument("--out", default="runs")
    step.add_argument("--work", default="build/characterise")
    step.add_argument("--jobs", type=int, help="parallel ngspice runs (the core count when left out)")
    step = inputs(steps.add_parser("predict", help="predict the self-start ratio from the device fits at every corner"))
    step.add_argument("--devices", default="runs/devices.csv")
    step.add_argument("--out", default="runs/startup.csv")
    step = inputs(steps.add_parser("study", help="find the ngspice self-start boundary ratio at vin_hi at every corner"))
    step.add_argument("--out", default="tests/cases/startup_boundary.csv")
    step.add_argument("--work", default="build/study")
    step.add_argument("--jobs", type=int, help="corners run in parallel (the core count when left out)")
    step.add_argument("--against", help="a committed boundary file that the fresh one must match within 2 %%")
    step = steps.add_parser("size", help="size the ring from the specification, the fits and the start-up study")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--limits", default="signoff/ring3.limits.toml")
    step.add_argument("--out", default="runs/sizing.csv")
    step.add_argument("--runs", default="runs", help="folder of the final device tables and start-up prediction")
    step.add_argument("--boundary", help="file of the final round's start-up boundaries, for a cell that has them")
    step.add_argument("--work", default="build/sizing")
    step.add_argument("--extracted", help="extracted netlist of the last layout (build/extracted/CELL.spice when "
                                          "left out)")
    step.add_argument("--crossings", default="signoff/ring3_crossings.toml",
                      help="a file of crossed corners, characterised and measured with every candidate, at which "
                           "the sizing holds the swing row plus 0.02 VDD")
    step.add_argument("--jobs", type=int, help="parallel ngspice runs (the core count when left out)")
    step = steps.add_parser("linearity", help="the current-starved model's least deviation against KVCO over f0 at "
                                              "tt, one point of it and the design's width levers run in ngspice")
    step.add_argument("--design", default="designs/csring3.toml")
    step.add_argument("--limits", default="signoff/csring3.limits.toml")
    step.add_argument("--record", default="runs/signoff_ring3.csv", help="the reference ring's sign-off record")
    step.add_argument("--out", default="runs/linearity_csring3.csv")
    step.add_argument("--work", default="build/linearity")
    step.add_argument("--jobs", type=int, help="parallel ngspice runs (the core count when left out)")
    step = steps.add_parser("xschem", help="write the block's xschem symbol and testbench from its design file and "
                                           "the limits file's tt corner")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--limits", default="signoff/ring3.limits.toml")
    step.add_argument("--out", default="xschem")
    step = steps.add_parser("xschem-check", help="netlist and run the xschem testbench and hold it within 1 %% of the "
                                                 "tune bench's f0 at tt")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--limits", default="signoff/ring3.limits.toml")
    step.add_argument("--config", default="signoff/ring3.toml")
    step.add_argument("--views", default="xschem", help="folder of the committed symbol and testbench")
    step.add_argument("--rcfile", default="xschemrc")
    step.add_argument("--out", default="build/xschem")
    step.add_argument("--jobs", type=int, default=2, help="cores for the tune bench")
    step = steps.add_parser("record", help="copy the figures of a whole sign-off run that the views are made from")
    step.add_argument("--block", default="ring3", choices=record.BLOCKS)
    step.add_argument("--run", help="the folder of the whole sign-off run (build/signoff/BLOCK when left out)")
    step.add_argument("--crossings", help="the folder of a sign-off run of the crossed corners")
    step.add_argument("--model-check", help="the model check's figures of the same run")
    step.add_argument("--out", default="runs")
    step = steps.add_parser("record-check", help="hold a fresh sign-off run to the recorded figures within 1 %%")
    step.add_argument("--block", default="ring3", choices=record.BLOCKS)
    step.add_argument("--run", help="the folder of the fresh sign-off run (build/signoff/BLOCK when left out)")
    step.add_argument("--record", help="the recorded figures (runs/signoff_BLOCK.csv when left out)")
    step = steps.add_parser("veriloga", help="write the Verilog-A model from the recorded tune and push figures")
    step.add_argument("--tuning", default="runs/tuning_ring3.csv")
    step.add_argument("--push", default="runs/push_ring3.csv")
    step.add_argument("--out", default="build/views/veriloga/ring3.va")
    step.add_argument("--osdi", help="compile the model with OpenVAF into this file")
    step = steps.add_parser("model-check", help="hold the Verilog-A model within 2 %% of the extracted tuning curve")
    step.add_argument("--run", default="build/signoff/ring3")
    step.add_argument("--osdi", default="build/views/ring3.osdi")
    step.add_argument("--work", default="build/views/model_check")
    step.add_argument("--out", default="build/views/model_check.csv")
    step.add_argument("--jobs", type=int, help="parallel ngspice runs (the core count when left out)")
    step = steps.add_parser("datasheet", help="write the block's datasheet and tuning plot from the recorded runs")
    step.add_argument("--design", default="designs/ring3.toml")
    step.add_argument("--limits", default="signoff/ring3.limits.toml")
    step.add_argument("--record", default="runs/signoff_ring3.csv")
    step.add_argument("--tuning", default="runs/tuning_ring3.csv")
    step.add_argument("--push", default="runs/push_ring3.csv")
    step.add_argument("--model", default="runs/model_ring3.csv")
    step.add_argument("--crossings", default="runs/crossings_ring3.csv")
    step.add_argument("--crossings-limits", default="signoff/ring3_crossings.toml")
    step.add_argument("--startup", default="runs/startup.csv")
    step.add_argument("--boundary", default="tests/cases/startup_boundary.csv")
    step.add_argument("--sizing", default="runs/sizing.csv")
    step.add_argument("--out", default="doc/datasheet/ring3.md")
    step.add_argument("--plot", default="doc/datasheet/ring3_tuning.png")
    step = steps.add_parser("rival", help="write the comparison of ring3 and csring3 from their records, the supply "
                                          "study and the committed verdict")
    step.add_argument("--records", default="runs", help="the folder of both rings' record files")
    step.add_argument("--supply", default="runs/supply_rival.csv")
    step.add_argument("--notes", default="doc/rival_notes.md")
    step.add_argument("--out", default="doc/rival.md")
    step = steps.add_parser("rival-study", help="both extracted rings at tt with the supply at 1.2, 1.0 and 0.9 V, "
                                                "kicked and from a supply ramp, and ring3's self-start boundary at "
                                                "each supply")
    step.add_argument("--ring3", default="designs/ring3.toml", help="ring3's design file")
    step.add_argument("--csring3", default="designs/csring3.toml", help="csring3's design file")
    step.add_argument("--limits", default="signoff/ring3.limits.toml", help="the limits file whose tt corner is run")
    step.add_argument("--extracted", default="build/extracted", help="folder of both extracted netlists")
    step.add_argument("--supply", type=float, action="append", help="a ring supply in V, repeated (1.2, 1.0 and "
                                                                    "0.9 when left out)")
    step.add_argument("--out", default="runs/supply_rival.csv")
    step.add_argument("--work", default="build/supply")
    step.add_argument("--jobs", type=int, help="parallel ngspice runs (the cores this process may use when left out)")
    args = parser.parse_args(argv)

    try:
        if args.step == "netlist":
            for path in netlist.write(args.design, args.out, args.span_out):
                print(f"wrote {path}")
        elif args.step == "characterise":
            characterise(args)
        elif args.step == "predict":
            predict(args)
        elif args.step == "study":
            boundary_study(args)
        elif args.step == "size":
            size(args)
        elif args.step == "linearity":
            table = linearity.study(args.design, args.limits, args.record, args.work, args.jobs)
            print(f"wrote {linearity.write(table, args.out, args.design, args.record)}")
        elif args.step == "xschem":
            for path in xschem.write(args.design, args.limits, args.out):
                print(f"wrote {path}")
        elif args.step == "xschem-check":
            xschem_check(args)
        elif args.step == "record":
            record_run(args)
        elif args.step == "record-check":
            record_check(args)
        elif args.step == "veriloga":
            print(f"wrote {veriloga.write(args.tuning, args.push, args.out)}")
            if args.osdi:
                print(f"wrote {veriloga.compile_model(args.out, args.osdi)}")
        elif args.step == "model-check":
            model_check(args)
        elif args.step == "rival":
            path = rival.generate({ring: args.records for ring in rival.RINGS}, args.supply, args.notes, args.out)
            print(f"wrote {path}")
        elif args.step == "rival-study":
            rival_study(args)
        elif args.step == "datasheet":
            for path in datasheet.generate(args.design, args.limits, args.record, args.tuning, args.push, args.model,
                                           args.crossings, args.crossings_limits, args.startup, args.boundary,
                                           args.sizing, args.out, args.plot):
                print(f"wrote {path}")
    except (DesignError, devices.DeviceError, startup.StartupError, study.StudyError, SizingError,
            adc.AdcError, xschem.XschemError, record_files.RecordError, veriloga.ModelError, modelcheck.CheckError,
            datasheet.DatasheetError, rival.RivalError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
