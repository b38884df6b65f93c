import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from haalf import kit, measure, raw  # noqa: E402

FOLDER = ROOT / "build" / "regulator" / "sweep"
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

# Self-biased cells on vregq = vreg stand for the eight filter cells, the next-stage load and the
# seventeen cells of the Q replica.
CELLS = "\n".join(f"xcell{k} o{k}p o{k}n o{k}p o{k}n lload lload 0 ota" for k in range(26))

LOADS = {
    "divider": "",
    "sink": "iload lload 0 4m",
    "cells": CELLS,
}

CIRCUIT = """
.include {root}/cells/erramp.spice
.include {root}/cells/tunereg.spice
.include {root}/cells/ota.spice
vsupply vdd_source 0 {{vdd}}
rsupply vdd_source vdd_pin 0.5
vtune_source vtune_drive 0 {vtune}
rtune vtune_drive vtune_pin 1k
xreg vtune_pin vreg vreg_sense vdd_pin 0 tunereg
vprobe vreg_sense vreg dc 0 ac 1
iprobe 0 vreg dc 0 ac 0
vload vreg lload dc 0
cload lload 0 {cload}
{load}
"""

LOOP = """
.control
set num_threads=1
set filetype=binary
save vreg vreg_sense vprobe#branch xreg.gate vsupply#branch vload#branch
op
let erramp_out_v = v(xreg.gate)
let vreg_v = v(vreg)
let iq_ua = (-i(vsupply) - i(vload))*1e6
let load_ma = i(vload)*1e3
print erramp_out_v vreg_v iq_ua load_ma
{injections}
let zout = mag(v(vreg))
meas ac zout_20meg find zout at=20e6
.endc
.end
"""

DROPOUT = """
.control
set num_threads=1
save vreg vdd_pin vdd_source xreg.gate vload#branch
op
let load_ma = i(vload)*1e3
let gate_v = v(xreg.gate)
print load_ma gate_v
dc vsupply 1.95 1.40 -0.0025
let sag = v(vreg)[0] - v(vreg)
let drop = v(vdd_pin) - v(vreg)
meas dc dropout_v find drop when sag=0.015 cross=1
meas dc gate_low_v find v(xreg.gate) when v(vdd_source)=1.71
.endc
.end
"""

PROBE = """probe check on a loop of known return ratio
eamp amp 0 y 0 -1000
rsource amp x 2k
csource x 0 100p
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0
rreturn y 0 5k
creturn y 0 10p
.control
set num_threads=1
set filetype=binary
{injections}
.endc
.end
"""


def header(corner):
    """The kit header with the corner's passive models, as the sign-off tool loads them."""
    text = kit.model_header(corner)
    entry = kit.corners()[corner]
    if "res" in entry:
        text = text.replace("parameters_res_nom", f"parameters_res_{entry['res']}")
        text = text.replace("parameters_cap_nom", f"parameters_cap_{entry['cap']}")
    return text


def injections(name, sweep, output, sense):
    """The two AC runs of the double injection at the break from sense to output, one raw file each."""
    return "\n".join([
        sweep, f"write {name}_voltage.raw v({output}) v({sense})",
        "alter vprobe acmag=0", "alter iprobe acmag=1",
        sweep, f"write {name}_current.raw i(vprobe)",
    ])


def return_ratios(name, output, sense):
    """Frequency and the voltage and current return ratios that the two injection runs of a deck wrote."""
    voltage = raw.read_raw(FOLDER / f"{name}_voltage.raw", require=[f"v({output})", f"v({sense})"]).plot("ac analysis")
    current = raw.read_raw(FOLDER / f"{name}_current.raw", require=["i(vprobe)"]).plot("ac analysis")
    frequency = voltage["frequency"].real
    if not np.array_equal(frequency, current["frequency"].real):
        raise RuntimeError(f"the two injection runs of {name} cover different sweeps")
    shunt = -current["i(vprobe)"]
    return frequency, -voltage[f"v({output})"] / voltage[f"v({sense})"], (1 - shunt) / shunt


def gain_margin(frequency, gain):
    """Loop gain in dB where its unwrapped phase first crosses -180 degrees, negative for a stable loop."""
    phase = np.degrees(np.unwrap(np.angle(gain))) + 180
    crossings = np.flatnonzero(np.sign(phase[:-1]) != np.sign(phase[1:]))
    if crossings.size == 0:
        raise measure.MeasurementError("the loop gain phase never crosses -180 degrees")
    index = crossings[0]
    fraction = phase[index] / (phase[index] - phase[index + 1])
    level_db = 20 * np.log10(np.abs(gain[index:index + 2]))
    return float(level_db[0] + fraction * (level_db[1] - level_db[0]))


