import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_parallel", Path(__file__).parent.parent / "tools" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

NETLIST = """* core, extracted by Magic
.subckt core vdd vss a b
X0 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.2 ps=2 w=2 l=1
X1 vss g out vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=5 w=2 l=1
X2 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.2 ps=2 w=2 l=2
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.2 ps=2 w=2 l=1
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=60
X5 b a vss sky130_fd_pr__res_high_po_0p35 l=60
X6 a out sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
X7 a out sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
X8 out a sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3
C0 a out 1.5e-15
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_merge_with_their_areas():
    found = devices(merge_parallel.merge(NETLIST))
    merged = params(found["X0"])
    assert found["X0"][1:5] == ["out", "g", "vss", "vss"]
    assert (merged["m"], merged["mult"]) == ("2", "2")
    # X1 is X0 with drain and source swapped: its as is the group's ad
    assert float(merged["ad"]) == pytest.approx((0.6 + 0.8) / 2)
    assert float(merged["as"]) == pytest.approx((0.2 + 0.4) / 2)
    assert float(merged["pd"]) == pytest.approx((4 + 5) / 2)


def test_other_sizes_and_orientations_stay_apart():
    found = devices(merge_parallel.merge(NETLIST))
    assert "m" not in params(found["X2"])
    assert params(found["X6"])["m"] == "2"
    assert "m" not in params(found["X8"])


def test_dummies_go_and_capacitors_stay():
    text = merge_parallel.merge(NETLIST)
    assert "X3" not in devices(text) and "X9" not in devices(text)
    assert "C0 a out 1.5e-15" in text


def test_resistors_take_the_kit_model_with_their_width():
    found = devices(merge_parallel.merge(NETLIST))
    assert found["X4"][4] == "sky130_fd_pr__res_high_po"
    assert params(found["X4"]) == {"w": "0.35", "l": "60", "m": "2", "mult": "2"}


@pytest.mark.parametrize("line", [
    "X10 out g vss sky130_fd_pr__nfet_01v8 w=2 l=1",
    "X10 out g vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2",
    "X10 out g vss vss sky130_fd_pr__nfet_01v8 w=2 l",
    "X10 out vss unknown_device w=1",
])
def test_garbled_devices_fail(line):
    with pytest.raises(ValueError):
        merge_parallel.merge(NETLIST.replace(".ends", line + "\n.ends"))


def test_missing_or_empty_input_fails(tmp_path):
    assert merge_parallel.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert merge_parallel.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
