import hashlib
import json
import os

import numpy as np
import pytest

from sesringsizer import record_files
from sesringsizer.views import record

VALUES = """row,where,value,unit,netlist
swing,tt,0.797715,VDD,layout
f0,tt,625.109,MHz,layout
current,tt,0.041823,mA,layout
jitter,tt,3.40957,ps rms,layout
"""


def square(folder, name, f_hz, vin, low=0.15, high=1.15):
    time = np.linspace(0, 20e-9, 4001)
    ph0 = np.where(np.sin(2 * np.pi * f_hz * time) > 0, high, low)
    rows = ["time v(vin) v(ph0) v(ph1) v(ph2) i(vring)"]
    rows += [f"{t:.6e} {vin} {v} {v} {v} -4e-05" for t, v in zip(time, ph0)]
    (folder / name).write_text("\n".join(rows) + "\n")


def sign_off_run(tmp_path, verdict="PASS", not_run=(), commit="abc1234\n"):
    run = tmp_path / "run"
    source = tmp_path / "cells.spice"
    source.write_text("* cell\n")
    (tmp_path / "run.commit").write_text(commit)
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({
        "verdict": verdict, "not_run": list(not_run), "figures": {"ring3.wiring_fF": 12.3},
        "inputs": {"cells.spice": hashlib.sha256(source.read_bytes()).hexdigest(), "build/gds/ring3.gds": "0"}}))
    (run / "spec" / "values.csv").write_text(VALUES)
    for corner in record.CORNERS:
        tune = run / "spec" / "tune" / corner
        tune.mkdir(parents=True)
        figures = []
        for k, vin in enumerate((0.7, 0.8, 0.9)):
            square(tune, f"tune_{k}", (400 + 200 * k) * 1e6, vin)
            figures += [f"f_mhz_{k} = {400 + 200 * k}", f"swing_frac_{k} = 0.83", f"idd_ma_{k} = 0.04"]
        (tune / "tune_points").write_text("3\n")
        (tune / "post.log").write_text("\n".join(figures) + "\n")
        push = run / "spec" / "push" / corner
        push.mkdir(parents=True)
        (push / "post.log").write_text("dfdvdd_mhz_per_v = -141.4\nratio = 0.068\ndfdvdd_lo_mhz_per_v = -5.5\n"
                                       "ratio_lo = 0.0026\ndfdvdd_hi_mhz_per_v = -115.4\nratio_hi = 0.0555\n")
    return run


def test_record_writes_the_three_files_with_their_run(tmp_path):
    paths = record.record(sign_off_run(tmp_path), tmp_path / "out", commit=("abc1234", ""), root=tmp_path)
    assert [path.name for path in paths] == ["signoff_ring3.csv", "tuning_ring3.csv", "push_ring3.csv"]
    for path in paths:
        date, commit, note, verdict = record_files.read_stamp(path)
        assert (commit, note, verdict) == ("abc1234", None, "PASS")
    values = record_files.read_values(paths[0])
    assert values[-1]["row"] == "wiring" and values[-1]["value"] == 12.3
    text = paths[1].read_text()
    assert "tt,1,0.8,600,0.83,0.04,1.15,0.15" in text


def test_record_refuses_a_failed_or_partial_run(tmp_path):
    with pytest.raises(record_files.RecordError, match="verdict 'FAIL'"):
        record.record(sign_off_run(tmp_path, verdict="FAIL"), tmp_path / "out", commit=("a", ""), root=tmp_path)
    (tmp_path / "partial").mkdir()
    run = sign_off_run(tmp_path / "partial", verdict="PARTIAL", not_run=["faults"])
    with pytest.raises(record_files.RecordError, match="verdict 'PARTIAL'"):
        record.record(run, tmp_path / "out", commit=("a", ""), root=tmp_path / "partial")


def test_record_refuses_a_changed_source(tmp_path):
    run = sign_off_run(tmp_path)
    (tmp_path / "cells.spice").write_text("* changed\n")
    with pytest.raises(record_files.RecordError, match="cells.spice changed after the run"):
        record.record(run, tmp_path / "out", commit=("a", ""), root=tmp_path)


