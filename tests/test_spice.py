import json
import shutil
from pathlib import Path

import pytest

from conftest import POINT, simulator
from uvdrop import spice

pytestmark = pytest.mark.ngspice


# the cache

def test_second_run_hits_the_cache(description, catalogue, tmp_path, monkeypatch):
    index = description["cells"]["INVx1"]["index"]["Y"]
    points = [(slew, load) for slew in index["slew"][:4:3] for load in index["load"][:4:3]] + [POINT]
    first = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="first").simulate(points)

    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice ran although every point is cached")

    monkeypatch.setattr(spice.Run, "simulate", no_ngspice)
    second = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="second")
    again = second.simulate(points)

    assert again == first
    assert second.run.processes == 0
    assert second.points_cached == 2 * len(points)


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
    first = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="first").simulate([POINT])
    entries = sorted((tmp_path / "cache").rglob("*.json"))
    assert len(entries) == 2
    entries[0].write_text(garbage)

    said = []
    second = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="second", log=said.append)
    again = second.simulate([POINT])

    assert again == first
    assert second.run.processes == 1
    assert second.points_cached == 1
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
    first = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="first").simulate([POINT])

    monkeypatch.setattr(spice, "__file__", str(edited_sources(tmp_path / "uvdrop", "measure.py")))
    spice.source_digest.cache_clear()
    second = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="second")
    again = second.simulate([POINT])

    assert second.points_cached == 0
    assert second.run.processes == 2
    assert again == first
