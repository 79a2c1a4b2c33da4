import json
import os
import re
import time
from pathlib import Path

from . import IpmorError
from .corners import BUILD, ROOT, corner, net_dir, pdk_root, spef_path, write_whole
from .layout import def_text, load_net, magic_spice_path, path_points, tech_lef
from .processes import run_logged, tool
from .spef import read_spef

EXTRACT_TCL = ROOT / "tcl" / "extract.tcl"

# both are zero to keep every path point as a node and every coupling capacitor.
# by default OpenRCX merges series resistors up to 50 ohm (a 50 um met2 segment
# is 47 ohm with the min rules) and grounds couplings under 0.1 fF
MAX_RES_OHM = 0.0
COUPLING_THRESHOLD_FF = 0.0

CAPACITANCE_LIMIT = 0.15
SPICE_SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}


def rules_file(rc):
    path = pdk_root() / "libs.tech/openlane" / f"rules.openrcx.sky130A.{rc}.calibre"
    if not path.is_file():
        raise IpmorError(f"{path}: no OpenRCX rules for rc {rc}")
    return path


# openrcx

def check_drawn(net, def_path):
    """The DEF that Magic read must be the one the net definition gives now."""
    if not Path(def_path).is_file():
        raise IpmorError(f"{def_path}: no DEF (run ipmor draw {net.name})")
    if Path(def_path).read_text() != def_text(net):
        raise IpmorError(f"{def_path}: does not match {net.source} (run ipmor draw {net.name})")


def openrcx(net, def_path, spef, rc, log, openroad=None):
    if not EXTRACT_TCL.is_file():
        raise IpmorError(f"{EXTRACT_TCL}: OpenROAD script is missing")
    openroad = openroad or tool("openroad")
    env = dict(
        os.environ,
        IPMOR_LEF=str(tech_lef(rc)),
        IPMOR_DEF=str(Path(def_path).resolve()),
        IPMOR_RULES=str(rules_file(rc)),
        IPMOR_SPEF=str(Path(spef).resolve()),
        IPMOR_MAX_RES=f"{MAX_RES_OHM:g}",
        IPMOR_COUPLING_THRESHOLD=f"{COUPLING_THRESHOLD_FF:g}",
        IPMOR_LEF_RES="1" if net.resistance == "tech_lef" else "0",
    )
    Path(spef).unlink(missing_ok=True)
    command = [openroad, "-exit", "-no_init", "-no_splash", str(EXTRACT_TCL)]
    code, lines = run_logged(command, Path(log), env, f"extract {net.name}")

    trouble = [line for line in lines if re.match(r"\s*(\[(WARNING|ERROR|CRITICAL)|Error|ipmor-error)", line)]
    if code != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"OpenROAD exited with code {code}"
        raise IpmorError(f"{log}: {reason}")
    if not Path(spef).is_file():
        raise IpmorError(f"{spef}: OpenROAD did not write it (log {log})")


def check_spef(net, network, path):
    """Every DEF net is present with all of its pins and a node at every path point.

    A piece that carries via stacks has a few more nodes, at most one per layer of each stack.
    """
    pins = net.pins()
    points_at = [point for point, _ in net.crossings()]
    for piece in net.pieces():
        if piece.name not in network.nets:
            raise IpmorError(f"{path}: no *D_NET for net {piece.name}")
        found = network.nets[piece.name]
        expected = {pin.name for pin in pins if pin.piece == piece.name}
        missing = sorted(expected - found["pins"])
        if missing:
            raise IpmorError(f"{path}: net {piece.name} has no *CONN entry for {', '.join(missing)}")
        points = sum(len(path_points(wire, net.ports, net.path_step, points_at)) for wire in piece.wires)
        extra = sum(len(stack.layers) - 1 for _, stack in piece.stacks)
        if not points <= len(found["nodes"]) <= points + extra:
            given = f"DEF path has {points} points" if not extra else \
                f"DEF path and via stacks give {points} to {points + extra} nodes"
            raise IpmorError(f"{path}: net {piece.name} has {len(found['nodes'])} nodes, but its {given}")


def net_totals(net, network):
    """Total capacitance of each signal net in fF over its pieces, without coupling between its own pieces."""
    owner = {piece.name: piece.wires[0].net for piece in net.pieces()}
    totals = {}
    for piece in net.pieces():
        name = owner[piece.name]
        totals[name] = totals.get(name, 0.0) + network.totals[piece.name] * 1e15
    for _, _, first, second, value in network.couplings:
        if first in owner and second in owner and owner[first] == owner[second]:
            totals[owner[first]] -= 2 * value * 1e15
    return totals


# magic lumped capacitance

