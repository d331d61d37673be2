import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kunline import passives, sizing

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODEL_FILES = ("resistors_mod.lib", "cornerRES.lib", "capacitors_mod.lib", "cornerCAP.lib")

# Drawn sizes of the simulated devices, in um: the rb and rg resistors and the cc capacitor of
# the sizing, and a small capacitor whose perimeter term is a few percent of the whole.
RESISTORS = {"ra": (0.5, 9.4), "rb": (2.0, 0.5)}
CAPACITORS = {"ca": (23.0, 23.0), "cb": (1.5, 6.0)}
TOLERANCE = 0.02

BAD_NUMBERS = [0, -1e-6, math.nan, math.inf, None, "1u", True]


# NGSPICE
def deck():
    lines = ["* rppd and cap_cmim against the geometry of kunline.passives",
             ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ",
             ".temp 27"]
    for name, (width, length) in RESISTORS.items():
        lines += [f"v{name} n{name} 0 dc 0.01", f"x{name} n{name} 0 0 rppd w={width}u l={length}u b=0 m=1"]
    for name, (width, length) in CAPACITORS.items():
        lines += [f"v{name} n{name} 0 dc 0 ac 1", f"x{name} n{name} 0 cap_cmim w={width}u l={length}u m=1"]
    control = ["set num_threads=1", "ac lin 1 1e9 1e9"]
    control += [f"let {name}_f = -imag(i(v{name}))/(2*pi*1e9)" for name in CAPACITORS]
    control += [f"print {' '.join(f'{name}_f' for name in CAPACITORS)}"]
    # The temperature is changed inside the run, so it comes after the 27 C capacitor point.
    for tag, temperature in (("t27", 27), ("t125", 125)):
        control += [f"option temp={temperature}", "op"]
        control += [f"let {name}_{tag} = -0.01/i(v{name})" for name in RESISTORS]
        control += [f"print {' '.join(f'{name}_{tag}' for name in RESISTORS)}"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    spiceinit = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"the IHP SG13G2 kit has no {spiceinit}")
    folder = tmp_path_factory.mktemp("passives")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "passives.sp").write_text(deck())
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M)}
    wanted = {f"{name}_{tag}" for name in RESISTORS for tag in ("t27", "t125")} | {f"{name}_f" for name in CAPACITORS}
    problems = [line for line in output.splitlines()
                if re.match(r"\s*(error|.*aborted|.*no such|.*not found)", line, re.I)]
    if result.returncode != 0 or problems or not wanted <= figures.keys():
        pytest.fail(f"ngspice did not give {sorted(wanted - figures.keys())} (status {result.returncode}, "
                    f"{problems}):\n{output[-2000:]}")
    return figures


def error(predicted, simulated):
    return abs(predicted / simulated - 1)


@pytest.mark.parametrize("name", RESISTORS)
@pytest.mark.parametrize("temperature", [27, 125])
def test_rppd_against_ngspice(simulated, name, temperature):
    width, length = RESISTORS[name]
    value = simulated[f"{name}_t{temperature}"]
    predicted = passives.rppd_resistance(width * 1e-6, length * 1e-6, temperature)
    assert error(predicted, value) < TOLERANCE, (predicted, value)
    assert error(passives.rppd_resistance(length * 1e-6, width * 1e-6, temperature), value) > TOLERANCE
    assert error(2 * predicted, value) > TOLERANCE


@pytest.mark.parametrize("name", CAPACITORS)
def test_cmim_against_ngspice(simulated, name):
    width, length = CAPACITORS[name]
    value = simulated[f"{name}_f"]
    predicted = passives.cmim_capacitance(width * 1e-6, length * 1e-6)
    assert error(predicted, value) < TOLERANCE, (predicted, value)
    assert error(2 * predicted, value) > TOLERANCE


def test_rppd_heats_up_as_the_kit_says(simulated):
    # The contacts fall with temperature while the body rises, so the short resistor drops.
    assert simulated["rb_t125"] < simulated["rb_t27"]
    assert passives.rppd_resistance(2e-6, 0.5e-6, 125) < passives.rppd_resistance(2e-6, 0.5e-6, 27)
    assert passives.rppd_resistance(0.5e-6, 9.4e-6, 125) > passives.rppd_resistance(0.5e-6, 9.4e-6, 27)


