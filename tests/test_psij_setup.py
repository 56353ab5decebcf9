import json

import pytest

from uvdrop.errors import UvdropError
from uvdrop.psij import setup

HEADER = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 1.0,
}


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    monkeypatch.delenv(setup.HEADER_VARIABLE, raising=False)
    monkeypatch.delenv(setup.NETLIST_VARIABLE, raising=False)
    cells = {}
    for name in setup.STAGES:
        path = tmp_path / f"{name}.sp"
        path.write_text(f".subckt {name}_ASAP7_75t_R VSS VDD A Y\n.ends\n")
        cells[name] = {"full_name": f"{name}_ASAP7_75t_R", "netlist": str(path)}
    description = {"vdd": 0.7, "temp": 25, "models": "/pdk/models/7nm_TT.pm", "osdi": "/pdk/bsimcmg.osdi", "header": HEADER, "cells": cells}
    (tmp_path / "kit" / "R").mkdir(parents=True)
    (tmp_path / "kit" / "R" / "tt_700mv_25c.json").write_text(json.dumps(description))
    return tmp_path


def test_own_header_and_kit_netlists_serve_outside_signoff(kit_root):
    found = setup.corner_setup("tt_700mv_25c", kit_root=kit_root / "kit")
    assert found.header == ".include /pdk/models/7nm_TT.pm\n.temp 25\n"
    assert found.netlists == tuple(str(kit_root / f"{name}.sp") for name in setup.STAGES)
    assert found.input_ramp() == pytest.approx(25e-12)


def test_signoff_header_and_netlist_are_taken_as_they_are(kit_root, monkeypatch):
    header = kit_root / "header.spice"
    header.write_text("* tt\n.include /pdk/models/7nm_TT.pm\n.temp 25\n")
    cells = kit_root / "cells.spice"
    cells.write_text("".join(f".subckt {name}_ASAP7_75t_R VSS VDD A Y\n.ends {name}_ASAP7_75t_R\n" for name in setup.STAGES))
    monkeypatch.setenv(setup.HEADER_VARIABLE, str(header))
    monkeypatch.setenv(setup.NETLIST_VARIABLE, str(cells))

    found = setup.corner_setup("tt_700mv_25c", kit_root=kit_root / "kit")

    assert found.header == header.read_text()
    assert found.netlists == (str(cells),) * 4
    assert found.netlist_text() == cells.read_text()


def test_signoff_netlist_without_a_stage_or_a_missing_header_fails(kit_root, monkeypatch):
    cells = kit_root / "cells.spice"
    cells.write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    monkeypatch.setenv(setup.NETLIST_VARIABLE, str(cells))
    with pytest.raises(UvdropError, match="holds no subcircuit INVx2_ASAP7_75t_R"):
        setup.corner_setup("tt_700mv_25c", kit_root=kit_root / "kit")
    with pytest.raises(UvdropError, match="cannot read the corner header"):
        setup.corner_setup("tt_700mv_25c", header_path=kit_root / "absent.spice", kit_root=kit_root / "kit")
