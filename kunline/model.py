import math
import re
from dataclasses import dataclass, field, replace

import numpy as np

from . import devices, lines
from .corners import Corner, kit
from .spiral import Spiral

# FIXED CHOICES
FINGER_WIDTH = 4e-6
LENGTH = 0.13e-6
TERMINATION_FINGER_WIDTH = 4e-6  # as the gm/ID tables are swept
FOOTER_RATIO = 2.5             # PD footer width over the termination NMOS width
FOOTER_LIMIT = 0.02            # V, the most the footer may drop (design review, finding 1)
FOOTER_PROBE = 0.1             # V across the footer where its on-resistance is read from the tables
GATE_BIAS_RESISTANCE = 10e3    # ohm, rppd from the M1 replica into the gate-line end
REPLICA_RATIO = 8              # bias replicas are this many times smaller than the stage they copy
# After power-down the M1 replica charges the fixture's 100 pF input block through the gate line.
# With fewer than nine fingers its 1/gm lets that charge creep, and the stage current misses
# 1 % of its final value 200 ns after PD falls (pd bench, startup_ratio).
WAKE_REPLICA_FINGERS = 9
REFERENCE_BRANCHES = 2         # the reference pair, each branch one 4 um finger at the first stage's density
DETECT_SHARE = 0.875           # bias_gen's wake detector current over one first-stage finger's
CASCODE_MARGIN = 0.12          # V above 2/(gm/ID) at which bias_gen's cascode diodes hold the lower device at tt
BODY_EFFECT = 0.10             # rise of VGS per volt of source above bulk, sg13_lv_nmos at 0.13 um
NMOS, PMOS = devices.DEVICES
# Wiring capacitance to ground at the cell's inner nodes, per um of the width of the device named,
# read off the extracted gain_cell of the earlier sizing (22 and 18 fingers, 105 fF in all).
WIRING = {
    "tap": ("first", 0.074e-15),
    "x1": ("first", 0.333e-15),
    "n1": ("first", 0.269e-15),
    "gate3": ("second", 0.217e-15),
    "x": ("second", 0.335e-15),
    "d": ("second", 0.165e-15),
}
LOOP_BAND = (0.5e9, 100e9)     # where the M4 gate-loop margin is sought
LOOP_POINTS = 300


class ModelError(ValueError):
    """A design the model cannot evaluate, with the reason."""


@dataclass(frozen=True)
class Design:
    """Everything the sizer chooses. SI units; fingers are whole numbers."""

    sections: int
    first_fingers: int        # M1 and M2, 4 um each
    second_fingers: int       # M3 and M4 of each side
    first_gm_id: float        # 1/V at tt, held by the constant-gm reference
    second_gm_id: float
    r1: float
    ld1: float
    cc: float
    rb: float
    rg: float
    lg: float
    ld2: float
    z0_gate: float
    z0_drain: float
    padding: float            # section capacitance over the larger device load, minus one
    termination_fingers: int  # NMOS of the termination inverter, 2 um each
    termination_ratio: float  # PMOS over NMOS width
    rf: float                 # inverter feedback resistor
    c_termination: float      # coupling capacitor to the gate-line end
    r_shunt: float            # rppd from the gate-line end to the bypassed gate-line bias; 0 for none
    c_decouple: float         # VDD bypass straight to ground
    c_damped: float           # VDD bypass behind r_damp
    r_damp: float
    r_filter: float           # VDD to the first-stage supply node
    c_filter: float
    q: float = 10.0
    q_frequency: float = 5e9

    def spiral(self, inductance):
        return Spiral(inductance, self.q, self.q_frequency)

    @property
    def first_width(self):
        return self.first_fingers * FINGER_WIDTH

    @property
    def second_width(self):
        return self.second_fingers * FINGER_WIDTH

    @property
    def termination_widths(self):
        nmos = self.termination_fingers * TERMINATION_FINGER_WIDTH
        return nmos, nmos * self.termination_ratio


@dataclass(frozen=True)
class Fixture:
    port_resistance: float = 50.0
    dc_block: float = 100e-12
    needle_inductance: float = 1e-9
    needle_resistance: float = 0.1


# TABLE ACCESS
GRID_COLUMNS = ("id", "gm", "gds", "cgs", "cgd", "cds", "ri", "vdsat")
LOGARITHMIC = {"id", "gds"}


