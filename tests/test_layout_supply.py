import json

import klayout.db as db
import pytest

from kunline import layout_checks, mirror

from conftest import ROOT, built
from passive_layouts import build, refused, subcircuit_ports

MIM = (36, 0)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build("supply", tmp_path_factory.mktemp("supply"))


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "design" / "sizing.json").read_text())["supply"]


def test_every_port_is_labelled_once_on_a_pin(gds):
    ports = subcircuit_ports(built("build/netlist/supply.spice"), "supply")
    assert mirror.labels(gds, "supply") == ports
    assert layout_checks.unpinned_labels(gds, "supply") == []
    layout, cell = mirror.read(gds, "supply")
    names = [shape.text.string for index in layout.layer_indexes()
             if layout.get_info(index).datatype == mirror.LABEL_DATATYPE
             for shape in cell.shapes(index).each() if shape.is_text()]
    assert sorted(names) == sorted(ports)


def test_halves_are_mirror_images(gds):
    assert mirror.asymmetry(gds, "supply").clean


def _pitch(supply):
    return max(round(supply[f"{group}_w"] * 1e8) / 100 for group in ("cdec", "cdamp", "cfilt")) + 1.6


def test_design_takes_five_columns(gds, design):
    layout, cell = mirror.read(gds, "supply")
    assert cell.dbbox().width() == pytest.approx(5 * _pitch(design), abs=1e-3)


def test_every_resistor_piece_reaches_a_tie(gds, design):
    reaches = layout_checks.tie_reach(gds, "supply")
    assert reaches[0][1] <= layout_checks.TIE_REACH
    width = sum(box.width() for box, _ in reaches)
    assert width == pytest.approx((design["rdamp_w"] + design["rfilt_w"]) * 1e6, abs=1e-3)


def test_every_square_of_the_sizing_is_drawn(gds, design):
    layout, cell = mirror.read(gds, "supply")
    squares = db.Region(cell.begin_shapes_rec(layout.find_layer(*MIM)))
    sides = sorted(round(polygon.bbox().width() * layout.dbu, 3) for polygon in squares.each())
    expected = []
    for group in ("cdec", "cdamp", "cfilt"):
        side = round(round(design[f"{group}_w"] * 1e6 / 0.01) * 0.01, 3)
        expected += [side] * design[f"{group}_m"]
    assert sides == sorted(expected)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(mirror.LayoutError, match="does not exist"):
        layout_checks.unpinned_labels(tmp_path / "supply.gds", "supply")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "supply.gds"
    path.write_bytes(b"garbled")
    with pytest.raises(mirror.LayoutError, match="cannot be read"):
        mirror.asymmetry(path, "supply")


# SIZINGS THE SCRIPT MUST REFUSE
def _sizing(tmp_path, change):
    data = json.loads((ROOT / "design" / "sizing.json").read_text())
    change(data["supply"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{\"supply\": ")
    assert "not valid JSON" in refused("supply", tmp_path, path)


def test_damping_resistor_too_wide_for_the_band_fails(tmp_path):
    path = _sizing(tmp_path, lambda supply: supply.update(rdamp_w=400e-6))
    assert "rdamp_w is 400 um" in refused("supply", tmp_path, path)


def test_oblong_square_fails(tmp_path):
    path = _sizing(tmp_path, lambda supply: supply.update(cdec_l=40e-6))
    assert "cdec_w (47.12 um) and cdec_l (40 um) differ" in refused("supply", tmp_path, path)


def test_damping_resistor_too_wide_for_five_columns_takes_seven(tmp_path, design):
    path = _sizing(tmp_path, lambda supply: supply.update(rdamp_w=200e-6))
    layout, cell = mirror.read(build("supply", tmp_path, path), "supply")
    assert cell.dbbox().width() == pytest.approx(7 * _pitch(design), abs=1e-3)
