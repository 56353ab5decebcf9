import copy
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from uvdrop import characterise, files, kit, spice
from uvdrop.arcs import EDGE_WAVEFORMS, find_arc
from uvdrop.cells import Catalogue
from uvdrop.corners import corner
from uvdrop.pins import characterise_pins
from uvdrop.fanout import characterise_chain

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_630mv_25c"
SLEWS = [5.0, 10.0, 20.0]
LOADS = [0.72, 1.44, 2.88]

# the corner of the tests that run ngspice
FLAVOUR = "R"
KIT_CORNER = "tt_700mv_25c"
POINT = (20.0, 5.76)
# INVx1's grid where the tests that run ngspice measure the FO4 slew and the window capacitance as the library
# does: the kit's slews around the FO4 slew of tt_630mv_25c and tt_700mv_25c, and the lowest load of the kit's
# tables beside the kit's loads around four times INVx1's pin
REFERENCE_SLEWS = (20.0, 40.0)
# INVx1's grid for the chain factor adds 10 ps, since the bisection's lightest loads take the chain's slews below 20 ps
CHAIN_SLEWS = (10.0, 20.0, 40.0)
REFERENCE_LOADS = (0.36, 1.44, 2.88)
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
WAVEFORMS = ("ecsm_rise", "ecsm_fall")
ECSM_VOLTAGES = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
MEASURED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE | re.MULTILINE)


def made_up_description(corner=CORNER, vdd=0.63, temp=25):
    """A corner description with made-up values, in the shape that 'uvdrop kit' writes."""
    cells = {
        "INVx1": {"pins": ["VSS", "VDD", "A", "Y"], "index": {"Y": {"slew": SLEWS, "load": LOADS}}},
        "XNOR2xp5": {"pins": ["VSS", "VDD", "A", "B", "Y"], "index": {"Y": {"slew": SLEWS, "load": LOADS}}},
        "FAx1": {
            "pins": ["VSS", "VDD", "A", "B", "CI", "CON", "SN"],
            "index": {"CON": {"slew": SLEWS, "load": LOADS}, "SN": {"slew": SLEWS, "load": LOADS}},
        },
    }
    return {
        "corner": corner,
        "flavour": "R",
        "process": "TT",
        "vdd": vdd,
        "temp": temp,
        "kit_ships": False,
        "condition": "PVT_0P63V_25C",
        "header": {
            "capacitive_load_unit": [1.0, "ff"],
            "current_unit": "1mA",
            "leakage_power_unit": "1pW",
            "pulling_resistance_unit": "1kohm",
            "time_unit": "1ps",
            "voltage_unit": "1V",
            "input_threshold_pct_fall": 50.0,
            "input_threshold_pct_rise": 50.0,
            "output_threshold_pct_fall": 50.0,
            "output_threshold_pct_rise": 50.0,
            "slew_derate_from_library": 1.0,
            "slew_lower_threshold_pct_fall": 10.0,
            "slew_lower_threshold_pct_rise": 10.0,
            "slew_upper_threshold_pct_fall": 90.0,
            "slew_upper_threshold_pct_rise": 90.0,
            "nom_process": 1.0,
        },
        "cells": cells,
    }


def write_description(kit_root, corner=CORNER):
    path = Path(kit_root) / "R" / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(made_up_description(corner), indent=1))
    return path


def snapshot(root):
    """Every file under root with its bytes, to show that a failed command wrote nothing."""
    return {str(path.relative_to(root)): path.read_bytes() for path in sorted(Path(root).rglob("*")) if path.is_file()}


@pytest.fixture(scope="session")
def catalogue():
    return Catalogue(ROOT / "cells.toml")


@pytest.fixture(scope="session")
def sample_catalogue():
    return Catalogue(CASES / "sample_cells.toml")


@pytest.fixture(scope="session")
def kit_root(catalogue, tmp_path_factory):
    root = tmp_path_factory.mktemp("kit")
    kit.build_kit(catalogue, FLAVOUR, [corner(KIT_CORNER)], out_root=root)
    return root


@pytest.fixture
def description(kit_root):
    return kit.corner_description(FLAVOUR, KIT_CORNER, kit_root)


@pytest.fixture
def fresh_code_digest():
    spice.import_closure.cache_clear()
    spice.closure_digest.cache_clear()
    yield
    spice.import_closure.cache_clear()
    spice.closure_digest.cache_clear()


def measurer(kind):
    """The package module that a simulator class measures with, its own or its nearest base's in the package."""
    kind = getattr(kind, "func", kind)
    return next(base.__module__ for base in kind.__mro__ if base.__module__.startswith("uvdrop."))


def simulator(description, catalogue, cell_name, arc_name, folder, name="arc", kind=None, log=None):
    cell = catalogue.cell(cell_name)
    arc = find_arc(cell, arc_name)
    run = spice.Run(name, root=Path(folder) / "run")
    kind = kind or characterise.ArcSimulator
    cache = spice.Cache(root=Path(folder) / "cache", measurer=measurer(kind), log=log)
    return kind(description, cell, arc, run, cache)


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


def measured_arc(description, catalogue, cell_name, arc_name, folder, slews, loads):
    """One arc's result on the given grid, in the shape characterise writes, from the characteriser's own runs.
    The first load must be the lowest of the kit's tables, which every table of the library starts at."""
    cell = catalogue.cell(cell_name)
    index = description["cells"][cell_name]["index"][find_arc(cell, arc_name).output]
    assert loads[0] == characterise.table_loads(description, index)[0], "the grid must start at the kit's lowest load"
    arc_simulator = simulator(description, catalogue, cell_name, arc_name, folder, name=f"{cell_name}-{arc_name}")
    arc = arc_simulator.arc
    measured = arc_simulator.simulate([(slew, load) for slew in slews for load in loads])

    def table(name):
        return [[measured[(slew, load)][name] for load in loads] for slew in slews]

    return {
        "cell": cell_name,
        "arc": arc_name,
        "job": arc_name,
        "corner": description["corner"],
        "flavour": description["flavour"],
        "sense": arc.sense,
        "output_edges": list(arc.output_edges),
        "index_1": list(slews),
        "index_2": list(loads),
        "tables": {name: table(name) for name in arc.tables},
        "ecsm": {EDGE_WAVEFORMS[edge]: table(EDGE_WAVEFORMS[edge]) for edge in arc.output_edges},
        "receiver": {name: table(name) for name in arc.receiver_tables},
    }


def put_measured_reference(description, catalogue, kit_root, folder, slews=CHAIN_SLEWS, loads=REFERENCE_LOADS, chain=True):
    """INVx1's pin result, its A-Y result on the given grid and, with chain, its chain result at the description's
    corner, under folder/arcs, where the window and matched capacitances read them. Returns the arcs root."""
    folder = Path(folder)
    corner_name = description["corner"]
    characterise_pins(
        catalogue, FLAVOUR, corner_name, "INVx1", out_root=folder / "arcs", kit_root=kit_root,
        cache_root=folder / "cache", run_root=folder / "run",
    )
    arc = measured_arc(description, catalogue, "INVx1", "A-Y", folder, slews, loads)
    files.write_json(folder / "arcs" / FLAVOUR / corner_name / "INVx1" / "A-Y.json", arc)
    if chain:
        characterise_chain(catalogue, FLAVOUR, corner_name, kit_root, folder / "arcs", folder / "cache", folder / "run")
    return folder / "arcs"
