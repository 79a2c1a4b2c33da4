import ast
import hashlib
import json
import os
import shutil
import sys
import threading
from dataclasses import dataclass, field, replace
from pathlib import Path
from string import Template

from . import IpmorError
from . import measure
from .corners import BUILD, ROOT
from .processes import ngspice_session, pooled

DECKS = ROOT / "decks"
START = 100e-12
SETTLE = 8e-9
MESH_SETTLE = 4e-9
# stimuli per ngspice run; the quick sets of sixteen play as one
PART = 16

# current that every switching tap draws in the network-time sessions of a mesh, about
# the peak VPWR current of sky130_fd_sc_hd__buf_8 at ss_100C_1v40
TAP_CURRENT = 0.4e-3

OPPOSITE = {"rise": "fall", "fall": "rise"}


@dataclass(frozen=True)
class Wire:
    net: str
    driver: str
    receivers: tuple


@dataclass(frozen=True)
class Tap:
    name: str


@dataclass
class Environment:
    header: Path
    cells: Path
    cell: str
    vdd: float
    step: float
    thresholds: dict
    receiver_caps: dict
    sense: str = "positive_unate"
    driver_pins: tuple = ()
    # (input slew, maximum step) pairs of the corner, fastest first; empty plays every stimulus at step
    steps: tuple = ()


@dataclass
class Session:
    name: str
    network: str
    subcircuit: str
    ports: list
    wires: list
    stimuli: list
    environment: Environment
    ideal: bool = False
    kind: str = "bus"
    pulse: float = 0.0
    results: dict = field(default_factory=dict)
    seconds: float = 0.0
    counts: dict = field(default_factory=dict)
    from_cache: bool = False


def ramp(slew, thresholds, edge):
    """Full-swing ramp time of a Liberty input slew."""
    span = thresholds[f"slew_upper_{edge}"] - thresholds[f"slew_lower_{edge}"]
    return slew * thresholds["slew_derate"] / span


def input_crossing(stimulus, thresholds):
    """Time from START at which the last switching input crosses its threshold."""
    latest = 0.0
    for k in stimulus.switching():
        edge = stimulus.edges[k]
        level = thresholds[f"input_{edge}"]
        share = level if edge == "rise" else 1.0 - level
        latest = max(latest, share * ramp(stimulus.slew, thresholds, edge))
    return latest


def stop_time(stimulus, thresholds, settle=SETTLE):
    """End of the run: the stimulus's own window after its last input crossing, or the ramp and a fixed settle."""
    if stimulus.window is not None:
        return START + input_crossing(stimulus, thresholds) + stimulus.window
    edge = next((stimulus.edges[i] for i in stimulus.switching()), "rise")
    return START + ramp(stimulus.slew, thresholds, edge) + settle


def check_window(session, stimulus, stop):
    """Refuse a stimulus whose window cannot hold its slowest edge behind the session's driver cell."""
    thresholds = session.environment.thresholds
    cell = session.environment.cell
    window = stop - START - input_crossing(stimulus, thresholds)
    if stimulus.need is None:
        if session.ideal:
            return
        raise IpmorError(f"session {session.name}: stimulus {stimulus.name} has a window of {window * 1e9:.3f} ns "
                         f"and no time that its slowest edge needs behind {cell}; time it from the cell's tables")
    if not session.ideal and stimulus.cell != cell:
        raise IpmorError(f"session {session.name}: stimulus {stimulus.name} was timed behind {stimulus.cell}, "
                         f"not behind {cell}")
    # the window is rebuilt from the stop time, so rounding is allowed for
    if window < stimulus.need * (1 - 1e-9):
        raise IpmorError(f"session {session.name}: stimulus {stimulus.name} has a window of {window * 1e9:.3f} ns, "
                         f"and its slowest edge needs {stimulus.need * 1e9:.3f} ns")


def session_stop(session, stimulus):
    settle = MESH_SETTLE if session.kind == "mesh" else SETTLE
    stop = stop_time(stimulus, session.environment.thresholds, settle)
    check_window(session, stimulus, stop)
    return stop


def _number(value):
    return f"{value:.10g}"


