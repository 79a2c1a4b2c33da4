import itertools
import json
import math
import os
import re
from decimal import Decimal
from pathlib import Path

from liberty.parser import LibertyParser
from liberty.types import EscapedString

from . import IpmorError
from .corners import corner, corner_file, liberty_path, write_whole

DRIVERS = (
    "sky130_fd_sc_hd__buf_8",
    "sky130_fd_sc_hd__clkinv_4",
    "sky130_fd_sc_hd__nand3_1",
    "sky130_fd_sc_hd__a21oi_2",
    "sky130_fd_sc_hd__mux2i_1",
    "sky130_fd_sc_hd__o21ai_4",
)
RECEIVERS = (("sky130_fd_sc_hd__dfxtp_1", "D"),)


def short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def drivers_from(first):
    """The driver cells with first at the head and the others in their order."""
    return [first] + [cell for cell in DRIVERS if cell != first]

THRESHOLDS = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}
SENSES = ("positive_unate", "negative_unate")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
KEYS = ("corner", "liberty", "vdd", "temp", "time_unit_s", "cap_unit_f", "thresholds", "slew_derate",
        "receivers", "arcs", "cells", "states")

# nom_voltage and nom_temperature are written with ten digits
VDD_TOLERANCE = 1e-6
TEMP_TOLERANCE = 1e-6

TIME_SCALE = {"s": "1", "ms": "1e-3", "us": "1e-6", "ns": "1e-9", "ps": "1e-12", "fs": "1e-15"}
CAP_SCALE = {"f": "1", "mf": "1e-3", "uf": "1e-6", "nf": "1e-9", "pf": "1e-12", "ff": "1e-15"}


def kit_text(path):
    """A kit path written through $PDK_ROOT, any other path as it is."""
    root = os.environ.get("PDK_ROOT")
    path = Path(path)
    if root:
        try:
            return "$PDK_ROOT/" + path.relative_to(Path(root)).as_posix()
        except ValueError:
            pass
    return str(path)


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


# scale in decimal, so that 0.0316228 ns is written as 3.16228e-11 and not 3.1622800000000004e-11
def scaled(value, scale):
    return float(Decimal(repr(value)) * scale)


class Library:
    def __init__(self, path, cells):
        self.path = Path(path)
        self.shown = kit_text(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise IpmorError(f"{self.shown}: cannot read the Liberty file ({error.strerror})") from None

        # only the named cells are built, which saves about a third of the memory of a whole read
        wanted = set(cells)
        parser = LibertyParser()
        parser.set_cell_name_filter(lambda name: plain(name) in wanted)
        try:
            self.top = parser.parse_liberty(text)
        except Exception as error:
            where = f"line {error.line_num + 1}: " if hasattr(error, "line_num") else ""
            reason = getattr(error, "e", error)
            raise IpmorError(f"{self.shown}: {where}not a readable Liberty file ({reason!r})") from None
        if self.top.group_name != "library":
            raise IpmorError(f"{self.shown}: the top group is {self.top.group_name}, not library")

    def fail(self, reason):
        raise IpmorError(f"{self.shown}: {reason}")

    def attribute(self, group, key, where):
        values = group.get_attributes(key)
        if not values:
            self.fail(f"{where} has no {key}")
        if len(values) > 1:
            self.fail(f"{where} has {key} {len(values)} times")
        return values[0]

    def number(self, group, key, where):
        value = self.attribute(group, key, where)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"{key} of {where} is {value}, not a number")
        return float(value)

    def word(self, group, key, where):
        value = plain(self.attribute(group, key, where))
        if not isinstance(value, str) or not value:
            self.fail(f"{key} of {where} is {value}, not a name")
        return value

    def child(self, group, kind, name, where):
        found = [child for child in group.groups if child.group_name == kind and child.args and plain(child.args[0]) == name]
        if not found:
            self.fail(f"{where} has no {kind} {name}")
        if len(found) > 1:
            self.fail(f"{where} has {kind} {name} {len(found)} times")
        return found[0]

    def cell(self, name):
        return self.child(self.top, "cell", name, "the library")

    def unit(self, text, scales, key):
        match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*", text)
        if not match or match[2].lower() not in scales:
            self.fail(f"{key} is {text!r}, which is not a known unit")
        return Decimal(match[1]) * Decimal(scales[match[2].lower()])

    def row(self, text, where):
        try:
            numbers = [float(entry) for entry in text.replace("\\", " ").split(",")]
        except ValueError:
            numbers = []
        if not numbers or not all(math.isfinite(number) for number in numbers):
            self.fail(f"{where} holds {text.strip()!r}, which is not a list of numbers")
        return numbers

    def table(self, arc, kind, where, time_scale, cap_scale):
        found = arc.get_groups(kind)
        if not found:
            self.fail(f"{where} has no {kind} table")
        if len(found) > 1:
            self.fail(f"{where} has {len(found)} {kind} tables")
        table = found[0]
        where = f"{kind} of {where}"

        if not table.args:
            self.fail(f"{where} names no table template")
        template = self.child(self.top, "lu_table_template", plain(table.args[0]), "the library")
        variables = tuple(self.word(template, f"variable_{index}", f"template {plain(table.args[0])}") for index in (1, 2))
        if variables != TABLE_VARIABLES:
            self.fail(f"template {plain(table.args[0])} of {where} has variables {', '.join(variables)}, "
                      f"not {', '.join(TABLE_VARIABLES)}")

        axes = []
        for key in ("index_1", "index_2"):
            strings = self.attribute(table, key, where)
            if len(strings) != 1:
                self.fail(f"{key} of {where} is not one quoted list")
            axis = self.row(plain(strings[0]), f"{key} of {where}")
            if axis[0] < 0 or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                self.fail(f"{key} of {where} is not increasing, or starts below zero")
            axes.append(axis)
        rows = [self.row(plain(text), f"values of {where}") for text in self.attribute(table, "values", where)]
        if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
            self.fail(f"values of {where} are not {len(axes[0])} rows of {len(axes[1])}")

        return {
            "index_1": [scaled(value, time_scale) for value in axes[0]],
            "index_2": [scaled(value, cap_scale) for value in axes[1]],
            "values": [[scaled(value, time_scale) for value in row] for row in rows],
        }


