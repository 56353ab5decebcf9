import copy
import datetime
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import files, kit, spice
from .arcs import cell_arcs
from .cells import Catalogue
from .characterise import ArcSimulator
from .corners import corner as find_corner
from .errors import UvdropError
from .grid import ARC_BOUND_PCT as BOUND_PCT
from .grid import ARC_BOUND_PS as BOUND_PS
from .grid import arc_bound
from .liberty import PIN_CAPACITANCE
from .results import read_pin_result
from .stepstudy import git_commit
from .window import REFERENCE_CELL, REFERENCE_PIN, reference_capacitance

CELL = "FAx1"
SUM = "SN"
CARRY = "CON"
RECEIVER = REFERENCE_CELL
RECEIVER_PIN = REFERENCE_PIN
RECEIVERS = 4
SLEW_PS = 20.0
SUM_LOADS_FF = (1.44, 5.76)
LIGHTEST_CARRY_FF = 0.72
CARRY_STEPS = 5

THROUGH_SENTENCE = (
    "There the library has no direct group and times SN through CON, so those rows give the spread that a direct "
    "table would carry, and `uvdrop check through` gives OpenSTA's arrival through CON against ngspice."
)

ARCS_ROOT = Path("build/arcs")
OUT_ROOT = Path("build/reports/con_sweep")
REPORT = Path("build/reports/con_sweep.md")


class CarryLoadSimulator(ArcSimulator):
    """An FAx1 arc whose CON load is held at carry_load while SN takes the load of each point.

    With carry_load None both outputs take the point's load, so the deck is ArcSimulator's own.
    """

    def __init__(self, description, cell, arc, run, cache, carry_load=None):
        if carry_load is not None and CARRY not in cell.outputs:
            raise UvdropError(f"{cell.name} has no output {CARRY} whose load could be swept")
        self.carry_load = carry_load
        super().__init__(description, cell, arc, run, cache)

    def output_load(self, pin, load):
        if pin == CARRY and self.carry_load is not None:
            return self.carry_load
        return load


def sum_arcs(cell):
    return [arc for arc in cell_arcs(cell) if arc.output == SUM and arc.related in cell.inputs]


def carry_switches(cell, arc):
    """Whether CON changes when the arc's input switches under its side state."""
    function = cell.functions[CARRY]
    return bool(function.evaluate(arc.inputs(0)) != function.evaluate(arc.inputs(1)))


def carry_loads(receiver_capacitance):
    """CON loads from the lightest up to RECEIVERS input loads of the receiver, in geometric steps."""
    heaviest = RECEIVERS * receiver_capacitance
    if not heaviest > LIGHTEST_CARRY_FF:
        raise UvdropError(
            f"{RECEIVERS} loads of {RECEIVER} pin {RECEIVER_PIN} come to {heaviest:.4g} fF, "
            f"not above the lightest CON load of {LIGHTEST_CARRY_FF:g} fF"
        )
    ratio = heaviest / LIGHTEST_CARRY_FF
    return [LIGHTEST_CARRY_FF * ratio ** (index / (CARRY_STEPS - 1)) for index in range(CARRY_STEPS)]


def receiver_capacitance(flavour, corner_name, arcs_root=ARCS_ROOT):
    path = Path(arcs_root) / flavour / corner_name / RECEIVER / "pins.json"
    if not path.exists():
        raise UvdropError(
            f"missing {RECEIVER} pin result {path}; run 'uvdrop pins --flavour {flavour} --corner {corner_name} --cell {RECEIVER}' first"
        )
    data = read_pin_result(path, [RECEIVER_PIN])
    if data.get("corner") != corner_name or data.get("flavour") != flavour:
        raise UvdropError(f"pin result {path} is for {data.get('flavour')!r} at {data.get('corner')!r}, not {flavour} at {corner_name}")
    return reference_capacitance(flavour, corner_name, PIN_CAPACITANCE, arcs_root)


def within_bound(change_ps, table_delay_ps):
    return bool(abs(change_ps) <= arc_bound(table_delay_ps))


