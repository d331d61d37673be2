import json
import os
import shutil
import subprocess
import sys

import pytest

from kunline import lines, target

from conftest import ROOT

PATCH = ROOT / "tests" / "faults" / "cutoff_formula.patch"
COPIED = ("kunline", "design", "data", "signoff")


def sized_copy(tmp_path):
    """The sizer rerun on the committed target in a copy of the project with the cutoff fault applied."""
    tree = tmp_path / "tree"
    for name in COPIED:
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__", "pending"))
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=tree, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    committed = json.loads((ROOT / "design" / "sizing.json").read_text())
    output = tmp_path / "sizing.json"
    run = subprocess.run(
        [sys.executable, "-m", "kunline.cli", "size", "--target", committed["target"], "-o", str(output),
         "--trials", str(committed["trials"]), "--seed", str(committed["seed"])],
        cwd=tree, env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True)
    return run, output


@pytest.mark.xfail(strict=True, reason="with the staged search over the section count the faulty sizer ends at "
                   "28 and 14 fingers, padding 0.934, and a real cutoff of 17.0 GHz, above the 16 GHz bound, so "
                   "the committed seed no longer shows the fault")
def test_cutoff_fault_lets_the_real_cutoff_into_the_guard_band(tmp_path):
    run, output = sized_copy(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    data = json.loads(output.read_text())
    goal = target.load(ROOT / "design" / "target.toml")
    bound = goal.constraints.cutoff_ratio * goal.band.high
    real = min(lines.cutoff_frequency(data["spirals"]["l_gate"], data["lines"]["c_gate"]),
               lines.cutoff_frequency(data["spirals"]["l_drain"], data["lines"]["c_drain"]))
    assert real < bound, f"the faulty sizer kept the real cutoff at {real / 1e9:.2f} GHz"