class Grid:
    """One table on its shortest length, for fast bilinear reads in (VGS, VDS)."""

    def __init__(self, table):
        if abs(table.lengths[0] * 1e-6 - LENGTH) > 1e-9:
            raise ModelError(f"{table.path} does not start at L = {LENGTH * 1e6:g} um")
        self.path = table.path
        self.vds = np.asarray(table.vds, dtype=float)
        self.vgs = np.asarray(table.vgs, dtype=float)
        layers = []
        for name in GRID_COLUMNS:
            values = table.values[name][0]
            layers.append(np.log(np.maximum(values, 1e-30)) if name in LOGARITHMIC else values)
        self.stack = np.stack(layers)

    def curve(self, vds):
        """Every column along VGS at one VDS, VDS clamped to the grid."""
        vds = min(max(vds, self.vds[0]), self.vds[-1])
        upper = min(max(int(np.searchsorted(self.vds, vds)), 1), len(self.vds) - 1)
        fraction = (vds - self.vds[upper - 1]) / (self.vds[upper] - self.vds[upper - 1])
        return (1 - fraction) * self.stack[:, upper - 1] + fraction * self.stack[:, upper]

    def operating(self, vgs, vds):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise ModelError(f"VGS {vgs:.3f} V is outside the table {self.path.name}")
        row = self.curve(vds)
        values = {name: float(np.interp(vgs, self.vgs, row[index])) for index, name in enumerate(GRID_COLUMNS)}
        for name in LOGARITHMIC:
            values[name] = math.exp(values[name])
        return devices.Operating(
            gm_id=values["gm"] / values["id"], vgs=vgs, vds=vds, length=LENGTH, current_density=values["id"],
            gm=values["gm"], gds=values["gds"], cgs=values["cgs"], cgd=values["cgd"], cds=values["cds"],
            ri=values["ri"], vdsat=values["vdsat"])

    def vgs_for(self, vds, goal, column):
        """VGS at which the current or gm per um reaches `goal`, on the part where it rises."""
        row = self.curve(vds)[GRID_COLUMNS.index(column)]
        if column in LOGARITHMIC:
            goal = math.log(goal)
        top = int(np.argmax(row))
        rising = row[:top + 1]
        if not rising[0] <= goal <= rising[-1]:
            shown = math.exp(goal) if column in LOGARITHMIC else goal
            raise ModelError(f"{column} of {shown:.3g} per um is out of reach at VDS {vds:.2f} V ({self.path.name})")
        keep = np.concatenate(([True], np.diff(rising) > 0))
        return float(np.interp(goal, rising[keep], self.vgs[:top + 1][keep]))


_GRIDS = {}


def grid(device, corner):
    key = (device, corner.process, int(corner.temp))
    if key not in _GRIDS:
        _GRIDS[key] = Grid(devices.table(device, corner.process, int(corner.temp)))
    return _GRIDS[key]


def rppd_factor(temperature):
    """Resistance of rppd at a temperature over its value at 27 C."""
    from . import passives
    return passives.rppd_resistance(1e-6, 10e-6, temperature) / passives.rppd_resistance(1e-6, 10e-6, 27)


# OPERATING POINT
@dataclass
class Bias:
    """DC state of the splitter at one corner."""

    first: devices.Operating = None     # M1
    first_cascode: devices.Operating = None
    second: devices.Operating = None    # M3
    second_cascode: devices.Operating = None
    term_n: devices.Operating = None
    term_p: devices.Operating = None
    i_first: float = 0.0
    i_second: float = 0.0
    i_termination: float = 0.0
    i_bias: float = 0.0
    v_filtered: float = 0.0
    v_first_out: float = 0.0
    v_first_mid: float = 0.0
    v_line: float = 0.0
    v_second_mid: float = 0.0
    v_gate_line: float = 0.0
    v_cascode1: float = 0.0
    v_cascode2: float = 0.0
    v_b3: float = 0.0
    v_termination: float = 0.0
    headroom: dict = field(default_factory=dict)
    sections: int = 0
    footer_drop: float = 0.0
    footer_um: float = 0.0   # footer resistance times the termination NMOS width, ohm um

    @property
    def i_total(self):
        return self.sections * (self.i_first + 2 * self.i_second) + self.i_termination + self.i_bias


def _saturation(op):
    """Drain-source voltage at the edge of saturation, the model's own (vdss) from the tables."""
    return op.vdsat


def _stack(table, goal_gm, width, top, drain):
    """A cascode pair of equal width below the node `top`, the lower device held at gm `goal_gm` per um.

    `drain(density)` gives the lower device's VDS that the bias generator's cascode diode
    sets at that current density. Returns (lower, upper, middle voltage, cascode gate
    voltage, current); the gate carries the upper device's body effect.
    """
    vds_low = drain(None)
    for _ in range(4):
        vds_low = min(max(vds_low, 0.05), top - 0.05)
        lower = table.operating(table.vgs_for(vds_low, goal_gm, "gm"), vds_low)
        vds_low = drain(lower.current_density)
    vds_low = min(max(vds_low, 0.05), top - 0.05)
    lower = table.operating(table.vgs_for(vds_low, goal_gm, "gm"), vds_low)
    upper = table.operating(table.vgs_for(top - vds_low, lower.current_density, "id"), top - vds_low)
    cascode = vds_low + upper.vgs + BODY_EFFECT * vds_low
    return lower, upper, vds_low, cascode, lower.current_density * width * 1e6


def _drain_rule(corner, gm_id):
    """VDS of a stack's lower device as the bias generator's cascode diode sets it.

    At tt the diode's source resistor puts the drain at 2/(gm/ID) + CASCODE_MARGIN; the drop
    across that rppd scales with the current density and the resistor's temperature factor.
    """
    reference = devices.lookup(NMOS, "tt", 27, gm_id, REFERENCE_VDS, LENGTH)
    at_tt = 2 / gm_id + CASCODE_MARGIN
    factor = rppd_factor(corner.temp)

    def drain(density):
        return at_tt if density is None else at_tt * density / reference.current_density * factor
    return drain