def edge_parameters(k, edge, stimulus, environment):
    """Start and end level and full-swing ramp time of input k; a quiet input stays low."""
    vdd = environment.vdd
    start, end = {"rise": (0.0, vdd), "fall": (vdd, 0.0), "quiet": (0.0, 0.0)}[edge]
    return {f"a{k}": start, f"b{k}": end,
            f"r{k}": ramp(stimulus.slew, environment.thresholds, "rise" if edge == "quiet" else edge)}


def receiver_capacitance(caps, edge, sense):
    """Pin capacitance of the receivers of a wire whose driver input takes edge: that of the wire's own edge,
    the opposite one behind an inverting cell, and the mean of both on a quiet wire."""
    if edge == "quiet":
        return (caps["rise"] + caps["fall"]) / 2
    return caps[edge if sense == "positive_unate" else OPPOSITE[edge]]


def stimulus_parameters(stimulus, wires, environment):
    values = {}
    for k, edge in enumerate(stimulus.edges):
        values.update(edge_parameters(k, edge, stimulus, environment))
        values[f"c{k}"] = receiver_capacitance(environment.receiver_caps, edge, environment.sense)
    return values


def driver_line(name, environment, input_node, output_node, supply_node):
    """An instance of the driver cell, its pins in the order of the cell's .subckt."""
    if not environment.driver_pins:
        raise IpmorError(f"no pin order of cell {environment.cell}")
    nodes = {"input": input_node, "output": output_node, "ground": "0", "supply": supply_node}
    return f"X{name} {' '.join(nodes[pin] for pin in environment.driver_pins)} {environment.cell}"


def stimulus_step(environment, slew):
    """Maximum time step of a stimulus: that of its slew where the corner records it, the smaller step of the
    two recorded slews around it, and the environment's own step outside the recorded slews."""
    for point, step in environment.steps:
        if abs(point - slew) <= 1e-6 * slew:
            return step
    for (low, below), (high, above) in zip(environment.steps, environment.steps[1:]):
        if low < slew < high:
            return min(below, above)
    return environment.step


def control_runs(session, parameters, saved, write):
    """The .control lines of a session: one transient and raw file per stimulus."""
    runs = []
    for stimulus in session.stimuli:
        step = _number(stimulus_step(session.environment, stimulus.slew))
        for key, value in parameters(stimulus).items():
            runs.append(f"alterparam {key}={_number(value)}")
        runs.append("reset")
        runs.append(f"tran {step} {_number(session_stop(session, stimulus))} 0 {step}")
        if write:
            runs.append(f"write {stimulus.name}.raw {saved}")
        runs.append("rusage trantime")
        runs.append("destroy all")
    return runs


def deck(session):
    """Deck text of a session; it names its includes relatively, so the text is the same in every folder."""
    if session.kind == "mesh":
        return mesh_deck(session)
    environment = session.environment
    wires = session.wires
    if len(session.stimuli) == 0:
        raise IpmorError(f"session {session.name} has no stimulus")
    for stimulus in session.stimuli:
        if len(stimulus.edges) != len(wires):
            raise IpmorError(f"stimulus {stimulus.name} has {len(stimulus.edges)} wires, the net {len(wires)}")

    first = stimulus_parameters(session.stimuli[0], wires, environment)
    parameters = " ".join(f"{key}={_number(value)}" for key, value in first.items())
    drivers, receivers, vectors = [], [], []
    for k, wire in enumerate(wires):
        source = wire.driver if session.ideal else f"in{k}"
        drivers.append(f"Vin{k} {source} 0 PWL(0 {{a{k}}} {_number(START)} {{a{k}}} "
                       f"{{{_number(START)}+r{k}}} {{b{k}}})")
        if session.ideal:
            vectors.append(wire.driver)
        else:
            drivers.append(driver_line(f"driver{k}", environment, f"in{k}", wire.driver, "vpwr"))
            vectors += [f"in{k}", wire.driver]
        for receiver in wire.receivers:
            receivers.append(f"Cload_{receiver} {receiver} 0 {{c{k}}}")
            vectors.append(receiver)

    saved = " ".join(f"v({vector})" for vector in vectors)
    runs = control_runs(session, lambda stimulus: stimulus_parameters(stimulus, wires, environment), saved,
                        write=not session.ideal)

    template = Template((DECKS / "bus.sp").read_text())
    return template.substitute(
        title=session.subcircuit,
        parameters=f".param {parameters}",
        drivers="\n".join(drivers),
        receivers="\n".join(receivers),
        ports=" ".join(session.ports),
        subcircuit=session.subcircuit,
        vectors=saved,
        runs="\n".join(runs),
    )


