import math
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ECSM_VOLTAGES, TABLES, WAVEFORMS, deck_fields, run_reference, simulator
from uvdrop import kit, liberty
from uvdrop.arcs import timing_groups
from uvdrop.errors import UvdropError
from uvdrop.measure import (
    ECSM_LEVELS,
    Thresholds,
    Unresolved,
    check_ecsm_identities,
    crossings,
    edge,
    integral,
    read_waveform,
    receiver_capacitances,
)

VDD = 0.63
PS = 1e-12
INPUT_MID = 30 * PS
TRIP_POINTS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9)


def rising_ramp(start=50.0, width=40.0, stop=300.0, step=0.5):
    time = np.arange(0.0, stop + step, step)
    voltage = VDD * np.clip((time - start) / width, 0.0, 1.0)
    return time * PS, voltage


def falling_exponential(start=60.0, tau=20.0, stop=400.0, step=0.05):
    time = np.arange(0.0, stop + step, step)
    voltage = np.where(time < start, VDD, VDD * np.exp(-(time - start) / tau))
    return time * PS, voltage


def piecewise(points, step=0.1):
    """A waveform through (ps, fraction of VDD) corners, sampled every step ps."""
    corners = np.array(points, dtype=float)
    time = np.arange(corners[0, 0], corners[-1, 0] + step / 2, step)
    return time * PS, VDD * np.interp(time, corners[:, 0], corners[:, 1])


def in_ps(result):
    return result["delay"] / PS, result["slew"] / PS, [value / PS for value in result["ecsm"]]


def test_crossings_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, voltage, 0.5).tolist() == [0.5, 1.5, 2.5]
    assert crossings(time, voltage, 0.25).tolist() == [0.25, 1.75, 2.25]
    assert crossings(time, voltage, 1.5).size == 0


def test_crossing_on_a_sample_is_found_once():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 0.5, 1.0]), 0.5).tolist() == [1.0]
    assert crossings(time, np.array([1.0, 0.5, 0.0]), 0.5).tolist() == [1.0]


def test_rising_edge():
    time, voltage = rising_ramp()
    delay, slew, ecsm = in_ps(edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS))
    assert delay == pytest.approx(40.0)
    assert slew == pytest.approx(32.0)
    assert ecsm == pytest.approx([20.0 + 40.0 * level for level in ECSM_LEVELS])
    assert check_ecsm_identities(delay, slew, ecsm, True, TRIP_POINTS) == []


def test_falling_edge_times_run_against_the_normalized_voltage():
    time, voltage = falling_exponential()
    delay, slew, ecsm = in_ps(edge(time, voltage, VDD, False, INPUT_MID, TRIP_POINTS))

    assert delay == pytest.approx(30.0 + 20.0 * math.log(2.0), rel=1e-4)
    assert slew == pytest.approx(20.0 * math.log(9.0), rel=1e-4)
    assert ecsm == pytest.approx([30.0 + 20.0 * math.log(1.0 / level) for level in ECSM_LEVELS], rel=1e-4)

    at = dict(zip(ECSM_LEVELS, ecsm))
    assert at[0.9] < at[0.1]
    assert all(later < earlier for earlier, later in zip(ecsm, ecsm[1:]))
    assert at[0.5] == delay
    assert at[0.1] - at[0.9] == pytest.approx(slew, abs=1e-12)
    assert check_ecsm_identities(delay, slew, ecsm, False, TRIP_POINTS) == []


def test_output_that_never_crosses_is_unresolved():
    time = np.arange(0.0, 300.0, 0.5) * PS
    with pytest.raises(Unresolved, match="0 crossings of 0.05 VDD"):
        edge(time, np.zeros_like(time), VDD, True, INPUT_MID, TRIP_POINTS)


def test_output_crossing_half_vdd_twice_is_unresolved():
    time, voltage = piecewise([(0, 0.0), (50, 0.0), (70, 0.55), (80, 0.45), (300, 0.45)])
    with pytest.raises(Unresolved, match="2 crossings of 0.5 VDD"):
        edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS)


def test_output_that_does_not_start_settled_is_unresolved():
    time, voltage = piecewise([(0, 0.2), (50, 0.2), (90, 1.0), (300, 1.0)])
    with pytest.raises(Unresolved, match="not settled"):
        edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS)


