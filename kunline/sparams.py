import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from kunline import corners, sizing

GROUNDS = {"0", "gnd"}
PORT_KEYS = {"dc", "ac", "portnum", "z0"}
GRID_TOLERANCE = 1e-6               # relative to the stop frequency
DRIVE_TOLERANCE = 1e-6              # relative to the incident wave of a 1 V drive
AGREEMENT = (0.05, 0.5)             # dB, degree: AC runs against ngspice's own .sp
# Entries whose complex difference stays under FLOOR agree whatever their dB and phase read. On a
# -40 dB isolation figure 1e-5 is 0.009 dB and 0.06 degree, so the floor only decides entries under
# about -55 dB, where a few lost digits make the dB difference meaningless (1e-4 would pass 0.09 dB).
FLOOR = 1e-5
LOG_ERRORS = re.compile(r"\berror\b|aborted|no such vector|unable to open|undefined parameter|"
                        r"too (few|many) parameters|not a valid", re.I)


class SparamsError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    number: int
    source: str
    node: str
    z0: float
    dc: str = "0"


@dataclass(frozen=True)
class Grid:
    points: int
    start: float
    stop: float
    text: str                       # "lin 141 1G 8G", as the bench writes it

    def frequencies(self):
        return np.linspace(self.start, self.stop, self.points)


@dataclass(frozen=True)
class Difference:
    db: float
    db_at: tuple                    # (row, column, frequency in Hz), ports counted from 1
    degrees: float
    degrees_at: tuple
    magnitude: float                # largest |S - S_reference|, over every entry
    magnitude_at: tuple


# DECK READING
def logical_lines(text):
    """Title, then every line with its continuations joined."""
    raw = text.splitlines()
    if not raw:
        raise SparamsError("the deck is empty")
    lines = [raw[0]]
    for line in raw[1:]:
        if line.startswith("+"):
            if len(lines) == 1:
                raise SparamsError("a continuation line follows the title")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_deck(text):
    """(title, circuit lines, control lines) of a deck with exactly one control block."""
    lines = logical_lines(text)
    circuit, control, blocks, inside = [], [], 0, False
    for line in lines[1:]:
        keyword = line.split()[0].lower() if line.split() else ""
        if inside:
            if keyword == ".endc":
                inside = False
            else:
                control.append(line)
        elif keyword == ".control":
            inside, blocks = True, blocks + 1
        else:
            circuit.append(line)
    if inside:
        raise SparamsError("the control block has no .endc")
    if blocks != 1:
        raise SparamsError(f"the deck has {blocks} control blocks, not one")
    return lines[0], circuit, control


def grid(control):
    """The control block's one linear sp sweep."""
    found = [line.split() for line in control if line.split() and line.split()[0].lower() == "sp"]
    if len(found) != 1:
        raise SparamsError(f"the control block holds {len(found)} sp analyses, not one")
    words = found[0]
    if len(words) != 5 or words[1].lower() != "lin" or not re.fullmatch(r"\d+", words[2]):
        raise SparamsError(f"'{' '.join(words)}' is not 'sp lin POINTS START STOP'")
    try:
        start, stop = sizing.parse_engineering(words[3]), sizing.parse_engineering(words[4])
    except sizing.SizingError as error:
        raise SparamsError(str(error)) from None
    points = int(words[2])
    if points < 2 or not 0 < start < stop:
        raise SparamsError(f"'{' '.join(words)}' is no grid")
    return Grid(points, start, stop, " ".join(words[1:]))


