"""Layout of hazel_core on SKY130, written to build/gds/hazel_core.gds."""

import os

import klayout.db as db

import draw
from draw import (CAPM, LABEL, M2, M3, M4, VIA3, block, chain, cuts, hwire, islands, join, pairs, rect, tracks,
                  via2, via3, vwire)

PORTS = "vdd vss inp inn cgp cgn csp csn gsp gsn gtp gtn vcm ib_ota ib_gen vc vca bm bmg cmfb cmfg rst pd pdb".split()

# Left channel, from the stack to Cf0. The CSA nets are mirrored about a vss column, and
# each OTA gate sits beside its summing node. The gain stage's summing nodes lie between
# vss columns, away from the divider taps, whose coupling acts as feedback capacitance
# (a tap beside gsp lowered the gain by 0.9 %), and from ib_ota, which follows vdd.
# The reset and power-down lines swing the whole supply, so they take the columns at the
# stack end.
LEFT_ORDER = ["rst", "pd", "vdd", "ib_ota", "tail", "topn", "topp", "cmtail", "cmsense", "pbias", "nbias",
              "nstack", "pstack", "degd", "degn", "degp", "foldn", "foldp", "cmdrain", "cmfg", "cmfb", "vcm",
              "vc", "n", "p", "gtn", "gtp", "vss:tap", "gsp", "vss:sum", "gsn", "vss:csa",
              "csn", "cgp", "inp", "vss", "inn", "cgn", "csp"]

# The generator's power-down lines take the outer columns of the right channel, with vdd
# between them and vcm.
RIGHT_LAST = ["pd", "pdb"]

# Bridges run in name order, but pd takes the first one, next to the port row, to keep its
# full-width bridge away from p and vcm. vss stays the lowest, where the shield columns tie to it.
BRIDGE_FIRST, BRIDGE_LAST = ["pd"], ["vdd", "vss"]

# Bias and supply nets whose tracks all lie above the summing nodes' tracks take their
# ports and bridges at the top edge, so that their columns stop short of those tracks.
TOP = {"vdd", "ib_ota", "cmfg", "cmfb"}

# vcm serves the hold switches at the bottom and the CMFB pair near the top. Its left
# column is broken at this height, and the upper piece takes a bridge at the top edge.
SPLIT = {"vcm": 50.0}

# Where these columns cross the summing nodes' tracks, a vss plate on M3 takes the
# column's place and the column passes over it on M4.
SUMMING = ["inp", "inn", "cgp", "cgn", "gsp", "gsn"]
GUARDED = {"vcm", "vc", "n", "p", "cmfb", "cmsense"}

COLUMN = 0.80      # M3 column pitch
CELL = 3.80        # Cf0 unit pitch along a row
ROW = 4.30         # Cf0 row pitch, with room for the bottom-plate strip under each row
UNIT = 2.30        # Cf0 unit side

tracks.update({"left": {}, "right": {}, "m4": {}})   # stack -> net -> [(y, x1, x2)] on M2
stubs = {}                                          # net -> [(y, x_from, width, channel)] on M4


# Ten of each side's 90 places are dummies at the row ends, which puts the low end of the
# trim range at code 10. Rows i and 11 - i take their dummies at mirrored ends, so both
# sides keep their centroids at the array's centre.
SPARE = {0: (1, 15), 3: (1, 15), 8: (1, 15), 11: (1, 15), 4: (1,), 7: (15,),
         1: (1, 15), 2: (1, 15), 9: (1, 15), 10: (1, 15), 5: (1,), 6: (15,)}


def spare(x, y, ring_x):
    """A dummy unit at a row end, joined to the ring's plate and strap beside it."""
    rect(M3, min(x - 0.14, ring_x + UNIT), y - 0.52, max(x + UNIT + 0.14, ring_x), y + UNIT + 0.14)
    cuts(VIA3, x + 0.14, y + 1.92, x + UNIT - 0.14, y + 2.12, 0.2, 0.2)
    rect(M4, min(x + 0.1, ring_x + UNIT - 0.1), y + 1.85, max(x + UNIT - 0.1, ring_x + 0.1), y + 2.19)


