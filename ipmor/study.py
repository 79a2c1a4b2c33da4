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
from .playback import Environment, Session, Tap, Wire, run_sessions
from .realise import subcircuit
from .reduce import ReducedModel
from .reduce.prima import prima
from .reduce.project import project
from .reference import netlist
from .spef import read_spef
from .stimuli import bus_sets, mesh_sets

FIGURES = ("delay", "slew", "wire")
MESH_FIGURES = ("delay", "slew", "droop")
TERMINATION_S = 1e-3


def figures_of(kind):
    return MESH_FIGURES if kind == "mesh" else FIGURES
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


def mesh_taps(definition):
    """Taps of a mesh in the order of its net definition."""
    taps = [Tap(port.name) for port in definition.ports if port.role == "tap"]
    if not taps:
        raise IpmorError(f"{definition.source}: the mesh has no tap")
    return taps


def ports_of(definition):
    """Driven ports of a net: bus wires or mesh taps."""
    return mesh_taps(definition) if definition.kind == "mesh" else bus_wires(definition)


def stimulus_sets(definition, data, cell):
    slews = input_slews(data, cell)
    if definition.kind == "mesh":
        return mesh_sets(len(mesh_taps(definition)), slews)
    return bus_sets(len(bus_wires(definition)), slews)


def net_environment(data, cell, definition, step, header=None, cells=None):
    """The environment of a net: receiver pins on a bus, the tap load on a mesh."""
    if definition.kind == "mesh":
        load = definition.tap_load
        env = environment(data, cell, None, step, header, cells, {"rise": load, "fall": load})
    else:
        env = environment(data, cell, receiver_of(definition), step, header, cells)
    return env


