import numpy as np
import pytest

from conftest import CASES
from ipmor import IpmorError
from ipmor.network import assemble, moment
from ipmor.reduce import Block, ReducedModel
from ipmor.reduce.demor import (demor, dominant_inputs, impedance, passivity, poles, relative_gain_array,
                                rga_weights, scaled, sparsity)
from ipmor.reduce.shared import constant_modes
from ipmor.reduce.transfer import point_matrix
from ipmor.spef import read_spef
from moments import load

PINS = {"pad0": ("pad", "pad0"), "pad1": ("pad", "pad1"), "tap0": ("tap", "tap0"), "tap1": ("tap", "tap1")}


@pytest.fixture(scope="module")
def mesh_two():
    return assemble(read_spef(CASES / "mesh_two.spef", supply=(), pins=PINS))


@pytest.fixture(scope="module")
def rc_two():
    return assemble(read_spef(CASES / "rc_two.spef", supply=()))


def sums_to_one(gains):
    return np.allclose(gains.sum(axis=0), 1.0, atol=1e-9) and np.allclose(gains.sum(axis=1), 1.0, atol=1e-9)


# the relative gain array

@pytest.mark.parametrize("point", ["dc", "sr"])
def test_rga_rows_and_columns_sum_to_one_on_the_cases(rc_two, mesh_two, point):
    gains = relative_gain_array(point_matrix(rc_two, constant_modes(rc_two), point))
    assert sums_to_one(gains)
    gains = relative_gain_array(point_matrix(mesh_two, constant_modes(mesh_two), "dc"))
    assert sums_to_one(gains)


@pytest.mark.flow
@pytest.mark.parametrize("net, point", [("bus4", "dc"), ("bus4", "sr"), ("mesh6", "dc")])
def test_rga_rows_and_columns_sum_to_one_on_the_nets(net, point):
    from ipmor.corners import spef_path
    from ipmor.sessions import load_net

    if not spef_path(net, "ss_100C_1v40").is_file():
        pytest.fail(f"the {net} SPEF is missing; run make extract first")
    _, _, matrices = load_net(net, "ss_100C_1v40")
    assert sums_to_one(relative_gain_array(point_matrix(matrices, constant_modes(matrices), point)))


def test_a_singular_transfer_matrix_has_no_rga():
    with pytest.raises(IpmorError, match="singular"):
        relative_gain_array(np.array([[1.0, 2.0], [2.0, 4.0]]))
    with pytest.raises(IpmorError, match="square"):
        relative_gain_array(np.ones((2, 3)))


def test_scaling_and_the_threshold():
    gains = np.array([[1.2, -0.0999], [0.1001, 2.5]])
    weights = scaled(gains)
    assert weights[0, 0] == pytest.approx(1 / 1.2) and weights[1, 1] == pytest.approx(0.4)
    # a negative entry is scaled by its magnitude
    assert weights[0, 1] == pytest.approx(0.0999)
    assert dominant_inputs(weights, 0.1) == [(0,), (0, 1)]
    # the same entries in the other order pick the mirrored inputs
    assert dominant_inputs(weights[::-1, ::-1], 0.1) == [(0, 1), (1,)]
    assert dominant_inputs(weights, 0.0999) == [(0, 1), (0, 1)]
    assert sparsity(weights, 0.1) == pytest.approx(0.75)


# the implicit form

def test_each_output_is_its_own_submodel(mesh_two):
    model = demor(mesh_two, 0.5, 1, "dc")
    assert [block.outputs for block in model.blocks] == [("tap0",), ("tap1",)]
    assert all(block.inputs == ("tap0", "tap1") for block in model.blocks)
    for omega in (1e8, 1e10, 1e12):
        Z = impedance(model, omega)
        for i, block in enumerate(model.blocks):
            direct = block.L.T @ np.linalg.solve(block.G + 1j * omega * block.C, block.B)
            assert np.allclose(Z[i], direct[0], rtol=1e-12, atol=0)


def test_a_submodel_matches_the_moments_of_its_dominant_inputs(mesh_two):
    G, C, B = mesh_two.G.toarray(), mesh_two.C.toarray(), mesh_two.B
    weights = scaled(relative_gain_array(point_matrix(mesh_two, constant_modes(mesh_two), "dc")))
    moments = 2
    model = demor(mesh_two, 0.0, moments, "dc")
    for i, block in enumerate(model.blocks):
        inputs = list(dominant_inputs(weights, 0.0)[i])
        full = np.linalg.solve(G, B[:, inputs])
        reduced = np.linalg.solve(block.G, block.B[:, inputs])
        for _ in range(moments):
            assert np.allclose(block.L.T @ reduced, B[:, [i]].T @ full, rtol=1e-9, atol=0)
            full = -np.linalg.solve(G, C @ full)
            reduced = -np.linalg.solve(block.G, block.C @ reduced)
    assert moment(mesh_two.G, mesh_two.C, B, 0.0).shape == B.shape


@pytest.mark.parametrize("moments, orders", [(3, [6, 6, 9]), (4, [8, 8, 10])])
def test_each_submodel_spans_its_own_dominant_inputs_and_the_largest_sets_the_order(moments, orders):
    # the grid has 10 nodes, which caps the third submodel at m = 4
    grid = load("grid")
    assert dominant_inputs(rga_weights(grid, "dc"), 0.1) == [(0, 2), (1, 2), (0, 1, 2)]
    model = demor(grid, 0.1, moments, "dc")
    assert [block.order for block in model.blocks] == orders
    assert model.order == max(orders)


# passivity

