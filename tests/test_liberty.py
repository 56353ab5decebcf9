import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, CORNER, FLAVOUR, KIT_CORNER, LOADS, ROOT, SLEWS, snapshot, write_description
from uvdrop import cli, kit
from uvdrop.arcs import cell_arcs, cell_jobs, timing_groups
from uvdrop.cells import Catalogue
from uvdrop.errors import UvdropError
from uvdrop.grid import allowed_miss, bilinear
from uvdrop.liberty import PIN_CAPACITANCE, combine_states, merge, timing_lines, vector, write_fragment
from uvdrop.measure import ECSM_LEVELS
from uvdrop.pins import characterise_pins
from uvdrop import fanout, window
from uvdrop.window import MATCHED, WINDOW, WRITTEN_DEFINITIONS, table_chain

FAULTS = Path(__file__).resolve().parent / "faults"
LIBRARY = "asap7sc7p5t_R_tt_630mv_25c.lib"
DEFINITIONS = ("swing", "trip", "mean")
MEASURED_CELLS = ("INVx1", "XNOR2xp5")
RECEIVER_NAMES = ("receiver_capacitance1_rise", "receiver_capacitance2_rise", "receiver_capacitance1_fall", "receiver_capacitance2_fall")


def waveform(delay, slew, output_rises):
    sign = 1.0 if output_rises else -1.0
    return [delay + sign * (level - 0.5) * slew / 0.8 for level in ECSM_LEVELS]


def inverter_slew(slew, load):
    """The made-up INVx1's rise_transition in ps; its fall_transition is 2.5 ps less."""
    return 4.5 + 0.4 * slew + 2.5 * load


# The made-up INVx1's FO4 slew by hand: its rise_transition at four times the 0.53 fF swing capacitance of
# pins_data, (4.5 + 2.5 * 2.12) / (1 - 0.4), in the last slew interval and off the load grid.
FO4_SLEW = (4.5 + 2.5 * 4 * 0.53) / (1 - 0.4)
# the made-up chain's factor on the window, which the written capacitances carry
CHAIN_FACTOR = 0.9


def receiver_tables(slews, loads, rise=0.51, fall=0.53, at=FO4_SLEW):
    """Made-up receiver capacitances in fF, each table with corners that all differ. The two tables of an edge
    lie 0.4 fF apart at the slew at and the first load, where their mean is rise or fall, and the mean grows by
    0.003 fF/ps along the slew."""
    tables = {}
    for edge, window in (("rise", rise), ("fall", fall)):
        for order, (spread, per_ps, per_ff) in enumerate(((-0.2, 0.004, 0.01), (0.2, 0.002, 0.03)), start=1):
            tables[f"receiver_capacitance{order}_{edge}"] = [
                [window + spread + per_ps * (s - at) + per_ff * (l - loads[0]) for l in loads] for s in slews
            ]
    return tables


def arc_data(cell, arc, delay, slew, slews=SLEWS, loads=LOADS, corner=CORNER, sense="negative_unate", window=(0.51, 0.53)):
    """Arc JSON in the shape characterise writes, from delay and slew functions of (slew, load); window gives
    the rise and fall window capacitance of the related pin at FO4_SLEW."""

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
        "receiver": receiver_tables(slews, loads, *window),
    }


def capacitances(rise=0.51, fall=0.53):
    """A pin's capacitances in the shape the pins step writes, each definition with its own values."""
    return {
        definition: {"rise": rise * scale, "fall": fall * scale, "capacitance": max(rise, fall) * scale}
        for definition, scale in (("swing", 1.0), ("trip", 0.75), ("mean", 0.875))
    }


def pins_data(cell, inputs, corner=CORNER):
    states = [{"when": f"state{number}", "power_pw": 10.0 + number} for number in range(2 ** len(inputs))]
    return {
        "cell": cell,
        "corner": corner,
        "flavour": "R",
        "vdd": 0.63,
        "capacitance_ff": {pin: capacitances() for pin in inputs},
        "charges": [],
        "leakage": states,
        "leakage_mean_pw": sum(state["power_pw"] for state in states) / len(states),
    }


