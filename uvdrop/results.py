import math

from . import files
from .errors import UvdropError
from .measure import ECSM_LEVELS

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
WAVEFORMS = ("ecsm_rise", "ecsm_fall")
SHOWN_CHARACTERS = 40


def is_number(value):
    """A finite int or float. JSON's NaN and Infinity parse as floats, and a bool is an int in Python."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class BadField(Exception):
    def __init__(self, field, problem):
        super().__init__(f"{field} {problem}")


def _shown(value):
    text = repr(value)
    return text if len(text) <= SHOWN_CHARACTERS else text[: SHOWN_CHARACTERS - 3] + "..."


def _list(value, field):
    if not isinstance(value, list):
        raise BadField(field, f"is {_shown(value)}, not a list")
    return value


def _object(value, field):
    if not isinstance(value, dict):
        raise BadField(field, f"is {_shown(value)}, not an object")
    return value


def _member(container, name, field):
    if name not in container:
        raise BadField(field, "is missing")
    return container[name]


def number(value, field):
    if not is_number(value):
        raise BadField(field, f"is {_shown(value)}, not a number")
    return value


def duration(value, field):
    if number(value, field) < 0:
        raise BadField(field, f"is {value:g}, below zero")
    return value


def count(value, field):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BadField(field, f"is {_shown(value)}, not a count")
    return value


def text(value, field):
    if not isinstance(value, str) or not value:
        raise BadField(field, f"is {_shown(value)}, not a name")
    return value


def index(value, field):
    """An index vector: at least one number, strictly increasing."""
    if not _list(value, field):
        raise BadField(field, "is empty")
    for position, item in enumerate(value):
        number(item, f"{field}[{position}]")
    for position in range(1, len(value)):
        if value[position] <= value[position - 1]:
            raise BadField(f"{field}[{position}]", f"is {value[position]:g}, not above {value[position - 1]:g}")
    return value


def grid(value, field, rows, columns, depth=None):
    """rows by columns numbers, or rows by columns lists of depth numbers."""
    if len(_list(value, field)) != rows:
        raise BadField(field, f"has {len(value)} rows, index_1 has {rows}")
    for i, row in enumerate(value):
        if len(_list(row, f"{field}[{i}]")) != columns:
            raise BadField(f"{field}[{i}]", f"has {len(row)} values, index_2 has {columns}")
        for j, item in enumerate(row):
            if depth is None:
                number(item, f"{field}[{i}][{j}]")
                continue
            if len(_list(item, f"{field}[{i}][{j}]")) != depth:
                raise BadField(f"{field}[{i}][{j}]", f"has {len(item)} times, an ECSM waveform has {depth}")
            for k, time in enumerate(item):
                number(time, f"{field}[{i}][{j}][{k}]")
    return value


def _tables(data, field, names, depth):
    tables = _object(data[field], field)
    rows, columns = len(data["index_1"]), len(data["index_2"])
    for table in names:
        grid(_member(tables, table, f"{field}.{table}"), f"{field}.{table}", rows, columns, depth)
    return tables


def _residuals(data, field):
    residuals = _object(data[field], field)
    if not residuals:
        raise BadField(field, "is empty")
    for table, entry in residuals.items():
        _object(entry, f"{field}.{table}")
        for key in ("worst_ps", "worst_pct"):
            number(_member(entry, key, f"{field}.{table}.{key}"), f"{field}.{table}.{key}")
    return residuals


# in checking order, index vectors before the tables
ARC_CHECKS = {
    "cell": lambda data, field: text(data[field], field),
    "arc": lambda data, field: text(data[field], field),
    "corner": lambda data, field: text(data[field], field),
    "index_1": lambda data, field: index(data[field], field),
    "index_2": lambda data, field: index(data[field], field),
    "tables": lambda data, field: _tables(data, field, TABLES, None),
    "ecsm": lambda data, field: _tables(data, field, WAVEFORMS, len(ECSM_LEVELS)),
    "residuals": _residuals,
    "points": lambda data, field: count(data[field], field),
    "simulated_points": lambda data, field: count(data[field], field),
    "passes": lambda data, field: count(data[field], field),
    "cpu_seconds": lambda data, field: duration(data[field], field),
    "ngspice_cpu_seconds": lambda data, field: duration(data[field], field),
    "wall_seconds": lambda data, field: duration(data[field], field),
}
NEEDS = {"tables": ("index_1", "index_2"), "ecsm": ("index_1", "index_2")}


def read_arc_result(path, fields):
    """The arc result at path, with every named field present and of the shape that characterise writes."""
    data = files.read_json(path, "arc result")
    wanted = set(fields)
    for field in fields:
        wanted.update(NEEDS.get(field, ()))
    unknown = wanted - ARC_CHECKS.keys()
    if unknown:
        raise ValueError(f"no check for arc result fields {sorted(unknown)}")
    try:
        _object(data, "the file")
        for field, check in ARC_CHECKS.items():
            if field in wanted:
                _member(data, field, field)
                check(data, field)
    except BadField as problem:
        raise UvdropError(f"arc result {path}: {problem}") from None
    return data


def read_pin_result(path, inputs):
    """The pin result at path, with a capacitance for every input and the leakage of every state."""
    data = files.read_json(path, "pin result")
    try:
        _object(data, "the file")
        capacitance = _object(_member(data, "capacitance_ff", "capacitance_ff"), "capacitance_ff")
        for pin in inputs:
            entry = _object(_member(capacitance, pin, f"capacitance_ff.{pin}"), f"capacitance_ff.{pin}")
            for key in ("rise", "fall", "capacitance"):
                number(_member(entry, key, f"capacitance_ff.{pin}.{key}"), f"capacitance_ff.{pin}.{key}")
        leakage = _list(_member(data, "leakage", "leakage"), "leakage")
        if not leakage:
            raise BadField("leakage", "is empty")
        for position, state in enumerate(leakage):
            field = f"leakage[{position}]"
            _object(state, field)
            text(_member(state, "when", f"{field}.when"), f"{field}.when")
            number(_member(state, "power_pw", f"{field}.power_pw"), f"{field}.power_pw")
        number(_member(data, "leakage_mean_pw", "leakage_mean_pw"), "leakage_mean_pw")
    except BadField as problem:
        raise UvdropError(f"pin result {path}: {problem}") from None
    return data


def arc_records(path):
    """The per-arc records of one job result: the arc itself, or each side state of a pair job.

    A pair job's record of a state carries the job's shared index vectors.
    """
    data = files.read_json(path, "arc result")
    if not isinstance(data, dict):
        raise UvdropError(f"arc result {path}: the file is {_shown(data)}, not an object")
    if "states" not in data:
        return [data]
    records = []
    for state in data["states"]:
        record = {key: value for key, value in data.items() if key not in ("states", "arc")}
        record.update(state)
        records.append(record)
    return records
