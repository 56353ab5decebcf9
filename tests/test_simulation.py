import copy
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from uvdrop import characterise, cli, kit, liberty, spice
from uvdrop.arcs import find_arc, timing_groups
from uvdrop.corners import corner
from uvdrop.errors import UnresolvedPoint, UvdropError
from uvdrop.pins import characterise_pins

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FLAVOUR = "R"
CORNER = "tt_700mv_25c"
POINT = (20.0, 5.76)
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
WAVEFORMS = ("ecsm_rise", "ecsm_fall")
MEASURED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE | re.MULTILINE)

# The step may take at most 1% or 0.5 ps, which leaves most of half the arc bound (2.5% or 1 ps) to
# interpolation.
STEP_PCT = 1.0
STEP_PS = 0.5
FINE_STEP_PS = 0.1
SHORT_TAIL_PS = 25.0
ECSM_VOLTAGES = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)


@pytest.fixture(scope="module")
def kit_root(catalogue, tmp_path_factory):
    root = tmp_path_factory.mktemp("kit")
    kit.build_kit(catalogue, FLAVOUR, [corner(CORNER)], out_root=root)
    return root


@pytest.fixture
def description(kit_root):
    return kit.corner_description(FLAVOUR, CORNER, kit_root)


@pytest.fixture
def fresh_source_digest():
    spice.source_digest.cache_clear()
    yield
    spice.source_digest.cache_clear()


def simulator(description, catalogue, cell_name, arc_name, folder, name="arc", kind=None, log=None):
    cell = catalogue.cell(cell_name)
    arc = find_arc(cell, arc_name)
    run = spice.Run(name, root=Path(folder) / "run")
    cache = spice.Cache(root=Path(folder) / "cache", log=log)
    return (kind or characterise.ArcSimulator)(description, cell, arc, run, cache)


def with_netlist(description, cell_name, netlist):
    changed = copy.deepcopy(description)
    changed["cells"][cell_name]["netlist"] = str(netlist)
    return changed


def measured_values(result):
    """Every table value and ECSM time of a simulate() result, by point and name."""
    values = {}
    for point, entry in result.items():
        for name in TABLES:
            values[(point, name)] = entry[name]
        for name in WAVEFORMS:
            for level, time in zip(ECSM_VOLTAGES, entry[name], strict=True):
                values[(point, f"{name} at {level:g} VDD")] = time
    return values


def run_reference(template, folder, **fields):
    """Run a reference deck from tests/cases with ngspice and return its output and printed values."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / template
    deck.write_text((CASES / template).read_text().format(**fields))
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    output = result.stdout + result.stderr
    return output, {name.lower(): float(value) for name, value in MEASURED.findall(output)}


def deck_fields(description, cell_name="INVx1"):
    return {
        "models": description["models"],
        "netlist": description["cells"][cell_name]["netlist"],
        "osdi": description["osdi"],
        "temp": f"{description['temp']:g}",
        "vdd": f"{description['vdd']:g}",
    }


class ShortFirstWindow(characterise.ArcSimulator):
    """Ends the first window shortly after the input's mid-point, before the output reaches 50%."""

    def _window(self, slew, estimate):
        stop, step = super()._window(slew, estimate)
        if estimate is None:
            stop = characterise.RAMP_START_PS + slew / 0.8 / 2 + SHORT_TAIL_PS
        return stop, step


class FineStep(characterise.ArcSimulator):
    """The production window with the largest step fixed at 0.1 ps."""

    def _window(self, slew, estimate):
        stop, _ = super()._window(slew, estimate)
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
    for name in ("INVx1", "A-Y", CORNER, "slew 20 ps", "load 5.76 fF", "crossings"):
        assert name in message
    # the first window and three doublings
    assert arc.run.processes == 4