def inverter_arc(scale=1.0, corner=CORNER, window=(0.51, 0.53)):
    """The made-up INVx1's arc, its delays scaled by scale. Its transitions stay as they are, so that the chain
    of the FO4 slew settles at FO4_SLEW whatever the scale."""
    return arc_data(
        "INVx1",
        "A-Y",
        lambda s, l: scale * (3.217 + 0.31337 * s + 4.1234 * l),
        inverter_slew,
        corner=corner,
        window=window,
    )


def xnor_arcs(window=(0.51, 0.53)):
    return {
        name: arc_data(
            "XNOR2xp5", name, lambda s, l, k=k: 6.0 + k + 0.3 * s + 5.0 * l, lambda s, l, k=k: 9.0 + k + 0.5 * s + 8.0 * l, window=window
        )
        for k, name in enumerate(["A-Y-B", "A-Y-nB", "B-Y-A", "B-Y-nA"])
    }


def chain_data(arc, window, factor=CHAIN_FACTOR, corner=CORNER):
    """A chain result whose timed delays the arc's tables give with the window capacitances times factor."""
    capacitances = {edge: factor * window[edge] for edge in ("rise", "fall")}
    edges = {}
    for name in fanout.EDGES:
        delays = table_chain(arc, capacitances, name == "rise")
        stages = [{"delay": delay, "slew": 10.0, "input_slew": 10.0} for delay in delays]
        edges[name] = {"stop": 500.0, "stages": stages, "timed_delay": fanout.timed_delay(stages)}
    return {
        "cell": "INVx1", "corner": corner, "flavour": "R", "input_slew_ps": fanout.INPUT_SLEW_PS, "stages": fanout.STAGES,
        "fanout": fanout.FANOUT, "branch": fanout.BRANCH, "timed_stages": [fanout.FIRST_TIMED, fanout.LAST_TIMED],
        "step_ps": fanout.STEP_PS, "edges": edges, "ngspice_runs": 2, "cached": 0,
    }


def put_chain(arcs_root, corner=CORNER, factor=CHAIN_FACTOR):
    """The chain result of the INVx1 results in place, with its factor on their window planted."""
    arc, pins = window.reference_results("R", corner, arcs_root)
    capacitances = window.window_capacitances(["A"], [("A", arc)], window.chain_slew(arc, pins))["A"]
    path = fanout.result_path("R", corner, arcs_root)
    path.write_text(json.dumps(chain_data(arc, capacitances, factor, corner)))
    return path


def put_reference(arcs_root, corner=CORNER, arc=None):
    """The made-up INVx1's arc, pin and chain results, which every fragment of the corner reads for its FO4 slew
    and the chain's factor."""
    folder = Path(arcs_root) / "R" / corner / "INVx1"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "A-Y.json").write_text(json.dumps(arc or inverter_arc(corner=corner)))
    (folder / "pins.json").write_text(json.dumps(pins_data("INVx1", ["A"], corner)))
    put_chain(arcs_root, corner)


class Tree:
    """A build tree under tmp_path with the kit, arcs, cells and lib roots, and the made-up INVx1's results
    that every fragment reads."""

    def __init__(self, root, catalogue):
        self.root = Path(root)
        self.catalogue = catalogue
        self.kit = self.root / "kit"
        self.arcs = self.root / "arcs"
        self.cells = self.root / "cells"
        self.lib = self.root / "lib"
        write_description(self.kit)
        put_reference(self.arcs)

    def put(self, cell, name, data):
        path = self.arcs / "R" / CORNER / cell / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
        return path

    def put_inverter(self, scale=1.0, window=(0.51, 0.53)):
        put_reference(self.arcs, arc=inverter_arc(scale, window=window))

    def put_xnor(self, skip=(), window=(0.51, 0.53)):
        for name, data in xnor_arcs(window).items():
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
    first = waveform(3.217 + 0.31337 * 5.0 + 4.1234 * 0.72, 4.5 + 0.4 * 5.0 + 2.5 * 0.72, True)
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


def written_tables(lines):
    """The tables of timing group lines, read back with the Liberty parser, by name."""
    text = "\n".join(["library (l) {", "  cell (c) {", "    pin (Y) {", *lines, "    }", "  }", "}"])
    (timing,) = parse_liberty(text).get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")
    return {str(group.group_name): np.asarray(group.get_array("values")) for group in timing.groups}


