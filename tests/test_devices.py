import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kunline import devices, tables

from conftest import ROOT

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Bias point of the checks against separate simulations (|VGS|, |VDS|, L).
VGS, VDS, LENGTH = 0.6, 0.6, 0.13e-6
DECK_WIDTH_UM = 16  # w=16u in tests/cases/gmid_*.sp
AGREEMENT = 0.05
STEP = 0.005  # finite-difference step in V


# SEPARATE SIMULATIONS
def simulate(tmp_path, case, replacements, outputs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    deck = (ROOT / "tests" / "cases" / case).read_text()
    for token, value in replacements.items():
        deck = deck.replace(token, value)
    (tmp_path / case).write_text(deck)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", case], cwd=tmp_path, env=environment, capture_output=True, text=True)
    missing = [name for name in outputs if not (tmp_path / name).is_file()]
    if result.returncode != 0 or missing:
        pytest.fail(f"ngspice did not write {missing} from {case}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return [np.loadtxt(tmp_path / name, skiprows=1, ndmin=2) for name in outputs]


def signed(device, value):
    return f"{-value if device.endswith('pmos') else value:g}"


def row_at_check_bias(device, corner="tt", temperature=27):
    header, rows = devices.read_rows(devices.table_path(device, corner, temperature))
    assert header["width"] == pytest.approx(DECK_WIDTH_UM * 1e-6)
    row = rows[np.isclose(rows[:, 0], LENGTH * 1e6) & np.isclose(rows[:, 1], VDS) & np.isclose(rows[:, 2], VGS)]
    assert len(row) == 1
    return dict(zip(devices.COLUMNS, row[0]))


def committed(device, corner="tt", temperature=27):
    """The table point at the check bias, through the lookup at the row's own gm/ID."""
    row = row_at_check_bias(device, corner, temperature)
    point = devices.lookup(device, corner, temperature, row["gm"] / row["id"], VDS, LENGTH)
    assert point.vgs == pytest.approx(VGS, abs=1e-9)
    return point


@pytest.mark.parametrize("device", devices.DEVICES)
def test_capacitance_and_gate_resistance_against_two_port(tmp_path, device):
    (data,) = simulate(tmp_path, "gmid_twoport.sp",
                       {"DEVICE": device, "VGS": signed(device, VGS), "VDS": signed(device, VDS)}, ["twoport.txt"])
    frequency = data[:, 0]
    scattering = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 2, 2)  # S11 S21 S12 S22 -> [[S11 S12] [S21 S22]]
    scattering = scattering.transpose(0, 2, 1)
    identity = np.eye(2)
    admittance = np.array([(identity - s) @ np.linalg.inv(identity + s) / 50 for s in scattering])

    # Capacitances are slopes through the origin over the whole sweep. Re(1/Y11) is read at the
    # table's own frequency, because gate leakage adds a term that falls as 1/f^2 (3 % for the
    # PMOS between 0.25 and 2 GHz).
    omega = 2 * math.pi * frequency
    cgg = np.dot(omega, admittance[:, 0, 0].imag) / np.dot(omega, omega) / DECK_WIDTH_UM
    cgd = -np.dot(omega, admittance[:, 0, 1].imag) / np.dot(omega, omega) / DECK_WIDTH_UM
    at_table_frequency = np.isclose(frequency, tables.FREQUENCY)
    assert at_table_frequency.sum() == 1
    ri = (1 / admittance[at_table_frequency, 0, 0]).real[0] * DECK_WIDTH_UM

    point = committed(device)
    print(f"{device}: cgs {point.cgs:.5e} against {cgg - cgd:.5e} F/um, cgd {point.cgd:.5e} against {cgd:.5e} F/um, "
          f"ri {point.ri:.5g} against {ri:.5g} ohm um")
    assert point.cgs == pytest.approx(cgg - cgd, rel=AGREEMENT, abs=0)
    assert point.cgd == pytest.approx(cgd, rel=AGREEMENT, abs=0)
    assert point.ri == pytest.approx(ri, rel=AGREEMENT, abs=0)


@pytest.mark.parametrize("device", devices.DEVICES)
def test_transconductance_against_finite_difference(tmp_path, device):
    sign = -1 if device.endswith("pmos") else 1
    gate_sweep = f"{sign * (VGS - STEP):g} {sign * (VGS + STEP):g} {sign * STEP:g}"
    drain_sweep = f"{sign * (VDS - STEP):g} {sign * (VDS + STEP):g} {sign * STEP:g}"
    gate, drain = simulate(tmp_path, "gmid_dc.sp",
                           {"DEVICE": device, "VGS": signed(device, VGS), "VDS": signed(device, VDS),
                            "GATE_SWEEP": gate_sweep, "DRAIN_SWEEP": drain_sweep},
                           ["gate.txt", "drain.txt"])
    assert gate.shape[0] == 3 and drain.shape[0] == 3
    gate_current = np.abs(gate[:, 1]) / DECK_WIDTH_UM
    drain_current = np.abs(drain[:, 1]) / DECK_WIDTH_UM
    gm = (gate_current[2] - gate_current[0]) / (2 * STEP)
    gds = (drain_current[2] - drain_current[0]) / (2 * STEP)

    point = committed(device)
    print(f"{device}: id {point.current_density:.5e} against {gate_current[1]:.5e} A/um, "
          f"gm {point.gm:.5e} against {gm:.5e} S/um, gds {point.gds:.5e} against {gds:.5e} S/um")
    assert point.current_density == pytest.approx(gate_current[1], rel=AGREEMENT, abs=0)
    assert point.gm == pytest.approx(gm, rel=AGREEMENT, abs=0)
    assert point.gds == pytest.approx(gds, rel=AGREEMENT, abs=0)


# STALE TABLES
def test_committed_table_matches_a_fresh_slice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine")
    slice_vgs = (0.4, 0.6, 0.8)
    fresh = np.array(tables.sweep("sg13_lv_nmos", "tt", 27, LENGTH, (VDS,), slice_vgs, tmp_path))
    _, rows = devices.read_rows(devices.table_path("sg13_lv_nmos", "tt", 27))
    for row in fresh:
        match = rows[np.isclose(rows[:, 0], row[0]) & np.isclose(rows[:, 1], row[1]) & np.isclose(rows[:, 2], row[2])]
        assert len(match) == 1, row[:3]
        np.testing.assert_allclose(match[0], row, rtol=1e-6, atol=0)


# CORNER SPREAD
@pytest.mark.parametrize("device", devices.DEVICES)
def test_corners_order_the_current(device):
    def current(corner, temperature):
        return committed(device, corner, temperature).current_density

    for temperature in (-40, 125):
        assert current("ss", temperature) < current("ff", temperature)
    slow_nmos, fast_nmos = current("sf", 27), current("fs", 27)
    if device.endswith("nmos"):
        assert slow_nmos < current("tt", 27) < fast_nmos
    else:
        assert fast_nmos < current("tt", 27) < slow_nmos


# LOOKUP
def test_lookup_on_a_grid_point_returns_the_row():
    point = committed("sg13_lv_nmos")
    assert point.cgg == pytest.approx(point.cgs + point.cgd)
    assert point.ft == pytest.approx(point.gm / (2 * math.pi * point.cgg))
    assert point.rds == pytest.approx(1 / point.gds)
    assert 10e9 < point.ft < 100e9


def test_lookup_between_grid_points_lies_between_them():
    gm_id = 10.0
    low = devices.lookup("sg13_lv_nmos", "tt", 27, gm_id, 0.6, LENGTH)
    high = devices.lookup("sg13_lv_nmos", "tt", 27, gm_id, 0.7, LENGTH)
    middle = devices.lookup("sg13_lv_nmos", "tt", 27, gm_id, 0.65, LENGTH)
    for name in ("current_density", "gm", "gds", "cgs", "cgd", "cds", "vgs"):
        values = sorted((getattr(low, name), getattr(high, name)))
        assert values[0] <= getattr(middle, name) <= values[1], name
    short = devices.lookup("sg13_lv_nmos", "tt", 27, gm_id, 0.6, 0.13e-6)
    long = devices.lookup("sg13_lv_nmos", "tt", 27, gm_id, 0.6, 0.26e-6)
    between = devices.lookup("sg13_lv_nmos", "tt", 27, gm_id, 0.6, 0.18e-6)
    assert long.current_density < between.current_density < short.current_density
    assert short.cgs < between.cgs < long.cgs


def test_gm_id_limits():
    low, high = devices.gm_id_range("sg13_lv_nmos", "tt", 27, VDS, LENGTH)
    for inside in (low * (1 + 1e-6), high * (1 - 1e-6)):
        devices.lookup("sg13_lv_nmos", "tt", 27, inside, VDS, LENGTH)
    for outside in (low * (1 - 1e-6), high * (1 + 1e-6)):
        with pytest.raises(devices.OutsideTableError, match="gm/ID"):
            devices.lookup("sg13_lv_nmos", "tt", 27, outside, VDS, LENGTH)


def test_vds_and_length_limits():
    for vds in (0.1, 1.2):
        devices.lookup("sg13_lv_pmos", "tt", 27, 10.0, vds, LENGTH)
    for vds in (0.1 - 1e-4, 1.2 + 1e-4, -0.6):
        with pytest.raises(devices.OutsideTableError, match="VDS"):
            devices.lookup("sg13_lv_pmos", "tt", 27, 10.0, vds, LENGTH)
    for length in (0.13e-6, 0.5e-6):
        devices.lookup("sg13_lv_pmos", "tt", 27, 10.0, VDS, length)
    for length in (0.129e-6, 0.501e-6):
        with pytest.raises(devices.OutsideTableError, match="L = "):
            devices.lookup("sg13_lv_pmos", "tt", 27, 10.0, VDS, length)


@pytest.mark.parametrize("device, corner, temperature", [
    ("sg13_hv_nmos", "tt", 27),
    ("nokit_nmos", "tt", 27),
    ("sg13_lv_nmos", "xx", 27),
    ("sg13_lv_nmos", "tt", 125),
    ("sg13_lv_nmos", "mos_tt", 27),
])
def test_unknown_device_or_corner(device, corner, temperature):
    with pytest.raises(devices.OutsideTableError):
        devices.lookup(device, corner, temperature, 10.0, VDS, LENGTH)


# SYNTHETIC TABLES
# Two profiles with different gm/ID reach: the first spans 4 to 20 1/V, the second 5 to 10 1/V.
PROFILES = ((20.0, 0.8), (10.0, 0.5))
SYNTHETIC_VGS = tuple(round(0.1 * step, 1) for step in range(11))


def synthetic(folder, axis, order):
    rows = []
    for length_index, length in enumerate((0.13, 0.26)):
        for vds_index, vds in enumerate((0.2, 0.4)):
            index = (length_index if axis == "length" else vds_index) ^ order
            peak, slope = PROFILES[index]
            for vgs in SYNTHETIC_VGS:
                current = 1e-6 * math.exp(2 * vgs)
                rows.append((length, vds, vgs, current, current * peak * (1 - slope * vgs), 1e-6,
                             1e-15, 0.4e-15, 0.2e-15, 100.0, 0.1))
    tables.write(devices.table_path("sg13_lv_nmos", "tt", 27, folder), "sg13_lv_nmos", "tt", 27, rows)


@pytest.mark.parametrize("axis", ("vds", "length"))
@pytest.mark.parametrize("order", (0, 1))
def test_range_between_unequal_nodes_in_both_orders(tmp_path, axis, order):
    synthetic(tmp_path, axis, order)
    vds, length = (0.3, 0.13e-6) if axis == "vds" else (0.2, 0.18e-6)
    low, high = devices.gm_id_range("sg13_lv_nmos", "tt", 27, vds, length, folder=tmp_path)
    assert (low, high) == pytest.approx((5.0, 10.0))
    devices.lookup("sg13_lv_nmos", "tt", 27, 7.0, vds, length, folder=tmp_path)
    for outside in (4.9, 10.1):
        with pytest.raises(devices.OutsideTableError, match="gm/ID"):
            devices.lookup("sg13_lv_nmos", "tt", 27, outside, vds, length, folder=tmp_path)

    # On a grid node only that node's own reach counts.
    node_vds, node_length = (0.2, 0.13e-6)
    reach = devices.gm_id_range("sg13_lv_nmos", "tt", 27, node_vds, node_length, folder=tmp_path)
    assert reach == pytest.approx((4.0, 20.0) if order == 0 else (5.0, 10.0))


# MISSING AND GARBLED FILES
def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(devices.TableError, match="sg13_lv_nmos_tt_27.csv") as caught:
        devices.lookup("sg13_lv_nmos", "tt", 27, 10.0, VDS, LENGTH, folder=tmp_path)
    assert isinstance(caught.value, ValueError)


def garble_number(lines):
    lines[-1] = lines[-1].replace(",", ",x", 1)


def garble_fields(lines):
    lines[-1] += ",1"


def garble_grid(lines):
    del lines[-1]


def garble_header(lines):
    lines[:] = [line for line in lines if not line.startswith("# frequency")]


def garble_generator(lines):
    del lines[0]


def garble_columns(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith("l_um"))
    lines[index] = lines[index].replace("cgs,cgd", "cgd,cgs")


def garble_device(lines):
    lines[:] = [line.replace("sg13_lv_nmos", "sg13_lv_pmos") for line in lines]


def garble_empty(lines):
    lines[:] = []


def garble_infinite(lines):
    lines[-1] = lines[-1].rsplit(",", 1)[0] + ",inf"


@pytest.mark.parametrize("garble", [garble_number, garble_fields, garble_grid, garble_header, garble_generator,
                                    garble_columns, garble_device, garble_empty, garble_infinite])
def test_garbled_table_names_the_file(tmp_path, garble):
    synthetic(tmp_path, "vds", 0)
    path = devices.table_path("sg13_lv_nmos", "tt", 27, tmp_path)
    lines = path.read_text().splitlines()
    garble(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(devices.TableError, match=path.name) as caught:
        devices.lookup("sg13_lv_nmos", "tt", 27, 7.0, 0.3, 0.13e-6, folder=tmp_path)
    assert isinstance(caught.value, ValueError)


def test_every_committed_table_loads():
    total = 0
    for device in devices.DEVICES:
        for corner, temperature in devices.CORNERS:
            data = devices.table(device, corner, temperature)
            assert data.path.read_text().startswith(f"# {tables.GENERATOR}")
            assert tuple(data.lengths) == tuple(length * 1e6 for length in tables.LENGTHS)
            assert tuple(data.vds) == tables.VDS and tuple(data.vgs) == tables.VGS
            total += data.path.stat().st_size
    assert total < 5e6


@pytest.mark.parametrize("device", devices.DEVICES)
def test_saturation_voltage_against_operating_point(tmp_path, device):
    (data,) = simulate(tmp_path, "gmid_vdsat.sp",
                       {"DEVICE": device, "VGS": signed(device, VGS), "VDS": signed(device, VDS)}, ["vdsat.txt"])
    measured = float(np.ravel(data)[-1])
    point = committed(device)
    print(f"{device}: vdsat {point.vdsat:.5g} against {measured:.5g} V")
    assert point.vdsat == pytest.approx(measured, rel=AGREEMENT, abs=0)
