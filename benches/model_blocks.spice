HAZEL model: block runs of the charge amplifier and gain stage
.param rate = 0
.param code = 53

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice

* 1 fF a side in antiphase stands in for the dynamic capacitance. The clock
* stays high, so the demodulator and low-pass load the gain stage as in use.
Vinjp injp 0 DC 0 AC 1
Vinjn injn 0 DC 0 AC 1 180
Cinjp injp inp 1f
Cinjn injn inn 1f

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
op
let bias_v = (v(inp) + v(inn)) / 2 - v(sens_pm)
let gain_offset_v = v(xdut.gop) - v(xdut.gon)
wrdata model_op.dat bias_v gain_offset_v

ac dec 20 1 20Meg
let csa = v(xdut.csp) - v(xdut.csn)
let gain = v(xdut.gop) - v(xdut.gon)
wrdata model_ac.dat csa gain
ac lin 1 10k 10k
let csa = v(xdut.csp) - v(xdut.csn)
let gain = v(xdut.gop) - v(xdut.gon)
wrdata model_ac10.dat csa gain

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
