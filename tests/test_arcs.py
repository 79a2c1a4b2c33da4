from types import SimpleNamespace

import pytest

from conftest import need_tool
from ipmor import IpmorError, arcs, liberty
from ipmor.arcs import ArcSession
from ipmor.header import pin_roles
from ipmor.measure import FLOOR
from ipmor.playback import driver_line, stimulus_step
from ipmor.sessions import recorded_steps, thresholds

CORNER = "ss_100C_1v40"
CELL = "sky130_fd_sc_hd__buf_8"


def move(first, second):
    return {figure: 100 * abs(second[figure] - first[figure]) / max(abs(first[figure]), FLOOR)
            for figure in ("delay", "slew")}


@pytest.mark.flow
def test_arc_decks_need_a_step_of_their_own(monkeypatch):
    # the corner's steps are chosen on the nets' loads; at a table's smallest load the output edge is
    # about 20 ps, and the corner's 16 ps step for a 10 ps input moves its transition by about 8%
    need_tool("ngspice")
    data = liberty.load_corner(CORNER)
    pin = data["cells"][CELL]["inputs"][0]
    (arc,) = [arc for arc in data["arcs"][CELL] if arc["related_pin"] == pin]
    (side,) = liberty.arc_states(data, CELL, arc)
    setup = arcs.study_setup(data, [CELL])
    corner = SimpleNamespace(steps=recorded_steps(data), step=data["max_step_s"])
    plan = arcs.point_run

    def played(step):
        session = ArcSession(setup, CELL, data["cells"][CELL]["output"], arc, side, [("rise", 0, 0)])
        monkeypatch.setattr(arcs, "point_run", lambda *point: dict(plan(*point), step=step(plan(*point))))
        arcs.run_arcs([session], data, 1, "test arc step")
        return session.results["rise_0_0"]

    own = played(lambda found: found["step"])
    finer = played(lambda found: found["step"] / 2)
    coarse = played(lambda found: stimulus_step(corner, found["slew"]))
    assert stimulus_step(corner, arc["cell_rise"]["index_1"][0]) > 10 * plan(arc, "rise", 0, 0, thresholds(data))["step"]
    assert max(move(own, finer).values()) < 0.05
    assert move(own, coarse)["slew"] > 1.0


NETLIST = """* two cells
.subckt mux A0 A1 S VGND VNB VPB VPWR Y
.ends mux
.subckt bare A Y
.ends bare
"""


def test_one_pin_map_serves_the_arc_decks_and_the_play_back(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    roles = pin_roles(path, "mux", "A0", "Y", {"A1": 1, "S": 0})
    assert roles == ("input", "supply", "ground", "ground", "ground", "supply", "supply", "output")
    assert [arcs.NODES[role] for role in roles] == ["in", "vpwr", "0", "0", "0", "vpwr", "vpwr", "out"]
    environment = SimpleNamespace(driver_pins=roles, cell="mux")
    assert driver_line("driver0", environment, "in0", "bus0_drv", "vpwr") == \
        "Xdriver0 in0 vpwr 0 0 0 vpwr vpwr bus0_drv mux"


def test_a_pin_outside_the_state_or_a_missing_supply_is_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(IpmorError, match="pin S of mux is neither a pin of the state nor a supply pin"):
        pin_roles(path, "mux", "A0", "Y", {"A1": 1})
    with pytest.raises(IpmorError, match="the .subckt of bare has no ground pin"):
        pin_roles(path, "bare", "A", "Y", {})
    with pytest.raises(IpmorError, match="no .subckt other"):
        pin_roles(path, "other", "A", "Y", {})
