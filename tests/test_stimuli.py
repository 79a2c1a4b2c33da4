from dataclasses import replace
from itertools import combinations, product
from math import sqrt
from pathlib import Path

import pytest

from conftest import CASES, FIXTURES
from ipmor import IpmorError, draws, layout, sessions, stimuli
from ipmor.playback import START, Environment, Session, Wire, deck, input_crossing
from ipmor.stimuli import (FOUR_WIRES, MARGIN, QUICK, RANDOM, SIX_WIRES, Stimulus, bus_quick, bus_sets,
                           check_neighbours, check_pairs, covering_rows, edge_time, mesh_quick, mesh_sets,
                           neighbour_patterns, share, timed)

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
    """Slews of each kind of pattern that plays at two slews, by the names that the sets give."""
    found = {}
    for stimulus in stimuli:
        if stimulus.part not in ("victim", "mixed", "taps"):
            continue
        words = stimulus.name.split("_")
        kind = "mixed" if words[1].startswith("mixed") else words[-2] if words[1].startswith("w") else words[1]
        found.setdefault(kind, set()).add(stimulus.slew)
    return found


def two_slew_kinds(stimuli):
    return [stimulus for stimulus in stimuli if stimulus.part in ("victim", "mixed", "taps")]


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
    selection = sorted({stimulus.slew for stimulus in two_slew_kinds(sets["selection"])})
    check = sorted({stimulus.slew for stimulus in two_slew_kinds(sets["check"])})
    assert selection == pytest.approx(INDEX, rel=1e-9, abs=0)
    assert check == pytest.approx(MIDPOINTS, rel=1e-9, abs=0)
    assert selection[0] == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert selection[-1] == pytest.approx(10e-9, rel=1e-6, abs=0)
    assert check[-1] == pytest.approx(5.623e-9, rel=1e-3, abs=0)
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
    # 336 neighbour combinations are 252 stimuli, because a victim with an opposite neighbour is that neighbour's
    # victim too, and 31 of them are victim or mixed stimuli already; sel_mixed6_316ps repeats a victim stimulus
    assert len(bus["selection"]) == 24 + 18 + 48 + 252 - 31 == 311
    assert len({(stimulus.edges, stimulus.slew) for stimulus in bus["selection"]}) == 310
    assert len({(stimulus.edges, stimulus.slew) for stimulus in bus["check"]}) == 91
    assert len(bus["check"]) == 24 + 18 + 48 + 1 == 91 <= 96
    for name in ("selection", "check"):
        assert len(mesh[name]) == 16 <= 32


@pytest.mark.parametrize("index, message", [(INDEX[:4], "has 4 points, the bus sets need 5 to 8"),
                                            (INDEX + [31.6e-9, 100e-9], "has 9 points"),
                                            (INDEX[:5] + INDEX[4:5], "repeated point")])
def test_an_index_the_sets_cannot_span_is_refused(index, message):
    with pytest.raises(IpmorError, match=message):
        bus_sets(4, index)


# neighbour combinations

def test_every_victim_sees_every_neighbour_combination_on_both_edges_at_every_index_slew():
    selection = bus_sets(4, INDEX)["selection"]
    seen = {(stimulus.edges, stimulus.slew) for stimulus in selection}
    combinations_seen = 0
    for slew in INDEX:
        for victim in range(4):
            sides = [other for other in (victim - 1, victim + 1) if 0 <= other < 4]
            for edge in ("rise", "fall"):
                for levels in product(("quiet", "same", "opposite"), repeat=len(sides)):
                    edges = ["quiet"] * 4
                    edges[victim] = edge
                    for other, level in zip(sides, levels):
                        if level != "quiet":
                            edges[other] = edge if level == "same" else {"rise": "fall", "fall": "rise"}[edge]
                    assert (tuple(edges), slew) in seen, (victim, edge, levels, slew)
                    combinations_seen += 1
    assert combinations_seen == 24 * 2 * 7 == 336