def cf0(x0, y0):
    """Cf0: 80 units a side in ABBA rows, inside a ring of dummy units shorted to vss.
    Its rows leave on M4 to the left."""
    cols, rows = 17, 14
    xs = [x0 + c * CELL for c in range(cols)]
    ys = [y0 + r * ROW for r in range(rows)]
    left, right = xs[0] - 1.14, xs[-1] + UNIT + 1.14
    bottom, top_edge = ys[0] - 1.14, ys[-1] + UNIT + 1.14

    # dummy ring plate
    rect(M3, left, bottom, right, ys[0] + UNIT + 0.14)
    rect(M3, left, ys[-1] - 0.14, right, top_edge)
    rect(M3, left, bottom, xs[0] + UNIT + 0.14, top_edge)
    rect(M3, xs[-1] - 0.14, bottom, right, top_edge)

    for r, y in enumerate(ys):
        for c, x in enumerate(xs):
            rect(CAPM, x, y, x + UNIT, y + UNIT)
            if 0 < r < rows - 1 and 0 < c < cols - 1:
                continue
            # dummy: top plate strapped to its own bottom plate
            cuts(VIA3, x + 0.14, y + 1.92, x + UNIT - 0.14, y + 2.12, 0.2, 0.2)
            rect(M4, x + 0.1, y + 1.85, x + UNIT - 0.1, y + 2.19)
            if c == 0:
                rect(M4, x - 0.9, y + 1.85, x + 0.1, y + 2.19)
                via3(x - 0.6, y + 2.02)
            elif c == cols - 1:
                rect(M4, x + UNIT - 0.1, y + 1.85, x + 3.2, y + 2.19)
                via3(x + 2.9, y + 2.02)
            elif r == 0:
                rect(M4, x + 0.95, y - 0.9, x + 1.35, y + 1.85)
                via3(x + 1.15, y - 0.6)
            else:
                rect(M4, x + 0.95, y + 2.19, x + 1.35, y + 3.2)
                via3(x + 1.15, y + 2.9)

    # Active rows: each unit has its own bottom plate, reached by an M4 strip under the
    # row, and the top plates are joined by a narrow M4 strip across the middle. M4 is
    # kept off the bottom plates because its fringe there adds to Cf0.
    for r in range(1, rows - 1):
        y = ys[r]
        top_net, bottom_net = ("inp", "csn") if (r - 1) % 4 in (0, 3) else ("inn", "csp")
        for c in range(1, cols - 1):
            x = xs[c]
            if c in SPARE.get(r - 1, ()):
                spare(x, y, xs[0] if c == 1 else xs[-1])
                continue
            rect(M3, x - 0.14, y - 0.52, x + UNIT + 0.14, y + UNIT + 0.14)
            cuts(VIA3, x + 0.14, y + 1.05, x + UNIT - 0.14, y + 1.25, 0.2, 0.2)
            cuts(VIA3, x + 0.55, y - 0.44, x + UNIT - 0.55, y - 0.24, 0.2, 0.2)
        stubs.setdefault(top_net, []).append((y + 1.15, xs[-2] + UNIT - 0.1, 0.4, 0))
        stubs.setdefault(bottom_net, []).append((y - 0.34, xs[-2] + UNIT - 0.4, 0.4, 0))
    stubs.setdefault("vss", []).append((ys[0] + 2.02, xs[0] - 0.6, 0.32, 0))
    return right, top_edge


def mim(x, y, size, top_net, bottom_net):
    """One MIM capacitor, its plates carried to the right channel."""
    for net, (y_tab, x_tab) in zip((top_net, bottom_net), draw.mim(x, y, size)):
        stubs.setdefault(net, []).append((y_tab, x_tab, 0.6, 1))


