"""The model bench: block runs and one chain transient at one corner, then the model."""

import argparse
import json
import os
import subprocess
import sys
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from . import measure, model
from .spicedata import SpiceDataError, read_wrdata

NOMINAL_CODE = model.NOMINAL_CODE
SECOND_CODE = 0
RATE_DPS = 100.0
WINDOW_S = 0.5e-3
HARMONICS = 100
# corner of the low-pass copy against the chain's own
LPF_AGREEMENT = 0.02


def write_deck(template, folder, header, netlist, root, params):
    """A bench deck with signoff's models and cells and the given parameters."""
    body = template.read_text().replace("$ROOT", str(root)).splitlines()
    kept = [line for line in body[1:] if line.strip().lower() != ".end"]
    lines = [body[0], f".include {header}", f".include {netlist}", *kept]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines))
    return deck


def run_spice(deck):
    folder = deck.parent
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SpiceDataError(f"ngspice failed in {folder} (exit {result.returncode})")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise SpiceDataError(f"ngspice error in {folder}: {line}")


def at_frequency(freq, values, target):
    index = int(np.argmin(np.abs(np.asarray(freq) - target)))
    if abs(freq[index] - target) > 1e-3 * target:
        raise SpiceDataError(f"no point at {target:g} Hz (nearest {freq[index]:g})")
    return values[index]


def lowpass_copy(folder):
    """Legs and capacitances of the block deck's copy of hazel_lpf."""
    _, dc = read_wrdata(folder / "model_lpf_op.dat", 4)
    freq, ac = read_wrdata(folder / "model_lpf_ac.dat", 6)
    if freq.size != 1 or any(column.size != 1 for column in dc):
        raise SpiceDataError("the low-pass copy's runs must hold one point each")
    dc = [column[0] for column in dc]
    ac = [column[0] for column in ac]
    return model.lowpass_from_copy(dc[0:2], dc[2:4], float(freq[0]), ac[0:2], ac[2:4], ac[4:6])


def chain_lowpass_corner(folder):
    """The corner of the chain's own low-pass, from demodulator output to outp - outn."""
    freq, (into, out) = read_wrdata(folder / "model_lpf_chain.dat", 2)
    return model.lowpass_corner(freq, np.asarray(out) / np.asarray(into))


def block_figures(folder, temp_c, second=None):
    """Model parameters and noise from the block runs' files.

    second is the folder of the same runs at SECOND_CODE, for Cf's step a code.
    """
    _, (bias, offset) = read_wrdata(folder / "model_op.dat", 2)
    bias_v = float(bias[0])
    freq, (csa, gain) = read_wrdata(folder / "model_ac.dat", 2)
    lowpass = lowpass_copy(folder)
    params = model.parameters_from_runs(freq, csa, gain, bias_v, temp_c, lowpass)
    chain_corner = chain_lowpass_corner(folder)
    if abs(chain_corner / model.lpf_corner_hz(params) - 1) > LPF_AGREEMENT:
        raise SpiceDataError(f"the low-pass copy gives a corner of {model.lpf_corner_hz(params):.5g} Hz, "
                             f"the chain's own low-pass {chain_corner:.5g} Hz")
    if second is not None:
        other_freq, (other_csa, _) = read_wrdata(second / "model_ac.dat", 2)
        params = model.feedback_step(other_freq, other_csa, SECOND_CODE, params)
    freq10, (csa10, gain10) = read_wrdata(folder / "model_ac10.dat", 2)
    noise_freq, (csa_noise,) = read_wrdata(folder / "model_noise_csa.dat", 1)
    gain_freq, (gain_noise,) = read_wrdata(folder / "model_noise_gain.dat", 1)
    if np.any(gain_freq != noise_freq):
        raise SpiceDataError("the two noise sweeps differ")
    sweep_freq, (sweep_gain,) = read_wrdata(folder / "model_noise_sweep.dat", 1)
    sweep_csa_freq, (sweep_csa,) = read_wrdata(folder / "model_noise_sweep_csa.dat", 1)
    if np.any(sweep_csa_freq != sweep_freq):
        raise SpiceDataError("the two noise spectra differ in frequency")
    return {
        "params": params,
        "lowpass": lowpass,
        "chain_lpf_hz": chain_corner,
        "gain_offset_v": float(offset[0]),
        "simulated_10k": model.per_farad(complex(gain10[0]), bias_v),
        "csa_simulated_10k": model.per_farad(complex(csa10[0]), bias_v),
        "noise_freq": noise_freq,
        "csa_noise": csa_noise,
        "gain_noise": gain_noise,
        "sweep_freq": sweep_freq,
        "sweep_gain_noise": sweep_gain,
        "sweep_csa_noise": sweep_csa,
    }