def mesh_parameters(stimulus, environment):
    values = {}
    for k, edge in enumerate(stimulus.edges):
        values.update(edge_parameters(k, edge, stimulus, environment))
        values[f"i{k}"] = 0.0 if edge == "quiet" else TAP_CURRENT
    return values


def mesh_deck(session):
    """A mesh deck: every tap is the VPWR and VPB pin of a driver into a lumped load, or an ideal current."""
    environment = session.environment
    taps = session.wires
    if len(session.stimuli) == 0:
        raise IpmorError(f"session {session.name} has no stimulus")
    for stimulus in session.stimuli:
        if len(stimulus.edges) != len(taps):
            raise IpmorError(f"stimulus {stimulus.name} has {len(stimulus.edges)} taps, the mesh {len(taps)}")

    first = mesh_parameters(session.stimuli[0], environment)
    parameters = " ".join(f"{key}={_number(value)}" for key, value in first.items())
    drivers, loads, vectors = [], [], []
    load = environment.receiver_caps["rise"]
    for k, tap in enumerate(taps):
        if session.ideal:
            # a current step, or with a pulse width a pulse that ramps down as it ramped up
            fall = ""
            if session.pulse > 0:
                width = _number(session.pulse)
                fall = f" {{{_number(START)}+r{k}+{width}}} {{i{k}}} {{{_number(START)}+2*r{k}+{width}}} 0"
            drivers.append(f"Itap{k} {tap.name} 0 PWL(0 0 {_number(START)} 0 {{{_number(START)}+r{k}}} {{i{k}}}"
                           f"{fall})")
            vectors.append(tap.name)
            continue
        drivers.append(f"Vin{k} in{k} 0 PWL(0 {{a{k}}} {_number(START)} {{a{k}}} {{{_number(START)}+r{k}}} {{b{k}}})")
        drivers.append(driver_line(f"driver{k}", environment, f"in{k}", f"out{k}", tap.name))
        loads.append(f"Cload{k} out{k} 0 {_number(load)}")
        vectors += [f"in{k}", f"out{k}", tap.name]

    saved = " ".join(f"v({vector})" for vector in vectors)
    runs = control_runs(session, lambda stimulus: mesh_parameters(stimulus, environment), saved, write=True)

    template = Template((DECKS / "mesh.sp").read_text())
    return template.substitute(
        title=session.subcircuit,
        parameters=f".param {parameters}",
        drivers="\n".join(drivers),
        loads="\n".join(loads),
        ports=" ".join(session.ports),
        subcircuit=session.subcircuit,
        vectors=saved,
        runs="\n".join(runs),
    )


def measure_mesh(path, stimulus, taps, environment, stop, ideal=False):
    """Stage delay and output slew of every switching tap driver, and the peak droop at every tap."""
    names = [tap.name for tap in taps]
    if not ideal:
        names += [f"in{k}" for k in range(len(taps))] + [f"out{k}" for k in range(len(taps))]
    time, waves = measure.read_raw(path, names)
    vdd = environment.vdd
    points = {}
    for k, tap in enumerate(taps):
        point = {"droop": measure.droop(waves[tap.name], vdd)}
        edge = stimulus.edges[k]
        if edge != "quiet" and not ideal:
            output_edge = edge if environment.sense == "positive_unate" else OPPOSITE[edge]
            point.update(measure.measure_stage(time, waves[f"in{k}"], waves[f"out{k}"], environment.thresholds,
                                               vdd, edge, output_edge))
            start = measure.crossing(time, waves[f"in{k}"], environment.thresholds[f"input_{edge}"] * vdd, edge)
            point["window"] = None if start is None else stop - start
        points[f"{stimulus.name}/{tap.name}"] = point
    return points


