from dataclasses import dataclass
from math import sqrt

from . import IpmorError


@dataclass(frozen=True)
class Stimulus:
    name: str
    edges: tuple
    slew: float

    def switching(self):
        return [i for i, edge in enumerate(self.edges) if edge != "quiet"]


OPPOSITE = {"rise": "fall", "fall": "rise"}


def _pattern(wires, victim, edge, neighbours):
    edges = ["quiet"] * wires
    edges[victim] = edge
    for other in (victim - 1, victim + 1):
        if 0 <= other < wires and neighbours != "quiet":
            edges[other] = edge if neighbours == "same" else OPPOSITE[edge]
    return tuple(edges)


def _set(prefix, wires, plan):
    stimuli = []
    for neighbours, slews in plan:
        for slew in slews:
            for victim in range(wires):
                for edge in ("rise", "fall"):
                    name = f"{prefix}_w{victim}_{edge}_{neighbours}_{slew * 1e12:.0f}ps"
                    stimuli.append(Stimulus(name, _pattern(wires, victim, edge, neighbours), slew))
    return stimuli


def bus_sets(wires, index):
    """Selection and check stimuli of a bus from the driver's input-slew index (seconds)."""
    index = sorted(index)
    if wires < 1:
        raise IpmorError("a bus needs at least one wire")
    if len(index) < 5:
        raise IpmorError(f"input-slew index has {len(index)} points, the bus sets need 5")
    between = [sqrt(index[k] * index[k + 1]) for k in range(len(index) - 1)]
    selection = _set("sel", wires, [
        ("quiet", (index[2], index[3])),
        ("opposite", (index[1],)),
        ("same", (index[4],)),
    ])
    check = _set("chk", wires, [
        ("quiet", (between[1], between[2])),
        ("opposite", (between[3],)),
    ])
    return {"selection": selection, "check": check}
