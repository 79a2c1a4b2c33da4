import numpy as np

from . import ReducedModel
from .project import project


def identity(matrices):
    """The unreduced network, V = I, through the same writer as every model."""
    model = ReducedModel(method="identity", settings={}, ports=list(matrices.ports), order=matrices.size)
    model.blocks.append(project(matrices, np.eye(matrices.size)))
    return model


def one_node_per_wire(matrices, network):
    """Each wire lumped into one node with no resistance."""
    nets = sorted(net for net in network.nets if net not in network.supply)
    owner = {port.name: port.net for port in network.ports}
    V = np.zeros((matrices.size, len(nets)))
    for i, node in enumerate(matrices.nodes):
        net = owner.get(node, node.split(":", 1)[0])
        V[i, nets.index(net)] = 1.0
    V /= np.linalg.norm(V, axis=0)
    model = ReducedModel(method="lumped", settings={}, ports=list(matrices.ports), order=len(nets))
    model.blocks.append(project(matrices, V))
    return model
