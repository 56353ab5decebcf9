from pathlib import Path

from . import files, kit, spice
from .checks import CheckSimulator, MeasureFailed, save_lines
from .designs import INPUT_SLEW_PS
from .errors import UvdropError
from .measure import Unresolved, crossings, edge
from .raw import read_vectors
from .results import is_number

CELL = "INVx1"
INPUT, OUTPUT = "A", "Y"
STAGES = 7
FANOUT = 4
# Each off-path receiver drives two inverters, between receivers that switch no load and those that switch a
# fanout of four, whose charge inside their driver's edge lies at the two ends.
BRANCH = 2
FIRST_TIMED, LAST_TIMED = 3, 6
EDGES = ("rise", "fall")
STEP_PS = 0.2
RAMP_START_PS = 20.0
WINDOW_PS = 50.0
# a stage takes no longer than this many times the input's slew, before the window doubles
STAGE_FACTOR = 10.0
RAW = "chain.raw"
RESULT = "chain.json"


def result_path(flavour, corner, arcs_root="build/arcs"):
    return Path(arcs_root) / flavour / corner / CELL / RESULT


def stage_net(stage):
    return "in" if stage == 0 else f"n{stage}"


def circuit(cell, description, start_rises):
    """The instances and nodesets of the chain with its input at its value before the edge."""
    pins = description["cells"][cell.name]["pins"]

    def place(name, input_node, output_node):
        connections = {INPUT: input_node, OUTPUT: output_node}
        return f"x{name} {' '.join(connections.get(pin, pin) for pin in pins)} {cell.full_name}"

    instances, values = [], {"in": 0 if start_rises else 1}
    for stage in range(1, STAGES + 1):
        before = stage_net(stage - 1)
        output = stage_net(stage)
        values[output] = 1 - values[before]
        instances.append(place(f"stage{stage}", before, output))
        others = FANOUT - 1 if stage < STAGES else FANOUT
        for other in range(1, others + 1):
            middle = f"m{stage}_{other}"
            values[middle] = values[before]
            instances.append(place(f"fan{stage}_{other}", output, middle))
            for load in range(1, BRANCH + 1):
                values[f"o{stage}_{other}_{load}"] = values[output]
                instances.append(place(f"load{stage}_{other}_{load}", middle, f"o{stage}_{other}_{load}"))
    return instances, values


class ChainSimulator(CheckSimulator):
    """One transient of the reference inverter's chain for each input edge."""

    def __init__(self, description, cell, run, cache):
        super().__init__(description, [cell], run, cache)
        self.cell = cell

    def ramp(self, rises):
        return self.thresholds.ramp(INPUT_SLEW_PS, rises)

    def deck(self, rises, stop):
        vdd = self.vdd
        low, high = (0, spice.number(vdd)) if rises else (spice.number(vdd), 0)
        end = RAMP_START_PS + self.ramp(rises)
        instances, values = circuit(self.cell, self.description, rises)
        saved = [f"v({stage_net(stage)})" for stage in range(STAGES + 1)]
        return spice.render(
            "fo4_chain.sp",
            cell=self.cell.name,
            corner=self.description["corner"],
            edge="rise" if rises else "fall",
            slew=spice.number(INPUT_SLEW_PS),
            stages=STAGES,
            fanout=FANOUT,
            branch=BRANCH,
            models=self.description["models"],
            netlist=self.netlists[0],
            temp=spice.number(self.description["temp"]),
            options=spice.options(vdd),
            vdd=spice.number(vdd),
            ramp=f"vin in 0 pwl(0 {low} {spice.number(RAMP_START_PS, 'p')} {low} {spice.number(end, 'p')} {high})",
            instances="\n".join(instances),
            nodesets="\n".join(f".nodeset v({name})={spice.number(vdd * value)}" for name, value in values.items()),
            saves="\n".join(save_lines(saved)),
            step=spice.number(STEP_PS, "p"),
            stop=spice.number(stop, "p"),
            osdi=self.description["osdi"],
            raw=RAW,
        )

    def measure(self, rises, deck):
        self.along_routes(deck, f"{self.cell.name} chain at {self.description['corner']}")
        names = [f"v({stage_net(stage)})" for stage in range(STAGES + 1)]
        time, vectors = read_vectors(self.run.path(RAW), names)
        vdd, levels = self.vdd, self.thresholds
        stages = []
        input_rises = rises
        for stage in range(1, STAGES + 1):
            into = vectors[f"v({stage_net(stage - 1)})"]
            level = levels.input_rise if input_rises else levels.input_fall
            found = crossings(time, into, level * vdd)
            if len(found) != 1:
                raise Unresolved(f"{stage_net(stage - 1)} crosses {level:g} VDD {len(found)} times")
            before = edge(time, into, vdd, input_rises, found[0], levels)
            after = edge(time, vectors[f"v({stage_net(stage)})"], vdd, not input_rises, found[0], levels)
            stages.append({"delay": after["delay"] * 1e12, "slew": after["slew"] * 1e12, "input_slew": before["slew"] * 1e12})
            input_rises = not input_rises
        return stages

    def __call__(self, rises):
        trip = RAMP_START_PS + self.ramp(rises)

        def measured(deck, stop):
            try:
                return {"stop": stop, "stages": self.measure(rises, deck)}
            except Unresolved as unresolved:
                raise MeasureFailed(str(unresolved)) from None

        return self.resolve(
            lambda stop: self.deck(rises, stop),
            measured,
            trip + STAGES * STAGE_FACTOR * INPUT_SLEW_PS + WINDOW_PS,
            trip,
            valid_measured,
            f"{self.cell.name} chain at {self.description['corner']}",
        )


