HAZEL phase at 10 kHz through the charge amplifier and gain stage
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

* Small-signal stand-in for the dynamic capacitance: charge injected through
* 1 fF on each side in antiphase. The clock stays high, so the demodulator
* passes the gain stage straight to the low-pass, which loads it as in use.
Vinjp injp 0 DC 0 AC 1
Vinjn injn 0 DC 0 AC 1 180
Cinjp injp inp 1f
Cinjn injn inn 1f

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
let gain_out = v(xdut.gop) - v(xdut.gon)
wrdata phase.dat gain_out
.endc
.end
