from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import spice
from ..errors import UvdropError
from ..raw import read_vectors
from ..results import is_number
from . import chain, noise, trajectory

MEASURER = "uvdrop.psij.reference"
EDGES = ("rise", "fall")
VECTORS = ("v(in)", "v(out)")
RAIL_SHIFT = 0.01
JOBS = 3

# The largest step that the step study (uvdrop psij study) chose at every corner where it ran: the
# crossings of the 127-bit transient differ by less than 0.1 ps from those of a 0.1 ps run at reltol
# 1e-4. At tt_700mv_25c and ff_770mv_0c every step up to 20 ps held, but at ss_560mv_100c the crossings
# at 180 mV moved by 0.24 ps at 2 ps and by 0.07 ps at 1 ps.
MAX_STEP = 1e-12

STUDY_STEPS = (0.1e-12, 0.2e-12, 0.5e-12, 1e-12, 2e-12, 3e-12, 5e-12, 10e-12, 20e-12)
STUDY_REFERENCE_STEP = 0.1e-12
STUDY_REFERENCE_RELTOL = 1e-4
STUDY_AMPLITUDES = (0.02, 0.18)
STUDY_BOUND = 0.1e-12
STUDY_ROOT = Path("build/psij")


def millivolts(amplitude):
    return int(round(amplitude * 1000))


def read_crossings(path, vdd):
    """The output's crossings of VDD/2 in a chain raw file, in s, split by the direction of the output."""
    time, vectors = read_vectors(path, list(VECTORS))
    return chain.edge_crossings(time, vectors["v(out)"], vdd / 2)


def valid(value):
    """A cached transient holds its crossings of both directions and its CPU seconds as numbers."""
    if not isinstance(value, dict) or not is_number(value.get("cpu_seconds")):
        return False
    lists = [value.get(direction) for direction in EDGES]
    return all(isinstance(times, list) and all(is_number(time) for time in times) for times in lists)


def _transient(setup, load, edges, stop, max_step, title, cache_root, run_root, log=None, reltol=None, **rails):
    """One chain transient saving v(in) and v(out), cached by deck, with its crossings and CPU seconds."""
    text = chain.deck(setup, load, edges, stop, max_step, list(VECTORS), reltol=reltol, title=title, **rails)
    cache = spice.Cache(cache_root, measurer=MEASURER, log=log)
    key = cache.key(text, setup.deck_inputs())
    found = cache.get(key, valid=valid)
    if found is not None:
        return {**found, "cached": True}

    run = spice.Run(f"psij-{setup.corner}-reference", run_root)
    returncode, errors, output = run.simulate(text, "chain")
    if returncode or errors:
        said = " / ".join(spice.causes(output)) or f"exit {returncode}"
        raise UvdropError(f"the chain transient '{title}' at {setup.corner} failed ({said}); see {run.current}")
    found = read_crossings(run.path(chain.RAW), setup.vdd)
    expected = {"rise": sum(edge.rising for edge in edges), "fall": sum(not edge.rising for edge in edges)}
    for direction in EDGES:
        if len(found[direction]) != expected[direction]:
            raise UvdropError(
                f"the chain transient '{title}' at {setup.corner}: out crosses VDD/2 {len(found[direction])} times "
                f"on {direction} edges for {expected[direction]} such input edges; see {run.current}"
            )
    result = {**found, "cpu_seconds": run.ngspice_seconds}
    cache.put(key, result)
    run.clean()
    return {**result, "cached": False}


