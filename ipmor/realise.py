import numpy as np
import scipy.linalg

from . import IpmorError

STATE_CAP = 1e-15
SENSE = 1e3
ZERO = 1e-9


def eigenbasis(block):
    """Phi and lambda of G Phi = C Phi Lambda with Phi' C Phi = I."""
    try:
        values, vectors = scipy.linalg.eigh(block.G, block.C)
    except np.linalg.LinAlgError as error:
        raise IpmorError(f"reduced C is not positive definite: {error}") from None
    scale = max(abs(values).max(), 1.0)
    if values.min() < -ZERO * scale:
        raise IpmorError(f"reduced G has a negative eigenvalue {values.min():.4g}, so the model is not passive")
    values = np.where(values < ZERO * scale, 0.0, values)
    return values, vectors


def _value(number):
    return f"{number:.17g}"


def subcircuit(model, name, reference="ref"):
    """SPICE subcircuit of a ReducedModel in the eigenbasis of each block: one node per state.

    Every port has one sense node. Each block injects the sensed current of its input ports
    into its states and adds its output voltages into the sense nodes of its output ports.
    """
    ports = list(model.ports)
    if not model.blocks:
        raise IpmorError(f"{model.method} model has no block")
    for number, block in enumerate(model.blocks):
        unknown = [port for port in (*block.inputs, *block.outputs) if port not in ports]
        if unknown:
            raise IpmorError(f"{model.method} model: block {number} names port {unknown[0]}, which the model has not")
        if block.B.shape != (block.order, len(block.inputs)) or block.L.shape != (block.order, len(block.outputs)):
            raise IpmorError(f"{model.method} model: block {number} has a port map of the wrong shape")
    driven = {port for block in model.blocks for port in block.outputs}
    missing = [port for port in ports if port not in driven]
    if missing:
        raise IpmorError(f"{model.method} model: no block adds to the voltage of port {missing[0]}")

    lines = [f".subckt {name} {' '.join(ports)} {reference}"]
    root = np.sqrt(STATE_CAP)
    counts = {"capacitors": 0, "resistors": 0, "vccs": 0, "states": 0}
    sense = {port: f"x{k}" for k, port in enumerate(ports)}

    for number, block in enumerate(model.blocks):
        values, vectors = eigenbasis(block)
        inject = root * (vectors.T @ block.B)
        output = root * (block.L.T @ vectors)
        states = [f"s{number}_{j}" for j in range(len(values))]

        # states
        for state, value in zip(states, values):
            lines.append(f"C{state} {state} {reference} {_value(STATE_CAP)}")
            counts["capacitors"] += 1
            if value > 0.0:
                lines.append(f"R{state} {state} {reference} {_value(1.0 / (STATE_CAP * value))}")
                counts["resistors"] += 1
        counts["states"] += len(states)

        # port currents into the states
        for k, port in enumerate(block.inputs):
            for j, state in enumerate(states):
                gain = inject[j, k] * SENSE
                if gain != 0.0:
                    lines.append(f"G{state}_i{ports.index(port)} {reference} {state} {port} {sense[port]} "
                                 f"{_value(gain)}")
                    counts["vccs"] += 1

        # outputs into the sense nodes
        for k, port in enumerate(block.outputs):
            for j, state in enumerate(states):
                gain = output[k, j]
                if gain != 0.0:
                    lines.append(f"G{state}_o{ports.index(port)} {reference} {sense[port]} {state} {reference} "
                                 f"{_value(gain)}")
                    counts["vccs"] += 1

    # sense nodes, and 1 mohm in series with the model's port voltage
    for k, port in enumerate(ports):
        lines.append(f"R{sense[port]} {sense[port]} {reference} 1")
        counts["resistors"] += 1
        lines.append(f"Gsense{k} {port} {reference} {port} {sense[port]} {_value(SENSE)}")
        counts["vccs"] += 1
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", counts
