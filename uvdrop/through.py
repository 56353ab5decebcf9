import re
from pathlib import Path

from . import files, kit, spice
from .arcs import find_arc, timed_through
from .checks import section_head
from .conload import CarryLoadSimulator
from .dcalc import (
    BOUND_PCT,
    BOUND_PS,
    NUMBER,
    judge,
    marked_lines,
    pin_capacitance,
    run_sta,
    sta_fault,
    tcl_list,
    without_carry_warnings,
)
from .errors import UvdropError
from .make import library_path

CELL = "FAx1"
CARRY = "CON"
SUM = "SN"
# A rising with B high and CI low, where CON switches
ARC = "A-SN-B_nCI"
RECEIVER = "INVx1"
RECEIVER_PIN = "A"
RECEIVERS = (1, 8)
SUM_LOADS_FF = (1.44, 11.52)
SLEW_PS = 20.0
INSTANCE = "u1"
MODULE = "carry_through"
STA_SCRIPT = "through.tcl"
SETTINGS_VARIABLE = "UVDROP_THROUGH_SETTINGS"
OUT_ROOT = Path("build/checks/through")

MARKER = re.compile(rf"^through (point|done)(?: ({NUMBER}) ({NUMBER}))?$")
PIN_LINE = re.compile(rf"^through pin (\S+) ({NUMBER})$")


def netlist_text(cell):
    ports = [pin.lower() for pin in cell.inputs + cell.outputs]
    connections = ", ".join(f".{pin}({pin.lower()})" for pin in cell.inputs + cell.outputs)
    return "\n".join([
        f"module {MODULE} ({', '.join(ports)});",
        f"  input {', '.join(pin.lower() for pin in cell.inputs)};",
        f"  output {', '.join(pin.lower() for pin in cell.outputs)};",
        f"  {cell.full_name} {INSTANCE} ({connections});",
        "endmodule",
        "",
    ])


def sta_settings(library, netlist, arc, points):
    case = [f"{pin.lower()} {value}" for pin, value in arc.state]
    flat = [f"{sum_load:g} {carry_load:.6g}" for sum_load, carry_load in points]
    lines = [
        f"set library {{{Path(library).resolve()}}}",
        f"set netlist {{{Path(netlist).resolve()}}}",
        f"set top {MODULE}",
        f"set input_port {arc.related.lower()}",
        f"set input_transition {SLEW_PS:g}",
        f"set case_values {tcl_list(case)}",
        f"set sum_port {SUM.lower()}",
        f"set carry_port {CARRY.lower()}",
        f"set points {tcl_list(flat)}",
    ]
    return "\n".join(lines) + "\n"


def parse_sta(output, count):
    """The path's pins and arrivals at each point, in the order of the settings. Any other line fails."""
    paths, current = [], None
    for number, line, marker in marked_lines(output, MARKER):
        pin = PIN_LINE.match(line)
        if marker and marker.group(1) == "point" and marker.group(2):
            current = []
            paths.append(((float(marker.group(2)), float(marker.group(3))), current))
        elif pin and current is not None:
            current.append((pin.group(1), float(pin.group(2))))
        elif not (marker and marker.group(1) == "done" and not marker.group(2)):
            raise sta_fault(number, line, "a line that the check does not read")
    if len(paths) != count:
        raise UvdropError(f"OpenSTA timed {len(paths)} points, not {count}")
    for (sum_load, carry_load), pins in paths:
        if not pins:
            raise UvdropError(f"OpenSTA found no path to {SUM.lower()} with SN at {sum_load:g} fF and CON at {carry_load:g} fF")
    return paths


