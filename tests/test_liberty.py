import hashlib
import itertools
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, CORNER, LOADS, SLEWS, snapshot, write_description
from uvdrop import cli, kit
from uvdrop.arcs import cell_arcs, cell_jobs, timing_groups
from uvdrop.cells import Catalogue
from uvdrop.errors import UvdropError
from uvdrop.grid import allowed_miss, bilinear
from uvdrop.liberty import combine_states, merge, timing_lines, vector, write_fragment
from uvdrop.measure import ECSM_LEVELS

LIBRARY = "asap7sc7p5t_R_tt_630mv_25c.lib"


def waveform(delay, slew, output_rises):
    sign = 1.0 if output_rises else -1.0
    return [delay + sign * (level - 0.5) * slew / 0.8 for level in ECSM_LEVELS]


def receiver_tables(slews, loads, offset=0.0):
    """Made-up receiver capacitances in fF, each table with corners that all differ."""
    tables = {}
    for number, edge in enumerate(("rise", "fall")):
        for order in (1, 2):
            base = offset + 0.4 * order + 0.05 * number
            tables[f"receiver_capacitance{order}_{edge}"] = [[base + 0.001 * s + 0.01 * order * l for l in loads] for s in slews]
    return tables


def arc_data(cell, arc, delay, slew, slews=SLEWS, loads=LOADS, corner=CORNER, sense="negative_unate"):
    """Arc JSON in the shape characterise writes, from delay and slew functions of (slew, load)."""

    def grid(function, shift):
        return [[function(s, l) + shift for l in loads] for s in slews]

    rise_delay, rise_slew = grid(delay, 0.0), grid(slew, 0.0)
    fall_delay, fall_slew = grid(delay, -1.25), grid(slew, -2.5)
    return {
        "cell": cell,
        "arc": arc,
        "job": arc,
        "corner": corner,
        "flavour": "R",
        "sense": sense,
        "output_edges": ["rise", "fall"],
        "index_1": list(slews),
        "index_2": list(loads),
        "tables": {
            "cell_rise": rise_delay,
            "rise_transition": rise_slew,
            "cell_fall": fall_delay,
            "fall_transition": fall_slew,
        },
        "ecsm": {
            "ecsm_rise": [[waveform(d, s, True) for d, s in zip(*row)] for row in zip(rise_delay, rise_slew)],
            "ecsm_fall": [[waveform(d, s, False) for d, s in zip(*row)] for row in zip(fall_delay, fall_slew)],
        },
        "receiver": receiver_tables(slews, loads, 0.1 * delay(slews[0], loads[0])),
    }


def capacitances(rise=0.51, fall=0.53):
    """A pin's capacitances in the shape the pins step writes, each definition with its own values."""
    return {
        definition: {"rise": rise * scale, "fall": fall * scale, "capacitance": max(rise, fall) * scale}
        for definition, scale in (("swing", 1.0), ("trip", 0.75), ("mean", 0.875))
    }


def pins_data(cell, inputs):
    states = [{"when": f"state{number}", "power_pw": 10.0 + number} for number in range(2 ** len(inputs))]
    return {
        "cell": cell,
        "corner": CORNER,
        "vdd": 0.63,
        "capacitance_ff": {pin: capacitances() for pin in inputs},
        "charges": [],
        "leakage": states,
        "leakage_mean_pw": sum(state["power_pw"] for state in states) / len(states),
    }


def inverter_arc(scale=1.0):
    return arc_data(
        "INVx1",
        "A-Y",
        lambda s, l: scale * (3.217 + 0.31337 * s + 4.1234 * l),
        lambda s, l: scale * (5.5 + 0.4 * s + 7.77 * l),
    )


def xnor_arcs():
    return {
        name: arc_data("XNOR2xp5", name, lambda s, l, k=k: 6.0 + k + 0.3 * s + 5.0 * l, lambda s, l, k=k: 9.0 + k + 0.5 * s + 8.0 * l)
        for k, name in enumerate(["A-Y-B", "A-Y-nB", "B-Y-A", "B-Y-nA"])
    }


