import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DesignError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file at {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    for device in ("nmos", "pmos"):
        entry = design.get(device, {})
        missing = [key for key in ("device", "w_um", "l_um") if key not in entry]
        if missing:
            raise DesignError(f"{path}: [{device}] lacks {', '.join(missing)}")
        if entry["w_um"] < 0.42 or entry["l_um"] < 0.15:
            raise DesignError(f"{path}: [{device}] is under the smallest size the kit models (0.42 um by 0.15 um)")
    span = design.get("span", {})
    if not {"vin_lo", "vin_hi"} <= span.keys() or span["vin_lo"] >= span["vin_hi"]:
        raise DesignError(f"{path}: [span] needs vin_lo below vin_hi")
    design.setdefault("name", path.stem)
    return design
