import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from sesringsizer import devices, measure, record_files, study, tables
from sesringsizer.design import DesignError, load, topology_of
from sesringsizer.devices import shown
from sesringsizer.netlist import render_design
from sesringsizer.views import record

SUPPLIES = (1.2, 1.0, 0.9)
RINGS = ("ring3", "csring3")
INPUTS = ("vin_lo", "mid", "vin_hi")
# ring3 at the input where, linear between its neighbouring inputs at that supply, it runs at csring3's f0 at the
# highest supply; run as the other inputs are
MATCHED = "rival_f0"
# the second line of the table, as run_line writes it without the comment mark
RUN_LINE = re.compile(r"# run (\S+ \S+ UTC) at commit (\S+)(?: \(([^)]*)\))?$")
CORNER = "tt"

# the tune bench's run: a 200 uA kick of 20 ps into PH0, 40 ns at 3 ps
RUN_NS = 40
STEP_PS = 3
KICK_UA = 200
KICK_PS = 20
# the start-up bench's run: the ring supply ramped from 0 in 1 ns, 0.3 fF more on PH2, no kick
RAMP_NS = 1
EXTRA_FF = 0.3

# a ring oscillates when PH0 holds whole periods after the settling time and swings over this fraction of its
# supply in the run's last half, the start-up study's and the start-up measure's threshold
OSCILLATING_FRACTION = measure.START_SWING_FRACTION

# brackets of the boundary bisection, the study's own first; the next is tried when the ring stays at rest at
# every step of one
BRACKETS = (study.BRACKET, (study.BRACKET[1], 24.0))

OSCILLATES, STOPPED = "oscillates", "stopped"
STARTS, NO_START = "starts", "no start"
COLUMNS = ("ring", "vdd", "input", "vin_v", "status", "f_mhz", "swing_frac", "idd_ma", "power_uw", "free_start",
           "free_swing_frac", "boundary_ratio", "ramp_confirmed", "own_ratio", "starts_by_ratio")


# a StudyError, so that the command line reports it as it does the start-up study's
class SupplyError(study.StudyError):
    pass


@dataclass(frozen=True)
class Point:
    """One ring at one supply and input: the kicked run, the run from the supply ramp and, for ring3, the
    schematic's self-start boundary at that supply."""
    ring: str
    vdd: float
    input: str
    vin_v: float
    status: str
    f_mhz: float | None
    swing_frac: float
    idd_ma: float
    free_start: str
    free_swing_frac: float
    boundary_ratio: float | None = None
    ramp_confirmed: bool | None = None
    own_ratio: float | None = None

    @property
    def power_uw(self):
        return self.vdd * self.idd_ma * 1e3

    @property
    def starts_by_ratio(self):
        if self.boundary_ratio is None or self.own_ratio is None:
            return None
        return starts_by_ratio(self.own_ratio, self.boundary_ratio)


# decisions

def oscillation(wave, vdd):
    """(status, frequency in MHz or None, swing as a fraction of vdd, mean ring current in mA) of a kicked run."""
    swing_frac = float(measure.swing(wave.time, wave.ph0)) / vdd
    f_hz = measure.frequency(wave.time, wave.ph0, vdd)
    idd_ma = float(measure.supply_current(wave.time, wave.current, wave.ph0, vdd)) * 1e3
    if f_hz > 0 and swing_frac >= OSCILLATING_FRACTION:
        return OSCILLATES, f_hz / 1e6, swing_frac, idd_ma
    return STOPPED, None, swing_frac, idd_ma


def free_start(wave, vdd):
    """(starts or no start, swing as a fraction of vdd) of a run from the supply ramp with no kick, by the
    start-up measure: PH0 must reach 0.9 of its final swing, itself over 0.3 of the supply, in whole periods."""
    swing_frac = float(measure.swing(wave.time, wave.ph0)) / vdd
    return (STARTS if measure.start_time(wave.time, wave.ph0, vdd) is not None else NO_START), swing_frac


