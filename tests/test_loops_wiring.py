"""The loop-gain bench rebuilds the top level by hand; it must match spice/hazel.spice."""

from pathlib import Path

import pytest

from hazel.headroom import logical_lines as spice_lines

ROOT = Path(__file__).resolve().parent.parent

# top-level ports as the bench names them
PORT_NETS = {"vss": "0"}


def top_instances(text):
    """Instances inside the subcircuit hazel, as name -> (cell, nets)."""
    instances, inside = {}, False
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "hazel":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            instances[words[0].upper()] = (words[-1], [PORT_NETS.get(net, net) for net in words[1:-1]])
    if not instances:
        raise ValueError("no instances in subcircuit hazel")
    return instances


def bench_instances(text):
    """Instances of the bench, each net given as the set of names that its probes join."""
    joined = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].upper().startswith("VP") and [word.upper() for word in words[3:]] == ["DC", "0", "AC", "0"]:
            group = joined.get(words[1], {words[1]}) | joined.get(words[2], {words[2]})
            for net in group:
                joined[net] = group
    if not joined:
        raise ValueError("no probes in the bench")
    instances = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0][0] in "xX":
            instances[words[0].upper()] = (words[-1], [joined.get(net, {net}) for net in words[1:-1]])
    return instances


def mismatches(top_text, bench_text):
    top, bench = top_instances(top_text), bench_instances(bench_text)
    found = []
    for name, (cell, nets) in top.items():
        if name not in bench:
            found.append(f"{name} ({cell}) is missing from the bench")
            continue
        bench_cell, bench_nets = bench[name]
        if bench_cell != cell or len(bench_nets) != len(nets) or any(
                net not in group for net, group in zip(nets, bench_nets)):
            shown = " ".join("/".join(sorted(group)) for group in bench_nets)
            found.append(f"{name}: top {cell} {' '.join(nets)}, bench {bench_cell} {shown}")
    for name in bench:
        if name not in top:
            found.append(f"{name} is in the bench only")
    return found


def read(relative):
    return (ROOT / relative).read_text()


def test_loop_bench_matches_the_top_level():
    assert mismatches(read("spice/hazel.spice"), read("benches/loops.spice")) == []


def test_swapped_nets_are_found():
    bench = read("benches/loops.spice").replace("XDEM vdd 0 clk pd gon gop", "XDEM vdd 0 clk pd gop gon")
    found = mismatches(read("spice/hazel.spice"), bench)
    assert len(found) == 1 and found[0].startswith("XDEM")


def test_missing_and_extra_instances_are_found():
    bench = read("benches/loops.spice").replace("XWIRE ", "XWIRES ")
    found = mismatches(read("spice/hazel.spice"), bench)
    assert any("XWIRE (hazel_wires) is missing" in item for item in found)
    assert any("XWIRES is in the bench only" in item for item in found)


def test_a_probe_left_unjoined_is_found():
    bench = read("benches/loops.spice").replace("Vpbm bmg bm DC 0 AC 0", "Vpbm bmg bm DC 0 AC 1")
    found = mismatches(read("spice/hazel.spice"), bench)
    assert any(item.startswith("XCORE") for item in found)


def test_text_without_the_top_cell_fails():
    with pytest.raises(ValueError):
        mismatches("* nothing here\n", read("benches/loops.spice"))
    with pytest.raises(ValueError):
        mismatches(read("spice/hazel.spice"), "title\nX1 a b cell\n")
