import numpy as np

from .errors import UvdropError

ECSM_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
DELAY_LEVEL = 0.5
SLEW_LOW = 0.1
SLEW_HIGH = 0.9
START_TOLERANCE = 0.1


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


def edge(time, voltage, vdd, output_rises, input_mid):
    """Delay, slew and ECSM times of one output edge, in seconds from the input's mid-point.

    The output must start settled within 10% of VDD of the rail opposite its
    final value and cross the delay and slew levels exactly once, else the
    point is unresolved. An ECSM level outside 10% to 90% takes its last
    crossing: with a fast input and a small load, XNOR2xp5's output is kicked
    across 5% of VDD and back before it switches.
    """
    start_rail = 0.0 if output_rises else vdd
    if abs(voltage[0] - start_rail) > START_TOLERANCE * vdd:
        raise Unresolved(f"output starts at {voltage[0]:.4g} V, not settled at {start_rail:g} V")
    times = {}
    for level in sorted(set(ECSM_LEVELS) | {DELAY_LEVEL, SLEW_LOW, SLEW_HIGH}):
        found = crossings(time, voltage, level * vdd)
        strict = SLEW_LOW <= level <= SLEW_HIGH
        if len(found) == 0 or (strict and len(found) != 1) or len(found) % 2 == 0:
            raise Unresolved(f"{len(found)} crossings of {level:g} VDD within {time[-1] * 1e12:.1f} ps")
        times[level] = found[-1] - input_mid
    if output_rises:
        slew = times[SLEW_HIGH] - times[SLEW_LOW]
    else:
        slew = times[SLEW_LOW] - times[SLEW_HIGH]
    return {
        "delay": times[DELAY_LEVEL],
        "slew": slew,
        "ecsm": [times[level] for level in ECSM_LEVELS],
    }


def check_ecsm_identities(delay, slew, waveform, output_rises, tolerance=1e-9):
    """The writer's identities between an ECSM waveform and its table entries."""
    if len(waveform) != len(ECSM_LEVELS):
        raise UvdropError(f"ECSM waveform has {len(waveform)} times, expected {len(ECSM_LEVELS)}")
    at = dict(zip(ECSM_LEVELS, waveform))
    spread = at[SLEW_HIGH] - at[SLEW_LOW] if output_rises else at[SLEW_LOW] - at[SLEW_HIGH]
    problems = []
    if abs(at[DELAY_LEVEL] - delay) > tolerance:
        problems.append(f"time at 0.5 is {at[DELAY_LEVEL]:.6g}, delay is {delay:.6g}")
    if abs(spread - slew) > tolerance:
        problems.append(f"time 0.1 to 0.9 is {spread:.6g}, slew is {slew:.6g}")
    ordered = np.diff(waveform)
    if output_rises and not np.all(ordered > 0) or not output_rises and not np.all(ordered < 0):
        problems.append("times are not monotonic in the direction of the edge")
    return problems
