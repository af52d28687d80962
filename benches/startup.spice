HAZEL start-up from a supply ramp at +100 deg/s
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
.param supply_start = 0

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn)
tran 0.2u 11m 0 0.5u
linearize v(outp) v(outn)
wrdata startup.dat v(outp,outn)
.endc
.end
