import json
from functools import partial
from pathlib import Path

import pytest

from conftest import FLAVOUR, KIT_CORNER, ROOT, deck_fields, put_measured_reference, run_reference, simulator, snapshot
from test_liberty import CHAIN_FACTOR, FO4_SLEW, inverter_arc, put_chain
from uvdrop import cli, conload, files, kit, spice
from uvdrop.arcs import find_arc
from uvdrop.corners import corner
from uvdrop.errors import UvdropError
from uvdrop.liberty import PIN_CAPACITANCE
from uvdrop.results import DEFINITIONS

CATALOGUE = str(ROOT / "cells.toml")
POINT = (20.0, 1.44)


@pytest.fixture(scope="module")
def receiver(catalogue, kit_root, tmp_path_factory):
    """INVx1's input capacitance at the kit corner as the library writes it, from the pins step and INVx1's arc
    measured around the corner's FO4 slew."""
    description = kit.corner_description(FLAVOUR, KIT_CORNER, kit_root)
    arcs_root = put_measured_reference(description, catalogue, kit_root, tmp_path_factory.mktemp("receiver"))
    return conload.receiver_capacitance(FLAVOUR, KIT_CORNER, arcs_root)


def swept(carry_load):
    return partial(conload.CarryLoadSimulator, carry_load=carry_load)


def pin_result(corner=KIT_CORNER, capacitance=0.6):
    """INVx1's pin result with each definition of the capacitance a value of its own."""
    definitions = {"swing": capacitance, "trip": 0.75 * capacitance, "mean": 0.875 * capacitance}
    return {
        "cell": "INVx1",
        "corner": corner,
        "flavour": FLAVOUR,
        "vdd": 0.7,
        "capacitance_ff": {"A": {name: {"rise": value, "fall": value, "capacitance": value} for name, value in definitions.items()}},
        "charges": [],
        "leakage": [{"when": "A", "power_pw": 10.0}, {"when": "!A", "power_pw": 12.0}],
        "leakage_mean_pw": 11.0,
    }


# the second simulation

@pytest.mark.ngspice
def test_swept_point_against_meas(description, catalogue, receiver, tmp_path):
    carry_load = conload.RECEIVERS * receiver
    arc = simulator(description, catalogue, "FAx1", "A-SN-B_nCI", tmp_path, kind=swept(carry_load))
    measured = arc.simulate([POINT])[POINT]

    block = arc._point_block(True, *POINT, 300.0, 0.5, "waveform.txt", "current.txt")
    assert f"alter cload_con {carry_load:.6g}f" in block
    assert "alter cload_sn 1.44f" in block

    output, values = run_reference(
        "fax1_sum_delay.sp",
        tmp_path / "reference",
        **deck_fields(description, "FAx1"),
        options=spice.options(description["vdd"]),
        half=f"{description['vdd'] / 2:.6g}",
        con_load=f"{carry_load:.6g}",
        sn_load=f"{POINT[1]:g}",
    )
    assert "sum_delay" in values, output[-2000:]
    expected = values["sum_delay"] * 1e12

    # B high and CI low make SN follow A, so a rising A gives cell_rise
    print(f"A to SN, CON at {carry_load:.3f} fF: {measured['cell_rise']:.3f} ps, meas {expected:.3f} ps")
    assert measured["cell_rise"] == pytest.approx(expected, rel=0.01)


# the trend

