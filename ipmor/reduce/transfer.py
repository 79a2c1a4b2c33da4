import numpy as np
import scipy.sparse as sparse

from .. import IpmorError
from ..network import moment


def dc_moment(matrices, N):
    """B'G+ B of the part of the net that is C-orthogonal to its constant modes N (all of it when N is empty)."""
    return matrices.B.T @ moment(matrices.G, matrices.C, matrices.B, 0.0, N)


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
