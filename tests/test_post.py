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
    write_real(tmp_path / "idd.dat", time, np.full(time.shape, -48e-6), np.full(time.shape, 47e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["idd"]) == 0
    out = capsys.readouterr().out
    assert "idd_ua = 48\n" in out
    assert "idd_macro_ua = 47\n" in out


@pytest.mark.parametrize("bench", ["chain", "idd", "phase", "noise", "loops", "startup", "sensor",
                                   "ibias", "psrr", "wakeup", "overload", "overload_open", "quadrature"])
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


def figure(out, name):
    lines = [text for text in out.splitlines() if text.startswith(name + " = ")]
    assert len(lines) == 1, out
    return float(lines[0].split("=")[1])


def test_wakeup_counts_from_pd_falling(tmp_path, monkeypatch, capsys):
    time = np.arange(0.0, 4.1e-3, 0.5e-6)
    pd = np.where(time < 0.55e-3, 1.8, 0.0)
    awake = np.clip(time - 0.55e-3, 0.0, None)
    vout = 0.02 * (1 - np.exp(-awake / 0.2e-3))
    write_real(tmp_path / "wakeup.dat", time, vout, pd)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wakeup"]) == 0
    # the 0.1 ms trailing mean lags the exponential by about 0.05 ms
    assert figure(capsys.readouterr().out, "t_wake_ms") == pytest.approx(0.2 * np.log(100) + 0.05, abs=0.02)


def test_wakeup_without_signal_fails(tmp_path, monkeypatch):
    time = np.arange(0.0, 4.1e-3, 0.5e-6)
    write_real(tmp_path / "wakeup.dat", time, np.full(time.shape, 1e-5), np.where(time < 0.55e-3, 1.8, 0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["wakeup"]) == 1


def overload_record(tmp_path, tau, stop=4.5e-3):
    time = np.arange(0.0, stop, 0.5e-6)
    shock = np.clip((time - 1.5e-3) / 20e-6, 0.0, 1.0) * 5.0
    after = np.clip(time - 1.5e-3, 0.0, None)
    vout = 0.02 - np.where(time > 1.5e-3, 0.02 * np.exp(-after / tau), 0.0)
    write_real(tmp_path / "overload.dat", time, vout, shock)


def test_overload_recovery_from_the_event(tmp_path, monkeypatch, capsys):
    overload_record(tmp_path, 0.3e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["overload"]) == 0
    assert figure(capsys.readouterr().out, "t_recover_ms") == pytest.approx(0.3 * np.log(100) + 0.05, abs=0.02)


def test_overload_not_recovered_fails_but_the_open_bench_prints_its_error(tmp_path, monkeypatch, capsys):
    overload_record(tmp_path, 3e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["overload"]) == 1
    capsys.readouterr()
    assert post.main(["overload_open"]) == 0
    out = capsys.readouterr().out
    assert "t_recover_ms" not in out
    # mean over the last 0.5 ms of -exp(-t/3 ms), from 2.5 to 3 ms after the event
    expected = -100 * 3.0 / 0.5 * (np.exp(-2.5 / 3.0) - np.exp(-3.0 / 3.0))
    assert figure(out, "dev_end_pct") == pytest.approx(expected, rel=0.01)


def quadrature_files(tmp_path, main_mv, third_mv, zero_mv, pulses=0):
    time = np.arange(0.0, 3e-3, 1e-6)
    reset = np.zeros(time.shape)
    for k in range(pulses):
        reset[(time > (0.5 + k) * 1e-3) & (time < (0.6 + k) * 1e-3)] = 1.8
    write_real(tmp_path / "quadrature.dat", time, np.full(time.shape, main_mv * 1e-3),
               np.zeros(time.shape), reset)
    write_real(tmp_path / "quadrature_third.dat", time, np.full(time.shape, third_mv * 1e-3), reset)
    write_real(tmp_path / "quadrature_zero.dat", time, np.full(time.shape, zero_mv * 1e-3), np.zeros(time.shape))


def test_quadrature_linearity_takes_out_the_zero_rate_leak(tmp_path, monkeypatch, capsys):
    quadrature_files(tmp_path, 57.6, 17.0, -3.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["quadrature"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "rate_err_pct") == pytest.approx(1.0, abs=1e-3)
    assert figure(out, "trips") == 0
    quadrature_files(tmp_path, 57.6 - 1.2, 17.0, -3.0, pulses=2)
    assert post.main(["quadrature"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "rate_err_pct") == pytest.approx(-1.0, abs=1e-3)
    assert figure(out, "trips") == 4


def test_quadrature_without_a_rate_prints_no_linearity(tmp_path, monkeypatch, capsys):
    quadrature_files(tmp_path, -3.0, 0.0, 0.0)
    (tmp_path / "quadrature_third.dat").unlink()
    (tmp_path / "quadrature_zero.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["quadrature"]) == 0
    out = capsys.readouterr().out
    assert "rate_err_pct" not in out
    assert figure(out, "quad_leak_mv") == pytest.approx(-3.0)


def test_quadrature_missing_its_zero_rate_run_fails(tmp_path, monkeypatch):
    quadrature_files(tmp_path, 57.6, 17.0, -3.0)
    (tmp_path / "quadrature_zero.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["quadrature"]) == 1


def test_quadrature_run_stopped_at_an_event_prints_the_event_alone(tmp_path, monkeypatch, capsys):
    # the deck ends a run at the first detector event, 40 us in
    time = np.arange(0.0, 40.5e-6, 0.5e-6)
    reset = np.where(time > 39e-6, 1.8, 0.0)
    write_real(tmp_path / "quadrature.dat", time, np.full(time.shape, 5e-3), np.zeros(time.shape), reset)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["quadrature"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "trips") == 1
    assert "quad_leak_mv" not in out and "rate_err_pct" not in out


def test_quadrature_third_run_stopped_at_an_event_prints_no_linearity(tmp_path, monkeypatch, capsys):
    quadrature_files(tmp_path, 57.6, 17.0, -3.0)
    time = np.arange(0.0, 20.5e-6, 0.5e-6)
    reset = np.where(time > 19e-6, 1.8, 0.0)
    write_real(tmp_path / "quadrature_third.dat", time, np.full(time.shape, 17e-3), reset)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["quadrature"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "trips") == 1
    assert "rate_err_pct" not in out
