import numpy as np

from .. import IpmorError
from ..network import moment, terminated
from . import ReducedModel
from .project import project

DEFLATION = 1e-10


def orthonormalise(block, basis):
    """Twice modified Gram-Schmidt of the columns of block against basis and each other."""
    kept = []
    for column in block.T:
        vector = column.copy()
        norm = np.linalg.norm(vector)
        if norm == 0.0:
            continue
        for _ in range(2):
            for previous in basis + kept:
                vector -= (previous @ vector) * previous
        if np.linalg.norm(vector) < DEFLATION * norm:
            continue
        kept.append(vector / np.linalg.norm(vector))
    return kept


def krylov_basis(matrices, moments, termination):
    if moments < 1:
        raise IpmorError(f"PRIMA needs at least one block moment, got {moments}")
    G = terminated(matrices, termination)
    C = matrices.C
    basis = orthonormalise(moment(G, C, matrices.B, 0.0), [])
    block = np.array(basis).T
    for _ in range(moments - 1):
        if len(basis) >= matrices.size or block.size == 0:
            break
        block_new = orthonormalise(moment(G, C, C @ block, 0.0), basis)
        basis += block_new
        block = np.array(block_new).T if block_new else np.zeros((matrices.size, 0))
    basis = basis[:matrices.size]
    return np.array(basis).T


def prima(matrices, moments, termination):
    V = krylov_basis(matrices, moments, termination)
    model = ReducedModel(method="prima", settings={"moments": moments, "termination_siemens": termination},
                         ports=list(matrices.ports), order=V.shape[1])
    model.blocks.append(project(matrices, V))
    return model
