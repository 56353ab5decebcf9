import json
from pathlib import Path

import pytest

from conftest import CASES, CORNER, ROOT, write_description
from uvdrop import cli, through
from uvdrop.dcalc import bound
from uvdrop.errors import UvdropError
from uvdrop.make import library_path

PIN_LOAD = 0.5
CARRY_LIBRARY = CASES / "carry_library.lib"


def sta_output(arrivals, through_carry=True, tail="through done"):
    lines = []
    for (sum_load, count), arrival in zip(((1.44, 1), (1.44, 8), (11.52, 1), (11.52, 8)), arrivals):
        lines.append(f"through point {sum_load:g} {count * PIN_LOAD:g}")
        lines += ["through pin a 0.000000", "through pin u1/A 0.000000"]
        if through_carry:
            lines.append(f"through pin u1/CON {arrival / 2:.6f}")
        lines += [f"through pin u1/SN {arrival:.6f}", f"through pin sn {arrival:.6f}"]
    return "\n".join(lines + ([tail] if tail else [])) + "\n"


class FixedDelay:
    """Stands in for the ngspice runs: each CON load gives its delay from a table of the test."""

    def __init__(self, delays):
        self.delays = delays

    def __call__(self, description, cell, arc, run, cache, carry_load):
        delays = self.delays

        class Runs:
            def simulate(self, points):
                ((slew, load),) = points
                return {(slew, load): {"cell_rise": delays[(load, round(carry_load / PIN_LOAD))]}}

        return Runs()


@pytest.fixture
def workspace(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_description(tmp_path / "build" / "kit")
    path = Path(library_path(tmp_path / "build" / "lib", "R", CORNER))
    path.parent.mkdir(parents=True)
    path.write_text(CARRY_LIBRARY.read_text())
    monkeypatch.setattr(through, "pin_capacitance", lambda text, library, cell, pin: PIN_LOAD)
    return tmp_path


def checked(monkeypatch, catalogue, output, delays):
    monkeypatch.setattr(through, "run_sta", lambda settings, folder, script, variable: output)
    return through.check_corner(catalogue, "R", CORNER, simulator=FixedDelay(delays))


REFERENCE = {(1.44, 1): 40.0, (1.44, 8): 60.0, (11.52, 1): 100.0, (11.52, 8): 120.0}


def test_arrivals_within_the_bound_pass(workspace, monkeypatch, catalogue):
    arrivals = [value * 1.05 for value in REFERENCE.values()]
    out, data = checked(monkeypatch, catalogue, sta_output(arrivals), REFERENCE)
    assert data["passed"] and data["misses"] == 0 and data["direct_paths"] == 0
    assert [row["receivers"] for row in data["points"]] == [1, 8, 1, 8]
    assert [row["con_arrival_ps"] for row in data["points"]] == pytest.approx([value / 2 for value in arrivals])
    assert json.loads(out.read_text())["corner"] == CORNER


@pytest.mark.parametrize("share, passes", [(1.01, False), (0.99, True)])
@pytest.mark.parametrize("position", [0, 3])
def test_one_arrival_just_past_the_bound_fails(workspace, monkeypatch, catalogue, share, passes, position):
    arrivals = list(REFERENCE.values())
    reference = arrivals[position]
    arrivals[position] = reference + share * bound(reference)
    _, data = checked(monkeypatch, catalogue, sta_output(arrivals), REFERENCE)
    assert data["passed"] == passes
    assert data["worst"]["share"] == pytest.approx(share)
    assert data["worst"] is data["points"][position]


def test_the_worst_point_is_the_larger_share_in_either_order(workspace, monkeypatch, catalogue):
    values = list(REFERENCE.values())
    for first, second in ((1.3, 0.4), (0.4, 1.3)):
        arrivals = [values[0] + first * bound(values[0]), values[1] + second * bound(values[1]), values[2], values[3]]
        _, data = checked(monkeypatch, catalogue, sta_output(arrivals), REFERENCE)
        assert data["worst"]["share"] == pytest.approx(max(first, second))


def test_a_path_that_does_not_pass_the_carry_fails(workspace, monkeypatch, catalogue):
    _, data = checked(monkeypatch, catalogue, sta_output(list(REFERENCE.values()), through_carry=False), REFERENCE)
    assert not data["passed"] and data["misses"] == 0 and data["direct_paths"] == 4
    assert "not through CON" in through.describe("out", data)


@pytest.mark.parametrize(
    "output, problem",
    [
        (sta_output(list(REFERENCE.values()), tail=""), "ends before the script's end"),
        (sta_output(list(REFERENCE.values())) + "through pin sn 1.0\n", "output after the end of the script"),
        (sta_output(list(REFERENCE.values())) + "Warning: something\n", "OpenSTA complained"),
        ("Error: no such port\n" + sta_output(list(REFERENCE.values())), "OpenSTA complained"),
        ("through path a sn\n" + sta_output(list(REFERENCE.values())), "does not read"),
        ("\n".join(sta_output(list(REFERENCE.values())).splitlines()[6:]) + "\n", "timed 3 points, not 4"),
        ("through point 1.44 0.5\nthrough done\n", "found no path"),
    ],
)
def test_garbled_or_short_sta_output_fails(output, problem):
    with pytest.raises(UvdropError, match=problem):
        through.parse_sta(output, 4 if "timed" in problem else 1)


def test_a_missing_library_fails(tmp_path, monkeypatch, catalogue):
    monkeypatch.chdir(tmp_path)
    write_description(tmp_path / "build" / "kit")
    with pytest.raises(UvdropError, match="library"):
        through.check_corner(catalogue, "R", CORNER, simulator=FixedDelay(REFERENCE))


def test_command_prints_one_line_and_fails_on_a_miss(workspace, monkeypatch, capsys):
    arrivals = list(REFERENCE.values())
    arrivals[2] += 2 * bound(arrivals[2])
    monkeypatch.setattr(through, "run_sta", lambda settings, folder, script, variable: sta_output(arrivals))
    original = through.check_corner
    monkeypatch.setattr(through, "check_corner", lambda *args: original(*args, simulator=FixedDelay(REFERENCE)))
    status = cli.main(["--catalogue", str(ROOT / "cells.toml"), "check", "through", "--corner", CORNER])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out.startswith(f"FAx1 A-SN-B_nCI through CON at {CORNER}: 1 MISS")
    assert "FAx1 arrivals at SN through CON miss 10% or 4 ps of ngspice: 1 at" in captured.err


def test_settings_hold_the_arc_state_and_every_point(catalogue):
    cell = catalogue.cell("FAx1")
    arc = through.find_arc(cell, through.ARC)
    text = through.sta_settings("a.lib", "b.v", arc, [(1.44, 0.5), (11.52, 4.0)])
    assert "set case_values {b 1 ci 0}" in text
    assert "set points {1.44 0.5 11.52 4}" in text
    assert "set input_port a" in text
    assert "module carry_through (a, b, ci, con, sn);" in through.netlist_text(cell)
