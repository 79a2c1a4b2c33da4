import datetime
import os
import statistics
import sys
import tomllib

from . import IpmorError
from .arcs import SETUPS, arc_sessions, describe_arc, older_setup, point_key, run_arcs, study_setup
from .corners import ROOT, corner, write_whole
from .liberty import DRIVERS, load_corner, short
from .record import PENDING, git_revision, set_pending

BOUND_PCT = 25.0
KINDS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
MODELS = ROOT / "models"
REPORTS = ROOT / "reports"


def comparisons(sessions):
    """One record per table point of every arc: the slowest state's ngspice figure against the table."""
    groups = {}
    for session in sessions:
        key = (session.setup.name, session.cell, session.arc["related_pin"], session.arc["timing_sense"])
        groups.setdefault(key, []).append(session)
    records = []
    for (setup, cell, _, _), group in groups.items():
        arc = group[0].arc
        for edge, row, column in group[0].points:
            key = point_key(edge, row, column)
            for kind, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                table = arc[kind]["values"][row][column]
                slowest = max(group, key=lambda session: session.results[key][figure])
                value = slowest.results[key][figure]
                records.append({
                    "setup": setup, "cell": cell, "arc": describe_arc(arc, group[0].output), "table": kind,
                    "figure": figure, "row": row, "column": column, "slew": arc[kind]["index_1"][row],
                    "load": arc[kind]["index_2"][column], "table_s": table, "ngspice_s": value,
                    "error_pct": 100.0 * (value - table) / table, "side": slowest.side,
                })
    return records


def median_abs(errors):
    if not errors:
        raise IpmorError("no table point to take a median over")
    return statistics.median(abs(error) for error in errors)


def cell_medians(records, setup):
    """Per cell, the median absolute error over its delay tables and over its transition tables."""
    medians = {}
    for record in records:
        if record["setup"] == setup:
            medians.setdefault(record["cell"], {"delay": [], "slew": []})[record["figure"]].append(record["error_pct"])
    return {cell: {"delay": median_abs(found["delay"]), "slew": median_abs(found["slew"]),
                   "delay_points": len(found["delay"]), "slew_points": len(found["slew"])}
            for cell, found in medians.items()}


def meets(medians, bound=BOUND_PCT):
    return medians["delay"] <= bound and medians["slew"] <= bound


def worst_cell(medians, figure):
    """The largest cell median of one figure, with its cell."""
    if not medians:
        raise IpmorError("no written cell, so there is no worst median")
    cell = max(sorted(medians), key=lambda name: medians[name][figure])
    return cell, medians[cell][figure]


# written cells

def kit_path(corner_name):
    return MODELS / corner_name / "kit.toml"


def write_kit(path, corner_name, medians, run):
    lines = [f"# written by {run['command']} at commit {run['commit']} on {run['date']}", f'corner = "{corner_name}"']
    for cell, found in medians.items():
        if meets(found):
            lines += ["", f"[cells.{cell}]", f"delay_median_pct = {found['delay']:.4f}",
                      f"slew_median_pct = {found['slew']:.4f}", f"delay_points = {found['delay_points']}",
                      f"slew_points = {found['slew_points']}"]
    write_whole(path, "\n".join(lines) + "\n")


def read_kit(corner_name, cells):
    """The written cells of a corner's kit.toml, refused with its path on any fault."""
    path = kit_path(corner_name)
    if not path.is_file():
        raise IpmorError(f"{path}: no written kit cells (run ipmor kit {corner_name})")
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise IpmorError(f"{path}: not a readable kit file ({error})") from None
    unknown = sorted(set(data) - {"corner", "cells"})
    if unknown:
        raise IpmorError(f"{path}: unknown key {unknown[0]!r}")
    if data.get("corner") != corner_name:
        raise IpmorError(f"{path}: corner {data.get('corner')} in the folder of {corner_name}")
    written = data.get("cells", {})
    strange = sorted(set(written) - set(cells))
    if strange:
        raise IpmorError(f"{path}: cells.{strange[0]} is not a driver cell of corner {corner_name}")
    if not written:
        raise IpmorError(f"{path}: no written cell, so the kit rows have no figure")
    return sorted(written)


# the verb

