import math

import numpy as np

from .. import spice
from ..errors import UvdropError
from ..raw import read_vectors
from ..results import is_number
from . import chain, noise

MEASURER = "uvdrop.psij.trajectory"
EDGES = ("rise", "fall")
SAMPLE_STEP = 0.5e-12
FINE_STEP = 0.05e-12
AHEAD = 10e-12
FINE_TAIL = 20e-12
TAIL = 300e-12
EDGE_FIELDS = ("t_m", "times", "nodes", "fine", "input_start", "input_mid")

# The model fits the output's slope over 0.5 ps either side of t_m, which spans four steps of 0.25 ps.
# Against a run at 0.05 ps, 0.25 ps moved t_m by at most 3 fs, the slope by 0.07% and the model's PSIJ
# at 20 mV by 0.09% at tt_700mv_25c, and took a fifth of the CPU (a script at commit 16eaff2, not kept).
MAX_STEP = 0.25e-12

# Node voltages are kept to 0.1 uV, a tenth of ngspice's default vntol, and those of the fine grid to
# 1 nV with its times to 1 as, which keeps the cached result to a few hundred kB.
VOLTAGE_DIGITS = 7
FINE_VOLTAGE_DIGITS = 9
FINE_TIME_DIGITS = 18


def one_bit_deck(setup, load):
    """The noiseless one-bit deck and the vector that it saves for each node name."""
    vectors = chain.node_vectors(setup)
    edges = noise.one_bit_edges()
    text = chain.deck(
        setup,
        load,
        edges,
        edges[-1].start + TAIL,
        MAX_STEP,
        list(vectors.values()),
        title="noiseless one-bit trajectory",
    )
    return text, vectors


def _grid_count(span, step):
    return int(math.ceil(span / step * (1 - 1e-12)))


def edge_trajectory(time, nodes, vdd, edge, t_m, input_mid):
    """The samples of one output edge from the node waveforms, all in s and V."""
    count = _grid_count(t_m - (edge.start - AHEAD), SAMPLE_STEP)
    times = t_m - SAMPLE_STEP * np.arange(count, -1, -1)
    if times[0] > edge.start - AHEAD:
        times = np.concatenate(([times[0] - SAMPLE_STEP], times))
    fine_count = _grid_count(t_m + FINE_TAIL - edge.start, FINE_STEP)
    fine = edge.start + FINE_STEP * np.arange(fine_count + 1)
    if times[0] < time[0] or fine[-1] > time[-1]:
        raise UvdropError(
            f"the one-bit run spans {time[0] * 1e12:.6g} to {time[-1] * 1e12:.6g} ps, "
            f"not the samples from {times[0] * 1e12:.6g} to {fine[-1] * 1e12:.6g} ps"
        )
    return {
        "t_m": float(t_m),
        "times": [float(value) for value in times],
        "nodes": {
            name: [round(float(value), VOLTAGE_DIGITS) for value in np.interp(times, time, voltage)]
            for name, voltage in nodes.items()
        },
        "fine": {
            "time": [round(float(value), FINE_TIME_DIGITS) for value in fine],
            "in": [round(float(value), FINE_VOLTAGE_DIGITS) for value in np.interp(fine, time, nodes["in"])],
            "out": [round(float(value), FINE_VOLTAGE_DIGITS) for value in np.interp(fine, time, nodes["out"])],
        },
        "input_start": float(edge.start),
        "input_mid": float(input_mid),
    }


def measure(time, nodes, vdd, edges):
    """The trajectory of each output edge of the one-bit run, by the direction of the chain output."""
    mid = vdd / 2
    outputs = chain.edge_crossings(time, nodes["out"], mid)
    inputs = chain.edge_crossings(time, nodes["in"], mid)
    result = {}
    for edge in edges:
        direction = "rise" if edge.rising else "fall"
        if len(outputs[direction]) != 1 or len(inputs[direction]) != 1:
            raise UvdropError(
                f"the one-bit run crosses VDD/2 {len(outputs[direction])} times at out and "
                f"{len(inputs[direction])} times at in on the {direction} edge, not once each"
            )
        t_m, input_mid = outputs[direction][0], inputs[direction][0]
        if not edge.start < input_mid < t_m:
            raise UvdropError(
                f"the {direction} output edge crosses VDD/2 at {t_m * 1e12:.6g} ps, "
                f"not after the input's mid-point at {input_mid * 1e12:.6g} ps"
            )
        result[direction] = edge_trajectory(time, nodes, vdd, edge, t_m, input_mid)
    return result


def valid(value):
    """A cached trajectory holds both edges, each with its fields and finite times."""
    if not isinstance(value, dict) or not all(isinstance(value.get(direction), dict) for direction in EDGES):
        return False
    if not is_number(value.get("cpu_seconds")):
        return False
    for direction in EDGES:
        entry = value[direction]
        if set(EDGE_FIELDS) - set(entry) or not all(is_number(entry[name]) for name in ("t_m", "input_start", "input_mid")):
            return False
        if not entry["times"] or entry["times"][-1] != entry["t_m"] or not isinstance(entry["nodes"], dict):
            return False
    return True


def trajectory(setup, load, cache_root=spice.CACHE_ROOT, run_root=spice.RUN_ROOT, log=None):
    """The noiseless one-bit trajectory of the chain at the setup's corner, with load in F on out.

    The result holds 'rise' and 'fall', named by the direction of the chain output, each with t_m, times,
    nodes, fine, input_start and input_mid, besides corner, vdd, load, max_step and the run's ngspice CPU
    seconds, which a cached result keeps. Times are in s and voltages in V against the clean ground.
    """
    text, vectors = one_bit_deck(setup, load)
    cache = spice.Cache(cache_root, measurer=MEASURER, log=log)
    key = cache.key(text, setup.deck_inputs())
    found = cache.get(key, valid=valid)
    if found is not None:
        return found

    run = spice.Run(f"psij-{setup.corner}-trajectory", run_root)
    returncode, errors, output = run.simulate(text, "trajectory")
    if returncode or errors:
        said = " / ".join(spice.causes(output)) or f"exit {returncode}"
        raise UvdropError(f"the one-bit run at {setup.corner} failed ({said}); see {run.current}")
    time, values = read_vectors(run.path(chain.RAW), list(vectors.values()))
    nodes = {name: values[vector] for name, vector in vectors.items()}
    result = measure(time, nodes, setup.vdd, noise.one_bit_edges())
    result.update(corner=setup.corner, vdd=setup.vdd, load=load, max_step=MAX_STEP, cpu_seconds=run.ngspice_seconds)
    cache.put(key, result)
    run.clean()
    return result
