from pathlib import Path

import numpy as np

from . import files, kit, spice
from .arcs import EDGE_TABLES, EDGE_WAVEFORMS, RECEIVER_TABLES, find_job
from .errors import UnresolvedPoint, UvdropError
from .grid import Refinement
from .measure import ECSM_LEVELS, Thresholds, Unresolved, edge, read_waveform, receiver_capacitances
from .results import is_number

RAMP_START_PS = 10.0
RETRIES = 3
WORST = "worst"

# A point with no estimate is probed with about PROBE_STEPS steps, which only sizes its real run.
PROBE_TAIL_PS = 500.0
PROBE_STEPS = 200.0

# The largest step is sqrt(max(0.2 ps, 0.2% of the smaller of delay and slew) * slew / 4). The step
# study tried the divisors 8, 4 and 2, and 2 missed its bound.
STEP_BOUND_PS = 0.2
STEP_BOUND_FRACTION = 0.002
STEP_ERROR_FACTOR = 4.0
ESTIMATE_MARGIN = 0.8
MIN_STEP_PS = 0.05
MAX_STEP_PS = 50.0

# window past the input's trip point
TAIL_DELAY = 1.2
TAIL_SLEW = 2.0
TAIL_PS = 20.0


def valid_point(value, receiving=True):
    """A cached point holds a finite number for delay, slew, stop and step, every ECSM time and, for an
    arc from an input pin, both receiver capacitances of its input edge."""
    if not isinstance(value, dict):
        return False
    numbers = [value.get(name) for name in ("delay", "slew", "stop", "step")]
    ecsm = value.get("ecsm")
    if not isinstance(ecsm, list) or len(ecsm) != len(ECSM_LEVELS):
        return False
    receiver = value.get("receiver")
    if not isinstance(receiver, dict) or (tuple(receiver) not in RECEIVER_TABLES.values() if receiving else receiver):
        return False
    return all(is_number(number) for number in numbers + ecsm + list(receiver.values()))


def point_tables(edges):
    """The table entries, ECSM waveforms and receiver capacitances of one point, from each of its measured
    output edges."""
    entries = {}
    for output_edge, outcome in edges.items():
        delay_table, slew_table = EDGE_TABLES[output_edge]
        entries[delay_table] = outcome["delay"]
        entries[slew_table] = outcome["slew"]
        entries[EDGE_WAVEFORMS[output_edge]] = outcome["ecsm"]
        entries.update(outcome["receiver"])
    return entries


