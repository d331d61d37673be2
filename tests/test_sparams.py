import math
import shutil

import numpy as np
import pytest
import skrf

from kunline import corners, sparams
from kunline.sparams import SparamsError

from conftest import built

Z0 = 50.0
ARMS = (10.0, 20.0, 30.0)           # ohm, port k to the centre
CENTRE = 1e-12                      # F, centre to ground
GRID = (141, 1e9, 8e9)
FORMULA_TOLERANCE = 1e-6
S_NAMES = [f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
FLOOR = sparams.FLOOR
GAIN = 0.08                         # S, port 1 voltage to the current into ports 2 and 3
LEAK = 25e9                         # ohm, port 2 to port 3
SHUNT = 1e-20                       # F, each port to ground
ROUNDING = 1e-8                     # |S| that the digits written by wrdata can lose

STAR = f"""* passive star
Rarm1 p1 centre {ARMS[0]:g}
Rarm2 p2 centre {ARMS[1]:g}
Rarm3 p3 centre {ARMS[2]:g}
Ccentre centre 0 {CENTRE:g}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
.control
sp lin 141 1G 8G
.endc
.end
"""


MATCHED = f"""* matched and isolated three-port
Rin p1 0 50
Gout2 0 p2 p1 0 {GAIN:g}
Gout3 0 p3 p1 0 {GAIN:g}
Rout2 p2 0 50
Rout3 p3 0 50
Rleak p2 p3 {LEAK:g}
Cshunt1 p1 0 {SHUNT:g}
Cshunt2 p2 0 {SHUNT:g}
Cshunt3 p3 0 {SHUNT:g}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
.control
sp lin 141 1G 8G
.endc
.end
"""


# CLOSED FORM OF THE STAR
def star_s(frequency, arms=ARMS, centre=CENTRE):
    """S of the star, from a 1 V source behind Z0 at port k and Z0 at the others.

    The centre sees Y = sum 1/(Zj + Z0) + jwC, so Vc = 1/((Zk + Z0) Y) and port j reads
    Vc Z0/(Zj + Z0). With a_k = 1/(2 sqrt Z0) and b_j = Vj/sqrt Z0, S_jk = 2 Z0/((Zj + Z0)(Zk + Z0) Y).
    Port k itself sees Zin = Zk + 1/(Y - 1/(Zk + Z0)).
    """
    total = sum(1 / (arm + Z0) for arm in arms) + 2j * math.pi * frequency * centre
    s = np.zeros((3, 3), dtype=complex)
    for k, arm_k in enumerate(arms):
        for j, arm_j in enumerate(arms):
            if j == k:
                inward = arm_k + 1 / (total - 1 / (arm_k + Z0))
                s[j, k] = (inward - Z0) / (inward + Z0)
            else:
                s[j, k] = 2 * Z0 / ((arm_j + Z0) * (arm_k + Z0) * total)
    return s


# CLOSED FORM OF THE MATCHED THREE-PORT
def matched_s(frequency, gain=GAIN, leak=LEAK, shunt=SHUNT):
    """S of the matched three-port, with u = Z0 (1/50 + jwC) at every port and x = Z0/leak.

    Port 1 sees nothing of ports 2 and 3, so S11 = (1 - u)/(1 + u) and S12 = S13 = 0. Driven
    from port 1, V1 = 1/(1 + u), ports 2 and 3 carry equal voltages and Rleak carries nothing,
    so V2 = gain V1 Z0/(1 + u) and S21 = 2 V2. Ports 2 and 3 split into an even mode of
    admittance u and an odd mode of u + 2x.
    """
    u = 1 + 2j * math.pi * frequency * shunt * Z0
    x = Z0 / leak
    even, odd = (1 - u) / (1 + u), (1 - u - 2 * x) / (1 + u + 2 * x)
    s = np.zeros((3, 3), dtype=complex)
    s[0, 0] = (1 - u) / (1 + u)
    s[1, 0] = s[2, 0] = 2 * gain * Z0 / (1 + u) ** 2
    s[1, 1] = s[2, 2] = (even + odd) / 2
    s[1, 2] = s[2, 1] = (even - odd) / 2
    return s


def matched_network(frequency, gain=GAIN, leak=LEAK):
    s = np.array([matched_s(point, gain, leak) for point in frequency])
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


@pytest.fixture(scope="module")
def star_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("star")
    network = sparams.measure(STAR, folder, kit=False, name="star")
    return folder, network


def star_ports():
    title, circuit, control = sparams.split_deck(STAR)
    return sparams.ports(circuit), sparams.grid(control)


def test_star_against_its_formula(star_run):
    folder, network = star_run
    expected = np.array([star_s(frequency) for frequency in network.f])
    assert network.nports == 3 and len(network.f) == GRID[0]
    assert np.allclose(network.f, np.linspace(GRID[1], GRID[2], GRID[0]), rtol=0, atol=1e-3)
    assert np.abs(network.s - expected).max() < FORMULA_TOLERANCE
    assert abs(network.s[0, 2, 1] - network.s[0, 1, 2]) < FORMULA_TOLERANCE   # reciprocal
    assert abs(network.s[0, 1, 0]) != pytest.approx(abs(network.s[0, 2, 0]), rel=1e-3)


def test_star_formula_on_the_resistive_divider():
    s = star_s(1e9, arms=(Z0 / 3,) * 3, centre=0.0)
    assert np.allclose(s, np.full((3, 3), 0.5) - 0.5 * np.eye(3), atol=1e-12)


@pytest.mark.parametrize("leak, shunt", [(LEAK, SHUNT), (50.0, 1e-12), (20.0, 3e-13)])
def test_matched_formula_against_its_admittances(leak, shunt):
    port = 1 / Z0 + 2j * math.pi * 4e9 * shunt
    y = np.array([[port, 0, 0],
                  [-GAIN, port + 1 / leak, -1 / leak],
                  [-GAIN, -1 / leak, port + 1 / leak]])
    expected = skrf.network.y2s(y[np.newaxis], z0=Z0)[0]
    assert np.allclose(expected, matched_s(4e9, leak=leak, shunt=shunt), rtol=0, atol=1e-13)


@pytest.fixture(scope="module")
def matched_run(tmp_path_factory):
    return sparams.measure(MATCHED, tmp_path_factory.mktemp("matched"), kit=False, name="matched")


def test_matched_three_port_agrees(matched_run):
    network = matched_run
    reference = matched_network(network.f)
    assert (reference.s[:, 0, 1:] == 0).all() and np.abs(reference.s[:, 1, 1:]).max() < 2e-8
    found = sparams.check_agreement(network, reference)
    assert found.magnitude < ROUNDING
    assert found.db_at is None and found.degrees_at is None


@pytest.mark.parametrize("gain, leak, message", [
    (1.0125 * GAIN, LEAK, "S21 differs by 0.1079 dB at 1 GHz"),
    (GAIN, 2.5e5, r"S(23|32) differs by 100 dB"),
])
def test_matched_three_port_against_a_wrong_form_fails(matched_run, gain, leak, message):
    with pytest.raises(SparamsError, match=message):
        sparams.check_agreement(matched_run, matched_network(matched_run.f, gain, leak))


# THE AC FORM
def test_ac_deck_splits_the_port_sources():
    deck = sparams.ac_deck(STAR, header=".temp 27\n")
    lines = deck.splitlines()
    assert lines[:2] == ["* passive star", ".temp 27"]
    assert "V2 p2_drive 0 dc 0 ac 0" in lines and "Rport2 p2_drive p2 50" in lines
    assert "portnum" not in deck and "sp lin" not in deck
    assert deck.count("ac lin 141 1G 8G") == 3
    assert lines.index("alter @v1[acmag]=0") < lines.index("alter @v2[acmag]=1") < lines.index("wrdata port2.data "
                                                                                                "v(p1) v(p2) v(p3) i(V1) i(V2) i(V3)")
    assert lines[-1] == ".end" and deck.count(".end\n") == 1


def test_ac_deck_touches_top_level_ports_only():
    text = STAR.replace(".control", ".subckt inner a b\nV1 a b dc 0\n.ends\n.control")
    lines = sparams.ac_deck(text.replace("V3 p3 0 dc 0 ac", "V3 p3 0 dc 0.25 ac")).splitlines()
    assert "V1 a b dc 0" in lines and "V1 p1_drive 0 dc 0 ac 0" in lines
    assert "V3 p3_drive 0 dc 0.25 ac 0" in lines


def test_ac_deck_keeps_the_bench():
    text = built("build/bench/sp.sp").read_text()
    before = text
    deck = sparams.ac_deck(text, corners.header("tt"))
    assert text == before
    assert "xdut in out_a out_b VDD GND PD splitter" in deck and "Rport3 p3_drive p3 50" in deck
    assert deck.count(".subckt splitter ") == 1 and "vecmin" not in deck


@pytest.mark.parametrize("old, new, message", [
    ("V2 p2 0 dc 0 ac 1 portnum 2 z0 50\n", "", r"ports \[1, 3\]"),
    ("portnum 3", "portnum 2", "placed twice"),
    ("portnum 2 z0 50", "portnum 2", "no port number and z0"),
    ("z0 50\nV3", "z0 50 pulse\nV3", "does not read"),
    ("z0 50\nV3", "z0 50 pulse 0\nV3", "'pulse 0'"),
    ("z0 50\nV3", "z0 50 acphase 90\nV3", "acphase 90"),
    ("V1 p1 0 dc", "V1 p1 p2 dc", "does not return to ground"),
    ("z0 50\nV2", "z0 -50\nV2", "z0 -50"),
    ("sp lin 141 1G 8G", "sp dec 20 1G 8G", "is not 'sp lin"),
    ("sp lin 141 1G 8G", "sp lin 141 8G 1G", "no grid"),
    ("sp lin 141 1G 8G", "op", "0 sp analyses"),
    (".endc\n", "", "no .endc"),
    ("Ccentre centre 0", "Ccentre centre p1_drive", "already uses p1_drive"),
])
def test_bad_decks_fail(old, new, message):
    text = STAR.replace(old, new)
    assert text != STAR
    with pytest.raises(SparamsError, match=message):
        sparams.ac_deck(text)


def test_no_control_block_fails():
    with pytest.raises(SparamsError, match="0 control blocks"):
        sparams.ac_deck(STAR.replace(".control\n", "").replace(".endc\n", ""))


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SparamsError, match="ngspice"):
        sparams.measure(STAR.replace("Rarm2 p2 centre 20", "Xarm2 p2 centre nosuchcell"), tmp_path, kit=False)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SparamsError, match="ngspice is not on this machine"):
        sparams.measure(STAR, tmp_path, kit=False)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SparamsError, match="kit has no"):
        sparams.measure(STAR, tmp_path, kit=True)
    assert not list(tmp_path.glob("port*.data"))


