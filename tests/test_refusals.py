import argparse
import importlib
import json
import os
import signal
import subprocess
import sys
import time
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT, fake_tool, need_tool
from ipmor import IpmorError, bench, cli, models, playback
from ipmor.bench import rebuild
from ipmor.corners import spef_path
from ipmor.network import assemble
from ipmor.playback import Environment, Session, Wire, cached, content_digest, run_sessions
from ipmor.reduce import ReducedModel
from ipmor.reduce.methods import METHODS, Method, build_model, check_settings
from ipmor.reference import netlist
from ipmor.sessions import environment, load_net
from ipmor.spef import read_spef
from ipmor.stimuli import Stimulus

THRESHOLDS = {f"{kind}_{edge}": value for kind, value in
              (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8))
              for edge in ("rise", "fall")}
THRESHOLDS["slew_derate"] = 1.0
CORNER = "ss_100C_1v40"


def small_session(tmp_path, name="small", ideal=False, slew=100e-12):
    empty = tmp_path / "empty.spice"
    empty.write_text(".param vdd=1.4\n")
    env = Environment(header=empty, cells=empty, cell="none", vdd=1.4, step=1e-12, thresholds=THRESHOLDS,
                      receiver_caps={"rise": 1e-15, "fall": 1e-15})
    text, pins = netlist(CASES / "rc_two.spef")
    wires = [Wire("a", "a_drv", ("a_far",)), Wire("b", "b_drv", ("b_far",))]
    stimuli = [Stimulus("one", ("rise", "quiet"), slew), Stimulus("two", ("fall", "rise"), slew)]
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


def write_record(folder, text, net="bus4", method="prima"):
    path = folder / "ss_100C_1v40" / net / f"{method}.toml"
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
    ("points = 112\n", "points = 112\n\n[cells.sky130_fd_sc_hd__nand3_1]\npoints = 48\ndroop_err_pct = 1.0\n",
     r"\[cells.sky130_fd_sc_hd__nand3_1\] has unknown key 'droop_err_pct'"),
    ("points = 112\n", "points = 112\ncells = 3\n", "cells.* must be a table|unknown key"),
])
def test_model_file_refused(tmp_path, old, new, message):
    path = write_record(tmp_path, RECORD.replace(old, new))
    with pytest.raises(IpmorError, match=message) as caught:
        models.read_model(path, CORNER)
    assert str(path) in str(caught.value)


def test_a_cell_of_another_corner_is_refused_in_the_cells_table(tmp_path):
    text = RECORD + "\n[cells.sky130_fd_sc_hd__nokit_1]\npoints = 48\ndelay_err_pct = 1.0\n"
    path = write_record(tmp_path, text)
    assert models.read_model(path, CORNER)["cells"]["sky130_fd_sc_hd__nokit_1"]["points"] == 48
    with pytest.raises(IpmorError, match="cells.sky130_fd_sc_hd__nokit_1 is not a driver cell"):
        models.read_model(path, CORNER, cells=["sky130_fd_sc_hd__buf_8"])


def test_a_model_file_outside_its_net_folder_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "MODELS", tmp_path)
    write_record(tmp_path, RECORD)
    assert [record["order"] for _, record in models.read_models(CORNER)] == [24]
    # the kit and driver files of the corner sit beside the net folders
    (tmp_path / "ss_100C_1v40" / "kit.toml").write_text("cells = []\n")
    assert [record["order"] for _, record in models.read_models(CORNER)] == [24]
    (tmp_path / "ss_100C_1v40" / "bus4.toml").write_text(RECORD)
    with pytest.raises(IpmorError, match="belongs in"):
        models.read_models(CORNER)


def rc_two():
    return assemble(read_spef(CASES / "rc_two.spef", supply=()))


