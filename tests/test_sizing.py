import importlib.util
import math
import re

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("sizing", ROOT / "sweeps" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def devices(text):
    return {match[1]: (float(match[2]), float(match[3]), match[4])
            for match in re.finditer(r"^(x[np]\d) .*? w=(\S+) l=(\S+)( nf=\d+)?", text, re.M)}


# CELL NETLIST

def test_scaled_cell_keeps_the_drawn_cell():
    drawn = devices(sizing.CELL.read_text())
    scaled = devices(sizing.scaled_cell(drawn["xn1"][0], 0.35, drawn["xn3"][0], pmos_pair_width=drawn["xp3"][0]))
    assert scaled == drawn


def test_scaled_cell_scales_widths_and_nmos_length():
    drawn = devices(sizing.CELL.read_text())
    scaled = devices(sizing.scaled_cell(2 * drawn["xn1"][0], 0.5, 9.0))
    for name, (width, length, fingers) in scaled.items():
        if name[2] in "36":
            assert width == 9.0
        else:
            assert width == pytest.approx(2 * drawn[name][0], abs=0.01)
        assert length == (0.5 if name[1] == "n" else drawn[name][1])
        assert fingers == drawn[name][2]


@pytest.mark.parametrize("width, length, pair, ratio", [(14, 0.35, 8.1, 1.0), (20, 0.5, None, 1.0), (12, 0.35, 7.0, 1.5)])
def test_scaled_cell_keeps_two_fingers_on_every_device(width, length, pair, ratio):
    scaled = sizing.scaled_cell(width, length, pair, pmos_ratio=ratio)
    lines = [line for line in scaled.splitlines() if re.match(r"x[np]\d ", line)]
    assert len(lines) == 12
    for line in lines:
        assert " nf=2 " in line
        width_now = float(re.search(r" w=(\S+)", line)[1])
        assert float(re.search(r" ad=(\S+)", line)[1]) == pytest.approx(width_now / 4, abs=1e-3)


def test_scaled_cell_widens_only_the_pmos_by_the_ratio():
    plain = devices(sizing.scaled_cell(12, 0.35, 7.0))
    wide = devices(sizing.scaled_cell(12, 0.35, 7.0, pmos_ratio=1.5))
    for name, (width, length, fingers) in wide.items():
        factor = 1.5 if name[1] == "p" else 1.0
        assert width == pytest.approx(factor * plain[name][0], abs=0.01)
        assert (length, fingers) == plain[name][1:]


def test_scaled_cell_refuses_a_device_with_one_finger():
    text = sizing.CELL.read_text().replace("w=14 l=0.15 nf=2", "w=14 l=0.15", 1)
    with pytest.raises(sizing.SizingError, match="two fingers"):
        sizing.scaled_cell(14, 0.35, text=text)


def test_scaled_cell_refuses_a_cell_without_its_devices():
    text = sizing.CELL.read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("xp6"))
    with pytest.raises(sizing.SizingError):
        sizing.scaled_cell(14, 0.35, text=garbled)


# DISTORTION

@pytest.mark.parametrize("linear, cubic, swing", [(1e-3, -2e-3, 0.08), (0.6e-3, 5e-3, 0.04)])
def test_third_harmonic_of_a_known_cubic(linear, cubic, swing):
    def current(voltage):
        return 3e-6 + linear * voltage + 4e-4 * voltage**2 + cubic * voltage**3

    transfer = {"plus": current(swing), "half": current(swing / 2),
                "minushalf": current(-swing / 2), "minus": current(-swing)}
    expected = 20 * math.log10(abs(cubic) * swing**2 / (4 * linear))
    assert sizing.third_harmonic(transfer, swing) == pytest.approx(expected, abs=1e-9)


def test_third_harmonic_needs_every_point():
    with pytest.raises(sizing.SizingError):
        sizing.third_harmonic({"plus": 1e-4, "half": 5e-5, "minus": -1e-4}, 0.05)
    with pytest.raises(sizing.SizingError):
        sizing.third_harmonic({"plus": 1e-4, "half": 5e-5, "minushalf": -5e-5, "minus": -1e-4}, 0.0)


# NODE 1 AND DYNAMIC RANGE

@pytest.mark.parametrize("g, units", [(0.5e-3, 1), (0.634e-3, 1), (0.65e-3, 2), (1.3e-3, 3)])
def test_switch_units_follow_g(g, units):
    assert sizing.switch_units(g) == units


def test_node_one_adds_its_parts():
    assert sizing.node_one(200e-15, 0.6e-3) == pytest.approx(200e-15 + 16.3e-15 + 49.6e-15 + 100e-15)
    assert sizing.node_one(200e-15, 0.7e-3) == pytest.approx(200e-15 + 2 * 16.3e-15 + 49.6e-15 + 100e-15)
    assert sizing.node_one(200e-15, 0.7e-3, units=1) == pytest.approx(sizing.node_one(200e-15, 0.6e-3))


def test_tuned_g_of_the_first_cut():
    assert sizing.tuned_g(354e-15) == pytest.approx(0.581e-3, rel=2e-3)


