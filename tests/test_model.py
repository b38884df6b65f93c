import copy
import dataclasses
import math

import numpy as np
import pytest

from conftest import CASES
from haalf import characterise, ladder, model
from haalf.ladder import BOLTZMANN, Cell
from haalf.measure import butterworth_response
from haalf.model import ModelError

G = 0.6e-3
KELVIN = 300.15
GAMMA = 1.3
WHITE = math.sqrt(16 * BOLTZMANN * KELVIN * GAMMA * G)  # A/rtHz, one cell, outp minus outn


def ideal_set(g=G, source=math.inf, density=WHITE):
    """Parameter set of the ideal ladder: cells without parasitics, Ci = tau_i g / (2 pi fc)."""
    capacitance = [tau * g / (2 * np.pi * 100e6) for tau in ladder.TIME_CONSTANTS]
    return {
        "temperature": KELVIN,
        "cell": {"g": g, "go": 0.0, "cin": 0.0, "cout": 0.0, "cf": 0.0, "cr": 0.0},
        "noise": {"frequency": [1e3, 1e10], "density": [density, density]},
        "nodes": {"capacitance": capacitance},
        "source": {"resistance": source, "capacitance": 0.0},
    }


# KNOWN ANSWERS

def test_ideal_set_is_the_butterworth_filter():
    filter_, _, _ = model.read(ideal_set())
    response = model.response(ladder.state_space(filter_), ladder.SWEEP)[0]
    assert np.max(np.abs(response - butterworth_response(ladder.SWEEP, 100e6))) < 1e-4
    prediction = model.predict(ideal_set())
    assert prediction.cutoff == pytest.approx(100e6, rel=1e-3)
    assert prediction.scale == pytest.approx(1.0, rel=1e-3)
    assert abs(prediction.dc_gain_db) < 1e-9
    assert prediction.passband_error_db < 1e-3


@pytest.mark.parametrize("group, name, factor, cutoff", [
    ("cell", "g", 2.0, 200e6),
    ("cell", "g", 0.5, 50e6),
])
def test_a_factor_of_two_moves_the_cutoff(group, name, factor, cutoff):
    parameters = ideal_set()
    parameters[group][name] *= factor
    assert model.predict(parameters).cutoff == pytest.approx(cutoff, rel=1e-3)


def test_doubled_node_capacitance_is_no_butterworth():
    parameters = ideal_set()
    parameters["nodes"]["capacitance"][2] *= 2
    assert model.predict(parameters).passband_error_db > 1.0


def test_residual_sign_sets_the_dc_gain():
    # A lossy cell (positive residual) lowers the gain, a negative one raises it.
    for residual, sign in ((0.01, -1), (-0.01, 1)):
        parameters = ideal_set()
        parameters["cell"]["go"] = residual * G
        assert np.sign(model.predict(parameters).dc_gain_db) == sign


def test_cutoff_error_is_a_magnitude():
    assert model.cutoff_error_pct(104e6, 100e6) == pytest.approx(4.0)
    assert model.cutoff_error_pct(96e6, 100e6) == pytest.approx(4.0)
    with pytest.raises(ModelError):
        model.cutoff_error_pct(0.0, 100e6)


# PHYSICAL WIRING
# The two sides of every cell, wired as in lpf_core, solved as one network of ten nets.

WIRING = {  # cell: (input p, input n, output p, output n), nets as node index and side
    "xdamp": ((0, "p"), (0, "n"), (0, "p"), (0, "n")),
    "x21": ((1, "p"), (1, "n"), (0, "p"), (0, "n")),
    "x12": ((0, "n"), (0, "p"), (1, "p"), (1, "n")),
    "x32": ((2, "p"), (2, "n"), (1, "p"), (1, "n")),
    "x23": ((1, "n"), (1, "p"), (2, "p"), (2, "n")),
    "x43": ((3, "p"), (3, "n"), (2, "p"), (2, "n")),
    "x34": ((2, "n"), (2, "p"), (3, "p"), (3, "n")),
    "xout": ((3, "n"), (3, "p"), (4, "p"), (4, "n")),
    "xload": ((4, "p"), (4, "n"), (4, "p"), (4, "n")),
}


def net(node, side):
    return 2 * node + (side == "n")


