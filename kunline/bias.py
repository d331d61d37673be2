import math
import numbers

from . import model, passives
from .sizing import GRID

# FIXED CHOICES
FINGER = model.FINGER_WIDTH       # replicas, cascode diodes and the detector use the stages' 4 um finger
LENGTH = model.LENGTH
REFERENCE_FINGER = 2e-6           # reference pair finger
REFERENCE_RATIO = 8               # MB over MA
PMOS_FINGER = 8e-6
PMOS_LENGTH = 1e-6
PMOS_UNITS = 8                    # PMOS fingers of the reference diode; every mirror output is counted in these
DETECT_SHARE = model.DETECT_SHARE  # wake detector current over what its finger carries at the settled gl
SATURATION_MARGIN = model.CASCODE_MARGIN  # V above 2/(gm/ID) for the lower device of each stack at tt
BYPASS_CORNER = 100e6             # Hz, highest corner of a bias node's bypass against its source resistance
GATE_SHARE = 10                   # least cascode bypass over the gate capacitance it serves
RESISTOR_WIDTH = 1e-6
MAX_UNITS = 400                   # a mirror output beyond this is a garbled input, not a design

# Kit facts of sg13_lv_nmos at 0.13 um, tt, 27 C, which tests/test_bias_gen.py measures again:
# at a fixed current density the gate rises by BODY per volt of source above bulk (VSB 0 to
# 0.2 V), a 2 um finger needs NARROW_B more gate voltage than a 4 um finger at MB's density,
# and NARROW more over that at MA's density than at MB's, so the difference of the pair's
# gate voltages grows by NARROW.
BODY = model.BODY_EFFECT
NARROW = 3.3e-3
NARROW_B = 12.4e-3
CASCODE_VDS = 0.4                 # V, about MAC's VDS at tt, where its gate voltage is read
REFERENCE_STEPS = 6
# The tables put MA's drain at M1's drain by the model's rule, about 30 mV above where MAC and
# the PMOS mirror leave it in the bench at tt, and so ask for a larger RREF than the bench needs.
# RREF is scaled by this to centre the stage currents of the bench's tt run on the model's.
REFERENCE_TRIM = 0.986

# Switches, inverters, start-up and wake boost: (width, fingers, length)
FIXED = {
    "msu": (0.5e-6, 1, 10e-6),    # start-up pull-up, weak on purpose
    "msd": (0.5e-6, 1, 0.5e-6),   # start-up detector, a weak copy of MC1
    "msi": (1e-6, 1, LENGTH),     # start-up injector
    "mpd": (2e-6, 1, LENGTH),     # PMOS gate pull-up in power-down
    "mnd": (1e-6, 1, LENGTH),     # pull-downs of the reference gate and the internal nodes
    "mng": (4e-6, 1, LENGTH),     # gl pull-down, discharges the gate line
    "mnb": (1e-6, 1, LENGTH),     # vb3, vc1 and vc2 pull-downs
    "mip": (4e-6, 1, LENGTH),     # PD inverter, drives the termination footer
    "min": (2e-6, 1, LENGTH),
    "mbp": (2e-6, 1, LENGTH),     # wake detector inverter
    "mbn": (1e-6, 1, LENGTH),
    "mbst": (16e-6, 4, LENGTH),   # wake boost into gl
}


class BiasError(ValueError):
    """A design or bias state that bias_gen_sizes cannot size from."""


