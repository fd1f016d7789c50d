import os
import stat

import numpy as np
import pytest

from sesringsizer import devices
from sesringsizer.__main__ import main
from sesringsizer.design import ROOT, load

DESIGN = ROOT / "designs/ring3.toml"
LIMITS = ROOT / "signoff/ring3.limits.toml"
CASES = ROOT / "tests/cases"
RUNS = ROOT / "runs"
TT = devices.Corner("tt", "tt", 27.0, 1.2)
NMOS = {"device": "sky130_fd_pr__nfet_01v8_lvt", "w_um": 1.26, "l_um": 0.5}
PMOS = {"device": "sky130_fd_pr__pfet_01v8_lvt", "w_um": 6.0, "l_um": 0.5}
SPAN = (0.75, 1.05)
SIZED = load(DESIGN)


def synthetic(entry, kprime, vth, lam, drive):
    aspect = entry["w_um"] / entry["l_um"]
    gate = np.arange(0, 1.2001, 0.005)
    drain = np.arange(0, 1.2001, 0.01)
    transfer = devices.Sweep(gate, devices.square_law(gate - vth, 0.6, kprime, aspect, lam))
    output = devices.Sweep(drain, devices.square_law(drive - vth, drain, kprime, aspect, lam))
    return transfer, output


@pytest.fixture(scope="session")
def fresh(tmp_path_factory):
    """One characterisation at every corner of the lock, written as the step writes it."""
    folder = tmp_path_factory.mktemp("characterise")
    rows, tables = devices.characterise(DESIGN, devices.lock_corners(LIMITS), folder / "work")
    devices.write(rows, tables, folder / "runs", "test")
    return folder


def run_deck(folder, lines, device):
    text = "\n".join([f"* {device} check", f".lib {devices.kit_library()} tt", ".temp 27"] + lines + [".end", ""])
    devices.find_ngspice()
    return devices.read_sweep(devices.simulate(folder, text), device, False)


def table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    names = lines[0].split(",")
    return {name: np.array([float(line.split(",")[i]) for line in lines[1:]]) for i, name in enumerate(names)}


# fits on hand-made square-law data

def test_nmos_fit_recovers_square_law():
    transfer, output = synthetic(NMOS, 190e-6, 0.48, 0.15, 0.9)
    row = devices.fit_device("input", NMOS, TT, SPAN, transfer, output)
    assert row["kprime_ua_per_v2"] == pytest.approx(190, rel=0.01)
    assert row["vth_v"] == pytest.approx(0.48, abs=0.002)
    assert row["lambda_per_v"] == pytest.approx(0.15, rel=0.02)


def test_pmos_fit_recovers_square_law_across_triode():
    # VSD = 0.6 V leaves the PMOS in triode above VSG = 1.01 V, inside its window
    transfer, output = synthetic(PMOS, 54e-6, 0.41, 0.2, 1.2)
    row = devices.fit_device("phase", PMOS, TT, SPAN, transfer, output)
    assert row["kprime_ua_per_v2"] == pytest.approx(54, rel=0.01)
    assert row["vth_v"] == pytest.approx(0.41, abs=0.002)
    assert row["lambda_per_v"] == pytest.approx(0.2, rel=0.02)
    assert row["fit_error_pct"] < 0.1


def test_square_law_by_hand():
    # 0.5 x 100 uA/V2 x 2 x 0.5^2 x (1 + 0.1 x 1) and 100 uA/V2 x 2 x (0.5 x 0.2 - 0.02) x 1.02
    assert devices.square_law(0.5, 1.0, 100e-6, 2, 0.1) == pytest.approx(27.5e-6)
    assert devices.square_law(0.5, 0.2, 100e-6, 2, 0.1) == pytest.approx(16.32e-6)
    assert devices.square_law(-0.1, 0.6, 100e-6, 2, 0.1) == 0


