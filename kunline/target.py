import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "design" / "target.toml"
KIT = "ihp-sg13g2"

# Each numeric key with the bound it must keep: (least value, whether the bound itself is excluded).
POSITIVE = (0.0, True)
ZERO_OR_MORE = (0.0, False)
ABOVE_ONE = (1.0, True)
SECTIONS = {
    "band": {"low": POSITIVE, "high": POSITIVE, "noise": POSITIVE, "p1db": POSITIVE},
    "supply": {"vdd": POSITIVE},
    "fixture": {"port_resistance": POSITIVE, "dc_block": POSITIVE,
                "needle_inductance": ZERO_OR_MORE, "needle_resistance": ZERO_OR_MORE},
    "constraints": {"zvdd_max": POSITIVE, "cutoff_ratio": ABOVE_ONE, "headroom_min": ZERO_OR_MORE,
                    "loop_margin_min": ZERO_OR_MORE, "rout_min": ZERO_OR_MORE, "imbalance_sigmas": POSITIVE},
}
TEXT_KEYS = ("limits", "cell")
TOP_KEYS = TEXT_KEYS + tuple(SECTIONS) + ("margin",)
OPTIONAL_KEYS = ("start", "search")

# SECTION COUNT
# Each count of the range is screened in the search, and a trial grows with the count.
LEAST_SECTIONS = 2
MOST_SECTIONS = 12

# BENCH GRID
# The step is at most 50 MHz or a 140th of the band, whichever is finer.
MAX_STEP = 50e6
MIN_STEPS = 140
STEP_TOLERANCE = 1e-9
MAX_POINTS = 10001


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Band:
    low: float  # Hz
    high: float  # Hz
    noise: float  # Hz, asked for; the noise figure is read at the nearest grid point
    p1db: float  # Hz, carrier of the compression bench

    @property
    def points(self):
        steps = math.ceil((self.high - self.low) / MAX_STEP * (1 - STEP_TOLERANCE))
        return max(MIN_STEPS, steps) + 1

    @property
    def step(self):
        return (self.high - self.low) / (self.points - 1)

    @property
    def frequencies(self):
        return np.linspace(self.low, self.high, self.points)

    @property
    def noise_index(self):
        return round((self.noise - self.low) / self.step)

    @property
    def noise_point(self):
        return float(self.frequencies[self.noise_index])


@dataclass(frozen=True)
class Fixture:
    port_resistance: float  # ohm
    dc_block: float  # F
    needle_inductance: float  # H
    needle_resistance: float  # ohm


@dataclass(frozen=True)
class Constraints:
    zvdd_max: float  # ohm
    cutoff_ratio: float
    headroom_min: float  # V
    loop_margin_min: float  # ohm
    rout_min: float  # ohm
    imbalance_sigmas: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: int  # degC


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    samples: int | None
    corners: tuple

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def name_in_bench(self):
        return self.figure.split(".", 1)[1]

    def bound(self, margin):
        """The limit moved inwards by a margin in the row's unit."""
        return self.minimum + margin if self.minimum is not None else self.maximum - margin


@dataclass(frozen=True)
class Target:
    path: Path
    limits_path: Path
    cell: str
    band: Band
    vdd: float
    fixture: Fixture
    margins: dict
    constraints: Constraints
    corners: tuple
    rows: tuple
    start: dict = None    # a known design that the search tries after its budget design
    sections: tuple = None  # (least, most) section count of the search; None without [search]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise TargetError(f"target file {self.path}: no binding row {name!r} for {self.cell}")

    def bound(self, name):
        return self.row(name).bound(self.margins[name])


