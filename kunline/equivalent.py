import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model

GENERATOR = "kunline/equivalent.py"
PARAMETERS = {"s11": (1, 1), "s21": (2, 1), "s31": (3, 1), "s22": (2, 2), "s33": (3, 3), "s23": (2, 3)}
PORT_COUNT = 3
GROUND = (0, "0", None)
LEGAL_NODE = re.compile(r"[a-z][a-z0-9_]*")
PLAIN_NAME = re.compile(r"[A-Za-z0-9_.-]+")    # a data file name that the deck can carry
UNIFORM = 1e-9      # relative spacing error under which a frequency list is one linear sweep
MATCH = 1e-9        # relative error allowed between the recorded elements and the matrix


class EquivalentError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    kind: str       # R, C, RL, G or Y (a bare admittance, which has no SPICE form)
    nodes: tuple
    values: tuple


class Recorder(model.Nodes):
    """Nodal matrix that also keeps every element as it is stamped."""

    def __init__(self, names, frequencies):
        super().__init__(names, frequencies)
        self.elements = []
        self._inside = 0

    def _keep(self, kind, nodes, values):
        if not self._inside:
            self.elements.append(Element(kind, tuple(nodes), tuple(values)))

    def _stamp(self, method, *arguments):
        self._inside += 1
        try:
            method(*arguments)
        finally:
            self._inside -= 1

    def admittance(self, a, b, value):
        self._keep("Y", (a, b), (value,))
        self._stamp(super().admittance, a, b, value)

    def resistor(self, a, b, resistance):
        self._keep("R", (a, b), (resistance,))
        self._stamp(super().resistor, a, b, resistance)

    def capacitor(self, a, b, capacitance):
        self._keep("C", (a, b), (capacitance,))
        self._stamp(super().capacitor, a, b, capacitance)

    def series_rl(self, a, b, resistance, inductance):
        self._keep("RL", (a, b), (resistance, inductance))
        self._stamp(super().series_rl, a, b, resistance, inductance)

    def transconductance(self, out_p, out_n, in_p, in_n, gm):
        self._keep("G", (out_p, out_n, in_p, in_n), (gm,))
        self._stamp(super().transconductance, out_p, out_n, in_p, in_n, gm)


# ELEMENT VALUES
def _constant(value, what):
    """One real, finite number from a value that may come broadcast over frequency."""
    array = np.asarray(value)
    if array.dtype.kind not in "biufc":
        raise EquivalentError(f"{what} is not a number ({value!r})")
    flat = array.ravel()
    if flat.size == 0:
        raise EquivalentError(f"{what} is empty")
    if np.iscomplexobj(flat):
        if np.any(flat.imag != 0):
            raise EquivalentError(f"{what} is complex ({flat[0]!r}) and has no SPICE element")
        flat = flat.real
    flat = flat.astype(float)
    if not np.all(np.isfinite(flat)):
        raise EquivalentError(f"{what} is not finite")
    if np.any(flat != flat[0]):
        raise EquivalentError(f"{what} changes with frequency and has no SPICE element")
    return float(flat[0])


def restamp(elements, names, frequencies):
    """A plain nodal matrix of the recorded elements, to prove that nothing was stamped past them."""
    network = model.Nodes(names, frequencies)
    for element in elements:
        if element.kind == "R":
            network.resistor(*element.nodes, *element.values)
        elif element.kind == "C":
            network.capacitor(*element.nodes, *element.values)
        elif element.kind == "RL":
            network.series_rl(*element.nodes, *element.values)
        elif element.kind == "G":
            network.transconductance(*element.nodes, *element.values)
        else:
            network.admittance(*element.nodes, *element.values)
    return network


