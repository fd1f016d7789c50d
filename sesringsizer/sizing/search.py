import functools
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import NonlinearConstraint, differential_evolution

from sesringsizer import measure
from sesringsizer.design import ROOT
from sesringsizer.models import starved, twodevice
from sesringsizer.sizes import SizingError

CELL_MODELS = {"two-device": twodevice, "current-starved": starved}

PROCESS_ORDER = ("tt", "ss", "ff")
PUSH_STEP_V = 0.06
TUNE_DECK = ROOT / "benches/tune.sp"
CORNER_POINTS = (0.0, 0.5, 1.0)
CROSSING_POINTS = (0.0, 1.0)

# After the first search every search stays within this fraction of the measured candidate's sizes and this
# far from its centre, because the corrections hold near the candidate that they were measured on.
TRUST_FRACTION = 0.15
TRUST_CENTRE_V = 0.03

# a current of 1 uA is traded for 0.1 VDD of swing margin, which picks the span centre among equal currents
SWING_WEIGHT_MA = 0.01
# a search stops when its next proposal would save less current than this over a measured candidate that holds
SETTLED_FRACTION = 0.02

# counts that bound the search
SEARCH_SEED = 1
SEARCH_GENERATIONS = 60
SEARCH_POPULATION = 8
# the search keeps this much more than every margin, so that rounding the sizes leaves every margin met
SEARCH_CUSHION = 0.01


def cell_model(design):
    """The cell model of the design's topology."""
    model = CELL_MODELS.get(design.get("topology"))
    if model is None:
        raise SizingError(f"the sizing step has no cell model of topology {design.get('topology')!r} "
                          f"(it has {', '.join(CELL_MODELS)})")
    return model


@dataclass
class Correction:
    """Schematic over model: frequency factors and swing offsets against the position in the span, current
    factor and pushing offsets. extraction is extracted over corrected model at tt, a number taken at mid input,
    or (positions, factors) against the position in the span for a cell whose extraction bends its tuning curve.
    extraction_swing holds the extracted least phase swing less the corrected model's at each corner, against the
    position in the span, empty before the first extraction. A corner without factors or offsets fails, unless
    uncorrected, which leaves the model as it is at every corner."""
    frequency: dict = field(default_factory=dict)
    swing: dict = field(default_factory=dict)
    pushing: dict = field(default_factory=dict)
    current: float = 1.0
    extraction: object = 1.0
    extraction_swing: dict = field(default_factory=dict)
    uncorrected: bool = False

    def frequency_at(self, corner, u):
        if self.uncorrected:
            return 1.0
        if corner not in self.frequency:
            raise SizingError(f"the correction holds no frequency factors at {corner}")
        return float(np.interp(u, *self.frequency[corner]))

    def extraction_at(self, u):
        if isinstance(self.extraction, tuple):
            return float(np.interp(u, *self.extraction))
        return self.extraction

    def extraction_swing_at(self, corner, u):
        if not self.extraction_swing:
            return 0.0
        if corner not in self.extraction_swing:
            raise SizingError(f"the correction holds no extracted swing offsets at {corner}")
        return float(np.interp(u, *self.extraction_swing[corner]))

    def at(self, sizing):
        return self

    def swing_at(self, corner, u):
        if self.uncorrected:
            return 0.0
        if corner not in self.swing:
            raise SizingError(f"the correction holds no swing offsets at {corner}")
        return float(np.interp(u, *self.swing[corner]))


def distance(first, second):
    """How far apart two sizings lie, in trust regions: each size by the log of its ratio and the span centre by its
    shift."""
    sizes = np.log(np.array(first.searched()) / np.array(second.searched())) / np.log(1 + TRUST_FRACTION)
    return float(np.hypot(np.linalg.norm(sizes), (first.centre - second.centre) / TRUST_CENTRE_V))


@dataclass(frozen=True)
class Nearest:
    """The corrections measured at the candidates of one round, as (sizing, correction) pairs. A sizing is corrected
    by the measured candidate nearest to it, because a correction measured at one candidate can be far off at
    another, and a search that carries it there swings between the two."""
    measured: tuple

    def at(self, sizing):
        if not self.measured:
            raise SizingError("no measured candidate to correct a sizing by")
        return min(self.measured, key=lambda entry: distance(sizing, entry[0]))[1]


