import math
import shutil
import subprocess

import numpy as np
import pytest
import scipy.sparse as sparse

from ipmor import IpmorError, drivers, measure
from ipmor.network import Matrices
from ipmor.source import (Load, Source, admittance_moments, bilinear, crossings, fractions, linear,
                          lumped_source, pi_of, ramp_shape, solve_point, solve_resistance, step_shape)

LEVELS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5, "slew_lower_rise": 0.2,
          "slew_upper_rise": 0.8, "slew_lower_fall": 0.2, "slew_upper_fall": 0.8, "slew_derate": 1.0}
SHARES = fractions(LEVELS, "rise")
PS, FF = 1e-12, 1e-15


# closed-form response

def test_step_into_a_capacitance_crosses_at_its_time_constant():
    tau = 1e3 * 100 * FF
    first, middle, last = crossings(Source(0.0, 0.0, 1e3), Load(100 * FF), SHARES)
    assert middle == pytest.approx(tau * math.log(2), rel=1e-9, abs=0)
    assert last - first == pytest.approx(tau * math.log(4), rel=1e-9, abs=0)


def test_falling_shares_follow_the_fall_thresholds():
    levels = dict(LEVELS, slew_lower_fall=0.1, slew_upper_fall=0.7, output_fall=0.4)
    assert fractions(levels, "fall") == pytest.approx((0.3, 0.6, 0.9), abs=1e-12)
    assert fractions(levels, "rise") == pytest.approx((0.2, 0.5, 0.8), abs=1e-12)
    with pytest.raises(IpmorError, match="rise or fall"):
        fractions(levels, "quiet")


def test_pi_response_against_an_integration():
    from scipy.integrate import solve_ivp

    load = Load(125 * FF, 3.9e3, 292 * FF)
    source = Source(20 * PS, 300 * PS, 1.5e3)

    def slope(time, state):
        drive = 0.0 if time < source.start else min((time - source.start) / source.ramp, 1.0)
        near, far = state
        return [((drive - near) / source.resistance - (near - far) / load.wire) / load.near,
                (near - far) / load.wire / load.far]

    solution = solve_ivp(slope, [0, 20e-9], [0, 0], max_step=1 * PS, rtol=1e-10, atol=1e-12, dense_output=True)
    grid = np.linspace(0, 20e-9, 400001)
    for node in (0, 1):
        wave = solution.sol(grid)[node]
        expected = [measure.crossing(grid, wave, share, "rise") for share in SHARES]
        assert crossings(source, load, SHARES, node) == pytest.approx(expected, rel=2e-4, abs=0)


# the point solve

@pytest.mark.parametrize("times", [(30 * PS, 60 * PS, 110 * PS), (20 * PS, 90 * PS, 120 * PS),
                                   (40 * PS, 45 * PS, 90 * PS)])
def test_point_solve_meets_the_middle_crossing_and_span(times):
    # the second has (t50 - t20) / (t80 - t20) of 0.7, above the most a ramp can make, and the third 0.11,
    # below a step's
    shape = (times[1] - times[0]) / (times[2] - times[0])
    inside = step_shape(SHARES) < shape < ramp_shape(SHARES)
    assert inside == (times[0] == 30 * PS)
    load = Load(100 * FF)
    source, _ = solve_point(times, 400.0, load, SHARES)
    first, middle, last = crossings(source, load, SHARES)
    assert middle == pytest.approx(times[1], rel=1e-9, abs=0)
    assert last - first == pytest.approx(times[2] - times[0], rel=1e-7, abs=0)


def test_point_solve_lowers_a_resistance_that_is_too_slow_for_the_edge():
    load = Load(100 * FF)
    source, lowered = solve_point((30 * PS, 40 * PS, 50 * PS), 1e3, load, SHARES)
    assert lowered and source.ramp == 0.0 and source.resistance < 1e3
    first, middle, last = crossings(source, load, SHARES)
    assert (middle, last - first) == pytest.approx((40 * PS, 20 * PS), rel=1e-7, abs=0)


def test_resistance_solve_meets_all_three_crossings_inside_the_range():
    load = Load(500 * FF)
    times = (30 * PS, 60 * PS, 110 * PS)
    source, held = solve_resistance(times, load, SHARES)
    assert not held
    assert crossings(source, load, SHARES) == pytest.approx(times, rel=1e-7, abs=0)
    _, held = solve_resistance((20 * PS, 90 * PS, 120 * PS), load, SHARES)
    assert held


