import json
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES, FIXTURES, ROOT, need_tool, fake_tool
from ipmor import IpmorError, extract, layout
from ipmor.spef import read_spef

PAIR = CASES / "pair.toml"
SPEF = FIXTURES / "pair.max.spef"
MAGIC = FIXTURES / "pair.magic.max.spice"


@pytest.fixture(scope="module")
def pair():
    return layout.load_net("pair", PAIR)


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# comparison limit

@pytest.mark.flow
@pytest.mark.parametrize(
    "magic, passes",
    [(114.99, True), (115.01, False), (85.01, True), (84.99, False)],
)
def test_comparison_limit_is_15_percent(magic, passes):
    result = extract.compare({"a": magic}, {"a": 100.0})
    assert result["nets"]["a"]["pass"] is passes
    assert result["misses"] == ([] if passes else ["a"])


def test_comparison_failure_names_the_net(tmp_path):
    result = extract.compare({"a": 100.0, "b": 115.01}, {"a": 100.0, "b": 100.0})
    with pytest.raises(IpmorError, match=r"capacitance.json: .* more than 15% on b 15.01%"):
        extract.check_capacitance(result, tmp_path / "capacitance.json")
    extract.check_capacitance(extract.compare({"a": 114.99}, {"a": 100.0}), tmp_path / "capacitance.json")


@pytest.mark.parametrize("values, worst", [((110.0, 120.0), "b"), ((120.0, 110.0), "a")])
def test_comparison_picks_the_worst_magic_value(values, worst):
    result = extract.compare(dict(zip("ab", values)), {"a": 100.0, "b": 100.0})
    assert result["worst"]["net"] == worst
    assert result["worst"]["diff_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("values, worst", [((100.0, 90.0), "b"), ((90.0, 100.0), "a")])
def test_comparison_picks_the_worst_openrcx_value(values, worst):
    result = extract.compare({"a": 105.0, "b": 105.0}, dict(zip("ab", values)))
    assert result["worst"]["net"] == worst
    assert result["worst"]["diff_pct"] == pytest.approx(100 * 15 / 90, rel=1e-5)


def test_comparison_refuses_a_missing_net_or_empty_total():
    with pytest.raises(IpmorError, match="net b has no Magic capacitance"):
        extract.compare({"a": 1.0}, {"a": 1.0, "b": 1.0})
    with pytest.raises(IpmorError, match="OpenRCX total of 0.0 fF"):
        extract.compare({"a": 1.0}, {"a": 0.0})


def test_comparison_file_holds_every_net_and_the_worst(tmp_path):
    result = extract.compare({"a": 110.0, "b": 103.0}, {"a": 100.0, "b": 100.0})
    extract.write_comparison(result, tmp_path / "capacitance.json")
    written = json.loads((tmp_path / "capacitance.json").read_text())
    assert written["nets"]["a"] == {"magic_ff": 110.0, "openrcx_ff": 100.0, "diff_pct": 10.0, "pass": True}
    assert written["worst"] == {"net": "a", "diff_pct": 10.0}


# magic netlist

def test_magic_totals_include_coupling(pair):
    totals = extract.read_magic(MAGIC, pair)
    assert totals == pytest.approx({"bus0": 14.3772 + 0.10954 + 5.13377, "bus1": 14.3772 + 0.10954 + 5.13377})


def test_magic_units_are_scaled(tmp_path, pair):
    path = edited(tmp_path, MAGIC, "C2 bus1_far bus0_far 14.3772f", "C2 bus1_far bus0_far 0.0143772p")
    assert extract.read_magic(path, pair)["bus0"] == pytest.approx(19.62051)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("C2 bus1_far bus0_far 14.3772f", "R2 bus1_far bus0_far 14.3772", "unparsed line 'R2"),
        ("C3 bus0_far VSUBS 5.13377f", "C3 bus0_far VSUBS 5.1.3377f", "'5.1.3377' is not a number"),
        ("C3 bus0_far VSUBS 5.13377f", "C3 bus0_far 5.13377f", "unparsed line"),
    ],
)
def test_magic_refuses_garbled_lines(tmp_path, pair, old, new, message):
    path = edited(tmp_path, MAGIC, old, new)
    with pytest.raises(IpmorError, match=message) as caught:
        extract.read_magic(path, pair)
    assert str(path) in str(caught.value)