@pytest.mark.ngspice
def test_sum_delay_follows_the_con_load_only_where_con_switches(description, catalogue, receiver, tmp_path):
    loads = conload.carry_loads(receiver)
    chosen = [loads[0], loads[2], loads[-1]]
    rows = {}
    for arc_name in ("A-SN-B_nCI", "A-SN-B_CI"):
        cell = catalogue.cell("FAx1")
        arc = find_arc(cell, arc_name)
        run = spice.Run(arc_name, tmp_path / "run")
        cache = spice.Cache(tmp_path / "cache", measurer=conload.__name__)
        found, _ = conload.sweep_arc(description, cell, arc, chosen, run, cache)
        rows[arc_name] = [row for row in found if row["sn_load_ff"] == POINT[1]]

    assert all(row["con_switches"] for row in rows["A-SN-B_nCI"])
    assert not any(row["con_switches"] for row in rows["A-SN-B_CI"])
    for switching, static in zip(rows["A-SN-B_nCI"], rows["A-SN-B_CI"], strict=True):
        delays = switching["delays_ps"]
        assert all(later > earlier for earlier, later in zip(delays, delays[1:])), switching
        switching_spread = max(delays) - min(delays)
        static_spread = max(static["delays_ps"]) - min(static["delays_ps"])
        print(f"input {switching['input_edge']}: {switching_spread:.2f} ps where CON switches, {static_spread:.2f} ps where it does not")
        assert static_spread < 0.1 * switching_spread


@pytest.mark.ngspice
def test_table_condition_resolves_at_ff_700mv_0c(catalogue, tmp_path):
    """FAx1 with A, B and CI high reached no operating point here within ngspice's default 100 iterations."""
    kit.build_kit(catalogue, FLAVOUR, [corner("ff_700mv_0c")], out_root=tmp_path / "kit")
    description = kit.corner_description(FLAVOUR, "ff_700mv_0c", tmp_path / "kit")
    arc = simulator(description, catalogue, "FAx1", "A-SN-B_CI", tmp_path, kind=swept(None))
    measured = arc.simulate([POINT])[POINT]
    assert measured["cell_rise"] > 0


def test_con_switches_where_the_other_inputs_differ(catalogue):
    cell = catalogue.cell("FAx1")
    arcs = conload.sum_arcs(cell)
    assert len(arcs) == 12
    for arc in arcs:
        others = [value for _, value in arc.state]
        assert conload.carry_switches(cell, arc) == (others[0] != others[1]), arc.name


# the point block

def test_table_condition_keeps_the_arc_deck(description, catalogue, tmp_path):
    plain = simulator(description, catalogue, "FAx1", "A-SN-B_nCI", tmp_path)
    table = simulator(description, catalogue, "FAx1", "A-SN-B_nCI", tmp_path, kind=swept(None))
    arguments = (True, *POINT, 300.0, 0.5, "waveform.txt", "current.txt")
    assert table._point_block(*arguments) == plain._point_block(*arguments)


def test_only_the_con_load_is_swept(description, catalogue, tmp_path):
    plain = simulator(description, catalogue, "FAx1", "A-SN-B_nCI", tmp_path)
    heavy = simulator(description, catalogue, "FAx1", "A-SN-B_nCI", tmp_path, kind=swept(2.46))
    arguments = (False, 20.0, 5.76, 300.0, 0.5, "waveform.txt", "current.txt")
    before = plain._point_block(*arguments).splitlines()
    after = heavy._point_block(*arguments).splitlines()
    changed = [(old, new) for old, new in zip(before, after, strict=True) if old != new]
    assert changed == [("alter cload_con 5.76f", "alter cload_con 2.46f")]


def test_cell_without_a_con_load_fails(description, catalogue, tmp_path):
    with pytest.raises(UvdropError, match="INVx1 has no output CON whose load could be swept"):
        simulator(description, catalogue, "INVx1", "A-Y", tmp_path, kind=swept(1.0))


# loads, bound and worst change

def test_con_loads_are_geometric_up_to_four_receivers():
    loads = conload.carry_loads(0.6)
    assert len(loads) == 5
    assert loads[0] == pytest.approx(0.72)
    assert loads[-1] == pytest.approx(2.4)
    ratios = [later / earlier for earlier, later in zip(loads, loads[1:])]
    assert ratios == pytest.approx([ratios[0]] * 4)


@pytest.mark.parametrize("capacitance, fails", [(0.18, True), (0.1801, False)])
def test_four_receivers_must_exceed_the_lightest_load(capacitance, fails):
    if fails:
        with pytest.raises(UvdropError, match="not above the lightest CON load of 0.72 fF"):
            conload.carry_loads(capacitance)
    else:
        assert conload.carry_loads(capacitance)[-1] == pytest.approx(0.7204)


