from dataclasses import fields, replace

import numpy as np
import pytest

from kunline import equivalent, model, sizer, target
from kunline.equivalent import EquivalentError, Recorder

FREQUENCIES = np.array([1e9, 4.5e9, 8e9])
TOLERANCE_DB = 0.1
TOLERANCE_DEG = 1.0
TERMINATION = {"termination_fingers": 55, "termination_ratio": 1.0, "rf": 200.0, "c_termination": 20e-12,
               "r_shunt": 0.0}


def splitter():
    """The start design of the sizer at tt, with the fixture of the target."""
    goal = target.load()
    names = {field.name for field in fields(model.Design)}
    values = dict(sizer.START, **sizer.FIXED, **TERMINATION)
    design = model.Design(**{name: value for name, value in values.items() if name in names})
    corner = goal.corners[0]
    state = model.bias(design, model.Corner(corner.name, corner.process, corner.vdd, corner.temp))
    fixture = model.Fixture(**{field.name: getattr(goal.fixture, field.name) for field in fields(model.Fixture)})
    return design, state, model.line_sections(design, state), fixture


def predicted(network, resistance):
    s = model.s_parameters(network, model.port_solution(network, resistance), resistance)
    return {name: s[:, row - 1, column - 1] for name, (row, column) in equivalent.PARAMETERS.items()}


def misses(expected, simulated):
    """Every S-parameter and frequency where the deck departs from the model by more than the tolerance."""
    found = []
    for name, values in expected.items():
        ratio = simulated[name] / values
        magnitude = 20 * np.log10(np.abs(ratio))
        phase = np.degrees(np.angle(ratio))
        for index in np.nonzero((np.abs(magnitude) > TOLERANCE_DB) | (np.abs(phase) > TOLERANCE_DEG))[0]:
            where = f"{FREQUENCIES[index] / 1e9:g} GHz"
            found.append(f"{name}: {magnitude[index]:+.3f} dB, {phase[index]:+.2f} deg at {where}")
    return found


