import math
import re

import numpy as np
import pytest

from builds import OTHER_BAND, fill, sized, write_sizing, xschem_netlist
from conftest import ROOT, built
from kunline import corners, sizing
from test_splitter_netlist import (BAND, DeckError, check_grid, check_ports, check_supply, instances,
                                   pin_nets, read_deck, run_ngspice, sp_deck, sweep, wrapper)

T0 = 290.0
PORT_RESISTANCE = 50.0
DC_BLOCK = 100e-12
GRID_POINTS = 141
SIGNAL_FLOOR_DB = -60.0
TOLERANCE_DB = 1e-3
FIGURES = ["nf_db", "nf_low_db", "nf_high_db"]


def spots(band):
    """Figure -> the frequency it is read at: the band edges and the grid point of the noise frequency."""
    step = (band["high"] - band["low"]) / (band["points"] - 1)
    return {"nf_low_db": band["low"], "nf_db": band["low"] + band["noise_index"] * step, "nf_high_db": band["high"]}


SPOTS = spots(sizing.load()["band"])


def noise_text():
    return built("build/bench/noise.sp").read_text()


# EXPECTED NOISE FIGURE
def pad_resistors(loss_db):
    """Shunt and series resistors of a matched 50 ohm pi pad."""
    k = 10 ** (loss_db / 20)
    return PORT_RESISTANCE * (k + 1) / (k - 1), PORT_RESISTANCE * (k * k - 1) / (2 * k)


def tail_impedance(tail, frequency):
    kind, resistance, value = tail
    omega = 2 * math.pi * frequency
    return resistance + (1j * omega * value if kind == "L" else 1 / (1j * omega * value))


def chain(path, frequency):
    """ABCD matrix of a path: the pad, then the shunt tail across its output."""
    matrix = np.eye(2, dtype=complex)
    if path["loss_db"]:
        shunt, series = pad_resistors(path["loss_db"])
        across = np.array([[1, 0], [1 / shunt, 1]])
        matrix = across @ np.array([[1, series], [0, 1]]) @ across
    if path.get("tail"):
        matrix = matrix @ np.array([[1, 0], [1 / tail_impedance(path["tail"], frequency), 1]])
    return matrix


def passive_factor(path, frequency, kelvin):
    """F of a passive two-port at a uniform temperature, fed from 50 ohm: 1 + (T/T0)(1/Ga - 1)."""
    (a, b), (c, d) = chain(path, frequency)
    output = (d * PORT_RESISTANCE + b) / (c * PORT_RESISTANCE + a)
    available_gain = PORT_RESISTANCE / (abs(a + c * PORT_RESISTANCE) ** 2 * output.real)
    return 1 + kelvin / T0 * (1 / available_gain - 1)


def expected_db(path, frequency, celsius):
    """NF from port 1 through the stand-in; its input buffer senses v(in) behind the 100 pF block."""
    block = 1 / (2j * math.pi * frequency * DC_BLOCK)
    excess = passive_factor(path, frequency, celsius + 273.15) - 1
    return 10 * math.log10(1 + excess * abs(1 + block / (2 * PORT_RESISTANCE)) ** 2)


# STAND-IN FOR THE SPLITTER
def path_lines(side, path):
    """One output: a noiseless 50 ohm Thevenin copy of the input, then a pad and tail of noisy parts."""
    out = f"out_{side}"
    if path == "dead_noisy":
        return [f"Rdead_{side} {out} VSS 50"]
    if path == "dead_quiet":
        return [f"Gdead_{side} {out} VSS {out} VSS 20m"]
    lines = [f"E{side} drive_{side} VSS in VSS 2"]
    if path["loss_db"]:
        shunt, series = pad_resistors(path["loss_db"])
        lines += [f"Gsource_{side} drive_{side} pad_{side} drive_{side} pad_{side} 20m",
                  f"Rshunt1_{side} pad_{side} VSS {shunt:.12g}",
                  f"Rseries_{side} pad_{side} {out} {series:.12g}",
                  f"Rshunt2_{side} {out} VSS {shunt:.12g}"]
    else:
        lines.append(f"Gsource_{side} drive_{side} {out} drive_{side} {out} 20m")
    if path.get("tail"):
        kind, resistance, value = path["tail"]
        lines += [f"Rtail_{side} {out} tail_{side} {resistance:g}",
                  f"{kind}tail_{side} tail_{side} VSS {value:g}"]
    return lines


