import os
import sys

from haalf import kit, measure
from haalf.raw import RawFileError
from haalf.testbench import SimulationError, Testbench, report
from haalf.tuning import TuningError

SWEEP = "ac dec 40 10 1g"
DRIVE = " gate vdd vss erramp"


class LoopBenchError(Exception):
    pass


def broken_qtune(folder):
    """The Q rail cell with its loop cut between the erramp outputs and the series gate."""
    text = (kit.ROOT / "cells" / "qtune.spice").read_text()
    if DRIVE not in text:
        raise LoopBenchError("cells/qtune.spice has no erramp driving the node gate")
    text = text.replace(DRIVE, " drive vdd vss erramp")
    text = text.replace(".ends qtune", "vprobe gate drive dc 0 ac {probe_voltage}\n"
                                       "iprobe 0 drive dc 0 ac {probe_current}\n.ends qtune")
    path = folder / "qtune_broken.spice"
    path.write_text(text)
    return path


def tune_point(bench):
    """Tune voltage from the row: a target cutoff in the fast range (SIGNOFF_FC_MHZ) or a tune voltage (SIGNOFF_VTUNE)."""
    target = os.environ.get("SIGNOFF_FC_MHZ")
    given = os.environ.get("SIGNOFF_VTUNE")
    if (target is None) == (given is None):
        raise LoopBenchError("the row must give exactly one of fc_mhz and vtune by at")
    try:
        value = float(target if target is not None else given)
    except ValueError:
        raise LoopBenchError(f"unreadable tune setting {target or given!r}") from None
    if target is None:
        return value, None
    tuned = bench.tune(target=value * 1e6)
    return tuned.vtune, tuned.cutoff


def main():
    bench = Testbench()
    vtune, cutoff = tune_point(bench)
    cell = broken_qtune(bench.folder)
    circuit = bench.circuit(vtune, [("dc 0", "dc 0")])
    original = f".include {kit.ROOT / 'cells' / 'qtune.spice'}"
    if original not in circuit:
        raise LoopBenchError("the testbench does not include cells/qtune.spice")
    circuit = circuit.replace(original, f".include {cell}")

    # VOLTAGE INJECTION
    voltage = bench.simulate("qloop_voltage", ".param probe_voltage=1 probe_current=0\n" + circuit, SWEEP,
                             ["v(xdut.xq.gate)", "v(xdut.xq.drive)"]).plot("ac analysis")
    voltage_ratio = -voltage["v(xdut.xq.drive)"] / voltage["v(xdut.xq.gate)"]

    # CURRENT INJECTION
    current = bench.simulate("qloop_current", ".param probe_voltage=0 probe_current=1\n" + circuit, SWEEP,
                             ["v.xdut.xq.vprobe#branch"]).plot("ac analysis")
    shunt = -current["i(v.xdut.xq.vprobe)"]
    current_ratio = (1 - shunt) / shunt

    # MARGIN
    frequency = voltage["frequency"].real
    margin, crossover = measure.phase_margin(frequency, measure.loop_gain(voltage_ratio, current_ratio))

    # OPERATING POINT
    point = bench.simulate("qloop_op", ".param probe_voltage=0 probe_current=0\n" + circuit, "op",
                           ["v(vreg)", "v(xdut.vregq)", "v(xdut.xq.gate)"]).plot("operating point")
    vreg = float(point["v(vreg)"][0].real)
    if cutoff is not None:
        report(fc_mhz=cutoff / 1e6)
    report(pm_deg=margin, crossover_mhz=crossover / 1e6, vtune_v=vtune, vreg_v=vreg,
           drop_mv=1e3 * (vreg - float(point["v(xdut.vregq)"][0].real)),
           gate_v=float(point["v(xdut.xq.gate)"][0].real))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, LoopBenchError, RawFileError, TuningError, measure.MeasurementError) as error:
        sys.exit(f"qloop: {error}")
