import math
import os
import re
import shutil
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from sesringsizer.rules import diffusion
from sesringsizer import tables, vga
from sesringsizer.design import ROOT, DesignError, load, topology_of
from sesringsizer.sizes import SizingError

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
TRANSFER_STEP_V = 0.005
OUTPUT_STEP_V = 0.01
SATURATION_MARGIN_V = 0.1
MIN_FIT_POINTS = 5
# the VGA's K' and Vth are fitted over this much gate drive either side of its operating point
BIAS_WINDOW_V = 0.05
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                           r"Unable to open input file|no such command|Could not find include file", re.MULTILINE)
DEVICE_COLUMNS = ("corner", "device", "w_um", "l_um", "kprime_ua_per_v2", "vth_v", "lambda_per_v")
VGA_DEVICE_COLUMNS = ("corner", "section", "device", "w_um", "l_um", "vgs_v", "vds_v", "vsb_v", "kprime_ua_per_v2",
                      "vth_v", "lambda_per_v", "gm_id_per_v")
NAME_COLUMNS = ("corner", "section", "device")
OUTPUT_COLUMNS = ("vds_v", "id_ua")
BIAS_COLUMNS = ("corner", "unit_ua", "gate_v", "rsense_kohm")
GMID_COLUMNS = ("vgs_v", "id_ua", "gm_us", "gm_id_per_v", "id_w_ua_per_um", "cgg_ff", "cdb_ff", "ft_ghz")


class DeviceError(Exception):
    pass


class RunCounter:
    """ngspice runs made by this process, for the steps that print how many they used."""

    def __init__(self):
        self.value = 0
        self.lock = threading.Lock()

    def add(self):
        with self.lock:
            self.value += 1


runs = RunCounter()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Sweep:
    bias: np.ndarray
    current: np.ndarray
    gm: np.ndarray | None = None
    cgg: np.ndarray | None = None
    cdb: np.ndarray | None = None


def kit_library(variables=None):
    variables = os.environ if variables is None else variables
    root = variables.get("PDK_ROOT", "").strip()
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    path = Path(root) / KIT_LIBRARY
    if not path.is_file():
        raise DeviceError(f"no kit library at {path}")
    return path


def kit_corners(library):
    return set(re.findall(r"^\.lib\s+(\S+)", Path(library).read_text(errors="replace"), re.MULTILINE))


def kit_devices(library):
    names = set()
    for path in sorted((Path(library).parent / "continuous").glob("*.spice")):
        names.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE))
    return names


def lock_corners(limits_file):
    path = Path(limits_file)
    if not path.is_file():
        raise DeviceError(f"no limits file at {path}")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise DeviceError(f"{path}: {error}") from None
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"])))
        except (KeyError, TypeError, ValueError):
            raise DeviceError(f"{path}: a [[corner]] lacks a name, process, temp or vdd") from None
    if not corners:
        raise DeviceError(f"{path} names no [[corner]]")
    return corners


def transfer_window(gate, span, vdd):
    """Gate-drive window of the K' and Vth fit: the input span for a device whose gate is on the input, and a span
    as wide ending at VDD for one whose gate swings to a rail (a phase or a bias node)."""
    low, high = min(span), max(span)
    if gate == "input":
        return low, high
    return vdd - (high - low), vdd


def bias_of_use(gate, span, vdd):
    """Gate drive at which lambda is taken: mid input for a device on the input, a gate at the rail for the rest."""
    return (min(span) + max(span)) / 2 if gate == "input" else vdd


def square_law(vov, vds, kprime, aspect, lam=0.0):
    vov = np.maximum(np.asarray(vov, dtype=float), 0.0)
    vds = np.asarray(vds, dtype=float)
    triode = kprime * aspect * (vov * vds - vds**2 / 2)
    saturated = 0.5 * kprime * aspect * vov**2
    return np.where(vds < vov, triode, saturated) * (1 + lam * vds)


