from pathlib import Path

from . import IpmorError, layout
from .corners import BUILD, corner_file, spef_path
from .header import cell_netlist, pin_roles, write_header
from .network import assemble
from .playback import Environment, Session, Tap, Wire
from .realise import subcircuit
from .reference import netlist
from .spef import read_spef
from .stimuli import bus_quick, bus_sets, driver_arc, mesh_quick, mesh_sets, timed


def load_definition(net):
    return layout.load_net(net)


def bus_wires(definition):
    """Wires of a bus in net order, each with its driver port and receiver ports."""
    wires = []
    for net in definition.signal_nets:
        ports = [port for port in definition.ports if port.net == net]
        drivers = [port.name for port in ports if port.role == "driver"]
        receivers = tuple(sorted(port.name for port in ports if port.role == "receiver"))
        if len(drivers) != 1:
            raise IpmorError(f"{definition.source}: net {net} needs one driver, has {', '.join(drivers)}")
        wires.append(Wire(net, drivers[0], receivers))
    return wires


def mesh_taps(definition):
    """Taps of a mesh in the order of its net definition."""
    taps = [Tap(port.name) for port in definition.ports if port.role == "tap"]
    if not taps:
        raise IpmorError(f"{definition.source}: the mesh has no tap")
    return taps


def ports_of(definition):
    """Driven ports of a net: bus wires or mesh taps."""
    return mesh_taps(definition) if definition.kind == "mesh" else bus_wires(definition)


def driver_loads(definition, data):
    """The capacitance that the driver of each wire or tap sees, and on a bus the coupling between each pair
    of wires, in farads."""
    if definition.kind == "mesh":
        return [definition.tap_load] * len(mesh_taps(definition)), None
    wires = bus_wires(definition)
    receiver_cell, receiver_pin = receiver_of(definition)
    try:
        pin = data["receivers"][receiver_cell][receiver_pin]
    except KeyError:
        raise IpmorError(f"corner {data['corner']} has no capacitance of {receiver_cell} "
                         f"pin {receiver_pin}") from None
    # the driver sees the whole wire, its coupling included, and every receiver on it
    network = read_spef(spef_path(definition.name, data["corner"]), supply=definition.supply,
                        pins=definition.spef_pins())
    receiver = max(pin["rise_capacitance"], pin["fall_capacitance"])
    loads = [network.totals[wire.net] + len(wire.receivers) * receiver for wire in wires]
    place = {wire.net: k for k, wire in enumerate(wires)}
    coupling = [[0.0] * len(wires) for _ in wires]
    for *_, first, second, value in network.couplings:
        if first in place and second in place and first != second:
            coupling[place[first]][place[second]] += value
            coupling[place[second]][place[first]] += value
    return loads, coupling


def stimulus_sets(definition, data, cell):
    """Selection, check and quick stimuli of a net, each with the window that its edges need behind cell."""
    slews = input_slews(data, cell)
    count = len(ports_of(definition))
    sets = mesh_sets(count, slews) if definition.kind == "mesh" else bus_sets(count, slews)
    loads, coupling = driver_loads(definition, data)
    arc = driver_arc(data, cell)
    sets = {name: timed(stimuli, cell, arc, loads, coupling) for name, stimuli in sets.items()}
    sets["quick"] = mesh_quick(sets["check"]) if definition.kind == "mesh" else bus_quick(sets["check"])
    return sets


def net_environment(data, cell, definition, step, header=None, cells=None, steps=None):
    """The environment of a net: receiver pins on a bus, the tap load on a mesh."""
    if definition.kind == "mesh":
        load = definition.tap_load
        env = environment(data, cell, None, step, header, cells, {"rise": load, "fall": load}, steps)
    else:
        env = environment(data, cell, receiver_of(definition), step, header, cells, steps=steps)
    return env


