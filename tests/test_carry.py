import itertools
import json
import math
import re
import sys
from pathlib import Path

import pytest

from conftest import CASES, CORNER, KIT_CORNER, LOADS, ROOT, SLEWS, simulator, snapshot, with_netlist, write_description
from test_liberty import put_reference
from uvdrop import carry, cli, spice
from uvdrop.arcs import cell_jobs
from uvdrop.cells import Catalogue
from uvdrop.errors import UvdropError
from uvdrop.grid import judge
from uvdrop.liberty import merge, write_fragment
from uvdrop.library import Table
from uvdrop.make import library_path
from uvdrop.measure import ECSM_LEVELS

CASE_LIBRARY = CASES / "carry_library.lib"
GENERATOR = "build/venv/bin/python tests/test_carry.py"
SECOND_POINT = (20.0, 1.44)
SECOND_PCT = 1.0
GRID = (SLEWS[1], LOADS[1])
BETWEEN = ((SLEWS[-2] + SLEWS[-1]) / 2, (LOADS[-2] + LOADS[-1]) / 2)
FALLING = {"!A * !B * CI": "CON-SN-nA_nB_CI", "!A * B * !CI": "CON-SN-nA_B_nCI", "A * !B * !CI": "CON-SN-A_nB_nCI"}


# the made-up library

def made_up_delay(k, slew, load):
    return 12.0 + k + 2.0 * math.sqrt(slew) + 3.0 * load + 0.4 * load * load


def made_up_slew(k, slew, load):
    return 40.0 + 2.0 * k + 0.5 * slew + 6.0 * load + 0.5 * load * load


def made_up_arc(arc, k):
    """One arc result in the shape characterise writes, with made-up delays and slews that are not bilinear."""
    tables, waveforms = {}, {}
    for edge, shift in (("rise", 0.0), ("fall", -1.5)):
        delays = [[made_up_delay(k, slew, load) + shift for load in LOADS] for slew in SLEWS]
        slews = [[made_up_slew(k, slew, load) + shift for load in LOADS] for slew in SLEWS]
        sign = 1.0 if edge == "rise" else -1.0
        tables[f"cell_{edge}"] = delays
        tables[f"{edge}_transition"] = slews
        waveforms[f"ecsm_{edge}"] = [
            [[delay + sign * (level - 0.5) * slew / 0.8 for level in ECSM_LEVELS] for delay, slew in zip(*rows)]
            for rows in zip(delays, slews)
        ]
    edges = list(arc.output_edges)
    receiver = {
        name: [[0.4 + 0.1 * number + 0.01 * k + 0.001 * slew + 0.02 * load for load in LOADS] for slew in SLEWS]
        for number, name in enumerate(arc.receiver_tables)
    }
    return {
        "cell": "FAx1",
        "arc": arc.name,
        "job": arc.name,
        "corner": CORNER,
        "flavour": "R",
        "sense": arc.sense,
        "output_edges": edges,
        "receiving": arc.receiving,
        "index_1": list(SLEWS),
        "index_2": list(LOADS),
        "tables": {name: tables[name] for edge in edges for name in (f"cell_{edge}", f"{edge}_transition")},
        "ecsm": {f"ecsm_{edge}": waveforms[f"ecsm_{edge}"] for edge in edges},
        "receiver": receiver,
    }


