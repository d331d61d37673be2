import functools
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from . import tables
from .sizing import GRID, MIN_CMIM, MIN_RPPD

RESISTOR_CORNERS = ("cornerRES.lib", "res_typ")
CAPACITOR_CORNERS = ("cornerCAP.lib", "cap_typ")
RESISTORS = "resistors_mod.lib"
CAPACITORS = "capacitors_mod.lib"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# r3_cmc terms that would change the resistance of a straight rppd but are left out
# of the geometry below. A kit that sets any of them to a non-zero value is refused.
R3_IGNORED = ("xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc1l", "tc2l", "tc1w", "tc2w",
              "tc1wl", "tc2wl", "shrink")
R3_TNOM = 27.0  # degC, r3_cmc default when the model card gives none
CAPACITOR_IGNORED = ("narrow", "short", "defw")


class PassiveError(ValueError):
    pass


class BelowMinimumError(PassiveError):
    """A value that needs a device smaller than the kit allows."""


@dataclass(frozen=True)
class Constants:
    """Typical-corner values of rppd and cap_cmim, in SI units."""

    rppd_sheet: float            # ohm/sq
    rppd_width_offset: float     # m, subcircuit and model offsets together
    rppd_contact: float          # ohm m, one contact is this over the drawn width
    rppd_contacts: tuple         # contacts at the two ends
    rppd_tc1: float              # 1/K
    rppd_tc2: float              # 1/K^2
    rppd_contact_tc1: float      # 1/K
    rppd_contact_tc2: float      # 1/K^2
    rppd_tnom: float             # degC
    cmim_area: float             # F/m^2
    cmim_perimeter: float        # F/m


# SPICE TEXT
def _read(path):
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise PassiveError(f"kit model file {path} does not exist") from None
    except OSError as error:
        raise PassiveError(f"kit model file {path} cannot be read ({error})") from None


def _statements(text):
    """Lines with their '+' continuations joined and comments removed."""
    statements = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                continue
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return statements


def _block(path, statements, opening, closing):
    """Statements strictly between two marker statements, compared by lower-case tokens."""
    start = None
    for index, statement in enumerate(statements):
        tokens = statement.lower().split()
        if start is None and tokens[:len(opening)] == list(opening):
            start = index
        elif start is not None and tokens[:len(closing)] == list(closing):
            return statements[start + 1:index]
    what = " ".join(opening) if start is None else " ".join(closing)
    raise PassiveError(f"kit model file {path} holds no '{what}'")


def _assignments(statement):
    """name=value pairs in lower case, without the closing bracket of a model card."""
    pairs = {}
    for name, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", statement):
        if value.endswith(")") and value.count(")") > value.count("("):
            value = value[:-1]
        pairs[name.lower()] = value.lower()
    return pairs


