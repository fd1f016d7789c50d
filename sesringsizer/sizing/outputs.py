from sesringsizer import adc, devices, tables
from sesringsizer.design import load, topology_of
from sesringsizer.devices import shown
from sesringsizer.sizes import SizingError
from sesringsizer.sizing.runs import write_design
from sesringsizer.sizing.search import (CROSSING_POINTS, PROCESS_ORDER, Correction, cell_model, figures, margin_names,
                                        points_of)

CELLS = 3
COLUMNS = ("figure", "corner", "vin_v", "model", "ngspice", "error_pct", "first_order", "first_order_error_pct",
           "unit")

# the delay model's aim against ngspice at every input, in percent of frequency and in VDD of swing
MODEL_AIM_PCT = 10
MODEL_SWING_AIM = 0.05


def error_pct(model, measured):
    return "" if not measured else f"{(model / measured - 1) * 100:+.1f}"


def model_misses(figure, corner, vin, model, measured, error):
    """The delay model's misses of its aim on one row of a sizing table at a corner of the limits file."""
    if figure not in ("f_mhz", "swing_frac") or corner not in PROCESS_ORDER or not vin or not measured:
        return []
    if not model:
        return [f"the delay model cannot switch the ring at {corner}, {vin} V"]
    if figure == "f_mhz" and abs(float(error)) > MODEL_AIM_PCT:
        return [f"the delay model is {error} % from ngspice at {corner}, {vin} V, outside {MODEL_AIM_PCT:g} %"]
    if figure == "swing_frac" and abs(float(model) - float(measured)) > MODEL_SWING_AIM:
        return [f"the delay model's swing is {float(model) - float(measured):+.3f} VDD from ngspice at {corner}, "
                f"{vin} V, outside {MODEL_SWING_AIM:g} VDD"]
    return []


def comparison(final, targets, design):
    """Rows of the sizing table for the final round: the uncorrected model, and where the cell has one the
    first-order model, beside ngspice."""
    cell = cell_model(design)
    first_order = getattr(cell, "first_order", None)
    context, best, rows = final.context, final.best, []

    def row(figure, corner, vin, model, measured, unit, first=None):
        def shown_value(value):
            return "" if value is None else f"{value:.6g}"

        def error(value):
            return error_pct(value, measured) if value is not None and measured is not None else ""

        rows.append([figure, corner, "" if vin is None else f"{vin:.4f}", shown_value(model), shown_value(measured),
                     error(model), shown_value(first), error(first), unit])

    def both(process, u, vdd=None):
        vin = best.at(u)
        return (cell.estimate(best, process, vin, 0.0, vdd),
                first_order(best, process, vin, 0.0, vdd) if first_order else None)

    for name, process in context.processes.items():
        found = [both(process, u) for u in points_of(name)]
        for k, (model, first) in enumerate(found):
            row("f_mhz", name, best.at(points_of(name)[k]), model.f_mhz if model else None,
                final.schematic[name]["f_mhz"][k], "MHz", first.f_mhz if first else None)
        for k, (model, first) in enumerate(found):
            row("swing_frac", name, best.at(points_of(name)[k]), model.swing_frac if model else None,
                final.schematic[name]["swing_frac"][k], "VDD", first.swing_frac if first else None)
        model = figures(cell, best, {name: process}, 0.0, Correction(uncorrected=True))
        row("pushing", name, best.centre, model[name]["pushing"] if model else None, final.schematic[name]["pushing"],
            "x KVCO")
    for name, process in sorted(context.crossed.items()):
        for k, u in enumerate(CROSSING_POINTS):
            model, first = both(process, u)
            row("swing_frac", name, best.at(u), model.swing_frac if model else None,
                final.schematic["crossings"][name][k], "VDD", first.swing_frac if first else None)
    tt = context.processes["tt"]
    middle = cell.estimate(best, tt, best.centre, 0.0)
    row("idd_ma", "tt", best.centre, middle.idd_ma, final.schematic["tt"]["idd_ma"], "mA")
    wired = cell.estimate(best, tt, best.centre, final.wire_ff)
    row("f_mhz_extracted", "tt", best.centre, wired.f_mhz, final.extracted["tt"]["f0_mhz"], "MHz")
    row("kvco_mhz_per_v_extracted", "tt", None, None, final.extracted["tt"]["kvco_mhz_per_v"], "MHz/V")
    row("lin_err_pct_extracted", "tt", None, None, final.extracted["tt"]["lin_err_pct"], "%")
    row("idd_ma_extracted", "tt", best.centre, middle.idd_ma, final.extracted["tt"]["idd_ma"], "mA")
    for name in PROCESS_ORDER:
        row("swing_frac_extracted", name, None, None, final.extracted[name]["swing_frac"].min(), "VDD")
        row("pushing_extracted", name, best.centre, None, final.extracted[name]["pushing"], "x KVCO")
    for name in sorted(context.crossed):
        row("swing_frac_extracted", name, None, None, final.extracted["crossings"][name].min(), "VDD")
    for name, (positions, offsets) in final.swing_offsets.items():
        for u, offset in zip(positions, offsets):
            row("swing_offset_extracted", name, best.at(u), offset, None, "VDD")
    cell.comparison_rows(context, best, row)
    row("wire_ff", "", None, final.wire_ff, None, "fF")
    row("node_ff", "tt", None, wired.node_ff, None, "fF")

    # N and resolution from the extracted tuning curve at tt
    f0 = final.extracted["tt"]["f0_mhz"]
    f_tune = final.extracted["tt"]["f_mhz"][-1] - final.extracted["tt"]["f_mhz"][0]
    f_eff = design.get("adc", {}).get("feff_mhz", CELLS * targets.f0_mhz)
    cells = adc.cells_for(f_eff, f0)
    row("f_eff_mhz", "tt", None, f_eff, None, "MHz")
    row("cells", "tt", None, cells, None, "N")
    row("resolution_bits", "tt", None, adc.resolution_bits(f_tune, cells, adc.sample_rate(design)), None, "bits")
    return rows


