import os
import sys

from haalf import kit, measure
from haalf.raw import RawFileError
from haalf.testbench import SimulationError, Testbench, report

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


def main():
    try:
        vtune = float(os.environ["SIGNOFF_VTUNE"])
    except (KeyError, ValueError):
        raise LoopBenchError("SIGNOFF_VTUNE is not set: the row must give vtune by at") from None
    bench = Testbench()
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
    report(pm_deg=margin, crossover_mhz=crossover / 1e6, vreg_v=vreg,
           drop_mv=1e3 * (vreg - float(point["v(xdut.vregq)"][0].real)),
           gate_v=float(point["v(xdut.xq.gate)"][0].real))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, LoopBenchError, RawFileError, measure.MeasurementError) as error:
        sys.exit(f"qloop: {error}")