# KIT CONSTANTS
def test_kit_constants():
    # The values are tiny, so pytest's default absolute tolerance is switched off.
    approx = functools.partial(pytest.approx, rel=1e-9, abs=0)
    data = passives.constants()
    assert data.rppd_sheet == 260.0
    assert data.rppd_width_offset == approx(12e-9)
    assert data.rppd_contact == approx(35e-6)
    assert data.rppd_contacts == (1, 1)
    temperature = (data.rppd_tc1, data.rppd_tc2, data.rppd_contact_tc1, data.rppd_contact_tc2)
    assert temperature == approx((170e-6, 0.4e-6, -950e-6, 0))
    assert data.rppd_tnom == 27
    assert data.cmim_area == approx(1.5e-3)
    assert data.cmim_perimeter == approx(40e-12)


def test_worked_values():
    # 260 ohm/sq · 9.4 um / (0.5 + 0.012) um + 2 · 35 ohm um / 0.5 um = 4773.44 + 140 = 4913.44 ohm
    assert passives.rppd_resistance(0.5e-6, 9.4e-6) == pytest.approx(4913.44, abs=0.01)
    # 1.5 fF/um² · 529 um² + 2 · 0.04 fF/um · 46 um = 793.5 + 3.68 = 797.18 fF
    assert passives.cmim_capacitance(23e-6, 23e-6) == pytest.approx(797.18e-15, rel=1e-6, abs=0)


def kit_copy(folder, edit=None):
    source = KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir()
    for name in MODEL_FILES:
        shutil.copy(source / name, folder / name)
    if edit:
        # Resistor edits go to the rppd subcircuit, because rsil and rhigh share many of its lines.
        name, old, new = edit
        text = (folder / name).read_text()
        start = max(text.find(".subckt rppd "), 0)
        assert old in text[start:], f"{old!r} is not in the kit's {name}"
        (folder / name).write_text(text[:start] + text[start:].replace(old, new, 1))
    return folder


def test_unchanged_copy_gives_the_same_constants(tmp_path):
    assert passives.constants(kit_copy(tmp_path / "models")) == passives.constants()


@pytest.mark.parametrize("edit, message", [
    (("cornerRES.lib", ".param rsh_rppd  = 260.0", ""), "cornerRES.lib gives no rsh_rppd"),
    (("cornerRES.lib", ".LIB res_typ\n", ".LIB res_nominal\n"), "cornerRES.lib holds no '.lib res_typ'"),
    (("resistors_mod.lib", "+rzspec=35e-6", ""), "resistors_mod.lib gives no rppd rzspec"),
    (("resistors_mod.lib", "+tc1=170e-6", "+tc1=abc"), "resistors_mod.lib: res_rppd tc1 is 'abc'"),
    (("resistors_mod.lib", "+tc2=0.4e-6", ""), "resistors_mod.lib gives no res_rppd tc2"),
    (("resistors_mod.lib", "+weff=w+0.006e-6", "+weff=w*1.01"), "resistors_mod.lib: rppd weff"),
    (("resistors_mod.lib", "+xw=0.006", "+xw=0.006\n+xl=0.1"), "resistors_mod.lib: model res_rppd sets xl"),
    (("resistors_mod.lib", "+rc=rz", "+rc=2*rz"), "resistors_mod.lib: res_rppd rc"),
    (("resistors_mod.lib", ".subckt rppd 1 2 bn", ".subckt rppd_old 1 2 bn"),
     "resistors_mod.lib holds no '.subckt rppd'"),
    (("capacitors_mod.lib", " CJSW=40E-18", ""), "capacitors_mod.lib gives no cmim_core cjsw"),
    (("capacitors_mod.lib", "l=l/sf w=w/sf scale=1\n.else", "l=l w=w scale=1\n.else"),
     "capacitors_mod.lib: a cap_cmim"),
    (("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-15*2"), "cornerCAP.lib: cap_carea"),
])
def test_garbled_kit_fails_naming_the_file(tmp_path, edit, message):
    folder = kit_copy(tmp_path / "models", edit)
    with pytest.raises(passives.PassiveError, match=re.escape(message)):
        passives.constants(folder)


@pytest.mark.parametrize("name", MODEL_FILES)
def test_missing_kit_file_fails(tmp_path, name):
    folder = kit_copy(tmp_path / "models")
    (folder / name).unlink()
    with pytest.raises(passives.PassiveError, match=f"{re.escape(name)} does not exist"):
        passives.constants(folder)


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(passives.PassiveError, match="does not exist"):
        passives.constants(tmp_path / "nokit")


