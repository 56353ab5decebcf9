import re
from pathlib import Path

from . import files
from .corners import CORNERS, corner as find_corner
from .errors import UvdropError
from .kit import CELL_START, kit_liberty, liberty_header, read_liberty_text, vt_name
from .library import BRACE, cell_text
from .make import library_path

TEMPLATE = re.compile(r"^[ \t]*(lu_table_template|power_lut_template)\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.MULTILINE)
TABLE = re.compile(
    r"^\s*(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|power|rise_constraint|fall_constraint)"
    r"\s*\(\s*\"?(\w+)\"?\s*\)\s*\{",
    re.MULTILINE,
)
BUILT_IN_TEMPLATES = ("scalar",)


def header_text(text, path):
    """Everything of a library before its first cell group."""
    start = CELL_START.search(text)
    if not start:
        raise UvdropError(f"garbled kit Liberty {path}: it holds no cell group")
    return text[: start.start()].rstrip() + "\n"


def templates(header, path):
    """Each template group of a header by name, found by its braces."""
    found = {}
    for match in TEMPLATE.finditer(header):
        depth = 0
        for brace in BRACE.finditer(header, match.end() - 1):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                found[match.group(2)] = header[match.start() : brace.end()]
                break
        else:
            raise UvdropError(f"garbled kit Liberty {path}: template {match.group(2)} is not closed")
    return found


def used_templates(block):
    return {match.group(2) for match in TABLE.finditer(block)} - set(BUILT_IN_TEMPLATES)


def shipping_corner(name):
    corner = find_corner(name)
    if not corner.kit_ships:
        shipped = ", ".join(known.name for known in CORNERS.values() if known.kit_ships)
        raise UvdropError(f"the kit ships no tables at {name}; its library is merged only at {shipped}")
    return corner


def kit_library_text(catalogue, flavour, corner, command):
    """The kit's INVBUF header of the corner's process, the catalogue's cells from their families' files, and the closing brace."""
    texts = {}

    def read(path):
        if path not in texts:
            texts[path] = read_liberty_text(path)
        return texts[path]

    header_path = kit_liberty("INVBUF", flavour, corner.process)
    liberty_header(read(header_path), header_path)
    header = header_text(read(header_path), header_path)
    declared = templates(header, header_path)

    # The kit's files of one process do not share their template names (at FF the SIMPLE file declares
    # delay_template_7x7 where INVBUF declares delay_template_7x7_x1), so copy each template that a cell
    # uses and the INVBUF header lacks from the header of the cell's own file.
    blocks = []
    added = {}
    for cell in catalogue.cells.values():
        path = kit_liberty(cell.kit_liberty, flavour, corner.process)
        block = cell_text(read(path), cell.full_name, path).lstrip("\r\n")
        if path != header_path:
            own = templates(header_text(read(path), path), path)
            for name in sorted(used_templates(block)):
                if name in declared and name in own and declared[name] != own[name]:
                    raise UvdropError(f"template {name} of {path.name} differs from that of {header_path.name}")
                if name not in declared and name in own:
                    added.setdefault(path, {})[name] = own[name]
                    declared[name] = own[name]
        undeclared = sorted(used_templates(block) - set(declared))
        if undeclared:
            raise UvdropError(f"cell {cell.full_name} of {path} uses templates that no header declares: {', '.join(undeclared)}")
        blocks.append(block)

    lines = [f"/* {command}: the kit's own tables of the catalogue's cells, merged for comparison; do not edit. */"]
    lines.append(header.rstrip("\n"))
    for path, groups in added.items():
        lines.append(f"  /* templates of {path.name} that the INVBUF header lacks */")
        lines += groups.values()
    lines += blocks
    lines.append("}")
    return "\n".join(lines) + "\n"


def merge_kit_library(catalogue, flavour, corner_names, out_root="build/kitlib", command=None):
    """Write the kit's library of the catalogue's cells at each corner given, or nothing when one fails."""
    vt_name(flavour)
    if not catalogue.suffix.endswith(f"_{flavour}"):
        raise UvdropError(f"the cell names of {catalogue.path} carry the suffix '{catalogue.suffix}', not one of flavour {flavour}")
    corners = [shipping_corner(name) for name in dict.fromkeys(corner_names)]
    written = {}
    for corner in corners:
        words = command or f"uvdrop kit-library --flavour {flavour} --corner {corner.name} --out {out_root}"
        written[corner.name] = kit_library_text(catalogue, flavour, corner, words)
    paths = []
    for name, text in written.items():
        path = Path(library_path(out_root, flavour, name))
        files.write_atomic(path, text)
        paths.append(path)
    return paths
