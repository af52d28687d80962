"""Layout of hazel_trimcap on SKY130, written to build/gds/hazel_trimcap.gds."""

import os

import klayout.db as db

import draw
from draw import (CAPM, LABEL, M1, M2, M3, M4, VIA1, VIA3, block, cuts, hwire, islands, rect, tracks, via2,
                  via3, vwire)

BITS = 7
PORTS = ["vdd", "vss", "ina", "outa", "inb", "outb"] + [f"t{bit}" for bit in range(BITS)]

CELL = 3.80        # unit pitch along a row
ROW = 4.30         # row pitch
UNIT = 2.30        # unit side
ACTIVE = 16        # active units a row and rows; a ring of dummies around them
COLUMN = 0.80      # M3 column pitch

# Bottom-plate tracks on M1 under each row, in slots from the plate's tab upwards.
# The top slot is a vss shield under the edge of the top-plate strap, so that the
# strap sees vss and no bit where it crosses the gaps between units.
SLOT0, SLOT_PITCH, SHIELD_SLOT = -0.05, 0.36, 5
STRAP_Y, STRAP_WIDTH = 2.06, 0.33

tracks["right"] = {}
bottom = {}        # net -> [(y, x_from)] of the array's M1 tracks, carried to the channel
straps = {}        # net -> [(y, x_to)] of the top-plate straps, carried to the left columns


def bit_of(q, j):
    """Bit of a unit in one side's upper half, from its row q (0 nearest the centre) and
    its column j counted from the centre. Each level takes every other free unit, so
    every bit is spread over the whole half; the upper half is mirrored through the
    centre into the lower one."""
    q0, q1 = q & 1, q >> 1 & 1
    j0, j1, j2, j3 = (j >> n & 1 for n in range(4))
    if q0 ^ j0:
        return 6
    if q0:
        return 5
    if q1 ^ j1:
        return 4
    if q1:
        return 3
    if j2:
        return 2
    if j3:
        return 1
    return 0