def test_kit_errors_are_not_below_minimum(tmp_path):
    with pytest.raises(passives.PassiveError) as caught:
        passives.constants(tmp_path / "nokit")
    assert not isinstance(caught.value, passives.BelowMinimumError)


# RPPD
def test_rppd_length_inverts_resistance():
    for width, length in ((0.5e-6, 9.4e-6), (2e-6, 0.5e-6), (6e-6, 2.5e-6)):
        resistance = passives.rppd_resistance(width, length)
        assert passives.rppd_length(resistance, width) == pytest.approx(length, abs=1e-12)


def test_rppd_length_snaps_to_grid():
    resistance = passives.rppd_resistance(1e-6, 3.0012e-6)
    length = passives.rppd_length(resistance, 1e-6)
    assert length == pytest.approx(3e-6, abs=1e-12)
    assert abs(length / sizing.GRID - round(length / sizing.GRID)) < 1e-6


def test_rppd_length_at_and_just_below_minimum():
    assert passives.rppd_length(passives.rppd_resistance(2e-6, 0.5e-6), 2e-6) == pytest.approx(0.5e-6)
    with pytest.raises(passives.BelowMinimumError, match="below the 0.5 um minimum"):
        passives.rppd_length(passives.rppd_resistance(2e-6, 0.495e-6), 2e-6)


def test_rppd_below_its_contacts_cannot_be_reached():
    contacts = 2 * 35e-6 / 2e-6  # 35 ohm
    with pytest.raises(passives.BelowMinimumError, match="cannot be reached"):
        passives.rppd_length(contacts, 2e-6)
    with pytest.raises(passives.BelowMinimumError, match="below the 0.5 um minimum"):
        passives.rppd_length(contacts * 1.001, 2e-6)


def test_rppd_width_at_and_just_below_minimum():
    assert passives.rppd_length(1000, 0.5e-6) > 0
    with pytest.raises(passives.BelowMinimumError, match="width"):
        passives.rppd_length(1000, 0.495e-6)


@pytest.mark.parametrize("value", BAD_NUMBERS)
def test_rppd_bad_inputs_fail(value):
    with pytest.raises(passives.PassiveError, match="rppd width"):
        passives.rppd_resistance(value, 1e-6)
    with pytest.raises(passives.PassiveError, match="rppd length"):
        passives.rppd_resistance(1e-6, value)
    with pytest.raises(passives.PassiveError, match="rppd resistance"):
        passives.rppd_length(value, 1e-6)
    with pytest.raises(passives.PassiveError, match="rppd width"):
        passives.rppd_length(1000, value)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "27", True])
def test_rppd_bad_temperature_fails(value):
    with pytest.raises(passives.PassiveError, match="temperature"):
        passives.rppd_resistance(1e-6, 1e-6, value)


# CAP_CMIM
def test_cmim_side_inverts_capacitance():
    for side in (1.14e-6, 23e-6, 200e-6):
        assert passives.cmim_side(passives.cmim_capacitance(side, side)) == pytest.approx(side, abs=1e-12)


def test_cmim_side_snaps_to_grid():
    side = passives.cmim_side(passives.cmim_capacitance(10.0012e-6, 10.0012e-6))
    assert side == pytest.approx(10e-6, abs=1e-12)


def test_cmim_side_at_and_just_below_minimum():
    assert passives.cmim_side(passives.cmim_capacitance(1.14e-6, 1.14e-6)) == pytest.approx(1.14e-6)
    with pytest.raises(passives.BelowMinimumError, match="below the 1.14 um minimum"):
        passives.cmim_side(passives.cmim_capacitance(1.135e-6, 1.135e-6))


def test_cmim_width_and_length_in_both_orders():
    assert passives.cmim_capacitance(2e-6, 30e-6) == pytest.approx(passives.cmim_capacitance(30e-6, 2e-6))


@pytest.mark.parametrize("value", BAD_NUMBERS)
def test_cmim_bad_inputs_fail(value):
    with pytest.raises(passives.PassiveError, match="cap_cmim width"):
        passives.cmim_capacitance(value, 1e-6)
    with pytest.raises(passives.PassiveError, match="cap_cmim length"):
        passives.cmim_capacitance(1e-6, value)
    with pytest.raises(passives.PassiveError, match="cap_cmim capacitance"):
        passives.cmim_side(value)