def test_a_drifted_order_is_counted_and_printed(capsys):
    record = {"method": "prima", "order": 4, "states": 10, "settings": {"moments": 2}}
    model, moved = rebuild("written.toml", record, rc_two())
    assert model.order == 10 and moved == 6
    assert "rebuilt order 10 differs from the written order 4" in capsys.readouterr().err
    _, moved = rebuild("written.toml", dict(record, order=10), rc_two())
    assert moved == 0


def test_drifted_states_are_counted_and_printed(capsys):
    record = {"method": "prima", "order": 10, "states": 99, "settings": {"moments": 2}}
    model, moved = rebuild("written.toml", record, rc_two())
    assert model.states == 10 and moved == 89
    assert "written.toml: rebuilt states 10 differs from the written states 99" in capsys.readouterr().err


# settings in their range

DEMOR = RECORD.replace('method = "prima"', 'method = "demor"').replace(
    "moments = 2", 'threshold = 0.1\nmoments = 2\npoint = "dc"')


@pytest.mark.parametrize("threshold", ["0", "-0.5", "1.5", "nan", "inf"])
def test_a_demor_threshold_outside_zero_to_one_is_refused(tmp_path, threshold):
    path = write_record(tmp_path, DEMOR.replace("threshold = 0.1", f"threshold = {threshold}"), method="demor")
    with pytest.raises(IpmorError, match=r"settings threshold must lie in 0 < threshold <= 1, not") as caught:
        models.read_model(path, CORNER)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("method, settings, message", [
    ("prima", "moments = 0", "settings moments must be at least 1, not 0"),
    ("prima", "moments = -1", "settings moments must be at least 1, not -1"),
    ("svdmor", 'rank = 0\nmoments = 1\npoint = "dc"', "settings rank 0 is outside 1 to the port count"),
    ("svdmor", 'rank = 1\nmoments = 1\npoint = "ac"', "settings point must be dc or sr, not 'ac'"),
])
def test_a_setting_out_of_range_names_the_model_file(tmp_path, method, settings, message):
    text = RECORD.replace('method = "prima"', f'method = "{method}"').replace("moments = 2", settings)
    path = write_record(tmp_path, text, method=method)
    with pytest.raises(IpmorError, match=message) as caught:
        models.read_model(path, CORNER)
    assert str(caught.value).startswith(f"{path}: ")


@pytest.mark.parametrize("method, settings, message", [
    ("svdmor", {"rank": 99, "moments": 1, "point": "dc"}, "settings rank 99 is outside 1 to 4"),
    ("prima", {"moments": 4}, "settings moments 4 times 4 inputs is order 16, above the net's order n = 12"),
    ("svdmor", {"rank": 4, "moments": 4, "point": "dc"}, "moments 4 times 4 inputs is order 16"),
    ("demor", {"threshold": 1.0, "moments": 13, "point": "dc"}, "moments 13 times 1 inputs is order 13"),
    ("demor", {"threshold": 0.01, "moments": 4, "point": "sr"}, "moments 4 times 4 inputs is order 16"),
])
def test_settings_past_the_net_are_refused_on_rebuild(method, settings, message):
    record = {"method": method, "order": 4, "states": 4, "settings": settings}
    with pytest.raises(IpmorError, match=message) as caught:
        rebuild("written.toml", record, rc_two())
    assert str(caught.value).startswith("written.toml: ")


def test_a_rebuilt_order_above_n_is_refused(monkeypatch):
    def wide(matrices, settings, jobs):
        return ReducedModel(method="wide", settings=settings, ports=list(matrices.ports), order=matrices.size + 1)

    monkeypatch.setitem(METHODS, "wide", Method(name="wide", build=wide, settings={"moments": int}, sweep=None,
                                                inputs=lambda matrices, settings: 1))
    record = {"method": "wide", "order": 13, "states": 13, "settings": {"moments": 1}}
    with pytest.raises(IpmorError, match="written.toml: the rebuilt order 13 is above the net's order n = 12"):
        rebuild("written.toml", record, rc_two())



