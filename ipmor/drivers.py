import datetime
import os
import shutil
import sys
import time as clock
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import IpmorError, measure
from .arcs import EDGES, NODES, STEPS_PER_EDGE, input_edge, number, study_setup
from .corners import BUILD, ROOT, corner, write_whole
from .header import pin_roles
from .kit import read_kit
from .liberty import DRIVERS, load_corner, short
from .playback import (DECKS, START, cache_key, fresh_folder, input_crossing, measuring_source, ramp,
                       receiver_capacitance, run_sessions, take_cached, transient_seconds, write_cache)
from .processes import ngspice_session, pooled
from .record import PENDING, git_revision, set_pending
from .sessions import (bus_wires, driver_loads, load_definition, load_net, net_environment, recorded_step,
                       reference_session, thresholds)
from .sessions import cell_state as recorded_state
from .source import (Load, Source, admittance_moments, crossings, figures, fit_port, fractions, lumped_source,
                     pi_of, port_source, solve_point, solve_resistance)
from .stimuli import Stimulus, driver_arc, timed

BOUND_PCT = 5.0
KINDS = ("lumped", "pi", "bus")
# the other driver ports of a pi grounded, or held through the quiet cell's holding resistance
LOADS = ("grounded", "held")
MODELS = ROOT / "models"
REPORTS = ROOT / "reports"

# five slews a decade from 10 ps to 10 ns and four loads a decade from 0.5 fF
SLEWS = tuple(float(f"{1e-11 * 10 ** (k / 5):.6g}") for k in range(16))
LOAD_KNOTS = tuple(float(f"{0.5e-15 * 10 ** (k / 4):.6g}") for k in range(24))
# each run's window is this many times the kit table's delay plus transition at its point
WINDOW_TIMES = 3.0
# the far node of a pi lags the near node by about its own R C
FAR_TIMES = 3.0
# samples kept of the supply current of a grid run, over the span where it is above a share of its peak
CURRENT_SAMPLES = 48
CURRENT_FLOOR = 0.02
# stimuli per full-bus run with fitted sources
SOURCE_PART = 16
BENCH_WIRES = ("bus0", "bus1")
BENCH_EVERY = 8


# axes

def load_axis(cell, data, largest):
    """Grid loads of a cell up to the first knot above both its max_capacitance and the nets' largest
    driver-side load."""
    need = max(data["cells"][cell]["max_capacitance_f"], largest)
    for k, knot in enumerate(LOAD_KNOTS):
        if knot >= need * (1 - 1e-9):
            return LOAD_KNOTS[:k + 1]
    raise IpmorError(f"cell {cell}: a load axis to {need * 1e15:.4g} fF is past the last knot")


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def held_back_points(slews, loads):
    """One point midway in both axes in every cell of the lumped grid, per output edge, in a fixed order."""
    return [(edge, slew, load) for edge in EDGES for slew in midpoints(slews) for load in midpoints(loads)]


def disjoint(held, slews, loads):
    """Refuse a held-back list with a point on a training slew or load."""
    for edge, slew, load in held:
        for axis, value, what in ((slews, slew, "slew"), (loads, load, "load")):
            if any(abs(value - knot) <= 1e-9 * knot for knot in axis):
                raise IpmorError(f"held-back point {edge} {slew:.4g} s, {load:.4g} F lies on the training "
                                 f"{what} {value:.4g}")
    return held


def largest_load(data):
    """The largest driver-side load over the corner's nets."""
    found = [max(driver_loads(load_definition(net), data)[0]) for net in data["step_nets"]]
    if not found:
        raise IpmorError(f"corner {data['corner']} names no nets")
    return max(found)


# the kit's tables, for windows and steps

def table_value(table, slew, load):
    """A kit table at a point, bilinear in linear slew and load, straight on from its end intervals."""
    slews, loads, values = table["index_1"], table["index_2"], table["values"]

    def place(axis, value):
        k = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    row, u = place(slews, slew)
    column, v = place(loads, load)
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def run_plan(arc, edge, slew, load, data):
    """Stop time and maximum step of one run of a cell into a load."""
    transition = table_value(arc[f"{edge}_transition"], slew, load.total)
    expected = table_value(arc[f"cell_{edge}"], slew, load.total) + transition
    if expected <= 0 or transition <= 0:
        raise IpmorError(f"arc {arc['related_pin']}: the kit's cell_{edge} and {edge}_transition at "
                         f"{slew:.4g} s, {load.total:.4g} F are not positive")
    levels = thresholds(data)
    in_edge = input_edge(arc, edge)
    share = levels[f"input_{in_edge}"] if in_edge == "rise" else 1 - levels[f"input_{in_edge}"]
    crossing = share * ramp(slew, levels, in_edge)
    window = WINDOW_TIMES * expected + FAR_TIMES * load.wire * load.far
    return {"stop": START + crossing + window, "step": transition / STEPS_PER_EDGE, "window": window}


# cell sessions

@dataclass
class Run:
    point: str
    edge: str
    slew: float
    load: Load


@dataclass
class CellSession:
    name: str
    setup: object
    cell: str
    arc: dict
    side: dict
    runs: list
    supply: bool = False
    results: dict = field(default_factory=dict)
    seconds: float = 0.0
    from_cache: bool = False


def cell_deck(session, data):
    levels = thresholds(data)
    output = data["cells"][session.cell]["output"]
    roles = pin_roles(session.setup.netlists[session.cell], session.cell, session.arc["related_pin"], output,
                      session.side)
    pi = any(run.load.pi for run in session.runs)
    if pi and not all(run.load.pi for run in session.runs):
        raise IpmorError(f"session {session.name} mixes lumped and pi loads")
    vectors = "v(in) v(out)" + (" v(far)" if pi else "") + (" i(VPWR)" if session.supply else "")
    load = ["Cnear out 0 {cn}"] + (["Rwire out far {rw}", "Cfar far 0 {cf}"] if pi else [])

    runs = []
    vdd = data["vdd"]
    for run in session.runs:
        plan = run_plan(session.arc, run.edge, run.slew, run.load, data)
        start, end = (0.0, vdd) if input_edge(session.arc, run.edge) == "rise" else (vdd, 0.0)
        values = {"a": start, "b": end, "r": ramp(run.slew, levels, input_edge(session.arc, run.edge)),
                  "cn": run.load.near}
        if pi:
            values.update(rw=run.load.wire, cf=run.load.far)
        runs += [f"alterparam {key}={number(value)}" for key, value in values.items()]
        runs += ["reset", f"tran {number(plan['step'])} {number(plan['stop'])} 0 {number(plan['step'])}",
                 f"write {run.point}.raw {vectors}", "rusage trantime", "destroy all"]

    defaults = "a=0 b={} r=1e-10 cn=1e-15".format(number(vdd)) + (" rw=1 cf=1e-15" if pi else "")
    template = Template((DECKS / "driver.sp").read_text())
    return template.substitute(title=session.name, parameters=f".param {defaults}", start=number(START),
                               pins=" ".join(NODES[role] for role in roles), cell=session.cell,
                               load="\n".join(load), vectors=vectors, runs="\n".join(runs))


