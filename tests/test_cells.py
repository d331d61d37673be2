import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kunline import corners, model, netlist, sizer, sizing, target

from builds import fill
from printed import read_printed
from conftest import ROOT

KIT = corners.kit()
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SCHEMATICS = ROOT / "xschem"
CASES = ROOT / "tests" / "cases" / "cells"

# CELLS AROUND THE GAIN CELLS
# Each device: nodes, kit model, and every parameter as a sizing key of the cell's own section or a fixed number.
CELLS = {
    "gate_term": {
        "ports": ["in", "gl", "en", "vdd", "vss"],
        "devices": {
            "XCC": (["in", "ti"], "cap_cmim", {"w": "cc_w", "l": "cc_l", "m": "cc_m"}),
            "XRSH": (["in", "gl", "vss"], "rppd", {"w": "rsh_w", "l": "rsh_l", "m": 1, "b": 0}),
            "XMP": (["to", "ti", "vdd", "vdd"], "sg13_lv_pmos", {"w": "mp_w", "l": "m_l", "ng": "mp_ng", "m": 1}),
            "XMN": (["to", "ti", "foot", "vss"], "sg13_lv_nmos", {"w": "mn_w", "l": "m_l", "ng": "mn_ng", "m": 1}),
            "XMF": (["foot", "en", "vss", "vss"], "sg13_lv_nmos", {"w": "mf_w", "l": "mf_l", "ng": "mf_ng", "m": 1}),
            "XRF": (["to", "ti", "vss"], "rppd", {"w": "rf_w", "l": "rf_l", "m": 1, "b": 0}),
        },
    },
    "drain_term": {
        "ports": ["at", "bt", "vdd", "vss"],
        "devices": {
            "XRDA": (["at", "vdd", "vss"], "rppd", {"w": "rd_w", "l": "rd_l", "m": 1, "b": 0}),
            "XRDB": (["bt", "vdd", "vss"], "rppd", {"w": "rd_w", "l": "rd_l", "m": 1, "b": 0}),
        },
    },
    "supply": {
        "ports": ["vdd", "vdd1", "vss"],
        "devices": {
            "XCDEC": (["vdd", "vss"], "cap_cmim", {"w": "cdec_w", "l": "cdec_l", "m": "cdec_m"}),
            "XRDAMP": (["vdd", "damp", "vss"], "rppd", {"w": "rdamp_w", "l": "rdamp_l", "m": 1, "b": 0}),
            "XCDAMP": (["damp", "vss"], "cap_cmim", {"w": "cdamp_w", "l": "cdamp_l", "m": "cdamp_m"}),
            "XRFILT": (["vdd", "vdd1", "vss"], "rppd", {"w": "rfilt_w", "l": "rfilt_l", "m": 1, "b": 0}),
            "XCFILT": (["vdd1", "vss"], "cap_cmim", {"w": "cfilt_w", "l": "cfilt_l", "m": "cfilt_m"}),
        },
    },
}


def cell_keys(name):
    return sorted({value for _, _, parameters in CELLS[name]["devices"].values()
                   for value in parameters.values() if isinstance(value, str)})


class CellError(RuntimeError):
    pass


