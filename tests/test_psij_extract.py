import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import KIT_CORNER, run_reference
from uvdrop import spice
from uvdrop.errors import UvdropError
from uvdrop.psij import extract
from uvdrop.psij.netlist import CHAIN_NODES, GROUND, SUPPLY, Device, model_polarities, read_chain, read_stage
from uvdrop.psij.setup import corner_setup

STEP = 0.5e-12


@pytest.fixture
def setup(kit_root):
    return corner_setup(KIT_CORNER, kit_root=kit_root)


@pytest.fixture
def stages(setup):
    return read_chain(setup)


def tools(tmp_path):
    run = spice.Run("psij", root=tmp_path / "run")
    cache = spice.Cache(tmp_path / "cache", measurer=extract.MEASURER)
    return run, cache


def made_up_trajectory(stages, vdd, count, step=STEP):
    """A made-up edge through the chain: each chain node a logistic step 12 ps after the one before, and
    every cell-level node at the voltage of the port that its resistors reach."""
    times = np.arange(count) * step
    chain = {}
    for position, node in enumerate(CHAIN_NODES):
        step = vdd / (1 + np.exp(-(times - (10e-12 + 12e-12 * position)) / 4e-12))
        chain[node] = step if position % 2 == 0 else vdd - step
    chain[SUPPLY] = np.full(count, vdd)
    chain[GROUND] = np.zeros(count)

    nodes = dict(chain)
    for stage in stages:
        parent = {}

        def root(node):
            while parent.setdefault(node, node) != node:
                node = parent[node]
            return node

        for first, second, _ in stage.resistors:
            parent[root(first)] = root(second)
        ports = {root(node): node for node in stage.ports.values()}
        for device in stage.devices:
            for node in device.terminals:
                nodes.setdefault(node, chain[ports[root(node)]])
    return {"times": times.tolist(), "nodes": {name: wave.tolist() for name, wave in nodes.items()}}


def netlist_copy(setup, tmp_path, old, new):
    text = Path(setup.netlists[0]).read_text()
    assert text.count(old) == 1
    path = tmp_path / "INVx1.sp"
    path.write_text(text.replace(old, new))
    return path


# reading the stage netlists

def test_element_counts_match_the_netlists(setup, stages):
    for stage, path in zip(stages, setup.netlists):
        lines = Path(path).read_text().splitlines()
        assert len(stage.resistors) == sum(bool(re.match(r"r\d+ ", line)) for line in lines)
        assert len(stage.capacitors) == sum(bool(re.match(r"(c|cc_)\d+ ", line)) for line in lines)
        assert len(stage.devices) == sum(bool(re.match(r"N\d+ ", line)) for line in lines)
    assert [len(stage.devices) for stage in stages] == [2, 4, 8, 16]
    assert [stage.ports["Y"] for stage in stages] == ["n1", "n2", "n3", "out"]


def test_grounded_capacitance_of_invx8(setup, stages):
    text = Path(setup.netlists[3]).read_text()
    grounded = re.findall(r"^c\d+ \S+ vss (\S+)f ", text, re.MULTILINE)
    coupling = re.findall(r"^cc_\d+ \S+ \S+ (\S+)f ", text, re.MULTILINE)
    found = [farads for first, second, farads in stages[3].capacitors if GROUND in (first, second)]
    assert sum(found) == pytest.approx(sum(float(value) for value in grounded) * 1e-15, rel=1e-12)
    assert len(stages[3].capacitors) == len(grounded) + len(coupling)


