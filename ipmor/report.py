from .measure import FIGURES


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


def study_report(path, args, outcome, full_seconds, matrices, run, definition, reference, target):
    """Short markdown report of one order sweep."""
    method = args.method
    name = method.upper() if method == "prima" else method
    mesh = definition.kind == "mesh"
    figures = FIGURES[definition.kind]
    if mesh:
        where = ("compared with the full extracted mesh at the output of every switching tap driver and at "
                 "every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop "
                 "error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.")
    else:
        where = ("compared with the full extracted network at every switching receiver. Error is "
                 "|model - reference| / max(|reference|, 40 ps), and the bound is 5%.")
    names = [key for key in outcome.rows[0] if key not in ("termination_siemens", "order")][:1]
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
    header = " | ".join(f"{figure} worst % | {figure} median %" for figure in figures)
    lines += [
        f"| {' | '.join(names)} | order | {header} | C | R | VCCS | network s | speedup | passes |",
        "|" + "---|" * (len(names) + 1 + 2 * len(figures) + 6),
    ]
    for row in outcome.rows:
        cells = " | ".join(f"{row[f'{figure}_worst']:.2f} | {row[f'{figure}_median']:.2f}" for figure in figures)
        lines.append(
            f"| {' | '.join(str(row[key]) for key in names)} | {row['order']} | {cells} | {row['capacitors']} "
            f"| {row['resistors']} | {row['vccs']} | {row['network_s']:.4f} | {row['speedup']:.2f} "
            f"| {'yes' if row['passes'] else 'no'} |")
    lines.append("")
    if outcome.model is None:
        lines.append(f"No {name} model meets the bound on the selection set, so none is written.")
    else:
        chosen = outcome.row
        worst = ", ".join(f"{chosen[f'{figure}_worst']:.2f}% ({figure})" for figure in figures)
        check = ", ".join(f"{outcome.check[figure]:.2f}% ({figure})" for figure in figures)
        lines.append(f"The lowest passing order is {chosen['order']} ({settings_text(chosen, names)}). Its worst "
                     f"selection-set errors are {worst}. Played once on the {outcome.check_points} points of the "
                     f"check set, its worst errors are {check}.")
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