def largest_change(changes):
    """Position of the change of largest magnitude, the first on a tie."""
    return max(range(len(changes)), key=lambda index: (abs(changes[index]), -index))


def sweep_row(arc, carry_switching, input_rises, output_rises, sum_load, loads, delays, table_delay):
    changes = [delay - table_delay for delay in delays]
    percent = [100 * change / table_delay for change in changes]
    worst = largest_change(changes)
    return {
        "arc": arc,
        "con_switches": carry_switching,
        "input_edge": "rise" if input_rises else "fall",
        "output_edge": "rise" if output_rises else "fall",
        "sn_load_ff": sum_load,
        "table_delay_ps": table_delay,
        "delays_ps": delays,
        "change_ps": changes,
        "change_pct": percent,
        "largest_change_ps": changes[worst],
        "largest_change_pct": percent[worst],
        "largest_change_con_ff": loads[worst],
        "within_bound": [within_bound(change, table_delay) for change in changes],
    }


def holding_loads(loads, rows):
    """The CON loads at which every row's delay stays within the bound of its table condition."""
    if not rows:
        raise UvdropError("no sweep rows to judge")
    for row in rows:
        if len(row["within_bound"]) != len(loads):
            raise UvdropError(f"row {row['arc']} holds {len(row['within_bound'])} judgements for {len(loads)} CON loads")
    return [load for index, load in enumerate(loads) if all(row["within_bound"][index] for row in rows)]


def arc_rows(cell, arc, loads, measured):
    """Rows of one arc from its simulate() results, keyed by CON load and None for the table's condition."""
    rows = []
    switching = carry_switches(cell, arc)
    for input_rises in (True, False):
        output_rises = arc.output_rises(input_rises)
        table_name = "cell_rise" if output_rises else "cell_fall"
        for sum_load in SUM_LOADS_FF:
            point = (SLEW_PS, sum_load)
            delays = [measured[load][point][table_name] for load in loads]
            table_delay = measured[None][point][table_name]
            rows.append(sweep_row(arc.name, switching, input_rises, output_rises, sum_load, loads, delays, table_delay))
    return rows


def sweep_arc(description, cell, arc, loads, run, cache):
    """Both input edges at each SN load, under the table's condition and at each CON load."""
    points = [(SLEW_PS, load) for load in SUM_LOADS_FF]
    measured = {}
    simulators = []

    # each CON load starts from the windows of the one before, so only the table's condition probes
    known = {"rise": {}, "fall": {}}
    for load in [None, *loads]:
        simulator = CarryLoadSimulator(description, cell, arc, run, cache, load)
        simulator.known = copy.deepcopy(known)
        try:
            measured[load] = simulator.simulate(points)
        except UvdropError as error:
            condition = "CON at the SN load" if load is None else f"CON at {load:.4g} fF"
            raise type(error)(f"{error} ({condition})") from None
        known = simulator.known
        simulators.append(simulator)

    counts = {
        "points_run": sum(simulator.points_run for simulator in simulators),
        "points_cached": sum(simulator.points_cached for simulator in simulators),
    }
    return arc_rows(cell, arc, loads, measured), counts


def _sweep_task(task):
    catalogue_path, flavour, corner_name, arc_name, loads, kit_root, cache_root, run_root = task
    description, cell = kit.corner_cell(Catalogue(catalogue_path), flavour, corner_name, CELL, kit_root)
    arc = next(arc for arc in sum_arcs(cell) if arc.name == arc_name)
    run = spice.Run(f"{flavour}-{corner_name}-{cell.name}-{arc.name}-con", run_root)
    cache = spice.Cache(cache_root, measurer=__name__)
    rows, counts = sweep_arc(description, cell, arc, loads, run, cache)
    counts["ngspice_processes"] = run.processes
    counts["ngspice_cpu_seconds"] = run.ngspice_seconds
    run.clean()
    return corner_name, rows, counts


def listed(values):
    shown = [f"{value:.3g}" for value in values]
    return shown[0] if len(shown) == 1 else ", ".join(shown[:-1]) + " and " + shown[-1]


