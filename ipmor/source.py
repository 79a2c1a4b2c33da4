import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy import optimize

from . import IpmorError
from .measure import FLOOR
from .network import moment

# ramp length over the load's time constant at which a shape counts as a pure ramp
LONGEST_RAMP = 1e3
SETTLED = 60.0


def fractions(thresholds, edge):
    """Share of the swing that an output edge has travelled at its first slew threshold, its delay threshold
    and its last slew threshold."""
    if edge == "rise":
        return (thresholds["slew_lower_rise"], thresholds["output_rise"], thresholds["slew_upper_rise"])
    if edge == "fall":
        return (1 - thresholds["slew_upper_fall"], 1 - thresholds["output_fall"], 1 - thresholds["slew_lower_fall"])
    raise IpmorError(f"edge must be rise or fall, got {edge!r}")


@dataclass(frozen=True)
class Load:
    """A lumped capacitance (far and wire zero) or a pi of C_near, R and C_far, in farads and ohms."""
    near: float
    wire: float = 0.0
    far: float = 0.0

    @property
    def pi(self):
        return self.far > 0

    @property
    def total(self):
        return self.near + self.far

    def check(self, where):
        values = (self.near, self.wire, self.far) if self.pi or self.wire else (self.near,)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise IpmorError(f"{where}: load {self.describe()} has an element that is not positive")
        return self

    def describe(self):
        if self.pi or self.wire:
            return (f"pi C_near {self.near * 1e15:.4g} fF, R {self.wire:.4g} Ohm, "
                    f"C_far {self.far * 1e15:.4g} fF")
        return f"{self.near * 1e15:.4g} fF"


@dataclass(frozen=True)
class Source:
    """A ramp from rail to rail starting t0 after the input crosses its threshold, lasting ramp, behind
    resistance."""
    start: float
    ramp: float
    resistance: float


def modes(load, resistance):
    """Rates and weights of the unit-step response at each node of the load behind resistance: node j
    travels 1 - sum_i weights[j, i] exp(rates[i] t)."""
    if not resistance > 0:
        raise IpmorError(f"source resistance {resistance:g} Ohm is not positive")
    if not load.pi:
        return np.array([-1.0 / (resistance * load.near)]), np.ones((1, 1))
    conductance = np.array([[1 / resistance + 1 / load.wire, -1 / load.wire], [-1 / load.wire, 1 / load.wire]])
    capacitance = np.diag([load.near, load.far])
    values, vectors = scipy.linalg.eigh(conductance, capacitance)
    weights = vectors * (vectors.T @ capacitance @ np.ones(2))
    return -values, weights


def share_at(now, ramp, rates, weight):
    """Share of the swing travelled at a node, now seconds after the source starts."""
    if now <= 0:
        return 0.0
    total = 0.0
    if ramp <= 0:
        for rate, part in zip(rates, weight):
            total += part * math.exp(rate * now)
        return 1 - total
    if now < ramp:
        for rate, part in zip(rates, weight):
            total += part * math.expm1(rate * now) / rate
        return (now - total) / ramp
    for rate, part in zip(rates, weight):
        total += part * math.exp(rate * (now - ramp)) * math.expm1(rate * ramp) / (rate * ramp)
    return 1 - total


def crossing_time(source, load, share, node=0, shape=None):
    """Time after the input crossing at which a node has travelled share of the swing."""
    rates, weights = shape if shape is not None else modes(load, source.resistance)
    rates, weight = [float(rate) for rate in rates], [float(part) for part in weights[node]]
    high = source.ramp + SETTLED / min(abs(rate) for rate in rates)

    def gap(time):
        return share_at(time, source.ramp, rates, weight) - share

    if not 0 < share < 1 or gap(high) <= 0:
        raise IpmorError(f"the source never travels {share:.3g} of the swing into {load.describe()}")
    return source.start + optimize.brentq(gap, 0.0, high, xtol=1e-18, rtol=1e-13)


def crossings(source, load, shares, node=0):
    shape = modes(load, source.resistance)
    return tuple(crossing_time(source, load, share, node, shape) for share in shares)


def figures(times, derate):
    """Delay and slew of one node from its three crossing times."""
    first, middle, last = times
    return {"delay": middle, "slew": (last - first) / derate}


# the point solve

def spread(ramp, resistance, load, shares, node=0):
    """Time from the first to the last crossing of a source that starts at zero."""
    source = Source(0.0, ramp, resistance)
    shape = modes(load, resistance)
    return crossing_time(source, load, shares[2], node, shape) - crossing_time(source, load, shares[0], node, shape)


