import math
import re
import tomllib
from collections import Counter
from dataclasses import dataclass, field

import numpy as np
import pytest

from kunline import corners, netlist, sizing
from kunline.views import core_ports

from ngspice_runs import run_deck
from printed import read_printed
from conftest import ROOT, built

LIMITS = ROOT / "signoff" / "splitter.limits.toml"

BAND = (1e9, 8e9)
GRID_STEP = 50e6            # design review, finding 6
PORT_RESISTANCE = 50.0
DC_BLOCK = 100e-12
NEEDLE = (1e-9, 0.1)        # H, ohm
TOLERANCE = 1e-5            # relative; the netlist writes six significant figures
GROUNDS = {"0", "gnd"}
CELLS = {"gain_cell", "gate_term", "drain_term", "bias_gen", "supply"}
PORT_PINS = ("in", "out_a", "out_b")
KICK = "pulse(0 1m 100p 1p 1p 9p 10n)"


class DeckError(ValueError):
    pass


# DECK READING
@dataclass
class Element:
    name: str
    words: list                                     # everything after the name
    parameters: dict = field(default_factory=dict)

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Deck:
    top: list
    subcircuits: dict                               # name -> (ports, elements)
    control: list


def read_deck(text):
    """Top-level elements, subcircuits and control lines of a SPICE deck; the first line is its title."""
    lines = []
    for raw in text.splitlines()[1:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError("a continuation line follows the title")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    top, subcircuits, control = [], {}, []
    current, in_control = None, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if in_control:
            if keyword == ".endc":
                in_control = False
            else:
                control.append(line)
            continue
        if keyword == ".control":
            in_control = True
        elif keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise DeckError(f"cannot open a subcircuit at '{line}'")
            if words[1] in subcircuits:
                raise DeckError(f"the deck defines {words[1]} twice")
            current = words[1]
            subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise DeckError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            if current is not None:
                raise DeckError(f"unexpected {words[0]} inside {current}")
        else:
            element = Element(words[0], [word for word in words[1:] if "=" not in word],
                              dict(word.split("=", 1) for word in words[1:] if "=" in word))
            (top if current is None else subcircuits[current][1]).append(element)
    if current is not None:
        raise DeckError(f"subcircuit {current} has no .ends")
    if in_control:
        raise DeckError("the control block has no .endc")
    return Deck(top, subcircuits, control)


def control_text(text):
    """The deck's one control block, .control to .endc."""
    blocks = re.findall(r"^\.control[ \t]*$.*?^\.endc[ \t]*$", text, re.M | re.S | re.I)
    if len(blocks) != 1:
        raise DeckError(f"the deck has {len(blocks)} control blocks, not one")
    return blocks[0]


def instances(elements, model):
    return [element for element in elements if element.kind == "X" and element.words and element.words[-1] == model]


def pin_nets(element, ports):
    nodes = element.words[:-1]
    if len(nodes) != len(ports):
        raise DeckError(f"{element.name} has {len(nodes)} nodes for {len(ports)} pins")
    return dict(zip(ports, nodes))


def is_ground(node):
    return node.lower() in GROUNDS


def without_subcircuit(text, name, bench):
    """The deck with its one definition of a subcircuit taken out, for a stand-in to replace."""
    rest, count = re.subn(rf"^\.subckt {name}\b.*?^\.ends[ \t]*\n", "", text, flags=re.M | re.S | re.I)
    if count != 1:
        raise DeckError(f"the {bench} bench defines {name} {count} times")
    return rest


# SWEEP
def sweep(control):
    """(points, start, stop) of the control block's one linear sp analysis."""
    lines = [line.split() for line in control if line.split()[0].lower() == "sp"]
    if len(lines) != 1:
        raise DeckError(f"the control block holds {len(lines)} sp analyses, not one")
    words = lines[0]
    if len(words) != 5 or words[1].lower() != "lin":
        raise DeckError(f"'{' '.join(words)}' is not 'sp lin POINTS START STOP'")
    if not re.fullmatch(r"\d+", words[2]):
        raise DeckError(f"'{words[2]}' is not a number of points")
    try:
        start, stop = sizing.parse_engineering(words[3]), sizing.parse_engineering(words[4])
    except sizing.SizingError as error:
        raise DeckError(str(error)) from None
    return int(words[2]), start, stop


def check_grid(points, start, stop):
    if points < 2:
        raise DeckError(f"{points} points are no grid")
    for name, value, wanted in (("start", start, BAND[0]), ("stop", stop, BAND[1])):
        if abs(value - wanted) > TOLERANCE * wanted:
            raise DeckError(f"the sweep {name}s at {value:g} Hz, not {wanted:g} Hz")
    step = (stop - start) / (points - 1)
    if step > GRID_STEP * (1 + TOLERANCE):
        raise DeckError(f"the grid step is {step / 1e6:.4g} MHz, over {GRID_STEP / 1e6:g} MHz")


# PORTS
def port_sources(elements):
    """portnum -> (node, z0) of every ngspice port source."""
    ports = {}
    for element in elements:
        words = [word.lower() for word in element.words]
        if element.kind != "V" or "portnum" not in words:
            continue
        try:
            number = int(words[words.index("portnum") + 1])
            z0 = float(words[words.index("z0") + 1])
            ac = float(words[words.index("ac") + 1])
        except (ValueError, IndexError):
            raise DeckError(f"port source {element.name} does not read as 'ac A portnum N z0 R'") from None
        if number in ports:
            raise DeckError(f"port {number} is placed twice")
        if not is_ground(element.words[1]):
            raise DeckError(f"port source {element.name} does not return to ground")
        if ac != 1:
            raise DeckError(f"port source {element.name} drives ac {ac:g}, not 1")
        ports[number] = (element.words[0], z0)
    return ports


def capacitors_between(elements, a, b):
    return [element for element in elements if element.kind == "C" and set(element.words[:2]) == {a, b}]


def check_dc_block(elements, outer, inner, where):
    blocks = capacitors_between(elements, outer, inner)
    if len(blocks) != 1 or abs(sizing.parse_engineering(blocks[0].words[2]) - DC_BLOCK) > TOLERANCE * DC_BLOCK:
        raise DeckError(f"{where} does not reach {inner} through one 100 pF DC block")


def check_ports(elements, nets):
    """Three 50 ohm port sources, port n through a DC block to pin n of the splitter."""
    ports = port_sources(elements)
    if sorted(ports) != [1, 2, 3]:
        raise DeckError(f"the bench places ports {sorted(ports)}, not 1, 2 and 3")
    for number, pin in enumerate(PORT_PINS, start=1):
        node, z0 = ports[number]
        if z0 != PORT_RESISTANCE:
            raise DeckError(f"port {number} has z0 {z0:g}, not 50 ohm")
        check_dc_block(elements, node, nets[pin], f"port {number}")


def check_terminations(elements, nets):
    """No port source; each RF pin through a DC block to 50 ohm to ground."""
    if port_sources(elements):
        raise DeckError("the bench places port sources")
    for pin in PORT_PINS:
        blocks = [element for element in elements if element.kind == "C" and nets[pin] in element.words[:2]]
        if len(blocks) != 1:
            raise DeckError(f"{pin} has {len(blocks)} capacitors on it, not one DC block")
        outer = next(node for node in blocks[0].words[:2] if node != nets[pin])
        check_dc_block(elements, outer, nets[pin], pin)
        loads = [element for element in elements if element.kind == "R" and outer in element.words[:2]
                 and any(is_ground(node) for node in element.words[:2])]
        if len(loads) != 1 or sizing.parse_engineering(loads[0].words[2]) != PORT_RESISTANCE:
            raise DeckError(f"{pin} is not terminated in 50 ohm to ground")


def check_supply(elements, nets):
    """VDD from the {vdd} source through the 1 nH, 0.1 ohm needle; PD at 0 V."""
    sources = [element for element in elements if element.kind == "V" and element.words[2:] == ["{vdd}"]]
    if len(sources) != 1 or not is_ground(sources[0].words[1]):
        raise DeckError("the bench has no single {vdd} source to ground")
    node, found = sources[0].words[0], {}
    for _ in range(2):
        steps = [element for element in elements if element.kind in "LR" and node in element.words[:2]
                 and element.kind not in found]
        if len(steps) != 1:
            raise DeckError(f"the needle does not continue from {node}")
        found[steps[0].kind] = sizing.parse_engineering(steps[0].words[2])
        node = next(other for other in steps[0].words[:2] if other != node)
    if node != nets["VDD"] or any(abs(found[kind] - value) > TOLERANCE * value for kind, value in zip("LR", NEEDLE)):
        raise DeckError(f"VDD is not fed through {NEEDLE[0]:g} H and {NEEDLE[1]:g} ohm (found {found})")
    down = [element for element in elements if element.kind == "V" and element.words[0] == nets["PD"]]
    if len(down) != 1 or not is_ground(down[0].words[1]) or down[0].words[2:] != ["0"]:
        raise DeckError("PD is not held at 0 V")


# SPIRALS
def spiral_value(text):
    """A plain number, or {number/2} for a half section."""
    half = re.fullmatch(r"\{(.+)/2\}", text)
    try:
        return sizing.parse_engineering(half.group(1)) / 2 if half else sizing.parse_engineering(text)
    except sizing.SizingError as error:
        raise DeckError(f"spiral value {text}: {error}") from None


def spiral_chains(elements):
    """ends -> (L, R) for every inductor in series with one resistor through a node of their own."""
    uses = Counter(node for element in elements for node in element.words[:-1 if element.kind == "X" else 2])
    resistors = [element for element in elements
                 if element.kind == "R" and not any(is_ground(node) for node in element.words[:2])]
    chains, paired = {}, set()
    for inductor in (element for element in elements if element.kind == "L"):
        matches = [(resistor, node) for resistor in resistors for node in inductor.words[:2]
                   if node in resistor.words[:2] and uses[node] == 2]
        if len(matches) != 1:
            raise DeckError(f"{inductor.name} is not in series with exactly one resistor")
        resistor, middle = matches[0]
        for element in (inductor, resistor):
            if element.parameters.get("m", "1") != "1":
                raise DeckError(f"{element.name} has m={element.parameters['m']}")
        ends = frozenset(node for node in inductor.words[:2] + resistor.words[:2] if node != middle)
        if len(ends) != 2 or ends in chains:
            raise DeckError(f"{inductor.name} and {resistor.name} do not join two nets of their own")
        chains[ends] = (spiral_value(inductor.words[2]), spiral_value(resistor.words[2]))
        paired.add(resistor.name)
    alone = [resistor.name for resistor in resistors if resistor.name not in paired]
    if alone:
        raise DeckError(f"{', '.join(alone)} stand without a spiral")
    return chains


def chains_by_pin(elements, count, only_pins=False):
    """Spiral chains named by the core and port pins they join; with only_pins, others are left out."""
    pins = {net: pin for pin, net in core_nets(elements, count).items()}
    pins.update({pin: pin for pin in PORT_PINS})
    named = {}
    for ends, values in spiral_chains(elements).items():
        if all(node in pins for node in ends):
            named[frozenset(pins[node] for node in ends)] = values
        elif not only_pins:
            raise DeckError(f"a spiral joins {sorted(ends)}, which are not all pins of the core or ports")
    return named


def expected_chains(data):
    """pins -> (L, R) of the lumped spirals that the sizing asks for."""
    count, spirals = data["lines"]["sections"], data["spirals"]
    chains = {}

    def add(a, b, key, scale=1.0):
        chains[frozenset((a, b))] = (spirals[key] * scale, spirals[f"{key}_r"] * scale)

    for line, key, ends in (("g", "l_gate", ("in", "gt")), ("a", "l_drain", ("at", "out_a")),
                            ("b", "l_drain", ("bt", "out_b"))):
        taps = [f"{line}{k}" for k in range(1, count + 1)]
        add(ends[0], taps[0], key, 0.5)
        for left, right in zip(taps, taps[1:]):
            add(left, right, key)
        add(taps[-1], ends[1], key, 0.5)
    for k in range(1, count + 1):
        add(f"r1_{k}", f"ld1_{k}", "ld1")
        add("vc2", f"lg_a_{k}", "lg")
        add("vc2", f"lg_b_{k}", "lg")
        add(f"ld2_a_{k}", f"a{k}", "ld2")
        add(f"ld2_b_{k}", f"b{k}", "ld2")
    return chains


def compare_chains(found, wanted):
    missing = [sorted(ends) for ends in wanted if ends not in found]
    extra = [sorted(ends) for ends in found if ends not in wanted]
    if missing or extra:
        raise DeckError(f"spirals missing between {missing}, extra between {extra}")
    for ends, values in wanted.items():
        for what, got, want in zip(("L", "R"), found[ends], values):
            if abs(got - want) > TOLERANCE * abs(want):
                raise DeckError(f"spiral {what} between {sorted(ends)} is {got:g}, not {want:g}")


# CORE
def check_gain_cells(core, cell_ports, count):
    """One cell on each gate tap gk with its own spiral pins, all on the shared vdd1, vc1 and vb3 nets."""
    cells = [device for device in core.devices if device[2] == "gain_cell"]
    if len(cells) != count:
        raise DeckError(f"the core holds {len(cells)} gain cells, the sizing {count} sections")
    shared, taps = {}, set()
    for name, nodes, _, _ in cells:
        if len(nodes) != len(cell_ports):
            raise DeckError(f"{name} has {len(nodes)} nodes for {len(cell_ports)} pins")
        pins = dict(zip(cell_ports, nodes))
        tap = re.fullmatch(r"g(\d+)", pins["g"])
        k = int(tap.group(1)) if tap else 0
        if not 1 <= k <= count or k in taps:
            raise DeckError(f"{name} sits on gate tap {pins['g']}")
        taps.add(k)
        wanted = {"vss": "VSS", "ld1_1": f"r1_{k}", "ld1_2": f"ld1_{k}", "lg_a": f"lg_a_{k}",
                  "lg_b": f"lg_b_{k}", "ld2_a": f"ld2_a_{k}", "ld2_b": f"ld2_b_{k}"}
        wrong = [pin for pin, net in wanted.items() if pins[pin] != net]
        if wrong:
            raise DeckError(f"{name} connects {', '.join(f'{pin} to {pins[pin]}' for pin in wrong)}")
        for pin in ("vdd1", "vc1", "vb3"):
            if shared.setdefault(pin, pins[pin]) != pins[pin]:
                raise DeckError(f"{name} has its own {pin} net {pins[pin]}")
    return shared


# NGSPICE
def run_ngspice(folder, deck, wanted, kit=False):
    """Figures that a deck prints; an ngspice error or a wanted figure missing or repeated fails."""
    return read_printed(run_deck(folder, deck, DeckError, kit), wanted, DeckError)


def with_dump(control, line):
    """The control block with one more line before its .endc."""
    body, end = control.rsplit("\n", 1)
    return f"{body}\n{line}\n{end}"


def read_dump(path, count):
    """Columns of a wrdata file written with wr_singlescale: the scale, then count complex vectors."""
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != 1 + 2 * count:
        raise DeckError(f"{path} holds {table.shape[1]} columns, not {1 + 2 * count}")
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(count)]


