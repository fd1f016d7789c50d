import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sesringsizer import measure, record_files
from sesringsizer.devices import NGSPICE_ERROR, SPICEINIT
from sesringsizer.views import record

FREQUENCY_TOLERANCE = 0.02
PUSH_TOLERANCE = 0.10
CHECK_COLUMNS = ("corner", "figure", "vin_v", "source", "transistor", "model", "error_pct")
VIN_MATCH_V = 1e-6


class CheckError(Exception):
    pass


def replace_once(text, old, new, what):
    count = text.count(old)
    if count != 1:
        raise CheckError(f"the bench deck holds {count} copies of {old!r}, not one, so {what} cannot be set")
    return text.replace(old, new)


def deck_vdd(text):
    found = re.findall(r"^\.param vdd=(\S+)$", text, flags=re.MULTILINE)
    if not found or len(set(found)) != 1:
        raise CheckError("the bench deck does not set one supply with .param vdd")
    return float(found[0])


def points_of(text):
    try:
        return measure.deck_points(text)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None


def model_deck(text, osdi, include, points=None):
    """A sign-off bench deck with the Verilog-A model in place of the extracted cell, at 2 n - 1 points when the
    deck has n."""
    lines = text.splitlines()
    text = "\n".join([lines[0], ".control", f"pre_osdi {osdi}", ".endc"] + lines[1:]) + "\n"
    text = replace_once(text, ".include cells.spice\n", f".include {include}\n", "the model")
    if points is not None:
        text = replace_once(text, f".param points={points}\n", f".param points={2 * points - 1}\n", "the points")
    return text


def between_deck(text):
    """The tune deck run at the midpoints between its inputs, one fewer run than it has points."""
    text = replace_once(text, "while k < npts\n", "while k < npts - 1\n", "the midpoints")
    return replace_once(text, "let v = vlo + k * (vhi - vlo) / (npts - 1)\n",
                        "let v = vlo + (k + 0.5) * (vhi - vlo) / (npts - 1)\n", "the midpoints")


def model_wrapper(name, corner_index):
    return (f"* {name} as its Verilog-A model at corner {corner_index}\n"
            f".subckt {name} VIN PH0 PH1 PH2 VDDR VSS\n"
            f"N1 VIN PH0 PH1 PH2 VDDR VSS {name}_model\n"
            f".ends\n"
            f".model {name}_model {name} corner={corner_index}\n")


def simulate(folder, text, files=()):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, content in files:
        (folder / name).write_text(content)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", "run.sp", "-o", "run.log"], cwd=folder, capture_output=True, text=True)
    log = folder / "run.log"
    lines = log.read_text(errors="replace").strip().splitlines() if log.is_file() else []
    if result.returncode != 0:
        raise CheckError(f"ngspice stopped with code {result.returncode} in {folder}: "
                         f"{' | '.join(lines[-5:]) or 'no log'}")
    errors = [line.strip() for line in lines if NGSPICE_ERROR.search(line)]
    if errors:
        raise CheckError(f"ngspice reported {len(errors)} errors in {log}: {errors[0][:160]}")
    return folder


def frequencies(folder, prefix, count, vdd):
    """(input, frequency in MHz) of each run that a tune deck wrote."""
    try:
        runs = measure.read_runs(folder, prefix, count, measure.PHASE_COLUMNS)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None
    return [(float(run.vin.mean()), measure.frequency(run.time, run.ph0, vdd) / 1e6) for run in runs]


def push_slopes(folder, vdd):
    try:
        runs = measure.read_runs(folder, "push", measure.PUSH_RUNS)
        plan = measure.read_plan(folder, "push", measure.PUSH_RUNS)
        return measure.push_figures(plan, runs, vdd)
    except measure.MeasureError as error:
        raise CheckError(str(error)) from None


def compare_frequencies(corner, transistor, model, tolerance=FREQUENCY_TOLERANCE):
    """Rows of the model against the transistor figures at the same inputs; problems for each error past tolerance."""
    if len(transistor) != len(model):
        raise CheckError(f"{corner}: {len(transistor)} transistor figures against {len(model)} model figures")
    rows, problems = [], []
    for (vin, f_transistor, source), (vin_model, f_model) in zip(transistor, model):
        if abs(vin - vin_model) > VIN_MATCH_V:
            raise CheckError(f"{corner}: the model ran at {vin_model:.6g} V where the transistor figure is at "
                             f"{vin:.6g} V")
        if not f_transistor > 0:
            raise CheckError(f"{corner}: the extracted ring has no frequency at {vin:.6g} V")
        error = (f_model - f_transistor) / f_transistor
        rows.append({"corner": corner, "figure": "f_mhz", "vin_v": vin, "source": source, "transistor": f_transistor,
                     "model": f_model, "error_pct": 100 * error})
        if not abs(error) <= tolerance:
            problems.append(f"{corner} at {vin:.4f} V: model {f_model:.4g} MHz, extracted {f_transistor:.4g} MHz, "
                            f"{100 * error:+.2f} % against a limit of {100 * tolerance:g} %")
    return rows, problems