def test_fit_window_outside_the_sweep_fails():
    transfer, _ = synthetic(NMOS, 190e-6, 0.48, 0.15, 0.9)
    with pytest.raises(devices.DeviceError, match="points between"):
        devices.fit_transfer(transfer.bias, transfer.current, 0.6, 2.52, (1.3, 1.6))


def test_fit_window_just_inside_and_past_the_point_count():
    transfer, _ = synthetic(NMOS, 190e-6, 0.48, 0.15, 0.9)
    # five points of 5 mV from 1.000 V to 1.020 V, four up to 1.015 V
    _, vth, _ = devices.fit_transfer(transfer.bias, transfer.current, 0.6, 2.52, (1.0, 1.02))
    assert vth == pytest.approx(0.48, abs=0.002)
    with pytest.raises(devices.DeviceError, match="4 points"):
        devices.fit_transfer(transfer.bias, transfer.current, 0.6, 2.52, (1.0, 1.015))


def test_fit_with_current_at_zero_fails():
    transfer, _ = synthetic(NMOS, 190e-6, 0.48, 0.15, 0.9)
    with pytest.raises(devices.DeviceError, match="not positive"):
        devices.fit_transfer(transfer.bias, transfer.current, 0.6, 2.52, (0.3, 0.6))


def test_lambda_with_no_saturated_points_fails():
    _, output = synthetic(NMOS, 190e-6, 0.48, 0.15, 0.9)
    with pytest.raises(devices.DeviceError, match="saturated points"):
        devices.fit_lambda(output.bias, output.current, 1.15, 1.2)


def test_lambda_just_inside_and_past_the_point_count():
    _, output = synthetic(NMOS, 190e-6, 0.48, 0.15, 0.9)
    # the window from Vov + 0.1 V to 1.2 V holds 5 points of 10 mV at Vov = 1.06 V and 4 at 1.07 V
    assert devices.fit_lambda(output.bias, output.current, 1.06, 1.2) == pytest.approx(0.15)
    with pytest.raises(devices.DeviceError):
        devices.fit_lambda(output.bias, output.current, 1.07, 1.2)


# window and corner picks, in both orders

def test_window_does_not_depend_on_the_order_of_the_span():
    assert devices.transfer_window("input", (0.75, 1.05), 1.2) == devices.transfer_window("input", (1.05, 0.75), 1.2)
    assert devices.transfer_window("input", (1.05, 0.75), 1.2) == (0.75, 1.05)
    assert devices.transfer_window("phase", (1.05, 0.75), 1.2) == pytest.approx((0.9, 1.2))
    assert devices.transfer_window("phase", (0.75, 1.05), 1.2) == pytest.approx((0.9, 1.2))
    assert devices.transfer_window("other", (0.75, 1.05), 1.2) == pytest.approx((0.9, 1.2))


def test_weakest_corner_in_both_orders():
    low = {"corner": "ss", "device": "n", "kprime_ua_per_v2": 137.0}
    high = {"corner": "ff", "device": "n", "kprime_ua_per_v2": 268.0}
    other = {"corner": "tt", "device": "p", "kprime_ua_per_v2": 54.0}
    assert devices.weakest([low, high, other], "n")["corner"] == "ss"
    assert devices.weakest([other, high, low], "n")["corner"] == "ss"
    with pytest.raises(devices.DeviceError):
        devices.weakest([other], "n")


# bad input

def test_missing_empty_and_garbled_output_fail(tmp_path):
    with pytest.raises(devices.DeviceError, match="no output"):
        devices.read_sweep(tmp_path / "absent.raw", NMOS["device"], False)
    empty = tmp_path / "empty.raw"
    empty.write_text("")
    with pytest.raises(devices.DeviceError, match="no output"):
        devices.read_sweep(empty, NMOS["device"], False)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: garbled\nNo. Variables: two\nBinary:\n\x00\x01")
    with pytest.raises(devices.DeviceError, match="cannot be read"):
        devices.read_sweep(garbled, NMOS["device"], False)


