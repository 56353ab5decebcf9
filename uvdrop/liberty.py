import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np

from . import files, kit
from .arcs import EDGE_TABLES, EDGE_WAVEFORMS, POSITIVE, RECEIVER_TABLES, cell_arcs, timing_groups, written_jobs
from .errors import UvdropError
from .measure import ECSM_LEVELS, Thresholds, check_ecsm_identities
from .results import read_job_result, read_pin_result
from .window import MATCHED, WRITTEN_DEFINITIONS, pin_capacitances, reference_inputs, reference_terms

GENERATOR = "uvdrop liberty"
DELAY_TEMPLATE = "delay_template"
ECSM_TEMPLATE = "ecsm_waveform_template"
ARC_FIELDS = ("cell", "arc", "corner", "index_1", "index_2", "tables", "ecsm", "receiver")
# The definition of the single pin capacitance that the library carries: of those under which every timed
# path of make capacitance-study holds, the one with the smallest worst share of the report_dcalc bound.
PIN_CAPACITANCE = MATCHED
TABLE_DIGITS = 6
ECSM_DIGITS = 4


def number(value, digits=TABLE_DIGITS):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def vector(values, digits=TABLE_DIGITS):
    return ", ".join(number(value, digits) for value in values)


def library_name(flavour, corner):
    return f"asap7sc7p5t_{flavour}_{corner}"


def header_lines(description):
    header = description["header"]
    vdd = description["vdd"]
    temp = description["temp"]
    condition = description["condition"]
    load_scale, load_unit = header["capacitive_load_unit"]
    lines = [
        f"library ({library_name(description['flavour'], description['corner'])}) {{",
        '  comment : "ngspice characterisation of the kit netlists";',
        "  delay_model : table_lookup;",
        f"  capacitive_load_unit ({number(load_scale)},{load_unit});",
    ]
    for name in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        lines.append(f'  {name} : "{header[name]}";')
    lines += [
        f"  voltage_map (VDD, {number(vdd)});",
        "  voltage_map (VSS, 0);",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_output_pin_cap : 0;",
    ]
    for name in (
        "input_threshold_pct_fall",
        "input_threshold_pct_rise",
        "output_threshold_pct_fall",
        "output_threshold_pct_rise",
        "slew_derate_from_library",
        "slew_lower_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
    ):
        lines.append(f"  {name} : {number(header[name])};")
    lines += [
        f"  nom_process : {number(header['nom_process'])};",
        f"  nom_temperature : {number(temp)};",
        f"  nom_voltage : {number(vdd)};",
        f"  operating_conditions ({condition}) {{",
        f"    process : {number(header['nom_process'])};",
        f"    temperature : {number(temp)};",
        f"    voltage : {number(vdd)};",
        "  }",
        f"  default_operating_conditions : {condition};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "  }",
        f"  lu_table_template ({ECSM_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        "    variable_3 : normalized_voltage;",
        f'    index_3 ("{vector(ECSM_LEVELS)}");',
        "  }",
        "  input_voltage (default_VDD_VSS_input) {",
        "    vil : 0;",
        f"    vih : {number(vdd)};",
        "    vimin : 0;",
        f"    vimax : {number(vdd)};",
        "  }",
        "  output_voltage (default_VDD_VSS_output) {",
        "    vol : 0;",
        f"    voh : {number(vdd)};",
        "    vomin : 0;",
        f"    vomax : {number(vdd)};",
        "  }",
    ]
    return lines


def table_lines(name, slews, loads, values, indent, waveforms=None):
    pad = " " * indent
    lines = [
        f"{pad}{name} ({DELAY_TEMPLATE}) {{",
        f'{pad}  index_1 ("{vector(slews)}");',
        f'{pad}  index_2 ("{vector(loads)}");',
        f"{pad}  values ( \\",
    ]
    rows = [f'{pad}    "{vector(row)}"' for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{pad}  );")
    if waveforms is not None:
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                lines += [
                    f"{pad}  ecsm_waveform ({ECSM_TEMPLATE}) {{",
                    f'{pad}    index_1 ("{number(slew)}");',
                    f'{pad}    index_2 ("{number(load)}");',
                    f'{pad}    values ("{vector(waveforms[i][j], ECSM_DIGITS)}");',
                    f"{pad}  }}",
                ]
    lines.append(f"{pad}}}")
    return lines


