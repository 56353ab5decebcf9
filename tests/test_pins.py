import pytest

from uvdrop.errors import UvdropError
from uvdrop.pins import summarise

VDD = 0.63


def meaning_and_printed(charges):
    """Capacitance runs of XNOR2xp5's pin A in both states of B, with the charges given in coulombs."""
    meaning = {"leak0": ("leakage", {"A": 0, "B": 0}), "leak1": ("leakage", {"A": 1, "B": 0})}
    printed = {"leak0": 30e-12, "leak1": 50e-12}
    count = 0
    for (state, rising), charge in charges.items():
        name = f"charge{count}"
        meaning[name] = ("capacitance", "A", rising, {"B": state})
        printed[name] = charge
        count += 1
    for rising in (True, False):
        name = f"charge{count}"
        meaning[name] = ("capacitance", "B", rising, {"A": 0})
        printed[name] = -0.5e-15 * VDD
        count += 1
    return meaning, printed


@pytest.mark.parametrize("larger_state", [0, 1])
def test_largest_charge_over_side_states_in_both_orders(sample_catalogue, larger_state):
    smaller_state = 1 - larger_state
    charges = {
        (larger_state, True): -0.9e-15 * VDD,
        (smaller_state, True): -0.7e-15 * VDD,
        (larger_state, False): 0.8e-15 * VDD,
        (smaller_state, False): 0.6e-15 * VDD,
    }
    meaning, printed = meaning_and_printed(charges)
    capacitance, leakage = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD)

    pin = capacitance["A"]
    assert pin["rise"] == pytest.approx(0.9)
    assert pin["fall"] == pytest.approx(0.8)
    assert pin["capacitance"] == pytest.approx(0.9)
    expected = "B" if larger_state else "!B"
    assert pin["rise_state"] == expected and pin["fall_state"] == expected


def test_capacitance_is_the_larger_edge(sample_catalogue):
    charges = {(0, True): -0.6e-15 * VDD, (1, True): -0.6e-15 * VDD, (0, False): 0.7e-15 * VDD, (1, False): 0.7e-15 * VDD}
    meaning, printed = meaning_and_printed(charges)
    capacitance, _ = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD)
    assert capacitance["A"]["capacitance"] == pytest.approx(0.7)


def test_leakage_per_state_in_picowatts(sample_catalogue):
    charges = {(0, True): -1e-16, (1, True): -1e-16, (0, False): 1e-16, (1, False): 1e-16}
    meaning, printed = meaning_and_printed(charges)
    _, leakage = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD)
    assert leakage == [{"when": "!A * !B", "power_pw": pytest.approx(30)}, {"when": "A * !B", "power_pw": pytest.approx(50)}]


def test_missing_value_fails(sample_catalogue):
    charges = {(0, True): -1e-16, (1, True): -1e-16, (0, False): 1e-16, (1, False): 1e-16}
    meaning, printed = meaning_and_printed(charges)
    del printed["charge2"]
    with pytest.raises(UvdropError, match="no value printed for charge2"):
        summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD)


def test_pin_without_both_edges_fails(sample_catalogue):
    charges = {(0, True): -1e-16, (1, True): -1e-16}
    meaning, printed = meaning_and_printed(charges)
    with pytest.raises(UvdropError, match="pin A has no capacitance run for both edges"):
        summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD)
