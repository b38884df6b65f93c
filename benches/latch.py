import sys

from benches.startup import (MAX_STEP, SIGNALS, StartupError, check_end, final_point, settle_time,
                             traces_of)
from haalf.raw import RawFileError
from haalf.testbench import SimulationError, Testbench, report

RECORD = 10e-6  # s

# Replica outputs at the rails of a latched replica, with vregq held at vreg, as .ic values.
# The transient starts from that point at full supply, so the loop must pull the replica out.
LATCHES = {"high": ("vreg", 0.0), "low": (0.0, "vreg")}


def main():
    bench = Testbench()
    vtune, _ = bench.tune_point()
    mixer = [("dc 0", "dc 0")]
    final = final_point(bench, vtune, mixer)

    recovery = {}
    for name, (positive, negative) in LATCHES.items():
        level = {"vreg": final["vreg"], 0.0: 0.05}
        start = (f".ic v(xdut.xq.outp)={level[positive]:.4f} v(xdut.xq.outn)={level[negative]:.4f}"
                 f" v(xdut.vregq)={final['vreg']:.4f}")
        record = bench.simulate(f"latch_{name}", bench.circuit(vtune, mixer) + "\n" + start,
                                f"tran {MAX_STEP:g} {RECORD:g} 0 {MAX_STEP:g}", SIGNALS).plot("transient analysis")
        time = record["time"].real
        traces = traces_of(record)
        try:
            check_end(traces, final, record)
        except StartupError as error:
            raise StartupError(f"latched {name}: {error}") from None
        recovery[name] = max(settle_time(time, trace, final[trace_name], time[0])
                             for trace_name, trace in traces.items())

    report(recover_us=max(recovery.values()) * 1e6, recover_high_us=recovery["high"] * 1e6,
           recover_low_us=recovery["low"] * 1e6, vtune_v=vtune)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, StartupError, RawFileError) as error:
        sys.exit(f"latch: {error}")
