import json
import re

import numpy as np
import pytest

from conftest import CASES, FLAVOUR, KIT_CORNER, deck_fields, run_reference, with_netlist
from uvdrop import files, pins, spice
from uvdrop.errors import UvdropError
from uvdrop.measure import Thresholds
from uvdrop.pins import characterise_pins, summarise

VDD = 0.63
TRIP_POINTS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9)


def meaning_and_printed(charges):
    """Capacitance runs of XNOR2xp5's pin A in both states of B, each with its charge over the whole swing
    and up to the trip point in coulombs, and both edges of pin B."""
    meaning = {"leak0": ("leakage", {"A": 0, "B": 0}), "leak1": ("leakage", {"A": 1, "B": 0})}
    printed = {"leak0": 30e-12, "leak1": 50e-12}
    runs = [(("A", state, rising), values) for (state, rising), values in charges.items()]
    runs += [(("B", 0, rising), (sign * 0.5e-15 * VDD, sign * 0.2e-15 * VDD)) for rising, sign in ((True, -1), (False, 1))]
    for count, ((pin, state, rising), (swing, trip)) in enumerate(runs):
        name = f"charge{count}"
        other = "B" if pin == "A" else "A"
        meaning[name] = ("capacitance", pin, rising, {other: state})
        meaning[name + "_trip"] = ("trip", pin, rising, {other: state})
        printed[name] = swing
        printed[name + "_trip"] = trip
    return meaning, printed


def by_hand(swing, trip, trip_swing):
    """The three definitions in fF from charges in C, as the pins step defines them."""
    values = {"swing": abs(swing) / VDD * 1e15, "trip": abs(trip) / (trip_swing * VDD) * 1e15}
    values["mean"] = (values["swing"] + values["trip"]) / 2
    return values


def reversed_runs(meaning):
    """The capacitance runs in the opposite order, each still followed by its trip charge."""
    leakage = [name for name, what in meaning.items() if what[0] == "leakage"]
    runs = [name for name, what in meaning.items() if what[0] == "capacitance"]
    order = leakage + [each for name in reversed(runs) for each in (name, name + "_trip")]
    return {name: meaning[name] for name in order}


def test_three_definitions_by_hand(sample_catalogue):
    charges = {
        (0, True): (-0.9e-15 * VDD, -0.4e-15 * VDD),
        (1, True): (-0.9e-15 * VDD, -0.4e-15 * VDD),
        (0, False): (0.8e-15 * VDD, 0.2e-15 * VDD),
        (1, False): (0.8e-15 * VDD, 0.2e-15 * VDD),
    }
    meaning, printed = meaning_and_printed(charges)
    capacitance, _, _ = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, TRIP_POINTS)

    pin = capacitance["A"]
    assert set(pin) == {"swing", "trip", "mean"}
    assert pin["swing"]["rise"] == pytest.approx(0.9, rel=1e-12)
    assert pin["swing"]["fall"] == pytest.approx(0.8, rel=1e-12)
    assert pin["trip"]["rise"] == pytest.approx(0.8, rel=1e-12)
    assert pin["trip"]["fall"] == pytest.approx(0.4, rel=1e-12)
    assert pin["mean"]["rise"] == pytest.approx(0.85, rel=1e-12)
    assert pin["mean"]["fall"] == pytest.approx(0.6, rel=1e-12)
    for definition in ("swing", "trip", "mean"):
        assert pin[definition]["capacitance"] == pin[definition]["rise"]


def test_trip_charge_is_taken_over_the_swing_to_each_edges_trip_point(sample_catalogue):
    # a rising input trips at 0.4 VDD and a falling one at 0.3 VDD, after a swing of 0.7 VDD
    trip_points = Thresholds(0.4, 0.3, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9)
    charges = {(state, rising): (sign * 0.9e-15 * VDD, sign * 0.28e-15 * VDD) for state in (0, 1) for rising, sign in ((True, -1), (False, 1))}
    meaning, printed = meaning_and_printed(charges)
    capacitance, _, _ = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, trip_points)
    assert capacitance["A"]["trip"]["rise"] == pytest.approx(0.7, rel=1e-12)
    assert capacitance["A"]["trip"]["fall"] == pytest.approx(0.4, rel=1e-12)


