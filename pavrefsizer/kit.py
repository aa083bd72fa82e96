import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "bgr.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float

    def model_lines(self):
        return [
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerMOShv.lib mos_{self.process}",
            f".lib cornerHBT.lib hbt_{self.hbt}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
        ]


# KIT FOLDERS
def folder(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    spice = Path(root) / kit / "libs.tech" / "ngspice"
    if not (spice / ".spiceinit").is_file():
        raise KitError(f"kit {kit}: no ngspice setup at {spice.as_posix()}")
    return spice


# CORNERS
def corners(limits=LIMITS):
    limits = Path(limits)
    try:
        with limits.open("rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise KitError(f"{limits.as_posix()}: no such specification") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits.as_posix()}: not valid TOML ({error})") from None
    if data.get("kit") != KIT:
        raise KitError(f"{limits.as_posix()}: kit {data.get('kit')!r}, this tool models {KIT}")
    table = {}
    for row in data.get("corner", []):
        corner = _corner(limits, row)
        if corner.name in table:
            raise KitError(f"{limits.as_posix()}: corner {corner.name} given twice")
        table[corner.name] = corner
    if not table:
        raise KitError(f"{limits.as_posix()}: no corners")
    return table


def corner(name, limits=LIMITS):
    table = corners(limits)
    if name not in table:
        raise KitError(f"unknown corner {name!r}, the specification has {', '.join(table)}")
    return table[name]


def _corner(limits, row):
    name = row.get("name")
    where = f"{limits.as_posix()}: corner {name!r}"
    if not isinstance(name, str) or not name:
        raise KitError(f"{where} has no name")
    process = row.get("process")
    if process not in PROCESSES:
        raise KitError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    passives = {}
    for key in ("res", "cap", "hbt"):
        value = row.get(key, "typ")
        if value not in PASSIVE_CORNERS:
            raise KitError(f"{where}: {key} {value!r} is not one of {', '.join(PASSIVE_CORNERS)}")
        passives[key] = value
    numbers = {}
    for key in ("vdd", "temp"):
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{where}: {key} must be a number, got {value!r}")
        numbers[key] = float(value)
    return Corner(name=name, process=process, **passives, **numbers)
