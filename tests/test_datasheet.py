import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest
import yaml

from kunline import corners, datasheet, datasheet_cace, datasheet_runs, sizing, sparams
from kunline.datasheet import Results, Row

from conftest import ROOT, built

LIMITS = ROOT / "signoff" / "splitter.limits.toml"
CORNER_NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def row(name="s21", minimum=None, maximum=None, samples=0):
    return Row(name, "sp", f"{name}_db", "dB", "", minimum, maximum, samples)


def results(figures=None, sampled=None, samples=0, corners=("tt", "ss_cold")):
    return Results("test", None, list(corners), samples, figures or {}, sampled or {})


def drive(tmp_path, *options):
    """Run the datasheet driver as `make datasheet` does, into a scratch folder."""
    command = [sys.executable, "-m", "kunline.datasheet", "--doc", str(tmp_path / "doc"), "--work",
               str(tmp_path / "work"), *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    return result, tmp_path / "doc" / "datasheet.rst"


def first_paragraph(path):
    text = path.read_text()
    body = text.split("\nSplitter datasheet\n", 1)[1].split("\n", 1)[1].strip()
    return body.split("\n\n")[0]


# SPECIFICATION
def test_rows_follow_the_limits_table():
    table = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["spec"]}
    for entry in datasheet.rows():
        assert entry.minimum == table[entry.name].get("min")
        assert entry.maximum == table[entry.name].get("max")
    assert [entry.name for entry in datasheet.rows()] == list(datasheet.ROWS)


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 's21'\nfigure = 'sp'\nmin = 3\n",
                                  "[[spec]]\nname = 's21'\nfigure = 'sp.s21_min_db'\n",
                                  "[[spec]]\nname = 's21'\nfigure = 'sp.s21_min_db'\nmin = 'low'\n",
                                  "[[spec]\nname = 's21'\n"],
                         ids=["empty", "figure", "no_limit", "garbled_limit", "not_toml"])
def test_a_bad_row_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows(path, ("s21",))


# MARGINS AND THE WORST CORNER
@pytest.mark.parametrize("value, sign", [(2.999, -1), (3.001, 1)])
def test_margin_just_past_a_minimum(value, sign):
    assert math.copysign(1, datasheet.margin(row(minimum=3), value)) == sign


@pytest.mark.parametrize("value, sign", [(-9.999, -1), (-10.001, 1)])
def test_margin_just_past_a_maximum(value, sign):
    assert math.copysign(1, datasheet.margin(row(maximum=-10), value)) == sign


@pytest.mark.parametrize("values", [(5.0, 4.0), (4.0, 5.0)])
def test_summary_picks_the_worst_corner_in_either_order(values):
    figures = {"tt": {"sp.s21_db": values[0]}, "ss_cold": {"sp.s21_db": values[1]}}
    summary = datasheet.summarize(row(minimum=3), results(figures))
    assert (summary.low, summary.typical, summary.high) == (4.0, values[0], 5.0)
    assert summary.margin == pytest.approx(1.0)
    assert summary.where == ("ss_cold" if values[1] == 4.0 else "tt")


@pytest.mark.parametrize("samples", [([0.1, 0.6], [0.2, 0.3]), ([0.2, 0.3], [0.6, 0.1])])
def test_summary_picks_the_worst_sample_in_either_order(samples):
    sampled = {"sp.s21_db": {"tt": samples[0], "ss_cold": samples[1]}}
    summary = datasheet.summarize(row(maximum=0.5, samples=2), results(sampled=sampled, samples=2))
    assert summary.high == 0.6 and summary.low == 0.1
    assert summary.margin == pytest.approx(-0.1)
    assert summary.where == ("tt sample 2" if samples[0][1] == 0.6 else "ss_cold sample 1")


def test_a_missing_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="no result at ss_cold"):
        datasheet.summarize(row(minimum=3), results({"tt": {"sp.s21_db": 5.0}}))


def test_a_short_sample_set_fails():
    sampled = {"sp.s21_db": {"tt": [0.1, 0.2], "ss_cold": [0.1]}}
    with pytest.raises(datasheet.DatasheetError, match="1 samples at ss_cold"):
        datasheet.summarize(row(maximum=0.5, samples=2), results(sampled=sampled, samples=2))


