import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DATA = Path(__file__).resolve().parent.parent / "data" / "gmid"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125), ("sf", 27), ("fs", 27))

COLUMNS = ("l_um", "vds", "vgs", "id", "gm", "gds", "cgs", "cgd", "cds", "ri", "vdsat")
HEADER_KEYS = ("device", "corner", "temperature", "width", "fingers", "frequency")

# Points closer than this to a grid edge count as on it, so 0.13e-6 finds the 0.13 um rows.
EDGE = 1e-9


class TableError(ValueError):
    """A gm/ID table file is missing or garbled."""


class OutsideTableError(ValueError):
    """A lookup asks for a device, corner or bias the tables do not cover."""


@dataclass(frozen=True)
class Operating:
    """Small-signal figures of one bias point, normalised to 1 um of width."""

    gm_id: float  # 1/V
    vgs: float  # V, magnitude
    vds: float  # V, magnitude
    length: float  # m
    current_density: float  # A/um
    gm: float  # S/um
    gds: float  # S/um
    cgs: float  # F/um
    cgd: float  # F/um
    cds: float  # F/um
    ri: float  # ohm um
    vdsat: float = 0.0  # V, the model's own saturation voltage

    @property
    def cgg(self):
        return self.cgs + self.cgd

    @property
    def rds(self):
        return 1 / self.gds  # ohm um

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