# FILE ACCESS
def _read(path, what):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise TargetError(f"{what} {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"{what} {path} is not valid TOML: {error}") from None
    except UnicodeDecodeError:
        raise TargetError(f"{what} {path} is not valid TOML: it is not UTF-8 text") from None
    except OSError as error:
        raise TargetError(f"{what} {path} cannot be read ({error.strerror})") from None


def _type_name(value):
    return {str: "text", bool: "true or false", list: "a list", dict: "a table"}.get(type(value), type(value).__name__)


def _number(where, value, bound):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TargetError(f"{where} must be a number, not {_type_name(value)} ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise TargetError(f"{where} must be finite, not {value!r}")
    least, excluded = bound
    if value < least or (excluded and value == least):
        wanted = {POSITIVE: "positive", ZERO_OR_MORE: "zero or positive"}.get(bound, f"more than {least:g}")
        raise TargetError(f"{where} must be {wanted}, not {value!r}")
    return value


def _text(where, value):
    if value is None:
        raise TargetError(f"{where} is missing")
    if not isinstance(value, str):
        raise TargetError(f"{where} must be text, not {_type_name(value)} ({value!r})")
    if not value.strip():
        raise TargetError(f"{where} is empty")
    return value


def _table(where, value):
    if not isinstance(value, dict):
        raise TargetError(f"{where} must be a table, not {_type_name(value)} ({value!r})")
    return value


def _keys(where, table, known, optional=()):
    unknown = [key for key in table if key not in known and key not in optional]
    if unknown:
        raise TargetError(f"{where}: unknown key {unknown[0]!r}")
    missing = [key for key in known if key not in table]
    if missing:
        raise TargetError(f"{where}: missing key {missing[0]!r}")


# TARGET FILE
def load(path=DEFAULT_PATH):
    path = Path(path)
    data = _read(path, "target file")
    where = f"target file {path}"
    _keys(where, data, TOP_KEYS, OPTIONAL_KEYS)
    text = {key: _text(f"{where}, {key}", data[key]) for key in TEXT_KEYS}

    values = {}
    for section, bounds in SECTIONS.items():
        table = _table(f"{where}, [{section}]", data[section])
        if section == "band" and "step" in table:
            raise TargetError(f"{where}: band.step is not read, because the grid step is at most "
                              f"{MAX_STEP / 1e6:g} MHz or a {MIN_STEPS}th of the band, whichever is finer; "
                              "remove it")
        _keys(f"{where}, [{section}]", table, bounds)
        values[section] = {key: _number(f"{where}, {section}.{key}", table[key], bound)
                           for key, bound in bounds.items()}

    # BAND
    band = Band(**values["band"])
    if band.low >= band.high:
        raise TargetError(f"{where}: band.low ({band.low:g} Hz) must be below band.high ({band.high:g} Hz)")
    if band.points > MAX_POINTS:
        raise TargetError(f"{where}: the band from {band.low:g} to {band.high:g} Hz needs {band.points} points "
                          f"at steps of at most {MAX_STEP / 1e6:g} MHz, more than {MAX_POINTS}")
    for key in ("noise", "p1db"):
        value = getattr(band, key)
        if not band.low <= value <= band.high:
            raise TargetError(f"{where}: band.{key} ({value:g} Hz) lies outside the band from {band.low:g} "
                              f"to {band.high:g} Hz")

    start = {}
    if "start" in data:
        start = {name: _number(f"{where}, start.{name}", value, ZERO_OR_MORE)
                 for name, value in _table(f"{where}, [start]", data["start"]).items()}
        if not start:
            raise TargetError(f"{where}: [start] is empty")

    sections = _search(where, data["search"]) if "search" in data else None

    margin_table = _table(f"{where}, [margin]", data["margin"])
    margins = {name: _number(f"{where}, margin.{name}", value, ZERO_OR_MORE) for name, value in margin_table.items()}

    # LIMITS TABLE
    cell = text["cell"]
    limits_path = path.parent / text["limits"]
    corners, rows, others = _limits(limits_path, cell)
    binding = {row.name for row in rows}
    for name in margins:
        if name not in binding:
            raise TargetError(f"{where}: margin.{name} names {others.get(name, 'no row')} in limits file "
                              f"{limits_path}, not a binding row of {cell}")
    missing = [row.name for row in rows if row.name not in margins]
    if missing:
        raise TargetError(f"{where}: [margin] has no entry for the binding row {missing[0]!r} of {cell}")

    return Target(
        path=path, limits_path=limits_path, cell=cell, band=band, vdd=values["supply"]["vdd"],
        fixture=Fixture(**values["fixture"]), margins=margins, constraints=Constraints(**values["constraints"]),
        corners=corners, rows=rows, start=start, sections=sections,
    )


def _search(where, table):
    table = _table(f"{where}, [search]", table)
    _keys(f"{where}, [search]", table, ("sections",))
    value = table["sections"]
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(count, int) and not isinstance(count, bool) for count in value)):
        raise TargetError(f"{where}: search.sections must be a list of two whole numbers, the least and the most "
                          f"section count (for example [2, 8]), not {value!r}")
    least, most = value
    if least < LEAST_SECTIONS:
        raise TargetError(f"{where}: search.sections starts at {least}, but the lines need at least "
                          f"{LEAST_SECTIONS} sections")
    if least > most:
        raise TargetError(f"{where}: search.sections runs from {least} down to {most}; give the least count first")
    if most > MOST_SECTIONS:
        raise TargetError(f"{where}: search.sections reaches {most}, more than the {MOST_SECTIONS} the search screens")
    return (least, most)


