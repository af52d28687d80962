import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, flags=re.S | re.M)
    assert found, name
    return [line for line in found.group(0).splitlines() if line.strip() and not line.startswith("*")]


def test_blind_detector_copy_differs_from_the_top_level_only_in_the_detector():
    top = subcircuit((ROOT / "spice" / "hazel.spice").read_text(), "hazel")
    copy = subcircuit((ROOT / "benches" / "overload_open.spice").read_text(), "hazel_open")
    assert len(top) == len(copy)
    changed = [(a, b) for a, b in zip(top, copy) if a != b]
    assert changed == [(top[0], top[0].replace("hazel ", "hazel_open ", 1)),
                       ("XGUARD vdd vss gop gon ib_guard pd rst vcm hazel_guard",
                        "XGUARD vdd vss vcm vcm ib_guard pd rst vcm hazel_guard"),
                       (".ends hazel", ".ends hazel_open")]
