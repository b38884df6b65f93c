"""Threshold sum, headroom and capacitance per g of the ota cell, over device lengths."""
import argparse
import itertools
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from haalf import kit

RUN = kit.ROOT / "build" / "sweeps" / "device_table"
CELL = kit.ROOT / "cells" / "ota.spice"
NMOS_LENGTHS = [0.15, 0.25, 0.35, 0.5]
PMOS_LENGTHS = [0.15, 0.25, 0.35, 0.5]
CORNERS = ("slow_cold", "tt", "fast_hot")
TOP_RAIL = 1.54  # 2.8 x 0.55 V, the top of the tune range
TARGET_G = 0.619e-3  # drawn C1 of 0.377 pF per side times 2 pi 100 MHz over 0.3827
FREQUENCY = 100e6
SEARCH_LOW = 0.9
SEARCH_HALVINGS = 20  # 0.9 V to the top rail in steps under 1 uV
NMOS_DEVICE = "m.xbias.xn1.msky130_fd_pr__nfet_01v8_lvt"
PMOS_DEVICE = "m.xbias.xp1.msky130_fd_pr__pfet_01v8"

# One operating point and two AC runs at the rail in $rail: the DUT's inputs and outputs sit at the
# trip point of a bias cell, g is read with the inputs driven and the capacitances from the
# imaginary parts of the input and output admittances.
MEASURE = (
    "  alter vrail dc=$rail\n  op\n  let trip = v(trip)\n"
    f"  let vtsum = @{NMOS_DEVICE}[vth] + abs(@{PMOS_DEVICE}[vth])\n"
    "  set trip = \"$&trip\"\n  set vtsum = \"$&vtsum\"\n"
    "  alter vinp dc=$trip\n  alter vinn dc=$trip\n  alter voutp dc=$trip\n  alter voutn dc=$trip\n"
    "  alter vinp acmag=0.5\n  alter vinn acmag=0.5\n  alter voutp acmag=0\n  alter voutn acmag=0\n"
    f"  ac lin 1 {FREQUENCY} {FREQUENCY}\n"
    "  let g = -real(i(voutp) - i(voutn))\n  let bin = -imag(i(vinp) - i(vinn))\n"
    "  set g = \"$&g\"\n  set bin = \"$&bin\"\n"
    "  alter vinp acmag=0\n  alter vinn acmag=0\n  alter voutp acmag=0.5\n  alter voutn acmag=0.5\n"
    "  alter voutn acphase=180\n"
    f"  ac lin 1 {FREQUENCY} {FREQUENCY}\n"
    "  let bout = -imag(i(voutp) - i(voutn))\n"
    "  alter voutn acphase=0\n"
)


def drawn_cell():
    """Lengths of the signal inverter and the width of its NMOS, as drawn in cells/ota.spice."""
    text = CELL.read_text()
    nmos = re.search(r"^xn1 .*? w=(\S+) l=(\S+)", text, re.M)
    pmos = re.search(r"^xp1 .*? w=(\S+) l=(\S+)", text, re.M)
    if not nmos or not pmos:
        raise RuntimeError("cells/ota.spice: no xn1 or xp1")
    return float(nmos[2]), float(pmos[2]), float(nmos[1])


def cell_with_lengths(length_n, length_p):
    """cells/ota.spice with its lengths replaced; widths, and so Wp = Wn, stay as drawn."""
    text = CELL.read_text()
    text, count_n = re.subn(r"(nfet_01v8_lvt .*?) l=\S+", rf"\1 l={length_n}", text)
    text, count_p = re.subn(r"(pfet_01v8 .*?) l=\S+", rf"\1 l={length_p}", text)
    if (count_n, count_p) != (6, 6):
        raise RuntimeError(f"cells/ota.spice: {count_n} NMOS and {count_p} PMOS lengths replaced, not 6 and 6")
    return text


def deck_text(title, corner, length_n, length_p, control):
    # vregq is tied to the rail, which holds the pair at the over-cancellation it has before the Q loop acts.
    return (
        f"{title}\n"
        + kit.model_header(corner)
        + cell_with_lengths(length_n, length_p)
        + "vrail rail 0 1.2\n"
        + "xbias trip trip trip trip rail rail 0 ota\n"
        + "vinp inp 0 dc 0.6 ac 0.5\nvinn inn 0 dc 0.6 ac 0.5 180\n"
        + "voutp outp 0 dc 0.6 ac 0\nvoutn outn 0 dc 0.6 ac 0\n"
        + "xdut inp inn outp outn rail rail 0 ota\n"
        + ".control\nset num_threads=1\n"
        + f"save trip @{NMOS_DEVICE}[vth] @{PMOS_DEVICE}[vth] vinp#branch vinn#branch voutp#branch voutn#branch\n"
        + control
        + ".endc\n.end\n"
    )