def test_a_rebuild_checks_the_settings_range_once_with_the_net_port_count(monkeypatch):
    seen = []
    method = METHODS["svdmor"]
    monkeypatch.setitem(METHODS, "svdmor", replace(method, check=lambda settings, where, ports=None: seen.append(ports)))
    record = {"method": "svdmor", "order": 4, "states": 4, "settings": {"rank": 2, "moments": 1, "point": "dc"}}
    rebuild("written.toml", record, rc_two())
    assert seen == [4]


def test_only_written_settings_are_bounded_by_the_net_order():
    # a sweep keeps settings whose Krylov space deflates below n, so only written settings are bounded
    model = build_model(rc_two(), "prima", {"moments": 4})
    assert model.order <= 12
    with pytest.raises(IpmorError, match="moments 4 times 4 inputs is order 16"):
        build_model(rc_two(), "prima", {"moments": 4}, bounded=True)


def test_a_joined_bench_session_weights_each_part_by_its_stimuli(tmp_path):
    session = small_session(tmp_path)
    one, three = replace(session, stimuli=session.stimuli[:1]), replace(session, stimuli=session.stimuli * 3)
    one.seconds, three.seconds = 4.0, 2.0
    three.stimuli = three.stimuli[:3]
    assert bench.joined([one, three]).seconds == pytest.approx((4.0 * 1 + 2.0 * 3) / 4, rel=1e-12, abs=0)
    assert bench.joined([three, one]).seconds == pytest.approx((4.0 * 1 + 2.0 * 3) / 4, rel=1e-12, abs=0)



def test_the_printed_speedup_is_the_least_of_the_models():
    first = {"bus4_prima_speedup": 1.5, "bus4_prima_order": 28, "bus4_svdmor_speedup": 1.25}
    second = {"bus4_svdmor_speedup": 1.25, "bus4_prima_speedup": 1.5}
    for values in (first, second):
        assert bench.least_speedup(values)[:2] == ("bus4_svdmor", 1.25)
    assert bench.least_speedup({"a_speedup": 0.5, "b_speedup": 2.0})[:2] == ("a", 0.5)
    with pytest.raises(IpmorError, match="no model's speedup was measured"):
        bench.least_speedup({"bus4_prima_order": 28})


def test_a_point_that_the_net_does_not_allow_is_refused():
    pins = {"pad0": ("pad", "pad0"), "pad1": ("pad", "pad1"), "tap0": ("tap", "tap0"), "tap1": ("tap", "tap1")}
    matrices = assemble(read_spef(CASES / "mesh_two.spef", supply=(), pins=pins))
    for method, settings in (("svdmor", {"rank": 1, "moments": 1, "point": "sr"}),
                             ("demor", {"threshold": 0.1, "moments": 1, "point": "sr"})):
        with pytest.raises(IpmorError, match=r"written.toml: settings point 'sr' is not one of this net's "
                                             r"points \(dc\); s_r is defined only on a net with floating wires"):
            build_model(matrices, method, settings, "written.toml")


def written_net(net):
    if not spef_path(net, CORNER).is_file():
        pytest.fail(f"{spef_path(net, CORNER)} is missing; run make extract first")
    return load_net(net, CORNER)[2]


@pytest.mark.flow
@pytest.mark.parametrize("method, settings, message", [
    ("demor", {"threshold": 0.1, "moments": 900, "point": "dc"}, "moments 900 times 1 inputs is order 900, above "
                                                                 "the net's order n = 838"),
    ("svdmor", {"rank": 4, "moments": 1, "point": "sr"}, "settings point 'sr' is not one of this net's points"),
])
def test_mesh6_settings_past_the_net_are_refused(method, settings, message):
    path = f"models/{CORNER}/mesh6/{method}.toml"
    record = {"method": method, "order": 16, "states": 16, "settings": settings}
    with pytest.raises(IpmorError, match=message) as caught:
        rebuild(path, record, written_net("mesh6"))
    assert str(caught.value).startswith(f"{path}: ")