def sp_figures(frequency, s):
    """The sp bench's figures, worked out apart from ngspice."""
    db = lambda values: 20 * np.log10(np.abs(values))
    ratio = s["21"] / s["31"]
    ripples = []
    for path in ("21", "31"):
        delay = -np.diff(np.unwrap(np.angle(s[path]))) / (2 * np.pi * np.diff(frequency))
        ripples.append((delay.max() - delay.min()) * 1e12)
    return {
        "s21_min_db": db(s["21"]).min(), "s31_min_db": db(s["31"]).min(), "s11_max_db": db(s["11"]).max(),
        "s22_max_db": db(s["22"]).max(), "s33_max_db": db(s["33"]).max(),
        "s23_max_db": max(db(s["23"]).max(), db(s["32"]).max()),
        "imbalance_db": np.abs(db(ratio)).max(), "imbalance_deg": np.degrees(np.abs(np.angle(ratio))).max(),
        "gd_ripple_ps": max(ripples),
    }, ripples


def ring_ratio(kick):
    kick = kick - kick[0]
    late = kick[2100:2601]
    return (late.max() - late.min()) / 2 / np.abs(kick[100:601]).max()


# BUILT FILES
def sp_deck():
    return read_deck(built("build/bench/sp.sp").read_text())


def kick_deck():
    return read_deck(built("build/bench/core_kick.sp").read_text())