def starts_by_ratio(own, boundary):
    """Whether a ring of ratio own starts by itself where the bisection put the boundary: above it, since the
    bisection's boundary is the middle of its last bracket, started above and at rest below."""
    return own > boundary


def bracketed(started, brackets=BRACKETS):
    """The boundary and every step's outcome from the first bracket that holds it, in the order given; a bracket
    at rest at every step hands on to the next, from the greatest ratio found at rest."""
    floor = None
    for number, (low, high) in enumerate(brackets):
        low = low if floor is None else floor
        seen = []

        def recorded(ratio):
            outcome = started(ratio)
            seen.append(outcome)
            return outcome

        try:
            return study.bisect(recorded, low, high)
        except study.StudyError as error:
            if floor is not None and seen and all(outcome.started for outcome in seen):
                # at rest at the floor and started at every step above it
                return (floor + min(outcome.ratio for outcome in seen)) / 2, seen
            if any(outcome.started for outcome in seen) or number == len(brackets) - 1:
                raise SupplyError(f"the boundary bisection from {low:g} to {high:g}: {error}") from None
            floor = max(outcome.ratio for outcome in seen)
    raise SupplyError("no bracket to bisect")


def lowest_supply(points, ring):
    """The least supply at which the ring oscillates at every input when kicked and starts from the supply ramp
    at every input, or None where it does at none."""
    by_supply = {}
    for point in points:
        if point.ring == ring and point.input in INPUTS:
            by_supply.setdefault(point.vdd, []).append(point.status == OSCILLATES and point.free_start == STARTS)
    running = [vdd for vdd, fine in by_supply.items() if fine and all(fine)]
    return min(running) if running else None


def lesser_current(first, second):
    """Of two points, the one whose ring draws less current; the first of equal ones."""
    return second if second.idd_ma < first.idd_ma else first


def kvco(points):
    """Slope of the best-fit line of frequency on input in MHz/V over the points, or None when one stopped."""
    if len(points) < 2 or any(point.status != OSCILLATES for point in points):
        return None
    slope, _ = measure.best_fit([point.vin_v for point in points], [point.f_mhz for point in points])
    return slope


def at_frequency(points, f_mhz):
    """(input, current in mA) at which the ring's frequency is f_mhz, linear between the neighbouring inputs that
    hold it, both running and the frequency rising from one to the other; None where no such pair holds it."""
    points = sorted(points, key=lambda point: point.vin_v)
    for low, high in zip(points, points[1:]):
        if low.status != OSCILLATES or high.status != OSCILLATES or not low.f_mhz < high.f_mhz:
            continue
        if low.f_mhz <= f_mhz <= high.f_mhz:
            share = (f_mhz - low.f_mhz) / (high.f_mhz - low.f_mhz)
            return (low.vin_v + share * (high.vin_v - low.vin_v), low.idd_ma + share * (high.idd_ma - low.idd_ma))
    return None


def of(points, ring, vdd, names=INPUTS):
    return [point for point in points if point.ring == ring and abs(point.vdd - vdd) < 1e-9 and point.input in names]


def middle(points):
    return next(point for point in points if point.input == "mid")


