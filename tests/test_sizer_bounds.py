import json
import math
import os
import re
import subprocess
import sys

import pytest

from kunline import model, sizer, target
from kunline.sizer import SizerError

from conftest import ROOT

DESIGN_TARGET = ROOT / "design" / "target.toml"
LIMITS = ROOT / "signoff" / "splitter.limits.toml"
EXAMPLES = ROOT / "examples"
GATE_LOAD = 1.656e-15      # Cgs + 2 Cgd per um at tt, 27 C, gm/ID 16 and VDS 0.4 V, read off the table


def edited(tmp_path, *changes):
    """The design target with `key = value` lines replaced, its limits path made absolute."""
    text = DESIGN_TARGET.read_text().replace('"../signoff/splitter.limits.toml"', f'"{LIMITS}"')
    for key, value in changes:
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
        assert count == 1, key
    path = tmp_path / "target.toml"
    path.write_text(text)
    return target.load(path)


def bounds_of(tmp_path, *changes):
    return sizer.space(edited(tmp_path, *changes))


# RULES AGAINST THE HAND
def test_gate_load_of_the_width_rule():
    assert sizer.gate_load_per_um() == pytest.approx(GATE_LOAD, rel=1e-3)


@pytest.mark.parametrize("high, first, second", [
    (8e9, (6, 60), (6, 60)),       # 397.9 fF / 6.625 fF = 60.06 fingers
    (10e9, (6, 48), (5, 48)),      # 318.3 fF / 6.625 fF = 48.05 fingers
    (13.3e9, (4, 36), (4, 36)),    # 239.3 fF / 6.625 fF = 36.12 fingers
])
def test_width_bound_fills_the_largest_section(tmp_path, high, first, second):
    bounds = bounds_of(tmp_path, ("high", high), ("noise", 5e9), ("p1db", 5e9))
    section = 1 / (math.pi * 50 * 2 * high)
    assert section / (4 * GATE_LOAD) == pytest.approx(bounds["first_fingers"].high, abs=2)
    assert (bounds["first_fingers"].low, bounds["first_fingers"].high) == first
    assert (bounds["second_fingers"].low, bounds["second_fingers"].high) == second


def test_bypass_bound_at_a_low_edge_of_600_mhz(tmp_path):
    # 5 to 60 pF at 1 GHz and 5 ohm keep their reactance at 0.6 GHz: 1/(2 pi 0.6 GHz C) = 26.5 to 2.21 ohm
    bounds = bounds_of(tmp_path, ("low", 0.6e9))
    assert bounds["c_decouple"].low == pytest.approx(8.333e-12)
    assert bounds["c_decouple"].high == pytest.approx(100e-12)
    assert bounds["c_damped"].high == pytest.approx(133.3e-12)
    assert bounds["c_filter"].low == pytest.approx(3.333e-12)
    reactance = 1 / (2 * math.pi * 0.6e9 * bounds["c_decouple"].high)
    assert reactance == pytest.approx(1 / (2 * math.pi * 1e9 * 60e-12), rel=1e-3)
    assert bounds["cc"].low == pytest.approx(0.5e-12)


def test_bypass_bound_follows_the_supply_impedance(tmp_path):
    bounds = bounds_of(tmp_path, ("zvdd_max", 2.5))
    assert (bounds["c_decouple"].low, bounds["c_decouple"].high) == (10e-12, 120e-12)
    assert bounds["r_damp"].high == 5.0


@pytest.mark.parametrize("high, scale", [(10e9, 0.8), (5e9, 1.6)])
def test_spirals_follow_the_section_inductance(tmp_path, high, scale):
    bounds = bounds_of(tmp_path, ("high", high), ("noise", 3e9), ("p1db", 3e9))
    assert (bounds["ld1"].low, bounds["ld1"].high) == (pytest.approx(0.3e-9 * scale), pytest.approx(3e-9 * scale))
    assert bounds["lg"].high == pytest.approx(1.5e-9 * scale)
    assert (bounds["ld2"].low, bounds["ld2"].high) == (0.0, pytest.approx(1e-9 * scale))


def test_resistances_follow_the_port_resistance(tmp_path):
    bounds = bounds_of(tmp_path, ("port_resistance", 75))
    assert (bounds["z0_gate"].low, bounds["z0_gate"].high) == (67.5, 82.5)
    assert (bounds["r1"].low, bounds["r1"].high) == (90.0, 450.0)
    assert (bounds["rg"].low, bounds["rg"].high) == (75.0, 450.0)
    # the section inductance R/(pi k f_high) grows with R too
    assert bounds["ld1"].high == pytest.approx(4.5e-9)


def test_filter_resistor_follows_the_supply_headroom(tmp_path):
    # 30 ohm x (1.2 V / 16 mA) / (1.2 V / 36 mA) = 67.5 ohm
    goal = target.load(EXAMPLES / "infeasible_1_30" / "target.toml")
    assert sizer.supply_current_bound(goal) == pytest.approx(16e-3)
    assert sizer.space(goal)["r_filter"].high == 67.5
    assert bounds_of(tmp_path, ("vdd", 0.9))["r_filter"].high == 22.5


