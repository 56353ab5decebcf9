import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES, CORNER, ROOT, snapshot
from test_dcalc import made_up_tree
from uvdrop import cli, sdf
from uvdrop.dcalc import top_module
from uvdrop.errors import UvdropError
from uvdrop.make import library_path

GATES = CASES / "parity_tree_gates.v"
CARRY_LIBRARY = CASES / "carry_library.lib"
CATALOGUE = ["--catalogue", str(ROOT / "cells.toml")]
# seven XNOR2xp5 with a conditional group for each input and state, and two INVx1
GATE_CELL_ARCS = 7 * 4 + 2
INVERTER = """module inverter (a, y);
  input a;
  output y;
  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));
endmodule
"""
ADDER = """module adder (a, b, ci, con, sn);
  input a, b, ci;
  output con, sn;
  FAx1_ASAP7_75t_R u1 (.A(a), .B(b), .CI(ci), .CON(con), .SN(sn));
endmodule
"""
# made-up CON to SN delays for IOPATHs added to the SDF, one for each edge of SN
CARRY_IOPATHS = """    (IOPATH CON SN (1.5::2.5) (3.5::4.5))
"""


@pytest.fixture
def sample(tmp_path, sample_catalogue):
    """A library of INVx1 and XNOR2xp5 that the project's writer makes from made-up tables."""
    return made_up_tree(tmp_path / "tree", sample_catalogue)


def check(tmp_path, root, netlist=GATES, corner=CORNER):
    return sdf.check_corner("R", corner, netlist, root, tmp_path / "out", tmp_path / "run")


def written(tmp_path, library, netlist):
    """The first run's report and the SDF it wrote, in a folder of the test's own."""
    folder = tmp_path / "first"
    path = folder / "design.sdf"
    report = sdf.timed(library, netlist, top_module(netlist, "netlist"), path, sdf.WRITE, folder / sdf.WRITE)
    return report, path


def read_back(tmp_path, library, netlist, path):
    return sdf.timed(library, netlist, top_module(netlist, "netlist"), path, sdf.READ, tmp_path / "second")


def carry_root(tmp_path):
    root = tmp_path / "carry"
    target = Path(library_path(root, "R", CORNER))
    target.parent.mkdir(parents=True)
    shutil.copy(CARRY_LIBRARY, target)
    netlist = tmp_path / "adder.v"
    netlist.write_text(ADDER)
    return root, target, netlist


# round trip

def test_parity_tree_of_the_sample_cells_reads_back_with_every_arc_annotated(tmp_path, sample):
    out, data = check(tmp_path, sample.lib)
    print(sdf.describe(out, data))
    assert data["passed"] and data["problems"] == []
    assert data["cell_arcs"] == {"total": GATE_CELL_ARCS, "annotated": GATE_CELL_ARCS, "unannotated": 0}
    assert len(data["arrivals"]) == 8 and all(row["holds"] for row in data["arrivals"])
    assert {(row["port"], row["delay"], row["edge"]) for row in data["arrivals"]} == {
        (port, delay, edge) for port in ("parity", "low") for delay in ("max", "min") for edge in ("rise", "fall")
    }
    assert data["sdf"] == str(tmp_path / "out" / CORNER / "parity_tree.sdf")
    text = Path(data["sdf"]).read_text()
    assert text.count("(IOPATH") == GATE_CELL_ARCS and "(DATE" not in text
    assert json.loads(out.read_text()) == data
    assert not list((tmp_path / "run").glob(f"R-{CORNER}-sdf-*"))


def test_arrival_through_one_inverter_is_its_table_by_hand(tmp_path, sample):
    netlist = tmp_path / "inverter.v"
    netlist.write_text(INVERTER)
    _, data = check(tmp_path, sample.lib, netlist)
    # test_liberty.py's made-up INVx1: rise 3.217 + 0.31337 slew + 4.1234 load, and fall 1.25 ps less, at
    # the 20 ps input transition and the 2 fF load of the timed designs
    rise = 3.217 + 0.31337 * 20.0 + 4.1234 * 2.0
    by_hand = {"rise": rise, "fall": rise - 1.25}
    assert len(data["arrivals"]) == 4
    for row in data["arrivals"]:
        assert row["without_ps"] == pytest.approx(by_hand[row["edge"]], abs=1e-4)
        assert row["with_ps"] == pytest.approx(by_hand[row["edge"]], abs=1e-4)


