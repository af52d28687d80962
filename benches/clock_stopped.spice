HAZEL output with the drive clock stopped high, at zero rate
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

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
* The clock source starts high, so the operating point is the state of a
* clock that stopped high. The demodulator then passes the gain stage's
* output offset straight to the low-pass.
op
* A DC solution that ngspice cannot find ends in its transient fallback,
* which can leave the overload reset high; such a run stops without figures.
if v(xdut.rst) > 0.9
  echo "error: the operating point has the overload reset high"
  quit 1
end
let stopped = (v(outp) - v(outn))*1e3
let gain_offset = (v(xdut.gop) - v(xdut.gon))*1e3
echo "vout_stopped_mv = $&stopped"
echo "# gain-stage output offset $&gain_offset mV"
.endc
.end
