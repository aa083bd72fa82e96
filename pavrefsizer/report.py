import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import brokaw, design, kit as kits, reference, sizing, vbe_fit

TYPICAL = "tt"
KELVIN = 273.15
ROOM_C = 27.0
COLD_C = -40.0
HOT_C = 125.0
# report.json holds one value of each row, so the corners come from this table beside it
VALUES = Path("spec") / "values.csv"
NETLIST = "layout"

# Spec rows of signoff/bgr.toml with the bench figure, unit and decimals of each
ROWS = {
    "cell_e": ("cell_e", "V", 5),
    "cell_tc": ("cell_tc_ppm", "ppm/C", 2),
    "cell_dvbe": ("cell_dvbe_mv", "mV", 3),
    "cell_i": ("cell_i_ua", "uA", 4),
}


class ReportError(ValueError):
    pass


# INPUTS
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where} is {value!r}, not a number")
    return float(value)


def simulated(report_json, corners):
    report = Path(report_json)
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise ReportError(f"{report.as_posix()}: no such report, run `signoff run signoff/bgr.toml` first") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{report.as_posix()}: not valid JSON ({error})") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise ReportError(f"{report.as_posix()}: no figures")
    for row in ROWS:
        if f"spec.{row}" not in figures:
            raise ReportError(f"{report.as_posix()}: no figure spec.{row}, signoff did not measure the cell bench")
        _number(figures[f"spec.{row}"], f"{report.as_posix()}: figure spec.{row}")

    # VALUES BY CORNER
    table = report.parent / VALUES
    try:
        lines = table.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{table.as_posix()}: no such file beside the report") from None
    values = {}
    for number, line in enumerate(csv.DictReader(lines), 2):
        row = line.get("row")
        if row not in ROWS or line.get("netlist") != NETLIST:
            continue
        corner = (line.get("where") or "").split(" ")[0]
        figure = ROWS[row][0]
        if (figure, corner) in values:
            raise ReportError(f"{table.as_posix()}: line {number}: {figure} at corner {corner} given twice")
        try:
            value = float(line.get("value"))
        except (TypeError, ValueError):
            value = line.get("value")
        values[(figure, corner)] = _number(value, f"{table.as_posix()}: line {number}: {figure} at corner {corner}")
    for figure, _, _ in ROWS.values():
        for corner in corners:
            if (figure, corner) not in values:
                raise ReportError(f"{table.as_posix()}: no {figure} at corner {corner} from the extracted netlist")
    return values


# HAND FIGURES
def hand_figures(point, fit):
    # As `pavrefsizer size` has them, at the design's current and R1/R2 with the
    # default code's trim, as the cell bench draws it
    room = KELVIN + ROOM_C
    resistors = point.resistors
    nf = brokaw.emission_coefficient(room, fit.nf0, fit.nf_tc, fit.t0_k)
    dvbe = brokaw.delta_vbe(room, point.array.ratio, nf)
    current = dvbe / resistors.r2.ohm
    vbe = fit.vbe0 + nf * brokaw.thermal_voltage(room) * math.log(current / point.array.k / fit.current0_a)
    r1 = resistors.r1.ohm + reference.trim_ohm(point.core, point.core.default_code)
    e = vbe + brokaw.vr1(r1, resistors.r2.ohm, dvbe)
    temps = np.linspace(KELVIN + COLD_C, KELVIN + HOT_C, int(HOT_C - COLD_C) + 1)
    return {
        "cell_e": e,
        "cell_tc_ppm": sizing.box_tc_ppm(temps, sizing.cell_voltage(temps, e, fit)),
        "cell_dvbe_mv": 1e3 * dvbe,
        "cell_i_ua": 1e6 * current,
    }


# TABLE
def table(values, hand, corners):
    lines = [f"{'figure':<14}{'corner':<18}{'simulated':>12}{'hand':>12}{'difference':>12}  unit"]
    for figure, unit, decimals in ROWS.values():
        for corner in corners:
            value = values[(figure, corner)]
            hand_text = difference = ""
            if corner == TYPICAL:
                hand_text = f"{hand[figure]:.{decimals}f}"
                difference = f"{value - hand[figure]:+.{decimals}f}"
            lines.append(f"{figure:<14}{corner:<18}{value:12.{decimals}f}{hand_text:>12}{difference:>12}  {unit}")
    lines += [
        "",
        "Simulated values are signoff's runs of the cell bench on the extracted bgr_cell.",
        "Hand figures come from the VBE fit at the typical corner only, so the other corners leave them blank.",
    ]
    return "\n".join(lines)


def cell(report_json, design_toml, fit_toml):
    try:
        corners = list(kits.corners())
        values = simulated(report_json, corners)
        hand = hand_figures(design.load(design_toml), vbe_fit.load(fit_toml, TYPICAL))
    except ValueError as error:
        print(f"pavrefsizer report cell: {error}", file=sys.stderr)
        return 1
    print(table(values, hand, corners))
    return 0