def bias_generator_current(design, first_density, second_density):
    """Supply current of bias_gen: the reference pair, the replicas, the cascode diodes and the wake detector.

    The reference and both cascode diodes run one 4 um finger of their stage's density, the
    detector DETECT_SHARE of one first-stage finger, and each replica the stage's fingers
    over REPLICA_RATIO, rounded half up.
    """
    finger = FINGER_WIDTH * 1e6
    replica_first = max(WAKE_REPLICA_FINGERS, math.floor(design.first_fingers / REPLICA_RATIO + 0.5))
    replica_second = max(1, math.floor(design.second_fingers / REPLICA_RATIO + 0.5))
    return (first_density * finger * (REFERENCE_BRANCHES + 1 + DETECT_SHARE + replica_first)
            + second_density * finger * (1 + replica_second))


def footer_resistance_um(corner, vdd):
    """On-resistance of the PD footer times its width (ohm um), gate at VDD, in the linear region."""
    return FOOTER_PROBE / grid(NMOS, corner).operating(vdd, FOOTER_PROBE).current_density


def termination_point(design, corner, vdd):
    """Trip point of the self-biased inverter, where the NMOS and PMOS currents meet.

    The NMOS source sits on the footer, whose width is FOOTER_RATIO times the NMOS's, so the
    footer drop depends on the current density alone. Returns the NMOS and PMOS operating
    points, the trip voltage at the inverter's input, the current and the footer drop.
    """
    ntable, ptable = grid(NMOS, corner), grid(PMOS, corner)
    width_n, width_p = design.termination_widths
    footer = footer_resistance_um(corner, vdd) / FOOTER_RATIO  # ohm um of NMOS width

    def nmos_at(trip):
        drop = 0.0
        for _ in range(6):
            op = ntable.operating(trip - drop, trip - drop)
            drop = op.current_density * footer
        return op, drop

    low, high = 0.1, vdd - 0.1
    for _ in range(40):
        middle = (low + high) / 2
        current_n = nmos_at(middle)[0].current_density * width_n
        current_p = ptable.operating(vdd - middle, vdd - middle).current_density * width_p
        if current_n < current_p:
            low = middle
        else:
            high = middle
    trip = (low + high) / 2
    nmos, drop = nmos_at(trip)
    pmos = ptable.operating(vdd - trip, vdd - trip)
    return nmos, pmos, trip, nmos.current_density * width_n * 1e6, drop


REFERENCE_VDS = 0.4


def _goal_gm(corner, gm_id):
    """gm per um that the constant-gm reference holds at a corner.

    The design point is the gm/ID of a device at tt and 27 C at VDS = 0.4 V. The
    reference holds gm·R constant, so gm follows the inverse of the rppd resistor.
    """
    reference = devices.lookup(NMOS, "tt", 27, gm_id, REFERENCE_VDS, LENGTH)
    return reference.gm / rppd_factor(corner.temp)


def bias(design, corner):
    table = grid(NMOS, corner)
    vdd = corner.vdd
    state = Bias(sections=design.sections)

    # TERMINATION AND REFERENCE
    (state.term_n, state.term_p, state.v_termination, state.i_termination,
     state.footer_drop) = termination_point(design, corner, vdd)
    state.footer_um = footer_resistance_um(corner, vdd) / FOOTER_RATIO

    # FIRST STAGE: the filtered supply drops by every R1 current, which depends on it, so iterate
    goal_first = _goal_gm(corner, design.first_gm_id)
    goal_second = _goal_gm(corner, design.second_gm_id)
    current = goal_first / design.first_gm_id * design.first_width * 1e6
    for _ in range(4):
        state.v_filtered = vdd - design.sections * current * design.r_filter
        top = state.v_filtered - current * design.r1
        if top <= 0.2:
            raise ModelError(f"the first stage has {top:.3f} V at its output at {corner.name}")
        lower, upper, middle, cascode, current = _stack(table, goal_first, design.first_width, top,
                                                         _drain_rule(corner, design.first_gm_id))
    state.first, state.first_cascode = lower, upper
    state.i_first = current
    state.v_first_out, state.v_first_mid, state.v_cascode1 = top, middle, cascode
    state.v_gate_line = lower.vgs

    # SECOND STAGES: the drain line sits below VDD by the line current through Rd
    current = goal_second / design.second_gm_id * design.second_width * 1e6
    for _ in range(4):
        state.v_line = vdd - design.sections * current * design.z0_drain
        if state.v_line <= 0.2:
            raise ModelError(f"the drain lines sit at {state.v_line:.3f} V at {corner.name}")
        lower, upper, middle, cascode, current = _stack(table, goal_second, design.second_width, state.v_line,
                                                         _drain_rule(corner, design.second_gm_id))
    state.second, state.second_cascode = lower, upper
    state.i_second = current
    state.v_second_mid, state.v_cascode2 = middle, cascode
    state.v_b3 = lower.vgs

    # BIAS GENERATOR
    state.i_bias = bias_generator_current(design, state.first.current_density, state.second.current_density)

    # HEADROOM above saturation in every stack
    state.headroom = {
        "m1": state.first.vds - _saturation(state.first),
        "m2": state.first_cascode.vds - _saturation(state.first_cascode),
        "m3": state.second.vds - _saturation(state.second),
        "m4": state.second_cascode.vds - _saturation(state.second_cascode),
        "termination_n": state.term_n.vds - _saturation(state.term_n),
        "termination_p": state.term_p.vds - _saturation(state.term_p),
    }
    return state


