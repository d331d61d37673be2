import itertools
import json
import math
import os
import shutil
import tempfile
import time
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import bias, devices, equivalent, model, passives, target as targets
from .model import Design, ModelError
from .sizing import MIN_RPPD

GENERATOR = "kunline size (kunline/sizer.py)"

# SEARCH SPACE
# Kinds as Optuna takes them. The first stage sits on the mirror axis, so its finger count
# must be even (see layout/draw.py).
KINDS = {
    "first_fingers": "even", "second_fingers": "int", "first_gm_id": "float", "second_gm_id": "float",
    "r1": "float", "ld1": "log", "cc": "float", "rg": "float", "lg": "log", "ld2": "float",
    "z0_gate": "float", "z0_drain": "float", "padding": "float", "c_decouple": "float", "c_damped": "float",
    "r_damp": "log", "r_filter": "float", "c_filter": "float",
}
FIXED = {"rb": 5e3}
SIGNIFICANT = 4

# The budget design of the architecture (Budgets: Gain, Current) for the reference target.
# Every search starts from it, scaled to the target and the section count.
START = {
    "sections": 3, "first_fingers": 16, "second_fingers": 16, "first_gm_id": 8.0, "second_gm_id": 8.0,
    "r1": 120.0, "ld1": 2e-9, "cc": 0.8e-12, "rg": 100.0, "lg": 0.3e-9, "ld2": 0.3e-9,
    "z0_gate": 50.0, "z0_drain": 50.0, "padding": 0.1, "c_decouple": 20e-12, "c_damped": 40e-12, "r_damp": 2.0,
    "r_filter": 10.0, "c_filter": 20e-12,
}

# The sizing committed before the M1 replica was enlarged for the wake-up, which meets the
# reference target. Every search starts from it too, scaled to the target and the section count.
EARLIER = {
    "sections": 3, "first_fingers": 22, "second_fingers": 18, "first_gm_id": 9.379, "second_gm_id": 8.901,
    "r1": 96.6, "ld1": 2.78e-9, "cc": 0.5231e-12, "rg": 62.64, "lg": 0.2307e-9, "ld2": 0.1659e-9,
    "z0_gate": 46.61, "z0_drain": 50.39, "padding": 1.081, "c_decouple": 50.6e-12, "c_damped": 74.75e-12,
    "r_damp": 1.717, "r_filter": 10.78, "c_filter": 10.88e-12,
}

# BOUNDS
# Ranges of the reference target (1 to 8 GHz, 50 ohm ports, cutoff ratio 2, 5 ohm supply
# impedance, 1.2 V and 36 mA), which each bound scales to the target by its own rule.
REFERENCE = {"low": 1e9, "high": 8e9, "port_resistance": 50.0, "cutoff_ratio": 2.0, "zvdd_max": 5.0,
             "vdd": 1.2, "current": 36e-3}
RANGES = {
    "first_gm_id": (6.0, 16.0), "second_gm_id": (6.0, 16.0),
    "r1": (60.0, 300.0), "rg": (50.0, 300.0), "z0_gate": (45.0, 55.0), "z0_drain": (45.0, 55.0),
    "ld1": (0.3e-9, 3e-9), "lg": (0.1e-9, 1.5e-9), "ld2": (0.0, 1e-9),
    "cc": (0.3e-12, 1.5e-12),
    "padding": (0.0, 3.0),
    "c_decouple": (5e-12, 60e-12), "c_damped": (5e-12, 80e-12), "c_filter": (2e-12, 30e-12),
    "r_damp": (1.5, 10.0), "r_filter": (1.5, 30.0),   # the lower ends are the least rppd drawn 160 um wide
}
SCALES = {"r1": "resistance", "rg": "resistance", "z0_gate": "resistance", "z0_drain": "resistance",
          "ld1": "inductance", "lg": "inductance", "ld2": "inductance", "cc": "coupling",
          "c_decouple": "bypass", "c_damped": "bypass", "c_filter": "bypass",
          "r_damp": "damping", "r_filter": "filter"}
UNITS = {"first_gm_id": ("1/V", 1.0), "second_gm_id": ("1/V", 1.0), "r1": ("ohm", 1.0), "rg": ("ohm", 1.0),
         "z0_gate": ("ohm", 1.0), "z0_drain": ("ohm", 1.0), "r_damp": ("ohm", 1.0), "r_filter": ("ohm", 1.0),
         "ld1": ("nH", 1e-9), "lg": ("nH", 1e-9), "ld2": ("nH", 1e-9), "cc": ("pF", 1e-12),
         "c_decouple": ("pF", 1e-12), "c_damped": ("pF", 1e-12), "c_filter": ("pF", 1e-12)}
LOAD_GM_ID = 16.0         # the highest gm/ID of the search has the least gate load per um
FINGER_SPAN = 10          # the least stage has a tenth of the largest's fingers
LEAST_FINGERS = {"first_fingers": 2, "second_fingers": 1}

# Drawn widths of the resistors, tried in this order until the length reaches the kit's minimum
R1_WIDTHS = (6e-6, 10e-6)
RG_WIDTHS = (2e-6, 4e-6)
RB_WIDTH = 0.5e-6


class SizerError(ValueError):
    pass


class WriteError(Exception):
    """The sizing or its deck could not be written where asked."""


