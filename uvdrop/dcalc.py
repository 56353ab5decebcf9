import re
import shlex
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from . import files, kit, pending, spice
from .arcs import cell_arcs, cell_jobs, timed_through, timing_groups
from .checks import Aborted, CheckSimulator, MeasureFailed, opensta, save_lines, script_path, section_head
from .errors import UvdropError
from .function import Expression
from .library import number_attribute, parse_cell, pin_group
from .make import library_path
from .measure import Thresholds, Unresolved, crossings, edge
from .pending import CASE_PREFIX
from .raw import read_vectors
from .results import is_number

DRIVER = "INVx1"
RECEIVER = "INVx1"
# a second driver is placed where INVx1's input capacitance is less than a quarter of the receiving pin's
FANOUT = 4
INPUT_SLEW_PS = 20.0
# The receivers' load lies between the INVx1 grid's 1.44 and 2.88 fF, so report_dcalc interpolates it.
RECEIVER_LOAD_FF = 2.0
GENERATOR = "uvdrop check dcalc-netlist"
OUT_ROOT = Path("build/checks/dcalc")
PENDING = Path("signoff/pending")
STA_SCRIPT = "dcalc.tcl"
SETTINGS_VARIABLE = "UVDROP_DCALC_SETTINGS"
DIGITS = 4
QUANTITIES = ("delay", "slew")
RAW = "dcalc.raw"
DRIVEN, UNDER_TEST, RECEIVING = "driver", "under test", "receiver"
# the receiving part of a last receiver's case, whose load is its output port
PORT_CELL, PORT_ARC = "port", "load"
LEAST_RECEIVER_SET = 2
RAMP_GROUP_FORM = "SLEW:COUNT:CELL:PIN"

# OpenSTA loads a driver with one pin capacitance and no receiver model, so the arcs of this check form
# one class with the wider bound, not the arc bound of the tables.
BOUND_PCT = 10.0
BOUND_PS = 4.0

# The largest step is fixed. Halved to 0.1 ps it moved no delay, slew or input slew of the sample netlist
# by more than 0.0062 ps at tt_700mv_25c, tt_630mv_25c, ss_560mv_100c and ff_770mv_0c, where 0.4 ps
# against 0.2 ps moved them by up to 0.023 ps.
STEP_PS = 0.2
RAMP_START_PS = 20.0
WINDOW_FACTOR = 2.0
WINDOW_PS = 50.0
LINE_WIDTH = 100


def edge_name(rises):
    return "rise" if rises else "fall"


def bound(reference):
    return max(BOUND_PCT / 100 * abs(reference), BOUND_PS)


def judge(value, reference):
    """Error of OpenSTA's value in ps and in percent of ngspice's, and its share of the check's bound."""
    error = value - reference
    return {
        "error_ps": error,
        "error_pct": 100 * error / reference if reference else None,
        "share": abs(error) / bound(reference),
    }


# the netlist

@dataclass(frozen=True)
class RampGroup:
    """Instances driven straight from their ports by a ramp of slew ps, each output driving count receivers
    of a cell on one pin. The receiver's other inputs are held in the first state under which its output
    follows that pin, which arc gives."""

    slew: int
    count: int
    cell: object
    pin: str
    arc: object

    @property
    def name(self):
        return f"ramp{self.slew}-fo{self.count}"

    @property
    def text(self):
        return f"{self.slew}:{self.count}:{self.cell.name}:{self.pin}"

    def output_value(self, value):
        """The receiver's output with the driven pin at value."""
        return self.cell.output_values({**dict(self.arc.state), self.pin: value})[self.arc.output]


def ramp_group(value, catalogue):
    """The ramp group of one --ramp-group value."""
    said = f"--ramp-group {value!r}"
    parts = str(value).split(":")
    if len(parts) != 4:
        raise UvdropError(f"{said} is not {RAMP_GROUP_FORM}")
    slew, count, cell_name, pin = parts
    if not re.fullmatch(r"[0-9]+", slew) or int(slew) < 1:
        raise UvdropError(f"{said}: the slew {slew!r} is not a whole number of ps above 0")
    if not re.fullmatch(r"[0-9]+", count) or int(count) < 1:
        raise UvdropError(f"{said}: the count {count!r} is not a whole number of 1 or more")
    try:
        cell = catalogue.cell(cell_name)
    except UvdropError as error:
        raise UvdropError(f"{said}: {error}") from None
    if len(cell.outputs) != 1:
        raise UvdropError(f"{said}: {cell.name} has {len(cell.outputs)} outputs, and a receiver must have one")
    if pin not in cell.inputs:
        raise UvdropError(f"{said}: {cell.name} has no input {pin}")
    followed = [arc for arc in cell_arcs(cell) if arc.related == pin]
    if not followed:
        raise UvdropError(f"{said}: the output of {cell.name} follows {pin} in no state of its other inputs")
    return RampGroup(int(slew), int(count), cell, pin, followed[0])


def ramp_groups(values, catalogue):
    """The ramp groups of the command's values, in the order given."""
    groups = [ramp_group(value, catalogue) for value in values or ()]
    texts = [group.text for group in groups]
    for text in texts:
        if texts.count(text) > 1:
            raise UvdropError(f"--ramp-group {text!r} is given twice")
    return tuple(groups)


@dataclass(frozen=True)
class Instance:
    """One instance under test: a cell with one input switching under one state of its other inputs, behind a driver.
    receiver_set gives the number of receivers on each output of a set instance, and is None for one receiver.
    An instance of a ramp group has no driver, and its switching input is its port."""

    name: str
    cell: object
    related: str
    state: tuple
    arcs: tuple
    driver_cell: object
    receiver_set: int = None
    ramp: RampGroup = None

    def net(self, pin):
        if self.ramp and pin == self.related:
            return self.port
        return f"{self.name}_{pin.lower()}"

    @property
    def slew(self):
        """The transition of the port in ps."""
        return float(self.ramp.slew) if self.ramp else INPUT_SLEW_PS

    @property
    def receivers(self):
        """The number of receivers on each output that are loads, or None for one receiver into a port."""
        return self.ramp.count if self.ramp else self.receiver_set

    @property
    def port(self):
        return f"{self.name}_in"

    @property
    def driver(self):
        return f"{self.name}_drive"

    @property
    def driver_arc(self):
        (arc,) = cell_arcs(self.driver_cell)
        return arc

    def receiver(self, output):
        return f"{self.name}_receive_{output.lower()}"

    def receiver_port(self, output):
        return f"{self.name}_{output.lower()}_out"

    def set_receivers(self, output):
        """The receivers of a set or a ramp group on one output, each as its name, its output net, the name and
        open output of the INVx1 behind it, and its held ports with their values."""
        pin = output.lower()
        sides = self.ramp.arc.state if self.ramp else ()
        receivers = []
        for number in range(1, (self.receivers or 0) + 1):
            net = f"{self.name}_{pin}_{number}"
            held = [(f"{net}_{side.lower()}", value) for side, value in sides]
            receivers.append((f"{self.name}_receive_{pin}_{number}", net, f"{self.name}_load_{pin}_{number}", f"{net}_open", held))
        return receivers

    def receiver_pins(self, output, net, held):
        """The connections of a set or ramp group receiver on output whose own output is net."""
        if not self.ramp:
            return {"A": self.net(output), "Y": net}
        sides = dict(zip((side for side, _ in self.ramp.arc.state), (port for port, _ in held)))
        return {self.ramp.pin: self.net(output), **sides, self.ramp.arc.output: net}

    @property
    def side_ports(self):
        return [(self.net(pin), value) for pin, value in self.state]

    @property
    def held_ports(self):
        """The side ports, then the held ports of the receivers."""
        held = [port for output in self.cell.outputs for *_, ports in self.set_receivers(output) for port in ports]
        return self.side_ports + held

    @property
    def label(self):
        held = ", ".join(f"{pin} {'high' if value else 'low'}" for pin, value in self.state)
        label = f"{self.cell.name} {self.related} switching" + (f", {held}" if held else "")
        if self.ramp:
            plural = "s" if self.ramp.count > 1 else ""
            sides = ", ".join(f"{pin} {'high' if value else 'low'}" for pin, value in self.ramp.arc.state)
            return label + (f", from a {self.ramp.slew} ps port ramp, into {self.ramp.count} {self.ramp.cell.name} "
                            f"receiver{plural} on {self.ramp.pin}" + (f" with {sides}" if sides else ""))
        label += f", behind {self.driver_cell.name}" if self.driver_cell.name != DRIVER else ""
        return label + (f", into {self.receiver_set} receivers" if self.receiver_set else "")

    def start_values(self):
        """Every output of the instance, its driver and its receivers with the port low, as 0 or 1."""
        if self.ramp:
            related, values = 0, {}
        else:
            related = self.driver_cell.output_values({self.driver_arc.related: 0})[self.driver_arc.output]
            values = {self.net(self.related): related}
        inputs = {**dict(self.state), self.related: related}
        outputs = self.cell.output_values(inputs)
        for output, value in outputs.items():
            values[self.net(output)] = value
            if not self.receivers:
                values[self.receiver_port(output)] = 1 - value
            for _, net, _, open_net, _ in self.set_receivers(output):
                received = self.ramp.output_value(value) if self.ramp else 1 - value
                values[net] = received
                values[open_net] = 1 - received
        return values