def holding_clause(loads, holding, sum_load):
    if not holding:
        return f"at no swept CON load with SN at {sum_load:g} fF"
    if len(holding) == len(loads):
        return f"at every swept CON load with SN at {sum_load:g} fF"
    loads_named = "CON loads" if len(holding) > 1 else "a CON load"
    return f"at {loads_named} of {listed(holding)} fF with SN at {sum_load:g} fF"


def bound_sentence(corner_name, loads, holding_by_sum_load):
    clauses = [holding_clause(loads, holding, sum_load) for sum_load, holding in holding_by_sum_load]
    joined = clauses[0] if len(clauses) == 1 else ", ".join(clauses[:-1]) + ", and " + clauses[-1]
    return f"At {corner_name} every delay stays within {BOUND_PCT:g}% or {BOUND_PS:g} ps of the table's condition {joined}."


def corner_section(result):
    loads = result["con_loads_ff"]
    holding = [(float(sum_load), within) for sum_load, within in result["within_bound_con_ff"].items()]
    lines = [
        f"### {result['corner']}",
        "",
        f"{RECEIVER} pin {RECEIVER_PIN} takes {result['receiver_capacitance_ff']:.4g} fF here, so the sweep runs up to "
        f"{loads[-1]:.3g} fF. Delays are in ps. The largest change is taken over the swept CON loads against the "
        "table's condition.",
        "",
        "| Arc | CON switches | Output edge | SN load (fF) | "
        + " | ".join(f"CON {load:.3g} fF" for load in loads)
        + " | CON = SN | Largest change (ps) | Largest change (%) |",
        "| --- | --- | --- | --- | " + " | ".join("---" for _ in loads) + " | --- | --- | --- |",
    ]
    for row in result["rows"]:
        lines.append(
            f"| {row['arc']} | {'yes' if row['con_switches'] else 'no'} | {row['output_edge']} | {row['sn_load_ff']:g} | "
            + " | ".join(f"{delay:.2f}" for delay in row["delays_ps"])
            + f" | {row['table_delay_ps']:.2f} | {row['largest_change_ps']:+.2f} | {row['largest_change_pct']:+.1f} |"
        )
    lines += ["", bound_sentence(result["corner"], loads, holding), ""]
    return lines


def what_ran():
    return (
        f"Written on {datetime.date.today().isoformat()} at commit {git_commit()}. Every FAx1 arc from A, B and CI to SN "
        f"was simulated at an input slew of {SLEW_PS:g} ps and SN loads of {listed(SUM_LOADS_FF)} fF, for both input "
        f"edges, with the CON load swept from {LIGHTEST_CARRY_FF:g} fF up to {RECEIVERS} input loads of {RECEIVER} in "
        f"{CARRY_STEPS} geometric steps, and once under the table's condition, in which CON takes the SN load."
    )


def report(results, command):
    lines = [
        f"Generated by `uvdrop con-sweep` with `{command}`; run it again rather than edit this section.",
        "",
        "## Sum delay against the CON load",
        "",
        what_ran() + f" A delay holds when it lies within {BOUND_PCT:g}% or {BOUND_PS:g} ps, whichever is larger, of the "
        f"table's condition. CON switches with the input where the other two inputs differ. {THROUGH_SENTENCE}",
        "",
    ]
    for result in results:
        lines += corner_section(result)
    return "\n".join(lines)


