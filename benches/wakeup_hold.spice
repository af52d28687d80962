HAZEL power-down from the running state, for the wake-up bench
.param rate = 100
.param code = 63
* KLU: faster on the extracted blocks' parasitics, and it finds the operating
* point of mismatch samples where Sparse 1.3 fell back to a transient
.option klu

.include $ROOT/spice/hazel_core.spice
.include $ROOT/spice/hazel.spice
.include $ROOT/benches/sensor.spice
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/running.spice
.param pd_rise_ms = 0.05

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

* Three drive periods, so the sensor and the clock end where they start
.control
set num_threads=1
set filetype=ascii
tran 0.2u 0.3m 0.2996m 0.5u
write state.raw all
.endc
.end