def plan(catalogue, cell_names, drivers=None, receiver_set=None, groups=()):
    """One instance for each input and side state of each cell under which some output follows that input,
    behind INVx1, then a second instance of each behind the driver that drivers gives for its pin, then with
    a receiver set a third instance of each behind INVx1 whose outputs each drive receiver_set receivers,
    then for each ramp group one more instance of each, driven from its port.

    drivers maps (cell name, pin) to a driver's name. FAx1's CON to SN arcs are driven by an output, not by
    a port, and have no instance.
    """
    drivers = drivers or {}
    first = []
    for cell_name in dict.fromkeys(cell_names):
        cell = catalogue.cell(cell_name)
        grouped = {}
        for arc in cell_arcs(cell):
            if arc.related in cell.inputs:
                grouped.setdefault((cell.inputs.index(arc.related), tuple(value for _, value in arc.state)), []).append(arc)
        for key in sorted(grouped):
            arcs = tuple(grouped[key])
            first.append((cell, arcs[0].related, arcs[0].state, arcs))
    second = [(cell, related, state, arcs, drivers[(cell.name, related)]) for cell, related, state, arcs in first
              if (cell.name, related) in drivers]
    placed = [(*entry, DRIVER, None) for entry in first] + [(*entry, None) for entry in second]
    if receiver_set:
        placed += [(*entry, DRIVER, receiver_set) for entry in first]
    instances = [
        Instance(f"u{number}", cell, related, state, arcs, catalogue.cell(driver), size)
        for number, (cell, related, state, arcs, driver, size) in enumerate(placed, 1)
    ]
    ramped = [(*entry, group) for group in groups for entry in first]
    return instances + [
        Instance(f"u{number}", cell, related, state, arcs, None, ramp=group)
        for number, (cell, related, state, arcs, group) in enumerate(ramped, len(instances) + 1)
    ]


def single_arc_cell(cell):
    """Whether the cell has one timing group in all, so that case analysis disables nothing ahead of it."""
    return len(timing_groups(cell)) == 1


def holds_cell(text, full_name):
    return bool(re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(full_name) + r"\"?\s*\)", text, re.MULTILINE))


PLACED_CELL = re.compile(r"^\s*(\w+)\s+[\w\\\[\]]+\s*\(", re.MULTILINE)
VERILOG_WORDS = {"module", "input", "output", "inout", "wire", "assign"}


TOP_MODULE = re.compile(r"^\s*module\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)", re.MULTILINE)


def top_module(path, kind="design"):
    """The one module of a gate-level design, which is its top."""
    modules = TOP_MODULE.findall(files.read_text(path, kind))
    if len(modules) != 1:
        raise UvdropError(f"{kind} {path} holds {len(modules)} modules, not one")
    return modules[0]


def lacking_cells(design_text, library_text):
    """The cells that a gate-level design places and the library does not hold, in order of first use."""
    used = [name for name in PLACED_CELL.findall(design_text) if name not in VERILOG_WORDS]
    return [name for name in dict.fromkeys(used) if not holds_cell(library_text, name)]


def pin_capacitance(text, library, cell, pin):
    group = pin_group(parse_cell(text, cell.full_name, library), pin, library)
    return number_attribute(group, "capacitance", f"library {library} cell {cell.full_name} pin {pin}")


def choose_driver(receiving, drivers):
    """The driver with the least input capacitance that is at least a quarter of receiving, from a map of
    driver names to input capacitances in fF. Of equal capacitances INVx1 comes first, then the names in order."""
    fitting = [(capacitance, name != DRIVER, name) for name, capacitance in drivers.items() if FANOUT * capacitance >= receiving]
    if not fitting:
        largest = ", ".join(f"{name} {capacitance:g} fF" for name, capacitance in sorted(drivers.items()))
        raise UvdropError(f"no single-arc driver ({largest}) has a quarter of {receiving:g} fF")
    return min(fitting)[2]


def second_drivers(catalogue, cell_names, library):
    """The driver of the second instances of each receiving pin, by the quarter rule on the library's pin
    capacitances, for the pins where that driver is not INVx1."""
    text = files.read_text(library, "library")
    if not holds_cell(text, catalogue.cell(DRIVER).full_name):
        raise UvdropError(f"library {library} holds no {catalogue.cell(DRIVER).full_name}, the first driver")
    candidates = [cell for cell in catalogue.cells.values() if single_arc_cell(cell) and holds_cell(text, cell.full_name)]
    inputs = {}
    for cell in candidates:
        (arc,) = cell_arcs(cell)
        inputs[cell.name] = pin_capacitance(text, library, cell, arc.related)
    chosen = {}
    for instance in plan(catalogue, cell_names):
        key = (instance.cell.name, instance.related)
        if key not in chosen:
            chosen[key] = choose_driver(pin_capacitance(text, library, instance.cell, instance.related), inputs)
    return {key: driver for key, driver in chosen.items() if driver != DRIVER}


def verilog_pins(cell, connections):
    return ", ".join(f".{pin}({connections[pin]})" for pin in cell.pins if pin in connections)


def wrapped(start, names, end):
    return textwrap.wrap(start + ", ".join(names) + end, LINE_WIDTH, subsequent_indent="    ", break_on_hyphens=False)