def physical_response(cell, frequency, couplings=(), source=100e3, pin=0.1e-12):
    omega = 2 * np.pi * frequency
    admittance = np.zeros((10, 10), dtype=complex)  # current drawn from each net
    for wiring in WIRING.values():
        for side in (0, 1):
            into, out = net(*wiring[side]), net(*wiring[2 + side])
            admittance[out, into] += cell.g - 1j * omega * cell.cf
            admittance[out, out] += cell.go + 1j * omega * cell.cout
            admittance[into, into] += 1j * omega * cell.cin
            admittance[into, out] -= 1j * omega * cell.cr
    for first, second, value in couplings:
        for a, b in ((net(*first), net(*second)), (net(*second), net(*first))):
            admittance[a, a] += 1j * omega * value
            admittance[a, b] -= 1j * omega * value
    p, n = net(0, "p"), net(0, "n")
    for a, b in ((p, n), (n, p)):
        admittance[a, a] += 1 / source
        admittance[a, b] -= 1 / source
    admittance[p, p] += 1j * omega * pin
    admittance[n, n] += 1j * omega * pin
    drive = np.zeros(10, dtype=complex)
    drive[p], drive[n] = 0.5, -0.5
    voltages = np.linalg.solve(admittance, drive)

    # The load draws its whole two-port current from the output nets.
    drawn = []
    for side in (0, 1):
        node = net(*WIRING["xload"][side])
        drawn.append((cell.g - 1j * omega * cell.cf + cell.go + 1j * omega * (cell.cout + cell.cin)
                       - 1j * omega * cell.cr) * voltages[node])
    return drawn[0] - drawn[1]


def test_half_circuit_matches_the_wired_cells():
    cell = Cell(g=G, go=-4e-6, cin=45e-15, cout=80e-15, cf=6e-15, cr=5e-15)
    straight, crossed = 3e-15, 2e-15
    # Per side, a capacitor between like sides of two nodes couples them with -C, between unlike sides with +C.
    matrix = np.zeros((5, 5))
    for first, second, value in ((1, 2, -straight), (1, 2, crossed), (3, 4, -straight)):
        matrix[first, second] += value
        matrix[second, first] += value
        matrix[first, first] += abs(value)
        matrix[second, second] += abs(value)
    capacitance = (40e-15, 700e-15, 1.1e-12, 1.1e-12)
    filter_ = ladder.uniform_ladder(cell, capacitance, capacitance_matrix=matrix)
    couplings = [((1, "p"), (2, "p"), straight), ((1, "n"), (2, "n"), straight),
                 ((1, "p"), (2, "n"), crossed), ((1, "n"), (2, "p"), crossed),
                 ((3, "p"), (4, "p"), straight), ((3, "n"), (4, "n"), straight)]
    own = [((node, side), (node, "n" if side == "p" else "p"), value / 2)
           for node, value in enumerate(capacitance) for side in ("p",)]
    frequency = np.array([1e6, 40e6, 80e6, 150e6, 400e6])
    expected = [physical_response(cell, value, couplings + own) for value in frequency]
    assert np.allclose(ladder.frequency_response(filter_, frequency), expected, rtol=1e-9)
    from_states = model.response(ladder.state_space(filter_), frequency)[0]
    assert np.allclose(from_states, expected, rtol=1e-7)


# NOISE

def test_ideal_cells_give_eight_cells_of_noise():
    prediction = model.predict(ideal_set())
    expected = 8 * 16 * BOLTZMANN * KELVIN * GAMMA * G * 100e6
    assert prediction.noise_rms ** 2 == pytest.approx(expected, rel=5e-3)


def test_noise_inputs_match_the_node_equations():
    filter_ = ladder.uniform_ladder(Cell(g=G, go=3e-6, cin=40e-15, cout=70e-15, cf=5e-15, cr=4e-15),
                                    (60e-15, 1.0e-12, 1.4e-12, 1.4e-12), output_capacitance=20e-15)
    frequency = np.array([1e5, 30e6, 90e6, 300e6])
    transfer = model.response(ladder.state_space(filter_, noise=True), frequency)
    assert np.allclose(np.abs(transfer[1:]) ** 2, ladder.noise_gains(filter_, frequency), rtol=1e-7)
    assert np.allclose(transfer[0], ladder.frequency_response(filter_, frequency), rtol=1e-7)


