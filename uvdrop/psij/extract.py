import math
import re

import numpy as np

from .. import spice
from ..errors import UvdropError

TEMPLATE = "psij_device.sp"
OPERATING_TEMPLATE = "psij_operating.sp"
MEASURER = __name__

# G and C are read at 1 GHz, among the noise harmonics, and each edge checks at its last sample that
# they hold a decade higher.
FREQUENCY = 1e9
CHECK_FREQUENCY = 1e10
QUASI_STATIC_LIMIT = 0.01
ENTRY_FLOOR = 1e-3

LETTERS = "dgsb"
CHECK_LABEL = "check"
VOLTAGE_DIGITS = 9

# Operating-point variables of the kit's BSIM-CMG module: the drain current, its derivatives and the
# terminal capacitances, where e names the fourth terminal and cgsext and cgdext are the extrinsic parts.
OPERATING_POINT_NAMES = (
    "ids",
    "vth",
    "vdssat",
    "gm",
    "gds",
    "gmbs",
    "cgg",
    "cgd",
    "cgs",
    "cge",
    "cdg",
    "cdd",
    "cds",
    "cde",
    "csg",
    "csd",
    "css",
    "cse",
    "ceg",
    "ced",
    "ces",
    "cee",
    "cgsext",
    "cgdext",
)

MARKER = re.compile(r"^admittance (\d+|check)$")
CURRENT = re.compile(r"^i\(v_([dgsb])_([dgsb])\) = (\S+),(\S+)$")
VARIABLE = re.compile(r"^@n(\d+)\[(\w+)\] = (\S+)$")
FALLBACK_START = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|Transient op started")
FALLBACK_END = re.compile(r"(gmin|source) stepping completed|Transient op finished successfully", re.IGNORECASE)
FALLBACK_METHODS = ("gmin", "source", "transient")


def exact(volts):
    return f"{volts:.{VOLTAGE_DIGITS}g}"


def terminal_voltages(trajectory, stages):
    """The sample times and each device's terminal voltages at every sample, shape (samples, 4)."""
    try:
        times = np.asarray(trajectory["times"], dtype=float)
        nodes = trajectory["nodes"]
    except (KeyError, TypeError, ValueError):
        raise UvdropError("the trajectory lacks its times or nodes") from None
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or not np.all(np.diff(times) > 0):
        raise UvdropError("the trajectory's times are not a rising list of numbers")

    devices = [device for stage in stages for device in stage.devices]
    needed = dict.fromkeys(node for device in devices for node in device.terminals)
    missing = [node for node in needed if node not in nodes]
    if missing:
        raise UvdropError(f"the trajectory holds no voltage of {', '.join(missing)}")
    waves = {}
    for node in needed:
        try:
            wave = np.asarray(nodes[node], dtype=float)
        except (TypeError, ValueError):
            raise UvdropError(f"the trajectory's voltages of {node} are not numbers") from None
        if wave.shape != times.shape or not np.all(np.isfinite(wave)):
            raise UvdropError(f"the trajectory holds {wave.size} voltages of {node} for {times.size} times, or one that is not finite")
        waves[node] = wave
    return times, {device.name: np.stack([waves[node] for node in device.terminals], axis=1) for device in devices}


def _parameters(device):
    return " ".join(f"{name}={spice.number(amount)}" for name, amount in device.parameters.items())


def _copies(device):
    lines = []
    for driven in LETTERS:
        for terminal in LETTERS:
            drive = " ac 1" if terminal == driven else ""
            lines.append(f"v_{driven}_{terminal} {driven}_{terminal} {terminal} dc 0{drive}")
        nodes = " ".join(f"{driven}_{terminal}" for terminal in LETTERS)
        lines.append(f"n{driven} {nodes} {device.model} {_parameters(device)}")
    return "\n".join(lines)


def _analysis(voltages, frequency, label):
    lines = [f"alter vdc_{letter} dc={exact(volts)}" for letter, volts in zip(LETTERS, voltages)]
    currents = " ".join(f"i(v_{driven}_{terminal})" for driven in LETTERS for terminal in LETTERS)
    lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"echo admittance {label}", f"print {currents}", "destroy all"]
    return lines


