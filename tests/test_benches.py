from pathlib import Path

import pytest

from pavrefsizer import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPAN_C = 165


def run(name, figures, folder, **options):
    return spice.run(BENCHES / f"{name}.spice", folder, figures, corner="tt", **options)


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
    return run("line", ["line_mv", "vout_low", "vout_high"], tmp_path_factory.mktemp("line"))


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
    # Two runs of one circuit, a DC sweep read between 25 and 30 C and an op at 27 C
    assert tc["vout_27"] == pytest.approx(op["vout"], abs=0.2e-3)


# LINE
def test_line_ends_match_two_operating_points(line, tmp_path):
    low = run("op", ["vout"], tmp_path / "low", params={"vdd": 2.7})["vout"]
    high = run("op", ["vout"], tmp_path / "high", params={"vdd": 3.6})["vout"]
    assert line["vout_low"] == pytest.approx(low, abs=20e-6)
    assert line["vout_high"] == pytest.approx(high, abs=20e-6)
    # Never less than the span of the two points, to the 1 uV that two solves agree to
    assert line["line_mv"] >= 1e3 * abs(high - low) - 1e-3
    assert line["line_mv"] == pytest.approx(1e3 * abs(high - low), rel=0.1)