def test_point_solve_refuses_crossings_that_do_not_rise():
    with pytest.raises(IpmorError, match="do not rise"):
        solve_point((60 * PS, 50 * PS, 40 * PS), 1e3, Load(100 * FF), SHARES)


# interpolation through the crossing times

SLEW_AXIS = [10 * PS, 100 * PS, 1000 * PS]
LOAD_AXIS = [1 * FF, 10 * FF, 100 * FF]


def plane(slew, load):
    return 5 * PS + 0.3 * slew + 2e3 * load + 7e13 * slew * load


TABLE = [[plane(slew, load) for load in LOAD_AXIS] for slew in SLEW_AXIS]


def test_table_corners_all_differ():
    corners = [TABLE[row][column] for row in (0, -1) for column in (0, -1)]
    assert len(set(corners)) == 4


@pytest.mark.parametrize("slew, load", [(550 * PS, 55 * FF), (40 * PS, 70 * FF), (700 * PS, 4 * FF),
                                        (1000 * PS, 100 * FF)])
def test_bilinear_off_the_grid_and_in_the_last_interval(slew, load):
    # a bilinear function is met exactly in every interval, the last in both axes among them
    assert bilinear(SLEW_AXIS, LOAD_AXIS, TABLE, slew, load) == pytest.approx(plane(slew, load), rel=1e-12, abs=0)


def test_bilinear_against_a_hand_value():
    # halfway in the last interval of both axes: the mean of the four corners of that cell
    value = bilinear(SLEW_AXIS, LOAD_AXIS, TABLE, 550 * PS, 55 * FF)
    corners = TABLE[1][1] + TABLE[1][2] + TABLE[2][1] + TABLE[2][2]
    assert value == pytest.approx(corners / 4, rel=1e-12, abs=0)


def test_linear_in_slew_in_the_last_interval():
    assert linear(SLEW_AXIS, [1.0, 2.0, 4.0], 550 * PS) == pytest.approx(3.0, rel=1e-12)


@pytest.mark.parametrize("slew, load, what", [(2000 * PS, 10 * FF, "slew"), (100 * PS, 0.5 * FF, "load")])
def test_interpolation_off_the_grid_is_refused(slew, load, what):
    with pytest.raises(IpmorError, match=f"{what} .* is off the grid"):
        bilinear(SLEW_AXIS, LOAD_AXIS, TABLE, slew, load)


def test_lumped_source_at_a_knot_meets_the_grid():
    grid = {"slews": SLEW_AXIS, "loads": LOAD_AXIS, "resistance": [800.0, 600.0, 500.0],
            "first": [[0.6 * plane(slew, load) for load in LOAD_AXIS] for slew in SLEW_AXIS],
            "middle": TABLE, "last": [[1.8 * plane(slew, load) for load in LOAD_AXIS] for slew in SLEW_AXIS]}
    source = lumped_source(grid, 100 * PS, 10 * FF, SHARES)
    first, middle, last = crossings(source, Load(10 * FF), SHARES)
    assert middle == pytest.approx(TABLE[1][1], rel=1e-9, abs=0)
    assert last - first == pytest.approx(1.2 * TABLE[1][1], rel=1e-7, abs=0)


# the grid

def test_load_axes_end_at_the_first_knot_above_the_need():
    data = {"cells": {"big": {"max_capacitance_f": 3.05e-12}, "small": {"max_capacitance_f": 0.31e-12}}}
    assert drivers.load_axis("big", data, 570 * FF)[-1] == pytest.approx(5e-12, rel=1e-6)
    assert len(drivers.load_axis("big", data, 570 * FF)) == 17
    assert drivers.load_axis("small", data, 570 * FF)[-1] == pytest.approx(889e-15, rel=1e-3)
    assert len(drivers.load_axis("small", data, 570 * FF)) == 14
    # just past a knot takes the next one
    assert drivers.load_axis("small", data, 889.1e-15)[-1] == pytest.approx(1.58e-12, rel=1e-2)


def test_grid_slews_are_five_a_decade():
    assert len(drivers.SLEWS) == 16
    assert drivers.SLEWS[0] == pytest.approx(10 * PS, rel=1e-9) and drivers.SLEWS[-1] == pytest.approx(10e-9, rel=1e-9)
    assert drivers.SLEWS[5] == pytest.approx(100 * PS, rel=1e-6)