def run(args):
    corner(args.corner)
    started = datetime.datetime.now(datetime.timezone.utc)
    run_facts = {"command": f"ipmor kit {args.corner}", "commit": git_revision(),
                 "date": started.strftime("%Y-%m-%d")}
    data = load_corner(args.corner)
    cells = sorted(data["arcs"], key=lambda cell: DRIVERS.index(cell) if cell in DRIVERS else len(DRIVERS))

    setups = [study_setup(data, cells), older_setup(data, cells)]
    sessions = [session for setup in setups for session in arc_sessions(data, setup, cells)]
    print(f"kit {args.corner}: {len(sessions)} sessions, "
          f"{sum(len(session.points) for session in sessions)} runs", file=sys.stderr, flush=True)
    run_arcs(sessions, data, args.jobs, label=f"kit {args.corner}")
    records = comparisons(sessions)
    medians = {setup.name: cell_medians(records, setup.name) for setup in setups}

    write_kit(kit_path(args.corner), args.corner, medians["study"], run_facts)
    for cell, found in medians["study"].items():
        reason = None
        if not meets(found):
            reason = (f"the kit's tables at {args.corner} against ngspice in the study set-up: delay median "
                      f"{found['delay']:.1f}%, slew median {found['slew']:.1f}% (bound {BOUND_PCT:g}%); "
                      f"{run_facts['command']} at commit {run_facts['commit']}")
        set_pending(f"kit:{cell}", reason, PENDING)
    report = REPORTS / f"kit-{args.corner}.md"
    kit_report(report, args.corner, data, records, medians, sessions, run_facts)
    for cell, found in medians["study"].items():
        older = medians["older"][cell]
        print(f"kit {args.corner}: {short(cell)} delay {found['delay']:.1f}%, slew {found['slew']:.1f}% "
              f"({'written' if meets(found) else 'left out'}); older set-up delay {older['delay']:.1f}%, "
              f"slew {older['slew']:.1f}%", file=sys.stderr)
    print(f"kit {args.corner}: wrote {kit_path(args.corner)} and {report}", file=sys.stderr)
    return 0


# report

def percent(value):
    return f"{value:+.1f}"


def place(record):
    return (f"{record['arc']} [{record['row']}][{record['column']}], {record['slew'] * 1e9:.4g} ns, "
            f"{record['load'] * 1e15:.4g} fF")


def summary_sentences(medians, records):
    """Two sentences on what the two set-ups show, made from their figures."""
    study, older = medians["study"], medians["older"]
    signed = statistics.median(record["error_pct"] for record in records if record["setup"] == "study")
    direction = "faster" if signed < 0 else "slower"

    def span(found, figure):
        values = [entry[figure] for entry in found.values()]
        return f"{min(values):.1f}% to {max(values):.1f}%"

    written = sum(meets(found) for found in study.values())
    first = (f"In the study set-up ngspice is {direction} than the kit's tables (median signed error {signed:+.1f}%), "
             f"with cell medians of {span(study, 'delay')} for delay and {span(study, 'slew')} for transition, "
             f"and {written} of {len(study)} cells meet the {BOUND_PCT:g}% bound.")
    lower = [cell for cell in study if older[cell]["delay"] < study[cell]["delay"]
             and older[cell]["slew"] < study[cell]["slew"]]
    second = (f"With the kit's older models and the extracted layouts the cell medians are {span(older, 'delay')} "
              f"for delay and {span(older, 'slew')} for transition")
    if len(lower) == len(study):
        second += (", lower than in the study set-up for every cell, so the offset lies in the study's device "
                   "models and plain netlists and not in the decks or their measurement, which both set-ups share.")
    else:
        second += f", lower than in the study set-up for {len(lower)} of {len(study)} cells."
    return f"{first} {second}"


