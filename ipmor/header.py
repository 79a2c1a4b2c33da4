import os
import re
from pathlib import Path

from . import IpmorError
from .corners import corner, pdk_root
from .liberty import kit_text

MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"
CELL_NETLIST = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PASSIVE = ("high", "low")
GROUND_PINS = ("VGND", "VNB")
SUPPLY_PINS = ("VPWR", "VPB")


def _unquote(word):
    return word.strip("\"'")


def _section(path, name):
    try:
        text = path.read_text()
    except OSError as error:
        raise IpmorError(f"{kit_text(path)}: cannot read the model library ({error.strerror})") from None
    match = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise IpmorError(f"{kit_text(path)}: no section {name}")
    for line in match[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        card = words[0].lower()
        if card == ".lib":
            if len(words) != 3:
                raise IpmorError(f"{kit_text(path)}: {line.strip()!r} is not a .lib call of a file and a section")
            yield from _section(path.parent / _unquote(words[1]), words[2])
        elif card == ".include":
            yield path.parent / _unquote(words[1])
        else:
            yield line.strip()


def _passive(name, res, cap):
    # the kit pairs each transistor corner with nominal passives, so the corner's own files are put in
    name = name.replace("parameters_res_nom", f"parameters_res_{res}")
    name = name.replace("parameters_cap_nom", f"parameters_cap_{cap}")
    return name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")


def header_lines(corner_name):
    facts = corner(corner_name)
    library = pdk_root() / MODEL_LIBRARY
    res, cap = facts["res"], facts["cap"]
    passive = res in PASSIVE and cap in PASSIVE
    if not passive and (res, cap) != ("nominal", "nominal"):
        raise IpmorError(f"corner {corner_name}: res and cap are each high or low, or both nominal, not {res} and {cap}")

    lines, swapped = [f"* {corner_name}"], 0
    for card in _section(library, facts["process"]):
        if isinstance(card, Path):
            model = card.parent / _passive(card.name, res, cap) if passive else card
            swapped += model != card
            if not model.is_file():
                raise IpmorError(f"{kit_text(model)}: no such model file, which corner {corner_name} needs")
            lines.append(f".include {os.path.normpath(model)}")
        else:
            lines.append(card)
    if passive and not swapped:
        raise IpmorError(f"{kit_text(library)}: section {facts['process']} names no passive model to replace")

    lines += [".option seed=1", f".temp {facts['temp']:g}", f".param vdd={facts['vdd']:g}"]
    return lines


def write_header(corner_name, path):
    lines = header_lines(corner_name)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise IpmorError(f"{where}: {text!r} is not a number") from None


def _one(found, what, where):
    kinds = sorted(set(found))
    if len(kinds) != 1:
        raise IpmorError(f"{where}: the header names {' and '.join(kinds) or 'no'} {what}")
    return kinds[0]


def _nominal(word):
    return "nominal" if word in ("nom", "typical") else word


def header_facts(path):
    """Model files (resolved, in order), .param values, and the corner that a SPICE header sets."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise IpmorError(f"{path}: cannot read the header ({error.strerror})") from None

    models, params, temps = [], {}, []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}: line {number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".include" and len(words) == 2:
            name = os.path.expandvars(_unquote(words[1]))
            if "$" in name:
                raise IpmorError(f"{where}: {words[1]} holds a variable that is not set")
            model = path.parent / name
            if not model.is_file():
                raise IpmorError(f"{where}: {model} does not exist")
            models.append(model.resolve())
        elif card == ".param" and len(words) > 1:
            rest = line.split(None, 1)[1]
            if not re.fullmatch(r"\s*(\w+\s*=\s*[^\s=]+\s*)+", rest):
                raise IpmorError(f"{where}: {line.strip()!r} is not a list of name=value")
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", rest):
                if name.lower() in map(str.lower, params):
                    raise IpmorError(f"{where}: parameter {name} is set twice")
                params[name] = value
        elif card == ".temp" and len(words) == 2:
            temps.append(_number(words[1], where))
        elif card in (".option", ".options"):
            continue
        else:
            raise IpmorError(f"{where}: {line.strip()!r} is not a card that a corner header holds")

    if len(temps) != 1:
        raise IpmorError(f"{path}: the header sets .temp {len(temps)} times, not once")
    supply = [name for name in params if name.lower() == "vdd"]
    if not supply:
        raise IpmorError(f"{path}: the header sets no vdd parameter")
    vdd = _number(params.pop(supply[0]), f"{path}: vdd")

    # corner from the names of the model files
    names = [model.name for model in models]
    fet = [match[1] for name in names if (match := re.fullmatch(r"parameters_fet_(\w+)\.spice", name))]
    process = _one(fet, "transistor corners", path)
    legacy = [model.stem for model in models if model.parent.name == "corners" and model.suffix == ".spice"]
    if legacy != [process]:
        raise IpmorError(f"{path}: the header names corners {', '.join(legacy) or 'none'} beside parameters_fet_{process}")
    res = _one([_nominal(match[1]) for name in names if (match := re.fullmatch(r"parameters_res_(\w+)\.spice", name))],
               "res corners", path)
    cap = _one([_nominal(match[1]) for name in names if (match := re.fullmatch(r"parameters_cap_(\w+)\.spice", name))],
               "cap corners", path)
    for name in names:
        if match := re.fullmatch(r"res_(\w+?)__cap_(\w+?)(__lin)?\.spice", name):
            if tuple(map(_nominal, match.group(1, 2))) != (res, cap):
                raise IpmorError(f"{path}: {name} does not match res {res} and cap {cap}")

    return {"models": models, "params": params, "process": process, "res": res, "cap": cap,
            "temp": temps[0], "vdd": vdd}


def _subcircuits(source):
    try:
        text = source.read_text()
    except OSError as error:
        raise IpmorError(f"{kit_text(source)}: cannot read the cell netlist ({error.strerror})") from None
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        card = words[0].lower() if words else ""
        if card == ".subckt":
            if current is not None:
                raise IpmorError(f"{kit_text(source)}: subcircuit {current[0]} has no .ends")
            current = (words[1], [line])
        elif current is not None:
            current[1].append(line)
            if card == ".ends":
                blocks[current[0]] = current[1]
                current = None
    if current is not None:
        raise IpmorError(f"{kit_text(source)}: subcircuit {current[0]} has no .ends")
    return blocks


def _instances(block):
    joined = "\n".join(block).replace("\n+", " ")
    return [line.split()[-1] for line in joined.splitlines() if line[:1].lower() == "x"]


def cell_netlist(cells, path):
    source = pdk_root() / CELL_NETLIST
    blocks = _subcircuits(source)
    missing = [cell for cell in cells if cell not in blocks]
    if missing:
        raise IpmorError(f"{kit_text(source)}: no subcircuit {', '.join(missing)}")

    # a cell built from other cells needs their subcircuits too
    order, queue = [], list(dict.fromkeys(cells))
    while queue:
        cell = queue.pop(0)
        if cell in order:
            continue
        order.append(cell)
        queue += [name for name in _instances(blocks[cell]) if name in blocks]

    lines = [f"* cells of {kit_text(source)}"]
    for cell in order:
        lines += ["", *blocks[cell]]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def subckt_pins(path, cell):
    """Pin names of a .subckt in a netlist file, in order, with its continuation lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise IpmorError(f"{path}: cannot read the cell netlist ({error.strerror})") from None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            pins = words[2:]
            for later in lines[number + 1:]:
                if not later.startswith("+"):
                    break
                pins += later[1:].split()
            return [pin for pin in pins if "=" not in pin]
    raise IpmorError(f"{path}: no .subckt {cell}")


def pin_roles(path, cell, switching, output, side):
    """What each pin of the cell's .subckt connects to, in pin order: input, output, ground or supply."""
    roles = []
    for pin in subckt_pins(path, cell):
        if pin == switching:
            roles.append("input")
        elif pin == output:
            roles.append("output")
        elif pin in GROUND_PINS:
            roles.append("ground")
        elif pin in SUPPLY_PINS:
            roles.append("supply")
        elif pin in side:
            roles.append("supply" if side[pin] else "ground")
        else:
            raise IpmorError(f"{path}: pin {pin} of {cell} is neither a pin of the state nor a supply pin")
    for wanted in ("input", "output", "ground", "supply"):
        if wanted not in roles:
            raise IpmorError(f"{path}: the .subckt of {cell} has no {wanted} pin")
    return tuple(roles)