@pytest.mark.parametrize(
    "change, table_delay, holds",
    [
        (5.0, 100.0, True),
        (5.01, 100.0, False),
        (-5.01, 100.0, False),
        (2.0, 20.0, True),
        (2.01, 20.0, False),
        (-2.01, 20.0, False),
    ],
)
def test_bound_is_five_percent_or_two_ps(change, table_delay, holds):
    assert conload.within_bound(change, table_delay) is holds


@pytest.mark.parametrize("changes, expected", [([3.0, -5.0], 1), ([-5.0, 3.0], 0), ([-3.0, 5.0], 1), ([5.0, -3.0], 0)])
def test_largest_change_by_magnitude_in_both_orders(changes, expected):
    assert conload.largest_change(changes) == expected


def test_row_changes_against_the_table_condition():
    row = conload.sweep_row("A-SN-B_nCI", True, True, True, 1.44, [0.72, 1.0, 2.0], [40.0, 52.0, 60.0], 50.0)
    assert row["change_ps"] == pytest.approx([-10.0, 2.0, 10.0])
    assert row["change_pct"] == pytest.approx([-20.0, 4.0, 20.0])
    assert row["largest_change_ps"] == pytest.approx(-10.0)
    assert row["largest_change_pct"] == pytest.approx(-20.0)
    assert row["largest_change_con_ff"] == 0.72
    assert row["within_bound"] == [False, True, False]


def test_rows_take_the_delay_of_the_output_edge(catalogue):
    cell = catalogue.cell("FAx1")
    loads = [0.72, 2.0]
    measured = {}
    for offset, load in enumerate([None, *loads]):
        measured[load] = {
            (20.0, sum_load): {"cell_rise": 100.0 + 10 * offset + sum_load, "cell_fall": 200.0 + 10 * offset + sum_load}
            for sum_load in conload.SUM_LOADS_FF
        }

    # A-SN-B_CI is negative_unate, so a rising A gives a falling SN
    rows = conload.arc_rows(cell, find_arc(cell, "A-SN-B_CI"), loads, measured)
    first = rows[0]
    assert (first["input_edge"], first["output_edge"], first["sn_load_ff"]) == ("rise", "fall", 1.44)
    assert first["table_delay_ps"] == pytest.approx(201.44)
    assert first["delays_ps"] == pytest.approx([211.44, 221.44])
    last = rows[-1]
    assert (last["input_edge"], last["output_edge"], last["sn_load_ff"]) == ("fall", "rise", 5.76)
    assert last["table_delay_ps"] == pytest.approx(105.76)
    assert len(rows) == 4


def judged(*within):
    return [{"arc": f"arc{index}", "within_bound": list(flags)} for index, flags in enumerate(within)]


def test_holding_loads_need_every_row():
    loads = [0.72, 1.0, 2.0]
    assert conload.holding_loads(loads, judged([True, True, False], [False, True, True])) == [1.0]
    assert conload.holding_loads(loads, judged([False, True, True], [True, True, False])) == [1.0]
    assert conload.holding_loads(loads, judged([True, False, True], [False, True, False])) == []


def test_holding_loads_fail_without_rows_or_with_a_short_row():
    with pytest.raises(UvdropError, match="no sweep rows"):
        conload.holding_loads([0.72], [])
    with pytest.raises(UvdropError, match="holds 1 judgements for 2 CON loads"):
        conload.holding_loads([0.72, 1.0], judged([True]))


def test_bound_sentence_names_the_holding_loads():
    loads = [0.72, 1.0, 2.0]
    sentence = conload.bound_sentence("tt_700mv_25c", loads, [(1.44, [0.72, 1.0]), (5.76, [])])
    assert sentence == (
        "At tt_700mv_25c every delay stays within 5% or 2 ps of the table's condition at CON loads of "
        "0.72 and 1 fF with SN at 1.44 fF, and at no swept CON load with SN at 5.76 fF."
    )
    sentence = conload.bound_sentence("ss_560mv_100c", loads, [(1.44, loads), (5.76, [2.0])])
    assert "at every swept CON load with SN at 1.44 fF, and at a CON load of 2 fF with SN at 5.76 fF." in sentence