class ArcSimulator:
    """Runs the points of one arc, both input edges, with windows and steps sized from known points.

    The largest step of a point follows from its expected delay and slew. Each measured point is checked
    against the step that its own delay and slew give, and runs again at that step when it ran coarser,
    so the accuracy does not rest on the estimate. The policy's numbers are class attributes, which the
    step study varies.
    """

    probe_tail_ps = PROBE_TAIL_PS
    probe_steps = PROBE_STEPS
    step_bound_ps = STEP_BOUND_PS
    step_bound_fraction = STEP_BOUND_FRACTION
    step_error_factor = STEP_ERROR_FACTOR
    estimate_margin = ESTIMATE_MARGIN
    min_step_ps = MIN_STEP_PS
    max_step_ps = MAX_STEP_PS
    tail_delay = TAIL_DELAY
    tail_slew = TAIL_SLEW
    tail_ps = TAIL_PS

    def __init__(self, description, cell, arc, run, cache):
        self.description = description
        self.cell = cell
        self.arc = arc
        self.run = run
        self.cache = cache
        self.vdd = description["vdd"]
        self.thresholds = Thresholds.from_header(description["header"], f"header of {description['corner']}")
        self.known = {"rise": {}, "fall": {}}
        self.decks = {"rise" if input_rises else "fall": self._deck(input_rises) for input_rises in arc.input_edges}
        entry = description["cells"][cell.name]
        self.files = [description["models"], description["osdi"], entry["netlist"]]
        self.points_run = 0
        self.points_cached = 0
        self.step_reruns = 0
        self.window_reruns = 0

    def _levels(self, input_rises):
        return (0.0, self.vdd) if input_rises else (self.vdd, 0.0)

    def _deck(self, input_rises):
        cell, arc, vdd = self.cell, self.arc, self.vdd
        entry = self.description["cells"][cell.name]
        start, end = self._levels(input_rises)
        side = [f"v{pin.lower()} {pin} 0 {vdd if value else 0}" for pin, value in arc.state]
        loads = [f"cload_{pin.lower()} {pin} 0 1f" for pin in cell.outputs]
        initial = cell.output_values(arc.inputs(0 if input_rises else 1))
        nodesets = [f".nodeset v({pin})={vdd if initial[pin] else 0}" for pin in cell.outputs if pin != arc.related]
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

    def output_load(self, pin, load):
        """The load on an output at a point of the given load: every output takes the table's load."""
        return load

    def _point_block(self, input_rises, slew, load, stop, step, waveform, current):
        start, end = self._levels(input_rises)
        ramp, _ = self.input_timing(slew, input_rises)
        return spice.render(
            "arc_point.sp",
            start=spice.number(start),
            end=spice.number(end),
            ramp_start=spice.number(RAMP_START_PS, "p"),
            ramp_end=spice.number(RAMP_START_PS + ramp, "p"),
            load_alters="\n".join(
                f"alter cload_{pin.lower()} {spice.number(self.output_load(pin, load), 'f')}" for pin in self.cell.outputs
            ),
            step=spice.number(step, "p"),
            stop=spice.number(stop, "p"),
            waveform=waveform,
            current=current,
            output=self.arc.output,
        )

    @staticmethod
    def _interpolate(x, x0, x1, v0, v1):
        u = (x - x0) / (x1 - x0)
        return tuple((1 - u) * a + u * b for a, b in zip(v0, v1))

    def _estimate_one(self, known, point):
        """Expected (delay, slew) of one point from its nearest simulated neighbours, or None before any.

        The candidates interpolate along the point's slew row, along its load column and in the smallest
        known rectangle around it. The one spanning the shortest distance in log slew or log load is taken,
        the row first on a tie. A point that no known points bracket takes inverse-distance weights of the
        four nearest.
        """
        if not known:
            return None
        if point in known:
            return (known[point]["delay"], known[point]["slew"])
        slew, load = point

        def value(key):
            return (known[key]["delay"], known[key]["slew"])

        def bracket(values, x):
            below = [v for v in values if v < x]
            above = [v for v in values if v > x]
            return (max(below), min(above)) if below and above else None

        candidates = []
        row = bracket([key[1] for key in known if key[0] == slew], load)
        if row:
            guess = self._interpolate(load, *row, value((slew, row[0])), value((slew, row[1])))
            candidates.append((np.log(row[1] / row[0]), 0, guess))
        column = bracket([key[0] for key in known if key[1] == load], slew)
        if column:
            guess = self._interpolate(slew, *column, value((column[0], load)), value((column[1], load)))
            candidates.append((np.log(column[1] / column[0]), 1, guess))
        slews = bracket({key[0] for key in known}, slew)
        loads = bracket({key[1] for key in known}, load)
        if slews and loads and all((s, l) in known for s in slews for l in loads):
            low = self._interpolate(load, *loads, value((slews[0], loads[0])), value((slews[0], loads[1])))
            high = self._interpolate(load, *loads, value((slews[1], loads[0])), value((slews[1], loads[1])))
            guess = self._interpolate(slew, *slews, low, high)
            candidates.append((max(np.log(slews[1] / slews[0]), np.log(loads[1] / loads[0])), 2, guess))
        if candidates:
            return tuple(float(v) for v in min(candidates, key=lambda candidate: candidate[:2])[2])

        keys = list(known)
        coordinates = np.log(np.array(keys))
        values = np.array([value(key) for key in keys])
        distance = np.hypot(*(coordinates - np.log(point)).T)
        nearest = np.argsort(distance)[:4]
        weights = 1.0 / distance[nearest] ** 2
        guess = weights @ values[nearest] / weights.sum()
        return (float(guess[0]), float(guess[1]))

    def _estimate(self, output_edge, points):
        known = self.known[output_edge]
        return {point: self._estimate_one(known, point) for point in points}

    def _rule_step(self, ramp, delay, output_slew):
        """The largest step in ps for an output edge of this delay and slew, after a ramp of this length."""
        output_slew = max(output_slew, 0.0)
        allowed = max(self.step_bound_ps, self.step_bound_fraction * min(abs(delay), output_slew))
        step = np.sqrt(allowed * output_slew / self.step_error_factor)
        return float(min(max(step, self.min_step_ps), self.max_step_ps))

    def _stop(self, slew, input_rises, delay, output_slew):
        ramp, trip = self.input_timing(slew, input_rises)
        tail = self.tail_delay * max(delay, 0.0) + self.tail_slew * max(output_slew, 1.0) + self.tail_ps
        return max(trip + tail, RAMP_START_PS + ramp + 20.0)

    def _window(self, slew, input_rises, estimate):
        """Stop time and largest step in ps for one point, or a probe's when there is no estimate."""
        ramp, _ = self.input_timing(slew, input_rises)
        if estimate is None:
            stop = RAMP_START_PS + ramp + self.probe_tail_ps
            return stop, max(stop / self.probe_steps, self.min_step_ps)
        delay, expected_slew = estimate
        step = self._rule_step(ramp, delay, expected_slew) * self.estimate_margin
        return self._stop(slew, input_rises, delay, expected_slew), max(step, self.min_step_ps)

    def _longer_window(self, slew, input_rises, window, probe):
        """The window doubled past the input's trip point. A probe doubles its step too, to stay cheap."""
        stop, step = window
        _, trip = self.input_timing(slew, input_rises)
        return trip + 2 * (stop - trip), 2 * step if probe else step

    def _too_coarse(self, point, input_rises, outcome):
        """The window and step to run a measured point again at, or None when its step was fine enough."""
        ramp, _ = self.input_timing(point[0], input_rises)
        required = self._rule_step(ramp, outcome["delay"], outcome["slew"])
        if outcome["step"] <= required * (1 + 1e-6):
            return None
        step = max(required * self.estimate_margin, self.min_step_ps)
        return self._stop(point[0], input_rises, outcome["delay"], outcome["slew"]), step

    def _stages(self, output_edge, points):
        """The batches of one edge: on a first pass the grid's corners, its border, then its interior."""
        if self.known[output_edge] or len(points) <= 4:
            return [list(points)]
        slews = sorted({point[0] for point in points})
        loads = sorted({point[1] for point in points})
        outer_slews, outer_loads = (slews[0], slews[-1]), (loads[0], loads[-1])
        corners = [point for point in points if point[0] in outer_slews and point[1] in outer_loads]
        border = [
            point for point in points if (point[0] in outer_slews or point[1] in outer_loads) and point not in corners
        ]
        interior = [point for point in points if point[0] not in outer_slews and point[1] not in outer_loads]
        return [stage for stage in (corners, border, interior) if stage]

    def _unresolved(self, point, input_rises, what):
        edge_name = "rising" if input_rises else "falling"
        return UnresolvedPoint(
            f"{self.cell.name} arc {self.arc.name} at {self.description['corner']}: point slew {point[0]:g} ps, "
            f"load {point[1]:g} fF, input {edge_name} {what}"
        )

    def _resolve(self, input_rises, output_rises, output_edge, points):
        """Run points until each resolves at a step no coarser than its own delay and slew allow."""
        estimates = self._estimate(output_edge, points)
        windows = {point: self._window(point[0], input_rises, estimates[point]) for point in points}
        pending = list(points)
        doublings = {point: 0 for point in points}
        checks = {point: 0 for point in points}
        while pending:
            measured = self._run_batch(input_rises, output_rises, pending, windows)
            still = []
            for point in pending:
                outcome = measured[point]

                # window too short
                if isinstance(outcome, str):
                    doublings[point] += 1
                    if doublings[point] > RETRIES:
                        raise self._unresolved(point, input_rises, f"did not resolve after {RETRIES} doublings of the window: {outcome}")
                    self.window_reruns += 1
                    probe = estimates[point] is None and not checks[point]
                    windows[point] = self._longer_window(point[0], input_rises, windows[point], probe)
                    still.append(point)
                    continue

                # step too coarse
                again = self._too_coarse(point, input_rises, outcome)
                if again is not None:
                    checks[point] += 1
                    if checks[point] > RETRIES:
                        raise self._unresolved(
                            point, input_rises, f"ran at a {outcome['step']:.4g} ps step after {RETRIES} reruns, coarser than its slew allows"
                        )
                    self.step_reruns += 1
                    windows[point] = again
                    still.append(point)
                    continue

                self.known[output_edge][point] = outcome
            pending = still

    def simulate(self, points):
        """Every edge of every point: {(slew, load): {table: ps, 'ecsm_rise': [...], ...}}."""
        for input_rises in self.arc.input_edges:
            output_rises = self.arc.output_rises(input_rises)
            output_edge = "rise" if output_rises else "fall"
            for stage in self._stages(output_edge, points):
                self._resolve(input_rises, output_rises, output_edge, stage)

        return {point: point_tables({name: self.known[name][point] for name in self.arc.output_edges}) for point in points}

    def _run_batch(self, input_rises, output_rises, points, windows):
        header = self.decks["rise" if input_rises else "fall"]
        outcomes = {}
        blocks = []

        # cached points
        for point in points:
            stop, step = windows[point]
            canonical = self._point_block(input_rises, point[0], point[1], stop, step, "waveform", "current")
            key = self.cache.key(header.replace("{points}", canonical), self.files)
            cached = self.cache.get(key, valid=lambda value: valid_point(value, self.arc.receiving))
            if cached is not None:
                self.points_cached += 1
                outcomes[point] = cached
                continue
            waveform, current = f"p{len(blocks)}.txt", f"p{len(blocks)}_current.txt"
            block = self._point_block(input_rises, point[0], point[1], stop, step, waveform, current)
            blocks.append((point, key, (waveform, current), block))
        if not blocks:
            return outcomes

        # one ngspice process for the rest
        deck = header.replace("{points}", "\n".join(block for _, _, _, block in blocks))
        returncode, _, output = self.run.simulate(deck, "input_rise" if input_rises else "input_fall")
        self.points_run += len(blocks)

        # measure each waveform and input current
        for point, key, (waveform, current), _ in blocks:
            paths = [self.run.path(waveform), self.run.path(current)]
            try:
                if not all(path.exists() for path in paths):
                    said = " / ".join(spice.causes(output)) or "no error line"
                    raise Unresolved(f"no waveform written (ngspice exit {returncode}: {said}; see {self.run.current})")
                time, voltage = read_waveform(paths[0])
                ramp, trip = self.input_timing(point[0], input_rises)
                found = edge(time, voltage, self.vdd, output_rises, trip * 1e-12, self.thresholds)
                receiver = {}
                if self.arc.receiving:
                    time, source_current = read_waveform(paths[1])
                    charges = receiver_capacitances(
                        time, source_current, self.vdd, input_rises, RAMP_START_PS * 1e-12, ramp * 1e-12, self.thresholds
                    )
                    names = RECEIVER_TABLES["rise" if input_rises else "fall"]
                    receiver = {name: value * 1e15 for name, value in zip(names, charges)}
                result = {
                    "delay": found["delay"] * 1e12,
                    "slew": found["slew"] * 1e12,
                    "ecsm": [value * 1e12 for value in found["ecsm"]],
                    "receiver": receiver,
                    "stop": windows[point][0],
                    "step": windows[point][1],
                }
                self.cache.put(key, result)
                outcomes[point] = result
            except Unresolved as problem:
                outcomes[point] = str(problem)
            for path in paths:
                path.unlink(missing_ok=True)
        return outcomes