# BENCH OUTPUT
def sparams_text(points=3):
    names = " ".join(f"{name} {name}" for name in datasheet_runs.SPARAMS)
    lines = [f" frequency {names}"]
    for index in range(points):
        values = " ".join(f"{0.01 * (column + 1)} {-0.02 * index}" for column in range(9))
        lines.append(f" {1e9 + 5e7 * index:e} {values}")
    return "\n".join(lines) + "\n"


def test_sparams_are_read_into_a_matrix(tmp_path):
    path = tmp_path / "sparams.txt"
    path.write_text(sparams_text())
    frequency, matrix = datasheet_runs.read_sparams(path)
    assert matrix.shape == (3, 3, 3)
    assert matrix[2, 1, 0] == pytest.approx(0.04 - 0.04j)        # S21 at the third point


@pytest.mark.parametrize("change", ["truncated", "garbled", "short_line", "port_missing", "not_finite", "empty"])
def test_bad_sparams_fail(tmp_path, change):
    text = sparams_text()
    if change == "truncated":
        text = "\n".join(text.splitlines()[:2]) + "\n"
    elif change == "garbled":
        text = text.replace("0.03", "0.0x3", 1)
    elif change == "short_line":
        text = text.rsplit(" ", 2)[0] + "\n"
    elif change == "port_missing":
        text = text.replace("s_3_3 s_3_3", "s_3_9 s_3_9")
    elif change == "not_finite":
        text = text.replace("0.03", "nan", 1)
    else:
        text = ""
    path = tmp_path / "sparams.txt"
    path.write_text(text)
    with pytest.raises(datasheet_runs.RunError):
        datasheet_runs.read_sparams(path)


def test_missing_sparams_file_fails(tmp_path):
    with pytest.raises(datasheet_runs.RunError, match="cannot read"):
        datasheet_runs.read_sparams(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["title\n.control\nop\n", "title\n.control\nop\n.endc\n.control\n.endc\n"],
                         ids=["no_endc", "two_endc"])
def test_a_deck_without_one_control_block_fails(text):
    with pytest.raises(datasheet_runs.RunError, match=".endc"):
        datasheet_runs.with_dump(text, ["wrdata x.txt v(a)"])


def test_header_goes_after_the_title():
    deck = datasheet_runs.with_header("title\nR1 a 0 1\n.end\n", ".temp 27\n")
    assert deck.splitlines()[:3] == ["title", ".temp 27", "R1 a 0 1"]


# CACE DATASHEET AND TEMPLATES
def cace_datasheet():
    return yaml.safe_load((ROOT / "cace" / "splitter.yaml").read_text())


def test_cace_limits_follow_the_limits_table():
    parameters = cace_datasheet()["parameters"]
    for entry in datasheet.rows():
        name = datasheet_cace.parameter_of(entry.key)
        spec = parameters[name]["spec"][entry.figure]
        assert spec.get("minimum", {}).get("value") == entry.minimum, entry.name
        assert spec.get("maximum", {}).get("value") == entry.maximum, entry.name
        assert ("fail" in str(spec)) == entry.stretch, entry.name


def test_cace_runs_every_corner_and_the_samples():
    parameters = cace_datasheet()["parameters"]
    for name, parameter in parameters.items():
        assert parameter["conditions"]["corner"]["enumerate"] == CORNER_NAMES, name
    iterations = parameters["imbalance"]["conditions"]["iterations"]
    assert (iterations["minimum"], iterations["maximum"]) == (1, datasheet.SAMPLES)
    assert {entry.samples for entry in datasheet.rows() if entry.samples} == {datasheet.SAMPLES}


# CACE copies the templates without the sizing, so each holds its bench with the committed band filled in.
@pytest.mark.parametrize("bench", ["sp", "noise", "pd", "p1db"])
def test_cace_templates_keep_the_bench(bench):
    name = f"tb_{bench}.sch"
    project = datasheet_cace.sized_schematic((ROOT / "xschem" / name).read_text(), sizing.load(), name).rstrip()
    template = (ROOT / "cace" / "templates" / f"{bench}.sch").read_text()
    assert project.endswith('.endc"}')
    assert template.startswith(project[:-len('.endc"}')])
    assert "CACE\\{DUT_path\\}" in template


