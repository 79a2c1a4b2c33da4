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
    return f"{number:.12g}"


def subcircuit(model, name, reference="ref"):
    """SPICE subcircuit of a ReducedModel in the eigenbasis: one node per state."""
    if len(model.blocks) != 1:
        raise IpmorError(f"{model.method} model has {len(model.blocks)} blocks; the writer takes one")
    ports = list(model.ports)
    lines = [f".subckt {name} {' '.join(ports)} {reference}"]
    root = np.sqrt(STATE_CAP)
    counts = {"capacitors": 0, "resistors": 0, "vccs": 0, "states": 0}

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
        for k, port in enumerate(ports):
            sense = f"x{number}_{k}"
            for j, state in enumerate(states):
                gain = inject[j, k] * SENSE
                if gain != 0.0:
                    lines.append(f"G{state}_{k} {reference} {state} {port} {sense} {_value(gain)}")
                    counts["vccs"] += 1

        # outputs on helper nodes
        for k in range(len(ports)):
            sense = f"x{number}_{k}"
            lines.append(f"R{sense} {sense} {reference} 1")
            counts["resistors"] += 1
            for j, state in enumerate(states):
                gain = output[k, j]
                if gain != 0.0:
                    lines.append(f"G{sense}_{j} {reference} {sense} {state} {reference} {_value(gain)}")
                    counts["vccs"] += 1

    # port sense, 1 mohm in series with the model's port voltage
    for k, port in enumerate(ports):
        lines.append(f"Gsense{k} {port} {reference} {port} x0_{k} {_value(SENSE)}")
        counts["vccs"] += 1
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", counts