def test_magic_refuses_missing_file_or_net(tmp_path, pair):
    with pytest.raises(IpmorError, match="no Magic netlist"):
        extract.read_magic(tmp_path / "magic.max.spice", pair)
    text = "\n".join(line for line in MAGIC.read_text().splitlines() if "bus1" not in line)
    (tmp_path / "magic.max.spice").write_text(text)
    with pytest.raises(IpmorError, match="no capacitance on net bus1"):
        extract.read_magic(tmp_path / "magic.max.spice", pair)


# SPEF

def load(path, pair):
    return read_spef(path, supply=pair.supply, pins=pair.spef_pins())


def test_spef_totals_nodes_and_ports(pair):
    network = load(SPEF, pair)
    assert sorted(network.nets) == ["bus0", "bus1"]
    bus0 = network.nets["bus0"]
    assert network.totals["bus0"] == pytest.approx(15.4478e-15, rel=1e-6, abs=0)
    assert network.summed["bus0"] == pytest.approx(network.totals["bus0"], rel=1e-5, abs=0)
    assert bus0["pins"] == {"bus0_drv", "bus0_far"}
    assert bus0["nodes"] == {"bus0_drv", "bus0:4", "bus0_far"}
    extract.check_spef(pair, network, SPEF)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("3 *1:4 0.0027314", "3 *1:4 0.00273x", "'0.00273x' is not a number"),
        ("3 *1:4 0.0027314", "3 *1:4", "unparsed line"),
        ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "unknown unit 'PICO'"),
        ("*C_UNIT 1 PF\n", "", r"\*D_NET before \*C_UNIT"),
        ("2 *1:4 bus0_far 83.4671", "2 *1:4 bus0_far -83.4671", "resistance -83.4671 is not positive"),
        ("2 *2:4 bus1_far 83.4671 \n*END", "2 *2:4 bus1_far 83.4671 ", r"bus1 has no \*END"),
        ("3 *1:4 0.0027314", "3 *1:4 1e999", "not finite"),
        ("*P bus0_far O", "*P bus0_far O\n*P bus0_far O", "pin bus0_far is listed twice"),
        ("*P bus0_far O", "*P bus0_far O\n*P bus0_tap O", "pin bus0_tap is not in the net definition"),
        ("2 *1:4 bus0_far 83.4671", "2 *1:4 bus0_side 83.4671", "resistor \\*1:4 bus0_side leaves net bus0|"
                                                               "bus0_side leaves net bus0"),
        ("2 *1:4 bus0_far 83.4671", "2 *1:5 bus0_far 83.4671", "net bus0 is not connected: \\*?bus0"),
    ],
)
def test_spef_refuses_garbled_lines(tmp_path, pair, old, new, message):
    path = edited(tmp_path, SPEF, old, new)
    with pytest.raises(IpmorError, match=message) as caught:
        load(path, pair)
    assert str(path) in str(caught.value)


def test_spef_refuses_missing_file_and_a_byte_past_utf8(tmp_path, pair):
    with pytest.raises(IpmorError, match="no such SPEF"):
        load(tmp_path / "max.spef", pair)
    path = tmp_path / "max.spef"
    path.write_bytes(SPEF.read_bytes().replace(b"OpenROAD", b"Open\xffROAD"))
    with pytest.raises(IpmorError, match="not a text SPEF") as caught:
        load(path, pair)
    assert str(path) in str(caught.value)


def test_spef_check_refuses_a_missing_port(tmp_path, pair):
    path = edited(tmp_path, SPEF, "*P bus1_drv I\n", "")
    with pytest.raises(IpmorError, match="resistor bus1_drv bus1:4 leaves net bus1"):
        load(path, pair)