def test_output_without_small_signal_traces_fails(fresh):
    raw = fresh / "work/tt_nfet_01v8_lvt_output/deck.raw"
    with pytest.raises(devices.DeviceError, match="cannot be read"):
        devices.read_sweep(raw, NMOS["device"], True)


def test_limits_files_that_cannot_be_read_fail(tmp_path):
    with pytest.raises(devices.DeviceError, match="no limits file"):
        devices.lock_corners(tmp_path / "absent.toml")
    with pytest.raises(devices.DeviceError, match="lacks"):
        devices.lock_corners(CASES / "limits_no_temp.toml")
    with pytest.raises(devices.DeviceError):
        devices.lock_corners(CASES / "design_garbled.toml")


def characterise_into(tmp_path, *arguments):
    out = tmp_path / "runs"
    code = main(["characterise", "--out", str(out), "--work", str(tmp_path / "work"), *arguments])
    return code, out


def test_corner_not_in_the_kit_writes_nothing(tmp_path, capsys):
    code, out = characterise_into(tmp_path, "--limits", str(CASES / "limits_nokit.toml"))
    assert code == 1 and not out.exists()
    assert "nokit is not a corner of the kit" in capsys.readouterr().err


def test_corner_not_in_the_limits_writes_nothing(tmp_path, capsys):
    code, out = characterise_into(tmp_path, "--corner", "nokit")
    assert code == 1 and not out.exists()
    assert "corner nokit is not in" in capsys.readouterr().err


def test_device_not_in_the_kit_writes_nothing(tmp_path, capsys):
    code, out = characterise_into(tmp_path, "--design", str(CASES / "design_nokit_device.toml"))
    assert code == 1 and not out.exists()
    assert "sky130_fd_pr__nfet_nokit is not in the kit" in capsys.readouterr().err


def test_ngspice_missing_from_path_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out = characterise_into(tmp_path, "--corner", "tt")
    assert code == 1 and not out.exists()
    assert "ngspice is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("written, message", [("", "no output"), ("Title: x\nNo. Points: 3\nBinary:\n\x07", "cannot be read")])
