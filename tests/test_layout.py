import argparse
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import CASES, ROOT, need_tool, fake_tool
from ipmor import IpmorError, corners, layout

PAIR = CASES / "pair.toml"


def sections(text):
    """The PINS, SPECIALNETS and NETS sections of a DEF, each split into its statements."""
    found = {}
    for name in ("PINS", "SPECIALNETS", "NETS"):
        match = re.search(rf"^{name} \d+ ;\n(.*?)^END {name}$", text, re.S | re.M)
        found[name] = [item.strip() for item in match.group(1).split(";") if item.strip()] if match else []
    return found


def routed_paths(statement):
    """Point lists of every ROUTED or NEW path in one net statement, in DBU."""
    paths = []
    for chunk in re.split(r"\+ ROUTED|\bNEW\b", statement)[1:]:
        points = [(int(x), int(y)) for x, y in re.findall(r"\( (-?\d+) (-?\d+) \)", chunk)]
        paths.append(points)
    return paths


@pytest.fixture(scope="module")
def bus4():
    net = layout.load_net("bus4")
    return net, layout.def_text(net)


# DEF

def test_def_units_and_die_area_hold_every_wire(bus4):
    net, text = bus4
    assert "UNITS DISTANCE MICRONS 1000 ;" in text
    x0, y0, x1, y1 = map(int, re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups())
    for wire in net.wires:
        for x, y in (wire.start, wire.end):
            assert x0 < x < x1 and y0 < y < y1


def test_def_path_points_are_at_most_50_um_apart(bus4):
    net, text = bus4
    statements = {item.split()[1]: item for item in sections(text)["NETS"]}
    assert sorted(statements) == ["bus0", "bus1", "bus2", "bus3"]
    for wire in net.wires:
        (points,) = routed_paths(statements[wire.net])
        assert points[0] == wire.start and points[-1] == wire.end
        steps = [abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:])]
        assert all(b[1] == a[1] for a, b in zip(points, points[1:]))
        assert max(steps) <= 50_000 and min(steps) > 0
        assert sum(steps) == 2_500_000


def test_def_path_has_a_point_at_every_port():
    net = layout.parse_net(
        {
            "name": "odd", "kind": "bus", "supply": [], "path_step_um": 50.0,
            "wire": [{"net": "a", "layer": "met2", "width_um": 0.14, "from_um": [0, 0], "to_um": [100, 0]}],
            "port": [
                {"name": "a_drv", "net": "a", "role": "driver", "at_um": [0, 0]},
                {"name": "a_tap", "net": "a", "role": "receiver", "at_um": [75, 0]},
            ],
        },
        CASES / "odd.toml",
    )
    points = layout.path_points(net.wires[0], net.ports, net.path_step)
    assert [x for x, _ in points] == [0, 37_500, 75_000, 100_000]


def test_every_port_is_a_pin_of_its_net(bus4):
    net, text = bus4
    parts = sections(text)
    pins = {item.split()[1]: item for item in parts["PINS"]}
    nets = {item.split()[1]: item for item in parts["NETS"]}
    assert len(pins) == len(net.ports) == 12
    for port in net.ports:
        pin = pins[port.name]
        assert f"+ NET {port.net} " in pin
        assert "+ LAYER met2 ( -70 -70 ) ( 70 70 )" in pin
        assert f"+ PLACED ( {port.at[0]} {port.at[1]} ) N" in pin
        assert f"( PIN {port.name} )" in nets[port.net]
        direction = "INPUT" if port.role == "driver" else "OUTPUT"
        assert f"+ DIRECTION {direction}" in pin


def test_supply_nets_are_special_and_cross_the_bus(bus4):
    _, text = bus4
    parts = sections(text)
    special = {item.split()[1]: item for item in parts["SPECIALNETS"]}
    assert sorted(special) == ["VGND", "VPWR"]
    assert "+ USE GROUND" in special["VGND"] and "+ USE POWER" in special["VPWR"]
    assert not {"VGND", "VPWR"} & {item.split()[1] for item in parts["NETS"]}
    stripes = sum(len(routed_paths(item)) for item in special.values())
    assert stripes == 919
    assert all(" met1 480 " in line for line in text.splitlines() if "SHAPE STRIPE" in line)


# loader

def write_case(tmp_path, text, name="case"):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def pair_text(old="", new=""):
    text = PAIR.read_text().replace('name = "pair"', 'name = "case"')
    if old:
        assert old in text
        text = text.replace(old, new, 1)
    return text


def test_loader_takes_the_pair_case(tmp_path):
    net = layout.load_net("case", write_case(tmp_path, pair_text()))
    assert net.signal_nets == ["bus0", "bus1"]
    assert [port.name for port in net.ports] == ["bus0_drv", "bus0_far", "bus1_drv", "bus1_far"]


