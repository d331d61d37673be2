import importlib.util
import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"


def generator():
    spec = importlib.util.spec_from_file_location("sizing_patches", FAULTS / "sizing_patches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["first_stage_halved", "gate_damping_removed"])
def test_sizing_patches_follow_the_committed_sizing(name):
    module = generator()
    assert (FAULTS / f"{name}.patch").read_text() == module.patch_text(name, module.PATCHES[name]), \
        "rerun tests/faults/sizing_patches.py"


def test_patches_start_as_deliberate_bugs():
    for path in FAULTS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug"), path.name


def configured_patches():
    configuration = tomllib.loads((ROOT / "signoff" / "splitter.toml").read_text())
    return sorted({fault["patch"] for fault in configuration.get("fault", [])})


def test_configuration_holds_the_drain_term_fault():
    assert "tests/faults/drain_term_opened.patch" in configured_patches()


@pytest.mark.parametrize("patch", configured_patches())
def test_patch_applies_to_the_tree(patch):
    run = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", patch], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAILED" not in run.stdout and "fuzz" not in run.stdout, run.stdout
