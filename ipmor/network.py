from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from . import IpmorError

PIVOT = 1e-12

# driver ports of a floating bus are tied to the reference by 1 kOhm while a Krylov space is built
TERMINATION_SIEMENS = 1e-3


@dataclass
class Matrices:
    G: sparse.csc_matrix
    C: sparse.csc_matrix
    B: np.ndarray
    ports: list
    roles: list
    nodes: list

    @property
    def size(self):
        return self.G.shape[0]

    def driver_columns(self):
        return [k for k, role in enumerate(self.roles) if role == "driver"]


def assemble(network):
    """MNA matrices of a Network in SI units, ports in impedance form (B = L)."""
    index = network.index
    size = network.size

    def stamp(target, first, second, value):
        i, j = index[first], index[second]
        target[0].extend((i, j, i, j))
        target[1].extend((i, j, j, i))
        target[2].extend((value, value, -value, -value))

    g_entries = ([], [], [])
    for first, second, ohms in network.resistors:
        stamp(g_entries, first, second, 1.0 / ohms)
    for node, ohms in network.grounded_resistors:
        i = index[node]
        g_entries[0].append(i)
        g_entries[1].append(i)
        g_entries[2].append(1.0 / ohms)

    c_entries = ([], [], [])
    for node, farads in network.ground_caps:
        i = index[node]
        c_entries[0].append(i)
        c_entries[1].append(i)
        c_entries[2].append(farads)
    for first, second, farads in network.coupling_caps:
        stamp(c_entries, first, second, farads)

    G = sparse.csc_matrix((g_entries[2], (g_entries[0], g_entries[1])), shape=(size, size))
    C = sparse.csc_matrix((c_entries[2], (c_entries[0], c_entries[1])), shape=(size, size))
    B = np.zeros((size, len(network.ports)))
    for k, port in enumerate(network.ports):
        B[index[port.name], k] = 1.0
    return Matrices(G=G, C=C, B=B, ports=[port.name for port in network.ports],
                    roles=[port.role for port in network.ports], nodes=list(network.nodes))


def terminated(matrices, conductance=TERMINATION_SIEMENS):
    """G with a conductance to the reference at every driver port (Krylov spaces only)."""
    drivers = matrices.B[:, matrices.driver_columns()]
    return matrices.G + sparse.csc_matrix(conductance * drivers @ drivers.T)


def moment(G, C, B, s):
    """Solve (G + sC) M = B with one sparse LU."""
    A = sparse.csc_matrix(G + s * C)
    try:
        lu = sparse_linalg.splu(A)
    except RuntimeError as error:
        raise IpmorError(f"G + sC is singular at s = {s:g}: {error}") from None
    pivots = abs(lu.U.diagonal())
    if pivots.max() == 0.0 or pivots.min() < PIVOT * pivots.max():
        raise IpmorError(f"G + sC is singular at s = {s:g}: smallest pivot {pivots.min():.3g} "
                         f"against {pivots.max():.3g}")
    M = lu.solve(np.asarray(B, dtype=float))
    if not np.all(np.isfinite(M)):
        raise IpmorError(f"G + sC is singular at s = {s:g}")
    return M
