from pathlib import Path

import pytest

from uvdrop import cli
from uvdrop.errors import UvdropError
from uvdrop.pending import accuracy_rows, case_parts, check, listed_cases, missing_no_more, rows

CASE = "uvdrop:dcalc:tt_700mv_25c/INVx1/A-Y/XNOR2xp5/A-Y-B"
MEASURED = "delay 12.4% (3.1 ps) late: OpenSTA loads INVx1 with the pin's capacitance over the whole swing"


@pytest.mark.parametrize(
    "key",
    [
        "sample:arcs",
        "sample:arcs:INVx1_ASAP7_75t_R/tt_700mv_25c/delay/A-Y/rise",
        "droop_r:reference:tt_700mv_25c",
        "uvdrop:ecsm:INVx1",
        "uvdrop:ecsm:tt_700mv_25c/INVx1/A-Y/INVx8",
        "uvdrop:ecsm:tt_700mv_25c/INVx1/A-Y/INVx8/A-Y/INVx1",
        "uvdrop:ecsm:tt_700mv_25c/INVx1/*/INVx8/A-Y",
        "uvdrop:ecsm:nokit/INVx1/A-Y/INVx8/A-Y",
        "uvdrop:dcalc",
        "uvdrop:dcalc:*",
        "uvdrop:dcalc:tt_700mv_25c",
        "uvdrop:dcalc:tt_700mv_25c/INVx1/A-Y/XNOR2xp5",
        "uvdrop:dcalc:tt_700mv_25c/INVx1/A-Y/XNOR2xp5/*",
        "uvdrop:dcalc:tt_700mv_25c/*/A-Y/XNOR2xp5/A-Y-B",
        "uvdrop:dcalc:nokit/INVx1/A-Y/XNOR2xp5/A-Y-B",
        "uvdrop:dcalc:tt_700mv_25c/INVx1/A-Y/XNOR2xp5/A-Y-B/INVx1/INVx2",
        "uvdrop:dcalc:tt_700mv_25c//A-Y/XNOR2xp5/A-Y-B",
        "uvdrop:paths:parity",
        "uvdrop:psij:bound",
        "psij:spec:chain_rise_bound",
        "psij:spec:chain_fall_bound",
        "psij:spec",
        "psij:*",
        "psij-fast:spec:chain_small_signal",
        "*:spec:chain_rise_bound",
        "uvdrop:unbuilt:check/dcalc",
        "uvdrop:unbuilt:check/ecsm-playback",
        "uvdrop:unmet:dcalc",
        "droop_r:unbuilt:check/report_dcalc",
    ],
)
def test_rows_that_excuse_an_accuracy_check_are_found(key):
    assert accuracy_rows(rows(f"{key}  {MEASURED}\n")) == [(key, MEASURED)]


@pytest.mark.parametrize(
    "key",
    [
        CASE,
        CASE + "/INVx2",
        "uvdrop:dcalc:ss_560mv_100c/FAx1/CON-SN-nA_nB_CI/INVx1/A-Y",
        "uvdrop:dcalc:ff_700mv_0c/INVx1/A-Y/port/load/INVx8",
        "uvdrop:dcalc:ss_560mv_100c/XNOR2xp5/A-Y-nB/INVx1/A-Y/fo4",
    ],
)
def test_a_named_report_dcalc_case_with_its_error_stands(key):
    assert accuracy_rows(rows(f"{key}  {MEASURED}\n")) == []
    assert len(case_parts(key)) == len(key.split(":")[2].split("/"))


@pytest.mark.parametrize("key", ["uvdrop:ecsm:ss_560mv_100c/INVx1/A-Y/INVx1/A-Y", "uvdrop:ecsm:tt_700mv_25c/XNOR2xp5/A-Y-B/XNOR2xp5/B-Y-nA"])
def test_a_named_ecsm_playback_case_with_its_error_stands(key):
    assert accuracy_rows(rows(f"{key}  {MEASURED}\n")) == []
    assert len(case_parts(key)) == len(key.split(":")[2].split("/"))


