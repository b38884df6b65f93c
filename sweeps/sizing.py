import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# One BLAS thread, because two simulations already take the two cores that a sweep may use.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from haalf import kit, ladder

RUN = kit.ROOT / "build" / "ladder" / "sizing"
CELL = kit.ROOT / "sweeps" / "sizing_cell.spice"
FREQUENCY = 100e6
OMEGA = 2 * np.pi * FREQUENCY
BOLTZMANN = 1.380649e-23
SAMPLES = 20
SEED = 20261223
POPULATION = 100  # cells at the rails that the 20-sample search found, for less sampling error
MISMATCH_CORNERS = ("tt", "slow_cold")
NOMINAL_CORNERS = ("tt", "slow_cold", "slow_hot")
NOISE_CORNER = "slow_hot"
DISTORTION_CORNER = "fast_hot"
TOP_RAIL = 1.54  # 2.8 x 0.55 V
HEADROOM_LIMIT = 1.3  # g at the top rail at slow_cold over the tuned g; 1.27 reached only 120.8 MHz
DRAWN_LENGTH_N = 0.35
PMOS_LENGTH = 0.15

# NODE 1 PER SIDE
SOURCE_PIN = 100e-15
SWITCH_UNIT_OFF = 16.3e-15  # worst off capacitance of one tgate unit, node side
SWITCH_UNIT_G = 0.634e-3  # g up to which one unit meets its Ron at node 1 (131 ohm at 0.581 mS, 120 ohm a unit)
NODE_ONE_LIMIT = 435e-15  # node1_capacitance row, extracted core

# DRAWN WIRING PER SIDE
# Extracted lpf_core at tt, differential load per side (layout/wire_caps.py), and the node1 bench reading.
NODE_ONE_WIRE = 49.6e-15
OUTPUT_WIRE = 28.1e-15
NODE_ONE_EXTRACTED = 376.8e-15
NODE_ONE_READING_OFFSET = 2e-15  # the node1 bench reads this much low at 2 GHz

# DYNAMIC RANGE
NOISE_WEIGHT = 8.0  # cells, ladder noise weights integrated to fc
RANGE_LIMIT = 48.0  # dB
BENCH_RANGE = 49.49  # dB, signoff sim signoff/haalf.toml noise --corner slow_hot, extracted core

# DISTORTION
THD_LIMIT = -34.0  # dBc
BENCH_THD = -36.1  # dBc, signoff sim signoff/haalf.toml thd --corner fast_hot, extracted core
FULL_SCALE_SIDE = 50e-6  # A peak into each pin

# MISMATCH MODEL
COMMON_SIGMAS = (0.0131, 0.005)  # common residual from qtune: measured now, and the aim
NOMINAL_RESIDUAL = -0.0018  # residual with the Q loop closed, ota bench at tt
MODEL_SETS = 200
SPREADS = ("", "_population")  # cell sigma from the 20 samples, and from the 100 cells
NEEDED_SHARES = (0.5, 0.9)

# DRAWN CELL ON ITS BENCHES
# ota bench at tt with 20 samples, and the worst of the 20 tt samples of the pass bench on the extracted core.
# The bench's residual spread holds the common part, which is taken out for the per-cell figure.
BENCH_G_SIGMA = 0.0163
BENCH_RESIDUAL_SIGMA = 0.0213
BENCH_WORST = 1.53  # dB

# CANDIDATES
# name, g1 NMOS width (um), NMOS length (um), g3 and g6 NMOS width (um) or None, PMOS over NMOS width.
# The PMOS stays at 0.15 um because any longer one puts the slow_cold threshold sum over the top rail.
# g2, g4 and g5 scale with g1, and without a width of its own the pair is PAIR_MARGIN over the cell's
# plain cancellation.
PAIR_MARGIN = 1.10
CANDIDATES = (
    ("drawn", 14.0, 0.35, 8.1, 1.0),
    ("w14_ln035", 14.0, 0.35, None, 1.0),
    ("w10_ln035", 10.0, 0.35, None, 1.0),
    ("w16_ln035", 16.0, 0.35, None, 1.0),
    ("w17_ln035", 17.0, 0.35, None, 1.0),
    ("w20_ln035", 20.0, 0.35, None, 1.0),
    ("w14_ln042", 14.0, 0.42, None, 1.0),
    ("w12_ln050", 12.0, 0.50, None, 1.0),
    ("w14_ln050", 14.0, 0.50, None, 1.0),
    ("w10_ln070", 10.0, 0.70, None, 1.0),
    ("w12_ln035_p15", 12.0, 0.35, None, 1.5),
    ("w14_ln035_p15", 14.0, 0.35, None, 1.5),
    ("w15_ln040", 15.0, 0.40, None, 1.0),
    ("w14_ln045", 14.0, 0.45, None, 1.0),
    ("w12_ln050_p15", 12.0, 0.50, None, 1.5),
)


