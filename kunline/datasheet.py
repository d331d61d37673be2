import argparse
import datetime
import math
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, datasheet_cace, datasheet_runs
from .datasheet_runs import ROOT, RunError

LIMITS = ROOT / "signoff" / "splitter.limits.toml"
TOUCHSTONE = ROOT / "build" / "datasheet" / "splitter_tt.s3p"    # written by kunline.sparams through make
ROWS = ("s21", "s31", "s11", "s22", "s33", "s23", "magnitude_imbalance", "phase_imbalance", "supply_current",
        "group_delay_ripple", "noise_figure", "input_p1db", "wake_time")
SAMPLES = 40
SAMPLED_ROWS = ("magnitude_imbalance", "phase_imbalance")
SPARAM_PLOTS = (("S21", 1, 0, "s21"), ("S31", 2, 0, "s31"), ("S11", 0, 0, "s11"),
                ("S22", 1, 1, "s22"), ("S33", 2, 2, "s33"), ("S23", 1, 2, "s23"))
PORTS = (("in", "inout", "RF input, 50 ohm, AC-coupled by the bench (100 pF)"),
         ("out_a", "inout", "RF output A, 50 ohm, AC-coupled by the bench (100 pF)"),
         ("out_b", "inout", "RF output B, 50 ohm, AC-coupled by the bench (100 pF)"),
         ("VDD", "inout", "1.2 V supply"),
         ("VSS", "inout", "ground"),
         ("PD", "in", "power-down, asserted high; low enables the splitter"))


class DatasheetError(ValueError):
    pass


# SPECIFICATION
@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    minimum: float = None
    maximum: float = None
    samples: int = 0
    stretch: bool = False

    @property
    def key(self):
        return f"{self.bench}.{self.figure}"


def rows(limits=LIMITS, names=ROWS):
    """The datasheet's rows of the specification, in datasheet order."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {limits}: {error}") from None
    found = {}
    for entry in table.get("spec", []):
        name = entry.get("name")
        if name not in names:
            continue
        if name in found:
            raise DatasheetError(f"{limits} defines row {name} twice")
        bench, dot, figure = str(entry.get("figure", "")).partition(".")
        if not dot or not bench or not figure:
            raise DatasheetError(f"row {name} has no figure of the form bench.name")
        limits_given = [entry.get(key) for key in ("min", "max") if key in entry]
        if not limits_given or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in limits_given):
            raise DatasheetError(f"row {name} has no numeric min or max")
        found[name] = Row(name, bench, figure, entry.get("unit", ""), entry.get("about", ""), entry.get("min"),
                          entry.get("max"), int(entry.get("samples", 0)), bool(entry.get("stretch", False)))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{limits} has no row {', '.join(missing)}")
    return [found[name] for name in names]


# RESULTS
@dataclass
class Results:
    tool: str
    failure: str                                    # why CACE did not make the datasheet, or None
    corners: list
    samples: int
    figures: dict = field(default_factory=dict)     # corner -> {bench.name: value}
    sampled: dict = field(default_factory=dict)     # bench.name -> corner -> values, seeds 1 upwards
    sparams: dict = field(default_factory=dict)     # corner -> (frequency, S)
    noise: dict = field(default_factory=dict)       # corner -> (frequency, NF in dB)
    not_run: dict = field(default_factory=dict)     # row -> reason
    seconds: float = 0.0
    ngspice: str = ""
    commit: str = ""
    date: str = ""


@dataclass
class Summary:
    low: float
    typical: float
    high: float
    margin: float
    where: str                                      # corner or sample of the worst value


def margin(row, value):
    """Distance of a value inside the row's limits, negative outside."""
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    return min(distances)


def summarize(row, results):
    """Lowest, typical (tt) and highest value of a row over the corners, and the worst margin."""
    if row.name in results.not_run:
        return None
    values = []
    if row.samples and results.samples:
        by_corner = results.sampled.get(row.key, {})
        for corner in results.corners:
            found = by_corner.get(corner)
            if not found or len(found) != results.samples:
                raise DatasheetError(f"row {row.name} has {len(found or [])} samples at {corner}, "
                                     f"not {results.samples}")
            values += [(value, f"{corner} sample {seed}") for seed, value in enumerate(found, start=1)]
        typical_values = by_corner.get("tt", [])
        typical = float(np.median(typical_values)) if typical_values else math.nan
    else:
        for corner in results.corners:
            value = results.figures.get(corner, {}).get(row.key)
            if value is None or not math.isfinite(value):
                raise DatasheetError(f"row {row.name} has no result at {corner}")
            values.append((value, corner))
        typical = results.figures.get("tt", {}).get(row.key, math.nan)
    worst_margin, where = min((margin(row, value), place) for value, place in values)
    numbers = [value for value, _ in values]
    return Summary(min(numbers), typical, max(numbers), worst_margin, where)


