import math
import os
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "splitter.limits.toml"
PROCESSES = ("tt", "ss", "ff")


class CornerError(ValueError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def corner(name, limits=LIMITS):
    """process, vdd and temp of one corner of the limits table."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners of {limits}: {error}") from None
    found = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(found) != 1:
        raise CornerError(f"{limits} defines corner {name} {len(found)} times, not once")
    entry = found[0]
    if entry.get("process") not in PROCESSES:
        raise CornerError(f"corner {name} has process {entry.get('process')!r}, not one of {', '.join(PROCESSES)}")
    for key in ("vdd", "temp"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"corner {name} has {key} {value!r}, not a number")
    return entry["process"], float(entry["vdd"]), float(entry["temp"])


def header(name, limits=LIMITS):
    """Model, temperature and supply lines of a corner, in the form that signoff puts ahead of a bench."""
    process, vdd, temp = corner(name, limits)
    models = kit() / "libs.tech" / "ngspice" / "models"
    sections = (("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", "res_typ"), ("CAP", "cap_typ"),
                ("HBT", "hbt_typ"), ("DIO", f"dio_{process}"))
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"