def summary(points):
    """Lines that compare the rings: each ring's f0, KVCO, current and power at each supply; at the highest supply
    the lesser current at mid input; and ring3 at each supply at csring3's f0 of the highest supply, run where a
    row of it is given and else linear between its inputs, against csring3's power there."""
    lines = []
    for ring in RINGS:
        for vdd in sorted({point.vdd for point in points if point.ring == ring}, reverse=True):
            found = of(points, ring, vdd)
            mid = middle(found)
            slope = kvco(found)
            frequency = "stopped" if mid.f_mhz is None else f"f0 {mid.f_mhz:.1f} MHz"
            stopped = [point.input for point in found if point.status != OSCILLATES]
            lines.append(f"{ring:7} {vdd:.2f} V: {frequency}, KVCO "
                         f"{'-' if slope is None else f'{slope:.0f} MHz/V'}, {mid.idd_ma * 1e3:.2f} uA, "
                         f"{mid.power_uw:.2f} uW at mid input; "
                         f"{'stopped at ' + ', '.join(stopped) if stopped else 'runs at every input'}; starts "
                         f"from the ramp at {sum(point.free_start == STARTS for point in found)} of {len(found)}")
        lowest = lowest_supply(points, ring)
        lines.append(f"{ring:7} lowest supply at which it runs and starts at every input: "
                     f"{'none' if lowest is None else f'{lowest:.2f} V'}")
    supplies = {point.vdd for point in points}
    if not supplies:
        return lines
    reference = max(supplies)
    ring3, rival = of(points, "ring3", reference), of(points, "csring3", reference)
    if not ring3 or not rival:
        return lines
    lesser = lesser_current(middle(ring3), middle(rival))
    other = middle(rival) if lesser.ring == "ring3" else middle(ring3)
    lines.append(f"at {reference:.2f} V and mid input {lesser.ring} draws less: {lesser.idd_ma * 1e3:.2f} uA against "
                 f"{other.ring}'s {other.idd_ma * 1e3:.2f} uA ({other.idd_ma / lesser.idd_ma:.2f} times)")
    target = middle(rival)
    if target.f_mhz is None:
        return lines
    for vdd in sorted({point.vdd for point in points if point.ring == "ring3"}, reverse=True):
        run = of(points, "ring3", vdd, (MATCHED,))
        found = at_frequency(of(points, "ring3", vdd), target.f_mhz)
        where = f"ring3 at {vdd:.2f} V at csring3's {reference:.2f} V f0 of {target.f_mhz:.1f} MHz"
        if run and run[0].status == OSCILLATES:
            vin, f_mhz, idd_ma, how = run[0].vin_v, run[0].f_mhz, run[0].idd_ma, "run"
        elif found is not None:
            (vin, idd_ma), f_mhz, how = found, target.f_mhz, "linear between its inputs"
        else:
            lines.append(f"{where}: not within its running span")
            continue
        power = vdd * idd_ma * 1e3
        lines.append(f"{where}: {vin:.4f} V in, {f_mhz:.1f} MHz, {idd_ma * 1e3:.2f} uA, {power:.2f} uW ({how}); "
                     f"csring3 takes {target.power_uw:.2f} uW, {target.power_uw / power:.2f} times as much, and "
                     f"{target.idd_ma / idd_ma:.2f} times the current")
    return lines


# netlists and runs

def extracted_netlist(folder, cell, design, design_file):
    """The path of the cell's extracted netlist, which must exist and hold the design file's device sizes."""
    path = Path(folder) / f"{cell}.spice"
    config = f"signoff/{cell}.toml"
    made = f"`make netlist layout{'' if cell == 'ring3' else f' DESIGN={shown(design_file)}'}` and " \
           f"`signoff extract {config}`"
    if not path.is_file():
        raise SupplyError(f"no extracted netlist of {cell} at {path}; {made} write it")
    text = path.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
        raise SupplyError(f"{path} holds no subcircuit {cell}; {made} write it again")
    drawn, wanted = device_sizes(text), device_sizes(render_design(design, "the supply study"))
    if drawn != wanted:
        raise SupplyError(f"{path} holds other devices than {shown(design_file)} ({len(drawn)} against "
                          f"{len(wanted)}, or of other sizes); {made} write it again")
    return path