def test_ngspice_error_names_the_point(description, catalogue, tmp_path):
    broken = with_netlist(description, "INVx1", CASES / "inverter_unknown_model.sp")
    arc = simulator(broken, catalogue, "INVx1", "A-Y", tmp_path)

    with pytest.raises(UnresolvedPoint) as raised:
        arc.simulate([POINT])

    message = str(raised.value)
    for name in ("INVx1", "A-Y", CORNER, "slew 20 ps", "load 5.76 fF", "ngspice exit"):
        assert name in message
    assert "error" in message.lower()


@pytest.mark.parametrize("netlist", ["inverter_output_held.sp", "inverter_unknown_model.sp"])
def test_characterise_command_fails_and_keeps_old_result(description, tmp_path, monkeypatch, capsys, netlist):
    monkeypatch.chdir(tmp_path)
    failing = with_netlist(description, "INVx1", CASES / netlist)
    kit.write_json(Path("build/kit") / FLAVOUR / f"{CORNER}.json", failing)
    folder = Path("build/arcs") / FLAVOUR / CORNER / "INVx1"
    folder.mkdir(parents=True)
    old = folder / "A-Y.json"
    old.write_text('{"old": true}\n')

    status = cli.main(
        ["--catalogue", str(ROOT / "cells.toml"), "characterise", "--corner", CORNER, "--cell", "INVx1", "--arc", "A-Y"]
    )

    assert status != 0
    error = capsys.readouterr().err
    for name in ("INVx1", "A-Y", CORNER, "slew", "load"):
        assert name in error
    assert old.read_text() == '{"old": true}\n'
    assert sorted(path.name for path in folder.iterdir()) == ["A-Y.json"]


def test_pins_command_fails_on_ngspice_error(description, catalogue, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    broken = with_netlist(description, "INVx1", CASES / "inverter_unknown_model.sp")
    kit.write_json(tmp_path / "kit" / FLAVOUR / f"{CORNER}.json", broken)
    old = tmp_path / "arcs" / FLAVOUR / CORNER / "INVx1" / "pins.json"
    old.parent.mkdir(parents=True)
    old.write_text('{"old": true}\n')

    with pytest.raises(UvdropError) as raised:
        characterise_pins(catalogue, FLAVOUR, CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=tmp_path / "kit")

    message = str(raised.value)
    assert "INVx1" in message and CORNER in message and "ngspice" in message
    assert old.read_text() == '{"old": true}\n'
    assert sorted(path.name for path in old.parent.iterdir()) == ["pins.json"]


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


# the cache

def test_second_run_hits_the_cache(description, catalogue, tmp_path, monkeypatch):
    index = description["cells"]["INVx1"]["index"]["Y"]
    points = [(slew, load) for slew in index["slew"][:4:3] for load in index["load"][:4:3]] + [POINT]
    first_simulator = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="first")
    first = first_simulator.simulate(points)

    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice ran although every point is cached")

    monkeypatch.setattr(spice.Run, "simulate", no_ngspice)
    second = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="second")
    again = second.simulate(points)

    assert again == first
    assert second.run.processes == 0
    # every run of the first simulation, probes and step reruns included, is found again
    assert second.points_cached == first_simulator.points_run


@pytest.mark.parametrize(
    "garbage",
    [
        pytest.param('{"delay": 12.', id="truncated"),
        pytest.param("", id="empty"),
        pytest.param("{}", id="no-fields"),
        pytest.param("[]", id="list"),
        pytest.param('"text"', id="string"),
        pytest.param("null", id="null"),
        pytest.param('{"delay": 1.0, "slew": 1.0, "stop": 1.0, "step": 1.0, "ecsm": []}', id="short-ecsm"),
    ],
)
def test_corrupt_cache_entry_is_simulated_again(description, catalogue, tmp_path, garbage):
    first_simulator = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="first")
    first = first_simulator.simulate([POINT])
    entries = sorted((tmp_path / "cache").rglob("*.json"))
    # one entry per run: a point with no estimate is probed, then run again at the step its probe gives
    assert len(entries) == first_simulator.points_run
    entries[0].write_text(garbage)

    said = []
    second = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="second", log=said.append)
    again = second.simulate([POINT])

    assert again == first
    assert second.run.processes == 1
    assert second.points_cached == len(entries) - 1
    assert len(said) == 1 and str(entries[0]) in said[0] and "deleted" in said[0]
    assert isinstance(json.loads(entries[0].read_text()), dict)


