import math
import re

import numpy as np
import pytest

from conftest import built
from kunline import corners, p1db_sweep, sizing
from test_splitter_netlist import (DeckError, check_dc_block, check_supply, instances, pin_nets,
                                   read_deck, run_ngspice, with_dump, wrapper)

SOURCE_RESISTANCE = 50.0
BAND = sizing.load()["band"]
CARRIER = BAND["p1db"]
FIGURES = ("ss_gain_a_db", "ss_gain_b_db")
DROP_1DB = 1 - 10 ** (-1 / 20)              # fractional loss of the fundamental at 1 dB of compression
TIGHT = 0.02                                # dB, printed against the bench's own interpolation
CLOSED_FORM = 0.5                           # dB, against the exact 1 dB point; a factor of 2 in power is 3 dB


# STAND-IN
def stand_in(a, b):
    """Input matched in 50 ohm, each output a1 x - a3 x^3 of the input voltage behind 50 ohm."""
    lines = [".subckt splitter in out_a out_b VDD VSS PD", f"Rin in VSS {SOURCE_RESISTANCE:g}"]
    # ngspice's B-source takes x^3 as |x|^3, which is even, so the cube is written as a product.
    for side, (a1, a3) in (("a", a), ("b", b)):
        lines += [f"B{side} drive_{side} VSS v = {a1:g}*v(in,VSS) - ({a3:g})*v(in,VSS)*v(in,VSS)*v(in,VSS)",
                  f"R{side} drive_{side} out_{side} {SOURCE_RESISTANCE:g}"]
    lines += ["Rsupply VDD VSS 1k", ".ends"]
    return "\n".join(lines) + "\n"


def bench_with(subcircuit):
    """The built deck with the splitter replaced and vdd given, so no kit is needed."""
    text = built("build/bench/p1db.sp").read_text()
    replaced, count = re.subn(r"(?ms)^\.subckt splitter .*?^\.ends\n", lambda match: subcircuit, text)
    if count != 1:
        raise DeckError(f"the p1db bench defines the splitter {count} times")
    title, body = replaced.split("\n", 1)
    return f"{title}\n.param vdd=1.2\n{body}"


def bench_powers():
    line = re.search(r"^compose pin_dbm values (.*)$", built("build/bench/p1db.sp").read_text(), re.M)
    return np.array([float(value.strip("()")) for value in line[1].split()])


# CLOSED FORM
def amplitude(power_dbm):
    """EMF amplitude of the 50 ohm source for an available power."""
    return np.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def gain_db(a1, a3, power_dbm):
    """Transducer gain of one output; the fundamental of a1 x - a3 x^3 is (a1 - 3 a3 x^2 / 4) x."""
    x = amplitude(power_dbm) / 2
    return 20 * np.log10(np.abs(a1 - 0.75 * a3 * x ** 2) / 2)