class SizingError(Exception):
    pass


# CELL NETLIST

def device_widths(text=None):
    """Width of each device of the ota cell, by instance name."""
    text = CELL.read_text() if text is None else text
    widths = {match[1]: float(match[2]) for match in re.finditer(r"^(x[np]\d) .*? w=(\S+)", text, re.M)}
    if len(widths) != 12:
        raise SizingError(f"the ota cell has {len(widths)} sized devices, not 12")
    return widths


def drawn_width():
    return device_widths()["xn1"]


def pair_width():
    return device_widths()["xn3"]


def scaled_cell(width, length_n, pair_width=None, text=None, pmos_ratio=1.0, pmos_pair_width=None):
    """The ota cell with g1, g2, g4 and g5 scaled from g1, g3 and g6 set to pair_width, and every NMOS at length_n.

    Every PMOS is pmos_ratio times as wide as the NMOS of its inverter, except that pmos_pair_width,
    where given, sets the PMOS halves of g3 and g6.
    """
    text = CELL.read_text() if text is None else text
    widths = device_widths(text)
    factor = width / widths["xn1"]
    pair_width = widths["xn3"] * factor if pair_width is None else pair_width
    lines = []
    changed = 0
    for line in text.splitlines():
        match = re.match(r"^((x[np](\d)) .*?sky130_fd_pr__(\w+)) w=(\S+) l=(\S+) .*?(\$.*)?$", line)
        if match:
            if match[3] in "36":
                device_width = pair_width
            else:
                device_width = float(match[5]) * factor
            if match[2][1] == "p":
                device_width *= pmos_ratio
                if match[3] in "36" and pmos_pair_width is not None:
                    device_width = pmos_pair_width
            device_width = round(device_width, 2)
            length = length_n if match[4] == "nfet_01v8_lvt" else float(match[6])
            if not re.search(r" nf=2\b", line):
                raise SizingError(f"{CELL.name}: {match[2]} is not drawn with two fingers")
            junction = round(0.25 * device_width, 4)  # two fingers, shared drain
            perimeter = round(device_width + 1, 3)
            line = (f"{match[1]} w={device_width:g} l={length:g} nf=2"
                    f" ad={junction:g} as={junction:g} pd={perimeter:g} ps={perimeter:g}")
            if match[7]:
                line += f"  {match[7]}"
            changed += 1
        lines.append(line)
    if changed != 12:
        raise SizingError(f"{CELL.name}: {changed} devices scaled, not 12")
    return "\n".join(lines) + "\n"


# ONE SIMULATION

def measured(name, index):
    # echo prints only the real part of a complex vector, so both parts are echoed
    return (f"let {name}{index} = -(i(vmp{index}) - i(vmn{index}))\n"
            f"let {name}r{index} = real({name}{index})\nlet {name}i{index} = imag({name}{index})\n"
            f"echo {name} {index} $&{name}r{index} $&{name}i{index}")


