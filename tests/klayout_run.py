import os
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def klayout(*arguments, cwd=ROOT, timeout=300):
    # The kit's PCell library preprocesses into a fixed file name in the
    # temporary folder, so each run gets a folder of its own
    with tempfile.TemporaryDirectory() as temporary:
        environment = dict(os.environ, TMPDIR=temporary)
        environment.setdefault("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        return subprocess.run(["klayout", "-zz", "-r", *arguments], cwd=cwd, env=environment,
                              capture_output=True, text=True, timeout=timeout)


def copy_tree(tree, folders=("layout", "designs", "cells")):
    for folder in folders:
        shutil.copytree(ROOT / folder, tree / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tree