def test_start_just_past_the_settling_limit_is_unresolved():
    time, voltage = piecewise([(0, 0.1001), (50, 0.1001), (90, 1.0), (300, 1.0)])
    with pytest.raises(Unresolved, match="not settled"):
        edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS)

    time, voltage = piecewise([(0, 1 - 0.1001), (50, 1 - 0.1001), (90, 0.0), (300, 0.0)])
    with pytest.raises(Unresolved, match="not settled"):
        edge(time, voltage, VDD, False, INPUT_MID, TRIP_POINTS)


def test_start_a_little_off_the_rail_is_measured():
    time, voltage = piecewise([(0, 0.04), (50, 0.04), (90, 1.0), (300, 1.0)])
    delay, slew, _ = in_ps(edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS))
    assert slew == pytest.approx(0.8 * 40.0 / 0.96)
    assert delay == pytest.approx(20.0 + 40.0 * 0.46 / 0.96)


def test_early_kick_across_five_percent_takes_the_last_crossing():
    time, voltage = piecewise([(0, 0.0), (20, 0.07), (30, 0.02), (50, 0.02), (90, 1.0), (300, 1.0)])
    assert crossings(time, voltage, 0.05 * VDD).size == 3

    delay, slew, ecsm = in_ps(edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS))
    last = 50.0 + 40.0 * (0.05 - 0.02) / 0.98
    assert ecsm[0] == pytest.approx(last - 30.0)
    assert delay == pytest.approx(50.0 + 40.0 * 0.48 / 0.98 - 30.0)
    assert check_ecsm_identities(delay, slew, ecsm, True, TRIP_POINTS) == []


def test_kick_across_ten_percent_is_measured_from_the_final_edge():
    time, voltage = piecewise([(0, 0.0), (20, 0.12), (30, 0.02), (50, 0.02), (90, 1.0), (300, 1.0)])
    assert crossings(time, voltage, 0.1 * VDD).size == 3

    delay, slew, ecsm = in_ps(edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS))
    assert delay == pytest.approx(50.0 + 40.0 * 0.48 / 0.98 - 30.0)
    assert slew == pytest.approx(40.0 * 0.8 / 0.98)
    assert check_ecsm_identities(delay, slew, ecsm, True, TRIP_POINTS) == []


def test_falling_kick_is_measured_from_the_final_edge():
    time, voltage = piecewise([(0, 1.0), (20, 0.7), (30, 0.98), (50, 0.98), (90, 0.0), (300, 0.0)])
    delay, slew, ecsm = in_ps(edge(time, voltage, VDD, False, INPUT_MID, TRIP_POINTS))
    assert delay == pytest.approx(50.0 + 40.0 * 0.48 / 0.98 - 30.0)
    assert slew == pytest.approx(40.0 * 0.8 / 0.98)
    assert check_ecsm_identities(delay, slew, ecsm, False, TRIP_POINTS) == []


def test_kick_just_below_the_delay_point_is_measured_and_one_past_it_is_unresolved():
    below = piecewise([(0, 0.0), (20, 0.499), (30, 0.02), (50, 0.02), (90, 1.0), (300, 1.0)])
    delay, _, _ = in_ps(edge(*below, VDD, True, INPUT_MID, TRIP_POINTS))
    assert delay == pytest.approx(50.0 + 40.0 * 0.48 / 0.98 - 30.0)

    past = piecewise([(0, 0.0), (20, 0.501), (30, 0.02), (50, 0.02), (90, 1.0), (300, 1.0)])
    with pytest.raises(Unresolved, match="3 crossings of 0.5 VDD"):
        edge(*past, VDD, True, INPUT_MID, TRIP_POINTS)


def test_ripple_within_the_edge_below_the_delay_point_is_unresolved():
    time, voltage = piecewise([(0, 0.0), (50, 0.0), (60, 0.35), (62, 0.25), (90, 1.0), (300, 1.0)])
    assert crossings(time, voltage, 0.3 * VDD).size == 3
    with pytest.raises(Unresolved, match="3 crossings of 0.3 VDD, some of them within the edge"):
        edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS)

    time, voltage = piecewise([(0, 1.0), (50, 1.0), (60, 0.65), (62, 0.75), (90, 0.0), (300, 0.0)])
    with pytest.raises(Unresolved, match="3 crossings of 0.7 VDD, some of them within the edge"):
        edge(time, voltage, VDD, False, INPUT_MID, TRIP_POINTS)


