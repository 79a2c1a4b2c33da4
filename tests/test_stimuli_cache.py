import ast
import json
import threading
from pathlib import Path

import pytest

from conftest import fake_tool
from ipmor import IpmorError, measure, playback, processes
from ipmor.playback import Environment, Session, Wire
from ipmor.stimuli import Stimulus, bus_sets

INDEX = [0.01e-9, 0.0316228e-9, 0.1e-9, 0.316228e-9, 1e-9, 3.16228e-9, 10e-9]


def test_every_wire_is_a_victim_in_the_selection_set():
    sets = bus_sets(4, INDEX)
    for name in ("selection", "check"):
        for wire in range(4):
            for edge in ("rise", "fall"):
                quiet = [s for s in sets[name] if s.edges[wire] == edge and s.switching() == [wire]]
                assert quiet, (name, wire, edge)


def test_selection_has_neighbour_patterns():
    selection = bus_sets(4, INDEX)["selection"]
    opposite = [s for s in selection if s.edges[1] == "rise" and s.edges[0] == "fall" and s.edges[2] == "fall"]
    same = [s for s in selection if s.edges[1] == "rise" and s.edges[0] == "rise" and s.edges[2] == "rise"]
    assert opposite and same


def test_check_has_opposite_neighbours_between_index_points():
    check = bus_sets(4, INDEX)["check"]
    opposite = [s for s in check if s.edges[2] == "fall" and s.edges[1] == "rise" and s.edges[3] == "rise"]
    assert opposite
    assert all(s.slew not in INDEX for s in check)


def test_no_check_stimulus_equals_a_selection_stimulus():
    sets = bus_sets(4, INDEX)
    selection = {(s.edges, s.slew) for s in sets["selection"]}
    check = {(s.edges, s.slew) for s in sets["check"]}
    assert not selection & check
    assert len({s.name for s in sets["selection"] + sets["check"]}) == len(sets["selection"]) + len(sets["check"])


def test_short_index_refused():
    with pytest.raises(IpmorError):
        bus_sets(4, INDEX[:3])


THRESHOLDS = {"input_rise": 0.5, "slew_derate": 1.0}


def test_cache_misses_on_threshold_change(tmp_path):
    include = tmp_path / "cells.spice"
    include.write_text("* cells\n")
    key = playback.cache_key("deck", [include], THRESHOLDS)
    assert playback.cache_key("deck", [include], THRESHOLDS) == key
    assert playback.cache_key("deck", [include], dict(THRESHOLDS, input_rise=0.45)) != key
    assert playback.cache_key("deck", [include], dict(THRESHOLDS, slew_derate=0.6)) != key


def test_cache_misses_on_deck_or_include_change(tmp_path):
    include = tmp_path / "cells.spice"
    include.write_text("* cells\n")
    key = playback.cache_key("deck", [include], THRESHOLDS)
    assert playback.cache_key("deck ", [include], THRESHOLDS) != key
    include.write_text("* cells changed\n")
    assert playback.cache_key("deck", [include], THRESHOLDS) != key


def test_cache_misses_on_measure_change(tmp_path, monkeypatch):
    include = tmp_path / "cells.spice"
    include.write_text("* cells\n")
    key = playback.cache_key("deck", [include], THRESHOLDS)
    changed = tmp_path / "measure.py"
    changed.write_text(Path(measure.__file__).read_text().replace("FLOOR = 40e-12", "FLOOR = 20e-12"))
    monkeypatch.setattr(measure, "__file__", str(changed))
    assert playback.cache_key("deck", [include], THRESHOLDS) != key