# BROKEN AC OUTPUT
def broken_copy(star_run, tmp_path, name, change):
    folder, _ = star_run
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    path = copy / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return copy


def rename(lines, old, new):
    heading = " ".join(lines[0].split())
    assert old in heading
    return [heading.replace(old, new)] + lines[1:]


def set_field(lines, line, field, value):
    fields = lines[line].split()
    fields[field] = value
    lines[line] = " ".join(fields)
    return lines


@pytest.mark.parametrize("name, change, message", [
    ("port2.data", lambda lines: set_field(lines, 5, 3, "0.3x1"), "line 6: .* does not read as numbers"),
    ("port2.data", lambda lines: set_field(lines, 5, 3, "nan"), "line 6: a value is not finite"),
    ("port1.data", lambda lines: lines[:40] + [" ".join(lines[40].split()[:-1])] + lines[41:], "line 41: 12 columns, not 13"),
    ("port3.data", lambda lines: lines[:40] + [lines[40] + " 0.0"] + lines[41:], "line 41: 14 columns, not 13"),
    ("port3.data", lambda lines: lines[:-1], "140 frequency points, not the grid's 141"),
    ("port3.data", lambda lines: lines + lines[-1:], "142 frequency points"),
    ("port1.data", lambda lines: lines[:1], "0 frequency points"),
    ("port1.data", lambda lines: [], "is empty"),
    ("port2.data", lambda lines: set_field(lines, 3, 0, "1.11e9"), "leaves the grid"),
    ("port2.data", lambda lines: rename(lines, "v(p2) v(p2)", "v(p9) v(p9)"), r"no column of v\(p2\)"),
    ("port2.data", lambda lines: rename([" ".join(line.split()[:-2]) for line in lines], "", ""),
     r"no column of i\(V3\)"),
    ("port1.data", lambda lines: rename(lines, "v(p1) v(p1) v(p2) v(p2)", "v(p2) v(p2) v(p1) v(p1)"),
     "heads its columns"),
])
def test_broken_output_fails(star_run, tmp_path, name, change, message):
    folder = broken_copy(star_run, tmp_path, name, change)
    port_list, sweep = star_ports()
    with pytest.raises(SparamsError, match=message):
        sparams.network(folder, port_list, sweep)