def crossing_receivers(loads, state):
    """Receiver tables in which each of two states is the larger at some points, and the larger of
    receiver_capacitance1 and receiver_capacitance2 is not the same state."""
    tables = {}
    for number, name in enumerate(sorted(RECEIVER_NAMES)):
        order = 1 if "capacitance1" in name else -1
        slope = order * (0.02 if state else -0.02)
        tables[name] = [[0.5 + 0.1 * number + 0.001 * slew + slope * (load - 1.5) for load in loads] for slew in SLEWS]
    return tables


@pytest.mark.parametrize("first", [0, 1])
def test_unconditional_receiver_tables_are_the_largest_over_the_states_at_each_point(catalogue, first):
    cell = catalogue.cell("MAJx2")
    loads, _, data = crossover_states()
    for state, record in enumerate(data):
        record["receiver"] = crossing_receivers(loads, state)
    arcs_data = {arc.name: {**data[(number + first) % 2], "arc": arc.name} for number, arc in enumerate(cell_arcs(cell))}

    unconditional = [group for group in timing_groups(cell) if not group.single_state]
    assert len(unconditional) == 3
    for group in timing_groups(cell):
        written = written_tables(timing_lines(group, arcs_data, 6))
        assert sorted(name for name in written if name.startswith("receiver")) == sorted(RECEIVER_NAMES), group
        states = [arcs_data[arc.name]["receiver"] for arc in group.arcs]
        for name in RECEIVER_NAMES:
            expected = np.max([np.asarray(state[name]) for state in states], axis=0)
            assert np.allclose(written[name], expected, rtol=1e-6, atol=0), (group, name)
        if not group.single_state:
            # every state sets some points of every table
            for name in RECEIVER_NAMES:
                for state in states:
                    assert np.isclose(written[name], state[name], rtol=1e-6).any() and not np.isclose(written[name], state[name], rtol=1e-6).all()


@pytest.mark.parametrize("key", ["tables", "ecsm", "receiver", "sense", "index_2"])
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


@pytest.mark.parametrize(
    "change, problem",
    [
        pytest.param(lambda tables: tables.pop("receiver_capacitance2_fall"), "receiver.receiver_capacitance2_fall is missing", id="missing"),
        pytest.param(lambda tables: tables["receiver_capacitance1_rise"][1].__setitem__(2, "abc"), "receiver.receiver_capacitance1_rise[1][2] is 'abc', not a number", id="text"),
        pytest.param(lambda tables: tables["receiver_capacitance2_rise"][0].__setitem__(0, None), "receiver.receiver_capacitance2_rise[0][0] is None, not a number", id="null"),
        pytest.param(lambda tables: tables["receiver_capacitance1_fall"].pop(), "receiver.receiver_capacitance1_fall has 2 rows, index_1 has 3", id="short"),
    ],
)
def test_bad_receiver_table_stops_the_writer_with_one_line(workspace, capsys, change, problem):
    data = inverter_arc()
    change(data["receiver"])
    workspace.put("INVx1", "A-Y", data)
    workspace.put("INVx1", "pins", pins_data("INVx1", ["A"]))
    line = failing_command(capsys, workspace.root.parent, command("liberty"))
    assert line == f"uvdrop liberty: error: arc result build/arcs/R/{CORNER}/INVx1/A-Y.json: {problem}"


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


@pytest.mark.parametrize("definition, rise, fall", [("window", 0.51, 0.53), ("trip", 0.3825, 0.3975)])
def test_liberty_command_writes_the_definition_given(workspace, definition, rise, fall):
    workspace.put_inverter()
    assert cli.main(command("liberty", "--capacitance", definition)) == 0
    text = (workspace.cells / "R" / CORNER / "INVx1.lib").read_text()
    assert f"      capacitance : {fall:g};\n      rise_capacitance : {rise:g};\n      fall_capacitance : {fall:g};\n" in text
    assert text.splitlines()[1].endswith("--cell INVx1 */" if definition == PIN_CAPACITANCE else f"--capacitance {definition} */")