def check_complete(recorder):
    """The recorded elements must rebuild the recorder's matrix exactly."""
    rebuilt = restamp(recorder.elements, list(recorder.index), recorder.frequencies).matrix
    scale = np.max(np.abs(recorder.matrix), axis=(1, 2), keepdims=True)
    error = np.max(np.abs(rebuilt - recorder.matrix) / np.maximum(scale, 1e-300))
    if not error <= MATCH:
        raise EquivalentError(f"the recorded elements miss part of the matrix (relative error {error:.3g}); "
                              "something was stamped into it directly")


# NODE NAMES
def node_names(names):
    """SPICE node for each network node: the name itself when legal, ground as 0."""
    spice = {}
    taken = {}
    for name in names:
        if name in GROUND:
            raise EquivalentError("ground must not be a named node of the network")
        text = str(name).lower()
        if not LEGAL_NODE.fullmatch(text):
            text = "n_" + re.sub(r"[^a-z0-9_]", "_", text)
        if text in taken:
            raise EquivalentError(f"nodes {taken[text]!r} and {name!r} both become SPICE node {text}")
        taken[text] = name
        spice[name] = text
    return spice


def _fresh(taken, stem):
    count = len(taken)
    while f"{stem}{count}" in taken:
        count += 1
    name = f"{stem}{count}"
    taken.add(name)
    return name


def _number(value):
    return f"{value:.12g}"


