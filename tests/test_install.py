import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import ROOT
from uvdrop import spice

LEAKAGE_FIELDS = {"source_alters": "* no alters", "name": "leak0", "vdd": "0.7", "leakage_abstol": "1e-14", "abstol": "1e-09"}
PROBE = """
import json, sys
from uvdrop import spice
print(json.dumps({
    "module": spice.__file__,
    "deck": spice.render("pins_leakage.sp", **json.loads(sys.argv[1])),
    "digest": spice.closure_digest("uvdrop.characterise"),
}))
"""


def probe(site, folder):
    """Render a deck and digest the characteriser's code with the installed copy, outside the repository."""
    result = subprocess.run(
        [sys.executable, "-c", PROBE, json.dumps(LEAKAGE_FIELDS)],
        cwd=folder,
        env={**os.environ, "PYTHONPATH": str(site)},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_installed_copy_renders_decks_from_its_own_templates(tmp_path, fresh_code_digest):
    # Build from a copy, because setuptools builds in the source tree and would write into build/.
    # pip fetches the build backend that pyproject.toml names, as the editable install does.
    source = tmp_path / "source"
    for name in ("uvdrop", "decks", "sta"):
        shutil.copytree(ROOT / name, source / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", source)
    site = tmp_path / "site"
    install = subprocess.run(
        [sys.executable, "-m", "pip", "install", "--quiet", "--no-deps", "--target", str(site), str(source)],
        cwd=tmp_path,
        capture_output=True,
        text=True,
    )
    assert install.returncode == 0, install.stdout + install.stderr
    work = tmp_path / "work"
    work.mkdir()

    installed = probe(site, work)
    assert Path(installed["module"]).is_relative_to(site)
    assert installed["deck"] == spice.render("pins_leakage.sp", **LEAKAGE_FIELDS)
    assert installed["digest"] == spice.closure_digest("uvdrop.characterise")
    assert (site / "uvdrop" / "sta" / "dcalc.tcl").read_text() == (ROOT / "sta" / "dcalc.tcl").read_text()

    with open(site / "uvdrop" / "decks" / "pins_leakage.sp", "a") as handle:
        handle.write("* installed copy\n")
    changed = probe(site, work)
    # a template reaches the cache key through its rendered decks alone
    assert changed["deck"].endswith("* installed copy\n")
    assert changed["digest"] == installed["digest"]
    assert not list(work.iterdir())
