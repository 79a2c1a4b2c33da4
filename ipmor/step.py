import resource
import sys
import time

from . import IpmorError
from .corners import corner, corner_file, liberty_path, spef_path
from .arcs import cell_states
from .liberty import DRIVERS, RECEIVERS, kit_text, read_corner, write_corner
from .measure import FLOOR
from .playback import run_sessions
from .sessions import load_definition, net_environment, ports_of, reference_session, stimulus_sets

LADDER = (16e-12, 8e-12, 4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12)
TOLERANCE_PCT = 0.05
CELL = "sky130_fd_sc_hd__buf_8"
TIMED = ("delay", "wire")
LADDER_PARTS = ("victim", "mixed", "taps")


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


def choose_steps(data, nets, jobs):
    """Per input slew of the selection sets' victim, mixed and tap patterns, the largest step of the ladder at
    which halving moves no reference delay of any net at that slew by more than 0.05%.

    A slow edge settles at a coarser step than a 10 ps edge does, and the slow edges take the longest windows,
    so each slew keeps its own step. A slew leaves the ladder once its step is chosen."""
    plans = []
    for net in nets:
        definition = load_definition(net)
        # the kinds that play at two slews each cover every index point; the neighbour combinations and the
        # random part would multiply the ladder's runs by about seven on a bus
        stimuli = [stimulus for stimulus in stimulus_sets(definition, data, CELL)["selection"]
                   if stimulus.part in LADDER_PARTS]
        plans.append((net, definition, ports_of(definition), stimuli, spef_path(net, data["corner"])))
    slews = sorted({stimulus.slew for *_, stimuli, _ in plans for stimulus in stimuli})
    chosen = {}
    results = {}
    for start in range(0, len(LADDER) - 1, 2):
        open_slews = [slew for slew in slews if slew not in chosen]
        runs = []
        for step in LADDER[start:start + 3]:
            for net, definition, wires, stimuli, spef in plans:
                played = [stimulus for stimulus in stimuli if stimulus.slew in open_slews
                          and (step, stimulus.slew) not in results]
                if not played:
                    continue
                env = net_environment(data, CELL, definition, step, steps=())
                runs.append((net, step, reference_session(f"step-{net}-{step * 1e12:g}ps", definition, spef, wires,
                                                          played, env)))
        run_sessions([session for *_, session in runs], jobs, label="corner step")
        for net, step, session in runs:
            for stimulus in session.stimuli:
                found = results.setdefault((step, stimulus.slew), {})
                found.update({f"{net}:{point}": values for point, values in session.results.items()
                              if point.split("/")[0] == stimulus.name})
        for slew in open_slews:
            for coarse, fine in zip(LADDER[start:start + 2], LADDER[start + 1:start + 3]):
                if slew in chosen or (coarse, slew) not in results or (fine, slew) not in results:
                    continue
                move, point = largest_move(results[coarse, slew], results[fine, slew])
                print(f"corner {data['corner']}: at {slew * 1e12:.0f} ps, step {coarse * 1e12:g} ps against "
                      f"{fine * 1e12:g} ps moves {point} by {move:.4f}%", file=sys.stderr, flush=True)
                if move <= TOLERANCE_PCT:
                    chosen[slew] = coarse
        if len(chosen) == len(slews):
            return [[slew, chosen[slew]] for slew in slews]
    missing = ", ".join(f"{slew * 1e12:.0f} ps" for slew in slews if slew not in chosen)
    raise IpmorError(f"no step down to {LADDER[-1] * 1e12:g} ps keeps the reference delays of {', '.join(nets)} "
                     f"within {TOLERANCE_PCT}% when halved at input slews {missing}")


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

    # the play-back of the step ladder drives its cells in these states
    data["states"] = cell_states(data, args.jobs)
    print(f"corner {name}: side inputs of {len(data['states'])} driver cells set by their functions", flush=True)

    nets = sorted(set(args.net))
    data["steps"] = choose_steps(data, nets, args.jobs)
    # the step of the fastest slew, for stimuli that have no input slew
    data["max_step_s"] = min(step for _, step in data["steps"])
    data["step_nets"] = nets
    chosen = ", ".join(f"{step * 1e12:g} ps at {slew * 1e12:.0f} ps" for slew, step in data["steps"])
    print(f"corner {name}: maximum time step {chosen}, chosen on {', '.join(nets)}", flush=True)

    target = corner_file(name)
    write_corner(data, target)
    print(f"corner {name}: wrote {target}", flush=True)
