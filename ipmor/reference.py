import math
import re
import sys
from pathlib import Path

from . import IpmorError
from .corners import corner, spef_path
from .layout import load_net

SUFFIX = {
    "C": {"F": "", "MF": "m", "UF": "u", "NF": "n", "PF": "p", "FF": "f"},
    "R": {"OHM": "", "KOHM": "k", "MOHM": "meg"},
}
VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SUPPLY = ("VGND", "VPWR")


def spice_name(node):
    return re.sub(r"[^A-Za-z0-9_]", "_", node)


# the reference shares no code with the model path (spef.py, network.py), so that a fault in
# either one shows as a disagreement between the reference and the model
def netlist(spef, subcircuit="reference", supply=SUPPLY, pins=None):
    """SPICE subcircuit text of a SPEF, one element per *RES or *CAP line.

    pins maps every *CONN pin to its role and node as the net definition gives them: pads
    are written as the reference terminal and the pins of a mesh junction as one node.
    Without pins, I is a driver and O a receiver.
    """
    spef = Path(spef)
    if not spef.is_file():
        raise IpmorError(f"{spef}: no such SPEF")
    tied = {name for name, (role, _) in (pins or {}).items() if role == "pad"}
    joined = {name: node for name, (role, node) in (pins or {}).items() if role == "join"}
    listed = set()
    touched = set()
    mapped = {}
    scale = {}
    delimiter = ":"
    state = ""
    net = None
    ports = {}
    elements = []
    written = set()
    names = {}

    def name(token, where):
        head, mark, tail = token.partition(delimiter)
        if head.startswith("*"):
            if head not in mapped:
                raise IpmorError(f"{where}: {head} is not in the name map")
            head = mapped[head]
        return head + mark + tail

    def node(text, where):
        if text.partition(delimiter)[0] in supply or text in tied:
            return "ref"
        text = joined.get(text, text)
        spice = spice_name(text)
        if names.setdefault(spice, text) != text:
            raise IpmorError(f"{where}: nodes {names[spice]} and {text} share the SPICE name {spice}")
        return spice

    def number(text, where):
        if not VALUE.match(text):
            raise IpmorError(f"{where}: {text!r} is not a number")
        if not math.isfinite(float(text)):
            raise IpmorError(f"{where}: {text!r} is not finite")
        return text

    try:
        lines = spef.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise IpmorError(f"{spef}: not a text SPEF ({error.reason} at byte {error.start})") from None
    for count, raw in enumerate(lines, 1):
        where = f"{spef}:{count}"
        text = raw.split("//", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        key = words[0]

        if key in ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
                   "*DIVIDER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT"):
            if key == "*T_UNIT" and (len(words) != 3 or words[2].upper() not in
                                     ("S", "MS", "US", "NS", "PS", "FS")):
                raise IpmorError(f"{where}: unknown time unit in {text!r}")
            continue
        if key == "*DELIMITER":
            delimiter = words[1]
            continue
        if key in ("*C_UNIT", "*R_UNIT"):
            kind = key[1]
            if len(words) != 3 or words[2].upper() not in SUFFIX[kind]:
                raise IpmorError(f"{where}: unknown unit in {text!r}")
            if float(number(words[1], where)) != 1.0:
                raise IpmorError(f"{where}: unit scale {words[1]} is not 1")
            scale[kind] = SUFFIX[kind][words[2].upper()]
            continue
        if key in ("*NAME_MAP", "*PORTS"):
            state = key
            continue
        if key == "*D_NET":
            if len(words) != 3:
                raise IpmorError(f"{where}: *D_NET needs a net and a total capacitance")
            if set(scale) != {"C", "R"}:
                raise IpmorError(f"{where}: *D_NET before *C_UNIT and *R_UNIT")
            net = name(words[1], where)
            number(words[2], where)
            ports[net] = ports.get(net, [])
            state = "net"
            continue
        if key in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise IpmorError(f"{where}: {key} outside a *D_NET")
            state = key
            continue
        if key == "*END":
            if net is None:
                raise IpmorError(f"{where}: *END outside a *D_NET")
            net = None
            state = ""
            continue

        if state == "*NAME_MAP" and len(words) == 2:
            mapped[key] = words[1]
            continue
        if state == "*PORTS":
            continue
        if state == "*CONN" and key == "*N":
            continue
        if state == "*CONN" and key in ("*P", "*I") and len(words) >= 3:
            if key == "*I":
                raise IpmorError(f"{where}: instance pin on a bare net")
            pin = name(words[1], where)
            if pin in listed:
                raise IpmorError(f"{where}: pin {pin} is listed twice")
            listed.add(pin)
            if pins is not None:
                if pin not in pins:
                    raise IpmorError(f"{where}: pin {pin} is not in the net definition")
                ports[net].append((pin, pins[pin][0]))
                continue
            direction = words[2]
            if direction not in ("I", "O"):
                raise IpmorError(f"{where}: port direction {direction!r} has no role")
            ports[net].append((pin, "driver" if direction == "I" else "receiver"))
            continue
        if state == "*CAP" and len(words) == 3:
            value = number(words[2], where)
            if float(value) < 0:
                raise IpmorError(f"{where}: negative capacitance {value}")
            first = node(name(words[1], where), where)
            if first != "ref":
                elements.append(f"C{len(elements)} {first} ref {value}{scale['C']}")
            continue
        if state == "*CAP" and len(words) == 4:
            value = number(words[3], where)
            if float(value) < 0:
                raise IpmorError(f"{where}: negative capacitance {value}")
            first = node(name(words[1], where), where)
            second = node(name(words[2], where), where)
            if first == second:
                continue
            # a coupling capacitor listed under both nets is written once
            pair = frozenset((first, second))
            if first != "ref" and second != "ref":
                if pair in written:
                    continue
                written.add(pair)
            elements.append(f"C{len(elements)} {first} {second} {value}{scale['C']}")
            continue
        if state == "*RES" and len(words) == 4:
            value = number(words[3], where)
            if float(value) <= 0:
                raise IpmorError(f"{where}: resistance {value} is not positive")
            touched.update((name(words[1], where), name(words[2], where)))
            first = node(name(words[1], where), where)
            second = node(name(words[2], where), where)
            if first == second:
                continue
            elements.append(f"R{len(elements)} {first} {second} {value}{scale['R']}")
            continue
        raise IpmorError(f"{where}: unparsed line: {text}")

    if net is not None:
        raise IpmorError(f"{spef}: *D_NET {net} has no *END")
    signal = {key: value for key, value in ports.items() if key not in supply}
    if not signal:
        raise IpmorError(f"{spef}: no signal *D_NET")
    if pins is not None and set(pins) - listed:
        raise IpmorError(f"{spef}: pin {', '.join(sorted(set(pins) - listed))} of the net definition is in no *CONN")
    bare = sorted(tied - touched)
    if bare:
        raise IpmorError(f"{spef}: pad {bare[0]} has no resistor into its net")
    roles = {role for entries in signal.values() for _, role in entries}
    if roles & {"tap", "pad"}:
        if "tap" not in roles:
            raise IpmorError(f"{spef}: the mesh has no tap")
        if "pad" not in roles:
            raise IpmorError(f"{spef}: the mesh has no pad")
    else:
        for key, entries in signal.items():
            found = {role for _, role in entries}
            if "driver" not in found:
                raise IpmorError(f"{spef}: net {key} has no driver port")
            if "receiver" not in found:
                raise IpmorError(f"{spef}: net {key} has no receiver port")

    outer = ("driver", "receiver", "tap")
    pins = sorted(spice_name(pin) for entries in signal.values() for pin, role in entries if role in outer)
    text = [f"* reference netlist of {spef.name}, written by ipmor reference",
            f".subckt {subcircuit} {' '.join(pins)} ref"]
    text += elements
    text.append(f".ends {subcircuit}")
    return "\n".join(text) + "\n", pins


def reference_path(net, corner_name):
    return spef_path(net, corner_name).with_suffix(".spice")


def run(args):
    corner(args.corner)
    definition = load_net(args.net)
    source = spef_path(args.net, args.corner)
    target = reference_path(args.net, args.corner)
    text, pins = netlist(source, supply=definition.supply, pins=definition.spef_pins())
    target.write_text(text)
    print(f"reference {args.net} {args.corner}: {target} ({len(pins)} ports)", file=sys.stderr)
