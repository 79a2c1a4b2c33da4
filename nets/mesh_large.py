"""Writes mesh_large.toml: 30 by 30 crossings of met1 rails and met4 straps with 48 taps."""
from pathlib import Path

RAILS, STRAPS = 30, 30
RAIL_PITCH, STRAP_PITCH, REACH = 10.88, 20.0, 5.0
TAP_ROWS = (2, 6, 10, 14, 18, 22, 26, 28)
TAP_COLUMNS = (1, 6, 11, 17, 22, 27)


def text():
    top = round((RAILS - 1) * RAIL_PITCH, 3)
    right = (STRAPS - 1) * STRAP_PITCH
    lines = ["# written by nets/mesh_large.py", 'name = "mesh_large"', 'kind = "mesh"', "supply = []",
             "path_step_um = 10.0", 'resistance = "tech_lef"', "", "# played back with ideal current pulses for the comparison with the paper only",
             "gated = false", "", "[tap]", "load_ff = 100.0", "",
             "[[stack]]", 'net = "VPWR"', 'bottom = "met1"', 'top = "met4"', ""]
    for row in range(RAILS):
        y = round(row * RAIL_PITCH, 3)
        lines += ["[[wire]]", 'net = "VPWR"', 'layer = "met1"', "width_um = 0.48",
                  f"from_um = [0.0, {y}]", f"to_um = [{right}, {y}]", ""]
    for column in range(STRAPS):
        x = column * STRAP_PITCH
        lines += ["[[wire]]", 'net = "VPWR"', 'layer = "met4"', "width_um = 1.6",
                  f"from_um = [{x}, {-REACH}]", f"to_um = [{x}, {top + REACH}]", ""]
    pads = [(0.0, top + REACH), (right, top + REACH), (0.0, -REACH), (right, -REACH)]
    for number, (x, y) in enumerate(pads):
        lines += ["[[port]]", f'name = "pad{number}"', 'net = "VPWR"', 'role = "pad"', 'layer = "met4"',
                  f"at_um = [{x}, {y}]", ""]
    number = 0
    for row in TAP_ROWS:
        for column in TAP_COLUMNS:
            x = column * STRAP_PITCH + STRAP_PITCH / 2
            lines += ["[[port]]", f'name = "tap{number}"', 'net = "VPWR"', 'role = "tap"',
                      f"at_um = [{x}, {round(row * RAIL_PITCH, 3)}]", ""]
            number += 1
    return "\n".join(lines).rstrip() + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".toml").write_text(text())