def test_liberty_command_with_an_unknown_definition_names_the_five(workspace, capsys):
    workspace.put_inverter()
    line = failing_command(capsys, workspace.root.parent, command("liberty", "--capacitance", "median"))
    assert line == "uvdrop liberty: error: unknown pin capacitance definition 'median'; the library writes swing, trip, mean, window, matched"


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
        pytest.param("      capacitance : 0.477;", "      capacitance : abc;", "capacitance 'abc' is not a number", id="capacitance"),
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
    assert written["!A * !B * CI"] == ("combinational_fall", "~A & ~B & CI", ["cell_fall", "fall_transition"])
    assert written["A * B * !CI"] == ("combinational_rise", "A & B & ~CI", ["cell_rise", "rise_transition"])
    assert written[""] == ("combinational", "", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])



def test_receiver_tables_are_written_in_the_groups_from_inputs_alone(tmp_path, catalogue):
    tree = Tree(tmp_path, catalogue)
    put_full_adder(tree, catalogue)
    _, cell = parsed_cell(tree.fragment("FAx1"))
    counted = {"CON": 0, "inputs": 0}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            names = sorted(str(group.group_name) for group in timing.groups if str(group.group_name).startswith("receiver"))
            if related == "CON":
                assert names == [], timing
                counted["CON"] += 1
            else:
                assert related in ("A", "B", "CI")
                assert names == sorted(RECEIVER_NAMES), (related, str(timing["when"]))
                counted["inputs"] += 1
    assert counted["CON"] == 7 and counted["inputs"] > 0


def read_with_yosys(library):
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True, timeout=120)
    said = result.stdout + result.stderr
    assert result.returncode == 0 and "Imported 1 cell types from liberty file." in said, said
    return said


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

    # the groups from the inputs carry receiver tables, which OpenSTA passes without a word
    assert sum(line.strip().startswith("receiver_capacitance") for line in lines) > 0


def test_opensta_and_yosys_read_receiver_tables_under_when_without_a_warning(tmp_path, tree):
    tree.put_xnor()
    pins = pins_data("XNOR2xp5", ["A", "B"])
    for state, values in zip(pins["leakage"], itertools.product((0, 1), repeat=2)):
        state["when"] = " * ".join(pin if value else f"!{pin}" for pin, value in zip("AB", values))
    tree.put("XNOR2xp5", "pins", pins)
    path = tree.fragment("XNOR2xp5")
    assert path.read_text().count("receiver_capacitance1_rise (delay_template) {") == 4
    for said in (read_with_opensta(tmp_path, path), read_with_yosys(path)):
        assert not re.search(r"warning|error", said, re.IGNORECASE), said


def test_yosys_reads_the_receiver_tables_without_a_warning(full_adder_fragment):
    assert "receiver_capacitance2_fall (delay_template) {" in full_adder_fragment.read_text()
    said = read_with_yosys(full_adder_fragment)
    assert not re.search(r"warning|error", said, re.IGNORECASE), said


# written pin capacitances against the pins results

def put_kit_corner_arcs(arcs_root, catalogue):
    """Made-up arc results of the measured cells at the kit corner, one file per job, each arc with window
    capacitances of its own so that another arc of a pin gives each edge's largest."""
    for cell_name in MEASURED_CELLS:
        for number, job in enumerate(cell_jobs(catalogue.cell(cell_name))):
            (arc,) = job.arcs
            data = arc_data(
                cell_name, arc.name, lambda s, l, k=number: 6.0 + k + 0.3 * s + 5.0 * l, inverter_slew,
                corner=KIT_CORNER, sense=arc.sense, window=(0.5 + 0.02 * number, 0.56 - 0.02 * number),
            )
            path = Path(arcs_root) / FLAVOUR / KIT_CORNER / cell_name / f"{job.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))
            if cell_name == "INVx1":
                # the pins step has not run yet, so the chain takes the arc's window at FO4_SLEW until put_chain
                chain = chain_data(data, {"rise": 0.5, "fall": 0.56}, corner=KIT_CORNER)
                fanout.result_path(FLAVOUR, KIT_CORNER, arcs_root).write_text(json.dumps(chain))


def from_charges(pins, header):
    """Each input's capacitances in fF by each definition, the largest over side states for each edge,
    recomputed from the charge of every run."""
    vdd = pins["vdd"]
    trip_swing = {"rise": header["input_threshold_pct_rise"] / 100, "fall": 1 - header["input_threshold_pct_fall"] / 100}
    values = {}
    for run in pins["charges"]:
        swing = abs(run["swing_fc"]) / vdd
        trip = abs(run["trip_fc"]) / (trip_swing[run["edge"]] * vdd)
        for definition, value in (("swing", swing), ("trip", trip), ("mean", (swing + trip) / 2)):
            edges = values.setdefault(run["pin"], {}).setdefault(definition, {})
            edges[run["edge"]] = max(edges.get(run["edge"], value), value)
    for by_definition in values.values():
        for edges in by_definition.values():
            edges["capacitance"] = max(edges["rise"], edges["fall"])
    return values


