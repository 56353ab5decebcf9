import itertools
import json
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES, CORNER, LOADS, ROOT, SLEWS, run_reference, snapshot
from test_liberty import Tree, arc_data
from uvdrop import cli, dcalc, spice
from uvdrop.arcs import cell_jobs
from uvdrop.cells import Catalogue
from uvdrop.checks import ROUTES
from uvdrop.errors import UvdropError
from uvdrop.library import pin_group, read_cell, read_table, unquoted
from uvdrop.measure import Thresholds, Unresolved

SAMPLE = CASES / "dcalc_sample.v"
CELLS = CASES / "dcalc_cells.v"
SAMPLE_CELLS = ["INVx1", "XNOR2xp5"]
ALL_CELLS = ["INVx1", "INVx2", "INVx4", "INVx8", "BUFx4f", "AOI221xp5", "XNOR2xp5", "MAJx2", "FAx1"]
CHAIN_TOLERANCE_PS = 0.05
CHAIN_STAGES = {"drive": "u1_drive/A", "dut": "u1/A", "receive": "u1_receive_y/A"}


# the netlists

@pytest.mark.parametrize("path, cells", [(SAMPLE, SAMPLE_CELLS), (CELLS, ALL_CELLS)])
def test_committed_netlists_are_what_the_generator_writes(catalogue, path, cells):
    relative = path.relative_to(ROOT).as_posix()
    command = dcalc.netlist_command(cells, relative)
    assert path.read_text() == dcalc.netlist_text(catalogue, cells, path.stem, command), f"run `{command}`"


def test_netlist_has_one_instance_for_each_input_and_side_state(catalogue):
    instances = dcalc.plan(catalogue, ALL_CELLS)
    counts = {}
    for instance in instances:
        counts[instance.cell.name] = counts.get(instance.cell.name, 0) + 1
    assert counts == {
        "INVx1": 1, "INVx2": 1, "INVx4": 1, "INVx8": 1, "BUFx4f": 1, "AOI221xp5": 21, "XNOR2xp5": 4, "MAJx2": 6, "FAx1": 12
    }
    adders = [instance for instance in instances if instance.cell.name == "FAx1"]
    assert all(arc.related in ("A", "B", "CI") for instance in adders for arc in instance.arcs)
    carry_and_sum = [instance for instance in adders if {arc.output for arc in instance.arcs} == {"CON", "SN"}]
    assert len(carry_and_sum) == 6
    keys = [stage.key for stage in dcalc.stages(catalogue, instances)]
    assert len(set(keys)) == len(keys) == 2 * (48 + 2 * sum(len(instance.arcs) for instance in instances)) == 312
    assert "u46/CI rise to u46/CON" in keys and "u46/CI rise to u46/SN" in keys
    high = next(instance for instance in instances if instance.cell.name == "XNOR2xp5" and instance.state == (("B", 1),))
    (arc,) = high.arcs
    assert arc.name == "A-Y-B" and arc.sense == "positive_unate"


def test_edited_netlist_fails(tmp_path, catalogue):
    edited = tmp_path / "dcalc_sample.v"
    edited.write_text(SAMPLE.read_text().replace(".B(u3_b)", ".B(u2_b)"))
    with pytest.raises(UvdropError, match="is not what `uvdrop check dcalc-netlist --cell INVx1 --cell XNOR2xp5"):
        dcalc.read_netlist(edited, catalogue)


def test_netlist_command_writes_the_file(tmp_path, capsys):
    out = tmp_path / "dcalc_sample.v"
    status = cli.main(["--catalogue", str(ROOT / "cells.toml"), "check", "dcalc-netlist", "--cell", "INVx1", "--cell", "XNOR2xp5",
                       "--out", str(out)])
    assert status == 0, capsys.readouterr().err
    assert out.read_text().splitlines()[1:] == SAMPLE.read_text().splitlines()[1:]


# OpenSTA on a made-up library

