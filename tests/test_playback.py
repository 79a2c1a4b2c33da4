import os
import resource

import pytest

from conftest import CASES
from ipmor import IpmorError, measure, playback
from ipmor.corners import corner_file, spef_path
from ipmor.liberty import load_corner
from ipmor.playback import Environment, Session, Wire, run_session, run_sessions
from ipmor.reference import netlist
from ipmor.stimuli import bus_sets
from ipmor.study import (FIGURES, build_model, bus_wires, compare, environment, identity, input_slews, load_definition,
                         load_net, model_sessions, one_node_per_wire, receiver_of, recorded_step,
                         reference_session, summary)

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
    env = environment(data, CELL, receiver_of(definition), recorded_step(data))
    sets = bus_sets(len(wires), input_slews(data, CELL))
    return wires, env, sets, *load_net(NET, CORNER)


@pytest.fixture(scope="module")
def played():
    wires, env, sets, spef, network, matrices = bench_setup()
    stimuli = sets["check"]
    models = [("identity", identity(matrices)), ("lumped", one_node_per_wire(matrices, network))]
    sessions = [reference_session("test", load_definition(NET), spef, wires, stimuli, env)]
    sessions += model_sessions("test", models, matrices.ports, wires, stimuli, env)
    done = run_sessions(sessions, os.cpu_count() or 1, label="test play-back")
    return {session.name: session for session in done}


def test_identity_reproduces_the_reference(played):
    reference = played["test-reference"].results
    errors, missed = compare(reference, played["test-identity"].results)
    assert not missed
    # the identity bound is 0.1% of the delay itself, with no floor
    for point, values in reference.items():
        for figure in ("delay", "wire"):
            model = played["test-identity"].results[point][figure]
            assert abs(model - values[figure]) <= 1e-3 * abs(values[figure]), (point, figure)


def test_one_node_per_wire_fails_the_bus_bound(played):
    errors, _ = compare(played["test-reference"].results, played["test-lumped"].results)
    result = summary(errors)
    assert not result["passes"]
    assert result["delay"]["worst"] > measure.BOUND
    assert result["wire"]["worst"] > measure.BOUND


def test_every_switching_receiver_is_measured(played):
    reference = played["test-reference"].results
    data = load_corner(CORNER)
    stimuli = bus_sets(4, input_slews(data, CELL))["check"]
    expected = sum(2 * len(stimulus.switching()) for stimulus in stimuli)
    assert len(reference) == expected
    for point, values in reference.items():
        for figure in FIGURES:
            assert values[figure] is not None and values[figure] > 0, (point, figure)


def test_compare_refuses_a_reference_without_a_crossing():
    reference = {"p": {"delay": None, "wire": 1e-10, "slew": 1e-10, "window": 8e-9}}
    model = {"p": {"delay": 1e-10, "wire": 1e-10, "slew": 1e-10, "window": 8e-9}}
    with pytest.raises(IpmorError):
        compare(reference, model)
    with pytest.raises(IpmorError):
        compare({"q": model["p"]}, model)


def test_quiet_selection_alone_would_write_a_model_that_fails_the_check_set():
    # second review of the plan, case 4: PRIMA m = 1 passes quiet neighbours but misses
    # opposite ones, so the selection set carries neighbour patterns too
    wires, env, sets, spef, _, matrices = bench_setup()
    model = [("m1", build_model(matrices, "prima", {"moments": 1, "termination_s": 1e-3}))]
    sessions = []
    for name in ("selection", "check"):
        sessions.append(reference_session(name, load_definition(NET), spef, wires, sets[name], env))
        sessions += model_sessions(name, model, matrices.ports, wires, sets[name], env)
    done = {session.name: session for session in run_sessions(sessions, os.cpu_count() or 1, label="test case 4")}

    def worst(name, pattern):
        errors, _ = compare(done[f"{name}-reference"].results, done[f"{name}-m1"].results)
        return max(max(value for point, value in errors[figure].items() if f"_{pattern}_" in point)
                   for figure in FIGURES)

    assert worst("selection", "quiet") <= measure.BOUND
    assert worst("check", "opposite") > measure.BOUND
    assert worst("selection", "opposite") > measure.BOUND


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