def test_low_ends_of_drawn_resistors_stop_at_the_kit(tmp_path):
    bounds = bounds_of(tmp_path, ("port_resistance", 25))
    assert bounds["z0_drain"].low == pytest.approx(22.5)
    assert bounds["rg"].low == pytest.approx(49.91)
    assert bounds["rg"].low_rule == "least rppd drawn 4 um wide"
    assert bounds["rg"].high == 150.0
    assert bounds["r_damp"].low == 1.5


def test_design_target_bounds_are_the_reference_ranges(design_bounds):
    for name, (low, high) in sizer.RANGES.items():
        assert (design_bounds[name].low, design_bounds[name].high) == (pytest.approx(low), pytest.approx(high)), name
    assert (design_bounds["sections"].low, design_bounds["sections"].high) == (2, 8)


# UNMEETABLE BOUNDS
def test_unmeetable_bound_by_name(tmp_path):
    with pytest.raises(sizer.Unmeetable) as caught:
        bounds_of(tmp_path, ("zvdd_max", 0.5))
    assert str(caught.value) == "the target sets 1 search bound that cannot be met"
    assert caught.value.lines() == [
        "r_damp: the least, 1.5 ohm (least rppd drawn 160 um wide), lies above the most, 1 ohm "
        "(10 ohm times zvdd_max = 0.5 ohm over 5 ohm)"]


def test_every_unmeetable_bound_is_reported(tmp_path):
    with pytest.raises(sizer.Unmeetable) as caught:
        bounds_of(tmp_path, ("port_resistance", 8))
    assert str(caught.value) == "the target sets 2 search bounds that cannot be met"
    assert [line.split(":")[0] for line in caught.value.lines()] == ["rg", "z0_drain"]
    assert "the least, 49.91 ohm (least rppd drawn 4 um wide), lies above the most, 48 ohm" in caught.value.lines()[0]


def test_width_below_the_least_fingers_is_unmeetable(tmp_path):
    with pytest.raises(sizer.Unmeetable) as caught:
        bounds_of(tmp_path, ("high", 300e9), ("noise", 5e9), ("p1db", 5e9))
    # 10.61 fF hold 1.601 fingers: two even fingers do not fit, one odd finger does
    assert [line.split(":")[0] for line in caught.value.lines()] == ["first_fingers"]
    assert caught.value.lines()[0] == ("first_fingers: the least, 2 (a tenth of the most, at least 2), lies above "
                                       "the most, 0 (1.601 fingers of 6.625 fF fill 1/(pi R k f_high) = 10.61 fF)")