# RUN
def git_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown commit"
    if head.returncode != 0:
        return "unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def bench_figures(row_list, bench_folder):
    """The figures each built bench must print, and the rows whose bench is not built."""
    benches, not_run = {}, {}
    for row in row_list:
        if not (Path(bench_folder) / f"{row.bench}.sp").is_file():
            not_run[row.name] = f"the {row.bench} testbench is not built (no build/bench/{row.bench}.sp)"
            continue
        if row.samples and row.bench != "sp":
            raise DatasheetError(f"row {row.name} asks for mismatch samples of the {row.bench} bench")
        benches.setdefault(row.bench, []).append(row.figure)
    return benches, not_run


def run_fallback(row_list, corner_list, samples, work, bench_folder):
    benches, not_run = bench_figures(row_list, bench_folder)
    if not benches:
        raise DatasheetError("none of the datasheet's testbenches is built: run `make netlists` first")
    sample_figures = sorted({row.figure for row in row_list if row.samples and row.name not in not_run})
    collected = datasheet_runs.run_fallback(benches, corner_list, samples if sample_figures else 0,
                                            sample_figures, work, bench_folder)
    return collected, not_run


def produce(row_list, corner_list, samples, work, bench_folder, cace_program, log=print):
    """Results from CACE, or from the plain-ngspice fallback when CACE fails in any way."""
    start = time.monotonic()
    failure = None
    unsampled = {row.name: "no mismatch samples were asked for" for row in row_list if row.samples and not samples}
    active = [row for row in row_list if row.name not in unsampled]
    try:
        collected, not_run, tool = datasheet_cace.run(active, corner_list, samples, Path(work) / "cace",
                                                      cace_program, log=log)
    except datasheet_cace.CaceError as error:
        failure = str(error)
        log(f"datasheet: CACE failed ({failure}); running the built benches in plain ngspice")
        collected, not_run = run_fallback(active, corner_list, samples, Path(work) / "fallback", bench_folder)
        tool = "plain ngspice (fallback)"
    results = Results(tool, failure, [corner.name for corner in corner_list],
                      samples if any(row.samples for row in active) else 0,
                      collected.figures, collected.samples, collected.sparams, collected.noise,
                      {**unsampled, **not_run})
    results.seconds = time.monotonic() - start
    results.ngspice = datasheet_runs.ngspice_version()
    results.commit = git_commit()
    results.date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return results


# PLOTS
def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plotting().close(figure)


def run_line(results, what):
    corners = ", ".join(results.corners)
    return f"{what} by {results.tool}, {results.ngspice}, {results.date}, commit {results.commit}, corners {corners}"


def plot_sparams(results, row_list, path):
    pyplot = plotting()

    by_name = {row.name: row for row in row_list}
    figure, axes = pyplot.subplots(3, 2, figsize=(9, 8.5), sharex=True)
    for axis, (label, output, source, name) in zip(axes.flat, SPARAM_PLOTS):
        for corner in results.corners:
            frequency, matrix = results.sparams[corner]
            trace = matrix[:, output, source]
            if name == "s23":
                trace = np.where(np.abs(matrix[:, 2, 1]) > np.abs(trace), matrix[:, 2, 1], trace)
            axis.plot(frequency / 1e9, 20 * np.log10(np.abs(trace)), label=corner, linewidth=1)
        row = by_name.get(name)
        for limit in (row.minimum, row.maximum) if row else ():
            if limit is not None:
                axis.axhline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_ylabel(f"|{label}| (dB)" if name != "s23" else "larger of |S23|, |S32| (dB)")
        axis.grid(alpha=0.3)
    for axis in axes[-1]:
        axis.set_xlabel("frequency (GHz)")
    axes[0][0].legend(fontsize=7)
    save(figure, path)