# LIMITS FILE
def _limits(path, cell):
    data = _read(path, "limits file")
    where = f"limits file {path}"
    if data.get("kit") != KIT:
        raise TargetError(f"{where} names kit {data.get('kit')!r}, not {KIT}")

    # CORNERS
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise TargetError(f"{where} has no corners")
    corners = []
    for index, entry in enumerate(entries, start=1):
        entry = _table(f"{where}, corner {index}", entry)
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise TargetError(f"{where}, corner {index}: missing key {key!r}")
        name = _text(f"{where}, corner {index} name", entry["name"])
        process = _text(f"{where}, corner {name} process", entry["process"])
        vdd = _number(f"{where}, corner {name} vdd", entry["vdd"], POSITIVE)
        temp = entry["temp"]
        if isinstance(temp, bool) or not isinstance(temp, numbers.Real) or not math.isfinite(temp):
            raise TargetError(f"{where}, corner {name} temp must be a finite number, not {temp!r}")
        if (process, temp) not in devices.CORNERS:
            known = ", ".join(f"{known_process} at {known_temp} C" for known_process, known_temp in devices.CORNERS)
            raise TargetError(f"{where}: corner {name} ({process} at {temp:g} C) has no gm/ID table; "
                              f"tables exist for {known}")
        if any(corner.name == name for corner in corners):
            raise TargetError(f"{where}: corner {name} is given twice")
        corners.append(Corner(name=name, process=process, vdd=vdd, temp=int(temp)))
    names = tuple(corner.name for corner in corners)

    # ROWS
    entries = data.get("spec", [])
    if not isinstance(entries, list):
        raise TargetError(f"{where}: spec must be a list of tables")
    rows, others = [], {}
    for index, entry in enumerate(entries, start=1):
        entry = _table(f"{where}, spec {index}", entry)
        name = _text(f"{where}, spec {index} name", entry.get("name"))
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise TargetError(f"{where}, row {name}: stretch must be true or false, not {stretch!r}")
        if stretch or entry.get("cell") != cell:
            others[name] = "a stretch row" if stretch else f"a row of cell {entry.get('cell')}"
            continue
        if any(row.name == name for row in rows):
            raise TargetError(f"{where}: binding row {name} of {cell} is given twice")
        rows.append(_row(f"{where}, row {name}", name, entry, names))
    if not rows:
        raise TargetError(f"{where} holds no binding row for cell {cell}")
    return tuple(corners), tuple(rows), others


def _row(where, name, entry, names):
    figure = _text(f"{where} figure", entry.get("figure"))
    bench, dot, figure_name = figure.partition(".")
    if not dot or not bench or not figure_name or "." in figure_name:
        raise TargetError(f"{where}: figure {figure!r} is not of the form bench.name")
    limits = {key: _number(f"{where} {key}", entry[key], (-math.inf, False)) for key in ("min", "max") if key in entry}
    if len(limits) != 1:
        raise TargetError(f"{where} must give exactly one of min and max")
    unit = _text(f"{where} unit", entry.get("unit"))

    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise TargetError(f"{where}: samples must be a whole number of at least 1, not {samples!r}")
    corners = entry.get("corners", list(names))
    if not isinstance(corners, list) or not corners or not all(isinstance(corner, str) for corner in corners):
        raise TargetError(f"{where}: corners must be a list of corner names, not {corners!r}")
    unknown = [corner for corner in corners if corner not in names]
    if unknown:
        raise TargetError(f"{where}: corner {unknown[0]!r} is not a corner of the limits file")

    return Row(name=name, figure=figure, minimum=limits.get("min"), maximum=limits.get("max"),
               unit=unit, samples=samples, corners=tuple(corners))