def device_sizes(text):
    """Sorted (model, w, l) of every kit device of a netlist."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if model and "w" in values and "l" in values:
            try:
                found.append((model, round(float(values["w"]), 4), round(float(values["l"]), 4)))
            except ValueError:
                raise SupplyError(f"device {fields[0]} has a size that is not a number") from None
    return sorted(found)


def deck(cell, corner, vin, vdd, pdk_root, ramp):
    """A ring transient at vdd: kicked from the rest point as the tune bench, or from a supply ramp with no kick
    as the start-up bench; the flip-flops on vdd in both."""
    # The flip-flops share the lowered supply, as the paper lowers the whole supply and a phase that swings to
    # 0.9 V needs logic on 0.9 V to read it. i(vring) carries the ring's current alone.
    supply = f"pwl(0 0 {RAMP_NS}n {vdd:g})" if ramp else f"{vdd:g}"
    lines = study.bench_lines(f"{cell} supply study at {corner.name}, {vin:.4f} V in, {vdd:g} V, "
                              f"{'supply ramp' if ramp else 'kicked'}", replace(corner, vdd=vdd), vin, supply,
                              pdk_root, cell)
    lines.append(f"cextra ph2 0 {EXTRA_FF}f" if ramp else f"ikick 0 ph0 pulse(0 {KICK_UA}u 0 1p 1p {KICK_PS}p 1)")
    lines += [".save v(vin) v(ph0) i(vring)", f".tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p", ".end", ""]
    return "\n".join(lines)


def read_wave(raw, run_ns=RUN_NS):
    """The waveform of a run that reached its full length."""
    try:
        traces = devices.read_raw(raw, ["time", "v(vin)", "v(ph0)", "i(vring)"], SupplyError)
    except devices.DeviceError as error:
        raise SupplyError(str(error)) from None
    wave = measure.Waveform(np.abs(traces["time"]), traces["v(vin)"], traces["v(ph0)"], traces["i(vring)"])
    if np.any(np.diff(wave.time) < 0):
        raise SupplyError(f"{raw} has time running backwards")
    if wave.time[-1] < run_ns * 1e-9 * (1 - 1e-6):
        raise SupplyError(f"the transient in {raw} ends at {wave.time[-1] * 1e9:.3f} ns, before {run_ns:g} ns")
    return wave


def run_ring(cell, netlist, corner, vin, vdd, folder, pdk_root, ramp):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(netlist)
    return read_wave(devices.simulate(folder, deck(cell, corner, vin, vdd, pdk_root, ramp)))


def boundary_at(design, corner, folder, pdk_root):
    """The start-up study's self-start boundary of the ring3 schematic at vin_hi on the corner's supply, and
    whether the supply ramp starts it 5 % above, with the study's deck and decision."""
    vin = design["span"]["vin_hi"]

    def attempt(ratio, kick, ramp):
        sized = study.at_ratio(design, ratio)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ring3.spice").write_text(render_design(sized, "the supply study's start-up boundary"))
        raw = devices.simulate(folder, study.deck(corner, vin, kick, ramp, pdk_root))
        swing = study.late_swing(*study.read_transient(raw))
        return study.Outcome(ratio, sized["pmos"]["w_um"], swing, study.has_started(swing, corner.vdd))

    boundary, _ = bracketed(lambda ratio: attempt(ratio, kick=True, ramp=False))
    return boundary, attempt(boundary * study.RAMP_MARGIN, kick=False, ramp=True).started


def inputs_of(design):
    low, high = design["span"]["vin_lo"], design["span"]["vin_hi"]
    return dict(zip(INPUTS, (low, round((low + high) / 2, 6), high)))


def tt_corner(limits_file):
    corner = next((corner for corner in devices.lock_corners(limits_file) if corner.name == CORNER), None)
    if corner is None:
        raise SupplyError(f"{limits_file} has no {CORNER} corner")
    return corner


