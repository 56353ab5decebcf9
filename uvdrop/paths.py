import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import files, kit, pending, spice
from .arcs import side_states
from .cells import SUPPLY_PINS
from .checks import CheckSimulator, MeasureFailed, opensta, save_lines, script_path, section_head
from .dcalc import (
    NUMBER,
    RISE_FALL,
    check_library,
    lacking_cells,
    marked_lines,
    pair_sections,
    parse_dcalc_line,
    parse_edges_line,
    sta_fault,
    top_module,
    without_carry_warnings,
)
from .designs import INPUT_SLEW_PS, OUTPUT_LOAD_FF
from .errors import UvdropError
from .function import Expression
from .library import number_attribute, parse_cell, pin_group
from .make import library_path
from .measure import Thresholds, Unresolved, crossings, edge
from .raw import read_vectors
from .results import is_number

BOUND_PCT = 10.0
BOUND_WORDS = f"{BOUND_PCT:g}% of OpenSTA's arrival"
PATH_COUNT = 5
OUT_ROOT = Path("build/checks/paths")
PENDING = Path("signoff/pending")
STA_SCRIPT = "paths.tcl"
SETTINGS_VARIABLE = "UVDROP_PATHS_SETTINGS"
DIGITS = 4
CASE_PREFIX = pending.PATHS_PREFIX
TOOL_PREFIX = "uvdrop:tool:write_path_spice/"
RAW = "path.raw"
SUBCKT_FILE = "cells_flat.sp"

# The largest step and the window follow the report_dcalc check, whose netlist holds the same cells. Halved to
# 0.1 ps, the step moved no path delay of the sample's parity tree at the four sample corners, or of paths_cells
# at tt_700mv_25c and ff_770mv_0c, by more than 0.0083 ps.
STEP_PS = 0.2
RAMP_START_PS = 20.0
WINDOW_FACTOR = 2.0
WINDOW_PS = 50.0

# write_path_spice faults: those that the check corrects in the deck, and those that make it write its own
CORRECTED = ("side-input", "missing-load", "extra-load", "local-supply", "no-osdi", "input-source")
OWN_DECK = ("stops", "differs")


def edge_name(rises):
    return "rise" if rises else "fall"


def judge(opensta, ngspice):
    """OpenSTA's arrival less ngspice's path delay, in ps and in percent of the arrival, and its share of the bound."""
    error = opensta - ngspice
    return {
        "error_ps": error,
        "error_pct": 100 * error / opensta,
        "share": abs(error) / (BOUND_PCT / 100 * abs(opensta)),
    }


def worst(paths):
    """The path with the largest share of the bound; the first of equal shares."""
    if not paths:
        raise UvdropError("the design gives no timed path")
    return max(paths, key=lambda path: path["share"])


def key_part(name):
    part = re.sub(r"[^A-Za-z0-9_-]+", "_", name).strip("_")
    if not part:
        raise UvdropError(f"pin {name!r} gives no name for a path key")
    return part


# OpenSTA

def sta_script():
    return script_path(STA_SCRIPT)


def tcl_word(value):
    return "{" + str(value) + "}"


def sta_settings(library, netlist, module, mode="paths", **spice_settings):
    lines = [
        f"set library {tcl_word(Path(library).resolve())}",
        f"set netlist {tcl_word(Path(netlist).resolve())}",
        f"set top {module}",
        f"set input_transition {INPUT_SLEW_PS:g}",
        f"set load {OUTPUT_LOAD_FF:g}",
        f"set mode {mode}",
        f"set path_count {PATH_COUNT}",
        f"set digits {DIGITS}",
    ]
    lines += [f"set {name} {tcl_word(value)}" for name, value in spice_settings.items()]
    return "\n".join(lines) + "\n"


def run_sta(settings, folder):
    """OpenSTA's return code and output of sta/paths.tcl with the given settings, run in folder."""
    return opensta(settings, folder, sta_script(), SETTINGS_VARIABLE)


def sta_failed(returncode, output, folder):
    if returncode < 0:
        return UvdropError(f"OpenSTA crashed with signal {-returncode}; see {Path(folder) / 'sta.out'}")
    said = next((line for line in output.splitlines() if line.strip()), "no output")
    return UvdropError(f"OpenSTA exited with {returncode} ({said}); see {Path(folder) / 'sta.out'}")