def put_complex(tree, cell):
    """Made-up results of every job of a cell, each side state of a joint job a little slower than the one before."""
    path = tree.kit / "R" / f"{CORNER}.json"
    description = json.loads(path.read_text())
    description["cells"][cell.name] = {"pins": cell.pins, "index": {output: {"slew": SLEWS, "load": LOADS} for output in cell.outputs}}
    path.write_text(json.dumps(description))
    for job in cell_jobs(cell):
        records = [
            arc_data(cell.name, arc.name, lambda s, l, k=k: 8.0 + k + 0.3 * s + 5.0 * l, lambda s, l, k=k: 11.0 + k + 0.5 * s + 8.0 * l)
            for k, arc in enumerate(job.arcs)
        ]
        if job.joint:
            shared = {key: records[0][key] for key in ("cell", "corner", "flavour", "index_1", "index_2")}
            states = [{key: record[key] for key in ("arc", "output_edges", "tables", "ecsm")} for record in records]
            tree.put(cell.name, job.name, {**shared, "job": job.name, "states": states})
        else:
            tree.put(cell.name, job.name, records[0])


def made_up_tree(root, catalogue, scale=1.0, cells=("INVx1", "XNOR2xp5")):
    """A library that the writer makes from made-up tables, with its tree. INVx1's tables are scaled by scale."""
    tree = Tree(root, catalogue)
    tree.put_inverter(scale)
    tree.put_xnor()
    for name in cells:
        cell = catalogue.cell(name)
        if name not in ("INVx1", "XNOR2xp5"):
            put_complex(tree, cell)
        states = [
            {"when": " * ".join(pin if value else f"!{pin}" for pin, value in zip(cell.inputs, values)), "power_pw": 10.0 + number}
            for number, values in enumerate(itertools.product((0, 1), repeat=len(cell.inputs)))
        ]
        tree.put(name, "pins", {
            "cell": name,
            "corner": CORNER,
            "capacitance_ff": {pin: {"rise": 0.51, "fall": 0.53, "capacitance": 0.53} for pin in cell.inputs},
            "leakage": states,
            "leakage_mean_pw": sum(state["power_pw"] for state in states) / len(states),
        })
        tree.fragment(name)
    tree.merge(list(cells))
    return tree


@pytest.fixture
def made_up(tmp_path, sample_catalogue):
    return made_up_tree(tmp_path / "tree", sample_catalogue)


def sta_output(library, folder, catalogue):
    module, instances = dcalc.read_netlist(SAMPLE, catalogue)
    return dcalc.run_sta(dcalc.sta_settings(library, SAMPLE, module, instances), folder)


@pytest.fixture
def made_up_output(made_up, tmp_path, sample_catalogue):
    return sta_output(made_up.library(), tmp_path / "sta", sample_catalogue)


def test_every_arc_of_the_netlist_is_found_in_opensta_output(made_up_output, sample_catalogue):
    report = dcalc.parse_sta(made_up_output)
    _, instances = dcalc.read_netlist(SAMPLE, sample_catalogue)
    found = dcalc.stages(sample_catalogue, instances)
    assert len(found) == 30
    for stage in found:
        state = stage.arc.state if stage.role == dcalc.UNDER_TEST else ()
        edge, transition = dcalc.stage_edge(report, stage, stage.cell.full_name, state)
        assert not edge.disabled_by and transition.delay > 0 and transition.slew > 0
    assert len(report.slews) == 5
    (inverter,) = report.edges["u1/Y"]
    assert not inverter.transitions[("fall", "rise")].inside, "INVx1's 0.53 fF load lies below the made-up 0.72 fF"
    assert "u3 A Y when: !B constant positive_unate B=1" in report.disabled


