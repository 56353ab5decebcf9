import json
from pathlib import Path

import pytest

from uvdrop.cells import Catalogue

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_630mv_25c"
SLEWS = [5.0, 10.0, 20.0]
LOADS = [0.72, 1.44, 2.88]


def description(corner=CORNER, vdd=0.63, temp=25):
    """A corner description with made-up values, in the shape that 'uvdrop kit' writes."""
    cells = {
        "INVx1": {"pins": ["VSS", "VDD", "A", "Y"], "index": {"Y": {"slew": SLEWS, "load": LOADS}}},
        "XNOR2xp5": {"pins": ["VSS", "VDD", "A", "B", "Y"], "index": {"Y": {"slew": SLEWS, "load": LOADS}}},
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
    path.write_text(json.dumps(description(corner), indent=1))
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