def transient(
    setup,
    load,
    amplitude,
    bits=noise.PATTERN_BITS,
    max_step=MAX_STEP,
    reltol=None,
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
    log=None,
):
    """One PRBS7 pattern transient with the same peak-to-peak amplitude in V on both rails.

    The result holds 'rise' and 'fall', the output's crossings of VDD/2 in s by the direction of the
    output, 'cpu_seconds' of the ngspice run that made them, 'cached' (True when the crossings came from
    the cache, with the stored CPU seconds), and amplitude, bits and max_step as asked.
    """
    pattern = noise.prbs7(bits)
    edges = noise.input_edges(pattern)
    title = f"{bits} bits, {millivolts(amplitude)} mV on both rails, largest step {max_step * 1e12:g} ps"
    if reltol is not None:
        title += f", reltol {reltol:g}"
    found = _transient(
        setup, load, edges, chain.pattern_stop(pattern), max_step, title, cache_root, run_root, log, reltol,
        supply=amplitude, ground=amplitude,
    )
    return {**found, "amplitude": amplitude, "bits": bits, "max_step": max_step}


def _transient_job(arguments):
    return transient(*arguments[:2], **arguments[2])


def run_jobs(setup, load, jobs, runs, cache_root, run_root):
    """Pattern transients in parallel processes, one ngspice run of one thread each.

    runs is a list of keyword sets of transient(). Processes rather than threads, because a Run counts
    the CPU seconds of every child that its process has waited for.
    """
    if not isinstance(jobs, int) or jobs < 1:
        raise UvdropError(f"the count of jobs must be a whole number of at least 1, not {jobs!r}")
    arguments = [(setup, load, {**run, "cache_root": cache_root, "run_root": run_root}) for run in runs]
    with ProcessPoolExecutor(max_workers=min(jobs, len(arguments))) as pool:
        return list(pool.map(_transient_job, arguments))


def sweep(
    setup,
    load,
    jobs,
    amplitudes=noise.AMPLITUDES,
    bits=noise.PATTERN_BITS,
    max_step=MAX_STEP,
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
):
    """The pattern transient of every amplitude, by amplitude."""
    runs = [{"amplitude": amplitude, "bits": bits, "max_step": max_step} for amplitude in amplitudes]
    return dict(zip(amplitudes, run_jobs(setup, load, jobs, runs, cache_root, run_root)))


def _crossing_lists(run, what):
    if run is None:
        raise UvdropError(f"missing transient: {what}")
    lists = {}
    for direction in EDGES:
        values = run.get(direction) if isinstance(run, dict) else None
        if not isinstance(values, list) or not all(is_number(value) for value in values):
            raise UvdropError(f"{what} holds no list of {direction} crossing times")
        lists[direction] = values
    return lists


def tie(noisy, noiseless):
    """TIE of every output edge in s, by direction: the noisy crossing less the noiseless crossing of the
    same edge, so that a late edge has a positive TIE."""
    noisy = _crossing_lists(noisy, "the noisy transient")
    noiseless = _crossing_lists(noiseless, "the noiseless transient")
    ties = {}
    for direction in EDGES:
        if not noiseless[direction]:
            raise UvdropError(f"the noiseless transient has no {direction} output crossing")
        if len(noisy[direction]) != len(noiseless[direction]):
            raise UvdropError(
                f"the noisy transient has {len(noisy[direction])} {direction} output crossings "
                f"and the noiseless one {len(noiseless[direction])}"
            )
        ties[direction] = [shifted - nominal for shifted, nominal in zip(noisy[direction], noiseless[direction])]
    return ties


def psij(ties):
    """PSIJ in s by direction: the largest TIE less the smallest."""
    result = {}
    for direction in EDGES:
        values = ties.get(direction) if isinstance(ties, dict) else None
        if not values:
            raise UvdropError(f"no {direction} TIE to take PSIJ from")
        result[direction] = max(values) - min(values)
    return result


def jitter(runs, amplitudes=None):
    """TIE and PSIJ of each noisy amplitude of a sweep against its amplitude 0, in s.

    runs maps each amplitude to its transient. Every amplitude asked for must be there, and so must 0.
    """
    amplitudes = [amplitude for amplitude in (amplitudes if amplitudes is not None else runs) if amplitude != 0]
    if 0 not in runs:
        raise UvdropError("missing transient: the sweep has no noiseless run at 0 mV")
    result = {}
    for amplitude in amplitudes:
        ties = tie(runs.get(amplitude), runs[0])
        result[amplitude] = {"tie": ties, "psij": psij(ties)}
    return result


