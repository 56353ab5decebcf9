import copy
from pathlib import Path

import pytest

from conftest import (
    CASES,
    ECSM_VOLTAGES,
    FLAVOUR,
    KIT_CORNER,
    POINT,
    ROOT,
    TABLES,
    deck_fields,
    measured_values,
    run_reference,
    simulator,
    with_netlist,
)
from uvdrop import characterise, cli, files, kit, spice
from uvdrop.errors import UnresolvedPoint
from uvdrop.measure import crossings, edge, read_waveform
from uvdrop.pins import characterise_pins

pytestmark = pytest.mark.ngspice

# The step may take at most 1% or 0.5 ps, which leaves most of half the arc bound (2.5% or 1 ps) to
# interpolation.
STEP_PCT = 1.0
STEP_PS = 0.5
FINE_STEP_PS = 0.1
SHORT_TAIL_PS = 25.0


class ShortFirstWindow(characterise.ArcSimulator):
    """Ends the first window shortly after the input's mid-point, before the output reaches 50%."""

    def _window(self, slew, input_rises, estimate):
        stop, step = super()._window(slew, input_rises, estimate)
        if estimate is None:
            stop = characterise.RAMP_START_PS + slew / 0.8 / 2 + SHORT_TAIL_PS
        return stop, step


class FineStep(characterise.ArcSimulator):
    """The production window with the largest step fixed at 0.1 ps."""

    def _window(self, slew, input_rises, estimate):
        stop, _ = super()._window(slew, input_rises, estimate)
        return stop, FINE_STEP_PS


# windows and unresolved points

def test_short_first_window_is_extended(description, catalogue, tmp_path):
    normal = simulator(description, catalogue, "INVx1", "A-Y", tmp_path / "normal")
    expected = normal.simulate([POINT])

    short = simulator(description, catalogue, "INVx1", "A-Y", tmp_path / "short", kind=ShortFirstWindow)
    found = short.simulate([POINT])

    assert short.run.processes > normal.run.processes
    first_stop = characterise.RAMP_START_PS + POINT[0] / 0.8 / 2 + SHORT_TAIL_PS
    for output_edge in ("rise", "fall"):
        assert short.known[output_edge][POINT]["stop"] > first_stop

    # The longer window only moves the last breakpoint, so the edge itself must not change.
    expected_values = measured_values(expected)
    for key, value in measured_values(found).items():
        assert value == pytest.approx(expected_values[key], abs=0.1), key


def test_output_that_never_crosses_names_the_point(description, catalogue, tmp_path):
    held = with_netlist(description, "INVx1", CASES / "inverter_output_held.sp")
    arc = simulator(held, catalogue, "INVx1", "A-Y", tmp_path)

    with pytest.raises(UnresolvedPoint) as raised:
        arc.simulate([POINT])

    message = str(raised.value)
    for name in ("INVx1", "A-Y", KIT_CORNER, "slew 20 ps", "load 5.76 fF", "crossings"):
        assert name in message
    # the first window and three doublings
    assert arc.run.processes == 4


def test_ngspice_error_names_the_point(description, catalogue, tmp_path):
    broken = with_netlist(description, "INVx1", CASES / "inverter_unknown_model.sp")
    arc = simulator(broken, catalogue, "INVx1", "A-Y", tmp_path)

    with pytest.raises(UnresolvedPoint) as raised:
        arc.simulate([POINT])

    message = str(raised.value)
    for name in ("INVx1", "A-Y", KIT_CORNER, "slew 20 ps", "load 5.76 fF", "ngspice exit"):
        assert name in message
    assert "error" in message.lower()


