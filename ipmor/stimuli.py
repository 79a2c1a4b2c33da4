from dataclasses import dataclass, replace
from itertools import combinations, product
from math import sqrt

from . import IpmorError


@dataclass(frozen=True)
class Stimulus:
    name: str
    edges: tuple
    slew: float
    # run time after the last input crosses its threshold, and what the slowest edge behind the
    # driving cell needs; a stimulus without them is played with the fixed settle of its kind
    window: float | None = None
    need: float | None = None
    cell: str | None = None
    # victim, neighbours, mixed, random or case on a bus, taps on a mesh
    part: str = ""

    def switching(self):
        return [i for i, edge in enumerate(self.edges) if edge != "quiet"]


OPPOSITE = {"rise": "fall", "fall": "rise"}
LEVELS = ("rise", "fall", "quiet")
LETTERS = {"r": "rise", "f": "fall", "q": "quiet"}
VICTIM_KINDS = ("quiet", "same", "opposite")
QUICK = 16

# a margin beyond the table bound for the wire's own delay to the far receiver, coupling
# that switches against the victim and supply droop at a mesh tap
MARGIN = 2e-9

# covering arrays of strength two over rise, fall and quiet, in which every pair of columns
# holds all nine pairs of levels. FOUR_WIRES is the orthogonal array (a, b, a+b, a+2b) over
# GF(3) with 0, 1, 2 written r, f, q. SIX_WIRES came from a search, and no row of its first
# five or six columns is all quiet.
FOUR_WIRES = ("rrrr", "rffq", "rqqf", "frff", "ffqr", "fqrq", "qrqq", "qfrf", "qqfr")
SIX_WIRES = ("fffrrr", "fqrffr", "frfqqq", "frqrff", "qfffqf", "qfqqfq",
             "qqqrqr", "qrrfrf", "rfrrqq", "rqfqff", "rqqfrq", "rrrqrr")

# fixed cases of the check set, edges per wire and slew in ps. rqfr at 1922 ps is an unseen stimulus on which
# the bus4 PRIMA model of order 16 missed by 18.5% in slew at bus3_far (2.622 ns against 3.216 ns, fifth review W6)
CASES = {4: (("rqfr", 1922),)}

# random part, begin
# written by python -m ipmor.draws from the seeds in ipmor/draws.py; edges per wire, slew in ps
RANDOM = {
    4: {
        "selection": (
            ("frqq", 4894), ("fqqr", 944), ("rqrq", 5681), ("rqrr", 3867), ("rfrq", 223), ("qrrq", 152),
            ("ffrr", 17), ("frrq", 480), ("qqrf", 498), ("fqff", 127), ("qffr", 374), ("qfrr", 1179),
            ("rrfq", 1637), ("frff", 181), ("qrfq", 8356), ("qrqr", 305), ("rqfq", 88), ("rfff", 3495),
            ("qfff", 166), ("fqrq", 229), ("rrqq", 485), ("qrfq", 171), ("rrqq", 447), ("fqqf", 878),
            ("rfrq", 6469), ("qrfr", 795), ("qqfr", 7231), ("qfqr", 16), ("rrff", 222), ("rfqr", 158),
            ("frqr", 167), ("qrrq", 725), ("qqrr", 5131), ("frff", 57), ("fffq", 110), ("fqqq", 23),
            ("frqq", 210), ("ffqq", 24), ("qffq", 203), ("rqfq", 2197), ("rqfr", 61), ("qqfq", 36),
            ("rqqf", 34), ("qrfr", 6490), ("rrqq", 319), ("rqqr", 5454), ("ffff", 1681), ("rfff", 898),
        ),
        "check": (
            ("rqfr", 71), ("rqrq", 522), ("rqfq", 16), ("qqqf", 834), ("qffq", 11), ("qrfr", 9688),
            ("rrqq", 5961), ("qrrq", 60), ("qrfr", 3569), ("ffqf", 9710), ("rrrq", 1941), ("frff", 13),
            ("qfrr", 5090), ("qfqq", 297), ("qqrr", 33), ("rfqf", 174), ("rfff", 31), ("frrr", 80),
            ("rfqq", 105), ("rqqq", 150), ("rqqq", 11), ("frqf", 74), ("qrff", 3532), ("qfrr", 2619),
            ("rqqf", 23), ("qqff", 134), ("fqff", 5410), ("qqff", 44), ("fffq", 3743), ("rrfr", 7829),
            ("frfq", 402), ("rrfq", 126), ("rrff", 5640), ("qrrq", 35), ("rrrq", 391), ("rqrr", 33),
            ("rrrr", 7388), ("qfrq", 9673), ("qrqr", 104), ("qfqr", 12), ("rrqr", 54), ("qqfq", 3925),
            ("fffr", 879), ("qfrr", 27), ("qfrf", 2833), ("frqf", 1268), ("qfff", 9548), ("fqff", 1559),
        ),
    },
}
# random part, end


