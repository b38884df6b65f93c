import numpy as np
import pytest

from benches.power import PowerError, average
from benches.startup import StartupError, crossing, settle_time

TAU = 200e-9


def decay(start, excess, points=20001, stop=10e-6):
    time = np.sort(np.concatenate(([0.0, stop], np.random.default_rng(7).uniform(0, stop, points))))
    signal = 1.2 * (1 + excess * np.exp(-np.clip(time - start, 0, None) / TAU))
    return time, signal


# SETTLE TIME

@pytest.mark.parametrize("excess", [0.05, -0.05])
def test_exponential_settles_at_tau_log_ratio(excess):
    time, signal = decay(2e-6, excess)
    expected = TAU * np.log(abs(excess) / 0.01)
    assert settle_time(time, signal, 1.2, 2e-6) == pytest.approx(expected, rel=1e-3)


def test_start_moves_the_origin_not_the_entry():
    time, signal = decay(2e-6, 0.05)
    entry = 2e-6 + TAU * np.log(5)
    assert settle_time(time, signal, 1.2, 2.1e-6) == pytest.approx(entry - 2.1e-6, rel=1e-3)


def test_inside_from_the_start_is_zero():
    time, signal = decay(0.0, 0.005)
    assert settle_time(time, signal, 1.2, 0.0) == 0.0


def test_stuck_signal_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(StartupError):
        settle_time(time, np.full_like(time, 1.2 * 1.02), 1.2, 1e-6)


# SUPPLY CROSSING

def test_ramp_crossing_time():
    time = np.linspace(0, 12e-6, 1201)
    supply = np.clip(time / 10e-6, 0, 1) * 1.8
    assert crossing(time, supply, 1.71) == pytest.approx(9.5e-6, rel=1e-6)


def test_supply_short_of_level_fails():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(StartupError):
        crossing(time, np.clip(time / 10e-6, 0, 1) * 1.70, 1.71)


# AVERAGE CURRENT

def test_average_of_sine_over_whole_periods():
    time = np.sort(np.concatenate(([0.0, 300e-9], np.random.default_rng(3).uniform(0, 300e-9, 4000))))
    current = 1e-3 + 2e-4 * np.sin(2 * np.pi * 10e6 * time)
    assert average(time, current, 100e-9) == pytest.approx(1e-3, rel=1e-4)


def test_average_window_outside_record_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(PowerError):
        average(time, np.ones_like(time), 400e-9)
