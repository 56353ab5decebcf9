import datetime
import hashlib
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, files, kit, spice
from .arcs import find_arc
from .characterise import RAMP_START_PS, ArcSimulator, point_tables
from .errors import UnresolvedPoint, UvdropError
from .grid import Refinement
from .results import TABLES

STUDY_ROOT = Path("build/study")
FINE_STEP_PS = 0.1
FINE_VERSION = "1"
FINE_PROBE_TAIL_PS = 1000.0
FINE_PROBE_STEPS = 400.0
FINE_TAIL_DELAY = 1.25
FINE_TAIL_SLEW = 2.5
FINE_TAIL_PS = 30.0
FINE_RETRIES = 4
BOUND_PS = 0.2
BOUND_PCT = 0.2
WAVEFORMS = ("ecsm_rise", "ecsm_fall")
ARCS = (
    ("ss_560mv_100c", "INVx1", "A-Y"),
    ("ss_560mv_100c", "XNOR2xp5", "A-Y-nB"),
    ("ss_560mv_100c", "FAx1", "A-SN-B_nCI"),
    ("ff_770mv_0c", "INVx1", "A-Y"),
    ("ff_770mv_0c", "XNOR2xp5", "A-Y-nB"),
    ("ff_770mv_0c", "FAx1", "A-SN-B_nCI"),
)
RESULT_FIELDS = {
    "policy": str,
    "corner": str,
    "cell": str,
    "arc": str,
    "grid": list,
    "points": int,
    "processes": int,
    "ngspice_cpu_seconds": (int, float),
    "job_cpu_seconds": (int, float),
    "worst": dict,
    "worst_ecsm_ps": (int, float),
    "passed": bool,
}


# the policy at 31fd649, kept as it was so that the study can measure it


class BeforePolicy(ArcSimulator):
    """The policy at 31fd649: a tenth of the smaller of ramp and expected slew, capped at 2 ps."""

    first_tail_ps = 500.0
    first_step_ps = 0.25
    steps_per_edge = 10.0
    old_min_step_ps = 0.05
    old_max_step_ps = 2.0

    def _estimate(self, output_edge, points):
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

    def _old_step(self, ramp, expected_slew):
        return min(max(min(ramp, expected_slew) / self.steps_per_edge, self.old_min_step_ps), self.old_max_step_ps)

    def _old_window(self, slew, estimate):
        ramp = slew / 0.8
        middle = RAMP_START_PS + ramp / 2
        if estimate is None:
            return middle + self.first_tail_ps + ramp / 2, self.first_step_ps
        delay, expected_slew = estimate
        tail = 1.5 * max(delay, 0.0) + 3 * max(expected_slew, 1.0) + 30.0
        stop = max(middle + tail, RAMP_START_PS + ramp + 20.0)
        return stop, self._old_step(ramp, expected_slew)

    def simulate(self, points):
        if len(self.known["rise"]) < 4 and len(points) > 4:
            slews = [point[0] for point in points]
            loads = [point[1] for point in points]
            extremes = list(
                dict.fromkeys((slew, load) for slew in (min(slews), max(slews)) for load in (min(loads), max(loads)))
            )
            first = self.simulate(extremes)
            rest = self.simulate([point for point in points if point not in first])
            return {**first, **rest}
        for input_rises in (True, False):
            output_rises = self.arc.output_rises(input_rises)
            output_edge = "rise" if output_rises else "fall"
            estimates = self._estimate(output_edge, points)
            windows = {point: self._old_window(point[0], estimates[point]) for point in points}
            found = _resolve_fixed(self, input_rises, output_rises, points, windows, characterise.RETRIES, "run")
            self.known[output_edge].update(found)
        return {point: point_tables({"rise": self.known["rise"][point], "fall": self.known["fall"][point]}) for point in points}


class TrialPolicy(BeforePolicy):
    """The first trial: a fiftieth of the larger of ramp and expected slew, no upper cap."""

    def _old_step(self, ramp, expected_slew):
        return max(max(ramp, expected_slew) / 50.0, self.old_min_step_ps)


class CornerOrder(ArcSimulator):
    """The new rule and check, with the old order: four corners, then every other point from them."""

    def _stages(self, output_edge, points):
        stages = super()._stages(output_edge, points)
        if len(stages) == 1:
            return stages
        return [stages[0], [point for stage in stages[1:] for point in stage]]

    def _estimate(self, output_edge, points):
        return BeforePolicy._estimate(self, output_edge, points)


