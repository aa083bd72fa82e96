import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import array_check  # noqa: E402
from klayout_run import copy_tree, klayout  # noqa: E402

# The first cut of the design point, so that the cases do not follow the committed one
FIRST_CUT = CASES / "design_first_cut.toml"
ONE_TO_ONE = CASES / "array_ratio_1.toml"
K = 36
RATIO = 8


def build(tree, gds, design=FIRST_CUT):
    run = klayout("layout/bgr_cell.py", "-rd", f"design={design}", "-rd", f"out={gds}", cwd=tree, timeout=120)
    assert run.returncode == 0 and gds.is_file(), run.stdout + run.stderr
    return gds


def planted(tmp_path, case, design=FIRST_CUT):
    copy_tree(tmp_path, ("layout", "designs"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASES / f"{case}.patch")], cwd=tmp_path, check=True)
    return build(tmp_path, tmp_path / "bgr_cell.gds", design)


def run_check(gds, design=FIRST_CUT, cell=None):
    options = ["-rd", f"cell={cell}"] if cell else []
    return klayout("layout/array_check.py", "-rd", f"gds={gds}", "-rd", f"design={design}", *options, timeout=120)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(ROOT, tmp_path_factory.mktemp("gds") / "bgr_cell.gds")


# REAL LAYOUT
def test_built_layout_passes(built):
    assert array_check.check(built, K, RATIO) == []
    run = run_check(built)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("array check: pass, 400 windows on a 20 x 20 grid")


@pytest.mark.parametrize("case, expected", [
    ("q1_off_centre", "Q1 does not occupy exactly the centre unit (1, 1), its windows are in unit (2, 1)"),
    ("dummy_missing", "missing window at column 0 row 10"),
    ("guard_ring_opened", "guard ring Metal1 on vss is not closed around the windows"),
    ("emitters_swapped", "ec holds 288 windows, expected 36 (Q1)"),
    ("array_windows_merged", "window at column 1 row 1 is 0.080 x 0.900 um, most windows are 0.070 x 0.900 um"),
])
def test_planted_bug_fails(tmp_path, case, expected):
    assert expected in array_check.check(planted(tmp_path, case), K, RATIO)


# Q1 and Q2 hold one count at 1:1, so only their emitter nets tell them apart
def test_one_to_one_layout_against_eight_fails(tmp_path):
    gds = build(ROOT, tmp_path / "bgr_cell.gds", ONE_TO_ONE)
    assert array_check.check(gds, K, 1) == []
    assert "e2 holds 36 windows, expected 288 (Q2)" in array_check.check(gds, K, RATIO)


def test_one_to_one_emitters_swapped_fails(tmp_path):
    violations = array_check.check(planted(tmp_path, "emitters_swapped", ONE_TO_ONE), K, 1)
    assert violations == ["Q1 does not occupy exactly the centre unit (1, 1), its windows are in unit "
                          "(0, 0) and (0, 1) and (0, 2) and (1, 0) and (1, 2) and (2, 0) and (2, 1) and (2, 2)"]


# CELL INSIDE A LARGER LAYOUT
def wrap(built, path):
    layout = db.Layout()
    layout.read(str(built))
    core = layout.create_cell("bgr_core")
    core.insert(db.CellInstArray(layout.cell("bgr_cell").cell_index(), db.Trans(40000, 25000)))
    layout.create_cell("bgr").insert(db.CellInstArray(core.cell_index(), db.Trans(-3000, 7000)))
    layout.write(str(path))
    return path


def test_cell_by_name_passes(tmp_path, built):
    gds = wrap(built, tmp_path / "bgr.gds")
    assert array_check.check(gds, K, RATIO, cell="bgr_cell") == []
    run = run_check(gds, cell="bgr_cell")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("array check: pass, 400 windows on a 20 x 20 grid")


def test_missing_cell_name_fails(tmp_path, built):
    gds = wrap(built, tmp_path / "bgr.gds")
    with pytest.raises(array_check.ArrayCheckError, match="has no cell named bgr_cel$"):
        array_check.check(gds, K, RATIO, cell="bgr_cel")
    run = run_check(gds, cell="bgr_cel")
    assert run.returncode == 2
    assert run.stdout.strip() == f"array check: error, {gds} has no cell named bgr_cel"


