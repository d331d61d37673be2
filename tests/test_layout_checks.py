import importlib.util
from types import SimpleNamespace

import klayout.db as db
import pytest

from kunline import layout_checks, mirror

from conftest import ROOT

ACTIV, PSD, POLYRES, NWELL, GATPOLY = (1, 0), (14, 0), (128, 0), (31, 0), (5, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)


def _write(tmp_path, shapes, texts=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, name, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def _tie(left):
    return [(ACTIV, (left, 0, left + 1, 2)), (PSD, (left - 0.03, -0.03, left + 1.03, 2.03))]


# TIE DISTANCE
@pytest.mark.parametrize("gap, within", [(19.99, True), (20.01, False)])
def test_body_just_past_the_tie_reach(tmp_path, gap, within):
    path = _write(tmp_path, _tie(-1) + [(POLYRES, (0, 0, gap, 1))])
    (_, reach), = layout_checks.tie_reach(path, "top")
    assert reach == pytest.approx(gap, abs=1e-3)
    assert (reach <= layout_checks.TIE_REACH) == within


@pytest.mark.parametrize("order", [(5, 30), (30, 5)])
def test_worst_body_comes_first_in_either_order(tmp_path, order):
    shapes = _tie(-1)
    for row, length in enumerate(order):
        shapes.append((POLYRES, (0, 3 * row, length, 3 * row + 1)))
    reaches = layout_checks.tie_reach(_write(tmp_path, shapes), "top")
    assert [round(box.width()) for box, _ in reaches] == [30, 5]
    assert reaches[0][1] > reaches[1][1]


def test_nearest_of_two_ties_counts(tmp_path):
    path = _write(tmp_path, _tie(-1) + _tie(30) + [(POLYRES, (0, 0, 30, 1))])
    (_, reach), = layout_checks.tie_reach(path, "top")
    assert reach == pytest.approx(15, abs=0.3)


def test_tie_in_a_well_or_under_poly_is_no_tie(tmp_path):
    shapes = _tie(-1) + [(NWELL, (-2, -1, 0.5, 3))] + _tie(40) + [(GATPOLY, (40.2, -1, 40.4, 3))]
    with pytest.raises(mirror.LayoutError, match="no substrate tie"):
        layout_checks.tie_reach(_write(tmp_path, shapes + [(POLYRES, (3, 0, 10, 1))]), "top")


def test_n_active_counts_as_a_body(tmp_path):
    path = _write(tmp_path, _tie(-1) + [(ACTIV, (0, 5, 25, 6))])
    (_, reach), = layout_checks.tie_reach(path, "top")
    assert reach > layout_checks.TIE_REACH


def test_cell_without_bodies_has_nothing_to_reach(tmp_path):
    assert layout_checks.tie_reach(_write(tmp_path, [(METAL1, (0, 0, 1, 1))]), "top") == []


# PORT LABELS
def test_label_on_pin_and_metal_passes(tmp_path):
    path = _write(tmp_path, [(METAL1, (0, 0, 2, 2)), (METAL1_PIN, (0.9, 0.9, 1.1, 1.1))],
                  [(METAL1_TEXT, "vdd", 1, 1)])
    assert layout_checks.unpinned_labels(path, "top") == []


def test_label_without_pin_box_is_found(tmp_path):
    path = _write(tmp_path, [(METAL1, (0, 0, 2, 2))], [(METAL1_TEXT, "vdd", 1, 1)])
    assert layout_checks.unpinned_labels(path, "top") == ["vdd on layer 8 has no pin box"]


def test_label_off_metal_is_found(tmp_path):
    path = _write(tmp_path, [(METAL1, (0, 0, 2, 2)), (METAL1_PIN, (4.9, 4.9, 5.1, 5.1))],
                  [(METAL1_TEXT, "vss", 5, 5)])
    assert layout_checks.unpinned_labels(path, "top") == ["vss on layer 8 is not on drawn metal"]


def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(mirror.LayoutError, match="does not exist"):
        layout_checks.tie_reach(tmp_path / "none.gds", "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x01garbled")
    with pytest.raises(mirror.LayoutError, match="cannot be read"):
        layout_checks.unpinned_labels(garbled, "top")


# MIRROR TWINS
def test_named_twins_replace_the_suffix_rule(tmp_path):
    shapes = [(METAL1, (-2, 0, -1, 1)), (METAL1, (1, 0, 2, 1))]
    texts = [(METAL1_TEXT, "at", -1.5, 0.5), (METAL1_TEXT, "bt", 1.5, 0.5)]
    path = _write(tmp_path, shapes, texts)
    assert mirror.asymmetry(path, "top", twins={"at": "bt", "bt": "at"}).clean
    assert len(mirror.asymmetry(path, "top").labels) == 2
    assert len(mirror.asymmetry(path, "top", twins={"at": "bt"}).labels) == 1


# THE DRAWING SCRIPTS' OWN TIE CHECK
def _drawing(placed, ties):
    spec = importlib.util.spec_from_file_location("layout_draw", ROOT / "layout" / "draw.py")
    draw = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(draw)
    return draw, SimpleNamespace(placed=placed, ties=ties)


@pytest.mark.parametrize("gap, errors", [(19.99, 0), (20.01, 1)])
def test_drawing_refuses_a_resistor_just_past_the_reach(gap, errors):
    draw, drawing = _drawing([("rppd", db.DBox(0, 0, gap, 1))], [db.DBox(-1, 0, 0, 1)])
    assert len(draw.tie_errors(drawing)) == errors


@pytest.mark.parametrize("lengths", [(5, 30), (30, 5)])
def test_drawing_names_the_far_device_in_either_order(lengths):
    placed = [("rppd", db.DBox(0, 3 * row, length, 3 * row + 1)) for row, length in enumerate(lengths)]
    draw, drawing = _drawing(placed, [db.DBox(-1, 0, 0, 10)])
    errors = draw.tie_errors(drawing)
    assert len(errors) == 1 and "30" in errors[0].split(" is ")[0]


def test_drawing_without_a_tie_fails():
    draw, drawing = _drawing([("nmos", db.DBox(0, 0, 1, 1)), ("cmim", db.DBox(5, 5, 9, 9))], [])
    assert draw.tie_errors(drawing) == [f"nmos at {db.DBox(0, 0, 1, 1)} has no substrate tie in the cell"]
