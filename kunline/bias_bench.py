import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bias, model, sizing, target
from .corners import kit
from .printed import read_printed

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "bench" / "bias.sp"
CELL = "bias_gen"

# RUNS
RELEASE = 1e-6                # s of power-down before PD falls
EDGE = 1e-9
AFTER = 1.5e-6                # s simulated after the release or the end of the ramp
RAMPS = {"fast": 10e-9, "slow": 20e-6}
STARTED = 0.01                # stage current after start-up against the enabled operating point
GATE_LINE_SETTLED = 1e-3      # V, gl against its enabled level
CURRENT_TOLERANCE = 0.05      # stage currents against the model's, every corner

FIGURES = ("i_bias", "i_first", "i_second_a", "i_second_b", "gm_m1", "gm_m3a",
           "sat_m1", "sat_m2", "sat_m3a", "sat_m4a", "sat_m3b", "sat_m4b",
           "v_gl", "v_vb3", "v_vc1", "v_vc2", "v_en", "v_ds1", "v_ds3")
# Probes of bias_gen's own devices, printed only when the deck sets inner
INNER_FIGURES = ("sat_m2r", "sat_m4r", "sat_ma", "sat_mb", "sat_mac", "sat_mbc", "sat_mpb", "sat_mp1", "sat_mpc1",
                 "sat_mpc2", "sat_mpa", "sat_mp3", "sat_mpdet", "sat_m1r", "sat_m3r", "sat_mc1", "sat_mc2",
                 "sat_mdet")
WAVES = ("time", "v(vdd)", "v(pd)", "v(gl)", "v(g)", "v(vb3)", "v(vc1)", "v(vc2)", "v(en)", "i_bias", "i_first",
         "i_second")
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
               "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(RuntimeError):
    pass


# MODEL SIDE
def model_corner(name):
    for corner in target.load().corners:
        if corner.name == name:
            return model.Corner(corner.name, corner.process, corner.vdd, corner.temp)
    raise BenchError(f"the target has no corner {name}")


def sizing_with_bias_gen(data):
    """The sizing with the bias_gen section that the rules give; a section already there must agree."""
    design = model.Design(**data["design"])
    values = bias.bias_gen_sizes(design, model.bias(design, model_corner("tt")))
    if "bias_gen" in data and data["bias_gen"] != values:
        changed = sorted(key for key in set(values) | set(data["bias_gen"])
                         if data["bias_gen"].get(key) != values.get(key))
        raise BenchError(f"the sizing's bias_gen section differs from the rules in {', '.join(changed)}")
    return dict(data, bias_gen=values), design


# DECKS
def run_parameters(state, corner, mode, inner=True):
    """Deck parameters of one run: the model's first-stage supply and drain line, and the PD and VDD waveforms."""
    values = dict(vdd=corner.vdd, vdd_start=corner.vdd, ramp=EDGE, pd_start=0.0, pd_time=RELEASE,
                  pd_edge=RELEASE + EDGE, pd_end=0.0, vfilt=state.v_filtered, vline=state.v_line, tstop=0.0,
                  inner=1 if inner else 0)
    if mode == "off":
        values.update(pd_start=corner.vdd, pd_end=corner.vdd)
    elif mode == "release":
        values.update(pd_start=corner.vdd, tstop=RELEASE + AFTER)
    elif mode in RAMPS:
        values.update(vdd_start=0.0, ramp=RAMPS[mode], tstop=RAMPS[mode] + AFTER)
    elif mode != "on":
        raise BenchError(f"no run mode {mode}")
    return values


def kit_header(corner):
    """Model and temperature lines of a corner, chosen as signoff chooses them."""
    models = kit() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ", f".temp {corner.temp:g}"]


def deck(text, header, parameters):
    """The bench under a header of model lines and the run's parameters."""
    lines = text.splitlines()
    if len(lines) < 2 or not any(line.strip() == ".control" for line in lines):
        raise BenchError("the bench has no title line or no control block")
    lines = lines[:1] + list(header) + [f".param {name}={value:.9g}" for name, value in parameters.items()] + lines[1:]
    return "\n".join(lines) + "\n"


def without_cell(text, cell=CELL):
    """The bench with its own copy of a cell taken out, so that the copy that signoff gives takes its place."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"the bench defines {cell} {len(starts)} times, not once")
    ends = [index for index in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[index], re.I)]
    if not ends:
        raise BenchError(f"the bench's {cell} has no .ends")
    return "\n".join(lines[:starts[0]] + lines[ends[0] + 1:]) + "\n"


# RUN AND READ
def check_log(log, folder):
    for line in log.splitlines():
        if re.search(r"\berror\b|aborted|no such|failed|too small|singular", line, re.I):
            raise BenchError(f"ngspice reported '{line.strip()}' in {folder}")


def read_figures(output, inner=True):
    return read_printed(output, FIGURES + INNER_FIGURES if inner else FIGURES, BenchError)


def read_waves(path):
    """The transient table: a header of the expected names and finite rows."""
    if not path.is_file():
        raise BenchError(f"the bench wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(WAVES):
        raise BenchError(f"{path.name} does not start with the columns {' '.join(WAVES)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name} holds a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(WAVES) or not np.isfinite(table).all():
        raise BenchError(f"{path.name} holds no complete finite table")
    return {name: table[:, index] for index, name in enumerate(WAVES)}


def simulate(folder, text, header, parameters):
    """One ngspice run in its own folder; a failed run, an error in its log or a missing figure raises."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on this machine")
    spiceinit = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"the IHP SG13G2 kit has no {spiceinit}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(text, header, parameters))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    check_log(result.stdout + result.stderr, folder)
    figures = read_figures(result.stdout, inner=parameters.get("inner", 1) > 0)
    waves = read_waves(folder / "tb_bias_tran.txt") if parameters["tstop"] > 0 else None
    return figures, waves


