import json

import pytest

from uvdrop.errors import UvdropError
from uvdrop.summary import budget_section, ci_steps, sample_report

LOG = """
== debian packages (0 s)
== python environment (4 s)
collected
== unit tests (64 s)
== sample characterisation (120 s)
== signoff sample.toml (400 s)
== pending (410 s)
== done (411 s)
"""


def test_ci_steps_take_the_time_to_the_next_marker(tmp_path):
    log = tmp_path / "ci.txt"
    log.write_text(LOG)
    steps, total = ci_steps(log)
    assert steps == [
        ("debian packages", 4),
        ("python environment", 60),
        ("unit tests", 56),
        ("sample characterisation", 280),
        ("signoff sample.toml", 10),
        ("pending", 1),
    ]
    assert total == 411


@pytest.mark.parametrize("text", ["", "== unit tests (3 s)\n", LOG.replace("== done (411 s)", "ci: failed")])
def test_unfinished_ci_log_fails(tmp_path, text):
    log = tmp_path / "ci.txt"
    log.write_text(text)
    with pytest.raises(UvdropError, match="not the log of a finished"):
        ci_steps(log)


def arc_result(folder, corner, arc, cpu, ngspice, worst):
    path = folder / "arcs" / corner / f"{arc}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    residual = {"worst_ps": worst, "worst_pct": 1.0, "centres": 4}
    data = {
        "corner": corner,
        "cell": "INVx1",
        "arc": arc,
        "job": arc,
        "index_1": [5, 10, 20],
        "index_2": [1, 2],
        "points": 12,
        "simulated_points": 24,
        "passes": 2,
        "cpu_seconds": cpu,
        "ngspice_cpu_seconds": ngspice,
        "residuals": {"cell_rise": residual, "cell_fall": {**residual, "worst_ps": worst / 2}},
    }
    path.write_text(json.dumps(data))
    return path


def sample_run(tmp_path):
    """Arc results, fragments and a signoff report of a made-up sample run, inside tmp_path."""
    first = arc_result(tmp_path, "tt_700mv_25c", "A-Y", 10.0, 9.0, 0.8)
    second = arc_result(tmp_path, "ff_770mv_0c", "A-Y", 30.0, 29.0, 0.4)
    listing = tmp_path / "sample.txt"
    listing.write_text(f"{first}\n{second}\n")
    for corner in ("tt_700mv_25c", "ff_770mv_0c"):
        fragment = tmp_path / "build/cells/R" / corner / "INVx1.lib"
        fragment.parent.mkdir(parents=True)
        fragment.write_text("x" * 2000)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "pass", "checks": {}}))
    return listing, report


def test_sample_report_sums_and_names_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    listing, report = sample_run(tmp_path)
    report.write_text(json.dumps({"verdict": "pass", "checks": {"arcs": {"status": "pass", "items": [{"status": "pass"}]}}}))
    log = tmp_path / "ci.txt"
    log.write_text(LOG)
    text = sample_report(listing, report, "make sample", "0123456789ab", log, "0123456789ab")
    assert "`make sample` at commit 0123456789ab" in text
    assert "| tt_700mv_25c | INVx1 | A-Y | 3 x 2 | 12 | 2 | 24 | 9.0 | 90.0% | 0.80 | 1.00 |" in text
    assert "All 2 arc jobs took 0.7 CPU minutes, of which ngspice took 95.0%" in text
    assert "| ff_770mv_0c | INVx1 | 2 |" in text
    assert "SIGNOFF PASS" in text
    assert "| total | 6.8 |" in text


def arc_table_widths(text):
    """The cells of the arc table's header, separator and first row."""
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("| Corner | Cell | Arc |"))
    return [line.count("|") - 1 for line in lines[start : start + 3]]


@pytest.mark.parametrize("earlier", [False, True])
def test_arc_table_separator_has_one_cell_a_column(tmp_path, monkeypatch, earlier):
    monkeypatch.chdir(tmp_path)
    listing, report = sample_run(tmp_path)
    extra = {"before": earlier_run(tmp_path, {"tt_700mv_25c": 45.0, "ff_770mv_0c": 75.0}), "before_run": "a run"} if earlier else {}
    widths = arc_table_widths(sample_report(listing, report, "make sample", "abc", **extra))
    assert widths == [11 + earlier] * 3