def test_held_back_points_lie_midway_in_every_cell():
    held = drivers.held_back_points(SLEW_AXIS, LOAD_AXIS)
    assert len(held) == 2 * 2 * 2
    assert ("rise", 55 * PS, 5.5 * FF) in [(edge, pytest.approx(slew), pytest.approx(load)) for edge, slew, load in held]
    assert drivers.disjoint(held, SLEW_AXIS, LOAD_AXIS) == held


@pytest.mark.parametrize("point", [("rise", 100 * PS, 5.5 * FF), ("fall", 55 * PS, 10 * FF)])
def test_held_back_list_on_the_training_grid_is_refused(point):
    held = drivers.held_back_points(SLEW_AXIS, LOAD_AXIS) + [point]
    with pytest.raises(IpmorError, match="lies on the training"):
        drivers.disjoint(held, SLEW_AXIS, LOAD_AXIS)


def test_kit_window_goes_on_past_the_table():
    table = {"index_1": [1e-11, 1e-10], "index_2": [0.0, 1e-14], "values": [[1e-11, 2e-11], [3e-11, 4e-11]]}
    # past the last load the last interval goes on in a straight line
    assert drivers.table_value(table, 1e-11, 2e-14) == pytest.approx(3e-11, rel=1e-9, abs=0)
    assert drivers.table_value(table, 5.5e-11, 5e-15) == pytest.approx(2.5e-11, rel=1e-9, abs=0)


# measurement

def test_a_wave_that_never_crosses_fails_by_name():
    time = np.linspace(0, 1e-9, 101)
    wave = np.minimum(time / 1e-9, 0.7) * 1.4
    with pytest.raises(IpmorError, match="cell nand3_1 rise output never crosses 80% of its rise"):
        drivers.edge_times(time, wave, SHARES, 1.4, "rise", 0.0, "cell nand3_1 rise output")
    falling = 1.4 - np.minimum(time / 1e-9, 1.0) * 1.4
    found = drivers.edge_times(time, falling, fractions(LEVELS, "fall"), 1.4, "fall", 0.0, "fall")
    assert found[:2] == pytest.approx([0.2e-9, 0.5e-9], rel=1e-9, abs=0)


def test_supply_current_charge_against_a_hand_value():
    time = np.linspace(0, 2e-9, 2001)
    # a triangle of 1 mA peak over 1 ns drawn from the supply is 0.5 pC
    current = -np.interp(time, [0, 0.5e-9, 1e-9, 2e-9], [0, 1e-3, 0, 0])
    found = drivers.supply_current(time, current, 0.1e-9)
    assert found["charge_c"] == pytest.approx(0.5e-12, rel=1e-6, abs=0)
    assert found["peak_s"] == pytest.approx(0.4e-9, rel=1e-6, abs=0)
    assert len(found["times_s"]) == drivers.CURRENT_SAMPLES


# worst errors and written cells

def record(point, error, kind="lumped", figure="delay"):
    return {"kind": kind, "figure": figure, "point": point, "error_pct": error}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_larger_error_in_either_order(order):
    records = [record("a", 3.0), record("b", 4.0), record("c", 1.0, figure="slew"), record("d", 2.0, figure="slew")]
    worst = drivers.worst_by_kind(records[::order])
    assert worst["lumped", "delay"]["point"] == "b" and worst["lumped", "slew"]["point"] == "d"
    assert drivers.misses(worst) is None


@pytest.mark.parametrize("order", [1, -1])
def test_miss_names_the_largest_of_several(order):
    worst = drivers.worst_by_kind([record("a", 5.5, "pi"), record("b", 7.0, "bus")][::order])
    assert drivers.misses(worst)["point"] == "b"


@pytest.mark.parametrize("error, written", [(5.001, False), (4.999, True), (5.0, True)])
def test_cell_just_past_the_bound_is_left_out(error, written):
    results = {"cell": {"kit": True, "miss": drivers.misses(drivers.worst_by_kind([record("p", error, "bus")]))}}
    assert ("cell" in drivers.written_cells(results)) == written


def test_cell_left_out_of_the_kit_list_is_left_out():
    results = {"cell": {"kit": False, "miss": None}}
    assert drivers.written_cells(results) == {}


# port loads

def two_node_case():
    # port a, R to receiver b; a second driver port c coupled to b, which is grounded when a is driven
    conductance = 1 / 2e3
    G = sparse.csc_matrix(np.array([[conductance, -conductance, 0], [-conductance, conductance, 0], [0, 0, 0]]))
    near, far, coupling = 40 * FF, 100 * FF, 10 * FF
    C = sparse.csc_matrix(np.array([[near, 0, 0], [0, far + coupling, -coupling], [0, -coupling, coupling]]))
    B = np.eye(3)
    return Matrices(G=G, C=C, B=B, ports=["a", "b", "c"], roles=["driver", "receiver", "driver"],
                    nodes=["a", "b", "c"]), near, far + coupling


