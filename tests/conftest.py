import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def need_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH; this test can't run without it")


def fake_tool(tmp_path, monkeypatch, name, body):
    """A stand-in for a tool on PATH that runs a shell body."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / name
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