def port_source(line):
    """A Port from a line such as 'V1 p1 GND dc 0 ac 1 portnum 1 z0 50'."""
    words = line.split()
    name = words[0]
    if len(words) < 3 or (len(words) - 3) % 2:
        raise SparamsError(f"port source {name} does not read as 'NODE GROUND dc 0 ac 1 portnum N z0 R'")
    keys = {}
    for key, value in zip(words[3::2], words[4::2]):
        key = key.lower()
        if key not in PORT_KEYS or key in keys:
            raise SparamsError(f"port source {name} has '{key} {value}', which the AC form does not carry")
        keys[key] = value
    if words[2].lower() not in GROUNDS:
        raise SparamsError(f"port source {name} does not return to ground")
    if not {"portnum", "z0"} <= keys.keys() or not re.fullmatch(r"[1-9]\d*", keys["portnum"]):
        raise SparamsError(f"port source {name} gives no port number and z0")
    try:
        z0 = sizing.parse_engineering(keys["z0"])
    except sizing.SizingError as error:
        raise SparamsError(f"port source {name}: {error}") from None
    if z0 <= 0:
        raise SparamsError(f"port source {name} has z0 {z0:g}")
    return Port(int(keys["portnum"]), name, words[1], z0, keys.get("dc", "0"))


def ports(circuit):
    """The deck's port sources, in port order; the numbers must run from 1 without a gap."""
    found, depth = {}, 0
    for line in circuit:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword.startswith("v") and "portnum" in (word.lower() for word in words):
            if depth:
                raise SparamsError(f"port source {words[0]} sits inside a subcircuit")
            port = port_source(line)
            if port.number in found:
                raise SparamsError(f"port {port.number} is placed twice")
            found[port.number] = port
    numbers = sorted(found)
    if numbers != list(range(1, len(numbers) + 1)) or len(numbers) < 2:
        raise SparamsError(f"the deck places ports {numbers}, not 1 to N with N of 2 or more")
    return [found[number] for number in numbers]


# AC FORM OF A BENCH
def run_file(port):
    return f"port{port.number}.data"


def columns(port_list):
    return [f"v({port.node})" for port in port_list] + [f"i({port.source})" for port in port_list]


def ac_deck(text, header=""):
    """The bench with each port source split into a plain source and its z0, and one AC run per port.

    The port sources lose portnum, so the terminations are ordinary resistors and nothing of
    ngspice's own port model enters the result.
    """
    title, circuit, control = split_deck(text)
    sweep = grid(control)
    port_list = ports(circuit)

    taken = {word.lower() for line in circuit for word in re.split(r"[\s=(),{}]+", line)}
    extra = {f"{port.node}_drive": port for port in port_list}
    extra.update({f"rport{port.number}": port for port in port_list})
    clashes = sorted(name for name in extra if name.lower() in taken)
    if clashes:
        raise SparamsError(f"the deck already uses {', '.join(clashes)}")

    lines, depth = [title] + header.splitlines(), 0
    by_source = {port.source: port for port in port_list}
    for line in circuit:
        words = line.split()
        keyword = words[0].lower() if words else ""
        depth += (keyword == ".subckt") - (keyword == ".ends")
        port = by_source.get(words[0]) if words and not depth else None
        if port is None:
            lines.append(line)
            continue
        lines += [f"{port.source} {port.node}_drive 0 dc {port.dc} ac 0",
                  f"Rport{port.number} {port.node}_drive {port.node} {port.z0:.12g}"]
    end = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    at = end[-1] if end else len(lines)

    runs = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for previous, port in zip([None] + port_list, port_list):
        if previous is not None:
            runs.append(f"alter @{previous.source.lower()}[acmag]=0")
        runs += [f"alter @{port.source.lower()}[acmag]=1", f"ac {sweep.text}",
                 f"wrdata {run_file(port)} {' '.join(columns(port_list))}"]
    runs.append(".endc")
    return "\n".join(lines[:at] + runs + lines[at:] + ([] if end else [".end"])) + "\n"


