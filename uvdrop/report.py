import csv
import io
import os
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import files
from .arcs import cell_arcs
from .corners import CORNERS
from .errors import UvdropError
from .results import TABLES, arc_records, is_number

UNATE = "unate"
NON_UNATE = "non-unate"
KINDS = (UNATE, NON_UNATE)
SOURCES = ("kit", "direct", "residuals")
TITLES = {
    "kit": "Against the kit's tables",
    "direct": "Against direct ngspice runs",
    "residuals": "Refinement residuals",
}
ITEM_TABLES = {
    ("delay", "rise"): "cell_rise",
    ("delay", "fall"): "cell_fall",
    ("slew", "rise"): "rise_transition",
    ("slew", "fall"): "fall_transition",
}
TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall")
CSV_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
ARC_NAME = re.compile(r"^([^-@/\s]+)-([^-@/\s]+)(?:@(\S+))?$")
BINS = 40


@dataclass(frozen=True)
class Error:
    """One relative error in percent, with its class and where it was taken."""

    source: str
    cell: str
    kind: str
    table: str
    corner: str
    percent: float
    where: str


class Pairs:
    """The arcs of each catalogue cell grouped by related pin and output, as cell_arcs lists them."""

    def __init__(self, catalogue):
        self.catalogue = catalogue
        self.cells = {}

    def _groups(self, cell_name):
        cell = self.catalogue.cell(cell_name)
        if cell.name not in self.cells:
            groups = {}
            for arc in cell_arcs(cell):
                groups.setdefault((arc.related, arc.output), []).append(arc)
            self.cells[cell.name] = groups
        return cell.name, self.cells[cell.name]

    def name(self, cell_name):
        return self._groups(cell_name)[0]

    def kind(self, cell_name, related, output):
        """The class of a pair: unate when all its side states share one sense."""
        name, groups = self._groups(cell_name)
        if (related, output) not in groups:
            known = ", ".join(f"{pin}-{out}" for pin, out in groups)
            raise UvdropError(f"cell {name} has no arc from {related} to {output} (pairs: {known})")
        return UNATE if len({arc.sense for arc in groups[(related, output)]}) == 1 else NON_UNATE

    def check_condition(self, cell_name, related, output, condition):
        """A condition must be one side state of the pair; no condition needs a pair of one sense."""
        name, groups = self._groups(cell_name)
        arcs = groups[(related, output)]
        if condition is None:
            if self.kind(cell_name, related, output) == NON_UNATE:
                raise UvdropError(f"cell {name} has no unconditional group from {related} to {output}")
            return
        state = set()
        for term in condition.split("&"):
            pin = term[1:] if term.startswith("!") else term
            if not pin or (pin, 0) in state or (pin, 1) in state:
                raise UvdropError(f"condition '{condition}' is not a list of pins joined by '&'")
            state.add((pin, 0 if term.startswith("!") else 1))
        if not any(state == set(arc.state) for arc in arcs):
            raise UvdropError(f"condition '{condition}' is no side state of {name} {related} to {output}")

    def kinds_of(self, cell_name):
        _, groups = self._groups(cell_name)
        return {self.kind(cell_name, related, output) for related, output in groups}

    def check_arc(self, cell_name, related, output, arc_name):
        name, groups = self._groups(cell_name)
        known = [arc.name for arc in groups[(related, output)]]
        if arc_name not in known:
            raise UvdropError(f"cell {name} has no arc '{arc_name}' from {related} to {output} ({', '.join(known)})")


def percent(value, reference):
    return 100 * (value - reference) / reference


def split_arc(text):
    match = ARC_NAME.match(text)
    if not match:
        raise UvdropError(f"arc '{text}' is not RELATED-OUTPUT or RELATED-OUTPUT@CONDITION")
    return match.group(1), match.group(2), match.group(3)


def finite(value, what):
    if not is_number(value):
        raise UvdropError(f"{what} is {value!r}, not a number")
    return float(value)


