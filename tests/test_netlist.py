import re
import subprocess
import sys

import pytest

from sesringsizer.rules import SD_LENGTH
from sesringsizer import netlist
from sesringsizer.design import ROOT, DesignError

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
