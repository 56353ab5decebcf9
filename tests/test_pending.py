from pathlib import Path

import pytest

from uvdrop import cli
from uvdrop.errors import UvdropError
from uvdrop.pending import accuracy_rows, check, rows


@pytest.mark.parametrize(
    "key",
    [
        "sample:arcs",
        "sample:arcs:INVx1_ASAP7_75t_R/tt_700mv_25c/delay/A-Y/rise",
        "droop_r:reference:tt_700mv_25c",
        "uvdrop:ecsm:INVx1",
        "uvdrop:dcalc",
        "uvdrop:paths:parity",
        "uvdrop:psij:bound",
    ],
)
def test_accuracy_rows_are_found(key):
    assert accuracy_rows(rows(f"{key}  missed by 6%\n")) == [(key, "missed by 6%")]


@pytest.mark.parametrize(
    "key",
    [
        "droop_r:liberty:FAx1_ASAP7_75t_R/*/present",
        "uvdrop:unbuilt:check/ecsm-playback",
        "uvdrop:unbuilt:psij/model",
        "sample:arcsx",
        "uvdrop:ecsmx:INVx1",
        "sample:logic",
    ],
)
def test_rows_of_other_checks_pass(key):
    assert accuracy_rows(rows(f"{key}  not built yet\n")) == []


@pytest.mark.parametrize("line", ["uvdrop:unbuilt:flavour/L", "no-key-here  a reason", "  indented:key  reason"])
def test_garbled_row_fails(line):
    with pytest.raises(UvdropError, match="not a row"):
        rows(line + "\n")


def test_check_fails_on_an_accuracy_row_and_on_a_missing_list(tmp_path):
    path = tmp_path / "pending"
    path.write_text("uvdrop:unbuilt:internal-power  not built yet\nsample:arcs:X  6% off\n")
    with pytest.raises(UvdropError, match="sample:arcs:X"):
        check(path)
    with pytest.raises(UvdropError, match="missing pending list"):
        check(tmp_path / "absent")


def test_project_pending_list_has_no_accuracy_row():
    assert check(Path(__file__).resolve().parent.parent / "signoff" / "pending")


def test_pending_command_exit_status(tmp_path, capsys):
    good = tmp_path / "good"
    good.write_text("uvdrop:unbuilt:internal-power  not built yet\n")
    assert cli.main(["pending", str(good)]) == 0
    assert "uvdrop:unbuilt:internal-power" in capsys.readouterr().out
    bad = tmp_path / "bad"
    bad.write_text("uvdrop:dcalc  3% off\n")
    assert cli.main(["pending", str(bad)]) == 1
