import math
import re
import tomllib

import pytest

from kunline import corners, netlist

from conftest import ROOT, built
from test_splitter_netlist import DeckError, instances, read_deck, run_ngspice

CONFIG = ROOT / "signoff" / "splitter.toml"
VDD = 1.2
NEEDLE_R = 0.1

# PD BENCH TIMING
RELEASE = 10e-9
EDGE = 1e-9
REASSERT = 3010e-9
STOP = 3510e-9
SAMPLE = 200e-9               # after release, startup_ratio
BAND = 0.01

# RAMP BENCH TIMING
FAST_RAMP = 10e-9
SLOW_RAMP = 10e-6
SETTLE = 3e-6                 # after the end of either ramp

# STAND-IN PARTS
LOAD = 20e-3                  # A drawn by the stand-in core when enabled
DIVIDER_A = (100.0, 300.0)    # ohm from out_a to VDD and to VSS
DIVIDER_B = (300.0, 300.0)
SLOW_TAU = 1.0                # s, a state that the transient never moves


# DECKS
def splice(text, stand_in, header=f".param vdd={VDD:g}\n"):
    """The bench with its splitter replaced by the stand-in and every other subcircuit dropped."""
    title, body = text.split("\n", 1)
    if len(re.findall(r"^\.subckt splitter\s", body, re.M | re.I)) != 1:
        raise DeckError("the bench does not define the splitter once")
    body = re.sub(r"^\.subckt\s.*?^\.ends\b[^\n]*$", "", body, flags=re.M | re.S | re.I)
    return f"{title}\n{header}{stand_in}\n{body}"


def stand_in_deck(name, stand_in):
    return splice(built(f"build/bench/{name}.sp").read_text(), stand_in)


def kit_deck(name, corner="tt"):
    title, body = built(f"build/bench/{name}.sp").read_text().split("\n", 1)
    return f"{title}\n{corners.header(corner)}{body}"


