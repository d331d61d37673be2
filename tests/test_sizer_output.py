import errno
import json
import os
import re
import subprocess
import sys

import pytest

from kunline import cli, equivalent, sizer, target

from conftest import ROOT

DESIGN_TARGET = ROOT / "design" / "target.toml"
# One trial for each section count of the design target, the fewest the search takes
TRIALS = 7
PROGRESS = re.compile(r"kunline: (\d+) of (\d+) trials, "
                      r"(?:none feasible so far|(\d+) feasible, best worst-corner supply current (\S+) mA)")
SCREEN = re.compile(r"kunline: screen of 1 trial for each section count: (\d+ (?:missed by \S+|\S+ mA)(?:, )?)+")
DONE = re.compile(rf"kunline: wrote (\S+) from {TRIALS} trials \(seed 1\) in \d+ s; (\d+) sections \(N_opt (\S+)\); "
                  r"worst-corner supply current (\S+) mA; linear equivalent in (\S+)\n")
PREVIOUS = "previous sizing\n"


def kunline(*arguments, cwd, module="kunline.cli"):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return [sys.executable, "-m", module, *map(str, arguments)], dict(cwd=cwd, env=environment, text=True)


def run(*arguments, cwd, module="kunline.cli"):
    command, options = kunline(*arguments, cwd=cwd, module=module)
    return subprocess.run(command, capture_output=True, **options)


def listing(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*"))


def expected_deck(sizing_path, folder):
    """The deck that write_deck gives for the design of a sizing file, written afresh into `folder`."""
    goal = target.load(DESIGN_TARGET)
    design = sizer.Design(**json.loads(sizing_path.read_text())["design"])
    typical = sizer.predict(design, goal)[sizer.typical(goal).name]
    deck = folder / f"{sizing_path.stem}_tt.sp"
    equivalent.write_deck(design, typical.state, typical.sections, sizer._fixture(goal), deck,
                          goal.band.frequencies)
    return deck.read_text()


# ENTRY POINT
def test_package_runs_as_a_module(tmp_path):
    result = run("--help", cwd=tmp_path, module="kunline")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("usage: kunline")
    result = run("size", "--help", cwd=tmp_path, module="kunline")
    assert result.returncode == 0, result.stderr
    assert "--deck-folder" in result.stdout


# REFUSED BEFORE THE SEARCH
@pytest.mark.parametrize("deck_folder", ["build", "build/sizer"])
def test_deck_folder_blocked_by_a_file(tmp_path, deck_folder):
    blocker = tmp_path / "build"
    blocker.write_text("a plain file\n")
    output = tmp_path / "sizing.json"
    output.write_text(PREVIOUS)
    result = run("size", "--target", DESIGN_TARGET, "-o", output, "--trials", TRIALS, "--deck-folder", deck_folder,
                 cwd=tmp_path)
    assert result.returncode == 3, result.stderr
    assert re.fullmatch(r"kunline: [^\n]*build[^\n]*\n", result.stderr), result.stderr
    assert result.stdout == ""
    assert listing(tmp_path) == ["build", "sizing.json"]
    assert blocker.read_text() == "a plain file\n"
    assert output.read_text() == PREVIOUS


@pytest.mark.parametrize("occupied", ["sizing_tt.sp", "sizing.json"])
def test_output_place_taken_by_a_folder(tmp_path, occupied):
    (tmp_path / occupied).mkdir()
    result = run("size", "--target", DESIGN_TARGET, "-o", tmp_path / "sizing.json", "--trials", TRIALS, cwd=tmp_path)
    assert result.returncode == 3, result.stderr
    assert re.fullmatch(r"kunline: [^\n]*\n", result.stderr), result.stderr
    assert listing(tmp_path) == [occupied]


def test_deck_name_that_the_deck_cannot_carry(tmp_path):
    output = tmp_path / "my sizing.json"
    result = run("size", "--target", DESIGN_TARGET, "-o", output, "--trials", TRIALS, cwd=tmp_path)
    assert result.returncode == 3, result.stderr
    assert re.fullmatch(r"kunline: [^\n]*my sizing_tt\.sp[^\n]*\n", result.stderr), result.stderr
    assert listing(tmp_path) == []


# TWO RUNS IN ONE FOLDER
def test_two_runs_in_one_folder(tmp_path):
    runs = {}
    for name in ("first", "second"):
        command, options = kunline("size", "--target", DESIGN_TARGET, "-o", f"{name}.json", "--trials", TRIALS,
                                   cwd=tmp_path)
        runs[name] = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, **options)
    results = {}
    for name, process in runs.items():
        stdout, stderr = process.communicate()
        results[name] = (process.returncode, stdout, stderr)

    assert listing(tmp_path) == ["first.json", "first_tt.sp", "second.json", "second_tt.sp"]
    for name, (status, stdout, stderr) in results.items():
        assert status == 0, stderr
        done = DONE.fullmatch(stdout)
        assert done and done.group(1, 5) == (f"{name}.json", f"{name}_tt.sp"), stdout
        # The screen takes every trial, so the progress of the last one comes before its summary.
        *others, screen = stderr.splitlines()
        assert SCREEN.fullmatch(screen), stderr
        progress = [PROGRESS.fullmatch(line) for line in others]
        assert len(progress) == 1 and progress[0], stderr
        assert progress[0].group(1, 2) == (str(TRIALS), str(TRIALS))
        assert float(progress[0].group(4)) == pytest.approx(float(done.group(4)), abs=0.006)
        data = json.loads((tmp_path / f"{name}.json").read_text())
        assert (int(done.group(2)), float(done.group(3))) == (data["lines"]["sections"], data["lines"]["n_opt"])

        deck = (tmp_path / f"{name}_tt.sp").read_text()
        fresh = tmp_path.parent / f"{tmp_path.name}_{name}_fresh"
        fresh.mkdir()
        assert deck == expected_deck(tmp_path / f"{name}.json", fresh)
        assert f"{name}_tt.sdata" in deck


