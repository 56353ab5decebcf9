import itertools
import re
from pathlib import Path

from . import files, kit, spice
from .errors import UvdropError
from .measure import Thresholds
from .results import DEFINITIONS, is_number

CAPACITANCE_SLEW_PS = 20.0
CAPACITANCE_SETTLE_PS = 300.0
RAMP_START_PS = 10.0
TRIP_SUFFIX = "_trip"
PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE | re.MULTILINE)


def _pwl(name, points):
    values = " ".join(f"{spice.number(time, 'p')} {spice.number(value)}" for time, value in points)
    return f"alter @v{name.lower()}[pwl] = [ {values} ]"


def input_states(cell):
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, values))


def state_label(state):
    return " * ".join(pin if value else "!" + pin for pin, value in state.items())


# Ways to reach the operating points of one starting state, tried in this order until every run of
# the state measures. They change how ngspice converges, not what it converges to. With KLU, FAx1
# with A, B and CI high found no operating point at ff_700mv_0c; without the outputs' .nodeset its
# charge runs found none at ff_735mv_0c; with .nodeset AOI221xp5's leakage with A1 and A2 high
# found none at ff_770mv_0c.
ROUTES = (
    {"klu": False, "nodesets": True},
    {"klu": False, "nodesets": False},
    {"klu": True, "nodesets": True},
)


def route_name(route):
    return ("KLU" if route["klu"] else "sparse") + (" with output nodesets" if route["nodesets"] else "")


def pins_decks(description, cell, klu=False, nodesets=True):
    """One pins deck for each starting input state, with the state and what each printed name measures.

    Every run in a deck starts from the same input state, so the deck can set the outputs to that
    state's values with .nodeset.
    """
    vdd = description["vdd"]
    entry = description["cells"][cell.name]
    thresholds = Thresholds.from_header(description["header"], f"header of {description['corner']}")
    first_load = min(min(index["load"]) for index in entry["index"].values())
    runs = {tuple(state.items()): [] for state in input_states(cell)}
    meaning = {}

    for number, state in enumerate(input_states(cell)):
        alters = [_pwl(pin, [(0, vdd * value), (1000, vdd * value)]) for pin, value in state.items()]
        name = f"leak{number}"
        meaning[name] = ("leakage", state)
        runs[tuple(state.items())].append(
            (
                name,
                spice.render(
                    "pins_leakage.sp",
                    source_alters="\n".join(alters),
                    name=name,
                    vdd=spice.number(vdd),
                    leakage_abstol=spice.number(spice.LEAKAGE_ABSTOL),
                    abstol=spice.number(spice.abstol(vdd)),
                ),
            )
        )

    count = 0
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            for rising in (True, False):
                start, end = (0.0, vdd) if rising else (vdd, 0.0)
                ramp = thresholds.ramp(CAPACITANCE_SLEW_PS, rising)
                stop = RAMP_START_PS + ramp + CAPACITANCE_SETTLE_PS
                trip = RAMP_START_PS + ramp * thresholds.input_crossing(rising)
                alters = [_pwl(other, [(0, vdd * value), (1000, vdd * value)]) for other, value in state.items()]
                alters.append(_pwl(pin, [(0, start), (RAMP_START_PS, start), (RAMP_START_PS + ramp, end), (stop, end)]))
                name = f"charge{count}"
                count += 1
                meaning[name] = ("capacitance", pin, rising, state)
                meaning[name + TRIP_SUFFIX] = ("trip", pin, rising, state)
                starting = {input_pin: (0 if rising else 1) if input_pin == pin else state[input_pin] for input_pin in cell.inputs}
                runs[tuple(starting.items())].append(
                    (
                        name,
                        spice.render(
                            "pins_capacitance.sp",
                            source_alters="\n".join(alters),
                            step=spice.number(min(ramp / 40, 0.5), "p"),
                            stop=spice.number(stop, "p"),
                            trip=spice.number(trip, "p"),
                            name=name,
                            pin=pin.lower(),
                        ),
                    )
                )

    sources = [f"v{pin.lower()} {pin} 0 pwl(0 0 1n 0)" for pin in cell.inputs]
    loads = [f"cload_{pin.lower()} {pin} 0 {spice.number(first_load, 'f')}" for pin in cell.outputs]
    decks = []
    for starting, state_runs in runs.items():
        outputs = cell.output_values(dict(starting))
        lines = [f".nodeset v({pin})={spice.number(vdd if outputs[pin] else 0)}" for pin in cell.outputs] if nodesets else []
        deck = spice.render(
            "pins.sp",
            cell=cell.full_name,
            corner=description["corner"],
            state=state_label(dict(starting)),
            models=description["models"],
            netlist=str(Path(entry["netlist"]).resolve()),
            temp=spice.number(description["temp"]),
            options=spice.options(vdd, klu=klu),
            vdd=spice.number(vdd),
            input_sources="\n".join(sources),
            ports=" ".join(cell.pins),
            full_name=cell.full_name,
            loads="\n".join(loads),
            nodesets="\n".join(lines) or "* no nodesets",
            osdi=description["osdi"],
            runs="\n".join(text for _, text in state_runs),
        )
        names = [each for name, _ in state_runs for each in (name, name + TRIP_SUFFIX) if each in meaning]
        decks.append((state_label(dict(starting)), deck, {name: meaning[name] for name in names}))
    return decks, meaning, first_load


