import numpy as np
import scipy.sparse as sparse

from .. import IpmorError
from ..network import moment


def dc_moment(matrices, N):
    """B'G^-1 B of the part of the net that is C-orthogonal to its constant modes N.

    G is singular on the constant modes, so the solve runs on G + a CN (N'CN)^-1 N'C, which
    equals G on that part and forces the solution to be C-orthogonal to N. The scale a brings
    the border to the size of G, so that the pivots of the solve stay apart from rounding.
    """
    if N.shape[1] == 0:
        return matrices.B.T @ moment(matrices.G, matrices.C, matrices.B, 0.0)
    CN = sparse.csc_matrix(matrices.C @ N)
    weights = np.linalg.inv(N.T @ (matrices.C @ N))
    border = CN @ sparse.csc_matrix(weights) @ CN.T
    scale = abs(matrices.G).max() / abs(border).max()
    bordered = sparse.csc_matrix(matrices.G + scale * border)
    driven = matrices.B - CN @ (weights @ (N.T @ matrices.B))
    solution = moment(bordered, matrices.C, driven, 0.0)
    return matrices.B.T @ solution


def elmore_time(matrices):
    """The largest Elmore delay of any port with every driver port grounded, and its port."""
    drivers = set(matrices.driver_columns())
    tied = {int(np.argmax(matrices.B[:, k])) for k in drivers}
    free = [i for i in range(matrices.size) if i not in tied]
    G = sparse.csc_matrix(matrices.G)[free][:, free]
    C = sparse.csc_matrix(matrices.C)[free][:, free]
    times = moment(G, C, C @ np.ones(len(free)), 0.0)
    where = {node: k for k, node in enumerate(free)}
    found = {matrices.ports[k]: times[where[int(np.argmax(matrices.B[:, k]))]]
             for k in range(len(matrices.ports)) if k not in drivers}
    if not found:
        raise IpmorError("no port is left free once the drivers are grounded")
    port = max(found, key=lambda name: (found[name], name))
    return found[port], port


def transfer(matrices, s):
    """B'(G + sC)^-1 B of the bare net at a real point s > 0."""
    return matrices.B.T @ moment(matrices.G, matrices.C, matrices.B, s)


def point_matrix(matrices, N, point):
    """The transfer matrix that SVDMOR and DeMOR take apart: 'dc' or 'sr' (s = 1/tau)."""
    if point == "dc":
        return dc_moment(matrices, N)
    if point == "sr":
        tau, _ = elmore_time(matrices)
        return transfer(matrices, 1.0 / tau)
    raise IpmorError(f"transfer point {point!r} is neither dc nor sr")
