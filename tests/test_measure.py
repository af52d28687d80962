from pathlib import Path

import numpy as np
import pytest

from hazel import measure
from hazel.spicedata import SpiceDataError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_window_mean_of_offset_sine_is_its_offset():
    time = np.linspace(0.0, 1e-3, 2001)
    value = 0.02 + 0.005 * np.sin(2 * np.pi * 20e3 * time)
    assert measure.window_mean(time, value, 0.5e-3, 1e-3) == pytest.approx(0.02, abs=1e-7)


def test_window_mean_weights_by_time_not_samples():
    # dense samples at the low level must not pull the mean down
    time = np.concatenate((np.linspace(0.0, 0.5, 1001), [0.5001, 1.0]))
    value = np.concatenate((np.zeros(1001), [1.0, 1.0]))
    assert measure.window_mean(time, value, 0.0, 1.0) == pytest.approx(0.5, abs=1e-3)


def test_window_means_are_whole_windows_ending_at_the_run_end():
    time = np.linspace(0.0, 3e-3, 3001)
    value = np.floor(time / 0.5e-3)
    means = measure.window_means(time, value, 0.5e-3)
    assert len(means) == 6
    assert means[-1] == pytest.approx(5.0, abs=2e-3)
    assert means[0] == pytest.approx(0.0, abs=2e-3)


def test_window_outside_the_run_fails():
    time = np.linspace(0.0, 1e-3, 11)
    with pytest.raises(SpiceDataError):
        measure.window_mean(time, time, 0.5e-3, 2e-3)


def test_tian_return_ratio_of_the_toy_loop():
    freq, (vx, vy) = read_wrdata(CASES / "toy_loop_v.dat", 2)
    freq_i, (current,) = read_wrdata(CASES / "toy_loop_i.dat", 1)
    assert np.array_equal(freq, freq_i)
    gain = measure.tian_loop_gain(vx, vy, current)
    load = 1.0 / (1e-3 + 2j * np.pi * freq * 1e-9)
    expected = 10.0 * load / (load + 1e3)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_phase_margin_of_a_two_pole_loop():
    freq = np.logspace(0, 9, 2001)
    s = 2j * np.pi * freq
    first, second = 2 * np.pi * 1e2, 2 * np.pi * 1e6
    gain = 1e4 / ((1 + s / first) * (1 + s / second))
    # crossing near 1 MHz: about 45 + a little (exact from the same expression)
    crossing = freq[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 + np.degrees(np.angle(gain[np.argmin(np.abs(np.abs(gain) - 1))]))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=0.5)
    assert 40 < measure.phase_margin(freq, gain) < 60
    assert 5e5 < crossing < 2e6


def test_phase_margin_rejects_a_loop_without_crossing_or_gain():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(SpiceDataError):
        measure.phase_margin(freq, np.full(freq.shape, 100.0 + 0j))
    with pytest.raises(SpiceDataError):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e3))


def test_phase_margin_of_a_loop_starting_at_minus_180():
    # open-loop unstable at DC (a right-half-plane pole), crossing near 10 MHz
    freq = np.logspace(-2, 8, 2001)
    s = 2j * np.pi * freq
    gain = -100.0 * (1 + s / (2 * np.pi * 1.0)) / ((1 - s / (2 * np.pi * 0.1)) * (1 + s / (2 * np.pi * 1e6)) ** 2)
    k = np.argmin(np.abs(np.abs(gain) - 1))
    expected = 180 + np.degrees(np.angle(gain[k]))
    expected = expected - 360 if expected > 180 else expected
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=0.5)
    assert 0 < measure.phase_margin(freq, gain) < 180


def test_phase_error_keeps_the_sign_of_a_lead():
    lead = np.exp(1j * np.radians(2.0))
    assert measure.phase_error_deg(3.0 * lead) == pytest.approx(2.0)
    assert measure.phase_error_deg(-3.0 * lead) == pytest.approx(2.0)
    assert measure.phase_error_deg(3.0 / lead) == pytest.approx(-2.0)


def test_settling_time_of_an_exponential():
    time = np.arange(0.0, 15e-3, 1e-6)
    value = 0.02 * (1 - np.exp(-time / 1e-3))
    ready = measure.settling_time(time, value, 0.02, 0.01, 0.1e-3)
    # exp(-t/tau) = 1% at 4.6 tau, plus the trailing window's lag
    assert ready == pytest.approx(4.605e-3 + 0.05e-3, abs=0.06e-3)


def test_settling_time_fails_when_never_settled():
    time = np.arange(0.0, 1e-3, 1e-6)
    with pytest.raises(SpiceDataError):
        measure.settling_time(time, time, 1e-3 / 2, 0.01, 0.1e-3)