def check_arc_identities(data, thresholds):
    """Every point's ECSM waveform against its delay and slew, exactly as measured."""
    problems = []
    for output_edge in data["output_edges"]:
        delay_name, slew_name = EDGE_TABLES[output_edge]
        ecsm_name = EDGE_WAVEFORMS[output_edge]
        delays = data["tables"][delay_name]
        slews = data["tables"][slew_name]
        waveforms = data["ecsm"][ecsm_name]
        for i, slew_index in enumerate(data["index_1"]):
            for j, load_index in enumerate(data["index_2"]):
                for problem in check_ecsm_identities(delays[i][j], slews[i][j], waveforms[i][j], output_edge == "rise", thresholds):
                    problems.append(f"{data['arc']} {ecsm_name} at slew {slew_index:g}, load {load_index:g}: {problem}")
    return problems


def combine_states(arcs_data, names=EDGE_TABLES["rise"] + EDGE_TABLES["fall"], field="tables"):
    """Per-point largest value of each named table over the side states of one pair, each table apart, so
    that the largest delay and the largest slew may come from different states.

    A state that has only one output edge takes part in that edge's tables only.
    """
    first = arcs_data[0]
    for other in arcs_data[1:]:
        if other["index_1"] != first["index_1"] or other["index_2"] != first["index_2"]:
            raise UvdropError(
                f"side states {first['arc']} and {other['arc']} of {first['cell']} were refined on different grids; "
                "an unconditional group needs one shared grid"
            )
    tables = {}
    for name in names:
        having = [np.asarray(data[field][name]) for data in arcs_data if name in data[field]]
        if having:
            tables[name] = np.max(having, axis=0).tolist()
    return first["index_1"], first["index_2"], tables


def input_edges(group):
    """The edges of the related pin, in the order rise then fall, that give the group's output edges."""
    edges = {edge if group.sense == POSITIVE else {"rise": "fall", "fall": "rise"}[edge] for edge in group.output_edges}
    return [edge for edge in ("rise", "fall") if edge in edges]


def timing_lines(group, arcs_data, indent, receiving=True):
    pad = " " * indent
    lines = [
        f"{pad}timing () {{",
        f'{pad}  related_pin : "{group.related}";',
        f"{pad}  timing_sense : {group.sense};",
        f"{pad}  timing_type : {group.timing_type};",
    ]
    if group.conditional:
        lines += [f'{pad}  when : "{group.when}";', f'{pad}  sdf_cond : "{group.sdf_cond}";']
    data = [arcs_data[arc.name] for arc in group.arcs]
    receiver_names = [name for edge in input_edges(group) for name in RECEIVER_TABLES[edge]]
    if group.single_state:
        slews, loads, tables = data[0]["index_1"], data[0]["index_2"], data[0]["tables"]
        ecsm, receiver = data[0]["ecsm"], data[0]["receiver"]
    else:
        # a worst-of-states group has no simulated waveform that matches both its delay and its slew
        slews, loads, tables = combine_states(data)
        ecsm = None
        receiver = combine_states(data, receiver_names, "receiver")[2] if receiving else None
    for output_edge in group.output_edges:
        delay_name, slew_name = EDGE_TABLES[output_edge]
        waveforms = ecsm[EDGE_WAVEFORMS[output_edge]] if ecsm is not None else None
        lines += table_lines(delay_name, slews, loads, tables[delay_name], indent + 2)
        lines += table_lines(slew_name, slews, loads, tables[slew_name], indent + 2, waveforms)

    # the receiver model of an input pin; an output such as FAx1's CON has none
    if receiving:
        for name in sorted(receiver_names):
            lines += table_lines(name, slews, loads, receiver[name], indent + 2)
    lines.append(f"{pad}}}")
    return lines


def cell_lines(cell, description, pins, arcs_data, capacitances):
    entry = description["cells"][cell.name]
    lines = [f"  cell ({cell.full_name}) {{", f"    area : {number(cell.area)};"]
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [
            f"    pg_pin ({supply}) {{",
            f'      voltage_name : "{supply}";',
            f"      pg_type : {kind};",
            "    }",
        ]
    lines.append(f"    cell_leakage_power : {number(pins['leakage_mean_pw'])};")
    for item in pins["leakage"]:
        lines += [
            "    leakage_power () {",
            f'      when : "{item["when"]}";',
            f"      value : {number(item['power_pw'])};",
            "      related_pg_pin : VDD;",
            "    }",
        ]
    for pin in cell.inputs:
        capacitance = capacitances[pin]
        lines += [
            f"    pin ({pin}) {{",
            "      direction : input;",
            "      related_ground_pin : VSS;",
            "      related_power_pin : VDD;",
            f"      capacitance : {number(capacitance['capacitance'])};",
            f"      rise_capacitance : {number(capacitance['rise'])};",
            f"      fall_capacitance : {number(capacitance['fall'])};",
            "      input_voltage : default_VDD_VSS_input;",
            "    }",
        ]
    # A group is written only when every state it covers was characterised. An omitted arc drops
    # its conditional group and the worst-of-states group over it.
    groups = [group for group in timing_groups(cell) if all(arc.name in arcs_data for arc in group.arcs)]
    for output in cell.outputs:
        loads = [arcs_data[arc.name]["index_2"][-1] for group in groups if group.output == output for arc in group.arcs]
        lines += [
            f"    pin ({output}) {{",
            "      direction : output;",
            f'      function : "{cell.functions[output].liberty()}";',
            "      related_ground_pin : VSS;",
            "      related_power_pin : VDD;",
            f"      max_capacitance : {number(min(loads) if loads else max(entry['index'][output]['load']))};",
            "      output_voltage : default_VDD_VSS_output;",
        ]
        for group in groups:
            if group.output == output:
                lines += timing_lines(group, arcs_data, 6, receiving=group.related in cell.inputs)
        lines.append("    }")
    lines.append("  }")
    return lines


