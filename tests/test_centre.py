import pytest

from pavrefsizer import centre

WARM = ("hbt_wcs_res_bcs", "ff", 3.6)
COLD = ("hbt_bcs_res_wcs", "tt", 2.7)
WANTED = [WARM, COLD]


def table(rows):
    return {code: {WARM: warm, COLD: cold} for code, (warm, cold) in rows.items()}


# CONDITIONS
def test_conditions_cover_both_crossings_every_mos_corner_and_both_supplies():
    conditions = centre.conditions()
    assert len(conditions) == len(set(conditions)) == 2 * 4 * 2
    assert conditions[0] == ("hbt_wcs_res_bcs", "sf", 2.7)
    assert ("hbt_bcs_res_wcs", "fs", 3.6) in conditions
    assert {process for _, process, _ in conditions} == {"sf", "fs", "tt", "ss", "ff"}


# CHOICE
def test_least_worst_condition_wins():
    assert centre.choose(table({17: (40.1, 26.8), 18: (34.9, 31.6), 19: (29.9, 36.2)}), WANTED) == 18


@pytest.mark.parametrize("rows, chosen", [
    ({18: (30.0, 35.0), 19: (35.0, 30.5)}, 18),
    ({18: (35.5, 30.0), 19: (30.0, 35.0)}, 19),
])
def test_either_condition_can_be_the_worst(rows, chosen):
    assert centre.choose(table(rows), WANTED) == chosen


def test_tie_goes_to_the_lower_code():
    assert centre.choose(table({20: (33.0, 30.0), 19: (30.0, 33.0)}), WANTED) == 19


def test_no_codes_fails():
    with pytest.raises(centre.CentreError, match="no codes were run"):
        centre.choose({}, WANTED)


def test_missing_condition_fails():
    with pytest.raises(centre.CentreError, match="code 18: no tc at hbt_bcs_res_wcs tt 2.7 V"):
        centre.choose({18: {WARM: 30.0}}, WANTED)


# WINDOW
def test_window_stays_inside_the_codes():
    assert centre.codes_around(2) == [0, 1, 2, 3, 4, 5, 6]
    assert centre.codes_around(29) == [25, 26, 27, 28, 29, 30, 31]
    assert len(centre.codes_around(16)) == 2 * centre.WINDOW + 1


# SOLVER OPTIONS
def test_options_are_signoff_solver_line():
    assert "gminfactor=3" in centre.options()


@pytest.mark.parametrize("text", ["[spice]\n", "[spice]\noptions = \" \"\n", "[spice\n"])
def test_missing_or_empty_options_fail(tmp_path, text):
    path = tmp_path / "bgr.toml"
    path.write_text(text)
    with pytest.raises(centre.CentreError, match="options"):
        centre.options(path)


def test_missing_extracted_core_fails(tmp_path):
    with pytest.raises(centre.CentreError, match="no extracted bgr_core"):
        centre.run(None, tmp_path, 1, [19], WANTED, extracted=tmp_path / "bgr_core.spice")


# DESIGN POINT
def test_write_replaces_the_one_code(tmp_path):
    path = tmp_path / "bgr.toml"
    path.write_text("[core]\nmirror_w_um = 64\ndefault_code = 17\n")
    centre.write(path, 18)
    assert path.read_text() == "[core]\nmirror_w_um = 64\ndefault_code = 18\n"


def test_write_moves_the_trimmed_bench_code_with_it(tmp_path):
    path = tmp_path / "bgr.toml"
    path.write_text("[core]\ndefault_code = 17\n")
    parameters = tmp_path / "bgr_trim.spice"
    parameters.write_text(".param trim_lsb_v = 0.003\n.param trim_default_code = 17\n")
    centre.write(path, 20)
    assert parameters.read_text() == ".param trim_lsb_v = 0.003\n.param trim_default_code = 20\n"
    assert path.read_text() == "[core]\ndefault_code = 20\n"


@pytest.mark.parametrize("text", ["[core]\n", "default_code = 1\ndefault_code = 2\n"])
def test_write_needs_exactly_one_code_line(tmp_path, text):
    path = tmp_path / "bgr.toml"
    path.write_text(text)
    with pytest.raises(centre.CentreError, match="lines of default_code, expected one"):
        centre.write(path, 18)


def test_write_needs_one_code_in_the_trimmed_bench_and_changes_nothing_without(tmp_path):
    path = tmp_path / "bgr.toml"
    path.write_text("[core]\ndefault_code = 17\n")
    (tmp_path / "bgr_trim.spice").write_text(".param trim_lsb_v = 0.003\n")
    with pytest.raises(centre.CentreError, match="0 lines of trim_default_code, expected one"):
        centre.write(path, 20)
    assert path.read_text() == "[core]\ndefault_code = 17\n"
