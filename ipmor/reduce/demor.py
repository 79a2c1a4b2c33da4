from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import IpmorError
from . import ReducedModel
from .prima import krylov_basis
from .project import project
from .shared import constant_modes, remainder_basis, shared_block
from .transfer import point_matrix

THRESHOLDS = (0.01, 0.03, 0.1, 0.3)
SINGULAR = 1e12


def relative_gain_array(H):
    """Lambda = H o H^-T, refused where H cannot be inverted."""
    H = np.asarray(H, dtype=float)
    if H.ndim != 2 or H.shape[0] != H.shape[1] or H.size == 0:
        raise IpmorError(f"the RGA needs a square transfer matrix, not one of shape {H.shape}")
    if not np.all(np.isfinite(H)) or np.linalg.cond(H) > SINGULAR:
        raise IpmorError(f"the transfer matrix is singular (condition {np.linalg.cond(H):.3g}), so it has no RGA")
    return H * np.linalg.inv(H).T


def scaled(gains):
    """Each entry as |lambda| where |lambda| <= 1 and 1/|lambda| where it is larger."""
    size = np.abs(gains)
    with np.errstate(divide="ignore"):
        return np.where(size <= 1.0, size, 1.0 / size)


def dominant_inputs(weights, threshold):
    """For each output i: input i and every input whose scaled entry reaches the threshold."""
    count = weights.shape[0]
    return [tuple(sorted({i} | {j for j in range(count) if weights[i, j] >= threshold})) for i in range(count)]


def sparsity(weights, threshold):
    """The share of scaled entries at or above the threshold."""
    return float((weights >= threshold).mean())


def rga_weights(matrices, point):
    return scaled(relative_gain_array(point_matrix(matrices, constant_modes(matrices), point)))


def submodel(matrices, N, output, inputs, moments, termination):
    """The block of one output: the Krylov space of its dominant inputs, every input kept, output i alone."""
    ports = list(matrices.ports)
    V = krylov_basis(matrices, moments, termination, start=matrices.B[:, list(inputs)])
    rest = V if N.shape[1] == 0 else remainder_basis(matrices, N, V)
    return project(matrices, rest, inputs=ports, outputs=[ports[output]])


def demor(matrices, threshold, moments, point, termination, jobs=1):
    """The shared block, if any, and one submodel per output, built in parallel by count."""
    N = constant_modes(matrices)
    chosen = dominant_inputs(rga_weights(matrices, point), threshold)
    settings = {"threshold": threshold, "moments": moments, "point": point, "termination_siemens": termination}
    model = ReducedModel(method="demor", settings=settings, ports=list(matrices.ports))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        blocks = list(pool.map(lambda pair: submodel(matrices, N, pair[0], pair[1], moments, termination),
                               enumerate(chosen)))
    shared = [shared_block(matrices, N)] if N.shape[1] else []
    model.blocks = shared + blocks
    # the order is the shared block and the largest submodel, as the paper counts it
    model.order = sum(block.order for block in shared) + max(block.order for block in blocks)
    return model


def demor_sweep(matrices, termination, moments=(1, 2, 3, 4)):
    """Thresholds, block moments and points in order of increasing order; thresholds with equal inputs once."""
    from .svdmor import points_of

    found = []
    for point in points_of(matrices):
        weights = rga_weights(matrices, point)
        groups = {}
        for threshold in THRESHOLDS:
            groups.setdefault(tuple(dominant_inputs(weights, threshold)), []).append(threshold)
        for thresholds in groups.values():
            for count in moments:
                threshold = max(thresholds)
                model = demor(matrices, threshold, count, point, termination)
                if model.order <= matrices.size:
                    settings = {"threshold": threshold, "moments": count, "point": point,
                                "termination_siemens": termination}
                    found.append((model.order, model.states, point, threshold, count, settings, tuple(thresholds)))
    return [entry[5] for entry in sorted(found, key=lambda entry: entry[:5])]


def impedance(model, omega):
    """Z(j omega) of a model at the ports, summed over its blocks."""
    ports = list(model.ports)
    Z = np.zeros((len(ports), len(ports)), dtype=complex)
    for block in model.blocks:
        rows = [ports.index(port) for port in block.outputs]
        columns = [ports.index(port) for port in block.inputs]
        Z[np.ix_(rows, columns)] += block.L.T @ np.linalg.solve(block.G + 1j * omega * block.C, block.B)
    return Z


# a smallest eigenvalue this far below zero, against the largest entry of Z, is rounding
ROUNDING = 1e-9


def passivity(model, low=1e6, high=1e11, per_decade=40):
    """The smallest eigenvalue of the Hermitian part of Z(j omega) over a logarithmic sweep, its frequency,
    and whether the model is passive there."""
    count = int(round(np.log10(high / low) * per_decade)) + 1
    worst = (np.inf, None, True)
    for frequency in np.logspace(np.log10(low), np.log10(high), count):
        Z = impedance(model, 2 * np.pi * frequency)
        value = float(np.linalg.eigvalsh((Z + Z.conj().T) / 2).min())
        passive = value >= -ROUNDING * float(np.abs(Z).max())
        if value < worst[0]:
            worst = (value, float(frequency), worst[2] and passive)
        elif not passive:
            worst = (worst[0], worst[1], False)
    return worst