# CONSTRAINTS
@dataclass(frozen=True)
class Constraint:
    """One held figure: `value` must not fall below a minimum or rise above a maximum."""

    name: str
    figure: str
    limit: float
    sense: str   # "min" or "max"
    scale: float  # a unit of violation, so that different figures weigh alike
    corner: str = ""
    corners: tuple = ()  # where the row holds; empty for every corner
    margin: float = 0.0  # already inside `limit`, towards the met side

    def __post_init__(self):
        if self.sense not in ("min", "max"):
            raise SizerError(f"constraint {self.name}: sense must be min or max, not {self.sense!r}")
        if not (isinstance(self.scale, (int, float)) and math.isfinite(self.scale) and self.scale > 0):
            raise SizerError(f"constraint {self.name}: scale must be positive, not {self.scale!r}")
        if not math.isfinite(self.limit):
            raise SizerError(f"constraint {self.name}: limit must be finite, not {self.limit!r}")
        if not (isinstance(self.margin, (int, float)) and math.isfinite(self.margin) and self.margin >= 0):
            raise SizerError(f"constraint {self.name}: margin must be zero or more, not {self.margin!r}")

    def holds_at(self, corner):
        return not self.corners or corner in self.corners

    def violation(self, value):
        """Positive when missed, in units of `scale`; zero or negative when met."""
        if value is None or not math.isfinite(value):
            return math.inf
        excess = self.limit - value if self.sense == "min" else value - self.limit
        return excess / self.scale

    def describe(self, value):
        word = "at least" if self.sense == "min" else "at most"
        where = f" at {self.corner}" if self.corner else ""
        shown = "no value" if value is None else f"{value:.4g}"
        bound = f"{self.limit:.4g}"
        if self.margin:
            specified = self.limit - self.margin if self.sense == "min" else self.limit + self.margin
            sign = "+" if self.sense == "min" else "-"
            bound = f"{specified:.4g} {sign} margin {self.margin:.4g} = {bound}"
        return f"{self.name}{where}: {self.figure} = {shown}, must be {word} {bound}"


DESIGN_SCALES = {"headroom_min_v": 0.05, "footer_drop_mv": 2.0, "termination_c_ratio": 0.1, "zvdd_max_ohm": 1.0,
                 "loop_margin_ohm": 10.0, "rout_min_ohm": 10.0, "cutoff_ratio": 0.1}
ROW_SCALES = {"dB": 0.5, "deg": 1.0, "mA": 1.0}


def constraints(target):
    """Every constraint the sizer holds at each corner: the binding rows with their margins, then the design's."""
    held = []
    for row in target.rows:
        margin = target.margins[row.name]
        figure = row.figure.split(".", 1)[1]
        if row.unit not in ROW_SCALES:
            raise SizerError(f"row {row.name} has unit {row.unit!r}, for which the sizer knows no scale "
                             f"(known: {', '.join(ROW_SCALES)})")
        scale = ROW_SCALES[row.unit]
        if row.minimum is not None:
            held.append(Constraint(row.name, figure, row.minimum + margin, "min", scale, corners=row.corners,
                                   margin=margin))
        if row.maximum is not None:
            held.append(Constraint(row.name, figure, row.maximum - margin, "max", scale, corners=row.corners,
                                   margin=margin))
    limits = target.constraints
    held += [
        Constraint("headroom", "headroom_min_v", limits.headroom_min, "min", DESIGN_SCALES["headroom_min_v"]),
        Constraint("footer_drop", "footer_drop_mv", model.FOOTER_LIMIT * 1e3, "max", DESIGN_SCALES["footer_drop_mv"]),
        Constraint("termination_capacitance", "termination_c_ratio", 1.0, "max", DESIGN_SCALES["termination_c_ratio"]),
        Constraint("supply_impedance", "zvdd_max_ohm", limits.zvdd_max, "max", DESIGN_SCALES["zvdd_max_ohm"]),
        Constraint("gate_loop", "loop_margin_ohm", limits.loop_margin_min, "min", DESIGN_SCALES["loop_margin_ohm"]),
        Constraint("output_resistance", "rout_min_ohm", limits.rout_min, "min", DESIGN_SCALES["rout_min_ohm"]),
        Constraint("cutoff", "cutoff_ratio", limits.cutoff_ratio, "min", DESIGN_SCALES["cutoff_ratio"]),
    ]
    return held


def _corner(corner):
    return model.Corner(corner.name, corner.process, corner.vdd, corner.temp)


def _fixture(target):
    fixture = target.fixture
    return model.Fixture(port_resistance=fixture.port_resistance, dc_block=fixture.dc_block,
                         needle_inductance=fixture.needle_inductance, needle_resistance=fixture.needle_resistance)


def predict(design, target):
    """Predicted figures at every corner of the target, by corner name."""
    frequencies = target.band.frequencies
    fixture = _fixture(target)
    sigmas = target.constraints.imbalance_sigmas
    return {corner.name: model.evaluate(design, _corner(corner), frequencies, fixture, sigmas)
            for corner in target.corners}


def judge(predictions, held):
    """Worst violation of each constraint over the corners, with the figure and corner that gave it."""
    if not predictions:
        raise SizerError("there are no predictions to judge")
    results = []
    for constraint in held:
        worst = None
        for corner, prediction in predictions.items():
            if not constraint.holds_at(corner):
                continue
            if constraint.figure not in prediction.figures:
                raise SizerError(f"the model does not predict {constraint.figure} for row {constraint.name}")
            value = prediction.figures[constraint.figure]
            violation = constraint.violation(value)
            if worst is None or violation > worst[0]:
                worst = (violation, value, corner)
        if worst is None:
            raise SizerError(f"row {constraint.name} holds at none of the predicted corners")
        results.append((constraint, worst[0], worst[1], worst[2]))
    return results


def supply_objective(predictions):
    """Largest supply current over the corners; a corner without a finite figure makes it infinite."""
    currents = [prediction.figures.get("idd_ma") for prediction in predictions.values()]
    if not currents or any(value is None or not math.isfinite(value) for value in currents):
        return math.inf
    return max(currents)


# SEARCH
def _round(value):
    if value == 0:
        return 0.0
    return float(f"{value:.{SIGNIFICANT}g}")


def design_from(parameters, termination):
    values = {"sections": int(parameters["sections"])}
    for name, kind in KINDS.items():
        value = parameters[name]
        values[name] = int(value) if kind in ("int", "even") else _round(float(value))
    values.update(FIXED)
    values.update(termination)
    return Design(**values)


