import re
import tomllib

import numpy as np
import pytest

from kunline import corners, sizing, target

from conftest import ROOT, built
from test_splitter_netlist import DeckError, run_ngspice, without_subcircuit

GRID = np.linspace(1e9, 8e9, 141)
NEEDLE = (1e-9, 0.1)            # H, ohm
PORT_RESISTANCE = 50.0
DC_BLOCK = 100e-12
STAR = 50.0 / 3                 # ohm, each arm of the resistive stand-in splitter
TIE = 10.0                      # ohm, star centre to VDD
# The supply network is passive, so the model and the schematic differ only where the
# kit's cap_cmim and rppd depart from ideal elements. 10 % of 1.8 ohm is far inside the 5 ohm row.
PREDICTION_TOLERANCE = 0.10
ROW = "supply_impedance"


# THE MEASUREMENT ON A STAND-IN
# A resistive star ties the ports to VDD, so a port left driving during the impedance run shows.
STAND_IN = """.subckt splitter in out_a out_b VDD VSS PD
Rin in mid {star}
Ra mid out_a {star}
Rb mid out_b {star}
Rtie mid VDD {tie}
Cstand VDD VSS {capacitance}
.ends
"""


def stand_in_deck(capacitance, text=None):
    title, rest = (text or built("build/bench/sp.sp").read_text()).split("\n", 1)
    stand_in = STAND_IN.format(star=f"{STAR:.10g}", tie=TIE, capacitance=capacitance)
    return f"{title}\n.param vdd=1.2\n{stand_in}{without_subcircuit(rest, 'splitter', 'sp')}"


def closed_form(capacitance, frequencies=GRID):
    omega = 2 * np.pi * frequencies
    needle = NEEDLE[1] + 1j * omega * NEEDLE[0]
    ports = (STAR + PORT_RESISTANCE + 1 / (1j * omega * DC_BLOCK)) / 3 + TIE
    return np.abs(1 / (1 / needle + 1j * omega * capacitance + 1 / ports))


# Resonance with the needle inside the band, below it and above it
CAPACITANCES = {"in_band": 8e-12, "below_band": 100e-12, "above_band": 0.2e-12}


def test_stand_in_peaks_where_intended():
    peaks = {name: int(np.argmax(closed_form(value))) for name, value in CAPACITANCES.items()}
    assert peaks["below_band"] == 0 and peaks["above_band"] == len(GRID) - 1
    assert 0 < peaks["in_band"] < len(GRID) - 1
    ends = closed_form(CAPACITANCES["in_band"])[[0, -1]]
    assert closed_form(CAPACITANCES["in_band"]).max() > 2 * ends.max()


@pytest.mark.parametrize("case", list(CAPACITANCES))
def test_stand_in_reads_its_closed_form(tmp_path, case):
    printed = run_ngspice(tmp_path, stand_in_deck(CAPACITANCES[case]), ["zvdd_max_ohm", "s21_min_db"])
    assert printed["zvdd_max_ohm"] == pytest.approx(closed_form(CAPACITANCES[case]).max(), rel=1e-5)


def test_ports_left_driving_read_wrong(tmp_path):
    # a port behind 50 ohm adds at most 20 mA against the injected 1 A, so the error is a few percent
    text = built("build/bench/sp.sp").read_text()
    driving, count = re.subn(r"^alter v\d acmag=0\n", "", text, flags=re.M)
    assert count == 3
    printed = run_ngspice(tmp_path, stand_in_deck(CAPACITANCES["below_band"], driving), ["zvdd_max_ohm"])
    assert printed["zvdd_max_ohm"] != pytest.approx(closed_form(CAPACITANCES["below_band"]).max(), rel=0.01)


def test_bench_without_the_injection_fails(tmp_path):
    text = built("build/bench/sp.sp").read_text()
    cut, count = re.subn(r"^Iinj .*\n", "", text, flags=re.M)
    assert count == 1
    with pytest.raises(DeckError, match="(?i)error|no such"):
        run_ngspice(tmp_path, stand_in_deck(CAPACITANCES["in_band"], cut), ["zvdd_max_ohm"])