@pytest.mark.parametrize("order", ["as run", "reversed"])
@pytest.mark.parametrize("larger_state", [0, 1])
def test_largest_over_side_states_for_each_definition_apart(sample_catalogue, larger_state, order):
    # the state with the larger full-swing charge has the smaller charge up to the trip point
    other_state = 1 - larger_state
    charges = {
        (larger_state, True): (-1.0e-15 * VDD, -0.2e-15 * VDD),
        (other_state, True): (-0.7e-15 * VDD, -0.3e-15 * VDD),
        (larger_state, False): (0.9e-15 * VDD, 0.1e-15 * VDD),
        (other_state, False): (0.6e-15 * VDD, 0.35e-15 * VDD),
    }
    meaning, printed = meaning_and_printed(charges)
    if order == "reversed":
        meaning = reversed_runs(meaning)
    capacitance, charges_found, _ = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, TRIP_POINTS)

    pin = capacitance["A"]
    for edge, rising in (("rise", True), ("fall", False)):
        larger = by_hand(*charges[(larger_state, rising)], 0.5)
        other = by_hand(*charges[(other_state, rising)], 0.5)
        assert larger["swing"] > other["swing"] and larger["trip"] < other["trip"]
        for definition in ("swing", "trip", "mean"):
            expected = max(larger[definition], other[definition])
            assert pin[definition][edge] == pytest.approx(expected, rel=1e-12), (definition, edge)
    label = {larger_state: "B" if larger_state else "!B", other_state: "B" if other_state else "!B"}
    assert pin["swing"]["rise_state"] == pin["swing"]["fall_state"] == label[larger_state]
    assert pin["trip"]["rise_state"] == pin["trip"]["fall_state"] == label[other_state]
    assert pin["swing"]["capacitance"] == pytest.approx(1.0, rel=1e-12)
    assert pin["trip"]["capacitance"] == pytest.approx(0.7, rel=1e-12)
    assert pin["mean"]["capacitance"] == pytest.approx(0.7, rel=1e-12)
    assert (pin["mean"]["rise_state"], pin["mean"]["fall_state"]) == (label[larger_state], label[other_state])

    # every run's charge in fC, drawn by the pin
    found = {(run["pin"], run["edge"], run["when"]): (run["swing_fc"], run["trip_fc"]) for run in charges_found}
    assert len(found) == len(charges_found) == 6
    assert found[("A", "rise", label[larger_state])] == pytest.approx((1.0 * VDD, 0.2 * VDD), rel=1e-12)
    assert found[("A", "fall", label[other_state])] == pytest.approx((-0.6 * VDD, -0.35 * VDD), rel=1e-12)


def test_capacitance_is_the_larger_edge_for_each_definition(sample_catalogue):
    # the larger edge differs between the definitions
    charges = {(state, rising): values for state in (0, 1) for rising, values in ((True, (-0.6e-15 * VDD, -0.4e-15 * VDD)), (False, (0.7e-15 * VDD, 0.1e-15 * VDD)))}
    meaning, printed = meaning_and_printed(charges)
    capacitance, _, _ = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, TRIP_POINTS)
    assert capacitance["A"]["swing"]["capacitance"] == pytest.approx(0.7)
    assert capacitance["A"]["trip"]["capacitance"] == pytest.approx(0.8)
    assert capacitance["A"]["mean"]["capacitance"] == pytest.approx(0.7)


def test_leakage_per_state_in_picowatts(sample_catalogue):
    charges = {(state, rising): (sign * 1e-16, sign * 4e-17) for state in (0, 1) for rising, sign in ((True, -1), (False, 1))}
    meaning, printed = meaning_and_printed(charges)
    _, _, leakage = summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, TRIP_POINTS)
    assert leakage == [{"when": "!A * !B", "power_pw": pytest.approx(30)}, {"when": "A * !B", "power_pw": pytest.approx(50)}]


@pytest.mark.parametrize("name", ["charge2", "charge2_trip"])
def test_missing_value_fails(sample_catalogue, name):
    charges = {(state, rising): (sign * 1e-16, sign * 4e-17) for state in (0, 1) for rising, sign in ((True, -1), (False, 1))}
    meaning, printed = meaning_and_printed(charges)
    del printed[name]
    with pytest.raises(UvdropError, match=f"no value printed for {name}$"):
        summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, TRIP_POINTS)


