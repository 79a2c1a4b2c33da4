from dataclasses import dataclass, field

import numpy as np


@dataclass
class Block:
    C: np.ndarray
    G: np.ndarray
    B: np.ndarray
    L: np.ndarray

    @property
    def order(self):
        return self.C.shape[0]


@dataclass
class ReducedModel:
    method: str
    settings: dict
    ports: list
    blocks: list = field(default_factory=list)

    @property
    def order(self):
        return max(block.order for block in self.blocks)

    @property
    def states(self):
        return sum(block.order for block in self.blocks)