def test_multi_literal_conditions_pick_the_one_enabled_arc_of_the_state(tmp_path, catalogue):
    # OpenSTA prints AOI221xp5's conditions as ((B2*!C)*!A1)*!A2, and case analysis disables the
    # unconditional group of each input beside the conditional groups of the other states
    tree = made_up_tree(tmp_path / "tree", catalogue, cells=("INVx1", "AOI221xp5"))
    netlist = tmp_path / "dcalc_complex.v"
    netlist.write_text(dcalc.netlist_text(catalogue, ["AOI221xp5"], netlist.stem, "made up"))
    module, instances = dcalc.read_netlist(netlist, catalogue)
    report = dcalc.parse_sta(dcalc.run_sta(dcalc.sta_settings(tree.library(), netlist, module, instances), tmp_path / "sta"))
    found = [stage for stage in dcalc.stages(catalogue, instances) if stage.role == dcalc.UNDER_TEST]
    assert len(found) == 42
    for stage in found:
        edge, transition = dcalc.stage_edge(report, stage, stage.cell.full_name, stage.arc.state)
        same_pin = [other for other in report.edges[stage.sink] if other.from_port == stage.from_pin]
        assert "*" in edge.cond and [other for other in same_pin if not other.disabled_by] == [edge]
        assert [other.disabled_by for other in same_pin if not other.cond] == ["constant"]
        assert transition.delay > 0


def test_report_dcalc_delay_is_the_library_table_interpolated_by_hand(made_up, made_up_output, sample_catalogue):
    report = dcalc.parse_sta(made_up_output)
    (edge,) = report.edges["u1_receive_y/Y"]
    transition = edge.transitions[("rise", "fall")]
    slew, load = transition.input_slew, transition.load

    timing = pin_group(read_cell(made_up.library(), "INVx1_ASAP7_75t_R"), "Y", made_up.library()).get_groups("timing")[0]
    assert unquoted(timing.get("related_pin")) == "A"
    table = read_table(timing, "cell_fall", "INVx1")
    slews, loads, values = table.index_1, table.index_2, table.values
    i = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    j = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    assert (i, j) == (len(slews) - 2, len(loads) - 2), "the point is meant to lie in the last interval of both axes"
    assert slew not in slews and load not in loads and transition.inside
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    by_hand = (
        (1 - u) * (1 - v) * values[i][j]
        + u * (1 - v) * values[i + 1][j]
        + (1 - u) * v * values[i][j + 1]
        + u * v * values[i + 1][j + 1]
    )
    print(f"u1_receive_y fall at {slew} ps and {load} fF: report_dcalc {transition.delay} ps, by hand {by_hand:.4f} ps")
    assert transition.delay == pytest.approx(by_hand, abs=1e-3)
    rising = read_table(timing, "cell_rise", "INVx1")
    assert abs(rising.at(slew, load) - transition.delay) > 1.0


@pytest.mark.parametrize(
    "change, problem",
    [
        (lambda text: text.replace("dcalc slews\n", "dcalc slews\nWarning: made-up warning\n"), "OpenSTA complained"),
        (lambda text: "Error: made-up error\n" + text, "OpenSTA complained"),
        (lambda text: text.replace("Table value", "Table valeu", 1), "a line that the check does not know"),
        (lambda text: text.replace("dcalc done\n", ""), "ends before the script's end"),
        (lambda text: text + "done\n", "after the end of the script"),
    ],
)
def test_output_that_the_parser_does_not_take_fails(made_up_output, change, problem):
    dcalc.parse_sta(made_up_output)
    with pytest.raises(UvdropError, match=problem):
        dcalc.parse_sta(change(made_up_output))


def test_report_dcalc_missing_an_arc_that_report_edges_lists_fails(made_up_output):
    end = made_up_output.index("dcalc to u3_receive_y/Y\n")
    last = made_up_output.rindex("Library:", 0, end)
    with pytest.raises(UvdropError, match="report_dcalc to u3/Y gives 3 arcs where report_edges gives 4"):
        dcalc.parse_sta(made_up_output[:last] + made_up_output[end:])


