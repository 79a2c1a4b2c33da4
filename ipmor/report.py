def worst_droop(results, pattern=""):
    """The largest peak droop of any tap among the points whose name holds pattern, with its point."""
    found = {point: values["droop"] for point, values in results.items()
             if pattern in point and "droop" in values}
    if not found:
        return None, None
    point = max(found, key=lambda key: (found[key], key))
    return point, found[point]


def study_report(path, net, corner, method, rows, model, full_seconds, matrices, run, stimuli, definition,
                 reference):
    """Short markdown report of one order sweep."""
    name = method.upper() if method == "prima" else method
    mesh = definition.kind == "mesh"
    figures = ("delay", "slew", "droop") if mesh else ("delay", "slew", "wire")
    if mesh:
        where = ("compared with the full extracted mesh at the output of every switching tap driver and at "
                 "every tap. Delay and slew error is |model - reference| / max(|reference|, 40 ps), droop "
                 "error is |model - reference| / max(reference droop, 2% of VDD), and the bound is 5%.")
    else:
        where = ("compared with the full extracted network at every switching receiver. Error is "
                 "|model - reference| / max(|reference|, 40 ps), and the bound is 5%.")
    lines = [
        f"# {net}: {name} at {corner}",
        "",
        f"The net {net} has {matrices.size} nodes and {len(matrices.ports)} ports. "
        f"{name} models of block moments m were played back with the transistor-level driver on the "
        f"{stimuli} stimuli of the selection set and {where}",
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
        f"| m | order | {header} | C | R | VCCS | network s | speedup | passes |",
        "|" + "---|" * (2 + 2 * len(figures) + 6),
    ]
    for row in rows:
        cells = " | ".join(f"{row[f'{figure}_worst']:.2f} | {row[f'{figure}_median']:.2f}" for figure in figures)
        lines.append(
            f"| {row['moments']} | {row['order']} | {cells} | {row['capacitors']} | {row['resistors']} "
            f"| {row['vccs']} | {row['network_s']:.4f} | {row['speedup']:.2f} | {'yes' if row['passes'] else 'no'} |")
    chosen = next(row for row in rows if row["passes"])
    worst = ", ".join(f"{chosen[f'{figure}_worst']:.2f}% ({figure})" for figure in figures)
    driven = ("ideal current steps of 0.4 mA at the switching taps" if mesh
              else "ideal ramps at the driver ports")
    lines += [
        "",
        f"The lowest passing order is {chosen['order']} (m = {chosen['moments']}), which is written to "
        f"`models/{corner}/{net}.toml`. Its worst selection-set errors are {worst}.",
        "",
        f"Network time is the ngspice transient time per stimulus with {driven} and no transistor cells. "
        f"The full network took {full_seconds:.4f} s per stimulus, and speedup is that time over the "
        "model's. A speedup below 1 is reported as measured.",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