def straight_in_slew(table, slews, slew, column):
    """A table's value at slew along one load column, by hand along the slew interval that holds it."""
    i = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    share = (slew - slews[i]) / (slews[i + 1] - slews[i])
    return table[i][column] + share * (table[i + 1][column] - table[i][column])


def fo4_by_hand(arc, swing):
    """The made-up INVx1's FO4 slew: where its rise_transition, the larger one, meets the input slew at four times
    swing, solved in the last slew interval, where its value runs straight in the slew."""
    slews, loads, table = arc["index_1"], arc["index_2"], arc["tables"]["rise_transition"]
    load = 4 * swing
    j = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    share = (load - loads[j]) / (loads[j + 1] - loads[j])
    first, last = (row[j] + share * (row[j + 1] - row[j]) for row in table[-2:])
    slope = (last - first) / (slews[-1] - slews[-2])
    slew = (first - slope * slews[-2]) / (1 - slope)
    assert slews[-2] < slew < slews[-1] and load not in loads
    return slew


def window_by_hand(arcs_root, cell, slew):
    """Each input's window capacitances in fF: the mean of its two receiver tables at slew and the first load,
    the largest over its arcs for each edge, read from the arc results by hand."""
    values = {pin: {} for pin in cell.inputs}
    for job in cell_jobs(cell):
        arc = json.loads((Path(arcs_root) / FLAVOUR / KIT_CORNER / cell.name / f"{job.name}.json").read_text())
        edges = values[job.arcs[0].related]
        for edge in ("rise", "fall"):
            first, second = (
                straight_in_slew(arc["receiver"][f"receiver_capacitance{order}_{edge}"], arc["index_1"], slew, 0) for order in (1, 2)
            )
            edges[edge] = max(edges.get(edge, 0.0), (first + second) / 2)
    for edges in values.values():
        edges["capacitance"] = max(edges["rise"], edges["fall"])
    return values


def misses(fragment, expected, definition):
    """Every written capacitance of the fragment's input pins that differs from its definition's value."""
    _, cell = parsed_cell(fragment)
    found = []
    written_pins = [pin for pin in cell.get_groups("pin") if str(pin["direction"]) == "input"]
    assert sorted(str(pin.args[0]) for pin in written_pins) == sorted(expected)
    for pin in written_pins:
        name = str(pin.args[0])
        for key, attribute in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"), ("capacitance", "capacitance")):
            written = float(pin[attribute])
            value = expected[name][key]
            if written != pytest.approx(value, rel=1e-5):
                found.append(f"{cell.args[0]} pin {name} {attribute} {written:g} fF, {definition} by hand {value:.6g} fF")
    return found


@pytest.fixture(scope="module")
def measured_pins(catalogue, kit_root, tmp_path_factory):
    """Pins results of the measured cells at the kit corner, beside made-up arc results."""
    folder = tmp_path_factory.mktemp("measured_pins")
    for cell_name in MEASURED_CELLS:
        characterise_pins(
            catalogue, FLAVOUR, KIT_CORNER, cell_name, out_root=folder / "arcs", kit_root=kit_root,
            cache_root=folder / "cache", run_root=folder / "run",
        )
    put_kit_corner_arcs(folder / "arcs", catalogue)
    put_chain(folder / "arcs", KIT_CORNER)
    return folder


def pins_result(arcs_root, cell_name):
    return json.loads((Path(arcs_root) / FLAVOUR / KIT_CORNER / cell_name / "pins.json").read_text())