def exact_p1db(a1, a3):
    x = math.sqrt(4 * a1 / (3 * a3) * DROP_1DB)
    return 10 * math.log10((2 * x) ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def cubic_for(a1, p1db_dbm):
    """a3 that puts the 1 dB point at p1db_dbm."""
    x = amplitude(p1db_dbm) / 2
    return 4 * a1 * DROP_1DB / (3 * x ** 2)


def interpolated(gains, powers):
    """The bench's rule on closed-form gains: None when 1 dB is never reached."""
    drop = gains[0] - gains
    for k in range(1, len(powers)):
        if drop[k] >= 1:
            return powers[k - 1] + (powers[k] - powers[k - 1]) * (1 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return None


def gain_table(log):
    """The bench's printed table of pin_dbm, gain_a_db and gain_b_db."""
    header = re.search(r"^Index\s+pin_dbm\s+gain_a_db\s+gain_b_db\s*$", log, re.M)
    if not header:
        raise DeckError("the bench prints no gain table")
    rows = re.findall(r"^\d+\t(\S+)\t(\S+)\t(\S+)\t?$", log[header.end():], re.M)
    return np.array(rows, dtype=float).T


def run_stand_in(folder, a, b, wanted=FIGURES):
    printed = run_ngspice(folder, bench_with(stand_in(a, b)), wanted)
    powers, gains_a, gains_b = gain_table((folder / "run.log").read_text())
    if len(powers) != len(bench_powers()):
        raise DeckError(f"the gain table holds {len(powers)} rows")
    return printed, powers, gains_a, gains_b


# CASES
# The output with more gain compresses first, so picking by small-signal gain gives the wrong output.
A1_HIGH, A1_LOW = 6.0, 4.0
ORDERS = {
    "a_first": ((A1_HIGH, cubic_for(A1_HIGH, -13.4)), (A1_LOW, cubic_for(A1_LOW, -10.2))),
    "b_first": ((A1_LOW, cubic_for(A1_LOW, -10.2)), (A1_HIGH, cubic_for(A1_HIGH, -13.4))),
    "b_linear": ((A1_HIGH, cubic_for(A1_HIGH, -13.4)), (A1_LOW, 0.0)),
}


@pytest.mark.parametrize("case", sorted(ORDERS))
def test_p1db_of_the_lower_output(tmp_path, case):
    a, b = ORDERS[case]
    printed, powers, gains_a, gains_b = run_stand_in(tmp_path, a, b, FIGURES + ("p1db_dbm",))
    assert np.allclose(powers, bench_powers())
    assert np.allclose(gains_a, gain_db(*a, powers), atol=0.01)
    assert np.allclose(gains_b, gain_db(*b, powers), atol=0.01)
    assert printed["ss_gain_a_db"] == pytest.approx(gain_db(*a, powers[0]), abs=0.01)
    assert printed["ss_gain_b_db"] == pytest.approx(gain_db(*b, powers[0]), abs=0.01)

    points = {side: interpolated(gain_db(*values, powers), powers) for side, values in (("a", a), ("b", b))}
    decided = {side: point for side, point in points.items() if point is not None}
    lower = min(decided, key=decided.get)
    assert lower == ("b" if case == "b_first" else "a")
    for side, point in points.items():
        if point is None:
            assert f"p1db_{side}_dbm" not in printed
        else:
            assert printed[f"p1db_{side}_dbm"] == pytest.approx(point, abs=TIGHT)
    assert printed["p1db_dbm"] == pytest.approx(points[lower], abs=TIGHT)
    assert printed["p1db_dbm"] == pytest.approx(exact_p1db(*(a if lower == "a" else b)), abs=CLOSED_FORM)


# UNDECIDED
def top_edge(offset):
    """Both outputs with their 1 dB point offset from the top power."""
    a1 = A1_HIGH
    values = (a1, cubic_for(a1, bench_powers()[-1] + offset))
    return values, values


UNDECIDED = {
    "linear": ((A1_HIGH, 0.0), (A1_LOW, 0.0)),
    "expanding": ((A1_HIGH, -cubic_for(A1_HIGH, -13.4)), (A1_LOW, -cubic_for(A1_LOW, -13.4))),
    "just_above_the_top": top_edge(+0.2),
    "dead_output_b": ((A1_HIGH, cubic_for(A1_HIGH, -13.4)), (0.0, 0.0)),
}


@pytest.mark.parametrize("case", sorted(UNDECIDED))
def test_no_figure_when_undecided(tmp_path, case):
    a, b = UNDECIDED[case]
    wanted = ("ss_gain_a_db",) if case.startswith("dead") else FIGURES
    printed, powers, gains_a, gains_b = run_stand_in(tmp_path, a, b, wanted)
    assert "p1db_dbm" not in printed
    if case == "expanding":
        assert gains_a[-1] - gains_a[0] > 1 and gains_b[-1] - gains_b[0] > 1
    if case.startswith("dead"):
        assert "ss_gain_b_db" not in printed and "p1db_a_dbm" not in printed
    else:
        assert "p1db_a_dbm" not in printed and "p1db_b_dbm" not in printed


def test_figure_just_below_the_top(tmp_path):
    a, b = top_edge(-0.2)
    printed, powers, gains_a, gains_b = run_stand_in(tmp_path, a, b, FIGURES + ("p1db_dbm",))
    assert 1 < gains_a[0] - gains_a[-1] < 1.1
    assert printed["p1db_dbm"] == pytest.approx(interpolated(gain_db(*a, powers), powers), abs=TIGHT)
    assert printed["p1db_dbm"] > powers[-2]


# GARBLED
def test_missing_splitter_fails(tmp_path):
    with pytest.raises(DeckError, match="(?i)error|exited"):
        run_ngspice(tmp_path, bench_with(""), FIGURES)


def test_stand_in_without_out_b_fails(tmp_path):
    subcircuit = stand_in((A1_HIGH, 0.0), (A1_LOW, 0.0)).replace("Rb drive_b out_b", "Rb drive_b nowhere")
    with pytest.raises(DeckError, match="does not print ss_gain_b_db, p1db_dbm"):
        run_ngspice(tmp_path, bench_with(subcircuit), FIGURES + ("p1db_dbm",))


# THE BENCH AS BUILT
def test_fixture_follows_the_sp_bench():
    deck = read_deck(built("build/bench/p1db.sp").read_text())
    nets = pin_nets(instances(deck.top, "splitter")[0], wrapper(deck)[0])
    check_supply(deck.top, nets)
    sources = {element.name.lower(): element for element in deck.top if element.kind == "V"}
    drive = " ".join(sources["v1"].words[1:]).lower()
    assert drive == f"gnd dc 0 sin(0 0 {sizing.engineering(CARRIER)}) portnum 1 z0 50".lower()
    for number, pin in enumerate(("in", "out_a", "out_b"), start=1):
        check_dc_block(deck.top, sources[f"v{number}"].words[0], nets[pin], f"port {number}")
    for number in (2, 3):
        assert " ".join(sources[f"v{number}"].words[1:]).lower() == f"gnd dc 0 ac 1 portnum {number} z0 50"


def test_small_signal_gain_matches_s21_at_tt(tmp_path):
    """The tran gain at the lowest power against |S21| and |S31| of the sp bench at the carrier."""
    def at_tt(path):
        title, body = built(path).read_text().split("\n", 1)
        return f"{title}\n{corners.header('tt')}{body}"

    sp_control = re.search(r"(?ms)^\.control$.*?^\.endc$", built("build/bench/sp.sp").read_text())[0]
    index = round((CARRIER - BAND["low"]) / (BAND["high"] - BAND["low"]) * (BAND["points"] - 1))
    dump = (f"let s21_carrier_db = db(s_2_1[{index}])\nlet s31_carrier_db = db(s_3_1[{index}])\n"
            "print s21_carrier_db\nprint s31_carrier_db")
    sp = run_ngspice(tmp_path / "sp", at_tt("build/bench/sp.sp").replace(sp_control, with_dump(sp_control, dump)),
                     ["s21_carrier_db", "s31_carrier_db"], kit=True)
    p1db = run_ngspice(tmp_path / "p1db", at_tt("build/bench/p1db.sp"), FIGURES + ("p1db_dbm",), kit=True)
    assert p1db["ss_gain_a_db"] == pytest.approx(sp["s21_carrier_db"], abs=0.1)
    assert p1db["ss_gain_b_db"] == pytest.approx(sp["s31_carrier_db"], abs=0.1)
    powers = bench_powers()
    assert powers[1] + 1 < p1db["p1db_dbm"] < powers[-1] - 1


# LONG SWEEP SCRIPT
def test_long_form_changes_only_powers_and_periods():
    text = built("build/bench/p1db.sp").read_text()
    long = p1db_sweep.long_form(text, (-30, -20, -10), 40, 10)
    assert p1db_sweep.settings(long) == (3, 40, 10)
    assert p1db_sweep.settings(text) == (len(bench_powers()), 5, 5)
    changed = [line for line in long.splitlines() if line not in text.splitlines()]
    assert changed == ["compose pin_dbm values (-30) (-20) (-10)", "let settle_periods = 40", "let window_periods = 10"]
    assert len(p1db_sweep.POWERS) >= 20 and p1db_sweep.SETTLE_PERIODS >= 4 * 5 and p1db_sweep.WINDOW_PERIODS >= 4 * 5


@pytest.mark.parametrize("change, message", [
    (("let settle_periods = 5\n", ""), "0 lines"),
    (("let window_periods = 5\n", "let window_periods = 5\nlet window_periods = 5\n"), "2 lines"),
    (("compose pin_dbm values", "compose pin_dbm vals"), "0 lines"),
])
def test_long_form_of_a_garbled_bench_fails(change, message):
    text = built("build/bench/p1db.sp").read_text()
    assert change[0] in text
    with pytest.raises(p1db_sweep.SweepError, match=message):
        p1db_sweep.long_form(text.replace(*change))


@pytest.mark.parametrize("powers", [(-10, -20), (-10,), (-20, -10, -15)])
def test_long_form_wants_rising_powers(powers):
    with pytest.raises(p1db_sweep.SweepError, match="rise"):
        p1db_sweep.long_form(built("build/bench/p1db.sp").read_text(), powers)


GOOD_OUTPUT = "ss_gain_a_db = 9.0\nss_gain_b_db = 8.9\np1db_a_dbm = -13.0\np1db_dbm = -13.0\n"


def test_sweep_figures_read():
    found = p1db_sweep.figures(GOOD_OUTPUT, "", "run")
    assert found["p1db_dbm"] == -13.0 and found["ss_gain_b_db"] == 8.9


@pytest.mark.parametrize("output, messages, message", [
    (GOOD_OUTPUT.replace("p1db_dbm = -13.0\n", ""), "", "undecided"),
    (GOOD_OUTPUT.replace("ss_gain_b_db = 8.9", "ss_gain_b_db = -inf"), "", "print ss_gain_b_db in run, so"),
    (GOOD_OUTPUT + "p1db_dbm = -12.0\n", "", "twice"),
    (GOOD_OUTPUT, "Error: no such vector p2", "reported"),
    (GOOD_OUTPUT, "Warning from checkvalid: vector found_a is not available", "reported"),
])
def test_sweep_figures_fail(output, messages, message):
    with pytest.raises(p1db_sweep.SweepError, match=message):
        p1db_sweep.figures(output, messages, "run")


def test_sweep_deck_carries_the_tt_header():
    lines = p1db_sweep.deck("* p1db bench\nR1 a 0 1\n.end\n", "long").splitlines()
    assert lines[0].startswith("* p1db bench at tt, long form, written by")
    assert lines[1:-2] == corners.header("tt").splitlines()
    assert lines[-2:] == ["R1 a 0 1", ".end"]
