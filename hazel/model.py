"""The HAZEL chain as equations, with its parameters taken from block runs."""

from dataclasses import asdict, dataclass, replace

import numpy as np

from .spicedata import SpiceDataError

BOLTZMANN = 1.380649e-23
DRIVE_HZ = 10e3
BANDWIDTH_HZ = 40.0
INJECTION_F = 1e-15
CF0_CELLS = 80
NOMINAL_CODE = 63
# Ctot a side beside Cf: sensor 6.20 pF, pad 1.5 pF, and the OTA input,
# CMFB sense gates, ESD and wiring, estimated from the drawn sizes
SUMMING_NODE_F = 6.20e-12 + 1.5e-12 + 1.5e-12


@dataclass
class Parameters:
    """Chain parameters at one corner, from the block runs."""

    bias_v: float          # VB, input common mode minus the proof mass
    feedback_f: float      # Cf a side, from the CSA's mid-band gain
    csa_hp_hz: float       # MRC and Cf
    csa_lp_hz: float       # CSA closed loop
    gain_mid: float        # gain stage, loaded by the demodulator and low-pass
    gain_hp_hz: float      # gain-stage MRC
    gain_lp_hz: float      # gain-stage closed loop
    lpf_leg_ohm: float     # one low-pass leg, mean of the two
    lpf_farad: float       # across the low-pass outputs
    lpf_load_farad: float  # bench load on each output
    temp_c: float
    code: int = NOMINAL_CODE
    step_f: float = 0.0    # Cf per code, from a second run; 0 scales Cf by whole cells
    summing_f: float = SUMMING_NODE_F

    def as_dict(self):
        return asdict(self)


# Transfer functions

def highpass(freq, pole_hz):
    ratio = 1j * np.asarray(freq, dtype=float) / pole_hz
    return ratio / (1.0 + ratio)


def lowpass(freq, pole_hz):
    return 1.0 / (1.0 + 1j * np.asarray(freq, dtype=float) / pole_hz)


def csa_gain(freq, p):
    """Differential CSA output per farad of dC: VB / Cf with both poles."""
    return p.bias_v / p.feedback_f * highpass(freq, p.csa_hp_hz) * lowpass(freq, p.csa_lp_hz)


def gain_stage(freq, p):
    return p.gain_mid * highpass(freq, p.gain_hp_hz) * lowpass(freq, p.gain_lp_hz)


def chain_gain(freq, p):
    """Gain-stage output per farad of dC."""
    return csa_gain(freq, p) * gain_stage(freq, p)


def phase_deg(freq, p):
    return float(np.degrees(np.angle(chain_gain(freq, p))))


def demodulated(amplitude, phase_rad):
    """DC of a sine of this amplitude through a square-wave commutator."""
    return 2.0 / np.pi * amplitude * np.cos(phase_rad)


def lpf_corner_hz(p):
    """Both legs in series into the capacitance across the outputs, the loads in series."""
    return 1.0 / (2 * np.pi * 2 * p.lpf_leg_ohm * (p.lpf_farad + p.lpf_load_farad / 2))


def ripple_pp(amplitude, p):
    """Peak-to-peak 20 kHz ripple at the low-pass output for a demodulated sine.

    A full-wave rectified sine has 4/(3 pi) of its amplitude at twice the
    carrier; the first-order low-pass takes it down.
    """
    second = 4.0 / (3 * np.pi) * amplitude
    return 2 * second * abs(lowpass(2 * DRIVE_HZ, lpf_corner_hz(p)))


def offset_ripple_pp(offset_v, p):
    """Peak-to-peak 10 kHz ripple from a gain-stage output offset, chopped to a square wave."""
    return 2 * 4.0 / np.pi * offset_v * abs(lowpass(DRIVE_HZ, lpf_corner_hz(p)))


def sensitivity_mv(p, sens_af, rate_dps=100.0):
    """DC output in mV at the given rate: (2/pi) |A(f0)| cos(phase) VB dC / Cf."""
    delta_c = sens_af * rate_dps * 1e-18
    response = chain_gain(DRIVE_HZ, p)
    return 1e3 * demodulated(abs(response) * delta_c, np.angle(response))


def at_code(p, code):
    """The parameters at another trim code.

    Cf moves by step_f a code, or by whole cells of Cf / (80 + code) where no
    second run gave the step. The MRC pole falls as Cf rises, and the
    closed-loop pole follows the feedback factor Cf / (Cf + the summing node's own).
    """
    step = p.step_f or p.feedback_f / (CF0_CELLS + p.code)
    feedback = p.feedback_f + step * (code - p.code)

    def factor(cf):
        return cf / (cf + p.summing_f)

    return replace(p, code=code, feedback_f=feedback,
                   csa_hp_hz=p.csa_hp_hz * p.feedback_f / feedback,
                   csa_lp_hz=p.csa_lp_hz * factor(feedback) / factor(p.feedback_f))


