from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from . import IpmorError

PIVOT = 1e-12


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


def moment(G, C, B, s, N=None):
    """Solve (G + sC) M = B with one sparse LU.

    With the constant modes N of a net with floating wires, the solve runs on the C-orthogonal
    remainder: [G + sC, CN; N'C, 0] [M; Y] = [B; 0], so that M is C-orthogonal to N. The border is
    scaled to the size of G + sC to keep the pivots of the solve apart from rounding.
    """
    A = sparse.csc_matrix(G + s * C)
    right = np.asarray(B, dtype=float)
    floating = 0 if N is None else N.shape[1]
    if floating:
        CN = sparse.csc_matrix(C @ N)
        scale = abs(A).max() / abs(CN).max()
        A = sparse.bmat([[A, scale * CN], [scale * CN.T, None]], format="csc")
        right = np.concatenate([right, np.zeros((floating,) + right.shape[1:])])
    try:
        lu = sparse_linalg.splu(A)
    except RuntimeError as error:
        raise IpmorError(f"G + sC is singular at s = {s:g}: {error}") from None
    pivots = abs(lu.U.diagonal())
    if pivots.max() == 0.0 or pivots.min() < PIVOT * pivots.max():
        raise IpmorError(f"G + sC is singular at s = {s:g}: smallest pivot {pivots.min():.3g} "
                         f"against {pivots.max():.3g}")
    M = lu.solve(right)
    if not np.all(np.isfinite(M)):
        raise IpmorError(f"G + sC is singular at s = {s:g}")
    return M[:M.shape[0] - floating]
