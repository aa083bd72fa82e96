from pathlib import Path

import pytest

from pavrefsizer import design

DESIGN = Path(__file__).resolve().parent / "cases" / "design_first_cut.toml"


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design_first_cut.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_loads_design_point():
    point = design.load(DESIGN)
    assert point.bias.current_a == 5e-6
    assert point.array.device == "npn13G2"
    assert point.resistors.r3.segments == 17
    assert point.resistors.dummies_each_end == 2


def test_array_counts():
    array = design.load(DESIGN).array
    assert (array.q1, array.q2) == (36, 288)
    assert (array.columns, array.rows) == (20, 20)
    assert array.dummies == 20 * 20 - 36 - 288


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(design.DesignError, match="absent.toml"):
        design.load(path)


def test_garbled_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[bias\ncurrent_a = \n")
    with pytest.raises(design.DesignError, match="garbled.toml.*not valid TOML"):
        design.load(path)


def test_missing_key(tmp_path):
    path = edited(tmp_path, "dvbe_v = 55.3e-3", "")
    with pytest.raises(design.DesignError, match=r"design_first_cut.toml: bias.dvbe_v is missing"):
        design.load(path)


def test_missing_table(tmp_path):
    path = edited(tmp_path, "[resistor.r5]\nohm = 213.2e3", "")
    with pytest.raises(design.DesignError, match=r"resistor.r5.ohm is missing"):
        design.load(path)


@pytest.mark.parametrize(
    "old, new, key",
    [
        ("current_a = 5e-6", "current_a = -5e-6", "bias.current_a"),
        ("ohm = 40.09e3", "ohm = 0", "resistor.r1.ohm"),
        ("segments = 29", "segments = 0", "resistor.r1.segments"),
        ("segments = 8", "segments = 2.5", "resistor.r2.segments"),
        ("ratio = 8", "ratio = 0", "array.ratio"),
        ("ratio = 8", "ratio = 8.0", "array.ratio"),
        ("ratio = 8", "ratio = 9", "array.ratio"),
        ("k = 36", "k = 35", "array.k"),
        ("temp_c = 27", "temp_c = -300", "bias.temp_c"),
        ('device = "npn13G2"', "device = 13", "array.device"),
    ],
)
def test_refuses_bad_value(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    with pytest.raises(design.DesignError, match=rf"design_first_cut.toml: {key} "):
        design.load(path)


@pytest.mark.parametrize("ratio", [1, 4, 8])
def test_any_ratio_of_the_units(tmp_path, ratio):
    array = design.load(edited(tmp_path, "ratio = 8", f"ratio = {ratio}")).array
    assert (array.q1, array.q2, array.dummies) == (36, 36 * ratio, 400 - 36 - 36 * ratio)


def test_cold_temperature_is_allowed(tmp_path):
    path = edited(tmp_path, "temp_c = 27", "temp_c = -40")
    assert design.load(path).bias.temp_k == pytest.approx(233.15)
