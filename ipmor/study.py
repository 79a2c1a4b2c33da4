import csv
import datetime
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import IpmorError, layout, measure
from .corners import BUILD, ROOT, corner, corner_file, spef_path
from .header import cell_netlist, write_header
from .liberty import load_corner
from .network import assemble
from .playback import Environment, Session, Wire, run_sessions
from .realise import subcircuit
from .reduce import ReducedModel
from .reduce.prima import prima
from .reduce.project import project
from .reference import netlist
from .spef import read_spef
from .stimuli import bus_sets

FIGURES = ("delay", "slew", "wire")
MODELS = ROOT / "models"
REPORTS = ROOT / "reports"
MAX_MOMENTS = 6


def load_definition(net):
    return layout.load_net(net)


def bus_wires(definition):
    """Wires of a bus in net order, each with its driver port and receiver ports."""
    wires = []
    for net in definition.signal_nets:
        ports = [port for port in definition.ports if port.net == net]
        drivers = [port.name for port in ports if port.role == "driver"]
        receivers = tuple(sorted(port.name for port in ports if port.role == "receiver"))
        if len(drivers) != 1:
            raise IpmorError(f"{definition.source}: net {net} needs one driver, has {', '.join(drivers)}")
        wires.append(Wire(net, drivers[0], receivers))
    return wires


