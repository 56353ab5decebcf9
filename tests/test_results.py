import copy
import json
import re

import pytest

from uvdrop import characterise, pins
from uvdrop.errors import UvdropError
from uvdrop.results import is_number, read_arc_result, read_job_result, read_pin_result

ARC_FIELDS = ("cell", "arc", "corner", "index_1", "index_2", "tables", "ecsm", "receiver")
RECEIVER_NAMES = ("receiver_capacitance1_rise", "receiver_capacitance2_rise", "receiver_capacitance1_fall", "receiver_capacitance2_fall")
RUN_FIELDS = ("residuals", "points", "simulated_points", "passes", "cpu_seconds", "ngspice_cpu_seconds", "wall_seconds")


def arc():
    """A made-up arc result on a 2 by 3 grid, in the shape that characterise writes."""
    rows = [[10.0, 12.5, 15.0], [11.0, 13.5, 16.0]]
    waveform = [float(time) for time in range(11)]
    return {
        "cell": "INVx1",
        "arc": "A-Y",
        "job": "A-Y",
        "corner": "tt_630mv_25c",
        "sense": "negative_unate",
        "output_edges": ["rise", "fall"],
        "index_1": [5.0, 10.0],
        "index_2": [0.72, 1.44, 2.88],
        "tables": {name: copy.deepcopy(rows) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")},
        "ecsm": {name: [[list(waveform) for _ in range(3)] for _ in range(2)] for name in ("ecsm_rise", "ecsm_fall")},
        "receiver": {name: [[0.6, 0.61, 0.62], [0.63, 0.64, 0.65]] for name in RECEIVER_NAMES},
        "residuals": {"cell_rise": {"worst_ps": 0.2, "worst_pct": 1.1, "centres": 2}},
        "points": 6,
        "simulated_points": 12,
        "passes": 1,
        "cpu_seconds": 2.0,
        "ngspice_cpu_seconds": 1.9,
        "wall_seconds": 2.1,
    }


def pin_result():
    by_definition = {"rise": 0.51, "fall": 0.53, "capacitance": 0.53}
    return {
        "vdd": 0.63,
        "capacitance_ff": {"A": {definition: dict(by_definition) for definition in ("swing", "trip", "mean")}},
        "charges": [
            {"pin": "A", "edge": "rise", "when": "", "swing_fc": 0.32, "trip_fc": 0.12},
            {"pin": "A", "edge": "fall", "when": "", "swing_fc": -0.33, "trip_fc": -0.13},
        ],
        "leakage": [{"when": "!A", "power_pw": 10.0}, {"when": "A", "power_pw": 12.0}],
        "leakage_mean_pw": 11.0,
    }


def written(tmp_path, data, name="A-Y.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def changed(data, field, value):
    """data with the value at a dotted path replaced; a path ending in a list position indexes that list."""
    data = copy.deepcopy(data)
    *parents, last = field
    target = data
    for key in parents:
        target = target[key]
    target[last] = value
    return data


@pytest.mark.parametrize("value", [0, -1.5, 1e308, 2**53])
def test_numbers(value):
    assert is_number(value)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf"), True, "1.0", None, [1.0]])
def test_not_numbers(value):
    assert not is_number(value)


def test_a_complete_arc_result_reads(tmp_path):
    assert read_arc_result(written(tmp_path, arc()), ARC_FIELDS + RUN_FIELDS) == arc()


@pytest.mark.parametrize(
    "field, value, problem",
    [
        pytest.param(("tables", "cell_rise", 0, 0), "abc", "tables.cell_rise[0][0] is 'abc', not a number", id="text"),
        pytest.param(("tables", "cell_fall", 1, 2), None, "tables.cell_fall[1][2] is None, not a number", id="null"),
        pytest.param(("tables", "rise_transition", 1, 0), float("nan"), "rise_transition[1][0] is nan, not a number", id="nan"),
        pytest.param(("tables", "fall_transition", 0, 1), float("inf"), "fall_transition[0][1] is inf, not a number", id="inf"),
        pytest.param(("tables", "cell_rise", 0, 1), True, "cell_rise[0][1] is True, not a number", id="bool"),
        pytest.param(("ecsm", "ecsm_fall", 1, 2, 10), "7", "ecsm.ecsm_fall[1][2][10] is '7', not a number", id="ecsm-text"),
        pytest.param(("index_1", 1), "10", "index_1[1] is '10', not a number", id="index-text"),
        pytest.param(("index_2", 2), 1.44, "index_2[2] is 1.44, not above 1.44", id="index-repeated"),
        pytest.param(("index_2", 1), 0.7, "index_2[1] is 0.7, not above 0.72", id="index-falling"),
        pytest.param(("index_1",), [], "index_1 is empty", id="index-empty"),
        pytest.param(("cell",), 7, "cell is 7, not a name", id="cell-number"),
        pytest.param(("tables",), [], "tables is [], not an object", id="tables-list"),
        pytest.param(("receiver", "receiver_capacitance1_rise", 1, 2), "abc", "receiver.receiver_capacitance1_rise[1][2] is 'abc', not a number", id="receiver-text"),
        pytest.param(("receiver", "receiver_capacitance2_fall", 0, 0), float("nan"), "receiver.receiver_capacitance2_fall[0][0] is nan, not a number", id="receiver-nan"),
        pytest.param(("receiver",), [], "receiver is [], not an object", id="receiver-list"),
        pytest.param(("sense",), "positive", "sense is 'positive', not positive_unate or negative_unate", id="sense-misspelt"),
    ],
)
def test_bad_value_in_an_arc_result_names_the_file_and_field(tmp_path, field, value, problem):
    path = written(tmp_path, changed(arc(), field, value))
    with pytest.raises(UvdropError) as raised:
        read_arc_result(path, ARC_FIELDS)
    message = str(raised.value)
    assert message.startswith(f"arc result {path}: ")
    assert problem in message
    assert "\n" not in message


@pytest.mark.parametrize(
    "change, problem",
    [
        pytest.param(lambda data: data["tables"]["cell_rise"].pop(), "tables.cell_rise has 1 rows, index_1 has 2", id="row-short"),
        pytest.param(lambda data: data["tables"]["cell_fall"].append([1.0, 2.0, 3.0]), "tables.cell_fall has 3 rows, index_1 has 2", id="row-long"),
        pytest.param(lambda data: data["tables"]["rise_transition"][1].pop(), "rise_transition[1] has 2 values, index_2 has 3", id="column-short"),
        pytest.param(lambda data: data["tables"]["fall_transition"][0].append(1.0), "fall_transition[0] has 4 values, index_2 has 3", id="column-long"),
        pytest.param(lambda data: data["ecsm"]["ecsm_rise"][1][2].pop(), "ecsm_rise[1][2] has 10 times, an ECSM waveform has 11", id="ecsm-short"),
        pytest.param(lambda data: data["ecsm"]["ecsm_fall"][0][0].append(11.0), "ecsm_fall[0][0] has 12 times, an ECSM waveform has 11", id="ecsm-long"),
        pytest.param(lambda data: data["tables"].pop("cell_fall"), "tables.cell_fall is missing", id="table-missing"),
        pytest.param(lambda data: data.pop("ecsm"), "ecsm is missing", id="ecsm-missing"),
        pytest.param(lambda data: data["receiver"].pop("receiver_capacitance2_rise"), "receiver.receiver_capacitance2_rise is missing", id="receiver-table-missing"),
        pytest.param(lambda data: data["receiver"]["receiver_capacitance1_fall"].pop(), "receiver.receiver_capacitance1_fall has 1 rows, index_1 has 2", id="receiver-row-short"),
        pytest.param(lambda data: data.pop("receiver"), "receiver is missing", id="receiver-missing"),
        pytest.param(lambda data: data.pop("sense"), "sense is missing", id="sense-missing"),
    ],
)
def test_table_of_the_wrong_shape_names_the_file_and_field(tmp_path, change, problem):
    data = arc()
    change(data)
    path = written(tmp_path, data)
    with pytest.raises(UvdropError, match="arc result .*A-Y.json: ") as raised:
        read_arc_result(path, ARC_FIELDS)
    assert problem in str(raised.value)


@pytest.mark.parametrize(
    "field, value, problem",
    [
        pytest.param(("points",), 6.0, "points is 6.0, not a count", id="count-float"),
        pytest.param(("simulated_points",), -1, "simulated_points is -1, not a count", id="count-negative"),
        pytest.param(("passes",), "1", "passes is '1', not a count", id="count-text"),
        pytest.param(("cpu_seconds",), -0.001, "cpu_seconds is -0.001, below zero", id="duration-negative"),
        pytest.param(("wall_seconds",), "2.1", "wall_seconds is '2.1', not a number", id="duration-text"),
        pytest.param(("residuals", "cell_rise", "worst_ps"), "0.2", "residuals.cell_rise.worst_ps is '0.2', not a number", id="residual"),
        pytest.param(("residuals",), {}, "residuals is empty", id="residuals-empty"),
    ],
)
def test_bad_run_figure_names_the_file_and_field(tmp_path, field, value, problem):
    path = written(tmp_path, changed(arc(), field, value))
    with pytest.raises(UvdropError) as raised:
        read_arc_result(path, RUN_FIELDS)
    assert problem in str(raised.value)


@pytest.mark.parametrize(
    "sense, output_edge, needed, spare",
    [
        ("negative_unate", "rise", "fall", "rise"),
        ("negative_unate", "fall", "rise", "fall"),
        ("positive_unate", "rise", "rise", "fall"),
        ("positive_unate", "fall", "fall", "rise"),
    ],
)
def test_receiver_tables_follow_the_input_edge(tmp_path, sense, output_edge, needed, spare):
    data = {**arc(), "sense": sense, "output_edges": [output_edge]}
    data["tables"] = {name: data["tables"][name] for name in (f"cell_{output_edge}", f"{output_edge}_transition")}
    data["ecsm"] = {f"ecsm_{output_edge}": data["ecsm"][f"ecsm_{output_edge}"]}
    data["receiver"] = {name: table for name, table in data["receiver"].items() if name.endswith(needed)}
    assert read_arc_result(written(tmp_path, data), ARC_FIELDS)["receiver"] == data["receiver"]

    data["receiver"] = {name: table for name, table in arc()["receiver"].items() if name.endswith(spare)}
    with pytest.raises(UvdropError, match=f"receiver.receiver_capacitance1_{needed} is missing"):
        read_arc_result(written(tmp_path, data), ARC_FIELDS)


def test_an_arc_without_a_receiver_model_holds_no_receiver_tables(tmp_path):
    data = {**arc(), "receiving": False, "receiver": {}}
    assert read_arc_result(written(tmp_path, data), ARC_FIELDS)["receiver"] == {}

    data["receiver"] = arc()["receiver"]
    with pytest.raises(UvdropError, match="receiver holds receiver tables for an arc that has no receiver model"):
        read_arc_result(written(tmp_path, data), ARC_FIELDS)
    with pytest.raises(UvdropError, match="receiver.receiver_capacitance1_rise is missing|receiver_capacitance1_fall is missing"):
        read_arc_result(written(tmp_path, {**arc(), "receiver": {}}), ARC_FIELDS)


def test_zero_durations_and_counts_read(tmp_path):
    data = {**arc(), "cpu_seconds": 0, "wall_seconds": 0.0, "simulated_points": 0}
    assert read_arc_result(written(tmp_path, data), RUN_FIELDS)["simulated_points"] == 0


def test_only_the_fields_a_step_reads_are_required(tmp_path):
    data = {"points": 6, "simulated_points": 12, "wall_seconds": 2.1}
    assert read_arc_result(written(tmp_path, data), ("points", "simulated_points", "wall_seconds")) == data
    # the tables are read against both index vectors, so those are required with them
    with pytest.raises(UvdropError, match="A-Y.json: index_1 is missing"):
        read_arc_result(written(tmp_path, data), ("tables",))


@pytest.mark.parametrize("text, problem", [("[]", "the file is [], not an object"), ('{"cell": ', "garbled arc result")])
def test_garbled_arc_result(tmp_path, text, problem):
    path = tmp_path / "A-Y.json"
    path.write_text(text)
    with pytest.raises(UvdropError, match="A-Y.json") as raised:
        read_arc_result(path, ARC_FIELDS)
    assert problem in str(raised.value)


def test_a_complete_pin_result_reads(tmp_path):
    assert read_pin_result(written(tmp_path, pin_result(), "pins.json"), ["A"]) == pin_result()


@pytest.mark.parametrize(
    "field, value, problem",
    [
        pytest.param(("capacitance_ff", "A", "swing", "rise"), "abc", "capacitance_ff.A.swing.rise is 'abc', not a number", id="capacitance"),
        pytest.param(("capacitance_ff", "A", "trip", "capacitance"), float("nan"), "capacitance_ff.A.trip.capacitance is nan", id="capacitance-nan"),
        pytest.param(("capacitance_ff", "A", "mean", "fall"), None, "capacitance_ff.A.mean.fall is None, not a number", id="mean-null"),
        pytest.param(("capacitance_ff", "A", "trip"), 0.4, "capacitance_ff.A.trip is 0.4, not an object", id="definition-number"),
        pytest.param(("capacitance_ff", "A"), {"rise": 0.51, "fall": 0.53, "capacitance": 0.53}, "capacitance_ff.A.swing is missing", id="one-value"),
        pytest.param(("charges", 1, "trip_fc"), "-0.13", "charges[1].trip_fc is '-0.13', not a number", id="charge-text"),
        pytest.param(("charges", 0, "swing_fc"), float("inf"), "charges[0].swing_fc is inf, not a number", id="charge-inf"),
        pytest.param(("charges", 0, "edge"), 1, "charges[0].edge is 1, not a name", id="charge-edge"),
        pytest.param(("charges", 1), [], "charges[1] is [], not an object", id="charge-list"),
        pytest.param(("charges",), {}, "charges is {}, not a list", id="charges-object"),
        pytest.param(("vdd",), "0.63", "vdd is '0.63', not a number", id="vdd-text"),
        pytest.param(("leakage", 1, "power_pw"), "12", "leakage[1].power_pw is '12', not a number", id="leakage"),
        pytest.param(("leakage", 0, "when"), "", "leakage[0].when is '', not a name", id="when"),
        pytest.param(("leakage",), [], "leakage is empty", id="no-states"),
        pytest.param(("leakage_mean_pw",), None, "leakage_mean_pw is None, not a number", id="mean"),
    ],
)
def test_bad_value_in_a_pin_result_names_the_file_and_field(tmp_path, field, value, problem):
    path = written(tmp_path, changed(pin_result(), field, value), "pins.json")
    with pytest.raises(UvdropError) as raised:
        read_pin_result(path, ["A"])
    assert str(raised.value).startswith(f"pin result {path}: ")
    assert problem in str(raised.value)


def test_pin_result_without_an_input_fails(tmp_path):
    path = written(tmp_path, pin_result(), "pins.json")
    with pytest.raises(UvdropError, match="capacitance_ff.B is missing"):
        read_pin_result(path, ["A", "B"])


@pytest.mark.parametrize(
    "field, problem",
    [
        (("capacitance_ff", "A", "trip"), "capacitance_ff.A.trip is missing"),
        (("capacitance_ff", "A", "mean", "capacitance"), "capacitance_ff.A.mean.capacitance is missing"),
        (("charges", 0, "trip_fc"), "charges[0].trip_fc is missing"),
        (("charges", 1, "when"), "charges[1].when is missing"),
        (("charges",), "charges is missing"),
        (("vdd",), "vdd is missing"),
    ],
)
def test_pin_result_without_a_field_fails(tmp_path, field, problem):
    data = pin_result()
    *parents, last = field
    target = data
    for key in parents:
        target = target[key]
    del target[last]
    with pytest.raises(UvdropError, match=re.escape(problem)):
        read_pin_result(written(tmp_path, data, "pins.json"), ["A"])


# cache entries

def point(input_edge="rise"):
    receiver = {f"receiver_capacitance1_{input_edge}": 0.55, f"receiver_capacitance2_{input_edge}": 0.71}
    return {"delay": 10.0, "slew": 12.0, "stop": 300.0, "step": 0.5, "ecsm": [float(time) for time in range(11)], "receiver": receiver}


@pytest.mark.parametrize(
    "field, value",
    [
        ("delay", float("nan")),
        ("slew", float("inf")),
        ("stop", "300"),
        ("step", None),
        ("ecsm", [float("nan")] + list(range(10))),
        ("receiver", {"receiver_capacitance1_rise": 0.55, "receiver_capacitance2_rise": "0.71"}),
        ("receiver", {"receiver_capacitance1_fall": float("-inf"), "receiver_capacitance2_fall": 0.71}),
        ("receiver", {"receiver_capacitance1_rise": 0.55}),
        ("receiver", {"receiver_capacitance1_rise": 0.55, "receiver_capacitance2_fall": 0.71}),
        ("receiver", [0.55, 0.71]),
        ("receiver", None),
    ],
)
def test_cached_point_with_a_non_number_is_not_valid(field, value):
    assert characterise.valid_point(point("rise")) and characterise.valid_point(point("fall"))
    assert not characterise.valid_point({**point(), field: value})


def test_cached_point_without_receiver_capacitances_is_not_valid():
    data = point()
    del data["receiver"]
    assert not characterise.valid_point(data)


def test_cached_point_of_an_arc_without_a_receiver_model_holds_none():
    assert characterise.valid_point({**point(), "receiver": {}}, receiving=False)
    assert not characterise.valid_point(point(), receiving=False)
    assert not characterise.valid_point({**point(), "receiver": {}})


def test_cached_pins_run_with_a_non_number_is_not_valid():
    meaning = {"leak0": None, "leak1": None}
    assert pins.valid_printed({"leak0": 3e-11, "leak1": 5e-11}, meaning)
    for value in ("abc", float("nan"), float("-inf"), None, False):
        assert not pins.valid_printed({"leak0": value, "leak1": 5e-11}, meaning)
    assert not pins.valid_printed({"leak0": 3e-11}, meaning)
    assert not pins.valid_printed({"leak0": 3e-11, "leak1": 5e-11, "leak2": 1e-11}, meaning)


def pair():
    """A made-up pair job of two side states on one grid, one of them with a falling output only."""
    first = {key: arc()[key] for key in ("tables", "ecsm", "receiver", "residuals")}
    second = {
        "tables": {name: arc()["tables"][name] for name in ("cell_fall", "fall_transition")},
        "ecsm": {"ecsm_fall": arc()["ecsm"]["ecsm_fall"]},
        "receiver": {name: arc()["receiver"][name] for name in ("receiver_capacitance1_rise", "receiver_capacitance2_rise")},
        "residuals": {"cell_fall": {"worst_ps": 0.1, "worst_pct": 0.5, "centres": 2}},
    }
    shared = {key: value for key, value in arc().items() if key not in ("arc", "sense", "tables", "ecsm", "receiver", "residuals", "output_edges")}
    return {
        **shared,
        "job": "CON-SN",
        "states": [
            {"arc": "CON-SN-A_nB_nCI", "sense": "negative_unate", "output_edges": ["rise", "fall"], **first},
            {"arc": "CON-SN-A_B_nCI", "sense": "negative_unate", "output_edges": ["fall"], **second},
        ],
    }


def test_a_pair_job_reads_as_one_record_a_state(tmp_path):
    records = read_job_result(written(tmp_path, pair()), ARC_FIELDS + RUN_FIELDS)
    assert [record["arc"] for record in records] == ["CON-SN-A_nB_nCI", "CON-SN-A_B_nCI"]
    assert all(record["index_2"] == [0.72, 1.44, 2.88] and record["job"] == "CON-SN" for record in records)
    assert set(records[1]["tables"]) == {"cell_fall", "fall_transition"}
    assert read_arc_result(written(tmp_path, pair()), ("points", "cpu_seconds"))["points"] == 6


@pytest.mark.parametrize(
    "change, problem",
    [
        pytest.param(lambda data: data["states"][1]["tables"].pop("fall_transition"), "states[1].tables.fall_transition is missing", id="state-table"),
        pytest.param(lambda data: data["states"][0]["ecsm"].pop("ecsm_rise"), "states[0].ecsm.ecsm_rise is missing", id="state-ecsm"),
        pytest.param(lambda data: data["states"][1]["receiver"].pop("receiver_capacitance2_rise"), "states[1].receiver.receiver_capacitance2_rise is missing", id="state-receiver"),
        pytest.param(lambda data: data["states"][0]["receiver"]["receiver_capacitance1_fall"][0].__setitem__(1, None), "states[0].receiver.receiver_capacitance1_fall[0][1] is None", id="state-receiver-null"),
        pytest.param(lambda data: data["states"][1].update(sense="positive_unate"), "states[1].receiver.receiver_capacitance1_fall is missing", id="state-sense"),
        pytest.param(lambda data: data["states"][1].update(output_edges=["fall", "fall"]), "states[1].output_edges is", id="edges-twice"),
        pytest.param(lambda data: data["states"][0].update(output_edges=[]), "states[0].output_edges is", id="no-edge"),
        pytest.param(lambda data: data.update(states=[]), "states is empty", id="no-state"),
        pytest.param(lambda data: data.update(index_2=[0.72, 1.44]), "states[0].tables.cell_rise[0] has 3 values", id="shared-grid"),
        pytest.param(lambda data: data["states"][1]["tables"]["cell_fall"][1].__setitem__(2, "x"), "states[1].tables.cell_fall[1][2] is 'x'", id="text"),
    ],
)
def test_bad_pair_job_names_the_state_and_field(tmp_path, change, problem):
    data = pair()
    change(data)
    with pytest.raises(UvdropError, match=re.escape(problem)):
        read_job_result(written(tmp_path, data), ARC_FIELDS + RUN_FIELDS)
