import numpy as np

from . import Block


def project(matrices, V):
    """Congruence of the bare network onto the columns of V."""
    V = np.asarray(V, dtype=float)
    C = V.T @ (matrices.C @ V)
    G = V.T @ (matrices.G @ V)
    B = V.T @ matrices.B
    return Block(C=(C + C.T) / 2, G=(G + G.T) / 2, B=B, L=B.copy())