def netlist_text(catalogue, cell_names, module, command, drivers=None, receiver_set=None, groups=()):
    """The structural Verilog of the check's netlist, first line included."""
    receiver = catalogue.cell(RECEIVER)
    instances = plan(catalogue, cell_names, drivers, receiver_set, groups)
    inputs, outputs, wires, body = [], [], [], []
    for instance in instances:
        cell, driver = instance.cell, instance.driver_cell
        inputs.append(instance.port)
        inputs += [port for port, _ in instance.held_ports]
        if not instance.receivers:
            outputs += [instance.receiver_port(output) for output in cell.outputs]
        wires += ([] if instance.ramp else [instance.net(instance.related)]) + [instance.net(output) for output in cell.outputs]
        for output in cell.outputs:
            for _, net, _, open_net, _ in instance.set_receivers(output):
                wires += [net, open_net]
        connections = {pin: instance.net(pin) for pin in cell.inputs + cell.outputs}
        body += ["", f"  // {instance.name}: {instance.label}"]
        if driver:
            arc = instance.driver_arc
            driven = {arc.related: instance.port, arc.output: instance.net(instance.related)}
            body.append(f"  {driver.full_name} {instance.driver} ({verilog_pins(driver, driven)});")
        body.append(f"  {cell.full_name} {instance.name} ({verilog_pins(cell, connections)});")
        receiving = instance.ramp.cell if instance.ramp else receiver
        for output in cell.outputs:
            if not instance.receivers:
                pins = {"A": instance.net(output), "Y": instance.receiver_port(output)}
                body.append(f"  {receiver.full_name} {instance.receiver(output)} ({verilog_pins(receiver, pins)});")
            for name, net, load, open_net, held in instance.set_receivers(output):
                pins = instance.receiver_pins(output, net, held)
                body += [
                    f"  {receiving.full_name} {name} ({verilog_pins(receiving, pins)});",
                    f"  {receiver.full_name} {load} ({verilog_pins(receiver, {'A': net, 'Y': open_net})});",
                ]
    lines = [
        f"// Generated by `{command}`; do not edit.",
        *wrapped(f"module {module} (", inputs + outputs, ");"),
        *wrapped("  input ", inputs, ";"),
        *wrapped("  output ", outputs, ";"),
        *wrapped("  wire ", wires, ";"),
        *body,
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def netlist_command(cell_names, out, library, receiver_set=None, groups=()):
    cells = " ".join(f"--cell {shlex.quote(name)}" for name in dict.fromkeys(cell_names))
    sets = f" --receiver-set {receiver_set}" if receiver_set else ""
    sets += "".join(f" --ramp-group {group.text}" for group in groups)
    return f"{GENERATOR} --library {shlex.quote(str(library))} {cells}{sets} --out {shlex.quote(str(out))}"


def receiver_set_size(value):
    """The number of receivers in a set, from the command's word, or None where none is given."""
    if value is None:
        return None
    if not re.fullmatch(r"[0-9]+", str(value)) or int(value) < LEAST_RECEIVER_SET:
        raise UvdropError(f"--receiver-set {value!r} is not a whole number of {LEAST_RECEIVER_SET} or more")
    return int(value)


def write_netlist(catalogue, cell_names, out, library, receiver_set=None, ramp_group_values=()):
    size = receiver_set_size(receiver_set)
    groups = ramp_groups(ramp_group_values, catalogue)
    for name in cell_names:
        catalogue.cell(name)
    module = Path(out).stem
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", module):
        raise UvdropError(f"netlist file name {out} does not give a Verilog module name")
    drivers = second_drivers(catalogue, cell_names, library)
    command = netlist_command(cell_names, out, library, size, groups)
    files.write_atomic(out, netlist_text(catalogue, cell_names, module, command, drivers, size, groups))
    return out


@dataclass(frozen=True)
class Netlist:
    path: Path
    module: str
    instances: list
    library: str
    drivers: dict
    receiver_set: int = None
    ramp_groups: tuple = ()

    @property
    def cell_names(self):
        return list(dict.fromkeys(instance.cell.name for instance in self.instances))

    @property
    def command(self):
        return netlist_command(self.cell_names, self.path, self.library, self.receiver_set, self.ramp_groups)


FIRST_LINE = re.compile(r"^// Generated by `(.*)`; do not edit\.$")
INSTANCE_LINE = re.compile(r"^\s*(\S+)\s+(u\d+)(_drive)?\s*\((.*)\);$")
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")
MODULE_LINE = re.compile(r"^module\s+(\w+)\s*\(", re.MULTILINE)


def generated_options(line):
    """The library, out, receiver set and ramp group values of the generator's command in a netlist's first
    line, or None where it has none or its receiver set is not one the generator takes."""
    found = FIRST_LINE.match(line)
    try:
        words = shlex.split(found.group(1)) if found else []
    except ValueError:
        return None
    if words[:3] != GENERATOR.split() or len(words) % 2 == 0:
        return None
    options = list(zip(words[3::2], words[4::2]))
    named = dict(options)
    keys = [key for key, _ in options]
    if set(named) - {"--library", "--cell", "--receiver-set", "--ramp-group", "--out"} or keys.count("--library") != 1:
        return None
    if keys.count("--receiver-set") > 1:
        return None
    try:
        size = receiver_set_size(named.get("--receiver-set"))
    except UvdropError:
        return None
    return named["--library"], named.get("--out"), size, [value for key, value in options if key == "--ramp-group"]


def read_netlist(path, catalogue):
    """The module, instances and drivers of a netlist, which must be what the generator writes for its cells,
    drivers, receiver set and ramp groups. The drivers come from the file and are compared with its library by confirm_drivers."""
    text = files.read_text(path, "dcalc netlist")
    module = MODULE_LINE.search(text)
    by_full_name = {cell.full_name: cell for cell in catalogue.cells.values()}
    cells, drivers, driven = [], {}, {}
    for line in text.splitlines():
        found = INSTANCE_LINE.match(line)
        if not found:
            continue
        full_name, name, is_driver, connections = found.groups()
        if full_name not in by_full_name:
            raise UvdropError(f"dcalc netlist {path} places {full_name}, which the catalogue does not hold")
        nets = dict(CONNECTION.findall(connections))
        if is_driver:
            driven[name] = (by_full_name[full_name].name, set(nets.values()))
        elif name in driven:
            driver, driver_nets = driven[name]
            cell = by_full_name[full_name]
            cells.append(cell.name)
            if driver != DRIVER:
                for pin in cell.inputs:
                    if nets.get(pin) in driver_nets:
                        drivers[(cell.name, pin)] = driver
    if not module or not cells:
        raise UvdropError(f"dcalc netlist {path} holds no module with instances under test")
    names = list(dict.fromkeys(cells))
    options = generated_options(text.splitlines()[0])
    library, out, size, groups = options if options else ("LIBRARY", path, None, ())
    try:
        groups = ramp_groups(groups, catalogue)
    except UvdropError:
        options, groups = None, ()
    command = netlist_command(names, out, library, size, groups)
    if options is None or text != netlist_text(catalogue, names, module.group(1), command, drivers, size, groups):
        written = netlist_command(names, path, library, size, groups)
        raise UvdropError(f"dcalc netlist {path} is not what `{written}` writes; write it again with that command")
    instances = plan(catalogue, names, drivers, size, groups)
    return Netlist(Path(path), module.group(1), instances, library, drivers, size, groups)


def confirm_drivers(catalogue, netlist):
    """The netlist's second drivers are those that the quarter rule picks from the library in its first line."""
    chosen = second_drivers(catalogue, netlist.cell_names, netlist.library)
    for key in sorted(set(chosen) | set(netlist.drivers)):
        placed, wanted = netlist.drivers.get(key, DRIVER), chosen.get(key, DRIVER)
        if placed != wanted:
            raise UvdropError(
                f"dcalc netlist {netlist.path} drives {key[0]} pin {key[1]} from {placed} where the pin capacitances of "
                f"{netlist.library} give {wanted}; write it again with `{netlist.command}`"
            )


# the arcs

@dataclass(frozen=True)
class Stage:
    """One cell arc between two nets of the netlist for one input edge.

    case holds the driving cell and arc, the receiving cell and arc, and the cell or port upstream, or for
    the arc under test of a set instance the set's size, as fo4, and of a ramp group the group's name. group
    is that name, and empty outside the ramp groups.
    """

    instance: str
    role: str
    cell: object
    name: str
    from_pin: str
    to_pin: str
    input_net: str
    output_net: str
    input_rises: bool
    output_rises: bool
    port_rises: bool
    arc: object = None
    case: tuple = ()
    group: str = ""

    @property
    def key(self):
        return f"{self.source} {edge_name(self.input_rises)} to {self.sink}"

    @property
    def source(self):
        return f"{self.name}/{self.from_pin}"

    @property
    def sink(self):
        return f"{self.name}/{self.to_pin}"


def stages(catalogue, instances):
    """The driver, the arcs under test and the receivers of every instance, each for both port edges. The
    receivers of a set or a ramp group are loads and have no stage, and an instance of a ramp group has no driver."""
    receiver = catalogue.cell(RECEIVER)
    (receiver_arc,) = cell_arcs(receiver)
    found = []
    for instance in instances:
        cell, driver = instance.cell, instance.driver_cell
        receiving = (instance.ramp.cell.name, instance.ramp.arc.name) if instance.ramp else (receiver.name, receiver_arc.name)
        for port_rises in (True, False):
            related_rises = port_rises
            if driver:
                driver_arc = instance.driver_arc
                related_rises = driver_arc.output_rises(port_rises)
                found.append(
                    Stage(instance.name, DRIVEN, driver, instance.driver, driver_arc.related, driver_arc.output, instance.port,
                          instance.net(instance.related), port_rises, related_rises, port_rises,
                          case=(driver.name, driver_arc.name, cell.name, instance.arcs[0].name, PORT_CELL))
                )
            for arc in instance.arcs:
                output_rises = arc.output_rises(related_rises)
                found.append(tested_stage(instance, arc, related_rises, port_rises, *receiving))
                if instance.receivers:
                    continue
                found.append(
                    Stage(instance.name, RECEIVING, receiver, instance.receiver(arc.output), receiver_arc.related,
                          receiver_arc.output, instance.net(arc.output), instance.receiver_port(arc.output), output_rises,
                          receiver_arc.output_rises(output_rises), port_rises, arc,
                          (receiver.name, receiver_arc.name, PORT_CELL, PORT_ARC, cell.name))
                )
    return found


def tested_stage(instance, arc, related_rises, port_rises, receiver, receiver_arc):
    """The stage of an arc under test. An arc timed through another output, such as FAx1's A to SN where
    CON switches, is judged as that output's arc to its own output, under the input state after the
    edge, and its case names the switching input as the sixth part. The case of a set instance names the
    set's size instead, as fo4, and the case of a ramp group's instance the group."""
    cell, output_rises = instance.cell, arc.output_rises(related_rises)
    group = instance.ramp.name if instance.ramp else ""
    fanout = group or (f"fo{instance.receiver_set}" if instance.receiver_set else None)
    through = timed_through(cell, arc)
    if through is None:
        return Stage(instance.name, UNDER_TEST, cell, instance.name, arc.related, arc.output,
                     instance.net(arc.related), instance.net(arc.output), related_rises, output_rises, port_rises, arc,
                     (cell.name, arc.name, receiver, receiver_arc, fanout or instance.driver_cell.name), group)
    after = arc.inputs(int(related_rises))
    carry = cell.functions[through]
    carry_rises = bool(carry.evaluate(after)) and not carry.evaluate(arc.inputs(int(not related_rises)))
    state = tuple((pin, after[pin]) for pin in cell.inputs)
    (stage_arc,) = [other for other in cell_arcs(cell) if other.related == through and other.output == arc.output
                    and other.state == state]
    if stage_arc.output_rises(carry_rises) != output_rises:
        raise UvdropError(f"{cell.name} {stage_arc.name} gives {arc.output} the other edge than {arc.name}")
    return Stage(instance.name, UNDER_TEST, cell, instance.name, through, arc.output, instance.net(through),
                 instance.net(arc.output), carry_rises, output_rises, port_rises, stage_arc,
                 (cell.name, stage_arc.name, receiver, receiver_arc, fanout or arc.related), group)


def case_keys(corner, found, placed=None):
    """The case key of every stage, by the stage's key. A key of five parts that names more than one arc of
    the netlist takes the last part of its case as a sixth part: the upstream cell or port, the switching
    input or the receiver set. placed gives the stages of the netlist that decide
    this, found by default, so that a netlist with instances left out keeps the keys of the whole one.
    A stage of a ramp group always takes its group as the sixth part and decides nothing, so that the
    groups leave the keys of the other instances as they are."""
    arcs = {}
    for stage in placed or found:
        if not stage.group:
            arcs.setdefault(stage.case[:4], set()).add((stage.instance, stage.role, stage.arc.name if stage.arc else ""))
    return {
        stage.key: CASE_PREFIX + "/".join(
            [corner, *(stage.case if stage.group or len(arcs[stage.case[:4]]) > 1 else stage.case[:4])]
        )
        for stage in found
    }


def single_arc(cell, output):
    """Whether the cell has one timing group to output, so that case analysis disables nothing ahead of it."""
    return len([group for group in timing_groups(cell) if group.output == output]) == 1


# OpenSTA

def sta_script(name=STA_SCRIPT):
    return script_path(name)


def tcl_list(items):
    return "{" + " ".join(items) + "}"


def port_slews(instances):
    """The switching ports of each transition in ps, in the order of the instances."""
    ports = {}
    for instance in instances:
        ports.setdefault(instance.slew, []).append(instance.port)
    return ports


def sta_settings(library, netlist, module, instances):
    transitions = [f"{slew:g} {tcl_list(ports)}" for slew, ports in port_slews(instances).items()]
    case = [f"{port} {value}" for instance in instances for port, value in instance.held_ports]
    single = [instance for instance in instances if not instance.receivers]
    loads = [instance.receiver_port(output) for instance in single for output in instance.cell.outputs]
    outputs, slews = [], []
    for instance in instances:
        if instance.driver_cell:
            outputs.append(f"{instance.driver}/{instance.driver_arc.output}")
        outputs += [f"{instance.name}/{output}" for output in instance.cell.outputs]
        if not instance.receivers:
            outputs += [f"{instance.receiver(output)}/Y" for output in instance.cell.outputs]
            slews += [f"{instance.receiver(output)}/A" for output in instance.cell.outputs]
    lines = [
        f"set library {{{Path(library).resolve()}}}",
        f"set netlist {{{Path(netlist).resolve()}}}",
        f"set top {module}",
        f"set input_transitions {tcl_list(transitions)}",
        f"set case_values {tcl_list(case)}",
        f"set load_ports {tcl_list(loads)}",
        f"set load {RECEIVER_LOAD_FF:g}",
        f"set output_pins {tcl_list(outputs)}",
        f"set slew_pins {tcl_list(slews)}",
        f"set digits {DIGITS}",
    ]
    return "\n".join(lines) + "\n"


CARRY_WARNING = re.compile(r"^Warning 1212: (\S+) line (\d+), timing group from output port\.?$")


def carry_group_lines(text):
    """The line numbers of the timing groups whose related pin is CON, the line before each related_pin."""
    lines = text.splitlines()
    return {number for number, line in enumerate(lines, 1) if line.strip() == "timing () {" and number < len(lines)
            and lines[number].strip() == 'related_pin : "CON";'}


def without_carry_warnings(output, library, text):
    """OpenSTA's output less its warning 1212 on each of FAx1's CON to SN groups, which it gives for the
    kit's own FAx1 too and which leaves the arcs built. A 1212 on any other line stays, and fails the parse."""
    carry = carry_group_lines(text)
    kept = []
    for line in output.splitlines():
        found = CARRY_WARNING.match(line.strip())
        if found and Path(found.group(1)).resolve() == Path(library).resolve() and int(found.group(2)) in carry:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def run_sta(settings, folder, script=STA_SCRIPT, variable=SETTINGS_VARIABLE):
    """OpenSTA's output of a script in sta/ with the given settings, run in folder. A crash or an exit
    status other than 0 fails."""
    returncode, output = opensta(settings, folder, sta_script(script), variable)
    log = Path(folder) / "sta.out"
    if returncode < 0:
        raise UvdropError(f"OpenSTA crashed with signal {-returncode}; see {log}")
    if returncode:
        said = next((line for line in output.splitlines() if line.strip()), "no output")
        raise UvdropError(f"OpenSTA exited with {returncode} ({said}); see {log}")
    return output


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RF = r"[\^v]"
MARKER = re.compile(r"^dcalc (to (\S+)|slews|disabled|done)$")
COMPLAINT = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)
EDGE_LINE = re.compile(r"^(\S+) -> (\S+) (\S+)$")
DISABLED_BY = re.compile(r"^  Disabled by (\S+)$")
CONDITION = re.compile(r"^  Condition: (.+)$")
EDGE_ARC = re.compile(rf"^  ({RF}) -> ({RF}) ({NUMBER}):({NUMBER})( disabled)?$")
SECTION = re.compile(r"^(Library|Cell|Arc sense|Arc type): (\S+)$")
TRANSITION = re.compile(rf"^(\S+) ({RF}) -> (\S+) ({RF})$")
CONDITIONS = re.compile(rf"^P = {NUMBER} V = ({NUMBER}) T = {NUMBER}$")
INPUT_SLEW = re.compile(rf"^-+ input_net_transition = ({NUMBER})$")
LOAD = re.compile(rf"^\|\s+total_output_net_capacitance = ({NUMBER})$")
LOAD_INDEX = re.compile(rf"^\|((?:\s+{NUMBER})+)$")
TABLE_RULE = re.compile(r"^v\s+-+$")
TABLE_ROW = re.compile(rf"^({NUMBER}) \|(?:\s+{NUMBER})+$")
VALUE = re.compile(rf"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = ({NUMBER})$")
SEPARATOR = re.compile(r"^\.{10,}$")
SLEWS = re.compile(rf"^(\S+) \^ ({NUMBER}):({NUMBER}) v ({NUMBER}):({NUMBER})$")
DISABLED_WIRE = re.compile(r"^(\S+) (\S+) constant(?: \S+=[01])+$")
DISABLED_ARC = re.compile(r"^(\S+) (\S+) (\S+)(?: when: (\S+))? constant(?: \w+_unate)?(?: \S+=[01])+$")
RISE_FALL = {"^": "rise", "v": "fall"}


