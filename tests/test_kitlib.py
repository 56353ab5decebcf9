import re
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT, snapshot
from uvdrop import kit, kitlib
from uvdrop.cli import main
from uvdrop.library import cell_text
from uvdrop.make import library_path

CATALOGUE = str(ROOT / "cells.toml")
CELL_LINE = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", re.MULTILINE)


def merged(catalogue, root, corner):
    kitlib.merge_kit_library(catalogue, "R", [corner], root)
    return Path(library_path(root, "R", corner)).read_text()


@pytest.fixture(scope="module")
def nominal(catalogue, tmp_path_factory):
    return merged(catalogue, tmp_path_factory.mktemp("kitlib"), "tt_700mv_25c")


def test_merged_library_holds_the_catalogue_cells_under_the_kit_header(catalogue, nominal):
    header_path = kit.kit_liberty("INVBUF", "R", "TT")
    header = kitlib.header_text(kit.read_liberty_text(header_path), header_path)
    first, rest = nominal.split("\n", 1)

    assert first.startswith("/* uvdrop kit-library --flavour R --corner tt_700mv_25c")
    assert "the kit's own tables" in first and "merged for comparison" in first
    assert rest.startswith(header)
    assert CELL_LINE.findall(nominal) == [cell.full_name for cell in catalogue.cells.values()]
    assert len(catalogue.cells) == 9
    assert nominal.endswith("\n}\n")
    assert kit.liberty_header(nominal) == kit.liberty_header(kit.read_liberty_text(header_path))


def test_merged_cells_are_the_kit_cell_groups_unchanged(catalogue, nominal):
    for cell in catalogue.cells.values():
        path = kit.kit_liberty(cell.kit_liberty, "R", "TT")
        group = cell_text(kit.read_liberty_text(path), cell.full_name, path).lstrip("\r\n")
        assert cell_text(nominal, cell.full_name, "merged").lstrip("\r\n") == group


def test_fast_corner_takes_the_templates_that_the_invbuf_header_lacks(catalogue, tmp_path):
    text = merged(catalogue, tmp_path, "ff_770mv_0c")
    invbuf, simple = (kit.kit_liberty(family, "R", "FF") for family in ("INVBUF", "SIMPLE"))
    header, own = (kitlib.templates(kitlib.header_text(kit.read_liberty_text(path), path), path) for path in (invbuf, simple))
    declared = kitlib.templates(kitlib.header_text(text, "merged"), "merged")

    assert "delay_template_7x7" not in header
    assert declared["delay_template_7x7"] == own["delay_template_7x7"]
    for cell in catalogue.cells.values():
        assert kitlib.used_templates(cell_text(text, cell.full_name, "merged")) <= set(declared)


def test_opensta_reads_the_fast_corner_without_a_template_warning(catalogue, tmp_path):
    merged(catalogue, tmp_path, "ff_770mv_0c")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library_path(tmp_path, 'R', 'ff_770mv_0c')}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr

    assert result.returncode == 0, output
    assert "cells 9" in output
    # the kit's FAx1 times SN from CON, and OpenSTA warns 1212 on each such group
    complaints = [line for line in output.splitlines() if re.search(r"Warning|Error", line) and "Warning 1212" not in line]
    assert complaints == []


def fails_cleanly(capsys, folder, argv, problem):
    before = snapshot(folder)
    assert main(argv) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("uvdrop kit-library: error: ")
    assert problem in lines[0]
    assert captured.out == ""
    assert snapshot(folder) == before


def test_corner_without_kit_tables_fails_and_writes_nothing(capsys, tmp_path):
    out = str(tmp_path / "kitlib")
    argv = ["--catalogue", CATALOGUE, "kit-library", "--corner", "tt_700mv_25c", "--corner", "tt_665mv_25c", "--out", out]
    fails_cleanly(capsys, tmp_path, argv, "the kit ships no tables at tt_665mv_25c")


def test_missing_kit_file_fails_and_writes_nothing(capsys, tmp_path, monkeypatch):
    (tmp_path / "flow" / "platforms" / "asap7").mkdir(parents=True)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    argv = ["--catalogue", CATALOGUE, "kit-library", "--corner", "tt_700mv_25c", "--out", str(tmp_path / "kitlib")]
    fails_cleanly(capsys, tmp_path, argv, "missing kit file: no Liberty asap7sc7p5t_INVBUF_RVT_TT_nldm_*.lib*")


def test_missing_cell_fails_and_writes_nothing(capsys, tmp_path):
    argv = ["--catalogue", str(CASES / "kit_library_wrong_family.toml"), "kit-library", "--corner", "tt_700mv_25c",
            "--out", str(tmp_path / "kitlib")]
    fails_cleanly(capsys, tmp_path, argv, "holds no cell XNOR2xp5_ASAP7_75t_R")