def fit_transfer(vgs, current, vds, aspect, window):
    """K'(1 + lambda VDS) and Vth fitted to ID against VGS inside the window in relative error, with the largest error."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    low, high = window
    inside = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    if inside.sum() < MIN_FIT_POINTS:
        raise DeviceError(f"{inside.sum()} points between {low:.3f} V and {high:.3f} V, the fit needs {MIN_FIT_POINTS}")
    x, y = vgs[inside], current[inside]
    if (y <= 0).any():
        raise DeviceError(f"the drain current is not positive everywhere between {low:.3f} V and {high:.3f} V")

    # start from the saturated square-root line
    slope, intercept = np.polyfit(x, np.sqrt(y), 1)
    if slope <= 0:
        raise DeviceError("the drain current does not rise with the gate drive inside the fit window")
    start = (2 * slope**2 / aspect, -intercept / slope)

    def model(v, beta, vth):
        return square_law(v - vth, vds, beta, aspect)

    try:
        (beta, vth), _ = curve_fit(model, x, y, p0=start, sigma=y, maxfev=2000)
    except RuntimeError as error:
        raise DeviceError(f"the square-law fit did not converge: {error}") from None
    if not (beta > 0 and 0 < vth < high):
        raise DeviceError(f"the square-law fit gave K'(1 + lambda VDS) = {beta:.3g} A/V2 and Vth = {vth:.3f} V")
    error = np.abs(model(x, beta, vth) / y - 1).max()
    return beta, vth, error


def fit_lambda(vds, current, vov, vdd):
    """lambda = slope / intercept of the line through ID against VDS from VDS = Vov + margin up to VDD."""
    vds, current = np.asarray(vds, dtype=float), np.asarray(current, dtype=float)
    start = vov + SATURATION_MARGIN_V
    inside = (vds >= start - 1e-9) & (vds <= vdd + 1e-9)
    if inside.sum() < MIN_FIT_POINTS:
        raise DeviceError(f"{inside.sum()} saturated points between {start:.3f} V and {vdd:.3f} V, "
                          f"the lambda fit needs {MIN_FIT_POINTS}")
    slope, intercept = np.polyfit(vds[inside], current[inside], 1)
    if intercept <= 0:
        raise DeviceError(f"the saturated drain current extrapolates to {intercept:.3g} A at zero VDS")
    return slope / intercept


def fit_device(gate, entry, corner, span, transfer, output):
    return fit_at(entry, corner, transfer_window(gate, span, corner.vdd), corner.vdd / 2,
                  bias_of_use(gate, span, corner.vdd), transfer, output)


def fit_at(entry, corner, window, vds, drive, transfer, output):
    """K', Vth and lambda of one device from a transfer sweep at vds, fitted inside the gate window, and an output
    sweep at the gate drive."""
    aspect = entry["w_um"] / entry["l_um"]
    beta, vth, error = fit_transfer(transfer.bias, transfer.current, vds, aspect, window)
    lam = fit_lambda(output.bias, output.current, drive - vth, corner.vdd)
    return {"corner": corner.name, "device": entry["device"], "w_um": entry["w_um"], "l_um": entry["l_um"],
            "kprime_ua_per_v2": beta / (1 + lam * vds) * 1e6, "vth_v": vth, "lambda_per_v": lam,
            "fit_error_pct": error * 100}


def gmid_table(entry, sweep):
    if (sweep.current <= 0).any():
        raise DeviceError(f"{entry['device']}: the drain current is not positive at every point of the gate sweep")
    if (sweep.cgg <= 0).any() or (sweep.cdb <= 0).any() or (sweep.gm < 0).any():
        raise DeviceError(f"{entry['device']}: ngspice gave a negative gm or a gate or drain capacitance that is "
                          "not positive")
    return {"vgs_v": sweep.bias, "id_ua": sweep.current * 1e6, "gm_us": sweep.gm * 1e6,
            "gm_id_per_v": sweep.gm / sweep.current, "id_w_ua_per_um": sweep.current * 1e6 / entry["w_um"],
            "cgg_ff": sweep.cgg * 1e15, "cdb_ff": sweep.cdb * 1e15, "ft_ghz": sweep.gm / (2 * math.pi * sweep.cgg) * 1e-9}


def weakest(rows, device):
    """The row of the device whose K' is least over the corners."""
    candidates = [row for row in rows if row["device"] == device]
    if not candidates:
        raise DeviceError(f"no characterised row for {device}")
    return min(candidates, key=lambda row: row["kprime_ua_per_v2"])


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def deck(kind, entry, corner, library, sweep, drive, vds=None, vsb=0.0, areas=None):
    """ngspice deck of one sweep with the source at the reference: the transfer sweep at vds (VDD/2 when left
    out), the output sweep at the gate drive, and for an NMOS the body vsb below the source when vsb is given."""
    device = entry["device"]
    areas = diffusion(entry["w_um"]) if areas is None else areas
    sizes = " ".join(f"{key}={value}" for key, value in
                     ({"w": entry["w_um"], "l": entry["l_um"]} | areas).items())
    probe = f"@m.xm.m{device}"
    vdd = corner.vdd
    vds = vdd / 2 if vds is None else vds
    lines = [f"* {device} {sweep} sweep, {corner.name} at {corner.temp:g} C",
             f".lib {library} {corner.process}", f".temp {corner.temp:g}"]
    if kind == "nmos":
        if sweep == "transfer":
            lines += [f"vd d 0 {vds:g}", "vg g 0 0", f".dc vg 0 {vdd:g} {TRANSFER_STEP_V:g}"]
        else:
            lines += ["vd d 0 0", f"vg g 0 {drive:g}", f".dc vd 0 {vdd:g} {OUTPUT_STEP_V:g}"]
        body = "0"
        if vsb:
            lines += [f"vb b 0 {-vsb:g}"]
            body = "b"
        lines += [f"xm d g 0 {body} {device} {sizes}", ".save i(vd)"]
    else:
        if vsb:
            raise DeviceError(f"{device}: a PMOS is characterised with its body on its source")
        lines += [f"vs s 0 {vdd:g}"]
        if sweep == "transfer":
            lines += [f"vd s d {vds:g}", "vg s g 0", f".dc vg 0 {vdd:g} {TRANSFER_STEP_V:g}"]
        else:
            lines += ["vd s d 0", f"vg s g {drive:g}", f".dc vd 0 {vdd:g} {OUTPUT_STEP_V:g}"]
        lines += [f"xm d g s s {device} {sizes}", ".save i(vd)"]
    if sweep == "transfer":
        lines += [f".save {probe}[gm] {probe}[cgg] {probe}[capbd]"]
    return "\n".join(lines + [".end", ""])


