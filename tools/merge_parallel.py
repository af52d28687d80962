#!/usr/bin/env python3
"""Merge the parallel fingers and units of an extracted netlist for simulation.

Magic lists every finger, strip and MIM cell of the drawn core as a device of its own, which makes a
chain transient about three times slower. Devices of one model and size between the same nets become
one instance with m = N, and mult = N so that the kit's mismatch draw shrinks by sqrt(N) as for N
separate draws. Summed junction areas and perimeters are kept. Dummies with every terminal on one net
are dropped, and every parasitic capacitor is kept. Magic names poly resistors by width
(res_high_po_0p35); they are written as the kit's res_high_po with that w, because the width
wrappers do not pass m on.
"""

import argparse
import re
import sys
from pathlib import Path

# terminals of each kit device before its model name
TERMINALS = {"fet": 4, "res_": 3, "cap_mim": 2}


def kind(model):
    for key in TERMINALS:
        if key in model:
            return key
    return None


def parse_device(words):
    name = words[0]
    model = next((word for word in words[1:] if "=" not in word and kind(word)), None)
    if model is None:
        return None
    index = words.index(model)
    if index - 1 != TERMINALS[kind(model)]:
        raise ValueError(f"{name}: {index - 1} terminals for {model}")
    params = {}
    for word in words[index + 1:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise ValueError(f"{name}: unreadable parameter {word}")
        params[key.lower()] = value
    if "m" in params or "mult" in params:
        raise ValueError(f"{name}: already multiplied")
    return name, words[1:index], model, params


def merge(text):
    out, groups, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "xX":
            out.append(line)
            continue
        device = parse_device(words)
        if device is None:
            raise ValueError(f"unknown device: {line}")
        name, nets, model, params = device
        if len(set(nets)) == 1:
            continue
        sizes = tuple(sorted((k, v) for k, v in params.items() if k not in ("ad", "as", "pd", "ps")))
        if kind(model) == "fet":
            drain, gate, source, body = nets
            swap = source < drain
            key = (model, gate, body, min(drain, source), max(drain, source), sizes)
        elif kind(model) == "res_":
            swap = nets[1] < nets[0]
            key = (model, min(nets[0], nets[1]), max(nets[0], nets[1]), nets[2], sizes)
        else:
            swap = False
            key = (model, nets[0], nets[1], sizes)
        if key not in groups:
            groups[key] = {"name": name, "nets": nets if not swap else [nets[1], nets[0]] + nets[2:],
                           "count": 0, "area": {}}
            if kind(model) == "fet":
                groups[key]["nets"] = [key[3], gate, key[4], body]
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for area, other in (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd")):
            if area in params:
                source_key = other if (kind(model) == "fet" and swap) else area
                group["area"][area] = group["area"].get(area, 0.0) + float(params[source_key])
    if not order:
        raise ValueError("no devices")

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group, model, sizes = groups[item], item[0], item[-1]
        count = group["count"]
        params = [f"{k}={v}" for k, v in sizes]
        width = re.fullmatch(r"(sky130_fd_pr__res_\w+_po)_(\d+)p(\d+)", model)
        if width:
            model = width.group(1)
            params.insert(0, f"w={width.group(2)}.{width.group(3)}")
        params += [f"{k}={group['area'][k] / count:.6g}" for k in ("ad", "as", "pd", "ps") if k in group["area"]]
        if count > 1:
            params += [f"m={count}", f"mult={count}"]
        lines.append(" ".join([group["name"], *group["nets"], model, *params]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        text = merge(Path(args.source).read_text())
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