# FAILURES WHILE WRITING
@pytest.fixture(scope="module")
def outcome():
    return sizer.search(target.load(DESIGN_TARGET), TRIALS, 1)


@pytest.fixture
def searched(monkeypatch, outcome):
    """run() with the search replaced by one done beforehand, so that only the writing is tried."""
    monkeypatch.setattr(sizer, "search", lambda *arguments, **options: outcome)
    return outcome


def half_deck(error):
    def write_deck(design, state, sections, fixture, path, frequencies):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* linear equivalent of the splitter\nR1 p1 0 50\n")
        raise error
    return write_deck


@pytest.mark.parametrize("error", [OSError(errno.ENOSPC, "No space left on device"),
                                   equivalent.EquivalentError("element 3 has zero resistance")])
def test_deck_fails_after_the_search(tmp_path, monkeypatch, searched, error):
    output = tmp_path / "sizing.json"
    output.write_text(PREVIOUS)
    monkeypatch.setattr(equivalent, "write_deck", half_deck(error))
    with pytest.raises(sizer.WriteError, match=str(error.args[-1])):
        sizer.run(DESIGN_TARGET, output, TRIALS, 1, deck_folder=tmp_path / "decks" / "tt")
    assert listing(tmp_path) == ["sizing.json"]
    assert output.read_text() == PREVIOUS


@pytest.mark.parametrize("deck_before", [None, "* previous deck\n"])
def test_sizing_fails_after_the_deck(tmp_path, monkeypatch, searched, deck_before):
    output = tmp_path / "sizing.json"
    output.write_text(PREVIOUS)
    deck = tmp_path / "sizing_tt.sp"
    if deck_before:
        deck.write_text(deck_before)
    replace = os.replace

    def refuse_the_sizing(source, destination):
        if os.fspath(destination) == os.fspath(output):
            raise OSError(errno.EACCES, "Permission denied")
        replace(source, destination)

    monkeypatch.setattr(os, "replace", refuse_the_sizing)
    with pytest.raises(sizer.WriteError, match="Permission denied"):
        sizer.run(DESIGN_TARGET, output, TRIALS, 1)
    assert listing(tmp_path) == (["sizing.json", "sizing_tt.sp"] if deck_before else ["sizing.json"])
    assert output.read_text() == PREVIOUS
    if deck_before:
        assert deck.read_text() == deck_before