# BOUNDS FROM THE TARGET
@dataclass(frozen=True)
class Bound:
    """A search range as the target sets it, with the rule and numbers that gave each end."""

    name: str
    low: float
    high: float
    kind: str
    low_rule: str
    high_rule: str
    scale: float = 1.0    # of the reference range, also applied to the budget design

    @property
    def met(self):
        return self.low <= self.high

    def shown(self, value):
        unit, size = UNITS.get(self.name, ("", 1.0))
        return f"{value / size:.4g}{' ' if unit else ''}{unit}"

    def describe(self):
        if self.met:
            return (f"{self.name} from {self.shown(self.low)} ({self.low_rule}) to {self.shown(self.high)} "
                    f"({self.high_rule})")
        return (f"{self.name}: the least, {self.shown(self.low)} ({self.low_rule}), lies above the most, "
                f"{self.shown(self.high)} ({self.high_rule})")


class Unmeetable(SizerError):
    """The target sets search ranges whose least value lies above their most."""

    def __init__(self, bounds):
        self.bounds = bounds
        count = len(bounds)
        super().__init__(f"the target sets {count} search bound{'' if count == 1 else 's'} that cannot be met")

    def lines(self):
        return [bound.describe() for bound in self.bounds]


def supply_current_bound(target):
    """The supply-current row's limit less its margin, in A."""
    for row in target.rows:
        if row.name_in_bench == "idd_ma" and row.maximum is not None:
            return target.bound(row.name) * 1e-3
    raise SizerError(f"target file {target.path} holds no supply-current row (idd_ma), so the filter resistor "
                     "has no bound")


def gate_load_per_um():
    """Cgs + 2 Cgd of M1 per um at tt, 27 C and the search's highest gm/ID, the least gate load it can have."""
    op = devices.lookup(model.NMOS, "tt", 27, LOAD_GM_ID, model.REFERENCE_VDS, model.LENGTH)
    return op.cgs + 2 * op.cgd


def largest_section(resistance, cutoff_ratio, high):
    """Section capacitance whose cutoff at `resistance` is `cutoff_ratio` times `high`."""
    return 1.0 / (math.pi * resistance * cutoff_ratio * high)


def least_drawable(widths):
    """The least rppd that the widest of `widths` draws at the kit's least length, rounded up to 4 figures."""
    value = passives.rppd_resistance(max(widths), MIN_RPPD)
    step = 10.0 ** (math.floor(math.log10(value)) - SIGNIFICANT + 1)
    return math.ceil(value / step) * step


def scales(target):
    """Factor and rule of each scale that takes a reference range to the target."""
    reference, band, limits = REFERENCE, target.band, target.constraints
    resistance = target.fixture.port_resistance
    section = largest_section(resistance, limits.cutoff_ratio, band.high)
    reference_section = largest_section(reference["port_resistance"], reference["cutoff_ratio"], reference["high"])
    inductance = resistance ** 2 * section
    reference_inductance = reference["port_resistance"] ** 2 * reference_section
    current = supply_current_bound(target)
    return {
        "section": (section / reference_section,
                    f"1/(pi R k f_high) = {section * 1e15:.4g} fF over {reference_section * 1e15:.4g} fF"),
        "resistance": (resistance / reference["port_resistance"],
                       f"R = {resistance:.4g} ohm over {reference['port_resistance']:g} ohm"),
        "inductance": (inductance / reference_inductance,
                       f"R/(pi k f_high) = {inductance * 1e9:.4g} nH over {reference_inductance * 1e9:.4g} nH"),
        "coupling": (reference["low"] / band.low, f"{reference['low'] / 1e9:g} GHz over f_low = {band.low / 1e9:.4g} GHz"),
        "bypass": (reference["low"] * reference["zvdd_max"] / (band.low * limits.zvdd_max),
                   f"{reference['low'] / 1e9:g} GHz x {reference['zvdd_max']:g} ohm over f_low x zvdd_max = "
                   f"{band.low / 1e9:.4g} GHz x {limits.zvdd_max:.4g} ohm"),
        "damping": (limits.zvdd_max / reference["zvdd_max"],
                    f"zvdd_max = {limits.zvdd_max:.4g} ohm over {reference['zvdd_max']:g} ohm"),
        "filter": (target.vdd / current / (reference["vdd"] / reference["current"]),
                   f"VDD / supply-current bound = {target.vdd:.4g} V / {current * 1e3:.4g} mA over "
                   f"{reference['vdd']:g} V / {reference['current'] * 1e3:g} mA"),
    }


def bounds(target):
    """Every search range that the target sets, by name, the section count first."""
    if target.sections is None:
        raise SizerError(f"target file {target.path} has no [search] table, so the section count has no range")
    factors = scales(target)
    found = {}

    def add(name, low, high, low_rule, high_rule, scale=1.0):
        kind = KINDS.get(name, "int")
        if kind not in ("int", "even"):
            low, high = _round(low), _round(high)
        found[name] = Bound(name, low, high, kind, low_rule, high_rule, scale)

    least, most = target.sections
    add("sections", least, most, "search.sections", "search.sections")

    # DEVICES: the largest stage's gate load fills the largest section
    section = largest_section(target.fixture.port_resistance, target.constraints.cutoff_ratio, target.band.high)
    finger = model.FINGER_WIDTH * 1e6 * gate_load_per_um()
    fill = section / finger
    for name, step in (("first_fingers", 2), ("second_fingers", 1)):
        high = math.floor(fill / step) * step
        low = max(LEAST_FINGERS[name], math.ceil(high / FINGER_SPAN / step) * step)
        add(name, low, high, f"a tenth of the most, at least {LEAST_FINGERS[name]}",
            f"{fill:.4g} fingers of {finger * 1e15:.4g} fF fill 1/(pi R k f_high) = {section * 1e15:.4g} fF",
            factors["section"][0])

    # SCALED REFERENCE RANGES
    for name, (low, high) in RANGES.items():
        scale, rule = factors.get(SCALES.get(name), (1.0, "any target"))
        unit, size = UNITS.get(name, ("", 1.0))
        low_text, high_text = (f"{value / size:.4g} {unit} times {rule}" for value in (low, high))
        if name in ("r_damp", "r_filter"):
            add(name, low, high * scale, "least rppd drawn 160 um wide", high_text, scale)
        elif name in SCALES:
            add(name, low * scale, high * scale, low_text, high_text, scale)
        else:
            add(name, low, high, rule, rule)

    # Resistors drawn in rppd start at what their widest width draws at the least length.
    for name, widths in DRAWN_WIDTHS.items():
        drawable = least_drawable(widths)
        if drawable > found[name].low:
            found[name] = replace(found[name], low=drawable,
                                  low_rule=f"least rppd drawn {max(widths) * 1e6:g} um wide")
    return {name: found[name] for name in ("sections", *KINDS)}


