import pytest

from sesringsizer import devices, startup, study
from sesringsizer.design import ROOT

BOUNDARY = study.read(ROOT / "tests/cases/startup_boundary.csv")
CORNERS = devices.lock_corners(ROOT / "signoff/ring3.limits.toml")
PREDICTED = {row["corner"]: row for row in startup.predict(ROOT / "runs/devices.csv", ROOT / "designs/ring3.toml", CORNERS)}


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_tool_prediction_within_30_percent_of_the_boundary(corner):
    boundary, _ = BOUNDARY[corner]
    predicted = PREDICTED[corner]["predicted_ratio"]
    assert abs(predicted / boundary - 1) <= 0.30, (
        f"{corner}: the tool's ratio {predicted:.4f} is more than 30 % from the ngspice boundary {boundary:.4f}")


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_paper_eq4_below_the_boundary(corner):
    boundary, _ = BOUNDARY[corner]
    paper = PREDICTED[corner]["paper_eq4_ratio"]
    assert 0.3 * boundary <= paper <= boundary, (
        f"{corner}: the paper's equation (4) gives {paper:.4f}, outside 0.3 to 1.0 times the ngspice boundary "
        f"{boundary:.4f}")


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_supply_ramp_confirms_the_boundary(corner):
    assert BOUNDARY[corner][1], f"{corner}: the supply-ramp run at 1.05 times the boundary did not start"


def test_committed_prediction_matches_the_fits():
    committed = {line.split(",")[0]: line.split(",") for line in (ROOT / "runs/startup.csv").read_text().splitlines()
                 if line and not line.startswith(("#", "corner,"))}
    assert sorted(committed) == sorted(PREDICTED)
    for corner, row in PREDICTED.items():
        for index, column in enumerate(startup.COLUMNS[1:], start=1):
            assert float(committed[corner][index]) == pytest.approx(row[column], abs=1e-4), f"{corner} {column}"