def test_spef_check_refuses_a_merged_path_point(tmp_path, pair):
    # the middle point of bus0 is merged into its far end, capacitors and all
    text = SPEF.read_text()
    merged = text.replace("1 bus0_drv *1:4 83.4671 \n2 *1:4 bus0_far 83.4671 ", "1 bus0_drv bus0_far 166.934 ")
    merged = merged.replace("*1:4", "bus0_far")
    assert merged.count("bus0_drv bus0_far 166.934") == 1
    path = tmp_path / "max.spef"
    path.write_text(merged)
    with pytest.raises(IpmorError, match="net bus0 has 2 nodes, but its DEF path has 3 points"):
        extract.check_spef(pair, load(path, pair), path)


def test_spef_check_refuses_a_missing_net(tmp_path, pair):
    network = load(SPEF, pair)
    del network.nets["bus1"]
    with pytest.raises(IpmorError, match=r"no \*D_NET for net bus1"):
        extract.check_spef(pair, network, SPEF)


# drawn DEF

def test_drawn_def_must_match_the_net(tmp_path, pair):
    path = layout.write_def(pair, tmp_path / "pair.def")
    extract.check_drawn(pair, path)
    path.write_text(path.read_text().replace("( 50000 0 )", "( 60000 0 )"))
    with pytest.raises(IpmorError, match="does not match"):
        extract.check_drawn(pair, path)
    with pytest.raises(IpmorError, match="no DEF"):
        extract.check_drawn(pair, tmp_path / "other.def")


# openroad log

def fake_openroad(tmp_path, monkeypatch, body):
    fake_tool(tmp_path, monkeypatch, "openroad", body)


@pytest.mark.flow
@pytest.mark.parametrize(
    "body, message",
    [
        ('echo "[WARNING RCX-0001] odd wire"; touch "$IPMOR_SPEF"', r"\[WARNING RCX-0001\] odd wire"),
        ('echo "[ERROR ODB-0002] bad DEF"; touch "$IPMOR_SPEF"', r"\[ERROR ODB-0002\] bad DEF"),
        ('echo "Error: extract.tcl, 12 wrong"; exit 1', "Error: extract.tcl, 12 wrong"),
        ("exit 1", "OpenROAD exited with code 1"),
        ("exit 0", "OpenROAD did not write it"),
    ],
)
def test_openroad_warning_or_error_fails_with_the_log(tmp_path, monkeypatch, pair, body, message):
    fake_openroad(tmp_path, monkeypatch, body)
    log = tmp_path / "openrcx.max.log"
    with pytest.raises(IpmorError, match=message) as caught:
        extract.openrcx(pair, tmp_path / "pair.def", tmp_path / "max.spef", "max", log)
    assert str(log) in str(caught.value) and log.is_file()


def test_openroad_missing_fails(tmp_path, monkeypatch, pair):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IpmorError, match="openroad: not found on PATH"):
        extract.openrcx(pair, tmp_path / "pair.def", tmp_path / "max.spef", "max", tmp_path / "openrcx.max.log")


@pytest.mark.flow
def test_rules_of_an_unknown_rc_corner_are_refused():
    with pytest.raises(IpmorError, match="no OpenRCX rules for rc nokit"):
        extract.rules_file("nokit")


# magic and openrcx on the pair case

@pytest.fixture(scope="module")
def extracted(tmp_path_factory, pair):
    need_tool("magic")
    need_tool("openroad")
    folder = tmp_path_factory.mktemp("pair")
    def_path = layout.write_def(pair, folder / "pair.def")
    layout.draw(pair, def_path, folder, shutil.which("magic"))
    extract.openrcx(pair, def_path, folder / "max.spef", "max", folder / "openrcx.max.log")
    return folder