def space(target):
    """The target's search ranges; refuses a target that sets one that cannot be met."""
    found = bounds(target)
    missed = [bound for bound in found.values() if not bound.met]
    if missed:
        raise Unmeetable(missed)
    return found


def scaled_start(design, space_bounds, sections, to_target=True):
    """A start design moved to `sections` cells at its own current and, with `to_target`, to the target.

    The fingers are shared among the cells so that the current stays, and the padding keeps
    the section capacitance, scaled to the target's largest section. Every other value takes
    the scale of its bound. Values end inside their bounds.
    """
    def clipped(name, value):
        if KINDS[name] not in ("int", "even"):
            value = _round(value)
        return min(max(value, space_bounds[name].low), space_bounds[name].high)

    parameters = {"sections": sections}
    share = design["sections"] / sections
    for name in ("first_fingers", "second_fingers"):
        step = 2 if KINDS[name] == "even" else 1
        parameters[name] = clipped(name, round(design[name] * share / step) * step)
    section_scale = space_bounds["first_fingers"].scale if to_target else 1.0
    capacitance = (1 + design["padding"]) * design["first_fingers"] * section_scale
    parameters["padding"] = clipped("padding", capacitance / parameters["first_fingers"] - 1)
    for name in KINDS:
        if name not in parameters:
            parameters[name] = clipped(name, design[name] * (space_bounds[name].scale if to_target else 1.0))
    return {name: parameters[name] for name in ("sections", *KINDS)}


# GATE TERMINATION
@dataclass(frozen=True)
class _Many:
    """Termination values as arrays, one entry for each grid point and frequency."""

    termination_widths: tuple
    rf: np.ndarray
    c_termination: np.ndarray
    r_shunt: np.ndarray

TERMINATION_FINGERS = tuple(range(4, 41, 2))
TERMINATION_RATIOS = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
TERMINATION_FEEDBACK = (200.0, 300.0, 500.0, 800.0, 1200.0, 2000.0, 3000.0, 5000.0)
TERMINATION_COUPLING = (5e-12, 10e-12, 20e-12)
TERMINATION_SHUNT = (0.0, 60.0, 80.0, 100.0, 130.0, 170.0, 250.0)
TERMINATION_POINTS = 5


TERMINATION_SHARE_DB = 3.0  # the termination alone reflects this much below the held S11


def _termination_goal(target):
    rows = [row for row in target.rows if row.figure.endswith("s11_max_db")]
    if not rows:
        raise SizerError("the target holds no S11 row, so the gate termination has no reflection goal")
    bound = rows[0].maximum - target.margins[rows[0].name]
    return 10 ** ((bound - TERMINATION_SHARE_DB) / 20)


def size_termination(target):
    """Inverter, feedback, coupling and shunt of the gate termination, apart from the rest.

    Its trip point and current hang on nothing else, so a grid picks the values with the
    least shunt loading whose reflection against the port resistance, over the band at
    every corner, stays within its goal. Its capacitance must fit in half of the largest
    section that the cutoff bound allows, and its footer must drop no more than the
    footer limit.
    """
    resistance = target.fixture.port_resistance
    largest = 1.0 / (math.pi * resistance * target.constraints.cutoff_ratio * target.band.high)
    points = np.linspace(target.band.low, target.band.high, TERMINATION_POINTS)
    corners = [_corner(corner) for corner in target.corners]
    base = dict(START, **FIXED)
    grid = np.array(list(itertools.product(TERMINATION_FINGERS, TERMINATION_FEEDBACK, TERMINATION_COUPLING,
                                           TERMINATION_SHUNT)))
    fingers, feedback, coupling, shunt = (np.repeat(grid[:, column], len(points)) for column in range(4))
    frequencies = np.tile(points, len(grid))
    candidates = []
    for ratio in TERMINATION_RATIOS:
        worst = np.zeros(len(grid))
        fits = np.ones(len(grid), dtype=bool)
        currents = np.zeros(len(grid))
        for corner in corners:
            probe = Design(**base, termination_fingers=1, termination_ratio=ratio, rf=1e3,
                           c_termination=TERMINATION_COUPLING[0], r_shunt=0.0)
            nmos, pmos, _, unit_current, drop = model.termination_point(probe, corner, corner.vdd)
            width = fingers * model.TERMINATION_FINGER_WIDTH
            many = _Many(termination_widths=(width, width * ratio), rf=feedback, c_termination=coupling,
                         r_shunt=shunt)
            state = model.Bias(term_n=nmos, term_p=pmos, footer_drop=drop,
                               footer_um=model.footer_resistance_um(corner, corner.vdd) / model.FOOTER_RATIO)
            admittance = model.termination_admittance(many, state, frequencies)
            impedance = 1.0 / admittance
            reflection = np.abs((impedance - resistance) / (impedance + resistance)).reshape(len(grid), -1)
            worst = np.maximum(worst, reflection.max(axis=1))
            capacitance = (admittance.imag / (2 * np.pi * frequencies)).reshape(len(grid), -1)[:, -1]
            fits &= capacitance <= largest / 2
            # The footer drop follows the trip point alone, which the width ratio sets.
            fits &= drop <= model.FOOTER_LIMIT
            currents = np.maximum(currents, unit_current * grid[:, 0])
        for index in np.nonzero(fits)[0]:
            candidates.append((round(float(worst[index]), 3), float(currents[index]), int(grid[index, 0]), ratio,
                               float(grid[index, 1]), float(grid[index, 2]), float(grid[index, 3])))
    if not candidates:
        raise SizerError("no gate termination on the grid fits its capacitance into the end section")
    # Within the reflection goal, the least shunt loading keeps most of the current-reuse
    # termination's noise benefit (a shunt of 0 means none), then the least current.
    goal = _termination_goal(target)
    meeting = [candidate for candidate in candidates if candidate[0] <= goal]
    if meeting:
        best = min(meeting, key=lambda c: (-(math.inf if c[6] == 0 else c[6]), c[1], c[2:]))
    else:
        best = min(candidates)
    return {"termination_fingers": best[2], "termination_ratio": best[3], "rf": best[4], "c_termination": best[5],
            "r_shunt": best[6]}