def environment(data, cell, receiver, step, header=None, cells=None, loads=None):
    """Models, cells, thresholds and step of a corner; signoff's header and cells where it gives them."""
    folder = BUILD / "decks" / data["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = folder / "header.spice"
        write_header(data["corner"], header)
    if cells is None:
        cells = folder / "cells.spice"
        cell_netlist([cell], cells)
    if loads is None:
        receiver_cell, receiver_pin = receiver
        try:
            pin = data["receivers"][receiver_cell][receiver_pin]
        except KeyError:
            raise IpmorError(f"corner {data['corner']} has no capacitance of {receiver_cell} pin {receiver_pin}") from None
        loads = {"rise": pin["rise_capacitance"], "fall": pin["fall_capacitance"]}
    if cell not in data["arcs"]:
        raise IpmorError(f"corner {data['corner']} has no arcs of {cell}")
    senses = {arc["timing_sense"] for arc in data["arcs"][cell]}
    if len(senses) != 1 or not senses <= {"positive_unate", "negative_unate"}:
        raise IpmorError(f"{cell}: timing sense {', '.join(sorted(senses))} is not one unate sense")
    return Environment(header=Path(header), cells=Path(cells), cell=cell, vdd=data["vdd"], step=step,
                       thresholds=thresholds(data), receiver_caps=loads, sense=senses.pop())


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


def compare(reference, model, vdd=None):
    """Errors of every point and figure of a model against the reference; both hold exactly the same points."""
    extra = sorted(set(model) - set(reference))
    if extra:
        raise IpmorError(f"point {extra[0]} is in the model's results but not in the reference's")
    errors = {}
    missed = []
    for point, values in reference.items():
        if point not in model:
            raise IpmorError(f"point {point} is missing from the model's results")
        for figure, value in values.items():
            if figure == "window":
                continue
            if figure not in model[point]:
                raise IpmorError(f"the model has no {figure} at {point}")
            if value is None:
                raise IpmorError(f"the reference never crosses a threshold at {point} ({figure})")
            if figure == "droop":
                if vdd is None:
                    raise IpmorError("a droop error needs the supply voltage")
                errors.setdefault(figure, {})[point] = measure.droop_error_pct(model[point][figure], value, vdd)
                continue
            if model[point][figure] is None:
                missed.append(f"{point} ({figure})")
            errors.setdefault(figure, {})[point] = measure.error_pct(model[point][figure], value, values["window"])
    return errors, missed


def summary(errors):
    result = {}
    for figure, values in errors.items():
        point, worst = measure.worst(values)
        result[figure] = {"worst": worst, "median": statistics.median(values.values()), "point": point}
    result["passes"] = all(measure.passes(result[figure]["worst"]) for figure in errors)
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
    definition = load_definition(net)
    spef = spef_path(net, corner_name)
    network = read_spef(spef, supply=definition.supply, pins=definition.spef_pins())
    return spef, network, assemble(network)


def termination_of(matrices):
    """Driver ports of a floating bus are terminated for the Krylov space; a mesh has a DC path already."""
    return TERMINATION_S if matrices.driver_columns() else 0.0


def git_revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + ("+changes" if dirty else "")


def model_sessions(name, models, ports, wires, stimuli, env, ideal=False, kind="bus"):
    sessions = []
    for label, model in models:
        text, counts = subcircuit(model, "model")
        session = Session(f"{name}-{label}", text, "model", list(ports), wires, stimuli, env, ideal=ideal, kind=kind)
        session.counts = counts
        sessions.append(session)
    return sessions


def reference_session(name, definition, spef, wires, stimuli, env, ideal=False):
    text, pins = netlist(spef, supply=definition.supply, pins=definition.spef_pins())
    session = Session(f"{name}-reference", text, "reference", pins, wires, stimuli, env, ideal=ideal,
                      kind=definition.kind)
    session.counts = {"resistors": sum(line.startswith("R") for line in text.splitlines()),
                      "capacitors": sum(line.startswith("C") for line in text.splitlines())}
    return session


def study_row(model, reference, played, timed, timing, figures, vdd):
    result = summary(compare(reference.results, played.results, vdd)[0])
    row = {"moments": model.settings["moments"], "order": model.order, "states": model.states,
           "capacitors": played.counts["capacitors"], "resistors": played.counts["resistors"],
           "vccs": played.counts["vccs"], "network_s": timed.seconds,
           "speedup": timing.seconds / timed.seconds if timed.seconds > 0 else float("inf"),
           "passes": result["passes"], "points": len(reference.results)}
    for figure in figures:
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
    for figure, value in selection["worst"].items():
        lines.append(f"{figure}_err_pct = {value:.4f}")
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
    wires = ports_of(definition)
    figures = figures_of(definition.kind)
    data = load_corner(args.corner)
    env = net_environment(data, args.cell, definition, recorded_step(data))
    stimuli = stimulus_sets(definition, data, args.cell)["selection"]
    spef, network, matrices = load_net(args.net, args.corner)
    termination = termination_of(matrices)
    print(f"study {args.net} {args.corner} {args.method}: {matrices.size} nodes, {len(matrices.ports)} ports, "
          f"{len(stimuli)} selection stimuli", file=sys.stderr)

    kind = definition.kind
    reference = reference_session("selection", definition, spef, wires, stimuli, env)
    timing = reference_session("network", definition, spef, wires, stimuli, env, ideal=True)
    run_sessions([reference, timing], args.jobs, label="study reference")

    rows = []
    best = None
    batch = list(range(1, MAX_MOMENTS + 1))
    while best is None:
        models = [(f"m{m}", build_model(matrices, args.method, {"moments": m, "termination_s": termination}))
                  for m in batch]
        sessions = model_sessions("selection", models, matrices.ports, wires, stimuli, env, kind=kind)
        sessions += model_sessions("network", models, matrices.ports, wires, stimuli, env, ideal=True, kind=kind)
        done = {session.name: session for session in run_sessions(sessions, args.jobs, label="study")}
        for label, model in models:
            row = study_row(model, reference, done[f"selection-{label}"], done[f"network-{label}"], timing,
                            figures, env.vdd)
            rows.append(row)
            shown = ", ".join(f"{figure} {row[f'{figure}_worst']:.2f}%" for figure in figures)
            print(f"study: m = {row['moments']}, order {row['order']}: {shown}"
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
    selection = {"worst": {figure: row[f"{figure}_worst"] for figure in figures}, "points": row["points"]}
    target = MODELS / args.corner / f"{args.net}.toml"
    write_model(target, args.net, args.corner, model, selection, run_facts)

    folder = BUILD / "study" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{args.net}-{args.method}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    from .report import study_report
    study_report(REPORTS / f"{args.net}-{args.method}.md", args.net, args.corner, args.method, rows,
                 model, timing.seconds, matrices, run_facts, len(stimuli), definition, reference)
    print(f"study {args.net}: wrote order {model.order} (m = {model.settings['moments']}) to {target}",
          file=sys.stderr)
    return 0