def edge_times(time, wave, shares, vdd, edge, start, what):
    """Times after start at which a wave has travelled each share of the swing of edge."""
    found = []
    for share in shares:
        level = share * vdd if edge == "rise" else (1 - share) * vdd
        crossed = measure.crossing(time, wave, level, edge)
        if crossed is None:
            raise IpmorError(f"{what} never crosses {100 * share:.0f}% of its {edge} in the window")
        found.append(crossed - start)
    return found


def supply_current(time, current, start):
    """Charge, peak and a sampled wave of the current drawn from the supply, in times after start."""
    drawn = -np.asarray(current, dtype=float)
    charge = float(np.sum((drawn[1:] + drawn[:-1]) * np.diff(time)) / 2)
    peak = int(np.argmax(np.abs(drawn)))
    active = np.nonzero(np.abs(drawn) >= CURRENT_FLOOR * abs(drawn[peak]))[0]
    times = np.linspace(time[active[0]], time[active[-1]], CURRENT_SAMPLES)
    return {"charge_c": charge, "peak_a": float(drawn[peak]), "peak_s": float(time[peak] - start),
            "times_s": [float(value - start) for value in times],
            "values_a": [float(value) for value in np.interp(times, time, drawn)]}


def measure_run(path, session, run, data, window):
    """Crossing times of a run after the input crosses its threshold, at the output (and the far node of a pi),
    and the supply current where the session keeps it."""
    levels = thresholds(data)
    vdd = data["vdd"]
    names = ["in", "out"] + (["far"] if run.load.pi else [])
    time, waves = measure.read_raw(path, names + (["i(vpwr)"] if session.supply else []))
    edge = run.edge
    in_edge = input_edge(session.arc, edge)
    start = measure.crossing(time, waves["in"], levels[f"input_{in_edge}"] * vdd, in_edge)
    what = (f"cell {session.cell} {edge} output at {run.slew * 1e12:.4g} ps into {run.load.describe()} "
            f"(window {window * 1e9:.4g} ns)")
    if start is None:
        raise IpmorError(f"{what}: the input never crosses its threshold")
    shares = fractions(levels, edge)
    result = {"near": edge_times(time, waves["out"], shares, vdd, edge, start, what)}
    if run.load.pi:
        result["far"] = edge_times(time, waves["far"], shares, vdd, edge, start, f"{what} far node")
    if session.supply:
        result["current"] = supply_current(time, waves["i(vpwr)"], start)
    return result


def measure_cell_session(session, folder, output, data):
    seconds = transient_seconds(output, len(session.runs), session.name, folder / "deck.log")
    points = {}
    for run in session.runs:
        raw = folder / f"{run.point}.raw"
        plan = run_plan(session.arc, run.edge, run.slew, run.load, data)
        points[run.point] = measure_run(raw, session, run, data, plan["window"])
        raw.unlink()
    return points, seconds


# a function that reads a raw file or a log belongs in this list, so that a change to it misses the cache
MEASURING = ("edge_times", "supply_current", "measure_run", "measure_cell_session", "source_begin",
             "measure_source_session", "measure_hold")
MEASURING_SOURCE = measuring_source(Path(__file__).read_text(), MEASURING, "drivers.py")


def play_cached(session, folder, files, text, measured, expected, levels):
    """Run a session's deck in a worker folder, or take its points from the cache."""
    entry = take_cached(session, cache_key(text, [*files.values(), MEASURING_SOURCE], levels), expected)
    if session.from_cache:
        return session
    folder = fresh_folder(folder)
    for name, content in files.items():
        if isinstance(content, Path):
            shutil.copyfile(content, folder / name)
        else:
            (folder / name).write_text(content)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    output = ngspice_session(folder, session.name)
    session.results, session.seconds = measured(folder, output)
    write_cache(entry, session)
    return session


def play_cell(session, folder, data):
    text = cell_deck(session, data)
    files = {"header.spice": session.setup.header, "cells.spice": session.setup.netlists[session.cell]}
    return play_cached(session, folder, files, text,
                       lambda where, output: measure_cell_session(session, where, output, data),
                       {run.point for run in session.runs}, thresholds(data))


# holding resistance of a quiet cell

# a quiet cell's output is pushed this share of the swing off its rail, where its transistors are in their
# linear region; its resistance there is about 0.6 of the grid's R_d of the edge that ends at that rail
HOLD_SHARE = 0.02


@dataclass
class HoldSession:
    name: str
    setup: object
    cell: str
    arc: dict
    side: dict
    results: dict = field(default_factory=dict)
    seconds: float = 0.0
    from_cache: bool = False


def hold_deck(session, data):
    vdd = data["vdd"]
    output = data["cells"][session.cell]["output"]
    roles = pin_roles(session.setup.netlists[session.cell], session.cell, session.arc["related_pin"], output,
                      session.side)
    rail = 0.0 if quiet_edge(session.arc) == "fall" else vdd
    forced = rail + HOLD_SHARE * vdd if rail == 0.0 else rail - HOLD_SHARE * vdd
    template = Template((DECKS / "hold.sp").read_text())
    return template.substitute(title=session.name, input=number(0.0), pins=" ".join(NODES[role] for role in roles),
                               cell=session.cell, forced=number(forced))


def measure_hold(session, folder, output, data):
    """Resistance of a quiet cell's output pushed HOLD_SHARE of the swing off its rail, from the printed current."""
    found = [line.split("=")[1] for line in output.splitlines() if line.strip().lower().startswith("i(vforce)")]
    try:
        current = float(found[0])
    except (IndexError, ValueError):
        raise IpmorError(f"session {session.name}: no current of the forced output in {folder / 'deck.log'}") from None
    if current == 0.0:
        raise IpmorError(f"session {session.name}: the quiet output draws no current; log {folder / 'deck.log'}")
    return {"hold": {"ohm": HOLD_SHARE * data["vdd"] / abs(current), "current_a": current}}, 0.0


