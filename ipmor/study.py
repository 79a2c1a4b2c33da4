import csv
import datetime
import sys
from dataclasses import dataclass, field
from itertools import islice

from . import IpmorError
from .corners import BUILD, ROOT, corner
from .liberty import drivers_from, load_corner, short
from .measure import FIGURES, compare, error_pct, passes, summary
from .models import model_path, write_model
from .playback import run_sessions
from .record import PENDING, git_revision, set_pending
from .reduce import elmore
from .reduce.methods import METHODS, build_model
from .report import elmore_report, study_report
from .sessions import (load_definition, load_net, model_sessions, net_environment, ports_of, recorded_step,
                       reference_session, stimulus_sets)
from .reduce.demor import passivity

REPORTS = ROOT / "reports"

# the parts or patterns that every candidate plays first; one that misses on them misses the whole set
SCREEN = {"bus": lambda stimulus: stimulus.part in ("mixed", "random"),
          "mesh": lambda stimulus: "_all_" in stimulus.name}


@dataclass
class Outcome:
    rows: list
    model: object = None
    row: dict = None
    check: dict = None
    check_points: int = 0
    written: bool = False
    reasons: list = field(default_factory=list)
    meeting: dict = None
    cells: dict = field(default_factory=dict)


def study_row(model, reference, played, timed, timing, figures, vdd):
    result = summary(compare(reference.results, played.results, vdd)[0])
    row = {**model.settings, "order": model.order, "states": model.states,
           "capacitors": played.counts["capacitors"], "resistors": played.counts["resistors"],
           "vccs": played.counts["vccs"], "network_s": timed.seconds,
           "speedup": timing.seconds / timed.seconds if timed.seconds > 0 else float("inf"),
           "passes": result["passes"], "points": len(reference.results), "screened": False}
    for figure in figures:
        row[f"{figure}_worst"] = result[figure]["worst"]
        row[f"{figure}_median"] = result[figure]["median"]
        row[f"{figure}_point"] = result[figure]["point"]
    return row


