import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import sizing
from .corners import header
from .datasheet_runs import JOBS, ROOT, RunError, Collected, read_columns, read_sparams

DATASHEET = ROOT / "cace" / "splitter.yaml"
TEMPLATES = ROOT / "cace" / "templates"
SCHEMATICS = ROOT / "xschem"
ACCEPTED_EXITS = {0, 2}     # 2: a limit is missed, which the datasheet reports itself
SAMPLED = "imbalance"
PLACEHOLDER = re.compile(r"\\\{([a-z][a-z0-9_]*)\.([a-z][a-z0-9_]*)\\\}")


class CaceError(RuntimeError):
    pass


def parameter_of(figure):
    """The CACE parameter that measures a bench figure (bench.name)."""
    special = {"sp.idd_ma": "supply_current", "sp.imbalance_db": SAMPLED, "sp.imbalance_deg": SAMPLED,
               "noise.nf_db": "noise_figure", "pd.wake_ns": "wake_time", "p1db.p1db_dbm": "input_p1db"}
    if figure in special:
        return special[figure]
    if figure.startswith("sp."):
        return "sparameters"
    raise CaceError(f"no CACE parameter measures {figure}")


# PREPARATION
def sized_schematic(text, data, source):
    """A schematic with every escaped {section.key} replaced by the sizing's number."""
    try:
        return PLACEHOLDER.sub(lambda match: sizing.placeholder_value(data, *match.groups(), source), text)
    except sizing.SizingError as error:
        raise CaceError(str(error)) from None


def prepare(work, corner_list, data):
    """Sized schematics, the templates and one model file per corner and model set, under work."""
    schematics = work / "xschem"
    templates = work / "templates"
    schematics.mkdir(parents=True)
    templates.mkdir(parents=True)
    for path in sorted(SCHEMATICS.glob("*.sch")):
        (schematics / path.name).write_text(sized_schematic(path.read_text(), data, path.name))
    for path in sorted(SCHEMATICS.glob("*.sym")) + [SCHEMATICS / "xschemrc"]:
        shutil.copy(path, schematics / path.name)
    for path in sorted(TEMPLATES.glob("*.sch")):
        shutil.copy(path, templates / path.name)

    # The template sets the seed itself, so the corner's own seed line is dropped.
    for corner in corner_list:
        for models, seed in (("nominal", None), ("mismatch", 1)):
            lines = [line for line in header(corner, seed).splitlines() if not line.startswith(".option seed")]
            (templates / f"corner_{corner.name}_{models}.spice").write_text("\n".join(lines) + "\n")


def job_datasheet(datasheet, work, parameters, corner_list, samples):
    """The datasheet with paths into the work folder, the chosen corners and samples, and only the parameters asked for."""
    job = dict(datasheet)
    job["paths"] = dict(datasheet.get("paths", {}), root=str(ROOT), schematic=str(work / "xschem"),
                        netlist=str(work / "netlist"), templates=str(work / "templates"), runs=str(work / "runs"))
    missing = [name for name in parameters if name not in datasheet.get("parameters", {})]
    if missing:
        raise CaceError(f"{DATASHEET.relative_to(ROOT)} has no parameter {', '.join(missing)}")
    job["parameters"] = {}
    for name in parameters:
        parameter = dict(datasheet["parameters"][name])
        conditions = {key: dict(value) for key, value in parameter.get("conditions", {}).items()}
        if "corner" not in conditions or "enumerate" not in conditions["corner"]:
            raise CaceError(f"parameter {name} does not enumerate the corners")
        conditions["corner"]["enumerate"] = [corner.name for corner in corner_list]
        if "iterations" in conditions:
            conditions["iterations"]["maximum"] = samples
        parameter["conditions"] = conditions
        job["parameters"][name] = parameter
    return job


