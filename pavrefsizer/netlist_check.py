import re
from pathlib import Path
from typing import NamedTuple

# Subcircuit names as the kit's ngspice models under libs.tech/ngspice/models define them
KIT_DEVICES = (
    "npn13G2",
    "sg13_lv_nmos",
    "sg13_lv_pmos",
    "sg13_hv_nmos",
    "sg13_hv_pmos",
    "rppd",
    "rhigh",
    "cap_cmim",
)
REFUSED_RESISTORS = ("rsil",)
IDEAL_LETTERS = "VIEFGHB"
PASSIVE_LETTERS = "RCL"
SUFFIX = ".spice"

# ngspice ends a line at ; or // anywhere, and at $ after a blank or a comma
_COMMENT = re.compile(r";|//|(?<=[ \t,])\$")
_EQUALS = re.compile(r"\s*=\s*")

_KIT = {name.casefold() for name in KIT_DEVICES}
_REFUSED = {name.casefold() for name in REFUSED_RESISTORS}


class Result(NamedTuple):
    violations: list
    files: int
    instances: int


# FILES
def folder_files(folder):
    folder = Path(folder)
    if not folder.is_dir():
        return [], [f"{folder.as_posix()}: no such folder"]
    paths = sorted(path for path in folder.iterdir() if path.name.endswith(SUFFIX))
    if not paths:
        return [], [f"{folder.as_posix()}: no {SUFFIX} files in the folder"]
    return paths, []


def _read(path):
    name = Path(path).as_posix()
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        return None, [(0, f"{name}: file not found")]
    except OSError as error:
        return None, [(0, f"{name}: cannot read the file, {error.strerror or error}")]
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        return None, [(line, f"{name}:{line}: bytes that are not UTF-8")]
    return _cards(name, text.split("\n"))


# LOGICAL LINES
def _cards(name, lines):
    # Comments come off each physical line before + lines are joined, as in ngspice
    cards = []
    problems = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("*"):
            continue
        comment = _COMMENT.search(text)
        if comment:
            text = text[: comment.start()].strip()
        if not text:
            continue
        if text.startswith("+"):
            if cards:
                cards[-1][1] += " " + text[1:]
            else:
                problems.append((number, f"{name}:{number}: continuation line with no line to continue"))
            continue
        cards.append([number, text])
    return [(number, _EQUALS.sub("=", text).split()) for number, text in cards], problems


# SUBCIRCUIT DEFINITIONS
def _definitions(files):
    own = {}
    for name, cards, problems in files:
        for number, fields in cards or []:
            if fields[0].lower() != ".subckt" or len(fields) < 2:
                continue
            subckt = fields[1]
            key = subckt.casefold()
            where = f"{name}:{number}"
            if key in _KIT or key in _REFUSED:
                problems.append((number, f"{where}: .subckt {subckt} takes the name of a kit device"))
            elif key in own:
                problems.append((number, f"{where}: .subckt {subckt} is already defined at {own[key]}"))
            else:
                own[key] = where
    return own


# CARDS
def _walk(name, cards, own, problems):
    opened = []
    instances = 0
    for number, fields in cards:
        where = f"{name}:{number}"
        head = fields[0]
        keyword = head.lower()
        if keyword == ".subckt":
            label = " ".join(fields[:2])
            if len(fields) < 2:
                problems.append((number, f"{where}: .subckt without a name"))
            if opened:
                outer_number, outer = opened[-1]
                problems.append((number, f"{where}: {label} opens inside {outer} of line {outer_number}"))
            opened.append((number, label))
        elif keyword == ".ends":
            if opened:
                opened.pop()
            else:
                problems.append((number, f"{where}: .ends without .subckt"))
        elif head.startswith("."):
            problems.append((number, f"{where}: control line {head} is not allowed in a cell netlist"))
        elif head[0].isascii() and head[0].isalpha():
            if not opened:
                problems.append((number, f"{where}: {head} is outside any .subckt"))
            letter = head[0].upper()
            if letter == "X":
                instances += 1
                problems.extend((number, message) for message in _instance(where, fields, own))
            elif letter in IDEAL_LETTERS:
                problems.append((number, f"{where}: ideal element {head} is refused"))
            elif letter in PASSIVE_LETTERS:
                message = f"plain R, C or L element {head} is refused, use a kit device"
                problems.append((number, f"{where}: {message}"))
            else:
                message = f"element {head} is refused, cells instance devices on X lines only"
                problems.append((number, f"{where}: {message}"))
        else:
            problems.append((number, f"{where}: cannot classify the line {' '.join(fields)}"))
    for number, label in opened:
        problems.append((number, f"{name}:{number}: {label} has no .ends"))
    return instances


def _instance(where, fields, own):
    element = fields[0]
    positional = []
    parameters = []
    for field in fields[1:]:
        if "=" in field:
            parameters.append(field)
        elif parameters:
            return [f"{where}: instance {element} has {field} after its parameters"]
        else:
            positional.append(field)
    if len(positional) < 2:
        return [f"{where}: instance {element} has too few fields for nodes and a subcircuit"]
    subckt = positional[-1]
    key = subckt.casefold()
    if key in _REFUSED:
        return [f"{where}: instance {element} uses kit resistor {subckt}, cells use rppd or rhigh"]
    if key in own:
        return [
            f"{where}: instance {element} of own subcircuit {subckt} carries {field}, "
            "which ngspice can drop on a subcircuit"
            for field in parameters
            if field.split("=", 1)[0].casefold() == "m"
        ]
    if key in _KIT:
        return []
    return [
        f"{where}: instance {element} uses {subckt}, "
        "which is neither a project subcircuit nor an allowed kit device"
    ]


# CHECK
def check(paths):
    files = []
    for path in paths:
        cards, problems = _read(path)
        files.append((Path(path).as_posix(), cards, problems))
    own = _definitions(files)
    instances = 0
    for name, cards, problems in files:
        if cards is not None:
            instances += _walk(name, cards, own, problems)
    violations = [
        message
        for _, _, problems in files
        for _, message in sorted(problems, key=lambda problem: problem[0])
    ]
    return Result(violations, len(files), instances)


def run(files=(), cells=None):
    if files and cells is not None:
        raise ValueError("give netlist files or --cells, not both")
    if files:
        return check(files)
    paths, problems = folder_files(cells if cells is not None else "cells")
    if problems:
        return Result(problems, 0, 0)
    return check(paths)
