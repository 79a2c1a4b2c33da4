import datetime
import itertools
import os
import re
import shutil
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import IpmorError, measure
from .corners import BUILD, ROOT, corner, kit_file, pdk_root
from .header import CELL_NETLIST, _section, _subcircuits, cell_netlist, subckt_pins, write_header
from .layout import run_logged, tool
from .liberty import DRIVERS, kit_text, load_corner, short
from .playback import DECKS, OPPOSITE, START, pooled, ramp, run_ngspice
from .sessions import GROUND_PINS, SUPPLY_PINS, thresholds

BOUND_PCT = 25.0
EDGES = ("rise", "fall")
KINDS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
SENSES = ("positive_unate", "negative_unate")
# signoff hands over the netlist of its bench's one cell, so it serves that cell alone
SIGNOFF_CELL = "sky130_fd_sc_hd__buf_8"

# the window runs to the ramp's end and twice the table's delay and transition past it, so a cell
# may be up to about twice as slow as its table before a point fails
WINDOW_MARGIN = 2.0
# the maximum step is a hundredth of the table's output transition at the point
STEPS_PER_EDGE = 100

OLDER_LIBRARY = "libs.tech/ngspice/sky130.lib.spice"
CELL_LAYOUTS = "libs.ref/sky130_fd_sc_hd/mag"
MAGIC_RC = "libs.tech/magic/sky130A.magicrc"
EXTRACT_TCL = ROOT / "tcl" / "cell.tcl"
MODELS = ROOT / "models"
REPORTS = ROOT / "reports"
SETUPS = {
    "study": "the corner header's combined models and the kit's plain SPICE netlists",
    "older": "the kit's older ngspice models (section ss) and the cell layouts extracted by Magic with resistance",
}


# liberty functions

def boolean(text, inputs, where):
    """A Liberty function as a function of a dict of input levels, 0 or 1.

    Operators bind in Liberty's order: ! and ' first, then ^, then & (also * and a space), then | (also +).
    """
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", text)
    unknown = [token for token in tokens if re.fullmatch(r"\w+", token) and token not in inputs
               and token not in ("0", "1")]
    if unknown:
        raise IpmorError(f"{where}: function {text!r} names {unknown[0]}, which is not an input")
    place = 0

    def peek():
        return tokens[place] if place < len(tokens) else None

    def take(expected=None):
        nonlocal place
        token = peek()
        if token is None or (expected is not None and token != expected):
            raise IpmorError(f"{where}: function {text!r} is not readable at {token or 'its end'}")
        place += 1
        return token

    def primary():
        token = take()
        if token == "!":
            inner = primary()
            node = lambda levels: 1 - inner(levels)
        elif token == "(":
            node = either()
            take(")")
        elif token in ("0", "1"):
            node = lambda levels, value=int(token): value
        elif token in inputs:
            node = lambda levels, name=token: levels[name]
        else:
            raise IpmorError(f"{where}: function {text!r} is not readable at {token}")
        while peek() == "'":
            take()
            node = lambda levels, inner=node: 1 - inner(levels)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            node = lambda levels, left=node, right=primary(): left(levels) ^ right(levels)
        return node

    def both():
        node = exclusive()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            node = lambda levels, left=node, right=exclusive(): left(levels) & right(levels)
        return node

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = lambda levels, left=node, right=both(): left(levels) | right(levels)
        return node

    if not tokens:
        raise IpmorError(f"{where}: empty function")
    function = either()
    if peek() is not None:
        raise IpmorError(f"{where}: function {text!r} is not readable at {peek()}")
    return function


