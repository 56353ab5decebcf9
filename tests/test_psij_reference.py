import numpy as np
import pytest

from conftest import KIT_CORNER
from uvdrop.errors import UvdropError
from uvdrop.psij import chain, load, noise, reference, trajectory
from uvdrop.psij.noise import Edge
from uvdrop.psij.setup import corner_setup
from uvdrop.raw import read_vectors

PS = 1e-12
LOAD = 7.8e-15


def dense_period(source, points=400001):
    return np.linspace(0.0, noise.PERIODS[source], points)


@pytest.mark.parametrize("source", ["supply", "ground"])
@pytest.mark.parametrize("amplitude", [0.02, 0.18])
def test_eight_harmonic_sum_has_the_requested_peak_to_peak(source, amplitude):
    values = noise.noise(source, amplitude, dense_period(source))
    assert values.max() - values.min() == pytest.approx(amplitude, rel=1e-6)


@pytest.mark.parametrize("source, period", [("supply", 3.1e-9), ("ground", 4.7e-9)])
def test_harmonics_lie_at_multiples_of_the_period_with_alternating_falling_amplitudes(source, period):
    terms = noise.harmonics(source, 0.1)
    assert [order for order, _, _ in terms] == list(range(1, 9))
    for order, frequency, amplitude in terms:
        assert frequency == pytest.approx(order / period, rel=1e-12)
        assert amplitude == pytest.approx(terms[0][2] * (-1) ** (order + 1) / order, rel=1e-12)
    assert terms[0][2] > 0


def test_sum_starts_at_zero_and_rises_like_a_sawtooth():
    times = np.array([0.0, 0.1e-9])
    values = noise.noise("supply", 0.1, times)
    assert values[0] == 0.0
    assert values[1] > 0


def test_unknown_source_and_negative_amplitude_fail():
    with pytest.raises(UvdropError, match="unknown noise source"):
        noise.harmonics("nokit", 0.02)
    with pytest.raises(UvdropError, match="not a peak-to-peak"):
        noise.harmonics("supply", -0.02)


def test_prbs7_repeats_every_127_bits_with_64_ones():
    bits = noise.prbs7(3 * 127)
    assert sum(bits[:127]) == 64
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[shift : shift + 127] != bits[:127] for shift in range(1, 127))


def test_prbs7_with_a_zero_seed_fails():
    with pytest.raises(UvdropError, match="seed"):
        noise.prbs7(10, seed=0)


def test_input_edges_by_hand():
    edges = noise.input_edges([0, 1, 1, 0, 1], lead=100 * PS, bit_time=1e-9)
    assert [edge.rising for edge in edges] == [True, False, True]
    assert [edge.start for edge in edges] == pytest.approx([1.1e-9, 3.1e-9, 4.1e-9], rel=1e-12)
    assert noise.input_edges([1, 1, 0], lead=0.0, bit_time=1e-9) == [Edge(2e-9, False)]


def test_a_pattern_of_other_values_fails():
    with pytest.raises(UvdropError, match="neither 0 nor 1"):
        noise.input_edges([0, 2, 1])


def test_crossings_are_interpolated_off_the_samples_and_in_the_last_interval():
    # uneven samples, a rising pass in the first interval and a falling pass in the last one
    time = np.array([0.0, 1.0, 2.5, 4.0, 4.5]) * PS
    voltage = np.array([0.1, 0.5, 0.62, 0.58, 0.2])
    found = chain.edge_crossings(time, voltage, 0.35)
    assert found["rise"] == pytest.approx([(0.35 - 0.1) / 0.4 * PS], rel=1e-12)
    assert found["fall"] == pytest.approx([(4.0 + (0.35 - 0.58) / (0.2 - 0.58) * 0.5) * PS], rel=1e-12)


def linear_run(offset, slope=0.05 / PS, vdd=0.7, rise_at=100 * PS, fall_at=600 * PS):
    """An output with a rising and a falling straight edge of the given slope, shifted by offset in V,
    sampled on a grid that does not hold the crossings."""
    time = np.arange(0.0, 800 * PS, 0.7 * PS)
    voltage = np.clip(slope * (time - rise_at), 0.0, vdd) - np.clip(slope * (time - fall_at), 0.0, vdd) + offset
    return {**chain.edge_crossings(time, voltage, vdd / 2), "cpu_seconds": 1.0}


def test_tie_of_a_straight_edge_under_a_fixed_offset_by_hand():
    # by hand: 7 mV on an edge of 0.05 V/ps moves the crossing by 0.14 ps, earlier on a rising edge
    # and later on a falling one
    ties = reference.tie(linear_run(0.007), linear_run(0.0))
    assert ties["rise"] == pytest.approx([-0.14 * PS], abs=1e-6 * PS)
    assert ties["fall"] == pytest.approx([0.14 * PS], abs=1e-6 * PS)


def test_psij_takes_the_greatest_less_the_least_in_either_order():
    forward = {"rise": [0.4 * PS, -1.1 * PS, 0.9 * PS], "fall": [-0.2 * PS, 0.3 * PS]}
    backward = {direction: values[::-1] for direction, values in forward.items()}
    for ties in (forward, backward):
        found = reference.psij(ties)
        assert found["rise"] == pytest.approx(2.0 * PS)
        assert found["fall"] == pytest.approx(0.5 * PS)


