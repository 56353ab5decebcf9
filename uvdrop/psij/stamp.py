from dataclasses import dataclass

import numpy as np

from ..errors import UvdropError
from . import thomas

SOURCES = ("supply", "ground")
RAILS = {"supply": "vddn", "ground": "vssn"}
CHAIN_INPUT = "in"
GROUND = "0"
GATE = 1


@dataclass
class StageSystem:
    """One stage's nodal matrices at every sample of an edge, with currents leaving each node.

    Rows and the first columns are the stage's unknown nodes, its ports first; the last two columns are
    the rails, whose small-signal voltages are the noise. The chain input and the clean ground carry no
    small-signal voltage and are dropped.
    """

    index: int
    ports: tuple
    nodes: tuple
    conductance: np.ndarray
    capacitance: np.ndarray

    @property
    def port_count(self):
        return len(self.ports)


def _device_arrays(device, name, samples):
    try:
        conductance = np.asarray(device["G"], dtype=float)
        capacitance = np.asarray(device["C"], dtype=float)
        terminals = [str(node) for node in device["terminals"]]
    except (KeyError, TypeError, ValueError):
        raise UvdropError(f"the AC result of device {name} lacks its terminals, G or C") from None
    if conductance.shape != (samples, 4, 4) or capacitance.shape != (samples, 4, 4) or len(terminals) != 4:
        raise UvdropError(f"the AC result of device {name} holds G {conductance.shape} and C {capacitance.shape}, not ({samples}, 4, 4)")
    if not (np.all(np.isfinite(conductance)) and np.all(np.isfinite(capacitance))):
        raise UvdropError(f"the AC result of device {name} holds a value that is not finite")
    return terminals, conductance, capacitance


def stage_system(stage, extraction, output_node, input_node):
    """Stamp one stage: its extracted RC network as it is and each transistor's admittance at each sample."""
    samples = len(extraction["times"])
    found = extraction["devices"]
    missing = [device.name for device in stage.devices if device.name not in found or found[device.name].get("stage") != stage.index]
    if missing or not stage.devices:
        raise UvdropError(f"the AC result holds no admittance of {', '.join(missing) or 'any device'} of stage {stage.index}")

    ports = (output_node,) if input_node == CHAIN_INPUT else (input_node, output_node)
    nodes = ports + tuple(node for node in stage.internal if node not in ports)
    index = {node: position for position, node in enumerate(nodes)}
    for column, source in enumerate(SOURCES):
        index[RAILS[source]] = len(nodes) + column
    size = len(nodes)

    conductance = np.zeros((samples, size, size + len(SOURCES)))
    capacitance = np.zeros((samples, size, size + len(SOURCES)))

    # the chain input and the clean ground carry no small-signal voltage, so their rows and columns go
    def scatter(target, terminals, block):
        unknown = [node for node in terminals if node not in index and node not in (CHAIN_INPUT, GROUND)]
        if unknown:
            raise UvdropError(f"stage {stage.index} stamps node {unknown[0]}, which is neither its port, its own node nor a rail")
        for row, row_node in enumerate(terminals):
            if row_node not in index or index[row_node] >= size:
                continue
            for column, column_node in enumerate(terminals):
                if column_node in index:
                    target[..., index[row_node], index[column_node]] += block[..., row, column]

    for first, second, ohms in stage.resistors:
        if not ohms > 0:
            raise UvdropError(f"stage {stage.index}: resistor between {first} and {second} of {ohms} ohm")
        scatter(conductance, (first, second), np.array([[1, -1], [-1, 1]]) / ohms)
    for first, second, farads in stage.capacitors:
        scatter(capacitance, (first, second), np.array([[1, -1], [-1, 1]]) * farads)

    devices = {device.name: found[device.name] for device in stage.devices}
    for name, device in sorted(devices.items()):
        terminals, device_conductance, device_capacitance = _device_arrays(device, name, samples)
        scatter(conductance, terminals, device_conductance)
        scatter(capacitance, terminals, device_capacitance)

    return StageSystem(stage.index, ports, nodes, conductance, capacitance)


def chain_systems(stages, extraction, outputs, inputs):
    return [stage_system(stage, extraction, output, given) for stage, output, given in zip(stages, outputs, inputs)]


def solve_chain(blocks, load, load_injection=None):
    """Solve the chain's nodal equations stage by stage.

    blocks holds, for each stage, its matrix over its unknown nodes (ports first) and the currents
    injected into those nodes, one column per right-hand side. Each stage's internal nodes are removed
    by Kron reduction, which leaves a tridiagonal system in the stage outputs; the Thomas algorithm solves
    it, and the internal nodes follow by back substitution. load is the admittance from the last output
    to the clean ground, and load_injection the current it injects. Returns each stage's node voltages.
    """
    count = len(blocks)
    columns = blocks[0][1].shape[1]
    kind = np.result_type(*(matrix for matrix, _ in blocks), *(injection for _, injection in blocks), load, float)
    lower = np.zeros(count, dtype=kind)
    diagonal = np.zeros(count, dtype=kind)
    upper = np.zeros(count, dtype=kind)
    right = np.zeros((count, columns), dtype=kind)
    reduced = []

    for stage, (matrix, injection) in enumerate(blocks):
        ports = 1 if stage == 0 else 2
        inner = np.linalg.solve(matrix[ports:, ports:], np.hstack([matrix[ports:, :ports], injection[ports:]])) if matrix.shape[0] > ports else np.zeros((0, ports + columns), dtype=kind)
        port_matrix = matrix[:ports, :ports] - matrix[:ports, ports:] @ inner[:, :ports]
        port_injection = injection[:ports] - matrix[:ports, ports:] @ inner[:, ports:]
        reduced.append(inner)

        output = ports - 1
        diagonal[stage] += port_matrix[output, output]
        right[stage] += port_injection[output]
        if stage:
            diagonal[stage - 1] += port_matrix[0, 0]
            upper[stage - 1] += port_matrix[0, output]
            lower[stage] += port_matrix[output, 0]
            right[stage - 1] += port_injection[0]

    diagonal[-1] += load
    if load_injection is not None:
        right[-1] += load_injection

    outputs = thomas.solve(lower, diagonal, upper, right)

    voltages = []
    for stage, inner in enumerate(reduced):
        ports = outputs[stage : stage + 1] if stage == 0 else outputs[stage - 1 : stage + 1]
        count_ports = ports.shape[0]
        internal = inner[:, count_ports:] - inner[:, :count_ports] @ ports
        voltages.append(np.vstack([ports, internal]))
    return voltages