def write_case_library(folder):
    """A merged library of FAx1 alone at tt_630mv_25c, written by the project's writer from made-up results."""
    folder = Path(folder)
    catalogue = Catalogue(ROOT / "cells.toml")
    cell = catalogue.cell("FAx1")
    write_description(folder / "kit")
    arcs_root = folder / "arcs" / "R" / CORNER / "FAx1"
    arcs_root.mkdir(parents=True, exist_ok=True)
    for job in cell_jobs(cell):
        records = [made_up_arc(arc, offset) for offset, arc in enumerate(job.arcs)]
        if not job.joint:
            data = records[0]
        else:
            shared = {key: records[0][key] for key in ("cell", "corner", "flavour", "index_1", "index_2")}
            states = [{key: record[key] for key in ("arc", "sense", "output_edges", "receiving", "tables", "ecsm", "receiver")} for record in records]
            data = {**shared, "job": job.name, "states": states}
        (arcs_root / f"{job.name}.json").write_text(json.dumps(data))
    states = [
        {"when": " * ".join(pin if value else f"!{pin}" for pin, value in zip(cell.inputs, values)), "power_pw": 10.0 + number}
        for number, values in enumerate(itertools.product((0, 1), repeat=len(cell.inputs)))
    ]
    capacitance = {"rise": 0.51, "fall": 0.53, "capacitance": 0.53}
    pins = {
        "cell": "FAx1",
        "corner": CORNER,
        "flavour": "R",
        "vdd": 0.63,
        "capacitance_ff": {pin: {definition: capacitance for definition in ("swing", "trip", "mean")} for pin in cell.inputs},
        "charges": [],
        "leakage": states,
        "leakage_mean_pw": sum(state["power_pw"] for state in states) / len(states),
    }
    (arcs_root / "pins.json").write_text(json.dumps(pins))
    put_reference(folder / "arcs")
    write_fragment(catalogue, "R", CORNER, "FAx1", folder / "cells", folder / "arcs", folder / "kit")
    path = merge(catalogue, "R", CORNER, ["FAx1"], folder / "lib", folder / "cells", folder / "arcs", folder / "kit")

    # The merge's own first two lines name its temporary folders. Only the groups of pin SN are kept,
    # so that the case stays small.
    lines = path.read_text().splitlines()[2:]
    kept, group, pin = [], None, None
    for line in lines:
        if line.startswith("    pin ("):
            pin = line.split("(")[1].split(")")[0]
        if line == "      timing () {":
            group = [line]
            continue
        if group is None:
            kept.append(line)
            continue
        group.append(line)
        if line == "      }":
            if pin == "SN":
                kept += group
            group = None
    heading = [
        f"/* Generated by `{GENERATOR}` (write_case_library) from made-up FAx1 and INVx1 results through uvdrop "
        "liberty and uvdrop merge, less the timing groups of pin CON; do not edit. */",
    ]
    return "\n".join(heading + kept) + "\n"


def library_root(tmp_path, text=None):
    """A library root holding the case library, or the given text, at tt_630mv_25c."""
    path = Path(library_path(tmp_path / "lib", "R", CORNER))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(CASE_LIBRARY.read_text() if text is None else text)
    return tmp_path / "lib"


@pytest.fixture(scope="module")
def case_groups(catalogue):
    groups, _ = carry.read_groups(CASE_LIBRARY, catalogue, CORNER)
    return groups


def test_case_library_is_what_the_writer_writes(tmp_path):
    assert CASE_LIBRARY.read_text() == write_case_library(tmp_path), f"run {GENERATOR} to write it again"


# reading the library

def test_every_carry_group_of_the_case_library_is_read(case_groups):
    labels = {carry.group_label(group): (group.timing_type, sorted(tables)) for group, tables in case_groups}
    assert len(labels) == 7
    assert labels["!A * !B * CI"] == ("combinational_fall", ["cell_fall", "fall_transition"])
    assert labels["A * B * !CI"] == ("combinational_rise", ["cell_rise", "rise_transition"])
    assert labels["unconditional"] == ("combinational", ["cell_fall", "cell_rise", "fall_transition", "rise_transition"])


def test_direct_sum_groups_are_those_where_the_carry_stays_static(catalogue):
    _, (kept, through) = carry.read_groups(CASE_LIBRARY, catalogue, CORNER)
    assert kept == [("A", "!B*!CI"), ("A", "B*CI"), ("B", "!A*!CI"), ("B", "A*CI"), ("CI", "!A*!B"), ("CI", "A*B")]
    assert len(through) == 6 and ("A", "B*!CI") in through and ("CI", "A*!B") in through


@pytest.mark.parametrize("change, said", [
    (("!B * !CI", "B * !CI"), "direct groups to SN where CON switches: A when B*!CI"),
    (("!B * !CI", "B * CI"), "differ from the derived ones: A when !B*!CI"),
])
def test_a_direct_sum_group_where_the_carry_switches_or_a_missing_one_fails(tmp_path, catalogue, change, said):
    text = CASE_LIBRARY.read_text()
    old, new = change
    first = text.index('related_pin : "A";')
    start = text.index(f'when : "{old}";', first)
    text = text[:start] + f'when : "{new}";' + text[start + len(f'when : "{old}";'):]
    path = tmp_path / "library.lib"
    path.write_text(text)
    with pytest.raises(UvdropError, match=re.escape(said)):
        carry.read_groups(path, catalogue, CORNER)


