import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
LOG = "ngspice.log"

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_FAULT = re.compile(
    r"\berror\b|\bfailed\b|aborted|not available|timestep too small|no such vector",
    re.IGNORECASE,
)
# ngspice falls back to the next stepping method after these and says so if all fail
_RECOVERED = re.compile(r"(gmin|source) stepping failed", re.IGNORECASE)


class SpiceError(Exception):
    pass


# KIT
def kit_folder(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / kit / "libs.tech" / "ngspice"
    if not (folder / ".spiceinit").is_file():
        raise SpiceError(f"kit {kit}: no ngspice setup at {folder.as_posix()}")
    return folder


# RUN
def run(deck, folder, figures, kit=KIT):
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"{deck.as_posix()}: deck not found")
    if not figures:
        raise SpiceError(f"{deck.name}: no figures asked for")
    setup = kit_folder(kit)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(setup / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    try:
        completed = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    (folder / LOG).write_text(completed.stdout)
    return parse(deck.name, completed.stdout.splitlines(), figures, completed.returncode)


# OUTPUT
def parse(name, lines, figures, returncode=0):
    for number, line in enumerate(lines, 1):
        if _FAULT.search(line) and not _RECOVERED.search(line):
            raise SpiceError(f"{name}: log line {number}: {line.strip()}")
    if returncode != 0:
        last = lines[-1].strip() if lines else "no output"
        raise SpiceError(f"{name}: ngspice exited with code {returncode}, last line: {last}")
    wanted = set(figures)
    values = {}
    for number, line in enumerate(lines, 1):
        match = _FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        figure, text = match.groups()
        if figure in values:
            raise SpiceError(f"{name}: log line {number}: {figure} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{name}: log line {number}: {figure} has garbled value {text!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"{name}: log line {number}: {figure} is {text}")
        values[figure] = value
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise SpiceError(f"{name}: not printed: {', '.join(missing)}")
    return values
