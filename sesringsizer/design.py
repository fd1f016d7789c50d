import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Every topology that the tool draws: its cell, its template, its device sections with their polarity, and what
# drives each section's gate, by which its devices are told apart in an extracted netlist. A copied section is
# drawn and netlisted at its own width but at the length of the section it copies, whose fits model it, so it is
# not characterised.
TOPOLOGIES = {
    "two-device": {"cell": "ring3", "template": "templates/ring3.spice.j2",
                   "devices": {"nmos": "nmos", "pmos": "pmos"},
                   "gates": {"nmos": "input", "pmos": "phase"}},
    "current-starved": {"cell": "csring3", "template": "templates/csring3.spice.j2",
                        "devices": {"nmos": "nmos", "pmos": "pmos", "nstarve": "nmos", "pstarve": "pmos"},
                        "gates": {"nmos": "phase", "pmos": "phase", "nstarve": "input", "pstarve": "other"},
                        "copies": {"nbias": "nstarve", "pbias": "pstarve"}},
    "vga": {"cell": "vga", "template": "templates/vga.spice.j2", "devices": {}, "amplifier": True},
}

# the VGA's device models
NMOS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8")
PMOS = ("sky130_fd_pr__pfet_01v8_lvt",)
RESISTORS = ("sky130_fd_pr__res_xhigh_po_0p35",)
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1",)

# every section of the VGA and the devices it may use
TRANSISTORS = {
    "pair": NMOS, "steer": NMOS, "replica": NMOS, "clamp": NMOS, "load": PMOS, "bias": NMOS, "tail": NMOS, "sink": NMOS,
    "cmtail": NMOS, "cmpair": NMOS, "cmload": PMOS, "auxtail": NMOS, "aux": NMOS, "inttail": NMOS,
    "intpair": NMOS, "intload": PMOS, "intcap": NMOS,
}
PASSIVES = {"rsense": RESISTORS, "rbias": RESISTORS, "ccomp": CAPACITORS}

# the kit models no width above this in one device, so wider sections repeat the instance
MOS_W_MAX = 100.0


class DesignError(Exception):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def topology_of(design, path="the design"):
    name = design.get("topology")
    if name is None:
        raise DesignError(f"{path} names no topology; the tool knows {', '.join(TOPOLOGIES)}")
    if name not in TOPOLOGIES:
        raise DesignError(f"{path}: topology {name!r} is not one the tool knows ({', '.join(TOPOLOGIES)})")
    return TOPOLOGIES[name]


def check_vga(design, path):
    for section, devices in {**TRANSISTORS, **PASSIVES}.items():
        entry = design.get(section)
        if not isinstance(entry, dict):
            raise DesignError(f"{path} has no [{section}] section")
        missing = [key for key in ("device", "w_um", "l_um") if key not in entry]
        if missing:
            raise DesignError(f"{path}: [{section}] lacks {', '.join(missing)}")
        if entry["device"] not in devices:
            raise DesignError(f"{path}: [{section}] is a {entry['device']}, expected one of {', '.join(devices)}")
        if not all(isinstance(entry[key], (int, float)) and entry[key] > 0 for key in ("w_um", "l_um")):
            raise DesignError(f"{path}: [{section}] needs positive w_um and l_um")
        for key in ("count", "fingers"):
            value = entry.get(key, 1)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise DesignError(f"{path}: [{section}] {key} must be a whole number, at least 1")
        if section in TRANSISTORS and not 0.42 <= entry["w_um"] <= MOS_W_MAX or entry["l_um"] < 0.15:
            raise DesignError(f"{path}: [{section}] is outside the sizes the kit models (0.42 um to {MOS_W_MAX:g} um "
                              "wide, at least 0.15 um long)")
    control = design.get("control", {})
    low, high = control.get("ictrl_lo_ua"), control.get("ictrl_hi_ua")
    if not all(isinstance(value, (int, float)) for value in (low, high)) or not 0 < low < high:
        raise DesignError(f"{path}: [control] needs ictrl_lo_ua below ictrl_hi_ua, both positive")
    vicm = design.get("input", {}).get("vicm")
    if not isinstance(vicm, (int, float)) or not 0 < vicm < 1.2:
        raise DesignError(f"{path}: [input] needs vicm, the input common mode in volts, inside the 1.2 V supply")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file at {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    topology = topology_of(design, path)
    if topology.get("amplifier"):
        check_vga(design, path)
        design.setdefault("name", path.stem)
        return design
    for device in [*topology["devices"], *topology.get("copies", {})]:
        entry = design.get(device, {})
        missing = [key for key in ("device", "w_um", "l_um") if key not in entry]
        if missing:
            raise DesignError(f"{path}: [{device}] lacks {', '.join(missing)}")
        if not all(is_number(entry[key]) for key in ("w_um", "l_um")):
            raise DesignError(f"{path}: [{device}] needs w_um and l_um as numbers of micrometres")
        if entry["w_um"] < 0.42 or entry["l_um"] < 0.15:
            raise DesignError(f"{path}: [{device}] is under the smallest size the kit models (0.42 um by 0.15 um)")
    for device, source in topology.get("copies", {}).items():
        if design[device]["device"] != design[source]["device"] or abs(design[device]["l_um"]
                                                                         - design[source]["l_um"]) > 1e-9:
            raise DesignError(f"{path}: [{device}] must be the device of [{source}] at its length")
    span = design.get("span", {})
    if {"vin_lo", "vin_hi"} <= span.keys() and not all(is_number(span[key]) for key in ("vin_lo", "vin_hi")):
        raise DesignError(f"{path}: [span] needs vin_lo and vin_hi as numbers of volts")
    if not {"vin_lo", "vin_hi"} <= span.keys() or span["vin_lo"] >= span["vin_hi"]:
        raise DesignError(f"{path}: [span] needs vin_lo below vin_hi")
    design.setdefault("name", path.stem)
    return design