def play_hold(session, folder, data):
    files = {"header.spice": session.setup.header, "cells.spice": session.setup.netlists[session.cell]}
    return play_cached(session, folder, files, hold_deck(session, data),
                       lambda where, output: measure_hold(session, where, output, data), {"hold"}, thresholds(data))


# full bus with fitted sources

@dataclass
class SourceSession:
    name: str
    network: str
    ports: list
    wires: list
    stimuli: list
    drives: list
    data: dict
    receiver_caps: dict
    sense: str
    results: dict = field(default_factory=dict)
    seconds: float = 0.0
    from_cache: bool = False


def source_begin(stimulus, drive, levels):
    """Input crossing time of a stimulus in a deck of fitted sources, late enough that every source starts
    after START, since a fitted ramp may start before the input crosses."""
    earliest = min((source.start for edge, source in drive if edge in EDGES), default=0.0)
    return max(START + input_crossing(stimulus, levels), START - earliest)


def source_deck(session):
    levels = thresholds(session.data)
    vdd = session.data["vdd"]
    sources, receivers, vectors = [], [], []
    for k, wire in enumerate(session.wires):
        sources += [f"Vsource{k} source{k} 0 PWL(0 {{a{k}}} {{s{k}}} {{a{k}}} {{e{k}}} {{b{k}}})",
                    f"Rsource{k} source{k} {wire.driver} {{r{k}}}"]
        for receiver in wire.receivers:
            receivers.append(f"Cload_{receiver} {receiver} 0 {{c{k}}}")
            vectors.append(receiver)
    saved = " ".join(f"v({vector})" for vector in vectors)

    runs = []
    for stimulus, drive in zip(session.stimuli, session.drives):
        begin = source_begin(stimulus, drive, levels)
        stop = begin + stimulus.window
        for k, (edge, source) in enumerate(drive):
            if edge == "quiet":
                level, resistance = source
                values = {"a": level, "b": level, "s": START, "e": 2 * START, "r": resistance}
            else:
                low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
                first = begin + source.start
                values = {"a": low, "b": high, "s": first, "e": first + max(source.ramp, 1e-15),
                          "r": source.resistance}
            values["c"] = receiver_capacitance(session.receiver_caps, stimulus.edges[k], session.sense)
            runs += [f"alterparam {key}{k}={number(value)}" for key, value in values.items()]
        step = number(session.data["max_step_s"])
        runs += ["reset", f"tran {step} {number(stop)} 0 {step}", f"write {stimulus.name}.raw {saved}",
                 "rusage trantime", "destroy all"]
    defaults = " ".join(f"a{k}=0 b{k}=0 s{k}=1e-10 e{k}=2e-10 r{k}=1e3 c{k}=1e-15" for k in range(len(session.wires)))
    template = Template((DECKS / "source.sp").read_text())
    return template.substitute(title=session.name, sources=f".param {defaults}\n" + "\n".join(sources),
                               receivers="\n".join(receivers), ports=" ".join(session.ports), subcircuit="reference",
                               vectors=saved, runs="\n".join(runs))


def measure_source_session(session, folder, output):
    seconds = transient_seconds(output, len(session.stimuli), session.name, folder / "deck.log")
    levels = thresholds(session.data)
    vdd = session.data["vdd"]
    points = {}
    for stimulus, drive in zip(session.stimuli, session.drives):
        raw = folder / f"{stimulus.name}.raw"
        names = [receiver for wire in session.wires for receiver in wire.receivers]
        time, waves = measure.read_raw(raw, names)
        begin = source_begin(stimulus, drive, levels)
        for k in stimulus.switching():
            edge = drive[k][0]
            shares = fractions(levels, edge)
            for receiver in session.wires[k].receivers:
                found = edge_times(time, waves[receiver], shares, vdd, edge, begin,
                                   f"{session.name} {stimulus.name} receiver {receiver}")
                points[f"{stimulus.name}/{receiver}"] = figures(found, levels["slew_derate"])
        raw.unlink()
    return points, seconds


def play_sources(session, folder):
    text = source_deck(session)
    expected = {f"{stimulus.name}/{receiver}" for stimulus in session.stimuli
                for k in stimulus.switching() for receiver in session.wires[k].receivers}
    return play_cached(session, folder, {"network.spice": session.network}, text,
                       lambda where, output: measure_source_session(session, where, output), expected,
                       thresholds(session.data))


def play_all(sessions, data, jobs, label):
    """Cell and source sessions on one pool of workers."""
    def play(session, folder):
        if isinstance(session, CellSession):
            return play_cell(session, folder, data)
        if isinstance(session, HoldSession):
            return play_hold(session, folder, data)
        return play_sources(session, folder)
    done = pooled(play, sessions, jobs, BUILD / "runs", label)
    served = sum(session.from_cache for session in done)
    print(f"{label}: {len(done) - served} of {len(done)} sessions ran in ngspice, {served} came from the cache",
          file=sys.stderr, flush=True)
    return done


# the lumped grid

def cell_state(data, cell):
    """The arc of a cell's switching input and its side levels, as the corner file records them."""
    state = recorded_state(data, cell)
    arc = driver_arc(data, cell)
    if arc["related_pin"] != state["input"]:
        raise IpmorError(f"corner {data['corner']}: cell {cell} switches {state['input']}, its arc "
                         f"{arc['related_pin']}")
    return arc, state["side"]


def grid_sessions(data, setup, cell, loads):
    arc, side = cell_state(data, cell)
    sessions = []
    for edge in EDGES:
        for row, slew in enumerate(SLEWS):
            runs = [Run(f"{edge}_s{row:02d}_l{column:02d}", edge, slew, Load(load)) for column, load in enumerate(loads)]
            sessions.append(CellSession(f"grid {short(cell)} {edge} s{row:02d}", setup, cell, arc, side, runs,
                                        supply=True))
    return sessions


