import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sesringsizer import devices, record_files, tables
from sesringsizer.sizes import SizingError
from sesringsizer.study import FLIP_FLOP

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY_NAME = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib")
FLIP_FLOP_PIN = "D"
PHASES = ("PH0", "PH1", "PH2")
INPUT = "VIN"

# margins of the sizing objective over the specification's limits
F0_MARGIN = 1.25
KVCO_MARGIN = 1.25
SWING_MARGIN = 0.05
CROSSING_SWING_MARGIN = 0.02
PUSHING_MOST = 0.6
LINEARITY_MOST_PCT = 4.0

# a rival is sized to the reference ring's extracted f0 and KVCO at tt within this fraction
MATCH_FRACTION = 0.05


@dataclass(frozen=True)
class Targets:
    f0_mhz: float
    kvco_mhz_per_v: float
    swing_frac: float
    span_v: float
    pushing: float
    linearity_pct: float
    current_ma: float
    row_swing_frac: float
    crossing_swing_frac: float
    f0_most_mhz: float = None
    kvco_most_mhz_per_v: float = None
    reference: str = ""


# specification

def read_targets(limits_file, match=None, linearity_most_pct=LINEARITY_MOST_PCT):
    """The binding rows of the specification that sizing meets, with the objective's margins; match is the
    reference ring's (f0, KVCO, run) when the cell is sized to it, which bounds both figures either side, and
    the deviation is held to the lesser of its row and linearity_most_pct, or not held when that is None."""
    path = Path(limits_file)
    if not path.is_file():
        raise SizingError(f"no limits file at {path}")
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (tomllib.TOMLDecodeError, AttributeError) as error:
        raise SizingError(f"{path} cannot be read as a limits file: {error}") from None

    def bound(name, key):
        row = rows.get(name)
        if row is None:
            raise SizingError(f"{path} has no [[spec]] row named {name}")
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: row {name} has no numeric {key}")
        return float(value)

    f0, kvco = bound("f0", "min") * F0_MARGIN, bound("kvco", "min") * KVCO_MARGIN
    matched = {}
    if match is not None:
        f0_reference, kvco_reference, run = match
        f0, kvco = max(f0, f0_reference * (1 - MATCH_FRACTION)), max(kvco, kvco_reference * (1 - MATCH_FRACTION))
        matched = {"f0_most_mhz": f0_reference * (1 + MATCH_FRACTION),
                   "kvco_most_mhz_per_v": kvco_reference * (1 + MATCH_FRACTION), "reference": run}
        if f0 >= matched["f0_most_mhz"] or kvco >= matched["kvco_most_mhz_per_v"]:
            raise SizingError(f"the reference ring's f0 {f0_reference:g} MHz and KVCO {kvco_reference:g} MHz/V "
                              f"cannot be matched within {MATCH_FRACTION:.0%} above the limits of {path}")
    swing = max(bound("swing", "min"), bound("startup", "min"))
    return Targets(f0_mhz=f0, kvco_mhz_per_v=kvco, swing_frac=swing + SWING_MARGIN, span_v=bound("span", "min") / 1000,
                   pushing=min(bound("pushing", "max"), PUSHING_MOST),
                   linearity_pct=None if linearity_most_pct is None else min(bound("linearity", "max"),
                                                                             linearity_most_pct),
                   current_ma=bound("current", "max"), row_swing_frac=swing,
                   crossing_swing_frac=swing + CROSSING_SWING_MARGIN, **matched)


def read_reference(path):
    """(f0 in MHz, KVCO in MHz/V, the run's line) of the reference ring at tt after extraction, from a record
    file of a whole sign-off run."""
    try:
        values = record_files.read_values(path)
        date, commit, note, verdict = record_files.read_stamp(path)
    except record_files.RecordError as error:
        raise SizingError(str(error)) from None
    if verdict != "PASS":
        raise SizingError(f"{path} records a run whose verdict is SIGNOFF {verdict}, not SIGNOFF PASS")
    found = {}
    for row in values:
        if row["where"] == "tt" and row["netlist"] == "layout" and row["row"] in ("f0", "kvco"):
            if row["row"] in found:
                raise SizingError(f"{path} has two {row['row']} rows at tt")
            found[row["row"]] = row["value"]
    missing = [name for name in ("f0", "kvco") if name not in found]
    if missing:
        raise SizingError(f"{path} has no extracted {' or '.join(missing)} at tt")
    if not (found["f0"] > 0 and found["kvco"] > 0):
        raise SizingError(f"{path} holds an f0 or KVCO that is not positive")
    return found["f0"], found["kvco"], f"{devices.shown(path)} ({record_files.stamp_line(date, commit, note, verdict)})"


# flip-flop load from the kit's Liberty

