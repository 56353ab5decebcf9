import gzip
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

from .errors import UvdropError
from .files import read_json, write_atomic, write_json
from .measure import Thresholds

VT_NAMES = {"R": "RVT", "L": "LVT", "SL": "SLVT"}

HEADER_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
)


def _environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise UvdropError(f"${name} is not set; it must point at the kit installation")
    path = Path(value)
    if not path.is_dir():
        raise UvdropError(f"${name} is {value}, which is not a folder")
    return path


def _existing(path, what):
    if not path.is_file():
        raise UvdropError(f"missing kit file: {what} {path}")
    return path


def asap7_root():
    root = _environment_path("PDK_ROOT") / "asap7"
    if not root.is_dir():
        raise UvdropError(f"ASAP7 is not installed under $PDK_ROOT ({root} is missing)")
    return root


def platform_root():
    root = _environment_path("FLOW_HOME") / "platforms" / "asap7"
    if not root.is_dir():
        raise UvdropError(f"the ASAP7 platform is missing under $FLOW_HOME ({root})")
    return root


def vt_name(flavour):
    try:
        return VT_NAMES[flavour]
    except KeyError:
        raise UvdropError(f"unknown flavour '{flavour}' (known: {', '.join(VT_NAMES)})") from None


def model_card(process):
    return _existing(asap7_root() / "models" / "ngspice" / f"7nm_{process}.pm", "model card")


def osdi_module():
    return _existing(asap7_root() / "models" / "osdi" / "bsimcmg.osdi", "OSDI module")


def cell_netlist(flavour):
    vt_name(flavour)
    return _existing(asap7_root() / "netlist" / f"asap7sc7p5t_28_{flavour}.sp", "cell netlist")