def temperature_tag(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def table_path(device, corner, temperature, folder=DATA):
    return Path(folder) / f"{device}_{corner}_{temperature_tag(temperature)}.csv"


# TABLE FILES
class Table:
    """One device at one corner and temperature, on a full (length, VDS, VGS) grid."""

    def __init__(self, path, header, lengths, vds, vgs, values):
        self.path = path
        self.header = header
        self.lengths = lengths  # um
        self.vds = vds
        self.vgs = vgs
        self.values = values  # column name -> array [length, vds, vgs]
        self.gm_id = values["gm"] / values["id"]

    def branch(self, length_index, vds_index):
        """VGS indices from the gm/ID peak upwards, where gm/ID falls monotonically."""
        gm_id = self.gm_id[length_index, vds_index]
        start = int(np.argmax(gm_id))
        return np.arange(start, len(self.vgs))

    def reach(self, length_index, vds_index):
        gm_id = self.gm_id[length_index, vds_index]
        return float(gm_id[-1]), float(gm_id.max())

    def node(self, length_index, vds_index, gm_id):
        """Interpolate along one VGS curve at a gm/ID that lies inside its reach."""
        indices = self.branch(length_index, vds_index)
        curve = self.gm_id[length_index, vds_index, indices]
        position = float(np.interp(gm_id, curve[::-1], indices[::-1].astype(float)))
        low = min(int(math.floor(position)), len(self.vgs) - 2)
        fraction = position - low

        def between(row):
            return row[low] + fraction * (row[low + 1] - row[low])

        def linear(name):
            return between(self.values[name][length_index, vds_index])

        def logarithmic(name):
            return between(np.log(self.values[name][length_index, vds_index]))

        return {
            "vgs": between(self.vgs),
            "log_id": logarithmic("id"),
            "log_gds": logarithmic("gds"),
            "cgs": linear("cgs"),
            "cgd": linear("cgd"),
            "cds": linear("cds"),
            "ri": linear("ri"),
            "vdsat": linear("vdsat"),
        }


def _garbled(path, message):
    return TableError(f"gm/ID table {path}: {message}")


def read_rows(path):
    """Header and rows of a table file, checked for form but not for a full grid."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"gm/ID table {path} does not exist; run `make tables`") from None
    except (OSError, UnicodeDecodeError) as error:
        raise _garbled(path, f"cannot be read ({error})") from None

    # HEADER
    lines = text.splitlines()
    if not lines or "written by" not in lines[0]:
        raise _garbled(path, "the first line does not name the generator")
    header = {}
    body = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals and key.strip() in HEADER_KEYS:
                header[key.strip()] = value.strip()
        elif line.strip():
            body.append((number, line))
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise _garbled(path, f"header misses {', '.join(missing)}")
    try:
        header["temperature"] = int(header["temperature"])
        header["width"] = float(header["width"])
        header["fingers"] = int(header["fingers"])
        header["frequency"] = float(header["frequency"])
    except ValueError as error:
        raise _garbled(path, f"header value is not a number ({error})") from None
    if not body or tuple(name.strip() for name in body[0][1].split(",")) != COLUMNS:
        raise _garbled(path, f"the column line must read {','.join(COLUMNS)}")

    # ROWS
    rows = []
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise _garbled(path, f"line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise _garbled(path, f"line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise _garbled(path, f"line {number} holds a value that is not finite")
        rows.append(row)
    if not rows:
        raise _garbled(path, "holds no rows")
    return header, np.array(rows)


@functools.lru_cache(maxsize=64)
def _load(path, stamp):
    header, rows = read_rows(path)

    # GRID
    lengths, vds, vgs = (np.unique(rows[:, index]) for index in range(3))
    shape = (len(lengths), len(vds), len(vgs))
    if len(rows) != math.prod(shape) or min(shape) < 2:
        raise _garbled(path, f"{len(rows)} rows do not fill a grid of {shape[0]} lengths, "
                             f"{shape[1]} VDS and {shape[2]} VGS values")
    order = np.lexsort((rows[:, 2], rows[:, 1], rows[:, 0]))
    rows = rows[order]
    grid = np.stack(np.meshgrid(lengths, vds, vgs, indexing="ij"), axis=-1).reshape(-1, 3)
    if not np.array_equal(rows[:, :3], grid):
        raise _garbled(path, "rows do not hold every bias point exactly once")
    values = {name: rows[:, index].reshape(shape) for index, name in enumerate(COLUMNS) if index >= 3}

    # PHYSICAL SENSE
    # Below the gm/ID peak the cold corners are ruled by leakage, and gm there may be negative.
    if np.any(values["id"] <= 0):
        raise _garbled(path, "column id must be positive")
    table = Table(Path(path), header, lengths, vds, vgs, values)
    for length_index in range(shape[0]):
        for vds_index in range(shape[1]):
            indices = table.branch(length_index, vds_index)
            where = f"L = {lengths[length_index]:g} um, VDS = {vds[vds_index]:g} V"
            curve = table.gm_id[length_index, vds_index, indices]
            if len(curve) < 2 or np.any(np.diff(curve) >= 0):
                raise _garbled(path, f"gm/ID does not fall monotonically above its peak at {where}")
            for name in ("gm", "gds"):
                if np.any(values[name][length_index, vds_index, indices] <= 0):
                    raise _garbled(path, f"column {name} must be positive above the gm/ID peak at {where}")
    return table


def load(path):
    path = Path(path)
    try:
        status = path.stat()
    except FileNotFoundError:
        raise TableError(f"gm/ID table {path} does not exist; run `make tables`") from None
    return _load(path, (status.st_mtime_ns, status.st_size))


def table(device, corner, temperature, folder=DATA):
    if device not in DEVICES:
        raise OutsideTableError(f"no gm/ID table for device {device!r}; known are {', '.join(DEVICES)}")
    if (corner, temperature) not in CORNERS:
        known = ", ".join(f"{name} {value} C" for name, value in CORNERS)
        raise OutsideTableError(f"no gm/ID table for corner {corner!r} at {temperature} C; known are {known}")
    path = table_path(device, corner, temperature, folder)
    result = load(path)
    expected = {"device": device, "corner": f"mos_{corner}", "temperature": temperature}
    for key, value in expected.items():
        if result.header[key] != value:
            raise _garbled(path, f"header says {key} = {result.header[key]}, not {value}")
    return result


# LOOKUP
def _bracket(grid, value, name, unit):
    if not grid[0] * (1 - EDGE) <= value <= grid[-1] * (1 + EDGE):
        raise OutsideTableError(f"{name} = {value:g} {unit} is outside the tables ({grid[0]:g} to {grid[-1]:g} {unit})")
    value = min(max(value, grid[0]), grid[-1])
    upper = int(np.clip(np.searchsorted(grid, value), 1, len(grid) - 1))
    return upper - 1, upper


def _weights(data, vds, length):
    """Grid nodes around (VDS, L) with their bilinear weights, in log L and linear VDS."""
    length_um = length * 1e6
    l0, l1 = _bracket(data.lengths, length_um, "L", "um")
    d0, d1 = _bracket(data.vds, vds, "VDS", "V")
    along_length = (math.log(length_um) - math.log(data.lengths[l0])) / (
        math.log(data.lengths[l1]) - math.log(data.lengths[l0]))
    along_vds = (vds - data.vds[d0]) / (data.vds[d1] - data.vds[d0])
    along_length = min(max(along_length, 0.0), 1.0)
    along_vds = min(max(along_vds, 0.0), 1.0)
    nodes = []
    for length_index, length_weight in ((l0, 1 - along_length), (l1, along_length)):
        for vds_index, vds_weight in ((d0, 1 - along_vds), (d1, along_vds)):
            if length_weight * vds_weight > 0:
                nodes.append((length_index, vds_index, length_weight * vds_weight))
    return nodes


def _span(data, nodes):
    """The gm/ID span that every weighted node reaches: the highest low end and the lowest peak."""
    reaches = [data.reach(length_index, vds_index) for length_index, vds_index, _ in nodes]
    return max(low for low, _ in reaches), min(high for _, high in reaches)


def gm_id_range(device, corner, temperature, vds, length, folder=DATA):
    data = table(device, corner, temperature, folder)
    return _span(data, _weights(data, vds, length))


def lookup(device, corner, temperature, gm_id, vds, length, folder=DATA):
    """Bias point of a device at a gm/ID (1/V), |VDS| (V) and length (m), per um of width."""
    data = table(device, corner, temperature, folder)
    nodes = _weights(data, vds, length)
    low, high = _span(data, nodes)
    if not low <= gm_id <= high:
        raise OutsideTableError(f"gm/ID = {gm_id:g} 1/V is outside what {device} reaches at {corner} {temperature} C, "
                                f"VDS = {vds:g} V, L = {length * 1e6:g} um ({low:g} to {high:g} 1/V)")
    sums = {}
    for length_index, vds_index, weight in nodes:
        for key, value in data.node(length_index, vds_index, gm_id).items():
            sums[key] = sums.get(key, 0.0) + weight * value
    current_density = math.exp(sums["log_id"])
    return Operating(
        gm_id=gm_id, vgs=sums["vgs"], vds=vds, length=length,
        current_density=current_density, gm=gm_id * current_density, gds=math.exp(sums["log_gds"]),
        cgs=sums["cgs"], cgd=sums["cgd"], cds=sums["cds"], ri=sums["ri"], vdsat=sums["vdsat"],
    )
