import json
import shutil
from pathlib import Path

import pytest

from conftest import POINT, simulator
from uvdrop import spice
from uvdrop.errors import UvdropError

pytestmark = pytest.mark.ngspice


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
        pytest.param('{"delay": NaN, "slew": 1.0, "stop": 1.0, "step": 1.0, "ecsm": [0,1,2,3,4,5,6,7,8,9,10]}', id="nan-delay"),
        pytest.param('{"delay": 1.0, "slew": 1.0, "stop": 1.0, "step": 1.0, "ecsm": [0,1,2,3,4,5,6,7,8,9,Infinity]}', id="infinite-ecsm"),
        pytest.param('{"delay": 1.0, "slew": "abc", "stop": 1.0, "step": 1.0, "ecsm": [0,1,2,3,4,5,6,7,8,9,10]}', id="text-slew"),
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


PACKAGE = Path(spice.__file__).resolve().parent
MODULES = sorted(path.relative_to(PACKAGE).as_posix() for path in PACKAGE.rglob("*.py") if "__pycache__" not in path.parts)
ARC_POINT_FIELDS = ("start", "end", "ramp_start", "ramp_end", "load_alters", "step", "stop", "waveform", "output")
RECEIVER_MODULE = """from uvdrop import spice


def receiver_deck(**fields):
    return spice.render("arc.sp", **fields)
"""


def package_copy(folder):
    """A copy of the package sources, found by spice through its __file__."""
    shutil.copytree(PACKAGE, folder, ignore=shutil.ignore_patterns("__pycache__"))
    return folder / "spice.py"


def edited_sources(folder, name):
    """A copy of the package sources with one line added to one file."""
    copy = package_copy(folder)
    with open(folder / name, "a") as handle:
        handle.write("\n# edited\n")
    return copy


def kit_inputs(description):
    return [description["models"], description["osdi"], description["cells"]["INVx1"]["netlist"]]


def keys(cache, description):
    decks = ["* deck\n", "* another deck\n", spice.render("arc_point.sp", **{name: name for name in ARC_POINT_FIELDS})]
    return [cache.key(deck, kit_inputs(description)) for deck in decks]


@pytest.mark.parametrize("name", MODULES)
def test_cache_key_follows_measurement_source(description, tmp_path, monkeypatch, fresh_source_digest, name):
    cache = spice.Cache(root=tmp_path / "cache")
    before = cache.key("* deck\n", kit_inputs(description))

    monkeypatch.setattr(spice, "__file__", str(edited_sources(tmp_path / "uvdrop", name)))
    spice.source_digest.cache_clear()

    assert cache.key("* deck\n", kit_inputs(description)) != before


def test_added_module_changes_every_key(description, tmp_path, monkeypatch, fresh_source_digest):
    cache = spice.Cache(root=tmp_path / "cache")
    before = keys(cache, description)

    copy = package_copy(tmp_path / "uvdrop")
    (tmp_path / "uvdrop" / "checks").mkdir()
    (tmp_path / "uvdrop" / "checks" / "__init__.py").write_text("")
    (tmp_path / "uvdrop" / "checks" / "receiver.py").write_text(RECEIVER_MODULE)
    monkeypatch.setattr(spice, "__file__", str(copy))
    spice.source_digest.cache_clear()
    after = keys(cache, description)

    assert len(set(before)) == len(before)
    assert not set(before) & set(after)


def test_moved_module_changes_the_key(description, tmp_path, monkeypatch, fresh_source_digest):
    cache = spice.Cache(root=tmp_path / "cache")
    copy = package_copy(tmp_path / "uvdrop")
    (tmp_path / "uvdrop" / "checks").mkdir()
    (tmp_path / "uvdrop" / "checks" / "receiver.py").write_text(RECEIVER_MODULE)
    monkeypatch.setattr(spice, "__file__", str(copy))
    spice.source_digest.cache_clear()
    before = cache.key("* deck\n", kit_inputs(description))

    (tmp_path / "uvdrop" / "checks" / "receiver.py").rename(tmp_path / "uvdrop" / "receiver.py")
    spice.source_digest.cache_clear()

    assert cache.key("* deck\n", kit_inputs(description)) != before


@pytest.mark.parametrize("template", ["arc.sp", "arc_point.sp", "pins.sp", "pins_capacitance.sp", "pins_leakage.sp"])
def test_changed_deck_template_changes_the_key(description, tmp_path, monkeypatch, fresh_source_digest, template):
    cache = spice.Cache(root=tmp_path / "cache")
    before = cache.key("* deck\n", kit_inputs(description))

    decks = tmp_path / "decks"
    shutil.copytree(spice.deck_folder(), decks, ignore=shutil.ignore_patterns("__pycache__"))
    with open(decks / template, "a") as handle:
        handle.write("* edited\n")
    monkeypatch.setattr(spice, "deck_folder", lambda: decks)
    spice.source_digest.cache_clear()

    assert cache.key("* deck\n", kit_inputs(description)) != before


def test_source_digest_without_templates_fails(tmp_path, monkeypatch, fresh_source_digest):
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks" / "__init__.py").write_text("")
    monkeypatch.setattr(spice, "deck_folder", lambda: tmp_path / "decks")
    with pytest.raises(UvdropError, match="no deck template"):
        spice.source_digest()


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
