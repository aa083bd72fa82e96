import pytest

from pavrefsizer import centre

WARM, COLD = centre.CROSSING


def table(rows):
    return {code: {WARM: warm, COLD: cold} for code, (warm, cold) in rows.items()}


# CHOICE
def test_least_worst_corner_wins():
    assert centre.choose(table({17: (40.1, 26.8), 18: (34.9, 31.6), 19: (29.9, 36.2)})) == 18


@pytest.mark.parametrize("rows, chosen", [
    ({18: (30.0, 35.0), 19: (35.0, 30.5)}, 18),
    ({18: (35.5, 30.0), 19: (30.0, 35.0)}, 19),
])
def test_either_corner_can_be_the_worst(rows, chosen):
    assert centre.choose(table(rows)) == chosen


def test_tie_goes_to_the_lower_code():
    assert centre.choose(table({20: (33.0, 30.0), 19: (30.0, 33.0)})) == 19


def test_no_codes_fails():
    with pytest.raises(centre.CentreError, match="no codes were run"):
        centre.choose({})


def test_missing_corner_fails():
    with pytest.raises(centre.CentreError, match=f"code 18: no tc at {COLD}"):
        centre.choose({18: {WARM: 30.0}})


# WINDOW
def test_window_stays_inside_the_codes():
    assert centre.codes_around(2) == [0, 1, 2, 3, 4, 5, 6]
    assert centre.codes_around(29) == [25, 26, 27, 28, 29, 30, 31]
    assert len(centre.codes_around(16)) == 2 * centre.WINDOW + 1


# DESIGN POINT
def test_write_replaces_the_one_code(tmp_path):
    path = tmp_path / "bgr.toml"
    path.write_text("[core]\nmirror_w_um = 64\ndefault_code = 17\n")
    centre.write(path, 18)
    assert path.read_text() == "[core]\nmirror_w_um = 64\ndefault_code = 18\n"


@pytest.mark.parametrize("text", ["[core]\n", "default_code = 1\ndefault_code = 2\n"])
def test_write_needs_exactly_one_code_line(tmp_path, text):
    path = tmp_path / "bgr.toml"
    path.write_text(text)
    with pytest.raises(centre.CentreError, match="default_code lines, expected one"):
        centre.write(path, 18)
