import copy
import importlib
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from sesringsizer import devices, measure, study
from sesringsizer.design import ROOT, topology_of
from sesringsizer.devices import shown
from sesringsizer.netlist import render_design
from sesringsizer.sizes import SizingError
from sesringsizer.sizing.readers import extracted_wiring
from sesringsizer.sizing.search import CROSSING_POINTS, PUSH_STEP_V, points_of

# schematic runs
RUN_NS = 30
STEP_PS = 2
KICK_UA = 200
KICK_PS = 20
TRACES = ("time", "v(vin)", "v(ph0)", "v(ph1)", "v(ph2)", "i(vring)")

# wiring per phase of the first extracted ring, used only until a layout has been extracted
DEFAULT_WIRE_FF = 3.3


# wiring of a candidate

def wiring_lengths(design):
    # the layout generator is a script of its own folder, loaded only when a wiring estimate is needed
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    generator = importlib.import_module(f"layout.{topology_of(design)['cell']}")
    return generator.phase_wiring_um(design)


def wiring_model(design, extracted):
    """A function that gives the mean wiring per phase in fF of a sizing, scaled from the extracted netlist by
    the generator's phase wiring lengths, with a note of its source. Until a layout has been extracted it gives
    the first extraction's figure."""
    if extracted is None or not Path(extracted).is_file():
        return (lambda sizing: DEFAULT_WIRE_FF), "no extracted netlist yet, the first extraction's figure"
    wiring, sizes = extracted_wiring(extracted)
    built = copy.deepcopy(design)
    for section, gate in topology_of(design)["gates"].items():
        device = design[section]["device"]
        if (device, gate) not in sizes:
            raise SizingError(f"{extracted} holds no {device} with its gate on {gate}")
        built[section]["w_um"], built[section]["l_um"] = sizes[device, gate]
    mean = float(np.mean(list(wiring.values())))
    length = sum(wiring_lengths(built))

    def wire_of(sizing):
        return mean * sum(wiring_lengths(sizing.into(design))) / length

    return wire_of, f"{shown(extracted)} at {mean:.2f} fF per phase, scaled by the phase wiring length"


def wiring_estimate(design, extracted, sizing):
    """Mean wiring per phase in fF for the design at a sizing, with a note of its source and scale."""
    wire_of, note = wiring_model(design, extracted)
    value = wire_of(sizing)
    if value == DEFAULT_WIRE_FF and note.startswith("no extracted"):
        return value, note
    mean = float(np.mean(list(extracted_wiring(extracted)[0].values())))
    return value, f"{note}, here by {value / mean:.3f}"


# ngspice runs of a candidate

def ring_deck(cell, corner, vin, vdd, pdk_root):
    """A kicked ring transient with its ring and flip-flops on the supply vdd."""
    lines = study.bench_lines(f"{cell} sizing run at {corner.name}, {vin:.4f} V in, {vdd:g} V supply",
                              replace(corner, vdd=vdd), vin, f"{vdd:g}", pdk_root, cell)
    lines += [f"ikick 0 ph0 pulse(0 {KICK_UA}u 0 1p 1p {KICK_PS}p 1)",
              f".save {' '.join(TRACES[1:])}", f".tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p", ".end", ""]
    return "\n".join(lines)


