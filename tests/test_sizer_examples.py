import json
import os
import re
import subprocess
import sys

import pytest

from kunline import sizer, target

from conftest import ROOT

EXAMPLES = ROOT / "examples"
SPECIFICATION = (ROOT / "signoff" / "splitter.limits.toml").read_text()
BANDS = {"band_0p6_5": ("0.6", "5", "3"), "band_1p5_10": ("1.5", "10", "6"), "infeasible_1_30": ("1", "30", "15")}
RAISED = {"infeasible_1_30": [("s21", "min", 3, 10), ("s31", "min", 3, 10), ("supply_current", "max", 40, 20)]}


def specification_for(name):
    """The specification with the example's band in its row texts and the example's own limits."""
    low, high, spot = BANDS[name]
    text = SPECIFICATION.replace("from 1 to 8 GHz", f"from {low} to {high} GHz").replace("at 5 GHz", f"at {spot} GHz")
    for row, key, old, new in RAISED.get(name, []):
        text, count = re.subn(rf'(name = "{row}"\nfigure = "[^"]+"\n){key} = {old}\n', rf"\g<1>{key} = {new}\n", text)
        assert count == 1, row
    return text


@pytest.mark.parametrize("name", BANDS)
def test_example_limits_copy_the_specification(name):
    text = (EXAMPLES / name / "limits.toml").read_text()
    header, _, rest = text.partition(SPECIFICATION.splitlines(keepends=True)[0])
    assert header.startswith("# Not the locked specification.")
    assert all(line.startswith("# ") for line in header.splitlines())
    assert SPECIFICATION.splitlines(keepends=True)[0] + rest == specification_for(name)


@pytest.mark.parametrize("name", BANDS)
def test_example_target_names_its_band(name):
    goal = target.load(EXAMPLES / name / "target.toml")
    low, high, spot = (float(value) * 1e9 for value in BANDS[name])
    assert (goal.band.low, goal.band.high, goal.band.noise, goal.band.p1db) == (low, high, spot, spot)
    assert goal.limits_path == EXAMPLES / name / "limits.toml"
    assert goal.sections == (2, 8)


@pytest.mark.parametrize("name", ["band_0p6_5", "band_1p5_10"])
def test_example_sizing_follows_its_target(name):
    data = json.loads((EXAMPLES / name / "sizing.json").read_text())
    goal = target.load(EXAMPLES / name / "target.toml")
    assert data["target"] == f"examples/{name}/target.toml"
    assert data["band"] == sizer.bench_band(goal)
    assert data["lines"]["sections"] == data["design"]["sections"]
    predictions = sizer.predict(sizer.Design(**data["design"]), goal)
    assert all(violation <= 0 for _, violation, _, _ in sizer.judge(predictions, sizer.constraints(goal)))


def test_infeasible_example_ends_unmet(tmp_path):
    output = tmp_path / "sizing.json"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "kunline.cli", "size", "--target",
                             "examples/infeasible_1_30/target.toml", "-o", str(output), "--trials", "7"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    unmet = [index for index, line in enumerate(lines) if line.startswith("kunline: no trial of 7 meets")]
    assert len(unmet) == 1, result.stderr
    misses = lines[unmet[0] + 1:]
    assert misses and all(line.startswith("  ") for line in misses)
    assert any(line.startswith("  s21 at ") and "must be at least 10 + margin 1 = 11" in line for line in misses) or \
        any(line.startswith("  supply_current at ") for line in misses), result.stderr
    assert not list(tmp_path.iterdir())