def test_points_interpolate_off_the_grid_in_the_last_interval(case_groups):
    (group, tables) = [(group, tables) for group, tables in case_groups if group.when == "!A * !B * CI"][0]
    table = tables["cell_fall"]
    corners = [table.values[i][j] for i in (1, 2) for j in (1, 2)]
    assert len(set(corners)) == 4

    points = {(point.table, point.kind): point for point in carry.table_points(group, tables)}
    grid = points[("cell_fall", "grid")]
    between = points[("cell_fall", "between")]
    assert (grid.slew, grid.load) == GRID
    assert grid.table_ps == table.values[1][1]
    assert (between.slew, between.load) == BETWEEN == (15.0, 2.16)
    # the centre of the last grid cell is the mean of its corners, by hand
    assert between.table_ps == pytest.approx(sum(corners) / 4, rel=1e-12)
    assert all(abs(between.table_ps - value) > 0.5 for value in corners)


def test_table_value_between_unequal_intervals_is_weighted_by_distance():
    table = Table((5.0, 10.0, 30.0), (1.0, 2.0, 6.0), ((1.0, 2.0, 4.0), (3.0, 5.0, 8.0), (7.0, 11.0, 19.0)))
    # a quarter of the way along slew and three quarters along load, in the last cell
    slew, load = 15.0, 5.0
    u, v = 0.25, 0.75
    expected = (1 - u) * (1 - v) * 5.0 + u * (1 - v) * 11.0 + (1 - u) * v * 8.0 + u * v * 19.0
    assert table.at(slew, load) == pytest.approx(expected, rel=1e-12)


# the bound

@pytest.mark.parametrize(
    "table_ps, ngspice_ps, passes",
    [
        (100.0 * 1.0501, 100.0, False),
        (100.0 * 1.0499, 100.0, True),
        (100.0 * 0.9499, 100.0, False),
        (100.0 * 0.9501, 100.0, True),
        (20.0 + 2.01, 20.0, False),
        (20.0 + 1.99, 20.0, True),
        (20.0 - 2.01, 20.0, False),
        (20.0 - 1.99, 20.0, True),
    ],
)
def test_bound_is_five_percent_or_two_picoseconds(table_ps, ngspice_ps, passes):
    judged = judge(table_ps, ngspice_ps)
    assert (judged["share"] <= 1) == passes
    assert judged["error_ps"] == pytest.approx(table_ps - ngspice_ps)
    assert judged["error_pct"] == pytest.approx(100 * (table_ps - ngspice_ps) / ngspice_ps)


def test_unconditional_expectation_is_the_largest_state_in_either_order():
    assert carry.largest({"CON-SN-nA_nB_CI": 31.0, "CON-SN-nA_B_nCI": 29.5, "CON-SN-A_nB_nCI": 30.2}) == 31.0
    assert carry.largest({"CON-SN-A_nB_nCI": 30.2, "CON-SN-nA_B_nCI": 29.5, "CON-SN-nA_nB_CI": 31.0}) == 31.0
    with pytest.raises(UvdropError):
        carry.largest({})


class LibraryValues:
    """Fresh values equal to the library's own conditional tables, with changes at chosen states and points."""

    def __init__(self, groups, changes=None):
        self.groups = {group.when: tables for group, tables in groups if group.conditional}
        self.changes = changes or {}
        self.calls = []

    def __call__(self, state, slew, load, estimate):
        label = carry.state_label(state)
        self.calls.append((label, slew, load))
        tables = self.groups[label]
        edge = "rise" if "cell_rise" in tables else "fall"
        values = {"delay": tables[f"cell_{edge}"].at(slew, load), "slew": tables[f"{edge}_transition"].at(slew, load)}
        for quantity, change in self.changes.get((label, slew, load), {}).items():
            values[quantity] = change(values[quantity])
        return values


def checked(tmp_path, catalogue, fake, root=None):
    return carry.check_corner(catalogue, "R", CORNER, root or library_root(tmp_path), tmp_path / "checks", simulator=fake)


def test_library_equal_to_its_fresh_values_passes(tmp_path, catalogue, case_groups):
    fake = LibraryValues(case_groups)
    out, data = checked(tmp_path, catalogue, fake)

    assert data["passed"] and data["misses"] == 0
    # six conditional groups of two tables and the unconditional group of four, each at two points
    assert len(data["points"]) == 6 * 2 * 2 + 4 * 2
    assert json.loads(out.read_text()) == data
    assert out == tmp_path / "checks" / f"{CORNER}.json"
    # each state and point runs once, though two tables and the unconditional group use it
    assert len(fake.calls) == len(set(fake.calls)) == 6 * 2


