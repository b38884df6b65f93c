"""Node capacitor units of lpf_core sized from the extracted core's node capacitance at tt."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "cells" / "lpf_core.spice"
RUN = ROOT / "build" / "node_caps"
TIME_CONSTANTS = (0.3827, 1.0824, 1.5772, 1.5307)  # over 2 pi fc, nodes 1 to 4
UNITS_PER_SIDE = 16  # eight floating units, each counted twice per side

# MIM AT TT
# sky130_fd_pr__cap_mim_m3_1: area and perimeter terms of the typical cap corner, and the drawn
# edge that the model takes off each side.
AREA = 2.00  # fF/um^2
PERIMETER = 0.19  # fF/um
EDGE = -0.025  # um


def unit_capacitance(side):
    drawn = side + EDGE
    return AREA * drawn * drawn + 4 * PERIMETER * drawn


def unit_side(capacitance):
    drawn = (-4 * PERIMETER + math.sqrt(16 * PERIMETER ** 2 + 4 * AREA * capacitance)) / (2 * AREA)
    return drawn - EDGE


def measured_nodes(out):
    command = ["signoff", "sim", "signoff/lpf_core.toml", "nodes", "--corner", "tt", "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    line = next((line for line in result.stdout.splitlines() if line.startswith("nodes tt:")), None)
    if result.returncode != 0 or line is None:
        sys.exit(f"node_caps: the nodes bench failed\n{result.stdout}{result.stderr}")
    values = dict(re.findall(r"(node\d)_ff=([-\d.e+]+)", line))
    return [float(values[f"node{index}"]) for index in range(1, 5)]


def drawn_units(text):
    sides = []
    for node in (2, 3, 4):
        match = re.search(rf"^xc{node}a1 \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=\S+", text, re.M)
        if not match:
            sys.exit(f"node_caps: {CORE} has no unit xc{node}a1")
        sides.append(float(match[1]))
    return sides


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=RUN)
    arguments = parser.parse_args()

    nodes = measured_nodes(arguments.out.resolve())
    sides = drawn_units(CORE.read_text())
    print(f"node 1 {nodes[0]:.1f} fF per side sets the ratios")
    print(f"{'node':>4} {'measured fF':>12} {'target fF':>10} {'unit now um':>12} {'unit fF':>8} {'new unit um':>12}")
    for index, side in enumerate(sides, start=2):
        measured = nodes[index - 1]
        target = nodes[0] * TIME_CONSTANTS[index - 1] / TIME_CONSTANTS[0]
        unit = unit_capacitance(side) + (target - measured) / UNITS_PER_SIDE
        print(f"{index:>4} {measured:12.1f} {target:10.1f} {side:12.2f} {unit:8.2f} {unit_side(unit):12.2f}")


if __name__ == "__main__":
    main()