def test_neighbour_letters_name_the_left_and_right_neighbours():
    assert neighbour_patterns(4, 1, "rise")[5] == ("so", ("rise", "rise", "fall", "quiet"))
    assert neighbour_patterns(4, 0, "fall") == [("q", ("fall", "quiet", "quiet", "quiet")),
                                                ("s", ("fall", "fall", "quiet", "quiet")),
                                                ("o", ("fall", "rise", "quiet", "quiet"))]
    assert neighbour_patterns(1, 0, "rise") == [("alone", ("rise",))]
    names = {stimulus.name for stimulus in bus_sets(4, INDEX)["selection"]}
    assert {"sel_w1_rise_qo_1000ps", "sel_w0_fall_s_3162ps"} <= names


def test_a_set_missing_one_neighbour_combination_is_refused():
    selection = bus_sets(4, INDEX)["selection"]
    check_neighbours("selection", selection, 4, INDEX)
    lacking = [stimulus for stimulus in selection if stimulus.name != "sel_w1_rise_qo_1000ps"]
    assert len(lacking) == len(selection) - 1
    with pytest.raises(IpmorError, match="selection set: wire w1 rise with neighbours qo never plays at 1000ps"):
        check_neighbours("selection", lacking, 4, INDEX)
    # the check set plays no neighbour combination at the index points
    with pytest.raises(IpmorError, match="check set: wire w0 rise with neighbours q never plays at 10ps"):
        check_neighbours("check", bus_sets(4, INDEX)["check"], 4, INDEX)


# fixed random parts and cases

def test_the_random_parts_reproduce_from_their_seeds():
    found = draws.parts(stimuli.CASES[4])
    assert found == RANDOM[4]
    assert {name: len(rows) for name, rows in found.items()} == {"selection": 48, "check": 48}
    # the committed block is exactly what the generator writes
    assert draws.listing(found) in Path(stimuli.__file__).read_text()
    assert draws.draw(draws.SEEDS["selection"]) != draws.draw(draws.SEEDS["check"])


def test_the_random_parts_share_no_stimulus_with_each_other_or_any_other_pattern():
    sets = bus_sets(4, INDEX)
    parts = {}
    for name, stimuli in sets.items():
        for stimulus in stimuli:
            parts.setdefault((name, stimulus.part), set()).add((stimulus.edges, stimulus.slew))
    selection, check = parts["selection", "random"], parts["check", "random"]
    assert len(selection) == len(check) == 48
    assert not selection & check
    for key, found in parts.items():
        if key[1] != "random":
            assert not found & (selection | check), key
    assert all(any(edge != "quiet" for edge in edges) for edges, _ in selection | check)
    slews = [slew for _, slew in selection | check]
    assert min(slews) >= INDEX[0] and max(slews) <= INDEX[-1]
    # a log-uniform draw puts about a third of the slews in each decade-and-a-half of the index
    assert 16 <= sum(slew < 0.316e-9 for slew in slews) <= 48 and 16 <= sum(slew > 1e-9 for slew in slews) <= 48


def test_the_draw_keeps_off_the_slews_of_the_other_patterns():
    kept = draws.kept_slews()
    assert kept == {10, 18, 32, 56, 100, 178, 316, 562, 1000, 1778, 3162, 5623, 10000}
    for seed in (1, 2, 3):
        rows = draws.draw(seed, count=200)
        assert len(set(rows)) == 200 and not {slew for _, slew in rows} & kept
        assert all(set(letters) != {"q"} and len(letters) == 4 for letters, _ in rows)
    taken = draws.draw(7, count=5)
    assert not set(draws.draw(7, taken=taken, count=5)) & set(taken)


def test_the_generator_refuses_a_file_without_its_block(tmp_path):
    target = tmp_path / "stimuli.py"
    target.write_text("RANDOM = {}\n")
    with pytest.raises(IpmorError, match="no single block from '# random part, begin'"):
        draws.write(target)
    target.write_text("x = 1\n# random part, begin\nold\n# random part, end\ny = 2\n")
    draws.write(target)
    text = target.read_text()
    assert text.startswith("x = 1\n# random part, begin\n") and text.endswith("# random part, end\ny = 2\n")
    assert "old" not in text and draws.listing(draws.parts(stimuli.CASES[4])) in text


