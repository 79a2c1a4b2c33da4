from pathlib import Path
import os

from . import IpmorError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

# signoff corners: process, supply, temperature and the RC rules that go with them
CORNERS = {
    "ss_100C_1v40": {"process": "ss", "vdd": 1.40, "temp": 100.0, "res": "high", "cap": "high", "rc": "max"},
}


def corner(name):
    if name not in CORNERS:
        raise IpmorError(f"unknown corner {name!r}: known corners are {', '.join(sorted(CORNERS))}")
    return dict(CORNERS[name], name=name)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IpmorError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise IpmorError(f"{kit}: no sky130A kit under PDK_ROOT")
    return kit


def kit_file(relative, what):
    path = pdk_root() / relative
    if not path.is_file():
        raise IpmorError(f"{path}: no {what}")
    return path


def liberty_path(name):
    return kit_file(f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{name}.lib", f"kit Liberty for corner {name}")


def net_dir(net):
    return BUILD / "nets" / net


def spef_path(net, corner_name):
    return net_dir(net) / f"{corner(corner_name)['rc']}.spef"


def corner_file(corner_name):
    return BUILD / "corners" / f"{corner_name}.json"


def write_whole(path, text):
    """Write a file through a partial one beside it, so that a reader never sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