def _measure_stimulus(path, stimulus, wires, environment, stop):
    names = []
    for k, wire in enumerate(wires):
        names += [f"in{k}", wire.driver, *wire.receivers]
    time, waves = measure.read_raw(path, names)
    points = {}
    for k in stimulus.switching():
        wire = wires[k]
        edge = stimulus.edges[k]
        source = waves[f"in{k}"]
        output_edge = edge if environment.sense == "positive_unate" else OPPOSITE[edge]
        for receiver in wire.receivers:
            values = measure.measure_edge(time, source, waves[wire.driver], waves[receiver],
                                          environment.thresholds, environment.vdd, edge, output_edge)
            start = measure.crossing(time, source, environment.thresholds[f"input_{edge}"] * environment.vdd, edge)
            values["window"] = None if start is None else stop - start
            points[f"{stimulus.name}/{receiver}"] = values
    return points


def expected_points(session):
    """Names of the points that a session must measure: every switching receiver, or every tap."""
    names = set()
    for stimulus in session.stimuli:
        if session.kind == "mesh":
            names |= {f"{stimulus.name}/{tap.name}" for tap in session.wires}
        elif not session.ideal:
            for k in stimulus.switching():
                names |= {f"{stimulus.name}/{receiver}" for receiver in session.wires[k].receivers}
    return names


def transient_seconds(output, count, name, log):
    """Mean transient time of a session's runs from its log text, which must report count of them."""
    seconds = [float(line.split("=")[1]) for line in output.splitlines()
               if line.strip().startswith("Transient analysis time")]
    if len(seconds) != count:
        raise IpmorError(f"session {name}: {len(seconds)} transient runs reported for {count} runs; log {log}")
    return sum(seconds) / count


def measure_session(session, folder, output):
    """Points and mean transient time of a finished session, from its log text and its raw files."""
    log = folder / "deck.log"
    seconds = transient_seconds(output, len(session.stimuli), session.name, log)

    environment = session.environment
    points = {}
    for stimulus in session.stimuli:
        raw = folder / f"{stimulus.name}.raw"
        if session.kind == "mesh":
            points.update(measure_mesh(raw, stimulus, session.wires, environment, session_stop(session, stimulus),
                                       session.ideal))
        elif not session.ideal:
            points.update(_measure_stimulus(raw, stimulus, session.wires, environment,
                                            stop_time(stimulus, environment.thresholds)))
        raw.unlink(missing_ok=True)
    if set(points) != expected_points(session):
        raise IpmorError(f"session {session.name}: measured {len(points)} points, not the "
                         f"{len(expected_points(session))} of its stimuli; log {log}")
    return points, seconds


# a new function that reads a raw file or the log belongs in this list, or the cache would
# go on serving what the old code measured
MEASURING = ("measure_mesh", "_measure_stimulus", "expected_points", "transient_seconds", "measure_session")


def measuring_source(text, names=MEASURING, where="playback.py"):
    """Source of the measuring functions of a module's text, in the order of names."""
    functions = {node.name: ast.get_source_segment(text, node) for node in ast.parse(text).body
                 if isinstance(node, ast.FunctionDef)}
    missing = [name for name in names if name not in functions]
    if missing:
        raise IpmorError(f"{where} has no measuring function {missing[0]} to key the cache by")
    return "\n".join(functions[name] for name in names)


MEASURING_SOURCE = measuring_source(Path(__file__).read_text())


def cache_key(text, includes, thresholds):
    digest = hashlib.sha256()
    digest.update(text.encode())
    for include in includes:
        digest.update(b"\0")
        digest.update(Path(include).read_bytes() if isinstance(include, Path) else include.encode())
    digest.update(b"\0")
    digest.update(json.dumps(thresholds, sort_keys=True).encode())
    digest.update(b"\0")
    digest.update(Path(measure.__file__).read_bytes())
    digest.update(b"\0")
    digest.update(MEASURING_SOURCE.encode())
    return digest.hexdigest()


