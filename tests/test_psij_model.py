import math
from types import SimpleNamespace

import numpy as np
import pytest

from uvdrop.errors import UvdropError
from uvdrop.psij import judge, model, stamp, thomas
from uvdrop.psij.stamp import StageSystem, solve_chain


def random_tridiagonal(generator, size):
    def draw(count):
        return generator.normal(size=count) + 1j * generator.normal(size=count)

    lower, upper = draw(size), draw(size)
    diagonal = draw(size) + 4 * (1 + 1j)
    return lower, diagonal, upper


@pytest.mark.parametrize("size", [1, 2, 3, 7, 40])
def test_thomas_matches_a_dense_solve_on_random_complex_systems(size):
    generator = np.random.default_rng(1949 + size)
    lower, diagonal, upper = random_tridiagonal(generator, size)
    right = generator.normal(size=(size, 3)) + 1j * generator.normal(size=(size, 3))
    dense = np.diag(diagonal) + np.diag(lower[1:], -1) + np.diag(upper[:-1], 1)

    found = thomas.solve(lower, diagonal, upper, right)

    assert np.allclose(found, np.linalg.solve(dense, right), rtol=1e-12, atol=1e-12)


def test_first_row_of_the_sweep_divides_b_by_d():
    _, swept = thomas.forward_sweep([0, 1], [4, 5], [2, 0], [8, 3])
    assert swept[0] == pytest.approx(2.0)


def test_zero_pivot_and_unequal_rows_fail():
    with pytest.raises(UvdropError, match="zero pivot"):
        thomas.solve([0, 1], [0, 1], [1, 0], [1, 1])
    with pytest.raises(UvdropError, match="differ"):
        thomas.solve([0, 1], [1, 1, 1], [1, 0], [1, 1])
    with pytest.raises(UvdropError, match="at least one row"):
        thomas.solve([], [], [], [])


def dense_chain(blocks, load):
    """The same chain assembled as one dense system over every unknown node."""
    offsets, size = [], 0
    for stage, (matrix, _) in enumerate(blocks):
        offsets.append(size)
        size += matrix.shape[0] - (0 if stage == 0 else 1)
    columns = blocks[0][1].shape[1]
    whole = np.zeros((size, size), dtype=complex)
    right = np.zeros((size, columns), dtype=complex)
    for stage, (matrix, injection) in enumerate(blocks):
        if stage == 0:
            where = list(range(matrix.shape[0]))
        else:
            previous_output = offsets[stage - 1]
            where = [previous_output] + [offsets[stage] + position for position in range(matrix.shape[0] - 1)]
        for row, target in enumerate(where):
            right[target] += injection[row]
            for column, other in enumerate(where):
                whole[target, other] += matrix[row, column]
    last_output = offsets[-1]
    whole[last_output, last_output] += load
    return np.linalg.solve(whole, right), offsets


def test_kron_reduction_and_thomas_match_a_dense_solve_of_the_chain():
    generator = np.random.default_rng(7)
    blocks = []
    for stage, internal in enumerate([3, 0, 5, 2]):
        size = (1 if stage == 0 else 2) + internal
        matrix = generator.normal(size=(size, size)) + 1j * generator.normal(size=(size, size)) + 8 * np.eye(size)
        blocks.append((matrix, generator.normal(size=(size, 2)) + 0j))
    load = 0.3 + 0.2j

    found = solve_chain(blocks, load)
    expected, offsets = dense_chain(blocks, load)

    for stage, voltages in enumerate(found):
        own = voltages if stage == 0 else voltages[1:]
        assert np.allclose(own, expected[offsets[stage] : offsets[stage] + own.shape[0]], atol=1e-12)
        if stage:
            assert np.allclose(voltages[0], found[stage - 1][0 if stage == 1 else 1], atol=1e-12)


def one_node(conductance, capacitance, source_conductance=0.0, source_capacitance=0.0):
    """A single stage with one output node; the supply rail couples to it, ground does not."""
    samples = len(conductance)
    g = np.zeros((samples, 1, 3))
    c = np.zeros((samples, 1, 3))
    g[:, 0, 0] = np.asarray(conductance) + source_conductance
    g[:, 0, 1] = -source_conductance
    c[:, 0, 0] = np.asarray(capacitance) + source_capacitance
    c[:, 0, 1] = -source_capacitance
    return StageSystem(1, ("out",), ("out",), g, c)


