HAZEL input-referred noise at 10 kHz
.param rate = 0
.param code = 63

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice

* Test charge through 1 fF into inp alone: the differential output answers to
* C(inp) - C(inn), so the input-referred source maps to aF of that difference.
Vinj injp 0 DC 0 AC 1
Cinj injp inp 1f

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
op
* A DC solution that ngspice cannot find ends in its transient fallback,
* which can leave the overload reset high; such a run stops without figures.
if v(xdut.rst) > 0.9
  echo "error: the operating point has the overload reset high"
  quit 1
end
let bias_v = v(inp) - v(sens_pm)
wrdata noise_bias.dat bias_v
noise v(xdut.csp, xdut.csn) vinj lin 1 10k 10k
setplot noise1
wrdata noise.dat inoise_spectrum
* the same, at the gain stage's output, so that its own noise is counted
noise v(xdut.gop, xdut.gon) vinj lin 1 10k 10k
setplot noise2
wrdata noise_chain.dat inoise_spectrum
.endc
.end
