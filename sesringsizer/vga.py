import math
from dataclasses import dataclass

import jinja2

from sesringsizer.design import PASSIVES, ROOT, TRANSISTORS
from sesringsizer.rules import LICON, POLY_LICON_SPACE, SD_LENGTH

# the sections characterised at the VGA's bias, by polarity, and the design section that each one draws
CHARACTERISED = {"pair": "nmos", "pair_lo": "nmos", "steer": "nmos", "load": "pmos"}
SECTION_OF = {"pair_lo": "pair"}

# The outputs sit at the ring's mid input, where the common-mode loop holds them. The inner nodes are those of an
# ngspice operating point of the hand-sized VGA at tt with the kit's combined library: the tail (S), the pair drains
# (DN), the ICTRL pin and the load gates (PG) at the greatest control (16 uA), and the tail and pair drains at the
# least (1.5 uA), where the pair works in the linear region.
OUTPUT_V = 0.845
TAIL_V = 0.261
PAIR_DRAIN_V = 0.497
ICTRL_V = 1.116
LOAD_GATE_V = 0.685
TAIL_LO_V = 0.222
PAIR_DRAIN_LO_V = 0.274


@dataclass(frozen=True)
class Bias:
    kind: str
    vgs: float
    vds: float
    vsb: float


def operating_point(design, vdda):
    """Gate drive, drain-source and source-body voltages (magnitudes) of each characterised section in the VGA,
    with the pair's gates at the input common mode and the loads' sources at VDDA."""
    vicm = design["input"]["vicm"]
    return {"pair": Bias("nmos", round(vicm - TAIL_V, 6), round(PAIR_DRAIN_V - TAIL_V, 6), TAIL_V),
            "pair_lo": Bias("nmos", round(vicm - TAIL_LO_V, 6), round(PAIR_DRAIN_LO_V - TAIL_LO_V, 6), TAIL_LO_V),
            "steer": Bias("nmos", round(ICTRL_V - PAIR_DRAIN_V, 6), round(OUTPUT_V - PAIR_DRAIN_V, 6), PAIR_DRAIN_V),
            "load": Bias("pmos", round(vdda - LOAD_GATE_V, 6), round(vdda - OUTPUT_V, 6), 0.0)}


def section_of(characterised):
    return SECTION_OF.get(characterised, characterised)


def diffusion(w_um, fingers):
    """Drain and source area (um2) and perimeter (um) of a device drawn in fingers that share their inner
    diffusions, with the sources outermost when the count is even. The strips are summed exactly, because
    Python's plain sum rounds differently from 3.12 on and moves a figure at the sixth decimal."""
    width = w_um / fingers
    inner = 2 * POLY_LICON_SPACE + LICON
    strips = {"d": [], "s": []}
    for k in range(fingers + 1):
        strips["s" if k % 2 == 0 else "d"].append(SD_LENGTH if k in (0, fingers) else inner)
    sizes = {}
    for side, lengths in strips.items():
        sizes[f"a{side}"] = round(math.fsum(width * length for length in lengths), 6)
        sizes[f"p{side}"] = round(math.fsum(2 * (width + length) for length in lengths), 6)
    return sizes


def render(design, source, template):
    parts = {}
    for section in TRANSISTORS:
        entry = design[section]
        parts[section] = entry | {"count": entry.get("count", 1)} | diffusion(entry["w_um"], entry.get("fingers", 1))
    for section in PASSIVES:
        parts[section] = design[section]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(template).render(name=design["name"], design_file=source, **parts)


def bias_include(design, source):
    control, vicm = design["control"], design["input"]["vicm"]
    return (f"* input common mode and control range of {design['name']}, written by python -m sesringsizer netlist "
            f"from {source}\n"
            f".param vicm={vicm} ictrl_lo={control['ictrl_lo_ua']}u ictrl_hi={control['ictrl_hi_ua']}u\n")
