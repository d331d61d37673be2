import pytest

from kunline import netlist

from conftest import built

GAIN_CELL_PORTS = ["vdd1", "vss", "g", "vc1", "vb3", "ld1_1", "ld1_2", "lg_a", "lg_b", "ld2_a", "ld2_b"]


def test_gain_cell_ports():
    cell = netlist.read_subcircuit(built("build/netlist/gain_cell.spice"), "gain_cell")
    assert cell.ports == GAIN_CELL_PORTS


def test_gain_cell_holds_only_kit_devices():
    cell = netlist.read_subcircuit(built("build/netlist/gain_cell.spice"), "gain_cell")
    assert netlist.ideal_elements(cell) == []
    models = sorted(model for _, _, model, _ in cell.devices)
    assert models.count("sg13_lv_nmos") == 6
    assert models.count("rppd") == 5
    assert models.count("cap_cmim") == 2


def test_gain_cell_holds_plain_numbers():
    text = built("build/netlist/gain_cell.spice").read_text()
    assert "{" not in text


def test_ideal_element_is_found(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nXR1 a b b rppd w=1u l=1u\nR2 a b 100\nXC1 a b capacitor\n.ends\n")
    found = netlist.ideal_elements(netlist.read_subcircuit(path, "cell"))
    assert found == ["R2 (100)", "XC1 (capacitor)"]


def test_continuation_lines_are_joined(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* title\n.subckt cell a\n+ b\nXM1 a b b b sg13_lv_nmos\n+ w=1u l=0.13u\n.ends\n")
    cell = netlist.read_subcircuit(path, "cell")
    assert cell.ports == ["a", "b"]
    assert cell.devices[0][3] == {"w": "1u", "l": "0.13u"}


@pytest.mark.parametrize("text, message", [
    (".subckt other a\n.ends\n", "no subcircuit cell"),
    (".subckt cell a\nXM1 a a a a sg13_lv_nmos\n", "no .ends"),
    (".subckt cell a\n.param x=1\n.ends\n", "unexpected .param"),
    ("+ a\n", "continuation"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_subcircuit(path, "cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="does not exist"):
        netlist.read_subcircuit(tmp_path / "none.spice", "cell")
