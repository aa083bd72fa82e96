import json
import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import latchup_check  # noqa: E402
from klayout_run import copy_tree, klayout  # noqa: E402

LIMIT = latchup_check.limit_um()
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)


def run_check(gds, **values):
    options = [item for key, value in values.items() for item in ("-rd", f"{key}={value}")]
    return klayout("layout/latchup_check.py", "-rd", f"gds={gds}", *options)


# SYNTHETIC LAYOUTS
# Boxes in um. An N+ box is Activ alone, a tie Activ under pSD.
def draw(path, nplus=(), ties=(), wells=(), blocks=(), name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(spec, corners):
        top.shapes(layout.layer(*spec)).insert(db.DBox(*corners))

    for corners in nplus:
        box(ACTIV, corners)
    for corners in ties:
        box(ACTIV, corners)
        box(PSD, corners)
    for corners in wells:
        box(NWELL, corners)
    for corners in blocks:
        box(NSD_BLOCK, corners)
    layout.write(str(path))
    return path


def check(tmp_path, **shapes):
    return latchup_check.check(draw(tmp_path / "case.gds", **shapes))


def message(x, y):
    return "N+Activ outside NWell more than %.1f um from a substrate tie at (%.2f, %.2f)" % (LIMIT, x, y)


# DISTANCE
# The N+ box spans x 0 to 2, so its left edge is the part farthest from a tie on its right
@pytest.mark.parametrize("gap, expected", [(-0.01, []), (0.02, [message(0.01, 1.0)])])
def test_tie_to_the_side(tmp_path, gap, expected):
    assert check(tmp_path, nplus=[(0, 0, 2, 2)], ties=[(LIMIT + gap, 0, LIMIT + gap + 1, 2)]) == expected


@pytest.mark.parametrize("gap, expected", [(-0.01, []), (0.02, [message(1.0, 0.01)])])
def test_tie_above(tmp_path, gap, expected):
    assert check(tmp_path, nplus=[(0, 0, 2, 2)], ties=[(0, LIMIT + gap, 2, LIMIT + gap + 1)]) == expected


# A tie off the corner of a small N+ box is judged by the straight line
# between the corners, which a square or an octagonal reach would pass.
@pytest.mark.parametrize("distance, passes", [(LIMIT - 0.01, True), (LIMIT + 0.02, False)])
def test_tie_off_the_corner(tmp_path, distance, passes):
    offset = round(distance / math.sqrt(2), 3)
    violations = check(tmp_path, nplus=[(0, 0, 0.1, 0.1)], ties=[(offset, offset, offset + 1, offset + 1)])
    assert (violations == []) is passes
    assert len(violations) == (0 if passes else 1)


# The kit's deck passes an N+ shape that reaches a tie anywhere, so a long
# channel with taps at its two ends passes there with its middle out of reach.
def test_middle_of_a_long_device_fails(tmp_path):
    length = 2 * LIMIT + 1
    violations = check(tmp_path, nplus=[(0, 0, length, 8)], ties=[(-1, 0, 0, 8), (length, 0, length + 1, 8)])
    assert violations == [message(length / 2, 4.0)]


def test_long_device_with_a_tie_along_it_passes(tmp_path):
    length = 2 * LIMIT + 1
    ties = [(-1, 0, 0, 8), (length, 0, length + 1, 8), (-1, -1.2, length + 1, -0.6)]
    assert check(tmp_path, nplus=[(0, 0, length, 8)], ties=ties) == []


def test_tie_ring_judges_its_hole(tmp_path):
    # the centre of a 50 um hole is 25 um from the ring around it
    ring = [(-30, -30, 30, -25), (-30, 25, 30, 30), (-30, -25, -25, 25), (25, -25, 30, 25)]
    near = (20, -0.5, 21, 0.5)
    assert check(tmp_path, nplus=[near], ties=ring) == []
    assert check(tmp_path, nplus=[near, (-0.5, -0.5, 0.5, 0.5)], ties=ring) == [message(0.0, 0.0)]


def test_two_far_parts_each_reported(tmp_path):
    far = LIMIT + 10
    violations = check(tmp_path, nplus=[(0, 0, 1, 1), (far, 0, far + 1, 1), (0, far, 1, far + 1)],
                       ties=[(-2, -2, -1, -1)])
    assert violations == [message(far + 0.5, 0.5), message(0.5, far + 0.5)]


# LAYERS
def test_nplus_in_nwell_is_not_judged(tmp_path):
    far = LIMIT + 10
    shapes = dict(nplus=[(0, 0, 1, 1), (far, 0, far + 1, 1)], ties=[(-2, 0, -1, 1)])
    assert check(tmp_path, **shapes) == [message(far + 0.5, 0.5)]
    assert check(tmp_path, wells=[(far - 1, -1, far + 2, 2)], **shapes) == []


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = dict(nplus=[(0, 0, 1, 1)], ties=[(5, 0, 6, 1)])
    assert check(tmp_path, **shapes) == []
    assert check(tmp_path, wells=[(4, -1, 7, 2)], **shapes) == [message(0.5, 0.5)]


def test_activ_under_nsd_block_is_not_judged(tmp_path):
    far = LIMIT + 10
    shapes = dict(nplus=[(0, 0, 1, 1), (far, 0, far + 1, 1)], ties=[(-2, 0, -1, 1)])
    assert check(tmp_path, blocks=[(far - 1, -1, far + 2, 2)], **shapes) == []


# BUILT LAYOUT
def build_core(tree, patch=None):
    copy_tree(tree)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / f"{patch}.patch")], cwd=tree, check=True)
    run = klayout("layout/bgr_core.py", "-rd", "design=designs/bgr.toml", "-rd", "netlist=cells/bgr_core.spice",
                  "-rd", "out=bgr_core.gds", cwd=tree)
    assert run.returncode == 0, run.stdout + run.stderr
    return tree / "bgr_core.gds"