def lift(channel):
    """Carry the M2 tracks of a block that lies between the channels on to M4."""
    for net, found in tracks["m4"].items():
        for y, _, x2 in found:
            via2(x2 - 0.2, y)
            via3(x2 - 0.2, y)
            rect(M3, x2 - 0.45, y - 0.25, x2 + 0.05, y + 0.25)
            stubs.setdefault(net, []).append((y, x2 - 0.2, 0.4, channel))
    tracks["m4"].clear()


def bridge(columns, spans, net, y):
    hwire(M4, columns[0][net] - 0.2, columns[1][net] + 0.2, y, 0.4)
    for index in (0, 1):
        via3(columns[index][net], y)
        spans[(index, net)].append(y)


def guards(found):
    """vss plates for the summing nodes' tracks, one for each group of them in a block,
    each tied to the vss track of that group."""
    ys = sorted(y for net in SUMMING for y, _, _ in found.get(net, []))
    groups = []
    for y in ys:
        if groups and y - groups[-1][-1] <= 1.0:
            groups[-1].append(y)
        else:
            groups.append([y])
    plates = []
    for group in groups:
        ties = [y for y, _, _ in found["vss"] if group[0] - 0.6 < y < group[-1] + 0.6]
        if ties:
            tie = min(ties, key=lambda y: abs(y - (group[0] + group[-1]) / 2))
            plates.append((min(group[0], tie) - 0.5, max(group[-1], tie) + 0.5, tie))
    return plates


def shielded_column(x, low, high, plates):
    """An M3 column that passes each plate on M4."""
    y = low
    for bottom, top, tie in sorted(plates):
        vwire(M3, x, y, bottom - 0.3, 0.4)
        via3(x, bottom - 0.5)
        via3(x, top + 0.5)
        vwire(M4, x, bottom - 0.5, top + 0.5, 0.4)
        vwire(M3, x, bottom, top, 0.4)
        via2(x, tie)
        y = top + 0.3
    vwire(M3, x, y, high, 0.4)


