import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, need_tool
from ipmor import IpmorError, arcs, cli, kit, liberty
from ipmor.arcs import ArcSession, Setup

CORNER = "ss_100C_1v40"
RUN = {"command": f"ipmor kit {CORNER}", "commit": "abc1234", "date": "2026-12-20"}
LEVELS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5, "slew_lower_rise": 0.2,
          "slew_lower_fall": 0.2, "slew_upper_rise": 0.8, "slew_upper_fall": 0.8}
DATA = {"corner": CORNER, "vdd": 1.4, "slew_derate": 1.0, "thresholds": LEVELS}


def found(delay, slew, points=49):
    return {"delay": delay, "slew": slew, "delay_points": points, "slew_points": points}


# side states from the function

FIRST_INPUT = {
    "nand3_1": ("(!A) | (!B) | (!C)", ["A", "B", "C"], [{"B": 1, "C": 1}]),
    "a21oi_2": ("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], [{"A2": 1, "B1": 0}]),
    "o21ai_4": ("(!A1&!A2) | (!B1)", ["A1", "A2", "B1"], [{"A2": 0, "B1": 1}]),
    "mux2i_1": ("(!A0&!S) | (!A1&S)", ["A0", "A1", "S"], [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
    "clkinv_4": ("(!A)", ["A"], [{}]),
}


@pytest.mark.parametrize("function, inputs, sides", FIRST_INPUT.values(), ids=FIRST_INPUT.keys())
def test_first_input_states(function, inputs, sides):
    states = liberty.sensitising(liberty.boolean(function, inputs, "case"), inputs, inputs[0])
    assert [side for side, _ in states] == sides
    assert {sense for _, sense in states} == {"negative_unate"}


def test_select_pin_states_follow_the_arc_sense():
    data = {"cells": {"mux": {"function": "(!A0&!S) | (!A1&S)", "inputs": ["A0", "A1", "S"], "output": "Y"}}}
    negative = {"related_pin": "S", "timing_sense": "negative_unate"}
    positive = {"related_pin": "S", "timing_sense": "positive_unate"}
    assert liberty.arc_states(data, "mux", negative) == [{"A0": 0, "A1": 1}]
    assert liberty.arc_states(data, "mux", positive) == [{"A0": 1, "A1": 0}]


def test_operators_bind_in_liberty_order():
    function = liberty.boolean("A B' + C ^ A", ["A", "B", "C"], "case")
    for a, b, c in np.ndindex(2, 2, 2):
        assert function({"A": a, "B": b, "C": c}) == (a & (1 - b)) | (c ^ a)


def test_insensitive_first_input_refused():
    data = {"corner": CORNER, "cells": {"cell": {"function": "(B)", "inputs": ["A", "B"], "output": "Y"}},
            "arcs": {"cell": [{"related_pin": "A", "timing_sense": "positive_unate"}]}}
    with pytest.raises(IpmorError, match="cell cell: no level of its other inputs lets Y follow A"):
        arcs.cell_states(data, 1)


@pytest.mark.parametrize("text", ["(A &", "A @ B", "A & D"])
def test_garbled_function_refused(text):
    with pytest.raises(IpmorError, match="cell x: "):
        liberty.boolean(text, ["A", "B"], "cell x")


def decided(delays):
    arc = {"related_pin": "A0", "timing_sense": "negative_unate",
           "cell_rise": {"index_1": [1e-11, 1e-10, 1e-9], "index_2": [1e-15, 1e-14, 1e-13]}}
    arc["cell_fall"] = arc["cell_rise"]
    sessions = []
    for level, (rise, fall) in delays.items():
        session = ArcSession(Setup("study", Path("h"), {}), "mux", "Y", arc, {"A1": level, "S": 0},
                             [("rise", 1, 1), ("fall", 1, 1)])
        session.results = {"rise_1_1": {"delay": rise}, "fall_1_1": {"delay": fall}}
        sessions.append(session)
    return arcs.decide("mux", arc, sessions)


def test_slower_level_kept_on_the_edge_that_differs_most():
    state = decided({0: (500e-12, 300e-12), 1: (540e-12, 290e-12)})
    assert state["side"] == {"A1": 1, "S": 0}
    assert state["decided"] == {"pin": "A1", "edge": "rise", "slew_s": 1e-10, "load_f": 1e-14,
                                "delay_s": {"0": 500e-12, "1": 540e-12}}
    state = decided({0: (500e-12, 330e-12), 1: (505e-12, 290e-12)})
    assert state["side"] == {"A1": 0, "S": 0}
    assert state["decided"]["edge"] == "fall"


# kit tables refused

@pytest.mark.parametrize("name, reason", [("kit_no_index.lib", "has no index_1"),
                                          ("kit_garbled.lib", "not a list of numbers")])
def test_bad_table_refused_with_file_and_cell(name, reason):
    path = CASES / name
    with pytest.raises(IpmorError, match=re.escape(reason)) as refusal:
        liberty.read_library(path, CORNER, cells=("sky130_fd_sc_hd__clkinv_4",), receivers=())
    assert str(refusal.value).startswith(f"{path}: ")
    assert "cell sky130_fd_sc_hd__clkinv_4" in str(refusal.value)


# medians and the bound

def test_median_over_a_table_of_distinct_errors():
    errors = [(-1) ** k * (k + 0.5) for k in range(48)] + [900.0]
    assert len(set(map(abs, errors))) == 49
    assert kit.median_abs(errors) == 24.5

    records = [{"setup": "study", "cell": "cell", "figure": figure, "error_pct": error}
               for figure in ("delay", "slew") for error in errors]
    assert kit.cell_medians(records, "study") == {"cell": found(24.5, 24.5)}


def test_median_of_nothing_refused():
    with pytest.raises(IpmorError, match="no table point"):
        kit.median_abs([])


def test_cell_past_the_bound_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "MODELS", tmp_path)
    medians = {"sky130_fd_sc_hd__buf_8": found(25.001, 3.0), "sky130_fd_sc_hd__clkinv_4": found(24.999, 24.999),
               "sky130_fd_sc_hd__nand3_1": found(2.0, 25.001)}
    path = kit.kit_path(CORNER)
    kit.write_kit(path, CORNER, medians, RUN)
    assert path.read_text().splitlines()[0] == f"# written by ipmor kit {CORNER} at commit abc1234 on 2026-12-20"
    written = tomllib.loads(path.read_text())
    assert written["corner"] == CORNER
    assert written["cells"] == {"sky130_fd_sc_hd__clkinv_4": {"delay_median_pct": 24.999, "slew_median_pct": 24.999,
                                                              "delay_points": 49, "slew_points": 49}}
    assert kit.read_kit(CORNER, medians) == ["sky130_fd_sc_hd__clkinv_4"]


@pytest.mark.parametrize("first, second", [(10.0, 20.0), (20.0, 10.0)])
def test_worst_cell_median_in_either_order(first, second):
    medians = {"one": found(first, second), "two": found(second, first)}
    assert kit.worst_cell(medians, "delay") == ("two" if second > first else "one", 20.0)
    assert kit.worst_cell(medians, "slew") == ("one" if second > first else "two", 20.0)


@pytest.mark.parametrize("text, reason", [(None, "no written kit cells"),
                                          (f'corner = "{CORNER}"\n', "no written cell")])
def test_kit_bench_fails_without_a_written_cell(tmp_path, monkeypatch, capsys, text, reason):
    monkeypatch.setattr(kit, "MODELS", tmp_path)
    monkeypatch.setattr(kit, "load_corner", lambda name: {"corner": name, "arcs": {"sky130_fd_sc_hd__buf_8": []}})
    if text is not None:
        (tmp_path / CORNER).mkdir()
        (tmp_path / CORNER / "kit.toml").write_text(text)
    assert cli.main(["bench", "kit", "--corner", CORNER, "-j", "1"]) == 2
    assert reason in capsys.readouterr().err


# signoff's netlist of its bench's cell

KIT_BUFFER = """* kit cells
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


@pytest.mark.parametrize("text, same", [
    ("* from signoff\n" + KIT_BUFFER.split("\n", 1)[1].replace(".ends", ".ends sky130_fd_sc_hd__buf_8"), True),
    (KIT_BUFFER.replace("w=650000u", "w=420000u"), False),
    (KIT_BUFFER.replace("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_4"), False),
])
def test_signoff_netlist_must_be_the_kits(tmp_path, monkeypatch, text, same):
    kit = tmp_path / "kit"
    (kit / arcs.CELL_NETLIST).parent.mkdir(parents=True)
    (kit / arcs.CELL_NETLIST).write_text(KIT_BUFFER)
    monkeypatch.setattr(arcs, "pdk_root", lambda: kit)
    given = tmp_path / "signoff.spice"
    given.write_text(text)
    if same:
        arcs.same_as_kit(given, arcs.SIGNOFF_CELL)
    else:
        with pytest.raises(IpmorError, match=re.escape(str(given))):
            arcs.same_as_kit(given, arcs.SIGNOFF_CELL)


# a point that never crosses

def session_at(cell="sky130_fd_sc_hd__clkinv_4"):
    arc = {"related_pin": "A", "timing_sense": "negative_unate"}
    return ArcSession(Setup("study", Path("header.spice"), {}), cell, "Y", arc, {}, [])


def test_point_that_never_crosses_fails_by_name():
    time = np.linspace(0.0, 2e-9, 401)
    source = np.clip((time - 1e-10) / 5e-10, 0.0, 1.0) * 1.4
    with pytest.raises(IpmorError) as refusal:
        arcs.point_figures(time, source, np.full_like(time, 1.4), DATA, session_at(), ("fall", 2, 5), 1.9e-9)
    message = str(refusal.value)
    assert "cell sky130_fd_sc_hd__clkinv_4 arc A to Y (negative_unate)" in message
    assert "cell_fall and fall_transition point [2][5]" in message

    # stops at a third of the supply: past the delay threshold but short of the lower slew threshold
    output = 1.4 - np.clip((time - 3e-10) / 5e-10, 0.0, 1.0) * 0.95
    with pytest.raises(IpmorError, match=re.escape("A to Y (negative_unate) fall_transition point [2][5]")):
        arcs.point_figures(time, source, output, DATA, session_at(), ("fall", 2, 5), 1.9e-9)


def test_point_that_crosses_is_measured():
    time = np.linspace(0.0, 2e-9, 2001)
    source = np.clip((time - 1e-10) / 5e-10, 0.0, 1.0) * 1.4
    output = 1.4 - np.clip((time - 4e-10) / 1e-9, 0.0, 1.0) * 1.4
    figures = arcs.point_figures(time, source, output, DATA, session_at(), ("fall", 0, 0), 1.9e-9)
    assert figures["delay"] == pytest.approx(9e-10 - 3.5e-10, rel=1e-9, abs=0)
    assert figures["slew"] == pytest.approx(6e-10, rel=1e-9, abs=0)


# one arc point against a hand-written deck

@pytest.mark.flow
def test_arc_point_against_hand_written_deck(tmp_path):
    need_tool("ngspice")
    data = liberty.load_corner(CORNER)
    cell = "sky130_fd_sc_hd__a21oi_2"
    (arc,) = [arc for arc in data["arcs"][cell] if arc["related_pin"] == "A1"]
    # the hand-written deck is drawn at this point with these levels
    assert (arc["cell_rise"]["index_1"][3], arc["cell_rise"]["index_2"][3]) == (3.16228e-10, 1.38522e-14)
    assert data["thresholds"] == LEVELS and data["slew_derate"] == 1.0 and data["vdd"] == 1.4

    setup = arcs.study_setup(data, [cell])
    (side,) = liberty.arc_states(data, cell, arc)
    assert side == {"A2": 1, "B1": 0}
    session = ArcSession(setup, cell, "Y", arc, side, [("rise", 3, 3), ("fall", 3, 3)])
    arcs.run_arcs([session], data, 1, "test kit")

    shutil.copyfile(setup.header, tmp_path / "header.spice")
    shutil.copyfile(setup.netlists[cell], tmp_path / "cells.spice")
    shutil.copyfile(CASES / "a21oi_point.sp", tmp_path / "deck.sp")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    measured = {name: float(value) for name, value in
                re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s+targ", result.stdout, re.M)}
    assert len(measured) == 4, result.stdout[-2000:]
    for edge in ("rise", "fall"):
        for figure in ("delay", "slew"):
            wanted = measured[f"{edge}_{figure}"]
            assert session.results[f"{edge}_3_3"][figure] == pytest.approx(wanted, rel=0.005, abs=0)


# the written list

def test_every_driver_cell_is_written_or_pending():
    written = set(tomllib.loads((kit.MODELS / CORNER / "kit.toml").read_text()).get("cells", {}))
    rows = {line.split(maxsplit=1)[0]: line for line in (kit.ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip()}
    for cell in liberty.DRIVERS:
        if cell in written:
            assert f"kit:{cell}" not in rows, cell
        else:
            assert re.search(r"delay median [0-9.]+%, slew median [0-9.]+%", rows.get(f"kit:{cell}", "")), cell
