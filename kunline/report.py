import argparse
import csv
import math
import sys
from pathlib import Path

VALUES = Path("build/signoff/splitter/spec/values.csv")
ROWS = (("magnitude_imbalance", "dB", 0.5), ("phase_imbalance", "deg", 5.0))


class ReportError(ValueError):
    pass


def samples(path, row):
    """Mismatch samples of one row by corner, from a sign-off values.csv."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ReportError(f"{path} has no row, where and value columns")
    found = {}
    for number, record in enumerate(reader, start=2):
        if record["row"] != row:
            continue
        corner, _, sample = (record["where"] or "").partition(" sample ")
        if not sample:
            continue
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}, line {number}: '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {number}: the value is not finite")
        found.setdefault(corner, []).append(value)
    if not found:
        raise ReportError(f"{path} holds no mismatch samples of {row}")
    return found


def histograms(path, output):
    """doc/splitter_imbalance.png: both imbalance rows, every corner's samples, with the limits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for axis, (row, unit, limit) in zip(axes, ROWS):
        by_corner = samples(path, row)
        top = max(max(values) for values in by_corner.values())
        bins = [limit * step / 40 for step in range(41)] if top <= limit else 40
        for corner, values in by_corner.items():
            axis.hist(values, bins=bins, histtype="step", label=f"{corner} ({len(values)})")
        axis.axvline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xlabel(f"largest {row.replace('_', ' ')} from 1 to 8 GHz ({unit})")
        axis.set_ylabel("samples")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Histograms of the imbalance rows' mismatch samples.")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("-o", "--output", default="doc/splitter_imbalance.png")
    arguments = parser.parse_args(argv)
    try:
        histograms(arguments.values, arguments.output)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
