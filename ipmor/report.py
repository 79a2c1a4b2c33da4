from .measure import FIGURES
from .reduce.methods import METHODS


def worst_droop(results, pattern=""):
    """The largest peak droop of any tap among the points whose name holds pattern, with its point."""
    found = {point: values["droop"] for point, values in results.items()
             if pattern in point and "droop" in values}
    if not found:
        return None, None
    point = max(found, key=lambda key: (found[key], key))
    return point, found[point]


def settings_text(row, names):
    return ", ".join(f"{name} = {row[name]}" for name in names)


def threshold_groups(matrices):
    """For each point and threshold, the thresholds that select the same dominant inputs."""
    from .reduce.demor import THRESHOLDS, dominant_inputs, rga_weights
    from .reduce.svdmor import points_of

    groups = {}
    for point in points_of(matrices):
        weights = rga_weights(matrices, point)
        chosen = {threshold: tuple(dominant_inputs(weights, threshold)) for threshold in THRESHOLDS}
        for threshold in THRESHOLDS:
            groups[(point, threshold)] = [other for other in THRESHOLDS if chosen[other] == chosen[threshold]]
    return groups


def demor_tables(matrices, groups):
    from .reduce.demor import THRESHOLDS, dominant_inputs, rga_weights, sparsity
    from .reduce.svdmor import points_of

    lines = ["The scaled RGA at each point, with the share of its entries at or above each threshold and the "
             "largest number of dominant inputs of any output:", "",
             "| point | threshold | RGA sparsity | largest input set | thresholds with the same inputs |",
             "|---|---|---|---|---|"]
    for point in points_of(matrices):
        weights = rga_weights(matrices, point)
        for threshold in THRESHOLDS:
            largest = max(len(inputs) for inputs in dominant_inputs(weights, threshold))
            shared = ", ".join(f"{value:g}" for value in groups[(point, threshold)])
            lines.append(f"| {point} | {threshold:g} | {sparsity(weights, threshold):.3f} | {largest} | {shared} |")
    lines += ["", "The order of a DeMOR model is its shared block plus its largest submodel, as the paper counts it; "
              "states count every block.", ""]
    return lines


