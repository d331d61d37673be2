"""Writes the fault patches that change design/sizing.json; rerun it whenever the sizing changes."""
import difflib
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SIZING = ROOT / "design" / "sizing.json"
FAULTS = ROOT / "tests" / "faults"
GENERATOR = "Written by tests/faults/sizing_patches.py from the committed design/sizing.json."

DAMPING_WIDTH = 16e-6      # about 12.5 ohm drawn with the least length
DAMPING_LENGTH = 0.5e-6
RINGING_LG = 5e-9          # H
SPIRAL_Q = 10              # the spirals' stated Q at 5 GHz


def first_stage_halved(data):
    cell = data["gain_cell"]
    for device in ("m1", "m2"):
        cell[f"{device}_w"] = cell[f"{device}_w"] / 2
    return ("Deliberate test bug: the first-stage devices M1 and M2 of every gain cell are drawn at half their\n"
            "sized width, with the same finger count, while bias_gen's replica keeps its size, so the first stages "
            "carry half\ntheir current and S21 must fall.\n")


def gate_damping_removed(data):
    data["gain_cell"].update(rg_w=DAMPING_WIDTH, rg_l=DAMPING_LENGTH)
    data["spirals"].update(lg=RINGING_LG, lg_r=round(2 * 3.141592653589793 * 5e9 * RINGING_LG / SPIRAL_Q, 6))
    return ("Deliberate test bug: the M4 gate damping resistor is drawn 16 um wide and 0.5 um long (about 12.5 ohm\n"
            "instead of the sized value) and Lg is 5 nH, so the loop of Lg, the M4 gate and the M3 drain rings and "
            "the kick bench must see it.\n")


def patch_text(name, change):
    text = SIZING.read_text()
    data = json.loads(text)
    header = change(data)
    faulty = json.dumps(data, indent=2) + "\n"
    diff = difflib.unified_diff(text.splitlines(keepends=True), faulty.splitlines(keepends=True),
                                "a/design/sizing.json", "b/design/sizing.json", n=3)
    return header + GENERATOR + "\n" + "".join(diff)


PATCHES = {"first_stage_halved": first_stage_halved, "gate_damping_removed": gate_damping_removed}

if __name__ == "__main__":
    for name, change in PATCHES.items():
        (FAULTS / f"{name}.patch").write_text(patch_text(name, change))