@pytest.mark.parametrize("netlist", ["inverter_output_held.sp", "inverter_unknown_model.sp"])
def test_characterise_command_fails_and_keeps_old_result(description, tmp_path, monkeypatch, capsys, netlist):
    monkeypatch.chdir(tmp_path)
    failing = with_netlist(description, "INVx1", CASES / netlist)
    files.write_json(Path("build/kit") / FLAVOUR / f"{KIT_CORNER}.json", failing)
    folder = Path("build/arcs") / FLAVOUR / KIT_CORNER / "INVx1"
    folder.mkdir(parents=True)
    old = folder / "A-Y.json"
    old.write_text('{"old": true}\n')

    status = cli.main(
        ["--catalogue", str(ROOT / "cells.toml"), "characterise", "--corner", KIT_CORNER, "--cell", "INVx1", "--arc", "A-Y"]
    )

    assert status != 0
    error = capsys.readouterr().err
    for name in ("INVx1", "A-Y", KIT_CORNER, "slew", "load"):
        assert name in error
    assert old.read_text() == '{"old": true}\n'
    assert sorted(path.name for path in folder.iterdir()) == ["A-Y.json"]


# the control loop

def test_delays_rise_with_load_and_with_slew(description, catalogue, tmp_path):
    index = description["cells"]["INVx1"]["index"]["Y"]
    slew, load = POINT
    by_load = [(slew, value) for value in index["load"]]
    by_slew = [(value, load) for value in index["slew"]]
    arc = simulator(description, catalogue, "INVx1", "A-Y", tmp_path)
    result = arc.simulate(list(dict.fromkeys(by_load + by_slew)))

    # Several points share one ngspice process, so each must have been altered in the loop.
    assert arc.points_run > arc.run.processes
    for name in TABLES:
        values = [result[point][name] for point in by_load]
        assert all(later > earlier for earlier, later in zip(values, values[1:])), (name, values)
    for name in ("cell_rise", "cell_fall"):
        values = [result[point][name] for point in by_slew]
        assert all(later > earlier for earlier, later in zip(values, values[1:])), (name, values)


# step confirmation

@pytest.mark.parametrize(
    "cell_name, arc_name, inner",
    [
        pytest.param("INVx1", "A-Y", ((1, 1), (2, 3), (3, 4), (4, 5), (5, 2)), id="INVx1"),
        pytest.param("XNOR2xp5", "A-Y-nB", ((1, 1), (3, 3), (5, 5)), id="XNOR2xp5"),
    ],
)
def test_production_step_against_fine_step(description, catalogue, tmp_path, cell_name, arc_name, inner):
    index = description["cells"][cell_name]["index"]["Y"]
    slews, loads = index["slew"], index["load"]
    extremes = [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]
    points = [(slews[i], loads[j]) for i, j in inner]

    production = simulator(description, catalogue, cell_name, arc_name, tmp_path, name="production")
    measured = production.simulate(extremes + points)

    # The extremes run first, as in a first pass, so that the other points are sized from estimates. The
    # reference starts from the production results, so its windows follow the same rule.
    reference = simulator(description, catalogue, cell_name, arc_name, tmp_path, name="reference", kind=FineStep)
    reference.known = copy.deepcopy(production.known)
    fine = measured_values(reference.simulate(points))

    ratios = {}
    for key, value in measured_values({point: measured[point] for point in points}).items():
        bound = max(STEP_PCT / 100 * abs(fine[key]), STEP_PS)
        ratios[key] = (abs(value - fine[key]) / bound, value - fine[key], bound)
    worst = max(ratios, key=lambda key: ratios[key][0])
    ratio, difference, bound = ratios[worst]
    (slew, load), name = worst
    summary = (
        f"{cell_name} {arc_name}: worst step difference {difference:+.3f} ps in {name} "
        f"at slew {slew:g} ps, load {load:g} fF (bound {bound:.3f} ps)"
    )
    print(summary)
    assert ratio <= 1.0, summary


# carry load and the sum delay