def test_demodulation_of_a_carrier_gives_two_over_pi_and_its_sign():
    time = np.linspace(0.0, 1e-3, 100001)
    carrier = 0.03 * np.cos(2 * np.pi * 10e3 * time)
    assert measure.demodulated(time, carrier, 10e3, 0.0, 1e-3) == pytest.approx(0.03 * 2 / np.pi, rel=1e-3)
    assert measure.demodulated(time, -carrier, 10e3, 0.0, 1e-3) == pytest.approx(-0.03 * 2 / np.pi, rel=1e-3)
    assert measure.demodulated(time, carrier, 10e3, 0.0, 1e-3, quadrature=True) == pytest.approx(0.0, abs=1e-5)


def ringing_step(time, step, keep, period=1 / 1.6e6, size=0.5e-3):
    """Step that overshoots and keeps `keep` of each swing from one half period to the next."""
    t = np.clip(time - step, 0, None)
    decay = -np.log(keep) / (period / 2)
    return np.where(time > step, size * (1 - np.exp(-decay * t) * np.cos(2 * np.pi * t / period)), 0.0)


def test_swing_ratio_of_a_damped_ring():
    time = np.linspace(0, 10e-6, 20001)
    value = 0.3 + ringing_step(time, 1e-6, 0.4)
    assert measure.swing_ratio(time, value, 1e-6) == pytest.approx(0.4, rel=0.1)


def test_swing_ratio_sees_a_lighter_damping_in_both_orders():
    time = np.linspace(0, 10e-6, 20001)
    light = measure.swing_ratio(time, ringing_step(time, 1e-6, 0.6), 1e-6)
    heavy = measure.swing_ratio(time, -ringing_step(time, 1e-6, 0.2), 1e-6)
    assert light == pytest.approx(0.6, rel=0.1)
    assert heavy == pytest.approx(0.2, rel=0.15)


def test_swing_ratio_of_a_first_order_step_is_zero():
    time = np.linspace(0, 10e-6, 2001)
    value = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 0.3e-6), 0.0)
    assert measure.swing_ratio(time, value, 1e-6) == 0.0


def test_swing_ratio_fails_without_a_response_or_samples():
    time = np.linspace(0, 10e-6, 2001)
    with pytest.raises(SpiceDataError):
        measure.swing_ratio(time, np.zeros_like(time), 1e-6)
    with pytest.raises(SpiceDataError):
        measure.swing_ratio(time, np.ones_like(time), 11e-6)


def test_crossings_find_each_edge_in_its_direction():
    time = np.linspace(0.0, 1.0, 1001)
    square = np.where((time > 0.2) & (time < 0.7), 1.0, 0.0)
    rising = measure.crossings(time, square, 0.5)
    falling = measure.crossings(time, square, 0.5, rising=False)
    assert rising == pytest.approx([0.2005], abs=1e-3)
    assert falling == pytest.approx([0.6995], abs=1e-3)
    assert measure.first_edge(time, square, 0.5, rising=False) == pytest.approx(0.6995, abs=1e-3)


def test_crossing_is_interpolated_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(time, np.array([0.0, 0.0, 4.0]), 1.0) == pytest.approx([1.25])


def test_first_edge_fails_without_one():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(SpiceDataError):
        measure.first_edge(time, np.zeros(11), 0.5)


def test_events_count_a_record_that_starts_high():
    time = np.linspace(0.0, 0.99, 991)
    pulses = np.where((time % 0.25) < 0.1, 1.8, 0.0)
    # high over [0, 0.1), then rising at 0.25, 0.5 and 0.75
    assert measure.events(time, pulses, 0.9) == 4
    late = np.where(time > 0.5, pulses, 0.0)
    assert measure.events(time, late, 0.9) == 2
    assert measure.events(time, np.zeros(time.shape), 0.9) == 0


def test_recovery_time_of_a_decaying_excursion():
    time = np.arange(0.0, 6e-3, 1e-6)
    tau = 0.4e-3
    after = np.clip(time - 2e-3, 0.0, None)
    value = 0.02 + np.where(time > 2e-3, 0.01 * np.exp(-after / tau), 0.0)
    recovery, reference = measure.recovery_time(time, value, 2e-3, 0.01, 1e-4, 0.5e-3)
    assert reference == pytest.approx(0.02)
    # 0.01 exp(-t / tau) falls to 0.2 mV, plus half the trailing window
    assert recovery == pytest.approx(tau * np.log(50) + 0.05e-3, abs=0.01e-3)
    negative = 0.02 - (value - 0.02)
    assert measure.recovery_time(time, negative, 2e-3, 0.01, 1e-4, 0.5e-3)[0] == pytest.approx(recovery, abs=1e-6)


def test_recovery_time_fails_when_the_output_moves_for_good():
    time = np.arange(0.0, 4e-3, 1e-6)
    value = np.where(time > 2e-3, 0.0204, 0.02)
    with pytest.raises(SpiceDataError):
        measure.recovery_time(time, value, 2e-3, 0.01, 1e-4, 0.5e-3)
