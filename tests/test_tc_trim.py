import math
from pathlib import Path

import pytest

from pavrefsizer import design, spice, trim_target

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPAN_C = 165


def trimmed(folder, parameters, **options):
    deck = trim_target.trimmed_deck(folder, parameters)
    return spice.run(deck, folder / "run", trim_target.TRIM_FIGURES, corner="tt", **options)


def planted(folder, parameters, **options):
    # The run fails, and the bench's own line says why
    with pytest.raises(spice.SpiceError) as raised:
        trimmed(folder, parameters, **options)
    log = (folder / "run" / spice.LOG).read_text()
    return str(raised.value), [line.strip() for line in log.splitlines() if line.startswith("error: tc_trim:")]


def parameters(folder, target, lsb, default_code, ops=trim_target.SEARCH_OPS):
    # Only the target and the LSB of a Trim reach the bench
    path = folder / "parameters.spice"
    trim = trim_target.Trim(target, math.nan, math.nan, lsb)
    path.write_text(trim_target.parameters(trim, default_code, "tests/test_tc_trim.py", "pytest", ops))
    return path


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "designs" / "bgr.toml")


@pytest.fixture(scope="module")
def committed_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tc_trim")
    return folder, trimmed(folder, trim_target.PARAMETERS)


@pytest.fixture(scope="module")
def committed(committed_run):
    return committed_run[1]


# THE DESIGN POINT'S TARGET
def test_code_is_the_hand_figure(committed, point):
    # The default code's vout error in LSBs of the design point, rounded
    trim = trim_target.load(point.path)
    hand = point.core.default_code + math.floor((committed["vout_default"] - trim.target_vout_v) / trim.lsb_v + 0.5)
    assert committed["trim_code"] == hand


def test_sweeps_reach_both_ends(committed_run, point):
    # A sweep to 125 C of nine points for each code of the search, then one to -40 C
    # of five points for the chosen and the default code
    folder, figures = committed_run
    log = (folder / "run" / spice.LOG).read_text()
    rows = [line.split(":")[1].strip() for line in log.splitlines() if line.startswith("No. of Data Rows")]
    cold = 1 if figures["trim_code"] == point.core.default_code else 2
    assert rows == ["9"] * int(figures["trim_ops"]) + ["5"] * cold


def test_chosen_code_lies_within_half_a_step(committed, point):
    assert abs(committed["trim_error_mv"]) <= committed["trim_lsb_mv"] / 2
    assert committed["vout_27"] == pytest.approx(trim_target.load(point.path).target_vout_v
                                                 + committed["trim_error_mv"] * 1e-3, abs=1e-9)
    assert committed["trim_ops"] == 2


def test_default_box_tc_matches_the_tc_bench(committed, tmp_path):
    # bgr holds the default code. The tc bench sweeps it from 27 C in the same steps to
    # 125 C and in half the steps to -40 C, so its points there include the bench's.
    tc = spice.run(ROOT / "benches" / "tc.spice", tmp_path, ["tc_ppm", "vout_27"], corner="tt")
    assert committed["vout_default"] == pytest.approx(tc["vout_27"], abs=0.2e-3)
    assert committed["tc_default_ppm"] == pytest.approx(tc["tc_ppm"], abs=0.5)


# NEARER CODE
# Targets 0.3 and 0.7 of the design point's LSB either side of the default code's vout
@pytest.mark.parametrize("lsbs, step", [(0.3, 0), (-0.3, 0), (0.7, -1), (-0.7, 1)])
def test_nearer_code(committed, point, tmp_path, lsbs, step):
    lsb = trim_target.load(point.path).lsb_v
    target = committed["vout_default"] + lsbs * lsb
    figures = trimmed(tmp_path, parameters(tmp_path, target, lsb, point.core.default_code))
    assert figures["trim_code"] == point.core.default_code + step
    assert abs(figures["trim_error_mv"]) <= figures["trim_lsb_mv"] / 2
    if step == 0:
        assert figures["tc_ppm"] == figures["tc_default_ppm"]
    else:
        # The default code's curve is the committed run's on either side of the chosen code
        assert figures["tc_default_ppm"] == pytest.approx(committed["tc_default_ppm"], abs=1e-3)
        assert abs(figures["tc_ppm"] - figures["tc_default_ppm"]) > 0.1


