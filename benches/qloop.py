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


def residual_probe():
    """Two probe cells on the filter's rails at a trip point of their own, for g and the residual at 100 MHz.

    They add three cells' pair current to vregq, which the Q loop takes up like that of the next-stage cell.
    """
    return "\n".join([
        "* RESIDUAL PROBE",
        "xprobebias probetrip probetrip probetrip probetrip vreg xdut.vregq 0 ota",
        "eprobe probehold 0 probetrip 0 1",
        "vprobeinp probeinp probehold dc 0 ac {probe_drive/2}",
        "vprobeinn probeinn probehold dc 0 ac {-probe_drive/2}",
        "vprobegp probegp probehold dc 0",
        "vprobegn probegn probehold dc 0",
        "xprobeg probeinp probeinn probegp probegn vreg xdut.vregq 0 ota",
        "vprobeyp probeyp probehold dc 0 ac {probe_drive/2}",
        "vprobeyn probeyn probehold dc 0 ac {-probe_drive/2}",
        "xprobey probehold probehold probeyp probeyn vreg xdut.vregq 0 ota",
    ])


def main():
    bench = Testbench()
    vtune, cutoff = bench.tune_point()
    cell = broken_qtune(bench.folder)
    circuit = bench.circuit(vtune, [("dc 0", "dc 0")]) + "\n" + residual_probe()
    original = f".include {kit.ROOT / 'cells' / 'qtune.spice'}"
    if original not in circuit:
        raise LoopBenchError("the testbench does not include cells/qtune.spice")
    circuit = circuit.replace(original, f".include {cell}")

    # VOLTAGE INJECTION
    voltage = bench.simulate("qloop_voltage", ".param probe_voltage=1 probe_current=0 probe_drive=0\n" + circuit, SWEEP,
                             ["v(xdut.xq.gate)", "v(xdut.xq.drive)"]).plot("ac analysis")
    voltage_ratio = -voltage["v(xdut.xq.drive)"] / voltage["v(xdut.xq.gate)"]

    # CURRENT INJECTION
    current = bench.simulate("qloop_current", ".param probe_voltage=0 probe_current=1 probe_drive=0\n" + circuit, SWEEP,
                             ["v.xdut.xq.vprobe#branch"]).plot("ac analysis")
    shunt = -current["i(v.xdut.xq.vprobe)"]
    current_ratio = (1 - shunt) / shunt

    # MARGIN
    frequency = voltage["frequency"].real
    gain = measure.loop_gain(voltage_ratio, current_ratio)
    closest, closest_at = measure.return_difference_minimum(frequency, gain)

    # RESIDUAL AT THE FILTER'S RAILS
    probe = bench.simulate("qloop_residual", ".param probe_voltage=0 probe_current=0 probe_drive=1\n" + circuit,
                           "ac lin 1 100e6 100e6",
                           ["i(vprobegp)", "i(vprobegn)", "i(vprobeyp)", "i(vprobeyn)"]
                           ).plot("ac analysis")
    g = -(probe["i(vprobegp)"][0] - probe["i(vprobegn)"][0]).real
    if not g > 0:
        raise LoopBenchError(f"the probe cell's g is {g:.4g} S")
    residual = -(probe["i(vprobeyp)"][0] - probe["i(vprobeyn)"][0]).real / g

    # OPERATING POINT
    point = bench.simulate("qloop_op", ".param probe_voltage=0 probe_current=0 probe_drive=0\n" + circuit, "op",
                           ["v(vreg)", "v(xdut.vregq)", "v(xdut.xq.gate)"]).plot("operating point")
    vreg = float(point["v(vreg)"][0].real)
    vregq = float(point["v(xdut.vregq)"][0].real)
    gate = float(point["v(xdut.xq.gate)"][0].real)
    if cutoff is not None:
        report(fc_mhz=cutoff / 1e6)
    report(return_min=closest, return_min_mhz=closest_at / 1e6, vtune_v=vtune, vreg_v=vreg,
           drop_mv=1e3 * (vreg - vregq), gate_v=gate, g_ms=1e3 * g, residual_pct=100 * residual)

    # The margin last, because it does not exist where the loop gain stays under one.
    try:
        margin, crossover = measure.phase_margin(frequency, gain)
    except measure.MeasurementError as error:
        print(f"no phase margin: {error}")
        return
    report(pm_deg=margin, crossover_mhz=crossover / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, LoopBenchError, RawFileError, TuningError, measure.MeasurementError) as error:
        sys.exit(f"qloop: {error}")