def good_waveforms():
    rising = [20.0 + 40.0 * level for level in ECSM_LEVELS]
    falling = [20.0 + 40.0 * (1 - level) for level in ECSM_LEVELS]
    return rising, falling


def test_identities_hold_for_both_edges():
    rising, falling = good_waveforms()
    assert check_ecsm_identities(40.0, 32.0, rising, True, TRIP_POINTS) == []
    assert check_ecsm_identities(40.0, 32.0, falling, False, TRIP_POINTS) == []


def test_identities_catch_a_wrong_delay():
    rising, falling = good_waveforms()
    (problem,) = check_ecsm_identities(40.5, 32.0, rising, True, TRIP_POINTS)
    assert "time at 0.5" in problem
    (problem,) = check_ecsm_identities(39.5, 32.0, falling, False, TRIP_POINTS)
    assert "time at 0.5" in problem


def test_identity_tolerance_just_past_and_just_inside():
    rising, _ = good_waveforms()
    assert check_ecsm_identities(40.0 + 2e-9, 32.0, rising, True, TRIP_POINTS) != []
    assert check_ecsm_identities(40.0 + 0.5e-9, 32.0, rising, True, TRIP_POINTS) == []
    assert check_ecsm_identities(40.0, 32.0 + 2e-9, rising, True, TRIP_POINTS) != []


def test_identities_catch_a_swapped_slew_sense():
    rising, falling = good_waveforms()
    problems = check_ecsm_identities(40.0, 32.0, falling, True, TRIP_POINTS)
    assert any("time 0.1 to 0.9" in problem for problem in problems)
    assert any("not monotonic" in problem for problem in problems)

    problems = check_ecsm_identities(40.0, 32.0, rising, False, TRIP_POINTS)
    assert any("time 0.1 to 0.9" in problem for problem in problems)


def test_identities_catch_non_monotonic_times():
    rising, falling = good_waveforms()
    rising[2], rising[3] = rising[3], rising[2]
    (problem,) = check_ecsm_identities(40.0, 32.0, rising, True, TRIP_POINTS)
    assert "not monotonic" in problem

    falling[10] = falling[9]
    (problem,) = check_ecsm_identities(40.0, 32.0, falling, False, TRIP_POINTS)
    assert "not monotonic" in problem


def test_identities_reject_a_short_waveform():
    rising, _ = good_waveforms()
    with pytest.raises(UvdropError, match="has 10 times, expected 11"):
        check_ecsm_identities(40.0, 32.0, rising[:-1], True, TRIP_POINTS)


def test_read_waveform(tmp_path):
    path = tmp_path / "p0.txt"
    path.write_text(" 0.000000e+00  0.000000e+00\n 1.000000e-12  3.150000e-01\n 2.000000e-12  6.300000e-01\n")
    time, voltage = read_waveform(path)
    assert time.tolist() == [0.0, 1e-12, 2e-12]
    assert voltage.tolist() == [0.0, 0.315, 0.63]


def test_missing_waveform_is_unresolved(tmp_path):
    with pytest.raises(Unresolved, match="no waveform"):
        read_waveform(tmp_path / "p0.txt")


@pytest.mark.parametrize("text", ["", "0 0\n", "0 0\n1e-12 0.1\n2e-12\n"])
def test_short_or_odd_waveform_is_unresolved(tmp_path, text):
    path = tmp_path / "p0.txt"
    path.write_text(text)
    with pytest.raises(Unresolved, match="holds"):
        read_waveform(path)


def test_garbled_waveform_is_unresolved(tmp_path):
    path = tmp_path / "p0.txt"
    path.write_text("0 0\n1e-12 0.1\nrun aborted\n3e-12 0.3\n")
    with pytest.raises(Unresolved):
        read_waveform(path)


# receiver capacitances

def test_integral_with_both_ends_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert integral(time, 2 * time + 1, 0.25, 2.5) == pytest.approx(8.4375, rel=1e-12)
    values = np.array([0.0, 1.0, 0.0, 2.0])
    assert integral(time, values, 0.5, 2.5) == pytest.approx(0.375 + 0.5 + 0.25, rel=1e-12)
    assert integral(time, values, 1.25, 1.75) == pytest.approx(0.25, rel=1e-12)
    assert integral(time, values, 0.0, 3.0) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("start, end", [(-1e-9, 2.0), (1.0, 3.0 + 1e-9), (2.0, 2.0), (2.5, 1.5)])
