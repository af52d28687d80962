"""Figures of the HAZEL benches from the vectors their decks write.

Run by signoff after each run of a deck, in the project's root, with the
run's folder in SIGNOFF_DIR; prints "name = value" lines.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import headroom, measure
from .spicedata import SpiceDataError, read_wrdata

WINDOW_S = 0.5e-3
CLOCK_PERIOD_S = 0.1e-3
DRIVE_HZ = 10e3
INJECTION_F = 1e-15
SENSOR_RAMP_S = 100e-6
CM_STEP_S = 2e-6
MIN_OUTPUT_V = 5e-3
RESET_LEVEL_V = 0.9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceDataError("SIGNOFF_DIR is not set")
    return Path(folder)


def chain(folder):
    time, (vout,) = read_wrdata(folder / "chain.dat", 1)
    means = measure.window_means(time, vout, WINDOW_S)
    if len(means) < 2:
        raise SpiceDataError("chain run shorter than two windows")
    print(f"vout_mv = {means[-1] * 1e3:.5g}")
    print(f"# windows_mv: {' '.join(f'{m * 1e3:.4f}' for m in means)}")


def last_window_mv(path):
    time, (vout,) = read_wrdata(path, 1)
    means = measure.window_means(time, vout, WINDOW_S)
    if len(means) < 2:
        raise SpiceDataError(f"{path.name}: run shorter than two windows")
    return means[-1] * 1e3


def ibias(folder):
    at = last_window_mv(folder / "ibias_at.dat")
    nominal = last_window_mv(folder / "ibias_nom.dat")
    if nominal == 0:
        raise SpiceDataError("no output at the nominal reference current")
    print(f"ibias_dev_pct = {(at / nominal - 1.0) * 100:.4g}")
    print(f"# output {at:.4f} mV, at 1.00 uA {nominal:.4f} mV")


def psrr(folder):
    none = last_window_mv(folder / "psrr_none.dat")
    in_phase = last_window_mv(folder / "psrr_0.dat") - none
    quadrature = last_window_mv(folder / "psrr_90.dat") - none
    print(f"psrr_dc_mv = {float(np.hypot(in_phase, quadrature)):.4g}")
    print(f"# change at 0 deg {in_phase:.5f} mV, at 90 deg {quadrature:.5f} mV, "
          f"output without ripple {none:.5f} mV")


def stopped_at_event(time, reset):
    """True for a run that the deck ended at a detector event: it ends with the reset above its level."""
    return len(reset) > 0 and float(np.asarray(reset, dtype=float)[-1]) > RESET_LEVEL_V


def quadrature(folder):
    time, (vout, vgain, reset) = read_wrdata(folder / "quadrature.dat", 3)
    # A run that stopped at a detector event gives the event alone: overload_false
    # then fails, and the rows that need the other figures find none.
    if stopped_at_event(time, reset):
        print(f"trips = {measure.events(time, reset, RESET_LEVEL_V)}")
        print(f"# the run stopped at a detector event, {time[-1] * 1e6:.1f} us after its start")
        return
    means = measure.window_means(time, vout, WINDOW_S)
    if len(means) < 2:
        raise SpiceDataError("quadrature run shorter than two windows")
    gain_dc = measure.window_means(time, vgain, WINDOW_S)[-1]
    trips = measure.events(time, reset, RESET_LEVEL_V)
    print(f"quad_leak_mv = {means[-1] * 1e3:.5g}")
    print(f"gain_dc_mv = {gain_dc * 1e3:.5g}")
    print(f"# windows_mv: {' '.join(f'{m * 1e3:.4f}' for m in means)}")
    if (folder / "quadrature_third.dat").exists():
        outputs = []
        for name in ("quadrature_third.dat", "quadrature_zero.dat"):
            time, (vout_run, reset_run) = read_wrdata(folder / name, 2)
            trips += measure.events(time, reset_run, RESET_LEVEL_V)
            if stopped_at_event(time, reset_run):
                print(f"trips = {trips}")
                print(f"# the run for {name} stopped at a detector event, {time[-1] * 1e6:.1f} us after its start")
                return
            outputs.append(measure.window_means(time, vout_run, WINDOW_S)[-1])
        at_third, at_zero = outputs
        if at_third == at_zero:
            raise SpiceDataError("no output change at a third of the rate")
        error = (means[-1] - at_zero) / (3.0 * (at_third - at_zero)) - 1.0
        print(f"rate_err_pct = {error * 100:.4g}")
        print(f"# output at a third of the rate {at_third * 1e3:.4f} mV, at zero rate {at_zero * 1e3:.4f} mV")
    print(f"trips = {trips}")


def idd(folder):
    time, (supply, macro) = read_wrdata(folder / "idd.dat", 2)
    print(f"idd_ua = {-measure.window_means(time, supply, WINDOW_S)[-1] * 1e6:.5g}")
    print(f"idd_macro_ua = {measure.window_means(time, macro, WINDOW_S)[-1] * 1e6:.5g}")


def wakeup(folder):
    time, (vout, pd) = read_wrdata(folder / "wakeup.dat", 2)
    fall = measure.first_edge(time, pd, 0.5 * float(np.max(pd)), rising=False)
    final = measure.window_means(time, vout, WINDOW_S)[-1]
    if abs(final) < MIN_OUTPUT_V:
        raise SpiceDataError(f"output {final * 1e3:.3f} mV after wake-up, no signal")
    ready = measure.settling_time(time, vout, final, 0.01, CLOCK_PERIOD_S)
    print(f"t_wake_ms = {(ready - fall) * 1e3:.4g}")
    print(f"# pd falls at {fall * 1e3:.4f} ms, final_mv: {final * 1e3:.4f}")


def shock_event(time, shock):
    return measure.first_edge(time, shock, 0.01 * float(np.max(shock)))


def overload(folder, open_loop=False):
    time, (vout, shock) = read_wrdata(folder / "overload.dat", 2)
    event = shock_event(time, shock)
    before = measure.window_mean(time, vout, event - WINDOW_S, event)
    if abs(before) < MIN_OUTPUT_V:
        raise SpiceDataError(f"output {before * 1e3:.3f} mV before the event, no signal")
    ends, means = measure.moving_mean(time, vout, CLOCK_PERIOD_S)
    after = ends > event
    peak = float(np.max(np.abs(means[after] - before)))
    print(f"# event at {event * 1e3:.4f} ms, output before {before * 1e3:.4f} mV, "
          f"largest excursion {peak * 1e3:.3f} mV")
    if open_loop:
        last = measure.window_mean(time, vout, time[-1] - WINDOW_S, time[-1])
        print(f"dev_end_pct = {(last / before - 1.0) * 100:.4g}")
    try:
        recovery, _ = measure.recovery_time(time, vout, event, 0.01, CLOCK_PERIOD_S, WINDOW_S)
    except SpiceDataError:
        if not open_loop:
            raise
        print(f"# not back within 1 % by {(time[-1] - event) * 1e3:.2f} ms after the event")
        return
    print(f"t_recover_ms = {recovery * 1e3:.4g}")


def overload_open(folder):
    overload(folder, open_loop=True)


def phase(folder):
    freq, (response,) = read_wrdata(folder / "phase.dat", 1)
    index = int(np.argmin(np.abs(freq - 10e3)))
    if abs(freq[index] - 10e3) > 1.0:
        raise SpiceDataError(f"no 10 kHz point in the sweep (nearest {freq[index]} Hz)")
    print(f"phase_deg = {measure.phase_error_deg(response[index]):.4f}")


def loops(folder):
    """One figure a loop; a loop whose data is missing or unreadable prints none, so its row fails."""
    names = sorted(path.name[len("loop_"):-len("_v.dat")] for path in folder.glob("loop_*_v.dat"))
    if not names:
        raise SpiceDataError("no loop data")
    for name in names:
        try:
            freq, (vx, vy) = read_wrdata(folder / f"loop_{name}_v.dat", 2)
            freq_i, (current,) = read_wrdata(folder / f"loop_{name}_i.dat", 1)
            if len(freq_i) != len(freq) or np.any(freq_i != freq):
                raise SpiceDataError("the two sweeps differ")
            gain = measure.tian_loop_gain(vx, vy, current)
            print(f"pm_{name}_deg = {measure.phase_margin(freq, gain):.4g}")
        except SpiceDataError as error:
            print(f"error: loop {name}: {error}", file=sys.stderr)
    time, (common,) = read_wrdata(folder / "cm_step.dat", 1)
    print(f"cm_step_ratio = {measure.swing_ratio(time, common, CM_STEP_S):.4g}")


def noise_density_af(folder, name, detection_bias):
    freq, (density,) = read_wrdata(folder / name, 1)
    index = int(np.argmin(np.abs(freq - 10e3)))
    if abs(freq[index] - 10e3) > 1.0:
        raise SpiceDataError(f"{name}: no 10 kHz point (nearest {freq[index]} Hz)")
    # the input source drives 1 fF: charge noise over the bias is capacitance noise
    return density[index] * INJECTION_F / detection_bias * 1e18


def noise(folder):
    _, (bias,) = read_wrdata(folder / "noise_bias.dat", 1)
    detection_bias = float(bias[0])
    if not 3.0 < detection_bias < 7.0:
        raise SpiceDataError(f"detection bias {detection_bias} V is not near 5 V")
    print(f"noise_af = {noise_density_af(folder, 'noise.dat', detection_bias):.5g}")
    print(f"noise_chain_af = {noise_density_af(folder, 'noise_chain.dat', detection_bias):.5g}")


def startup(folder):
    time, (vout,) = read_wrdata(folder / "startup.dat", 1)
    final = measure.window_means(time, vout, WINDOW_S)[-1]
    ready = measure.settling_time(time, vout, final, 0.01, CLOCK_PERIOD_S)
    print(f"t_ready_ms = {ready * 1e3:.4g}")
    print(f"# final_mv: {final * 1e3:.4f}")


def sensor(folder):
    time, (current,) = read_wrdata(folder / "sensor.dat", 1)
    stop = float(time[-1])
    first = measure.demodulated(time, current, DRIVE_HZ, SENSOR_RAMP_S, SENSOR_RAMP_S + WINDOW_S,
                                quadrature=True)
    last = measure.demodulated(time, current, DRIVE_HZ, stop - WINDOW_S, stop, quadrature=True)
    if first == 0:
        raise SpiceDataError("no demodulated sensor current")
    print(f"ring_pct = {abs(last / first - 1.0) * 100:.4g}")


def mrc_drop(folder):
    listing = (folder / "run.log").read_text(errors="replace")
    netlist = "\n".join((folder / name).read_text(errors="replace") for name in ("run.sp", "cells.spice"))
    try:
        rows = headroom.margins(listing, netlist)
    except headroom.HeadroomError as error:
        raise SpiceDataError(str(error)) from error
    print(f"sat_margin_mv = {rows[0][0] * 1e3:.4g}")
    for margin, name, vds, vdsat, current, nets in rows[:4]:
        print(f"# {name} ({nets}): {margin * 1e3:.1f} mV, vds {abs(vds):.3f} V, vdsat {abs(vdsat):.3f} V, "
              f"{abs(current) * 1e6:.3g} uA")


def main(argv=None):
    benches = {"chain": chain, "idd": idd, "phase": phase, "loops": loops, "noise": noise,
               "startup": startup, "sensor": sensor, "quadrature": quadrature, "ibias": ibias,
               "psrr": psrr, "mrc_drop": mrc_drop, "wakeup": wakeup, "overload": overload,
               "overload_open": overload_open}
    parser = argparse.ArgumentParser(description="Figures of a HAZEL bench run")
    parser.add_argument("bench", choices=sorted(benches))
    args = parser.parse_args(argv)
    try:
        benches[args.bench](run_dir())
    except SpiceDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