def workers(jobs):
    if jobs:
        return jobs
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def study_supplies(design_files, limits_file, extracted, work, supplies=SUPPLIES, jobs=None, variables=None,
                   log=print):
    """Every point of both rings at every supply and input, ring3's rows with its boundary at that supply."""
    variables = os.environ if variables is None else variables
    if not supplies or any(not vdd > 0 for vdd in supplies) or len(set(supplies)) != len(supplies):
        raise SupplyError(f"the supplies {', '.join(f'{vdd:g}' for vdd in supplies) or 'none'} are not distinct "
                          f"positive voltages")
    designs = {}
    for cell in RINGS:
        try:
            design = load(design_files[cell])
            if topology_of(design)["cell"] != cell:
                raise SupplyError(f"{design_files[cell]} draws {topology_of(design)['cell']}, not {cell}")
        except DesignError as error:
            raise SupplyError(str(error)) from None
        designs[cell] = design
    netlists = {cell: extracted_netlist(extracted, cell, designs[cell], design_files[cell]).read_text()
                for cell in RINGS}
    try:
        corner = tt_corner(limits_file)
        devices.kit_library(variables)
        devices.find_ngspice(variables)
    except devices.DeviceError as error:
        raise SupplyError(str(error)) from None
    pdk_root = Path(variables["PDK_ROOT"])
    if not (pdk_root / study.STANDARD_CELLS).is_file():
        raise SupplyError(f"no standard-cell SPICE library at {pdk_root / study.STANDARD_CELLS}")
    work = Path(work)

    own = study.ratio_of(designs["ring3"])

    def one(task):
        if task[0] == "boundary":
            vdd = task[1]
            found = boundary_at(designs["ring3"], replace(corner, vdd=vdd), work / f"boundary_{vdd:.2f}", pdk_root)
            log(f"ring3 schematic at {vdd:.2f} V: boundary {found[0]:.4f}, ramp {'started' if found[1] else 'at rest'}")
            return found
        cell, vdd, name, vin, ramp = task
        folder = work / f"{cell}_{vdd:.2f}_{name}_{'ramp' if ramp else 'kick'}"
        wave = run_ring(cell, netlists[cell], corner, vin, vdd, folder, pdk_root, ramp)
        return free_start(wave, vdd) if ramp else oscillation(wave, vdd)

    def made(tasks, results):
        found = []
        for cell, vdd, name, vin, ramp in tasks:
            if ramp:
                continue
            status, f_mhz, swing_frac, idd_ma = results[cell, vdd, name, vin, False]
            started, free_swing = results[cell, vdd, name, vin, True]
            extra = {}
            if cell == "ring3":
                boundary, confirmed = results["boundary", vdd]
                extra = {"boundary_ratio": boundary, "ramp_confirmed": confirmed, "own_ratio": own}
            found.append(Point(cell, vdd, name, vin, status, f_mhz, swing_frac, idd_ma, started, free_swing, **extra))
        return found

    # the boundary bisections are long chains of runs, so they go first
    tasks = [("boundary", vdd) for vdd in supplies]
    tasks += [(cell, vdd, name, vin, ramp) for cell in RINGS for vdd in supplies
              for name, vin in inputs_of(designs[cell]).items() for ramp in (False, True)]
    with ThreadPoolExecutor(max_workers=max(1, min(len(tasks), workers(jobs)))) as pool:
        results = dict(zip(tasks, pool.map(one, tasks)))
        points = made(tasks[len(supplies):], results)

        # ring3 at csring3's f0 of the highest supply, at each supply where its inputs hold it
        target = middle(of(points, "csring3", max(supplies)))
        matched = []
        for vdd in supplies if target.f_mhz is not None else ():
            found = at_frequency(of(points, "ring3", vdd), target.f_mhz)
            if found is not None:
                matched += [("ring3", vdd, MATCHED, round(found[0], 4), ramp) for ramp in (False, True)]
        results |= dict(zip(matched, pool.map(one, matched)))
    points += made(matched, results)
    return sorted(points, key=lambda point: (RINGS.index(point.ring), -point.vdd, point.vin_v))


# the table

def number(value, digits=6):
    return "" if value is None else f"{float(value):.{digits}g}"


def flag(value):
    return "" if value is None else str(bool(value)).lower()


def run_line(work, now=None):
    """The date of a study run and the commit that the Makefile wrote beside its work folder, in the form that
    RUN_LINE reads."""
    now = now or datetime.now(timezone.utc)
    try:
        commit, note = record.commit_of(work, now)
    except record_files.RecordError as error:
        raise SupplyError(str(error)) from None
    return f"run {now.strftime('%Y-%m-%d %H:%M UTC')} at commit {commit}" + (f" ({note})" if note else "")


