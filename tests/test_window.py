import json

import pytest

from conftest import CORNER, FLAVOUR, KIT_CORNER, REFERENCE_LOADS, deck_fields, put_measured_reference, run_reference
from test_liberty import CHAIN_FACTOR, FO4_SLEW, chain_data, pins_data, put_reference
from uvdrop import fanout, spice, window
from uvdrop.characterise import RAMP_START_PS
from uvdrop.errors import UvdropError
from uvdrop.measure import Thresholds
from uvdrop.results import DEFINITIONS

SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]
# each corner differs, and no cell of the grid is a plane
RISE = [[12.0, 16.0, 24.0], [15.0, 21.0, 30.0], [22.0, 30.0, 45.0]]
FALL = [[value - 2.0 for value in row] for row in RISE]
# the chain stops once a step moves less than 1e-6 ps, within 9e-6 ps of its fixed point at the steepest slope here, 0.9
SETTLED_PS = 1e-5
RECEIVERS = {
    "receiver_capacitance1_rise": [[0.40, 0.42, 0.45], [0.44, 0.47, 0.49], [0.50, 0.52, 0.55]],
    "receiver_capacitance2_rise": [[0.60, 0.58, 0.55], [0.70, 0.66, 0.62], [0.80, 0.75, 0.70]],
    "receiver_capacitance1_fall": [[0.38, 0.40, 0.43], [0.41, 0.44, 0.46], [0.46, 0.49, 0.51]],
    "receiver_capacitance2_fall": [[0.55, 0.53, 0.50], [0.61, 0.58, 0.56], [0.69, 0.66, 0.62]],
}
# INVx1's grid for the second simulation: the kit's 20 and 40 ps with 25 and 30 ps between, around the FO4 slew of
# tt_700mv_25c. On the kit's grid alone the straight line from 20 to 40 ps put the rising window 2.9% below meas,
# which no tolerance could take without passing a swapped edge.
WINDOW_SLEWS = (20.0, 25.0, 30.0, 40.0)
# the window came within 0.18% of meas on this grid, and 0.5% holds the arc run's coarser step while the edges lie 5% apart
WINDOW_PCT = 0.5


def transitions(rise, fall, slews=SLEWS, loads=LOADS):
    return {"cell": "INVx1", "arc": "A-Y", "index_1": list(slews), "index_2": list(loads),
            "tables": {"rise_transition": rise, "fall_transition": fall}}


def straight(intercepts, slope, slews=(10.0, 40.0), loads=(1.0, 2.0)):
    """A transition of intercept plus slope times the input slew at each load, with the fall 1 ps below the rise."""
    rise = [[intercept + slope * slew for intercept in intercepts] for slew in slews]
    return transitions(rise, [[value - 1.0 for value in row] for row in rise], slews, loads)


def fails_with_one_line(call, pattern):
    with pytest.raises(UvdropError, match=pattern) as raised:
        call()
    assert "\n" not in str(raised.value)


# the FO4 slew

@pytest.mark.parametrize("larger", ["rise", "fall"])
@pytest.mark.parametrize(
    "swing, expected",
    [
        # at 1.5 fF the slews give 14 and 18 ps, so s = 14 + 0.4 (s - 10) between 10 and 20 ps
        (0.375, 50.0 / 3.0),
        # at 3 fF they give 25.5 and 37.5 ps at 20 and 40 ps, so s = 25.5 + 0.6 (s - 20) in the last interval
        (0.75, 33.75),
    ],
)
def test_fo4_slew_is_the_fixed_point_of_the_larger_transition_by_hand(swing, expected, larger):
    arc = transitions(RISE, FALL) if larger == "rise" else transitions(FALL, RISE)
    slew = window.fo4_slew(arc, swing)
    assert slew == pytest.approx(expected, abs=SETTLED_PS)
    assert slew not in SLEWS and 4 * swing not in LOADS


@pytest.mark.parametrize("swing", [0.2499, 1.0001])
def test_fo4_load_just_outside_the_loads_fails(swing):
    fails_with_one_line(
        lambda: window.fo4_slew(transitions(RISE, FALL), swing), r"^INVx1 A-Y: a fanout of 4 takes [0-9.]+ fF, outside its loads$"
    )