def test_missing_run_fails(star_run, tmp_path):
    folder = broken_copy(star_run, tmp_path, "port1.data", lambda lines: lines)
    (folder / "port3.data").unlink()
    port_list, sweep = star_ports()
    with pytest.raises(SparamsError, match="port3.data is missing"):
        sparams.network(folder, port_list, sweep)


def test_runs_swapped_fail(star_run, tmp_path):
    folder = broken_copy(star_run, tmp_path, "port1.data", lambda lines: lines)
    (folder / "port2.data").rename(folder / "held.data")
    (folder / "port3.data").rename(folder / "port2.data")
    (folder / "held.data").rename(folder / "port3.data")
    port_list, sweep = star_ports()
    with pytest.raises(SparamsError, match="incident wave at port [23] in the run of port [23]"):
        sparams.network(folder, port_list, sweep)


def test_stale_output_is_cleared(tmp_path):
    (tmp_path / "port3.data").write_text("left from an earlier run\n")
    text = STAR.replace("V3 p3 0 dc 0 ac 1 portnum 3 z0 50\n", "Rload3 p3 0 50\n")
    network = sparams.measure(text, tmp_path, kit=False)
    assert network.nports == 2 and not (tmp_path / "port3.data").exists()


# AGREEMENT CHECK
def made_up_pair(row, column, db=0.0, degrees=0.0):
    frequency = skrf.Frequency.from_f(np.linspace(1e9, 8e9, 5), unit="Hz")
    s = np.tile(np.array([[0.1, 0.5, 0.4], [0.5, 0.2, 0.05], [0.4, 0.05, 0.3]], dtype=complex), (5, 1, 1))
    changed = s.copy()
    changed[2, row - 1, column - 1] *= 10 ** (db / 20) * np.exp(1j * np.radians(degrees))
    return skrf.Network(frequency=frequency, s=changed, z0=50), skrf.Network(frequency=frequency, s=s, z0=50)


