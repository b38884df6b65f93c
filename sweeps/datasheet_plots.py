import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from haalf import kit, measure, raw
from haalf.testbench import Testbench
from datasheet import RUN, DatasheetError, display, read_log

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:orange", "fast_hot": "tab:red", "fast_cold": "tab:purple"}
VTUNE_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55)
SLOW_TARGET = 25e6
SIZE = (6.4, 4.0)  # inches at 100 dpi
LOW_GAIN_DB = -1.0  # tune points below this gain at 1 Hz are drawn open


class PlotError(Exception):
    pass


def differential_gain(path):
    data = raw.read_raw(path, require=["i(vloadp)", "i(vloadn)"]).plot("ac analysis")
    return data["frequency"].real, data["i(vloadp)"] - data["i(vloadn)"]


def save(figure, name, description):
    path = DOC / name
    # Pillow's optimised deflate keeps the five-corner plots under the size limit.
    figure.savefig(path, dpi=100, metadata={"Description": description}, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = path.stat().st_size
    if size > 80_000:
        raise PlotError(f"{path} is {size} bytes, over 80 kB")
    print(f"wrote {display(path)} ({size // 1000} kB)")


def response_axes(target):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("current gain (dB)")
    axis.set_ylim(-50, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.axvline(target / 1e6, color="0.5", linewidth=0.8, linestyle=":")
    return figure, axis


def draw_ideal(axis, frequency, target):
    ideal = measure.butterworth_response(frequency, target)
    axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(ideal)), "k--", linewidth=1, label="ideal Butterworth")


# FAST RANGE FROM THE SIGN-OFF RUN

def plot_fast_response(run):
    figure, axis = response_axes(100e6)
    for corner in CORNERS:
        folder = run / "pass" / corner
        figures = read_log(folder / "command.log")
        frequency, gain = differential_gain(folder / "pass.raw")
        axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                      label=f"{corner}, vtune {figures['vtune_v']:.3f} V, error {figures['err_db']:.2f} dB")
    draw_ideal(axis, frequency, 100e6)
    axis.set_title("Fast range, tuned to 100 MHz, extracted core, error to 80 MHz")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, "response_fast.png",
         f"The pass bench of the sign-off run in `{display(run)}` (`signoff run signoff/haalf.toml`), "
         "extracted core without mismatch, tuned to 100 MHz at each corner, against the ideal Butterworth (dashed).")


# SLOW RANGE, OWN RUN

def slow_bench(run, corner):
    """The pass bench's testbench with the range bit high, on the header and netlist the run gave that bench."""
    source = run / "pass" / corner
    folder = OUT / "response_slow" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise PlotError(f"{source / name} does not exist")
        (folder / name).write_text((source / name).read_text())
    kit.write_spice_init(folder)
    vdd = re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.MULTILINE)
    if not vdd:
        raise PlotError(f"{source / 'header.spice'} sets no vdd")
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd[1])
    return Testbench(slow=1)


def plot_slow_response(run):
    figure, axis = response_axes(SLOW_TARGET)
    for corner in CORNERS:
        bench = slow_bench(run, corner)
        tuned = bench.tune(target=SLOW_TARGET)
        frequency, gain = bench.response(tuned.vtune, start=SLOW_TARGET / 100, stop=SLOW_TARGET * 16, points=100,
                                         name="response")
        error = measure.passband_error(frequency, gain, cutoff=SLOW_TARGET, band_edge=0.8 * SLOW_TARGET)
        print(f"slow range {corner}: vtune {tuned.vtune:.4f} V, fc {tuned.cutoff / 1e6:.3f} MHz, "
              f"passband error {error:.3f} dB, {tuned.runs} tune runs")
        axis.semilogx(frequency / 1e6, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                      label=f"{corner}, vtune {tuned.vtune:.3f} V, error {error:.2f} dB")
    draw_ideal(axis, frequency, SLOW_TARGET)
    axis.set_title("Slow range, tuned to 25 MHz, extracted core, error to 20 MHz")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, "response_slow.png",
         "`python3 sweeps/datasheet_plots.py` in build/datasheet/response_slow: the testbench of the pass bench "
         "with slow high, tuned to 25 MHz at each corner, on the corner header and netlist (extracted core) "
         f"that the sign-off run in `{display(run)}` gave the pass bench, without mismatch, "
         "against the ideal Butterworth (dashed).")


# CUTOFF AGAINST vtune

def tune_sweep(corner, reuse):
    out = OUT / f"tune_{corner}"
    command = ["signoff", "sim", "signoff/haalf.toml", "tune", "--corner", corner, "-j", "2",
               "--out", str(out.relative_to(ROOT)),
               "--at", "vtune=" + ",".join(f"{value:g}" for value in VTUNE_POINTS), "--at", "slow=0,1"]
    values = out / "spec" / "values.csv"
    if not (reuse and values.is_file()):
        values.unlink(missing_ok=True)
        print(" ".join(command))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (OUT / f"tune_{corner}.log").write_text(result.stdout + result.stderr)
        if not values.is_file():
            raise PlotError(f"{' '.join(command)} left no {values}:\n{result.stderr[-2000:]}")

    points = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != "tune_fast_low":
                continue
            match = re.fullmatch(rf"{corner} slow=(\S+) vtune=(\S+)", record["where"])
            if not match:
                raise PlotError(f"{values}: cannot read where {record['where']!r}")
            slow, vtune = int(float(match[1])), float(match[2])
            folder = out / "spec" / "tune" / f"{corner}_slow_{match[1]}_vtune_{match[2]}"
            gain = read_log(folder / "run.log").get("gain_low")
            if gain is None:
                raise PlotError(f"{folder / 'run.log'} prints no gain_low")
            points[slow, vtune] = (float(record["value"]), gain)
    missing = [(slow, vtune) for slow in (0, 1) for vtune in VTUNE_POINTS if (slow, vtune) not in points]
    if missing:
        raise PlotError(f"{values} lacks the points {missing}")
    return points