def deck_text(corner, cell_text, duts, seed, rail, rail_q, noise=False, swing=None):
    """Bias cell, DUTs on shared input and output sources, each DUT's output current on its own meters.

    Without mismatch the deck also holds node 1 as the ladder wires it (xdamp, x21 and x12, node 2 held)
    and reads its capacitance per side. With a swing it steps the DUT's input by plus and minus the
    swing and half of it for the odd part of its DC transfer.
    """
    lines = [f"ota sizing at {corner}", kit.model_header(corner, seed), cell_text,
             f"vreg vreg 0 {rail:.7f}", f"vregq vregq 0 {rail_q:.7f}",
             "xbias tripp tripn tripp tripn vreg vregq 0 ota",
             "vinp inp 0 dc 0.6 ac 0", "vinn inn 0 dc 0.6 ac 0",
             "voutp outp 0 dc 0.6 ac 0", "voutn outn 0 dc 0.6 ac 0"]
    for index in range(duts):
        lines += [f"xdut{index} inp inn op{index} on{index} vreg vregq 0 ota",
                  f"vmp{index} op{index} outp 0", f"vmn{index} on{index} outn 0"]
    node_one = seed is None
    if node_one:
        lines += ["vn1p n1p 0 dc 0.6 ac 0", "vn1n n1n 0 dc 0.6 ac 0",
                  "vn2p n2p 0 dc 0.6", "vn2n n2n 0 dc 0.6",
                  "xdamp n1p n1n n1p n1n vreg vregq 0 ota",
                  "x21 n2p n2n n1p n1n vreg vregq 0 ota",
                  "x12 n1n n1p n2p n2n vreg vregq 0 ota"]
    if noise:
        lines += ["hsensep sensep 0 vmp0 1", "hsensen sense sensep vmn0 -1"]
    holds = ["vinp", "vinn", "voutp", "voutn"] + (["vn1p", "vn2p", "vn1n", "vn2n"] if node_one else [])
    control = ["set num_threads=1", "op",
               "let tp = v(tripp)", "let tn = v(tripn)", 'set tp = "$&tp"', 'set tn = "$&tn"',
               "echo trip $tp $tn"]
    control += [f"alter {name} dc=${'tp' if name.endswith('p') else 'tn'}" for name in holds]
    control += ["alter vinp acmag=0.5", "alter vinn acmag=0.5", "alter vinn acphase=180",
                f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                "let yin = -(i(vinp) - i(vinn))", "let yinr = real(yin)", "let yini = imag(yin)",
                "echo input $&yinr $&yini"]
    control += [measured("g", index) for index in range(duts)]
    control += ["alter vinp acmag=0", "alter vinn acmag=0",
                "alter voutp acmag=0.5", "alter voutn acmag=0.5", "alter voutn acphase=180",
                f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    control += [measured("y", index) for index in range(duts)]
    control += ["alter voutp acmag=0", "alter voutn acmag=0"]
    if node_one:
        control += ["alter vn1p acmag=0.5", "alter vn1n acmag=0.5", "alter vn1n acphase=180",
                    f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                    "let yone = -(i(vn1p) - i(vn1n))", "let yonei = imag(yone)", "echo nodeone $&yonei",
                    "alter vn1p acmag=0", "alter vn1n acmag=0"]
    if noise:
        control += ["alter vinp acmag=1", "save all",
                    "noise v(sense) vinp lin 1 10e6 10e6", "let density = onoise_spectrum", "echo noise $&density",
                    "alter vinp acmag=0"]
    if swing is not None:
        for label, step in (("plus", swing), ("half", swing / 2), ("minushalf", -swing / 2), ("minus", -swing)):
            control += [f"let inp_now = $tp + {step:.7g}", f"let inn_now = $tn - {step:.7g}",
                        'set inp_now = "$&inp_now"', 'set inn_now = "$&inn_now"',
                        "alter vinp dc=$inp_now", "alter vinn dc=$inn_now", "op",
                        "let idiff = -(i(vmp0) - i(vmn0))", f"echo transfer {label} $&idiff"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def third_harmonic(transfer, swing):
    """HD3 in dB of a tone of the given peak swing through a DC transfer read at plus and minus swing and half of it."""
    if set(transfer) != {"plus", "half", "minushalf", "minus"} or swing <= 0:
        raise SizingError(f"the transfer needs four points and a positive swing, not {sorted(transfer)}")
    odd_full = (transfer["plus"] - transfer["minus"]) / 2
    odd_half = (transfer["half"] - transfer["minushalf"]) / 2
    cubic = (odd_full - 2 * odd_half) / (0.75 * swing**3)
    linear = (odd_full - cubic * swing**3) / swing
    if linear == 0:
        raise SizingError("the transfer has no linear part")
    return 20 * math.log10(max(abs(cubic) * swing**2 / (4 * abs(linear)), 1e-12))


def simulate(folder, corner, cell_text, duts, seed, rail, rail_q, noise=False, swing=None):
    kit.write_spice_init(folder)
    deck = folder / "point.sp"
    deck.write_text(deck_text(corner, cell_text, duts, seed, rail, rail_q, noise, swing))
    log = kit.run_ngspice(deck)
    g = np.full(duts, np.nan, dtype=complex)
    y = np.full(duts, np.nan, dtype=complex)
    found = {}
    transfer = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("g", "y"):
            (g if words[0] == "g" else y)[int(words[1])] = complex(float(words[2]), float(words[3]))
        elif len(words) == 3 and words[0] == "input":
            found["input"] = complex(float(words[1]), float(words[2]))
        elif len(words) == 2 and words[0] in ("noise", "nodeone"):
            found[words[0]] = float(words[1])
        elif len(words) == 3 and words[0] == "trip":
            found["trip"] = (float(words[1]), float(words[2]))
        elif len(words) == 3 and words[0] == "transfer":
            transfer[words[1]] = float(words[2])
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(y)) and "input" in found and "trip" in found):
        raise SizingError(f"{deck}: missing figures in the log")
    for wanted, name in ((noise, "noise"), (seed is None, "nodeone")):
        if wanted and name not in found:
            raise SizingError(f"{deck}: no {name} figure")
    trip = found["trip"]
    if not all(0.05 < value < rail - 0.05 for value in trip):
        raise SizingError(f"{deck}: trip point {trip} out of range at vreg {rail}")
    result = {"g": g.real, "residual": y.real / g.real, "cin": found["input"].imag / OMEGA / duts,
              "cout": float(np.mean(y.imag)) / OMEGA, "trip": trip}
    if "nodeone" in found:
        result["node_one_cells"] = found["nodeone"] / OMEGA
    if noise:
        temperature = kit.corners()[corner]["temp"] + 273.15
        result["gamma"] = abs(found["noise"]) ** 2 / (16 * BOLTZMANN * temperature * result["g"][0])
    if swing is not None:
        result["hd3"] = third_harmonic(transfer, swing)
    return result


