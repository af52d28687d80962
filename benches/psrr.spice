HAZEL chain: zero-rate DC output with 10 kHz on the supply at 0 and 90 deg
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
.param ripple_mv = 10
.param ripple_deg = 0

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1

* ripple in phase with the drive
save v(outp) v(outn)
tran 0.2u 1.5m 0 0.5u
linearize v(outp) v(outn)
wrdata psrr_0.dat v(outp,outn)
destroy all

* ripple 90 deg behind the drive
alterparam ripple_deg = 90
reset
save v(outp) v(outn)
tran 0.2u 1.5m 0 0.5u
linearize v(outp) v(outn)
wrdata psrr_90.dat v(outp,outn)
destroy all

* no ripple
alterparam ripple_mv = 0
reset
save v(outp) v(outn)
tran 0.2u 1.5m 0 0.5u
linearize v(outp) v(outn)
wrdata psrr_none.dat v(outp,outn)
.endc
.end