class FixedProbeStep(ArcSimulator):
    """A probe keeps its step as its window doubles."""

    def _longer_window(self, slew, input_rises, window, probe):
        return super()._longer_window(slew, input_rises, window, False)


class NoStepCheck(ArcSimulator):
    """Each point keeps the step of its estimate."""

    def _too_coarse(self, point, input_rises, outcome):
        return None


class RampRule(ArcSimulator):
    """A step of the larger of ramp and output slew over step_divisor."""

    step_divisor = 50.0

    def _rule_step(self, ramp, delay, output_slew):
        step = max(ramp, output_slew, 0.0) / self.step_divisor
        return float(min(max(step, self.min_step_ps), self.max_step_ps))


class SlewRule(ArcSimulator):
    """A step of the output slew over step_divisor."""

    step_divisor = 50.0

    def _rule_step(self, ramp, delay, output_slew):
        step = max(output_slew, 0.0) / self.step_divisor
        return float(min(max(step, self.min_step_ps), self.max_step_ps))


# Every number of the study's own policies is pinned, so that a later change to ArcSimulator leaves them
# as they were run.
PINNED = {
    "probe_tail_ps": 500.0,
    "probe_steps": 200.0,
    "estimate_margin": 0.8,
    "min_step_ps": 0.05,
    "max_step_ps": 50.0,
    "tail_delay": 1.5,
    "tail_slew": 3.0,
    "tail_ps": 30.0,
    "step_bound_ps": 0.2,
    "step_bound_fraction": 0.002,
    "step_error_factor": 8.0,
}
TIGHT = {"tail_delay": 1.2, "tail_slew": 2.0, "tail_ps": 20.0}


def pinned(name, *bases, **changes):
    return type(name, bases or (ArcSimulator,), {**PINNED, **changes})


POLICIES = {
    "current": (ArcSimulator, "ArcSimulator as committed, run to confirm that it is the chosen policy"),
    "before": (BeforePolicy, "the policy at 31fd649: step min(ramp, slew)/10 within 0.05 to 2 ps from estimates of "
               "the four grid corners; corners first at 0.25 ps over 500 ps doubling"),
    "trial": (TrialPolicy, "the first trial: as before, with step max(ramp, slew)/50 and no upper cap"),
    "ramp50": (pinned("Ramp50", RampRule, FixedProbeStep), "the first trial's rule, max(ramp, slew)/50 (0.05 to "
               "50 ps), with bound8's probes, order and check"),
    "bound8": (pinned("Bound8", FixedProbeStep), "step sqrt(max(0.2 ps, 0.2% of min(|delay|, slew)) x slew / 8) "
               "within 0.05 to 50 ps, from the estimate x 0.8, checked against the point's own measured delay and "
               "slew and rerun when coarser; corners probed at window/200 over a 500 ps tail; first pass in three "
               "stages (corners, border, interior), each estimate from the nearest simulated points along its row, "
               "column or surrounding rectangle; window 1.5 delay + 3 slew + 30 ps after the input's mid-point"),
    "bound4": (pinned("Bound4", FixedProbeStep, step_error_factor=4.0), "as bound8 with the factor 4 (steps 1.4 "
               "times longer)"),
    "bound2": (pinned("Bound2", FixedProbeStep, step_error_factor=2.0), "as bound8 with the factor 2 (steps twice "
               "as long)"),
    "bound4-tight": (pinned("Bound4Tight", FixedProbeStep, step_error_factor=4.0, **TIGHT),
                     "as bound4 with a window of 1.2 delay + 2 slew + 20 ps after the input's mid-point"),
    "bound4-tight-probe": (pinned("Bound4TightProbe", step_error_factor=4.0, **TIGHT),
                           "as bound4-tight, with a probe's step doubled with its window, so that each probe "
                           "takes about 200 steps"),
    "bound8-tight-probe": (pinned("Bound8TightProbe", **TIGHT), "as bound4-tight-probe with the factor 8"),
    "bound8-corners": (pinned("Bound8Corners", CornerOrder, FixedProbeStep),
                       "as bound8, every first-pass point estimated from the four corners (the old order)"),
    "bound8-nocheck": (pinned("Bound8NoCheck", NoStepCheck, FixedProbeStep), "as bound8 without the check of the "
                       "step, so each point keeps the step of its estimate and the corners keep their probe's "
                       "coarse step"),
    "bound8-tight": (pinned("Bound8Tight", FixedProbeStep, **TIGHT),
                     "as bound8 with a window of 1.2 delay + 2 slew + 20 ps after the input's mid-point"),
    "slew50": (pinned("Slew50", SlewRule, FixedProbeStep), "step slew/50 (0.05 to 50 ps) of the output slew alone, "
               "with bound8's probes, order and check"),
    "slew30": (pinned("Slew30", SlewRule, FixedProbeStep, step_divisor=30.0), "as slew50 with step slew/30"),
}


