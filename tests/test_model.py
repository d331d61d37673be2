import math
import os
from pathlib import Path

import numpy as np
import pytest

from kunline import devices, model, sizer, target
from kunline.model import ModelError, Nodes

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MISMATCH = KIT / "libs.tech" / "ngspice" / "models" / model.MISMATCH_FILE

TERMINATION = {"termination_fingers": 15, "termination_ratio": 1.5, "rf": 200.0, "c_termination": 5e-12,
               "r_shunt": 100.0}
TT = model.Corner("tt", "tt", 1.2, 27)


def operating(gm_id):
    return devices.Operating(gm_id=gm_id, vgs=0.5, vds=0.4, length=model.LENGTH, current_density=1e-5, gm=1e-4,
                             gds=1e-6, cgs=1e-15, cgd=1e-16, cds=1e-16, ri=100.0)


# LOOP MARGIN
def test_loop_margin_interpolates_the_crossing():
    loop = np.array([5 - 3j, -10 - 1j, -30 + 3j, 5 + 4j])
    assert model.loop_margin(loop) == pytest.approx(-15.0, abs=1e-12)


def test_loop_margin_crossing_off_the_middle():
    loop = np.array([-10 - 1j, -30 + 3j])
    assert model.loop_margin(loop) == pytest.approx(-15.0, abs=1e-12)


def test_loop_margin_sample_on_zero_reactance():
    loop = np.array([1 - 1j, -7 + 0j, 3 + 1j])
    assert model.loop_margin(loop) == pytest.approx(-7.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(-5.0, -60.0), (-60.0, -5.0)])
def test_loop_margin_keeps_the_lesser_of_two_crossings(first, second):
    loop = np.array([first - 1j, first + 1j, second - 2j, second + 2j])
    assert model.loop_margin(loop) == pytest.approx(min(first, second), abs=1e-12)


def test_loop_margin_passes_over_a_fall_through_zero():
    loop = np.array([40 - 1j, 40 + 1j, -300 + 5j, -300 - 5j, 60 - 1j, 60 + 1j])
    assert model.loop_margin(loop) == pytest.approx(40.0, abs=1e-12)


@pytest.mark.parametrize("loop, expected", [
    ([10 + 0.5j, 20 + 1j, 30 + 2j], 10.0),
    ([10 + 2j, 20 + 1j, 30 + 0.5j], 10.0),
    ([10 - 3j, -4 - 0.5j, 30 - 2j], 30.0),
    ([10 + 3j, -4 + 0.5j, 30 - 2j], 10.0),
    ([50 + 3j, -4 + 0.5j, 30 - 2j], 30.0),
])
def test_loop_margin_without_crossing_reads_the_nearer_band_edge(loop, expected):
    assert model.loop_margin(np.array(loop)) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("loop", [
    [1 - 1j, complex(math.nan, 0), 1 + 1j],
    [1 - 1j, complex(0, math.inf), 1 + 1j],
    [1 - 1j],
    [],
    [[1 - 1j, 1 + 1j], [2 - 1j, 2 + 1j]],
])
def test_loop_margin_rejects_a_garbled_curve(loop):
    with pytest.raises(ModelError):
        model.loop_margin(np.array(loop))


# MISMATCH COEFFICIENTS
def kit_copy(tmp_path, monkeypatch, text):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / model.MISMATCH_FILE).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def kit_text():
    if not MISMATCH.is_file():
        pytest.fail(f"the IHP SG13G2 kit has no {MISMATCH}")
    return MISMATCH.read_text()


def test_mismatch_coefficients_of_the_kit():
    kit_text()
    nmos = model.mismatch_coefficients(model.NMOS)
    pmos = model.mismatch_coefficients(model.PMOS)
    assert nmos == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}
    assert pmos["delvto"] == 0.0022 and pmos["factuo"] == 0.0033


def test_mismatch_coefficients_of_a_full_copy(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, kit_text())
    assert model.mismatch_coefficients()["dl"] == 2e-9


def test_mismatch_coefficients_missing_parameter(tmp_path, monkeypatch):
    text = kit_text()
    lines = [line for line in text.splitlines() if "sg13g2_lv_nmos_dl_mm" not in line]
    assert len(lines) == len(text.splitlines()) - 1
    kit_copy(tmp_path, monkeypatch, "\n".join(lines))
    with pytest.raises(ModelError, match="sg13g2_lv_nmos_dl_mm"):
        model.mismatch_coefficients()


def test_mismatch_coefficients_missing_file(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, None)
    with pytest.raises(ModelError, match="cannot read"):
        model.mismatch_coefficients()


def test_stage_sigma_without_the_file(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, None)
    with pytest.raises(ModelError):
        model.stage_sigma(operating(8.0), 64e-6, 16, per_finger=False)


def test_mismatch_coefficients_spice_suffix(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, kit_text().replace("sg13g2_lv_nmos_dl_mm      = 2e-9",
                                                      "sg13g2_lv_nmos_dl_mm      = 2n"))
    try:
        value = model.mismatch_coefficients()["dl"]
    except ModelError:
        return
    assert value == pytest.approx(2e-9, rel=1e-9)