class JointSimulator:
    """The side states of one unate pair on one grid, with the worst-of-states tables beside each state's."""

    def __init__(self, simulators):
        self.simulators = simulators

    def tables(self):
        names = [f"{simulator.arc.name}/{table}" for simulator in self.simulators for table in simulator.arc.tables]
        worst = [table for table in EDGE_TABLES["rise"] + EDGE_TABLES["fall"] if any(table in simulator.arc.tables for simulator in self.simulators)]
        return names + [f"{WORST}/{table}" for table in worst]

    def simulate(self, points):
        measured = {simulator.arc.name: simulator.simulate(points) for simulator in self.simulators}
        values = {}
        for point in points:
            entries = {}
            for name, by_point in measured.items():
                entries.update({f"{name}/{key}": value for key, value in by_point[point].items()})
            for key in list(entries):
                state, table = key.split("/", 1)
                if table.startswith("ecsm"):
                    continue
                worst = f"{WORST}/{table}"
                entries[worst] = max(entries.get(worst, entries[key]), entries[key])
            values[point] = entries
        return values

    @property
    def points_run(self):
        return sum(simulator.points_run for simulator in self.simulators)

    @property
    def points_cached(self):
        return sum(simulator.points_cached for simulator in self.simulators)

    @property
    def step_reruns(self):
        return sum(simulator.step_reruns for simulator in self.simulators)

    @property
    def window_reruns(self):
        return sum(simulator.window_reruns for simulator in self.simulators)