def test_fo4_load_at_the_first_load_holds():
    # at 1 fF the slews give 12 and 15 ps, so s = 12 + 0.3 (s - 10)
    assert window.fo4_slew(transitions(RISE, FALL), 0.25) == pytest.approx(9.0 / 0.7, abs=SETTLED_PS)


@pytest.mark.parametrize(
    "intercepts, swing, fixed",
    [
        # the fixed point is twice the intercept at the load: 39.8 ps holds and 40.2 ps runs past the last slew
        ((19.9, 20.1), 0.25, 39.8),
        ((19.9, 20.1), 0.5, None),
        # 10.2 ps holds, and 9.8 ps lies below the first slew, where the chain starts
        ((5.1, 4.9), 0.25, 10.2),
        ((5.1, 4.9), 0.5, None),
    ],
)
def test_fo4_slew_just_outside_the_slews_fails(intercepts, swing, fixed):
    arc = straight(intercepts, 0.5)
    if fixed is not None:
        assert window.fo4_slew(arc, swing) == pytest.approx(fixed, abs=SETTLED_PS)
    else:
        fails_with_one_line(lambda: window.fo4_slew(arc, swing), r"^INVx1 A-Y: the chain's slew runs to [0-9.]+ ps, outside its slews$")


def test_transition_that_grows_at_a_slope_of_one_never_settles():
    fails_with_one_line(
        lambda: window.fo4_slew(straight((0.01, 0.02), 1.0), 0.25), r"^INVx1 A-Y: the chain's slew does not settle within 100 steps$"
    )


@pytest.mark.parametrize("distance, settles", [(0.32, True), (0.36, False)])
def test_chain_settles_at_the_hundredth_step_and_no_later(distance, settles):
    # At a slope of 0.9 the step k moves 0.1 * 0.9**k times the distance from the first slew to the fixed point.
    # The hundredth step moves 0.95e-6 ps for 0.32 ps, below 1e-6 ps, and 1.06e-6 ps for 0.36 ps.
    fixed = 10.0 + distance
    arc = straight((0.1 * fixed, 0.1 * fixed + 0.05), 0.9)
    if settles:
        assert window.fo4_slew(arc, 0.25) == pytest.approx(fixed, abs=SETTLED_PS)
    else:
        fails_with_one_line(lambda: window.fo4_slew(arc, 0.25), "does not settle within 100 steps")


# the window capacitance

def receiving(name="A-Y-B", rise=0.0, fall=0.0):
    """An arc result with the made-up receiver tables, rise and fall added to each edge's two tables."""
    shift = {"rise": rise, "fall": fall}
    receiver = {}
    for table_name, table in RECEIVERS.items():
        added = shift[table_name.rsplit("_", 1)[1]]
        receiver[table_name] = [[value + added for value in row] for row in table]
    return {"cell": "XNOR2xp5", "arc": name, "index_1": list(SLEWS), "index_2": list(LOADS), "receiver": receiver}


@pytest.mark.parametrize(
    "slew, rise, fall",
    [
        # halfway from 10 to 20 ps at the first load: (0.42 + 0.65) / 2 and (0.395 + 0.58) / 2
        (15.0, 0.535, 0.4875),
        # halfway along the last interval: (0.47 + 0.75) / 2 and (0.435 + 0.65) / 2
        (30.0, 0.61, 0.5425),
    ],
)
def test_window_is_the_mean_of_the_two_receiver_tables_at_the_first_load_by_hand(slew, rise, fall):
    found = window.window_capacitances(["A"], [("A", receiving())], slew)["A"]
    assert (found["rise"], found["fall"], found["capacitance"]) == pytest.approx((rise, fall, rise), rel=1e-12)
    assert (found["rise_state"], found["fall_state"]) == ("A-Y-B", "A-Y-B")


@pytest.mark.parametrize("order", [0, 1])
def test_each_edge_takes_its_largest_arc_in_either_order(order):
    # A-Y-nB is 0.05 fF lower on the rising edge and 0.1 fF higher on the falling one
    arcs = [("A", receiving("A-Y-B")), ("A", receiving("A-Y-nB", rise=-0.05, fall=0.1)), ("CON", receiving("CON-SN", 5.0, 5.0))]
    arcs = arcs if order == 0 else arcs[::-1]
    found = window.window_capacitances(["A"], arcs, 15.0)["A"]
    assert (found["rise"], found["fall"], found["capacitance"]) == pytest.approx((0.535, 0.5875, 0.5875), rel=1e-12)
    assert (found["rise_state"], found["fall_state"]) == ("A-Y-B", "A-Y-nB")