MARKER = re.compile(r"^paths (netlist|report|done|path (\d+) (.+)|arc (\S+) (\S+))$")
INSTANCE_LINE = re.compile(r"^paths instance (\S+) (\S+)$")
NET_LINE = re.compile(r"^paths net (\S+)((?: \S+:(?:input|output|bidirect))*)$")
HEADER = re.compile(r"^(Startpoint|Endpoint): (\S+) \((input|output) port\)$")
GROUP = re.compile(r"^Path Group: unconstrained$|^Path Type: max$|^\(Path is unconstrained\)$")
COLUMNS = re.compile(r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$")
RULE = re.compile(r"^-{20,}$")
EXTERNAL = re.compile(rf"^\s+({NUMBER})\s+({NUMBER}) ([\^v]) input external delay$")
POINT_CAP = re.compile(rf"^\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \((\S+)\)$")
POINT = re.compile(rf"^\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \((\S+)\)$")
NET_ROW = re.compile(r"^\s+(\S+) \(net\)$")
ARRIVAL = re.compile(rf"^\s+({NUMBER})\s+data arrival time$")


@dataclass
class Point:
    """One pin of a path as report_checks gives it."""

    pin: str
    edge: str
    slew: float
    delay: float
    time: float
    owner: str
    cap: float = None
    net: str = ""


@dataclass
class ReportedPath:
    start: str
    end: str
    points: list = field(default_factory=list)
    arrival: float = None
    pins: list = field(default_factory=list)
    arcs: dict = field(default_factory=dict)


@dataclass
class StaPaths:
    instances: dict
    nets: dict
    paths: list


def parse_sta(output):
    """The netlist, the paths and each path's arcs that sta/paths.tcl printed. Any line it does not know fails."""
    found = StaPaths({}, {}, [])
    mode, current, arc_edges, section, transition, arc_key = None, None, None, -1, None, None
    listed = 0
    for number, line, marker in marked_lines(output, MARKER):
        if marker:
            if arc_key is not None:
                pair_sections(" to ".join(arc_key), arc_edges, section, DIGITS)
                arc_key = None
            word = marker.group(1).split()[0]
            if word == "path":
                listed += 1
                if int(marker.group(2)) != listed or listed > len(found.paths):
                    raise sta_fault(number, line, "a path that report_checks did not give")
                current = found.paths[listed - 1]
                current.pins = marker.group(3).split()
                reported = [point.pin for point in current.points]
                if current.pins != reported:
                    raise sta_fault(number, line, f"pins other than report_checks gave ({' '.join(reported)})")
                mode = "path"
            elif word == "arc":
                if current is None:
                    raise sta_fault(number, line, "an arc before its path")
                arc_key = (marker.group(4), marker.group(5))
                if arc_key in current.arcs:
                    raise sta_fault(number, line, "an arc given twice")
                arc_edges, section, transition = current.arcs.setdefault(arc_key, []), -1, None
                mode = "edges"
            else:
                mode = word
            continue
        known = False
        if mode == "netlist":
            known = parse_netlist_line(line, found)
        elif mode == "report":
            known = parse_report_line(line, found)
        elif mode == "edges":
            known = parse_edges_line(line, arc_edges)
            if not known and line.startswith("Library: "):
                mode = "dcalc"
        if mode == "dcalc":
            known, section, transition = parse_dcalc_line(line, " to ".join(arc_key), arc_edges, section, transition)
        if not known:
            raise sta_fault(number, line, "a line that the check does not know")
    if listed != len(found.paths):
        raise UvdropError(f"OpenSTA gave the pins of {listed} paths where report_checks gave {len(found.paths)}")
    for path in found.paths:
        if path.arrival is None:
            raise UvdropError(f"report_checks gives no data arrival time for the path from {path.start} to {path.end}")
    return found


def parse_netlist_line(line, found):
    match = INSTANCE_LINE.match(line)
    if match:
        found.instances[match.group(1)] = match.group(2)
        return True
    match = NET_LINE.match(line)
    if match:
        found.nets[match.group(1)] = [tuple(item.rsplit(":", 1)) for item in match.group(2).split()]
        return True
    return False


def parse_report_line(line, found):
    if not line.strip() or GROUP.match(line) or COLUMNS.match(line) or RULE.match(line):
        return True
    match = HEADER.match(line)
    if match:
        if match.group(1) == "Startpoint":
            found.paths.append(ReportedPath(match.group(2), ""))
        elif found.paths and not found.paths[-1].end:
            found.paths[-1].end = match.group(2)
        else:
            return False
        return True
    if not found.paths or not found.paths[-1].end:
        return False
    path = found.paths[-1]
    if EXTERNAL.match(line):
        return not path.points
    match = POINT_CAP.match(line)
    if match:
        cap, slew, delay, time, rf, pin, owner = match.groups()
        path.points.append(Point(pin, RISE_FALL[rf], float(slew), float(delay), float(time), owner, float(cap)))
        return True
    match = POINT.match(line)
    if match:
        slew, delay, time, rf, pin, owner = match.groups()
        path.points.append(Point(pin, RISE_FALL[rf], float(slew), float(delay), float(time), owner))
        return True
    match = NET_ROW.match(line)
    if match and path.points:
        path.points[-1].net = match.group(1)
        return True
    match = ARRIVAL.match(line)
    if match and path.arrival is None:
        path.arrival = float(match.group(1))
        return True
    return False


# the timed path

@dataclass
class Netlist:
    """The instances, their cells and the nets of the design, as OpenSTA linked it."""

    instances: dict
    nets: dict
    ports: dict

    def net_of(self, pin):
        for name, members in self.nets.items():
            if any(member == pin for member, _ in members):
                return name
        return None

    def receivers(self, net):
        """The input pins on a net, as instance/PIN."""
        return sorted(member for member, direction in self.nets.get(net, []) if direction == "input" and "/" in member)

    def is_output_port(self, net):
        return any(member == net and "/" not in member and direction == "output" for member, direction in self.nets.get(net, []))


def read_netlist(found, catalogue):
    by_full_name = {cell.full_name: cell for cell in catalogue.cells.values()}
    instances = {}
    for name, full_name in found.instances.items():
        if full_name not in by_full_name:
            raise UvdropError(f"the design places {full_name} ({name}), which the catalogue does not hold")
        instances[name] = by_full_name[full_name]
    ports = {member: direction for members in found.nets.values() for member, direction in members if "/" not in member}
    return Netlist(instances, found.nets, ports)


@dataclass
class Stage:
    """One cell arc of a timed path, with the arc of the library that OpenSTA timed."""

    instance: str
    cell: object
    from_pin: str
    to_pin: str
    input_edge: str
    output_edge: str
    input_net: str
    output_net: str
    delay: float
    slew: float
    input_slew: float
    arrival: float
    when: str
    own_slew: float
    conds: tuple
    unconditional: bool
    contradicted: bool = False

    @property
    def source(self):
        return f"{self.instance}/{self.from_pin}"

    @property
    def sink(self):
        return f"{self.instance}/{self.to_pin}"


@dataclass
class TimedPath:
    number: int
    key: str
    start: str
    start_edge: str
    end: str
    end_edge: str
    arrival: float
    stages: list
    states: dict

    @property
    def pins(self):
        return [self.start] + [pin for stage in self.stages for pin in (stage.source, stage.sink)] + [self.end]

    def path_args(self):
        """find_timing_paths' arguments that give this path and no other."""
        words = [f"-{self.start_edge}_from", self.start]
        for stage in self.stages:
            words += [f"-{stage.output_edge}_through", stage.sink]
        words += [f"-{self.end_edge}_to", self.end, "-unconstrained", "-path_delay", "max",
                  "-group_path_count", "1", "-endpoint_path_count", "1"]
        return " ".join(words)


def close(first, second):
    return abs(first - second) <= 1.2 * 10.0**-DIGITS


def timed_arc(arcs, stage_key, input_edge, output_edge, delay):
    """The arc set that OpenSTA timed, the one with the path's delay and the first in OpenSTA's order, and
    the conditions that it stands for: those of the conditional arcs with that delay, or where only an arc
    without `when` has it, that of the slowest conditional arc."""
    key = (input_edge, output_edge)
    having = [arc for arc in arcs if key in arc.transitions]
    matching = [arc for arc in having if close(arc.transitions[key].delay, delay)]
    if not matching:
        given = ", ".join(f"{arc.cond or 'no when'} {arc.transitions[key].delay}" for arc in having) or "none"
        raise UvdropError(f"OpenSTA's path delay {delay} ps from {stage_key[0]} to {stage_key[1]} matches no arc ({given})")
    conds = [arc.cond for arc in matching if arc.cond]
    if conds:
        return next(arc for arc in matching if arc.cond), conds
    conditional = [arc for arc in having if arc.cond]
    slowest = max(conditional, key=lambda arc: arc.transitions[key].delay, default=None)
    return matching[0], [slowest.cond if slowest else ""]


def timed_paths(found, netlist, corner, module):
    paths, keys = [], {}
    for number, reported in enumerate(found.paths, 1):
        points = reported.points
        if len(points) < 3 or points[0].pin != reported.start or points[-1].pin != reported.end:
            raise UvdropError(f"report_checks gives a path from {reported.start} to {reported.end} that does not run port to port")
        stages = []
        for before, after in zip(points, points[1:]):
            instance = before.pin.rpartition("/")[0]
            if not instance or instance != after.pin.rpartition("/")[0]:
                if not close(after.delay, 0.0):
                    raise UvdropError(f"report_checks gives a wire delay of {after.delay} ps from {before.pin} to {after.pin}")
                continue
            arcs = reported.arcs.get((before.pin, after.pin))
            if arcs is None:
                raise UvdropError(f"OpenSTA's output has no report_edges from {before.pin} to {after.pin}")
            chosen, conds = timed_arc(arcs, (before.pin, after.pin), before.edge, after.edge, after.delay)
            transition = chosen.transitions[(before.edge, after.edge)]
            cell = netlist.instances[instance]
            if chosen.cell != cell.full_name:
                raise UvdropError(f"report_dcalc gives cell {chosen.cell} for {after.pin}, not {cell.full_name}")
            stages.append(
                Stage(instance, cell, before.pin.rpartition("/")[2], after.pin.rpartition("/")[2], before.edge, after.edge,
                      netlist.net_of(before.pin), netlist.net_of(after.pin), after.delay, after.slew, before.slew,
                      after.time, conds[0], transition.slew, tuple(conds), not chosen.cond)
            )
        if not stages:
            raise UvdropError(f"the path from {reported.start} to {reported.end} passes no cell")
        edges = "".join(edge[0] for edge in [points[0].edge] + [stage.output_edge for stage in stages])
        key = f"{CASE_PREFIX}{corner}/{key_part(module)}/{key_part(reported.start)}/{edges}/{key_part(reported.end)}"
        if key in keys:
            raise UvdropError(f"paths {keys[key]} and {number} share the key {key}")
        keys[key] = number
        if not close(reported.arrival, points[-1].time):
            raise UvdropError(f"report_checks gives an arrival of {reported.arrival} ps at {reported.end} against {points[-1].time} ps")
        path = TimedPath(number, key, reported.start, points[0].edge, reported.end, points[-1].edge, reported.arrival, stages, {})
        path.states = side_inputs(path)
        paths.append(path)
    return paths


def condition_holds(cond, values):
    if not cond:
        return True
    expression = Expression(cond)
    missing = [pin for pin in expression.inputs if pin not in values]
    if missing:
        return None
    return bool(expression.evaluate(values))


def side_inputs(path):
    """The held value of every other input of each instance on the path.

    Under the held values the catalogue's functions give the path's edges and the first arc through the
    instance meets one of the conditions that OpenSTA timed it by. A state that meets the conditions of
    the later arcs through the instance too (CON to SN) comes first, and of several the first in binary
    order of the cell's inputs is taken. OpenSTA takes the worst arc from CON to SN whether or not its
    condition can hold while the input switches CON, so a later arc may keep a condition that the held
    inputs contradict, and the stage says so.
    """
    states = {}
    for instance, group in itertools.groupby(path.stages, key=lambda stage: stage.instance):
        group = list(group)
        first = group[0]
        cell = first.cell
        if instance in states:
            raise UvdropError(f"the path passes {instance} twice")
        if first.from_pin not in cell.inputs:
            raise UvdropError(f"the path enters {instance} at {first.from_pin}, which is not an input of {cell.name}")
        held = [pin for pin in cell.inputs if pin != first.from_pin]
        start = 0 if first.input_edge == "rise" else 1
        fitting = []
        for values in itertools.product((0, 1), repeat=len(held)):
            state = dict(zip(held, values))
            met = meets(cell, state, first.from_pin, start, group)
            if met is not None and met[0]:
                fitting.append((not all(met), state, met))
        if not fitting:
            said = ", ".join(f"{stage.from_pin} to {stage.to_pin} when {' or '.join(stage.conds) or 'always'}" for stage in group)
            raise UvdropError(f"no state of the other inputs of {instance} ({cell.name}) meets the arcs that OpenSTA timed ({said}) with the path's edges")
        _, state, met = min(fitting, key=lambda item: item[0])
        for stage, holds in zip(group, met):
            stage.when = next((cond for cond in stage.conds if held_condition(cond, cell, state, first.from_pin, start)), stage.conds[0])
            stage.contradicted = not holds
        states[instance] = state
    return states


def held_condition(cond, cell, state, pin, start):
    """Whether a condition holds under the held values with the switching input at its last value.

    An arc that follows the switching input inside the cell, as FAx1's CON to SN does, switches once that
    input has moved, so its condition is read there. The condition of the input's own arc does not name it.
    """
    values = {**state, pin: 1 - start}
    values.update(cell.output_values(values))
    held = condition_holds(cond, values)
    if held is None:
        raise UvdropError(f"the condition {cond} names a pin that {cell.name} lacks")
    return held


def meets(cell, state, pin, start, group):
    """For each arc of the group, whether one of its conditions holds, or None where the state does not give
    the path's edges."""
    before = cell.output_values({**state, pin: start})
    after = cell.output_values({**state, pin: 1 - start})
    for stage in group:
        if before[stage.to_pin] == after[stage.to_pin] or after[stage.to_pin] != (stage.output_edge == "rise"):
            return None
    return [any(not cond or held_condition(cond, cell, state, pin, start) for cond in stage.conds) for stage in group]


# the circuit of a path

def node(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


@dataclass
class Circuit:
    """The deck's circuit: the stages of the path, their held inputs, every load of each net, global supplies."""

    sources: list
    instances: list
    loads: list
    nodesets: dict
    nodes: dict


def first_state(cell, pin):
    """The held inputs of an off-path receiver: the first state under which its first output follows the pin."""
    for output in cell.outputs:
        found = side_states(cell, pin, output)
        if found:
            return dict(found[0][0])
    raise UvdropError(f"no output of {cell.name} follows its pin {pin}")


class PinCapacitances:
    def __init__(self, text, path):
        self.text = text
        self.path = path
        self.parsed = {}

    def __call__(self, cell, pin):
        if cell.full_name not in self.parsed:
            self.parsed[cell.full_name] = parse_cell(self.text, cell.full_name, self.path)
        group = pin_group(self.parsed[cell.full_name], pin, self.path)
        return number_attribute(group, "capacitance", f"library {self.path} cell {cell.full_name} pin {pin}")


def net_load(netlist, net, capacitance):
    """The capacitance in fF that a net's receivers and set_load put on it, from the library's pin capacitances."""
    total = OUTPUT_LOAD_FF if netlist.is_output_port(net) else 0.0
    for member in netlist.receivers(net):
        instance, _, pin = member.rpartition("/")
        total += capacitance(netlist.instances[instance], pin)
    return total


def build_circuit(path, netlist, description, vdd, capacitance):
    """The stages of the path with their held inputs, every other receiver of the nets they drive with its
    inputs held and its outputs loaded as in the netlist, set_load on each output port, and the nodesets of
    the starting state. Supply pins keep their names, which are the deck's global supply nodes."""
    nodes, sources, instances, loads, nodesets = {}, [], [], [], {}
    high = spice.number(vdd)

    def net_node(net):
        name = node(net)
        if nodes.setdefault(name, net) != net:
            raise UvdropError(f"nets {nodes[name]} and {net} give the same deck node {name}")
        return name

    def place(name, cell, connections):
        pins = description["cells"][cell.name]["pins"]
        instances.append(f"x{name} {' '.join(connections.get(pin, pin) for pin in pins)} {cell.full_name}")

    def hold(name, pin, value):
        held = f"h_{name}_{pin}"
        sources.append(f"v{held} {held} 0 {high if value else 0}")
        nodesets[held] = value
        return held

    start_value = 0 if path.start_edge == "rise" else 1
    start_net = path.stages[0].input_net
    if start_net != netlist.net_of(path.start):
        raise UvdropError(f"the path starts at port {path.start}, whose net is not {start_net}")
    nodesets[net_node(start_net)] = start_value
    values = {start_net: start_value}
    on_path = {}
    for stage in path.stages:
        on_path.setdefault(stage.instance, []).append(stage)

    # the stages
    driven = []
    for instance, stages in on_path.items():
        cell = netlist.instances[instance]
        first = stages[0]
        state = path.states[instance]
        input_value = values.get(first.input_net)
        if input_value is None:
            raise UvdropError(f"the path reaches {first.source} from no net before it")
        connections = {first.from_pin: net_node(first.input_net)}
        connections.update({pin: hold(instance, pin, value) for pin, value in state.items()})
        outputs = cell.output_values({**state, first.from_pin: input_value})
        for pin in cell.outputs:
            net = netlist.net_of(f"{instance}/{pin}")
            if net is None:
                net = f"{instance}_{pin}_open"
            connections[pin] = net_node(net)
            values[net] = outputs[pin]
            nodesets[node(net)] = outputs[pin]
            driven.append((instance, pin, net))
        for stage in stages:
            if values[stage.output_net] != (0 if stage.output_edge == "rise" else 1):
                raise UvdropError(f"{stage.sink} starts at {values[stage.output_net]} where the path gives it a {stage.output_edge}")
        place(instance, cell, connections)

    # every load of the nets that the stages drive
    next_pins = {stage.source for stage in path.stages}
    first_loads = {member.rpartition("/")[0] for _, _, net in driven for member in netlist.receivers(net)
                   if member not in next_pins}
    placed = set(on_path) | first_loads
    count = 0

    def place_load(member, input_node, value):
        nonlocal count
        count += 1
        receiver, _, receiver_pin = member.rpartition("/")
        cell = netlist.instances[receiver]
        name = f"load{count}_{receiver}"
        state = first_state(cell, receiver_pin)
        connections = {receiver_pin: input_node}
        connections.update({held: hold(name, held, level) for held, level in state.items()})
        outputs = cell.output_values({**state, receiver_pin: value})
        for output in cell.outputs:
            output_node = f"{name}_{output}"
            connections[output] = output_node
            nodesets[output_node] = outputs[output]
            yield output_node, netlist.net_of(f"{receiver}/{output}"), outputs[output]
        place(name, cell, connections)

    for instance, pin, net in driven:
        if netlist.is_output_port(net):
            loads.append(f"c{node(net)} {node(net)} 0 {spice.number(OUTPUT_LOAD_FF, 'f')}")
        for member in netlist.receivers(net):
            if member in next_pins:
                continue
            for output_node, real, value in list(place_load(member, node(net), values[net])):
                load = OUTPUT_LOAD_FF if real and netlist.is_output_port(real) else 0.0
                for second in netlist.receivers(real) if real else []:
                    # A receiver of an off-path receiver is placed too, so that the charge that the off-path
                    # receiver draws does not rest on the library's pin capacitances under test. Instances
                    # already in the deck stay capacitances.
                    second_instance, _, second_pin = second.rpartition("/")
                    if second_instance in placed:
                        load += capacitance(netlist.instances[second_instance], second_pin)
                        continue
                    placed.add(second_instance)
                    for third_node, third, _ in list(place_load(second, output_node, value)):
                        third_load = net_load(netlist, third, capacitance) if third else 0.0
                        if third_load > 0:
                            loads.append(f"c{third_node} {third_node} 0 {spice.number(third_load, 'f')}")
                if load > 0:
                    loads.append(f"c{output_node} {output_node} 0 {spice.number(load, 'f')}")
    return Circuit(sources, instances, loads, {name: vdd * value for name, value in nodesets.items()}, nodes)


# the flat subcircuit file for write_path_spice

def flat_subcircuit(text, full_name):
    """A cell's subcircuit with its parasitic subcircuits placed inline, one element a line.

    write_path_spice copies only the subcircuit that a cell names, so the kit's PM_ subcircuits of the
    extracted RC network are expanded into it, each element and inner node taking the block's name.
    """
    blocks = {name: joined(lines) for name, lines in kit.subcircuits(text).items()}
    if full_name not in blocks:
        raise UvdropError(f"cell {full_name} is not in the converted kit netlist")
    cell = blocks[full_name]
    ports = cell[0].split()[2:]
    spelled = {port.lower(): port for port in ports}
    lines = [cell[0]]
    for line in cell[1:-1]:
        words = line.split()
        if words[0][0] not in "xX":
            lines.append(line)
            continue
        block_name, nets = words[-1], words[1:-1]
        body = blocks.get(block_name)
        if body is None:
            raise UvdropError(f"cell {full_name} places {block_name}, which the kit netlist does not hold")
        inner = body[0].split()[2:]
        if len(inner) != len(nets):
            raise UvdropError(f"{full_name} connects {len(nets)} nets to {block_name}, which has {len(inner)} ports")
        mapped = {port.lower(): spelled.get(net.lower(), net) for port, net in zip(inner, nets)}
        tag = re.sub(r"[^A-Za-z0-9_]", "_", block_name.rpartition("%")[2])
        for element in body[1:-1]:
            parts = element.split()
            if parts[0][0].lower() not in "rc" or len(parts) != 4:
                raise UvdropError(f"{block_name} holds '{element}', which is not a resistor or capacitor")
            connected = [mapped.get(name.lower(), f"{tag}_{name}") for name in parts[1:3]]
            lines.append(" ".join([f"{parts[0]}_{tag}", *connected, parts[3]]))
    lines.append(cell[-1])
    return "\n".join(lines) + "\n"


def joined(lines):
    """Lines with continuations joined, comments and layout annotations ($X=...) dropped."""
    out = []
    for line in lines:
        line = re.sub(r"\s\$\S*", "", line).rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            out.append(line)
    return out


def write_subcircuits(description, cells, out):
    texts = []
    for cell in cells:
        netlist = Path(description["cells"][cell.name]["netlist"])
        texts.append(flat_subcircuit(files.read_text(netlist, "converted cell netlist"), cell.full_name))
    files.write_atomic(out, "\n".join(texts))
    return out


# write_path_spice's deck

WPS_TITLE = re.compile(r"^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])$")
WPS_GATE = re.compile(r"^\* Gate (\S+) (\S+) -> (\S+)$")
WPS_COMMENT = re.compile(r"^\*")
WPS_INCLUDE = re.compile(r'^\.include "?[^"]+"?$')
WPS_TRAN = re.compile(rf"^\.tran ({NUMBER}) ({NUMBER})$")
WPS_PRINT = re.compile(r"^\.print tran( v\(\S+\))+$")
WPS_SOURCE = re.compile(rf"^(v\S*) (\S+) 0 ({NUMBER})$", re.IGNORECASE)
WPS_PWL = re.compile(rf"^(v\S*) (\S+) 0 pwl\(({NUMBER} {NUMBER}(?: {NUMBER} {NUMBER})*) ?\)$", re.IGNORECASE)
WPS_INSTANCE = re.compile(r"^(x\S+)((?: \S+)+)$", re.IGNORECASE)
WPS_PASSIVE = re.compile(rf"^([rc]\S*) (\S+) (\S+) ({NUMBER}[a-z]*)$", re.IGNORECASE)
WPS_SUBCKT = re.compile(r"^\.subckt (\S+)((?: \S+)*)$", re.IGNORECASE)


@dataclass
class WpsStage:
    name: str
    ports: list
    gate: tuple = None
    instances: list = field(default_factory=list)
    sources: dict = field(default_factory=dict)
    passives: list = field(default_factory=list)


@dataclass
class WpsDeck:
    title: tuple
    source: tuple
    placed: list
    stages: dict
    osdi: bool


def wps_lines(text):
    """Each statement of a deck with the number of its first line, continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return [(number, re.sub(r"\s+", " ", line).replace("( ", "(")) for number, line in lines]


def parse_wps(text, path="deck"):
    """The stages of a deck that write_path_spice wrote. Any line that the check does not know fails."""
    title, source, placed, stages, current, gate = None, None, [], {}, None, None
    ended, control, osdi = False, False, False
    for number, line in wps_lines(text):

        def fault(problem):
            return UvdropError(f"write_path_spice deck {path} line {number}: {problem}: '{line}'")

        if ended and line:
            raise fault("a line after .end")
        if not line:
            continue
        if title is None:
            match = WPS_TITLE.match(line)
            if not match:
                raise fault("not the title of a path")
            title = (match.group(1), RISE_FALL[match.group(2)], match.group(3), RISE_FALL[match.group(4)])
            continue
        lowered = line.lower()

        # a control block, whose only line that the check reads loads the OSDI module
        if control or lowered == ".control":
            control = lowered != ".endc"
            osdi = osdi or lowered.startswith("pre_osdi")
            continue

        match = WPS_GATE.match(line)
        if match:
            if current is None or current.gate is not None:
                raise fault("a gate outside a stage or a second gate in one")
            gate = match.groups()
            continue
        if WPS_COMMENT.match(line):
            continue
        if lowered == ".end":
            ended = True
            continue
        match = WPS_SUBCKT.match(line)
        if match:
            if current is not None:
                raise fault("a subcircuit inside another")
            current = stages[match.group(1)] = WpsStage(match.group(1), match.group(2).split())
            continue
        if lowered == ".ends":
            if current is None:
                raise fault(".ends outside a subcircuit")
            current, gate = None, None
            continue
        if current is None:
            if WPS_INCLUDE.match(line) or WPS_TRAN.match(line) or WPS_PRINT.match(line):
                continue
            match = WPS_PWL.match(line)
            if match and source is None:
                values = [float(value) for value in match.group(3).split()]
                source = (match.group(2), list(zip(values[::2], values[1::2])))
                continue
            match = WPS_INSTANCE.match(line)
            if match:
                words = match.group(2).split()
                placed.append((match.group(1), words[:-1], words[-1]))
                continue
            raise fault("a line that the check does not know")
        match = WPS_INSTANCE.match(line)
        if match:
            words = match.group(2).split()
            entry = (match.group(1), words[:-1], words[-1])
            if gate is not None and current.gate is None:
                current.gate = (*gate, entry)
            else:
                current.instances.append(entry)
            continue
        match = WPS_SOURCE.match(line)
        if match:
            current.sources[match.group(2)] = float(match.group(3))
            continue
        match = WPS_PASSIVE.match(line)
        if match:
            current.passives.append((match.group(1), match.group(2), match.group(3), match.group(4)))
            continue
        raise fault("a line that the check does not know")
    if title is None or source is None or not ended:
        raise UvdropError(f"write_path_spice deck {path} has no title, no input source or no .end")
    return WpsDeck(title, source, placed, stages, osdi)


def connected_groups(stage):
    """The nodes of a stage subcircuit joined by its resistors, each node to the set of its group."""
    groups = {}
    for kind, first, second, _ in stage.passives:
        if kind[0].lower() != "r":
            continue
        joined_set = groups.get(first, {first}) | groups.get(second, {second})
        for name in joined_set:
            groups[name] = joined_set
    return groups


def compare_wps(deck, path, netlist, description, vdd, thresholds):
    """The faults of a write_path_spice deck against the timed path, as (kind, what was seen)."""
    faults = []
    if deck.title != (path.start, path.start_edge, path.end, path.end_edge):
        return [("differs", f"the deck's title names the path {' '.join(deck.title)}")]
    gates = [deck.stages[name] for _, _, name in deck.placed if name in deck.stages and deck.stages[name].gate]
    expected = [(stage.instance, stage.from_pin, stage.to_pin) for stage in path.stages]
    seen = [stage.gate[:3] for stage in gates]
    if seen != expected:
        return [("differs", f"the deck's gates are {seen}, the path's arcs {expected}")]

    local = []
    for stage, wps_stage in zip(path.stages, gates):
        instance = stage.instance
        name, nodes, cell_name = wps_stage.gate[3]
        pins = description["cells"][stage.cell.name]["pins"]
        if cell_name != stage.cell.full_name or len(nodes) != len(pins):
            return [("differs", f"gate {instance} is {cell_name} with {len(nodes)} pins")]
        wanted = [f"{instance}/{pin}" for pin in pins]
        if nodes != wanted:
            return [("differs", f"gate {instance} connects {' '.join(nodes)} where its pins are {' '.join(wanted)}")]

        # supplies
        if any(f"{instance}/{pin}" in wps_stage.sources for pin in SUPPLY_PINS):
            local.append(instance)

        # held inputs
        for pin, value in path.states[instance].items():
            held = wps_stage.sources.get(f"{instance}/{pin}")
            if held is None:
                faults.append(("side-input", f"{instance}/{pin} is not held where {stage.when or 'the arc'} needs {value}"))
            elif round(held / vdd) != value or abs(held - value * vdd) > 1e-3:
                faults.append(("side-input", f"{instance}/{pin} is held at {held:g} V where {stage.when or 'the arc'} needs {value}"))

        # loads of every output
        groups = connected_groups(wps_stage)
        for output in stage.cell.outputs:
            pin_node = f"{instance}/{output}"
            net = netlist.net_of(pin_node)
            if net is None:
                continue
            group = groups.get(pin_node, {pin_node})
            seen_pins = {name for name in group if name != pin_node and "/" in name}
            wanted_pins = set(netlist.receivers(net))
            missing = sorted(wanted_pins - seen_pins)
            extra = sorted(seen_pins - wanted_pins)
            if missing:
                faults.append(("missing-load", f"net {net} lacks {', '.join(missing)}"))
            if extra:
                faults.append(("extra-load", f"net {net} has {', '.join(extra)}, which the netlist does not"))
            if netlist.is_output_port(net):
                capacitors = [value for kind, first, second, value in wps_stage.passives
                              if kind[0].lower() == "c" and {first, second} & group]
                if not capacitors:
                    faults.append(("missing-load", f"output port {net} lacks its set_load of {OUTPUT_LOAD_FF:g} fF"))
        for receiver_name, receiver_nodes, _ in wps_stage.instances:
            if any(name.rpartition("/")[2] in SUPPLY_PINS and name in wps_stage.sources for name in receiver_nodes):
                local.append(f"the load {receiver_name[1:]}")

    if local:
        faults.append(("local-supply", f"{', '.join(local)} take VDD and VSS from sources of their own stage"))

    # the input ramp: from one rail to the other, straight, in the full time of the slew
    node_name, points = deck.source
    rises = path.start_edge == "rise"
    first, last = (0.0, vdd) if rises else (vdd, 0.0)
    starting = [time for time, value in points if abs(value - first) <= 1e-6]
    ending = [time for time, value in points if abs(value - last) <= 1e-6]
    ramp = thresholds.ramp(INPUT_SLEW_PS, rises) * 1e-12
    straight = (
        node_name == path.start and starting and ending and abs(points[0][1] - first) <= 1e-6 and abs(points[-1][1] - last) <= 1e-6
        and len(points) == len(starting) + len(ending) and abs(min(ending) - max(starting) - ramp) <= 1e-14
    )
    if not straight:
        faults.append(("input-source", f"the source on {node_name} is not a straight {INPUT_SLEW_PS:g} ps {edge_name(rises)} ramp"))
    if not deck.osdi:
        faults.append(("no-osdi", "the deck loads no OSDI module, which the BSIM-CMG models need"))
    return faults


def write_path_deck(path, library, netlist_path, module, subckt_file, description, folder):
    """write_path_spice's deck of one path, or None with the signal that stopped it."""
    settings = sta_settings(
        library, netlist_path, module, mode="spice", path_args=path.path_args(), spice_file=str(Path(folder).resolve() / "path"),
        subckt_file=str(Path(subckt_file).resolve()), model_file=description["models"], power="VDD", ground="VSS",
    )
    returncode, output = run_sta(settings, folder)
    if returncode < 0:
        return None, -returncode
    if returncode:
        raise sta_failed(returncode, output, folder)
    return output, None


# ngspice

def valid_measured(value):
    if not isinstance(value, dict) or not is_number(value.get("stop")) or not is_number(value.get("delay")):
        return False
    stages = value.get("stages")
    return isinstance(stages, list) and all(
        isinstance(entry, dict) and all(is_number(entry.get(name)) for name in ("delay", "slew", "input_slew")) for entry in stages
    )


class PathSimulator(CheckSimulator):
    """One ngspice transient of a timed path, its start port switching once."""

    def __init__(self, description, cells, thresholds, module, run, cache):
        super().__init__(description, cells, run, cache)
        self.thresholds = thresholds
        self.module = module

    def ramp(self, path):
        return self.thresholds.ramp(INPUT_SLEW_PS, path.start_edge == "rise")

    def deck(self, path, circuit, source, stop):
        vdd = self.vdd
        rises = path.start_edge == "rise"
        low, high = (0, spice.number(vdd)) if rises else (spice.number(vdd), 0)
        end = RAMP_START_PS + self.ramp(path)
        start = node(path.stages[0].input_net)
        ramp = f"v{start} {start} 0 pwl(0 {low} {spice.number(RAMP_START_PS, 'p')} {low} {spice.number(end, 'p')} {high})"
        nets = [path.stages[0].input_net] + [stage.output_net for stage in path.stages]
        saved = [f"v({node(net)})" for net in dict.fromkeys(nets)]
        saves = save_lines(saved)
        return spice.render(
            "path.sp",
            module=self.module,
            corner=self.description["corner"],
            number=path.number,
            start=f"{path.start} {path.start_edge}",
            end=f"{path.end} {path.end_edge}",
            source=source,
            slew=spice.number(INPUT_SLEW_PS),
            models=self.description["models"],
            includes="\n".join(f".include {netlist}" for netlist in self.netlists),
            temp=spice.number(self.description["temp"]),
            options=spice.options(vdd),
            vdd=spice.number(vdd),
            ramp=ramp,
            sources="\n".join(circuit.sources),
            instances="\n".join(circuit.instances),
            loads="\n".join(circuit.loads),
            nodesets="\n".join(f".nodeset v({name})={spice.number(value)}" for name, value in circuit.nodesets.items()),
            saves="\n".join(saves),
            step=spice.number(STEP_PS, "p"),
            stop=spice.number(stop, "p"),
            osdi=self.description["osdi"],
            raw=RAW,
        )

    def measure(self, path, deck):
        self.along_routes(deck, f"path {path.number} of {self.module} at {self.description['corner']}")
        nets = list(dict.fromkeys([path.stages[0].input_net] + [stage.output_net for stage in path.stages]))
        time, vectors = read_vectors(self.run.path(RAW), [f"v({node(net)})" for net in nets])
        vdd, levels = self.vdd, self.thresholds

        def trip(net, rises):
            level = levels.input_rise if rises else levels.input_fall
            found = crossings(time, vectors[f"v({node(net)})"], level * vdd)
            if len(found) != 1:
                raise Unresolved(f"{net} crosses {level:g} VDD {len(found)} times")
            return found[0]

        stages = []
        start_trip = trip(path.stages[0].input_net, path.start_edge == "rise")
        for stage in path.stages:
            input_rises = stage.input_edge == "rise"
            input_trip = trip(stage.input_net, input_rises)
            into = edge(time, vectors[f"v({node(stage.input_net)})"], vdd, input_rises, input_trip, levels)
            out = edge(time, vectors[f"v({node(stage.output_net)})"], vdd, stage.output_edge == "rise", input_trip, levels)
            stages.append({"delay": out["delay"] * 1e12, "slew": out["slew"] * 1e12, "input_slew": into["slew"] * 1e12})
        last = path.stages[-1]
        end_trip = trip(last.output_net, last.output_edge == "rise")
        return {"delay": (end_trip - start_trip) * 1e12, "stages": stages}

    def __call__(self, path, circuit, source):
        tail = WINDOW_FACTOR * (path.arrival + max(stage.slew for stage in path.stages)) + WINDOW_PS
        trip = RAMP_START_PS + self.ramp(path)

        def measured(deck, stop):
            try:
                return {"stop": stop, **self.measure(path, deck)}
            except Unresolved as unresolved:
                raise MeasureFailed(str(unresolved)) from None

        return self.resolve(
            lambda stop: self.deck(path, circuit, source, stop),
            measured,
            trip + tail,
            trip,
            lambda value: valid_measured(value) and len(value["stages"]) == len(path.stages),
            f"path {path.number} of {self.module} at {self.description['corner']}",
        )


# the check

def tool_rows(pending_list):
    """The 'tool:' rows of write_path_spice's faults, by fault."""
    found = {}
    for key, reason in pending.rows(files.read_text(pending_list, "pending list"), pending_list):
        if key.startswith(TOOL_PREFIX):
            if not reason.startswith("tool:"):
                raise UvdropError(f"{pending_list} row {key} is not a 'tool:' row")
            found[key[len(TOOL_PREFIX) :]] = reason
    return found


def design_cases(listed, module):
    return {key: reason for key, reason in listed.items() if pending.case_parts(key)[1] == key_part(module)}


def omitted_design_cells(catalogue, design_text, corner, library_text):
    """The cells that the design places, the catalogue omits at the corner and the library lacks."""
    lacking = [catalogue.cell(name).name for name in lacking_cells(design_text, library_text)]
    return sorted(name for name in lacking if catalogue.omitted(name, corner))


def check_corner(
    catalogue,
    flavour,
    corner,
    netlist,
    library_root="build/lib",
    out_root=OUT_ROOT,
    kit_root="build/kit",
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
    pending_list=PENDING,
):
    """The five worst paths of a design through OpenSTA against ngspice; write and return the result."""
    netlist_path = Path(str(netlist).replace("{corner}", corner))
    path = library_path(library_root, flavour, corner)
    text = files.read_text(path, "library")
    header = kit.liberty_header(text, path)
    thresholds = Thresholds.from_header(header, f"library {path}")
    listed_all = pending.listed_cases(pending_list, CASE_PREFIX, corner)
    rows = tool_rows(pending_list)

    module = top_module(netlist_path)
    out = Path(out_root) / f"{corner}.json"
    base = {
        "check": "paths",
        "corner": corner,
        "flavour": flavour,
        "library": str(path),
        "netlist": str(netlist_path),
        "module": module,
        "bound_pct": BOUND_PCT,
        "pending": str(pending_list),
    }

    # a cell that the catalogue leaves out at this corner: the check cannot run, and its result says so
    omitted = omitted_design_cells(catalogue, files.read_text(netlist_path, "design"), corner, text)
    if omitted:
        reason = (f"the catalogue omits {', '.join(omitted)} at {corner}, so the library lacks "
                  f"{'it' if len(omitted) == 1 else 'them'} and OpenSTA cannot time {module}")
        data = {**base, "ran": False, "reason": reason, "passed": False}
        files.write_json(out, data)
        return out, data

    description = kit.corner_description(flavour, corner, kit_root)
    run = spice.Run(f"{flavour}-{corner}-paths", run_root)
    returncode, output = run_sta(sta_settings(path, netlist_path, module), run.folder / "sta")
    if returncode:
        raise sta_failed(returncode, output, run.folder / "sta")
    found = parse_sta(without_carry_warnings(output, path, text))
    design = read_netlist(found, catalogue)

    cells = list(dict.fromkeys(cell.name for cell in design.instances.values()))
    check_library(text, path, header, description, cells, catalogue)
    if not found.paths:
        raise UvdropError(f"OpenSTA gives no path of {module}")
    paths = timed_paths(found, design, corner, module)
    listed = design_cases(listed_all, module)
    keys = {timed.key for timed in paths}
    for key in listed:
        if key not in keys:
            raise UvdropError(f"{pending_list} lists {key}, which names none of the {len(paths)} timed paths of {module}")

    subckt_file = write_subcircuits(description, [catalogue.cell(name) for name in cells], run.folder / SUBCKT_FILE)
    cache = spice.Cache(cache_root, measurer=__name__)
    simulator = PathSimulator(description, [catalogue.cell(name) for name in cells], thresholds, module, run, cache)
    capacitance = PinCapacitances(text, path)
    results = []
    for timed in paths:
        circuit = build_circuit(timed, design, description, simulator.vdd, capacitance)
        faults, source = deck_faults(timed, path, netlist_path, module, subckt_file, description, simulator.vdd, thresholds,
                                     design, run.folder / f"path{timed.number}")
        measured = simulator(timed, circuit, source)
        results.append(path_result(timed, measured, faults, source, listed))

    data = {
        **base,
        "ran": True,
        "input_slew_ps": INPUT_SLEW_PS,
        "output_load_ff": OUTPUT_LOAD_FF,
        "step_ps": STEP_PS,
        "paths": results,
        **verdict(results, listed, rows),
        "ngspice_runs": simulator.runs,
        "cached_runs": simulator.cached,
    }
    files.write_json(out, data)
    run.clean()
    return out, data


def verdict(results, listed, rows):
    """The worst path, the misses that fail and those that the pending list names, the listed rows that miss
    no more, and the faults that made the check write its own deck without a 'tool:' row."""
    top = worst(results)
    misses = [entry for entry in results if entry["share"] > 1 and not entry["listed"]]
    listed_misses = [entry for entry in results if entry["share"] > 1 and entry["listed"]]
    stale = sorted(set(listed) - {entry["key"] for entry in listed_misses})
    own = sorted({fault["kind"] for entry in results for fault in entry["faults"] if fault["kind"] in OWN_DECK})
    unlisted = [kind for kind in own if kind not in rows]
    return {
        "worst": summary(top),
        "misses": [summary(entry) for entry in misses],
        "listed_misses": [{**summary(entry), "reason": listed[entry["key"]]} for entry in listed_misses],
        "listed_rows_missing_no_more": stale,
        "tool_faults": {kind: rows.get(kind, "") for kind in own},
        "unlisted_faults": unlisted,
        "passed": not misses and not stale and not unlisted,
    }


def deck_faults(timed, library, netlist_path, module, subckt_file, description, vdd, thresholds, design, folder):
    """The write_path_spice faults of one path and the words that name the deck that runs."""
    output, signal = write_path_deck(timed, library, netlist_path, module, subckt_file, description, folder)
    if signal is not None:
        arcs = ", ".join(f"{stage.source} to {stage.sink}" for stage in timed.stages if stage.from_pin not in stage.cell.inputs)
        seen = f"write_path_spice stopped with signal {signal}" + (f" on a path through {arcs}" if arcs else "")
        return [{"kind": "stops", "seen": seen, "corrected": False}], "the check's own deck (write_path_spice stopped)"
    written = sorted(Path(folder).glob("path_*.sp"))
    if len(written) != 1:
        raise UvdropError(f"write_path_spice wrote {len(written)} decks for path {timed.number} into {folder}, not one")
    clean = [line for line in without_carry_warnings(output, library, files.read_text(library, "library")).splitlines()
             if line.strip() and line.strip() != "paths done"]
    if clean:
        raise UvdropError(f"write_path_spice printed '{clean[0]}' for path {timed.number}; see {Path(folder) / 'sta.out'}")
    deck = parse_wps(files.read_text(written[0], "write_path_spice deck"), written[0])
    found = compare_wps(deck, timed, design, description, vdd, thresholds)
    faults = [{"kind": kind, "seen": seen, "corrected": kind in CORRECTED} for kind, seen in found]
    if any(kind in OWN_DECK for kind, _ in found):
        return faults, "the check's own deck (write_path_spice's deck differs from the path)"
    return faults, "write_path_spice's deck, corrected" if faults else "write_path_spice's deck"


def path_result(timed, measured, faults, source, listed):
    verdict = judge(timed.arrival, measured["delay"])
    stages = []
    for stage, fresh in zip(timed.stages, measured["stages"]):
        stages.append({
            "instance": stage.instance,
            "cell": stage.cell.name,
            "from": stage.source,
            "to": stage.sink,
            "input_edge": stage.input_edge,
            "edge": stage.output_edge,
            "when": stage.when,
            "unconditional": stage.unconditional,
            "contradicted": stage.contradicted,
            "held": timed.states[stage.instance],
            "opensta": {"delay": stage.delay, "slew": stage.slew, "own_slew": stage.own_slew, "input_slew": stage.input_slew,
                        "arrival": stage.arrival},
            "ngspice": fresh,
        })
    return {
        "number": timed.number,
        "key": timed.key,
        "start": timed.start,
        "start_edge": timed.start_edge,
        "end": timed.end,
        "end_edge": timed.end_edge,
        "opensta_ps": timed.arrival,
        "ngspice_ps": measured["delay"],
        **verdict,
        "listed": timed.key in listed,
        "deck": source,
        "faults": faults,
        "stop_ps": measured["stop"],
        "stages": stages,
    }


def summary(entry):
    return {name: entry[name] for name in ("number", "key", "start", "start_edge", "end", "end_edge", "opensta_ps",
                                           "ngspice_ps", "error_ps", "error_pct", "share")}


# reports

def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def path_words(entry):
    return f"{entry['start']} {entry['start_edge']} to {entry['end']} {entry['end_edge']}"


def failures(data):
    """The misses of a corner's result for the command's last line."""
    if not data.get("ran", True):
        return f"not run ({data['reason']})"
    said = f"{len(data['misses'])}"
    stale = pending.missing_no_more(data)
    if stale:
        said += f" ({stale})"
    if data["unlisted_faults"]:
        said += f" (write_path_spice faults without a 'tool:' row: {', '.join(TOOL_PREFIX + kind for kind in data['unlisted_faults'])})"
    return said


def describe(out, data):
    if not data.get("ran", True):
        return f"timed paths of {data['module']} at {data['corner']}: NOT RUN, {data['reason']}; {out}"
    top = data["worst"]
    verdict = "pass" if data["passed"] else f"{len(data['misses'])} MISS"
    own = sum(entry["deck"].startswith("the check's own") for entry in data["paths"])
    said = (
        f"timed paths of {data['module']} at {data['corner']}: {verdict}, {len(data['paths'])} paths, "
        f"{len(data['listed_misses'])} listed misses, {own} on the check's own deck, worst {signed(top['error_pct'], 1)}% "
        f"(path {top['number']}, {path_words(top)}: OpenSTA {top['opensta_ps']:.2f} ps against ngspice {top['ngspice_ps']:.2f} ps)"
    )
    stale = pending.missing_no_more(data)
    if stale:
        said += f"; {stale}"
    if data["unlisted_faults"]:
        said += "; no 'tool:' row for " + ", ".join(TOOL_PREFIX + kind for kind in data["unlisted_faults"])
    return said + f"; {out}"


def stage_table(entry):
    lines = [
        "| Stage | Cell | When | Edge | Delay OpenSTA (ps) | Delay ngspice (ps) | Slew OpenSTA (ps) | Own arc's slew (ps) | Slew ngspice (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for stage in entry["stages"]:
        opensta, fresh = stage["opensta"], stage["ngspice"]
        when = stage["when"] or "-"
        if stage["unconditional"] and stage["when"]:
            when = f"none, held as {stage['when']}"
        if stage["contradicted"]:
            when += ", which the held inputs contradict"
        own = f"{opensta['own_slew']:.2f}" if abs(opensta["own_slew"] - opensta["slew"]) > 0.005 else "-"
        lines.append(
            f"| {stage['from']} to {stage['to']} | {stage['cell']} | {when} | {stage['input_edge']} to {stage['edge']} | "
            f"{opensta['delay']:.2f} | {fresh['delay']:.2f} | {opensta['slew']:.2f} | {own} | {fresh['slew']:.2f} |"
        )
    lines.append(
        f"| path | | | | {entry['opensta_ps']:.2f} | {entry['ngspice_ps']:.2f} | | | |"
    )
    return lines


def section(results, command, heading="Timed paths against ngspice"):
    """A report section over the results of several corners, as (corner, data) pairs in corner order."""
    lines = section_head(command, heading) + [
        f"`uvdrop check paths` times a design with OpenSTA on the written library, takes its {PATH_COUNT} worst paths and runs",
        "each in one ngspice transient, its start port switching along a straight ramp of "
        f"{INPUT_SLEW_PS:g} ps and every output port",
        f"loaded by {OUTPUT_LOAD_FF:g} fF. A path holds when ngspice's delay from the input port's trip point to the output port's",
        f"lies within {BOUND_PCT:g}% of OpenSTA's arrival. The error is OpenSTA's arrival less ngspice's delay, in percent of",
        "the arrival.",
        "",
        "| Corner | Library | Design | Paths | Misses | Listed misses | Worst path | OpenSTA (ps) | ngspice (ps) | Error | Decks |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, data in results:
        if not data.get("ran", True):
            lines.append(f"| {corner} | {data['library']} | {data['module']} | - | - | - | not run: {data['reason']} | | | | |")
            continue
        top = data["worst"]
        own = sum(entry["deck"].startswith("the check's own") for entry in data["paths"])
        lines.append(
            f"| {corner} | {data['library']} | {data['module']} | {len(data['paths'])} | {len(data['misses'])} | "
            f"{len(data['listed_misses'])} | {top['number']}: {path_words(top)} | {top['opensta_ps']:.2f} | "
            f"{top['ngspice_ps']:.2f} | {signed(top['error_pct'], 1)}% | {len(data['paths']) - own} from write_path_spice, "
            f"{own} own |"
        )

    faults = {}
    for corner, data in results:
        for entry in data.get("paths", []):
            for fault in entry["faults"]:
                faults.setdefault((fault["kind"], fault["corrected"]), []).append((corner, entry["number"], fault["seen"]))
    if faults:
        lines += [
            "",
            "write_path_spice's faults, with the first place each was seen. A corrected fault is mended in its deck; "
            "any other makes the check write the path's deck itself and needs its 'tool:' row in the pending list.",
            "",
            "| Fault | Outcome | Paths | First seen |",
            "| --- | --- | --- | --- |",
        ]
        for (kind, corrected), seen in sorted(faults.items()):
            corner, number, words = seen[0]
            outcome = "corrected" if corrected else "own deck"
            places = len({(corner, number) for corner, number, _ in seen})
            lines.append(f"| {kind} | {outcome} | {places} | {corner} path {number}: {words} |")

    listed = [miss for _, data in results for miss in data.get("listed_misses", [])]
    if listed:
        lines += ["", "Listed misses:", "", "| Case | Error | Reason |", "| --- | --- | --- |"]
        lines += [f"| {miss['key']} | {signed(miss['error_pct'], 1)}% | {miss['reason']} |" for miss in listed]
    notes = [pending.missing_no_more(data) for _, data in results if data.get("ran", True) and pending.missing_no_more(data)]
    notes += [f"{corner}: write_path_spice faults without a 'tool:' row: {', '.join(data['unlisted_faults'])}"
              for corner, data in results if data.get("unlisted_faults")]
    if notes:
        lines += [""] + [f"{words}." for words in notes]

    for corner, data in results:
        if not data.get("ran", True):
            continue
        top = next(entry for entry in data["paths"] if entry["number"] == data["worst"]["number"])
        lines += [
            "",
            f"### Worst path at {corner}",
            "",
            f"Path {top['number']} of {data['module']}, {path_words(top)}, on {top['deck']}. OpenSTA's slew at a stage's "
            "output is the worst over every arc into it, and the slew of the path's own arc stands beside it where it differs.",
            "",
            *stage_table(top),
        ]
    return lines