def run_one(cell, folder, netlist_text, corner, vin, vdd, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(netlist_text)
    raw = devices.simulate(folder, ring_deck(cell, corner, vin, vdd, pdk_root))
    traces = devices.read_raw(raw, list(TRACES), SizingError)
    wave = measure.Waveform(np.abs(traces["time"]), traces["v(vin)"], traces["v(ph0)"], traces["i(vring)"],
                            ph1=traces["v(ph1)"], ph2=traces["v(ph2)"])
    if wave.time[-1] < RUN_NS * 1e-9 * (1 - 1e-6):
        raise SizingError(f"the transient in {folder} ends at {wave.time[-1] * 1e9:.3f} ns")
    # the swing of a phase that carries more wiring than the others falls first, so the least phase is held
    return measure.single_figures(wave, vdd) | {"swing_frac": measure.least_swing(wave) / vdd}


def plan_runs(corners, crossed=()):
    """(corner, position in span, supply) of every run that corrects a candidate."""
    plan = []
    for corner in corners:
        plan += [(corner, u, corner.vdd) for u in points_of(corner.name)]
        plan += [(corner, 0.5, corner.vdd + step) for step in (-PUSH_STEP_V, PUSH_STEP_V)]
    for corner in crossed:
        plan += [(corner, u, corner.vdd) for u in CROSSING_POINTS]
    return plan


def measure_candidate(cell, sizing, netlist_text, corners, work, pdk_root, jobs=None, crossed=()):
    """Measured figures of a ring netlist at every planned run, as {(corner, u, vdd): figures}."""
    plan = plan_runs(corners, crossed)

    def one(entry):
        corner, u, vdd = entry
        folder = Path(work) / f"{corner.name}_{u:.2f}_{vdd:.2f}"
        return run_one(cell, folder, netlist_text, corner, sizing.at(u), vdd, pdk_root)

    workers = max(1, min(len(plan), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, plan))
    return {(corner.name, u, round(vdd, 6)): result for (corner, u, vdd), result in zip(plan, results)}


def run_at(measured, corner, u, vdd):
    found = measured.get((corner, u, round(vdd, 6)))
    if found is None:
        raise SizingError(f"no measured run at {corner}, position {u:.4f} of the span and {vdd:g} V")
    return found


def measured_figures(sizing, measured, corners, crossed=()):
    """Bench-like figures of the measured runs: f0, KVCO, deviation, least swing, pushing and current, and the
    swing at both span ends at every crossed corner."""
    result = {"crossings": {corner.name: np.array([run_at(measured, corner.name, u, corner.vdd)["swing_frac"]
                                                   for u in CROSSING_POINTS]) for corner in crossed}}
    for corner in corners:
        points = points_of(corner.name)
        at = [run_at(measured, corner.name, u, corner.vdd) for u in points]
        f = np.array([item["f0_mhz"] for item in at])
        vin = np.array([sizing.at(u) for u in points])
        kvco, lin_err = measure.best_fit(vin, f) if (f > 0).all() else (None, None)
        low, high = (run_at(measured, corner.name, 0.5, corner.vdd + step)["f0_mhz"]
                     for step in (-PUSH_STEP_V, PUSH_STEP_V))
        end_kvco = (f[-1] - f[0]) / (vin[-1] - vin[0])
        pushing = abs(high - low) / (2 * PUSH_STEP_V) / end_kvco if low > 0 and high > 0 and end_kvco > 0 else None
        middle = points.index(0.5)
        result[corner.name] = {"f_mhz": f, "swing_frac": np.array([item["swing_frac"] for item in at]),
                               "kvco_mhz_per_v": kvco, "lin_err_pct": lin_err, "f0_mhz": f[middle],
                               "pushing": pushing, "idd_ma": at[middle]["idd_ma"]}
    return result


# files of a candidate

def design_text(design, status, header):
    def value(item):
        if isinstance(item, str):
            return f'"{item}"'
        if isinstance(item, int) and not isinstance(item, bool):
            return str(item)
        return repr(round(float(item), 6)) if isinstance(item, float) else str(item)

    lines = [f"# {line}" for line in header] + [f'name = "{design["name"]}"', f'topology = "{design["topology"]}"',
                                                f'status = "{status}"']
    for section, entries in design.items():
        if isinstance(entries, dict):
            lines += ["", f"[{section}]"] + [f"{key} = {value(item)}" for key, item in entries.items()]
    return "\n".join(lines) + "\n"


def write_design(path, design, status, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staged = path.with_suffix(".new")
    staged.write_text(design_text(design, status, header))
    staged.replace(path)
    return path


def extract(design, folder, pdk_root, limits_file):
    """Draw the candidate, match it in signoff and return the path of its extracted netlist."""
    cell = topology_of(design)["cell"]
    folder = Path(folder).resolve()
    try:
        folder.relative_to(ROOT)
    except ValueError:
        raise SizingError(f"the layout of a candidate must be drawn inside the project, not at {folder}") from None
    folder.mkdir(parents=True, exist_ok=True)
    design_file = write_design(folder / "design.toml", design, "candidate", ["candidate of the sizing step"])
    (folder / f"{cell}.spice").write_text(render_design(design, "a sizing candidate"))
    layout = subprocess.run([sys.executable, str(ROOT / f"layout/{cell}.py"), "--design", str(design_file),
                             "--out", str(folder / f"{cell}.gds")], cwd=ROOT, capture_output=True, text=True)
    if layout.returncode != 0:
        raise SizingError(f"the layout generator failed on a candidate: {layout.stderr.strip()[-400:]}")
    relative = folder.relative_to(ROOT)
    (folder / "extract.toml").write_text("\n".join([
        f'include = "{shown(limits_file)}"', f'name = "{cell}"', "", "[[cell]]", f'name = "{cell}"',
        f'schematic = "{relative}/{cell}.spice"', f'layout = "{relative}/{cell}.gds"',
        'ports = "VIN PH0 PH1 PH2 VDDR VSS"', 'parasitics = "rc"', "", "[spice]",
        f'include = ["{Path(pdk_root) / study.STANDARD_CELLS}"]', ""]))
    matched = subprocess.run(["signoff", "extract", str(relative / "extract.toml")], cwd=ROOT, capture_output=True,
                             text=True)
    extracted = ROOT / f"build/extracted/{cell}.spice"
    if matched.returncode != 0 or not extracted.is_file():
        raise SizingError(f"signoff extract failed on a candidate: {(matched.stdout + matched.stderr).strip()[-400:]}")
    return extracted