def core_subcircuit():
    return netlist.read_subcircuit(built("build/netlist/splitter_core.spice"), "splitter_core")


def wrapper(deck):
    if "splitter" not in deck.subcircuits:
        raise DeckError("the bench does not define the splitter")
    return deck.subcircuits["splitter"]


def core_nets(elements, count):
    cores = instances(elements, "splitter_core")
    if len(cores) != 1:
        raise DeckError(f"{len(cores)} splitter_core instances, not one")
    return pin_nets(cores[0], core_ports(count))


def sp_limit_figures():
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    names = [row["figure"].split(".", 1)[1] for row in rows if row.get("figure", "").startswith("sp.")]
    if not names:
        raise DeckError("the limits table asks the sp bench for no figure")
    return names


# THE SP BENCH
def test_sp_bench_defines_the_wrapper_around_one_core():
    deck = sp_deck()
    ports, elements = wrapper(deck)
    assert ports == list(PORT_PINS) + ["VDD", "VSS", "PD"]
    assert len(instances(elements, "splitter_core")) == 1
    assert len(instances(deck.top, "splitter")) == 1
    assert instances(deck.top, "splitter_core") == []


def test_sp_bench_spirals_follow_the_sizing():
    data = sizing.load()
    ports, elements = wrapper(sp_deck())
    compare_chains(chains_by_pin(elements, data["lines"]["sections"]), expected_chains(data))


