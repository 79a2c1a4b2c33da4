import datetime
import sys

from . import IpmorError
from .corners import ROOT, corner
from .liberty import load_corner
from .playback import run_sessions
from .reduce.demor import passivity
from .reduce.methods import build_model
from .sessions import load_definition, load_net, mesh_taps, model_sessions, net_environment, reference_session
from .stimuli import Stimulus
from .record import git_revision
from .study import describe

REPORTS = ROOT / "reports"
CELL = "sky130_fd_sc_hd__buf_8"
RISE = 20e-12
WIDTH = 50e-12
BOUND = 0.05
# the paper's power grid met its bound at these orders
PAPER = {"prima": 200, "demor": 24}
LARGEST = 8


def pulses(count):
    """Current pulses at every tap, at the left half, at every other tap and at every fifth tap."""
    patterns = {"all": range(count), "half": range(count // 2), "other": range(0, count, 2),
                "fifth": range(0, count, 5)}
    return [Stimulus(f"pulse_{name}", tuple("rise" if k in set(chosen) else "quiet" for k in range(count)), RISE)
            for name, chosen in patterns.items()]


def droop_errors(reference, model):
    """The worst error of any tap's peak droop against the largest peak droop of the reference, per stimulus."""
    found = {}
    for stimulus in {point.split("/")[0] for point in reference}:
        points = [point for point in reference if point.startswith(f"{stimulus}/")]
        peak = max(reference[point]["droop"] for point in points)
        if peak <= 0:
            raise IpmorError(f"the reference does not droop on {stimulus}")
        found[stimulus] = max(abs(model[point]["droop"] - reference[point]["droop"]) for point in points) / peak
    return found


def run(args):
    corner(args.corner)
    started = datetime.datetime.now(datetime.timezone.utc)
    definition = load_definition(args.net)
    if definition.kind != "mesh":
        raise IpmorError(f"{definition.source}: the comparison takes a mesh, not a {definition.kind}")
    data = load_corner(args.corner)
    # no transistor is played here, so the corner's step serves although it was chosen on other nets
    env = net_environment(data, CELL, definition, data["max_step_s"])
    taps = mesh_taps(definition)
    stimuli = pulses(len(taps))
    spef, _, matrices = load_net(args.net, args.corner)
    print(f"compare {args.net}: {matrices.size} nodes, {len(taps)} taps, {len(stimuli)} pulse patterns",
          file=sys.stderr)
    reference = reference_session("pulses", definition, spef, taps, stimuli, env, ideal=True)
    reference.pulse = WIDTH
    run_sessions([reference], args.jobs, label="compare reference")

    rows = []
    found = {}
    for method, extra in (("prima", {}), ("demor", {"threshold": 0.1, "point": "dc"})):
        for moments in range(1, LARGEST + 1):
            settings = {**extra, "moments": moments}
            model = build_model(matrices, method, settings, jobs=args.jobs)
            if model.order > matrices.size:
                break
            played = model_sessions("pulses", [(f"{method}{moments}", model)], matrices.ports, taps, stimuli, env,
                                    ideal=True, kind="mesh")[0]
            played.pulse = WIDTH
            run_sessions([played], args.jobs, label=f"compare {method}")
            errors = droop_errors(reference.results, played.results)
            worst = max(errors.values())
            judged = passivity(model)
            rows.append({"method": method, "settings": describe(model), "order": model.order, "states": model.states,
                         "vccs": played.counts["vccs"], "worst_pct": 100 * worst, "network_s": played.seconds,
                         "meets": worst <= BOUND, "passivity": judged.sweep_min, "passive": judged.passive})
            print(f"compare {args.net}: {method} {describe(model)}, order {model.order}, {model.states} states: "
                  f"worst droop error {100 * worst:.2f}% of the peak", file=sys.stderr)
            if worst <= BOUND:
                found[method] = rows[-1]
                break
    facts = {"command": f"ipmor compare {args.net} --corner {args.corner}", "commit": git_revision(),
             "date": started.strftime("%Y-%m-%d")}
    report(REPORTS / f"{args.net}.md", args.net, matrices, len(taps), rows, found, reference, facts)
    return 0


def report(path, net, matrices, taps, rows, found, reference, run):
    lines = [
        f"# {net}: PRIMA and DeMOR on a large supply mesh",
        "",
        f"{net} is drawn and extracted as mesh6 is, with {matrices.size} free nodes and {taps} taps. As in the "
        "paper, every tap is an ideal current source: each pattern pulses its taps with 0.4 mA for "
        f"{WIDTH * 1e12:g} ps between ramps of {RISE * 1e12:g} ps. A model meets the bound when the peak droop "
        "of every tap lies within 5% of the largest peak droop of the reference, on every pattern. This "
        "comparison gates nothing.",
        "",
        f"These figures were made by `{run['command']}` at commit {run['commit']} on {run['date']}. The "
        f"reference took {reference.seconds:.2f} s of transient time per pattern.",
        "",
        "| method | settings | order | states | VCCS | worst droop error % | network s "
        "| smallest eigenvalue of Re Z (Ohm) | passive | meets |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['method']} | {row['settings']} | {row['order']} | {row['states']} | {row['vccs']} "
                     f"| {row['worst_pct']:.2f} | {row['network_s']:.4f} | {row['passivity']:.4g} "
                     f"| {'yes' if row['passive'] else 'no'} | {'yes' if row['meets'] else 'no'} |")
    lines += ["", "| method | order that meets the bound here | order in the paper |", "|---|---|---|"]
    for method in ("prima", "demor"):
        order = found[method]["order"] if method in found else f"none up to m = {LARGEST}"
        lines.append(f"| {method.upper() if method == 'prima' else 'DeMOR'} | {order} | {PAPER[method]} |")
    least = next((row for row in rows if row["method"] == "prima"), None)
    others = [row for row in rows if row["method"] == "demor"]
    if least is not None and others:
        separates = least["meets"] != any(row["meets"] for row in others)
        shown = ", ".join(f"{row['worst_pct']:.2f}% (order {row['order']})" for row in others)
        verdict = "separates" if separates else "does not separate"
        lines += ["", f"PRIMA at its least order ({least['settings']}, order {least['order']}) has a worst droop "
                  f"error of {least['worst_pct']:.2f}%, and the DeMOR models above have {shown}. The 5% bound "
                  f"{verdict} them here."]
    lines += ["", "The order of a DeMOR model is its largest submodel, as the paper counts it, and its states count "
              "every submodel. Meeting the droop bound says nothing of passivity, which is judged on the whole axis as "
              "in the study: K symmetric, the 1/omega^2 term positive semidefinite, and no negative eigenvalue of "
              "the Hermitian part of Z(j omega) from a tenth of the smallest nonzero pole to ten times the largest.",
              ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
