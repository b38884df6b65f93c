import sys

import numpy as np
from scipy import integrate

from haalf.raw import RawFileError
from haalf.testbench import SimulationError, Testbench, report, tone

TONE = 10e6  # Hz
AMPLITUDE = 50e-6  # A peak, differential, half scale
RECORD = 300e-9  # s
WINDOW = 200e-9  # s, two periods of the tone
MAX_STEP = 0.1e-9  # s


class PowerError(Exception):
    pass


def average(time, signal, start):
    """Mean of the signal from `start` to the end of the record, by the trapezoidal rule."""
    if not time[0] <= start < time[-1]:
        raise PowerError(f"window start {start:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    inside = time > start
    span_time = np.concatenate(([start], time[inside]))
    span = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(integrate.trapezoid(span, span_time) / (time[-1] - start))


def main():
    bench = Testbench()
    tuned = bench.tune()

    # TONE AT FULL SUPPLY
    record = bench.simulate(
        "power", bench.circuit(tuned.vtune, [tone(AMPLITUDE, TONE)]),
        f"tran {MAX_STEP:g} {RECORD:g} 0 {MAX_STEP:g}", ["i(vsupply)"],
    ).plot("transient analysis")
    time = record["time"].real
    if abs(time[-1] - RECORD) > 1e-3 * MAX_STEP:
        raise PowerError(f"record ends at {time[-1]:g} s, not {RECORD:g} s")

    # SUPPLY CURRENT
    # ngspice gives the current into the plus terminal of vsupply, so the chip draws its negative.
    current = average(time, -record["i(vsupply)"].real, time[-1] - WINDOW)
    if current <= 0:
        raise PowerError(f"the chip draws {current:g} A from its supply")

    report(p_mw=bench.vdd * current * 1e3, i_ma=current * 1e3, vtune_v=tuned.vtune)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, PowerError, RawFileError) as error:
        sys.exit(f"power: {error}")
