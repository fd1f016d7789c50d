import pytest

from sesringsizer import record_files
from sesringsizer.views import modelcheck, record

TUNE_DECK = """* run at tt, 1.2 V, 27 C
.param vdd=1.2
.include cells.spice
.param vin_lo=0.695 vin_hi=0.995
.param points=7
.control
let k = 0
while k < npts
let v = vlo + k * (vhi - vlo) / (npts - 1)
let k = k + 1
end
.endc
.end
"""


def points(*errors_pct, base=500.0):
    transistor = [(0.7 + 0.01 * k, base, "between") for k in range(len(errors_pct))]
    model = [(0.7 + 0.01 * k, base * (1 + error / 100)) for k, error in enumerate(errors_pct)]
    return transistor, model


@pytest.mark.parametrize("error", [2.01, -2.01])
def test_frequency_just_past_two_percent_fails(error):
    rows, problems = modelcheck.compare_frequencies("tt", *points(0.0, error))
    assert len(problems) == 1 and "0.7100 V" in problems[0]
    assert rows[1]["error_pct"] == pytest.approx(error)


@pytest.mark.parametrize("error", [1.99, -1.99])
def test_frequency_just_inside_two_percent_passes(error):
    _, problems = modelcheck.compare_frequencies("tt", *points(0.0, error))
    assert problems == []


def test_error_is_of_the_local_frequency():
    transistor = [(0.7, 300.0, "between"), (0.8, 900.0, "between")]
    model = [(0.7, 306.3), (0.8, 906.3)]
    _, problems = modelcheck.compare_frequencies("tt", transistor, model)
    assert len(problems) == 1 and "0.7000 V" in problems[0]


def test_input_mismatch_fails():
    transistor, model = points(0.0, 0.0)
    model[1] = (0.72, model[1][1])
    with pytest.raises(modelcheck.CheckError, match="ran at"):
        modelcheck.compare_frequencies("tt", transistor, model)


def test_stalled_transistor_point_fails():
    transistor, model = points(0.0, 0.0)
    transistor[0] = (transistor[0][0], 0.0, "between")
    with pytest.raises(modelcheck.CheckError, match="no frequency"):
        modelcheck.compare_frequencies("tt", transistor, model)


def test_count_mismatch_fails():
    transistor, model = points(0.0, 0.0)
    with pytest.raises(modelcheck.CheckError, match="against"):
        modelcheck.compare_frequencies("tt", transistor, model[:1])


@pytest.mark.parametrize("order", [(0.5, -1.5), (-1.5, 0.5)])
def test_greatest_error_in_both_orders(order):
    rows, _ = modelcheck.compare_frequencies("ss", *points(*order))
    rows += modelcheck.compare_frequencies("ff", *points(*reversed(order)))[0]
    worst = modelcheck.greatest(rows)
    assert worst["ss"]["error_pct"] == pytest.approx(-1.5)
    assert worst["ff"]["error_pct"] == pytest.approx(-1.5)


def push_figures(mid, lo=-5.0, hi=-100.0):
    return {"dfdvdd_mhz_per_v": mid, "dfdvdd_lo_mhz_per_v": lo, "dfdvdd_hi_mhz_per_v": hi}


@pytest.mark.parametrize("model", [-141.414 * 1.101, -141.414 * 0.899])
def test_pushing_just_past_ten_percent_fails(model):
    _, problems = modelcheck.compare_push("tt", push_figures(-141.414), push_figures(model))
    assert len(problems) == 1 and "mid input" in problems[0]


def test_pushing_of_the_wrong_sign_fails():
    _, problems = modelcheck.compare_push("tt", push_figures(-141.414), push_figures(141.414))
    assert problems


def test_pushing_just_inside_passes_and_span_ends_are_printed_only():
    rows, problems = modelcheck.compare_push("tt", push_figures(-141.414),
                                             push_figures(-141.414 * 1.099, lo=-50.0, hi=-10.0))
    assert problems == []
    assert [row["vin_v"] for row in rows] == ["lo", "mid", "hi"]


def test_pushing_figure_missing_fails():
    bench = push_figures(-141.414)
    del bench["dfdvdd_hi_mhz_per_v"]
    with pytest.raises(modelcheck.CheckError, match="dfdvdd_hi"):
        modelcheck.compare_push("tt", bench, push_figures(-141.414))


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(record_files.RecordError, match="missing"):
        record.read_figures(tmp_path / "post.log")


