"""Drawing helpers shared by the layout scripts: layers, shapes, vias, devices and guard rings."""

import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, NPC, LVTN, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13)
LABEL = {M3: (70, 5)}

SD = 0.29          # source/drain contact strip between gates
BREAK = 0.40       # gap between diffusion islands in a row
PITCH = 0.50       # M2 track pitch

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    global top
    top = layout.create_cell(name)
    return top


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
                 round(max(x1, x2) * 1000), round(max(y1, y2) * 1000))
    top.shapes(layout.layer(*layer)).insert(box)


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a box with a centred array of square cuts."""
    step = size + space
    nx = max(1, int((x2 - x1 - size) / step + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / step + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * step - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * step - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * step, y0 + j * step, x0 + i * step + size, y0 + j * step + size)


def hwire(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


# vias centred on a point
def via1(x, y):
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(M2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(M2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# devices
def mos(x, y, w, l, seq):
    """Fingers along x from tokens net, gate, net, gate, ..., net; '|' starts a new
    diffusion island. Returns the contact strips as (side, x, net) and the right edge."""
    pins, groups, group = [], [], []
    for token in seq:
        if token == "|":
            groups.append(group)
            group = []
        else:
            group.append(token)
    groups.append(group)
    cursor = x
    for group in groups:
        fingers = (len(group) - 1) // 2
        end = cursor + (fingers + 1) * SD + fingers * l
        rect(DIFF, cursor, y, end, y + w)
        for index, net in enumerate(group):
            left = cursor + (index // 2) * (SD + l) + (index % 2) * SD
            if index % 2 == 0:
                centre = left + SD / 2
                cuts(LICON, centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06, 0.17, 0.17)
                rect(LI, centre - 0.085, y - 0.02, centre + 0.085, y + w + 0.02)
                cuts(MCON, centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06, 0.17, 0.19)
                pins.append(("down", centre, net, y + w))
            else:
                centre = left + l / 2
                head = max(l, 0.33)
                rect(POLY, left, y - 0.13, left + l, y + w + 0.485)
                rect(POLY, centre - head / 2, y + w + 0.155, centre + head / 2, y + w + 0.485)
                rect(LICON, centre - 0.085, y + w + 0.235, centre + 0.085, y + w + 0.405)
                rect(LI, centre - 0.165, y + w + 0.235, centre + 0.165, y + w + 0.405)
                rect(MCON, centre - 0.085, y + w + 0.235, centre + 0.085, y + w + 0.405)
                pins.append(("up", centre, net, y + w + 0.205))
        cursor = end + BREAK
    gates = [pin[1] for pin in pins if pin[0] == "up"]
    rect(NPC, min(gates) - 0.2, y + w + 0.135, max(gates) + 0.2, y + w + 0.505)
    return pins, cursor - BREAK


def mos_width(segments):
    total = 0
    for w, l, seq in segments:
        for group in " ".join(seq).split("|"):
            fingers = (len(group.split()) - 1) // 2
            total += (fingers + 1) * SD + fingers * l + BREAK
    return total - BREAK


def strips(x, y, lengths, nets):
    """res_high_po strips of 0.35 um at 0.83 um pitch, bottoms aligned; nets are
    (bottom, top). Nets with a leading '_' are joined head to head on M1."""
    pins, joins = [], {}
    for index, (length, (low, high)) in enumerate(zip(lengths, nets)):
        xc = x + 0.175 + index * 0.83
        top_y = y + length + 4.16
        rect(POLY, xc - 0.175, y, xc + 0.175, top_y)
        rect(POLYRES, xc - 0.175, y + 2.08, xc + 0.175, y + 2.08 + length)
        rect(NPC, xc - 0.27, y - 0.095, xc + 0.27, top_y + 0.095)
        for y0, net, side in ((y, low, "down"), (top_y - 2.16, high, "up")):
            rect(LICON, xc - 0.095, y0 + 0.08, xc + 0.095, y0 + 2.08)
            rect(LI, xc - 0.175, y0, xc + 0.175, y0 + 2.16)
            cuts(MCON, xc - 0.085, y0 + 0.08, xc + 0.085, y0 + 2.08, 0.17, 0.19)
            rect(M1, xc - 0.13, y0 + 0.03, xc + 0.13, y0 + 2.13)
            if net.startswith("_"):
                joins.setdefault(net, []).append((xc, y0))
            else:
                pins.append((side, xc, net, y0 + 1.08))
    for heads in joins.values():
        (xa, ya), (xb, _) = heads
        rect(M1, xa, ya + 0.03, xb, ya + 2.13)
    x_end = x + 0.35 + (len(nets) - 1) * 0.83
    height = max(lengths) + 4.16
    rect(RPM, x - 0.46, y - 0.2, x_end + 0.46, y + height + 0.2)
    rect(PSDM, x - 0.11, y - 0.11, x_end + 0.11, y + height + 0.11)
    return pins, x_end, height


def ring(x1, y1, x2, y2, kind):
    """Tap ring on the box's outline with li and M1 along it."""
    bands = [(x1 - 0.085, y1 - 0.085, x2 + 0.085, y1 + 0.085),
             (x1 - 0.085, y2 - 0.085, x2 + 0.085, y2 + 0.085),
             (x1 - 0.085, y1 - 0.085, x1 + 0.085, y2 + 0.085),
             (x2 - 0.085, y1 - 0.085, x2 + 0.085, y2 + 0.085)]
    for index, band in enumerate(bands):
        rect(TAP, *band)
        rect(LI, *band)
        rect(PSDM if kind == "p" else NSDM, band[0] - 0.125, band[1] - 0.125, band[2] + 0.125, band[3] + 0.125)
        inset = (0.3, 0) if index < 2 else (0, 0.3)
        box = (band[0] + inset[0], band[1] + inset[1], band[2] - inset[0], band[3] - inset[1])
        cuts(LICON, *box, 0.17, 0.17)
        cuts(MCON, *box, 0.17, 0.19)
        rect(M1, band[0] - 0.085, band[1] - 0.085, band[2] + 0.085, band[3] + 0.085)


