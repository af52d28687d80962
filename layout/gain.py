"""Layout of hazel_gain on SKY130, written to build/gds/hazel_gain.gds."""

import os

import klayout.db as db

import draw
from draw import CAPM, M2, M3, M4, VIA3, block, chain, cuts, hwire, islands, rect, tracks, via2, via3, vwire

PORTS = "vdd vss ip in sp sn gp gn op on tp tn vcm ib cmo cmi rst pd".split()

UNIT = 6.92        # MIM cell side
CELL = 8.50        # cell pitch along a row
COLS, ROWS = 18, 12
SP_ROWS = {0, 3, 5, 7, 8, 10}   # rows of sp over ip, the others sn over in
STRIP_ROOM = 1.5   # extra room each side of a C2 column for a vss strip
COLUMN = 0.80      # M3 column pitch
CLEAR = 1.40       # M3 to a MIM cell of another plate

stubs = []         # (net, y, x_from, width, channel) on M4


def cell_nets(r, c):
    """Top and bottom plate of one place. C2 takes the four centre places, each side on a
    diagonal, and the four spares at the ends of the centre rows are dummies."""
    centre = {(5, 8): ("sp", "on"), (6, 9): ("sp", "on"), (5, 9): ("sn", "op"), (6, 8): ("sn", "op")}
    if (r, c) in centre:
        return centre[(r, c)]
    if r in (5, 6) and c in (0, COLS - 1):
        return ("vss", "vss")
    return ("sp", "ip") if r in SP_ROWS else ("sn", "in")


def main_net(r):
    return "sp" if r in SP_ROWS else "sn"


def gap_plan():
    """Tracks in every gap between rows, as (net, row group, height over the lower cells),
    and the gap's height. Odd rows face up (top plates up, bottom plates down) and even
    rows face down, so the gaps take summing nodes and bottom plates in turn."""
    plans = []
    for g in range(ROWS + 1):
        rows = [row for row in (g - 1, g) if 0 <= row < ROWS]
        outputs = any(cell_nets(row, c)[1] in ("op", "on") for row in rows for c in range(COLS))
        if g % 2 == 0:
            # summing nodes, with vss levels between them and the C2 plates of the centre rows
            names = list(dict.fromkeys(main_net(row) for row in rows))
            if outputs:
                names = ["vss"] + names + ["vss"]
            places = [(net, "", 0.64 + k * 0.8) for k, net in enumerate(names)]
            distance = max(1.58, places[-1][2] + 0.64)
        else:
            # Bottom plates. A C2 cell whose top net is not its row's takes a track of its
            # own here, behind a vss level. It starts right of the cell's own bottom tab
            # and leaves to the right, so no output track runs beside it.
            groups = []
            for row in rows:
                nets = [cell_nets(row, c) for c in range(COLS)]
                odd = [top for top, _ in nets if top not in (main_net(row), "vss")]
                row_outputs = [net for net in ("op", "on") if net in [bottom for _, bottom in nets]]
                group = ["vss"] if outputs or ("vss", "vss") in nets else []
                group += odd + (["vss"] if odd else []) + ["ip" if row in SP_ROWS else "in"]
                if row_outputs:
                    group += ["vss"] + row_outputs
                groups.append(group)
            low, high = groups
            places = [(net, "low", 0.64 + k * 0.8) for k, net in enumerate(low)]
            top_low = places[-1][2]
            distance = max(top_low + 0.8 * len(high) + 0.64, CLEAR + 0.2 + 0.8 * (len(high) - 1) + 0.64,
                           top_low + 0.2 + CLEAR)
            places += [(net, "high", distance - 0.64 - k * 0.8) for k, net in enumerate(high)]
        plans.append((places, distance))
    return plans


def track_y(plans, ys, gap, net, group=""):
    places, _ = plans[gap]
    for name, where, offset in places:
        if name == net and where == group:
            return ys[gap - 1] + UNIT + offset
    raise KeyError((gap, net, group))


