import itertools
import os
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import IpmorError, measure
from .corners import BUILD, ROOT, corner, kit_file, pdk_root
from .header import CELL_NETLIST, _section, _subcircuits, cell_netlist, pin_roles, subckt_pins, write_header
from .liberty import arc_states, kit_text
from .playback import DECKS, OPPOSITE, START, fresh_folder, ramp
from .processes import ngspice_session, pooled, run_logged, tool
from .sessions import thresholds

EDGES = ("rise", "fall")
NODES = {"input": "in", "output": "out", "ground": "0", "supply": "vpwr"}
# signoff hands over the netlist of its bench's one cell, so it serves that cell alone
SIGNOFF_CELL = "sky130_fd_sc_hd__buf_8"

# the window runs to the ramp's end and twice the table's delay and transition past it, so a cell
# may be up to about twice as slow as its table before a point fails
WINDOW_MARGIN = 2.0
# the maximum step is a hundredth of the table's output transition at the point; the corner's steps per
# slew are chosen on the nets' loads, and at a table's smallest load they move a transition by up to 8%
STEPS_PER_EDGE = 100

OLDER_LIBRARY = "libs.tech/ngspice/sky130.lib.spice"
CELL_LAYOUTS = "libs.ref/sky130_fd_sc_hd/mag"
MAGIC_RC = "libs.tech/magic/sky130A.magicrc"
EXTRACT_TCL = ROOT / "tcl" / "cell.tcl"
SETUPS = {
    "study": "the corner header's combined models and the kit's plain SPICE netlists",
    "older": "the kit's older ngspice models (section ss) and the cell layouts extracted by Magic with resistance",
}


# set-ups

@dataclass
class Setup:
    name: str
    header: Path
    netlists: dict


def study_setup(data, cells, header=None, netlist=None):
    """The study's corner header and the kit's netlist of each cell; signoff's files where it gives them."""
    folder = BUILD / "kit" / data["corner"] / "study"
    folder.mkdir(parents=True, exist_ok=True)
    for given, what in ((header, "corner header (SIGNOFF_HEADER)"), (netlist, "cell netlist (SIGNOFF_NETLIST)")):
        if given is not None and not Path(given).is_file():
            raise IpmorError(f"{given}: no {what}")
    if header is None:
        header = write_header(data["corner"], folder / "header.spice")
    if netlist is not None:
        same_as_kit(Path(netlist), SIGNOFF_CELL)
    netlists = {}
    for cell in cells:
        if netlist is not None and cell == SIGNOFF_CELL:
            netlists[cell] = Path(netlist)
        else:
            netlists[cell] = cell_netlist([cell], folder / f"{cell}.spice")
    return Setup("study", Path(header), netlists)


def devices(block):
    """The words of a subcircuit's lines, without comments, blank lines and the name that .ends may repeat."""
    lines = [line.split() for line in block if line.strip() and not line.lstrip().startswith("*")]
    return [words for words in lines if words[0].lower() != ".ends"]


def same_as_kit(netlist, cell):
    """Refuse signoff's netlist of its bench's one cell unless it is the kit's, as the other cells' are."""
    given = _subcircuits(netlist).get(cell)
    if given is None:
        raise IpmorError(f"{netlist}: no subcircuit {cell}")
    kit = _subcircuits(pdk_root() / CELL_NETLIST)[cell]
    if devices(given) != devices(kit):
        raise IpmorError(f"{netlist}: {cell} is not the kit's netlist of it, and the other cells come from the kit's")


def older_setup(data, cells):
    """The kit's older models in a header of their own, and each cell's layout extracted by Magic."""
    facts = corner(data["corner"])
    folder = BUILD / "kit" / data["corner"] / "older"
    folder.mkdir(parents=True, exist_ok=True)
    library = kit_file(OLDER_LIBRARY, "older ngspice model library")
    # reads the section, so a missing one is refused here with the library's name
    list(_section(library, facts["process"]))
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {data['corner']} with {kit_text(library)}",
                                 f".lib {library} {facts['process']}", f".temp {facts['temp']:g}",
                                 f".param vdd={facts['vdd']:g}"]) + "\n")
    netlists = {cell: extract_cell(cell, folder / cell) for cell in cells}
    return Setup("older", header, netlists)


