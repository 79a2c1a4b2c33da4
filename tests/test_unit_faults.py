import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, need_tool

PLANTED = ROOT / "tests" / "faults" / "unit"
PATCHES = sorted(PLANTED.glob("*.patch"))
NODE = re.compile(r"tests/\w+\.py::\w+")


def nodes_of(patch):
    """The test nodes named above the first file of a patch."""
    text = patch.read_text()
    return sorted(set(NODE.findall(text[:text.find("\n--- a/")])))


def project_copy(folder, patch=None):
    folder.mkdir()
    for part in ("ipmor", "tests"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", folder)
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0 and "fuzz" not in done.stdout, done.stdout + done.stderr
    return folder


def run_nodes(folder, nodes):
    """The package that the copy imports, and a pytest run of the nodes in it."""
    environment = dict(os.environ, PYTHONPATH=str(folder))
    where = subprocess.run([sys.executable, "-c", "import ipmor; print(ipmor.__file__)"], cwd=folder,
                           env=environment, capture_output=True, text=True, timeout=60)
    assert where.returncode == 0, where.stderr
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rfE", *nodes],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    return Path(where.stdout.strip()).resolve().parent, done


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    need_tool("patch")
    base = tmp_path_factory.mktemp("unit_faults")
    jobs = {"plain": (None, sorted({node for patch in PATCHES for node in nodes_of(patch)}))}
    jobs.update({patch.stem: (patch, nodes_of(patch)) for patch in PATCHES})

    def run(name):
        patch, nodes = jobs[name]
        folder = project_copy(base / name, patch)
        where, done = run_nodes(folder, nodes)
        assert where == (folder / "ipmor").resolve(), where
        return done

    # two runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def last_line(done):
    lines = done.stdout.strip().splitlines()
    return lines[-1] if lines else ""


def test_eight_faults_are_planted():
    assert {path.stem for path in PATCHES} == {
        "elmore_coupling_sign", "deflation_at_1e-3", "passivity_sweep_to_largest_pole", "sense_of_one_siemens",
        "demor_order_of_smallest", "demor_submodels_on_every_input", "fall_slew_thresholds_swapped",
        "delay_from_other_input_edge"}


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_names_its_test(patch):
    assert patch.read_text().startswith("Deliberate test bug:")
    assert nodes_of(patch), f"{patch.name} names no test node"


def test_plain_copy_passes_every_named_test(runs):
    done = runs["plain"]
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    # a skip, an xfail or a deselected node is no pass
    found = re.fullmatch(r"(\d+) passed(, \d+ warnings?)? in .+", last_line(done))
    assert found, output
    assert int(found.group(1)) >= len({node for patch in PATCHES for node in nodes_of(patch)}), output


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_planted_fault_fails_the_test_that_it_names(runs, patch):
    done = runs[patch.stem]
    output = done.stdout + done.stderr

    # a failed test, not a collection or usage error (2), nothing collected (5) or an error in setup
    assert done.returncode == 1, output
    assert re.search(r"\b\d+ failed\b", last_line(done)) and "error" not in last_line(done), output

    failed = re.findall(r"^FAILED (\S+)", done.stdout, re.M)
    for node in nodes_of(patch):
        assert any(name == node or name.startswith(node + "[") for name in failed), (node, output)
