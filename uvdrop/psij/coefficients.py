import numpy as np

from ..errors import UvdropError

DRAIN, GATE, SOURCE = 0, 1, 2
PARAMETERS = ("gm_p", "gm_n", "gds_p", "gds_n", "cgd", "cgs_p", "cgs_n", "cds_p", "cds_n")


def _empty(stages):
    return {stage.index: dict.fromkeys(PARAMETERS, 0.0) for stage in stages}


def from_admittance(stages, extraction, sample=-1):
    """Each stage's summed small-signal parameters at one sample, from the AC admittances.

    gm and gds are the drain row's derivatives by the gate and the drain, and each capacitance between
    two terminals is minus the derivative of one terminal's charge by the other's voltage.
    """
    found = _empty(stages)
    for name, device in extraction["devices"].items():
        conductance = np.asarray(device["G"], dtype=float)[sample]
        capacitance = np.asarray(device["C"], dtype=float)[sample]
        kind = device["polarity"]
        if device["stage"] not in found or kind not in ("n", "p"):
            raise UvdropError(f"device {name} names stage {device['stage']!r} and polarity {kind!r}")
        entry = found[device["stage"]]
        entry[f"gm_{kind}"] += conductance[DRAIN, GATE]
        entry[f"gds_{kind}"] += conductance[DRAIN, DRAIN]
        entry["cgd"] += -capacitance[GATE, DRAIN]
        entry[f"cgs_{kind}"] += -capacitance[GATE, SOURCE]
        entry[f"cds_{kind}"] += -capacitance[DRAIN, SOURCE]
    return found


def from_operating_points(stages, variables):
    """The same sums from BSIM-CMG's operating-point variables, whose capacitance cxy is already minus the
    derivative of terminal x's charge by terminal y's voltage."""
    found = _empty(stages)
    polarity = {device.name: (stage.index, device.polarity) for stage in stages for device in stage.devices}
    for name, values in variables.items():
        if name not in polarity:
            raise UvdropError(f"operating-point variables of {name}, which is no device of the chain")
        index, kind = polarity[name]
        entry = found[index]
        entry[f"gm_{kind}"] += values["gm"]
        entry[f"gds_{kind}"] += values["gds"]
        entry["cgd"] += values["cgd"]
        entry[f"cgs_{kind}"] += values["cgs"]
        entry[f"cds_{kind}"] += values["cds"]
    return found


def paper_coefficients(parameters, load):
    """The coefficients of the paper's tridiagonal system, eqs. (9) to (20) and (38) to (39), per stage.

    Real parts in S and imaginary parts as capacitances in F, to be multiplied by jω.
    """
    stages = sorted(parameters)
    rows = {}
    for position, index in enumerate(stages):
        own = parameters[index]
        after = parameters[stages[position + 1]] if position + 1 < len(stages) else None
        first = position == 0
        own_load = own["cgd"] + own["cds_p"] + own["cds_n"]
        rows[index] = {
            "d_real": own["gds_p"] + own["gds_n"],
            "d_imag": own_load + (after["cgd"] + after["cgs_p"] + after["cgs_n"] if after else load),
            "l_real": 0.0 if first else -(own["gm_p"] + own["gm_n"]),
            "l_imag": 0.0 if first else own["cgd"],
            "u_imag": after["cgd"] if after else 0.0,
            "b_supply_real": own["gm_p"] + own["gds_p"],
            "b_supply_imag": own["cds_p"] + (after["cgs_p"] if after else 0.0),
            "b_ground_real": own["gm_n"] + own["gds_n"],
            "b_ground_imag": own["cds_n"] + (after["cgs_n"] if after else 0.0),
        }
    return rows
