import os
import re
import shlex
import subprocess
from pathlib import Path

from . import files, spice
from .checks import script_path, section_head
from .errors import UvdropError
from .library import cell_text
from .make import library_path
from .results import is_number

OUT_ROOT = Path("build/checks/map")
MAP_SCRIPT = "map.ys"
PROVE_SCRIPT = "prove.ys"
STAT = "stat.json"
MODULE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LIBRARY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.MULTILINE)
CELL_AREA = re.compile(r"^\s*area\s*:\s*([^;\s]+)\s*;", re.MULTILINE)
WARNING = re.compile(r"\bwarnings?\b", re.IGNORECASE)
ERROR = re.compile(r"^\s*(ERROR|ABC: Error)\b")
PROVEN = "SAT proof finished - no model found: SUCCESS!"
DISPROVEN = "SAT proof finished - model found: FAIL!"
EQUIVALENCE = {True: "proven equivalent", False: "not proven equivalent", None: "not proven, the proof not run"}
# stat prints the area with six decimals
AREA_DIGITS = 6


def script(name):
    return script_path(name, "Yosys")


def render(name, folder, **fields):
    """The script template with its fields filled in, written to folder, and its path."""
    path = Path(folder) / name
    files.write_atomic(path, files.read_text(script(name), "Yosys script").format(**fields))
    return path


def within(path, folder):
    """A file's name where it lies in folder, else its absolute path, so that a script kept with its
    outputs runs again from its own folder."""
    path = Path(path).resolve()
    return path.name if path.parent == Path(folder).resolve() else str(path)


def run_yosys(script_file, folder):
    """Yosys's command line and log of one script, run in folder. A crash or a non-zero exit fails.

    Yosys 0.69 keeps ABC's reading of a library under TMPDIR, keyed by the library's path and checked
    against its modification time in whole seconds, so a library written again at the same path within a
    second could be mapped with the old cells. Each run therefore gets a TMPDIR of its own.
    """
    folder = Path(folder).resolve()
    name = Path(script_file).name
    log = folder / Path(name).with_suffix(".log")
    temporary = folder / "tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    command = ["yosys", "-q", "-l", log.name, "-s", name]
    try:
        result = subprocess.run(
            command,
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            env={**os.environ, "TMPDIR": str(temporary)},
        )
    except FileNotFoundError:
        raise UvdropError("Yosys (yosys) is not on PATH") from None
    said = log.read_text() if log.is_file() else ""
    if result.returncode < 0:
        raise UvdropError(f"Yosys crashed with signal {-result.returncode}; see {log}")
    if result.returncode:
        found = next((line.strip() for line in (said + result.stdout).splitlines() if ERROR.match(line)), "no error line")
        raise UvdropError(f"Yosys exited with {result.returncode} ({found}); see {log}")
    return shlex.join(command), said, log


def warnings(text):
    return [line.strip() for line in text.splitlines() if WARNING.search(line)]


def library_cells(text):
    return LIBRARY_CELL.findall(text)


def cell_area(text, name, path):
    """The area of a cell of the library, or None where it gives none."""
    found = CELL_AREA.search(cell_text(text, name, path))
    try:
        return float(found.group(1)) if found else None
    except ValueError:
        return None


def read_stat(path, top):
    """The area and the cell counts of the top module in stat's JSON."""
    data = files.read_json(path, "stat report")
    try:
        module = data["modules"][f"\\{top}"]
        area, counts = module["area"], module["num_cells_by_type"]
    except (KeyError, TypeError):
        raise UvdropError(f"stat report {path} gives no area and cell counts of {top}") from None
    if not is_number(area) or area <= 0:
        raise UvdropError(f"stat report {path} gives the area of {top} as {area!r}")
    if not isinstance(counts, dict) or not counts or not all(isinstance(count, int) and count > 0 for count in counts.values()):
        raise UvdropError(f"stat report {path} gives the cells of {top} as {counts!r}")
    return float(area), dict(sorted(counts.items()))


def proof(text, log):
    """Whether sat proved the miter, from its log. A log with neither verdict fails."""
    if PROVEN in text and DISPROVEN not in text:
        return True
    if DISPROVEN in text:
        return False
    raise UvdropError(f"Yosys's sat gave no verdict on the equivalence; see {log}")


def outside(counts, library_text):
    known = set(library_cells(library_text))
    return [name for name in counts if name not in known]