class Tree:
    """A build tree under tmp_path with the kit, arcs, cells and lib roots."""

    def __init__(self, root, catalogue):
        self.root = Path(root)
        self.catalogue = catalogue
        self.kit = self.root / "kit"
        self.arcs = self.root / "arcs"
        self.cells = self.root / "cells"
        self.lib = self.root / "lib"
        write_description(self.kit)

    def put(self, cell, name, data):
        path = self.arcs / "R" / CORNER / cell / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
        return path

    def put_inverter(self, scale=1.0):
        self.put("INVx1", "A-Y", inverter_arc(scale))
        self.put("INVx1", "pins", pins_data("INVx1", ["A"]))

    def put_xnor(self, skip=()):
        for name, data in xnor_arcs().items():
            if name not in skip:
                self.put("XNOR2xp5", name, data)
        self.put("XNOR2xp5", "pins", pins_data("XNOR2xp5", ["A", "B"]))

    def fragment(self, cell):
        return write_fragment(self.catalogue, "R", CORNER, cell, self.cells, self.arcs, self.kit)

    def merge(self, names=None):
        return merge(self.catalogue, "R", CORNER, names, self.lib, self.cells, self.arcs, self.kit)

    def library(self):
        return self.lib / "R" / CORNER / LIBRARY


@pytest.fixture
def tree(tmp_path, sample_catalogue):
    return Tree(tmp_path, sample_catalogue)


def omitting(tmp_path, key):
    path = tmp_path / "cells.toml"
    path.write_text(
        (CASES / "sample_cells.toml").read_text()
        + f'\n[omit."{key}"]\nerror = "largest residual +3.100 ps (+4.20%) in cell_fall"\nrun = "uvdrop characterise"\n'
    )
    return Catalogue(path)


def parsed_cell(path):
    library = parse_liberty(Path(path).read_text())
    (cell,) = library.get_groups("cell")
    return library, cell


def test_fragment_is_written(tree):
    tree.put_inverter()
    path = tree.fragment("INVx1")
    assert path == tree.cells / "R" / CORNER / "INVx1.lib"
    text = path.read_text()
    assert text.endswith("}\n")
    assert text.count("library (") == 1
    for line in (
        "cell (INVx1_ASAP7_75t_R) {",
        "voltage_map (VDD, 0.63);",
        "nom_voltage : 0.63;",
        "operating_conditions (PVT_0P63V_25C) {",
        "default_operating_conditions : PVT_0P63V_25C;",
        "lu_table_template (ecsm_waveform_template) {",
        f'index_3 ("{vector(ECSM_LEVELS)}");',
        "timing_sense : negative_unate;",
    ):
        assert line in text
    assert "when :" not in text.split("cell (")[1].split("pin (Y)")[1]

    # one ecsm group per point in each transition table, none elsewhere
    assert text.count("ecsm_waveform (ecsm_waveform_template) {") == 2 * len(SLEWS) * len(LOADS)
    assert text.count("index_3") == 1


def test_fragment_reads_back_with_its_tables(tree):
    tree.put_inverter()
    path = tree.fragment("INVx1")
    _, cell = parsed_cell(path)
    assert float(cell.get("area")) == pytest.approx(0.04374)
    (output,) = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y"]
    (timing,) = output.get_groups("timing")
    data = inverter_arc()
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        values = timing.get_groups(name)[0].get_array("values")
        assert np.allclose(values, data["tables"][name], rtol=1e-5)
    assert kit.cell_index_vectors(path.read_text(), "INVx1_ASAP7_75t_R", path) == {"Y": {"slew": SLEWS, "load": LOADS}}


def test_ecsm_values_have_four_significant_digits(tree):
    tree.put_inverter()
    text = tree.fragment("INVx1").read_text()
    first = waveform(3.217 + 0.31337 * 5.0 + 4.1234 * 0.72, 5.5 + 0.4 * 5.0 + 7.77 * 0.72, True)
    assert f'values ("{", ".join(f"{value:.4g}" for value in first)}");' in text
    assert '    index_1 ("5");' in text and '    index_2 ("0.72");' in text


def test_failing_identities_stop_the_writer(tree):
    data = inverter_arc()
    data["ecsm"]["ecsm_fall"][2][1][5] += 0.01
    tree.put("INVx1", "A-Y", data)
    tree.put("INVx1", "pins", pins_data("INVx1", ["A"]))
    with pytest.raises(UvdropError, match="ECSM identities fail") as raised:
        tree.fragment("INVx1")
    assert "A-Y ecsm_fall at slew 20, load 1.44" in str(raised.value)
    assert not tree.cells.exists()


