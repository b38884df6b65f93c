import re
from pathlib import Path

import numpy as np

from haalf import kit, raw

POINT = 100e6  # Hz, where the cell and the nodes are read
CORE_PORTS = ("inp", "inn", "outp", "outn", "en", "en_n", "vreg", "vregq", "vdd", "vss")
INNER_NODES = ("n2p", "n2n", "n3p", "n3n", "n4p", "n4n", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "r4p", "r4n")
SWITCH_GATES = {"en", "en_n"}
# Nodes 1 to 4 and OUT, each as its p and n net of the core, and the range capacitors' far plates.
NODE_NETS = (("inp", "inn"), ("n2p", "n2n"), ("n3p", "n3n"), ("n4p", "n4n"), ("outp", "outn"))
RANGE_NETS = (("r1p", "r1n"), ("r2p", "r2n"), ("r3p", "r3n"), ("r4p", "r4n"))


class CharacterisationError(Exception):
    pass


def _run(folder, name, lines):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([f"haalf model {name}", *lines, ".end", ""]))
    try:
        kit.run_ngspice(deck, timeout=1800)
    except RuntimeError as error:
        raise CharacterisationError(str(error)) from None


def _read(folder, name, plot):
    path = Path(folder) / name
    if not path.exists():
        raise CharacterisationError(f"{path} was not written")
    return raw.read_raw(path).plot(plot)


# CELL

def cell_parameters(folder, includes, vreg, vregq, point=POINT, bias=None):
    """Two-port figures of one cell per side at the given rails, and its output noise.

    The cell's ports sit on ideal sources at the trip point of a bias cell,
    where the ladder's nodes sit, or at bias (inp, inn, outp, outn in V) when
    given. Returns g, go, cin, cout, cf, cr (S and F per side), the
    differential short-circuit output noise in A/rtHz over frequency, and
    the trip point.
    """
    lines = list(includes) + [
        f"vreg vreg 0 {vreg:.6f}",
        f"vregq vregq 0 {vregq:.6f}",
        "xbias tripp tripn tripp tripn vreg vregq 0 ota",
        "vinp inp 0 dc 0.6 ac 0",
        "vinn inn 0 dc 0.6 ac 0",
        "voutp outp 0 dc 0.6 ac 0",
        "voutn outn 0 dc 0.6 ac 0",
        "xdut inp inn outp outn vreg vregq 0 ota",
        "hsensep sensep 0 voutp 1",
        "hsensen sense sensep voutn -1",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write trip.raw v(tripp) v(tripn)",
        "let tp = v(tripp)",
        "let tn = v(tripn)",
        'set tp = "$&tp"',
        'set tn = "$&tn"',
        *([f"alter {source} dc={level:.6f}" for source, level in zip(("vinp", "vinn", "voutp", "voutn"), bias)]
          if bias is not None else
          ["alter vinp dc=$tp", "alter vinn dc=$tn", "alter voutp dc=$tp", "alter voutn dc=$tn"]),

        "* FORWARD",
        "alter vinp acmag=0.5",
        "alter vinn acmag=0.5",
        "alter vinn acphase=180",
        f"ac lin 1 {point:g} {point:g}",
        "write forward.raw i(vinp) i(vinn) i(voutp) i(voutn)",

        "* REVERSE",
        "alter vinp acmag=0",
        "alter vinn acmag=0",
        "alter voutp acmag=0.5",
        "alter voutn acmag=0.5",
        "alter voutn acphase=180",
        f"ac lin 1 {point:g} {point:g}",
        "write reverse.raw i(vinp) i(vinn) i(voutp) i(voutn)",

        "* NOISE",
        "* Inputs and outputs sit on ideal sources, so only the cell's devices reach v(sense).",
        "alter voutp acmag=0",
        "alter voutn acmag=0",
        "alter vinp acmag=1",
        "noise v(sense) vinp dec 10 10k 1g",
        "setplot previous",  # noise leaves the integrated plot current, after the spectrum
        "write noise.raw onoise_spectrum",
        ".endc",
    ]
    for name in ("trip.raw", "forward.raw", "reverse.raw", "noise.raw"):
        (Path(folder) / name).unlink(missing_ok=True)
    _run(folder, "cell", lines)

    trip = _read(folder, "trip.raw", "operating point")
    tripp, tripn = float(trip["v(tripp)"][0].real), float(trip["v(tripn)"][0].real)
    if not (0.05 < tripp < vreg - 0.05 and 0.05 < tripn < vreg - 0.05):
        raise CharacterisationError(f"trip point {tripp:.3f} V, {tripn:.3f} V is outside the rail of {vreg:.3f} V")

    omega = 2 * np.pi * point
    forward = _read(folder, "forward.raw", "ac analysis")
    reverse = _read(folder, "reverse.raw", "ac analysis")

    # Source currents are what the cell delivers into each port, per unit differential drive.
    into_output = complex(forward["i(voutp)"][0] - forward["i(voutn)"][0])
    into_input = complex(forward["i(vinp)"][0] - forward["i(vinn)"][0])
    back_into_input = complex(reverse["i(vinp)"][0] - reverse["i(vinn)"][0])
    back_into_output = complex(reverse["i(voutp)"][0] - reverse["i(voutn)"][0])
    cell = {
        "g": -into_output.real,
        "go": -back_into_output.real,
        "cin": -into_input.imag / omega,
        "cout": -back_into_output.imag / omega,
        "cf": into_output.imag / omega,
        "cr": back_into_input.imag / omega,
    }
    if not cell["g"] > 0:
        raise CharacterisationError(f"cell g of {cell['g']:g} S at vreg {vreg:.3f} V is not a transconductance")

    noise = _read(folder, "noise.raw", "noise spectral density curves")
    spectrum = {"frequency": noise["frequency"].real.tolist(), "density": noise["onoise_spectrum"].real.tolist()}
    return cell, spectrum, (tripp, tripn)


