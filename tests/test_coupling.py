import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "tools" / "coupling.py"
CASES = Path(__file__).parent / "cases" / "coupling"

spec = importlib.util.spec_from_file_location("coupling", TOOL)
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def run(*cells):
    return subprocess.run([sys.executable, str(TOOL), *cells], capture_output=True, text=True)


def row(output, nodes, figure):
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] == [nodes, figure]:
            return cells
    raise AssertionError(f"no row {nodes} / {figure}")


def side_figures(case, cell="hazel_gain"):
    couplings, _ = coupling.read_netlist(CASES / case, cell)
    table = coupling.CELLS[cell]
    pair = table.pairs[-1]
    return [coupling.feedback(side, table, coupling.side_couplings(side, couplings)) for side in pair]


def test_known_sum_over_joined_nets_parallel_lines_and_c1_share():
    (coupled_p, matched_p, beyond_p), (coupled_n, matched_n, beyond_n) = side_figures("gain_known.spice")
    assert coupled_p == pytest.approx(160e-18, rel=1e-9)
    assert matched_p == pytest.approx(80e-18, rel=1e-9)
    assert beyond_p == pytest.approx(80e-18, rel=1e-9)
    assert coupled_n == pytest.approx(120e-18, rel=1e-9)
    assert beyond_n == pytest.approx(70e-18, rel=1e-9)

    result = run(f"hazel_gain={CASES / 'gain_known.spice'}")
    assert result.returncode == 0, result.stderr
    feedback = row(result.stdout, "sp, sn", "feedback beyond C2")
    assert feedback[4:] == ["80 aF (sp)", "0.2 fF", "met"]
    assert row(result.stdout, "sp, sn", "largest bias or supply net")[2:5] == ["90 aF (vcm)", "50 aF (vdd)",
                                                                               "90 aF (sp)"]
    assert row(result.stdout, "sp, sn", "largest control net")[-1] == "no budget"


def test_tap_counts_a_quarter_and_output_counts_whole():
    (_, _, beyond_p), (_, _, beyond_n) = side_figures("gain_share.spice")
    assert beyond_p == pytest.approx(150e-18, rel=1e-9)
    assert beyond_n == pytest.approx(120e-18, rel=1e-9)
    result = run(f"hazel_gain={CASES / 'gain_share.spice'}")
    assert result.returncode == 0, result.stderr
    assert row(result.stdout, "sp, sn", "feedback beyond C2")[4:] == ["150 aF (sp)", "0.2 fF", "met"]


@pytest.mark.parametrize("case, side", [("gain_worst_p.spice", "sp"), ("gain_worst_n.spice", "sn")])
def test_worst_side_in_both_orders(case, side):
    result = run(f"hazel_gain={CASES / case}")
    assert result.returncode == 1
    assert "over budget in hazel_gain" in result.stderr
    assert row(result.stdout, "sp, sn", "feedback beyond C2")[4:] == [f"250 aF ({side})", "0.2 fF", "over"]
    assert row(result.stdout, "sp, sn", "largest bias or supply net")[4:] == [f"150 aF ({side})", "0.1 fF", "over"]


def test_clock_nets_sum_against_their_budgets():
    result = run(f"hazel_core={CASES / 'core_clock.spice'}")
    assert result.returncode == 1
    assert row(result.stdout, "inp, inn", "clock nets together")[4:] == ["0.5 aF (inp)", "1 aF", "met"]
    assert row(result.stdout, "gsp, gsn", "clock nets together")[4:] == ["4 aF (gsp)", "3 aF", "over"]
    assert row(result.stdout, "gsp, gsn", "feedback beyond C2")[4:] == ["100 aF (gsp)", "0.2 fF", "met"]


def test_no_clock_net_is_said_so():
    result = run(f"hazel_gain={CASES / 'gain_known.spice'}")
    assert row(result.stdout, "sp, sn", "clock nets together")[-1] == "n/a, no clock net in this netlist"


def test_trim_top_plates_to_vss():
    result = run(f"hazel_trimcap={CASES / 'trim_plates.spice'}")
    assert result.returncode == 1
    assert row(result.stdout, "ina, inb", "top plate to vss")[2:] == ["65 fF", "20 fF", "65 fF (ina)", "60 fF",
                                                                     "over"]


@pytest.mark.parametrize("text, value", [("1.61211e-14", 1.61211e-14), ("0.4f", 0.4e-15), ("2.5fF", 2.5e-15),
                                         ("3a", 3e-18), ("1p", 1e-12)])
def test_values(text, value):
    assert coupling.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "no such netlist"),
    ("gain_garbled_value.spice", "capacitor value not understood"),
    ("gain_garbled_line.spice", "capacitor line not understood"),
    ("gain_no_gn.spice", "summing node sn has no net gn"),
    ("trim_plates.spice", "no subcircuit hazel_gain"),
])
def test_bad_input_fails(case, message):
    result = run(f"hazel_gain={CASES / case}")
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_unknown_cell_fails():
    result = run(f"hazel_lpf={CASES / 'gain_known.spice'}")
    assert result.returncode == 2
    assert "no table for cell hazel_lpf" in result.stderr