def start_parameters(target, space_bounds):
    """The target's [start] design as search parameters: the section count and every searched value, in range."""
    start = target.start
    names = ("sections", *KINDS)
    unknown = sorted(set(start) - set(names))
    if unknown:
        raise SizerError(f"target file {target.path}: start.{unknown[0]} is not a search parameter")
    missing = [name for name in names if name not in start]
    if missing:
        raise SizerError(f"target file {target.path}: [start] has no {missing[0]}")
    parameters = {}
    for name in names:
        bound, value = space_bounds[name], start[name]
        if not bound.low <= value <= bound.high:
            raise SizerError(f"target file {target.path}: start.{name} = {value:g} lies outside {bound.low:.4g} "
                             f"to {bound.high:.4g}")
        if bound.kind in ("int", "even"):
            if value != int(value) or (bound.kind == "even" and int(value) % 2):
                wanted = "an even whole number" if bound.kind == "even" else "a whole number"
                raise SizerError(f"target file {target.path}: start.{name} = {value:g} must be {wanted}")
            value = int(value)
        parameters[name] = value
    return parameters


def _suggest(trial, space_bounds):
    parameters = {}
    for name in KINDS:
        bound = space_bounds[name]
        if bound.kind in ("int", "even"):
            parameters[name] = trial.suggest_int(name, int(bound.low), int(bound.high),
                                                 step=2 if bound.kind == "even" else 1)
        else:
            parameters[name] = trial.suggest_float(name, bound.low, bound.high, log=bound.kind == "log")
    return parameters


@dataclass
class Outcome:
    design: Design
    predictions: dict
    judged: list
    supply: float
    trials: int
    seed: int
    seconds: float
    deck: Path = None
    screen: int = 0          # trials given to each section count before the rest go to the best
    screened: dict = None    # section count: its standing after the screen
    chosen: int = None       # the section count that took the rest
    bounds: dict = None
    n_opt: float = None

    @property
    def met(self):
        return all(violation <= 0 for _, violation, _, _ in self.judged)

    def misses(self):
        return [replace(constraint, corner=corner).describe(value)
                for constraint, violation, value, corner in self.judged if violation > 0]


FAILED = 1e3  # violation given to every constraint of a design the model cannot bias


def feasible(trial):
    return trial.value is not None and all(value <= 0 for value in trial.constraints.values())


# STAGED SEARCH
SCREEN_SHARE = 0.3        # of the trials, shared evenly among the section counts
SCREEN_TRIALS = 40        # at most for each count
STARTUP_TRIALS = 10       # random trials of each count's sampler, after its start designs


# PROGRESS
PROGRESS_STEP = 50


class Progress:
    """Optuna callback that reports the search after every `step` trials and after the last."""

    def __init__(self, total, write, step=PROGRESS_STEP):
        self.total = total
        self.write = write
        self.step = step
        self.done = 0
        self.feasible = 0
        self.best = None

    def __call__(self, study, trial):
        self.done += 1
        if feasible(trial):
            self.feasible += 1
            if self.best is None or trial.value < self.best:
                self.best = trial.value
        if self.done % self.step == 0 or self.done == self.total:
            self.write(self.line())

    def line(self):
        if self.best is None:
            found = "none feasible so far"
        else:
            found = f"{self.feasible} feasible, best worst-corner supply current {self.best:.2f} mA"
        return f"kunline: {self.done} of {self.total} trials, {found}"


