import re

import pytest

from sesringsizer import devices, vga
from sesringsizer.__main__ import main
from sesringsizer.design import ROOT, load

DESIGN = ROOT / "designs/vga.toml"
LIMITS = ROOT / "signoff/vga.limits.toml"
CASES = ROOT / "tests/cases"
RUNS = ROOT / "runs/vga"
SIZED = load(DESIGN)
CORNERS = devices.lock_corners(LIMITS)


def planned(work="work"):
    return devices.vga_runs(SIZED, CORNERS, "LIB", work)


def instance(text):
    return next(line.split() for line in text.splitlines() if line.startswith("xm "))


# what the characterisation runs

def test_sections_are_the_pair_at_both_controls_steering_device_and_load_at_every_corner():
    runs = planned()
    assert sorted({(corner.name, section, sweep) for corner, section, sweep, _, _ in runs}) == sorted(
        (corner.name, section, sweep) for corner in CORNERS for section in ("pair", "pair_lo", "steer", "load")
        for sweep in ("transfer", "output"))
    assert len(runs) == 24


@pytest.mark.parametrize("section, kit_device", [("pair", "sky130_fd_pr__nfet_01v8_lvt"),
                                                 ("pair_lo", "sky130_fd_pr__nfet_01v8_lvt"),
                                                 ("steer", "sky130_fd_pr__nfet_01v8_lvt"),
                                                 ("load", "sky130_fd_pr__pfet_01v8_lvt")])
def test_each_deck_draws_the_section_at_its_size(section, kit_device):
    entry = SIZED[vga.section_of(section)]
    assert entry["device"] == kit_device
    areas = vga.diffusion(entry["w_um"], entry.get("fingers", 1))
    for _, name, _, _, text in planned():
        if name != section:
            continue
        words = instance(text)
        assert words[5] == kit_device
        sizes = dict(word.split("=") for word in words[6:])
        assert float(sizes["w"]) == entry["w_um"] and float(sizes["l"]) == entry["l_um"]
        assert {key: float(sizes[key]) for key in areas} == areas


def test_decks_hold_the_vga_bias():
    # pair at the greatest control: 0.9 - 0.261 V of gate drive, 0.497 - 0.261 V of drain, body 0.261 V below
    decks = {(corner.name, section, sweep): text for corner, section, sweep, _, text in planned()}
    pair_transfer, pair_output = decks["tt", "pair", "transfer"], decks["tt", "pair", "output"]
    assert re.search(r"(?m)^vd d 0 0\.236$", pair_transfer) and re.search(r"(?m)^vg g 0 0\.639$", pair_output)
    assert re.search(r"(?m)^vb b 0 -0\.261$", pair_transfer) and instance(pair_transfer)[4] == "b"
    # pair at the least control: 0.9 - 0.222 V of gate drive, 0.274 - 0.222 V of drain
    assert re.search(r"(?m)^vd d 0 0\.052$", decks["tt", "pair_lo", "transfer"])
    assert re.search(r"(?m)^vg g 0 0\.678$", decks["tt", "pair_lo", "output"])
    assert re.search(r"(?m)^vb b 0 -0\.222$", decks["tt", "pair_lo", "output"])
    # steering: ICTRL 1.116 V and the output 0.845 V over the pair drains at 0.497 V
    assert re.search(r"(?m)^vd d 0 0\.348$", decks["ss", "steer", "transfer"])
    assert re.search(r"(?m)^vg g 0 0\.619$", decks["ss", "steer", "output"])
    assert re.search(r"(?m)^vb b 0 -0\.497$", decks["ss", "steer", "output"])
    # load: source and body on VDDA, drain at 0.845 V, gate at 0.685 V
    load_transfer = decks["ff", "load", "transfer"]
    assert re.search(r"(?m)^vd s d 0\.355$", load_transfer) and re.search(r"(?m)^vg s g 0\.515$",
                                                                            decks["ff", "load", "output"])
    assert "vb " not in load_transfer and instance(load_transfer)[1:5] == ["d", "g", "s", "s"]


def test_outputs_sit_at_the_ring_mid_input():
    span = load(ROOT / "designs/ring3.toml")["span"]
    assert vga.OUTPUT_V == pytest.approx((span["vin_lo"] + span["vin_hi"]) / 2)


def test_gate_drive_follows_the_input_common_mode():
    moved = SIZED | {"input": {"vicm": 0.95}}
    assert vga.operating_point(moved, 1.2)["pair"].vgs == pytest.approx(vga.operating_point(SIZED, 1.2)["pair"].vgs
                                                                        + 0.05)


def test_bias_deck_draws_the_bias_branch_and_a_sense_resistor_at_one_volt():
    text = devices.bias_deck(SIZED, CORNERS[0], "LIB")
    rbias, diode, rsense = SIZED["rbias"], SIZED["bias"], SIZED["rsense"]
    assert f"xr vdda nb 0 {rbias['device']} w={rbias['w_um']} l={rbias['l_um']}" in text
    assert re.search(rf"(?m)^xb nb nb 0 0 {diode['device']} w={diode['w_um']} l={diode['l_um']} ", text)
    assert "vr r 0 1" in text and f"xs r m 0 {rsense['device']} w={rsense['w_um']} l={rsense['l_um']}" in text