# PASSIVE CORE

def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def passive_core(netlist_text, name="lpf_core_passive"):
    """The core's subcircuit with its transconductor devices left out and the inner nodes made ports.

    What stays is every capacitor, resistor and MIM device, and the range
    switches (transistors whose gate is en or en_n), so the subcircuit holds
    what the nodes carry besides the cells.
    """
    lines = _logical_lines(netlist_text)
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+lpf_core\s", line, re.I)]
    if len(starts) != 1:
        raise CharacterisationError(f"the netlist holds {len(starts)} subcircuits named lpf_core")
    ports = lines[starts[0]].split()[2:]
    if tuple(port.lower() for port in ports) != CORE_PORTS:
        raise CharacterisationError(f"lpf_core has ports {ports}, not {list(CORE_PORTS)}")
    body = []
    kept = switches = dropped = 0
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        if re.match(r"\.subckt\b", line, re.I):
            raise CharacterisationError("lpf_core has no .ends before the next subcircuit")
        words = line.split()
        if not words or line.startswith("*"):
            continue
        element = words[0][0].lower()
        if element in "cr":
            body.append(line)
            kept += 1
        elif element == "x" and "cap_mim" in line:
            body.append(line)
            kept += 1
        elif element == "x" and re.search(r"\bsky130_fd_pr__[np]fet_\w+", line):
            if len(words) < 6:
                raise CharacterisationError(f"unreadable transistor: {line}")
            if words[2].lower() in SWITCH_GATES:
                body.append(line)
                switches += 1
            else:
                dropped += 1
        else:
            raise CharacterisationError(f"no rule for this line of lpf_core: {line}")
    else:
        raise CharacterisationError("lpf_core has no .ends")
    if switches == 0 or dropped == 0 or kept == 0:
        raise CharacterisationError(f"lpf_core kept {kept} passives and {switches} switches and dropped {dropped} "
                                    "transconductor devices, which is no core")
    header = f".subckt {name} {' '.join(ports)} {' '.join(INNER_NODES)}"
    return "\n".join([header, *body, f".ends {name}"])


def node_matrix(folder, includes, core_text, levels, vdd, vreg, vregq, slow=0, point=POINT):
    """Capacitance matrix per side (F) of the passive core over nodes 1 to 4 and OUT, and its conductance.

    Each node pair is driven differentially in turn while the others are
    held, at the DC levels the filter gives them, so the columns are those
    of the admittance matrix. levels maps each net of NODE_NETS to volts. In
    the slow range the range capacitors' far plates (RANGE_NETS) are held
    and read as four more nodes, so the switches' channels come out as
    conductances and the range capacitors as capacitances, which hold at
    every frequency, where one reading of the node alone would fit them at
    one frequency only.
    """
    pairs = NODE_NETS + (RANGE_NETS if slow else ())
    nets = [net for pair in pairs for net in pair]
    missing = [net for net in nets if net not in levels]
    if missing:
        raise CharacterisationError(f"no DC level for {missing}")
    lines = list(includes) + [core_text,
                              f"vsupply vdd 0 {vdd:.6f}",
                              f"vreg vreg 0 {vreg:.6f}",
                              f"vregq vregq 0 {vregq:.6f}",
                              f"ven en 0 {slow * vdd:.6f}",
                              f"ven_n en_n 0 {(1 - slow) * vdd:.6f}"]
    lines += [f"vhold{net} {net} 0 dc {levels[net]:.6f} ac 0" for net in nets]
    lines += [f"xcore inp inn outp outn en en_n vreg vregq vdd 0 {' '.join(INNER_NODES)} lpf_core_passive",
              ".control", "set num_threads=1", "set filetype=binary", "op"]
    currents = " ".join(f"i(vhold{net})" for net in nets)
    for index, (positive, negative) in enumerate(pairs):
        lines += [f"alter vhold{positive} acmag=0.5", f"alter vhold{negative} acmag=0.5",
                  f"alter vhold{negative} acphase=180", f"ac lin 1 {point:g} {point:g}",
                  f"write node{index + 1}.raw {currents}",
                  f"alter vhold{positive} acmag=0", f"alter vhold{negative} acmag=0"]
    lines.append(".endc")
    for index in range(len(pairs)):
        (Path(folder) / f"node{index + 1}.raw").unlink(missing_ok=True)
    _run(folder, "nodes", lines)

    # The network draws -i(vhold) from each held net.
    admittance = np.zeros((len(pairs), len(pairs)), dtype=complex)
    for column in range(len(pairs)):
        plot = _read(folder, f"node{column + 1}.raw", "ac analysis")
        for row, (positive, negative) in enumerate(pairs):
            admittance[row, column] = -(plot[f"i(vhold{positive})"][0] - plot[f"i(vhold{negative})"][0])
    omega = 2 * np.pi * point
    return admittance.imag / omega, admittance.real
