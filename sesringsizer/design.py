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


class DesignError(Exception):
    pass


def topology_of(design, path="the design"):
    name = design.get("topology")
    if name is None:
        raise DesignError(f"{path} names no topology; the tool knows {', '.join(TOPOLOGIES)}")
    if name not in TOPOLOGIES:
        raise DesignError(f"{path}: topology {name!r} is not one the tool knows ({', '.join(TOPOLOGIES)})")
    return TOPOLOGIES[name]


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
        from sesringsizer.vga import check

        check(design, path)
        design.setdefault("name", path.stem)
        return design
    for device in [*topology["devices"], *topology.get("copies", {})]:
        entry = design.get(device, {})
        missing = [key for key in ("device", "w_um", "l_um") if key not in entry]
        if missing:
            raise DesignError(f"{path}: [{device}] lacks {', '.join(missing)}")
        if entry["w_um"] < 0.42 or entry["l_um"] < 0.15:
            raise DesignError(f"{path}: [{device}] is under the smallest size the kit models (0.42 um by 0.15 um)")
    for device, source in topology.get("copies", {}).items():
        if design[device]["device"] != design[source]["device"] or abs(design[device]["l_um"]
                                                                         - design[source]["l_um"]) > 1e-9:
            raise DesignError(f"{path}: [{device}] must be the device of [{source}] at its length")
    span = design.get("span", {})
    if not {"vin_lo", "vin_hi"} <= span.keys() or span["vin_lo"] >= span["vin_hi"]:
        raise DesignError(f"{path}: [span] needs vin_lo below vin_hi")
    design.setdefault("name", path.stem)
    return design
