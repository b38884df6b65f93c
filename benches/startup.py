import sys

import numpy as np

from haalf.raw import RawFileError
from haalf.testbench import SimulationError, Testbench, report

RAMP = 10e-6  # s, supply from 0 V to full
RECORD = 30e-6  # s
MAX_STEP = 5e-9  # s
SUPPLY_READY = 1.71  # V
TOLERANCE = 0.01

# The ready moment is read at the source, ahead of the 0.5 ohm feed, because at the slow
# corners the chip pin settles a fraction of a millivolt under 1.71 V and never reaches it.
SUPPLY = "v(supply)"

# Node 1 of the ladder is the pair of filter inputs, so it is probed at the top level.
NODES = {
    "n1": ("v(iinp)", "v(iinn)"),
    "n2": ("v(xdut.xcore.n2p)", "v(xdut.xcore.n2n)"),
    "n3": ("v(xdut.xcore.n3p)", "v(xdut.xcore.n3n)"),
    "n4": ("v(xdut.xcore.n4p)", "v(xdut.xcore.n4n)"),
}
RAILS = {"vreg": "v(vreg)", "vregq": "v(xdut.vregq)"}
REPLICA = {"replica_p": "v(xdut.xq.outp)", "replica_n": "v(xdut.xq.outn)"}
REFERENCE = ("v(xdut.xq.refp)", "v(xdut.xq.refn)")
SIGNALS = [*RAILS.values(), *REPLICA.values(), *REFERENCE, *[vector for pair in NODES.values() for vector in pair]]

# A replica whose differential output ends this far from its sensing point is latched; the loop
# holds it within a few millivolts.
LATCH_LIMIT = 0.02  # V


class StartupError(Exception):
    pass


def crossing(time, signal, level):
    """First time the signal reaches `level` from below, interpolated between samples."""
    # At the slow corners the ramp ends exactly at the level, so a microvolt of rounding
    # in the written record must not lose that moment.
    above = np.flatnonzero(signal >= level - 1e-6)
    if above.size == 0:
        raise StartupError(f"never reaches {level} V (highest {signal.max():.4f} V)")
    index = above[0]
    if index == 0:
        return float(time[0])
    fraction = min((level - signal[index - 1]) / (signal[index] - signal[index - 1]), 1.0)
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settle_time(time, signal, final, start, tolerance=TOLERANCE):
    """Time from `start` until the signal last enters the band of final +- tolerance, 0 if it stays inside."""
    band = tolerance * abs(final)
    error = np.abs(signal - final)
    late = time >= start
    outside = np.flatnonzero(late & (error > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise StartupError("still outside the band at the end of the record")

    # Entry into the band is interpolated between the last sample outside and the next one.
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def common_modes(data):
    return {node: (data[positive] + data[negative]) / 2 for node, (positive, negative) in NODES.items()}


def traces_of(data):
    """Rails, replica outputs and node common modes, the signals whose settling is judged."""
    traces = {name: data[vector].real for name, vector in {**RAILS, **REPLICA}.items()}
    traces.update({node: value.real for node, value in common_modes(data).items()})
    return traces


def replica_error(data):
    """Replica differential output less its sensing point, at the last sample."""
    difference = data[REPLICA["replica_p"]].real - data[REPLICA["replica_n"]].real
    reference = data[REFERENCE[0]].real - data[REFERENCE[1]].real
    return float(difference[-1] - reference[-1])


def final_point(bench, vtune, mixer):
    """DC operating point of the filter at full supply, checked for a transient fallback."""
    point = bench.simulate("startup_op", bench.circuit(vtune, mixer), "op", SIGNALS)
    op_log = (bench.folder / "startup_op.log").read_text().lower()
    if "transient op" in op_log:
        raise StartupError("the DC operating point did not converge and ngspice fell back to a transient one")
    point = point.plot("operating point")
    if abs(replica_error(point)) > LATCH_LIMIT:
        raise StartupError(f"the replica is latched in the DC operating point ({replica_error(point) * 1e3:.1f} mV)")
    return {name: float(value[0]) for name, value in traces_of(point).items()}


def check_end(traces, final, record):
    for name, trace in traces.items():
        if not (np.all(np.isfinite(trace)) and np.isfinite(final[name])):
            raise StartupError(f"{name} holds a non-finite value")
        if abs(trace[-1] - final[name]) > TOLERANCE * abs(final[name]):
            raise StartupError(
                f"{name} ends at {trace[-1]:.4f} V, not within {TOLERANCE:.0%} of its DC point {final[name]:.4f} V"
            )
    error = replica_error(record)
    if abs(error) > LATCH_LIMIT:
        raise StartupError(f"the replica ends latched, {error * 1e3:.1f} mV from its sensing point")


def main():
    bench = Testbench()
    tuned = bench.tune()
    mixer = [("dc 0", "dc 0")]

    # FINAL OPERATING POINT
    final = final_point(bench, tuned.vtune, mixer)

    # SUPPLY RAMP
    ramp = f"pwl(0 0 {RAMP:g} {bench.vdd})"
    record = bench.simulate(
        "startup", bench.circuit(tuned.vtune, mixer, supply=ramp),
        f"tran {MAX_STEP:g} {RECORD:g} 0 {MAX_STEP:g}", [SUPPLY, *SIGNALS],
    ).plot("transient analysis")
    time = record["time"].real
    traces = traces_of(record)

    # END OF RECORD
    check_end(traces, final, record)

    # SETTLING
    start = crossing(time, record[SUPPLY].real, SUPPLY_READY)
    settle = {name: settle_time(time, trace, final[name], start) for name, trace in traces.items()}
    operating_point = max(settle[name] for name in [*NODES, "vregq", *REPLICA])

    report(vreg_settle_us=settle["vreg"] * 1e6, op_settle_us=operating_point * 1e6,
           vregq_settle_us=settle["vregq"] * 1e6, vreg_final_v=final["vreg"], vregq_final_v=final["vregq"],
           vreg_end_v=traces["vreg"][-1], supply_ready_us=start * 1e6, vtune_v=tuned.vtune)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, StartupError, RawFileError) as error:
        sys.exit(f"startup: {error}")
