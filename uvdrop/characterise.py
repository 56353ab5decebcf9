from pathlib import Path

import numpy as np

from . import files, kit, spice
from .arcs import find_arc
from .errors import UnresolvedPoint, UvdropError
from .grid import Refinement
from .measure import ECSM_LEVELS, Thresholds, Unresolved, edge, read_waveform
from .results import is_number

RAMP_START_PS = 10.0
FIRST_TAIL_PS = 500.0
FIRST_STEP_PS = 0.25
STEPS_PER_EDGE = 10.0
MIN_STEP_PS = 0.05
MAX_STEP_PS = 2.0
RETRIES = 3
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def valid_point(value):
    """A cached point holds a finite number for delay, slew, stop and step and every ECSM time."""
    if not isinstance(value, dict):
        return False
    numbers = [value.get(name) for name in ("delay", "slew", "stop", "step")]
    ecsm = value.get("ecsm")
    if not isinstance(ecsm, list) or len(ecsm) != len(ECSM_LEVELS):
        return False
    return all(is_number(number) for number in numbers + ecsm)


class ArcSimulator:
    """Runs the points of one arc, both input edges, with windows scaled from known points."""

    def __init__(self, description, cell, arc, run, cache):
        self.description = description
        self.cell = cell
        self.arc = arc
        self.run = run
        self.cache = cache
        self.vdd = description["vdd"]
        self.thresholds = Thresholds.from_header(description["header"], f"header of {description['corner']}")
        self.known = {"rise": {}, "fall": {}}
        self.decks = {edge_name: self._deck(edge_name == "rise") for edge_name in ("rise", "fall")}
        entry = description["cells"][cell.name]
        self.files = [description["models"], description["osdi"], entry["netlist"]]
        self.points_run = 0
        self.points_cached = 0

    def _levels(self, input_rises):
        return (0.0, self.vdd) if input_rises else (self.vdd, 0.0)

    def _deck(self, input_rises):
        cell, arc, vdd = self.cell, self.arc, self.vdd
        entry = self.description["cells"][cell.name]
        start, end = self._levels(input_rises)
        side = [f"v{pin.lower()} {pin} 0 {vdd if value else 0}" for pin, value in arc.state]
        loads = [f"cload_{pin.lower()} {pin} 0 1f" for pin in cell.outputs]
        initial = cell.output_values(arc.inputs(0 if input_rises else 1))
        nodesets = [f".nodeset v({pin})={vdd if initial[pin] else 0}" for pin in cell.outputs]
        return spice.render(
            "arc.sp",
            cell=cell.full_name,
            arc=arc.name,
            input_edge="rising" if input_rises else "falling",
            corner=self.description["corner"],
            models=self.description["models"],
            netlist=str(Path(entry["netlist"]).resolve()),
            temp=spice.number(self.description["temp"]),
            options=spice.options(vdd),
            vdd=spice.number(vdd),
            related=arc.related,
            start=spice.number(start),
            end=spice.number(end),
            side_sources="\n".join(side) or "* no side inputs",
            ports=" ".join(cell.pins),
            full_name=cell.full_name,
            loads="\n".join(loads),
            nodesets="\n".join(nodesets),
            osdi=self.description["osdi"],
            points="{points}",
        )

    def input_timing(self, slew, input_rises):
        """Full ramp time and the time of the input's trip point, in ps."""
        ramp = self.thresholds.ramp(slew, input_rises)
        return ramp, RAMP_START_PS + ramp * self.thresholds.input_crossing(input_rises)

    def _point_block(self, input_rises, slew, load, stop, step, waveform):
        start, end = self._levels(input_rises)
        ramp, _ = self.input_timing(slew, input_rises)
        return spice.render(
            "arc_point.sp",
            start=spice.number(start),
            end=spice.number(end),
            ramp_start=spice.number(RAMP_START_PS, "p"),
            ramp_end=spice.number(RAMP_START_PS + ramp, "p"),
            load_alters="\n".join(f"alter cload_{pin.lower()} {spice.number(load, 'f')}" for pin in self.cell.outputs),
            step=spice.number(step, "p"),
            stop=spice.number(stop, "p"),
            waveform=waveform,
            output=self.arc.output,
        )

    def _estimate(self, output_edge, points):
        """Expected delay and slew from the points already run, or None before any.

        The estimate weights the four nearest known points by inverse distance in
        log slew and log load; it only sizes the window, which doubles on a miss.
        """
        known = self.known[output_edge]
        if len(known) < 4:
            return {point: None for point in points}
        keys = list(known)
        coordinates = np.log(np.array(keys))
        values = np.array([[known[key]["delay"], known[key]["slew"]] for key in keys])
        estimates = {}
        for point in points:
            distance = np.hypot(*(coordinates - np.log(point)).T)
            nearest = np.argsort(distance)[:4]
            if distance[nearest[0]] < 1e-12:
                guess = values[nearest[0]]
            else:
                weights = 1.0 / distance[nearest] ** 2
                guess = weights @ values[nearest] / weights.sum()
            estimates[point] = (float(guess[0]), float(guess[1]))
        return estimates

    def _window(self, slew, estimate):
        """Stop time and largest step in ps for one point."""
        ramp = slew / 0.8
        middle = RAMP_START_PS + ramp / 2
        if estimate is None:
            return middle + FIRST_TAIL_PS + ramp / 2, FIRST_STEP_PS
        delay, expected_slew = estimate
        tail = 1.5 * max(delay, 0.0) + 3 * max(expected_slew, 1.0) + 30.0
        stop = max(middle + tail, RAMP_START_PS + ramp + 20.0)
        step = min(max(min(ramp, expected_slew) / STEPS_PER_EDGE, MIN_STEP_PS), MAX_STEP_PS)
        return stop, step

    def simulate(self, points):
        """Both edges of every point: {(slew, load): {table: ps, 'ecsm_rise': [...], ...}}."""
        if len(self.known["rise"]) < 4 and len(points) > 4:
            # the extreme points first, so that every other window is scaled from them
            slews = [point[0] for point in points]
            loads = [point[1] for point in points]
            extremes = list(dict.fromkeys((slew, load) for slew in (min(slews), max(slews)) for load in (min(loads), max(loads))))
            first = self.simulate(extremes)
            rest = self.simulate([point for point in points if point not in first])
            return {**first, **rest}
        results = {point: {} for point in points}
        for input_rises in (True, False):
            output_rises = self.arc.output_rises(input_rises)
            output_edge = "rise" if output_rises else "fall"
            estimates = self._estimate(output_edge, points)
            windows = {point: self._window(point[0], estimates[point]) for point in points}
            pending = list(points)
            reasons = {}
            for attempt in range(RETRIES + 1):
                measured = self._run_batch(input_rises, output_rises, pending, windows)
                still = []
                for point in pending:
                    outcome = measured[point]
                    if isinstance(outcome, str):
                        reasons[point] = outcome
                        still.append(point)
                        stop, step = windows[point]
                        middle = RAMP_START_PS + point[0] / 0.8 / 2
                        windows[point] = (middle + 2 * (stop - middle), step)
                    else:
                        self.known[output_edge][point] = outcome
                        results[point][output_edge] = outcome
                pending = still
                if not pending:
                    break
            if pending:
                point = pending[0]
                raise UnresolvedPoint(
                    f"{self.cell.name} arc {self.arc.name} at {self.description['corner']}: point slew "
                    f"{point[0]:g} ps, load {point[1]:g} fF, input {'rising' if input_rises else 'falling'} "
                    f"did not resolve after {RETRIES} doublings of the window: {reasons[point]}"
                )
        tables = {}
        for point, edges in results.items():
            rise, fall = edges["rise"], edges["fall"]
            tables[point] = {
                "cell_rise": rise["delay"],
                "rise_transition": rise["slew"],
                "cell_fall": fall["delay"],
                "fall_transition": fall["slew"],
                "ecsm_rise": rise["ecsm"],
                "ecsm_fall": fall["ecsm"],
            }
        return tables

    def _run_batch(self, input_rises, output_rises, points, windows):
        header = self.decks["rise" if input_rises else "fall"]
        outcomes = {}
        blocks = []
        for point in points:
            stop, step = windows[point]
            canonical = self._point_block(input_rises, point[0], point[1], stop, step, "waveform")
            key = self.cache.key(header.replace("{points}", canonical), self.files)
            cached = self.cache.get(key, valid=valid_point)
            if cached is not None:
                self.points_cached += 1
                outcomes[point] = cached
                continue
            waveform = f"p{len(blocks)}.txt"
            blocks.append((point, key, waveform, self._point_block(input_rises, point[0], point[1], stop, step, waveform)))
        if not blocks:
            return outcomes
        for _, _, waveform, _ in blocks:
            self.run.path(waveform).unlink(missing_ok=True)
        deck = header.replace("{points}", "\n".join(block for _, _, _, block in blocks))
        returncode, _, output = self.run.simulate(deck, "input_rise" if input_rises else "input_fall")
        self.points_run += len(blocks)
        for point, key, waveform, _ in blocks:
            try:
                if not self.run.path(waveform).exists():
                    said = " / ".join(spice.causes(output)) or "no error line"
                    raise Unresolved(f"no waveform written (ngspice exit {returncode}: {said}; see {self.run.folder})")
                time, voltage = read_waveform(self.run.path(waveform))
                _, trip = self.input_timing(point[0], input_rises)
                found = edge(time, voltage, self.vdd, output_rises, trip * 1e-12, self.thresholds)
                result = {
                    "delay": found["delay"] * 1e12,
                    "slew": found["slew"] * 1e12,
                    "ecsm": [value * 1e12 for value in found["ecsm"]],
                    "stop": windows[point][0],
                    "step": windows[point][1],
                }
                self.cache.put(key, result)
                outcomes[point] = result
            except Unresolved as problem:
                outcomes[point] = str(problem)
            self.run.path(waveform).unlink(missing_ok=True)
        return outcomes