def search(target, trials, seed, report=None):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    space_bounds = space(target)
    counts = list(range(int(space_bounds["sections"].low), int(space_bounds["sections"].high) + 1))
    if seed < 0:
        raise SizerError(f"the seed must be zero or more, not {seed}")
    if trials < len(counts):
        raise SizerError(f"{trials} trial{'' if trials == 1 else 's'} cannot screen the {len(counts)} section "
                         f"counts from {counts[0]} to {counts[-1]}; give at least {len(counts)}")
    held = constraints(target)
    start = time.perf_counter()
    termination = size_termination(target)
    known = start_parameters(target, space_bounds) if target.start else None

    def objective(sections):
        def evaluate(trial):
            design = design_from(dict(_suggest(trial, space_bounds), sections=sections), termination)
            try:
                predictions = predict(design, target)
            except ModelError as error:
                for index, constraint in enumerate(held):
                    trial.set_constraint(f"{index:02d}_{constraint.name}", FAILED)
                trial.set_user_attr("error", str(error))
                return FAILED
            judged = judge(predictions, held)
            for index, (constraint, violation, _, _) in enumerate(judged):
                trial.set_constraint(f"{index:02d}_{constraint.name}", _round(min(violation, FAILED)))
            return _round(supply_objective(predictions))
        return evaluate

    callbacks = [Progress(trials, report)] if report else None
    screen = trials if len(counts) == 1 else _screen_trials(trials, len(counts))
    studies = {}
    for sections in counts:
        sampler = optuna.samplers.TPESampler(seed=_count_seed(seed, sections), multivariate=True,
                                             n_startup_trials=STARTUP_TRIALS)
        study = optuna.create_study(direction="minimize", sampler=sampler)
        for parameters in starts(space_bounds, sections, known):
            study.enqueue_trial(_without_count(parameters))
        study.optimize(objective(sections), n_trials=screen, n_jobs=1, callbacks=callbacks)
        studies[sections] = study

    screened = {sections: _standing(study) for sections, study in studies.items()}
    chosen = choose(screened)
    rest = trials - screen * len(counts)
    if report and len(counts) > 1:
        report(f"kunline: screen of {screen} trial{'' if screen == 1 else 's'} for each section count: "
               + ", ".join(f"{sections} {_shown(standing)}" for sections, standing in screened.items())
               + (f"; {rest} more for {chosen} sections" if rest else ""))
    if rest:
        # The best trial of every other count, its fingers shared among the chosen count's cells,
        # comes first, so that what the screen found elsewhere is not lost.
        for sections in counts:
            if sections != chosen:
                best = _best(studies[sections])
                if best is not None:
                    moved = scaled_start(dict(best.params, sections=sections), space_bounds, chosen, to_target=False)
                    studies[chosen].enqueue_trial(_without_count(moved))
        studies[chosen].optimize(objective(chosen), n_trials=rest, n_jobs=1, callbacks=callbacks)

    # BEST: the lowest supply among trials that meet everything, else the least total violation
    finished = [(sections, trial) for sections, study in studies.items() for trial in study.trials
                if trial.value is not None]
    meeting = [(sections, trial) for sections, trial in finished if feasible(trial)]
    if meeting:
        sections, best = min(meeting, key=lambda pair: (pair[1].value, pair[0], pair[1].number))
    else:
        sections, best = min(finished, key=lambda pair: (_violation(pair[1]), pair[0], pair[1].number))
    design = design_from(dict(best.params, sections=sections), termination)
    try:
        predictions = predict(design, target)
    except ModelError as error:
        raise SizerError(f"no trial could be biased at every corner; the last said: {error}") from None
    return Outcome(design=design, predictions=predictions, judged=judge(predictions, held),
                   supply=supply_objective(predictions), trials=trials, seed=seed,
                   seconds=time.perf_counter() - start, screen=screen, screened=screened, chosen=chosen,
                   bounds=space_bounds, n_opt=n_opt(design, predictions[typical(target).name], target))


def starts(space_bounds, sections, known=None):
    """The first trials of a section count: the target's own start, the earlier sizing and the budget design.

    The last two are scaled to the target and every one to the count. A start that
    another already gives is left out.
    """
    found = [scaled_start(EARLIER, space_bounds, sections), scaled_start(START, space_bounds, sections)]
    if known:
        found.insert(0, scaled_start(known, space_bounds, sections, to_target=False))
    unique = []
    for parameters in found:
        if parameters not in unique:
            unique.append(parameters)
    return unique


