def study_report(path, net, corner, method, rows, model, full_seconds, matrices, run, stimuli):
    """Short markdown report of one order sweep."""
    name = method.upper() if method == "prima" else method
    lines = [
        f"# {net}: {name} at {corner}",
        "",
        f"The net {net} has {matrices.size} nodes and {len(matrices.ports)} ports. "
        f"{name} models of block moments m were played back with the transistor-level driver on the "
        f"{stimuli} stimuli of the selection set and compared with the full extracted network at every "
        "switching receiver. Error is |model - reference| / max(|reference|, 40 ps), and the bound is 5%.",
        "",
        f"These figures were made by `{run['command']}` at commit {run['commit']} on {run['date']}.",
        "",
        "| m | order | delay worst % | delay median % | slew worst % | slew median % | wire worst % "
        "| wire median % | C | R | VCCS | network s | speedup | passes |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['moments']} | {row['order']} | {row['delay_worst']:.2f} | {row['delay_median']:.2f} "
            f"| {row['slew_worst']:.2f} | {row['slew_median']:.2f} | {row['wire_worst']:.2f} "
            f"| {row['wire_median']:.2f} | {row['capacitors']} | {row['resistors']} | {row['vccs']} "
            f"| {row['network_s']:.4f} | {row['speedup']:.2f} | {'yes' if row['passes'] else 'no'} |")
    chosen = next(row for row in rows if row["passes"])
    lines += [
        "",
        f"The lowest passing order is {chosen['order']} (m = {chosen['moments']}), which is written to "
        f"`models/{corner}/{net}.toml`. Its worst selection-set errors are {chosen['delay_worst']:.2f}% "
        f"(delay), {chosen['slew_worst']:.2f}% (slew) and {chosen['wire_worst']:.2f}% (wire delay).",
        "",
        f"Network time is the ngspice transient time per stimulus with ideal ramps at the driver ports and "
        f"no transistor cells. The full network took {full_seconds:.4f} s per stimulus, and speedup is that "
        "time over the model's. A speedup below 1 is reported as measured.",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