def test_moments_of_a_two_node_port_against_a_hand_calculation():
    matrices, near, far = two_node_case()
    receiver = 2 * FF
    far += receiver
    y1, y2, y3 = admittance_moments(matrices, "a", {"b": receiver})
    # Y(s) = s C_near + s C_far / (1 + s R C_far)
    assert y1 == pytest.approx(near + far, rel=1e-9, abs=0)
    assert y2 == pytest.approx(-2e3 * far ** 2, rel=1e-9, abs=0)
    assert y3 == pytest.approx(2e3 ** 2 * far ** 3, rel=1e-9, abs=0)
    load = pi_of((y1, y2, y3), "case port a")
    assert (load.near, load.wire, load.far) == pytest.approx((near, 2e3, far), rel=1e-9, abs=0)


def test_moments_with_a_held_neighbour_against_a_hand_calculation():
    # port a coupled through C_c to a quiet port c, which is held to ground through R_h and has C_g to ground:
    # Y(s) = s C_a + s C_c (1 + s R_h C_g) / (1 + s R_h (C_c + C_g))
    own, coupling, ground, hold = 30 * FF, 20 * FF, 50 * FF, 8e3
    G = sparse.csc_matrix((2, 2))
    C = sparse.csc_matrix(np.array([[own + coupling, -coupling], [-coupling, coupling + ground]]))
    matrices = Matrices(G=G, C=C, B=np.eye(2), ports=["a", "c"], roles=["driver", "driver"], nodes=["a", "c"])
    y1, y2, y3 = admittance_moments(matrices, "a", holds={"c": hold})
    assert y1 == pytest.approx(own + coupling, rel=1e-9, abs=0)
    assert y2 == pytest.approx(-hold * coupling ** 2, rel=1e-9, abs=0)
    assert y3 == pytest.approx(hold ** 2 * coupling ** 2 * (coupling + ground), rel=1e-9, abs=0)
    with pytest.raises(IpmorError, match="held through -1 Ohm"):
        admittance_moments(matrices, "a", holds={"c": -1.0})


def test_a_pi_with_a_negative_resistance_is_refused_by_net_and_port():
    with pytest.raises(IpmorError, match="net bus4 port bus1_drv"):
        pi_of((400 * FF, 2e-25, 1e-36), "net bus4 port bus1_drv")
    with pytest.raises(IpmorError, match="not positive"):
        Load(100 * FF, -10.0, 50 * FF).check("case")


def test_moments_of_a_port_that_is_not_there_are_refused():
    matrices, _, _ = two_node_case()
    with pytest.raises(IpmorError, match="port z is not a port"):
        admittance_moments(matrices, "z")


# drivers.toml

def test_missing_and_garbled_drivers_files_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(drivers, "MODELS", tmp_path)
    with pytest.raises(IpmorError, match="no written driver fits"):
        drivers.read_drivers("ss_100C_1v40", ["cell"])
    path = tmp_path / "ss_100C_1v40" / "drivers.toml"
    path.parent.mkdir()
    path.write_text('corner = "ss_100C_1v40"\nslews_s = [1e-11]\n[cells.cell]\nloads_f = [1e-15]\n')
    with pytest.raises(IpmorError, match="not a readable drivers file"):
        drivers.read_drivers("ss_100C_1v40", ["cell"])
    path.write_text('corner = "ss_100C_1v40"\nslews_s = [1e-11]\n')
    with pytest.raises(IpmorError, match="no written cell"):
        drivers.read_drivers("ss_100C_1v40", ["cell"])


# the source against ngspice