def test_swapped_falling_waveform_stops_the_writer(tree):
    data = inverter_arc()
    data["ecsm"]["ecsm_fall"] = data["ecsm"]["ecsm_rise"]
    tree.put("INVx1", "A-Y", data)
    tree.put("INVx1", "pins", pins_data("INVx1", ["A"]))
    with pytest.raises(UvdropError, match="ECSM identities fail"):
        tree.fragment("INVx1")
    assert not tree.cells.exists()


def test_arc_result_of_another_corner_stops_the_writer(tree):
    tree.put("INVx1", "A-Y", {**inverter_arc(), "corner": "tt_700mv_25c"})
    tree.put("INVx1", "pins", pins_data("INVx1", ["A"]))
    with pytest.raises(UvdropError, match="not INVx1 at tt_630mv_25c"):
        tree.fragment("INVx1")


def test_missing_arc_result_stops_the_writer(tree):
    tree.put_xnor(skip=("B-Y-nA",))
    with pytest.raises(UvdropError, match="missing characterisation result .*B-Y-nA.json"):
        tree.fragment("XNOR2xp5")
    assert not tree.cells.exists()


def test_xnor_fragment_has_conditional_groups_only(tree):
    tree.put_xnor()
    _, cell = parsed_cell(tree.fragment("XNOR2xp5"))
    (output,) = [pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y"]
    found = set()
    for timing in output.get_groups("timing"):
        related = str(timing.get("related_pin")).strip('"')
        when = str(timing.get("when")).strip('"')
        condition = str(timing.get("sdf_cond")).strip('"')
        found.add((related, when, condition, str(timing.get("timing_sense"))))
        assert len(timing.get_groups("rise_transition")[0].get_groups("ecsm_waveform")) == 9
    assert found == {
        ("A", "B", "B", "positive_unate"),
        ("A", "!B", "~B", "negative_unate"),
        ("B", "A", "A", "positive_unate"),
        ("B", "!A", "~A", "negative_unate"),
    }


def test_merge_writes_the_library_in_catalogue_order(tree):
    tree.put_xnor()
    tree.put_inverter()
    tree.fragment("XNOR2xp5")
    tree.fragment("INVx1")
    path = tree.merge()
    assert path == tree.library()
    text = path.read_text()
    assert text.endswith("}\n")
    assert text.count("library (asap7sc7p5t_R_tt_630mv_25c) {") == 1
    assert text.count("operating_conditions (PVT_0P63V_25C)") == 1
    assert text.count("cell (INVx1_ASAP7_75t_R)") == 1
    assert text.count("cell (XNOR2xp5_ASAP7_75t_R)") == 1
    assert text.index("cell (INVx1_ASAP7_75t_R)") < text.index("cell (XNOR2xp5_ASAP7_75t_R)")
    library = parse_liberty(text)
    assert [str(cell.args[0]) for cell in library.get_groups("cell")] == ["INVx1_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"]


def test_missing_fragment_fails_the_merge(tree):
    tree.put_inverter()
    tree.put_xnor()
    tree.fragment("INVx1")
    with pytest.raises(UvdropError, match="missing fragment .*XNOR2xp5.lib"):
        tree.merge()
    assert not tree.lib.exists()


def test_stale_fragment_fails_the_merge(tree):
    tree.put_inverter()
    tree.fragment("INVx1")
    tree.merge(["INVx1"])
    before = tree.library().read_bytes()

    tree.put("INVx1", "A-Y", inverter_arc(scale=1.01))
    with pytest.raises(UvdropError, match="out of date"):
        tree.merge(["INVx1"])
    assert tree.library().read_bytes() == before


def test_changed_pin_result_makes_the_fragment_stale(tree):
    tree.put_inverter()
    tree.fragment("INVx1")
    data = pins_data("INVx1", ["A"])
    data["capacitance_ff"]["A"]["swing"]["capacitance"] = 0.6
    tree.put("INVx1", "pins", data)
    with pytest.raises(UvdropError, match="out of date"):
        tree.merge(["INVx1"])


def test_fragment_without_its_input_digest_is_stale(tree):
    tree.put_inverter()
    path = tree.fragment("INVx1")
    path.with_suffix(".inputs").unlink()
    with pytest.raises(UvdropError, match="out of date"):
        tree.merge(["INVx1"])


def test_omitted_cell_is_left_out(tmp_path):
    tree = Tree(tmp_path, omitting(tmp_path, f"XNOR2xp5/{CORNER}"))
    tree.put_inverter()
    tree.fragment("INVx1")
    text = tree.merge().read_text()
    assert "cell (INVx1_ASAP7_75t_R)" in text
    assert "XNOR2xp5" not in text
    with pytest.raises(UvdropError, match="omitted at tt_630mv_25c"):
        tree.merge(["XNOR2xp5"])


def test_omitted_arc_is_left_out_of_the_fragment(tmp_path):
    tree = Tree(tmp_path, omitting(tmp_path, f"XNOR2xp5/{CORNER}/A-Y-B"))
    tree.put_xnor(skip=("A-Y-B",))
    text = tree.fragment("XNOR2xp5").read_text()
    assert 'when : "!B";' in text
    assert 'when : "B";' not in text


def test_every_written_file_is_complete(tree):
    tree.put_inverter()
    tree.put_xnor()
    tree.fragment("INVx1")
    tree.fragment("XNOR2xp5")
    tree.merge()
    written = [path for path in tree.root.rglob("*") if path.is_file()]
    assert not [path for path in written if path.name.startswith(".") or path.suffix == ".tmp"]
    for path in written:
        if path.suffix == ".lib":
            assert path.read_text().endswith("\n}\n")
            parse_liberty(path.read_text())


def test_failed_merge_leaves_no_partial_file(tree):
    tree.put_inverter()
    tree.fragment("INVx1")
    before = snapshot(tree.root)
    with pytest.raises(UvdropError):
        tree.merge(["INVx1", "XNOR2xp5"])
    assert snapshot(tree.root) == before


def two_states():
    first = {
        "cell": "MAJx2",
        "arc": "A-Y-nB_C",
        "index_1": [5.0, 10.0],
        "index_2": [0.72, 1.44, 2.88],
        "tables": {
            "cell_rise": [[10.0, 12.0, 20.0], [11.0, 15.0, 21.0]],
            "rise_transition": [[20.0, 18.0, 26.0], [8.0, 19.0, 40.0]],
        },
    }
    second = {
        **first,
        "arc": "A-Y-B_nC",
        "tables": {
            "cell_rise": [[9.0, 13.0, 25.0], [12.0, 14.0, 20.0]],
            "rise_transition": [[30.0, 14.0, 30.0], [9.0, 17.0, 41.0]],
        },
    }
    return first, second


def test_combine_states_takes_delay_and_slew_maxima_separately():
    first, second = two_states()
    for order in ((first, second), (second, first)):
        slews, loads, tables = combine_states(list(order))
        assert slews == [5.0, 10.0] and loads == [0.72, 1.44, 2.88]
        assert tables["cell_rise"] == [[10.0, 13.0, 25.0], [12.0, 15.0, 21.0]]
        assert tables["rise_transition"] == [[30.0, 18.0, 30.0], [9.0, 19.0, 41.0]]

    # the slower state does not always have the larger slew, in either order
    assert tables["cell_rise"][0][0] == first["tables"]["cell_rise"][0][0]
    assert tables["rise_transition"][0][0] == second["tables"]["rise_transition"][0][0]
    assert tables["cell_rise"][0][1] == second["tables"]["cell_rise"][0][1]
    assert tables["rise_transition"][0][1] == first["tables"]["rise_transition"][0][1]


def crossover_states():
    # state B is slower below 1.7 fF and state !B above it, and !B always has the larger slew
    loads = [0.36, 0.72, 1.44, 2.88, 5.76]
    states = {
        "B": (lambda s, l: 10.0 + 0.1 * s + 2.0 * l, lambda s, l: 20.0 + 0.5 * s + 1.0 * l),
        "!B": (lambda s, l: 6.6 + 0.1 * s + 4.0 * l, lambda s, l: 36.3 + 0.5 * s + 1.0 * l),
    }
    data = [arc_data("MAJx2", name, delay, slew, loads=loads) for name, (delay, slew) in states.items()]
    return loads, states, data


def test_unconditional_tables_stay_continuous_where_the_slowest_state_changes():
    loads, states, data = crossover_states()
    for order in (data, data[::-1]):
        slews, grid_loads, tables = combine_states(order)
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            expected = np.maximum(np.asarray(data[0]["tables"][name]), np.asarray(data[1]["tables"][name]))
            assert np.array_equal(np.asarray(tables[name]), expected)

    # at 1.44 fF state B sets the delay while state !B sets the slew
    column = loads.index(1.44)
    assert tables["cell_rise"][0][column] == data[0]["tables"]["cell_rise"][0][column]
    assert tables["rise_transition"][0][column] == data[1]["tables"]["rise_transition"][0][column]

    # interpolated across the crossover, both tables follow the worst of the two states
    for load in (1.5, 1.69, 1.71, 2.0, 2.5):
        for slew in (7.5, 15.0):
            delay = max(function(slew, load) for function, _ in states.values())
            transition = max(function(slew, load) for _, function in states.values())
            assert abs(bilinear(slews, grid_loads, tables["cell_rise"], slew, load) - delay) <= allowed_miss(delay)
            assert bilinear(slews, grid_loads, tables["rise_transition"], slew, load) == pytest.approx(transition)


def test_states_on_different_grids_raise():
    first, second = two_states()
    with pytest.raises(UvdropError, match="different grids"):
        combine_states([first, {**second, "index_2": [0.72, 1.44, 2.16]}])
    with pytest.raises(UvdropError, match="different grids"):
        combine_states([{**first, "index_1": [5.0, 20.0]}, second])


def test_timing_lines_write_ecsm_groups_only_in_single_state_groups(catalogue):
    cell = catalogue.cell("MAJx2")
    _, _, data = crossover_states()
    arcs_data = {arc.name: {**data[number % 2], "arc": arc.name} for number, arc in enumerate(cell_arcs(cell))}

    groups = timing_groups(cell)
    points = len(data[0]["index_1"]) * len(data[0]["index_2"])
    for group in groups:
        text = "\n".join(timing_lines(group, arcs_data, 6))
        if group.single_state:
            assert text.count("ecsm_waveform (") == 2 * points
            assert f'when : "{group.when}";' in text
        else:
            assert "ecsm_waveform" not in text
            assert "when :" not in text and "sdf_cond" not in text
    assert sum(not group.single_state for group in groups) == 3


@pytest.mark.parametrize("key", ["tables", "ecsm", "index_2"])
def test_incomplete_arc_result_stops_the_writer_with_a_message(tree, key):
    data = inverter_arc()
    del data[key]
    tree.put("INVx1", "A-Y", data)
    tree.put("INVx1", "pins", pins_data("INVx1", ["A"]))
    with pytest.raises(UvdropError, match="A-Y"):
        tree.fragment("INVx1")
    assert not tree.cells.exists()


# values that are not numbers

def failing_command(capsys, workspace, argv):
    """Run a command that must fail with one line and write nothing; return that line."""
    before = snapshot(workspace)
    assert cli.main(argv) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, captured.err
    assert captured.out == ""
    assert snapshot(workspace) == before
    return lines[0]


@pytest.fixture
def workspace(tmp_path, monkeypatch, sample_catalogue):
    """A build tree at build/ under the working folder, as the commands find it."""
    monkeypatch.chdir(tmp_path)
    return Tree(tmp_path / "build", sample_catalogue)


def command(step, *extra):
    return ["--catalogue", str(CASES / "sample_cells.toml"), step, "--corner", CORNER, "--cell", "INVx1", *extra]


def test_text_in_an_arc_result_stops_the_writer_with_one_line(workspace, capsys):
    data = inverter_arc()
    data["tables"]["cell_fall"][1][2] = "abc"
    workspace.put("INVx1", "A-Y", data)
    workspace.put("INVx1", "pins", pins_data("INVx1", ["A"]))
    line = failing_command(capsys, workspace.root.parent, command("liberty"))
    assert line == (
        f"uvdrop liberty: error: arc result build/arcs/R/{CORNER}/INVx1/A-Y.json: "
        "tables.cell_fall[1][2] is 'abc', not a number"
    )


def test_text_in_a_pin_result_stops_the_writer_with_one_line(workspace, capsys):
    workspace.put("INVx1", "A-Y", inverter_arc())
    data = pins_data("INVx1", ["A"])
    data["leakage"][1]["power_pw"] = "abc"
    workspace.put("INVx1", "pins", data)
    line = failing_command(capsys, workspace.root.parent, command("liberty"))
    assert line == (
        f"uvdrop liberty: error: pin result build/arcs/R/{CORNER}/INVx1/pins.json: "
        "leakage[1].power_pw is 'abc', not a number"
    )


def first_table_value(path):
    """The line number and text of the first value of the first table row in a fragment."""
    lines = path.read_text().splitlines()
    opening = next(number for number, line in enumerate(lines) if line.strip() == "values ( \\")
    return opening + 1, lines[opening + 1].split('"')[1].split(",")[0]


def edited(path, line_number, old, new, record=False):
    """The fragment with one value changed; record=True also records the new text's digest, as a writer fault would."""
    lines = path.read_text().splitlines(keepends=True)
    assert old in lines[line_number]
    lines[line_number] = lines[line_number].replace(old, new, 1)
    path.write_text("".join(lines))
    if record:
        digests = json.loads(path.with_suffix(".inputs").read_text())
        digests["fragment"] = hashlib.sha256(path.read_bytes()).hexdigest()
        path.with_suffix(".inputs").write_text(json.dumps(digests))
    return line_number + 1


def test_edited_fragment_fails_the_merge_with_one_line(workspace, capsys):
    workspace.put_inverter()
    path = workspace.fragment("INVx1")
    workspace.merge(["INVx1"])
    line_number, value = first_table_value(path)
    edited(path, line_number, value, "abc")

    line = failing_command(capsys, workspace.root.parent, command("merge", "--out", "build/lib"))
    assert line == (
        f"uvdrop merge: error: fragment build/cells/R/{CORNER}/INVx1.lib differs from the text that the liberty step "
        f"wrote; delete it and run 'make', or run 'uvdrop liberty --flavour R --corner {CORNER} --cell INVx1'"
    )


@pytest.mark.parametrize("value", ["abc", "nan", "NaN", "inf", "-inf", "1e999", "", "1_0", "0x1p3", "1.2.3", "1e"])
def test_non_number_in_a_table_fails_the_merge_with_one_line(workspace, capsys, value):
    workspace.put_inverter()
    path = workspace.fragment("INVx1")
    line_number, old = first_table_value(path)
    written_line = edited(path, line_number, old, value, record=True)

    line = failing_command(capsys, workspace.root.parent, command("merge", "--out", "build/lib"))
    assert line.startswith(f"uvdrop merge: error: fragment build/cells/R/{CORNER}/INVx1.lib line {written_line}: ")
    assert f"table value '{value}' is not a number; delete it and run 'make'" in line


@pytest.mark.parametrize("value", ["-0", "+12.5", "1.25e-3", "1E+2", ".5", "5.", "1e308"])
def test_numbers_in_every_decimal_form_pass_the_merge(workspace, value):
    workspace.put_inverter()
    path = workspace.fragment("INVx1")
    line_number, old = first_table_value(path)
    edited(path, line_number, old, value, record=True)
    assert f'"{value}, ' in workspace.merge(["INVx1"]).read_text()


@pytest.mark.parametrize(
    "old, new, problem",
    [
        pytest.param("    area : 0.04374;", "    area : nan;", "area 'nan' is not a number", id="area"),
        pytest.param("      capacitance : 0.53;", "      capacitance : abc;", "capacitance 'abc' is not a number", id="capacitance"),
        pytest.param('      values ("', '      values (1, "', "table values is not a list of quoted numbers", id="unquoted"),
        pytest.param('    index_1 ("5");', "    index_1 (5);", "table index_1 is not a list of quoted numbers", id="index"),
    ],
)
def test_non_number_outside_a_table_row_fails_the_merge(workspace, old, new, problem):
    workspace.put_inverter()
    path = workspace.fragment("INVx1")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    digests = json.loads(path.with_suffix(".inputs").read_text())
    digests["fragment"] = hashlib.sha256(path.read_bytes()).hexdigest()
    path.with_suffix(".inputs").write_text(json.dumps(digests))
    with pytest.raises(UvdropError, match="INVx1.lib line [0-9]+: ") as raised:
        workspace.merge(["INVx1"])
    assert problem in str(raised.value)


def three_states():
    # each state is the slowest somewhere, and the state with the largest slew is another one
    delays = {
        "A1-Y-nB1_nB2": [[30.0, 12.0, 11.0], [14.0, 40.0, 16.0]],
        "A1-Y-nB1_B2": [[20.0, 31.0, 12.0], [13.0, 15.0, 41.0]],
        "A1-Y-B1_nB2": [[10.0, 11.0, 32.0], [42.0, 14.0, 17.0]],
    }
    slews = {
        "A1-Y-nB1_nB2": [[5.0, 52.0, 6.0], [7.0, 8.0, 60.0]],
        "A1-Y-nB1_B2": [[6.0, 7.0, 53.0], [61.0, 9.0, 8.0]],
        "A1-Y-B1_nB2": [[51.0, 8.0, 7.0], [8.0, 62.0, 9.0]],
    }
    states = []
    for name in delays:
        states.append(
            {
                "cell": "AOI221xp5",
                "arc": name,
                "index_1": [5.0, 10.0],
                "index_2": [0.72, 1.44, 2.88],
                "tables": {
                    "cell_fall": delays[name],
                    "fall_transition": slews[name],
                    "cell_rise": [[value + 1.0 for value in row] for row in delays[name]],
                    "rise_transition": [[value + 2.0 for value in row] for row in slews[name]],
                },
            }
        )
    return states


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_three_state_unconditional_group_takes_each_largest_value_separately(order):
    states = three_states()
    _, _, tables = combine_states([states[number] for number in order])
    assert tables["cell_fall"] == [[30.0, 31.0, 32.0], [42.0, 40.0, 41.0]]
    assert tables["fall_transition"] == [[51.0, 52.0, 53.0], [61.0, 62.0, 60.0]]
    assert tables["cell_rise"] == [[31.0, 32.0, 33.0], [43.0, 41.0, 42.0]]
    assert tables["rise_transition"] == [[53.0, 54.0, 55.0], [63.0, 64.0, 62.0]]


def test_single_edge_states_combine_into_their_own_edge():
    first, second, third = three_states()
    rising = {**first, "tables": {name: first["tables"][name] for name in ("cell_rise", "rise_transition")}}
    falling = {**second, "tables": {name: second["tables"][name] for name in ("cell_fall", "fall_transition")}}
    other = {**third, "tables": {name: third["tables"][name] for name in ("cell_fall", "fall_transition")}}
    for order in ((rising, falling, other), (other, falling, rising)):
        _, _, tables = combine_states(list(order))
        assert tables["cell_rise"] == rising["tables"]["cell_rise"]
        assert tables["rise_transition"] == rising["tables"]["rise_transition"]
        assert tables["cell_fall"] == np.maximum(falling["tables"]["cell_fall"], other["tables"]["cell_fall"]).tolist()
        assert tables["fall_transition"] == np.maximum(falling["tables"]["fall_transition"], other["tables"]["fall_transition"]).tolist()


def single_edge(data, output_edge):
    tables = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}[output_edge]
    waveform = {"rise": "ecsm_rise", "fall": "ecsm_fall"}[output_edge]
    return {
        **data,
        "output_edges": [output_edge],
        "tables": {name: data["tables"][name] for name in tables},
        "ecsm": {waveform: data["ecsm"][waveform]},
    }


