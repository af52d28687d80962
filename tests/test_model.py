import numpy as np
import pytest

from hazel import model
from hazel.spicedata import SpiceDataError

FREQ = np.logspace(0, np.log10(20e6), 147)
LOWPASS = model.LowPass(leg_p_ohm=3.9e6, leg_n_ohm=4.1e6, across_farad=9.6e-12, load_farad=1e-12)


def nominal(**changes):
    values = dict(bias_v=5.0, feedback_f=1.716e-12, csa_hp_hz=300.0, csa_lp_hz=500e3,
                  gain_mid=52.0, gain_hp_hz=30.0, gain_lp_hz=450e3, lpf_leg_ohm=4.0e6,
                  lpf_farad=9.6e-12, lpf_load_farad=1e-12, temp_c=27.0)
    values.update(changes)
    return model.Parameters(**values)


def bandpass(mid, low, high, freq=FREQ):
    return mid * model.highpass(freq, low) * model.lowpass(freq, high)


# Transfer functions and the signal

def test_plan_signal_levels_give_20_mv():
    # 208 aF at VB = 5 V on 1.716 pF is 0.606 mV, times 52 and 2/pi
    p = nominal(csa_hp_hz=1e-3, csa_lp_hz=1e12, gain_hp_hz=1e-3, gain_lp_hz=1e12)
    assert model.sensitivity_mv(p, 2.08) == pytest.approx(0.606e-3 * 52 * 2 / np.pi * 1e3, rel=2e-3)


def test_sensitivity_scales_with_rate_and_sign():
    p = nominal()
    assert model.sensitivity_mv(p, 2.08, -300) == pytest.approx(-3 * model.sensitivity_mv(p, 2.08))


def test_demodulated_dc_follows_the_cosine_of_the_phase():
    assert model.demodulated(1.0, 0.0) == pytest.approx(2 / np.pi)
    assert model.demodulated(1.0, np.pi / 3) == pytest.approx(1 / np.pi)


def test_poles_give_their_phase_at_10_khz():
    p = nominal(csa_hp_hz=300.0, csa_lp_hz=1e12, gain_hp_hz=1e-3, gain_lp_hz=1e12)
    assert model.phase_deg(10e3, p) == pytest.approx(np.degrees(np.arctan(300 / 10e3)), abs=1e-3)
    lagging = nominal(csa_hp_hz=1e-3, csa_lp_hz=1e12, gain_hp_hz=1e-3, gain_lp_hz=300e3)
    assert model.phase_deg(10e3, lagging) == pytest.approx(-np.degrees(np.arctan(10 / 300)), abs=1e-3)


def test_low_pass_corner_takes_both_legs_and_the_loads_in_series():
    assert model.lpf_corner_hz(nominal()) == pytest.approx(1 / (2 * np.pi * 8e6 * 10.1e-12))
    unloaded = nominal(lpf_load_farad=0.0, lpf_leg_ohm=2.0e6)
    assert model.lpf_corner_hz(unloaded) == pytest.approx(1 / (2 * np.pi * 4e6 * 9.6e-12))


def test_ripple_of_the_second_harmonic_through_the_low_pass():
    p = nominal()
    corner = model.lpf_corner_hz(p)
    expected = 2 * 4 / (3 * np.pi) * 0.0314 / np.sqrt(1 + (20e3 / corner) ** 2)
    assert model.ripple_pp(0.0314, p) == pytest.approx(expected)


def test_other_code_moves_cf_by_whole_cells_and_the_mrc_pole_with_it():
    p = nominal()
    low = model.at_code(p, 0)
    assert low.feedback_f == pytest.approx(1.716e-12 * 80 / 143)
    assert low.csa_hp_hz == pytest.approx(300.0 * 143 / 80)
    assert low.csa_lp_hz < p.csa_lp_hz
    assert model.sensitivity_mv(low, 2.08) / model.sensitivity_mv(p, 2.08) == pytest.approx(143 / 80,
                                                                                          rel=2e-3)


# Noise

def test_mrc_noise_of_the_budget_case():
    # R = 0.26 Gohm, VB = 4.90 V and 70 C: sqrt(8kT / R) / (VB w) is 0.0392 aF/rtHz
    cf = 1.716e-12
    p = nominal(bias_v=4.90, temp_c=70.0, csa_hp_hz=1 / (2 * np.pi * 0.26e9 * cf))
    assert model.mrc_resistance(p) == pytest.approx(0.26e9)
    assert model.mrc_noise_af(10e3, p) == pytest.approx(0.0392, abs=0.0002)


def test_ota_noise_is_en_times_ctot_over_vb():
    p = nominal(bias_v=4.9)
    assert model.ota_noise_af(30e-9, 12e-12, p) == pytest.approx(0.0735, abs=1e-4)


def test_folding_of_a_white_density_sums_to_one():
    freq = 10e3 * np.arange(1, 2000, 2)
    white = np.full(freq.shape, 1e-6)
    assert model.folded_density(freq, white, 1) == pytest.approx(1e-6 * np.sqrt(8) / np.pi)
    assert model.folded_density(freq, white, 1000) == pytest.approx(1e-6, rel=1e-3)