def test_resistor_path_from_the_input_to_the_nmos_gate(stages):
    # In PM_INVx1_ASAP7_75t_R%A, port 22 is A and port 10 is N_M0_g; the net is a tree, so the resistance
    # between them is the sum along r7, r6, r9, r11, r10, r15, r16, r17 and r18.
    stage = stages[0]
    prefix = "x1.x_pm_invx1_asap7_75t_r%a."
    path = {("in", prefix + "23"), (prefix + "23", prefix + "24"), (prefix + "20", prefix + "24"), (prefix + "1", prefix + "20"),
            (prefix + "1", prefix + "18"), (prefix + "13", prefix + "18"), (prefix + "12", prefix + "13"),
            (prefix + "11", prefix + "12"), ("x1.n_m0_g", prefix + "11")}
    on_path = [ohms for first, second, ohms in stage.resistors if (first, second) in path or (second, first) in path]
    assert len(on_path) == len(path)

    net = {"in"}
    while True:
        reached = {node for first, second, _ in stage.resistors if {first, second} & net for node in (first, second)}
        if reached <= net:
            break
        net |= reached
    inner = sorted(net - {"in"})
    index = {node: position for position, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for first, second, ohms in stage.resistors:
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node], index[node]] += 1 / ohms
                if other in index:
                    conductance[index[node], index[other]] -= 1 / ohms
    injection = np.zeros(len(inner))
    injection[index["x1.n_m0_g"]] = 1.0
    voltages = np.linalg.solve(conductance, injection)
    assert voltages[index["x1.n_m0_g"]] == pytest.approx(sum(on_path), rel=1e-9)


def test_polarity_is_the_model_cards_type(setup, stages):
    assert [device.polarity for device in stages[0].devices] == ["n", "p"]
    header = ".model nokit_nmos bsimcmg_va type = -1\n+ l = 2e-08\n.model nokit_pmos bsimcmg_va\n+ type = 1\n"
    assert model_polarities(header) == {"nokit_nmos": "p", "nokit_pmos": "n"}


@pytest.mark.parametrize(
    "old, new, said",
    [
        pytest.param("r3 5 9 2.14265 ", "r3 5 9 2.14x65 ", "is not a number", id="garbled-value"),
        pytest.param("r3 5 9 2.14265 ", "l3 5 9 2.14265 ", "cannot read element line", id="unknown-element"),
        pytest.param("+ PM_INVx1_ASAP7_75t_R%Y", "+ PM_nokit%Y", "does not define", id="undefined-subcircuit"),
        pytest.param("N_Y_11 N_Y_8 N_Y_7\n", "N_Y_11 N_Y_8\n", "connects 6 nodes", id="port-count"),
        pytest.param("VDD VDD pmos_rvt", "VDD VDD nokit", "no model card", id="unknown-model"),
    ],
)
def test_bad_stage_netlist_fails(setup, tmp_path, old, new, said):
    path = netlist_copy(setup, tmp_path, old, new)
    with pytest.raises(UvdropError, match=said):
        read_stage(path, 1, setup.full_names[0], model_polarities(setup.header))


# reading ngspice's output

def printed(matrices):
    """The output a device deck prints for the given admittances, the check's last."""
    lines = []
    for label, matrix in zip([*map(str, range(len(matrices) - 1)), extract.CHECK_LABEL], matrices):
        lines.append(f"admittance {label}")
        for column, driven in enumerate(extract.LETTERS):
            for row, terminal in enumerate(extract.LETTERS):
                current = -matrix[row][column]
                lines.append(f"i(v_{driven}_{terminal}) = {current.real:.12e},{current.imag:.12e}")
    return "\n".join(lines) + "\n"


def test_admittance_is_read_into_its_row_and_column():
    matrix = np.arange(16).reshape(4, 4) * (1 + 2j) + 1
    samples, check = extract.read_admittances(printed([matrix, 2 * matrix]), 1)
    # current into the drain per volt at the gate: the drain source of the copy driven at the gate
    assert samples[0][0][1] == matrix[0][1]
    assert np.array_equal(check, 2 * matrix)


@pytest.mark.parametrize(
    "garble",
    [
        pytest.param(lambda text: text.replace("e-", "x-", 1), id="number"),
        pytest.param(lambda text: "\n".join(text.splitlines()[:-1]), id="missing-current"),
        pytest.param(lambda text: text.replace("admittance check", "admittance 1"), id="duplicate-sample"),
        pytest.param(lambda text: text.split("admittance check")[0], id="no-check"),
        pytest.param(lambda text: "", id="empty"),
    ],
)
def test_garbled_output_fails(garble):
    matrix = np.ones((4, 4)) * (1e-4 + 1e-7j)
    with pytest.raises(UvdropError):
        extract.read_admittances(garble(printed([matrix, matrix, matrix])), 2)