@pytest.mark.parametrize("db, degrees", [(0.049, 0.0), (0.0, 0.49), (0.049, 0.49)])
def test_agreement_within_limits(db, degrees):
    found = sparams.check_agreement(*made_up_pair(2, 1, db, degrees))
    assert found.db == pytest.approx(db, abs=1e-9) and found.degrees == pytest.approx(degrees, abs=1e-9)


@pytest.mark.parametrize("db, degrees, message", [
    (0.051, 0.0, "S21 differs by 0.051 dB at 4.5 GHz"),
    (-0.051, 0.0, "S21 differs by 0.051 dB"),
    (0.0, 0.51, "S21 differs by 0.51 degree"),
    (0.0, -0.51, "S21 differs by 0.51 degree"),
])
def test_agreement_past_limits_fails(db, degrees, message):
    with pytest.raises(SparamsError, match=message):
        sparams.check_agreement(*made_up_pair(2, 1, db, degrees))


@pytest.mark.parametrize("first, second", [((1, 2), (3, 2)), ((3, 2), (1, 2))])
def test_agreement_finds_the_worst_entry(first, second):
    small, reference = made_up_pair(*first, db=0.01, degrees=0.1)
    large, _ = made_up_pair(*second, db=0.03, degrees=0.3)
    both = small.copy()
    both.s[2, second[0] - 1, second[1] - 1] = large.s[2, second[0] - 1, second[1] - 1]
    for network, other in ((both, reference), (reference, both)):
        found = sparams.differences(network, other)
        assert found.db_at == (*second, 4.5e9) and found.degrees_at == (*second, 4.5e9)
        assert found.db == pytest.approx(0.03, abs=1e-9)


def test_agreement_on_unequal_grids_fails():
    network, reference = made_up_pair(1, 1)
    with pytest.raises(SparamsError, match="differ in grid"):
        sparams.differences(network, reference[1:])
    zero = reference.copy()
    zero.s[0, 0, 2] = 0
    with pytest.raises(SparamsError, match="S13 at 1 GHz is zero in the reference and 0.4 from the other"):
        sparams.differences(network, zero)


