#!/usr/bin/env python3
"""Coupling capacitance into the summing nodes of HAZEL's drawn blocks, from Magic's extracted netlists."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

RATIO = 52
TAP_SHARE = 0.25

FEEDBACK_BUDGET = 0.2e-15
QUIET_BUDGET = 0.1e-15
CLOCK_BUDGET = {"csa": 1e-18, "trim": 1e-18, "gain": 3e-18}
TOP_PLATE_BUDGET = 60e-15

# clk and the demodulator's clock buffer nets, as a flat macro netlist names them
CLOCK_NETS = ("clk", "xdem_clkb", "xdem_mid", "xdem_phase", "xdem_phaseb")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Side:
    name: str
    nets: tuple
    kind: str
    own_input: str = ""
    other_input: str = ""


@dataclass(frozen=True)
class Cell:
    pairs: tuple
    supply: tuple = ("vdd",)
    ground: str = "vss"
    control: tuple = ()
    bias: tuple = ()
    outputs: tuple = ()
    taps: tuple = ()
    mrc: tuple = ()
    first_stage: tuple = ()
    inputs: tuple = ()
    signal: tuple = ()


# Each side lists the nets that the level above joins into one summing node.
# The MRC's inner nodes swing less than the tap they hang from, so counting
# them at the tap's share is an upper bound. The input pairs' tails follow
# the summing nodes and are listed as signal, not bias. Control nets sit at a
# rail in operation and are reported without a budget. The OTA's first-stage
# outputs carry the output swing over the second stage's gain, which no fixed
# share describes, so they are reported apart and left to the gain row.
CELLS = {
    "hazel_core": Cell(
        pairs=(
            (Side("inp", ("inp", "cgp"), "csa"), Side("inn", ("inn", "cgn"), "csa")),
            (Side("gsp", ("gsp",), "gain", "csp", "csn"), Side("gsn", ("gsn",), "gain", "csn", "csp")),
        ),
        control=("pd", "pdb", "rst"),
        bias=("vcm", "ib_ota", "ib_gen", "vc", "vca", "bm", "bmg", "cmfb", "cmfg", "xgen_*",
              "xota_nbias", "xota_pbias", "xota_nstack", "xota_pstack", "xota_cmdrain", "xota_cmsense",
              "xota_degd", "xota_degn", "xota_degp", "xota_topn", "xota_topp", "xota_rd*", "xota_rn*",
              "xota_rp*"),
        taps=("gtp", "gtn"),
        mrc=("xmrg_m1", "xmrg_m2"),
        inputs=("csp", "csn"),
        signal=("xota_foldn", "xota_foldp", "xota_tail", "xota_cmtail"),
    ),
    "hazel_gain": Cell(
        pairs=((Side("sp", ("sp", "gp"), "gain", "ip", "in"), Side("sn", ("sn", "gn"), "gain", "in", "ip")),),
        control=("pd", "rst"),
        bias=("vcm", "ib", "cmo", "cmi", "nfix", "ncas", "ncb", "ct1", "ct2", "cref", "kd", "kr", "tc"),
        outputs=("op", "on"),
        taps=("tp", "tn"),
        first_stage=("x1", "x2"),
        inputs=("ip", "in"),
        signal=("zp", "zn", "k1", "k2", "tail"),
    ),
    "hazel_trimcap": Cell(
        pairs=((Side("ina", ("ina",), "trim"), Side("inb", ("inb",), "trim")),),
        control=("t[0-6]", "t[0-6]b"),
        signal=("outa", "outb", "xa[0-6]", "xb[0-6]"),
    ),
}

GROUPS = ("summing node", "output", "tap", "MRC inner node", "first-stage output", "input", "clock", "supply",
          "bias", "control", "ground", "signal", "unclassified")


def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value < 0:
        raise ValueError(text)
    return value


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def read_netlist(path, cell):
    """Capacitance between each pair of nets of the cell's subcircuit, and every net named in it."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    couplings, nets, inside, found = {}, set(), False, False
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            if inside:
                nets.update(words[2:])
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("*"):
            continue
        if head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{path}:{number}: capacitor line not understood: {line}")
            try:
                value = parse_value(words[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: capacitor value not understood: {line}") from None
            first, second = words[1], words[2]
            nets.update((first, second))
            if first != second:
                key = tuple(sorted((first, second)))
                couplings[key] = couplings.get(key, 0.0) + value
        elif head.startswith("x"):
            nets.update(word for word in words[1:] if "=" not in word)
    if not found:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return couplings, nets


def matches(net, patterns):
    return any(fnmatchcase(net, pattern) for pattern in patterns)


def group_of(net, cell, summing):
    if net in summing:
        return "summing node"
    if net == cell.ground:
        return "ground"
    for group, patterns in (("clock", CLOCK_NETS), ("supply", cell.supply), ("output", cell.outputs),
                            ("tap", cell.taps), ("MRC inner node", cell.mrc),
                            ("first-stage output", cell.first_stage), ("input", cell.inputs),
                            ("bias", cell.bias), ("control", cell.control), ("signal", cell.signal)):
        if matches(net, patterns):
            return group
    return "unclassified"


def side_couplings(side, couplings):
    """Capacitance from the side's joined nets to each other net."""
    totals = {}
    for (first, second), value in couplings.items():
        if first in side.nets and second not in side.nets:
            totals[second] = totals.get(second, 0.0) + value
        elif second in side.nets and first not in side.nets:
            totals[first] = totals.get(first, 0.0) + value
    return totals


def feedback(side, cell, totals):
    """Coupled feedback capacitance of a gain-stage side: outputs whole, taps and MRC nodes at the tap's share.

    Magic adds a plate-to-plate fringe to every MIM cell, C1's and C2's alike, and that part keeps C1/C2.
    So the coupling to the side's own input over the ratio comes off, and one to the other input adds.
    """
    coupled = sum(totals.get(net, 0.0) for net in cell.outputs)
    coupled += TAP_SHARE * sum(totals.get(net, 0.0) for net in cell.taps + cell.mrc)
    matched = (totals.get(side.own_input, 0.0) - totals.get(side.other_input, 0.0)) / RATIO
    return coupled, matched, coupled - matched


def format_farad(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-15:
        return f"{value * 1e18:.3g} aF"
    return f"{value * 1e15:.3g} fF"


@dataclass
class Row:
    nodes: str
    figure: str
    values: tuple
    worst: str
    budget: str
    result: str


def worst_of(values):
    """Index of the larger of the sides' figures; the first side wins a tie."""
    return max(range(len(values)), key=lambda index: (values[index], -index))


def check_pair(pair, cell, couplings, nets):
    rows = []
    totals = [side_couplings(side, couplings) for side in pair]
    names = ", ".join(side.name for side in pair)
    kind = pair[0].kind

    def judged(figure, values, labels, budget, budget_text):
        index = worst_of(values)
        result = "met" if values[index] <= budget * (1 + 1e-9) else "over"
        worst = f"{format_farad(values[index])} ({pair[index].name})"
        return Row(names, figure, tuple(labels), worst, budget_text, result)

    if kind == "gain":
        figures = [feedback(side, cell, total) for side, total in zip(pair, totals)]
        values = [figure[2] for figure in figures]
        labels = [f"{format_farad(c)} coupled, {format_farad(m)} matched by C1, {format_farad(e)} beyond C2"
                  for c, m, e in figures]
        rows.append(judged("feedback beyond C2", values, labels, FEEDBACK_BUDGET, "0.2 fF"))

    def largest(groups):
        found = []
        for total in totals:
            candidates = [(value, net) for net, value in total.items() if group_of(net, cell, ()) in groups]
            found.append(max(candidates, default=(0.0, "none")))
        return [value for value, _ in found], [f"{format_farad(value)} ({net})" for value, net in found]

    rows.append(judged("largest bias or supply net", *largest(("supply", "bias")), QUIET_BUDGET, "0.1 fF"))
    for group, present in (("control", cell.control), ("first-stage output", cell.first_stage)):
        if present:
            values, labels = largest((group,))
            index = worst_of(values)
            rows.append(Row(names, f"largest {group} net", tuple(labels), f"{format_farad(values[index])} "
                            f"({pair[index].name})", "-", "no budget"))

    budget = CLOCK_BUDGET[kind]
    budget_text = f"{budget * 1e18:.0f} aF"
    if any(matches(net, CLOCK_NETS) for net in nets):
        clocks = [sum(value for net, value in total.items() if matches(net, CLOCK_NETS)) for total in totals]
        rows.append(judged("clock nets together", clocks, [format_farad(value) for value in clocks],
                           budget, budget_text))
    else:
        rows.append(Row(names, "clock nets together", tuple("-" for _ in pair), "-", budget_text,
                        "n/a, no clock net in this netlist"))

    if kind == "trim":
        plates = [total.get(cell.ground, 0.0) for total in totals]
        rows.append(judged(f"top plate to {cell.ground}", plates, [format_farad(value) for value in plates],
                           TOP_PLATE_BUDGET, "60 fF"))
    return rows


def detail(cell, couplings):
    sides = [side for pair in cell.pairs for side in pair]
    summing = {net for side in sides for net in side.nets}
    totals = [side_couplings(side, couplings) for side in sides]
    lines = ["| Group | Net | " + " | ".join(side.name for side in sides) + " |",
             "|---|---|" + "---|" * len(sides)]
    by_group = {}
    for net in set().union(*totals):
        by_group.setdefault(group_of(net, cell, summing), []).append(net)
    for group in GROUPS:
        members = sorted(by_group.get(group, ()), key=lambda net: (-max(t.get(net, 0.0) for t in totals), net))
        for net in members:
            values = " | ".join(format_farad(t.get(net, 0.0)) for t in totals)
            lines.append(f"| {group} | {net} | {values} |")
        if len(members) > 1:
            sums = [sum(t.get(net, 0.0) for net in members) for t in totals]
            lines.append(f"| {group} | all {len(members)} | " + " | ".join(format_farad(s) for s in sums) + " |")
    return lines


def report(cell_name, path):
    cell = CELLS[cell_name]
    couplings, nets = read_netlist(path, cell_name)
    for side in (side for pair in cell.pairs for side in pair):
        missing = [net for net in side.nets if net not in nets]
        if missing:
            raise NetlistError(f"{path}: summing node {side.name} has no net {', '.join(missing)}")
    if cell.ground not in nets:
        raise NetlistError(f"{path}: no net {cell.ground}")

    rows = [row for pair in cell.pairs for row in check_pair(pair, cell, couplings, nets)]
    lines = [f"### {cell_name}", "", f"Extracted netlist: {path}", "",
             "| Summing nodes | Figure | First side | Second side | Worst | Budget | Result |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.nodes} | {row.figure} | {' | '.join(row.values)} | {row.worst} | {row.budget} "
                     f"| {row.result} |")
    lines += ["", *detail(cell, couplings), ""]
    return "\n".join(lines), any(row.result == "over" for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CELL[=NETLIST]",
                        help=f"one of {', '.join(CELLS)}; the netlist defaults to EXTRACTED/CELL.spice")
    parser.add_argument("--extracted", default="build/extracted", metavar="EXTRACTED")
    args = parser.parse_args(argv)

    over = []
    for argument in args.cells:
        name, _, path = argument.partition("=")
        if name not in CELLS:
            print(f"coupling: error: no table for cell {name}", file=sys.stderr)
            return 2
        try:
            text, failed = report(name, path or Path(args.extracted) / f"{name}.spice")
        except NetlistError as error:
            print(f"coupling: error: {error}", file=sys.stderr)
            return 2
        print(text)
        if failed:
            over.append(name)
    if over:
        print(f"coupling: over budget in {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