def unconditional_rows(data):
    return [row for row in data["points"] if row["group"] == "unconditional"]


@pytest.mark.parametrize("largest_first", [True, False])
def test_unconditional_group_takes_its_largest_state(tmp_path, catalogue, case_groups, largest_first):
    (group,) = [group for group, _ in case_groups if not group.conditional]
    order = [arc.name for arc in group.arcs if arc.name in FALLING.values()]
    assert order == list(FALLING.values())
    chosen = list(FALLING)[0 if largest_first else -1]

    # every falling state 30 ps faster than its table and the chosen one 40 ps slower
    changes = {}
    for label in FALLING:
        shift = 40.0 if label == chosen else -30.0
        for point in (GRID, BETWEEN):
            changes[(label, *point)] = {"delay": lambda value, shift=shift: value + shift}
    _, data = checked(tmp_path, catalogue, LibraryValues(case_groups, changes))

    rows = [row for row in unconditional_rows(data) if row["table"] == "cell_fall"]
    assert len(rows) == 2
    for row in rows:
        assert set(row["states_ps"]) == set(FALLING.values())
        assert row["ngspice_ps"] == row["states_ps"][FALLING[chosen]]
        assert all(row["ngspice_ps"] > value for name, value in row["states_ps"].items() if name != FALLING[chosen])
        assert row["table_ps"] - row["ngspice_ps"] < -30


@pytest.mark.parametrize(
    "table, quantity, change, passes",
    [
        # the slew tables lie above 40 ps, where 5% is the bound
        ("fall_transition", "slew", lambda value: value / 1.0501, False),
        ("fall_transition", "slew", lambda value: value / 1.0499, True),
        ("fall_transition", "slew", lambda value: value / 0.9499, False),
        ("fall_transition", "slew", lambda value: value / 0.9501, True),
        # the delay tables lie below 40 ps, where 2 ps is the bound
        ("cell_fall", "delay", lambda value: value - 2.01, False),
        ("cell_fall", "delay", lambda value: value - 1.99, True),
        ("cell_fall", "delay", lambda value: value + 2.01, False),
        ("cell_fall", "delay", lambda value: value + 1.99, True),
    ],
)
def test_one_point_just_past_the_bound_fails_the_corner(tmp_path, catalogue, case_groups, table, quantity, change, passes):
    # the fastest falling state, so that the unconditional group keeps its largest state
    label = list(FALLING)[0]
    fake = LibraryValues(case_groups, {(label, *BETWEEN): {quantity: change}})
    _, data = checked(tmp_path, catalogue, fake)

    (row,) = [row for row in data["points"] if row["group"] == label and row["table"] == table and row["kind"] == "between"]
    assert (row["share"] <= 1) == passes
    assert row["ngspice_ps"] > 40 if quantity == "slew" else row["ngspice_ps"] < 40
    assert data["passed"] == passes
    assert data["misses"] == (0 if passes else 1)


# failures

def test_missing_library_fails(tmp_path, catalogue):
    with pytest.raises(UvdropError, match="missing library"):
        checked(tmp_path, catalogue, LibraryValues([]), root=tmp_path / "nothing")


@pytest.mark.parametrize(
    "old, new, count, problem",
    [
        ("cell (FAx1_ASAP7_75t_R)", "cell (MAJx2_ASAP7_75t_R)", 1, "holds no cell FAx1_ASAP7_75t_R"),
        ('related_pin : "CON";', 'related_pin : "CI";', -1, "has no timing group related to CON"),
        ("timing_type : combinational_fall;", "timing_type : combinational_rise;", 1, "differ from the derived ones"),
        ("timing_sense : negative_unate;", "timing_sense : negative_unate; (", 1, "does not parse"),
    ],
)
def test_library_without_its_carry_groups_fails(tmp_path, catalogue, old, new, count, problem):
    text = CASE_LIBRARY.read_text()
    assert old in text
    fake = LibraryValues([])
    with pytest.raises(UvdropError, match=problem):
        checked(tmp_path, catalogue, fake, library_root(tmp_path, text.replace(old, new, count)))
    assert fake.calls == []


def carry_table_line(text, table):
    """The number of the first values row of a table in the first CON to SN group."""
    lines = text.splitlines()
    start = lines.index('        related_pin : "CON";')
    first = next(number for number in range(start, len(lines)) if lines[number].strip().startswith(f"{table} ("))
    return first + 4


