import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from sesringsizer import devices, record_files
from sesringsizer.sizes import LINEARITY_MOST_PCT, SizingError

PHASES = ("PH0", "PH1", "PH2")
INPUT = "VIN"

# margins of the sizing objective over the specification's limits
F0_MARGIN = 1.25
KVCO_MARGIN = 1.25
SWING_MARGIN = 0.05
CROSSING_SWING_MARGIN = 0.02
PUSHING_MOST = 0.6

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