def covering_rows(wires):
    """Rows of the covering array for a bus, the first columns of the smallest array that is wide enough."""
    array = next((rows for rows in (FOUR_WIRES, SIX_WIRES) if len(rows[0]) >= wires), None)
    if array is None:
        raise IpmorError(f"a bus of {wires} wires is wider than the covering arrays, which hold "
                         f"{len(SIX_WIRES[0])} wires at the most")
    rows = []
    for row in array:
        edges = tuple(LETTERS[letter] for letter in row[:wires])
        if edges not in rows and set(edges) != {"quiet"}:
            rows.append(edges)
    return rows


def check_pairs(label, stimuli, wires):
    """Refuse a set in which some pair of wires misses one of the nine pairs of levels.

    Two quiet wires are only asked for on a bus of three wires or more, because on two wires
    that pair is a row with nothing switching."""
    for first, second in combinations(range(wires), 2):
        seen = {(stimulus.edges[first], stimulus.edges[second]) for stimulus in stimuli}
        for pair in product(LEVELS, repeat=2):
            if pair == ("quiet", "quiet") and wires < 3:
                continue
            if pair not in seen:
                raise IpmorError(f"{label} set: wires w{first} and w{second} never see {pair[0]} "
                                 f"and {pair[1]} together")


def _pattern(wires, victim, edge, neighbours):
    edges = ["quiet"] * wires
    edges[victim] = edge
    for other in (victim - 1, victim + 1):
        if 0 <= other < wires and neighbours != "quiet":
            edges[other] = edge if neighbours == "same" else OPPOSITE[edge]
    return tuple(edges)


def _label(slew):
    return f"{slew * 1e12:.0f}ps"


def _spread(slews, kinds):
    """Two slews for each kind, from twice as many slots spread evenly from the fastest to the slowest."""
    last = len(slews) - 1
    slots = [slews[int(j * last / (2 * kinds - 1) + 0.5)] for j in range(2 * kinds)]
    return [(slots[k], slots[kinds + k]) for k in range(kinds)]


def _slews(index, kinds, what):
    """Index points and the geometric midpoints between them, for sets of the given number of kinds."""
    index = sorted(index)
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise IpmorError(f"input-slew index {index} has a repeated point")
    if not kinds + 1 <= len(index) <= 2 * kinds:
        raise IpmorError(f"input-slew index has {len(index)} points, the {what} sets need "
                         f"{kinds + 1} to {2 * kinds}")
    between = [sqrt(index[k] * index[k + 1]) for k in range(len(index) - 1)]
    return _spread(index, kinds), _spread(between, kinds)


def _unique(stimuli):
    names = [stimulus.name for stimulus in stimuli]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise IpmorError(f"stimulus names repeat: {', '.join(repeated)}")
    return stimuli