def stand_in(path_a, path_b):
    # G elements with their own nodes as control are noiseless resistors
    lines = [".subckt splitter in out_a out_b VDD VSS PD", "Gin in VSS in VSS 20m", "Rsupply VDD VSS 120"]
    lines += path_lines("a", path_a) + path_lines("b", path_b)
    return "\n".join(lines + [".ends"]) + "\n"


def with_stand_in(text, path_a, path_b, celsius):
    """The built deck at a temperature, its subcircuits swapped for the stand-in."""
    title, body = text.split("\n", 1)
    names = re.findall(r"^\.subckt\s+(\S+)", body, re.M | re.I)
    if "splitter" not in names:
        raise DeckError("the bench does not define the splitter")
    body = re.sub(r"^\.subckt\b.*?^\.ends\b[^\n]*\n", "", body, flags=re.M | re.S | re.I).rstrip()
    if not body.lower().endswith("\n.end"):
        raise DeckError("the bench does not end with .end")
    return f"{title}\n.temp {celsius:g}\n.param vdd=1.2\n{body[:-4]}{stand_in(path_a, path_b)}.end\n"


def run_stand_in(folder, path_a, path_b, celsius, wanted=FIGURES, text=None):
    return run_ngspice(folder, with_stand_in(text or noise_text(), path_a, path_b, celsius), wanted)


def pad(loss_db, tail=None):
    return {"loss_db": loss_db, "tail": tail}


# THE DECK
def test_noise_bench_fixture_equals_the_sp_bench():
    deck = read_deck(noise_text())
    nets = pin_nets(instances(deck.top, "splitter")[0], wrapper(deck)[0])
    check_ports(deck.top, nets)
    check_supply(deck.top, nets)
    assert wrapper(deck) == wrapper(sp_deck())


def test_noise_bench_grid():
    control = read_deck(noise_text()).control
    assert sweep(control) == (GRID_POINTS, *BAND)
    check_grid(*sweep(control))
    analyses = [line.split() for line in control if line.split()[0].lower() == "noise"]
    assert sorted(words[1].lower() for words in analyses) == ["v(out_a)", "v(out_b)"]
    for words in analyses:
        assert words[2:] == ["v1", "lin", str(GRID_POINTS), "1G", "8G"]


def test_two_port_formula_gives_the_attenuator():
    for loss_db, kelvin in ((3, 233.15), (6, 398.15), (10, 300.15)):
        loss = 10 ** (loss_db / 10)
        assert passive_factor(pad(loss_db), 5e9, kelvin) == pytest.approx(1 + (loss - 1) * kelvin / T0, rel=1e-12)


def test_garbled_bench_fails():
    with pytest.raises(DeckError, match="does not define the splitter"):
        with_stand_in("* t\nR1 a 0 1\n.end\n", pad(3), pad(3), 27)
    with pytest.raises(DeckError, match="does not end"):
        with_stand_in("* t\n.subckt splitter a\n.ends\nR1 a 0 1\n", pad(3), pad(3), 27)


# MEASUREMENT ON STAND-INS
@pytest.mark.parametrize("loss_a, loss_b", [(6, 3), (3, 6)])
def test_nf_follows_the_worse_output(tmp_path, loss_a, loss_b):
    celsius = 125
    printed = run_stand_in(tmp_path, pad(loss_a), pad(loss_b), celsius)
    worse = pad(max(loss_a, loss_b))
    assert printed["nf_db"] == pytest.approx(expected_db(worse, SPOTS["nf_db"], celsius), abs=TOLERANCE_DB)
    assert printed["nf_db"] > expected_db(pad(min(loss_a, loss_b)), SPOTS["nf_db"], celsius) + 2
    for name, frequency in SPOTS.items():
        assert printed[name] == pytest.approx(expected_db(worse, frequency, celsius), abs=TOLERANCE_DB), name