def run(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    return equivalent.simulate(path, FREQUENCIES)


def asymmetric(frequencies):
    """The flat splitter with a 50 ohm shunt on output A, so that its two outputs differ."""
    design, state, sections, fixture = splitter()
    recorder = equivalent.splitter_recorder(design, state, sections, fixture, frequencies)
    recorder.resistor("out_a", 0, 50.0)
    return recorder, fixture


def deck_of(recorder, fixture, elements=None):
    return equivalent.netlist(recorder.elements if elements is None else elements, list(recorder.index),
                              fixture.port_resistance, FREQUENCIES, "deck.sdata", "splitter under test")


# DECK AGAINST THE MODEL
def test_deck_matches_model(tmp_path):
    design, state, sections, fixture = splitter()
    path = equivalent.write_deck(design, state, sections, fixture, tmp_path / "splitter.sp", FREQUENCIES)
    assert path.read_text().splitlines()[0] == \
        "* linear equivalent of the splitter, written by kunline/equivalent.py"
    simulated = equivalent.simulate(path, FREQUENCIES)

    cell = model.cell_admittance(design, state, FREQUENCIES)
    network = model.splitter_network(design, state, sections, FREQUENCIES, fixture, [cell] * design.sections)
    expected = predicted(network, fixture.port_resistance)
    assert not misses(expected, simulated)

    # Exchanging port 1 with port 3 moves S21 onto S23, far outside the tolerance.
    gap = 20 * np.log10(np.abs(expected["s21"]) / np.abs(expected["s23"]))
    assert np.all(gap > 100 * TOLERANCE_DB), gap


def test_deck_over_the_band(tmp_path):
    design, state, sections, fixture = splitter()
    band = target.load().band.frequencies
    path = equivalent.write_deck(design, state, sections, fixture, tmp_path / "band.sp", band)
    assert "sp lin 141 1000000000 8000000000" in path.read_text()
    simulated = equivalent.simulate(path, band)
    cell = model.cell_admittance(design, state, band)
    network = model.splitter_network(design, state, sections, band, fixture, [cell] * design.sections)
    expected = predicted(network, fixture.port_resistance)
    for name, values in expected.items():
        assert np.max(np.abs(20 * np.log10(np.abs(simulated[name] / values)))) < TOLERANCE_DB, name
        assert np.max(np.abs(np.degrees(np.angle(simulated[name] / values)))) < TOLERANCE_DEG, name


def test_uneven_frequencies_run_one_by_one(tmp_path):
    frequencies = np.array([1e9, 2e9, 8e9])
    design, state, sections, fixture = splitter()
    path = equivalent.write_deck(design, state, sections, fixture, tmp_path / "uneven.sp", frequencies)
    assert path.read_text().count("sp lin 1 ") == 3
    simulated = equivalent.simulate(path, frequencies)
    network = equivalent.splitter_recorder(design, state, sections, fixture, frequencies)
    expected = predicted(network, fixture.port_resistance)
    for name, values in expected.items():
        assert np.allclose(simulated[name], values, rtol=1e-6, atol=1e-9), name


def test_sense_of_the_transconductance(tmp_path):
    # gm·v(p1) leaves p2, so S21 = -gm (100 || 50) (1 + S11) = -4/9
    recorder = Recorder(["p1", "p2", "p3"], FREQUENCIES)
    recorder.resistor("p1", 0, 100.0)
    recorder.transconductance("p2", 0, "p1", 0, 0.01)
    recorder.resistor("p2", 0, 100.0)
    recorder.resistor("p3", 0, 50.0)
    expected = predicted(recorder, 50.0)
    simulated = run(tmp_path, equivalent.netlist(recorder.elements, list(recorder.index), 50.0, FREQUENCIES,
                                                 "deck.sdata", "sense of G"))
    assert np.allclose(expected["s21"], -4 / 9, atol=1e-12)
    assert np.allclose(simulated["s21"], -4 / 9, atol=1e-9)
    assert np.allclose(simulated["s11"], 1 / 3, atol=1e-9)


# THE COMPARISON CATCHES FAULTS
def test_outputs_differ_and_match(tmp_path):
    recorder, fixture = asymmetric(FREQUENCIES)
    expected = predicted(recorder, fixture.port_resistance)
    split = 20 * np.log10(np.abs(expected["s21"] / expected["s31"]))
    assert np.all(np.abs(split) > 10 * TOLERANCE_DB), split
    assert not misses(expected, run(tmp_path, deck_of(recorder, fixture)))


def test_swapped_ports_fail(tmp_path):
    recorder, fixture = asymmetric(FREQUENCIES)
    expected = predicted(recorder, fixture.port_resistance)
    text = deck_of(recorder, fixture)
    swapped = text.replace("V2 p2 0", "V2 p3 0").replace("V3 p3 0", "V3 p2 0")
    assert swapped != text
    found = misses(expected, run(tmp_path, swapped))
    assert any(line.startswith("s21") for line in found), found


def test_doubled_transconductance_fails(tmp_path):
    design, state, sections, fixture = splitter()
    recorder = equivalent.splitter_recorder(design, state, sections, fixture, FREQUENCIES)
    expected = predicted(recorder, fixture.port_resistance)
    first = [index for index, element in enumerate(recorder.elements)
             if element.kind == "G" and element.nodes[0] == "c0_x1"]
    assert len(first) == 1
    elements = list(recorder.elements)
    element = elements[first[0]]
    elements[first[0]] = replace(element, values=(2 * np.asarray(element.values[0]),))
    found = misses(expected, run(tmp_path, deck_of(recorder, fixture, elements)))
    assert any(line.startswith("s21") for line in found), found


# OUTPUT THAT MUST FAIL
HEADER = "frequency " + " ".join(f"s_{row}_{column} s_{row}_{column}"
                                 for row, column in equivalent.PARAMETERS.values())


def rows(frequencies=FREQUENCIES, fill="0.1"):
    return "\n".join(f"{frequency:.12e} " + " ".join([fill] * 12) for frequency in frequencies)


def test_good_output_reads(tmp_path):
    path = tmp_path / "good.sdata"
    path.write_text(f"{HEADER}\n{rows()}\n")
    data = equivalent.read_data(path, FREQUENCIES)
    assert set(data) == set(equivalent.PARAMETERS)
    assert np.allclose(data["s23"], 0.1 + 0.1j)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (f"{HEADER}\n", "no rows"),
    (rows(), "no column line"),
    (f"{HEADER}\n{rows(FREQUENCIES[:2])}\n", "a frequency short"),
    (f"{HEADER}\n{rows()}\n{rows(FREQUENCIES[:1])}\n", "a frequency more"),
    (f"{HEADER}\n{rows(FREQUENCIES * 1.001)}\n", "other frequencies"),
    (f"{HEADER}\n{rows(fill='nan')}\n", "not finite"),
    (f"{HEADER}\n{rows(fill='x')}\n", "not a number"),
    (f"{HEADER}\n{rows()[:-4]}\n", "a field short"),
    (f"{HEADER.replace('s_2_3', 's_3_2')}\n{rows()}\n", "another parameter"),
])
def test_garbled_output_fails(tmp_path, text, reason):
    path = tmp_path / "garbled.sdata"
    path.write_text(text)
    with pytest.raises(EquivalentError):
        equivalent.read_data(path, FREQUENCIES)


