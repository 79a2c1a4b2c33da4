import os
import sys

from . import IpmorError
from .corners import corner
from .liberty import load_corner
from .playback import run_sessions
from .stimuli import bus_sets
from .study import (FIGURES, build_model, bus_wires, compare, environment, input_slews, load_definition,
                    load_net, model_sessions, read_models, receiver_of, recorded_step,
                    reference_session, summary)

CELL = "sky130_fd_sc_hd__buf_8"


def run(args):
    corner_name = args.corner or os.environ.get("SIGNOFF_CORNER") or "ss_100C_1v40"
    corner(corner_name)
    jobs = args.jobs or os.cpu_count() or 1
    data = load_corner(corner_name)
    written = read_models(corner_name, kind=args.bench)
    if not written:
        raise IpmorError(f"no written {args.bench} model at {corner_name}")

    plans = []
    sessions = []
    drift = 0
    for path, record in written:
        net = record["net"]
        definition = load_definition(net)
        wires = bus_wires(definition)
        env = environment(data, CELL, receiver_of(definition), recorded_step(data),
                          os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
        stimuli = bus_sets(len(wires), input_slews(data, CELL))["check"]
        spef, network, matrices = load_net(net, corner_name)
        model = build_model(matrices, record["method"], record["settings"])
        # a drifted order is printed and still played back, so a fault shows as a delay error, not a crash
        drift += abs(model.order - record["order"])
        if model.order != record["order"]:
            print(f"bench {args.bench}: {path.name}: rebuilt order {model.order} differs from the written "
                  f"order {record['order']}", file=sys.stderr)
        played = model_sessions(f"check-{net}", [("model", model)], matrices.ports, wires, stimuli, env)
        timed = model_sessions(f"network-{net}", [("model", model)], matrices.ports, wires, stimuli, env,
                               ideal=True)
        reference = reference_session(f"check-{net}", spef, wires, stimuli, env)
        full = reference_session(f"network-{net}", spef, wires, stimuli, env, ideal=True)
        plans.append((net, model, reference, played[0], full, timed[0]))
        sessions += [reference, played[0], full, timed[0]]
        print(f"bench {args.bench}: {net} {record['method']} order {model.order} on {len(stimuli)} check stimuli",
              file=sys.stderr)

    run_sessions(sessions, jobs, label=f"bench {args.bench}")

    worst = {figure: 0.0 for figure in FIGURES}
    figures = {}
    for net, model, reference, played, full, timed in plans:
        errors, missed = compare(reference.results, played.results)
        for point in missed:
            print(f"bench {args.bench}: {net}: failed point {point}", file=sys.stderr)
        result = summary(errors)
        for figure in FIGURES:
            worst[figure] = max(worst[figure], result[figure]["worst"])
            print(f"bench {args.bench}: {net} {figure} worst {result[figure]['worst']:.3f}% at "
                  f"{result[figure]['point']}", file=sys.stderr)
        if timed.seconds <= 0:
            raise IpmorError(f"{net}: the model's network time was not measured")
        figures[f"{net}_speedup"] = full.seconds / timed.seconds
        figures[f"{net}_order"] = model.order
        figures[f"{net}_model_states"] = played.counts["states"]
        figures[f"{net}_model_capacitors"] = played.counts["capacitors"]
        figures[f"{net}_model_resistors"] = played.counts["resistors"]
        figures[f"{net}_model_vccs"] = played.counts["vccs"]
        figures[f"{net}_reference_resistors"] = reference.counts["resistors"]
        figures[f"{net}_reference_capacitors"] = reference.counts["capacitors"]
        figures[f"{net}_points"] = len(reference.results)

    print(f"delay_err_pct = {worst['delay']:.4f}")
    print(f"slew_err_pct = {worst['slew']:.4f}")
    print(f"wire_err_pct = {worst['wire']:.4f}")
    print(f"order_drift = {drift}")
    print(f"speedup = {min(value for key, value in figures.items() if key.endswith('_speedup')):.4f}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0
