import numpy as np
import pytest

from hazel import post


def write_real(path, x, *vectors):
    with open(path, "w") as out:
        for row in zip(x, *vectors):
            out.write(" ".join(f"{x_value:.9e} {value:.9e}" for x_value, value in
                               [(row[0], v) for v in row[1:]]) + "\n")


def test_chain_prints_the_last_window_mean(tmp_path, monkeypatch, capsys):
    time = np.linspace(0.0, 3e-3, 30001)
    vout = -0.02 * (1 - np.exp(-time / 0.2e-3)) + 1e-3 * np.cos(2 * np.pi * 20e3 * time)
    write_real(tmp_path / "chain.dat", time, vout)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["chain"]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("vout_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(-20.0, abs=0.01)


def test_idd_is_the_current_drawn_from_the_supply(tmp_path, monkeypatch, capsys):
    time = np.linspace(0.0, 1.5e-3, 1501)
    write_real(tmp_path / "idd.dat", time, np.full(time.shape, -48e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["idd"]) == 0
    assert "idd_ua = 48" in capsys.readouterr().out


@pytest.mark.parametrize("bench", ["chain", "idd", "phase", "noise", "loops", "startup", "sensor",
                                   "ibias", "psrr"])
def test_missing_output_fails(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1


def test_garbled_chain_output_fails(tmp_path, monkeypatch):
    (tmp_path / "chain.dat").write_text(" 0.0 1.0\n 1e-3 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["chain"]) == 1


def test_noise_converts_to_attofarads(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_bias.dat").write_text(" 0.0 5.0\n")
    # 0.5 mV/rtHz at the 1 fF injection source over a 5 V bias is 0.1 aF/rtHz
    (tmp_path / "noise.dat").write_text(" 1.0e4 5.0e-4\n")
    (tmp_path / "noise_chain.dat").write_text(" 1.0e4 1.0e-3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 0
    out = capsys.readouterr().out
    assert "noise_af = 0.1\n" in out
    assert "noise_chain_af = 0.2\n" in out


def test_noise_without_a_10_khz_point_fails(tmp_path, monkeypatch):
    (tmp_path / "noise_bias.dat").write_text(" 0.0 5.0\n")
    (tmp_path / "noise.dat").write_text(" 1.0e3 5.0e-4\n")
    (tmp_path / "noise_chain.dat").write_text(" 1.0e4 1.0e-3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 1


def chain_record(level_v):
    time = np.linspace(0.0, 3e-3, 30001)
    return time, level_v * (1 - np.exp(-time / 0.2e-3)) + 1e-3 * np.cos(2 * np.pi * 20e3 * time)


def test_ibias_is_the_change_against_the_nominal_run(tmp_path, monkeypatch, capsys):
    write_real(tmp_path / "ibias_at.dat", *chain_record(0.0194))
    write_real(tmp_path / "ibias_nom.dat", *chain_record(0.0200))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ibias"]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("ibias_dev_pct")][0]
    assert float(line.split("=")[1]) == pytest.approx(-3.0, abs=0.01)


def test_ibias_with_one_run_missing_fails(tmp_path, monkeypatch):
    write_real(tmp_path / "ibias_at.dat", *chain_record(0.0194))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ibias"]) == 1


@pytest.mark.parametrize("first, second", [(0.03e-3, 0.04e-3), (0.04e-3, 0.03e-3)])
def test_psrr_is_the_root_sum_of_squares_of_both_changes(tmp_path, monkeypatch, capsys, first, second):
    write_real(tmp_path / "psrr_none.dat", *chain_record(0.01e-3))
    write_real(tmp_path / "psrr_0.dat", *chain_record(0.01e-3 + first))
    write_real(tmp_path / "psrr_90.dat", *chain_record(0.01e-3 - second))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("psrr_dc_mv")][0]
    assert float(line.split("=")[1]) == pytest.approx(0.05, abs=1e-4)


def test_garbled_psrr_run_fails(tmp_path, monkeypatch):
    write_real(tmp_path / "psrr_none.dat", *chain_record(0.0))
    write_real(tmp_path / "psrr_0.dat", *chain_record(0.0))
    (tmp_path / "psrr_90.dat").write_text(" 0.0 1.0\n 1e-3 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["psrr"]) == 1
