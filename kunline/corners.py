import math
import os
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "splitter.limits.toml"
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float                      # V
    temp: float                     # degC


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


# LIMITS TABLE
def corners(limits=LIMITS):
    """Every corner of the limits table, in its order."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners of {limits}: {error}") from None
    if table.get("kit") != KIT:
        raise CornerError(f"{limits} is for kit {table.get('kit')!r}, and the benches need {KIT}")

    found = []
    for entry in table.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{limits} has a corner named {name!r}")
        if entry.get("process") not in PROCESSES:
            raise CornerError(f"corner {name} has process {entry.get('process')!r}, not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"corner {name} has {key} {value!r}, not a number")
        found.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))

    if not found:
        raise CornerError(f"{limits} defines no corner")
    for name, count in Counter(corner.name for corner in found).items():
        if count > 1:
            raise CornerError(f"{limits} defines corner {name} {count} times, not once")
    return found


def corner(name, limits=LIMITS):
    for entry in corners(limits):
        if entry.name == name:
            return entry
    raise CornerError(f"{limits} defines corner {name} 0 times, not once")


# DECK HEADER
def header(which, seed=None):
    """Model, seed, temperature and supply lines of a corner (a Corner or its name) in signoff's form.

    A seed loads the mismatch sections and draws one sample with it."""
    if isinstance(which, str):
        which = corner(which)
    models = kit() / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed is not None else ""
    sections = (("MOSlv", f"mos_{which.process}{end}"), ("MOShv", f"mos_{which.process}{end}"),
                ("RES", f"res_typ{end}"), ("CAP", f"cap_typ{end}"), ("HBT", f"hbt_typ{end}"),
                ("DIO", f"dio_{which.process}"))
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", f".option seed={seed or 1}",
              f".temp {which.temp:g}", f".param vdd={which.vdd:g}"]
    return "\n".join(lines) + "\n"
