import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_script(cell, folder, sizing_path=None):
    """Run layout/CELL.py into folder with its own temporary folder; returns the run and the GDS path."""
    folder = Path(folder)
    temporary = folder / "klayout_tmp"
    temporary.mkdir(parents=True, exist_ok=True)
    output = folder / f"{cell}.gds"
    command = ["klayout", "-zz", "-r", f"layout/{cell}.py", "-rd", f"output={output}"]
    if sizing_path is not None:
        command += ["-rd", f"sizing={sizing_path}"]
    env = dict(os.environ, TMPDIR=str(temporary), KLAYOUT_PATH=str(KIT_KLAYOUT), PYTHONPATH=str(ROOT))
    run = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    return run, output


def build(cell, folder, sizing_path=None):
    run, output = run_script(cell, folder, sizing_path)
    if run.returncode != 0 or not output.is_file():
        pytest.fail(f"layout build of {cell} failed:\n{run.stdout}{run.stderr}")
    return output


def refused(cell, folder, sizing_path):
    """The script's error text for a sizing it must refuse; a run that writes a GDS fails the test."""
    run, output = run_script(cell, folder, sizing_path)
    assert not output.exists(), f"layout/{cell}.py wrote {output.name} for a sizing it should refuse"
    return run.stdout + run.stderr


def subcircuit_ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        match = re.match(rf"\.subckt\s+{cell}\s+(.*)", line, re.IGNORECASE)
        if match:
            return set(match.group(1).split())
    raise AssertionError(f"{netlist} has no .subckt {cell}")