def route(stacks, starts):
    """M3 columns in one channel a stack, M4 bridges for nets in both, port labels.
    The capacitors lie between the channels, so their nets take the inner columns."""
    count = [{}, {}]
    for index, stack in enumerate(stacks):
        for net, found in tracks[stack].items():
            count[index][net] = len(found)
    for net, found in stubs.items():
        for *_, index in found:
            count[index][net] = count[index].get(net, 0) + 1
    shared = (BRIDGE_FIRST + [net for net in sorted(set(count[0]) & set(count[1]))
                              if net not in BRIDGE_FIRST + BRIDGE_LAST] + BRIDGE_LAST)
    columns, shields, ends = [{}, {}], [], []
    for index in (0, 1):
        x = starts[index]
        nets = sorted(count[index])
        if index == 0:
            order = [net for net in nets if net not in LEFT_ORDER] + LEFT_ORDER
        else:
            order = ([net for net in nets if net in stubs]
                     + [net for net in nets if net not in stubs and net not in RIGHT_LAST] + RIGHT_LAST)
        for net in order:
            if net.startswith("vss:"):
                x += COLUMN
                shields.append(x)
            elif net in count[index] and (count[index][net] > 1 or net in PORTS or net in shared):
                x += COLUMN
                columns[index][net] = x
        ends.append(x + COLUMN)
    missing = [net for net in PORTS if net not in columns[0] and net not in columns[1]]
    assert not missing, missing

    spans = {}
    for index, stack in enumerate(stacks):
        for net, column in columns[index].items():
            for y, x1, x2 in tracks[stack].get(net, []):
                hwire(M2, min(x1, column - 0.2), max(x2, column + 0.2), y, 0.32)
                via2(column, y)
                spans.setdefault((index, net), []).append(y)
    for net, found in stubs.items():
        for y, x_from, width, index in found:
            column = columns[index][net]
            hwire(M4, min(x_from, column - 0.2), max(x_from, column + 0.2), y, width)
            via3(column, y)
            spans.setdefault((index, net), []).append(y)
    # Port labels sit just below the tracks and the bridges below them, so that no bridge
    # passes a summing node's column. The TOP nets have both at the top edge instead.
    y_low = min(y for found in spans.values() for y in found) - 2.0
    y_top = max(y for found in spans.values() for y in found) + 0.2
    y_high = y_top + 1.8
    low_bridges = [net for net in shared if net not in TOP]
    high_bridges = [net for net in shared if net in TOP or net in SPLIT]
    for k, net in enumerate(low_bridges):
        bridge(columns, spans, net, y_low - 2.0 - k * 0.8)
    for k, net in enumerate(high_bridges):
        bridge(columns, spans, net, y_high + k * 0.8)

    # shield columns, tied to the left channel's vss column at the lowest bridge
    y_shield = y_low - 2.0 - (len(low_bridges) - 1) * 0.8
    for x in shields:
        vwire(M3, x, y_shield - 0.2, y_top, 0.4)
        hwire(M4, min(x, columns[0]["vss"]) - 0.2, max(x, columns[0]["vss"]) + 0.2, y_shield, 0.4)
        via3(x, y_shield)
    via3(columns[0]["vss"], y_shield)
    spans[(0, "vss")].append(y_shield)

    for net in PORTS:
        index = 0 if net in columns[0] else 1
        y_port, y_text = (y_high + len(high_bridges) * 0.8 + 0.6, -0.3) if net in TOP else (y_low, 0.3)
        spans[(index, net)].append(y_port)
        draw.top.shapes(draw.layout.layer(*LABEL[M3])).insert(
            db.Text(net, round(columns[index][net] * 1000), round((y_port + y_text) * 1000)))

    # columns, passing the vss plates on M4
    plates = guards(tracks[stacks[0]])
    for (index, net), found in spans.items():
        pieces = [found]
        if index == 0 and net in SPLIT:
            pieces = [[y for y in found if y < SPLIT[net]], [y for y in found if y >= SPLIT[net]]]
        for piece in pieces:
            low, high = min(piece) - 0.2, max(piece) + 0.2
            crossed = []
            if index == 0 and net in GUARDED:
                # A plate stops 0.7 um short of the column's own tracks, which leaves the
                # M3 piece between them its minimum area.
                for bottom, top, tie in plates:
                    if low < bottom and top < high:
                        bottom = max([bottom] + [y + 0.7 for y in piece if y < tie])
                        top = min([top] + [y - 0.7 for y in piece if y > tie])
                        assert top - bottom > 0.9, (net, tie)
                        crossed.append((bottom, top, tie))
            shielded_column(columns[index][net], low, high, crossed)
    return ends