# keys, nets and cells of a model file

FULL = RECORD + """delay_err_pct = 3.0
slew_err_pct = 2.0
wire_err_pct = 4.0

[check]
points = 192
delay_err_pct = 3.0
slew_err_pct = 2.0
wire_err_pct = 4.0

[passivity]
asymmetry = 2e-16
damping_min = 2e+22
passivity_min = 0.0008
passivity_hz = 8e+11
"""


@pytest.mark.parametrize("after, message", [
    ("states = 24\n", "prima.toml: unknown key 'termination_siemens'"),
    ("moments = 2\n", "prima.toml: settings has unknown key 'termination_siemens' for prima"),
    ("points = 112\n", "prima.toml: [selection] has unknown key 'termination_siemens'"),
    ("points = 192\n", "prima.toml: [check] has unknown key 'termination_siemens'"),
    ("passivity_hz = 8e+11\n", "prima.toml: [passivity] has unknown key 'termination_siemens'"),
])
def test_an_unknown_key_is_refused_in_every_table(tmp_path, after, message):
    assert models.read_model(write_record(tmp_path / "whole", FULL), CORNER)["check"]["points"] == 192
    path = write_record(tmp_path, FULL.replace(after, after + "termination_siemens = 1e-3\n"))
    with pytest.raises(IpmorError) as caught:
        models.read_model(path, CORNER)
    assert str(caught.value).startswith(f"{path}: ")
    assert message in str(caught.value)


def test_a_model_of_a_net_without_a_net_file_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "MODELS", tmp_path)
    path = write_record(tmp_path, RECORD.replace('net = "bus4"', 'net = "nonet"'), net="nonet")
    message = r"net nonet has no usable net file \(.*nonet.toml: no net definition\)"
    with pytest.raises(IpmorError, match=message) as caught:
        models.read_models(CORNER)
    assert str(caught.value).startswith(f"{path}: ")


CELLS = {"sky130_fd_sc_hd__buf_8": [], "sky130_fd_sc_hd__clkinv_4": []}


def test_a_cell_that_is_not_a_driver_cell_of_the_corner_is_refused(tmp_path):
    path = write_record(tmp_path, RECORD.replace("sky130_fd_sc_hd__buf_8", "nocell_1"))
    with pytest.raises(IpmorError, match=r"cell 'nocell_1' is not a driver cell of .*build/corners/"
                                         r"ss_100C_1v40.json \(sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__clkinv_4\)"
                       ) as caught:
        models.read_model(path, CORNER, cells=CELLS)
    assert str(caught.value).startswith(f"{path}: ")
    driven = write_record(tmp_path / "driven", RECORD.replace("buf_8", "clkinv_4"))
    assert models.read_model(driven, CORNER, cells=CELLS)["cell"] == "sky130_fd_sc_hd__clkinv_4"


def test_the_bench_refuses_a_model_whose_cell_the_corner_does_not_drive(tmp_path, monkeypatch):
    monkeypatch.setattr(models, "MODELS", tmp_path)
    monkeypatch.setattr(bench, "load_corner", lambda name: {"corner": name, "arcs": CELLS})
    path = write_record(tmp_path, RECORD.replace("sky130_fd_sc_hd__buf_8", "nocell_1"))
    arguments = argparse.Namespace(bench="bus_quick", corner=CORNER, jobs=1)
    with pytest.raises(IpmorError, match="cell 'nocell_1' is not a driver cell") as caught:
        bench.run(arguments)
    assert str(caught.value).startswith(f"{path}: ")


# worker count