def test_netlist_path_takes_the_corner(tmp_path, sample):
    folder = tmp_path / "mapped" / CORNER
    folder.mkdir(parents=True)
    shutil.copy(GATES, folder / "parity_tree.v")
    _, data = check(tmp_path, sample.lib, tmp_path / "mapped" / "{corner}" / "parity_tree.v")
    assert data["netlist"] == str(folder / "parity_tree.v") and data["passed"]


# failures

def test_sdf_that_does_not_read_fails(tmp_path, sample):
    _, path = written(tmp_path, sample.library(), GATES)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(UvdropError, match=r"^OpenSTA exited with 1 \(Error: \d+ \S+ line \d+, syntax error\)"):
        read_back(tmp_path, sample.library(), GATES, path)


@pytest.mark.parametrize(
    "change, said",
    [(("(INSTANCE xlow)", "(INSTANCE xnone)"), "instance xnone not found"), (("(IOPATH A Y", "(IOPATH A Q"), "port Q not found")],
)
def test_sdf_that_reads_with_a_warning_fails(tmp_path, sample, change, said):
    _, path = written(tmp_path, sample.library(), GATES)
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(UvdropError, match=rf"OpenSTA output line 1: OpenSTA complained: 'Warning \d+: .*{said}\.'"):
        read_back(tmp_path, sample.library(), GATES, path)


@pytest.mark.parametrize("line", ["Warning 1212: made_up.lib line 4, timing group from output port.", "Error: 170 x.sdf line 2, syntax error"])
def test_opensta_warning_or_error_line_fails(line):
    output = "sdf annotation\n" + line + "\nsdf done\n"
    with pytest.raises(UvdropError, match="OpenSTA output line 2: OpenSTA complained"):
        sdf.parse_sta(output)


def test_iopath_left_out_of_the_sdf_leaves_its_arc_unannotated(tmp_path, sample):
    first, path = written(tmp_path, sample.library(), GATES)
    text = path.read_text()
    arc = re.search(r"\(INSTANCE ilow\)\n  \(DELAY\n   \(ABSOLUTE\n(    \(IOPATH A Y [^\n]*\n)", text)
    path.write_text(text.replace(arc.group(1), "", 1))
    second = read_back(tmp_path, sample.library(), GATES, path)
    assert first.cell_arcs == (GATE_CELL_ARCS, 0, GATE_CELL_ARCS)
    assert second.cell_arcs == (GATE_CELL_ARCS, GATE_CELL_ARCS - 1, 1)
    assert second.unannotated == ["ilow/A -> ilow/Y"]


def test_unannotated_arcs_fail_the_check(tmp_path):
    root, _, netlist = carry_root(tmp_path)
    out, data = check(tmp_path, root, netlist)
    print(sdf.describe(out, data))
    assert not data["passed"]
    assert data["cell_arcs"]["unannotated"] == 7
    assert data["problems"][0].startswith(f"7 of {data['cell_arcs']['total']} cell arcs are not annotated, first u1/CON -> u1/SN")


@pytest.mark.xfail(
    strict=True,
    reason="OpenSTA 3.1's write_sdf writes IOPATHs from input pins only, so FAx1's seven groups from CON to SN "
    "have no IOPATH in the SDF and stay unannotated after read_sdf",
)
def test_write_sdf_writes_the_carry_to_sum_arcs(tmp_path):
    root, _, netlist = carry_root(tmp_path)
    _, data = check(tmp_path, root, netlist)
    assert "(IOPATH CON SN" in Path(data["sdf"]).read_text()


