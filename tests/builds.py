import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from conftest import ROOT

OTHER_BAND = {"low": 0.6e9, "high": 5e9, "points": 141, "noise": 2.4e9, "noise_index": 57, "p1db": 2.4e9,
              "rout_high": 25e9, "rout_points": 489}


class BuildError(RuntimeError):
    pass


def sized(data, sections=None, band=None):
    """A copy of a sizing with another section count or band."""
    copy = json.loads(json.dumps(data))
    if sections is not None:
        copy["lines"].update(sections=sections, other_sections=sections - 1)
    if band is not None:
        copy["band"] = dict(band)
    return copy


def write_sizing(folder, data):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def xschem_netlist(schematic, folder, top, rcfile=ROOT / "xschem" / "xschemrc"):
    """The schematic as xschem writes it, before the sizing is filled in; any non-zero exit fails."""
    schematic = Path(schematic)
    if shutil.which("xschem") is None:
        raise BuildError("xschem is not on this machine")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        ["xschem", "--rcfile", str(rcfile), "--tcl", f"set undo_type memory; set top_is_subckt {0 if top else 1}",
         "-n", "-s", "-q", "-x", "-o", str(folder), "-N", f"{schematic.stem}.spice", str(schematic)],
        cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    source = folder / f"{schematic.stem}.spice"
    if result.returncode != 0 or not source.is_file() or source.stat().st_size == 0:
        raise BuildError(f"xschem exited {result.returncode} on {schematic}:\n"
                         f"{result.stdout[-1000:]}{result.stderr[-1000:]}")
    return source


def fill(source, output, sizing_path):
    """`kunline netlist` as the Makefile runs it; returns its exit status and error text."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "kunline.cli", "netlist", str(source), "-o", str(output),
                             "--sizing", str(sizing_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    return result.returncode, result.stderr


def make_netlists(sizing_path, build):
    """`make netlists` of another sizing into its own build folder."""
    result = subprocess.run(["make", "--no-print-directory", "netlists", f"SIZING_FILE={sizing_path}",
                             f"BUILD={build}"], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise BuildError(f"make netlists failed for {sizing_path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return Path(build)