def read_magic(path, net):
    """Total capacitance of each signal net in fF from Magic's ext2spice netlist, coupling included."""
    path = Path(path)
    if not path.is_file():
        raise IpmorError(f"{path}: no Magic netlist (run ipmor draw {net.name})")
    owner = {}
    for name in net.signal_nets:
        owner[name] = name
    for pin in net.pins():
        owner[pin.name] = next(piece.wires[0].net for piece in net.pieces() if piece.name == pin.piece)
    totals = {}
    pattern = re.compile(r"C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnu]?)F?", re.IGNORECASE)
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*") or line.lower() in (".end", ".ends"):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise IpmorError(f"{path}:{line_number}: unparsed line {line!r}")
        first, second, value, unit = match.groups()
        try:
            femto = float(value) * SPICE_SCALE[unit.lower()]
        except ValueError:
            raise IpmorError(f"{path}:{line_number}: {value!r} is not a number") from None
        ends = {owner.get(first), owner.get(second)} - {None}
        if len(ends) == 1 and owner.get(first) == owner.get(second):
            continue
        for name in ends:
            totals[name] = totals.get(name, 0.0) + femto
    missing = sorted(set(net.signal_nets) - set(totals))
    if missing:
        raise IpmorError(f"{path}: no capacitance on net {', '.join(missing)}")
    return totals


# comparison

def compare(magic, openrcx, limit=CAPACITANCE_LIMIT):
    """Per net Magic against OpenRCX total capacitance, the worst net and the nets past the limit."""
    rows = {}
    for name in sorted(openrcx):
        if name not in magic:
            raise IpmorError(f"net {name} has no Magic capacitance")
        reference = openrcx[name]
        if reference <= 0:
            raise IpmorError(f"net {name} has an OpenRCX total of {reference} fF")
        ratio = abs(magic[name] - reference) / reference
        rows[name] = {
            "magic_ff": round(magic[name], 4),
            "openrcx_ff": round(reference, 4),
            "diff_pct": round(100 * ratio, 4),
            "pass": ratio <= limit,
        }
    if not rows:
        raise IpmorError("no nets to compare")
    worst = max(rows, key=lambda name: abs(magic[name] - openrcx[name]) / openrcx[name])
    return {
        "limit_pct": 100 * limit,
        "nets": rows,
        "worst": {"net": worst, "diff_pct": rows[worst]["diff_pct"]},
        "misses": [name for name, row in rows.items() if not row["pass"]],
    }


def write_comparison(result, path):
    write_whole(path, json.dumps(result, indent=2) + "\n")


def check_capacitance(result, path):
    if result["misses"]:
        listing = ", ".join(f"{name} {result['nets'][name]['diff_pct']:.2f}%" for name in result["misses"])
        raise IpmorError(
            f"{path}: Magic and OpenRCX capacitance differ by more than {result['limit_pct']:g}% on {listing}"
        )


def run(args):
    started = time.monotonic()
    conditions = corner(args.corner)
    rc = conditions["rc"]
    net = load_net(args.net)
    openroad = tool("openroad")
    workdir = net_dir(net.name)
    def_path = BUILD / "nets" / f"{net.name}.def"
    spef = spef_path(net.name, args.corner)
    partial = spef.with_name(spef.name + ".partial")
    log = workdir / f"openrcx.{rc}.log"

    # the SPEF is written beside the old one and moved into place once it is read and checked
    check_drawn(net, def_path)
    try:
        openrcx(net, def_path, partial, rc, log, openroad)
        network = read_spef(partial, supply=net.supply, pins=net.spef_pins())
        check_spef(net, network, spef)
    except IpmorError:
        partial.unlink(missing_ok=True)
        raise
    partial.replace(spef)
    nodes = ", ".join(f"{piece.name} {len(network.nets[piece.name]['nodes'])}" for piece in net.pieces())
    print(f"extract {net.name}: {spef.relative_to(ROOT)} nodes per net: {nodes}", flush=True)
    print(f"extract {net.name}: {network.size} free nodes and {len(network.ports)} ports as the model reads them",
          flush=True)

    # magic against openrcx
    magic = read_magic(magic_spice_path(workdir, rc), net)
    result = compare(magic, net_totals(net, network))
    result.update(net=net.name, corner=args.corner, rc=rc)
    target = workdir / "capacitance.json"
    write_comparison(result, target)
    worst = result["worst"]
    print(
        f"extract {net.name}: Magic against OpenRCX capacitance, worst {worst['net']} "
        f"{worst['diff_pct']:.1f}% (limit {result['limit_pct']:g}%), {target.relative_to(ROOT)}",
        flush=True,
    )
    # a miss is listed in signoff/pending by net and judged by the tests, so the flow goes on to the study
    for name in result["misses"]:
        print(f"extract {net.name}: MISS {name} Magic {result['nets'][name]['magic_ff']:.1f} fF against OpenRCX "
              f"{result['nets'][name]['openrcx_ff']:.1f} fF ({result['nets'][name]['diff_pct']:.1f}%)", flush=True)
    print(f"extract {net.name}: done in {time.monotonic() - started:.1f} s", flush=True)
    return 0