def device_deck(setup, device, voltages, frequency=FREQUENCY, check_frequency=CHECK_FREQUENCY, check=None):
    """The deck of one device at every row of voltages, with the quasi-static check at the row check, the
    last row unless given.

    Every analysis is followed by destroy all: ngspice keeps each AC plot otherwise, and the extraction
    then runs ten times slower.
    """
    analyses = []
    for sample, row in enumerate(voltages):
        analyses += _analysis(row, frequency, sample)
    analyses += _analysis(voltages[-1] if check is None else check, check_frequency, CHECK_LABEL)
    return spice.render(
        TEMPLATE,
        device=device.name,
        model=device.model,
        count=len(voltages),
        corner=setup.corner,
        header=setup.header.rstrip("\n"),
        options=spice.options(setup.vdd),
        copies=_copies(device),
        osdi=setup.osdi,
        analyses="\n".join(analyses),
    )


def read_admittances(output, count):
    """The admittance matrices printed by a device deck: one per sample and the check's, in A/V.

    Y[i][j] is the current flowing into the device at terminal i per volt at terminal j. The source in
    series with terminal i of the copy driven at j carries the current out of the device.
    """
    blocks = {}
    label = None
    for line in output.splitlines():
        line = line.strip()
        marker = MARKER.match(line)
        if marker:
            label = marker.group(1)
            if label in blocks:
                raise UvdropError(f"the extraction output gives sample {label} twice")
            blocks[label] = {}
            continue
        current = CURRENT.match(line)
        if not current:
            continue
        if label is None:
            raise UvdropError(f"the extraction output prints a current before any sample: {line!r}")
        driven, terminal, real, imaginary = current.groups()
        try:
            value = complex(float(real), float(imaginary))
        except ValueError:
            raise UvdropError(f"the extraction output gives no number in {line!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise UvdropError(f"the extraction output gives a current that is not finite: {line!r}")
        if (driven, terminal) in blocks[label]:
            raise UvdropError(f"the extraction output gives i(v_{driven}_{terminal}) twice at sample {label}")
        blocks[label][(driven, terminal)] = value

    expected = [str(sample) for sample in range(count)] + [CHECK_LABEL]
    if list(blocks) != expected:
        raise UvdropError(f"the extraction output gives samples {', '.join(blocks) or 'none'}, not 0 to {count - 1} and the check")
    matrices = np.zeros((count + 1, 4, 4), dtype=complex)
    for position, label in enumerate(expected):
        found = blocks[label]
        if len(found) != 16:
            raise UvdropError(f"the extraction output gives {len(found)} of the 16 currents at sample {label}")
        for column, driven in enumerate(LETTERS):
            for row, terminal in enumerate(LETTERS):
                matrices[position, row, column] = -found[(driven, terminal)]
    return matrices[:count], matrices[count]


def fallbacks(output):
    """The operating points that plain Newton iteration did not reach, and the deepest method each needed."""
    count = 0
    methods = dict.fromkeys(FALLBACK_METHODS, 0)
    deepest = None
    for line in output.splitlines():
        start = FALLBACK_START.search(line)
        if start:
            method = "transient" if start.group(1) is None else ("source" if start.group(1) == "source" else "gmin")
            if deepest is None:
                count += 1
                deepest = method
            elif FALLBACK_METHODS.index(method) > FALLBACK_METHODS.index(deepest):
                deepest = method
        elif deepest is not None and FALLBACK_END.search(line):
            methods[deepest] += 1
            deepest = None
    if deepest is not None:
        methods[deepest] += 1
    return count, methods


def quasi_static_error(conductance, capacitance, check_conductance, check_capacitance, frequency):
    """The largest relative move of one device's G or C from frequency to the check frequency.

    Each entry is judged against its own size, or against ENTRY_FLOOR of the largest entry when that is
    more: for C the largest capacitance, for G the largest admittance at frequency, its capacitive part
    included. An off device's gate conductances are picosiemens beside microsiemens of its capacitive
    admittance, and move by a few femtosiemens at 10 GHz.
    """
    conductance, capacitance, check_conductance, check_capacitance = (
        np.asarray(array, dtype=float) for array in (conductance, capacitance, check_conductance, check_capacitance)
    )
    largest_capacitance = np.max(np.abs(capacitance))
    largest_admittance = max(np.max(np.abs(conductance)), 2 * math.pi * frequency * largest_capacitance)
    if not largest_capacitance > 0:
        raise UvdropError("a device of the quasi-static check has no capacitance")
    conductance_scale = np.maximum(np.abs(conductance), ENTRY_FLOOR * largest_admittance)
    capacitance_scale = np.maximum(np.abs(capacitance), ENTRY_FLOOR * largest_capacitance)
    return float(
        max(
            np.max(np.abs(check_conductance - conductance) / conductance_scale),
            np.max(np.abs(check_capacitance - capacitance) / capacitance_scale),
        )
    )


def quasi_static(entries, frequency, check_frequency):
    """The device whose G or C at its last sample moves most at check_frequency, and by how much.

    entries maps device names to admittances() results. Fails when the move exceeds QUASI_STATIC_LIMIT.
    """
    worst, worst_device = 0.0, None
    for name, entry in entries.items():
        error = quasi_static_error(entry["G"][-1], entry["C"][-1], entry["check_G"], entry["check_C"], frequency)
        if worst_device is None or error > worst:
            worst, worst_device = error, name
    if worst > QUASI_STATIC_LIMIT:
        raise UvdropError(
            f"{worst_device} is not quasi-static at {frequency:g} Hz: its G or C at the last sample moves by "
            f"{worst:.2%} at {check_frequency:g} Hz, above {QUASI_STATIC_LIMIT:.0%}"
        )
    return {"frequency": check_frequency, "error": worst, "device": worst_device}


def _valid_entry(count):
    def valid(value):
        for name in ("G", "C", "check_G", "check_C"):
            array = np.asarray(value[name], dtype=float)
            if array.shape != ((count, 4, 4) if name in ("G", "C") else (4, 4)) or not np.all(np.isfinite(array)):
                return False
        return isinstance(value["fallbacks"], int) and set(value["methods"]) == set(FALLBACK_METHODS) and value["seconds"] >= 0

    def guarded(value):
        try:
            return valid(value)
        except (KeyError, TypeError, ValueError):
            return False

    return guarded


def _simulate(run, deck, name, what):
    before = run.ngspice_seconds
    returncode, errors, output = run.simulate(deck, name)
    if returncode or errors:
        said = " / ".join(spice.causes(output)) or f"exit {returncode}"
        raise UvdropError(f"the {what} did not run ({said}); see {run.path(name + '.out')}")
    return output, run.ngspice_seconds - before


def admittances(setup, device, voltages, run, cache, frequency=FREQUENCY, check_frequency=CHECK_FREQUENCY):
    """G and C of one device at each row of voltages (drain, gate, source, bulk), from the cache or ngspice.

    Returns the cache entry with G and C of shape (samples, 4, 4), the same at the last sample and
    check_frequency, the fallbacks, and the ngspice CPU seconds of the run that made it.

    Samples whose four voltages equal those of an earlier sample, as where a stage has not yet started
    to switch or has settled, are simulated once.
    """
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 2 or voltages.shape[1] != 4 or voltages.shape[0] == 0:
        raise UvdropError(f"the terminal voltages of {device.name} are not (samples, 4)")
    _, first, inverse = np.unique(voltages, axis=0, return_index=True, return_inverse=True)
    order = np.sort(first)
    rank = np.empty(len(voltages), dtype=int)
    rank[order] = np.arange(len(order))
    positions = rank[first[np.ravel(inverse)]]
    rows = voltages[order]

    deck = device_deck(setup, device, rows, frequency, check_frequency, check=voltages[-1])
    key = cache.key(deck, setup.deck_inputs())
    entry = cache.get(key, _valid_entry(len(rows)))
    if entry is None:
        entry = _simulate_device(device, deck, len(rows), run, frequency, check_frequency)
        cache.put(key, entry)
    return {**entry, "G": np.asarray(entry["G"])[positions].tolist(), "C": np.asarray(entry["C"])[positions].tolist()}


def _simulate_device(device, deck, count, run, frequency, check_frequency):
    output, seconds = _simulate(run, deck, "device", f"extraction of {device.name}")
    admittance, check = read_admittances(output, count)
    fallback_count, methods = fallbacks(output)
    return {
        "G": admittance.real.tolist(),
        "C": (admittance.imag / (2 * math.pi * frequency)).tolist(),
        "check_G": check.real.tolist(),
        "check_C": (check.imag / (2 * math.pi * check_frequency)).tolist(),
        "fallbacks": fallback_count,
        "methods": methods,
        "seconds": seconds,
    }


def extract(setup, stages, trajectory, run, cache, frequency=FREQUENCY, check_frequency=CHECK_FREQUENCY):
    """Every transistor's small-signal admittance at every sample of one output edge's trajectory.

    Each device is simulated alone with its terminals forced to the trajectory's voltages, one deck for
    all samples. The device is taken as quasi-static when G and C at the last sample agree within
    QUASI_STATIC_LIMIT between frequency and check_frequency.
    """
    if not any(stage.devices for stage in stages):
        raise UvdropError("the chain holds no transistor to extract")
    times, voltages = terminal_voltages(trajectory, stages)
    entries = {}
    devices = {}
    for stage in stages:
        for device in stage.devices:
            entry = admittances(setup, device, voltages[device.name], run, cache, frequency, check_frequency)
            entries[device.name] = entry
            devices[device.name] = {
                "stage": stage.index,
                "polarity": device.polarity,
                "terminals": list(device.terminals),
                "G": entry["G"],
                "C": entry["C"],
            }
    checked = quasi_static(entries, frequency, check_frequency)
    return {
        "frequency": frequency,
        "times": times.tolist(),
        "devices": devices,
        "fallbacks": sum(entry["fallbacks"] for entry in entries.values()),
        "fallback_methods": {method: sum(entry["methods"][method] for entry in entries.values()) for method in FALLBACK_METHODS},
        "quasi_static": checked,
        "cpu_seconds": sum(entry["seconds"] for entry in entries.values()),
    }


def operating_deck(setup, devices, voltages, time):
    lines = []
    prints = []
    for number, device in enumerate(devices, start=1):
        for letter, volts in zip(LETTERS, voltages[device.name]):
            lines.append(f"v{number}_{letter} {letter}{number} 0 dc {exact(volts)}")
        nodes = " ".join(f"{letter}{number}" for letter in LETTERS)
        lines.append(f"n{number} {nodes} {device.model} {_parameters(device)}")
        prints.append("print " + " ".join(f"@n{number}[{name}]" for name in OPERATING_POINT_NAMES))
    return spice.render(
        OPERATING_TEMPLATE,
        count=len(devices),
        time=f"{time * 1e12:.6g} ps",
        corner=setup.corner,
        header=setup.header.rstrip("\n"),
        options=spice.options(setup.vdd),
        devices="\n".join(lines),
        osdi=setup.osdi,
        prints="\n".join(prints),
    )


def read_variables(output, devices):
    """The operating-point variables printed by an operating-point deck, by device name."""
    found = {}
    for line in output.splitlines():
        match = VARIABLE.match(line.strip())
        if not match:
            continue
        number, name, text = int(match.group(1)), match.group(2).lower(), match.group(3)
        try:
            amount = float(text)
        except ValueError:
            raise UvdropError(f"the operating-point output gives no number in {line.strip()!r}") from None
        if not 1 <= number <= len(devices) or name not in OPERATING_POINT_NAMES or not math.isfinite(amount):
            raise UvdropError(f"the operating-point output gives an unexpected value: {line.strip()!r}")
        values = found.setdefault(devices[number - 1].name, {})
        if name in values:
            raise UvdropError(f"the operating-point output gives {name} of {devices[number - 1].name} twice")
        values[name] = amount
    for device in devices:
        missing = [name for name in OPERATING_POINT_NAMES if name not in found.get(device.name, {})]
        if missing:
            raise UvdropError(f"the operating-point output lacks {', '.join(missing)} of {device.name}")
    return {device.name: {name: found[device.name][name] for name in OPERATING_POINT_NAMES} for device in devices}


def operating_points(setup, stages, trajectory, run, cache, sample=-1):
    """The BSIM-CMG operating-point variables of every device at one sample of the trajectory, t_m by default.

    They are not the whole device Jacobian and feed only the report, beside the AC values.
    """
    times, voltages = terminal_voltages(trajectory, stages)
    devices = [device for stage in stages for device in stage.devices]
    at = {name: rows[sample] for name, rows in voltages.items()}
    deck = operating_deck(setup, devices, at, times[sample])
    key = cache.key(deck, setup.deck_inputs())

    def valid(value):
        try:
            return all(
                all(math.isfinite(float(value[device.name][name])) for name in OPERATING_POINT_NAMES) for device in devices
            )
        except (KeyError, TypeError, ValueError):
            return False

    values = cache.get(key, valid)
    if values is None:
        output, _ = _simulate(run, deck, "operating", f"operating-point run at {times[sample] * 1e12:.6g} ps")
        values = read_variables(output, devices)
        cache.put(key, values)
    return values
