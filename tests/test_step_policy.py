import json
import time
from pathlib import Path

import pytest

from uvdrop import kit, stepstudy
from uvdrop.corners import corner
from uvdrop.errors import UvdropError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def tables(**values):
    """One point's four tables, every entry the same unless named."""
    base = {name: values.get(name, 100.0) for name in TABLES}
    return base


# the bound


@pytest.mark.parametrize(
    "fine, candidate, holds",
    [
        (50.0, 50.1999, True),
        (50.0, 50.2001, False),
        (50.0, 49.7999, False),
        (500.0, 500.999, True),
        (500.0, 501.001, False),
        (500.0, 498.999, False),
    ],
    ids=["under 0.2 ps", "past 0.2 ps", "past 0.2 ps below", "under 0.2%", "past 0.2%", "past 0.2% below"],
)
def test_bound_is_the_larger_of_0p2_ps_and_0p2_percent(fine, candidate, holds):
    compared = stepstudy.compare({(5.0, 1.0): tables(cell_rise=candidate)}, {(5.0, 1.0): tables(cell_rise=fine)})
    assert compared["passed"] is holds
    assert compared["worst"]["table"] == "cell_rise"
    assert compared["worst"]["difference"] == pytest.approx(candidate - fine)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_entry_is_the_largest_ratio_in_either_order(swap):
    # 0.15 ps at 50 ps is a ratio of 0.75; 0.9 ps at 1000 ps is 0.45 of its 2 ps bound, though larger in ps
    points = [(5.0, 1.0), (320.0, 46.08)]
    fine = {points[0]: tables(cell_fall=50.0), points[1]: tables(cell_fall=1000.0)}
    candidate = {points[0]: tables(cell_fall=50.15), points[1]: tables(cell_fall=1000.9)}
    if swap:
        fine = dict(reversed(list(fine.items())))
        candidate = dict(reversed(list(candidate.items())))
    compared = stepstudy.compare(candidate, fine)
    worst = compared["worst"]
    assert (worst["slew"], worst["load"], worst["table"]) == (5.0, 1.0, "cell_fall")
    assert worst["ratio"] == pytest.approx(0.75)
    assert compared["passed"]


def test_a_point_without_a_fine_result_fails():
    with pytest.raises(UvdropError, match="no fine result"):
        stepstudy.compare({(5.0, 1.0): tables()}, {(10.0, 1.0): tables()})


def result(**changes):
    data = {
        "policy": "slew50",
        "corner": "ff_770mv_0c",
        "cell": "INVx1",
        "arc": "A-Y",
        "grid": [7, 7],
        "points": 85,
        "processes": 20,
        "ngspice_cpu_seconds": 5.0,
        "job_cpu_seconds": 5.3,
        "worst": {"table": "cell_rise", "slew": 5.0, "load": 0.72, "candidate": 5.1, "fine": 5.0,
                  "difference": 0.1, "bound": 0.2, "ratio": 0.5},
        "worst_ecsm_ps": 0.3,
        "passed": True,
    }
    data.update(changes)
    return data


def test_a_result_file_reads_back(tmp_path):
    path = tmp_path / "A-Y.json"
    path.write_text(json.dumps(result()))
    assert stepstudy.load_result(path)["passed"] is True


def test_a_missing_result_file_fails(tmp_path):
    with pytest.raises(UvdropError, match="missing step-study result"):
        stepstudy.load_result(tmp_path / "A-Y.json")


@pytest.mark.parametrize(
    "text",
    [
        '{"policy": "slew50", "corner":',
        json.dumps([1, 2]),
        json.dumps({key: value for key, value in result().items() if key != "ngspice_cpu_seconds"}),
        json.dumps(result(passed="yes")),
        json.dumps(result(ngspice_cpu_seconds=True)),
        json.dumps(result(worst={"table": "cell_rise", "difference": "0.1", "bound": 0.2, "ratio": 0.5,
                                 "candidate": 5.1, "fine": 5.0})),
    ],
    ids=["truncated", "not an object", "field missing", "flag not a boolean", "boolean for a number", "text for a number"],
)
def test_a_garbled_result_file_fails(tmp_path, text):
    path = tmp_path / "A-Y.json"
    path.write_text(text)
    with pytest.raises(UvdropError, match="garbled step-study result"):
        stepstudy.load_result(path)


def test_report_fails_on_a_missing_run(tmp_path):
    for corner_name, cell_name, arc_name in stepstudy.ARCS[1:]:
        path = stepstudy.result_path("before", corner_name, cell_name, arc_name, tmp_path)
        kit.write_json(path, result(corner=corner_name, cell=cell_name, arc=arc_name))
    out = tmp_path / "report.md"
    with pytest.raises(UvdropError, match="missing step-study result"):
        stepstudy.report(["before"], "before", out, tmp_path / "summary.json", root=tmp_path)
    assert not out.exists()


# the policy on one whole arc against the fine run

STUDY_CORNER = "ss_560mv_100c"
STUDY_CELL = "INVx1"
STUDY_ARC = "A-Y"


@pytest.mark.ngspice
def test_policy_holds_a_whole_arc_against_the_fine_step(catalogue, tmp_path):
    """Every table entry of one whole arc within max(0.2 ps, 0.2%) of a run at a 0.1 ps largest step.

    INVx1 A-Y at ss_560mv_100c has output edges from about 10 ps to 800 ps under inputs of 5 to 320 ps, so
    both a fast input into a heavy load and a slow input into a light one are judged. Of the six arcs of the
    study it is where the chosen policy comes closest to the bound, and the policy at 31fd649, the first
    trial and a step of slew/50 all miss on it. It costs under two CPU minutes, most of it the fine run.
    """
    kit_root = tmp_path / "kit"
    kit.build_kit(catalogue, "R", [corner(STUDY_CORNER)], out_root=kit_root)
    started = time.process_time()
    candidate = stepstudy.run_candidate(
        catalogue, "current", STUDY_CORNER, STUDY_CELL, STUDY_ARC, kit_root=kit_root, root=tmp_path / "study"
    )
    fine, _ = stepstudy.fine_reference(
        ROOT / "cells.toml", "R", STUDY_CORNER, STUDY_CELL, STUDY_ARC, list(candidate["tables"]),
        kit_root=kit_root, root=tmp_path / "study",
    )
    compared = stepstudy.compare(candidate["tables"], fine)
    summary = (
        f"{STUDY_CELL} {STUDY_ARC} at {STUDY_CORNER}: {len(compared['entries'])} entries, "
        f"{candidate['ngspice_cpu_seconds']:.1f} s ngspice CPU under the policy, worst "
        f"{stepstudy.describe_worst(compared['worst'])}; test CPU {time.process_time() - started:.1f} s in Python"
    )
    print(summary)
    assert compared["passed"], summary