def test_garbled_figure_file_fails(tmp_path):
    (tmp_path / "post.log").write_text("f_mhz_0 = 326.265\ndfdvdd_mhz_per_v = -1.4e2.5\n")
    with pytest.raises(record_files.RecordError, match="not a number"):
        record.read_figures(tmp_path / "post.log")
    (tmp_path / "post.log").write_text("f_mhz_0 = 326.265\nngspice stopped\n")
    with pytest.raises(record_files.RecordError, match="not a figure"):
        record.read_figures(tmp_path / "post.log")


def test_missing_sign_off_run_fails(tmp_path):
    osdi = tmp_path / "ring3.osdi"
    osdi.write_bytes(b"")
    with pytest.raises(modelcheck.CheckError, match="not a whole sign-off run"):
        modelcheck.check(tmp_path / "none", osdi, tmp_path / "work", jobs=1)


def test_missing_model_fails(tmp_path):
    with pytest.raises(modelcheck.CheckError, match="missing"):
        modelcheck.check(tmp_path, tmp_path / "none.osdi", tmp_path / "work", jobs=1)


def test_between_deck_runs_the_midpoints():
    text = modelcheck.between_deck(TUNE_DECK)
    assert "while k < npts - 1\n" in text
    assert "let v = vlo + (k + 0.5) * (vhi - vlo) / (npts - 1)\n" in text


def test_model_deck_loads_the_model_at_every_midpoint_too():
    text = modelcheck.model_deck(TUNE_DECK, "/x/ring3.osdi", "model.spice", 7)
    assert text.splitlines()[:4] == ["* run at tt, 1.2 V, 27 C", ".control", "pre_osdi /x/ring3.osdi", ".endc"]
    assert ".include model.spice\n" in text and "cells.spice" not in text
    assert ".param points=13\n" in text


def test_deck_without_the_expected_line_fails():
    with pytest.raises(modelcheck.CheckError, match="not one"):
        modelcheck.between_deck(TUNE_DECK.replace("while k < npts\n", "while k < 7\n"))
    with pytest.raises(modelcheck.CheckError, match="not one"):
        modelcheck.model_deck(TUNE_DECK.replace(".include cells.spice\n", ""), "/x.osdi", "model.spice")


def test_deck_supply_and_points():
    assert modelcheck.deck_vdd(TUNE_DECK) == 1.2
    assert modelcheck.points_of(TUNE_DECK) == 7
    with pytest.raises(modelcheck.CheckError):
        modelcheck.deck_vdd(TUNE_DECK.replace(".param vdd=1.2\n", ".param vdd=1.2\n.param vdd=1.1\n"))


def test_written_check_reads_back(tmp_path):
    rows, _ = modelcheck.compare_frequencies("tt", *points(0.5, -1.0))
    rows += modelcheck.compare_push("tt", push_figures(-141.4), push_figures(-140.0))[0]
    modelcheck.write(rows, tmp_path / "check.csv", "a test")
    back = modelcheck.read(tmp_path / "check.csv")
    assert [row["error_pct"] for row in back][:2] == pytest.approx([0.5, -1.0])


def test_garbled_check_file_fails(tmp_path):
    rows, _ = modelcheck.compare_frequencies("tt", *points(0.5))
    modelcheck.write(rows, tmp_path / "check.csv", "a test")
    text = (tmp_path / "check.csv").read_text().replace(",0.5\n", ",half\n")
    (tmp_path / "check.csv").write_text(text)
    with pytest.raises(modelcheck.CheckError, match="not a number"):
        modelcheck.read(tmp_path / "check.csv")


def test_ngspice_stop_fails(tmp_path):
    deck = "* broken\n.include nothere.spice\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(modelcheck.CheckError, match="stopped with code"):
        modelcheck.simulate(tmp_path / "run", deck)


def test_ngspice_error_in_the_middle_of_the_log_fails(tmp_path):
    # ngspice goes on after an unknown command and exits with 0, so only the log shows it
    deck = ("* unknown command\nv1 a 0 1\nr1 a 0 1k\n.control\nnosuchcommand\nop\nprint v(a)\nprint v(a)\n"
            "print v(a)\nprint v(a)\nprint v(a)\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(modelcheck.CheckError, match="errors in"):
        modelcheck.simulate(tmp_path / "run", deck)


def test_clean_ngspice_run_passes(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert (modelcheck.simulate(tmp_path / "run", deck) / "run.log").is_file()