def test_sample_report_without_a_verdict_fails(tmp_path):
    listing = tmp_path / "sample.txt"
    listing.write_text(f"{arc_result(tmp_path, 'tt_700mv_25c', 'A-Y', 1.0, 1.0, 0.1)}\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {}}))
    with pytest.raises(UvdropError, match="has no verdict"):
        sample_report(listing, report, "make sample", "0123456789ab")


def test_sample_report_with_a_missing_fragment_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    listing = tmp_path / "sample.txt"
    listing.write_text(f"{arc_result(tmp_path, 'tt_700mv_25c', 'A-Y', 1.0, 1.0, 0.1)}\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "pass", "checks": {}}))
    with pytest.raises(UvdropError, match="missing fragment"):
        sample_report(listing, report, "make sample", "0123456789ab")


def test_sample_report_with_text_in_an_arc_result_fails(tmp_path):
    path = arc_result(tmp_path, "tt_700mv_25c", "A-Y", 1.0, 1.0, 0.1)
    data = json.loads(path.read_text())
    data["ngspice_cpu_seconds"] = "0.9"
    path.write_text(json.dumps(data))
    listing = tmp_path / "sample.txt"
    listing.write_text(f"{path}\n")
    with pytest.raises(UvdropError, match=f"arc result {path}: ngspice_cpu_seconds is '0.9', not a number"):
        sample_report(listing, tmp_path / "report.json", "make sample", "0123456789ab")


def test_sample_report_without_its_listing_fails(tmp_path):
    with pytest.raises(UvdropError, match="missing job list .*sample.txt"):
        sample_report(tmp_path / "sample.txt", tmp_path / "report.json", "make sample", "0123456789ab")


def test_sample_report_without_cpu_time_fails(tmp_path):
    listing = tmp_path / "sample.txt"
    listing.write_text(f"{arc_result(tmp_path, 'tt_700mv_25c', 'A-Y', 0.0, 0.0, 0.1)}\n")
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"verdict": "pass", "checks": {}}))
    with pytest.raises(UvdropError, match="record no CPU time"):
        sample_report(listing, report, "make sample", "0123456789ab")


def earlier_run(tmp_path, seconds):
    root = tmp_path / "before"
    for corner, ngspice in seconds.items():
        path = root / "R" / corner / "INVx1" / "A-Y.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps({"ngspice_cpu_seconds": ngspice}))
    return root


