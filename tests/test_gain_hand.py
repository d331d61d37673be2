import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kunline import sizing

from conftest import ROOT, built

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# gm1 R1 gm3 leaves out the coupling divider Cc/(Cc + Cin3), about 0.71 for the sized cell,
# and the two cascodes' current gain, about 0.95 each, so the simulated ratio is near 0.65.
EXPECTED = (0.65, 0.95)


def simulate(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    deck = (ROOT / "tests" / "cases" / "gain_hand.sp").read_text()
    deck = deck.replace("NETLIST", str(built("build/netlist/gain_cell.spice")))
    deck = sizing.substitute(deck, sizing.load(), source="gain_hand.sp")
    (tmp_path / "gain_hand.sp").write_text(deck)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "gain_hand.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    wanted = {"gm1_s", "gm3_s", "r1_ohm", "gm_1g_s"}
    if result.returncode != 0 or not wanted <= figures.keys():
        pytest.fail(f"ngspice did not give {sorted(wanted - figures.keys())}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures


def test_transconductance_against_hand_calculation(tmp_path):
    figures = simulate(tmp_path)
    hand = figures["gm1_s"] * figures["r1_ohm"] * figures["gm3_s"]
    ratio = figures["gm_1g_s"] / hand
    assert EXPECTED[0] < ratio < EXPECTED[1], (figures, hand, ratio)