def test_sized_schematic_fails_on_an_unknown_key():
    with pytest.raises(datasheet_cace.CaceError, match="spirals.nothing"):
        datasheet_cace.sized_schematic("value=\\{spirals.nothing\\}", {"spirals": {}}, "x.sch")


def fake_run(tmp_path, runs):
    """A CACE run folder of the supply_current parameter, one entry per (folder, corner, data)."""
    folder = tmp_path / "RUN_1" / "parameters" / "supply_current"
    for name, corner, data in runs:
        here = folder / name
        here.mkdir(parents=True)
        (here / "conditions.yaml").write_text(yaml.safe_dump({"corner": corner}))
        if data is not None:
            (here / "sp_0.data").write_text(data)
    job = {"parameters": {"supply_current": cace_datasheet()["parameters"]["supply_current"]}}
    return tmp_path / "RUN_1", job


def corner_list(*names):
    return [corner for corner in corners.corners() if corner.name in names]


def test_cace_results_are_collected(tmp_path):
    run, job = fake_run(tmp_path, [("run_0", "tt", "23.0 " + "1 " * 9), ("run_1", "ss_cold", "24.5 " + "1 " * 9)])
    collected = datasheet_cace.collect(run, job, corner_list("tt", "ss_cold"), 0)
    assert collected.figures == {"tt": {"sp.idd_ma": 23.0}, "ss_cold": {"sp.idd_ma": 24.5}}


@pytest.mark.parametrize("runs, match", [
    ([("run_0", "tt", "23.0 " + "1 " * 9)], "no result at ss_cold"),
    ([("run_0", "tt", "23.0 " + "1 " * 9), ("run_1", "ss_cold", None)], "0 result files"),
    ([("run_0", "tt", "23.0 " + "1 " * 9), ("run_1", "ss_cold", "24.5 1 1")], "3 values"),
    ([("run_0", "tt", "23.0 " + "1 " * 9), ("run_1", "ss_cold", "2x.5 " + "1 " * 9)], "not a number"),
    ([("run_0", "tt", "23.0 " + "1 " * 9), ("run_1", "tt", "23.0 " + "1 " * 9)], "twice"),
], ids=["corner_missing", "no_file", "truncated", "garbled", "repeated"])
def test_bad_cace_results_fail(tmp_path, runs, match):
    run, job = fake_run(tmp_path, runs)
    with pytest.raises(datasheet_cace.CaceError, match=match):
        datasheet_cace.collect(run, job, corner_list("tt", "ss_cold"), 0)


# RUNS OF THE DRIVER
def test_cace_measures_the_supply_current_at_tt(tmp_path):
    built("build/bench/sp.sp")
    result, document = drive(tmp_path, "--corners", "tt", "--rows", "supply_current", "--samples", "0")
    assert result.returncode == 0, result.stderr
    assert "made by CACE 2.13.0" in first_paragraph(document), result.stdout + result.stderr
    data = list((tmp_path / "work" / "cace" / "runs").glob("RUN_*/parameters/supply_current/run_0/sp_0.data"))
    assert len(data) == 1
    current = float(data[0].read_text().split()[0])

    # The template and the sized schematic must reproduce the project's own bench; CACE reads six digits.
    plain = datasheet_runs.run_fallback({"sp": ["idd_ma"]}, corner_list("tt"), 0, [], tmp_path / "plain")
    assert current == pytest.approx(plain.figures["tt"]["sp.idd_ma"], rel=1e-5)


def test_fallback_on_a_copy_without_cace(tmp_path):
    """A copy of the project whose cace program is missing makes its datasheet by the fallback and says so."""
    built("build/bench/sp.sp")
    tree = tmp_path / "tree"
    for name in ("kunline", "cace", "xschem", "signoff", "design", "data"):
        shutil.copytree(ROOT / name, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "build" / "bench", tree / "build" / "bench")
    (tree / "doc").mkdir()
    command = [sys.executable, "-m", "kunline.datasheet", "--corners", "tt", "--rows", "supply_current,s21",
               "--samples", "0", "--cace", str(tree / "no_cace" / "cace")]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(tree)))
    assert result.returncode == 0, result.stderr
    opening = first_paragraph(tree / "doc" / "datasheet.rst")
    assert opening.startswith("This datasheet was made by the plain-ngspice fallback, because CACE failed")
    assert "no_cace" in opening
    assert (tree / "build" / "datasheet" / "fallback" / "sp" / "tt" / "run.log").is_file()


