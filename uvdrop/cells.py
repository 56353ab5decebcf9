import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .corners import CORNERS
from .errors import UvdropError
from .function import Expression

SUPPLY_PINS = ("VDD", "VSS")


@dataclass
class Cell:
    name: str
    full_name: str
    kit_liberty: str
    pins: list
    area: float
    functions: dict = field(default_factory=dict)
    stages: dict = field(default_factory=dict)

    def stage_outputs(self, output):
        """The other outputs that output's stage reads, in pin order."""
        stage = self.stages.get(output)
        return [pin for pin in self.outputs if stage is not None and pin != output and pin in stage.inputs]

    @property
    def outputs(self):
        return [pin for pin in self.pins if pin in self.functions]

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin not in SUPPLY_PINS and pin not in self.functions]

    def output_values(self, inputs):
        """Each output's value. Where inputs also holds an output that another output's stage reads, as a
        source on FAx1's CON does, that output follows its stage."""
        values = {}
        for pin, expression in self.functions.items():
            held = [name for name in self.stage_outputs(pin) if name in inputs]
            values[pin] = self.stages[pin].evaluate(inputs) if held else expression.evaluate(inputs)
        return values


@dataclass(frozen=True)
class Omission:
    cell: str
    corner: str
    arc: str
    error: str
    run: str

    def covers(self, cell, corner, arc="*"):
        return (
            self.cell in ("*", cell)
            and self.corner in ("*", corner)
            and (self.arc == "*" or self.arc == arc)
        )


class Catalogue:
    def __init__(self, path="cells.toml"):
        self.path = Path(path)
        try:
            data = tomllib.loads(self.path.read_text())
        except FileNotFoundError:
            raise UvdropError(f"cell catalogue {self.path} not found") from None
        except tomllib.TOMLDecodeError as error:
            raise UvdropError(f"cell catalogue {self.path}: {error}") from None
        self.suffix = data.get("suffix", "")
        self.cells = {}
        for name, entry in data.get("cells", {}).items():
            self.cells[name] = self._cell(name, entry)
        self.omissions = [self._omission(key, entry) for key, entry in data.get("omit", {}).items()]

    def _cell(self, name, entry):
        try:
            functions = {pin: Expression(text) for pin, text in entry["functions"].items()}
            stages = {pin: Expression(text) for pin, text in entry.get("stages", {}).items()}
            cell = Cell(
                name=name,
                full_name=name + self.suffix,
                kit_liberty=entry["kit_liberty"],
                pins=list(entry["pins"]),
                area=float(entry["area"]),
                functions=functions,
                stages=stages,
            )
        except KeyError as missing:
            raise UvdropError(f"{self.path}: cell {name} has no {missing}") from None
        except UvdropError as error:
            raise UvdropError(f"{self.path}: cell {name}: {error}") from None
        known = set(cell.pins)
        for pin, expression in functions.items():
            unknown = [name for name in expression.inputs if name not in known]
            if pin not in known or unknown:
                raise UvdropError(f"{self.path}: cell {name}: function of {pin} names pins not on the cell")
        for pin, stage in stages.items():
            self._check_stage(cell, pin, stage)
        return cell

    def _check_stage(self, cell, pin, stage):
        """A stage reads inputs and other outputs, and with those outputs at their values gives pin's function."""
        where = f"{self.path}: cell {cell.name}: stage of {pin}"
        if pin not in cell.functions:
            raise UvdropError(f"{where}: {pin} is not an output")
        unknown = [name for name in stage.inputs if name not in cell.inputs and name not in cell.outputs]
        if unknown or pin in stage.inputs:
            raise UvdropError(f"{where} names pins that are not other pins of the cell")
        for values in itertools.product((0, 1), repeat=len(cell.inputs)):
            assignment = dict(zip(cell.inputs, values))
            outputs = cell.output_values(assignment)
            if stage.evaluate({**assignment, **outputs}) != outputs[pin]:
                state = " ".join(f"{name}={value}" for name, value in assignment.items())
                raise UvdropError(f"{where} differs from its function at {state}")

    def _omission(self, key, entry):
        parts = key.split("/")
        if len(parts) not in (2, 3) or not isinstance(entry, dict):
            raise UvdropError(f"{self.path}: omit key '{key}' is not CELL/CORNER or CELL/CORNER/ARC")
        cell, corner = parts[0], parts[1]
        arc = parts[2] if len(parts) == 3 else "*"
        if cell != "*" and cell not in self.cells:
            raise UvdropError(f"{self.path}: omit names unknown cell '{cell}'")
        if corner != "*" and corner not in CORNERS:
            raise UvdropError(f"{self.path}: omit names unknown corner '{corner}'")
        for required in ("error", "run"):
            if not str(entry.get(required, "")).strip():
                raise UvdropError(f"{self.path}: omit '{key}' has no {required}")
        return Omission(cell, corner, arc, entry["error"], entry["run"])

    def cell(self, name):
        base = name[: -len(self.suffix)] if self.suffix and name.endswith(self.suffix) else name
        try:
            return self.cells[base]
        except KeyError:
            raise UvdropError(f"unknown cell '{name}' (not in {self.path})") from None

    def omitted(self, cell, corner, arc="*"):
        return any(omission.covers(cell, corner, arc) for omission in self.omissions)

    def written_cells(self, corner):
        return [cell for name, cell in self.cells.items() if not self.omitted(name, corner)]
