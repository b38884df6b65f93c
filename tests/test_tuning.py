import numpy as np
import pytest

from haalf.measure import MeasurementError
from haalf.tuning import TuningError, tune


class Filter:
    """Cutoff rising with vtune above a threshold, with no -3 dB point below it."""

    def __init__(self, threshold=0.30, exponent=1.5, scale=100e6, span=0.10):
        self.threshold = threshold
        self.exponent = exponent
        self.scale = scale
        self.span = span
        self.calls = []

    def __call__(self, vtune):
        self.calls.append(vtune)
        if vtune <= self.threshold:
            raise MeasurementError("no -3 dB point up to 1e+09 Hz")
        return self.scale * ((vtune - self.threshold) / self.span) ** self.exponent

    def vtune_for(self, cutoff):
        return self.threshold + self.span * (cutoff / self.scale) ** (1 / self.exponent)


# SEARCH

@pytest.mark.parametrize("target", [100e6, 80e6, 120e6, 30e6])
def test_tune_with_filter_off_at_low_end(target):
    cell = Filter()
    result = tune(cell, target=target)
    assert abs(result.cutoff / target - 1) <= 0.002
    assert result.cutoff == cell(result.vtune)
    assert result.vtune == pytest.approx(cell.vtune_for(target), abs=1e-3)
    assert result.runs == len(cell.calls) - 1 <= 12
    assert cell.calls[:2] == [0.55, 0.25]


def test_tune_without_off_region():
    def cutoff_of(vtune):
        return 20e6 * np.exp(8 * (vtune - 0.25))

    result = tune(cutoff_of, target=100e6)
    assert result.vtune == pytest.approx(0.25 + np.log(5) / 8, abs=3e-4)
    assert result.runs <= 6


def test_tune_with_steep_high_end():
    # Plain regula falsi keeps the far end here and needs 13 runs
    def cutoff_of(vtune):
        return 30e6 + 1e6 * np.exp(25 * (vtune - 0.30))

    result = tune(cutoff_of, target=50e6)
    assert abs(result.cutoff / 50e6 - 1) <= 0.002
    assert result.runs <= 10


def test_tune_at_an_end():
    cell = Filter(threshold=0.15, span=0.40)
    result = tune(cell, target=100e6)
    assert result.vtune == 0.55 and result.runs == 1


# FAILURES

def test_target_above_reach_fails():
    cell = Filter()
    with pytest.raises(TuningError, match="above the reach"):
        tune(cell, target=500e6)
    assert len(cell.calls) == 1


def test_target_below_reach_fails():
    cell = Filter(threshold=0.10, span=0.10)
    with pytest.raises(TuningError, match="below the reach"):
        tune(cell, target=100e6)
    assert len(cell.calls) == 2


def test_high_end_off_fails():
    cell = Filter(threshold=0.60)
    with pytest.raises(TuningError, match="high end"):
        tune(cell, target=100e6)


def test_simulation_failure_is_not_off():
    def cutoff_of(vtune):
        if vtune < 0.4:
            raise RuntimeError("ngspice failed")
        return 100e6 * vtune / 0.4

    with pytest.raises(RuntimeError, match="ngspice failed"):
        tune(cutoff_of, target=100e6)


@pytest.mark.parametrize("max_runs", [2, 3, 4])
def test_run_count_limit(max_runs):
    cell = Filter()
    with pytest.raises(TuningError, match=f"after {max_runs} runs"):
        tune(cell, target=97e6, tolerance=1e-12, max_runs=max_runs)
    assert len(cell.calls) == max_runs
