import math
import tomllib

import pytest

from kunline import sizer, sizing, target

from conftest import ROOT, built
from test_splitter_netlist import DeckError, run_ngspice, without_subcircuit

CONFIG = ROOT / "signoff" / "splitter.toml"
PORT_RESISTANCE = 50.0
# The rows keep the names of the proof design's 1, 5 and 8 GHz.
ROWS = {"low": "termination_rin_1g", "noise": "termination_rin_5g", "high": "termination_rin_8g"}
ROW_ROUNDING = 0.05         # ohm, the rows give the range to 0.1 ohm
FIGURES = tuple(f"{part}_{label}_ohm" for part in ("rin", "xin") for label in ROWS)


def spots(band):
    step = (band["high"] - band["low"]) / (band["points"] - 1)
    return {"low": band["low"], "noise": band["low"] + band["noise_index"] * step, "high": band["high"]}


FREQUENCIES = spots(sizing.load()["band"])


# RESISTANCE RANGE OF THE REFLECTION GOAL
def resistance_range(reflection, resistance=PORT_RESISTANCE):
    """Lowest and highest real part of any impedance that reflects at most `reflection` against `resistance`.

    The circle of constant |Γ| crosses the real axis at its two extremes of real part."""
    if not 0 <= reflection < 1:
        raise ValueError(f"a reflection of {reflection} bounds no impedance")
    return resistance * (1 - reflection) / (1 + reflection), resistance * (1 + reflection) / (1 - reflection)


def row_range_problems(rows, low, high):
    problems = []
    for label, name in ROWS.items():
        row = rows.get(name)
        if row is None:
            problems.append(f"no row {name}")
            continue
        if row.get("figure") != f"term.rin_{label}_ohm":
            problems.append(f"{name} judges {row.get('figure')}, not term.rin_{label}_ohm")
        for key, wanted in (("min", low), ("max", high)):
            value = row.get(key)
            if not isinstance(value, (int, float)) or abs(value - wanted) > ROW_ROUNDING:
                problems.append(f"{name} {key} is {row.get(key)}, not {wanted:.2f} ohm")
        if row.get("cell") != "gate_term" or row.get("stretch") is not True:
            problems.append(f"{name} is not a stretch row of gate_term")
    return problems


def config_rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}


def test_rows_follow_the_sizer_goal():
    low, high = resistance_range(sizer._termination_goal(target.load()))
    assert row_range_problems(config_rows(), low, high) == []


def test_range_of_the_goal():
    low, high = resistance_range(10 ** (-15 / 20))
    assert (low, high) == (pytest.approx(34.902, abs=1e-3), pytest.approx(71.629, abs=1e-3))
    for value in (low, high):
        gamma = (value - PORT_RESISTANCE) / (value + PORT_RESISTANCE)
        assert abs(gamma) == pytest.approx(10 ** (-15 / 20))


@pytest.mark.parametrize("reflection", [-0.01, 1.0, math.nan])
def test_range_of_a_garbled_goal_fails(reflection):
    with pytest.raises(ValueError):
        resistance_range(reflection)


GOOD_ROWS = {name: {"figure": f"term.rin_{label}_ohm", "min": 34.9, "max": 71.6, "cell": "gate_term", "stretch": True}
             for label, name in ROWS.items()}


def changed_rows(**changes):
    rows = {name: dict(row) for name, row in GOOD_ROWS.items()}
    rows["termination_rin_5g"].update(changes)
    return rows


def test_good_rows_pass():
    assert row_range_problems(GOOD_ROWS, 34.902, 71.629) == []


@pytest.mark.parametrize("rows, message", [
    (changed_rows(min=34.85), "min is 34.85"),
    (changed_rows(min=34.96), "min is 34.96"),
    (changed_rows(max=71.57), "max is 71.57"),
    (changed_rows(max=71.68), "max is 71.68"),
    (changed_rows(min=71.6, max=34.9), "min is 71.6"),
    (changed_rows(cell="splitter_core"), "not a stretch row"),
    ({name: row for name, row in GOOD_ROWS.items() if name != "termination_rin_8g"}, "no row termination_rin_8g"),
    (changed_rows(max=None), "max is None"),
    (changed_rows(min="34.9"), "min is 34.9,"),
    (changed_rows(figure="term.rin_low_ohm"), "judges term.rin_low_ohm"),
], ids=["min_low", "min_high", "max_low", "max_high", "swapped", "cell", "missing", "no_max", "text", "figure"])
def test_wrong_rows_fail(rows, message):
    for row in rows.values():
        for key in [key for key, value in row.items() if value is None]:
            del row[key]
    problems = row_range_problems(rows, 34.902, 71.629)
    assert any(message in problem for problem in problems), problems


# THE MEASUREMENT ON A STAND-IN
# An R parallel C in place of gate_term, with the inner nets that the bench probes tied down.
STAND_IN = """.subckt gate_term in gl en vdd vss
Rstand in vss {resistance}
Cstand in vss {capacitance}
Rti ti vss 1k
Rfoot foot vss 1k
.ends
"""


def stand_in_deck(resistance, capacitance, body=STAND_IN):
    title, rest = built("build/bench/term.sp").read_text().split("\n", 1)
    stand_in = body.format(resistance=resistance, capacitance=capacitance)
    return f"{title}\n.param vdd=1.2\n{stand_in}{without_subcircuit(rest, 'gate_term', 'term')}"


def closed_form(resistance, capacitance, frequency):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


@pytest.mark.parametrize("resistance, capacitance", [(80.0, 0.5e-12), (30.0, 2e-12)])
def test_stand_in_reads_its_closed_form(tmp_path, resistance, capacitance):
    printed = run_ngspice(tmp_path, stand_in_deck(resistance, capacitance), FIGURES)
    for label, frequency in FREQUENCIES.items():
        impedance = closed_form(resistance, capacitance, frequency)
        assert printed[f"rin_{label}_ohm"] == pytest.approx(impedance.real, rel=1e-5), label
        assert printed[f"xin_{label}_ohm"] == pytest.approx(impedance.imag, rel=1e-5), label


def test_stand_in_values_separate_the_points():
    # the stand-in must tell the three frequencies apart, or a swapped index would pass
    for resistance, capacitance in ((80.0, 0.5e-12), (30.0, 2e-12)):
        parts = sorted(closed_form(resistance, capacitance, frequency).real for frequency in FREQUENCIES.values())
        assert all(upper > 1.2 * lower for lower, upper in zip(parts, parts[1:]))


def test_stand_in_without_its_probed_nets_fails(tmp_path):
    body = STAND_IN.replace("Rti ti vss 1k\n", "")
    with pytest.raises(DeckError, match="(?i)error|no such vector"):
        run_ngspice(tmp_path, stand_in_deck(80.0, 0.5e-12, body), FIGURES)


@pytest.mark.parametrize("text, count", [
    ("* bench\n.end\n", 0),
    ("* bench\n" + STAND_IN + STAND_IN + ".end\n", 2),
], ids=["none", "twice"])
def test_bench_without_one_termination_fails(text, count):
    with pytest.raises(DeckError, match=f"{count} times"):
        without_subcircuit(text, "gate_term", "term")
