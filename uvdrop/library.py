import re
from dataclasses import dataclass

from . import files
from .errors import UvdropError
from .grid import bilinear
from .liberty import is_decimal

BRACE = re.compile(r"[{}]")


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def at(self, slew, load):
        return float(bilinear(self.index_1, self.index_2, self.values, slew, load))

    def covers(self, slew, load):
        return self.index_1[0] <= slew <= self.index_1[-1] and self.index_2[0] <= load <= self.index_2[-1]


def cell_text(text, full_name, path):
    """The cell group of full_name in a library's text, found by its braces."""
    match = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(full_name) + r"\"?\s*\)\s*\{", text, re.MULTILINE)
    if not match:
        raise UvdropError(f"library {path} holds no cell {full_name}")
    depth = 0
    for brace in BRACE.finditer(text, match.end() - 1):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[match.start() : brace.end()]
    raise UvdropError(f"garbled library {path}: cell {full_name} is not closed")


def unquoted(value):
    return "" if value is None else str(value).strip().strip('"').strip()


def numbers(strings, what):
    rows = []
    for text in strings:
        fields = [field.strip() for field in unquoted(text).split(",")]
        if not all(is_decimal(field) for field in fields):
            raise UvdropError(f"{what} holds '{unquoted(text)}', not a list of numbers")
        rows.append(tuple(float(field) for field in fields))
    return rows


def vector(group, name, what):
    """The one row of numbers of a group's attribute, such as an index."""
    strings = group.get(name)
    if strings is None:
        raise UvdropError(f"{what} has no {name}")
    rows = numbers(strings if isinstance(strings, list) else [strings], f"{what} {name}")
    if len(rows) != 1:
        raise UvdropError(f"{what} {name} holds {len(rows)} rows, not one")
    return rows[0]


def read_table(group, name, where):
    what = f"{where} {name}"
    found = group.get_groups(name)
    if len(found) != 1:
        raise UvdropError(f"{where} holds {len(found)} {name} tables, not one")
    table = found[0]
    axes = []
    for index in ("index_1", "index_2"):
        row = vector(table, index, what)
        if len(row) < 2 or any(b <= a for a, b in zip(row, row[1:])):
            raise UvdropError(f"{what} {index} is not a rising vector of two or more numbers")
        axes.append(row)
    strings = table.get("values")
    if strings is None:
        raise UvdropError(f"{what} has no values")
    values = numbers(strings if isinstance(strings, list) else [strings], f"{what} values")
    if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
        shape = f"{len(values)} rows of {', '.join(sorted({str(len(row)) for row in values}))}"
        raise UvdropError(f"{what} values hold {shape}, not {len(axes[0])} rows of {len(axes[1])}")
    return Table(axes[0], axes[1], tuple(values))


def parse_cell(text, full_name, path):
    from liberty.parser import parse_liberty

    block = cell_text(text, full_name, path)
    try:
        library = parse_liberty("library (carry) {\n" + block + "\n}\n")
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise UvdropError(f"garbled library {path}: cell {full_name} does not parse: {first}") from None
    return library.get_groups("cell")[0]


def read_cell(path, full_name):
    """The parsed cell group of full_name in a written library."""
    text = files.read_text(path, "library")
    return parse_cell(text, full_name, path)


def pin_group(cell_group, pin, path):
    """The one pin group of a parsed cell that is named pin."""
    found = [group for group in cell_group.get_groups("pin") if unquoted(group.args[0] if group.args else "") == pin]
    if len(found) != 1:
        name = unquoted(cell_group.args[0] if cell_group.args else "")
        raise UvdropError(f"library {path}: cell {name} has {len(found)} pin ({pin}) groups, not one")
    return found[0]


def number_attribute(group, name, where):
    """A numeric simple attribute of a group, which must be there and be a plain number."""
    value = group.get(name)
    if value is None:
        raise UvdropError(f"{where} has no {name}")
    text = unquoted(value)
    if not is_decimal(text):
        raise UvdropError(f"{where} {name} is '{text}', not a number")
    return float(text)


COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
SIMPLE_ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*(.*?)\s*;\s*$")


def library_numbers(text, names, path):
    """Numeric simple attributes of the library group itself, each written there once as a plain number."""
    found = {}
    depth = 0
    for line in COMMENT.sub("", text).splitlines():
        attribute = SIMPLE_ATTRIBUTE.match(line) if depth == 1 else None
        if attribute and attribute.group(1) in names:
            name, value = attribute.group(1), unquoted(attribute.group(2))
            if name in found:
                raise UvdropError(f"library {path} sets {name} twice")
            if not is_decimal(value):
                raise UvdropError(f"library {path} {name} is '{value}', not a number")
            found[name] = float(value)
        depth += line.count("{") - line.count("}")
    missing = [name for name in names if name not in found]
    if missing:
        raise UvdropError(f"library {path} has no {', '.join(missing)}")
    return found
