"""Saturation margin of every biased transistor at an operating point.

ngspice's `show m : vds vdsat id` prints each device under a name cut to a fixed
width, so the devices are found again in the netlist that ran, where their nets
tell the ones that work in triode by design.
"""

import math
import re

MIN_CURRENT_A = 10e-9
FET = re.compile(r"sky130_fd_pr__[np]fet\w*", re.IGNORECASE)


class HeadroomError(ValueError):
    """An operating-point listing or netlist that cannot be judged."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Subcircuit name -> (ports, instance lines), and the top-level instance lines."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            (cells[current][1] if current else top).append(words)
    return cells, top


def instance_parts(words):
    """Instance name, nets and the subcircuit or model it names."""
    plain = [w for w in words if "=" not in w]
    return plain[0].lower(), [w.lower() for w in plain[1:-1]], plain[-1].lower()


def flatten(text, top_instance):
    """Every kit transistor under a top-level instance, as dicts with its full ngspice
    name, model, local nets (drain, gate, source) and the subcircuit that holds it."""
    cells, top = subcircuits(text)
    found = [words for words in top if words[0].lower() == top_instance.lower()]
    if not found:
        raise HeadroomError(f"no instance {top_instance} at the top level")
    devices = []

    def walk(words, path, outer):
        name, nets, cell = instance_parts(words)
        here = f"{path}.{name}" if path else name
        if FET.fullmatch(cell):
            devices.append({"name": f"m.{here}.m{cell}", "model": cell, "nets": nets[:3],
                            "cell": outer, "instance": name})
            return
        if cell not in cells:
            return
        ports, body = cells[cell]
        for inner in body:
            walk(inner, here, cell)

    walk(found[0], "", None)
    if not devices:
        raise HeadroomError(f"no transistors under {top_instance}")
    return devices


def parse_show(text):
    """Devices of a `show m : vds vdsat id` listing as (name, path, vds, vdsat, id). The
    model row reads "path:model" cut to the same width; path is None where the cut
    reaches into the path."""
    rows = []
    block = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "device":
            block = {"device": words[1:]}
        elif key == "model" and "device" in block:
            block["model"] = words[1:]
        elif key in ("vds", "vdsat", "id") and "device" in block:
            block[key] = words[1:]
            if all(k in block for k in ("vds", "vdsat", "id")):
                count = len(block["device"])
                if any(len(block[k]) != count for k in ("vds", "vdsat", "id")):
                    raise HeadroomError(f"columns differ in the block of {block['device'][0]}")
                for k in range(count):
                    try:
                        values = [float(block[q][k]) for q in ("vds", "vdsat", "id")]
                    except ValueError as error:
                        raise HeadroomError(f"unreadable value for {block['device'][k]}") from error
                    if not all(math.isfinite(value) for value in values):
                        raise HeadroomError(f"value for {block['device'][k]} is not finite")
                    model = block.get("model", [])
                    path = model[k].lower().split(":")[0] if k < len(model) and ":" in model[k] else None
                    rows.append((block["device"][k].lower(), path, *values))
                block = {}
    if not rows:
        raise HeadroomError("no transistors in the listing")
    return rows


def local(net):
    """A net's own name inside its subcircuit, with an extracted cell's prefix removed."""
    return re.split(r"[._]", net)[-1] if net.startswith(("xota", "xgen")) else net


def exempt(device):
    """Reason a transistor is not held to the margin, or None."""
    drain, gate, source = (local(net) for net in device["nets"])
    ends = {drain, source}
    if device["cell"] in ("hazel_trimcap", "hazel_demod"):
        return "switch or logic inverter"
    if device["cell"] == "hazel_bias" and device["instance"] in ("xnref", "xnib1", "xnib2", "xnib3", "xnib4",
                                                                 "xnpd"):
        return "lower unit of a self-cascode"
    if gate in ("pd", "pdb", "rst"):
        return "power-down or reset switch"
    if device["cell"] == "hazel_guard" and drain in ("ta", "tb"):
        return "current comparator, which sits at a rail by design"
    if device["cell"] == "hazel_guard" and ends & {"kd1", "kd2", "kd3", "hs1", "hs2", "hs3"}:
        return "unit of a series stack that works as one long source"
    if gate == "nbias" and ends & {"nstack", "pstack"} and "vss" in ends:
        return "triode foot of a cascode-bias stack"
    if ends == {"pbias", "pstack"} or (device["cell"] == "hazel_bias" and device["instance"] == "xncb"):
        return "sink of a cascode-bias branch, which sets a gate voltage"
    return None


def margins(listing, netlist, top_instance="xdut"):
    """(margin in V, device name, vds, vdsat, id, nets) of every biased transistor held
    to the margin, least first."""
    devices = flatten(netlist, top_instance)
    by_name = {}
    for device in devices:
        by_name.setdefault(device["name"], []).append(device)
    rows = parse_show(listing)
    width = max(len(row[0]) for row in rows)
    truncated = {}
    for device in devices:
        truncated.setdefault(device["name"][:width], []).append(device)
    result = []
    prefix = f"m.{top_instance.lower()}."
    for name, path, vds, vdsat, current in rows:
        if not name.startswith(prefix):
            continue
        candidates = truncated.get(name[:width]) if len(name) == width else by_name.get(name)
        if candidates and path:
            candidates = [device for device in candidates if device["name"].startswith(f"m.{path}.m")]
        if not candidates:
            raise HeadroomError(f"device {name} is not in the netlist")
        reasons = {exempt(device) for device in candidates}
        if abs(current) < MIN_CURRENT_A:
            continue
        if reasons == {None}:
            result.append((abs(vds) - abs(vdsat), name, vds, vdsat, current, " ".join(candidates[0]["nets"])))
        elif None in reasons:
            raise HeadroomError(f"name {name} stands for devices held and not held to the margin")
    if not result:
        raise HeadroomError("no biased transistor to judge")
    return sorted(result)