def test_sp_bench_grid():
    grid = sweep(sp_deck().control)
    check_grid(*grid)
    assert grid == (141, *BAND)


def test_sp_bench_ports_and_supply():
    deck = sp_deck()
    nets = pin_nets(instances(deck.top, "splitter")[0], wrapper(deck)[0])
    check_ports(deck.top, nets)
    check_supply(deck.top, nets)


# THE CORE
def test_core_pins():
    assert core_subcircuit().ports == core_ports(sizing.load()["lines"]["sections"])


def test_core_gain_cells_follow_the_sections():
    cell = netlist.read_subcircuit(built("build/netlist/gain_cell.spice"), "gain_cell")
    check_gain_cells(core_subcircuit(), cell.ports, sizing.load()["lines"]["sections"])


def test_core_holds_kit_devices_and_cells_only():
    strangers = [f"{name} ({model})" for name, _, model, _ in core_subcircuit().devices
                 if name[0].upper() != "X" or model not in netlist.KIT_DEVICES | CELLS]
    assert strangers == []
    models = Counter(model for _, _, model, _ in core_subcircuit().devices)
    assert [models[name] for name in sorted(CELLS - {"gain_cell"})] == [1, 1, 1, 1]
    assert models["cap_cmim"] == 3 * sizing.load()["lines"]["sections"]