def table_loads(description, index):
    """The kit's loads of a cell's tables, reaching down to the smallest first load over the cells of the description.

    The kit starts INVx1's tables at 0.72 fF, while INVx1's own input draws about 0.4 fF up to its trip
    point. ECSM playback through that receiver read INVx1's waveforms extrapolated below the table, up to
    3.8 ps late at ss_560mv_100c, 280 ps, so every table takes the lowest load of the kit's tables too
    and the loads that the library's own input pins present lie inside it.
    """
    lowest = min(min(entry["load"]) for cell in description["cells"].values() for entry in cell["index"].values())
    return sorted({float(load) for load in index["load"]} | {float(lowest)})


def summarise_residuals(entries):
    return {
        "worst_ps": max((abs(entry["error"]) for entry in entries), default=0.0),
        "worst_pct": max((abs(100 * entry["error"] / entry["simulated"]) for entry in entries if entry["simulated"]), default=0.0),
        "centres": len(entries),
        "centres_pct": [100 * entry["error"] / entry["simulated"] for entry in entries if entry["simulated"]],
    }


def arc_fields(arc):
    return {
        "related": arc.related,
        "output": arc.output,
        "state": [[pin, value] for pin, value in arc.state],
        "sense": arc.sense,
        "when": arc.when,
        "sdf_cond": arc.sdf_cond,
        "output_edges": list(arc.output_edges),
        "receiving": arc.receiving,
    }