def test_mismatch_coefficients_garbled_value(tmp_path, monkeypatch):
    kit_copy(tmp_path, monkeypatch, kit_text().replace("sg13g2_lv_nmos_dl_mm      = 2e-9",
                                                      "sg13g2_lv_nmos_dl_mm      = ."))
    with pytest.raises(ModelError):
        model.mismatch_coefficients()


def test_mismatch_coefficients_skip_comments(tmp_path, monkeypatch):
    text = kit_text().replace("* ngspice mismatch parameters",
                              "* ngspice mismatch parameters\n* .param sg13g2_lv_nmos_dl_mm = 9e-9")
    kit_copy(tmp_path, monkeypatch, text)
    assert model.mismatch_coefficients()["dl"] == 2e-9


# STAGE SIGMA
# Hand calculation of the architecture's second stage, 67 um x 0.13 um. The gain budget
# gives gm3 = 20 mS at 2.3 mA, so gm/ID = 8.7 /V. With the kit's NMOS coefficients
# (delvto 3.9 mV um, dl 2 nm):
#   threshold  8.7 * 3.9e-3 / sqrt(67 * 0.13) = 1.15 %
#   length     2e-9 / 0.13e-6                 = 1.54 %
# The architecture rounds these to 1.1 % and 1.5 %.
SECOND_WIDTH = 67e-6
SECOND_FINGERS = 16
SECOND_GM_ID = 20e-3 / 2.3e-3


def hand_terms(fingers):
    area = 67 * 0.13
    return {"threshold": SECOND_GM_ID * 3.9e-3 / math.sqrt(area),
            "mobility": 5e-3 / math.sqrt(area),
            "length": 2e-9 / 0.13e-6 / math.sqrt(fingers),
            "width": 4e-9 * math.sqrt(fingers) / SECOND_WIDTH}


def test_stage_sigma_terms_of_the_architecture():
    kit_text()
    terms = hand_terms(1)
    assert round(terms["threshold"] * 100, 1) == 1.1
    assert round(terms["length"] * 100, 1) == 1.5

    whole = model.stage_sigma(operating(SECOND_GM_ID), SECOND_WIDTH, SECOND_FINGERS, per_finger=False)
    no_threshold = model.stage_sigma(operating(0.0), SECOND_WIDTH, SECOND_FINGERS, per_finger=False)
    assert math.sqrt(whole ** 2 - no_threshold ** 2) == pytest.approx(terms["threshold"], rel=1e-9)
    assert whole == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())), rel=1e-9)


def test_stage_sigma_per_finger_averages_the_length_term():
    kit_text()
    schematic = model.stage_sigma(operating(SECOND_GM_ID), SECOND_WIDTH, SECOND_FINGERS, per_finger=False)
    extracted = model.stage_sigma(operating(SECOND_GM_ID), SECOND_WIDTH, SECOND_FINGERS, per_finger=True)
    one, many = hand_terms(1), hand_terms(SECOND_FINGERS)
    assert many["length"] == pytest.approx(one["length"] / 4)
    assert extracted == pytest.approx(math.sqrt(sum(value ** 2 for value in many.values())), rel=1e-9)
    assert schematic ** 2 - extracted ** 2 == pytest.approx(
        one["length"] ** 2 - many["length"] ** 2 + one["width"] ** 2 - many["width"] ** 2, rel=1e-9)
    assert extracted < schematic


def test_stage_sigma_single_finger_is_the_same_either_way():
    kit_text()
    schematic = model.stage_sigma(operating(SECOND_GM_ID), 4e-6, 1, per_finger=False)
    extracted = model.stage_sigma(operating(SECOND_GM_ID), 4e-6, 1, per_finger=True)
    assert schematic == extracted


# S-PARAMETER ALGEBRA
FREQUENCIES = np.array([1e9, 3e9, 8e9])
R0 = 50.0


@pytest.mark.parametrize("arm", [R0 / 3, 10.0, 120.0])
def test_resistive_star(arm):
    network = Nodes(["p1", "p2", "p3", "centre"], FREQUENCIES)
    for port in ("p1", "p2", "p3"):
        network.resistor(port, "centre", arm)
    s = model.s_parameters(network, model.port_solution(network, R0), R0)

    # Source E behind R0 at port 1, the other two ports loaded in R0
    z_in = arm + (arm + R0) / 2
    current = 1 / (R0 + z_in)
    centre = 1 - current * (R0 + arm)
    through = 2 * centre * R0 / (arm + R0)
    reflection = (z_in - R0) / (z_in + R0)
    expected = np.full((3, 3), through) + (reflection - through) * np.eye(3)
    assert np.allclose(s, expected[None], rtol=0, atol=1e-9)
    if arm == R0 / 3:
        assert np.allclose(s[:, 0, 0], 0, atol=1e-9) and np.allclose(s[:, 1, 0], 0.5, atol=1e-9)


