import dataclasses
import json
import math
import os
import re
import subprocess
import sys

import pytest

from kunline import model, passives, sizer, target
from kunline.sizer import Constraint, SizerError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "sizer"
TARGET_CASES = ROOT / "tests" / "cases" / "target"
DESIGN_TARGET = ROOT / "design" / "target.toml"
EXAMPLES = ROOT / "examples"
TARGETS = [DESIGN_TARGET, EXAMPLES / "band_0p6_5" / "target.toml", EXAMPLES / "band_1p5_10" / "target.toml",
           EXAMPLES / "infeasible_1_30" / "target.toml"]

TERMINATION = {"termination_fingers": 15, "termination_ratio": 1.5, "rf": 200.0, "c_termination": 5e-12,
               "r_shunt": 100.0}

# Binding rows of the design target with their margins applied: (name, figure, limit, sense, scale)
ROW_CONSTRAINTS = [
    ("s21", "s21_min_db", 4.0, "min", 0.5),
    ("s31", "s31_min_db", 4.0, "min", 0.5),
    ("s11", "s11_max_db", -12.0, "max", 0.5),
    ("s22", "s22_max_db", -12.0, "max", 0.5),
    ("s33", "s33_max_db", -12.0, "max", 0.5),
    ("s23", "s23_max_db", -23.0, "max", 0.5),
    ("magnitude_imbalance", "imbalance_db", 0.45, "max", 0.5),
    ("phase_imbalance", "imbalance_deg", 4.5, "max", 1.0),
    ("supply_current", "idd_ma", 36.0, "max", 1.0),
]
DESIGN_CONSTRAINTS = [
    ("headroom", "headroom_min_v", 0.05, "min"),
    ("footer_drop", "footer_drop_mv", 20.0, "max"),
    ("termination_capacitance", "termination_c_ratio", 1.0, "max"),
    ("supply_impedance", "zvdd_max_ohm", 5.0, "max"),
    ("gate_loop", "loop_margin_ohm", 0.0, "min"),
    ("output_resistance", "rout_min_ohm", 0.0, "min"),
    ("cutoff", "cutoff_ratio", 2.0, "min"),
]
STEP = 1e-6


def prediction(corner, **figures):
    return model.Prediction(corner=corner, figures=figures)


@pytest.fixture(scope="module")
def design_target():
    return target.load(DESIGN_TARGET)


@pytest.fixture(scope="module")
def bounds(design_target):
    return sizer.space(design_target)


@pytest.fixture(scope="module")
def held(design_target):
    return {constraint.name: constraint for constraint in sizer.constraints(design_target)}


# CONSTRAINT
@pytest.mark.parametrize("sense, inside, past", [("min", 3.0 + STEP, 3.0 - STEP), ("max", 3.0 - STEP, 3.0 + STEP)])
def test_violation_at_the_limit(sense, inside, past):
    constraint = Constraint("row", "figure", 3.0, sense, 0.5)
    assert constraint.violation(inside) == pytest.approx(-STEP / 0.5)
    assert constraint.violation(past) == pytest.approx(STEP / 0.5)
    assert constraint.violation(3.0) == 0


@pytest.mark.parametrize("sense", ["min", "max"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf])
def test_violation_of_a_missing_value(sense, value):
    assert Constraint("row", "figure", 3.0, sense, 0.5).violation(value) == math.inf


@pytest.mark.parametrize("sense, scale", [("minimum", 0.5), ("min", -0.5)])
def test_garbled_constraint_fails(sense, scale):
    with pytest.raises(SizerError):
        Constraint("row", "figure", 3.0, sense, scale).violation(2.0)


def test_describe():
    assert (Constraint("s21", "s21_min_db", 31.0, "min", 0.5, "ss_hot").describe(6.25)
            == "s21 at ss_hot: s21_min_db = 6.25, must be at least 31")
    assert (Constraint("s11", "s11_max_db", -12.0, "max", 0.5).describe(-11.5)
            == "s11: s11_max_db = -11.5, must be at most -12")


