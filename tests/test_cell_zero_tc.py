import re
import tomllib
from pathlib import Path

import pytest

from pavrefsizer import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bgr_cell_ideal_loop.spice"
DESIGN = ROOT / "designs" / "bgr.toml"
LIMITS = ROOT / "signoff" / "bgr.limits.toml"
FIGURES = ["vout", "vout_max", "vout_min", "tc_ppm", "e_27", "e_cold", "e_hot", "base_27_ua"]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return spice.run(BENCH, tmp_path_factory.mktemp("cell_zero_tc"), FIGURES)


def design():
    with DESIGN.open("rb") as file:
        return tomllib.load(file)


def limit(name):
    with LIMITS.open("rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == name]
    assert len(rows) == 1, f"{LIMITS.name} has {len(rows)} rows named {name}"
    return rows[0]


def bench_value(pattern):
    match = re.search(pattern, BENCH.read_text(), re.MULTILINE)
    assert match, f"{BENCH.name} has no line matching {pattern}"
    return float(match.group(1)) * 1e3


# BENCH AGAINST THE DESIGN POINT
def test_bench_divider_is_the_design_point():
    resistors = design()["resistor"]
    assert bench_value(r"^let r4 = ([\d.]+)k$") == pytest.approx(resistors["r4"]["ohm"])
    assert bench_value(r"^R5 fb 0 ([\d.]+)k$") == pytest.approx(resistors["r5"]["ohm"])
    assert bench_value(r"i\(Vbase\) - v\(fb\) / ([\d.]+)k\)$") == pytest.approx(resistors["r5"]["ohm"])


def test_bench_trim_is_the_default_code():
    core = design()["core"]
    units = re.findall(r"^XRT_\d+ \S+ \S+ 0 rppd w=1e-06 l=([\d.e-]+) ", BENCH.read_text(), re.MULTILINE)
    assert len(units) == 31 - core["default_code"]
    assert all(float(length) * 1e6 == pytest.approx(core["trim_l_um"]) for length in units)
    assert f"Code {core['default_code']} leaves {len(units)} trim units" in BENCH.read_text()


# HAND FIGURES
def test_vout_is_e_through_the_divider(figures):
    resistors = design()["resistor"]
    r4, r5 = resistors["r4"]["ohm"], resistors["r5"]["ohm"]
    hand = figures["e_27"] * (1 + r4 / r5) + r4 * figures["base_27_ua"] * 1e-6
    assert figures["vout"] == pytest.approx(hand, abs=0.1e-3)


def test_box_tc_from_its_extremes(figures):
    assert figures["vout_min"] <= figures["vout"] <= figures["vout_max"]
    hand = 1e6 * (figures["vout_max"] - figures["vout_min"]) / (figures["vout"] * 165)
    assert figures["tc_ppm"] == pytest.approx(hand, rel=1e-4)


def test_base_current_is_small_and_positive(figures):
    # A reversed base current means the collectors sit in the model's avalanche region
    assert 0 < figures["base_27_ua"] < 0.1


# SPECIFICATION ROWS
def test_vout_row(figures):
    row = limit("vout")
    assert row["min"] <= figures["vout"] <= row["max"]


def test_tc_row(figures):
    assert figures["tc_ppm"] <= limit("tc")["max"]