def test_series_rc_with_shunt_port():
    resistance, capacitance, shunt = 20.0, 1e-12, 75.0
    network = Nodes(["p1", "p2", "p3", "middle"], FREQUENCIES)
    network.resistor("p1", "middle", resistance)
    network.capacitor("middle", "p2", capacitance)
    network.resistor("p3", 0, shunt)
    s = model.s_parameters(network, model.port_solution(network, R0), R0)

    series = resistance + 1 / (2j * np.pi * FREQUENCIES * capacitance)
    assert np.allclose(s[:, 0, 0], series / (series + 2 * R0), rtol=0, atol=1e-9)
    assert np.allclose(s[:, 1, 1], series / (series + 2 * R0), rtol=0, atol=1e-9)
    assert np.allclose(s[:, 1, 0], 2 * R0 / (series + 2 * R0), rtol=0, atol=1e-9)
    assert np.allclose(s[:, 0, 1], 2 * R0 / (series + 2 * R0), rtol=0, atol=1e-9)
    assert np.allclose(s[:, 2, 2], (shunt - R0) / (shunt + R0), rtol=0, atol=1e-9)
    for row, column in ((0, 2), (2, 0), (1, 2), (2, 1)):
        assert np.allclose(s[:, row, column], 0, atol=1e-9)


def test_port_solution_without_a_port_fails():
    network = Nodes(["p1", "p2", "n"], FREQUENCIES)
    network.resistor("p1", "p2", 10.0)
    network.resistor("n", 0, 10.0)
    with pytest.raises(KeyError):
        model.port_solution(network, R0)


def random_network(names, seed):
    generator = np.random.default_rng(seed)
    network = Nodes(names, np.array([0.5e9, 4e9, 20e9]))
    for name in names:
        network.resistor(name, 0, generator.uniform(50, 500))
    for _ in range(3 * len(names)):
        a, b = generator.choice(len(names), 2, replace=False)
        network.resistor(names[a], names[b], generator.uniform(10, 1000))
        network.capacitor(names[a], names[b], generator.uniform(10e-15, 1e-12))
    network.series_rl(names[0], names[-1], 2.0, 0.5e-9)
    network.transconductance(names[1], 0, names[2], names[3], 0.02)
    return network


def test_reduce_against_a_direct_inverse():
    names = [f"n{index}" for index in range(7)]
    network = random_network(names, seed=7)
    ports = ["n4", "n0", "n2"]
    reduced = network.reduce(ports)

    keep = [network.index[name] for name in ports]
    direct = np.linalg.inv(np.linalg.inv(network.matrix)[:, keep][:, :, keep])
    assert np.allclose(reduced, direct, rtol=1e-9, atol=0)
    assert not np.allclose(reduced, np.swapaxes(reduced, 1, 2))


def test_reduce_to_every_node_is_the_matrix():
    names = [f"n{index}" for index in range(4)]
    network = random_network(names, seed=3)
    assert np.array_equal(network.reduce(names), network.matrix)


def test_reduce_unknown_port_fails():
    network = random_network([f"n{index}" for index in range(4)], seed=3)
    with pytest.raises(KeyError):
        network.reduce(["n0", "p9"])


# SPLITTER AT TT
@pytest.fixture(scope="module")
def start_at_tt():
    design = sizer.design_from(sizer.START, TERMINATION)
    return design, model.evaluate(design, TT, target.load().band.frequencies)


def test_start_design_figures_are_finite(start_at_tt):
    _, prediction = start_at_tt
    assert prediction.corner == "tt"
    for name, value in prediction.figures.items():
        assert math.isfinite(value), name
    assert np.all(np.isfinite(prediction.s))


def test_start_design_is_symmetric(start_at_tt):
    _, prediction = start_at_tt
    s = prediction.s
    assert np.allclose(s[:, 1, 0], s[:, 2, 0], rtol=0, atol=1e-9)
    assert np.allclose(s[:, 1, 1], s[:, 2, 2], rtol=0, atol=1e-9)
    assert prediction.figures["s21_min_db"] == pytest.approx(prediction.figures["s31_min_db"], abs=1e-9)


def test_start_design_supply_current(start_at_tt):
    design, prediction = start_at_tt
    state = prediction.state
    assert state.sections == design.sections == 3
    currents = (state.i_first, state.i_second, state.i_termination, state.i_bias)
    assert all(current > 0 for current in currents)
    total = design.sections * (state.i_first + 2 * state.i_second) + state.i_termination + state.i_bias
    assert prediction.figures["idd_ma"] == pytest.approx(total * 1e3, rel=1e-12)
    assert prediction.figures["cell_current_ma"] == pytest.approx((state.i_first + 2 * state.i_second) * 1e3,
                                                                  rel=1e-12)


def test_start_design_mismatch_spread(start_at_tt):
    _, prediction = start_at_tt
    figures = prediction.figures
    assert 0 < figures["sigma_db_extracted"] < figures["sigma_db_schematic"]
    assert figures["imbalance_db"] == pytest.approx(3.5 * figures["sigma_db_extracted"], rel=1e-12)
    assert figures["imbalance_deg"] == pytest.approx(3.5 * figures["sigma_deg_extracted"], rel=1e-12)