def floorplan():
    """Side and bit of every active unit, (row, column) -> (side, bit); bit None is the
    one spare unit a side, a dummy at the mirror of bit 0."""
    upper = {"a": [8, 11, 12, 15], "b": [9, 10, 13, 14]}
    units = {}
    for side, rows in upper.items():
        for q, row in enumerate(rows):
            for column in range(ACTIVE):
                bit = bit_of(q, (column - ACTIVE // 2) % ACTIVE)
                units[(row, column)] = (side, bit)
                mirror = (ACTIVE - 1 - row, ACTIVE - 1 - column)
                units[mirror] = (side, None if bit == 0 else bit)
    for side in "ab":
        counts = [sum(1 for s, b in units.values() if s == side and b == bit) for bit in range(BITS)]
        assert counts == [2 ** bit for bit in range(BITS)], counts
    return units


def via1_flat(x, y):
    """Via1 on a horizontal M1 track, M1 enclosure long along the track."""
    rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def dummy(x, y, direction):
    """Dummy unit: its top plate tied through M4 to the ring plate beyond its edge."""
    rect(CAPM, x, y, x + UNIT, y + UNIT)
    cuts(VIA3, x + 0.14, y + 0.14, x + UNIT - 0.14, y + 0.34, 0.2, 0.2)
    rect(M4, x + 0.1, y + 0.075, x + UNIT - 0.1, y + 0.405)
    if direction == "left":
        rect(M4, x - 0.9, y + 0.075, x + 0.1, y + 0.405)
        via3(x - 0.6, y + 0.24)
    elif direction == "right":
        rect(M4, x + UNIT - 0.1, y + 0.075, x + 3.2, y + 0.405)
        via3(x + 2.9, y + 0.24)
    elif direction == "down":
        rect(M4, x + 0.95, y - 0.9, x + 1.35, y + 0.405)
        via3(x + 1.15, y - 0.6)
    else:
        rect(M4, x + 0.95, y + 0.075, x + 1.35, y + 3.2)
        via3(x + 1.15, y + 2.9)


def unit(x, y, spare):
    """Active unit with its own bottom plate. The plate's tab below the unit takes a via2
    down to an M2 stub under the plate, which drops on the unit's M1 track."""
    rect(CAPM, x, y, x + UNIT, y + UNIT)
    rect(M3, x - 0.14, y - 0.54, x + UNIT + 0.14, y + UNIT + 0.14)
    via2(x + UNIT / 2, y - 0.34)
    if spare:
        # top plate strapped to its own bottom plate, under the row's strap
        cuts(VIA3, x + 0.14, y + 0.14, x + UNIT - 0.14, y + 0.34, 0.2, 0.2)
        rect(M4, x + 0.1, y + 0.075, x + UNIT - 0.1, y + 0.405)
        rect(M4, x + 0.3, y - 0.54, x + 0.7, y + 0.405)
        via3(x + 0.5, y - 0.34)
    else:
        cuts(VIA3, x + 0.14, y + STRAP_Y - 0.1, x + UNIT - 0.14, y + STRAP_Y + 0.1, 0.2, 0.2)


def array(x0, y0):
    """Units in rows of one side each, in the order a b b a; ring of dummies on a vss plate.
    Returns the ring plate's outline."""
    units = floorplan()
    size = ACTIVE + 2
    xs = [x0 + c * CELL for c in range(size)]
    ys = [y0 + r * ROW for r in range(size)]
    left, right = xs[0] - 1.14, xs[-1] + UNIT + 1.14
    low, high = ys[0] - 1.14, ys[-1] + UNIT + 1.14

    rect(M3, left, low, right, ys[0] + UNIT + 0.14)
    rect(M3, left, ys[-1] - 0.14, right, high)
    rect(M3, left, low, xs[0] + UNIT + 0.14, high)
    rect(M3, xs[-1] - 0.14, low, right, high)
    for r, y in enumerate(ys):
        for c, x in enumerate(xs):
            if c == 0:
                dummy(x, y, "left")
            elif c == size - 1:
                dummy(x, y, "right")
            elif r == 0:
                dummy(x, y, "down")
            elif r == size - 1:
                dummy(x, y, "up")

    for row in range(ACTIVE):
        y = ys[row + 1]
        side = "a" if row % 4 in (0, 3) else "b"
        cells = [(xs[column + 1], units[(row, column)][1]) for column in range(ACTIVE)]
        for x, bit in cells:
            unit(x, y, bit is None)
        hwire(M4, xs[1], xs[-2] + UNIT - 0.1, y + STRAP_Y, STRAP_WIDTH)
        straps.setdefault(f"in{side}", []).append((y + STRAP_Y, xs[1]))

        present = sorted({bit for _, bit in cells if bit is not None}, reverse=True)
        slots = {f"x{side}{bit}": k for k, bit in enumerate(present)}
        slots["vss"] = SHIELD_SLOT
        for x, bit in cells:
            net = "vss" if bit is None else f"x{side}{bit}"
            y_track = y + SLOT0 + slots[net] * SLOT_PITCH
            rect(M2, x + UNIT / 2 - 0.14, y - 0.48, x + UNIT / 2 + 0.14, y_track + 0.16)
            via1_flat(x + UNIT / 2, y_track)
        for net, slot in slots.items():
            y_track = y + SLOT0 + slot * SLOT_PITCH
            starts = [x for x, bit in cells if ("vss" if bit is None else f"x{side}{bit}") == net]
            x_from = xs[1] if net == "vss" else min(starts) + UNIT / 2 - 0.2
            if net == "vss":
                # the shield ends on the ring plate, which is vss
                hwire(M1, x_from, right - 0.4, y_track, 0.17)
                via1_flat(right - 0.4, y_track)
                via2(right - 0.4, y_track)
            else:
                bottom.setdefault(net, []).append((y_track, x_from))
    return left, low, right, high


def switches():
    """Bit switches and inverters, as rows of single-gate islands."""
    xa = [f"xa{bit}" for bit in range(BITS)]
    xb = [f"xb{bit}" for bit in range(BITS)]
    on = [f"t{bit}" for bit in range(BITS)]
    off = [f"t{bit}b" for bit in range(BITS)]
    gates_n, gates_p, grounds, inverters_n, inverters_p = [], [], [], [], []
    for bit in range(BITS):
        t, tb, a, b = on[bit], off[bit], xa[bit], xb[bit]
        gates_n += [["outa", t, a], [b, t, "outb"]]
        gates_p += [["outa", tb, a], [b, tb, "outb"]]
        grounds += [[a, tb, "vss"], ["vss", tb, b]]
        inverters_n.append(["vss", t, tb])
        inverters_p.append(["vdd", t, tb])
    return [
        ("nfet", "vss", [("mos", [(1.0, 0.15, islands(*gates_n)), (0.42, 0.15, islands(*grounds)),
                                  (0.42, 0.15, islands(*inverters_n))],
                          ["outa", "outb"] + xa + xb + ["vss"] + off, on + off)]),
        ("pfet", "vdd", [("mos", [(2.0, 0.15, islands(*gates_p)), (0.84, 0.15, islands(*inverters_p))],
                          ["outa", "outb"] + xa + xb + ["vdd"] + off, off + on)]),
    ]


def label(net, x, y):
    draw.top.shapes(draw.layout.layer(*LABEL[M3])).insert(db.Text(net, round(x * 1000), round(y * 1000)))


def route(plate, y_port):
    """M3 columns: the summing nodes left of the array, every other net in the channel on
    its right. The vss column joins the ring plate."""
    left, low, right, high = plate
    spans = {}

    # The two summing nodes' columns stand apart, because their coupling counts twice
    # in the differential noise gain.
    columns = {"ina": left - COLUMN, "inb": left - 4 * COLUMN}
    for net, found in straps.items():
        for y, x_to in found:
            hwire(M4, columns[net] - 0.2, x_to, y, STRAP_WIDTH)
            via3(columns[net], y)
            spans.setdefault(net, []).append(y)

    order = (["vss", None] + [f"xa{bit}" for bit in range(BITS)] + [f"xb{bit}" for bit in range(BITS)]
             + ["outa", "outb"] + [f"t{bit}b" for bit in range(BITS)] + [f"t{bit}" for bit in range(BITS)] + ["vdd"])
    for k, net in enumerate(order):
        if net:
            columns[net] = right + COLUMN * (k + 1)
    rect(M3, right - 0.2, low, columns["vss"] + 0.2, low + 2.0)
    spans["vss"] = [low + 1.0]

    for net, found in bottom.items():
        for y, x_from in found:
            hwire(M1, x_from, columns[net] + 0.16, y, 0.17)
            via1_flat(columns[net], y)
            via2(columns[net], y)
            spans.setdefault(net, []).append(y)
    for net, found in tracks["right"].items():
        for y, x1, x2 in found:
            hwire(M2, x1, max(x2, columns[net] + 0.2), y, 0.32)
            via2(columns[net], y)
            spans.setdefault(net, []).append(y)

    for net in PORTS:
        if net not in straps:
            spans[net].append(y_port)
        label(net, columns[net], min(spans[net]))
    for net, found in spans.items():
        vwire(M3, columns[net], min(found) - 0.2, max(found) + 0.2, 0.4)
    return columns


def build():
    y = 0.0
    x_edge = 4.0 + 16 * CELL
    for kind, body, rows in switches():
        y = block(y, kind, body, rows, "right", x_edge) + 2.5
    plate = array(4.0 + 1.14, y + 1.14)
    return route(plate, -2.0)


if __name__ == "__main__":
    draw.start("hazel_trimcap")
    build()
    os.makedirs("build/gds", exist_ok=True)
    draw.layout.write("build/gds/hazel_trimcap.gds")