def _bus_set(prefix, wires, plan):
    stimuli = []
    for kind, slews in plan:
        for turn, slew in enumerate(slews):
            if kind == "mixed":
                for row, edges in enumerate(covering_rows(wires)):
                    stimuli.append(Stimulus(f"{prefix}_mixed{row}_{_label(slew)}", edges, slew, part="mixed"))
                continue
            for victim in range(wires):
                edge = ("rise", "fall")[(victim + turn) % 2]
                name = f"{prefix}_w{victim}_{edge}_{kind}_{_label(slew)}"
                stimuli.append(Stimulus(name, _pattern(wires, victim, edge, kind), slew, part="victim"))
    return stimuli


def neighbour_patterns(wires, victim, edge):
    """Every combination of the neighbours' edges around a victim, the other wires quiet, as (letters, edges).

    The letters give the left and then the right neighbour as q (quiet), s (same) or o (opposite); a wire at
    the edge of the bus has one letter."""
    sides = [other for other in (victim - 1, victim + 1) if 0 <= other < wires]
    found = []
    for letters in product("qso", repeat=len(sides)):
        edges = ["quiet"] * wires
        edges[victim] = edge
        for other, letter in zip(sides, letters):
            if letter != "q":
                edges[other] = edge if letter == "s" else OPPOSITE[edge]
        found.append(("".join(letters) or "alone", tuple(edges)))
    return found


def _combinations(wires, slews):
    """Every victim, edge and neighbour combination at every slew, as (victim, edge, letters, edges, slew)."""
    for slew in slews:
        for victim in range(wires):
            for edge in ("rise", "fall"):
                for letters, edges in neighbour_patterns(wires, victim, edge):
                    yield victim, edge, letters, edges, slew


def _neighbour_set(prefix, wires, slews, taken):
    """Every victim on both edges with every combination of its neighbours at every slew, each stimulus once and
    none that taken holds. A victim with an opposite neighbour is that neighbour's victim too, so it plays under
    the first name."""
    taken = set(taken)
    stimuli = []
    for victim, edge, letters, edges, slew in _combinations(wires, slews):
        if (edges, slew) not in taken:
            taken.add((edges, slew))
            stimuli.append(Stimulus(f"{prefix}_w{victim}_{edge}_{letters}_{_label(slew)}", edges, slew,
                                    part="neighbours"))
    return stimuli


def check_neighbours(label, stimuli, wires, slews):
    """Refuse a set that lacks some victim, edge and neighbour combination at one of the slews."""
    seen = {(stimulus.edges, stimulus.slew) for stimulus in stimuli}
    for victim, edge, letters, edges, slew in _combinations(wires, slews):
        if (edges, slew) not in seen:
            raise IpmorError(f"{label} set: wire w{victim} {edge} with neighbours {letters} never plays at "
                             f"{_label(slew)}")


def _fixed(prefix, part, rows, wires, index):
    """Stimuli of a fixed list of (letters, slew in ps), which must lie on the input-slew index."""
    stimuli = []
    for number, (letters, picoseconds) in enumerate(rows):
        slew = picoseconds / 1e12
        if len(letters) != wires or set(letters) - set(LETTERS) or set(letters) == {"q"}:
            raise IpmorError(f"{part} stimulus {number} ({letters}) is not an edge pattern of {wires} wires with "
                             f"one switching")
        if not min(index) * (1 - 1e-6) <= slew <= max(index) * (1 + 1e-6):
            raise IpmorError(f"{part} stimulus {number} at {picoseconds} ps lies outside the input-slew index "
                             f"{min(index) * 1e12:g} ps to {max(index) * 1e12:g} ps")
        edges = tuple(LETTERS[letter] for letter in letters)
        stimuli.append(Stimulus(f"{prefix}_{part}{number}_{letters}_{_label(slew)}", edges, slew, part=part))
    return stimuli