@dataclass
class Transition:
    input_edge: str
    output_edge: str
    delay: float = None
    slew: float = None
    input_slew: float = None
    load: float = None
    edges_delay: float = None
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    @property
    def inside(self):
        """Whether the delay table's slew and load lie between the index values that report_dcalc printed."""
        return bool(self.slews and self.loads) and (
            min(self.slews) <= self.input_slew <= max(self.slews) and min(self.loads) <= self.load <= max(self.loads)
        )


@dataclass
class Edge:
    """One timing arc set of an instance, as report_edges and report_dcalc give it."""

    from_port: str
    to_port: str
    role: str
    cond: str = ""
    disabled_by: str = ""
    library: str = ""
    cell: str = ""
    sense: str = ""
    transitions: dict = field(default_factory=dict)


@dataclass
class StaReport:
    edges: dict
    slews: dict
    disabled: list


def sta_fault(number, line, problem):
    return UvdropError(f"OpenSTA output line {number}: {problem}: '{line.strip()}'")


def marked_lines(output, marker):
    """Each line of a check script's output with its number and its match of the script's marker. A warning
    or an error, a line after the marker done, or an output that ends before it fails."""
    done = False
    for number, line in enumerate(output.splitlines(), 1):
        if COMPLAINT.match(line):
            raise sta_fault(number, line, "OpenSTA complained")
        if done:
            raise sta_fault(number, line, "output after the end of the script")
        found = marker.match(line)
        done = bool(found) and found.group(1) == "done"
        yield number, line, found
    if not done:
        raise UvdropError("OpenSTA's output ends before the script's end; it stopped part way")


def parse_sta(output, digits=DIGITS):
    """The edges, slews and disabled arcs that sta/dcalc.tcl printed. Any line it does not know fails."""
    report = StaReport({}, {}, [])
    mode, pin, edges, section, transition = None, None, None, -1, None
    for number, line, marker in marked_lines(output, MARKER):
        if marker:
            if pin is not None:
                pair_sections(pin, edges, section, digits)
            pin, mode = None, marker.group(1).split()[0]
            if mode == "to":
                pin, mode, section, transition = marker.group(2), "edges", -1, None
                if pin in report.edges:
                    raise sta_fault(number, line, "a pin reported twice")
                edges = report.edges[pin] = []
            continue
        known = False
        if mode == "edges":
            known = parse_edges_line(line, edges)
            if not known and SECTION.match(line):
                mode = "dcalc"
        if mode == "dcalc":
            known, section, transition = parse_dcalc_line(line, pin, edges, section, transition)
        elif mode == "slews":
            match = SLEWS.match(line)
            if match:
                report.slews[match.group(1)] = {"rise": float(match.group(3)), "fall": float(match.group(5))}
                known = True
        elif mode == "disabled":
            match = DISABLED_ARC.match(line) or DISABLED_WIRE.match(line)
            if match:
                report.disabled.append(line.strip())
                known = True
        if not known:
            raise sta_fault(number, line, "a line that the check does not know")
    return report


def parse_edges_line(line, edges):
    match = EDGE_LINE.match(line)
    if match:
        edges.append(Edge(*match.groups()))
        return True
    if not edges:
        return False
    match = DISABLED_BY.match(line)
    if match:
        edges[-1].disabled_by = match.group(1)
        return True
    match = CONDITION.match(line)
    if match:
        edges[-1].cond = match.group(1).strip()
        return True
    match = EDGE_ARC.match(line)
    if match:
        key = (RISE_FALL[match.group(1)], RISE_FALL[match.group(2)])
        edges[-1].transitions[key] = Transition(*key, edges_delay=float(match.group(4)))
        return True
    return False


