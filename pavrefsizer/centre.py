import dataclasses
import re
import shutil
import tomllib
from pathlib import Path

from . import kit, netlist, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tc.spice"
GUARD = ROOT / "benches" / "guard.inc"
SIGNOFF = ROOT / "signoff" / "bgr.toml"
CROSSING = ("hbt_wcs_res_bcs", "hbt_bcs_res_wcs")
# The tc row binds at both ends of the supply range, and the specification's
# crossing run asks for every MOS corner at the crossings' passives and HBT
SUPPLIES = (2.7, 3.6)
PROCESSES = ("tt", "ss", "ff")
FIGURES = ["tc_ppm", "vout_27"]
WINDOW = 4
CODES = 32


class CentreError(ValueError):
    pass


def conditions():
    # (corner, process, vdd), the locked corner's own process first
    table = []
    for name in CROSSING:
        own = kit.corner(name).process
        for process in (own,) + tuple(process for process in PROCESSES if process != own):
            for vdd in SUPPLIES:
                table.append((name, process, vdd))
    return table


def label(condition):
    name, process, vdd = condition
    return f"{name} {process} {vdd:g} V"


# CHOICE
def choose(table, wanted):
    # table maps code to {condition: tc}; the code of the least worst
    # condition wins, and a tie goes to the lower code
    if not table:
        raise CentreError("no codes were run")
    for code, figures in table.items():
        missing = [label(condition) for condition in wanted if condition not in figures]
        if missing:
            raise CentreError(f"code {code}: no tc at {', '.join(missing)}")
    return min(sorted(table), key=lambda code: max(table[code][condition] for condition in wanted))


def codes_around(code, window=WINDOW):
    return [candidate for candidate in range(code - window, code + window + 1) if 0 <= candidate < CODES]


# SOLVER OPTIONS
def options(path=SIGNOFF):
    # The runs take signoff's solver options, so that the extracted core
    # solves as it does in the spec group
    path = Path(path)
    try:
        with path.open("rb") as stream:
            text = tomllib.load(stream)["spice"]["options"]
    except (FileNotFoundError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CentreError(f"{path.as_posix()}: no [spice] options ({error})") from None
    if not isinstance(text, str) or not text.strip():
        raise CentreError(f"{path.as_posix()}: [spice] options must be a line of ngspice options")
    return text.strip()


# RUNS
def run(point, folder, cores, codes, wanted, extracted=None, signoff=SIGNOFF):
    # With extracted, the extracted bgr_core replaces the schematic one, and
    # each code's bgr ties its trim bits around it
    folder = Path(folder)
    if extracted is not None and not Path(extracted).is_file():
        raise CentreError(f"{Path(extracted).as_posix()}: no extracted bgr_core")
    line = f".option {options(signoff)}"
    jobs = []
    keys = []
    for code in codes:
        variant = dataclasses.replace(point, core=dataclasses.replace(point.core, default_code=code))
        cells = folder / f"code_{code}" / "cells"
        netlist.write(variant, point.path.as_posix(), cells)
        if extracted is not None:
            shutil.copy(extracted, cells / "bgr_core.spice")
        title, body = BENCH.read_text().split("\n", 1)
        deck = folder / f"code_{code}" / "tc.spice"
        deck.write_text(f"{title}\n{line}\n" + body.replace("../cells/", f"{cells.resolve().as_posix()}/"))
        shutil.copy(GUARD, deck.parent)
        for condition in wanted:
            name, process, vdd = condition
            corner = dataclasses.replace(kit.corner(name), process=process, vdd=vdd)
            run_folder = folder / f"code_{code}" / f"{name}_{process}_{vdd:g}"
            jobs.append(dict(deck=deck, folder=run_folder, figures=FIGURES, corner=corner))
            keys.append((code, condition))
    table = {}
    for (code, condition), figures in zip(keys, spice.pool(jobs, cores)):
        table.setdefault(code, {})[condition] = figures["tc_ppm"]
    return table


# DESIGN POINT
def _replace(path, pattern, line):
    text, count = re.subn(pattern, line, path.read_text(), flags=re.MULTILINE)
    if count != 1:
        raise CentreError(f"{path.as_posix()}: {count} lines of {line.split(' = ')[0].split()[-1]}, expected one")
    return text


def write(path, code):
    # The trimmed bench's parameters carry the code beside the design point
    path = Path(path)
    parameters = sizing.trim_parameters_path(path)
    texts = {path: _replace(path, r"^default_code = \d+$", f"default_code = {code}")}
    if parameters.exists():
        texts[parameters] = _replace(parameters, r"^\.param trim_default_code = \d+$", f".param trim_default_code = {code}")
    for target, text in texts.items():
        target.write_text(text)
