import re
from dataclasses import dataclass, field
from pathlib import Path

from . import files, spice
from .checks import section_head
from .dcalc import NUMBER, lacking_cells, marked_lines, sta_fault, top_module, without_carry_warnings
from .dcalc import run_sta as dcalc_run_sta
from .designs import INPUT_SLEW_PS, OUTPUT_LOAD_FF
from .errors import UvdropError
from .make import library_path

OUT_ROOT = Path("build/checks/sdf")
STA_SCRIPT = "sdf.tcl"
SETTINGS_VARIABLE = "UVDROP_SDF_SETTINGS"
WRITE, READ = "write", "read"
DIGITS = 6
CORNER_FIELD = "{corner}"
# the specification's limit on a path's arrival with the SDF against the one without it
LIMIT_PS = 0.1

MARKER = re.compile(r"^sdf (annotation|arrivals|done)$")
COUNT_HEAD = re.compile(r"^(\s+Not\s*|Delay type\s+Total\s+Annotated\s+Annotated)$")
RULE = re.compile(r"^-+$")
CELL_ARCS = re.compile(r"^cell arcs\s+(\d+)\s+(\d+)\s+(\d+)$")
TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)$")
UNANNOTATED_HEAD = "Unannotated Arcs"
UNANNOTATED = re.compile(r"^ delay\s+(\S+ -> \S+(?: .+)?)$")
ARRIVAL = re.compile(rf"^arrival (\S+) (max|min) (rise|fall) (?:none|({NUMBER}) (\S+))$")


@dataclass
class Report:
    """What sta/sdf.tcl printed: the cell arcs of report_annotated_delay and the arrivals at the outputs."""

    cell_arcs: tuple = None
    total: tuple = None
    unannotated: list = field(default_factory=list)
    listing: bool = False
    arrivals: dict = field(default_factory=dict)


def sta_settings(mode, library, netlist, module, sdf):
    lines = [
        f"set mode {mode}",
        f"set library {{{Path(library).resolve()}}}",
        f"set netlist {{{Path(netlist).resolve()}}}",
        f"set top {module}",
        f"set sdf {{{Path(sdf).resolve()}}}",
        f"set input_transition {INPUT_SLEW_PS:g}",
        f"set load {OUTPUT_LOAD_FF:g}",
        f"set digits {DIGITS}",
    ]
    return "\n".join(lines) + "\n"


def run_sta(settings, folder):
    """OpenSTA's output of sta/sdf.tcl with the given settings, run in folder."""
    return dcalc_run_sta(settings, folder, STA_SCRIPT, SETTINGS_VARIABLE)


def parse_line(line, mode, report):
    """Whether a line of the given section is one that the check knows, taking its figures into report."""
    if mode == "annotation":
        if not line.strip() or COUNT_HEAD.match(line) or RULE.match(line):
            return True
        found = CELL_ARCS.match(line)
        if found and report.cell_arcs is None:
            report.cell_arcs = tuple(int(value) for value in found.groups())
            return True
        found = TOTAL.match(line)
        if found and report.cell_arcs is not None and report.total is None:
            report.total = tuple(int(value) for value in found.groups())
            return True
        if line == UNANNOTATED_HEAD and not report.listing:
            report.listing = True
            return True
        found = UNANNOTATED.match(line.rstrip())
        if found and report.listing:
            report.unannotated.append(found.group(1))
            return True
        return False
    if mode == "arrivals":
        found = ARRIVAL.match(line)
        if not found:
            return False
        port, delay, edge, value, start = found.groups()
        if (port, delay, edge) in report.arrivals:
            return False
        report.arrivals[(port, delay, edge)] = None if value is None else {"ps": float(value), "from": start}
        return True
    return False


def parse_sta(output):
    """The cell arcs and arrivals that sta/sdf.tcl printed. A warning, an error or any line it does not know fails."""
    report = Report()
    mode = None
    for number, line, marker in marked_lines(output, MARKER):
        if marker:
            mode = marker.group(1)
            continue
        if not parse_line(line, mode, report):
            raise sta_fault(number, line, "a line that the check does not know")
    if report.cell_arcs is None or report.total is None or not report.listing:
        raise UvdropError("OpenSTA's report_annotated_delay lacks its cell arcs, its total or its list of unannotated arcs")
    total, annotated, unannotated = report.cell_arcs
    if report.total != report.cell_arcs or annotated + unannotated != total or len(report.unannotated) != unannotated:
        raise UvdropError(
            f"OpenSTA's report_annotated_delay does not add up: cell arcs {report.cell_arcs}, total {report.total}, "
            f"{len(report.unannotated)} unannotated arcs listed"
        )
    if not any(report.arrivals.values()):
        raise UvdropError("OpenSTA finds no path to any output of the netlist")
    return report


def compare(before, after):
    """A row for each arrival of the first run against the second, and the plain line of each failure."""
    rows, problems = [], []
    for key in sorted(set(before) | set(after)):
        port, delay, edge = key
        without, with_sdf = before.get(key), after.get(key)
        if without is None and with_sdf is None:
            continue
        if without is None or with_sdf is None:
            problems.append(f"{port} {delay} {edge} has an arrival {'with' if without is None else 'without'} the SDF only")
            continue
        difference = with_sdf["ps"] - without["ps"]
        rows.append({
            "port": port,
            "delay": delay,
            "edge": edge,
            "from": without["from"],
            "from_with_sdf": with_sdf["from"],
            "without_ps": without["ps"],
            "with_ps": with_sdf["ps"],
            "difference_ps": difference,
            "holds": abs(difference) <= LIMIT_PS,
        })
    missed = [row for row in rows if not row["holds"]]
    if missed:
        top = worst(missed)
        problems.append(
            f"{len(missed)} arrivals differ by more than {LIMIT_PS:g} ps with the SDF, worst {arrival_words(top)}"
        )
    return rows, problems


