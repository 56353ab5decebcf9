import math

from ..errors import UvdropError

DIRECTIONS = ("rise", "fall")
FIRST_AMPLITUDE_MV = 20
SMALL_SIGNAL_SPREAD = 0.10
BOUND_SHARE = 0.15
BOUND_FLOOR_PS = 0.5


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UvdropError(f"{what} is {value!r}, not a finite number")
    return float(value)


def small_signal(reference, first=FIRST_AMPLITUDE_MV):
    """The amplitudes (mV) at which ngspice's PSIJ per volt lies within SMALL_SIGNAL_SPREAD of its value at
    the first amplitude, from the ngspice results alone. reference maps each amplitude to its PSIJ in ps."""
    if first not in reference:
        raise UvdropError(f"no ngspice PSIJ at {first} mV, the amplitude that the small-signal class is taken against")
    base = _number(reference[first], f"ngspice PSIJ at {first} mV") / first
    if base <= 0:
        raise UvdropError(f"ngspice PSIJ at {first} mV is {reference[first]!r} ps; the small-signal class needs it above zero")
    found = []
    for amplitude in sorted(reference):
        if amplitude <= 0:
            continue
        ratio = _number(reference[amplitude], f"ngspice PSIJ at {amplitude} mV") / amplitude
        if abs(ratio / base - 1) <= SMALL_SIGNAL_SPREAD:
            found.append(amplitude)
    return found


def breakdown(reference, first=FIRST_AMPLITUDE_MV):
    """The smallest amplitude above the first that is not small-signal, or None."""
    inside = set(small_signal(reference, first))
    outside = [amplitude for amplitude in sorted(reference) if amplitude > first and amplitude not in inside]
    return outside[0] if outside else None


def bound_ratio(model_ps, reference_ps):
    """|model - ngspice| over the bound max(15% of ngspice, 0.5 ps); the bound holds at 1 or less."""
    model_ps = _number(model_ps, "model PSIJ")
    reference_ps = _number(reference_ps, "ngspice PSIJ")
    return abs(model_ps - reference_ps) / max(BOUND_SHARE * abs(reference_ps), BOUND_FLOOR_PS)


def worst(model, reference, amplitudes):
    """The amplitude of the largest bound ratio among the given ones and that ratio; the first of equals."""
    if not amplitudes:
        raise UvdropError("no small-signal amplitude to judge the model at")
    missing = [amplitude for amplitude in amplitudes if amplitude not in model or amplitude not in reference]
    if missing:
        raise UvdropError(f"no model or ngspice PSIJ at {', '.join(f'{amplitude} mV' for amplitude in missing)}")
    ratios = {amplitude: bound_ratio(model[amplitude], reference[amplitude]) for amplitude in amplitudes}
    chosen = max(amplitudes, key=lambda amplitude: ratios[amplitude])
    return chosen, ratios[chosen]


def figures(model, frozen, reference):
    """The bench's figures from PSIJ in ps by direction and amplitude: {direction: {amplitude: ps}}.

    Each direction is classed on its own; the small-signal count is the smaller of the two.
    """
    result = {}
    counts = []
    for direction in DIRECTIONS:
        if direction not in reference or direction not in model or direction not in frozen:
            raise UvdropError(f"no PSIJ of {direction} edges from the model, the frozen model or ngspice")
        amplitudes = small_signal(reference[direction])
        counts.append(len(amplitudes))
        amplitude, ratio = worst(model[direction], reference[direction], amplitudes)
        frozen_amplitude, frozen_ratio = worst(frozen[direction], reference[direction], amplitudes)
        result[direction] = {
            "small_signal": amplitudes,
            "breakdown": breakdown(reference[direction]),
            "worst_amplitude": amplitude,
            "bound_ratio": ratio,
            "frozen_worst_amplitude": frozen_amplitude,
            "frozen_ratio": frozen_ratio,
        }
    result["small_signal_amplitudes"] = min(counts)
    return result


def speedup(reference_seconds, model_seconds):
    reference_seconds = _number(reference_seconds, "CPU seconds of the ngspice transients")
    model_seconds = _number(model_seconds, "CPU seconds of the model")
    if model_seconds <= 0 or reference_seconds <= 0:
        raise UvdropError(f"CPU seconds of {reference_seconds:g} (ngspice) and {model_seconds:g} (model) do not give a speed-up")
    return reference_seconds / model_seconds


ZERO_FREQUENCY_LIMIT = 0.10


def zero_frequency(model, measured, rails=("supply", "ground")):
    """The model's TIE per volt of each rail held shifted against ngspice's, by rail and direction.

    Returns rows of (rail, direction, model, ngspice, relative error) and the misses beyond
    ZERO_FREQUENCY_LIMIT; a sensitivity that ngspice gives as zero cannot be compared and fails.
    """
    rows, misses = [], []
    for rail in rails:
        for direction in DIRECTIONS:
            try:
                found = _number(model[rail][direction], f"model sensitivity to the {rail}, {direction} edges")
                expected = _number(measured[rail][direction], f"ngspice sensitivity to the {rail}, {direction} edges")
            except (KeyError, TypeError):
                raise UvdropError(f"no sensitivity to the {rail} on {direction} edges from the model or ngspice") from None
            if expected == 0:
                raise UvdropError(f"ngspice gives no shift of {direction} edges for the {rail}; the comparison needs one")
            error = found / expected - 1
            rows.append((rail, direction, found, expected, error))
            if abs(error) > ZERO_FREQUENCY_LIMIT:
                misses.append((rail, direction, found, expected, error))
    return rows, misses
