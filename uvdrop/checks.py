import os
import re
import subprocess
from functools import lru_cache
from importlib import resources
from pathlib import Path

from . import spice
from .errors import UvdropError
from .measure import Thresholds
from .pins import ROUTES as PINS_ROUTES

RETRIES = 3
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small|operating point could not be simulated", re.IGNORECASE)


# The deck runs first with KLU and the nodesets of every output, and on a transient or operating point that
# stops it runs again on the routes of the pins step. KLU stopped on a timestep too small at the ramp's first
# corner for XNOR2xp5 B-Y-nA into itself at ff_770mv_0c, driver input falling at 280 ps, and the sparse solver
# ran it; at the four decks of the step study the two solvers agreed within 0.0001 ps. FAx1 CI-SN-A_B into
# itself at tt_665mv_25c, driver input falling at 10 ps, found no operating point with either solver while the
# nodesets were set, and at ff_735mv_0c one FAx1 instance of the dcalc netlist needed the sparse solver.
ROUTES = ({"klu": True, "nodesets": True}, *(route for route in PINS_ROUTES if route != {"klu": True, "nodesets": True}))


SCRIPT_PACKAGE = "uvdrop.sta"


@lru_cache(maxsize=None)
def script_path(name, kind="OpenSTA"):
    """An installed script of sta/, which holds the OpenSTA and Yosys scripts."""
    try:
        path = Path(str(resources.files(SCRIPT_PACKAGE))) / name
    except ModuleNotFoundError:
        raise UvdropError(f"the {kind} scripts ({SCRIPT_PACKAGE}) are not installed with uvdrop; run 'make venv'") from None
    if not path.is_file():
        raise UvdropError(f"missing {kind} script {path}")
    return path


def opensta(settings, folder, script, variable):
    """OpenSTA's return code and output of a script with the given settings, whose file the environment
    variable names, run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settings.tcl").write_text(settings)
    environment = {**os.environ, variable: str((folder / "settings.tcl").resolve())}
    try:
        result = subprocess.run(
            ["sta", "-no_init", "-no_splash", "-exit", str(script)],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            env=environment,
        )
    except FileNotFoundError:
        raise UvdropError("OpenSTA (sta) is not on PATH") from None
    (folder / "sta.out").write_text(result.stdout)
    return result.returncode, result.stdout


SAVES_PER_LINE = 8


def save_lines(vectors):
    """The .save card of a deck's vectors, with its continuation lines."""
    return [
        (".save " if first == 0 else "+ ") + " ".join(vectors[first : first + SAVES_PER_LINE])
        for first in range(0, len(vectors), SAVES_PER_LINE)
    ]


def route_deck(deck, route, vdd):
    """The deck as rendered, with KLU or the sparse solver and with or without its nodesets."""
    if not route["klu"]:
        deck = deck.replace(f".option {spice.options(vdd)}\n", f".option {spice.options(vdd, klu=False)}\n")
    if not route["nodesets"]:
        deck = "".join(line for line in deck.splitlines(keepends=True) if not line.startswith(".nodeset"))
    return deck


class MeasureFailed(Exception):
    """A run whose measures did not resolve within its window."""


class Aborted(UvdropError):
    """An ngspice transient that stopped short, such as on a timestep too small."""


class CheckSimulator:
    """Fresh runs of a check's own decks, one ngspice process a deck, with the cache and a doubling window."""

    def __init__(self, description, cells, run, cache):
        self.description = description
        self.run = run
        self.cache = cache
        self.vdd = description["vdd"]
        self.thresholds = Thresholds.from_header(description["header"], f"header of {description['corner']}")
        netlists = list(dict.fromkeys(description["cells"][cell.name]["netlist"] for cell in cells))
        self.netlists = [str(Path(netlist).resolve()) for netlist in netlists]
        self.files = [description["models"], description["osdi"], *netlists]
        self.runs = 0
        self.cached = 0

    def simulate(self, deck, where, tolerated=None):
        """The output of one ngspice run of deck. An error line that tolerated does not match, or an aborted
        transient, fails the check."""
        returncode, errors, output = self.run.simulate(deck, f"point{self.runs + 1}")
        self.runs += 1
        other = [line for line in errors if tolerated is None or not tolerated.match(line)]
        if returncode or other or ABORTED.search(output):
            said = " / ".join(spice.causes(output)) or f"exit {returncode}"
            kind = Aborted if ABORTED.search(output) else UvdropError
            raise kind(f"{where}: ngspice run failed ({said}); see {self.run.current}")
        return output

    def along_routes(self, deck, where):
        """Run the deck along the solver routes until one finishes, and give that route's number."""
        for number, route in enumerate(ROUTES):
            try:
                self.simulate(route_deck(deck, route, self.vdd), where)
                return number
            except Aborted:
                if number == len(ROUTES) - 1:
                    raise

    def resolve(self, render, measure, stop, trip, valid, where):
        """The cached or measured result of the deck that render(stop) writes.

        measure(deck, stop) raises MeasureFailed when the window was too short, and the window past the
        trip point is then doubled, at most RETRIES times.
        """
        problem = None
        for _ in range(RETRIES + 1):
            deck = render(stop)
            key = self.cache.key(deck, self.files)
            cached = self.cache.get(key, valid=valid)
            if cached is not None:
                self.cached += 1
                return cached
            try:
                result = measure(deck, stop)
            except MeasureFailed as failed:
                problem = failed
                stop = trip + 2 * (stop - trip)
                continue
            self.cache.put(key, result)
            return result
        raise UvdropError(f"{where}: did not resolve after {RETRIES} doublings of the window: {problem}; see {self.run.folder}")


def section_head(command, heading):
    """The first lines of a report section: the command that wrote it and its heading."""
    return [f"<!-- Generated by `{command}`; do not edit. -->", "", f"## {heading}", ""]
