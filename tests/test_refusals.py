import json
import os
import signal
import subprocess
import sys
import time

import numpy as np
import pytest

from conftest import CASES, ROOT, fake_tool
from ipmor import IpmorError, models, playback
from ipmor.bench import rebuild
from ipmor.network import assemble
from ipmor.playback import Environment, Session, Wire, cached, run_sessions
from ipmor.reduce.methods import build_model, check_settings
from ipmor.reference import netlist
from ipmor.sessions import environment
from ipmor.spef import read_spef
from ipmor.stimuli import Stimulus

THRESHOLDS = {f"{kind}_{edge}": value for kind, value in
              (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
              for edge in ("rise", "fall")}
THRESHOLDS["slew_derate"] = 1.0
CORNER = "ss_100C_1v40"


def small_session(tmp_path, name="small", ideal=False):
    empty = tmp_path / "empty.spice"
    empty.write_text(".param vdd=1.4\n")
    env = Environment(header=empty, cells=empty, cell="none", vdd=1.4, step=1e-12, thresholds=THRESHOLDS,
                      receiver_caps={"rise": 1e-15, "fall": 1e-15})
    text, pins = netlist(CASES / "rc_two.spef")
    wires = [Wire("a", "a_drv", ("a_far",)), Wire("b", "b_drv", ("b_far",))]
    stimuli = [Stimulus("one", ("rise", "quiet"), 100e-12), Stimulus("two", ("fall", "rise"), 100e-12)]
    return Session(name, text, "reference", pins, wires, stimuli, env, ideal=ideal)


# model files

SETTINGS = [
    ({}, "settings has no 'moments'"),
    ({"moments": 2.7}, "moments must be a whole number, not 2.7"),
    ({"moments": "2"}, "moments must be a whole number, not '2'"),
    ({"moments": True}, "moments must be a whole number"),
    ({"moments": 2, "order": 3}, "unknown key 'order'"),
    ({"moments": 2, "termination_siemens": 1e-3}, "unknown key 'termination_siemens'"),
]


@pytest.mark.parametrize("settings, message", SETTINGS)
def test_model_settings_refused_with_file_and_key(tmp_path, settings, message):
    with pytest.raises(IpmorError, match=message) as caught:
        check_settings("prima", settings, tmp_path / "prima.toml")
    assert "prima.toml" in str(caught.value)


def test_unknown_method_refused():
    with pytest.raises(IpmorError, match="method 'nokit' is not built"):
        check_settings("nokit", {}, "here")


def write_record(folder, text):
    path = folder / "ss_100C_1v40" / "bus4" / "prima.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


RECORD = """net = "bus4"
corner = "ss_100C_1v40"
method = "prima"
cell = "sky130_fd_sc_hd__buf_8"
order = 24
states = 24

[settings]
moments = 2

[selection]
points = 112
"""


@pytest.mark.parametrize("old, new, message", [
    ("moments = 2", "moments = 2.7", "moments must be a whole number"),
    ("moments = 2\n", "", "settings has no 'moments'"),
    ('cell = "sky130_fd_sc_hd__buf_8"\n', "", "no cell"),
    ("order = 24", "order = 0", "order must be a positive whole number"),
    ('net = "bus4"', 'net = "mesh6"', "not those of its path"),
    ("[settings]", "[settings", "not a readable model file"),
])
def test_model_file_refused(tmp_path, old, new, message):
    path = write_record(tmp_path, RECORD.replace(old, new))
    with pytest.raises(IpmorError, match=message) as caught:
        models.read_model(path, CORNER)
    assert str(path) in str(caught.value)


def test_a_model_file_outside_its_net_folder_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "MODELS", tmp_path)
    write_record(tmp_path, RECORD)
    assert [record["order"] for _, record in models.read_models(CORNER)] == [24]
    (tmp_path / "ss_100C_1v40" / "bus4.toml").write_text(RECORD)
    with pytest.raises(IpmorError, match="belongs in"):
        models.read_models(CORNER)