@pytest.mark.parametrize(
    "garble, problem",
    [
        (lambda line: line.replace(",", ", abc,", 1), "not a list of numbers"),
        (lambda line: line.replace(",", ", nan,", 1), "not a list of numbers"),
        (lambda line: re.sub(r', [^,"]*"', '"', line), "values hold 3 rows of 2, 3"),
    ],
)
def test_garbled_carry_table_fails(tmp_path, catalogue, garble, problem):
    text = CASE_LIBRARY.read_text()
    lines = text.splitlines()
    number = carry_table_line(text, "cell_fall")
    assert lines[number].strip().startswith('"'), lines[number]
    lines[number] = garble(lines[number])
    fake = LibraryValues([])
    with pytest.raises(UvdropError, match=problem):
        checked(tmp_path, catalogue, fake, library_root(tmp_path, "\n".join(lines) + "\n"))
    assert fake.calls == []


def test_measure_that_never_resolves_fails_after_three_doublings(tmp_path, catalogue, monkeypatch):
    cell = catalogue.cell("FAx1")
    description = json.loads(write_description(tmp_path / "kit").read_text())
    description["cells"]["FAx1"]["netlist"] = str(tmp_path / "FAx1.sp")
    (tmp_path / "FAx1.sp").write_text("* not run\n")
    for name in ("models", "osdi"):
        (tmp_path / name).write_text("* not run\n")
        description[name] = str(tmp_path / name)
    fresh = carry.CarrySimulator(description, cell, spice.Run("carry", tmp_path / "run"), spice.Cache(tmp_path / "cache", measurer=carry.__name__))
    stops = []

    def never(deck, state, stop, where):
        stops.append(stop)
        raise carry.MeasureFailed(f"a measure failed within {stop:.0f} ps")

    monkeypatch.setattr(fresh, "measure", never)
    monkeypatch.setattr(spice.kit, "ngspice_version", lambda: "not run")
    with pytest.raises(UvdropError, match="did not resolve after 3 doublings"):
        fresh({"A": 0, "B": 0, "CI": 1}, 20.0, 1.44, (20.0, 30.0))
    assert len(stops) == 4
    assert all(later > earlier for earlier, later in zip(stops, stops[1:]))


# the command