def parse_dcalc_line(line, pin, edges, section, transition):
    """One line of report_dcalc: whether it is known, and the section and transition it leaves current."""
    match = SECTION.match(line)
    if match:
        field, value = match.groups()
        if field == "Library":
            section, transition = section + 1, None
            if section >= len(edges):
                raise UvdropError(f"OpenSTA: report_dcalc to {pin} gives more arcs than report_edges ({len(edges)})")
            edges[section].library = value
        elif section >= 0:
            setattr(edges[section], {"Cell": "cell", "Arc sense": "sense", "Arc type": "role"}[field], value)
        return section >= 0, section, transition
    if section < 0:
        return False, section, transition
    edge = edges[section]
    match = TRANSITION.match(line)
    if match:
        from_port, from_rf, to_port, to_rf = match.groups()
        key = (RISE_FALL[from_rf], RISE_FALL[to_rf])
        if (from_port, to_port) != (edge.from_port, edge.to_port) or key not in edge.transitions:
            raise UvdropError(
                f"OpenSTA: report_dcalc to {pin} gives {line.strip()} where report_edges gives "
                f"{edge.from_port} -> {edge.to_port} with {', '.join(f'{a} to {b}' for a, b in edge.transitions)}"
            )
        return True, section, edge.transitions[key]
    if transition is None:
        return False, section, transition
    if CONDITIONS.match(line) or TABLE_RULE.match(line) or SEPARATOR.match(line) or not line.strip():
        return True, section, transition
    match = LOAD_INDEX.match(line) or TABLE_ROW.match(line)
    if match:
        if transition.delay is None and match.re is LOAD_INDEX:
            transition.loads = [float(value) for value in match.group(1).split()]
        elif transition.delay is None:
            transition.slews.append(float(match.group(1)))
        return True, section, transition
    match = INPUT_SLEW.match(line)
    if match:
        transition.input_slew = transition.input_slew if transition.delay is not None else float(match.group(1))
        return True, section, transition
    match = LOAD.match(line)
    if match:
        transition.load = transition.load if transition.delay is not None else float(match.group(1))
        return True, section, transition
    match = VALUE.match(line)
    if match:
        name, value = match.group(1), float(match.group(2))
        if name == "Delay":
            transition.delay = value
        elif name == "Slew":
            transition.slew = value
        return True, section, transition
    return False, section, transition


def pair_sections(pin, edges, section, digits):
    """Every arc that report_edges lists has report_dcalc's delay, slew, input slew and load, and the same delay."""
    if section + 1 != len(edges):
        raise UvdropError(f"OpenSTA: report_dcalc to {pin} gives {section + 1} arcs where report_edges gives {len(edges)}")
    for arc_set in edges:
        for transition in arc_set.transitions.values():
            said = f"{arc_set.from_port} {transition.input_edge} to {arc_set.to_port} {transition.output_edge}"
            values = (transition.delay, transition.slew, transition.input_slew, transition.load)
            if any(value is None for value in values):
                raise UvdropError(f"OpenSTA: report_dcalc to {pin} gives no delay, slew, input slew or load for {said}")
            if abs(transition.delay - transition.edges_delay) > 0.6 * 10.0**-digits:
                raise UvdropError(
                    f"OpenSTA: report_dcalc to {pin} gives {transition.delay} ps for {said} where report_edges gives "
                    f"{transition.edges_delay} ps"
                )


def holds_state(cond, state):
    """Whether an arc's condition, as OpenSTA prints it, names exactly the side pins and holds in their state."""
    if not cond:
        return not state
    try:
        expression = Expression(cond)
    except UvdropError as error:
        raise UvdropError(f"OpenSTA prints a condition that does not parse: {error}") from None
    pins = dict(state)
    return set(expression.inputs) == set(pins) and bool(expression.evaluate(pins))


def stage_edge(report, stage, full_name, state):
    """The arc set of a stage in OpenSTA's report: the one from its input whose condition is its side state."""
    edges = report.edges.get(stage.sink)
    if edges is None:
        raise UvdropError(f"OpenSTA's output has no report_dcalc to {stage.sink}")
    found = [edge for edge in edges if edge.from_port == stage.from_pin and holds_state(edge.cond, state)]
    when = f" when {stage.arc.when}" if stage.arc is not None and stage.arc.when else ""
    if len(found) != 1:
        raise UvdropError(
            f"report_dcalc gives {len(found)} arcs from {stage.source} to {stage.sink}{when} ({full_name}), not one"
        )
    edge = found[0]
    key = (edge_name(stage.input_rises), edge_name(stage.output_rises))
    if key not in edge.transitions:
        raise UvdropError(f"report_dcalc gives no {key[0]} to {key[1]} arc from {stage.source} to {stage.sink}{when}")
    if edge.cell != full_name:
        raise UvdropError(f"report_dcalc gives cell {edge.cell} for {stage.sink}, not {full_name}")
    if edge.disabled_by:
        raise UvdropError(f"OpenSTA disables the arc from {stage.source} to {stage.sink}{when} ({edge.disabled_by})")
    return edge, edge.transitions[key]


def slew_source(report, instance, stage, used):
    """The arc into a receiver's input whose slew OpenSTA took, with report_disabled_edges' line for it."""
    sink = f"{instance.name}/{stage.arc.output}"
    edge_key = edge_name(stage.input_rises)
    for arc_set in report.edges.get(sink, []):
        for (input_edge, output_edge), transition in arc_set.transitions.items():
            if output_edge == edge_key and abs(transition.slew - used) <= 0.6 * 10.0**-DIGITS:
                listed = [
                    line for line in report.disabled
                    if line.split()[:3] == [instance.name, arc_set.from_port, arc_set.to_port]
                    and (f"when: {arc_set.cond} " in line if arc_set.cond else "when:" not in line)
                ]
                return {
                    "from": f"{instance.name}/{arc_set.from_port}",
                    "to": sink,
                    "when": arc_set.cond,
                    "input_edge": input_edge,
                    "slew": transition.slew,
                    "disabled": bool(arc_set.disabled_by),
                    "listed": listed[0] if listed else "",
                }
    raise UvdropError(f"OpenSTA's slew of {used} ps at {stage.source} matches no arc into {sink}")


# ngspice

def valid_measured(value):
    if not isinstance(value, dict) or not is_number(value.get("stop")) or not isinstance(value.get("stages"), dict):
        return False
    return all(
        isinstance(entry, dict) and all(is_number(entry.get(name)) for name in ("delay", "slew", "input_slew"))
        for entry in value["stages"].values()
    )


class NetlistSimulator(CheckSimulator):
    """One ngspice transient of the whole netlist, every port rising once and falling once."""

    def __init__(self, description, thresholds, module, instances, catalogue, run, cache):
        self.receiver_cell = catalogue.cell(RECEIVER)
        used = [self.receiver_cell] + [cell for instance in instances for cell in (instance.driver_cell, instance.cell) if cell]
        used += [instance.ramp.cell for instance in instances if instance.ramp]
        super().__init__(description, used, run, cache)
        self.thresholds = thresholds
        self.module = module
        self.instances = instances

    def times(self, tail):
        """The start of the rising ramps, of the falling ones, and the end of the run, in ps. The falling ramps
        start after the slowest rising ramp and the run ends after the slowest falling one, each with the tail."""
        rise = RAMP_START_PS
        slowest = max(instance.slew for instance in self.instances)
        fall = rise + self.thresholds.ramp(slowest, True) + tail
        return rise, fall, fall + self.thresholds.ramp(slowest, False) + tail

    def trip_points(self):
        levels = self.thresholds
        return (
            f"input {100 * levels.input_rise:g}/{100 * levels.input_fall:g}%, output {100 * levels.output_rise:g}/"
            f"{100 * levels.output_fall:g}%, slew {100 * levels.slew_lower_rise:g}-{100 * levels.slew_upper_rise:g}/"
            f"{100 * levels.slew_lower_fall:g}-{100 * levels.slew_upper_fall:g}% rise/fall"
        )

    def deck(self, found, tail):
        vdd = self.vdd
        rise, fall, stop = self.times(tail)
        high = spice.number(vdd)
        sources, instances, loads, nodesets = [], [], [], []
        entries = self.description["cells"]

        def place(name, cell, connections):
            nets = [connections.get(pin, pin) for pin in entries[cell.name]["pins"]]
            instances.append(f"x{name} {' '.join(nets)} {cell.full_name}")

        for instance in self.instances:
            cell = instance.cell
            ramp_up = rise + self.thresholds.ramp(instance.slew, True)
            ramp_down = fall + self.thresholds.ramp(instance.slew, False)
            points = f"0 0 {spice.number(rise, 'p')} 0 {spice.number(ramp_up, 'p')} {high} {spice.number(fall, 'p')} {high} {spice.number(ramp_down, 'p')} 0"
            sources.append(f"v{instance.port} {instance.port} 0 pwl({points})")
            sources += [f"v{port} {port} 0 {high if value else 0}" for port, value in instance.held_ports]
            if instance.driver_cell:
                arc = instance.driver_arc
                place(instance.driver, instance.driver_cell, {arc.related: instance.port, arc.output: instance.net(instance.related)})
            place(instance.name, cell, {pin: instance.net(pin) for pin in cell.inputs + cell.outputs})
            receiving = instance.ramp.cell if instance.ramp else self.receiver_cell
            for output in cell.outputs:
                for name, net, load, open_net, held in instance.set_receivers(output):
                    place(name, receiving, instance.receiver_pins(output, net, held))
                    place(load, self.receiver_cell, {"A": net, "Y": open_net})
                if instance.receivers:
                    continue
                place(instance.receiver(output), self.receiver_cell, {"A": instance.net(output), "Y": instance.receiver_port(output)})
                loads.append(f"c{instance.receiver_port(output)} {instance.receiver_port(output)} 0 {spice.number(RECEIVER_LOAD_FF, 'f')}")
            nodesets += [f".nodeset v({net})={high if value else 0}" for net, value in instance.start_values().items()]

        nets = list(dict.fromkeys(net for stage in found for net in (stage.input_net, stage.output_net)))
        saved = [f"v({net})" for net in nets]
        saves = save_lines(saved)
        return spice.render(
            "dcalc.sp",
            module=self.module,
            corner=self.description["corner"],
            slew=spoken_list([spice.number(slew) for slew in sorted(port_slews(self.instances))]),
            trip_points=self.trip_points(),
            models=self.description["models"],
            includes="\n".join(f".include {path}" for path in self.netlists),
            temp=spice.number(self.description["temp"]),
            options=spice.options(vdd),
            vdd=high,
            sources="\n".join(sources),
            instances="\n".join(instances),
            loads="\n".join(loads),
            nodesets="\n".join(nodesets),
            saves="\n".join(saves),
            step=spice.number(STEP_PS, "p"),
            stop=spice.number(stop, "p"),
            osdi=self.description["osdi"],
            raw=RAW,
        )

    def measure(self, found, tail):
        """Delay, slew and input slew in ps of every stage, or Unresolved when the window was too short."""
        self.along_routes(self.deck(found, tail), f"{self.module} at {self.description['corner']}")
        nets = sorted({net for stage in found for net in (stage.input_net, stage.output_net)})
        time, vectors = read_vectors(self.run.path(RAW), [f"v({net})" for net in nets])
        _, fall, _ = self.times(tail)
        halves = {True: time < fall * 1e-12, False: time >= fall * 1e-12}
        measured = {}
        for stage in found:
            kept = halves[stage.port_rises]
            measured[stage.key] = self.measure_stage(stage, time[kept], vectors[f"v({stage.input_net})"][kept],
                                                     vectors[f"v({stage.output_net})"][kept])
        return measured

    def measure_stage(self, stage, time, input_voltage, output_voltage):
        vdd, levels = self.vdd, self.thresholds
        level = levels.input_rise if stage.input_rises else levels.input_fall
        found = crossings(time, input_voltage, level * vdd)
        if len(found) != 1:
            raise Unresolved(f"{stage.input_net} crosses {level:g} VDD {len(found)} times")
        try:
            into = edge(time, input_voltage, vdd, stage.input_rises, found[0], levels)
            out = edge(time, output_voltage, vdd, stage.output_rises, found[0], levels)
        except Unresolved as unresolved:
            raise Unresolved(f"{stage.key}: {unresolved}") from None
        return {"delay": out["delay"] * 1e12, "slew": out["slew"] * 1e12, "input_slew": into["slew"] * 1e12}

    def __call__(self, found, tail):
        keys = {stage.key for stage in found}

        def measured(deck, doubled):
            try:
                return {"stop": self.times(doubled)[2], "stages": self.measure(found, doubled)}
            except Unresolved as unresolved:
                raise MeasureFailed(str(unresolved)) from None

        result = self.resolve(
            lambda doubled: self.deck(found, doubled),
            measured,
            tail,
            0.0,
            lambda value: valid_measured(value) and set(value["stages"]) == keys,
            f"{self.module} at {self.description['corner']}",
        )
        return result["stages"]


