import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from haalf import kit

RUN = kit.ROOT / "build" / "sweeps" / "q_window"
CELL = kit.ROOT / "cells" / "ota.spice"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold")
PMOS_WIDTHS = (8.8, 9.2, 9.5, 9.8)
TARGETS = (("80 MHz", 0.530e-3), ("120 MHz", 0.795e-3))  # 0.663 mS at 100 MHz, scaled
TOP_RAIL = 1.54  # 2.8 x 0.55 V
FREQUENCY = 100e6
RAIL_SPAN = (0.8, TOP_RAIL)
RAIL_HALVINGS = 16  # under 12 uV
RAIL_TOLERANCE = 2e-3
DROP_SPAN = (-0.05, 0.3)  # vreg - vregq, negative where the null lies above vreg
DROP_HALVINGS = 16  # under 6 uV
REPLICA_CELLS = 16
PROCESSES = 3


class SweepError(Exception):
    pass


# CELL NETLIST

def cell_with_pmos_pair(width):
    """cells/ota.spice with the PMOS halves of g3 and g6 at width, in their drawn finger count."""
    text = CELL.read_text()
    pattern = r"^(xp[36] .*?sky130_fd_pr__pfet_01v8) w=\S+ l=0\.15 m=(\d+) mult=(\d+) ad=\S+ as=\S+"
    counts = [int(found[1]) for found in re.finditer(pattern, text, flags=re.M)]
    if len(counts) != 2 or counts[0] != counts[1]:
        raise SweepError(f"cells/ota.spice: pair PMOS halves with finger counts {counts}, not two equal ones")
    finger = width / counts[0]
    junction = round(0.25 * finger, 4)
    return re.sub(pattern, rf"\1 w={finger:.4g} l=0.15 m=\2 mult=\3 ad={junction:g} as={junction:g}", text, flags=re.M)


# CONTROL BLOCKS
# One operating point and one AC run at $rail and $qrail. The g probe has its inputs driven, the
# residual probe its outputs, and both sit at the trip point of a bias cell on the same rails.

MEASURE = (
    "  alter vreg dc=$rail\n  alter vregq dc=$qrail\n  op\n"
    "  let trip = v(trip)\n  set trip = \"$&trip\"\n"
    "  let inrange = (trip gt 0.05) & (trip lt $rail - 0.05)\n"
    "  if inrange = 0\n    set ok = 0\n  end\n"
    "  foreach source vginp vginn vgoutp vgoutn vrinp vrinn vroutp vroutn\n"
    "    alter $source dc=$trip\n  end\n"
    f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
    "  let g = -real(i(vgoutp) - i(vgoutn))\n"
    "  let residual = 100*(-real(i(vroutp) - i(vroutn)))/g\n"
    "  set g = \"$&g\"\n  set residual = \"$&residual\"\n"
)


def rail_search(label, target):
    """Counted bisection on vreg (vregq = vreg) for g = target, then the point's figures."""
    return (
        f"set vlow = {RAIL_SPAN[0]}\nset vhigh = {RAIL_SPAN[1]}\n"
        f"repeat {RAIL_HALVINGS}\n"
        "  let mid = ($vlow + $vhigh)/2\n  set rail = \"$&mid\"\n  set qrail = $rail\n"
        + MEASURE
        + f"  if $g lt {target}\n    set vlow = $rail\n  else\n    set vhigh = $rail\n  end\n"
        "end\n"
        "let mid = ($vlow + $vhigh)/2\nset rail = \"$&mid\"\nset qrail = $rail\n"
        + MEASURE
        + f"let gerror = abs($g/{target} - 1)\n"
        f"if gerror gt {RAIL_TOLERANCE}\n  set ok = 0\nend\n"
        + point(label)
    )


def fixed_rail(label, rail):
    return f"set rail = {rail}\nset qrail = $rail\n" + MEASURE + point(label)


def point(label):
    """Residual at vregq = vreg, then a counted bisection on vregq for the residual's null."""
    return (
        "set gpoint = $g\nset epoint = $residual\nset point_ok = $ok\n"
        f"let low = $rail - {DROP_SPAN[1]}\nlet high = $rail - {DROP_SPAN[0]}\n"
        "set qlow = \"$&low\"\nset qhigh = \"$&high\"\n"
        "set qrail = $qlow\n" + MEASURE + "set elow = $residual\n"
        "set qrail = $qhigh\n" + MEASURE + "set ehigh = $residual\n"
        f"repeat {DROP_HALVINGS}\n"
        "  let mid = ($qlow + $qhigh)/2\n  set qrail = \"$&mid\"\n"
        + MEASURE
        + "  if $residual gt 0\n    set qlow = $qrail\n  else\n    set qhigh = $qrail\n  end\n"
        "end\n"
        "let drop = 1e3*($rail - ($qlow + $qhigh)/2)\nset drop = \"$&drop\"\n"
        f"echo point {label.replace(' ', '_')} $rail $gpoint $epoint $drop $elow $ehigh $point_ok $ok\n"
        "set ok = 1\n"
    )


