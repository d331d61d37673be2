import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kunline import mirror, netlist, sizing

from conftest import built

ROOT = Path(__file__).resolve().parent.parent
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
CELL = "gate_term"
TIE_REACH = 20.0

# LAYERS
ACTIV, GATPOLY, PSD, NWELL, MIM = (1, 0), (5, 0), (14, 0), (31, 0), (36, 0)
METAL3 = (30, 0)
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
TEXT, PIN = 25, 2
PORTS = ["en", "gl", "in", "vdd", "vss"]


FIXTURES = ROOT / "tests" / "cases" / "gate_term"
RANGE = ["small", "large", "odd"]


def _refused_sizings(folder):
    """Sizing files that the script must refuse, by case name."""
    design = json.loads(sizing.DEFAULT_PATH.read_text())
    files = {"missing": folder / "none.json"}
    garbled = folder / "garbled.json"
    garbled.write_text(sizing.DEFAULT_PATH.read_text()[:200])
    files["garbled"] = garbled
    without = {key: value for key, value in design.items() if key != "gate_term"}
    files["no_section"] = folder / "no_section.json"
    files["no_section"].write_text(json.dumps(without))
    uneven = json.loads(json.dumps(design))
    uneven["gate_term"]["mn_w"] = 32.04e-6
    files["finger_width"] = folder / "finger_width.json"
    files["finger_width"].write_text(json.dumps(uneven))
    return files


REFUSED = {"missing": "does not exist", "garbled": "not valid JSON", "no_section": "no gate_term section",
           "finger_width": "mn_w over mn_ng gives fingers of 4.005 um"}


def _environment(folder):
    temporary = folder / "klayout_tmp"
    temporary.mkdir(exist_ok=True)
    return dict(os.environ, TMPDIR=str(temporary), KLAYOUT_PATH=str(KIT_KLAYOUT), PYTHONPATH=str(ROOT))


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """Every case drawn in one KLayout run: the design, the range fixtures and the refused sizings."""
    folder = tmp_path_factory.mktemp("gate_term")
    cases = {"design": str(sizing.DEFAULT_PATH)}
    cases.update({name: str(FIXTURES / f"{name}.json") for name in RANGE})
    cases.update({name: str(path) for name, path in _refused_sizings(folder).items()})
    listing = {name: {"sizing": path, "output": str(folder / f"{name}.gds")} for name, path in cases.items()}
    (folder / "cases.json").write_text(json.dumps(listing))
    results = folder / "results.json"
    run = subprocess.run(["klayout", "-zz", "-r", "tests/gate_term_builds.py", "-rd", f"cases={folder / 'cases.json'}",
                          "-rd", f"results={results}"], cwd=ROOT, env=_environment(folder), capture_output=True, text=True)
    if run.returncode != 0 or not results.is_file():
        pytest.fail(f"gate_term layout builds failed:\n{run.stdout}{run.stderr}")
    return folder, json.loads(results.read_text())


def drawn(builds, name):
    folder, results = builds
    if not results[name]["built"]:
        pytest.fail(f"gate_term layout of {name} failed: {results[name]['trace']}")
    return folder / f"{name}.gds"


@pytest.fixture(scope="module")
def gds(builds):
    return drawn(builds, "design")


@pytest.fixture(scope="module")
def design():
    return sizing.load()["gate_term"]


