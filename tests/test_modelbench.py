import numpy as np
import pytest

from hazel import model, modelbench
from hazel.spicedata import SpiceDataError

FREQ = np.logspace(0, np.log10(20e6), 147)
HARMONICS = 10e3 * np.arange(1, 200, 2)
SWEEP = np.logspace(2, np.log10(3e6), 56)
CF = 1.75e-12
VB = 5.0
LEG_OHM = 3.99e6
ACROSS_F = 9.61e-12
LOAD_F = 1e-12


def write_real(path, x, *columns):
    rows = [" ".join(f"{x[i]:.10e} {column[i]:.10e}" for column in columns) for i in range(len(x))]
    path.write_text("\n".join(rows) + "\n")


def write_complex(path, x, *columns):
    rows = [" ".join(f"{x[i]:.10e} {column[i].real:.10e} {column[i].imag:.10e}" for column in columns)
            for i in range(len(x))]
    path.write_text("\n".join(rows) + "\n")


def csa_response(freq):
    return 2 * model.INJECTION_F / CF * model.highpass(freq, 270.0) * model.lowpass(freq, 400e3)


def stage_response(freq):
    return 51.7 * model.highpass(freq, 28.0) * model.lowpass(freq, 450e3)


def lowpass_files(folder, leg_p=LEG_OHM, leg_n=LEG_OHM, chain_corner=None):
    """The low-pass copy's runs as ngspice writes them, and the chain's own low-pass."""
    write_real(folder / "model_lpf_op.dat", [-4.25], [5e-3], [-5e-3], [-5e-3 / leg_p], [5e-3 / leg_n])
    omega = 2j * np.pi * 1e3
    volts = np.array([0.5 + 0j, -0.5 + 0j])
    load = omega * LOAD_F * volts
    cell = np.array([volts[0] / leg_p, volts[1] / leg_n]) + omega * ACROSS_F * (volts - volts[::-1])
    source = -(cell + load)
    write_complex(folder / "model_lpf_ac.dat", [1e3], *[[value] for value in (*volts, *source, *load)])
    corner = chain_corner or 1 / (2 * np.pi * (leg_p + leg_n) * (ACROSS_F + LOAD_F / 2))
    into = 0.1 * model.highpass(FREQ, 28.0)
    write_complex(folder / "model_lpf_chain.dat", FREQ, into, into * model.lowpass(FREQ, corner))


def block_files(folder, csa_af=0.06, own_af=0.0):
    """Runs of a chain whose CSA has a flat input noise and whose gain stage adds own_af."""
    write_real(folder / "model_op.dat", [0.0], [VB], [-0.01])
    lowpass_files(folder)
    write_complex(folder / "model_ac.dat", FREQ, csa_response(FREQ), csa_response(FREQ) * stage_response(FREQ))
    ten = np.array([10e3])
    write_complex(folder / "model_ac10.dat", ten, csa_response(ten), csa_response(ten) * stage_response(ten))
    for name, freq in (("model_noise_csa.dat", HARMONICS), ("model_noise_sweep_csa.dat", SWEEP)):
        write_real(folder / name, freq, csa_af * 1e-18 * np.abs(model.per_farad(csa_response(freq), VB)))
    for name, freq in (("model_noise_gain.dat", HARMONICS), ("model_noise_sweep.dat", SWEEP)):
        chain = np.abs(model.per_farad(csa_response(freq) * stage_response(freq), VB))
        write_real(folder / name, freq, np.hypot(csa_af, own_af) * 1e-18 * chain)


def test_block_figures_read_the_runs(tmp_path):
    block_files(tmp_path)
    blocks = modelbench.block_figures(tmp_path, 27.0)
    p = blocks["params"]
    assert p.bias_v == VB
    assert p.feedback_f == pytest.approx(CF, rel=2e-3)
    assert p.gain_mid == pytest.approx(51.7, rel=2e-3)
    assert blocks["gain_offset_v"] == pytest.approx(-0.01)
    assert p.lpf_leg_ohm == pytest.approx(LEG_OHM, rel=1e-9)
    assert p.lpf_farad == pytest.approx(ACROSS_F, rel=1e-9)
    assert p.lpf_load_farad == pytest.approx(LOAD_F, rel=1e-9)
    assert blocks["chain_lpf_hz"] == pytest.approx(model.lpf_corner_hz(p), rel=5e-3)


def test_block_figures_keep_each_leg(tmp_path):
    block_files(tmp_path)
    lowpass_files(tmp_path, leg_p=3.8e6, leg_n=4.0e6)
    blocks = modelbench.block_figures(tmp_path, 27.0)
    assert (blocks["lowpass"].leg_p_ohm, blocks["lowpass"].leg_n_ohm) == pytest.approx((3.8e6, 4.0e6))
    assert blocks["params"].lpf_leg_ohm == pytest.approx(3.9e6)


def test_copy_unlike_the_chain_low_pass_fails(tmp_path):
    block_files(tmp_path)
    lowpass_files(tmp_path, chain_corner=1.05 / (2 * np.pi * 2 * LEG_OHM * (ACROSS_F + LOAD_F / 2)))
    with pytest.raises(SpiceDataError):
        modelbench.block_figures(tmp_path, 27.0)