def test_describe_limit_and_margin_apart():
    assert (Constraint("s21", "s21_min_db", 4.0, "min", 0.5, "ss_hot", margin=1.0).describe(0.476)
            == "s21 at ss_hot: s21_min_db = 0.476, must be at least 3 + margin 1 = 4")
    assert (Constraint("s11", "s11_max_db", -12.0, "max", 0.5, "ss_cold", margin=2.0).describe(-10.4)
            == "s11 at ss_cold: s11_max_db = -10.4, must be at most -10 - margin 2 = -12")
    assert (Constraint("magnitude_imbalance", "imbalance_db", 0.45, "max", 0.5, margin=0.05).describe(0.5)
            == "magnitude_imbalance: imbalance_db = 0.5, must be at most 0.5 - margin 0.05 = 0.45")


@pytest.mark.parametrize("margin", [-0.5, math.nan, math.inf])
def test_garbled_margin_fails(margin):
    with pytest.raises(SizerError, match="margin"):
        Constraint("s21", "s21_min_db", 4.0, "min", 0.5, margin=margin)


def test_describe_missing_value():
    assert "must be at least 31" in Constraint("s21", "s21_min_db", 31.0, "min", 0.5).describe(None)


# CONSTRAINTS OF THE DESIGN TARGET
def test_constraints_of_the_design_target(design_target):
    result = sizer.constraints(design_target)
    assert len(result) == len(ROW_CONSTRAINTS) + len(DESIGN_CONSTRAINTS)
    for constraint, (name, figure, limit, sense, scale) in zip(result, ROW_CONSTRAINTS):
        assert (constraint.name, constraint.figure, constraint.sense, constraint.scale) == (name, figure, sense, scale)
        assert constraint.limit == pytest.approx(limit, abs=1e-12), name
        assert constraint.margin == design_target.margins[name], name
    for constraint, (name, figure, limit, sense) in zip(result[len(ROW_CONSTRAINTS):], DESIGN_CONSTRAINTS):
        assert (constraint.name, constraint.figure, constraint.limit, constraint.sense) == (name, figure, limit, sense)
        assert constraint.margin == 0, name
    assert all(constraint.corner == "" for constraint in result)


@pytest.mark.parametrize("name, figure, limit, sense", DESIGN_CONSTRAINTS)
def test_design_constraint_at_its_limit(held, name, figure, limit, sense):
    constraint = held[name]
    past = limit - STEP if sense == "min" else limit + STEP
    inside = limit + STEP if sense == "min" else limit - STEP
    assert constraint.violation(past) > 0
    assert constraint.violation(inside) <= 0


@pytest.mark.parametrize("name, figure, limit, sense, scale", ROW_CONSTRAINTS)
def test_row_constraint_at_its_limit(held, name, figure, limit, sense, scale):
    constraint = held[name]
    past = limit - STEP if sense == "min" else limit + STEP
    inside = limit + STEP if sense == "min" else limit - STEP
    assert constraint.violation(past) > 0
    assert constraint.violation(inside) <= 0


def test_row_held_only_at_its_own_corners():
    small = target.load(TARGET_CASES / "small.toml")
    assert small.row("s11").corners == ("tt",)
    s11 = [constraint for constraint in sizer.constraints(small) if constraint.name == "s11"]
    predictions = {"tt": prediction("tt", s11_max_db=-20.0), "ss_cold": prediction("ss_cold", s11_max_db=-5.0)}
    assert sizer.judge(predictions, s11)[0][1] <= 0


# JUDGE
@pytest.mark.parametrize("sense, values, worst", [
    ("min", {"tt": 5.0, "ss_hot": 3.0}, "ss_hot"),
    ("min", {"ss_hot": 3.0, "tt": 5.0}, "ss_hot"),
    ("max", {"tt": 5.0, "ss_hot": 3.0}, "tt"),
    ("max", {"ss_hot": 3.0, "tt": 5.0}, "tt"),
])
def test_judge_picks_the_worst_corner(sense, values, worst):
    constraint = Constraint("row", "figure", 4.0, sense, 0.5)
    predictions = {corner: prediction(corner, figure=value) for corner, value in values.items()}
    [(judged, violation, value, corner)] = sizer.judge(predictions, [constraint])
    assert judged is constraint
    assert (value, corner) == (values[worst], worst)
    assert violation == pytest.approx(constraint.violation(values[worst]))
    assert violation > 0


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_judge_missing_value_is_the_worst(order):
    constraint = Constraint("row", "figure", 4.0, "min", 0.5)
    values = {"tt": 100.0, "ff_hot": math.nan}
    predictions = {corner: prediction(corner, figure=values[corner]) for corner in order}
    [(_, violation, _, corner)] = sizer.judge(predictions, [constraint])
    assert (violation, corner) == (math.inf, "ff_hot")