def _rail_job(arguments):
    setup, load, rails, title, cache_root, run_root = arguments
    edges = noise.one_bit_edges()
    stop = edges[-1].start + trajectory.TAIL
    return _transient(setup, load, edges, stop, trajectory.MAX_STEP, title, cache_root, run_root, **rails)


def rail_sensitivity(setup, load, shift=RAIL_SHIFT, jobs=JOBS, cache_root=spice.CACHE_ROOT, run_root=spice.RUN_ROOT):
    """The zero-frequency sensitivity of each output edge to each rail, in ps/V.

    The one-bit run of the trajectory's step runs with the supply raised by shift, and again with the
    ground raised by shift, against the same run with no shift. The result maps 'supply' and 'ground' to
    the crossing shift per volt of the 'rise' and 'fall' output edges, with 'shift' in V.
    """
    if not shift > 0:
        raise UvdropError(f"a rail shift of {shift!r} V cannot give a sensitivity")
    cases = {
        "none": ({}, "noiseless one bit"),
        "supply": ({"supply_shift": shift}, f"one bit, supply raised by {shift * 1000:g} mV"),
        "ground": ({"ground_shift": shift}, f"one bit, ground raised by {shift * 1000:g} mV"),
    }
    arguments = [(setup, load, rails, title, cache_root, run_root) for rails, title in cases.values()]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(arguments)))) as pool:
        runs = dict(zip(cases, pool.map(_rail_job, arguments)))
    return {**rail_shifts(runs, shift), "shift": shift}


def rail_shifts(runs, shift):
    """Crossing shift per volt in ps/V of each rail's run against the unshifted one, by output edge."""
    nominal = _crossing_lists(runs.get("none"), "the unshifted one-bit run")
    result = {}
    for rail in ("supply", "ground"):
        shifted = _crossing_lists(runs.get(rail), f"the one-bit run with the {rail} shifted")
        result[rail] = {}
        for direction in EDGES:
            if len(nominal[direction]) != 1 or len(shifted[direction]) != 1:
                raise UvdropError(
                    f"the one-bit runs cross VDD/2 {len(nominal[direction])} and {len(shifted[direction])} times "
                    f"on the {direction} output edge, not once each"
                )
            result[rail][direction] = (shifted[direction][0] - nominal[direction][0]) / shift * 1e12
    return result


def worst_difference(runs, reference):
    """The largest difference in s between the same crossings of two runs."""
    worst = None
    for direction in EDGES:
        if len(runs[direction]) != len(reference[direction]) or not reference[direction]:
            raise UvdropError(
                f"runs of the step study cross {len(runs[direction])} and {len(reference[direction])} times on {direction} edges"
            )
        difference = float(np.max(np.abs(np.subtract(runs[direction], reference[direction]))))
        worst = difference if worst is None else max(worst, difference)
    return worst


def study_rows(runs, steps, reference, amplitudes):
    """One row per step: CPU seconds and worst crossing difference at each amplitude, 0 included, and worst
    TIE difference at each noisy amplitude, against the reference, in s and s of CPU.

    runs maps (amplitude, step) to a transient, with the reference under the step 'reference'.
    """
    rows = []
    for step in steps:
        row = {"max_step": step, "cpu_seconds": {}, "worst_crossing": {}, "worst_tie": {}}
        for amplitude in (0.0, *amplitudes):
            run, base = runs.get((amplitude, step)), runs.get((amplitude, reference))
            _crossing_lists(run, f"step {step * 1e12:g} ps at {millivolts(amplitude)} mV")
            _crossing_lists(base, f"the reference at {millivolts(amplitude)} mV")
            row["cpu_seconds"][amplitude] = run["cpu_seconds"]
            row["worst_crossing"][amplitude] = worst_difference(run, base)
            if amplitude:
                ties = tie(run, runs.get((0.0, step)))
                reference_ties = tie(base, runs.get((0.0, reference)))
                row["worst_tie"][amplitude] = worst_difference(ties, reference_ties)
        rows.append(row)
    return rows


