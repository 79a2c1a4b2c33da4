from dataclasses import replace
from itertools import combinations, product
from math import sqrt

import pytest

from conftest import CASES, FIXTURES
from ipmor import IpmorError, layout, sessions
from ipmor.playback import START, Environment, Session, Wire, deck, input_crossing
from ipmor.stimuli import (FOUR_WIRES, MARGIN, QUICK, SIX_WIRES, Stimulus, bus_quick, bus_sets, check_pairs,
                           covering_rows, edge_time, mesh_quick, mesh_sets, quarter, timed)

INDEX = [0.01e-9, 0.0316228e-9, 0.1e-9, 0.316228e-9, 1e-9, 3.16228e-9, 10e-9]
MIDPOINTS = [sqrt(first * second) for first, second in zip(INDEX, INDEX[1:])]
LOADS = [0.5e-15, 2.32079e-15, 10.7722e-15, 50e-15, 232.079e-15, 1.07722e-12, 5e-12]
LEVELS = ("rise", "fall", "quiet")
THRESHOLDS = {f"{kind}_{edge}": value for kind, value in
              (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
              for edge in ("rise", "fall")}
THRESHOLDS["slew_derate"] = 1.0
CELL = "sky130_fd_sc_hd__buf_8"


def table(slew_step, load_step):
    return {"index_1": INDEX, "index_2": LOADS,
            "values": [[slew_step * (row + 1) + load_step * column for column in range(len(LOADS))]
                       for row in range(len(INDEX))]}


# tables whose values are easy to find by hand: row i, column j holds a (i + 1) + b j
ARC = {"related_pin": "A", "timing_sense": "positive_unate",
       "cell_rise": table(1e-10, 1e-9), "rise_transition": table(2e-10, 1e-9),
       "cell_fall": table(0.5e-10, 0.5e-9), "fall_transition": table(1e-10, 0.5e-9)}


def pairs_of(stimuli, first, second):
    return {(stimulus.edges[first], stimulus.edges[second]) for stimulus in stimuli}


def kinds_of(stimuli):
    """Slews of each kind of pattern, by the names that the sets give."""
    found = {}
    for stimulus in stimuli:
        words = stimulus.name.split("_")
        kind = "mixed" if words[1].startswith("mixed") else words[-2] if words[1].startswith("w") else words[1]
        found.setdefault(kind, set()).add(stimulus.slew)
    return found


# covering array

@pytest.mark.parametrize("wires", [4, 6])
def test_every_pair_of_wires_sees_all_nine_pairs_of_levels(wires):
    sets = bus_sets(wires, INDEX)
    for name in ("selection", "check"):
        mixed = [stimulus for stimulus in sets[name] if "_mixed" in stimulus.name]
        for first, second in combinations(range(wires), 2):
            assert pairs_of(mixed, first, second) == set(product(LEVELS, repeat=2)), (name, first, second)
        assert all(stimulus.switching() for stimulus in sets[name])


def test_the_array_literals_cover_every_pair_and_never_rest_on_all_wires():
    assert len(FOUR_WIRES) == 9 and len(SIX_WIRES) <= 12
    for rows, widths in ((FOUR_WIRES, (3, 4)), (SIX_WIRES, (5, 6))):
        for width in widths:
            cut = [row[:width] for row in rows]
            assert not any(set(row) == {"q"} for row in cut), width
            for first, second in combinations(range(width), 2):
                assert len({(row[first], row[second]) for row in cut}) == 9, (width, first, second)


def test_narrow_buses_take_the_first_columns_without_a_quiet_row():
    assert covering_rows(2) == [pair for pair in product(LEVELS, repeat=2) if pair != ("quiet", "quiet")]
    assert covering_rows(1) == [("rise",), ("fall",)]
    assert len(covering_rows(5)) == len(SIX_WIRES)


def test_a_bus_wider_than_the_arrays_is_refused():
    with pytest.raises(IpmorError, match="a bus of 7 wires is wider than the covering arrays"):
        bus_sets(7, INDEX)


def test_a_set_missing_one_pair_of_levels_is_refused():
    check = bus_sets(4, INDEX)["check"]
    check_pairs("check", check, 4)
    lacking = [stimulus for stimulus in check if (stimulus.edges[0], stimulus.edges[3]) != ("rise", "fall")]
    assert 0 < len(lacking) < len(check)
    with pytest.raises(IpmorError, match="check set: wires w0 and w3 never see rise and fall together"):
        check_pairs("check", lacking, 4)


# slews

@pytest.mark.parametrize("sets", [bus_sets(4, INDEX), bus_sets(6, INDEX), mesh_sets(16, INDEX)],
                         ids=["bus4", "bus6", "mesh16"])
def test_selection_and_check_slews_span_the_index_and_never_meet(sets):
    selection = sorted({stimulus.slew for stimulus in sets["selection"]})
    check = sorted({stimulus.slew for stimulus in sets["check"]})
    assert selection == pytest.approx(INDEX, rel=1e-9)
    assert check == pytest.approx(MIDPOINTS, rel=1e-9)
    assert selection[0] == pytest.approx(10e-12) and selection[-1] == pytest.approx(10e-9)
    assert check[-1] == pytest.approx(5.623e-9, rel=1e-3)
    assert all(abs(slew - point) > 0.1 * point for slew in check for point in INDEX)
    for name in ("selection", "check"):
        found = kinds_of(sets[name])
        assert len(found) == 4 and all(len(slews) == 2 for slews in found.values()), (name, found)


def test_each_victim_plays_both_edges_once_per_kind():
    for name, stimuli in bus_sets(4, INDEX).items():
        for kind in ("quiet", "same", "opposite"):
            chosen = [stimulus for stimulus in stimuli if f"_{kind}_" in stimulus.name]
            victims = sorted((int(stimulus.name.split("_")[1][1:]), stimulus.name.split("_")[2]) for stimulus in chosen)
            assert victims == sorted(product(range(4), ("rise", "fall"))), (name, kind)


def test_names_are_unique_and_readable():
    sets = bus_sets(4, INDEX)
    names = [stimulus.name for stimulus in sets["selection"] + sets["check"]]
    assert len(set(names)) == len(names)
    assert {"chk_mixed3_5623ps", "sel_w1_rise_opposite_3162ps", "sel_w0_rise_quiet_10ps"} <= set(names)


def test_counts_stay_within_the_budget():
    bus = bus_sets(4, INDEX)
    mesh = mesh_sets(16, INDEX)
    for name in ("selection", "check"):
        assert len(bus[name]) == 42 <= 64
        assert len(mesh[name]) == 16 <= 32


@pytest.mark.parametrize("index, message", [(INDEX[:4], "has 4 points, the bus sets need 5 to 8"),
                                            (INDEX + [31.6e-9, 100e-9], "has 9 points"),
                                            (INDEX[:5] + INDEX[4:5], "repeated point")])
def test_an_index_the_sets_cannot_span_is_refused(index, message):
    with pytest.raises(IpmorError, match=message):
        bus_sets(4, index)


# quick set

def test_the_quick_set_is_sixteen_of_the_check_set_and_always_the_same():
    check = bus_sets(4, INDEX)["check"]
    quick = bus_quick(check)
    assert len(quick) == QUICK and all(stimulus in check for stimulus in quick)
    assert bus_quick(bus_sets(4, INDEX)["check"]) == quick
    assert all("_mixed" in stimulus.name or "_opposite_" in stimulus.name for stimulus in quick)
    left = [stimulus for stimulus in check if stimulus not in quick
            and ("_mixed" in stimulus.name or "_opposite_" in stimulus.name)]
    assert min(stimulus.slew for stimulus in quick) >= max(stimulus.slew for stimulus in left)
    assert sum("_mixed" in stimulus.name and stimulus.slew > 5e-9 for stimulus in quick) == 9

    mesh = mesh_sets(16, INDEX)["check"]
    assert sorted(stimulus.name for stimulus in mesh_quick(mesh)) == sorted(stimulus.name for stimulus in mesh)
    assert mesh_quick(mesh) == mesh_quick(mesh_sets(16, INDEX)["check"])


def test_the_quarter_takes_every_kind_both_edges_and_the_slowest_slews():
    check = bus_sets(4, INDEX)["check"]
    chosen = quarter(check)
    assert [check.index(stimulus) for stimulus in chosen] == [0, 5, 10, 15, 16, 21, 26, 31, 32, 37]
    assert {kind for stimulus in chosen for kind in ("quiet", "same", "opposite", "mixed")
            if f"_{kind}" in stimulus.name} == {"quiet", "same", "opposite", "mixed"}
    assert max(stimulus.slew for stimulus in chosen) == max(stimulus.slew for stimulus in check)

    mesh = mesh_sets(16, INDEX)["check"]
    names = [stimulus.name for stimulus in quarter(mesh)]
    assert len(names) == 4 and {name.split("_")[2] for name in names} == {"rise", "fall"}
    assert len({name.split("_")[1] for name in names}) == 4
    assert max(stimulus.slew for stimulus in quarter(mesh)) == max(stimulus.slew for stimulus in mesh)
    with pytest.raises(IpmorError, match="empty"):
        quarter([])


# windows

def test_an_edge_takes_the_next_table_points_up():
    # 5.62 ns and 0.6 pF fall between points, so the 10 ns row and the 1.08 pF column are taken
    assert edge_time(ARC, "rise", 5.623e-9, 0.6e-12) == pytest.approx(7e-10 + 5e-9 + 14e-10 + 5e-9)
    assert edge_time(ARC, "fall", 10e-9, 5e-12) == pytest.approx(3.5e-10 + 3e-9 + 7e-10 + 3e-9)
    assert edge_time(ARC, "rise", 1e-9, 232.079e-15) == pytest.approx(5e-10 + 4e-9 + 10e-10 + 4e-9)
    with pytest.raises(IpmorError, match="input slew 1.2e-08 is beyond the last table point 1e-08"):
        edge_time(ARC, "rise", 12e-9, 1e-15)


def test_a_load_past_the_table_goes_on_from_the_last_interval():
    # 1 pF past the last column on a slope of 1 ns per 3.92278 pF: 0.25492 ns more in each table
    assert edge_time(ARC, "rise", 1e-9, 6e-12) == pytest.approx(6.5e-9 + 0.25492e-9 + 7e-9 + 0.25492e-9, rel=1e-5)
    assert edge_time(ARC, "fall", 1e-9, 6e-12) > edge_time(ARC, "fall", 1e-9, 5e-12)


def test_a_neighbour_switching_the_other_way_adds_its_coupling_to_the_load():
    even = dict(ARC, cell_rise=ARC["cell_fall"], rise_transition=ARC["fall_transition"])
    coupling = [[0.0, 0.5e-12, 0.0], [0.5e-12, 0.0, 0.3e-12], [0.0, 0.3e-12, 0.0]]
    loads = [0.3e-12, 0.3e-12, 0.3e-12]
    opposite, same, quiet = (Stimulus(name, edges, 1e-9) for name, edges in
                             (("opposite", ("rise", "fall", "rise")), ("same", ("rise", "rise", "rise")),
                              ("quiet", ("quiet", "fall", "quiet"))))
    found = timed([opposite, same, quiet], "cellx", even, loads, coupling)
    # wire 1 falls against two rising neighbours: 0.3 + 0.5 + 0.3 pF, read at the 5 pF point
    assert found[0].need == pytest.approx(edge_time(even, "fall", 1e-9, 1.1e-12) + MARGIN)
    assert found[0].need == pytest.approx(2.5e-10 + 3e-9 + 5e-10 + 3e-9 + MARGIN)
    assert found[0].need > timed([opposite], "cellx", even, loads)[0].need
    assert found[1].need == pytest.approx(edge_time(even, "rise", 1e-9, 0.3e-12) + MARGIN)
    assert found[2].need == pytest.approx(edge_time(even, "fall", 1e-9, 0.3e-12) + MARGIN)


def test_the_window_holds_the_slowest_edge_of_each_stimulus():
    stimuli = [Stimulus("both", ("rise", "fall"), 1e-9), Stimulus("falling", ("quiet", "fall"), 1e-9)]
    loads = [1e-12, 2e-15]
    found = timed(stimuli, "cellx", ARC, loads)
    slowest = max(edge_time(ARC, "rise", 1e-9, 1e-12), edge_time(ARC, "fall", 1e-9, 2e-15))
    assert found[0].window == found[0].need == pytest.approx(slowest + MARGIN)
    assert found[1].need == pytest.approx(edge_time(ARC, "fall", 1e-9, 2e-15) + MARGIN)
    assert found[0].cell == "cellx"
    # an inverting cell turns a rising input into a falling output
    inverted = timed(stimuli[1:], "cellx", dict(ARC, timing_sense="negative_unate"), loads)
    assert inverted[0].need == pytest.approx(edge_time(ARC, "rise", 1e-9, 2e-15) + MARGIN)
    with pytest.raises(IpmorError, match="stimulus both behind cellx: input slew 1.2e-08 is beyond"):
        timed([Stimulus("both", ("rise", "fall"), 12e-9)], "cellx", ARC, loads)


def small_session(tmp_path, stimuli, ideal=False):
    empty = tmp_path / "empty.spice"
    empty.write_text(".param vdd=1.4\n")
    env = Environment(header=empty, cells=empty, cell="cellx", vdd=1.4, step=1e-12, thresholds=THRESHOLDS,
                      receiver_caps={"rise": 1e-15, "fall": 1e-15},
                      driver_pins=("input", "output", "ground", "supply"))
    wires = [Wire("a", "a_drv", ("a_far",)), Wire("b", "b_drv", ("b_far",))]
    return Session("small", "* network\n", "reference", ["a_drv", "a_far", "b_drv", "b_far"], wires, stimuli, env,
                   ideal=ideal)


def tran_stops(text):
    return [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]


def test_a_window_too_short_for_its_slowest_edge_is_refused(tmp_path):
    stimulus = timed([Stimulus("slow", ("rise", "fall"), 10e-9)], "cellx", ARC, [1e-12, 1e-12])[0]
    text = deck(small_session(tmp_path, [stimulus]))
    assert tran_stops(text) == pytest.approx([START + input_crossing(stimulus, THRESHOLDS) + stimulus.window])

    short = replace(stimulus, window=0.5 * stimulus.need)
    message = (f"stimulus slow has a window of {short.window * 1e9:.3f} ns, and its slowest edge needs "
               f"{stimulus.need * 1e9:.3f} ns")
    with pytest.raises(IpmorError, match=message):
        deck(small_session(tmp_path, [short]))
    with pytest.raises(IpmorError, match=message):
        deck(small_session(tmp_path, [short], ideal=True))


def test_a_stimulus_with_no_edge_time_or_another_cell_is_refused(tmp_path):
    hand = Stimulus("hand", ("rise", "quiet"), 10e-9)
    with pytest.raises(IpmorError, match="stimulus hand has a window of .* and no time that its slowest edge needs"):
        deck(small_session(tmp_path, [hand]))
    other = timed([hand], "celly", ARC, [1e-12, 1e-12])
    with pytest.raises(IpmorError, match="stimulus hand was timed behind celly, not behind cellx"):
        deck(small_session(tmp_path, other))
    # ideal sources have no cell, so the fixed settle of the kind serves
    assert tran_stops(deck(small_session(tmp_path, [hand], ideal=True))) == pytest.approx([START + 10e-9 / 0.6 + 8e-9])


def test_stimulus_sets_of_a_bus_take_the_wire_and_its_receivers_as_load(monkeypatch):
    definition = layout.load_net("pair", CASES / "pair.toml")
    monkeypatch.setattr(sessions, "spef_path", lambda net, corner: FIXTURES / "pair.max.spef")
    data = {"corner": "case", "arcs": {CELL: [ARC]}, "cells": {CELL: {"inputs": ["A"], "output": "X"}},
            "receivers": {"sky130_fd_sc_hd__dfxtp_1": {"D": {"rise_capacitance": 1.5e-15,
                                                             "fall_capacitance": 1.6e-15}}}}
    sets = sessions.stimulus_sets(definition, data, CELL)
    network = sessions.read_spef(FIXTURES / "pair.max.spef", supply=definition.supply, pins=definition.spef_pins())
    wires = sessions.bus_wires(definition)
    loads = [network.totals[wire.net] + 1.6e-15 * len(wire.receivers) for wire in wires]
    for stimulus in sets["selection"] + sets["check"]:
        slowest = max(edge_time(ARC, stimulus.edges[k], stimulus.slew, loads[k]) for k in stimulus.switching())
        assert stimulus.window == stimulus.need == pytest.approx(slowest + MARGIN), stimulus.name
        assert stimulus.cell == CELL
    assert len(sets["quick"]) == QUICK and all(stimulus in sets["check"] for stimulus in sets["quick"])
    assert sessions.stimulus_sets(definition, data, CELL)["quick"] == sets["quick"]