def test_judge_keeps_the_order_of_the_constraints():
    held = [Constraint("b", "second", 1.0, "max", 1.0), Constraint("a", "first", 1.0, "min", 1.0)]
    predictions = {"tt": prediction("tt", first=3.0, second=0.0)}
    assert [(row.name, violation) for row, violation, _, _ in sizer.judge(predictions, held)] == [("b", -1.0),
                                                                                                  ("a", -2.0)]


def test_judge_figure_the_model_does_not_give():
    constraint = Constraint("row", "figure", 4.0, "min", 0.5)
    predictions = {"tt": prediction("tt", figure=5.0), "ss_hot": prediction("ss_hot", other=5.0)}
    with pytest.raises(SizerError, match="figure"):
        sizer.judge(predictions, [constraint])


def test_judge_without_corners():
    with pytest.raises(SizerError):
        sizer.judge({}, [Constraint("row", "figure", 4.0, "min", 0.5)])


@pytest.mark.parametrize("values", [(22.0, 31.5), (31.5, 22.0)])
def test_supply_objective_picks_the_largest(values):
    predictions = {f"corner{index}": prediction(f"corner{index}", idd_ma=value) for index, value in enumerate(values)}
    assert sizer.supply_objective(predictions) == 31.5


@pytest.mark.parametrize("values", [(math.nan, 22.0), (22.0, math.nan)])
def test_supply_objective_of_a_missing_current(values):
    predictions = {f"corner{index}": prediction(f"corner{index}", idd_ma=value) for index, value in enumerate(values)}
    try:
        result = sizer.supply_objective(predictions)
    except SizerError:
        return
    assert not math.isfinite(result)


def test_supply_objective_without_the_current():
    assert sizer.supply_objective({"tt": prediction("tt", s21_min_db=5.0)}) == math.inf


# START DESIGN
def test_start_is_inside_the_design_target_bounds(bounds):
    assert set(sizer.START) == {"sections", *sizer.KINDS}
    for name, bound in bounds.items():
        assert bound.low <= sizer.START[name] <= bound.high, name
        if bound.kind in ("int", "even"):
            assert isinstance(sizer.START[name], int), name
        if bound.kind == "even":
            assert sizer.START[name] % 2 == 0, name


def test_design_target_start_is_the_earlier_sizing(design_target, bounds):
    parameters = sizer.start_parameters(design_target, bounds)
    assert parameters == sizer.EARLIER
    assert parameters["first_fingers"] == 22 and parameters["second_fingers"] == 18


def with_start(design_target, **changes):
    start = dict(design_target.start, **changes)
    return dataclasses.replace(design_target, start={name: value for name, value in start.items() if value is not None})


@pytest.mark.parametrize("changes, message", [
    ({"probe": 1.0}, "start.probe is not a search parameter"),
    ({"r1": None}, r"\[start\] has no r1"),
    ({"sections": None}, r"\[start\] has no sections"),
    ({"r1": 300.001}, "start.r1 = 300.001 lies outside 60 to 300"),
    ({"ld1": 0.29e-9}, "start.ld1 = 2.9e-10 lies outside"),
    ({"sections": 9}, "start.sections = 9 lies outside 2 to 8"),
    ({"first_fingers": 62}, "start.first_fingers = 62 lies outside 6 to 60"),
    ({"first_fingers": 23}, "start.first_fingers = 23 must be an even whole number"),
    ({"second_fingers": 17.5}, "start.second_fingers = 17.5 must be a whole number"),
])
def test_bad_start_fails(design_target, bounds, changes, message):
    with pytest.raises(SizerError, match=message):
        sizer.start_parameters(with_start(design_target, **changes), bounds)