def xschem_netlist(schematic, folder, subcircuit):
    """The schematic as xschem writes it, before the sizing is filled in. Any non-zero exit fails,
    so 10 for a dangling wire does too."""
    schematic = Path(schematic)
    name = schematic.stem
    if shutil.which("xschem") is None:
        raise CellError("xschem is not on this machine")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["xschem", "--rcfile", "xschem/xschemrc", "--tcl",
         f"set undo_type memory; set top_is_subckt {1 if subcircuit else 0}",
         "-n", "-s", "-q", "-x", "-o", str(folder), "-N", f"{name}.spice", str(schematic)],
        cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    source = folder / f"{name}.spice"
    if result.returncode != 0 or not source.is_file() or source.stat().st_size == 0:
        raise CellError(f"xschem exited {result.returncode} on {schematic}:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    return source


def check_cell(cell, expected, values):
    """Every difference between a netlisted cell and its expected ports and devices."""
    problems = []
    if cell.ports != expected["ports"]:
        problems.append(f"ports {cell.ports}, expected {expected['ports']}")
    problems += [f"ideal element {element}" for element in netlist.ideal_elements(cell)]
    found = {instance: (nodes, kind, parameters) for instance, nodes, kind, parameters in cell.devices}
    for instance in sorted(found.keys() - expected["devices"].keys()):
        problems.append(f"unexpected device {instance}")
    for instance, (nodes, kind, parameters) in expected["devices"].items():
        if instance not in found:
            problems.append(f"missing device {instance}")
            continue
        drawn_nodes, drawn_kind, drawn = found[instance]
        if drawn_nodes != nodes:
            problems.append(f"{instance} on {drawn_nodes}, expected {nodes}")
        if drawn_kind != kind:
            problems.append(f"{instance} is {drawn_kind}, expected {kind}")
        if drawn.keys() != parameters.keys():
            problems.append(f"{instance} has parameters {sorted(drawn)}, expected {sorted(parameters)}")
            continue
        for parameter, source in parameters.items():
            goal = values[source] if isinstance(source, str) else source
            try:
                value = sizing.parse_engineering(drawn[parameter])
            except sizing.SizingError:
                problems.append(f"{instance} {parameter}={drawn[parameter]} is not a number")
                continue
            if not math.isclose(value, goal, rel_tol=1e-5, abs_tol=1e-15):
                problems.append(f"{instance} {parameter}={drawn[parameter]}, expected {goal:g}")
    return problems


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    return {name: xschem_netlist(SCHEMATICS / f"{name}.sch", folder, subcircuit=True) for name in CELLS}


@pytest.fixture(scope="module")
def filled(raw, tmp_path_factory):
    folder = tmp_path_factory.mktemp("filled")
    cells = {}
    for name, source in raw.items():
        status, message = fill(source, folder / f"{name}.spice", sizing.DEFAULT_PATH)
        if status != 0:
            pytest.fail(f"kunline netlist failed on {name}: {message[-1000:]}")
        cells[name] = netlist.read_subcircuit(folder / f"{name}.spice", name)
    return cells


# NETLISTS
@pytest.mark.parametrize("name", CELLS)
def test_cell_ports_and_devices(filled, sizing_data, name):
    assert check_cell(filled[name], CELLS[name], sizing_data[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_cell_asks_for_its_own_keys(raw, name):
    asked = sorted(set(sizing.PLACEHOLDER.findall(raw[name].read_text())))
    assert asked == [(name, key) for key in cell_keys(name)]


def missing_cases():
    for name in CELLS:
        yield pytest.param(name, None, id=f"{name}-section")
        for key in cell_keys(name):
            yield pytest.param(name, key, id=f"{name}-{key}")


@pytest.mark.parametrize("name, key", list(missing_cases()))
def test_missing_key_fails(raw, sizing_data, write_sizing, tmp_path, name, key):
    data = json.loads(json.dumps(sizing_data))
    if key is None:
        del data[name]
    else:
        del data[name][key]
    status, message = fill(raw[name], tmp_path / "out.spice", write_sizing(data))
    assert status != 0
    named = rf"\b{name}\.{key}|section '{name}', misses {key}" if key else rf"\b{name}\.[a-z]|section '{name}'"
    assert re.search(named, message), message
    assert not (tmp_path / "out.spice").exists()


GARBLED = {"text": "two", "null": None, "negative": -40e-6, "fractional": 1.5, "zero": 0, "boolean": True}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_value_fails(raw, sizing_data, write_sizing, tmp_path, case):
    data = json.loads(json.dumps(sizing_data))
    data["gate_term"]["cc_m"] = GARBLED[case]
    status, message = fill(raw["gate_term"], tmp_path / "out.spice", write_sizing(data))
    assert status != 0 and "gate_term.cc_m" in message, message


# CHECKS OF THE NETLIST COMPARISON
GOOD_GATE_TERM = """.subckt gate_term in gl en vdd vss
XCC in ti cap_cmim w=40u l=40u m=2
XRSH in gl vss rppd w=4u l=1.275u m=1 b=0
XMP to ti vdd vdd sg13_lv_pmos w=40u l=130n ng=20 m=1
XMN to ti foot vss sg13_lv_nmos w=20u l=130n ng=10 m=1
XMF foot en vss vss sg13_lv_nmos w=48u l=130n ng=12 m=1
XRF to ti vss rppd w=2u l=1.275u m=1 b=0
.ends
"""
GOOD_VALUES = {"cc_w": 40e-6, "cc_l": 40e-6, "cc_m": 2, "rsh_w": 4e-6, "rsh_l": 1.275e-6, "mp_w": 40e-6,
               "mp_ng": 20, "m_l": 0.13e-6, "mn_w": 20e-6, "mn_ng": 10, "mf_w": 48e-6, "mf_ng": 12,
               "mf_l": 0.13e-6, "rf_w": 2e-6, "rf_l": 1.275e-6}


def checked(tmp_path, text):
    path = tmp_path / "gate_term.spice"
    path.write_text(text)
    return check_cell(netlist.read_subcircuit(path, "gate_term"), CELLS["gate_term"], GOOD_VALUES)


def test_good_cell_passes(tmp_path):
    assert checked(tmp_path, GOOD_GATE_TERM) == []


@pytest.mark.parametrize("old, new, problem", [
    ("in gl en vdd vss", "gl in en vdd vss", "ports"),
    ("in gl en vdd vss", "in gl en vdd", "ports"),
    ("XMP to ti vdd vdd sg13_lv_pmos", "XMP to ti vdd vdd sg13_hv_pmos", "ideal element XMP"),
    ("XMN to ti foot vss", "XMN to ti vss vss", "XMN on"),
    ("XRSH in gl vss rppd w=4u l=1.275u m=1 b=0", "RSH in gl 100", "ideal element RSH"),
    ("XCC in ti cap_cmim w=40u l=40u m=2", "XCC in ti cap_cmim w=40u l=40u m=1", "XCC m=1"),
    ("l=40u m=2", "l=40.001u m=2", "XCC l=40.001u"),
    ("ng=10", "ng=5", "XMN ng=5"),
    ("w=48u", "w=garbled", "not a number"),
    ("XRF to ti vss rppd w=2u l=1.275u m=1 b=0\n", "", "missing device XRF"),
    (".ends", "XC9 in vss cap_cmim w=1u l=1u m=1\n.ends", "unexpected device XC9"),
    ("l=1.275u m=1 b=0\nXMP", "l=1.275u m=1\nXMP", "XRSH has parameters"),
], ids=["swapped", "short", "wrong_model", "wrong_node", "ideal", "multiplier", "just_past", "fingers",
        "garbled", "missing", "extra", "parameters"])
def test_wrong_cell_fails(tmp_path, old, new, problem):
    text = GOOD_GATE_TERM.replace(old, new, 1)
    assert text != GOOD_GATE_TERM
    problems = checked(tmp_path, text)
    assert any(problem in line for line in problems), problems


# GATE TERMINATION BENCH
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PORT_RESISTANCE = 50.0


def term_spots(band):
    """Label -> frequency of the term bench's printed impedances, and its whole grid."""
    grid = np.linspace(band["low"], band["high"], band["points"])
    return {"low": grid[0], "noise": grid[band["noise_index"]], "high": grid[-1]}, grid


FREQUENCIES, BAND = term_spots(sizing.load()["band"])
# An impedance error of 5 % of |Z| moves the reflection against 50 ohm by at most 0.025, a third of
# the 3 dB share (0.178 to 0.251) that the sizer leaves between the termination's goal and the held S11.
IMPEDANCE_TOLERANCE = 0.05
CURRENT_TOLERANCE = 0.05
# Both the model and the bench stand the NMOS on the footer's own drop, so their NMOS
# gate-source voltages differ only by the tables' interpolation.
TRIP_TOLERANCE = 0.005
FOOTER_LIMIT_MV = model.FOOTER_LIMIT * 1e3
BENCH_FIGURES = (("idd_ma", "footer_mv", "trip_v", "reflection_max")
                 + tuple(f"{part}_{label}_ohm" for part in ("rin", "xin") for label in FREQUENCIES))


def model_corner(name):
    for corner in target.load().corners:
        if corner.name == name:
            return model.Corner(corner.name, corner.process, corner.vdd, corner.temp)
    raise CellError(f"the target has no corner {name}")


def model_figures(data, name):
    """The sizer's termination at one corner: its trip point, current and input impedance."""
    corner = model_corner(name)
    try:
        design = model.Design(**data["design"])
    except (KeyError, TypeError) as error:
        raise CellError(f"the sizing holds no model design: {error}") from None
    nmos, pmos, trip, current, drop = model.termination_point(design, corner, corner.vdd)
    state = model.Bias(term_n=nmos, term_p=pmos, footer_drop=drop,
                       footer_um=model.footer_resistance_um(corner, corner.vdd) / model.FOOTER_RATIO)
    points = np.array(list(FREQUENCIES.values()))
    impedance = 1 / model.termination_admittance(design, state, points)
    band = 1 / model.termination_admittance(design, state, BAND)
    figures = {f"z_{label}": complex(value) for label, value in zip(FREQUENCIES, impedance)}
    figures.update(idd_ma=current * 1e3, trip_v=nmos.vgs, reflection_max=float(np.max(reflection(band))))
    return figures


def reflection(impedance):
    return np.abs((impedance - PORT_RESISTANCE) / (impedance + PORT_RESISTANCE))


def bench_deck(text, header):
    lines = text.splitlines()
    if len(lines) < 2 or not lines[0].startswith("*") or sum(line.strip() == ".control" for line in lines) != 1:
        raise CellError("the bench has no title line or not exactly one .control block")
    return "\n".join(lines[:1] + header + lines[1:]) + "\n"


def read_figures(output):
    return read_printed(output, BENCH_FIGURES, CellError)


def check_log(log, folder):
    for line in log.splitlines():
        if re.search(r"\berror\b|aborted|no such|failed|too small", line, re.I):
            raise CellError(f"ngspice reported '{line.strip()}' in {folder}")
    singular = len(re.findall(r"singular matrix", log, re.I))
    recovered = len(re.findall(r"gmin stepping completed", log, re.I))
    if singular > recovered:
        raise CellError(f"ngspice met {singular} singular matrices and recovered from {recovered} in {folder}")


def run_bench(folder, source, name):
    folder.mkdir(parents=True, exist_ok=True)
    status, message = fill(source, folder / "term.sp", sizing.DEFAULT_PATH)
    if status != 0:
        raise CellError(f"kunline netlist failed on the bench: {message[-1000:]}")
    (folder / "run.sp").write_text(bench_deck((folder / "term.sp").read_text(), corners.header(model_corner(name)).splitlines()))
    if shutil.which("ngspice") is None:
        raise CellError("ngspice is not on this machine")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CellError(f"ngspice failed in {folder}:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    check_log(result.stdout + result.stderr, folder)
    return read_figures(result.stdout)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("term")
    source = xschem_netlist(SCHEMATICS / "tb_term.sch", folder, subcircuit=False)
    data = sizing.load()
    return {name: {"bench": run_bench(folder / name, source, name), "model": model_figures(data, name)}
            for name in CORNERS}


def deviation(predicted, measured):
    return predicted / measured - 1


def within(predicted, measured, tolerance):
    return abs(deviation(predicted, measured)) <= tolerance


def impedance_within(predicted, measured, tolerance):
    return abs(predicted - measured) <= tolerance * abs(measured)


def bench_impedance(figures, label):
    return complex(figures[f"rin_{label}_ohm"], figures[f"xin_{label}_ohm"])


# COMPARISONS
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("label", FREQUENCIES)
def test_impedance(bench, corner, label):
    predicted, measured = bench[corner]["model"][f"z_{label}"], bench_impedance(bench[corner]["bench"], label)
    assert impedance_within(predicted, measured, IMPEDANCE_TOLERANCE), \
        f"input impedance at {label} and {corner}: model {predicted:.2f}, bench {measured:.2f} ohm"


@pytest.mark.parametrize("corner", CORNERS)
def test_current(bench, corner):
    predicted, measured = bench[corner]["model"]["idd_ma"], bench[corner]["bench"]["idd_ma"]
    assert within(predicted, measured, CURRENT_TOLERANCE), \
        f"termination current at {corner}: model {predicted:.3f} mA, bench {measured:.3f} mA"


@pytest.mark.parametrize("corner", CORNERS)
def test_trip_point(bench, corner):
    predicted, measured = bench[corner]["model"]["trip_v"], bench[corner]["bench"]["trip_v"]
    assert abs(predicted - measured) <= TRIP_TOLERANCE, \
        f"trip point (NMOS gate-source) at {corner}: model {predicted:.4f} V, bench {measured:.4f} V"


@pytest.mark.parametrize("corner", CORNERS)
def test_footer_drop(bench, corner):
    drop = bench[corner]["bench"]["footer_mv"]
    assert 0 <= drop < FOOTER_LIMIT_MV, f"footer drop at {corner}: {drop:.2f} mV"


@pytest.mark.parametrize("corner", CORNERS)
def test_reflection_meets_goal(bench, corner):
    goal = sizer._termination_goal(target.load())
    measured = bench[corner]["bench"]["reflection_max"]
    assert measured <= goal, f"termination reflection at {corner}: {measured:.4f} against the goal {goal:.4f}"


def band_maximum_holds(figures):
    """The bench's band maximum lies under none of the points that it prints.

    ngspice prints seven significant digits, so the points are recomputed to about 1e-6."""
    points = [float(reflection(bench_impedance(figures, label))) for label in FREQUENCIES]
    return figures["reflection_max"] >= max(points) * (1 - 1e-5)


@pytest.mark.parametrize("corner", CORNERS)
def test_reflection_is_band_maximum(bench, corner):
    assert band_maximum_holds(bench[corner]["bench"])


# CHECKS OF THE COMPARISON
def test_tolerance_edges():
    for tolerance in (CURRENT_TOLERANCE, IMPEDANCE_TOLERANCE):
        for measured in (0.5, 2.0):
            assert within(measured * (1 + 0.99 * tolerance), measured, tolerance)
            assert within(measured * (1 - 0.99 * tolerance), measured, tolerance)
            assert not within(measured * (1 + 1.01 * tolerance), measured, tolerance)
            assert not within(measured * (1 - 1.01 * tolerance), measured, tolerance)


@pytest.mark.parametrize("measured", [50 - 5j, 70 - 10j])
@pytest.mark.parametrize("direction", [1, -1, 1j, -1j])
def test_impedance_tolerance_edges(measured, direction):
    step = IMPEDANCE_TOLERANCE * abs(measured) * direction
    assert impedance_within(measured + 0.99 * step, measured, IMPEDANCE_TOLERANCE)
    assert not impedance_within(measured + 1.01 * step, measured, IMPEDANCE_TOLERANCE)


@pytest.mark.parametrize("first, last", [(60.0, 70.0), (70.0, 60.0)])
def test_band_maximum_check_edges(first, last):
    figures = {"rin_low_ohm": first, "xin_low_ohm": 0.0, "rin_noise_ohm": 50.0, "xin_noise_ohm": 0.0,
               "rin_high_ohm": last, "xin_high_ohm": 0.0}
    largest = 20 / 120
    assert band_maximum_holds(dict(figures, reflection_max=largest * (1 - 0.9e-5)))
    assert not band_maximum_holds(dict(figures, reflection_max=largest * (1 - 1.1e-5)))


GOOD_OUTPUT = "\n".join(f"{name} = 1.0e-03" for name in BENCH_FIGURES)


def test_good_output_reads():
    assert read_figures(GOOD_OUTPUT)["footer_mv"] == 1e-3


@pytest.mark.parametrize("output", [
    "",
    GOOD_OUTPUT.replace("idd_ma = 1.0e-03", ""),
    GOOD_OUTPUT.replace("xin_high_ohm = 1.0e-03", "xin_high_ohm = nan"),
    GOOD_OUTPUT.replace("rin_noise_ohm = 1.0e-03", "rin_noise_ohm = garbled"),
    GOOD_OUTPUT + "\nfooter_mv = 2.0e-03",
], ids=["empty", "missing", "nan", "garbled", "twice"])
def test_bad_output_fails(output):
    with pytest.raises(CellError):
        read_figures(output)


def test_deck_carries_the_corner():
    deck = bench_deck("* title\nR1 a 0 1\n.control\nop\n.endc\n", corners.header(model_corner("ss_cold")).splitlines())
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss" in lines and ".temp -40" in lines and ".param vdd=1.2" in lines
    assert lines.index(".param vdd=1.2") < lines.index("R1 a 0 1")


@pytest.mark.parametrize("text", ["", "R1 a 0 1\n.control\n.endc\n", "* title\nR1 a 0 1\n"],
                         ids=["empty", "no_title", "no_control"])
def test_garbled_deck_fails(text):
    with pytest.raises(CellError):
        bench_deck(text, [])


@pytest.mark.parametrize("log, passes", [
    ("", True),
    ("Warning: singular matrix:  check node xdut.foot\nNote: Dynamic gmin stepping completed\n", True),
    ("Warning: singular matrix:  check node xdut.foot\n", False),
    ("Error: no such vector zin\n", False),
    ("Warning: source stepping failed\n", False),
], ids=["clean", "recovered", "unrecovered", "error", "stepping_failed"])
def test_log_check(log, passes, tmp_path):
    if passes:
        check_log(log, tmp_path)
    else:
        with pytest.raises(CellError):
            check_log(log, tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(CellError, match="nokit"):
        model_corner("nokit")


def test_sizing_without_design_fails(sizing_data):
    del sizing_data["design"]
    with pytest.raises(CellError, match="design"):
        model_figures(sizing_data, "tt")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(CellError, match="exited"):
        xschem_netlist(SCHEMATICS / "no_such_cell.sch", tmp_path, subcircuit=True)


def test_dangling_wire_fails(tmp_path):
    with pytest.raises(CellError, match="exited 10"):
        xschem_netlist(CASES / "dangling.sch", tmp_path, subcircuit=True)
