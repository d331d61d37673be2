import json

import pytest

from kunline import corners, model, sizer, target

from builds import make_netlists
from conftest import ROOT, built
from test_splitter_netlist import run_ngspice

# The schematic has no wiring, so the model is run without its wiring estimate. Tolerances of the
# tt comparison: the gain within 0.5 dB (half the margin held on S21), the reflections within
# 1.5 dB and the isolation within 3 dB (both far from their limits), the current within 3 %.
TOLERANCES = {"s21_min_db": 0.5, "s31_min_db": 0.5, "s11_max_db": 1.5, "s22_max_db": 1.5, "s33_max_db": 1.5,
              "s23_max_db": 3.0}
CURRENT_TOLERANCE = 0.03


def within(name, predicted, simulated):
    if name == "idd_ma":
        return abs(predicted - simulated) <= CURRENT_TOLERANCE * abs(simulated)
    return abs(predicted - simulated) <= TOLERANCES[name]


# The proof design and the sizings of the other bands, each with its target and its sp bench
SIZINGS = {"design": ("design/target.toml", "design/sizing.json"),
           "band_0p6_5": ("examples/band_0p6_5/target.toml", "examples/band_0p6_5/sizing.json"),
           "band_1p5_10": ("examples/band_1p5_10/target.toml", "examples/band_1p5_10/sizing.json")}


def sp_bench(name):
    if name == "design":
        return built("build/bench/sp.sp")
    build = make_netlists(SIZINGS[name][1], f"build/examples/{name}")
    return ROOT / build / "bench" / "sp.sp"


@pytest.fixture(scope="module", params=list(SIZINGS))
def compared(request, tmp_path_factory):
    target_path, sizing_path = SIZINGS[request.param]
    goal = target.load(ROOT / target_path)
    corner = sizer.typical(goal)
    design = sizer.Design(**json.loads((ROOT / sizing_path).read_text())["design"])
    predicted = model.evaluate(design, sizer._corner(corner), goal.band.frequencies, sizer._fixture(goal),
                               goal.constraints.imbalance_sigmas, wiring=False).figures
    text = sp_bench(request.param).read_text()
    title, body = text.split("\n", 1)
    names = list(TOLERANCES) + ["idd_ma"]
    simulated = run_ngspice(tmp_path_factory.mktemp("prediction"), f"{title}\n{corners.header(corner.name)}{body}",
                            names, kit=True)
    return {name: (predicted[name], simulated[name]) for name in names}


@pytest.mark.parametrize("name", list(TOLERANCES) + ["idd_ma"])
def test_model_predicts_the_schematic_at_tt(compared, name):
    predicted, simulated = compared[name]
    print(f"{name}: model {predicted:.3f}, schematic {simulated:.3f}")
    assert within(name, predicted, simulated), f"{name}: model {predicted:.3f}, schematic {simulated:.3f}"


@pytest.mark.parametrize("name", list(TOLERANCES))
def test_tolerance_edges(name):
    limit = TOLERANCES[name]
    for a, b in ((0.0, 0.99 * limit), (0.99 * limit, 0.0)):
        assert within(name, a, b)
    for a, b in ((0.0, 1.01 * limit), (1.01 * limit, 0.0)):
        assert not within(name, a, b)


def test_current_tolerance_edges():
    assert within("idd_ma", 20.0 * (1 + 0.99 * CURRENT_TOLERANCE), 20.0)
    assert not within("idd_ma", 20.0 * (1 + 1.01 * CURRENT_TOLERANCE), 20.0)
    assert not within("idd_ma", 20.0 * (1 - 1.01 * CURRENT_TOLERANCE), 20.0)


# CURRENT AT EVERY CORNER
# Listed misses, with the figures of the run that found them: the model reads ff_cold's current low and,
# since bias_gen's reference runs MA in saturation (design review finding 14), ss_hot's high.
CURRENT_MISSES = {
    "ss_hot": "model 4.4 % over the schematic's supply current",
    "ff_cold": "model 4.0 % under the schematic's supply current",
}


def current_cases():
    for name in ("ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        marks = [pytest.mark.xfail(strict=True, reason=CURRENT_MISSES[name])] if name in CURRENT_MISSES else []
        yield pytest.param(name, marks=marks, id=name)


@pytest.mark.parametrize("name", list(current_cases()))
def test_model_predicts_the_current_at_every_corner(tmp_path, name):
    goal = target.load(ROOT / "design" / "target.toml")
    corner = next(entry for entry in goal.corners if entry.name == name)
    design = sizer.Design(**json.loads((ROOT / "design" / "sizing.json").read_text())["design"])
    predicted = model.evaluate(design, sizer._corner(corner), goal.band.frequencies, sizer._fixture(goal),
                               goal.constraints.imbalance_sigmas, wiring=False).figures["idd_ma"]
    text = built("build/bench/sp.sp").read_text()
    title, body = text.split("\n", 1)
    simulated = run_ngspice(tmp_path, f"{title}\n{corners.header(name)}{body}", ["idd_ma"], kit=True)["idd_ma"]
    assert within("idd_ma", predicted, simulated), f"model {predicted:.3f} mA, schematic {simulated:.3f} mA"
