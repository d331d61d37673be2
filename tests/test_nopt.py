import math
from dataclasses import fields

import pytest

from kunline import lines, model, sizer

FREQUENCY = 8e9     # band top; Beyer's forms need f well above the drain corner 1/(2π rout Cd)
AGREEMENT = 1e-3    # Beyer's low-loss forms against the image propagation constant
TERMINATION = {"termination_fingers": 55, "termination_ratio": 1.0, "rf": 200.0, "c_termination": 20e-12,
               "r_shunt": 0.0}


def sized_point():
    """Gate and drain shunt arms of the sizer's start design at tt, and its section cutoff.

    The gate line is loaded by Ri and Cgs of M1. The drain line sees the output of the M3-M4
    cascode, rds3 + rds4 + gm4 rds4 rds3, with Cds + Cgd of M4. Beyer's forms take the line's
    capacitance to be the device's own, so each line is taken unpadded, its inductance putting
    its cutoff at the section's.
    """
    names = {field.name for field in fields(model.Design)}
    values = dict(sizer.START, **sizer.FIXED, **TERMINATION)
    design = model.Design(**{name: value for name, value in values.items() if name in names})
    state = model.bias(design, model.Corner("tt", "tt", 1.2, 27))
    sections = model.line_sections(design, state)
    gate_cutoff, drain_cutoff = sections.cutoffs()
    assert gate_cutoff == pytest.approx(drain_cutoff, rel=1e-12)

    first = design.first_width * 1e6
    second = design.second_width * 1e6
    lower, upper = state.second, state.second_cascode
    rds3, rds4 = 1 / (lower.gds * second), 1 / (upper.gds * second)
    point = {
        "sections": design.sections,
        "cutoff": gate_cutoff,
        "ri": state.first.ri / first,
        "cgs": state.first.cgs * first,
        "rout": rds3 + rds4 + upper.gm * second * rds4 * rds3,
        "cd": (upper.cds + upper.cgd) * second,
    }
    squared = (math.pi * gate_cutoff) ** 2
    point["l_gate"] = 1 / (squared * point["cgs"])
    point["l_drain"] = 1 / (squared * point["cd"])
    return point


def by_hand(point, frequency=FREQUENCY):
    """Beyer a and b, the per-section losses and N_opt, written out."""
    n = point["sections"]
    omega_c = 2 * math.pi * point["cutoff"]
    omega_g = 1 / (point["ri"] * point["cgs"])
    omega_d = 1 / (point["rout"] * point["cd"])
    a = n * omega_c / (2 * omega_g)
    b = n * omega_d / (2 * omega_c)
    x = frequency / point["cutoff"]
    alpha_g = 2 * a * x ** 2 / (n * math.sqrt(1 + (4 * a ** 2 / n ** 2 - 1) * x ** 2))
    alpha_d = 2 * b / (n * math.sqrt(1 - x ** 2))
    optimum = math.log(alpha_g / alpha_d) / (alpha_g - alpha_d)
    return {"a": a, "b": b, "alpha_g": alpha_g, "alpha_d": alpha_d, "optimum": optimum}


def attenuations(point, frequency=FREQUENCY):
    gate = lines.gate_attenuation(frequency, point["l_gate"], point["cgs"], point["ri"])
    drain = lines.drain_attenuation(frequency, point["l_drain"], point["cd"], point["rout"])
    return gate, drain


@pytest.fixture(scope="module")
def point():
    return sized_point()


def test_the_point_is_not_symmetric(point):
    hand = by_hand(point)
    assert hand["alpha_d"] / hand["alpha_g"] > 4
    assert hand["b"] / hand["a"] < 0.5


def test_beyer_parameters_by_hand(point):
    hand = by_hand(point)
    parameters = lines.beyer_parameters(point["sections"], point["cutoff"], point["ri"], point["cgs"],
                                        point["rout"], point["cd"])
    assert parameters.a == pytest.approx(hand["a"], rel=1e-12)
    assert parameters.b == pytest.approx(hand["b"], rel=1e-12)


def test_attenuation_by_hand(point):
    hand = by_hand(point)
    gate, drain = attenuations(point)
    assert gate == pytest.approx(hand["alpha_g"], rel=AGREEMENT)
    assert drain == pytest.approx(hand["alpha_d"], rel=AGREEMENT)


def test_optimum_sections_by_hand(point):
    hand = by_hand(point)
    assert lines.optimum_sections(hand["alpha_g"], hand["alpha_d"]) == pytest.approx(hand["optimum"], rel=1e-12)
    assert lines.optimum_sections(*attenuations(point)) == pytest.approx(hand["optimum"], rel=AGREEMENT)


# THE COMPARISON CATCHES FAULTS
def test_factor_of_two_is_caught(point):
    hand = by_hand(point)
    gate, drain = attenuations(point)
    for doubled in (lines.optimum_sections(2 * gate, drain), lines.optimum_sections(gate, 2 * drain),
                    lines.optimum_sections(gate / 2, drain), lines.optimum_sections(gate, drain / 2)):
        assert abs(doubled / hand["optimum"] - 1) > 20 * AGREEMENT


def test_swapped_arms_are_caught(point):
    hand = by_hand(point)
    frequency = FREQUENCY
    swapped_gate = lines.gate_attenuation(frequency, point["l_drain"], point["cd"], point["rout"])
    swapped_drain = lines.drain_attenuation(frequency, point["l_gate"], point["cgs"], point["ri"])
    assert abs(swapped_gate / hand["alpha_g"] - 1) > 20 * AGREEMENT
    assert abs(swapped_drain / hand["alpha_d"] - 1) > 20 * AGREEMENT

    wrong_resistance = lines.gate_attenuation(frequency, point["l_gate"], point["cgs"], point["rout"])
    assert abs(wrong_resistance / hand["alpha_g"] - 1) > 20 * AGREEMENT

    swapped = lines.beyer_parameters(point["sections"], point["cutoff"], point["rout"], point["cd"],
                                     point["ri"], point["cgs"])
    assert abs(swapped.a / hand["a"] - 1) > 20 * AGREEMENT
    assert abs(swapped.b / hand["b"] - 1) > 20 * AGREEMENT


def test_beyer_forms_need_the_high_band(point):
    # At 1 GHz, about three times the drain corner, Beyer's drain form is 1.3% off, which is
    # why the comparison is made at the band top.
    hand = by_hand(point, 1e9)
    _, drain = attenuations(point, 1e9)
    assert abs(drain / hand["alpha_d"] - 1) > AGREEMENT


def test_model_optimum_matches_the_hand_calculation():
    names = {field.name for field in fields(model.Design)}
    values = dict(sizer.START, **sizer.FIXED, **TERMINATION)
    design = model.Design(**{name: value for name, value in values.items() if name in names})
    state = model.bias(design, model.Corner("tt", "tt", 1.2, 27))
    sections = model.line_sections(design, state)
    expected = by_hand(sized_point())["optimum"]
    assert model.beyer_optimum(design, state, sections, FREQUENCY) == pytest.approx(expected, rel=AGREEMENT)
