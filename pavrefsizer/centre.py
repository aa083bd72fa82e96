import dataclasses
import re
import shutil
from pathlib import Path

from . import netlist, spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "tc.spice"
GUARD = Path(__file__).resolve().parents[1] / "benches" / "guard.inc"
CROSSING = ("hbt_wcs_res_bcs", "hbt_bcs_res_wcs")
FIGURES = ["tc_ppm", "vout_27"]
WINDOW = 4
CODES = 32


class CentreError(ValueError):
    pass


# CHOICE
def choose(table):
    # table maps code to {corner: tc}; the code of the least worst corner wins,
    # and a tie goes to the lower code
    if not table:
        raise CentreError("no codes were run")
    for code, figures in table.items():
        missing = [corner for corner in CROSSING if corner not in figures]
        if missing:
            raise CentreError(f"code {code}: no tc at {', '.join(missing)}")
    return min(sorted(table), key=lambda code: max(table[code][corner] for corner in CROSSING))


def codes_around(code):
    return [candidate for candidate in range(code - WINDOW, code + WINDOW + 1) if 0 <= candidate < CODES]


# RUNS
def run(point, folder, cores, codes):
    folder = Path(folder)
    jobs = []
    keys = []
    for code in codes:
        variant = dataclasses.replace(point, core=dataclasses.replace(point.core, default_code=code))
        cells = folder / f"code_{code}" / "cells"
        netlist.write(variant, point.path.as_posix(), cells)
        deck = folder / f"code_{code}" / "tc.spice"
        deck.write_text(BENCH.read_text().replace("../cells/", f"{cells.resolve().as_posix()}/"))
        shutil.copy(GUARD, deck.parent)
        for corner in CROSSING:
            jobs.append(dict(deck=deck, folder=folder / f"code_{code}" / corner, figures=FIGURES, corner=corner))
            keys.append((code, corner))
    table = {}
    for (code, corner), figures in zip(keys, spice.pool(jobs, cores)):
        table.setdefault(code, {})[corner] = figures["tc_ppm"]
    return table


# DESIGN POINT
def write(path, code):
    path = Path(path)
    text, count = re.subn(r"^default_code = \d+$", f"default_code = {code}", path.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise CentreError(f"{path.as_posix()}: {count} default_code lines, expected one")
    path.write_text(text)
