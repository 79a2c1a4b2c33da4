from pathlib import Path

import pytest

from ipmor import IpmorError, measure, playback
from ipmor.stimuli import bus_sets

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


def test_ramp_from_liberty_slew():
    thresholds = {"slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_derate": 1.0}
    assert playback.ramp(0.6e-9, thresholds, "rise") == pytest.approx(1e-9)
    assert playback.ramp(0.6e-9, dict(thresholds, slew_derate=0.5), "rise") == pytest.approx(0.5e-9)


def test_worker_count_is_capped_by_memory(tmp_path):
    gib = 1024 ** 3
    assert playback.worker_count(8, total=24 * gib) == 8
    assert playback.worker_count(16, total=24 * gib) == 12
    assert playback.worker_count(16, total=24 * gib - 1) == 11
    assert playback.worker_count(3, total=1 * gib) == 1
    assert playback.worker_count(1) == 1
    with pytest.raises(IpmorError):
        playback.worker_count(0)
    garbled = tmp_path / "meminfo"
    garbled.write_text("MemFree: 10 kB\n")
    with pytest.raises(IpmorError, match="no MemTotal"):
        playback.memory_bytes(garbled)