@pytest.fixture
def workspace(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_description(tmp_path / "build" / "kit")
    library_root(tmp_path / "build")
    old = tmp_path / "build" / "checks" / "carry" / f"{CORNER}.json"
    old.parent.mkdir(parents=True)
    old.write_text('{"old": true}\n')
    return tmp_path


def run_command(capsys, *corners, section=None):
    argv = ["--catalogue", str(ROOT / "cells.toml"), "check", "carry"]
    for corner in corners:
        argv += ["--corner", corner]
    if section is not None:
        argv += ["--section", str(section)]
    status = cli.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def fake_simulator(changes=None):
    groups, _ = carry.read_groups(library_path("build/lib", "R", CORNER), Catalogue(ROOT / "cells.toml"), CORNER)
    return lambda description, cell, run, cache: LibraryValues(groups, changes)


def test_command_writes_the_corner_and_prints_one_line(capsys, workspace, monkeypatch):
    monkeypatch.setattr(carry, "CarrySimulator", fake_simulator())
    status, out, err = run_command(capsys, CORNER)
    assert status == 0, err
    (line,) = out.strip().splitlines()
    assert line.startswith(f"FAx1 CON to SN at {CORNER}: pass, 32 points")
    data = json.loads((workspace / "build" / "checks" / "carry" / f"{CORNER}.json").read_text())
    assert data["passed"] and len(data["points"]) == 32


def test_command_exits_non_zero_on_a_miss(capsys, workspace, monkeypatch):
    changes = {(list(FALLING)[0], *GRID): {"delay": lambda value: value - 2.5}}
    monkeypatch.setattr(carry, "CarrySimulator", fake_simulator(changes))
    status, out, err = run_command(capsys, CORNER)
    assert status == 1
    assert "1 MISS" in out
    assert err.strip() == (
        f"uvdrop check carry: error: FAx1 CON to SN tables miss 5% or 2 ps of ngspice: 1 at {CORNER}"
    )
    assert json.loads((workspace / "build" / "checks" / "carry" / f"{CORNER}.json").read_text())["misses"] == 1


def test_section_gives_each_corner_with_its_misses_and_worst_point(capsys, workspace, monkeypatch):
    changes = {(list(FALLING)[0], *GRID): {"delay": lambda value: value - 2.5}}
    monkeypatch.setattr(carry, "CarrySimulator", fake_simulator(changes))
    status, _, _ = run_command(capsys, CORNER, section=workspace / "carry.md")
    assert status == 1
    lines = (workspace / "carry.md").read_text().splitlines()
    assert lines[0].startswith("<!-- Generated by `uvdrop --catalogue")
    (row,) = [line for line in lines if line.startswith(f"| {CORNER} |")]
    assert row.startswith(f"| {CORNER} | 32 | 1 | ")
    assert "in the table against" in row


@pytest.mark.parametrize("corner, problem", [("nokit", "unknown corner 'nokit'"), ("tt_700mv_25c", "missing library")])
def test_command_that_cannot_run_fails_with_one_line_and_writes_nothing(capsys, workspace, monkeypatch, corner, problem):
    monkeypatch.setattr(carry, "CarrySimulator", fake_simulator())
    before = snapshot(workspace)
    status, out, err = run_command(capsys, corner)
    assert status == 1 and out == ""
    (line,) = err.strip().splitlines()
    assert line.startswith("uvdrop check carry: error: ") and problem in line
    assert snapshot(workspace) == before


# the check's deck against the characteriser

@pytest.mark.ngspice
@pytest.mark.parametrize("arc_name", ["CON-SN-nA_nB_CI", "CON-SN-A_B_nCI"])
def test_check_deck_agrees_with_the_characteriser(description, catalogue, tmp_path, arc_name):
    arc_simulator = simulator(description, catalogue, "FAx1", arc_name, tmp_path / "arc")
    (edge,) = arc_simulator.arc.output_edges
    characterised = arc_simulator.simulate([SECOND_POINT])[SECOND_POINT]

    cell = catalogue.cell("FAx1")
    fresh = carry.CarrySimulator(description, cell, spice.Run("carry", tmp_path / "run"), spice.Cache(tmp_path / "cache", measurer=carry.__name__))
    state = carry.arc_state(arc_simulator.arc)
    assert carry.edges(cell, state)[1] == (edge == "rise")
    checked_values = fresh(state, *SECOND_POINT, (characterised[f"cell_{edge}"], characterised[f"{edge}_transition"]))

    print(
        f"{arc_name} at {KIT_CORNER}, {SECOND_POINT[0]:g} ps, {SECOND_POINT[1]:g} fF: "
        f"delay {checked_values['delay']:.4f} ps (check) against {characterised[f'cell_{edge}']:.4f} ps (characteriser), "
        f"slew {checked_values['slew']:.4f} ps against {characterised[f'{edge}_transition']:.4f} ps"
    )
    assert fresh.runs == 1
    assert checked_values["delay"] == pytest.approx(characterised[f"cell_{edge}"], rel=SECOND_PCT / 100)
    assert checked_values["slew"] == pytest.approx(characterised[f"{edge}_transition"], rel=SECOND_PCT / 100)


@pytest.mark.ngspice
def test_ngspice_error_fails_the_check(description, catalogue, tmp_path):
    broken = with_netlist(description, "FAx1", CASES / "full_adder_unknown_model.sp")
    fresh = carry.CarrySimulator(broken, catalogue.cell("FAx1"), spice.Run("carry", tmp_path / "run"), spice.Cache(tmp_path / "cache", measurer=carry.__name__))
    with pytest.raises(UvdropError, match="ngspice run failed") as raised:
        fresh({"A": 0, "B": 0, "CI": 1}, *SECOND_POINT, (20.0, 20.0))
    assert "CON to SN under !A * !B * CI" in str(raised.value)
    assert fresh.runs == 1


if __name__ == "__main__":
    import tempfile

    with tempfile.TemporaryDirectory() as folder:
        CASE_LIBRARY.write_text(write_case_library(folder))
    print(f"wrote {CASE_LIBRARY}", file=sys.stderr)


def test_settled_output_is_read_one_step_before_the_stop(description, catalogue, tmp_path):
    # At tt_665mv_25c a find at the stop time itself fell outside the last timepoint and failed the check.
    cell = catalogue.cell("FAx1")
    fresh = carry.CarrySimulator(description, cell, spice.Run("carry", tmp_path / "run"), spice.Cache(tmp_path / "cache", measurer=carry.__name__))
    deck = fresh.deck({"A": 1, "B": 0, "CI": 0}, 280.0, 34.56, 1529.64)
    assert ".tran 0.2p 1529.64p 0 0.2p" in deck
    assert ".meas tran final find v(SN) at=1529.44p" in deck