# Noise, input-referred as aF of C(inp) - C(inn) per rtHz

def thermal(temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15)


def mrc_resistance(p):
    return 1.0 / (2 * np.pi * p.csa_hp_hz * p.feedback_f)


def mrc_noise_af(freq, p):
    """Both MRC devices: 8kT / (VB^2 R w^2)."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return 1e18 * np.sqrt(2 * thermal(p.temp_c) / mrc_resistance(p)) / (p.bias_v * omega)


def ota_noise_af(en_v, total_f, p):
    """The OTA's en times Ctot over VB."""
    return 1e18 * en_v * total_f / p.bias_v


def referred_af(output_density, freq, transfer):
    """An output density (V/rtHz) over a transfer in V per farad of dC."""
    return 1e18 * np.asarray(output_density) / np.abs(transfer(np.asarray(freq, dtype=float)))


def folded_density(freq, output_density, harmonics):
    """Baseband density (V/rtHz) after the commutator, from the odd harmonics.

    The square wave has 4/(pi k) at harmonic k; each harmonic brings down
    both sidebands, so the baseband power is the sum of 8/(pi k)^2 S(k f0).
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(output_density, dtype=float)
    power = 0.0
    for k in range(1, 2 * harmonics, 2):
        index = int(np.argmin(np.abs(freq - k * DRIVE_HZ)))
        if abs(freq[index] - k * DRIVE_HZ) > 1.0:
            raise SpiceDataError(f"no noise point at harmonic {k} ({k * DRIVE_HZ:g} Hz)")
        power += 8.0 / (np.pi * k) ** 2 * density[index] ** 2
    return float(np.sqrt(power))


def interpolated(freq, density, at):
    """Density at other frequencies, straight on log-log axes, inside the sweep only."""
    freq = np.asarray(freq, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < freq[0] * (1 - 1e-9)) or np.any(at > freq[-1] * (1 + 1e-9)):
        raise SpiceDataError(f"noise wanted outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.asarray(density, dtype=float))))


def baseband_density(baseband_hz, freq, output_density, p, harmonics):
    """Output noise density (V/rtHz) of the low-pass at baseband frequencies.

    Each odd harmonic k brings down its two sidebands k f0 - f and k f0 + f
    with (2 / (pi k))^2 each; the low-pass shapes them and the legs' own noise.
    """
    baseband_hz = np.asarray(baseband_hz, dtype=float)
    power = np.zeros_like(baseband_hz)
    for k in range(1, 2 * harmonics, 2):
        for side in (-1.0, 1.0):
            power += (2.0 / (np.pi * k)) ** 2 * interpolated(
                freq, output_density, k * DRIVE_HZ + side * baseband_hz) ** 2
    shaping = np.abs(lowpass(baseband_hz, lpf_corner_hz(p))) ** 2
    return np.sqrt((power + lpf_noise_density(p) ** 2) * shaping)


def lpf_noise_density(p):
    """Both low-pass legs at the output, differential, at baseband."""
    return float(np.sqrt(thermal(p.temp_c) * 2 * p.lpf_leg_ohm))


def snr_db(signal_v, density, bandwidth_hz=BANDWIDTH_HZ):
    return float(20 * np.log10(abs(signal_v) / (density * np.sqrt(bandwidth_hz))))


# Parameters from block runs

def bandpass_fit(freq, response):
    """Mid-band gain and the -3 dB frequencies of a band-pass response.

    The corners are interpolated on log frequency and log magnitude; the
    mid-band gain is the peak with the two first-order roll-offs taken out.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if freq.size < 5 or freq.shape != magnitude.shape:
        raise SpiceDataError("band-pass fit needs a sweep of at least 5 points")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(magnitude)):
        raise SpiceDataError("band-pass fit needs a rising sweep of finite values")
    peak = int(np.argmax(magnitude))
    level = magnitude[peak] / np.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise SpiceDataError("the sweep does not reach both -3 dB corners")
    low = _crossing(freq, magnitude, below[-1], below[-1] + 1, level)
    high = _crossing(freq, magnitude, peak + above[0] - 1, peak + above[0], level)
    centre = freq[peak]
    mid = magnitude[peak] * np.sqrt((1 + (low / centre) ** 2) * (1 + (centre / high) ** 2))
    return float(mid), low, high


def _crossing(freq, magnitude, first, second, level):
    lf = np.log(freq[[first, second]])
    lm = np.log(magnitude[[first, second]])
    return float(np.exp(lf[0] + (np.log(level) - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])))


@dataclass
class LowPass:
    """The low-pass copy of the block deck at one corner."""

    leg_p_ohm: float
    leg_n_ohm: float
    across_farad: float
    load_farad: float

    @property
    def leg_ohm(self):
        return (self.leg_p_ohm + self.leg_n_ohm) / 2