def run(rise, fall):
    return {"rise": rise, "fall": fall, "cpu_seconds": 1.0}


def test_a_missing_transient_fails():
    with pytest.raises(UvdropError, match="missing transient"):
        reference.tie(None, run([1e-9], [2e-9]))
    with pytest.raises(UvdropError, match="no noiseless run"):
        reference.jitter({0.02: run([1e-9], [2e-9])})
    with pytest.raises(UvdropError, match="missing transient"):
        reference.jitter({0.0: run([1e-9], [2e-9])}, amplitudes=[0.0, 0.02])


def test_a_noiseless_run_with_no_output_crossing_fails():
    with pytest.raises(UvdropError, match="no fall output crossing"):
        reference.tie(run([1e-9], []), run([1e-9], []))


def test_unequal_crossing_counts_fail():
    with pytest.raises(UvdropError, match="2 rise output crossings and the noiseless one 1"):
        reference.tie(run([1e-9, 3e-9], [2e-9]), run([1e-9], [2e-9]))


def test_a_garbled_or_missing_ngspice_raw_file_fails(tmp_path):
    garbled = tmp_path / "chain.raw"
    garbled.write_bytes(b"Title: uvdrop\nNo. Variables: two\n\x00\x13")
    with pytest.raises(UvdropError, match="does not read"):
        reference.read_crossings(garbled, 0.7)
    with pytest.raises(UvdropError, match="wrote no raw file"):
        reference.read_crossings(tmp_path / "none.raw", 0.7)


def test_rail_shift_per_volt_by_hand():
    runs = {
        "none": run([150.0 * PS], [1150.0 * PS]),
        "supply": run([149.4 * PS], [1149.2 * PS]),
        "ground": run([150.8 * PS], [1150.5 * PS]),
    }
    found = reference.rail_shifts(runs, 0.01)
    assert found["supply"]["rise"] == pytest.approx(-60.0)
    assert found["supply"]["fall"] == pytest.approx(-80.0)
    assert found["ground"]["rise"] == pytest.approx(80.0)
    assert found["ground"]["fall"] == pytest.approx(50.0)


def study_row(step, zero, small, large):
    return {"max_step": step, "worst_crossing": {0.0: zero, 0.02: small, 0.18: large}}


def test_chosen_step_is_the_largest_under_the_bound_at_every_amplitude():
    rows = [
        study_row(0.2 * PS, 0.01 * PS, 0.01 * PS, 0.02 * PS),
        study_row(0.5 * PS, 0.03 * PS, 0.099 * PS, 0.05 * PS),
        study_row(1.0 * PS, 0.05 * PS, 0.06 * PS, 0.101 * PS),
        study_row(2.0 * PS, 0.101 * PS, 0.08 * PS, 0.09 * PS),
    ]
    assert reference.chosen_step(rows, 0.1 * PS) == 0.5 * PS
    assert reference.chosen_step(rows[::-1], 0.1 * PS) == 0.5 * PS
    assert reference.chosen_step(rows[2:], 0.1 * PS) is None


def test_study_rows_against_the_reference():
    runs = {
        (0.0, "reference"): run([100 * PS, 300 * PS], [200 * PS]),
        (0.02, "reference"): run([101 * PS, 299 * PS], [200.5 * PS]),
        (0.0, 1 * PS): run([100.02 * PS, 300 * PS], [200 * PS]),
        (0.02, 1 * PS): run([101.07 * PS, 299 * PS], [200.45 * PS]),
    }
    (row,) = reference.study_rows(runs, [1 * PS], "reference", [0.02])
    assert row["worst_crossing"][0.0] == pytest.approx(0.02 * PS)
    assert row["worst_crossing"][0.02] == pytest.approx(0.07 * PS)
    assert row["worst_tie"][0.02] == pytest.approx(0.05 * PS)


def test_trajectory_samples_end_at_the_mid_point_and_interpolate_off_the_grid():
    time = np.array([0.0, 80.0, 95.5, 110.25, 130.0, 152.75, 171.0]) * PS
    nodes = {
        "in": np.array([0.0, 0.0, 0.0, 0.35, 0.7, 0.7, 0.7]),
        "out": np.array([0.0, 0.0, 0.0, 0.0, 0.3, 0.5, 0.7]),
        "x1.n_m0_d": np.array([0.7, 0.69, 0.6, 0.4, 0.1, 0.02, 0.0]),
    }
    t_m = 135.6875 * PS
    found = trajectory.edge_trajectory(time, nodes, 0.7, Edge(100 * PS, True), t_m, 110.25 * PS)

    times = np.array(found["times"])
    assert times[-1] == t_m
    assert np.diff(times) == pytest.approx(0.5 * PS, rel=1e-9)
    assert times[0] <= 90 * PS < times[0] + 0.5 * PS
    fine = np.array(found["fine"]["time"])
    assert fine[0] == pytest.approx(100 * PS)
    assert fine[-1] == pytest.approx(155.7 * PS)

    # by hand, between simulated points: 135.1875 ps in the interval from 130 to 152.75 ps, 100 ps in
    # that from 95.5 to 110.25 ps, and 155.7 ps in the last interval
    assert found["nodes"]["x1.n_m0_d"][-2] == pytest.approx(0.1 - 5.1875 / 22.75 * 0.08, abs=1e-7)
    assert found["nodes"]["out"][-1] == pytest.approx(0.35, abs=1e-7)
    assert found["fine"]["in"][0] == pytest.approx(4.5 / 14.75 * 0.35, abs=1e-9)
    assert found["fine"]["out"][-1] == pytest.approx(0.5 + 2.95 / 18.25 * 0.2, abs=1e-9)


