from pathlib import Path

from . import fanout
from .errors import UvdropError
from .grid import bilinear
from .results import DEFINITIONS, is_number, read_job_result, read_pin_result

WINDOW = "window"
MATCHED = "matched"
WRITTEN_DEFINITIONS = (*DEFINITIONS, WINDOW, MATCHED)
# the inverter whose chain at a fanout of four sets the slew of the window
REFERENCE_CELL = "INVx1"
REFERENCE_ARC = "A-Y"
REFERENCE_PIN = "A"
FANOUT = 4
SETTLED_PS = 1e-6
MOST_STEPS = 100
# the factor on the window is sought between these, to within FACTOR_TOLERANCE
LEAST_FACTOR, GREATEST_FACTOR = 0.5, 2.0
FACTOR_TOLERANCE = 1e-9
EDGES = ("rise", "fall")
WINDOW_FIELDS = ("cell", "arc", "corner", "index_1", "index_2", "receiver")
REFERENCE_FIELDS = ("tables",)


def fo4_slew(arc, swing):
    """The slew in ps at which a chain of the reference inverter settles when each stage drives FANOUT times
    its input's charge over the swing, swing in fF: the larger of its rise and fall transition, taken again
    at that slew until it moves by less than SETTLED_PS."""
    load = FANOUT * swing
    slews, loads = arc["index_1"], arc["index_2"]
    if not loads[0] <= load <= loads[-1]:
        raise UvdropError(f"{arc['cell']} {arc['arc']}: a fanout of {FANOUT} takes {load:g} fF, outside its loads")
    slew = slews[0]
    for _ in range(MOST_STEPS):
        settled = max(bilinear(slews, loads, arc["tables"][name], slew, load) for name in ("rise_transition", "fall_transition"))
        if not slews[0] <= settled <= slews[-1]:
            raise UvdropError(f"{arc['cell']} {arc['arc']}: the chain's slew runs to {settled:g} ps, outside its slews")
        if abs(settled - slew) < SETTLED_PS:
            return settled
        slew = settled
    raise UvdropError(f"{arc['cell']} {arc['arc']}: the chain's slew does not settle within {MOST_STEPS} steps")


def receiver_tables(arc, edge):
    """The two receiver tables of an input edge. Each value must be a positive capacitance, as the mean of the
    two would hide one that is not."""
    tables = []
    for order in (1, 2):
        name = f"receiver_capacitance{order}_{edge}"
        table = arc["receiver"][name]
        wrong = [value for row in table for value in row if not is_number(value) or value <= 0]
        if wrong:
            raise UvdropError(f"{arc['cell']} {arc['arc']}: {name} holds {wrong[0]!r} fF, not a positive capacitance")
        tables.append(table)
    return tables


def window_capacitances(inputs, arcs, slew):
    """Each input pin's charge between its slew trip points over the swing between them, in fF, at the given
    slew and at the first load of each arc's grid: the mean of its two receiver capacitances there. arcs holds
    (related pin, arc result) pairs. Rise and fall are each the largest over the pin's arcs, and capacitance is
    the larger of the two."""
    found = {pin: {"rise": None, "fall": None, "rise_state": "", "fall_state": ""} for pin in inputs}
    for pin, arc in arcs:
        if pin not in found:
            continue
        slews, loads = arc["index_1"], arc["index_2"]
        if not slews[0] <= slew <= slews[-1]:
            raise UvdropError(f"{arc['cell']} {arc['arc']}: the window's slew of {slew:g} ps lies outside its slews")
        for edge in EDGES:
            first, second = (bilinear(slews, loads, table, slew, loads[0]) for table in receiver_tables(arc, edge))
            value = (first + second) / 2
            if found[pin][edge] is None or value > found[pin][edge]:
                found[pin][edge] = value
                found[pin][f"{edge}_state"] = arc["arc"]
    for pin, values in found.items():
        if values["rise"] is None or values["fall"] is None:
            raise UvdropError(f"pin {pin} has no written arc whose receiver tables give its window capacitance")
        values["capacitance"] = max(values["rise"], values["fall"])
    return found


def table_chain(arc, capacitances, start_rises):
    """The stage delays in ps that the reference inverter's tables give along the chain step's chain, each
    stage loaded by its receivers' capacitance of its output's edge and driven at the slew of the stage before,
    the first from a ramp of the chain's input slew."""
    slews, loads = arc["index_1"], arc["index_2"]
    slew, rises, delays = fanout.INPUT_SLEW_PS, start_rises, []
    for _ in range(fanout.STAGES):
        output = "fall" if rises else "rise"
        load = fanout.FANOUT * capacitances[output]
        if not loads[0] <= load <= loads[-1] or not slews[0] <= slew <= slews[-1]:
            raise UvdropError(f"{arc['cell']} {arc['arc']}: the chain's stage at {slew:g} ps and {load:g} fF lies outside its tables")
        delays.append(bilinear(slews, loads, arc["tables"][f"cell_{output}"], slew, load))
        slew = bilinear(slews, loads, arc["tables"][f"{output}_transition"], slew, load)
        rises = not rises
    return delays


