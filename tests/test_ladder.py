import dataclasses
import math
import tomllib

import numpy as np
import pytest

from conftest import CASES
from haalf import ladder
from haalf.ladder import Cell, LadderError
from haalf.measure import butterworth_response

FIRST_CUT = CASES / "ladder_first_cut.toml"


def first_cut_parameters():
    with open(FIRST_CUT, "rb") as handle:
        return tomllib.load(handle)


def uniform_residual(residual, g=0.6e-3):
    return ladder.ideal_ladder(g, residual=residual)


# IDEAL CELLS

@pytest.mark.parametrize("g, cutoff", [(0.6e-3, 100e6), (1.2e-3, 100e6), (0.581e-3, 25e6)])
def test_ideal_cells_give_butterworth(g, cutoff):
    filter_ = ladder.ideal_ladder(g, cutoff=cutoff)
    frequency = ladder.SWEEP * cutoff / 100e6
    response = ladder.frequency_response(filter_, frequency)
    assert np.max(np.abs(response - butterworth_response(frequency, cutoff))) < 1e-4
    assert ladder.cutoff(filter_, frequency) == pytest.approx(cutoff, rel=1e-4)
    assert ladder.dc_gain(filter_) == pytest.approx(1.0, abs=1e-12)


def test_state_space_matches_node_equations():
    filter_ = ladder.ideal_ladder(0.6e-3)
    system = ladder.state_space(filter_)
    assert system.nstates == 4
    frequency = np.array([1e6, 50e6, 100e6, 300e6])
    from_states = np.array([system(2j * np.pi * value) for value in frequency]).ravel()
    assert np.allclose(from_states, ladder.frequency_response(filter_, frequency), rtol=1e-9)
    assert np.sort(np.abs(system.poles()))[0] == pytest.approx(2 * np.pi * 100e6, rel=1e-3)


def test_state_space_keeps_output_node_with_capacitance():
    filter_ = dataclasses.replace(ladder.ideal_ladder(0.6e-3), output_capacitance=50e-15)
    system = ladder.state_space(filter_)
    assert system.nstates == 5
    from_states = np.ravel(system(2j * np.pi * 80e6))
    assert from_states == pytest.approx(ladder.frequency_response(filter_, [80e6])[0], rel=1e-9)


def test_node_one_without_capacitance_fails():
    filter_ = ladder.uniform_ladder(Cell(g=0.6e-3), (0.0, 1e-12, 1e-12, 1e-12),
                                    source_resistance=math.inf, source_capacitance=0.0)
    with pytest.raises(LadderError, match="node 1"):
        ladder.state_space(filter_)


# PARASITICS AND SOURCE

def test_cell_capacitance_lands_on_its_nodes():
    # With each node's capacitor less its parasitics, only the output node remains. Iout is the load's
    # whole current, so its own capacitance counts in Iout and xout's output capacitance and the wire
    # take their share of the current away from it.
    g, cin, cout, wire = 0.6e-3, 40e-15, 70e-15, 10e-15
    ideal = ladder.ideal_ladder(g)
    parasitic = (2 * cin + 2 * cout, 2 * cin + 2 * cout, 2 * cin + 2 * cout, 2 * cin + cout)
    node_capacitance = tuple(total - part for total, part in zip(ideal.node_capacitance, parasitic))
    filter_ = ladder.uniform_ladder(Cell(g=g, cin=cin, cout=cout), node_capacitance, output_capacitance=wire,
                                    source_resistance=math.inf, source_capacitance=0.0)
    frequency = np.array([1e6, 40e6, 80e6, 200e6])
    load = g + 2j * np.pi * frequency * (cin + cout)
    expected = ladder.frequency_response(ideal, frequency) * load / (load + 2j * np.pi * frequency * (cout + wire))
    assert np.allclose(ladder.frequency_response(filter_, frequency), expected, rtol=1e-9)


def test_source_capacitance_is_per_pin_on_node_one():
    ideal = ladder.ideal_ladder(0.6e-3)
    node_capacitance = (ideal.node_capacitance[0] - 0.1e-12,) + ideal.node_capacitance[1:]
    filter_ = dataclasses.replace(ideal, node_capacitance=node_capacitance, source_capacitance=0.1e-12)
    response = ladder.frequency_response(filter_)
    assert np.max(np.abs(response - butterworth_response(ladder.SWEEP, 100e6))) < 1e-4