def environment(data, cell, receiver, step, header=None, cells=None, loads=None, steps=None):
    """Models, cells, thresholds and steps of a corner; signoff's header and cells where it gives them.

    steps, where given, replaces the corner's steps per input slew, as the step test does with () to play
    every stimulus at step."""
    if cell not in data["arcs"]:
        raise IpmorError(f"{corner_file(data['corner'])}: no arcs of cell {cell} (drivers: {', '.join(data['arcs'])})")
    folder = BUILD / "decks" / data["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    for given, what in ((header, "corner header (SIGNOFF_HEADER)"), (cells, "cell netlist (SIGNOFF_NETLIST)")):
        if given is not None and not Path(given).is_file():
            raise IpmorError(f"{given}: no {what}")
    if header is None:
        header = folder / "header.spice"
        write_header(data["corner"], header)
    # one file a cell, so that environments of several cells in one process never share it
    if cells is None:
        cells = folder / f"cells-{cell}.spice"
        cell_netlist([cell], cells)
    if loads is None:
        receiver_cell, receiver_pin = receiver
        try:
            pin = data["receivers"][receiver_cell][receiver_pin]
        except KeyError:
            raise IpmorError(f"corner {data['corner']} has no capacitance of {receiver_cell} pin {receiver_pin}") from None
        loads = {"rise": pin["rise_capacitance"], "fall": pin["fall_capacitance"]}
    sense = driver_arc(data, cell)["timing_sense"]
    if sense not in ("positive_unate", "negative_unate"):
        raise IpmorError(f"{cell}: timing sense {sense} of its switching input is not a unate sense")
    if steps is None:
        steps = recorded_steps(data)
    return Environment(header=Path(header), cells=Path(cells), cell=cell, vdd=data["vdd"], step=step, steps=steps,
                       thresholds=thresholds(data), receiver_caps=loads, sense=sense,
                       driver_pins=driver_pins(data, cell, Path(cells)))


def cell_state(data, cell):
    """Switching input, output and side-input levels of a driver cell, as the corner file records them."""
    states = data.get("states")
    if states is None:
        raise IpmorError(f"{corner_file(data['corner'])}: no cell states; run ipmor corner {data['corner']}")
    if cell not in states:
        raise IpmorError(f"{corner_file(data['corner'])}: no state of cell {cell} (cells: {', '.join(sorted(states))})")
    return states[cell]


def driver_pins(data, cell, cells):
    """What each pin of the cell's .subckt connects to: input, output, ground or supply."""
    facts = data["cells"].get(cell)
    if facts is None:
        raise IpmorError(f"{corner_file(data['corner'])}: no function of cell {cell}")
    state = cell_state(data, cell)
    side = state["side"]
    switching, others = facts["inputs"][0], facts["inputs"][1:]
    if state["input"] != switching or set(side) != set(others):
        raise IpmorError(f"{corner_file(data['corner'])}: the state of {cell} switches {state['input']} with side "
                         f"inputs {', '.join(sorted(side)) or 'none'}, not {switching} with {', '.join(others) or 'none'}")
    return pin_roles(cells, cell, switching, facts["output"], side)


def recorded_step(data, net):
    """The corner's maximum time step, which must have been chosen with this net among its nets."""
    path = corner_file(data["corner"])
    if "max_step_s" not in data or "step_nets" not in data:
        raise IpmorError(f"{path}: no max_step_s and step_nets; run ipmor corner {data['corner']}")
    if net not in data["step_nets"]:
        raise IpmorError(f"{path}: the time step was chosen on {', '.join(data['step_nets'])}, not on {net}; "
                         f"run ipmor corner {data['corner']} with --net {net} beside them")
    return data["max_step_s"]


def recorded_steps(data):
    """The corner's maximum step per input slew, as (slew, step) pairs from the fastest slew."""
    if "steps" not in data:
        raise IpmorError(f"{corner_file(data['corner'])}: no steps per input slew; run ipmor corner {data['corner']}")
    pairs = tuple((float(slew), float(step)) for slew, step in data["steps"])
    if not pairs or any(step <= 0 for _, step in pairs) or list(pairs) != sorted(pairs):
        raise IpmorError(f"{corner_file(data['corner'])}: steps {data['steps']} are not positive steps in "
                         f"order of slew")
    return pairs


def receiver_of(definition):
    if definition.receiver is None:
        raise IpmorError(f"{definition.source}: names no receiver cell and pin")
    return definition.receiver


def thresholds(data):
    found = dict(data["thresholds"])
    found["slew_derate"] = data["slew_derate"]
    return found


def input_slews(data, cell):
    return driver_arc(data, cell)["cell_rise"]["index_1"]


def load_net(net, corner_name):
    definition = load_definition(net)
    spef = spef_path(net, corner_name)
    network = read_spef(spef, supply=definition.supply, pins=definition.spef_pins())
    return spef, network, assemble(network)


def model_sessions(name, models, ports, wires, stimuli, env, ideal=False, kind="bus"):
    sessions = []
    for label, model in models:
        text, counts = subcircuit(model, "model")
        session = Session(f"{name}-{label}", text, "model", list(ports), wires, stimuli, env, ideal=ideal, kind=kind)
        session.counts = counts
        sessions.append(session)
    return sessions


def reference_session(name, definition, spef, wires, stimuli, env, ideal=False):
    text, pins = netlist(spef, supply=definition.supply, pins=definition.spef_pins())
    session = Session(f"{name}-reference", text, "reference", pins, wires, stimuli, env, ideal=ideal,
                      kind=definition.kind)
    session.counts = {"resistors": sum(line.startswith("R") for line in text.splitlines()),
                      "capacitors": sum(line.startswith("C") for line in text.splitlines())}
    return session