# THE CORE KICK BENCH
def test_kick_bench_spirals_equal_the_wrapper():
    data = sizing.load()
    count = data["lines"]["sections"]
    deck = kick_deck()
    assert "splitter" not in deck.subcircuits
    in_bench = chains_by_pin(deck.top, count, only_pins=True)
    compare_chains(in_bench, expected_chains(data))
    assert in_bench == chains_by_pin(wrapper(sp_deck())[1], count)


def test_kick_bench_kicks_every_lg_pin():
    count = sizing.load()["lines"]["sections"]
    deck = kick_deck()
    nets = core_nets(deck.top, count)
    kicks = [element for element in deck.top if element.kind == "I"]
    assert all(is_ground(element.words[0]) and " ".join(element.words[2:]) == KICK for element in kicks)
    assert sorted(element.words[1] for element in kicks) == sorted(
        nets[f"lg_{side}_{k}"] for k in range(1, count + 1) for side in "ab")


def test_kick_bench_terminations_and_supply():
    deck = kick_deck()
    nets = dict(core_nets(deck.top, sizing.load()["lines"]["sections"]), **{pin: pin for pin in PORT_PINS})
    check_terminations(deck.top, nets)
    check_supply(deck.top, nets)


# CHECKS ON MADE-UP DECKS
BENCH_TOP = """* made-up bench
xdut in out_a out_b VDD GND PD splitter
Cblock1 in p1 100p m=1
V1 p1 GND dc 0 ac 1 portnum 1 z0 50
Cblock2 out_a p2 100p m=1
V2 p2 GND dc 0 ac 1 portnum 2 z0 50
Cblock3 out_b p3 100p m=1
V3 p3 GND dc 0 ac 1 portnum 3 z0 50
Rneedle VDD net1 0.1 m=1
Lneedle net1 net2 1n m=1
Vvdd net2 GND {vdd}
Vpd PD GND 0
.subckt splitter in out_a out_b VDD VSS PD
.ends
.control
sp lin 141 1G 8G
.endc
"""


def made_up(old="", new=""):
    text = BENCH_TOP.replace(old, new)
    assert text != BENCH_TOP or old == ""
    deck = read_deck(text)
    return deck, pin_nets(instances(deck.top, "splitter")[0], deck.subcircuits["splitter"][0])


def test_made_up_bench_passes():
    deck, nets = made_up()
    check_ports(deck.top, nets)
    check_supply(deck.top, nets)
    check_grid(*sweep(deck.control))


@pytest.mark.parametrize("line", ["sp lin 141 1G 8G", "sp lin 142 1G 8G", "sp lin 281 1G 8G"])
def test_grid_within_the_step(line):
    check_grid(*sweep([line]))


@pytest.mark.parametrize("lines, message", [
    (["sp lin 140 1G 8G"], "50.36 MHz"),
    (["sp lin 141 1.05G 8G"], "starts"),
    (["sp lin 141 1G 7.95G"], "stops"),
    (["sp lin 141 0.95G 8G"], "starts"),
    (["sp dec 20 1G 8G"], "is not 'sp lin"),
    (["sp lin 141 1G"], "is not 'sp lin"),
    (["sp lin 141 1G 8X"], "not a number"),
    (["sp lin many 1G 8G"], "number of points"),
    (["op"], "0 sp analyses"),
    (["sp lin 141 1G 8G", "sp lin 11 1G 8G"], "2 sp analyses"),
])
def test_bad_grid_fails(lines, message):
    with pytest.raises(DeckError, match=message):
        check_grid(*sweep(lines))


@pytest.mark.parametrize("old, new, message", [
    ("portnum 2 z0 50", "portnum 2 z0 75", "z0 75"),
    ("portnum 2 z0 50", "portnum 2 z0 49", "z0 49"),
    ("V3 p3 GND dc 0 ac 1 portnum 3 z0 50\n", "", r"ports \[1, 2\]"),
    ("portnum 3", "portnum 2", "placed twice"),
    ("portnum 3 z0 50", "portnum 3", "does not read"),
    ("Cblock2 out_a p2", "Cblock2 out_b p2", "port 2 does not reach out_a"),
    ("Cblock1 in p1 100p", "Cblock1 in p1 10p", "port 1 does not reach in"),
    ("V2 p2 GND dc 0 ac 1", "V2 p2 p3 dc 0 ac 1", "does not return to ground"),
    ("V1 p1 GND dc 0 ac 1", "V1 p1 GND dc 0 ac 2", "ac 2"),
])
def test_bad_ports_fail(old, new, message):
    deck, nets = made_up(old, new)
    with pytest.raises(DeckError, match=message):
        check_ports(deck.top, nets)