def test_pin_without_an_arc_fails():
    fails_with_one_line(
        lambda: window.window_capacitances(["A", "B"], [("A", receiving())], 15.0),
        "^pin B has no written arc whose receiver tables give its window capacitance$",
    )


@pytest.mark.parametrize("value, holds", [(1e-9, True), (0.0, False), (-0.01, False), ("abc", False), (None, False)])
@pytest.mark.parametrize("name", sorted(RECEIVERS))
def test_receiver_value_at_or_below_zero_fails(name, value, holds):
    # the window at 20 ps reads the second row's first value alone, and the mean of the two would hide a zero
    arc = receiving()
    arc["receiver"][name][1][0] = value
    arcs = [("A", arc)]
    if holds:
        window.window_capacitances(["A"], arcs, 20.0)
    else:
        fails_with_one_line(
            lambda: window.window_capacitances(["A"], arcs, 20.0), f"^XNOR2xp5 A-Y-B: {name} holds .* fF, not a positive capacitance$"
        )


def test_receiver_value_that_the_window_does_not_read_fails_as_well():
    arc = receiving()
    arc["receiver"]["receiver_capacitance2_fall"][2][2] = 0.0
    fails_with_one_line(lambda: window.window_capacitances(["A"], [("A", arc)], 15.0), "receiver_capacitance2_fall holds 0.0 fF")


@pytest.mark.parametrize("slew, holds", [(10.0, True), (9.999, False), (40.0, True), (40.001, False)])
def test_slew_just_outside_the_arcs_slews_fails(slew, holds):
    arcs = [("A", receiving())]
    if holds:
        assert window.window_capacitances(["A"], arcs, slew)["A"]["rise"] > 0
    else:
        fails_with_one_line(
            lambda: window.window_capacitances(["A"], arcs, slew),
            f"^XNOR2xp5 A-Y-B: the window's slew of {slew:g} ps lies outside its slews$",
        )


# the definitions

def test_unknown_definition_fails_naming_the_five():
    fails_with_one_line(
        lambda: window.pin_capacitances("median", ["A"], pins_data("INVx1", ["A"]), []),
        "^unknown pin capacitance definition 'median'; the library writes swing, trip, mean, window, matched$",
    )


def test_window_without_a_slew_fails():
    fails_with_one_line(
        lambda: window.pin_capacitances(window.WINDOW, ["A"], pins_data("INVx1", ["A"]), [("A", receiving())]),
        "^the window capacitance needs the corner's FO4 slew$",
    )


@pytest.mark.parametrize("definition", DEFINITIONS)
def test_pins_step_definitions_pass_through_unchanged(definition):
    pins = pins_data("XNOR2xp5", ["A", "B"])
    pins["capacitance_ff"]["B"][definition] = {"rise": 0.7, "fall": 0.6, "capacitance": 0.7, "rise_state": "A", "fall_state": "!A"}
    found = window.pin_capacitances(definition, ["A", "B"], pins, [("A", receiving())], 15.0)
    assert found == {pin: pins["capacitance_ff"][pin][definition] for pin in ("A", "B")}


# the reference inverter's results

def test_reference_capacitance_by_each_definition(tmp_path):
    put_reference(tmp_path)
    # four times the made-up INVx1's 0.53 fF swing gives FO4_SLEW, where its window is 0.51 fF rising and 0.53 fF falling
    assert window.reference_slew(FLAVOUR, CORNER, tmp_path) == pytest.approx(FO4_SLEW, abs=SETTLED_PS)
    assert window.reference_capacitance(FLAVOUR, CORNER, window.WINDOW, tmp_path) == pytest.approx(0.53, abs=1e-8)
    for definition in DEFINITIONS:
        expected = pins_data("INVx1", ["A"])["capacitance_ff"]["A"][definition]["capacitance"]
        assert window.reference_capacitance(FLAVOUR, CORNER, definition, tmp_path) == expected
    assert window.reference_capacitance(FLAVOUR, CORNER, window.MATCHED, tmp_path) == pytest.approx(CHAIN_FACTOR * 0.53, abs=1e-8)
    folder = tmp_path / "R" / CORNER / "INVx1"
    assert window.reference_inputs(FLAVOUR, CORNER, tmp_path) == [folder / "A-Y.json", folder / "pins.json", folder / "chain.json"]