def characterise_arc(
    catalogue,
    flavour,
    corner_name,
    cell_name,
    job_name,
    out_root="build/arcs",
    kit_root="build/kit",
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
):
    """Characterise one job: a single arc, or the side states of a unate pair on one shared grid."""
    description, cell = kit.corner_cell(catalogue, flavour, corner_name, cell_name, kit_root)
    job = find_job(cell, job_name)
    arcs = [arc for arc in job.arcs if not catalogue.omitted(cell.name, corner_name, arc.name)]
    if not arcs:
        raise UvdropError(f"every arc of {cell.name} job {job.name} is omitted at {corner_name}")
    index = description["cells"][cell.name]["index"][arcs[0].output]
    loads = table_loads(description, index)

    started_wall = spice.wall_clock()
    run = spice.Run(f"{flavour}-{corner_name}-{cell.name}-{job.name}", run_root)
    cache = spice.Cache(cache_root, measurer=__name__)
    simulators = [ArcSimulator(description, cell, arc, run, cache) for arc in arcs]
    if job.joint:
        simulator = JointSimulator(simulators)
        tables = simulator.tables()
    else:
        simulator = simulators[0]
        tables = arcs[0].tables
    refinement = Refinement(index["slew"], loads, simulator.simulate, tables)
    try:
        refinement.run()
    except UnresolvedPoint:
        raise
    except UvdropError as error:
        raise UvdropError(f"{cell.name} job {job.name} at {corner_name}: {error}") from None

    def arc_data(arc, prefix):
        return {
            "arc": arc.name,
            **arc_fields(arc),
            "tables": {name: refinement.table(prefix + name) for name in arc.tables},
            "ecsm": {EDGE_WAVEFORMS[edge]: refinement.table(prefix + EDGE_WAVEFORMS[edge]) for edge in arc.output_edges},
            "receiver": {name: refinement.table(prefix + name) for name in arc.receiver_tables},
            "residuals": {name: summarise_residuals(refinement.residuals[prefix + name]) for name in arc.tables},
        }

    data = {
        "cell": cell.name,
        "full_name": cell.full_name,
        "corner": corner_name,
        "flavour": flavour,
        "job": job.name,
        "index_1": refinement.slews,
        "index_2": refinement.loads,
    }
    if job.joint:
        data["related"] = arcs[0].related
        data["output"] = arcs[0].output
        data["sense"] = arcs[0].sense
        data["states"] = [arc_data(arc, f"{arc.name}/") for arc in arcs]
        data["worst_residuals"] = {
            name.split("/", 1)[1]: summarise_residuals(entries)
            for name, entries in refinement.residuals.items()
            if name.startswith(f"{WORST}/")
        }
    else:
        data.update(arc_data(arcs[0], ""))
    data.update(
        {
            "passes": refinement.passes,
            "points": len(refinement.values),
            "simulated_points": simulator.points_run,
            "step_reruns": simulator.step_reruns,
            "window_reruns": simulator.window_reruns,
            "cached_points": simulator.points_cached,
            "ngspice_processes": run.processes,
            "cpu_seconds": spice.process_seconds(),
            "ngspice_cpu_seconds": run.ngspice_seconds,
            "wall_seconds": spice.wall_clock() - started_wall,
        }
    )
    path = Path(out_root) / flavour / corner_name / cell.name / f"{job.name}.json"
    files.write_json(path, data)
    run.clean()
    return path, data