# NODAL ASSEMBLY
SHORT = 1e-3  # ohm, a spiral sized to zero


class Nodes:
    """Admittance matrix of a fixed network over a frequency grid; node 0 is ground."""

    def __init__(self, names, frequencies):
        self.index = {name: position for position, name in enumerate(names)}
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.omega = 2 * np.pi * self.frequencies
        self.matrix = np.zeros((len(self.frequencies), len(names), len(names)), dtype=complex)

    def _at(self, node):
        return None if node in (0, "0", None) else self.index[node]

    def admittance(self, a, b, value):
        value = np.broadcast_to(value, self.frequencies.shape)
        i, j = self._at(a), self._at(b)
        if i is not None:
            self.matrix[:, i, i] += value
        if j is not None:
            self.matrix[:, j, j] += value
        if i is not None and j is not None:
            self.matrix[:, i, j] -= value
            self.matrix[:, j, i] -= value

    def resistor(self, a, b, resistance):
        self.admittance(a, b, 1.0 / resistance)

    def capacitor(self, a, b, capacitance):
        self.admittance(a, b, 1j * self.omega * capacitance)

    def series_rl(self, a, b, resistance, inductance):
        self.admittance(a, b, 1.0 / (resistance + 1j * self.omega * inductance))

    def spiral(self, a, b, spiral):
        """A spiral; one of zero inductance is a short, drawn as a small resistance."""
        if spiral.inductance == 0:
            self.resistor(a, b, SHORT)
        else:
            self.series_rl(a, b, spiral.resistance, spiral.inductance)

    def transconductance(self, out_p, out_n, in_p, in_n, gm):
        """Current gm·v(in_p, in_n) flowing from out_p through the source to out_n."""
        gm = np.broadcast_to(gm, self.frequencies.shape)
        for out, sign_out in ((out_p, 1), (out_n, -1)):
            row = self._at(out)
            if row is None:
                continue
            for control, sign_in in ((in_p, 1), (in_n, -1)):
                column = self._at(control)
                if column is not None:
                    self.matrix[:, row, column] += sign_out * sign_in * gm

    def mosfet(self, gate, drain, source, op, width, internal):
        """Quasi-static device from the tables: Ri into an internal gate node, then Cgs, Cgd, gm, gds, Cds."""
        micrometres = width * 1e6
        self.resistor(gate, internal, op.ri / micrometres)
        self.capacitor(internal, source, op.cgs * micrometres)
        self.capacitor(internal, drain, op.cgd * micrometres)
        self.capacitor(drain, source, op.cds * micrometres)
        self.resistor(drain, source, 1.0 / (op.gds * micrometres))
        self.transconductance(drain, source, internal, source, op.gm * micrometres)

    def reduce(self, ports):
        """Admittance matrix seen at `ports` with every other node left open."""
        keep = [self.index[name] for name in ports]
        rest = [position for position in range(len(self.index)) if position not in keep]
        yaa = self.matrix[:, keep][:, :, keep]
        if not rest:
            return yaa
        yab = self.matrix[:, keep][:, :, rest]
        yba = self.matrix[:, rest][:, :, keep]
        ybb = self.matrix[:, rest][:, :, rest]
        return yaa - yab @ np.linalg.solve(ybb, yba)


class Renamed:
    """Stamps into a network under other node names, so one cell can be placed many times."""

    def __init__(self, network, names):
        self.network = network
        self.names = names

    def _name(self, node):
        return node if node in (0, "0", None) else self.names.get(node, node)

    def resistor(self, a, b, resistance):
        self.network.resistor(self._name(a), self._name(b), resistance)

    def capacitor(self, a, b, capacitance):
        self.network.capacitor(self._name(a), self._name(b), capacitance)

    def spiral(self, a, b, spiral):
        self.network.spiral(self._name(a), self._name(b), spiral)

    def mosfet(self, gate, drain, source, op, width, internal):
        self.network.mosfet(self._name(gate), self._name(drain), self._name(source), op, width, self._name(internal))


CELL_PORTS = ("tap", "out_a", "out_b", "vdd1")


def cell_admittance(design, state, frequencies, second_scale=(1.0, 1.0), wiring=True):
    """Four-port admittance of one gain cell: gate-line tap, both drain-line taps and vdd1.

    Bias nodes vc1, vc2 and vb3 are taken as AC ground (their bypass is not modelled).
    second_scale multiplies the transconductance of M3 on sides A and B, for mismatch.
    """
    network = Nodes(list(CELL_PORTS) + CELL_NODES, frequencies)
    _cell(network, design, state, second_scale, supply="vdd1", wiring=wiring)
    return network.reduce(CELL_PORTS)