# RAIL SEARCHES

def bracket_root(function, guess, low, high, span=0.06):
    """Root of an increasing function between low and high, searched first within span of the guess."""
    if guess is not None:
        below, above = max(low, guess - span), min(high, guess + span)
        if function(below) < 0 < function(above):
            return optimize.brentq(function, below, above, xtol=1e-5)
    return optimize.brentq(function, low, high, xtol=1e-5)


def settle(folder, corner, cell_text, duts, seed, target_g, rail_guess=None, drop_guess=0.015):
    """vreg for a mean g of target_g and vregq for a mean residual of zero, by alternating root searches.

    The Q rail is held as vreg less a drop of 0 to 100 mV, as the Q loop can only lower it.
    A cell that is not over-cancelled at zero drop stays at zero drop with its residual.
    """
    drop = drop_guess
    calls = 0

    def point(rail, drop_now):
        nonlocal calls
        calls += 1
        return simulate(folder, corner, cell_text, duts, seed, rail, rail - drop_now)

    rail = rail_guess
    for _ in range(4):
        def g_error(rail_now):
            return np.log(np.mean(point(rail_now, drop)["g"]) / target_g)
        rail = bracket_root(g_error, rail, 0.9, TOP_RAIL + 0.2)

        def residual_mean(drop_now):
            return np.mean(point(rail, drop_now)["residual"])
        at_zero = residual_mean(0.0)
        if at_zero >= 0:
            new_drop = 0.0
        else:
            if residual_mean(0.1) <= 0:
                raise SizingError(f"{folder}: residual still negative 100 mV under vreg")
            new_drop = bracket_root(residual_mean, drop, 0.0, 0.1, span=0.01)
        settled = abs(new_drop - drop) < 1e-4
        drop = new_drop
        if settled:
            break

    result = point(rail, drop)
    if abs(np.mean(result["g"]) / target_g - 1) > 2e-3:
        raise SizingError(f"{folder}: rail search ended {np.mean(result['g']):.4g} S against {target_g:.4g} S")
    result.update(rail=rail, drop=drop, residual_at_zero_drop=float(at_zero), calls=calls)
    return result


# NODE 1 AND THE TUNED g

def switch_units(g):
    return max(1, math.ceil(g / SWITCH_UNIT_G - 1e-9))


def node_one(cells, g, units=None):
    """Capacitance of node 1 per side from its three cells, the range switches, the drawn wiring and the source pin."""
    units = switch_units(g) if units is None else units
    return cells + units * SWITCH_UNIT_OFF + NODE_ONE_WIRE + SOURCE_PIN


def tuned_g(capacitance):
    return 2 * np.pi * FREQUENCY * capacitance / ladder.TIME_CONSTANTS[0]


def nominal(folder, corner, cell_text, g_guess, rail_guess=None, noise=False, units=None):
    """The cell without mismatch at the g that its own node 1 sets, found by fixed-point steps.

    Without a unit count, the fewest node-1 switch units whose Ron still holds at the tuned g are taken.
    """
    rail, drop = rail_guess, 0.015
    for count in ([units] if units else range(1, 5)):
        g = g_guess
        for step in range(6):
            result = settle(folder / f"units{count}_step{step}", corner, cell_text, 1, None, g, rail, drop)
            rail, drop = result["rail"], result["drop"]
            g_next = tuned_g(node_one(result["node_one_cells"], g, count))
            if abs(g_next / g - 1) < 2e-3:
                break
            g = g_next
        else:
            raise SizingError(f"{folder}: tuned g did not settle")
        if units or switch_units(g) <= count:
            break
    else:
        raise SizingError(f"{folder}: four node-1 switch units do not reach the tuned g")
    if noise:
        result.update(simulate(folder / "noise", corner, cell_text, 1, None, result["rail"],
                               result["rail"] - result["drop"], noise=True))
    result["target_g"] = g
    result["units"] = count
    result["node_one"] = node_one(result["node_one_cells"], g, count)
    return result