# RESULTS
def read_data(path, count):
    try:
        words = Path(path).read_text().split()
    except OSError as error:
        raise CaceError(f"CACE left no result file {path}: {error}") from None
    if len(words) != count:
        raise CaceError(f"{path} holds {len(words)} values, not {count}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise CaceError(f"{path} holds a value that is not a number") from None
    if not all(np.isfinite(values)):
        raise CaceError(f"{path} holds a value that is not finite")
    return values


def read_conditions(path):
    import yaml

    try:
        conditions = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise CaceError(f"cannot read {path}: {error}") from None
    if not isinstance(conditions, dict) or "corner" not in conditions:
        raise CaceError(f"{path} names no corner")
    return conditions


def collect(run_dir, job, corner_list, samples):
    """Figures, mismatch samples, S-parameters and noise figure from the run folders that CACE left."""
    collected = Collected()
    for name, parameter in job["parameters"].items():
        config = parameter["tool"]["ngspice"]
        bench = Path(config["template"]).stem
        variables = config["variables"]
        folder = Path(run_dir) / "parameters" / name
        runs = sorted(folder.glob("run_*/conditions.yaml")) + sorted(folder.glob("run_*/run_*/conditions.yaml"))
        seen = {}
        for conditions_path in runs:
            conditions = read_conditions(conditions_path)
            corner = conditions["corner"]
            here = conditions_path.parent
            data = sorted(here.glob(f"{bench}_*{config.get('suffix', '.data')}"))
            if len(data) != 1:
                raise CaceError(f"parameter {name} has {len(data)} result files in {here}, not one")
            values = dict(zip(variables, read_data(data[0], len(variables))))
            values.pop(None, None)
            if "collate" in config:
                seed = int(conditions[config["collate"]])
                seen.setdefault(corner, {})[seed] = values
                continue
            if corner in seen:
                raise CaceError(f"parameter {name} ran twice at {corner}")
            seen[corner] = values
            figures = collected.figures.setdefault(corner, {})
            figures.update({f"{bench}.{variable}": value for variable, value in values.items()})
            if name == "sparameters":
                try:
                    collected.sparams[corner] = read_sparams(here / "sparams.txt")
                except RunError as error:
                    raise CaceError(str(error)) from None
            if name == "noise_figure":
                try:
                    frequency, (worse,) = read_columns(here / "nf.txt", ["worse_db"])
                except RunError as error:
                    raise CaceError(str(error)) from None
                collected.noise[corner] = (frequency, np.real(worse))
        for corner in corner_list:
            if corner.name not in seen:
                raise CaceError(f"parameter {name} has no result at {corner.name}")
            if "collate" in config:
                seeds = sorted(seen[corner.name])
                if seeds != list(range(1, samples + 1)):
                    raise CaceError(f"parameter {name} has samples {seeds[:3]}... at {corner.name}, "
                                    f"not seeds 1 to {samples}")
                for seed in seeds:
                    for variable, value in seen[corner.name][seed].items():
                        collected.samples.setdefault(f"{bench}.{variable}", {}).setdefault(corner.name, []).append(value)
    return collected


# RUN
def default_program():
    return Path(sys.executable).parent / "cace"


def version(program):
    try:
        result = subprocess.run([str(program), "--version"], capture_output=True, text=True)
    except OSError as error:
        raise CaceError(f"cannot start {program}: {error}") from None
    found = re.search(r"(\d+\.\d+\.\d+)", result.stdout + result.stderr)
    if result.returncode != 0 or not found:
        raise CaceError(f"{program} --version exited with {result.returncode} and names no version")
    return f"CACE {found.group(1)}"


def run(row_list, corner_list, samples, work, program=None, log=print):
    """Run CACE on the splitter schematic; (collected results, rows not run with the reason, tool name)."""
    import yaml

    program = Path(program) if program else default_program()
    if not program.is_file() or not os.access(program, os.X_OK):
        raise CaceError(f"there is no cace program at {program}")
    tool = version(program)
    try:
        datasheet = yaml.safe_load(DATASHEET.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise CaceError(f"cannot read {DATASHEET}: {error}") from None

    not_run, parameters = {}, []
    for row in row_list:
        name = parameter_of(row.key)
        if datasheet.get("parameters", {}).get(name, {}).get("status") == "skip":
            not_run[row.name] = f"its CACE parameter {name} is marked skip, because the {row.bench} testbench " \
                                f"is not written yet"
            continue
        if name not in parameters:
            parameters.append(name)
    if not parameters:
        raise CaceError("no CACE parameter is left to run")

    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    try:
        data = sizing.load()
    except sizing.SizingError as error:
        raise CaceError(str(error)) from None
    prepare(work, corner_list, data)
    job = job_datasheet(datasheet, work, parameters, corner_list, samples)
    job_path = work / "cace" / "splitter.yaml"
    job_path.parent.mkdir(parents=True)
    job_path.write_text(yaml.safe_dump(job, sort_keys=False))

    command = [str(program), str(job_path), "--source", "schematic", "--jobs", str(JOBS), "--parallel-parameters",
               "1", "--run-path", str(work / "runs"), "--no-progress-bar", "--no-plot", "--parameter", *parameters]
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       OMP_NUM_THREADS="1")
    log(f"datasheet: {tool} on {', '.join(parameters)} at {', '.join(corner.name for corner in corner_list)}")
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CaceError(f"cannot start {program}: {error}") from None
    output = result.stdout + result.stderr
    (work / "cace.log").write_text(output)
    if result.returncode not in ACCEPTED_EXITS:
        errors = [line.strip() for line in output.splitlines() if re.search(r"error|Traceback", line, re.I)]
        detail = errors[0] if errors else (output.strip().splitlines() or ["no output"])[-1]
        raise CaceError(f"cace exited with {result.returncode} ({detail})")
    runs = sorted((work / "runs").glob("RUN_*"))
    if len(runs) != 1:
        raise CaceError(f"CACE left {len(runs)} run folders in {work / 'runs'}, not one")
    return collect(runs[0], job, corner_list, samples), not_run, tool
