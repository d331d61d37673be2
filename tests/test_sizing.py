import json
import math

import pytest

from kunline import cli, sizing


def test_committed_sizing_loads():
    data = sizing.load()
    assert data["generator"].startswith("kunline size")
    assert data["gain_cell"]["m1_w"] == pytest.approx(4e-6 * data["gain_cell"]["m1_ng"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="does not exist"):
        sizing.load(tmp_path / "none.json")


def test_garbled_file_fails(write_sizing):
    with pytest.raises(sizing.SizingError, match="not valid JSON"):
        sizing.load(write_sizing('{"gain_cell": {"m1_w": 6.4e-05,'))


def test_not_an_object_fails(write_sizing):
    with pytest.raises(sizing.SizingError, match="JSON object"):
        sizing.load(write_sizing("[1, 2]"))


def test_missing_generator_fails(write_sizing, sizing_data):
    del sizing_data["generator"]
    with pytest.raises(sizing.SizingError, match="generator"):
        sizing.load(write_sizing(sizing_data))


def test_missing_section_fails(write_sizing, sizing_data):
    del sizing_data["bias"]
    with pytest.raises(sizing.SizingError, match="section 'bias'"):
        sizing.load(write_sizing(sizing_data))


def test_missing_key_fails(write_sizing, sizing_data):
    del sizing_data["gain_cell"]["rg_w"]
    with pytest.raises(sizing.SizingError, match="misses rg_w"):
        sizing.load(write_sizing(sizing_data))


@pytest.mark.parametrize("value", [0, -1e-6, "64u", True, None])
def test_bad_width_fails(write_sizing, sizing_data, value):
    sizing_data["gain_cell"]["m3_w"] = value
    with pytest.raises(sizing.SizingError, match="m3_w"):
        sizing.load(write_sizing(sizing_data))


def test_nan_fails(write_sizing, sizing_data):
    sizing_data["gain_cell"]["m3_w"] = math.nan
    text = json.dumps(sizing_data)
    assert '"m3_w": NaN' in text
    with pytest.raises(sizing.SizingError, match="finite"):
        sizing.load(write_sizing(text))


def test_fractional_fingers_fail(write_sizing, sizing_data):
    sizing_data["gain_cell"]["m2_ng"] = 15.5
    with pytest.raises(sizing.SizingError, match="whole number"):
        sizing.load(write_sizing(sizing_data))


def test_spiral_may_be_zero(write_sizing, sizing_data):
    sizing_data["spirals"]["ld2"] = 0
    assert sizing.load(write_sizing(sizing_data))["spirals"]["ld2"] == 0


def test_length_at_and_below_minimum(write_sizing, sizing_data):
    sizing_data["gain_cell"]["m1_l"] = 0.13e-6
    sizing.load(write_sizing(sizing_data))
    sizing_data["gain_cell"]["m1_l"] = 0.125e-6
    with pytest.raises(sizing.SizingError, match="below 0.13 um"):
        sizing.load(write_sizing(sizing_data))


def test_finger_width_at_and_below_minimum(write_sizing, sizing_data):
    fingers = sizing_data["gain_cell"]["m4_ng"]
    sizing_data["gain_cell"]["m4_w"] = fingers * 0.15e-6
    sizing.load(write_sizing(sizing_data))
    sizing_data["gain_cell"]["m4_w"] = fingers * 0.14e-6
    with pytest.raises(sizing.SizingError, match="finger width"):
        sizing.load(write_sizing(sizing_data))


def test_finger_width_off_grid_fails(write_sizing, sizing_data):
    sizing_data["gain_cell"]["m4_w"] = sizing_data["gain_cell"]["m4_ng"] * 4.005e-6
    with pytest.raises(sizing.SizingError, match="multiple of 10 nm"):
        sizing.load(write_sizing(sizing_data))


def test_resistor_below_minimum_fails(write_sizing, sizing_data):
    sizing_data["gain_cell"]["rb_w"] = 0.495e-6
    with pytest.raises(sizing.SizingError, match="rb_w"):
        sizing.load(write_sizing(sizing_data))


def test_capacitor_off_grid_fails(write_sizing, sizing_data):
    sizing_data["gain_cell"]["cc_l"] = 23.0012e-6
    with pytest.raises(sizing.SizingError, match="off the 5 nm grid"):
        sizing.load(write_sizing(sizing_data))


@pytest.mark.parametrize("value, text", [(64e-6, "64u"), (0.13e-6, "130n"), (2.5e-3, "2.5m"),
                                         (1.2, "1.2"), (800e-12, "800p"), (5e9, "5G"), (0, "0")])
def test_engineering(value, text):
    assert sizing.engineering(value) == text
    assert math.isclose(sizing.parse_engineering(text), value)


@pytest.mark.parametrize("text", ["", "1x", "u", "1e400", "--1"])
def test_parse_engineering_rejects(text):
    with pytest.raises(sizing.SizingError):
        sizing.parse_engineering(text)


def test_substitute_fills_values(sizing_data):
    sizing_data["gain_cell"].update(m1_w=64e-6, m1_ng=16)
    text = "XM1 d g s b sg13_lv_nmos w={gain_cell.m1_w} ng={gain_cell.m1_ng}\nV1 vdd 0 {vdd}\n"
    assert sizing.substitute(text, sizing_data) == "XM1 d g s b sg13_lv_nmos w=64u ng=16\nV1 vdd 0 {vdd}\n"


def test_substitute_unknown_key_fails(sizing_data):
    with pytest.raises(sizing.SizingError, match="gain_cell.m9_w"):
        sizing.substitute("w={gain_cell.m9_w}", sizing_data)


def test_substitute_garbled_placeholder_fails(sizing_data):
    with pytest.raises(sizing.SizingError, match="placeholder"):
        sizing.substitute("w={Gain_cell.m1_w}", sizing_data)


def test_netlist_command_reports_missing_sizing(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text("w={gain_cell.m1_w}\n")
    status = cli.main(["netlist", str(source), "-o", str(tmp_path / "out.spice"),
                       "--sizing", str(tmp_path / "absent.json")])
    assert status == 2
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_whole_numbers_stay_digits():
    data = {"band": {"points": 1201, "noise_index": 0, "low": 0.6e9, "high": 5e9}}
    text = sizing.substitute("sp lin {band.points} {band.low} {band.high} [{band.noise_index}]", data)
    assert text == "sp lin 1201 600000k 5G [0]"
    assert sizing.parse_engineering("600000k") == 0.6e9