def plot_tuning(reuse):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = tune_sweep(corner, reuse)
        for slow, style in ((0, "-"), (1, "--")):
            vtune = np.array(VTUNE_POINTS)
            cutoff = np.array([points[slow, value][0] for value in VTUNE_POINTS])
            gain = np.array([points[slow, value][1] for value in VTUNE_POINTS])
            label = f"{corner}" if slow == 0 else None
            axis.semilogy(vtune, cutoff, style, color=COLOURS[corner], label=label)
            low = gain < LOW_GAIN_DB
            axis.semilogy(vtune[~low], cutoff[~low], "o", color=COLOURS[corner], markersize=4)
            axis.semilogy(vtune[low], cutoff[low], "o", color=COLOURS[corner], markersize=4, markerfacecolor="white")
    for target in (100, 25):
        axis.axhline(target, color="0.5", linewidth=0.8, linestyle=":")
    axis.plot([], [], "k-", label="fast range")
    axis.plot([], [], "k--", label="slow range")
    axis.plot([], [], "ko", markersize=4, markerfacecolor="white", label=f"gain at 1 Hz under {LOW_GAIN_DB:g} dB")
    axis.plot([], [], ":", color="0.5", label="100 MHz and 25 MHz")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("cutoff (MHz)")
    axis.set_title("Cutoff against vtune, extracted core")
    axis.grid(True, which="major", alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, "tuning.png",
         "`signoff sim signoff/haalf.toml tune --corner CORNER -j 2 --at vtune=0.25,0.3,...,0.55 --at slow=0,1` "
         "at each corner into build/datasheet/tune_CORNER (extracted core), with the cutoff taken as the -3 dB "
         "point against the gain at 1 Hz.")


# NOISE FROM THE SIGN-OFF RUN

def plot_noise(run):
    folder = run / "noise" / "slow_hot"
    figures = read_log(folder / "command.log")
    data = raw.read_raw(folder / "noise.raw").plot("noise spectral density curves")
    frequency = data["frequency"].real
    density = data["onoise_spectrum"].real

    # The last tune run of the search is the one at the vtune the bench kept.
    tune_vtune = re.search(r"^vtunesource tunesource 0 dc (\S+)", (folder / "tune.sp").read_text(), re.MULTILINE)
    if not tune_vtune or abs(float(tune_vtune[1]) - figures["vtune_v"]) > 1e-6:
        raise PlotError(f"{folder / 'tune.sp'} is not at the kept vtune {figures['vtune_v']}")
    cutoff = measure.cutoff_frequency(*differential_gain(folder / "tune.raw"))

    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency / 1e6, density * 1e12, color=COLOURS["slow_hot"])
    axis.axvline(cutoff / 1e6, color="0.3", linewidth=0.8, linestyle="--", label=f"cutoff {cutoff / 1e6:.1f} MHz")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output noise (pA/rtHz)")
    axis.set_title("Output noise density, slow_hot, fast range, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, "noise.png",
         f"The noise bench of the sign-off run in `{display(run)}` at slow_hot (extracted core, fast range tuned "
         f"to 100 MHz at vtune {figures['vtune_v']:.3f} V), whose differential output current noise integrated to "
         f"the marked cutoff of {cutoff / 1e6:.1f} MHz is {figures['noise_ua'] * 1e3:.0f} nA rms, "
         f"a dynamic range of {figures['dr_db']:.1f} dB.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the transistor plots of the datasheet into doc.")
    parser.add_argument("--run", type=Path, default=RUN, help="spec folder of the sign-off run")
    parser.add_argument("--only", nargs="+", choices=["fast", "slow", "tuning", "noise"],
                        default=["fast", "slow", "tuning", "noise"])
    parser.add_argument("--reuse", action="store_true", help="plot the tune sweeps already in build/datasheet")
    arguments = parser.parse_args(argv)
    run = arguments.run if arguments.run.is_absolute() else ROOT / arguments.run
    if (run / "spec" / "values.csv").is_file():
        run = run / "spec"
    OUT.mkdir(parents=True, exist_ok=True)
    steps = {"fast": lambda: plot_fast_response(run), "slow": lambda: plot_slow_response(run),
             "tuning": lambda: plot_tuning(arguments.reuse), "noise": lambda: plot_noise(run)}
    try:
        for name in arguments.only:
            steps[name]()
    except (PlotError, DatasheetError, raw.RawFileError, measure.MeasurementError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
