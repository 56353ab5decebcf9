import re

import numpy as np

from .. import spice
from ..errors import UvdropError
from ..measure import crossings
from . import netlist, noise

TEMPLATE = "psij_chain.sp"
RAW = "chain.raw"
CHAIN_NODES = ("in", "n1", "n2", "n3", "out")
SUPPLY_NODE = "vddn"
GROUND_NODE = "vssn"
CLEAN_SUPPLY_NODE = "vddc"
SAVES_PER_LINE = 8
POINTS_PER_LINE = 4
RELTOL = re.compile(r"\breltol=\S+")


def exact(value):
    """A number for the deck with the precision that noise phases over a long pattern need."""
    return f"{value:.12g}"


def node_vectors(setup):
    """The chain nodes, the rails and every transistor terminal of the four cells, as the name used here
    and the vector that ngspice saves."""
    names = [*CHAIN_NODES, SUPPLY_NODE, GROUND_NODE]
    names += [node for stage in netlist.read_chain(setup) for device in stage.devices for node in device.terminals]
    return {name: f"v({name})" for name in dict.fromkeys(names)}


def rail_sources(source, amplitude, shift=0.0):
    """The eight series sine sources of one rail, with a fixed shift of the rail on the first one."""
    if source == "supply":
        nodes = [CLEAN_SUPPLY_NODE] + [f"vdds{order}" for order in range(1, noise.HARMONICS)] + [SUPPLY_NODE]
    elif source == "ground":
        nodes = ["0"] + [f"vsss{order}" for order in range(1, noise.HARMONICS)] + [GROUND_NODE]
    else:
        raise UvdropError(f"unknown rail '{source}'")
    lines = []
    terms = noise.harmonics(source, amplitude)
    for (order, frequency, term), (low, high) in zip(terms, zip(nodes, nodes[1:]), strict=True):
        offset = shift if order == 1 else 0.0
        lines.append(f"v{source}{order} {high} {low} sin({exact(offset)} {exact(term)} {exact(frequency)} 0 0 0)")
    return lines


def input_source(edges, vdd, ramp, stop):
    """The PWL source of the chain input, full swing, from an initial level opposite to the first edge."""
    level = 0.0 if not edges or edges[0].rising else vdd
    points = [(0.0, level)]
    for edge in edges:
        end = vdd if edge.rising else 0.0
        if (end == level) or edge.start <= points[-1][0]:
            raise UvdropError(f"input edge at {edge.start * 1e12:.6g} ps does not follow the previous one")
        points += [(edge.start, level), (edge.start + ramp, end)]
        level = end
    if stop <= points[-1][0]:
        raise UvdropError(f"transient stop {stop * 1e12:.6g} ps ends before the input's last ramp")
    points.append((stop, level))
    pairs = [f"{exact(time)} {exact(value)}" for time, value in points]
    lines = ["vin in 0 pwl("]
    lines += ["+ " + " ".join(pairs[first : first + POINTS_PER_LINE]) for first in range(0, len(pairs), POINTS_PER_LINE)]
    lines.append("+ )")
    return "\n".join(lines)


def save_card(vectors):
    if not vectors:
        raise UvdropError("a chain deck must save at least one vector")
    return "\n".join(
        (".save " if first == 0 else "+ ") + " ".join(vectors[first : first + SAVES_PER_LINE])
        for first in range(0, len(vectors), SAVES_PER_LINE)
    )


def options(vdd, reltol=None):
    """The project's options, with reltol tightened when a study asks for it."""
    text = spice.options(vdd)
    if reltol is None:
        return text
    text, count = RELTOL.subn(f"reltol={reltol:g}", text)
    if count != 1:
        raise UvdropError(f"the deck options '{spice.options(vdd)}' do not set reltol once")
    return text


def deck(
    setup,
    load,
    edges,
    stop,
    max_step,
    vectors,
    supply=0.0,
    ground=0.0,
    supply_shift=0.0,
    ground_shift=0.0,
    reltol=None,
    title="",
    raw=RAW,
):
    """The chain transient deck.

    supply and ground are the peak-to-peak amplitudes of the two sawtooth sources in V, and the shifts
    move a rail by a fixed voltage. A positive value raises its rail: vddn is vddc plus the supply noise
    and vssn is the ground noise. load is the capacitance on out in F, and times are in s.
    """
    if not max_step > 0 or not stop > max_step:
        raise UvdropError(f"a transient to {stop!r} s with a largest step of {max_step!r} s cannot run")
    return spice.render(
        TEMPLATE,
        corner=setup.corner,
        title=title or "chain transient",
        header=setup.header.rstrip("\n"),
        options=options(setup.vdd, reltol),
        netlist=setup.netlist_text(),
        vdd=exact(setup.vdd),
        supply_sources="\n".join(rail_sources("supply", supply, supply_shift)),
        ground_sources="\n".join(rail_sources("ground", ground, ground_shift)),
        input_source=input_source(edges, setup.vdd, setup.input_ramp(), stop),
        stage1=setup.full_names[0],
        stage2=setup.full_names[1],
        stage3=setup.full_names[2],
        stage4=setup.full_names[3],
        load=spice.number(load * 1e15, "f"),
        saves=save_card(list(vectors)),
        max_step=exact(max_step),
        stop=exact(stop),
        osdi=setup.osdi,
        raw=raw,
    )


def pattern_stop(bits, lead=noise.LEAD_TIME, bit_time=noise.BIT_TIME):
    """Stop time of a pattern transient: the end of its last bit."""
    return lead + len(bits) * bit_time


def edge_crossings(time, voltage, level):
    """Interpolated times at which voltage passes level, split into rising and falling passes."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    times = crossings(time, voltage, level)
    rising = above[changes + 1]
    return {"rise": [float(value) for value in times[rising]], "fall": [float(value) for value in times[~rising]]}