def spoil(path, change):
    """Delete the result at path where change is None, and otherwise rewrite it with change applied."""
    if change is None:
        path.unlink()
        return
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize(
    "name, change, problem",
    [
        ("A-Y.json", None, "missing arc result .*/INVx1/A-Y.json"),
        ("pins.json", None, "missing pin result .*/INVx1/pins.json"),
        ("A-Y.json", lambda data: data.update(corner=KIT_CORNER), f"are not those of R at {CORNER}"),
        ("pins.json", lambda data: data.update(corner=KIT_CORNER), f"are not those of R at {CORNER}"),
        ("pins.json", lambda data: data.update(flavour="L"), f"are not those of R at {CORNER}"),
        ("A-Y.json", lambda data: data.pop("receiver"), "A-Y.json: receiver is missing"),
        ("A-Y.json", lambda data: data["tables"].pop("fall_transition"), "tables.fall_transition is missing"),
        ("pins.json", lambda data: data["capacitance_ff"]["A"]["swing"].update(capacitance="abc"), "is 'abc', not a number"),
    ],
    ids=["missing arc", "missing pins", "arc of another corner", "pins of another corner", "pins of another flavour",
         "no receiver tables", "no fall transition", "garbled swing"],
)
def test_missing_or_foreign_reference_result_fails(tmp_path, name, change, problem):
    put_reference(tmp_path)
    path = tmp_path / "R" / CORNER / "INVx1" / name
    spoil(path, change)
    fails_with_one_line(lambda: window.reference_capacitance(FLAVOUR, CORNER, window.WINDOW, tmp_path), problem)


# the chain's factor

# A made-up inverter for the chain by hand. Its delays and transitions are straight in the slew and the load,
# so that bilinear interpolation is exact and each stage can be written out. Every table's corners differ.
CHAIN_SLEWS = [5.0, 20.0, 40.0]
CHAIN_LOADS = [1.0, 2.0, 4.0]
CHAIN_WINDOW = {"rise": 0.5, "fall": 0.6}


def chain_arc(delay_rise=(2.0, 0.1, 3.0), delay_fall=(1.0, 0.2, 2.0), slew_rise=(4.0, 0.2, 2.5), slew_fall=(3.0, 0.3, 2.0)):
    def table(intercept, per_ps, per_ff):
        return [[intercept + per_ps * slew + per_ff * load for load in CHAIN_LOADS] for slew in CHAIN_SLEWS]

    return {
        "cell": "INVx1", "arc": "A-Y", "index_1": list(CHAIN_SLEWS), "index_2": list(CHAIN_LOADS),
        "tables": {"cell_rise": table(*delay_rise), "cell_fall": table(*delay_fall),
                   "rise_transition": table(*slew_rise), "fall_transition": table(*slew_fall)},
    }


def chain_by_hand(factor, start_rises):
    """The made-up inverter's stage delays along the chain, each stage by its straight lines."""
    lines = {"rise": ((2.0, 0.1, 3.0), (4.0, 0.2, 2.5)), "fall": ((1.0, 0.2, 2.0), (3.0, 0.3, 2.0))}
    slew, rises, delays = 20.0, start_rises, []
    for _ in range(7):
        output = "fall" if rises else "rise"
        load = 4 * factor * CHAIN_WINDOW[output]
        (a, b, c), (d, e, f) = lines[output]
        delays.append(a + b * slew + c * load)
        slew = d + e * slew + f * load
        rises = not rises
    return delays


def measured_chain(factor):
    """A chain result whose timed delays are those by hand at factor."""
    edges = {}
    for name in fanout.EDGES:
        delays = chain_by_hand(factor, name == "rise")
        edges[name] = {"stop": 500.0, "stages": [{"delay": delay, "slew": 1.0, "input_slew": 1.0} for delay in delays],
                       "timed_delay": sum(delays[2:6])}
    return {"edges": edges}


