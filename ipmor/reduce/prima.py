import numpy as np

from .. import IpmorError
from ..network import moment
from . import ReducedModel
from .project import project
from .shared import constant_modes, orthonormalise, remainder_basis, shared_block


def krylov_basis(matrices, moments, start=None, N=None):
    """Block Krylov space of G+ C from G+ start (the ports' B unless given) on the remainder.

    G+ is the bordered solve of `moment` on the part of the net that is C-orthogonal to its
    constant modes N, so the space holds the remainder's block moments exactly.
    """
    if moments < 1:
        raise IpmorError(f"PRIMA needs at least one block moment, got {moments}")
    N = constant_modes(matrices) if N is None else N
    G, C = matrices.G, matrices.C
    start = matrices.B if start is None else start
    basis = orthonormalise(moment(G, C, start, 0.0, N), [])
    block = np.array(basis).T
    for _ in range(moments - 1):
        if len(basis) >= matrices.size or block.size == 0:
            break
        block_new = orthonormalise(moment(G, C, C @ block, 0.0, N), basis)
        basis += block_new
        block = np.array(block_new).T if block_new else np.zeros((matrices.size, 0))
    basis = basis[:matrices.size]
    return np.array(basis).T if basis else np.zeros((matrices.size, 0))


def with_shared_block(method, settings, matrices, V, port_map=None):
    """A model of the constant modes as one shared block and the C-orthogonal rest of V as another.

    A net without floating wires has no shared block, and V is its one block. port_map, where
    given, maps the rest's port voltages and currents (SVDMOR's V_k V_k').
    """
    N = constant_modes(matrices)
    model = ReducedModel(method=method, settings=dict(settings), ports=list(matrices.ports))
    rest = V if N.shape[1] == 0 else remainder_basis(matrices, N, V)
    if N.shape[1]:
        model.blocks.append(shared_block(matrices, N))
    block = project(matrices, rest)
    if port_map is not None:
        block.B = block.B @ port_map
        block.L = block.L @ port_map
    model.blocks.append(block)
    model.order = sum(block.order for block in model.blocks)
    return model


def prima(matrices, moments):
    V = krylov_basis(matrices, moments)
    return with_shared_block("prima", {"moments": moments}, matrices, V)
