import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, CORNER, ROOT, snapshot
from test_dcalc import made_up_tree
from uvdrop import cli, mapping
from uvdrop.errors import UvdropError
from uvdrop.make import library_path

DESIGN = CASES / "parity_tree.v"
GATES = CASES / "parity_tree_gates.v"
REGISTERED = CASES / "parity_register.v"
FAULTS = Path(__file__).resolve().parent / "faults"
PLANTED = FAULTS / "parity_tree_inverter_as_buffer.patch"
SLEWS = (5.0, 20.0, 80.0)
LOADS = (0.5, 2.0, 8.0)
# made-up areas, each with its own last digits so that a wrong count shows in the sum
AREAS = {
    "INVx1_ASAP7_75t_R": 0.04374,
    "BUFx2_ASAP7_75t_R": 0.07291,
    "NAND2xp33_ASAP7_75t_R": 0.08748,
    "XNOR2xp5_ASAP7_75t_R": 0.13122,
}
HALF_ADDER = "HAxp5_ASAP7_75t_R"
CATALOGUE = ["--catalogue", str(ROOT / "cells.toml")]


# a library that ABC maps onto

def table(name, offset):
    rows = ", ".join('"' + ", ".join(f"{offset + 0.2 * slew + 4 * load:g}" for load in LOADS) + '"' for slew in SLEWS)
    return (
        f"        {name} (delay_3x3) {{\n"
        f"          index_1 (\"{', '.join(f'{slew:g}' for slew in SLEWS)}\");\n"
        f"          index_2 (\"{', '.join(f'{load:g}' for load in LOADS)}\");\n"
        f"          values ({rows});\n"
        "        }\n"
    )