def kit_report(path, corner_name, data, records, medians, sessions, run):
    cells = list(medians["study"])
    lines = [
        f"# Driver cells against the kit's tables at {corner_name}", "",
        f"The six driver cells were simulated in ngspice at every point of the delay and transition tables "
        f"(cell_rise, cell_fall, rise_transition, fall_transition) of every arc in the kit Liberty of the corner, "
        f"{data['liberty']}. The related pin is driven by a linear ramp whose 0% to 100% time is the table's input "
        f"transition times the slew derate over the span of the slew thresholds, and the output is loaded by a "
        f"lumped capacitance of the table's load. Every side state that sensitises the arc with the arc's sense is "
        f"simulated, and at each point the slowest is kept, that with the largest delay for a delay table and the "
        f"largest transition for a transition table. Delay and transition are measured with the thresholds and "
        f"derate of the corner file. Error is (ngspice - table) / table, so a negative error means that ngspice "
        f"is faster than the table.", "",
        f"A cell whose delay or transition median misses {BOUND_PCT:g}% in the study set-up is left out of "
        f"`models/{corner_name}/kit.toml` and stands on the pending list with both medians. The older set-up "
        f"gates nothing and the study never uses it.", "",
        f"This report was written by `{run['command']}` at commit {run['commit']} on {run['date']}.", "",
        "## Set-ups", "",
        "| set-up | device models and netlists |", "|---|---|",
        *[f"| {name} | {text} |" for name, text in SETUPS.items()], "",
        "The older set-up's header includes the section ss of the kit's older ngspice library with the corner's "
        f"temperature and supply, and each layout is extracted with Magic's extraction style ngspice(), whose "
        "typical resistance and capacitance match that section.", "",
        "## Medians", "",
        "| cell | study delay % | study transition % | older delay % | older transition % | points per kind | written |",
        "|---|---|---|---|---|---|---|",
    ]
    for cell in cells:
        study, older = medians["study"][cell], medians["older"][cell]
        lines.append(f"| {short(cell)} | {study['delay']:.1f} | {study['slew']:.1f} | {older['delay']:.1f} | "
                     f"{older['slew']:.1f} | {study['delay_points']} | {'yes' if meets(study) else 'no'} |")
    lines += ["", summary_sentences(medians, records), "", "## Tables", "",
              "Each row gives the median absolute error of one table kind over every arc of the cell and the most "
              "negative and most positive signed errors with their points (arc, row and column, input transition, "
              "load).", ""]
    for cell in cells:
        lines += [f"### {short(cell)}", "",
                  "| table | set-up | median % | most negative % | at | most positive % | at |",
                  "|---|---|---|---|---|---|---|"]
        for kind in (*KINDS["delay"], *KINDS["slew"]):
            for setup in SETUPS:
                found = [record for record in records
                         if record["setup"] == setup and record["cell"] == cell and record["table"] == kind]
                low = min(found, key=lambda record: record["error_pct"])
                high = max(found, key=lambda record: record["error_pct"])
                lines.append(f"| {kind} | {setup} | {median_abs([record['error_pct'] for record in found]):.1f} | "
                             f"{percent(low['error_pct'])} | {place(low)} | {percent(high['error_pct'])} | "
                             f"{place(high)} |")
        lines.append("")
    lines += ["## Side states", "", "| cell | arc | side states simulated |", "|---|---|---|"]
    shown = set()
    for session in sessions:
        key = (session.cell, session.arc["related_pin"], session.arc["timing_sense"])
        if key in shown:
            continue
        shown.add(key)
        states = [other.side for other in sessions if other.setup.name == session.setup.name and
                  (other.cell, other.arc["related_pin"], other.arc["timing_sense"]) == key]
        text = "; ".join(", ".join(f"{pin} = {level}" for pin, level in side.items()) or "none" for side in states)
        lines.append(f"| {short(session.cell)} | {describe_arc(session.arc, session.output)} | {text} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# the bench

def kit_bench(corner_name, jobs):
    data = load_corner(corner_name)
    cells = read_kit(corner_name, data["arcs"])
    setup = study_setup(data, cells, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    # every table point, as the kit rows define their medians; the medians of the four corners and the
    # centre alone run above them (nand3_1 delay 26.0% against 24.6%), since the corners hold the largest errors
    sessions = arc_sessions(data, setup, cells)
    print(f"bench kit: {', '.join(short(cell) for cell in cells)} at every table point, {len(sessions)} sessions",
          file=sys.stderr)
    run_arcs(sessions, data, jobs, label="bench kit")
    medians = cell_medians(comparisons(sessions), "study")

    for figure in ("delay", "slew"):
        cell, value = worst_cell(medians, figure)
        print(f"bench kit: worst {figure} median {value:.3f}% ({short(cell)})", file=sys.stderr)
        print(f"{figure}_median_pct = {value:.4f}")
    for cell, found in medians.items():
        print(f"{short(cell)}_delay_median_pct = {found['delay']:.4f}")
        print(f"{short(cell)}_slew_median_pct = {found['slew']:.4f}")
        print(f"{short(cell)}_points = {found['delay_points'] + found['slew_points']}")
    return 0
