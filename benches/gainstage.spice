HAZEL gain stage in the chain: closed-loop gain at 10 kHz and high-pass corner
.param rate = 0
.param code = 63
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice

* test charge into inp alone; the clock source holds the demodulator in one state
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
ac lin 1 10k 10k
let gain_cl = (v(xdut.gop) - v(xdut.gon))/(v(xdut.csp) - v(xdut.csn))
let mag = abs(gain_cl)
echo "gain_cl = $&mag"

* high-pass corner, where the gain is 3 dB below its value at 10 kHz
let corner_gain = 0.70711*mag
set corner_level = $&corner_gain
ac dec 200 1 10k
let sweep_mag = abs((v(xdut.gop) - v(xdut.gon))/(v(xdut.csp) - v(xdut.csn)))
meas ac hp_pole_hz when sweep_mag=$corner_level rise=1
.endc
.end
