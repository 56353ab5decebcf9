import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import files, kit, spice
from .arcs import EDGE_TABLES, cell_arcs, timed_through, timing_groups
from .checks import CheckSimulator, MeasureFailed, section_head
from .errors import UvdropError
from .grid import ARC_BOUND_PCT as BOUND_PCT
from .grid import ARC_BOUND_PS as BOUND_PS
from .grid import judge
from .library import parse_cell, pin_group, read_table, unquoted
from .make import library_path
from .pins import state_label
from .results import is_number

CELL = "FAx1"
RELATED = "CON"
OUTPUT = "SN"
UNCONDITIONAL = "unconditional"
OUT_ROOT = Path("build/checks/carry")


# The largest step is fixed, so that the check does not share the characteriser's step policy. Against
# a 0.1 ps step it moved no delay or slew by more than 0.004 ps, over CON-SN-A_B_nCI and CON-SN-nA_nB_CI
# at 5 ps and 0.72 fF, 40 ps and 5.76 fF, and 240 ps and 34.56 fF, at tt_700mv_25c and ss_560mv_100c.
STEP_PS = 0.2
RAMP_START_PS = 10.0
SETTLED = 0.1
WINDOW_FACTOR = 2.0
WINDOW_PS = 50.0
FIRST_TAIL_CAP_PS = 2000.0
MEASURED = re.compile(r"^\s*(delay|slew|initial|final)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\b", re.IGNORECASE)
TABLE_QUANTITY = {
    table: (edge, quantity)
    for edge, names in EDGE_TABLES.items()
    for table, quantity in zip(names, ("delay", "slew"))
}


@dataclass(frozen=True)
class Point:
    group: str
    timing_type: str
    table: str
    kind: str
    slew: float
    load: float
    table_ps: float


def largest(values):
    """The expected value of an unconditional group: the largest over its states."""
    if not values:
        raise UvdropError("an unconditional group has no state with the edge of its table")
    return max(values.values())


def group_label(group):
    return group.when if group.conditional else UNCONDITIONAL


def checked_groups(catalogue, cell, corner):
    """The CON to SN groups that the writer puts in the library at this corner."""
    return [
        group
        for group in timing_groups(cell)
        if group.related == RELATED
        and group.output == OUTPUT
        and not any(catalogue.omitted(cell.name, corner, arc.name) for arc in group.arcs)
    ]


def direct_groups(timings, cell, catalogue, corner, path):
    """The conditions of the input-to-SN groups, which must be those of the states where CON stays static."""
    expected = {
        (group.related, group.when.replace(" ", ""))
        for group in timing_groups(cell)
        if group.output == OUTPUT and group.related in cell.inputs
        and not any(catalogue.omitted(cell.name, corner, arc.name) for arc in group.arcs)
    }
    found = {
        (unquoted(timing.get("related_pin")), unquoted(timing.get("when")).replace(" ", ""))
        for timing in timings
        if unquoted(timing.get("related_pin")) in cell.inputs
    }
    through = sorted(
        (arc.related, arc.when.replace(" ", "")) for arc in cell_arcs(cell) if arc.output == OUTPUT and timed_through(cell, arc)
    )
    switching = sorted(found & set(through))
    if switching:
        shown = ", ".join(f"{related} when {when}" for related, when in switching)
        raise UvdropError(f"library {path}: {CELL} has direct groups to {OUTPUT} where {RELATED} switches: {shown}")
    if found != expected:
        shown = ", ".join(f"{related} when {when or UNCONDITIONAL}" for related, when in sorted(found ^ expected))
        raise UvdropError(f"library {path}: {CELL} input-to-{OUTPUT} groups differ from the derived ones: {shown}")
    return sorted(found), through


