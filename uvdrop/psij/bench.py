import math
import os
import time

import numpy as np

from .. import spice
from ..errors import UvdropError
from . import coefficients, extract, judge, model, netlist, noise, reference, stamp, trajectory
from .judge import DIRECTIONS
from .load import load_capacitance
from .setup import corner_setup
from .stamp import SOURCES

OUTPUTS = ("n1", "n2", "n3", "out")
INPUTS = ("in", "n1", "n2", "n3")
ZERO = 0.0


def model_harmonics(amplitude):
    return {source: noise.harmonics(source, amplitude) for source in SOURCES}


def output_instants(bits, one_bit, direction):
    """t_m of each output edge of one direction in the pattern transient's time.

    Four inverting stages make the output follow the input, so each output edge lies where the one-bit
    run puts it after the input ramp of the same direction.
    """
    entry = one_bit[direction]
    offset = entry["t_m"] - entry["input_start"]
    rising = direction == "rise"
    if entry["input_start"] != next(edge.start for edge in noise.one_bit_edges() if edge.rising == rising):
        raise UvdropError(f"the one-bit run's {direction} output edge does not follow the input edge of the same direction")
    instants = [edge.start + offset for edge in noise.input_edges(bits) if edge.rising == rising]
    if not instants:
        raise UvdropError(f"the data pattern has no {direction} edge")
    return np.array(instants)


class EdgeModel:
    """Both models of one output edge direction, built from its trajectory and AC extraction."""

    def __init__(self, stages, one_bit_edge, extraction, load):
        self.systems = stamp.chain_systems(stages, extraction, OUTPUTS, INPUTS)
        self.times = np.asarray(extraction["times"], dtype=float)
        if not math.isclose(self.times[-1], one_bit_edge["t_m"], rel_tol=0, abs_tol=1e-18):
            raise UvdropError("the AC samples do not end at the trajectory's t_m")
        self.slope = model.output_slope(one_bit_edge["fine"], one_bit_edge["t_m"])
        frequencies = {source: sorted({frequency for _, frequency, _ in noise.harmonics(source, 1.0)} | {ZERO}) for source in SOURCES}
        self.resolved = model.edge_resolved(self.systems, load, self.times, frequencies)
        self.frozen = {}
        for position, source in enumerate(SOURCES):
            for frequency in frequencies[source]:
                self.frozen[(source, frequency)] = complex(model.frozen_output(self.systems, load, 2 * math.pi * frequency)[position])

    def psij(self, harmonics, instants, frozen=False):
        response = model.frozen_response(self.frozen) if frozen else model.resolved_response(self.resolved)
        voltage = model.edge_voltage(harmonics, instants, response)
        return model.peak_to_peak(model.time_interval_error(voltage, self.slope)) * 1e12

    def sensitivity(self, source, frozen=False):
        """TIE per volt of a constant shift of one rail, in ps/V."""
        voltage = self.frozen[(source, ZERO)].real if frozen else self.resolved[(source, ZERO, "cos")]
        return float(model.time_interval_error(voltage, self.slope)) * 1e12


def build_models(setup, load, cache_root=spice.CACHE_ROOT, run_root=spice.RUN_ROOT, log=None):
    """The models of both edge directions, with the ngspice CPU seconds that their runs took.

    The trajectory and the AC extraction come from the cache where they were run before; the seconds
    are those stored with each entry, so that a warm cache reports the same cost.
    """
    started = time.process_time()
    one_bit = trajectory.trajectory(setup, load, cache_root, run_root, log)
    stages = netlist.read_chain(setup)
    cache = spice.Cache(cache_root, measurer=extract.MEASURER, log=log)
    run = spice.Run(f"psij-{setup.corner}-extract", run_root)
    models = {}
    extractions = {}
    for direction in DIRECTIONS:
        extractions[direction] = extract.extract(setup, stages, one_bit[direction], run, cache)
        models[direction] = EdgeModel(stages, one_bit[direction], extractions[direction], load)
    run.clean()
    seconds = {
        "trajectory": float(one_bit["cpu_seconds"]),
        "extraction": sum(entry["cpu_seconds"] for entry in extractions.values()),
        "stamping": time.process_time() - started,
    }
    return models, one_bit, stages, extractions, seconds


def coefficient_tables(setup, stages, one_bit, extractions, load, cache_root=spice.CACHE_ROOT, run_root=spice.RUN_ROOT, log=None):
    """Each stage's parameters at t_m from the AC extraction and from the operating-point variables, with
    the paper's coefficients from the AC values, by output edge."""
    cache = spice.Cache(cache_root, measurer=extract.MEASURER, log=log)
    run = spice.Run(f"psij-{setup.corner}-operating", run_root)
    tables = {}
    for direction in DIRECTIONS:
        admittance = coefficients.from_admittance(stages, extractions[direction])
        variables = coefficients.from_operating_points(stages, extract.operating_points(setup, stages, one_bit[direction], run, cache))
        tables[direction] = {
            "admittance": admittance,
            "operating_points": variables,
            "paper": coefficients.paper_coefficients(admittance, load),
        }
    run.clean()
    return tables