# routing
tracks = {}   # channel -> net -> [(y, x1, x2)] on M2


def track(side, net, y, x1, x2):
    hwire(M2, x1, x2, y, 0.32)
    tracks.setdefault(side, {}).setdefault(net, []).append((y, x1, x2))


def connect(side, pins, y_low, y_high, below, above, pitch=PITCH):
    """M1 strips from each pin to its net's M2 track, below or above the devices;
    returns the top of the last track above. A net named twice above gets a bare
    track across the row at its second place, as a shield."""
    y_below = {net: y_low - 0.55 - i * pitch for i, net in enumerate(below)}
    levels = [y_high + 0.55 + i * pitch for i in range(len(above))]
    y_above = {}
    for net, y in zip(above, levels):
        if net in y_above:
            track(side, net, y, min(pin[1] for pin in pins) - 0.2, max(pin[1] for pin in pins) + 0.2)
        else:
            y_above[net] = y
    spans = {}
    for direction, xc, net, y_pin in pins:
        if net.startswith("_"):
            # inner node of a series stack: its contact strip gets M1 and no track
            vwire(M1, xc, y_low, y_pin, 0.26)
            continue
        if direction == "down":
            y_track = y_below[net]
            vwire(M1, xc, y_track - 0.16, y_pin, 0.26)
        else:
            y_track = y_above[net]
            vwire(M1, xc, y_pin, y_track + 0.16, 0.29)
        via1(xc, y_track)
        spans.setdefault((net, y_track), []).append(xc)
    for (net, y_track), xs in spans.items():
        track(side, net, y_track, min(xs) - 0.2, max(xs) + 0.2)
    return max(levels, default=y_high) + 0.5