def test_fax1_sum_delay_depends_on_the_carry_load(description, catalogue, tmp_path):
    """A to SN with CON switching is far slower with the table's load on CON than with a light CON.

    The tables hold for the table's load on both outputs, so the report gives the sum delays
    against the CON load.
    """
    arc_simulator = simulator(description, catalogue, "FAx1", "A-SN-B_nCI", tmp_path)
    header = arc_simulator.decks["rise"]
    sum_load = 11.52
    delays = {}
    for carry_load in (1.44, sum_load):
        block = arc_simulator._point_block(True, 20.0, sum_load, 800.0, 0.5, "sum.txt", "sum_current.txt")
        block = block.replace(f"alter cload_con {sum_load:g}f", f"alter cload_con {carry_load:g}f")
        arc_simulator.run.simulate(header.replace("{points}", block), f"carry_{carry_load:g}")
        time, voltage = read_waveform(arc_simulator.run.path("sum.txt"))
        _, trip = arc_simulator.input_timing(20.0, True)
        found = edge(time, voltage, description["vdd"], True, trip * 1e-12, arc_simulator.thresholds)
        delays[carry_load] = found["delay"] * 1e12
    print(f"A to SN at 11.52 fF on SN: {delays[1.44]:.1f} ps with 1.44 fF on CON, {delays[sum_load]:.1f} ps with 11.52 fF")
    assert delays[sum_load] > 1.05 * delays[1.44]


# trip points of the header

def test_slew_follows_the_headers_trip_points(description, catalogue, tmp_path):
    narrow_header = kit.liberty_header((CASES / "header_slew_30_70.lib").read_text())
    changed = copy.deepcopy(description)
    changed["header"].update({name: value for name, value in narrow_header.items() if "threshold" in name})
    arc = simulator(changed, catalogue, "INVx1", "A-Y", tmp_path)
    measured = arc.simulate([POINT])[POINT]

    for table, waveform, output_rises in (("rise_transition", "ecsm_rise", True), ("fall_transition", "ecsm_fall", False)):
        at = dict(zip(ECSM_VOLTAGES, measured[waveform]))
        spread = at[0.7] - at[0.3] if output_rises else at[0.3] - at[0.7]
        assert measured[table] == pytest.approx(spread, abs=1e-9), table

    # a 20 ps slew between 30% and 70% is a 50 ps ramp from rail to rail
    block = arc._point_block(True, POINT[0], POINT[1], 500.0, 0.5, "waveform.txt", "current.txt")
    assert f"[ 0 0 10p 0 60p {description['vdd']:g} ]" in block


# carry to sum

def test_carry_driven_to_its_value_switches_the_sum(description, catalogue, tmp_path):
    # CON rises to its value with CI alone high, so SN starts high from its stage and falls
    arc_simulator = simulator(description, catalogue, "FAx1", "CON-SN-nA_nB_CI", tmp_path)
    assert list(arc_simulator.decks) == ["rise"]
    assert ".nodeset v(CON)" not in arc_simulator.decks["rise"]
    assert f".nodeset v(SN)={description['vdd']:g}" in arc_simulator.decks["rise"]
    assert "vin CON 0" in arc_simulator.decks["rise"]
    result = arc_simulator.simulate([POINT])[POINT]
    # CON is an output driven by a source, so the arc has no receiver model to measure
    assert set(result) == {"cell_fall", "fall_transition", "ecsm_fall"}
    assert 0 < result["cell_fall"] < 100 and 0 < result["fall_transition"] < 100


class FakeSimulator:
    def __init__(self, name, values):
        self.arc = type("FakeArc", (), {"name": name, "tables": tuple(key for key in values if not key.startswith("ecsm"))})()
        self.values = values
        self.points_run = 3
        self.points_cached = 1
        self.step_reruns = 0
        self.window_reruns = 1

    def simulate(self, points):
        return {point: dict(self.values) for point in points}