def judge(counts, area, library_text, library, proven, warned):
    """The plain line of each failure of a mapping; none when it passes. proven is None where the proof
    was not run."""
    problems = []
    if warned:
        problems.append(f"Yosys warned {len(warned)} times, first '{warned[0]}'")
    foreign = outside(counts, library_text)
    if foreign:
        problems.append(f"mapped cells outside the library: {', '.join(foreign)}")
    areas = {name: cell_area(library_text, name, library) for name in counts if name not in foreign}
    missing = [name for name, value in areas.items() if value is None]
    if missing:
        problems.append(f"cells without an area in the library: {', '.join(missing)}")
    elif not foreign:
        summed = sum(areas[name] * count for name, count in counts.items())
        if abs(summed - area) > 10 ** -AREA_DIGITS:
            problems.append(f"stat gives an area of {area:g} where the library's cells sum to {summed:g}")
    if proven is False:
        problems.append("the mapped netlist is not proven equivalent to the RTL")
    return problems


def prove(design, top, library, netlist, folder):
    """Yosys's sat on the miter of the RTL and a netlist of library cells, run in folder: its command,
    whether it proved the equivalence, its warning lines and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = render(PROVE_SCRIPT, folder, top=top, design=Path(design).resolve(), library=Path(library).resolve(),
                  netlist=within(netlist, folder))
    command, said, log = run_yosys(path, folder)
    return command, proof(said, log), warnings(said), log


def check_corner(flavour, corner, design, library_root="build/lib", out_root=OUT_ROOT, run_root=spice.RUN_ROOT):
    """Map the RTL onto the corner's library and prove the netlist against it; write and return the result.

    The scripts, their logs, stat's report and the netlist are kept together in OUT/CORNER/, where each
    command runs again as it is recorded.
    """
    library = Path(library_path(library_root, flavour, corner))
    library_text = files.read_text(library, "library")
    files.read_text(design, "design")
    top = Path(design).stem
    if not MODULE_NAME.fullmatch(top):
        raise UvdropError(f"design file name {design} does not give a Verilog module name")

    run = spice.Run(f"{flavour}-{corner}-map", run_root)
    stat = run.folder / STAT
    written = run.folder / f"{top}.v"
    path = render(MAP_SCRIPT, run.folder, top=top, library=library.resolve(), design=Path(design).resolve(),
                  stat=stat.name, netlist=written.name)
    command, said, log = run_yosys(path, run.folder)
    if not written.is_file():
        raise UvdropError(f"Yosys wrote no netlist {written}; see {log}")
    area, counts = read_stat(stat, top)

    # sat stops on a register, so a netlist with cells outside the library is not proven and fails on them
    proof_command, proven, proof_log, warned, kept = None, None, None, warnings(said), [path, log, stat, written]
    if not outside(counts, library_text):
        proof_command, proven, proof_warnings, proof_log = prove(design, top, library, written, run.folder)
        warned += proof_warnings
        kept += [run.folder / PROVE_SCRIPT, proof_log]
    problems = judge(counts, area, library_text, library, proven, warned)

    out = Path(out_root) / f"{corner}.json"
    folder = Path(out_root) / corner
    data = {
        "check": "map",
        "corner": corner,
        "flavour": flavour,
        "library": str(library),
        "design": str(design),
        "top": top,
        "folder": str(folder),
        "netlist": str(folder / written.name),
        "area": area,
        "cells": counts,
        "proven": proven,
        "warnings": warned,
        "problems": problems,
        "passed": not problems,
        "command": command,
        "log": str(folder / log.name),
        "proof_command": proof_command,
        "proof_log": str(folder / proof_log.name) if proof_log else None,
    }
    for source in kept:
        files.write_atomic(folder / source.name, source.read_text())
    files.write_json(out, data)
    run.clean()
    return out, data


def failures(data):
    return "; ".join(data["problems"])


def describe(out, data):
    verdict = "pass" if data["passed"] else f"FAIL ({failures(data)})"
    cells = ", ".join(f"{count} {name}" for name, count in data["cells"].items())
    return (
        f"mapping of {data['top']} at {data['corner']}: {verdict}, area {data['area']:g} from {cells}, "
        f"{EQUIVALENCE[data['proven']]}; {out}"
    )


def section(results, command, heading="Mapping onto the library"):
    """A report section over the results of several corners, as (corner, data) pairs in corner order."""
    lines = section_head(command, heading) + [
        "`uvdrop check map` maps the RTL onto each corner's library with Yosys's `abc -liberty`, takes the area",
        "from `stat -liberty` and proves the mapped netlist equivalent to the RTL with `sat` on their miter. A",
        "mapping fails on a Yosys warning, a cell outside the library and an equivalence that is not proven.",
        "",
        "| Corner | Design | Area | Cells | Equivalence | Result |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for corner, data in results:
        cells = ", ".join(f"{count} {name}" for name, count in data["cells"].items())
        lines.append(
            f"| {corner} | {data['top']} | {data['area']:g} | {cells} | {EQUIVALENCE[data['proven']]} | "
            f"{'pass' if data['passed'] else failures(data)} |"
        )
    return lines