def direct_errors(report_path, pairs):
    """The relative error of every table value that signoff's arcs check compared with ngspice."""
    report = files.read_json(report_path, "signoff report")
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise UvdropError(f"{report_path} holds no checks")
    if "arcs" not in checks:
        raise UvdropError(f"{report_path} has no arcs check")
    items = checks["arcs"].get("items") if isinstance(checks["arcs"], dict) else None
    if not isinstance(items, list):
        raise UvdropError(f"{report_path}: the arcs check has no list of items")

    errors = []
    for position, item in enumerate(items):
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str) or not name:
            raise UvdropError(f"{report_path}: arcs item {position} has no name")
        parts = name.split("/")
        timing = len(parts) > 2 and parts[2] in ("delay", "slew")
        if not timing and "table_ps" not in item and "ngspice_ps" not in item:
            continue
        try:
            errors.append(_direct_error(parts, item, pairs))
        except UvdropError as error:
            raise UvdropError(f"{report_path}: cannot map arcs item '{name}': {error}") from None
    if not errors:
        raise UvdropError(f"{report_path}: the arcs check holds no item with table_ps and ngspice_ps")
    return errors


def _direct_error(parts, item, pairs):
    if len(parts) not in (5, 6):
        raise UvdropError("the name is not CELL/CORNER/KIND/ARC/EDGE or CELL/CORNER/KIND/ARC/EDGE/POINT")
    cell, corner, quantity, arc, edge = parts[:5]
    if corner not in CORNERS:
        raise UvdropError(f"unknown corner '{corner}'")
    if (quantity, edge) not in ITEM_TABLES:
        raise UvdropError(f"'{quantity}/{edge}' names no table (delay or slew, then rise or fall)")
    related, output, condition = split_arc(arc)
    kind = pairs.kind(cell, related, output)
    pairs.check_condition(cell, related, output, condition)

    table_ps = finite(item.get("table_ps"), "table_ps")
    simulated = item.get("ngspice_ps")
    values = simulated if isinstance(simulated, list) else [simulated]
    if not values:
        raise UvdropError("ngspice_ps is empty")
    values = [finite(value, "ngspice_ps") for value in values]

    # Where signoff gives two values, the one nearer the table is the reference. A group without
    # `when` gets the least and largest over its side states, and the table holds the largest. A
    # single state whose output is kicked past a slew trip point gets two slews, apparently from the
    # first and the last crossing of that point, and the table takes the last crossing.
    reference = min(values, key=lambda value: (abs(value - table_ps), -value))
    if reference == 0:
        raise UvdropError("ngspice_ps is 0, so the relative error has no base")
    table = ITEM_TABLES[(quantity, edge)]
    return Error("direct", pairs.name(cell), kind, table, corner, percent(table_ps, reference), "/".join(parts))


def kit_errors(path, corner, pairs):
    """The relative error of every written table entry against the kit's, from one reference CSV."""
    rows = list(csv.reader(io.StringIO(files.read_text(path, "reference table"))))
    if not rows or tuple(rows[0]) != CSV_COLUMNS:
        raise UvdropError(f"{path}: the header is not {','.join(CSV_COLUMNS)}")
    errors = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        try:
            errors.append(_kit_error(row, corner, pairs))
        except UvdropError as error:
            raise UvdropError(f"{path}:{line}: cannot map row {','.join(row)!r}: {error}") from None
    if not errors:
        raise UvdropError(f"{path} holds no row")
    return errors


def _kit_error(row, corner, pairs):
    if len(row) != len(CSV_COLUMNS):
        raise UvdropError(f"{len(row)} fields, the header has {len(CSV_COLUMNS)}")
    fields = dict(zip(CSV_COLUMNS, row))
    related, output, condition = split_arc(fields["arc"])
    kind = pairs.kind(fields["cell"], related, output)
    pairs.check_condition(fields["cell"], related, output, condition)
    if fields["timing_type"] not in TIMING_TYPES:
        raise UvdropError(f"timing_type '{fields['timing_type']}' is not a delay arc")
    if fields["table"] not in TABLES:
        raise UvdropError(f"unknown table '{fields['table']}'")
    if not re.fullmatch(r"\d+ \d+", fields["index"]):
        raise UvdropError(f"index '{fields['index']}' is not two whole numbers")
    values = {}
    for column in ("own_ps", "kit_ps"):
        try:
            values[column] = finite(float(fields[column]), column)
        except ValueError:
            raise UvdropError(f"{column} is {fields[column]!r}, not a number") from None
    if values["kit_ps"] == 0:
        raise UvdropError("kit_ps is 0, so the relative error has no base")
    error = percent(values["own_ps"], values["kit_ps"])
    where = f"{fields['cell']} {fields['arc']} {fields['table']} [{fields['index']}] at {corner}"
    return Error("kit", pairs.name(fields["cell"]), kind, fields["table"], corner, error, where)