def test_missing_output_fails(tmp_path):
    with pytest.raises(EquivalentError, match="wrote no"):
        equivalent.read_data(tmp_path / "none.sdata", FREQUENCIES)


def test_deck_without_output_fails(tmp_path):
    recorder, fixture = asymmetric(FREQUENCIES)
    text = "\n".join(line for line in deck_of(recorder, fixture).splitlines() if not line.startswith("wrdata"))
    with pytest.raises(EquivalentError, match="wrote no"):
        run(tmp_path, text)


def test_deck_error_fails(tmp_path):
    recorder, fixture = asymmetric(FREQUENCIES)
    text = deck_of(recorder, fixture).replace("\nV1 p1 0", "\nR0 p1\nV1 p1 0")
    with pytest.raises(EquivalentError):
        run(tmp_path, text)


def test_missing_simulator_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* empty\n.end\n")
    with pytest.raises(EquivalentError, match="not on this machine"):
        equivalent.simulate(tmp_path / "deck.sp", FREQUENCIES, program=str(tmp_path / "ngspice"))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(EquivalentError, match="does not exist"):
        equivalent.simulate(tmp_path / "none.sp", FREQUENCIES)


# RECORDING
def test_records_every_element():
    recorder = Recorder(["a", "b", "c"], FREQUENCIES)
    recorder.resistor("a", 0, 10.0)
    recorder.capacitor("a", "b", 1e-12)
    recorder.series_rl("b", "c", 1.0, 1e-9)
    recorder.spiral("c", 0, model.Spiral(0.0))
    recorder.mosfet("a", "b", 0, model.devices.Operating(
        gm_id=8, vgs=0.5, vds=0.5, length=0.13e-6, current_density=1e-5, gm=8e-5, gds=1e-5,
        cgs=1e-15, cgd=0.3e-15, cds=0.5e-15, ri=100.0), 2e-6, "c")
    assert [element.kind for element in recorder.elements] == ["R", "C", "RL", "R", "R", "C", "C", "C", "R", "G"]
    assert recorder.elements[3].values == (model.SHORT,)
    assert recorder.elements[-1].nodes == ("b", 0, "c", 0)
    equivalent.check_complete(recorder)


def test_direct_stamp_is_found():
    recorder = Recorder(["p1", "p2", "p3"], FREQUENCIES)
    recorder.resistor("p1", 0, 50.0)
    recorder.matrix[:, 1, 1] += 0.02 * 2e-9
    with pytest.raises(EquivalentError, match="directly"):
        equivalent.check_complete(recorder)
    recorder = Recorder(["p1", "p2", "p3"], FREQUENCIES)
    recorder.resistor("p1", 0, 50.0)
    recorder.matrix[:, 1, 1] += 0.02 * 0.5e-9
    equivalent.check_complete(recorder)


def test_bare_admittance_has_no_element():
    recorder = Recorder(["p1", "p2", "p3"], FREQUENCIES)
    recorder.admittance("p1", 0, 0.02)
    with pytest.raises(EquivalentError, match="bare admittance"):
        equivalent.netlist(recorder.elements, list(recorder.index), 50.0, FREQUENCIES, "x.sdata", "bare")