def grid_tables(sessions, loads, shares):
    """Crossing times per edge on the grid, and the resistance of each slew solved at its largest load."""
    tables = {}
    for edge in EDGES:
        table = {"slews": list(SLEWS), "loads": list(loads), "first": [], "middle": [], "last": [],
                 "resistance": [], "held": 0, "lowered": 0}
        for row in range(len(SLEWS)):
            session = next(found for found in sessions if found.runs[0].edge == edge
                           and found.runs[0].slew == SLEWS[row])
            times = [session.results[run.point]["near"] for run in session.runs]
            for name, k in (("first", 0), ("middle", 1), ("last", 2)):
                table[name].append([found[k] for found in times])
            source, held = solve_resistance(tuple(times[-1]), Load(loads[-1]), shares[edge])
            table["resistance"].append(source.resistance)
            table["held"] += held
            for column, load in enumerate(loads):
                table["lowered"] += solve_point(tuple(times[column]), source.resistance, Load(load),
                                                shares[edge])[1]
        tables[edge] = table
    return tables


# errors

def error_records(kind, point, measured, fitted, edge):
    """Delay and slew errors of one point of an output edge by the bound's own measure."""
    return [{"kind": kind, "figure": figure, "point": point, "edge": edge,
             "error_pct": measure.error_pct(fitted[figure], measured[figure])} for figure in ("delay", "slew")]


def worst_by_kind(records):
    """The largest error of each kind and figure with its point; equal errors keep the first point by name."""
    worst = {}
    for record in sorted(records, key=lambda found: found["point"]):
        key = (record["kind"], record["figure"])
        if key not in worst or record["error_pct"] > worst[key]["error_pct"]:
            worst[key] = record
    return worst


def misses(worst, bound=BOUND_PCT):
    """The worst record past the bound, or None."""
    over = [record for record in worst.values() if record["error_pct"] > bound]
    return max(over, key=lambda record: record["error_pct"]) if over else None


def choose_load(scores):
    """The port load whose fitted sources come closest to the transistor cells on the full bus4 at the training
    slews, by the larger of the worst delay and slew errors; a tie keeps the grounded pi."""
    return min(LOADS, key=lambda load: max(scores[load]["bus", figure]["error_pct"] for figure in ("delay", "slew")))


def written_cells(results):
    """Cells on the kit list whose held-back errors all meet the bound."""
    return {cell: found for cell, found in results.items() if found["kit"] and found["miss"] is None}


def lumped_errors(grid, sessions, shares, derate, kind="lumped"):
    records = []
    for session in sessions:
        for run in session.runs:
            measured = figures(session.results[run.point]["near"], derate)
            source = lumped_source(grid[run.edge], run.slew, run.load.near, shares[run.edge])
            fitted = figures(crossings(source, run.load, shares[run.edge]), derate)
            records += error_records(kind, f"{run.edge} {run.slew * 1e12:.4g} ps {run.load.describe()}", measured,
                                     fitted, run.edge)
    return records


def pi_errors(fits, sessions, shares, derate, interpolate=True):
    records = []
    for session in sessions:
        port = session.port
        for run in session.runs:
            fit = fits[port][run.edge]
            if interpolate:
                source = port_source(fit, run.slew, run.load, shares[run.edge])
            else:
                row = fit["slews"].index(run.slew)
                source = Source(fit["start"][row], fit["ramp"][row], fit["resistance"][row])
            for node, name in ((0, "near"), (1, "far")):
                measured = figures(session.results[run.point][name], derate)
                fitted = figures(crossings(source, run.load, shares[run.edge], node), derate)
                records += error_records("pi", f"{port} {name} {run.edge} {run.slew * 1e12:.4g} ps", measured, fitted,
                                         run.edge)
    return records


# driver ports

def quiet_edge(arc):
    """The output edge that ends at the rail where a quiet cell, its input held low, sits."""
    return input_edge(arc, "fall")


def port_loads(data, hold):
    """The pi of every driver port of the corner's buses per output edge, with its net; the other driver ports
    are held at their rail through hold ohms, as quiet cells hold them."""
    ports = {}
    for net in data["step_nets"]:
        definition = load_definition(net)
        if definition.kind != "bus":
            continue
        _, _, matrices = load_net(net, data["corner"])
        receiver_cell, receiver_pin = definition.receiver
        pin = data["receivers"][receiver_cell][receiver_pin]
        wires = bus_wires(definition)
        for wire in wires:
            ports[wire.driver] = {"net": net}
            holds = {other.driver: hold for other in wires if other.driver != wire.driver} if hold else None
            for edge in EDGES:
                caps = {receiver: pin[f"{edge}_capacitance"] for other in wires for receiver in other.receivers}
                moments = admittance_moments(matrices, wire.driver, caps, holds)
                ports[wire.driver][edge] = pi_of(moments, f"net {net} port {wire.driver} ({edge} receivers)")
    return ports


@dataclass
class PortSession(CellSession):
    port: str = ""


def port_sessions(data, setup, cell, ports, slews, label):
    arc, side = cell_state(data, cell)
    sessions = []
    for port, found in ports.items():
        for edge in EDGES:
            load = found[edge]
            runs = [Run(f"{edge}_s{row:02d}", edge, slew, load) for row, slew in enumerate(slews)]
            sessions.append(PortSession(f"{label} {short(cell)} {port} {edge}", setup, cell, arc, side, runs,
                                        port=port))
    return sessions


def fit_ports(sessions, grid, shares):
    """Per port and edge, the fitted source at each training slew and its crossings at the near node."""
    fits = {}
    for session in sessions:
        for run in session.runs:
            fit = fits.setdefault(session.port, {}).setdefault(run.edge, {
                "load": run.load, "slews": [], "start": [], "ramp": [], "resistance": [], "first": [],
                "middle": [], "last": []})
            measured = session.results[run.point]
            start = lumped_source(grid[run.edge], run.slew, run.load.total, shares[run.edge])
            source, _ = fit_port(measured["near"], measured["far"], run.load, shares[run.edge], start)
            near = crossings(source, run.load, shares[run.edge])
            fit["slews"].append(run.slew)
            for name, value in (("start", source.start), ("ramp", source.ramp), ("resistance", source.resistance),
                                ("first", near[0]), ("middle", near[1]), ("last", near[2])):
                fit[name].append(float(value))
    return fits


# full bus4