def timing(related, sense, offset, when=None):
    condition = ""
    if when:
        condition = f'        when : "{when}";\n        sdf_cond : "{when.replace("!", "~")}";\n'
    tables = "".join(table(name, offset) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    return f'      timing () {{\n        related_pin : "{related}";\n        timing_sense : {sense};\n{condition}{tables}      }}\n'


def cell(name, inputs, outputs):
    """A cell group; outputs maps each output pin to its function and timing groups."""
    text = f"  cell ({name}) {{\n    area : {AREAS.get(name, 0.1):g};\n"
    for pin in inputs:
        text += f"    pin ({pin}) {{\n      direction : input;\n      capacitance : 0.5;\n    }}\n"
    for pin, (function, groups) in outputs.items():
        text += f'    pin ({pin}) {{\n      direction : output;\n      function : "{function}";\n' + "".join(groups) + "    }\n"
    return text + "  }\n"


def made_up_library(path, extra=()):
    """A made-up library that ABC reads and maps onto: INVx1, BUFx2, NAND2xp33 and XNOR2xp5 on templates
    that declare their index vectors. ABC maps onto a library only when it holds a buffer and a gate that
    makes a two-input AND besides INVx1 and XNOR2xp5, so the library written for the sample cells cannot
    serve here."""
    xnor = [
        timing("A", "positive_unate", 8, "B"),
        timing("A", "negative_unate", 8, "!B"),
        timing("B", "positive_unate", 8, "A"),
        timing("B", "negative_unate", 8, "!A"),
    ]
    cells = [
        cell("INVx1_ASAP7_75t_R", ["A"], {"Y": ("!A", [timing("A", "negative_unate", 3)])}),
        cell("NAND2xp33_ASAP7_75t_R", ["A", "B"], {"Y": ("!(A * B)", [timing("A", "negative_unate", 6), timing("B", "negative_unate", 6)])}),
        cell("XNOR2xp5_ASAP7_75t_R", ["A", "B"], {"Y": ("!(A ^ B)", xnor)}),
        cell("BUFx2_ASAP7_75t_R", ["A"], {"Y": ("A", [timing("A", "positive_unate", 5)])}),
        *extra,
    ]
    head = (
        "library (made_up) {\n"
        "  delay_model : table_lookup;\n"
        '  time_unit : "1ps";\n'
        "  capacitive_load_unit (1,ff);\n"
        '  voltage_unit : "1V";\n'
        "  lu_table_template (delay_3x3) {\n"
        "    variable_1 : input_net_transition;\n"
        "    variable_2 : total_output_net_capacitance;\n"
        f"    index_1 (\"{', '.join(f'{slew:g}' for slew in SLEWS)}\");\n"
        f"    index_2 (\"{', '.join(f'{load:g}' for load in LOADS)}\");\n"
        "  }\n"
    )
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(head + "".join(cells) + "}\n")
    return path


@pytest.fixture
def root(tmp_path):
    made_up_library(Path(library_path(tmp_path / "lib", "R", CORNER)))
    return tmp_path / "lib"


def check(tmp_path, root, design=DESIGN):
    return mapping.check_corner("R", CORNER, design, root, tmp_path / "out", tmp_path / "run")


def instances(netlist):
    """The count of each cell type that a netlist of write_verilog places, read from its instance lines."""
    counts = {}
    for name in re.findall(r"^\s*(\S+) \S+ \($", Path(netlist).read_text(), re.MULTILINE):
        counts[name] = counts.get(name, 0) + 1
    return counts


# mapping

def test_parity_tree_maps_onto_the_library_and_is_proven(tmp_path, root):
    out, data = check(tmp_path, root)
    assert data["passed"] and data["proven"] and data["problems"] == [] and data["warnings"] == []
    assert out == tmp_path / "out" / f"{CORNER}.json" and json.loads(out.read_text()) == data
    assert set(data["cells"]) <= set(AREAS) and sum(data["cells"].values()) >= 7
    kept = tmp_path / "out" / CORNER
    assert data["netlist"] == str(kept / "parity_tree.v") and data["log"] == str(kept / "map.log")
    assert sorted(path.name for path in kept.iterdir()) == ["map.log", "map.ys", "parity_tree.v", "prove.log", "prove.ys", "stat.json"]
    assert data["command"] == "yosys -q -l map.log -s map.ys"
    assert "abc -liberty" in (kept / "map.ys").read_text()
    assert not list((tmp_path / "run").glob(f"R-{CORNER}-map-*"))
    print(mapping.describe(out, data))


def test_stat_area_is_the_sum_of_the_cells_areas_by_hand(tmp_path, root):
    _, data = check(tmp_path, root)
    counts = instances(data["netlist"])
    assert counts == data["cells"]
    by_hand = sum(AREAS[name] * count for name, count in counts.items())
    print(counts, by_hand, data["area"])
    assert data["area"] == pytest.approx(by_hand, abs=1e-6)


def test_kept_scripts_run_again_from_their_folder(tmp_path, root):
    _, data = check(tmp_path, root)
    result = subprocess.run(data["proof_command"].split(), cwd=data["folder"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert mapping.PROVEN in (Path(data["folder"]) / "prove.log").read_text()


@pytest.mark.xfail(
    strict=True,
    reason="ABC in Yosys 0.69 stops with signal 11 on the writer's delay_template, which declares no index "
    "vectors, and refuses a library of two cell classes; it also maps onto no library without a buffer and a "
    "gate that makes a two-input AND",
)
def test_library_of_the_sample_cells_maps_and_proves(tmp_path, sample_catalogue):
    tree = made_up_tree(tmp_path / "tree", sample_catalogue)
    _, data = mapping.check_corner("R", CORNER, DESIGN, tree.lib, tmp_path / "out", tmp_path / "run")
    assert data["passed"]


def test_gate_level_parity_tree_is_proven_through_the_functions_of_the_sample_library(tmp_path, sample_catalogue):
    tree = made_up_tree(tmp_path / "tree", sample_catalogue)
    _, proven, warned, _ = mapping.prove(DESIGN, "parity_tree", tree.library(), GATES, tmp_path / "prove")
    assert proven and warned == []


# failures

def test_planted_bug_in_a_copy_of_the_mapped_netlist_is_not_proven(tmp_path, root):
    assert shutil.which("patch"), "patch is not installed, so the planted bug cannot be applied"
    _, data = check(tmp_path, root)
    copy = tmp_path / "planted" / "parity_tree.v"
    copy.parent.mkdir()
    shutil.copy(data["netlist"], copy)
    applied = subprocess.run(["patch", "-p1", "-d", str(copy.parent), "-i", str(PLANTED)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    _, proven, warned, _ = mapping.prove(DESIGN, "parity_tree", data["library"], copy, tmp_path / "prove")
    assert proven is False and warned == []
    problems = mapping.judge(instances(copy), data["area"], Path(data["library"]).read_text(), data["library"], proven, warned)
    assert problems[-1] == "the mapped netlist is not proven equivalent to the RTL"


def test_missing_library_fails_with_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    before = snapshot(tmp_path)
    status = cli.main([*CATALOGUE, "check", "map", "--corner", CORNER, "--library-root", "lib", "--design", str(DESIGN)])
    captured = capsys.readouterr()
    (line,) = captured.err.strip().splitlines()
    assert status == 1 and captured.out == ""
    assert line == f"uvdrop check map: error: missing library lib/R/{CORNER}/asap7sc7p5t_R_{CORNER}.lib"
    assert snapshot(tmp_path) == before


def test_missing_design_fails(tmp_path, root):
    with pytest.raises(UvdropError, match="missing design"):
        check(tmp_path, root, tmp_path / "parity_tree.v")


def test_yosys_error_on_a_garbled_library_fails_and_leaves_the_result_in_place(tmp_path, root):
    out, data = check(tmp_path, root)
    library = Path(data["library"])
    library.write_text(library.read_text().replace("  cell (NAND2xp33_ASAP7_75t_R) {\n", "  cell (NAND2xp33_ASAP7_75t_R) {\n  {\n", 1))
    before = snapshot(tmp_path / "out")
    with pytest.raises(UvdropError, match=r"^Yosys exited with 1 \(ERROR: .*\); see .*map\.log$"):
        check(tmp_path, root)
    assert snapshot(tmp_path / "out") == before


def test_a_warning_line_fails(tmp_path, root):
    # ABC warns on a cell with two outputs, which it does not map onto
    outputs = {"CON": ("!(A * B)", []), "SN": ("A ^ B", [timing("A", "positive_unate", 8, "!B"), timing("A", "negative_unate", 8, "B")])}
    made_up_library(Path(library_path(root, "R", CORNER)), extra=[cell(HALF_ADDER, ["A", "B"], outputs)])
    _, data = check(tmp_path, root)
    assert not data["passed"] and data["proven"]
    (problem,) = data["problems"]
    assert problem.startswith("Yosys warned 1 times, first 'ABC: Warning: Detected 1 multi-output cells")


def test_warning_lines_are_every_line_that_says_warning():
    log = "Warning: one\nABC: Warning: two\nnothing here\nWarnings: 2 unique messages, 2 total\nwarned"
    assert mapping.warnings(log) == ["Warning: one", "ABC: Warning: two", "Warnings: 2 unique messages, 2 total"]


def test_a_cell_outside_the_library_fails(tmp_path, root):
    out, data = check(tmp_path, root, REGISTERED)
    assert not data["passed"] and data["proven"] is None and data["proof_command"] is None
    assert data["cells"]["$_DFF_P_"] == 1
    assert data["problems"] == ["mapped cells outside the library: $_DFF_P_"]
    assert "not proven, the proof not run" in mapping.describe(out, data)


def test_cell_without_an_area_in_the_library_fails(tmp_path, root):
    _, data = check(tmp_path, root)
    text = Path(data["library"]).read_text().replace("    area : 0.13122;\n", "")
    problems = mapping.judge(data["cells"], data["area"], text, data["library"], True, [])
    assert problems == ["cells without an area in the library: XNOR2xp5_ASAP7_75t_R"]


@pytest.mark.parametrize("offset, fails", [(0.9e-6, False), (1.1e-6, True), (-1.1e-6, True)])
def test_stat_area_apart_from_the_library_sum_fails(tmp_path, root, offset, fails):
    _, data = check(tmp_path, root)
    text = Path(data["library"]).read_text()
    problems = mapping.judge(data["cells"], data["area"] + offset, text, data["library"], True, [])
    assert bool(problems) == fails


@pytest.mark.parametrize(
    "report, problem",
    [
        ("", "garbled stat report"),
        ('{"modules": {}}', "gives no area and cell counts of parity_tree"),
        ('{"modules": {"\\\\parity_tree": {"area": "n/a", "num_cells_by_type": {"INVx1_ASAP7_75t_R": 1}}}}', "gives the area"),
        ('{"modules": {"\\\\parity_tree": {"area": 0.1, "num_cells_by_type": {}}}}', "gives the cells"),
    ],
)
def test_missing_or_unparsed_stat_area_fails(tmp_path, report, problem):
    path = tmp_path / "stat.json"
    path.write_text(report)
    with pytest.raises(UvdropError, match=re.escape(problem)):
        mapping.read_stat(path, "parity_tree")


def test_missing_stat_report_fails(tmp_path):
    with pytest.raises(UvdropError, match="missing stat report"):
        mapping.read_stat(tmp_path / "stat.json", "parity_tree")


def test_sat_log_without_a_verdict_fails():
    assert mapping.proof(f"...\n{mapping.PROVEN}\n", "prove.log") is True
    assert mapping.proof(f"...\n{mapping.DISPROVEN}\n", "prove.log") is False
    with pytest.raises(UvdropError, match="gave no verdict"):
        mapping.proof("Solving problem with 107 variables\n", "prove.log")


# the command

def test_command_prints_each_corner_writes_the_section_and_fails_on_a_miss(tmp_path, root, monkeypatch, capsys):
    made_up_library(Path(library_path(root, "R", "tt_630mv_25c")))
    other = Path(library_path(root, "R", "ss_560mv_100c"))
    made_up_library(other)
    other.write_text(other.read_text().replace("    area : 0.13122;\n", ""))
    monkeypatch.chdir(tmp_path)
    argv = [*CATALOGUE, "check", "map", "--corner", "tt_630mv_25c", "--corner", "ss_560mv_100c", "--library-root", str(root),
            "--design", str(DESIGN), "--out", "map", "--section", "map.md", "--heading", "Mapping on a made-up library"]
    status = cli.main(argv)
    captured = capsys.readouterr()
    first, second = captured.out.strip().splitlines()
    assert status == 1
    assert first.startswith("mapping of parity_tree at tt_630mv_25c: pass, area ")
    assert second.startswith("mapping of parity_tree at ss_560mv_100c: FAIL (cells without an area in the library: XNOR2xp5_ASAP7_75t_R)")
    assert captured.err.strip() == (
        "uvdrop check map: error: mappings onto the library fail: cells without an area in the library: "
        "XNOR2xp5_ASAP7_75t_R at ss_560mv_100c"
    )
    section = (tmp_path / "map.md").read_text().splitlines()
    assert section[2] == "## Mapping on a made-up library"
    assert [line.split(" | ")[0] for line in section if line.startswith("| tt_") or line.startswith("| ss_")] == [
        "| tt_630mv_25c", "| ss_560mv_100c"
    ]

    status = cli.main([*CATALOGUE, "check", "section", "map", "--corner", "tt_630mv_25c", "--results", "map"])
    assert status == 0
