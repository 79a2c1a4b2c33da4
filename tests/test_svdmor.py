import os
import re
import subprocess

import numpy as np
import pytest
import scipy.linalg
import scipy.sparse as sparse

from conftest import CASES, need_tool
from ipmor import IpmorError, measure
from ipmor.network import Matrices, assemble
from ipmor.realise import eigenbasis, subcircuit
from ipmor.reduce import elmore
from ipmor.reduce.demor import port_sum
from ipmor.reduce.prima import krylov_basis, prima
from ipmor.reduce.shared import constant_modes, remainder_basis
from ipmor.reduce.svdmor import group_ends, rounded_rank, svdmor
from ipmor.reduce.transfer import dc_moment, elmore_time
from ipmor.spef import read_spef

TWO = CASES / "wires_two.spef"
THRESHOLDS = {f"{kind}_{edge}": value for kind, value in
              (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
              for edge in ("rise", "fall")}
THRESHOLDS["slew_derate"] = 1.0


def response(model, s):
    """Port impedance of a model at a real point s, summed over its blocks."""
    return port_sum(model, lambda block: block.L.T @ np.linalg.solve(block.G + s * block.C, block.B))


def full_response(matrices, s):
    G, C = matrices.G.toarray(), matrices.C.toarray()
    return matrices.B.T @ np.linalg.solve(G + s * C, matrices.B)


@pytest.fixture(scope="module")
def two():
    return assemble(read_spef(TWO, supply=()))


@pytest.fixture(scope="module")
def rc_two():
    return assemble(read_spef(CASES / "rc_two.spef", supply=()))


# the DC moment of the remainder

def test_dc_moment_of_the_remainder_against_a_hand_calculation(two):
    Ra, Rb = 100.0, 300.0
    Ca1, Ca2, Cb1, Cb2, Cc = 2e-15, 3e-15, 5e-15, 4e-15, 1.5e-15
    # a unit current into a_drv ramps both wires at the rates that the wire capacitances give
    wires = np.array([[Ca1 + Ca2 + Cc, -Cc], [-Cc, Cb1 + Cb2 + Cc]])
    ramp_a, ramp_b = np.linalg.solve(wires, [1.0, 0.0])
    through_a = 1.0 - Ca1 * ramp_a
    through_b = Cb1 * ramp_b
    # unknowns a_drv, a_far, b_drv, b_far: the drops across each resistor, and no charge on either constant mode
    equations = np.array([[1, -1, 0, 0], [0, 0, -1, 1], [Ca1, Ca2 + Cc, 0, -Cc], [0, -Cc, Cb1, Cb2 + Cc]])
    column = np.linalg.solve(equations, [Ra * through_a, Rb * through_b, 0.0, 0.0])

    N = constant_modes(two)
    H = dc_moment(two, N)
    assert two.ports == ["a_drv", "a_far", "b_drv", "b_far"]
    assert np.allclose(H[:, 0], column, rtol=1e-9, atol=0)
    assert np.allclose(H, H.T, rtol=1e-9)
    assert abs(H[0, 0] - 2 * column[0]) > 0.1 * abs(column[0])


def test_constant_modes_are_one_per_floating_wire(two):
    N = constant_modes(two)
    assert N.shape == (4, 2)
    assert abs(N.T @ (two.G @ N)).max() == 0.0
    assert np.allclose(N.T @ N, np.eye(2))


def test_elmore_time_grounds_every_driver(two):
    # a_far discharges through 100 ohm into the grounded a_drv, b_far through 300 ohm,
    # and the coupling joins the two
    tau, port = elmore_time(two)
    G = np.array([[1 / 100, 0.0], [0.0, 1 / 300]])
    C = np.array([[3e-15 + 1.5e-15, -1.5e-15], [-1.5e-15, 4e-15 + 1.5e-15]])
    expected = np.linalg.solve(G, C @ np.ones(2))
    assert port == "b_far" and tau == pytest.approx(expected[1], rel=1e-9, abs=0)


# the shared block

@pytest.mark.parametrize("moments", [1, 2])
def test_the_remainder_basis_spans_the_krylov_space(rc_two, moments):
    N = constant_modes(rc_two)
    V = krylov_basis(rc_two, moments)
    rest = remainder_basis(rc_two, N, V)
    assert abs(N.T @ (rc_two.C @ V)).max() < 1e-12 * abs(rc_two.C).max()
    assert rest.shape[1] == V.shape[1]
    assert np.allclose(scipy.linalg.subspace_angles(rest, V), 0.0, atol=1e-7)


def test_prima_with_a_shared_block_matches_plain_prima(rc_two):
    model = prima(rc_two, 2)
    assert [block.order for block in model.blocks] == [2, 8] and model.order == 10
    shared = model.blocks[0]
    assert not shared.G.any() and shared.inputs == shared.outputs == tuple(rc_two.ports)
    for s in (1e8, 1e10):
        assert np.allclose(response(model, s), full_response(rc_two, s), rtol=1e-6)


# SVDMOR

def test_rank_is_raised_to_the_end_of_its_group():
    values = np.array([3.0, 3.0, 3.0, 2.0, 2.0, 1.0])
    assert [rounded_rank(values, k) for k in range(1, 7)] == [3, 3, 3, 5, 5, 6]
    assert group_ends(values) == [3, 5, 6]
    nudged = values + np.array([0.0, -1e-15, 1e-15, 0.0, -1e-15, 0.0])
    nudged = np.sort(nudged)[::-1]
    assert [rounded_rank(nudged, k) for k in range(1, 7)] == [3, 3, 3, 5, 5, 6]
    # just past the group tolerance a value stands alone
    apart = np.array([3.0, 3.0 * (1 - 1.01e-6), 1.0])
    assert rounded_rank(apart, 1) == 1
    within = np.array([3.0, 3.0 * (1 - 0.99e-6), 1.0])
    assert rounded_rank(within, 1) == 2
    with pytest.raises(IpmorError):
        rounded_rank(values, 7)


@pytest.mark.parametrize("point", ["dc", "sr"])
def test_svdmor_port_map_is_symmetric_and_realises_passively(rc_two, point):
    model = svdmor(rc_two, 1, 2, point)
    assert model.settings["rank"] == 1
    for block in model.blocks:
        assert np.allclose(block.B, block.L)
        assert np.linalg.eigvalsh(block.C).min() > 0
        assert np.linalg.eigvalsh(block.G).min() > -1e-9 * max(abs(block.G).max(), 1e-30)
        eigenbasis(block)
    text, counts = subcircuit(model, "model")
    assert counts["states"] == model.order


@pytest.mark.parametrize("point", ["dc", "sr"])
def test_svdmor_with_every_port_is_prima(rc_two, point):
    full = svdmor(rc_two, len(rc_two.ports), 2, point)
    plain = prima(rc_two, 2)
    assert full.order == plain.order
    for s in (1e8, 1e9, 1e10):
        assert np.allclose(response(full, s), response(plain, s), rtol=1e-9)


# Elmore

def ladder(segments, ohms, farads, receivers):
    """A uniform RC line: driver at node 0, a capacitor at every other node, receivers by node."""
    size = segments + 1
    G = np.zeros((size, size))
    for k in range(segments):
        G[k:k + 2, k:k + 2] += np.array([[1, -1], [-1, 1]]) / ohms
    C = np.diag([0.0] + [farads] * segments)
    ports = ["drv"] + [f"r{node}" for node in receivers]
    B = np.zeros((size, len(ports)))
    B[0, 0] = 1.0
    for k, node in enumerate(receivers, 1):
        B[node, k] = 1.0
    return Matrices(G=sparse.csc_matrix(G), C=sparse.csc_matrix(C), B=B, ports=ports,
                    roles=["driver"] + ["receiver"] * len(receivers), nodes=[str(k) for k in range(size)])


def test_elmore_of_a_uniform_line_against_the_closed_form():
    segments, ohms, farads = 40, 50.0, 2e-15
    matrices = ladder(segments, ohms, farads, [10, segments])
    found = elmore.estimates(matrices, "drv", ["r10", f"r{segments}"], THRESHOLDS, "rise")
    far = ohms * farads * segments * (segments + 1) / 2
    middle = ohms * farads * (10 * 11 / 2 + 10 * (segments - 10))
    assert found[f"r{segments}"]["wire"] == pytest.approx(far, rel=1e-3, abs=0)
    assert found["r10"]["wire"] == pytest.approx(middle, rel=1e-3, abs=0)
    assert found["r10"]["spread"] < found[f"r{segments}"]["spread"]


@pytest.mark.parametrize("near_scale, far_scale, worst", [(1.3, 0.9, "s/r2"), (1.05, 0.8, "s/r20")])
def test_elmore_worst_is_picked_in_both_orders(near_scale, far_scale, worst):
    matrices = ladder(20, 1000.0, 10e-15, [2, 20])
    found = elmore.estimates(matrices, "drv", ["r2", "r20"], THRESHOLDS, "fall")
    reference = {"s/r2": near_scale * found["r2"]["wire"], "s/r20": far_scale * found["r20"]["wire"]}
    errors = {point: measure.error_pct(found[point[2:]]["wire"], value) for point, value in reference.items()}
    for ordered in (errors, dict(reversed(list(errors.items())))):
        assert measure.worst(ordered)[0] == worst


def test_receiver_slew_adds_in_quadrature():
    assert elmore.receiver_slew(30e-12, 40e-12) == pytest.approx(50e-12, rel=1e-6, abs=0)
    assert elmore.receiver_slew(30e-12, 0.0) == pytest.approx(30e-12, rel=1e-6, abs=0)


# the constant modes played back

OP_DECK = """* constant modes of {name}
.include header.spice
.include cells.spice
.include network.spice
.options klu
VPWR vpwr 0 {{vdd}}
{drivers}
{loads}
Xnetwork {ports} 0 {subcircuit}
.control
op
print {vectors} i(VPWR)
.endc
.end
"""


def held_high(tmp_path, name, network, subcircuit, ports, wires, env):
    """Receiver levels and supply current with every driver input held at VDD, from an operating point."""
    from ipmor.playback import driver_line

    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(env.header.read_text())
    (folder / "cells.spice").write_text(env.cells.read_text())
    (folder / "network.spice").write_text(network)
    drivers, loads, receivers = [], [], []
    for k, wire in enumerate(wires):
        drivers.append(f"Vin{k} in{k} 0 {env.vdd}")
        drivers.append(driver_line(f"driver{k}", env, f"in{k}", wire.driver, "vpwr"))
        for receiver in wire.receivers:
            loads.append(f"Cload_{receiver} {receiver} 0 1f")
            receivers.append(receiver)
    (folder / "deck.sp").write_text(OP_DECK.format(
        name=name, drivers="\n".join(drivers), loads="\n".join(loads), ports=" ".join(ports),
        subcircuit=subcircuit, vectors=" ".join(f"v({receiver})" for receiver in receivers)))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", done.stdout, re.M))
    levels = {receiver: float(found[f"v({receiver})"]) for receiver in receivers}
    return levels, float(found["i(vpwr)"])


def bus4_held_high(tmp_path):
    """bus4, its environment and wires, and the reference's receiver levels and supply current with drivers high."""
    need_tool("ngspice")
    from ipmor.corners import corner_file, spef_path
    from ipmor.liberty import load_corner
    from ipmor.reference import netlist
    from ipmor.sessions import load_definition, load_net, net_environment, ports_of, recorded_step

    for path in (spef_path("bus4", "ss_100C_1v40"), corner_file("ss_100C_1v40")):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make extract corner first")
    data = load_corner("ss_100C_1v40")
    definition = load_definition("bus4")
    env = net_environment(data, "sky130_fd_sc_hd__buf_8", definition, recorded_step(data, "bus4"))
    spef, _, matrices = load_net("bus4", "ss_100C_1v40")
    wires = ports_of(definition)
    text, pins = netlist(spef, supply=definition.supply, pins=definition.spef_pins())
    levels, current = held_high(tmp_path, "reference", text, "reference", pins, wires, env)
    assert all(abs(level - env.vdd) < 1e-3 for level in levels.values())
    return env, matrices, wires, current


@pytest.mark.flow
def test_svdmor_below_the_port_count_starts_high_with_its_shared_block(tmp_path):
    # review S2: a falling edge starts from VDD at every receiver and the drivers draw no static current
    from ipmor.reduce.project import project
    from ipmor.reduce.svdmor import terminal_basis

    env, matrices, wires, current = bus4_held_high(tmp_path)
    model = svdmor(matrices, 4, 2, "dc")
    assert model.settings["rank"] < len(matrices.ports) and len(model.blocks) == 2
    network, _ = subcircuit(model, "model")
    shared, drawn = held_high(tmp_path, "shared", network, "model", matrices.ports, wires, env)
    assert all(abs(level - env.vdd) < 1e-3 for level in shared.values()), shared
    assert abs(drawn - current) < 1e-7, (drawn, current)

    # the same model without its shared block, whose figures the closing note quotes
    values, vectors = terminal_basis(matrices, "dc")
    chosen = vectors[:, :model.settings["rank"]]
    V = krylov_basis(matrices, 2, start=matrices.B @ chosen)
    block = project(matrices, V)
    block.B, block.L = block.B @ chosen @ chosen.T, block.L @ chosen @ chosen.T
    from ipmor.reduce import ReducedModel
    bare = ReducedModel(method="svdmor", settings={}, ports=list(matrices.ports), blocks=[block], order=V.shape[1])
    network, _ = subcircuit(bare, "model")
    alone, drawn_alone = held_high(tmp_path, "alone", network, "model", matrices.ports, wires, env)
    print(f"without the shared block: receivers from {min(alone.values()):.4f} V to {max(alone.values()):.4f} V, "
          f"supply current {drawn_alone:.4g} A against {current:.4g} A for the reference")


@pytest.mark.flow
def test_bus4_krylov_space_is_c_orthogonal_to_the_constant_modes():
    from ipmor.corners import spef_path
    from ipmor.sessions import load_net

    if not spef_path("bus4", "ss_100C_1v40").is_file():
        pytest.fail("the bus4 SPEF is missing; run make extract first")
    _, _, matrices = load_net("bus4", "ss_100C_1v40")
    N = constant_modes(matrices)
    assert N.shape[1] == 4
    assert abs(N.T @ (matrices.G @ N)).max() <= 1e-12 * abs(matrices.G).max()
    V = krylov_basis(matrices, 2)
    rest = remainder_basis(matrices, N, V)
    weights = abs(matrices.C).max()
    assert abs(N.T @ (matrices.C @ V)).max() < 1e-12 * weights * np.sqrt(matrices.size)
    assert (N.shape[1], rest.shape[1]) == (4, 24)
    assert np.allclose(scipy.linalg.subspace_angles(rest, V), 0.0, atol=1e-6)
    model = prima(matrices, 2)
    assert model.order == 28 and [block.order for block in model.blocks] == [4, 24]
