from pathlib import Path

import pytest

from pavrefsizer import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
GUARD = "guard.inc"
SPAN_C = 165


def run(name, figures, folder, **options):
    return spice.run(BENCHES / f"{name}.spice", folder, figures, corner="tt", **options)


def copy(folder, name, old=None, new=None, guard=True):
    # A bench beside the guard, or beside an empty one, with one planted change
    folder.mkdir(parents=True, exist_ok=True)
    text = (BENCHES / f"{name}.spice").read_text().replace("../cells/", f"{(ROOT / 'cells').as_posix()}/")
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (folder / f"{name}.spice").write_text(text)
    (folder / GUARD).write_text((BENCHES / GUARD).read_text() if guard else "")
    return folder / f"{name}.spice"


@pytest.fixture(scope="module")
def op(tmp_path_factory):
    figures = ["vout", "idd_ua", "vce_max", "vce_q1", "vce_q2", "vcb_q1", "vcb_q2", "e"]
    return run("op", figures, tmp_path_factory.mktemp("op"))


@pytest.fixture(scope="module")
def tc(tmp_path_factory):
    figures = ["tc_ppm", "vout_cold", "vout_27", "vout_hot", "vout_max", "vout_min"]
    return run("tc", figures, tmp_path_factory.mktemp("tc"))


@pytest.fixture(scope="module")
def line(tmp_path_factory):
    return run("line", ["line_mv", "vout_low", "vout_high", "settle_uv"], tmp_path_factory.mktemp("line"))


# OP
def test_vce_max_is_the_larger_of_q1_and_q2(op):
    assert op["vce_max"] == max(op["vce_q1"], op["vce_q2"])
    # Q2's emitter sits a delta VBE above Q1's, so its VCE is the smaller
    assert op["vce_q2"] < op["vce_q1"]


def test_output_is_above_the_cell(op):
    assert 1.6 < op["vout"] / op["e"] < 1.8
    assert 0 < op["idd_ua"] < 80


# TC
def test_box_tc_from_the_printed_points(tc):
    for point in ("vout_cold", "vout_27", "vout_hot"):
        assert tc["vout_min"] <= tc[point] <= tc["vout_max"]
    hand = 1e6 * (tc["vout_max"] - tc["vout_min"]) / (tc["vout_27"] * SPAN_C)
    assert tc["tc_ppm"] == pytest.approx(hand, rel=1e-4)


def test_tc_27_point_matches_the_op_bench(tc, op):
    # Two runs of one circuit, the first point of a DC sweep and an op, both at 27 C
    assert tc["vout_27"] == pytest.approx(op["vout"], abs=0.2e-3)


def test_sweep_that_stops_fails(tmp_path):
    # A load with no DC solution above 100 C stops the sweep to 125 C after 88.25 C
    plant = "Bplant vout 0 I = (temper > 100) * (v(vout) > 1.5 ? 1 : -1)\n"
    deck = copy(tmp_path, "tc", "Vdd vdd 0 {vdd}\n", "Vdd vdd 0 {vdd}\n" + plant)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", ["tc_ppm"], corner="tt")
    log = (tmp_path / "run" / spice.LOG).read_text()
    assert "Error: guard tc_hot holds 6 points, not 9" in log
    assert "tc_ppm =" not in log


# LINE
def test_line_ends_match_two_operating_points(line, tmp_path):
    low = run("op", ["vout"], tmp_path / "low", params={"vdd": 2.7})["vout"]
    high = run("op", ["vout"], tmp_path / "high", params={"vdd": 3.6})["vout"]
    assert line["vout_low"] == pytest.approx(low, abs=20e-6)
    assert line["vout_high"] == pytest.approx(high, abs=20e-6)
    # Never less than the span of the two points, to the 1 uV that two solves agree to
    assert line["line_mv"] >= 1e3 * abs(high - low) - 1e-3
    assert line["line_mv"] == pytest.approx(1e3 * abs(high - low), rel=0.1)


def test_line_steps_match_a_dc_sweep(line, tmp_path):
    # On the schematic the DC sweep solves, and the held steps must read what it reads
    sweep = spice.run(ROOT / "tests" / "cases" / "line_sweep.spice", tmp_path / "sweep",
                      ["sweep_points", "sweep_mv", "sweep_low", "sweep_high"], corner="tt")
    assert sweep["sweep_points"] == 19
    assert line["line_mv"] == pytest.approx(sweep["sweep_mv"], abs=5e-3)
    assert line["vout_low"] == pytest.approx(sweep["sweep_low"], abs=5e-6)
    assert line["vout_high"] == pytest.approx(sweep["sweep_high"], abs=5e-6)
    assert 0 <= line["settle_uv"] < 10


# STRAIGHT TO GMIN STEPPING
# signoff's runs skip ngspice's first Newton solve (noopiter in signoff/bgr.toml).
# The solution must be the one that the default path finds.
@pytest.mark.parametrize("name, figure, tolerance", [("op", "vout", 0.1e-3), ("tc", "tc_ppm", 0.2)])
def test_gmin_stepping_alone_finds_the_same_solution(name, figure, tolerance, op, tc, tmp_path):
    deck = copy(tmp_path, name, ".option klu\n", ".option klu noopiter\n")
    values = spice.run(deck, tmp_path / "run", [figure], corner="tt")
    default = {"op": op, "tc": tc}[name][figure]
    assert values[figure] == pytest.approx(default, abs=tolerance)


# GUARD
# The guard only reads the benches' vectors, so with an empty include in its
# place every figure prints the same
@pytest.mark.parametrize("name", ["op", "tc", "line"])
def test_guard_leaves_the_figures_unchanged(name, request, tmp_path):
    guarded = request.getfixturevalue(name)
    deck = copy(tmp_path, name, guard=False)
    assert spice.run(deck, tmp_path / "run", list(guarded), corner="tt") == guarded