def test_a_one_bit_run_whose_output_crosses_twice_fails():
    time = np.linspace(0, 1400 * PS, 1401)
    out = np.where((time > 140 * PS) & (time < 1140 * PS), 0.7, 0.0)
    out[300:303] = 0.0
    nodes = {"in": np.where((time > 110 * PS) & (time < 1110 * PS), 0.7, 0.0), "out": out}
    with pytest.raises(UvdropError, match="2 times at out"):
        trajectory.measure(time, nodes, 0.7, noise.one_bit_edges())


def test_load_is_twice_the_mean_capacitance_of_the_pins_step(monkeypatch):
    definitions = {
        "swing": {"rise": 4.5, "fall": 4.6, "capacitance": 4.6},
        "trip": {"rise": 3.2, "fall": 3.3, "capacitance": 3.3},
        "mean": {"rise": 3.85, "fall": 3.95, "capacitance": 3.95},
    }
    monkeypatch.setattr(load, "characterise_pins", lambda *args: (None, {"capacitance_ff": {"A": definitions}}))
    assert load.load_capacitance(KIT_CORNER) == pytest.approx(7.9e-15)


@pytest.fixture(scope="module")
def setup(kit_root):
    return corner_setup(KIT_CORNER, kit_root=kit_root)


@pytest.mark.ngspice
def test_rails_carry_the_summed_harmonics_of_the_noise_model(setup, tmp_path):
    from uvdrop import spice

    stop = 5e-9
    text = chain.deck(setup, LOAD, [], stop, 5 * PS, ["v(vddn)", "v(vssn)"], supply=0.1, ground=0.06, title="rails")
    sim = spice.Run("rails", tmp_path)
    returncode, errors, _ = sim.simulate(text, "rails")
    assert returncode == 0 and not errors
    time, vectors = read_vectors(sim.path(chain.RAW), ["v(vddn)", "v(vssn)"])
    assert vectors["v(vddn)"] - setup.vdd == pytest.approx(noise.noise("supply", 0.1, time), abs=1e-6)
    assert vectors["v(vssn)"] == pytest.approx(noise.noise("ground", 0.06, time), abs=1e-6)

    # a shifted rail sits the shift above its level
    text = chain.deck(setup, LOAD, [], stop, 50 * PS, ["v(vddn)", "v(vssn)"], supply_shift=0.01, ground_shift=0.02)
    sim.simulate(text, "shifted")
    time, vectors = read_vectors(sim.path(chain.RAW), ["v(vddn)", "v(vssn)"])
    assert vectors["v(vddn)"] == pytest.approx(setup.vdd + 0.01, abs=1e-9)
    assert vectors["v(vssn)"] == pytest.approx(0.02, abs=1e-9)


@pytest.mark.ngspice
def test_one_bit_trajectory(setup, tmp_path):
    found = trajectory.trajectory(setup, LOAD, cache_root=tmp_path / "cache", run_root=tmp_path / "run")
    rise, fall = found["rise"], found["fall"]
    assert rise["t_m"] < fall["t_m"]
    for edge, start in ((rise, 100 * PS), (fall, 1100 * PS)):
        assert edge["input_start"] == pytest.approx(start)
        assert edge["input_start"] < edge["input_mid"] < edge["t_m"]
        assert edge["times"][-1] == edge["t_m"]
        assert edge["times"][0] <= edge["input_start"] - 10 * PS
        assert {"in", "n1", "n2", "n3", "out", "vddn", "vssn", "x4.n_m0_d"} <= set(edge["nodes"])
        assert edge["nodes"]["out"][-1] == pytest.approx(setup.vdd / 2, abs=1e-6)

    # the output rises, then falls
    assert rise["nodes"]["out"][0] < 0.05 * setup.vdd and fall["nodes"]["out"][0] > 0.95 * setup.vdd
    assert trajectory.trajectory(setup, LOAD, cache_root=tmp_path / "cache", run_root=tmp_path / "run") == found


@pytest.mark.ngspice
def test_a_higher_supply_makes_both_edges_earlier_and_a_higher_ground_later(setup, tmp_path):
    found = reference.rail_sensitivity(setup, LOAD, jobs=1, cache_root=tmp_path / "cache", run_root=tmp_path / "run")
    assert found["supply"]["rise"] < 0 and found["supply"]["fall"] < 0
    assert found["ground"]["rise"] > 0 and found["ground"]["fall"] > 0