def cell_lef(flavour):
    vt_name(flavour)
    found = sorted((platform_root() / "lef").glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
    if not found:
        raise UvdropError(f"missing kit file: no LEF asap7sc7p5t_28_{flavour}_1x_*.lef under {platform_root() / 'lef'}")
    return found[0]


def kit_liberty(family, flavour, process):
    pattern = f"asap7sc7p5t_{family}_{vt_name(flavour)}_{process}_nldm_*.lib*"
    found = sorted((platform_root() / "lib" / "NLDM").glob(pattern))
    if not found:
        raise UvdropError(f"missing kit file: no Liberty {pattern} under {platform_root() / 'lib' / 'NLDM'}")
    return found[0]


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise UvdropError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise UvdropError("cannot read the ngspice version from 'ngspice -v'")
    return match.group(1)


# netlist conversion

def subcircuits(text):
    """Map each subcircuit name to its lines, .subckt to .ends inclusive."""
    blocks = {}
    current = None
    lines = []
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            fields = line.split()
            if len(fields) < 2:
                raise UvdropError(f"netlist line without a subcircuit name: {line!r}")
            current = fields[1]
            lines = [line]
        elif current is not None:
            lines.append(line)
            if lowered.startswith(".ends"):
                blocks[current] = lines
                current = None
    return blocks


DEVICE_WIDTH = re.compile(r"\s+W=\S+", re.IGNORECASE)


def convert_lines(lines):
    """Rename M devices to N for OSDI and drop W, which BSIM-CMG does not take."""
    converted = []
    for line in lines:
        if line[:1] in ("M", "m"):
            line = "N" + line[1:]
            line = DEVICE_WIDTH.sub("", line)
        converted.append(line)
    return converted


def convert_cell(blocks, full_name):
    if full_name not in blocks:
        raise UvdropError(f"cell {full_name} is not in the kit netlist")
    parasitic = sorted(name for name in blocks if name.startswith(f"PM_{full_name}%"))
    lines = []
    for name in parasitic + [full_name]:
        lines.extend(convert_lines(blocks[name]))
        lines.append("")
    ports = blocks[full_name][0].split()[2:]
    return "\n".join(lines), ports


# Liberty reading, of header attributes and index vectors only

def read_liberty_text(path):
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as handle:
                return handle.read()
        return path.read_text()
    except (OSError, EOFError) as error:
        raise UvdropError(f"cannot read kit Liberty {path}: {error}") from None


CELL_START = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


def _parse(text, path, what):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:
        first = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise UvdropError(f"garbled Liberty {what} in {path}: {first}") from None


def _scalar(value):
    text = str(value).strip().strip('"')
    try:
        return float(text)
    except ValueError:
        return text


def liberty_header(text, path="<text>"):
    start = CELL_START.search(text)
    header_text = text[: start.start()] if start else text
    if not start:
        raise UvdropError(f"garbled Liberty header in {path}: no cell group follows it")
    library = _parse(header_text + "\n}\n", path, "header")
    header = {"library": str(library.args[0]) if library.args else ""}
    for name in HEADER_ATTRIBUTES:
        value = library.get(name)
        if value is None:
            raise UvdropError(f"garbled Liberty header in {path}: no {name}")
        header[name] = _scalar(value)
    loads = library.get_attributes("capacitive_load_unit")
    if not loads:
        raise UvdropError(f"garbled Liberty header in {path}: no capacitive_load_unit")
    header["capacitive_load_unit"] = [_scalar(item) for item in loads[0]]
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise UvdropError(f"garbled Liberty header in {path}: no operating_conditions")
    header["operating_conditions"] = str(conditions[0].args[0])
    for name in ("temperature", "voltage"):
        value = conditions[0].get(name)
        if value is None:
            raise UvdropError(f"garbled Liberty header in {path}: operating_conditions has no {name}")
        header[f"condition_{name}"] = _scalar(value)
    return header


def _cell_text(text, full_name, path):
    match = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(full_name) + r"\"?\s*\)\s*\{", text, re.MULTILINE)
    if not match:
        raise UvdropError(f"cell {full_name} is not in kit Liberty {path}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[match.start() : position + 1]
    raise UvdropError(f"garbled Liberty in {path}: cell {full_name} is not closed")


def _vector(value):
    if isinstance(value, (list, tuple)):
        value = ",".join(str(item) for item in value)
    text = str(value).strip()
    try:
        return [float(item) for item in text.replace('"', "").split(",")]
    except ValueError:
        raise UvdropError(f"garbled index vector {text!r}") from None


def cell_index_vectors(text, full_name, path="<text>"):
    """The slew and load vectors of each output's timing tables."""
    library = _parse("library (index) {\n" + _cell_text(text, full_name, path) + "\n}\n", path, f"cell {full_name}")
    cell = library.get_groups("cell")[0]
    vectors = {}
    for pin in cell.get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            for table_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for table in timing.get_groups(table_name):
                    pair = (_vector(table.get("index_1")), _vector(table.get("index_2")))
                    previous = vectors.setdefault(output, pair)
                    if previous != pair:
                        raise UvdropError(f"{path}: tables of {full_name} pin {output} use different index vectors")
    if not vectors:
        raise UvdropError(f"{path}: cell {full_name} has no timing tables")
    return {output: {"slew": pair[0], "load": pair[1]} for output, pair in vectors.items()}


def lef_sizes(path):
    sizes = {}
    macro = None
    for line in Path(path).read_text().splitlines():
        fields = line.replace(";", " ").split()
        if len(fields) >= 2 and fields[0] == "MACRO":
            macro = fields[1]
        elif macro and len(fields) >= 4 and fields[0] == "SIZE" and fields[2] == "BY":
            sizes[macro] = (float(fields[1]), float(fields[3]))
            macro = None
    return sizes


def build_kit(catalogue, flavour, corners, out_root="build/kit"):
    """Convert the catalogue's cells for OSDI and describe each corner."""
    from .cells import SUPPLY_PINS

    vt_name(flavour)
    suffix = catalogue.suffix
    if not suffix.endswith(f"_{flavour}"):
        named = f"the {suffix.rsplit('_', 1)[-1]} suffix ({suffix})" if "_" in suffix else "no flavour suffix"
        raise UvdropError(
            f"the cell names of {catalogue.path} carry {named}, not that of flavour {flavour}; "
            f"give a catalogue whose suffix ends in _{flavour}"
        )
    out = Path(out_root) / flavour
    netlist_path = cell_netlist(flavour)
    blocks = subcircuits(netlist_path.read_text())
    sizes = lef_sizes(cell_lef(flavour))

    converted = {}
    for cell in catalogue.cells.values():
        text, ports = convert_cell(blocks, cell.full_name)
        if ports != cell.pins:
            raise UvdropError(f"{catalogue.path}: pins of {cell.name} are {cell.pins}, the kit netlist has {ports}")
        if cell.full_name not in sizes:
            raise UvdropError(f"cell {cell.full_name} is not in the kit LEF")
        width, height = sizes[cell.full_name]
        if abs(width * height - cell.area) > 1e-6:
            raise UvdropError(f"{catalogue.path}: area of {cell.name} is {cell.area}, the kit LEF gives {width * height:.6g}")
        for supply in SUPPLY_PINS:
            if supply not in ports:
                raise UvdropError(f"cell {cell.full_name} has no {supply} port in the kit netlist")
        converted[cell.name] = f"* {cell.full_name} from {netlist_path.name}, converted for OSDI by uvdrop kit\n" + text

    liberty_texts = {}
    descriptions = {}
    for corner in corners:
        header_path = kit_liberty("INVBUF", flavour, corner.process)
        if header_path not in liberty_texts:
            liberty_texts[header_path] = read_liberty_text(header_path)
        header = liberty_header(liberty_texts[header_path], header_path)
        Thresholds.from_header(header, header_path)
        cells = {}
        for cell in catalogue.cells.values():
            path = kit_liberty(cell.kit_liberty, flavour, corner.process)
            if path not in liberty_texts:
                liberty_texts[path] = read_liberty_text(path)
            index = cell_index_vectors(liberty_texts[path], cell.full_name, path)
            missing = [output for output in cell.outputs if output not in index]
            if missing:
                raise UvdropError(f"{path}: {cell.full_name} has no timing tables on {', '.join(missing)}")
            cells[cell.name] = {
                "full_name": cell.full_name,
                "pins": cell.pins,
                "area": cell.area,
                "index": {output: index[output] for output in cell.outputs},
                "netlist": str(out / "cells" / f"{cell.name}.sp"),
            }
        descriptions[corner.name] = {
            "corner": corner.name,
            "flavour": flavour,
            "process": corner.process,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "kit_ships": corner.kit_ships,
            "condition": corner.condition_name,
            "header": header,
            "header_source": str(header_path),
            "models": str(model_card(corner.process)),
            "osdi": str(osdi_module()),
            "cells": cells,
        }

    for name, text in converted.items():
        write_atomic(out / "cells" / f"{name}.sp", text)
    for name, description in descriptions.items():
        write_json(out / f"{name}.json", description)
    return descriptions


def corner_description(flavour, corner_name, root="build/kit"):
    return read_json(Path(root) / flavour / f"{corner_name}.json", "corner description (run 'uvdrop kit' first)")


def corner_cell(catalogue, flavour, corner_name, cell_name, root="build/kit"):
    """The corner description and the catalogue cell, which the description must hold."""
    description = corner_description(flavour, corner_name, root)
    cell = catalogue.cell(cell_name)
    if cell.name not in description["cells"]:
        raise UvdropError(f"cell {cell.name} is not in the corner description; run 'uvdrop kit' again")
    return description, cell
