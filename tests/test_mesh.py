import re
import subprocess

import numpy as np
import pytest

from conftest import CASES, need_tool
from ipmor import IpmorError, layout, measure, playback
from ipmor.network import assemble, moment
from ipmor.playback import Environment, Session, Tap, measure_mesh, run_session
from ipmor.processes import usable_cores
from ipmor.reduce.prima import prima
from ipmor.reduce.shared import constant_modes
from ipmor.reference import netlist
from ipmor.report import worst_droop
from ipmor.spef import read_spef
from ipmor.stimuli import Stimulus, mesh_sets
from ipmor.measure import compare, summary

GRID = CASES / "grid.toml"
TWO = CASES / "mesh_two.spef"
PINS = {"pad0": ("pad", "pad0"), "pad1": ("pad", "pad1"), "tap0": ("tap", "tap0"), "tap1": ("tap", "tap1")}
THRESHOLDS = {f"{kind}_{edge}": value for kind, value in
              (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
              for edge in ("rise", "fall")}
THRESHOLDS["slew_derate"] = 1.0


def grid_text(old="", new="", count=1):
    text = GRID.read_text().replace('name = "grid"', 'name = "case"')
    if old:
        assert text.count(old) >= count, old
        text = text.replace(old, new, count)
    return text


def load_case(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return layout.load_net("case", path)


# net definition

REFUSED = {
    "mesh without a pad": ('role = "pad"\nlayer = "met4"\nat_um = [0.0, 15.88]', 'role = "tap"\nat_um = [0.0, -5.0]',
                           "net VPWR has no pad"),
    "pad on another net": ('name = "pad0"\nnet = "VPWR"', 'name = "pad0"\nnet = "VGND"',
                           "pad pad0 is on net VGND, which has no wire"),
    "pad off the net": ("at_um = [0.0, 15.88]", "at_um = [1.0, 15.88]", r"pad pad0 at \(1, 15.88\) um is off every wire"),
    "tap on another net": ('name = "tap1"\nnet = "VPWR"', 'name = "tap1"\nnet = "VDD"',
                           "tap tap1 is on net VDD, which has no wire"),
    "tap off the net": ("at_um = [20.0, 10.88]", "at_um = [20.0, 11.0]", r"tap tap1 at \(20, 11\) um is off every wire"),
    "tap on a via stack": ('role = "tap"\nat_um = [20.0, 10.88]', 'role = "tap"\nlayer = "met1"\nat_um = [40.0, 10.88]',
                           "sits on a via stack"),
    "bus role on a mesh": ('role = "tap"', 'role = "driver"', "role 'driver', which a mesh net does not take"),
    "mesh on the supply list": ("supply = []", 'supply = ["VPWR"]', "net VPWR is studied"),
    "pad layer not at the point": ('layer = "met4"\nat_um', 'layer = "met2"\nat_um', "has no met2 wire"),
    "stack downwards": ('bottom = "met1"\ntop = "met4"', 'bottom = "met4"\ntop = "met1"', "from a lower to a higher"),
    "no tap load": ("load_ff = 50.0", "load_ff = 0", "tap load_ff must be a positive number"),
    "two nets": ('net = "VPWR"\nlayer = "met4"\nwidth_um = 1.6\nfrom_um = [40.0',
                 'net = "VDD"\nlayer = "met4"\nwidth_um = 1.6\nfrom_um = [40.0', "a mesh is one net"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_mesh_definition_refused(tmp_path, case):
    old, new, message = REFUSED[case]
    with pytest.raises(IpmorError, match=message) as caught:
        load_case(tmp_path, grid_text(old, new))
    assert "case.toml" in str(caught.value)


def test_pad_at_a_crossing_names_its_layer(tmp_path):
    text = grid_text("layer = \"met4\"\nat_um = [0.0, 15.88]", "at_um = [0.0, 10.88]")
    with pytest.raises(IpmorError, match="is on met1 and met4; name its layer"):
        load_case(tmp_path, text)


def test_grid_pieces_are_loop_free_and_joined_at_every_crossing():
    net = layout.load_net("grid", GRID)
    pieces = net.pieces()
    assert [piece.name for piece in pieces] == ["VPWR_met1_0", "VPWR_met1_1", "VPWR_met4_2", "VPWR_met4_3"]
    assert all(len(piece.wires) == 1 for piece in pieces)
    assert [len(piece.stacks) for piece in pieces] == [2, 2, 0, 0]
    joins = [pin for pin in net.pins() if pin.role == "join"]
    assert len(joins) == 2 * len(net.crossings()) == 8
    nodes = {}
    for pin in joins:
        nodes.setdefault(pin.node, []).append(pin.piece)
    assert len(nodes) == 4
    for owners in nodes.values():
        assert len(owners) == 2 and owners[0].startswith("VPWR_met1") and owners[1].startswith("VPWR_met4")


def test_grid_def_has_via_stacks_of_the_kit_and_short_lines():
    net = layout.load_net("grid", GRID)
    text = layout.def_text(net)
    for via in ("M1M2_PR", "M2M3_PR", "M3M4_PR"):
        assert text.count(f") {via}") == 4
    assert max(len(line) for line in text.splitlines()) < 200
    assert "SPECIALNETS" not in text
    pins = re.findall(r"^- (\S+) \+ NET (\S+) \+ DIRECTION (\S+)", text, re.M)
    assert ("pad0", "VPWR_met4_2", "INPUT") in pins
    assert ("tap1", "VPWR_met1_1", "OUTPUT") in pins
    assert len(pins) == 11
    rail = net.wires[0]
    points = layout.path_points(rail, net.ports, net.path_step, [point for point, _ in net.crossings()])
    steps = [b[0] - a[0] for a, b in zip(points, points[1:])]
    assert max(steps) <= 10_000 and points[0] == (0, 0) and points[-1] == (40_000, 0)


# loaders

def test_mesh_loader_ties_pads_and_keeps_taps():
    network = read_spef(TWO, supply=(), pins=PINS)
    assert [port.name for port in network.ports] == ["tap0", "tap1"]
    assert sorted(network.nodes) == ["m:1", "m:2", "tap0", "tap1"]
    assert sorted(value for _, value in network.grounded_resistors) == [100.0, 300.0]
    matrices = assemble(network)
    assert constant_modes(matrices).shape[1] == 0
    assert np.linalg.matrix_rank(matrices.G.toarray()) == matrices.size


def test_mesh_reference_ties_pads_to_its_terminal():
    text, pins = netlist(TWO, supply=(), pins=PINS)
    assert pins == ["tap0", "tap1"]
    assert ".subckt reference tap0 tap1 ref" in text
    assert re.search(r"^R\d+ ref m_1 100.0000$", text, re.M) and re.search(r"^R\d+ m_1 ref 300.0000$", text, re.M)
    assert "pad" not in text.split("\n", 2)[2]


MESH_SPEF_REFUSED = [
    ("*P *5 O", "*P *5 O\n*P *5 O", "listed twice"),
    ("*5 tap1", "*5 tap9", "pin tap9 is not in the net definition"),
    ("1 *2 *1:1 100.0000\n", "", "pad pad0 has no resistor"),
    ("3 *1:1 2.0000", "3 *1:1 1e999", "not finite"),
]


@pytest.mark.parametrize("old, new, reason", MESH_SPEF_REFUSED)
def test_mesh_spef_refused_by_both_readers(tmp_path, old, new, reason):
    text = TWO.read_text()
    assert old in text
    path = tmp_path / "case.spef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(IpmorError, match=reason):
        read_spef(path, supply=(), pins=PINS)
    with pytest.raises(IpmorError, match=reason):
        netlist(path, supply=(), pins=PINS)


def test_a_node_cut_from_every_pad_is_refused(tmp_path):
    text = TWO.read_text().replace("4 *1:1 *1:2 200.0000", "4 *5 *1:2 200.0000")
    path = tmp_path / "case.spef"
    path.write_text(text)
    with pytest.raises(IpmorError, match="no resistive path to a pad"):
        read_spef(path, supply=(), pins=PINS)


def test_definition_pin_missing_from_the_spef_is_refused():
    pins = dict(PINS, tap2=("tap", "tap2"))
    with pytest.raises(IpmorError, match="tap2 of the net definition"):
        read_spef(TWO, supply=(), pins=pins)
    with pytest.raises(IpmorError, match="tap2 of the net definition"):
        netlist(TWO, supply=(), pins=pins)


def test_mesh_without_pad_is_refused():
    pins = dict(PINS, pad0=("tap", "pad0"), pad1=("tap", "pad1"))
    with pytest.raises(IpmorError, match="no pad"):
        read_spef(TWO, supply=(), pins=pins)
    with pytest.raises(IpmorError, match="no pad"):
        netlist(TWO, supply=(), pins=pins)


# reduction

def test_prima_on_a_mesh_matches_moments():
    matrices = assemble(read_spef(TWO, supply=(), pins=PINS))
    G, C, B = matrices.G.toarray(), matrices.C.toarray(), matrices.B
    start = np.linalg.solve(G, B)
    model = prima(matrices, 2)
    block = model.blocks[0]
    assert model.order == 4
    Z0 = B.T @ start
    Z1 = -B.T @ np.linalg.solve(G, C @ start)
    G_r, C_r, B_r = block.G, block.C, block.B
    assert np.allclose(B_r.T @ np.linalg.solve(G_r, B_r), Z0, rtol=1e-9, atol=0)
    assert np.allclose(-B_r.T @ np.linalg.solve(G_r, C_r @ np.linalg.solve(G_r, B_r)), Z1, rtol=1e-9, atol=0)

    one = prima(matrices, 1)
    G_r, B_r = one.blocks[0].G, one.blocks[0].B
    assert one.order == 2
    assert np.allclose(B_r.T @ np.linalg.solve(G_r, B_r), Z0, rtol=1e-9, atol=0)


# droop against a hand calculation

# the current of a tap flows through its own 50 ohm and then pad0 (100 ohm) and pad1 (300 ohm) in
# parallel; tap1 hangs off the shared node, so it sees the parallel part alone
HAND = {"tap0": playback.TAP_CURRENT * (50.0 + 100.0 * 300.0 / 400.0),
        "tap1": playback.TAP_CURRENT * (100.0 * 300.0 / 400.0)}


def test_droop_of_the_model_path_against_a_hand_calculation():
    matrices = assemble(read_spef(TWO, supply=(), pins=PINS))
    Z = matrices.B.T @ moment(matrices.G, matrices.C, matrices.B, 0.0)
    tap0 = matrices.ports.index("tap0")
    for name, expected in HAND.items():
        assert Z[matrices.ports.index(name), tap0] * playback.TAP_CURRENT == pytest.approx(expected, rel=1e-9)


def hand_environment(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".param vdd=1.4\n")
    return Environment(header=empty, cells=empty, cell="none", vdd=1.4, step=1e-12, thresholds=THRESHOLDS,
                       receiver_caps={"rise": 1e-15, "fall": 1e-15})


@pytest.mark.flow
def test_droop_of_the_reference_against_a_hand_calculation(tmp_path, monkeypatch):
    need_tool("ngspice")
    monkeypatch.setattr(playback, "BUILD", tmp_path)
    text, pins = netlist(TWO, supply=(), pins=PINS)
    stimulus = Stimulus("static", ("rise", "quiet"), 100e-12)
    session = Session("hand", text, "reference", pins, [Tap("tap0"), Tap("tap1")], [stimulus],
                      hand_environment(tmp_path), ideal=True, kind="mesh")
    run_session(session, tmp_path / "run")
    for name, expected in HAND.items():
        assert session.results[f"static/{name}"]["droop"] == pytest.approx(expected, rel=0.01)


# droop measurement

def test_a_tap_that_never_drops_has_no_droop():
    assert measure.droop([1.4, 1.4, 1.4], 1.4) == 0.0
    assert measure.droop([1.4, 1.41, 1.42], 1.4) == 0.0
    assert measure.droop([1.4, 1.3, 1.35], 1.4) == pytest.approx(0.1)


@pytest.mark.parametrize("wave", [[], [1.4, float("nan")]])
def test_a_garbled_tap_wave_is_refused(wave):
    with pytest.raises(IpmorError):
        measure.droop(wave, 1.4)


def test_droop_error_just_past_the_bound_and_the_floor():
    # 2% of 1.4 V is 28 mV, so a droop of 10 mV is judged against 28 mV
    assert measure.droop_error_pct(0.1049, 0.1, 1.4) < measure.BOUND < measure.droop_error_pct(0.1051, 0.1, 1.4)
    assert measure.droop_error_pct(0.0113, 0.01, 1.4) == pytest.approx(100 * 0.0013 / 0.028)
    assert measure.passes(measure.droop_error_pct(0.0113, 0.01, 1.4))
    assert not measure.passes(measure.droop_error_pct(0.0115, 0.01, 1.4))
    with pytest.raises(IpmorError):
        measure.droop_error_pct(None, 0.01, 1.4)


def test_worst_droop_is_picked_in_both_orders():
    first = {"s/tap0": {"droop": 0.05}, "s/tap1": {"droop": 0.07}}
    second = {"s/tap1": {"droop": 0.07}, "s/tap0": {"droop": 0.05}}
    assert worst_droop(first) == worst_droop(second) == ("s/tap1", 0.07)
    third = {"s/tap0": {"droop": 0.08}, "s/tap1": {"droop": 0.07}}
    assert worst_droop(third) == ("s/tap0", 0.08)
    reference = {"s/tap0": {"droop": 0.05}, "s/tap1": {"droop": 0.07}}
    model = {"s/tap0": {"droop": 0.06}, "s/tap1": {"droop": 0.07}}
    errors, _ = compare(reference, model, 1.4)
    assert summary(errors)["droop"]["point"] == "s/tap0"
    errors, _ = compare(model, reference, 1.4)
    assert summary(errors)["droop"]["point"] == "s/tap0"


@pytest.mark.flow
def test_a_raw_file_without_a_tap_vector_is_refused(tmp_path):
    need_tool("ngspice")
    deck = tmp_path / "deck.sp"
    deck.write_text("* one tap\nV1 tap0 0 1.4\nR1 tap0 0 1k\n.control\nset filetype=binary\ntran 1p 10p\n"
                    "write one.raw v(tap0)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, check=True)
    env = hand_environment(tmp_path)
    stimulus = Stimulus("one", ("rise", "quiet"), 100e-12)
    points = measure_mesh(tmp_path / "one.raw", stimulus, [Tap("tap0")], env, 1e-9, ideal=True)
    assert points["one/tap0"]["droop"] == 0.0
    with pytest.raises(IpmorError, match="no vector v\\(tap1\\)"):
        measure_mesh(tmp_path / "one.raw", stimulus, [Tap("tap0"), Tap("tap1")], env, 1e-9, ideal=True)
    with pytest.raises(IpmorError, match="no raw file"):
        measure_mesh(tmp_path / "none.raw", stimulus, [Tap("tap0")], env, 1e-9, ideal=True)


# stimuli

def test_mesh_check_set_shares_no_stimulus_with_selection():
    sets = mesh_sets(16, [10e-12, 31.6e-12, 100e-12, 316e-12, 1e-9])
    assert len(sets["selection"]) == len(sets["check"]) == 16
    chosen = {(stimulus.edges, stimulus.slew) for stimulus in sets["selection"]}
    assert not chosen & {(stimulus.edges, stimulus.slew) for stimulus in sets["check"]}
    everything = [s for s in sets["selection"] if s.name.startswith("sel_all_rise")]
    assert everything and all(edge == "rise" for edge in everything[0].edges)
    patterns = {tuple(i for i, edge in enumerate(s.edges) if edge != "quiet") for s in sets["check"]}
    assert patterns == {(10, 11, 14, 15), (0, 5, 10, 15), (0, 3, 6, 9, 12, 15), (3,)}
    with pytest.raises(IpmorError, match="square grid"):
        mesh_sets(15, [10e-12, 31.6e-12, 100e-12, 316e-12, 1e-9])


# mesh6 as extracted

MESH = "mesh6"
CORNER = "ss_100C_1v40"
CELL = "sky130_fd_sc_hd__buf_8"


def mesh_setup():
    from ipmor.corners import corner_file, spef_path
    from ipmor.liberty import load_corner
    from ipmor.sessions import (load_definition, load_net, net_environment, ports_of, recorded_step,
                                stimulus_sets)

    for path in (spef_path(MESH, CORNER), corner_file(CORNER)):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make extract corner first")
    data = load_corner(CORNER)
    definition = load_definition(MESH)
    env = net_environment(data, CELL, definition, recorded_step(data, MESH))
    return definition, env, stimulus_sets(definition, data, CELL), *load_net(MESH, CORNER)


@pytest.mark.flow
def test_mesh6_keeps_its_loops_and_free_nodes():
    definition, _, _, _, network, matrices = mesh_setup()
    assert matrices.size >= 300
    resistors = len(network.resistors) + len(network.grounded_resistors)
    # a spanning tree has one resistor per free node; a mesh of 6 by 6 crossings has 25 loops more
    assert resistors >= matrices.size + 25
    assert len(network.grounded_resistors) == 2
    assert sorted(matrices.ports) == sorted(port.name for port in definition.ports if port.role == "tap")


@pytest.mark.flow
@pytest.mark.xfail(strict=True, reason="drawn at 0.48 um rails and 1.6 um straps, mesh6 extracts to 1861.6 fF with the "
                   "kit's max rules, which have no area term, against Magic's 2172.4 fF, 16.7% apart "
                   "(check:capacitance:mesh6)")
def test_mesh6_magic_and_openrcx_capacitance_agree():
    import json
    from ipmor.corners import net_dir

    found = json.loads((net_dir(MESH) / "capacitance.json").read_text())
    assert list(found["nets"]) == ["VPWR"]
    assert found["nets"]["VPWR"]["diff_pct"] <= found["limit_pct"]


def fastest_rising(stimuli):
    """The rising stimulus of each check pattern at its faster slew, where the supply droops most."""
    found = {}
    for stimulus in stimuli:
        pattern = stimulus.name.split("_")[1]
        if "_rise_" in stimulus.name and (pattern not in found or stimulus.slew < found[pattern].slew):
            found[pattern] = stimulus
    return list(found.values())


@pytest.fixture(scope="module")
def mesh_played():
    import os
    from ipmor.playback import run_sessions
    from ipmor.sessions import ports_of, reference_session

    definition, env, sets, spef, _, _ = mesh_setup()
    taps = ports_of(definition)
    everything = [stimulus for stimulus in sets["selection"] if stimulus.name == "sel_all_rise_316ps"]
    rising = fastest_rising(sets["check"])
    names = [tap.name for tap in taps]
    shorted = (f".subckt ideal {' '.join(names)} ref\n"
               + "\n".join(f"Vshort{k} {name} ref 0" for k, name in enumerate(names)) + "\n.ends ideal\n")
    sessions = [
        reference_session("all", definition, spef, taps, everything, env),
        reference_session("check", definition, spef, taps, rising, env),
        Session("check-ideal", shorted, "ideal", names, taps, rising, env, kind="mesh"),
    ]
    done = run_sessions(sessions, usable_cores(), label="test mesh")
    return env, {session.name: session for session in done}


@pytest.mark.flow
def test_mesh6_reference_droops_at_every_tap_within_the_budget(mesh_played):
    env, done = mesh_played
    droops = {point: values["droop"] for point, values in done["all-reference"].results.items()}
    assert len(droops) == 16
    assert all(value > 0 for value in droops.values())
    worst = max(droops.values())
    assert 0.05 * env.vdd <= worst <= 0.10 * env.vdd, f"worst droop {worst * 1e3:.1f} mV"


def test_the_fastest_rising_part_holds_one_stimulus_of_each_check_pattern():
    from ipmor.stimuli import mesh_sets

    check = mesh_sets(16, [10e-12, 31.6e-12, 100e-12, 316e-12, 1e-9, 3.16e-9, 10e-9])["check"]
    names = [stimulus.name for stimulus in fastest_rising(check)]
    assert names == ["chk_farquadrant_rise_18ps", "chk_diagonal_rise_56ps", "chk_third_rise_56ps",
                     "chk_corner_rise_178ps"]


@pytest.mark.flow
def test_ideal_supply_model_misses_the_mesh_delay_row(mesh_played):
    # played on the fastest rising stimulus of each check pattern; on the whole check set the worst delay
    # errors of the ideal supply are at these stimuli
    env, done = mesh_played
    errors, missed = compare(done["check-reference"].results, done["check-ideal"].results, env.vdd)
    assert not missed
    result = summary(errors)
    assert result["delay"]["worst"] > measure.BOUND
    assert not result["passes"]