def test_operating_point_output_with_a_missing_or_garbled_value_fails():
    device = Device("x1.n0", "nmos_rvt", "n", ("a", "b", "c", "d"), {})
    good = "\n".join(f"@n1[{name}] = 1.0e-05" for name in extract.OPERATING_POINT_NAMES)
    assert extract.read_variables(good, [device])["x1.n0"]["gm"] == 1e-5
    with pytest.raises(UvdropError, match="lacks gm"):
        extract.read_variables(good.replace("@n1[gm] = 1.0e-05", ""), [device])
    with pytest.raises(UvdropError, match="no number"):
        extract.read_variables(good.replace("1.0e-05", "1.0e-0x", 1), [device])


def test_fallbacks_are_counted_once_each_with_the_deepest_method():
    output = "\n".join(
        [
            "Note: Starting dynamic gmin stepping",
            "Warning: Dynamic gmin stepping failed",
            "Note: Starting source stepping",
            "Note: Source stepping completed",
            "Note: Starting dynamic gmin stepping",
            "Note: Dynamic gmin stepping completed",
            "Note: Starting dynamic gmin stepping",
            "Warning: Dynamic gmin stepping failed",
            "Note: Starting source stepping",
            "Warning: source stepping failed",
            "Note: Transient op started",
            "Note: Transient op finished successfully",
        ]
    )
    assert extract.fallbacks(output) == (3, {"gmin": 1, "source": 1, "transient": 1})
    assert extract.fallbacks("No. of Data Rows : 1\n") == (0, {"gmin": 0, "source": 0, "transient": 0})


# the quasi-static check

def entry(factor):
    conductance = np.diag([1e-4, 1e-12, 1e-4, 1e-20])
    capacitance = np.full((4, 4), 1e-16)
    return {"G": [conductance], "C": [capacitance], "check_G": conductance, "check_C": capacitance * factor}


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False)])
def test_quasi_static_limit(factor, passes):
    entries = {"x1.n0": entry(factor)}
    if passes:
        assert extract.quasi_static(entries, 1e9, 1e10)["error"] == pytest.approx(0.0099)
    else:
        with pytest.raises(UvdropError, match="not quasi-static"):
            extract.quasi_static(entries, 1e9, 1e10)


@pytest.mark.parametrize("order", [("x1.n0", "x1.n1"), ("x1.n1", "x1.n0")])
def test_quasi_static_names_the_worst_device_in_either_order(order):
    entries = {name: entry(1.002 if name == "x1.n1" else 1.001) for name in order}
    found = extract.quasi_static(entries, 1e9, 1e10)
    assert found["device"] == "x1.n1"
    assert found["error"] == pytest.approx(0.002)


def drop_node(trajectory):
    del trajectory["nodes"]["x3.n_m2_g"]


def shorten_node(trajectory):
    trajectory["nodes"]["x3.n_m2_g"].pop()


def garble_node(trajectory):
    trajectory["nodes"]["x3.n_m2_g"][1] = "abc"


def reverse_times(trajectory):
    trajectory["times"].reverse()


@pytest.mark.parametrize(
    "spoil, said",
    [
        pytest.param(drop_node, "no voltage of x3.n_m2_g", id="missing-node"),
        pytest.param(shorten_node, "3 voltages of x3.n_m2_g for 4 times", id="short-node"),
        pytest.param(garble_node, "voltages of x3.n_m2_g are not numbers", id="garbled-node"),
        pytest.param(reverse_times, "not a rising list", id="falling-times"),
    ],
)
def test_bad_trajectory_fails(setup, stages, spoil, said):
    trajectory = made_up_trajectory(stages, setup.vdd, 4)
    spoil(trajectory)
    with pytest.raises(UvdropError, match=said):
        extract.terminal_voltages(trajectory, stages)