def definitions(swing_charge, trip_charge, vdd, trip_swing):
    """The three single capacitances of one run in fF, from the charges drawn in C."""
    swing = abs(swing_charge) / vdd * 1e15
    trip = abs(trip_charge) / trip_swing * 1e15
    return {"swing": swing, "trip": trip, "mean": 0.5 * (swing + trip)}


def summarise(cell, meaning, printed, vdd, thresholds):
    """Capacitance per pin by each definition, the largest over side states for each edge, the charge of
    every run, and leakage per state."""
    leakage, charges = [], []
    capacitance = {
        pin: {definition: {"rise": None, "fall": None, "rise_state": "", "fall_state": ""} for definition in DEFINITIONS}
        for pin in cell.inputs
    }
    for name, what in meaning.items():
        if name not in printed:
            raise UvdropError(f"{cell.name}: no value printed for {name}")
        if what[0] == "trip":
            continue
        value = printed[name]
        if what[0] == "leakage":
            leakage.append({"when": state_label(what[1]), "power_pw": value * 1e12})
            continue
        _, pin, rising, state = what
        trip_name = name + TRIP_SUFFIX
        if trip_name not in printed:
            raise UvdropError(f"{cell.name}: no value printed for {trip_name}")
        level = thresholds.input_rise if rising else 1 - thresholds.input_fall
        edge = "rise" if rising else "fall"
        charges.append(
            {"pin": pin, "edge": edge, "when": state_label(state), "swing_fc": -value * 1e15, "trip_fc": -printed[trip_name] * 1e15}
        )
        for definition, femtofarads in definitions(value, printed[trip_name], vdd, level * vdd).items():
            values = capacitance[pin][definition]
            if values[edge] is None or femtofarads > values[edge]:
                values[edge] = femtofarads
                values[f"{edge}_state"] = state_label(state)
    for pin, by_definition in capacitance.items():
        for values in by_definition.values():
            if values["rise"] is None or values["fall"] is None:
                raise UvdropError(f"{cell.name}: pin {pin} has no capacitance run for both edges")
            values["capacitance"] = max(values["rise"], values["fall"])
    if not leakage:
        raise UvdropError(f"{cell.name}: no leakage state was measured")
    return capacitance, charges, leakage


def valid_printed(value, meaning):
    """A cached pins run holds a number for every printed name and nothing else."""
    return isinstance(value, dict) and set(value) == set(meaning) and all(is_number(number) for number in value.values())


def characterise_pins(
    catalogue,
    flavour,
    corner_name,
    cell_name,
    out_root="build/arcs",
    kit_root="build/kit",
    cache_root=spice.CACHE_ROOT,
    run_root=spice.RUN_ROOT,
):
    description, cell = kit.corner_cell(catalogue, flavour, corner_name, cell_name, kit_root)
    vdd = description["vdd"]
    entry = description["cells"][cell.name]
    files_read = [description["models"], description["osdi"], entry["netlist"]]
    cache = spice.Cache(cache_root, measurer=__name__)
    run = None
    printed = {}
    routes = {}
    failures = {}
    for route in ROUTES:
        decks, meaning, first_load = pins_decks(description, cell, **route)
        if len(routes) == len(decks):
            break
        for number, (state, deck, deck_meaning) in enumerate(decks):
            if state in routes:
                continue
            key = cache.key(deck, files_read)
            found = cache.get(key, valid=lambda value: valid_printed(value, deck_meaning))
            if found is None:
                run = run or spice.Run(f"{flavour}-{corner_name}-{cell.name}-pins", run_root)
                returncode, errors, output = run.simulate(deck, f"pins{number}")
                found = {name.lower(): float(value) for name, value in PRINTED.findall(output)}
                missing = [name for name in deck_meaning if name not in found]
                if errors or missing:
                    said = " / ".join(spice.causes(output)) or f"exit {returncode}"
                    failures[state] = f"{len(missing)} of {len(deck_meaning)} measurements missing under {route_name(route)} ({said})"
                    continue
                found = {name: found[name] for name in deck_meaning}
                cache.put(key, found)
            printed.update(found)
            routes[state] = route_name(route)
    unresolved = [state for state, _, _ in decks if state not in routes]
    if unresolved:
        raise UvdropError(
            f"{cell.name} pins at {corner_name}: ngspice run failed from {unresolved[0]} by every route; "
            f"last {failures[unresolved[0]]}, see {run.folder}"
        )
    if run is not None:
        run.clean()

    thresholds = Thresholds.from_header(description["header"], f"header of {corner_name}")
    capacitance, charges, leakage = summarise(cell, meaning, printed, vdd, thresholds)
    data = {
        "cell": cell.name,
        "corner": corner_name,
        "flavour": flavour,
        "vdd": vdd,
        "capacitance_ff": capacitance,
        "charges": charges,
        "capacitance_slew_ps": CAPACITANCE_SLEW_PS,
        "capacitance_load_ff": first_load,
        "leakage": leakage,
        "leakage_mean_pw": sum(item["power_pw"] for item in leakage) / len(leakage),
        "routes": routes,
    }
    path = Path(out_root) / flavour / corner_name / cell.name / "pins.json"
    files.write_json(path, data)
    return path, data
