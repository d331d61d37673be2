import re
import tomllib
from pathlib import Path

import pytest

from kunline import corners
from kunline.corners import Corner, CornerError

from conftest import ROOT

LIMITS = ROOT / "signoff" / "splitter.limits.toml"
KIT_LINE = 'kit = "ihp-sg13g2"\n'
TT = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'


def models():
    return corners.kit() / "libs.tech" / "ngspice" / "models"


# LIMITS TABLE
def test_corners_follow_the_limits_table():
    table = tomllib.loads(LIMITS.read_text())["corner"]
    found = corners.corners()
    assert [corner.name for corner in found] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert [(corner.process, corner.vdd, corner.temp) for corner in found] == \
        [(entry["process"], entry["vdd"], entry["temp"]) for entry in table]
    assert corners.corner("ss_hot") == Corner("ss_hot", "ss", 1.2, 125.0)


@pytest.mark.parametrize("text, message", [
    ('kit = "nokit"\n' + TT, "kit 'nokit'"),
    (TT, "kit None"),
    (KIT_LINE + TT.replace("temp = 27\n", ""), "temp None"),
    (KIT_LINE + TT.replace("vdd = 1.2", 'vdd = "1.2"'), "vdd '1.2'"),
    (KIT_LINE + TT.replace("vdd = 1.2", "vdd = true"), "vdd True"),
    (KIT_LINE + TT.replace("vdd = 1.2", "vdd = nan"), "vdd nan"),
    (KIT_LINE + TT.replace('process = "tt"', 'process = "sf"'), "process 'sf'"),
    (KIT_LINE + TT.replace('name = "tt"\n', ""), "named None"),
    (KIT_LINE, "no corner"),
    (KIT_LINE + TT * 2, "corner tt 2 times"),
    (KIT_LINE + '[[corner]\nname = "tt"\n', "cannot read"),
], ids=["nokit", "no_kit", "no_temp", "text_vdd", "bool_vdd", "nan_vdd", "process", "no_name", "none", "twice",
        "not_toml"])
def test_a_bad_limits_table_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CornerError, match=message):
        corners.corners(path)


def test_a_missing_limits_table_fails(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        corners.corners(tmp_path / "none.toml")


def test_an_unknown_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(KIT_LINE + TT.replace('"tt"\nprocess', '"ss"\nprocess'))
    with pytest.raises(CornerError, match="corner tt 0 times"):
        corners.corner("tt", path)
    with pytest.raises(CornerError, match="corner nocorner 0 times"):
        corners.header("nocorner")


# DECK HEADER
def test_tt_header():
    lines = corners.header("tt").splitlines()
    assert lines == [f".lib {models()}/cornerMOSlv.lib mos_tt", f".lib {models()}/cornerMOShv.lib mos_tt",
                     f".lib {models()}/cornerRES.lib res_typ", f".lib {models()}/cornerCAP.lib cap_typ",
                     f".lib {models()}/cornerHBT.lib hbt_typ", f".lib {models()}/cornerDIO.lib dio_tt",
                     f".include {models()}/sg13g2_bondpad.lib", ".option seed=1", ".temp 27", ".param vdd=1.2"]
    assert corners.header(corners.corner("tt")) == corners.header("tt")


def test_header_of_another_corner():
    text = corners.header("ff_cold")
    assert ".temp -40\n" in text and f".lib {models()}/cornerMOShv.lib mos_ff\n" in text
    assert f".lib {models()}/cornerDIO.lib dio_ff\n" in text


def test_header_of_a_mismatch_sample():
    corner = Corner("ss_hot", "ss", 1.1, 125)
    lines = corners.header(corner, 7).splitlines()
    sections = [line.split()[-1] for line in lines if line.startswith(".lib")]
    assert sections == ["mos_ss_mismatch", "mos_ss_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                        "hbt_typ_mismatch", "dio_ss"]
    assert lines[-3:] == [".option seed=7", ".temp 125", ".param vdd=1.1"]
    assert "mos_ss\n" in corners.header(corner)


def test_every_section_is_in_the_kit():
    for seed in (None, 1):
        for line in corners.header("ss_cold", seed).splitlines():
            words = line.split()
            if words[0] == ".include":
                assert Path(words[1]).is_file(), line
            elif words[0] == ".lib":
                text = Path(words[1]).read_text()
                assert re.search(rf"(?im)^\s*\.lib\s+{words[2]}\s*$", text), line
