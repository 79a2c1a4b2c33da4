import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sparse

from conftest import ROOT, need_tool
from ipmor import IpmorError
from ipmor.network import Matrices
from ipmor.realise import SENSE, subcircuit
from ipmor.reduce import Block, ReducedModel
from ipmor.reduce.demor import demor, dominant_inputs, rga_weights
from ipmor.reduce.prima import prima
from ipmor.reduce.svdmor import svdmor, terminal_basis
from moments import (FLOATING, NETS, bare_expansion, load, parse_subcircuit, prima_mismatches,
                     realised_expansion, relative)

TOLERANCE = 1e-10
PLANTED = ROOT / "tests" / "faults" / "moments"


@pytest.fixture(scope="module", params=NETS)
def net(request):
    return request.param, load(request.param)


def written(model):
    text, _ = subcircuit(model, "model")
    return text


def one_node(conductance, capacitance):
    return Matrices(G=sparse.csc_matrix([[conductance]]), C=sparse.csc_matrix([[capacitance]]), B=np.eye(1),
                    ports=["a"], roles=["driver"], nodes=["a"])


# the reference expansion

def test_reference_of_one_node_against_its_closed_form():
    ohms, farads = 250.0, 3e-15
    found = bare_expansion(one_node(1.0 / ohms, farads), 3)
    assert found.constant_modes == 0 and not found.residue.any()
    for j, wanted in enumerate((ohms, -ohms ** 2 * farads, ohms ** 3 * farads ** 2)):
        assert relative(found.moments[j], np.array([[wanted]])) < 1e-14

    found = bare_expansion(one_node(0.0, farads), 2)
    assert found.constant_modes == 1 and relative(found.residue, np.array([[1.0 / farads]])) < 1e-14
    assert not found.moments[0].any() and not found.moments[1].any()


def test_nets_float_as_their_names_say(net):
    name, matrices = net
    found = bare_expansion(matrices, 1)
    assert found.constant_modes == (2 if name in FLOATING else 0)
    assert (np.abs(found.residue).max() > 0) == (name in FLOATING)


# the sense element

def test_sense_term_of_one_block_against_its_closed_form():
    ground, floating, ohms = 2e-15, 3e-15, 250.0
    mixed = np.array([[1.0, 1.0], [1.0, -1.0]])
    block = Block(C=np.diag([ground, floating]), G=np.diag([0.0, 1.0 / ohms]), B=mixed, L=mixed,
                  inputs=("a", "b"), outputs=("a", "b"))
    model = ReducedModel(method="hand", settings={}, ports=["a", "b"], blocks=[block], order=2)
    found = realised_expansion(written(model), 2)

    assert np.array_equal(found.series, np.full(2, 1.0 / SENSE))
    assert relative(found.direct, np.eye(2) / SENSE) < 1e-14
    common, difference = np.ones((2, 2)), np.array([[1.0, -1.0], [-1.0, 1.0]])
    assert relative(found.residue, common / ground) < TOLERANCE
    assert relative(found.moments[0], ohms * difference) < TOLERANCE
    assert relative(found.moments[1], -ohms ** 2 * floating * difference) < TOLERANCE


@pytest.mark.parametrize("name", ["wires_two", "mesh_two"])
def test_whole_net_written_adds_only_the_sense_term(name):
    matrices = load(name)
    ports = tuple(matrices.ports)
    block = Block(C=matrices.C.toarray(), G=matrices.G.toarray(), B=matrices.B, L=matrices.B,
                  inputs=ports, outputs=ports)
    model = ReducedModel(method="whole", settings={}, ports=list(ports), blocks=[block], order=matrices.size)
    found = realised_expansion(written(model), 3)
    wanted = bare_expansion(matrices, 3)

    added = found.moments[0] + np.diag(found.series) - wanted.moments[0]
    assert np.abs(added - np.eye(len(ports)) / SENSE).max() < TOLERANCE * np.abs(wanted.moments[0]).max()
    assert found.constant_modes == wanted.constant_modes
    assert relative(found.residue, wanted.residue) < TOLERANCE
    for j in range(3):
        assert relative(found.moments[j], wanted.moments[j]) < TOLERANCE, f"M{j}"


@pytest.mark.parametrize("name", ["rc_two", "mesh_two", "grid"])
def test_sense_term_is_one_milliohm_against_the_net(name):
    # the series term stays in the s^0 term, where 1 mOhm is less than 1e-5 of each net's largest entry
    matrices = load(name)
    found = realised_expansion(written(prima(matrices, 1)), 1)
    wanted = bare_expansion(matrices, 1)
    assert np.array_equal(found.series, np.full(len(matrices.ports), 1e-3))
    assert relative(found.moments[0] + np.diag(found.series), wanted.moments[0]) < 1e-5


@pytest.mark.xfail(strict=True, reason="the largest s^0 entry of wires_two is 77.5 Ohm, so its 1 mOhm series term is "
                                       "1.29e-5 of it, past the 1e-5 that the test asks")
def test_sense_term_of_wires_two_against_the_net():
    test_sense_term_is_one_milliohm_against_the_net("wires_two")


# the parser

def test_unknown_element_line_fails():
    text = written(prima(load("mesh_two"), 1))
    for stray in ("L1 tap0 ref 1e-9", "E1 tap0 ref tap1 ref 2", "R1 tap0 ref", "C9 tap0 ref 1f", "* note"):
        lines = text.splitlines()
        lines.insert(1, stray)
        with pytest.raises(ValueError):
            parse_subcircuit("\n".join(lines))


