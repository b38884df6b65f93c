import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# DEVICE RULES
SD = 0.5  # source and drain length, one contact column
ENDCAP = 0.13
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
STRIP = 0.23  # met1 over a contact column
COLUMN_GAP = 0.3

# ARRAY RULES
UNIT_GAP_X = 1.0
UNIT_GAP_Y = 2.2  # capm keeps 1.34 from the next row's met3 plate
SPINE = 1.0
SPINE_GAP = 1.5
VIA3_PITCH = 0.8

# CHANNEL
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.2
STUB = 0.5


def snap(value):
    return round(value / GRID) * GRID


# SPICE READER
def read_subckt(path, name):
    """Instances of one subcircuit: (instance, nets, model, parameters)."""
    lines, inside, found, ports = [], False, [], []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0].lower() == "x":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            found.append((words[0], nets[:-1], nets[-1], {key: float(value) for key, value in parameters.items()}))
    if not found:
        raise SystemExit(f"{path} has no .subckt {name}")
    return ports, found


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.DText(text, snap(x), snap(y)))

    # CONTACTS AND VIAS
    def contact_column(self, x, y0, y1):
        """licon, li, mcon and met1 along one source or drain from y0 to y1."""
        count = max(1, int((y1 - y0 - 0.12 - CONTACT) / LICON_PITCH) + 1)
        span = (count - 1) * LICON_PITCH
        middle = snap((y0 + y1) / 2)
        for index in range(count):
            self.square(LICON, x, middle - span / 2 + index * LICON_PITCH, CONTACT)
        self.box(LI, x - 0.085, middle - span / 2 - 0.2, x + 0.085, middle + span / 2 + 0.2)
        count = max(1, int((y1 - y0 - 0.2 - CONTACT) / MCON_PITCH) + 1)
        span = (count - 1) * MCON_PITCH
        for index in range(count):
            self.square(MCON, x, middle - span / 2 + index * MCON_PITCH, CONTACT)
        self.box(MET1, x - STRIP / 2, y0, x + STRIP / 2, y1)

    def poly_contact(self, x, y):
        self.box(POLY, x - 0.165, y - 0.175, x + 0.165, y + 0.175)
        self.square(LICON, x, y, CONTACT)
        self.square(NPC, x, y, CONTACT + 0.2)
        self.box(LI, x - 0.165, y - 0.125, x + 0.165, y + 0.125)
        self.square(MCON, x, y, CONTACT)
        self.box(MET1, x - STRIP / 2, y - 0.145, x + STRIP / 2, y + 0.145)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.square(MET1, x, y, 0.32)
        self.box(MET2, x - 0.25, y - 0.2, x + 0.25, y + 0.2)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.box(MET2, x - 0.25, y - 0.2, x + 0.25, y + 0.2)
        self.square(MET3, x, y, 0.5)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.5)
        self.square(MET4, x, y, 0.5)

    def tap_strip(self, x0, x1, y, kind):
        """Well or substrate tap under a met1 rail centred at y."""
        self.box(TAP, x0, y - 0.225, x1, y + 0.225)
        self.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y - 0.35, x1 + 0.125, y + 0.35)
        count = int((x1 - x0 - 0.24 - CONTACT) / LICON_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * LICON_PITCH / 2
        for index in range(count):
            self.square(LICON, start + index * LICON_PITCH, y, CONTACT)
        self.box(LI, x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
        count = int((x1 - x0 - 0.3 - CONTACT) / MCON_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * MCON_PITCH / 2
        for index in range(count):
            self.square(MCON, start + index * MCON_PITCH, y, CONTACT)

    # TRANSISTORS
    def fet(self, x0, y0, finger, length, fingers, poly_low, poly_high):
        """Diffusion, gates and contact columns; returns the x of each source and drain."""
        width = (fingers + 1) * SD + fingers * length
        self.box(DIFF, x0, y0, x0 + width, y0 + finger)
        columns = []
        for index in range(fingers + 1):
            x = x0 + index * (SD + length) + SD / 2
            columns.append(x)
            self.contact_column(x, y0, y0 + finger)
        for index in range(fingers):
            left = x0 + SD + index * (SD + length)
            self.box(POLY, left, poly_low, left + length, poly_high)
        return columns


def drawn_fingers(devices):
    """Devices written as one finger with m are drawn as m fingers of that width."""
    drawn = []
    for name, nets, model, parameters in devices:
        count = int(parameters.get("m", 1))
        if count > 1:
            if int(parameters.get("nf", 1)) != 1 or int(parameters.get("mult", count)) != count:
                raise SystemExit(f"{name}: a device with m must be one finger with mult equal to m")
            parameters = dict(parameters, w=parameters["w"] * count, nf=count)
        drawn.append((name, nets, model, parameters))
    return drawn


def fingers_of(parameters):
    fingers = int(parameters.get("nf", 2 if parameters["w"] >= 2 else 1))
    return fingers, parameters["w"] / fingers


# TRANSCONDUCTOR
def draw_ota(layout, devices):
    """One cell between the row's rails; returns the cell, its pin points and its outline."""
    cell = layout.create_cell("ota")
    draw = Drawing(layout, cell)
    pmos = [(name, nets, model, parameters) for name, nets, model, parameters in devices if "pfet" in model]
    columns = []
    rank = {"inp": 0, "outp": 1, "outn": 2, "inn": 3}
    for name, nets, model, parameters in pmos:
        drain, gate, source, _ = nets
        partner = next(device for device in devices if "nfet" in device[2] and device[1][:2] == [drain, gate])
        columns.append((drain != "outp", rank[gate], partner, (name, nets, model, parameters)))
    columns.sort(key=lambda column: column[:2])

    height_n = max(fingers_of(column[2][3])[1] for column in columns)
    height_p = max(fingers_of(column[3][3])[1] for column in columns)
    bar, track = (0.35, 0.70), {"outp": 1.15, "outn": 1.85}
    p_bottom = 2.6
    p_bar = (p_bottom - 0.38, p_bottom - 0.1)
    strap = (p_bottom - 0.4, p_bottom - 0.15)  # drains of the PMOS, clear of the sources' met1
    rail = {"vss": -height_n - 1.2, "vregq": p_bottom + height_p + 0.65, "vreg": p_bottom + height_p + 1.7}
    gates, drains, pins = {}, {}, {}

    x0 = 0.4
    for index, (_, _, (n_name, n_nets, _, n_par), (p_name, p_nets, _, p_par)) in enumerate(columns):
        n_fingers, n_finger = fingers_of(n_par)
        p_fingers, p_finger = fingers_of(p_par)
        if n_fingers != 2:
            raise SystemExit(f"{n_name} must be drawn as two fingers")
        if p_fingers % 2:
            raise SystemExit(f"{p_name} needs an even number of fingers, so both ends are sources")
        n_width = 3 * SD + 2 * n_par["l"]
        p_width = (p_fingers + 1) * SD + p_fingers * p_par["l"]
        width = max(n_width, p_width)

        # The NMOS, its gate contact and drain strip sit at the column's end nearest the cell's
        # middle, which keeps the output tracks short.
        n_x = x0 + width - n_width if index < len(columns) / 2 else x0
        p_x = x0 + (width - p_width) / 2
        n_columns = draw.fet(n_x, -n_finger, n_finger, n_par["l"], 2, -n_finger - ENDCAP, bar[1])
        p_columns = draw.fet(p_x, p_bottom, p_finger, p_par["l"], p_fingers, p_bar[0], p_bottom + p_finger + ENDCAP)

        # gate
        # The PMOS fingers end on their own bar under the diffusion, and one poly link joins it to
        # the NMOS bar. Fingers carried down the gap would add their poly to every node.
        link = n_x + SD
        draw.box(POLY, n_x + 0.115, bar[0], n_x + n_width - SD, bar[1])
        draw.box(POLY, link, bar[1], link + n_par["l"], p_bar[1])
        draw.box(POLY, min(p_x + SD, link), p_bar[0], max(p_x + p_width - SD, link + n_par["l"]), p_bar[1])
        gate_x = n_x + SD / 2
        draw.poly_contact(gate_x, sum(bar) / 2)
        draw.box(MET1, gate_x - STRIP / 2, bar[0] - 0.05, gate_x + STRIP / 2, strap[0] - 0.15)
        gates[n_nets[1]] = gates.get(n_nets[1], []) + [gate_x]

        # drains through the gap
        drain_x = n_columns[1]
        draw.box(MET1, drain_x - STRIP / 2, -n_finger, drain_x + STRIP / 2, strap[1])
        p_drains = p_columns[1::2]
        for x in p_drains:
            draw.box(MET1, x - STRIP / 2, strap[0], x + STRIP / 2, p_bottom + p_finger)
        ends = p_drains + [drain_x]
        draw.box(MET1, min(ends) - STRIP / 2, strap[0], max(ends) + STRIP / 2, strap[1])
        drains[n_nets[0]] = drains.get(n_nets[0], []) + [drain_x]

        # sources to the rails
        for x in (n_columns[0], n_columns[2]):
            draw.box(MET1, x - STRIP / 2, rail["vss"], x + STRIP / 2, -n_finger)
        source = p_nets[2]
        for x in p_columns[0::2]:
            top = rail["vreg"] if source == "vreg" else rail["vregq"] + 0.25
            draw.box(MET1, x - STRIP / 2, p_bottom + p_finger, x + STRIP / 2, top)
            if source != "vreg":
                draw.via1(x, rail["vregq"])
        x0 += width + COLUMN_GAP

    # OUTPUT TRACKS
    for net, y in track.items():
        points = drains.get(net, []) + gates.get(net, [])
        for x in points:
            draw.via1(x, y)
        draw.box(MET2, min(points) - 0.25, y - 0.2, max(points) + 0.25, y + 0.2)
        pins[net] = (drains[net][1], y)
    for net, y in (("inp", track["outn"]), ("inn", track["outp"])):
        x = gates[net][0]
        draw.via1(x, y)
        pins[net] = (x, y)
    for x, y in pins.values():
        draw.via2(x, y)

    width = x0 - COLUMN_GAP + 0.4
    extent = {"width": width, "height_n": height_n, "height_p": height_p, "p_bottom": p_bottom, "rail": rail, "bar": bar}
    return cell, pins, extent


def draw_ota_row(draw, origin_x, origin_y, width, extent):
    """Rails, taps, wells and implants shared by the cells of the row."""
    x0, x1 = origin_x - 1.0, origin_x + width + 1.0
    rail, height_n, height_p, p_bottom = extent["rail"], extent["height_n"], extent["height_p"], extent["p_bottom"]
    y = origin_y
    draw.box(MET1, x0, y + rail["vss"] - 0.4, x1, y + rail["vss"] + 0.4)
    draw.tap_strip(x0 + 0.3, x1 - 0.3, y + rail["vss"], "p")
    draw.box(MET1, x0, y + rail["vreg"] - 0.4, x1, y + rail["vreg"] + 0.4)
    draw.tap_strip(x0 + 0.3, x1 - 0.3, y + rail["vreg"], "n")
    draw.box(MET2, x0, y + rail["vregq"] - 0.25, x1, y + rail["vregq"] + 0.25)
    draw.box(NWELL, x0, y + p_bottom - 0.3, x1, y + rail["vreg"] + 0.6)
    draw.box(NSDM, x0, y - height_n - 0.2, x1, y + 0.2)
    draw.box(LVTN, x0, y - height_n - 0.3, x1, y + 0.3)
    draw.box(PSDM, x0, y + p_bottom - 0.2, x1, y + p_bottom + height_p + 0.2)
    return {name: y + value for name, value in rail.items()}


# TRANSMISSION GATES
def switch_rows(nmos, pmos):
    """Heights in the switch row, with the NMOS diffusion from y = 0."""
    n_fingers, n_finger = fingers_of(nmos)
    p_fingers, p_finger = fingers_of(pmos)
    if n_fingers != 2 or p_fingers != 1 or abs(nmos["l"] - pmos["l"]) > 1e-9:
        raise SystemExit("the switch is drawn as a two-finger NMOS and a one-finger PMOS of equal length")
    top = n_finger
    p_bottom = top + 2.9
    gate_top = p_bottom + p_finger + 0.15
    return {"top": top, "p": (p_bottom, p_bottom + p_finger), "gate_top": gate_top, "node_via": top + 1.9, "plate_via": -0.625,
            "en": top + 1.15, "en_n": gate_top + 0.8, "vdd": gate_top + 1.8, "vss": -1.8, "nwell": (p_bottom - 0.3, gate_top + 2.4)}


def draw_switch(draw, x0, nmos, pmos):
    """One gate; returns the x of its node and plate stubs."""
    row = switch_rows(nmos, pmos)
    top, gate_top = row["top"], row["gate_top"]
    p_bottom, p_finger = row["p"][0], row["p"][1] - row["p"][0]
    columns = draw.fet(x0, 0, top, nmos["l"], 2, -ENDCAP, top + 0.7)
    draw.box(POLY, x0 + 0.115, top + 0.35, x0 + 2 * SD + 2 * nmos["l"], top + 0.7)
    draw.poly_contact(x0 + SD / 2, top + 0.525)
    draw.box(MET1, x0 + SD / 2 - STRIP / 2, top + 0.3, x0 + SD / 2 + STRIP / 2, top + 1.45)
    draw.via1(x0 + SD / 2, top + 1.15)

    node_x, plate_x = columns[1], columns[2]
    p_columns = draw.fet(node_x - SD / 2, p_bottom, p_finger, pmos["l"], 1, p_bottom - ENDCAP, gate_top)
    gate_x = node_x + SD / 2 + pmos["l"] / 2
    draw.box(POLY, gate_x - 0.165, gate_top, gate_x + 0.165, gate_top + 0.35)
    draw.poly_contact(gate_x, gate_top + 0.175)
    draw.box(MET1, gate_x - STRIP / 2, gate_top + 0.03, gate_x + STRIP / 2, gate_top + 1.1)
    draw.via1(gate_x, gate_top + 0.8)

    # node side up, plate side down
    draw.box(MET1, node_x - STRIP / 2, top, node_x + STRIP / 2, p_bottom)
    draw.box(MET1, plate_x - STRIP / 2, top, plate_x + STRIP / 2, p_bottom)
    for x in (columns[0], columns[2]):
        draw.box(MET1, x - STRIP / 2, -0.8, x + STRIP / 2, 0)
    draw.box(MET1, columns[0] - STRIP / 2, -0.8, columns[2] + STRIP / 2, -0.45)

    # The 14 um fingers end more than 15 um from the rail's tap, so taps run beside them.
    for x in (x0 - 0.6, x0 + 3 * SD + 2 * nmos["l"] + 0.6):
        draw.box(TAP, x - 0.225, -1.8, x + 0.225, top)
        draw.box(PSDM, x - 0.35, -1.8, x + 0.35, top + 0.125)
        draw.contact_column(x, -1.4, top)
        draw.box(MET1, x - STRIP / 2, -1.8, x + STRIP / 2, top)
    draw.box(NSDM, x0 - 0.125, -0.125, x0 + 3 * SD + 2 * nmos["l"] + 0.125, top + 0.125)
    draw.box(LVTN, x0 - 0.18, -0.3, x0 + 3 * SD + 2 * nmos["l"] + 0.18, top + 0.3)
    for y in (row["node_via"], row["plate_via"]):
        draw.via1(node_x, y)
        draw.via2(node_x, y)
        draw.via3(node_x, y)
    assert abs(p_columns[1] - plate_x) < 1e-6
    return node_x


def draw_switch_row(draw, x0, x1, y, row):
    draw.box(MET1, x0, y + row["vss"] - 0.4, x1, y + row["vss"] + 0.4)
    draw.tap_strip(x0 + 0.3, x1 - 0.3, y + row["vss"], "p")
    draw.box(MET1, x0, y + row["vdd"] - 0.4, x1, y + row["vdd"] + 0.4)
    draw.tap_strip(x0 + 0.3, x1 - 0.3, y + row["vdd"], "n")
    for net in ("en", "en_n"):
        draw.box(MET2, x0, y + row[net] - 0.2, x1, y + row[net] + 0.2)
    draw.box(NWELL, x0, y + row["nwell"][0], x1, y + row["nwell"][1])
    draw.box(PSDM, x0, y + row["p"][0] - 0.2, x1, y + row["p"][1] + 0.2)


# MIM ARRAYS
def array_plan(units):
    """Rows of one array from the top: A and B halves in A B B A order inside a ring of dummies."""
    top_net, bottom_net = units[0][1]
    halves = {"a": [unit for unit in units if unit[1] == [top_net, bottom_net]],
              "b": [unit for unit in units if unit[1] == [bottom_net, top_net]]}
    if len(halves["a"]) != len(halves["b"]) or len(halves["a"]) % 2:
        raise SystemExit(f"{units[0][0]}: the two halves need an equal, even number of units")
    width = max(unit[3]["w"] for unit in units)
    length = max(unit[3]["l"] for unit in units)
    per_row = len(halves["a"]) // 2
    return top_net, bottom_net, width, length, per_row


def draw_array(draw, x_left, y_top, units):
    """Returns the array's width and the x of its two spines (first net's on the left)."""
    _, _, width, length, per_row = array_plan(units)
    pitch_x, pitch_y = width + UNIT_GAP_X, length + UNIT_GAP_Y
    first = x_left + SPINE + SPINE_GAP
    columns = [first + index * pitch_x for index in range(per_row + 2)]
    right = columns[-1] + width
    x_right = right + SPINE_GAP + SPINE
    kinds = ["dummy", "a", "b", "b", "a", "dummy"]
    rows = [y_top - 0.3 - length - index * pitch_y for index in range(len(kinds))]
    bottom = rows[-1] - 0.7

    def plate_vias(x, y):
        nx = max(1, int((width - 0.48) / VIA3_PITCH) + 1)
        ny = max(1, int((length - 0.48) / VIA3_PITCH) + 1)
        sx, sy = (width - 0.2 - (nx - 1) * VIA3_PITCH) / 2, (length - 0.2 - (ny - 1) * VIA3_PITCH) / 2
        for i in range(nx):
            for j in range(ny):
                draw.square(VIA3, x + sx + 0.1 + i * VIA3_PITCH, y + sy + 0.1 + j * VIA3_PITCH, 0.2)

    def spine_vias(x, y):
        for index in range(int((length + 0.6) / 0.6)):
            draw.square(VIA3, x, y - 0.4 + index * 0.6, 0.2)

    def dummy(x, y):
        draw.box(CAPM, x, y, x + width, y + length)
        plate_vias(x, y)
        draw.box(MET4, x, y - 0.62, x + width, y + length)
        count = max(1, int((width - 0.4) / 0.5))
        for index in range(count):
            draw.square(VIA3, x + width / 2 - (count - 1) * 0.25 + index * 0.5, y - 0.45, 0.2)

    for kind, y in zip(kinds, rows):
        strip_left, strip_right = columns[0] - 0.3, right + 0.3
        if kind == "b":
            strip_left = x_left
        if kind == "a":
            strip_right = x_right
        # The dummy rows hang on the two spines, one each, so that no plate floats and both sides carry the same load.
        if kind == "dummy" and y == rows[0]:
            strip_left = x_left
        elif kind == "dummy":
            strip_right = x_right
        draw.box(MET3, strip_left, y - 0.7, strip_right, y + length + 0.3)
        for column, x in enumerate(columns):
            if kind == "dummy" or column in (0, len(columns) - 1):
                dummy(x, y)
            else:
                draw.box(CAPM, x, y, x + width, y + length)
                nx = max(1, int((width - 0.48) / VIA3_PITCH) + 1)
                sx = (width - 0.2 - (nx - 1) * VIA3_PITCH) / 2
                for i in range(nx):
                    for j in range(2):
                        draw.square(VIA3, x + sx + 0.1 + i * VIA3_PITCH, y + length - 0.24 - j * 0.4, 0.2)
        if kind == "dummy":
            spine_vias(x_left + SPINE / 2 if y == rows[0] else x_right - SPINE / 2, y)
            continue
        active_left, active_right = columns[1], columns[-2] + width
        # The top plate is reached along its upper edge only, because met4 over the whole unit
        # couples to the other side's bottom plate in the extraction.
        draw.box(MET4, active_left, y + length - 0.82, active_right, y + length + 0.9)
        if kind == "a":
            draw.box(MET4, x_left, y + length + 0.4, active_left, y + length + 0.9)
            spine_vias(x_right - SPINE / 2, y)
        else:
            draw.box(MET4, active_right, y + length + 0.4, x_right, y + length + 0.9)
            spine_vias(x_left + SPINE / 2, y)
    return x_right - x_left, x_left + SPINE / 2, x_right - SPINE / 2, bottom


def unit_groups(instances):
    groups = {}
    for instance in instances:
        if "cap_mim" in instance[2]:
            groups.setdefault(frozenset(instance[1]), []).append(instance)
    return list(groups.values())


# TOP CELL
def build(out_path):
    ota_ports, ota_devices = read_subckt(ROOT / "cells/ota.spice", "ota")
    ota_devices = drawn_fingers(ota_devices)
    _, switch_devices = read_subckt(ROOT / "cells/tgate.spice", "tgate")
    _, core = read_subckt(ROOT / "cells/lpf_core.spice", "lpf_core")
    if any(instance[0].lower().startswith(("c", "r")) for instance in core):
        raise SystemExit("lpf_core.spice holds an ideal element")
    switch_nmos = next(device[3] for device in switch_devices if "nfet" in device[2])
    switch_pmos = next(device[3] for device in switch_devices if "pfet" in device[2])

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lpf_core")
    draw = Drawing(layout, top)
    ota_cell, ota_pins, ota = draw_ota(layout, ota_devices)

    cells = [instance for instance in core if instance[2] == "ota"]
    switches = [instance for instance in core if instance[2] == "tgate"]
    groups = unit_groups(core)
    order = ["xdamp", "x21", "x12", "x32", "x23", "x43", "x34", "xout"]
    cells.sort(key=lambda instance: order.index(instance[0]))

    # NODE SLICES
    def node_of(net):
        found = re.match(r"([a-z]+?)(\d?)([pn])$", net)
        return 1 if net in ("inp", "inn") else int(found.group(2)) if found and found.group(2) else None

    range_groups = {node_of(group[0][1][0]): group for group in groups if group[0][1][0].startswith("r")}
    node_groups = {node_of(group[0][1][0]): group for group in groups if not group[0][1][0].startswith("r")}
    switch_groups = {}
    for instance in switches:
        switch_groups.setdefault(node_of(instance[1][0]), []).append(instance)
    slice_cells = {1: order[0:3], 2: order[3:5], 3: order[5:7], 4: order[7:8]}

    def array_width(units):
        _, _, width, _, per_row = array_plan(units)
        return 2 * (SPINE + SPINE_GAP) + (per_row + 2) * width + (per_row + 1) * UNIT_GAP_X

    switch_pitch = 3.0
    y_switch = 0.0
    row = switch_rows(switch_nmos, switch_pmos)

    x = 4.0
    placements, arrays = {}, []
    array_top = y_switch + row["vss"] - 0.4 - 3.0
    bar_y = array_top + 1.2
    for node in (1, 2, 3, 4):
        start = x
        if node in node_groups:
            arrays.append(("node", node, x, node_groups[node]))
            x += array_width(node_groups[node]) + 3.0
        range_x = x
        arrays.append(("range", node, x, range_groups[node]))
        width = array_width(range_groups[node])
        group = sorted(switch_groups[node], key=lambda instance: (instance[1][0][-1] == "n", instance[0]))
        left = range_x + width / 2 - len(group) * switch_pitch / 2
        for index, instance in enumerate(group):
            placements[instance[0]] = (left + index * switch_pitch, instance)
        x = max(x + width, start + len(slice_cells[node]) * (ota["width"] + 1.0)) + 4.0
        for index, name in enumerate(slice_cells[node]):
            placements[name] = (start + index * (ota["width"] + 1.0), None)
    core_right = x

    # routing channel
    tracks_bottom = y_switch + row["nwell"][1] + 1.5
    track_y = {("1", "n"): tracks_bottom, ("1", "p"): tracks_bottom + TRACK_PITCH,
               ("0", "n"): tracks_bottom + 2 * TRACK_PITCH, ("0", "p"): tracks_bottom + 3 * TRACK_PITCH}

    def track_of(net):
        node = node_of(net) if net not in ("outp", "outn") else 5
        return track_y[("1" if node in (2, 4) else "0", net[-1])]

    y_ota = track_y[("0", "p")] + 1.5 + (-ota["rail"]["vss"] + 0.4)
    rails = draw_ota_row(draw, 0.0, y_ota, core_right, ota)
    draw_switch_row(draw, 0.0, core_right, y_switch, row)

    # PLACEMENT
    lands = []  # (net, x)
    for instance in cells:
        cell_x = placements[instance[0]][0]
        top.insert(db.DCellInstArray(ota_cell.cell_index(), db.DTrans(snap(cell_x), snap(y_ota))))
        for port, net in zip(ota_ports, instance[1]):
            if port in ota_pins:
                px, py = ota_pins[port]
                ty = track_of(net)
                draw.box(MET3, cell_x + px - STUB / 2, ty - 0.25, cell_x + px + STUB / 2, y_ota + py + 0.25)
                draw.via2(cell_x + px, ty)
                lands.append((net, cell_x + px))
    ota_stubs = [(x, track_of(net)) for net, x in lands]

    def land_from_below(net, x, y_from):
        ty = track_of(net)
        target = x
        for step in range(60):
            for candidate in (x + step * 0.5, x - step * 0.5):
                if all(abs(candidate - sx) > 1.3 or sy > ty + 0.1 for sx, sy in ota_stubs):
                    target = candidate
                    break
            else:
                continue
            break
        draw.box(MET4, x - STUB / 2, y_from, x + STUB / 2, ty + 0.3)
        draw.box(MET4, min(x, target) - STUB / 2, ty - 0.3, max(x, target) + STUB / 2, ty + 0.3)
        draw.via3(target, ty)
        draw.via2(target, ty)
        lands.append((net, target))

    bars = {}
    for name, (sx, instance) in placements.items():
        if instance is None:
            continue
        node_x = draw_switch(draw, sx, switch_nmos, switch_pmos)
        land_from_below(instance[1][0], node_x, y_switch + row["node_via"])
        draw.box(MET4, node_x - STUB / 2, bar_y, node_x + STUB / 2, y_switch + row["plate_via"])
        bars.setdefault(instance[1][1], []).append(node_x)

    for kind, _, ax, units in arrays:
        _, p_spine, n_spine, bottom = draw_array(draw, ax, array_top, units)
        p_net, n_net = array_plan(units)[:2]
        if kind == "node":
            for net, spine in ((p_net, p_spine), (n_net, n_spine)):
                draw.box(MET4, spine - SPINE / 2, bottom, spine + SPINE / 2, array_top)
                land_from_below(net, spine, array_top)
        else:
            for net, spine in ((p_net, p_spine), (n_net, n_spine)):
                points = bars[net] + [spine]
                draw.box(MET4, spine - SPINE / 2, bottom, spine + SPINE / 2, bar_y + 0.3)
                draw.box(MET4, min(points) - 0.25, bar_y - 0.3, max(points) + 0.25, bar_y + 0.3)

    # TRUNKS
    spans = {}
    for net, x in lands:
        spans.setdefault(net, []).append(x)
    spans["inp"].append(-2.0)
    spans["inn"].append(-2.0)
    spans["outp"].append(core_right + 2.0)
    spans["outn"].append(core_right + 2.0)
    for net, points in spans.items():
        for other, others in spans.items():
            if other != net and track_of(other) == track_of(net) and min(others) < max(points) + 1.0 and min(points) < max(others) + 1.0:
                raise SystemExit(f"{net} and {other} overlap on their shared track")
        ty = track_of(net)
        draw.box(MET2, min(points) - 0.25, ty - TRACK_WIDTH / 2, max(points) + 0.25, ty + TRACK_WIDTH / 2)
    for net in ("inp", "inn"):
        draw.label(MET2, net, -1.8, track_of(net))
    for net in ("outp", "outn"):
        draw.label(MET2, net, core_right + 1.8, track_of(net))

    # SUPPLY PINS
    draw.box(MET1, -3.0, y_switch + row["vss"] - 0.4, -1.5, rails["vss"] + 0.4)
    draw.box(MET1, -3.0, y_switch + row["vss"] - 0.4, 0.0, y_switch + row["vss"] + 0.4)
    draw.box(MET1, -3.0, rails["vss"] - 0.4, 0.0, rails["vss"] + 0.4)
    draw.label(MET1, "vss", -2.2, rails["vss"])
    draw.label(MET1, "vreg", 0.5, rails["vreg"])
    draw.label(MET2, "vregq", 0.5, rails["vregq"])
    draw.label(MET1, "vdd", 0.5, y_switch + row["vdd"])
    draw.label(MET2, "en", 0.5, y_switch + row["en"])
    draw.label(MET2, "en_n", 0.5, y_switch + row["en_n"])

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))
    box = top.dbbox()
    print(f"lpf_core {box.width():.1f} x {box.height():.1f} um written to {out_path}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/lpf_core.gds")