@pytest.mark.parametrize("arguments", [
    ["bench", "mesh", "-j", "0"],
    ["bench", "bus_quick", "-j", "-1"],
    ["study", "bus4", "-j", "0"],
    ["study", "bus4", "--method", "elmore", "-j", "0"],
    ["compare", "mesh_large", "-j", "0"],
    ["corner", CORNER, "--net", "bus4", "-j", "0"],
], ids=["bench", "bus_quick_negative", "study", "elmore", "compare", "corner"])
def test_a_worker_count_below_one_is_refused_by_every_verb(monkeypatch, capsys, arguments):
    verb = cli.parser().parse_args(arguments)
    module = importlib.import_module(f"ipmor.{verb.module}")
    monkeypatch.setattr(module, "run", lambda args: pytest.fail(f"ipmor {args.verb} ran with -j {args.jobs}"))
    assert cli.main(arguments) == 2
    assert (f"ipmor {arguments[0]}: error: worker count must be at least 1, got {arguments[-1]}"
            in capsys.readouterr().err)



def test_the_default_worker_count_is_the_cores_that_the_process_may_use(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {2, 3, 4})
    for arguments in (["study", "bus4"], ["compare", "mesh_large"], ["corner", CORNER, "--net", "bus4"],
                      ["kit", CORNER]):
        assert cli.parser().parse_args(arguments).jobs == 3, arguments


def test_a_pinned_process_counts_its_own_cores():
    need_tool("taskset")
    done = subprocess.run(["taskset", "-c", "0", sys.executable, "-c",
                           "from ipmor.processes import usable_cores; print(usable_cores())"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["1"]


def test_the_bench_takes_the_usable_cores_without_a_worker_count(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 5})
    monkeypatch.setattr(bench, "load_corner", lambda name: pytest.fail("stop here"))
    monkeypatch.setattr(bench, "kit_bench", lambda corner_name, jobs: jobs)
    assert bench.run(argparse.Namespace(bench="kit", corner=CORNER, jobs=None)) == 2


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
    path.write_text(json.dumps({"points": points, "seconds": 0.5, "digest": content_digest(points, 0.5)}))
    assert cached(path, session) == (points, 0.5)


# interrupt

# a job started in the background, as CI may be, hands its children an ignored SIGINT, so the runner
# puts Python's own handler back
RUNNER = """
import signal
import sys
signal.signal(signal.SIGINT, signal.default_int_handler)
sys.path.insert(0, {root!r})
sys.path.insert(0, {tests!r})
from ipmor import cli, playback
from pathlib import Path
from test_refusals import small_session
cli.stop_on_termination()
playback.BUILD = Path({build!r})
try:
    # two decks, so that both play
    playback.run_sessions([small_session(Path({folder!r}), "first", True),
                           small_session(Path({folder!r}), "second", True, slew=200e-12)], 2)
except KeyboardInterrupt:
    print("interrupted", flush=True)
    sys.exit(130)
"""


@pytest.mark.parametrize("stop", [signal.SIGINT, signal.SIGTERM], ids=["interrupt", "termination"])
def test_an_interrupt_ends_the_ngspice_runs_and_removes_their_folders(tmp_path, monkeypatch, stop):
    started = tmp_path / "started"
    fake_tool(tmp_path, monkeypatch, "ngspice", f'echo $$ >> "{started}"\nexec /bin/sleep 60')
    script = RUNNER.format(root=str(ROOT), tests=str(ROOT / "tests"), build=str(tmp_path / "build"),
                           folder=str(tmp_path))
    process = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE, text=True,
                               env=dict(os.environ))
    children = []
    for _ in range(400):
        children = [int(pid) for pid in started.read_text().split()] if started.exists() else []
        if len(children) == 2 or process.poll() is not None:
            break
        time.sleep(0.05)
    if len(children) != 2:
        process.kill()
    assert len(children) == 2, f"{len(children)} of 2 ngspice runs started within 400 polls"

    process.send_signal(stop)
    out, _ = process.communicate(timeout=30)
    assert process.returncode == 130 and "interrupted" in out
    for pid in children:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
    assert not list((tmp_path / "build" / "runs").glob("*"))
