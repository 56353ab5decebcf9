import gzip
import subprocess
import sys

import pytest

from conftest import CASES, CORNER, ROOT, snapshot, write_description
from uvdrop.cli import main
from uvdrop.kit import cell_lef

CATALOGUE = str(ROOT / "cells.toml")
UNPARSEABLE = str(CASES / "unparseable_function.toml")

STEPS = {
    "kit": ["kit", "--corner", "{corner}"],
    "jobs": ["jobs", "--cell", "{cell}", "--corner", "{corner}", "--out", "build/make/sample.mk", "--library-root", "build/lib"],
    "characterise": ["characterise", "--corner", "{corner}", "--cell", "{cell}", "--arc", "A-Y"],
    "pins": ["pins", "--corner", "{corner}", "--cell", "{cell}"],
    "liberty": ["liberty", "--corner", "{corner}", "--cell", "{cell}"],
    "merge": ["merge", "--corner", "{corner}", "--cell", "{cell}"],
}


def arguments(step, corner=CORNER, cell="INVx1"):
    return [field.format(corner=corner, cell=cell) for field in STEPS[step]]


@pytest.fixture
def workspace(tmp_path, monkeypatch):
    """A working folder holding results of an earlier run, which a failed command must leave alone."""
    monkeypatch.chdir(tmp_path)
    write_description(tmp_path / "build" / "kit")
    for path, text in (
        (f"build/arcs/R/{CORNER}/INVx1/A-Y.json", '{"cell": "INVx1", "arc": "A-Y"}\n'),
        (f"build/cells/R/{CORNER}/INVx1.lib", "library (earlier) {\n}\n"),
        (f"build/lib/R/{CORNER}/asap7sc7p5t_R_{CORNER}.lib", "library (earlier) {\n}\n"),
        ("build/make/sample.mk", "LIBRARIES :=\n"),
    ):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    return tmp_path


def fails_cleanly(capsys, workspace, argv, step, problem):
    before = snapshot(workspace)
    assert main(argv) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith(f"uvdrop {step}: error: ")
    assert problem in lines[0]
    assert captured.out == ""
    assert snapshot(workspace) == before


@pytest.mark.parametrize("step", list(STEPS))
def test_corner_nokit(capsys, workspace, step):
    argv = ["--catalogue", CATALOGUE] + arguments(step, corner="nokit")
    fails_cleanly(capsys, workspace, argv, step, "unknown corner 'nokit'")


@pytest.mark.parametrize("step", ["jobs", "characterise", "pins", "liberty", "merge"])
def test_unknown_cell(capsys, workspace, step):
    argv = ["--catalogue", CATALOGUE] + arguments(step, cell="nokit")
    fails_cleanly(capsys, workspace, argv, step, "unknown cell 'nokit'")


def test_unknown_cell_in_arcs(capsys, workspace):
    fails_cleanly(capsys, workspace, ["--catalogue", CATALOGUE, "arcs", "--cell", "nokit"], "arcs", "unknown cell 'nokit'")


@pytest.mark.parametrize("step", list(STEPS))
def test_unparseable_function(capsys, workspace, step):
    argv = ["--catalogue", UNPARSEABLE] + arguments(step)
    fails_cleanly(capsys, workspace, argv, step, "cell INVx1: cannot parse function '!(A': missing ')'")


def test_missing_catalogue(capsys, workspace):
    argv = ["--catalogue", str(workspace / "absent.toml"), "arcs"]
    fails_cleanly(capsys, workspace, argv, "arcs", "absent.toml not found")


def test_missing_kit(capsys, workspace, monkeypatch):
    (workspace / "pdk").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(workspace / "pdk"))
    argv = ["--catalogue", CATALOGUE] + arguments("kit")
    fails_cleanly(capsys, workspace, argv, "kit", "ASAP7 is not installed under $PDK_ROOT")


