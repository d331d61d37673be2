import pytest

from kunline import wiring


def _netlist(tmp_path, lines, ports="vdd vss vc2"):
    path = tmp_path / "cell.spice"
    path.write_text("\n".join(["* test cell", f".subckt cell {ports}", *lines, ".ends cell", ""]))
    return path


def _terminals(path, net="vc2"):
    return {terminal.instance: terminal.ohms for terminal in wiring.terminal_resistances(path, "cell", net)}


# KNOWN NETWORKS
def test_series_resistors_add(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__n0 1.5", "Rw1 vc2__n0 vc2__t0 2.5",
                               "X0 vc2__t0 vss cap_cmim l=20u w=20u"])
    assert _terminals(path) == {"X0": pytest.approx(4.0)}


def test_parallel_resistors_combine(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__t0 3", "Rw1 vc2 vc2__t0 6", "Rw2 vc2__t0 vc2__n1 1",
                               "Rw3 vc2__n1 vc2 1", "X0 vc2__t0 vss cap_cmim l=20u w=20u"])
    # 3 || 6 || (1 + 1)
    assert _terminals(path) == {"X0": pytest.approx(1.0)}


def test_bridge_with_a_star_node(tmp_path):
    # A balanced Wheatstone bridge of 1 ohm arms carries nothing through its 5 ohm middle.
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__a 1", "Rw1 vc2 vc2__b 1", "Rw2 vc2__a vc2__b 5",
                               "Rw3 vc2__a vc2__t 1", "Rw4 vc2__b vc2__t 1",
                               "X0 vc2__t vss cap_cmim l=20u w=20u"])
    assert _terminals(path) == {"X0": pytest.approx(1.0)}


def test_suffixed_and_zero_values(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__n0 0", "Rw1 vc2__n0 vc2__t0 1.5k",
                               "X0 vc2__t0 vss cap_cmim l=20u w=20u"])
    assert _terminals(path) == {"X0": pytest.approx(1500.0)}


def test_terminal_on_the_port_node_reads_zero(tmp_path):
    path = _netlist(tmp_path, ["X0 vc2 vss cap_cmim l=20u w=20u"])
    assert _terminals(path) == {"X0": 0.0}


def test_other_nets_and_devices_are_left_out(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__t0 2", "Rw1 vss vss__n0 100", "Rw2 vc1 vc1__n0 100",
                               "X0 vc2__t0 vss__n0 cap_cmim l=20u w=20u",
                               "X1 vc2__t0 vss__n0 vdd vdd sg13_lv_pmos w=1u l=1u"])
    assert _terminals(path) == {"X0": pytest.approx(2.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_highest_resistance_comes_first_in_either_order(tmp_path, order):
    lines = ["Rw0 vc2 vc2__t0 2", "Rw1 vc2 vc2__t1 7"]
    caps = ["X0 vc2__t0 vss cap_cmim l=20u w=20u", "X1 vc2__t1 vss cap_cmim l=20u w=20u"]
    path = _netlist(tmp_path, lines[::order] + caps[::order])
    terminals = wiring.terminal_resistances(path, "cell", "vc2")
    assert [terminal.instance for terminal in terminals] == ["X1", "X0"]
    assert [terminal.ohms for terminal in terminals] == pytest.approx([7.0, 2.0])


# REFUSED INPUTS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="does not exist"):
        wiring.terminal_resistances(tmp_path / "none.spice", "cell", "vc2")


def test_garbled_value_fails(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__t0 two", "X0 vc2__t0 vss cap_cmim l=20u w=20u"])
    with pytest.raises(wiring.WiringError, match="Rw0 has the value 'two'"):
        wiring.terminal_resistances(path, "cell", "vc2")


def test_resistor_with_one_node_fails(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 3", "X0 vc2 vss cap_cmim l=20u w=20u"])
    with pytest.raises(wiring.WiringError, match="cannot read resistor Rw0"):
        wiring.terminal_resistances(path, "cell", "vc2")


def test_garbled_file_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("Rw0 vc2 vc2__t0 2\n.ends\n")
    with pytest.raises(wiring.WiringError, match="no subcircuit cell"):
        wiring.terminal_resistances(path, "cell", "vc2")


def test_capacitor_cut_off_from_the_port_fails(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__n0 1", "Rw1 vc2__t1 vc2__n2 1",
                               "X0 vc2__n0 vss cap_cmim l=20u w=20u", "X1 vc2__t1 vss cap_cmim l=20u w=20u"])
    with pytest.raises(wiring.WiringError, match="no resistor path from vc2 to vc2__t1"):
        wiring.terminal_resistances(path, "cell", "vc2")


def test_net_that_is_no_port_fails(tmp_path):
    path = _netlist(tmp_path, ["X0 vc2 vss cap_cmim l=20u w=20u"])
    with pytest.raises(wiring.WiringError, match="vb3 is no port"):
        wiring.terminal_resistances(path, "cell", "vb3")


def test_net_without_capacitors_fails(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vc2__n0 1"])
    with pytest.raises(wiring.WiringError, match="no cap_cmim terminal on net vc2"):
        wiring.terminal_resistances(path, "cell", "vc2")


def test_resistor_across_two_nets_fails(tmp_path):
    path = _netlist(tmp_path, ["Rw0 vc2 vss__n0 1", "X0 vc2 vss cap_cmim l=20u w=20u"])
    with pytest.raises(wiring.WiringError, match="joins net vc2 to vss__n0"):
        wiring.terminal_resistances(path, "cell", "vc2")


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "none.spice"), "--net", "vc2"]) == 2
    assert "does not exist" in capsys.readouterr().err