def environment(data, cell, receiver, step, header=None, cells=None):
    """Models, cells, thresholds and step of a corner; signoff's header and cells where it gives them."""
    folder = BUILD / "decks" / data["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = folder / "header.spice"
        write_header(data["corner"], header)
    if cells is None:
        cells = folder / "cells.spice"
        cell_netlist([cell], cells)
    receiver_cell, receiver_pin = receiver
    try:
        pin = data["receivers"][receiver_cell][receiver_pin]
    except KeyError:
        raise IpmorError(f"corner {data['corner']} has no capacitance of {receiver_cell} pin {receiver_pin}") from None
    return Environment(header=Path(header), cells=Path(cells), cell=cell, vdd=data["vdd"], step=step,
                       thresholds=thresholds(data),
                       receiver_caps={"rise": pin["rise_capacitance"], "fall": pin["fall_capacitance"]})


def recorded_step(data):
    if "max_step_s" not in data:
        raise IpmorError(f"{corner_file(data['corner'])}: no max_step_s; run ipmor corner {data['corner']}")
    return data["max_step_s"]


def receiver_of(definition):
    if definition.receiver is None:
        raise IpmorError(f"{definition.source}: names no receiver cell and pin")
    return definition.receiver


def thresholds(data):
    found = dict(data["thresholds"])
    found["slew_derate"] = data["slew_derate"]
    return found


def input_slews(data, cell):
    arcs = data["arcs"][cell]
    return arcs[0]["cell_rise"]["index_1"]


def compare(reference, model):
    """Errors of every point and figure of a model against the reference."""
    errors = {figure: {} for figure in FIGURES}
    missed = []
    for point, values in reference.items():
        if point not in model:
            raise IpmorError(f"point {point} is missing from the model's results")
        for figure in FIGURES:
            if values[figure] is None:
                raise IpmorError(f"the reference never crosses a threshold at {point} ({figure})")
            if model[point][figure] is None:
                missed.append(f"{point} ({figure})")
            errors[figure][point] = measure.error_pct(model[point][figure], values[figure], values["window"])
    return errors, missed


def summary(errors):
    result = {}
    for figure, values in errors.items():
        point, worst = measure.worst(values)
        result[figure] = {"worst": worst, "median": statistics.median(values.values()), "point": point}
    result["passes"] = all(measure.passes(result[figure]["worst"]) for figure in FIGURES)
    return result


def one_node_per_wire(matrices, network):
    """Each wire lumped into one node with no resistance."""
    nets = sorted(net for net in network.nets if net not in network.supply)
    owner = {}
    for port in network.ports:
        owner[port.name] = port.net
    V = np.zeros((matrices.size, len(nets)))
    for i, node in enumerate(matrices.nodes):
        net = owner.get(node, node.split(":", 1)[0])
        V[i, nets.index(net)] = 1.0
    V /= np.linalg.norm(V, axis=0)
    model = ReducedModel(method="lumped", settings={}, ports=list(matrices.ports))
    model.blocks.append(project(matrices, V))
    return model


def identity(matrices):
    model = ReducedModel(method="identity", settings={}, ports=list(matrices.ports))
    model.blocks.append(project(matrices, np.eye(matrices.size)))
    return model


def build_model(matrices, method, settings):
    if method == "prima":
        return prima(matrices, int(settings["moments"]), float(settings["termination_s"]))
    raise IpmorError(f"method {method!r} is not built")


def load_net(net, corner_name):
    spef = spef_path(net, corner_name)
    network = read_spef(spef)
    return spef, network, assemble(network)


def git_revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + ("+changes" if dirty else "")


def model_sessions(name, models, ports, wires, stimuli, env, ideal=False):
    sessions = []
    for label, model in models:
        text, counts = subcircuit(model, "model")
        session = Session(f"{name}-{label}", text, "model", list(ports), wires, stimuli, env, ideal=ideal)
        session.counts = counts
        sessions.append(session)
    return sessions


def reference_session(name, spef, wires, stimuli, env, ideal=False):
    text, pins = netlist(spef)
    session = Session(f"{name}-reference", text, "reference", pins, wires, stimuli, env, ideal=ideal)
    session.counts = {"resistors": sum(line.startswith("R") for line in text.splitlines()),
                      "capacitors": sum(line.startswith("C") for line in text.splitlines())}
    return session


def study_row(model, reference, played, timed, timing):
    result = summary(compare(reference.results, played.results)[0])
    row = {"moments": model.settings["moments"], "order": model.order, "states": model.states,
           "capacitors": played.counts["capacitors"], "resistors": played.counts["resistors"],
           "vccs": played.counts["vccs"], "network_s": timed.seconds,
           "speedup": timing.seconds / timed.seconds if timed.seconds > 0 else float("inf"),
           "passes": result["passes"], "points": len(reference.results)}
    for figure in FIGURES:
        row[f"{figure}_worst"] = result[figure]["worst"]
        row[f"{figure}_median"] = result[figure]["median"]
        row[f"{figure}_point"] = result[figure]["point"]
    return row


def write_model(path, net, corner_name, model, selection, run):
    lines = [f"# written by {run['command']} at commit {run['commit']} on {run['date']}",
             f'net = "{net}"', f'corner = "{corner_name}"', f'method = "{model.method}"',
             f"order = {model.order}", f"states = {model.states}", "", "[settings]"]
    for key, value in model.settings.items():
        lines.append(f"{key} = {value!r}")
    lines += ["", "[selection]", f"points = {selection['points']}"]
    for figure in FIGURES:
        lines.append(f"{figure}_err_pct = {selection[figure]['worst']:.4f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_models(corner_name, kind="bus"):
    folder = MODELS / corner_name
    if not folder.is_dir():
        raise IpmorError(f"{folder}: no written models")
    models = []
    for path in sorted(folder.glob("*.toml")):
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise IpmorError(f"{path}: {error}") from None
        for key in ("net", "corner", "method", "order", "settings"):
            if key not in data:
                raise IpmorError(f"{path}: no {key}")
        if data["corner"] != corner_name:
            raise IpmorError(f"{path}: corner {data['corner']} in the folder of {corner_name}")
        if load_definition(data["net"]).kind == kind:
            models.append((path, data))
    return models


def run(args):
    corner(args.corner)
    started = datetime.datetime.now(datetime.timezone.utc)
    definition = load_definition(args.net)
    wires = bus_wires(definition)
    data = load_corner(args.corner)
    env = environment(data, args.cell, receiver_of(definition), recorded_step(data))
    stimuli = bus_sets(len(wires), input_slews(data, args.cell))["selection"]
    spef, network, matrices = load_net(args.net, args.corner)
    print(f"study {args.net} {args.corner} {args.method}: {matrices.size} nodes, {len(matrices.ports)} ports, "
          f"{len(stimuli)} selection stimuli", file=sys.stderr)

    reference = reference_session("selection", spef, wires, stimuli, env)
    timing = reference_session("network", spef, wires, stimuli, env, ideal=True)
    run_sessions([reference, timing], args.jobs, label="study reference")

    rows = []
    best = None
    batch = list(range(1, MAX_MOMENTS + 1))
    while best is None:
        models = [(f"m{m}", build_model(matrices, args.method, {"moments": m, "termination_s": 1e-3}))
                  for m in batch]
        sessions = model_sessions("selection", models, matrices.ports, wires, stimuli, env)
        sessions += model_sessions("network", models, matrices.ports, wires, stimuli, env, ideal=True)
        done = {session.name: session for session in run_sessions(sessions, args.jobs, label="study")}
        for label, model in models:
            row = study_row(model, reference, done[f"selection-{label}"], done[f"network-{label}"], timing)
            rows.append(row)
            print(f"study: m = {row['moments']}, order {row['order']}: delay {row['delay_worst']:.2f}%, "
                  f"slew {row['slew_worst']:.2f}%, wire {row['wire_worst']:.2f}%"
                  f"{', passes' if row['passes'] else ''}", file=sys.stderr)
            if row["passes"] and best is None:
                best = (model, row)
        if best is None and rows[-1]["order"] >= matrices.size:
            raise IpmorError(f"no {args.method} model of {args.net} passes up to order n = {matrices.size}: "
                             "a model of order n that misses is a fault of the pipe")
        batch = [batch[-1] + 1]

    model, row = best
    run_facts = {"command": f"ipmor study {args.net} --corner {args.corner} --method {args.method}",
                 "commit": git_revision(), "date": started.strftime("%Y-%m-%d")}
    selection = {figure: {"worst": row[f"{figure}_worst"]} for figure in FIGURES}
    selection["points"] = row["points"]
    write_model(MODELS / args.corner / f"{args.net}.toml", args.net, args.corner, model, selection, run_facts)

    folder = BUILD / "study" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "results.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    from .report import study_report
    study_report(REPORTS / f"{args.net}-{args.method}.md", args.net, args.corner, args.method, rows,
                 model, timing.seconds, matrices, run_facts, len(stimuli))
    print(f"study {args.net}: wrote order {model.order} (m = {model.settings['moments']}) to "
          f"{MODELS / args.corner / (args.net + '.toml')}", file=sys.stderr)
    return 0
