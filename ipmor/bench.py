import os
import sys
from dataclasses import dataclass, replace

from . import IpmorError
from .corners import corner
from .drivers import drivers_bench
from .kit import kit_bench
from .liberty import drivers_from, load_corner, short
from .playback import Session, join, run_sessions
from .processes import usable_cores
from .measure import FIGURES, compare, summary
from .models import read_models
from .reduce.methods import build_model
from .sessions import (load_definition, load_net, model_sessions, net_environment, ports_of, recorded_step,
                       reference_session, stimulus_sets)
from .stimuli import share

CELL = "sky130_fd_sc_hd__buf_8"


@dataclass
class Plan:
    net: str
    label: str
    model: object
    references: dict
    played: dict
    full: Session
    timed: Session = None


def rebuild(path, record, matrices):
    """The written model rebuilt from its net and settings, and how far its order and states moved.

    A moved order or state count is printed and the model still played back, so a fault shows as a
    figure, not a crash. Settings whose model would pass the order n of the net are refused instead.
    """
    model = build_model(matrices, record["method"], record["settings"], path, bounded=True)
    if model.order > matrices.size:
        raise IpmorError(f"{path}: the rebuilt order {model.order} is above the net's order n = {matrices.size}")
    moved = 0
    for key, value in (("order", model.order), ("states", model.states)):
        if value != record[key]:
            moved += abs(value - record[key])
            print(f"bench: {path}: rebuilt {key} {value} differs from the written {key} {record[key]}",
                  file=sys.stderr)
    return model, moved


def joined(parts):
    """One session of the results of its parts, which play one network on parts of a stimulus set."""
    return join(replace(parts[0], stimuli=[stimulus for part in parts for stimulus in part.stimuli]), parts)


def least_speedup(values):
    """The written model with the least speedup, its speedup, and every model's."""
    ratios = {key.removesuffix("_speedup"): value for key, value in values.items() if key.endswith("_speedup")}
    if not ratios:
        raise IpmorError("no model's speedup was measured")
    slowest = min(sorted(ratios), key=ratios.get)
    return slowest, ratios[slowest], ratios