def test_record_refuses_a_missing_figure(tmp_path):
    run = sign_off_run(tmp_path)
    post = run / "spec" / "push" / "ss" / "post.log"
    post.write_text(post.read_text().replace("dfdvdd_hi_mhz_per_v = -115.4\n", ""))
    with pytest.raises(record_files.RecordError, match="no figure dfdvdd_hi_mhz_per_v"):
        record.record(run, tmp_path / "out", commit=("a", ""), root=tmp_path)


def test_record_refuses_a_missing_report(tmp_path):
    run = sign_off_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(record_files.RecordError, match="not a finished sign-off run"):
        record.record(run, tmp_path / "out", commit=("a", ""), root=tmp_path)


def test_record_reads_the_commit_written_before_the_run(tmp_path):
    paths = record.record(sign_off_run(tmp_path, commit="abc1234\n M cells/ring3.spice\n"), tmp_path / "out",
                          root=tmp_path)
    assert record_files.read_stamp(paths[0])[1:] == ("abc1234", "with uncommitted changes", "PASS")


def test_record_refuses_a_missing_or_late_or_garbled_commit(tmp_path):
    run = sign_off_run(tmp_path)
    commit = tmp_path / "run.commit"
    os.utime(commit, (0, (run / "report.json").stat().st_mtime + 10))
    with pytest.raises(record_files.RecordError, match="written after the run"):
        record.record(run, tmp_path / "out", root=tmp_path)
    commit.write_text("no commit\n")
    os.utime(commit, (0, 0))
    with pytest.raises(record_files.RecordError, match="does not start with a commit hash"):
        record.record(run, tmp_path / "out", root=tmp_path)
    commit.unlink()
    with pytest.raises(record_files.RecordError, match="run.commit is missing"):
        record.record(run, tmp_path / "out", root=tmp_path)


def test_crossings_record_takes_a_spec_run(tmp_path):
    run = sign_off_run(tmp_path, verdict="PARTIAL", not_run=["lock", "drc"])
    path = record.record_crossings(run, tmp_path / "crossings.csv", commit=("abc1234", "with uncommitted changes"),
                                   root=tmp_path)
    assert record_files.read_stamp(path)[1:] == ("abc1234", "with uncommitted changes", "PARTIAL")


def values(**changes):
    rows = [{"row": name, "where": "tt", "value": value}
            for name, value in {"f0": 625.109, "current": 0.041823, "jitter": 3.40957}.items()]
    for row in rows:
        row["value"] = changes.get(row["row"], row["value"])
    return rows


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
def test_drift_just_past_one_percent_fails_either_way(factor):
    problems = record.drift(values(), values(f0=625.109 * factor))
    assert len(problems) == 1 and problems[0].startswith("f0 at tt")


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_drift_just_inside_passes_and_jitter_moves_freely(factor):
    assert record.drift(values(), values(f0=625.109 * factor, jitter=4.0)) == []


def test_drift_from_zero_fails():
    assert record.drift(values(current=0.0), values(current=1e-9)) == [
        "current at tt: 1e-09 now, 0 recorded (from zero)"]


def test_drift_of_a_missing_row_fails():
    fresh = [row for row in values() if row["row"] != "current"]
    assert record.drift(values(), fresh) == ["current at tt is recorded but not in the fresh run"]
    assert record.drift(fresh, values()) == ["current at tt is in the fresh run but not recorded"]


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("625.109", "six hundred"))
    with pytest.raises(record_files.RecordError, match="not a number"):
        record_files.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,value\nf0,625\n")
    with pytest.raises(record_files.RecordError, match="columns"):
        record_files.read_values(tmp_path / "values.csv")


def test_stamp_missing_fails(tmp_path):
    (tmp_path / "values.csv").write_text("# written by a test\n" + VALUES)
    with pytest.raises(record_files.RecordError, match="does not name its run"):
        record_files.read_stamp(tmp_path / "values.csv")


def csring3_run(tmp_path):
    run = sign_off_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["figures"] = {"csring3.wiring_fF": 9.87}
    (run / "report.json").write_text(json.dumps(report))
    return run