def sensitising(function, inputs, pin):
    """Every level of the other inputs at which the output follows pin, with the sense that it gives."""
    others = [name for name in inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = function({**side, pin: 0}), function({**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def arc_states(data, cell, arc):
    """Side levels of an arc: every sensitising state that gives the arc's own sense."""
    facts = data["cells"][cell]
    pin, sense = arc["related_pin"], arc["timing_sense"]
    if sense not in SENSES:
        raise IpmorError(f"cell {cell}: arc {pin} to {facts['output']} is {sense}, not a unate arc")
    function = boolean(facts["function"], facts["inputs"], f"cell {cell}")
    found = sensitising(function, facts["inputs"], pin)
    if not found:
        raise IpmorError(f"cell {cell}: no level of its other inputs lets {facts['output']} follow {pin} "
                         f"({facts['function']})")
    sides = [side for side, given in found if given == sense]
    if not sides:
        raise IpmorError(f"cell {cell}: no level of its other inputs gives the arc {pin} to {facts['output']} "
                         f"its {sense} sense ({facts['function']})")
    return sides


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
    pins = subckt_pins(session.setup.netlists[session.cell], session.cell)
    related = session.arc["related_pin"]
    nodes = []
    for pin in pins:
        if pin == related:
            nodes.append("in")
        elif pin == session.output:
            nodes.append("out")
        elif pin in GROUND_PINS:
            nodes.append("0")
        elif pin in SUPPLY_PINS:
            nodes.append("vpwr")
        elif pin in session.side:
            nodes.append("vpwr" if session.side[pin] else "0")
        else:
            raise IpmorError(f"{session.setup.netlists[session.cell]}: pin {pin} of {session.cell} is neither "
                             f"an input of the arc's state nor a supply pin")
    for pin in (related, session.output):
        if pin not in pins:
            raise IpmorError(f"{session.setup.netlists[session.cell]}: {session.cell} has no pin {pin}")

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
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(session.setup.header, folder / "header.spice")
    shutil.copyfile(session.setup.netlists[session.cell], folder / "cells.spice")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(arc_deck(session, data))

    log = folder / "deck.log"
    status = run_ngspice(folder, log)
    text = log.read_text(errors="replace").lower()
    trouble = [line for line in text.splitlines() if line.startswith("error") or "aborted" in line
               or "timestep too small" in line]
    if status != 0 or trouble:
        raise IpmorError(f"session {session.name} failed ({trouble[0] if trouble else f'exit status {status}'}); "
                         f"deck {folder / 'deck.sp'}, log {log}")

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
    pooled(lambda session, folder: play(session, data, folder), sessions, jobs, "kit-", label)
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


# figures

def comparisons(sessions):
    """One record per table point of every arc: the slowest state's ngspice figure against the table."""
    groups = {}
    for session in sessions:
        key = (session.setup.name, session.cell, session.arc["related_pin"], session.arc["timing_sense"])
        groups.setdefault(key, []).append(session)
    records = []
    for (setup, cell, _, _), group in groups.items():
        arc = group[0].arc
        for edge, row, column in group[0].points:
            key = point_key(edge, row, column)
            for kind, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                table = arc[kind]["values"][row][column]
                slowest = max(group, key=lambda session: session.results[key][figure])
                value = slowest.results[key][figure]
                records.append({
                    "setup": setup, "cell": cell, "arc": describe_arc(arc, group[0].output), "table": kind,
                    "figure": figure, "row": row, "column": column, "slew": arc[kind]["index_1"][row],
                    "load": arc[kind]["index_2"][column], "table_s": table, "ngspice_s": value,
                    "error_pct": 100.0 * (value - table) / table, "side": slowest.side,
                })
    return records


def median_abs(errors):
    if not errors:
        raise IpmorError("no table point to take a median over")
    return statistics.median(abs(error) for error in errors)


def cell_medians(records, setup):
    """Per cell, the median absolute error over its delay tables and over its transition tables."""
    medians = {}
    for record in records:
        if record["setup"] == setup:
            medians.setdefault(record["cell"], {"delay": [], "slew": []})[record["figure"]].append(record["error_pct"])
    return {cell: {"delay": median_abs(found["delay"]), "slew": median_abs(found["slew"]),
                   "delay_points": len(found["delay"]), "slew_points": len(found["slew"])}
            for cell, found in medians.items()}


def meets(medians, bound=BOUND_PCT):
    return medians["delay"] <= bound and medians["slew"] <= bound


def worst_cell(medians, figure):
    """The largest cell median of one figure, with its cell."""
    if not medians:
        raise IpmorError("no written cell, so there is no worst median")
    cell = max(sorted(medians), key=lambda name: medians[name][figure])
    return cell, medians[cell][figure]


# written cells

def kit_path(corner_name):
    return MODELS / corner_name / "kit.toml"


def write_kit(path, corner_name, medians, run):
    lines = [f"# written by {run['command']} at commit {run['commit']} on {run['date']}", f'corner = "{corner_name}"']
    for cell, found in medians.items():
        if meets(found):
            lines += ["", f"[cells.{cell}]", f"delay_median_pct = {found['delay']:.4f}",
                      f"slew_median_pct = {found['slew']:.4f}", f"delay_points = {found['delay_points']}",
                      f"slew_points = {found['slew_points']}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def read_kit(corner_name, cells):
    """The written cells of a corner's kit.toml, refused with its path on any fault."""
    path = kit_path(corner_name)
    if not path.is_file():
        raise IpmorError(f"{path}: no written kit cells (run ipmor kit {corner_name})")
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise IpmorError(f"{path}: not a readable kit file ({error})") from None
    unknown = sorted(set(data) - {"corner", "cells"})
    if unknown:
        raise IpmorError(f"{path}: unknown key {unknown[0]!r}")
    if data.get("corner") != corner_name:
        raise IpmorError(f"{path}: corner {data.get('corner')} in the folder of {corner_name}")
    written = data.get("cells", {})
    strange = sorted(set(written) - set(cells))
    if strange:
        raise IpmorError(f"{path}: cells.{strange[0]} is not a driver cell of corner {corner_name}")
    if not written:
        raise IpmorError(f"{path}: no written cell, so the kit rows have no figure")
    return sorted(written)


# the verb

def run(args):
    corner(args.corner)
    from .study import PENDING, git_revision, set_pending

    started = datetime.datetime.now(datetime.timezone.utc)
    run_facts = {"command": f"ipmor kit {args.corner}", "commit": git_revision(),
                 "date": started.strftime("%Y-%m-%d")}
    data = load_corner(args.corner)
    cells = sorted(data["arcs"], key=lambda cell: DRIVERS.index(cell) if cell in DRIVERS else len(DRIVERS))

    setups = [study_setup(data, cells), older_setup(data, cells)]
    sessions = [session for setup in setups for session in arc_sessions(data, setup, cells)]
    print(f"kit {args.corner}: {len(sessions)} sessions, "
          f"{sum(len(session.points) for session in sessions)} runs", file=sys.stderr, flush=True)
    run_arcs(sessions, data, args.jobs, label=f"kit {args.corner}")
    records = comparisons(sessions)
    medians = {setup.name: cell_medians(records, setup.name) for setup in setups}

    write_kit(kit_path(args.corner), args.corner, medians["study"], run_facts)
    for cell, found in medians["study"].items():
        reason = None
        if not meets(found):
            reason = (f"the kit's tables at {args.corner} against ngspice in the study set-up: delay median "
                      f"{found['delay']:.1f}%, slew median {found['slew']:.1f}% (bound {BOUND_PCT:g}%); "
                      f"{run_facts['command']} at commit {run_facts['commit']}")
        set_pending(f"kit:{cell}", reason, PENDING)
    report = REPORTS / f"kit-{args.corner}.md"
    kit_report(report, args.corner, data, records, medians, sessions, run_facts)
    for cell, found in medians["study"].items():
        older = medians["older"][cell]
        print(f"kit {args.corner}: {short(cell)} delay {found['delay']:.1f}%, slew {found['slew']:.1f}% "
              f"({'written' if meets(found) else 'left out'}); older set-up delay {older['delay']:.1f}%, "
              f"slew {older['slew']:.1f}%", file=sys.stderr)
    print(f"kit {args.corner}: wrote {kit_path(args.corner)} and {report}", file=sys.stderr)
    return 0


# report

def percent(value):
    return f"{value:+.1f}"


def place(record):
    return (f"{record['arc']} [{record['row']}][{record['column']}], {record['slew'] * 1e9:.4g} ns, "
            f"{record['load'] * 1e15:.4g} fF")


def summary_sentences(medians, records):
    """Two sentences on what the two set-ups show, made from their figures."""
    study, older = medians["study"], medians["older"]
    signed = statistics.median(record["error_pct"] for record in records if record["setup"] == "study")
    direction = "faster" if signed < 0 else "slower"

    def span(found, figure):
        values = [entry[figure] for entry in found.values()]
        return f"{min(values):.1f}% to {max(values):.1f}%"

    written = sum(meets(found) for found in study.values())
    first = (f"In the study set-up ngspice is {direction} than the kit's tables (median signed error {signed:+.1f}%), "
             f"with cell medians of {span(study, 'delay')} for delay and {span(study, 'slew')} for transition, "
             f"and {written} of {len(study)} cells meet the {BOUND_PCT:g}% bound.")
    lower = [cell for cell in study if older[cell]["delay"] < study[cell]["delay"]
             and older[cell]["slew"] < study[cell]["slew"]]
    second = (f"With the kit's older models and the extracted layouts the cell medians are {span(older, 'delay')} "
              f"for delay and {span(older, 'slew')} for transition")
    if len(lower) == len(study):
        second += (", lower than in the study set-up for every cell, so the offset lies in the study's device "
                   "models and plain netlists and not in the decks or their measurement, which both set-ups share.")
    else:
        second += f", lower than in the study set-up for {len(lower)} of {len(study)} cells."
    return f"{first} {second}"


def kit_report(path, corner_name, data, records, medians, sessions, run):
    cells = list(medians["study"])
    lines = [
        f"# Driver cells against the kit's tables at {corner_name}", "",
        f"The six driver cells were simulated in ngspice at every point of the delay and transition tables "
        f"(cell_rise, cell_fall, rise_transition, fall_transition) of every arc in the kit Liberty of the corner, "
        f"{data['liberty']}. The related pin is driven by a linear ramp whose 0% to 100% time is the table's input "
        f"transition times the slew derate over the span of the slew thresholds, and the output is loaded by a "
        f"lumped capacitance of the table's load. Every side state that sensitises the arc with the arc's sense is "
        f"simulated, and at each point the slowest is kept, that with the largest delay for a delay table and the "
        f"largest transition for a transition table. Delay and transition are measured with the thresholds and "
        f"derate of the corner file. Error is (ngspice - table) / table, so a negative error means that ngspice "
        f"is faster than the table.", "",
        f"A cell whose delay or transition median misses {BOUND_PCT:g}% in the study set-up is left out of "
        f"`models/{corner_name}/kit.toml` and stands on the pending list with both medians. The older set-up "
        f"gates nothing and the study never uses it.", "",
        f"This report was written by `{run['command']}` at commit {run['commit']} on {run['date']}.", "",
        "## Set-ups", "",
        "| set-up | device models and netlists |", "|---|---|",
        *[f"| {name} | {text} |" for name, text in SETUPS.items()], "",
        "The older set-up's header includes the section ss of the kit's older ngspice library with the corner's "
        f"temperature and supply, and each layout is extracted with Magic's extraction style ngspice(), whose "
        "typical resistance and capacitance match that section.", "",
        "## Medians", "",
        "| cell | study delay % | study transition % | older delay % | older transition % | points per kind | written |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        study, older = medians["study"][cell], medians["older"][cell]
        lines.append(f"| {short(cell)} | {study['delay']:.1f} | {study['slew']:.1f} | {older['delay']:.1f} | "
                     f"{older['slew']:.1f} | {study['delay_points']} | {'yes' if meets(study) else 'no'} |")
    lines += ["", summary_sentences(medians, records), "", "## Tables", "",
              "Each row gives the median absolute error of one table kind over every arc of the cell and the most "
              "negative and most positive signed errors with their points (arc, row and column, input transition, "
              "load).", ""]
    for cell in cells:
        lines += [f"### {short(cell)}", "",
                  "| table | set-up | median % | most negative % | at | most positive % | at |",
                  "|---|---|---|---|---|---|---|"]
        for kind in (*KINDS["delay"], *KINDS["slew"]):
            for setup in SETUPS:
                found = [record for record in records
                         if record["setup"] == setup and record["cell"] == cell and record["table"] == kind]
                low = min(found, key=lambda record: record["error_pct"])
                high = max(found, key=lambda record: record["error_pct"])
                lines.append(f"| {kind} | {setup} | {median_abs([record['error_pct'] for record in found]):.1f} | "
                             f"{percent(low['error_pct'])} | {place(low)} | {percent(high['error_pct'])} | "
                             f"{place(high)} |")
        lines.append("")
    lines += ["## Side states", "", "| cell | arc | side states simulated |", "|---|---|---|"]
    shown = set()
    for session in sessions:
        key = (session.cell, session.arc["related_pin"], session.arc["timing_sense"])
        if key in shown:
            continue
        shown.add(key)
        states = [other.side for other in sessions if other.setup.name == session.setup.name and
                  (other.cell, other.arc["related_pin"], other.arc["timing_sense"]) == key]
        text = "; ".join(", ".join(f"{pin} = {level}" for pin, level in side.items()) or "none" for side in states)
        lines.append(f"| {short(session.cell)} | {describe_arc(session.arc, session.output)} | {text} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# the bench

def kit_bench(corner_name, jobs):
    data = load_corner(corner_name)
    cells = read_kit(corner_name, data["arcs"])
    setup = study_setup(data, cells, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    # every table point, as the kit rows define their medians; the medians of the four corners and the
    # centre alone run above them (nand3_1 delay 26.0% against 24.6%), since the corners hold the largest errors
    sessions = arc_sessions(data, setup, cells)
    print(f"bench kit: {', '.join(short(cell) for cell in cells)} at every table point, {len(sessions)} sessions",
          file=sys.stderr)
    run_arcs(sessions, data, jobs, label="bench kit")
    medians = cell_medians(comparisons(sessions), "study")

    for figure in ("delay", "slew"):
        cell, value = worst_cell(medians, figure)
        print(f"bench kit: worst {figure} median {value:.3f}% ({short(cell)})", file=sys.stderr)
        print(f"{figure}_median_pct = {value:.4f}")
    for cell, found in medians.items():
        print(f"{short(cell)}_delay_median_pct = {found['delay']:.4f}")
        print(f"{short(cell)}_slew_median_pct = {found['slew']:.4f}")
        print(f"{short(cell)}_points = {found['delay_points'] + found['slew_points']}")
    return 0