def ota_and_mrc():
    """Left stack: hold switches, MRC row, gain-stage MRC, OTA devices and the sink resistors."""
    # Hold switches take one island each, because two 0.15 um gates on a shared strip
    # would put their poly heads closer than the poly spacing.
    # The n side's tracks lie nearer the row. Every track runs right to the channel, so
    # no strip then crosses a track of the other side. The gate lines lie between two
    # vss tracks, and the outer one keeps them from the MRC row's csp track.
    tied = ["vss"] * 3
    hold_row = [(0.42, 0.15, islands(tied, ["csn", "rst", "inp"], ["inp", "pd", "vcm"],
                                     ["vcm", "pd", "inn"], ["inn", "rst", "csp"], tied))]
    hold_below, hold_above = ["vcm", "csp", "inn", "vss", "inp", "csn"], ["vss", "rst", "pd", "vss"]

    # CSA MRC pair between the generator's twelve replica units, all one unit
    dummy, rep = ["vss"] * 5, ["p", "vc", "n", "vc", "p"]
    mrc_l = 0.25
    mrc_row = [(15, mrc_l, islands(dummy, *[rep] * 6)),
               (15, mrc_l, islands(["csn", "vc", "inp", "vc", "csn"], ["csp", "vc", "inn", "vc", "csp"])),
               (15, mrc_l, islands(*[rep] * 6, dummy))]
    gain_row = join(["vss"] * 3, ["gtn", "vc", "_m1", "vc", "gsp"], ["gsn", "vc", "_m2", "vc", "gtp"], ["vss"] * 3)
    # The taps take the tracks next to the gain row, and the vss track keeps them from
    # gsp and gsn: a summing node's track next to the row picked up 20 aF from the vc
    # gate ends. The vss track above the row hides vc's track from gsp's.
    gain_below, gain_above = ["gtn", "gtp", "vss", "gsn", "gsp"], ["vss", "vc"]

    pair_a = ["tail", "tail", "tail", "cgp", "foldn", "cgp", "tail", "cgn", "foldp", "cgn", "tail",
              "cgn", "foldp", "cgn", "tail", "cgp", "foldn", "cgp", "tail", "tail", "tail"]
    swap = {"cgp": "cgn", "cgn": "cgp", "foldn": "foldp", "foldp": "foldn"}
    pair_b = [swap.get(token, token) for token in pair_a]

    cmfb = ["cmtail", "cmtail", "cmtail",
            "cgp", "cmsense", "cgn", "cmtail", "vcm", "cmfb", "vcm", "cmtail",
            "csp", "cmsense", "csn", "cmtail", "vcm", "cmfb", "vcm", "cmtail",
            "cgn", "cmsense", "cgp", "cmtail", "vcm", "cmfb", "vcm", "cmtail", "cmtail", "cmtail"]
    # Bare vss tracks lie between vcm and the rest and between cgp and cgn. A net's first
    # place above the row is its own track, so with no vss gate there the first stays empty.
    cmfb_above = ["vss", "vcm", "vss", "csn", "cgp", "vss", "cgn", "csp", "cmtail"]

    tail_pair = pairs("vdd", "ib_ota", "tail", 2)
    pmos_a = join(["vdd"] * 3, *[tail_pair] * 5, pairs("vdd", "ib_ota", "topn", 2),
                  pairs("vdd", "ib_ota", "cmtail", 2), ["vdd"] * 3)
    pmos_b = join(["vdd"] * 3, tail_pair, tail_pair, pairs("vdd", "ib_ota", "topp", 2), tail_pair,
                  tail_pair, ["vdd", "ib_ota", "ib_ota"], ["vdd"] * 3)

    unit = {"N": ["degn", "cmfg", "foldn"], "P": ["degp", "cmfg", "foldp"],
            "D": ["degd", "cmfb", "cmdrain"], "X": ["vss"] * 3}
    sinks_a = islands(*[unit[k] for k in "XNPNPNPNPNPNPX"])
    sinks_b = islands(*[unit[k] for k in "XPNPNPDNPNPNX"])

    resistors = []
    for k in range(4):
        for side in "npnpnpnpnpndpnpnpnpnpnp":
            nodes = [f"deg{side}", f"r{side}1", f"r{side}2", f"r{side}3", "vss"]
            low, high = nodes[k], nodes[k + 1]
            resistors.append((low, high) if k % 2 == 0 else (high, low))
    return [
        ("nfet", "vss", [("mos", hold_row, hold_below, hold_above)]),
        ("nfet", "vss", [("mos", mrc_row, ["n", "p", "csn", "inp", "vss", "inn", "csp"], ["vc", "vss"])]),
        ("nfet", "vss", [("mos", [(3.3, mrc_l, gain_row)], gain_below, gain_above)]),
        # the bare vss track over pair_b keeps cgn's track from the CMFB row's cmfb track
        ("pfet_lvt", "tail", [("mos", [(15, 2, pair_a)], ["tail", "foldn", "foldp"], ["cgp", "cgn", "tail"]),
                              ("mos", [(15, 2, pair_b)], ["tail", "foldn", "foldp"],
                               ["cgp", "cgn", "tail", "vss", "vss"])]),
        ("pfet_lvt", "cmtail", [("mos", [(2, 1, cmfb)], ["cmtail", "cmsense", "cmfb"], cmfb_above)]),
        ("pfet", "vdd", [("mos", [(6, 4, pmos_a)], ["vdd", "tail", "topn", "cmtail"], ["ib_ota", "vdd"]),
                         ("mos", [(6, 4, pmos_b)], ["vdd", "tail", "topp", "ib_ota"], ["ib_ota", "vdd"]),
                         ("mos", [(3, 4, ["vdd", "ib_ota", "nbias"]), (0.42, 8, ["vdd", "pbias", "pbias"]),
                                  (4, 0.5, ["topn", "pbias", "csn", "|", "csp", "pbias", "topp"])],
                          ["vdd", "nbias", "pbias", "topn", "csn", "csp", "topp"], ["ib_ota", "pbias"])]),
        ("nfet", "vss", [("mos", [(4, 0.5, ["foldn", "nbias", "csn", "|", "cmdrain", "nbias", "cmfb", "|",
                                            "foldp", "nbias", "csp"]),
                                  (0.42, 16, ["nbias", "nbias", "nstack", "|", "pbias", "nbias", "pstack"]),
                                  (0.42, 8, ["nstack", "nbias", "vss", "nbias", "pstack"]),
                                  (1, 4, ["cmsense", "cmsense", "vss"])],
                          ["foldn", "csn", "cmdrain", "cmfb", "csp", "foldp", "nbias", "nstack", "pbias",
                           "pstack", "vss", "cmsense"], ["nbias", "cmsense"])]),
        ("nfet_lvt", "vss", [("mos", [(2, 4, sinks_a)], ["degn", "degp", "foldn", "foldp", "vss"],
                              ["cmfg", "vss"]),
                             ("mos", [(2, 4, sinks_b)], ["degn", "degp", "degd", "foldn", "foldp", "cmdrain", "vss"],
                              ["cmfb", "cmfg", "vss"])]),
        ("res", "vss", [("res", [60] * len(resistors), resistors,
                         ["degn", "degp", "degd", "rn2", "rp2", "rd2", "vss"],
                         ["rn1", "rp1", "rd1", "rn3", "rp3", "rd3"])]),
    ]