# The fine reference takes its window from a probe of the point alone, so that its results are cached once
# and shared by every policy.


class FineCache(spice.Cache):
    """The fine reference's cache, keyed by the measurement code and not by the policy's."""

    def code_digest(self):
        measure = (Path(__file__).resolve().parent / "measure.py").read_bytes()
        return hashlib.sha256(measure + f"fine {FINE_VERSION}".encode()).hexdigest()


def fine_windows(point, probe):
    """Stop and step of the fine run of a point, from its probe alone."""
    slew = point[0]
    ramp = slew / 0.8
    middle = RAMP_START_PS + ramp / 2
    tail = FINE_TAIL_DELAY * max(probe["delay"], 0.0) + FINE_TAIL_SLEW * max(probe["slew"], 1.0) + FINE_TAIL_PS
    stop = max(middle + tail, RAMP_START_PS + ramp + 20.0)
    return float(np.ceil(stop / 10.0) * 10.0), FINE_STEP_PS


def _resolve_fixed(simulator, input_rises, output_rises, points, windows, retries, what):
    pending, done, reasons = list(points), {}, {}
    for _ in range(retries + 1):
        measured = simulator._run_batch(input_rises, output_rises, pending, windows)
        still = []
        for point in pending:
            outcome = measured[point]
            if isinstance(outcome, str):
                reasons[point] = outcome
                stop, step = windows[point]
                middle = RAMP_START_PS + point[0] / 0.8 / 2
                windows[point] = (middle + 2 * (stop - middle), step)
                simulator.window_reruns += 1
                still.append(point)
            else:
                done[point] = outcome
        pending = still
        if not pending:
            return done
    point = pending[0]
    raise UnresolvedPoint(
        f"{simulator.cell.name} {simulator.arc.name}: {what} of point slew {point[0]:g} ps, load {point[1]:g} fF "
        f"did not resolve: {reasons[point]}"
    )


def _fine_task(task):
    """Probe, then run at the fine step, the points of one chunk, as {point: {edge: outcome}}."""
    catalogue_path, kit_root, flavour, corner_name, cell_name, arc_name, points, name, root = task
    from .cells import Catalogue

    description, cell = kit.corner_cell(Catalogue(catalogue_path), flavour, corner_name, cell_name, kit_root)
    arc = find_arc(cell, arc_name)
    run = spice.Run(name, Path(root) / "fine" / "run")
    cache = FineCache(Path(root) / "fine" / "cache", measurer=ArcSimulator.__module__)
    simulator = ArcSimulator(description, cell, arc, run, cache)
    points = [tuple(point) for point in points]
    found = {point: {} for point in points}
    for input_rises in (True, False):
        output_rises = arc.output_rises(input_rises)
        edge_name = "rise" if output_rises else "fall"
        probe_windows = {}
        for point in points:
            stop = RAMP_START_PS + point[0] / 0.8 + FINE_PROBE_TAIL_PS
            probe_windows[point] = (stop, stop / FINE_PROBE_STEPS)
        probes = _resolve_fixed(simulator, input_rises, output_rises, points, probe_windows, FINE_RETRIES, "probe")
        windows = {point: fine_windows(point, probes[point]) for point in points}
        fine = _resolve_fixed(simulator, input_rises, output_rises, points, windows, FINE_RETRIES, "fine run")
        for point in points:
            found[point][edge_name] = fine[point]
    run.clean()
    return found, run.ngspice_seconds