def one_port(residues, poles):
    """A one-port model of one block: Z(s) = sum r / (s + p), with C = I."""
    count = len(poles)
    block = Block(C=np.eye(count), G=np.diag(poles), B=np.ones((count, 1)), L=np.array(residues, float)[:, None],
                  inputs=("p",), outputs=("p",))
    return ReducedModel(method="demor", settings={}, ports=["p"], order=count, blocks=[block])


def test_a_one_state_model_with_a_negative_real_part_is_refused():
    state = dict(C=np.array([[1e-15]]), G=np.array([[1e-3]]), inputs=("p",), outputs=("p",))
    flipped = ReducedModel(method="demor", settings={}, ports=["p"], order=1,
                           blocks=[Block(B=np.array([[1.0]]), L=np.array([[-1.0]]), **state)])
    found = passivity(flipped)
    assert not found.passive and not found.sweep and not found.damping
    # the sweep starts at a tenth of the pole, 1e11 rad/s
    assert found.sweep_min == pytest.approx(-1e3 / (1 + 0.1 ** 2), rel=1e-6)
    assert found.low_hz == pytest.approx(1e11 / (2 * np.pi)) and found.high_hz == pytest.approx(1e13 / (2 * np.pi))
    plain = ReducedModel(method="demor", settings={}, ports=["p"], order=1,
                         blocks=[Block(B=np.array([[1.0]]), L=np.array([[1.0]]), **state)])
    found = passivity(plain)
    assert found.passive and found.sweep_min > 0


def test_a_negative_high_frequency_term_is_refused_where_the_sweep_is_positive():
    # Re Z = 1/(w^2 + 1) - 1.001/(w^2 + 100) is positive up to 314 rad/s, past the sweep's end at 100,
    # and its 1/w^2 term 1 - 10.01 is negative
    model = one_port([1.0, -0.1001], [1.0, 10.0])
    found = passivity(model)
    assert found.symmetric and found.sweep and found.sweep_min > 0
    assert not found.damping and found.damping_min == pytest.approx(1.0 - 1.001)
    assert not found.passive


def asymmetric(share):
    """A two-port model whose K has one off-diagonal entry share above its mirror, relative to the largest."""
    C, G = np.eye(2), np.diag([1.0, 2.0])
    B = np.eye(2)
    L = np.array([[1.0, 0.0], [share, 1.0]])
    block = Block(C=C, G=G, B=B, L=L, inputs=("a", "b"), outputs=("a", "b"))
    return ReducedModel(method="demor", settings={}, ports=["a", "b"], order=2, blocks=[block])


def test_asymmetry_of_k_just_inside_and_just_past_rounding():
    from ipmor.reduce.demor import ROUNDING

    inside = passivity(asymmetric(0.5 * ROUNDING))
    assert inside.symmetric and inside.asymmetry == pytest.approx(0.5 * ROUNDING, rel=1e-6, abs=0)
    past = passivity(asymmetric(2 * ROUNDING))
    assert not past.symmetric and not past.passive


def test_the_sweep_spans_the_poles():
    found = passivity(one_port([1.0, 1.0], [1e9, 1e12]))
    assert found.passive
    assert found.low_hz == pytest.approx(1e8 / (2 * np.pi)) and found.high_hz == pytest.approx(1e13 / (2 * np.pi))


def test_the_sweep_refuses_a_model_that_turns_negative_past_its_largest_pole():
    # the grid's model at threshold 0.3 and m = 1 has its largest pole at 0.258 THz and a Hermitian
    # part that turns negative near 1.5 THz, so only the decade past the pole shows it
    model = demor(load("grid"), 0.3, 1, "dc")
    largest_hz = poles(model)[1] / (2 * np.pi)
    assert 0.25e12 < largest_hz < 0.26e12
    found = passivity(model)
    assert not found.sweep and not found.passive
    assert found.sweep_min < -0.3
    assert found.sweep_hz > 5 * largest_hz
    assert found.sweep_hz == pytest.approx(10 * largest_hz, rel=1e-9, abs=0)


def test_prima_models_of_the_cases_are_passive(rc_two, mesh_two):
    from ipmor.reduce.prima import prima

    for matrices in (rc_two, mesh_two):
        for moments in (1, 2, 3):
            assert passivity(prima(matrices, moments)).passive


@pytest.mark.flow
def test_passivity_on_the_nets():
    from ipmor.reduce.prima import prima
    from ipmor.sessions import load_net

    _, _, bus4 = load_net("bus4", "ss_100C_1v40")
    found = passivity(demor(bus4, 0.03, 4, "sr"))
    assert not found.passive and not found.symmetric
    for net in ("bus4", "mesh6"):
        _, _, matrices = load_net(net, "ss_100C_1v40")
        for moments in (1, 2, 3, 4):
            assert passivity(prima(matrices, moments)).passive, (net, moments)


@pytest.mark.flow
def test_demor_bus_model_starts_high_at_the_far_receivers(tmp_path):
    # review S2: with the shared block every receiver starts at VDD under a falling edge
    from test_svdmor import bus4_held_high, held_high

    from ipmor.models import read_models
    from ipmor.realise import subcircuit
    from ipmor.reduce.methods import build_model

    env, matrices, wires, current = bus4_held_high(tmp_path)
    written = [record for _, record in read_models("ss_100C_1v40", kind="bus") if record["method"] == "demor"]
    settings = written[0]["settings"] if written else {"threshold": 0.1, "moments": 2, "point": "dc"}
    model = build_model(matrices, "demor", settings)
    network, _ = subcircuit(model, "model")
    levels, drawn = held_high(tmp_path, "demor", network, "model", matrices.ports, wires, env)
    far = [receiver for wire in wires for receiver in wire.receivers if receiver.endswith("_far")]
    assert far and all(abs(levels[receiver] - env.vdd) < 1e-3 for receiver in far), levels
    assert abs(drawn - current) < 1e-7, (drawn, current)