def content_digest(points, seconds):
    """SHA-256 of the points and seconds of a cache entry as JSON text with sorted keys."""
    text = json.dumps({"points": points, "seconds": seconds}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def cached(path, session, expected=None):
    """Points and seconds of a cache entry, or None with a line naming an entry that can't be used.

    expected holds the point names that the entry must have, by default those of a play-back session."""
    if not path.is_file():
        return None
    expected = expected_points(session) if expected is None else expected
    try:
        stored = json.loads(path.read_text())
        points, seconds = stored["points"], float(stored["seconds"])
        if not isinstance(points, dict) or set(points) != expected:
            raise ValueError("its points are not those of the session")
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        reason = f"is unreadable ({error})"
    else:
        if "digest" not in stored:
            reason = "has no digest of its content"
        elif stored["digest"] != content_digest(points, stored["seconds"]):
            reason = "holds points or seconds that do not match its digest"
        else:
            return points, seconds
    print(f"play-back: cache entry {path} of {session.name} {reason}; running again", file=sys.stderr, flush=True)
    return None


def write_cache(path, session):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.partial")
    entry = {"deck": session.name, "points": session.results, "seconds": session.seconds,
             "digest": content_digest(session.results, session.seconds)}
    partial.write_text(json.dumps(entry, indent=1, sort_keys=True))
    partial.replace(path)


def session_key(session):
    """The deck of a session and its cache key."""
    environment = session.environment
    for path, what in ((environment.header, "corner header"), (environment.cells, "cell netlist")):
        if not Path(path).is_file():
            raise IpmorError(f"{path}: no {what} for session {session.name}")
    text = deck(session)
    return text, cache_key(text, [environment.header, environment.cells, session.network], environment.thresholds)


def take_cached(session, key, expected=None):
    """The cache entry of a key, with the session filled from it where the entry holds the session."""
    entry = BUILD / "cache" / f"{key}.json"
    found = cached(entry, session, expected)
    session.from_cache = found is not None
    if found is not None:
        session.results, session.seconds = found
    return entry


def fresh_folder(folder):
    """A worker's run folder, emptied."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_session(session, folder, prepared=None):
    """Run one session in a worker's folder; results per point, from the cache where it holds them.

    prepared is the session's deck and key where the caller has built them already."""
    environment = session.environment
    text, key = prepared or session_key(session)
    cache = take_cached(session, key)
    if session.from_cache:
        return session

    folder = fresh_folder(folder)
    shutil.copyfile(environment.header, folder / "header.spice")
    shutil.copyfile(environment.cells, folder / "cells.spice")
    (folder / "network.spice").write_text(session.network)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    output = ngspice_session(folder, session.name)
    session.results, session.seconds = measure_session(session, folder, output)
    write_cache(cache, session)
    return session


def split(session, size=None):
    """A session cut into sessions of at most size (default PART) stimuli, in near-equal parts, so that a long set
    plays on every worker."""
    count = -(-len(session.stimuli) // (size or PART))
    if count <= 1:
        return [session]
    cuts = [round(k * len(session.stimuli) / count) for k in range(count + 1)]
    return [replace(session, name=f"{session.name}-part{k}", stimuli=session.stimuli[cuts[k]:cuts[k + 1]],
                    results={}, seconds=0.0, counts=dict(session.counts), from_cache=False)
            for k in range(count)]


def join(session, parts):
    """The results of a session's parts back in the session, with the mean time per stimulus over all of them."""
    session.results = {}
    for part in parts:
        session.results.update(part.results)
    session.seconds = sum(part.seconds * len(part.stimuli) for part in parts) / len(session.stimuli)
    session.from_cache = all(part.from_cache for part in parts)
    return session


def run_sessions(sessions, jobs, label="play-back"):
    """Run sessions on a pool of workers, each cut into parts of at most PART stimuli; parts with one deck,
    such as two methods that give one model, play once."""
    pieces = [(session, split(session)) for session in sessions]
    parts = [part for _, found in pieces for part in found]
    prepared = {id(part): session_key(part) for part in parts}
    keys = [prepared[id(part)][1] for part in parts]
    first = {}
    for part, key in zip(parts, keys):
        first.setdefault(key, part)
    pooled(lambda part, folder: run_session(part, folder, prepared[id(part)]), list(first.values()), jobs,
           BUILD / "runs", label)

    for part, key in zip(parts, keys):
        source = first[key]
        if source is not part:
            part.results, part.seconds, part.from_cache = dict(source.results), source.seconds, True
    done = [join(session, found) if len(found) > 1 else session for session, found in pieces]

    served = sum(part.from_cache for part in parts)
    if not parts:
        print(f"{label}: no session to play, no ngspice ran", file=sys.stderr, flush=True)
    elif served == len(parts):
        print(f"{label}: every session came from the cache, no ngspice ran", file=sys.stderr, flush=True)
    else:
        print(f"{label}: {len(parts) - served} of {len(parts)} sessions ran in ngspice, {served} came from the cache",
              file=sys.stderr, flush=True)
    return done