def test_garbled_ngspice_writes_nothing(tmp_path, monkeypatch, capsys, written, message):
    # a stand-in ngspice that exits 0 and leaves its raw file empty or garbled
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\nwhile [ $# -gt 1 ]; do [ \"$1\" = -r ] && raw=$2; shift; done\n"
                      f"printf '{written.encode('unicode_escape').decode()}' > \"$raw\"\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    code, out = characterise_into(tmp_path, "--corner", "tt")
    assert code == 1 and not out.exists()
    assert message in capsys.readouterr().err


# the committed tables against a fresh run and against second simulations

def test_committed_tables_match_a_fresh_run(fresh):
    committed = {(row["corner"], row["device"]): row for row in devices.read_devices(RUNS / "devices.csv")}
    rows = devices.read_devices(fresh / "runs/devices.csv")
    assert sorted(committed) == sorted((row["corner"], row["device"]) for row in rows)
    for row in rows:
        for column in devices.DEVICE_COLUMNS[2:]:
            assert committed[row["corner"], row["device"]][column] == pytest.approx(row[column], rel=1e-3)
    names = sorted(path.name for path in (fresh / "runs").glob("gmid_*.csv"))
    assert names == sorted(path.name for path in RUNS.glob("gmid_*.csv")) and len(names) == 6
    for name in names:
        new, old = table(fresh / "runs" / name), table(RUNS / name)
        for column in devices.GMID_COLUMNS:
            assert old[column] == pytest.approx(new[column], rel=1e-3, abs=1e-9)


def test_committed_files_name_their_generator():
    for path in [RUNS / "devices.csv", *RUNS.glob("gmid_*.csv")]:
        assert path.read_text().startswith("# written by python -m sesringsizer characterise")


@pytest.mark.parametrize("kind, entry, lines, gate, drain", [
    ("nmos", SIZED["nmos"], ["vd d 0 0.6", "vg g 0 0.9", ".dc vg 0.9 0.91 0.01"], 0.9, 0.6),
    ("pmos", SIZED["pmos"], ["vs s 0 1.2", "vd s d 0.6", "vg s g 1.1", ".dc vg 1.1 1.11 0.01"], 1.1, 0.6),
])
def test_fitted_law_reproduces_ngspice_at_tt(tmp_path, kind, entry, lines, gate, drain):
    device = entry["device"]
    terminals = "d g 0 0" if kind == "nmos" else "d g s s"
    sweep = run_deck(tmp_path, lines + [f"xm {terminals} {device} w={entry['w_um']} l={entry['l_um']}"], device)
    row = next(row for row in devices.read_devices(RUNS / "devices.csv") if row["corner"] == "tt" and row["device"] == device)
    predicted = devices.square_law(gate - row["vth_v"], drain, row["kprime_ua_per_v2"] * 1e-6,
                                   entry["w_um"] / entry["l_um"], row["lambda_per_v"])
    assert float(predicted) == pytest.approx(sweep.current[0], rel=0.10)


@pytest.mark.parametrize("kind, entry, lines", [
    ("nmos", SIZED["nmos"], ["vd d 0 0.6", "vg g 0 0", ".dc vg 0.895 0.905 0.01"]),
    ("pmos", SIZED["pmos"], ["vs s 0 1.2", "vd s d 0.6", "vg s g 0", ".dc vg 0.895 0.905 0.01"]),
])
def test_gm_over_id_against_a_central_difference(tmp_path, kind, entry, lines):
    device = entry["device"]
    terminals = "d g 0 0" if kind == "nmos" else "d g s s"
    sizes = " ".join(f"{key}={value}" for key, value in devices.diffusion(entry["w_um"]).items())
    sweep = run_deck(tmp_path, lines + [f"xm {terminals} {device} w={entry['w_um']} l={entry['l_um']} {sizes}"], device)
    gmid = table(RUNS / f"gmid_{devices.short_name(device)}_tt.csv")
    point = int(np.argmin(np.abs(gmid["vgs_v"] - 0.9)))
    by_hand = (sweep.current[1] - sweep.current[0]) / 0.01 / (gmid["id_ua"][point] * 1e-6)
    # ngspice's gm is taken inside the kit's source resistance (rsh x nrs), so the terminal difference reads
    # a little lower
    assert gmid["gm_id_per_v"][point] == pytest.approx(by_hand, rel=0.03)
    assert gmid["gm_id_per_v"][point] > by_hand


def test_review_cross_check_at_tt(tmp_path):
    # near the review's K'N 190, Vth,N 0.48, K'P 54 and |Vth,P| 0.41 at the reference sizing; the differences are
    # explained in the device notes
    fitted, _ = devices.characterise(CASES / "design_reference.toml", [TT], tmp_path)
    rows = {row["device"]: row for row in fitted}
    assert rows[NMOS["device"]]["kprime_ua_per_v2"] == pytest.approx(190, rel=0.1)
    assert rows[NMOS["device"]]["vth_v"] == pytest.approx(0.48, abs=0.03)
    assert rows[PMOS["device"]]["kprime_ua_per_v2"] == pytest.approx(54, rel=0.1)
    assert rows[PMOS["device"]]["vth_v"] == pytest.approx(0.41, abs=0.03)


def test_device_table_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="no device table"):
        devices.read_devices(tmp_path / "absent.csv")
    bad = tmp_path / "devices.csv"
    bad.write_text(",".join(devices.DEVICE_COLUMNS) + "\ntt,n,1.26,0.5,many,0.48,0.1\n")
    with pytest.raises(devices.DeviceError, match="not a number"):
        devices.read_devices(bad)
    bad.write_text("corner,device\ntt,n\n")
    with pytest.raises(devices.DeviceError, match="columns"):
        devices.read_devices(bad)