def sweep(net, corner_name, method, cell, jobs, selection=None, batch=None, cells=None):
    """Play the method's models on the selection set in order until one passes, then that one on the check set
    with every driver cell, or with cells where they are given."""
    definition = load_definition(net)
    wires = ports_of(definition)
    figures = FIGURES[definition.kind]
    data = load_corner(corner_name)
    env = net_environment(data, cell, definition, recorded_step(data, net))
    sets = stimulus_sets(definition, data, cell)
    stimuli = sets["selection"] if selection is None else selection
    spef, network, matrices = load_net(net, corner_name)
    kind = definition.kind
    print(f"study {net} {corner_name} {method}: {matrices.size} nodes, {len(matrices.ports)} ports, "
          f"{len(stimuli)} selection stimuli", file=sys.stderr)

    reference = reference_session("selection", definition, spef, wires, stimuli, env)
    timing = reference_session("network", definition, spef, wires, stimuli, env, ideal=True)
    run_sessions([reference, timing], jobs, label="study reference")
    screen = [stimulus for stimulus in stimuli if SCREEN[kind](stimulus)]
    if len(screen) == len(stimuli):
        screen = []
    names = {stimulus.name for stimulus in screen}
    rest = [stimulus for stimulus in stimuli if stimulus.name not in names]
    screen_reference = {point: values for point, values in reference.results.items()
                        if point.split("/")[0] in names}
    print(f"study {net}: every candidate plays the {len(screen)} stimuli of the screen first", file=sys.stderr)

    outcome = Outcome(rows=[])
    settings = iter(METHODS[method].sweep(matrices))
    batch = batch or jobs
    chunk = list(islice(settings, batch))
    while chunk and outcome.model is None:
        built = [build_model(matrices, method, choice, jobs=jobs) for choice in chunk]
        judged = [(model, passivity(model)) for model in built]
        # once a model has met the bound, only a passive one can still be written
        played = [k for k, (_, found) in enumerate(judged) if outcome.meeting is None or found.passive]
        models = [(f"o{len(outcome.rows) + k}", judged[k][0]) for k in played]
        screens, screened = {}, set()
        if screen:
            sessions = model_sessions("screen", models, matrices.ports, wires, screen, env, kind=kind)
            screens = {session.name: session for session in run_sessions(sessions, jobs, label="study screen")}
            screened = {label for label, _ in models
                        if not summary(compare(screen_reference, screens[f"screen-{label}"].results,
                                               env.vdd)[0])["passes"]}
        for k, (model, found) in enumerate(judged):
            label = f"o{len(outcome.rows)}"
            # a model above a written one, or one that is not passive above one that met the bound, can't be written
            if k not in played or outcome.model is not None or (outcome.meeting is not None and not found.passive):
                outcome.rows.append(unplayed_row(model, found, figures))
                continue
            if label in screened:
                row = screened_row(model, screen_reference, screens[f"screen-{label}"], figures, env.vdd)
            else:
                # one candidate at a time, its parts on every worker, so that nothing above the chosen order plays
                # the rest of the set
                sessions = model_sessions("selection", [(label, model)], matrices.ports, wires, rest, env, kind=kind)
                sessions += model_sessions("network", [(label, model)], matrices.ports, wires, stimuli, env,
                                           ideal=True, kind=kind)
                done = {session.name: session for session in run_sessions(sessions, jobs, label="study")}
                played_session = done[f"selection-{label}"]
                if screen:
                    played_session.results.update(screens[f"screen-{label}"].results)
                row = study_row(model, reference, played_session, done[f"network-{label}"], timing, figures,
                                env.vdd)
            row.update(passivity_columns(found))
            outcome.rows.append(row)
            shown = ", ".join(f"{figure} {row[f'{figure}_worst']:.2f}%" for figure in figures)
            flagged = ("" if found.passive else ", not passive") + (", missed on the screen" if row["screened"] else "")
            print(f"study: {describe(model)}, order {row['order']}: {shown}{flagged}"
                  f"{', meets the bound' if row['passes'] else ''}", file=sys.stderr)
            if row["passes"] and outcome.meeting is None:
                outcome.meeting = row
            if row["passes"] and found.passive and outcome.model is None:
                outcome.model, outcome.row = model, row
        if outcome.model is None and max(row["order"] for row in outcome.rows) >= matrices.size:
            if outcome.meeting is None:
                raise IpmorError(f"no {method} model of {net} passes up to order n = {matrices.size}: "
                                 "a model of order n that misses is a fault of the pipe")
            break
        chunk = list(islice(settings, batch))
    if outcome.model is None:
        return outcome, matrices, reference, timing

    # the check set gates the chosen model once with every driver cell and chooses nothing
    sessions, plays = [], []
    for driver in cells or drivers_from(cell):
        driven = net_environment(data, driver, definition, recorded_step(data, net))
        check = stimulus_sets(definition, data, driver)["check"]
        name = f"check-{short(driver)}"
        pair = [reference_session(name, definition, spef, wires, check, driven),
                *model_sessions(name, [("chosen", outcome.model)], matrices.ports, wires, check, driven, kind=kind)]
        plays.append((driver, *pair))
        sessions += pair
    run_sessions(sessions, jobs, label="study check")
    outcome.check = {figure: 0.0 for figure in figures}
    for driver, checked, chosen in plays:
        errors, missed = compare(checked.results, chosen.results, env.vdd)
        result = summary(errors)
        outcome.cells[driver] = {"points": len(checked.results),
                                 **{figure: result[figure]["worst"] for figure in figures}}
        for figure in figures:
            outcome.check[figure] = max(outcome.check[figure], result[figure]["worst"])
        outcome.check_points += len(checked.results)
        outcome.reasons += [f"{figure} {result[figure]['worst']:.2f}% at {result[figure]['point']} with {driver}"
                            for figure in figures if not passes(result[figure]["worst"])]
        outcome.reasons += [f"failed {point} with {driver}" for point in missed]
        shown = ", ".join(f"{figure} {result[figure]['worst']:.2f}%" for figure in figures)
        print(f"study {net}: check set with {driver}: {shown}", file=sys.stderr)
    return outcome, matrices, reference, timing


