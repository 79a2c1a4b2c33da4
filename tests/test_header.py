import os
import re
import shutil
from pathlib import Path

import pytest

from ipmor import IpmorError, corners
from ipmor.corners import corner
from ipmor.header import CELL_NETLIST, MODEL_LIBRARY, cell_netlist, header_facts, write_header

CORNER = "ss_100C_1v40"
SIGNOFF = Path(__file__).parent / "fixtures" / f"signoff_header_{CORNER}.spice"

pytestmark = pytest.mark.flow


def signoff_header(tmp_path, *edits):
    text = SIGNOFF.read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "signoff.spice"
    path.write_text(text.replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
    return path


@pytest.fixture
def ours(tmp_path):
    return header_facts(write_header(CORNER, tmp_path / "ours.spice"))


def test_same_models_and_corner_as_signoff(tmp_path, ours):
    theirs = header_facts(signoff_header(tmp_path))
    assert ours["models"] == theirs["models"]
    assert ours == theirs
    facts = corner(CORNER)
    assert (ours["process"], ours["res"], ours["cap"]) == (facts["process"], facts["res"], facts["cap"])
    assert (ours["temp"], ours["vdd"]) == (facts["temp"], facts["vdd"])
    assert len(ours["models"]) == 13


def test_header_text_names_kit_through_pdk_root(tmp_path):
    text = write_header(CORNER, tmp_path / "ours.spice").read_text()
    assert text.splitlines()[0] == f"* {CORNER}"
    assert f".include {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/continuous/models_fet.spice" in text.splitlines()


OTHER = {
    "transistor corner": ([("parameters_fet_ss", "parameters_fet_ff"), ("corners/ss", "corners/ff")], "process", "ff"),
    "passive corner": ([("res_high", "res_low"), ("cap_high", "cap_low")], "res", "low"),
    "temperature": ([(".temp 100", ".temp -40")], "temp", -40.0),
    "supply": ([(".param vdd=1.4", ".param vdd=1.56")], "vdd", 1.56),
    "parameter": ([("mismatch_factor=1", "mismatch_factor=0")], "params", None),
    "order": ([("models_bjt", "@"), ("models_diodes", "models_bjt"), ("@", "models_diodes")], "models", None),
}


@pytest.mark.parametrize("edits, key, value", OTHER.values(), ids=OTHER.keys())
def test_other_corner_told_apart(tmp_path, ours, edits, key, value):
    theirs = header_facts(signoff_header(tmp_path, *edits))
    assert theirs[key] != ours[key]
    if value is not None:
        assert theirs[key] == value
    if key == "models":
        assert sorted(theirs["models"]) == sorted(ours["models"])


REFUSED = {
    "missing model file": ([("models_bjt.spice", "models_nokit.spice")], "models_nokit.spice does not exist"),
    "unset variable": ([("$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt", "$NOKIT_ROOT/models_bjt")],
                       "not set"),
    "two transistor corners": ([("corners/ss/specialized_cells.spice\n",
                                 "corners/ss/specialized_cells.spice\n"
                                 ".include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice\n")],
                               "ff and ss transistor corners"),
    "mixed passive corner": ([("rescap/res_high__cap_high.spice", "rescap/res_low__cap_low.spice")],
                             "does not match res high and cap high"),
    "no temperature": ([(".temp 100\n", "")], ".temp 0 times"),
    "no supply": ([(".param vdd=1.4\n", "")], "no vdd"),
    "unread card": ([(".temp 100", ".temp 100\n.lib nokit.lib ss")], "is not a card"),
    "garbled parameter": ([(".param corner_factor=1", ".param corner_factor")], "not a list of name=value"),
}


@pytest.mark.parametrize("edits, reason", REFUSED.values(), ids=REFUSED.keys())
def test_bad_header_refused(tmp_path, edits, reason):
    path = signoff_header(tmp_path, *edits)
    with pytest.raises(IpmorError, match=re.escape(reason)) as refusal:
        header_facts(path)
    assert str(path) in str(refusal.value)


def kit_copy(tmp_path, leave_out):
    """A kit holding the model library and every model file of the corner but one."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    copy = tmp_path / "kit"
    (copy / "sky130A" / MODEL_LIBRARY).parent.mkdir(parents=True)
    shutil.copy(kit / MODEL_LIBRARY, copy / "sky130A" / MODEL_LIBRARY)
    needed = SIGNOFF.read_text().split("$PDK_ROOT/sky130A/")[1:]
    for name in [entry.split()[0] for entry in needed]:
        if not name.endswith(leave_out):
            (copy / "sky130A" / name).parent.mkdir(parents=True, exist_ok=True)
            (copy / "sky130A" / name).write_text("")
    return copy


@pytest.mark.parametrize("leave_out", ["parameters_res_high.spice", "res_high__cap_high__lin.spice", "models_fet.spice"])
def test_missing_model_file_refused(tmp_path, monkeypatch, leave_out):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, leave_out)))
    with pytest.raises(IpmorError, match=re.escape(leave_out)):
        write_header(CORNER, tmp_path / "ours.spice")


def test_full_kit_copy_accepted(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, "nothing")))
    assert header_facts(write_header(CORNER, tmp_path / "ours.spice"))["process"] == "ss"


def test_nominal_passives_kept(tmp_path, monkeypatch):
    monkeypatch.setitem(corners.CORNERS, "tt_025C_1v80",
                        {"process": "tt", "vdd": 1.8, "temp": 25.0, "res": "nominal", "cap": "nominal", "rc": "nom"})
    facts = header_facts(write_header("tt_025C_1v80", tmp_path / "tt.spice"))
    assert (facts["process"], facts["res"], facts["cap"], facts["temp"], facts["vdd"]) == ("tt", "nominal", "nominal", 25.0, 1.8)
    assert [model.name for model in facts["models"]][-2:] == ["res_typical__cap_typical.spice",
                                                            "res_typical__cap_typical__lin.spice"]


def test_mixed_passive_words_refused(tmp_path, monkeypatch):
    monkeypatch.setitem(corners.CORNERS, "ss_100C_1v40", dict(corners.CORNERS["ss_100C_1v40"], cap="nominal"))
    with pytest.raises(IpmorError, match="not high and nominal"):
        write_header("ss_100C_1v40", tmp_path / "ours.spice")


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(IpmorError, match="nokit"):
        write_header("nokit", tmp_path / "nokit.spice")


# cells

def subcircuits(text):
    joined = text.replace("\n+", " ")
    return {words[1]: words[2:] for line in joined.splitlines() if (words := line.split()) and words[0].lower() == ".subckt"}


def test_cell_netlist_holds_buf_8(tmp_path):
    text = cell_netlist(["sky130_fd_sc_hd__buf_8"], tmp_path / "cells.spice").read_text()
    assert subcircuits(text) == {"sky130_fd_sc_hd__buf_8": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}
    kit = (Path(os.environ["PDK_ROOT"]) / "sky130A" / CELL_NETLIST).read_text()
    start = kit.index(".subckt sky130_fd_sc_hd__buf_8 ")
    assert kit[start:kit.index(".ends", start) + len(".ends")] in text


def test_cell_netlist_brings_inner_cells(tmp_path):
    text = cell_netlist(["sky130_fd_sc_hd__macro_sparecell"], tmp_path / "cells.spice").read_text()
    assert set(subcircuits(text)) == {"sky130_fd_sc_hd__macro_sparecell", "sky130_fd_sc_hd__nand2_2",
                                      "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__conb_1"}


def test_cell_netlist_refuses_unknown_cell(tmp_path):
    with pytest.raises(IpmorError, match="sky130_fd_sc_hd__nokit"):
        cell_netlist(["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nokit"], tmp_path / "cells.spice")
    assert not (tmp_path / "cells.spice").exists()