def liberty_file(pdk_root, corner):
    """The sky130_fd_sc_hd Liberty file of the corner's process nearest its temperature, then its supply."""
    folder = Path(pdk_root) / LIBERTY
    if not folder.is_dir():
        raise SizingError(f"no Liberty folder at {folder}")
    choices = []
    for path in sorted(folder.glob("*.lib")):
        found = LIBERTY_NAME.fullmatch(path.name)
        if found and found.group(1) == corner.process:
            temp = -int(found.group(3)) if found.group(2) else int(found.group(3))
            supply = int(found.group(4)) + int(found.group(5)) / 100
            choices.append((abs(temp - corner.temp), abs(supply - corner.vdd), path))
    if not choices:
        raise SizingError(f"no Liberty file of process {corner.process} in {folder}")
    return min(choices)[2]


def block(text, opening):
    """The text inside the braces of the first group that starts with the opening pattern."""
    found = re.search(opening, text)
    if not found:
        return None
    start = text.find("{", found.end())
    if start < 0:
        return None
    depth = 0
    for i in range(start, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:i]
    return None


def pin_capacitance(path, cell=FLIP_FLOP, pin=FLIP_FLOP_PIN):
    """Capacitance of a cell's input pin in fF, in the file's own capacitive load unit."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no Liberty file at {path}")
    text = path.read_text(errors="replace")
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)', text, re.IGNORECASE)
    if not unit:
        raise SizingError(f"{path} names no capacitive_load_unit")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2).lower() == "pf" else 1.0)
    body = block(text, rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)')
    if body is None:
        raise SizingError(f"{path} has no cell {cell}")
    pin_body = block(body, rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)')
    if pin_body is None:
        raise SizingError(f"{path}: cell {cell} has no pin {pin}")
    # the pin's own attribute, not those of its nested groups
    depth, top = 0, []
    for character in pin_body:
        depth += character == "{"
        if depth == 0:
            top.append(character)
        depth -= character == "}"
    value = re.search(r"(?<![\w])capacitance\s*:\s*([0-9.eE+-]+)\s*;", "".join(top))
    if not value:
        raise SizingError(f"{path}: pin {pin} of {cell} states no capacitance")
    try:
        capacitance = float(value.group(1)) * scale
    except ValueError:
        raise SizingError(f"{path}: pin {pin} of {cell} has a capacitance that is not a number") from None
    if not capacitance > 0:
        raise SizingError(f"{path}: pin {pin} of {cell} has a capacitance that is not positive")
    return capacitance


# wiring from the last extracted netlist

def node_phase(node):
    name = node.upper()
    for phase in PHASES:
        if name == phase or name.startswith(phase + "__"):
            return phase
    return None


def gate_class(node):
    """What drives a device's gate: the input, a phase or another net."""
    name = node.upper()
    if name == INPUT or name.startswith(INPUT + "__"):
        return "input"
    return "phase" if node_phase(node) else "other"


def extracted_wiring(path):
    """Capacitance of each phase's wiring to every other net in fF, and the size of each device model by what
    drives its gate, as {(model, gate class): (w, l)}. Where one class holds devices of several sizes (a bias
    device beside the cells' starving devices) the size most of them have is taken, the first found among equal
    counts."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no extracted netlist at {path}")
    wiring = dict.fromkeys(PHASES, 0.0)
    counts = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            try:
                value = float(fields[3])
            except ValueError:
                raise SizingError(f"{path} line {number}: capacitor {fields[0]} has no numeric value") from None
            first, second = node_phase(fields[1]), node_phase(fields[2])
            for phase in {first, second} - {None}:
                if first != second:
                    wiring[phase] += value * 1e15
        elif fields[0][0] in "Xx":
            model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
            values = dict(f.split("=", 1) for f in fields if "=" in f)
            if model and "w" in values and "l" in values and len(fields) > 2:
                try:
                    size = (float(values["w"]), float(values["l"]))
                except ValueError:
                    raise SizingError(f"{path} line {number}: {fields[0]} has a size that is not a number") from None
                found = counts.setdefault((model, gate_class(fields[2])), {})
                found[size] = found.get(size, 0) + 1
    if not any(wiring.values()):
        raise SizingError(f"{path} holds no capacitance on {', '.join(PHASES)}")
    sizes = {key: max(found, key=found.get) for key, found in counts.items()}
    return wiring, sizes


# device data of every corner

def read_gmid(path):
    """Columns of a gm/ID table as arrays."""
    rows = tables.read(path, devices.GMID_COLUMNS, "gm/ID table", SizingError)
    try:
        values = np.array([[float(value) for value in fields] for _, fields in rows])
    except ValueError:
        raise SizingError(f"{path} holds a field that is not a number") from None
    if not np.isfinite(values).all():
        raise SizingError(f"{path} holds a value that is not finite")
    return {column: values[:, k] for k, column in enumerate(devices.GMID_COLUMNS)}


def worst(values):
    """The (key, value) of the greatest value; the first key in sorted order among equals."""
    if not values:
        raise SizingError("no values to pick the worst of")
    return max(sorted(values.items()), key=lambda item: item[1])