def deck_text(corner, width):
    return (
        f"ota cell alone, Q window at {corner}, pair PMOS halves {width} um\n"
        + kit.model_header(corner)
        + cell_with_pmos_pair(width)
        + "vreg vreg 0 1.2\nvregq vregq 0 1.2\n"
        + "xbias trip trip trip trip vreg vregq 0 ota\n"
        + "\n* G PROBE\n"
        + "vginp ginp 0 dc 0.6 ac 0.5\nvginn ginn 0 dc 0.6 ac 0.5 180\n"
        + "vgoutp goutp 0 dc 0.6 ac 0\nvgoutn goutn 0 dc 0.6 ac 0\n"
        + "xg ginp ginn goutp goutn vreg vregq 0 ota\n"
        + "\n* RESIDUAL PROBE\n"
        + "vrinp rinp 0 dc 0.6 ac 0\nvrinn rinn 0 dc 0.6 ac 0\n"
        + "vroutp routp 0 dc 0.6 ac 0.5\nvroutn routn 0 dc 0.6 ac 0.5 180\n"
        + "xr rinp rinn routp routn vreg vregq 0 ota\n"
        + "\n.control\nset num_threads=1\n"
        + "save trip vgoutp#branch vgoutn#branch vroutp#branch vroutn#branch\n"
        + "set ok = 1\n"
        + "".join(rail_search(label, target) for label, target in TARGETS)
        + fixed_rail("top", TOP_RAIL)
        + ".endc\n.end\n"
    )


# RUNS

def run(corner, width):
    folder = RUN / f"{corner}_p{width:g}"
    kit.write_spice_init(folder)
    deck = folder / "window.sp"
    deck.write_text(deck_text(corner, width))
    log = kit.run_ngspice(deck)
    points = {}
    for line in log.splitlines():
        if line.startswith("point "):
            words = line.split()
            rail, g, residual, drop, low, high, point_ok, ok = map(float, words[2:])
            if not (point_ok and ok) or not all(map(math.isfinite, (rail, g, residual, drop))):
                raise SweepError(f"{deck}: {words[1]} failed (trip point out of range or g off its target)")
            # A null outside the searched drops shows as a bisection pinned to one end.
            if not low > 0 > high:
                drop = math.nan
            points[words[1].replace("_", " ")] = {"rail": rail, "g": g, "residual": residual, "drop": drop}
    expected = [label for label, _ in TARGETS] + ["top"]
    if list(points) != expected:
        raise SweepError(f"{deck}: points {list(points)}, not {expected}")
    return points


def table(results, widths):
    header = ["Wp um", "corner"]
    for label, _ in TARGETS:
        header += [f"{label} vreg V", "e %", "drop mV"]
    header += [f"top {TOP_RAIL} V e %", "drop mV", f"{REPLICA_CELLS} abs(e) g mS"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for width in widths:
        for corner in CORNERS:
            points = results[corner, width]
            cells = [f"{width:g}", corner]
            for label, _ in TARGETS:
                entry = points[label]
                cells += [f"{entry['rail']:.4f}", f"{entry['residual']:+.2f}", drop_text(entry["drop"])]
            top = points["top"]
            drive = REPLICA_CELLS * abs(top["residual"]) / 100 * top["g"] * 1e3
            cells += [f"{top['residual']:+.2f}", drop_text(top["drop"]), f"{drive:.2f}"]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def drop_text(drop):
    return "none" if math.isnan(drop) else f"{drop:.1f}"


def main():
    global RUN
    parser = argparse.ArgumentParser(description="Q control window of the ota cell alone, over the PMOS width of its pair.")
    parser.add_argument("--widths", type=float, nargs="+", default=PMOS_WIDTHS, help="PMOS-half widths of g3 and g6, um")
    parser.add_argument("--out", type=Path, help=f"folder for the decks and logs (default {RUN})")
    parser.add_argument("--record", type=Path, help="also write the printed table to this file")
    arguments = parser.parse_args()
    if arguments.out:
        RUN = arguments.out.resolve()

    jobs = [(corner, width) for width in arguments.widths for corner in CORNERS]
    with ThreadPoolExecutor(PROCESSES) as pool:
        found = list(pool.map(lambda job: run(*job), jobs))
    results = dict(zip(jobs, found))

    lines = [
        "Generated by sweeps/q_window.py (make q_window): schematic ota cell alone with vregq from a source, kit models, no mismatch.",
        "e is the real part of the differential output admittance at 100 MHz over g at vregq = vreg, inputs and outputs at the"
        " cell's trip point (negative is over-cancelled). drop is vreg - vregq at e = 0, and none means no null within"
        f" {DROP_SPAN[0] * 1e3:g} mV to {DROP_SPAN[1] * 1e3:g} mV. The NMOS halves of g3 and g6 stay as drawn,"
        " and the PMOS halves keep their drawn finger count, so every row stays inside the kit's 0.55 um to 1 um bin.",
        "",
    ] + table(results, arguments.widths)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.record:
        arguments.record.write_text(text)


if __name__ == "__main__":
    main()