def without_group(text, cell, related, when):
    """The library text less the timing group of cell from related under when."""
    start = text.index(f"cell ({cell}")
    marker = f'related_pin : "{related}";'
    position = start
    while True:
        position = text.index(marker, position + 1)
        group = text.rindex("timing () {", start, position)
        end = text.index("\n      }\n", position) + len("\n      }\n")
        if f'when : "{when}";' in text[group:end]:
            return text[:group] + text[end:]


def test_library_missing_the_arc_under_test_fails(tmp_path, made_up, sample_catalogue):
    library = tmp_path / "less.lib"
    library.write_text(without_group(made_up.library().read_text(), "XNOR2xp5_ASAP7_75t_R", "A", "B"))
    report = dcalc.parse_sta(sta_output(library, tmp_path / "sta", sample_catalogue))
    _, instances = dcalc.read_netlist(SAMPLE, sample_catalogue)
    stage = next(stage for stage in dcalc.stages(sample_catalogue, instances) if stage.key == "u3/A fall to u3/Y")
    with pytest.raises(UvdropError, match=r"report_dcalc gives 0 arcs from u3/A to u3/Y when B \(XNOR2xp5_ASAP7_75t_R\)"):
        dcalc.stage_edge(report, stage, stage.cell.full_name, stage.arc.state)


def test_opensta_error_fails_the_run(tmp_path, made_up, sample_catalogue):
    library = tmp_path / "garbled.lib"
    library.write_text(made_up.library().read_text().replace("cell (INVx1_ASAP7_75t_R) {", "cell (INVx1_ASAP7_75t_R) {{", 1))
    with pytest.raises(UvdropError) as raised:
        dcalc.parse_sta(sta_output(library, tmp_path / "sta", sample_catalogue))
    print(raised.value)
    assert re.search(r"OpenSTA (complained|exited)", str(raised.value))


def test_worst_point_is_the_largest_share_in_either_order():
    def row(name, delay, slew, gated=True):
        return {"from": name, "gated": gated, "delay": {"share": delay}, "slew": {"share": slew}}

    rows = [row("a", 0.40, 0.71), row("b", 0.72, 0.10), row("c", 3.0, 3.0, gated=False)]
    assert dcalc.worst(rows) == (rows[1], "delay")
    assert dcalc.worst(rows[::-1]) == (rows[1], "delay")
    rows = [row("a", 0.40, 0.73), row("b", 0.72, 0.10)]
    assert dcalc.worst(rows) == (rows[0], "slew")
    assert dcalc.worst(rows[::-1]) == (rows[0], "slew")


# the check with made-up ngspice values

class Echo:
    """Stands in for ngspice: every stage measures what OpenSTA gives, less the changes asked for."""

    def __init__(self, report, changes=None):
        self.report = report
        self.changes = changes or {}

    def __call__(self, found, tail):
        measured = {}
        for stage in found:
            state = stage.arc.state if stage.role == dcalc.UNDER_TEST else ()
            _, transition = dcalc.stage_edge(self.report, stage, stage.cell.full_name, state)
            values = {"delay": transition.delay, "slew": transition.slew, "input_slew": transition.input_slew}
            for quantity, change in self.changes.get(stage.key, {}).items():
                values[quantity] = change(values[quantity])
            measured[stage.key] = values
        return measured


def check(tmp_path, made_up, sample_catalogue, changes=None, library_root=None):
    report = dcalc.parse_sta(sta_output(made_up.library(), tmp_path / "echo", sample_catalogue))
    return dcalc.check_corner(
        sample_catalogue,
        "R",
        CORNER,
        SAMPLE,
        library_root=library_root or made_up.lib,
        out_root=tmp_path / "out",
        kit_root=made_up.kit,
        run_root=tmp_path / "run",
        simulator=Echo(report, changes),
    )


@pytest.fixture
def scaled(tmp_path, sample_catalogue):
    """The made-up library with INVx1 four times slower, so that its delays lie above 40 ps."""
    return made_up_tree(tmp_path / "scaled", sample_catalogue, scale=4.0)