@pytest.mark.ngspice
@pytest.mark.parametrize("definition", WRITTEN_DEFINITIONS)
def test_written_capacitances_follow_their_definition_by_hand(catalogue, description, kit_root, measured_pins, definition):
    header = description["header"]
    assert (header["input_threshold_pct_rise"], header["input_threshold_pct_fall"]) == (50, 50)
    arcs_root = measured_pins / "arcs"
    reference = json.loads((arcs_root / FLAVOUR / KIT_CORNER / "INVx1" / "A-Y.json").read_text())
    slew = fo4_by_hand(reference, pins_result(arcs_root, "INVx1")["capacitance_ff"]["A"]["swing"]["capacitance"])
    for cell_name in MEASURED_CELLS:
        pins = pins_result(arcs_root, cell_name)
        assert pins["vdd"] == description["vdd"]
        runs = {(run["pin"], run["edge"]) for run in pins["charges"]}
        cell = catalogue.cell(cell_name)
        assert len(pins["charges"]) == len(runs) * 2 ** (len(cell.inputs) - 1) and len(runs) == 2 * len(cell.inputs)

        fragment = write_fragment(
            catalogue, FLAVOUR, KIT_CORNER, cell_name, measured_pins / "cells" / definition, arcs_root, kit_root,
            definition=definition,
        )
        if definition in (WINDOW, MATCHED):
            factor = CHAIN_FACTOR if definition == MATCHED else 1.0
            expected = {pin: {key: factor * value for key, value in edges.items()}
                        for pin, edges in window_by_hand(arcs_root, cell, slew).items()}
        else:
            expected = {pin: values[definition] for pin, values in from_charges(pins, header).items()}
        for pin, edges in expected.items():
            print(f"{cell_name} pin {pin} {definition}: rise {edges['rise']:.4f} fF, fall {edges['fall']:.4f} fF")
        assert misses(fragment, expected, definition) == []

    # the FO4 slew lies more than 1 ps from FO4_SLEW, where the window values were set, so a window read at
    # another slew misses
    assert abs(slew - FO4_SLEW) > 1.0


@pytest.mark.ngspice
def test_fragment_without_a_definition_writes_the_librarys_own(catalogue, kit_root, measured_pins):
    plain = write_fragment(catalogue, FLAVOUR, KIT_CORNER, "XNOR2xp5", measured_pins / "plain", measured_pins / "arcs", kit_root)
    chosen = write_fragment(
        catalogue, FLAVOUR, KIT_CORNER, "XNOR2xp5", measured_pins / "chosen", measured_pins / "arcs", kit_root, definition=PIN_CAPACITANCE
    )
    assert plain.read_text() == chosen.read_text()


def test_unknown_definition_stops_the_writer(tree):
    tree.put_inverter()
    with pytest.raises(UvdropError, match="unknown pin capacitance definition 'median'; the library writes swing, trip, mean, window, matched$"):
        write_fragment(tree.catalogue, "R", CORNER, "INVx1", tree.cells, tree.arcs, tree.kit, definition="median")
    assert not tree.cells.exists()


def written_capacitances(fragment):
    _, cell = parsed_cell(fragment)
    names = ("rise_capacitance", "fall_capacitance", "capacitance")
    return {
        str(pin.args[0]): [float(pin[name]) for name in names] for pin in cell.get_groups("pin") if str(pin["direction"]) == "input"
    }


def test_window_capacitance_is_each_edges_largest_side_state_at_the_fo4_slew_by_hand(tree):
    windows = {"A-Y-B": (0.61, 0.52), "A-Y-nB": (0.55, 0.58), "B-Y-A": (0.7, 0.8), "B-Y-nA": (0.72, 0.75)}
    for name, data in xnor_arcs().items():
        tree.put("XNOR2xp5", name, {**data, "receiver": receiver_tables(SLEWS, LOADS, *windows[name])})
    tree.put("XNOR2xp5", "pins", pins_data("XNOR2xp5", ["A", "B"]))
    pins = pins_data("INVx1", ["A"])
    pins["capacitance_ff"]["A"]["swing"]["capacitance"] = 0.6
    tree.put("INVx1", "pins", pins)

    # four times 0.6 fF takes the FO4 slew to (4.5 + 2.5 * 2.4) / 0.6 = 17.5 ps, where each mean lies 0.003 fF/ps on
    shift = 0.003 * (17.5 - FO4_SLEW)
    written = written_capacitances(write_fragment(tree.catalogue, "R", CORNER, "XNOR2xp5", tree.root / "window", tree.arcs, tree.kit, definition=WINDOW))
    assert written["A"] == pytest.approx([0.61 + shift, 0.58 + shift, 0.61 + shift], rel=1e-5)
    assert written["B"] == pytest.approx([0.72 + shift, 0.8 + shift, 0.8 + shift], rel=1e-5)

    # the library's own definition carries the chain's factor on each of them
    put_chain(tree.arcs)
    matched = written_capacitances(tree.fragment("XNOR2xp5"))
    assert matched == {pin: pytest.approx([CHAIN_FACTOR * value for value in values], rel=1e-5) for pin, values in written.items()}

    # the pins step's definitions leave the receiver tables and the FO4 slew alone
    mean = written_capacitances(write_fragment(tree.catalogue, "R", CORNER, "XNOR2xp5", tree.root / "mean", tree.arcs, tree.kit, definition="mean"))
    assert mean == {pin: pytest.approx([0.875 * 0.51, 0.875 * 0.53, 0.875 * 0.53], rel=1e-5) for pin in ("A", "B")}