@pytest.mark.parametrize(
    "reason",
    [
        "the delay is late: OpenSTA loads INVx1 with one capacitance",
        "12.4% late, not a CI gate yet",
        "late by 3.1 ps and not yet a gate",
    ],
)
def test_a_case_without_its_measured_error_or_standing_for_the_gate_fails(reason):
    assert accuracy_rows(rows(f"{CASE}  {reason}\n")) == [(CASE, reason)]


@pytest.mark.parametrize("reason", ["not a CI gate yet: the check is built", "Not yet a gate, see the report"])
def test_a_row_that_stands_for_a_gate_in_its_reason_fails(reason):
    key = "uvdrop:unbuilt:check/views"
    assert accuracy_rows(rows(f"{key}  {reason}\n")) == [(key, reason)]


@pytest.mark.parametrize(
    "key",
    [
        "droop_r:liberty:FAx1_ASAP7_75t_R/*/present",
        "uvdrop:unbuilt:check/paths",
        "uvdrop:unbuilt:psij/model",
        "sample:arcsx",
        "uvdrop:ecsmx:INVx1",
        "uvdrop:dcalcx:tt_700mv_25c",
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
    path.write_text(f"uvdrop:unbuilt:internal-power  not built yet\n{CASE}  {MEASURED}\nsample:arcs:X  6% off\n")
    with pytest.raises(UvdropError, match=r"may stand: sample:arcs:X$"):
        check(path)
    with pytest.raises(UvdropError, match="missing pending list"):
        check(tmp_path / "absent")


def test_project_pending_list_has_no_accuracy_row():
    assert check(Path(__file__).resolve().parent.parent / "signoff" / "pending")


def test_pending_command_exit_status(tmp_path, capsys):
    good = tmp_path / "good"
    good.write_text(f"uvdrop:unbuilt:internal-power  not built yet\n{CASE}  {MEASURED}\n")
    assert cli.main(["pending", str(good)]) == 0
    printed = capsys.readouterr().out
    assert "uvdrop:unbuilt:internal-power" in printed and CASE in printed
    bad = tmp_path / "bad"
    bad.write_text("uvdrop:dcalc  3% off\n")
    assert cli.main(["pending", str(bad)]) == 1


def test_listed_cases_take_one_check_at_one_corner_and_need_the_measured_error(tmp_path):
    path = tmp_path / "pending"
    path.write_text(
        f"{CASE}  {MEASURED}\n"
        "uvdrop:dcalc:ss_560mv_100c/INVx1/A-Y/INVx8/A-Y  delay 4.3 ps (12.1%) late\n"
        "uvdrop:ecsm:tt_700mv_25c/INVx1/A-Y/INVx1/A-Y  slew 2.9 ps (7.9%) fast\n"
        "uvdrop:unbuilt:internal-power  not built yet\n"
    )
    assert listed_cases(path, "uvdrop:dcalc:", "tt_700mv_25c") == {CASE: MEASURED}
    path.write_text(f"{CASE}  late by some amount\n")
    with pytest.raises(UvdropError, match="without its measured error"):
        listed_cases(path, "uvdrop:dcalc:", "tt_700mv_25c")
    with pytest.raises(UvdropError, match="missing pending list"):
        listed_cases(tmp_path / "absent", "uvdrop:dcalc:", "tt_700mv_25c")


@pytest.mark.parametrize("stale, said", [([], ""), ([CASE], f"p lists {CASE}, which no longer misses; remove that row")])
def test_rows_that_miss_no_more_are_named(stale, said):
    assert missing_no_more({"pending": "p", "listed_rows_missing_no_more": stale}) == said


@pytest.mark.parametrize("key", ["psij:lock", "psij:liberty", "droop_r:spec:chain_rise_bound"])
def test_rows_of_the_jitter_configuration_that_are_not_its_spec_stand(key):
    assert accuracy_rows(rows(f"{key}  tool: seen this way\n")) == []