def bus_stimuli(wires, names, slews, cell, arc, loads, coupling):
    """Each named wire switching alone with its neighbours quiet, both edges, at each slew."""
    stimuli = []
    for k, wire in enumerate(wires):
        if wire.net not in names:
            continue
        for edge in EDGES:
            for row, slew in enumerate(slews):
                edges = tuple(edge if j == k else "quiet" for j in range(len(wires)))
                stimuli.append(Stimulus(f"{wire.net}_{edge}_{slew * 1e12:.4g}ps", edges, slew, part="driver"))
    return timed(stimuli, cell, arc, loads, coupling)


def drives(stimuli, wires, fits, hold, arc, shares, vdd):
    """The fitted source of every wire of each stimulus; a quiet wire holds its cell's rail behind hold ohms."""
    quiet = quiet_edge(arc)
    found = []
    for stimulus in stimuli:
        drive = []
        for k, wire in enumerate(wires):
            edge = stimulus.edges[k]
            if edge == "quiet":
                drive.append(("quiet", (0.0 if quiet == "fall" else vdd, hold)))
                continue
            # the sense maps an input edge to its output edge and back
            out = input_edge(arc, edge)
            fit = fits[wire.driver][out]
            drive.append((out, port_source(fit, stimulus.slew, fit["load"], shares[out])))
        found.append(drive)
    return found


def bus_transistor(data, cell, names, label, slews):
    """The transistor-driven full bus4 at the given slews, each named wire switching alone."""
    net = "bus4"
    if net not in data["step_nets"]:
        raise IpmorError(f"corner {data['corner']}: the driver fits are checked on bus4, which is not among its nets")
    definition = load_definition(net)
    spef, _, _ = load_net(net, data["corner"])
    wires = bus_wires(definition)
    arc, _ = cell_state(data, cell)
    loads, coupling = driver_loads(definition, data)
    stimuli = bus_stimuli(wires, names, slews, cell, arc, loads, coupling)
    env = net_environment(data, cell, definition, recorded_step(data, net), os.environ.get("SIGNOFF_HEADER"),
                          os.environ.get("SIGNOFF_NETLIST") if cell == DRIVERS[0] else None)
    return reference_session(f"{label}-{short(cell)}-{net}", definition, spef, wires, stimuli, env)


def bus_fitted(transistor, data, cell, fits, hold, label):
    """The same stimuli with the fitted source at every driver port."""
    arc, _ = cell_state(data, cell)
    levels = thresholds(data)
    shares = {edge: fractions(levels, edge) for edge in EDGES}
    stimuli, wires, env = transistor.stimuli, transistor.wires, transistor.environment
    sessions = []
    for k in range(0, len(stimuli), SOURCE_PART):
        part = stimuli[k:k + SOURCE_PART]
        sessions.append(SourceSession(f"{label} sources {short(cell)} bus4 part{k // SOURCE_PART}",
                                      transistor.network, transistor.ports, wires, part,
                                      drives(part, wires, fits, hold, arc, shares, data["vdd"]), data,
                                      env.receiver_caps, env.sense))
    return sessions


def bus_errors(transistor, fitted):
    points = {}
    for session in fitted:
        points.update(session.results)
    sense = transistor.environment.sense
    edges = {}
    for stimulus in transistor.stimuli:
        edge = stimulus.edges[stimulus.switching()[0]]
        edges[stimulus.name] = input_edge({"timing_sense": sense}, edge)
    records = []
    for point, values in transistor.results.items():
        if point not in points:
            raise IpmorError(f"point {point} has no fitted-source result")
        records += error_records("bus", point, values, points[point], edges[point.split("/")[0]])
    return records


# drivers.toml

def drivers_path(corner_name):
    return MODELS / corner_name / "drivers.toml"


def toml_list(values, digits=6):
    return "[" + ", ".join(f"{value:.{digits}g}" for value in values) + "]"


def write_drivers(path, corner_name, cells, run):
    lines = [f"# generated by {run['command']} (ipmor/drivers.py) at commit {run['commit']} on {run['date']}; "
             f"run it again to change this file", f'corner = "{corner_name}"', f"slews_s = {toml_list(SLEWS)}"]
    for cell, found in cells.items():
        lines += ["", f"[cells.{cell}]", f"loads_f = {toml_list(found['grid']['rise']['loads'])}",
                  f"hold_ohm = {found['hold']:.8g}", f'port_load = "{found["load"]}"']
        for record in found["worst"].values():
            lines.append(f"{record['kind']}_{record['figure']}_err_pct = {record['error_pct']:.4f}")
            lines.append(f'{record["kind"]}_{record["figure"]}_at = "{record["point"]}"')
        for edge in EDGES:
            table = found["grid"][edge]
            lines += ["", f"[cells.{cell}.grid.{edge}]", f"resistance_ohm = {toml_list(table['resistance'], 8)}"]
            for name in ("first", "middle", "last"):
                rows = ",\n    ".join(toml_list(row, 8) for row in table[name])
                lines.append(f"{name}_s = [\n    {rows},\n]")
        for port, edges in found["ports"].items():
            for edge, fit in edges.items():
                load = fit["load"]
                lines += ["", f"[cells.{cell}.ports.{port}.{edge}]", f"c_near_f = {load.near:.8g}",
                          f"r_ohm = {load.wire:.8g}", f"c_far_f = {load.far:.8g}"]
                lines += [f"{name}_{unit} = {toml_list(fit[name], 8)}" for name, unit in
                          (("start", "s"), ("ramp", "s"), ("resistance", "ohm"), ("first", "s"), ("middle", "s"),
                           ("last", "s"))]
    write_whole(path, "\n".join(lines) + "\n")