CELL_NODES = ["g1", "g2", "x1", "n1", "r1"] + [
    f"{name}_{side}" for side in "ab" for name in ("gate3", "g3", "x", "gate4", "g4", "lg", "d")]


def _cell(network, design, state, second_scale, supply, open_gate=None, wiring=True):
    """Stamp one gain cell; `open_gate` leaves out that side's Rg and Lg."""
    if wiring:
        widths = {"first": design.first_width * 1e6, "second": design.second_width * 1e6}
        for node, (device, per_um) in WIRING.items():
            for name in ([node] if device == "first" else [f"{node}_a", f"{node}_b"]):
                network.capacitor(name, 0, per_um * widths[device])

    # FIRST STAGE
    network.mosfet("tap", "x1", 0, state.first, design.first_width, "g1")
    network.mosfet(0, "n1", "x1", state.first_cascode, design.first_width, "g2")
    network.spiral("n1", "r1", design.spiral(design.ld1))
    network.resistor("r1", supply, design.r1)

    # SECOND STAGES
    for side, scale in zip("ab", second_scale):
        network.capacitor("n1", f"gate3_{side}", design.cc)
        network.resistor(f"gate3_{side}", 0, design.rb)
        op = state.second
        if scale != 1.0:
            op = replace(op, gm=op.gm * scale, gds=op.gds * scale)
        network.mosfet(f"gate3_{side}", f"x_{side}", 0, op, design.second_width, f"g3_{side}")
        network.mosfet(f"gate4_{side}", f"d_{side}", f"x_{side}", state.second_cascode, design.second_width,
                       f"g4_{side}")
        if side != open_gate:
            network.resistor(f"gate4_{side}", f"lg_{side}", design.rg)
            network.spiral(f"lg_{side}", 0, design.spiral(design.lg))
        network.spiral(f"d_{side}", f"out_{side}", design.spiral(design.ld2))



# LINES
@dataclass(frozen=True)
class Lines:
    """Section values of the gate and drain lines, from the device loads and the padding."""

    c_gate: float
    c_drain: float
    l_gate: float
    l_drain: float
    pad_gate: float
    pad_drain: float
    load_gate: float
    load_drain: float

    def cutoffs(self):
        return (lines.cutoff_frequency(self.l_gate, self.c_gate), lines.cutoff_frequency(self.l_drain, self.c_drain))


def line_sections(design, state):
    """Synchronous sections: equal delay Z0·C on the gate and drain lines, L = Z0²·C.

    The gate tap is loaded by Cgs + 2 Cgd of M1 (Miller gain of about one into the
    cascode), the drain tap by Cds + Cgd of M4.
    """
    first = state.first
    second = state.second_cascode
    load_gate = (first.cgs + 2 * first.cgd) * design.first_width * 1e6
    load_drain = (second.cds + second.cgd) * design.second_width * 1e6
    delay = max(load_gate * design.z0_gate, load_drain * design.z0_drain) * (1 + design.padding)
    c_gate, c_drain = delay / design.z0_gate, delay / design.z0_drain
    return Lines(c_gate=c_gate, c_drain=c_drain, l_gate=design.z0_gate ** 2 * c_gate,
                 l_drain=design.z0_drain ** 2 * c_drain, pad_gate=c_gate - load_gate,
                 pad_drain=c_drain - load_drain, load_gate=load_gate, load_drain=load_drain)


# SPLITTER
def _termination_network(network, design, state, node, supply):
    """The AC-coupled current-reuse termination at `node`, its PMOS source on `supply`."""
    width_n, width_p = design.termination_widths
    network.capacitor(node, "term_in", design.c_termination)
    network.resistor(node, 0, np.where(np.asarray(design.r_shunt) > 0, design.r_shunt, GATE_BIAS_RESISTANCE))
    network.mosfet("term_in", "term_out", "term_foot", state.term_n, width_n, "term_gn")
    network.resistor("term_foot", 0, state.footer_um / (np.asarray(width_n) * 1e6))
    network.mosfet("term_in", "term_out", supply, state.term_p, width_p, "term_gp")
    network.resistor("term_out", "term_in", design.rf)


TERMINATION_NODES = ["term_in", "term_out", "term_gn", "term_gp", "term_foot"]


def termination_admittance(design, state, frequencies):
    """Admittance into the gate-line end of the termination, with VDD at AC ground."""
    network = Nodes(["end"] + TERMINATION_NODES, frequencies)
    _termination_network(network, design, state, "end", 0)
    return network.reduce(["end"])[:, 0, 0]


def splitter_nodes(design, flat=False):
    count = design.sections
    names = (["p1", "p2", "p3", "in", "gt", "ta", "tb", "out_a", "out_b", "vdd", "vdd1", "damp"]
             + [f"{line}{k}" for line in "tab" for k in range(count)] + TERMINATION_NODES)
    if flat:
        names += [f"c{k}_{name}" for k in range(count) for name in CELL_NODES]
    return names


