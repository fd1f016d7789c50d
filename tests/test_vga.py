import copy
import re
import subprocess

import pytest

from sesringsizer import netlist, vga
from sesringsizer.design import PASSIVES, ROOT, TRANSISTORS, DesignError, check_vga, load

DESIGN = ROOT / "designs/vga.toml"
SIZED = load(DESIGN)


def changed(section, key, value):
    design = copy.deepcopy(SIZED)
    if value is None:
        del design[section][key]
    else:
        design[section][key] = value
    return design


def refused(design, message):
    with pytest.raises(DesignError, match=message):
        check_vga(design, "vga.toml")


# the design check

def test_committed_design_passes():
    check_vga(copy.deepcopy(SIZED), "vga.toml")


@pytest.mark.parametrize("section", [*TRANSISTORS, *PASSIVES])
def test_missing_section_is_refused(section):
    design = copy.deepcopy(SIZED)
    del design[section]
    refused(design, rf"no \[{section}\] section")


@pytest.mark.parametrize("key", ["device", "w_um", "l_um"])
def test_section_without_a_size_or_device_is_refused(key):
    refused(changed("steer", key, None), rf"\[steer\] lacks {key}")


@pytest.mark.parametrize("section, device", [
    ("pair", "sky130_fd_pr__pfet_01v8_lvt"),
    ("load", "sky130_fd_pr__nfet_01v8_lvt"),
    ("intcap", "sky130_fd_pr__cap_mim_m3_1"),
    ("rsense", "sky130_fd_pr__nfet_01v8"),
    ("ccomp", "sky130_fd_pr__res_xhigh_po_0p35"),
    ("pair", "nokit__nfet_01v8_lvt"),
    ("rbias", "nokit__res_xhigh_po_0p35"),
])
def test_wrong_device_kind_is_refused(section, device):
    refused(changed(section, "device", device), rf"\[{section}\] is a {device}, expected one of")


@pytest.mark.parametrize("section, width, accepted", [
    ("pair", 100.0, True), ("pair", 100.01, False), ("load", 100.0, True), ("load", 100.001, False),
    ("cmpair", 0.42, True), ("cmpair", 0.419, False), ("steer", 0.42, True), ("steer", 0.41, False),
])
def test_transistor_width_limits(section, width, accepted):
    design = changed(section, "w_um", width)
    if accepted:
        check_vga(design, "vga.toml")
    else:
        refused(design, rf"\[{section}\] is outside the sizes the kit models")


@pytest.mark.parametrize("width", [0, -1.0, "wide"])
def test_width_that_is_not_positive_is_refused(width):
    refused(changed("rsense", "w_um", width), r"\[rsense\] needs positive w_um and l_um")


@pytest.mark.parametrize("length, accepted", [(0.15, True), (0.149, False)])
def test_length_limit(length, accepted):
    design = changed("cmload", "l_um", length)
    if accepted:
        check_vga(design, "vga.toml")
    else:
        refused(design, r"\[cmload\] is outside the sizes the kit models")


@pytest.mark.parametrize("key", ["count", "fingers"])
@pytest.mark.parametrize("value, accepted", [(1, True), (0, False), (2, True), (1.5, False), (2.0, False),
                                             (-1, False), (True, False), ("2", False)])
def test_count_and_fingers_must_be_whole_and_at_least_one(key, value, accepted):
    design = changed("tail", key, value)
    if accepted:
        check_vga(design, "vga.toml")
    else:
        refused(design, rf"\[tail\] {key} must be a whole number, at least 1")


@pytest.mark.parametrize("low, high, accepted", [
    (4.0, 14.0, True), (13.99, 14.0, True), (14.0, 14.0, False), (14.01, 14.0, False), (14.0, 4.0, False),
    (0.01, 14.0, True), (0.0, 14.0, False), (-1.0, 14.0, False), (None, 14.0, False), (4.0, "high", False),
])
def test_control_range(low, high, accepted):
    design = copy.deepcopy(SIZED)
    design["control"] = {key: value for key, value in (("ictrl_lo_ua", low), ("ictrl_hi_ua", high))
                         if value is not None}
    if accepted:
        check_vga(design, "vga.toml")
    else:
        refused(design, r"\[control\] needs ictrl_lo_ua below ictrl_hi_ua")


@pytest.mark.parametrize("vicm, accepted", [(0.9, True), (1.19, True), (1.2, False), (1.21, False), (0.01, True),
                                            (0.0, False), (-0.1, False), ("0.9", False), (None, False)])
def test_input_common_mode_inside_the_supply(vicm, accepted):
    design = copy.deepcopy(SIZED)
    design["input"] = {} if vicm is None else {"vicm": vicm}
    if accepted:
        check_vga(design, "vga.toml")
    else:
        refused(design, r"\[input\] needs vicm")


# fingered diffusions

@pytest.mark.parametrize("width, fingers, expected", [
    # one finger of 2 um: two outer strips of 0.285 um, source and drain
    (2.0, 1, {"as": 0.57, "ad": 0.57, "ps": 4.57, "pd": 4.57}),
    # two fingers of 5 um: outer sources of 0.285 um, one inner drain of 0.055 + 0.17 + 0.055 um
    (10.0, 2, {"as": 2.85, "ad": 1.4, "ps": 21.14, "pd": 10.56}),
    # ten fingers of 10 um: sources at both ends and four inner, five inner drains
    (100.0, 10, {"as": 16.9, "ad": 14.0, "ps": 123.38, "pd": 102.8}),
])
def test_diffusion_by_hand(width, fingers, expected):
    assert vga.diffusion(width, fingers) == pytest.approx(expected)


def test_odd_finger_count_ends_in_a_drain():
    # three fingers of 1 um: strips s (outer), d, s, d (outer)
    assert vga.diffusion(3.0, 3) == pytest.approx({"as": 0.565, "ad": 0.565, "ps": 5.13, "pd": 5.13})


def test_rendered_devices_carry_the_fingered_diffusion():
    hand = ROOT / "tests/cases/vga_hand_sizing.toml"
    lines = {line.split()[0]: line.split() for line in netlist.render(hand).splitlines() if line.startswith("X")}
    words = dict(word.split("=") for word in lines["XLP_1"][6:])
    # the load: eight fingers of 9.375 um, five source strips (two outer) and four inner drains
    assert {key: float(words[key]) for key in ("ad", "as", "pd", "ps")} == pytest.approx(
        {"as": 13.21875, "ad": 10.5, "ps": 96.57, "pd": 77.24})
    assert sorted(name for name in lines if re.fullmatch(r"XT(_\d+)?", name)) == sorted(f"XT_{k}" for k in range(14))


# committed files against a fresh render

def test_committed_netlist_is_current():
    assert (ROOT / "cells/vga.spice").read_text() == netlist.render(DESIGN)


def test_committed_bias_include_is_current():
    assert (ROOT / "benches/vga_bias.inc").read_text() == netlist.span(DESIGN)


@pytest.mark.parametrize("patch", sorted((ROOT / "tests/faults").glob("vga_*.patch")), ids=lambda path: path.stem)
def test_each_vga_fault_patch_applies_to_the_committed_design(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