def test_edge_resolved_keeps_the_charge_and_not_the_voltage():
    # hand calculation: with a conductance far too small to move charge within the window, d(C v)/dt = 0
    # takes v from 1 V at C = 1 fF to 0.5 V at C = 2 fF, where C dv/dt = 0 would keep 1 V
    times = np.arange(0, 41) * 0.5e-12
    capacitance = np.linspace(1e-15, 2e-15, times.size)
    system = one_node(np.zeros(times.size), capacitance, source_conductance=1e-12)

    table = model.edge_resolved([system], 0.0, times, {"supply": [0.0], "ground": []})

    assert table[("supply", 0.0, "cos")] == pytest.approx(0.5, rel=1e-4)


def test_edge_resolved_of_a_steady_system_is_its_phasor_response():
    times = np.arange(0, 201) * 0.5e-12
    samples = times.size
    system = one_node(np.full(samples, 2e-4), np.full(samples, 3e-15), source_conductance=1e-4, source_capacitance=1e-15)
    frequency = 1.0e9

    table = model.edge_resolved([system], 2e-15, times, {"supply": [frequency], "ground": []})
    phasor = model.frozen_output([system], 2e-15, 2 * math.pi * frequency)[0]

    assert table[("supply", frequency, "sin")] == pytest.approx(phasor.imag, abs=2e-3 * abs(phasor))
    assert table[("supply", frequency, "cos")] == pytest.approx(phasor.real, abs=2e-3 * abs(phasor))
    assert table[("supply", frequency, "cos")] == pytest.approx(1e-4 / 3e-4, rel=0.01)


def test_edge_voltage_turns_the_sine_of_the_rail_into_its_value_at_each_instant():
    frequency = 1 / 3.1e-9
    harmonics = {"supply": [(1, frequency, 0.02)], "ground": []}
    instants = np.array([0.3e-9, 1.1e-9, 2.9e-9])

    through = model.edge_voltage(harmonics, instants, lambda source, value: (0.0, 1.0))
    quarter_ahead = model.edge_voltage(harmonics, instants, lambda source, value: (1.0, 0.0))
    frozen = model.edge_voltage(harmonics, instants, model.frozen_response({("supply", frequency): 1j}))

    assert np.allclose(through, 0.02 * np.sin(2 * math.pi * frequency * instants))
    assert np.allclose(quarter_ahead, 0.02 * np.cos(2 * math.pi * frequency * instants))
    assert np.allclose(frozen, 0.02 * np.sin(2 * math.pi * frequency * instants + math.pi / 2))


def test_tie_of_a_linear_edge_under_a_constant_offset():
    # hand calculation: an edge of 0.7 V over 20 ps crosses 0.35 V 1 ps early with 35 mV added when it
    # rises, and 1 ps late when it falls
    slope = 0.7 / 20e-12
    time = np.linspace(-10e-12, 10e-12, 401)
    rising = slope * time + 0.35
    t_m = 0.0
    offset = 0.035

    rise_slope = model.output_slope({"time": time, "out": rising}, t_m)
    fall_slope = model.output_slope({"time": time, "out": 0.7 - rising}, t_m)

    assert rise_slope == pytest.approx(slope, rel=1e-9)
    assert model.time_interval_error(offset, rise_slope) == pytest.approx(-1e-12, rel=1e-9)
    assert model.time_interval_error(offset, fall_slope) == pytest.approx(1e-12, rel=1e-9)
    crossing = np.interp(0.35, rising + offset, time)
    assert model.time_interval_error(offset, rise_slope) == pytest.approx(crossing - t_m, rel=1e-6)


def test_slope_needs_points_near_t_m():
    with pytest.raises(UvdropError, match="fewer than three"):
        model.output_slope({"time": [0.0, 5e-12], "out": [0.0, 0.7]}, 2e-12)
    with pytest.raises(UvdropError, match="slope"):
        model.output_slope({"time": np.linspace(-1e-12, 1e-12, 9), "out": np.full(9, 0.35)}, 0.0)


