import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from kunline import corners, model, passives, sizer, sizing, target

from printed import read_printed
from conftest import ROOT

KIT = corners.kit()
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SIZING = sizing.DEFAULT_PATH
FIXTURE = ROOT / "tests" / "cases" / "tb_gain_model.sch"

CORNERS = ("tt", "ss_hot")
LOAD = 25.0                 # ohm on each drain tap, as in the bench
FIGURES = {"gm_a_low_ms": (0, 0), "gm_b_low_ms": (0, 1), "gm_a_high_ms": (1, 0), "gm_b_high_ms": (1, 1)}
FREQUENCIES = tuple(sizing.load(SIZING)["band"][edge] for edge in ("low", "high"))
GM_TOLERANCE = 0.05         # 0.42 dB of S21, under half its margin in the target
CURRENT_TOLERANCE = 0.02
CORRECTIONS = 2             # bench runs that trim the replica currents onto the model's
SETTLED = 0.01              # device current error left after them; more leaves the comparison undecided
GM_ID_RANGE = (7.0, 16.0)
GM_ID_STEPS = 60
PROBES = {"i_m1": "@n.xdut.xm1.nsg13_lv_nmos[ids]", "i_m3a": "@n.xdut.xm3a.nsg13_lv_nmos[ids]",
          "i_m3b": "@n.xdut.xm3b.nsg13_lv_nmos[ids]"}
BENCH_FIGURES = ("idd_ma",) + tuple(FIGURES)
TERMINATION = {"termination_fingers": 55, "termination_ratio": 1.0, "rf": 200.0, "c_termination": 20e-12,
               "r_shunt": 0.0}


class BenchError(RuntimeError):
    pass


# MODEL SIDE
def model_corner(name):
    for corner in target.load().corners:
        if corner.name == name:
            return model.Corner(corner.name, corner.process, corner.vdd, corner.temp)
    raise BenchError(f"the target has no corner {name}")


def drawn_cell(data):
    """Cell values of the model from the drawn sizing, passives at 27 C as the model takes them."""
    cell, spirals = data["gain_cell"], data["spirals"]
    for first, second in (("m1", "m2"), ("m3", "m4")):
        for key in ("w", "l", "ng"):
            if cell[f"{first}_{key}"] != cell[f"{second}_{key}"]:
                raise BenchError(f"the model takes {second} equal to {first}, but {key} differs")
    for device in ("m1", "m3"):
        finger = cell[f"{device}_w"] / cell[f"{device}_ng"]
        if abs(finger - model.FINGER_WIDTH) > 1e-12 or abs(cell[f"{device}_l"] - model.LENGTH) > 1e-12:
            raise BenchError(f"{device} is not made of {model.FINGER_WIDTH * 1e6:g} um fingers of the model's length")
    return {
        "first_fingers": cell["m1_ng"], "second_fingers": cell["m3_ng"],
        "r1": passives.rppd_resistance(cell["r1_w"], cell["r1_l"]),
        "rb": passives.rppd_resistance(cell["rb_w"], cell["rb_l"]),
        "rg": passives.rppd_resistance(cell["rg_w"], cell["rg_l"]),
        "cc": passives.cmim_capacitance(cell["cc_w"], cell["cc_l"]),
        "ld1": spirals["ld1"], "lg": spirals["lg"], "ld2": spirals["ld2"],
        "q": spirals["q"], "q_frequency": spirals["q_frequency"],
    }


def solve_gm_id(design, name, attribute, current, corner):
    """gm/ID at which the model's bias carries `current`; the current falls as gm/ID rises."""
    low, high = GM_ID_RANGE
    for _ in range(GM_ID_STEPS):
        middle = (low + high) / 2
        try:
            above = getattr(model.bias(replace(design, **{name: middle}), corner), attribute) > current
        except model.ModelError:
            above = True  # too little headroom comes from too much current
        low, high = (middle, high) if above else (low, middle)
    design = replace(design, **{name: (low + high) / 2})
    reached = getattr(model.bias(design, corner), attribute)
    if abs(reached / current - 1) > 1e-3:
        raise BenchError(f"no {name} in {GM_ID_RANGE} gives the sizing's {attribute} of {current * 1e3:.4g} mA "
                         f"(the nearest gives {reached * 1e3:.4g} mA)")
    return design