def test_extraction_imports_no_model_code():
    # fault patches change the model's code only, so every AC result must stay in the cache under them
    names = {path.name for path in spice.import_closure(extract.MEASURER)}
    assert not names & {"model.py", "stamp.py", "thomas.py", "judge.py"}


# the extraction with ngspice

@pytest.mark.ngspice
def test_devices_are_quasi_static_at_the_extraction_frequency(setup, stages, tmp_path):
    trajectory = made_up_trajectory(stages, setup.vdd, 2, step=40e-12)
    run, cache = tools(tmp_path)
    found = extract.extract(setup, stages, trajectory, run, cache)
    below = extract.extract(setup, stages, trajectory, run, cache, frequency=extract.FREQUENCY / 10)
    lower = max(
        extract.quasi_static_error(device["G"][-1], device["C"][-1], other["G"][-1], other["C"][-1], extract.FREQUENCY)
        for device, other in zip(found["devices"].values(), below["devices"].values())
    )
    print(f"largest move of G or C from {extract.FREQUENCY:g} Hz: {found['quasi_static']['error']:.3g} at "
          f"{extract.CHECK_FREQUENCY:g} Hz ({found['quasi_static']['device']}), {lower:.3g} at {extract.FREQUENCY / 10:g} Hz")
    assert found["quasi_static"]["error"] < extract.QUASI_STATIC_LIMIT
    assert lower < extract.QUASI_STATIC_LIMIT
    assert found["fallbacks"] == 0


def drain_currents(setup, device, voltages, folder):
    drain, gate, source, bulk = voltages
    output, _ = run_reference(
        "psij_drain_current.sp",
        folder,
        header=setup.header,
        osdi=setup.osdi,
        model=device.model,
        parameters=" ".join(f"{name}={amount:g}" for name, amount in device.parameters.items()),
        drain=drain, gate=gate, source=source, bulk=bulk,
        gate_up=gate + 1e-3, gate_down=gate - 1e-3, drain_up=drain + 1e-3, drain_down=drain - 1e-3,
    )
    found = dict(re.findall(r"^current (\w+)\s*\ni\(vd\) = (\S+)$", output, re.MULTILINE))
    assert set(found) == {"gate_up", "gate_down", "drain_up", "drain_down"}, output[-2000:]
    # the source vd carries the current from its node into the source, which is out of the drain
    return {name: -float(value) for name, value in found.items()}


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "name, voltages",
    [
        pytest.param("x1.n0", (0.35, 0.40, 0.0, 0.0), id="nmos"),
        pytest.param("x1.n1", (0.35, 0.30, 0.70, 0.70), id="pmos"),
    ],
)
def test_drain_row_against_finite_differences(setup, stages, tmp_path, name, voltages):
    device = next(device for device in stages[0].devices if device.name == name)
    run, cache = tools(tmp_path)
    conductance = np.asarray(extract.admittances(setup, device, [voltages], run, cache)["G"])[0]
    current = drain_currents(setup, device, voltages, tmp_path / "reference")
    by_gate = (current["gate_up"] - current["gate_down"]) / 2e-3
    by_drain = (current["drain_up"] - current["drain_down"]) / 2e-3
    print(f"{name}: dId/dVg {conductance[0][1]:.5g} against {by_gate:.5g}, dId/dVd {conductance[0][0]:.5g} against {by_drain:.5g}")

    # Raising the gate raises the current into the drain of an nMOS and lowers the current out of the
    # drain of a pMOS, so dId/dVg is positive for both.
    assert conductance[0][1] > 0
    assert conductance[0][1] == pytest.approx(by_gate, rel=0.02)
    assert conductance[0][0] == pytest.approx(by_drain, rel=0.02)