def test_integral_outside_the_samples_or_backwards_is_unresolved(start, end):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(Unresolved, match="do not span"):
        integral(time, time, start, end)


def test_input_levels_run_in_the_order_the_input_passes_them():
    trip_points = Thresholds(0.4, 0.3, 0.5, 0.5, 0.1, 0.9, 0.2, 0.8)
    assert trip_points.input_levels(True) == (0.1, 0.4, 0.9)
    assert trip_points.input_levels(False) == (0.8, 0.3, 0.2)


RAMP_START = 10 * PS
RAMP = 25 * PS
# a rising input trips at 0.4 VDD and a falling one at 0.3 VDD, with slew points of their own
UNEQUAL_TRIP_POINTS = Thresholds(0.4, 0.3, 0.5, 0.5, 0.1, 0.9, 0.2, 0.8)


def source_current(first, second, input_rises, trip_points, stop=60.0, step=0.1):
    """The current of a ramp's source, in A, into a pin of capacitance first (F) up to the input's trip
    point and second after it; its step at the trip point is sampled on both sides of it."""
    trip = RAMP_START + RAMP * trip_points.input_crossing(input_rises)
    time = np.arange(0.0, stop + step / 2, step) * PS
    time = np.sort(np.concatenate((time[np.abs(time - trip) > 1e-15], [trip - 1e-21, trip + 1e-21])))
    slope = VDD / RAMP
    sign = -1.0 if input_rises else 1.0
    current = np.where(time < trip, sign * first * slope, sign * second * slope)
    current[(time < RAMP_START) | (time > RAMP_START + RAMP)] = 0.0
    return time, current


@pytest.mark.parametrize("trip_points", [TRIP_POINTS, UNEQUAL_TRIP_POINTS], ids=["kit", "unequal"])
@pytest.mark.parametrize("input_rises", [True, False], ids=["rising", "falling"])
def test_receiver_capacitances_of_a_pin_that_changes_at_its_trip_point(input_rises, trip_points):
    time, current = source_current(0.8e-15, 1.3e-15, input_rises, trip_points)
    first, second = receiver_capacitances(time, current, VDD, input_rises, RAMP_START, RAMP, trip_points)
    assert first == pytest.approx(0.8e-15, rel=1e-9)
    assert second == pytest.approx(1.3e-15, rel=1e-9)

    # the larger value after the trip point, and the larger before it
    first, second = receiver_capacitances(*source_current(1.3e-15, 0.8e-15, input_rises, trip_points), VDD, input_rises, RAMP_START, RAMP, trip_points)
    assert (first, second) == (pytest.approx(1.3e-15, rel=1e-9), pytest.approx(0.8e-15, rel=1e-9))


def test_receiver_capacitances_take_each_edges_trip_points():
    # A pin that changes at the unequal trip points, read with the rise and fall values swapped: the
    # rising windows run from 20% to 30% and 30% to 80%, the falling ones from 90% to 40% and 40% to 10%,
    # so each second window takes in some of the charge before the real trip point.
    swapped = Thresholds(0.3, 0.4, 0.5, 0.5, 0.2, 0.8, 0.1, 0.9)
    expected = {True: (0.8e-15, (0.1 * 0.8e-15 + 0.4 * 1.3e-15) / 0.5), False: (0.8e-15, (0.1 * 0.8e-15 + 0.2 * 1.3e-15) / 0.3)}
    for input_rises in (True, False):
        time, current = source_current(0.8e-15, 1.3e-15, input_rises, UNEQUAL_TRIP_POINTS)
        found = receiver_capacitances(time, current, VDD, input_rises, RAMP_START, RAMP, swapped)
        assert found == pytest.approx(expected[input_rises], rel=1e-9)


