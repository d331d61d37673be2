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

from . import bias, equivalent, model, passives, target as targets
from .model import Design, ModelError

GENERATOR = "kunline size (kunline/sizer.py)"

# SEARCH SPACE: (low, high, kind); int and log kinds as Optuna takes them
# The first stage sits on the mirror axis, so its finger count must be even (see layout/draw.py).
# The splitter core is drawn in xschem with three sections, so the count is held there.
SPACE = {
    "sections": (3, 3, "int"),
    "first_fingers": (6, 32, "even"),
    "second_fingers": (6, 32, "int"),
    "first_gm_id": (6.0, 16.0, "float"),
    "second_gm_id": (6.0, 16.0, "float"),
    "r1": (60.0, 300.0, "float"),
    "ld1": (0.3e-9, 3e-9, "log"),
    "cc": (0.3e-12, 1.5e-12, "float"),
    "rg": (50.0, 300.0, "float"),
    "lg": (0.1e-9, 1.5e-9, "log"),
    "ld2": (0.0, 1e-9, "float"),
    "z0_gate": (45.0, 55.0, "float"),
    "z0_drain": (45.0, 55.0, "float"),
    "padding": (0.0, 3.0, "float"),
    "c_decouple": (5e-12, 60e-12, "float"),
    "c_damped": (5e-12, 80e-12, "float"),
    "r_damp": (1.5, 10.0, "log"),        # the lower ends are the least rppd drawn 160 um wide
    "r_filter": (1.5, 30.0, "float"),
    "c_filter": (2e-12, 30e-12, "float"),
}
FIXED = {"rb": 5e3}
SIGNIFICANT = 4

# The first trial is the budget design of the architecture (Budgets: Gain, Current).
START = {
    "sections": 3, "first_fingers": 16, "second_fingers": 16, "first_gm_id": 8.0, "second_gm_id": 8.0,
    "r1": 120.0, "ld1": 2e-9, "cc": 0.8e-12, "rg": 100.0, "lg": 0.3e-9, "ld2": 0.3e-9,
    "z0_gate": 50.0, "z0_drain": 50.0, "padding": 0.1, "c_decouple": 20e-12, "c_damped": 40e-12, "r_damp": 2.0,
    "r_filter": 10.0, "c_filter": 20e-12,
}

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
    values = {}
    for name, (_, _, kind) in SPACE.items():
        value = parameters[name]
        values[name] = int(value) if kind in ("int", "even") else _round(float(value))
    values.update(FIXED)
    values.update(termination)
    return Design(**values)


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
    section that the cutoff bound allows.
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


def start_parameters(target):
    """The target's [start] design as search parameters: every name of SPACE, each within its range."""
    start = target.start
    unknown = sorted(set(start) - set(SPACE))
    if unknown:
        raise SizerError(f"target file {target.path}: start.{unknown[0]} is not a search parameter")
    missing = [name for name in SPACE if name not in start]
    if missing:
        raise SizerError(f"target file {target.path}: [start] has no {missing[0]}")
    parameters = {}
    for name, (low, high, kind) in SPACE.items():
        value = start[name]
        if not low <= value <= high:
            raise SizerError(f"target file {target.path}: start.{name} = {value:g} lies outside {low:g} to {high:g}")
        if kind in ("int", "even"):
            if value != int(value) or (kind == "even" and int(value) % 2):
                wanted = "an even whole number" if kind == "even" else "a whole number"
                raise SizerError(f"target file {target.path}: start.{name} = {value:g} must be {wanted}")
            value = int(value)
        parameters[name] = value
    return parameters


def _suggest(trial):
    parameters = {}
    for name, (low, high, kind) in SPACE.items():
        if kind in ("int", "even"):
            parameters[name] = trial.suggest_int(name, low, high, step=2 if kind == "even" else 1)
        else:
            parameters[name] = trial.suggest_float(name, low, high, log=kind == "log")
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

    @property
    def met(self):
        return all(violation <= 0 for _, violation, _, _ in self.judged)

    def misses(self):
        return [replace(constraint, corner=corner).describe(value)
                for constraint, violation, value, corner in self.judged if violation > 0]


FAILED = 1e3  # violation given to every constraint of a design the model cannot bias


def feasible(trial):
    return trial.value is not None and all(value <= 0 for value in trial.constraints.values())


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
    held = constraints(target)
    start = time.perf_counter()
    termination = size_termination(target)

    def objective(trial):
        design = design_from(_suggest(trial), termination)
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

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=min(20, trials))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.enqueue_trial(START)
    if target.start:
        study.enqueue_trial(start_parameters(target))
    callbacks = [Progress(trials, report)] if report else None
    study.optimize(objective, n_trials=trials, n_jobs=1, callbacks=callbacks)

    # BEST: the lowest supply among trials that meet everything, else the least total violation
    finished = [trial for trial in study.trials if trial.value is not None]
    meeting = [trial for trial in finished if feasible(trial)]
    if meeting:
        best = min(meeting, key=lambda trial: (trial.value, trial.number))
    else:
        best = min(finished, key=lambda trial: (sum(max(v, 0) for v in trial.constraints.values()), trial.number))
    design = design_from(best.params, termination)
    try:
        predictions = predict(design, target)
    except ModelError as error:
        raise SizerError(f"no trial could be biased at every corner; the last said: {error}") from None
    return Outcome(design=design, predictions=predictions, judged=judge(predictions, held),
                   supply=supply_objective(predictions), trials=trials, seed=seed,
                   seconds=time.perf_counter() - start)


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
                     f"target {target_path}; `make sizing` rewrites this file, do not edit",
        "seed": outcome.seed,
        "trials": outcome.trials,
        "target": str(target_path),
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
            "n_opt": _round(model.beyer_optimum(design, state, sections, target.band.high)),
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
        super().__init__(f"no trial of {outcome.trials} meets the target; the best misses "
                         f"{count} constraint{'' if count == 1 else 's'}")
