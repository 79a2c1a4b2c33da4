import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from ipmor.reference import netlist

sys.path.insert(0, str(ROOT / "tests" / "faults"))
from reference_positive import capacitance_matrix  # noqa: E402

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    shutil.copytree(ROOT / "ipmor", tmp_path / "ipmor")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_four_planted_faults():
    assert {path.stem for path in PATCHES} == {
        "projection_uses_b", "dc_moment_uses_c", "flipped_coupling", "resistance_in_kilohms"}


def test_capacitance_matrix_of_a_netlist():
    text, _ = netlist(CASES / "rc_two.spef")
    C, negative = capacitance_matrix(text)
    assert not negative
    assert np.linalg.eigvalsh(C).min() > 0
    assert C.sum() == pytest.approx((0.5 + 18 + 1 + 0.75 + 20 + 1.25) * 1e-15, rel=1e-6, abs=0)


def test_flipped_coupling_past_ground_is_indefinite():
    # coupling larger than ground, as on bus4: its flip leaves C indefinite
    plain = "C1 a ref 1f\nC2 b ref 1.5f\nC3 a b 5f\n"
    C, negative = capacitance_matrix(plain)
    assert not negative and np.linalg.eigvalsh(C).min() > 0
    C, negative = capacitance_matrix(plain.replace("b 5f", "b -5f"))
    assert len(negative) == 1 and np.linalg.eigvalsh(C).min() < 0
    C, _ = capacitance_matrix(plain.replace("b 5f", "b -0.5f"))
    assert np.linalg.eigvalsh(C).min() > 0


def test_garbled_capacitor_line_fails():
    with pytest.raises(ValueError):
        capacitance_matrix("C1 a ref 1q\n")
    with pytest.raises(ValueError):
        capacitance_matrix("C1 a ref\n")
    with pytest.raises(ValueError):
        capacitance_matrix("* nothing\n")
