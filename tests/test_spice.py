import json
import shutil
import string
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
CHARACTERISERS = ("uvdrop.characterise", "uvdrop.pins")
TEMPLATES = ("arc.sp", "arc_point.sp", "pins.sp", "pins_capacitance.sp", "pins_leakage.sp")
UNUSED_MODULE = """from uvdrop import spice


def receiver_deck(**fields):
    return spice.render("arc.sp", **fields)
"""


@pytest.fixture
def package(tmp_path, monkeypatch, fresh_code_digest):
    """A copy of the package sources, which spice finds through its __file__."""
    root = tmp_path / "uvdrop"
    shutil.copytree(PACKAGE, root, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(spice, "__file__", str(root / "spice.py"))
    return root


@pytest.fixture
def templates(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    shutil.copytree(spice.deck_folder(), folder, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(spice, "deck_folder", lambda: folder)
    return folder


def append(path, text):
    with open(path, "a") as handle:
        handle.write(text)
    spice.import_closure.cache_clear()
    spice.closure_digest.cache_clear()


def rendered(template):
    """A template rendered with each field filled by its own name."""
    text = (spice.deck_folder() / template).read_text()
    return spice.render(template, **{name: name for _, name, _, _ in string.Formatter().parse(text) if name})


def characterisation_keys(tmp_path):
    model = tmp_path / "model.sp"
    model.write_text("* model\n")
    return {
        (measurer, template): spice.Cache(tmp_path / "cache", measurer=measurer).key(rendered(template), [model])
        for measurer in CHARACTERISERS
        for template in TEMPLATES
    }


def test_closure_follows_every_form_of_import(tmp_path, monkeypatch, fresh_code_digest):
    sources = {
        "__init__.py": "VERSION = '1'\n",
        "top.py": "import os\nfrom . import alpha, decks, VERSION\nfrom .beta import name\nimport uvdrop.gamma\n\n\n"
        "def later():\n    from uvdrop.sub.inner import thing\n",
        "alpha.py": "from numpy import array\n",
        "beta.py": "",
        "gamma.py": "",
        "delta.py": "",
        "sub/__init__.py": "",
        "sub/inner.py": "from .. import delta\nfrom . import deeper\n",
        "sub/deeper.py": "",
        "unused.py": "from . import top\n",
        "decks/__init__.py": "",
        "sta/__init__.py": "",
    }
    root = tmp_path / "uvdrop"
    for name, text in sources.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    monkeypatch.setattr(spice, "__file__", str(root / "spice.py"))

    closure = [path.relative_to(root).as_posix() for path in spice.import_closure("uvdrop.top")]

    assert closure == [
        "__init__.py", "alpha.py", "beta.py", "delta.py", "gamma.py", "sub/__init__.py", "sub/deeper.py",
        "sub/inner.py", "top.py",
    ]


@pytest.mark.parametrize("edited", ["uvdrop/dcalc.py", "uvdrop/ecsm.py", "uvdrop/checks.py", "decks/dcalc.sp"])
def test_check_edit_keeps_characterisation_keys(package, templates, tmp_path, edited):
    before = characterisation_keys(tmp_path)
    append(tmp_path / edited, "\n* edited\n" if edited.endswith(".sp") else "\n# edited\n")
    assert characterisation_keys(tmp_path) == before


def test_added_module_keeps_characterisation_keys(package, tmp_path):
    before = characterisation_keys(tmp_path)
    (package / "receiver.py").write_text(UNUSED_MODULE)
    spice.import_closure.cache_clear()
    spice.closure_digest.cache_clear()
    assert characterisation_keys(tmp_path) == before


@pytest.mark.parametrize("module", ["function", "corners"])
def test_module_imported_through_another_changes_characterisation_keys(package, tmp_path, module):
    for measurer in CHARACTERISERS:
        measuring_file = package / f"{measurer.partition('.')[2]}.py"
        assert f"uvdrop.{module}" not in spice._imports(package, measurer, measuring_file)
        assert package / f"{module}.py" in spice.import_closure(measurer)
    before = characterisation_keys(tmp_path)

    append(package / f"{module}.py", "\n# edited\n")
    after = characterisation_keys(tmp_path)

    assert len(set(before.values())) == len(before)
    assert not set(before.values()) & set(after.values())


def test_template_edit_misses_only_its_decks(templates, tmp_path):
    before = characterisation_keys(tmp_path)
    append(templates / "arc_point.sp", "* edited\n")
    after = characterisation_keys(tmp_path)
    changed = [key for key in before if before[key] != after[key]]
    assert changed == [(measurer, "arc_point.sp") for measurer in CHARACTERISERS]


@pytest.mark.parametrize(
    "line, message",
    [
        ("from . import nowhere", r"uvdrop\.nowhere, imported by uvdrop\.results,"),
        ("from .nowhere import name", r"uvdrop\.nowhere, imported by uvdrop\.results,"),
        ("from uvdrop import nowhere", r"uvdrop\.nowhere, imported by uvdrop\.results,"),
        ("from uvdrop.nowhere import name", r"uvdrop\.nowhere, imported by uvdrop\.results,"),
        ("import uvdrop.nowhere", r"uvdrop\.nowhere, imported by uvdrop\.results,"),
        ("from .. import nowhere", r"results\.py: relative import of level 2 reaches above the package"),
    ],
)
def test_import_of_a_missing_module_fails(package, tmp_path, line, message):
    append(package / "results.py", f"\n\ndef broken():\n    {line}\n")
    with pytest.raises(UvdropError, match=message):
        spice.Cache(tmp_path / "cache", measurer="uvdrop.characterise")


@pytest.mark.parametrize("measurer", ["__main__", "nokit.measure", "uvdrop.nowhere"])
def test_measurer_outside_the_package_fails(tmp_path, fresh_code_digest, measurer):
    with pytest.raises(UvdropError, match=f"module {measurer}, named as a measuring module, is not in the package"):
        spice.Cache(tmp_path / "cache", measurer=measurer)


@pytest.mark.parametrize("edited, simulated", [("measure.py", True), ("dcalc.py", False)])
def test_measurement_source_edit_simulates_again(description, catalogue, package, tmp_path, edited, simulated):
    first_simulator = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="first")
    first = first_simulator.simulate([POINT])

    append(package / edited, "\n# edited\n")
    second = simulator(description, catalogue, "INVx1", "A-Y", tmp_path, name="second")
    again = second.simulate([POINT])

    assert again == first
    if simulated:
        assert second.points_cached == 0
        assert second.run.processes == first_simulator.run.processes
    else:
        assert second.points_cached == first_simulator.points_run
        assert second.run.processes == 0
