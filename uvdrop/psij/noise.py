from functools import lru_cache
from typing import NamedTuple

import numpy as np

from ..errors import UvdropError

HARMONICS = 8
PERIODS = {"supply": 3.1e-9, "ground": 4.7e-9}
AMPLITUDES = tuple(millivolts / 1000 for millivolts in range(0, 181, 20))

BIT_TIME = 1e-9
LEAD_TIME = 100e-12
PATTERN_BITS = 127
PRBS7_SEED = 0x7F
PRBS7_PERIOD = 127

# samples of one period for the coarse search of the sum's extremes, then Newton steps on its derivative
SEARCH_POINTS = 1 << 14
NEWTON_STEPS = 8


class Edge(NamedTuple):
    """One edge of the chain's input: the time at which its ramp starts and whether it rises."""

    start: float
    rising: bool


def _weights(count):
    orders = np.arange(1, count + 1)
    return orders, np.where(orders % 2, 1.0, -1.0) / orders


def _unit_sum(phase, count, derivative=0):
    """The sum of sin(k phase) (-1)^(k+1) / k over k = 1 to count, or its derivative in phase."""
    orders, weights = _weights(count)
    angles = np.multiply.outer(phase, orders)
    if derivative == 0:
        return np.sin(angles) @ weights
    if derivative == 1:
        return np.cos(angles) @ (weights * orders)
    return -np.sin(angles) @ (weights * orders**2)


def _extreme(phase, count, sign):
    for _ in range(NEWTON_STEPS):
        slope = _unit_sum(phase, count, 1)
        curvature = _unit_sum(phase, count, 2)
        if sign * curvature >= 0:
            break
        phase = phase - slope / curvature
    return float(_unit_sum(phase, count))


@lru_cache(maxsize=None)
def unit_peak_to_peak(count=HARMONICS):
    """Peak-to-peak of the truncated sum with c = 1, found numerically over one period."""
    if count < 1:
        raise UvdropError(f"a sawtooth of {count} harmonics has no terms")
    phase = np.linspace(0.0, 2 * np.pi, SEARCH_POINTS, endpoint=False)
    values = _unit_sum(phase, count)
    highest = _extreme(phase[np.argmax(values)], count, 1)
    lowest = _extreme(phase[np.argmin(values)], count, -1)
    return max(highest, values.max()) - min(lowest, values.min())


def _period(source):
    if source not in PERIODS:
        raise UvdropError(f"unknown noise source '{source}'; the sources are {', '.join(PERIODS)}")
    return PERIODS[source]


def harmonics(source, amplitude, count=HARMONICS):
    """The sine terms of one sawtooth source as (order, frequency in Hz, amplitude in V).

    Harmonic k has amplitude c (-1)^(k+1) / k and phase zero at t = 0 of the transient. The amplitude
    asked for is the peak-to-peak of the truncated sum of count terms itself, found numerically over one
    period, and c is scaled to it. The ideal sawtooth's peak-to-peak is not used, because the Gibbs
    overshoot of the truncated sum makes that of the sum larger by several percent.
    """
    period = _period(source)
    if not amplitude >= 0:
        raise UvdropError(f"noise amplitude {amplitude!r} V is not a peak-to-peak value")
    scale = amplitude / unit_peak_to_peak(count)
    orders, weights = _weights(count)
    return [(int(order), float(order / period), float(scale * weight)) for order, weight in zip(orders, weights)]


def noise(source, amplitude, times, count=HARMONICS):
    """The summed noise of one source in V at the given times in s."""
    times = np.asarray(times, dtype=float)
    total = np.zeros_like(times)
    for _, frequency, term in harmonics(source, amplitude, count):
        total += term * np.sin(2 * np.pi * frequency * times)
    return total


def prbs7(count=PATTERN_BITS, seed=PRBS7_SEED):
    """Bits of the PRBS7 sequence of x^7 + x^6 + 1 from a seven-bit seed, repeating every 127 bits."""
    if not 0 < seed < 1 << 7:
        raise UvdropError(f"PRBS7 seed {seed:#x} is not a non-zero seven-bit state")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def input_edges(bits, lead=LEAD_TIME, bit_time=BIT_TIME):
    """The input's edges of a bit pattern.

    The input holds the first bit's level from t = 0, the first bit starts after the lead time, and a
    ramp starts at each bit boundary where the bit changes.
    """
    if not bits:
        raise UvdropError("a data pattern of no bits has no edges")
    if any(bit not in (0, 1) for bit in bits):
        raise UvdropError("a data pattern holds a bit that is neither 0 nor 1")
    return [
        Edge(lead + index * bit_time, bool(bits[index]))
        for index in range(1, len(bits))
        if bits[index] != bits[index - 1]
    ]


def one_bit_edges(lead=LEAD_TIME, bit_time=BIT_TIME):
    """The input of the one-bit run: it rises after the lead time and falls one bit later."""
    return [Edge(lead, True), Edge(lead + bit_time, False)]
