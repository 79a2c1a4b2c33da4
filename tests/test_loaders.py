import re

import numpy as np
import pytest

from conftest import CASES
from ipmor import IpmorError
from ipmor.network import assemble
from ipmor.reference import netlist
from ipmor.spef import net_capacitance, read_spef

CASE = CASES / "rc_two.spef"


def spice_capacitance(text):
    """Capacitance per net summed from a reference netlist, coupling counted once per net."""
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12}
    totals = {}
    for line in text.splitlines():
        if not line.startswith("C"):
            continue
        _, first, second, value = line.split()
        number, suffix = re.match(r"([-+0-9.eE]+)([a-z]*)", value).groups()
        farads = float(number) * scale[suffix]
        for node in {first, second} - {"ref"}:
            net = node.split("_")[0]
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def mutate(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "case.spef"
    path.write_text(text.replace(old, new, count))
    return path


def test_coupling_listed_twice_is_one_element():
    network = read_spef(CASE, supply=())
    assert len(network.coupling_caps) == 4
    totals = net_capacitance(network)
    for net in ("a", "b"):
        assert totals[net] == pytest.approx(network.totals[net], rel=1e-9, abs=0)


def test_mna_capacitance_equals_net_totals():
    network = read_spef(CASE, supply=())
    matrices = assemble(network)
    # a net's total is its rows' diagonal: ground plus every coupling once
    for net in ("a", "b"):
        rows = [i for i, node in enumerate(matrices.nodes) if node.split(":")[0].split("_")[0] == net]
        diagonal = matrices.C.diagonal()[rows].sum()
        assert diagonal == pytest.approx(network.totals[net], rel=1e-9, abs=0)


def test_reference_capacitance_equals_net_totals():
    network = read_spef(CASE, supply=())
    text, _ = netlist(CASE)
    totals = spice_capacitance(text)
    for net in ("a", "b"):
        assert totals[net] == pytest.approx(network.totals[net], rel=1e-9, abs=0)


def test_matrices_are_symmetric_and_in_si_units():
    matrices = assemble(read_spef(CASE, supply=()))
    assert abs(matrices.G - matrices.G.T).max() == 0
    assert abs(matrices.C - matrices.C.T).max() == 0
    assert matrices.C.diagonal().max() < 1e-13
    node = matrices.nodes.index("a:1")
    assert matrices.G[node, node] == pytest.approx(1 / 100 + 1 / 150)
    assert matrices.C[node, node] == pytest.approx(4e-15 + 2e-15, rel=1e-6, abs=0)
    assert np.allclose(matrices.B.sum(axis=0), 1.0)


GARBLED = [
    ("2 *1:1 4.0000", "2 *1:1 4.0000 what else", "unparsed"),
    ("2 *1:1 *1:2 150.0000", "2 *1:1 *1:2 0", "not positive"),
    ("2 *1:1 *1:2 150.0000", "2 *1:1 *1:2 -150.0000", "not positive"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF", "unknown unit"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 FURLONG", "unknown unit"),
    ("*P *4 O", "*P *4 I", "no receiver"),
    ("*P *3 I", "*P *3 O", "no driver"),
    ("2 *1:1 *1:2 150.0000", "2 *1:1 *1:2 15o.0", "not a number"),
]


@pytest.mark.parametrize("old, new, reason", GARBLED)
def test_loader_refuses(tmp_path, old, new, reason):
    path = mutate(tmp_path, old, new)
    with pytest.raises(IpmorError, match=reason):
        read_spef(path, supply=())


@pytest.mark.parametrize("old, new, reason", GARBLED)
def test_reference_refuses(tmp_path, old, new, reason):
    path = mutate(tmp_path, old, new)
    with pytest.raises(IpmorError, match=reason):
        netlist(path)


def test_missing_spef_refused(tmp_path):
    with pytest.raises(IpmorError):
        read_spef(tmp_path / "absent.spef")
    with pytest.raises(IpmorError):
        netlist(tmp_path / "absent.spef")


def test_coupling_with_two_values_refused(tmp_path):
    text = CASE.read_text()
    head, tail = text.split("*D_NET *2", 1)
    tail = tail.replace("*2:1 *1:1 2.0000", "*2:1 *1:1 2.5000", 1)
    path = tmp_path / "case.spef"
    path.write_text(head + "*D_NET *2" + tail)
    with pytest.raises(IpmorError, match="two values"):
        read_spef(path, supply=())


def test_coupling_counted_twice_is_refused(tmp_path):
    # the net's total no longer matches once a coupling is added a second time under the same net
    path = mutate(tmp_path, "8 *1:2 *2:2 2.5000", "8 *1:2 *2:2 2.5000\n11 *1:2 *2:2 2.5000")
    with pytest.raises(IpmorError, match="D_NET total|two values"):
        read_spef(path, supply=())


def test_total_just_past_rounding_is_refused(tmp_path):
    assert read_spef(mutate(tmp_path, "*D_NET *1 28.5000", "*D_NET *1 28.5020"), supply=())
    with pytest.raises(IpmorError, match="D_NET total"):
        read_spef(mutate(tmp_path, "*D_NET *1 28.5000", "*D_NET *1 28.5040"), supply=())