def test_start_at_the_edges_of_the_space(design_target, bounds):
    parameters = sizer.start_parameters(with_start(design_target, r1=300.0, ld1=0.3e-9, first_fingers=60), bounds)
    assert (parameters["r1"], parameters["ld1"], parameters["first_fingers"]) == (300.0, 0.3e-9, 60)
    assert isinstance(parameters["first_fingers"], int)


def test_search_tries_the_target_start_first(design_target):
    count = len(range(design_target.sections[0], design_target.sections[1] + 1))
    outcome = sizer.search(design_target, trials=count, seed=1)
    start = sizer.design_from(sizer.EARLIER, sizer.size_termination(design_target))
    assert outcome.met
    assert outcome.supply <= sizer.supply_objective(sizer.predict(start, design_target))


def test_search_needs_a_trial_for_every_section_count(design_target):
    with pytest.raises(SizerError, match="6 trials cannot screen the 7 section counts from 2 to 8; give at least 7"):
        sizer.search(design_target, trials=6, seed=1)


def test_every_held_figure_is_predicted(design_target):
    design = sizer.design_from(sizer.START, TERMINATION)
    predictions = sizer.predict(design, design_target)
    assert list(predictions) == [corner.name for corner in design_target.corners]
    judged = sizer.judge(predictions, sizer.constraints(design_target))
    assert all(math.isfinite(violation) for _, violation, _, _ in judged)