@pytest.mark.flow
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_source_into_100_fF_against_ngspice(tmp_path, edge):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; this test can't run without it")
    source, load, vdd = Source(50 * PS, 200 * PS, 2e3), Load(100 * FF), 1.4
    begin = 100 * PS
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    first = begin + source.start
    (tmp_path / "deck.sp").write_text(
        f"* source into 100 fF\nV1 s 0 PWL(0 {low} {first:.10g} {low} {first + source.ramp:.10g} {high})\n"
        f"R1 s out {source.resistance:g}\nC1 out 0 {load.near:g}\n.control\nset filetype=binary\n"
        f"tran 0.1p 3n 0 0.1p\nwrite out.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    time, waves = measure.read_raw(tmp_path / "out.raw", ["out"])
    shares = fractions(LEVELS, edge)
    simulated = drivers.edge_times(time, waves["out"], shares, vdd, edge, begin, "source")
    closed = crossings(source, load, shares)
    delay, slew = closed[1], closed[2] - closed[0]
    assert simulated[1] == pytest.approx(delay, rel=2e-3, abs=0)
    assert simulated[2] - simulated[0] == pytest.approx(slew, rel=2e-3, abs=0)


# the port load and the holding resistance

def scores(grounded, held):
    return {load: {("bus", "delay"): record("d", values[0], "bus"), ("bus", "slew"): record("s", values[1], "bus")}
            for load, values in (("grounded", grounded), ("held", held))}


@pytest.mark.parametrize("grounded, held, kept", [((4.0, 3.0), (5.0, 1.0), "grounded"), ((5.0, 1.0), (4.0, 3.0), "held"),
                                                  ((2.0, 6.0), (5.9, 1.0), "held"), ((3.0, 3.0), (3.0, 3.0), "grounded")])
def test_the_load_with_the_smaller_worst_error_is_kept(grounded, held, kept):
    assert drivers.choose_load(scores(grounded, held)) == kept


class Held:
    name = "hold clkinv_4"


@pytest.mark.parametrize("log, reason", [("no current here\n", "no current of the forced output"),
                                         ("i(vforce) = banana\n", "no current of the forced output"),
                                         ("i(vforce) = 0.000000e+00\n", "draws no current")])
def test_a_holding_run_without_a_current_fails(tmp_path, log, reason):
    with pytest.raises(IpmorError, match=reason):
        drivers.measure_hold(Held(), tmp_path, log, {"vdd": 1.4})


def test_holding_resistance_against_a_hand_value(tmp_path):
    # 2% of 1.4 V over 20 uA is 1.4 kOhm, whichever way the current flows
    for current in ("-2.000000e-05", "2.000000e-05"):
        found, _ = drivers.measure_hold(Held(), tmp_path, f"i(vforce) = {current}\n", {"vdd": 1.4})
        assert found["hold"]["ohm"] == pytest.approx(0.02 * 1.4 / 2e-5, rel=1e-9)


@pytest.mark.flow
def test_holding_resistance_against_a_resistive_load(tmp_path, monkeypatch):
    # a second circuit: the quiet clkinv_4, its output high, into a resistor to ground that pulls it about
    # 2% of the swing off its rail; the divider gives the resistance again
    from conftest import need_tool
    from ipmor.arcs import NODES, study_setup
    from ipmor.header import pin_roles
    from ipmor.liberty import load_corner

    from ipmor import playback

    need_tool("ngspice")
    monkeypatch.setattr(drivers, "BUILD", tmp_path)
    monkeypatch.setattr(playback, "BUILD", tmp_path)
    data = load_corner("ss_100C_1v40")
    cell = "sky130_fd_sc_hd__clkinv_4"
    arc, side = drivers.cell_state(data, cell)
    setup = study_setup(data, [cell])
    session = drivers.HoldSession("hold clkinv_4", setup, cell, arc, side)
    drivers.play_all([session], data, 1, "test hold")
    hold = session.results["hold"]["ohm"]

    vdd = data["vdd"]
    external = hold * (1 - drivers.HOLD_SHARE) / drivers.HOLD_SHARE
    roles = pin_roles(setup.netlists[cell], cell, arc["related_pin"], data["cells"][cell]["output"], side)
    shutil.copyfile(setup.header, tmp_path / "header.spice")
    shutil.copyfile(setup.netlists[cell], tmp_path / "cells.spice")
    (tmp_path / "divider.sp").write_text(
        f"* divider\n.include header.spice\n.include cells.spice\nVPWR vpwr 0 {vdd}\nVin in 0 0\n"
        f"Xcell {' '.join(NODES[role] for role in roles)} {cell}\nRload out 0 {external:.6g}\n"
        ".control\nop\nprint v(out)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, text=True)
    (line,) = [line for line in done.stdout.splitlines() if line.strip().lower().startswith("v(out)")]
    out = float(line.split("=")[1])
    assert vdd - out == pytest.approx(drivers.HOLD_SHARE * vdd, rel=0.1)
    assert external * (vdd - out) / out == pytest.approx(hold, rel=0.05)
