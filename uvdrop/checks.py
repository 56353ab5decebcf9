import re
from pathlib import Path

from . import spice
from .errors import UvdropError
from .measure import Thresholds

RETRIES = 3
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small|operating point could not be simulated", re.IGNORECASE)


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