def test_peak_to_peak_takes_the_greatest_and_least_in_either_order():
    assert model.peak_to_peak([-1.0, 2.0, 0.5]) == pytest.approx(3.0)
    assert model.peak_to_peak([2.0, 0.5, -1.0]) == pytest.approx(3.0)
    with pytest.raises(UvdropError):
        model.peak_to_peak([])


def test_bound_ratio_just_past_and_just_inside_the_bound():
    assert judge.bound_ratio(10.0 * 1.1515, 10.0) > 1
    assert judge.bound_ratio(10.0 * 1.1485, 10.0) < 1
    assert judge.bound_ratio(2.0 + 0.505, 2.0) == pytest.approx(1.01)
    assert judge.bound_ratio(2.0 - 0.495, 2.0) == pytest.approx(0.99)


def test_small_signal_class_just_inside_and_just_outside():
    reference = {20: 1.0, 40: 2.0 * 1.099, 60: 3.0 * 1.101, 80: 4.0 * 0.901, 100: 5.0 * 0.899}
    assert judge.small_signal(reference) == [20, 40, 80]
    assert judge.breakdown(reference) == 60


def test_small_signal_needs_the_first_amplitude_and_a_number():
    with pytest.raises(UvdropError, match="20 mV"):
        judge.small_signal({40: 2.0})
    with pytest.raises(UvdropError, match="not a finite number"):
        judge.small_signal({20: 1.0, 40: float("nan")})
    with pytest.raises(UvdropError, match="above zero"):
        judge.small_signal({20: 0.0, 40: 1.0})


def test_worst_amplitude_in_either_order():
    reference = {20: 1.0, 40: 2.0}
    assert judge.worst({20: 1.6, 40: 2.1}, reference, [20, 40]) == (20, pytest.approx(1.2))
    assert judge.worst({20: 1.1, 40: 2.9}, reference, [20, 40]) == (40, pytest.approx(1.8))
    with pytest.raises(UvdropError, match="no model or ngspice"):
        judge.worst({20: 1.0}, reference, [20, 40])
    with pytest.raises(UvdropError, match="no small-signal"):
        judge.worst({}, reference, [])


def test_speedup_refuses_zero_time():
    assert judge.speedup(500.0, 2.5) == pytest.approx(200.0)
    with pytest.raises(UvdropError):
        judge.speedup(500.0, 0.0)


def test_zero_frequency_comparison_just_inside_and_past_ten_percent():
    measured = {"supply": {"rise": -60.0, "fall": -80.0}, "ground": {"rise": 80.0, "fall": 55.0}}
    inside = {"supply": {"rise": -60.0 * 1.099, "fall": -80.0 * 0.901}, "ground": {"rise": 80.0, "fall": 55.0}}
    past = {"supply": {"rise": -60.0, "fall": -80.0}, "ground": {"rise": 80.0 * 1.101, "fall": 55.0 * 0.899}}

    assert judge.zero_frequency(inside, measured)[1] == []
    assert [(rail, direction) for rail, direction, *_ in judge.zero_frequency(past, measured)[1]] == [("ground", "rise"), ("ground", "fall")]


def test_zero_frequency_comparison_catches_a_swapped_sign_and_missing_values():
    measured = {"supply": {"rise": -60.0, "fall": -80.0}, "ground": {"rise": 80.0, "fall": 55.0}}
    swapped = {"supply": {"rise": 60.0, "fall": -80.0}, "ground": {"rise": 80.0, "fall": 55.0}}
    assert judge.zero_frequency(swapped, measured)[1][0][:2] == ("supply", "rise")
    with pytest.raises(UvdropError, match="no sensitivity"):
        judge.zero_frequency({"supply": {"rise": 1.0}}, measured)
    with pytest.raises(UvdropError, match="needs one"):
        judge.zero_frequency(measured, {**measured, "ground": {"rise": 0.0, "fall": 55.0}})