def residual_errors(listing, pairs):
    """The relative residual at every grid-cell centre of the last pass of each listed arc result."""
    paths = files.read_text(listing, "job list").split()
    if not paths:
        raise UvdropError(f"{listing} lists no arc result")
    errors = []
    for path in paths:
        try:
            records = arc_records(path)
        except (TypeError, ValueError) as error:
            raise UvdropError(f"garbled arc result {path}: {error}") from None
        for record in records:
            try:
                errors += _record_errors(record, pairs)
            except UvdropError as error:
                raise UvdropError(f"arc result {path}: {error}") from None
    return errors


def _record_errors(record, pairs):
    for field in ("cell", "arc", "corner", "related", "output"):
        if not isinstance(record.get(field), str) or not record[field]:
            raise UvdropError(f"{field} is {record.get(field)!r}, not a name")
    if record["corner"] not in CORNERS:
        raise UvdropError(f"unknown corner '{record['corner']}'")
    kind = pairs.kind(record["cell"], record["related"], record["output"])
    pairs.check_arc(record["cell"], record["related"], record["output"], record["arc"])
    residuals = record.get("residuals")
    if not isinstance(residuals, dict) or not residuals:
        raise UvdropError(f"arc {record['arc']} has no residuals")

    errors = []
    where = f"{record['cell']} {record['arc']} at {record['corner']}"
    for table, entry in residuals.items():
        field = f"arc {record['arc']} residuals.{table}"
        if table not in TABLES:
            raise UvdropError(f"{field} names an unknown table")
        centres = entry.get("centres_pct") if isinstance(entry, dict) else None
        if not isinstance(centres, list) or not centres:
            raise UvdropError(f"{field}.centres_pct is missing or empty")
        if "centres" in entry and entry["centres"] != len(centres):
            raise UvdropError(f"{field}.centres_pct holds {len(centres)} values, centres is {entry['centres']!r}")
        for position, value in enumerate(centres):
            value = finite(value, f"{field}.centres_pct[{position}]")
            errors.append(Error("residuals", pairs.name(record["cell"]), kind, table, record["corner"], value, where))
    return errors


def nominal_corners(direct):
    """The corners of the run at which the kit ships tables, in the order of the corner list."""
    seen = {error.corner for error in direct}
    return [name for name, corner in CORNERS.items() if name in seen and corner.kit_ships]


def expected_classes(direct, corners, pairs):
    """Every class of the cells that signoff's arcs items name at the given corners."""
    cells = {error.cell for error in direct if error.corner in corners}
    return {(kind, table) for cell in cells for kind in pairs.kinds_of(cell) for table in TABLES}


def worst(errors):
    """The error of largest magnitude; of two with equal magnitude, the positive one."""
    return max(errors, key=lambda error: (abs(error.percent), error.percent))


def summary(errors):
    median = statistics.median(error.percent for error in errors)
    return {"count": len(errors), "median": median, "worst": worst(errors)}


def class_summaries(errors):
    """count, median and worst of each class (kind, table) that holds errors."""
    grouped = {}
    for error in errors:
        grouped.setdefault((error.kind, error.table), []).append(error)
    return {key: summary(found) for key, found in grouped.items()}


def corner_summaries(errors):
    grouped = {}
    for error in errors:
        grouped.setdefault(error.corner, []).append(error)
    return {name: summary(grouped[name]) for name in CORNERS if name in grouped}