def test_source_resistance_is_half_per_side():
    # 100 kohm between the pins loads each side with 20 uS, the same as that much more residual in xdamp.
    g = 0.6e-3
    with_source = dataclasses.replace(ladder.ideal_ladder(g), source_resistance=100e3)
    cells = dict(with_source.cells, xdamp=Cell(g=g, go=2 / 100e3))
    as_residual = dataclasses.replace(with_source, cells=cells, source_resistance=math.inf)
    frequency = np.array([1e3, 30e6, 60e6, 80e6])
    assert np.allclose(ladder.frequency_response(with_source, frequency),
                       ladder.frequency_response(as_residual, frequency), rtol=1e-12)
    assert ladder.dc_gain(with_source) == pytest.approx(1.0, abs=1e-12)
    assert 0.2 < ladder.passband_error(with_source) < 0.5


# RESIDUAL CONDUCTANCE

@pytest.mark.parametrize("residual", [0.01, -0.01, 0.005, -0.005, 0.02])
def test_uniform_residual_sets_dc_gain(residual):
    gain = ladder.dc_gain(uniform_residual(residual))
    assert gain == pytest.approx(1 / (1 + 4 * residual), rel=12 * residual**2)


def test_common_residual_equals_uniform_cell_residual():
    g, residual = 0.6e-3, -0.008
    common = dataclasses.replace(ladder.ideal_ladder(g), common_residual=residual)
    frequency = np.array([1e3, 60e6, 90e6])
    assert np.allclose(ladder.frequency_response(common, frequency),
                       ladder.frequency_response(uniform_residual(residual, g), frequency), rtol=1e-12)
    assert ladder.dc_gain(common) == pytest.approx(1 / (1 + 4 * residual), rel=12 * residual**2)


def test_residual_of_load_divides_output_current():
    g, residual = 0.6e-3, 0.01
    ideal = ladder.ideal_ladder(g)
    cells = dict(ideal.cells, xout=Cell(g=g, go=residual * g))
    assert ladder.dc_gain(dataclasses.replace(ideal, cells=cells)) == pytest.approx(1 / (1 + residual), rel=1e-12)


# TUNING

@pytest.mark.parametrize("start", [0.8, 1.3])
def test_tuning_scales_every_g(start):
    filter_ = ladder.ideal_ladder(0.6e-3).scaled(start)
    scale, tuned = ladder.tune(filter_)
    assert scale == pytest.approx(1 / start, rel=3e-4)
    assert ladder.cutoff(tuned) == pytest.approx(100e6, rel=3e-4)
    assert tuned.cells["x12"].g == pytest.approx(0.6e-3, rel=3e-4)


def test_tuning_keeps_residual_share():
    filter_ = uniform_residual(-0.01).scaled(0.9)
    _, tuned = ladder.tune(filter_)
    cell = tuned.cells["x34"]
    assert cell.go / cell.g == pytest.approx(-0.01, rel=1e-12)


def test_tuning_samples_at_once_matches_one_by_one():
    cells = {name: Cell(g=0.6e-3 * np.array([0.9, 1.0, 1.15])) for name in ladder.CELL_NAMES}
    batch = dataclasses.replace(ladder.ideal_ladder(0.6e-3), cells=cells)
    scale, tuned = ladder.tune(batch)
    assert scale == pytest.approx([1 / 0.9, 1.0, 1 / 1.15], rel=3e-4)
    assert ladder.passband_error(tuned) == pytest.approx([0, 0, 0], abs=2e-3)


def test_tuning_stops_at_a_jump_of_the_cutoff(monkeypatch):
    # A cutoff that jumps from 60 MHz to 120 MHz at a scale of 1.2 cannot be put at 100 MHz.
    def jumping_cutoff(filter_, frequency=None):
        scale = filter_.cells["xdamp"].g / 0.6e-3
        return np.where(scale < 1.2, 50e6 * scale, 100e6 * scale)

    monkeypatch.setattr(ladder, "cutoff", jumping_cutoff)
    scale, tuned = ladder.tune(ladder.ideal_ladder(0.6e-3))
    assert scale == pytest.approx(1.2, rel=1e-9)
    assert jumping_cutoff(tuned) == pytest.approx(120e6, rel=1e-9)


def test_tuning_with_source_needs_more_than_a_ratio_step():
    filter_ = dataclasses.replace(ladder.ideal_ladder(0.4e-3), source_resistance=20e3)
    _, tuned = ladder.tune(filter_.scaled(0.7))
    assert ladder.cutoff(tuned) == pytest.approx(100e6, rel=3e-4)