def spec_row(name):
    rows = [row for row in tomllib.loads(CONFIG.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise DeckError(f"signoff/splitter.toml has {len(rows)} rows named {name}")
    return rows[0]


def dividers():
    """Open-circuit levels and currents of the stand-in outputs."""
    levels, current = [], 0.0
    for top, bottom in (DIVIDER_A, DIVIDER_B):
        levels.append(VDD * bottom / (top + bottom))
        current += VDD / (top + bottom)
    return levels, current


# STAND-INS
def pd_stand_in(tau, offset=0.0, ripple=0.0, supplied_levels=False):
    """A core whose current follows PD through one time constant.

    offset moves the settled current away from the operating point's, and ripple adds a 10 MHz
    swing. Without supplied_levels the outputs have sources of their own, so the supply carries
    the load alone.
    """
    (a_top, a_bottom), (b_top, b_bottom) = DIVIDER_A, DIVIDER_B
    if supplied_levels:
        outputs = f"""Ra_top VDD out_a {a_top:g}
Ra_bottom out_a VSS {a_bottom:g}
Rb_top VDD out_b {b_top:g}
Rb_bottom out_b VSS {b_bottom:g}"""
    else:
        (level_a, level_b), _ = dividers()
        outputs = f"""Va level_a VSS {level_a:.9g}
Ra level_a out_a {a_top * a_bottom / (a_top + a_bottom):.9g}
Vb level_b VSS {level_b:.9g}
Rb level_b out_b {b_top * b_bottom / (b_top + b_bottom):.9g}"""
    swing = f"*(1 + {ripple:.9g}*sin(2*pi*10e6*time))" if ripple else ""
    return f"""
.subckt splitter in out_a out_b VDD VSS PD
Rin in VSS 50
{outputs}
Benable on VSS V = 1 - v(PD, VSS)/{VDD:g}
Rtau on state 1k
Ctau state VSS {tau / 1e3:.9g}
Rslow on slow 1meg
Cslow slow VSS {SLOW_TAU / 1e6:.9g}
Bload VDD VSS I = {LOAD:g}*v(state, VSS)*(1 - {offset:.9g}*(1 - v(slow, VSS))){swing}
.ends
"""


def off_stand_in(leakage, on_current=LOAD):
    return f"""
.subckt splitter in out_a out_b VDD VSS PD
Rin in VSS 50
Ra out_a VSS 50
Rb out_b VSS 50
Rleak VDD VSS {VDD / leakage:.9g}
Bload VDD VSS I = {on_current:g}*(1 - v(PD, VSS)/{VDD:g})
.ends
"""


def ramp_stand_in(tau):
    return f"""
.subckt splitter in out_a out_b VDD VSS PD
Rin in VSS 50
Ra out_a VSS 50
Rb out_b VSS 50
Esense sense VSS VDD VSS 1
Rtau sense state 1k
Ctau state VSS {tau / 1e3:.9g}
Bload VDD VSS I = {LOAD:g}*v(state, VSS)/{VDD:g}*(1 - v(PD, VSS)/{VDD:g})
.ends
"""


# CLOSED FORMS
def edge_factor(tau, edge):
    """Left-over fraction of a linear edge of length `edge` through one time constant, per unit exp(-t/tau)."""
    return tau / edge * (math.exp(edge / tau) - 1)


def supplied_current():
    """Enabled current of the stand-in whose output dividers hang on the supply, with the needle's drop."""
    _, divided = dividers()
    total = divided + LOAD
    return total - NEEDLE_R * total * divided / VDD


def pd_expected(tau, offset=0.0, ripple=0.0):
    factor = edge_factor(tau, EDGE)

    def ratio(after):
        swing = 1 + ripple * math.sin(2 * math.pi * 10e6 * (RELEASE + after))
        return (1 - offset) * (1 - factor * math.exp(-after / tau)) * swing

    settled = (1 - BAND) / (1 - offset)
    wake = tau * math.log(factor / (1 - settled)) if settled < 1 else math.inf
    down = (1 - offset) * factor * math.exp(-(STOP - REASSERT) / tau)
    return dict(idd_ma=1e3 * LOAD, wake_ns=1e9 * wake, startup_ratio=ratio(SAMPLE), down_ratio=down)


def tau_for_wake(wake):
    low, high = 1e-9, 10e-6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if pd_expected(middle)["wake_ns"] < wake * 1e9 else (low, middle)
    return middle


def ramp_expected(tau, ramp):
    return 1 - tau / ramp * (1 - math.exp(-ramp / tau)) * math.exp(-SETTLE / tau)


# THE PD BENCH ON STAND-INS
def run_pd(tmp_path, tau, **changes):
    wanted = ["idd_ma", "startup_ratio", "down_ratio"]
    return run_ngspice(tmp_path, stand_in_deck("pd", pd_stand_in(tau, **changes)), wanted)


@pytest.mark.parametrize("tau", [60e-9, 150e-9])
def test_pd_figures_of_a_single_time_constant(tmp_path, tau):
    printed = run_pd(tmp_path, tau)
    expected = pd_expected(tau)
    assert printed["idd_ma"] == pytest.approx(expected["idd_ma"], rel=1e-4)
    assert printed["wake_ns"] == pytest.approx(expected["wake_ns"], abs=1.0)
    assert printed["startup_ratio"] == pytest.approx(expected["startup_ratio"], abs=1e-3)
    assert printed["down_ratio"] == pytest.approx(expected["down_ratio"], abs=1e-3)


def test_pd_samples_200_ns_after_the_release(tmp_path):
    # The 10 MHz swing is at +0.59 of its amplitude 200 ns after release and at zero 200 ns after
    # t = 0, so sampling from the wrong origin moves the ratio by about 3 %.
    tau = 40e-9
    printed = run_pd(tmp_path, tau, ripple=0.05)
    expected = pd_expected(tau, ripple=0.05)
    assert printed["startup_ratio"] == pytest.approx(expected["startup_ratio"], abs=2e-3)
    assert expected["startup_ratio"] > 1.015
    assert "wake_ns" not in printed


def test_pd_prints_no_wake_for_a_current_that_never_settles(tmp_path):
    printed = run_pd(tmp_path, 5e-6)
    assert "wake_ns" not in printed
    assert printed["startup_ratio"] == pytest.approx(pd_expected(5e-6)["startup_ratio"], abs=1e-3)


@pytest.mark.parametrize("fraction, settles", [(0.995, True), (1.005, False)])
def test_pd_window_end(tmp_path, fraction, settles):
    tau = tau_for_wake(fraction * (REASSERT - RELEASE))
    printed = run_pd(tmp_path, tau)
    if settles:
        assert printed["wake_ns"] == pytest.approx(pd_expected(tau)["wake_ns"], abs=2.0)
    else:
        assert "wake_ns" not in printed


@pytest.mark.parametrize("deviation, settles", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)],
                         ids=["low_inside", "low_outside", "high_inside", "high_outside"])