def plain_cancellation(folder, width, length_n, target_g, pmos_ratio=1.0):
    """Pair width (um) at which the residuals of slow_cold and fast_hot at vregq = vreg centre on zero.

    The residual is close to linear in the pair width, so two widths are enough.
    """
    trial = (0.50 * width, 0.56 * width)
    centre = []
    for pair in trial:
        cell_text = scaled_cell(width, length_n, pair, pmos_ratio=pmos_ratio)
        residuals = []
        for corner in ("slow_cold", "fast_hot"):
            # brentq returns one of the rails it tried, so the cell's residual there is kept from that run.
            runs = {}

            def g_error(rail, corner=corner, runs=runs):
                runs[rail] = simulate(folder / f"{corner}_{pair:g}", corner, cell_text, 1, None, rail, rail)
                return np.log(runs[rail]["g"][0] / target_g)
            rail = optimize.brentq(g_error, 0.9, TOP_RAIL + 0.2, xtol=1e-4)
            residuals.append(runs[rail]["residual"][0])
        centre.append(np.mean(residuals))
    slope = (centre[1] - centre[0]) / (trial[1] - trial[0])
    if slope >= 0:
        raise SizingError(f"{folder}: a wider pair does not lower the residual")
    return trial[0] - centre[0] / slope


def candidate(name, width, length_n, pair_width=None, pmos_ratio=1.0):
    folder = RUN / name
    g_guess = tuned_g(node_one(2 * (3.0e-15 + 5.1e-15) * width * (1 + 0.6 * (length_n - 0.35)), 0.6e-3))
    figures = {"name": name, "width": width, "length_n": length_n, "pmos_ratio": pmos_ratio}

    # CROSS-COUPLED PAIR
    plain = plain_cancellation(folder / "pair", width, length_n, g_guess, pmos_ratio)
    figures["plain_pair"] = plain
    figures["pair_width"] = round(PAIR_MARGIN * plain if pair_width is None else pair_width, 2)
    cell_text = scaled_cell(width, length_n, figures["pair_width"], pmos_ratio=pmos_ratio)

    # NOMINAL CELL
    rail = None
    units = None
    for corner in NOMINAL_CORNERS:
        result = nominal(folder / f"{corner}_nominal", corner, cell_text, g_guess, rail,
                         noise=corner == NOISE_CORNER, units=units)
        figures[corner] = {key: (float(value[0]) if isinstance(value, np.ndarray) else value)
                           for key, value in result.items()}
        g_guess, rail, units = result["target_g"], result["rail"], result["units"]

    # HEADROOM
    slow = figures["slow_cold"]
    top = simulate(folder / "headroom", "slow_cold", cell_text, 1, None, TOP_RAIL, TOP_RAIL - slow["drop"])
    figures["headroom"] = float(top["g"][0]) / figures["tt"]["target_g"]

    # DISTORTION AND THE FAST CORNER
    target = figures["tt"]["target_g"]
    fast = settle(folder / f"{DISTORTION_CORNER}_nominal", DISTORTION_CORNER, cell_text, 1, None, target,
                  figures["tt"]["rail"] - 0.2)
    swing = FULL_SCALE_SIDE / target
    figures[DISTORTION_CORNER] = {
        "rail": fast["rail"], "drop": fast["drop"], "residual_at_zero_drop": fast["residual_at_zero_drop"],
        "hd3": simulate(folder / "distortion", DISTORTION_CORNER, cell_text, 1, None, fast["rail"],
                        fast["rail"] - fast["drop"], swing=swing)["hd3"],
    }

    # MISMATCH
    for corner in MISMATCH_CORNERS:
        point = figures[corner]
        result = settle(folder / f"{corner}_mismatch", corner, cell_text, SAMPLES, SEED, point["target_g"],
                        point["rail"], point["drop"])
        point.update(
            g_sigma=float(np.std(result["g"], ddof=1) / np.mean(result["g"])),
            residual_sigma=float(np.std(result["residual"], ddof=1)),
            mismatch_rail=result["rail"], mismatch_drop=result["drop"],
        )
        population = simulate(folder / f"{corner}_population", corner, cell_text, POPULATION, SEED + 1,
                              result["rail"], result["rail"] - result["drop"])
        point["g_sigma_population"] = float(np.std(population["g"], ddof=1) / np.mean(population["g"]))
        point["residual_sigma_population"] = float(np.std(population["residual"], ddof=1))
    return figures


