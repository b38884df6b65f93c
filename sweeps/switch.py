#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from haalf import kit  # noqa: E402

RUN = ROOT / "build" / "switch"
CELLS = [ROOT / "cells" / "tgate.spice", ROOT / "cells" / "rangebuf.spice"]
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
COMMON_MODES = (0.35, 0.55, 0.75)
SWING = 0.083
NODE_CAPS = (0.365e-12, 1.034e-12, 1.506e-12, 1.462e-12)
RANGE_CAPS = (0.548e-12, 1.550e-12, 2.259e-12, 2.193e-12)
RON_REQUIRED = (124.0, 44.0, 30.0, 31.0)
UNITS = (1, 3, 4, 4)
OFF_SHARE_LIMIT = 0.03
MIM_SIZES = (5.0, 10.0)
LOAD_UNITS = 2 * sum(UNITS)


def corner_header(corner, passives=True):
    # kit.model_header loads the nominal resistor and capacitor parameters at every corner, so the
    # corner's own files are swapped in here the way sign-off does, or the MIM would never move.
    text = kit.model_header(corner)
    limits = kit.corners()[corner]
    if passives and "res" in limits:
        text = text.replace("parameters_res_nom", f"parameters_res_{limits['res']}")
        text = text.replace("parameters_cap_nom", f"parameters_cap_{limits['cap']}")
    return text


def simulate(name, corner, netlist, control, expected, passives=True):
    deck = RUN / f"{name}_{corner}.cir"
    includes = "".join(f".include {cell}\n" for cell in CELLS)
    deck.write_text(
        f"{name} at {corner}\n{corner_header(corner, passives)}{includes}{netlist}\n"
        f".control\nset num_threads=1\n{control}\n.endc\n.end\n"
    )
    log = kit.run_ngspice(deck)
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match[1]] = match[2]
    values = {}
    for key in expected:
        try:
            values[key] = float(figures[key])
        except (KeyError, ValueError):
            raise RuntimeError(f"{deck.name}: no figure {key}") from None
        if not math.isfinite(values[key]):
            raise RuntimeError(f"{deck.name}: {key} = {figures[key]}")
    return values


# ON RESISTANCE
def on_resistance(corner):
    levels = COMMON_MODES + (COMMON_MODES[-1] + SWING,)
    netlist = ["ven en 0 {vdd}", "venn en_n 0 0", "vdd vdd 0 {vdd}"]
    control = ["ac lin 1 1k 1k"]
    names = []
    for index, level in enumerate(levels):
        netlist += [
            f"va{index} a{index} 0 dc {level} ac 1",
            f"vb{index} b{index} 0 dc {level}",
            f"x{index} a{index} b{index} en en_n vdd 0 tgate",
        ]
        control += [f"let ron{index} = 1/real(i(vb{index}))", f"echo ron{index} = $&ron{index}"]
        names.append(f"ron{index}")
    values = simulate("ron", corner, "\n".join(netlist), "\n".join(control), names)
    return {level: values[name] for level, name in zip(levels, names)}


# OFF CAPACITANCE
def off_capacitance(corner):
    # Each side drives its own unit in antiphase, and the far plates meet through node 1's range capacitor.
    netlist = ["ven en 0 0", "venn en_n 0 {vdd}", "vdd vdd 0 {vdd}"]
    control = ["ac lin 1 100meg 100meg"]
    names = []
    for index, level in enumerate(COMMON_MODES):
        netlist += [
            f"vp{index} p{index} 0 dc {level} ac 1",
            f"vn{index} n{index} 0 dc {level} ac 1 180",
            f"xp{index} p{index} fp{index} en en_n vdd 0 tgate",
            f"xn{index} n{index} fn{index} en en_n vdd 0 tgate",
            f"cr{index} fp{index} fn{index} {RANGE_CAPS[0]}",
        ]
        control += [f"let coff{index} = -imag(i(vp{index}))/(2*pi*100e6)", f"echo coff{index} = $&coff{index}"]
        names.append(f"coff{index}")
    values = simulate("coff", corner, "\n".join(netlist), "\n".join(control), names)
    return {level: values[name] for level, name in zip(COMMON_MODES, names)}


# RANGE BUFFER EDGES
def buffer_edges(corner):
    netlist = [
        "vdd vdd 0 {vdd}",
        "vload load 0 0.35",
        "vstep step 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)",
        "rdrive step slow 1k",
        "xbuf slow en en_n vdd 0 rangebuf",
    ]
    netlist += [f"xload{index} load load en en_n vdd 0 tgate" for index in range(LOAD_UNITS)]
    measures = {
        "en_rise": "trig v(en) val={lo} rise=1 targ v(en) val={hi} rise=1",
        "en_fall": "trig v(en) val={hi} fall=1 targ v(en) val={lo} fall=1",
        "en_n_fall": "trig v(en_n) val={hi} fall=1 targ v(en_n) val={lo} fall=1",
        "en_n_rise": "trig v(en_n) val={lo} rise=1 targ v(en_n) val={hi} rise=1",
        "delay_on": "trig v(slow) val={mid} rise=1 targ v(en) val={mid} rise=1",
        "delay_off": "trig v(slow) val={mid} fall=1 targ v(en) val={mid} fall=1",
    }
    control = ["save slow en en_n", "tran 5p 45n"]
    supply = float(kit.corners()[corner]["vdd"])
    for name, text in measures.items():
        text = text.format(lo=0.1 * supply, hi=0.9 * supply, mid=0.5 * supply)
        control += [f"meas tran {name} {text}", f"echo {name} = $&{name}"]
    return simulate("buffer", corner, "\n".join(netlist), "\n".join(control), list(measures))