def test_values_equal_to_opensta_pass_and_give_every_arc(tmp_path, made_up, sample_catalogue):
    out, data = check(tmp_path, made_up, sample_catalogue)
    assert data["passed"] and data["misses"] == [] and data["worst"]["share"] == 0
    assert (data["gated"], data["reported"]) == (22, 8)
    assert out.read_text() and out.with_suffix(".md").read_text().startswith("# report_dcalc against ngspice")
    receivers = [row for row in data["arcs"] if row["role"] == dcalc.RECEIVING]
    assert all(row["gated"] == (row["instance"] == "u1") for row in receivers)


@pytest.mark.parametrize(
    "library, key, quantity, offset, passes",
    [
        ("scaled", "u1_drive/A rise to u1_drive/Y", "delay", 1.0501, False),
        ("scaled", "u1_drive/A rise to u1_drive/Y", "delay", 1.0499, True),
        ("made_up", "u3/A rise to u3/Y", "slew", 2.001, False),
        ("made_up", "u3/A rise to u3/Y", "slew", 1.999, True),
    ],
)
def test_a_point_just_past_the_bound_fails(request, tmp_path, sample_catalogue, library, key, quantity, offset, passes):
    if quantity == "delay":
        change = lambda value: value / offset
    else:
        change = lambda value: value - offset
    _, data = check(tmp_path, request.getfixturevalue(library), sample_catalogue, {key: {quantity: change}})
    row = next(row for row in data["arcs"] if f"{row['from']} {row['input_edge']} to {row['to']}" == key)
    assert row["ngspice"][quantity] > 40 if quantity == "delay" else row["ngspice"][quantity] < 40
    assert data["passed"] == passes
    assert data["worst"]["from"] == row["from"] and data["worst"]["quantity"] == quantity
    assert len(data["misses"]) == (0 if passes else 1)


def test_a_miss_on_a_reported_receiver_does_not_fail(tmp_path, made_up, sample_catalogue):
    _, data = check(tmp_path, made_up, sample_catalogue, {"u3_receive_y/A rise to u3_receive_y/Y": {"delay": lambda value: value - 5.0}})
    assert data["passed"]
    row = next(row for row in data["arcs"] if row["from"] == "u3_receive_y/A" and row["input_edge"] == "rise")
    assert not row["gated"] and row["delay"]["share"] > 2


def test_reported_receiver_shows_the_slew_used_and_the_disabled_arc_it_came_from(tmp_path, made_up, sample_catalogue):
    _, data = check(tmp_path, made_up, sample_catalogue)
    reported = [row for row in data["arcs"] if not row["gated"]]
    assert len(reported) == 8
    taken_from_disabled = 0
    for row in reported:
        used = row["slew_used"]
        assert used["opensta"] == pytest.approx(row["opensta"]["input_slew"], abs=1e-4)
        assert used["source"]["slew"] == pytest.approx(used["opensta"], abs=1e-4)
        if used["source"]["disabled"]:
            taken_from_disabled += 1
            assert used["source"]["listed"].startswith(f"{row['instance']} ")
            assert used["opensta"] > used["enabled_arc"]
    assert taken_from_disabled > 0
    table = (tmp_path / "out" / f"{CORNER}.md").read_text()
    assert "(disabled)" in table


def test_missing_library_fails_and_writes_nothing(tmp_path, made_up, sample_catalogue):
    with pytest.raises(UvdropError, match="missing library"):
        check(tmp_path, made_up, sample_catalogue, library_root=tmp_path / "none")
    assert not (tmp_path / "out").exists()


def test_library_without_a_cell_of_the_netlist_fails(tmp_path, sample_catalogue):
    tree = made_up_tree(tmp_path / "inverter", sample_catalogue, cells=("INVx1",))
    with pytest.raises(UvdropError, match="holds no cell XNOR2xp5_ASAP7_75t_R, which the netlist uses"):
        dcalc.check_corner(sample_catalogue, "R", CORNER, SAMPLE, tree.lib, tmp_path / "out", tree.kit, run_root=tmp_path / "run")
    assert not (tmp_path / "out").exists() and not (tmp_path / "run").exists()