def test_load_noise_leaves_only_through_the_output_node():
    # With nothing else on OUT the load's noise current circulates inside the load.
    gains = ladder.noise_gains(ladder.ideal_ladder(G), np.array([1e6, 80e6]))
    assert np.allclose(gains[ladder.CELL_NAMES.index("xload")], 0.0, atol=1e-20)
    assert np.allclose(gains[ladder.CELL_NAMES.index("xout")], 1.0, rtol=1e-9)


def test_source_resistor_noise_is_sixteen_kt_over_r():
    resistance = 20e3
    prediction = model.predict(ideal_set(source=resistance, density=1e-30))
    filter_, noise, temperature = model.read(ideal_set(source=resistance, density=1e-30))
    _, tuned = ladder.tune(filter_)
    frequency = ladder.SWEEP
    power = np.abs(ladder.frequency_response(tuned, frequency)) ** 2 * 16 * BOLTZMANN * KELVIN / resistance
    inside = frequency <= ladder.cutoff(tuned)
    expected = np.trapezoid(power[inside], frequency[inside])
    assert prediction.noise_rms ** 2 == pytest.approx(expected, rel=2e-2)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("cell"), "no cell"),
    (lambda p: p.pop("noise"), "no noise"),
    (lambda p: p.pop("temperature"), "no temperature"),
    (lambda p: p["cell"].pop("cf"), "exactly"),
    (lambda p: p["cell"].update(g="0.6m"), "not a number"),
    (lambda p: p["cell"].update(go=float("nan")), "not a number"),
    (lambda p: p["cell"].update(g=-G), "positive"),
    (lambda p: p["noise"].update(density=[1e-12]), "densities"),
    (lambda p: p["noise"].update(frequency=[1e6, 1e3]), "rise"),
    (lambda p: p.update(temperature=27.0), "range"),
    (lambda p: p.update(trim={"code": 3}), "unknown"),
    (lambda p: p["nodes"].update(capacitance=[1e-13, 1e-12]), "four"),
    (lambda p: p["nodes"].update(matrix=[[0.0] * 4] * 4), "5 by 5"),
])
def test_missing_or_garbled_input_fails(change, message):
    parameters = copy.deepcopy(ideal_set())
    change(parameters)
    with pytest.raises(ModelError, match=message):
        model.predict(parameters)


def test_a_filter_without_cutoff_fails():
    parameters = ideal_set()
    parameters["cell"]["go"] = 50 * G
    with pytest.raises(ModelError):
        model.predict(parameters)


# NETLISTS

def test_passive_core_keeps_capacitors_and_switches():
    text = characterise.passive_core((CASES / "passive_core.spice").read_text())
    lines = text.splitlines()
    assert lines[0] == (".subckt lpf_core_passive inp inn outp outn en en_n vreg vregq vdd vss n2p n2n n3p n3n n4p n4n "
                        "r1p r1n r2p r2n r3p r3n r4p r4n")
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["X0", "X3", "X70", "Cw0", "Cw3"]
    assert "as=7 ps=29" in lines[3]
    assert lines[-1] == ".ends lpf_core_passive"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt lpf_core inp", ".subckt core inp"), "0 subcircuits"),
    (lambda text: text.replace("vdd vss\nX0", "vss vdd\nX0"), "ports"),
    (lambda text: text.replace("Cw0 en", "L1 en"), "no rule"),
    (lambda text: text.replace(".ends lpf_core\n", ""), "no .ends"),
    (lambda text: text.replace("X4 n2n n3n vss vss", "X4 n2n en vss vss").replace(
        "X1 outp outn vregq vreg", "X1 outp en vregq vreg"), "no core"),
])
def test_passive_core_rejects_what_it_cannot_read(edit, message):
    text = edit((CASES / "passive_core.spice").read_text())
    with pytest.raises(characterise.CharacterisationError, match=message):
        characterise.passive_core(text)


# BLOCK SIMULATIONS ON KNOWN CIRCUITS