def study_report(path, args, outcome, full_seconds, matrices, run, definition, reference, target):
    """Short markdown report of one order sweep."""
    method = args.method
    name = {"prima": "PRIMA", "svdmor": "SVDMOR", "demor": "DeMOR"}.get(method, method)
    mesh = definition.kind == "mesh"
    figures = FIGURES[definition.kind]
    if mesh:
        where = ("compared with the full extracted mesh at the output of every switching tap driver and at "
                 "every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop "
                 "error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.")
    else:
        where = ("compared with the full extracted network at every switching receiver. Error is "
                 "|model - reference| / max(|reference|, 40 ps), and the bound is 5%.")
    names = list(METHODS[method].settings)
    lines = [
        f"# {args.net}: {name} at {args.corner}",
        "",
        f"The net {args.net} has {matrices.size} nodes and {len(matrices.ports)} ports. "
        f"{name} models were played back with {args.cell} on the {len(reference.stimuli)} stimuli of the "
        f"selection set and {where}",
        "",
        f"These figures were made by `{run['command']}` at commit {run['commit']} on {run['date']}.",
        "",
    ]
    if mesh:
        vdd = reference.environment.vdd
        point, droop = worst_droop(reference.results, "_all_rise_")
        overall, largest = worst_droop(reference.results)
        lines += [
            f"The reference's peak droop with all taps switching is {droop * 1e3:.1f} mV "
            f"({100 * droop / vdd:.2f}% of VDD) at {point}. The largest droop of the selection set is "
            f"{largest * 1e3:.1f} mV at {overall}.",
            "",
        ]
    swept = method == "demor"
    if swept:
        groups = threshold_groups(matrices)
        lines += demor_tables(matrices, groups)
    lines += [
        "Every model is judged passive on the whole axis. K = sum L'C^-1 B over the blocks must be symmetric to "
        "1e-9 of its largest entry, the symmetric part of the 1/omega^2 term sum L'C^-1 G C^-1 B must be positive "
        "semidefinite, and the Hermitian part of Z(j omega) must have no negative eigenvalue on a sweep from a "
        "tenth of the smallest nonzero pole to ten times the largest, 40 points a decade. Only a passive model "
        "is written. Once a model has met the bound, the models above it that are not passive are not played, and "
        "once a passive model has met it, no model above it plays past the screen.",
        "",
        "Every candidate first plays the screen, the mixed patterns and the random part of a bus or the all-taps "
        "patterns of a mesh in the selection set. A candidate that misses the bound there misses the selection "
        "set, so it plays no more, and its errors in the table are those of the screen's points alone. The others "
        "play the rest of the set. The worst point is that of the figure with the largest worst error.",
        "",
    ]
    header = " | ".join(f"{figure} worst % | {figure} median %" for figure in figures)
    extra = " | thresholds" if swept else ""
    lines += [
        f"| {' | '.join(names)} | order | states | {header} | C | R | VCCS | network s | speedup{extra} "
        "| K asymmetry | 1/omega^2 min | Re Z min (Ohm) | at Hz | passive | meets | worst point |",
        "|" + "---|" * (len(names) + 2 + 2 * len(figures) + 5 + (1 if swept else 0) + 7),
    ]
    for row in outcome.rows:
        more = ""
        if swept:
            more = " | " + ", ".join(f"{value:g}" for value in groups[(row["point"], row["threshold"])])
        passive = (f" | {row['asymmetry']:.3g} | {row['damping_min']:.3g} | {row['passivity_min']:.4g} "
                   f"| {row['passivity_hz']:.3g} | {'yes' if row['passive'] else 'no'}")
        if row["passes"] is None:
            cells = " | ".join(["not played", ""] * len(figures) + [""] * 5)
            lines.append(f"| {' | '.join(str(row[key]) for key in names)} | {row['order']} | {row['states']} "
                         f"| {cells}{more}{passive} | not played | |")
            continue
        cells = " | ".join(f"{row[f'{figure}_worst']:.2f} | {row[f'{figure}_median']:.2f}" for figure in figures)
        largest = max(figures, key=lambda figure: (row[f"{figure}_worst"], figure))
        worst_point = f"{row[f'{largest}_point']} ({largest})"
        if row["screened"]:
            lines.append(
                f"| {' | '.join(str(row[key]) for key in names)} | {row['order']} | {row['states']} | {cells} "
                f"| {row['capacitors']} | {row['resistors']} | {row['vccs']} | | {more}{passive} "
                f"| no, on the screen's {row['points']} points | {worst_point} |")
            continue
        lines.append(
            f"| {' | '.join(str(row[key]) for key in names)} | {row['order']} | {row['states']} | {cells} "
            f"| {row['capacitors']} | {row['resistors']} | {row['vccs']} | {row['network_s']:.4f} "
            f"| {row['speedup']:.2f}{more}{passive} | {'yes' if row['passes'] else 'no'} | {worst_point} |")
    lines.append("")
    meeting = outcome.meeting
    if meeting is None:
        lines.append(f"No {name} model meets the bound on the selection set, so none is written.")
    else:
        lines.append(f"The lowest order that meets the bound on the selection set is {meeting['order']} "
                     f"({settings_text(meeting, names)}), which is {'passive' if meeting['passive'] else 'not passive'}.")
    if meeting is not None and outcome.model is None:
        lines.append(f"No passive {name} model meets the bound, so none is written.")
    if outcome.model is not None:
        chosen = outcome.row
        worst = ", ".join(f"{chosen[f'{figure}_worst']:.2f}% ({figure})" for figure in figures)
        check = ", ".join(f"{outcome.check[figure]:.2f}% ({figure})" for figure in figures)
        lines.append(f"The lowest passive order that meets the bound is {chosen['order']} "
                     f"({settings_text(chosen, names)}). Its worst selection-set errors are {worst}. Played once "
                     f"on the check set with each driver cell, {outcome.check_points} points in all, its worst "
                     f"errors are {check}.")
        lines += ["", f"| driver cell | points | {' | '.join(f'{figure} worst %' for figure in figures)} |",
                  "|" + "---|" * (2 + len(figures))]
        for driver, found in outcome.cells.items():
            lines.append(f"| {driver} | {found['points']} | "
                         f"{' | '.join(f'{found[figure]:.2f}' for figure in figures)} |")
        lines.append("")
        if outcome.written:
            lines.append(f"It is written to `{target.relative_to(target.parents[3])}`.")
        else:
            lines.append("It misses the check set, so it is not written and stands on the pending list.")
    driven = ("ideal current steps of 0.4 mA at the switching taps" if mesh
              else "ideal ramps at the driver ports")
    lines += [
        "",
        f"Network time is the ngspice transient time per stimulus with {driven} and no transistor cells. "
        f"The full network took {full_seconds:.4f} s per stimulus, and speedup is that time over the "
        "model's. A speedup below 1 is reported as measured.",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def elmore_report(path, args, run, result, groups, points, full_seconds):
    """Worst and median errors of the Elmore baseline on the check set, overall and by neighbour pattern."""
    lines = [
        f"# {args.net}: Elmore baseline at {args.corner}",
        "",
        "The Elmore baseline takes the wire delay at each receiver from the first moment of the transfer from its "
        "driver port, with that port forced and every other driver port grounded, and the receiver slew from the "
        "slew at the driver pin and the root of the second central moment, added in quadrature. It has no order "
        f"and writes no model. Both figures are compared with the full extracted network driven by {args.cell} on "
        f"the {points} switching receivers of the check set. Error is |estimate - reference| / max(|reference|, "
        "40 ps), and the bound is 5%.",
        "",
        f"These figures were made by `{run['command']}` at commit {run['commit']} on {run['date']}.",
        "",
        "| stimuli | wire delay worst % | wire delay median % | slew worst % | slew median % |",
        "|---|---|---|---|---|",
    ]
    for label, found in [("all", result)] + [(f"{pattern} neighbours", found) for pattern, found in groups.items()]:
        lines.append(f"| {label} | {found['wire']['worst']:.2f} | {found['wire']['median']:.2f} "
                     f"| {found['slew']['worst']:.2f} | {found['slew']['median']:.2f} |")
    verdict = "meets" if result["passes"] else "misses"
    lines += [
        "",
        f"The baseline {verdict} the bound. Its worst wire delay error is at {result['wire']['point']} and its worst "
        f"slew error at {result['slew']['point']}. The reference took {full_seconds:.2f} s of transient time per "
        "stimulus with the transistor drivers.",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
