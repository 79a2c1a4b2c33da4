import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import IpmorError

TIME_UNITS = {"S": 1.0, "MS": 1e-3, "US": 1e-6, "NS": 1e-9, "PS": 1e-12, "FS": 1e-15}
CAP_UNITS = {"F": 1.0, "MF": 1e-3, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}
RES_UNITS = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}
IND_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6, "NH": 1e-9, "PH": 1e-12}

# *D_NET totals carry six significant digits
TOTAL_TOLERANCE = 1e-4

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass
class Port:
    name: str
    net: str
    role: str


@dataclass
class Network:
    name: str
    nodes: list = field(default_factory=list)
    index: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    ground_caps: list = field(default_factory=list)
    coupling_caps: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    totals: dict = field(default_factory=dict)
    supply: tuple = ()
    grounded_resistors: list = field(default_factory=list)
    summed: dict = field(default_factory=dict)
    couplings: list = field(default_factory=list)

    def node(self, name):
        if name not in self.index:
            self.index[name] = len(self.nodes)
            self.nodes.append(name)
        return self.index[name]

    @property
    def size(self):
        return len(self.nodes)

    def port_names(self):
        return [port.name for port in self.ports]

    def drivers(self):
        return [port for port in self.ports if port.role == "driver"]

    def receivers(self):
        return [port for port in self.ports if port.role == "receiver"]


def _number(text, where):
    if not NUMBER.match(text):
        raise IpmorError(f"{where}: {text!r} is not a number")
    return float(text)


def _unit(table, words, where):
    if len(words) != 3:
        raise IpmorError(f"{where}: unit line needs a scale and a unit")
    unit = words[2].upper()
    if unit not in table:
        raise IpmorError(f"{where}: unknown unit {words[2]!r}")
    return _number(words[1], where) * table[unit]


def _tokens(path):
    """Lines of a SPEF with comments removed, as (line number, words)."""
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("//", 1)[0].strip()
        if line:
            yield number, line.split()