# INPUT CHECKS
def _number(name, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise BiasError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise BiasError(f"{name} must be positive, not {value!r}")
    return float(value)


def _fingers(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise BiasError(f"{name} must be a whole number of fingers, not {value!r}")
    return int(value)


def _operating(name, op):
    if not isinstance(op, model.devices.Operating):
        raise BiasError(f"the bias state has no operating point for {name}")
    for field in ("vgs", "vds", "current_density", "gm", "gm_id", "cgs", "cgd"):
        _number(f"{name}.{field}", getattr(op, field))
    return op


def _checked(design, state):
    if not isinstance(design, model.Design):
        raise BiasError(f"the design must be a kunline.model.Design, not {type(design).__name__}")
    if not isinstance(state, model.Bias):
        raise BiasError(f"the bias state must be a kunline.model.Bias, not {type(state).__name__}")
    _fingers("first_fingers", design.first_fingers)
    _fingers("second_fingers", design.second_fingers)
    _fingers("sections", design.sections)
    _number("r_shunt", design.r_shunt, positive=False)
    if design.r_shunt < 0:
        raise BiasError(f"r_shunt must not be negative, not {design.r_shunt!r}")
    for name in ("first", "first_cascode", "second", "second_cascode"):
        _operating(name, getattr(state, name))


# DRAWING HELPERS
def _whole(value):
    return math.floor(value + 0.5)


def _units(name, current, unit):
    if not math.isfinite(current / unit):
        raise BiasError(f"{name} needs {current / unit} PMOS units")
    count = _whole(current / unit)
    if not 1 <= count <= MAX_UNITS:
        raise BiasError(f"{name} needs {current / unit:.3g} PMOS units, outside 1 to {MAX_UNITS}")
    return count


def _snap(value):
    return round(round(value / GRID) * GRID, 12)


def _device(values, key, width, fingers, length):
    values[f"{key}_w"] = _snap(width)
    values[f"{key}_ng"] = fingers
    values[f"{key}_l"] = _snap(length)


# REFERENCE
def reference_resistance(current, vds, table):
    """rppd that holds the reference pair at `current` (A) through MA with MA's drain at `vds`.

    MA carries the current in one REFERENCE_FINGER, MB the same current in REFERENCE_RATIO of
    them, and the resistor takes the difference of their gate voltages less MB's body effect.
    MAC is a 4 um finger at the first stage's density, so MA's drain sits at `vds` like M1's.
    MBC runs at MB's lower density, so MB's drain sits higher by the difference of the two
    cascodes' gate voltages less MBC's body effect, and MB's source sits on the resistor's
    drop; both are found together with the resistance. The tables are swept with 4 um
    fingers, so the narrow fingers' threshold shift cancels in the difference only to first
    order, and NARROW adds what is left. REFERENCE_TRIM scales the result.
    """
    density = current / (REFERENCE_FINGER * 1e6)
    try:
        gate_a = table.vgs_for(vds, density, "id")
        gate_b = table.vgs_for(vds, density / REFERENCE_RATIO, "id")
        cascode_a = table.vgs_for(CASCODE_VDS, current / (FINGER * 1e6), "id")
        drain_b = vds + (cascode_a - gate_b - NARROW_B) / (1 + BODY)
        for _ in range(REFERENCE_STEPS):
            resistance = (gate_a - gate_b + NARROW) / (1 + BODY) / current
            gate_b = table.vgs_for(drain_b - resistance * current, density / REFERENCE_RATIO, "id")
        resistance = (gate_a - gate_b + NARROW) / (1 + BODY) / current
    except model.ModelError as error:
        raise BiasError(f"the reference pair is off the tables: {error}") from None
    return REFERENCE_TRIM * resistance


def bias_gen_sizes(design, state):
    """Drawn values of bias_gen for a design and its bias state at tt.

    Rules:

    - The replicas of M1 and M3 have the stage's finger count over model.REPLICA_RATIO,
      rounded half up, at least one finger, and the cascode copies M2R and M4R equal them.
      The M1 replica has at least model.WAKE_REPLICA_FINGERS, because it charges the gate
      line and the input block after power-down.
    - The reference current is one 4 um finger of the first stage's current density at tt.
      It runs through a single 2 um finger (MA) and eight of them (MB), both cascoded by vc1.
      MA's cascode (MAC) is one 4 um finger, so MA's drain sits where M1's does and MA stays
      in saturation; MB's cascode (MBC) is drawn like MB.
    - The PMOS mirror is drawn in units of 8 um by 1 um. The reference diode and its twin
      have PMOS_UNITS each, and each output has the units that carry its branch's current at
      the stage's tt density: the M1 replica, the M3 replica, one finger of M2 (MC1) and of M4
      (MC2) as the cascode diodes, and the wake detector at DETECT_SHARE of its finger.
    - RREF comes from the tables: the gate voltages of MA and MB at their densities, MA's
      drain at the M1 replica's VDS and MB's where MBC puts it, corrected for the narrow
      fingers and less MB's body effect, over the reference current, and scaled by
      REFERENCE_TRIM.
    - RC1 and RC2 put the source of each cascode diode, and so the drain of M1 and M3, at
      2/(gm/ID) of the stage plus SATURATION_MARGIN at tt.
    - Each bypass has its corner at BYPASS_CORNER against the node's source resistance:
      the termination shunt for gl (the shunt must see ground over the band), 1/gm of the
      M3 replica for vb3, and the cascode diode with its source resistor for vc1 and vc2.
      vc1 and vc2 carry at least GATE_SHARE times the gate capacitance of the cascodes
      they serve. Capacitors above passives.UNIT_CAPACITOR are arrays of equal squares.
    - Switches, inverters, the start-up and the wake boost have the fixed sizes of FIXED.
    """
    _checked(design, state)
    table = model.grid(model.NMOS, model.Corner("tt", "tt", 1.2, 27))
    first, second = state.first, state.second

    # REPLICAS
    replica_first = max(model.WAKE_REPLICA_FINGERS, _whole(design.first_fingers / model.REPLICA_RATIO))
    replica_second = max(1, _whole(design.second_fingers / model.REPLICA_RATIO))

    # REFERENCE AND MIRROR
    current = first.current_density * FINGER * 1e6
    unit = current / PMOS_UNITS
    first_replica_current = first.current_density * replica_first * FINGER * 1e6
    second_replica_current = second.current_density * replica_second * FINGER * 1e6
    cascode_current = second.current_density * FINGER * 1e6
    units = {
        "mpa": PMOS_UNITS,
        "mpb": PMOS_UNITS,
        "mp1": _units("the M1 replica", first_replica_current, unit),
        "mp3": _units("the M3 replica", second_replica_current, unit),
        "mpc1": _units("the vc1 diode", current, unit),
        "mpc2": _units("the vc2 diode", cascode_current, unit),
        "mpdet": _units("the wake detector", DETECT_SHARE * current, unit),
    }

    # CASCODE LEVELS
    drain_first = 2 / first.gm_id + SATURATION_MARGIN
    drain_second = 2 / second.gm_id + SATURATION_MARGIN
    resistance_c1 = drain_first / (units["mpc1"] * unit)
    resistance_c2 = drain_second / (units["mpc2"] * unit)
    resistance_ref = reference_resistance(current, drain_first, table)

    # BYPASS
    def bypass(resistance):
        return 1 / (2 * math.pi * BYPASS_CORNER * resistance)

    gate_line_source = design.r_shunt if design.r_shunt > 0 else 1 / (first.gm * replica_first * FINGER * 1e6)
    gate_first = (state.first_cascode.cgs + state.first_cascode.cgd) * design.first_width * 1e6 * design.sections
    gate_second = (state.second_cascode.cgs + state.second_cascode.cgd) * design.second_width * 1e6 \
        * 2 * design.sections
    diode1 = 1 / (state.first_cascode.gm * FINGER * 1e6) + resistance_c1
    diode2 = 1 / (state.second_cascode.gm * FINGER * 1e6) + resistance_c2
    capacitors = {
        "cgl": bypass(gate_line_source),
        "cb3": bypass(1 / (second.gm * replica_second * FINGER * 1e6)),
        "cc1": max(bypass(diode1), GATE_SHARE * gate_first),
        "cc2": max(bypass(diode2), GATE_SHARE * gate_second),
    }

    # DRAWN VALUES
    values = {}
    _device(values, "ma", REFERENCE_FINGER, 1, LENGTH)
    _device(values, "mb", REFERENCE_FINGER * REFERENCE_RATIO, REFERENCE_RATIO, LENGTH)
    _device(values, "mac", FINGER, 1, LENGTH)
    _device(values, "m1r", replica_first * FINGER, replica_first, LENGTH)
    _device(values, "m3r", replica_second * FINGER, replica_second, LENGTH)
    _device(values, "mc", FINGER, 1, LENGTH)
    for key, count in units.items():
        _device(values, key, count * PMOS_FINGER, count, PMOS_LENGTH)
    for key, (width, fingers, length) in FIXED.items():
        _device(values, key, width, fingers, length)
    for key, resistance in (("rref", resistance_ref), ("rc1", resistance_c1), ("rc2", resistance_c2)):
        try:
            values[f"{key}_l"] = passives.rppd_length(resistance, RESISTOR_WIDTH)
        except passives.PassiveError as error:
            raise BiasError(f"{key}: {error}") from None
        values[f"{key}_w"] = RESISTOR_WIDTH
    for key, capacitance in capacitors.items():
        try:
            side, count = passives.cmim_array(capacitance)
        except passives.PassiveError as error:
            raise BiasError(f"{key}: {error}") from None
        values[f"{key}_w"] = values[f"{key}_l"] = side
        values[f"{key}_m"] = count
    return values