def test_report_names_its_command_first():
    loads = [0.72, 2.0]
    rows = [
        conload.sweep_row("A-SN-B_nCI", True, True, True, sum_load, loads, [45.0, 60.0], 50.0)
        for sum_load in conload.SUM_LOADS_FF
    ]
    result = {
        "corner": KIT_CORNER,
        "con_loads_ff": loads,
        "receiver_capacitance_ff": 0.5,
        "rows": rows,
        "within_bound_con_ff": {"1.44": [], "5.76": []},
    }
    command = f"uvdrop con-sweep --flavour R --corner {KIT_CORNER}"
    text = conload.report([result], command)
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `uvdrop con-sweep`") and f"`{command}`" in lines[0]
    assert f"### {KIT_CORNER}" in lines
    table = [line for line in lines if line.startswith("| A-SN-B_nCI")]
    assert table[0] == "| A-SN-B_nCI | yes | rise | 1.44 | 45.00 | 60.00 | 50.00 | +10.00 | +20.0 |"
    assert sum(line.startswith(f"At {KIT_CORNER} ") for line in lines) == 1


def summary_result(order):
    loads = [0.72, 2.0]
    rows = []
    for sum_load in conload.SUM_LOADS_FF:
        rows.append(conload.sweep_row("A-SN-B_nCI", True, True, True, sum_load, loads, [45.0, 60.0], 50.0))
        rows.append(conload.sweep_row("B-SN-A_nCI", True, False, False, sum_load, loads, [40.0, 47.0], 50.0))
        rows.append(conload.sweep_row("A-SN-B_CI", False, True, False, sum_load, loads, [30.0, 30.2], 30.1))
    rows = rows if order else rows[::-1]
    return {"corner": KIT_CORNER, "con_loads_ff": loads, "rows": rows, "within_bound_con_ff": {"1.44": [], "5.76": []}}


@pytest.mark.parametrize("order", [True, False])
def test_summary_gives_the_spread_and_worst_arc_of_each_class_in_either_order(order):
    text = conload.summary([summary_result(order)], "uvdrop con-sweep --flavour R")
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by `uvdrop con-sweep`")
    # the largest changes of the switching class are +10.00 ps and -10.00 ps, the first one met wins the tie
    row = [line for line in lines if line.startswith(f"| {KIT_CORNER} | 2 | yes | 1.44 |")][0]
    assert "| -10.00 to +10.00 | -20.0 to +20.0 |" in row
    row = [line for line in lines if line.startswith(f"| {KIT_CORNER} | 2 | no | 5.76 |")][0]
    assert row.endswith("| -0.10 to -0.10 | -0.3 to -0.3 | A-SN-B_CI fall |")
    assert sum(line.startswith(f"At {KIT_CORNER} ") for line in lines) == 1


def test_summary_without_a_class_fails():
    result = summary_result(True)
    result["rows"] = [row for row in result["rows"] if row["sn_load_ff"] != 5.76]
    with pytest.raises(UvdropError, match="holds no row with SN at 5.76 fF"):
        conload.summary([result], "uvdrop con-sweep")


# bad input

@pytest.fixture
def workspace(tmp_path, monkeypatch, description):
    """A working folder with the kit corner's description and an earlier sweep report."""
    monkeypatch.chdir(tmp_path)
    files.write_json(Path("build/kit") / FLAVOUR / f"{KIT_CORNER}.json", description)
    files.write_atomic("build/reports/con_sweep.md", "earlier report\n")
    files.write_atomic(f"build/reports/con_sweep/{KIT_CORNER}.json", '{"earlier": true}\n')
    return tmp_path


def fails_with_one_line(capsys, workspace, argv, problem):
    before = snapshot(workspace)
    assert cli.main(["--catalogue", CATALOGUE, "con-sweep", *argv]) == 1
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("uvdrop con-sweep: error: ")
    assert problem in lines[0]
    assert captured.out == ""
    assert snapshot(workspace) == before