def test_missing_trip_value_fails_when_its_run_names_no_trip(sample_catalogue):
    charges = {(state, rising): (sign * 1e-16, sign * 4e-17) for state in (0, 1) for rising, sign in ((True, -1), (False, 1))}
    meaning, printed = meaning_and_printed(charges)
    del meaning["charge1_trip"], printed["charge1_trip"]
    with pytest.raises(UvdropError, match="no value printed for charge1_trip$"):
        summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, TRIP_POINTS)


def test_pin_without_both_edges_fails(sample_catalogue):
    charges = {(0, True): (-1e-16, -4e-17), (1, True): (-1e-16, -4e-17)}
    meaning, printed = meaning_and_printed(charges)
    with pytest.raises(UvdropError, match="pin A has no capacitance run for both edges"):
        summarise(sample_catalogue.cell("XNOR2xp5"), meaning, printed, VDD, TRIP_POINTS)


@pytest.mark.ngspice
def test_pins_command_fails_on_ngspice_error(description, catalogue, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    broken = with_netlist(description, "INVx1", CASES / "inverter_unknown_model.sp")
    files.write_json(tmp_path / "kit" / FLAVOUR / f"{KIT_CORNER}.json", broken)
    old = tmp_path / "arcs" / FLAVOUR / KIT_CORNER / "INVx1" / "pins.json"
    old.parent.mkdir(parents=True)
    old.write_text('{"old": true}\n')

    with pytest.raises(UvdropError) as raised:
        characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=tmp_path / "kit")

    message = str(raised.value)
    assert "INVx1" in message and KIT_CORNER in message and "ngspice" in message
    assert old.read_text() == '{"old": true}\n'
    assert sorted(path.name for path in old.parent.iterdir()) == ["pins.json"]


# capacitance and leakage

@pytest.mark.ngspice
def test_input_capacitance_against_admittance(description, catalogue, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, data = characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)
    found = data["capacitance_ff"]["A"]["swing"]

    vdd = description["vdd"]
    levels = np.linspace(0.0, vdd, round(vdd / 0.005) + 1)
    output, _ = run_reference(
        "inverter_input_admittance.sp",
        tmp_path / "reference",
        **deck_fields(description),
        load=f"{data['capacitance_load_ff']:g}",
        levels=" ".join(f"{level:.6g}" for level in levels),
    )
    printed = re.findall(r"^capacitance (\S+) (\S+)", output, re.MULTILINE)
    sweep = np.array([[float(level), float(value)] for level, value in printed])
    assert sweep.shape == (len(levels), 2), output[-2000:]

    # Charge drawn between two settled states is the quasi-static integral of the low-frequency input
    # capacitance along the transfer curve, Miller charge included, whatever the ramp. The two methods
    # differ only by integration error, so 2% is ample and a factor of 2 or a lost Miller term fails.
    expected = np.trapezoid(sweep[:, 1], sweep[:, 0]) / vdd * 1e15
    static = 0.5 * (sweep[0, 1] + sweep[-1, 1]) * 1e15
    print(
        f"input capacitance of INVx1 A: rise {found['rise']:.4f} fF, fall {found['fall']:.4f} fF, "
        f"admittance integral {expected:.4f} fF, static-state mean {static:.4f} fF"
    )
    for name in ("rise", "fall", "capacitance"):
        assert found[name] == pytest.approx(expected, rel=0.02), name


@pytest.mark.ngspice
def test_leakage_against_settled_supply_current(description, catalogue, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, data = characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)
    found = {item["when"]: item["power_pw"] for item in data["leakage"]}

    vdd = description["vdd"]
    output, values = run_reference("inverter_settled_supply.sp", tmp_path / "reference", **deck_fields(description))
    for name in ("high_early", "high_late", "low_early", "low_late"):
        assert name in values, f"meas {name} missing:\n{output[-2000:]}"

    for state, prefix in (("A", "high"), ("!A", "low")):
        early = -values[f"{prefix}_early"] * vdd * 1e12
        late = -values[f"{prefix}_late"] * vdd * 1e12
        # reference settled first
        assert early == pytest.approx(late, rel=0.005)
        print(f"leakage of INVx1 when {state}: {found[state]:.3f} pW, settled transient {late:.3f} pW")
        assert found[state] == pytest.approx(late, rel=0.02), state