def test_pd_band_edges(tmp_path, deviation, settles):
    tau = 60e-9
    printed = run_pd(tmp_path, tau, offset=deviation)
    if settles:
        assert printed["wake_ns"] == pytest.approx(pd_expected(tau, offset=deviation)["wake_ns"], abs=1.0)
    else:
        assert "wake_ns" not in printed


def test_pd_output_levels_follow_each_output(tmp_path):
    # The two outputs sit at 0.9 and 0.6 V, so a level taken from the wrong output draws
    # about 3 mA through the 50 ohm loads and moves idd_ma by far more than its tolerance.
    levels, _ = dividers()
    assert abs(levels[0] - levels[1]) > 0.2
    printed = run_pd(tmp_path, 60e-9, supplied_levels=True)
    assert printed["idd_ma"] == pytest.approx(supplied_current() * 1e3, rel=1e-4)


def test_pd_fails_without_an_output_pin(tmp_path):
    stand_in = pd_stand_in(60e-9).replace("in out_a out_b VDD", "in out_a VDD")
    with pytest.raises(DeckError):
        run_ngspice(tmp_path, stand_in_deck("pd", stand_in), ["startup_ratio"])


def test_pd_fails_without_the_supply_source(tmp_path):
    deck = re.sub(r"^Vvdd\s.*$", "Rvdd net2 GND 1", stand_in_deck("pd", pd_stand_in(60e-9)), flags=re.M)
    with pytest.raises(DeckError):
        run_ngspice(tmp_path, deck, ["startup_ratio"])


# THE OFF BENCH ON STAND-INS
def off_limit():
    return spec_row("off_current")["max"]


@pytest.mark.parametrize("leakage", [3e-6, 12e-6])
def test_off_current_of_a_resistor(tmp_path, leakage):
    printed = run_ngspice(tmp_path, stand_in_deck("off", off_stand_in(leakage)), ["off_ua"])
    assert printed["off_ua"] == pytest.approx(leakage * 1e6, rel=1e-4)


@pytest.mark.parametrize("fraction, passes", [(0.99, True), (1.01, False)])
def test_off_limit_edges(tmp_path, fraction, passes):
    leakage = fraction * off_limit() * 1e-6
    printed = run_ngspice(tmp_path, stand_in_deck("off", off_stand_in(leakage)), ["off_ua"])
    assert (printed["off_ua"] <= off_limit()) == passes


def test_off_current_catches_one_stage_left_on(tmp_path):
    stand_in = off_stand_in(1e-6).replace("Rleak VDD VSS", "Rstage VDD VSS 600\nRleak VDD VSS")
    printed = run_ngspice(tmp_path, stand_in_deck("off", stand_in), ["off_ua"])
    assert printed["off_ua"] == pytest.approx(2001, rel=1e-3)
    assert printed["off_ua"] > off_limit()


def test_off_fails_without_the_supply_source(tmp_path):
    deck = re.sub(r"^Vvdd\s.*$", "Rvdd net2 GND 1", stand_in_deck("off", off_stand_in(1e-6)), flags=re.M)
    with pytest.raises(DeckError):
        run_ngspice(tmp_path, deck, ["off_ua"])