def describe(model):
    return ", ".join(f"{key} = {value}" for key, value in model.settings.items())


def passivity_columns(found):
    return {"symmetric": found.symmetric, "asymmetry": found.asymmetry, "damping": found.damping,
            "damping_min": found.damping_min, "sweep": found.sweep, "passivity_min": found.sweep_min,
            "passivity_hz": found.sweep_hz, "passive": found.passive}


def screened_row(model, reference, played, figures, vdd):
    """A model that missed on the screen, with the errors of the screen's points alone."""
    result = summary(compare(reference, played.results, vdd)[0])
    row = {**model.settings, "order": model.order, "states": model.states,
           "capacitors": played.counts["capacitors"], "resistors": played.counts["resistors"],
           "vccs": played.counts["vccs"], "network_s": None, "speedup": None, "passes": False,
           "points": len(reference), "screened": True}
    for figure in figures:
        row[f"{figure}_worst"] = result[figure]["worst"]
        row[f"{figure}_median"] = result[figure]["median"]
        row[f"{figure}_point"] = result[figure]["point"]
    return row


def unplayed_row(model, found, figures):
    """A model left unplayed because it is not passive and a lower order already met the bound."""
    row = {**model.settings, "order": model.order, "states": model.states, "capacitors": None, "resistors": None,
           "vccs": None, "network_s": None, "speedup": None, "passes": None, "points": 0, "screened": False}
    for figure in figures:
        row.update({f"{figure}_worst": None, f"{figure}_median": None, f"{figure}_point": None})
    row.update(passivity_columns(found))
    return row


def settings_of(row, method):
    return ", ".join(f"{key} = {row[key]}" for key in METHODS[method].settings)


def passivity_text(row):
    """Why a model is not passive, in words."""
    reasons = []
    if not row["symmetric"]:
        reasons.append(f"K is not symmetric (largest asymmetry {row['asymmetry']:.3g} of its largest entry)")
    if not row["damping"]:
        reasons.append(f"the 1/omega^2 term has an eigenvalue of {row['damping_min']:.4g}")
    if not row["sweep"]:
        reasons.append(f"Re Z has an eigenvalue of {row['passivity_min']:.4g} Ohm at {row['passivity_hz']:.4g} Hz")
    return "; ".join(reasons) or "passive"


def settle(outcome, net, corner_name, method, cell, kind, run_facts, pending=PENDING):
    """Write the chosen model, or list the net and method on the pending list with the measured error."""
    target = model_path(corner_name, net, method)
    key = f"study:{net}:{method}"
    figures = FIGURES[kind]
    if outcome.model is None:
        played = [row for row in outcome.rows if row["passes"] is not None]
        best = min(played, key=lambda row: max(row[f"{figure}_worst"] for figure in figures))
        reason = ", ".join(f"{figure} {best[f'{figure}_worst']:.2f}%" for figure in figures)
        if outcome.meeting is None:
            text = f"no {method} model of {net} meets the selection set; best at order {best['order']}: {reason}"
        else:
            meeting = outcome.meeting
            text = (f"no passive {method} model of {net} meets the selection set; the lowest order that meets "
                    f"it is {meeting['order']} ({settings_of(meeting, method)}), not written because "
                    f"{passivity_text(meeting)}; best at order {best['order']}: {reason}")
        set_pending(key, text, pending)
        target.unlink(missing_ok=True)
        print(f"study {net}: no {method} model written; listed in {pending}", file=sys.stderr)
    elif outcome.reasons:
        set_pending(key, f"{method} order {outcome.model.order} ({describe(outcome.model)}) passes the "
                         f"selection set and misses the check set: {'; '.join(outcome.reasons)}", pending)
        target.unlink(missing_ok=True)
        print(f"study {net}: order {outcome.model.order} misses the check set; not written, listed in "
              f"{pending}", file=sys.stderr)
    else:
        selection = {"worst": {figure: outcome.row[f"{figure}_worst"] for figure in figures},
                     "points": outcome.row["points"], "check": outcome.check, "check_points": outcome.check_points}
        selection["cells"] = outcome.cells
        selection["passivity"] = {key: outcome.row[key] for key in ("asymmetry", "damping_min", "passivity_min",
                                                                      "passivity_hz")}
        write_model(target, net, corner_name, outcome.model, cell, selection, run_facts)
        set_pending(key, None, pending)
        outcome.written = True
        print(f"study {net}: wrote order {outcome.model.order} ({describe(outcome.model)}) to {target}",
              file=sys.stderr)
    return target


