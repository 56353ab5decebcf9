from dataclasses import dataclass

import numpy as np

from .errors import UvdropError

ECSM_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
START_TOLERANCE = 0.1
THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
)


@dataclass(frozen=True)
class Thresholds:
    """Trip points of a library as fractions of VDD, by the direction of the edge."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float

    @classmethod
    def from_header(cls, header, source="the kit header"):
        """The header's trip points. Each must be an ECSM level, so that the waveform holds the table's times."""
        fractions = []
        for name in THRESHOLD_ATTRIBUTES:
            value = header.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise UvdropError(f"{source}: {name} is {value!r}, not a number")
            fraction = value / 100
            if not any(abs(fraction - level) < 1e-9 for level in ECSM_LEVELS):
                raise UvdropError(
                    f"{source}: {name} is {value:g}%, which is not one of the ECSM normalized voltages "
                    f"({', '.join(f'{100 * level:g}' for level in ECSM_LEVELS)}%)"
                )
            fractions.append(fraction)
        derate = header.get("slew_derate_from_library")
        if derate != 1:
            raise UvdropError(f"{source}: slew_derate_from_library is {derate!r}; the measurement takes slews as measured, so it must be 1")
        thresholds = cls(*fractions)
        for rising in (True, False):
            lower, upper = thresholds.slew(rising)
            if not lower < upper:
                edge_name = "rise" if rising else "fall"
                raise UvdropError(f"{source}: slew thresholds of the {edge_name} edge are {100 * lower:g}% and {100 * upper:g}%")
        return thresholds

    def delay(self, rising):
        return self.output_rise if rising else self.output_fall

    def slew(self, rising):
        return (self.slew_lower_rise, self.slew_upper_rise) if rising else (self.slew_lower_fall, self.slew_upper_fall)

    def levels(self, rising):
        """The ECSM levels at the output's delay point and at its lower and upper slew points."""
        points = (self.delay(rising), *self.slew(rising))
        return tuple(min(ECSM_LEVELS, key=lambda level: abs(level - point)) for point in points)

    def ramp(self, slew, rising):
        """Full rail-to-rail time of a straight ramp whose slew between the trip points is slew."""
        lower, upper = self.slew(rising)
        return slew / (upper - lower)

    def input_crossing(self, rising):
        """Share of the ramp's time at which the input passes its delay trip point."""
        level = self.input_rise if rising else self.input_fall
        return level if rising else 1 - level

    def input_levels(self, rising):
        """The input's first slew trip point, its delay trip point and its last slew trip point, in the order passed."""
        lower, upper = self.slew(rising)
        if rising:
            return lower, self.input_rise, upper
        return upper, self.input_fall, lower


class Unresolved(Exception):
    """A waveform that does not give one clean crossing of every level."""


def read_waveform(path):
    """Time and voltage columns of an ngspice wrdata file."""
    try:
        data = np.fromfile(path, sep=" ")
    except OSError as error:
        raise Unresolved(f"no waveform ({error.strerror})") from None
    except ValueError:
        raise Unresolved(f"waveform file {path} holds a field that is not a number") from None
    if data.size < 4 or data.size % 2:
        raise Unresolved(f"waveform file {path} holds {data.size} numbers")
    data = data.reshape(-1, 2)
    return data[:, 0], data[:, 1]