def bus_sets(wires, index):
    """Selection and check stimuli of a bus from the driver's input-slew index (seconds).

    Each kind of pattern (quiet, same and opposite neighbours, then the covering array) plays at two slews. Eight
    slews are spread evenly over the index points for the selection and over their geometric midpoints for the
    check, and kind k takes the k-th and the (k + 4)-th of them. A victim kind drives even wires rising and odd
    wires falling at its first slew and the reverse at its second. The selection set also plays every victim on
    both edges with every combination of its neighbours at every index point. Both sets end with their fixed
    random part and the check set with its fixed cases, where RANDOM and CASES hold them for the bus's width.
    """
    if wires < 1:
        raise IpmorError("a bus needs at least one wire")
    kinds = VICTIM_KINDS + ("mixed",)
    chosen, between = _slews(index, len(kinds), "bus")
    selection = _bus_set("sel", wires, zip(kinds, chosen))
    taken = {(stimulus.edges, stimulus.slew) for stimulus in selection}
    selection += _neighbour_set("sel", wires, sorted(index), taken)
    check = _bus_set("chk", wires, zip(kinds, between))
    drawn = RANDOM.get(wires, {})
    selection += _fixed("sel", "random", drawn.get("selection", ()), wires, index)
    check += _fixed("chk", "random", drawn.get("check", ()), wires, index)
    check += _fixed("chk", "case", CASES.get(wires, ()), wires, index)
    sets = {"selection": _unique(selection), "check": _unique(check)}
    for label, stimuli in sets.items():
        check_pairs(label, stimuli, wires)
    check_neighbours("selection", sets["selection"], wires, index)
    shared = {(stimulus.edges, stimulus.slew) for stimulus in sets["selection"]} & \
             {(stimulus.edges, stimulus.slew) for stimulus in sets["check"]}
    if shared:
        edges, slew = sorted(shared)[0]
        raise IpmorError(f"the selection and check sets share a stimulus: {', '.join(edges)} at {_label(slew)}")
    return sets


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


def _mesh_set(prefix, taps, plan):
    side = round(sqrt(taps))
    stimuli = []
    for pattern, slews in plan:
        switching = set(_tap_patterns(side, pattern))
        for slew in slews:
            for edge in ("rise", "fall"):
                edges = tuple(edge if k in switching else "quiet" for k in range(taps))
                stimuli.append(Stimulus(f"{prefix}_{pattern}_{edge}_{_label(slew)}", edges, slew, part="taps"))
    return _unique(stimuli)


def mesh_sets(taps, index):
    """Selection and check stimuli of a mesh whose taps form a square grid, from the input-slew index (seconds).

    The tap patterns take their slews from the index as the kinds of a bus do."""
    side = round(sqrt(taps)) if taps > 0 else 0
    if taps < 4 or side * side != taps:
        raise IpmorError(f"a mesh needs its taps in a square grid of at least 2 by 2, not {taps}")
    selection = ("all", "nearquadrant", "alternate", "centre")
    check = ("farquadrant", "diagonal", "third", "corner")
    chosen, between = _slews(index, len(selection), "mesh")
    return {"selection": _mesh_set("sel", taps, zip(selection, chosen)),
            "check": _mesh_set("chk", taps, zip(check, between))}


def bus_quick(check):
    """The mixed and opposite-neighbour stimuli of a bus check set, slowest first."""
    chosen = [stimulus for stimulus in check if "_mixed" in stimulus.name or "_opposite_" in stimulus.name]
    return _slowest(chosen, "mixed and opposite-neighbour stimuli of the check set")


def mesh_quick(check):
    return _slowest(list(check), "stimuli of the mesh check set")


