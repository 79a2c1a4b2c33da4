import sys

from . import IpmorError
from .measure import FLOOR
from .playback import run_sessions
from .stimuli import bus_sets
from .study import bus_wires, environment, input_slews, load_definition, receiver_of, reference_session
from .corners import spef_path

LADDER = (16e-12, 8e-12, 4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12)
TOLERANCE_PCT = 0.05
CELL = "sky130_fd_sc_hd__buf_8"


def largest_move(coarse, fine):
    """Largest change of any reference delay between two steps, in percent, with its point."""
    worst = (0.0, None)
    for point, values in fine.items():
        if point not in coarse:
            raise IpmorError(f"point {point} is missing at the coarser step")
        for figure in ("delay", "wire"):
            one, other = coarse[point][figure], values[figure]
            if one is None or other is None:
                raise IpmorError(f"the reference never crosses a threshold at {point} ({figure})")
            move = 100.0 * abs(one - other) / max(abs(other), FLOOR)
            if move > worst[0] or worst[1] is None:
                worst = (move, f"{point} ({figure})")
    return worst


def choose_step(data, net, jobs):
    """Largest step of the ladder at which halving moves no reference delay by more than 0.05%."""
    definition = load_definition(net)
    wires = bus_wires(definition)
    stimuli = bus_sets(len(wires), input_slews(data, CELL))["selection"]
    spef = spef_path(net, data["corner"])
    results = {}
    for start in range(0, len(LADDER) - 1, 2):
        steps = [step for step in LADDER[start:start + 3] if step not in results]
        sessions = []
        for step in steps:
            env = environment(data, CELL, receiver_of(definition), step)
            sessions.append(reference_session(f"step-{step * 1e12:g}ps", definition, spef, wires, stimuli, env))
        for step, session in zip(steps, run_sessions(sessions, jobs, label="corner step")):
            results[step] = session.results
        for coarse, fine in zip(LADDER[start:start + 2], LADDER[start + 1:start + 3]):
            if coarse not in results or fine not in results:
                continue
            move, point = largest_move(results[coarse], results[fine])
            print(f"corner {data['corner']}: step {coarse * 1e12:g} ps against {fine * 1e12:g} ps moves "
                  f"{point} by {move:.4f}%", file=sys.stderr, flush=True)
            if move <= TOLERANCE_PCT:
                return coarse
    raise IpmorError(f"no step down to {LADDER[-1] * 1e12:g} ps keeps the reference delays of {net} "
                     f"within {TOLERANCE_PCT}% when halved")