def test_table_chain_follows_the_stages_by_hand_off_the_grid():
    arc = chain_arc()
    capacitances = {edge: 0.93 * value for edge, value in CHAIN_WINDOW.items()}
    for start_rises in (True, False):
        delays = window.table_chain(arc, capacitances, start_rises)
        assert delays == pytest.approx(chain_by_hand(0.93, start_rises), abs=1e-9)

    # each stage's load, 1.86 fF rising and 2.232 fF falling, lies off the grid, the falling one in the last interval
    assert {4 * 0.93 * value for value in CHAIN_WINDOW.values()} & set(CHAIN_LOADS) == set()


@pytest.mark.parametrize("factor", [0.85, 1.0, 1.37])
def test_chain_factor_gives_back_the_factor_of_the_measured_delays(factor):
    found = window.chain_factor(chain_arc(), CHAIN_WINDOW, measured_chain(factor))
    assert found == pytest.approx(factor, abs=1e-8)


def test_chain_factor_takes_the_sum_of_both_edges():
    # the rising chain's delay alone at 1.1 and the falling one's at 0.9 meet at their sum's factor
    chain = measured_chain(1.1)
    chain["edges"]["fall"] = measured_chain(0.9)["edges"]["fall"]
    found = window.chain_factor(chain_arc(), CHAIN_WINDOW, chain)
    total = sum(chain["edges"][name]["timed_delay"] for name in fanout.EDGES)
    by_hand = sum(sum(chain_by_hand(found, name == "rise")[2:6]) for name in fanout.EDGES)
    assert by_hand == pytest.approx(total, abs=1e-6) and 0.9 < found < 1.1


@pytest.mark.parametrize("factor, holds", [(1.666, True), (1.6667, False), (0.5001, True), (0.4999, False)])
def test_chain_factor_just_past_the_loads_or_the_least_factor_fails(factor, holds):
    # the falling window of 0.6 fF reaches the last load of 4 fF at a factor of 1.66667, and 0.5 is the least
    chain = measured_chain(factor)
    if holds:
        assert window.chain_factor(chain_arc(), CHAIN_WINDOW, chain) == pytest.approx(factor, abs=1e-8)
    else:
        fails_with_one_line(
            lambda: window.chain_factor(chain_arc(), CHAIN_WINDOW, chain),
            r"^INVx1 A-Y: no factor from [0-9.]+ to [0-9.]+ on the window gives the chain's [0-9.]+ ps$",
        )


def test_matched_without_a_factor_fails_and_with_one_scales_the_window():
    arcs = [("A", receiving())]
    pins = pins_data("INVx1", ["A"])
    fails_with_one_line(lambda: window.pin_capacitances(window.MATCHED, ["A"], pins, arcs, 15.0),
                        "^the matched capacitance needs the corner's chain factor$")
    plain = window.pin_capacitances(window.WINDOW, ["A"], pins, arcs, 15.0)["A"]
    scaled = window.pin_capacitances(window.MATCHED, ["A"], pins, arcs, 15.0, 0.8)["A"]
    assert {key: scaled[key] for key in ("rise", "fall", "capacitance")} == pytest.approx(
        {key: 0.8 * plain[key] for key in ("rise", "fall", "capacitance")}, abs=1e-12
    )


@pytest.mark.parametrize(
    "change, problem",
    [
        (None, "missing chain result .*/INVx1/chain.json"),
        (lambda data: data.update(corner=KIT_CORNER), f"is for 'R' at '{KIT_CORNER}', not R at {CORNER}"),
        (lambda data: data.update(branch=1), "is not that of the present chain"),
        (lambda data: data.update(timed_stages=[2, 6]), "is not that of the present chain"),
        (lambda data: data["edges"].pop("fall"), "lacks a positive timed delay for each input edge"),
        (lambda data: data["edges"]["rise"].update(timed_delay="abc"), "lacks a positive timed delay for each input edge"),
        (lambda data: data["edges"]["rise"]["stages"].pop(), "lacks a positive timed delay for each input edge"),
        (lambda data: data["edges"]["fall"].update(timed_delay=-1.0), "lacks a positive timed delay for each input edge"),
    ],
    ids=["missing", "another corner", "another branch", "other stages", "one edge", "garbled delay", "a stage short",
         "negative delay"],
)
def test_missing_foreign_or_garbled_chain_result_fails(tmp_path, change, problem):
    put_reference(tmp_path)
    path = fanout.result_path(FLAVOUR, CORNER, tmp_path)
    spoil(path, change)
    fails_with_one_line(lambda: window.reference_capacitance(FLAVOUR, CORNER, window.MATCHED, tmp_path), problem)

    # the other definitions do not read the chain
    assert window.reference_capacitance(FLAVOUR, CORNER, window.WINDOW, tmp_path) == pytest.approx(0.53, abs=1e-8)


