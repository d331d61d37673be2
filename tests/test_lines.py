import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from kunline import cli, lines

from conftest import ROOT

THESIS_INDUCTANCE = 0.65e-9
THESIS_CAPACITANCE = 140e-15

BAD_VALUES = [0, 0.0, -1e-9, math.nan, math.inf, -math.inf, None, "1n", True]


def figures_of(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


# THESIS EXAMPLE
def test_thesis_output_line_cutoff():
    cutoff = lines.cutoff_frequency(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    assert cutoff == pytest.approx(33e9, rel=0.02)
    assert cutoff == pytest.approx(2 / math.sqrt(THESIS_INDUCTANCE * THESIS_CAPACITANCE) / (2 * math.pi), rel=1e-12)


def test_thesis_termination_corner():
    assert lines.termination_corner(45, 11.4e-12) == pytest.approx(0.62e9, rel=0.02)


def test_characteristic_impedance():
    assert lines.characteristic_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE) == pytest.approx(68.1385, rel=1e-5)
    assert lines.characteristic_impedance(2.5e-9, 1e-12) == pytest.approx(50.0, rel=1e-12)


# IMAGE IMPEDANCE
def test_image_impedance_at_low_frequency_is_z0():
    z0 = lines.characteristic_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    assert lines.image_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1e6) == pytest.approx(z0, rel=1e-9)


def test_image_impedance_in_band():
    cutoff = lines.cutoff_frequency(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    z0 = lines.characteristic_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    assert lines.image_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE, 0.6 * cutoff) == pytest.approx(0.8 * z0, rel=1e-12)


def test_image_impedance_just_below_and_above_cutoff():
    cutoff = lines.cutoff_frequency(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    z0 = lines.characteristic_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    below = lines.image_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE, cutoff * (1 - 1e-6))
    assert isinstance(below, float)
    assert below == pytest.approx(z0 * math.sqrt(2e-6), rel=1e-4)
    for frequency in (cutoff, cutoff * (1 + 1e-6), 2 * cutoff):
        with pytest.raises(lines.LineError, match="at or above the section cutoff"):
            lines.image_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE, frequency)


# OPTIMUM SECTION COUNT
def test_optimum_sections_unequal_losses_both_orders():
    expected = math.log(0.2 / 0.05) / (0.2 - 0.05)
    assert lines.optimum_sections(0.2, 0.05) == pytest.approx(expected, rel=1e-14)
    assert lines.optimum_sections(0.05, 0.2) == pytest.approx(expected, rel=1e-14)


def test_optimum_sections_lies_between_means():
    for gate, drain in ((0.3, 0.1), (0.1, 0.3)):
        sections = lines.optimum_sections(gate, drain)
        assert 2 / (gate + drain) < sections < 1 / math.sqrt(gate * drain)


def test_optimum_sections_equal_losses():
    assert lines.optimum_sections(0.1, 0.1) == 10.0
    assert lines.optimum_sections(2.5e-3, 2.5e-3) == pytest.approx(400.0, rel=1e-15)


@pytest.mark.parametrize("step", [1e-15, 1e-12, 1e-9, 1e-6])
def test_optimum_sections_nearly_equal_losses(step):
    loss = 0.1
    for gate, drain in ((loss * (1 + step), loss), (loss, loss * (1 + step))):
        sections = lines.optimum_sections(gate, drain)
        # The reciprocal of the logarithmic mean matches 2/(g + d) to second order.
        assert sections == pytest.approx(2 / (gate + drain), rel=1e-14 + step ** 2)
        assert sections == pytest.approx(1 / loss, rel=step)


def test_optimum_sections_far_apart():
    assert lines.optimum_sections(1e-300, 1.0) == pytest.approx(math.log(1e300), rel=1e-14)
    assert lines.optimum_sections(1.0, 1e-300) == pytest.approx(math.log(1e300), rel=1e-14)


# LOSSY LINES
def beyer_gate(parameters, sections, ratio):
    k = 2 * parameters.a / sections
    return k * ratio ** 2 / math.sqrt(1 + (k ** 2 - 1) * ratio ** 2)


def beyer_drain(parameters, sections, ratio):
    return 2 * parameters.b / sections / math.sqrt(1 - ratio ** 2)


