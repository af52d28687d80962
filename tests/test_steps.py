import shutil
from pathlib import Path

import pytest

from hazel import steps

CASES = Path(__file__).parent / "cases" / "steps"
CELL_FF = 12.0


def run_case(name, tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / name, tmp_path / "trim_steps.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = steps.main()
    return code, capsys.readouterr().out


def figure(out, name):
    lines = [text for text in out.splitlines() if text.startswith(name + " = ")]
    assert len(lines) == 1, out
    return float(lines[0].split("=")[1])


def test_exact_cells_step_one_cell_over_cf0(tmp_path, monkeypatch, capsys):
    code, out = run_case("ideal.dat", tmp_path, monkeypatch, capsys)
    assert code == 0
    # the largest share is from code 0 to 1, one cell over 90
    assert figure(out, "step_pct") == pytest.approx(100 / 90, abs=1e-3)
    for bit in range(7):
        assert figure(out, f"bit{bit}_err_ff") == pytest.approx(0.0, abs=1e-6)


def test_cf0_comes_from_the_deck(tmp_path, monkeypatch, capsys):
    code, out = run_case("cf0_81.dat", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figure(out, "step_pct") == pytest.approx(100 / 81, abs=1e-3)


@pytest.mark.parametrize("name", ["bit6_long_a.dat", "bit6_long_b.dat"])
def test_a_long_bit6_on_either_side(name, tmp_path, monkeypatch, capsys):
    code, out = run_case(name, tmp_path, monkeypatch, capsys)
    assert code == 0
    mean = (127 * CELL_FF + 30.0) / 127
    # from code 63 to 64: one cell and the 30 fF, over Cf at code 63
    assert figure(out, "step_pct") == pytest.approx(100 * 42.0 / (90 * mean + 63 * CELL_FF), rel=1e-3)
    assert figure(out, "bit6_err_ff") == pytest.approx(64 * CELL_FF + 30.0 - 64 * mean, rel=1e-3)
    assert figure(out, "bit5_err_ff") == pytest.approx(32 * (CELL_FF - mean), rel=1e-3)


def test_a_step_backwards_counts_by_its_size(tmp_path, monkeypatch, capsys):
    code, out = run_case("backwards.dat", tmp_path, monkeypatch, capsys)
    assert code == 0
    mean = (127 * CELL_FF - 60.0) / 127
    # code 64 lies 48 fF below code 63 on side a; side b's largest is 12.5 fF from code 0
    assert figure(out, "step_pct") == pytest.approx(100 * 48.0 / (90 * mean + 63 * CELL_FF), rel=1e-3)
    assert figure(out, "bit6_err_ff") == pytest.approx(64 * CELL_FF - 60.0 - 64 * mean, rel=1e-3)
    assert figure(out, "bit6_err_ff") < 0


@pytest.mark.parametrize("name", ["missing_code.dat", "duplicate_code.dat", "cf0_mixed.dat", "farads_scaled.dat",
                                  "nan.dat", "text.dat", "three_vectors.dat", "empty.dat"])
def test_unusable_output_fails(name, tmp_path, monkeypatch, capsys):
    code, out = run_case(name, tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "step_pct" not in out


def test_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert steps.main() == 1


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert steps.main() == 1