def solve_point(times, resistance, load, shares, node=0):
    """The source whose middle crossing and first-to-last time at the node are exactly those given.

    The ramp is solved with the resistance given. Where even a step behind it is slower than the edge, the
    edge is faster than the form allows at that resistance, and the resistance is lowered until a step meets
    it; the returned flag says so."""
    first, middle, last = times
    span = last - first
    if not span > 0:
        raise IpmorError(f"crossing times {first:.4g}, {middle:.4g}, {last:.4g} s do not rise")
    lowered = False
    if spread(0.0, resistance, load, shares, node) >= span:
        lowered = True
        low = resistance
        while spread(0.0, low, load, shares, node) >= span:
            low /= 4
        resistance = optimize.brentq(lambda value: spread(0.0, value, load, shares, node) - span, low, resistance,
                                     xtol=1e-12 * resistance, rtol=1e-13)
        ramp = 0.0
    else:
        high = span
        while spread(high, resistance, load, shares, node) < span:
            high *= 2
        ramp = optimize.brentq(lambda value: spread(value, resistance, load, shares, node) - span, 0.0, high,
                               xtol=1e-9 * span, rtol=1e-13)
    start = middle - crossing_time(Source(0.0, ramp, resistance), load, shares[1], node)
    return Source(start, ramp, resistance), lowered


def step_shape(shares):
    """(middle - first) / (last - first) of a step into a capacitance; the least that the form can make."""
    first, middle, last = (math.log(1 - share) for share in shares)
    return (first - middle) / (first - last)


def ramp_shape(shares):
    """The same of a pure ramp, the most that the form can make."""
    return (shares[1] - shares[0]) / (shares[2] - shares[0])


def solve_resistance(times, load, shares):
    """The source that meets all three crossings into a capacitance, its shape held inside the form's range.

    Returns the source and whether the shape had to be held."""
    first, middle, last = times
    span = last - first
    if not span > 0:
        raise IpmorError(f"crossing times {first:.4g}, {middle:.4g}, {last:.4g} s do not rise")
    shape = (middle - first) / span

    def shape_of(ratio):
        source = Source(0.0, ratio, 1.0 / load.near)
        found = crossings(source, Load(load.near), shares)
        return (found[1] - found[0]) / (found[2] - found[0])

    least, most = shape_of(0.0), shape_of(LONGEST_RAMP)
    held = not least < shape < most
    if shape <= least:
        ratio = 0.0
    elif shape >= most:
        ratio = LONGEST_RAMP
    else:
        ratio = optimize.brentq(lambda value: shape_of(value) - shape, 0.0, LONGEST_RAMP, rtol=1e-12)
    unit = spread(ratio, 1.0 / load.near, Load(load.near), shares)
    tau = span / unit
    source, _ = solve_point(times, tau / load.near, Load(load.near), shares)
    return source, held


# interpolation through the crossing times

def bracket(axis, value, what):
    """Index of the interval of axis that holds value; a value off the axis is refused."""
    axis = np.asarray(axis, dtype=float)
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise IpmorError(f"the {what} axis is not increasing")
    tolerance = 1e-9 * (axis[-1] - axis[0])
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise IpmorError(f"{what} {value:.4g} is off the grid of {axis[0]:.4g} to {axis[-1]:.4g}")
    return int(min(max(np.searchsorted(axis, value, side="right") - 1, 0), len(axis) - 2))


def bilinear(slews, loads, table, slew, load):
    """Bilinear interpolation of table[slew][load] in linear slew and load."""
    row, column = bracket(slews, slew, "slew"), bracket(loads, load, "load")
    u = (slew - slews[row]) / (slews[row + 1] - slews[row])
    v = (load - loads[column]) / (loads[column + 1] - loads[column])
    return ((1 - u) * (1 - v) * table[row][column] + u * (1 - v) * table[row + 1][column]
            + (1 - u) * v * table[row][column + 1] + u * v * table[row + 1][column + 1])


def linear(slews, values, slew):
    row = bracket(slews, slew, "slew")
    u = (slew - slews[row]) / (slews[row + 1] - slews[row])
    return (1 - u) * values[row] + u * values[row + 1]


def lumped_source(grid, slew, load, shares):
    """The source of a cell and edge at a point of its lumped grid, solved there from the interpolated
    crossings and the resistance of the slew."""
    times = tuple(bilinear(grid["slews"], grid["loads"], grid[name], slew, load) for name in ("first", "middle", "last"))
    resistance = linear(grid["slews"], grid["resistance"], slew)
    return solve_point(times, resistance, Load(load), shares)[0]


