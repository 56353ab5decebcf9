import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import UvdropError
from ..files import read_text
from .setup import STAGES, header_models

CHAIN_NODES = ("in", "n1", "n2", "n3", "out")
SUPPLY = "vddn"
GROUND = "vssn"
CLEAN_GROUND = "0"
RAILS = (SUPPLY, GROUND, CLEAN_GROUND)
CELL_PORTS = ("VSS", "VDD", "A", "Y")
TERMINALS = ("drain", "gate", "source", "bulk")
POLARITIES = {1: "n", -1: "p"}

SCALES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
MODEL = re.compile(r"^\.model\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
MODEL_TYPE = re.compile(r"(?:^|\s)type\s*=\s*([-+]?\d+)(?=\s|$)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s\$.*$")


@dataclass(frozen=True)
class Device:
    """One transistor of a stage with its terminals as flat node names, in the order of TERMINALS."""

    name: str
    model: str
    polarity: str
    terminals: tuple
    parameters: dict


@dataclass(frozen=True)
class Stage:
    """One stage of the chain, flattened: its RC network and transistors on flat node names.

    index runs from 1 at the chain input, so that stage i is instance xi of the chain deck.
    Resistors and capacitors are (node, node, ohms) and (node, node, farads).
    """

    index: int
    cell: str
    full_name: str
    ports: dict
    internal: tuple
    resistors: tuple
    capacitors: tuple
    devices: tuple


def value(text, where):
    """A SPICE number with its scale suffix, such as 0.00931856f."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise UvdropError(f"{where}: '{text}' is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(lines, where):
    """Join continuation lines and drop comments, which start a line with * or follow a blank with $."""
    joined = []
    for line in lines:
        text = INLINE_COMMENT.sub("", line).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise UvdropError(f"{where}: continuation line before any statement: {line.strip()!r}")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def model_polarities(header):
    """The polarity of every model card that the header defines or includes, "n" or "p" by its type parameter.

    The type parameter is what BSIM-CMG switches on, so it is read from the card rather than guessed from
    the model's name.
    """
    sources = [("the corner header", header.splitlines())]
    for path in header_models(header):
        sources.append((path, read_text(path, "model card file").splitlines()))
    polarities = {}
    for where, lines in sources:
        for statement in statements(lines, where):
            match = MODEL.match(statement)
            if not match:
                continue
            name = match.group(1).lower()
            kind = MODEL_TYPE.search(match.group(3))
            if kind is None:
                continue
            number = int(kind.group(1))
            if number not in POLARITIES:
                raise UvdropError(f"{where}: model {name} has type = {number}, which is neither 1 (nMOS) nor -1 (pMOS)")
            polarities[name] = POLARITIES[number]
    return polarities


def stage_ports(index):
    """The chain nodes on the cell ports of stage index (1 to 4)."""
    return {"VSS": GROUND, "VDD": SUPPLY, "A": CHAIN_NODES[index - 1], "Y": CHAIN_NODES[index]}


class _Flattener:
    def __init__(self, blocks, path, polarities):
        self.path = path
        self.blocks = {name.lower(): statements(lines, f"{path}, subcircuit {name}") for name, lines in blocks.items()}
        self.polarities = polarities
        self.resistors = []
        self.capacitors = []
        self.devices = []
        self.nodes = {}

    def ports(self, name):
        fields = self.blocks[name][0].split()
        if any("=" in field for field in fields):
            raise UvdropError(f"{self.path}: subcircuit {fields[1]} takes parameters, which a stage netlist does not use")
        return [field.lower() for field in fields[2:]]

    def node(self, local, prefix, bindings):
        local = local.lower()
        if local == CLEAN_GROUND or local == "gnd":
            flat = CLEAN_GROUND
        elif local in bindings:
            flat = bindings[local]
        else:
            flat = f"{prefix}{local}"
        self.nodes.setdefault(flat, None)
        return flat

    def expand(self, name, prefix, bindings, depth=0):
        where = f"{self.path}, subcircuit {name}"
        if depth > 8:
            raise UvdropError(f"{where}: subcircuits nest deeper than 8 levels")
        for statement in self.blocks[name][1:-1]:
            fields = statement.split()
            element = fields[0].lower()
            letter = element[0]
            if letter == "r" or letter == "c":
                if len(fields) != 4:
                    raise UvdropError(f"{where}: cannot read element line {statement!r}")
                first, second = (self.node(node, prefix, bindings) for node in fields[1:3])
                amount = value(fields[3], f"{where}, {fields[0]}")
                (self.resistors if letter == "r" else self.capacitors).append((first, second, amount))
            elif letter == "n":
                self.devices.append(self.device(fields, prefix, bindings, where))
            elif letter == "x":
                self.instance(fields, prefix, bindings, where, depth)
            else:
                raise UvdropError(f"{where}: cannot read element line {statement!r}")

    def device(self, fields, prefix, bindings, where):
        if len(fields) < 6 or "=" in "".join(fields[1:6]):
            raise UvdropError(f"{where}: device line {' '.join(fields)!r} does not give four terminals and a model")
        model = fields[5].lower()
        if model not in self.polarities:
            raise UvdropError(f"{where}: device {fields[0]} uses model {model}, which no model card of the header defines with a type")
        parameters = {}
        for field in fields[6:]:
            key, equals, text = field.partition("=")
            if not equals or not key or not text:
                raise UvdropError(f"{where}: device {fields[0]} has parameter '{field}', not name=value")
            parameters[key.lower()] = value(text, f"{where}, {fields[0]} {key}")
        terminals = tuple(self.node(node, prefix, bindings) for node in fields[1:5])
        return Device(f"{prefix}{fields[0].lower()}", model, self.polarities[model], terminals, parameters)

    def instance(self, fields, prefix, bindings, where, depth):
        if len(fields) < 2 or any("=" in field for field in fields):
            raise UvdropError(f"{where}: cannot read instance line {' '.join(fields)!r}")
        name = fields[-1].lower()
        if name not in self.blocks:
            raise UvdropError(f"{where}: instance {fields[0]} calls subcircuit {fields[-1]}, which {self.path} does not define")
        ports = self.ports(name)
        given = fields[1:-1]
        if len(given) != len(ports):
            raise UvdropError(f"{where}: instance {fields[0]} connects {len(given)} nodes to {fields[-1]}, which has {len(ports)} ports")
        inner = {port: self.node(node, prefix, bindings) for port, node in zip(ports, given)}
        self.expand(name, f"{prefix}{fields[0].lower()}.", inner, depth + 1)


def read_stage(path, index, full_name, polarities, cell=None):
    """Stage index (1 to 4) of the chain from its cell's extracted netlist, flattened as instance x<index>."""
    if not 1 <= index < len(CHAIN_NODES):
        raise UvdropError(f"the chain has no stage {index}; it has stages 1 to {len(CHAIN_NODES) - 1}")
    blocks = kit.subcircuits(read_text(path, "stage netlist"))
    flattener = _Flattener(blocks, path, polarities)
    if full_name.lower() not in flattener.blocks:
        raise UvdropError(f"{path} defines no subcircuit {full_name}")
    ports = flattener.ports(full_name.lower())
    if [port.upper() for port in ports] != list(CELL_PORTS):
        raise UvdropError(f"{full_name} in {path} has ports {' '.join(ports)}; the chain connects {' '.join(CELL_PORTS)}")

    chain_ports = stage_ports(index)
    bindings = {port.lower(): chain_ports[port] for port in CELL_PORTS}
    flattener.expand(full_name.lower(), f"x{index}.", bindings)
    if not flattener.devices:
        raise UvdropError(f"{full_name} in {path} holds no transistor")

    outside = {*CHAIN_NODES, *RAILS}
    return Stage(
        index=index,
        cell=cell or full_name,
        full_name=full_name,
        ports=chain_ports,
        internal=tuple(node for node in flattener.nodes if node not in outside),
        resistors=tuple(flattener.resistors),
        capacitors=tuple(flattener.capacitors),
        devices=tuple(flattener.devices),
    )


def read_chain(setup):
    """Every stage of the chain of a corner's setup, in order from the input."""
    polarities = model_polarities(setup.header)
    return tuple(
        read_stage(Path(path), position + 1, full_name, polarities, cell)
        for position, (path, full_name, cell) in enumerate(zip(setup.netlists, setup.full_names, STAGES, strict=True))
    )
