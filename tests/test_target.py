import re

import numpy as np
import pytest

from kunline import target
from kunline.target import TargetError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "target"
LIMITS = ROOT / "signoff" / "splitter.limits.toml"

SPECIFICATION_CORNERS = (("tt", "tt", 27), ("ss_cold", "ss", -40), ("ss_hot", "ss", 125),
                         ("ff_cold", "ff", -40), ("ff_hot", "ff", 125))
SPECIFICATION_ROWS = ("s21", "s31", "s11", "s22", "s33", "s23", "magnitude_imbalance", "phase_imbalance",
                      "supply_current")


def edited(tmp_path, key, value):
    """The good case with one value replaced, its limits path made absolute."""
    text = (CASES / "good.toml").read_text().replace('"../../../signoff/splitter.limits.toml"', f'"{LIMITS}"')
    text, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.M)
    assert count == 1, key
    path = tmp_path / "target.toml"
    path.write_text(text)
    return path


# DESIGN TARGET
def test_design_target_loads_the_specification():
    result = target.load()
    assert result.cell == "splitter_core"
    assert result.limits_path.resolve() == LIMITS.resolve()
    assert [(corner.name, corner.process, corner.temp) for corner in result.corners] == list(SPECIFICATION_CORNERS)
    assert all(corner.vdd == 1.2 for corner in result.corners)
    assert tuple(row.name for row in result.rows) == SPECIFICATION_ROWS
    assert result.vdd == 1.2
    assert result.constraints.zvdd_max == 5.0
    assert result.constraints.imbalance_sigmas == 3.5
    assert result.fixture.needle_inductance == 1e-9


def test_design_target_rows():
    result = target.load()
    s21 = result.row("s21")
    assert (s21.figure, s21.bench, s21.name_in_bench) == ("sp.s21_min_db", "sp", "s21_min_db")
    assert (s21.minimum, s21.maximum, s21.unit, s21.samples) == (3, None, "dB", None)
    assert s21.corners == tuple(name for name, _, _ in SPECIFICATION_CORNERS)
    imbalance = result.row("phase_imbalance")
    assert (imbalance.maximum, imbalance.unit, imbalance.samples) == (5, "deg", 40)
    assert result.bound("s21") == 4.0
    assert result.bound("s23") == -23.0
    assert result.bound("supply_current") == 36.0


def test_band_frequencies():
    band = target.load().band
    frequencies = band.frequencies
    assert len(frequencies) == 141
    assert frequencies[0] == 1e9 and frequencies[-1] == 8e9
    assert np.allclose(np.diff(frequencies), 50e6, rtol=1e-9, atol=0)


def test_small_limits_file():
    result = target.load(CASES / "small.toml")
    assert [corner.name for corner in result.corners] == ["tt", "ss_cold"]
    assert result.row("s21").corners == ("tt", "ss_cold")
    assert result.row("s11").corners == ("tt",)


def test_bound_of_minimum_and_maximum_rows():
    result = target.load(CASES / "small.toml")
    assert result.bound("s21") == 3 + 1.0
    assert result.bound("s11") == -10 - 2.0
    assert result.row("s21").bound(0) == 3
    assert result.row("s11").bound(0) == -10


def test_unknown_row_name_fails():
    with pytest.raises(TargetError, match="no binding row 'noise_figure'"):
        target.load().row("noise_figure")


# ERRORS
@pytest.mark.parametrize("case, message", [
    ("garbled", "is not valid TOML"),
    ("unknown_top", "unknown key 'seed'"),
    ("unknown_nested", r"\[fixture\]: unknown key 'probe_capacitance'"),
    ("missing_key", r"\[band\]: missing key 'noise'"),
    ("old_step", "band.step is not read"),
    ("missing_section", "missing key 'constraints'"),
    ("missing_limits", "missing key 'limits'"),
    ("wrong_type", "supply.vdd must be a number, not text"),
    ("wrong_type_table", r"\[supply\] must be a table"),
    ("wrong_type_bool", "fixture.dc_block must be a number, not true or false"),
    ("wrong_type_limits", "limits must be text"),
    ("nonfinite", "band.high must be finite"),
    ("negative", "fixture.needle_resistance must be zero or positive, not -0.1"),
    ("low_above_high", "band.low .* must be below band.high"),
    ("low_zero", "band.low must be positive, not 0.0"),
    ("noise_outside", r"band.noise \(9e\+09 Hz\) lies outside the band"),
    ("margin_unknown", "margin.s44 names no row in limits file"),
    ("margin_stretch", "margin.noise_figure names a stretch row in limits file"),
    ("margin_missing", r"\[margin\] has no entry for the binding row 's23'"),
    ("limits_missing", "limits file .*none.limits.toml does not exist"),
    ("limits_garbled", "limits file .*garbled.limits.toml is not valid TOML"),
    ("limits_no_corners", "has no corners"),
    ("limits_wrong_kit", "names kit 'nokit', not ihp-sg13g2"),
    ("corner_nokit", r"corner nokit \(nokit at 27 C\) has no gm/ID table"),
    ("corner_temperature", r"corner tt_hot \(tt at 125 C\) has no gm/ID table"),
    ("corner_twice", "corner tt is given twice"),
    ("row_both_bounds", "row s21 must give exactly one of min and max"),
    ("row_figure", "figure 'sp_s21_min_db' is not of the form bench.name"),
    ("row_corner", "corner 'ss_cold' is not a corner of the limits file"),
    ("no_rows", "holds no binding row for cell gain_cell"),
    ("no_binding_rows", "holds no binding row for cell splitter_core"),
])
def test_error_cases(case, message):
    with pytest.raises(TargetError, match=message) as caught:
        target.load(CASES / f"{case}.toml")
    assert "\n" not in str(caught.value)
    assert str(CASES / f"{case}.toml") in str(caught.value) or ".limits.toml" in str(caught.value)


