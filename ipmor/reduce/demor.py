from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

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


def check_threshold(settings, where, ports=None):
    """Scaled RGA entries lie in 0 to 1, so a threshold of 0 takes every input and one above 1 none but i."""
    threshold = settings["threshold"]
    # nan fails both comparisons, so it is refused here too
    if not 0 < threshold <= 1:
        raise IpmorError(f"{where}: settings threshold must lie in 0 < threshold <= 1, not {threshold!r}")


def largest_input_set(matrices, settings):
    """The largest set of dominant inputs of any output at the threshold and point of the settings."""
    chosen = dominant_inputs(rga_weights(matrices, settings["point"]), settings["threshold"])
    return max(len(inputs) for inputs in chosen)


def submodel(matrices, N, output, inputs, moments):
    """The block of one output: the Krylov space of its dominant inputs, every input kept, output i alone."""
    ports = list(matrices.ports)
    V = krylov_basis(matrices, moments, start=matrices.B[:, list(inputs)], N=N)
    rest = V if N.shape[1] == 0 else remainder_basis(matrices, N, V)
    return project(matrices, rest, inputs=ports, outputs=[ports[output]])


def demor(matrices, threshold, moments, point, jobs=1):
    """The shared block, if any, and one submodel per output, built in parallel by count."""
    N = constant_modes(matrices)
    chosen = dominant_inputs(rga_weights(matrices, point), threshold)
    settings = {"threshold": threshold, "moments": moments, "point": point}
    model = ReducedModel(method="demor", settings=settings, ports=list(matrices.ports))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        blocks = list(pool.map(lambda pair: submodel(matrices, N, pair[0], pair[1], moments),
                               enumerate(chosen)))
    shared = [shared_block(matrices, N)] if N.shape[1] else []
    model.blocks = shared + blocks
    # the order is the shared block and the largest submodel, as the paper counts it
    model.order = sum(block.order for block in shared) + max(block.order for block in blocks)
    return model


def demor_sweep(matrices, moments=(1, 2, 3, 4)):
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
                model = demor(matrices, threshold, count, point)
                if model.order <= matrices.size:
                    settings = {"threshold": threshold, "moments": count, "point": point}
                    found.append((model.order, model.states, point, threshold, count, settings, tuple(thresholds)))
    return [entry[5] for entry in sorted(found, key=lambda entry: entry[:5])]


def impedance(model, omega):
    """Z(j omega) of a model at the ports, summed over its blocks."""
    return port_sum(model, lambda block: block.L.T @ np.linalg.solve(block.G + 1j * omega * block.C, block.B),
                    complex)


# K, the 1/omega^2 term and the sweep are judged against this share of their own scale
ROUNDING = 1e-9
PER_DECADE = 40


@dataclass
class Passivity:
    symmetric: bool
    asymmetry: float
    damping: bool
    damping_min: float
    sweep: bool
    sweep_min: float
    sweep_hz: float
    low_hz: float
    high_hz: float

    @property
    def passive(self):
        return self.symmetric and self.damping and self.sweep


def port_sum(model, term, kind=float):
    """A port matrix summed over the blocks of term(block), which maps a block's inputs to its outputs."""
    ports = list(model.ports)
    total = np.zeros((len(ports), len(ports)), dtype=kind)
    for block in model.blocks:
        rows = [ports.index(port) for port in block.outputs]
        columns = [ports.index(port) for port in block.inputs]
        total[np.ix_(rows, columns)] += term(block)
    return total


def poles(model):
    """Nonzero poles of every block in rad/s, from G x = lambda C x."""
    found = []
    for block in model.blocks:
        values = np.linalg.eigvals(np.linalg.solve(block.C, block.G)).real
        scale = max(abs(values).max(), 1.0) if values.size else 1.0
        found += [value for value in values if value > ROUNDING * scale]
    if not found:
        raise IpmorError(f"{model.method} model has no nonzero pole to sweep between")
    return min(found), max(found)


def passivity(model, per_decade=PER_DECADE):
    """Passivity on the whole axis.

    At high frequency Z(j omega) tends to -jK/omega + P/omega^2 with K = sum L'C^-1 B and
    P = sum L'C^-1 G C^-1 B, so K must be symmetric and the symmetric part of P positive
    semidefinite; between the poles the Hermitian part of Z is swept from a tenth of the smallest
    nonzero pole to ten times the largest.
    """
    K = port_sum(model, lambda block: block.L.T @ np.linalg.solve(block.C, block.B))
    asymmetry = float(np.abs(K - K.T).max() / max(np.abs(K).max(), np.finfo(float).tiny))
    P = port_sum(model, lambda block: block.L.T @ np.linalg.solve(
        block.C, block.G @ np.linalg.solve(block.C, block.B)))
    damping_min = float(np.linalg.eigvalsh((P + P.T) / 2).min())
    damping = damping_min >= -ROUNDING * max(np.abs(P).max(), np.finfo(float).tiny)

    low, high = poles(model)
    count = int(np.ceil(np.log10(100 * high / low) * per_decade)) + 1
    sweep_min, sweep_hz, sweep = np.inf, None, True
    for omega in np.logspace(np.log10(low / 10), np.log10(10 * high), count):
        Z = impedance(model, omega)
        value = float(np.linalg.eigvalsh((Z + Z.conj().T) / 2).min())
        if value < -ROUNDING * float(np.abs(Z).max()):
            sweep = False
        if value < sweep_min:
            sweep_min, sweep_hz = value, float(omega / (2 * np.pi))
    return Passivity(symmetric=asymmetry <= ROUNDING, asymmetry=asymmetry, damping=damping,
                     damping_min=damping_min, sweep=sweep, sweep_min=sweep_min, sweep_hz=sweep_hz,
                     low_hz=float(low / 20 / np.pi), high_hz=float(10 * high / 2 / np.pi))
