from dataclasses import dataclass, field

import numpy as np


@dataclass
class Block:
    """Reduced pencil of one block: C x' + G x = B i(inputs), v(outputs) += L' x."""
    C: np.ndarray
    G: np.ndarray
    B: np.ndarray
    L: np.ndarray
    inputs: tuple
    outputs: tuple

    @property
    def order(self):
        return self.C.shape[0]


@dataclass
class ReducedModel:
    method: str
    settings: dict
    ports: list
    blocks: list = field(default_factory=list)
    order: int = 0

    @property
    def states(self):
        return sum(block.order for block in self.blocks)
