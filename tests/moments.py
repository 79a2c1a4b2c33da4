import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.sparse as sparse

from ipmor.network import Matrices, assemble
from ipmor.spef import read_spef

CASES = Path(__file__).resolve().parent / "cases"
PINS = {"pad0": ("pad", "pad0"), "pad1": ("pad", "pad1"), "tap0": ("tap", "tap0"), "tap1": ("tap", "tap1")}
NETS = ("rc_two", "wires_two", "mesh_two", "grid")
FLOATING = ("rc_two", "wires_two")

# an eigenvalue below ZERO of the largest is a constant mode, and none may fall between ZERO and GAP
ZERO = 1e-9
GAP = 1e-6


def grid():
    """A 2 x 5 mesh with two pads to the reference and three taps, so nothing floats."""
    rows, columns = 2, 5
    size = rows * columns
    G = np.zeros((size, size))
    C = np.zeros((size, size))

    def node(row, column):
        return row * columns + column

    def join(target, first, second, value):
        target[first, first] += value
        target[second, second] += value
        target[first, second] -= value
        target[second, first] -= value

    for row in range(rows):
        for column in range(columns - 1):
            join(G, node(row, column), node(row, column + 1), 1.0 / (60.0 + 15.0 * column + 25.0 * row))
    for column in range(columns):
        join(G, node(0, column), node(1, column), 1.0 / (90.0 + 10.0 * column))
    G[node(0, 0), node(0, 0)] += 1.0 / 40.0
    G[node(1, 4), node(1, 4)] += 1.0 / 70.0

    for index in range(size):
        C[index, index] += (1.0 + 0.37 * index) * 1e-15
    join(C, node(0, 2), node(1, 3), 0.8e-15)

    taps = [node(0, 4), node(1, 0), node(1, 2)]
    B = np.zeros((size, len(taps)))
    for k, index in enumerate(taps):
        B[index, k] = 1.0
    return Matrices(G=sparse.csc_matrix(G), C=sparse.csc_matrix(C), B=B, ports=[f"tap{k}" for k in range(len(taps))],
                    roles=["tap"] * len(taps), nodes=[f"g{index}" for index in range(size)])


def load(name):
    if name == "grid":
        return grid()
    if name == "mesh_two":
        return assemble(read_spef(CASES / "mesh_two.spef", supply=(), pins=PINS))
    return assemble(read_spef(CASES / f"{name}.spef", supply=()))


@dataclass
class Expansion:
    """Z(s) = residue / s + sum_j moments[j] s^j at s = 0."""
    residue: np.ndarray
    moments: list
    constant_modes: int
    direct: np.ndarray = None
    series: np.ndarray = None


def split_modes(values):
    """A mask of the zero eigenvalues; an eigenvalue too small to call either way is refused."""
    scale = np.abs(values).max()
    if scale == 0.0:
        return np.ones(len(values), dtype=bool)
    zero = np.abs(values) < ZERO * scale
    unclear = ~zero & (np.abs(values) < GAP * scale)
    if unclear.any():
        raise ValueError(f"eigenvalue {values[unclear][0]:.4g} against {scale:.4g} is neither zero nor clear of it")
    return zero


def laurent(values, left, right, count):
    """Residue and first count moments of sum_k left[k]' right[k] / (values[k] + s)."""
    zero = split_modes(values)
    residue = left[zero].T @ right[zero]
    inverse = 1.0 / values[~zero]
    moments = []
    for j in range(count):
        weights = (-1.0) ** j * inverse ** (j + 1)
        moments.append(left[~zero].T @ (weights[:, None] * right[~zero]))
    return residue, moments, int(zero.sum())


def bare_expansion(matrices, count):
    """Residue and block moments of B'(G + sC)^-1 B from the dense pencil (G, C)."""
    G = matrices.G.toarray()
    C = matrices.C.toarray()
    values, vectors = scipy.linalg.eigh(G, C)
    mapped = vectors.T @ matrices.B
    residue, moments, constant = laurent(values, mapped, mapped, count)
    return Expansion(residue=residue, moments=moments, constant_modes=constant)