def test_largest_difference_in_both_orders():
    for first, second in (((2, 3), (3, 1)), ((3, 1), (2, 3))):
        network, reference = made_up_pair(1, 1)
        network.s[1, first[0] - 1, first[1] - 1] += 2e-6
        network.s[3, second[0] - 1, second[1] - 1] -= 3e-6j
        for one, other in ((network, reference), (reference, network)):
            found = sparams.differences(one, other)
            assert found.magnitude == pytest.approx(3e-6, rel=1e-9)
            assert found.magnitude_at == (*second, 6.25e9)
            assert found.db == 0 and found.db_at is None and found.degrees_at is None


def test_compared_entry_beats_a_larger_db_under_the_floor():
    for order in (0, 1):
        network, reference = made_up_pair(2, 1, db=0.03, degrees=0.2)
        network.s[2, 1, 2], reference.s[2, 1, 2] = 1e-8, 1e-6
        pair = (network, reference) if order == 0 else (reference, network)
        found = sparams.check_agreement(*pair)
        assert found.db == pytest.approx(0.03, abs=1e-9) and found.db_at == (2, 1, 4.5e9)
        assert found.degrees == pytest.approx(0.2, abs=1e-9) and found.degrees_at == (2, 1, 4.5e9)
        assert found.magnitude_at == (2, 1, 4.5e9)


def small_entry_pair(value, other):
    network, reference = made_up_pair(1, 1)
    network.s[2, 1, 2], reference.s[2, 1, 2] = value, other
    return network, reference


@pytest.mark.parametrize("value, other, message", [
    (1.01 * FLOOR, 0.0, "S23 at 4.5 GHz is zero in the {zero} and 1.01e-05 from the other, over the 1e-05 floor"),
    (1e-9 + 1.01 * FLOOR, 1e-9, "S23 differs by 80.09 dB at 4.5 GHz"),
    (0.505 * FLOOR, -0.505 * FLOOR, "S23 differs by 180 degree at 4.5 GHz"),
])
@pytest.mark.parametrize("swapped", [False, True])
def test_agreement_just_past_the_floor_fails(value, other, message, swapped):
    network, reference = small_entry_pair(value, other)
    if swapped:
        network, reference = reference, network
    with pytest.raises(SparamsError, match=message.format(zero="network" if swapped else "reference")):
        sparams.check_agreement(network, reference)


@pytest.mark.parametrize("value, other", [
    (0.99 * FLOOR, 0.0),
    (1e-9 + 0.99 * FLOOR, 1e-9),
    (0.495 * FLOOR, -0.495 * FLOOR),
    (0.0, 0.0),
])
@pytest.mark.parametrize("swapped", [False, True])
def test_agreement_just_under_the_floor_holds(value, other, swapped):
    network, reference = small_entry_pair(value, other)
    if swapped:
        network, reference = reference, network
    found = sparams.check_agreement(network, reference)
    assert found.db == 0 and found.db_at is None and found.degrees == 0 and found.degrees_at is None
    assert found.magnitude == pytest.approx(abs(value - other), rel=1e-6, abs=0)


@pytest.mark.parametrize("side, index, value, message", [
    (0, (2, 1, 2), np.nan, "S23 at 4.5 GHz of the network is not finite"),
    (1, (2, 1, 2), np.inf, "S23 at 4.5 GHz of the reference is not finite"),
    (1, (4, 1, 0), complex(0.5, np.inf), "S21 at 8 GHz of the reference is not finite"),
    (0, (0, 0, 0), complex(np.nan, 0), "S11 at 1 GHz of the network is not finite"),
])
def test_agreement_on_non_finite_entries_fails(side, index, value, message):
    pair = small_entry_pair(0.0, 0.0)
    pair[side].s[index] = value
    with pytest.raises(SparamsError, match=message):
        sparams.check_agreement(*pair)


@pytest.mark.parametrize("floor", [-1e-5, math.nan, math.inf])
def test_agreement_with_a_garbled_floor_fails(floor):
    with pytest.raises(SparamsError, match="is no magnitude"):
        sparams.check_agreement(*small_entry_pair(0.0, 0.0), floor=floor)


# THE SPLITTER AT TT
def summary(found):
    def place(at):
        return f"S{at[0]}{at[1]}, {at[2] / 1e9:g} GHz"

    text = f"largest |dS| {found.magnitude:.3g} at {place(found.magnitude_at)}; "
    if found.db_at is None:
        return text + f"no entry reaches the {sparams.FLOOR:g} floor"
    return text + (f"above the floor {found.db:.3g} dB at {place(found.db_at)}, "
                   f"{found.degrees:.3g} degree at {place(found.degrees_at)}")