def read_drivers(corner_name, cells):
    """The written cells of a corner's drivers.toml as grids and port fits, refused with its path on any fault."""
    path = drivers_path(corner_name)
    if not path.is_file():
        raise IpmorError(f"{path}: no written driver fits (run ipmor drivers {corner_name})")
    try:
        data = tomllib.loads(path.read_text())
        if data.get("corner") != corner_name:
            raise ValueError(f"corner {data.get('corner')} in the folder of {corner_name}")
        written = data.get("cells", {})
        strange = sorted(set(written) - set(cells))
        if strange:
            raise ValueError(f"cells.{strange[0]} is not a driver cell of corner {corner_name}")
        found = {}
        for cell, record in written.items():
            grid = {}
            for edge in EDGES:
                table = record["grid"][edge]
                grid[edge] = {"slews": list(data["slews_s"]), "loads": list(record["loads_f"]),
                              "resistance": table["resistance_ohm"], "first": table["first_s"],
                              "middle": table["middle_s"], "last": table["last_s"]}
                shape = (len(grid[edge]["slews"]), len(grid[edge]["loads"]))
                for name in ("first", "middle", "last"):
                    if np.shape(grid[edge][name]) != shape:
                        raise ValueError(f"cells.{cell}.grid.{edge}.{name}_s is not {shape[0]} by {shape[1]}")
            ports = {}
            for port, edges in record.get("ports", {}).items():
                for edge, fit in edges.items():
                    load = Load(fit["c_near_f"], fit["r_ohm"], fit["c_far_f"]).check(f"{path}: {cell} port {port}")
                    ports.setdefault(port, {})[edge] = {"load": load, "slews": list(data["slews_s"]),
                                                        **{name: fit[f"{name}_{unit}"] for name, unit in
                                                           (("start", "s"), ("ramp", "s"), ("resistance", "ohm"),
                                                            ("first", "s"), ("middle", "s"), ("last", "s"))}}
            if not record["hold_ohm"] > 0:
                raise ValueError(f"cells.{cell}.hold_ohm is not positive")
            if record["port_load"] not in LOADS:
                raise ValueError(f"cells.{cell}.port_load is {record['port_load']!r}, not one of {', '.join(LOADS)}")
            found[cell] = {"grid": grid, "ports": ports, "hold": record["hold_ohm"], "load": record["port_load"]}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise IpmorError(f"{path}: not a readable drivers file ({error})") from None
    if not found:
        raise IpmorError(f"{path}: no written cell, so the driver rows have no figure")
    return found


# the verb

