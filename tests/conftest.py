import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def need_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH; this test can't run without it")