def test_earlier_run_gives_the_column_before(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    listing, report = sample_run(tmp_path)
    before = earlier_run(tmp_path, {"tt_700mv_25c": 45.0, "ff_770mv_0c": 75.0})
    text = sample_report(listing, report, "make sample", "abc", before=before, before_run="`make sample` at commit def")
    assert "| tt_700mv_25c | INVx1 | A-Y | 3 x 2 | 12 | 2 | 24 | 9.0 | 45.0 | 90.0% | 0.80 | 1.00 |" in text
    assert "| ff_770mv_0c | INVx1 | A-Y | 3 x 2 | 12 | 2 | 24 | 29.0 | 75.0 | 96.7% | 0.40 | 1.00 |" in text
    assert "The same arcs took 2.0 ngspice CPU minutes in `make sample` at commit def." in text


def test_earlier_run_without_an_arc_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    listing, report = sample_run(tmp_path)
    before = earlier_run(tmp_path, {"tt_700mv_25c": 45.0})
    with pytest.raises(UvdropError, match="missing arc result .*ff_770mv_0c"):
        sample_report(listing, report, "make sample", "abc", before=before, before_run="an earlier run")


def test_earlier_run_needs_its_name(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    listing, report = sample_run(tmp_path)
    before = earlier_run(tmp_path, {"tt_700mv_25c": 45.0, "ff_770mv_0c": 75.0})
    with pytest.raises(UvdropError, match="needs both"):
        sample_report(listing, report, "make sample", "abc", before=before)


def test_study_section_is_placed_without_its_own_generated_line(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    listing, report = sample_run(tmp_path)
    study = tmp_path / "step_study.md"
    study.write_text("<!-- Generated by `uvdrop step-study report` from the JSON of its runs; do not edit. -->\n\n"
                     "## Step policy study\n\nThe fastest policy that holds is bound4.\n")
    text = sample_report(listing, report, "make sample", "abc", study=study)
    assert text.count("<!-- Generated") == 1
    assert text.rstrip().endswith("## Step policy study\n\nThe fastest policy that holds is bound4.")


@pytest.mark.parametrize(
    "content, problem",
    [
        pytest.param(None, "missing step study section", id="missing"),
        pytest.param("## Step policy study\n", "not a section written by uvdrop step-study report", id="hand-written"),
        pytest.param("<!-- Generated by `uvdrop step-study report` x -->\n\nno heading\n", "no section heading", id="garbled"),
    ],
)
def test_study_section_that_is_not_the_studys_fails(tmp_path, monkeypatch, content, problem):
    monkeypatch.chdir(tmp_path)
    listing, report = sample_run(tmp_path)
    study = tmp_path / "step_study.md"
    if content is not None:
        study.write_text(content)
    with pytest.raises(UvdropError, match=problem):
        sample_report(listing, report, "make sample", "abc", study=study)


def budget_tree(tmp_path, walls=(30.0, 90.0), cold_wall=4499.0, warm_wall=119.0, ngspice=(95.0, 85.0)):
    paths = []
    for number, (cell, wall) in enumerate(zip(("INVx1", "FAx1"), walls)):
        path = tmp_path / "arcs" / "tt_700mv_25c" / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        data = {
            "cell": cell,
            "corner": "tt_700mv_25c",
            "job": "A-Y",
            "index_1": [5, 10, 20][: 2 + number],
            "index_2": [1, 2],
            "cpu_seconds": 100.0,
            "ngspice_cpu_seconds": ngspice[number],
            "wall_seconds": wall,
        }
        path.write_text(json.dumps(data))
        paths.append(str(path))
        fragment = tmp_path / "cells" / "tt_700mv_25c" / f"{cell}.lib"
        fragment.parent.mkdir(parents=True, exist_ok=True)
        fragment.write_text("x" * (1000 * (number + 1)))
    listing = tmp_path / "lib.txt"
    listing.write_text("\n".join(paths) + "\n")
    cold = tmp_path / "cold.time"
    cold.write_text(f"wall_seconds {cold_wall}\nuser_seconds 2000.5\nsystem_seconds 100\n")
    warm = tmp_path / "warm.time"
    warm.write_text(f"wall_seconds {warm_wall}\nuser_seconds 50\nsystem_seconds 5\n")
    return listing, cold, warm


def budget_text(tmp_path, **changes):
    listing, cold, warm = budget_tree(tmp_path, **changes)
    return "\n".join(budget_section(listing, cold, warm, cells_root=tmp_path / "cells"))


def test_budget_section_gives_the_figures_and_the_longest_job(tmp_path):
    text = budget_text(tmp_path)
    assert "| wall time, empty cache, 8 cores | 75.0 min | under 75 min | yes |" in text
    assert "| wall time, warm cache | 1.98 min | under 2 min | yes |" in text
    assert "| ngspice share of all the jobs' CPU | 90.0% | | |" in text
    assert "| least ngspice share of one job | 85.0% (FAx1 A-Y at tt_700mv_25c; 1 of 2 jobs below 90%) | at least 90% | no |" in text
    assert "| longest job | 1.5 min (FAx1 A-Y at tt_700mv_25c) | | |" in text
    # 2000 bytes on a smallest grid of 3 x 2 points gives at most 2000 * 625 / 6 bytes at the cap
    assert "| FAx1 | tt_700mv_25c | 0.00 | 3 x 2 | 3 x 2 | 0.21 | yes |" in text
    assert text.index("| FAx1 |") < text.index("| INVx1 |")


def test_budget_longest_job_and_least_share_in_the_other_order(tmp_path):
    text = budget_text(tmp_path, walls=(90.0, 30.0), ngspice=(85.0, 95.0))
    assert "| longest job | 1.5 min (INVx1 A-Y at tt_700mv_25c) | | |" in text
    assert "| least ngspice share of one job | 85.0% (INVx1 A-Y at tt_700mv_25c; 1 of 2 jobs below 90%) |" in text


def test_every_job_at_the_share_target_meets_it(tmp_path):
    text = budget_text(tmp_path, ngspice=(90.0, 91.0))
    assert "| least ngspice share of one job | 90.0% (INVx1 A-Y at tt_700mv_25c; 0 of 2 jobs below 90%) | at least 90% | yes |" in text


def test_budget_just_past_each_limit_is_not_met(tmp_path):
    text = budget_text(tmp_path, cold_wall=4500.0, warm_wall=120.0)
    assert "| wall time, empty cache, 8 cores | 75.0 min | under 75 min | no |" in text
    assert "| wall time, warm cache | 2.00 min | under 2 min | no |" in text


@pytest.mark.parametrize(
    "text, problem",
    [
        pytest.param("wall_seconds 10\nuser_seconds 5\n", "has no system_seconds", id="missing"),
        pytest.param("wall_seconds ten\nuser_seconds 5\nsystem_seconds 1\n", "'ten' is not a number", id="garbled"),
        pytest.param("Command exited with non-zero status 2\nwall_seconds 10\n", "is not one of", id="failed-make"),
    ],
)
def test_bad_build_time_fails(tmp_path, text, problem):
    listing, cold, warm = budget_tree(tmp_path)
    cold.write_text(text)
    with pytest.raises(UvdropError, match=problem):
        budget_section(listing, cold, warm, cells_root=tmp_path / "cells")


def test_fragment_whose_bound_at_the_cap_passes_8_mb_is_not_met(tmp_path):
    listing, cold, warm = budget_tree(tmp_path)
    # INVx1's smallest grid is 2 x 2, so 51.3 kB gives 51,300 * 625 / 4 = 8.02 MB at the cap and 51.1 kB 7.98 MB
    fragment = tmp_path / "cells" / "tt_700mv_25c" / "INVx1.lib"
    fragment.write_text("x" * 51300)
    text = "\n".join(budget_section(listing, cold, warm, cells_root=tmp_path / "cells"))
    assert "| INVx1 | tt_700mv_25c | 0.05 | 2 x 2 | 2 x 2 | 8.02 | no |" in text
    fragment.write_text("x" * 51100)
    text = "\n".join(budget_section(listing, cold, warm, cells_root=tmp_path / "cells"))
    assert "| INVx1 | tt_700mv_25c | 0.05 | 2 x 2 | 2 x 2 | 7.98 | yes |" in text


def test_budget_without_a_fragment_fails(tmp_path):
    listing, cold, warm = budget_tree(tmp_path)
    (tmp_path / "cells" / "tt_700mv_25c" / "FAx1.lib").unlink()
    with pytest.raises(UvdropError, match="missing fragment"):
        budget_section(listing, cold, warm, cells_root=tmp_path / "cells")