def test_missing_target_file_fails(tmp_path):
    with pytest.raises(TargetError, match="target file .* does not exist"):
        target.load(tmp_path / "none.toml")


def test_folder_as_target_fails(tmp_path):
    with pytest.raises(TargetError, match="cannot be read"):
        target.load(tmp_path)


def test_binary_target_fails(tmp_path):
    path = tmp_path / "target.toml"
    path.write_bytes(b"\xff\xfe limits = 1")
    with pytest.raises(TargetError, match="not valid TOML"):
        target.load(path)


def test_error_is_a_value_error():
    assert issubclass(TargetError, ValueError)


# LIMITS OF EACH VALUE
@pytest.mark.parametrize("key, passing, failing, message", [
    ("s23", "0", "-0.001", "margin.s23 must be zero or positive"),
    ("low", "50e6", "0", "band.low must be positive"),
    ("noise", "8e9", "8.001e9", "band.noise .* lies outside the band"),
    ("noise", "1e9", "0.999e9", "band.noise .* lies outside the band"),
    ("p1db", "8e9", "8.001e9", "band.p1db .* lies outside the band"),
    ("p1db", "1e9", "0.999e9", "band.p1db .* lies outside the band"),
    ("high", "500.95e9", "501.05e9", "needs 10002 points at steps of at most 50 MHz, more than 10001"),
    ("vdd", "0.001", "0", "supply.vdd must be positive"),
    ("port_resistance", "0.001", "0", "fixture.port_resistance must be positive"),
    ("dc_block", "1e-15", "0", "fixture.dc_block must be positive"),
    ("needle_inductance", "0", "-1e-15", "fixture.needle_inductance must be zero or positive"),
    ("needle_resistance", "0", "-0.001", "fixture.needle_resistance must be zero or positive"),
    ("zvdd_max", "0.001", "0", "constraints.zvdd_max must be positive"),
    ("cutoff_ratio", "1.001", "1", "constraints.cutoff_ratio must be more than 1"),
    ("headroom_min", "0", "-0.001", "constraints.headroom_min must be zero or positive"),
    ("loop_margin_min", "0", "-0.001", "constraints.loop_margin_min must be zero or positive"),
    ("imbalance_sigmas", "0.001", "0", "constraints.imbalance_sigmas must be positive"),
])
def test_value_just_inside_and_just_past(tmp_path, key, passing, failing, message):
    target.load(edited(tmp_path, key, passing))
    with pytest.raises(TargetError, match=message):
        target.load(edited(tmp_path, key, failing))