def noise_budget(blocks):
    """Input-referred noise at 10 kHz by source, and the SNR in 40 Hz."""
    p = blocks["params"]
    freq = blocks["noise_freq"]
    f0 = model.DRIVE_HZ
    csa_total = float(at_frequency(freq, model.referred_af(blocks["csa_noise"], freq,
                                                           lambda f: model.csa_gain(f, p)), f0))
    chain_total = float(at_frequency(freq, model.referred_af(blocks["gain_noise"], freq,
                                                             lambda f: model.chain_gain(f, p)), f0))
    mrc = float(model.mrc_noise_af(f0, p))
    if mrc > csa_total * 1.02:
        raise SpiceDataError(f"MRC noise {mrc:.4g} aF above the CSA's whole noise {csa_total:.4g}")
    ota = float(np.sqrt(max(csa_total ** 2 - mrc ** 2, 0.0)))
    if chain_total < csa_total * 0.98:
        raise SpiceDataError(f"noise at the gain output {chain_total:.4g} aF below the CSA's "
                             f"{csa_total:.4g}")
    gain_own = float(np.sqrt(max(chain_total ** 2 - csa_total ** 2, 0.0)))
    total_f = p.feedback_f + p.summing_f
    en = ota * 1e-18 * p.bias_v / total_f
    signal_v = model.sensitivity_mv(p, float(os.environ.get("SIGNOFF_SENS", "2.08"))) * 1e-3
    folded = model.folded_density(freq, blocks["gain_noise"], HARMONICS)
    lpf = model.lpf_noise_density(p)
    density = float(np.hypot(folded, lpf))
    return {
        "noise_mrc_af": mrc, "noise_ota_af": ota, "noise_csa_af": csa_total,
        "noise_gain_own_af": gain_own, "noise_chain_af": chain_total, "en_nv": en * 1e9,
        "total_pf": total_f * 1e12, "folded_nv": folded * 1e9, "lpf_nv": lpf * 1e9,
        "output_density_nv": density * 1e9, "signal_mv": signal_v * 1e3,
        "snr_db": model.snr_db(signal_v, density),
    }


def transient_mv(folder):
    time, (vout,) = read_wrdata(folder / "chain.dat", 1)
    return measure.window_means(time, vout, WINDOW_S)[-1] * 1e3


def tone_pp(time, value, freq, width):
    """Peak-to-peak of the sine at freq in the last window of the given width."""
    periods = width * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise SpiceDataError(f"a {width:g} s window is not a whole number of {freq:g} Hz periods")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = float(time[-1])
    start = stop - width
    phase = 2 * np.pi * freq * time
    cosine = measure.window_mean(time, value * np.cos(phase), start, stop)
    sine = measure.window_mean(time, value * np.sin(phase), start, stop)
    return float(4 * np.hypot(cosine, sine))


def transient_ripple_mv(folder):
    time, (vout,) = read_wrdata(folder / "chain.dat", 1)
    return tone_pp(time, vout, 2 * model.DRIVE_HZ, WINDOW_S) * 1e3


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise SpiceDataError(f"{key} is not set")
        values[key] = os.environ[key]
    return values