def run(args):
    corner(args.corner)
    started = clock.monotonic()
    now = datetime.datetime.now(datetime.timezone.utc)
    run_facts = {"command": f"ipmor drivers {args.corner}", "commit": git_revision(), "date": now.strftime("%Y-%m-%d")}
    data = load_corner(args.corner)
    cells = [cell for cell in DRIVERS if cell in data["arcs"]]
    if not cells:
        raise IpmorError(f"corner {args.corner} has no driver cell")
    try:
        kit_cells = read_kit(args.corner, data["arcs"])
    except IpmorError as error:
        raise IpmorError(f"the kit list is needed to write driver fits: {error}") from None
    levels = thresholds(data)
    shares = {edge: fractions(levels, edge) for edge in EDGES}
    derate = levels["slew_derate"]
    setup = study_setup(data, cells)
    largest = largest_load(data)
    axes = {cell: load_axis(cell, data, largest) for cell in cells}
    states = {cell: cell_state(data, cell) for cell in cells}

    # the grid, the held-back lumped points, the holding resistances and the transistor-driven bus4
    grid, lumped, hold_runs, choices, buses = {}, {}, {}, {}, {}
    wires = ("bus0", "bus1", "bus2", "bus3")
    for cell in cells:
        arc, side = states[cell]
        grid[cell] = grid_sessions(data, setup, cell, axes[cell])
        held = disjoint(held_back_points(SLEWS, axes[cell]), SLEWS, axes[cell])
        lumped[cell] = [CellSession(f"held {short(cell)} {edge} m{row:02d}", setup, cell, arc, side,
                                    [Run(f"{edge}_m{row:02d}_l{column:02d}", edge, slew, Load(load))
                                     for column, load in enumerate(midpoints(axes[cell])) if (edge, slew, load) in held])
                        for edge in EDGES for row, slew in enumerate(midpoints(SLEWS))]
        hold_runs[cell] = HoldSession(f"hold {short(cell)}", setup, cell, arc, side)
        choices[cell] = bus_transistor(data, cell, wires, "choice", SLEWS)
        buses[cell] = bus_transistor(data, cell, wires, "held", midpoints(SLEWS))
    first = [session for cell in cells for session in grid[cell] + lumped[cell] + [hold_runs[cell]]]
    print(f"drivers {args.corner}: grid and held-back lumped points, {len(first)} sessions, "
          f"{sum(len(getattr(session, 'runs', ())) for session in first)} runs", file=sys.stderr, flush=True)
    play_all(first, data, args.jobs, f"drivers {args.corner} grid")
    run_sessions([*choices.values(), *buses.values()], args.jobs, label=f"drivers {args.corner} bus4")
    grid_done = clock.monotonic()

    # port training on both loads, and the held-back slews
    tables, holds, ports, training, pis = {}, {}, {}, {}, {}
    for cell in cells:
        tables[cell] = grid_tables(grid[cell], axes[cell], shares)
        holds[cell] = hold_runs[cell].results["hold"]["ohm"]
        ports[cell], training[cell], pis[cell] = {}, {}, {}
        for load in LOADS:
            ports[cell][load] = port_loads(data, holds[cell] if load == "held" else None)
            training[cell][load] = port_sessions(data, setup, cell, ports[cell][load], SLEWS, f"train {load}")
            pis[cell][load] = port_sessions(data, setup, cell, ports[cell][load], midpoints(SLEWS), f"held {load}")
        print(f"drivers {args.corner}: {short(cell)} holds a quiet port through {holds[cell]:.0f} Ohm; "
              f"{tables[cell]['rise']['held'] + tables[cell]['fall']['held']} slews held inside the form's shape, "
              f"{tables[cell]['rise']['lowered'] + tables[cell]['fall']['lowered']} grid points with a lowered "
              f"resistance", file=sys.stderr, flush=True)
    second = [session for cell in cells for load in LOADS for session in training[cell][load] + pis[cell][load]]
    print(f"drivers {args.corner}: port training and held-back slews, {len(second)} sessions, "
          f"{sum(len(session.runs) for session in second)} runs", file=sys.stderr, flush=True)
    play_all(second, data, args.jobs, f"drivers {args.corner} ports")

    # fits, and the choice of load on the full bus4 at the training slews
    fits, fit_seconds, trials = {}, {}, {}
    for cell in cells:
        begun = clock.process_time()
        fits[cell] = {load: fit_ports(training[cell][load], tables[cell], shares) for load in LOADS}
        fit_seconds[cell] = clock.process_time() - begun
        trials[cell] = {load: bus_fitted(choices[cell], data, cell, fits[cell][load], holds[cell], f"choice {load}")
                        for load in LOADS}
        print(f"drivers {args.corner}: {short(cell)} ports fitted in {fit_seconds[cell]:.1f} s of CPU",
              file=sys.stderr, flush=True)
    play_all([session for cell in cells for load in LOADS for session in trials[cell][load]], data, args.jobs,
             f"drivers {args.corner} choice")
    chosen, scores, fitted = {}, {}, {}
    for cell in cells:
        scores[cell] = {load: worst_by_kind(bus_errors(choices[cell], trials[cell][load])) for load in LOADS}
        chosen[cell] = choose_load(scores[cell])
        fitted[cell] = bus_fitted(buses[cell], data, cell, fits[cell][chosen[cell]], holds[cell], "held")
        print(f"drivers {args.corner}: {short(cell)} trains its ports on the {chosen[cell]} pi (" + ", ".join(
            f"{load}: delay {scores[cell][load]['bus', 'delay']['error_pct']:.2f}%, slew "
            f"{scores[cell][load]['bus', 'slew']['error_pct']:.2f}%" for load in LOADS) + " on bus4 at the training "
            "slews)", file=sys.stderr, flush=True)
    play_all([session for cell in cells for session in fitted[cell]], data, args.jobs,
             f"drivers {args.corner} sources")

    played = first + second + [*choices.values(), *buses.values()] + [
        session for cell in cells for session in fitted[cell] + [found for load in LOADS for found in trials[cell][load]]]
    results = {}
    for cell in cells:
        load = chosen[cell]
        training_records = pi_errors(fits[cell][load], training[cell][load], shares, derate, interpolate=False)
        records = (lumped_errors(tables[cell], lumped[cell], shares, derate)
                   + pi_errors(fits[cell][load], pis[cell][load], shares, derate)
                   + bus_errors(buses[cell], fitted[cell]))
        worst = worst_by_kind(records)
        results[cell] = {"grid": tables[cell], "ports": fits[cell][load], "hold": holds[cell], "load": load,
                         "scores": scores[cell], "worst": worst,
                         "records": records, "training_records": training_records,
                         "miss": misses(worst), "kit": cell in kit_cells, "fit_seconds": fit_seconds[cell],
                         "runs": sum(len(session.runs) for session in grid[cell] + lumped[cell] + [
                             found for load in LOADS for found in training[cell][load] + pis[cell][load]]) + 1,
                         "bus_stimuli": len(choices[cell].stimuli) + len(buses[cell].stimuli)}
        ports[cell] = ports[cell][load]
    written = written_cells(results)
    write_drivers(drivers_path(args.corner), args.corner, written, run_facts)
    for cell, found in results.items():
        reason = None
        if found["miss"] is not None and found["kit"]:
            record = found["miss"]
            reason = (f"the fitted driver misses {BOUND_PCT:g}% at held-back points: {record['kind']} {record['figure']} "
                      f"{record['error_pct']:.2f}% at {record['point']}; {run_facts['command']} at commit "
                      f"{run_facts['commit']}")
        set_pending(f"drivers:{cell}", reason, PENDING)
    report = REPORTS / f"drivers-{args.corner}.md"
    drivers_report(report, args.corner, results, ports, run_facts,
                   {"grid_s": grid_done - started, "all_s": clock.monotonic() - started, "jobs": args.jobs,
                    "sessions": played, "served": sum(session.from_cache for session in played)})
    for cell, found in results.items():
        status = "written" if cell in written else "left out of the kit list" if not found["kit"] else "left out"
        print(f"drivers {args.corner}: {short(cell)} {status}; " + ", ".join(
            f"{kind} {figure} {found['worst'][kind, figure]['error_pct']:.2f}%" for kind in KINDS
            for figure in ("delay", "slew")), file=sys.stderr)
    print(f"drivers {args.corner}: wrote {drivers_path(args.corner)} and {report} in "
          f"{clock.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


# report

def drivers_report(path, corner_name, results, ports, run, times):
    lines = [
        f"# Fitted drivers at {corner_name}", "",
        "Each driver cell is modelled as a Thevenin source that ramps from rail to rail, starting t0 after the input "
        "crosses its threshold and lasting t_r, behind a resistance R_d. The cell was simulated with its switching "
        "input in the corner file's side state at sixteen input slews (five a decade from 10 ps to 10 ns) and at "
        "four loads a decade from 0.5 fF to the end of its load axis, both output edges. At every grid point the "
        "20%, 50% and 80% crossings are kept. R_d of a slew is solved at its largest load, and t0 and t_r at any "
        "point so that the source into the load meets the interpolated 50% crossing and 20% to 80% time exactly. "
        "Every driver port of bus4 is fitted on its own pi at the sixteen slews, by least squares on the 50% "
        "crossing and the 20% to 80% time at both nodes of the pi.", "",
        "Each pi matches the first three moments of the port's driving-point admittance with the receivers' pin "
        "capacitance on, in one of two forms: with every other driver port grounded, or with every other driver "
        "port held at its quiet rail through the cell's holding resistance (the resistance of the quiet cell's "
        f"output pushed {100 * HOLD_SHARE:g}% of the swing off its rail, from an operating point in ngspice). A quiet "
        "source on bus4 holds its rail through the same resistance. For each cell both forms are trained and "
        "fitted, both are played on the full bus4 at the sixteen training slews, and the form whose worst delay or "
        "slew error there is the smaller is kept. The training slews are not held-back points, so this choice "
        "sees no held-back point.", "",
        "Held-back points were never seen by a fit: the midpoint of every grid cell in both axes, the midpoint "
        "slews on each port's pi (near and far node), and the full extracted bus4 with the fitted source at every "
        "driver port against the transistor cells, each wire switching alone with its neighbours quiet, at every "
        "receiver. Error is |fit - transistor| over max(transistor, 40 ps). A cell whose worst held-back error of "
        f"any kind is above {BOUND_PCT:g}% is left out of `models/{corner_name}/drivers.toml`, and so is a cell left "
        "out of the kit list.", "",
        f"This report was written by `{run['command']}` at commit {run['commit']} on {run['date']}, on "
        f"{times['jobs']} workers in {times['all_s'] / 60:.1f} min, of which the grid, the held-back lumped points "
        f"and the transistor-driven bus4 took {times['grid_s'] / 60:.1f} min; {times['served']} of its "
        f"{len(times['sessions'])} sessions came from the cache.", "",
        "## Cells", "",
        "| cell | loads | end of load axis | grid and pi runs | bus4 stimuli | fit CPU s | lumped delay % | "
        "lumped slew % | "
        "pi delay % | pi slew % | bus4 delay % | bus4 slew % | written |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, found in results.items():
        worst = found["worst"]
        status = "yes" if found["kit"] and found["miss"] is None else "no, not in the kit list" if not found["kit"] \
            else "no"
        loads = found["grid"]["rise"]["loads"]
        lines.append(f"| {short(cell)} | {len(loads)} | {loads[-1] * 1e15:.4g} fF | {found['runs']} | "
                     f"{found['bus_stimuli']} | {found['fit_seconds']:.0f} | " + " | ".join(
                         f"{worst[kind, figure]['error_pct']:.2f}" for kind in KINDS for figure in ("delay", "slew"))
                     + f" | {status} |")
    lines += ["", "## Port load", "",
              "Worst error of the fitted sources on the full bus4 at the training slews, every wire switching alone "
              "with its neighbours quiet, every receiver, for each form of the port's pi.", "",
              "| cell | holding Ohm | grounded delay % | grounded slew % | held delay % | held slew % | kept |",
              "|---|---|---|---|---|---|---|"]
    for cell, found in results.items():
        lines.append(f"| {short(cell)} | {found['hold']:.0f} | " + " | ".join(
            f"{found['scores'][load]['bus', figure]['error_pct']:.2f}" for load in LOADS
            for figure in ("delay", "slew")) + f" | {found['load']} |")
    lines += ["", "## Worst points", "",
              "Per output edge. The lumped grid is solved exactly at its knots, and the full bus4 is not trained on.",
              "", "| cell | edge | kind | figure | training worst % | held-back worst % | at |",
              "|---|---|---|---|---|---|---|"]
    for cell, found in results.items():
        for edge in EDGES:
            held = worst_by_kind([record for record in found["records"] if record["edge"] == edge])
            trained = worst_by_kind([record for record in found["training_records"] if record["edge"] == edge])
            for kind in KINDS:
                for figure in ("delay", "slew"):
                    record = held[kind, figure]
                    training = trained.get((kind, figure))
                    shown = f"{training['error_pct']:.2f}" if training else "0" if kind == "lumped" else "none"
                    lines.append(f"| {short(cell)} | {edge} | {kind} | {figure} | {shown} | "
                                 f"{record['error_pct']:.2f} | {record['point']} |")
    lines += ["", "## Grid shape", "",
              "A slew whose largest-load edge lies outside the shapes that the form can make is held at the nearest "
              "shape, and a grid point whose edge is faster than a step behind its slew's R_d gets a lower R_d there.",
              "", "| cell | edge | slews held | points with a lowered R_d | R_d at 10 ps | R_d at 10 ns |",
              "|---|---|---|---|---|---|"]
    for cell, found in results.items():
        for edge in EDGES:
            table = found["grid"][edge]
            lines.append(f"| {short(cell)} | {edge} | {table['held']} | {table['lowered']} | "
                         f"{table['resistance'][0]:.0f} | {table['resistance'][-1]:.0f} |")
    lines += ["", "## Port pis", "", "The pi that each cell's ports were trained on, by the receivers' edge.", "",
              "| cell | form | net | port | edge | C_near fF | R Ohm | C_far fF |",
              "|---|---|---|---|---|---|---|---|"]
    for cell, found in ports.items():
        for port, loads in found.items():
            for edge in EDGES:
                load = loads[edge]
                lines.append(f"| {short(cell)} | {results[cell]['load']} | {loads['net']} | {port} | {edge} | "
                             f"{load.near * 1e15:.2f} | {load.wire:.1f} | {load.far * 1e15:.2f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# the bench

def drivers_bench(corner_name, jobs):
    data = load_corner(corner_name)
    cells = [cell for cell in DRIVERS if cell in data["arcs"]]
    written = read_drivers(corner_name, cells)
    levels = thresholds(data)
    shares = {edge: fractions(levels, edge) for edge in EDGES}
    derate = levels["slew_derate"]
    # signoff's netlist of its bench's one cell is refused unless it is the kit's, and serves that cell if written
    setup = study_setup(data, list(written), os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))

    plans = {}
    sessions, transistors = [], []
    for cell, found in written.items():
        arc, side = cell_state(data, cell)
        loads = found["grid"]["rise"]["loads"]
        held = disjoint(held_back_points(SLEWS, loads), SLEWS, loads)[::BENCH_EVERY]
        lumped = [CellSession(f"bench {short(cell)} lumped", setup, cell, arc, side,
                              [Run(f"{edge}_p{k:03d}", edge, slew, Load(load)) for k, (edge, slew, load) in
                               enumerate(held)])]
        ports = {port: {"net": "bus4", **{edge: fit["load"] for edge, fit in edges.items()}}
                 for port, edges in found["ports"].items()}
        pis = port_sessions(data, setup, cell, ports, midpoints(SLEWS), "bench")
        transistor = bus_transistor(data, cell, BENCH_WIRES, "bench", midpoints(SLEWS))
        fitted = bus_fitted(transistor, data, cell, found["ports"], found["hold"], "bench")
        plans[cell] = (lumped, pis, transistor, fitted)
        sessions += lumped + pis + fitted
        transistors.append(transistor)
        print(f"bench drivers: {short(cell)} at {len(held)} lumped points, {sum(len(s.runs) for s in pis)} pi "
              f"points and {len(transistor.stimuli)} bus4 stimuli", file=sys.stderr)
    run_sessions(transistors, jobs, label="bench drivers bus4")
    play_all(sessions, data, jobs, "bench drivers")

    worst = {"delay": None, "slew": None}
    for cell, (lumped, pis, transistor, fitted) in plans.items():
        records = (lumped_errors(written[cell]["grid"], lumped, shares, derate)
                   + pi_errors(written[cell]["ports"], pis, shares, derate) + bus_errors(transistor, fitted))
        for (kind, figure), record in worst_by_kind(records).items():
            print(f"bench drivers: {short(cell)} {kind} {figure} worst {record['error_pct']:.3f}% at "
                  f"{record['point']}", file=sys.stderr)
            print(f"{short(cell)}_{kind}_{figure}_err_pct = {record['error_pct']:.4f}")
            if worst[figure] is None or record["error_pct"] > worst[figure][0]:
                worst[figure] = (record["error_pct"], cell)
    for figure in ("delay", "slew"):
        print(f"{figure}_err_pct = {worst[figure][0]:.4f}")
    print(f"cells = {len(written)}")
    return 0
