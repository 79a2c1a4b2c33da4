import resource

import pytest

from conftest import CASES
from ipmor import IpmorError, measure, playback
from ipmor.corners import corner_file, spef_path
from ipmor.liberty import load_corner
from ipmor.playback import Environment, Session, Wire, run_session, run_sessions
from ipmor.processes import usable_cores
from ipmor.reference import netlist
from ipmor.stimuli import bus_sets
from ipmor.measure import FIGURES as KINDS, compare, summary
from ipmor.reduce.baselines import identity, one_node_per_wire
from ipmor.reduce.methods import build_model
from ipmor.sessions import (bus_wires, environment, input_slews, load_definition, load_net, model_sessions,
                            receiver_of, recorded_step, reference_session, stimulus_sets)

FIGURES = KINDS["bus"]

pytestmark = pytest.mark.flow

NET = "bus4"
CORNER = "ss_100C_1v40"
CELL = "sky130_fd_sc_hd__buf_8"


def bench_setup():
    for path in (spef_path(NET, CORNER), corner_file(CORNER)):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make corner first")
    data = load_corner(CORNER)
    definition = load_definition(NET)
    wires = bus_wires(definition)
    env = environment(data, CELL, receiver_of(definition), recorded_step(data, NET))
    sets = stimulus_sets(definition, data, CELL)
    return wires, env, sets, *load_net(NET, CORNER)


def quiet(stimuli, slew=""):
    return [stimulus for stimulus in stimuli if "_quiet_" in stimulus.name and stimulus.name.endswith(slew)]


def only(results, stimuli):
    names = {stimulus.name for stimulus in stimuli}
    return {point: values for point, values in results.items() if point.split("/")[0] in names}


def kind(stimulus):
    return stimulus.name.split("_")[-2] if stimulus.part == "victim" else stimulus.part


def patterned(stimuli):
    """The victim and mixed stimuli of a check set at the faster slew of each kind, and its case; every wire switches
    on both edges among them."""
    faster = {}
    for stimulus in stimuli:
        faster[kind(stimulus)] = min(faster.get(kind(stimulus), stimulus.slew), stimulus.slew)
    return [stimulus for stimulus in stimuli if stimulus.part in ("victim", "mixed", "case")
            and stimulus.slew == faster[kind(stimulus)]]


@pytest.fixture(scope="module")
def played():
    # the reference plays the faster half of the check set's patterns and its case, and the two baselines its
    # quiet-neighbour stimuli at 18 ps
    wires, env, sets, spef, network, matrices = bench_setup()
    models = [("identity", identity(matrices)), ("lumped", one_node_per_wire(matrices, network))]
    chosen = quiet(sets["check"], "_18ps")
    sessions = [reference_session("test", load_definition(NET), spef, wires, patterned(sets["check"]), env)]
    sessions += model_sessions("test", models, matrices.ports, wires, chosen, env)
    done = {session.name: session for session in run_sessions(sessions, usable_cores(), label="test play-back")}
    done["test-quiet-reference"] = only(done["test-reference"].results, chosen)
    return done


def test_identity_reproduces_the_reference(played):
    reference = played["test-quiet-reference"]
    errors, missed = compare(reference, played["test-identity"].results)
    assert not missed
    # the identity bound is 0.1% of the delay itself, with no floor
    for point, values in reference.items():
        for figure in ("delay", "wire"):
            model = played["test-identity"].results[point][figure]
            assert abs(model - values[figure]) <= 1e-3 * abs(values[figure]), (point, figure)


def test_one_node_per_wire_fails_the_bus_bound(played):
    errors, _ = compare(played["test-quiet-reference"], played["test-lumped"].results)
    result = summary(errors)
    assert not result["passes"]
    assert result["delay"]["worst"] > measure.BOUND
    assert result["wire"]["worst"] > measure.BOUND


def test_every_switching_receiver_is_measured(played):
    reference = played["test-reference"].results
    data = load_corner(CORNER)
    stimuli = patterned(bus_sets(4, input_slews(data, CELL))["check"])
    assert len(stimuli) == 22
    for k in range(4):
        assert {stimulus.edges[k] for stimulus in stimuli} >= {"rise", "fall"}
    expected = sum(2 * len(stimulus.switching()) for stimulus in stimuli)
    assert len(reference) == expected
    for point, values in reference.items():
        for figure in FIGURES:
            assert values[figure] is not None and values[figure] > 0, (point, figure)


