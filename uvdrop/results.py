import math

from . import files
from .arcs import EDGE_TABLES, EDGE_WAVEFORMS, NEGATIVE, POSITIVE, RECEIVER_TABLES
from .errors import UvdropError
from .measure import ECSM_LEVELS

# The single pin capacitance by three definitions: the charge over the whole swing over VDD, the charge up
# to the input's trip point over that swing, and the mean of the two.
DEFINITIONS = ("swing", "trip", "mean")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
WAVEFORMS = ("ecsm_rise", "ecsm_fall")
SHOWN_CHARACTERS = 40


def is_number(value):
    """A finite int or float. JSON's NaN and Infinity parse as floats, and a bool is an int in Python."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class BadField(Exception):
    def __init__(self, field, problem):
        super().__init__(f"{field} {problem}")
        self.field = field
        self.problem = problem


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


def sense(value, field):
    if value not in (POSITIVE, NEGATIVE):
        raise BadField(field, f"is {_shown(value)}, not {POSITIVE} or {NEGATIVE}")
    return value


def output_edges(value, field):
    """A list of the output edges 'rise' and 'fall' that an arc has, each once."""
    if not _list(value, field) or len(set(value)) != len(value) or not set(value) <= {"rise", "fall"}:
        raise BadField(field, f"is {_shown(value)}, not a list of the edges rise and fall")
    return value


def _edge_tables(data, field, kind):
    """The tables, ECSM waveforms or receiver capacitances of the record's output edges."""
    edges = output_edges(_member(data, "output_edges", "output_edges"), "output_edges")
    if kind == "tables":
        names = [name for edge in edges for name in EDGE_TABLES[edge]]
        return _tables(data, field, names, None)
    if kind == "receiver":
        # an arc from another output has no receiver model, and its record says so
        if data.get("receiving", True) is False:
            if _object(data[field], field):
                raise BadField(field, "holds receiver tables for an arc that has no receiver model")
            return data[field]
        positive = sense(_member(data, "sense", "sense"), "sense") == POSITIVE
        inputs = [edge if positive else {"rise": "fall", "fall": "rise"}[edge] for edge in edges]
        return _tables(data, field, [name for edge in inputs for name in RECEIVER_TABLES[edge]], None)
    return _tables(data, field, [EDGE_WAVEFORMS[edge] for edge in edges], len(ECSM_LEVELS))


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
    "job": lambda data, field: text(data[field], field),
    "related": lambda data, field: text(data[field], field),
    "output": lambda data, field: text(data[field], field),
    "sense": lambda data, field: sense(data[field], field),
    "output_edges": lambda data, field: output_edges(data[field], field),
    "tables": lambda data, field: _edge_tables(data, field, "tables"),
    "ecsm": lambda data, field: _edge_tables(data, field, "ecsm"),
    "receiver": lambda data, field: _edge_tables(data, field, "receiver"),
    "residuals": _residuals,
    "points": lambda data, field: count(data[field], field),
    "simulated_points": lambda data, field: count(data[field], field),
    "passes": lambda data, field: count(data[field], field),
    "cpu_seconds": lambda data, field: duration(data[field], field),
    "ngspice_cpu_seconds": lambda data, field: duration(data[field], field),
    "wall_seconds": lambda data, field: duration(data[field], field),
}
NEEDS = {
    "tables": ("index_1", "index_2", "output_edges"),
    "ecsm": ("index_1", "index_2", "output_edges"),
    "receiver": ("index_1", "index_2", "output_edges", "sense"),
}
# fields that each side state of a pair job holds for itself
STATE_FIELDS = {"arc", "related", "output", "sense", "output_edges", "tables", "ecsm", "receiver", "residuals"}


def _wanted(fields):
    wanted = set(fields)
    for field in fields:
        wanted.update(NEEDS.get(field, ()))
    unknown = wanted - ARC_CHECKS.keys()
    if unknown:
        raise ValueError(f"no check for arc result fields {sorted(unknown)}")
    return wanted


def _check(data, wanted):
    for field, check in ARC_CHECKS.items():
        if field in wanted:
            _member(data, field, field)
            check(data, field)


def read_job_result(path, fields):
    """The per-arc records of one job result, each with every named field present and well formed.

    A single-arc job's record is the file itself. A pair job holds its side states under 'states',
    and each state's record carries the job's other fields, its shared index vectors among them.
    """
    data = files.read_json(path, "arc result")
    wanted = _wanted(fields)
    try:
        _object(data, "the file")
        if "states" not in data:
            _check(data, wanted)
            return [data]
        states = _list(data["states"], "states")
        if not states:
            raise BadField("states", "is empty")
        _check(data, wanted - STATE_FIELDS)
        records = []
        for position, state in enumerate(states):
            _object(state, f"states[{position}]")
            record = {key: value for key, value in data.items() if key != "states"}
            record.update(state)
            try:
                _check(record, wanted & (STATE_FIELDS | {"index_1", "index_2"}))
            except BadField as problem:
                raise BadField(f"states[{position}].{problem.field}", problem.problem) from None
            records.append(record)
        return records
    except BadField as problem:
        raise UvdropError(f"arc result {path}: {problem}") from None


def read_arc_result(path, fields):
    """The job-level fields of one job result, as for a single arc."""
    data = files.read_json(path, "arc result")
    wanted = _wanted(fields)
    try:
        _object(data, "the file")
        _check(data, wanted if "states" not in data else wanted - STATE_FIELDS)
    except BadField as problem:
        raise UvdropError(f"arc result {path}: {problem}") from None
    return data


def arc_records(path):
    """The per-arc records of one job result, with the fields that reports read."""
    return read_job_result(path, ("cell", "corner", "arc", "related", "output", "sense", "residuals"))


def read_pin_result(path, inputs):
    """The pin result at path, with a capacitance for every input and the leakage of every state."""
    data = files.read_json(path, "pin result")
    try:
        _object(data, "the file")
        capacitance = _object(_member(data, "capacitance_ff", "capacitance_ff"), "capacitance_ff")
        for pin in inputs:
            entry = _object(_member(capacitance, pin, f"capacitance_ff.{pin}"), f"capacitance_ff.{pin}")
            for definition in DEFINITIONS:
                field = f"capacitance_ff.{pin}.{definition}"
                values = _object(_member(entry, definition, field), field)
                for key in ("rise", "fall", "capacitance"):
                    number(_member(values, key, f"{field}.{key}"), f"{field}.{key}")
        charges = _list(_member(data, "charges", "charges"), "charges")
        for position, run in enumerate(charges):
            field = f"charges[{position}]"
            _object(run, field)
            for key in ("pin", "edge", "when"):
                if not isinstance(_member(run, key, f"{field}.{key}"), str):
                    raise BadField(f"{field}.{key}", f"is {_shown(run[key])}, not a name")
            for key in ("swing_fc", "trip_fc"):
                number(_member(run, key, f"{field}.{key}"), f"{field}.{key}")
        number(_member(data, "vdd", "vdd"), "vdd")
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