# the check

def check_library(text, path, header, description, names, catalogue):
    """The library's units and supply are those of the corner, and it holds every cell of the netlist."""
    if header.get("time_unit") != "1ps" or header.get("capacitive_load_unit") != [1.0, "ff"]:
        raise UvdropError(
            f"library {path} gives time in {header.get('time_unit')} and capacitance in {header.get('capacitive_load_unit')}, "
            "not 1ps and 1 ff"
        )
    voltage = header.get("condition_voltage")
    if not is_number(voltage) or abs(voltage - description["vdd"]) > 1e-9:
        raise UvdropError(f"library {path} is at {voltage} V, corner {description['corner']} at {description['vdd']:g} V")
    for name in names:
        full_name = catalogue.cell(name).full_name
        if not holds_cell(text, full_name):
            raise UvdropError(f"library {path} holds no cell {full_name}, which the netlist uses")
        if name not in description["cells"]:
            raise UvdropError(f"cell {name} is not in the corner description; run 'uvdrop kit' again")


def placed_cells(instances):
    """The names of the cells that the instances place, the receiver first, in order of first use."""
    used = [RECEIVER]
    for instance in instances:
        used += [cell.name for cell in (instance.driver_cell, instance.cell) if cell]
        used += [instance.ramp.cell.name] if instance.ramp else []
    return list(dict.fromkeys(used))


def kept_netlist(catalogue, netlist, corner):
    """The cells of the netlist that the catalogue omits at the corner, and the cells, second drivers and
    ramp groups that are left when each omitted cell's instances, the instances behind it and the ramp
    groups that it receives are left out."""
    omitted = [name for name in placed_cells(netlist.instances) if catalogue.omitted(name, corner)]
    kept = [] if RECEIVER in omitted else [
        instance for instance in netlist.instances
        if not {name for name in placed_cells([instance]) if name in omitted}
    ]
    if not kept:
        raise UvdropError(
            f"{catalogue.path} omits {', '.join(omitted)} at {corner}, which leaves no instance of {netlist.path} to judge"
        )
    cells = list(dict.fromkeys(instance.cell.name for instance in kept))
    drivers = {key: driver for key, driver in netlist.drivers.items() if key[0] in cells and driver not in omitted}
    groups = tuple(group for group in netlist.ramp_groups if group.cell.name not in omitted)
    return omitted, cells, drivers, groups


def omitted_arc(catalogue, cell, corner, arc):
    """Whether the catalogue leaves the arc out at the corner, by its own name or by its job's."""
    jobs = [job.name for job in cell_jobs(cell) if arc in job.arcs]
    return any(catalogue.omitted(cell.name, corner, name) for name in [arc.name, *jobs])


def measure_netlist(simulator, timed, apart=None):
    """Every stage measured in one transient of the netlist, or in one transient for each instance under test
    where that stops.

    The nine-cell netlist found no operating point at ff_770mv_0c, ff_735mv_0c and ff_700mv_0c with KLU or
    the sparse solver, with or without the nodesets, while its instances are independent circuits.
    """
    try:
        return simulator([stage for stage, _ in timed], window_tail(timed))
    except Aborted:
        if apart is None:
            raise
    measured = {}
    for name in dict.fromkeys(stage.instance for stage, _ in timed):
        group = [(stage, values) for stage, values in timed if stage.instance == name]
        measured.update(apart(name)([stage for stage, _ in group], window_tail(group)))
    return measured


def window_tail(timed):
    """The time in ps that each port edge is given to pass through its driver, instance and receivers."""
    spans = {}
    for stage, values in timed:
        key = (stage.instance, stage.port_rises)
        delay, slew = spans.get(key, (0.0, 0.0))
        spans[key] = (delay + max(values["delay"], 0.0), max(slew, values["slew"]))
    return WINDOW_FACTOR * max(delay + slew for delay, slew in spans.values()) + WINDOW_PS


def group_record(group, instances):
    """A ramp group as the result gives it, with the instances it places."""
    return {
        "name": group.name,
        "slew_ps": group.slew,
        "count": group.count,
        "cell": group.cell.name,
        "pin": group.pin,
        "arc": group.arc.name,
        "held": dict(group.arc.state),
        "instances": [instance.name for instance in instances if instance.ramp is group],
    }


def worst(rows):
    """The gated point with the largest share of the bound, as (row, quantity); the first of equal shares."""
    points = [(row, quantity) for row in rows if row["gated"] for quantity in QUANTITIES]
    if not points:
        raise UvdropError("the netlist gives no gated arc")
    return max(points, key=lambda point: point[0][point[1]]["share"])


def point(row, quantity):
    return {
        "case": row["case"],
        "from": row["from"],
        "to": row["to"],
        "edge": row["edge"],
        "quantity": quantity,
        "opensta_ps": row["opensta"][quantity],
        "ngspice_ps": row["ngspice"][quantity],
        "inside_table": row["opensta"]["inside_table"],
        **row[quantity],
    }


def netlist_cases(listed, netlist):
    """The listed cases whose cells all stand in the netlist. One pending list serves every netlist, so a case
    that names a cell the netlist never places, or a receiver set or ramp group that it does not hold, belongs
    to another netlist and is left alone."""
    cells = {cell.name: cell for instance in netlist.instances for cell in (instance.driver_cell, instance.cell) if cell}
    placed = {RECEIVER} | set(cells) | ({f"fo{netlist.receiver_set}"} if netlist.receiver_set else set())
    placed |= {name for group in netlist.ramp_groups for name in (group.cell.name, group.name)}
    kept = {}
    for key, reason in listed.items():
        parts = pending.case_parts(key)
        pins = cells[parts[1]].inputs if parts[1] in cells else []
        named = {part for part in (parts[1], parts[3], *parts[5:]) if part != "port" and part not in pins}
        if named <= placed:
            kept[key] = reason
    return kept