def test_bias_row_without_current_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "read_raw", lambda path, names: {"i(vdda)": [0.0], "i(vm)": [7e-6], "v(nb)": [0.6]})
    with pytest.raises(devices.DeviceError, match="carries no current"):
        devices.bias_row(CORNERS[0], tmp_path / "deck.raw")
    monkeypatch.setattr(devices, "read_raw", lambda path, names: {"i(vdda)": [-6.7e-6], "i(vm)": [7.15e-6],
                                                                  "v(nb)": [0.637]})
    row = devices.bias_row(CORNERS[0], tmp_path / "deck.raw")
    assert row["unit_ua"] == pytest.approx(6.7) and row["rsense_kohm"] == pytest.approx(1 / 7.15e-3)


def test_pmos_with_a_body_bias_is_refused():
    with pytest.raises(devices.DeviceError, match="body on its source"):
        devices.deck("pmos", SIZED["load"], CORNERS[0], "LIB", "transfer", 0.5, 0.3, 0.2)


# bad input writes nothing

def characterise_into(tmp_path, *arguments):
    out = tmp_path / "runs"
    code = main(["characterise", "--design", str(DESIGN), "--limits", str(LIMITS), "--out", str(out),
                 "--work", str(tmp_path / "work"), *arguments])
    return code, out


def test_corner_not_in_the_kit_writes_nothing(tmp_path, capsys):
    code, out = characterise_into(tmp_path, "--limits", str(CASES / "limits_nokit.toml"))
    assert code == 1 and not out.exists()
    assert "nokit is not a corner of the kit" in capsys.readouterr().err


def test_device_not_in_the_design_check_writes_nothing(tmp_path, capsys):
    design = tmp_path / "vga.toml"
    text = DESIGN.read_text()
    design.write_text(text.replace('device = "sky130_fd_pr__pfet_01v8_lvt"', 'device = "nokit__pfet_01v8_lvt"', 1))
    assert design.read_text() != text
    code, out = characterise_into(tmp_path, "--design", str(design))
    assert code == 1 and not out.exists()
    assert "[load] is a nokit__pfet_01v8_lvt" in capsys.readouterr().err


def test_ngspice_missing_from_path_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, out = characterise_into(tmp_path, "--corner", "tt")
    assert code == 1 and not out.exists()
    assert "ngspice is not on PATH" in capsys.readouterr().err


# the committed tables

def test_committed_tables_are_the_planned_sections_and_corners():
    rows = devices.read_devices(RUNS / "devices.csv", devices.VGA_DEVICE_COLUMNS)
    assert sorted((row["corner"], row["section"]) for row in rows) == sorted(
        (corner.name, section) for corner in CORNERS for section in vga.CHARACTERISED)
    for row in rows:
        entry, bias = SIZED[vga.section_of(row["section"])], vga.operating_point(SIZED, 1.2)[row["section"]]
        assert (row["device"], row["w_um"], row["l_um"]) == (entry["device"], entry["w_um"], entry["l_um"])
        assert (row["vgs_v"], row["vds_v"], row["vsb_v"]) == pytest.approx((bias.vgs, bias.vds, bias.vsb))
    for kind in ("gmid", "output"):
        names = sorted(path.name for path in RUNS.glob(f"{kind}_*.csv"))
        assert names == sorted(
            f"{kind}_{devices.table_name(section, SIZED[vga.section_of(section)]['device'])}_{corner.name}.csv"
            for corner in CORNERS for section in vga.CHARACTERISED)
    assert (RUNS / "bias.csv").is_file()


def test_committed_tables_name_their_generator():
    for path in [RUNS / "devices.csv", RUNS / "bias.csv", *RUNS.glob("gmid_*.csv"), *RUNS.glob("output_*.csv")]:
        assert re.match(r"# written by python -m sesringsizer characterise from sizing round \d+\n", path.read_text())


def test_committed_gm_over_id_at_bias_is_read_from_its_table():
    rows = devices.read_devices(RUNS / "devices.csv", devices.VGA_DEVICE_COLUMNS)
    for row in rows:
        lines = [line.split(",") for line in (RUNS / f"gmid_{devices.table_name(row['section'], row['device'])}_"
                                                      f"{row['corner']}.csv").read_text().splitlines()[2:]]
        nearest = min(lines, key=lambda fields: abs(float(fields[0]) - row["vgs_v"]))
        assert row["gm_id_per_v"] == pytest.approx(float(nearest[3]), rel=0.02)


def test_vga_table_that_cannot_be_read_fails(tmp_path):
    bad = tmp_path / "devices.csv"
    bad.write_text(",".join(devices.VGA_DEVICE_COLUMNS) + "\ntt,pair,n,16,0.5,0.695,0.042,0.205,many,0.5,0.2,8\n")
    with pytest.raises(devices.DeviceError, match="not a number"):
        devices.read_devices(bad, devices.VGA_DEVICE_COLUMNS)
    bad.write_text(",".join(devices.DEVICE_COLUMNS) + "\ntt,n,16,0.5,248,0.5,0.2\n")
    with pytest.raises(devices.DeviceError, match="columns"):
        devices.read_devices(bad, devices.VGA_DEVICE_COLUMNS)