def attempt(entry):
    """One candidate's figures, or its name and the reason why its runs stopped."""
    try:
        return candidate(*entry)
    except (SizingError, RuntimeError, ValueError) as error:
        return {"name": entry[0], "failed": str(error).splitlines()[0]}


# PREDICTIONS

def dynamic_range(g, gamma, temperature):
    noise = math.sqrt(NOISE_WEIGHT * 16 * BOLTZMANN * temperature * gamma * g * FREQUENCY)
    return 20 * math.log10(100e-6 / math.sqrt(2) / noise)


def wiring_room(node_one_capacitance, range_db):
    """Node-1 capacitance per side that can still be added before the dynamic range falls to its limit."""
    return node_one_capacitance * (10 ** ((range_db - RANGE_LIMIT) / 10) - 1)


def model_ladder(point, nominal_residual=NOMINAL_RESIDUAL):
    """The ladder from the cell's nominal figures, node 1 as measured, C2 to C4 sized for the tuned g."""
    g, cin, cout = point["target_g"], point["cin"], point["cout"]
    cell = ladder.Cell(g=g, go=0.0, cin=cin, cout=cout)
    totals = [tau * g / (2 * np.pi * FREQUENCY) for tau in ladder.TIME_CONSTANTS]
    parasitic = (2 * cin + 2 * cout + SOURCE_PIN, 2 * cin + 2 * cout, 2 * cin + 2 * cout, 2 * cin + cout)
    node_capacitance = [total - part for total, part in zip(totals, parasitic)]
    # The cells' own Cin and Cout count xdamp's gate-drain capacitance, which its tied input and output
    # short out, so node 1 is set from the measured node rather than from the sum.
    node_capacitance[0] = point["node_one"] - parasitic[0]
    if min(node_capacitance) < 0:
        raise SizingError(f"node capacitances {node_capacitance} leave no room for the cells")
    return ladder.uniform_ladder(cell, node_capacitance, output_capacitance=OUTPUT_WIRE,
                                 common_residual=nominal_residual)


def predict(figures, offset, sets):
    hot = figures[NOISE_CORNER]
    temperature = kit.corners()[NOISE_CORNER]["temp"] + 273.15
    figures["range"] = dynamic_range(hot["target_g"], hot["gamma"], temperature) + offset
    figures["wiring_room"] = wiring_room(hot["node_one"], figures["range"])
    figures["node_one_fits"] = bool(figures["tt"]["node_one"] <= NODE_ONE_LIMIT)
    figures["eligible"] = bool(figures["node_one_fits"] and figures["range"] >= RANGE_LIMIT
                               and figures["headroom"] >= HEADROOM_LIMIT)

    filter_ = model_ladder(figures["tt"])
    _, tuned = ladder.tune(filter_)
    figures["nominal_error"] = float(ladder.passband_error(tuned))
    # The worse of the two mismatch corners stands for every corner.
    figures["predictions"] = []
    for spread in SPREADS:
        sigma_g = max(figures[corner][f"g_sigma{spread}"] for corner in MISMATCH_CORNERS)
        sigma_residual = max(figures[corner][f"residual_sigma{spread}"] for corner in MISMATCH_CORNERS)
        for common in COMMON_SIGMAS:
            worsts = ladder.mismatch_run(filter_, sigma_g, sigma_residual, common, sets=sets)
            median, share = ladder.mismatch_summary(worsts)
            figures["predictions"].append({"spread": spread, "sigma_g": sigma_g, "sigma_residual": sigma_residual,
                                           "common": common, "median": median, "share": share})
    return figures


def range_offset(drawn):
    """Noise bench less the formula, for the drawn cell with the one node-1 switch unit of the drawn core."""
    hot = drawn[NOISE_CORNER]
    temperature = kit.corners()[NOISE_CORNER]["temp"] + 273.15
    bench_g = tuned_g(node_one(hot["node_one_cells"], hot["target_g"], units=1))
    return BENCH_RANGE - dynamic_range(bench_g, hot["gamma"], temperature)


def choose(results, prediction=0):
    """The eligible candidate with the lowest median worst of 20 under the given common residual, or None."""
    eligible = [figures for figures in results if figures["eligible"]]
    if not eligible:
        return None
    return min(eligible, key=lambda figures: figures["predictions"][prediction]["median"])