@pytest.mark.flow
def test_openrcx_keeps_every_path_point_and_port(extracted, pair):
    spef = extracted / "max.spef"
    text = spef.read_text()
    network = load(spef, pair)
    extract.check_spef(pair, network, spef)
    for name in ("bus0", "bus1"):
        assert network.nets[name]["nodes"] == {f"{name}_drv", f"{name}:4", f"{name}_far"}
        assert f"*P {name}_drv I" in text and f"*P {name}_far O" in text
    assert re.search(r"^\*C_UNIT 1 PF$", text, re.M) and re.search(r"^\*R_UNIT 1 OHM$", text, re.M)

    # each 50 um segment carries the met2 resistance of the max rules (1.66468 ohm/um)
    # over its 50.14 um shape, which includes half a wire width past each point
    blocks = re.findall(r"^\*RES\n(.*?)^\*END", text, re.S | re.M)
    resistors = [float(line.split()[3]) for block in blocks for line in block.splitlines()]
    assert len(resistors) == 4
    assert resistors == pytest.approx([50.14 * 1.66468] * 4, rel=2e-3)


@pytest.mark.flow
def test_openrcx_lists_coupling_under_both_nets(extracted):
    text = (extracted / "max.spef").read_text()
    coupling = []
    for block in re.findall(r"^\*CAP\n(.*?)^\*RES", text, re.S | re.M):
        coupling.append({tuple(line.split()[1:]) for line in block.splitlines() if len(line.split()) == 4})
    assert len(coupling) == 2 and len(coupling[0]) == 3
    assert coupling[0] == coupling[1]


@pytest.mark.xfail(
    strict=True,
    reason="Magic ngspice(hrhc) gives 19.62 fF per wire against 15.45 fF from OpenRCX max rules, 27.0% apart",
)
def test_magic_and_openrcx_agree_on_the_pair(extracted, pair):
    magic = extract.read_magic(extracted / "magic.max.spice", pair)
    result = extract.compare(magic, extract.net_totals(pair, load(extracted / "max.spef", pair)))
    assert result["misses"] == []


@pytest.mark.flow
def test_extract_script_names_no_machine_path():
    script = (ROOT / "tcl" / "extract.tcl").read_text()
    assert os.environ["PDK_ROOT"] not in script and str(ROOT) not in script and str(Path.home()) not in script


NETS = sorted(path.stem for path in (ROOT / "nets").glob("*.toml"))


@pytest.mark.flow
@pytest.mark.parametrize("net", NETS)
def test_capacitance_comparison_of_every_net_matches_its_pending_row(net):
    # a net that misses the bound is a listed miss: its pending row quotes the measured difference
    # of each net that misses, and that figure is asserted here so that a change shows
    path = ROOT / "build" / "nets" / net / "capacitance.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract first")
    result = json.loads(path.read_text())
    rows = {line.split(maxsplit=1)[0]: line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip()}
    key = f"check:capacitance:{net}"
    if not result["misses"]:
        assert key not in rows
        return
    assert key in rows, f"{net} misses on {', '.join(result['misses'])} and has no pending row"
    for name in result["misses"]:
        figure = f"{result['nets'][name]['diff_pct']:.1f}%"
        assert f"{name} {figure}" in rows[key], f"{key} does not quote {name} at {figure}"


def test_openroad_missing_fails_before_the_old_spef_goes(tmp_path, monkeypatch):
    import argparse

    from ipmor import corners

    nets, build = tmp_path / "nets", tmp_path / "build"
    nets.mkdir()
    (nets / "pair.toml").write_text((CASES / "pair.toml").read_text())
    monkeypatch.setattr(layout, "NETS", nets)
    monkeypatch.setattr(corners, "BUILD", build)
    monkeypatch.setattr(extract, "BUILD", build)
    old = build / "nets" / "pair" / "max.spef"
    old.parent.mkdir(parents=True)
    old.write_text("old SPEF\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(IpmorError, match="openroad: not found on PATH"):
        extract.run(argparse.Namespace(net="pair", corner="ss_100C_1v40"))
    assert old.read_text() == "old SPEF\n"