# THE RAMP BENCH ON STAND-INS
@pytest.mark.parametrize("tau", [300e-9, 600e-9])
def test_ramp_ratios_of_a_single_time_constant(tmp_path, tau):
    printed = run_ngspice(tmp_path, stand_in_deck("ramp", ramp_stand_in(tau)),
                          ["idd_ma", "power_on_fast_ratio", "power_on_slow_ratio"])
    fast, slow = ramp_expected(tau, FAST_RAMP), ramp_expected(tau, SLOW_RAMP)
    assert printed["power_on_fast_ratio"] == pytest.approx(fast, abs=1e-4)
    assert printed["power_on_slow_ratio"] == pytest.approx(slow, abs=1e-4)
    assert printed["idd_ma"] == pytest.approx(LOAD * 1e3 * (1 - NEEDLE_R * LOAD / VDD), rel=1e-4)


def test_ramp_ratio_of_a_slow_start_misses(tmp_path):
    tau = 1.5e-6
    printed = run_ngspice(tmp_path, stand_in_deck("ramp", ramp_stand_in(tau)),
                          ["power_on_fast_ratio", "power_on_slow_ratio"])
    assert printed["power_on_fast_ratio"] == pytest.approx(ramp_expected(tau, FAST_RAMP), abs=1e-3)
    assert printed["power_on_fast_ratio"] < 0.99
    assert printed["power_on_slow_ratio"] == pytest.approx(ramp_expected(tau, SLOW_RAMP), abs=1e-3)


def test_ramp_fails_without_an_output_pin(tmp_path):
    stand_in = ramp_stand_in(300e-9).replace("in out_a out_b VDD", "in out_a VDD")
    with pytest.raises(DeckError):
        run_ngspice(tmp_path, stand_in_deck("ramp", stand_in), ["power_on_fast_ratio"])


@pytest.mark.parametrize("text", [
    "* no splitter\nR1 a 0 1\n.control\nop\n.endc\n.end\n",
    "* two\n.subckt splitter a\n.ends\n.subckt splitter a\n.ends\n.end\n",
], ids=["none", "twice"])
def test_splice_needs_one_splitter(text):
    with pytest.raises(DeckError, match="splitter"):
        splice(text, "")


# BENCH CONNECTIONS
def elements_on(deck, node):
    return [element for element in deck.top if node in element.words[:2]]


def test_pd_bench_fixture():
    deck = read_deck(built("build/bench/pd.sp").read_text())
    blocks = [element for element in elements_on(deck, "in") if element.kind == "C"]
    assert len(blocks) == 1 and blocks[0].words[2] == "100p"
    port = [element for element in elements_on(deck, blocks[0].words[1]) if element.kind == "V"]
    assert len(port) == 1 and " ".join(port[0].words[2:]) == "dc 0 ac 1 portnum 1 z0 50"
    for output in ("out_a", "out_b"):
        parts = elements_on(deck, output)
        assert [element.kind for element in parts if element.name.lower() != "xdut"] == ["R"]
        assert parts[-1].words[2] == "50"
    assert len(instances(deck.top, "splitter")) == 1


@pytest.mark.parametrize("name", ["off", "ramp"])
def test_off_and_ramp_benches_block_every_port(name):
    deck = read_deck(built(f"build/bench/{name}.sp").read_text())
    for node in ("in", "out_a", "out_b"):
        parts = [element for element in elements_on(deck, node) if element.name.lower() != "xdut"]
        assert [element.kind for element in parts] == ["C"] and parts[0].words[2] == "100p", node


# THE BENCHES ON THE SCHEMATIC AT TT
@pytest.fixture(scope="module")
def pd_at_tt(tmp_path_factory):
    return run_ngspice(tmp_path_factory.mktemp("pd_tt"), kit_deck("pd"),
                       ["idd_ma", "wake_ns", "startup_ratio", "down_ratio"], kit=True)


def test_pd_bench_prints_its_figures_at_tt(pd_at_tt):
    assert 0 < pd_at_tt["wake_ns"] < (REASSERT - RELEASE) * 1e9
    assert 0 < pd_at_tt["down_ratio"] < 0.5


