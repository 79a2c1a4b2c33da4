import numpy as np

from . import Block


def project(matrices, V, inputs=None, outputs=None):
    """Congruence of the bare network onto the columns of V, with the ports it takes and adds to."""
    V = np.asarray(V, dtype=float)
    C = V.T @ (matrices.C @ V)
    G = V.T @ (matrices.G @ V)
    B = V.T @ matrices.B
    ports = list(matrices.ports)
    inputs = tuple(ports if inputs is None else inputs)
    outputs = tuple(ports if outputs is None else outputs)
    B_in = B[:, [ports.index(port) for port in inputs]]
    L_out = B[:, [ports.index(port) for port in outputs]]
    return Block(C=(C + C.T) / 2, G=(G + G.T) / 2, B=B_in, L=L_out, inputs=inputs, outputs=outputs)
