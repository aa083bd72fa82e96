import re
import tomllib
from pathlib import Path

import pytest

from pavrefsizer import design, reference, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cell.sp"
GUARD = ROOT / "benches" / "guard.inc"
DESIGN = ROOT / "designs" / "bgr.toml"
FIGURES = [
    "cell_e",
    "cell_tc_ppm",
    "cell_dvbe_mv",
    "cell_i_ua",
    "e_cold",
    "e_27",
    "e_hot",
    "e_max",
    "e_min",
    "fb_27",
    "b2_27",
    "e2_27",
    "ec_27",
]
SPAN_C = 165


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return spice.run(BENCH, tmp_path_factory.mktemp("cell_bench"), FIGURES, corner="tt")


def r1_with_trim():
    point = design.load(DESIGN)
    return point.resistors.r1.ohm + reference.trim_ohm(point.core, point.core.default_code)


def test_bench_trim_is_the_default_code():
    point = design.load(DESIGN)
    units = re.findall(r"^XRT_\d+ .* rppd w=1e-06 l=5e-07 ", BENCH.read_text(), re.MULTILINE)
    assert len(units) * point.core.trim_unit_ohm == pytest.approx(reference.trim_ohm(point.core, point.core.default_code))


def resistor(name):
    with DESIGN.open("rb") as file:
        return tomllib.load(file)["resistor"][name]["ohm"]


# HAND FIGURES
def test_current_is_delta_vbe_over_r2(figures):
    hand_ua = 1e3 * figures["cell_dvbe_mv"] / resistor("r2")
    assert figures["cell_i_ua"] == pytest.approx(hand_ua, rel=0.05)


def test_delta_vbe_from_the_nodes(figures):
    vbe_q1 = figures["fb_27"] - figures["ec_27"]
    vbe_q2 = figures["b2_27"] - figures["e2_27"]
    assert figures["cell_dvbe_mv"] == pytest.approx(1e3 * (vbe_q1 - vbe_q2), abs=0.01)


def test_e_is_vbe_and_the_drop_across_r1(figures):
    # Q2's base current drops 0.2 mV across R3, which is part of delta VBE but not
    # of the drop across R2. R1/R2 would multiply it into 1.6 mV of E.
    vbe_q1 = figures["fb_27"] - figures["ec_27"]
    across_r2 = 1e-3 * figures["cell_dvbe_mv"] - (figures["fb_27"] - figures["b2_27"])
    hand = vbe_q1 + 2 * r1_with_trim() / resistor("r2") * across_r2
    assert figures["cell_e"] == pytest.approx(hand, abs=2e-3)


# BOX TC
def test_box_tc_from_the_printed_points(figures):
    assert figures["cell_e"] == figures["e_27"]
    for point in ("e_cold", "e_27", "e_hot"):
        assert figures["e_min"] <= figures[point] <= figures["e_max"]
    hand = 1e6 * (figures["e_max"] - figures["e_min"]) / (figures["e_27"] * SPAN_C)
    # Seven printed digits leave about 0.01 ppm/C
    assert figures["cell_tc_ppm"] == pytest.approx(hand, abs=0.02)


# GUARD
def test_guard_leaves_the_figures_unchanged(figures, tmp_path):
    # With an empty include in the guard's place every figure prints the same
    deck = tmp_path / BENCH.name
    deck.write_text(BENCH.read_text().replace("../cells/", f"{(ROOT / 'cells').as_posix()}/"))
    (tmp_path / GUARD.name).write_text("")
    assert spice.run(deck, tmp_path / "run", FIGURES, corner="tt") == figures
