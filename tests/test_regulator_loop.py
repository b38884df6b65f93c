import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from haalf.measure import MeasurementError

spec = importlib.util.spec_from_file_location("regulator_loop", ROOT / "sweeps" / "regulator_loop.py")
regulator_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(regulator_loop)


def three_pole_loop(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole) ** 3


@pytest.mark.parametrize("dc_gain", [4.0, 20.0])
def test_gain_margin_of_three_equal_poles(dc_gain):
    # Each pole turns 60 degrees at sqrt(3) times its frequency, where the gain has fallen by 8.
    frequency = np.logspace(2, 8, 241)
    margin = regulator_loop.gain_margin(frequency, three_pole_loop(frequency, dc_gain, 1e5))
    assert margin == pytest.approx(20 * np.log10(dc_gain / 8), abs=0.05)


def test_gain_margin_without_a_half_turn_fails():
    frequency = np.logspace(2, 8, 241)
    with pytest.raises(MeasurementError):
        regulator_loop.gain_margin(frequency, 100 / (1 + 1j * frequency / 1e4))