@pytest.mark.parametrize("old, new, message", [
    ("Lneedle net1 net2 1n", "Lneedle net1 net2 0.9n", "not fed"),
    ("Rneedle VDD net1 0.1", "Rneedle VDD net1 0.2", "not fed"),
    ("Rneedle VDD net1 0.1 m=1\n", "", "does not continue"),
    ("Vvdd net2 GND {vdd}", "Vvdd net2 GND 1.2", "no single"),
    ("Vpd PD GND 0", "Vpd PD GND 1.2", "PD is not held"),
])
def test_bad_supply_fails(old, new, message):
    deck, nets = made_up(old, new)
    with pytest.raises(DeckError, match=message):
        check_supply(deck.top, nets)


def test_terminations_on_a_made_up_bench():
    text = BENCH_TOP
    for number in (1, 2, 3):
        text = text.replace(f"V{number} p{number} GND dc 0 ac 1 portnum {number} z0 50",
                            f"Rport{number} p{number} GND 50 m=1")
    deck = read_deck(text)
    nets = pin_nets(instances(deck.top, "splitter")[0], deck.subcircuits["splitter"][0])
    check_terminations(deck.top, nets)
    with pytest.raises(DeckError, match="out_a is not terminated"):
        check_terminations(read_deck(text.replace("Rport2 p2 GND 50", "Rport2 p2 GND 51")).top, nets)
    with pytest.raises(DeckError, match="places port sources"):
        check_terminations(read_deck(BENCH_TOP).top, nets)


def made_up_data():
    spirals = {"l_gate": 600e-12, "l_drain": 500e-12, "ld1": 2e-9, "lg": 400e-12, "ld2": 900e-12}
    spirals.update({f"{key}_r": value * 2e9 for key, value in list(spirals.items())})
    return {"lines": {"sections": 3}, "spirals": spirals}


def made_up_wrapper(data, changes=()):
    """The wrapper's spirals and core instance as xschem writes them; the first spiral is in to g1."""
    lines = []
    halves = (data["spirals"]["l_gate"] / 2, data["spirals"]["l_drain"] / 2)
    for index, (ends, (inductance, resistance)) in enumerate(expected_chains(data).items()):
        a, b = sorted(ends, reverse=True)
        if inductance in halves:
            text_l, text_r = (f"{{{sizing.engineering(value * 2)}/2}}" for value in (inductance, resistance))
        else:
            text_l, text_r = sizing.engineering(inductance), sizing.engineering(resistance)
        lines += [f"L{index} {a} mid{index} {text_l} m=1", f"R{index} mid{index} {b} {text_r} m=1"]
    lines.append("xcore " + " ".join(core_ports(3)) + " splitter_core")
    text = "\n".join(lines)
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return read_deck(f"* made-up wrapper\n.subckt splitter in out_a out_b VDD VSS PD\n{text}\n.ends\n")


@pytest.mark.parametrize("changes", [(), [("L0 in mid0 {600p/2}", "L0 in mid0 {600.005p/2}")]])
def test_made_up_wrapper_spirals_pass(changes):
    data = made_up_data()
    ports, elements = made_up_wrapper(data, changes).subcircuits["splitter"]
    compare_chains(chains_by_pin(elements, 3), expected_chains(data))


@pytest.mark.parametrize("changes, message", [
    ([("L0 in mid0 {600p/2}", "L0 in mid0 600p"), ("R0 mid0 g1 {1.2/2}", "R0 mid0 g1 1.2")],
     r"L between \['g1', 'in'\] is 6e-10, not 3e-10"),
    ([("L0 in mid0 {600p/2}", "L0 in mid0 {600.01p/2}")], "L between"),
    ([("R0 mid0 g1 {1.2/2}", "R0 mid0 g1 {1.2/3}")], "not a number"),
    ([("L0 in mid0 {600p/2} m=1", "L0 in mid0 {600p/2} m=2")], "m=2"),
    ([("R0 mid0 g1", "R0 mid0 g2")], "spirals missing"),
    ([("R0 mid0 g1 {1.2/2} m=1\n", "")], "exactly one resistor"),
    ([("R0 mid0 g1 {1.2/2} m=1", "R0 mid0 g1 {1.2/2} m=1\nR99 VDD PD 1")], "R99 stand"),
    ([("R0 mid0 g1", "R0 mid0 nowhere")], "not all pins"),
])
def test_bad_wrapper_spirals_fail(changes, message):
    data = made_up_data()
    ports, elements = made_up_wrapper(data, changes).subcircuits["splitter"]
    with pytest.raises(DeckError, match=message):
        compare_chains(chains_by_pin(elements, 3), expected_chains(data))