def put_full_adder(tree, catalogue):
    cell = catalogue.cell("FAx1")
    for number, job in enumerate(cell_jobs(cell)):
        records = []
        for offset, arc in enumerate(job.arcs):
            data = arc_data(
                "FAx1", arc.name, lambda s, l, k=number + offset: 8.0 + k + 0.3 * s + 5.0 * l, lambda s, l, k=offset: 9.0 + k + 0.5 * s + 8.0 * l,
                sense=arc.sense,
            )
            if len(arc.output_edges) == 1:
                data = single_edge(data, arc.output_edges[0])
            records.append(data)
        if not job.joint:
            tree.put("FAx1", job.name, records[0])
            continue
        shared = {key: records[0][key] for key in ("cell", "corner", "flavour", "index_1", "index_2")}
        states = [{key: record[key] for key in ("arc", "sense", "output_edges", "tables", "ecsm", "receiver")} for record in records]
        tree.put("FAx1", job.name, {**shared, "job": job.name, "states": states})
    pins = pins_data("FAx1", cell.inputs)
    for state, values in zip(pins["leakage"], itertools.product((0, 1), repeat=3)):
        state["when"] = " * ".join(pin if value else f"!{pin}" for pin, value in zip(cell.inputs, values))
    tree.put("FAx1", "pins", pins)


