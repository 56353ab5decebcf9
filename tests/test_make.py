import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT
from uvdrop import spice

CORNER = "tt_700mv_25c"
LIBRARY = f"build/sample/lib/R/{CORNER}/asap7sc7p5t_R_{CORNER}.lib"
POLLS = 1200
POLL_SECONDS = 0.05


# two builds in one clone

def copy_of_the_repository(folder):
    for name in ("uvdrop", "decks"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "cells.toml", "pyproject.toml"):
        shutil.copy(ROOT / name, folder)
    # older than the venv's stamp, or make would install the copy into the test's own venv
    os.utime(folder / "pyproject.toml", (0, 0))
    return folder


def make_command(*goals):
    """make with the test's venv, the copy's own package and a set of one arc job and one pins job."""
    venv = Path(sys.prefix)
    assert (venv / "stamp").is_file(), f"{venv} was not made by 'make venv'"
    return [
        "make",
        "--no-print-directory",
        *goals,
        f"VENV={venv}",
        f"UVDROP={sys.executable} -m uvdrop.cli",
        "SAMPLE_CELLS=INVx1",
        f"SAMPLE_CORNERS={CORNER}",
    ]


def poll(condition):
    for _ in range(POLLS):
        if condition():
            return True
        time.sleep(POLL_SECONDS)
    return False


@pytest.mark.ngspice
def test_second_make_of_a_set_stops_and_the_first_build_is_intact(tmp_path):
    tree = copy_of_the_repository(tmp_path / "clone")
    warm = subprocess.run(make_command("-j2", "sample"), cwd=tree, capture_output=True, text=True)
    assert warm.returncode == 0, warm.stdout + warm.stderr
    assert "pip install" not in warm.stdout
    expected = (tree / LIBRARY).read_bytes()
    for name in ("arcs", "cells", "sample"):
        shutil.rmtree(tree / "build" / name)

    # the first build waits at its first job until the second has tried
    gate = tmp_path / "gate"
    environment = {**os.environ, "GATE": str(gate)}
    held = make_command("-j2", "sample") + [f"RUN=sh {CASES / 'gate.sh'}"]
    first = subprocess.Popen(held, cwd=tree, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    waiting = poll(lambda: Path(f"{gate}.waiting").exists())
    second = subprocess.Popen(held, cwd=tree, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    poll(lambda: second.poll() is not None)
    gate.touch()
    first_out, first_err = first.communicate()
    second_out, second_err = second.communicate()

    assert waiting, first_err
    assert second.returncode != 0, second_out + second_err
    lines = second_err.strip().splitlines()
    assert len(lines) == 1, second_err
    assert "the sample set is being built by another make in this clone" in lines[0]
    assert second_out == ""

    assert first.returncode == 0, first_out + first_err
    assert "Traceback" not in first_err
    assert (tree / LIBRARY).read_bytes() == expected
    assert [str(cell.args[0]) for cell in parse_liberty((tree / LIBRARY).read_text()).get_groups("cell")] == [
        "INVx1_ASAP7_75t_R"
    ]


def test_clean_run_leaves_the_folders_of_running_jobs(tmp_path):
    tree = copy_of_the_repository(tmp_path / "clone")
    live = spice.Run(f"R-{CORNER}-INVx1-A-Y", tree / "build" / "run")
    stale = tree / "build" / "run" / f"R-{CORNER}-INVx1-A-Y"
    stale.mkdir()

    result = subprocess.run(make_command("clean-run"), cwd=tree, capture_output=True, text=True)

    assert result.returncode == 0, result.stdout + result.stderr
    assert "pip install" not in result.stdout
    assert "removed 1 run folders under build/run, kept 1 that running jobs hold" in result.stdout
    assert live.folder.is_dir() and not stale.exists()
    live.clean()