def plot_imbalance(results, row_list, path):
    pyplot = plotting()

    sampled = [row for row in row_list if row.name in SAMPLED_ROWS]
    figure, axes = pyplot.subplots(1, len(sampled), figsize=(9, 3.6), squeeze=False)
    for axis, row in zip(axes[0], sampled):
        by_corner = results.sampled[row.key]
        top = max(max(values) for values in by_corner.values())
        limit = row.maximum
        bins = np.linspace(0, limit, 41) if top <= limit else 40
        for corner in results.corners:
            axis.hist(by_corner[corner], bins=bins, histtype="step", label=f"{corner} ({len(by_corner[corner])})")
        axis.axvline(limit, color="black", linestyle="--", linewidth=1)
        axis.set_xlabel(f"{row.about.split(',')[0]} ({row.unit})", fontsize=8)
        axis.set_ylabel("samples")
    axes[0][0].legend(fontsize=7)
    save(figure, path)


def plot_noise(results, row_list, path):
    pyplot = plotting()

    figure, axis = pyplot.subplots(figsize=(7, 3.8))
    for corner in results.corners:
        frequency, noise = results.noise[corner]
        axis.plot(frequency / 1e9, noise, label=corner, linewidth=1)
    row = next((row for row in row_list if row.name == "noise_figure"), None)
    if row is not None and row.maximum is not None:
        axis.plot([5], [row.maximum], marker="v", color="black", linestyle="none", label="limit at 5 GHz")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF of the worse output (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, path)


# DOCUMENT
def number(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.3g}" if abs(value) < 1e4 else f"{value:.0f}"


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def opening(results):
    if results.failure is None:
        return (f"This datasheet was made by {results.tool}, which ran the testbench templates in ``cace/`` "
                "on the splitter schematic.")
    return (f"This datasheet was made by the plain-ngspice fallback, because CACE failed: {results.failure}. "
            "The project's own testbenches (``build/bench``) were run at each corner in its place.")


def document(results, row_list, figures, samples_note):
    summaries = {row.name: summarize(row, results) for row in row_list}
    spec_lines = []
    for row in row_list:
        summary = summaries[row.name]
        name = row.name.replace("_", " ") + (" (stretch)" if row.stretch else "")
        if summary is None:
            spec_lines.append([name, row.unit, number(row.minimum), number(row.maximum), "", "", "", "",
                               f"not run: {results.not_run[row.name]}"])
            continue
        status = "met" if summary.margin >= 0 else f"missed at {summary.where}"
        spec_lines.append([name, row.unit, number(row.minimum), number(row.maximum), number(summary.low),
                           number(summary.typical), number(summary.high), number(summary.margin), status])

    text = [
        ".. Written by kunline.datasheet (`make datasheet`). Edit the generator, not this file.",
        "",
        "==================",
        "Splitter datasheet",
        "==================",
        "",
        opening(results),
        "",
        "The splitter takes one 1 to 8 GHz input and delivers two matched, isolated and amplified copies of it. "
        "One artificial gate line feeds two drain lines through three cascode gain cells in IHP SG13G2 1.2 V "
        "CMOS, and a constant-gm bias generator and a power-down pin (PD) complete the block. "
        "The figures below are for the schematic with lumped spiral models. The core is not laid out yet, so "
        "no extracted netlist has been characterized.",
        "",
        "Ports",
        "=====",
        "",
        table(["Pin", "Direction", "Function"], [list(port) for port in PORTS]),
        "Specification",
        "=============",
        "",
        f"Run: {run_line(results, 'results')}. {samples_note}",
        "",
        "Min, typical and max are taken over the corners. Typical is the tt result, and for the imbalance rows "
        "it is the median of the tt samples, whose min and max run over every sample at every corner. "
        "The margin is the distance of the worst value inside the limit, so a negative margin is a miss. "
        "Stretch rows are printed but do not gate the design.",
        "",
        table(["Row", "Unit", "Limit min", "Limit max", "Min", "Typical", "Max", "Margin", "Status"], spec_lines),
        "The wake time is read with the input behind the fixture's 100 pF block and the outputs DC-coupled "
        "through 50 ohm to their enabled levels. With 100 pF blocks on the outputs too, each block recharges "
        "through Rd and 50 ohm with a time constant of about 10 ns while it carries half of its line's "
        "current, which alone holds the supply current off its final value for about 33 ns. That floor "
        "belongs to the fixture, not to the splitter.",
        "",
        "Corners",
        "=======",
        "",
        table(["Corner", "Process", "VDD (V)", "Temperature (C)"],
              [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}"]
               for corner in figures["corners"]]),
    ]
    if "sparams" in figures:
        text += ["S-parameters", "============", "",
                 f".. figure:: {figures['sparams']}", "   :width: 100 %", "",
                 f"   S-parameters of the sp testbench from 1 to 8 GHz on the 50 MHz grid, every corner. "
                 f"Run: {run_line(results, 'sp bench')}. Dashed lines are the limits.", "",
                 f"``make datasheet`` also writes the tt three-port as ``{TOUCHSTONE.relative_to(ROOT)}`` "
                 f"(Touchstone, 50 ohm), from plain AC runs of the sp testbench.", ""]
    if "imbalance" in figures:
        text += ["Mismatch", "========", "",
                 f".. figure:: {figures['imbalance']}", "   :width: 100 %", "",
                 f"   Largest magnitude and phase imbalance from 1 to 8 GHz in each mismatch sample. "
                 f"Run: {run_line(results, 'sp bench')}. {samples_note} Dashed lines are the limits.", ""]
    if "noise" in figures:
        text += ["Noise", "=====", "",
                 f".. figure:: {figures['noise']}", "   :width: 80 %", "",
                 f"   Noise figure of the worse output against a 290 K source. "
                 f"Run: {run_line(results, 'noise bench')}.", ""]
    text += ["Extracted netlist", "=================", "",
             "This section will hold the same table for the netlist that signoff extracts from the core layout "
             "(``cace --source rcx``). The core has no layout yet.", ""]
    return "\n".join(text)


