import json
import math
import re
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "design" / "sizing.json"

# REQUIRED KEYS
CELL_KEYS = (
    "m1_w", "m1_l", "m1_ng",
    "m2_w", "m2_l", "m2_ng",
    "m3_w", "m3_l", "m3_ng",
    "m4_w", "m4_l", "m4_ng",
    "r1_w", "r1_l",
    "rb_w", "rb_l",
    "rg_w", "rg_l",
    "cc_w", "cc_l",
)
SPIRAL_KEYS = ("ld1", "lg", "ld2", "ld1_r", "lg_r", "ld2_r", "q", "q_frequency")
BIAS_KEYS = ("vdd", "i_first", "i_second", "v_cascode1", "v_cascode2", "v_drain_line")
GATE_TERM_KEYS = ("mn_w", "mn_ng", "mp_w", "mp_ng", "m_l", "mf_w", "mf_ng", "mf_l",
                  "rf_w", "rf_l", "rsh_w", "rsh_l", "cc_w", "cc_l", "cc_m")
DRAIN_TERM_KEYS = ("rd_w", "rd_l")
SUPPLY_KEYS = ("cdec_w", "cdec_l", "cdec_m", "cdamp_w", "cdamp_l", "cdamp_m", "rdamp_w", "rdamp_l",
               "rfilt_w", "rfilt_l", "cfilt_w", "cfilt_l", "cfilt_m")
PADDING_KEYS = ("gate_w", "gate_l", "drain_w", "drain_l")
BAND_KEYS = ("low", "high", "points", "noise", "noise_index", "p1db", "rout_high", "rout_points")
SECTIONS = {"gain_cell": CELL_KEYS, "spirals": SPIRAL_KEYS, "bias": BIAS_KEYS}
# Sections of the cells around the gain cells, checked whenever the file holds them.
# bias_gen's keys follow its sizing rules (kunline/bias.py), so every key it holds is checked.
OPTIONAL_SECTIONS = {"gate_term": GATE_TERM_KEYS, "drain_term": DRAIN_TERM_KEYS, "supply": SUPPLY_KEYS,
                     "padding": PADDING_KEYS, "bias_gen": None, "band": BAND_KEYS}

# Spirals may be sized to zero (Ld2); every other value must be positive.
MAY_BE_ZERO = {("spirals", "ld2"), ("spirals", "ld1"), ("spirals", "lg"), ("band", "noise_index")}

MIN_LENGTH = 0.13e-6
MIN_FINGER_WIDTH = 0.15e-6
MIN_RPPD = 0.5e-6
MIN_CMIM = 1.14e-6
GRID = 5e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "G": 1e9}


class SizingError(ValueError):
    pass


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} does not exist") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"sizing file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise SizingError(f"sizing file {path} must hold a JSON object")
    if not isinstance(data.get("generator"), str) or not data["generator"].strip():
        raise SizingError(f"sizing file {path} does not name its generator")
    for section, keys in SECTIONS.items():
        values = data.get(section)
        if not isinstance(values, dict):
            raise SizingError(f"sizing file {path} has no section '{section}'")
        missing = [key for key in keys if key not in values]
        if missing:
            raise SizingError(f"sizing file {path}, section '{section}', misses {', '.join(missing)}")
        for key in keys:
            _check_number(path, section, key, values[key])
    for section, keys in OPTIONAL_SECTIONS.items():
        if section not in data:
            continue
        values = data[section]
        if not isinstance(values, dict):
            raise SizingError(f"sizing file {path}, section '{section}' must hold an object")
        if keys is None:
            keys = tuple(values)
        missing = [key for key in keys if key not in values]
        if missing:
            raise SizingError(f"sizing file {path}, section '{section}', misses {', '.join(missing)}")
        for key in keys:
            _check_number(path, section, key, values[key])
    _check_geometry(path, data["gain_cell"])
    return data


def _check_number(path, section, key, value):
    where = f"sizing file {path}, {section}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise SizingError(f"{where} must be finite, not {value!r}")
    if value < 0 or (value == 0 and (section, key) not in MAY_BE_ZERO):
        raise SizingError(f"{where} must be positive, not {value!r}")
    if key in ("points", "noise_index", "rout_points") and not isinstance(value, int):
        raise SizingError(f"{where} must be a whole number, not {value!r}")
    if key.endswith("_ng") and (not isinstance(value, int) or value < 1):
        raise SizingError(f"{where} must be a whole number of fingers, not {value!r}")
    if key.endswith("_m") and (not isinstance(value, int) or value < 1):
        raise SizingError(f"{where} must be a whole number of devices, not {value!r}")


def _check_geometry(path, cell):
    for device in ("m1", "m2", "m3", "m4"):
        width, length, fingers = cell[f"{device}_w"], cell[f"{device}_l"], cell[f"{device}_ng"]
        if length < MIN_LENGTH * (1 - 1e-9):
            raise SizingError(f"sizing file {path}: {device} length {length:g} m is below 0.13 um")
        finger = width / fingers
        if finger < MIN_FINGER_WIDTH * (1 - 1e-9):
            raise SizingError(f"sizing file {path}: {device} finger width {finger:g} m is below 0.15 um")
        if not _on_grid(finger, 10e-9):
            raise SizingError(f"sizing file {path}: {device} finger width {finger:g} m is not a multiple of 10 nm")
    for name, minimum in (("r1", MIN_RPPD), ("rb", MIN_RPPD), ("rg", MIN_RPPD), ("cc", MIN_CMIM)):
        for side in ("w", "l"):
            value = cell[f"{name}_{side}"]
            if value < minimum * (1 - 1e-9):
                raise SizingError(f"sizing file {path}: {name}_{side} {value:g} m is below {minimum * 1e6:g} um")
            if not _on_grid(value, GRID):
                raise SizingError(f"sizing file {path}: {name}_{side} {value:g} m is off the 5 nm grid")


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def engineering(value):
    """Format a number as SPICE text with a suffix, e.g. 6.4e-05 -> '64u'."""
    if value == 0:
        return "0"
    for suffix, scale in (("G", 1e9), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * (1 - 1e-12):
            text = f"{value / scale:.6g}"
            return text + suffix
    return f"{value:.6g}"


def parse_engineering(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkG]?)\s*", str(text))
    if not match:
        raise SizingError(f"'{text}' is not a number with an optional suffix f, p, n, u, m, k or G")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise SizingError(f"'{text}' is not finite")
    return value


PLACEHOLDER = re.compile(r"\{([a-z][a-z0-9_]*)\.([a-z][a-z0-9_]*)\}")


def placeholder_value(data, section, key, source):
    """The sizing's number for {section.key}, as a netlist writes it."""
    values = data.get(section)
    if not isinstance(values, dict) or key not in values:
        raise SizingError(f"{source} asks for {section}.{key}, which the sizing does not hold")
    number = values[key]
    # Whole numbers (fingers, counts, grid points and indices) stay plain digits, which the deck readers expect.
    if isinstance(number, int) and not isinstance(number, bool):
        return str(number)
    return engineering(number)


def substitute(text, data, source="netlist"):
    """Replace every {section.key} in a netlist with the sizing's plain number."""
    result = PLACEHOLDER.sub(lambda match: placeholder_value(data, *match.groups(), source), text)
    leftover = re.search(r"\{\w*\.\w*\}", result)
    if leftover:
        raise SizingError(f"{source} keeps a placeholder the sizing cannot fill: {leftover.group(0)}")
    return result