def test_joint_simulator_takes_each_worst_table_over_the_states_that_have_it():
    first = FakeSimulator("X-Y-nA", {"cell_rise": 10.0, "rise_transition": 30.0, "cell_fall": 7.0, "fall_transition": 9.0, "ecsm_rise": [1.0], "ecsm_fall": [2.0]})
    second = FakeSimulator("X-Y-A", {"cell_rise": 12.0, "rise_transition": 20.0, "ecsm_rise": [3.0]})
    third = FakeSimulator("X-Y-B", {"cell_fall": 5.0, "fall_transition": 11.0, "ecsm_fall": [4.0]})
    for order in ((first, second, third), (third, second, first)):
        joint = characterise.JointSimulator(list(order))
        assert set(joint.tables()) >= {"worst/cell_rise", "worst/rise_transition", "worst/cell_fall", "worst/fall_transition", "X-Y-A/cell_rise"}
        assert "X-Y-A/cell_fall" not in joint.tables()
        values = joint.simulate([POINT])[POINT]
        assert values["worst/cell_rise"] == 12.0 and values["worst/rise_transition"] == 30.0
        assert values["worst/cell_fall"] == 7.0 and values["worst/fall_transition"] == 11.0
        assert values["X-Y-B/ecsm_fall"] == [4.0] and "worst/ecsm_fall" not in values
        assert joint.points_run == 9 and joint.window_reruns == 3


def test_sum_kicked_past_the_lower_trip_point_is_measured_from_its_edge(description, catalogue, tmp_path):
    arc_simulator = simulator(description, catalogue, "FAx1", "CI-SN-nA_B", tmp_path)
    point = (5.0, 0.72)
    block = arc_simulator._point_block(True, *point, 400.0, 0.2, "kick.txt", "kick_current.txt")
    arc_simulator.run.simulate(arc_simulator.decks["rise"].replace("{points}", block), "kick")
    time, voltage = read_waveform(arc_simulator.run.path("kick.txt"))
    vdd = description["vdd"]
    assert len(crossings(time, voltage, 0.1 * vdd)) == 3
    assert len(crossings(time, voltage, 0.5 * vdd)) == 1

    _, trip = arc_simulator.input_timing(point[0], True)
    found = edge(time, voltage, vdd, True, trip * 1e-12, arc_simulator.thresholds)
    last_lower = crossings(time, voltage, 0.1 * vdd)[-1]
    assert found["slew"] == pytest.approx(crossings(time, voltage, 0.9 * vdd)[-1] - last_lower)
    assert arc_simulator.simulate([point])[point]["rise_transition"] == pytest.approx(found["slew"] * 1e12, rel=0.02)


# receiver capacitances against meas

# The arc run's step is coarser than the reference's 0.05 ps, and 0.5% leaves room for that while the
# two edges of each value lie further apart, so a factor of 2 or a swapped edge fails.
RECEIVER_SLEW_PS = 20.0
RECEIVER_PCT = 0.5


def reference_charges(description, folder, input_rises, load):
    """Charge of the source on XNOR2xp5's pin A with B high, from each slew point to the trip point and from
    time 0 to the trip point, by meas. With B high, Y starts where A starts."""
    vdd = description["vdd"]
    ramp = RECEIVER_SLEW_PS / 0.8
    ramp_start = characterise.RAMP_START_PS
    start, end = (0.0, vdd) if input_rises else (vdd, 0.0)

    # both edges pass their first slew point at a tenth of the ramp and their trip point at half of it
    lower, trip, upper = (ramp_start + share * ramp for share in (0.1, 0.5, 0.9))
    output, values = run_reference(
        "xnor_receiver_charge.sp",
        folder,
        **deck_fields(description, "XNOR2xp5"),
        options=spice.options(vdd),
        start=f"{start:g}",
        end=f"{end:g}",
        ramp_start=f"{ramp_start:g}",
        ramp_end=f"{ramp_start + ramp:g}",
        output_start=f"{start:g}",
        load=f"{load:g}",
        lower=f"{lower:g}",
        trip=f"{trip:g}",
        upper=f"{upper:g}",
        stop=f"{ramp_start + ramp + 100.0:g}",
    )
    for name in ("before_trip", "after_trip", "up_to_trip"):
        assert name in values, f"meas {name} missing:\n{output[-2000:]}"
    return values


