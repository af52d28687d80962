HAZEL chain: DC output at a reference current against the output at 1.00 uA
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
.param iref_ua = 1.1

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd hazel
Cloadp outp 0 1p
Cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn)
* 1.5 ms, as the chain bench: the figure read from 1.0 to 1.5 ms was within
* 0.003 percentage points of the one read from 2.5 to 3.0 ms in every run of
* the sign-off at d03ff5c.
tran 0.2u 1.5m 0 0.5u
linearize v(outp) v(outn)
wrdata ibias_at.dat v(outp,outn)
destroy all

* the same run at the nominal reference current
alterparam iref_ua = 1
reset
save v(outp) v(outn)
tran 0.2u 1.5m 0 0.5u
linearize v(outp) v(outn)
wrdata ibias_nom.dat v(outp,outn)
.endc
.end
