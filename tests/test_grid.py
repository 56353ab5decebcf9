import re

import pytest

from uvdrop.errors import UvdropError
from uvdrop.grid import AXIS_CAP, Refinement, allowed_miss, bilinear

KIT_SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
KIT_LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

SLEWS = [5.0, 10.0, 20.0, 40.0]
LOADS = [0.72, 1.44, 2.88]
TABLE = [
    [3.0, 5.0, 11.0],
    [4.0, 7.0, 13.0],
    [6.0, 9.0, 17.0],
    [10.0, 19.0, 29.0],
]


def analytic(*functions, names=("cell_rise", "rise_transition")):
    """A simulate() for Refinement built from functions of (slew, load)."""
    calls = []

    def simulate(points):
        calls.append(list(points))
        return {point: {name: function(*point) for name, function in zip(names, functions)} for point in points}

    simulate.calls = calls
    return simulate


def test_bilinear_on_a_single_cell_whose_corners_all_differ():
    # u = 0.25 along slew, v = 0.25 along load
    value = bilinear([10.0, 30.0], [1.0, 5.0], [[2.0, 7.0], [11.0, 23.0]], 15.0, 2.0)
    assert value == pytest.approx(0.5625 * 2.0 + 0.1875 * 11.0 + 0.1875 * 7.0 + 0.0625 * 23.0)
    assert value == pytest.approx(5.9375)


def test_bilinear_off_the_grid_in_both_axes():
    # u = 0.75 in slew 10 to 20, v = 0.25 in load 0.72 to 1.44
    value = bilinear(SLEWS, LOADS, TABLE, 17.5, 0.9)
    expected = 0.25 * 0.75 * 4.0 + 0.75 * 0.75 * 6.0 + 0.25 * 0.25 * 7.0 + 0.75 * 0.25 * 9.0
    assert value == pytest.approx(expected)


def test_bilinear_in_the_last_interval_of_both_axes():
    # u = 0.75 in slew 20 to 40, v = 0.5 in load 1.44 to 2.88
    value = bilinear(SLEWS, LOADS, TABLE, 35.0, 2.16)
    expected = 0.25 * 0.5 * 9.0 + 0.75 * 0.5 * 19.0 + 0.25 * 0.5 * 17.0 + 0.75 * 0.5 * 29.0
    assert value == pytest.approx(expected)
    assert value == pytest.approx(21.25)


def test_bilinear_reproduces_a_bilinear_function_on_an_uneven_grid():
    def function(slew, load):
        return 4.0 + 0.3 * slew + 2.0 * load + 0.07 * slew * load

    table = [[function(slew, load) for load in KIT_LOADS] for slew in KIT_SLEWS]
    for slew, load in [(7.0, 0.8), (55.0, 17.0), (300.0, 40.0), (6.0, 45.0), (319.0, 0.73)]:
        assert bilinear(KIT_SLEWS, KIT_LOADS, table, slew, load) == pytest.approx(function(slew, load))


def test_bilinear_at_grid_points_returns_the_table():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, TABLE, slew, load) == TABLE[i][j]


@pytest.mark.parametrize("slew, load", [(4.99, 1.0), (40.01, 1.0), (10.0, 0.71), (10.0, 2.89), (50.0, 3.0)])
def test_bilinear_outside_the_table_raises(slew, load):
    with pytest.raises(UvdropError, match="outside the table"):
        bilinear(SLEWS, LOADS, TABLE, slew, load)


def test_bilinear_rejects_a_table_with_swapped_axes():
    transposed = [list(row) for row in zip(*TABLE)]
    with pytest.raises(UvdropError, match="does not match 4 by 3"):
        bilinear(SLEWS, LOADS, transposed, 10.0, 1.0)


@pytest.mark.parametrize(
    "value, miss",
    [
        (100.0, 2.5),
        (-100.0, 2.5),
        (40.0, 1.0),
        (39.9, 1.0),
        (40.4, 1.01),
        (10.0, 1.0),
        (0.0, 1.0),
    ],
)
def test_allowed_miss_is_the_larger_of_two_and_a_half_percent_and_one_ps(value, miss):
    assert allowed_miss(value) == pytest.approx(miss)


def test_a_bilinear_arc_needs_no_refinement():
    simulate = analytic(lambda s, l: 2.0 + 0.5 * s + 3.0 * l + 0.01 * s * l, lambda s, l: 5.0 + s + 2.0 * l)
    refinement = Refinement(KIT_SLEWS, KIT_LOADS, simulate, ("cell_rise", "rise_transition"))
    refinement.run()
    assert refinement.slews == KIT_SLEWS
    assert refinement.loads == KIT_LOADS
    assert refinement.passes == 1
    assert len(refinement.residuals["cell_rise"]) == 36


