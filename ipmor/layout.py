import math
import os
import re
import shutil
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import IpmorError
from .corners import BUILD, CORNERS, ROOT, kit_file, net_dir, pdk_root
from .processes import run_logged, tool

NETS = ROOT / "nets"
DRAW_TCL = ROOT / "tcl" / "draw.tcl"

DBU = 1000
LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
KINDS = {"bus": ("driver", "receiver"), "mesh": ("tap", "pad")}
ROLES = ("driver", "receiver", "tap", "pad")
PIN_DIRECTIONS = {"driver": "INPUT", "receiver": "OUTPUT", "pad": "INPUT", "tap": "OUTPUT", "join": "INOUT"}
LINE_POINTS = 8
JOIN_PIN = 300

# default width of each routing layer in the kit's tech LEF, nm; a wire of another width names a
# nondefault rule, because a regular DEF route takes its layer's default width
DEFAULT_WIDTHS = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}
RESISTANCES = ("rules", "tech_lef")

# tech LEF via of each pair of adjacent routing layers
VIAS = {
    ("li1", "met1"): "L1M1_PR",
    ("met1", "met2"): "M1M2_PR",
    ("met2", "met3"): "M2M3_PR",
    ("met3", "met4"): "M3M4_PR",
    ("met4", "met5"): "M4M5_PR",
}

# a lone via pad on met3 is below the met3 minimum area (0.24 um2), so each
# landing inside a stack gets a short patch of minimum width along x
PATCH_HALF_UM = {"met2": 0.0, "met3": 0.3}
DIE_MARGIN_UM = 5.0
GENERATOR = "ipmor draw"

# magic extraction style for each (res, cap) pair of a corner
MAGIC_STYLES = {
    ("high", "high"): "ngspice(hrhc)",
    ("high", "low"): "ngspice(hrlc)",
    ("low", "high"): "ngspice(lrhc)",
    ("low", "low"): "ngspice(lrlc)",
}


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    width: int
    start: tuple
    end: tuple


@dataclass(frozen=True)
class Port:
    name: str
    net: str
    role: str
    at: tuple
    layer: str = ""


@dataclass(frozen=True)
class Rails:
    layer: str
    nets: tuple
    direction: str
    width: int
    pitch: int
    first: int
    count: int
    span: tuple


@dataclass(frozen=True)
class Stack:
    net: str
    bottom: str
    top: str

    @property
    def layers(self):
        return LAYERS[LAYERS.index(self.bottom):LAYERS.index(self.top) + 1]


@dataclass(frozen=True)
class Pin:
    name: str
    piece: str
    role: str
    layer: str
    at: tuple
    width: int
    node: str


@dataclass(frozen=True)
class Piece:
    name: str
    wires: tuple
    stacks: tuple