def sigma_needed(filter_, common, sets, share=0.5, low=0.002, high=0.03):
    """Per-cell sigma of g and residual at which the given share of sets has all 20 samples within 1 dB.

    None if even the lowest sigma misses, because the common residual alone takes the error over 1 dB.
    """
    def passing(sigma):
        worsts = ladder.mismatch_run(filter_, sigma, sigma, common, sets=sets)
        return ladder.mismatch_summary(worsts)[1] >= share

    if not passing(low):
        return None
    for _ in range(8):
        middle = (low + high) / 2
        if passing(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


# TABLES

def both(f, key, scale=100, digits=2):
    return " / ".join(f"{f[corner][key] * scale:.{digits}f}" for corner in MISMATCH_CORNERS)


def prediction(f, spread, common):
    found = next(entry for entry in f["predictions"] if entry["spread"] == spread and entry["common"] == common)
    return f"{found['median']:.2f} ({found['share']:.2f})"


def tables(results):
    cell = [
        ("g1 NMOS / PMOS W (um)", lambda f: f"{f['width']:g} / {f['width'] * f['pmos_ratio']:g}"),
        ("NMOS L (um)", lambda f: f"{f['length_n']:g}"),
        ("g1 gate area NMOS / PMOS (um2)",
         lambda f: f"{f['width'] * f['length_n']:.1f} / {f['width'] * f['pmos_ratio'] * PMOS_LENGTH:.1f}"),
        ("g3, g6 NMOS W (um)", lambda f: f"{f['pair_width']:g}"),
        ("node 1 per side, tt (fF)", lambda f: f"{f['tt']['node_one'] * 1e15:.0f}"),
        ("node-1 switch units", lambda f: f"{f['tt']['units']}"),
        ("tuned g, tt (mS)", lambda f: f"{f['tt']['target_g'] * 1e3:.3f}"),
        ("vreg tt / slow_cold (V)", lambda f: f"{f['tt']['rail']:.3f} / {f['slow_cold']['rail']:.3f}"),
        ("headroom at 1.54 V", lambda f: f"{f['headroom']:.2f}"),
    ]
    spread = [
        (f"g sigma, {SAMPLES} samples (%)", lambda f: both(f, "g_sigma")),
        (f"residual sigma, {SAMPLES} samples (% of g)", lambda f: both(f, "residual_sigma")),
        (f"g sigma, {POPULATION} cells (%)", lambda f: both(f, "g_sigma_population")),
        (f"residual sigma, {POPULATION} cells (% of g)", lambda f: both(f, "residual_sigma_population")),
    ]
    limits = [
        ("gamma", lambda f: f"{f[NOISE_CORNER]['gamma']:.2f}"),
        ("dynamic range (dB)", lambda f: f"{f['range']:.2f}"),
        ("node-1 room at 48 dB (fF)", lambda f: f"{f['wiring_room'] * 1e15:.0f}"),
        ("cell HD3, fast_hot (dBc)", lambda f: f"{f[DISTORTION_CORNER]['hd3']:.1f}"),
        ("THD margin (dB)", lambda f: f"{f['thd_margin']:.1f}"),
        ("node 1, 48 dB, headroom", lambda f: "met" if f["eligible"] else "missed"),
    ]
    error = [("no mismatch (dB)", lambda f: f"{f['nominal_error']:.2f}")]
    for source in SPREADS:
        label = f"{SAMPLES} samples" if not source else f"{POPULATION} cells"
        for common in COMMON_SIGMAS:
            error.append((f"{label}, common {common * 100:g} %",
                          lambda f, source=source, common=common: prediction(f, source, common)))
    return (("Cell, node 1 and rail", cell),
            ("Spread, tt / slow_cold", spread),
            ("Dynamic range at slow_hot, THD at fast_hot", limits),
            ("Passband error, median worst of 20 samples (share of sets within 1 dB)", error))


def print_table(columns, results):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Cell")
    for label, _ in columns:
        print(f"     - {label}")
    for figures in results:
        print(f"   * - {figures['name']}")
        for _, value in columns:
            print(f"     - {value(figures)}")
    print()


def print_needed(needed, sets):
    print(f"Generated by sweeps/sizing.py (ladder model of the drawn cell, {sets} model sets of {SAMPLES} samples).")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - common residual sigma (% of g)")
    for share in NEEDED_SHARES:
        print(f"     - per-cell sigma for {share:g} of sets within 1 dB (%)")
    for common, sigmas in needed:
        print(f"   * - {common * 100:g}")
        for sigma in sigmas:
            print(f"     - {'none' if sigma is None else f'{sigma * 100:.2f}'}")


def main():
    global RUN
    parser = argparse.ArgumentParser(description="Transconductor sizing against mismatch, dynamic range and node-1 room")
    parser.add_argument("--out", type=Path, help=f"folder for decks and logs (default {RUN})")
    parser.add_argument("--sets", type=int, default=MODEL_SETS, help="sets of 20 samples for each model prediction")
    parser.add_argument("--only", nargs="*", help="candidate names")
    parser.add_argument("--reuse", action="store_true", help="take the transistor figures of the last run")
    arguments = parser.parse_args()
    if arguments.out:
        RUN = arguments.out.resolve()

    # TRANSISTOR RUNS
    saved = RUN / "transistors.json"
    if arguments.reuse:
        results = json.loads(saved.read_text())
    else:
        chosen = [entry for entry in CANDIDATES if not arguments.only or entry[0] in arguments.only]
        if "drawn" not in [entry[0] for entry in chosen]:
            raise SizingError("the drawn cell must be among the candidates to calibrate the dynamic range")
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(attempt, chosen))
        RUN.mkdir(parents=True, exist_ok=True)
        saved.write_text(json.dumps(results, indent=1, default=float))

    failed = [figures for figures in results if "failed" in figures]
    results = [figures for figures in results if "failed" not in figures]
    drawn = next((figures for figures in results if figures["name"] == "drawn"), None)
    if drawn is None:
        raise SizingError("the drawn cell did not finish, and the dynamic range has no calibration")
    if ((drawn["width"], drawn["length_n"], drawn["pair_width"], drawn["pmos_ratio"])
            != (drawn_width(), DRAWN_LENGTH_N, pair_width(), 1.0)):
        raise SizingError(f"the drawn candidate no longer matches {CELL.name}")
    offset = range_offset(drawn)
    for figures in results:
        figures["thd_margin"] = THD_LIMIT - (BENCH_THD + figures[DISTORTION_CORNER]["hd3"]
                                             - drawn[DISTORTION_CORNER]["hd3"])
        predict(figures, offset, arguments.sets)

    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / "results.json").write_text(json.dumps(results, indent=1, default=float))
    print(f"Generated by sweeps/sizing.py (schematic ota cells, kit models, {SAMPLES} mismatch samples with seed "
          f"{SEED}, {POPULATION} cells with seed {SEED + 1}, {arguments.sets} model sets of {SAMPLES} samples).")
    print()
    for title, columns in tables(results):
        print(f"{title}:")
        print()
        print_table(columns, results)
    print(f"Dynamic range offset from the formula to the noise bench: {offset:+.2f} dB.")
    for figures in failed:
        print(f"{figures['name']} did not finish: {figures['failed']}")
    by_parts = node_one(drawn["tt"]["node_one_cells"], drawn["tt"]["target_g"], units=1)
    drawn_extracted = by_parts - NODE_ONE_EXTRACTED - NODE_ONE_READING_OFFSET
    print(f"Drawn cell, node 1 by parts with one switch unit against the extracted node1 reading at tt: "
          f"{drawn_extracted * 1e15:+.1f} fF.")
    print(f"Plain cancellation of the drawn cell: g3 and g6 of {drawn['plain_pair']:.2f} um, "
          f"{drawn['plain_pair'] / drawn['width']:.3f} of g1.")
    print()
    chosen = choose(results)
    if chosen is None:
        print("No candidate meets node 1, the dynamic range and the headroom together.")
    else:
        print(f"Chosen: {chosen['name']} (g1 {chosen['width']:g} / {chosen['length_n']:g} um, "
              f"g3 and g6 {chosen['pair_width']:g} um).")
    print()
    filter_ = model_ladder(drawn["tt"])
    per_cell = math.sqrt(BENCH_RESIDUAL_SIGMA**2 - COMMON_SIGMAS[0] ** 2)
    worsts = ladder.mismatch_run(filter_, BENCH_G_SIGMA, per_cell, COMMON_SIGMAS[0], sets=arguments.sets)
    median, share = ladder.mismatch_summary(worsts)
    print(f"Drawn cell with the ota bench's spread (g {BENCH_G_SIGMA * 100:.2f} %, residual {per_cell * 100:.2f} % "
          f"per cell, common {COMMON_SIGMAS[0] * 100:g} %): median worst of {SAMPLES} {median:.2f} dB, "
          f"sets passing {share:.2f}, against {BENCH_WORST:.2f} dB from the pass bench.")
    print()
    sets = arguments.sets // 2
    needed = [(common, [sigma_needed(filter_, common, sets, share) for share in NEEDED_SHARES])
              for common in (0.0,) + COMMON_SIGMAS]
    print_needed(needed, sets)


if __name__ == "__main__":
    main()