@pytest.mark.parametrize(
    "curved, fixed",
    [
        ("slew", "load"),
        ("load", "slew"),
    ],
)
def test_refinement_splits_the_axis_with_curvature(curved, fixed):
    def slew_table(slew, load):
        if curved == "slew":
            return 6.0 + 0.002 * slew**2 + 3.0 * load
        return 6.0 + 0.5 * slew + 0.02 * load**2

    simulate = analytic(lambda s, l: 3.0 + 0.4 * s + 2.0 * l, slew_table)
    refinement = Refinement(KIT_SLEWS, KIT_LOADS, simulate, ("cell_rise", "rise_transition"))
    refinement.run()

    start = {"slew": KIT_SLEWS, "load": KIT_LOADS}
    final = {"slew": refinement.slews, "load": refinement.loads}
    assert final[fixed] == start[fixed]
    assert len(final[curved]) > len(start[curved])
    assert set(start[curved]) <= set(final[curved])
    assert len(final[curved]) <= AXIS_CAP

    # every centre of the final grid holds
    assert refinement.misses() == {}
    for entries in refinement.residuals.values():
        for entry in entries:
            assert abs(entry["error"]) <= allowed_miss(entry["simulated"])

    # both tables share the final grid
    for name in ("cell_rise", "rise_transition"):
        table = refinement.table(name)
        assert len(table) == len(refinement.slews)
        assert all(len(row) == len(refinement.loads) for row in table)


def test_refinement_never_simulates_a_point_twice():
    simulate = analytic(lambda s, l: 6.0 + 0.002 * s**2 + 3.0 * l, lambda s, l: 1.0)
    Refinement(KIT_SLEWS, KIT_LOADS, simulate, ("cell_rise", "rise_transition")).run()
    points = [point for call in simulate.calls for point in call]
    assert len(points) == len(set(points))


def bump_case(base, bump):
    """A linear table whose only miss is a bump at the centre of its first grid cell."""
    centre = (7.5, 1.08)

    def function(slew, load):
        value = base + 0.4 * (slew - centre[0]) + 1.5 * (load - centre[1])
        return value + bump if (slew, load) == centre else value

    return Refinement([5.0, 10.0, 20.0], [0.72, 1.44, 2.88], analytic(function, names=("cell_rise",)), ("cell_rise",))


def two_and_a_half_percent_limit(base, sign):
    # the bump b at which b equals 2.5% of the simulated value base + sign * b
    return 0.025 * base / (1 - sign * 0.025)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize(
    "base, limit",
    [
        (10.0, lambda base, sign: 1.0),
        (100.0, two_and_a_half_percent_limit),
    ],
    ids=["one_ps", "two_and_a_half_percent"],
)
@pytest.mark.parametrize("factor, splits", [(1.001, True), (0.999, False)], ids=["just_past", "just_inside"])
def test_refinement_splits_just_past_the_half_bound_only(base, limit, sign, factor, splits):
    refinement = bump_case(base, sign * factor * limit(base, sign))
    refinement.run()
    added = len(refinement.slews) + len(refinement.loads) - 6
    assert added == (1 if splits else 0)
    assert refinement.passes == (2 if splits else 1)


def test_refinement_past_the_cap_raises_with_the_largest_residual():
    # a step in slew that no split can resolve
    simulate = analytic(lambda s, l: 0.0 if s < 17.3 else 100.0, names=("cell_fall",))
    refinement = Refinement(KIT_SLEWS, KIT_LOADS, simulate, ("cell_fall",))
    with pytest.raises(UvdropError) as raised:
        refinement.run()
    message = str(raised.value)
    assert f"cap of {AXIS_CAP} points" in message
    assert re.search(r"largest residual [+-]50\.000 ps", message)
    assert "in cell_fall" in message
    assert len(refinement.slews) == AXIS_CAP
    assert refinement.loads == KIT_LOADS
    assert abs(refinement.worst_residual()["error"]) == pytest.approx(50.0)


def test_refinement_at_a_small_cap_stops_one_split_past_it():
    simulate = analytic(lambda s, l: 0.0 if s < 17.3 else 100.0, names=("cell_fall",))
    refinement = Refinement(KIT_SLEWS, KIT_LOADS, simulate, ("cell_fall",), cap=8)
    with pytest.raises(UvdropError, match="cap of 8 points"):
        refinement.run()
    assert len(refinement.slews) == 8