@functools.cache
def tune_positions(deck=TUNE_DECK):
    """Positions in the span of the tune bench's inputs, stepped evenly from vin_lo to vin_hi as its deck steps
    them. The count must be odd, so that the mid input is one of them."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise SizingError(f"the tune deck cannot be read: {error}") from None
    try:
        count = measure.deck_points(text)
    except measure.MeasureError as error:
        raise SizingError(f"{deck}: {error}") from None
    if count < 3 or count % 2 == 0:
        raise SizingError(f"{deck} steps {count} inputs, and the sizing step needs an odd count of at least 3, so "
                          f"that the mid input is one of them")
    return tuple(k / (count - 1) for k in range(count))


def points_of(corner):
    """Positions in the span of the runs at a corner: the tune bench's inputs at tt, the ends and the middle
    elsewhere."""
    return tune_positions() if corner == "tt" else CORNER_POINTS


def figures(cell, sizing, processes, wire_ff, correction, crossed=None):
    """Corrected model figures of a sizing at every corner, and the swing at both span ends of every crossed
    corner, or None when the ring cannot switch somewhere; wire_ff is a number or a function of the sizing."""
    wire_ff = wire_ff(sizing) if callable(wire_ff) else wire_ff
    result = {"crossings": {}}
    for name, process in (crossed or {}).items():
        found = [cell.estimate(sizing, process, sizing.at(u), wire_ff) for u in CROSSING_POINTS]
        if any(item is None for item in found):
            return None
        result["crossings"][name] = np.array([item.swing_frac + correction.swing_at(name, u)
                                              + correction.extraction_swing_at(name, u)
                                              for item, u in zip(found, CROSSING_POINTS)])
    for name, process in processes.items():
        points = points_of(name)
        found = [cell.estimate(sizing, process, sizing.at(u), wire_ff) for u in points]
        middle = sizing.centre
        stepped = [cell.estimate(sizing, process, middle, wire_ff, process.vdd + step)
                   for step in (-PUSH_STEP_V, PUSH_STEP_V)]
        if any(item is None for item in found + stepped):
            return None
        f = np.array([item.f_mhz * correction.frequency_at(name, u) * correction.extraction_at(u)
                      for item, u in zip(found, points)])
        swing = np.array([item.swing_frac + correction.swing_at(name, u) + correction.extraction_swing_at(name, u)
                          for item, u in zip(found, points)])
        vin = np.array([sizing.at(u) for u in points])
        kvco, lin_err = measure.best_fit(vin, f)
        push = abs(stepped[1].f_mhz - stepped[0].f_mhz) / (2 * PUSH_STEP_V) / (
            (found[-1].f_mhz - found[0].f_mhz) / (vin[-1] - vin[0]))
        middle_index = points.index(0.5)
        result[name] = {"f_mhz": f, "swing_frac": swing, "kvco_mhz_per_v": kvco, "lin_err_pct": lin_err,
                        "f0_mhz": f[middle_index],
                        "pushing": push + correction.pushing.get(name, 0.0),
                        "idd_ma": found[middle_index].idd_ma * correction.current}
    return result


def margin_names(targets, extra_names=(), crossed=()):
    names = ["f0", "kvco"] + (["linearity"] if targets.linearity_pct is not None else []) + ["current",
                                                                                           *extra_names, "span"]
    names += [f"{row}:{name}" for name in PROCESS_ORDER for row in ("swing", "pushing")]
    names += [f"swing:{name}" for name in crossed]
    if targets.f0_most_mhz is not None:
        names += ["f0_most", "kvco_most"]
    return names


def margins(found, targets, sizing, extra=(), crossed=()):
    """Every constraint of the objective as a margin that is at least 0 when met: the cell's own margins (extra)
    after the current, the crossed corners' swings in the order given, then the upper bounds of a match. The
    deviation has no margin when the targets do not hold it."""
    if found is None:
        return np.full(len(margin_names(targets, extra, crossed)), -1.0)
    tt = found["tt"]
    values = [tt["f0_mhz"] / targets.f0_mhz - 1, (tt["kvco_mhz_per_v"] or 0) / targets.kvco_mhz_per_v - 1]
    if targets.linearity_pct is not None:
        values.append(1 - (tt["lin_err_pct"] if tt["lin_err_pct"] is not None else 100) / targets.linearity_pct)
    values += [1 - tt["idd_ma"] / targets.current_ma, *extra, sizing.vin_hi - sizing.vin_lo - targets.span_v + 1e-9]
    for name in PROCESS_ORDER:
        corner = found[name]
        values += [corner["swing_frac"].min() / targets.swing_frac - 1, 1 - corner["pushing"] / targets.pushing]
    for name in crossed:
        values.append(found["crossings"][name].min() / targets.crossing_swing_frac - 1)
    if targets.f0_most_mhz is not None:
        values += [1 - tt["f0_mhz"] / targets.f0_most_mhz,
                   1 - (tt["kvco_mhz_per_v"] or np.inf) / targets.kvco_most_mhz_per_v]
    return np.array(values)


def measured_margins(found, targets, sizing, extra=(), crossed=()):
    corners = {name: {**values, "pushing": values["pushing"] if values["pushing"] is not None else np.inf}
               for name, values in found.items() if name != "crossings"}
    corners["crossings"] = found.get("crossings", {})
    return margins(corners, targets, sizing, extra, crossed)


def least_margin(values, targets, extra_names=(), crossed=()):
    k = int(np.argmin(values))
    return f"{margin_names(targets, extra_names, crossed)[k]} {values[k]:+.3f}"


def vector_of(sizing, bounds):
    low, high = (np.array(edge) for edge in zip(*bounds))
    # scipy refuses a start that its own scaling puts a rounding error outside the bounds
    inset = 1e-9 * (high - low)
    return np.clip(sizing.searched() + [sizing.centre], low + inset, high - inset)


def objective_value(found):
    tt = found["tt"]
    least_swing = min(found[name]["swing_frac"].min() for name in PROCESS_ORDER)
    return tt["idd_ma"] - SWING_WEIGHT_MA * least_swing


def trust_region(sizing):
    around = [(value * (1 - TRUST_FRACTION), value * (1 + TRUST_FRACTION)) for value in sizing.searched()]
    around.append((sizing.centre - TRUST_CENTRE_V, sizing.centre + TRUST_CENTRE_V))
    return around


def bounds_of(cell, context, targets, start=None, local=False, anchor=None):
    """The search's bounds in the order of the cell's searched sizes and the span centre. A local search stays in
    the trust region around start and, when an anchor is given, in the one around the anchor too."""
    bounds = [cell.BOUNDS[key] for key in cell.Sizing.SEARCHED] + [cell.BOUNDS["centre"]]
    overdrive = cell.LEAST_OVERDRIVE_V
    lowest = max(cell.input_threshold(process) for process in context.processes.values()) + overdrive \
        + targets.span_v / 2
    if lowest >= bounds[-1][1]:
        raise SizingError(f"a span of {targets.span_v:g} V cannot start {overdrive:g} V above Vth,N and end "
                          f"by {bounds[-1][1] + targets.span_v / 2:g} V")
    bounds[-1] = (max(bounds[-1][0], lowest), bounds[-1][1])
    if local:
        for centre in (start,) if anchor is None else (start, anchor):
            bounds = [(max(low, near_low), min(high, near_high))
                      for (low, high), (near_low, near_high) in zip(bounds, trust_region(centre))]
        if any(low >= high for low, high in bounds):
            where = start.describe() if anchor is None else f"{start.describe()} and {anchor.describe()}"
            raise SizingError(f"the trust region around {where} lies outside the bounds of the search")
    return bounds


def search(cell, context, targets, wire_ff, correction, start=None, local=False, anchor=None):
    """Least current at mid input and tt that meets every margin, by differential evolution with a fixed seed
    and the previous best, when there is one, in the first population. A local search stays in the trust region
    around start, and around the anchor when one is given."""
    cache = {}
    names = sorted(context.crossed or {})

    def evaluate(vector):
        key = tuple(np.round(vector, 9))
        if key not in cache:
            sizing = cell.Sizing.of_vector(vector, targets.span_v)
            found = figures(cell, sizing, context.processes, wire_ff, correction.at(sizing), context.crossed)
            cache[key] = (found, margins(found, targets, sizing, context.extra(sizing), names))
        return cache[key]

    def objective(vector):
        found, _ = evaluate(vector)
        return 10.0 if found is None else objective_value(found)

    # the span is held by construction and has no cushion
    cushion = np.array([0.0 if name == "span" else SEARCH_CUSHION
                        for name in margin_names(targets, context.extra_names, names)])
    constraint = NonlinearConstraint(lambda vector: evaluate(vector)[1], cushion, np.inf)
    bounds = bounds_of(cell, context, targets, start, local, anchor)
    result = differential_evolution(objective, bounds, constraints=(constraint,), seed=SEARCH_SEED,
                                    maxiter=SEARCH_GENERATIONS, popsize=SEARCH_POPULATION, polish=False,
                                    tol=1e-7, init="sobol", x0=None if start is None else vector_of(start, bounds))
    best = cell.Sizing.of_vector(result.x, targets.span_v).rounded()
    found = figures(cell, best, context.processes, wire_ff, correction.at(best), context.crossed)
    return best, found, margins(found, targets, best, context.extra(best), names)


def settled(cell, context, best, proposal, wire_ff, correction, targets):
    """The measured candidate meets every margin once wiring is added, and the proposal saves little current."""
    if best is None:
        return False
    names = sorted(context.crossed or {})
    kept = figures(cell, best, context.processes, wire_ff, correction.at(best), context.crossed)
    if not (margins(kept, targets, best, context.extra(best), names) >= 0).all():
        return False
    proposed = figures(cell, proposal, context.processes, wire_ff, correction.at(proposal), context.crossed)
    if proposed is None:
        return True
    return 1 - proposed["tt"]["idd_ma"] / kept["tt"]["idd_ma"] < SETTLED_FRACTION


def standing(cell, context, targets, wire_ff, sizing, correction):
    """How a measured sizing stands under its own correction, greater when preferred: one that meets every margin
    before one that misses, then the lower objective among those that meet and the greater least margin among those
    that miss."""
    names = sorted(context.crossed or {})
    found = figures(cell, sizing, context.processes, wire_ff, correction, context.crossed)
    values = margins(found, targets, sizing, context.extra(sizing), names)
    if found is not None and (values >= 0).all():
        return True, -objective_value(found)
    return False, float(values.min())


def correction_from(cell, sizing, measured, processes, extraction=1.0, crossed=None, extraction_swing=None):
    """Schematic over model at the candidate, with no wiring on either."""
    correction = Correction(extraction=extraction, extraction_swing=extraction_swing or {})
    for name, process in (crossed or {}).items():
        found = [cell.estimate(sizing, process, sizing.at(u), 0.0) for u in CROSSING_POINTS]
        if any(item is None for item in found):
            raise SizingError(f"the model cannot switch the measured candidate at {name}")
        correction.swing[name] = (CROSSING_POINTS, tuple(s - item.swing_frac
                                                         for s, item in zip(measured["crossings"][name], found)))
    for name, process in processes.items():
        points = points_of(name)
        found = [cell.estimate(sizing, process, sizing.at(u), 0.0) for u in points]
        if any(item is None for item in found):
            raise SizingError(f"the model cannot switch the measured candidate at {name}")
        sim = measured[name]
        # a ring that stopped keeps a small factor, so that the search moves away from it
        correction.frequency[name] = (points, tuple(max(f / item.f_mhz, 0.01) for f, item in zip(sim["f_mhz"], found)))
        correction.swing[name] = (points, tuple(s - item.swing_frac for s, item in zip(sim["swing_frac"], found)))
        model = figures(cell, sizing, {name: process}, 0.0, Correction(uncorrected=True))[name]
        if sim["pushing"] is not None:
            correction.pushing[name] = sim["pushing"] - model["pushing"]
        if name == "tt":
            correction.current = sim["idd_ma"] / found[points.index(0.5)].idd_ma
    return correction


def extraction_swing(cell, sizing, extracted, processes, wire_ff, correction, crossed=None):
    """Extracted least phase swing less the corrected model's with wiring, at every measured position of every
    corner and crossed corner, as (positions, offsets)."""
    corrected = figures(cell, sizing, processes, wire_ff, replace(correction, extraction=1.0, extraction_swing={}),
                        crossed)
    if corrected is None:
        raise SizingError(f"the model cannot switch the extracted candidate {sizing.describe()}")
    offsets = {name: (CROSSING_POINTS, tuple(float(value) for value in extracted["crossings"][name]
                                             - corrected["crossings"][name])) for name in (crossed or {})}
    offsets |= {name: (points_of(name), tuple(float(value) for value in extracted[name]["swing_frac"]
                                              - corrected[name]["swing_frac"])) for name in processes}
    return offsets