def test_port_without_sense_element_fails():
    lines = [line for line in written(prima(load("mesh_two"), 1)).splitlines() if not line.startswith("Gsense1 ")]
    with pytest.raises(ValueError, match="tap1 has no sense element"):
        parse_subcircuit("\n".join(lines))


# prima

@pytest.mark.parametrize("moments", [1, 2, 3])
def test_prima_matches_residue_and_first_two_m_block_moments(net, moments):
    _, matrices = net
    mismatches = prima_mismatches(matrices, moments)
    assert set(mismatches) == {"residue", *(f"M{j}" for j in range(2 * moments))}
    assert max(mismatches.values()) < TOLERANCE, mismatches


# svdmor

def svdmor_cases():
    for name in NETS:
        points = ("dc", "sr") if name in FLOATING else ("dc",)
        for point in points:
            for rank in range(1, len(load(name).ports)):
                for moments in (1, 2):
                    yield pytest.param(name, point, rank, moments, id=f"{name}-{point}-k{rank}-m{moments}")


@pytest.mark.parametrize("name, point, rank, moments", list(svdmor_cases()))
def test_svdmor_matches_residue_and_projected_block_moments(name, point, rank, moments):
    matrices = load(name)
    model = svdmor(matrices, rank, moments, point)
    used = model.settings["rank"]
    assert used < len(matrices.ports)
    _, vectors = terminal_basis(matrices, point)
    projector = vectors[:, :used] @ vectors[:, :used].T

    found = realised_expansion(written(model), moments)
    wanted = bare_expansion(matrices, moments)
    assert found.constant_modes == wanted.constant_modes
    assert relative(found.residue, wanted.residue) < TOLERANCE
    for j in range(moments):
        assert relative(found.moments[j], projector @ wanted.moments[j] @ projector) < TOLERANCE, f"M{j}"


@pytest.mark.parametrize("name", NETS)
def test_svdmor_at_dc_misses_h_by_the_next_singular_value(name):
    matrices = load(name)
    H = bare_expansion(matrices, 1).moments[0]
    singular = np.linalg.svd(H, compute_uv=False)
    values, _ = terminal_basis(matrices, "dc")
    assert np.abs(values - singular).max() < TOLERANCE * singular[0]

    for rank in range(1, len(matrices.ports)):
        model = svdmor(matrices, rank, 1, "dc")
        used = model.settings["rank"]
        error = np.linalg.norm(H - realised_expansion(written(model), 1).moments[0], 2)
        if singular[used] > TOLERANCE * singular[0]:
            assert abs(error - singular[used]) < TOLERANCE * singular[used], (rank, error, singular[used])
        else:
            # wires_two has two nodes a wire, so its dc moment has rank 2 and sigma_3 is zero
            assert error < TOLERANCE * singular[0], (rank, error)


# demor

def demor_cases():
    for name in NETS:
        # wires_two has no dc point, see the test below
        points = ("sr",) if name == "wires_two" else ("dc", "sr") if name in FLOATING else ("dc",)
        for point in points:
            for threshold in (0.01, 0.1, 0.3):
                for moments in (1, 2):
                    yield pytest.param(name, point, threshold, moments,
                                       id=f"{name}-{point}-{threshold}-m{moments}")


@pytest.mark.parametrize("name, point, threshold, moments", list(demor_cases()))
def test_demor_matches_dominant_inputs_on_each_own_output(name, point, threshold, moments):
    matrices = load(name)
    model = demor(matrices, threshold, moments, point)
    chosen = dominant_inputs(rga_weights(matrices, point), threshold)
    found = realised_expansion(written(model), moments)
    wanted = bare_expansion(matrices, moments)

    assert found.constant_modes == wanted.constant_modes
    assert relative(found.residue, wanted.residue) < TOLERANCE
    for output, inputs in enumerate(chosen):
        columns = list(inputs)
        for j in range(moments):
            mismatch = relative(found.moments[j][output, columns], wanted.moments[j][output, columns])
            assert mismatch < TOLERANCE, (output, inputs, f"M{j}", mismatch)


def test_wires_two_has_no_rga_at_dc_because_its_dc_moment_has_rank_two():
    matrices = load("wires_two")
    H = bare_expansion(matrices, 1).moments[0]
    singular = np.linalg.svd(H, compute_uv=False)
    assert singular[1] > 0.1 * singular[0] and singular[2] < TOLERANCE * singular[0]
    with pytest.raises(IpmorError, match="singular"):
        demor(matrices, 0.1, 1, "dc")


# planted faults

def planted_mismatch(tmp_path, patch=None):
    """The worst PRIMA moment mismatch over the nets, run on a copy of ipmor with the patch applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "ipmor", copy / "ipmor", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        need_tool("patch")
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    environment = dict(os.environ, PYTHONPATH=str(copy))
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "moments.py"), *NETS], env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    where = re.search(r"^ipmor (.+)$", done.stdout, re.M)
    worst = re.search(r"^worst (\S+)$", done.stdout, re.M)
    assert where and worst, done.stdout
    assert Path(where.group(1)) == (copy / "ipmor").resolve()
    return float(worst.group(1))


def test_plain_copy_passes_the_moment_check(tmp_path):
    worst = planted_mismatch(tmp_path)
    assert worst < TOLERANCE, worst


@pytest.mark.parametrize("patch", sorted(PLANTED.glob("*.patch")), ids=lambda path: path.stem)
def test_planted_fault_fails_the_moment_check(tmp_path, patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug:")
    worst = planted_mismatch(tmp_path, patch)
    assert worst > 1e-6, worst


def test_two_faults_are_planted():
    assert {path.stem for path in PLANTED.glob("*.patch")} == {"second_block_at_1e9", "border_with_n"}
