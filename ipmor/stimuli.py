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


def _tap_patterns(side, which):
    """Switching taps of a square grid of taps in row-major order."""
    half = side // 2
    grid = [(row, column) for row in range(side) for column in range(side)]
    chosen = {
        "all": lambda row, column: True,
        "nearquadrant": lambda row, column: row < half and column < half,
        "alternate": lambda row, column: (row + column) % 2 == 0,
        "centre": lambda row, column: (row, column) == (half, half - 1),
        "farquadrant": lambda row, column: row >= half and column >= half,
        "diagonal": lambda row, column: row == column,
        "third": lambda row, column: (row * side + column) % 3 == 0,
        "corner": lambda row, column: (row, column) == (0, side - 1),
    }[which]
    return [k for k, (row, column) in enumerate(grid) if chosen(row, column)]


def _mesh_set(prefix, taps, patterns, slews):
    side = round(sqrt(taps))
    stimuli = []
    for pattern in patterns:
        switching = set(_tap_patterns(side, pattern))
        for slew in slews:
            for edge in ("rise", "fall"):
                edges = tuple(edge if k in switching else "quiet" for k in range(taps))
                stimuli.append(Stimulus(f"{prefix}_{pattern}_{edge}_{slew * 1e12:.0f}ps", edges, slew))
    return stimuli


def mesh_sets(taps, index):
    """Selection and check stimuli of a mesh whose taps form a square grid, from the input-slew index (seconds)."""
    index = sorted(index)
    side = round(sqrt(taps)) if taps > 0 else 0
    if taps < 4 or side * side != taps:
        raise IpmorError(f"a mesh needs its taps in a square grid of at least 2 by 2, not {taps}")
    if len(index) < 4:
        raise IpmorError(f"input-slew index has {len(index)} points, the mesh sets need 4")
    between = [sqrt(index[k] * index[k + 1]) for k in range(len(index) - 1)]
    selection = _mesh_set("sel", taps, ("all", "nearquadrant", "alternate", "centre"), (index[2], index[3]))
    check = _mesh_set("chk", taps, ("farquadrant", "diagonal", "third", "corner"), (between[1], between[2]))
    return {"selection": selection, "check": check}