def sp_reference(text, folder):
    """ngspice's own .sp of the bench at tt, dumped on its grid."""
    title, circuit, control = sparams.split_deck(text)
    lines = text.splitlines()
    dump = "set wr_singlescale\nset wr_vecnames\nwrdata sp.data " + " ".join(S_NAMES) + "\n.endc"
    body = "\n".join(lines[1:])
    assert body.count(".endc") == 1
    sparams.run(f"{lines[0]}\n{corners.header('tt')}{body.replace('.endc', dump)}\n", folder)
    sweep = sparams.grid(control)
    data = sparams.read_columns(folder / "sp.data", S_NAMES, sweep)
    s = np.stack([np.stack([data[f"s_{row}_{column}"] for column in (1, 2, 3)], axis=-1) for row in (1, 2, 3)], axis=1)
    return skrf.Network(frequency=skrf.Frequency.from_f(sweep.frequencies(), unit="Hz"), s=s, z0=Z0)


@pytest.fixture(scope="module")
def splitter_tt(tmp_path_factory):
    text = built("build/bench/sp.sp").read_text()
    folder = tmp_path_factory.mktemp("splitter_tt")
    network = sparams.measure(text, folder / "ac", corners.header("tt"))
    return network, sp_reference(text, folder / "sp")


def test_splitter_tt_against_sp(splitter_tt):
    network, reference = splitter_tt
    assert network.nports == 3 and len(network.f) == GRID[0]
    print(summary(sparams.check_agreement(network, reference)))


# TOUCHSTONE
def test_touchstone_round_trip(splitter_tt, tmp_path):
    network, _ = splitter_tt
    path = sparams.write_touchstone(network, tmp_path / "splitter_tt.s3p", "build/bench/sp.sp at corner tt")
    assert path.read_text().startswith("! written by kunline.sparams from build/bench/sp.sp")
    again = sparams.read_touchstone(path, 3)
    assert np.array_equal(again.f, network.f)
    assert np.array_equal(again.s, network.s)
    assert np.array_equal(again.z0, network.z0)


def test_touchstone_command(tmp_path):
    output = tmp_path / "datasheet" / "splitter_tt.s3p"
    assert sparams.main([str(built("build/bench/sp.sp")), "--corner", "tt", "-o", str(output)]) == 0
    network = skrf.Network(str(output))
    assert network.nports == 3 and len(network.f) == GRID[0]
    assert (tmp_path / "datasheet" / "splitter_tt.ac" / "run.log").is_file()


@pytest.mark.parametrize("arguments, message", [
    (["nowhere.sp", "-o", "out.s3p"], "nowhere.sp"),
    ([None, "--corner", "nokit", "-o", "out.s3p"], "corner nokit"),
    ([None, "-o", "out.s2p"], "no name for a 3-port"),
])
def test_touchstone_command_fails(tmp_path, capsys, arguments, message):
    arguments = [str(built("build/bench/sp.sp")) if word is None else word for word in arguments]
    arguments[-1] = str(tmp_path / arguments[-1])
    assert sparams.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.s3p").exists() and not (tmp_path / "out.s2p").exists()


@pytest.mark.parametrize("change, nports, message", [
    (lambda text: text, 2, "3 ports, not 2"),
    (lambda text: text.replace("# Hz S RI R 50.0", "# Hz Q RI R 50.0"), 3, "cannot read"),
    (lambda text: "\n".join(text.splitlines()[:-2]) + "\n", 3, "cannot read"),
    (lambda text: text.replace("\n1000000000.0 ", "\n1000000000.0 0.1x "), 3, "cannot read"),
])
def test_bad_touchstone_fails(star_run, tmp_path, change, nports, message):
    _, network = star_run
    path = sparams.write_touchstone(network, tmp_path / "star.s3p", "the star")
    text = path.read_text()
    assert change(text) != text or nports != 3
    path.write_text(change(text))
    with pytest.raises(SparamsError, match=message):
        sparams.read_touchstone(path, nports)
    with pytest.raises(SparamsError, match="no name for a 3-port"):
        sparams.write_touchstone(network, tmp_path / "star.s2p", "the star")
