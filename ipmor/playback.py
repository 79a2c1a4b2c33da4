import hashlib
import json
import os
import queue
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import IpmorError
from . import measure
from .corners import BUILD, ROOT

DECKS = ROOT / "decks"
START = 100e-12
SETTLE = 8e-9
MEMORY_PER_WORKER = 2 * 1024 ** 3


@dataclass(frozen=True)
class Wire:
    net: str
    driver: str
    receivers: tuple


@dataclass
class Environment:
    header: Path
    cells: Path
    cell: str
    vdd: float
    step: float
    thresholds: dict
    receiver_caps: dict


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
    results: dict = field(default_factory=dict)
    seconds: float = 0.0
    counts: dict = field(default_factory=dict)


def ramp(slew, thresholds, edge):
    """Full-swing ramp time of a Liberty input slew."""
    span = thresholds[f"slew_upper_{edge}"] - thresholds[f"slew_lower_{edge}"]
    return slew * thresholds["slew_derate"] / span


def stop_time(stimulus, thresholds):
    edge = next((stimulus.edges[i] for i in stimulus.switching()), "rise")
    return START + ramp(stimulus.slew, thresholds, edge) + SETTLE


def _number(value):
    return f"{value:.10g}"


def stimulus_parameters(stimulus, wires, environment):
    values = {}
    for k, (wire, edge) in enumerate(zip(wires, stimulus.edges)):
        vdd = environment.vdd
        start, end = {"rise": (0.0, vdd), "fall": (vdd, 0.0), "quiet": (0.0, 0.0)}[edge]
        caps = environment.receiver_caps
        load = caps[edge] if edge in caps else (caps["rise"] + caps["fall"]) / 2
        values[f"a{k}"] = start
        values[f"b{k}"] = end
        values[f"r{k}"] = ramp(stimulus.slew, environment.thresholds, "rise" if edge == "quiet" else edge)
        values[f"c{k}"] = load
    return values


def deck(session):
    """Deck text of a session; it names its includes relatively, so the text is the same in every folder."""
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
            drivers.append(f"Xdriver{k} in{k} 0 0 vpwr vpwr {wire.driver} {environment.cell}")
            vectors += [f"in{k}", wire.driver]
        for receiver in wire.receivers:
            receivers.append(f"Cload_{receiver} {receiver} 0 {{c{k}}}")
            vectors.append(receiver)

    runs = []
    saved = " ".join(f"v({vector})" for vector in vectors)
    for stimulus in session.stimuli:
        for key, value in stimulus_parameters(stimulus, wires, environment).items():
            runs.append(f"alterparam {key}={_number(value)}")
        runs.append("reset")
        runs.append(f"tran {_number(environment.step)} {_number(stop_time(stimulus, environment.thresholds))} "
                    f"0 {_number(environment.step)}")
        if not session.ideal:
            runs.append(f"write {stimulus.name}.raw {saved}")
        runs.append("rusage trantime")
        runs.append("destroy all")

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
    return digest.hexdigest()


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
        for receiver in wire.receivers:
            values = measure.measure_edge(time, source, waves[wire.driver], waves[receiver],
                                          environment.thresholds, environment.vdd, edge)
            start = measure.crossing(time, source, environment.thresholds[f"input_{edge}"] * environment.vdd, edge)
            values["window"] = None if start is None else stop - start
            points[f"{stimulus.name}/{receiver}"] = values
    return points


def run_session(session, folder):
    """Run one session in a worker's folder; results per point, from the cache where it holds them."""
    environment = session.environment
    text = deck(session)
    key = cache_key(text, [environment.header, environment.cells, session.network], environment.thresholds)
    cache = BUILD / "cache" / f"{key}.json"
    if cache.is_file():
        stored = json.loads(cache.read_text())
        session.results = stored["points"]
        session.seconds = stored["seconds"]
        return session

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(environment.header, folder / "header.spice")
    shutil.copyfile(environment.cells, folder / "cells.spice")
    (folder / "network.spice").write_text(session.network)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    log = folder / "deck.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=env).returncode
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines() if line.lower().startswith("error")
              or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if status != 0 or failed:
        reason = failed[0] if failed else f"exit status {status}"
        raise IpmorError(f"session {session.name} failed ({reason}); deck {folder / 'deck.sp'}, log {log}")

    seconds = [float(line.split("=")[1]) for line in output.splitlines()
               if line.strip().startswith("Transient analysis time")]
    if len(seconds) != len(session.stimuli):
        raise IpmorError(f"session {session.name}: {len(seconds)} transient runs reported for "
                         f"{len(session.stimuli)} stimuli; log {log}")
    points = {}
    for stimulus in session.stimuli:
        if session.ideal:
            continue
        raw = folder / f"{stimulus.name}.raw"
        points.update(_measure_stimulus(raw, stimulus, session.wires, environment,
                                        stop_time(stimulus, environment.thresholds)))
        raw.unlink()
    session.results = points
    session.seconds = sum(seconds) / len(seconds)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"deck": session.name, "points": points, "seconds": session.seconds},
                                indent=1, sort_keys=True))
    return session


def worker_count(jobs):
    if jobs is None or jobs < 1:
        raise IpmorError(f"worker count must be at least 1, got {jobs}")
    with open("/proc/meminfo") as handle:
        total = next(int(line.split()[1]) * 1024 for line in handle if line.startswith("MemTotal"))
    return max(1, min(jobs, total // MEMORY_PER_WORKER))


def run_sessions(sessions, jobs, label="play-back"):
    """Run sessions on a pool of workers, each with its own run folder."""
    workers = min(worker_count(jobs), max(1, len(sessions)))
    # folders carry the process id, so two runs in one build tree never share one
    folders = queue.Queue()
    for k in range(workers):
        folders.put(BUILD / "runs" / f"{os.getpid()}-{k}")
    done = []
    started = clock.monotonic()

    def work(session):
        folder = folders.get()
        try:
            return run_session(session, folder)
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for session in pool.map(work, sessions):
            done.append(session)
            print(f"{label}: {len(done)}/{len(sessions)} sessions, {session.name} "
                  f"({clock.monotonic() - started:.0f} s)", file=sys.stderr, flush=True)
    while not folders.empty():
        shutil.rmtree(folders.get(), ignore_errors=True)
    return done