@pytest.mark.parametrize("value, words", [
    (np.array([1.0, 2.0, 1.0]), "changes with frequency"),
    (np.array([1.0, 1.0, 1.0 + 1e-12]), "changes with frequency"),
    (1.0 + 1j, "complex"),
    (float("inf"), "not finite"),
    ("1k", "not a number"),
])
def test_values_without_an_element_fail(value, words):
    recorder = Recorder(["p1", "p2", "p3"], FREQUENCIES)
    recorder.elements.append(equivalent.Element("C", ("p1", 0), (value,)))
    with pytest.raises(EquivalentError, match=words):
        equivalent.netlist(recorder.elements, list(recorder.index), 50.0, FREQUENCIES, "x.sdata", "values")


def test_constant_arrays_are_written():
    recorder = Recorder(["p1", "p2", "p3"], FREQUENCIES)
    recorder.resistor("p1", 0, np.where(np.asarray(0.0) > 0, 0.0, 1e4))
    recorder.capacitor("p2", 0, np.full(3, 1e-12) + 0j)
    text = equivalent.netlist(recorder.elements, list(recorder.index), 50.0, FREQUENCIES, "x.sdata", "arrays")
    assert "R1 p1 0 10000" in text and "C1 p2 0 1e-12" in text


def test_series_rl_forms():
    recorder = Recorder(["p1", "p2", "p3", "rl3"], FREQUENCIES)
    recorder.series_rl("p1", "p2", 2.0, 1e-9)
    recorder.series_rl("p2", "p3", 2.0, 0.0)
    recorder.series_rl("p3", 0, 0.0, 1e-9)
    text = equivalent.netlist(recorder.elements, list(recorder.index), 50.0, FREQUENCIES, "x.sdata", "rl")
    assert "L1 p1 rl4 1e-09" in text and "R1 rl4 p2 2" in text
    assert "R2 p2 p3 2" in text and "L2 p3 0 1e-09" in text
    recorder.elements.append(equivalent.Element("RL", ("p1", 0), (0.0, 0.0)))
    with pytest.raises(EquivalentError, match="zero resistance and inductance"):
        equivalent.netlist(recorder.elements, list(recorder.index), 50.0, FREQUENCIES, "x.sdata", "rl")


def test_node_names():
    assert equivalent.node_names(["p1", "Gate.3", "9x"]) == {"p1": "p1", "Gate.3": "n_gate_3", "9x": "n_9x"}
    with pytest.raises(EquivalentError, match="both become"):
        equivalent.node_names(["out_A", "out_a"])
    with pytest.raises(EquivalentError, match="ground"):
        equivalent.node_names(["p1", "0"])


def test_ports_and_nodes_must_exist():
    recorder = Recorder(["p1", "p2"], FREQUENCIES)
    with pytest.raises(EquivalentError, match="no port node p3"):
        equivalent.netlist([], list(recorder.index), 50.0, FREQUENCIES, "x.sdata", "ports")
    element = equivalent.Element("R", ("p1", "elsewhere"), (1.0,))
    with pytest.raises(EquivalentError, match="elsewhere"):
        equivalent.netlist([element], ["p1", "p2", "p3"], 50.0, FREQUENCIES, "x.sdata", "nodes")
    for resistance in (0.0, -50.0):
        with pytest.raises(EquivalentError, match="port resistance"):
            equivalent.netlist([], ["p1", "p2", "p3"], resistance, FREQUENCIES, "x.sdata", "ports")
    with pytest.raises(EquivalentError, match="zero resistance"):
        equivalent.netlist([equivalent.Element("R", ("p1", 0), (0.0,))], ["p1", "p2", "p3"], 50.0,
                           FREQUENCIES, "x.sdata", "short")


def test_sweep():
    assert equivalent.sweep([1e9, 4.5e9, 8e9]) == ["sp lin 3 1000000000 8000000000"]
    assert equivalent.sweep([2e9]) == ["sp lin 1 2000000000 2000000000"]
    assert len(equivalent.sweep([1e9, 4.5e9 * (1 + 0.5e-9 * 8 / 4.5), 8e9])) == 1
    assert len(equivalent.sweep([1e9, 4.5e9 * (1 + 2e-9 * 8 / 4.5), 8e9])) == 3
    for frequencies in ([], [8e9, 1e9], [1e9, 1e9], [0.0, 1e9], [1e9, float("nan")]):
        with pytest.raises(EquivalentError):
            equivalent.sweep(frequencies)
