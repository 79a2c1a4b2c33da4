import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, need_tool

CORNER = "ss_100C_1v40"
SOURCES = ("pyproject.toml", "ipmor/layout.py", "ipmor/extract.py", "ipmor/reference.py", "ipmor/liberty.py",
           "ipmor/header.py", "ipmor/step.py", "ipmor/stimuli.py", "ipmor/arcs.py", "decks/arc.sp", "tcl/draw.tcl", "tcl/extract.tcl",
           "nets/bus4.toml", "nets/mesh6.toml", "nets/mesh_large.toml", "nets/mesh_large.py")


def tree(folder, built=()):
    """A copy of the Makefile with empty sources, and the build files of the nets in built."""
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    for name in SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
        os.utime(folder / name, (1000, 1000))
    shutil.copy(CASES / "pair.toml", folder / "nets" / "pair.toml")
    os.utime(folder / "nets" / "pair.toml", (1000, 1000))
    made = [".venv/installed"] + [f"build/nets/{net}.def" for net in built]
    made += [f"build/nets/{net}/max.spef" for net in built]
    for name in made:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
        os.utime(folder / name, (2000, 2000))


def make(folder, *arguments):
    need_tool("make")
    done = subprocess.run(["make", "--no-print-directory", "JOBS=2", *arguments], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def test_a_study_of_a_new_net_draws_extracts_and_adds_it_to_the_corner(tmp_path):
    tree(tmp_path)
    lines = make(tmp_path, "-n", "study", "NET=pair")
    ipmor = ".venv/bin/python -m ipmor"
    for line in (f"{ipmor} draw pair", f"{ipmor} extract pair --corner {CORNER}",
                 f"{ipmor} corner {CORNER} --net bus4 --net mesh6 --net pair -j 2",
                 f"{ipmor} study pair --corner {CORNER} --method prima -j 2"):
        assert line in lines, "\n".join(lines)
    assert lines.index(f"{ipmor} extract pair --corner {CORNER}") < lines.index(
        f"{ipmor} corner {CORNER} --net bus4 --net mesh6 --net pair -j 2")


def test_a_study_of_a_net_of_the_list_keeps_the_list(tmp_path):
    tree(tmp_path)
    lines = make(tmp_path, "-n", "study", "NET=mesh6")
    assert f".venv/bin/python -m ipmor corner {CORNER} --net bus4 --net mesh6 -j 2" in lines
    assert not any("pair" in line for line in lines)


@pytest.mark.parametrize("target, nets", [("study", {"bus4", "mesh6"}), ("bench", {"bus4", "mesh6"}),
                                          ("compare", {"bus4", "mesh6", "mesh_large"}),
                                          ("drivers", {"bus4", "mesh6"}),
                                          ("test", {"bus4", "mesh6", "mesh_large"})])
def test_a_stage_draws_only_the_nets_that_it_reads(tmp_path, target, nets):
    tree(tmp_path)
    lines = make(tmp_path, "-n", target)
    drawn = {line.split()[-1] for line in lines if line.startswith(".venv/bin/python -m ipmor draw ")}
    assert drawn == nets, "\n".join(lines)


def test_the_corner_file_is_made_again_when_its_nets_change(tmp_path):
    tree(tmp_path, built=("bus4", "mesh6", "pair"))
    corner_file = tmp_path / "build" / "corners" / f"{CORNER}.json"
    listed = tmp_path / "build" / "corners" / f"{CORNER}.nets"

    def corner_runs(*arguments):
        lines = make(tmp_path, "IPMOR=echo ipmor", f"build/corners/{CORNER}.json", *arguments)
        # the corner file and its list stand as a finished corner stage leaves them
        corner_file.write_text("{}")
        os.utime(listed, (2500, 2500))
        os.utime(corner_file, (3000, 3000))
        return [line for line in lines if line.startswith("ipmor corner")]

    assert corner_runs() == [f"ipmor corner {CORNER} --net bus4 --net mesh6 -j 2"]
    assert listed.read_text().split() == ["bus4", "mesh6"]
    assert corner_runs() == []
    assert corner_runs("NET=pair") == [f"ipmor corner {CORNER} --net bus4 --net mesh6 --net pair -j 2"]
    assert corner_runs("NET=pair") == []
    assert corner_runs("NET=mesh6") == [f"ipmor corner {CORNER} --net bus4 --net mesh6 -j 2"]