def test_a_drifted_order_is_counted_and_printed(capsys):
    matrices = assemble(read_spef(CASES / "rc_two.spef", supply=()))
    record = {"method": "prima", "order": 4, "settings": {"moments": 2}}
    model, moved = rebuild("written.toml", record, matrices)
    assert model.order == 10 and moved == 6
    assert "rebuilt order 10 differs from the written order 4" in capsys.readouterr().err
    _, moved = rebuild("written.toml", dict(record, order=10), matrices)
    assert moved == 0


# sessions

def test_an_unknown_driver_cell_is_refused():
    data = {"corner": CORNER, "arcs": {"sky130_fd_sc_hd__buf_8": []}, "cells": {}}
    with pytest.raises(IpmorError, match="no arcs of cell sky130_fd_sc_hd__inv_1"):
        environment(data, "sky130_fd_sc_hd__inv_1", ("sky130_fd_sc_hd__dfxtp_1", "D"), 8e-12)


def test_a_missing_signoff_header_is_refused(tmp_path):
    data = {"corner": CORNER, "arcs": {"sky130_fd_sc_hd__buf_8": []}, "cells": {}}
    with pytest.raises(IpmorError, match="no corner header \\(SIGNOFF_HEADER\\)") as caught:
        environment(data, "sky130_fd_sc_hd__buf_8", None, 8e-12, header=tmp_path / "absent.spice",
                    cells=tmp_path / "absent.spice")
    assert "absent.spice" in str(caught.value)


def test_missing_ngspice_fails_and_leaves_no_run_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(playback, "BUILD", tmp_path / "build")
    session = small_session(tmp_path, ideal=True)
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(IpmorError, match="ngspice: not found on PATH"):
        run_sessions([session], 1)
    assert not list((tmp_path / "build" / "runs").glob("*"))


# cache

@pytest.mark.parametrize("text", ["", "{}", '{"points": {}, "seconds": 1.0}', '{"points": {"one/a_far": {}}',
                                  '{"points": {"one/a_far": {}, "two/a_far": {}, "two/b_far": {}}, "seconds": "x"}',
                                  '{"points": {"one/a_far": {}, "two/a_far": {}}, "seconds": 1.0}'])
def test_an_unreadable_cache_entry_is_named_and_not_used(tmp_path, capsys, text):
    session = small_session(tmp_path)
    path = tmp_path / "entry.json"
    path.write_text(text)
    assert cached(path, session) is None
    assert f"cache entry {path} of small is unreadable" in capsys.readouterr().err


def test_a_whole_cache_entry_is_used(tmp_path):
    session = small_session(tmp_path)
    path = tmp_path / "entry.json"
    points = {name: {"delay": 1e-10} for name in ("one/a_far", "two/a_far", "two/b_far")}
    path.write_text(json.dumps({"points": points, "seconds": 0.5}))
    assert cached(path, session) == (points, 0.5)


# interrupt

RUNNER = """
import sys
sys.path.insert(0, {root!r})
sys.path.insert(0, {tests!r})
from ipmor import playback
from pathlib import Path
from test_refusals import small_session
playback.BUILD = Path({build!r})
try:
    playback.run_sessions([small_session(Path({folder!r}), "first", True), small_session(Path({folder!r}), "second", True)], 2)
except KeyboardInterrupt:
    print("interrupted", flush=True)
    sys.exit(130)
"""


def test_an_interrupt_ends_the_ngspice_runs_and_removes_their_folders(tmp_path, monkeypatch):
    started = tmp_path / "started"
    fake_tool(tmp_path, monkeypatch, "ngspice", f'echo $$ >> "{started}"\nexec /bin/sleep 60')
    script = RUNNER.format(root=str(ROOT), tests=str(ROOT / "tests"), build=str(tmp_path / "build"),
                           folder=str(tmp_path))
    process = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True,
                               env=dict(os.environ))
    for _ in range(200):
        if started.exists() and len(started.read_text().split()) == 2:
            break
        time.sleep(0.05)
    children = [int(pid) for pid in started.read_text().split()]
    process.send_signal(signal.SIGINT)
    out, _ = process.communicate(timeout=30)
    assert process.returncode == 130 and "interrupted" in out
    for pid in children:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
    assert not list((tmp_path / "build" / "runs").glob("*"))