def write(results, row_list, corner_list, doc):
    """doc/datasheet.rst with its plots."""
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    figures = {"corners": corner_list}
    if results.sparams:
        plot_sparams(results, row_list, doc / "datasheet_sparams.png")
        figures["sparams"] = "datasheet_sparams.png"
    if results.samples and all(row.key in results.sampled for row in row_list if row.name in SAMPLED_ROWS) \
            and any(row.name in SAMPLED_ROWS for row in row_list):
        plot_imbalance(results, row_list, doc / "datasheet_imbalance.png")
        figures["imbalance"] = "datasheet_imbalance.png"
    if results.noise:
        plot_noise(results, row_list, doc / "datasheet_noise.png")
        figures["noise"] = "datasheet_noise.png"
    if results.samples:
        samples_note = (f"The imbalance rows hold {results.samples} mismatch samples at each corner, "
                        f"with seeds 1 to {results.samples}.")
    else:
        samples_note = "No mismatch samples were run."
    (doc / "datasheet.rst").write_text(document(results, row_list, figures, samples_note))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterize the splitter with CACE, or plain ngspice if CACE "
                                                 "fails, and write doc/datasheet.rst.")
    parser.add_argument("--corners", help="these corners, with commas between them (default: every corner)")
    parser.add_argument("--rows", help="these rows, with commas between them (default: every datasheet row)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at each corner")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheet"))
    parser.add_argument("--benches", default=str(ROOT / "build" / "bench"))
    parser.add_argument("--cace", default=None, help="the cace program (default: the one beside this Python)")
    arguments = parser.parse_args(argv)
    try:
        corner_list = corners.corners(LIMITS)
        if arguments.corners:
            wanted = arguments.corners.split(",")
            unknown = [name for name in wanted if name not in {corner.name for corner in corner_list}]
            if unknown:
                raise DatasheetError(f"the limits table has no corner {', '.join(unknown)}")
            corner_list = [corner for corner in corner_list if corner.name in wanted]
        names = tuple(arguments.rows.split(",")) if arguments.rows else ROWS
        unknown = [name for name in names if name not in ROWS]
        if unknown:
            raise DatasheetError(f"the datasheet has no row {', '.join(unknown)}")
        if arguments.samples < 0:
            raise DatasheetError("the number of samples cannot be negative")
        row_list = rows(LIMITS, names)
        results = produce(row_list, corner_list, arguments.samples, arguments.work, arguments.benches,
                          arguments.cace)
        write(results, row_list, corner_list, arguments.doc)
    except (DatasheetError, RunError, corners.CornerError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    print(f"datasheet: {results.tool} in {results.seconds:.0f} s, written to {arguments.doc}/datasheet.rst")
    for row, reason in results.not_run.items():
        print(f"datasheet: {row} not run: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
