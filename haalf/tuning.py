from typing import NamedTuple

import numpy as np

from haalf.measure import MeasurementError


class TuningError(Exception):
    pass


class TuneResult(NamedTuple):
    vtune: float  # V
    cutoff: float  # Hz
    runs: int


def tune(cutoff_of, target=100e6, low=0.25, high=0.55, tolerance=0.002, max_runs=12):
    """Tune voltage at which cutoff_of(vtune) comes within `tolerance` (relative) of `target`.

    The cutoff must rise with vtune. A MeasurementError from cutoff_of below
    the high end means the filter has no -3 dB point there, which is counted
    as a cutoff below the target. At the high end it is an error.
    """
    if not low < high:
        raise TuningError(f"tune range {low} to {high} V is empty")
    if max_runs < 2:
        raise TuningError("the search needs at least the two end runs")

    runs = 0

    def distance(vtune, off_allowed):
        # log(cutoff / target), or None when the filter has no -3 dB point
        nonlocal runs
        if runs >= max_runs:
            raise TuningError(f"no cutoff within {tolerance:.1%} of {target:g} Hz after {runs} runs")
        runs += 1
        try:
            cutoff = float(cutoff_of(vtune))
        except MeasurementError as error:
            if off_allowed:
                return None, None
            raise TuningError(f"no cutoff at the high end vtune = {vtune} V: {error}") from error
        if not (np.isfinite(cutoff) and cutoff > 0):
            raise TuningError(f"cutoff of {cutoff} Hz at vtune = {vtune} V")
        return np.log(cutoff / target), cutoff

    def close(cutoff):
        return cutoff is not None and abs(cutoff / target - 1) <= tolerance

    # ENDS
    high_distance, high_cutoff = distance(high, off_allowed=False)
    if close(high_cutoff):
        return TuneResult(high, high_cutoff, runs)
    if high_distance < 0:
        raise TuningError(f"target {target:g} Hz is above the reach {high_cutoff:g} Hz at vtune = {high} V")

    low_distance, low_cutoff = distance(low, off_allowed=True)
    if close(low_cutoff):
        return TuneResult(low, low_cutoff, runs)
    if low_distance is not None and low_distance > 0:
        raise TuningError(f"target {target:g} Hz is below the reach {low_cutoff:g} Hz at vtune = {low} V")

    # BRACKETED SEARCH
    # Regula falsi on log cutoff with the Illinois halving, so a strongly
    # curved end does not pin one side of the bracket. Bisection stands in
    # while the low side has no cutoff.
    side_kept = None
    while True:
        width = high - low
        if low_distance is None:
            vtune = low + width / 2
        else:
            vtune = high - high_distance * width / (high_distance - low_distance)
            if not low < vtune < high:
                vtune = low + width / 2

        new_distance, cutoff = distance(vtune, off_allowed=True)
        if close(cutoff):
            return TuneResult(float(vtune), cutoff, runs)

        if new_distance is None or new_distance < 0:
            low, low_distance = vtune, new_distance
            if side_kept == "high":
                high_distance /= 2
            side_kept = "high"
        else:
            high, high_distance = vtune, new_distance
            if side_kept == "low" and low_distance is not None:
                low_distance /= 2
            side_kept = "low"