def test_folding_weighs_the_third_harmonic_by_a_third():
    freq = 10e3 * np.arange(1, 20, 2)
    density = np.where(np.isclose(freq, 30e3), 3e-6, 0.0)
    assert model.folded_density(freq, density, 10) == pytest.approx(3e-6 * np.sqrt(8) / (3 * np.pi))


def test_folding_without_a_harmonic_fails():
    with pytest.raises(SpiceDataError):
        model.folded_density([10e3, 20e3], [1e-6, 1e-6], 2)


def test_baseband_density_near_dc_matches_the_folding():
    freq = np.logspace(2, np.log10(3e6), 300)
    density = 1e-6 * (1 + 1e4 / freq)
    p = nominal()
    harmonic_freq = 10e3 * np.arange(1, 200, 2)
    folded = model.folded_density(harmonic_freq, model.interpolated(freq, density, harmonic_freq), 100)
    expected = np.hypot(folded, model.lpf_noise_density(p))
    assert model.baseband_density([0.1], freq, density, p, 100)[0] == pytest.approx(expected, rel=1e-3)
    # with a white density, twice the low-pass corner passes a fifth of the power
    white = np.full(freq.shape, 1e-6)
    flat = model.baseband_density([1.0], freq, white, p, 100)[0]
    high = model.baseband_density([2 * model.lpf_corner_hz(p)], freq, white, p, 100)[0]
    assert high == pytest.approx(flat / np.sqrt(5), rel=1e-3)


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(SpiceDataError):
        model.interpolated([100.0, 1e3], [1.0, 1.0], [2e3])


def test_snr_of_a_known_signal_and_density():
    assert model.snr_db(0.020, 1e-6) == pytest.approx(20 * np.log10(0.02 / (1e-6 * np.sqrt(40))))
    assert model.snr_db(0.020, 2e-6) == pytest.approx(model.snr_db(0.020, 1e-6) - 6.0206, abs=1e-3)


# Parameters from block runs

def test_bandpass_fit_recovers_gain_and_poles():
    mid, low, high = model.bandpass_fit(FREQ, bandpass(2.3, 270.0, 400e3))
    assert mid == pytest.approx(2.3, rel=1e-3)
    assert low == pytest.approx(270.0, rel=0.01)
    assert high == pytest.approx(400e3, rel=0.01)


def test_bandpass_fit_tells_the_corners_apart():
    _, low, high = model.bandpass_fit(FREQ, bandpass(1.0, 30.0, 1e6))
    assert low == pytest.approx(30.0, rel=0.01)
    assert high == pytest.approx(1e6, rel=0.01)


@pytest.mark.parametrize("freq, response", [
    (FREQ[:4], bandpass(1.0, 300.0, 400e3, FREQ[:4])),
    (FREQ[::-1], bandpass(1.0, 300.0, 400e3)),
    (FREQ, np.where(FREQ > 1e4, np.nan, 1.0)),
    (FREQ[60:], bandpass(1.0, 300.0, 400e3, FREQ[60:])),
])
def test_bandpass_fit_of_a_bad_sweep_fails(freq, response):
    with pytest.raises(SpiceDataError):
        model.bandpass_fit(freq, response)


def test_parameters_from_runs_recover_cf_and_the_gain_stage():
    csa = bandpass(2 * model.INJECTION_F / 1.75e-12, 270.0, 400e3)
    gain = csa * bandpass(51.7, 28.0, 450e3)
    p = model.parameters_from_runs(FREQ, csa, gain, 5.0, 27.0, LOWPASS)
    assert p.feedback_f == pytest.approx(1.75e-12, rel=1e-3)
    assert p.gain_mid == pytest.approx(51.7, rel=1e-3)
    assert p.gain_hp_hz == pytest.approx(28.0, rel=0.01)
    assert p.csa_lp_hz == pytest.approx(400e3, rel=0.01)
    assert (p.lpf_leg_ohm, p.lpf_farad, p.lpf_load_farad) == (4.0e6, 9.6e-12, 1e-12)


def test_parameters_refuse_a_bias_far_from_5_v():
    csa = bandpass(1e-3, 270.0, 400e3)
    with pytest.raises(SpiceDataError):
        model.parameters_from_runs(FREQ, csa, csa * 52, 0.75, 27.0, LOWPASS)


def test_feedback_step_from_a_second_code():
    p = nominal(feedback_f=1.775e-12)
    other = bandpass(2 * model.INJECTION_F / 1.135e-12, 420.0, 300e3)
    stepped = model.feedback_step(FREQ, other, 0, p)
    assert stepped.step_f == pytest.approx((1.775e-12 - 1.135e-12) / 63, rel=2e-3)
    assert model.at_code(stepped, 0).feedback_f == pytest.approx(1.135e-12, rel=2e-3)
    assert model.at_code(stepped, 127).feedback_f == pytest.approx(1.775e-12 + 64 * stepped.step_f)


