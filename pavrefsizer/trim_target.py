import math
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tc_code.spice"
GUARD = ROOT / "benches" / "guard.inc"
TRIM_BENCH = ROOT / "benches" / "tc_trim.sp"
PARAMETERS = ROOT / "designs" / "bgr_trim.spice"
# The line of benches/tc_trim.sp that reads the parameters
INCLUDE = ".include ../designs/bgr_trim.spice"
CORNER = "tt"
LAST_CODE = 31
TEMPS_C = np.arange(-40, 126, 5)
SPAN_C = 165
# Runs of the code bench before the search gives up, two for each pair of codes
RUNS = 6
# Operating points of the trimmed bench's code search, the default code's included
SEARCH_OPS = 4
# Step of the blend along the code. A thousandth of a code is about 3 uV of vout.
GRID = 1e-3
TRIM_FIGURES = ["tc_ppm", "trim_code", "tc_default_ppm", "vout_default", "vout_27",
                "trim_error_mv", "trim_lsb_mv", "trim_ops"]


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Trim:
    target_vout_v: float
    target_tc_ppm: float
    target_code: float
    lsb_v: float


# HAND LSB
def lsb(current_a, unit_ohm, r4_ohm, r5_ohm):
    # One unit more in R1 carries 2I, and the divider gains it up to vout
    for name, value in (("current", current_a), ("unit", unit_ohm), ("R4", r4_ohm), ("R5", r5_ohm)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TargetError(f"{name} must be a positive number, got {value!r}")
    return 2 * current_a * unit_ohm * (1 + r4_ohm / r5_ohm)


# BOX TC ALONG A PAIR OF CODES
def box_tc_ppm(curves, vout_27):
    # Rows of curves are the sweep points; the 27 C point counts among them
    curves = np.atleast_2d(curves)
    vout_27 = np.atleast_1d(vout_27)
    top = np.maximum(curves.max(axis=1), vout_27)
    bottom = np.minimum(curves.min(axis=1), vout_27)
    return 1e6 * (top - bottom) / (vout_27 * SPAN_C)


def least_along(low, high, code):
    # vout is linear in the code, so the curve between code and code + 1 is the
    # straight blend of the two, and the same line extends over the range
    (curve_low, vout_low), (curve_high, vout_high) = low, high
    codes = np.arange(0, LAST_CODE + GRID / 2, GRID)
    shift = (codes - code)[:, None]
    curves = curve_low + shift * (curve_high - curve_low)
    vouts = vout_low + (codes - code) * (vout_high - vout_low)
    tcs = box_tc_ppm(curves, vouts)
    best = int(np.argmin(tcs))
    return float(codes[best]), float(tcs[best]), float(vouts[best])


# SEARCH
def search(measure, default_code, runs=RUNS):
    # measure(codes) gives {code: (curve, vout at 27 C)} for codes not yet run
    if not (isinstance(default_code, int) and 0 <= default_code <= LAST_CODE):
        raise TargetError(f"default code {default_code!r} is not a code from 0 to {LAST_CODE}")
    table = {}

    def have(codes):
        wanted = [code for code in codes if code not in table]
        if len(table) + len(wanted) > runs:
            raise TargetError(f"no pair of codes holds the least box TC after {len(table)} runs, the limit is {runs}")
        if wanted:
            found = measure(wanted)
            for code in wanted:
                if code not in found:
                    raise TargetError(f"code {code} was not run")
                table[code] = _checked(code, found[code])

    low = min(default_code, LAST_CODE - 1)
    while True:
        have([low, low + 1])
        code, tc, vout = least_along(table[low], table[low + 1], low)
        if code <= 0 or code >= LAST_CODE:
            raise TargetError(f"the least box TC lies at code {code:g}, the end of the trim range")
        if low <= code <= low + 1:
            return code, tc, vout, len(table)
        low = min(int(math.floor(code)), LAST_CODE - 1)


def _checked(code, result):
    curve, vout = result
    curve = np.asarray(curve, dtype=float)
    if curve.shape != TEMPS_C.shape or not np.isfinite(curve).all():
        raise TargetError(f"code {code}: the sweep has {curve.size} points or a figure that is not a number")
    if not (isinstance(vout, float) and math.isfinite(vout) and vout > 0):
        raise TargetError(f"code {code}: vout at 27 C is {vout!r}")
    return curve, vout


# RUNS AT THE TYPICAL CORNER
def figures():
    return ["vout_27", "points"] + [f"sweep_{index}" for index in range(len(TEMPS_C))]


def curve(values):
    if values["points"] != len(TEMPS_C):
        raise TargetError(f"the sweep has {values['points']:g} points, not {len(TEMPS_C)}")
    return np.array([values[f"sweep_{index}"] for index in range(len(TEMPS_C))]), values["vout_27"]


def run(point, folder, cores, runs=RUNS):
    folder = Path(folder)
    cells = folder / "cells"
    netlist.write(point, point.path.as_posix(), cells)
    deck = folder / BENCH.name
    deck.write_text(BENCH.read_text().replace("../cells/", f"{cells.resolve().as_posix()}/"))
    shutil.copy(GUARD, folder)

    def measure(codes):
        jobs = [
            dict(deck=deck, folder=folder / f"code_{code}", figures=figures(), corner=CORNER,
                 params={"trim_code": code})
            for code in codes
        ]
        return {code: curve(values) for code, values in zip(codes, spice.pool(jobs, cores))}

    return search(measure, point.core.default_code, runs)


# DESIGN POINT
def table(trim):
    return [
        "[trim]",
        f"target_vout_v = {trim.target_vout_v:.6f}",
        f"target_tc_ppm = {trim.target_tc_ppm:.3f}",
        f"target_code = {trim.target_code:.3f}",
        f"lsb_v = {trim.lsb_v:.6g}",
    ]


def load(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise TargetError(f"{path.as_posix()}: no such design point") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{path.as_posix()}: not valid TOML ({error})") from None
    if not isinstance(data.get("trim"), dict):
        raise TargetError(f"{path.as_posix()}: no [trim] table, `pavrefsizer size --write` writes it")
    row = data["trim"]

    def number(key):
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TargetError(f"{path.as_posix()}: trim.{key} must be a positive number, got {value!r}")
        return float(value)

    return Trim(number("target_vout_v"), number("target_tc_ppm"), number("target_code"), number("lsb_v"))


def parameters(trim, default_code, source, command, ops=SEARCH_OPS):
    return "\n".join([
        f"* Generated by `{command}` from {source}; edit the design point, not this file.",
        f".param trim_target_v = {trim.target_vout_v:.6f}",
        f".param trim_lsb_v = {trim.lsb_v:.6g}",
        f".param trim_default_code = {default_code}",
        f".param trim_search_ops = {ops}",
    ]) + "\n"


# TRIMMED BENCH
def trimmed_deck(folder, parameters_path, cells=ROOT / "cells"):
    # A copy of the bench that reads other parameters, for planted cases
    text = TRIM_BENCH.read_text()
    if text.count(INCLUDE) != 1:
        raise TargetError(f"{TRIM_BENCH.name}: expected one line {INCLUDE!r}")
    text = text.replace(INCLUDE, f".include {Path(parameters_path).resolve().as_posix()}")
    text = text.replace("../cells/", f"{Path(cells).resolve().as_posix()}/")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(GUARD, folder)
    deck = folder / TRIM_BENCH.name
    deck.write_text(text)
    return deck