# DECK
def sweep(frequencies):
    """The sp commands for a frequency list: one linear sweep when evenly spaced, else one run per point."""
    values = np.asarray(frequencies, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise EquivalentError("the frequencies must be positive and finite, at least one")
    if np.any(np.diff(values) <= 0):
        raise EquivalentError("the frequencies must rise")
    if values.size == 1:
        return [f"sp lin 1 {_number(values[0])} {_number(values[0])}"]
    even = np.linspace(values[0], values[-1], values.size)
    if np.max(np.abs(even - values)) <= UNIFORM * values[-1]:
        return [f"sp lin {values.size} {_number(values[0])} {_number(values[-1])}"]
    return [f"sp lin 1 {_number(value)} {_number(value)}" for value in values]


def netlist(elements, names, resistance, frequencies, data_name, title):
    """Deck text of recorded elements with ports p1 to p3 behind `resistance` and an sp analysis."""
    resistance = _constant(resistance, "port resistance")
    if resistance <= 0:
        raise EquivalentError(f"the port resistance must be positive, not {resistance!r}")
    if not PLAIN_NAME.fullmatch(data_name):
        raise EquivalentError(f"data file name {data_name!r} must be a plain file name")
    spice = node_names(names)
    for port in range(1, PORT_COUNT + 1):
        if f"p{port}" not in spice:
            raise EquivalentError(f"the network has no port node p{port}")
    taken = set(spice.values())

    def node(name):
        if name in GROUND:
            return "0"
        if name not in spice:
            raise EquivalentError(f"an element reaches node {name!r}, which the network does not hold")
        return spice[name]

    lines = [f"* {title}, written by {GENERATOR}", ""]
    counts = {}

    def label(kind):
        counts[kind] = counts.get(kind, 0) + 1
        return f"{kind}{counts[kind]}"

    # ELEMENTS
    for index, element in enumerate(elements):
        what = f"element {index} ({element.kind} at {', '.join(str(name) for name in element.nodes)})"
        nodes = [node(name) for name in element.nodes]
        values = [_constant(value, what) for value in element.values]
        if element.kind == "R":
            if values[0] == 0:
                raise EquivalentError(f"{what} has zero resistance")
            lines.append(f"{label('R')} {nodes[0]} {nodes[1]} {_number(values[0])}")
        elif element.kind == "C":
            lines.append(f"{label('C')} {nodes[0]} {nodes[1]} {_number(values[0])}")
        elif element.kind == "RL":
            series, inductance = values
            if inductance == 0 and series == 0:
                raise EquivalentError(f"{what} is a short of zero resistance and inductance")
            if inductance == 0:
                lines.append(f"{label('R')} {nodes[0]} {nodes[1]} {_number(series)}")
            elif series == 0:
                lines.append(f"{label('L')} {nodes[0]} {nodes[1]} {_number(inductance)}")
            else:
                middle = _fresh(taken, "rl")
                lines.append(f"{label('L')} {nodes[0]} {middle} {_number(inductance)}")
                lines.append(f"{label('R')} {middle} {nodes[1]} {_number(series)}")
        elif element.kind == "G":
            lines.append(f"{label('G')} {' '.join(nodes)} {_number(values[0])}")
        else:
            raise EquivalentError(f"{what} was stamped as a bare admittance, which has no SPICE element")

    # PORTS
    lines.append("")
    for port in range(1, PORT_COUNT + 1):
        lines.append(f"V{port} {spice[f'p{port}']} 0 dc 0 ac 1 portnum {port} z0 {_number(resistance)}")

    # ANALYSIS
    vectors = " ".join(f"s_{row}_{column}" for row, column in PARAMETERS.values())
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]
    for index, command in enumerate(sweep(frequencies)):
        if index == 1:
            lines.append("set appendwrite")
        lines.append(command)
        lines.append(f"wrdata {data_name} {vectors}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def splitter_recorder(design, state, sections, fixture, frequencies):
    """The flat splitter network, every gain cell stamped element by element."""
    recorder = Recorder(model.splitter_nodes(design, flat=True), frequencies)
    model.splitter_network(design, state, sections, frequencies, fixture, None, network=recorder)
    check_complete(recorder)
    return recorder


def data_path(path):
    path = Path(path)
    return path.with_name(path.stem + ".sdata")


def write_deck(design, state, sections, fixture, path, frequencies):
    """Write the splitter's linear equivalent as an ngspice deck; ngspice must run it in the deck's folder."""
    path = Path(path)
    recorder = splitter_recorder(design, state, sections, fixture, frequencies)
    text = netlist(recorder.elements, list(recorder.index), fixture.port_resistance, frequencies,
                   data_path(path).name, "linear equivalent of the splitter")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# RESULTS
def read_data(path, frequencies):
    """S-parameters that the deck wrote, by name, at exactly the given frequencies."""
    path = Path(path)
    expected = np.asarray(frequencies, dtype=float).ravel()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise EquivalentError(f"ngspice wrote no {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EquivalentError(f"cannot read {path} ({error})") from None
    names = [f"s_{row}_{column}" for row, column in PARAMETERS.values()]
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = []
    headed = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if [word.lower() for word in words] == header:
            headed = True
            continue
        if len(words) != len(header):
            raise EquivalentError(f"{path}, line {number}: {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise EquivalentError(f"{path}, line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise EquivalentError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if not headed:
        raise EquivalentError(f"{path} has no column line naming {', '.join(names)}")
    if len(rows) != expected.size:
        raise EquivalentError(f"{path} holds {len(rows)} frequencies, not {expected.size}")
    data = np.array(rows)
    if not np.allclose(data[:, 0], expected, rtol=1e-9, atol=0):
        raise EquivalentError(f"{path} holds other frequencies than the deck asked for")
    return {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(PARAMETERS)}


def simulate(path, frequencies, program="ngspice"):
    """Run a deck from write_deck or netlist in its folder and read its S-parameters."""
    path = Path(path)
    if shutil.which(program) is None:
        raise EquivalentError(f"{program} is not on this machine")
    if not path.is_file():
        raise EquivalentError(f"deck {path} does not exist")
    output = data_path(path)
    output.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", path.name], cwd=path.parent, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise EquivalentError(f"ngspice failed with status {result.returncode} on {path}:\n{log[-2000:]}")
    for line in log.splitlines():
        if re.search(r"\berror\b|aborted|no such|unknown|singular|warning", line, re.I):
            raise EquivalentError(f"ngspice reported '{line.strip()}' on {path}")
    return read_data(output, frequencies)