def compare_push(corner, bench, model, tolerance=PUSH_TOLERANCE):
    rows, problems = [], []
    for name, suffix in record.PUSH_INPUTS:
        key = f"dfdvdd{suffix}_mhz_per_v"
        if key not in bench:
            raise CheckError(f"{corner}: the push bench has no figure {key}")
        if key not in model:
            raise CheckError(f"{corner}: the model's push run has no figure {key}")
        error = (model[key] - bench[key]) / abs(bench[key]) if bench[key] else float("inf")
        rows.append({"corner": corner, "figure": key, "vin_v": name, "source": "push", "transistor": bench[key],
                     "model": model[key], "error_pct": 100 * error})
        # the span ends are printed; the gate is the pushing row's own input
        if name == "mid" and not abs(error) <= tolerance:
            problems.append(f"{corner}: the model's df/dVDD at mid input is {model[key]:.4g} MHz/V, the push "
                            f"bench's {bench[key]:.4g} MHz/V ({100 * error:+.1f} %, limit {100 * tolerance:g} %)")
    return rows, problems


def greatest(rows):
    """The row of the greatest frequency error in magnitude at each corner."""
    worst = {}
    for row in rows:
        if row["figure"] != "f_mhz":
            continue
        if row["corner"] not in worst or abs(row["error_pct"]) > abs(worst[row["corner"]]["error_pct"]):
            worst[row["corner"]] = row
    return worst


def corner_runs(signoff_run, corner, index, osdi, work, name="ring3"):
    """The three simulations of one corner as (folder, deck, files): the extracted ring between the tune inputs, and
    the model in the tune and push benches."""
    tune = Path(signoff_run) / "spec" / "tune" / corner
    push = Path(signoff_run) / "spec" / "push" / corner
    for path in (tune / "run.sp", tune / "cells.spice", push / "run.sp", push / "post.log"):
        if not path.is_file():
            raise CheckError(f"{path} is missing, so {signoff_run} is not a whole sign-off run")
    tune_text, push_text = (tune / "run.sp").read_text(), (push / "run.sp").read_text()
    points = points_of(tune_text)
    wrapper = [("model.spice", model_wrapper(name, index))]
    work = Path(work) / corner
    return [(work / "extracted", between_deck(tune_text), [("cells.spice", (tune / "cells.spice").read_text())]),
            (work / "model_tune", model_deck(tune_text, osdi, "model.spice", points), wrapper),
            (work / "model_push", model_deck(push_text, osdi, "model.spice"), wrapper)]


def judge_corner(signoff_run, corner, work):
    tune = Path(signoff_run) / "spec" / "tune" / corner
    push = Path(signoff_run) / "spec" / "push" / corner
    tune_text = (tune / "run.sp").read_text()
    vdd, points = deck_vdd(tune_text), points_of(tune_text)
    work = Path(work) / corner

    at_inputs = frequencies(tune, "tune", points, vdd)
    midpoints = frequencies(work / "extracted", "tune", points - 1, vdd)
    transistor = []
    for k in range(2 * points - 1):
        vin, f_mhz = at_inputs[k // 2] if k % 2 == 0 else midpoints[k // 2]
        transistor.append((vin, f_mhz, "sign-off tune" if k % 2 == 0 else "between"))
    model = frequencies(work / "model_tune", "tune", 2 * points - 1, vdd)
    rows, problems = compare_frequencies(corner, transistor, model)

    push_rows, push_problems = compare_push(corner, record.read_figures(push / "post.log"),
                                            push_slopes(work / "model_push", vdd))
    return rows + push_rows, problems + push_problems


def check(signoff_run, osdi, work, corners=record.CORNERS, jobs=None):
    """Rows of the model against the extracted ring at every corner, and the problems past the limits."""
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise CheckError(f"{osdi} is missing")
    runs = [run for index, corner in enumerate(corners) for run in corner_runs(signoff_run, corner, index, osdi, work)]
    jobs = max(1, min(jobs or os.cpu_count() or 1, len(runs)))
    with ThreadPoolExecutor(jobs) as pool:
        for future in [pool.submit(simulate, *run) for run in runs]:
            future.result()
    rows, problems = [], []
    for corner in corners:
        corner_rows, corner_problems = judge_corner(signoff_run, corner, work)
        rows += corner_rows
        problems += corner_problems
    return rows, problems


def write(rows, out, source):
    return record.write_csv(out, [f"written by python -m sesringsizer model-check from {source}"], CHECK_COLUMNS,
                            rows)


def read(path):
    return record_files.read_rows(path, CHECK_COLUMNS, lambda row: ("transistor", "model", "error_pct")
                            + (("vin_v",) if row["figure"] == "f_mhz" else ()), CheckError)