# PLANTED CASES
@pytest.mark.parametrize("name, line", [
    ("target_high", "error: tc_trim: the target 1.9 V lies past the trim range, code 0 gives"),
    ("target_low", "error: tc_trim: the target 1.7 V lies past the trim range, code 31 gives"),
    ("lsb_zero", "error: tc_trim: the LSB of the design point is 0 V, not positive"),
    ("code_32", "error: tc_trim: the default code 32 is not a whole code from 0 to 31"),
    ("one_op", "error: tc_trim: the search needs 2 operating points or more, the design point gives 1"),
    ("not_confirmed", "error: tc_trim: no code confirmed after 2 operating points, the next would be code"),
    ("no_convergence", "error: tc_trim: the operating point at the default code 19 failed"),
    ("hot_fails", "error: tc_trim: the sweep from 27 C to 125 C at code"),
    ("cold_fails", "error: tc_trim: the sweep from 27 C to -40 C at code"),
])
def test_planted_case_fails(tmp_path, name, line):
    message, lines = planted(tmp_path, CASES / f"tc_trim_{name}.spice")
    assert len(lines) == 1 and lines[0].startswith(line)
    assert "tc_ppm" not in (tmp_path / "run" / spice.LOG).read_text().split("error: tc_trim:")[-1]


# GUARDS
@pytest.mark.parametrize("name, line", [
    ("hot_fails", "Error: guard tc_trim_hot holds 6 points, not 9"),
    ("cold_fails", "Error: guard tc_trim_cold holds 3 points, not 5"),
])
def test_guard_counts_the_points(tmp_path, name, line):
    planted(tmp_path, CASES / f"tc_trim_{name}.spice")
    log = (tmp_path / "run" / spice.LOG).read_text()
    assert [text.strip() for text in log.splitlines() if text.startswith("Error: guard")] == [line]


def test_guard_bounds_the_bend_of_the_cold_sweeps(tmp_path):
    # The figures of the trim are printed before the sweeps to -40 C, and none after them
    with pytest.raises(spice.SpiceError, match="Error: guard tc_trim_cold bends by 0.0033"):
        trimmed(tmp_path, CASES / "tc_trim_cold_kink.spice")
    log = (tmp_path / "run" / spice.LOG).read_text()
    printed = {line.split("=")[0].strip() for line in log.splitlines() if "=" in line}
    assert sorted(printed & set(trim_target.TRIM_FIGURES)) == ["trim_code", "trim_error_mv", "trim_lsb_mv", "trim_ops"]
    assert not [line for line in log.splitlines() if line.startswith("error: tc_trim:")]


def test_guard_bounds_the_bend_of_the_hot_sweeps(tmp_path):
    with pytest.raises(spice.SpiceError, match="Error: guard tc_trim_hot bends by"):
        trimmed(tmp_path, CASES / "tc_trim_hot_kink.spice")
    log = (tmp_path / "run" / spice.LOG).read_text()
    printed = {line.split("=")[0].strip() for line in log.splitlines() if "=" in line}
    assert not printed & {"tc_ppm", "tc_default_ppm"}


def test_slight_kink_passes_the_guard(tmp_path):
    # The run fails on any error line, so that it prints every figure is the check
    trimmed(tmp_path, CASES / "tc_trim_cold_slight_kink.spice")


def test_vout_that_does_not_follow_the_code(tmp_path):
    # With no supply vout stays at zero whatever the code
    message, lines = planted(tmp_path, trim_target.PARAMETERS, params={"vdd": 0})
    code = design.load(ROOT / "designs" / "bgr.toml").core.default_code
    assert len(lines) == 1 and lines[0].startswith(f"error: tc_trim: vout does not fall from code {code} to code 0,")


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        trimmed(tmp_path, tmp_path / "absent.spice")