def extract_cell(cell, folder):
    """The cell's kit layout extracted by Magic with resistance, as a SPICE subcircuit."""
    layout = kit_file(f"{CELL_LAYOUTS}/{cell}.mag", f"layout of {cell}")
    rcfile = kit_file(MAGIC_RC, "Magic startup file")
    if not EXTRACT_TCL.is_file():
        raise IpmorError(f"{EXTRACT_TCL}: Magic script is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # magic writes its .ext files beside the layout it loads, so it loads a copy in the work folder
    shutil.copyfile(layout, folder / layout.name)
    spice = folder / f"{cell}.spice"
    env = dict(os.environ, IPMOR_CELL=cell, IPMOR_SPICE=str(spice.resolve()))
    log = folder / "extract.log"
    code, lines = run_logged([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(EXTRACT_TCL)],
                             log, env, f"kit {cell}")
    errors = [line.split(" ", 1)[1] for line in lines if line.startswith("ipmor-error: ")]
    if code != 0 or errors or not spice.is_file():
        reason = errors[-1] if errors else f"Magic exited with code {code}" if code else "no netlist written"
        raise IpmorError(f"{log}: extraction of {cell} failed ({reason})")
    subckt_pins(spice, cell)
    return spice


# arc sessions

@dataclass
class ArcSession:
    setup: Setup
    cell: str
    output: str
    arc: dict
    side: dict
    points: list
    results: dict = field(default_factory=dict)

    @property
    def name(self):
        levels = ",".join(f"{pin}={level}" for pin, level in self.side.items()) or "no side input"
        return f"{self.setup.name} {self.cell} {self.arc['related_pin']} {self.arc['timing_sense']} {levels}"


def describe_arc(arc, output):
    return f"{arc['related_pin']} to {output} ({arc['timing_sense']})"


def point_key(edge, row, column):
    return f"{edge}_{row}_{column}"


def table_points(arc):
    """Output edge, row and column of every table point of an arc."""
    points = []
    for edge in EDGES:
        delay, transition = arc[f"cell_{edge}"], arc[f"{edge}_transition"]
        if (delay["index_1"], delay["index_2"]) != (transition["index_1"], transition["index_2"]):
            raise IpmorError(f"arc {arc['related_pin']}: cell_{edge} and {edge}_transition have other indices")
        rows, columns = len(delay["index_1"]), len(delay["index_2"])
        points += [(edge, row, column) for row, column in itertools.product(range(rows), range(columns))]
    return points


def input_edge(arc, edge):
    return edge if arc["timing_sense"] == "positive_unate" else OPPOSITE[edge]


def point_run(arc, edge, row, column, levels):
    """Ramp, load, stop time and maximum step of one table point."""
    delay, transition = arc[f"cell_{edge}"], arc[f"{edge}_transition"]
    slew, load = delay["index_1"][row], delay["index_2"][column]
    width = ramp(slew, levels, input_edge(arc, edge))
    expected = delay["values"][row][column] + transition["values"][row][column]
    step = transition["values"][row][column] / STEPS_PER_EDGE
    if expected <= 0 or step <= 0:
        raise IpmorError(f"arc {arc['related_pin']}: cell_{edge} and {edge}_transition at [{row}][{column}] "
                         f"are not positive")
    return {"slew": slew, "load": load, "ramp": width, "stop": START + width + WINDOW_MARGIN * expected,
            "step": step}


def number(value):
    return f"{value:.10g}"


def arc_deck(session, data):
    levels = thresholds(data)
    roles = pin_roles(session.setup.netlists[session.cell], session.cell, session.arc["related_pin"],
                      session.output, session.side)
    nodes = [NODES[role] for role in roles]

    runs = []
    vdd = data["vdd"]
    for edge, row, column in session.points:
        plan = point_run(session.arc, edge, row, column, levels)
        start, end = (0.0, vdd) if input_edge(session.arc, edge) == "rise" else (vdd, 0.0)
        runs += [f"alterparam a={number(start)}", f"alterparam b={number(end)}",
                 f"alterparam r={number(plan['ramp'])}", f"alterparam c={number(plan['load'])}", "reset",
                 f"tran {number(plan['step'])} {number(plan['stop'])} 0 {number(plan['step'])}",
                 f"write {point_key(edge, row, column)}.raw v(in) v(out)", "destroy all"]

    template = Template((DECKS / "arc.sp").read_text())
    return template.substitute(
        title=session.name,
        parameters=f".param a=0 b={number(vdd)} r=1e-10 c=1e-15",
        start=number(START),
        pins=" ".join(nodes),
        cell=session.cell,
        runs="\n".join(runs),
    )


def point_figures(time, source, output, data, session, point, window):
    """Delay and transition of one run; a threshold that is never crossed fails the point by name."""
    edge, row, column = point
    figures = measure.measure_stage(time, source, output, thresholds(data), data["vdd"],
                                    input_edge(session.arc, edge), edge)
    missed = [table for table, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew"))
              if figures[figure] is None]
    if missed:
        raise IpmorError(f"{session.setup.name} set-up: cell {session.cell} arc {describe_arc(session.arc, session.output)} "
                         f"{' and '.join(missed)} point [{row}][{column}]: a threshold is never crossed in the "
                         f"window of {window * 1e9:.4g} ns")
    return figures


def play(session, data, folder):
    folder = fresh_folder(folder)
    shutil.copyfile(session.setup.header, folder / "header.spice")
    shutil.copyfile(session.setup.netlists[session.cell], folder / "cells.spice")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(arc_deck(session, data))

    ngspice_session(folder, session.name)

    levels = thresholds(data)
    for point in session.points:
        raw = folder / f"{point_key(*point)}.raw"
        time, waves = measure.read_raw(raw, ["in", "out"])
        plan = point_run(session.arc, *point, levels)
        session.results[point_key(*point)] = point_figures(time, waves["in"], waves["out"], data, session, point,
                                                           plan["stop"] - START)
        raw.unlink()
    return session


def run_arcs(sessions, data, jobs, label):
    """Arc sessions on a pool of workers, one run folder and one ngspice each, folders removed at the end."""
    pooled(lambda session, folder: play(session, data, folder), sessions, jobs, BUILD / "runs", label)
    return sessions


def arc_sessions(data, setup, cells):
    sessions = []
    for cell in cells:
        output = data["cells"][cell]["output"]
        for arc in data["arcs"][cell]:
            points = table_points(arc)
            sessions += [ArcSession(setup, cell, output, arc, side, points) for side in arc_states(data, cell, arc)]
    return sessions


# cell states of the corner file

def cell_states(data, jobs):
    """Switching input, output and side levels of every driver cell; where several levels sensitise the
    switching input, the one that is slower at the centre of its tables, decided in ngspice."""
    states, contests = {}, []
    for cell, facts in data["cells"].items():
        pin = facts["inputs"][0]
        arcs = [arc for arc in data["arcs"][cell] if arc["related_pin"] == pin]
        if len(arcs) != 1:
            raise IpmorError(f"corner {data['corner']}: cell {cell} has {len(arcs)} arcs from its switching "
                             f"input {pin}, not one")
        sides = arc_states(data, cell, arcs[0])
        states[cell] = {"input": pin, "output": facts["output"], "side": sides[0]}
        if len(sides) > 1:
            contests.append((cell, arcs[0], sides))
    if not contests:
        return states

    setup = study_setup(data, [cell for cell, _, _ in contests])
    sessions = []
    for cell, arc, sides in contests:
        centre = (len(arc["cell_rise"]["index_1"]) // 2, len(arc["cell_rise"]["index_2"]) // 2)
        points = [(edge, *centre) for edge in EDGES]
        sessions += [ArcSession(setup, cell, data["cells"][cell]["output"], arc, side, points) for side in sides]
    run_arcs(sessions, data, jobs, label="corner states")
    for cell, arc, _ in contests:
        states[cell].update(decide(cell, arc, [session for session in sessions if session.cell == cell]))
    return states


def decide(cell, arc, sessions):
    """The slower side level on the edge where the levels differ most, with the delays that decided it."""
    varying = sorted({pin for session in sessions for pin in session.side
                      if session.side[pin] != sessions[0].side[pin]})
    if len(varying) != 1:
        raise IpmorError(f"cell {cell}: its sensitising states differ in {', '.join(varying)}, and a state "
                         f"decided over more than one pin can't be recorded")
    pin = varying[0]
    row, column = sessions[0].points[0][1:]
    delays = {edge: {str(session.side[pin]): session.results[point_key(edge, row, column)]["delay"]
                     for session in sessions} for edge in EDGES}
    edge = max(EDGES, key=lambda name: max(delays[name].values()) - min(delays[name].values()))
    level = max(delays[edge], key=delays[edge].get)
    side = next(session.side for session in sessions if str(session.side[pin]) == level)
    print(f"corner states: {cell} keeps {pin} = {level}, slower by "
          f"{abs(delays[edge]['0'] - delays[edge]['1']) * 1e12:.1f} ps on the output {edge}", file=sys.stderr)
    return {"side": side, "decided": {"pin": pin, "edge": edge, "slew_s": arc[f"cell_{edge}"]["index_1"][row],
                                      "load_f": arc[f"cell_{edge}"]["index_2"][column], "delay_s": delays[edge]}}