def array(x0, y0):
    """C1 and C2 of both sides in a ring of dummy cells; returns the array's box."""
    plans = gap_plan()
    widened = (COLS // 2 - 2, COLS // 2 - 1, COLS // 2)
    xs = {c: x0 + c * CELL + STRIP_ROOM * sum(1 for k in widened if k < c) for c in range(-1, COLS + 1)}
    ys = {-1: y0}
    for r in range(ROWS + 1):
        ys[r] = ys[r - 1] + UNIT + plans[r][1]
    ring_gap = 1.3
    left, right = xs[-1] - ring_gap - 0.14, xs[COLS] + UNIT + ring_gap + 0.14
    low_edge, top_edge = ys[-1] - ring_gap - 0.14, ys[ROWS] + UNIT + ring_gap + 0.14
    ring_left, ring_right = xs[-1] + UNIT / 2, xs[COLS] + UNIT / 2

    # dummy ring on one vss plate, each top plate strapped outwards to it
    rect(M3, left, low_edge, xs[-1] + UNIT + 0.14, top_edge)
    rect(M3, xs[COLS] - 0.14, low_edge, right, top_edge)
    rect(M3, left, low_edge, right, ys[-1] + UNIT + 0.14)
    rect(M3, left, ys[ROWS] - 0.14, right, top_edge)
    for r in range(-1, ROWS + 1):
        for c in range(-1, COLS + 1):
            if 0 <= r < ROWS and 0 <= c < COLS:
                continue
            x, y = xs[c], ys[r]
            rect(CAPM, x, y, x + UNIT, y + UNIT)
            cuts(VIA3, x + 2.0, y + 2.0, x + UNIT - 2.0, y + UNIT - 2.0, 0.2, 0.2)
            rect(M4, x + 1.8, y + 1.8, x + UNIT - 1.8, y + UNIT - 1.8)
            if c in (-1, COLS):
                outward = -1 if c == -1 else 1
                edge = x if c == -1 else x + UNIT
                hwire(M4, edge + outward * 0.75, x + UNIT / 2, y + UNIT / 2, 0.4)
                via3(edge + outward * 0.75, y + UNIT / 2)
            else:
                outward = -1 if r == -1 else 1
                edge = y if r == -1 else y + UNIT
                vwire(M4, x + UNIT / 2, edge + outward * 0.75, y + UNIT / 2, 0.4)
                via3(x + UNIT / 2, edge + outward * 0.75)

    # active cells
    pins = {}
    for r in range(ROWS):
        up = r % 2 == 1
        top_gap, bottom_gap = (r + 1, r) if up else (r, r + 1)
        group = "high" if up else "low"
        for c in range(COLS):
            x, y = xs[c], ys[r]
            top, bottom = cell_nets(r, c)
            odd = top not in (main_net(r), "vss")
            x_top = x + UNIT - 2.0 if odd or not up else x + 2.0
            x_bottom = x + 2.0 if odd or not up else x + UNIT - 2.0
            rect(CAPM, x, y, x + UNIT, y + UNIT)
            rect(M3, x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
            cuts(VIA3, x_top - 0.1, y + 1.8, x_top + 0.1, y + UNIT - 1.8, 0.2, 0.2)
            inner, outer = (y + 1.7, y + UNIT - 1.7) if up else (y + UNIT - 1.7, y + 1.7)

            # bottom plate
            y_track = track_y(plans, ys, bottom_gap, bottom, group)
            vwire(M3, x_bottom, y_track, y - 0.14 if up else y + UNIT + 0.14, 0.4)
            via3(x_bottom, y_track)
            pins.setdefault((bottom, y_track), []).append(x_bottom)

            # top plate; dummies and the odd C2 cells use the bottom gap
            if top == "vss" or odd:
                y_track = track_y(plans, ys, bottom_gap, top, group)
                vwire(M4, x_top, y_track, outer, 0.4)
            else:
                y_track = track_y(plans, ys, top_gap, top)
                vwire(M4, x_top, inner, y_track, 0.4)
            pins.setdefault((top, y_track), []).append(x_top)

    # Vss strips between the C2 cells and their neighbours in the row. Without them the
    # plates' fringe to the next cell's top plate added about 0.03 fF of feedback a side.
    y_strip = min(ys[4] + UNIT + offset for name, group, offset in plans[5][0] if name == "vss" and group == "high")
    strips = [(xs[k] + UNIT + xs[k + 1]) / 2 for k in widened]
    for x in strips:
        vwire(M3, x, y_strip, ys[6] + UNIT + 0.14, 0.4)
        via3(x, y_strip)

    # vss levels of the centre gap, broken where a C2 tab passes
    for name, _, offset in plans[6][0]:
        if name != "vss":
            continue
        y = ys[5] + UNIT + offset
        tabs = sorted(x for (net, y_pin), found in pins.items() if ys[5] + UNIT < y_pin < ys[6]
                      and ((net == main_net(5) and y < y_pin) or (net == main_net(6) and y > y_pin))
                      for x in found if strips[0] < x < strips[-1])
        edges = [strips[0]] + [v for x in tabs for v in (x - 0.75, x + 0.75)] + [strips[-1]]
        for x1, x2 in zip(edges[::2], edges[1::2]):
            hwire(M4, x1 - 0.2, x2 + 0.2, y, 0.4)
        for x in strips:
            via3(x, y)

    # Tracks. Bottom plates leave to the left and summing nodes to the right. A vss track
    # ends on the ring plate nearer its pins, and one with no pins runs across.
    for g, (places, _) in enumerate(plans):
        for name, group, offset in places:
            y = ys[g - 1] + UNIT + offset
            if name == "vss" and (name, y) not in pins and g % 2 == 1:
                hwire(M4, ring_left, ring_right, y, 0.4)
                via3(ring_left, y)
                via3(ring_right, y)
    for (net, y), found in pins.items():
        if net == "vss":
            middle = (xs[0] + xs[COLS - 1] + UNIT) / 2
            for side in (-1, 1):
                near = [x for x in found if (x - middle) * side > 0]
                if near:
                    ring = ring_left if side < 0 else ring_right
                    hwire(M4, ring, max(near) + 0.2 if side < 0 else min(near) - 0.2, y, 0.4)
                    via3(ring, y)
        elif net in ("sp", "sn"):
            hwire(M4, min(found) - 0.2, ring_right, y, 0.4)
            stubs.append((net, y, ring_right, 0.4, "right"))
        else:
            hwire(M4, ring_left, max(found) + 0.2, y, 0.4)
            stubs.append((net, y, ring_left, 0.4, "left"))
    return left, low_edge, right, top_edge


def mim(x, y, size, top_net, bottom_net):
    """One MIM capacitor, its plates carried to the left channel."""
    for net, (y_tab, x_tab) in zip((top_net, bottom_net), draw.mim(x, y, size)):
        stubs.append((net, y_tab, x_tab, 0.6, "left"))


def unit(source, gate, drain):
    return [source, gate, drain]


def left_blocks():
    """The blocks on the left channel: those left of it, from the bottom, and those over the array."""
    tied = ["vss"] * 3

    # divider units of six 90 um strips, both sides interleaved, between the zero resistors
    units = {"p1a": ("op", "dp1"), "p1b": ("dp1", "dp2"), "p1c": ("dp2", "tp"), "p2": ("tp", "tc"),
             "n2": ("tc", "tn"), "n1a": ("on", "dn1"), "n1b": ("dn1", "dn2"), "n1c": ("dn2", "tn")}
    order = ["p1a", "n1a", "p2", "p1b", "n1b", "n2", "p1c", "n1c"]
    nets, lengths = [("x1", "zp")], [33]
    nets += chain("ncb", "vss", 4, "cb")
    lengths += [80.75] * 4
    for name in order:
        nets += chain(*units[name], 6, name)
        lengths += [90] * 6
    nets.append(("x2", "zn"))
    lengths.append(33)
    resistors = ("res", "vss", [("res", lengths, nets,
                                 ["op", "on", "tp", "tn", "tc", "dp1", "dp2", "dn1", "dn2", "ncb", "vss", "x1", "x2"],
                                 ["zp", "zn"])])

    # Fixed loads A B diode B A, each unit as two 16 um halves in two rows, which keeps
    # every point of the diffusion within reach of a tap. Steered loads and the CMFB
    # diodes in mirror order.
    fixed = islands(tied, unit("vss", "nfix", "k1"), unit("vss", "nfix", "k2"), unit("vss", "nfix", "nfix"),
                    unit("vss", "nfix", "k2"), unit("vss", "nfix", "k1"), tied)
    steered_units = [("k1", "cmi"), ("k2", "cmi"), ("kd", "cmo"), ("kr", "cref")]
    steered = islands(tied, *[unit("vss", g, d) for d, g in steered_units + steered_units[::-1]], tied)
    drivers = islands(tied, *[unit("vss", g, d) for d, g in [("op", "x1"), ("on", "x2"), ("on", "x2"),
                                                             ("op", "x1"), ("op", "x1"), ("on", "x2")]], tied)
    power_down = islands(["x1", "pd", "vss"], ["vss", "pd", "x2"])
    loads = ("nfet", "vss", [
        ("mos", [(16, 16, fixed)], ["vss", "k1", "k2", "nfix"], ["nfix", "vss"]),
        ("mos", [(16, 16, fixed)], ["vss", "k1", "k2", "nfix"], ["nfix", "vss"]),
    ])
    nmos = ("nfet", "vss", [
        ("mos", [(2, 6, steered)], ["vss", "k1", "k2", "kd", "kr"], ["cmi", "cmo", "cref", "vss"]),
        ("mos", [(4, 1, drivers), (0.42, 1, power_down)], ["vss", "op", "on", "x1", "x2"], ["x1", "x2", "pd", "vss"]),
    ])
    cascodes = islands(tied, unit("k1", "ncas", "x1"), unit("kd", "ncas", "cmo"), unit("kr", "ncas", "cref"),
                       unit("k2", "ncas", "x2"), tied)
    nmos_lvt = ("nfet_lvt", "vss", [
        ("mos", [(10, 1, cascodes), (5, 1, ["ncb", "ncas", "ncas"])],
         ["vss", "k1", "kd", "kr", "k2", "ncb", "x1", "cmo", "cref", "x2", "ncas"], ["ncas", "vss"]),
    ])

    # PMOS sources, 12/4 units on ib. The reference diode takes the centre, and the two
    # places of each pair about it hold mirror images (op and on, nfix and ncas, ct1 and ct2).
    mirror = {"op": "on", "on": "op", "nfix": "ncas", "ct1": "ct2", "tail": "tail"}
    right_half = ["tail", "op", "on", "tail", "op", "on", "tail", "on", "nfix", "op", "ct1"]
    drains = [mirror[d] for d in right_half[::-1]] + ["ib"] + right_half
    spare = ["vdd"] * 3
    sources = islands(spare, *[unit("vdd", "ib", d) for d in drains], spare)
    pmos = ("pfet_lvt", "vdd", [
        ("mos", [(12, 4, sources)], ["vdd", "ib", "tail", "op", "on", "nfix", "ncas", "ct1", "ct2"], ["ib", "vdd"]),
    ])

    def cmfb(tail):
        seq = islands([tail] * 3, ["cmo", "tc", tail], [tail, "vcm", "cref"], [tail] * 3)
        return ("pfet_lvt", tail, [("mos", [(6, 2, seq)], [tail, "cmo", "cref"], ["tc", "vcm", tail])])

    return [resistors, nmos, nmos_lvt], [cmfb("ct1"), cmfb("ct2"), pmos, loads]


def right_blocks():
    """Reset switches and the input pair, right of the summing-node channel."""
    # one switch a row, the summing node's drain on the nearest track
    switches = ("nfet", "vss", [
        ("mos", [(0.42, 0.15, ["sp", "rst", "tn"])], ["sp", "vss", "tn"], ["rst"]),
        ("mos", [(0.42, 0.15, ["sn", "rst", "tp"])], ["sn", "vss", "tp"], ["rst"]),
    ])
    # input pair quad, eight fingers a side in each row, the second row swapped
    half = ["gp", "x1", "gp", "tail", "gn", "x2", "gn", "tail", "gn", "x2", "gn", "tail", "gp", "x1", "gp", "tail"]
    swap = {"gp": "gn", "gn": "gp", "x1": "x2", "x2": "x1"}
    row_a = ["tail", "tail", "tail"] + half + half + ["tail", "tail"]
    row_b = [swap.get(token, token) for token in row_a]
    pair = ("pfet_lvt", "tail", [("mos", [(20, 4, row_a)], ["tail", "x1", "x2"], ["gp", "gn", "tail"]),
                                 ("mos", [(20, 4, row_b)], ["tail", "x1", "x2"], ["gn", "gp", "tail"])])
    return [switches, pair]


def label(net, x, y):
    draw.top.shapes(draw.layout.layer(70, 5)).insert(db.Text(net, round(x * 1000), round(y * 1000)))


# Column order of each channel, from the side of its first tracks. The array's bottom
# plates take the left channel's columns next to the array. In the right channel the
# summing nodes and the pair's gates lie between vss columns, and every other net of the
# right stack goes on to the far channel.
LEFT_ORDER = ["vss", "vdd", "ib", "vcm", "cmi", "cmo", "pd", "ct1", "ct2", "cref", "kd", "kr", "ncas", "ncb", "nfix",
              "k1", "k2", "tail", "x1", "x2", "zp", "zn", "tc", "dp1", "dp2", "dn1", "dn2", "tp", "tn",
              "op", "on", "in", "ip"]
RIGHT_ORDER = ["vss:a", "sp", "vss:b", "sn", "vss:c", "gn", "vss:d", "gp", "vss:e"]
FAR_ORDER = ["rst", "vss", "tn", "tp", "x2", "x1", "tail"]


def route(channels):
    """M3 columns, M4 bridges along the bottom for nets in more than one channel, and the
    port labels. A channel is (first column, column order, M2 track groups it takes)."""
    columns, spans = {}, {}
    for name, (start, order, _) in channels.items():
        for k, net in enumerate(order):
            columns[(name, net)] = start + k * COLUMN
    for name, (_, _, groups) in channels.items():
        for group in groups:
            for net, found in tracks[group].items():
                if (name, net) not in columns:
                    continue
                column = columns[(name, net)]
                for y, x1, x2 in found:
                    hwire(M2, min(x1, column - 0.2), max(x2, column + 0.2), y, 0.32)
                    via2(column, y)
                    spans.setdefault((name, net), []).append(y)
    for net, y, x_from, width, name in stubs:
        column = columns[(name, net)]
        hwire(M4, min(x_from, column - 0.2), max(x_from, column + 0.2), y, width)
        via3(column, y)
        spans.setdefault((name, net), []).append(y)
    for group in tracks:
        for net in tracks[group]:
            assert any((name, net) in spans for name, (_, _, groups) in channels.items() if group in groups), net

    # shields span their neighbours
    for name, (_, order, _) in channels.items():
        for k, net in enumerate(order):
            if net.startswith("vss:"):
                near = [spans[(name, other)] for other in order[max(k - 1, 0):k + 2] if (name, other) in spans]
                spans[(name, net)] = [min(min(found) for found in near), max(max(found) for found in near)]

    # bridges, vss lowest
    nets = {}
    for name, net in spans:
        nets.setdefault(net.split(":")[0], []).append((name, net))
    y_low = draw.top.dbbox().bottom - 2.0
    shared = sorted(net for net, found in nets.items() if len(found) > 1 and net != "vss") + ["vss"]
    for k, net in enumerate(shared):
        y = y_low - k * 0.8
        xs = [columns[key] for key in nets[net]]
        hwire(M4, min(xs) - 0.2, max(xs) + 0.2, y, 0.4)
        for key in nets[net]:
            via3(columns[key], y)
            spans[key].append(y)
    for key, found in spans.items():
        vwire(M3, columns[key], min(found) - 0.35, max(found) + 0.35, 0.4)
    for net in PORTS:
        key = next(key for key in spans if key[1] == net)
        label(net, columns[key], max(spans[key]))


def build():
    # Left stack, right-aligned to the left channel, and the array right of the channel.
    # The blocks over the array face the same channel from the other side, so the left
    # stack's tracks must end below the array's top and the capacitors' stubs above it.
    lower, upper = left_blocks()
    y = 0.0
    for kind, body, rows in lower:
        y = block(y, kind, body, rows, "right", -0.8, channel="stack") + 2.5
    left_channel = 0.8
    x_array = left_channel + len(LEFT_ORDER) * COLUMN + 2.0 + 1.3 + 0.14 + CELL
    left, bottom, right, top_edge = array(x_array, 10.0)
    assert y - 2.5 < top_edge
    y = top_edge + 3.0
    for size, top_net, bottom_net in [(9.85, "zp", "op"), (9.85, "zn", "on"), (UNIT, "op", "tc"), (UNIT, "on", "tc")]:
        mim(-0.8 - 1.6 - 1.5 - size, y, size, top_net, bottom_net)
        y += size + 3.0
    y = top_edge + 3.0
    for kind, body, rows in upper:
        y = block(y, kind, body, rows, "left", left + 0.8, channel="upper") + 2.5

    # right stack beside the summing-node channel
    right_channel = right + 2.0
    x_stack = right_channel + len(RIGHT_ORDER) * COLUMN + 1.0
    y = (bottom + top_edge) / 2 - 40.0
    for kind, body, rows in right_blocks():
        y = block(y, kind, body, rows, "left", x_stack + 0.8, channel="pair") + 2.5
    x_far = draw.top.dbbox().right + 1.5

    # the ring plate joins the vss bridge through a column of its own
    stubs.append(("vss", bottom + 0.3, left + 1.2, 0.4, "ring"))
    route({"left": (left_channel, LEFT_ORDER, ["stack", "upper"]),
           "right": (right_channel, RIGHT_ORDER, ["pair"]),
           "far": (x_far, FAR_ORDER, ["pair"]),
           "ring": (left + 0.3, ["vss"], [])})


if __name__ == "__main__":
    draw.start("hazel_gain")
    build()
    os.makedirs("build/gds", exist_ok=True)
    draw.layout.write("build/gds/hazel_gain.gds")
