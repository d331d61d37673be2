import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .corners import Corner, header, kit
from .printed import read_printed

ROOT = Path(__file__).resolve().parent.parent
JOBS = 2                    # ngspice processes at once, one thread each
SPARAMS = tuple(f"s_{row}_{column}" for row in (1, 2, 3) for column in (1, 2, 3))
ERROR_LINE = re.compile(r"\berror\b|no such vector|aborted|interrupted|timestep too small|cannot open", re.I)


class RunError(ValueError):
    pass


# DECKS
def with_header(text, head):
    """A bench deck with the corner lines placed after its title line."""
    title, newline, body = text.partition("\n")
    if not newline or not body.strip():
        raise RunError("the bench deck is empty")
    return f"{title}\n{head}{body}"


def with_dump(text, lines):
    """A bench deck with more control lines before the end of its control block."""
    ends = [match.start() for match in re.finditer(r"(?im)^\.endc\b", text)]
    if len(ends) != 1:
        raise RunError(f"the bench deck has {len(ends)} .endc lines, not one")
    dump = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n" + "".join(f"{line}\n" for line in lines)
    return text[:ends[0]] + dump + text[ends[0]:]


def read_columns(path, names):
    """The scale and named vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector has two columns under one name, and comes back complex."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise RunError(f"{path} holds fewer than two points")
    heads = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise RunError(f"{path} has a line that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(heads):
        raise RunError(f"{path} has lines of another length than its {len(heads)} column names")
    if not np.all(np.isfinite(table)):
        raise RunError(f"{path} holds a value that is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise RunError(f"{path} has a scale that does not rise")
    vectors = []
    for name in names:
        columns = [index for index, head in enumerate(heads) if head == name]
        if len(columns) == 1:
            vectors.append(table[:, columns[0]])
        elif len(columns) == 2:
            vectors.append(table[:, columns[0]] + 1j * table[:, columns[1]])
        else:
            raise RunError(f"{path} has {len(columns)} columns named {name}")
    return scale, vectors


def read_sparams(path):
    """Frequency and the 3 by 3 S-matrix at each point."""
    frequency, vectors = read_columns(path, SPARAMS)
    matrix = np.stack(vectors, axis=1).reshape(len(frequency), 3, 3)
    return frequency, matrix


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot run ngspice: {error}") from None
    found = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not found:
        raise RunError("ngspice does not name its version")
    return f"ngspice-{found.group(1)}"


def run_deck(folder, deck, wanted):
    """Run one deck in its own folder with the kit's start-up file; the figures it prints."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on this machine")
    spiceinit = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RunError(f"the IHP SG13G2 kit has no {spiceinit}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} in {folder}")
    for line in (result.stdout + result.stderr).splitlines():
        if ERROR_LINE.search(line):
            raise RunError(f"ngspice reported '{line.strip()}' in {folder}")
    return read_printed(result.stdout, wanted, RunError)


# PLAIN NGSPICE RUNS
@dataclass
class Job:
    bench: str
    corner: Corner
    seed: int = None
    wanted: tuple = ()
    dumps: tuple = ()

    @property
    def where(self):
        return self.corner.name if self.seed is None else f"{self.corner.name}/sample_{self.seed}"


@dataclass
class Collected:
    figures: dict = field(default_factory=dict)     # corner -> {bench.name: value}
    samples: dict = field(default_factory=dict)     # bench.name -> corner -> values in seed order
    sparams: dict = field(default_factory=dict)     # corner -> (frequency, S)
    noise: dict = field(default_factory=dict)       # corner -> (frequency, NF in dB)


SP_DUMP = "wrdata sparams.txt " + " ".join(SPARAMS)
NOISE_DUMP = "wrdata nf.txt worse_db"


def plan(benches, corner_list, samples, sample_figures):
    """Nominal runs of each bench at each corner, and the mismatch runs of the sp bench."""
    jobs = []
    for corner in corner_list:
        for bench, wanted in benches.items():
            dumps = {"sp": (SP_DUMP,), "noise": (NOISE_DUMP,)}.get(bench, ())
            jobs.append(Job(bench, corner, None, tuple(wanted), dumps))
    for corner in corner_list:
        for seed in range(1, samples + 1):
            jobs.append(Job("sp", corner, seed, tuple(sample_figures)))
    return jobs


def run_fallback(benches, corner_list, samples, sample_figures, folder, bench_folder=ROOT / "build" / "bench"):
    """Run the project's built benches in plain ngspice; benches maps a bench to the figures it must print."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    texts = {}
    for bench in set(benches) | ({"sp"} if samples else set()):
        path = Path(bench_folder) / f"{bench}.sp"
        if not path.is_file():
            raise RunError(f"{path} is missing: run `make netlists` first")
        texts[bench] = path.read_text()

    def one(job):
        deck = with_dump(with_header(texts[job.bench], header(job.corner, job.seed)), job.dumps)
        run_folder = folder / job.bench / job.where
        return job, run_folder, run_deck(run_folder, deck, job.wanted)

    collected = Collected()
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for job, run_folder, printed in pool.map(one, plan(benches, corner_list, samples, sample_figures)):
            if job.seed is None:
                figures = collected.figures.setdefault(job.corner.name, {})
                figures.update({f"{job.bench}.{name}": printed[name] for name in job.wanted})
                if job.bench == "sp":
                    collected.sparams[job.corner.name] = read_sparams(run_folder / "sparams.txt")
                if job.bench == "noise":
                    frequency, (worse,) = read_columns(run_folder / "nf.txt", ["worse_db"])
                    collected.noise[job.corner.name] = (frequency, np.real(worse))
            else:
                for name in job.wanted:
                    collected.samples.setdefault(f"sp.{name}", {}).setdefault(job.corner.name, []).append(printed[name])
    return collected