def test_read_sdf_annotates_carry_to_sum_iopaths_added_to_the_sdf_without_a_warning(tmp_path):
    _, library, netlist = carry_root(tmp_path)
    first, path = written(tmp_path, library, netlist)
    text = path.read_text()
    assert "(IOPATH CON SN" not in text and first.cell_arcs[2] == first.cell_arcs[0]
    last = text.rindex("   )\n  )\n )\n)")
    path.write_text(text[:last] + CARRY_IOPATHS + text[last:])
    second = read_back(tmp_path, library, netlist, path)
    assert second.cell_arcs == (first.cell_arcs[0], first.cell_arcs[0], 0)


def test_missing_library_fails_with_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    before = snapshot(tmp_path)
    status = cli.main([*CATALOGUE, "check", "sdf", "--corner", CORNER, "--library-root", "lib", "--netlist", str(GATES)])
    captured = capsys.readouterr()
    (line,) = captured.err.strip().splitlines()
    assert status == 1 and captured.out == ""
    assert line == f"uvdrop check sdf: error: missing library lib/R/{CORNER}/asap7sc7p5t_R_{CORNER}.lib"
    assert snapshot(tmp_path) == before


def test_missing_netlist_fails_and_writes_nothing(tmp_path, sample):
    before = snapshot(tmp_path / "tree")
    with pytest.raises(UvdropError, match=f"missing netlist {re.escape(str(tmp_path))}/mapped/{CORNER}/parity_tree.v"):
        check(tmp_path, sample.lib, tmp_path / "mapped" / "{corner}" / "parity_tree.v")
    assert not (tmp_path / "out").exists() and snapshot(tmp_path / "tree") == before


def test_netlist_of_a_cell_that_the_library_lacks_fails_without_running(tmp_path, sample):
    netlist = tmp_path / "adder.v"
    netlist.write_text(ADDER)
    out, data = check(tmp_path, sample.lib, netlist)
    assert not data["passed"] and data["not_run"] == f"the library lacks FAx1_ASAP7_75t_R, which {netlist} places"
    assert json.loads(out.read_text())["not_run"] == data["not_run"]
    assert "NOT RUN" in sdf.describe(out, data)
    assert not (tmp_path / "run").exists() or not any((tmp_path / "run").rglob("*.sdf"))


# judging

def arrival(value, start="data[0]"):
    return {"ps": value, "from": start}


