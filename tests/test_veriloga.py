import re
import shutil
import subprocess

import numpy as np
import pytest

from sesringsizer import measure
from sesringsizer.views import veriloga

CASES = "tests/cases/model"
TUNING = f"{CASES}/tuning_line.csv"
PUSH = f"{CASES}/push_line.csv"


def run_model(tmp_path, vin, vddr, corner=0):
    source = veriloga.write(TUNING, PUSH, tmp_path / "ring3.va")
    osdi = veriloga.compile_model(source, tmp_path / "ring3.osdi")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(f"""* ring3 model alone
.control
pre_osdi {osdi}
.endc
vin vin 0 {vin}
vring vddr 0 {vddr}
n1 vin ph0 ph1 ph2 vddr 0 ring3_model
.model ring3_model ring3 corner={corner}
.control
set wr_singlescale
set wr_vecnames
tran 2p 40n
wrdata model time v(vin) v(ph0) v(ph1) v(ph2) i(vring)
.endc
.end
""")
    subprocess.run([shutil.which("ngspice"), "-b", "run.sp", "-o", "run.log"], cwd=tmp_path, check=True)
    lines = (tmp_path / "model").read_text().splitlines()
    return np.array([[float(field) for field in line.split()] for line in lines[1:]])


def rise_times(time, voltage, vdd):
    return measure.edges(time, voltage, vdd)


def test_frequency_and_current_against_a_hand_calculation(tmp_path):
    # at the knot 0.8 V of tt the line gives 500 MHz and 0.02 mA; 60 mV of supply step at -100 MHz/V gives 494 MHz,
    # a period of 2.02429 ns, and the current scales with the frequency to 0.01976 mA
    table = run_model(tmp_path, 0.8, 1.26)
    time, ph0, current = table[:, 0], table[:, 3], table[:, -1]
    edges = rise_times(time, ph0, 1.26)
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    assert period == pytest.approx(1 / 494e6, rel=1e-3)
    late = time > 10e-9
    assert -current[late].mean() == pytest.approx(0.01976e-3, rel=1e-3)


def test_phases_lag_by_two_thirds_of_a_period(tmp_path):
    table = run_model(tmp_path, 0.85, 1.2)
    time = table[:, 0]
    edges = [rise_times(time, table[:, 3 + k], 1.2) for k in range(3)]
    period = (edges[0][-1] - edges[0][0]) / (len(edges[0]) - 1)
    # between knots the spline of the near-straight line gives 600 MHz
    assert 1 / period == pytest.approx(600e6, rel=1e-3)
    for k in (1, 2):
        following = edges[k][edges[k] > edges[0][2]][0]
        assert (following - edges[0][2]) / period == pytest.approx((2 * k / 3) % 1, abs=0.01)


def test_levels_follow_the_record(tmp_path):
    table = run_model(tmp_path, 0.8, 1.2)
    late = table[:, 0] > 10e-9
    assert table[late, 3].max() == pytest.approx(1.15, abs=2e-3)
    assert table[late, 3].min() == pytest.approx(0.19, abs=2e-3)


def test_corner_parameter_selects_its_own_curve(tmp_path):
    text = veriloga.render(TUNING, PUSH)
    assert text.count("(corner == ") == 3
    assert "corner: 0 tt, 1 ss, 2 ff" in text


def rendered_frequency(text, corner, vin):
    number = r"([-+.\de]+)"
    piece = re.compile(rf"if \(vin (<|>=) {number}\) begin\s+x = vin - {number};\s+"
                       rf"f_nom = {number} \+ x \* \({number} \+ x \* \({number} \+ x \* {number}\)\);")
    block = text.split(f"(corner == {corner})")[1].split("(corner == ")[0]
    for test, bound, start, *coefficients in piece.findall(block):
        if (vin < float(bound)) == (test == "<"):
            x = vin - float(start)
            return sum(float(value) * x**k for k, value in enumerate(coefficients))
    raise AssertionError(f"no piece of corner {corner} holds {vin} V")


def test_frequency_outside_the_span_continues_from_the_nearest_end():
    # tt runs from 300 MHz at 0.7 V to 700 MHz at 0.9 V on 2000 MHz/V
    text = veriloga.render(TUNING, PUSH)
    assert rendered_frequency(text, 0, 0.8) == pytest.approx(500e6, rel=1e-9)
    assert rendered_frequency(text, 0, 0.6) == pytest.approx(100e6, rel=1e-6)
    assert rendered_frequency(text, 0, 0.95) == pytest.approx(800e6, rel=1e-6)


def test_generated_twice_is_identical(tmp_path):
    assert veriloga.render(TUNING, PUSH) == veriloga.render(TUNING, PUSH)


def test_missing_table_fails(tmp_path):
    with pytest.raises(veriloga.ModelError, match="missing"):
        veriloga.render(tmp_path / "none.csv", PUSH)


def test_garbled_frequency_fails(tmp_path):
    text = open(TUNING).read().replace("tt,3,0.8,500,", "tt,3,0.8,five hundred,")
    (tmp_path / "tuning.csv").write_text(text)
    with pytest.raises(veriloga.ModelError, match="not a number"):
        veriloga.render(tmp_path / "tuning.csv", PUSH)


def test_stalled_point_fails(tmp_path):
    text = open(TUNING).read().replace("ss,0,0.7,300,", "ss,0,0.7,0,")
    (tmp_path / "tuning.csv").write_text(text)
    with pytest.raises(veriloga.ModelError, match="stalls at ss"):
        veriloga.render(tmp_path / "tuning.csv", PUSH)


def test_push_input_missing_fails(tmp_path):
    text = "".join(line for line in open(PUSH) if not line.startswith("ff,hi"))
    (tmp_path / "push.csv").write_text(text)
    with pytest.raises(veriloga.ModelError, match="push figures at ff"):
        veriloga.render(TUNING, tmp_path / "push.csv")


def test_tables_of_different_runs_fail(tmp_path):
    text = open(PUSH).read().replace("12:00 UTC", "13:00 UTC")
    (tmp_path / "push.csv").write_text(text)
    with pytest.raises(veriloga.ModelError, match="different sign-off runs"):
        veriloga.render(TUNING, tmp_path / "push.csv")


def test_compile_error_fails(tmp_path):
    (tmp_path / "broken.va").write_text("module broken(a); inout a; electrical a; analog begin V(a) <+ ; end endmodule\n")
    with pytest.raises(veriloga.ModelError, match="could not compile"):
        veriloga.compile_model(tmp_path / "broken.va", tmp_path / "broken.osdi")