def _number(path, where, text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?", text.strip(), re.I)
    if not match:
        raise PassiveError(f"kit model file {path}: {where} is '{text}', not a plain number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def _lookup(values, path, where, name):
    if name not in values:
        raise PassiveError(f"kit model file {path} gives no {where}")
    return values[name]


def _corner_value(folder, corners, path, where, text):
    """A model value that is either a number or a parameter set in the typical corner section."""
    if re.fullmatch(r"[A-Za-z_]\w*", text):
        file_name, section = corners
        corner_path = folder / file_name
        statements = _block(corner_path, _statements(_read(corner_path)), (".lib", section), (".endl",))
        values = {}
        for statement in statements:
            if statement.lower().startswith(".param"):
                values.update(_assignments(statement))
        found = _lookup(values, corner_path, f"{text} in section {section}", text.lower())
        return _number(corner_path, f"{text} in section {section}", found)
    return _number(path, where, text)


def _refuse_ignored(path, values, names, what):
    for name in names:
        if name in values and _number(path, f"{what} {name}", values[name]) != 0:
            raise PassiveError(f"kit model file {path}: {what} sets {name}, which the geometry here does not model")


# KIT CONSTANTS
def _rppd(folder):
    path = folder / RESISTORS
    statements = _block(path, _statements(_read(path)), (".subckt", "rppd"), (".ends",))

    parameters, cards = {}, {}
    for statement in statements:
        lower = statement.lower()
        if lower.startswith(".param"):
            parameters.update(_assignments(statement))
        elif lower.startswith(".model"):
            tokens = lower.split()
            if len(tokens) >= 3 and tokens[2] == "r3_cmc":
                cards[tokens[1]] = _assignments(statement)
    if len(cards) != 1:
        raise PassiveError(f"kit model file {path}: rppd holds {len(cards)} r3_cmc model cards, not one")
    model_name, model = next(iter(cards.items()))
    instances = [statement for statement in statements
                 if not statement.startswith(".") and model_name in statement.lower().split()]
    if len(instances) != 1:
        raise PassiveError(f"kit model file {path}: rppd holds {len(instances)} instances of {model_name}, not one")
    instance = _assignments(instances[0])

    # GEOMETRY
    # Only a straight resistor (b = 0) is drawn, for which leff is the drawn length.
    if _lookup(instance, path, "rppd instance length", "l") != "leff" or \
            _lookup(instance, path, "rppd instance width", "w") != "weff":
        raise PassiveError(f"kit model file {path}: the rppd instance is not given L=leff W=weff")
    if not re.fullmatch(r"\(b\+1\)\*l\+\(.*\)\*b", _lookup(parameters, path, "rppd leff", "leff")):
        raise PassiveError(f"kit model file {path}: rppd leff is '{parameters['leff']}', not (b+1)*l+(...)*b")
    width = re.fullmatch(rf"w\+({NUMBER})", _lookup(parameters, path, "rppd weff", "weff"))
    if not width:
        raise PassiveError(f"kit model file {path}: rppd weff is '{parameters['weff']}', not w plus a number")
    # r3_cmc states xw in um and adds it to the weff that the subcircuit already widened.
    offset = float(width.group(1)) + 1e-6 * _number(path, "res_rppd xw", model.get("xw", "0"))
    _refuse_ignored(path, model, R3_IGNORED, f"model {model_name}")
    _refuse_ignored(path, instance, R3_IGNORED, "the rppd instance")
    if _number(path, f"{model_name} scale", model.get("scale", "1")) != 1:
        raise PassiveError(f"kit model file {path}: model {model_name} sets scale, "
                           "which the geometry here does not model")

    # CONTACTS
    if _lookup(model, path, f"{model_name} rc", "rc") != "rz":
        raise PassiveError(f"kit model file {path}: {model_name} rc is '{model['rc']}', not rz")
    if not re.fullmatch(r"rzspec/w(-\(postsim>0\)\*.*)?", _lookup(parameters, path, "rppd rz", "rz")):
        raise PassiveError(f"kit model file {path}: rppd rz is '{parameters['rz']}', not rzspec/w")
    if _number(path, "rppd postsim", parameters.get("postsim", "0")) != 0:
        raise PassiveError(f"kit model file {path}: rppd defaults to postsim on")
    contact = _number(path, "rppd rzspec", _lookup(parameters, path, "rppd rzspec", "rzspec"))
    contacts = []
    for name in ("c1", "c2"):
        count = _number(path, f"rppd {name}", _lookup(instance, path, f"rppd contacts {name}", name))
        if count < 0 or count != int(count):
            raise PassiveError(f"kit model file {path}: rppd {name} is {count:g}, not a whole number of contacts")
        contacts.append(int(count))

    return dict(
        rppd_sheet=_corner_value(folder, RESISTOR_CORNERS, path, f"{model_name} rsh",
                                 _lookup(model, path, f"{model_name} rsh", "rsh")),
        rppd_width_offset=offset,
        rppd_contact=contact,
        rppd_contacts=tuple(contacts),
        rppd_tc1=_number(path, f"{model_name} tc1", _lookup(model, path, f"{model_name} tc1", "tc1")),
        rppd_tc2=_number(path, f"{model_name} tc2", _lookup(model, path, f"{model_name} tc2", "tc2")),
        rppd_contact_tc1=_number(path, f"{model_name} tc1rc", model.get("tc1rc", "0")),
        rppd_contact_tc2=_number(path, f"{model_name} tc2rc", model.get("tc2rc", "0")),
        rppd_tnom=_number(path, f"{model_name} tnom", model.get("tnom", str(R3_TNOM))),
    )


def _cmim(folder):
    path = folder / CAPACITORS
    statements = _statements(_read(path))
    block = _block(path, statements, (".subckt", "cap_cmim"), (".ends",))

    parameters = {}
    for statement in block:
        if statement.lower().startswith(".param"):
            parameters.update(_assignments(statement))
    scale = _number(path, "cap_cmim sf", _lookup(parameters, path, "cap_cmim sf", "sf"))
    capacitors = [statement.split() for statement in block if statement[0] in "cC"]
    if not capacitors:
        raise PassiveError(f"kit model file {path}: cap_cmim holds no capacitor")
    model_names = {tokens[3].lower() for tokens in capacitors if len(tokens) > 3}
    if len(model_names) != 1:
        raise PassiveError(f"kit model file {path}: cap_cmim capacitors name {len(model_names)} models, not one")
    model_name = model_names.pop()
    for tokens in capacitors:
        instance = _assignments(" ".join(tokens))
        if instance.get("l") != "l/sf" or instance.get("w") != "w/sf":
            raise PassiveError(f"kit model file {path}: a cap_cmim capacitor is not given l=l/sf w=w/sf")
        if _number(path, "cap_cmim scale", instance.get("scale", "1")) != 1:
            raise PassiveError(f"kit model file {path}: a cap_cmim capacitor is scaled")

    cards = [statement for statement in statements
             if statement.lower().split()[:2] == [".model", model_name]]
    if len(cards) != 1:
        raise PassiveError(f"kit model file {path} holds {len(cards)} model cards {model_name}, not one")
    model = _assignments(cards[0])
    _refuse_ignored(path, model, CAPACITOR_IGNORED, f"model {model_name}")
    area = _corner_value(folder, CAPACITOR_CORNERS, path, f"{model_name} cj",
                         _lookup(model, path, f"{model_name} cj", "cj"))
    perimeter = _number(path, f"{model_name} cjsw", _lookup(model, path, f"{model_name} cjsw", "cjsw"))

    # The subcircuit hands the model w/sf and l/sf, so cj is per sf squared.
    return dict(cmim_area=area / scale ** 2, cmim_perimeter=perimeter / scale)


@functools.lru_cache(maxsize=8)
def _constants(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PassiveError(f"kit model folder {folder} does not exist")
    return Constants(**_rppd(folder), **_cmim(folder))


def model_folder():
    return tables.kit() / "libs.tech" / "ngspice" / "models"


def constants(folder=None):
    return _constants(str(model_folder() if folder is None else folder))


# INPUT CHECKS
def _value(name, value):
    if value is None:
        raise PassiveError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise PassiveError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise PassiveError(f"{name} must be finite, not {value!r}")
    return value


def _positive(name, value):
    value = _value(name, value)
    if value <= 0:
        raise PassiveError(f"{name} must be positive, not {value!r}")
    return value


def _snap(value):
    return round(value / GRID) * GRID


# RPPD
def _contacts(data, width):
    return sum(data.rppd_contact / width / count for count in data.rppd_contacts if count > 0)


def _temperature_factors(data, temperature):
    rise = temperature - data.rppd_tnom
    return (1 + rise * (data.rppd_tc1 + rise * data.rppd_tc2),
            1 + rise * (data.rppd_contact_tc1 + rise * data.rppd_contact_tc2))


def rppd_resistance(width, length, temperature=27):
    """Resistance in ohms of a straight rppd of drawn width and length (m) at a temperature (degC)."""
    width = _positive("rppd width", width)
    length = _positive("rppd length", length)
    temperature = _value("rppd temperature", temperature)
    data = constants()
    body = data.rppd_sheet * length / (width + data.rppd_width_offset)
    body_factor, contact_factor = _temperature_factors(data, temperature)
    return body * body_factor + _contacts(data, width) * contact_factor


def rppd_length(resistance, width):
    """Drawn length (m, on the 5 nm grid) that gives a resistance at 27 degC and a drawn width."""
    resistance = _positive("rppd resistance", resistance)
    width = _positive("rppd width", width)
    if width < MIN_RPPD * (1 - 1e-9):
        raise BelowMinimumError(f"rppd width {width:g} m is below the {MIN_RPPD * 1e6:g} um minimum")
    data = constants()
    body_factor, contact_factor = _temperature_factors(data, 27)
    contacts = _contacts(data, width) * contact_factor
    if resistance <= contacts:
        raise BelowMinimumError(f"rppd of {resistance:g} ohm cannot be reached at width {width * 1e6:g} um, "
                           f"whose contacts alone give {contacts:g} ohm")
    length = _snap((resistance - contacts) * (width + data.rppd_width_offset) / (data.rppd_sheet * body_factor))
    if length < MIN_RPPD * (1 - 1e-9):
        raise BelowMinimumError(f"rppd of {resistance:g} ohm at width {width * 1e6:g} um needs a length of "
                           f"{length * 1e6:g} um, below the {MIN_RPPD * 1e6:g} um minimum")
    return length


# CAP_CMIM
def cmim_capacitance(width, length):
    """Capacitance in farads of a cap_cmim of drawn width and length (m) at 27 degC."""
    width = _positive("cap_cmim width", width)
    length = _positive("cap_cmim length", length)
    data = constants()
    return data.cmim_area * width * length + 2 * data.cmim_perimeter * (width + length)


def cmim_side(capacitance):
    """Side (m, on the 5 nm grid) of the square cap_cmim nearest a capacitance."""
    capacitance = _positive("cap_cmim capacitance", capacitance)
    data = constants()
    area, perimeter = data.cmim_area, data.cmim_perimeter
    side = _snap((math.sqrt(4 * perimeter ** 2 + area * capacitance) - 2 * perimeter) / area)
    if side < MIN_CMIM * (1 - 1e-9):
        raise BelowMinimumError(f"cap_cmim of {capacitance:g} F needs a side of {side * 1e6:g} um, "
                           f"below the {MIN_CMIM * 1e6:g} um minimum")
    return side


UNIT_CAPACITOR = 3.5e-12  # largest cap_cmim drawn as one piece; larger values are arrays of equal squares


def cmim_array(capacitance):
    """A cap_cmim as (side, count): `count` equal squares that together give `capacitance`."""
    capacitance = _positive("cap_cmim capacitance", capacitance)
    count = max(1, math.ceil(capacitance / UNIT_CAPACITOR - 1e-9))
    return cmim_side(capacitance / count), count