@pytest.mark.parametrize("program, failure", [
    ("missing", "there is no cace program at"),
    ("crashing", "cace exited with 1"),
    ("silent", "CACE left 0 run folders"),
])
def test_fallback_runs_when_cace_fails(tmp_path, program, failure):
    built("build/bench/sp.sp")
    path = tmp_path / "bin" / "cace"
    if program != "missing":
        path.parent.mkdir()
        body = {"crashing": "echo 'ERROR cannot read the datasheet' >&2; exit 1", "silent": "exit 0"}[program]
        path.write_text(f"#!/bin/sh\ncase \"$1\" in --version) echo 'cace 2.13.0';; *) {body};; esac\n")
        path.chmod(0o755)
    result, document = drive(tmp_path, "--corners", "tt", "--rows", "supply_current,s21,magnitude_imbalance",
                             "--samples", "2", "--cace", str(path))
    assert result.returncode == 0, result.stderr
    opening = first_paragraph(document)
    assert opening.startswith("This datasheet was made by the plain-ngspice fallback, because CACE failed")
    assert failure in opening
    assert (tmp_path / "work" / "fallback" / "sp" / "tt" / "run.log").is_file()
    assert re.search(r"supply current\n\s+- mA\n\s+- \n\s+- 40\n\s+- 2\d", document.read_text())
    assert "2 mismatch samples at each corner, with seeds 1 to 2" in document.read_text()
    assert (tmp_path / "work" / "fallback" / "sp" / "tt" / "sample_2" / "run.log").is_file()
    assert (tmp_path / "doc" / "datasheet_imbalance.png").stat().st_size > 1000
    assert "``build/datasheet/splitter_tt.s3p`` (Touchstone, 50 ohm)" in document.read_text()


def make_tree(folder):
    """A scratch tree in which the project's Makefile sees the built sp bench and nothing else of build/."""
    folder.mkdir(parents=True)
    for name in ("Makefile", "kunline", "signoff", ".venv"):
        (folder / name).symlink_to(ROOT / name)
    (folder / "build" / "bench").mkdir(parents=True)
    shutil.copy(built("build/bench/sp.sp"), folder / "build" / "bench" / "sp.sp")
    return folder


def test_touchstone_of_make_reads_back(tmp_path):
    import skrf

    tree = make_tree(tmp_path / "tree")
    target = "build/datasheet/splitter_tt.s3p"
    result = subprocess.run(["make", "-o", ".venv/.installed", "-o", "build/bench/sp.sp", target], cwd=tree,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "written by kunline.sparams" in (tree / target).read_text().splitlines()[0]
    network = sparams.read_touchstone(tree / target, 3)

    plain = datasheet_runs.run_fallback({"sp": ["s21_min_db"]}, corner_list("tt"), 0, [], tmp_path / "plain")
    frequency, matrix = plain.sparams["tt"]
    assert np.allclose(network.f, frequency, rtol=1e-9, atol=0)
    reference = skrf.Network(frequency=skrf.Frequency.from_f(network.f, unit="Hz"), s=matrix, z0=50.0)
    sparams.check_agreement(network, reference)
    assert network.s_db[:, 1, 0].min() == pytest.approx(plain.figures["tt"]["sp.s21_min_db"], abs=1e-4)


# THE COMMITTED DATASHEET
def test_committed_datasheet_names_its_maker_and_plots():
    document = ROOT / "doc" / "datasheet.rst"
    opening = first_paragraph(document)
    assert re.match(r"This datasheet was made by (CACE \d|the plain-ngspice fallback)", opening)
    for picture in re.findall(r"\.\. figure:: (\S+)", document.read_text()):
        assert (ROOT / "doc" / picture).is_file(), picture
    assert len(re.findall(r"\.\. figure::", document.read_text())) == 3