def read_groups(path, catalogue, corner):
    """The tables of every CON to SN group in the library, keyed by the derived timing group, then the
    input-to-SN conditions kept and left out."""
    cell = catalogue.cell(CELL)
    text = files.read_text(path, "library")
    parsed = parse_cell(text, cell.full_name, path)
    found = {}
    timings = pin_group(parsed, OUTPUT, path).get_groups("timing")
    for timing in timings:
        if unquoted(timing.get("related_pin")) != RELATED:
            continue
        key = (unquoted(timing.get("when")).replace(" ", ""), unquoted(timing.get("timing_type")))
        if key in found:
            raise UvdropError(f"library {path}: {CELL} has two {RELATED} to {OUTPUT} groups of {key[1]} when '{key[0]}'")
        found[key] = timing
    if not found:
        raise UvdropError(f"library {path}: {CELL} pin {OUTPUT} has no timing group related to {RELATED}")
    direct = direct_groups(timings, cell, catalogue, corner, path)

    expected = checked_groups(catalogue, cell, corner)
    if not expected:
        raise UvdropError(f"{CELL} has no {RELATED} to {OUTPUT} group left at {corner} once the omissions are taken out")
    keys = {(group.when.replace(" ", ""), group.timing_type): group for group in expected}
    missing = [f"{group.timing_type} {group_label(group)}" for key, group in keys.items() if key not in found]
    extra = [f"{timing_type} {when or UNCONDITIONAL}" for when, timing_type in found if (when, timing_type) not in keys]
    if missing or extra:
        said = "; ".join(part for part in (
            "missing " + ", ".join(missing) if missing else "",
            "not derived from the catalogue " + ", ".join(extra) if extra else "",
        ) if part)
        raise UvdropError(f"library {path}: {CELL} {RELATED} to {OUTPUT} groups differ from the derived ones: {said}")

    groups = []
    for key, group in keys.items():
        where = f"library {path}: {CELL} {RELATED} to {OUTPUT} group {group_label(group)}"
        tables = {name: read_table(found[key], name, where) for edge in group.output_edges for name in EDGE_TABLES[edge]}
        groups.append((group, tables))
    return groups, direct


