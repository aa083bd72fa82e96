import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VENV = ROOT / "build" / "venv"
COPIED = ("layout", "designs", "tests/faults")


@pytest.fixture
def tree(tmp_path):
    for folder in COPIED:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def make(tree, **variables):
    # The copy uses this checkout's venv, and -o keeps make from reinstalling into it
    environment = dict(os.environ, **variables)
    return subprocess.run(
        ["make", f"VENV={VENV}", "-o", f"{VENV}/.installed", "lvs-klayout"],
        cwd=tree, env=environment, capture_output=True, text=True,
    )


def test_opened_r1_fails(tree):
    subprocess.run(["patch", "-p1", "-s", "-i", str(tree / "tests" / "faults" / "r1_open.patch")], cwd=tree, check=True)
    run = make(tree)
    assert run.returncode != 0
    log = (tree / "build" / "lvs_klayout" / "bgr_cell" / "bgr_cell.log").read_text()
    assert "Netlists don't match" in log


def test_runner_that_writes_nothing_fails(tree):
    run = make(tree, PYTHON_EXE="true")
    assert run.returncode != 0
    assert "kit LVS: bgr_cell wrote no database" in run.stdout + run.stderr