def generator():
    """Right stack: the control generator's mirrors, amplifiers and reference string."""
    nbt = [("nbt", 25), ("tail1", 12), ("p", 19), ("tail2", 1), ("vca", 2), ("nq", 5)]
    lines_w1, line, size = [], [], 0
    for drain, count in nbt:
        while count:
            take = min(count, 8 - size)
            line.append((drain, take))
            size, count = size + take, count - take
            if size == 8:
                lines_w1.append(line)
                line, size = [], 0
    lines_w1.append(line)

    nbs = [[("nbs", 8)], [("nbs", 8)], [("nref", 8)], [("nref", 4), ("n", 1), ("nref", 4)],
           [("nref", 8)], [("nref", 8)], [("nbs", 8)], [("nbs", 8)]]

    def mirror(gate, width, line):
        parts = [pairs("vss", gate, drain, count) for drain, count in line]
        seq = join(["vss"] * 3, *parts, ["vss"] * 3)
        drains = [drain for drain, _ in line]
        below = ["vss"] + [d for k, d in enumerate(drains) if d not in drains[:k]]
        return ("mos", [(width, 8, seq)], below, [gate, "vss"])

    big = ["dmb", "bmg", "tail1", "vcm", "xb", "vcm", "tail1", "bmg", "dmb", "|",
           "dm", "n", "tail2", "nref", "x", "nref", "tail2", "n", "dm"]
    # The clamp on n has its drain at the channel end and the track nearest the row, so
    # no other strip crosses that track.
    clamps = islands(["n", "pd", "vcm"], ["vcm", "pd", "bm"])
    xp_a = ["vdd", "ib_gen", "ib_gen", "ib_gen", "vdd", "ib_gen", "ib_gen", "ib_gen", "vdd", "ib_gen", "nbt"]
    xp_b = ["ib_gen", "ib_gen", "vdd", "ib_gen", "ib_gen", "ib_gen", "vdd", "ib_gen", "ib_gen", "ib_gen",
            "vdd", "ib_gen", "ib_gen"]

    strings = (chain("pz", "p", 10, "a") + chain("p", "bm", 5, "b") + chain("bm", "nref", 5, "c", flip=True))
    return [
        ("nfet", "vss", [("mos", [(10, 10, big)], ["dmb", "tail1", "xb", "dm", "tail2", "x"],
                          ["bmg", "vcm", "n", "nref"]),
                         ("mos", [(0.42, 0.15, clamps)], ["n", "vcm", "bm"], ["pd"])]),
        ("nfet", "vss", [mirror("nbt", 1, line) for line in lines_w1]),
        ("nfet", "vss", [mirror("nbs", 2, line) for line in nbs]),
        ("pfet", "vdd", [("mos", [(2, 2, xp_a + ["|"] + xp_b), (2, 8, ["nq", "nq", "vdd"]),
                                  (2.25, 8, ["vdd", "nq", "nbs"])],
                          ["vdd", "ib_gen", "nbt", "nq", "nbs"], ["ib_gen", "nq"]),
                         ("mos", [(0.42, 4, islands(["xb", "pdb", "vdd"], ["vdd", "pdb", "x"])),
                                  (8, 20, ["dmb", "dmb", "vdd", "dmb", "xb", "|", "dm", "dm", "vdd", "dm", "x"])],
                          ["dmb", "xb", "dm", "x", "vdd"], ["dmb", "dm", "pdb"]),
                         ("mos", [(8, 20, pairs("vdd", "xb", "p", 4))], ["vdd", "p"], ["xb"]),
                         ("mos", [(8, 20, pairs("vdd", "x", "vca", 4))], ["vdd", "vca"], ["x"])]),
    ], ("res", "vss", [("res", [70] * 10 + [71.8] * 10, strings, ["pz", "p", "nref"], ["bm"])])