@pytest.mark.parametrize("input_rises", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("where", ["both", "after the trip point"])
def test_source_that_takes_charge_back_is_unresolved(input_rises, where):
    time, current = source_current(0.8e-15, 1.3e-15, input_rises, TRIP_POINTS)
    trip = RAMP_START + RAMP * 0.5
    flipped = np.where(time > trip, -current, current) if where == "after the trip point" else -current
    with pytest.raises(Unresolved, match="no capacitance"):
        receiver_capacitances(time, flipped, VDD, input_rises, RAMP_START, RAMP, TRIP_POINTS)


@pytest.mark.parametrize("input_rises", [True, False], ids=["rising", "falling"])
def test_current_record_must_span_the_window(input_rises):
    # the window runs from 12.5 ps to 32.5 ps; a record that reaches each end holds and one a sample short does not
    time, current = source_current(0.8e-15, 1.3e-15, input_rises, TRIP_POINTS)
    for kept in (time < 32.55 * PS, time > 12.35 * PS):
        found = receiver_capacitances(time[kept], current[kept], VDD, input_rises, RAMP_START, RAMP, TRIP_POINTS)
        assert found == (pytest.approx(0.8e-15, rel=1e-9), pytest.approx(1.3e-15, rel=1e-9))
    for kept in (time < 32.45 * PS, time > 12.55 * PS):
        with pytest.raises(Unresolved, match="do not span"):
            receiver_capacitances(time[kept], current[kept], VDD, input_rises, RAMP_START, RAMP, TRIP_POINTS)


def test_current_with_a_value_that_is_not_a_number_is_unresolved():
    time, current = source_current(0.8e-15, 1.3e-15, True, TRIP_POINTS)
    current[np.argmin(np.abs(time - 28 * PS))] = np.nan
    with pytest.raises(Unresolved, match="no capacitance"):
        receiver_capacitances(time, current, VDD, True, RAMP_START, RAMP, TRIP_POINTS)


# ECSM against meas

def written_waveforms(description, catalogue, point, measured):
    """The INVx1 timing group of one point as the Liberty writer puts it, read back with index_3."""
    cell = catalogue.cell("INVx1")
    (group,) = timing_groups(cell)
    data = {
        "index_1": [point[0]],
        "index_2": [point[1]],
        "tables": {name: [[measured[name]]] for name in TABLES},
        "ecsm": {name: [[measured[name]]] for name in WAVEFORMS},
        "receiver": {name: [[value]] for name, value in measured.items() if name.startswith("receiver_capacitance")},
    }
    lines = liberty.header_lines(description)
    lines += [f"  cell ({cell.full_name}) {{", "    pin (Y) {"]
    lines += liberty.timing_lines(group, {group.arcs[0].name: data}, 6)
    lines += ["    }", "  }", "}"]
    library = parse_liberty("\n".join(lines))

    templates = library.get_groups("lu_table_template")
    (template,) = [candidate for candidate in templates if str(candidate.args[0]) == liberty.ECSM_TEMPLATE]
    levels = np.ravel(template.get_array("index_3"))
    timing = library.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")[0]
    waveforms = {}
    for table, output_edge in (("rise_transition", "rise"), ("fall_transition", "fall")):
        (waveform,) = timing.get_groups(table)[0].get_groups("ecsm_waveform")
        waveforms[output_edge] = np.ravel(waveform.get_array("values"))
    return levels, waveforms


@pytest.mark.ngspice
def test_ecsm_times_against_ngspice_meas(description, catalogue, tmp_path):
    point = (40.0, 5.76)
    arc = simulator(description, catalogue, "INVx1", "A-Y", tmp_path)
    measured = arc.simulate([point])[point]
    levels, waveforms = written_waveforms(description, catalogue, point, measured)
    assert list(levels) == pytest.approx(ECSM_VOLTAGES)
    assert len(waveforms["rise"]) == len(waveforms["fall"]) == len(levels)

    vdd = description["vdd"]
    ramp = point[0] / 0.8
    rise_start = 50.0
    settle = 500.0
    fall_start = rise_start + ramp + settle
    measurements = [
        f"meas tran {output_edge}_{number} when v(y)={level * vdd:.6g} {output_edge}=1"
        for output_edge in ("rise", "fall")
        for number, level in enumerate(levels)
    ]
    output, values = run_reference(
        "inverter_edges.sp",
        tmp_path / "reference",
        **deck_fields(description),
        half=f"{vdd / 2:.6g}",
        rise_start=f"{rise_start:g}",
        rise_end=f"{rise_start + ramp:g}",
        fall_start=f"{fall_start:g}",
        fall_end=f"{fall_start + ramp:g}",
        stop=f"{fall_start + ramp + settle:g}",
        load=f"{point[1]:g}",
        measurements="\n".join(measurements),
    )

    # INVx1 inverts, so its output rises after the input's falling edge.
    starts = {"rise": "input_fall", "fall": "input_rise"}
    worst = 0.0
    for output_edge, written in waveforms.items():
        for number, level in enumerate(levels):
            name = f"{output_edge}_{number}"
            assert name in values and starts[output_edge] in values, f"meas {name} missing:\n{output[-2000:]}"
            expected = (values[name] - values[starts[output_edge]]) * 1e12
            assert written[number] == pytest.approx(expected, abs=0.5), (output_edge, level)
            worst = max(worst, abs(written[number] - expected))
    print(f"ECSM against meas at slew {point[0]:g} ps, load {point[1]:g} fF: worst {worst:.3f} ps")


# trip points from the header

def header(name="header_good.lib", **changes):
    text = (CASES / name).read_text()
    for attribute, value in changes.items():
        text = re.sub(rf"(\n\s*{attribute} : )[^;]*;", rf"\g<1>{value};", text)
    return kit.liberty_header(text)


def test_trip_points_come_from_the_header():
    trip_points = Thresholds.from_header(header("header_slew_30_70.lib"))
    assert trip_points.slew(True) == pytest.approx((0.3, 0.7))
    assert trip_points.slew(False) == pytest.approx((0.3, 0.7))
    assert trip_points.delay(True) == pytest.approx(0.5)
    assert trip_points.ramp(40.0, True) == pytest.approx(100.0)
    assert Thresholds.from_header(header()).ramp(40.0, False) == pytest.approx(50.0)


def test_input_trip_point_sits_on_the_ramp_by_edge():
    trip_points = Thresholds.from_header(header(input_threshold_pct_rise=40, input_threshold_pct_fall=60))
    assert trip_points.input_crossing(True) == pytest.approx(0.4)
    assert trip_points.input_crossing(False) == pytest.approx(0.4)


def test_slew_between_thirty_and_seventy_percent():
    trip_points = Thresholds.from_header(header("header_slew_30_70.lib"))
    time, voltage = rising_ramp(width=50.0)
    delay, slew, ecsm = in_ps(edge(time, voltage, VDD, True, INPUT_MID, trip_points))
    assert delay == pytest.approx(50.0 + 25.0 - 30.0, abs=1e-6)
    assert slew == pytest.approx(0.4 * 50.0, abs=1e-6)
    assert check_ecsm_identities(delay, slew, ecsm, True, trip_points) == []
    assert check_ecsm_identities(delay, 0.8 * 50.0, ecsm, True, trip_points) != []


def test_kick_across_twenty_percent_is_measured_with_thirty_percent_trip_points():
    trip_points = Thresholds.from_header(header("header_slew_30_70.lib"))
    time, voltage = piecewise([(0, 0.0), (10, 0.0), (15, 0.24), (20, 0.0), (40, 0.0), (80, 1.0), (400, 1.0)])
    delay, _, _ = in_ps(edge(time, voltage, VDD, True, INPUT_MID, trip_points))
    assert delay == pytest.approx(60.0 - 30.0, abs=1e-6)
    assert in_ps(edge(time, voltage, VDD, True, INPUT_MID, TRIP_POINTS))[0] == pytest.approx(delay)


@pytest.mark.parametrize(
    "changes, problem",
    [
        pytest.param({"slew_lower_threshold_pct_rise": 35}, "not one of the ECSM normalized voltages", id="off-level"),
        pytest.param({"output_threshold_pct_fall": 50.5}, "not one of the ECSM normalized voltages", id="just-off-level"),
        pytest.param({"slew_derate_from_library": 0.5}, "slew_derate_from_library", id="derate"),
        pytest.param({"slew_lower_threshold_pct_fall": 90, "slew_upper_threshold_pct_fall": 10}, "slew thresholds", id="swapped"),
        pytest.param({"input_threshold_pct_rise": '"half"'}, "not a number", id="text"),
    ],
)
def test_trip_points_that_the_measurement_cannot_hold_fail(changes, problem):
    with pytest.raises(UvdropError, match=problem):
        Thresholds.from_header(header(**changes), "case header")


def test_missing_trip_point_fails():
    values = header()
    del values["slew_upper_threshold_pct_rise"]
    with pytest.raises(UvdropError, match="slew_upper_threshold_pct_rise"):
        Thresholds.from_header(values)