GARBLED = {
    "missing key": ('layer = "met2"\nwidth_um = 0.14\nfrom_um = [0.0, 0.0]', 'width_um = 0.14\nfrom_um = [0.0, 0.0]',
                    "wire 1 has no 'layer'"),
    "missing step": ("path_step_um = 50.0", "", "has no 'path_step_um'"),
    "port on a net without wire": ('net = "bus1"\nrole = "driver"', 'net = "bus7"\nrole = "driver"',
                                   "driver bus1_drv is on net bus7, which has no wire"),
    "port off its wire": ("at_um = [100.0, 0.0]", "at_um = [100.0, 0.14]",
                          r"receiver bus0_far at \(100, 0.14\) um is off every wire of net bus0"),
    "port past the wire end": ("at_um = [100.0, 0.0]", "at_um = [100.001, 0.0]", "off every wire of net bus0"),
    "net without driver": ('name = "bus1_drv"\nnet = "bus1"\nrole = "driver"',
                           'name = "bus1_drv"\nnet = "bus1"\nrole = "receiver"', "net bus1 has no driver"),
    "net without receiver": ('name = "bus0_far"\nnet = "bus0"\nrole = "receiver"',
                             'name = "bus0_far"\nnet = "bus0"\nrole = "driver"', "net bus0 has no receiver"),
    "unknown wire layer": ('layer = "met2"', 'layer = "met7"', "wire 1 has unknown layer 'met7'"),
    "unknown rail layer": ('layer = "met1"', 'layer = "metal1"', "rails has unknown layer 'metal1'"),
    "rails on the wire layer": ('layer = "met1"', 'layer = "met2"', "rails on met2 would short"),
    "unknown role": ('role = "receiver"', 'role = "load"', "role 'load', which a bus net does not take"),
    "mesh role on a bus": ('role = "receiver"', 'role = "tap"', "role 'tap', which a bus net does not take"),
    "missing supply": ('supply = ["VGND"]', "", "has no 'supply'"),
    "rail net off the supply": ('supply = ["VGND"]', "supply = []", "rails net VGND is not on the supply list"),
    "studied net on the supply": ('supply = ["VGND"]', 'supply = ["VGND", "bus0"]',
                                  "net bus0 is studied and can't be on the supply list"),
    "diagonal wire": ("to_um = [100.0, 0.28]", "to_um = [100.0, 0.56]", "neither horizontal nor vertical"),
    "off grid": ("width_um = 0.14", "width_um = 0.1405", "off the 1 nm grid"),
    "duplicate port": ('name = "bus1_far"', 'name = "bus1_drv"', "port bus1_drv is defined twice"),
    "wrong name": ('name = "case"', 'name = "other"', "does not match the file name"),
    "missing kind": ('kind = "bus"', "", "has no 'kind'"),
    "receiver without pin": ('pin = "D"', "", "receiver has no 'pin'"),
}


@pytest.mark.flow
@pytest.mark.parametrize("case", sorted(GARBLED))
def test_loader_refuses_garbled_definition(tmp_path, case):
    old, new, message = GARBLED[case]
    text = pair_text()
    assert old in text
    path = write_case(tmp_path, text.replace(old, new, 1))
    with pytest.raises(IpmorError, match=message) as caught:
        layout.load_net("case", path)
    assert str(path) in str(caught.value)


def test_loader_refuses_missing_file_and_bad_toml(tmp_path):
    with pytest.raises(IpmorError, match="no net definition"):
        layout.load_net("case", tmp_path / "case.toml")
    with pytest.raises(IpmorError, match="not valid TOML"):
        layout.load_net("case", write_case(tmp_path, pair_text() + "\n[[wire]\n"))


# magic

@pytest.mark.flow
def test_magic_draws_the_pair_case(tmp_path):
    need_tool("magic")
    net = layout.load_net("pair", PAIR)
    def_path = layout.write_def(net, tmp_path / "pair.def")
    layout.draw(net, def_path, tmp_path, shutil.which("magic") or "magic")
    mag = (tmp_path / "pair.mag").read_text()
    assert "string generator ipmor draw" in mag
    assert (tmp_path / "pair.gds").stat().st_size > 0
    spice = (tmp_path / "magic.max.spice").read_text()
    assert re.search(r"^C\d+ (bus1_far bus0_far|bus0_far bus1_far) \S+f$", spice, re.M)


@pytest.mark.flow
def test_magic_refuses_spacing_just_under_the_rule(tmp_path):
    need_tool("magic")
    # 0.27 um pitch leaves 0.13 um between the wires, one step under met2.2
    text = pair_text().replace("0.28]", "0.27]")
    net = layout.load_net("case", write_case(tmp_path, text))
    def_path = layout.write_def(net, tmp_path / "case.def")
    with pytest.raises(IpmorError, match=r"DRC errors: Metal2 spacing < 0.14um \(met2.2\) at .* on wire 1 \(met2, "
                                         r"0.14 um, net bus0\)"):
        layout.draw(net, def_path, tmp_path, shutil.which("magic") or "magic")
    assert not (tmp_path / "case.mag").exists()


