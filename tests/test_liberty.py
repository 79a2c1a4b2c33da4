import json
import re
from pathlib import Path

import pytest

from ipmor import IpmorError, cli, liberty, step
from ipmor.corners import liberty_path

CORNER = "ss_100C_1v40"
CASE = Path(__file__).parent / "cases" / "small.lib"
NUMBER = r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


@pytest.fixture(scope="module")
def kit():
    return liberty.read_corner(CORNER, liberty.DRIVERS, liberty.RECEIVERS)


@pytest.fixture(scope="module")
def kit_text():
    return liberty_path(CORNER).read_text()


def block(text, opening, start=0):
    """The text of the group that opens with `opening`, up to its closing brace."""
    begin = text.index(opening, start)
    depth = 0
    for index in range(text.index("{", begin), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[begin:index + 1]
    raise AssertionError(f"{opening} is not closed")


def simple(text, key):
    found = re.findall(rf"^\s*{key}\s*:\s*{NUMBER}\s*;", text, re.M)
    assert len(found) == 1, f"{key} appears {len(found)} times"
    return float(found[0])


def quoted(text, key):
    found = re.findall(rf'{key}\s*\(((?:\s*"[^"]*"\s*,?\s*\\?\s*)+)\)', text)
    assert found, key
    rows = re.findall(r'"([^"]*)"', found[0])
    return [[float(entry) for entry in row.split(",")] for row in rows]


# kit file against a second, plain reading of its text

@pytest.mark.flow
def test_kit_thresholds_and_derate_match_text(kit, kit_text):
    header = kit_text[:kit_text.index("cell (")]
    for name, key in liberty.THRESHOLDS.items():
        assert kit["thresholds"][name] == pytest.approx(simple(header, key) / 100, rel=1e-12), key
    assert kit["slew_derate"] == pytest.approx(simple(header, "slew_derate_from_library"), rel=1e-12)


@pytest.mark.flow
def test_kit_receiver_capacitance_matches_text(kit, kit_text):
    cell = block(kit_text, 'cell ("sky130_fd_sc_hd__dfxtp_1")')
    pin = block(cell, 'pin ("D")')
    read = kit["receivers"]["sky130_fd_sc_hd__dfxtp_1"]["D"]
    assert read["rise_capacitance"] == pytest.approx(simple(pin, "rise_capacitance") * 1e-12, rel=1e-12, abs=0)
    assert read["fall_capacitance"] == pytest.approx(simple(pin, "fall_capacitance") * 1e-12, rel=1e-12, abs=0)
    assert read["rise_capacitance"] != read["fall_capacitance"]


@pytest.mark.flow
def test_kit_table_point_matches_text(kit, kit_text):
    cell = block(kit_text, 'cell ("sky130_fd_sc_hd__buf_8")')
    pin = block(cell, 'pin ("X")')
    table = block(pin, 'cell_rise ("del_1_7_7")')
    (arc,) = kit["arcs"]["sky130_fd_sc_hd__buf_8"]
    read = arc["cell_rise"]
    assert arc["related_pin"] == "A"
    assert read["index_1"][3] == pytest.approx(quoted(table, "index_1")[0][3] * 1e-9, rel=1e-12, abs=0)
    assert read["index_2"][4] == pytest.approx(quoted(table, "index_2")[0][4] * 1e-12, rel=1e-12, abs=0)
    assert read["values"][3][4] == pytest.approx(quoted(table, "values")[3][4] * 1e-9, rel=1e-12, abs=0)
    assert read["values"][3][4] != read["values"][4][3]


@pytest.mark.flow
def test_kit_corner_facts(kit):
    assert kit["corner"] == CORNER
    assert kit["vdd"] == pytest.approx(1.4)
    assert kit["temp"] == pytest.approx(100.0)
    assert kit["time_unit_s"] == 1e-9
    assert kit["cap_unit_f"] == 1e-12
    assert kit["liberty"] == f"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{CORNER}.lib"


@pytest.mark.flow
def test_kit_driver_arcs(kit):
    assert sorted(kit["arcs"]) == sorted(liberty.DRIVERS)
    for cell, arcs in kit["arcs"].items():
        assert arcs, cell
        assert {arc["related_pin"] for arc in arcs} == set(kit["cells"][cell]["inputs"]), cell
        for arc in arcs:
            for kind in liberty.TABLES:
                table = arc[kind]
                assert table["index_1"] == sorted(table["index_1"]) and table["index_2"] == sorted(table["index_2"])
                assert [len(row) for row in table["values"]] == [len(table["index_2"])] * len(table["index_1"])


# hand-written case

def edited(tmp_path, old, new, source=CASE):
    text = source.read_text()
    assert old in text, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_case_units_and_edges():
    data = liberty.read_library(CASE, CORNER)
    assert data["time_unit_s"] == 1e-12
    assert data["cap_unit_f"] == 1e-15
    assert data["thresholds"]["input_rise"] == 0.52 and data["thresholds"]["input_fall"] == 0.48
    assert data["thresholds"]["slew_lower_fall"] == 0.1 and data["thresholds"]["slew_upper_rise"] == 0.8
    assert data["slew_derate"] == 0.5
    assert data["receivers"]["sky130_fd_sc_hd__dfxtp_1"]["D"] == {"rise_capacitance": 1.478e-15,
                                                                  "fall_capacitance": 1.534e-15}
    (arc,) = data["arcs"]["sky130_fd_sc_hd__buf_8"]
    assert arc["cell_rise"]["index_1"] == [1e-11, 1e-10]
    assert arc["cell_rise"]["index_2"] == [1e-15, 1e-14, 1e-13]
    assert arc["cell_rise"]["values"][1][2] == 1.23e-10
    assert arc["cell_fall"]["values"][0][1] == 2.12e-10
    assert arc["rise_transition"]["values"][1][0] == 3.21e-10
    assert arc["fall_transition"]["values"][0][0] == 4.11e-10


REFUSED = {
    "no derate": ("    slew_derate_from_library : 0.5000000000;\n", "", "slew_derate_from_library"),
    "no threshold": ("    output_threshold_pct_rise : 53.000000000;\n", "", "output_threshold_pct_rise"),
    "no nom_voltage": ("    nom_voltage : 1.4000000000;\n", "", "nom_voltage"),
    "no time unit": ('    time_unit : "1ps";\n', "", "time_unit"),
    "no pin capacitance": ("            rise_capacitance : 1.4780000000;\n", "", "rise_capacitance"),
    "no timing sense": ('                timing_sense : "positive_unate";\n', "", "timing_sense"),
    "no function": ('            function : "(A)";\n', "", "function"),
    "no table": ("cell_fall (", "cell_fall_x (", "no cell_fall table"),
    "no index": ('                    index_2("1.0000000000, 10.000000000, 100.00000000");\n', "", "index_2"),
    "no template": ('lu_table_template ("del_1_2_3")', 'lu_table_template ("del_1_2_4")', "del_1_2_3"),
    "no driver cell": ('cell ("sky130_fd_sc_hd__buf_8")', 'cell ("sky130_fd_sc_hd__buf_4")', "sky130_fd_sc_hd__buf_8"),
    "no receiver cell": ('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("sky130_fd_sc_hd__dfxtp_2")', "sky130_fd_sc_hd__dfxtp_1"),
    "no receiver pin": ('pin ("D")', 'pin ("DE")', "no pin D"),
    "pin twice": ('pin ("CLK")', 'pin ("D")', "pin D 2 times"),
    "two outputs": ('            direction : "input";\n            fall_capacitance : 6.3070000000;',
                    '            direction : "output";\n            fall_capacitance : 6.3070000000;', "2 output pins"),
    "conditional arc": ('                related_pin : "A";', '                related_pin : "A";\n                when : "A";',
                        "when condition"),
    "swapped template": ('        variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
                         '        variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";',
                         "has variables"),
    "unknown time unit": ('time_unit : "1ps"', 'time_unit : "1min"', "not a known unit"),
    "unknown cap unit": ('capacitive_load_unit(1.0000000000, "ff")', 'capacitive_load_unit(1.0000000000, "lf")',
                         "not a known unit"),
    "text for a number": ("    nom_voltage : 1.4000000000;", '    nom_voltage : "high";', "not a number"),
    "voltage past tolerance": ("nom_voltage : 1.4000000000", "nom_voltage : 1.4000020000", "nom_voltage"),
    "voltage past tolerance below": ("nom_voltage : 1.4000000000", "nom_voltage : 1.3999980000", "nom_voltage"),
    "temperature past tolerance": ("nom_temperature : 100.00000000", "nom_temperature : 100.0000020", "nom_temperature"),
    "threshold at 0": ("input_threshold_pct_rise : 52.000000000", "input_threshold_pct_rise : 0.0", "outside 0 to 100"),
    "threshold at 100": ("output_threshold_pct_fall : 47.000000000", "output_threshold_pct_fall : 100.0",
                         "outside 0 to 100"),
    "slew limits equal": ("slew_upper_threshold_pct_rise : 80.000000000", "slew_upper_threshold_pct_rise : 20.0",
                          "not below"),
    "derate at 0": ("slew_derate_from_library : 0.5000000000", "slew_derate_from_library : 0.0", "not positive"),
    "garbled value": ('"121.00000000, 122.00000000, 123.00000000"', '"121.00000000, 12x.00000000, 123.00000000"',
                      "not a list of numbers"),
    "index not rising": ('index_2("1.0000000000, 10.000000000, 100.00000000")',
                         'index_2("1.0000000000, 10.000000000, 10.000000000")', "not increasing"),
    "negative index": ('index_1("10.000000000, 100.00000000")', 'index_1("-10.000000000, 100.00000000")',
                       "starts below zero"),
    "short row": ('"121.00000000, 122.00000000, 123.00000000"', '"121.00000000, 122.00000000"', "not 2 rows of 3"),
    "unclosed group": ("        area : 20.019200000;\n", "        area : 20.019200000;\n        pin (\"Q\") {\n",
                       "not a readable Liberty file"),
    "stray text": ("    delay_model", "    @@ delay_model", "not a readable Liberty file"),
}


@pytest.mark.parametrize("old, new, reason", REFUSED.values(), ids=REFUSED.keys())
def test_case_refused(tmp_path, old, new, reason):
    path = edited(tmp_path, old, new)
    with pytest.raises(IpmorError, match=re.escape(reason)) as refusal:
        liberty.read_library(path, CORNER)
    assert str(path) in str(refusal.value)


ACCEPTED = {
    "voltage inside tolerance": ("nom_voltage : 1.4000000000", "nom_voltage : 1.4000005000"),
    "voltage inside tolerance below": ("nom_voltage : 1.4000000000", "nom_voltage : 1.3999995000"),
    "temperature inside tolerance": ("nom_temperature : 100.00000000", "nom_temperature : 100.0000005"),
    "index from zero": ('index_1("10.000000000, 100.00000000")', 'index_1("0.0000000000, 100.00000000")'),
    "threshold near 0": ("input_threshold_pct_rise : 52.000000000", "input_threshold_pct_rise : 0.5"),
    "threshold near 100": ("output_threshold_pct_fall : 47.000000000", "output_threshold_pct_fall : 99.5"),
}


@pytest.mark.parametrize("old, new", ACCEPTED.values(), ids=ACCEPTED.keys())
def test_case_accepted(tmp_path, old, new):
    liberty.read_library(edited(tmp_path, old, new), CORNER)


def test_missing_file_refused(tmp_path):
    with pytest.raises(IpmorError, match="cannot read"):
        liberty.read_library(tmp_path / "absent.lib", CORNER)


def test_unknown_corner_refused():
    with pytest.raises(IpmorError, match="nokit"):
        liberty.read_corner("nokit")
    with pytest.raises(IpmorError, match="nokit"):
        liberty.load_corner("nokit")


# corner file

@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(liberty, "corner_file", lambda name: tmp_path / "corners" / f"{name}.json")
    return tmp_path / "corners"


def test_corner_file_round_trip(build):
    data = dict(liberty.read_library(CASE, CORNER), states={})
    liberty.write_corner(data, build / f"{CORNER}.json")
    assert liberty.load_corner(CORNER) == data
    text = (build / f"{CORNER}.json").read_text()
    assert text == json.dumps(json.loads(text), sort_keys=True, indent=2) + "\n"


def test_corner_file_refusals(build):
    path = build / f"{CORNER}.json"
    with pytest.raises(IpmorError, match="no corner file"):
        liberty.load_corner(CORNER)

    path.parent.mkdir(parents=True)
    path.write_text('{"corner": "ss_100C_1v40", ')
    with pytest.raises(IpmorError, match="not a readable corner file"):
        liberty.load_corner(CORNER)

    data = dict(liberty.read_library(CASE, CORNER), states={})
    liberty.write_corner({key: value for key, value in data.items() if key != "thresholds"}, path)
    with pytest.raises(IpmorError, match="has no thresholds"):
        liberty.load_corner(CORNER)

    liberty.write_corner(dict(data, corner="nokit"), path)
    with pytest.raises(IpmorError, match="is for nokit"):
        liberty.load_corner(CORNER)


def test_corner_verb(build, monkeypatch, capsys):
    monkeypatch.setattr(step, "liberty_path", lambda name: CASE)
    monkeypatch.setattr(liberty, "liberty_path", lambda name: CASE)
    monkeypatch.setattr(step, "corner_file", liberty.corner_file)
    monkeypatch.setattr(step, "DRIVERS", ("sky130_fd_sc_hd__buf_8",))
    # the step ladder plays back the bus; its own tests are in test_step.py
    monkeypatch.setattr(step, "choose_steps", lambda data, nets, jobs: [[10e-12, 16e-12], [31.6e-12, 8e-12]])
    assert cli.main(["corner", CORNER, "--net", "bus4", "--net", "mesh6"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"corner {CORNER}: reading {CASE}"
    assert re.fullmatch(rf"corner {CORNER}: read 1 driver cells and 1 receiver pins in [0-9.]+ s, "
                        r"peak memory [0-9]+ MB", lines[1])
    data = liberty.load_corner(CORNER)
    assert data["steps"] == [[10e-12, 16e-12], [31.6e-12, 8e-12]]
    assert data["max_step_s"] == 8e-12
    assert data["step_nets"] == ["bus4", "mesh6"]
    assert data["liberty"] == str(CASE)
    assert data["states"] == {"sky130_fd_sc_hd__buf_8": {"input": "A", "output": "X", "side": {}}}


def test_corner_verb_refuses_unknown_corner(capsys):
    assert cli.main(["corner", "nokit", "--net", "bus4"]) == 2
    assert "nokit" in capsys.readouterr().err