def read_raw(path, names, error=None):
    """Real parts of named traces of an ngspice raw file; error is the exception class to raise."""
    error = error or DeviceError
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise error(f"ngspice wrote no output at {path}")
    try:
        raw = RawRead(str(path), verbose=False)
        traces = {name: np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex)) for name in names}
    except Exception as failure:
        raise error(f"{path} cannot be read as ngspice output: {type(failure).__name__}: {failure}") from None
    lengths = {len(trace) for trace in traces.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise error(f"{path} holds too few points or traces of unequal length")
    if not all(np.isfinite(trace).all() for trace in traces.values()):
        raise error(f"{path} holds a value that is not finite")
    return traces


def read_sweep(path, device, with_small_signal):
    """Sweep axis and drain current (positive into the NMOS drain and out of the PMOS drain) of one ngspice run."""
    probe = f"@m.xm.m{device}"
    names = ["v(v-sweep)", "i(vd)"] + ([f"{probe}[{name}]" for name in ("gm", "cgg", "capbd")]
                                       if with_small_signal else [])
    traces = read_raw(path, names)
    gm = cgg = cdb = None
    if with_small_signal:
        gm, cgg, cdb = (np.abs(traces[f"{probe}[{name}]"]) for name in ("gm", "cgg", "capbd"))
    return Sweep(traces["v(v-sweep)"], -traces["i(vd)"], gm, cgg, cdb)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("deck.*"):
        stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist = folder / "deck.sp"
    netlist.write_text(text)
    code = NGspiceSimulator.run(netlist.resolve(), cwd=folder, exe_log=True)
    runs.add()
    if code != 0:
        log = folder / "deck.log"
        tail = log.read_text(errors="replace").strip().splitlines()[-5:] if log.is_file() else []
        raise DeviceError(f"ngspice stopped with code {code} in {folder}: {' | '.join(tail) or 'no log'}")
    return folder / "deck.raw"


def find_ngspice(variables=None):
    variables = os.environ if variables is None else variables
    path = shutil.which("ngspice", path=variables.get("PATH", ""))
    if path is None:
        raise DeviceError("ngspice is not on PATH")
    NGspiceSimulator.create_from(path)
    NGspiceSimulator.set_compatibility_mode("hsa")
    return path


def table_name(section, device):
    """Name of a device's tables: the device for the nmos and pmos sections, with the section for any other."""
    return short_name(device) if section in ("nmos", "pmos") else f"{short_name(device)}_{section}"


def kit_checked(design, sections, corners, variables=None):
    """The kit library, once every corner and every section's device is found in it and ngspice is on PATH."""
    library = kit_library(variables)
    kit_sections = kit_corners(library)
    for corner in corners:
        if corner.process not in kit_sections:
            raise DeviceError(f"corner {corner.name}: {corner.process} is not a corner of the kit library {library}")
    known = kit_devices(library)
    for section in sections:
        if design[section]["device"] not in known:
            raise DeviceError(f"[{section}] device {design[section]['device']} is not in the kit library {library}")
    find_ngspice(variables)
    return library


def run_sweeps(design, runs, jobs=None):
    """Sweeps by (corner, section, sweep) of planned runs (corner, section, sweep, folder, deck)."""
    workers = max(1, min(len(runs), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outputs = list(pool.map(lambda run: simulate(run[3], run[4]), runs))

    sweeps = {}
    for (corner, section, sweep, _, _), path in zip(runs, outputs):
        sweeps[corner.name, section, sweep] = read_sweep(path, design[section]["device"], sweep == "transfer")
    return sweeps


def characterise(design_file, corners, work, jobs=None, variables=None):
    """Fitted rows and gm/ID tables for every device section of the design at every corner, as (rows, gmid);
    every row also names its section. Nothing is written outside work."""
    try:
        design = load(design_file)
    except DesignError as error:
        raise DeviceError(str(error)) from None
    topology = topology_of(design)
    sections, gates = topology["devices"], topology["gates"]
    library = kit_checked(design, sections, corners, variables)

    span = (design["span"]["vin_lo"], design["span"]["vin_hi"])
    runs = []
    for corner in corners:
        for section, kind in sections.items():
            drive = bias_of_use(gates[section], span, corner.vdd)
            for sweep in ("transfer", "output"):
                folder = Path(work) / f"{corner.name}_{table_name(section, design[section]['device'])}_{sweep}"
                runs.append((corner, section, sweep, folder,
                             deck(kind, design[section], corner, library, sweep, drive)))

    sweeps = run_sweeps(design, runs, jobs)
    rows, gmid = [], {}
    for corner in corners:
        for section in sections:
            entry = design[section]
            try:
                row = fit_device(gates[section], entry, corner, span, sweeps[corner.name, section, "transfer"],
                                 sweeps[corner.name, section, "output"])
            except DeviceError as error:
                raise DeviceError(f"{entry['device']} at {corner.name}: {error}") from None
            rows.append(row | {"section": section})
            gmid[table_name(section, entry["device"]), corner.name] = gmid_table(
                entry, sweeps[corner.name, section, "transfer"])
    return rows, gmid


def amplifier(design_file):
    """Whether the design is an amplifier, which is characterised at its own operating point."""
    try:
        return bool(topology_of(load(design_file)).get("amplifier"))
    except DesignError as error:
        raise DeviceError(str(error)) from None


def vga_runs(design, corners, library, work):
    """Planned runs (corner, section, sweep, folder, deck) of the VGA's characterised sections, each at the gate,
    drain and body bias it sees in the VGA."""
    runs = []
    for corner in corners:
        for section, bias in vga.operating_point(design, corner.vdd).items():
            entry = design[vga.section_of(section)]
            areas = vga.diffusion(entry["w_um"], entry.get("fingers", 1))
            for sweep in ("transfer", "output"):
                folder = Path(work) / f"{corner.name}_{table_name(section, entry['device'])}_{sweep}"
                runs.append((corner, section, sweep, folder,
                             deck(bias.kind, entry, corner, library, sweep, bias.vgs, bias.vds, bias.vsb, areas)))
    return runs


def bias_deck(design, corner, library):
    """Operating point of the VGA's bias branch (rbias into the bias diode) and of one sense resistor at 1 V, as a
    sweep of two points because the raw reader needs more than one."""
    rbias, diode, rsense = design["rbias"], design["bias"], design["rsense"]
    areas = " ".join(f"{key}={value}" for key, value in diffusion(diode["w_um"]).items())
    return "\n".join([
        f"* vga bias branch and sense resistor, {corner.name} at {corner.temp:g} C",
        f".lib {library} {corner.process}", f".temp {corner.temp:g}",
        f"vdda vdda 0 {corner.vdd:g}",
        f"xr vdda nb 0 {rbias['device']} w={rbias['w_um']} l={rbias['l_um']}",
        f"xb nb nb 0 0 {diode['device']} w={diode['w_um']} l={diode['l_um']} {areas}",
        "vr r 0 1", f"xs r m 0 {rsense['device']} w={rsense['w_um']} l={rsense['l_um']}", "vm m 0 0",
        ".dc vr 1 1.01 0.01", ".save i(vdda) i(vm) v(nb)", ".end", ""])


def bias_row(corner, path):
    traces = read_raw(path, ["i(vdda)", "i(vm)", "v(nb)"])
    unit, sense = -float(traces["i(vdda)"][0]), float(traces["i(vm)"][0])
    if not (unit > 0 and sense > 0):
        raise DeviceError(f"{corner.name}: the bias branch or the sense resistor carries no current in {path}")
    return {"corner": corner.name, "unit_ua": unit * 1e6, "gate_v": float(traces["v(nb)"][0]),
            "rsense_kohm": 1e-3 / sense}


def characterise_vga(design_file, corners, work, jobs=None, variables=None):
    """Fitted rows, gm/ID tables, output sweeps and bias rows of the VGA at every corner, as (rows, gmid, outputs,
    bias): the pair at the greatest and least control, the steering device and the load at the greatest, each with
    the transfer sweep at its drain voltage and the K' and Vth fit around its gate drive, and the bias unit and
    sense resistance. Nothing is written outside work."""
    try:
        design = load(design_file)
    except DesignError as error:
        raise DeviceError(str(error)) from None
    library = kit_checked(design, dict.fromkeys(map(vga.section_of, vga.CHARACTERISED)), corners, variables)
    bias_runs = [(corner, Path(work) / f"{corner.name}_bias", bias_deck(design, corner, library)) for corner in corners]
    workers = max(1, min(len(bias_runs), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        bias_paths = list(pool.map(lambda run: simulate(run[1], run[2]), bias_runs))
    bias = [bias_row(corner, path) for (corner, _, _), path in zip(bias_runs, bias_paths)]
    sweeps = run_sweeps({section: design[vga.section_of(section)] for section in vga.CHARACTERISED},
                        vga_runs(design, corners, library, work), jobs)

    rows, gmid, outputs = [], {}, {}
    for corner in corners:
        for section, bias_point in vga.operating_point(design, corner.vdd).items():
            entry = design[vga.section_of(section)]
            transfer, output = sweeps[corner.name, section, "transfer"], sweeps[corner.name, section, "output"]
            window = (bias_point.vgs - BIAS_WINDOW_V, bias_point.vgs + BIAS_WINDOW_V)
            try:
                row = fit_at(entry, corner, window, bias_point.vds, bias_point.vgs, transfer, output)
                table = gmid_table(entry, transfer)
            except DeviceError as error:
                raise DeviceError(f"[{section}] {entry['device']} at {corner.name}: {error}") from None
            at_bias = float(np.interp(bias_point.vgs, table["vgs_v"], table["gm_id_per_v"]))
            rows.append(row | {"section": section, "vgs_v": bias_point.vgs, "vds_v": bias_point.vds,
                               "vsb_v": bias_point.vsb, "gm_id_per_v": at_bias})
            gmid[table_name(section, entry["device"]), corner.name] = table
            outputs[table_name(section, entry["device"]), corner.name] = {"vds_v": output.bias,
                                                                          "id_ua": output.current * 1e6}
    return rows, gmid, outputs, bias


def write_vga(rows, gmid, outputs, bias, out, source):
    """The VGA's device table, gm/ID tables, output sweeps and bias table."""
    out = Path(out)
    generator = f"python -m sesringsizer characterise from {source}"
    written = write(rows, gmid, out, source, VGA_DEVICE_COLUMNS)
    for (device, corner), table in outputs.items():
        written.append(tables.write(out / f"output_{device}_{corner}.csv", generator, OUTPUT_COLUMNS,
                                    [[f"{table[column][i]:.6g}" for column in OUTPUT_COLUMNS]
                                     for i in range(len(table["vds_v"]))]))
    written.append(tables.write(out / "bias.csv", generator, BIAS_COLUMNS,
                                [[row["corner"]] + [f"{row[column]:.6g}" for column in BIAS_COLUMNS[1:]]
                                 for row in bias]))
    return written


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path).name


def number(value, digits):
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


def write(rows, gmid, out, source, columns=DEVICE_COLUMNS):
    out = Path(out)
    generator = f"python -m sesringsizer characterise from {source}"
    written = [tables.write(out / "devices.csv", generator, columns,
                                   [[number(row[column], 6) for column in columns] for row in rows])]
    for (device, corner), table in gmid.items():
        written.append(tables.write(out / f"gmid_{device}_{corner}.csv", generator, GMID_COLUMNS,
                                           [[f"{table[column][i]:.6g}" for column in GMID_COLUMNS]
                                            for i in range(len(table["vgs_v"]))]))
    return written


def read_devices(path, columns=DEVICE_COLUMNS):
    """Rows of a devices.csv as dictionaries with numbers as floats."""
    rows = []
    for line_number, fields in tables.read(path, columns, "device table", DeviceError):
        row = dict(zip(columns, fields))
        try:
            for column in columns:
                if column in NAME_COLUMNS:
                    continue
                row[column] = float(row[column])
        except ValueError:
            raise DeviceError(f"{path} row {line_number} holds a field that is not a number") from None
        rows.append(row)
    return rows


def read_gmid(path):
    """Columns of a gm/ID table as arrays."""
    rows = tables.read(path, GMID_COLUMNS, "gm/ID table", SizingError)
    try:
        values = np.array([[float(value) for value in fields] for _, fields in rows])
    except ValueError:
        raise SizingError(f"{path} holds a field that is not a number") from None
    if not np.isfinite(values).all():
        raise SizingError(f"{path} holds a value that is not finite")
    return {column: values[:, k] for k, column in enumerate(GMID_COLUMNS)}