# MISMATCH

@pytest.mark.parametrize("errors, worst", [
    ([[0.2, 1.3, 0.5], [1.1, 0.4, 0.9]], [1.3, 1.1]),
    ([[0.5, 1.3, 0.2], [0.9, 0.4, 1.1]], [1.3, 1.1]),
])
def test_worst_of_sets_in_both_orders(errors, worst):
    assert list(ladder.worst_of_sets(errors)) == worst


def test_worst_of_sets_rejects_bad_input():
    with pytest.raises(LadderError):
        ladder.worst_of_sets([1.0, 2.0])
    with pytest.raises(Exception):
        ladder.worst_of_sets([[0.1, float("nan")]])


def test_mismatch_summary():
    median, share = ladder.mismatch_summary([0.7, 1.2, 0.9, 1.0, 0.5])
    assert (median, share) == (0.9, 0.8)
    with pytest.raises(LadderError):
        ladder.mismatch_summary([])


def test_mismatch_run_is_seeded():
    filter_ = ladder.ideal_ladder(0.6e-3)
    first = ladder.mismatch_run(filter_, 0.015, 0.015, 0.003, sets=3, samples=5, seed=7)
    again = ladder.mismatch_run(filter_, 0.015, 0.015, 0.003, sets=3, samples=5, seed=7)
    other = ladder.mismatch_run(filter_, 0.015, 0.015, 0.003, sets=3, samples=5, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.all(ladder.mismatch_run(filter_, 0, 0, 0, sets=2, samples=3) < 2e-3)
    with pytest.raises(LadderError):
        ladder.mismatch_samples(filter_, 0.01, 0.01, samples=4)


def test_common_residual_spread_raises_error():
    filter_ = ladder.ideal_ladder(0.6e-3)
    alone = ladder.mismatch_run(filter_, 0.012, 0.012, 0.0, sets=30, seed=3)
    common = ladder.mismatch_run(filter_, 0.012, 0.012, 0.006, sets=30, seed=3)
    assert np.median(common) > np.median(alone) + 0.05


@pytest.mark.parametrize("sigma, median", [(0.023, 1.41), (0.010, 0.63)])
def test_mismatch_table_rows(sigma, median):
    worsts = ladder.mismatch_run(ladder.ideal_ladder(0.6e-3), sigma, sigma, sets=60)
    assert ladder.mismatch_summary(worsts)[0] == pytest.approx(median, abs=0.12)


# PARAMETER SETS

def test_first_cut_parameter_set():
    filter_ = ladder.from_parameters(first_cut_parameters())
    assert filter_.cells["xdamp"].g == pytest.approx(0.581e-3)
    assert ladder.dc_gain(filter_) == pytest.approx(1 / (1 - 4 * 0.0103), rel=2e-3)
    assert 95e6 < ladder.cutoff(filter_) < 105e6


@pytest.mark.parametrize("garble", [
    lambda parameters: parameters.pop("cell"),
    lambda parameters: parameters.pop("nodes"),
    lambda parameters: parameters["cell"].pop("go"),
    lambda parameters: parameters["cell"].update(g="0.581m"),
    lambda parameters: parameters["cell"].update(g=0.0),
    lambda parameters: parameters["cell"].update(cin=float("nan")),
    lambda parameters: parameters["cell"].update(cout=-68.6e-15),
    lambda parameters: parameters["cell"].update(gm=0.581e-3),
    lambda parameters: parameters["nodes"].update(capacitance=[31.3e-15, 779e-15, 1236e-15]),
    lambda parameters: parameters["nodes"].update(capacitance="31.3f 779f 1236f 1262f"),
    lambda parameters: parameters["nodes"].update(capacitance=[31.3e-15, -779e-15, 1236e-15, 1262e-15]),
    lambda parameters: parameters["source"].update(resistance=0.0),
    lambda parameters: parameters.update(residual=0.01),
])
def test_garbled_parameter_set_fails(garble):
    parameters = first_cut_parameters()
    garble(parameters)
    with pytest.raises(LadderError):
        ladder.from_parameters(parameters)


def test_ladder_with_missing_cell_fails():
    cells = {name: Cell(g=0.6e-3) for name in ladder.CELL_NAMES if name != "x23"}
    with pytest.raises(LadderError, match="x23"):
        ladder.Ladder(cells, (1e-12,) * 4)