# against a second simulation

def window_charge(description, thresholds, folder, slew, load, input_rises):
    """INVx1's input capacitance by meas along a straight ramp of the given slew: the charge of the source between
    the input's slew trip points over the swing between them."""
    vdd = description["vdd"]
    ramp = thresholds.ramp(slew, input_rises)
    first, _, last = thresholds.input_levels(input_rises)
    start, end = (0.0, vdd) if input_rises else (vdd, 0.0)
    output, values = run_reference(
        "inverter_window_charge.sp",
        folder,
        **deck_fields(description),
        options=spice.options(vdd),
        start=f"{start:g}",
        end=f"{end:g}",
        ramp_start=f"{RAMP_START_PS:g}",
        ramp_end=f"{RAMP_START_PS + ramp:.9g}",
        load=f"{load:g}",
        output_start=f"{vdd if input_rises else 0.0:g}",
        first_level=f"{first * vdd:.9g}",
        last_level=f"{last * vdd:.9g}",
        edge="rise" if input_rises else "fall",
        stop=f"{RAMP_START_PS + ramp + 20.0:g}",
    )
    for name in ("first_crossing", "last_crossing", "window_charge"):
        assert name in values, f"meas {name} missing:\n{output[-2000:]}"

    # a straight ramp passes each level where its share of the swing says
    for name, level in (("first_crossing", first), ("last_crossing", last)):
        share = level if input_rises else 1 - level
        assert values[name] * 1e12 == pytest.approx(RAMP_START_PS + share * ramp, abs=0.01), name

    # the source's current is negative while it charges the pin
    charge = (-1.0 if input_rises else 1.0) * values["window_charge"] * 1e15
    return charge / (abs(last - first) * vdd)


@pytest.mark.ngspice
def test_window_capacitance_of_inverter_one_against_meas_at_the_fo4_slew(description, catalogue, kit_root, tmp_path):
    header = description["header"]
    assert [header[f"slew_{end}_threshold_pct_{edge}"] for end in ("lower", "upper") for edge in ("rise", "fall")] == [10, 10, 90, 90]
    thresholds = Thresholds.from_header(header)
    arcs_root = put_measured_reference(description, catalogue, kit_root, tmp_path, WINDOW_SLEWS, REFERENCE_LOADS, chain=False)
    arc, pins = window.reference_results(FLAVOUR, KIT_CORNER, arcs_root)
    slew = window.reference_slew(FLAVOUR, KIT_CORNER, arcs_root)
    found = window.pin_capacitances(window.WINDOW, ["A"], pins, [("A", arc)], slew)["A"]
    assert window.reference_capacitance(FLAVOUR, KIT_CORNER, window.WINDOW, arcs_root) == found["capacitance"]
    assert WINDOW_SLEWS[0] < slew < WINDOW_SLEWS[-1]

    load = arc["index_2"][0]
    expected = {
        edge: window_charge(description, thresholds, tmp_path / f"meas_{edge}", slew, load, edge == "rise") for edge in ("rise", "fall")
    }
    for edge in ("rise", "fall"):
        print(
            f"INVx1 A {edge} at the FO4 slew {slew:.3f} ps and {load:g} fF: window {found[edge]:.4f} fF, "
            f"meas {expected[edge]:.4f} fF ({100 * (found[edge] / expected[edge] - 1):+.2f}%)"
        )
    for edge in ("rise", "fall"):
        assert found[edge] == pytest.approx(expected[edge], rel=WINDOW_PCT / 100), edge

    # the edges lie further apart than twice the tolerance, so a swapped edge fails
    assert abs(expected["rise"] - expected["fall"]) > 2 * WINDOW_PCT / 100 * max(expected.values())