def share(check):
    """The fixed share of a check set that each driver cell beside buf_8 plays: the stimulus at place j of each
    run of four with j stepping on each run, less every other one of the random part's.

    Taken down the diagonal, it holds both edges and both slews of every mesh pattern, on a bus every kind and the
    slowest mixed patterns, and on bus4 the case. With all twelve random stimuli of the bus4 quarter, the bus and
    mesh benches took 943 s side by side on two cores (commit 4338f78) against their 15 minutes, so the five cells
    play six of them."""
    chosen = [stimulus for place, stimulus in enumerate(check) if place % 4 == (place // 4) % 4]
    drawn = [stimulus for stimulus in chosen if stimulus.part == "random"]
    chosen = [stimulus for stimulus in chosen if stimulus.part != "random" or drawn.index(stimulus) % 2 == 0]
    if not chosen:
        raise IpmorError("the check set is empty, so it has no share for the other driver cells")
    return chosen


def _slowest(stimuli, what):
    """The QUICK slowest stimuli in the order of the check set, so that a bench can play them as one session
    whose deck the quick bench finds in the cache."""
    if len(stimuli) < QUICK:
        raise IpmorError(f"the quick set takes {QUICK} {what}, there are {len(stimuli)}")
    chosen = {stimulus.name for stimulus in sorted(stimuli, key=lambda stimulus: -stimulus.slew)[:QUICK]}
    return [stimulus for stimulus in stimuli if stimulus.name in chosen]


# windows from the driver's tables

def driver_arc(data, cell):
    """The Liberty arc of a cell from its switching input, the first in pin order."""
    if cell not in data["arcs"] or cell not in data["cells"]:
        raise IpmorError(f"corner {data['corner']} has no arcs of cell {cell}")
    pin = data["cells"][cell]["inputs"][0]
    arcs = [arc for arc in data["arcs"][cell] if arc["related_pin"] == pin]
    if len(arcs) != 1:
        raise IpmorError(f"corner {data['corner']}: cell {cell} has {len(arcs)} arcs from pin {pin}, not one")
    return arcs[0]


def _next_point(axis, value, what):
    # a small tolerance, so a slew equal to an index point up to rounding takes that point
    for k, point in enumerate(axis):
        if point >= value * (1 - 1e-6):
            return k
    raise IpmorError(f"{what} {value:.4g} is beyond the last table point {axis[-1]:.4g}")


def _beyond(table, row, load):
    """A table value at a load past the last index_2 point, straight on from the last interval."""
    loads, values = table["index_2"], table["values"][row]
    slope = (values[-1] - values[-2]) / (loads[-1] - loads[-2])
    return values[-1] + slope * (load - loads[-1])


def edge_time(arc, edge, slew, load):
    """Cell delay plus output transition of one output edge, at the next table points up in slew and load.

    A load past the table, such as a whole bus wire behind a small cell, takes the last interval on in a
    straight line, which delay and transition follow closely at large loads."""
    total = 0.0
    for table in (arc[f"cell_{edge}"], arc[f"{edge}_transition"]):
        row = _next_point(table["index_1"], slew, "input slew")
        if load > table["index_2"][-1]:
            total += _beyond(table, row, load)
            continue
        column = _next_point(table["index_2"], load, "load")
        total += table["values"][row][column]
    return total


def timed(stimuli, cell, arc, loads, coupling=None):
    """Stimuli with the window that the slowest edge of each needs behind the driving cell.

    loads holds the capacitance that the driver of each wire or tap sees, in farads, and coupling, where
    given, the capacitance between each pair of ports' wires. A wire whose neighbour switches the other way
    sees that coupling twice, so it is added once more to the load."""
    if arc["timing_sense"] not in ("positive_unate", "negative_unate"):
        raise IpmorError(f"cell {cell}: timing sense {arc['timing_sense']} is not a unate sense")
    flip = arc["timing_sense"] == "negative_unate"
    found = []
    for stimulus in stimuli:
        if len(stimulus.edges) != len(loads):
            raise IpmorError(f"stimulus {stimulus.name} has {len(stimulus.edges)} ports, the loads {len(loads)}")
        slowest = 0.0
        for k in stimulus.switching():
            edge = OPPOSITE[stimulus.edges[k]] if flip else stimulus.edges[k]
            load = loads[k]
            if coupling is not None:
                load += sum(coupling[k][j] for j in stimulus.switching() if stimulus.edges[j] != stimulus.edges[k])
            try:
                slowest = max(slowest, edge_time(arc, edge, stimulus.slew, load))
            except IpmorError as error:
                raise IpmorError(f"stimulus {stimulus.name} behind {cell}: {error}") from None
        need = slowest + MARGIN
        found.append(replace(stimulus, window=need, need=need, cell=cell))
    return found