def test_changed_reference_inverter_makes_every_fragment_stale(tree):
    tree.put_xnor()
    tree.fragment("XNOR2xp5")
    tree.merge(["XNOR2xp5"])
    tree.put("INVx1", "A-Y", inverter_arc(scale=1.01))
    with pytest.raises(UvdropError, match="XNOR2xp5.lib is out of date"):
        tree.merge(["XNOR2xp5"])


@pytest.mark.parametrize("definition", ["swing", "window"])
@pytest.mark.parametrize("name", ["A-Y", "pins"])
def test_missing_reference_result_stops_the_writer_for_every_definition(tree, definition, name):
    tree.put_xnor()
    (tree.arcs / "R" / CORNER / "INVx1" / f"{name}.json").unlink()
    with pytest.raises(UvdropError, match=f"missing characterisation result .*/INVx1/{name}.json"):
        write_fragment(tree.catalogue, "R", CORNER, "XNOR2xp5", tree.cells, tree.arcs, tree.kit, definition=definition)
    assert not tree.cells.exists()


COPY_RUN = """
import sys

import uvdrop
from uvdrop.cells import Catalogue
from uvdrop.liberty import write_fragment
from uvdrop.pins import characterise_pins

catalogue_path, kit_root, folder, *cells = sys.argv[1:]
catalogue = Catalogue(catalogue_path)
print(uvdrop.__file__)
for cell in cells:
    characterise_pins(
        catalogue, "R", "{corner}", cell, out_root=f"{{folder}}/arcs", kit_root=kit_root,
        cache_root=f"{{folder}}/cache", run_root=f"{{folder}}/run",
    )
    for definition in ("swing", "trip", "mean"):
        write_fragment(catalogue, "R", "{corner}", cell, f"{{folder}}/cells/{{definition}}", f"{{folder}}/arcs", kit_root, definition=definition)
""".format(corner=KIT_CORNER)


@pytest.mark.ngspice
def test_planted_full_swing_divisor_fails_the_comparison(catalogue, description, kit_root, tmp_path):
    assert shutil.which("patch"), "patch is not installed, so the planted divisor cannot be applied"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "uvdrop", copy / "uvdrop", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(
        ["patch", "-p1", "-d", str(copy), "-i", str(FAULTS / "pins_swing_over_0p8_vdd.patch")], capture_output=True, text=True
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr

    work = tmp_path / "work"
    put_kit_corner_arcs(work / "arcs", catalogue)
    result = subprocess.run(
        [sys.executable, "-c", COPY_RUN, str(ROOT / "cells.toml"), str(kit_root), str(work), *MEASURED_CELLS],
        cwd=tmp_path,
        env={**os.environ, "PYTHONPATH": str(copy)},
        capture_output=True,
        text=True,
        timeout=900,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[0] == str(copy / "uvdrop" / "__init__.py")

    # the trip definition does not use the full-swing charge, so it alone still holds
    header = description["header"]
    for cell_name in MEASURED_CELLS:
        pins = pins_result(work / "arcs", cell_name)
        inputs = len(catalogue.cell(cell_name).inputs)
        for definition in DEFINITIONS:
            expected = {pin: values[definition] for pin, values in from_charges(pins, header).items()}
            found = misses(work / "cells" / definition / FLAVOUR / KIT_CORNER / f"{cell_name}.lib", expected, definition)
            if definition == "trip":
                assert found == []
            else:
                assert len(found) == 3 * inputs, found