@pytest.mark.parametrize("name, text", [
    ("model_lpf_op.dat", " 0.0 5.0e-03 0.0 -5.0e-03 0.0 -1.25e-09 0.0 garbled\n"),
    ("model_lpf_op.dat", " 0.0 5.0e-03 0.0 -5.0e-03\n"),
    ("model_lpf_ac.dat", ""),
    ("model_lpf_chain.dat", " 1.0 0.1 0.0\n"),
])
def test_garbled_low_pass_run_fails(tmp_path, name, text):
    block_files(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(SpiceDataError):
        modelbench.block_figures(tmp_path, 27.0)


def test_low_pass_run_of_two_points_fails(tmp_path):
    block_files(tmp_path)
    write_real(tmp_path / "model_lpf_op.dat", [0.0, 1.0], *[[value, value] for value in
                                                           (5e-3, -5e-3, -5e-3 / LEG_OHM, 5e-3 / LEG_OHM)])
    with pytest.raises(SpiceDataError):
        modelbench.block_figures(tmp_path, 27.0)


def test_noise_budget_splits_the_csa_and_the_gain_stage(tmp_path):
    block_files(tmp_path, csa_af=0.06, own_af=0.045)
    budget = modelbench.noise_budget(modelbench.block_figures(tmp_path, 27.0))
    assert budget["noise_csa_af"] == pytest.approx(0.06, rel=5e-3)
    assert budget["noise_chain_af"] == pytest.approx(0.075, rel=5e-3)
    assert budget["noise_gain_own_af"] == pytest.approx(0.045, rel=0.02)
    assert budget["noise_ota_af"] == pytest.approx(np.sqrt(0.06 ** 2 - budget["noise_mrc_af"] ** 2),
                                                   rel=1e-6)


def test_snr_falls_6_db_when_the_noise_doubles(tmp_path):
    block_files(tmp_path, csa_af=0.06)
    quiet = modelbench.noise_budget(modelbench.block_figures(tmp_path, 27.0))
    block_files(tmp_path, csa_af=0.12)
    loud = modelbench.noise_budget(modelbench.block_figures(tmp_path, 27.0))
    assert quiet["snr_db"] - loud["snr_db"] == pytest.approx(6.0, abs=0.1)


def test_snr_of_a_flat_input_noise(tmp_path):
    # 208 aF at 100 deg/s against 0.06 aF/rtHz at the fundamental: a^2 / (2 n^2 B), less the
    # harmonics, which the gain stage's own bandwidth cuts, and the low-pass legs
    block_files(tmp_path, csa_af=0.06)
    budget = modelbench.noise_budget(modelbench.block_figures(tmp_path, 27.0))
    fundamental_only = 10 * np.log10(208 ** 2 / (2 * 0.06 ** 2 * 40))
    assert fundamental_only - 1.0 < budget["snr_db"] < fundamental_only


def test_gain_output_quieter_than_the_csa_fails(tmp_path):
    block_files(tmp_path, csa_af=0.06)
    chain = np.abs(model.per_farad(csa_response(HARMONICS) * stage_response(HARMONICS), VB))
    write_real(tmp_path / "model_noise_gain.dat", HARMONICS, 0.03e-18 * chain)
    with pytest.raises(SpiceDataError):
        modelbench.noise_budget(modelbench.block_figures(tmp_path, 27.0))


def test_missing_run_file_fails(tmp_path):
    block_files(tmp_path)
    (tmp_path / "model_noise_sweep.dat").unlink()
    with pytest.raises(SpiceDataError):
        modelbench.block_figures(tmp_path, 27.0)


def test_transient_takes_the_last_window(tmp_path):
    time = np.linspace(0.0, 3e-3, 6001)
    vout = np.where(time < 2.5e-3, 0.0, 0.0193) + 0.001 * np.sin(2 * np.pi * 20e3 * time)
    write_real(tmp_path / "chain.dat", time, vout)
    assert modelbench.transient_mv(tmp_path) == pytest.approx(19.3, abs=0.01)


def test_ripple_of_a_known_tone():
    time = np.linspace(0.0, 3e-3, 15001)
    vout = (0.0193 + 1.26e-3 * np.cos(2 * np.pi * 20e3 * time + 0.4)
            + 0.5e-3 * np.sin(2 * np.pi * 10e3 * time) + 0.13e-3 * np.cos(2 * np.pi * 40e3 * time))
    assert modelbench.tone_pp(time, vout, 20e3, 0.5e-3) == pytest.approx(2.52e-3, rel=1e-3)
    assert modelbench.tone_pp(time, vout, 10e3, 0.5e-3) == pytest.approx(1.0e-3, rel=1e-3)


def test_transient_ripple_reads_the_run(tmp_path):
    time = np.linspace(0.0, 3e-3, 15001)
    write_real(tmp_path / "chain.dat", time, 0.0193 + 1.26e-3 * np.sin(2 * np.pi * 20e3 * time))
    assert modelbench.transient_ripple_mv(tmp_path) == pytest.approx(2.52, rel=1e-3)


@pytest.mark.parametrize("freq, width, stop", [(20e3, 0.51e-3, 3e-3), (20e3, 0.5e-3, 0.4e-3),
                                               (20e3, 0.0, 3e-3)])
def test_ripple_window_that_does_not_fit_fails(freq, width, stop):
    time = np.linspace(0.0, stop, 2001)
    with pytest.raises(SpiceDataError):
        modelbench.tone_pp(time, np.sin(2 * np.pi * freq * time), freq, width)


def test_deck_carries_models_cells_and_parameters(tmp_path):
    template = tmp_path / "bench.spice"
    template.write_text("TITLE\n.param code = 53\n.include $ROOT/x.spice\n.end\n")
    deck = modelbench.write_deck(template, tmp_path / "run", "H.spice", "N.spice", "/root",
                                 {"code": 12})
    lines = deck.read_text().splitlines()
    assert lines[:3] == ["TITLE", ".include H.spice", ".include N.spice"]
    assert ".include /root/x.spice" in lines
    assert lines.index(".param code=12") > lines.index(".param code = 53")
    assert lines[-1] == ".end"