# MIM UNIT
def mim(corner, passives=True):
    netlist = []
    control = ["ac lin 1 100meg 100meg"]
    names = []
    for index, side in enumerate(MIM_SIZES):
        netlist += [
            f"vt{index} t{index} 0 dc 0.5 ac 1",
            f"vb{index} b{index} 0 dc 0",
            f"xc{index} t{index} b{index} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}",
        ]
        control += [f"let cmim{index} = imag(i(vb{index}))/(2*pi*100e6)", f"echo cmim{index} = $&cmim{index}"]
        names.append(f"cmim{index}")
    values = simulate("mim" if passives else "mim_nominal", corner, "\n".join(netlist), "\n".join(control), names, passives)
    small, large = (values[name] for name in names)
    # fit C = area x ca + perimeter x cp through the two squares
    (a1, p1), (a2, p2) = ((side * side, 4 * side) for side in MIM_SIZES)
    per_perimeter = (small * a2 - large * a1) / (p1 * a2 - p2 * a1)
    per_area = (small - per_perimeter * p1) / a1
    return {"small": small, "large": large, "per_area": per_area, "per_perimeter": per_perimeter}


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule, ""])


def main():
    kit.write_spice_init(RUN)
    ron = {corner: on_resistance(corner) for corner in CORNERS}
    coff = {corner: off_capacitance(corner) for corner in CORNERS}
    edges = {corner: buffer_edges(corner) for corner in CORNERS}
    mims = {corner: (mim(corner), mim(corner, passives=False)) for corner in CORNERS}

    top = COMMON_MODES[-1] + SWING
    print("Unit on-resistance (ohm) by common mode")
    print(table(["Corner"] + [f"{level:.2f} V" for level in COMMON_MODES] + [f"{top:.2f} V"],
                [[corner] + [f"{ron[corner][level]:.1f}" for level in COMMON_MODES + (top,)] for corner in CORNERS]))

    print("Unit off capacitance, node side (fF) by common mode")
    print(table(["Corner"] + [f"{level:.2f} V" for level in COMMON_MODES],
                [[corner] + [f"{coff[corner][level] * 1e15:.2f}" for level in COMMON_MODES] for corner in CORNERS]))

    worst_ron = max(ron[corner][level] for corner in CORNERS for level in COMMON_MODES)
    worst_coff = max(max(values.values()) for values in coff.values())
    rows = []
    for node, (units, cap, required) in enumerate(zip(UNITS, NODE_CAPS, RON_REQUIRED), start=1):
        share = units * worst_coff / cap
        rows.append([node, units, f"{worst_ron / units:.1f}", f"{required:.0f}",
                     f"{units * worst_coff * 1e15:.1f}", f"{share * 100:.1f} %", f"{OFF_SHARE_LIMIT * 100:.0f} %"])
    print(f"Units per node side (worst Ron {worst_ron:.1f} ohm, worst off capacitance {worst_coff * 1e15:.2f} fF)")
    print(table(["Node", "Units", "Ron (ohm)", "Required", "Off (fF)", "Share", "Limit"], rows))

    print(f"Range buffer into {LOAD_UNITS} units (ns, edges 10 % to 90 %, delays from slow at 50 %)")
    keys = ["en_rise", "en_fall", "en_n_rise", "en_n_fall", "delay_on", "delay_off"]
    print(table(["Corner"] + keys, [[corner] + [f"{edges[corner][key] * 1e9:.2f}" for key in keys] for corner in CORNERS]))

    print("MIM unit (sky130_fd_pr__cap_mim_m3_1), fit of C = area x ca + perimeter x cp")
    rows = []
    for corner in CORNERS:
        values, nominal = mims[corner]
        rows.append([corner, f"{values['small'] * 1e15:.2f}", f"{values['small'] * 1e15 / 25:.3f}",
                     f"{values['large'] * 1e15:.2f}", f"{values['large'] * 1e15 / 100:.3f}",
                     f"{values['per_area'] * 1e15:.3f}", f"{values['per_perimeter'] * 1e15:.3f}",
                     f"{nominal['large'] * 1e15 / 100:.3f}"])
    print(table(["Corner", "5x5 (fF)", "per um2", "10x10 (fF)", "per um2", "ca (fF/um2)", "cp (fF/um)",
                 "nominal files, per um2"], rows))

if __name__ == "__main__":
    main()