@pytest.mark.parametrize("key, passing, failing, spot", [
    ("low", "7.95e9", "8e9", "8e9"),
    ("high", "1.05e9", "1e9", "1e9"),
])
def test_band_edges_just_apart_and_together(tmp_path, key, passing, failing, spot):
    for value, fails in ((passing, False), (failing, True)):
        path = edited(tmp_path, key, value)
        text = path.read_text().replace("noise = 5e9", f"noise = {spot}").replace("p1db = 5e9", f"p1db = {spot}")
        path.write_text(text)
        if fails:
            with pytest.raises(TargetError, match="must be below band.high"):
                target.load(path)
        else:
            target.load(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_margin_fails(tmp_path, value):
    with pytest.raises(TargetError, match="margin.s21 must be finite"):
        target.load(edited(tmp_path, "s21", value))


# GRID RULE
@pytest.mark.parametrize("low, high, points, step", [
    (1e9, 8e9, 141, 50e6),
    (0.6e9, 5e9, 141, 4.4e9 / 140),
    (1.5e9, 10e9, 171, 50e6),
    (1e9, 1.1e9, 141, 0.1e9 / 140),
    (1e9, 8.01e9, 142, 7.01e9 / 141),
])
def test_grid_step_is_the_finer_of_50_mhz_and_band_over_140(low, high, points, step):
    band = target.Band(low=low, high=high, noise=low, p1db=low)
    assert band.points == points
    assert band.step == pytest.approx(step, rel=1e-12)
    assert band.step <= min(50e6, (high - low) / 140) * (1 + 1e-12)
    assert band.frequencies[0] == low and band.frequencies[-1] == high


def test_noise_point_is_the_nearest_grid_point():
    band = target.Band(low=0.6e9, high=5e9, noise=3e9, p1db=3e9)
    assert band.noise_index == 76
    assert abs(band.noise_point - 3e9) <= band.step / 2
    assert target.load().band.noise_index == 80
    assert target.load().band.noise_point == 5e9


# START DESIGN
def with_start_table(tmp_path, table):
    text = (CASES / "good.toml").read_text().replace('"../../../signoff/splitter.limits.toml"', f'"{LIMITS}"')
    path = tmp_path / "target.toml"
    path.write_text(text + "\n[start]\n" + table)
    return path


def test_start_table_is_read(tmp_path):
    loaded = target.load(with_start_table(tmp_path, "r1 = 96.6\nsections = 3\n"))
    assert loaded.start == {"r1": 96.6, "sections": 3.0}


def test_no_start_table(tmp_path):
    assert target.load(edited(tmp_path, "vdd", "1.2")).start == {}


@pytest.mark.parametrize("table, message", [
    ("", r"\[start\] is empty"),
    ('r1 = "96.6"\n', "start.r1 must be a number, not text"),
    ("r1 = -1\n", "start.r1 must be zero or positive"),
    ("r1 = nan\n", "start.r1 must be finite"),
])
def test_bad_start_table_fails(tmp_path, table, message):
    with pytest.raises(TargetError, match=message):
        target.load(with_start_table(tmp_path, table))


# SECTION COUNT OF THE SEARCH
def with_search(tmp_path, value):
    text = (CASES / "good.toml").read_text().replace('"../../../signoff/splitter.limits.toml"', f'"{LIMITS}"')
    path = tmp_path / "target.toml"
    path.write_text(text + f"\n[search]\nsections = {value}\n")
    return path


def test_design_target_searches_two_to_eight_sections():
    assert target.load().sections == (2, 8)


def test_no_search_table(tmp_path):
    assert target.load(edited(tmp_path, "vdd", "1.2")).sections is None


@pytest.mark.parametrize("passing, failing, message", [
    ("[2, 8]", "[1, 8]", "starts at 1, but the lines need at least 2 sections"),
    ("[2, 12]", "[2, 13]", "reaches 13, more than the 12 the search screens"),
    ("[4, 4]", "[5, 4]", "runs from 5 down to 4; give the least count first"),
])
def test_section_range_just_inside_and_just_past(tmp_path, passing, failing, message):
    assert target.load(with_search(tmp_path, passing)).sections == tuple(int(count) for count in passing[1:-1].split(","))
    with pytest.raises(TargetError, match=message):
        target.load(with_search(tmp_path, failing))


@pytest.mark.parametrize("value", ["3", "[3]", "[2, 5, 8]", "[2.0, 8]", "[2, 8.5]", '["2", "8"]', "[true, 8]",
                                   "{ least = 2, most = 8 }"])
def test_garbled_section_range_fails(tmp_path, value):
    with pytest.raises(TargetError, match="search.sections must be a list of two whole numbers"):
        target.load(with_search(tmp_path, value))


def test_search_table_keys(tmp_path):
    path = with_search(tmp_path, "[2, 8]")
    path.write_text(path.read_text().replace("sections = [2, 8]", "sections = [2, 8]\ntrials = 600"))
    with pytest.raises(TargetError, match=r"\[search\]: unknown key 'trials'"):
        target.load(path)
    path.write_text(path.read_text().replace("sections = [2, 8]\ntrials = 600", "count = [2, 8]"))
    with pytest.raises(TargetError, match=r"\[search\]: unknown key 'count'"):
        target.load(path)
    path.write_text(path.read_text().replace("count = [2, 8]\n", ""))
    with pytest.raises(TargetError, match=r"\[search\]: missing key 'sections'"):
        target.load(path)