def collect(catalogue, run_folder, listing):
    """The errors of the three sources and the classes that each source must fill."""
    pairs = Pairs(catalogue)
    run_folder = Path(run_folder)
    direct = direct_errors(run_folder / "report.json", pairs)
    nominal = nominal_corners(direct)
    kit = []
    for corner in nominal:
        kit += kit_errors(run_folder / "models" / f"reference.{corner}.csv", corner, pairs)
    residuals = residual_errors(listing, pairs)

    errors = {"kit": kit, "direct": direct, "residuals": residuals}
    all_corners = set(CORNERS)
    residual_corners = {error.corner for error in residuals}
    expected = {
        "kit": expected_classes(direct, set(nominal), pairs),
        "direct": expected_classes(direct, all_corners, pairs),
        "residuals": expected_classes(direct, residual_corners, pairs),
    }
    signed_off = {(error.cell, error.corner) for error in direct}
    listed = {(error.cell, error.corner) for error in residuals}
    if signed_off != listed:
        cell, corner = sorted(signed_off ^ listed)[0]
        held, lacking = ("the signoff run", listing) if (cell, corner) in signed_off else (listing, "the signoff run")
        raise UvdropError(f"{held} holds {cell} at {corner}, which {lacking} does not")

    for source in SOURCES:
        present = {(error.kind, error.table) for error in errors[source]}
        missing = sorted(expected[source] - present)
        if missing:
            kind, table = missing[0]
            raise UvdropError(f"{TITLES[source].lower()}: no {kind} {table} data, though the run has {kind} arcs")
    return errors, expected, nominal


def histogram_png(source, errors):
    """One figure of a source, a panel per class, as PNG bytes."""
    import numpy
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    values = [error.percent for error in errors]
    edges = numpy.histogram_bin_edges(values, bins=BINS)
    figure = Figure(figsize=(14, 6.5))
    FigureCanvasAgg(figure)
    panels = figure.subplots(len(KINDS), len(TABLES), sharex=True)
    for row, kind in enumerate(KINDS):
        for column, table in enumerate(TABLES):
            axes = panels[row][column]
            found = [error.percent for error in errors if error.kind == kind and error.table == table]
            if found:
                axes.hist(found, bins=edges, color="tab:blue")
            else:
                axes.text(0.5, 0.5, "no arcs", ha="center", va="center", transform=axes.transAxes)
            axes.set_title(f"{table}, {kind} ({len(found)})", fontsize=10)
            if row == len(KINDS) - 1:
                axes.set_xlabel("relative error (%)")
            if column == 0:
                axes.set_ylabel("count")
    figure.suptitle(TITLES[source])
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    return buffer.getvalue()


def _signed(value):
    return f"{value:+.2f}"


def class_table(errors):
    found = class_summaries(errors)
    lines = ["| Table | Arcs | Count | Median (%) | Worst (%) | Worst at |", "| --- | --- | --- | --- | --- | --- |"]
    for kind in KINDS:
        for table in TABLES:
            entry = found.get((kind, table))
            if entry is None:
                lines.append(f"| {table} | {kind} | 0 | | | the run holds no such arc |")
                continue
            lines.append(
                f"| {table} | {kind} | {entry['count']} | {_signed(entry['median'])} | "
                f"{_signed(entry['worst'].percent)} | {entry['worst'].where} |"
            )
    return lines


def corner_table(errors):
    lines = ["| Corner | Count | Median (%) | Worst (%) | Worst at |", "| --- | --- | --- | --- | --- |"]
    for corner, entry in corner_summaries(errors).items():
        lines.append(
            f"| {corner} | {entry['count']} | {_signed(entry['median'])} | "
            f"{_signed(entry['worst'].percent)} | {entry['worst'].where} |"
        )
    return lines


