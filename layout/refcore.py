# refcore layout
import os
import sys

import klayout.db as db

OUT = "build/gds/refcore.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5),
}

# Devices as (name, row, drain, gate, source, total W, L, fingers), source on the rail side
DEVICES = [
    ("XMN0", "n", "ib", "ib", "vss", 2, 1, 1),
    ("XMP0", "p", "vbp", "vbp", "vdd", 4, 0.5, 1),
    ("XMN1", "n", "vbp", "ib", "vss", 4, 1, 1),
    ("XMPE", "p", "en_b", "bias_en", "vdd", 0.84, 0.15, 1),
    ("XMNE", "n", "en_b", "bias_en", "vss", 0.42, 0.15, 1),
    ("XMPOFF", "p", "vbp", "bias_en", "vdd", 0.42, 0.15, 1),
    ("XMNOFF1", "n", "ib", "en_b", "vss", 0.42, 0.15, 1),
    ("XMPI7", "p", "rstb", "loop_rst", "vdd", 1, 0.15, 1),
    ("XMNI7", "n", "rstb", "loop_rst", "vss", 0.5, 0.15, 1),
    ("XMPI8", "p", "gpre", "rstb", "vdd", 1, 0.15, 1),
    ("XMNI8", "n", "gpre", "rstb", "vss", 0.5, 0.15, 1),
    ("XMPG1A", "p", "idle", "take", "vdd", 1, 0.15, 1),
    ("XMNG1A", "n", "idle", "take", "g1s", 1, 0.15, 1),
    ("XMPG1B", "p", "idle", "ph", "vdd", 1, 0.15, 1),
    ("XMNG1B", "n", "g1s", "ph", "vss", 1, 0.15, 1),
    ("XMPI1", "p", "draw", "idle", "vdd", 1, 0.15, 1),
    ("XMNI1", "n", "draw", "idle", "vss", 0.5, 0.15, 1),
    ("XMPG2A", "p", "g2s", "idle", "vdd", 2, 0.15, 1),
    ("XMNG2A", "n", "npin", "idle", "vss", 0.5, 0.15, 1),
    ("XMPG2B", "p", "npin", "gset", "g2s", 2, 0.15, 1),
    ("XMNG2B", "n", "npin", "gset", "vss", 0.5, 0.15, 1),
    ("XMPI2", "p", "npinb", "npin", "vdd", 1, 0.15, 1),
    ("XMNI2", "n", "npinb", "npin", "vss", 0.5, 0.15, 1),
    ("XMPI4", "p", "sel", "npinb", "vdd", 1, 0.15, 1),
    ("XMNI4", "n", "sel", "npinb", "vss", 0.5, 0.15, 1),
    ("XMPI3", "p", "gpin", "npinb", "vdd", 1, 0.15, 1),
    ("XMNI3", "n", "gpin", "npinb", "vss", 0.5, 0.15, 1),
    ("XMPR1", "p", "gp3", "range_sel", "vdd", 3, 0.15, 1),
    ("XMNR1", "n", "gpin3", "npinb", "vss", 0.75, 0.15, 1),
    ("XMPR2", "p", "gpin3", "npinb", "gp3", 3, 0.15, 1),
    ("XMNR2", "n", "gpin3", "range_sel", "vss", 0.75, 0.15, 1),
    ("XMPG3A", "p", "g3s", "draw", "vdd", 2, 0.15, 1),
    ("XMNG3A", "n", "nset", "draw", "vss", 0.5, 0.15, 1),
    ("XMPG3B", "p", "g3t", "gpin", "g3s", 2, 0.15, 1),
    ("XMNG3B", "n", "nset", "gpin", "vss", 0.5, 0.15, 1),
    ("XMPG3C", "p", "nset", "gpin3", "g3t", 2, 0.15, 1),
    ("XMNG3C", "n", "nset", "gpin3", "vss", 0.5, 0.15, 1),
    ("XMPI5", "p", "nsetb", "nset", "vdd", 1, 0.15, 1),
    ("XMNI5", "n", "nsetb", "nset", "vss", 0.5, 0.15, 1),
    ("XMPI6", "p", "gset", "nsetb", "vdd", 1, 0.15, 1),
    ("XMNI6", "n", "gset", "nsetb", "vss", 0.5, 0.15, 1),
    ("XMPRB", "p", "range_b", "range_sel", "vdd", 0.84, 0.15, 1),
    ("XMNRB", "n", "range_b", "range_sel", "vss", 0.42, 0.15, 1),
    ("XMPS1", "p", "gset3", "nsetb", "vdd", 1.5, 0.15, 1),
    ("XMNS2", "n", "gs3", "range_b", "vss", 3, 0.15, 1),
    ("XMPS2", "p", "gset3", "range_b", "vdd", 1.5, 0.15, 1),
    ("XMNS1", "n", "gset3", "nsetb", "gs3", 3, 0.15, 1),
    ("XMNOFF2", "n", "o1", "en_b", "vss", 0.42, 0.15, 1),
    ("XMLD", "p", "bot", "vbp", "vdd", 100, 0.5, 25),
    ("XMDR", "n", "bot", "o1", "vss", 40, 0.2, 10),
    ("XRZ", "n", "bot", None, "cz", 0.35, 7, 1),
    ("XMSP", "n", "pin", "gpin", "top", 2, 0.15, 1),
    ("XMSS", "n", "vdump", "gset", "top", 4, 0.15, 1),
    ("XMSP3", "n", "pin", "gpin3", "top3", 6, 0.15, 3),
    ("XMSS3", "n", "vdump", "gset3", "top3", 12, 0.15, 3),
    ("XMSR", "n", "pin", "gpre", "vdump", 4, 0.15, 1),
]

