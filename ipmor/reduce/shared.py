import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph

from .. import IpmorError
from .project import project

DEFLATION = 1e-10
FLOATING = 1e-9


def orthonormalise(block, basis, scales=None):
    """Twice modified Gram-Schmidt of the columns of block against basis and each other.

    A column is dropped when less than DEFLATION of its scale is left, the scale being its own
    norm unless scales gives the norm it had before it was projected.
    """
    kept = []
    for number, column in enumerate(np.asarray(block, dtype=float).T):
        vector = column.copy()
        norm = np.linalg.norm(vector) if scales is None else scales[number]
        if norm == 0.0:
            continue
        for _ in range(2):
            for previous in basis + kept:
                vector -= (previous @ vector) * previous
        if np.linalg.norm(vector) < DEFLATION * norm:
            continue
        kept.append(vector / np.linalg.norm(vector))
    return kept


def constant_modes(matrices):
    """N: one unit vector per set of nodes without a DC path to the reference (a floating wire)."""
    G = sparse.csr_matrix(matrices.G)
    links = G.copy()
    links.setdiag(0)
    links.eliminate_zeros()
    count, labels = csgraph.connected_components(links, directed=False)
    scale = abs(G).max()
    columns = []
    for part in range(count):
        vector = (labels == part).astype(float)
        if np.abs(G @ vector).max() <= FLOATING * scale:
            columns.append(vector / np.linalg.norm(vector))
    if not columns:
        return np.zeros((matrices.size, 0))
    return np.array(columns).T


def c_orthogonal(matrices, N, V):
    """The part of each column of V that is C-orthogonal to the columns of N."""
    if N.shape[1] == 0:
        return np.array(V, dtype=float)
    CN = matrices.C @ N
    weights = N.T @ CN
    return V - N @ np.linalg.solve(weights, CN.T @ V)


def remainder_basis(matrices, N, V):
    """Orthonormal columns spanning the C-orthogonal parts of the columns of V.

    Each column is judged against its own norm before it is projected, so that a driver's
    first Krylov vector, which is nearly constant on its wire, is dropped only when nothing of
    it is left at the scale it had.
    """
    V = np.asarray(V, dtype=float)
    kept = orthonormalise(c_orthogonal(matrices, N, V), [], scales=np.linalg.norm(V, axis=0))
    return np.array(kept).T if kept else np.zeros((matrices.size, 0))


def shared_block(matrices, N):
    """The constant modes as one block: C = N'CN, G = 0 and the full port map."""
    if N.shape[1] == 0:
        raise IpmorError("the net has no floating part, so it has no shared block")
    block = project(matrices, N)
    block.G = np.zeros_like(block.C)
    return block
