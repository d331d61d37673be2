import re

import pytest

from conftest import built
from kunline import corners
from test_splitter_netlist import DeckError, run_ngspice

COARSE = "sp lin 141 1G 8G"
FINE = "sp lin 701 1G 8G"      # 10 MHz
PEAK_TOLERANCE = 0.5           # dB


def on_grid(text, sweep):
    changed, count = re.subn(rf"^{re.escape(COARSE)}[ \t]*$", sweep, text, flags=re.M)
    if count != 1:
        raise DeckError(f"the sp bench sweeps '{COARSE}' {count} times, not once")
    return changed


def peaks_agree(coarse, fine):
    return abs(coarse - fine) <= PEAK_TOLERANCE


@pytest.fixture(scope="module")
def peaks(tmp_path_factory):
    title, body = built("build/bench/sp.sp").read_text().split("\n", 1)
    deck = f"{title}\n{corners.header('tt')}{body}"
    found = {}
    for name, sweep in (("coarse", COARSE), ("fine", FINE)):
        folder = tmp_path_factory.mktemp(name)
        found[name] = run_ngspice(folder, on_grid(deck, sweep), ["s23_max_db"], kit=True)["s23_max_db"]
    return found


def test_s23_peak_holds_on_the_fine_grid(peaks):
    assert peaks_agree(peaks["coarse"], peaks["fine"]), \
        f"S23 peak at tt: {peaks['coarse']:.3f} dB on 50 MHz, {peaks['fine']:.3f} dB on 10 MHz"


@pytest.mark.parametrize("first, second", [(-35.0, -35.0 + 0.99 * PEAK_TOLERANCE),
                                           (-35.0 + 0.99 * PEAK_TOLERANCE, -35.0)])
def test_peaks_just_inside_agree(first, second):
    assert peaks_agree(first, second)


@pytest.mark.parametrize("first, second", [(-35.0, -35.0 + 1.01 * PEAK_TOLERANCE),
                                           (-35.0 + 1.01 * PEAK_TOLERANCE, -35.0)])
def test_peaks_just_outside_differ(first, second):
    assert not peaks_agree(first, second)


@pytest.mark.parametrize("text, count", [
    ("* bench\n.control\nsp lin 140 1G 8G\n.endc\n", 0),
    (f"* bench\n.control\n{COARSE}\n{COARSE}\n.endc\n", 2),
], ids=["other_sweep", "twice"])
def test_deck_without_one_coarse_sweep_fails(text, count):
    with pytest.raises(DeckError, match=f"{count} times"):
        on_grid(text, FINE)


def test_fine_sweep_replaces_the_coarse_one():
    text = on_grid(f"* bench\n.control\nop\n{COARSE}\nprint s23_max_db\n.endc\n", FINE)
    assert FINE in text and COARSE not in text
