import itertools
from dataclasses import dataclass

from .errors import UvdropError

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


@dataclass(frozen=True)
class Arc:
    """One simulated arc: a related input switching under one side state."""

    cell: str
    related: str
    output: str
    state: tuple
    sense: str

    @property
    def name(self):
        label = f"{self.related}-{self.output}"
        if self.state:
            label += "-" + "_".join(pin if value else "n" + pin for pin, value in self.state)
        return label

    @property
    def when(self):
        return " * ".join(pin if value else "!" + pin for pin, value in self.state)

    @property
    def sdf_cond(self):
        return " & ".join(pin if value else "~" + pin for pin, value in self.state)

    def inputs(self, related_value):
        values = dict(self.state)
        values[self.related] = related_value
        return values

    def output_rises(self, input_rises):
        return input_rises == (self.sense == POSITIVE)


@dataclass(frozen=True)
class TimingGroup:
    """A Liberty timing group built from one arc, or the worst over several."""

    related: str
    output: str
    sense: str
    arcs: tuple
    conditional: bool

    @property
    def when(self):
        return self.arcs[0].when if self.conditional else ""

    @property
    def sdf_cond(self):
        return self.arcs[0].sdf_cond if self.conditional else ""

    @property
    def single_state(self):
        return len(self.arcs) == 1


def side_states(cell, related, output):
    """Every assignment of the other inputs under which output depends on related."""
    function = cell.functions[output]
    others = [pin for pin in cell.inputs if pin != related]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        assignment = dict(zip(others, values))
        low = function.evaluate({**assignment, related: 0})
        high = function.evaluate({**assignment, related: 1})
        if low != high:
            sense = POSITIVE if high else NEGATIVE
            states.append((tuple(zip(others, values)), sense))
    return states


def cell_arcs(cell):
    arcs = []
    for output in cell.outputs:
        for related in cell.inputs:
            for state, sense in side_states(cell, related, output):
                arcs.append(Arc(cell.name, related, output, state, sense))
    return arcs


def timing_groups(cell, arcs=None):
    arcs = cell_arcs(cell) if arcs is None else arcs
    groups = []
    for output in cell.outputs:
        for related in cell.inputs:
            pair = [arc for arc in arcs if arc.output == output and arc.related == related]
            if not pair:
                continue
            if len(pair) == 1 and not pair[0].state:
                groups.append(TimingGroup(related, output, pair[0].sense, tuple(pair), False))
                continue
            for arc in pair:
                groups.append(TimingGroup(related, output, arc.sense, (arc,), True))
            senses = {arc.sense for arc in pair}
            if len(senses) == 1:
                groups.append(TimingGroup(related, output, senses.pop(), tuple(pair), False))
    return groups


def find_arc(cell, name):
    for arc in cell_arcs(cell):
        if arc.name == name:
            return arc
    known = ", ".join(arc.name for arc in cell_arcs(cell))
    raise UvdropError(f"cell {cell.name} has no arc '{name}' (arcs: {known})")