def fine_reference(
    catalogue_path, flavour, corner_name, cell_name, arc_name, points, jobs=1, kit_root="build/kit", root=STUDY_ROOT
):
    """Fine tables of every point, run in up to jobs worker processes, each with one ngspice at a time."""
    ordered = sorted(dict.fromkeys(tuple(point) for point in points), key=lambda p: (-p[1], -p[0]))
    chunks = [ordered[index::max(len(ordered) // 3, 1)] for index in range(max(len(ordered) // 3, 1))]
    stem = f"{corner_name}-{cell_name}-{arc_name}-{os.getpid()}"
    tasks = [
        (str(catalogue_path), str(kit_root), flavour, corner_name, cell_name, arc_name, chunk, f"{stem}-{index}", str(root))
        for index, chunk in enumerate(chunks)
    ]
    results, seconds = {}, 0.0
    if jobs <= 1:
        outputs = map(_fine_task, tasks)
    else:
        pool = ProcessPoolExecutor(max_workers=jobs)
        outputs = pool.map(_fine_task, tasks)
    for found, spent in outputs:
        results.update(found)
        seconds += spent
    if jobs > 1:
        pool.shutdown()
    return {point: point_tables({"rise": edges["rise"], "fall": edges["fall"]}) for point, edges in results.items()}, seconds


# the comparison


def bound(fine_value):
    return max(BOUND_PS, BOUND_PCT / 100 * abs(fine_value))


def compare(candidate, fine, tables=TABLES):
    """Every table entry of candidate against fine: the entries, the worst by bound ratio and pass or fail.

    candidate and fine map (slew, load) to {table: ps}; every point of candidate must be in fine.
    """
    entries = []
    for point in sorted(candidate):
        if point not in fine:
            raise UvdropError(f"no fine result at slew {point[0]:g} ps, load {point[1]:g} fF")
        for name in tables:
            value, reference = float(candidate[point][name]), float(fine[point][name])
            difference = value - reference
            limit = bound(reference)
            entries.append(
                {
                    "table": name,
                    "slew": point[0],
                    "load": point[1],
                    "candidate": value,
                    "fine": reference,
                    "difference": difference,
                    "bound": limit,
                    "ratio": abs(difference) / limit,
                }
            )
    if not entries:
        raise UvdropError("nothing to compare")
    worst = max(entries, key=lambda entry: entry["ratio"])
    return {"entries": entries, "worst": worst, "passed": all(entry["ratio"] <= 1.0 for entry in entries)}


def worst_ecsm(candidate, fine):
    worst = 0.0
    for point in candidate:
        for name in WAVEFORMS:
            for value, reference in zip(candidate[point][name], fine[point][name], strict=True):
                worst = max(worst, abs(value - reference))
    return worst


def describe_worst(worst):
    return (
        f"{worst['table']} at slew {worst['slew']:g} ps, load {worst['load']:g} fF: {worst['candidate']:.3f} ps "
        f"against {worst['fine']:.3f} ps ({worst['difference']:+.3f} ps, bound {worst['bound']:.3f} ps)"
    )


# runs and results


def git_commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return found.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def result_path(policy, corner_name, cell_name, arc_name, root=STUDY_ROOT):
    return Path(root) / "results" / policy / corner_name / cell_name / f"{arc_name}.json"


def run_candidate(catalogue, policy, corner_name, cell_name, arc_name, flavour="R", kit_root="build/kit", root=STUDY_ROOT):
    """One whole arc under a policy with an empty cache: its tables, grid and CPU."""
    if policy not in POLICIES:
        raise UvdropError(f"unknown policy {policy}; known: {', '.join(POLICIES)}")
    kind = POLICIES[policy][0]
    description, cell = kit.corner_cell(catalogue, flavour, corner_name, cell_name, kit_root)
    arc = find_arc(cell, arc_name)
    index = description["cells"][cell.name]["index"][arc.output]
    label = f"{corner_name}-{cell.name}-{arc.name}"
    cache_root = Path(root) / policy / "cache" / label
    shutil.rmtree(cache_root, ignore_errors=True)
    run = spice.Run(label, Path(root) / policy / "run")
    simulator = kind(description, cell, arc, run, spice.Cache(cache_root, measurer=kind.__module__))
    started = spice.process_seconds()
    refinement = Refinement(index["slew"], index["load"], simulator.simulate, TABLES)
    refinement.run()
    job_cpu = spice.process_seconds() - started
    run.clean()
    grid = refinement.grid_points()
    steps = [simulator.known[edge][point]["step"] for edge in ("rise", "fall") for point in grid]
    return {
        "tables": {point: refinement.values[point] for point in grid},
        "slews": refinement.slews,
        "loads": refinement.loads,
        "points": len(refinement.values),
        "processes": run.processes,
        "ngspice_cpu_seconds": run.ngspice_seconds,
        "job_cpu_seconds": job_cpu,
        "step_reruns": getattr(simulator, "step_reruns", 0),
        "window_reruns": getattr(simulator, "window_reruns", 0),
        "passes": refinement.passes,
        "largest_step_ps": max(steps),
        "smallest_step_ps": min(steps),
    }


def study_run(catalogue, catalogue_path, policy, corner_name, cell_name, arc_name, jobs=1, flavour="R"):
    candidate = run_candidate(catalogue, policy, corner_name, cell_name, arc_name, flavour)
    fine, fine_seconds = fine_reference(catalogue_path, flavour, corner_name, cell_name, arc_name, list(candidate["tables"]), jobs)
    compared = compare(candidate["tables"], fine)
    by_table = {}
    for name in TABLES:
        entries = [entry for entry in compared["entries"] if entry["table"] == name]
        by_table[name] = max(entries, key=lambda entry: entry["ratio"])
    data = {
        "policy": policy,
        "policy_text": POLICIES[policy][1],
        "corner": corner_name,
        "cell": cell_name,
        "arc": arc_name,
        "grid": [len(candidate["slews"]), len(candidate["loads"])],
        "index_1": candidate["slews"],
        "index_2": candidate["loads"],
        "points": candidate["points"],
        "processes": candidate["processes"],
        "ngspice_cpu_seconds": candidate["ngspice_cpu_seconds"],
        "job_cpu_seconds": candidate["job_cpu_seconds"],
        "step_reruns": candidate["step_reruns"],
        "window_reruns": candidate["window_reruns"],
        "passes": candidate["passes"],
        "largest_step_ps": candidate["largest_step_ps"],
        "smallest_step_ps": candidate["smallest_step_ps"],
        "fine_cpu_seconds_this_run": fine_seconds,
        "worst": compared["worst"],
        "worst_by_table": by_table,
        "worst_ecsm_ps": worst_ecsm(candidate["tables"], fine),
        "passed": compared["passed"],
        "failing_entries": sum(entry["ratio"] > 1.0 for entry in compared["entries"]),
        "entries": len(compared["entries"]),
        "commit": git_commit(),
        "date": datetime.date.today().isoformat(),
    }
    path = result_path(policy, corner_name, cell_name, arc_name)
    files.write_json(path, data)
    return path, data


def load_result(path):
    """A run's result JSON, checked field by field. A missing or garbled file is an error."""
    data = files.read_json(path, "step-study result")
    if not isinstance(data, dict):
        raise UvdropError(f"garbled step-study result {path}: not an object")
    for name, kind in RESULT_FIELDS.items():
        value = data.get(name)
        if not isinstance(value, kind) or (kind != bool and isinstance(value, bool)):
            raise UvdropError(f"garbled step-study result {path}: field {name} is missing or not a {kind}")
    for name in ("difference", "bound", "ratio", "candidate", "fine"):
        value = data["worst"].get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not np.isfinite(value):
            raise UvdropError(f"garbled step-study result {path}: worst entry has no number for {name}")
    return data


# the report

COMMANDS = (
    "uvdrop step-study startup",
    "uvdrop step-study fine --corner CORNER --cell CELL --arc ARC --jobs 3",
    "uvdrop step-study run --policy POLICY --corner CORNER --cell CELL --arc ARC",
    "uvdrop step-study report --chosen CHOSEN --policy POLICY ...",
)


def short_arc(arc):
    corner_name, cell_name, _ = arc
    return f"{cell_name} {corner_name.split('_')[0]}"


def report(policies, chosen, out=STUDY_ROOT / "step_study.md", summary=STUDY_ROOT / "summary.json", root=STUDY_ROOT):
    """The study's markdown section and summary JSON, from every run of the given policies on the six arcs."""
    for policy in policies:
        if policy not in POLICIES:
            raise UvdropError(f"unknown policy {policy}")
    if chosen not in policies or "before" not in policies:
        raise UvdropError("the report needs the before policy and the chosen one among its policies")
    results = {}
    for policy in policies:
        for arc in ARCS:
            results[(policy, *arc)] = load_result(result_path(policy, *arc, root=root))
    startup_path = Path(root) / "startup.json"
    startup_rows = files.read_json(startup_path, "start-up measurement") if startup_path.exists() else None
    commits = sorted({data["commit"] for data in results.values()})
    dates = sorted({data.get("date", "") for data in results.values()})
    totals = {policy: sum(results[(policy, *arc)]["ngspice_cpu_seconds"] for arc in ARCS) for policy in policies}
    worst = {policy: max(results[(policy, *arc)]["worst"]["ratio"] for arc in ARCS) for policy in policies}
    holds = {policy: all(results[(policy, *arc)]["passed"] for arc in ARCS) for policy in policies}
    # current is the chosen policy run again as committed, so it does not compete with it
    holding = [policy for policy in policies if holds[policy] and policy != "current"]
    fastest = min(holding, key=lambda policy: totals[policy]) if holding else None
    lines = [
        "<!-- Generated by `uvdrop step-study report` from the JSON of its runs; do not edit. -->",
        "",
        "## Step policy study",
        "",
        f"Written on {datetime.date.today().isoformat()} at commit {git_commit()} from runs made on "
        f"{', '.join(dates)} at commits {', '.join(commits)}, with:",
        "",
        *[f"    {command}" for command in COMMANDS],
        "",
        "Each run takes one whole arc through the grid refinement under one policy with an empty cache, one "
        "ngspice process at a time and each single-threaded, as a make job runs it, and records the ngspice "
        "CPU of the arc. It then simulates every point of the arc's final grid at a largest step of 0.1 ps, "
        "over a window set by a coarse probe of that point alone (so the fine results are shared by every "
        "policy), and compares every entry of cell_rise, rise_transition, cell_fall and fall_transition. An "
        f"entry holds when |candidate - fine| <= max({BOUND_PS:g} ps, {BOUND_PCT:g}% of fine); the ratio is "
        "|candidate - fine| over that bound, so a ratio above 1 misses. ECSM times are compared too and "
        "reported, but not gated. CPU times were taken on a machine shared with other jobs, four study runs at "
        "once, and the same run repeated under a different load differed by up to 30%, so differences of a "
        "few percent between policies are noise.",
        "",
        "### Policies",
        "",
        "| Policy | What it does |",
        "| --- | --- |",
        *[f"| {policy} | {POLICIES[policy][1]} |" for policy in policies],
        "",
    ]
    if startup_rows:
        lines += [
            "### ngspice process start",
            "",
            "CPU of one ngspice process that loads an arc's deck (models, OSDI module, netlist) and runs nothing, "
            "and of one that also runs a 1 ps transient (device set-up and operating point), median of five. "
            "A process start costs far less than one point, so a pass may use a batch per stage.",
            "",
            "| Corner | Cell | load only (s) | load and a 1 ps transient (s) |",
            "| --- | --- | --- | --- |",
            *[
                f"| {row['corner']} | {row['cell']} | {row['load_only']:.3f} | {row['one_transient']:.3f} |"
                for row in startup_rows
            ],
            "",
        ]
    header = " | ".join(short_arc(arc) for arc in ARCS)
    lines += [
        "### CPU and worst table difference",
        "",
        "Each cell gives the ngspice CPU of the whole arc in seconds and the worst ratio over its table "
        "entries; a ratio marked ! misses the bound. The arcs are INVx1 A-Y, XNOR2xp5 A-Y-nB and "
        "FAx1 A-SN-B_nCI at ss_560mv_100c (ss) and ff_770mv_0c (ff).",
        "",
        f"| Policy | {header} | six arcs (s) | worst ratio | holds |",
        "| --- |" + " --- |" * (len(ARCS) + 3),
    ]
    for policy in policies:
        cells = []
        for arc in ARCS:
            data = results[(policy, *arc)]
            mark = "" if data["passed"] else " !"
            cells.append(f"{data['ngspice_cpu_seconds']:.1f} s, {data['worst']['ratio']:.2f}{mark}")
        lines.append(
            f"| {policy} | {' | '.join(cells)} | {totals[policy]:.1f} | {worst[policy]:.2f} "
            f"| {'yes' if holds[policy] else 'no'} |"
        )
    lines += [
        "",
        f"The fastest policy that holds on all six arcs is {fastest or 'none'}"
        + (f" ({totals[fastest]:.1f} s)." if fastest else "."),
        "",
        "### Runs in detail",
        "",
        f"The runs of the policy before and of {chosen}. Reruns count runs repeated because the step proved "
        "coarser than the rule for the measured slew (step) or because the window was short (window). Share is "
        "ngspice's part of the job's CPU.",
        "",
        "| Policy | Arc | Grid | Points | Processes | Reruns (step, window) | Steps (ps) | Share | Worst table entry "
        "| Worst ECSM (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for (policy, *arc), data in results.items():
        if policy not in ("before", chosen):
            continue
        share = data["ngspice_cpu_seconds"] / data["job_cpu_seconds"] if data["job_cpu_seconds"] else 0.0
        entry = data["worst"]
        lines.append(
            f"| {policy} | {short_arc(arc)} | {data['grid'][0]} x {data['grid'][1]} | {data['points']} "
            f"| {data['processes']} | {data.get('step_reruns', 0)}, {data.get('window_reruns', 0)} "
            f"| {data.get('smallest_step_ps', 0):.2f} to {data.get('largest_step_ps', 0):.2f} | {100 * share:.1f}% "
            f"| {entry['table']} at {entry['slew']:g} ps, {entry['load']:g} fF: {entry['difference']:+.3f} ps "
            f"(bound {entry['bound']:.3f}) | {data['worst_ecsm_ps']:.2f} |"
        )
    lines += [
        "",
        f"### ngspice CPU per arc, before (the policy at 31fd649) and after ({chosen}, ArcSimulator's policy now)",
        "",
        "| Arc | before (s) | after (s) | speed-up | before worst ratio | after worst ratio |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for arc in ARCS:
        before, after = results[("before", *arc)], results[(chosen, *arc)]
        lines.append(
            f"| {arc[1]} {arc[2]} {arc[0]} | {before['ngspice_cpu_seconds']:.1f} | {after['ngspice_cpu_seconds']:.1f} "
            f"| {before['ngspice_cpu_seconds'] / after['ngspice_cpu_seconds']:.1f}x | {before['worst']['ratio']:.2f} "
            f"| {after['worst']['ratio']:.2f} |"
        )
    lines.append(
        f"| six arcs | {totals['before']:.1f} | {totals[chosen]:.1f} | {totals['before'] / totals[chosen]:.1f}x "
        f"| {worst['before']:.2f} | {worst[chosen]:.2f} |"
    )
    lines.append("")
    files.write_atomic(Path(out), "\n".join(lines))
    slim = []
    for data in results.values():
        run = {key: value for key, value in data.items() if key not in ("index_1", "index_2", "policy_text")}
        run["worst_ratio_by_table"] = {
            name: entry["ratio"] for name, entry in data.get("worst_by_table", {}).items()
        }
        run.pop("worst_by_table", None)
        slim.append(run)
    files.write_json(
        Path(summary),
        {
            "chosen": chosen,
            "fastest_holding": fastest,
            "policies": {policy: POLICIES[policy][1] for policy in policies},
            "startup": startup_rows,
            "runs": slim,
        },
    )
    return out


def startup(catalogue, flavour="R", kit_root="build/kit", repeats=5):
    """CPU of one ngspice process that loads an arc's deck, with nothing run and with one 1 ps transient."""
    rows = []
    for corner_name, cell_name, arc_name in ARCS:
        description, cell = kit.corner_cell(catalogue, flavour, corner_name, cell_name, kit_root)
        arc = find_arc(cell, arc_name)
        run = spice.Run(f"startup-{corner_name}-{cell_name}", STUDY_ROOT / "startup")
        simulator = ArcSimulator(description, cell, arc, run, spice.Cache(STUDY_ROOT / "startup" / "cache", measurer=ArcSimulator.__module__))
        header = simulator.decks["rise"]
        measured = {}
        for name, points in (("load_only", "echo loaded"), ("one_transient", "tran 0.1p 1p")):
            seconds = []
            for _ in range(repeats):
                before = run.ngspice_seconds
                run.simulate(header.replace("{points}", points), name)
                seconds.append(run.ngspice_seconds - before)
            measured[name] = float(np.median(seconds))
        run.clean()
        rows.append({"corner": corner_name, "cell": cell_name, **measured})
    files.write_json(STUDY_ROOT / "startup.json", rows)
    return rows
