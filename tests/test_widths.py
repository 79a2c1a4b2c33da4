import re
import shutil

import pytest

from conftest import CASES, need_tool
from ipmor import IpmorError, extract, layout
from ipmor.spef import read_spef

WIDE = CASES / "wide.toml"
LENGTH_UM = 100.0
SEGMENTS = 10

# tech LEF sheet resistance of met1 at the max corner, ohm per square
MET1_RPERSQ = 0.145


def variant(tmp_path, width, layer="met1"):
    text = WIDE.read_text().replace("width_um = 0.48", f"width_um = {width}")
    text = text.replace('layer = "met1"', f'layer = "{layer}"')
    folder = tmp_path / f"{layer}_{width}"
    folder.mkdir()
    path = folder / "wide.toml"
    path.write_text(text)
    return layout.load_net("wide", path), folder


# nondefault rules in the DEF

def test_a_wide_wire_names_a_rule_with_every_layer(tmp_path):
    net, _ = variant(tmp_path, 0.48)
    text = layout.def_text(net)
    rules = text[text.index("NONDEFAULTRULES 1 ;"):text.index("END NONDEFAULTRULES")]
    assert "- met1_w480" in rules
    widths = dict(re.findall(r"\+ LAYER (\w+) WIDTH (\d+)", rules))
    assert widths == {"li1": "170", "met1": "480", "met2": "140", "met3": "300", "met4": "300", "met5": "1600"}
    assert re.search(r"^- line \( PIN line_drv \) \( PIN line_far \) \+ NONDEFAULTRULE met1_w480 ", text, re.M)


def test_a_default_width_names_no_rule(tmp_path):
    net, _ = variant(tmp_path, 0.14)
    text = layout.def_text(net)
    assert "NONDEFAULTRULE" not in text


def test_a_narrow_wire_names_a_rule_too(tmp_path):
    net, _ = variant(tmp_path, 0.1, "met4")
    assert "+ LAYER met4 WIDTH 100" in layout.def_text(net)


def test_a_net_of_two_widths_is_refused(tmp_path):
    text = WIDE.read_text() + ('\n[[wire]]\nnet = "line"\nlayer = "met1"\nwidth_um = 1.0\n'
                               'from_um = [100.0, 0.0]\nto_um = [200.0, 0.0]\n')
    path = tmp_path / "wide.toml"
    path.write_text(text)
    net = layout.load_net("wide", path)
    with pytest.raises(IpmorError, match="net line joins wires of met1 0.48 um, met1 1 um"):
        layout.def_text(net)


def test_an_unknown_resistance_source_is_refused(tmp_path):
    path = tmp_path / "wide.toml"
    path.write_text(WIDE.read_text().replace('resistance = "tech_lef"', 'resistance = "nokit"'))
    with pytest.raises(IpmorError, match="resistance must be one of rules, tech_lef, not 'nokit'"):
        layout.load_net("wide", path)


# drc places

def test_a_drc_box_names_the_wire_whose_edge_it_touches(tmp_path):
    net, _ = variant(tmp_path, 0.1, "met4")
    found = layout.drc_places(net, ["Metal4 width < 0.3um (met4.1) | -0.05 0.05 100.05 0.25"])
    assert found == ["Metal4 width < 0.3um (met4.1) at (-0.05, 0.05) to (100.05, 0.25) um, on wire 1 (met4, 0.1 um, "
                     "net line)"]
    far = layout.drc_places(net, ["Metal4 width < 0.3um (met4.1) | 300 300 301 301"])
    assert far[0].endswith("on no wire of the net file")


def test_a_garbled_drc_line_fails(tmp_path):
    net, _ = variant(tmp_path, 0.1, "met4")
    with pytest.raises(IpmorError, match="unreadable DRC line"):
        layout.drc_places(net, ["Metal4 width < 0.3um (met4.1) | -0.05 0.05 oops"])


# tap grid

@pytest.mark.parametrize("taps, refused", [(15, True), (16, False), (3, True), (4, False)])
def test_mesh_taps_must_form_a_square_grid(tmp_path, taps, refused):
    text = (CASES / "grid.toml").read_text()
    ports = "".join(f'\n[[port]]\nname = "extra{k}"\nnet = "VPWR"\nrole = "tap"\nat_um = [{5.0 + k}, 0.0]\n'
                    for k in range(taps - 2))
    path = tmp_path / "grid.toml"
    path.write_text(text + ports)
    net = layout.load_net("grid", path)
    if refused:
        with pytest.raises(IpmorError, match=f"square grid of at least 2 by 2, not {taps} taps"):
            layout.check_tap_grid(net)
    else:
        layout.check_tap_grid(net)
    path.write_text("gated = false\n" + text + ports)
    layout.check_tap_grid(layout.load_net("grid", path))