def test_garbled_kit_liberty_header(capsys, workspace, monkeypatch):
    # a platform tree with the kit's own LEF and a header that lacks time_unit
    real_lef = cell_lef("R")
    platform = workspace / "flow" / "platforms" / "asap7"
    (platform / "lef").mkdir(parents=True)
    (platform / "lef" / real_lef.name).symlink_to(real_lef)
    (platform / "lib" / "NLDM").mkdir(parents=True)
    for family in ("INVBUF", "SIMPLE", "AO"):
        with gzip.open(platform / "lib" / "NLDM" / f"asap7sc7p5t_{family}_RVT_TT_nldm_220122.lib.gz", "wt") as handle:
            handle.write((CASES / "header_missing_attribute.lib").read_text())
    monkeypatch.setenv("FLOW_HOME", str(workspace / "flow"))

    argv = ["--catalogue", CATALOGUE] + arguments("kit")
    fails_cleanly(capsys, workspace, argv, "kit", "garbled Liberty header")


def test_command_exit_status(workspace):
    result = subprocess.run(
        [sys.executable, "-m", "uvdrop.cli", "--catalogue", CATALOGUE, "liberty", "--corner", "nokit", "--cell", "INVx1"],
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 1
    assert result.stderr.strip() == (
        "uvdrop liberty: error: unknown corner 'nokit' (known: tt_700mv_25c, tt_665mv_25c, tt_630mv_25c, "
        "ss_630mv_100c, ss_595mv_100c, ss_560mv_100c, ff_770mv_0c, ff_735mv_0c, ff_700mv_0c)"
    )


def test_arcs_lists_the_groups(capsys):
    assert main(["--catalogue", CATALOGUE, "arcs", "--cell", "XNOR2xp5", "--groups"]) == 0
    out = capsys.readouterr().out
    assert "XNOR2xp5 A-Y-B positive_unate when='B' sdf_cond='B'" in out
    assert "  group A to Y negative_unate when '!B'" in out
    assert "unconditional" not in out


def test_progress_without_its_job_list(capsys, workspace):
    argv = ["progress", "--jobs", "build/make/sample.txt", "--corner", CORNER, "--cell", "INVx1", "--arc", "A-Y"]
    fails_cleanly(capsys, workspace, argv, "progress", "missing job list build/make/sample.txt")


def test_progress_with_text_in_the_arc_result(capsys, workspace):
    (workspace / "build/make/sample.txt").write_text(f"build/arcs/R/{CORNER}/INVx1/A-Y.json\n")
    (workspace / f"build/arcs/R/{CORNER}/INVx1/A-Y.json").write_text(
        '{"points": 49, "simulated_points": 98, "wall_seconds": "1.5"}\n'
    )
    argv = ["progress", "--jobs", "build/make/sample.txt", "--corner", CORNER, "--cell", "INVx1", "--arc", "A-Y"]
    fails_cleanly(capsys, workspace, argv, "progress", f"A-Y.json: wall_seconds is '1.5', not a number")


def test_kit_of_another_flavour_names_the_catalogue_suffix(capsys, workspace):
    argv = ["--catalogue", CATALOGUE, "kit", "--flavour", "L", "--corner", CORNER]
    fails_cleanly(capsys, workspace, argv, "kit", "carry the R suffix (_ASAP7_75t_R), not that of flavour L")


def test_kit_suffix_must_end_in_the_whole_flavour(capsys, workspace):
    # _SL ends in L, so the check must take the whole last part of the suffix
    catalogue = workspace / "cells_sl.toml"
    catalogue.write_text((ROOT / "cells.toml").read_text().replace('suffix = "_ASAP7_75t_R"', 'suffix = "_ASAP7_75t_SL"'))
    argv = ["--catalogue", str(catalogue), "kit", "--flavour", "L", "--corner", CORNER]
    fails_cleanly(capsys, workspace, argv, "kit", "carry the SL suffix (_ASAP7_75t_SL), not that of flavour L")


def test_kit_catalogue_without_a_suffix(capsys, workspace):
    catalogue = workspace / "cells_bare.toml"
    catalogue.write_text((ROOT / "cells.toml").read_text().replace('suffix = "_ASAP7_75t_R"', ""))
    argv = ["--catalogue", str(catalogue), "kit", "--flavour", "R", "--corner", CORNER]
    fails_cleanly(capsys, workspace, argv, "kit", "carry no flavour suffix, not that of flavour R")