# FIGURES
def deviation(measured, predicted):
    return measured / predicted - 1


def worst(deviations):
    """The deviation of greatest size, with its sign; a value that is not finite is the worst."""
    if not deviations:
        raise BenchError("no deviation to pick from")
    for value in deviations:
        if not np.isfinite(value):
            return float("nan")
    return max(deviations, key=abs)


def stage_deviations(figures, state):
    """Stage currents against the model's, in percent: M1, and the worse of M3A and M3B."""
    return {"first_dev_pct": 100 * deviation(figures["i_first"], state.i_first),
            "second_dev_pct": 100 * worst([deviation(figures[name], state.i_second)
                                           for name in ("i_second_a", "i_second_b")])}


def settling(time, values, final, tolerance, start):
    """Time after `start` from which `values` stays within `tolerance` of `final`; the last sample must be."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(values - final) > tolerance))[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise BenchError(f"the run ends {values[-1] - final:+.4g} away from {final:.4g}, outside {tolerance:.3g}")
    return float(time[outside[-1] + 1] - start) if len(outside) else 0.0


def stage_goal(enabled):
    return enabled["i_first"] + enabled["i_second_a"] + enabled["i_second_b"]


def settle_figures(waves, enabled, start):
    """Settling of the stage current and of gl after `start`, against the enabled operating point."""
    stage = waves["i_first"] + waves["i_second"]
    goal = stage_goal(enabled)
    return {"stage_settle": settling(waves["time"], stage, goal, STARTED * goal, start),
            "gl_settle": settling(waves["time"], waves["v(gl)"], enabled["v_gl"], GATE_LINE_SETTLED, start),
            "stage_at_200ns": float(np.interp(start + 200e-9, waves["time"], stage) / goal)}


def start_figures(waves, enabled, start, state):
    """settle_figures, once the enabled point is held to the model's stage current.

    The check keeps a reference that rests at zero in both runs from passing.
    """
    goal = stage_goal(enabled)
    predicted = state.i_first + 2 * state.i_second
    if not abs(deviation(goal, predicted)) <= CURRENT_TOLERANCE:
        raise BenchError(f"the enabled stage current {goal * 1e3:.3f} mA is off the model's {predicted * 1e3:.3f} mA")
    return settle_figures(waves, enabled, start)


# SIGN-OFF BENCH
def signoff_setting(environment):
    """The corner, header, cell netlist and folder that signoff gives a command bench."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"signoff did not set {', '.join(missing)}")
    corner = model_corner(environment["SIGNOFF_CORNER"])
    try:
        given = (environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise BenchError(f"signoff's corner does not read: {error}") from None
    if given != (corner.process, corner.vdd, corner.temp):
        raise BenchError(f"signoff's corner {corner.name} is {given}, the target's {corner.process, corner.vdd, corner.temp}")
    paths = {name: Path(environment[f"SIGNOFF_{name.upper()}"]) for name in ("header", "netlist", "dir")}
    for name in ("header", "netlist"):
        if not paths[name].is_file():
            raise BenchError(f"signoff's {name} {paths[name]} is missing")
    return corner, paths


def signoff_figures(environment, bench=BENCH, sizing_path=sizing.DEFAULT_PATH):
    """Figures of the bias bench at signoff's corner on the cell that signoff gives."""
    corner, paths = signoff_setting(environment)
    if not bench.is_file():
        raise BenchError(f"{bench} is missing: run `make netlists` first")
    try:
        design = model.Design(**json.loads(Path(sizing_path).read_text())["design"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"the sizing {sizing_path} gives no design: {error}") from None
    state = model.bias(design, corner)
    text = without_cell(bench.read_text())
    header = [f".include {paths['header']}", f".include {paths['netlist']}"]

    enabled, _ = simulate(paths["dir"] / "on", text, header, run_parameters(state, corner, "on", inner=False))
    parameters = run_parameters(state, corner, "release", inner=False)
    _, waves = simulate(paths["dir"] / "release", text, header, parameters)
    figures = stage_deviations(enabled, state)
    figures["settle_ns"] = 1e9 * settle_figures(waves, enabled, parameters["pd_edge"])["stage_settle"]
    figures.update(first_ma=1e3 * enabled["i_first"], second_a_ma=1e3 * enabled["i_second_a"],
                   second_b_ma=1e3 * enabled["i_second_b"], bias_ma=1e3 * enabled["i_bias"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunline.bias_bench",
                                     description="bias_gen's sign-off bench, run by signoff once per corner")
    parser.parse_args(argv)
    try:
        figures = signoff_figures(os.environ)
    except (BenchError, model.ModelError, bias.BiasError) as error:
        print(f"bias_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