def test_substeps_follow_conductance_that_changes_between_samples():
    # hand calculation: C dv/dt = -G(t) v with G rising linearly from 0 to g over the window gives
    # v = exp(-g T / (2 C)) = 0.905 at its end for g T / C = 0.2, where one backward Euler step with G
    # at the last sample gives 0.833 and G at the first sample 1
    times = np.array([0.0, 10e-12])
    capacitance = 1e-15
    conductance = np.array([0.0, 2e-5])
    system = one_node(conductance, [capacitance] * 2, source_conductance=1e-9)

    table = model.edge_resolved([system], 0.0, times, {"supply": [0.0], "ground": []})

    expected = math.exp(-2e-5 * 10e-12 / (2 * capacitance))
    assert table[("supply", 0.0, "cos")] == pytest.approx(expected, rel=0.03)


def test_figures_take_the_smaller_small_signal_count_in_either_order():
    # rise stays small-signal to 60 mV, fall to 40 mV, and then the other way round
    long = {20: 1.0, 40: 2.0, 60: 3.0, 80: 5.0}
    short = {20: 1.0, 40: 2.0, 60: 4.0, 80: 5.0}
    model = {amplitude: value * 1.05 for amplitude, value in long.items()}
    short_model = {amplitude: value * 1.05 for amplitude, value in short.items()}

    first = judge.figures({"rise": model, "fall": short_model}, {"rise": model, "fall": short_model}, {"rise": long, "fall": short})
    second = judge.figures({"rise": short_model, "fall": model}, {"rise": short_model, "fall": model}, {"rise": short, "fall": long})

    assert first["small_signal_amplitudes"] == second["small_signal_amplitudes"] == 2
    assert first["rise"]["small_signal"] == [20, 40, 60] and first["fall"]["small_signal"] == [20, 40]
    assert first["rise"]["breakdown"] == 80 and second["rise"]["breakdown"] == 60


def stamp_case():
    stage = SimpleNamespace(
        index=2,
        internal=("x2.g",),
        resistors=[("n1", "x2.g", 100.0)],
        capacitors=[("x2.g", "vssn", 1e-15)],
        devices=[SimpleNamespace(name="x2.n0")],
    )
    conductance = np.arange(1.0, 17.0).reshape(1, 4, 4) * 1e-6
    capacitance = np.arange(1.0, 17.0).reshape(1, 4, 4) * 1e-18
    device = {"stage": 2, "polarity": "n", "terminals": ["n2", "x2.g", "vssn", "vssn"], "G": conductance, "C": capacitance}
    return stage, {"times": [0.0], "devices": {"x2.n0": device}}, conductance[0], capacitance[0]


def test_stamp_of_a_stage_by_hand():
    stage, extraction, g, c = stamp_case()

    system = stamp.stage_system(stage, extraction, "n2", "n1")

    assert system.nodes == ("n1", "n2", "x2.g")
    at = {node: position for position, node in enumerate(system.nodes + ("vddn", "vssn"))}
    matrix, charge = system.conductance[0], system.capacitance[0]
    assert matrix[at["n1"], at["n1"]] == pytest.approx(0.01)
    assert matrix[at["x2.g"], at["n1"]] == pytest.approx(-0.01)
    assert matrix[at["x2.g"], at["x2.g"]] == pytest.approx(0.01 + g[1, 1])
    assert matrix[at["n2"], at["x2.g"]] == pytest.approx(g[0, 1])
    assert matrix[at["n2"], at["vssn"]] == pytest.approx(g[0, 2] + g[0, 3])
    assert matrix[at["n2"], at["vddn"]] == 0.0
    assert charge[at["x2.g"], at["vssn"]] == pytest.approx(-1e-15 + c[1, 2] + c[1, 3])
    assert charge[at["x2.g"], at["x2.g"]] == pytest.approx(1e-15 + c[1, 1])


def test_stamp_refuses_a_missing_device_and_a_foreign_node():
    stage, extraction, _, _ = stamp_case()
    with pytest.raises(UvdropError, match="no admittance of x2.n0"):
        stamp.stage_system(stage, {"times": [0.0], "devices": {}}, "n2", "n1")
    stage.resistors.append(("x2.g", "x3.a", 10.0))
    with pytest.raises(UvdropError, match="node x3.a"):
        stamp.stage_system(stage, extraction, "n2", "n1")