def test_carry_to_sum_groups_are_written_with_when_and_sdf_cond(tmp_path, catalogue):
    tree = Tree(tmp_path, catalogue)
    put_full_adder(tree, catalogue)
    path = tree.fragment("FAx1")
    library = parse_liberty(path.read_text())
    (cell,) = library.get_groups("cell")
    (sum_pin,) = [pin for pin in cell.get_groups("pin") if pin.args[0] == "SN"]
    from_carry = [timing for timing in sum_pin.get_groups("timing") if timing["related_pin"] == "CON"]
    assert len(from_carry) == 7
    written = {}
    for timing in from_carry:
        tables = sorted(group.group_name for group in timing.groups if group.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
        when, sdf_cond = (str(timing[name] or "").strip('"') for name in ("when", "sdf_cond"))
        written[when] = (str(timing["timing_type"]), sdf_cond, tables)
    assert written["A * B * !CI"] == ("combinational_fall", "A & B & ~CI", ["cell_fall", "fall_transition"])
    assert written["!A * !B * CI"] == ("combinational_rise", "~A & ~B & CI", ["cell_rise", "rise_transition"])
    assert written[""] == ("combinational", "", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])



def read_with_opensta(tmp_path, library, commands=""):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n{commands}puts done\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    said = result.stdout + result.stderr
    assert result.returncode == 0 and "done" in said, said
    return said


