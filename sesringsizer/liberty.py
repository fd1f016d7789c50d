import re
from pathlib import Path

from sesringsizer.sizes import SizingError
from sesringsizer.study import FLIP_FLOP

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY_NAME = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib")
FLIP_FLOP_PIN = "D"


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
