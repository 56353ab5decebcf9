import math

import numpy as np

from ..errors import UvdropError
from .stamp import SOURCES, solve_chain

SLOPE_SPAN = 0.5e-12
LEAST_SLOPE = 1e9

# Each interval between extraction samples is integrated in this many steps, with G and C taken
# linearly between the samples. With one step an interval PSIJ at 20 mV on the 31-bit pattern at
# tt_700mv_25c came out 2% to 3% below that with eight, and with four within 0.5% of it (a script
# at commit 48214e0, not kept).
SUBSTEPS = 4


def output_slope(fine, t_m):
    """α: the slope of the chain output at t_m, from a straight line fitted within SLOPE_SPAN of it."""
    time = np.asarray(fine["time"], dtype=float)
    output = np.asarray(fine["out"], dtype=float)
    near = np.abs(time - t_m) <= SLOPE_SPAN
    if np.count_nonzero(near) < 3:
        raise UvdropError(f"the one-bit waveform holds fewer than three points within {SLOPE_SPAN * 1e12:g} ps of t_m")
    slope = np.polyfit(time[near] - t_m, output[near], 1)[0]
    if not np.isfinite(slope) or abs(slope) < LEAST_SLOPE:
        raise UvdropError(f"the output's slope at t_m is {slope:g} V/s, which is no edge")
    return float(slope)


def _blocks(systems, sample, omega, sources):
    blocks = []
    for system in systems:
        size = len(system.nodes)
        admittance = system.conductance[sample] + 1j * omega * system.capacitance[sample]
        blocks.append((admittance[:, :size], -admittance[:, size:] @ sources))
    return blocks


def phasors(systems, load_capacitance, sample, omega):
    """Every node's phasor at one sample for a unit phasor on each rail, one column per source."""
    return solve_chain(_blocks(systems, sample, omega, np.eye(len(SOURCES))), 1j * omega * load_capacitance)


def frozen_output(systems, load_capacitance, omega):
    """b'_Q of each source at t_m: the output's phasor per unit rail phasor, the paper's frozen model."""
    last = phasors(systems, load_capacitance, -1, omega)[-1]
    return last[systems[-1].port_count - 1]


def _columns(frequencies):
    """Right-hand sides of the edge-resolved run: a sine and a cosine of each source's frequencies."""
    columns = []
    for source_index, source in enumerate(SOURCES):
        for frequency in frequencies[source]:
            for shape in ("sin", "cos") if frequency > 0 else ("cos",):
                columns.append((source, source_index, float(frequency), shape))
    return columns


def _source_values(columns, tau):
    values = np.zeros((len(SOURCES), len(columns)))
    for column, (_, source_index, frequency, shape) in enumerate(columns):
        angle = 2 * math.pi * frequency * tau
        values[source_index, column] = math.sin(angle) if shape == "sin" else math.cos(angle)
    return values


def edge_resolved(systems, load_capacitance, times, frequencies):
    """The output's response at t_m (the last sample) to sin(ωτ) and cos(ωτ) on each rail, τ = t - t_m.

    The system's conductances and capacitances are taken at each sample, linearly between samples, and
    integrated by backward Euler on the charges, d(C v)/dt, each step solved by the Thomas algorithm. The run starts from the phasor
    response of the first sample's system, as if the chain had sat there for ever.
    Returns {(source, frequency, shape): volts per volt of the rail}.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2 or not np.all(np.diff(times) > 0):
        raise UvdropError("the edge-resolved model needs rising sample times, at least two")
    samples = times.size
    for system in systems:
        if system.conductance.shape[0] != samples:
            raise UvdropError(f"stage {system.index} holds {system.conductance.shape[0]} samples, the edge {samples}")
    tau = times - times[-1]
    columns = _columns(frequencies)

    # start from the phasor response of each column
    voltages = [np.zeros((len(system.nodes), len(columns))) for system in systems]
    for frequency in sorted({column[2] for column in columns}):
        omega = 2 * math.pi * frequency
        response = phasors(systems, load_capacitance, 0, omega)
        rotation = np.exp(1j * omega * tau[0])
        for column, (_, source_index, column_frequency, shape) in enumerate(columns):
            if column_frequency != frequency:
                continue
            for stage, values in enumerate(response):
                turned = values[:, source_index] * rotation
                voltages[stage][:, column] = turned.imag if shape == "sin" else turned.real

    previous_sources = _source_values(columns, tau[0])
    earlier = [system.capacitance[0] for system in systems]
    for sample in range(1, samples):
        span = times[sample] - times[sample - 1]
        step = span / SUBSTEPS
        for part in range(1, SUBSTEPS + 1):
            share = part / SUBSTEPS
            sources = _source_values(columns, tau[sample - 1] + share * span)
            blocks = []
            present = []
            for system, before, capacitance_before in zip(systems, voltages, earlier):
                size = len(system.nodes)
                conductance = (1 - share) * system.conductance[sample - 1] + share * system.conductance[sample]
                capacitance = (1 - share) * system.capacitance[sample - 1] + share * system.capacitance[sample]
                matrix = conductance[:, :size] + capacitance[:, :size] / step
                history = (capacitance_before[:, :size] @ before + capacitance_before[:, size:] @ previous_sources) / step
                injection = history - (conductance[:, size:] + capacitance[:, size:] / step) @ sources
                blocks.append((matrix, injection))
                present.append(capacitance)
            output_before = voltages[-1][systems[-1].port_count - 1]
            voltages = solve_chain(blocks, load_capacitance / step, load_capacitance * output_before / step)
            previous_sources = sources
            earlier = present

    output = voltages[-1][systems[-1].port_count - 1]
    return {(source, frequency, shape): float(output[column]) for column, (source, _, frequency, shape) in enumerate(columns)}


def edge_voltage(harmonics, instants, response):
    """The superposed noise voltage at t_m of each edge, whose t_m falls at the given instants.

    harmonics maps each source to its (order, frequency, amplitude) sine terms, phase zero at time zero.
    response gives the output per unit rail: a callable of (source, frequency) that returns the pair
    (to sin(ωτ), to cos(ωτ)) at τ = 0.
    """
    instants = np.asarray(instants, dtype=float)
    total = np.zeros(instants.shape)
    for source in SOURCES:
        for _, frequency, amplitude in harmonics[source]:
            to_sine, to_cosine = response(source, frequency)
            angle = 2 * math.pi * frequency * instants
            total += amplitude * (to_sine * np.cos(angle) + to_cosine * np.sin(angle))
    return total


def resolved_response(table):
    def response(source, frequency):
        return table[(source, float(frequency), "sin")], table[(source, float(frequency), "cos")]

    return response


def frozen_response(table):
    """A frozen phasor b' per unit rail answers sin(ωτ) with Im b' and cos(ωτ) with Re b' at τ = 0."""

    def response(source, frequency):
        phasor = table[(source, float(frequency))]
        return phasor.imag, phasor.real

    return response


def time_interval_error(voltage, slope):
    """TIE of each edge: the noise voltage at t_m over the slope, late when the voltage opposes the edge."""
    return -np.asarray(voltage, dtype=float) / slope


def peak_to_peak(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise UvdropError("no edge to take the peak-to-peak jitter over")
    return float(errors.max() - errors.min())
