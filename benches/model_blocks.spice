HAZEL model: block runs of the charge amplifier, gain stage and low-pass
.param rate = 0
.param code = 63
.param cload = 1p

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice

* 1 fF a side in antiphase stands in for the dynamic capacitance. The clock
* stays high, so the demodulator and low-pass load the gain stage as in use.
Vinjp injp 0 DC 0 AC 1
Vinjn injn 0 DC 0 AC 1 180
Cinjp injp inp 1f
Cinjn injn inn 1f

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* Copy of the low-pass for its legs and capacitance. Its inputs are grounded
* and its outputs driven in antiphase, with 5 mV at DC for the legs and 0.5 V
* of AC for the capacitance across the outputs. The zero-volt sources carry
* the load currents.
XLPF 0 0 lpf_op lpf_on 0 hazel_lpf
Vlpfp lpf_op 0 DC 5m AC 0.5
Vlpfn lpf_on 0 DC -5m AC 0.5 180
Vlpf_loadp lpf_op lpf_lp 0
Vlpf_loadn lpf_on lpf_ln 0
Clpf_loadp lpf_lp 0 {cload}
Clpf_loadn lpf_ln 0 {cload}

.control
set num_threads=1
op
* A DC solution that ngspice cannot find ends in its transient fallback,
* which can leave the overload reset high; such a run stops without figures.
if v(xdut.rst) > 0.9
  echo "error: the operating point has the overload reset high"
  quit 1
end
let bias_v = (v(inp) + v(inn)) / 2 - v(sens_pm)
let gain_offset_v = v(xdut.gop) - v(xdut.gon)
wrdata model_op.dat bias_v gain_offset_v
wrdata model_lpf_op.dat v(lpf_op) v(lpf_on) i(vlpfp) i(vlpfn)

ac dec 20 1 20Meg
let csa = v(xdut.csp) - v(xdut.csn)
let gain = v(xdut.gop) - v(xdut.gon)
wrdata model_ac.dat csa gain
let lpf_chain_in = v(xdut.dmp) - v(xdut.dmn)
let lpf_chain_out = v(outp) - v(outn)
wrdata model_lpf_chain.dat lpf_chain_in lpf_chain_out
ac lin 1 10k 10k
let csa = v(xdut.csp) - v(xdut.csn)
let gain = v(xdut.gop) - v(xdut.gon)
wrdata model_ac10.dat csa gain

* low-pass copy, near its corner
ac lin 1 1k 1k
wrdata model_lpf_ac.dat v(lpf_op) v(lpf_on) i(vlpfp) i(vlpfn) i(vlpf_loadp) i(vlpf_loadn)

* odd harmonics of the drive, for the commutator's folding
noise v(xdut.csp, xdut.csn) vinjp lin 100 10k 1.99Meg
setplot previous
wrdata model_noise_csa.dat onoise_spectrum
noise v(xdut.gop, xdut.gon) vinjp lin 100 10k 1.99Meg
setplot previous
wrdata model_noise_gain.dat onoise_spectrum

* spectrum for the datasheet
noise v(xdut.gop, xdut.gon) vinjp dec 10 100 3Meg
setplot previous
wrdata model_noise_sweep.dat onoise_spectrum
noise v(xdut.csp, xdut.csn) vinjp dec 10 100 3Meg
setplot previous
wrdata model_noise_sweep_csa.dat onoise_spectrum
.endc
.end