def splitter_network(design, state, sections, frequencies, fixture, cells, network=None, wiring=True):
    """Nodal matrix of the whole splitter with its fixture.

    cells[k] is the four-port admittance of section k. With cells None every cell is
    stamped element by element into `network`, which must then hold the flat node names.
    """
    count = design.sections
    taps = [f"t{k}" for k in range(count)]
    a_taps = [f"a{k}" for k in range(count)]
    b_taps = [f"b{k}" for k in range(count)]
    if network is None:
        network = Nodes(splitter_nodes(design, flat=cells is None), frequencies)

    # PORTS AND DC BLOCKS
    network.capacitor("p1", "in", fixture.dc_block)
    network.capacitor("out_a", "p2", fixture.dc_block)
    network.capacitor("out_b", "p3", fixture.dc_block)

    # GATE LINE with half sections at both ends
    gate, half_gate = design.spiral(sections.l_gate), design.spiral(sections.l_gate / 2)
    network.spiral("in", taps[0], half_gate)
    for left, right in zip(taps, taps[1:]):
        network.spiral(left, right, gate)
    network.spiral(taps[-1], "gt", half_gate)
    for tap in taps:
        network.capacitor(tap, 0, sections.pad_gate)
    _termination_network(network, design, state, "gt", "vdd")

    # DRAIN LINES from the termination end to the output
    drain, half_drain = design.spiral(sections.l_drain), design.spiral(sections.l_drain / 2)
    for side, line in (("a", a_taps), ("b", b_taps)):
        network.resistor(f"t{side}", "vdd", design.z0_drain)
        network.spiral(f"t{side}", line[0], half_drain)
        for left, right in zip(line, line[1:]):
            network.spiral(left, right, drain)
        network.spiral(line[-1], f"out_{side}", half_drain)
        for tap in line:
            network.capacitor(tap, 0, sections.pad_drain)

    # SUPPLY: needle to the ideal source, bypass, and the filtered first-stage node
    network.series_rl("vdd", 0, fixture.needle_resistance, fixture.needle_inductance)
    network.capacitor("vdd", 0, design.c_decouple)
    network.resistor("vdd", "damp", design.r_damp)
    network.capacitor("damp", 0, design.c_damped)
    network.resistor("vdd", "vdd1", design.r_filter)
    network.capacitor("vdd1", 0, design.c_filter)

    # GAIN CELLS
    for k in range(count):
        if cells is None:
            names = {name: f"c{k}_{name}" for name in CELL_NODES}
            names.update(tap=taps[k], out_a=a_taps[k], out_b=b_taps[k])
            _cell(Renamed(network, names), design, state, (1.0, 1.0), supply="vdd1", wiring=wiring)
        else:
            nodes = np.array([network.index[name] for name in (taps[k], a_taps[k], b_taps[k], "vdd1")])
            network.matrix[:, nodes[:, None], nodes[None, :]] += cells[k]
    return network


def port_solution(network, resistance):
    """Node impedance matrix of the splitter with every RF port terminated in `resistance`.

    With a source EMF E behind port j, S_ij = 2·Z_ij/R − δ_ij, so one inverse gives the
    S-parameters, the supply impedance and the first-order effect of any element.
    """
    loaded = network.matrix.copy()
    for port in PORTS:
        position = network.index[port]
        loaded[:, position, position] += 1.0 / resistance
    return np.linalg.inv(loaded)


PORTS = ("p1", "p2", "p3")


def s_parameters(network, impedance, resistance):
    ports = [network.index[port] for port in PORTS]
    return 2.0 / resistance * impedance[:, ports][:, :, ports] - np.eye(3)


# MISMATCH
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"


def mismatch_coefficients(device=NMOS):
    """Per-instance mismatch of the kit: delvto (V um), factuo (um), dw and dl (m)."""
    from .sizing import SizingError, parse_engineering

    path = kit() / "libs.tech" / "ngspice" / "models" / MISMATCH_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's mismatch parameters {path}: {error}") from None
    stem = device.replace("sg13_", "sg13g2_")
    values = {}
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or not match.group(1).startswith(stem + "_") or not match.group(1).endswith("_mm"):
            continue
        key = match.group(1)[len(stem) + 1:-3]
        if key in values:
            raise ModelError(f"{path} gives {match.group(1)} twice")
        try:
            values[key] = parse_engineering(match.group(2))
        except SizingError as error:
            raise ModelError(f"{path}: {match.group(1)}: {error}") from None
    missing = [key for key in ("delvto", "factuo", "dw", "dl") if key not in values]
    if missing:
        raise ModelError(f"{path} does not give {', '.join(f'{stem}_{key}_mm' for key in missing)}")
    return {key: values[key] for key in ("delvto", "factuo", "dw", "dl")}


def stage_sigma(op, width, fingers, per_finger):
    """Relative sigma of a stage's transconductance from the kit's mismatch model.

    Threshold and mobility terms scale with the gate area. The length and width
    errors are drawn once for each instance, so an extracted netlist (one instance
    for each finger) averages them over the fingers and a schematic device does not.
    """
    kit = mismatch_coefficients()
    area = width * 1e6 * LENGTH * 1e6
    threshold = op.gm_id * kit["delvto"] / math.sqrt(area)
    mobility = kit["factuo"] / math.sqrt(area)
    instances = fingers if per_finger else 1
    length = kit["dl"] / LENGTH / math.sqrt(instances)
    width_term = kit["dw"] / (width / instances) / math.sqrt(instances)
    return math.sqrt(threshold ** 2 + mobility ** 2 + length ** 2 + width_term ** 2)