def test_gain_cell_check_on_a_made_up_core(tmp_path):
    cell_ports = ["vdd1", "vss", "g", "vc1", "vb3", "ld1_1", "ld1_2", "lg_a", "lg_b", "ld2_a", "ld2_b"]

    def core(lines):
        path = tmp_path / "core.spice"
        path.write_text(".subckt splitter_core " + " ".join(core_ports(3)) + "\n" + "\n".join(lines) + "\n.ends\n")
        return netlist.read_subcircuit(path, "splitter_core")

    cells = [f"xcell{k} vdd1 VSS g{k} vc1 vb3 r1_{k} ld1_{k} lg_a_{k} lg_b_{k} ld2_a_{k} ld2_b_{k} gain_cell"
             for k in (1, 2, 3)]
    assert check_gain_cells(core(cells), cell_ports, 3) == {"vdd1": "vdd1", "vc1": "vc1", "vb3": "vb3"}
    with pytest.raises(DeckError, match="2 gain cells, the sizing 3"):
        check_gain_cells(core(cells[:2]), cell_ports, 3)
    with pytest.raises(DeckError, match="3 gain cells, the sizing 4"):
        check_gain_cells(core(cells), cell_ports, 4)
    with pytest.raises(DeckError, match="xcell2 sits on gate tap g3"):
        check_gain_cells(core([cells[0], cells[2], cells[1].replace(" g2 ", " g3 ")]), cell_ports, 3)
    with pytest.raises(DeckError, match="sits on gate tap g4"):
        check_gain_cells(core([cells[0], cells[1], cells[2].replace(" g3 ", " g4 ")]), cell_ports, 3)
    with pytest.raises(DeckError, match="connects lg_b to lg_b_2"):
        check_gain_cells(core([cells[0], cells[1], cells[2].replace(" lg_b_3 ", " lg_b_2 ")]), cell_ports, 3)
    with pytest.raises(DeckError, match="connects ld1_1 to ld1_1, ld1_2 to r1_1"):
        check_gain_cells(core([cells[0].replace("r1_1 ld1_1", "ld1_1 r1_1")] + cells[1:]), cell_ports, 3)
    with pytest.raises(DeckError, match="xcell3 has its own vb3 net vb3_3"):
        check_gain_cells(core(cells[:2] + [cells[2].replace(" vb3 ", " vb3_3 ")]), cell_ports, 3)
    with pytest.raises(DeckError, match="xcell2 has its own vb3 net vb3"):
        check_gain_cells(core([cells[0].replace(" vb3 ", " vb3_1 ")] + cells[1:]), cell_ports, 3)


@pytest.mark.parametrize("text, message", [
    ("* t\n.subckt a x\nR1 x 0 1\n", "has no .ends"),
    ("* t\n.ends\n", ".ends without"),
    ("* t\n.subckt a x\n.subckt b y\n.ends\n", "cannot open"),
    ("* t\n.subckt a x\n.param p=1\n.ends\n", "unexpected .param"),
    ("* t\n.control\nop\n", "no .endc"),
    ("* t\n+ x\n", "continuation"),
    ("* t\n.subckt a x\n.ends\n.subckt a x\n.ends\n", "defines a twice"),
])
def test_garbled_deck_fails(text, message):
    with pytest.raises(DeckError, match=message):
        read_deck(text)


def test_bench_without_its_parts_fails():
    deck = read_deck("* t\nR1 a 0 1\n.control\nop\n.endc\n")
    with pytest.raises(DeckError, match="does not define the splitter"):
        wrapper(deck)
    with pytest.raises(DeckError, match="0 splitter_core instances"):
        core_nets(deck.top, 3)
    with pytest.raises(DeckError, match="0 control blocks"):
        control_text("* t\nR1 a 0 1\n")


# MEASUREMENTS OF THE BENCHES ON MADE-UP CIRCUITS
# Port 1 drives ports 2 and 3 through transconductances into RC loads, and ports 2 and 3
# couple one way more than the other, so every worst the bench picks has a clear winner.
THREE_PORT = """* made-up three-port
V1 n1 0 dc 0 ac 1 portnum 1 z0 50
V2 n2 0 dc 0 ac 1 portnum 2 z0 50
V3 n3 0 dc 0 ac 1 portnum 3 z0 50
Rin n1 0 75
G21 0 n2 n1 0 {g21}
C2 n2 0 {c2}
L2 n2 x2 {l2}
C2x x2 0 {c2}
R2x x2 0 100
G31 0 n3 n1 0 {g31}
C3 n3 0 {c3}
G32 0 n3 n2 0 {g32}
G23 0 n2 n3 0 {g23}
Vvdd vdd 0 1.2
Rdd vdd 0 120
Iinj vdd 0 dc 0 ac 0
"""
DUMP = ("set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
        "wrdata sdata.txt s_1_1 s_2_1 s_3_1 s_2_2 s_3_3 s_2_3 s_3_2")
SP_PATHS = ("11", "21", "31", "22", "33", "23", "32")
SP_FIGURES = ("s21_min_db", "s31_min_db", "s11_max_db", "s22_max_db", "s33_max_db", "s23_max_db",
              "imbalance_db", "imbalance_deg", "gd_ripple_ps")
CASES = {
    "path_2_ahead": dict(g21=0.04, g31=0.03, c2="0.6p", l2="1n", c3="0.1p", g32=0.004, g23=0.001),
    "path_3_ahead": dict(g21=0.03, g31=0.04, c2="0.1p", l2="1p", c3="0.6p", g32=0.001, g23=0.004),
}