def test_cell_reading_of_a_linear_cell(tmp_path):
    cell, noise, trip = characterise.cell_parameters(tmp_path, [f".include {CASES / 'linear_ota.spice'}"], 1.2, 1.2)
    assert trip == pytest.approx((0.6, 0.6), abs=1e-6)
    expected = {"g": 0.6e-3, "go": 1e-5, "cin": 45e-15, "cout": 65e-15, "cf": 5e-15, "cr": 5e-15}
    for name, value in expected.items():
        assert cell[name] == pytest.approx(value, rel=1e-4), name
    # Each side's 100 kohm gives 4kT/R, so outp minus outn carries 8kT/R.
    density = np.array(noise["density"])
    assert density ** 2 == pytest.approx(8 * BOLTZMANN * KELVIN / 100e3, rel=1e-3)


def test_node_reading_of_known_capacitors(tmp_path):
    core = "\n".join([
        ".subckt lpf_core_passive inp inn outp outn en en_n vreg vregq vdd vss n2p n2n n3p n3n n4p n4n "
        "r1p r1n r2p r2n r3p r3n r4p r4n",
        "c1 inp inn 10f",
        "c2 n2p 0 30f", "c3 n2n 0 30f",
        "c4 n2p n3p 4f", "c5 n2n n3n 4f",
        "c6 n3p n4n 2f", "c7 n3n n4p 2f",
        "c8 n4p n4n 100f", "c9 outp vss 7f", "c10 outn vss 7f",
        "rleak en en_n 1meg",
        ".ends lpf_core_passive",
    ])
    levels = {name: 0.6 for pair in characterise.NODE_NETS for name in pair}
    capacitance, conductance = characterise.node_matrix(tmp_path, [], core, levels, vdd=1.8, vreg=1.2, vregq=1.2)
    expected = np.array([
        [20e-15, 0, 0, 0, 0],
        [0, 34e-15, -4e-15, 0, 0],
        [0, -4e-15, 6e-15, 2e-15, 0],
        [0, 0, 2e-15, 202e-15, 0],
        [0, 0, 0, 0, 7e-15],
    ])
    assert np.allclose(capacitance, expected, atol=1e-19)
    assert np.allclose(conductance, 0.0, atol=1e-12)

    # In the slow range the range nets are read as nodes 6 to 9, behind their switches.
    core = core.replace("rleak en en_n 1meg", "rleak en en_n 1meg\nrs1 n2p r2p 200\nrs2 n2n r2n 200\ncr r2p r2n 50f")
    levels.update({name: 0.6 for pair in characterise.RANGE_NETS for name in pair})
    capacitance, conductance = characterise.node_matrix(tmp_path, [], core, levels, vdd=1.8, vreg=1.2, vregq=1.2,
                                                        slow=1)
    assert capacitance.shape == (9, 9)
    assert capacitance[6, 6] == pytest.approx(100e-15, rel=1e-6)
    assert conductance[1, 1] == pytest.approx(1 / 200, rel=1e-6)
    assert conductance[1, 6] == pytest.approx(-1 / 200, rel=1e-6)
    assert capacitance[1, 1] == pytest.approx(34e-15, rel=1e-6)


@pytest.mark.parametrize("resistance", [1e-3, 50.0])
def test_range_node_behind_a_switch(resistance):
    # A range capacitor behind a switch of almost no resistance is the same capacitance on its node.
    ideal = ladder.ideal_ladder(G)
    range_capacitance = 0.3e-12
    capacitance = np.zeros((6, 6))
    capacitance[5, 5] = range_capacitance
    conductance = np.zeros((6, 6))
    conductance[[1, 5], [1, 5]] = 1 / resistance
    conductance[1, 5] = conductance[5, 1] = -1 / resistance
    behind = dataclasses.replace(ideal, capacitance_matrix=capacitance, conductance_matrix=conductance)
    direct = dataclasses.replace(ideal, node_capacitance=(ideal.node_capacitance[0],
                                                          ideal.node_capacitance[1] + range_capacitance)
                                 + ideal.node_capacitance[2:])
    frequency = np.array([1e6, 50e6, 90e6])
    close = np.allclose(ladder.frequency_response(behind, frequency), ladder.frequency_response(direct, frequency),
                        rtol=1e-6)
    assert close == (resistance < 1)
    assert ladder.state_space(behind).nstates == 5
    from_states = model.response(ladder.state_space(behind), frequency)[0]
    assert np.allclose(from_states, ladder.frequency_response(behind, frequency), rtol=1e-7)
