import math
import shutil
from pathlib import Path

import pytest
from scipy.constants import elementary_charge, k as boltzmann

from pavrefsizer import design, kit, report, vbe_fit

CASES = Path(__file__).resolve().parent / "cases"
FIT = CASES / "report_fit.toml"
DESIGN = CASES / "report_design.toml"
CORNERS = list(kit.corners())
ROOM_K = 300.15

# Values of report_values.csv, unequal at every corner
BASES = {"cell_e": (1.041, 0.001), "cell_tc_ppm": (12.5, 1.0), "cell_dvbe_mv": (55.01, 0.01), "cell_i_ua": (4.41, 0.1)}
EXPECTED = {
    (figure, corner): base + index * step
    for figure, (base, step) in BASES.items()
    for index, corner in enumerate(CORNERS)
}


def run_folder(tmp_path, json_case="run", csv_case="values"):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / f"report_{json_case}.json", tmp_path / "report.json")
    shutil.copy(CASES / f"report_{csv_case}.csv", tmp_path / "spec" / "values.csv")
    return tmp_path / "report.json"


def line_of(text, figure, corner):
    lines = [line.split() for line in text.splitlines() if line.split()[:2] == [figure, corner]]
    assert len(lines) == 1, f"{len(lines)} lines for {figure} at {corner}"
    return lines[0]


# VALUES BY CORNER
@pytest.mark.parametrize("csv_case", ["values", "values_reversed"])
def test_values_are_taken_by_corner(tmp_path, csv_case):
    values = report.simulated(run_folder(tmp_path, csv_case=csv_case), CORNERS)
    assert values == pytest.approx(EXPECTED, abs=1e-9)


def test_schematic_values_do_not_count(tmp_path):
    values = report.simulated(run_folder(tmp_path), CORNERS)
    assert values[("cell_e", "ff_hot")] == pytest.approx(1.044)


@pytest.mark.parametrize("csv_case", ["values", "values_reversed"])
def test_table_compares_the_typical_corner(tmp_path, capsys, csv_case):
    assert report.cell(run_folder(tmp_path, csv_case=csv_case), DESIGN, FIT) == 0
    text = capsys.readouterr().out
    hand = report.hand_figures(design.load(DESIGN), vbe_fit.load(FIT, "tt"))
    for figure in BASES:
        _, _, value, hand_text, difference, _ = line_of(text, figure, "tt")
        assert float(value) == pytest.approx(EXPECTED[(figure, "tt")])
        assert float(hand_text) == pytest.approx(hand[figure], abs=0.01)
        assert float(difference) == pytest.approx(EXPECTED[(figure, "tt")] - hand[figure], abs=0.01)
        for corner in CORNERS[1:]:
            _, _, value, unit = line_of(text, figure, corner)
            assert float(value) == pytest.approx(EXPECTED[(figure, corner)])
    assert "other corners leave them blank" in text


# HAND FIGURES
def test_hand_figures_at_the_typical_corner():
    fit = vbe_fit.load(FIT, "tt")
    point = design.load(DESIGN)
    hand = report.hand_figures(point, fit)
    dvbe = 1.023309 * boltzmann * ROOM_K / elementary_charge * math.log(8)
    assert hand["cell_dvbe_mv"] == pytest.approx(55.038, abs=0.001)
    assert hand["cell_dvbe_mv"] == pytest.approx(1e3 * dvbe, rel=1e-5)
    assert hand["cell_i_ua"] == pytest.approx(1e6 * dvbe / 12446.1, rel=1e-5)
    # The fit's current is the design's, so VBE of Q1 is VBE0, and R1 is the cell's
    # 34 segments with 13 trim units of the default code
    r1 = 34 * 1382.9 + 13 * 198.581
    assert hand["cell_e"] == pytest.approx(fit.vbe0 + 2 * r1 / 12446.1 * dvbe, abs=1e-5)


def test_hand_tc_is_the_hand_curve_of_size():
    # Near 8 ppm/C of curvature and 3 ppm/C of R1/R2 error, not the 170 of plain kT/q
    hand = report.hand_figures(design.load(DESIGN), vbe_fit.load(FIT, "tt"))
    assert 8 < hand["cell_tc_ppm"] < 15


# FAILURES
@pytest.mark.parametrize(
    "json_case, csv_case, message",
    [
        ("not_json", "values", "report.json: not valid JSON"),
        ("no_row", "values", "report.json: no figure spec.cell_tc, signoff did not measure the cell bench"),
        ("garbled_figure", "values", "report.json: figure spec.cell_e is '1.04.1', not a number"),
        ("run", "missing_corner", "values.csv: no cell_tc_ppm at corner hbt_bcs_res_wcs from the extracted netlist"),
        ("run", "schematic_only", "values.csv: no cell_e at corner ff_hot from the extracted netlist"),
        ("run", "garbled", "values.csv: line 16: cell_dvbe_mv at corner ss_hot is '55.1.2', not a number"),
        ("run", "twice", "values.csv: line 26: cell_i_ua at corner tt given twice"),
    ],
)
def test_bad_report(tmp_path, capsys, json_case, csv_case, message):
    assert report.cell(run_folder(tmp_path, json_case, csv_case), DESIGN, FIT) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_missing_report(tmp_path, capsys):
    assert report.cell(tmp_path / "report.json", DESIGN, FIT) == 1
    assert "report.json: no such report, run `signoff run signoff/bgr.toml` first" in capsys.readouterr().err


def test_missing_values_table(tmp_path, capsys):
    shutil.copy(CASES / "report_run.json", tmp_path / "report.json")
    assert report.cell(tmp_path / "report.json", DESIGN, FIT) == 1
    assert "spec/values.csv: no such file beside the report" in capsys.readouterr().err


@pytest.mark.parametrize(
    "design, fit, message",
    [
        ("report_design.toml", "report_fit_no_m.toml", "report_fit_no_m.toml: corner.tt.m must be a finite number, got None"),
        ("report_design.toml", "report_fit_garbled.toml", "corner.tt.vg0_v must be a finite number, got '1.06a'"),
        ("report_design.toml", "report_absent.toml", "report_absent.toml: no such fit"),
        ("report_design_no_r2.toml", "report_fit.toml", "report_design_no_r2.toml: resistor.r2.ohm is missing"),
    ],
)
def test_bad_design_or_fit(tmp_path, capsys, design, fit, message):
    assert report.cell(run_folder(tmp_path), CASES / design, CASES / fit) == 1
    assert message in capsys.readouterr().err


def test_fit_without_the_typical_corner(tmp_path, capsys):
    fit = tmp_path / "fit.toml"
    fit.write_text("t0_k = 300.15\n\n[corner.ff_hot]\nm = 2.17\n")
    assert report.cell(run_folder(tmp_path), DESIGN, fit) == 1
    assert "fit.toml: no corner tt, the fit has ff_hot" in capsys.readouterr().err