def test_built_core_passes(tmp_path):
    gds = build_core(tmp_path)
    assert latchup_check.check(gds) == []
    run = run_check(gds)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("latch-up check: pass, ")


def test_core_without_tie_strip_fails(tmp_path):
    gds = build_core(tmp_path, "tie_strip_removed")
    violations = latchup_check.check(gds)
    # the middles of MBD and MBS_1, side by side in the nmos row
    assert len(violations) == 2
    assert all(violation.startswith(message(0, 0).split(" at ")[0] + " at (") for violation in violations)
    assert len({violation.split(", ")[-1] for violation in violations}) == 1


# COMMAND LINE
def test_command_passes(tmp_path):
    gds = draw(tmp_path / "case.gds", nplus=[(0, 0, 1, 1)], ties=[(2, 0, 3, 1)])
    run = run_check(gds)
    assert run.returncode == 0
    assert run.stdout.strip() == ("latch-up check: pass, 1 N+Activ shape in top, each part within %.1f um "
                                  "of a substrate tie (LU.b)" % LIMIT)


def test_command_fails_with_each_part(tmp_path):
    far = LIMIT + 10
    gds = draw(tmp_path / "case.gds", nplus=[(far, 0, far + 1, 1), (0, far, 1, far + 1)], ties=[(-2, -2, -1, -1)])
    run = run_check(gds)
    assert run.returncode == 1
    assert run.stdout.strip().splitlines() == [
        message(far + 0.5, 0.5), message(0.5, far + 0.5),
        "latch-up check: FAIL, 2 parts of N+Activ in top beyond %.1f um (LU.b)" % LIMIT]


def test_command_error(tmp_path):
    run = run_check(tmp_path / "none.gds")
    assert run.returncode == 2
    assert run.stdout.strip() == f"latch-up check: error, no GDS {tmp_path / 'none.gds'}"


def test_command_cell_by_name(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "inner.gds", nplus=[(0, 0, 1, 1)], name="inner")))
    layout.create_cell("outer").insert(db.CellInstArray(layout.cell("inner").cell_index(), db.Trans(5000, 0)))
    layout.write(str(tmp_path / "outer.gds"))
    assert latchup_check.check(tmp_path / "outer.gds") == [message(5.5, 0.5)]
    run = run_check(tmp_path / "outer.gds", cell="inner")
    assert run.returncode == 1
    assert run.stdout.strip().splitlines()[0] == message(0.5, 0.5)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(latchup_check.LatchupCheckError, match="no GDS"):
        latchup_check.check(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(latchup_check.LatchupCheckError, match="cannot read"):
        latchup_check.check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "case.gds", nplus=[(0, 0, 1, 1)])))
    layout.create_cell("stray")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(latchup_check.LatchupCheckError, match="2 top cells"):
        latchup_check.check(tmp_path / "two.gds")


def test_missing_cell_name_fails(tmp_path):
    gds = draw(tmp_path / "case.gds", nplus=[(0, 0, 1, 1)])
    with pytest.raises(latchup_check.LatchupCheckError, match="has no cell named bgr_cor$"):
        latchup_check.check(gds, cell="bgr_cor")


def test_no_nplus_fails(tmp_path):
    gds = draw(tmp_path / "case.gds", nplus=[(0, 0, 1, 1)], ties=[(2, 0, 3, 1)], wells=[(-1, -1, 2, 2)])
    with pytest.raises(latchup_check.LatchupCheckError, match="holds no N\\+Activ outside NWell"):
        latchup_check.check(gds)


@pytest.mark.parametrize("text, expected", [
    (None, "no rule file"),
    ("{not json", "gives no LU_b"),
    (json.dumps({"drc_rules": {"LU_a": 20.0}}), "gives no LU_b"),
    (json.dumps({"drc_rules": {"LU_b": "20"}}), "gives LU_b as '20', not a length"),
    (json.dumps({"drc_rules": {"LU_b": 0}}), "gives LU_b as 0, not a length"),
])
def test_bad_rule_file_fails(tmp_path, text, expected):
    rules = tmp_path / "rules.json"
    if text is not None:
        rules.write_text(text)
    gds = draw(tmp_path / "case.gds", nplus=[(0, 0, 1, 1)], ties=[(2, 0, 3, 1)])
    with pytest.raises(latchup_check.LatchupCheckError, match=expected):
        latchup_check.check(gds, rules=rules)
    run = run_check(gds, rules=rules)
    assert run.returncode == 2
    assert run.stdout.startswith("latch-up check: error, ")


def test_rule_file_changes_the_limit(tmp_path):
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps({"drc_rules": {"LU_b": 4.0}}))
    gds = draw(tmp_path / "case.gds", nplus=[(0, 0, 1, 1)], ties=[(5, 0, 6, 1)])
    assert latchup_check.check(gds) == []
    assert latchup_check.check(gds, rules=rules) == [
        "N+Activ outside NWell more than 4.0 um from a substrate tie at (0.50, 0.50)"]