def test_feedback_that_falls_with_the_code_fails():
    p = nominal(feedback_f=1.775e-12)
    other = bandpass(2 * model.INJECTION_F / 2.0e-12, 420.0, 300e3)
    with pytest.raises(SpiceDataError):
        model.feedback_step(FREQ, other, 0, p)
    with pytest.raises(SpiceDataError):
        model.feedback_step(FREQ, other, 63, p)


# The low-pass copy

def copy_runs(leg_p, leg_n, across, load, freq=1e3):
    """What ngspice gives for the copy: inputs grounded, outputs driven at 5 mV DC and 0.5 V AC.

    A source's current is into its + node, so the current it drives into the circuit is negative.
    """
    dc_volts = (5e-3, -5e-3)
    dc_amps = (-5e-3 / leg_p, 5e-3 / leg_n)
    omega = 2j * np.pi * freq
    ac_volts = (0.5 + 0j, -0.5 + 0j)
    load_amps = tuple(omega * load * volts for volts in ac_volts)
    cell = (ac_volts[0] / leg_p + omega * across * (ac_volts[0] - ac_volts[1]),
            ac_volts[1] / leg_n + omega * across * (ac_volts[1] - ac_volts[0]))
    ac_amps = tuple(-(into + to_load) for into, to_load in zip(cell, load_amps))
    return dc_volts, dc_amps, freq, ac_volts, ac_amps, load_amps


def test_copy_gives_each_leg_and_both_capacitances():
    lowpass = model.lowpass_from_copy(*copy_runs(3.9e6, 4.1e6, 9.6e-12, 1e-12))
    assert lowpass.leg_p_ohm == pytest.approx(3.9e6, rel=1e-9)
    assert lowpass.leg_n_ohm == pytest.approx(4.1e6, rel=1e-9)
    assert lowpass.leg_ohm == pytest.approx(4.0e6, rel=1e-9)
    assert lowpass.across_farad == pytest.approx(9.6e-12, rel=1e-9)
    assert lowpass.load_farad == pytest.approx(1e-12, rel=1e-9)


def test_copy_keeps_the_legs_apart_in_both_orders():
    lowpass = model.lowpass_from_copy(*copy_runs(4.1e6, 3.9e6, 9.6e-12, 0.0, freq=2e3))
    assert (lowpass.leg_p_ohm, lowpass.leg_n_ohm) == pytest.approx((4.1e6, 3.9e6), rel=1e-9)
    assert lowpass.load_farad == pytest.approx(0.0, abs=1e-24)


def test_copy_parameters_reproduce_the_corner():
    lowpass = model.lowpass_from_copy(*copy_runs(3.99e6, 3.99e6, 9.61e-12, 1e-12))
    p = model.parameters_from_runs(FREQ, bandpass(1.1e-3, 270.0, 400e3),
                                   bandpass(1.1e-3, 270.0, 400e3) * bandpass(51.7, 28.0, 450e3),
                                   5.0, 27.0, lowpass)
    assert model.lpf_corner_hz(p) == pytest.approx(1 / (2 * np.pi * 7.98e6 * 10.11e-12), rel=1e-9)


def changed(index, value):
    runs = list(copy_runs(4e6, 4e6, 9.6e-12, 1e-12))
    runs[index] = value
    return runs


@pytest.mark.parametrize("runs", [
    changed(1, (5e-3 / 4e6, -5e-3 / 4e6)),
    changed(1, (-5e-3 / 4e6, 5e-3 / 8e6)),
    changed(0, (0.0, 0.0)),
    changed(3, (0.5 + 0j, 0.5 + 0j)),
    changed(4, tuple(-amps for amps in copy_runs(4e6, 4e6, 9.6e-12, 1e-12)[4])),
    changed(5, (float("nan"), 0.0)),
    changed(2, 0.0),
], ids=["leg current sign", "unequal legs", "no DC drive", "no AC swing", "AC current sign",
        "nan", "no frequency"])
def test_garbled_copy_fails(runs):
    with pytest.raises(SpiceDataError):
        model.lowpass_from_copy(*runs)


def test_low_pass_corner_of_a_first_order_sweep():
    freq = np.logspace(0, np.log10(20e6), 147)
    assert model.lowpass_corner(freq, model.lowpass(freq, 1976.0)) == pytest.approx(1976.0, rel=5e-3)
    assert model.lowpass_corner(freq, 3.0 * model.lowpass(freq, 988.0)) == pytest.approx(988.0, rel=5e-3)


@pytest.mark.parametrize("freq, response", [
    (FREQ[:4], model.lowpass(FREQ[:4], 2e3)),
    (FREQ[::-1], model.lowpass(FREQ, 2e3)),
    (FREQ, np.ones(FREQ.shape)),
    (FREQ, np.where(FREQ > 1e4, np.nan, 1.0)),
])
def test_low_pass_corner_of_a_bad_sweep_fails(freq, response):
    with pytest.raises(SpiceDataError):
        model.lowpass_corner(freq, response)
