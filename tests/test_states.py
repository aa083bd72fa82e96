import re
import tomllib
from pathlib import Path

import pytest

from pavrefsizer import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
STATES = BENCHES / "states.spice"
GUARD = "guard.inc"
FIGURES = ["stable_states", "unstable_states"]
# tt's supply, and the grid of the ramp, 1/256 of it
VDD_TT = 3.3
GRID_STEP = VDD_TT / 256

with (ROOT / "signoff" / "bgr.toml").open("rb") as stream:
    ROW = next(row for row in tomllib.load(stream)["spec"] if row["name"] == "stable_states")


def meets_row(count):
    return ROW["min"] <= count <= ROW["max"]


def copy(folder, core="cells/bgr_core.spice", old=None, new=None):
    # The bench beside the guard, on bgr_core or a case in its place, with one planted change
    folder.mkdir(parents=True, exist_ok=True)
    text = STATES.read_text()
    text = text.replace("../cells/bgr_cell.spice", (ROOT / "cells" / "bgr_cell.spice").as_posix())
    text = text.replace("../cells/bgr_core.spice", (ROOT / core).as_posix())
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (folder / "states.spice").write_text(text)
    (folder / GUARD).write_text((BENCHES / GUARD).read_text())
    return folder / "states.spice"


def run(deck, folder, figures=FIGURES):
    return spice.run(deck, folder / "run", figures, corner="tt")


def log(folder):
    return (folder / "run" / spice.LOG).read_text()


def crossings(folder):
    return {name: float(value) for name, value in re.findall(r"(?m)^(crossing_\d+|landed_\d+) = (\S+)$", log(folder))}


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core")
    values = run(copy(folder), folder)
    return values, crossings(folder)


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    figures = ["sweep_points", "sweep_stable", "sweep_unstable", "sweep_crossing"]
    return spice.run(CASES / "states_sweep.spice", folder, figures, corner="tt")


# BGR_CORE
def test_one_state_that_its_operating_point_confirms(core):
    values, points = core
    assert values == {"stable_states": 1, "unstable_states": 0}
    assert meets_row(values["stable_states"])
    assert set(points) == {"crossing_1", "landed_1"}
    assert abs(points["landed_1"] - points["crossing_1"]) <= GRID_STEP


def test_ramp_reads_what_a_dc_sweep_reads(core, sweep):
    # On the schematic at tt the DC sweep solves, so the ramp must find its crossing
    values, points = core
    assert sweep["sweep_points"] == 741
    assert sweep["sweep_stable"] == values["stable_states"]
    assert sweep["sweep_unstable"] == values["unstable_states"]
    assert abs(points["crossing_1"] - sweep["sweep_crossing"]) <= GRID_STEP
    # The operating point and the sweep's crossing are two solves of one state
    assert points["landed_1"] == pytest.approx(sweep["sweep_crossing"], abs=5e-3)


def test_guard_leaves_the_figures_unchanged(core, tmp_path):
    deck = copy(tmp_path)
    (tmp_path / GUARD).write_text("")
    assert run(deck, tmp_path) == core[0]
    assert crossings(tmp_path) == core[1]


# CASES
def test_latch_reads_two_states_and_fails_the_row(tmp_path):
    values = run(copy(tmp_path, "tests/cases/states_latch.spice"), tmp_path)
    assert values == {"stable_states": 2, "unstable_states": 1}
    assert not meets_row(values["stable_states"])
    points = crossings(tmp_path)
    # One state at each rail
    assert points["landed_1"] == pytest.approx(0, abs=1e-3)
    assert points["landed_2"] == pytest.approx(VDD_TT, abs=1e-3)


def test_return_above_the_range_reads_none_and_fails_the_row(tmp_path):
    values = run(copy(tmp_path, "tests/cases/states_above.spice"), tmp_path)
    assert values == {"stable_states": 0, "unstable_states": 0}
    assert not meets_row(values["stable_states"])
    assert crossings(tmp_path) == {}


# CONFIRMATION
MISS = "  let miss = landed[state] - crossings[state]\n"


@pytest.mark.parametrize("share, fires", [(1.01, True), (-1.01, True), (0.99, False), (-0.99, False)])
def test_landing_just_past_one_grid_step_fails(share, fires, tmp_path):
    # A deliberate test bug: the landing is moved by a share of the grid step
    moved = f"  let miss = landed[state] - crossings[state] + {share} * tolerance\n"
    deck = copy(tmp_path, "tests/cases/states_latch.spice", MISS, moved)
    if fires:
        with pytest.raises(spice.SpiceError, match="Error: the state at ngp = "):
            run(deck, tmp_path)
        assert "stable_states =" not in log(tmp_path)
    else:
        assert run(deck, tmp_path)["stable_states"] == 2


def test_operating_point_at_another_state_fails(tmp_path):
    # A deliberate test bug: the nodesets stand at the other rail, where the latch holds too
    nodeset = ".nodeset v(ngp)={crossing} v(ng)={crossing}\n"
    other = ".nodeset v(ngp)={vdd - crossing} v(ng)={vdd - crossing}\n"
    deck = copy(tmp_path, "tests/cases/states_latch.spice", nodeset, other)
    with pytest.raises(spice.SpiceError, match="Error: the state at ngp = "):
        run(deck, tmp_path)
    assert "lands 3.3 away" in log(tmp_path)
    assert "stable_states =" not in log(tmp_path)


# GUARDS
def test_ramp_that_stops_fails_before_any_operating_point(tmp_path):
    # A deliberate test bug: a load on ngp with no solution once the ramp passes half its time
    plant = "Bplant ngp 0 I = (time > 1.5e-3) * (v(ngp) > v(drive) ? 1 : -1)\n"
    deck = copy(tmp_path, "tests/cases/states_latch.spice", "Vdd vdd 0 {vdd}\n", "Vdd vdd 0 {vdd}\n" + plant)
    with pytest.raises(spice.SpiceError):
        run(deck, tmp_path)
    text = log(tmp_path)
    assert re.search(r"Error: guard states_ramp ends at \S+, \S+ ppm short of 0.003", text)
    assert "Error: the state" not in text
    assert "stable_states =" not in text


def test_grid_short_of_its_points_fails(tmp_path):
    # A deliberate test bug: the grid steps by 1/287 of the ramp and so holds 288 points
    step = "let ramp_step = ramp_end / (states_points - 1)\n"
    deck = copy(tmp_path, "tests/cases/states_latch.spice", step, "let ramp_step = ramp_end / (states_points - 2)\n")
    with pytest.raises(spice.SpiceError, match="Error: guard states holds 288 points, not 289"):
        run(deck, tmp_path)
    assert "stable_states =" not in log(tmp_path)