def search_rail(folder, length_n, length_p):
    """The tt rail at which a cell of these lengths gives TARGET_G, by bisection."""
    kit.write_spice_init(folder)
    deck = folder / "search.sp"
    deck.write_text(deck_text(
        "ota cell, rail search at tt", "tt", length_n, length_p,
        f"set vlow = {SEARCH_LOW}\nset vhigh = {TOP_RAIL}\n"
        + f"repeat {SEARCH_HALVINGS}\n"
        + "  let vmid = ($vlow + $vhigh)/2\n  set rail = \"$&vmid\"\n"
        + MEASURE
        + f"  if $g lt {TARGET_G}\n    set vlow = $rail\n  else\n    set vhigh = $rail\n  end\n"
        + "end\n"
        + "echo bounds $vlow $vhigh\n"
    ))
    log = kit.run_ngspice(deck)
    bounds = [line.split()[1:] for line in log.splitlines() if line.startswith("bounds ")]
    if len(bounds) != 1:
        raise RuntimeError(f"{deck}: no search result")
    low, high = map(float, bounds[0])
    if not SEARCH_LOW < low < high < TOP_RAIL:
        raise RuntimeError(f"{deck}: {TARGET_G} S not reached between {SEARCH_LOW} V and {TOP_RAIL} V")
    return round((low + high) / 2, 6)


def sweep(corner, length_n, length_p, rails):
    """Threshold sum, g and the cell's differential input and output capacitance at each rail."""
    folder = RUN / f"{corner}_n{length_n}_p{length_p}"
    kit.write_spice_init(folder)
    deck = folder / "sweep.sp"
    deck.write_text(deck_text(
        "ota cell at the table's rails", corner, length_n, length_p,
        f"foreach rail {' '.join(f'{rail:.6f}' for rail in rails)}\n"
        + MEASURE
        + "  echo row $rail $trip $g $bin $&bout $vtsum\n"
        + "end\n"
    ))
    log = kit.run_ngspice(deck)
    rows = [list(map(float, line.split()[1:])) for line in log.splitlines() if line.startswith("row ")]
    if len(rows) != len(rails):
        raise RuntimeError(f"{deck}: {len(rows)} of {len(rails)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.abs(data[:, 0] - np.array(rails)) > 1e-6):
        raise RuntimeError(f"{deck}: rows do not match the rail list")
    omega = 2 * np.pi * FREQUENCY
    return {"rail": data[:, 0], "trip": data[:, 1], "g": data[:, 2],
            "cin": data[:, 3] / omega, "cout": data[:, 4] / omega, "vtsum": data[:, 5]}


def at_rail(result, key, rail):
    index = int(np.flatnonzero(np.isclose(result["rail"], rail, rtol=0, atol=1e-6))[0])
    return result[key][index]


def row(lengths, tt_rail, width):
    length_n, length_p = lengths
    rails = {"slow_cold": [TOP_RAIL], "tt": [tt_rail, TOP_RAIL], "fast_hot": [TOP_RAIL]}
    results = {corner: sweep(corner, length_n, length_p, rails[corner]) for corner in CORNERS}
    sums = {corner: at_rail(result, "vtsum", TOP_RAIL) for corner, result in results.items()}
    typical = results["tt"]
    g_typical = at_rail(typical, "g", tt_rail)
    return {
        "length_n": length_n,
        "length_p": length_p,
        "sums": sums,
        "overdrive": TOP_RAIL - sums["slow_cold"],
        "headroom": at_rail(results["slow_cold"], "g", TOP_RAIL) / g_typical,
        "width": width * TARGET_G / g_typical,
        "cin_per_g": at_rail(typical, "cin", tt_rail) / g_typical,
        "cout_per_g": at_rail(typical, "cout", tt_rail) / g_typical,
    }


def main():
    global RUN
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help=f"folder for the decks and logs (default {RUN})")
    arguments = parser.parse_args()
    if arguments.out:
        RUN = arguments.out.resolve()

    chosen_n, chosen_p, width = drawn_cell()
    tt_rail = search_rail(RUN / "search", chosen_n, chosen_p)
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(lambda lengths: row(lengths, tt_rail, width),
                             itertools.product(NMOS_LENGTHS, PMOS_LENGTHS)))

    target = f"{TARGET_G * 1e3:.3g} mS"
    print("Generated by sweeps/device_table.py (schematic, ota cell with Wp = Wn, kit models).")
    print(f"The tt rail is {tt_rail:.4f} V, where the drawn cell (Ln {chosen_n} um, Lp {chosen_p} um) gives {target}.")
    print()
    header = ("Ln um", "Lp um", "Vt sum slow_cold V", "Vt sum tt V", "Vt sum fast_hot V",
              f"overdrive at {TOP_RAIL} V", "headroom ratio", f"W for {target} um", "Cin/g ps", "Cout/g ps")
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for entry in rows:
        sums = entry["sums"]
        cells = [f"{entry['length_n']}", f"{entry['length_p']}",
                 f"{sums['slow_cold']:.3f}", f"{sums['tt']:.3f}", f"{sums['fast_hot']:.3f}",
                 f"{entry['overdrive']:.3f}", f"{entry['headroom']:.2f}", f"{entry['width']:.1f}",
                 f"{entry['cin_per_g'] * 1e12:.1f}", f"{entry['cout_per_g'] * 1e12:.1f}"]
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