def test_command_line_reports_an_unmeetable_bound(tmp_path):
    edited(tmp_path, ("zvdd_max", 0.5))
    output = tmp_path / "sizing.json"
    result = kunline_size("--target", tmp_path / "target.toml", "-o", output, "--trials", 7)
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    assert result.stderr.splitlines() == [
        "kunline: the target sets 1 search bound that cannot be met; nothing was searched",
        "  r_damp: the least, 1.5 ohm (least rppd drawn 160 um wide), lies above the most, 1 ohm "
        "(10 ohm times zvdd_max = 0.5 ohm over 5 ohm)"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["target.toml"]


def test_target_without_a_search_table_fails(tmp_path):
    goal = edited(tmp_path)
    goal = goal.__class__(**{**goal.__dict__, "sections": None})
    with pytest.raises(SizerError, match=r"has no \[search\] table"):
        sizer.space(goal)


def test_target_without_a_supply_current_row_fails(design_target):
    rows = tuple(row for row in design_target.rows if row.name != "supply_current")
    goal = design_target.__class__(**{**design_target.__dict__, "rows": rows})
    with pytest.raises(SizerError, match="holds no supply-current row"):
        sizer.space(goal)


# START DESIGNS
def test_budget_design_at_the_reference_is_the_start(design_bounds):
    assert sizer.scaled_start(sizer.START, design_bounds, 3) == sizer.START
    assert sizer.scaled_start(sizer.EARLIER, design_bounds, 3) == sizer.EARLIER


def test_start_shares_its_fingers_and_keeps_its_section(design_bounds):
    moved = sizer.scaled_start(sizer.EARLIER, design_bounds, 4)
    # 22 and 18 fingers in 3 cells carry the current of 16.5 and 13.5 in 4, rounded to even and whole
    assert (moved["first_fingers"], moved["second_fingers"]) == (16, 14)
    # (1 + 1.081) x 22 fingers of section over 16 fingers, less one
    assert moved["padding"] == pytest.approx(2.081 * 22 / 16 - 1, rel=1e-3)
    assert moved["r1"] == sizer.EARLIER["r1"] and moved["sections"] == 4


def test_start_moves_to_the_band(tmp_path):
    bounds = bounds_of(tmp_path, ("high", 10e9), ("noise", 5e9), ("p1db", 5e9))
    moved = sizer.scaled_start(sizer.EARLIER, bounds, 3)
    assert (moved["first_fingers"], moved["second_fingers"]) == (22, 18)
    assert moved["padding"] == pytest.approx(2.081 * 0.8 - 1, rel=1e-3)
    assert moved["ld1"] == pytest.approx(2.78e-9 * 0.8)
    assert moved["c_decouple"] == sizer.EARLIER["c_decouple"]


def test_start_ends_inside_the_bounds(design_bounds):
    moved = sizer.scaled_start(sizer.EARLIER, design_bounds, 8)
    assert moved["padding"] == 3.0
    assert (moved["first_fingers"], moved["second_fingers"]) == (8, 7)
    moved = sizer.scaled_start(sizer.START, design_bounds, 8)
    assert moved["first_fingers"] == 6


def test_starts_leave_out_repeats(design_target, design_bounds):
    known = sizer.start_parameters(design_target, design_bounds)
    found = sizer.starts(design_bounds, 3, known)
    assert found == [sizer.EARLIER, sizer.START]


# CHOICE OF THE SECTION COUNT
@pytest.mark.parametrize("screened, chosen", [
    ({3: (0, 29.0), 4: (0, 28.5)}, 4),
    ({4: (0, 28.5), 3: (0, 29.0)}, 4),
    ({3: (1, 0.5), 5: (0, 35.0)}, 5),
    ({5: (0, 35.0), 3: (1, 0.5)}, 5),
    ({2: (1, 0.7), 6: (1, 0.6)}, 6),
    ({6: (1, 0.6), 2: (1, 0.7)}, 6),
    ({6: (0, 28.0), 2: (0, 28.0)}, 2),
])
def test_choice_takes_the_best_standing(screened, chosen):
    assert sizer.choose(screened) == chosen


def test_choice_without_a_screen_fails():
    with pytest.raises(SizerError):
        sizer.choose({})


# COMMITTED SIZING
def test_committed_sizing_holds_sections_and_n_opt(design_target):
    data = json.loads((ROOT / "design" / "sizing.json").read_text())
    design = sizer.Design(**data["design"])
    assert data["lines"]["sections"] == design.sections == data["search"]["chosen"]
    assert data["lines"]["other_sections"] == design.sections - 1
    least, most = data["search"]["sections"]
    assert (least, most) == design_target.sections and least <= design.sections <= most
    prediction = sizer.predict(design, design_target)["tt"]
    assert data["lines"]["n_opt"] == sizer.n_opt(design, prediction, design_target)


@pytest.mark.parametrize("path", [DESIGN_TARGET, EXAMPLES / "band_0p6_5" / "target.toml",
                                  EXAMPLES / "band_1p5_10" / "target.toml"])
def test_sizing_lies_inside_its_bounds(path):
    data = json.loads((path.parent.parent / "design" / "sizing.json" if path == DESIGN_TARGET
                       else path.parent / "sizing.json").read_text())
    bounds = sizer.space(target.load(path))
    for name, bound in bounds.items():
        if name == "sections":
            continue
        assert data["search"]["bounds"][name] == [bound.low, bound.high], name
        assert bound.low <= data["design"][name] <= bound.high, name


@pytest.fixture(scope="module")
def design_target():
    return target.load(DESIGN_TARGET)


@pytest.fixture(scope="module")
def design_bounds(design_target):
    return sizer.space(design_target)


def kunline_size(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "kunline.cli", "size", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# STANDING OF A SCREENED COUNT
class Trial:
    """The fields of a finished Optuna trial that the standing reads."""

    def __init__(self, number, value, *violations):
        self.number = number
        self.value = value
        self.constraints = {f"{index:02d}": violation for index, violation in enumerate(violations)}


class Study:
    def __init__(self, *trials):
        self.trials = list(trials)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_standing_takes_the_least_feasible_current(order):
    trials = [Trial(0, 29.0, 0.0, -1.0), Trial(1, 27.5, -0.5, 0.0)]
    study = Study(*(trials[index] for index in order))
    assert sizer._standing(study) == (0, 27.5)
    assert sizer._best(study).number == 1


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_standing_without_a_feasible_trial_takes_the_least_violation(order):
    trials = [Trial(0, 20.0, 0.5, 0.25), Trial(1, 30.0, 0.5, -3.0), Trial(2, 40.0, 0.0, 1e-6)]
    study = Study(*(trials[index] for index in order))
    assert sizer._standing(study) == (1, pytest.approx(1e-6))
    assert sizer._best(study).number == 2


def test_feasible_trial_outranks_a_lower_current_that_misses():
    study = Study(Trial(0, 20.0, 1e-6), Trial(1, 35.0, 0.0))
    assert sizer._standing(study) == (0, 35.0)
    assert sizer._best(study).number == 1
