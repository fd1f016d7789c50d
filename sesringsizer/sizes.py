import copy
from dataclasses import dataclass, replace

SIZE_GRID_UM = 0.01
CENTRE_GRID_V = 0.005
# deviation aim of the sizing objective in %, unless a cell model sets its own
LINEARITY_MOST_PCT = 4.0


class SizingError(Exception):
    pass


def grid(value, step):
    return round(round(value / step) * step, 6)


@dataclass(frozen=True)
class Sizes:
    """The searched sizes of a cell, in the order of its SEARCHED table, and the input span in V. A cell model
    subclasses it with one field a searched size and SEARCHED naming the design section and key of each."""
    SEARCHED = {}
    LABELS = {}

    @property
    def centre(self):
        return (self.vin_lo + self.vin_hi) / 2

    def at(self, u):
        return self.vin_lo + u * (self.vin_hi - self.vin_lo)

    def searched(self):
        return [getattr(self, name) for name in self.SEARCHED]

    @classmethod
    def of_vector(cls, vector, span):
        *sizes, centre = vector
        return cls(*sizes, centre - span / 2, centre + span / 2)

    @classmethod
    def of_design(cls, design):
        return cls(*[design[section][key] for section, key in cls.SEARCHED.values()], design["span"]["vin_lo"],
                   design["span"]["vin_hi"])

    def into(self, design):
        sized = copy.deepcopy(design)
        for name, (section, key) in self.SEARCHED.items():
            sized[section][key] = getattr(self, name)
        sized["span"] = {"vin_lo": self.vin_lo, "vin_hi": self.vin_hi}
        return sized

    def rounded(self):
        centre = grid(self.centre, CENTRE_GRID_V)
        span = grid(self.vin_hi - self.vin_lo, CENTRE_GRID_V)
        return replace(self, **{name: grid(getattr(self, name), SIZE_GRID_UM) for name in self.SEARCHED},
                       vin_lo=round(centre - span / 2, 6), vin_hi=round(centre + span / 2, 6))

    def describe(self):
        sizes = " ".join(f"{self.LABELS.get(name, name)} {getattr(self, name):g}" for name in self.SEARCHED)
        return f"{sizes} um, span {self.vin_lo:.3f} to {self.vin_hi:.3f} V"


@dataclass(frozen=True)
class Estimate:
    f_mhz: float
    idd_ma: float
    swing_frac: float
    high_v: float
    low_v: float
    trip_v: float
    fall_ps: float
    rise_ps: float
    node_ff: float
    kick_v: float = 0.0
