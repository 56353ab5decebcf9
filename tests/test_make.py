import json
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
from uvdrop.arcs import written_jobs
from uvdrop.corners import corner
from uvdrop.errors import UvdropError
from uvdrop.make import progress, write_jobs

CORNER = "tt_700mv_25c"
LIBRARY = f"build/sample/lib/R/{CORNER}/asap7sc7p5t_R_{CORNER}.lib"
POLLS = 1200
POLL_SECONDS = 0.05


# progress

def finished_arc(folder, arc, written_ns):
    path = folder / "build/arcs/R" / CORNER / "INVx1" / f"{arc}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"points": 49, "simulated_points": 98, "wall_seconds": 1.5}))
    os.utime(path, ns=(written_ns, written_ns))
    return path.relative_to(folder)


@pytest.mark.parametrize("order", [("A-Y", "B-Y"), ("B-Y", "A-Y")])
def test_jobs_that_end_together_print_different_numbers(tmp_path, monkeypatch, order):
    monkeypatch.chdir(tmp_path)
    start = 1_700_000_000_000_000_000
    earlier, later = order
    listing = tmp_path / "sample.txt"
    results = [finished_arc(tmp_path, arc, start + number) for number, arc in enumerate(order)]
    listing.write_text("\n".join(str(path) for path in results + [Path("build/arcs/R/tt_700mv_25c/INVx1/C-Y.json")]) + "\n")

    # both jobs print after both results are written
    assert progress(listing, "R", CORNER, "INVx1", earlier).startswith(f"job 1 of 3 done: INVx1 {earlier}")
    assert progress(listing, "R", CORNER, "INVx1", later).startswith(f"job 2 of 3 done: INVx1 {later}")


def test_results_written_in_the_same_nanosecond_take_the_order_of_their_paths(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    written = 1_700_000_000_000_000_000
    results = [finished_arc(tmp_path, arc, written) for arc in ("B-Y", "A-Y")]
    listing = tmp_path / "sample.txt"
    listing.write_text("\n".join(str(path) for path in results) + "\n")
    assert progress(listing, "R", CORNER, "INVx1", "A-Y").startswith("job 1 of 2 done")
    assert progress(listing, "R", CORNER, "INVx1", "B-Y").startswith("job 2 of 2 done")


def test_progress_without_its_job_list_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    finished_arc(tmp_path, "A-Y", 1_700_000_000_000_000_000)
    with pytest.raises(UvdropError, match="missing job list build/make/sample.txt"):
        progress("build/make/sample.txt", "R", CORNER, "INVx1", "A-Y")


# fragment rules

def test_every_fragment_rule_needs_the_reference_inverters_results_once(tmp_path, monkeypatch, sample_catalogue):
    monkeypatch.chdir(tmp_path)
    for name in ("INVx1", "XNOR2xp5"):
        netlist = Path("build/kit/R/cells") / f"{name}.sp"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text("N1 Y A VSS VSS nmos_rvt\nN2 Y A VDD VDD pmos_rvt\n")
    write_jobs(sample_catalogue, "R", ["INVx1", "XNOR2xp5"], [corner(CORNER)], "build/make/sample.mk", "build/sample/lib")
    rules = {
        target: needs.split()
        for target, _, needs in (line.partition(":") for line in Path("build/make/sample.mk").read_text().splitlines())
        if target.startswith("build/cells/")
    }

    folder = f"build/arcs/R/{CORNER}"
    reference = [f"{folder}/INVx1/A-Y.json", f"{folder}/INVx1/pins.json", f"{folder}/INVx1/chain.json"]
    jobs = [f"{folder}/XNOR2xp5/{job.name}.json" for job in written_jobs(sample_catalogue, CORNER, sample_catalogue.cell("XNOR2xp5"))]
    assert rules == {
        f"build/cells/R/{CORNER}/INVx1.lib": [*reference, "$(LIBERTY_SOURCES)"],
        f"build/cells/R/{CORNER}/XNOR2xp5.lib": [*jobs, f"{folder}/XNOR2xp5/pins.json", *reference, "$(LIBERTY_SOURCES)"],
    }

    # the chain step has a rule of its own, and its result is a job result of the set
    text = Path("build/make/sample.mk").read_text()
    assert f"{folder}/INVx1/chain.json: $(KIT_STAMP) $(CHARACTERISE_SOURCES)\n\t$(RUN) $(UVDROP) chain --flavour R --corner {CORNER}\n" in text
    assert f"{folder}/INVx1/chain.json" in next(line for line in text.splitlines() if line.startswith("JOB_RESULTS :="))

    # the listing that the progress lines, the budget and the reports read holds the arc results alone
    assert all(line.endswith(".json") and not line.endswith("/chain.json") for line in Path("build/make/sample.txt").read_text().split())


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
    library = subprocess.run(make_command("-j2", "lib"), cwd=tree, capture_output=True, text=True)
    gate.touch()
    first_out, first_err = first.communicate()
    second_out, second_err = second.communicate()

    # the whole library shares the sample's arc results, so it waits for the same lock
    assert library.returncode != 0, library.stdout + library.stderr
    (line,) = library.stderr.strip().splitlines()
    assert "another make is building in this clone" in line

    assert waiting, first_err
    assert second.returncode != 0, second_out + second_err
    lines = second_err.strip().splitlines()
    assert len(lines) == 1, second_err
    assert "another make is building in this clone" in lines[0]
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