def valid_measured(value):
    if not isinstance(value, dict) or not is_number(value.get("stop")) or not isinstance(value.get("stages"), list):
        return False
    return len(value["stages"]) == STAGES and all(
        isinstance(entry, dict) and all(is_number(entry.get(name)) for name in ("delay", "slew", "input_slew"))
        for entry in value["stages"]
    )


def timed_delay(stages):
    """The delay in ps from the first timed stage's input to the last timed stage's output."""
    return sum(stage["delay"] for stage in stages[FIRST_TIMED - 1 : LAST_TIMED])


def characterise_chain(catalogue, flavour, corner, kit_root="build/kit", arcs_root="build/arcs",
                       cache_root=spice.CACHE_ROOT, run_root=spice.RUN_ROOT):
    """Run the chain for both input edges at the corner and write its result."""
    description = kit.corner_description(flavour, corner, kit_root)
    cell = catalogue.cell(CELL)
    run = spice.Run(f"{flavour}-{corner}-chain", run_root)
    simulator = ChainSimulator(description, cell, run, spice.Cache(cache_root, measurer=__name__))
    edges = {}
    for name in EDGES:
        measured = simulator(name == "rise")
        edges[name] = {**measured, "timed_delay": timed_delay(measured["stages"])}
    data = {
        "cell": CELL,
        "corner": corner,
        "flavour": flavour,
        "input_slew_ps": INPUT_SLEW_PS,
        "stages": STAGES,
        "fanout": FANOUT,
        "branch": BRANCH,
        "timed_stages": [FIRST_TIMED, LAST_TIMED],
        "step_ps": STEP_PS,
        "edges": edges,
        "ngspice_runs": simulator.runs,
        "cached": simulator.cached,
    }
    out = result_path(flavour, corner, arcs_root)
    files.write_json(out, data)
    run.clean()
    return out, data


def read_chain(path, flavour, corner):
    """A chain result that is this design's, at the corner, with a number for each timed delay."""
    data = files.read_json(path, "chain result")
    design = (data.get("cell"), data.get("stages"), data.get("fanout"), data.get("branch"), data.get("timed_stages"),
              data.get("input_slew_ps"))
    if design != (CELL, STAGES, FANOUT, BRANCH, [FIRST_TIMED, LAST_TIMED], INPUT_SLEW_PS):
        raise UvdropError(f"chain result {path} is not that of the present chain; run uvdrop chain again")
    if data.get("corner") != corner or data.get("flavour") != flavour:
        raise UvdropError(f"chain result {path} is for {data.get('flavour')!r} at {data.get('corner')!r}, not {flavour} at {corner}")
    edges = data.get("edges")
    if not isinstance(edges, dict) or set(edges) != set(EDGES) or not all(
        isinstance(edges[name], dict) and valid_measured(edges[name]) and is_number(edges[name].get("timed_delay"))
        and edges[name]["timed_delay"] > 0 for name in EDGES
    ):
        raise UvdropError(f"chain result {path} lacks a positive timed delay for each input edge")
    return data
