import copy
import importlib.util
import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kunline import mirror, netlist, sizing, ties

from conftest import built

ROOT = Path(__file__).resolve().parent.parent
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def _script():
    spec = importlib.util.spec_from_file_location("bias_gen_layout", ROOT / "layout" / "bias_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _build(folder, sizing_path):
    temporary = folder / "klayout_tmp"
    temporary.mkdir(exist_ok=True)
    output = folder / "bias_gen.gds"
    env = dict(os.environ, TMPDIR=str(temporary), KLAYOUT_PATH=str(KIT_KLAYOUT), PYTHONPATH=str(ROOT))
    run = subprocess.run(["klayout", "-zz", "-r", "layout/bias_gen.py",
                          "-rd", f"output={output}", "-rd", f"sizing={sizing_path}"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    return run, output


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_gen")
    run, output = _build(folder, sizing.DEFAULT_PATH)
    if run.returncode != 0 or not output.is_file():
        pytest.fail(f"bias_gen layout build failed:\n{run.stdout}{run.stderr}")
    return output


@pytest.fixture(scope="module")
def script():
    return _script()


@pytest.fixture
def cell():
    return copy.deepcopy(sizing.load(sizing.DEFAULT_PATH)["bias_gen"])


# PORTS AND SUPPLY STRAPS
def _labels(path):
    layout, top = mirror.read(path, "bias_gen")
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != mirror.LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, info.layer, shape.text.trans.disp))
    return layout, top, found


def _covers(layout, top, layer, datatype, point):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    return [shape.bbox() for shape in top.shapes(index).each_overlapping(probe)]


def test_every_port_is_labelled_on_metal_with_a_pin(gds):
    ports = netlist.read_subcircuit(built("build/netlist/bias_gen.spice"), "bias_gen").ports
    layout, top, labels = _labels(gds)
    assert sorted(name for name, _, _ in labels) == sorted(ports)
    for name, layer, point in labels:
        assert _covers(layout, top, layer, 0, point), f"{name} is not on drawn metal"
        assert _covers(layout, top, layer, 2, point), f"{name} has no pin box"


@pytest.mark.parametrize("net", ["vdd", "vss"])
def test_supply_strap_is_wide_and_reaches_both_edges(gds, net):
    layout, top, labels = _labels(gds)
    (layer, point), = [(layer, point) for name, layer, point in labels if name == net]
    straps = _covers(layout, top, layer, 0, point)
    outline = top.bbox()
    assert any(strap.width() * layout.dbu >= 2.0 and strap.bottom == outline.bottom and strap.top == outline.top
               for strap in straps)


def test_every_active_is_within_reach_of_its_tie(gds):
    assert ties.unreached(gds, "bias_gen") == []


# MATCHED ARRANGEMENTS
def test_unit_device_sits_in_the_centre_of_the_ratio_device(script, cell):
    pieces = script.centroid_pair(cell, "nmos", "MA", "MB", ("na", "nref", "vss"), ("nbd", "nref", "nb"), "ma", "mb")
    assert [piece.name for piece in pieces] == ["dummy", "MB", "MA", "MB", "dummy"]
    assert pieces[1].fingers == pieces[3].fingers == cell["mb_ng"] // 2
    assert pieces[2].fingers == cell["ma_ng"]
    assert pieces[0].finger_width == pieces[1].finger_width


@pytest.mark.parametrize("fingers, left, right", [(7, 3, 4), (2, 1, 1)])
def test_odd_ratio_fingers_are_split_as_evenly_as_they_can(script, cell, fingers, left, right):
    cell["mb_w"] = cell["mb_w"] / cell["mb_ng"] * fingers
    cell["mb_ng"] = fingers
    pieces = script.centroid_pair(cell, "nmos", "MA", "MB", ("na", "nref", "vss"), ("nbd", "nref", "nb"), "ma", "mb")
    assert (pieces[1].fingers, pieces[3].fingers) == (left, right)


def test_single_ratio_finger_cannot_surround_the_unit(script, cell):
    cell["mb_w"], cell["mb_ng"] = cell["mb_w"] / cell["mb_ng"], 1
    with pytest.raises(RuntimeError, match="MB has 1 finger"):
        script.centroid_pair(cell, "nmos", "MA", "MB", ("na", "nref", "vss"), ("nbd", "nref", "nb"), "ma", "mb")


def test_mirror_order_is_symmetric_with_the_reference_in_the_middle(script):
    outputs = {"mp1": 12, "mpb": 4, "mpa": 4, "mp3": 6}
    names = script.mirror_order(outputs, centre={"mpb", "mpa"})
    assert names == names[::-1]
    middle = len(names) // 2
    assert set(names[middle - 4:middle + 4]) == {"mpb", "mpa"}
    for name, units in outputs.items():
        assert names.count(name) == units


def test_odd_unit_count_is_refused(script):
    with pytest.raises(RuntimeError, match="odd unit counts for mp3"):
        script.mirror_order({"mpb": 4, "mp3": 5}, centre={"mpb"})


def test_mirror_array_is_symmetric_about_the_reference(script, cell):
    pieces = script.pmos_array(cell)
    names = [piece.name for piece in pieces]
    drains = pieces[names.index("mirror")].strips[1::2]
    assert drains == drains[::-1]
    middle = len(drains) // 2
    reference = cell["mpb_ng"] // 4 * 2 + cell["mpa_ng"] // 4 * 2
    assert set(drains[middle - reference // 2:middle + reference // 2]) == {"pg", "nref"}
    assert names[0] == names[-1] == "dummy"
    singles = names[1:names.index("mirror")]
    twins = names[names.index("mirror") + 1:-1][::-1]
    odd = sum(cell[f"{name}_ng"] % 2 for name in ("mpb", "mpa", "mp1", "mp3", "mpc1", "mpc2", "mpdet"))
    assert len(singles) == len(twins)
    assert sum(left != right for left, right in zip(singles, twins)) <= (odd + 1) // 2


@pytest.mark.parametrize("fingers", [8, 9, 10, 11])
def test_every_finger_of_an_output_is_drawn_once(script, cell, fingers):
    cell["mp3_w"] = cell["mp3_w"] / cell["mp3_ng"] * fingers
    cell["mp3_ng"] = fingers
    counted = {}
    for piece in script.pmos_array(cell):
        for index in range(piece.fingers):
            for net in {piece.strips[index], piece.strips[index + 1]} - {"vdd"}:
                counted[net] = counted.get(net, 0) + 1
    nets = {"mpb": "pg", "mpa": "nref", "mp1": "gl", "mp3": "vb3", "mpc1": "vc1", "mpc2": "vc2", "mpdet": "y"}
    assert counted == {net: cell[f"{name}_ng"] for name, net in nets.items()}


def test_mirror_devices_of_unequal_fingers_are_refused(script, cell):
    cell["mp1_w"] *= 1.25
    with pytest.raises(RuntimeError, match="share one finger width"):
        script.pmos_array(cell)


# REFUSED SIZINGS
def test_missing_sizing_stops_the_build(tmp_path):
    run, output = _build(tmp_path, tmp_path / "none.json")
    assert run.returncode != 0 and not output.exists()


def test_garbled_sizing_stops_the_build(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{ not json")
    run, output = _build(tmp_path, path)
    assert run.returncode != 0 and not output.exists()


@pytest.mark.parametrize("value, number, message", [("msd_w", 0.2e-6, "msd_w gives MSD fingers of 0.2 um"),
                                                    ("cgl_w", 400e-6, "cgl_w is 400 um, wider than")])
def test_sizing_that_does_not_fit_names_its_value(tmp_path, value, number, message):
    data = json.loads(sizing.DEFAULT_PATH.read_text())
    data["bias_gen"][value] = number
    if value == "cgl_w":
        data["bias_gen"]["cgl_l"] = number
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    run, output = _build(tmp_path, path)
    assert run.returncode != 0 and not output.exists()
    assert message in run.stdout + run.stderr


# TIE REACH
def _wells(tmp_path, devices, tie_boxes, kind):
    """A cell with one well kind's ties and devices, boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias_gen")
    activ, implant, nwell = (layout.layer(*layer) for layer in (ACTIV, PSD, NWELL))
    if kind == "P+ in NWell":
        top.shapes(nwell).insert(db.DBox(-5, -60, 6, 60))
    for box in tie_boxes:
        top.shapes(activ).insert(db.DBox(*box))
        if kind == "N+ in PWell":
            top.shapes(implant).insert(db.DBox(*box))
    for box in devices:
        top.shapes(activ).insert(db.DBox(*box))
        if kind == "P+ in NWell":
            top.shapes(implant).insert(db.DBox(*box))
    path = tmp_path / "wells.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kind", ["N+ in PWell", "P+ in NWell"])
@pytest.mark.parametrize("far_edge, found", [(20.05, True), (19.95, False)])
def test_tie_reach_limit(tmp_path, kind, far_edge, found):
    path = _wells(tmp_path, [(0, far_edge - 1, 1, far_edge)], [(0, -1, 1, 0)], kind)
    result = ties.unreached(path, "bias_gen")
    assert bool(result) is found
    if found:
        assert result[0].kind == kind
        assert result[0].outside == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("kind", ["N+ in PWell", "P+ in NWell"])
@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_ties_counts(tmp_path, kind, order):
    near, far = (0, -1, 1, 0), (0, -40, 1, -39)
    path = _wells(tmp_path, [(0, 18.5, 1, 19.5)], [near, far][::order], kind)
    assert ties.unreached(path, "bias_gen") == []


def test_device_without_any_tie_is_found(tmp_path):
    path = _wells(tmp_path, [(0, 0, 1, 1)], [], "P+ in NWell")
    assert [item.kind for item in ties.unreached(path, "bias_gen")] == ["P+ in NWell"]


def test_missing_layout_fails_the_tie_check(tmp_path):
    with pytest.raises(mirror.LayoutError, match="does not exist"):
        ties.unreached(tmp_path / "none.gds", "bias_gen")


def test_garbled_layout_fails_the_tie_check(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a gds stream")
    with pytest.raises(mirror.LayoutError, match="cannot be read"):
        ties.unreached(path, "bias_gen")


def test_layout_without_the_cell_fails_the_tie_check(gds):
    with pytest.raises(mirror.LayoutError, match="no cell nokit_cell"):
        ties.unreached(gds, "nokit_cell")