def cell_inputs(catalogue, flavour, corner, cell, arcs_root="build/arcs"):
    """The job results of one cell and corner, less the omitted ones, then its pin result."""
    folder = Path(arcs_root) / flavour / corner / cell.name
    paths = [folder / f"{job.name}.json" for job in written_jobs(catalogue, corner, cell)]
    return paths + [folder / "pins.json"]


def fragment_inputs(catalogue, flavour, corner, cell, arcs_root="build/arcs"):
    """The results that a fragment is written from: the cell's own, then the reference inverter's arc, pin and
    chain results, which give the corner's FO4 slew and the chain's factor."""
    return cell_inputs(catalogue, flavour, corner, cell, arcs_root) + reference_inputs(flavour, corner, arcs_root)


def inputs_digest(paths):
    digest = hashlib.sha256()
    for path in paths:
        try:
            digest.update(Path(path).read_bytes())
        except FileNotFoundError:
            raise UvdropError(f"missing characterisation result {path}") from None
    return digest.hexdigest()


def write_fragment(
    catalogue, flavour, corner, cell_name, out_root="build/cells", arcs_root="build/arcs", kit_root="build/kit", definition=None
):
    definition = definition or PIN_CAPACITANCE
    if definition not in WRITTEN_DEFINITIONS:
        raise UvdropError(f"unknown pin capacitance definition '{definition}'; the library writes {', '.join(WRITTEN_DEFINITIONS)}")
    description = kit.corner_description(flavour, corner, kit_root)
    cell = catalogue.cell(cell_name)
    own = cell_inputs(catalogue, flavour, corner, cell, arcs_root)
    digest = inputs_digest(own + reference_inputs(flavour, corner, arcs_root))
    arcs_data = {}
    for path in own[:-1]:
        for data in read_job_result(path, ARC_FIELDS):
            if data["corner"] != corner or data["cell"] != cell.name:
                raise UvdropError(f"{path} holds {data['cell']} at {data['corner']}, not {cell.name} at {corner}")
            arcs_data[data["arc"]] = data
    pins = read_pin_result(own[-1], cell.inputs)
    slew, factor = reference_terms(flavour, corner, definition, arcs_root)
    related = [(arc.related, arcs_data[arc.name]) for arc in cell_arcs(cell) if arc.name in arcs_data]
    capacitances = pin_capacitances(definition, cell.inputs, pins, related, slew, factor)

    thresholds = Thresholds.from_header(description["header"], f"header of {corner}")
    problems = []
    for data in arcs_data.values():
        problems += check_arc_identities(data, thresholds)
    if problems:
        raise UvdropError(f"{cell.name} at {corner}: ECSM identities fail:\n  " + "\n  ".join(problems[:10]))

    command = f"uvdrop liberty --flavour {flavour} --corner {corner} --cell {cell.name}"
    if definition != PIN_CAPACITANCE:
        command += f" --capacitance {definition}"
    lines = [f"/* Generated by {GENERATOR} from ngspice runs of the kit netlist; do not edit. */", f"/* {command} */"]
    lines += header_lines(description)
    lines += cell_lines(cell, description, pins, arcs_data, capacitances)
    lines.append("}")
    text = "\n".join(lines) + "\n"

    path = Path(out_root) / flavour / corner / f"{cell.name}.lib"
    files.write_atomic(path, text)
    record = {"inputs": digest, "fragment": hashlib.sha256(path.read_bytes()).hexdigest()}
    files.write_json(path.with_suffix(".inputs"), record)
    return path