def millivolts(amplitude):
    return int(round(amplitude * 1000))


def default_jobs():
    return len(os.sched_getaffinity(0))


def chain_bench(corner, bits=noise.PATTERN_BITS, amplitudes=noise.AMPLITUDES, jobs=None, cache_root=spice.CACHE_ROOT, run_root=spice.RUN_ROOT, log=None):
    """The first example at one corner: ngspice's PSIJ and both models' at every amplitude, judged.

    PSIJ is in ps by direction and amplitude in mV. The reference transients run first, in parallel;
    the models follow from the one-bit trajectory and the AC extraction.
    """
    setup = corner_setup(corner)
    load = load_capacitance(corner, cache_root=cache_root, run_root=run_root)
    runs = reference.sweep(setup, load, jobs or default_jobs(), amplitudes, bits, cache_root=cache_root, run_root=run_root)
    measured = reference.jitter(runs)

    started = time.process_time()
    models, one_bit, stages, extractions, seconds = build_models(setup, load, cache_root, run_root, log)
    pattern = noise.prbs7(bits)
    instants = {direction: output_instants(pattern, one_bit, direction) for direction in DIRECTIONS}
    resolved, frozen, ngspice = ({direction: {} for direction in DIRECTIONS} for _ in range(3))
    for amplitude, found in measured.items():
        harmonics = model_harmonics(amplitude)
        for direction in DIRECTIONS:
            resolved[direction][millivolts(amplitude)] = models[direction].psij(harmonics, instants[direction])
            frozen[direction][millivolts(amplitude)] = models[direction].psij(harmonics, instants[direction], frozen=True)
            ngspice[direction][millivolts(amplitude)] = found["psij"][direction] * 1e12
    seconds["superposition"] = time.process_time() - started - seconds["stamping"]
    model_seconds = sum(seconds.values())
    reference_seconds = sum(run["cpu_seconds"] for run in runs.values())

    judged = judge.figures(resolved, frozen, ngspice)
    return {
        "coefficients": coefficient_tables(setup, stages, one_bit, extractions, load, cache_root, run_root, log),
        "corner": corner,
        "bits": bits,
        "load": load,
        "max_step": reference.MAX_STEP,
        "amplitudes_mv": [millivolts(amplitude) for amplitude in amplitudes],
        "psij_ps": {"edge_resolved": resolved, "frozen": frozen, "ngspice": ngspice},
        "judged": judged,
        "slopes": {direction: models[direction].slope for direction in DIRECTIONS},
        "t_m": {direction: one_bit[direction]["t_m"] for direction in DIRECTIONS},
        "samples": {direction: len(models[direction].times) for direction in DIRECTIONS},
        "sensitivities": {
            kind: {source: {direction: models[direction].sensitivity(source, frozen=kind == "frozen") for direction in DIRECTIONS} for source in SOURCES}
            for kind in ("edge_resolved", "frozen")
        },
        "extraction": {direction: {key: extractions[direction][key] for key in ("frequency", "fallbacks", "fallback_methods", "quasi_static")} for direction in DIRECTIONS},
        "cpu_seconds": {"reference": reference_seconds, "model": model_seconds, "model_parts": seconds},
        "cached_transients": sum(1 for run in runs.values() if run["cached"]),
        "speedup": judge.speedup(reference_seconds, model_seconds),
    }


def printed_figures(result):
    judged = result["judged"]
    return {
        "bound_ratio_rise": judged["rise"]["bound_ratio"],
        "bound_ratio_fall": judged["fall"]["bound_ratio"],
        "small_signal_amplitudes": judged["small_signal_amplitudes"],
        "frozen_ratio_rise": judged["rise"]["frozen_ratio"],
        "frozen_ratio_fall": judged["fall"]["frozen_ratio"],
        "speedup": result["speedup"],
    }


def zero_check(corner, jobs=None, cache_root=spice.CACHE_ROOT, run_root=spice.RUN_ROOT, log=None):
    """The edge-resolved model at zero frequency against one-bit ngspice runs with each rail shifted."""
    setup = corner_setup(corner)
    load = load_capacitance(corner, cache_root=cache_root, run_root=run_root)
    measured = reference.rail_sensitivity(setup, load, jobs=jobs or default_jobs(), cache_root=cache_root, run_root=run_root)
    models = build_models(setup, load, cache_root, run_root, log)[0]
    found = {source: {direction: models[direction].sensitivity(source) for direction in DIRECTIONS} for source in SOURCES}
    rows, misses = judge.zero_frequency(found, measured)
    return {"corner": corner, "shift": measured["shift"], "rows": rows, "misses": misses}
