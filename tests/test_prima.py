import numpy as np
import pytest
import scipy.sparse as sparse

from conftest import CASES
from ipmor import IpmorError
from ipmor.network import assemble, moment
from ipmor.realise import eigenbasis, subcircuit
from ipmor.reduce.prima import krylov_basis, prima
from ipmor.reduce.project import project
from ipmor.reduce.shared import constant_modes, remainder_basis
from ipmor.spef import read_spef


@pytest.fixture(scope="module")
def matrices():
    return assemble(read_spef(CASES / "rc_two.spef", supply=()))


def test_basis_is_orthonormal_c_orthogonal_and_capped(matrices):
    N = constant_modes(matrices)
    for moments in (1, 2, 5):
        V = krylov_basis(matrices, moments)
        assert np.allclose(V.T @ V, np.eye(V.shape[1]), atol=1e-10)
        assert abs(N.T @ (matrices.C @ V)).max() < 1e-12 * abs(matrices.C).max()
        assert V.shape[1] <= matrices.size
    assert krylov_basis(matrices, 5).shape[1] == matrices.size - N.shape[1]


def test_projection_is_of_the_bare_network(matrices):
    model = prima(matrices, 2)
    N = constant_modes(matrices)
    rest = remainder_basis(matrices, N, krylov_basis(matrices, 2))
    shared, block = model.blocks
    assert np.allclose(shared.C, N.T @ matrices.C.toarray() @ N, rtol=1e-12, atol=0) and not shared.G.any()
    assert np.allclose(block.G, rest.T @ matrices.G.toarray() @ rest, rtol=1e-12, atol=0)
    assert np.allclose(block.C, rest.T @ matrices.C.toarray() @ rest, rtol=1e-12, atol=0)
    assert np.allclose(block.B, rest.T @ matrices.B)


def test_no_termination_setting(matrices):
    assert prima(matrices, 1).settings == {"moments": 1}


@pytest.mark.parametrize("moments", [1, 2, 3])
def test_realised_matrices_are_positive_semidefinite(matrices, moments):
    for block in prima(matrices, moments).blocks:
        for matrix in (block.C, block.G):
            values = np.linalg.eigvalsh(matrix)
            assert values.min() >= -1e-12 * max(abs(values).max(), 1e-300)
        values, vectors = eigenbasis(block)
        assert values.min() >= 0
        assert np.allclose(vectors.T @ block.C @ vectors, np.eye(len(values)), atol=1e-8)
    text, counts = subcircuit(prima(matrices, moments), "model")
    for line in text.splitlines():
        if line[0] in "RC":
            assert float(line.split()[3]) > 0, line


def test_floating_wires_keep_a_zero_eigenvalue(matrices):
    # a bus wire has no dc path, so each wire leaves one capacitor-only state
    found = [eigenbasis(block)[0] for block in prima(matrices, 2).blocks]
    assert (found[0] == 0).all() and len(found[0]) == 2
    assert (found[1] == 0).sum() == 0


def test_negative_reduced_conductance_refused(matrices):
    block = prima(matrices, 1).blocks[-1]
    block.G = block.G - 2 * abs(block.G).max() * np.eye(block.order)
    with pytest.raises(IpmorError, match="negative eigenvalue"):
        eigenbasis(block)


def test_bare_floating_net_is_singular_without_its_border(matrices):
    with pytest.raises(IpmorError, match="singular"):
        moment(matrices.G, matrices.C, matrices.B, 0.0)


def test_bordered_solve_is_c_orthogonal_and_solves_the_remainder(matrices):
    N = constant_modes(matrices)
    G, C, B = matrices.G.toarray(), matrices.C.toarray(), matrices.B
    M = moment(matrices.G, matrices.C, B, 0.0, N)
    assert abs(N.T @ C @ M).max() < 1e-12 * abs(C @ M).max()
    # G M = B less its part along CN, with the weights that leave it orthogonal to N
    along = C @ N @ np.linalg.solve(N.T @ C @ N, N.T @ B)
    assert np.allclose(G @ M, B - along, atol=1e-9 * abs(B).max())


def test_moment_solves_shifted_system(matrices):
    s = 1e9
    M = moment(matrices.G, matrices.C, matrices.B, s)
    A = (matrices.G + s * matrices.C).toarray()
    assert np.allclose(A @ M, matrices.B, atol=1e-9)


def test_deflation_just_past_its_limit():
    from ipmor.reduce.shared import orthonormalise

    # a column is dropped once less than 1e-10 of its norm is left
    first = np.zeros(6)
    first[0] = 1.0
    for left, kept in ((2e-10, 2), (0.5e-10, 1)):
        second = first.copy()
        second[1] = left
        assert len(orthonormalise(np.array([first, second]).T, [])) == kept


def test_eigenvalue_just_past_zero():
    from ipmor.realise import ZERO
    from ipmor.reduce import Block

    C = np.eye(2)
    for low, refused in ((-0.5 * ZERO, False), (-2 * ZERO, True)):
        block = Block(C=C, G=np.diag([low, 1.0]), B=np.eye(2), L=np.eye(2), inputs=("a", "b"), outputs=("a", "b"))
        if refused:
            with pytest.raises(IpmorError, match="negative eigenvalue"):
                eigenbasis(block)
        else:
            values, _ = eigenbasis(block)
            assert values[0] == 0.0 and values[1] == pytest.approx(1.0)


def test_pivot_just_past_its_limit():
    from ipmor.network import PIVOT

    C = sparse.csc_matrix(np.eye(2))
    B = np.eye(2)
    moment(sparse.csc_matrix(np.diag([1.0, 2 * PIVOT])), C, B, 0.0)
    with pytest.raises(IpmorError, match="singular"):
        moment(sparse.csc_matrix(np.diag([1.0, 0.5 * PIVOT])), C, B, 0.0)
