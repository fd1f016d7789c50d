import re
import subprocess
import sys

import pytest

from sesringsizer.rules import SD_LENGTH
from sesringsizer import netlist
from sesringsizer.design import ROOT, DesignError, load

DESIGN = ROOT / "designs/ring3.toml"
CASES = ROOT / "tests/cases"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_ports_and_instances():
    text = netlist.render(DESIGN)
    assert re.search(r"(?m)^\.subckt ring3 VIN PH0 PH1 PH2 VDDR VSS$", text)
    assert sorted(devices(text)) == ["XN0", "XN1", "XN2", "XP0", "XP1", "XP2"]
    assert not re.search(r"(?mi)^x.*\sm\s*=", text)


def test_each_pmos_gate_is_the_previous_phase():
    found = devices(netlist.render(DESIGN))
    for n in range(3):
        drain, gate, source, body = found[f"XP{n}"][1:5]
        assert (drain, gate, source, body) == (f"PH{n}", f"PH{(n - 1) % 3}", "VDDR", "VDDR")
        assert found[f"XN{n}"][1:5] == [f"PH{n}", "VIN", "VSS", "VSS"]


def test_diffusion_from_layout_rules():
    # 1.26 um x 0.285 um and 2 x (1.26 + 0.285) um
    words = dict(word.split("=") for word in devices(netlist.render(DESIGN))["XN0"][6:])
    assert SD_LENGTH == pytest.approx(0.285)
    assert float(words["w"]) == pytest.approx(1.26)
    assert float(words["ad"]) == pytest.approx(0.3591)
    assert float(words["pd"]) == pytest.approx(3.09)
    assert words["as"] == words["ad"] and words["ps"] == words["pd"]


def test_committed_netlist_is_current():
    assert (ROOT / "cells/ring3.spice").read_text() == netlist.render(DESIGN)
    assert (ROOT / "benches/ring3_span.inc").read_text() == netlist.span(DESIGN)


@pytest.mark.parametrize("case", ["design_garbled.toml", "design_narrow.toml", "no_such_design.toml"])
def test_bad_design_fails(case, tmp_path):
    with pytest.raises(DesignError):
        netlist.render(CASES / case)
    done = subprocess.run([sys.executable, "-m", "sesringsizer", "netlist", "--design", str(CASES / case),
                           "--out", str(tmp_path / "ring3.spice"), "--span-out", str(tmp_path / "span.inc")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "error:" in done.stderr
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("vin_hi", ["0.75", "0.7"])
def test_span_of_no_width_or_reversed_fails(tmp_path, vin_hi):
    text = (CASES / "design_reference.toml").read_text()
    assert "\nvin_lo = 0.75\n" in text
    edited = tmp_path / "ring3.toml"
    edited.write_text(re.sub(r"(?m)^vin_hi = .*$", f"vin_hi = {vin_hi}", text))
    with pytest.raises(DesignError, match=r"\[span\] needs vin_lo below vin_hi"):
        load(edited)


@pytest.mark.parametrize("pattern, value, says", [
    (r"(?m)^vin_hi = .*$", 'vin_hi = "0.9"', r"\[span\] needs vin_lo and vin_hi as numbers"),
    (r"(?m)^vin_lo = .*$", "vin_lo = true", r"\[span\] needs vin_lo and vin_hi as numbers"),
    (r"(?m)^w_um = .*$", 'w_um = "1.26"', r"needs w_um and l_um as numbers")])
def test_a_size_or_span_that_is_not_a_number_fails(tmp_path, pattern, value, says):
    edited = tmp_path / "ring3.toml"
    edited.write_text(re.sub(pattern, value, (CASES / "design_reference.toml").read_text(), count=1))
    with pytest.raises(DesignError, match=says):
        load(edited)


# the current-starved rival

RIVAL = ROOT / "designs/csring3.toml"


def test_rival_devices_and_connections():
    text = netlist.render(RIVAL)
    assert re.search(r"(?m)^\.subckt csring3 VIN PH0 PH1 PH2 VDDR VSS$", text)
    found = devices(text)
    assert sorted(found) == sorted(["XNB", "XPB"] + [f"{name}{n}" for n in range(3)
                                                       for name in ("XNS", "XN", "XP", "XPS")])
    assert found["XNB"][1:5] == ["VBP", "VIN", "VSS", "VSS"]
    assert found["XPB"][1:5] == ["VBP", "VBP", "VDDR", "VDDR"]
    for n in range(3):
        previous = f"PH{(n - 1) % 3}"
        assert found[f"XNS{n}"][1:5] == [f"NS{n}", "VIN", "VSS", "VSS"]
        assert found[f"XN{n}"][1:5] == [f"PH{n}", previous, f"NS{n}", "VSS"]
        assert found[f"XP{n}"][1:5] == [f"PH{n}", previous, f"PS{n}", "VDDR"]
        assert found[f"XPS{n}"][1:5] == [f"PS{n}", "VBP", "VDDR", "VDDR"]
    # the bias branch at its own widths and the starving lengths
    design = load(RIVAL)
    for name, section, starving in (("XNB", "nbias", "nstarve"), ("XPB", "pbias", "pstarve")):
        assert found[name][5] == design[section]["device"]
        assert f"w={design[section]['w_um']}" in found[name] and f"l={design[starving]['l_um']}" in found[name]
    assert not re.search(r"(?mi)^x.*\sm\s*=", text)


def test_committed_rival_netlist_is_current():
    assert (ROOT / "cells/csring3.spice").read_text() == netlist.render(RIVAL)
    assert (ROOT / "benches/csring3_span.inc").read_text() == netlist.span(RIVAL)


def test_design_of_an_unknown_topology_fails():
    with pytest.raises(DesignError, match="is not one the tool knows"):
        netlist.render(CASES / "design_unknown_topology.toml")
