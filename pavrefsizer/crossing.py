import os
import re
import shutil
from pathlib import Path

from . import centre, spice

_MOS = re.compile(r"^(\s*\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_)(\w+)(\s*)$", re.IGNORECASE | re.MULTILINE)
_CELLS = re.compile(r"^\s*\.include\s+\.\./cells/\S+\s*$", re.IGNORECASE)


class CrossingError(ValueError):
    pass


# HEADER
def header_at(text, process):
    # signoff's header names the locked corner's MOS models, once for the
    # low-voltage and once for the high-voltage devices
    if process not in centre.PROCESSES:
        raise CrossingError(f"MOS corner {process!r} is not one of {', '.join(centre.PROCESSES)}")
    lines = _MOS.findall(text)
    kinds = sorted(prefix.lower().split("cornermos")[1][:2] for prefix, _, _ in lines)
    if kinds != ["hv", "lv"]:
        raise CrossingError(f"header has {len(lines)} MOS model lines, expected one of cornerMOSlv and one of cornerMOShv")
    return _MOS.sub(lambda match: f"{match.group(1)}{process}{match.group(3)}", text)


# DECK
def deck_text(header, netlist, bench=centre.BENCH):
    # The guard stays a relative include, with a copy beside the deck as in centre
    title, *body = Path(bench).read_text().splitlines()
    lines = [title, f".include {Path(header).as_posix()}", f".include {Path(netlist).as_posix()}"]
    lines += [line for line in body if not _CELLS.match(line)]
    return "\n".join(lines) + "\n"


# RUNS
def run(header, netlist, folder):
    # One run of the tc bench at each MOS corner, one after another
    header = Path(header)
    netlist = Path(netlist)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise CrossingError(f"{path.as_posix()}: no {what}")
    text = header.read_text()
    results = {}
    for process in centre.PROCESSES:
        work = Path(folder) / f"mos_{process}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "header.spice").write_text(header_at(text, process))
        deck = work / "tc.spice"
        deck.write_text(deck_text(work / "header.spice", netlist))
        shutil.copy(centre.GUARD, work)
        results[process] = spice.run(deck, work / "run", centre.FIGURES)
    return results


def lines(results):
    # Every tc_ppm line is judged by the row, and the labelled ones say which corner it was
    text = []
    for process, figures in results.items():
        text.append(f"tc_ppm_mos_{process} = {figures['tc_ppm']:.6g}")
        text.append(f"vout_27_mos_{process} = {figures['vout_27']:.9g}")
    text += [f"tc_ppm = {figures['tc_ppm']:.6g}" for figures in results.values()]
    return text


def from_environment(environment=os.environ):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(name)]
    if missing:
        raise CrossingError(f"not run by signoff: {', '.join(missing)} not set")
    return run(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"])