@dataclass(frozen=True)
class Net:
    name: str
    source: Path
    path_step: int
    wires: tuple
    ports: tuple
    rails: Rails | None
    kind: str
    receiver: tuple | None
    supply: tuple = ()
    stacks: tuple = ()
    tap_load: float | None = None
    gated: bool = True
    resistance: str = "rules"

    @property
    def signal_nets(self):
        return sorted({wire.net for wire in self.wires})

    def roles(self):
        return {port.name: port.role for port in self.ports}

    def pieces(self):
        """DEF nets: one per signal net, or one per wire of a net with via stacks.

        OpenRCX orders each net's wires into a tree and drops every segment that closes
        a loop, so a mesh is written as loop-free pieces that the readers join again at
        their junction pins.
        """
        if not self.stacks:
            return [Piece(name, tuple(wire for wire in self.wires if wire.net == name), ())
                    for name in self.signal_nets]
        carried = {}
        for point, stack in self.crossings():
            carried.setdefault((stack.net, stack.bottom, point), []).append(stack)
        pieces = []
        for index, wire in enumerate(self.wires):
            stacks = tuple((point, stack) for (net, bottom, point), found in carried.items()
                           for stack in found if net == wire.net and bottom == wire.layer
                           and on_wire(point, wire))
            pieces.append(Piece(f"{wire.net}_{wire.layer}_{index}", (wire,), stacks))
        return pieces

    def pins(self):
        """Every DEF pin with its piece, role and network node: ports, and the junctions of a mesh."""
        pieces = self.pieces()
        owner = {}
        for piece in pieces:
            for wire in piece.wires:
                owner[id(wire)] = piece.name
        found = []
        for port in self.ports:
            wire = next(wire for wire in self.wires
                        if wire.net == port.net and wire.layer == port.layer and on_wire(port.at, wire))
            found.append(Pin(port.name, owner[id(wire)], port.role, port.layer, port.at, wire.width, port.name))
        if self.stacks:
            for number, (point, stack) in enumerate(self.crossings()):
                node = f"{stack.net}_junction{number}"
                bottom = next(piece for piece in pieces if (point, stack) in piece.stacks)
                top = next(piece for piece in pieces if piece.wires[0].net == stack.net
                           and piece.wires[0].layer == stack.top and on_wire(point, piece.wires[0]))
                for piece in (bottom, top):
                    found.append(Pin(f"{piece.name}_junction{number}", piece.name, "join", stack.top, point,
                                     JOIN_PIN, node))
        return found

    def spef_pins(self):
        """Role and network node of every pin, as the SPEF readers take them."""
        return {pin.name: (pin.role, pin.node) for pin in self.pins()}

    def crossings(self):
        """Via stacks as (x, y, stack): every crossing of a bottom and a top wire of a stack's net."""
        found = []
        for stack in self.stacks:
            bottoms = [wire for wire in self.wires if wire.net == stack.net and wire.layer == stack.bottom]
            tops = [wire for wire in self.wires if wire.net == stack.net and wire.layer == stack.top]
            for low in bottoms:
                for high in tops:
                    point = crossing(low, high)
                    if point is not None:
                        found.append((point, stack))
        return found


# loading

def load_net(name, path=None):
    path = Path(path) if path else NETS / f"{name}.toml"
    if not path.is_file():
        raise IpmorError(f"{path}: no net definition")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise IpmorError(f"{path}: not valid TOML ({error})") from None
    return parse_net(data, path)


