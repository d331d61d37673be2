import json

import pytest

from kunline import layout_checks, mirror

from conftest import ROOT, built
from passive_layouts import build, refused, subcircuit_ports

TWINS = {"at": "bt", "bt": "at"}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build("drain_term", tmp_path_factory.mktemp("drain_term"))


def test_every_port_is_labelled_on_a_pin(gds):
    ports = subcircuit_ports(built("build/netlist/drain_term.spice"), "drain_term")
    assert mirror.labels(gds, "drain_term") == ports
    assert layout_checks.unpinned_labels(gds, "drain_term") == []


def test_pair_is_mirror_symmetric(gds):
    result = mirror.asymmetry(gds, "drain_term", twins=TWINS)
    assert result.layers == {}
    assert result.labels == []


def test_port_without_its_twin_is_found(gds):
    result = mirror.asymmetry(gds, "drain_term")
    assert sorted(problem.split()[0] for problem in result.labels) == ["at", "bt"]


def test_both_resistors_reach_the_tie(gds):
    reaches = layout_checks.tie_reach(gds, "drain_term")
    assert len(reaches) == 2
    assert reaches[0][1] <= layout_checks.TIE_REACH


def test_missing_layout_fails(tmp_path):
    with pytest.raises(mirror.LayoutError, match="does not exist"):
        mirror.asymmetry(tmp_path / "drain_term.gds", "drain_term", twins=TWINS)


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "drain_term.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(mirror.LayoutError, match="cannot be read"):
        layout_checks.tie_reach(path, "drain_term")


# SIZINGS THE SCRIPT MUST REFUSE
def _sizing(tmp_path, change):
    data = json.loads((ROOT / "design" / "sizing.json").read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text((ROOT / "design" / "sizing.json").read_text()[:300])
    assert "not valid JSON" in refused("drain_term", tmp_path, path)


def test_width_off_the_mirror_grid_fails(tmp_path):
    path = _sizing(tmp_path, lambda data: data["drain_term"].update(rd_w=10.005e-6))
    assert "rd_w is 10.005 um" in refused("drain_term", tmp_path, path)