def recorded_digests(path):
    """The digests that the liberty step recorded beside a fragment, or None without a readable record."""
    try:
        record = json.loads(path.with_suffix(".inputs").read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict) or not all(isinstance(record.get(key), str) for key in ("inputs", "fragment")):
        return None
    return record


TABLE_START = re.compile(r"^\s*(index_[0-9]+|values)\s*\(")
TABLE = re.compile(r'(index_[0-9]+|values)\s*\(\s*"[^"]*"(\s*,\s*"[^"]*")*\s*\)\s*;')
NUMERIC_ATTRIBUTE = re.compile(
    r"^\s*(area|capacitance|rise_capacitance|fall_capacitance|max_capacitance|cell_leakage_power|value)\s*:\s*(.*?)\s*;\s*$"
)
DECIMAL = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def is_decimal(text):
    """A finite number in plain decimal form. float() alone would also take nan, inf and 1_0."""
    return DECIMAL.fullmatch(text) is not None and math.isfinite(float(text))


def non_number(lines):
    """The first table or numeric attribute of a cell group that is not all numbers, as (line number, problem)."""
    position = 0
    while position < len(lines):
        attribute = NUMERIC_ATTRIBUTE.match(lines[position])
        if attribute and not is_decimal(attribute.group(2)):
            return position + 1, f"{attribute.group(1)} '{attribute.group(2)}' is not a number"
        if TABLE_START.match(lines[position]):
            start = position
            while ");" not in lines[position] and position + 1 < len(lines):
                position += 1
            table = lines[start : position + 1]
            joined = " ".join(line.rstrip().removesuffix("\\") for line in table).strip()
            if not TABLE.fullmatch(joined):
                return start + 1, f"table {TABLE_START.match(table[0]).group(1)} is not a list of quoted numbers"
            for offset, line in enumerate(table):
                for quoted in re.findall(r'"([^"]*)"', line):
                    for field in quoted.split(","):
                        if not is_decimal(field.strip()):
                            return start + offset + 1, f"table value '{field.strip()}' is not a number"
        position += 1
    return None


def cell_block(text, path):
    """The cell group of a fragment: from its 'cell (' line to the line before the library's close."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("  cell (")]
    if len(starts) != 1 or lines[-1] != "}":
        raise UvdropError(f"fragment {path} does not hold exactly one cell group")
    return lines[starts[0] : -1]


def merge(catalogue, flavour, corner, names=None, out_root="build/lib", cells_root="build/cells", arcs_root="build/arcs", kit_root="build/kit"):
    description = kit.corner_description(flavour, corner, kit_root)
    cells = catalogue.written_cells(corner)
    if names:
        chosen = {catalogue.cell(name).name for name in names}
        left_out = sorted(chosen - {cell.name for cell in cells})
        if left_out:
            raise UvdropError(f"cells {', '.join(left_out)} are omitted at {corner} in {catalogue.path}")
        cells = [cell for cell in cells if cell.name in chosen]
    if not cells:
        raise UvdropError(f"no cell of {catalogue.path} is written at {corner}")
    blocks = []
    for cell in cells:
        path = Path(cells_root) / flavour / corner / f"{cell.name}.lib"
        if not path.exists():
            raise UvdropError(f"missing fragment {path}; run 'make' to build it")
        rewrite = f"delete it and run 'make', or run 'uvdrop liberty --flavour {flavour} --corner {corner} --cell {cell.name}'"
        recorded = recorded_digests(path)
        current = inputs_digest(fragment_inputs(catalogue, flavour, corner, cell, arcs_root))
        if recorded is None or recorded["inputs"] != current:
            raise UvdropError(f"fragment {path} is out of date with its arc results; {rewrite}")
        data = path.read_bytes()
        if hashlib.sha256(data).hexdigest() != recorded["fragment"]:
            raise UvdropError(f"fragment {path} differs from the text that the liberty step wrote; {rewrite}")
        text = data.decode()
        block = cell_block(text, path)
        found = non_number(block)
        if found:
            line = len(text.splitlines()) - 1 - len(block) + found[0]
            raise UvdropError(f"fragment {path} line {line}: {found[1]}; {rewrite}")
        blocks += block
    names = " ".join(cell.name for cell in cells)
    lines = [
        f"/* Generated by uvdrop merge from the fragments of {names}; do not edit. */",
        f"/* uvdrop merge --flavour {flavour} --corner {corner} "
        + " ".join(f"--cell {cell.name}" for cell in cells) + f" --out {out_root} */",
    ]
    lines += header_lines(description) + blocks + ["}"]
    path = Path(out_root) / flavour / corner / f"{library_name(flavour, corner)}.lib"
    files.write_atomic(path, "\n".join(lines) + "\n")
    return path
