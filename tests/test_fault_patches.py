import importlib.util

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