def read_library(path, corner_name, cells=("sky130_fd_sc_hd__buf_8",), receivers=(("sky130_fd_sc_hd__dfxtp_1", "D"),)):
    """Corner facts from one Liberty file.

    Thresholds are fractions of the supply swing (0.5 for 50%). Pin capacitances are in farads,
    table indices in seconds (index_1, input transition) and farads (index_2, load), table values
    in seconds.
    """
    facts = corner(corner_name)
    library = Library(path, [*cells, *(cell for cell, _ in receivers)])
    top = library.top

    # corner
    vdd = library.number(top, "nom_voltage", "the library")
    temp = library.number(top, "nom_temperature", "the library")
    if abs(vdd - facts["vdd"]) > VDD_TOLERANCE:
        library.fail(f"nom_voltage is {vdd:g} V, but corner {corner_name} is at {facts['vdd']:g} V")
    if abs(temp - facts["temp"]) > TEMP_TOLERANCE:
        library.fail(f"nom_temperature is {temp:g} C, but corner {corner_name} is at {facts['temp']:g} C")

    # units
    time_scale = library.unit(plain(library.attribute(top, "time_unit", "the library")), TIME_SCALE, "time_unit")
    load_unit = library.attribute(top, "capacitive_load_unit", "the library")
    if (not isinstance(load_unit, list) or len(load_unit) != 2 or isinstance(load_unit[0], bool)
            or not isinstance(load_unit[0], (int, float)) or not load_unit[0] > 0):
        library.fail(f"capacitive_load_unit is {load_unit}, not a number and a unit")
    cap_scale = Decimal(repr(load_unit[0])) * library.unit(f"1{plain(load_unit[1])}", CAP_SCALE, "capacitive_load_unit")

    # thresholds
    thresholds = {}
    for name, key in THRESHOLDS.items():
        percent = library.number(top, key, "the library")
        if not 0 < percent < 100:
            library.fail(f"{key} is {percent:g}, outside 0 to 100 percent")
        thresholds[name] = percent / 100
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_{edge}"] >= thresholds[f"slew_upper_{edge}"]:
            library.fail(f"slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
    derate = library.number(top, "slew_derate_from_library", "the library")
    if derate <= 0:
        library.fail(f"slew_derate_from_library is {derate:g}, not positive")

    # receiver pins
    pins = {}
    for cell_name, pin_name in receivers:
        pin = library.child(library.cell(cell_name), "pin", pin_name, f"cell {cell_name}")
        where = f"pin {pin_name} of cell {cell_name}"
        pins.setdefault(cell_name, {})[pin_name] = {
            key: scaled(library.number(pin, key, where), cap_scale) for key in ("rise_capacitance", "fall_capacitance")}

    # driver arcs
    arcs, functions = {}, {}
    for cell_name in cells:
        cell = library.cell(cell_name)
        inputs, outputs = [], []
        for pin in cell.get_groups("pin"):
            direction = library.word(pin, "direction", f"pin {plain(pin.args[0])} of cell {cell_name}")
            if direction == "input":
                inputs.append(pin)
            elif direction == "output":
                outputs.append(pin)
        if len(outputs) != 1:
            library.fail(f"cell {cell_name} has {len(outputs)} output pins, and a driver must have one")
        output = outputs[0]
        name = plain(output.args[0])
        functions[cell_name] = {
            "output": name,
            "function": library.word(output, "function", f"pin {name} of cell {cell_name}"),
            "inputs": [plain(pin.args[0]) for pin in inputs],
            "max_capacitance_f": scaled(library.number(output, "max_capacitance", f"pin {name} of cell {cell_name}"),
                                        cap_scale),
        }

        arcs[cell_name] = []
        timings = output.get_groups("timing")
        if not timings:
            library.fail(f"pin {name} of cell {cell_name} has no timing group")
        for timing in timings:
            related = library.word(timing, "related_pin", f"a timing group of pin {name} of cell {cell_name}")
            where = f"arc {related} to {name} of cell {cell_name}"
            # side inputs are set from the function, so a conditional arc would be measured in the wrong state
            if "when" in timing:
                library.fail(f"{where} has a when condition, which the corner file cannot hold")
            arc = {
                "pin": name,
                "related_pin": related,
                "timing_sense": library.word(timing, "timing_sense", where),
                "timing_type": library.word(timing, "timing_type", where),
            }
            for kind in TABLES:
                arc[kind] = library.table(timing, kind, where, time_scale, cap_scale)
            arcs[cell_name].append(arc)

    return {
        "corner": corner_name,
        "liberty": library.shown,
        "vdd": vdd,
        "temp": temp,
        "time_unit_s": float(time_scale),
        "cap_unit_f": float(cap_scale),
        "thresholds": thresholds,
        "slew_derate": derate,
        "receivers": pins,
        "arcs": arcs,
        "cells": functions,
    }


def read_corner(name, cells=("sky130_fd_sc_hd__buf_8",), receivers=(("sky130_fd_sc_hd__dfxtp_1", "D"),)):
    corner(name)
    return read_library(liberty_path(name), name, cells, receivers)


def write_corner(data, path):
    write_whole(path, json.dumps(data, sort_keys=True, indent=2) + "\n")


def load_corner(name):
    corner(name)
    path = corner_file(name)
    if not path.is_file():
        raise IpmorError(f"{path}: no corner file (run ipmor corner {name})")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise IpmorError(f"{path}: not a readable corner file ({error})") from None
    if not isinstance(data, dict):
        raise IpmorError(f"{path}: not a readable corner file (the top level is not an object)")
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise IpmorError(f"{path}: the corner file has no {', '.join(missing)}")
    if data["corner"] != name:
        raise IpmorError(f"{path}: the corner file is for {data['corner']}, not {name}")
    return data


# functions

def boolean(text, inputs, where):
    """A Liberty function as a function of a dict of input levels, 0 or 1.

    Operators bind in Liberty's order: ! and ' first, then ^, then & (also * and a space), then | (also +).
    """
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", text)
    unknown = [token for token in tokens if re.fullmatch(r"\w+", token) and token not in inputs
               and token not in ("0", "1")]
    if unknown:
        raise IpmorError(f"{where}: function {text!r} names {unknown[0]}, which is not an input")
    place = 0

    def peek():
        return tokens[place] if place < len(tokens) else None

    def take(expected=None):
        nonlocal place
        token = peek()
        if token is None or (expected is not None and token != expected):
            raise IpmorError(f"{where}: function {text!r} is not readable at {token or 'its end'}")
        place += 1
        return token

    def primary():
        token = take()
        if token == "!":
            inner = primary()
            node = lambda levels: 1 - inner(levels)
        elif token == "(":
            node = either()
            take(")")
        elif token in ("0", "1"):
            node = lambda levels, value=int(token): value
        elif token in inputs:
            node = lambda levels, name=token: levels[name]
        else:
            raise IpmorError(f"{where}: function {text!r} is not readable at {token}")
        while peek() == "'":
            take()
            node = lambda levels, inner=node: 1 - inner(levels)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            take()
            node = lambda levels, left=node, right=primary(): left(levels) ^ right(levels)
        return node

    def both():
        node = exclusive()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            node = lambda levels, left=node, right=exclusive(): left(levels) & right(levels)
        return node

    def either():
        node = both()
        while peek() in ("|", "+"):
            take()
            node = lambda levels, left=node, right=both(): left(levels) | right(levels)
        return node

    if not tokens:
        raise IpmorError(f"{where}: empty function")
    function = either()
    if peek() is not None:
        raise IpmorError(f"{where}: function {text!r} is not readable at {peek()}")
    return function


def sensitising(function, inputs, pin):
    """Every level of the other inputs at which the output follows pin, with the sense that it gives."""
    others = [name for name in inputs if name != pin]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low, high = function({**side, pin: 0}), function({**side, pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def arc_states(data, cell, arc):
    """Side levels of an arc: every sensitising state that gives the arc's own sense."""
    facts = data["cells"][cell]
    pin, sense = arc["related_pin"], arc["timing_sense"]
    if sense not in SENSES:
        raise IpmorError(f"cell {cell}: arc {pin} to {facts['output']} is {sense}, not a unate arc")
    function = boolean(facts["function"], facts["inputs"], f"cell {cell}")
    found = sensitising(function, facts["inputs"], pin)
    if not found:
        raise IpmorError(f"cell {cell}: no level of its other inputs lets {facts['output']} follow {pin} "
                         f"({facts['function']})")
    sides = [side for side, given in found if given == sense]
    if not sides:
        raise IpmorError(f"cell {cell}: no level of its other inputs gives the arc {pin} to {facts['output']} "
                         f"its {sense} sense ({facts['function']})")
    return sides