@pytest.mark.flow
def test_magic_refuses_a_def_it_cannot_read(tmp_path):
    need_tool("magic")
    net = layout.load_net("pair", PAIR)
    text = layout.def_text(net).replace("ROUTED met2 ( 0 280 )", "ROUTED met9 ( 0 280 )")
    def_path = tmp_path / "pair.def"
    def_path.write_text(text)
    with pytest.raises(IpmorError, match=r'DEF read, Line \d+ \(Error\): Unknown layer type "met9"'):
        layout.draw(net, def_path, tmp_path, shutil.which("magic") or "magic")


def fake_magic(tmp_path, monkeypatch, body):
    fake_tool(tmp_path, monkeypatch, "magic", body)


@pytest.mark.flow
@pytest.mark.parametrize(
    "body, message",
    [
        ("exit 1", "Magic exited with code 1"),
        ('echo "ipmor-error: invalid command name"; exit 2', "invalid command name"),
        ("exit 0", "Magic did not save it with its generator property"),
        ('printf "magic\\n" > "$IPMOR_MAG"; exit 0', "Magic did not save it with its generator property"),
    ],
)
def test_magic_failure_fails_the_draw(tmp_path, monkeypatch, body, message):
    net = layout.load_net("pair", PAIR)
    def_path = layout.write_def(net, tmp_path / "pair.def")
    fake_magic(tmp_path, monkeypatch, body)
    with pytest.raises(IpmorError, match=message):
        layout.draw(net, def_path, tmp_path, shutil.which("magic") or "magic")


def draw_folders(tmp_path, monkeypatch, text):
    nets, build = tmp_path / "nets", tmp_path / "build"
    nets.mkdir()
    (nets / "pair.toml").write_text(text)
    monkeypatch.setattr(layout, "NETS", nets)
    monkeypatch.setattr(layout, "BUILD", build)
    monkeypatch.setattr(corners, "BUILD", build)
    return nets, build


def test_magic_missing_fails_before_any_output_moves(tmp_path, monkeypatch):
    nets, build = draw_folders(tmp_path, monkeypatch, PAIR.read_text())
    old = {nets / "pair.mag": "old layout\n", build / "nets" / "pair.def": "old def\n"}
    for path, text in old.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(IpmorError, match="magic: not found on PATH"):
        layout.run(argparse.Namespace(net="pair"))
    assert all(path.read_text() == text for path, text in old.items())


@pytest.mark.flow
def test_a_short_between_two_nets_is_refused_and_leaves_no_output(tmp_path, monkeypatch):
    need_tool("magic")
    text = PAIR.read_text().replace("0.28]", "0.0]")
    nets, build = draw_folders(tmp_path, monkeypatch, text)
    with pytest.raises(IpmorError, match="nets bus0 and bus1 are shorted in the layout"):
        layout.run(argparse.Namespace(net="pair"))
    assert not (nets / "pair.mag").exists()
    assert not (build / "nets" / "pair.def").exists()
    assert not (build / "nets" / "pair" / "magic.max.spice").exists()


def test_a_net_in_two_parts_is_refused(tmp_path):
    net = layout.load_net("pair", PAIR)
    ext = tmp_path / "pair.ext"
    ext.write_text('node "bus0_far" 1 2 0 0 m2\nequiv "bus0_far" "bus0"\nnode "bus0_drv" 1 2 0 0 m2\n'
                   'node "bus1_far" 1 2 0 0 m2\nequiv "bus1_far" "bus1_drv"\n')
    with pytest.raises(IpmorError, match="net bus0 falls apart in the layout"):
        layout.check_connectivity(net, ext)
    ext.write_text('node "bus0_far" 1 2 0 0 m2\nequiv "bus0_far" "bus0_drv"\n')
    with pytest.raises(IpmorError, match="pin bus1_drv has no label"):
        layout.check_connectivity(net, ext)
    ext.write_text('node "bus0_far" 1 2 0 0 m2\nequiv "bus0_far" "bus0_drv"\n'
                   'node "bus1_far" 1 2 0 0 m2\nequiv "bus1_far" "bus1_drv"\n')
    layout.check_connectivity(net, ext)


@pytest.mark.flow
def test_draw_script_names_no_machine_path():
    script = (ROOT / "tcl" / "draw.tcl").read_text()
    assert os.environ["PDK_ROOT"] not in script and str(ROOT) not in script and str(Path.home()) not in script