def report(blocks, budget, vout_tran, ripple_tran, sens_af):
    p = blocks["params"]
    lowpass = blocks["lowpass"]
    model_mv = model.sensitivity_mv(p, sens_af)
    simulated = blocks["simulated_10k"]
    fit = model.chain_gain(model.DRIVE_HZ, p)
    amplitude = abs(fit) * sens_af * RATE_DPS * 1e-18
    lines = [
        f"# VB {p.bias_v:.4f} V, Cf {p.feedback_f * 1e12:.4f} pF and {p.step_f * 1e15:.3f} fF a code, R_mrc "
        f"{model.mrc_resistance(p) / 1e9:.4f} Gohm",
        f"# CSA poles {p.csa_hp_hz:.2f} Hz and {p.csa_lp_hz / 1e3:.1f} kHz",
        f"# gain stage {p.gain_mid:.3f}, poles {p.gain_hp_hz:.2f} Hz and {p.gain_lp_hz / 1e3:.1f} kHz",
        f"# fit against .ac at 10 kHz: {(abs(fit) / abs(simulated) - 1) * 100:+.3f} % and "
        f"{np.degrees(np.angle(fit) - np.angle(simulated)):+.3f} deg",
        f"# phase at 10 kHz {model.phase_deg(model.DRIVE_HZ, p):+.3f} deg (model), "
        f"{np.degrees(np.angle(simulated)):+.3f} deg (.ac)",
        f"# low-pass legs {lowpass.leg_p_ohm / 1e6:.4f} and {lowpass.leg_n_ohm / 1e6:.4f} Mohm, "
        f"{lowpass.across_farad * 1e12:.4f} pF across the outputs, {lowpass.load_farad * 1e12:.4f} pF "
        f"load a side",
        f"# low-pass corner {model.lpf_corner_hz(p):.1f} Hz (copy), {blocks['chain_lpf_hz']:.1f} Hz "
        f"(chain's own), {model.lpf_corner_hz(replace(p, lpf_load_farad=0.0)):.1f} Hz unloaded",
        f"# 20 kHz ripple at {RATE_DPS:g} deg/s {model.ripple_pp(amplitude, p) * 1e3:.3f} mV p-p (model), "
        f"{ripple_tran:.3f} mV p-p (transient)",
        f"# gain-stage output offset {blocks['gain_offset_v'] * 1e3:+.2f} mV, 10 kHz ripple "
        f"{model.offset_ripple_pp(abs(blocks['gain_offset_v']), p) * 1e3:.2f} mV p-p from it",
        f"# noise at 10 kHz, aF/rtHz: MRC {budget['noise_mrc_af']:.4f}, OTA and the rest of the CSA "
        f"{budget['noise_ota_af']:.4f}, CSA {budget['noise_csa_af']:.4f}, gain stage's own "
        f"{budget['noise_gain_own_af']:.4f}, chain {budget['noise_chain_af']:.4f}",
        f"# en {budget['en_nv']:.1f} nV/rtHz for Ctot {budget['total_pf']:.2f} pF (estimate)",
        f"# output density at baseband {budget['output_density_nv']:.1f} nV/rtHz "
        f"(folded {budget['folded_nv']:.1f}, low-pass legs {budget['lpf_nv']:.1f})",
        f"# sensitivity: model {model_mv:.4f} mV, transient {vout_tran:.4f} mV",
        f"sens_model_mv = {model_mv:.5g}",
        f"sens_agree_pct = {(model_mv / vout_tran - 1) * 100:.4f}",
        f"snr_db = {budget['snr_db']:.3f}",
    ]
    print("\n".join(lines), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="HAZEL model bench (a signoff command bench)")
    parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    try:
        env = environment()
        work = Path(env["SIGNOFF_DIR"])
        sens = float(os.environ.get("SIGNOFF_SENS", "2.08"))
        common = {"code": NOMINAL_CODE, "sens": f"{sens:g}"}
        blocks_deck = write_deck(root / "benches" / "model_blocks.spice", work / "blocks",
                                 env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root,
                                 {**common, "rate": 0})
        chain_deck = write_deck(root / "benches" / "chain.spice", work / "chain",
                                env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root,
                                {**common, "rate": f"{RATE_DPS:g}"})
        second_deck = write_deck(root / "benches" / "model_blocks.spice", work / "blocks_second",
                                 env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root,
                                 {**common, "code": SECOND_CODE, "rate": 0})
        run_spice(blocks_deck)
        run_spice(second_deck)
        blocks = block_figures(blocks_deck.parent, float(env["SIGNOFF_TEMP"]), second_deck.parent)
        budget = noise_budget(blocks)
        run_spice(chain_deck)
        vout = transient_mv(chain_deck.parent)
        ripple = transient_ripple_mv(chain_deck.parent)
        report(blocks, budget, vout, ripple, sens)
        record = {"params": blocks["params"].as_dict(), "lowpass": asdict(blocks["lowpass"]),
                  "chain_lpf_hz": blocks["chain_lpf_hz"], "budget": budget, "transient_mv": vout,
                  "transient_ripple_mv": ripple,
                  "noise_freq": blocks["noise_freq"].tolist(),
                  "gain_noise": blocks["gain_noise"].tolist(),
                  "sweep_freq": blocks["sweep_freq"].tolist(),
                  "sweep_gain_noise": blocks["sweep_gain_noise"].tolist(),
                  "sweep_csa_noise": blocks["sweep_csa_noise"].tolist()}
        (work / "model.json").write_text(json.dumps(record, indent=1))
    except (SpiceDataError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