def crossings(time, voltage, level):
    """Interpolated times at which voltage passes level, in either direction."""
    above = voltage >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[changes], time[changes + 1]
    v0, v1 = voltage[changes], voltage[changes + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge(time, voltage, vdd, output_rises, input_mid, thresholds):
    """Delay, slew and ECSM times of one output edge, in seconds from the input's trip point.

    The output must start settled within 10% of VDD of the rail opposite its
    final value, and every level takes its last crossing, which lies on the
    edge. A fast input can kick the output away from its rail and back before
    the edge (FAx1's SN past 10% of VDD), so a level below the delay trip
    point may be crossed more often, as long as the kick is over before the
    edge passes its first slew trip point. The delay trip point and every
    level from there to the edge's last slew trip point must be crossed
    exactly once, so a ripple within the edge or a kick past the delay point is
    unresolved.
    """
    start_rail = 0.0 if output_rises else vdd
    if abs(voltage[0] - start_rail) > START_TOLERANCE * vdd:
        raise Unresolved(f"output starts at {voltage[0]:.4g} V, not settled at {start_rail:g} V")
    delay_level, lower, upper = thresholds.levels(output_rises)
    first, last = (lower, upper) if output_rises else (upper, lower)
    found = {level: crossings(time, voltage, level * vdd) for level in ECSM_LEVELS}
    for level in ECSM_LEVELS:
        count = len(found[level])
        if count % 2 == 0 or (between(level, delay_level, last) and count != 1):
            raise Unresolved(f"{count} crossings of {level:g} VDD within {time[-1] * 1e12:.1f} ps")
    edge_start = found[first][-1]
    for level in ECSM_LEVELS:
        if between(level, first, delay_level) and np.any(found[level][:-1] >= edge_start):
            raise Unresolved(f"{len(found[level])} crossings of {level:g} VDD, some of them within the edge")
    times = {level: found[level][-1] - input_mid for level in ECSM_LEVELS}
    slew = times[upper] - times[lower] if output_rises else times[lower] - times[upper]
    return {
        "delay": times[delay_level],
        "slew": slew,
        "ecsm": [times[level] for level in ECSM_LEVELS],
    }


def integral(time, values, start, end):
    """Trapezoidal integral of sampled values from start to end, with the ends interpolated."""
    # a bound that falls on the first or last sample may differ from it by rounding alone
    slack = 1e-12 * (time[-1] - time[0])
    if not (time[0] - slack <= start < end <= time[-1] + slack):
        raise Unresolved(f"samples from {time[0] * 1e12:.4g} to {time[-1] * 1e12:.4g} ps do not span {start * 1e12:.4g} to {end * 1e12:.4g} ps")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(times, time, values), times))


def receiver_capacitances(time, current, vdd, input_rises, ramp_start, ramp, thresholds):
    """Charge drawn by a ramped input before and after its trip point, each over its swing, in farads.

    current is that of the ramp's source, positive into its positive terminal, as ngspice gives it. The
    first value spans the first slew trip point to the delay trip point and the second the delay trip point
    to the last slew trip point.
    """
    levels = thresholds.input_levels(input_rises)
    times = [ramp_start + ramp * (level if input_rises else 1 - level) for level in levels]
    values = []
    for (start, first), (end, second) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        charge = -integral(time, current, start, end)
        capacitance = charge / ((second - first) * vdd)
        if not capacitance > 0:
            raise Unresolved(f"input draws {charge:.4g} C from {first:g} to {second:g} VDD, which is no capacitance")
        values.append(capacitance)
    return tuple(values)


def between(level, first, second):
    return min(first, second) <= level <= max(first, second)


def check_ecsm_identities(delay, slew, waveform, output_rises, thresholds, tolerance=1e-9):
    """The writer's identities between an ECSM waveform and its table entries."""
    if len(waveform) != len(ECSM_LEVELS):
        raise UvdropError(f"ECSM waveform has {len(waveform)} times, expected {len(ECSM_LEVELS)}")
    at = dict(zip(ECSM_LEVELS, waveform))
    delay_level, lower, upper = thresholds.levels(output_rises)
    spread = at[upper] - at[lower] if output_rises else at[lower] - at[upper]
    problems = []
    if abs(at[delay_level] - delay) > tolerance:
        problems.append(f"time at {delay_level:g} is {at[delay_level]:.6g}, delay is {delay:.6g}")
    if abs(spread - slew) > tolerance:
        problems.append(f"time {lower:g} to {upper:g} is {spread:.6g}, slew is {slew:.6g}")
    ordered = np.diff(waveform)
    if output_rises and not np.all(ordered > 0) or not output_rises and not np.all(ordered < 0):
        problems.append("times are not monotonic in the direction of the edge")
    return problems