def test_startup_ratio_row_at_tt(pd_at_tt):
    row = spec_row("startup_ratio")
    assert row["min"] <= pd_at_tt["startup_ratio"] <= row["max"]


def test_off_row_at_tt(tmp_path):
    printed = run_ngspice(tmp_path, kit_deck("off"), ["off_ua"], kit=True)
    assert 0 < printed["off_ua"] <= off_limit()


def test_ramp_rows_at_tt(tmp_path):
    printed = run_ngspice(tmp_path, kit_deck("ramp"), ["power_on_fast_ratio", "power_on_slow_ratio"], kit=True)
    for name in ("power_on_fast", "power_on_slow"):
        row = spec_row(name)
        assert row["min"] <= printed[row["figure"].split(".")[1]] <= row["max"]


# LEAKAGE ESTIMATE OF THE OFF ROW
# Every device that holds the supply off in power-down, taken alone with the full supply across it.
# A stack counts once, by its upper device.
OFF_DEVICES = {
    "bias_gen": ("XMPA", "XMP1", "XMP3", "XMPC1", "XMPC2", "XMPDET", "XMSU", "XMIP", "XMBST", "XMBC", "XMSI",
                 "XMBN"),
    "gain_cell": ("XM2", "XM4A", "XM4B"),
    "gate_term": ("XMF",),
}
LEAKAGE_CORNER = "ff_hot"
LEAKAGE_FACTOR = 2


def off_devices():
    """(model, parameters, count) of every device in OFF_DEVICES, from the cell netlists."""
    core = netlist.read_subcircuit(built("build/netlist/splitter_core.spice"), "splitter_core")
    found = []
    for cell, names in OFF_DEVICES.items():
        count = sum(1 for device in core.devices if device[2] == cell)
        if count == 0:
            raise DeckError(f"splitter_core holds no {cell}")
        devices = {device[0]: device for device in
                   netlist.read_subcircuit(built(f"build/netlist/{cell}.spice"), cell).devices}
        for name in names:
            if name not in devices:
                raise DeckError(f"{cell} has no device {name}")
            _, _, model, parameters = devices[name]
            if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise DeckError(f"{cell} {name} is a {model}, not a transistor")
            found.append((model, parameters, count))
    return found


def leakage_deck(devices, corner):
    lines = ["* off-state current of single devices", corners.header(corner).rstrip(), "Vsupply vdd 0 {vdd}"]
    for index, (model, parameters, _) in enumerate(devices):
        sizes = " ".join(f"{key}={parameters[key]}" for key in ("w", "l", "ng"))
        if model == "sg13_lv_nmos":
            lines += [f"Vd{index} d{index} 0 {{vdd}}", f"Xm{index} d{index} 0 0 0 {model} {sizes}"]
        else:
            lines += [f"Vd{index} d{index} 0 0", f"Xm{index} d{index} vdd vdd vdd {model} {sizes}"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(devices)):
        lines += [f"let leak{index} = abs(i(vd{index}))", f"print leak{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_estimate(folder, corner=LEAKAGE_CORNER):
    devices = off_devices()
    printed = run_ngspice(folder, leakage_deck(devices, corner), [f"leak{i}" for i in range(len(devices))], kit=True)
    return sum(printed[f"leak{index}"] * count for index, (_, _, count) in enumerate(devices))


def test_off_limit_follows_the_leakage_estimate(tmp_path):
    estimate_ua = leakage_estimate(tmp_path) * 1e6
    assert off_limit() == math.ceil(LEAKAGE_FACTOR * estimate_ua)
    assert off_limit() <= 100


def test_leakage_estimate_needs_every_device(monkeypatch):
    monkeypatch.setitem(OFF_DEVICES, "gate_term", ("XMF", "XMGONE"))
    with pytest.raises(DeckError, match="XMGONE"):
        off_devices()
    monkeypatch.setitem(OFF_DEVICES, "gate_term", ("XRSH",))
    with pytest.raises(DeckError, match="not a transistor"):
        off_devices()