def simulate(name, text):
    kit.write_spice_init(FOLDER)
    for stale in FOLDER.glob(f"{name}_*.raw"):
        stale.unlink()
    deck = FOLDER / f"{name}.sp"
    deck.write_text(text)
    log = kit.run_ngspice(deck)
    if re.search(r"failed!|no such vector", log):
        raise RuntimeError(f"a measure failed in {deck}")
    return {key: float(value) for key, value in VALUE.findall(log)}


def circuit(corner, vtune, load, cload):
    return header(corner) + CIRCUIT.format(root=ROOT, vtune=vtune, cload=cload, load=LOADS[load])


def loop(corner, vtune, load, cload="30p"):
    name = f"loop_{corner}_{vtune}_{load}_{cload}"
    control = LOOP.format(injections=injections(name, "ac dec 40 10 1g", "vreg", "vreg_sense"))
    figures = simulate(name, f"* loop {corner}\n" + circuit(corner, vtune, load, cload) + control)
    frequency, voltage_ratio, current_ratio = return_ratios(name, "vreg", "vreg_sense")
    gain = measure.loop_gain(voltage_ratio, current_ratio)
    figures["pm_deg"], figures["fc_hz"] = measure.phase_margin(frequency, gain)
    figures["pm_voltage_deg"] = measure.phase_margin(frequency, voltage_ratio)[0]
    figures["gain_margin_db"] = gain_margin(frequency, gain)
    return figures


def probe_check():
    """Largest relative error of the double injection, and of the voltage injection alone, on the test loop."""
    simulate("probe", PROBE.format(injections=injections("probe", "ac dec 20 1 1g", "x", "y")))
    frequency, voltage_ratio, current_ratio = return_ratios("probe", "x", "y")
    s = 2j * np.pi * frequency
    source = 2e3 / (1 + s * 2e3 * 100e-12)
    load = 5e3 / (1 + s * 5e3 * 10e-12)
    exact = 1000 / (1 + s * 2e3 * 100e-12) * load / (source + load)
    double = np.max(np.abs(measure.loop_gain(voltage_ratio, current_ratio) / exact - 1))
    return float(double), float(np.max(np.abs(voltage_ratio / exact - 1)))


def dropout(corner, load):
    return simulate(f"dropout_{corner}_{load}", f"* dropout {corner}\n" + circuit(corner, 0.55, load, "30p") + DROPOUT)


def main():
    global FOLDER
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--cload", default="30p", help="cell capacitance on vreg")
    parser.add_argument("--folder", default=str(FOLDER.relative_to(ROOT)),
                        help="folder for the decks and logs, from the project's root")
    options = parser.parse_args()
    corners = options.corners.split(",")
    FOLDER = ROOT / options.folder

    double_error, voltage_error = probe_check()
    print(f"probe check: double injection error {double_error:.1e}, voltage injection error {voltage_error:.2f}")

    print(f"\nloop, cell capacitance {options.cload}")
    print(f"{'corner':10} {'vtune':>5} {'load':8} {'i_load':>7} {'pm':>6} {'pm_v':>6} {'gm_db':>6} {'fc_MHz':>7} "
          f"{'out_V':>6} {'vreg_V':>6} {'iq_uA':>6} {'z20_ohm':>7}")
    for corner in corners:
        for vtune, load in ((0.25, "divider"), (0.55, "divider"), (0.55, "sink"), (0.55, "cells")):
            r = loop(corner, vtune, load, options.cload)
            print(f"{corner:10} {vtune:5.2f} {load:8} {r['load_ma']:7.2f} {r['pm_deg']:6.1f} {r['pm_voltage_deg']:6.1f} "
                  f"{r['gain_margin_db']:6.1f} {r['fc_hz'] / 1e6:7.2f} {r['erramp_out_v']:6.3f} {r['vreg_v']:6.3f} "
                  f"{r['iq_ua']:6.1f} {r['zout_20meg']:7.1f}")

    print("\ndropout at vtune = 0.55 V, vdd_pin minus vreg where vreg has fallen 15 mV")
    for corner in corners:
        for load in ("sink", "cells"):
            r = dropout(corner, load)
            print(f"{corner:10} {load:6} {r['load_ma']:5.2f} mA  gate at 1.71 V {r['gate_low_v']:.3f} V  dropout {r['dropout_v'] * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