def test_command_writes_each_corner_and_exits_non_zero_on_a_miss(tmp_path, made_up, sample_catalogue, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    shutil.copytree(made_up.kit, tmp_path / "build" / "kit")
    report = dcalc.parse_sta(sta_output(made_up.library(), tmp_path / "echo", sample_catalogue))
    changes = {"u1/A fall to u1/Y": {"delay": lambda value: value - 2.5}}
    monkeypatch.setattr(dcalc, "NetlistSimulator", lambda *args: Echo(report, changes))
    argv = ["--catalogue", str(CASES / "sample_cells.toml"), "check", "dcalc", "--corner", CORNER,
            "--library-root", str(made_up.lib), "--netlist", str(SAMPLE), "--section", "dcalc.md"]
    status = cli.main(argv)
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.startswith(f"report_dcalc of dcalc_sample at {CORNER}: 1 MISS, 22 gated arcs, 8 reported")
    assert captured.err.strip() == f"uvdrop check dcalc: error: report_dcalc arcs miss 5% or 2 ps of ngspice: 1 at {CORNER}"
    data = json.loads((tmp_path / "build" / "checks" / "dcalc" / f"{CORNER}.json").read_text())
    assert data["misses"][0]["from"] == "u1/A"
    (row,) = [line for line in (tmp_path / "dcalc.md").read_text().splitlines() if line.startswith(f"| {CORNER} |")]
    assert row.startswith(f"| {CORNER} | dcalc_sample | 22 | 1 | ")


@pytest.mark.parametrize("corner, problem", [("nokit", "unknown corner 'nokit'"), ("tt_700mv_25c", "missing library")])
def test_command_that_cannot_run_fails_with_one_line_and_writes_nothing(tmp_path, made_up, monkeypatch, capsys, corner, problem):
    monkeypatch.chdir(tmp_path)
    before = snapshot(tmp_path)
    argv = ["--catalogue", str(CASES / "sample_cells.toml"), "check", "dcalc", "--corner", corner,
            "--library-root", str(made_up.lib), "--netlist", str(SAMPLE)]
    status = cli.main(argv)
    captured = capsys.readouterr()
    assert status == 1 and captured.out == ""
    (line,) = captured.err.strip().splitlines()
    assert line.startswith("uvdrop check dcalc: error: ") and problem in line
    assert snapshot(tmp_path) == before


# ngspice

@pytest.fixture
def netlist_simulator(description, catalogue, tmp_path):
    def make(changed=None):
        used = changed or description
        module, instances = dcalc.read_netlist(SAMPLE, catalogue)
        thresholds = Thresholds.from_header(used["header"])
        run = spice.Run("dcalc", tmp_path / "run")
        return dcalc.NetlistSimulator(used, thresholds, module, instances, catalogue, run, spice.Cache(tmp_path / "cache", measurer=dcalc.__name__)), instances

    return make


@pytest.mark.ngspice
def test_netlist_run_agrees_with_a_deck_of_the_first_chain_alone(netlist_simulator, catalogue, description, tmp_path):
    simulator, instances = netlist_simulator()
    found = dcalc.stages(catalogue, instances)
    measured = simulator(found, 300.0)
    assert simulator.runs == 1 and len(measured) == len(found)

    _, printed = run_reference(
        "dcalc_chain.sp",
        tmp_path / "chain",
        models=description["models"],
        netlist=str(Path(description["cells"]["INVx1"]["netlist"]).resolve()),
        osdi=description["osdi"],
        temp=f"{description['temp']:g}",
        vdd=f"{description['vdd']:g}",
        half=f"{0.5 * description['vdd']:g}",
        low=f"{0.1 * description['vdd']:g}",
        high=f"{0.9 * description['vdd']:g}",
        options=spice.options(description["vdd"]),
    )
    compared = 0
    for name, pin in CHAIN_STAGES.items():
        for port_edge in ("rise", "fall"):
            stage = next(stage for stage in found if stage.source == pin and stage.port_rises == (port_edge == "rise"))
            for quantity in ("delay", "slew"):
                reference = printed[f"{name}_{quantity}_{port_edge}"] * 1e12
                print(f"{stage.key} {quantity}: {measured[stage.key][quantity]:.4f} ps against {reference:.4f} ps")
                assert measured[stage.key][quantity] == pytest.approx(reference, abs=CHAIN_TOLERANCE_PS)
                compared += 1
    assert compared == 12


@pytest.mark.ngspice
def test_ngspice_error_fails_the_run(netlist_simulator, catalogue, description):
    broken = json.loads(json.dumps(description))
    broken["cells"]["INVx1"]["netlist"] = str(CASES / "inverter_unknown_model.sp")
    simulator, instances = netlist_simulator(broken)
    with pytest.raises(UvdropError, match="dcalc_sample at tt_700mv_25c: ngspice run failed"):
        simulator(dcalc.stages(catalogue, instances), 300.0)


def test_window_that_never_resolves_fails_after_three_doublings(netlist_simulator, catalogue, monkeypatch):
    monkeypatch.setattr(spice.kit, "ngspice_version", lambda: "not run")
    simulator, instances = netlist_simulator()
    tails = []

    def never(found, tail):
        tails.append(tail)
        raise Unresolved("u1_y crosses 0.5 VDD 0 times")

    monkeypatch.setattr(simulator, "measure", never)
    with pytest.raises(UvdropError, match="did not resolve after 3 doublings of the window: u1_y crosses"):
        simulator(dcalc.stages(catalogue, instances), 100.0)
    assert tails == [100.0, 200.0, 400.0, 800.0]


def test_opensta_crash_fails_the_run(tmp_path, made_up, sample_catalogue, monkeypatch):
    script = tmp_path / "dcalc.tcl"
    lines = dcalc.sta_script().read_text().splitlines()
    position = next(number for number, line in enumerate(lines) if line.startswith("foreach pin $output_pins"))
    planted = ["# A deliberate test bug: this copy of sta/dcalc.tcl times with ccs_ceff, which crashed", "# OpenSTA 3.1 inside report_dcalc."]
    script.write_text("\n".join(planted + lines[:position] + ["set_delay_calculator ccs_ceff"] + lines[position:]) + "\n")
    monkeypatch.setattr(dcalc, "sta_script", lambda: script)
    with pytest.raises(UvdropError, match="OpenSTA crashed with signal"):
        sta_output(made_up.library(), tmp_path / "sta", sample_catalogue)


def test_arc_that_the_catalogue_omits_is_left_out_with_its_receiver(tmp_path, made_up):
    catalogue_path = tmp_path / "cells.toml"
    catalogue_path.write_text(
        (CASES / "sample_cells.toml").read_text()
        + f'\n[omit."XNOR2xp5/{CORNER}/A-Y-B"]\nerror = "made-up miss"\nrun = "uvdrop check dcalc"\n'
    )
    catalogue = Catalogue(catalogue_path)
    library = made_up.library()
    library.write_text(without_group(library.read_text(), "XNOR2xp5_ASAP7_75t_R", "A", "B"))
    _, data = check(tmp_path, made_up, catalogue)
    assert data["passed"]
    assert sorted(data["omitted"]) == [
        "u3/A fall to u3/Y", "u3/A rise to u3/Y", "u3_receive_y/A fall to u3_receive_y/Y", "u3_receive_y/A rise to u3_receive_y/Y"
    ]
    assert {row["from"] for row in data["arcs"] if row["instance"] == "u3"} == {"u3_drive/A"}


CARRY_LIBRARY = """library (carry) {
  cell (FAx1_ASAP7_75t_R) {
    pin (SN) {
      timing () {
        related_pin : "CON";
      }
      timing () {
        related_pin : "A";
      }
    }
  }
}
"""


def test_warning_1212_on_a_carry_to_sum_group_is_dropped_and_any_other_stays(tmp_path):
    library = tmp_path / "carry.lib"
    library.write_text(CARRY_LIBRARY)
    on_carry = f"Warning 1212: {library} line 4, timing group from output port."
    on_input = f"Warning 1212: {library} line 7, timing group from output port."
    other_file = f"Warning 1212: {tmp_path / 'other.lib'} line 4, timing group from output port."
    kept = dcalc.without_carry_warnings("\n".join([on_carry, on_input, other_file, "dcalc done"]), library, CARRY_LIBRARY)
    assert kept.splitlines() == [on_input, other_file, "dcalc done"]
    with pytest.raises(UvdropError, match="OpenSTA complained"):
        dcalc.parse_sta(kept)


class StageStub:
    def __init__(self, instance, key):
        self.instance, self.key, self.port_rises = instance, key, True


def test_netlist_that_stops_is_measured_one_instance_at_a_time():
    timed = [(StageStub(name, f"{name} {number}"), {"delay": 10.0, "slew": 5.0}) for name in ("u1", "u2") for number in range(2)]
    calls = []

    def whole(found, tail):
        calls.append(("whole", [stage.key for stage in found]))
        raise dcalc.Aborted("ngspice run failed (Timestep too small)")

    def apart(name):
        def run(found, tail):
            calls.append((name, [stage.key for stage in found]))
            return {stage.key: {"delay": 1.0} for stage in found}

        return run

    measured = dcalc.measure_netlist(whole, timed, apart)
    assert set(measured) == {stage.key for stage, _ in timed}
    assert calls == [("whole", ["u1 0", "u1 1", "u2 0", "u2 1"]), ("u1", ["u1 0", "u1 1"]), ("u2", ["u2 0", "u2 1"])]


def test_netlist_that_fails_otherwise_is_not_split():
    timed = [(StageStub("u1", "u1 0"), {"delay": 10.0, "slew": 5.0})]

    def whole(found, tail):
        raise UvdropError("ngspice run failed (unknown model)")

    def apart(name):
        raise AssertionError("split")

    with pytest.raises(UvdropError, match="unknown model"):
        dcalc.measure_netlist(whole, timed, apart)


def test_a_netlist_run_that_stops_goes_on_along_the_solver_routes(netlist_simulator, catalogue, monkeypatch):
    simulator, instances = netlist_simulator()
    decks = []

    def stopped_twice(deck, name):
        decks.append(deck)
        return (1, ["Error: Transient op failed, timestep too small"], "Error: Transient op failed, timestep too small") if len(decks) < 3 else (0, [], "")

    monkeypatch.setattr(simulator.run, "simulate", stopped_twice)
    with pytest.raises(UvdropError, match="wrote no raw file"):
        simulator.measure(dcalc.stages(catalogue, instances), 300.0)
    options = [next(line for line in deck.splitlines() if line.startswith(".option")) for deck in decks]
    assert [" klu " in line for line in options] == [True, False, False]
    assert [any(line.startswith(".nodeset") for line in deck.splitlines()) for deck in decks] == [True, True, False]


def test_a_netlist_run_that_stops_on_every_route_is_aborted(netlist_simulator, catalogue, monkeypatch):
    simulator, instances = netlist_simulator()
    calls = []

    def stopped(deck, name):
        calls.append(deck)
        return 1, ["Error: Transient op failed, timestep too small"], "Error: Transient op failed, timestep too small"

    monkeypatch.setattr(simulator.run, "simulate", stopped)
    with pytest.raises(dcalc.Aborted, match="ngspice run failed"):
        simulator.measure(dcalc.stages(catalogue, instances), 300.0)
    assert len(calls) == len(ROUTES)