# drawn and extracted

@pytest.mark.flow
def test_default_widths_are_those_of_the_tech_lef():
    text = layout.tech_lef("max").read_text()
    for name, width in layout.DEFAULT_WIDTHS.items():
        block = re.search(rf"^LAYER {name}\n(.*?)^END {name}", text, re.M | re.S).group(1)
        assert round(float(re.search(r"^\s*WIDTH ([\d.]+) ;", block, re.M).group(1)) * 1000) == width, name


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    need_tool("magic")
    need_tool("openroad")
    found = {}
    for width in (0.14, 0.48, 1.0):
        net, folder = variant(tmp_path_factory.mktemp("wide"), width)
        def_path = layout.write_def(net, folder / "wide.def")
        layout.draw(net, def_path, folder, shutil.which("magic"))
        extract.openrcx(net, def_path, folder / "max.spef", "max", folder / "openrcx.max.log")
        found[width] = (net, folder)
    return found


def resistance(net, folder):
    network = read_spef(folder / "max.spef", supply=net.supply, pins=net.spef_pins())
    return sum(ohms for _, _, ohms in network.resistors)


@pytest.mark.flow
def test_extracted_resistance_follows_the_drawn_width(drawn):
    # each of the ten 10 um segments runs half a width past both of its ends in OpenRCX's count
    for width, (net, folder) in drawn.items():
        expected = MET1_RPERSQ * (LENGTH_UM + SEGMENTS * width) / width
        assert resistance(net, folder) == pytest.approx(expected, rel=1e-3), width
    # by hand at 1.0 um: 0.145 ohm/sq * 110 um / 1.0 um = 15.95 ohm
    assert resistance(*drawn[1.0]) == pytest.approx(15.95, rel=1e-3)
    assert resistance(*drawn[0.14]) / resistance(*drawn[1.0]) == pytest.approx(6.58, rel=1e-2)


@pytest.mark.flow
def test_magic_draws_the_rule_width(drawn):
    for width, (net, folder) in drawn.items():
        mag = (folder / "wide.mag").read_text()
        boxes = [tuple(int(value) for value in line.split()[1:]) for line in
                 mag.split("<< metal1 >>")[1].split("<<")[0].splitlines() if line.startswith("rect")]
        heights = {top - bottom for _, bottom, _, top in boxes}
        # a unit of the saved layout is 10 nm in this tech
        assert max(heights) * 10 == round(width * 1000), (width, boxes)


def check_capacitance(net, folder):
    network = read_spef(folder / "max.spef", supply=net.supply, pins=net.spef_pins())
    result = extract.compare(extract.read_magic(folder / "magic.max.spice", net), extract.net_totals(net, network))
    extract.check_capacitance(result, folder / "capacitance.json")


@pytest.mark.flow
def test_magic_and_openrcx_capacitance_agree_on_a_048_um_wire(drawn):
    check_capacitance(*drawn[0.48])


@pytest.mark.flow
@pytest.mark.xfail(strict=True, raises=IpmorError,
                   reason="the kit's OpenRCX rules hold one width per layer and no area term, so a 1.0 um met1 wire "
                          "extracts to 10.76 fF against Magic's 13.72 fF, 27.5% apart (check:capacitance:wide)")
def test_magic_and_openrcx_capacitance_agree_on_a_1_um_wire(drawn):
    check_capacitance(*drawn[1.0])


@pytest.mark.flow
def test_drc_refuses_a_wire_below_its_layer_minimum_and_names_it(tmp_path):
    need_tool("magic")
    net, folder = variant(tmp_path, 0.1, "met4")
    def_path = layout.write_def(net, folder / "wide.def")
    with pytest.raises(IpmorError, match=r"DRC errors: Metal4 width < 0.3um \(met4.1\) at .* on wire 1 \(met4, 0.1 um, "
                                         r"net line\)"):
        layout.draw(net, def_path, folder, shutil.which("magic"))