def sizing_design(data):
    """The model's design of the sizing: its own if the sizer wrote one, the gm/ID set so that the
    model's bias at tt carries the sizing's currents."""
    names = {field.name for field in fields(model.Design)}
    values = dict(data["design"]) if "design" in data else dict(sizer.START, **sizer.FIXED, **TERMINATION)
    values.update(drawn_cell(data))
    design = model.Design(**{name: value for name, value in values.items() if name in names})
    tt = model_corner("tt")
    design = solve_gm_id(design, "first_gm_id", "i_first", data["bias"]["i_first"], tt)
    return solve_gm_id(design, "second_gm_id", "i_second", data["bias"]["i_second"], tt)


def model_figures(design, state):
    gm = model.cell_transconductance(model.cell_admittance(design, state, np.array(FREQUENCIES), wiring=False), LOAD) * 1e3
    figures = {name: float(gm[index]) for name, index in FIGURES.items()}
    figures["idd_ma"] = (state.i_first + 2 * state.i_second) * 1e3
    return figures


# BENCH SIDE
def netlist_source(folder):
    """The fixed-bias gain bench as xschem writes it, before the sizing is filled in.

    The sign-off gain bench takes its bias from bias_gen, so the model is held against this copy,
    whose ideal replica currents, cascode gates and supplies can be set to the model's."""
    if shutil.which("xschem") is None:
        raise BenchError("xschem is not on this machine")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(
        ["xschem", "--rcfile", "xschem/xschemrc", "--tcl", "set undo_type memory; set top_is_subckt 0",
         "-n", "-s", "-q", "-x", "-o", str(folder), "-N", "tb_gain_model.spice", str(FIXTURE)],
        cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    source = folder / "tb_gain_model.spice"
    if result.returncode != 0 or not source.is_file() or source.stat().st_size == 0:
        raise BenchError(f"xschem wrote no bench netlist:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    return source


def corner_header(corner, supply):
    return corners.header(replace(corner, vdd=supply)).splitlines()


def bench_deck(text, header):
    """The netlisted bench with a corner header under its title and device currents after its operating point."""
    lines = text.splitlines()
    points = [index for index, line in enumerate(lines) if line.strip().lower() == "op"]
    if len(lines) < 2 or len(points) != 1:
        raise BenchError("the bench has no title line or not exactly one `op` line")
    probes = [line for name, vector in PROBES.items() for line in (f"let {name} = {vector}", f"print {name}")]
    at = points[0] + 1
    return "\n".join(lines[:1] + header + lines[1:at] + probes + lines[at:]) + "\n"


def read_figures(output):
    return read_printed(output, list(PROBES) + list(BENCH_FIGURES), BenchError)


def run_bench(folder, source, data, bias, corner, supply):
    folder.mkdir(parents=True, exist_ok=True)
    copy = json.loads(json.dumps(data))
    copy["bias"].update(bias)
    (folder / "sizing.json").write_text(json.dumps(copy, indent=2))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "kunline.cli", "netlist", str(source), "-o",
                             str(folder / "gain.sp"), "--sizing", str(folder / "sizing.json")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"kunline netlist failed: {result.stderr[-1000:]}")
    deck = bench_deck((folder / "gain.sp").read_text(), corner_header(corner, supply))
    (folder / "run.sp").write_text(deck)

    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on this machine")
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    check_log(result.stdout + result.stderr, folder)
    return read_figures(result.stdout)


def check_log(log, folder):
    """Errors fail the run. A singular matrix or a failed stepping passes only when a stepping
    completes after it, because ngspice then goes on from gmin to source stepping."""
    for line in log.splitlines():
        if re.search(r"stepping failed", line, re.I):
            continue
        if re.search(r"\berror\b|aborted|no such|failed|too small", line, re.I):
            raise BenchError(f"ngspice reported '{line.strip()}' in {folder}")
    singular = len(re.findall(r"singular matrix", log, re.I))
    recovered = len(re.findall(r"stepping completed", log, re.I))
    if singular > recovered:
        raise BenchError(f"ngspice met {singular} singular matrices and completed {recovered} steppings in {folder}")
    last_trouble = max((match.end() for match in re.finditer(r"singular matrix|stepping failed", log, re.I)), default=0)
    last_recovery = max((match.end() for match in re.finditer(r"stepping completed", log, re.I)), default=0)
    if last_trouble > last_recovery:
        raise BenchError(f"ngspice ended on a singular matrix or a failed stepping in {folder}")


def compare_corner(folder, source, data, design, name):
    """Bench and model figures at one corner, the bench biased onto the model's operating point.

    The replicas first carry the model's currents, as the sizing would give them, and are then
    trimmed until M1 and M3 carry the model's currents. The cascode gates, the drain-line source
    (lifted by the drop in the 25 ohm load and Ld2) and the cell supply (the model's filtered
    node) are the model's.
    """
    corner = model_corner(name)
    state = model.bias(design, corner)
    line = state.v_line + state.i_second * (LOAD + design.spiral(design.ld2).resistance)
    bias = {"i_first": state.i_first, "i_second": state.i_second, "v_cascode1": state.v_cascode1,
            "v_cascode2": state.v_cascode2, "v_drain_line": line}
    replica = run_bench(folder / name / "replica", source, data, bias, corner, state.v_filtered)
    matched = replica
    for step in range(CORRECTIONS):
        bias = dict(bias, i_first=bias["i_first"] * state.i_first / matched["i_m1"],
                    i_second=bias["i_second"] * state.i_second / matched["i_m3a"])
        matched = run_bench(folder / name / f"trim{step + 1}", source, data, bias, corner, state.v_filtered)
    errors = {device: matched[device] / goal - 1 for device, goal in
              (("i_m1", state.i_first), ("i_m3a", state.i_second), ("i_m3b", state.i_second))}
    if any(abs(error) > SETTLED for error in errors.values()):
        raise BenchError(f"the bench's device currents at {name} stay off the model's: {errors}")
    return {"model": model_figures(design, state), "replica": replica, "matched": matched}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_bench")
    data = sizing.load(SIZING)
    design = sizing_design(data)
    source = netlist_source(folder)
    return {name: compare_corner(folder, source, data, design, name) for name in CORNERS}


def deviation(predicted, measured):
    return predicted / measured - 1


def within(predicted, measured, tolerance):
    return abs(deviation(predicted, measured)) <= tolerance


# COMPARISONS
# Misses of the transconductance, by corner and figure, with the numbers of the run that found them.
LOW_GM = {}


def gm_cases():
    for corner in CORNERS:
        for figure in FIGURES:
            reason = LOW_GM.get((corner, figure))
            marks = [pytest.mark.xfail(reason=f"sized design: {reason}", strict=True, raises=AssertionError)
                     ] if reason else []
            yield pytest.param(corner, figure, marks=marks, id=f"{corner}-{figure}")


@pytest.mark.parametrize("corner, figure", list(gm_cases()))
def test_transconductance(results, corner, figure):
    predicted, measured = results[corner]["model"][figure], results[corner]["matched"][figure]
    change = deviation(predicted, measured)
    assert within(predicted, measured, GM_TOLERANCE), \
        f"{figure} at {corner}: model {predicted:.3f} mS, bench {measured:.3f} mS ({change:+.1%})"


@pytest.mark.parametrize("corner", CORNERS)
def test_current(results, corner):
    predicted, measured = results[corner]["model"]["idd_ma"], results[corner]["matched"]["idd_ma"]
    assert within(predicted, measured, CURRENT_TOLERANCE), \
        f"cell current at {corner}: model {predicted:.3f} mA, bench {measured:.3f} mA"


# The bench's replicas are cascoded like the stages they copy, so the model's currents put
# straight into them must give the model's cell current.
@pytest.mark.parametrize("corner", CORNERS)
def test_current_from_replicas(results, corner):
    predicted, measured = results[corner]["model"]["idd_ma"], results[corner]["replica"]["idd_ma"]
    assert within(predicted, measured, CURRENT_TOLERANCE), \
        f"cell current at {corner} from the model's replica currents: model {predicted:.3f} mA, bench {measured:.3f} mA"


# CHECKS OF THE COMPARISON
def test_tolerance_edges():
    for tolerance in (GM_TOLERANCE, CURRENT_TOLERANCE):
        for measured in (0.5, 2.0):
            assert within(measured * (1 + 0.99 * tolerance), measured, tolerance)
            assert within(measured * (1 - 0.99 * tolerance), measured, tolerance)
            assert not within(measured * (1 + 1.01 * tolerance), measured, tolerance)
            assert not within(measured * (1 - 1.01 * tolerance), measured, tolerance)


GOOD_OUTPUT = "\n".join(f"{name} = 1.0e-03" for name in list(PROBES) + list(BENCH_FIGURES))


def test_good_output_reads():
    assert read_figures(GOOD_OUTPUT)["idd_ma"] == 1e-3


@pytest.mark.parametrize("output", [
    "",
    GOOD_OUTPUT.replace("idd_ma = 1.0e-03", ""),
    GOOD_OUTPUT.replace("gm_b_high_ms = 1.0e-03", "gm_b_high_ms = nan"),
    GOOD_OUTPUT.replace("i_m1 = 1.0e-03", "i_m1 = garbled"),
    GOOD_OUTPUT + "\nidd_ma = 2.0e-03",
], ids=["empty", "missing", "nan", "garbled", "twice"])
def test_bad_output_fails(output):
    with pytest.raises(BenchError):
        read_figures(output)


def test_deck_without_operating_point_fails():
    with pytest.raises(BenchError, match="op"):
        bench_deck("* title\n.control\nac lin 1 1G 1G\n.endc\n", [])
    with pytest.raises(BenchError, match="op"):
        bench_deck("* title\n.control\nop\nop\n.endc\n", [])


def test_deck_carries_the_corner():
    deck = bench_deck("* title\nR1 a 0 1\n.control\nop\n.endc\n", corner_header(model_corner("ss_hot"), 1.1))
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss" in lines and ".temp 125" in lines and ".param vdd=1.1" in lines
    assert lines.index("op") + 1 == lines.index(f"let i_m1 = {PROBES['i_m1']}")


GMIN = "Warning: singular matrix:  check node xdut.ga\nNote: Starting dynamic gmin stepping\n"


@pytest.mark.parametrize("log, passes", [
    ("", True),
    (GMIN + "Note: Dynamic gmin stepping completed\n", True),
    (GMIN, False),
    (GMIN * 2 + "Note: Dynamic gmin stepping completed\n", False),
    ("Error: no such vector i_m1\n", False),
    ("Warning: gmin stepping failed\n", False),
    ("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n", True),
    ("Note: Source stepping completed\nWarning: Dynamic gmin stepping failed\n", False),
    ("doAnalyses: TRAN:  Timestep too small\n", False),
], ids=["clean", "recovered", "unrecovered", "once_of_twice", "error", "stepping_failed", "source_stepping",
        "failed_last", "timestep"])
def test_log_check(log, passes, tmp_path):
    if passes:
        check_log(log, tmp_path)
    else:
        with pytest.raises(BenchError):
            check_log(log, tmp_path)


def test_unknown_corner_fails():
    with pytest.raises(BenchError, match="nokit"):
        model_corner("nokit")


def test_unequal_devices_fail(sizing_data):
    data = json.loads(json.dumps(sizing_data))
    data["gain_cell"]["m4_ng"] = data["gain_cell"]["m3_ng"] * 2
    with pytest.raises(BenchError, match="m4"):
        drawn_cell(data)
    data = json.loads(json.dumps(sizing_data))
    data["gain_cell"]["m1_w"] = data["gain_cell"]["m2_w"] = data["gain_cell"]["m1_w"] * 2
    with pytest.raises(BenchError, match="fingers"):
        drawn_cell(data)


def test_unreachable_current_fails():
    design = model.Design(**{name: value for name, value in dict(sizer.START, **sizer.FIXED, **TERMINATION).items()
                             if name in {field.name for field in fields(model.Design)}})
    with pytest.raises(BenchError, match="no first_gm_id"):
        solve_gm_id(design, "first_gm_id", "i_first", 1.0, model_corner("tt"))