@pytest.mark.parametrize("difference, holds", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_arrival_difference_past_the_limit_fails_in_either_direction(difference, holds):
    key = ("parity", "max", "rise")
    rows, problems = sdf.compare({key: arrival(100.0)}, {key: arrival(100.0 + difference)})
    (row,) = rows
    assert row["holds"] == holds and row["difference_ps"] == pytest.approx(difference)
    assert (problems == []) == holds
    if not holds:
        assert problems == [f"1 arrivals differ by more than 0.1 ps with the SDF, worst {sdf.arrival_words(row)}"]


def test_worst_difference_is_the_largest_either_way_in_either_order():
    rows = [{"port": name, "difference_ps": value} for name, value in (("a", 0.04), ("b", -0.07), ("c", 0.06))]
    assert sdf.worst(rows)["port"] == "b"
    assert sdf.worst(rows[::-1])["port"] == "b"


def test_arrival_in_one_run_only_fails():
    kept, lost = ("low", "min", "fall"), ("parity", "max", "rise")
    before = {kept: arrival(50.0), lost: arrival(90.0)}
    after = {kept: arrival(50.0), lost: None}
    rows, problems = sdf.compare(before, after)
    assert len(rows) == 1 and problems == ["parity max rise has an arrival without the SDF only"]


REPORT = """sdf annotation
                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             3           2           1
----------------------------------------------------------------
                                      3           2           1

Unannotated Arcs
 delay              u1/CON -> u1/SN A & B & ~CI
sdf arrivals
arrival y max rise 10.5 a
arrival y max fall none
sdf done
"""


def test_report_gives_the_counts_the_unannotated_arcs_and_the_arrivals():
    report = sdf.parse_sta(REPORT)
    assert report.cell_arcs == (3, 2, 1) and report.unannotated == ["u1/CON -> u1/SN A & B & ~CI"]
    assert report.arrivals == {("y", "max", "rise"): {"ps": 10.5, "from": "a"}, ("y", "max", "fall"): None}


@pytest.mark.parametrize(
    "change, problem",
    [
        (("cell arcs                             3", "cell arcs                             4"), "does not add up"),
        ((" delay              u1/CON -> u1/SN A & B & ~CI\n", ""), "does not add up"),
        (("arrival y max rise 10.5 a", "arrival y max rise 10.5ps a"), "a line that the check does not know"),
        (("arrival y max rise 10.5 a\n", "arrival y max rise 10.5 a\narrival y max rise 10.5 a\n"), "a line that the check does not know"),
        (("sdf done\n", ""), "ends before the script's end"),
        (("Unannotated Arcs\n", ""), "a line that the check does not know"),
        (("arrival y max rise 10.5 a", "arrival y max rise none"), "finds no path"),
    ],
)
def test_report_that_does_not_parse_fails(change, problem):
    with pytest.raises(UvdropError, match=re.escape(problem)):
        sdf.parse_sta(REPORT.replace(*change))


# the command

def without_carry_groups(text):
    """A library's text less the timing groups whose related pin is CON."""
    lines, kept, skip = text.splitlines(keepends=True), [], 0
    for number, line in enumerate(lines):
        if skip:
            skip += line.count("{") - line.count("}")
            continue
        if line.strip() == "timing () {" and lines[number + 1].strip() == 'related_pin : "CON";':
            skip = 1
            continue
        kept.append(line)
    return "".join(kept)


def test_command_prints_each_corner_writes_the_section_and_fails_on_a_miss(tmp_path, monkeypatch, capsys):
    root, library, netlist = carry_root(tmp_path)
    other = Path(library_path(root, "R", "ss_560mv_100c"))
    other.parent.mkdir(parents=True)
    other.write_text(without_carry_groups(library.read_text()))
    assert other.read_text().count("timing () {") == library.read_text().count("timing () {") - 7
    monkeypatch.chdir(tmp_path)
    argv = [*CATALOGUE, "check", "sdf", "--corner", "ss_560mv_100c", "--corner", CORNER, "--library-root", str(root),
            "--netlist", str(netlist), "--out", "sdf", "--section", "sdf.md", "--heading", "SDF of one adder"]
    status = cli.main(argv)
    captured = capsys.readouterr()
    first, second = captured.out.strip().splitlines()
    assert status == 1
    assert re.match(r"SDF of adder at ss_560mv_100c: pass, (\d+) of \1 cell arcs annotated, \d+ arrivals", first), first
    assert second.startswith(f"SDF of adder at {CORNER}: FAIL (7 of ")
    (line,) = captured.err.strip().splitlines()
    assert line.startswith(f"uvdrop check sdf: error: SDF round trips fail: 7 of ") and line.endswith(f" at {CORNER}")
    section = (tmp_path / "sdf.md").read_text().splitlines()
    assert section[2] == "## SDF of one adder"
    rows = [line for line in section if line.startswith("| ss_") or line.startswith("| tt_")]
    assert [row.split(" | ")[0] for row in rows] == ["| ss_560mv_100c", f"| {CORNER}"] and rows[0].endswith(" | pass |")

    status = cli.main([*CATALOGUE, "check", "section", "sdf", "--corner", "ss_560mv_100c", "--results", "sdf"])
    assert status == 0


@pytest.mark.parametrize("text, count", [("", 0), (ADDER + ADDER.replace("module adder", "module other"), 2)])
def test_netlist_without_exactly_one_module_fails(tmp_path, text, count):
    netlist = tmp_path / "design.v"
    netlist.write_text(text)
    with pytest.raises(UvdropError, match=f"netlist {re.escape(str(netlist))} holds {count} modules, not one"):
        top_module(netlist, "netlist")
