import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

from pavrefsizer import cli

ROOT = Path(__file__).resolve().parents[1]
COPIED = ("layout", "designs", "signoff", "tests/faults")
# Variants start from the first cut of the design point, not the committed one
FIRST_CUT = ROOT / "tests" / "cases" / "design_first_cut.toml"


def variant(tmp_path, edits):
    for folder in COPIED:
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    design = tmp_path / "designs" / "bgr.toml"
    text = FIRST_CUT.read_text()
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
        assert count == 1, pattern
    design.write_text(text)
    return tmp_path


def run(tree, *command):
    # the kit's PCell library preprocesses into a fixed file name in the temporary folder
    environment = dict(os.environ, TMPDIR=tempfile.mkdtemp())
    environment.setdefault("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    return subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True)


def generate(tree):
    return run(tree, "klayout", "-zz", "-r", "layout/bgr_cell.py",
               "-rd", "design=designs/bgr.toml", "-rd", "out=build/gds/bgr_cell.gds")


def generate_all(tree):
    # bgr_core and bgr too, since signoff's LVS judges every cell with a layout
    for cell, option in (("bgr_core", "netlist=cells/bgr_core.spice"), ("bgr", "cells=cells")):
        built = run(tree, "klayout", "-zz", "-r", f"layout/{cell}.py", "-rd", "design=designs/bgr.toml",
                    "-rd", option, "-rd", f"out=build/gds/{cell}.gds")
        if built.returncode:
            return built
    return generate(tree)


# BUILDS THAT PASS
# Each variant is drawn, checked and matched against its own netlist. Segment
# counts of 28, 9 and 16 put a chain end on each side of its last segment.
VARIANTS = {
    "ratio_4": [(r"^ratio = 8", "ratio = 4")],
    "ratio_1": [(r"^ratio = 8", "ratio = 1")],
    "k_49": [(r"^k = 36", "k = 49"), (r"^unit_columns = 6", "unit_columns = 7"), (r"^unit_rows = 6", "unit_rows = 7")],
    "segment_counts": [(r"^segments = 29", "segments = 28"), (r"^segments = 8", "segments = 9"),
                       (r"^segments = 17", "segments = 16")],
}


@pytest.mark.parametrize("name", sorted(VARIANTS))
def test_variant_passes_array_check_and_lvs(tmp_path, name):
    tree = variant(tmp_path, VARIANTS[name])
    assert cli.main(["netlist", "--design", str(tree / "designs" / "bgr.toml"), "--out", str(tree / "cells")]) == 0
    built = generate_all(tree)
    assert built.returncode == 0, built.stdout + built.stderr

    checked = run(tree, "klayout", "-zz", "-r", "layout/array_check.py",
                  "-rd", "gds=build/gds/bgr_cell.gds", "-rd", "design=designs/bgr.toml")
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert checked.stdout.strip().splitlines()[-1].startswith("array check: pass")

    matched = run(tree, "signoff", "run", "signoff/bgr.toml", "--only", "lvs")
    assert "PASS  lvs" in matched.stdout, matched.stdout + matched.stderr
    assert "fail bgr_cell" not in matched.stdout


# PORTS
def top_cell_labels(gds):
    # Labels on x/25 count only where they sit on the metal x/0 of the top cell
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = set()
    for metal in (8, 10, 30, 50):
        text_layer = layout.find_layer(metal, 25)
        metal_layer = layout.find_layer(metal, 0)
        if text_layer is None or metal_layer is None:
            continue
        shapes = list(db.Region(top.shapes(metal_layer)).merged().each())
        for text in top.shapes(text_layer).each():
            point = text.text.trans.disp
            if any(polygon.inside(point) for polygon in shapes):
                found.add(text.text.string)
    return found


def test_r1_runs_from_ec_to_its_own_port(tmp_path):
    tree = variant(tmp_path, [])
    assert cli.main(["netlist", "--design", str(tree / "designs" / "bgr.toml"), "--out", str(tree / "cells")]) == 0
    lines = (tree / "cells" / "bgr_cell.spice").read_text().splitlines()
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    assert subckt[2:] == ["c1", "c2", "fb", "r1b", "vss"]
    r1 = [line.split() for line in lines if line.startswith("XR1_")]
    assert (r1[0][1], r1[-1][2]) == ("ec", "r1b")
    assert all("r1b" not in fields[1:3] for fields in r1[:-1])

    built = generate(tree)
    assert built.returncode == 0, built.stdout + built.stderr
    labels = top_cell_labels(tree / "build" / "gds" / "bgr_cell.gds")
    assert "r1b" in labels
    assert set(subckt[2:]) <= labels


# BUILDS THAT ARE REFUSED
@pytest.mark.parametrize("edits, message", [
    ([(r"^ratio = 8", "ratio = 9")], "array.ratio = 9 cannot be drawn"),
    ([(r"^ratio = 8", "ratio = 0")], "array.ratio = 0 cannot be drawn"),
    ([(r"^k = 36", "k = 35")], "array.k = 35 does not fill one 6 x 6 unit"),
    ([(r"^k = 36", "k = 49"), (r"^unit_columns = 6", "unit_columns = 7"), (r"^unit_rows = 6", "unit_rows = 7"),
      (r"^ratio = 8", "ratio = 3")], "147 Q2 devices cannot sit in pairs about the array centre"),
])
def test_undrawable_design_is_refused(tmp_path, edits, message):
    tree = variant(tmp_path, edits)
    built = generate(tree)
    assert built.returncode != 0
    assert message in built.stdout + built.stderr
    assert not (tree / "build" / "gds" / "bgr_cell.gds").exists()
