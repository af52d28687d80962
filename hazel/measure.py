"""Figures computed from simulation vectors."""

import numpy as np

from .spicedata import SpiceDataError


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if stop <= start:
        raise SpiceDataError(f"empty window {start}..{stop}")
    if time[0] > start + 1e-12 or time[-1] < stop - 1e-12:
        raise SpiceDataError(f"window {start}..{stop} outside the run {time[0]}..{time[-1]}")
    if np.any(np.diff(time) <= 0):
        raise SpiceDataError("time does not increase")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def window_means(time, value, width, stop=None):
    """Means over whole windows of the given width, ending at stop (default: the run's end)."""
    stop = float(time[-1]) if stop is None else stop
    count = int(np.floor((stop - time[0]) / width + 1e-9))
    if count < 1:
        raise SpiceDataError(f"run shorter than one {width} s window")
    starts = [stop - (count - k) * width for k in range(count)]
    return [window_mean(time, value, begin, begin + width) for begin in starts]


def tian_loop_gain(vx_v, vy_v, i_probe_i):
    """Return ratio from Tian's two injections at one break.

    vx_v, vy_v: driver-side and load-side voltages with the probe voltage
    source driven (v(y) - v(x) = 1). i_probe_i: current through that source
    (ngspice sign, from y to x) with the current source driven into x.
    """
    vx_v = np.asarray(vx_v)
    vy_v = np.asarray(vy_v)
    i_probe_i = np.asarray(i_probe_i)
    t_voltage = -vx_v / vy_v
    into_y = -i_probe_i
    into_x = 1.0 + i_probe_i
    t_current = into_x / into_y
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of a return ratio.

    The phase is unwrapped from the lowest frequency. A plain negative feedback
    loop starts near 0 degrees there; one that is open-loop unstable at DC (an
    inner positive loop) starts near -180 degrees and is judged the same way.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise SpiceDataError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is below 1")
    # Start the unwrap in (-270, 90] degrees: a loop whose other paths make it
    # open-loop unstable at DC starts near -180 and must not read as +180.
    start = np.angle(loop_gain[0])
    if start > np.pi / 2:
        start -= 2 * np.pi
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise SpiceDataError("loop gain never falls below 1 in the sweep")
    k = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    phase += start - phase[0]
    # interpolate on log frequency and log magnitude
    lf = np.log(freq[k - 1:k + 1])
    lm = np.log(magnitude[k - 1:k + 1])
    crossing = lf[0] + (0.0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])
    phase_at = phase[k - 1] + (crossing - lf[0]) * (phase[k] - phase[k - 1]) / (lf[1] - lf[0])
    return float(180.0 + np.degrees(phase_at))


def phase_error_deg(response):
    """Phase of a response that ideally is real, in degrees, lead positive.

    The ideal response may be positive or negative; the error is taken from
    the nearer of the two, so it lies within plus or minus 90 degrees.
    """
    response = complex(response)
    if response == 0:
        raise SpiceDataError("zero response")
    angle = np.degrees(np.angle(response))
    if angle > 90.0:
        angle -= 180.0
    elif angle < -90.0:
        angle += 180.0
    return float(angle)


def moving_mean(time, value, width):
    """Trailing mean over `width` seconds at each sample of a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    step = np.diff(time)
    if np.any(step <= 0) or not np.allclose(step, step[0], rtol=1e-3):
        raise SpiceDataError("moving mean needs a uniform time grid")
    count = int(round(width / step[0]))
    if count < 2 or count > len(value):
        raise SpiceDataError(f"window {width} s does not fit the grid")
    kernel = np.ones(count) / count
    means = np.convolve(value, kernel, mode="valid")
    return time[count - 1:], means


def settling_time(time, value, final, tolerance, width):
    """First time after which the trailing mean stays within tolerance x |final| of final."""
    if final == 0:
        raise SpiceDataError("final value is zero")
    ends, means = moving_mean(time, value, width)
    outside = np.nonzero(np.abs(means - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return float(ends[0])
    if outside[-1] == len(means) - 1:
        raise SpiceDataError("output still outside the band at the end of the run")
    return float(ends[outside[-1] + 1])


def demodulated(time, value, freq, start, stop, quadrature=False):
    """Mean of value times a unit square wave in phase with cos (or -sin) over a window."""
    time = np.asarray(time, dtype=float)
    phase = 2 * np.pi * freq * time
    reference = np.sign(-np.sin(phase)) if quadrature else np.sign(np.cos(phase))
    return window_mean(time, np.asarray(value) * reference, start, stop)


def swing_ratio(time, value, step_time, settle_fraction=0.2):
    """Ratio of the second swing about the final value to the first, after a step.

    The final value is the mean of the last settle_fraction of the record. A
    swing is the largest deviation between two crossings of the final value,
    counted from the first crossing, so the first swing is the overshoot. A
    response with no undershoot gives 0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 10:
        raise SpiceDataError("step record too short")
    after = time > step_time
    if np.count_nonzero(after) < 10:
        raise SpiceDataError("no samples after the step")
    t, v = time[after], value[after]
    tail = t >= t[-1] - settle_fraction * (t[-1] - t[0])
    deviation = v - float(np.mean(v[tail]))
    first = float(np.max(np.abs(deviation)))
    if first == 0:
        raise SpiceDataError("no response to the step")
    # ignore the settled tail's noise: swings below 1e-4 of the first are zero
    sign = np.sign(np.where(np.abs(deviation) < 1e-4 * first, 0.0, deviation))
    nonzero = np.nonzero(sign)[0]
    sign = sign[nonzero]
    swings = []
    start = 0
    for k in range(1, len(sign) + 1):
        if k == len(sign) or sign[k] != sign[start]:
            swings.append(float(np.max(np.abs(deviation[nonzero[start:k]]))))
            start = k
    swings = swings[1:]
    if len(swings) < 2:
        return 0.0
    return swings[1] / swings[0]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise SpiceDataError("record too short for an edge")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edge(time, value, level, rising=True):
    found = crossings(time, value, level, rising)
    if found.size == 0:
        raise SpiceDataError(f"no {'rising' if rising else 'falling'} edge through {level}")
    return float(found[0])


def events(time, value, level):
    """Number of times value goes above level, counting a record that starts above it."""
    starts_high = int(np.asarray(value, dtype=float)[0] > level)
    return starts_high + int(crossings(time, value, level, rising=True).size)


def recovery_time(time, value, event, tolerance, width, before):
    """Time from event until the trailing mean over width stays within tolerance of
    the mean over the window of length before that ends at the event.

    Returns (recovery in seconds, reference value). A record that ends outside the
    band raises SpiceDataError.
    """
    reference = window_mean(time, value, event - before, event)
    if reference == 0:
        raise SpiceDataError("zero output before the event")
    ends, means = moving_mean(time, value, width)
    outside = np.nonzero((np.abs(means - reference) > tolerance * abs(reference)) & (ends > event))[0]
    if outside.size == 0:
        return 0.0, reference
    if outside[-1] == len(means) - 1:
        raise SpiceDataError("output still outside the band at the end of the run")
    return float(ends[outside[-1] + 1] - event), reference
