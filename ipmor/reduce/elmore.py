import math

import numpy as np
import scipy.sparse as sparse

from .. import IpmorError
from ..network import moment


def node_of(matrices, column):
    return int(np.argmax(matrices.B[:, column]))


def driven_moments(matrices, driver):
    """m0, m1 and m2 of v(node) / v(driver) at every node, the driver forced and every other driver grounded.

    Nodes that are grounded or forced get zeros, apart from the driver's own m0 of 1.
    """
    ports = list(matrices.ports)
    if driver not in ports or matrices.roles[ports.index(driver)] != "driver":
        raise IpmorError(f"{driver} is not a driver port")
    forced = node_of(matrices, ports.index(driver))
    grounded = {node_of(matrices, k) for k in matrices.driver_columns()}
    free = [i for i in range(matrices.size) if i not in grounded]
    G = sparse.csc_matrix(matrices.G)
    C = sparse.csc_matrix(matrices.C)
    G_ff, C_ff = G[free][:, free], C[free][:, free]
    G_fd = G[free][:, [forced]].toarray()
    C_fd = C[free][:, [forced]].toarray()
    m0 = moment(G_ff, C_ff, -G_fd, 0.0)
    m1 = moment(G_ff, C_ff, -(C_ff @ m0 + C_fd), 0.0)
    m2 = moment(G_ff, C_ff, -(C_ff @ m1), 0.0)
    full = np.zeros((3, matrices.size))
    full[:, free] = np.hstack([m0, m1, m2]).T
    full[0, forced] = 1.0
    return full


def estimates(matrices, driver, receivers, thresholds, edge):
    """Elmore wire delay and the spread of the impulse response at each receiver of one driver.

    The delay is the first moment. The slew that the wire adds to a step is the second central
    moment's root times ln((1 - lower) / (1 - upper)), the 20% to 80% span of a single pole.
    """
    m0, m1, m2 = driven_moments(matrices, driver)
    lower, upper = thresholds[f"slew_lower_{edge}"], thresholds[f"slew_upper_{edge}"]
    span = math.log((1.0 - lower) / (1.0 - upper)) / thresholds["slew_derate"]
    ports = list(matrices.ports)
    found = {}
    for receiver in receivers:
        node = node_of(matrices, ports.index(receiver))
        if abs(m0[node] - 1.0) > 1e-6:
            raise IpmorError(f"{receiver} is not on the wire of {driver} (DC gain {m0[node]:.4g})")
        delay = -m1[node]
        variance = 2.0 * m2[node] - m1[node] ** 2
        if delay <= 0 or variance < 0:
            raise IpmorError(f"{receiver}: moments of {driver} give no delay ({delay:.4g} s, {variance:.4g} s2)")
        found[receiver] = {"wire": delay, "spread": span * math.sqrt(variance)}
    return found


def receiver_slew(pin_slew, spread):
    """Slew at a receiver from the driver pin's slew and the wire's own spread, added in quadrature."""
    return math.sqrt(pin_slew ** 2 + spread ** 2)