# Draw both S_pin mirrored, so that each top-plate lane faces its S_set's across one gap and both lanes are
# equally long
MIRRORED = {"XMSP", "XMSP3"}

# Keep a free track between the two top-plate nets, which run side by side from the switches to Cref
APART = {"top", "top3"}

PORTS = ["o1", "top", "bot", "pin", "vdump", "ph", "take", "loop_rst", "sel", "ib", "bias_en", "range_sel"]

# Row and channel geometry in um
DIFF_Y = 1.92
SD = 0.36
LANE = 0.6
TRACK = 0.6
HALF = 0.16
CREF = 22.21
CC = 13.0
MARGIN = 1.5
INSET = 1.0
STRIP = 1.2
WIRE = 0.6


def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("refcore")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(index[name]).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, text, x, y):
    top.shapes(index[name]).insert(db.Text(text, db.Trans(nm(x), nm(y))))


class Row:
    """Local y runs from the rail towards the channel; the p row is mirrored."""

    def __init__(self, base, sign):
        self.base = base
        self.sign = sign

    def y(self, local):
        return self.base + self.sign * local

    def box(self, name, x0, y0, x1, y1):
        box(name, x0, self.y(y0), x1, self.y(y1))

    def square(self, name, x, y, size):
        square(name, x, self.y(y), size)


def stack_via1(row, x, y):
    row.square("met1", x, y, 0.32)
    row.square("via", x, y, 0.15)
    row.square("met2", x, y, 0.32)