def test_receiver_capacitances_against_meas_and_the_pins_charge(description, catalogue, kit_root, tmp_path):
    header = description["header"]
    assert [header[f"input_threshold_pct_{edge}"] for edge in ("rise", "fall")] == [50, 50]
    assert [header[f"slew_{end}_threshold_pct_{edge}"] for end in ("lower", "upper") for edge in ("rise", "fall")] == [10, 10, 90, 90]
    vdd = description["vdd"]
    load = min(description["cells"]["XNOR2xp5"]["index"]["Y"]["load"])
    point = (RECEIVER_SLEW_PS, load)

    arc = simulator(description, catalogue, "XNOR2xp5", "A-Y-B", tmp_path / "arc")
    measured = arc.simulate([point])[point]
    _, pins_data = characterise_pins(
        catalogue, FLAVOUR, KIT_CORNER, "XNOR2xp5", out_root=tmp_path / "arcs", kit_root=kit_root,
        cache_root=tmp_path / "pins" / "cache", run_root=tmp_path / "pins" / "run",
    )
    assert (pins_data["capacitance_slew_ps"], pins_data["capacitance_load_ff"]) == point
    pins_charges = {run["edge"]: run["trip_fc"] for run in pins_data["charges"] if (run["pin"], run["when"]) == ("A", "B")}

    found = {}
    for edge, input_rises in (("rise", True), ("fall", False)):
        values = reference_charges(description, tmp_path / f"reference_{edge}", input_rises, load)

        # charges in fC along the swing; the source's current is negative while it charges the pin
        sign = -1.0 if input_rises else 1.0
        drawn = {name: sign * value * 1e15 for name, value in values.items()}
        expected = [drawn[name] / (0.4 * vdd) for name in ("before_trip", "after_trip")]
        written = [measured[f"receiver_capacitance{order}_{edge}"] for order in (1, 2)]
        assert all(value > 0 for value in expected), expected

        # the pins step's charge up to the trip point also holds what the pin draws before 10%
        pins_charge = -sign * pins_charges[edge]
        from_arc = written[0] * 0.4 * vdd + drawn["up_to_trip"] - drawn["before_trip"]
        found[edge] = (written, expected, drawn["up_to_trip"], pins_charge, from_arc)
        print(
            f"XNOR2xp5 A with B high, input {edge} at {RECEIVER_SLEW_PS:g} ps and {load:g} fF: "
            f"receiver_capacitance1 {written[0]:.4f} fF (meas {expected[0]:.4f} fF), "
            f"receiver_capacitance2 {written[1]:.4f} fF (meas {expected[1]:.4f} fF); "
            f"charge up to the trip point {pins_charge:.5f} fC in the pins step, {drawn['up_to_trip']:.5f} fC by meas, "
            f"{from_arc:.5f} fC from receiver_capacitance1 and the charge before 10% "
            f"({drawn['up_to_trip'] - drawn['before_trip']:.5f} fC)"
        )

    for edge, (written, expected, up_to_trip, pins_charge, from_arc) in found.items():
        for order, (value, reference) in enumerate(zip(written, expected), start=1):
            assert value == pytest.approx(reference, rel=RECEIVER_PCT / 100), f"receiver_capacitance{order}_{edge}"
        assert pins_charge == pytest.approx(up_to_trip, rel=RECEIVER_PCT / 100), edge
        assert pins_charge == pytest.approx(from_arc, rel=RECEIVER_PCT / 100), edge

    # each value differs from its other edge by more than the tolerance, so a swapped edge fails
    for order in (0, 1):
        rise, fall = found["rise"][1][order], found["fall"][1][order]
        assert abs(rise - fall) > 2 * RECEIVER_PCT / 100 * max(rise, fall), (order + 1, rise, fall)