@pytest.mark.parametrize("text, count", [("* bench\n.end\n", 0), ("* bench\n" + 2 * STAND_IN + ".end\n", 2)],
                         ids=["none", "twice"])
def test_bench_without_one_splitter_fails(text, count):
    with pytest.raises(DeckError, match=f"{count} times"):
        without_subcircuit(text, "splitter", "sp")


# THE MODEL AGAINST THE SCHEMATIC AT TT
def within(predicted, measured, tolerance=PREDICTION_TOLERANCE):
    return abs(predicted - measured) <= tolerance * abs(measured)


def predicted_at(data, corner):
    try:
        return float(data["predicted"][corner]["zvdd_max_ohm"])
    except (KeyError, TypeError, ValueError) as error:
        raise DeckError(f"the sizing predicts no supply impedance at {corner}: {error}") from None


def test_model_predicts_the_schematic_at_tt(tmp_path):
    title, body = built("build/bench/sp.sp").read_text().split("\n", 1)
    printed = run_ngspice(tmp_path, f"{title}\n{corners.header('tt')}{body}", ["zvdd_max_ohm"], kit=True)
    predicted, measured = predicted_at(sizing.load(), "tt"), printed["zvdd_max_ohm"]
    assert within(predicted, measured), f"|Z_VDD| peak at tt: model {predicted:.3f}, schematic {measured:.3f} ohm"


@pytest.mark.parametrize("measured", [1.0, 4.0])
def test_tolerance_edges(measured):
    for sign in (1, -1):
        assert within(measured * (1 + sign * 0.99 * PREDICTION_TOLERANCE), measured)
        assert not within(measured * (1 + sign * 1.01 * PREDICTION_TOLERANCE), measured)


@pytest.mark.parametrize("data", [{}, {"predicted": {"ss_cold": {"zvdd_max_ohm": 1.8}}},
                                  {"predicted": {"tt": {"zvdd_max_ohm": "many"}}}],
                         ids=["no_predictions", "no_tt", "garbled"])
def test_missing_prediction_fails(data):
    with pytest.raises(DeckError, match="no supply impedance"):
        predicted_at(data, "tt")


# THE ROW
def row_problems(rows, limit):
    row = rows.get(ROW)
    if row is None:
        return [f"no row {ROW}"]
    problems = []
    if row.get("figure") != "sp.zvdd_max_ohm":
        problems.append(f"{ROW} judges {row.get('figure')}")
    if "min" in row or not isinstance(row.get("max"), (int, float)) or abs(row["max"] - limit) > 1e-9:
        problems.append(f"{ROW} holds min {row.get('min')} and max {row.get('max')}, not max {limit:g} ohm")
    if row.get("stretch") is not True:
        problems.append(f"{ROW} is not a stretch row")
    return problems


def test_row_follows_the_sizer_constraint():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "splitter.toml").read_text())["spec"]}
    assert row_problems(rows, target.load().constraints.zvdd_max) == []


GOOD_ROW = {"figure": "sp.zvdd_max_ohm", "max": 5.0, "stretch": True}


@pytest.mark.parametrize("changes, message", [
    ({"max": 5.01}, "max 5.01"),
    ({"max": 4.99}, "max 4.99"),
    ({"max": "5"}, "max 5"),
    ({"min": 0.0}, "min 0.0"),
    ({"figure": "sp.s23_max_db"}, "judges sp.s23_max_db"),
    ({"stretch": False}, "not a stretch row"),
], ids=["above", "below", "garbled", "min", "figure", "binding"])
def test_wrong_row_fails(changes, message):
    problems = row_problems({ROW: dict(GOOD_ROW, **changes)}, 5.0)
    assert any(message in problem for problem in problems), problems


def test_good_row_passes():
    assert row_problems({ROW: GOOD_ROW}, 5.0) == []
    assert row_problems({}, 5.0) == [f"no row {ROW}"]