def table_points(group, tables):
    """One grid point and one point in the last interval of both axes of every table."""
    points = []
    for name, table in tables.items():
        slews, loads = table.index_1, table.index_2
        places = (
            ("grid", slews[len(slews) // 2], loads[len(loads) // 2]),
            ("between", (slews[-2] + slews[-1]) / 2, (loads[-2] + loads[-1]) / 2),
        )
        for kind, slew, load in places:
            points.append(Point(group_label(group), group.timing_type, name, kind, slew, load, table.at(slew, load)))
    return points


def finite(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def edges(cell, state):
    """Whether CON and SN rise when CON is driven from the other value to its own value in an input state.

    Both come from the catalogue's functions and SN's stage, apart from the arc list.
    """
    carry = bool(cell.functions[RELATED].evaluate(state))
    end = bool(cell.functions[OUTPUT].evaluate(state))
    start = bool(cell.stages[OUTPUT].evaluate({**state, RELATED: int(not carry)}))
    if end == start:
        raise UvdropError(f"{cell.name}: SN's stage does not follow CON driven to its value under {state_label(state)}")
    return carry, end


class CarrySimulator(CheckSimulator):
    """Fresh runs of the CON to SN arcs with the check's own deck, one ngspice process per point."""

    def __init__(self, description, cell, run, cache):
        super().__init__(description, [cell], run, cache)
        self.cell = cell
        self.netlist = self.netlists[0]

    def deck(self, state, slew, load, stop):
        carry_rises, sum_rises = edges(self.cell, state)
        vdd = self.vdd
        ramp = self.thresholds.ramp(slew, carry_rises)
        carry_level = self.thresholds.input_rise if carry_rises else self.thresholds.input_fall
        first, second = self.thresholds.slew(sum_rises)
        if not sum_rises:
            first, second = second, first

        def volts(value):
            return spice.number(vdd if value else 0.0)

        return spice.render(
            "carry_check.sp",
            cell=self.cell.full_name,
            when=state_label(state),
            slew=spice.number(slew),
            load=spice.number(load),
            corner=self.description["corner"],
            models=self.description["models"],
            netlist=self.netlist,
            temp=spice.number(self.description["temp"]),
            options=spice.options(vdd),
            vdd=spice.number(vdd),
            a=volts(state["A"]),
            b=volts(state["B"]),
            ci=volts(state["CI"]),
            con_start=volts(not carry_rises),
            con_end=volts(carry_rises),
            ramp_start=spice.number(RAMP_START_PS, "p"),
            ramp_end=spice.number(RAMP_START_PS + ramp, "p"),
            ports=" ".join(self.cell.pins),
            full_name=self.cell.full_name,
            sn_start=volts(not sum_rises),
            step=spice.number(STEP_PS, "p"),
            stop=spice.number(stop, "p"),
            # one step before the end: a find at the stop time itself falls outside the last timepoint
            # when rounding puts that point just short of it
            final_at=spice.number(stop - STEP_PS, "p"),
            con_trip=spice.number(carry_level * vdd),
            con_edge="rise" if carry_rises else "fall",
            sn_trip=spice.number(self.thresholds.delay(sum_rises) * vdd),
            sn_edge="rise" if sum_rises else "fall",
            slew_first=spice.number(first * vdd),
            slew_second=spice.number(second * vdd),
            osdi=self.description["osdi"],
        )

    def first_stop(self, state, slew, estimate):
        """The first window's end in ps, sized from the library's own delay and slew at the point."""
        carry_rises, _ = edges(self.cell, state)
        ramp = self.thresholds.ramp(slew, carry_rises)
        crossing = self.thresholds.input_crossing(carry_rises)
        delay, output_slew = estimate
        tail = min(WINDOW_FACTOR * (max(delay, 0.0) + max(output_slew, 0.0)) + WINDOW_PS, FIRST_TAIL_CAP_PS)
        return max(RAMP_START_PS + ramp * crossing + tail, RAMP_START_PS + ramp + WINDOW_PS)

    def measure(self, deck, state, stop, where):
        """Delay and slew in ps of one run, or MeasureFailed when the window was too short."""
        _, sum_rises = edges(self.cell, state)
        # ngspice prints a failed measure as an error line, which only means that the window was
        # short; any other error line, or an aborted transient, is a fault of the run
        output = self.simulate(deck, where, tolerated=MEASURE_ERROR)
        printed = {name.lower(): value for name, value in MEASURED.findall(output)}
        values = {name: finite(printed.get(name)) for name in ("initial", "final", "delay", "slew")}
        if values["initial"] is None or values["final"] is None:
            raise UvdropError(f"{where}: ngspice printed no output voltage at the ramp's start and the window's end; see {self.run.current}")
        # SN settled before and after the edge
        start_rail = 0.0 if sum_rises else self.vdd
        if abs(values["initial"] - start_rail) > SETTLED * self.vdd:
            raise UvdropError(
                f"{where}: SN is at {values['initial']:.4g} V when CON starts to switch, not settled at {start_rail:g} V; "
                f"see {self.run.current}"
            )
        end_rail = self.vdd - start_rail
        if values["delay"] is None or values["slew"] is None:
            raise MeasureFailed(f"a measure failed within {stop:.0f} ps")
        if abs(values["final"] - end_rail) > SETTLED * self.vdd:
            raise MeasureFailed(f"SN is at {values['final']:.4g} V at {stop:.0f} ps, not settled at {end_rail:g} V")
        return {"delay": values["delay"] * 1e12, "slew": values["slew"] * 1e12, "stop": stop}

    def __call__(self, state, slew, load, estimate):
        where = (
            f"{CELL} {RELATED} to {OUTPUT} under {state_label(state)} "
            f"at {self.description['corner']}, slew {slew:g} ps, load {load:g} fF"
        )
        stop = self.first_stop(state, slew, estimate)
        carry_rises, _ = edges(self.cell, state)
        trip = RAMP_START_PS + self.thresholds.ramp(slew, carry_rises) * self.thresholds.input_crossing(carry_rises)
        return self.resolve(
            lambda stop: self.deck(state, slew, load, stop),
            lambda deck, stop: self.measure(deck, state, stop, where),
            stop,
            trip,
            valid_result,
            where,
        )


def valid_result(value):
    return isinstance(value, dict) and all(is_number(value.get(name)) for name in ("delay", "slew", "stop"))


def arc_state(arc):
    return {pin: int(value) for pin, value in arc.state}


def estimate(groups, arc, edge, slew, load):
    """The library's largest delay and slew at a point over the groups that hold this state's edge."""
    delay_name, slew_name = EDGE_TABLES[edge]
    delays, slews = [], []
    for group, tables in groups:
        if arc in group.arcs and delay_name in tables and tables[delay_name].covers(slew, load):
            delays.append(tables[delay_name].at(slew, load))
        if arc in group.arcs and slew_name in tables and tables[slew_name].covers(slew, load):
            slews.append(tables[slew_name].at(slew, load))
    return max(delays, default=0.0), max(slews, default=0.0)


def check_corner(
    catalogue,
    flavour,
    corner,
    library_root="build/lib",
    out_root=OUT_ROOT,
    kit_root="build/kit",
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
    simulator=None,
):
    """Compare every CON to SN table of FAx1 at two points with fresh runs; write and return the result."""
    path = library_path(library_root, flavour, corner)
    groups, (kept, through) = read_groups(path, catalogue, corner)
    cell = catalogue.cell(CELL)
    run = None
    if simulator is None:
        description, cell = kit.corner_cell(catalogue, flavour, corner, CELL, kit_root)
        run = spice.Run(f"{flavour}-{corner}-{CELL}-carry-check", run_root)
        simulator = CarrySimulator(description, cell, run, spice.Cache(cache_root, measurer=__name__))

    fresh = {}
    rows = []
    for group, tables in groups:
        for point in table_points(group, tables):
            edge, quantity = TABLE_QUANTITY[point.table]
            states = {}
            for arc in group.arcs:
                state = arc_state(arc)
                _, sum_rises = edges(cell, state)
                if ("rise" if sum_rises else "fall") != edge:
                    if group.conditional:
                        raise UvdropError(
                            f"library {path}: group {group_label(group)} holds {point.table}, but SN "
                            f"{'rises' if sum_rises else 'falls'} when CON is driven away from its value in that state"
                        )
                    continue
                key = (arc.name, point.slew, point.load)
                if key not in fresh:
                    fresh[key] = simulator(state, point.slew, point.load, estimate(groups, arc, edge, point.slew, point.load))
                states[arc.name] = fresh[key][quantity]
            if not states:
                raise UvdropError(f"library {path}: group {group_label(group)} holds {point.table}, but none of its states has that edge")
            ngspice = largest(states)
            rows.append(
                {
                    "group": point.group,
                    "timing_type": point.timing_type,
                    "table": point.table,
                    "kind": point.kind,
                    "slew": point.slew,
                    "load": point.load,
                    "table_ps": point.table_ps,
                    "ngspice_ps": ngspice,
                    "states_ps": states,
                    **judge(point.table_ps, ngspice),
                }
            )

    misses = [row for row in rows if row["share"] > 1]
    worst = max(rows, key=lambda row: row["share"])
    data = {
        "check": "carry",
        "cell": cell.name,
        "related": RELATED,
        "output": OUTPUT,
        "corner": corner,
        "flavour": flavour,
        "library": str(path),
        "bound": {"pct": BOUND_PCT, "ps": BOUND_PS},
        "step_ps": STEP_PS,
        "direct_groups": [f"{related} when {when}" for related, when in kept],
        "timed_through": [f"{related} when {when}" for related, when in through],
        "points": rows,
        "misses": len(misses),
        "worst": worst,
        "passed": not misses,
        "ngspice_runs": getattr(simulator, "runs", 0),
        "cached_runs": getattr(simulator, "cached", 0),
    }
    out = Path(out_root) / f"{corner}.json"
    files.write_json(out, data)
    if run is not None:
        run.clean()
    return out, data


def describe(out, data):
    worst = data["worst"]
    verdict = "pass" if data["passed"] else f"{data['misses']} MISS"
    return (
        f"{data['cell']} {RELATED} to {OUTPUT} at {data['corner']}: {verdict}, {len(data['points'])} points, "
        f"worst {worst['share']:.2f} of the bound ({worst['table']} {worst['group']} at {worst['slew']:g} ps, "
        f"{worst['load']:g} fF: {worst['table_ps']:.3f} ps against {worst['ngspice_ps']:.3f} ps); {out}"
    )


def section(results, command, heading="CON to SN tables"):
    """A report section over the results of several corners, as (corner, data) pairs in corner order."""
    lines = section_head(command, heading) + [
        f"Signoff does not simulate FAx1's groups from {RELATED} to {OUTPUT}. `uvdrop check carry` compares each of their",
        "tables at its middle grid point and at the centre of its last grid cell with a fresh ngspice run of its own",
        f"deck. A point holds when it lies within {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger, and the share is the",
        "error over that bound.",
        "",
        "| Corner | Points | Misses | Worst share | Worst point |",
        "| --- | --- | --- | --- | --- |",
    ]
    for corner, data in results:
        worst = data["worst"]
        lines.append(
            f"| {corner} | {len(data['points'])} | {data['misses']} | {worst['share']:.2f} | {worst['table']} of "
            f"{worst['group']} at {worst['slew']:g} ps and {worst['load']:g} fF, {worst['table_ps']:.2f} ps in the "
            f"table against {worst['ngspice_ps']:.2f} ps |"
        )
    return lines