@dataclass
class Subcircuit:
    ports: list
    reference: str
    nodes: list
    G: np.ndarray
    C: np.ndarray
    series: np.ndarray


def parse_subcircuit(text):
    """Nodal matrices of a subcircuit of R, C and VCCS elements, and the sense gain of each port."""
    lines = [line for line in text.splitlines() if line.strip()]
    header = lines[0].split()
    if header[0].lower() != ".subckt" or len(header) < 4:
        raise ValueError(f"first line {lines[0]!r} does not open a subcircuit with ports and a reference")
    if lines[-1].split()[:2] != [".ends", header[1]]:
        raise ValueError(f"last line {lines[-1]!r} does not close subcircuit {header[1]}")
    ports, reference = header[2:-1], header[-1]

    elements = []
    names = set()
    for line in lines[1:-1]:
        fields = line.split()
        kind = fields[0][0].upper()
        if fields[0] in names:
            raise ValueError(f"element {fields[0]} is written twice")
        names.add(fields[0])
        if kind in "RC" and len(fields) == 4:
            elements.append((kind, fields[1:3], float(fields[3])))
        elif kind == "G" and len(fields) == 6:
            elements.append((kind, fields[1:5], float(fields[5])))
        else:
            raise ValueError(f"unknown element line {line!r}")

    nodes = list(ports)
    for _, pins, _ in elements:
        for pin in pins:
            if pin != reference and pin not in nodes:
                nodes.append(pin)
    index = {node: k for k, node in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    C = np.zeros((len(nodes), len(nodes)))

    def add(target, row, column, value):
        if row != reference and column != reference:
            target[index[row], index[column]] += value

    sense = {}
    for kind, pins, value in elements:
        if kind in "RC":
            if value == 0.0:
                raise ValueError(f"{kind} element of value zero between {pins[0]} and {pins[1]}")
            target, amount = (G, 1.0 / value) if kind == "R" else (C, value)
            first, second = pins
            add(target, first, first, amount)
            add(target, second, second, amount)
            add(target, first, second, -amount)
            add(target, second, first, -amount)
            continue

        # the current g (v(c+) - v(c-)) leaves n+ and enters n-
        plus, minus, control_plus, control_minus = pins
        add(G, plus, control_plus, value)
        add(G, plus, control_minus, -value)
        add(G, minus, control_plus, -value)
        add(G, minus, control_minus, value)
        if plus in ports and minus == reference and control_plus == plus and control_minus not in (reference, *ports):
            if plus in sense:
                raise ValueError(f"port {plus} has two sense elements")
            sense[plus] = value

    missing = [port for port in ports if port not in sense]
    if missing:
        raise ValueError(f"port {missing[0]} has no sense element")
    series = np.array([1.0 / sense[port] for port in ports])
    return Subcircuit(ports=ports, reference=reference, nodes=nodes, G=G, C=C, series=series)


def exact(matrix):
    return [[Fraction(float(value)) for value in row] for row in np.asarray(matrix)]


def to_float(matrix):
    return np.array([[float(value) for value in row] for row in matrix]).reshape(len(matrix), -1)


def transpose(matrix):
    return [list(column) for column in zip(*matrix)]


def product(left, right):
    width = len(right[0]) if right else 0
    found = [[Fraction(0)] * width for _ in left]
    for i, row in enumerate(left):
        for k, value in enumerate(row):
            if value:
                for j, other in enumerate(right[k]):
                    if other:
                        found[i][j] += value * other
    return found


def exact_solve(matrix, right):
    """X with matrix X = right, by Gaussian elimination in rationals."""
    size = len(matrix)
    rows = [list(matrix[i]) + list(right[i]) for i in range(size)]
    for column in range(size):
        pivot = next((i for i in range(column, size) if rows[i][column]), None)
        if pivot is None:
            raise ValueError("the nodes without a capacitor have no unique solution")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        lead = rows[column][column]
        rows[column] = [value / lead for value in rows[column]]
        for i in range(size):
            factor = rows[i][column]
            if i != column and factor:
                rows[i] = [value - factor * other for value, other in zip(rows[i], rows[column])]
    return [row[size:] for row in rows]


def realised_expansion(text, count):
    """Residue and block moments of a written subcircuit, the series term of its sense elements taken
    out of the s^0 term.

    Nodes without a capacitor are eliminated, which leaves the pencil of the state nodes, and the
    expansion comes from the eigendecomposition of its state matrix.
    """
    circuit = parse_subcircuit(text)
    size, width = len(circuit.nodes), len(circuit.ports)
    ports = np.zeros((size, width))
    ports[np.arange(width), np.arange(width)] = 1.0

    stored = (circuit.C != 0.0).any(axis=0) | (circuit.C != 0.0).any(axis=1)
    state, other = np.flatnonzero(stored), np.flatnonzero(~stored)
    G_ss = circuit.G[np.ix_(state, state)]
    G_so = circuit.G[np.ix_(state, other)]
    G_os = circuit.G[np.ix_(other, state)]
    G_oo = circuit.G[np.ix_(other, other)]
    C_ss = circuit.C[np.ix_(state, state)]
    B_s, B_o = ports[state], ports[other]

    # eliminate in rationals. The sense gain of 1e3 S times the rounding of v(port) - v(sense) in a
    # float solve leaves a state conductance that moves the moments by up to 1e-10.
    G_so, G_os, G_oo, B_o = (exact(matrix) for matrix in (G_so, G_os, G_oo, B_o))
    through_state = exact_solve(G_oo, G_os)
    through_port = exact_solve(G_oo, B_o)
    G_r = G_ss - to_float(product(G_so, through_state))
    B_r = B_s - to_float(product(G_so, through_port))
    L_r = B_s - to_float(product(transpose(through_state), B_o))
    direct = to_float(product(transpose(B_o), through_port))

    if np.linalg.cond(C_ss) > 1e12:
        raise ValueError("the capacitors of the state nodes are singular")
    values, vectors = scipy.linalg.eig(np.linalg.solve(C_ss, G_r))
    if np.abs(values.imag).max() > 0.0 or np.abs(vectors.imag).max() > 0.0:
        raise ValueError("the state matrix of an RC model has a complex eigenvalue")
    values, vectors = values.real, vectors.real
    if np.linalg.cond(vectors) > 1e8:
        raise ValueError("the state matrix is not diagonalisable to working accuracy")
    left = vectors.T @ L_r
    right = np.linalg.solve(vectors, np.linalg.solve(C_ss, B_r))
    residue, moments, constant = laurent(values, left, right, count)
    moments[0] = moments[0] + direct - np.diag(circuit.series)
    return Expansion(residue=residue, moments=moments, constant_modes=constant, direct=direct,
                     series=circuit.series)


def relative(found, wanted):
    """Largest entry of the difference against the largest entry of the wanted matrix."""
    size = np.abs(wanted).max()
    if size == 0.0:
        return 0.0 if np.abs(found).max() == 0.0 else np.inf
    return float(np.abs(found - wanted).max() / size)


def prima_mismatches(matrices, moments):
    """The mismatch of the residue and of the first 2m block moments of a written PRIMA model.

    The Krylov space gives the first m, and the congruence with W = V and L = B the next m. Only
    the next m see a wrong block after the first, because the first block alone holds M0 and M1.
    """
    from ipmor.realise import subcircuit
    from ipmor.reduce.prima import prima

    text, _ = subcircuit(prima(matrices, moments), "model")
    found = realised_expansion(text, 2 * moments)
    wanted = bare_expansion(matrices, 2 * moments)
    if found.constant_modes != wanted.constant_modes:
        raise ValueError(f"the model has {found.constant_modes} constant modes, the net {wanted.constant_modes}")
    mismatches = {"residue": relative(found.residue, wanted.residue)}
    for j in range(2 * moments):
        mismatches[f"M{j}"] = relative(found.moments[j], wanted.moments[j])
    return mismatches


def main(names):
    import ipmor

    worst = max(max(prima_mismatches(load(name), moments).values()) for name in names for moments in (1, 2, 3))
    print(f"ipmor {Path(ipmor.__file__).resolve().parent}")
    print(f"worst {worst:.6e}")


if __name__ == "__main__":
    main(sys.argv[1:])