def region(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# CHECKS ON THE BUILT LAYOUT
def port_errors(path, ports):
    """Ports without a label on metal in the top cell, or whose label has no pin box or no metal under it."""
    layout, cell = mirror.read(path, CELL)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT or info.layer not in METALS:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((info.layer, shape.text.trans.disp))
    errors = []
    for port in ports:
        if port not in found:
            errors.append(f"{port} has no label on metal")
            continue
        for layer, point in found[port]:
            probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            pins = layout.find_layer(layer, PIN)
            top_pins = db.Region(cell.shapes(pins)) if pins is not None else db.Region()
            if top_pins.interacting(db.Region(probe)).is_empty():
                errors.append(f"{port} on {METALS[layer]} has no pin box")
            if region(cell, layout, (layer, 0)).interacting(db.Region(probe)).is_empty():
                errors.append(f"{port} on {METALS[layer]} lies on no metal")
    return errors


def _distance(point, box):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return math.hypot(dx, dy)


def tie_reaches(path):
    """Farthest corner of every transistor's active area from the nearest tie of its own well, in um.

    A tie is an active area without gate poly. Wells are told apart by NWell, so an NMOS pairs with
    pSD ties outside NWell and a PMOS with ties inside NWell that have no pSD.
    """
    layout, cell = mirror.read(path, CELL)
    activ = region(cell, layout, ACTIV)
    gates = region(cell, layout, GATPOLY)
    implant = region(cell, layout, PSD)
    well = region(cell, layout, NWELL)
    devices = activ.interacting(gates)
    ties = activ - devices
    substrate_ties = (ties & implant) - well
    well_ties = (ties & well) - implant
    reaches = []
    for polygon in devices.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        in_well = not well.interacting(db.Region(polygon)).is_empty()
        candidates = [tie.bbox().to_dtype(layout.dbu) for tie in (well_ties if in_well else substrate_ties).each()]
        if not candidates:
            raise mirror.LayoutError(f"no {'NWell' if in_well else 'substrate'} tie for the device at {box}")
        corners = [box.p1, box.p2, db.DPoint(box.left, box.top), db.DPoint(box.right, box.bottom)]
        reaches.append(max(min(_distance(corner, tie) for tie in candidates) for corner in corners))
    if not reaches:
        raise mirror.LayoutError(f"layout {path} holds no transistor")
    return reaches


def without_capacitors(path, folder):
    """A copy of the layout without its cmim instances."""
    layout, cell = mirror.read(path, CELL)
    for instance in list(cell.each_inst()):
        if instance.cell.name.startswith("cmim"):
            instance.delete()
    copy = folder / "without_capacitors.gds"
    layout.write(str(copy))
    return copy


def capacitor_boxes(path):
    layout, cell = mirror.read(path, CELL)
    return [instance.dbbox() for instance in cell.each_inst() if instance.cell.name.startswith("cmim")]


def capacitors_pair_up(boxes, tolerance=0.005):
    """Whether every capacitor has a mirror image among the others, or is its own, within `tolerance` um."""
    return all(any(abs(box.left + other.right) <= tolerance + 1e-9 and abs(box.right + other.left) <= tolerance + 1e-9
                   and abs(box.bottom - other.bottom) < 1e-9 for other in boxes) for box in boxes)


def gate_count(path):
    layout, cell = mirror.read(path, CELL)
    return (region(cell, layout, GATPOLY) & region(cell, layout, ACTIV)).count()


def mim_area(path):
    layout, cell = mirror.read(path, CELL)
    return region(cell, layout, MIM).area() * layout.dbu ** 2


def fixture(name):
    return sizing.load(FIXTURES / f"{name}.json")["gate_term"]


# THE BUILT CELL
def test_every_port_of_the_subcircuit_is_labelled_with_a_pin(gds):
    ports = netlist.read_subcircuit(built("build/netlist/gate_term.spice"), CELL).ports
    assert sorted(ports) == PORTS
    assert port_errors(gds, ports) == []


def test_every_transistor_lies_within_reach_of_its_tie(gds):
    reaches = tie_reaches(gds)
    assert len(reaches) == 4                      # MF, MN and both halves of MP
    assert max(reaches) <= TIE_REACH


def test_cell_is_mirror_symmetric_apart_from_the_capacitor_offset(gds, tmp_path, design):
    result = mirror.asymmetry(without_capacitors(gds, tmp_path), CELL)
    assert result.layers == {}
    assert result.labels == []
    boxes = capacitor_boxes(gds)
    assert len(boxes) == design["cc_m"]
    assert capacitors_pair_up(boxes)


def test_devices_follow_the_sizing(gds, design):
    assert gate_count(gds) == design["mn_ng"] + design["mp_ng"] + design["mf_ng"]
    assert mim_area(gds) == pytest.approx(design["cc_m"] * (design["cc_w"] * 1e6) ** 2, rel=1e-6)


@pytest.mark.parametrize("port", ["vdd", "vss"])
def test_supply_straps_are_wide_and_reach_both_side_edges(gds, port):
    layout, cell = mirror.read(gds, CELL)
    label = next(shape.text for shape in cell.shapes(layout.find_layer(30, TEXT)).each()
                 if shape.is_text() and shape.text.string == port)
    probe = db.Region(db.Box(label.trans.disp.x - 1, label.trans.disp.y - 1, label.trans.disp.x + 1,
                             label.trans.disp.y + 1))
    strap = region(cell, layout, METAL3).interacting(probe).bbox().to_dtype(layout.dbu)
    outline = cell.dbbox()
    assert strap.height() >= 2.0
    assert strap.left == pytest.approx(outline.left) and strap.right == pytest.approx(outline.right)


# THE RANGE OF THE SIZER'S TERMINATION GRID
def test_fixture_folder_holds_exactly_the_range_sizings():
    assert sorted(path.stem for path in FIXTURES.glob("*.json")) == sorted(RANGE)


@pytest.mark.parametrize("name", RANGE)
def test_range_sizing_builds_with_every_port_and_tie(builds, name):
    path = drawn(builds, name)
    assert port_errors(path, PORTS) == []
    assert max(tie_reaches(path)) <= TIE_REACH
    cell = fixture(name)
    assert gate_count(path) == cell["mn_ng"] + cell["mp_ng"] + cell["mf_ng"]
    assert mim_area(path) == pytest.approx(cell["cc_m"] * (cell["cc_w"] * 1e6) ** 2, rel=1e-6)
    assert len(capacitor_boxes(path)) == cell["cc_m"] and capacitors_pair_up(capacitor_boxes(path))


@pytest.mark.parametrize("name", ["small", "large"])
def test_even_finger_counts_keep_the_mirror_symmetry(builds, tmp_path, name):
    result = mirror.asymmetry(without_capacitors(drawn(builds, name), tmp_path), CELL)
    assert result.layers == {} and result.labels == []


def test_odd_finger_counts_break_only_the_strip_wiring(builds, tmp_path):
    result = mirror.asymmetry(without_capacitors(drawn(builds, "odd"), tmp_path), CELL)
    assert set(result.layers) == {(8, 0), (19, 0), (10, 0), (40, 0)}
    assert result.labels == []


def test_six_capacitors_stand_in_two_columns(builds):
    boxes = capacitor_boxes(drawn(builds, "large"))
    assert sorted({box.left < 0 for box in boxes}) == [False, True]
    assert capacitors_pair_up(boxes)


def test_capacitors_without_a_twin_are_found():
    boxes = [db.DBox(-10, 0, -1, 9), db.DBox(1, 0, 10, 9)]
    assert capacitors_pair_up(boxes)
    assert capacitors_pair_up([db.DBox(-4.5, 0, 4.505, 9)])
    assert not capacitors_pair_up([db.DBox(-4.5, 0, 4.51, 9)])
    assert not capacitors_pair_up([boxes[0], db.DBox(1, 0.5, 10, 9.5)])
    assert not capacitors_pair_up([db.DBox(1, 0, 10, 9), db.DBox(-10.01, 0, -1, 9)])


# THE CHECKS THEMSELVES
def _copy_with(path, folder, change):
    copy = folder / "changed.gds"
    shutil.copy(path, copy)
    layout = db.Layout()
    layout.read(str(copy))
    change(layout, layout.cell(CELL))
    layout.write(str(copy))
    return copy


def test_label_without_pin_box_is_found(gds, tmp_path):
    def strip(layout, cell):
        cell.shapes(layout.find_layer(8, PIN)).clear()
    errors = port_errors(_copy_with(gds, tmp_path, strip), ["en", "gl", "vss"])
    assert errors == ["en on Metal1 has no pin box", "gl on Metal1 has no pin box"]


def test_label_off_its_metal_is_found(gds, tmp_path):
    def move(layout, cell):
        for shape in cell.shapes(layout.find_layer(8, TEXT)).each():
            if shape.text.string == "en":
                shape.text = db.Text("en", db.Trans(db.Vector(-10_000_000, 0)))
                cell.shapes(layout.find_layer(8, PIN)).insert(db.Box(-10_000_200, -200, -9_999_800, 200))
    assert port_errors(_copy_with(gds, tmp_path, move), ["en"]) == ["en on Metal1 lies on no metal"]


def test_missing_port_label_is_found(gds):
    assert port_errors(gds, ["in", "pd"]) == ["pd has no label on metal"]


def _tie_case(folder, tie_left):
    """An NMOS active of 1 x 1 um at the origin and a substrate tie of 1 x 1 um starting at tie_left."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    activ = layout.layer(*ACTIV)
    cell.shapes(activ).insert(db.DBox(0, 0, 1, 1))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.DBox(0.4, -0.2, 0.6, 1.2))
    cell.shapes(activ).insert(db.DBox(tie_left, 0, tie_left + 1, 1))
    cell.shapes(layout.layer(*PSD)).insert(db.DBox(tie_left - 0.1, -0.1, tie_left + 1.1, 1.1))
    path = folder / f"tie_{tie_left:g}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("tie_left, within", [(20.0, True), (20.005, False), (-20.0, True), (-20.005, False)])
def test_tie_reach_just_past_the_limit(tmp_path, tie_left, within):
    reach = max(tie_reaches(_tie_case(tmp_path, tie_left)))
    assert (reach <= TIE_REACH) is within


@pytest.mark.parametrize("first, second", [(5.0, -31.0), (-31.0, 5.0)])
def test_tie_reach_takes_the_nearest_tie(tmp_path, first, second):
    path = _tie_case(tmp_path, first)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    cell.shapes(layout.find_layer(*ACTIV)).insert(db.DBox(second, 0, second + 1, 1))
    cell.shapes(layout.find_layer(*PSD)).insert(db.DBox(second - 0.1, -0.1, second + 1.1, 1.1))
    layout.write(str(path))
    assert tie_reaches(path) == [pytest.approx(5.0)]


def test_worst_corner_of_each_device_is_taken(tmp_path):
    path = _tie_case(tmp_path, 3.0)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    cell.shapes(layout.find_layer(*ACTIV)).insert(db.DBox(0, 10, 1, 11))
    cell.shapes(layout.find_layer(*GATPOLY)).insert(db.DBox(0.4, 9.8, 0.6, 11.2))
    layout.write(str(path))
    assert sorted(tie_reaches(path)) == [pytest.approx(3.0), pytest.approx(math.hypot(3.0, 10.0))]


def test_pmos_does_not_count_a_substrate_tie(gds, tmp_path):
    def drop_well_ties(layout, cell):
        activ, implant, well = (layout.find_layer(*layer) for layer in (ACTIV, PSD, NWELL))
        ties = (db.Region(cell.begin_shapes_rec(activ)) & db.Region(cell.begin_shapes_rec(well))) \
            - db.Region(cell.begin_shapes_rec(implant))
        cell.flatten(True)
        remaining = db.Region(cell.shapes(activ)) - ties
        cell.shapes(activ).clear()
        cell.shapes(activ).insert(remaining)
    with pytest.raises(mirror.LayoutError, match="no NWell tie"):
        tie_reaches(_copy_with(gds, tmp_path, drop_well_ties))


def test_layout_without_transistors_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell(CELL)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(mirror.LayoutError, match="holds no transistor"):
        tie_reaches(path)


@pytest.mark.parametrize("check", [tie_reaches, lambda path: port_errors(path, ["in"]), capacitor_boxes])
def test_missing_layout_fails(tmp_path, check):
    with pytest.raises(mirror.LayoutError, match="does not exist"):
        check(tmp_path / "none.gds")


@pytest.mark.parametrize("check", [tie_reaches, lambda path: port_errors(path, ["in"]), capacitor_boxes])
def test_garbled_layout_fails(tmp_path, check):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a gds stream")
    with pytest.raises(mirror.LayoutError, match="cannot be read"):
        check(path)


# SIZINGS THAT THE SCRIPT REFUSES
@pytest.mark.parametrize("name", REFUSED)
def test_sizing_that_cannot_be_drawn_is_refused(builds, name):
    folder, results = builds
    assert not results[name]["built"]
    assert REFUSED[name] in results[name]["message"]
    assert not (folder / f"{name}.gds").exists()


def test_refused_sizing_stops_the_script_with_an_error(tmp_path):
    output = tmp_path / "gate_term.gds"
    run = subprocess.run(["klayout", "-zz", "-r", "layout/gate_term.py", "-rd", f"output={output}",
                          "-rd", f"sizing={_refused_sizings(tmp_path)['finger_width']}"],
                         cwd=ROOT, env=_environment(tmp_path), capture_output=True, text=True)
    assert run.returncode != 0
    assert REFUSED["finger_width"] in run.stdout + run.stderr
    assert not output.exists()