SESSION_THRESHOLDS = {f"{kind}_{edge}": value for kind, value in
                      (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
                      for edge in ("rise", "fall")}
SESSION_THRESHOLDS["slew_derate"] = 1.0
DELAY = 0.2e-9
PORTS = ["a_drv", "a_far", "b_drv", "b_far"]


def cache_session(tmp_path, name="cached-bus"):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.4\n")
    env = Environment(header=header, cells=header, cell="none", vdd=1.4, step=1e-12, thresholds=SESSION_THRESHOLDS,
                      receiver_caps={"rise": 1e-15, "fall": 1e-15}, driver_pins=("input", "ground", "supply", "output"))
    network = f".subckt reference {' '.join(PORTS)} ref\n* {name}\n.ends reference\n"
    wires = [Wire("a", "a_drv", ("a_far",)), Wire("b", "b_drv", ("b_far",))]
    stimuli = [Stimulus("one", ("rise", "quiet"), 100e-12, window=2e-9, need=1e-9, cell="none"),
               Stimulus("two", ("fall", "rise"), 100e-12, window=2e-9, need=1e-9, cell="none")]
    return Session(name, network, "reference", PORTS, wires, stimuli, env)


def stand_in_measure(path, stimulus, wires, environment, stop):
    return {f"{stimulus.name}/{receiver}": {"delay": DELAY, "wire": 0.1e-9, "slew": 0.3e-9, "pin_slew": 0.25e-9,
                                            "window": 1.9e-9}
            for k in stimulus.switching() for receiver in wires[k].receivers}


@pytest.fixture
def ngspice_runs(tmp_path, monkeypatch):
    """A stand-in ngspice that counts its runs, with a stand-in for the reading of its raw files."""
    runs = tmp_path / "runs.log"
    body = f'echo run >> "{runs}"\necho "Transient analysis time = 0.25"\necho "Transient analysis time = 0.35"'
    fake_tool(tmp_path, monkeypatch, "ngspice", body)
    monkeypatch.setattr(playback, "BUILD", tmp_path / "build")
    monkeypatch.setattr(playback, "_measure_stimulus", stand_in_measure)
    # a failed pool earlier in the test run leaves the stop flag set, and run_session alone never clears it
    monkeypatch.setattr(processes, "STOPPING", threading.Event())
    return lambda: len(runs.read_text().split()) if runs.exists() else 0


def only_entry(tmp_path):
    entries = list((tmp_path / "build" / "cache").glob("*.json"))
    assert len(entries) == 1, entries
    return entries[0]


def only_key(session):
    environment = session.environment
    return playback.cache_key(playback.deck(session), [environment.header, environment.cells, session.network],
                              environment.thresholds)


def entry_lines(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if "cache entry" in line]


def test_an_entry_written_by_a_run_is_used(tmp_path, ngspice_runs):
    first = playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert ngspice_runs() == 1 and not first.from_cache
    stored = json.loads(only_entry(tmp_path).read_text())
    assert stored["digest"] == playback.content_digest(first.results, 0.3)

    second = playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert ngspice_runs() == 1 and second.from_cache
    assert second.results == first.results and second.seconds == pytest.approx(0.3)


def edit_entry(tmp_path, change):
    entry = only_entry(tmp_path)
    stored = json.loads(entry.read_text())
    change(stored)
    entry.write_text(json.dumps(stored, indent=1, sort_keys=True))
    return entry


def test_an_entry_with_one_delay_changed_runs_again(tmp_path, ngspice_runs, capsys):
    playback.run_session(cache_session(tmp_path), tmp_path / "run")

    def change(stored):
        stored["points"]["two/b_far"]["delay"] = 4.4 * DELAY

    entry = edit_entry(tmp_path, change)
    capsys.readouterr()
    again = playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert ngspice_runs() == 2 and not again.from_cache
    assert again.results["two/b_far"]["delay"] == DELAY
    assert entry_lines(capsys) == [f"play-back: cache entry {entry} of cached-bus holds points or seconds "
                                   f"that do not match its digest; running again"]
    assert playback.cached(entry, cache_session(tmp_path))[0]["two/b_far"]["delay"] == DELAY


def test_an_entry_with_its_seconds_changed_runs_again(tmp_path, ngspice_runs, capsys):
    playback.run_session(cache_session(tmp_path), tmp_path / "run")

    def change(stored):
        stored["seconds"] = 0.03

    entry = edit_entry(tmp_path, change)
    capsys.readouterr()
    again = playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert ngspice_runs() == 2 and not again.from_cache
    assert again.seconds == pytest.approx(0.3)
    lines = entry_lines(capsys)
    assert len(lines) == 1 and str(entry) in lines[0] and "of cached-bus" in lines[0]
    assert "do not match its digest" in lines[0]


def test_an_entry_without_a_digest_runs_again(tmp_path, ngspice_runs, capsys):
    playback.run_session(cache_session(tmp_path), tmp_path / "run")
    entry = edit_entry(tmp_path, lambda stored: stored.pop("digest"))
    capsys.readouterr()
    again = playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert ngspice_runs() == 2 and not again.from_cache
    assert entry_lines(capsys) == [f"play-back: cache entry {entry} of cached-bus has no digest of its content; "
                                   f"running again"]


def function_text(text, name):
    return next(ast.get_source_segment(text, node) for node in ast.parse(text).body
                if isinstance(node, ast.FunctionDef) and node.name == name)


# one edit inside each measuring function of playback.py
MEASURING_EDITS = [
    ("measure_mesh", 'point = {"droop": measure.droop(waves[tap.name], vdd)}',
     'point = {"droop": measure.droop(waves[tap.name], 0.99 * vdd)}'),
    ("_measure_stimulus", 'values["window"] = None if start is None else stop - start',
     'values["window"] = None if start is None else stop - start - 1e-12'),
    ("expected_points", 'names |= {f"{stimulus.name}/{tap.name}" for tap in session.wires}',
     'names |= {f"{stimulus.name}/{tap.name}" for tap in session.wires[1:]}'),
    ("measure_session", "seconds = transient_seconds(output, len(session.stimuli), session.name, log)",
     "seconds = 2 * transient_seconds(output, len(session.stimuli), session.name, log)"),
    ("transient_seconds", "return sum(seconds) / count", "return max(seconds)"),
]


@pytest.mark.parametrize("name, old, new", MEASURING_EDITS)
def test_a_change_to_the_measuring_code_of_playback_misses_the_cache(tmp_path, ngspice_runs, monkeypatch, name,
                                                                    old, new):
    text = Path(playback.__file__).read_text()
    assert playback.measuring_source(text) == playback.MEASURING_SOURCE
    assert text.count(old) == 1 and old in function_text(text, name)
    key = only_key(cache_session(tmp_path))
    playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert only_entry(tmp_path).stem == key

    monkeypatch.setattr(playback, "MEASURING_SOURCE", playback.measuring_source(text.replace(old, new)))
    assert only_key(cache_session(tmp_path)) != key
    again = playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert ngspice_runs() == 2 and not again.from_cache


OUTSIDE_EDITS = [
    ("split", "count = -(-len(session.stimuli) // (size or PART))", "count = -(-len(session.stimuli) // (size or 2 * PART))"),
    ("join", "session.from_cache = all(part.from_cache for part in parts)",
     "session.from_cache = any(part.from_cache for part in parts)"),
    ("run_sessions", 'label="play-back"', 'label="session"'),
]


@pytest.mark.parametrize("name, old, new", OUTSIDE_EDITS)
def test_a_change_outside_the_measuring_code_keeps_the_cache(tmp_path, ngspice_runs, monkeypatch, name, old, new):
    text = Path(playback.__file__).read_text()
    assert text.count(old) == 1 and old in function_text(text, name)
    playback.run_session(cache_session(tmp_path), tmp_path / "run")

    monkeypatch.setattr(playback, "MEASURING_SOURCE", playback.measuring_source(text.replace(old, new)))
    again = playback.run_session(cache_session(tmp_path), tmp_path / "run")
    assert ngspice_runs() == 1 and again.from_cache


def test_every_function_that_calls_measure_is_in_the_key():
    tree = ast.parse(Path(playback.__file__).read_text())
    functions = {node.name: node for node in tree.body if isinstance(node, ast.FunctionDef)}
    assert set(playback.MEASURING) <= set(functions)
    callers = {name for name, node in functions.items()
               if any(isinstance(part, ast.Call) and isinstance(part.func, ast.Attribute)
                      and isinstance(part.func.value, ast.Name) and part.func.value.id == "measure"
                      for part in ast.walk(node))}
    assert callers == {"measure_mesh", "_measure_stimulus"}
    assert callers <= set(playback.MEASURING)


def test_a_missing_measuring_function_is_refused():
    text = Path(playback.__file__).read_text().replace("def measure_mesh(", "def mesh_measure(")
    with pytest.raises(IpmorError, match="no measuring function measure_mesh"):
        playback.measuring_source(text)


def test_a_run_says_how_many_sessions_came_from_the_cache(tmp_path, ngspice_runs, monkeypatch, capsys):
    def sessions():
        return [cache_session(tmp_path, "first"), cache_session(tmp_path, "second")]

    def summary():
        return [line for line in capsys.readouterr().err.splitlines() if "sessions, " not in line and " workers" not in line]

    playback.run_sessions(sessions(), 2, label="bench bus")
    assert ngspice_runs() == 2
    assert summary() == ["bench bus: 2 of 2 sessions ran in ngspice, 0 came from the cache"]

    # with ngspice off PATH only the cache can serve the sessions
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    done = playback.run_sessions(sessions(), 2, label="bench bus")
    assert ngspice_runs() == 2 and all(session.from_cache for session in done)
    assert summary() == ["bench bus: every session came from the cache, no ngspice ran"]

    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    playback.BUILD.joinpath("cache", f"{only_key(cache_session(tmp_path, 'first'))}.json").unlink()
    playback.run_sessions(sessions(), 2, label="bench bus")
    assert ngspice_runs() == 3
    assert summary() == ["bench bus: 1 of 2 sessions ran in ngspice, 1 came from the cache"]


def test_sessions_of_one_deck_play_once(tmp_path, ngspice_runs, capsys):
    one, other = cache_session(tmp_path, "same"), cache_session(tmp_path, "same")
    other.name = "copy"
    third = cache_session(tmp_path, "third")
    done = playback.run_sessions([one, other, third], 2, label="bench bus")
    assert ngspice_runs() == 2
    assert {session.name for session in done} == {"same", "copy", "third"}
    assert other.results == one.results and other.results is not one.results and other.seconds == one.seconds
    assert other.from_cache and not one.from_cache


def test_ramp_from_liberty_slew():
    thresholds = {"slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_derate": 1.0}
    assert playback.ramp(0.6e-9, thresholds, "rise") == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert playback.ramp(0.6e-9, dict(thresholds, slew_derate=0.5), "rise") == pytest.approx(0.5e-9, rel=1e-6, abs=0)


def long_session(tmp_path, count):
    session = cache_session(tmp_path, "long")
    edges = (("rise", "quiet"), ("fall", "rise"), ("quiet", "fall"))
    session.stimuli = [Stimulus(f"s{k}", edges[k % 3], 100e-12, window=2e-9, need=1e-9, cell="none")
                       for k in range(count)]
    return session


@pytest.mark.parametrize("count, sizes", [(16, [16]), (17, [8, 9]), (32, [16, 16]), (33, [11, 11, 11]),
                                          (91, [15, 15, 16, 15, 15, 15]), (0, [0])])
def test_a_long_session_is_cut_into_near_equal_parts_in_order(tmp_path, count, sizes):
    session = long_session(tmp_path, count)
    parts = playback.split(session)
    assert [len(part.stimuli) for part in parts] == sizes
    assert [stimulus for part in parts for stimulus in part.stimuli] == session.stimuli
    if len(parts) == 1:
        assert parts[0] is session
    else:
        assert [part.name for part in parts] == [f"long-part{k}" for k in range(len(parts))]
        assert all(part.network is session.network and part.results == {} for part in parts)


def test_joined_parts_give_the_mean_time_per_stimulus_over_every_stimulus(tmp_path):
    for slow, fast in ((4.0, 1.0), (1.0, 4.0)):
        session = long_session(tmp_path, 3)
        first, second = playback.split(session, size=2)
        first.results, first.seconds, first.from_cache = {"s0/a_far": {}, "s1/b_far": {}}, fast, True
        second.results, second.seconds, second.from_cache = {"s2/b_far": {}}, slow, False
        joined = playback.join(session, [first, second])
        # two stimuli at the first part's mean and one at the second's, weighted by count
        assert joined.seconds == pytest.approx((2 * fast + slow) / 3, rel=1e-12, abs=0)
        assert set(joined.results) == {"s0/a_far", "s1/b_far", "s2/b_far"} and not joined.from_cache


def test_run_sessions_plays_a_long_session_in_parts_and_joins_them(tmp_path, ngspice_runs, monkeypatch, capsys):
    monkeypatch.setattr(playback, "PART", 2)
    session = long_session(tmp_path, 4)
    done = playback.run_sessions([session], 2, label="bench bus")
    assert ngspice_runs() == 2 and done == [session]
    assert set(session.results) == {"s0/a_far", "s1/a_far", "s1/b_far", "s2/b_far", "s3/a_far"}
    # the stand-in reports 0.25 s and 0.35 s for the two stimuli of each part
    assert session.seconds == pytest.approx(0.3, rel=1e-12, abs=0) and not session.from_cache
    assert "bench bus: 2 of 2 sessions ran in ngspice, 0 came from the cache" in capsys.readouterr().err
    again = long_session(tmp_path, 4)
    playback.run_sessions([again], 2, label="bench bus")
    assert ngspice_runs() == 2 and again.from_cache and again.results == session.results
