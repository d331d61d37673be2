import shutil

import klayout.db as db
import pytest

from kunline import mirror

from conftest import built
from test_netlist import GAIN_CELL_PORTS


def test_gain_cell_is_mirror_symmetric():
    result = mirror.asymmetry(built("build/gds/gain_cell.gds"), "gain_cell")
    assert result.layers == {}
    assert result.labels == []


def test_every_port_is_labelled():
    assert mirror.labels(built("build/gds/gain_cell.gds"), "gain_cell") == set(GAIN_CELL_PORTS)


def _copy_with(tmp_path, change):
    path = tmp_path / "gain_cell.gds"
    shutil.copy(built("build/gds/gain_cell.gds"), path)
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell("gain_cell"))
    layout.write(str(path))
    return path


def test_one_sided_shape_is_found(tmp_path):
    def add(layout, cell):
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(-3.0, -3.0, -2.0, -2.8))
    result = mirror.asymmetry(_copy_with(tmp_path, add), "gain_cell")
    assert result.layers == {(8, 0): pytest.approx(0.4)}


def test_label_without_twin_is_found(tmp_path):
    def rename(layout, cell):
        for shape in cell.shapes(layout.layer(8, 25)).each():
            if shape.text.string == "lg_b":
                shape.text = db.Text("lg_c", shape.text.trans)
    result = mirror.asymmetry(_copy_with(tmp_path, rename), "gain_cell")
    assert len(result.labels) == 2
    assert "no lg_b" in result.labels[0] or "no lg_b" in result.labels[1]


def test_mirror_axis_off_centre_is_found():
    assert mirror.asymmetry(built("build/gds/gain_cell.gds"), "gain_cell", axis_x=0.005).layers


@pytest.mark.parametrize("name, twin", [("ld2_a", "ld2_b"), ("lg_b", "lg_a"), ("a3", "a3"), ("vb3", "vb3"),
                                        ("ld2_a1", "ld2_b1"), ("vss", "vss")])
def test_twin_names(name, twin):
    assert mirror.twin_name(name) == twin


def test_missing_layout_fails(tmp_path):
    with pytest.raises(mirror.LayoutError, match="does not exist"):
        mirror.asymmetry(tmp_path / "none.gds", "gain_cell")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a gds stream")
    with pytest.raises(mirror.LayoutError, match="cannot be read"):
        mirror.asymmetry(path, "gain_cell")


def test_missing_cell_fails():
    with pytest.raises(mirror.LayoutError, match="no cell splitter_core"):
        mirror.asymmetry(built("build/gds/gain_cell.gds"), "splitter_core")