# NGSPICE
def run(deck, folder, kit=True):
    """Run an AC deck in batch mode; the log is kept as run.log."""
    if shutil.which("ngspice") is None:
        raise SparamsError("ngspice is not on this machine")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("port*.data"):
        stale.unlink()
    (folder / "run.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if kit:
        spiceinit = corners.kit() / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SparamsError(f"the IHP SG13G2 kit has no {spiceinit}")
        shutil.copy(spiceinit, folder / ".spiceinit")
        environment.update(PDK="ihp-sg13g2", PDK_ROOT=str(corners.kit().parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SparamsError(f"ngspice exited with {result.returncode} in {folder}")
    for line in log.splitlines():
        if LOG_ERRORS.search(line):
            raise SparamsError(f"ngspice reported '{line.strip()}' in {folder}")
    return log


def read_columns(path, names, sweep):
    """Complex vectors of a wrdata file written with wr_singlescale and wr_vecnames, on the grid."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SparamsError(f"{path} is missing, so its AC run did not finish") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SparamsError(f"cannot read {path}: {error}") from None
    if not lines:
        raise SparamsError(f"{path} is empty")

    heading = [word.lower() for word in lines[0].split()]
    wanted = ["frequency"] + [name.lower() for name in names for _ in range(2)]
    if heading != wanted:
        missing = [name for name in names if name.lower() not in heading]
        if missing:
            raise SparamsError(f"{path} has no column of {', '.join(missing)}")
        raise SparamsError(f"{path} heads its columns '{lines[0].strip()}', not '{' '.join(wanted)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise SparamsError(f"{path}, line {number}: {len(fields)} columns, not {len(wanted)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SparamsError(f"{path}, line {number}: '{line.strip()}' does not read as numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise SparamsError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) != sweep.points:
        raise SparamsError(f"{path} holds {len(rows)} frequency points, not the grid's {sweep.points}")

    table = np.array(rows)
    offset = np.abs(table[:, 0] - sweep.frequencies()).max()
    if offset > GRID_TOLERANCE * sweep.stop:
        raise SparamsError(f"{path} leaves the grid by {offset:g} Hz")
    return {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}


# S-PARAMETERS
def network(folder, port_list, sweep, name="splitter"):
    """The S-matrix from power waves at every port, one column per driven port."""
    count, names = len(port_list), columns(port_list)
    incident = np.zeros((sweep.points, count, count), dtype=complex)
    reflected = np.zeros_like(incident)
    for column, driven in enumerate(port_list):
        data = read_columns(Path(folder) / run_file(driven), names, sweep)
        for row, port in enumerate(port_list):
            voltage = data[f"v({port.node})"]
            current = -data[f"i({port.source})"]            # into the network
            root = 2 * math.sqrt(port.z0)
            incident[:, row, column] = (voltage + port.z0 * current) / root
            reflected[:, row, column] = (voltage - port.z0 * current) / root

    # A 1 V source behind z0 launches exactly 1/(2 sqrt(z0)) at its own port and nothing at the
    # others, so any other incident wave means the runs or columns are not the ones written.
    drive = np.array([1 / (2 * math.sqrt(port.z0)) for port in port_list])
    error = np.abs(incident - np.diag(drive)) / drive.max()
    if error.max() > DRIVE_TOLERANCE:
        point, row, column = np.unravel_index(error.argmax(), error.shape)
        raise SparamsError(f"the incident wave at port {row + 1} in the run of port {column + 1} is off the drive "
                           f"by {error.max():.3g} at {sweep.frequencies()[point]:g} Hz")

    s = np.linalg.solve(incident.transpose(0, 2, 1), reflected.transpose(0, 2, 1)).transpose(0, 2, 1)
    frequency = skrf.Frequency.from_f(sweep.frequencies(), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=[port.z0 for port in port_list], name=name)


def measure(text, folder, header="", kit=True, name="splitter"):
    """S-parameters of a built sp bench from plain AC runs."""
    title, circuit, control = split_deck(text)
    run(ac_deck(text, header), folder, kit)
    return network(folder, ports(circuit), grid(control), name)


def differences(network, reference, floor=FLOOR):
    """Largest differences between two networks on one grid.

    dB and degrees cover the entries whose complex difference reaches the floor (0 and no place
    when none does); the magnitude covers every entry.
    """
    s, r = network.s, reference.s
    if s.shape != r.shape or not np.array_equal(network.f, reference.f):
        raise SparamsError(f"the networks differ in grid or ports ({s.shape} against {r.shape})")
    if not 0 <= floor < math.inf:
        raise SparamsError(f"the agreement floor {floor} is no magnitude")

    def place(index):
        point, row, column = index
        return int(row) + 1, int(column) + 1, float(network.f[point])

    def entry(at):
        row, column, frequency = at
        return f"S{row}{column} at {frequency / 1e9:g} GHz"

    for values, side in ((s, "network"), (r, "reference")):
        if not np.isfinite(values).all():
            raise SparamsError(f"{entry(place(np.argwhere(~np.isfinite(values))[0]))} of the {side} is not finite")

    delta = np.abs(s - r)
    compared = delta >= floor
    for values, side in ((s, "network"), (r, "reference")):
        zero = compared & (values == 0)
        if zero.any():
            index = tuple(np.argwhere(zero)[0])
            raise SparamsError(f"{entry(place(index))} is zero in the {side} and {delta[index]:.3g} from the other, "
                               f"over the {floor:g} floor, so its dB and phase are undefined")

    # Entries under the floor are set to 1 on both sides so that they give 0 dB and 0 degree.
    s_compared, r_compared = np.where(compared, s, 1), np.where(compared, r, 1)
    db = np.abs(20 * np.log10(np.abs(s_compared)) - 20 * np.log10(np.abs(r_compared)))
    degrees = np.abs(np.angle(s_compared / r_compared, deg=True))

    def worst(values):
        if not compared.any():
            return 0.0, None
        index = np.unravel_index(np.where(compared, values, -1).argmax(), values.shape)
        return float(values[index]), place(index)

    largest = np.unravel_index(delta.argmax(), delta.shape)
    return Difference(*worst(db), *worst(degrees), float(delta[largest]), place(largest))


def check_agreement(network, reference, limits=AGREEMENT, floor=FLOOR):
    """The differences, if no entry at or over the floor is past either limit at any frequency."""
    found = differences(network, reference, floor)
    for value, at, limit, unit in ((found.db, found.db_at, limits[0], "dB"),
                                   (found.degrees, found.degrees_at, limits[1], "degree")):
        if value > limit:
            row, column, frequency = at
            raise SparamsError(f"S{row}{column} differs by {value:.4g} {unit} at {frequency / 1e9:g} GHz, "
                               f"over {limit:g} {unit}")
    return found


# TOUCHSTONE
def write_touchstone(network, path, source):
    """A Touchstone file of the network in Hz and real-imaginary form, naming its generator."""
    path = Path(path)
    if path.suffix.lower() != f".s{network.nports}p":
        raise SparamsError(f"{path} is no name for a {network.nports}-port Touchstone file")
    path.parent.mkdir(parents=True, exist_ok=True)
    copy = network.copy()
    copy.comments = f" written by kunline.sparams from {source}"
    copy.write_touchstone(filename=path.stem, dir=path.parent, form="ri", skrf_comment=False)
    if not path.is_file():
        raise SparamsError(f"scikit-rf wrote no {path}")
    return path


def read_touchstone(path, nports):
    try:
        network = skrf.Network(str(path))
    except Exception as error:                     # scikit-rf raises many kinds on a bad file
        raise SparamsError(f"cannot read {path}: {error}") from None
    if network.nports != nports:
        raise SparamsError(f"{path} holds {network.nports} ports, not {nports}")
    if len(network.f) < 2 or not np.isfinite(network.s).all():
        raise SparamsError(f"{path} holds no usable S-parameters")
    return network


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunline.sparams",
                                     description="Touchstone file of an sp bench from plain AC runs")
    parser.add_argument("bench", type=Path, help="built bench deck, for example build/bench/sp.sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-o", "--output", type=Path, required=True, help="the .sNp file to write")
    parser.add_argument("--folder", type=Path, help="run folder (default: the output's name with .ac)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or arguments.output.with_suffix(".ac")
    try:
        text = arguments.bench.read_text()
        network = measure(text, folder, corners.header(arguments.corner), name=arguments.output.stem)
        write_touchstone(network, arguments.output, f"{arguments.bench} at corner {arguments.corner}")
    except (OSError, ValueError) as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    print(f"sparams: wrote {arguments.output} ({network.nports} ports, {len(network.f)} points, corner {arguments.corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