def test_command_line_write_failure(tmp_path, monkeypatch, searched, capsys):
    output = tmp_path / "sizing.json"
    monkeypatch.setattr(equivalent, "write_deck", half_deck(equivalent.EquivalentError("a garbled element")))
    status = cli.main(["size", "--target", str(DESIGN_TARGET), "-o", str(output), "--trials", str(TRIALS)])
    captured = capsys.readouterr()
    assert status == 3
    assert re.fullmatch(r"kunline: [^\n]*a garbled element[^\n]*\n", captured.err), captured.err
    assert captured.out == ""
    assert listing(tmp_path) == []


def test_sizing_replaces_the_previous_whole(tmp_path, searched):
    output = tmp_path / "sizing.json"
    output.write_text(PREVIOUS)
    (tmp_path / "sizing_tt.sp").write_text("* previous deck\n")
    mask = os.umask(0o022)
    try:
        result = sizer.run(DESIGN_TARGET, output, TRIALS, 1)
    finally:
        os.umask(mask)
    assert result.deck == tmp_path / "sizing_tt.sp"
    assert listing(tmp_path) == ["sizing.json", "sizing_tt.sp"]
    assert json.loads(output.read_text()) == sizer.sizing(searched, DESIGN_TARGET, target.load(DESIGN_TARGET))
    assert output.stat().st_mode & 0o777 == 0o644
    assert result.deck.read_text().startswith("* linear equivalent of the splitter, written by")


# PROGRESS
class Finished:
    """The two fields of a finished Optuna trial that the progress reads."""

    def __init__(self, value, *violations):
        self.value = value
        self.constraints = {f"{index:02d}": violation for index, violation in enumerate(violations)}


def report(total, trials, every=50):
    lines = []
    progress = sizer.Progress(total, lines.append, every)
    for trial in trials:
        progress(None, trial)
    return lines


def test_progress_at_fixed_counts():
    trials = [Finished(40.0, 1.0)] * 49 + [Finished(31.5, 0.0, -2.0)] + [Finished(25.0, 0.5)] * 50
    trials += [Finished(28.25, -1.0)] * 20
    assert report(120, trials) == [
        "kunline: 50 of 120 trials, 1 feasible, best worst-corner supply current 31.50 mA",
        "kunline: 100 of 120 trials, 1 feasible, best worst-corner supply current 31.50 mA",
        "kunline: 120 of 120 trials, 21 feasible, best worst-corner supply current 28.25 mA",
    ]


def test_progress_on_a_multiple_of_the_step():
    assert [line.split(",")[0] for line in report(100, [Finished(30.0, 0.0)] * 100)] == [
        "kunline: 50 of 100 trials", "kunline: 100 of 100 trials"]


@pytest.mark.parametrize("values", [(30.0, 27.0), (27.0, 30.0)])
def test_progress_keeps_the_least_current(values):
    trials = [Finished(value, 0.0) for value in values]
    assert report(2, trials) == ["kunline: 2 of 2 trials, 2 feasible, best worst-corner supply current 27.00 mA"]


@pytest.mark.parametrize("trials", [
    [Finished(20.0, 1e-6), Finished(None)],
    [Finished(None), Finished(20.0, -1.0, 1e-6)],
])
def test_progress_counts_only_feasible_trials(trials):
    assert report(2, trials) == ["kunline: 2 of 2 trials, none feasible so far"]


def test_progress_limit_of_feasibility():
    assert report(1, [Finished(33.0, 0.0, 0.0)]) == [
        "kunline: 1 of 1 trials, 1 feasible, best worst-corner supply current 33.00 mA"]
