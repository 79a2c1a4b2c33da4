import numpy as np
import pytest

from conftest import CASES
from ipmor import IpmorError
from ipmor.network import assemble, moment
from ipmor.reduce import Block, ReducedModel
from ipmor.reduce.demor import (demor, dominant_inputs, impedance, passivity, relative_gain_array, scaled,
                                sparsity)
from ipmor.reduce.shared import constant_modes
from ipmor.reduce.transfer import point_matrix
from ipmor.spef import read_spef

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
    model = demor(mesh_two, 0.5, 1, "dc", 0.0)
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
    model = demor(mesh_two, 0.0, moments, "dc", 0.0)
    for i, block in enumerate(model.blocks):
        inputs = list(dominant_inputs(weights, 0.0)[i])
        full = np.linalg.solve(G, B[:, inputs])
        reduced = np.linalg.solve(block.G, block.B[:, inputs])
        for _ in range(moments):
            assert np.allclose(block.L.T @ reduced, B[:, [i]].T @ full, rtol=1e-9)
            full = -np.linalg.solve(G, C @ full)
            reduced = -np.linalg.solve(block.G, block.C @ reduced)
    assert moment(mesh_two.G, mesh_two.C, B, 0.0).shape == B.shape


# passivity

def test_a_one_state_model_with_a_negative_real_part_is_flagged():
    state = dict(C=np.array([[1e-15]]), G=np.array([[1e-3]]), inputs=("p",), outputs=("p",))
    flipped = ReducedModel(method="demor", settings={}, ports=["p"], order=1,
                           blocks=[Block(B=np.array([[1.0]]), L=np.array([[-1.0]]), **state)])
    value, frequency, passive = passivity(flipped)
    assert not passive and value == pytest.approx(-1e3 / (1 + (2 * np.pi * 1e6 * 1e-12) ** 2), rel=1e-6)
    plain = ReducedModel(method="demor", settings={}, ports=["p"], order=1,
                         blocks=[Block(B=np.array([[1.0]]), L=np.array([[1.0]]), **state)])
    value, _, passive = passivity(plain)
    assert passive and value > 0


@pytest.mark.flow
def test_demor_bus_model_starts_high_at_the_far_receivers(tmp_path):
    # review S2: with the shared block every receiver starts at VDD under a falling edge
    from test_svdmor import bus4_held_high, held_high

    from ipmor.models import read_models
    from ipmor.realise import subcircuit
    from ipmor.reduce.methods import build_model

    env, matrices, wires, current = bus4_held_high(tmp_path)
    written = [record for _, record in read_models("ss_100C_1v40", kind="bus") if record["method"] == "demor"]
    settings = written[0]["settings"] if written else {"threshold": 0.1, "moments": 2, "point": "dc",
                                                       "termination_siemens": 1e-3}
    model = build_model(matrices, "demor", settings)
    network, _ = subcircuit(model, "model")
    levels, drawn = held_high(tmp_path, "demor", network, "model", matrices.ports, wires, env)
    far = [receiver for wire in wires for receiver in wire.receivers if receiver.endswith("_far")]
    assert far and all(abs(levels[receiver] - env.vdd) < 1e-3 for receiver in far), levels
    assert abs(drawn - current) < 1e-7, (drawn, current)