@pytest.mark.ngspice
def test_full_adder_leakage_resolves_in_every_state(catalogue, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, data = characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "FAx1", out_root=tmp_path / "arcs", kit_root=kit_root)
    assert len(data["leakage"]) == 8
    assert all(item["power_pw"] > 0 for item in data["leakage"])
    assert set(data["routes"]) == {item["when"] for item in data["leakage"]}


def test_runs_are_grouped_by_their_starting_state_with_its_nodesets(catalogue, description):
    cell = catalogue.cell("XNOR2xp5")
    decks, meaning, _ = pins.pins_decks(description, cell)
    assert [state for state, _, _ in decks] == ["!A * !B", "!A * B", "A * !B", "A * B"]
    assert sorted(name for _, _, part in decks for name in part) == sorted(meaning)
    state, deck, part = decks[3]
    assert ".nodeset v(Y)=0.7" in deck and "runs starting from A * B" in deck
    for name, what in part.items():
        if what[0] == "capacitance":
            _, pin, rising, others = what
            assert not rising and all(value == 1 for value in others.values()), name
    assert "nodeset" not in pins.pins_decks(description, cell, nodesets=False)[0][3][1].replace("* no nodesets", "")


def test_each_charge_run_also_measures_up_to_the_inputs_trip_point(catalogue, description):
    # a 20 ps slew from 10% to 90% is a 25 ps ramp from 10 ps, whose 50% point is at 22.5 ps
    decks, meaning, _ = pins.pins_decks(description, catalogue.cell("INVx1"))
    assert [part for _, _, part in decks] == [
        {"leak0": ("leakage", {"A": 0}), "charge0": ("capacitance", "A", True, {}), "charge0_trip": ("trip", "A", True, {})},
        {"leak1": ("leakage", {"A": 1}), "charge1": ("capacitance", "A", False, {}), "charge1_trip": ("trip", "A", False, {})},
    ]
    for (_, deck, _), name in zip(decks, ("charge0", "charge1")):
        assert f"meas tran {name} integ i(va) from=0 to=335p" in deck
        assert f"meas tran {name}_trip integ i(va) from=0 to=22.5p" in deck


@pytest.mark.ngspice
def test_a_state_that_fails_one_route_takes_the_next(catalogue, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    simulate = spice.Run.simulate

    def first_route_fails(run, deck, label):
        if ".nodeset" in deck and "runs starting from A" in deck.splitlines()[0]:
            deck = deck.replace("print leak1", "print nothing")
        return simulate(run, deck, label)

    monkeypatch.setattr(spice.Run, "simulate", first_route_fails)
    _, data = characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)
    assert data["routes"] == {"!A": "sparse with output nodesets", "A": "sparse"}


def test_a_state_that_fails_every_route_fails_the_pins(catalogue, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice.Run, "simulate", lambda run, deck, label: (0, [], "no values printed"))
    with pytest.raises(UvdropError, match="ngspice run failed from !A by every route; last 3 of 3 measurements missing under KLU"):
        characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)
    assert not (tmp_path / "arcs" / FLAVOUR / KIT_CORNER / "INVx1" / "pins.json").exists()


# the cache

@pytest.mark.ngspice
@pytest.mark.parametrize("value", ['"abc"', "NaN", "-Infinity", "null", "true"])
def test_cached_pins_run_with_a_non_number_is_simulated_again(catalogue, kit_root, tmp_path, monkeypatch, capsys, value):
    monkeypatch.chdir(tmp_path)
    _, first = characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)
    (entry,) = [path for path in (tmp_path / "build" / "cache").rglob("*.json") if '"leak0"' in path.read_text()]
    text = entry.read_text()
    printed = re.search(r'"leak0": ([^,\n}]+)', text)
    entry.write_text(text.replace(printed.group(0), f'"leak0": {value}'))
    capsys.readouterr()

    processes = []
    simulate = spice.Run.simulate
    monkeypatch.setattr(spice.Run, "simulate", lambda run, *args: processes.append(args) or simulate(run, *args))
    _, again = characterise_pins(catalogue, FLAVOUR, KIT_CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)

    said = capsys.readouterr().err.strip().splitlines()
    assert said == [f"cache entry {entry.relative_to(tmp_path)} does not parse as a result; deleted and simulated again"]
    assert len(processes) == 1
    assert again == first
    assert isinstance(json.loads(entry.read_text())["leak0"], float)
