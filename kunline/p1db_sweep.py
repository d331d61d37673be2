import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, tables
from .printed import read_printed

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "bench" / "p1db.sp"
BUILD = ROOT / "build" / "p1db_sweep"
GENERATOR = "written by python -m kunline.p1db_sweep"
CORNER = "tt"

# LONG FORM
POWERS = (-30, -24, -21, -19, -18, -17, -16, -15.5, -15, -14.5, -14, -13.5, -13, -12.5, -12, -11.5,
          -11, -10, -9, -8, -6)                         # dBm
SETTLE_PERIODS = 200        # 40 ns, several time constants of the bias drift under drive
WINDOW_PERIODS = 50

FIGURES = ("ss_gain_a_db", "ss_gain_b_db", "p1db_dbm")


class SweepError(RuntimeError):
    pass


# DECK
def replace_once(text, pattern, line):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise SweepError(f"the p1db bench holds {len(found)} lines matching '{pattern}', not one")
    return re.sub(pattern, line, text, flags=re.M)


def long_form(text, powers=POWERS, settle=SETTLE_PERIODS, window=WINDOW_PERIODS):
    """The bench with other powers and more periods; everything else is the bench as built."""
    if len(powers) < 2 or list(powers) != sorted(powers):
        raise SweepError("the powers must rise, and there must be at least two")
    values = " ".join(f"({power:g})" for power in powers)
    text = replace_once(text, r"^compose pin_dbm values .*$", f"compose pin_dbm values {values}")
    text = replace_once(text, r"^let settle_periods = \d+$", f"let settle_periods = {settle}")
    return replace_once(text, r"^let window_periods = \d+$", f"let window_periods = {window}")


def deck(text, form):
    title, body = text.split("\n", 1)
    return f"* p1db bench at {CORNER}, {form} form, {GENERATOR}\n{corners.header(CORNER)}{body}"


# RUN
def figures(output, messages, folder):
    """The printed figures of one run; an ngspice error, a repeated figure or a missing one fails."""
    for line in (messages + output).splitlines():
        if re.search(r"\berror\b|no such vector|aborted|not available|timestep too small", line, re.I):
            raise SweepError(f"ngspice reported '{line.strip()}' in {folder}")
    try:
        return read_printed(output, FIGURES, SweepError)
    except SweepError as error:
        raise SweepError(f"{error} in {folder}, so the 1 dB point is undecided") from None


def run(form, text):
    folder = BUILD / form
    return figures(*tables.run(folder, deck(text, form)), folder)


def settings(text):
    """Number of powers, settling periods and window periods of a bench text."""
    powers = re.search(r"^compose pin_dbm values (.*)$", text, re.M)[1].split()
    settle, window = (int(re.search(rf"^let {part}_periods = (\d+)$", text, re.M)[1]) for part in ("settle", "window"))
    return len(powers), settle, window


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunline.p1db_sweep",
                                     description="run the p1db bench at tt as built and in its long form")
    parser.parse_args(argv)
    if not BENCH.is_file():
        print(f"p1db_sweep: {BENCH.relative_to(ROOT)} is missing: run `make netlists` first", file=sys.stderr)
        return 1

    start = time.monotonic()
    text = BENCH.read_text()
    try:
        forms = {"short": text, "long": long_form(text)}
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(zip(forms, pool.map(lambda form: run(form, forms[form]), forms)))
    except (SweepError, tables.SweepError, corners.CornerError) as error:
        print(f"p1db_sweep: {error}", file=sys.stderr)
        return 1

    print(f"{'form':6} {'powers':>6} {'settle':>6} {'window':>6} {'gain A':>8} {'gain B':>8} {'P1dB':>8}")
    for form, found in results.items():
        count, settle, window = settings(forms[form])
        print(f"{form:6} {count:6d} {settle:6d} {window:6d} {found['ss_gain_a_db']:8.3f} "
              f"{found['ss_gain_b_db']:8.3f} {found['p1db_dbm']:8.3f}")
    difference = results["long"]["p1db_dbm"] - results["short"]["p1db_dbm"]
    print(f"long less short: {difference:+.3f} dB; periods of 200 ps; dBm available at the input; "
          f"{time.monotonic() - start:.0f} s, runs in {BUILD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
