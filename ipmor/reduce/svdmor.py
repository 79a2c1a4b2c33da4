import numpy as np

from .. import IpmorError
from .prima import krylov_basis, with_shared_block
from .shared import constant_modes
from .transfer import point_matrix

# symmetric nets have equal singular values, whose vectors would otherwise depend on rounding
GROUP = 1e-6


def rounded_rank(values, rank):
    """rank raised to the end of its group of equal singular values (values in decreasing order)."""
    if not 1 <= rank <= len(values):
        raise IpmorError(f"SVDMOR rank {rank} is outside 1 to {len(values)}")
    while rank < len(values) and values[rank] >= (1.0 - GROUP) * values[rank - 1]:
        rank += 1
    return rank


def check_rank(settings, where, ports=None):
    """A rank from 1 to the port count, where the net and so its ports are known."""
    rank = settings["rank"]
    if rank < 1 or (ports is not None and rank > ports):
        top = "the port count" if ports is None else ports
        raise IpmorError(f"{where}: settings rank {rank} is outside 1 to {top}")


def group_ends(values):
    return sorted({rounded_rank(values, rank) for rank in range(1, len(values) + 1)})


def terminal_basis(matrices, point):
    """Singular values and right singular vectors of the transfer matrix at the point."""
    H = point_matrix(matrices, constant_modes(matrices), point)
    _, values, right = np.linalg.svd((H + H.T) / 2)
    return values, right.T


def svdmor(matrices, rank, moments, point):
    """PRIMA on the terminal-reduced input B V_k, with the port map V_k V_k' on the reduced block."""
    values, vectors = terminal_basis(matrices, point)
    rank = rounded_rank(values, rank)
    # at full rank V_k V_k' is the identity, so the ports are kept as they are and the model is PRIMA's
    chosen = vectors[:, :rank] if rank < len(values) else np.eye(len(values))
    V = krylov_basis(matrices, moments, start=matrices.B @ chosen)
    settings = {"rank": rank, "moments": moments, "point": point}
    full = rank == len(values)
    return with_shared_block("svdmor", settings, matrices, V, port_map=None if full else chosen @ chosen.T)


def points_of(matrices):
    """Transfer points of a net: DC of the remainder, and s_r too where wires float."""
    return ("dc", "sr") if constant_modes(matrices).shape[1] else ("dc",)


def svdmor_sweep(matrices, moments=(1, 2, 3, 4)):
    """Every rank group and block moment at every point, in order of increasing model order."""
    found = []
    for point in points_of(matrices):
        values, _ = terminal_basis(matrices, point)
        for rank in group_ends(values):
            for count in moments:
                settings = {"rank": rank, "moments": count, "point": point}
                order = svdmor(matrices, rank, count, point).order
                if order <= matrices.size:
                    found.append((order, point, rank, count, settings))
    return [entry[-1] for entry in sorted(found, key=lambda entry: entry[:4])]