def test_the_case_of_the_fifth_review_is_in_the_check_set_alone():
    sets = bus_sets(4, INDEX)
    case = [stimulus for stimulus in sets["check"] if stimulus.part == "case"]
    assert [(stimulus.name, stimulus.edges, stimulus.slew) for stimulus in case] == [
        ("chk_case0_rqfr_1922ps", ("rise", "quiet", "fall", "rise"), 1.922e-9)]
    assert not any((stimulus.edges, stimulus.slew) == (case[0].edges, case[0].slew) for stimulus in sets["selection"])
    assert sets["check"][-1] == case[0]


@pytest.mark.parametrize("rows, message", [
    ((("rqfr", 9),), "random stimulus 0 at 9 ps lies outside the input-slew index 10 ps to 10000 ps"),
    ((("rqfr", 10001),), "random stimulus 0 at 10001 ps lies outside"),
    ((("rqf", 100),), r"random stimulus 0 \(rqf\) is not an edge pattern of 4 wires"),
    ((("rqxr", 100),), r"random stimulus 0 \(rqxr\) is not an edge pattern"),
    ((("rrrr", 100), ("qqqq", 200)), r"random stimulus 1 \(qqqq\) is not an edge pattern of 4 wires with one "),
])
def test_a_garbled_fixed_stimulus_is_refused(monkeypatch, rows, message):
    monkeypatch.setitem(stimuli.RANDOM, 4, {"selection": rows, "check": RANDOM[4]["check"]})
    with pytest.raises(IpmorError, match=message):
        bus_sets(4, INDEX)


def test_fixed_stimuli_at_the_ends_of_the_index_are_taken(monkeypatch):
    monkeypatch.setitem(stimuli.RANDOM, 4, {"selection": (("rqfr", 10), ("fqrf", 10000)),
                                            "check": RANDOM[4]["check"]})
    ends = [stimulus for stimulus in bus_sets(4, INDEX)["selection"] if stimulus.part == "random"]
    assert [stimulus.slew for stimulus in ends] == pytest.approx([10e-12, 10e-9], rel=1e-12, abs=0)


def test_a_fixed_stimulus_in_both_sets_is_refused(monkeypatch):
    monkeypatch.setitem(stimuli.RANDOM, 4, {"selection": RANDOM[4]["selection"] + (("rqfr", 1922),),
                                            "check": RANDOM[4]["check"]})
    with pytest.raises(IpmorError, match="the selection and check sets share a stimulus: rise, quiet, fall, rise "
                                         "at 1922ps"):
        bus_sets(4, INDEX)


def test_a_bus_of_another_width_has_no_fixed_part():
    for wires in (2, 6):
        sets = bus_sets(wires, INDEX)
        assert not any(stimulus.part in ("random", "case") for stimulus in sets["selection"] + sets["check"])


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


def test_the_share_takes_every_kind_both_edges_the_slowest_slews_and_the_case():
    check = bus_sets(4, INDEX)["check"]
    chosen = share(check)
    # every fourth place down the diagonal, less every other random stimulus among them (47, 53, 63, 69, 79, 85)
    assert [check.index(stimulus) for stimulus in chosen] == [0, 5, 10, 15, 16, 21, 26, 31, 32, 37, 42, 48, 58, 64,
                                                            74, 80, 90]
    assert {kind for stimulus in chosen for kind in ("quiet", "same", "opposite", "mixed")
            if f"_{kind}" in stimulus.name} == {"quiet", "same", "opposite", "mixed"}
    assert max(stimulus.slew for stimulus in two_slew_kinds(chosen)) == max(stimulus.slew for stimulus in
                                                                           two_slew_kinds(check))
    assert sum(stimulus.part == "random" for stimulus in chosen) == 6
    assert chosen[-1].part == "case"

    mesh = mesh_sets(16, INDEX)["check"]
    names = [stimulus.name for stimulus in share(mesh)]
    assert len(names) == 4 and {name.split("_")[2] for name in names} == {"rise", "fall"}
    assert len({name.split("_")[1] for name in names}) == 4
    assert max(stimulus.slew for stimulus in share(mesh)) == max(stimulus.slew for stimulus in mesh)
    with pytest.raises(IpmorError, match="empty"):
        share([])


