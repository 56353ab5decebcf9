import pytest

from conftest import CASES, ROOT
from uvdrop.cells import Catalogue
from uvdrop.errors import UvdropError

OMIT_XNOR = """
[omit."XNOR2xp5/ss_560mv_100c"]
error = "largest residual +3.100 ps (+4.20%) in cell_fall"
run = "uvdrop characterise --corner ss_560mv_100c --cell XNOR2xp5 --arc A-Y-B"
"""


def catalogue_with(tmp_path, text, base=CASES / "sample_cells.toml"):
    path = tmp_path / "cells.toml"
    path.write_text(base.read_text() + text)
    return path


def test_catalogue_holds_the_nine_cells(catalogue):
    assert list(catalogue.cells) == [
        "INVx1", "INVx2", "INVx4", "INVx8", "BUFx4f", "AOI221xp5", "XNOR2xp5", "MAJx2", "FAx1",
    ]
    # left out at ss_560mv_100c for their ECSM playback misses
    assert [(omission.cell, omission.corner, omission.arc) for omission in catalogue.omissions] == [
        (cell, "ss_560mv_100c", "*") for cell in ("AOI221xp5", "INVx2", "INVx4", "INVx8")
    ]
    assert all("of the bound" in omission.error and "make check-lib at commit" in omission.run for omission in catalogue.omissions)


def test_cell_pins_and_names(catalogue):
    cell = catalogue.cell("AOI221xp5")
    assert cell.full_name == "AOI221xp5_ASAP7_75t_R"
    assert cell.inputs == ["B1", "B2", "C", "A1", "A2"]
    assert cell.outputs == ["Y"]
    assert cell.area == pytest.approx(0.10206)
    assert catalogue.cell("AOI221xp5_ASAP7_75t_R") is cell


def test_output_values_follow_the_function(catalogue):
    cell = catalogue.cell("FAx1")
    assert cell.output_values({"A": 1, "B": 1, "CI": 0}) == {"CON": 0, "SN": 1}
    assert cell.output_values({"A": 1, "B": 1, "CI": 1}) == {"CON": 0, "SN": 0}
    assert cell.output_values({"A": 0, "B": 0, "CI": 0}) == {"CON": 1, "SN": 1}


def test_unknown_cell_raises(catalogue):
    with pytest.raises(UvdropError, match="unknown cell 'nokit'"):
        catalogue.cell("nokit")


def test_unparseable_function_names_the_cell():
    with pytest.raises(UvdropError, match=r"cell INVx1: cannot parse function '!\(A': missing '\)'"):
        Catalogue(CASES / "unparseable_function.toml")


def test_missing_catalogue_raises(tmp_path):
    with pytest.raises(UvdropError, match="not found"):
        Catalogue(tmp_path / "cells.toml")


def test_garbled_catalogue_raises(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text((ROOT / "cells.toml").read_text().replace('kit_liberty = "INVBUF"', 'kit_liberty = "INVBUF', 1))
    with pytest.raises(UvdropError, match="cells.toml"):
        Catalogue(path)


def test_cell_without_area_raises(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text((CASES / "sample_cells.toml").read_text().replace("area = 0.04374\n", ""))
    with pytest.raises(UvdropError, match="cell INVx1 has no 'area'"):
        Catalogue(path)


def test_function_naming_a_pin_not_on_the_cell_raises(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text((CASES / "sample_cells.toml").read_text().replace('Y = "!(A ^ B)"', 'Y = "!(A ^ C)"'))
    with pytest.raises(UvdropError, match="cell XNOR2xp5: function of Y names pins not on the cell"):
        Catalogue(path)


STAGE = 'stages = { SN = "!((A & B & CI) | ((A | B | CI) & CON))" }'


@pytest.mark.parametrize(
    "stage, problem",
    [
        pytest.param('stages = { SN = "!((A & B & CI) | ((A | B | CI) & !CON))" }', "differs from its function at A=0 B=0 CI=1", id="inverted-carry"),
        pytest.param('stages = { SN = "!((A & B & CI) | ((A | B | X) & CON))" }', "names pins that are not other pins", id="unknown-pin"),
        pytest.param('stages = { SN = "!((A & B & CI) | ((A | B | CI) & SN))" }', "names pins that are not other pins", id="reads-itself"),
        pytest.param('stages = { A = "CON" }', "A is not an output", id="input"),
    ],
)
def test_stage_that_is_not_the_cells_function_raises(tmp_path, stage, problem):
    text = (ROOT / "cells.toml").read_text()
    assert STAGE in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(STAGE, stage))
    with pytest.raises(UvdropError, match=f"cell FAx1: stage of .*{problem}"):
        Catalogue(path)


def test_omitted_cell_is_not_written_at_that_corner(tmp_path):
    catalogue = Catalogue(catalogue_with(tmp_path, OMIT_XNOR))
    assert [cell.name for cell in catalogue.written_cells("ss_560mv_100c")] == ["INVx1"]
    assert [cell.name for cell in catalogue.written_cells("tt_630mv_25c")] == ["INVx1", "XNOR2xp5"]
    assert catalogue.omitted("XNOR2xp5", "ss_560mv_100c", "A-Y-nB")


def test_omitted_arc_leaves_the_cell_written(tmp_path):
    text = OMIT_XNOR.replace("XNOR2xp5/ss_560mv_100c", "XNOR2xp5/ss_560mv_100c/A-Y-B")
    catalogue = Catalogue(catalogue_with(tmp_path, text))
    assert [cell.name for cell in catalogue.written_cells("ss_560mv_100c")] == ["INVx1", "XNOR2xp5"]
    assert catalogue.omitted("XNOR2xp5", "ss_560mv_100c", "A-Y-B")
    assert not catalogue.omitted("XNOR2xp5", "ss_560mv_100c", "A-Y-nB")
    assert not catalogue.omitted("XNOR2xp5", "tt_630mv_25c", "A-Y-B")


@pytest.mark.parametrize(
    "text, problem",
    [
        (OMIT_XNOR.replace("XNOR2xp5/", "nokit/"), "unknown cell 'nokit'"),
        (OMIT_XNOR.replace("ss_560mv_100c", "nokit"), "unknown corner 'nokit'"),
        (OMIT_XNOR.replace("XNOR2xp5/ss_560mv_100c", "XNOR2xp5"), "is not CELL/CORNER"),
        (OMIT_XNOR.replace('error = "largest residual +3.100 ps (+4.20%) in cell_fall"', 'error = " "'), "has no error"),
        (OMIT_XNOR.split("run =")[0], "has no run"),
    ],
)
def test_bad_omission_raises(tmp_path, text, problem):
    with pytest.raises(UvdropError, match=problem):
        Catalogue(catalogue_with(tmp_path, text))