def run(args):
    corner_name = args.corner or os.environ.get("SIGNOFF_CORNER") or "ss_100C_1v40"
    corner(corner_name)
    jobs = usable_cores() if args.jobs is None else args.jobs
    if args.bench == "kit":
        return kit_bench(corner_name, jobs)
    if args.bench == "drivers":
        return drivers_bench(corner_name, jobs)
    data = load_corner(corner_name)
    kind, quick = args.bench.removesuffix("_quick"), args.bench.endswith("_quick")
    written = read_models(corner_name, kind=kind, cells=data["arcs"])
    if not written:
        raise IpmorError(f"no written {kind} model at {corner_name}")
    figures = FIGURES[kind]

    # buf_8 plays the whole set and every other driver cell a fixed share of it; the quick benches stay on buf_8
    cells = [CELL] if quick else drivers_from(CELL)
    plans = []
    sessions = []
    references = {}
    timing = {}
    drift = 0
    for path, record in written:
        net = record["net"]
        definition = load_definition(net)
        wires = ports_of(definition)
        spef, network, matrices = load_net(net, corner_name)
        model, moved = rebuild(path, record, matrices)
        drift += moved
        label = record["method"]
        played = {}
        for cell in cells:
            # signoff hands over the netlist of its bench's one cell; the others are the kit's own netlists
            netlist = os.environ.get("SIGNOFF_NETLIST") if cell == CELL else None
            env = net_environment(data, cell, definition, recorded_step(data, net), os.environ.get("SIGNOFF_HEADER"),
                                  netlist)
            sets = stimulus_sets(definition, data, cell)
            if cell == CELL:
                stimuli = sets["quick" if quick else "check"]
                # the check set plays as the quick set and the rest, so the quick bench finds its sessions in
                # the cache
                names = {stimulus.name for stimulus in sets["quick"]}
                rest = [stimulus for stimulus in stimuli if stimulus.name not in names]
                parts = [part for part in (sets["quick"], rest) if part]
                tag = "part"
            else:
                parts = [share(sets["check"])]
                tag = short(cell)
            played[cell] = [model_sessions(f"{tag}{number}-{net}", [(label, model)], matrices.ports, wires, part,
                                           env, kind=kind)[0] for number, part in enumerate(parts)]
            sessions += played[cell]
            if (net, cell) not in references:
                references[net, cell] = [reference_session(f"{tag}{number}-{net}", definition, spef, wires, part, env)
                                         for number, part in enumerate(parts)]
                sessions += references[net, cell]
            if cell == CELL and not quick and net not in timing:
                timing[net] = reference_session(f"network-{net}", definition, spef, wires, stimuli, env, ideal=True)
                sessions.append(timing[net])
            if cell == CELL:
                check, first = stimuli, env
            print(f"bench {args.bench}: {net} {record['method']} order {model.order} on "
                  f"{sum(len(part) for part in parts)} stimuli with {cell}", file=sys.stderr)
        plan = Plan(net, f"{net}_{record['method']}", model, {cell: references[net, cell] for cell in cells}, played,
                    timing.get(net))
        # the network-time sessions give the speedup, which the quick benches do not print
        if not quick:
            plan.timed = model_sessions(f"network-{net}", [(label, model)], matrices.ports, wires, check, first,
                                        ideal=True, kind=kind)[0]
            sessions.append(plan.timed)
        plans.append(plan)
        if record["cell"] != CELL:
            print(f"bench {args.bench}: {path} was chosen with {record['cell']}; the bench plays {CELL} on the "
                  f"whole set", file=sys.stderr)

    run_sessions(sessions, jobs, label=f"bench {args.bench}")
    for plan in plans:
        plan.references = {cell: joined(parts) for cell, parts in plan.references.items()}
        plan.played = {cell: joined(parts) for cell, parts in plan.played.items()}

    worst = {figure: 0.0 for figure in figures}
    values = {}
    measured = set()
    for plan in plans:
        for cell in cells:
            reference, played = plan.references[cell], plan.played[cell]
            errors, missed = compare(reference.results, played.results, reference.environment.vdd)
            for point in missed:
                print(f"bench {args.bench}: {plan.label} with {cell}: failed point {point}", file=sys.stderr)
            result = summary(errors)
            for figure in figures:
                worst[figure] = max(worst[figure], result[figure]["worst"])
                name = plan.label if cell == CELL else f"{plan.label}_{short(cell)}"
                values[f"{name}_{figure}_err_pct"] = result[figure]["worst"]
                print(f"bench {args.bench}: {plan.label} with {short(cell)} {figure} worst "
                      f"{result[figure]['worst']:.3f}% at {result[figure]['point']}", file=sys.stderr)
        played, reference = plan.played[CELL], plan.references[CELL]
        if not quick:
            if plan.timed.seconds <= 0:
                raise IpmorError(f"{plan.label}: the model's network time was not measured")
            values[f"{plan.label}_speedup"] = plan.full.seconds / plan.timed.seconds
        values[f"{plan.label}_order"] = plan.model.order
        values[f"{plan.label}_model_states"] = played.counts["states"]
        values[f"{plan.label}_model_capacitors"] = played.counts["capacitors"]
        values[f"{plan.label}_model_resistors"] = played.counts["resistors"]
        values[f"{plan.label}_model_vccs"] = played.counts["vccs"]
        if plan.net in measured:
            continue
        measured.add(plan.net)
        values[f"{plan.net}_reference_resistors"] = reference.counts["resistors"]
        values[f"{plan.net}_reference_capacitors"] = reference.counts["capacitors"]
        values[f"{plan.net}_points"] = sum(len(plan.references[cell].results) for cell in cells)
        if kind == "mesh":
            droops = [point["droop"] for point in reference.results.values()]
            values[f"{plan.net}_reference_droop_mv"] = 1e3 * max(droops)

    for figure in figures:
        print(f"{figure}_err_pct = {worst[figure]:.4f}")
    print(f"order_drift = {drift}")
    if not quick:
        slowest, ratio, ratios = least_speedup(values)
        print(f"bench {args.bench}: speedup is the least of the {len(ratios)} written models' speedups "
              f"({', '.join(f'{label} {value:.3f}' for label, value in ratios.items())}), that of {slowest}",
              file=sys.stderr)
        print(f"speedup = {ratio:.4f}")
    for key, value in values.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0