# windows

def test_an_edge_takes_the_next_table_points_up():
    # 5.62 ns and 0.6 pF fall between points, so the 10 ns row and the 1.08 pF column are taken
    assert edge_time(ARC, "rise", 5.623e-9, 0.6e-12) == pytest.approx(7e-10 + 5e-9 + 14e-10 + 5e-9, rel=1e-6, abs=0)
    assert edge_time(ARC, "fall", 10e-9, 5e-12) == pytest.approx(3.5e-10 + 3e-9 + 7e-10 + 3e-9, rel=1e-6, abs=0)
    assert edge_time(ARC, "rise", 1e-9, 232.079e-15) == pytest.approx(5e-10 + 4e-9 + 10e-10 + 4e-9, rel=1e-6, abs=0)
    with pytest.raises(IpmorError, match="input slew 1.2e-08 is beyond the last table point 1e-08"):
        edge_time(ARC, "rise", 12e-9, 1e-15)


def test_a_load_past_the_table_goes_on_from_the_last_interval():
    # 1 pF past the last column on a slope of 1 ns per 3.92278 pF: 0.25492 ns more in each table
    assert edge_time(ARC, "rise", 1e-9, 6e-12) == pytest.approx(6.5e-9 + 0.25492e-9 + 7e-9 + 0.25492e-9,
                                                                 rel=1e-5, abs=0)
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
    assert found[0].need == pytest.approx(edge_time(even, "fall", 1e-9, 1.1e-12) + MARGIN, rel=1e-6, abs=0)
    assert found[0].need == pytest.approx(2.5e-10 + 3e-9 + 5e-10 + 3e-9 + MARGIN, rel=1e-6, abs=0)
    assert found[0].need > timed([opposite], "cellx", even, loads)[0].need
    assert found[1].need == pytest.approx(edge_time(even, "rise", 1e-9, 0.3e-12) + MARGIN, rel=1e-6, abs=0)
    assert found[2].need == pytest.approx(edge_time(even, "fall", 1e-9, 0.3e-12) + MARGIN, rel=1e-6, abs=0)


def test_the_window_holds_the_slowest_edge_of_each_stimulus():
    stimuli = [Stimulus("both", ("rise", "fall"), 1e-9), Stimulus("falling", ("quiet", "fall"), 1e-9)]
    loads = [1e-12, 2e-15]
    found = timed(stimuli, "cellx", ARC, loads)
    slowest = max(edge_time(ARC, "rise", 1e-9, 1e-12), edge_time(ARC, "fall", 1e-9, 2e-15))
    assert found[0].window == found[0].need == pytest.approx(slowest + MARGIN, rel=1e-6, abs=0)
    assert found[1].need == pytest.approx(edge_time(ARC, "fall", 1e-9, 2e-15) + MARGIN, rel=1e-6, abs=0)
    assert found[0].cell == "cellx"
    # an inverting cell turns a rising input into a falling output
    inverted = timed(stimuli[1:], "cellx", dict(ARC, timing_sense="negative_unate"), loads)
    assert inverted[0].need == pytest.approx(edge_time(ARC, "rise", 1e-9, 2e-15) + MARGIN, rel=1e-6, abs=0)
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
    stop = START + input_crossing(stimulus, THRESHOLDS) + stimulus.window
    assert tran_stops(text) == pytest.approx([stop], rel=1e-6, abs=0)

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
    stops = tran_stops(deck(small_session(tmp_path, [hand], ideal=True)))
    assert stops == pytest.approx([START + 10e-9 / 0.6 + 8e-9], rel=1e-6, abs=0)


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
        assert stimulus.window == stimulus.need == pytest.approx(slowest + MARGIN, rel=1e-6, abs=0), stimulus.name
        assert stimulus.cell == CELL
    assert len(sets["quick"]) == QUICK and all(stimulus in sets["check"] for stimulus in sets["quick"])
    assert sessions.stimulus_sets(definition, data, CELL)["quick"] == sets["quick"]