def write(points, out, source, run):
    return tables.write(out, source, COLUMNS, notes=[run], rows=[[
        point.ring, f"{point.vdd:g}", point.input, number(point.vin_v), point.status, number(point.f_mhz),
        number(point.swing_frac), number(point.idd_ma), number(point.power_uw), point.free_start,
        number(point.free_swing_frac), number(point.boundary_ratio, 5), flag(point.ramp_confirmed),
        number(point.own_ratio, 5), flag(point.starts_by_ratio)] for point in points])


def read(path):
    """The points of a supply study table, every field checked."""
    points = []
    for line, fields in tables.read(path, COLUMNS, "supply study table", SupplyError):
        row = dict(zip(COLUMNS, fields))

        def value(name, blank=False):
            text = row[name]
            if text == "" and blank:
                return None
            try:
                found = float(text)
            except ValueError:
                raise SupplyError(f"{path} row {line}: {name} is {text!r}, not a number") from None
            if not np.isfinite(found):
                raise SupplyError(f"{path} row {line}: {name} is {text!r}, not a finite number")
            return found

        def truth(name):
            if row[name] not in ("", "true", "false"):
                raise SupplyError(f"{path} row {line}: {name} is {row[name]!r}, not true, false or blank")
            return None if row[name] == "" else row[name] == "true"

        if row["ring"] not in RINGS:
            raise SupplyError(f"{path} row {line}: ring {row['ring']!r} is not one of {', '.join(RINGS)}")
        if row["input"] not in (*INPUTS, MATCHED):
            raise SupplyError(f"{path} row {line}: input {row['input']!r} is not one of "
                              f"{', '.join((*INPUTS, MATCHED))}")
        if row["status"] not in (OSCILLATES, STOPPED):
            raise SupplyError(f"{path} row {line}: status {row['status']!r} is not {OSCILLATES} or {STOPPED}")
        if row["free_start"] not in (STARTS, NO_START):
            raise SupplyError(f"{path} row {line}: free_start {row['free_start']!r} is not {STARTS} or {NO_START}")
        f_mhz = value("f_mhz", blank=True)
        if (f_mhz is None) != (row["status"] == STOPPED) or (f_mhz is not None and f_mhz <= 0):
            raise SupplyError(f"{path} row {line}: a ring that {row['status']} with a frequency of "
                              f"{row['f_mhz'] or 'none'}; a stopped ring has none and a running one a positive one")
        vdd = value("vdd")
        if vdd <= 0:
            raise SupplyError(f"{path} row {line}: vdd {vdd:g} is not a positive supply")
        point = Point(row["ring"], vdd, row["input"], value("vin_v"), row["status"], f_mhz, value("swing_frac"),
                      value("idd_ma"), row["free_start"], value("free_swing_frac"),
                      value("boundary_ratio", blank=True), truth("ramp_confirmed"), value("own_ratio", blank=True))
        if point.starts_by_ratio != truth("starts_by_ratio"):
            raise SupplyError(f"{path} row {line}: starts_by_ratio {row['starts_by_ratio'] or 'blank'} does not "
                              f"follow from the ratios")
        points.append(point)
    seen = [(point.ring, point.vdd, point.input) for point in points]
    if len(set(seen)) != len(seen):
        raise SupplyError(f"{path} holds a ring, supply and input twice")
    return points


def source_line(design_files, limits_file, extracted, supplies):
    files = [f"{shown(Path(extracted) / f'{cell}.spice')} ({shown(design_files[cell])})" for cell in RINGS]
    return (f"python -m sesringsizer rival-study from {' and '.join(files)} at {CORNER} of {shown(limits_file)}, "
            f"VDDR and the flip-flops at {', '.join(f'{vdd:g}' for vdd in supplies)} V; kicked as benches/tune.sp "
            f"and from the supply ramp of benches/startup.sp; boundary_ratio is the start-up study's bisection of "
            f"the ring3 schematic at vin_hi at that supply; input {MATCHED} is ring3 at csring3's f0 of the highest "
            f"supply, linear between its inputs")

