import importlib.util
import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kunline import mirror, sizing

from test_netlist import GAIN_CELL_PORTS

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "cases" / "sizings"
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# SIZER RANGES (um, fingers)
RANGES = {
    "m1_ng": (6, 32), "m3_ng": (6, 32),
    "r1_w": (2, 10), "r1_l": (0.5, 8),
    "rb_w": (0.5, 1), "rb_l": (2, 20),
    "rg_w": (1, 4), "rg_l": (0.5, 4),
    "cc_w": (10, 35),
}
FINGER_WIDTH = 4.0
LENGTH = 0.13

# Each build takes a few seconds, so only the four corners of the transistor ranges are drawn here.
BUILT = ["smallest", "largest", "small_first", "large_first"]
NAMES = BUILT + ["large_passives", "small_passives"]

ACTIV, GATPOLY, MIM, METAL5, VIA4 = (1, 0), (5, 0), (36, 0), (67, 0), (66, 0)


def fixture(name):
    return sizing.load(FIXTURES / f"{name}.json")["gain_cell"]


def build(tmp_path, sizing_path):
    temporary = tmp_path / "klayout_tmp"
    temporary.mkdir()
    output = tmp_path / "gain_cell.gds"
    env = dict(os.environ, TMPDIR=str(temporary), KLAYOUT_PATH=str(KIT_KLAYOUT), PYTHONPATH=str(ROOT))
    run = subprocess.run(["klayout", "-zz", "-r", "layout/gain_cell.py",
                          "-rd", f"output={output}", "-rd", f"sizing={sizing_path}"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    if run.returncode != 0 or not output.is_file():
        pytest.fail(f"layout build for {sizing_path.name} failed:\n{run.stdout}{run.stderr}")
    return output


def region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("gain_cell")
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region(), layout.dbu
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes, layout.dbu


def load_draw_module():
    spec = importlib.util.spec_from_file_location("layout_draw", ROOT / "layout" / "draw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# FIXTURES
def test_fixture_folder_holds_exactly_the_named_sizings():
    assert sorted(path.stem for path in FIXTURES.glob("*.json")) == sorted(NAMES)


def _in_microns(cell, key):
    return cell[key] if key.endswith("_ng") else cell[key] * 1e6


def outside_ranges(cell):
    """Keys whose value lies outside the sizer's range, or breaks its pairing of devices."""
    keys = [key for key, (low, high) in RANGES.items() if not low - 1e-9 <= _in_microns(cell, key) <= high + 1e-9]
    for device, twin in (("m2", "m1"), ("m4", "m3")):
        if cell[f"{device}_ng"] != cell[f"{twin}_ng"]:
            keys.append(f"{device}_ng")
    for device in ("m1", "m2", "m3", "m4"):
        if abs(cell[f"{device}_w"] * 1e6 - FINGER_WIDTH * cell[f"{device}_ng"]) > 1e-6:
            keys.append(f"{device}_w")
        if abs(cell[f"{device}_l"] * 1e6 - LENGTH) > 1e-6:
            keys.append(f"{device}_l")
    if abs(cell["cc_l"] - cell["cc_w"]) > 1e-12:
        keys.append("cc_l")
    return keys


@pytest.mark.parametrize("name", NAMES)
def test_fixture_lies_inside_the_ranges(name):
    assert outside_ranges(fixture(name)) == []


def _moved(key, value):
    cell = dict(fixture("smallest"))
    if key.endswith("_ng"):
        device = key[:2]
        twin = {"m1": "m2", "m3": "m4"}[device]
        for name in (device, twin):
            cell[f"{name}_ng"] = value
            cell[f"{name}_w"] = FINGER_WIDTH * value * 1e-6
    else:
        cell[key] = value * 1e-6
        if key == "cc_w":
            cell["cc_l"] = cell["cc_w"]
    return cell


@pytest.mark.parametrize("key", RANGES)
def test_value_just_past_a_limit_is_outside(key):
    low, high = RANGES[key]
    step = 1 if key.endswith("_ng") else 0.005
    assert outside_ranges(_moved(key, low)) == []
    assert outside_ranges(_moved(key, high)) == []
    assert key in outside_ranges(_moved(key, low - step))
    assert key in outside_ranges(_moved(key, high + step))


@pytest.mark.parametrize("change, key", [
    ({"m2_ng": 7, "m2_w": 28e-6}, "m2_ng"),
    ({"m3_w": 25e-6}, "m3_w"),
    ({"m4_l": 0.15e-6}, "m4_l"),
    ({"cc_l": 11e-6}, "cc_l"),
])
def test_broken_pairing_is_outside(change, key):
    assert outside_ranges({**fixture("smallest"), **change}) == [key]


def test_built_fixtures_reach_both_ends_of_every_range():
    cells = [fixture(name) for name in BUILT]
    for key, (low, high) in RANGES.items():
        values = [_in_microns(cell, key) for cell in cells]
        assert min(values) == pytest.approx(low), key
        assert max(values) == pytest.approx(high), key


# BUILDS
@pytest.mark.parametrize("name", BUILT)
def test_extreme_sizing_builds_symmetric_with_every_port(tmp_path, name):
    gds = build(tmp_path, FIXTURES / f"{name}.json")
    result = mirror.asymmetry(gds, "gain_cell")
    assert result.layers == {}
    assert result.labels == []
    assert mirror.labels(gds, "gain_cell") == set(GAIN_CELL_PORTS)

    # The drawing must follow the fixture, not design/sizing.json.
    cell = fixture(name)
    activ, _ = region(gds, ACTIV)
    gates, _ = region(gds, GATPOLY)
    assert (gates & activ).count() == 2 * cell["m1_ng"] + 4 * cell["m3_ng"]
    mim, dbu = region(gds, MIM)
    assert mim.area() * dbu ** 2 == pytest.approx(2 * (cell["cc_w"] * 1e6) ** 2)

    # Each bottom plate must be reached from the M3 gate route below it.
    metal5, _ = region(gds, METAL5)
    via4, _ = region(gds, VIA4)
    plates = list(metal5.interacting(mim).each())
    assert len(plates) == 2
    for plate in plates:
        assert via4.interacting(db.Region(plate)).count() > 0


# AXIS RULES
@pytest.mark.parametrize("name", NAMES)
def test_fixture_keeps_the_axis_rules(name):
    assert load_draw_module().axis_errors(fixture(name)) == []


@pytest.mark.parametrize("first, second, wrong", [
    (6, 6, []), (32, 32, []), (7, 7, ["m1_ng", "m2_ng"]), (31, 31, ["m1_ng", "m2_ng"]),
    (7, 6, ["m1_ng"]), (6, 7, ["m2_ng"]),
])
def test_odd_first_stage_fingers_break_the_axis(first, second, wrong):
    cell = {**fixture("smallest"), "m1_ng": first, "m2_ng": second}
    errors = load_draw_module().axis_errors(cell)
    assert [error.split()[0] for error in errors] == wrong


@pytest.mark.parametrize("width, fits", [(2.0, True), (8.17, True), (10.0, True), (8.165, False), (2.005, False),
                                         (9.995, False)])
def test_r1_width_must_centre_on_the_grid(width, fits):
    cell = {**fixture("smallest"), "r1_w": width * 1e-6}
    wrong = [error.split()[0] for error in load_draw_module().axis_errors(cell)]
    assert wrong == ([] if fits else ["r1_w"])


def test_axis_rules_need_every_key():
    cell = dict(fixture("smallest"))
    del cell["m2_ng"]
    with pytest.raises(KeyError):
        load_draw_module().axis_errors(cell)


# SIZING FILE OPTION
def test_sizing_option_defaults_to_the_design(monkeypatch):
    assert sizing.DEFAULT_PATH == ROOT / "design" / "sizing.json"
    draw = load_draw_module()
    monkeypatch.setattr(sizing, "DEFAULT_PATH", FIXTURES / "largest.json")
    assert draw.load_sizing()["gain_cell"]["m1_ng"] == 32


def test_sizing_option_reads_the_given_file():
    draw = load_draw_module()
    assert draw.load_sizing(str(FIXTURES / "largest.json"))["gain_cell"]["m1_ng"] == 32


def test_missing_sizing_file_fails(tmp_path):
    draw = load_draw_module()
    with pytest.raises(sizing.SizingError, match="does not exist"):
        draw.load_sizing(str(tmp_path / "none.json"))


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    text = (FIXTURES / "smallest.json").read_text()
    path.write_text(text[: len(text) // 2])
    draw = load_draw_module()
    with pytest.raises(sizing.SizingError, match="not valid JSON"):
        draw.load_sizing(str(path))


def test_fixture_without_a_key_fails(tmp_path):
    data = json.loads((FIXTURES / "smallest.json").read_text())
    del data["gain_cell"]["rg_l"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    draw = load_draw_module()
    with pytest.raises(sizing.SizingError, match="misses rg_l"):
        draw.load_sizing(str(path))