def contact_column(row, x, y0, y1):
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    start = snap((y0 + y1) / 2 - (count * 0.17 + (count - 1) * 0.17) / 2)
    for i in range(count):
        row.box("licon", x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    row.box("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
    start = snap((y0 + y1) / 2 - (count * 0.17 + (count - 1) * 0.19) / 2)
    for i in range(count):
        row.box("mcon", x - 0.085, start + i * 0.36, x + 0.085, start + i * 0.36 + 0.17)


def mos_width(width, length, fingers):
    return fingers * (length + SD) + SD


def mos_extent(device):
    name, kind, drain, gate, source, width, length, fingers = device
    if gate is None:
        return -0.9, 1.3
    left = -LANE - 0.3 if source not in ("vdd", "vss") else -0.3
    return left, mos_width(width, length, fingers) + LANE + 0.3


def mos_top(device):
    name, kind, drain, gate, source, width, length, fingers = device
    if gate is None:
        return 0
    return DIFF_Y + width / fingers + 0.6


class Mirror:
    """Pass shapes to a row, mirrored in x about a centre when asked."""

    def __init__(self, row, centre=None):
        self.row = row
        self.centre = centre

    def x(self, value):
        return value if self.centre is None else 2 * self.centre - value

    def box(self, name, x0, y0, x1, y1):
        self.row.box(name, self.x(x0), y0, self.x(x1), y1)

    def square(self, name, x, y, size):
        self.row.square(name, self.x(x), y, size)


def mirror_centre(device, x0):
    left, right = mos_extent(device)
    return x0 + (left + right) / 2 if device[0] in MIRRORED else None


def mos(row, x0, device):
    """Draw one MOS with its fingers; return the pins as (x, local y, net)."""
    name, kind, drain, gate, source, width, length, fingers = device
    row = Mirror(row, mirror_centre(device, x0))
    finger = width / fingers
    pitch = length + SD
    y0, y1 = DIFF_Y, DIFF_Y + finger
    ymid = snap((y0 + y1) / 2)
    right = x0 + mos_width(width, length, fingers)
    rail = source in ("vdd", "vss")
    pins = []

    # draw diffusion and fingers
    row.box("diff", x0, y0, right, y1)
    for j in range(fingers):
        gx = x0 + SD + j * pitch
        row.box("poly", gx, y0 - 0.13, gx + length, y1 + 0.14)

    # join and contact the gates
    gate_x = snap(x0 + SD + (fingers // 2) * pitch + length / 2)
    bar_left = min(x0 + SD, gate_x - 0.25)
    bar_right = max(x0 + SD + (fingers - 1) * pitch + length, gate_x + 0.25)
    row.box("poly", bar_left, y1 + 0.14, bar_right, y1 + 0.60)
    gate_y = y1 + 0.42
    row.square("licon", gate_x, gate_y, 0.17)
    row.box("npc", gate_x - 0.3, y1 + 0.2, gate_x + 0.3, y1 + 0.65)
    row.square("li", gate_x, gate_y, 0.33)
    row.square("mcon", gate_x, gate_y, 0.17)
    stack_via1(row, gate_x, gate_y)
    pins.append((gate_x, gate_y, gate))

    # contact sources and drains
    drains = []
    for i in range(fingers + 1):
        cx = x0 + SD / 2 + i * pitch
        contact_column(row, cx, y0, y1)
        if i % 2 == 0:
            bottom = 0.5 if rail else 1.3
            row.box("met1", cx - 0.13, bottom, cx + 0.13, y1)
        else:
            row.box("met1", cx - 0.13, y0, cx + 0.13, y1)
            row.square("via", cx, ymid, 0.15)
            drains.append(cx)

    # strap drains out to their lane
    lane = right + LANE
    row.box("met2", drains[0] - HALF, ymid - HALF, lane + HALF, ymid + HALF)
    pins.append((lane, ymid, drain))

    # strap sources out to their lane
    if not rail:
        lane = x0 - LANE
        last = x0 + SD / 2 + 2 * (fingers // 2) * pitch
        row.box("met1", lane - HALF, 1.3, last + 0.13, 1.62)
        row.square("via", lane, 1.46, 0.15)
        row.square("met2", lane, 1.46, 0.32)
        pins.append((lane, 1.46, source))
    return [(row.x(x), y, net) for x, y, net in pins]


def poly_resistor(row, x0, device):
    """Draw the high-resistance poly resistor below the rail.

    Magic takes a contact head of exactly 2.16 um and counts the resistor marker, which reaches 0.08 um
    into each head, as the length.
    """
    name, kind, upper, gate, lower, width, length, fingers = device
    head = 2.16
    y_top = -1.5
    y_bottom = y_top - (length + 2 * (head - 0.08))
    half = width / 2
    row.box("poly", x0 - half, y_bottom, x0 + half, y_top)
    row.box("polyres", x0 - half, y_bottom + head - 0.08, x0 + half, y_top - head + 0.08)
    row.box("rpm", x0 - 0.635, y_bottom - 0.2, x0 + 0.635, y_top + 0.2)
    row.box("psdm", x0 - half - 0.11, y_bottom - 0.11, x0 + half + 0.11, y_top + 0.11)
    row.box("npc", x0 - half - 0.095, y_bottom - 0.095, x0 + half + 0.095, y_top + 0.095)
    pins = []
    for end, net, lane in ((y_top - head, upper, x0), (y_bottom, lower, x0 + 0.8)):
        row.box("licon", x0 - 0.095, end + 0.08, x0 + 0.095, end + head - 0.08)
        row.box("li", x0 - half, end, x0 + half, end + head)
        for i in range(5):
            row.square("mcon", x0, end + 0.3 + i * 0.39, 0.17)
        row.box("met1", x0 - 0.2, end, x0 + 0.2, end + head)
        pin_y = end + head - 0.3 if net == upper else end + 0.3
        row.box("met1", x0 - 0.2, pin_y - HALF, lane + HALF, pin_y + HALF)
        row.square("via", lane, pin_y, 0.15)
        row.square("met2", lane, pin_y, 0.32)
        pins.append((lane, pin_y, net))
    return pins


def tap_strip(row, x0, x1, kind):
    row.box("tap", x0, 0.295, x1, 0.705)
    row.box("psdm" if kind == "n" else "nsdm", x0 - 0.125, 0.17, x1 + 0.125, 0.83)
    count = int((x1 - x0 - 0.24 - 0.17) / 0.5) + 1
    start = snap((x0 + x1) / 2 - ((count - 1) * 0.5) / 2)
    for i in range(count):
        row.square("licon", start + i * 0.5, 0.5, 0.17)
        row.square("mcon", start + i * 0.5, 0.5, 0.17)
    row.box("li", x0 + 0.03, 0.335, x1 - 0.03, 0.665)
    row.box("met1", x0 - 0.5, 0.0, x1 + 0.5, 1.0)


def mim(x0, y0, size, pitch=2.0, strip=None):
    """Draw one MIM unit: capm with a via3 grid under its metal 4 plate, or under a strip on its left edge."""
    box("capm", x0, y0, x0 + size, y0 + size)
    width = size - 2 * INSET if strip is None else strip
    box("met4", x0 + INSET, y0 + INSET, x0 + INSET + width, y0 + size - INSET)
    columns = int((width - 0.5) / pitch) + 1
    count = int((size - 2 * INSET - 0.5) / pitch) + 1
    start = snap(x0 + INSET + (width - (columns - 1) * pitch) / 2)
    ystart = snap(y0 + (size - (count - 1) * pitch) / 2)
    for i in range(columns):
        for j in range(count):
            square("via3", start + i * pitch, ystart + j * pitch, 0.2)


def stack(x, y, upper):
    """Drop from a met1 track up to met2, met3 or met4."""
    square("via", x, y, 0.15)
    square("met2", x, y, 0.4)
    if upper >= 3:
        square("via2", x, y, 0.2)
        square("met3", x, y, 0.5)
    if upper >= 4:
        square("via3", x, y, 0.2)
        square("met4", x, y, 0.5)


def main():
    rows = {"n": [d for d in DEVICES if d[1] == "n"], "p": [d for d in DEVICES if d[1] == "p"]}
    height = {kind: max(mos_top(d) for d in rows[kind]) + 0.4 for kind in rows}

    # order tracks, nets mostly on the p row nearest to it
    weight = {}
    for device in DEVICES:
        for net in (device[2], device[3], device[4]):
            if net in (None, "vdd", "vss"):
                continue
            weight.setdefault(net, [0, 0])[device[1] == "p"] += 1
    nets = sorted(weight, key=lambda net: (-(weight[net][1] - weight[net][0]) / sum(weight[net]), net))
    slots = []
    for net in reversed(nets):
        if slots and {slots[-1], net} == APART:
            slots.append(None)
        slots.append(net)
    channel_bottom = height["n"]
    track_y = {net: snap(channel_bottom + 0.5 + i * TRACK) for i, net in enumerate(slots) if net}
    channel_top = channel_bottom + 0.5 + len(slots) * TRACK + 0.1
    p_base = channel_top + height["p"]
    row_of = {"n": Row(0.0, 1), "p": Row(p_base, -1)}

    # place devices left to right, sharing x between rows where no two columns collide
    cursor = {"n": 0.0, "p": 0.0}
    placed = []
    columns = []
    for device in DEVICES:
        kind = device[1]
        left, right = mos_extent(device)
        x = cursor[kind] - left
        while True:
            trial = probe_pins(device, x)
            if not any(collide(kind, pin, other, track_y) for pin in trial for other in columns):
                break
            x = snap(x + 0.1)
        row = row_of[kind]
        pins = poly_resistor(row, x, device) if device[3] is None else mos(row, x, device)
        for px, py, net in pins:
            columns.append((kind, px, row.y(py), net))
        placed.append((device, x))
        cursor[kind] = x + right
    x_end = max(cursor.values())

    # draw rails, taps, implants and the well
    n_row, p_row = row_of["n"], row_of["p"]
    x_first = min(x + mos_extent(d)[0] for d, x in placed)
    tap_strip(n_row, x_first, x_end, "n")
    tap_strip(p_row, x_first, x_end, "p")
    n_top = max(mos_top(d) for d in rows["n"]) - 0.6
    p_top = max(mos_top(d) for d in rows["p"]) - 0.6
    n_row.box("nsdm", x_first, DIFF_Y - 0.125, x_end, n_top + 0.125)
    p_row.box("psdm", x_first, DIFF_Y - 0.125, x_end, p_top + 0.125)
    p_row.box("nwell", x_first - 0.5, -0.3, x_end + 0.5, p_top + 0.6)
    label("met1_label", "vss", x_first + 0.5, 0.5)
    label("met1_label", "vdd", x_first + 0.5, p_base - 0.5)

    # place the capacitors beyond the rows
    xcc_left = x_end + 1.0
    xcc_top = channel_bottom - 2.5
    top_drop = xcc_left + CC + 2 * MARGIN + 2.5
    sheet_left = top_drop + 3.0
    center = snap((channel_bottom + channel_top) / 2)
    drops = {"o1": x_end + 3.0, "cz": x_end + 5.0, "top3": top_drop, "top": top_drop + 1.0,
             "bot": sheet_left - 1.0}

    # route every column to its track
    span = {}
    for kind, x, y, net in columns:
        ty = track_y[net]
        box("met2", x - HALF, min(y, ty) - HALF, x + HALF, max(y, ty) + HALF)
        square("via", x, ty, 0.15)
        span.setdefault(net, []).append(x)
    for net, x in drops.items():
        span[net].append(x)
    for net, xs in span.items():
        ty = track_y[net]
        box("met1", min(xs) - HALF, ty - HALF, max(xs) + HALF, ty + HALF)
        if net in PORTS:
            label("met1_label", net, min(xs), ty)

    # draw the Miller capacitor, o1 on its bottom plate
    cap_left, cap_top = xcc_left + MARGIN, xcc_top - MARGIN
    box("met3", xcc_left, xcc_top, xcc_left + CC + 2 * MARGIN, xcc_top - CC - 2 * MARGIN)
    mim(cap_left, cap_top - CC, CC)
    x = drops["o1"]
    box("met2", x - HALF, xcc_top - 0.7, x + HALF, track_y["o1"])
    stack(x, track_y["o1"], 2)
    square("via2", x, xcc_top - 0.5, 0.2)
    x = drops["cz"]
    pad = xcc_top + 1.6
    box("met2", x - HALF, pad - 0.2, x + HALF, track_y["cz"])
    stack(x, track_y["cz"], 2)
    square("via2", x, pad, 0.2)
    square("met3", x, pad, 0.5)
    square("via3", x, pad, 0.2)
    box("met4", x - 0.3, pad + 0.25, x + 0.3, cap_top - INSET - 0.5)

    # draw Cref as a 2 x 2 array on one bottom plate
    gap = 2.0
    low = center - gap / 2 - CREF
    units = [(sheet_left + MARGIN + i * (CREF + gap), low + j * (CREF + gap)) for i in range(2) for j in range(2)]
    box("met3", sheet_left, low - MARGIN, sheet_left + 2 * CREF + gap + 2 * MARGIN, low + 2 * CREF + gap + MARGIN)
    # Metal 4 covers only a strip of each unit: the extraction deck counts metal 4 over metal 3 as
    # top-to-bottom capacitance even where capm shields it, and a full plate would add about 160 fF
    # in parallel with Cref. The capm plate itself spreads the charge, so one edge contact is enough.
    for ux, uy in units:
        mim(ux, uy, CREF, strip=STRIP)

    # join XCR1, the lower left unit, straight along the top track
    ux, uy = units[0]
    x, y = drops["top"], track_y["top"]
    assert uy + INSET + WIRE / 2 <= y <= uy + CREF - INSET - WIRE / 2, "top track misses the XCR1 strip"
    stack(x, y, 4)
    box("met4", x - 0.25, y - WIRE / 2, ux + INSET + STRIP / 2, y + WIRE / 2)

    # join the other three along the row gap
    x, y = drops["top3"], track_y["top3"]
    stack(x, y, 4)
    box("met4", x - WIRE / 2, min(y, center) - WIRE / 2, x + WIRE / 2, max(y, center) + WIRE / 2)
    far = units[3][0] + INSET + STRIP / 2
    box("met4", x - WIRE / 2, center - WIRE / 2, far + WIRE / 2, center + WIRE / 2)
    for ux, uy in units[1:]:
        x = ux + INSET + STRIP / 2
        end = uy + INSET if uy > center else uy + CREF - INSET
        box("met4", x - WIRE / 2, center, x + WIRE / 2, end)

    # bring bot in on metal 3
    x, y = drops["bot"], track_y["bot"]
    stack(x, y, 3)
    box("met3", x - 0.25, y - 0.25, sheet_left, y + 0.25)

    # draw the dump decoupling below the rows, vss on the top plates and vdump on the bottom plate
    sheet_top = -3.0
    dump_units = [(x_first + MARGIN + i * (CREF + 2.0), sheet_top - MARGIN - CREF) for i in range(2)]
    box("met3", x_first, sheet_top - CREF - 2 * MARGIN, x_first + 2 * CREF + 2.0 + 2 * MARGIN, sheet_top)
    for ux, uy in dump_units:
        mim(ux, uy, CREF)
        x = snap(ux + CREF / 2)
        stack(x, 0.5, 4)
        box("met4", x - 0.5, uy + CREF - INSET - 0.5, x + 0.5, 0.75)
    x = min(cx for kind, cx, cy, net in columns if net == "vdump")
    stack(x, track_y["vdump"], 3)
    box("met3", x - 0.25, sheet_top - 0.5, x + 0.25, track_y["vdump"] + 0.25)
    box("met3", x_first + 2 * CREF + 2.0 + 2 * MARGIN - 0.5, sheet_top - 0.5, x + 0.25, sheet_top)

    # write the GDS
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    bbox = top.dbbox()
    print(f"wrote {OUT}: {len(DEVICES)} devices, {len(nets)} tracks, {bbox.width():.1f} x {bbox.height():.1f} um")


def probe_pins(device, x):
    """Column positions of a device at x, before it is drawn."""
    name, kind, drain, gate, source, width, length, fingers = device
    if gate is None:
        return [(x, drain), (x + 0.8, source)]
    pins = [(snap(x + SD + (fingers // 2) * (length + SD) + length / 2), gate),
            (x + mos_width(width, length, fingers) + LANE, drain)]
    if source not in ("vdd", "vss"):
        pins.append((x - LANE, source))
    centre = mirror_centre(device, x)
    return pins if centre is None else [(2 * centre - px, net) for px, net in pins]


def collide(kind, pin, other, track_y):
    """A p column runs down to its track and an n column up to its own; one net may share a column."""
    other_kind, ox, oy, other_net = other
    x, net = pin
    if other_kind == kind or abs(ox - x) >= LANE - 1e-6:
        return False
    if other_net == net:
        return abs(ox - x) > 1e-6
    p_net, n_net = (net, other_net) if kind == "p" else (other_net, net)
    return track_y[p_net] <= track_y[n_net]


if __name__ == "__main__":
    sys.exit(main())