def chain_factor(arc, window, chain):
    """The factor on the reference pin's window capacitances under which its tables give the chain's timed
    delay, summed over both input edges, as ngspice measured it."""
    measured = sum(chain["edges"][name]["timed_delay"] for name in fanout.EDGES)

    def modelled(factor):
        capacitances = {edge: factor * window[edge] for edge in EDGES}
        return sum(fanout.timed_delay([{"delay": delay} for delay in table_chain(arc, capacitances, name == "rise")])
                   for name in fanout.EDGES)

    # the ends of the grid's loads, taken a hair inside so that rounding keeps them on the grid
    loads = arc["index_2"]
    low = max(LEAST_FACTOR, loads[0] / (fanout.FANOUT * min(window[edge] for edge in EDGES)) * (1 + 1e-9))
    high = min(GREATEST_FACTOR, loads[-1] / (fanout.FANOUT * max(window[edge] for edge in EDGES)) * (1 - 1e-9))
    if not low < high or not modelled(low) <= measured <= modelled(high):
        raise UvdropError(
            f"{arc['cell']} {arc['arc']}: no factor from {low:g} to {high:g} on the window gives the chain's "
            f"{measured:.4g} ps"
        )
    while high - low > FACTOR_TOLERANCE:
        middle = (low + high) / 2
        low, high = (middle, high) if modelled(middle) < measured else (low, middle)
    return (low + high) / 2


def reference_results(flavour, corner, arcs_root="build/arcs"):
    """The reference inverter's arc and pin results at the corner."""
    folder = Path(arcs_root) / flavour / corner / REFERENCE_CELL
    (arc,) = read_job_result(folder / f"{REFERENCE_ARC}.json", REFERENCE_FIELDS + WINDOW_FIELDS)
    pins = read_pin_result(folder / "pins.json", [REFERENCE_PIN])
    if arc["corner"] != corner or pins.get("corner") != corner or pins.get("flavour") != flavour:
        raise UvdropError(f"the results in {folder} are not those of {flavour} at {corner}")
    return arc, pins


def chain_slew(arc, pins):
    return fo4_slew(arc, pins["capacitance_ff"][REFERENCE_PIN]["swing"]["capacitance"])


def reference_slew(flavour, corner, arcs_root="build/arcs"):
    """The FO4 slew of the corner from the reference inverter's arc and pin results."""
    return chain_slew(*reference_results(flavour, corner, arcs_root))


def reference_terms(flavour, corner, definition, arcs_root="build/arcs"):
    """The corner's FO4 slew and chain factor that a definition needs, each None where it needs none."""
    if definition not in (WINDOW, MATCHED):
        return None, None
    arc, pins = reference_results(flavour, corner, arcs_root)
    slew = chain_slew(arc, pins)
    if definition == WINDOW:
        return slew, None
    window = window_capacitances([REFERENCE_PIN], [(REFERENCE_PIN, arc)], slew)[REFERENCE_PIN]
    chain = fanout.read_chain(fanout.result_path(flavour, corner, arcs_root), flavour, corner)
    return slew, chain_factor(arc, window, chain)


def reference_capacitance(flavour, corner, definition, arcs_root="build/arcs"):
    """The reference inverter's input capacitance in fF by a definition, the larger of its edges."""
    arc, pins = reference_results(flavour, corner, arcs_root)
    slew, factor = reference_terms(flavour, corner, definition, arcs_root)
    return pin_capacitances(definition, [REFERENCE_PIN], pins, [(REFERENCE_PIN, arc)], slew, factor)[REFERENCE_PIN]["capacitance"]


def reference_inputs(flavour, corner, arcs_root="build/arcs"):
    folder = Path(arcs_root) / flavour / corner / REFERENCE_CELL
    return [folder / f"{REFERENCE_ARC}.json", folder / "pins.json", fanout.result_path(flavour, corner, arcs_root)]


def reference_factor(flavour, corner, arcs_root="build/arcs"):
    """The chain's factor on the window at the corner, from the reference inverter's results."""
    return reference_terms(flavour, corner, MATCHED, arcs_root)[1]


def pin_capacitances(definition, inputs, pins, arcs, slew=None, factor=None):
    """The single capacitance of each input pin by a definition: one of the pins step's, the window at slew
    from the (related pin, arc result) pairs of arcs, or that window times the chain's factor."""
    if definition in (WINDOW, MATCHED):
        if slew is None:
            raise UvdropError(f"the {definition} capacitance needs the corner's FO4 slew")
        if definition == MATCHED and factor is None:
            raise UvdropError("the matched capacitance needs the corner's chain factor")
        found = window_capacitances(inputs, arcs, slew)
        if definition == MATCHED:
            for values in found.values():
                for key in ("rise", "fall", "capacitance"):
                    values[key] *= factor
        return found
    if definition not in DEFINITIONS:
        raise UvdropError(f"unknown pin capacitance definition '{definition}'; the library writes {', '.join(WRITTEN_DEFINITIONS)}")
    return {pin: pins["capacitance_ff"][pin][definition] for pin in inputs}