def is_gated(stage, instance):
    """Whether a stage is judged: every stage but a receiver behind a cell with several arcs to its output."""
    return stage.role != RECEIVING or single_arc(instance.cell, stage.arc.output)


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
    simulator=None,
    pending_list=PENDING,
):
    """report_dcalc of every arc of the netlist against one ngspice transient of it; write and return the result."""
    path = library_path(library_root, flavour, corner)
    text = files.read_text(path, "library")
    header = kit.liberty_header(text, path)
    thresholds = Thresholds.from_header(header, f"library {path}")
    read = read_netlist(netlist, catalogue)
    module = read.module
    confirm_drivers(catalogue, read)
    description = kit.corner_description(flavour, corner, kit_root)
    omitted_cells, kept_cells, kept_drivers, kept_groups = kept_netlist(catalogue, read, corner)
    instances = plan(catalogue, kept_cells, kept_drivers, read.receiver_set, kept_groups)
    check_library(text, path, header, description, placed_cells(instances), catalogue)

    by_name = {instance.name: instance for instance in instances}
    found = stages(catalogue, instances)
    keys = case_keys(corner, found, stages(catalogue, read.instances))
    omitted = [stage.key for stage in found if stage.arc is not None
               and omitted_arc(catalogue, by_name[stage.instance].cell, corner, stage.arc)]
    judged = {keys[stage.key] for stage in found if stage.key not in omitted and is_gated(stage, by_name[stage.instance])}
    listed = netlist_cases(pending.listed_cases(pending_list, CASE_PREFIX, corner), read)
    for key in listed:
        if key not in judged:
            raise UvdropError(f"{pending_list} lists {key}, which names no judged arc of {netlist}")

    run = spice.Run(f"{flavour}-{corner}-dcalc", run_root)
    timed_netlist, timed_text = Path(netlist), None
    if omitted_cells:
        command = (f"uvdrop check dcalc --flavour {flavour} --corner {corner} --library-root {shlex.quote(str(library_root))} "
                   f"--netlist {shlex.quote(str(netlist))}")
        timed_text = netlist_text(catalogue, kept_cells, module, command, kept_drivers, read.receiver_set, kept_groups)
        timed_netlist = run.folder / f"{module}.v"
        files.write_atomic(timed_netlist, timed_text)
    output = run_sta(sta_settings(path, timed_netlist, module, instances), run.folder / "sta")
    report = parse_sta(without_carry_warnings(output, path, text))
    timed = []
    for stage in found:
        if stage.key in omitted:
            continue
        state = stage.arc.state if stage.role == UNDER_TEST else ()
        _, transition = stage_edge(report, stage, stage.cell.full_name, state)
        values = {
            "delay": transition.delay,
            "slew": transition.slew,
            "input_slew": transition.input_slew,
            "load": transition.load,
            "inside_table": transition.inside,
        }
        timed.append((stage, values))

    apart = None
    if simulator is None:
        cache = spice.Cache(cache_root, measurer=__name__)
        simulator = NetlistSimulator(description, thresholds, module, instances, catalogue, run, cache)

        def apart(name):
            return NetlistSimulator(description, thresholds, module, [by_name[name]], catalogue, run, cache)

    measured = measure_netlist(simulator, timed, apart)

    enabled = {
        (stage.instance, stage.to_pin, stage.port_rises): values["slew"] for stage, values in timed if stage.role == UNDER_TEST
    }
    rows = []
    for stage, values in timed:
        fresh = measured.get(stage.key)
        if fresh is None:
            raise UvdropError(f"the ngspice run measured no {stage.key}")
        gated = is_gated(stage, by_name[stage.instance])
        row = {
            "instance": stage.instance,
            "role": stage.role,
            "cell": stage.cell.name,
            "arc": stage.case[1],
            "case": keys[stage.key],
            "from": stage.source,
            "to": stage.sink,
            "when": stage.arc.when if stage.role == UNDER_TEST else "",
            "input_edge": edge_name(stage.input_rises),
            "edge": edge_name(stage.output_rises),
            "gated": gated,
            "listed": keys[stage.key] in listed,
            "opensta": values,
            "ngspice": fresh,
            **{quantity: judge(values[quantity], fresh[quantity]) for quantity in QUANTITIES},
        }
        row["share"] = max(row[quantity]["share"] for quantity in QUANTITIES)
        if not gated:
            used = report.slews.get(stage.source, {}).get(edge_name(stage.input_rises))
            if used is None:
                raise UvdropError(f"OpenSTA's output has no report_slews of {stage.source}")
            row["slew_used"] = {
                "opensta": used,
                "enabled_arc": enabled[(stage.instance, stage.arc.output, stage.port_rises)],
                "ngspice": fresh["input_slew"],
                "source": slew_source(report, by_name[stage.instance], stage, used),
            }
        rows.append(row)

    top, quantity = worst(rows)
    missed = [point(row, name) for row in rows if row["gated"] for name in QUANTITIES if row[name]["share"] > 1]
    misses = [miss for miss in missed if miss["case"] not in listed]
    listed_misses = [{**miss, "reason": listed[miss["case"]]} for miss in missed if miss["case"] in listed]
    stale = sorted(set(listed) - {miss["case"] for miss in listed_misses})
    out = Path(out_root) / f"{corner}.json"
    data = {
        "check": "dcalc",
        "corner": corner,
        "flavour": flavour,
        "library": str(path),
        "netlist": str(netlist),
        "module": module,
        "omitted_cells": omitted_cells,
        "timed_netlist": str(out.with_suffix(".v") if omitted_cells else netlist),
        "delay_calculator": "OpenSTA's default (dmp_ceff_elmore)",
        "bound": {"pct": BOUND_PCT, "ps": BOUND_PS},
        "input_slew_ps": {port: slew for slew, ports in port_slews(instances).items() for port in ports},
        "receiver_load_ff": RECEIVER_LOAD_FF,
        "receiver_set": read.receiver_set,
        "ramp_groups": [group_record(group, instances) for group in kept_groups],
        "step_ps": STEP_PS,
        "arcs": rows,
        "gated": sum(row["gated"] for row in rows),
        "reported": sum(not row["gated"] for row in rows),
        "omitted": omitted,
        "worst": point(top, quantity),
        "misses": misses,
        "pending": str(pending_list),
        "listed_misses": listed_misses,
        "listed_rows_missing_no_more": stale,
        "passed": not misses and not stale,
        "ngspice_runs": getattr(simulator, "runs", 0),
        "cached_runs": getattr(simulator, "cached", 0),
    }
    if timed_text is None:
        out.with_suffix(".v").unlink(missing_ok=True)
    else:
        files.write_atomic(out.with_suffix(".v"), timed_text)
    files.write_json(out, data)
    files.write_atomic(out.with_suffix(".md"), "\n".join(corner_report(data)) + "\n")
    run.clean()
    return out, data


# reports

def signed(value, digits=2):
    return f"{value:+.{digits}f}"


def taken_from(source):
    said = f"{source['from']} to {source['to']}" + (f" when {source['when']}" if source["when"] else "")
    return said + (" (disabled)" if source["disabled"] else "")


def failures(data):
    """The misses of a corner's result for the command's last line, with the listed rows that miss no more."""
    stale = pending.missing_no_more(data)
    return f"{len(data['misses'])}" + (f" ({stale})" if stale else "")


def describe(out, data):
    worst_point = data["worst"]
    verdict = "pass" if data["passed"] else f"{len(data['misses'])} MISS"
    stale = pending.missing_no_more(data)
    return (
        f"report_dcalc of {data['module']} at {data['corner']}: {verdict}, {data['gated']} gated arcs, "
        f"{len(data['listed_misses'])} listed misses, {data['reported']} reported, worst {worst_point['share']:.2f} of the "
        f"bound ({worst_point['quantity']} of {worst_point['from']} to {worst_point['to']} {worst_point['edge']}: "
        f"{worst_point['opensta_ps']:.3f} ps against {worst_point['ngspice_ps']:.3f} ps)" + (f"; {stale}" if stale else "")
        + f"; {out}"
    )


def error_words(miss):
    return f"{signed(miss['error_ps'])} ps ({signed(miss['error_pct'], 1)}%)"


