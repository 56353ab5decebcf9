import itertools
from dataclasses import dataclass

from .errors import UvdropError

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
EDGE_WAVEFORMS = {"rise": "ecsm_rise", "fall": "ecsm_fall"}
# by the edge of the related input, not of the output
RECEIVER_TABLES = {
    "rise": ("receiver_capacitance1_rise", "receiver_capacitance2_rise"),
    "fall": ("receiver_capacitance1_fall", "receiver_capacitance2_fall"),
}


@dataclass(frozen=True)
class Arc:
    """One simulated arc: a related input switching under one side state."""

    cell: str
    related: str
    output: str
    state: tuple
    sense: str
    input_edges: tuple = (True, False)
    # an arc from another output, driven by a source in place of its stage, has no receiver model
    receiving: bool = True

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

    @property
    def output_edges(self):
        """'rise' and 'fall' in the order of input_edges, for the output edges this arc has."""
        return tuple("rise" if self.output_rises(input_rises) else "fall" for input_rises in self.input_edges)

    @property
    def tables(self):
        return tuple(table for edge in ("rise", "fall") if edge in self.output_edges for table in EDGE_TABLES[edge])

    @property
    def receiver_tables(self):
        if not self.receiving:
            return ()
        edges = ["rise" if input_rises else "fall" for input_rises in self.input_edges]
        return tuple(table for edge in ("rise", "fall") if edge in edges for table in RECEIVER_TABLES[edge])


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

    @property
    def output_edges(self):
        return tuple(edge for edge in ("rise", "fall") if any(edge in arc.output_edges for arc in self.arcs))

    @property
    def timing_type(self):
        edges = self.output_edges
        return "combinational" if len(edges) == 2 else f"combinational_{edges[0]}"


@dataclass(frozen=True)
class Job:
    """One characterisation job: a single arc, or every side state of a unate pair on one shared grid."""

    cell: str
    name: str
    arcs: tuple

    @property
    def joint(self):
        return len(self.arcs) > 1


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


def stage_states(cell, related, output):
    """The input states under which output's stage follows related, another output that it reads.

    The related output is driven from the other value to its own value in that state, which gives one
    input edge per state. That is the edge it takes after an input edge that switches it, with the
    inputs already at the state, so that a path timed through it sees the stage as it is then.
    """
    stage = cell.stages[output]
    states = []
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        assignment = dict(zip(cell.inputs, values))
        natural = cell.functions[related].evaluate(assignment)
        low = stage.evaluate({**assignment, related: 0})
        high = stage.evaluate({**assignment, related: 1})
        if low != high:
            sense = POSITIVE if high else NEGATIVE
            states.append((tuple(zip(cell.inputs, values)), sense, (bool(natural),)))
    return states


def cell_arcs(cell):
    arcs = []
    for output in cell.outputs:
        for related in cell.inputs:
            for state, sense in side_states(cell, related, output):
                arcs.append(Arc(cell.name, related, output, state, sense))
        for related in cell.stage_outputs(output):
            for state, sense, input_edges in stage_states(cell, related, output):
                arcs.append(Arc(cell.name, related, output, state, sense, input_edges, receiving=False))
    return arcs


def timed_through(cell, arc):
    """The other output through which an input's arc to a stage output is timed, or None.

    It is an output that the stage reads and that switches with the arc's input under the arc's state, so
    the output follows the input only after it.
    """
    if arc.related not in cell.inputs:
        return None
    for other in cell.stage_outputs(arc.output):
        function = cell.functions[other]
        if function.evaluate(arc.inputs(0)) != function.evaluate(arc.inputs(1)):
            return other
    return None


def written_arcs(cell):
    """The arcs that the library carries as groups of their own."""
    return [arc for arc in cell_arcs(cell) if timed_through(cell, arc) is None]


def pairs(arcs):
    """The arcs of each (related, output) pair, in the order of the arc list."""
    grouped = {}
    for arc in arcs:
        grouped.setdefault((arc.related, arc.output), []).append(arc)
    return grouped


def cell_jobs(cell, arcs=None):
    """A joint job for each pair whose side states share one sense, and one job for every other arc.

    Without arcs, the jobs are those of the written arcs, and a pair with an arc timed through another
    output is never joint.
    """
    written = written_arcs(cell) if arcs is None else arcs
    whole = pairs(cell_arcs(cell) if arcs is None else arcs)
    jobs = []
    for key, pair in pairs(written).items():
        if len(pair) > 1 and len(whole[key]) == len(pair) and len({arc.sense for arc in pair}) == 1:
            jobs.append(Job(cell.name, f"{key[0]}-{key[1]}", tuple(pair)))
        else:
            jobs.extend(Job(cell.name, arc.name, (arc,)) for arc in pair)
    return jobs


def written_jobs(catalogue, corner, cell):
    """The jobs of a cell that have an arc left at a corner once the omissions are taken out."""
    return [
        job
        for job in cell_jobs(cell)
        if not catalogue.omitted(cell.name, corner, job.name)
        and any(not catalogue.omitted(cell.name, corner, arc.name) for arc in job.arcs)
    ]


def timing_groups(cell, arcs=None):
    """The groups of the given arcs, or without them of the written arcs.

    A worst-of-states group needs every state of its pair, so a pair with an arc timed through another
    output has none.
    """
    written = written_arcs(cell) if arcs is None else arcs
    whole = pairs(cell_arcs(cell) if arcs is None else arcs)
    groups = []
    for (related, output), pair in pairs(written).items():
        if len(pair) == 1 and not pair[0].state:
            groups.append(TimingGroup(related, output, pair[0].sense, tuple(pair), False))
            continue
        for arc in pair:
            groups.append(TimingGroup(related, output, arc.sense, (arc,), True))
        senses = {arc.sense for arc in pair}
        if len(senses) == 1 and len(whole[(related, output)]) == len(pair):
            groups.append(TimingGroup(related, output, senses.pop(), tuple(pair), False))
    return groups


def _named(cell, items, name, kind):
    for item in items:
        if item.name == name:
            return item
    known = ", ".join(item.name for item in items)
    raise UvdropError(f"cell {cell.name} has no {kind} '{name}' ({kind}s: {known})")


def find_arc(cell, name):
    return _named(cell, cell_arcs(cell), name, "arc")


def find_job(cell, name):
    return _named(cell, cell_jobs(cell), name, "job")