def block(y1, kind, body, rows, side, edge, channel=None, pitch=PITCH):
    """Rows inside one guard ring, aligned to edge on the given side. Tracks go to the
    channel of that side's stack, or to channel "m4" to be carried on by M4 stubs.
    A row is ("mos", segments, below, above) with segments (w, l, tokens), or
    ("res", lengths, nets, below, above). Returns the ring's top edge."""
    cursor, spans, edges = y1, [], [y1]
    for item in rows:
        below, above = item[-2], item[-1]
        y = cursor + 0.55 + len(below) * pitch
        if item[0] == "mos":
            segments = item[1]
            width = mos_width(segments)
            x = edge - width if side == "right" else edge
            pins, cursor_x = [], x
            for w, l, seq in segments:
                found, end = mos(cursor_x, y, w, l, seq)
                pins += found
                cursor_x = end + BREAK
            height = max(w for w, _, _ in segments)
            rect(PSDM if kind[0] == "p" else NSDM, x - 0.125, y - 0.125, x + width + 0.125, y + height + 0.125)
            if kind.endswith("lvt"):
                rect(LVTN, x - 0.18, y - 0.18, x + width + 0.18, y + height + 0.18)
            cursor = connect(channel or side, pins, y, y + height + 0.435, below, above, pitch)
        else:
            lengths, nets = item[1], item[2]
            width = 0.35 + (len(nets) - 1) * 0.83
            x = edge - width if side == "right" else edge
            pins, _, height = strips(x, y, lengths, nets)
            cursor = connect(channel or side, pins, y, y + height, below, above, pitch)
        spans.append((x, x + width))
        edges.append(cursor)
    x1 = min(span[0] for span in spans) - 0.8
    x2 = max(span[1] for span in spans) + 0.8
    for y_low, y_high in zip(edges, edges[1:]):
        ring(x1, y_low, x2, y_high, "p" if kind[0] in "nr" else "n")
    if kind[0] == "p":
        rect(NWELL, x1 - 0.4, y1 - 0.4, x2 + 0.4, cursor + 0.4)
    x_tie = x2 - 0.5 if side == "right" else x1 + 0.5
    via1(x_tie, y1)
    track(channel or side, body, y1, x_tie - 0.2, x_tie + 0.2)
    return cursor


def pairs(source, gate, drain, count):
    """Fingers that share their drains in pairs."""
    seq = [source]
    for index in range(count):
        seq += [gate, drain if index % 2 == 0 else source]
    return seq


def join(*parts):
    """Abut diffusion token lists, sharing the end strip where the nets agree."""
    seq = []
    for part in parts:
        if seq and seq[-1] == part[0]:
            part = part[1:]
        elif seq:
            seq.append("|")
        seq = seq + part
    return seq


def islands(*units):
    seq = []
    for unit in units:
        seq += (["|"] if seq else []) + unit
    return seq


def chain(first, last, count, name, flip=False):
    """Strips in series, joined head to head, as (bottom, top) pairs."""
    nodes = [first] + [f"_{name}{k}" for k in range(1, count)] + [last]
    return [(nodes[k], nodes[k + 1]) if (k % 2 == 0) != flip else (nodes[k + 1], nodes[k])
            for k in range(count)]


def mim(x, y, size):
    """One MIM capacitor with both plates brought out to the right on M4. Returns the
    top plate's and the bottom plate's tab as (y, x) each."""
    rect(CAPM, x, y, x + size, y + size)
    rect(M3, x - 0.14, y - 0.14, x + size + 1.6, y + size + 0.14)
    cuts(VIA3, x + 0.14, y + 0.14, x + size - 0.14, y + size - 0.14, 0.2, 1.0)
    rect(M4, x, y, x + size, y + size)
    rect(M4, x + size, y + size / 2, x + size + 1.6, y + size / 2 + 0.6)
    cuts(VIA3, x + size + 0.6, y + 0.3, x + size + 1.3, y + size / 2 - 0.6, 0.2, 0.2)
    rect(M4, x + size + 0.5, y + 0.2, x + size + 1.4, y + size / 2 - 0.5)
    return (y + size / 2 + 0.3, x + size), (y + 0.6, x + size + 1.4)