def test_lossless_paths_read_zero(tmp_path):
    printed = run_stand_in(tmp_path, pad(0), pad(0), 27)
    for name in FIGURES:
        assert abs(printed[name]) < TOLERANCE_DB, name


def test_spots_follow_the_worse_output(tmp_path):
    # A loses most at low frequency and B at high frequency, so the worse output changes near 3.5 GHz
    celsius = -40
    path_a, path_b = pad(2, ("L", 30, 3e-9)), pad(2, ("C", 50, 0.5e-12))
    printed = run_stand_in(tmp_path, path_a, path_b, celsius)
    for name, frequency in SPOTS.items():
        a, b = expected_db(path_a, frequency, celsius), expected_db(path_b, frequency, celsius)
        assert abs(a - b) > 0.1
        assert (a > b) == (frequency < 3.5e9)
        assert printed[name] == pytest.approx(max(a, b), abs=TOLERANCE_DB), name
    steps = np.diff([printed[name] for name in SPOTS])
    assert np.all(np.abs(steps) > 0.1)


def test_another_band_reads_its_own_spots(tmp_path):
    # Near the noise frequency the stand-in's figure moves by over 0.02 dB a grid step, twenty times
    # the tolerance, so a wrong index would show.
    data = sized(sizing.load(), band=OTHER_BAND)
    path = write_sizing(tmp_path, data)
    source = xschem_netlist(ROOT / "xschem" / "tb_noise.sch", tmp_path / "xschem", top=True)
    status, message = fill(source, tmp_path / "noise.sp", path)
    assert status == 0, message
    text = (tmp_path / "noise.sp").read_text()
    assert sweep(read_deck(text).control) == (OTHER_BAND["points"], OTHER_BAND["low"], OTHER_BAND["high"])
    celsius = 27
    path_a, path_b = pad(3, ("L", 30, 3e-9)), pad(3)
    printed = run_stand_in(tmp_path / "run", path_a, path_b, celsius, text=text)
    step = (OTHER_BAND["high"] - OTHER_BAND["low"]) / (OTHER_BAND["points"] - 1)
    for name, frequency in spots(OTHER_BAND).items():
        wanted = max(expected_db(path, frequency, celsius) for path in (path_a, path_b))
        assert printed[name] == pytest.approx(wanted, abs=TOLERANCE_DB), name
    beside = [expected_db(path_a, spots(OTHER_BAND)["nf_db"] + side * step, celsius) for side in (-1, 1)]
    assert all(abs(value - printed["nf_db"]) > 20 * TOLERANCE_DB for value in beside)


def test_weak_signal_just_above_the_floor_is_measured(tmp_path):
    loss_db = -SIGNAL_FLOOR_DB - 0.2
    printed = run_stand_in(tmp_path, pad(3), pad(loss_db), 27)
    assert printed["nf_db"] == pytest.approx(expected_db(pad(loss_db), SPOTS["nf_db"], 27), abs=TOLERANCE_DB)


@pytest.mark.parametrize("path_a, path_b", [
    (pad(3), pad(-SIGNAL_FLOOR_DB + 0.2)),
    ("dead_noisy", pad(3)),
    (pad(3), "dead_quiet"),
    ("dead_quiet", "dead_quiet"),
], ids=["b_under_the_floor", "a_dead_noisy", "b_dead_quiet", "both_dead_quiet"])
def test_output_without_signal_prints_no_figure(tmp_path, path_a, path_b):
    with pytest.raises(DeckError, match="(?i)error|does not print nf_db"):
        run_stand_in(tmp_path, path_a, path_b, 27)
    assert not re.search(r"^nf_\w+ = ", (tmp_path / "run.log").read_text(), re.M)


# THE BENCH ON THE SCHEMATIC
def test_noise_bench_prints_every_figure_at_tt(tmp_path):
    title, body = noise_text().split("\n", 1)
    printed = run_ngspice(tmp_path, f"{title}\n{corners.header('tt')}{body}", FIGURES, kit=True)
    assert 0 < printed["nf_db"] < 20
    assert SPOTS["nf_db"] == pytest.approx(5e9, rel=1e-12)