def edited_sources(folder, name):
    """A copy of the package sources with one line added to one file."""
    folder.mkdir(parents=True)
    for path in Path(spice.__file__).resolve().parent.glob("*.py"):
        shutil.copy(path, folder / path.name)
    with open(folder / name, "a") as handle:
        handle.write("\n# edited\n")
    return folder / "spice.py"


@pytest.mark.parametrize("name", ["measure.py", "pins.py", "characterise.py", "spice.py"])
def test_cache_key_follows_measurement_source(description, tmp_path, monkeypatch, fresh_source_digest, name):
    cache = spice.Cache(root=tmp_path / "cache")
    files = [description["models"], description["osdi"], description["cells"]["INVx1"]["netlist"]]
    before = cache.key("* deck\n", files)

    monkeypatch.setattr(spice, "__file__", str(edited_sources(tmp_path / "uvdrop", name)))
    spice.source_digest.cache_clear()

    assert cache.key("* deck\n", files) != before


def test_changed_measurement_source_simulates_again(
    description, catalogue, tmp_path, monkeypatch, fresh_source_digest
):
    first_simulator = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="first")
    first = first_simulator.simulate([POINT])

    monkeypatch.setattr(spice, "__file__", str(edited_sources(tmp_path / "uvdrop", "measure.py")))
    spice.source_digest.cache_clear()
    second = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="second")
    again = second.simulate([POINT])

    assert second.points_cached == 0
    assert second.run.processes == first_simulator.run.processes
    assert again == first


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

    # The extremes run first at the first window's fixed step, so only the points sized from an estimate are
    # confirmed. The reference starts from the production results, so its windows follow the same rule.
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


# capacitance and leakage

def test_input_capacitance_against_admittance(description, catalogue, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, data = characterise_pins(catalogue, FLAVOUR, CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)
    found = data["capacitance_ff"]["A"]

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


def test_leakage_against_settled_supply_current(description, catalogue, kit_root, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, data = characterise_pins(catalogue, FLAVOUR, CORNER, "INVx1", out_root=tmp_path / "arcs", kit_root=kit_root)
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


# second review, first case

def test_fax1_sum_delay_depends_on_the_carry_load(description, catalogue, tmp_path):
    """A to SN with CON switching is far slower with the table's load on CON than with a light CON.

    This is why a direct input-to-SN table measured with equal loads cannot time a light CON
    under a heavy SN, and why such groups are to be left out where CON switches.
    """
    arc_simulator = simulator(description, catalogue, "FAx1", "A-SN-B_nCI", tmp_path)
    header = arc_simulator.decks["rise"]
    sum_load = 11.52
    delays = {}
    for carry_load in (1.44, sum_load):
        block = arc_simulator._point_block(True, 20.0, sum_load, 800.0, 0.5, "sum.txt")
        block = block.replace(f"alter cload_con {sum_load:g}f", f"alter cload_con {carry_load:g}f")
        arc_simulator.run.simulate(header.replace("{points}", block), f"carry_{carry_load:g}")
        time, voltage = characterise.read_waveform(arc_simulator.run.path("sum.txt"))
        found = characterise.edge(time, voltage, description["vdd"], True, (characterise.RAMP_START_PS + 12.5) * 1e-12)
        delays[carry_load] = found["delay"] * 1e12
    print(f"A to SN at 11.52 fF on SN: {delays[1.44]:.1f} ps with 1.44 fF on CON, {delays[sum_load]:.1f} ps with 11.52 fF")
    assert delays[sum_load] > 1.05 * delays[1.44]