def run(args):
    if args.method == "elmore":
        return run_elmore(args)
    corner(args.corner)
    started = datetime.datetime.now(datetime.timezone.utc)
    definition = load_definition(args.net)
    # the commit is taken before the sweep, so an edit during a long run can't be named as its input
    run_facts = {"command": f"ipmor study {args.net} --corner {args.corner} --method {args.method} --cell {args.cell}",
                 "commit": git_revision(), "date": started.strftime("%Y-%m-%d")}
    outcome, matrices, reference, timing = sweep(args.net, args.corner, args.method, args.cell, args.jobs)
    target = settle(outcome, args.net, args.corner, args.method, args.cell, definition.kind, run_facts)

    folder = BUILD / "study" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{args.net}-{args.method}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(outcome.rows[0]))
        writer.writeheader()
        writer.writerows(outcome.rows)
    study_report(REPORTS / f"{args.net}-{args.method}.md", args, outcome, timing.seconds, matrices, run_facts,
                 definition, reference, target)
    return 0


def run_elmore(args):
    """The Elmore baseline against the reference on the check set: wire delay and receiver slew."""
    corner(args.corner)
    started = datetime.datetime.now(datetime.timezone.utc)
    definition = load_definition(args.net)
    if definition.kind != "bus":
        raise IpmorError(f"{definition.source}: the Elmore baseline takes a bus, not a {definition.kind}")
    wires = ports_of(definition)
    data = load_corner(args.corner)
    env = net_environment(data, args.cell, definition, recorded_step(data, args.net))
    stimuli = stimulus_sets(definition, data, args.cell)["check"]
    spef, _, matrices = load_net(args.net, args.corner)
    reference = reference_session("check", definition, spef, wires, stimuli, env)
    run_sessions([reference], args.jobs, label="elmore reference")

    errors = {"wire": {}, "slew": {}}
    for stimulus in stimuli:
        for k in stimulus.switching():
            edge = stimulus.edges[k]
            found = elmore.estimates(matrices, wires[k].driver, wires[k].receivers, env.thresholds, edge)
            for receiver, estimate in found.items():
                point = f"{stimulus.name}/{receiver}"
                measured = reference.results[point]
                if measured["pin_slew"] is None:
                    raise IpmorError(f"the reference's driver pin never crosses its slew thresholds at {point}")
                slew = elmore.receiver_slew(measured["pin_slew"], estimate["spread"])
                errors["wire"][point] = error_pct(estimate["wire"], measured["wire"], measured["window"])
                errors["slew"][point] = error_pct(slew, measured["slew"], measured["window"])

    run_facts = {"command": f"ipmor study {args.net} --corner {args.corner} --method elmore --cell {args.cell}",
                 "commit": git_revision(), "date": started.strftime("%Y-%m-%d")}
    groups = {}
    for pattern in ("quiet", "opposite"):
        chosen = {figure: {point: value for point, value in values.items() if f"_{pattern}_" in point}
                  for figure, values in errors.items()}
        if all(chosen.values()):
            groups[pattern] = summary(chosen)
    result = summary(errors)
    misses = [f"{figure} {result[figure]['worst']:.2f}% at {result[figure]['point']}"
              for figure in errors if not passes(result[figure]["worst"])]
    set_pending(f"study:{args.net}:elmore", f"the Elmore baseline misses the bound on the check set: "
                                            f"{'; '.join(misses)}" if misses else None)
    elmore_report(REPORTS / f"{args.net}-elmore.md", args, run_facts, result, groups, len(errors["wire"]),
                  reference.seconds)
    shown = ", ".join(f"{figure} {result[figure]['worst']:.2f}%" for figure in errors)
    print(f"study {args.net} elmore: worst {shown}{'' if misses else ', passes'}", file=sys.stderr)
    return 0