def summary(results, command):
    """The short form of the section: the spread of the largest changes by CON switching and SN load."""
    lines = [
        f"<!-- Generated by `uvdrop con-sweep` with `{command}`; run it again rather than edit this section. -->",
        "",
        "## Sum delay against the CON load",
        "",
        what_ran()
        + " Each row takes, for every arc and output edge of its class, the largest change over the swept CON loads "
        "against the table's condition, and gives the least and the greatest of those over the class. CON switches "
        f"with the input where the other two inputs differ. {THROUGH_SENTENCE} The section of every arc is in "
        "build/reports/con_sweep.md.",
        "",
        "| Corner | Up to (fF) | CON switches | SN load (fF) | Largest change (ps) | Largest change (%) | Worst arc and edge |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    sentences = []
    for result in results:
        for switching in (True, False):
            for sum_load in SUM_LOADS_FF:
                rows = [row for row in result["rows"] if row["con_switches"] == switching and row["sn_load_ff"] == sum_load]
                if not rows:
                    raise UvdropError(f"the sweep at {result['corner']} holds no row with SN at {sum_load:g} fF")
                changes = sorted(row["largest_change_ps"] for row in rows)
                shares = sorted(row["largest_change_pct"] for row in rows)
                worst = max(rows, key=lambda row: abs(row["largest_change_ps"]))
                lines.append(
                    f"| {result['corner']} | {result['con_loads_ff'][-1]:.3g} | {'yes' if switching else 'no'} | {sum_load:g} | "
                    f"{changes[0]:+.2f} to {changes[-1]:+.2f} | {shares[0]:+.1f} to {shares[-1]:+.1f} | "
                    f"{worst['arc']} {worst['output_edge']} |"
                )
        holding = [(float(sum_load), within) for sum_load, within in result["within_bound_con_ff"].items()]
        sentences.append(bound_sentence(result["corner"], result["con_loads_ff"], holding))
    return "\n".join(lines + [""] + sentences) + "\n"


def con_sweep(
    catalogue,
    flavour,
    corner_names,
    jobs=1,
    command=None,
    kit_root="build/kit",
    arcs_root=ARCS_ROOT,
    out_root=OUT_ROOT,
    report_path=REPORT,
    summary_path=None,
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
):
    """Sweep every corner, then write each corner's JSON and the markdown section."""
    names = list(dict.fromkeys(corner_names))
    if not names:
        raise UvdropError("no corner given")
    for name in names:
        find_corner(name)

    # every input before any simulation, so that a missing one writes nothing
    setups = {}
    for name in names:
        description, cell = kit.corner_cell(catalogue, flavour, name, CELL, kit_root)
        if SUM not in cell.outputs or CARRY not in cell.outputs:
            raise UvdropError(f"cell {cell.name} has no outputs {SUM} and {CARRY}")
        capacitance = receiver_capacitance(flavour, name, arcs_root)
        setups[name] = (cell, capacitance, carry_loads(capacitance))

    tasks = [
        (str(catalogue.path), flavour, name, arc.name, setups[name][2], str(kit_root), str(cache_root), str(run_root))
        for name in names
        for arc in sum_arcs(setups[name][0])
    ]
    if jobs <= 1:
        outcomes = [_sweep_task(task) for task in tasks]
    else:
        pool = ProcessPoolExecutor(max_workers=jobs)
        try:
            outcomes = list(pool.map(_sweep_task, tasks))
        finally:
            pool.shutdown(cancel_futures=True)

    results = []
    for name in names:
        cell, capacitance, loads = setups[name]
        rows, counts = [], {"points_run": 0, "points_cached": 0, "ngspice_processes": 0, "ngspice_cpu_seconds": 0.0}
        for corner_name, found, arc_counts in outcomes:
            if corner_name == name:
                rows += found
                for key in counts:
                    counts[key] += arc_counts[key]
        results.append(
            {
                "cell": cell.name,
                "corner": name,
                "flavour": flavour,
                "slew_ps": SLEW_PS,
                "sn_loads_ff": list(SUM_LOADS_FF),
                "receiver": f"{RECEIVER} pin {RECEIVER_PIN}",
                "receivers": RECEIVERS,
                "receiver_capacitance_ff": capacitance,
                "con_loads_ff": loads,
                "bound": {"pct": BOUND_PCT, "ps": BOUND_PS},
                "rows": rows,
                "within_bound_con_ff": {
                    f"{sum_load:g}": holding_loads(loads, [row for row in rows if row["sn_load_ff"] == sum_load])
                    for sum_load in SUM_LOADS_FF
                },
                **counts,
            }
        )

    command = command or f"uvdrop con-sweep --flavour {flavour} " + " ".join(f"--corner {name}" for name in names)
    for result in results:
        files.write_json(Path(out_root) / f"{result['corner']}.json", result)
    files.write_atomic(report_path, report(results, command))
    if summary_path is not None:
        files.write_atomic(summary_path, summary(results, command))
    return results