def _screen_trials(trials, counts):
    return max(1, min(SCREEN_TRIALS, int(trials * SCREEN_SHARE) // counts))


def _count_seed(seed, sections):
    return int(np.random.SeedSequence([seed, sections]).generate_state(1)[0])


def _without_count(parameters):
    return {name: value for name, value in parameters.items() if name != "sections"}


def _best(study):
    """The trial of the lowest current among those that meet everything, else of the least total violation."""
    done = [trial for trial in study.trials if trial.value is not None]
    meeting = [trial for trial in done if feasible(trial)]
    if meeting:
        return min(meeting, key=lambda trial: (trial.value, trial.number))
    return min(done, key=lambda trial: (_violation(trial), trial.number), default=None)


def _violation(trial):
    return sum(max(value, 0) for value in trial.constraints.values())


def _standing(study):
    """(0, least feasible current) when some trial meets everything, else (1, least total violation)."""
    done = [trial for trial in study.trials if trial.value is not None]
    meeting = [trial.value for trial in done if feasible(trial)]
    if meeting:
        return (0, min(meeting))
    return (1, min((_violation(trial) for trial in done), default=math.inf))


def choose(screened):
    """The section count of the best standing; of two alike, the fewer sections."""
    if not screened:
        raise SizerError("no section count was screened")
    return min(screened, key=lambda sections: (screened[sections], sections))


def _shown(standing):
    missed, value = standing
    return f"missed by {value:.3g}" if missed else f"{value:.2f} mA"


def n_opt(design, prediction, target):
    """N_opt of the design from the Beyer losses at the band top, at the corner where the sizing gives its bias."""
    return _round(model.beyer_optimum(design, prediction.state, prediction.sections, target.band.high))


# SIZING FILE
def _rppd(resistance, widths):
    for width in widths:
        try:
            return width, passives.rppd_length(resistance, width)
        except passives.BelowMinimumError:
            continue
    raise SizerError(f"no rppd of width {', '.join(f'{w * 1e6:g} um' for w in widths)} gives {resistance:.4g} ohm")


# CELLS AROUND THE GAIN CELLS
RF_WIDTH = 2e-6
SHUNT_WIDTH = 4e-6
RD_WIDTH = 10e-6              # the drain termination carries the whole line current
SUPPLY_R_WIDTHS = (10e-6, 20e-6, 40e-6, 80e-6, 160e-6)
FOOTER_FINGER = 4e-6
DRAWN_WIDTHS = {"r1": R1_WIDTHS, "rg": RG_WIDTHS, "z0_drain": (RD_WIDTH,), "r_damp": SUPPLY_R_WIDTHS,
                "r_filter": SUPPLY_R_WIDTHS}


def _footer_fingers(design):
    """Fingers of the PD footer, FOOTER_RATIO times the termination NMOS's width."""
    return max(1, round(design.termination_widths[0] * model.FOOTER_RATIO / FOOTER_FINGER))


def cell_sizes(design, predictions, sections, target):
    """Drawn values of the gate and drain terminations, the supply network and the padding."""
    termination_n, termination_p = design.termination_widths
    rf_w, rf_l = _rppd(design.rf, (RF_WIDTH,))
    shunt_w, shunt_l = _rppd(design.r_shunt, (SHUNT_WIDTH,))
    coupling_side, coupling_count = passives.cmim_array(design.c_termination)
    footer = _footer_fingers(design)
    rd_w, rd_l = _rppd(design.z0_drain, (RD_WIDTH,))
    damp_w, damp_l = _rppd(design.r_damp, SUPPLY_R_WIDTHS)
    filter_w, filter_l = _rppd(design.r_filter, SUPPLY_R_WIDTHS)
    decouple_side, decouple_count = passives.cmim_array(design.c_decouple)
    damped_side, damped_count = passives.cmim_array(design.c_damped)
    filter_side, filter_count = passives.cmim_array(design.c_filter)
    pad_gate_side = passives.cmim_side(sections.pad_gate)
    pad_drain_side = passives.cmim_side(sections.pad_drain)
    finger = model.TERMINATION_FINGER_WIDTH
    return {
        "gate_term": {
            "mn_w": round(termination_n, 12), "mn_ng": round(termination_n / finger),
            "mp_w": round(termination_p, 12), "mp_ng": round(termination_p / finger), "m_l": model.LENGTH,
            "mf_w": round(footer * FOOTER_FINGER, 12), "mf_ng": footer, "mf_l": model.LENGTH,
            "rf_w": rf_w, "rf_l": rf_l, "rsh_w": shunt_w, "rsh_l": shunt_l,
            "cc_w": coupling_side, "cc_l": coupling_side, "cc_m": coupling_count,
        },
        "drain_term": {"rd_w": rd_w, "rd_l": rd_l},
        "supply": {
            "cdec_w": decouple_side, "cdec_l": decouple_side, "cdec_m": decouple_count,
            "cdamp_w": damped_side, "cdamp_l": damped_side, "cdamp_m": damped_count,
            "rdamp_w": damp_w, "rdamp_l": damp_l,
            "rfilt_w": filter_w, "rfilt_l": filter_l,
            "cfilt_w": filter_side, "cfilt_l": filter_side, "cfilt_m": filter_count,
        },
        "padding": {
            "gate_w": pad_gate_side, "gate_l": pad_gate_side,
            "drain_w": pad_drain_side, "drain_l": pad_drain_side,
        },
    }


def _figures(prediction):
    return {name: round(float(value), 4) for name, value in prediction.figures.items()}


def sizing(outcome, target_path, target):
    """The sizing file's content: drawn values for the cells, the choice itself and the prediction."""
    design = outcome.design
    tt = outcome.predictions[typical(target).name]
    state, sections = tt.state, tt.sections
    r1_w, r1_l = _rppd(design.r1, R1_WIDTHS)
    rg_w, rg_l = _rppd(design.rg, RG_WIDTHS)
    rb_w, rb_l = _rppd(design.rb, (RB_WIDTH,))
    cc_side = passives.cmim_side(design.cc)
    first_w = round(design.first_width, 12)
    second_w = round(design.second_width, 12)

    # A spiral sized to zero keeps 1 milliohm, because ngspice turns a zero resistor into
    # 1e-12 ohm and the operating point then drifts.
    def spiral_resistance(inductance):
        return max(round(design.spiral(inductance).resistance, 6), model.SHORT)

    return {
        "generator": f"{GENERATOR}: Optuna TPE, seed {outcome.seed}, {outcome.trials} trials, "
                     f"target {target_path}; rerun kunline size to rewrite this file, do not edit",
        "seed": outcome.seed,
        "trials": outcome.trials,
        "target": str(target_path),
        "search": {
            "sections": [int(outcome.bounds["sections"].low), int(outcome.bounds["sections"].high)],
            "screen_trials": outcome.screen,
            "chosen": outcome.chosen,
            "bounds": {name: [bound.low, bound.high] for name, bound in outcome.bounds.items() if name != "sections"},
        },
        "gain_cell": {
            "m1_w": first_w, "m1_l": model.LENGTH, "m1_ng": design.first_fingers,
            "m2_w": first_w, "m2_l": model.LENGTH, "m2_ng": design.first_fingers,
            "m3_w": second_w, "m3_l": model.LENGTH, "m3_ng": design.second_fingers,
            "m4_w": second_w, "m4_l": model.LENGTH, "m4_ng": design.second_fingers,
            "r1_w": r1_w, "r1_l": r1_l,
            "rb_w": rb_w, "rb_l": rb_l,
            "rg_w": rg_w, "rg_l": rg_l,
            "cc_w": cc_side, "cc_l": cc_side,
        },
        "spirals": {
            "ld1": design.ld1, "lg": design.lg, "ld2": design.ld2,
            "ld1_r": spiral_resistance(design.ld1), "lg_r": spiral_resistance(design.lg),
            "ld2_r": spiral_resistance(design.ld2),
            "l_gate": _round(sections.l_gate), "l_gate_r": spiral_resistance(_round(sections.l_gate)),
            "l_drain": _round(sections.l_drain), "l_drain_r": spiral_resistance(_round(sections.l_drain)),
            "q": design.q, "q_frequency": design.q_frequency,
        },
        "bias": {
            "vdd": target.vdd,
            "i_first": _round(state.i_first), "i_second": _round(state.i_second),
            "v_cascode1": _round(state.v_cascode1), "v_cascode2": _round(state.v_cascode2),
            "v_drain_line": _round(state.v_line), "v_gate_line": _round(state.v_gate_line),
            "v_b3": _round(state.v_b3), "v_filtered": _round(state.v_filtered),
        },
        "band": bench_band(target),
        "lines": {
            "sections": design.sections,
            "other_sections": design.sections - 1,
            "n_opt": n_opt(design, tt, target),
            "c_gate": _round(sections.c_gate), "c_drain": _round(sections.c_drain),
            "pad_gate": _round(sections.pad_gate), "pad_drain": _round(sections.pad_drain),
            "rd": design.z0_drain,
        },
        **cell_sizes(design, outcome.predictions, sections, target),
        "bias_gen": bias.bias_gen_sizes(design, state),
        "design": {field.name: getattr(design, field.name) for field in fields(design)},
        "predicted": {name: _figures(prediction) for name, prediction in outcome.predictions.items()},
    }


ROUT_SPAN = 5       # the output-resistance sweep runs to this many times the band top
ROUT_STEP = 50e6


def bench_band(target):
    """The grids and spot frequencies that the benches take from the sizing."""
    band = target.band
    rout_high = ROUT_SPAN * band.high
    return {
        "low": band.low, "high": band.high, "points": band.points,
        "noise": band.noise_point, "noise_index": band.noise_index, "p1db": band.p1db,
        "rout_high": rout_high, "rout_points": math.ceil((rout_high - band.low) / ROUT_STEP * (1 - 1e-9)) + 1,
    }


def typical(target):
    """The corner at which the sizing's bias values are given: tt at 27 C if the target has it, else the first."""
    for corner in target.corners:
        if corner.process == "tt" and corner.temp == 27:
            return corner
    return target.corners[0]


# OUTPUT
def deck_path(output, deck_folder, target):
    """The linear-equivalent deck of a sizing file: named after its stem, beside it unless a folder is given."""
    output = Path(output)
    folder = output.parent if deck_folder is None else Path(deck_folder)
    return folder / f"{output.stem}_{typical(target).name}.sp"


def check_places(output, deck):
    """Refuse, before the search, a sizing or deck that could not be written."""
    # The deck names its ngspice data file after itself.
    if not equivalent.PLAIN_NAME.fullmatch(deck.name):
        raise WriteError(f"the deck {deck} would be named after {output.name}, but its name may hold only "
                         "letters, digits, '_', '.' and '-'")
    if output.is_dir():
        raise WriteError(f"cannot write the sizing {output}: it is a folder")
    if not os.access(output.parent, os.W_OK | os.X_OK):
        raise WriteError(f"cannot write the sizing {output}: its folder is not writable")
    if output.resolve() in deck.resolve().parents:
        raise WriteError(f"the deck {deck} would lie inside the sizing {output}")
    if deck.is_dir():
        raise WriteError(f"cannot write the deck {deck}: it is a folder")
    for folder in (deck.parent, *deck.parent.parents):
        if folder.exists():
            break
    if not folder.is_dir():
        raise WriteError(f"cannot make the deck folder {deck.parent}: {folder} is not a folder")
    if not os.access(folder, os.W_OK | os.X_OK):
        raise WriteError(f"cannot make the deck folder {deck.parent}: {folder} is not writable")


def _make_folders(folder):
    """Make a folder with its missing parents; the ones made here, outermost first."""
    missing = []
    for path in (folder, *folder.parents):
        if path.exists():
            break
        missing.append(path)
    made = []
    for path in reversed(missing):
        try:
            path.mkdir()
        except FileExistsError:
            continue
        made.append(path)
    return made


def write(text, deck_text, output, deck):
    """Write the deck, then the sizing, each under a scratch name first and renamed into place.

    `deck_text(path)` writes the deck at `path`. A failure leaves the sizing and the deck as
    they were before the run and removes every scratch file and every folder made here.
    """
    made, scratch, temporary, previous, placed, done = [], None, None, None, False, False
    step = f"the deck {deck}"
    try:
        made = _make_folders(deck.parent)
        scratch = Path(tempfile.mkdtemp(prefix=f".{deck.name}.", dir=deck.parent))
        deck_text(scratch / deck.name)

        # mkstemp makes the file readable by its owner alone, so it is given the usual mode.
        step = f"the sizing {output}"
        handle, name = tempfile.mkstemp(prefix=f".{output.name}.", suffix=".tmp", dir=output.parent)
        temporary = Path(name)
        mask = os.umask(0)
        os.umask(mask)
        os.fchmod(handle, 0o666 & ~mask)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # The deck already in place is kept aside until the sizing is in place too.
        step = f"the deck {deck}"
        if deck.exists():
            previous = scratch / "previous"
            os.replace(deck, previous)
        os.replace(scratch / deck.name, deck)
        placed = True
        step = f"the sizing {output}"
        os.replace(temporary, output)
        temporary = None
        done = True
    except OSError as error:
        raise WriteError(f"cannot write {step} ({error.strerror or error}); nothing was written") from None
    except equivalent.EquivalentError as error:
        raise WriteError(f"cannot write {step}: {error}; nothing was written") from None
    finally:
        if not done:
            _restore(deck, previous, placed)
        if scratch is not None:
            shutil.rmtree(scratch, ignore_errors=True)
        if temporary is not None:
            temporary.unlink(missing_ok=True)
        if not done:
            for folder in reversed(made):
                try:
                    folder.rmdir()
                except OSError:
                    pass


def _restore(deck, previous, placed):
    try:
        if previous is not None:
            os.replace(previous, deck)
        elif placed:
            deck.unlink(missing_ok=True)
    except OSError:
        pass


def run(target_path, output, trials, seed, deck_folder=None, report=None):
    """Search, then write the linear equivalent at the typical corner as an ngspice deck and the sizing."""
    output = Path(output)
    target = targets.load(target_path)
    deck = deck_path(output, deck_folder, target)
    check_places(output, deck)

    outcome = search(target, trials, seed, report)
    if not outcome.met:
        raise Unmet(outcome)
    text = json.dumps(sizing(outcome, target_path, target), indent=2) + "\n"
    prediction = outcome.predictions[typical(target).name]

    def deck_text(path):
        equivalent.write_deck(outcome.design, prediction.state, prediction.sections, _fixture(target), path,
                              target.band.frequencies)

    write(text, deck_text, output, deck)
    outcome.deck = deck
    return outcome


class Unmet(SizerError):
    def __init__(self, outcome):
        self.outcome = outcome
        count = len(outcome.misses())
        best = "the best" if outcome.design is None else f"the best, of {outcome.design.sections} sections,"
        super().__init__(f"no trial of {outcome.trials} meets the target; {best} misses "
                         f"{count} constraint{'' if count == 1 else 's'}")
