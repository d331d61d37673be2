import copy
import importlib.util
import json

import klayout.db as db
import pytest

from kunline import layout_checks, mirror, sizing

from conftest import ROOT, built
from passive_layouts import build, refused, subcircuit_ports

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def _script():
    spec = importlib.util.spec_from_file_location("bias_gen_layout", ROOT / "layout" / "bias_gen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build("bias_gen", tmp_path_factory.mktemp("bias_gen"))


@pytest.fixture(scope="module")
def script():
    return _script()


@pytest.fixture
def cell():
    return copy.deepcopy(sizing.load(sizing.DEFAULT_PATH)["bias_gen"])


# PORTS, STRAPS AND TIES
def test_every_port_is_labelled_on_a_pin(gds):
    ports = subcircuit_ports(built("build/netlist/bias_gen.spice"), "bias_gen")
    assert mirror.labels(gds, "bias_gen") == ports
    assert layout_checks.unpinned_labels(gds, "bias_gen") == []


@pytest.mark.parametrize("net", ["vdd", "vss"])
def test_supply_strap_is_wide_and_reaches_both_edges(gds, net):
    layout, top = mirror.read(gds, "bias_gen")
    index = layout.find_layer(50, 25)
    point, = [shape.text.trans.disp for shape in top.shapes(index).each()
              if shape.is_text() and shape.text.string == net]
    probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    straps = [shape.bbox() for shape in top.shapes(layout.find_layer(50, 0)).each_overlapping(probe)]
    outline = top.bbox()
    assert any(strap.width() * layout.dbu >= 2.0 and strap.bottom == outline.bottom and strap.top == outline.top
               for strap in straps)


@pytest.mark.parametrize("net, prefix", [("gl", "cgl"), ("vb3", "cb3"), ("vc1", "cc1"), ("vc2", "cc2")])
def test_bypass_array_is_one_topmetal1_plate_with_its_port(gds, net, prefix):
    layout, top = mirror.read(gds, "bias_gen")
    point, = [shape.text.trans.disp for shape in top.shapes(layout.find_layer(126, 25)).each()
              if shape.is_text() and shape.text.string == net]
    plates = db.Region(top.begin_shapes_rec(layout.find_layer(126, 0)))
    plates.merge()
    plate = plates.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    squares = db.Region(top.begin_shapes_rec(layout.find_layer(36, 0))).interacting(plate)
    data = sizing.load(sizing.DEFAULT_PATH)["bias_gen"]
    side = round(data[f"{prefix}_w"] * 1e9)
    assert squares.count() == data[f"{prefix}_m"]
    assert all(square.bbox().width() == side for square in squares.each())


def test_every_device_is_within_reach_of_its_tie(gds):
    for reaches in (layout_checks.tie_reach(gds, "bias_gen"), layout_checks.nwell_tie_reach(gds, "bias_gen")):
        assert reaches
        assert reaches[0][1] <= layout_checks.TIE_REACH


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
def _sizing(tmp_path, change):
    data = json.loads(sizing.DEFAULT_PATH.read_text())
    change(data["bias_gen"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def test_missing_sizing_stops_the_build(tmp_path):
    assert "none.json" in refused("bias_gen", tmp_path, tmp_path / "none.json")


def test_garbled_sizing_stops_the_build(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{ not json")
    assert refused("bias_gen", tmp_path, path)


def test_narrow_finger_is_refused_by_name(tmp_path):
    path = _sizing(tmp_path, lambda cell: cell.update(msd_w=0.2e-6))
    assert "msd_w gives MSD fingers of 0.2 um" in refused("bias_gen", tmp_path, path)


def test_capacitor_wider_than_the_cell_is_refused_by_name(tmp_path):
    path = _sizing(tmp_path, lambda cell: cell.update(cgl_w=400e-6, cgl_l=400e-6))
    assert "cgl_w is 400 um, wider than" in refused("bias_gen", tmp_path, path)


def test_array_too_long_for_one_shelf_is_refused_by_name(tmp_path):
    path = _sizing(tmp_path, lambda cell: cell.update(cgl_m=7))
    assert "cgl_m = 7 squares of 45.12 um do not fit one shelf" in refused("bias_gen", tmp_path, path)


# NWELL TIE REACH
def _well(tmp_path, bodies, ties):
    """One NWell holding P+ bodies and N+ ties, boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    activ, implant, nwell = (layout.layer(*layer) for layer in (ACTIV, PSD, NWELL))
    top.shapes(nwell).insert(db.DBox(-5, -60, 40, 60))
    for box in ties:
        top.shapes(activ).insert(db.DBox(*box))
    for box in bodies:
        top.shapes(activ).insert(db.DBox(*box))
        top.shapes(implant).insert(db.DBox(*box))
    path = tmp_path / "well.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("gap, within", [(19.99, True), (20.01, False)])
def test_pmos_just_past_the_nwell_tie_reach(tmp_path, gap, within):
    path = _well(tmp_path, [(0, gap - 1, 1, gap)], [(0, -1, 1, 0)])
    (_, reach), = layout_checks.nwell_tie_reach(path, "top")
    assert reach == pytest.approx(gap, abs=1e-3)
    assert (reach <= layout_checks.TIE_REACH) == within


@pytest.mark.parametrize("order", [(5, 30), (30, 5)])
def test_worst_pmos_comes_first_in_either_order(tmp_path, order):
    bodies = [(3 * row, 0, 3 * row + 1, length) for row, length in enumerate(order)]
    reaches = layout_checks.nwell_tie_reach(_well(tmp_path, bodies, [(0, -1, 10, 0)]), "top")
    assert [round(box.height()) for box, _ in reaches] == [30, 5]
    assert reaches[0][1] > reaches[1][1]


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_of_two_ties_counts(tmp_path, order):
    path = _well(tmp_path, [(0, 18.5, 1, 19.5)], [(0, -1, 1, 0), (0, -40, 1, -39)][::order])
    (_, reach), = layout_checks.nwell_tie_reach(path, "top")
    assert reach == pytest.approx(19.5, abs=1e-3)


def test_tie_of_another_nwell_does_not_count(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    activ, implant, nwell = (layout.layer(*layer) for layer in (ACTIV, PSD, NWELL))
    top.shapes(nwell).insert(db.DBox(-5, -5, 5, 5))
    top.shapes(nwell).insert(db.DBox(10, -5, 20, 5))
    top.shapes(activ).insert(db.DBox(0, 0, 1, 1))
    top.shapes(implant).insert(db.DBox(0, 0, 1, 1))
    top.shapes(activ).insert(db.DBox(12, 0, 13, 1))
    path = tmp_path / "wells.gds"
    layout.write(str(path))
    with pytest.raises(mirror.LayoutError, match="no tie in it"):
        layout_checks.nwell_tie_reach(path, "top")


def test_missing_layout_fails_the_nwell_check(tmp_path):
    with pytest.raises(mirror.LayoutError, match="does not exist"):
        layout_checks.nwell_tie_reach(tmp_path / "none.gds", "bias_gen")


def test_garbled_layout_fails_the_nwell_check(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a gds stream")
    with pytest.raises(mirror.LayoutError, match="cannot be read"):
        layout_checks.nwell_tie_reach(path, "bias_gen")


def test_layout_without_the_cell_fails_the_nwell_check(gds):
    with pytest.raises(mirror.LayoutError, match="no cell nokit_cell"):
        layout_checks.nwell_tie_reach(gds, "nokit_cell")