@pytest.mark.parametrize("ratio", [0.3, 0.5, 0.7, 0.9])
def test_attenuation_against_beyer_forms(ratio):
    cutoff = lines.cutoff_frequency(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    parameters = lines.beyer_parameters(3, cutoff, 1.0, THESIS_CAPACITANCE, 5e3, THESIS_CAPACITANCE)
    gate = lines.gate_attenuation(ratio * cutoff, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1.0)
    drain = lines.drain_attenuation(ratio * cutoff, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 5e3)
    assert gate == pytest.approx(beyer_gate(parameters, 3, ratio), rel=2e-3)
    assert drain == pytest.approx(beyer_drain(parameters, 3, ratio), rel=2e-3)


def test_gate_attenuation_low_loss_form():
    frequency = 0.5e9
    z0 = lines.characteristic_impedance(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    omega = 2 * math.pi * frequency
    expected = omega ** 2 * 1.0 * THESIS_CAPACITANCE ** 2 * z0 / 2
    assert lines.gate_attenuation(frequency, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1.0) == pytest.approx(expected, rel=1e-3)


def test_attenuation_grows_with_loss():
    frequency = 8e9
    assert (lines.gate_attenuation(frequency, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 10.0)
            > lines.gate_attenuation(frequency, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 5.0))
    assert (lines.drain_attenuation(frequency, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 500.0)
            > lines.drain_attenuation(frequency, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1000.0))


def test_padding_lowers_the_cutoff():
    padded = lines.cutoff_frequency(THESIS_INDUCTANCE, THESIS_CAPACITANCE + 40e-15)
    below = padded * (1 - 1e-6)
    assert lines.drain_attenuation(below, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1e3, padding_capacitance=40e-15) > 0
    assert lines.gate_attenuation(below, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 5.0, padding_capacitance=40e-15) > 0
    with pytest.raises(lines.LineError, match="cutoff"):
        lines.drain_attenuation(padded, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1e3, padding_capacitance=40e-15)
    with pytest.raises(lines.LineError, match="cutoff"):
        lines.gate_attenuation(padded, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 5.0, padding_capacitance=40e-15)


def test_attenuation_just_below_and_above_cutoff():
    cutoff = lines.cutoff_frequency(THESIS_INDUCTANCE, THESIS_CAPACITANCE)
    assert lines.gate_attenuation(cutoff * (1 - 1e-6), THESIS_INDUCTANCE, THESIS_CAPACITANCE, 5.0) > 0
    assert lines.drain_attenuation(cutoff * (1 - 1e-6), THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1e3) > 0
    for frequency in (cutoff, cutoff * (1 + 1e-6)):
        with pytest.raises(lines.LineError, match="cutoff"):
            lines.gate_attenuation(frequency, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 5.0)
        with pytest.raises(lines.LineError, match="cutoff"):
            lines.drain_attenuation(frequency, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1e3)


@pytest.mark.parametrize("padding", [-1e-15, math.nan, math.inf, None, "40f"])
def test_bad_padding_fails(padding):
    with pytest.raises(lines.LineError, match="padding_capacitance"):
        lines.gate_attenuation(8e9, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 5.0, padding_capacitance=padding)
    with pytest.raises(lines.LineError, match="padding_capacitance"):
        lines.drain_attenuation(8e9, THESIS_INDUCTANCE, THESIS_CAPACITANCE, 1e3, padding_capacitance=padding)


def test_beyer_parameters():
    parameters = lines.beyer_parameters(3, 20e9, 5.0, 100e-15, 1e3, 100e-15)
    assert parameters.a == pytest.approx(3 * math.pi * 20e9 * 5.0 * 100e-15, rel=1e-12)
    assert parameters.b == pytest.approx(3 / (4 * math.pi * 20e9 * 1e3 * 100e-15), rel=1e-12)
    assert parameters.a * parameters.b == pytest.approx(9 / 4 * 5.0 / 1e3, rel=1e-12)


@pytest.mark.parametrize("sections", [0, -3, 2.5, 3.0, True, None])
def test_beyer_bad_sections_fail(sections):
    with pytest.raises(lines.LineError, match="sections"):
        lines.beyer_parameters(sections, 20e9, 5.0, 100e-15, 1e3, 100e-15)


# BAD INPUTS
CALLS = {
    "characteristic_impedance": (lines.characteristic_impedance, {"inductance": 1e-9, "capacitance": 1e-13}),
    "cutoff_frequency": (lines.cutoff_frequency, {"inductance": 1e-9, "capacitance": 1e-13}),
    "image_impedance": (lines.image_impedance, {"inductance": 1e-9, "capacitance": 1e-13, "frequency": 1e9}),
    "termination_corner": (lines.termination_corner, {"resistance": 45.0, "capacitance": 11.4e-12}),
    "optimum_sections": (lines.optimum_sections, {"gate_loss": 0.1, "drain_loss": 0.05}),
    "gate_attenuation": (lines.gate_attenuation, {"frequency": 8e9, "inductance": 1e-9,
                                                  "input_capacitance": 1e-13, "input_resistance": 5.0}),
    "drain_attenuation": (lines.drain_attenuation, {"frequency": 8e9, "inductance": 1e-9,
                                                    "output_capacitance": 1e-13, "output_resistance": 1e3}),
    "beyer_parameters": (lines.beyer_parameters, {"sections": 3, "cutoff": 20e9,
                                                  "input_resistance": 5.0, "input_capacitance": 1e-13,
                                                  "output_resistance": 1e3, "output_capacitance": 1e-13}),
}
CASES = [(function, argument) for function, (_, good) in CALLS.items() for argument in good if argument != "sections"]


@pytest.mark.parametrize("function, argument", CASES)
def test_good_arguments_pass(function, argument):
    call, good = CALLS[function]
    call(**good)


@pytest.mark.parametrize("value", BAD_VALUES, ids=repr)
@pytest.mark.parametrize("function, argument", CASES)
def test_bad_argument_fails(function, argument, value):
    call, good = CALLS[function]
    with pytest.raises(lines.LineError, match=rf"^{argument} "):
        call(**dict(good, **{argument: value}))


def test_line_error_is_a_value_error():
    with pytest.raises(ValueError):
        lines.characteristic_impedance(-1e-9, 1e-13)


# COMMAND
def test_line_command_section(capsys):
    assert cli.main(["line", "--inductance", "0.65n", "--capacitance", "140f"]) == 0
    output = capsys.readouterr()
    figures = figures_of(output.out)
    assert set(figures) == {"z0_ohm", "cutoff_ghz"}
    assert figures["z0_ohm"] == pytest.approx(68.14, rel=1e-4)
    assert figures["cutoff_ghz"] == pytest.approx(33.37, rel=1e-3)
    assert output.err == ""


def test_line_command_termination(capsys):
    assert cli.main(["line", "--resistance", "45", "--capacitance", "11.4p"]) == 0
    output = capsys.readouterr()
    assert figures_of(output.out) == {"corner_ghz": pytest.approx(0.6205, rel=1e-3)}
    assert output.err == ""


@pytest.mark.parametrize("arguments", [
    ["--inductance", "0.65x", "--capacitance", "140f"],
    ["--inductance", "0.65nH", "--capacitance", "140f"],
    ["--inductance", "0.65N", "--capacitance", "140f"],
    ["--inductance", "0.65n", "--capacitance", "140 ff"],
    ["--resistance", "45meg", "--capacitance", "11.4p"],
    ["--resistance", "45", "--capacitance", "nan"],
    ["--resistance", "45", "--capacitance", ""],
])
def test_line_command_bad_suffix(capsys, arguments):
    assert cli.main(["line", *arguments]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "not a number with an optional suffix" in output.err


@pytest.mark.parametrize("arguments", [
    ["--inductance", "0.65n"],
    ["--capacitance", "140f"],
    ["--resistance", "45"],
    ["--inductance", "0.65n", "--resistance", "45"],
    ["--inductance", "0.65n", "--capacitance", "140f", "--resistance", "45"],
    [],
])
def test_line_command_wrong_combination(capsys, arguments):
    assert cli.main(["line", *arguments]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "give --inductance and --capacitance" in output.err


@pytest.mark.parametrize("arguments, name", [
    (["--inductance=-0.65n", "--capacitance", "140f"], "inductance"),
    (["--inductance", "0.65n", "--capacitance", "0f"], "capacitance"),
    (["--resistance", "0", "--capacitance", "11.4p"], "resistance"),
])
def test_line_command_non_positive(capsys, arguments, name):
    assert cli.main(["line", *arguments]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{name} must be positive" in output.err


def test_line_command_missing_value(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["line", "--inductance"])
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("arguments, status", [
    (["--inductance", "0.65n", "--capacitance", "140f"], 0),
    (["--inductance", "0.65q", "--capacitance", "140f"], 2),
    (["--inductance", "0.65n"], 2),
])
def test_line_command_as_a_program(arguments, status):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "kunline.cli", "line", *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == status, result.stderr
    if status:
        assert result.stdout == ""
        assert result.stderr.startswith("kunline: ")
    else:
        assert set(figures_of(result.stdout)) == {"z0_ohm", "cutoff_ghz"}


# LADDER AGAINST NGSPICE
LADDERS = [(0.2e-9, 50e-15), (0.2e-9, 500e-15), (2e-9, 50e-15), (2e-9, 500e-15),
           (THESIS_INDUCTANCE, THESIS_CAPACITANCE)]


def simulate_ladder(tmp_path, inductance, capacitance):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    deck = (ROOT / "tests" / "cases" / "ladder.sp").read_text()
    values = {"LSEC": inductance, "CSEC": capacitance, "RTERM": math.sqrt(inductance / capacitance)}
    for token, value in values.items():
        deck = deck.replace(token, f"{value:.9g}")
    (tmp_path / "ladder.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True)
    figures = figures_of(result.stdout)
    wanted = {"z0_ohm", "cutoff_hz"}
    if result.returncode != 0 or not wanted <= figures.keys():
        pytest.fail(f"ngspice did not give {sorted(wanted - figures.keys())}:\n"
                    f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


@pytest.mark.parametrize("inductance, capacitance", LADDERS, ids=lambda value: f"{value:.3g}")
def test_ladder_against_ngspice(tmp_path, inductance, capacitance):
    figures = simulate_ladder(tmp_path, inductance, capacitance)
    impedance = lines.characteristic_impedance(inductance, capacitance)
    cutoff = lines.cutoff_frequency(inductance, capacitance)
    assert figures["z0_ohm"] == pytest.approx(impedance, rel=0.10)
    assert figures["cutoff_hz"] == pytest.approx(cutoff, rel=0.10)