def made_up_sp(values):
    text = THREE_PORT
    for key, value in values.items():
        text = text.replace(f"{{{key}}}", str(value))
    return text


@pytest.mark.parametrize("case", sorted(CASES))
def test_sp_measurements_pick_the_worst(tmp_path, case):
    control = control_text(built("build/bench/sp.sp").read_text())
    wanted = ["idd_ma"] + list(SP_FIGURES)
    printed = run_ngspice(tmp_path, made_up_sp(CASES[case]) + with_dump(control, DUMP) + "\n.end\n", wanted)
    frequency, vectors = read_dump(tmp_path / "sdata.txt", len(SP_PATHS))
    s = dict(zip(SP_PATHS, vectors))
    expected, ripples = sp_figures(frequency, s)

    # the made-up case must separate what the bench chooses between
    db23, db32 = (20 * np.log10(np.abs(s[path])).max() for path in ("23", "32"))
    assert abs(db23 - db32) > 3 and abs(ripples[0] - ripples[1]) > 1
    assert (db32 > db23) == (ripples[0] > ripples[1]) == (case == "path_2_ahead")

    assert printed["idd_ma"] == pytest.approx(10.0, rel=1e-6)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


def test_sp_measurements_fail_without_port_3(tmp_path):
    control = control_text(built("build/bench/sp.sp").read_text())
    deck = made_up_sp(CASES["path_2_ahead"]).replace("V3 n3 0 dc 0 ac 1 portnum 3 z0 50\n", "R3 n3 0 50\n")
    with pytest.raises(DeckError, match="(?i)error|no such vector"):
        run_ngspice(tmp_path, deck + control + "\n.end\n", ["s31_min_db"])


def made_up_kick(quality):
    """A parallel LC tank of about 5 GHz on every lg pin, damped to the given Q."""
    lines = ["* made-up kick"]
    for pin, q in quality.items():
        lines += [f"I{pin} 0 {pin} {KICK}", f"L{pin} {pin} 0 1n", f"C{pin} {pin} 0 1p",
                  f"R{pin} {pin} 0 {q * 2 * math.pi * 5e9 * 1e-9:.6g}"]
    return "\n".join(lines) + "\n"


KICK_PINS = [f"lg_{side}_{k}" for k in (1, 2, 3) for side in "ab"]
RINGING = {"first_rings_most": {"lg_a_1": 40, "lg_b_3": 15}, "last_rings_most": {"lg_a_1": 15, "lg_b_3": 40}}


@pytest.mark.parametrize("case", sorted(RINGING))
def test_kick_measurement_picks_the_worst_pin(tmp_path, case):
    control = control_text(built("build/bench/core_kick.sp").read_text())
    quality = {pin: RINGING[case].get(pin, 0.5) for pin in KICK_PINS}
    dump = ("set wr_singlescale\nset wr_vecnames\nset numdgt=12\nwrdata kick.txt "
            + " ".join(f"v({pin})" for pin in KICK_PINS))
    printed = run_ngspice(tmp_path, made_up_kick(quality) + with_dump(control, dump) + "\n.end\n", ["ring_ratio"])
    table = np.loadtxt(tmp_path / "kick.txt", skiprows=1, ndmin=2)
    assert table.shape == (2601, 1 + len(KICK_PINS))
    ratios = {pin: ring_ratio(table[:, 1 + index]) for index, pin in enumerate(KICK_PINS)}
    ranked = sorted(ratios, key=ratios.get)
    assert ratios[ranked[-1]] > 1.5 * ratios[ranked[-2]]
    assert ranked[-1] == ("lg_a_1" if case == "first_rings_most" else "lg_b_3")
    assert printed["ring_ratio"] == pytest.approx(ratios[ranked[-1]], rel=1e-5)


def test_kick_measurement_fails_without_a_pin(tmp_path):
    control = control_text(built("build/bench/core_kick.sp").read_text())
    quality = {pin: 0.5 for pin in KICK_PINS[:-1]}
    with pytest.raises(DeckError, match="(?i)error|no such vector"):
        run_ngspice(tmp_path, made_up_kick(quality) + control + "\n.end\n", ["ring_ratio"])


# THE BENCHES ON THE SCHEMATIC
def test_sp_bench_prints_every_limited_figure_at_tt(tmp_path):
    text = built("build/bench/sp.sp").read_text()
    title, body = text.split("\n", 1)
    printed = run_ngspice(tmp_path, f"{title}\n{corners.header('tt')}{body}", sp_limit_figures(), kit=True)
    assert printed["idd_ma"] > 0


def test_kick_bench_prints_ring_ratio_at_tt(tmp_path):
    text = built("build/bench/core_kick.sp").read_text()
    title, body = text.split("\n", 1)
    printed = run_ngspice(tmp_path, f"{title}\n{corners.header('tt')}{body}", ["ring_ratio"], kit=True)
    assert printed["ring_ratio"] >= 0