def parse_net(data, path):
    def refuse(reason):
        raise IpmorError(f"{path}: {reason}")

    def need(table, key, where):
        if key not in table:
            refuse(f"{where} has no {key!r}")
        return table[key]

    def text(table, key, where):
        value = need(table, key, where)
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
            refuse(f"{where} {key} must be a plain name, not {value!r}")
        return value

    def tables(value, where):
        if not isinstance(value, list) or not all(isinstance(item, dict) for item in value):
            refuse(f"{where} must be an array of tables")
        return value

    def length(value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            refuse(f"{where} must be a number of microns, not {value!r}")
        dbu = value * DBU
        if abs(dbu - round(dbu)) > 1e-6:
            refuse(f"{where} = {value} is off the 1 nm grid")
        return int(round(dbu))

    def point(value, where):
        if not isinstance(value, list) or len(value) != 2:
            refuse(f"{where} must be a pair [x, y] in microns, not {value!r}")
        return (length(value[0], where), length(value[1], where))

    def layer(value, where):
        if value not in LAYERS:
            refuse(f"{where} has unknown layer {value!r} (known: {', '.join(LAYERS)})")
        return value

    name = text(data, "name", "the net definition")
    if name != path.stem:
        refuse(f"name {name!r} does not match the file name")
    path_step = length(need(data, "path_step_um", "the net definition"), "path_step_um")
    if path_step <= 0:
        refuse("path_step_um must be positive")

    # wires
    wires = []
    for index, table in enumerate(tables(need(data, "wire", "the net definition"), "wire"), 1):
        where = f"wire {index}"
        net = text(table, "net", where)
        wire = Wire(
            net,
            layer(need(table, "layer", where), where),
            length(need(table, "width_um", where), f"{where} width_um"),
            point(need(table, "from_um", where), f"{where} from_um"),
            point(need(table, "to_um", where), f"{where} to_um"),
        )
        if wire.width <= 0:
            refuse(f"{where} ({net}) has a width of {wire.width} nm")
        if wire.start == wire.end:
            refuse(f"{where} ({net}) has zero length")
        if wire.start[0] != wire.end[0] and wire.start[1] != wire.end[1]:
            refuse(f"{where} ({net}) is neither horizontal nor vertical")
        wires.append(wire)
    if not wires:
        refuse("no wires")

    kind = text(data, "kind", "the net definition")
    if kind not in KINDS:
        refuse(f"kind {kind!r} is unknown (known: {', '.join(KINDS)})")
    roles = KINDS[kind]

    # ports
    ports = []
    for index, table in enumerate(tables(need(data, "port", "the net definition"), "port"), 1):
        where = f"port {index}"
        port = Port(
            text(table, "name", where),
            text(table, "net", where),
            need(table, "role", where),
            point(need(table, "at_um", where), f"{where} at_um"),
        )
        if any(port.name == other.name for other in ports):
            refuse(f"port {port.name} is defined twice")
        if port.role not in roles:
            refuse(f"port {port.name} has role {port.role!r}, which a {kind} net does not take "
                   f"(known: {', '.join(roles)})")
        own = [wire for wire in wires if wire.net == port.net]
        if not own:
            refuse(f"{port.role} {port.name} is on net {port.net}, which has no wire")
        x, y = (value / DBU for value in port.at)
        under = sorted({wire.layer for wire in own if on_wire(port.at, wire)})
        if not under:
            refuse(f"{port.role} {port.name} at ({x:g}, {y:g}) um is off every wire of net {port.net}")
        chosen = layer(table["layer"], where) if "layer" in table else ""
        if chosen and chosen not in under:
            refuse(f"{port.role} {port.name} at ({x:g}, {y:g}) um has no {chosen} wire of net {port.net}")
        if not chosen and len(under) > 1:
            refuse(f"{port.role} {port.name} at ({x:g}, {y:g}) um is on {' and '.join(under)}; name its layer")
        ports.append(Port(port.name, port.net, port.role, port.at, chosen or under[0]))

    nets = sorted({wire.net for wire in wires})
    if kind == "mesh" and len(nets) != 1:
        refuse(f"a mesh is one net, but the wires are on {', '.join(nets)}")
    for net in nets:
        present = {port.role for port in ports if port.net == net}
        for role in roles:
            if role not in present:
                refuse(f"net {net} has no {role}")

    # supply nets, tied to the reference
    supply = need(data, "supply", "the net definition")
    if not isinstance(supply, list):
        refuse("supply must be a list of net names")
    supply = tuple(text({"supply": item}, "supply", "the net definition") for item in supply)
    studied = set(supply) & set(nets)
    if studied:
        refuse(f"net {', '.join(sorted(studied))} is studied and can't be on the supply list")

    # via stacks at wire crossings
    stacks = []
    for index, table in enumerate(tables(data.get("stack", []), "stack"), 1):
        where = f"stack {index}"
        stack = Stack(text(table, "net", where), layer(need(table, "bottom", where), where),
                      layer(need(table, "top", where), where))
        if LAYERS.index(stack.bottom) >= LAYERS.index(stack.top):
            refuse(f"{where} must go from a lower to a higher layer, not {stack.bottom} to {stack.top}")
        if stack.net not in nets:
            refuse(f"{where} is on net {stack.net}, which has no wire")
        stacks.append(stack)

    # tap load
    tap_load = None
    if kind == "mesh":
        table = need(data, "tap", "a mesh definition")
        if not isinstance(table, dict):
            refuse("tap must be a table")
        value = need(table, "load_ff", "tap")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1e6:
            refuse(f"tap load_ff must be a positive number of femtofarads, not {value!r}")
        tap_load = value * 1e-15

    # supply rails
    rails = None
    if "rails" in data:
        table = data["rails"]
        if not isinstance(table, dict):
            refuse("rails must be a table")
        nets = need(table, "nets", "rails")
        if not isinstance(nets, list) or not nets:
            refuse("rails nets must be a list of supply net names")
        rails = Rails(
            layer(need(table, "layer", "rails"), "rails"),
            tuple(text({"nets": item}, "nets", "rails") for item in nets),
            need(table, "direction", "rails"),
            length(need(table, "width_um", "rails"), "rails width_um"),
            length(need(table, "pitch_um", "rails"), "rails pitch_um"),
            length(need(table, "first_um", "rails"), "rails first_um"),
            need(table, "count", "rails"),
            point(need(table, "span_um", "rails"), "rails span_um"),
        )
        if rails.direction not in ("horizontal", "vertical"):
            refuse(f"rails direction must be horizontal or vertical, not {rails.direction!r}")
        if set(rails.nets) & {wire.net for wire in wires}:
            refuse("a supply net of the rails is also a signal net")
        if set(rails.nets) - set(supply):
            refuse(f"rails net {', '.join(sorted(set(rails.nets) - set(supply)))} is not on the supply list")
        if rails.layer in {wire.layer for wire in wires}:
            refuse(f"rails on {rails.layer} would short the {rails.layer} wires")
        if isinstance(rails.count, bool) or not isinstance(rails.count, int) or rails.count < 1:
            refuse(f"rails count must be a positive integer, not {rails.count!r}")
        if rails.width <= 0 or rails.pitch <= 0 or rails.span[0] >= rails.span[1]:
            refuse("rails need a positive width and pitch and an increasing span")

    # receiver cell
    receiver = None
    if "receiver" in data:
        table = data["receiver"]
        if not isinstance(table, dict):
            refuse("receiver must be a table")
        receiver = (text(table, "cell", "receiver"), text(table, "pin", "receiver"))

    gated = data.get("gated", True)
    if not isinstance(gated, bool):
        refuse(f"gated must be true or false, not {gated!r}")
    resistance = data.get("resistance", "rules")
    if resistance not in RESISTANCES:
        refuse(f"resistance must be one of {', '.join(RESISTANCES)}, not {resistance!r}")
    net = Net(name, path, path_step, tuple(wires), tuple(ports), rails, kind, receiver, supply, tuple(stacks),
              tap_load, gated, resistance)
    if stacks and not net.crossings():
        refuse("no wires cross where the stacks are to be placed")
    stacked = {point for point, _ in net.crossings()}
    for port in ports:
        if port.at in stacked:
            x, y = (value / DBU for value in port.at)
            refuse(f"{port.role} {port.name} at ({x:g}, {y:g}) um sits on a via stack; move it along its wire")
    return net


def crossing(low, high):
    """The point where two wires cross, or None."""
    horizontal = low.start[1] == low.end[1]
    if horizontal == (high.start[1] == high.end[1]):
        return None
    flat, upright = (low, high) if horizontal else (high, low)
    point = (upright.start[0], flat.start[1])
    if on_wire(point, flat) and on_wire(point, upright):
        return point
    return None


def on_wire(at, wire):
    (x0, y0), (x1, y1) = wire.start, wire.end
    if y0 == y1:
        return at[1] == y0 and min(x0, x1) <= at[0] <= max(x0, x1)
    return at[0] == x0 and min(y0, y1) <= at[1] <= max(y0, y1)


# geometry

def path_points(wire, ports, step, extra=()):
    """Points along a wire no more than step apart, with every port and extra point on the wire as a point."""
    axis = 0 if wire.start[1] == wire.end[1] else 1
    low, high = sorted((wire.start[axis], wire.end[axis]))
    marks = [port.at for port in ports] + list(extra)
    fixed = sorted({low, high} | {at[axis] for at in marks if on_wire(at, wire)})
    stops = [fixed[0]]
    for begin, finish in zip(fixed, fixed[1:]):
        count = math.ceil((finish - begin) / step)
        stops += [begin + (finish - begin) * k // count for k in range(1, count + 1)]
    if wire.start[axis] > wire.end[axis]:
        stops.reverse()
    other = wire.start[1 - axis]
    return [(value, other) if axis == 0 else (other, value) for value in stops]


def rail_segments(rails):
    for index in range(rails.count):
        centre = rails.first + index * rails.pitch
        net = rails.nets[index % len(rails.nets)]
        low, high = rails.span
        if rails.direction == "vertical":
            yield net, (centre, low), (centre, high)
        else:
            yield net, (low, centre), (high, centre)


def die_area(net):
    boxes = []
    for wire in net.wires:
        half = wire.width // 2
        boxes += [(x - half, y - half, x + half, y + half) for x, y in (wire.start, wire.end)]
    if net.rails:
        half = net.rails.width // 2
        for _, start, end in rail_segments(net.rails):
            boxes += [(x - half, y - half, x + half, y + half) for x, y in (start, end)]
    margin = round(DIE_MARGIN_UM * DBU)
    return (
        min(box[0] for box in boxes) - margin,
        min(box[1] for box in boxes) - margin,
        max(box[2] for box in boxes) + margin,
        max(box[3] for box in boxes) + margin,
    )


# DEF

def def_text(net):
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {net.name} ;",
        f"UNITS DISTANCE MICRONS {DBU} ;",
        "DIEAREA ( {} {} ) ( {} {} ) ;".format(*die_area(net)),
        "",
    ]

    # pins, each a square of the wire width centred on its point
    pins = net.pins()
    lines.append(f"PINS {len(pins)} ;")
    for pin in pins:
        half = pin.width // 2
        lines += [
            f"- {pin.name} + NET {pin.piece} + DIRECTION {PIN_DIRECTIONS[pin.role]} + USE SIGNAL",
            f"  + PORT + LAYER {pin.layer} ( {-half} {-half} ) ( {half} {half} )",
            f"  + PLACED ( {pin.at[0]} {pin.at[1]} ) N ;",
        ]
    lines += ["END PINS", ""]

    # supply rails
    if net.rails:
        lines.append(f"SPECIALNETS {len(net.rails.nets)} ;")
        for supply in net.rails.nets:
            lines.append(f"- {supply}")
            keyword = "+ ROUTED"
            for owner, start, end in rail_segments(net.rails):
                if owner == supply:
                    lines.append(
                        f"  {keyword} {net.rails.layer} {net.rails.width} + SHAPE STRIPE"
                        f" ( {start[0]} {start[1]} ) ( {end[0]} {end[1]} )"
                    )
                    keyword = "NEW"
            use = "GROUND" if re.search("GND|VSS", supply) else "POWER"
            lines.append(f"  + USE {use} ;")
        lines += ["END SPECIALNETS", ""]

    # a rule for every width other than its layer's default
    pieces = net.pieces()
    chosen = {piece.name: piece_rule(net, piece) for piece in pieces}
    rules = sorted({rule for rule in chosen.values() if rule})
    if rules:
        lines.append(f"NONDEFAULTRULES {len(rules)} ;")
        for rule in rules:
            layer, width = rule_width(rule)
            lines.append(f"- {rule}")
            lines += [f"  + LAYER {name} WIDTH {width if name == layer else default}"
                      for name, default in DEFAULT_WIDTHS.items()]
            lines.append("  ;")
        lines += ["END NONDEFAULTRULES", ""]

    # signal nets; a mesh as regular nets, because OpenRCX extracts no special net
    points_at = [point for point, _ in net.crossings()]
    lines.append(f"NETS {len(pieces)} ;")
    for piece in pieces:
        listed = " ".join(f"( PIN {pin.name} )" for pin in pins if pin.piece == piece.name)
        rule = f" + NONDEFAULTRULE {chosen[piece.name]}" if chosen[piece.name] else ""
        lines.append(f"- {piece.name} {listed}{rule} + USE SIGNAL")
        keyword = "+ ROUTED"
        for wire in piece.wires:
            points = path_points(wire, net.ports, net.path_step, points_at)
            lines += route_lines(f"{keyword} {wire.layer}", points)
            keyword = "NEW"
        for (x, y), stack in piece.stacks:
            for lower, upper in zip(stack.layers, stack.layers[1:]):
                half = round(PATCH_HALF_UM.get(lower, 0.0) * DBU)
                if half and lower != stack.bottom:
                    lines.append(f"  NEW {lower} ( {x - half} {y} ) ( {x + half} {y} )")
                lines.append(f"  NEW {lower} ( {x} {y} ) {VIAS[(lower, upper)]}")
        lines.append("  ;")
    lines += ["END NETS", "", "END DESIGN", ""]
    return "\n".join(lines)


def piece_rule(net, piece):
    """The nondefault rule of a piece's wires, or None where they take their layers' default widths."""
    widths = {(wire.layer, wire.width) for wire in piece.wires}
    ruled = {(layer, width) for layer, width in widths if width != DEFAULT_WIDTHS[layer]}
    if not ruled:
        return None
    if len(widths) > 1:
        shown = ", ".join(f"{layer} {width / DBU:g} um" for layer, width in sorted(widths))
        raise IpmorError(f"{net.source}: net {piece.name} joins wires of {shown}; one net takes one width rule")
    layer, width = ruled.pop()
    return f"{layer}_w{width}"


def rule_width(rule):
    layer, width = rule.rsplit("_w", 1)
    return layer, int(width)


def route_lines(head, points):
    """One routed path, broken over lines, because Magic refuses a route on one very long line."""
    words = [f"( {x} {y} )" for x, y in points]
    rows = [" ".join(words[k:k + LINE_POINTS]) for k in range(0, len(words), LINE_POINTS)]
    return [f"  {head} {rows[0]}"] + [f"    {row}" for row in rows[1:]]


def write_def(net, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(def_text(net))
    return path


# tools

def tech_lef(rc):
    return kit_file(f"libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{rc}.tlef", f"kit tech LEF for rc {rc}")


# magic

def magic_styles():
    styles = {}
    for name, entry in CORNERS.items():
        key = (entry["res"], entry["cap"])
        if key not in MAGIC_STYLES:
            raise IpmorError(f"corner {name}: no Magic extraction style for res {key[0]} and cap {key[1]}")
        styles[entry["rc"]] = MAGIC_STYLES[key]
    return styles


def magic_spice_path(workdir, rc):
    return Path(workdir) / f"magic.{rc}.spice"


def draw(net, def_path, workdir, magic):
    """Magic reads the DEF, checks DRC, extracts lumped capacitance per rc corner and saves the layout.

    Every output goes into workdir, which the caller moves into place once the stage has passed.
    """
    kit = pdk_root()
    rcfile = kit / "libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise IpmorError(f"{rcfile}: no Magic startup file in the kit")
    if not DRAW_TCL.is_file():
        raise IpmorError(f"{DRAW_TCL}: Magic script is missing")
    styles = magic_styles()
    workdir = Path(workdir)
    mag_path, gds_path = workdir / f"{net.name}.mag", workdir / f"{net.name}.gds"
    outputs = [gds_path] + [magic_spice_path(workdir, rc) for rc in styles]

    # magic takes only layer and via shapes from the tech LEF, and these are
    # the same in the three kit LEFs, so the nominal one serves every corner
    env = dict(
        os.environ,
        IPMOR_LEF=str(tech_lef("nom")),
        IPMOR_DEF=str(Path(def_path).resolve()),
        IPMOR_CELL=net.name,
        IPMOR_MAG=str(mag_path.resolve()),
        IPMOR_GDS=str(gds_path.resolve()),
        IPMOR_GENERATOR=GENERATOR,
        IPMOR_WORKDIR=str(workdir.resolve()),
        IPMOR_STYLES=" ".join(f"{rc} {{{style}}}" for rc, style in styles.items()),
    )
    log = workdir / "draw.log"
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(DRAW_TCL)]
    code, lines = run_logged(command, log, env, f"draw {net.name}")

    # fail on a DEF or LEF read error, because magic reads past it and would
    # then hold other geometry than OpenROAD
    troubles = [line.strip() for line in lines if re.match(r"(DEF|LEF) read.*\((Error|Warning)\)", line)]
    if troubles:
        raise IpmorError(f"{net.source}: {troubles[0]} (log {log})")
    found = [line.split(" ", 1)[1] for line in lines if line.startswith("ipmor-drc: ")]
    if found:
        raise IpmorError(f"{net.source}: DRC errors: {'; '.join(drc_places(net, found))} (log {log})")
    errors = [line.split(" ", 1)[1] for line in lines if line.startswith("ipmor-error: ")]
    if code != 0 or errors:
        reason = errors[-1] if errors else f"Magic exited with code {code}"
        raise IpmorError(f"{log}: {reason}")

    # outputs
    if not mag_path.is_file() or f"string generator {GENERATOR}" not in mag_path.read_text():
        raise IpmorError(f"{mag_path}: Magic did not save it with its generator property (log {log})")
    for path in outputs:
        if not path.is_file():
            raise IpmorError(f"{path}: Magic did not write it (log {log})")
    for rc in styles:
        check_connectivity(net, workdir / f"magic_{rc}" / f"{net.name}.ext")

    # magic stamps the save time; it is pinned so the committed layout changes only with its geometry
    text = mag_path.read_text()
    mag_path.write_text(re.sub(r"^timestamp \d+$", "timestamp 0", text, count=1, flags=re.M))


def check_tap_grid(net):
    """The taps of a gated mesh must form a square grid, as its stimulus sets take them."""
    taps = sum(port.role == "tap" for port in net.ports)
    if net.kind == "mesh" and net.gated and (taps < 4 or round(taps ** 0.5) ** 2 != taps):
        raise IpmorError(f"{net.source}: mesh taps must form a square grid of at least 2 by 2, not {taps} taps")


def wire_box(wire):
    """The drawn rectangle of a wire in nm, half a width past each end."""
    half = wire.width / 2
    xs, ys = (wire.start[0], wire.end[0]), (wire.start[1], wire.end[1])
    return min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half


def drc_places(net, found, touch=10):
    """Each DRC error of Magic's list with the wires of the net file whose shapes it touches."""
    places = []
    for line in found:
        rule, _, area = line.partition(" | ")
        try:
            left, bottom, right, top = (float(value) * DBU for value in area.split())
        except ValueError:
            raise IpmorError(f"{net.source}: unreadable DRC line from Magic: {line!r}") from None
        named = []
        for number, wire in enumerate(net.wires, 1):
            low_x, low_y, high_x, high_y = wire_box(wire)
            if left <= high_x + touch and right >= low_x - touch and bottom <= high_y + touch and top >= low_y - touch:
                named.append(f"wire {number} ({wire.layer}, {wire.width / DBU:g} um, net {wire.net})")
        where = ", ".join(named) if named else "no wire of the net file"
        places.append(f"{rule} at ({left / DBU:g}, {bottom / DBU:g}) to ({right / DBU:g}, {top / DBU:g}) um, "
                      f"on {where}")
    return places


def check_connectivity(net, path):
    """Magic's extracted nodes against the net definition: one node per net, and no two nets on one node."""
    if not path.is_file():
        raise IpmorError(f"{path}: Magic wrote no extraction")
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for line in path.read_text(errors="replace").splitlines():
        words = re.findall(r'"([^"]*)"', line)
        if line.startswith("node ") and words:
            find(words[0])
        elif line.startswith("equiv ") and len(words) == 2:
            parent[find(words[0])] = find(words[1])

    owner = {piece.name: piece.wires[0].net for piece in net.pieces()}
    nodes = {}
    for pin in net.pins():
        if pin.name not in parent:
            raise IpmorError(f"{net.source}: pin {pin.name} has no label in Magic's extraction {path}")
        nodes.setdefault(owner[pin.piece], {}).setdefault(find(pin.name), []).append(pin.name)
    for name, found in nodes.items():
        if len(found) > 1:
            parts = [pins[0] for pins in found.values()]
            raise IpmorError(f"{net.source}: net {name} falls apart in the layout ({' and '.join(parts[:2])} "
                             f"are on different nodes)")
    seen = {}
    for name, found in nodes.items():
        node = next(iter(found))
        if node in seen:
            raise IpmorError(f"{net.source}: nets {seen[node]} and {name} are shorted in the layout")
        seen[node] = name


def run(args):
    started = time.monotonic()
    net = load_net(args.net)
    check_tap_grid(net)
    magic = tool("magic")
    workdir = net_dir(net.name)
    staging = workdir / "staging"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    def_path = BUILD / "nets" / f"{net.name}.def"
    mag_path = NETS / f"{net.name}.mag"
    gds_path = BUILD / "nets" / f"{net.name}.gds"

    staged = write_def(net, staging / f"{net.name}.def")
    rails = net.rails.count if net.rails else 0
    print(
        f"draw {net.name}: wrote the DEF ({len(net.pieces())} nets, {len(net.pins())} pins, "
        f"{len(net.crossings())} via stacks, {rails} rails)",
        flush=True,
    )
    try:
        draw(net, staged, staging, magic)
    except IpmorError:
        shutil.rmtree(staging, ignore_errors=True)
        raise

    # every output moves into place only after the whole stage has passed
    for rc in magic_styles():
        shutil.rmtree(workdir / f"magic_{rc}", ignore_errors=True)
        (staging / f"magic_{rc}").replace(workdir / f"magic_{rc}")
        magic_spice_path(staging, rc).replace(magic_spice_path(workdir, rc))
    (staging / "draw.log").replace(workdir / "draw.log")
    (staging / f"{net.name}.gds").replace(gds_path)
    (staging / f"{net.name}.mag").replace(mag_path)
    staged.replace(def_path)
    shutil.rmtree(staging, ignore_errors=True)
    print(f"draw {net.name}: wrote {def_path.relative_to(ROOT)}, {mag_path.relative_to(ROOT)} and "
          f"{gds_path.relative_to(ROOT)} in {time.monotonic() - started:.1f} s", flush=True)
    return 0