def test_record_of_csring3_writes_its_own_files_with_the_same_first_lines(tmp_path):
    paths, notes = record.record_block("csring3", csring3_run(tmp_path), tmp_path / "out", commit=("abc1234", ""),
                                       root=tmp_path)
    assert [path.name for path in paths] == ["signoff_csring3.csv", "tuning_csring3.csv", "push_csring3.csv"]
    assert notes == []
    for path in paths:
        first, second = path.read_text().splitlines()[:2]
        assert first == f"# written by python -m sesringsizer record from {tmp_path / 'run'}, a whole sign-off run"
        assert second.startswith("# run ") and second.endswith(" at commit abc1234, SIGNOFF PASS")
    assert record_files.read_values(paths[0])[-1] == {"row": "wiring", "where": "extracted csring3", "value": 9.87,
                                                "unit": "fF", "netlist": "layout"}
    assert "tt,1,0.8,600,0.83,0.04,1.15,0.15" in paths[1].read_text()
    assert not (tmp_path / "out" / "signoff_ring3.csv").exists()


def test_record_of_csring3_refuses_ring3_wiring(tmp_path):
    with pytest.raises(record_files.RecordError, match="no figure csring3.wiring_fF"):
        record.record_block("csring3", sign_off_run(tmp_path), tmp_path / "out", commit=("a", ""), root=tmp_path)


def test_record_of_csring3_leaves_out_a_missing_crossed_corner_run_and_says_so(tmp_path):
    paths, notes = record.record_block("csring3", csring3_run(tmp_path), tmp_path / "out", tmp_path / "crossings",
                                       commit=("abc1234", ""), root=tmp_path)
    assert len(paths) == 3 and not (tmp_path / "out" / "crossings_csring3.csv").exists()
    assert notes == [f"{tmp_path / 'crossings'} does not exist, so the crossed corners of csring3 are not recorded"]


def test_record_of_csring3_takes_a_crossed_corner_run_that_exists(tmp_path):
    run = csring3_run(tmp_path)
    (tmp_path / "crossings").mkdir()
    crossings = sign_off_run(tmp_path / "crossings", verdict="PARTIAL", not_run=["lock"])
    paths, notes = record.record_block("csring3", run, tmp_path / "out", crossings, commit=("abc1234", ""),
                                       root=tmp_path / "crossings")
    assert paths[-1] == tmp_path / "out" / "crossings_csring3.csv" and notes == []
    assert record_files.read_stamp(paths[-1])[3] == "PARTIAL"


def test_record_of_ring3_refuses_a_missing_crossed_corner_run(tmp_path):
    with pytest.raises(record_files.RecordError, match="crossings/report.json is missing"):
        record.record_block("ring3", sign_off_run(tmp_path), tmp_path / "out", tmp_path / "crossings",
                            commit=("a", ""), root=tmp_path)


def test_record_refuses_a_block_without_a_record(tmp_path):
    with pytest.raises(record_files.RecordError, match="ring5 has no record"):
        record.record_block("ring5", sign_off_run(tmp_path), tmp_path / "out", commit=("a", ""), root=tmp_path)
    assert not (tmp_path / "out").exists()


def test_record_command_refuses_a_model_check_of_csring3(tmp_path, capsys):
    from sesringsizer.__main__ import main
    assert main(["record", "--block", "csring3", "--run", str(csring3_run(tmp_path)), "--out", str(tmp_path / "out"),
                 "--model-check", str(tmp_path / "model_check.csv")]) == 1
    assert "csring3 has no Verilog-A model" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_record_check_of_csring3_reads_its_own_wiring(tmp_path, capsys):
    from sesringsizer.__main__ import main
    run = csring3_run(tmp_path)
    (tmp_path / "signoff_csring3.csv").write_text(VALUES + "wiring,extracted csring3,9.87,fF,layout\n")
    assert main(["record-check", "--block", "csring3", "--run", str(run), "--record",
                 str(tmp_path / "signoff_csring3.csv")]) == 0
    assert main(["record-check", "--run", str(run), "--record", str(tmp_path / "signoff_csring3.csv")]) == 1
    assert "no figure ring3.wiring_fF" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["f0,tt,625.109,MHz", "f0,tt,625.109,MHz,layout,extra"])
def test_a_row_with_a_field_missing_or_extra_fails(tmp_path, line):
    (tmp_path / "values.csv").write_text(VALUES.replace("f0,tt,625.109,MHz,layout", line))
    with pytest.raises(record_files.RecordError, match="row 3 does not have 5 fields"):
        record_files.read_values(tmp_path / "values.csv")