# FIGURES AT ONE CORNER
@dataclass
class Prediction:
    corner: str
    figures: dict
    frequencies: np.ndarray = None
    s: np.ndarray = None
    state: Bias = None
    sections: Lines = None


def _db(values):
    return 20 * np.log10(np.abs(values))


def cell_transconductance(cell, load):
    """Current into a load resistor on each drain tap over the tap voltage, vdd1 at AC ground."""
    outputs = [1, 2]
    y_oo = cell[:, outputs][:, :, outputs] + np.eye(2) / load
    y_ot = cell[:, outputs, 0]
    voltages = np.linalg.solve(y_oo, -y_ot[..., None])[..., 0]
    return np.abs(voltages / load)


def gate_loop_margin(design, state, wiring=True):
    """Real part of the loop through Rg, Lg and the M4 gate where its reactance is zero.

    The loop oscillates where its impedance has a zero, so it is read at every series
    resonance from 0.5 to 100 GHz, the least value kept. The gate-line tap
    sees half the gate-line impedance and each drain tap half the drain-line impedance.
    """
    frequencies = np.geomspace(*LOOP_BAND, LOOP_POINTS)
    network = Nodes(["tap", "out_a", "out_b"] + [name for name in CELL_NODES if name != "lg_a"], frequencies)
    _cell(network, design, state, (1.0, 1.0), supply=0, open_gate="a", wiring=wiring)
    network.resistor("tap", 0, design.z0_gate / 2)
    network.resistor("out_a", 0, design.z0_drain / 2)
    network.resistor("out_b", 0, design.z0_drain / 2)
    loop = 1.0 / network.reduce(["gate4_a"])[:, 0, 0] + design.rg + design.spiral(design.lg).impedance(frequencies)
    return loop_margin(loop)


def loop_margin(loop):
    """Least real part of a loop impedance where its reactance rises through zero.

    A series loop has its zeros, where it can oscillate, at the series resonances, where
    the reactance goes from capacitive to inductive. A fall through zero is a parallel
    resonance, a pole of the impedance, and is passed over.
    """
    loop = np.asarray(loop)
    if loop.ndim != 1 or len(loop) < 2 or not np.all(np.isfinite(loop)):
        raise ModelError("the loop impedance must be a finite curve of at least two points")
    reactance = loop.imag
    crossings = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]
    # Without a rise through zero the series resonance lies outside the curve: above it
    # while the loop is capacitive at the top, below it while inductive at the bottom.
    if len(crossings) == 0:
        if reactance[-1] < 0 and reactance[0] >= 0:
            return float(min(loop.real[0], loop.real[-1]))
        return float(loop.real[-1] if reactance[-1] < 0 else loop.real[0])
    values = []
    for index in crossings:
        left, right = reactance[index], reactance[index + 1]
        weight = 0.0 if left == right else left / (left - right)
        values.append(loop.real[index] + weight * (loop.real[index + 1] - loop.real[index]))
    return float(min(values))


ROUT_POINTS = 200


def beyer_optimum(design, state, sections, frequency):
    """N_opt from the Beyer losses of the device arms alone, at one frequency.

    The gate arm is Ri and Cgs of M1, the drain arm the M3-M4 cascode output with Cds + Cgd
    of M4. Beyer's forms take each line's capacitance to be the device's own, so both
    arms are given the inductance that puts them at the gate section's cutoff.
    """
    first, second = design.first_width * 1e6, design.second_width * 1e6
    lower, upper = state.second, state.second_cascode
    rds3, rds4 = 1 / (lower.gds * second), 1 / (upper.gds * second)
    output = rds3 + rds4 + upper.gm * second * rds4 * rds3
    gate_capacitance, gate_resistance = state.first.cgs * first, state.first.ri / first
    drain_capacitance = (upper.cds + upper.cgd) * second
    squared = (math.pi * sections.cutoffs()[0]) ** 2
    gate_loss = lines.gate_attenuation(frequency, 1 / (squared * gate_capacitance), gate_capacitance, gate_resistance)
    drain_loss = lines.drain_attenuation(frequency, 1 / (squared * drain_capacitance), drain_capacitance, output)
    return lines.optimum_sections(gate_loss, drain_loss)


def output_resistance(design, state, top, wiring=True):
    """Least real part of the impedance into a drain-line tap, through Ld2, from 1 GHz to `top`.

    The gate-line tap sees half the gate-line impedance, the other side's tap half the
    drain-line impedance, and vdd1 is at AC ground.
    """
    frequencies = np.geomspace(1e9, top, ROUT_POINTS)
    network = Nodes(list(CELL_PORTS) + CELL_NODES, frequencies)
    _cell(network, design, state, (1.0, 1.0), supply=0, wiring=wiring)
    network.resistor("tap", 0, design.z0_gate / 2)
    network.resistor("out_b", 0, design.z0_drain / 2)
    network.resistor("vdd1", 0, SHORT)
    into_tap = 1.0 / network.reduce(["out_a"])[:, 0, 0]
    return float(np.min(into_tap.real))


