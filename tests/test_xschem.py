import re

import pytest

from sesringsizer.__main__ import main
from sesringsizer.design import ROOT
from sesringsizer.views import xschem

DESIGN = ROOT / "designs/ring3.toml"
LIMITS = ROOT / "signoff/ring3.limits.toml"
CASES = ROOT / "tests/cases"
VIEWS = ROOT / "xschem"


def pins(text):
    return re.findall(r"(?m)^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}$", text)


# comparison with the tune bench

@pytest.mark.parametrize("xschem_mhz", [1009.99, 990.01])
def test_agreement_just_inside(xschem_mhz):
    assert xschem.agreement(xschem_mhz, 1000.0) == pytest.approx((xschem_mhz - 1000.0) / 10)


@pytest.mark.parametrize("xschem_mhz", [1010.01, 989.99])
def test_agreement_just_past(xschem_mhz):
    with pytest.raises(xschem.XschemError, match="outside 1 %"):
        xschem.agreement(xschem_mhz, 1000.0)


@pytest.mark.parametrize("figures", [(0.0, 844.466), (844.466, 0.0), (float("nan"), 844.466)])
def test_agreement_with_a_stalled_ring(figures):
    with pytest.raises(xschem.XschemError, match="did not run"):
        xschem.agreement(*figures)


# tune bench figure

def test_bench_figure():
    assert xschem.bench_figure(CASES / "xschem_tune_post.txt") == pytest.approx(844.466)


@pytest.mark.parametrize("case", ["xschem_tune_post_no_f0.txt", "xschem_tune_post_garbled.txt", "absent.txt"])
def test_bench_figure_missing_or_garbled(case):
    with pytest.raises(xschem.XschemError, match="f0_mhz"):
        xschem.bench_figure(CASES / case)


# netlist

def test_netlist_of_the_testbench():
    assert xschem.netlist_problems((CASES / "xschem_tb_ring3.spice").read_text()) == []


@pytest.mark.parametrize(("case", "says"), [
    ("xschem_tb_no_ring3.spice", "no instance of ring3"),
    ("xschem_tb_pins_swapped.spice", "xdut connects vin ph1 ph0 ph2 vddr 0"),
    ("xschem_tb_load_off_ph2.spice", "D on ph0 ph1 ph1"),
])
def test_netlist_faults(case, says):
    problems = xschem.netlist_problems((CASES / case).read_text())
    assert len(problems) == 1 and says in problems[0]


def test_xschem_netlists_the_committed_testbench(tmp_path):
    netlist_file = xschem.netlist(ROOT / "xschemrc", VIEWS / "tb_ring3.sch", tmp_path)
    assert xschem.netlist_problems(netlist_file.read_text()) == []


def test_xschemrc_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(xschem.XschemError, match="code 1"):
        xschem.netlist(ROOT / "xschemrc", VIEWS / "tb_ring3.sch", tmp_path)


# ngspice run

def test_ngspice_error(tmp_path):
    deck = tmp_path / "tb_ring3.spice"
    deck.write_text("* missing cell\n.include absent.spice\nvring vddr 0 1.2\n.end\n")
    with pytest.raises(xschem.XschemError, match="ngspice stopped with code 1"):
        xschem.simulate(deck, 1.2)


def test_ngspice_without_waveform(tmp_path):
    deck = tmp_path / "tb_ring3.spice"
    deck.write_text("* no transient\nvring vddr 0 1.2\nrload vddr 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(xschem.XschemError, match="tb_ring3_tran is missing"):
        xschem.simulate(deck, 1.2)


# generated views

def test_symbol_pins():
    symbol = xschem.views(DESIGN, LIMITS)["ring3.sym"]
    subckt = re.search(r"(?m)^\.subckt ring3 (.*)$", (ROOT / "cells/ring3.spice").read_text())[1].split()
    assert pins(symbol) == [("VIN", "in"), ("PH0", "out"), ("PH1", "out"), ("PH2", "out"), ("VDDR", "inout"),
                            ("VSS", "inout")]
    assert [name for name, _ in pins(symbol)] == subckt
    assert 'format="@name @pinlist @symname"' in symbol and "type=primitive" in symbol


@pytest.mark.parametrize(("design", "middle"), [(DESIGN, "0.845"), (CASES / "design_reference.toml", "0.9")])
def test_testbench_input_at_mid_span(design, middle):
    testbench = xschem.views(design, LIMITS)["tb_ring3.sch"]
    assert re.search(rf'(?m)^C \{{vsource.sym\}} \S+ \S+ 0 0 \{{name=vctl value="{middle}"\}}$', testbench)
    assert testbench.splitlines()[1].startswith("* written by python -m sesringsizer xschem from ")


def test_generation_repeats_and_matches_the_committed_views(tmp_path):
    first = xschem.write(DESIGN, LIMITS, tmp_path / "first")
    second = xschem.write(DESIGN, LIMITS, tmp_path / "second")
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes() == (VIEWS / one.name).read_bytes()
    assert xschem.stale(DESIGN, LIMITS, VIEWS) == []


def test_xschem_step(tmp_path):
    assert main(["xschem", "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ring3.sym", "tb_ring3.sch"]
    assert xschem.stale(DESIGN, LIMITS, tmp_path) == []


def test_views_of_another_design_are_stale():
    assert xschem.stale(CASES / "design_reference.toml", LIMITS, VIEWS) == ["ring3.sym", "tb_ring3.sch"]


def test_check_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(xschem.XschemError, match="PDK_ROOT is not set"):
        xschem.check(DESIGN, LIMITS, ROOT / "signoff/ring3.toml", VIEWS, ROOT / "xschemrc", tmp_path)