def test_check_set_rule_on_a_quiet_only_selection(tmp_path, monkeypatch):
    # second review, case 4: with quiet neighbours alone, PRIMA m = 1 passes the selection set and misses the
    # check set, here on its fixed case of the fifth review (W6); the study then writes nothing and lists the
    # net and method
    from ipmor import models, study

    def case_alone(definition, data, cell):
        sets = stimulus_sets(definition, data, cell)
        return dict(sets, check=[stimulus for stimulus in sets["check"] if stimulus.part == "case"])

    data = load_corner(CORNER)
    chosen = quiet(stimulus_sets(load_definition(NET), data, CELL)["selection"])
    assert len(chosen) == 8
    # the rule is the same with one driver cell and one check stimulus as with six cells and the whole set
    monkeypatch.setattr(study, "stimulus_sets", case_alone)
    outcome, _, _, _ = study.sweep(NET, CORNER, "prima", CELL, usable_cores(), selection=chosen, batch=1,
                                   cells=[CELL])
    assert outcome.model is not None and outcome.model.order == 16
    assert outcome.row["passes"] and outcome.check_points == 6
    # 2.622 ns against 3.216 ns in the fifth review
    assert 15 < outcome.check["slew"] < 22
    assert any(reason.startswith("slew ") and "at chk_case0_rqfr_1922ps/bus3_far" in reason
               for reason in outcome.reasons)

    monkeypatch.setattr(models, "MODELS", tmp_path / "models")
    pending = tmp_path / "pending"
    pending.write_text("unbuilt:net:other  kept as it is\n")
    facts = {"command": "test", "commit": "none", "date": "none"}
    target = study.settle(outcome, NET, CORNER, "prima", CELL, "bus", facts, pending)
    assert not target.exists()
    rows = pending.read_text().splitlines()
    assert rows[0] == "unbuilt:net:other  kept as it is"
    assert rows[1].startswith("study:bus4:prima  prima order 16 (moments = 1) passes the selection set and misses")
    assert "chk_case0_rqfr_1922ps/bus3_far" in rows[1]

    outcome.reasons = []
    target = study.settle(outcome, NET, CORNER, "prima", CELL, "bus", facts, pending)
    assert target.is_file() and pending.read_text().splitlines() == ["unbuilt:net:other  kept as it is"]
    record = models.read_model(target, CORNER)
    assert record["cell"] == CELL and record["order"] == 16 and record["settings"]["moments"] == 1


def test_two_blocks_play_back_as_one(monkeypatch):
    # the bus4 PRIMA basis split into two blocks that are C- and G-orthogonal, realised in one subcircuit
    import numpy as np
    import scipy.linalg

    from ipmor.reduce import ReducedModel
    from ipmor.reduce.prima import krylov_basis
    from ipmor.reduce.project import project
    from ipmor.reduce.shared import constant_modes

    wires, env, sets, spef, _, matrices = bench_setup()
    V = np.hstack([constant_modes(matrices), krylov_basis(matrices, 2)])
    one = ReducedModel(method="plain", settings={}, ports=list(matrices.ports), order=V.shape[1],
                       blocks=[project(matrices, V)])
    _, vectors = scipy.linalg.eigh(one.blocks[0].G, one.blocks[0].C)
    split = V @ vectors
    half = split.shape[1] // 2
    two = ReducedModel(method="split", settings={}, ports=list(matrices.ports), order=one.order)
    two.blocks = [project(matrices, split[:, :half]), project(matrices, split[:, half:])]
    # the eigenvectors are C-normalised, so the whole C of the split basis is the identity
    whole = split.T @ (matrices.C @ split)
    assert abs(whole - np.eye(split.shape[1])).max() < 1e-8
    assert abs(whole[:half, half:]).max() < 1e-8
    stimuli = quiet(sets["check"])[:4]
    played = model_sessions("split", [("one", one), ("two", two)], matrices.ports, wires, stimuli, env)
    done = {session.name: session for session in run_sessions(played, usable_cores(), label="test blocks")}
    for point, values in done["split-one"].results.items():
        for figure in ("delay", "wire", "slew"):
            other = done["split-two"].results[point][figure]
            assert abs(other - values[figure]) <= 1e-3 * abs(values[figure]), (point, figure)


def test_network_time_against_process_time(tmp_path, monkeypatch):
    # a second measurement of the speedup's figure: ngspice's transient time against the
    # process's own CPU time, on a deck with no models to load
    monkeypatch.setattr(playback, "BUILD", tmp_path)
    empty = tmp_path / "empty.spice"
    empty.write_text(".param vdd=1.4\n")
    thresholds = {f"{kind}_{edge}": value for kind, value in
                  (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
                  for edge in ("rise", "fall")}
    thresholds["slew_derate"] = 1.0
    env = Environment(header=empty, cells=empty, cell="none", vdd=1.4, step=0.1e-12, thresholds=thresholds,
                      receiver_caps={"rise": 1.5e-15, "fall": 1.5e-15})
    text, pins = netlist(CASES / "rc_two.spef")
    wires = [Wire("a", "a_drv", ("a_far",)), Wire("b", "b_drv", ("b_far",))]
    stimuli = bus_sets(2, [10e-12, 31.6e-12, 100e-12, 316e-12, 1e-9])["selection"][:4]
    session = Session("timing", text, "reference", pins, wires, stimuli, env, ideal=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_session(session, tmp_path / "run")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    reported = session.seconds * len(stimuli)
    assert spent > 0.5
    assert 0.6 * spent <= reported <= 1.05 * spent, f"reported {reported:.3f} s, spent {spent:.3f} s"


@pytest.mark.parametrize("sense, edge, expected", [("positive_unate", "rise", 1.0e-15),
                                                   ("positive_unate", "fall", 2.0e-15),
                                                   ("negative_unate", "rise", 2.0e-15),
                                                   ("negative_unate", "fall", 1.0e-15),
                                                   ("negative_unate", "quiet", 1.5e-15)])
def test_receivers_take_the_capacitance_of_their_wire_edge(sense, edge, expected):
    # behind an inverting cell a rising input makes a falling wire, whose receivers take fall_capacitance
    caps = {"rise": 1.0e-15, "fall": 2.0e-15}
    assert playback.receiver_capacitance(caps, edge, sense) == pytest.approx(expected, rel=1e-12, abs=0)