def spoken_list(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def cells_left_out(data):
    """The sentence that names the cells the catalogue omits at a corner's result, or "" where it omits none."""
    omitted = data.get("omitted_cells", [])
    if not omitted:
        return ""
    return (
        f"The catalogue omits {spoken_list(omitted)} at {data['corner']}, so each instance of {data['netlist']} with "
        f"{'it' if len(omitted) == 1 else 'one of them'} under test or as its driver is left out with its driver and "
        f"receivers, and {data['timed_netlist']} holds the instances that are left."
    )


def receiver_sets(data):
    """The sentence that describes a result's set instances, or "" where the netlist holds none."""
    size = data.get("receiver_set")
    if not size:
        return ""
    return (
        f"Each instance behind INVx1 is placed again with each output driving {size} INVx1 receivers, each loaded by "
        "one more INVx1 whose output is open. Those receivers are loads and are not judged, and the cases of the "
        f"set instances' arcs under test take fo{size} as their sixth part."
    )


def group_ports(data):
    return {f"{name}_in" for group in data.get("ramp_groups", []) for name in group["instances"]}


def port_transitions(data):
    """The words on the input ports' transitions of a result."""
    slews = data["input_slew_ps"]
    if len(set(slews.values())) == 1:
        return f"Every input port had a {next(iter(slews.values())):g} ps transition"
    grouped = group_ports(data)
    driven = sorted({slew for port, slew in slews.items() if port not in grouped})
    said = spoken_list([f"{slew:g}" for slew in driven])
    return f"Every port into a driver had a {said} ps transition, every port of a ramp group its group's slew"


def held_words(held):
    return ", ".join(f"{pin} {'high' if value else 'low'}" for pin, value in held.items())


def receivers_words(group):
    plural = "s" if group["count"] > 1 else ""
    held = f" with {held_words(group['held'])}" if group["held"] else ""
    return f"{group['count']} {group['cell']} receiver{plural} on {group['pin']}{held}"


def ramp_groups_words(data):
    """The sentences that describe a result's ramp groups, or "" where the netlist holds none."""
    groups = data.get("ramp_groups", [])
    if not groups:
        return ""
    named = spoken_list([f"{group['name']} ({group['slew_ps']} ps, {receivers_words(group)})" for group in groups])
    return (
        f"The ramp groups {named} each place every instance behind INVx1 again without its driver, its switching "
        "input driven straight from its port by a ramp of the group's slew between the slew trip points. Each output "
        "drives the group's receivers, whose other inputs are held by ports of their own, and each receiver is loaded "
        "by one more INVx1 whose output is open. The receivers are loads and are not judged, and the cases of the "
        "groups' arcs under test take the group's name as their sixth part."
    )


def ramp_groups_table(data):
    lines = [
        "| Group | Port slew (ps) | Receivers on each output | Instances |",
        "| --- | --- | --- | --- |",
    ]
    for group in data.get("ramp_groups", []):
        names = group["instances"]
        placed = names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"
        lines.append(f"| {group['name']} | {group['slew_ps']} | {receivers_words(group)} | {placed} |")
    return lines


def corner_report(data):
    worst_point = data["worst"]
    lines = [
        f"# report_dcalc against ngspice, {data['module']} at {data['corner']}",
        "",
        f"OpenSTA read {data['library']} and timed {data['timed_netlist']} with its default delay calculator. "
        f"{port_transitions(data)} and every receiver's output port a {data['receiver_load_ff']:g} fF "
        "load. One ngspice transient of the same netlist, each port rising once and falling once, measured the same "
        f"arcs at the library's trip points with a largest step of {data['step_ps']:g} ps. An arc holds when its delay "
        f"and slew lie within {data['bound']['pct']:g}% or {data['bound']['ps']:g} ps of ngspice, whichever is larger.",
        *(["", receiver_sets(data)] if receiver_sets(data) else []),
        *(["", ramp_groups_words(data), "", *ramp_groups_table(data)] if ramp_groups_words(data) else []),
        *(["", cells_left_out(data)] if cells_left_out(data) else []),
        "",
        f"Result: {'pass' if data['passed'] else 'MISS'}, {data['gated']} gated arcs, {len(data['misses'])} misses, "
        f"{len(data['listed_misses'])} listed misses, worst share {worst_point['share']:.2f} ({worst_point['quantity']} "
        f"of {worst_point['from']} to {worst_point['to']}, {worst_point['edge']}).",
        "",
        "## Gated arcs",
        "",
        "An arc whose input slew or load lies outside its table's index, where OpenSTA extrapolates, is marked in the "
        "last column.",
        "",
        "| Arc | Cell | When | Edge | Delay OpenSTA (ps) | Delay ngspice (ps) | Error (ps) | Share | Slew OpenSTA (ps) | Slew ngspice (ps) | Error (ps) | Share | Outside the table |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in data["arcs"]:
        if row["gated"]:
            lines.append(
                f"| {row['from']} to {row['to']} | {row['cell']} | {row['when'] or '-'} | {row['edge']} | "
                f"{row['opensta']['delay']:.2f} | {row['ngspice']['delay']:.2f} | {signed(row['delay']['error_ps'])} | "
                f"{row['delay']['share']:.2f} | {row['opensta']['slew']:.2f} | {row['ngspice']['slew']:.2f} | "
                f"{signed(row['slew']['error_ps'])} | {row['slew']['share']:.2f} | "
                f"{'-' if row['opensta']['inside_table'] else 'yes'} |"
            )
    if data["listed_misses"] or data["listed_rows_missing_no_more"]:
        lines += ["", "## Listed misses", ""]
    if data["listed_misses"]:
        lines += [
            f"These cases miss and are listed by name in {data['pending']}, so they do not fail the check.",
            "",
            "| Case | Arc | Edge | Quantity | OpenSTA (ps) | ngspice (ps) | Error | Share |",
            "| --- | --- | --- | --- | --- | --- | --- | --- |",
        ]
        for miss in data["listed_misses"]:
            lines.append(
                f"| {miss['case']} | {miss['from']} to {miss['to']} | {miss['edge']} | {miss['quantity']} | "
                f"{miss['opensta_ps']:.2f} | {miss['ngspice_ps']:.2f} | {error_words(miss)} | {miss['share']:.2f} |"
            )
    if data["listed_rows_missing_no_more"]:
        if data["listed_misses"]:
            lines.append("")
        lines.append(f"{pending.missing_no_more(data)}.")
    reported = [row for row in data["arcs"] if not row["gated"]]
    if reported:
        lines += [
            "",
            "## Receivers behind cells with several arcs",
            "",
            "OpenSTA takes the slew at such an output from every arc into it, those that case analysis disables "
            "included, so these receivers are reported and not gated.",
            "",
            "| Receiver | Edge | Slew used (ps) | Taken from | Enabled arc's slew (ps) | ngspice slew (ps) | Delay OpenSTA (ps) | Delay ngspice (ps) | Error |",
            "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
        ]
        for row in reported:
            used = row["slew_used"]
            lines.append(
                f"| {row['from']} | {row['input_edge']} in | {used['opensta']:.2f} | {taken_from(used['source'])} | {used['enabled_arc']:.2f} | "
                f"{used['ngspice']:.2f} | {row['opensta']['delay']:.2f} | {row['ngspice']['delay']:.2f} | "
                f"{signed(row['delay']['error_ps'])} ps ({signed(row['delay']['error_pct'], 1)}%) |"
            )
    if data["omitted"]:
        lines += ["", f"Left out by the catalogue's omissions: {', '.join(data['omitted'])}."]
    return lines


def section(results, command, heading="report_dcalc against ngspice"):
    """A report section over the results of several corners, as (corner, data) pairs in corner order."""
    lines = section_head(command, heading) + [
        "`uvdrop check dcalc` times a netlist with OpenSTA on the written library and compares report_dcalc's delay and",
        "slew of every arc with one ngspice transient of the same netlist. Each cell under test is driven by an INVx1",
        "from a port, and again by the smallest single-arc driver with a quarter of the receiving pin's capacitance",
        "where that is not INVx1. It loads an INVx1 receiver, with its side inputs held by set_case_analysis. An arc",
        f"holds when it lies within {BOUND_PCT:g}% or {BOUND_PS:g} ps of ngspice, whichever is larger, and the share is",
        "the error over that bound. A miss of a case listed by name in the pending list is a listed miss and does not",
        "fail the check. A receiver behind a cell with several arcs to its output is reported and not gated, because",
        "OpenSTA takes the slew there from arcs that case analysis disables.",
        *[line for words in dict.fromkeys(receiver_sets(data) for _, data in results) if words for line in ("", words)],
        *[line for words in dict.fromkeys(ramp_groups_words(data) for _, data in results) if words for line in ("", words)],
        "",
        "| Corner | Netlist | Gated arcs | Misses | Listed misses | Worst share | Worst point | Receivers reported | Largest receiver delay error |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for corner, data in results:
        top = data["worst"]
        reported = [row for row in data["arcs"] if not row["gated"]]
        largest = "-"
        if reported:
            row = max(reported, key=lambda row: abs(row["delay"]["error_ps"]))
            used = row["slew_used"]
            largest = (
                f"{row['from']} {row['input_edge']}: {signed(row['delay']['error_ps'])} ps "
                f"({signed(row['delay']['error_pct'], 1)}%) at a slew of {used['opensta']:.2f} ps from "
                f"{taken_from(used['source'])}, where the enabled arc gives {used['enabled_arc']:.2f} ps"
            )
        lines.append(
            f"| {corner} | {data['module']} | {data['gated']} | {len(data['misses'])} | {len(data['listed_misses'])} | "
            f"{top['share']:.2f} | {top['quantity']} of {top['from']} to {top['to']} {top['edge']}, {top['opensta_ps']:.2f} "
            f"ps against {top['ngspice_ps']:.2f} ps | {data['reported']} | {largest} |"
        )
    listed = [miss for _, data in results for miss in data["listed_misses"]]
    if listed:
        lines += [
            "",
            "Listed misses:",
            "",
            "| Case | Arc | Edge | Quantity | Error | Share |",
            "| --- | --- | --- | --- | --- | --- |",
        ]
        lines += [
            f"| {miss['case']} | {miss['from']} to {miss['to']} | {miss['edge']} | {miss['quantity']} | {error_words(miss)} | "
            f"{miss['share']:.2f} |"
            for miss in listed
        ]
    stale = [pending.missing_no_more(data) for _, data in results if pending.missing_no_more(data)]
    if stale:
        lines += [""] + [f"{words}." for words in stale]
    left_out = [cells_left_out(data) for _, data in results if cells_left_out(data)]
    if left_out:
        lines += [""] + left_out
    return lines