def check_corner(
    catalogue,
    flavour,
    corner,
    library_root="build/lib",
    out_root=OUT_ROOT,
    kit_root="build/kit",
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
    simulator=CarryLoadSimulator,
):
    """OpenSTA's arrival at SN through CON against ngspice runs of FAx1 with both loads; write and return the result."""
    path = library_path(library_root, flavour, corner)
    text = files.read_text(path, "library")
    description, cell = kit.corner_cell(catalogue, flavour, corner, CELL, kit_root)
    arc = find_arc(cell, ARC)
    if timed_through(cell, arc) != CARRY:
        raise UvdropError(f"{CELL} {ARC} is not timed through {CARRY} in {catalogue.path}")
    receiver = catalogue.cell(RECEIVER)
    pin_load = pin_capacitance(text, path, receiver, RECEIVER_PIN)
    points = [(sum_load, count * pin_load) for sum_load in SUM_LOADS_FF for count in RECEIVERS]

    run = spice.Run(f"{flavour}-{corner}-{CELL}-through", run_root)
    netlist = run.folder / f"{MODULE}.v"
    files.write_atomic(netlist, netlist_text(cell))
    output = run_sta(sta_settings(path, netlist, arc, points), run.folder / "sta", STA_SCRIPT, SETTINGS_VARIABLE)
    timed = parse_sta(without_carry_warnings(output, path, text), len(points))

    cache = spice.Cache(cache_root, measurer=__name__)
    output_table = "cell_rise" if arc.output_rises(True) else "cell_fall"
    carry_pin = f"{INSTANCE}/{CARRY}"
    rows = []
    for (sum_load, carry_load), ((_, shown_carry), pins) in zip(points, timed):
        if abs(shown_carry - carry_load) > 1e-4 * carry_load:
            raise UvdropError(f"OpenSTA timed CON at {shown_carry:g} fF, not {carry_load:g} fF")
        fresh = simulator(description, cell, arc, run, cache, carry_load)
        ngspice = fresh.simulate([(SLEW_PS, sum_load)])[(SLEW_PS, sum_load)][output_table]
        arrival = pins[-1][1]
        row = {
            "sn_load_ff": sum_load,
            "con_load_ff": carry_load,
            "receivers": round(carry_load / pin_load),
            "pins": [name for name, _ in pins],
            "through_con": carry_pin in [name for name, _ in pins],
            "opensta_ps": arrival,
            "con_arrival_ps": next((value for name, value in pins if name == carry_pin), None),
            "ngspice_ps": ngspice,
            **judge(arrival, ngspice),
        }
        rows.append(row)

    misses = [row for row in rows if row["share"] > 1]
    direct = [row for row in rows if not row["through_con"]]
    data = {
        "check": "through",
        "cell": CELL,
        "arc": ARC,
        "corner": corner,
        "flavour": flavour,
        "library": str(path),
        "input_slew_ps": SLEW_PS,
        "receiver": f"{RECEIVER} pin {RECEIVER_PIN}",
        "receiver_capacitance_ff": pin_load,
        "bound": {"pct": BOUND_PCT, "ps": BOUND_PS},
        "points": rows,
        "misses": len(misses),
        "direct_paths": len(direct),
        "worst": max(rows, key=lambda row: row["share"]),
        "passed": not misses and not direct,
    }
    out = Path(out_root) / f"{corner}.json"
    files.write_json(out, data)
    run.clean()
    return out, data


def failures(data):
    said = f"{data['misses']}"
    if data["direct_paths"]:
        said += f" ({data['direct_paths']} paths that do not pass {CARRY})"
    return said


def describe(out, data):
    worst = data["worst"]
    verdict = "pass" if data["passed"] else f"{data['misses']} MISS"
    if data["direct_paths"]:
        verdict += f", {data['direct_paths']} paths not through {CARRY}"
    return (
        f"{CELL} {ARC} through {CARRY} at {data['corner']}: {verdict}, {len(data['points'])} points, worst "
        f"{worst['share']:.2f} of the bound (SN {worst['sn_load_ff']:g} fF, CON {worst['con_load_ff']:.3g} fF: "
        f"{worst['opensta_ps']:.2f} ps against {worst['ngspice_ps']:.2f} ps); {out}"
    )


def section(results, command, heading="FAx1's sum through its carry"):
    """A report section over the results of several corners, as (corner, data) pairs in corner order."""
    lines = section_head(command, heading) + [
        f"`uvdrop check through` times one FAx1 with OpenSTA, A rising with a {SLEW_PS:g} ps transition while B is held",
        f"high and CI low, so that CON switches and the library times SN through CON. SN takes each of "
        f"{' and '.join(f'{load:g}' for load in SUM_LOADS_FF)} fF and CON one or eight input capacitances of "
        f"{RECEIVER} pin {RECEIVER_PIN} from the same library. A run of FAx1's netlist in ngspice with the same loads "
        f"gives the reference delay. The arrival at SN holds when it lies within {BOUND_PCT:g}% or {BOUND_PS:g} ps of "
        "ngspice, whichever is larger, and the path must pass CON.",
        "",
        "| Corner | SN load (fF) | CON load (fF) | OpenSTA at CON (ps) | OpenSTA at SN (ps) | ngspice (ps) | Error (ps) | Error (%) | Share |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, data in results:
        for row in data["points"]:
            at_carry = "-" if row["con_arrival_ps"] is None else f"{row['con_arrival_ps']:.2f}"
            lines.append(
                f"| {corner} | {row['sn_load_ff']:g} | {row['con_load_ff']:.3g} | {at_carry} | {row['opensta_ps']:.2f} | "
                f"{row['ngspice_ps']:.2f} | {row['error_ps']:+.2f} | {row['error_pct']:+.1f} | {row['share']:.2f} |"
            )
    return lines