@pytest.mark.ngspice
def test_currents_and_charges_sum_to_zero(setup, stages, tmp_path):
    trajectory = made_up_trajectory(stages, setup.vdd, 5, step=8e-12)
    run, cache = tools(tmp_path)
    found = extract.extract(setup, stages, trajectory, run, cache)
    omega = 2 * math.pi * found["frequency"]
    for name, device in found["devices"].items():
        conductance, capacitance = np.asarray(device["G"]), np.asarray(device["C"])
        assert conductance.shape == capacitance.shape == (5, 4, 4)
        largest_capacitance = np.max(np.abs(capacitance), axis=(1, 2))
        largest_admittance = np.maximum(np.max(np.abs(conductance), axis=(1, 2)), omega * largest_capacitance)
        # a shift of all four terminals draws no current, and the four charges sum to zero
        assert np.all(np.abs(conductance.sum(axis=2)) <= 1e-6 * largest_admittance[:, None]), name
        assert np.all(np.abs(capacitance.sum(axis=1)) <= 1e-6 * largest_capacitance[:, None]), name


@pytest.mark.ngspice
def test_second_extraction_is_read_from_the_cache(setup, stages, tmp_path, monkeypatch):
    trajectory = made_up_trajectory(stages, setup.vdd, 2)
    run, cache = tools(tmp_path)
    first = extract.extract(setup, stages, trajectory, run, cache)
    values = extract.operating_points(setup, stages, trajectory, run, cache)

    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice ran although every deck is cached")

    monkeypatch.setattr(spice.Run, "simulate", no_ngspice)
    run, cache = tools(tmp_path)
    assert extract.extract(setup, stages, trajectory, run, cache) == first
    assert extract.operating_points(setup, stages, trajectory, run, cache) == values
    assert set(values) == set(first["devices"])
    assert all(list(variables) == list(extract.OPERATING_POINT_NAMES) for variables in values.values())


@pytest.mark.ngspice
def test_deck_that_ngspice_rejects_fails(setup, tmp_path):
    device = Device("x1.n0", "nokit", "n", ("x1.n_m0_d", "x1.n_m0_g", "vssn", "vssn"), {"l": 2e-8, "nfin": 3})
    run, cache = tools(tmp_path)
    with pytest.raises(UvdropError, match="extraction of x1.n0 did not run"):
        extract.admittances(setup, device, [(0.35, 0.4, 0.0, 0.0)], run, cache)


def test_repeated_samples_are_simulated_once_and_given_back_in_place(monkeypatch, tmp_path):
    decks = []

    def simulate(device, deck, count, run, frequency, check_frequency):
        decks.append(deck)
        rows = np.arange(count, dtype=float)
        return {"G": [np.full((4, 4), row).tolist() for row in rows], "C": [np.full((4, 4), -row).tolist() for row in rows],
                "check_G": np.zeros((4, 4)).tolist(), "check_C": np.zeros((4, 4)).tolist(), "fallbacks": 0,
                "methods": dict.fromkeys(extract.FALLBACK_METHODS, 0), "seconds": 0.1}

    monkeypatch.setattr(extract, "_simulate_device", simulate)
    monkeypatch.setattr(extract.spice, "render", lambda template, **fields: fields["analyses"])
    device = SimpleNamespace(name="x1.n0", model="nmos_rvt", parameters={"l": 2e-8, "nfin": 3})
    setup = SimpleNamespace(corner="tt_700mv_25c", header="", vdd=0.7, osdi="osdi", deck_inputs=lambda: [])
    still, moving, later = [0.0, 0.7, 0.0, 0.0], [0.2, 0.5, 0.0, 0.0], [0.4, 0.3, 0.0, 0.0]
    voltages = [still, still, moving, still, later]
    cache = extract.spice.Cache(tmp_path, measurer=extract.MEASURER)

    entry = extract.admittances(setup, device, voltages, None, cache)

    assert len(decks) == 1 and decks[0].count("ac lin") == 4
    assert [row[0][0] for row in entry["G"]] == [0.0, 0.0, 1.0, 0.0, 2.0]
    check = decks[0].splitlines()[-8:]
    assert check[0] == "alter vdc_d dc=0.4" and check[5] == "echo admittance check"