# COMMAND LINE
def kunline_size(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "kunline.cli", "size", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("target_path, trials, reason", [
    (CASES / "missing.toml", 2, "does not exist"),
    (TARGET_CASES / "garbled.toml", 2, "is not valid TOML"),
    (TARGET_CASES / "unknown_top.toml", 2, "unknown key 'seed'"),
    (TARGET_CASES / "corner_nokit.toml", 2, "corner nokit (nokit at 27 C) has no gm/ID table"),
    (DESIGN_TARGET, 0, "--trials must be at least 1"),
])
def test_command_line_refuses(tmp_path, target_path, trials, reason):
    output = tmp_path / "sizing.json"
    result = kunline_size("--target", target_path, "-o", output, "--trials", trials)
    assert result.returncode == 2, result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("kunline: "), result.stderr
    assert reason in lines[0]
    assert result.stdout == ""
    assert not output.exists()


def test_command_line_output_folder_missing(tmp_path):
    output = tmp_path / "absent" / "sizing.json"
    result = kunline_size("--target", DESIGN_TARGET, "-o", output, "--trials", 2)
    assert result.returncode == 2, result.stderr
    assert re.fullmatch(r"kunline: .*does not exist\n", result.stderr)
    assert not output.parent.exists()


def test_unreachable_fixture_follows_the_limits_file():
    fixture = (CASES / "unreachable.limits.toml").read_text().splitlines()
    limits = (ROOT / "signoff" / "splitter.limits.toml").read_text().splitlines()
    changed = [(old, new) for old, new in zip(limits, fixture) if old != new]
    assert len(fixture) == len(limits) and len(changed) == 1
    assert target.load(CASES / "unreachable.toml").bound("s21") == 31.0


MISS = re.compile(r"  (\w+) at (\w+): (\w+) = (\S+), must be at (least|most) (\S+)(?: ([+-]) margin (\S+) = (\S+))?")
PROGRESS = re.compile(r"kunline: \d+ of \d+ trials, .*")


def test_command_line_target_not_met(tmp_path):
    output = tmp_path / "sizing.json"
    result = kunline_size("--target", CASES / "unreachable.toml", "-o", output, "--trials", 2, "--seed", 1)
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    progress, first, *misses = result.stderr.splitlines()
    assert PROGRESS.fullmatch(progress)
    count = re.fullmatch(r"kunline: no trial of 2 meets the target; the best, of 3 sections, misses (\d+) "
                         r"constraints?", first)
    assert count and int(count.group(1)) == len(misses) >= 1, first
    assert first.endswith("constraint" if len(misses) == 1 else "constraints")
    parsed = [MISS.fullmatch(line) for line in misses]
    assert all(parsed), misses
    s21 = [match for match in parsed if match.group(1) == "s21"]
    assert len(s21) == 1
    assert s21[0].group(3, 5, 6, 7, 8, 9) == ("s21_min_db", "least", "30", "+", "1", "31")
    assert float(s21[0].group(4)) < 31
    assert all(match.group(7) is None for match in parsed if match.group(3) in sizer.DESIGN_SCALES)
    assert not output.exists()
    assert not list(tmp_path.iterdir())


def outcome_missing(count):
    held = [Constraint(f"row{index}", "figure", 4.0, "min", 0.5, margin=1.0) for index in range(3)]
    judged = [(constraint, 1.0 if index < count else -1.0, 3.0, "ss_hot") for index, constraint in enumerate(held)]
    return sizer.Outcome(design=None, predictions={}, judged=judged, supply=30.0, trials=2, seed=1, seconds=0.0)


@pytest.mark.parametrize("count, words", [(1, "1 constraint"), (2, "2 constraints")])
def test_unmet_counts_in_words(count, words):
    unmet = sizer.Unmet(outcome_missing(count))
    assert str(unmet) == f"no trial of 2 meets the target; the best misses {words}"
    assert len(unmet.outcome.misses()) == count
    assert unmet.outcome.misses()[0] == "row0 at ss_hot: figure = 3, must be at least 3 + margin 1 = 4"


# CELLS AROUND THE GAIN CELLS
@pytest.mark.parametrize("capacitance, count", [(3.5e-12, 1), (3.51e-12, 2), (7.0e-12, 2), (7.01e-12, 3)])
def test_capacitor_arrays_split_at_the_unit(capacitance, count):
    side, units = passives.cmim_array(capacitance)
    assert units == count
    assert passives.cmim_capacitance(side, side) * units == pytest.approx(capacitance, rel=2e-3)


def test_committed_sizing_holds_the_cells_around_the_gain_cells():
    data = json.loads((ROOT / "design" / "sizing.json").read_text())
    for section in ("gate_term", "drain_term", "supply", "padding"):
        assert section in data, section
    term = data["gate_term"]
    assert term["mn_w"] == pytest.approx(term["mn_ng"] * model.TERMINATION_FINGER_WIDTH)
    assert passives.rppd_resistance(data["drain_term"]["rd_w"], data["drain_term"]["rd_l"]) == pytest.approx(
        data["design"]["z0_drain"], rel=5e-3)
    supply = data["supply"]
    total = passives.cmim_capacitance(supply["cdec_w"], supply["cdec_l"]) * supply["cdec_m"]
    assert total == pytest.approx(data["design"]["c_decouple"], rel=2e-3)


def test_footer_drops_under_its_limit_at_every_corner(design_target):
    data = json.loads((ROOT / "design" / "sizing.json").read_text())
    design = sizer.Design(**data["design"])
    width = data["gate_term"]["mf_w"] * 1e6
    assert width == pytest.approx(data["gate_term"]["mn_w"] * 1e6 * model.FOOTER_RATIO, abs=2.0)
    for corner in design_target.corners:
        state = model.bias(design, sizer._corner(corner))
        on = model.grid(model.NMOS, sizer._corner(corner)).operating(corner.vdd, 0.1)
        drop = state.i_termination * 0.1 / on.current_density / width
        assert drop <= model.FOOTER_LIMIT, corner.name
        assert state.footer_drop == pytest.approx(drop, rel=0.1), corner.name


@pytest.mark.parametrize("path", TARGETS)
@pytest.mark.parametrize("name", ["r1", "rg", "z0_drain", "r_damp", "r_filter"])
def test_every_searched_resistor_can_be_drawn(path, name):
    bound = sizer.space(target.load(path))[name]
    for value in (bound.low, bound.high):
        width, length = sizer._rppd(value, sizer.DRAWN_WIDTHS[name])
        assert passives.rppd_resistance(width, length) == pytest.approx(value, rel=5e-3)


def test_a_resistor_below_the_drawable_range_fails():
    with pytest.raises(SizerError, match="no rppd"):
        sizer._rppd(1.0, sizer.SUPPLY_R_WIDTHS)