def read_spef(path, supply=("VGND", "VPWR"), pins=None):
    """A Network from a SPEF.

    Nodes of supply nets are the reference. pins maps every *CONN pin to its role and
    network node, as the net definition gives them: a pad is tied to the reference, and
    the two pins of a mesh junction become one node. Without pins, I is a driver and O
    a receiver.
    """
    path = Path(path)
    if not path.is_file():
        raise IpmorError(f"{path}: no such SPEF")
    network = Network(name=path.stem, supply=tuple(supply))
    names = {}
    units = {}
    section = None
    net = None
    delimiter = ":"
    grounds = []
    resistors = []
    couplings = {}
    owner = {}
    pads = set()
    joins = {}

    def resolve(token, where):
        if token.startswith("*"):
            key, _, rest = token.partition(delimiter)
            if key not in names:
                raise IpmorError(f"{where}: {key} is not in the name map")
            return names[key] + (delimiter + rest if rest else "")
        return token

    def net_of(node):
        return owner.get(node, node.split(delimiter, 1)[0])

    try:
        lines = list(_tokens(path))
    except UnicodeDecodeError as error:
        raise IpmorError(f"{path}: not a text SPEF ({error.reason} at byte {error.start})") from None

    for number, words in lines:
        where = f"{path}:{number}"
        head = words[0]
        if head in ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
                    "*BUS_DELIMITER", "*DIVIDER"):
            continue
        if head == "*DELIMITER":
            delimiter = words[1]
            continue
        if head == "*T_UNIT":
            units["time"] = _unit(TIME_UNITS, words, where)
            continue
        if head == "*C_UNIT":
            units["cap"] = _unit(CAP_UNITS, words, where)
            continue
        if head == "*R_UNIT":
            units["res"] = _unit(RES_UNITS, words, where)
            continue
        if head == "*L_UNIT":
            units["ind"] = _unit(IND_UNITS, words, where)
            continue
        if head in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            if head in ("*CONN", "*CAP", "*RES") and net is None:
                raise IpmorError(f"{where}: {head} outside a *D_NET")
            section = head
            continue
        if head == "*D_NET":
            if len(words) != 3:
                raise IpmorError(f"{where}: *D_NET needs a net and a total capacitance")
            if "cap" not in units or "res" not in units:
                raise IpmorError(f"{where}: *D_NET before *C_UNIT and *R_UNIT")
            net = resolve(words[1], where)
            if net in network.nets:
                raise IpmorError(f"{where}: net {net} is listed twice")
            network.nets[net] = {"ground": 0.0, "ports": [], "pins": set(), "nodes": set()}
            network.totals[net] = _number(words[2], where) * units["cap"]
            section = None
            continue
        if head == "*END":
            if net is None:
                raise IpmorError(f"{where}: *END outside a *D_NET")
            net = None
            section = None
            continue

        if section == "*NAME_MAP" and len(words) == 2 and head.startswith("*"):
            names[head] = words[1]
            continue
        if section == "*PORTS" and len(words) >= 2:
            continue
        if section == "*CONN" and head in ("*P", "*I", "*N"):
            if head == "*N":
                continue
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise IpmorError(f"{where}: connection needs a name and a direction I, O or B")
            if head == "*I":
                raise IpmorError(f"{where}: instance pin {resolve(words[1], where)} on a bare net; "
                                 "ports must be top-level pins")
            name = resolve(words[1], where)
            if name in owner:
                raise IpmorError(f"{where}: pin {name} is listed twice")
            owner[name] = net
            network.nets[net]["pins"].add(name)
            if pins is None:
                role = {"I": "driver", "O": "receiver"}.get(words[2])
                if role is None:
                    raise IpmorError(f"{where}: port {name} is bidirectional, which has no role")
            elif name not in pins:
                raise IpmorError(f"{where}: pin {name} is not in the net definition")
            else:
                role, node = pins[name]
                if role == "pad":
                    pads.add(name)
                    continue
                if role == "join":
                    joins[name] = node
                    continue
            network.nets[net]["ports"].append(Port(name, net, role))
            continue
        if section == "*CAP" and len(words) in (3, 4):
            first = resolve(words[1], where)
            value = _number(words[-1], where) * units["cap"]
            if not math.isfinite(value):
                raise IpmorError(f"{where}: capacitance {words[-1]} is not finite")
            if value < 0:
                raise IpmorError(f"{where}: negative capacitance {words[-1]}")
            if len(words) == 3:
                network.nets[net]["nodes"].add(first)
                grounds.append((first, value, net))
                continue
            second = resolve(words[2], where)
            network.nets[net]["nodes"].update(node for node in (first, second)
                                              if net_of(node) == net or node in network.nets[net]["pins"])
            # a coupling capacitor may be listed under both of its nets: it is one element
            pair = tuple(sorted((first, second)))
            couplings.setdefault(pair, {}).setdefault(net, 0.0)
            couplings[pair][net] += value
            continue
        if section == "*RES" and len(words) == 4:
            first = resolve(words[1], where)
            second = resolve(words[2], where)
            value = _number(words[3], where) * units["res"]
            if not math.isfinite(value):
                raise IpmorError(f"{where}: resistance {words[3]} is not finite")
            if value <= 0:
                raise IpmorError(f"{where}: resistance {words[3]} is not positive")
            for node in (first, second):
                if net_of(node) != net and node not in network.nets[net]["pins"]:
                    raise IpmorError(f"{where}: resistor {first} {second} leaves net {net}")
            network.nets[net]["nodes"].update((first, second))
            resistors.append((first, second, value))
            continue
        raise IpmorError(f"{where}: unparsed line: {' '.join(words)}")

    if net is not None:
        raise IpmorError(f"{path}: *D_NET {net} has no *END")
    if not network.nets:
        raise IpmorError(f"{path}: no *D_NET")
    if pins is not None:
        missing = sorted(set(pins) - set(owner))
        if missing:
            raise IpmorError(f"{path}: pin {', '.join(missing)} of the net definition is not in any *CONN")

    # nodes as the network holds them: supply and pads are the reference, junction pins one node
    def node_of(name):
        if net_of(name) in network.supply or name in pads:
            return None
        return joins.get(name, name)

    summed = {name: 0.0 for name in network.nets}
    for node, value, listed in grounds:
        summed[listed] += value
        if node_of(node) is not None:
            network.ground_caps.append((node_of(node), value))
    for pair, listed in couplings.items():
        values = list(listed.values())
        if len(values) == 2 and abs(values[0] - values[1]) > 1e-3 * max(values):
            raise IpmorError(f"{path}: coupling {pair[0]} {pair[1]} is listed with two values "
                             f"{values[0]:.4g} F and {values[1]:.4g} F")
        value = values[0]
        for end in pair:
            if net_of(end) in summed:
                summed[net_of(end)] += value
        network.couplings.append((pair[0], pair[1], net_of(pair[0]), net_of(pair[1]), value))
        first, second = (node_of(end) for end in pair)
        if first is None and second is None:
            continue
        if first is None or second is None:
            network.ground_caps.append((first or second, value))
        elif first != second:
            network.coupling_caps.append((first, second, value))
    bare = sorted(pads - {end for first, second, _ in resistors for end in (first, second)})
    if bare:
        raise IpmorError(f"{path}: pad {bare[0]} has no resistor into its net")
    for first, second, value in resistors:
        ends = [node_of(first), node_of(second)]
        if ends[0] is None and ends[1] is None:
            continue
        if ends[0] is None or ends[1] is None:
            network.grounded_resistors.append((ends[0] or ends[1], value))
        elif ends[0] != ends[1]:
            network.resistors.append((ends[0], ends[1], value))
    network.summed = summed

    _assemble(network, path, kind="bus" if pins is None else _kind(pins))
    for name, total in network.totals.items():
        if name in network.supply:
            continue
        if abs(summed[name] - total) > TOTAL_TOLERANCE * max(total, summed[name]):
            raise IpmorError(f"{path}: net {name} sums to {summed[name] * 1e15:.4f} fF against its *D_NET total "
                             f"{total * 1e15:.4f} fF")
    return network