def test_missing_receiver_pins_fail(capsys, workspace):
    path = f"build/arcs/R/{KIT_CORNER}/INVx1/pins.json"
    fails_with_one_line(
        capsys, workspace, ["--corner", KIT_CORNER],
        f"missing INVx1 pin result {path}; run 'uvdrop pins --flavour R --corner {KIT_CORNER} --cell INVx1' first",
    )


@pytest.mark.parametrize(
    "text, problem",
    [
        ("{", "garbled pin result"),
        (json.dumps({**pin_result(), "capacitance_ff": {"A": {**pin_result()["capacitance_ff"]["A"], "swing": {"rise": 0.6, "fall": 0.6, "capacitance": "abc"}}}}),
         "capacitance_ff.A.swing.capacitance is 'abc', not a number"),
        (json.dumps({**pin_result(), "capacitance_ff": {"A": {"rise": 0.6, "fall": 0.6, "capacitance": 0.6}}}),
         "capacitance_ff.A.swing is missing"),
        (json.dumps(pin_result(corner="ss_560mv_100c")), "is for 'R' at 'ss_560mv_100c'"),
    ],
    ids=["unparsed", "not a number", "one value", "other corner"],
)
def test_garbled_receiver_pins_fail(capsys, workspace, text, problem):
    files.write_atomic(f"build/arcs/R/{KIT_CORNER}/INVx1/pins.json", text)
    fails_with_one_line(capsys, workspace, ["--corner", KIT_CORNER], problem)


def test_receiver_takes_the_definition_that_the_library_writes(tmp_path):
    files.write_atomic(tmp_path / "R" / KIT_CORNER / "INVx1" / "pins.json", json.dumps(pin_result()))
    files.write_atomic(tmp_path / "R" / KIT_CORNER / "INVx1" / "A-Y.json", json.dumps(inverter_arc(corner=KIT_CORNER)))

    # Four times the 0.6 fF swing takes the made-up INVx1's FO4 slew to (4.5 + 2.5 * 2.4) / 0.6 = 17.5 ps. Its
    # falling window capacitance, the larger, is 0.53 fF at FO4_SLEW and grows by 0.003 fF/ps. The chain stops
    # within 1e-6 ps of that slew, some 3e-9 fF.
    expected = {definition: pin_result()["capacitance_ff"]["A"][definition]["capacitance"] for definition in DEFINITIONS}
    expected["window"] = 0.53 + 0.003 * (17.5 - FO4_SLEW)
    put_chain(tmp_path, KIT_CORNER)
    expected["matched"] = CHAIN_FACTOR * expected["window"]
    assert len(set(expected.values())) == len(expected)
    assert conload.receiver_capacitance(FLAVOUR, KIT_CORNER, tmp_path) == pytest.approx(expected[PIN_CAPACITANCE], abs=1e-8)


def test_missing_receiver_arc_fails(capsys, workspace):
    files.write_atomic(f"build/arcs/R/{KIT_CORNER}/INVx1/pins.json", json.dumps(pin_result()))
    fails_with_one_line(capsys, workspace, ["--corner", KIT_CORNER], f"missing arc result build/arcs/R/{KIT_CORNER}/INVx1/A-Y.json")


@pytest.mark.parametrize("corners", [["nokit"], [KIT_CORNER, "nokit"]], ids=["alone", "after a known corner"])
def test_unknown_corner_fails(capsys, workspace, corners):
    files.write_atomic(f"build/arcs/R/{KIT_CORNER}/INVx1/pins.json", json.dumps(pin_result()))
    argv = [argument for name in corners for argument in ("--corner", name)]
    fails_with_one_line(capsys, workspace, argv, "unknown corner 'nokit'")


def test_missing_corner_description_fails(capsys, workspace):
    fails_with_one_line(capsys, workspace, ["--corner", "ss_560mv_100c"], "missing corner description")