def chosen_step(rows, bound=STUDY_BOUND):
    """The largest step whose worst crossing difference stays under bound at every amplitude of its row,
    or None when no step does."""
    passing = [row["max_step"] for row in rows if all(value < bound for value in row["worst_crossing"].values())]
    return max(passing) if passing else None


def step_study(
    setup,
    load,
    jobs=JOBS,
    steps=STUDY_STEPS,
    amplitudes=STUDY_AMPLITUDES,
    reference_step=STUDY_REFERENCE_STEP,
    reference_reltol=STUDY_REFERENCE_RELTOL,
    bits=noise.PATTERN_BITS,
    bound=STUDY_BOUND,
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
):
    """Crossing and TIE differences of the pattern transient at each largest step against a reference run
    at reference_step and reference_reltol, at amplitude 0 and each of amplitudes.

    The steps run with the project's options. The chosen step is the largest whose worst crossing
    difference stays under bound at 0 mV and at every amplitude.
    """
    # the longest runs first, so that the last ones to finish are short
    plan = [(amplitude, "reference", reference_reltol) for amplitude in (0.0, *amplitudes)]
    plan += [(amplitude, step, None) for step in sorted(steps) for amplitude in (0.0, *amplitudes)]
    requests = [
        {"amplitude": amplitude, "bits": bits, "max_step": reference_step if step == "reference" else step, "reltol": reltol}
        for amplitude, step, reltol in plan
    ]
    done = run_jobs(setup, load, jobs, requests, cache_root, run_root)
    runs = {(amplitude, step): run for (amplitude, step, _), run in zip(plan, done)}
    rows = study_rows(runs, steps, "reference", amplitudes)
    return {
        "corner": setup.corner,
        "bits": bits,
        "load": load,
        "reference_step": reference_step,
        "reference_reltol": reference_reltol,
        "reference_cpu_seconds": {amplitude: runs[(amplitude, "reference")]["cpu_seconds"] for amplitude in (0.0, *amplitudes)},
        "bound": bound,
        "rows": rows,
        "chosen_step": chosen_step(rows, bound),
    }


def study_table(study):
    """The step study as a Markdown table in ps and CPU seconds."""
    amplitudes = sorted(study["rows"][0]["worst_crossing"])
    noisy = [amplitude for amplitude in amplitudes if amplitude]
    head = ["Largest step (ps)"]
    head += [f"CPU at {millivolts(amplitude)} mV (s)" for amplitude in amplitudes]
    head += [f"worst crossing at {millivolts(amplitude)} mV (ps)" for amplitude in amplitudes]
    head += [f"worst TIE at {millivolts(amplitude)} mV (ps)" for amplitude in noisy]
    lines = ["| " + " | ".join(head) + " |", "|" + " --- |" * len(head)]
    for row in study["rows"]:
        cells = [f"{row['max_step'] * 1e12:g}"]
        cells += [f"{row['cpu_seconds'][amplitude]:.1f}" for amplitude in amplitudes]
        cells += [f"{row['worst_crossing'][amplitude] * 1e12:.4f}" for amplitude in amplitudes]
        cells += [f"{row['worst_tie'][amplitude] * 1e12:.4f}" for amplitude in noisy]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _by_millivolts(values):
    return {str(millivolts(amplitude)): value for amplitude, value in values.items()}


def json_ready(study):
    """The study with its amplitude keys in mV, since JSON keys are text."""
    columns = ("cpu_seconds", "worst_crossing", "worst_tie")
    rows = [{**row, **{name: _by_millivolts(row[name]) for name in columns}} for row in study["rows"]]
    return {**study, "rows": rows, "reference_cpu_seconds": _by_millivolts(study["reference_cpu_seconds"])}
