import tomllib

from . import IpmorError, layout
from .corners import ROOT, corner_file, write_whole
from .measure import FIGURES
from .reduce.methods import check_settings

MODELS = ROOT / "models"
KEYS = ("net", "corner", "method", "cell", "order", "states", "settings", "selection")
TABLES = ("check", "passivity", "cells")
# files of the corner that are not models of a net
CORNER_FILES = ("kit.toml", "drivers.toml")
PASSIVITY = ("asymmetry", "damping_min", "passivity_min", "passivity_hz")


def model_path(corner_name, net, method):
    return MODELS / corner_name / net / f"{method}.toml"


def write_model(path, net, corner_name, model, cell, selection, run):
    lines = [f"# written by {run['command']} at commit {run['commit']} on {run['date']}",
             f'net = "{net}"', f'corner = "{corner_name}"', f'method = "{model.method}"', f'cell = "{cell}"',
             f"order = {model.order}", f"states = {model.states}", "", "[settings]"]
    for key, value in model.settings.items():
        lines.append(f"{key} = {value!r}")
    lines += ["", "[selection]", f"points = {selection['points']}"]
    for figure, value in selection["worst"].items():
        lines.append(f"{figure}_err_pct = {value:.4f}")
    if "check" in selection:
        lines += ["", "[check]", f"points = {selection['check_points']}"]
        for figure, value in selection["check"].items():
            lines.append(f"{figure}_err_pct = {value:.4f}")
    for cell, found in selection.get("cells", {}).items():
        lines += ["", f"[cells.{cell}]", f"points = {found['points']}"]
        lines += [f"{figure}_err_pct = {value:.4f}" for figure, value in found.items() if figure != "points"]
    if "passivity" in selection:
        lines += ["", "[passivity]"] + [f"{key} = {value:.6g}" for key, value in selection["passivity"].items()]
    write_whole(path, "\n".join(lines) + "\n")


def net_definition(path, net):
    try:
        return layout.load_net(net)
    except IpmorError as error:
        raise IpmorError(f"{path}: net {net} has no usable net file ({error})") from None


def check_keys(path, data, kind):
    """Every key of the file, at the top and in each table, must be one that the study writes."""
    unknown = sorted(set(data) - set(KEYS) - set(TABLES))
    if unknown:
        raise IpmorError(f"{path}: unknown key {unknown[0]!r}")
    figures = {"points"} | {f"{figure}_err_pct" for figure in FIGURES[kind]}
    for table, known in (("selection", figures), ("check", figures), ("passivity", set(PASSIVITY))):
        if table not in data:
            continue
        if not isinstance(data[table], dict):
            raise IpmorError(f"{path}: {table} must be a table")
        unknown = sorted(set(data[table]) - known)
        if unknown:
            raise IpmorError(f"{path}: [{table}] has unknown key {unknown[0]!r}")
    for cell, found in data.get("cells", {}).items():
        if not isinstance(found, dict):
            raise IpmorError(f"{path}: cells.{cell} must be a table")
        unknown = sorted(set(found) - figures)
        if unknown:
            raise IpmorError(f"{path}: [cells.{cell}] has unknown key {unknown[0]!r}")


def read_model(path, corner_name, cells=None):
    """One model file, refused with its path on any fault; cells, where given, are the corner's driver cells."""
    try:
        data = tomllib.loads(path.read_text())
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise IpmorError(f"{path}: not a readable model file ({error})") from None
    for key in KEYS:
        if key not in data:
            raise IpmorError(f"{path}: no {key}")
    if data["corner"] != corner_name:
        raise IpmorError(f"{path}: corner {data['corner']} in the folder of {corner_name}")
    if path.parent.name != data["net"] or path.stem != data["method"]:
        raise IpmorError(f"{path}: holds net {data['net']} and method {data['method']}, "
                         f"not those of its path")
    definition = net_definition(path, data["net"])
    check_keys(path, data, definition.kind)
    for key in ("order", "states"):
        if isinstance(data[key], bool) or not isinstance(data[key], int) or data[key] < 1:
            raise IpmorError(f"{path}: {key} must be a positive whole number, not {data[key]!r}")
    if not isinstance(data["cell"], str):
        raise IpmorError(f"{path}: cell must be a cell name, not {data['cell']!r}")
    if cells is not None and data["cell"] not in cells:
        raise IpmorError(f"{path}: cell {data['cell']!r} is not a driver cell of {corner_file(corner_name)} "
                         f"({', '.join(sorted(cells))})")
    if cells is not None:
        strange = sorted(set(data.get("cells", {})) - set(cells))
        if strange:
            raise IpmorError(f"{path}: cells.{strange[0]} is not a driver cell of {corner_file(corner_name)}")
    check_settings(data["method"], data["settings"], path)
    return data


def read_models(corner_name, kind="bus", cells=None):
    """Written models of the nets of one kind at a corner, as (path, record)."""
    folder = MODELS / corner_name
    if not folder.is_dir():
        raise IpmorError(f"{folder}: no written models")
    stray = sorted(path for path in folder.glob("*.toml") if path.name not in CORNER_FILES)
    if stray:
        raise IpmorError(f"{stray[0]}: a model file belongs in {folder}/NET/METHOD.toml")
    models = []
    for path in sorted(folder.glob("*/*.toml")):
        data = read_model(path, corner_name, cells)
        definition = net_definition(path, data["net"])
        if not definition.gated:
            raise IpmorError(f"{path}: net {data['net']} is not gated, so no model of it is written")
        if definition.kind == kind:
            models.append((path, data))
    return models