def _kind(pins):
    roles = {role for role, _ in pins.values()}
    return "mesh" if roles & {"tap", "pad"} else "bus"


def _assemble(network, path, kind="bus"):
    signal = [net for net in network.nets if net not in network.supply]
    for net in signal:
        ports = network.nets[net]["ports"]
        if kind == "bus":
            if not any(port.role == "driver" for port in ports):
                raise IpmorError(f"{path}: net {net} has no driver port")
            if not any(port.role == "receiver" for port in ports):
                raise IpmorError(f"{path}: net {net} has no receiver port")
        network.ports.extend(ports)
    if kind == "mesh":
        if not network.ports:
            raise IpmorError(f"{path}: the mesh has no tap")
        if not network.grounded_resistors:
            raise IpmorError(f"{path}: the mesh has no pad tied to the reference")
    network.ports.sort(key=lambda port: port.name)

    for port in network.ports:
        network.node(port.name)
    for first, second, _ in network.resistors:
        network.node(first)
        network.node(second)
    for node, _ in network.grounded_resistors:
        network.node(node)
    for node, _ in network.ground_caps:
        network.node(node)
    for first, second, _ in network.coupling_caps:
        network.node(first)
        network.node(second)

    touched = {name: False for name in network.nodes}
    for first, second, _ in network.resistors:
        touched[first] = touched[second] = True
    for node, _ in network.grounded_resistors:
        touched[node] = True
    loose = [name for name, seen in touched.items() if not seen]
    if loose:
        raise IpmorError(f"{path}: node {loose[0]} has no resistor to the rest of its net")
    if kind == "mesh":
        _reach_reference(network, path)
    else:
        _connected(network, path)


def _parts(network):
    """The piece of resistors that each node belongs to, as a find function."""
    parent = {name: name for name in network.nodes}

    def find(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for first, second, _ in network.resistors:
        parent[find(first)] = find(second)
    return find


def _connected(network, path):
    """Every net of a bus is one piece of resistors, so that no wire floats in parts."""
    find = _parts(network)
    for net, facts in network.nets.items():
        if net in network.supply:
            continue
        parts = {}
        for node in sorted(facts["nodes"]):
            if node in network.index:
                parts.setdefault(find(node), node)
        if len(parts) > 1:
            named = sorted(parts.values())
            raise IpmorError(f"{path}: net {net} is not connected: {named[0]} and {named[1]} are in different parts")


def _reach_reference(network, path):
    """Every node of a mesh reaches a pad through resistors, or G is singular."""
    find = _parts(network)
    tied = {find(node) for node, _ in network.grounded_resistors}
    cut = [name for name in network.nodes if find(name) not in tied]
    if cut:
        raise IpmorError(f"{path}: node {cut[0]} and {len(cut) - 1} more have no resistive path to a pad")


def net_capacitance(network):
    """Capacitance of each net summed from its *CAP lines, a coupling listed under two nets counted once per net."""
    return dict(network.summed)
