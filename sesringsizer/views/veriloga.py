import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import CubicSpline

from sesringsizer import record_files
from sesringsizer.design import ROOT
from sesringsizer.views import record

TEMPLATE = "templates/ring3.va.j2"
VDD = 1.2


class ModelError(Exception):
    pass


def read_table(path, columns):
    return record_files.read_rows(path, columns, [key for key in columns[1:] if key != "input"], ModelError)


def corner_curves(tuning_rows, push_rows, corners=record.CORNERS):
    """Per corner: the tune bench's inputs and figures, in order of input, and the push bench's slope at its inputs."""
    curves = {}
    for corner in corners:
        points = sorted((row for row in tuning_rows if row["corner"] == corner), key=lambda row: row["vin_v"])
        if len(points) < 3:
            raise ModelError(f"the tuning figures hold {len(points)} points at {corner}, fewer than 3")
        vin = np.array([row["vin_v"] for row in points])
        if np.any(np.diff(vin) <= 0):
            raise ModelError(f"the tuning figures at {corner} repeat an input")
        f_mhz = np.array([row["f_mhz"] for row in points])
        if np.any(f_mhz <= 0):
            raise ModelError(f"the ring stalls at {corner} in the tuning figures, so no model is made")
        push = {row["input"]: row for row in push_rows if row["corner"] == corner}
        if sorted(push) != ["hi", "lo", "mid"]:
            raise ModelError(f"the push figures at {corner} hold the inputs {sorted(push)}, not lo, mid and hi")
        curves[corner] = {"vin": vin, "f_hz": f_mhz * 1e6, "idd_a": np.array([row["idd_ma"] for row in points]) * 1e-3,
                          "high": np.array([row["high_v"] for row in points]),
                          "low": np.array([row["low_v"] for row in points]),
                          "push_vin": np.array([push[name]["vin_v"] for name in ("lo", "mid", "hi")]),
                          "push_hz_per_v": np.array([push[name]["dfdvdd_mhz_per_v"] for name in ("lo", "mid", "hi")])
                          * 1e6}
    return curves


def number(value):
    return f"{value:.9g}"


def segments(curve):
    """Spline and linear pieces between the tune bench's inputs, with straight lines on the end slopes outside."""
    vin = curve["vin"]
    spline = CubicSpline(vin, curve["f_hz"], bc_type="not-a-knot")
    pieces = []

    def linear(values, k):
        k = min(max(k, 0), len(vin) - 2)
        return (values[k + 1] - values[k]) / (vin[k + 1] - vin[k])

    # below the span: the end slope, levels and current held
    slope = float(spline(vin[0], 1))
    pieces.append({"test": f"vin < {number(vin[0])}", "start": number(vin[0]),
                   "f": [number(curve["f_hz"][0]), number(slope), "0", "0"],
                   "idd": [number(curve["idd_a"][0]), "0"], "high": [number(curve["high"][0]), "0"],
                   "low": [number(curve["low"][0]), "0"]})
    for k in range(len(vin) - 1):
        d, c, b, a = spline.c[:, k]
        pieces.append({"test": f"vin < {number(vin[k + 1])}", "start": number(vin[k]),
                       "f": [number(a), number(b), number(c), number(d)],
                       "idd": [number(curve["idd_a"][k]), number(linear(curve["idd_a"], k))],
                       "high": [number(curve["high"][k]), number(linear(curve["high"], k))],
                       "low": [number(curve["low"][k]), number(linear(curve["low"], k))]})
    slope = float(spline(vin[-1], 1))
    pieces.append({"test": "1", "start": number(vin[-1]), "f": [number(curve["f_hz"][-1]), number(slope), "0", "0"],
                   "idd": [number(curve["idd_a"][-1]), "0"], "high": [number(curve["high"][-1]), "0"],
                   "low": [number(curve["low"][-1]), "0"]})
    pieces[-1]["test"] = f"vin >= {number(vin[-1])}"
    return pieces


def push_quadratic(curve):
    """Coefficients of df/dVDD = p0 + p1 u + p2 u^2, u the input from the middle push input."""
    u = curve["push_vin"] - curve["push_vin"][1]
    p2, p1, p0 = np.polyfit(u, curve["push_hz_per_v"], 2)
    return [number(p0), number(p1), number(p2)]


def render(tuning_file, push_file, name="ring3"):
    tuning_rows = read_table(tuning_file, record.TUNING_COLUMNS)
    push_rows = read_table(push_file, record.PUSH_COLUMNS)
    stamp = record_files.read_stamp(tuning_file)
    if record_files.read_stamp(push_file) != stamp:
        raise ModelError(f"{tuning_file} and {push_file} name different sign-off runs")
    curves = corner_curves(tuning_rows, push_rows)
    corners = [{"name": corner, "segments": segments(curve), "push": push_quadratic(curve),
                "push_lo": number(curve["push_vin"][0]), "push_mid": number(curve["push_vin"][1]),
                "push_hi": number(curve["push_vin"][2])} for corner, curve in curves.items()]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return environment.get_template(TEMPLATE).render(
        name=name, tuning_file=record.shown(tuning_file), push_file=record.shown(push_file), corners=corners,
        stamp=record_files.stamp_line(*stamp), vdd=VDD)


def write(tuning_file, push_file, out, name="ring3"):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(tuning_file, push_file, name))
    return out


def compile_model(source, out):
    """The .osdi of a Verilog-A file, compiled by OpenVAF."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise ModelError("openvaf is not on PATH")
    source, out = Path(source), Path(out)
    if not source.is_file():
        raise ModelError(f"{source} is missing")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    result = subprocess.run([compiler, str(source), "-o", str(out)], capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise ModelError(f"openvaf could not compile {source}: {' | '.join(tail) or 'no output'}")
    return out