def port_source(fit, slew, load, shares):
    """The source of a port at a slew between its training slews, solved at the pi's near node from the
    interpolated crossings of the fitted sources."""
    times = tuple(linear(fit["slews"], fit[name], slew) for name in ("first", "middle", "last"))
    resistance = linear(fit["slews"], fit["resistance"], slew)
    return solve_point(times, resistance, load, shares)[0]


# the port fit

def relative(value, target):
    return (value - target) / max(abs(target), FLOOR)


def fit_port(near, far, load, shares, start):
    """The source that best meets the cell's middle crossing and first-to-last time at both nodes of a pi,
    each residual over the bound's own max(value, 40 ps)."""
    targets = [near[1], near[2] - near[0], far[1], far[2] - far[0]]
    scale = 1e-9

    def unpack(x):
        return Source(x[0] * scale, scale * math.exp(x[1]), 1e3 * math.exp(x[2]))

    def residuals(x):
        source = unpack(x)
        shape = modes(load, source.resistance)
        found = []
        for node in (0, 1):
            first, middle, last = (crossing_time(source, load, share, node, shape) for share in shares)
            found += [middle, last - first]
        return [relative(value, target) for value, target in zip(found, targets)]

    best = None
    for factor in (1.0, 0.5, 2.0):
        guess = [start.start / scale, math.log(max(start.ramp, 1e-15) / scale),
                 math.log(start.resistance * factor / 1e3)]
        result = optimize.least_squares(residuals, guess, x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                        max_nfev=400)
        if best is None or result.cost < best.cost:
            best = result
    return unpack(best.x), [100 * abs(value) for value in best.fun]


# the pi of a driver port

def admittance_moments(matrices, port, receivers=None, holds=None, count=3):
    """The first count moments y1, y2, ... of the driving-point admittance of a port, Y = y1 s + y2 s^2 + ...,
    with the given capacitance at each receiver port. Every other driver port is held to ground through the
    resistance that holds gives it, or grounded where holds gives none."""
    names = matrices.ports
    if port not in names:
        raise IpmorError(f"port {port} is not a port of the network")
    index = {name: int(np.argmax(matrices.B[:, k])) for k, name in enumerate(names)}
    holds = holds or {}
    for name, ohms in holds.items():
        if name not in index or name == port:
            raise IpmorError(f"held port {name} is not another port of the network")
        if not ohms > 0:
            raise IpmorError(f"port {name} is held through {ohms:g} Ohm, which is not positive")
    fixed = {index[name] for name, role in zip(names, matrices.roles)
             if role == "driver" and name not in holds} | {index[port]}
    inner = [node for node in range(matrices.size) if node not in fixed]
    driven = index[port]

    G = matrices.G.tolil(copy=True)
    for name, ohms in holds.items():
        G[index[name], index[name]] += 1.0 / ohms
    G = G.tocsc()
    C = matrices.C.tolil(copy=True)
    for name, farads in (receivers or {}).items():
        if name not in index:
            raise IpmorError(f"receiver {name} is not a port of the network")
        C[index[name], index[name]] += farads
    C = C.tocsc()

    G_inner, C_inner = G[inner][:, inner], C[inner][:, inner]
    g_column = G[inner][:, [driven]].toarray().ravel()
    c_column = C[inner][:, [driven]].toarray().ravel()
    g_row = G[[driven]][:, inner].toarray().ravel()
    c_row = C[[driven]][:, inner].toarray().ravel()

    # inner voltages v = v0 + v1 s + ... with the port at 1 V: (G + sC) v = -(g + s c)
    voltages = [moment(G_inner, C_inner, -g_column, 0.0)]
    voltages.append(moment(G_inner, C_inner, -c_column - C_inner @ voltages[0], 0.0))
    for _ in range(count - 1):
        voltages.append(moment(G_inner, C_inner, -(C_inner @ voltages[-1]), 0.0))
    found = [C[driven, driven] + c_row @ voltages[0] + g_row @ voltages[1]]
    for order in range(2, count + 1):
        found.append(c_row @ voltages[order - 1] + g_row @ voltages[order])
    return found


def pi_of(moments, where):
    """C_near, R and C_far that match the first three admittance moments (O'Brien and Savarino)."""
    y1, y2, y3 = moments
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise IpmorError(f"{where}: admittance moments {y1:.4g}, {y2:.4g}, {y3:.4g} have no pi")
    far = y2 * y2 / y3
    load = Load(y1 - far, -y3 * y3 / y2 ** 3, far)
    if not (load.near > 0 and load.wire > 0 and load.far > 0):
        raise IpmorError(f"{where}: {load.describe()} is not a physical pi")
    return load
