import json

import pytest

from uvdrop.errors import UvdropError
from uvdrop.summary import ci_steps, sample_report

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
