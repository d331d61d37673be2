import os
import subprocess
import sys
import tomllib

import pytest

from kunline import bias_bench, model
from kunline.bias_bench import BenchError, kit_header, model_corner, read_figures, stage_deviations, worst

from conftest import ROOT, built

STATE = model.Bias(i_first=2.0e-3, i_second=2.5e-3)
GOOD_OUTPUT = "\n".join(f"{name} = 1.0e-03" for name in bias_bench.FIGURES)


def row(name):
    for spec in tomllib.loads((ROOT / "signoff" / "splitter.toml").read_text())["spec"]:
        if spec["name"] == name:
            return spec
    raise AssertionError(f"signoff/splitter.toml has no row {name}")


def inside(value, spec):
    return spec["min"] <= value <= spec["max"]


def figures(first=1.0, second_a=1.0, second_b=1.0):
    return {"i_first": first * STATE.i_first, "i_second_a": second_a * STATE.i_second,
            "i_second_b": second_b * STATE.i_second}


# DEVIATIONS AGAINST THE ROWS
@pytest.mark.parametrize("sign", [1, -1])
def test_first_current_edges(sign):
    spec = row("bias_first_current")
    assert inside(stage_deviations(figures(first=1 + sign * 0.049), STATE)["first_dev_pct"], spec)
    assert not inside(stage_deviations(figures(first=1 + sign * 0.051), STATE)["first_dev_pct"], spec)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("side", ["second_a", "second_b"])
def test_second_current_edges(sign, side):
    spec = row("bias_second_current")
    assert inside(stage_deviations(figures(**{side: 1 + sign * 0.049}), STATE)["second_dev_pct"], spec)
    assert not inside(stage_deviations(figures(**{side: 1 + sign * 0.051}), STATE)["second_dev_pct"], spec)


def test_deviation_in_percent():
    found = stage_deviations(figures(first=1.02, second_a=0.97, second_b=1.01), STATE)
    assert found["first_dev_pct"] == pytest.approx(2.0)
    assert found["second_dev_pct"] == pytest.approx(-3.0)


# WORST OF THE TWO SECOND STAGES
@pytest.mark.parametrize("a, b, expected", [(1.03, 0.96, -4.0), (0.96, 1.03, -4.0), (1.04, 0.97, 4.0),
                                            (0.97, 1.04, 4.0)])
def test_worse_second_stage_in_both_orders(a, b, expected):
    assert stage_deviations(figures(second_a=a, second_b=b), STATE)["second_dev_pct"] == pytest.approx(expected)


def test_worst_of_nothing_or_not_finite():
    for values in ([float("nan"), 0.01], [0.01, float("nan")]):
        assert worst(values) != worst(values)
    with pytest.raises(BenchError):
        worst([])


# OUTPUT AND SETTING
def test_good_output_reads_without_inner_probes():
    assert read_figures(GOOD_OUTPUT, inner=False)["i_first"] == 1e-3
    with pytest.raises(BenchError):
        read_figures(GOOD_OUTPUT)


@pytest.mark.parametrize("output", [
    "",
    GOOD_OUTPUT.replace("i_second_b = 1.0e-03", ""),
    GOOD_OUTPUT.replace("i_first = 1.0e-03", "i_first = garbled"),
    GOOD_OUTPUT.replace("i_first = 1.0e-03", "i_first = nan"),
    GOOD_OUTPUT + "\ni_first = 2.0e-03",
], ids=["empty", "missing", "garbled", "nan", "twice"])
def test_bad_output_fails(output):
    with pytest.raises(BenchError):
        read_figures(output, inner=False)


def test_bench_without_its_cell():
    text = "* bench\nxbias a b bias_gen\n.subckt bias_gen a b\nR1 a b 1\n.ends\n.subckt gain_cell a\n.ends\n.end\n"
    kept = bias_bench.without_cell(text)
    assert ".subckt bias_gen" not in kept and ".subckt gain_cell a" in kept and "xbias a b bias_gen" in kept
    for broken in (text.replace(".subckt bias_gen a b\n", ""), text + ".subckt bias_gen a b\n.ends\n",
                   "* bench\n.subckt bias_gen a b\nR1 a b 1\n"):
        with pytest.raises(BenchError):
            bias_bench.without_cell(broken)


def setting(tmp_path, netlist, **changes):
    corner = model_corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(kit_header(corner)) + "\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    environment.update(changes)
    return environment


@pytest.mark.parametrize("changes, match", [
    ({"SIGNOFF_CORNER": ""}, "did not set"),
    ({"SIGNOFF_CORNER": "nokit"}, "no corner"),
    ({"SIGNOFF_PROCESS": "ff"}, "target's"),
    ({"SIGNOFF_TEMP": "warm"}, "does not read"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "missing"),
], ids=["unset", "corner", "process", "garbled", "netlist"])
def test_bad_setting_fails(tmp_path, changes, match):
    with pytest.raises(BenchError, match=match):
        bias_bench.signoff_setting(setting(tmp_path, tmp_path / "header.spice", **changes))


# THE COMMAND AS SIGNOFF RUNS IT
def command(environment):
    return subprocess.run([sys.executable, "-m", "kunline.bias_bench"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), **environment))


def test_failed_simulation_exits_nonzero(tmp_path):
    built("build/bench/bias.sp")
    cell = built("build/netlist/bias_gen.spice").read_text()
    garbled = tmp_path / "cells.spice"
    garbled.write_text(cell.replace("sg13_lv_pmos", "nokit_pmos"))
    result = command(setting(tmp_path, garbled))
    assert result.returncode != 0
    assert "bias_bench: ngspice" in result.stderr
    assert "first_dev_pct" not in result.stdout


def test_missing_setting_exits_nonzero(tmp_path):
    result = command(setting(tmp_path, tmp_path / "missing.spice"))
    assert result.returncode != 0 and "missing" in result.stderr