def test_dynamic_range_of_the_budget():
    # 8 cells of 16 kT g at 1 mS, gamma 1 and 85 C give 0.25 uA rms, 49.0 dB.
    assert sizing.dynamic_range(1e-3, 1.0, 358.15) == pytest.approx(49.0, abs=0.05)
    assert sizing.dynamic_range(2e-3, 1.0, 358.15) == pytest.approx(49.0 - 10 * math.log10(2), abs=0.05)
    assert sizing.dynamic_range(1e-3, 2.0, 358.15) == pytest.approx(49.0 - 10 * math.log10(2), abs=0.05)


def test_wiring_room_takes_the_range_to_its_limit():
    room = sizing.wiring_room(400e-15, 49.0)
    assert room == pytest.approx(400e-15 * (10**0.1 - 1))
    assert 49.0 - 10 * math.log10((400e-15 + room) / 400e-15) == pytest.approx(48.0)
    assert sizing.wiring_room(400e-15, 47.0) < 0


@pytest.mark.parametrize("cells, units", [(210e-15, 1), (240e-15, 2)])
def test_nominal_takes_the_fewest_switch_units_that_hold(monkeypatch, tmp_path, cells, units):
    def settle(folder, corner, cell_text, duts, seed, target_g, rail=None, drop=None):
        return {"g": np.array([target_g]), "node_one_cells": cells, "rail": 1.3, "drop": 0.01}

    monkeypatch.setattr(sizing, "settle", settle)
    result = sizing.nominal(tmp_path, "tt", "", 0.6e-3)
    assert result["units"] == units
    assert result["node_one"] == pytest.approx(cells + units * 16.3e-15 + 149.6e-15)
    assert result["target_g"] == pytest.approx(sizing.tuned_g(result["node_one"]), rel=3e-3)
    assert sizing.switch_units(result["target_g"]) <= units


def test_nominal_keeps_a_given_unit_count(monkeypatch, tmp_path):
    def settle(folder, corner, cell_text, duts, seed, target_g, rail=None, drop=None):
        return {"g": np.array([target_g]), "node_one_cells": 240e-15, "rail": 1.3, "drop": 0.01}

    monkeypatch.setattr(sizing, "settle", settle)
    assert sizing.nominal(tmp_path, "slow_hot", "", 0.6e-3, units=1)["units"] == 1


# MODEL LADDER

def test_model_ladder_puts_the_measured_node_one_on_node_one():
    point = {"target_g": 0.65e-3, "cin": 43e-15, "cout": 72e-15, "node_one": 393e-15}
    filter_ = sizing.model_ladder(point, nominal_residual=0.0)
    capacitance = sizing.ladder.node_matrices(filter_)[0]
    assert capacitance[0, 0] == pytest.approx(393e-15, rel=1e-12)
    totals = [tau * 0.65e-3 / (2 * np.pi * 100e6) for tau in sizing.ladder.TIME_CONSTANTS]
    assert np.diag(capacitance)[1:4] == pytest.approx(totals[1:], rel=1e-12)
    assert 97e6 < sizing.ladder.cutoff(filter_) < 103e6


def test_model_ladder_refuses_a_node_one_smaller_than_its_cells():
    point = {"target_g": 0.65e-3, "cin": 43e-15, "cout": 72e-15, "node_one": 250e-15}
    with pytest.raises(sizing.SizingError):
        sizing.model_ladder(point)


# CHOICE

def figures(name, median, eligible=True):
    return {"name": name, "eligible": eligible, "predictions": [{"median": median}]}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_lowest_eligible_error_in_both_orders(order):
    results = [figures("wide", 1.2, eligible=False), figures("middle", 1.8), figures("small", 1.9)][::order]
    assert sizing.choose(results)["name"] == "middle"


def test_a_failed_candidate_keeps_its_name_and_reason(monkeypatch):
    def candidate(*entry):
        raise sizing.SizingError("residual still negative 100 mV under vreg\nmore")

    monkeypatch.setattr(sizing, "candidate", candidate)
    assert sizing.attempt(("w10_ln070", 10.0, 0.7, None, 1.0)) == {
        "name": "w10_ln070", "failed": "residual still negative 100 mV under vreg"}


def test_choice_of_no_eligible_cell_is_none():
    assert sizing.choose([figures("wide", 1.2, eligible=False)]) is None


# PLAIN CANCELLATION

def test_plain_cancellation_reads_the_residual_from_the_root_search(monkeypatch, tmp_path):
    # A cell whose g reaches the target at 1.2 V and whose residual falls linearly with the pair width.
    offsets = {"slow_cold": 0.35, "fast_hot": 0.376}
    target = 0.6e-3
    calls = []

    def simulate(folder, corner, cell_text, duts, seed, rail, rail_q, noise=False, swing=None):
        pair = float(re.search(r"^xn3 .*? w=(\S+)", cell_text, re.M)[1])
        calls.append((corner, pair, rail))
        return {"g": np.array([target * (rail / 1.2) ** 2]),
                "residual": np.array([offsets[corner] - 0.05 * pair + 0.01 * rail])}

    monkeypatch.setattr(sizing, "simulate", simulate)
    plain = sizing.plain_cancellation(tmp_path, 14.0, 0.35, target)
    assert plain == pytest.approx((0.363 + 0.012) / 0.05, abs=1e-3)
    assert len(calls) == len(set(calls))