def stack(blocks, side, edge, y=0.0):
    for kind, body, rows in blocks:
        y = block(y, kind, body, rows, side, edge) + 2.5
    return y


def build(channel_end, stack_start):
    """Left stack, its channel, the capacitors, the right channel and stack."""
    for layer in draw.layout.layer_indexes():
        draw.top.shapes(layer).clear()
    for side in tracks:
        tracks[side].clear()
    stubs.clear()

    stack(ota_and_mrc(), "right", -0.8)
    left = channel_end + 2.0
    right, y = cf0(left + 1.14, 1.14)
    mim(right - 51.74, y + 3.0, 50, "xb", "pz")
    mim(left + 0.14, y + 56.0, 32, "x", "vca")
    mim(left + 0.14, y + 90.0, 14.2, "csp", "cmfb")
    mim(left + 0.14, y + 107.0, 14.2, "csn", "cmfb")
    devices, string = generator()
    block(y + 57.5, *string, "right", right - 0.8, channel="m4", pitch=0.8)
    lift(1)
    stack(devices, "left", stack_start + 0.8)
    return route(["right", "left"], [1.0, right + 2.0])


if __name__ == "__main__":
    draw.start("hazel_core")
    # The channel widths follow from the nets, so the floorplan is drawn three times:
    # to count the columns, to place the right channel, then for good.
    ends = build(100.0, 300.0)
    ends = build(ends[0], ends[1] + 200.0)
    ends = build(ends[0], ends[1] + 1.0)
    os.makedirs("build/gds", exist_ok=True)
    draw.layout.write("build/gds/hazel_core.gds")