def markdown(command, run, run_folder, listing, errors, nominal, figures, out, sections, title="Table error by arc class"):
    def link(source):
        return os.path.relpath(figures[source], Path(out).parent)

    run_corners = [name for name in CORNERS if name in {error.corner for error in errors["direct"]}]
    lines = [
        f"<!-- Generated by `uvdrop report`; do not edit. Command: {command} -->",
        "",
        f"# {title}",
        "",
        f"Run: {run}",
        "",
        f"This report was written from signoff's report.json and reference tables in {run_folder} and from the "
        f"arc results listed in {listing}. Its figures are written to {Path(figures['direct']).parent}, which is "
        "not committed.",
        "",
        "## Classes",
        "",
        "Each of the tables cell_rise, cell_fall, rise_transition and fall_transition forms two classes. A pair "
        "of related pin and output is non-unate when its side states differ in sense, and unate otherwise. Every "
        "conditional and unconditional timing group of a pair falls in the pair's class. The relative error is "
        "(value - reference) / reference in percent, so a positive error means that the table value is "
        "larger than its reference. The worst error is the one of largest magnitude, given with its sign.",
        "",
        f"## {TITLES['kit']}",
        "",
    ]
    if nominal:
        lines += [
            "Each entry of every written table at the nominal corners "
            f"({', '.join(nominal)}) is compared with the kit's table at the same index, as signoff's reference "
            "check writes them in models/reference.CORNER.csv. The kit ships no table at the droop corners, "
            "which are not compared.",
            "",
        ]
    else:
        lines += ["The run holds no nominal corner, so no table was compared with the kit's.", ""]
    lines += class_table(errors["kit"])
    lines += [
        "",
        f"![{TITLES['kit']}]({link('kit')})",
        "",
        f"## {TITLES['direct']}",
        "",
        "Signoff's arcs check runs ngspice at one grid point and one point between grid points of every table, "
        f"at every corner of the run ({', '.join(run_corners)}). Each item gives the table value as table_ps "
        "and ngspice's as ngspice_ps. Where ngspice_ps holds two different values, the one nearer the table "
        "value is the reference: a group without `when` gets the least and the largest over its side states, "
        "and an output kicked past a slew trip point before its edge gets two slews.",
        "",
    ]
    lines += class_table(errors["direct"])
    lines += ["", "### By corner", ""]
    lines += corner_table(errors["direct"])
    lines += [
        "",
        f"![{TITLES['direct']}]({link('direct')})",
        "",
        f"## {TITLES['residuals']}",
        "",
        "The characteriser simulates the centre of every grid cell in each refinement pass and compares it with "
        "bilinear interpolation of the table. These are the relative residuals of the last pass, at every "
        "centre of every listed arc and corner, interpolated less simulated. A centre holds when it misses by "
        "at most 2.5% or 1 ps, whichever is larger, so a centre of a short delay or slew can hold beyond 2.5%.",
        "",
    ]
    lines += class_table(errors["residuals"])
    lines += ["", f"![{TITLES['residuals']}]({link('residuals')})"]
    return with_sections("\n".join(lines) + "\n", sections)


def with_sections(text, sections):
    for section in sections:
        text += "\n" + section if section.endswith("\n") else "\n" + section + "\n"
    return text


def sections_report(title, run, paths, out, command):
    """A report of the sections that the checks wrote, under a title and the words that name their run."""
    texts = [files.read_text(path, "section") for path in paths]
    lines = [f"<!-- Generated by `uvdrop check report`; do not edit. Command: {command} -->", "", f"# {title}", "", f"Run: {run}", ""]
    files.write_atomic(out, with_sections("\n".join(lines), texts))


def write_report(catalogue, run_folder, listing, run, sections, figure_folder, out, command, title="Table error by arc class"):
    """Read the three sources, then write the figures and the markdown; on any fault nothing is written."""
    errors, _, nominal = collect(catalogue, run_folder, listing)
    texts = [files.read_text(path, "section") for path in sections]
    figures = {source: str(Path(figure_folder) / f"{source}.png") for source in SOURCES}
    images = {source: histogram_png(source, errors[source]) for source in SOURCES}
    text = markdown(command, run, run_folder, listing, errors, nominal, figures, out, texts, title)

    for source in SOURCES:
        files.write_atomic(figures[source], images[source])
    files.write_atomic(out, text)
    return errors