def write_outputs(rounds, targets, design_file, limits_file, out, runs_folder, boundary_file, total_runs,
                  chosen=None):
    """The sized design, its sizing table, the final round's device tables and what the cell model adds. With
    chosen, a round of a sizing that has not settled, its best is written with status candidate beside that
    round's tables."""
    final = rounds[-1] if chosen is None else chosen
    design = load(design_file)
    cell = cell_model(design)
    sized = final.best.into(design)
    inputs = f"{shown(design_file)}, {shown(limits_file)}"
    if targets.reference:
        inputs += f", {targets.reference}"
    header = [f"written by python -m sesringsizer size from {inputs}, the kit's sky130_fd_sc_hd Liberty and "
              f"build/extracted/{topology_of(design)['cell']}.spice",
              f"{len(rounds)} rounds, {total_runs} ngspice runs; figures in {shown(out)}"]
    status, characterised = "sized", design_file
    if chosen is not None:
        header.insert(1, f"the sizing did not settle in {len(rounds)} rounds, so this is the best extracted "
                         f"candidate, that of round {chosen.number}")
        if chosen.candidate_file is None:
            raise SizingError(f"round {chosen.number} names no design file of the candidate it characterised")
        # the round's device tables and start-up study are of the candidate it characterised, not of its best
        status, characterised = "candidate", chosen.candidate_file
    written = [write_design(design_file, sized, status, header)]
    rows = comparison(final, targets, sized)
    rows.append(["ngspice_runs", "", "", str(total_runs), "", "", "", "", "runs"])
    rows.append(["rounds", "", "", str(len(rounds)), "", "", "", "", "rounds"])
    written.append(tables.write(out, f"python -m sesringsizer size from {shown(design_file)} and {shown(limits_file)}",
                                COLUMNS, rows))
    source = f"{shown(characterised)} and {shown(limits_file)}"
    # the crossed corners' tables stay in the round's folder, the runs folder holds the corners of the limits file
    device_rows = [entry for entry in final.rows if entry["corner"] in PROCESS_ORDER]
    gmid = {key: table for key, table in final.gmid.items() if key[1] in PROCESS_ORDER}
    written += devices.write(device_rows, gmid, runs_folder, source)
    written += cell.write_extra(final.context, characterised, limits_file, runs_folder, boundary_file, source)
    return written


def held_figure(name, final, targets):
    """The extracted figure, or the sizing's own, that a margin of the round is computed from, and its bound."""
    extracted, best = final.extracted, final.best

    def shown_value(value, digits, unit):
        return "not measured" if value is None else f"{value:.{digits}f} {unit}"

    at_tt = {"f0": ("f0", "f0_mhz", "MHz", 1, "least", targets.f0_mhz),
             "kvco": ("kvco", "kvco_mhz_per_v", "MHz/V", 1, "least", targets.kvco_mhz_per_v),
             "linearity": ("linearity", "lin_err_pct", "%", 2, "most", targets.linearity_pct),
             "current": ("current", "idd_ma", "mA", 4, "most", targets.current_ma),
             "f0_most": ("f0", "f0_mhz", "MHz", 1, "most", targets.f0_most_mhz),
             "kvco_most": ("kvco", "kvco_mhz_per_v", "MHz/V", 1, "most", targets.kvco_most_mhz_per_v)}
    row, _, corner = name.partition(":")
    if name in at_tt:
        label, key, unit, digits, sense, bound = at_tt[name]
        if bound is None:
            raise SizingError(f"the targets hold no bound for the margin {name}")
        return (f"{label} {shown_value(extracted['tt'][key], digits, unit)} at tt after extraction, held to at "
                f"{sense} {bound:g} {unit}")
    if name == "span":
        return (f"span {best.vin_hi - best.vin_lo:.3f} V ({best.vin_lo:.3f} V to {best.vin_hi:.3f} V), held to at "
                f"least {targets.span_v:g} V")
    if name == "floor":
        return (f"W/L ratio {best.ratio:.3f}, held to at least the start-up floor "
                f"{final.context.floor_of(best):.3f}")
    if row == "swing" and corner in PROCESS_ORDER:
        return (f"swing {extracted[corner]['swing_frac'].min():.3f} VDD at {corner} after extraction, least over the "
                f"span, held to at least {targets.swing_frac:g} VDD")
    if row == "swing" and corner in final.context.crossed:
        return (f"swing {extracted['crossings'][corner].min():.3f} VDD at {corner} after extraction, least of the "
                f"span ends, held to at least {targets.crossing_swing_frac:g} VDD")
    if row == "pushing" and corner in PROCESS_ORDER:
        return (f"pushing {shown_value(extracted[corner]['pushing'], 3, 'x KVCO')} at {corner} after extraction, held "
                f"to at most {targets.pushing:g} x KVCO")
    raise SizingError(f"the margin {name} has no figure to print")


def unmet(final, targets):
    """A line for every margin that the round's extracted candidate misses, with its figure and bound."""
    names = margin_names(targets, final.context.extra_names, sorted(final.context.crossed))
    if len(names) != len(final.extracted_margins):
        raise SizingError(f"round {final.number} holds {len(final.extracted_margins)} extracted margins, not the "
                          f"{len(names)} of its objective")
    lines = [held_figure(name, final, targets) for name in names]
    return [line for line, value in zip(lines, final.extracted_margins) if value < 0]