def worst(rows):
    """The row with the largest difference either way; the first of equal ones."""
    return max(rows, key=lambda row: abs(row["difference_ps"]))


def arrival_words(row):
    return (
        f"{row['port']} {row['delay']} {row['edge']} {row['with_ps']:.4f} ps against {row['without_ps']:.4f} ps "
        f"({row['difference_ps']:+.4f} ps)"
    )


def timed(library, netlist, module, sdf, mode, folder):
    """Run OpenSTA in one mode and give its parsed report, less the warnings 1212 on FAx1's CON to SN groups."""
    output = run_sta(sta_settings(mode, library, netlist, module, sdf), folder)
    return parse_sta(without_carry_warnings(output, library, files.read_text(library, "library")))


def check_corner(flavour, corner, netlist, library_root="build/lib", out_root=OUT_ROOT, run_root=spice.RUN_ROOT):
    """Write the SDF of a netlist at a corner, read it back in a fresh OpenSTA and compare; write and return the result.

    A CORNER_FIELD in the netlist's path stands for the corner.
    """
    library = Path(library_path(library_root, flavour, corner))
    library_text = files.read_text(library, "library")
    netlist = Path(str(netlist).replace(CORNER_FIELD, corner))
    module = top_module(netlist, "netlist")
    out = Path(out_root) / f"{corner}.json"

    # a library that lacks a cell of the netlist, as where the catalogue omits it: the check cannot run
    missing = lacking_cells(files.read_text(netlist, "netlist"), library_text)
    if missing:
        reason = f"the library lacks {', '.join(missing)}, which {netlist} places"
        data = {"check": "sdf", "corner": corner, "flavour": flavour, "library": str(library), "netlist": str(netlist),
                "module": module, "not_run": reason, "problems": [f"not run: {reason}"], "passed": False}
        files.write_json(out, data)
        return out, data

    run = spice.Run(f"{flavour}-{corner}-sdf", run_root)
    sdf = run.folder / f"{module}.sdf"
    first = timed(library, netlist, module, sdf, WRITE, run.folder / WRITE)
    if not sdf.is_file():
        raise UvdropError(f"OpenSTA wrote no SDF {sdf}")
    second = timed(library, netlist, module, sdf, READ, run.folder / READ)

    rows, problems = compare(first.arrivals, second.arrivals)
    total, annotated, unannotated = second.cell_arcs
    if total != first.cell_arcs[0]:
        problems.insert(0, f"OpenSTA times {total} cell arcs with the SDF and {first.cell_arcs[0]} without it")
    if unannotated:
        problems.insert(0, f"{unannotated} of {total} cell arcs are not annotated, first {second.unannotated[0]}")

    kept = Path(out_root) / corner / sdf.name
    data = {
        "check": "sdf",
        "corner": corner,
        "flavour": flavour,
        "library": str(library),
        "netlist": str(netlist),
        "module": module,
        "sdf": str(kept),
        "input_slew_ps": INPUT_SLEW_PS,
        "output_load_ff": OUTPUT_LOAD_FF,
        "limit_ps": LIMIT_PS,
        "cell_arcs": {"total": total, "annotated": annotated, "unannotated": unannotated},
        "unannotated": second.unannotated,
        "arrivals": rows,
        "worst": worst(rows) if rows else None,
        "problems": problems,
        "passed": not problems,
    }
    files.write_atomic(kept, sdf.read_text())
    files.write_json(out, data)
    run.clean()
    return out, data


def failures(data):
    return "; ".join(data["problems"])


def describe(out, data):
    if "not_run" in data:
        return f"SDF of {data['module']} at {data['corner']}: NOT RUN, {data['not_run']}; {out}"
    verdict = "pass" if data["passed"] else f"FAIL ({failures(data)})"
    arcs = data["cell_arcs"]
    top = data["worst"]
    largest = f"largest arrival difference {abs(top['difference_ps']):.4f} ps" if top else "no arrival compared"
    return (
        f"SDF of {data['module']} at {data['corner']}: {verdict}, {arcs['annotated']} of {arcs['total']} cell arcs "
        f"annotated, {len(data['arrivals'])} arrivals, {largest}; {out}"
    )


def section(results, command, heading="SDF written and read back"):
    """A report section over the results of several corners, as (corner, data) pairs in corner order."""
    lines = section_head(command, heading) + [
        "`uvdrop check sdf` times a netlist with OpenSTA on the written library, writes its SDF with write_sdf and",
        "reads it back with read_sdf in a fresh OpenSTA on the same library, netlist and constraints. Every cell arc",
        "must be annotated, no line but the warning 1212 on FAx1's CON to SN groups may warn, and each output's",
        f"latest and earliest arrival of each edge must agree with the first run's within {LIMIT_PS:g} ps.",
        "",
        "| Corner | Netlist | Cell arcs | Annotated | Arrivals | Largest difference (ps) | Result |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, data in results:
        if "not_run" in data:
            lines.append(f"| {corner} | {data['module']} | - | - | - | - | not run: {data['not_run']} |")
            continue
        arcs, top = data["cell_arcs"], data["worst"]
        largest = f"{abs(top['difference_ps']):.4f}" if top else "-"
        lines.append(
            f"| {corner} | {data['module']} | {arcs['total']} | {arcs['annotated']} | {len(data['arrivals'])} | "
            f"{largest} | {'pass' if data['passed'] else failures(data)} |"
        )
    return lines
