import resource
import sys
import time

from . import IpmorError
from .corners import corner, corner_file, liberty_path, spef_path
from .liberty import DRIVERS, RECEIVERS, kit_text, read_corner, write_corner
from .measure import FLOOR
from .playback import run_sessions
from .sessions import load_definition, net_environment, ports_of, reference_session, stimulus_sets

LADDER = (16e-12, 8e-12, 4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12)
TOLERANCE_PCT = 0.05
CELL = "sky130_fd_sc_hd__buf_8"
TIMED = ("delay", "wire")


def largest_move(coarse, fine):
    """Largest change of any reference delay between two steps, in percent, with its point."""
    worst = (0.0, None)
    for point, values in fine.items():
        if point not in coarse:
            raise IpmorError(f"point {point} is missing at the coarser step")
        for figure in TIMED:
            if figure not in values:
                continue
            one, other = coarse[point][figure], values[figure]
            if one is None or other is None:
                raise IpmorError(f"the reference never crosses a threshold at {point} ({figure})")
            move = 100.0 * abs(one - other) / max(abs(other), FLOOR)
            if move > worst[0] or worst[1] is None:
                worst = (move, f"{point} ({figure})")
    if worst[1] is None:
        raise IpmorError("no delay to compare between the two steps")
    return worst


def choose_step(data, nets, jobs):
    """Largest step of the ladder at which halving moves no reference delay of any net by more than 0.05%."""
    plans = []
    for net in nets:
        definition = load_definition(net)
        stimuli = stimulus_sets(definition, data, CELL)["selection"]
        plans.append((net, definition, ports_of(definition), stimuli, spef_path(net, data["corner"])))
    results = {}
    for start in range(0, len(LADDER) - 1, 2):
        steps = [step for step in LADDER[start:start + 3] if step not in results]
        runs = []
        for step in steps:
            for net, definition, wires, stimuli, spef in plans:
                env = net_environment(data, CELL, definition, step)
                runs.append((net, step, reference_session(f"step-{net}-{step * 1e12:g}ps", definition, spef, wires,
                                                          stimuli, env)))
        run_sessions([session for _, _, session in runs], jobs, label="corner step")
        for net, step, session in runs:
            for point, values in session.results.items():
                results.setdefault(step, {})[f"{net}:{point}"] = values
        for coarse, fine in zip(LADDER[start:start + 2], LADDER[start + 1:start + 3]):
            if coarse not in results or fine not in results:
                continue
            move, point = largest_move(results[coarse], results[fine])
            print(f"corner {data['corner']}: step {coarse * 1e12:g} ps against {fine * 1e12:g} ps moves "
                  f"{point} by {move:.4f}%", file=sys.stderr, flush=True)
            if move <= TOLERANCE_PCT:
                return coarse
    raise IpmorError(f"no step down to {LADDER[-1] * 1e12:g} ps keeps the reference delays of {', '.join(nets)} "
                     f"within {TOLERANCE_PCT}% when halved")


def run(args):
    name = args.corner
    corner(name)
    source = liberty_path(name)
    print(f"corner {name}: reading {kit_text(source)}", flush=True)
    start = time.perf_counter()
    data = read_corner(name, DRIVERS, RECEIVERS)
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    print(f"corner {name}: read {len(DRIVERS)} driver cells and {len(RECEIVERS)} receiver pins "
          f"in {time.perf_counter() - start:.1f} s, peak memory {peak:.0f} MB", flush=True)

    nets = sorted(set(args.net))
    data["max_step_s"] = choose_step(data, nets, args.jobs)
    data["step_nets"] = nets
    print(f"corner {name}: maximum time step {data['max_step_s'] * 1e12:g} ps, chosen on {', '.join(nets)}",
          flush=True)

    target = corner_file(name)
    write_corner(data, target)
    print(f"corner {name}: wrote {target}", flush=True)