def evaluate(design, corner, frequencies, fixture=Fixture(), sigmas=3.5, mismatch_step=1e-3, wiring=True):
    """Predicted figures of the splitter at one corner, named as the benches name them.

    Without `wiring` the cells carry no wiring capacitance, as in a schematic.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    state = bias(design, corner)
    sections = line_sections(design, state)
    cell = cell_admittance(design, state, frequencies, wiring=wiring)
    network = splitter_network(design, state, sections, frequencies, fixture, [cell] * design.sections)
    resistance = fixture.port_resistance
    impedance = port_solution(network, resistance)
    s = s_parameters(network, impedance, resistance)
    s21, s31 = s[:, 1, 0], s[:, 2, 0]

    # MISMATCH: first-order change of ln(S21/S31) with the M3 gm of side A in each cell, dZ = -Z dY Z
    change = (cell_admittance(design, state, frequencies, second_scale=(1 + mismatch_step, 1.0), wiring=wiring)
              - cell) / mismatch_step
    p1, p2, p3 = (network.index[port] for port in PORTS)
    squares_real = np.zeros(len(frequencies))
    squares_imag = np.zeros(len(frequencies))
    for k in range(design.sections):
        nodes = [network.index[name] for name in (f"t{k}", f"a{k}", f"b{k}", "vdd1")]
        column = impedance[:, nodes, p1][..., None]
        d21 = -(impedance[:, p2, nodes][:, None, :] @ change @ column)[:, 0, 0]
        d31 = -(impedance[:, p3, nodes][:, None, :] @ change @ column)[:, 0, 0]
        sensitivity = d21 / impedance[:, p2, p1] - d31 / impedance[:, p3, p1]
        squares_real += sensitivity.real ** 2
        squares_imag += sensitivity.imag ** 2
    spread = {}
    for name, per_finger in (("schematic", False), ("extracted", True)):
        sigma = stage_sigma(state.second, design.second_width, design.second_fingers, per_finger)
        # Side B mirrors side A, so both sides add equal shares.
        spread[name] = (20 / math.log(10) * sigma * np.sqrt(2 * squares_real),
                        180 / math.pi * sigma * np.sqrt(2 * squares_imag))

    # GROUP DELAY
    omega = 2 * np.pi * frequencies
    ripple = 0.0
    for path in (s21, s31):
        delay = -np.gradient(np.unwrap(np.angle(path)), omega)
        ripple = max(ripple, float(delay.max() - delay.min()))

    # SUPPORTING FIGURES
    z_vdd = np.abs(impedance[:, network.index["vdd"], network.index["vdd"]])
    points = np.array([frequencies[0], frequencies[len(frequencies) // 2], frequencies[-1]])
    termination = termination_admittance(design, state, points)
    cutoff_gate, cutoff_drain = sections.cutoffs()
    gm = cell_transconductance(cell_admittance(design, state, points, wiring=wiring), design.z0_drain / 2)

    figures = {
        "s21_min_db": float(_db(s21).min()),
        "s31_min_db": float(_db(s31).min()),
        "s11_max_db": float(_db(s[:, 0, 0]).max()),
        "s22_max_db": float(_db(s[:, 1, 1]).max()),
        "s33_max_db": float(_db(s[:, 2, 2]).max()),
        "s23_max_db": float(max(_db(s[:, 1, 2]).max(), _db(s[:, 2, 1]).max())),
        # The rows are judged on the extracted netlist, whose fingers draw their length errors apart.
        "imbalance_db": float(sigmas * spread["extracted"][0].max()),
        "imbalance_deg": float(sigmas * spread["extracted"][1].max()),
        "idd_ma": state.i_total * 1e3,
        "gd_ripple_ps": ripple * 1e12,
        "sigma_db_schematic": float(spread["schematic"][0].max()),
        "sigma_deg_schematic": float(spread["schematic"][1].max()),
        "sigma_db_extracted": float(spread["extracted"][0].max()),
        "sigma_deg_extracted": float(spread["extracted"][1].max()),
        "headroom_min_v": float(min(state.headroom.values())),
        "footer_drop_mv": state.footer_drop * 1e3,
        "zvdd_max_ohm": float(z_vdd.max()),
        "termination_rin_low_ohm": float((1 / termination[0]).real),
        "termination_rin_mid_ohm": float((1 / termination[1]).real),
        "termination_rin_high_ohm": float((1 / termination[2]).real),
        "termination_c_ratio": float(termination[2].imag / (2 * np.pi * points[2]) / (sections.c_gate / 2)),
        "loop_margin_ohm": gate_loop_margin(design, state, wiring=wiring),
        "rout_min_ohm": output_resistance(design, state, max(cutoff_drain, frequencies[-1]), wiring=wiring),
        "cutoff_ratio": float(min(cutoff_gate, cutoff_drain) / frequencies[-1]),
        "cell_gm_low_ms": float(gm[0, 0] * 1e3),
        "cell_gm_high_ms": float(gm[2, 0] * 1e3),
        "cell_current_ma": (state.i_first + 2 * state.i_second) * 1e3,
    }
    return Prediction(corner=corner.name, figures=figures, frequencies=frequencies, s=s, state=state,
                      sections=sections)