def lowpass_from_copy(dc_volts, dc_amps, freq, ac_volts, ac_amps, load_amps):
    """Legs and capacitances of the low-pass copy, its inputs grounded.

    Each argument but freq is a (p, n) pair at the two outputs: the drive
    voltages, the drive sources' currents in ngspice's sign (into the + node,
    so out of the circuit), and the currents of the zero-volt sources in series
    with the loads. The DC pair gives each leg; the .ac pair at freq gives the
    capacitance across the outputs and the load on each.
    """
    values = np.array([*dc_volts, *dc_amps, *ac_volts, *ac_amps, *load_amps], dtype=complex)
    if not np.all(np.isfinite(values)):
        raise SpiceDataError("low-pass copy: non-finite value")
    if not freq > 0:
        raise SpiceDataError(f"low-pass copy: frequency {freq} Hz")
    omega = 2 * np.pi * freq

    legs = []
    for volts, amps in zip(dc_volts, dc_amps):
        if volts == 0 or amps == 0:
            raise SpiceDataError("low-pass copy: no DC drive or no leg current")
        legs.append(float(np.real(volts / -amps)))

    # sides more than 10 % apart mean a miswired copy, not mismatch
    if min(legs) <= 0 or max(legs) > 1.1 * min(legs):
        raise SpiceDataError(f"low-pass copy: legs of {legs[0]:.4g} and {legs[1]:.4g} ohm")

    swing = ac_volts[0] - ac_volts[1]
    if swing == 0:
        raise SpiceDataError("low-pass copy: no AC drive")
    across = [float(np.imag((-ac_amps[0] - load_amps[0]) / swing) / omega),
              float(np.imag((-ac_amps[1] - load_amps[1]) / -swing) / omega)]
    loads = [float(np.imag(load / volts) / omega) for load, volts in zip(load_amps, ac_volts)]
    if min(across) <= 0 or max(across) > 1.1 * min(across) or min(loads) < 0:
        raise SpiceDataError(f"low-pass copy: {across[0]:.4g} and {across[1]:.4g} F across the "
                             f"outputs, loads of {loads[0]:.4g} and {loads[1]:.4g} F")
    return LowPass(legs[0], legs[1], float(np.mean(across)), float(np.mean(loads)))


def lowpass_corner(freq, response):
    """The -3 dB frequency of a low-pass response, against its lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if freq.size < 5 or freq.shape != magnitude.shape:
        raise SpiceDataError("low-pass corner needs a sweep of at least 5 points")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(magnitude)) or not magnitude[0] > 0:
        raise SpiceDataError("low-pass corner needs a rising sweep of finite values")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise SpiceDataError("the sweep does not reach the low-pass corner")
    return _crossing(freq, magnitude, below[0] - 1, below[0], level)


def parameters_from_runs(freq, csa_response, gain_response, bias_v, temp_c, lowpass,
                         code=NOMINAL_CODE):
    """Model parameters from the .ac runs, with 1 fF injected a side in antiphase.

    csa_response and gain_response are the differential outputs per volt of
    injection. A volt on 1 fF a side is the charge of dC = 2 x 1 fF / VB.
    """
    if not 3.0 < bias_v < 7.0:
        raise SpiceDataError(f"detection bias {bias_v} V is not near 5 V")
    csa_mid, csa_hp, csa_lp = bandpass_fit(freq, csa_response)
    stage = np.asarray(gain_response) / np.asarray(csa_response)
    gain_mid, gain_hp, gain_lp = bandpass_fit(freq, stage)
    return Parameters(bias_v=bias_v, feedback_f=2 * INJECTION_F / csa_mid, csa_hp_hz=csa_hp,
                      csa_lp_hz=csa_lp, gain_mid=gain_mid, gain_hp_hz=gain_hp,
                      gain_lp_hz=gain_lp, lpf_leg_ohm=lowpass.leg_ohm,
                      lpf_farad=lowpass.across_farad, lpf_load_farad=lowpass.load_farad,
                      temp_c=temp_c, code=code)


def feedback_step(freq, response, code, p):
    """Cf per code from a second .ac run of the CSA at another code."""
    if code == p.code:
        raise SpiceDataError("the second run must be at another code")
    other = 2 * INJECTION_F / bandpass_fit(freq, response)[0]
    step = (p.feedback_f - other) / (p.code - code)
    if not step > 0:
        raise SpiceDataError(f"Cf does not rise with the code ({other:.4g} F at code {code})")
    return replace(p, step_f=step)


def per_farad(response, bias_v):
    """A response per volt of the 1 fF injection, as volts per farad of dC."""
    return np.asarray(response) * bias_v / (2 * INJECTION_F)
