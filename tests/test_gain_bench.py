import re

import pytest

from kunline import corners, sizing, views

from conftest import built
from ngspice_runs import run_deck
from printed import read_printed

CORNERS = [corner.name for corner in corners.corners()]


class BenchError(RuntimeError):
    pass


# RUNS
def with_header(text, corner):
    """The deck with signoff's corner header under its title line."""
    title, _, body = text.partition("\n")
    if not title.startswith("*") or not body:
        raise BenchError("the deck has no title line")
    return f"{title}\n{corners.header(corner)}{body}"


def with_control(text, lines):
    """The deck with its one control block replaced by the given lines."""
    blocks = re.findall(r"^\.control[ \t]*\n.*?^\.endc[ \t]*$", text, re.M | re.S | re.I)
    if len(blocks) != 1:
        raise BenchError(f"the deck has {len(blocks)} control blocks, not one")
    return text.replace(blocks[0], "\n".join([".control"] + lines + [".endc"]))


def run(folder, deck):
    """The log of an ngspice run of the deck with the kit's models; a failed run raises."""
    return run_deck(folder, deck, BenchError)


# BIAS AGAINST THE CORE
# Each quantity as the gain bench names it and as the sp bench names it in the core's cell on the tested tap.
TAP = views.tested_tap(views.section_count(sizing.load()))
PROBES = {
    "i_m1": ("@n.xdut.xm1.nsg13_lv_nmos[ids]", f"@n.xdut.xcore.xcell{TAP}.xm1.nsg13_lv_nmos[ids]"),
    "i_m3a": ("@n.xdut.xm3a.nsg13_lv_nmos[ids]", f"@n.xdut.xcore.xcell{TAP}.xm3a.nsg13_lv_nmos[ids]"),
    "i_m3b": ("@n.xdut.xm3b.nsg13_lv_nmos[ids]", f"@n.xdut.xcore.xcell{TAP}.xm3b.nsg13_lv_nmos[ids]"),
    "v_tap_a": ("v(da)", f"v(xdut.a{TAP})"),
    "v_tap_b": ("v(db)", f"v(xdut.b{TAP})"),
    "v_vdd1": ("v(vdd1)", "v(xdut.xcore.vdd1)"),
    "v_vc1": ("v(vc1)", "v(xdut.xcore.vc1)"),
    "v_vc2": ("v(vc2)", "v(xdut.vc2)"),
    "v_vb3": ("v(vb3)", "v(xdut.xcore.vb3)"),
    "v_gate": ("v(g)", f"v(xdut.g{TAP})"),
}
CURRENT_TOLERANCE = 0.01
VOLTAGE_TOLERANCE = 5e-3


def operating_point(folder, name, side, corner):
    """The probed quantities at the operating point of a built bench at one corner."""
    lines = ["set num_threads=1", "op"]
    for quantity, vectors in PROBES.items():
        lines += [f"let {quantity} = {vectors[side]}", f"print {quantity}"]
    deck = with_control(with_header(built(f"build/bench/{name}.sp").read_text(), corner), lines)
    return read_printed(run(folder, deck), list(PROBES), BenchError)


def agrees(quantity, bench, core):
    if quantity.startswith("i_"):
        return abs(bench / core - 1) <= CURRENT_TOLERANCE
    return abs(bench - core) <= VOLTAGE_TOLERANCE


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_bias")
    return {corner: {"bench": operating_point(folder / corner / "gain", "gain", 0, corner),
                     "core": operating_point(folder / corner / "sp", "sp", 1, corner)} for corner in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("quantity", PROBES)
def test_bench_biases_the_cell_as_the_core(points, corner, quantity):
    bench, core = points[corner]["bench"][quantity], points[corner]["core"][quantity]
    assert agrees(quantity, bench, core), f"{quantity} at {corner}: gain bench {bench:.6g}, core's cell {TAP} {core:.6g}"


@pytest.mark.parametrize("core", [2e-3, 0.5e-3])
@pytest.mark.parametrize("sign", [1, -1])
def test_current_tolerance_edges(core, sign):
    assert agrees("i_m1", core * (1 + sign * 0.99 * CURRENT_TOLERANCE), core)
    assert not agrees("i_m1", core * (1 + sign * 1.01 * CURRENT_TOLERANCE), core)


@pytest.mark.parametrize("core", [0.9, 0.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_voltage_tolerance_edges(core, sign):
    assert agrees("v_tap_a", core + sign * 0.99 * VOLTAGE_TOLERANCE, core)
    assert not agrees("v_tap_a", core + sign * 1.01 * VOLTAGE_TOLERANCE, core)


# RPPD VMAX WARNING
# The kit's rppd model warns when a terminal lies more than 9.9e9 V from its body, which only a
# runaway Newton step reaches.
WARNING = re.compile(r"greater than specified by vmax", re.I)
FIGURES = {
    "gain": ["idd_ma", "gm_a_low_ms", "gm_b_low_ms", "gm_a_high_ms", "gm_b_high_ms", "ratio_db", "ratio_deg",
             "rout_min_ohm"],
    "kick": ["ring_ratio"],
    "noise": ["nf_db"],
    "p1db": ["p1db_dbm"],
    "ramp": ["power_on_fast_ratio", "power_on_slow_ratio"],
}


def rppd_warnings(log, figures):
    """The vmax warnings of a run's log; a log without every figure of its bench is no run and raises."""
    read_printed(log, figures, BenchError)
    return [line.strip() for line in log.splitlines() if WARNING.search(line)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", FIGURES)
def test_bench_runs_without_rppd_warning(tmp_path, name, corner):
    log = run(tmp_path, with_header(built(f"build/bench/{name}.sp").read_text(), corner))
    assert rppd_warnings(log, FIGURES[name]) == []


KICK_LOG = "Using SPARSE 1.3 as Direct Linear Solver\nNote: Dynamic gmin stepping completed\nring_ratio = 7.4e-04\n"
WARNED = "OSDI(debug) n.xdut.x44.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax\n"


@pytest.mark.parametrize("line", [WARNED, WARNED.replace("i2", "i1"), WARNED.replace("n.xdut.x44", "n.xdut.xcell1.xrba")])
def test_warning_is_found(line):
    assert rppd_warnings(KICK_LOG.replace("Note:", line + "Note:"), ["ring_ratio"]) == [line.strip()]


def test_clean_log_has_no_warning():
    assert rppd_warnings(KICK_LOG, ["ring_ratio"]) == []


@pytest.mark.parametrize("log", ["", WARNED, KICK_LOG.replace("7.4e-04", "garbled")], ids=["empty", "no_figure", "garbled"])
def test_log_without_its_figures_fails(log):
    with pytest.raises(BenchError):
        rppd_warnings(log, ["ring_ratio"])


def test_deck_without_title_fails():
    with pytest.raises(BenchError, match="title"):
        with_header("R1 a 0 1\n", "tt")


@pytest.mark.parametrize("text", ["* t\nR1 a 0 1\n", "* t\n.control\nop\n.endc\n.control\nop\n.endc\n"], ids=["none", "two"])
def test_deck_without_one_control_block_fails(text):
    with pytest.raises(BenchError, match="control"):
        with_control(text, ["op"])