def characterise_arc(
    catalogue,
    flavour,
    corner_name,
    cell_name,
    arc_name,
    out_root="build/arcs",
    kit_root="build/kit",
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
):
    description, cell = kit.corner_cell(catalogue, flavour, corner_name, cell_name, kit_root)
    arc = find_arc(cell, arc_name)
    index = description["cells"][cell.name]["index"][arc.output]

    started_wall = spice.wall_clock()
    run = spice.Run(f"{flavour}-{corner_name}-{cell.name}-{arc.name}", run_root)
    cache = spice.Cache(cache_root)
    simulator = ArcSimulator(description, cell, arc, run, cache)
    refinement = Refinement(index["slew"], index["load"], simulator.simulate, TABLES)
    try:
        refinement.run()
    except UnresolvedPoint:
        raise
    except UvdropError as error:
        raise UvdropError(f"{cell.name} arc {arc.name} at {corner_name}: {error}") from None

    data = {
        "cell": cell.name,
        "full_name": cell.full_name,
        "arc": arc.name,
        "corner": corner_name,
        "flavour": flavour,
        "related": arc.related,
        "output": arc.output,
        "state": [[pin, value] for pin, value in arc.state],
        "sense": arc.sense,
        "when": arc.when,
        "sdf_cond": arc.sdf_cond,
        "index_1": refinement.slews,
        "index_2": refinement.loads,
        "tables": {name: refinement.table(name) for name in TABLES},
        "ecsm": {name: refinement.table(name) for name in ("ecsm_rise", "ecsm_fall")},
        "residuals": {
            name: {
                "worst_ps": max((abs(entry["error"]) for entry in entries), default=0.0),
                "worst_pct": max((abs(100 * entry["error"] / entry["simulated"]) for entry in entries if entry["simulated"]), default=0.0),
                "centres": len(entries),
            }
            for name, entries in refinement.residuals.items()
        },
        "passes": refinement.passes,
        "points": len(refinement.values),
        "simulated_points": simulator.points_run,
        "cached_points": simulator.points_cached,
        "ngspice_processes": run.processes,
        "cpu_seconds": spice.process_seconds(),
        "ngspice_cpu_seconds": run.ngspice_seconds,
        "wall_seconds": spice.wall_clock() - started_wall,
    }
    path = Path(out_root) / flavour / corner_name / cell.name / f"{arc.name}.json"
    files.write_json(path, data)
    run.clean()
    return path, data