# SYNTHETIC ARRAYS
# A grid of windows at a 2 um pitch, 5 x 5 unless a case needs another. Q1
# windows join on a Metal2 plate labelled ec, Q2 on Metal3 labelled e2 and
# dummies on Metal4, each through a via stack that passes holes in the plates
# below. Metal4 drops to the guard ring on the left, whose Metal1 is vss.
PITCH = 2.0
LEVEL = {"q1": 2, "q2": 3, "vss": 4, "float": 1}
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
SIDES = ("bottom", "top", "left", "right")
LABELS = [((8, 25), "vss", -2.2, 2.0), ((10, 25), "ec", -0.8, -0.8), ((30, 25), "e2", -0.8, -0.8)]


def standard(size=5, unit=1):
    roles = {(column, row): "vss" for column in range(size) for row in range(size)}
    roles.update({(column, row): "q2" for column in range(1, size - 1) for row in range(1, size - 1)})
    roles.update({(column, row): "q1"
                  for column in range(1 + unit, 1 + 2 * unit) for row in range(1 + unit, 1 + 2 * unit)})
    return roles


def draw(path, roles, order=("q1", "q2", "vss", "float"), shifts=None, windows=True, extra_windows=(),
         labels=LABELS, contacts=SIDES, missing_contact=None, activ_cut=False, vss_drop=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    span = PITCH * max(max(position) for position in roles)

    def box(spec, x1, y1, x2, y2):
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    def square(spec, x, y, size):
        box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(x, y, level):
        for via in range(1, level):
            square(VIAS[via], x, y, 0.2)
        for metal in range(2, level):
            square(METALS[metal], x, y, 0.4)

    def frame(spec, inner, width, cut=False):
        outer = db.Region(db.DBox(-inner - width, -inner - width, span + inner + width, span + inner + width).to_itype(0.001))
        hole = db.Region(db.DBox(-inner, -inner, span + inner, span + inner).to_itype(0.001))
        if cut:
            hole += db.Region(db.DBox(span, span / 2 - 0.5, span + inner + width + 1, span / 2 + 0.5).to_itype(0.001))
        top.shapes(layout.layer(*spec)).insert(outer - hole)

    # windows
    for role in order:
        for (column, row), name in sorted(roles.items()):
            if name != role:
                continue
            dx, dy = (shifts or {}).get((column, row), (0.0, 0.0))
            x, y = column * PITCH + dx, row * PITCH + dy
            if windows:
                square((33, 0), x, y, 0.2)
            square(METALS[1], x, y, 0.6)
            stack(x, y, LEVEL[role])
    for x, y in extra_windows:
        square((33, 0), x, y, 0.2)
        square(METALS[1], x, y, 0.6)

    # plates
    for role in ("q1", "q2", "vss"):
        level = LEVEL[role]
        plate = db.Region(db.DBox(-1, -1, span + 1, span + 1).to_itype(0.001))
        for (column, row), name in roles.items():
            if LEVEL[name] > level:
                plate -= db.Region(db.DBox(column * PITCH - 0.5, row * PITCH - 0.5,
                                           column * PITCH + 0.5, row * PITCH + 0.5).to_itype(0.001))
        top.shapes(layout.layer(*METALS[level])).insert(plate)
    if vss_drop:
        box(METALS[4], -2.5, 3.5, -1, 4.5)
        stack(-2.2, 4, 4)
    for spec, text, x, y in labels:
        top.shapes(layout.layer(*spec)).insert(db.DText(text, db.DTrans(x, y)))

    # guard ring
    frame((1, 0), 1.9, 0.6, cut=activ_cut)
    frame((14, 0), 1.7, 1.0)
    frame(METALS[1], 1.9, 0.6)
    for index in range(int((span + 4.4) / 0.4) + 1):
        offset = -2.2 + index * 0.4
        places = {"bottom": (offset, -2.2), "top": (offset, span + 2.2),
                  "left": (-2.2, offset), "right": (span + 2.2, offset)}
        for side in contacts:
            if (side, index) != missing_contact:
                square((6, 0), *places[side], 0.16)
    layout.write(str(path))
    return path


def check(path, roles, k=1, ratio=RATIO, **options):
    return array_check.check(draw(path, roles, **options), k, ratio)


def test_synthetic_array_passes(tmp_path):
    assert check(tmp_path / "array.gds", standard()) == []


@pytest.mark.parametrize("shift, passes", [
    ((0.005, 0.0), True), ((0.0, -0.005), True), ((0.010, 0.0), False), ((0.0, -0.010), False),
])
def test_centroid_tolerance(tmp_path, shift, passes):
    violations = check(tmp_path / "array.gds", standard(), shifts={(2, 2): shift})
    assert any(violation.startswith("Q1 centroid is off") for violation in violations) is not passes
    assert (violations == []) is passes


@pytest.mark.parametrize("shift, passes", [((0.005, 0.0), True), ((0.010, 0.0), False), ((0.0, -0.010), False)])
def test_off_grid_tolerance(tmp_path, shift, passes):
    violations = check(tmp_path / "array.gds", standard(), shifts={(2, 0): shift})
    expected = "window at column 2 row 0 is off its grid position by (%.3f, %.3f) um" % shift
    assert violations == ([] if passes else [expected])


def test_q2_one_short(tmp_path):
    roles = standard()
    del roles[1, 1]
    violations = check(tmp_path / "array.gds", roles)
    assert "e2 holds 7 windows, expected 8 (Q2)" in violations
    assert "missing window at column 1 row 1" in violations


def test_q2_one_over(tmp_path):
    roles = standard()
    roles[0, 2] = "q2"
    violations = check(tmp_path / "array.gds", roles)
    assert "e2 holds 9 windows, expected 8 (Q2)" in violations
    assert "outer position column 0 row 2 is not a dummy" in violations


@pytest.mark.parametrize("missing", [None, (3, 2)])
def test_draw_order_does_not_matter(tmp_path, missing):
    roles = standard()
    roles.pop(missing, None)
    first = check(tmp_path / "first.gds", roles, order=("q1", "q2", "vss"))
    last = check(tmp_path / "last.gds", roles, order=("vss", "q2", "q1"))
    assert first == last
    assert (first == []) is (missing is None)


def test_inner_dummy_fails(tmp_path):
    roles = standard()
    roles[3, 3] = "vss"
    assert "1 inner positions are dummies, expected 0 (column 3 row 3)" in check(tmp_path / "array.gds", roles)


def test_window_on_no_emitter_net(tmp_path):
    roles = standard()
    roles[3, 3] = "float"
    assert "1 windows are on a net that is not ec, e2 or vss" in check(tmp_path / "array.gds", roles)


# ONE CASE A VIOLATION
def test_ptap_cut_on_activ_only(tmp_path):
    violations = check(tmp_path / "array.gds", standard(), activ_cut=True)
    assert violations == ["guard ring Activ and pSD is not closed around the windows"]


def test_ring_without_contacts(tmp_path):
    violations = check(tmp_path / "array.gds", standard(), contacts=())
    assert violations == ["guard ring has no Cont between its Metal1 and its Activ"]


@pytest.mark.parametrize("side", SIDES)
def test_ring_side_without_contacts(tmp_path, side):
    sides = tuple(other for other in SIDES if other != side)
    violations = check(tmp_path / "array.gds", standard(), contacts=sides)
    assert violations == ["guard ring has no Cont on its %s side" % side]


def test_ring_missing_one_contact_passes(tmp_path):
    # a side that keeps the rest of its row still ties the substrate along it
    assert check(tmp_path / "array.gds", standard(), missing_contact=("right", 10)) == []


def test_vss_shorted_to_c1(tmp_path):
    labels = LABELS + [((50, 25), "c1", -1.5, 4.0)]
    assert check(tmp_path / "array.gds", standard(), labels=labels) == ["vss is shorted to c1"]


def test_vss_unlabelled(tmp_path):
    labels = [label for label in LABELS if label[1] != "vss"]
    assert "no net is labelled vss" in check(tmp_path / "array.gds", standard(), labels=labels)


def test_vss_split(tmp_path):
    labels = LABELS + [((50, 25), "vss", -0.8, -0.8)]
    violations = check(tmp_path / "array.gds", standard(), labels=labels, vss_drop=False)
    assert "vss is on 2 separate nets" in violations


def test_two_windows_at_one_position(tmp_path):
    violations = check(tmp_path / "array.gds", standard(), extra_windows=[(4.5, 0.0)])
    assert "2 windows at column 2 row 0" in violations


@pytest.mark.parametrize("offset", [0.0, 0.1])
def test_overlapping_windows(tmp_path, offset):
    violations = check(tmp_path / "array.gds", standard(), extra_windows=[(4.0 + offset, 0.0)])
    assert "2 emitter windows overlap at column 2 row 0" in violations


def test_grid_not_in_units(tmp_path):
    roles = standard(size=6)
    violations = check(tmp_path / "array.gds", roles)
    assert "inner positions 4 x 4 do not divide into 3 x 3 units" in violations


def test_q2_centroid_off_centre(tmp_path):
    roles = standard()
    for position in [(3, 2), (1, 3), (2, 3), (3, 3)]:
        roles[position] = "vss"
    violations = check(tmp_path / "array.gds", roles, ratio=4)
    assert violations == ["Q2 centroid is off the array centre by (-0.500, -1.500) um"]


# RATIO 1
# An 8 x 8 grid of 2 x 2 units, k = 4, with Q2 at four corners of the inner area.
def one_to_one():
    roles = standard(size=8, unit=2)
    for position, role in roles.items():
        if role == "q2":
            roles[position] = "vss"
    for position in [(1, 1), (6, 6), (1, 6), (6, 1)]:
        roles[position] = "q2"
    return roles


def test_one_to_one_passes(tmp_path):
    assert check(tmp_path / "array.gds", one_to_one(), k=4, ratio=1) == []


def test_one_to_one_swapped_fails(tmp_path):
    # equal counts, so only the emitter nets tell Q1 from Q2
    roles = {position: {"q1": "q2", "q2": "q1"}.get(role, role) for position, role in one_to_one().items()}
    violations = check(tmp_path / "array.gds", roles, k=4, ratio=1)
    assert "Q1 does not occupy exactly the centre unit (1, 1), its windows are in unit (0, 0) and (0, 2) and (2, 0) and (2, 2)" in violations
    assert not any(violation.startswith(("ec holds", "e2 holds")) for violation in violations)


# BAD INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(array_check.ArrayCheckError, match="no GDS"):
        array_check.check(tmp_path / "none.gds", K, RATIO)
    run = run_check(tmp_path / "none.gds")
    assert run.returncode != 0
    assert run.stdout.startswith("array check: error, no GDS")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(array_check.ArrayCheckError, match="cannot read"):
        array_check.check(path, K, RATIO)


def test_no_windows_fails(tmp_path):
    path = draw(tmp_path / "empty.gds", standard(), windows=False)
    with pytest.raises(array_check.ArrayCheckError, match="no emitter windows"):
        array_check.check(path, K, RATIO)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.read(str(draw(tmp_path / "array.gds", standard())))
    layout.create_cell("stray")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(array_check.ArrayCheckError, match="2 top cells"):
        array_check.check(tmp_path / "two.gds", 1, RATIO)


def test_violation_exits_non_zero(tmp_path):
    roles = standard()
    roles[3, 3] = "vss"
    design = tmp_path / "design.toml"
    design.write_text("[array]\nk = 1\nratio = 8\n")
    run = run_check(draw(tmp_path / "array.gds", roles), design)
    lines = run.stdout.strip().splitlines()
    assert run.returncode == 1
    assert "1 inner positions are dummies, expected 0 (column 3 row 3)" in lines
    assert lines[-1].startswith("array check: FAIL")