@pytest.fixture
def full_adder_fragment(tmp_path, catalogue):
    tree = Tree(tmp_path, catalogue)
    put_full_adder(tree, catalogue)
    return tree.fragment("FAx1")


@pytest.mark.xfail(
    strict=True,
    reason="OpenSTA 3.1 warns 'timing group from output port' (1212) on every timing group whose related pin "
    "is an output, the kit's own FAx1 groups from CON included, and builds the arcs all the same",
)
def test_opensta_reads_the_carry_to_sum_groups_without_a_warning(tmp_path, full_adder_fragment):
    said = read_with_opensta(tmp_path, full_adder_fragment)
    assert not re.search(r"warning|error", said, re.IGNORECASE), said


def test_opensta_warns_only_on_the_carry_to_sum_groups_and_builds_their_arcs(tmp_path, full_adder_fragment):
    netlist = tmp_path / "adder.v"
    netlist.write_text(
        "module adder (a, b, ci, con, sn);\n  input a, b, ci;\n  output con, sn;\n"
        "  FAx1_ASAP7_75t_R u1 (.A(a), .B(b), .CI(ci), .CON(con), .SN(sn));\nendmodule\n"
    )
    said = read_with_opensta(
        tmp_path, full_adder_fragment, f"read_verilog {netlist}\nlink_design adder\nreport_edges -from u1/CON -to u1/SN\n"
    )
    lines = full_adder_fragment.read_text().splitlines()
    carry_groups = [number + 1 for number, line in enumerate(lines) if line.strip() == 'related_pin : "CON";']
    warned = [int(line) for line in re.findall(r"Warning 1212: \S+ line (\d+), timing group from output port", said)]
    assert len(carry_groups) == 7
    assert sorted(warned) == [number - 1 for number in carry_groups]
    others = [line for line in said.splitlines() if re.search(r"warning|error", line, re.IGNORECASE) and "Warning 1212" not in line]
    assert others == []
    assert re.search(r"^\s*CON -> SN combinational", said, re.MULTILINE), said
