import statistics
from pathlib import Path

import numpy as np

from . import IpmorError

FIGURES = {"bus": ("delay", "slew", "wire"), "mesh": ("delay", "slew", "droop")}
JUDGED = {"delay", "slew", "wire", "droop"}
FLOOR = 40e-12
DROOP_FLOOR = 0.02
BOUND = 5.0


def crossing(time, wave, level, edge):
    """Last time the wave crosses level in the direction of edge, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if edge == "rise":
        below, above = wave[:-1] < level, wave[1:] >= level
    elif edge == "fall":
        below, above = wave[:-1] > level, wave[1:] <= level
    else:
        raise IpmorError(f"edge must be rise or fall, got {edge!r}")
    hits = np.nonzero(below & above)[0]
    if hits.size == 0:
        return None
    i = hits[-1]
    fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def read_raw(path, names):
    """Time and the named vectors of one ngspice raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise IpmorError(f"{path}: no raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        time = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
        waves = {}
        available = {trace.lower(): trace for trace in raw.get_trace_names()}
        for name in names:
            # a node's voltage by its name, a branch current as i(source)
            key = (name if "(" in name else f"v({name})").lower()
            if key not in available:
                raise IpmorError(f"{path}: no vector {key}")
            waves[name] = np.asarray(raw.get_trace(available[key]).get_wave(), dtype=float)
    except IpmorError:
        raise
    except Exception as error:
        raise IpmorError(f"{path}: unreadable raw file: {error}") from None
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise IpmorError(f"{path}: time vector is not increasing")
    return time, waves


def levels(thresholds, vdd, edge):
    """Voltages of the delay and slew thresholds of an edge."""
    return {
        "input": thresholds[f"input_{edge}"] * vdd,
        "output": thresholds[f"output_{edge}"] * vdd,
        "lower": thresholds[f"slew_lower_{edge}"] * vdd,
        "upper": thresholds[f"slew_upper_{edge}"] * vdd,
    }


def measure_edge(time, source, driver, receiver, thresholds, vdd, edge, output_edge=None):
    """Stage delay, wire delay and slew at one receiver; None where a threshold is never crossed.

    edge is the driver input's edge and output_edge that of its output and the wire, the opposite one
    behind an inverting cell."""
    output_edge = output_edge or edge
    start = crossing(time, source, levels(thresholds, vdd, edge)["input"], edge)
    level = levels(thresholds, vdd, output_edge)
    pin = crossing(time, driver, level["output"], output_edge)
    arrival = crossing(time, receiver, level["input"], output_edge)
    rising = output_edge == "rise"
    first = crossing(time, receiver, level["lower"] if rising else level["upper"], output_edge)
    last = crossing(time, receiver, level["upper"] if rising else level["lower"], output_edge)
    pin_first = crossing(time, driver, level["lower"] if rising else level["upper"], output_edge)
    pin_last = crossing(time, driver, level["upper"] if rising else level["lower"], output_edge)
    result = {"delay": None, "wire": None, "slew": None, "pin_slew": None}
    if start is not None and arrival is not None:
        result["delay"] = arrival - start
    if pin is not None and arrival is not None:
        result["wire"] = arrival - pin
    if first is not None and last is not None:
        result["slew"] = (last - first) / thresholds["slew_derate"]
    if pin_first is not None and pin_last is not None:
        result["pin_slew"] = (pin_last - pin_first) / thresholds["slew_derate"]
    return result


def droop(wave, vdd):
    """Peak supply droop of a tap: vdd less the lowest voltage of the wave, never below zero."""
    wave = np.asarray(wave, dtype=float)
    if wave.size == 0 or not np.all(np.isfinite(wave)):
        raise IpmorError("a tap wave needs finite samples")
    return max(vdd - float(wave.min()), 0.0)


def droop_error_pct(model, reference, vdd):
    """|model - reference| over max(reference, 2% of vdd), in percent."""
    if model is None or reference is None:
        raise IpmorError("a droop needs a value in the model and the reference")
    return 100.0 * abs(model - reference) / max(reference, DROOP_FLOOR * vdd)


def measure_stage(time, source, output, thresholds, vdd, edge, output_edge):
    """Stage delay from the driver input to its output pin and the output slew; None where never crossed."""
    start = crossing(time, source, thresholds[f"input_{edge}"] * vdd, edge)
    level = levels(thresholds, vdd, output_edge)
    pin = crossing(time, output, level["output"], output_edge)
    low, high = (level["lower"], level["upper"]) if output_edge == "rise" else (level["upper"], level["lower"])
    first = crossing(time, output, low, output_edge)
    last = crossing(time, output, high, output_edge)
    result = {"delay": None, "slew": None}
    if start is not None and pin is not None:
        result["delay"] = pin - start
    if first is not None and last is not None:
        result["slew"] = (last - first) / thresholds["slew_derate"]
    return result


def error_pct(model, reference, window=None):
    """|model - reference| over max(|reference|, 40 ps), in percent.

    A model value of None is a failed point: its error is at least the window less the reference.
    """
    if reference is None:
        raise IpmorError("the reference has no value at this point")
    scale = max(abs(reference), FLOOR)
    if model is None:
        if window is None:
            raise IpmorError("a failed point needs the window to bound its error")
        return 100.0 * max(window - reference, 0.0) / scale
    return 100.0 * abs(model - reference) / scale


def worst(errors):
    """The largest error and its point name from a mapping of name to error."""
    if not errors:
        raise IpmorError("no measured point to judge")
    broken = [key for key, value in errors.items() if not np.isfinite(value)]
    if broken:
        raise IpmorError(f"point {broken[0]} has no finite error")
    name = max(errors, key=lambda key: (errors[key], key))
    return name, errors[name]


def passes(error, bound=BOUND):
    return error <= bound


def compare(reference, model, vdd=None):
    """Errors of every point and figure of a model against the reference; both hold exactly the same points."""
    extra = sorted(set(model) - set(reference))
    if extra:
        raise IpmorError(f"point {extra[0]} is in the model's results but not in the reference's")
    errors = {}
    missed = []
    for point, values in reference.items():
        if point not in model:
            raise IpmorError(f"point {point} is missing from the model's results")
        for figure, value in values.items():
            if figure not in JUDGED:
                continue
            if figure not in model[point]:
                raise IpmorError(f"the model has no {figure} at {point}")
            if value is None:
                raise IpmorError(f"the reference never crosses a threshold at {point} ({figure})")
            if figure == "droop":
                if vdd is None:
                    raise IpmorError("a droop error needs the supply voltage")
                errors.setdefault(figure, {})[point] = droop_error_pct(model[point][figure], value, vdd)
                continue
            if model[point][figure] is None:
                missed.append(f"{point} ({figure})")
            errors.setdefault(figure, {})[point] = error_pct(model[point][figure], value, values["window"])
    return errors, missed


def summary(errors):
    result = {}
    for figure, values in errors.items():
        point, largest = worst(values)
        result[figure] = {"worst": largest, "median": statistics.median(values.values()), "point": point}
    result["passes"] = all(passes(result[figure]["worst"]) for figure in errors)
    return result
